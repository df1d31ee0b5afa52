* vctrl preset
.subckt vctrl_preset vctrl hold holdb vdd vss

* divide vdd only while hold is high
Ntop top holdb vdd vdd pmos_lvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06       $ 96 fins: about 80 Ohm, 0.4 of the switch resistance
Rtop top mid {400*rscale}
Rbottom mid bottom {600*rscale}
Nbottom bottom hold vss vss nmos_lvt l=20n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06  $ 48 fins: about 120 Ohm, 0.6 of the switch resistance

* connect the divider to vctrl
Nswitchn vctrl hold mid vss nmos_lvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06  $ 96 fins: strong while vctrl is low
Nswitchp vctrl holdb mid vdd pmos_lvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06 $ 96 fins: carries the settling current near 0.6 vdd

* add wire load
Cw_top top vss {cwire}
Cw_mid mid vss {cwire}
Cw_bottom bottom vss {cwire}
.ends

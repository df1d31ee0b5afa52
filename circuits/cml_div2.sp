* CML divide-by-2
.subckt cml_div2 clkp clkn outp outn vbn vdd vss

* couple the ring onto the clock pairs at 0.7 vdd
* Bias the clock gates above the ring's own level, because the ring swings only from 0 to vring (0.39 to 0.47 V) and
* a clock crossing near 0.2 V leaves both clock devices nearly off, so the tail and the held state collapse.
Cclkp clkp gatep {50f*cscale} $ ten times the clock pair's gate, little loss
Cclkn clkn gaten {50f*cscale} $ as Cclkp
Rclkp gatep vclk {20k*rscale} $ high-pass near 150 MHz, under the slowest band
Rclkn gaten vclk {20k*rscale} $ as Rclkp
Rclk_top vdd vclk {43k*rscale} $ 0.7 vdd, between the tail's saturation at ff and the track pair's drain margin at ss
Rclk_bottom vclk vss {100k*rscale} $ as Rclk_top

* master latch, tracks while clkp is high
Rmp vdd mp {680*rscale} $ 0.27 V swing at 0.4 mA, within the pair's vgs
Rmn vdd mn {680*rscale} $ as Rmp
Nmdp mn outn mtrack vss nmos_lvt l=20n nfin=44 asej=4.039e-14 adej=4.039e-14 psej=1.256e-06 pdej=1.256e-06 $ 9 uA/fin at ss keeps the source above 0.2 V
Nmdn mp outp mtrack vss nmos_lvt l=20n nfin=44 asej=4.039e-14 adej=4.039e-14 psej=1.256e-06 pdej=1.256e-06 $ as Nmdp
Nmhp mn mp mhold vss nmos_lvt l=20n nfin=88 asej=8.078e-14 adej=8.078e-14 psej=2.444e-06 pdej=2.444e-06 $ gm/ID near 15 at ss, so gm R stays over 1.5 with R at -20%
Nmhn mp mn mhold vss nmos_lvt l=20n nfin=88 asej=8.078e-14 adej=8.078e-14 psej=2.444e-06 pdej=2.444e-06 $ as Nmhp
Nmck1 mtrack gatep mtail vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ switch, steers the whole tail within the clock's swing
Nmck2 mhold gaten mtail vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ as Nmck1
Nmtail mtail vbn msource vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05 $ 0.4 mA copy of 50 uA
Rmsource msource vss {250*rscale} $ 2k*64/512, 100 mV as the diode

* slave latch, tracks while clkn is high
Rsp vdd outp {680*rscale} $ as Rmp
Rsn vdd outn {680*rscale} $ as Rmp
Nsdp outn mp strack vss nmos_lvt l=20n nfin=44 asej=4.039e-14 adej=4.039e-14 psej=1.256e-06 pdej=1.256e-06 $ as Nmdp
Nsdn outp mn strack vss nmos_lvt l=20n nfin=44 asej=4.039e-14 adej=4.039e-14 psej=1.256e-06 pdej=1.256e-06 $ as Nmdp
Nshp outn outp shold vss nmos_lvt l=20n nfin=88 asej=8.078e-14 adej=8.078e-14 psej=2.444e-06 pdej=2.444e-06 $ as Nmhp
Nshn outp outn shold vss nmos_lvt l=20n nfin=88 asej=8.078e-14 adej=8.078e-14 psej=2.444e-06 pdej=2.444e-06 $ as Nmhp
Nsck1 strack gaten stail vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ as Nmck1
Nsck2 shold gatep stail vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ as Nmck1
Nstail stail vbn ssource vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05 $ 0.4 mA copy of 50 uA
Rssource ssource vss {250*rscale} $ as Rmsource

* wire loads
Cw_gatep gatep vss {cwire}
Cw_gaten gaten vss {cwire}
Cw_vclk vclk vss {cwire}
Cw_mp mp vss {cwire}
Cw_mn mn vss {cwire}
Cw_mtrack mtrack vss {cwire}
Cw_mhold mhold vss {cwire}
Cw_mtail mtail vss {cwire}
Cw_msource msource vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_strack strack vss {cwire}
Cw_shold shold vss {cwire}
Cw_stail stail vss {cwire}
Cw_ssource ssource vss {cwire}
.ends

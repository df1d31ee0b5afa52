* CML output driver
.subckt cml_driver inp inn outp outn vtail vdd vss

* predriver
Rpre_p vdd pre_p {300*rscale} $ 0.3 V swing at 1.0 mA
Rpre_n vdd pre_n {300*rscale}
Npre_a pre_n inp pre_common vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05 $ 1 uA a fin: 1 kHz flicker 4 dB under 256 fins, and 24 mV more tail margin at ss
Npre_b pre_p inn pre_common vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Npre_tail pre_common vtail pre_source vss nmos_lvt l=80n nfin=4352 asej=3.995e-12 adej=3.995e-12 psej=0.0001176 pdej=0.0001176 $ 80 nm at 0.23 uA a fin: gate-referred flicker 11 dB under 1280 fins at 20 nm
* At 80 nm the tail is no longer an exact copy of the 20 nm diode. With the 1:20 source resistor kept, 4352 fins
* run within 1 % of a third of the output tail at every corner and crossing.
Rpre_source pre_source vss {2k/20*rscale}

* output stage
Rout_p vdd outp {80*rscale} $ 0.29 V swing at ss
Rout_n vdd outn {80*rscale}
Nout_a outn pre_p out_common vss nmos_lvt l=20n nfin=1024 asej=9.4e-13 adej=9.4e-13 psej=2.772e-05 pdej=2.772e-05 $ 3 mA at vgs 0.37 V, 60 mV tail margin at ss
Nout_b outp pre_n out_common vss nmos_lvt l=20n nfin=1024 asej=9.4e-13 adej=9.4e-13 psej=2.772e-05 pdej=2.772e-05
Nout_tail out_common vtail out_source vss nmos_lvt l=20n nfin=3840 asej=3.525e-12 adej=3.525e-12 psej=0.0001037 pdej=0.0001037 $ 60 x the 64-fin diode, 3.0 mA
Rout_source out_source vss {2k/60*rscale}

* wire loads
Cw_pre_p pre_p vss {cwire}
Cw_pre_n pre_n vss {cwire}
Cw_pre_common pre_common vss {cwire}
Cw_pre_source pre_source vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_out_common out_common vss {cwire}
Cw_out_source out_source vss {cwire}
.ends cml_driver

* Ring supply feed
.subckt ring_feed vbn vring vdda vss

* copy of the 50 uA diode
Ncopy mirror vbn copy_source vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ twice the diode on half its 2k: 100 uA
Rcopy copy_source vss {1k*rscale}

* PMOS mirror, 1 to 9
Ndiode mirror mirror vdda vdda pmos_lvt l=80n nfin=320 asej=2.938e-13 adej=2.938e-13 psej=8.708e-06 pdej=8.708e-06 $ as Nsource, a ninth
Rgate mirror source_gate {20k*rscale} $ with Cgate, 0.8 MHz: the copy's, the diode's and vbn's noise stay under the loop's crossover
Cgate source_gate vdda {10p*cscale} $ to vdda, so the source's gate rides on the supply and its current does not
Nsource vring source_gate vdda vdda pmos_lvt l=80n nfin=2880 asej=2.644e-12 adej=2.644e-12 psej=7.783e-05 pdej=7.783e-05 $ 0.9 mA at 0.3 uA a fin, weak inversion: saturated with 0.17 V at ss, where gds is 1.1 mS

* decoupling
Cdecouple vring vss {500p*cscale} $ 31 mS at 10 MHz against the ring's 5 mS: holds vring's ripple to 1/60 of vdda's

* wire loads
Cw_mirror mirror vss {cwire}
Cw_copy_source copy_source vss {cwire}
Cw_source_gate source_gate vss {cwire}
.ends

* Ring supply feed
.subckt ring_feed vbn vring vdda vss

* copy of the 50 uA diode
Ncopy mirror vbn copy_source vss nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ twice the diode on half its 2k: 100 uA
Rcopy copy_source vss {1k*rscale}

* PMOS mirror, 1 to 7
Ndiode mirror mirror vdda vdda pmos_lvt l=80n nfin=320 asej=2.938e-13 adej=2.938e-13 psej=8.708e-06 pdej=8.708e-06 $ as Nsource, a seventh
Rgate mirror source_gate {2k*rscale} $ with Cgate, 0.8 MHz: 5.7 nV/rtHz of its own under the corner, where the loop's gain is high
Cgate source_gate vdda {100p*cscale} $ to vdda, so the source's gate rides on the supply and its current does not
Nsource vring source_gate vdda vdda pmos_lvt l=80n nfin=2240 asej=2.056e-12 adej=2.056e-12 psej=6.055e-05 pdej=6.055e-05 $ 0.7 mA at 0.3 uA a fin, weak inversion: 0.21 V across it at ss, where gds is 0.45 mS

* decoupling
Cdecouple vring vss {500p*cscale} $ 31 mS at 10 MHz, several times the ring's own slope, so the source's gds moves vring by 1/70 of vdda

* wire loads
Cw_mirror mirror vss {cwire}
Cw_copy_source copy_source vss {cwire}
Cw_source_gate source_gate vss {cwire}
.ends

* Second-order loop filter
.subckt loop_filter vctrl vdd vss
R1 vctrl vc1 {6.0k*rscale} $ 10 MHz crossover at tt with the ring's held gain near 1.75 GHz/V
C1 vc1 vss {16p*cscale} $ zero at a sixth of the crossover
C2 vctrl vss {0.444p*cscale} $ C1 / 36
Cw_vc1 vc1 vss {cwire}
.ends

* Second-order loop filter
.subckt loop_filter vctrl vdd vss
R1 vctrl vc1 {4.77k*rscale} $ 10 MHz crossover with the ring's held gain near 2.1 GHz/V
C1 vc1 vss {20p*cscale} $ zero at a sixth of the crossover
C2 vctrl vss {0.55p*cscale} $ C1 / 36
Cw_vc1 vc1 vss {cwire}
.ends

* Second-order loop filter
.subckt loop_filter vctrl vdd vss
R1 vctrl vc1 {7.1k*rscale}
C1 vc1 vss {13.4p*cscale}
C2 vctrl vss {0.37p*cscale}
Cw_vc1 vc1 vss {cwire}
.ends

* TSPC divide-by-4
.subckt tspc_div4 clk fb vdd vss

* first divide-by-2, its own output fed back as data
Np1a p1 half1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ precharges a1 within a half period at 1.75 GHz, ss
Np1b a1 clk p1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ as Np1a
Nn1a a1 half1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ discharge only, one fin
Np1c b1 clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ precharge of b1
Nn1b b1 a1 e1 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ evaluation stack
Nn1c e1 clk vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ as Nn1b
Np1d half1 b1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the buffer and its own data gates
Nn1d half1 clk f1 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ as Np1d
Nn1e f1 b1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ as Np1d

* buffer the dynamic output before the second stage
Nbuf1 clk2 half1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ three clock gates of the second stage
Npbuf1 clk2 half1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ as Nbuf1

* second divide-by-2
Np2a p2 quarter vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ runs at 0.875 GHz at most
Np2b a2 clk2 p2 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as Np2a
Nn2a a2 quarter vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as Np2a
Np2c b2 clk2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as Np2a
Nn2b b2 a2 e2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as Np2a
Nn2c e2 clk2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as Np2a
Np2d quarter b2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as Np2a
Nn2d quarter clk2 f2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as Np2a
Nn2e f2 b2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as Np2a

* drive fb to the PFD flop and the logic
Nbuf2 fb quarter vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 $ one DFF clock pin, one inverter and wire
Npbuf2 fb quarter vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 $ as Nbuf2

* wire loads
Cw_p1 p1 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_half1 half1 vss {cwire}
Cw_clk2 clk2 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_f2 f2 vss {cwire}
Cw_quarter quarter vss {cwire}
Cw_fb fb vss {cwire}
.ends

* TSPC flip-flop with reset
.subckt tspc_dff clk d q rst vdd vss

* sample d while clk is low
Np1 s1 d vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07         $ 2 fins: series pair raises a within half a 1 GHz cycle
Np2 a clk s1 vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07         $ twin of Np1
Nn1 a d vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08          $ 1 fin: single device pulls a low

* precharge b, cut while rst is high
Np3 s2 rst vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07       $ 3 fins: series pair precharges b within half a 1 GHz cycle
Np4 b clk s2 vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07         $ twin of Np3
Nn2 b a s3 vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07           $ 2 fins: series pair evaluates b
Nn3 s3 clk vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07       $ twin of Nn2
Nn4 b rst vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07        $ 3 fins: discharges b first on reset

* latch qb on the rising edge
Np5 qb b vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07         $ 3 fins: raises qb on reset
Nn5 qb clk s4 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07        $ 3 fins: series pair pulls qb low on the clock edge
Nn6 s4 b vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07         $ twin of Nn5

* buffer q
Np6 q qb vdd vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07         $ 4 fins: drives the pump switches, the NAND and an inverter
Nn7 q qb vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07         $ 3 fins: q falls 19 ps after rst at ss

* add wire load
Cw_s1 s1 vss {cwire}
Cw_a a vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_b b vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_qb qb vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_q q vss {cwire}
.ends

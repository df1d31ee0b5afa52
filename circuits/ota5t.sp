* Five-transistor OTA
.subckt ota5t inp inn out vbn vdd vss

* bias the tail from vbn
Rtail stail vss {2k*rscale}
Ntail tail vbn stail vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06     $ 64 fins, 2k: 50 uA vbn copy, covers a whole pump current

* amplify
Nin1 mirror inp tail vss nmos_lvt l=40n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06     $ 96 fins: 0.26 uA/fin, gm/ID 33 (tt, 40n), low vgs leaves the tail room
Nin2 out inn tail vss nmos_lvt l=40n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06        $ twin of Nin1
Nload1 mirror mirror vdd vdd pmos_lvt l=40n nfin=72 asej=6.61e-14 adej=6.61e-14 psej=2.012e-06 pdej=2.012e-06 $ 72 fins: 0.35 uA/fin puts the mirror near 0.46 V
Nload2 out mirror vdd vdd pmos_lvt l=40n nfin=72 asej=6.61e-14 adej=6.61e-14 psej=2.012e-06 pdej=2.012e-06    $ twin of Nload1

* add wire load
Cw_stail stail vss {cwire}
Cw_tail tail vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_out out vss {cwire}
.ends

* Five-transistor OTA
.subckt ota5t inp inn out vbn vdd vss

* bias the tail from vbn
Rtail stail vss {2k*rscale}
Ntail tail vbn stail vss nmos_lvt l=20n nfin=64     $ 64 fins, 2k: 50 uA vbn copy, covers a whole pump current

* amplify
Nin1 mirror inp tail vss nmos_lvt l=40n nfin=96     $ 96 fins: 0.26 uA/fin, gm/ID 33 (tt, 40n), low vgs leaves the tail room
Nin2 out inn tail vss nmos_lvt l=40n nfin=96        $ twin of Nin1
Nload1 mirror mirror vdd vdd pmos_lvt l=40n nfin=72 $ 72 fins: 0.35 uA/fin puts the mirror near 0.46 V
Nload2 out mirror vdd vdd pmos_lvt l=40n nfin=72    $ twin of Nload1

* add wire load
Cw_stail stail vss {cwire}
Cw_tail tail vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_out out vss {cwire}
.ends

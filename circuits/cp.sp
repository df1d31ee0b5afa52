* Current-steering charge pump
.subckt cp up upb dn dnb vctrl vdum vbn en vdd vss

* sink the down current
Rsink ssink vss {2k*rscale}
Nsink nsink vbn ssink vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06    $ 64 fins, 2k: exact copy of the 50 uA diode
Nen nsw en nsink vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07         $ 24 fins: 26 mV drop at ss
Ndn vctrl dn nsw vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07         $ 12 fins: leaves 0.13 V across the sink at ss, vctrl 0.34 V
Ndnb vdum dnb nsw vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07        $ twin of Ndn

* source the up current
Nsrc psrc vp vdd vdd pmos_lvt l=40n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06         $ 48 fins: 1 uA/fin, gm/ID 19 (tt, 40n)
Nup vctrl upb psrc vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07       $ 16 fins: leaves 0.1 V across the source at ss, vctrl 0.53 V
Nupb vdum up psrc vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07        $ twin of Nup

* copy the sink into the PMOS reference through twin switches
Rcopy scopy vss {2k*rscale}
Ncopy ncopy vbn scopy vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06    $ twin of Nsink
Nenr nrep en ncopy vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07       $ twin of Nen
Nswn x vdd nrep vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07          $ twin of Ndn, always on
Nswp x vss prep vdd pmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07          $ twin of Nup, always on
Nref prep vp vdd vdd pmos_lvt l=40n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06         $ twin of Nsrc

* hold the replica drain x at vctrl
Ratail satail vss {9.85k*rscale}
Natail atail vbn satail vss nmos_lvt l=20n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=4.19e-07 pdej=4.19e-07  $ 13 fins, 9.85k: 10 uA vbn copy
Nain1 amir x atail vss nmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07        $ 8 fins: 0.6 uA/fin, gm/ID 28 (tt, 40n)
Nain2 vp vctrl atail vss nmos_lvt l=40n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07      $ twin of Nain1
Naload1 amir amir vdd vdd pmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07     $ 4 fins: 1.2 uA/fin, gm/gds 67 (tt, 40n)
Naload2 vp amir vdd vdd pmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07       $ twin of Naload1
Cmiller vp x {0.2p*cscale}

* switch the sources off while en is low
Noff vp en vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07            $ 2 fins: overrides the amplifier output

* store charge on the dummy node
Cdum vdum vss {0.4p*cscale}

* add wire load
Cw_ssink ssink vss {cwire}
Cw_nsink nsink vss {cwire}
Cw_nsw nsw vss {cwire}
Cw_psrc psrc vss {cwire}
Cw_vp vp vss {cwire}
Cw_scopy scopy vss {cwire}
Cw_ncopy ncopy vss {cwire}
Cw_nrep nrep vss {cwire}
Cw_x x vss {cwire}
Cw_prep prep vss {cwire}
Cw_satail satail vss {cwire}
Cw_atail atail vss {cwire}
Cw_amir amir vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_vdum vdum vss {cwire}
.ends

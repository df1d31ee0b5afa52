* CML to CMOS clock converter
.subckt cml2cmos inp inn out vdd vss

* couple each side onto a self-biased inverter
* The feedback resistor holds each gate at its own trip point, so the
* output crosses at the input's mean level whatever the CML common mode.
Cinp inp gatep {50f*cscale} $ far above the gate, little loss
Cinn inn gaten {50f*cscale} $ as Cinp
Rfbp ampn gatep {150k*rscale} $ high-pass near 150 MHz, biases up in about 1 ns
Rfbn ampp gaten {150k*rscale} $ as Rfbp
Nap ampn gatep vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ gain near 6 at its trip point
Npap ampn gatep vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ as Nap
Nan ampp gaten vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ as Nap
Npan ampp gaten vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ as Nap

* restore to the rails
Nrp railp ampn vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ same ratio as Nap, same trip point
Nprp railp ampn vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ as Nrp
Nrn railn ampp vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ as Nrp
Nprn railn ampp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ as Nrp

* keep the two sides complementary
Nxp railp railn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ weak, only trims the crossing
Npxp railp railn vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as Nxp
Nxn railn railp vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as Nxp
Npxn railn railp vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as Nxp

* drive the divider from the inn side, so out is in phase with inp
Nout out railn vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 $ three TSPC clock gates and wire
Npout out railn vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 $ as Nout
Ndum dummy railp vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 $ loads railp like railn
Npdum dummy railp vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 $ as Ndum

* wire loads
Cw_gatep gatep vss {cwire}
Cw_gaten gaten vss {cwire}
Cw_ampp ampp vss {cwire}
Cw_ampn ampn vss {cwire}
Cw_railp railp vss {cwire}
Cw_railn railn vss {cwire}
Cw_out out vss {cwire}
Cw_dummy dummy vss {cwire}
.ends

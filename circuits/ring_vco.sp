* Ring oscillator
.subckt ring_vco vctrl band0 band1 band2 band3 band4 outp outn vdd vss

* stage 1, inputs crossed from stage 4
Npmain_p1 p1 outn vdd vdd pmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ draws the feed's 0.7 mA at 0.41 to 0.46 V over the corners, so the feed keeps its headroom
Nnmain_p1 p1 outn foot_p1 vss nmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ as Npmain_p1
Nplatch_p1 p1 n1 vdd vdd pmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main, holds antiphase
Nnlatch_p1 p1 n1 foot_p1 vss nmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main
Nfctrl_p1 foot_p1 vctrl vss vss nmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ light starve on the fed supply, about 10 % of tuning over vctrl 0.34 to 0.53 V
Nfon_p1 foot_p1 vdd vss vss nmos_lvt l=40n nfin=53 asej=4.865e-14 adej=4.865e-14 psej=1.499e-06 pdej=1.499e-06 $ tuning floor, gated by the fed supply so that vdd never reaches it
Npmain_n1 n1 outp vdd vdd pmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ as Npmain_p1
Nnmain_n1 n1 outp foot_n1 vss nmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ as Npmain_p1
Nplatch_n1 n1 p1 vdd vdd pmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main, holds antiphase
Nnlatch_n1 n1 p1 foot_n1 vss nmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main
Nfctrl_n1 foot_n1 vctrl vss vss nmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ light starve
Nfon_n1 foot_n1 vdd vss vss nmos_lvt l=40n nfin=53 asej=4.865e-14 adej=4.865e-14 psej=1.499e-06 pdej=1.499e-06 $ tuning floor

* stage 2
Npmain_p2 p2 p1 vdd vdd pmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ as Npmain_p1
Nnmain_p2 p2 p1 foot_p2 vss nmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ as Npmain_p1
Nplatch_p2 p2 n2 vdd vdd pmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main, holds antiphase
Nnlatch_p2 p2 n2 foot_p2 vss nmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main
Nfctrl_p2 foot_p2 vctrl vss vss nmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ light starve
Nfon_p2 foot_p2 vdd vss vss nmos_lvt l=40n nfin=53 asej=4.865e-14 adej=4.865e-14 psej=1.499e-06 pdej=1.499e-06 $ tuning floor
Npmain_n2 n2 n1 vdd vdd pmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ as Npmain_p1
Nnmain_n2 n2 n1 foot_n2 vss nmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ as Npmain_p1
Nplatch_n2 n2 p2 vdd vdd pmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main, holds antiphase
Nnlatch_n2 n2 p2 foot_n2 vss nmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main
Nfctrl_n2 foot_n2 vctrl vss vss nmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ light starve
Nfon_n2 foot_n2 vdd vss vss nmos_lvt l=40n nfin=53 asej=4.865e-14 adej=4.865e-14 psej=1.499e-06 pdej=1.499e-06 $ tuning floor

* stage 3
Npmain_p3 p3 p2 vdd vdd pmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ as Npmain_p1
Nnmain_p3 p3 p2 foot_p3 vss nmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ as Npmain_p1
Nplatch_p3 p3 n3 vdd vdd pmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main, holds antiphase
Nnlatch_p3 p3 n3 foot_p3 vss nmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main
Nfctrl_p3 foot_p3 vctrl vss vss nmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ light starve
Nfon_p3 foot_p3 vdd vss vss nmos_lvt l=40n nfin=53 asej=4.865e-14 adej=4.865e-14 psej=1.499e-06 pdej=1.499e-06 $ tuning floor
Npmain_n3 n3 n2 vdd vdd pmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ as Npmain_p1
Nnmain_n3 n3 n2 foot_n3 vss nmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ as Npmain_p1
Nplatch_n3 n3 p3 vdd vdd pmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main, holds antiphase
Nnlatch_n3 n3 p3 foot_n3 vss nmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main
Nfctrl_n3 foot_n3 vctrl vss vss nmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ light starve
Nfon_n3 foot_n3 vdd vss vss nmos_lvt l=40n nfin=53 asej=4.865e-14 adej=4.865e-14 psej=1.499e-06 pdej=1.499e-06 $ tuning floor

* stage 4
Npmain_p4 outp p3 vdd vdd pmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ as Npmain_p1
Nnmain_p4 outp p3 foot_p4 vss nmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ as Npmain_p1
Nplatch_p4 outp outn vdd vdd pmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main, holds antiphase
Nnlatch_p4 outp outn foot_p4 vss nmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main
Nfctrl_p4 foot_p4 vctrl vss vss nmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ light starve
Nfon_p4 foot_p4 vdd vss vss nmos_lvt l=40n nfin=53 asej=4.865e-14 adej=4.865e-14 psej=1.499e-06 pdej=1.499e-06 $ tuning floor
Npmain_n4 outn n3 vdd vdd pmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ as Npmain_p1
Nnmain_n4 outn n3 foot_n4 vss nmos_lvt l=40n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 $ as Npmain_p1
Nplatch_n4 outn outp vdd vdd pmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main, holds antiphase
Nnlatch_n4 outn outp foot_n4 vss nmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ half of main
Nfctrl_n4 foot_n4 vctrl vss vss nmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ light starve
Nfon_n4 foot_n4 vdd vss vss nmos_lvt l=40n nfin=53 asej=4.865e-14 adej=4.865e-14 psej=1.499e-06 pdej=1.499e-06 $ tuning floor

* fixed load
Cfix_p1 p1 vss {10f*cscale} $ with the devices' own load, puts 2.0 GHz near band 11 at tt on the fed supply
Cfix_n1 n1 vss {10f*cscale} $ as Cfix_p1
Cfix_p2 p2 vss {10f*cscale} $ as Cfix_p1
Cfix_n2 n2 vss {10f*cscale} $ as Cfix_p1
Cfix_p3 p3 vss {10f*cscale} $ as Cfix_p1
Cfix_n3 n3 vss {10f*cscale} $ as Cfix_p1
Cfix_outp outp vss {10f*cscale} $ as Cfix_p1
Cfix_outn outn vss {10f*cscale} $ as Cfix_p1

* band bank on p1
Cbank_p1_0 p1 plate_p1_0 {3f*cscale} $ 3.0 fF unit: a 5 % step at band 0, ss, inside its 9 % of settled tuning
Nsw_p1_0 plate_p1_0 band0 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins a unit, since 2 left band 16 6% fast
Cbank_p1_1 p1 plate_p1_1 {6f*cscale} $ 2 units
Nsw_p1_1 plate_p1_1 band1 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins a unit
Cbank_p1_2 p1 plate_p1_2 {12f*cscale} $ 4 units
Nsw_p1_2 plate_p1_2 band2 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ 4 fins a unit
Cbank_p1_3 p1 plate_p1_3 {24f*cscale} $ 8 units
Nsw_p1_3 plate_p1_3 band3 vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ 4 fins a unit
Cbank_p1_4 p1 plate_p1_4 {48f*cscale} $ 16 units
Nsw_p1_4 plate_p1_4 band4 vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ 4 fins a unit

* band bank on n1
Cbank_n1_0 n1 plate_n1_0 {3f*cscale} $ 1 unit
Nsw_n1_0 plate_n1_0 band0 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins a unit
Cbank_n1_1 n1 plate_n1_1 {6f*cscale} $ 2 units
Nsw_n1_1 plate_n1_1 band1 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins a unit
Cbank_n1_2 n1 plate_n1_2 {12f*cscale} $ 4 units
Nsw_n1_2 plate_n1_2 band2 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ 4 fins a unit
Cbank_n1_3 n1 plate_n1_3 {24f*cscale} $ 8 units
Nsw_n1_3 plate_n1_3 band3 vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ 4 fins a unit
Cbank_n1_4 n1 plate_n1_4 {48f*cscale} $ 16 units
Nsw_n1_4 plate_n1_4 band4 vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ 4 fins a unit

* band bank on p2
Cbank_p2_0 p2 plate_p2_0 {3f*cscale} $ 1 unit
Nsw_p2_0 plate_p2_0 band0 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins a unit
Cbank_p2_1 p2 plate_p2_1 {6f*cscale} $ 2 units
Nsw_p2_1 plate_p2_1 band1 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins a unit
Cbank_p2_2 p2 plate_p2_2 {12f*cscale} $ 4 units
Nsw_p2_2 plate_p2_2 band2 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ 4 fins a unit
Cbank_p2_3 p2 plate_p2_3 {24f*cscale} $ 8 units
Nsw_p2_3 plate_p2_3 band3 vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ 4 fins a unit
Cbank_p2_4 p2 plate_p2_4 {48f*cscale} $ 16 units
Nsw_p2_4 plate_p2_4 band4 vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ 4 fins a unit

* band bank on n2
Cbank_n2_0 n2 plate_n2_0 {3f*cscale} $ 1 unit
Nsw_n2_0 plate_n2_0 band0 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins a unit
Cbank_n2_1 n2 plate_n2_1 {6f*cscale} $ 2 units
Nsw_n2_1 plate_n2_1 band1 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins a unit
Cbank_n2_2 n2 plate_n2_2 {12f*cscale} $ 4 units
Nsw_n2_2 plate_n2_2 band2 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ 4 fins a unit
Cbank_n2_3 n2 plate_n2_3 {24f*cscale} $ 8 units
Nsw_n2_3 plate_n2_3 band3 vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ 4 fins a unit
Cbank_n2_4 n2 plate_n2_4 {48f*cscale} $ 16 units
Nsw_n2_4 plate_n2_4 band4 vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ 4 fins a unit

* band bank on p3
Cbank_p3_0 p3 plate_p3_0 {3f*cscale} $ 1 unit
Nsw_p3_0 plate_p3_0 band0 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins a unit
Cbank_p3_1 p3 plate_p3_1 {6f*cscale} $ 2 units
Nsw_p3_1 plate_p3_1 band1 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins a unit
Cbank_p3_2 p3 plate_p3_2 {12f*cscale} $ 4 units
Nsw_p3_2 plate_p3_2 band2 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ 4 fins a unit
Cbank_p3_3 p3 plate_p3_3 {24f*cscale} $ 8 units
Nsw_p3_3 plate_p3_3 band3 vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ 4 fins a unit
Cbank_p3_4 p3 plate_p3_4 {48f*cscale} $ 16 units
Nsw_p3_4 plate_p3_4 band4 vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ 4 fins a unit

* band bank on n3
Cbank_n3_0 n3 plate_n3_0 {3f*cscale} $ 1 unit
Nsw_n3_0 plate_n3_0 band0 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins a unit
Cbank_n3_1 n3 plate_n3_1 {6f*cscale} $ 2 units
Nsw_n3_1 plate_n3_1 band1 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins a unit
Cbank_n3_2 n3 plate_n3_2 {12f*cscale} $ 4 units
Nsw_n3_2 plate_n3_2 band2 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ 4 fins a unit
Cbank_n3_3 n3 plate_n3_3 {24f*cscale} $ 8 units
Nsw_n3_3 plate_n3_3 band3 vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ 4 fins a unit
Cbank_n3_4 n3 plate_n3_4 {48f*cscale} $ 16 units
Nsw_n3_4 plate_n3_4 band4 vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ 4 fins a unit

* band bank on outp
Cbank_outp_0 outp plate_outp_0 {3f*cscale} $ 1 unit
Nsw_outp_0 plate_outp_0 band0 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins a unit
Cbank_outp_1 outp plate_outp_1 {6f*cscale} $ 2 units
Nsw_outp_1 plate_outp_1 band1 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins a unit
Cbank_outp_2 outp plate_outp_2 {12f*cscale} $ 4 units
Nsw_outp_2 plate_outp_2 band2 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ 4 fins a unit
Cbank_outp_3 outp plate_outp_3 {24f*cscale} $ 8 units
Nsw_outp_3 plate_outp_3 band3 vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ 4 fins a unit
Cbank_outp_4 outp plate_outp_4 {48f*cscale} $ 16 units
Nsw_outp_4 plate_outp_4 band4 vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ 4 fins a unit

* band bank on outn
Cbank_outn_0 outn plate_outn_0 {3f*cscale} $ 1 unit
Nsw_outn_0 plate_outn_0 band0 vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins a unit
Cbank_outn_1 outn plate_outn_1 {6f*cscale} $ 2 units
Nsw_outn_1 plate_outn_1 band1 vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins a unit
Cbank_outn_2 outn plate_outn_2 {12f*cscale} $ 4 units
Nsw_outn_2 plate_outn_2 band2 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ 4 fins a unit
Cbank_outn_3 outn plate_outn_3 {24f*cscale} $ 8 units
Nsw_outn_3 plate_outn_3 band3 vss vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ 4 fins a unit
Cbank_outn_4 outn plate_outn_4 {48f*cscale} $ 16 units
Nsw_outn_4 plate_outn_4 band4 vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ 4 fins a unit

* wire loads
Cw_p1 p1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_foot_p1 foot_p1 vss {cwire}
Cw_foot_n1 foot_n1 vss {cwire}
Cw_foot_p2 foot_p2 vss {cwire}
Cw_foot_n2 foot_n2 vss {cwire}
Cw_foot_p3 foot_p3 vss {cwire}
Cw_foot_n3 foot_n3 vss {cwire}
Cw_foot_p4 foot_p4 vss {cwire}
Cw_foot_n4 foot_n4 vss {cwire}
Cw_plate_p1_0 plate_p1_0 vss {cwire}
Cw_plate_p1_1 plate_p1_1 vss {cwire}
Cw_plate_p1_2 plate_p1_2 vss {cwire}
Cw_plate_p1_3 plate_p1_3 vss {cwire}
Cw_plate_p1_4 plate_p1_4 vss {cwire}
Cw_plate_n1_0 plate_n1_0 vss {cwire}
Cw_plate_n1_1 plate_n1_1 vss {cwire}
Cw_plate_n1_2 plate_n1_2 vss {cwire}
Cw_plate_n1_3 plate_n1_3 vss {cwire}
Cw_plate_n1_4 plate_n1_4 vss {cwire}
Cw_plate_p2_0 plate_p2_0 vss {cwire}
Cw_plate_p2_1 plate_p2_1 vss {cwire}
Cw_plate_p2_2 plate_p2_2 vss {cwire}
Cw_plate_p2_3 plate_p2_3 vss {cwire}
Cw_plate_p2_4 plate_p2_4 vss {cwire}
Cw_plate_n2_0 plate_n2_0 vss {cwire}
Cw_plate_n2_1 plate_n2_1 vss {cwire}
Cw_plate_n2_2 plate_n2_2 vss {cwire}
Cw_plate_n2_3 plate_n2_3 vss {cwire}
Cw_plate_n2_4 plate_n2_4 vss {cwire}
Cw_plate_p3_0 plate_p3_0 vss {cwire}
Cw_plate_p3_1 plate_p3_1 vss {cwire}
Cw_plate_p3_2 plate_p3_2 vss {cwire}
Cw_plate_p3_3 plate_p3_3 vss {cwire}
Cw_plate_p3_4 plate_p3_4 vss {cwire}
Cw_plate_n3_0 plate_n3_0 vss {cwire}
Cw_plate_n3_1 plate_n3_1 vss {cwire}
Cw_plate_n3_2 plate_n3_2 vss {cwire}
Cw_plate_n3_3 plate_n3_3 vss {cwire}
Cw_plate_n3_4 plate_n3_4 vss {cwire}
Cw_plate_outp_0 plate_outp_0 vss {cwire}
Cw_plate_outp_1 plate_outp_1 vss {cwire}
Cw_plate_outp_2 plate_outp_2 vss {cwire}
Cw_plate_outp_3 plate_outp_3 vss {cwire}
Cw_plate_outp_4 plate_outp_4 vss {cwire}
Cw_plate_outn_0 plate_outn_0 vss {cwire}
Cw_plate_outn_1 plate_outn_1 vss {cwire}
Cw_plate_outn_2 plate_outn_2 vss {cwire}
Cw_plate_outn_3 plate_outn_3 vss {cwire}
Cw_plate_outn_4 plate_outn_4 vss {cwire}
.ends

* Driver tail bias with trimmed resistor
.subckt driver_bias iref50 irb irr
+ main_s0 main_s1 main_s2 main_s3 main_s4 main_s5 main_s6 main_s7 main_s8 main_s9 main_s10 main_s11 main_s12 main_s13 main_s14 main_s15 main_s16 main_s17 main_s18 main_s19 main_s20 main_s21 main_s22 main_s23 main_s24 main_s25 main_s26 main_s27 main_s28 main_s29 main_s30 main_s31
+ rep_s0 rep_s1 rep_s2 rep_s3 rep_s4 rep_s5 rep_s6 rep_s7 rep_s8 rep_s9 rep_s10 rep_s11 rep_s12 rep_s13 rep_s14 rep_s15 rep_s16 rep_s17 rep_s18 rep_s19 rep_s20 rep_s21 rep_s22 rep_s23 rep_s24 rep_s25 rep_s26 rep_s27 rep_s28 rep_s29 rep_s30 rep_s31
+ mode strobe az xchg comp vtail vbn vdd vss

* 50 uA reference diode
Rref iref50 vbn {100*rscale} $ link from the reference input
Ndiode vbn vbn diode_source vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ 64 fins for matching to the tails
Rdiode diode_source vss {2k*rscale} $ 100 mV degeneration

* quiet current loops
* Each loop drives its string and holds the string's selected tap at the gate voltage of a large sensing pair,
* which takes half the string current. The string's top is then that voltage times the ratio of the whole string
* to the part below the tap, and the code moves the tap. Flicker of the pair reaches the tail gate multiplied by
* that ratio (1.3 to 1.8), and the string's thermal noise scales with its 550 Ohm. irb and irr only start the
* loops. Each start device is switched off by a watch device once its loop's output carries current, so the start
* no longer takes a share of the amplifier's current at the hot corners, and the generator's current no
* longer reaches the string. xchg switches nothing here, because the two loops match within a tenth of a code.
Rmain_out vdd main_out_source {75*rscale} $ 50 mV at 0.64 mA: the code's top reaches 24 at ss, -40 C, 0.665 V
Nmain_out main_top main_gate main_out_source vdd pmos_lvt l=80n nfin=4096 asej=3.76e-12 adej=3.76e-12 psej=0.0001107 pdej=0.0001107 $ 0.16 uA a fin, so it saturates at 4kT/q
Rmain_bias vdd main_bias_source {150*rscale}
Nmain_bias main_drain main_gate main_bias_source vdd pmos_lvt l=80n nfin=2048 asej=1.88e-12 adej=1.88e-12 psej=5.536e-05 pdej=5.536e-05 $ half of main_out, so the sensing pair takes half the string current
Nmain_sense_top main_drain main_sense main_sense_mid vss nmos_lvt l=80n nfin=4096 asej=3.76e-12 adej=3.76e-12 psej=0.0001107 pdej=0.0001107 $ 160 nm in two: 0.08 uA a fin puts its gate near 0.7 of vbn at every corner
Nmain_sense_bottom main_sense_mid main_sense vss vss nmos_lvt l=80n nfin=4096 asej=3.76e-12 adej=3.76e-12 psej=0.0001107 pdej=0.0001107
Cmain_drain main_zero vss {100p*cscale} $ dominant pole
Rmain_zero main_drain main_zero {20*rscale} $ zero at 80 MHz, near the crossover at -40 C: over 70 degrees and 15 dB of margin
Cw_main_zero main_zero vss {cwire}
Nmain_amp main_gate main_drain vss vss nmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
Nmain_diode main_gate main_gate vdd vdd pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ 50 uA
Nmain_start_in irb irb vss vss nmos_lvt l=80n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Nmain_start main_start_drain irb vss vss nmos_lvt l=80n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 6.4 to 6.6 uA out of main_gate while the loop is off
Nmain_start_switch main_start_drain main_running main_gate vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmain_watch main_running main_gate vdd vdd pmos_lvt l=80n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 $ 16 fins with no source resistor hold main_running within 0.1 V of vdd at code 0, ss, 125 C; 8 fins left the start on there
Nmain_watch_load main_running irb vss vss nmos_lvt l=80n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1.6 uA holds the start on until the loop runs
Cw_main_start_drain main_start_drain vss {cwire}
Cw_main_running main_running vss {cwire}
Rrep_out vdd rep_out_source {75*rscale} $ 50 mV at 0.64 mA: the code's top reaches 24 at ss, -40 C, 0.665 V
Nrep_out rep_top rep_gate rep_out_source vdd pmos_lvt l=80n nfin=4096 asej=3.76e-12 adej=3.76e-12 psej=0.0001107 pdej=0.0001107 $ 0.16 uA a fin, so it saturates at 4kT/q
Rrep_bias vdd rep_bias_source {150*rscale}
Nrep_bias rep_drain rep_gate rep_bias_source vdd pmos_lvt l=80n nfin=2048 asej=1.88e-12 adej=1.88e-12 psej=5.536e-05 pdej=5.536e-05 $ half of rep_out, so the sensing pair takes half the string current
Nrep_sense_top rep_drain rep_sense rep_sense_mid vss nmos_lvt l=80n nfin=4096 asej=3.76e-12 adej=3.76e-12 psej=0.0001107 pdej=0.0001107 $ 160 nm in two: 0.08 uA a fin puts its gate near 0.7 of vbn at every corner
Nrep_sense_bottom rep_sense_mid rep_sense vss vss nmos_lvt l=80n nfin=4096 asej=3.76e-12 adej=3.76e-12 psej=0.0001107 pdej=0.0001107
Crep_drain rep_zero vss {100p*cscale} $ dominant pole
Rrep_zero rep_drain rep_zero {20*rscale} $ zero at 80 MHz, near the crossover at -40 C: over 70 degrees and 15 dB of margin
Cw_rep_zero rep_zero vss {cwire}
Nrep_amp rep_gate rep_drain vss vss nmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
Nrep_diode rep_gate rep_gate vdd vdd pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ 50 uA
Nrep_start_in irr irr vss vss nmos_lvt l=80n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Nrep_start rep_start_drain irr vss vss nmos_lvt l=80n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 $ 6.4 to 6.6 uA out of rep_gate while the loop is off
Nrep_start_switch rep_start_drain rep_running rep_gate vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nrep_watch rep_running rep_gate vdd vdd pmos_lvt l=80n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Nrep_watch_load rep_running irr vss vss nmos_lvt l=80n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1.6 uA holds the start on until the loop runs
Cw_rep_start_drain rep_start_drain vss {cwire}
Cw_rep_running rep_running vss {cwire}

* control inverters
Nmode_invp mode_b mode vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmode_invn mode_b mode vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Naz_invp az_b az vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Naz_invn az_b az vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* string filters
Cmain main_top vss {2p*cscale}
Crep rep_top vss {2p*cscale} $ the load of main_top's mode switch and tails, so that both loops settle alike

* tap strings
* Written by scripts/write_tap_strings.py; change the values there. The replica's taps sit half a code
* higher, so the first code at which the replica passes vbn is the nearest one.
Rmain_head main_top main_tap0 {39.8*rscale}
Rmain_unit0 main_tap0 main_tap1 {10.09*rscale}
Rmain_unit1 main_tap1 main_tap2 {9.888*rscale}
Rmain_unit2 main_tap2 main_tap3 {9.692*rscale}
Rmain_unit3 main_tap3 main_tap4 {9.501*rscale}
Rmain_unit4 main_tap4 main_tap5 {9.313*rscale}
Rmain_unit5 main_tap5 main_tap6 {9.129*rscale}
Rmain_unit6 main_tap6 main_tap7 {8.948*rscale}
Rmain_unit7 main_tap7 main_tap8 {8.771*rscale}
Rmain_unit8 main_tap8 main_tap9 {8.598*rscale}
Rmain_unit9 main_tap9 main_tap10 {8.428*rscale}
Rmain_unit10 main_tap10 main_tap11 {8.261*rscale}
Rmain_unit11 main_tap11 main_tap12 {8.098*rscale}
Rmain_unit12 main_tap12 main_tap13 {7.938*rscale}
Rmain_unit13 main_tap13 main_tap14 {7.781*rscale}
Rmain_unit14 main_tap14 main_tap15 {7.627*rscale}
Rmain_unit15 main_tap15 main_tap16 {7.476*rscale}
Rmain_unit16 main_tap16 main_tap17 {7.328*rscale}
Rmain_unit17 main_tap17 main_tap18 {7.184*rscale}
Rmain_unit18 main_tap18 main_tap19 {7.042*rscale}
Rmain_unit19 main_tap19 main_tap20 {6.902*rscale}
Rmain_unit20 main_tap20 main_tap21 {6.766*rscale}
Rmain_unit21 main_tap21 main_tap22 {6.632*rscale}
Rmain_unit22 main_tap22 main_tap23 {6.501*rscale}
Rmain_unit23 main_tap23 main_tap24 {6.372*rscale}
Rmain_unit24 main_tap24 main_tap25 {6.246*rscale}
Rmain_unit25 main_tap25 main_tap26 {6.123*rscale}
Rmain_unit26 main_tap26 main_tap27 {6.002*rscale}
Rmain_unit27 main_tap27 main_tap28 {5.883*rscale}
Rmain_unit28 main_tap28 main_tap29 {5.767*rscale}
Rmain_unit29 main_tap29 main_tap30 {5.653*rscale}
Rmain_unit30 main_tap30 main_tap31 {5.541*rscale}
Rmain_foot main_tap31 vss {274.7*rscale}
Nmain_switch0 main_tap0 main_s0 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05 $ 512 fins: 13 to 26 Ohm at the corners, so its noise stays under 0.7 nV/rtHz and its pole with the pair's 0.6 pF gate lies above 1 GHz
Nmain_switch1 main_tap1 main_s1 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch2 main_tap2 main_s2 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch3 main_tap3 main_s3 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch4 main_tap4 main_s4 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch5 main_tap5 main_s5 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch6 main_tap6 main_s6 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch7 main_tap7 main_s7 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch8 main_tap8 main_s8 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch9 main_tap9 main_s9 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch10 main_tap10 main_s10 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch11 main_tap11 main_s11 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch12 main_tap12 main_s12 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch13 main_tap13 main_s13 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch14 main_tap14 main_s14 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch15 main_tap15 main_s15 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch16 main_tap16 main_s16 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch17 main_tap17 main_s17 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch18 main_tap18 main_s18 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch19 main_tap19 main_s19 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch20 main_tap20 main_s20 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch21 main_tap21 main_s21 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch22 main_tap22 main_s22 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch23 main_tap23 main_s23 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch24 main_tap24 main_s24 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch25 main_tap25 main_s25 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch26 main_tap26 main_s26 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch27 main_tap27 main_s27 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch28 main_tap28 main_s28 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch29 main_tap29 main_s29 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch30 main_tap30 main_s30 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nmain_switch31 main_tap31 main_s31 main_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Cw_main_tap0 main_tap0 vss {cwire}
Cw_main_tap1 main_tap1 vss {cwire}
Cw_main_tap2 main_tap2 vss {cwire}
Cw_main_tap3 main_tap3 vss {cwire}
Cw_main_tap4 main_tap4 vss {cwire}
Cw_main_tap5 main_tap5 vss {cwire}
Cw_main_tap6 main_tap6 vss {cwire}
Cw_main_tap7 main_tap7 vss {cwire}
Cw_main_tap8 main_tap8 vss {cwire}
Cw_main_tap9 main_tap9 vss {cwire}
Cw_main_tap10 main_tap10 vss {cwire}
Cw_main_tap11 main_tap11 vss {cwire}
Cw_main_tap12 main_tap12 vss {cwire}
Cw_main_tap13 main_tap13 vss {cwire}
Cw_main_tap14 main_tap14 vss {cwire}
Cw_main_tap15 main_tap15 vss {cwire}
Cw_main_tap16 main_tap16 vss {cwire}
Cw_main_tap17 main_tap17 vss {cwire}
Cw_main_tap18 main_tap18 vss {cwire}
Cw_main_tap19 main_tap19 vss {cwire}
Cw_main_tap20 main_tap20 vss {cwire}
Cw_main_tap21 main_tap21 vss {cwire}
Cw_main_tap22 main_tap22 vss {cwire}
Cw_main_tap23 main_tap23 vss {cwire}
Cw_main_tap24 main_tap24 vss {cwire}
Cw_main_tap25 main_tap25 vss {cwire}
Cw_main_tap26 main_tap26 vss {cwire}
Cw_main_tap27 main_tap27 vss {cwire}
Cw_main_tap28 main_tap28 vss {cwire}
Cw_main_tap29 main_tap29 vss {cwire}
Cw_main_tap30 main_tap30 vss {cwire}
Cw_main_tap31 main_tap31 vss {cwire}
Rrep_head rep_top rep_tap0 {44.86*rscale}
Rrep_unit0 rep_tap0 rep_tap1 {9.987*rscale}
Rrep_unit1 rep_tap1 rep_tap2 {9.79*rscale}
Rrep_unit2 rep_tap2 rep_tap3 {9.596*rscale}
Rrep_unit3 rep_tap3 rep_tap4 {9.406*rscale}
Rrep_unit4 rep_tap4 rep_tap5 {9.22*rscale}
Rrep_unit5 rep_tap5 rep_tap6 {9.038*rscale}
Rrep_unit6 rep_tap6 rep_tap7 {8.859*rscale}
Rrep_unit7 rep_tap7 rep_tap8 {8.684*rscale}
Rrep_unit8 rep_tap8 rep_tap9 {8.512*rscale}
Rrep_unit9 rep_tap9 rep_tap10 {8.344*rscale}
Rrep_unit10 rep_tap10 rep_tap11 {8.179*rscale}
Rrep_unit11 rep_tap11 rep_tap12 {8.017*rscale}
Rrep_unit12 rep_tap12 rep_tap13 {7.859*rscale}
Rrep_unit13 rep_tap13 rep_tap14 {7.704*rscale}
Rrep_unit14 rep_tap14 rep_tap15 {7.551*rscale}
Rrep_unit15 rep_tap15 rep_tap16 {7.402*rscale}
Rrep_unit16 rep_tap16 rep_tap17 {7.256*rscale}
Rrep_unit17 rep_tap17 rep_tap18 {7.112*rscale}
Rrep_unit18 rep_tap18 rep_tap19 {6.972*rscale}
Rrep_unit19 rep_tap19 rep_tap20 {6.834*rscale}
Rrep_unit20 rep_tap20 rep_tap21 {6.699*rscale}
Rrep_unit21 rep_tap21 rep_tap22 {6.566*rscale}
Rrep_unit22 rep_tap22 rep_tap23 {6.436*rscale}
Rrep_unit23 rep_tap23 rep_tap24 {6.309*rscale}
Rrep_unit24 rep_tap24 rep_tap25 {6.184*rscale}
Rrep_unit25 rep_tap25 rep_tap26 {6.062*rscale}
Rrep_unit26 rep_tap26 rep_tap27 {5.942*rscale}
Rrep_unit27 rep_tap27 rep_tap28 {5.825*rscale}
Rrep_unit28 rep_tap28 rep_tap29 {5.71*rscale}
Rrep_unit29 rep_tap29 rep_tap30 {5.597*rscale}
Rrep_unit30 rep_tap30 rep_tap31 {5.486*rscale}
Rrep_foot rep_tap31 vss {272*rscale}
Nrep_switch0 rep_tap0 rep_s0 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05 $ 512 fins: 13 to 26 Ohm at the corners, so its noise stays under 0.7 nV/rtHz and its pole with the pair's 0.6 pF gate lies above 1 GHz
Nrep_switch1 rep_tap1 rep_s1 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch2 rep_tap2 rep_s2 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch3 rep_tap3 rep_s3 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch4 rep_tap4 rep_s4 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch5 rep_tap5 rep_s5 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch6 rep_tap6 rep_s6 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch7 rep_tap7 rep_s7 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch8 rep_tap8 rep_s8 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch9 rep_tap9 rep_s9 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch10 rep_tap10 rep_s10 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch11 rep_tap11 rep_s11 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch12 rep_tap12 rep_s12 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch13 rep_tap13 rep_s13 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch14 rep_tap14 rep_s14 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch15 rep_tap15 rep_s15 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch16 rep_tap16 rep_s16 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch17 rep_tap17 rep_s17 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch18 rep_tap18 rep_s18 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch19 rep_tap19 rep_s19 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch20 rep_tap20 rep_s20 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch21 rep_tap21 rep_s21 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch22 rep_tap22 rep_s22 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch23 rep_tap23 rep_s23 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch24 rep_tap24 rep_s24 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch25 rep_tap25 rep_s25 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch26 rep_tap26 rep_s26 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch27 rep_tap27 rep_s27 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch28 rep_tap28 rep_s28 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch29 rep_tap29 rep_s29 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch30 rep_tap30 rep_s30 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Nrep_switch31 rep_tap31 rep_s31 rep_sense vss nmos_lvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.389e-05 pdej=1.389e-05
Cw_rep_tap0 rep_tap0 vss {cwire}
Cw_rep_tap1 rep_tap1 vss {cwire}
Cw_rep_tap2 rep_tap2 vss {cwire}
Cw_rep_tap3 rep_tap3 vss {cwire}
Cw_rep_tap4 rep_tap4 vss {cwire}
Cw_rep_tap5 rep_tap5 vss {cwire}
Cw_rep_tap6 rep_tap6 vss {cwire}
Cw_rep_tap7 rep_tap7 vss {cwire}
Cw_rep_tap8 rep_tap8 vss {cwire}
Cw_rep_tap9 rep_tap9 vss {cwire}
Cw_rep_tap10 rep_tap10 vss {cwire}
Cw_rep_tap11 rep_tap11 vss {cwire}
Cw_rep_tap12 rep_tap12 vss {cwire}
Cw_rep_tap13 rep_tap13 vss {cwire}
Cw_rep_tap14 rep_tap14 vss {cwire}
Cw_rep_tap15 rep_tap15 vss {cwire}
Cw_rep_tap16 rep_tap16 vss {cwire}
Cw_rep_tap17 rep_tap17 vss {cwire}
Cw_rep_tap18 rep_tap18 vss {cwire}
Cw_rep_tap19 rep_tap19 vss {cwire}
Cw_rep_tap20 rep_tap20 vss {cwire}
Cw_rep_tap21 rep_tap21 vss {cwire}
Cw_rep_tap22 rep_tap22 vss {cwire}
Cw_rep_tap23 rep_tap23 vss {cwire}
Cw_rep_tap24 rep_tap24 vss {cwire}
Cw_rep_tap25 rep_tap25 vss {cwire}
Cw_rep_tap26 rep_tap26 vss {cwire}
Cw_rep_tap27 rep_tap27 vss {cwire}
Cw_rep_tap28 rep_tap28 vss {cwire}
Cw_rep_tap29 rep_tap29 vss {cwire}
Cw_rep_tap30 rep_tap30 vss {cwire}
Cw_rep_tap31 rep_tap31 vss {cwire}
* end of tap strings

* mode switch onto vtail
Nmode_res_n main_top mode vtail vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ 64 fins: its channel noise stays under 1.5 nV/rtHz
Nmode_res_p main_top mode_b vtail vdd pmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nmode_mir_n vbn mode_b vtail vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmode_mir_p vbn mode vtail vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07

* input sampling
Nplate_ref_n vbn az plate_p vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nplate_ref_p vbn az_b plate_p vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nplate_rep_n rep_top az_b plate_p vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nplate_rep_p rep_top az plate_p vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Cin_p plate_p gate_p {400f*cscale} $ 400 fF: 0.14 to 0.15 mV rms of kT/C at the input
Cin_n vbn gate_n {400f*cscale}

* two-stage preamplifier with offset storage
* While az is high each stage is closed on itself and the latch side of the output capacitors is held at vdd, so the
* offsets of both stages and of the latch are stored. Two stages of about 6 bring the latch offset to about 0.2 mV
* at the input. strobe must rise two reference cycles or more after az falls.
Rpre_p vdd drain_p {40k*rscale} $ gain about 6 at 10 uA
Rpre_n vdd drain_n {40k*rscale}
Npre_p drain_p gate_p vss vss nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Npre_n drain_n gate_n vss vss nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nzero_p gate_p az drain_p vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nzero_n gate_n az drain_n vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cmid_p drain_n gate2_p {50f*cscale} $ crossed, so the second inversion keeps comp's sense
Cmid_n drain_p gate2_n {50f*cscale}
Rsecond_p vdd drain2_p {40k*rscale} $ gain about 6 at 10 uA
Rsecond_n vdd drain2_n {40k*rscale}
Nsecond_p drain2_p gate2_p vss vss nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nsecond_n drain2_n gate2_n vss vss nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nzero2_p gate2_p az drain2_p vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nzero2_n gate2_n az drain2_n vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cout_p drain2_p sense_p {50f*cscale}
Cout_n drain2_n sense_n {50f*cscale}
Nreset_p sense_p az_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nreset_n sense_n az_b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* clocked latch
Nlatch_tail latch_tail strobe vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nlatch_in_p latch_xp sense_p latch_tail vss nmos_lvt l=40n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=9.32e-07 pdej=9.32e-07 $ 32 fins: 3.8 mV sigma, 0.1 mV behind the preamplifier
Nlatch_in_n latch_xn sense_n latch_tail vss nmos_lvt l=40n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=9.32e-07 pdej=9.32e-07
Nlatch_np latch_outp latch_outn latch_xp vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: 7.5 mV sigma a pair, at most 0.2 mV behind the preamplifier
Nlatch_nn latch_outn latch_outp latch_xn vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlatch_pp latch_outp latch_outn vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlatch_pn latch_outn latch_outp vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nlatch_rp latch_outp strobe vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nlatch_rn latch_outn strobe vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nlatch_rxp latch_xp strobe vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nlatch_rxn latch_xn strobe vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* latch output buffers
Nbuf_pp decide_p latch_outp vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 $ equal loads on both latch outputs
Nbuf_pn decide_p latch_outp vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nbuf_np decide_n latch_outn vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nbuf_nn decide_n latch_outn vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* decision hold
Nhold_comp_pa hold_comp decide_p vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nhold_comp_pb comp comp_b hold_comp vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nhold_comp_na comp decide_p vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nhold_comp_nb comp comp_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nhold_comp_b_pa hold_comp_b decide_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nhold_comp_b_pb comp_b comp hold_comp_b vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nhold_comp_b_na comp_b decide_n vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nhold_comp_b_nb comp_b comp vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* wire loads
Cw_iref50 iref50 vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_diode_source diode_source vss {cwire}
Cw_mode_b mode_b vss {cwire}
Cw_az_b az_b vss {cwire}
Cw_main_top main_top vss {cwire}
Cw_rep_top rep_top vss {cwire}
Cw_vtail vtail vss {cwire}
Cw_plate_p plate_p vss {cwire}
Cw_gate_p gate_p vss {cwire}
Cw_gate_n gate_n vss {cwire}
Cw_drain_p drain_p vss {cwire}
Cw_drain_n drain_n vss {cwire}
Cw_gate2_p gate2_p vss {cwire}
Cw_gate2_n gate2_n vss {cwire}
Cw_drain2_p drain2_p vss {cwire}
Cw_drain2_n drain2_n vss {cwire}
Cw_sense_p sense_p vss {cwire}
Cw_sense_n sense_n vss {cwire}
Cw_latch_tail latch_tail vss {cwire}
Cw_latch_xp latch_xp vss {cwire}
Cw_latch_xn latch_xn vss {cwire}
Cw_latch_outp latch_outp vss {cwire}
Cw_latch_outn latch_outn vss {cwire}
Cw_decide_p decide_p vss {cwire}
Cw_decide_n decide_n vss {cwire}
Cw_hold_comp hold_comp vss {cwire}
Cw_hold_comp_b hold_comp_b vss {cwire}
Cw_comp comp vss {cwire}
Cw_comp_b comp_b vss {cwire}
Cw_main_sense main_sense vss {cwire}
Cw_rep_sense rep_sense vss {cwire}
Cw_irb irb vss {cwire}
Cw_irr irr vss {cwire}
Cw_main_out_source main_out_source vss {cwire}
Cw_main_bias_source main_bias_source vss {cwire}
Cw_main_drain main_drain vss {cwire}
Cw_main_sense_mid main_sense_mid vss {cwire}
Cw_main_gate main_gate vss {cwire}
Cw_rep_out_source rep_out_source vss {cwire}
Cw_rep_bias_source rep_bias_source vss {cwire}
Cw_rep_drain rep_drain vss {cwire}
Cw_rep_sense_mid rep_sense_mid vss {cwire}
Cw_rep_gate rep_gate vss {cwire}
.ends driver_bias

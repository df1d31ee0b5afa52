* Driver tail bias with trimmed resistor
.subckt driver_bias iref50 irb irr
+ main_t0 main_t1 main_t2 main_t3 main_t4 main_t5 main_t6 main_t7 main_t8 main_t9 main_t10 main_t11 main_t12 main_t13 main_t14 main_t15 main_t16 main_t17 main_t18 main_t19 main_t20 main_t21 main_t22 main_t23 main_t24 main_t25 main_t26 main_t27 main_t28 main_t29 main_t30
+ rep_t0 rep_t1 rep_t2 rep_t3 rep_t4 rep_t5 rep_t6 rep_t7 rep_t8 rep_t9 rep_t10 rep_t11 rep_t12 rep_t13 rep_t14 rep_t15 rep_t16 rep_t17 rep_t18 rep_t19 rep_t20 rep_t21 rep_t22 rep_t23 rep_t24 rep_t25 rep_t26 rep_t27 rep_t28 rep_t29 rep_t30
+ mode strobe az xchg comp vtail vbn vdd vss

* 50 uA reference diode
Rref iref50 vbn {100*rscale} $ link from the reference input
Ndiode vbn vbn diode_source vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ 64 fins for matching to the tails
Rdiode diode_source vss {2k*rscale} $ 100 mV degeneration

* quiet irb and irr from a source-gate voltage over a resistor
* Each loop of a reference device and its output device holds the reference's Vsg across the set resistor, so the
* output is that Vsg over the resistor. The generator's current only biases the reference device, so its noise
* reaches the output scaled down by I/gm over Vsg and again by the degenerated copy. No start-up is needed, because
* the copy pulls the bias node low until the reference device conducts.
* irr gets a twin of irb's reference, so that both drift alike with temperature and a retrim without the exchange
* keeps the stored difference.
Nirb_in irb irb vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ plain diode: small I/gm, so the degenerated copy attenuates
Nirb_copy irb_bias irb irb_copy_source vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06 $ about 14 uA, a third of irb's relative noise
Rirb_copy irb_copy_source vss {4k*rscale}
Rirb_set vdd irb_set {8.6k*rscale} $ 18 to 38 uA over the corners, centres the trim codes
Nirb_ref irb_bias irb_set vdd vdd pmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ Vsg 0.18 to 0.26 V at I/gm of 27 to 48 mV
Nirb_out irb_quiet irb_bias irb_set vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06 $ 256 fins: 0.11 to 0.13 V across it over the corners
Nirr_in irr irr vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 $ twin of the irb side
Nirr_copy irr_bias irr irr_copy_source vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Rirr_copy irr_copy_source vss {4k*rscale}
Rirr_set vdd irr_set {8.6k*rscale}
Nirr_ref irr_bias irr_set vdd vdd pmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nirr_out irr_quiet irr_bias irr_set vdd pmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06

* control inverters
Nmode_invp mode_b mode vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nmode_invn mode_b mode vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nxchg_invp xchg_b xchg vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nxchg_invn xchg_b xchg vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Naz_invp az_b az vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Naz_invn az_b az vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* exchange switches
* xchg is raised during a trim, so the replica is trimmed with irb, the current that later feeds the main resistor.
Nx_irb_main_n irb_quiet xchg_b main_top vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 $ 32 fins: under 10 mV drop, headroom for the output devices
Nx_irb_main_p irb_quiet xchg main_top vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
Nx_irr_rep_n irr_quiet xchg_b rep_top vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
Nx_irr_rep_p irr_quiet xchg rep_top vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
Nx_irb_rep_n irb_quiet xchg rep_top vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
Nx_irb_rep_p irb_quiet xchg_b rep_top vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
Nx_irr_main_n irr_quiet xchg main_top vss nmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
Nx_irr_main_p irr_quiet xchg_b main_top vdd pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07

* main resistor
* A set bit shorts its unit, so the code is the count of clear bits, and the logic sets the bits from code to 30.
* Unit 0 is at the top, so the shorted units lie next to vss where their switches have the most gate drive.
Rmain_base main_top main_0 {9.701k*rscale} $ 0.7 R, R = 13.86k, 3.5 % above the tt code-16 value to centre the span over the corners
Cmain main_top vss {10p*cscale} $ 140 ns with R_main
Rmain_0 main_0 main_1 {268.2*rscale} $ 0.6 R / 31
Rmain_1 main_1 main_2 {268.2*rscale}
Rmain_2 main_2 main_3 {268.2*rscale}
Rmain_3 main_3 main_4 {268.2*rscale}
Rmain_4 main_4 main_5 {268.2*rscale}
Rmain_5 main_5 main_6 {268.2*rscale}
Rmain_6 main_6 main_7 {268.2*rscale}
Rmain_7 main_7 main_8 {268.2*rscale}
Rmain_8 main_8 main_9 {268.2*rscale}
Rmain_9 main_9 main_10 {268.2*rscale}
Rmain_10 main_10 main_11 {268.2*rscale}
Rmain_11 main_11 main_12 {268.2*rscale}
Rmain_12 main_12 main_13 {268.2*rscale}
Rmain_13 main_13 main_14 {268.2*rscale}
Rmain_14 main_14 main_15 {268.2*rscale}
Rmain_15 main_15 main_16 {268.2*rscale}
Rmain_16 main_16 main_17 {268.2*rscale}
Rmain_17 main_17 main_18 {268.2*rscale}
Rmain_18 main_18 main_19 {268.2*rscale}
Rmain_19 main_19 main_20 {268.2*rscale}
Rmain_20 main_20 main_21 {268.2*rscale}
Rmain_21 main_21 main_22 {268.2*rscale}
Rmain_22 main_22 main_23 {268.2*rscale}
Rmain_23 main_23 main_24 {268.2*rscale}
Rmain_24 main_24 main_25 {268.2*rscale}
Rmain_25 main_25 main_26 {268.2*rscale}
Rmain_26 main_26 main_27 {268.2*rscale}
Rmain_27 main_27 main_28 {268.2*rscale}
Rmain_28 main_28 main_29 {268.2*rscale}
Rmain_29 main_29 main_30 {268.2*rscale}
Rmain_30 main_30 vss {268.2*rscale}
Nmain_sw0 main_0 main_t0 main_1 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06 $ 256 fins: about 30 Ohm at ss, a tenth of a unit
Nmain_sw1 main_1 main_t1 main_2 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw2 main_2 main_t2 main_3 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw3 main_3 main_t3 main_4 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw4 main_4 main_t4 main_5 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw5 main_5 main_t5 main_6 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw6 main_6 main_t6 main_7 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw7 main_7 main_t7 main_8 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw8 main_8 main_t8 main_9 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw9 main_9 main_t9 main_10 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw10 main_10 main_t10 main_11 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw11 main_11 main_t11 main_12 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw12 main_12 main_t12 main_13 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw13 main_13 main_t13 main_14 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw14 main_14 main_t14 main_15 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw15 main_15 main_t15 main_16 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw16 main_16 main_t16 main_17 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw17 main_17 main_t17 main_18 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw18 main_18 main_t18 main_19 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw19 main_19 main_t19 main_20 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw20 main_20 main_t20 main_21 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw21 main_21 main_t21 main_22 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw22 main_22 main_t22 main_23 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw23 main_23 main_t23 main_24 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw24 main_24 main_t24 main_25 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw25 main_25 main_t25 main_26 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw26 main_26 main_t26 main_27 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw27 main_27 main_t27 main_28 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw28 main_28 main_t28 main_29 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw29 main_29 main_t29 main_30 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nmain_sw30 main_30 main_t30 vss vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06

* replica resistor
Rrep_half rep_top rep_half {134.1*rscale} $ half a unit step
Rrep_base rep_half rep_0 {9.701k*rscale}
Rrep_0 rep_0 rep_1 {268.2*rscale} $ 0.6 R / 31
Rrep_1 rep_1 rep_2 {268.2*rscale}
Rrep_2 rep_2 rep_3 {268.2*rscale}
Rrep_3 rep_3 rep_4 {268.2*rscale}
Rrep_4 rep_4 rep_5 {268.2*rscale}
Rrep_5 rep_5 rep_6 {268.2*rscale}
Rrep_6 rep_6 rep_7 {268.2*rscale}
Rrep_7 rep_7 rep_8 {268.2*rscale}
Rrep_8 rep_8 rep_9 {268.2*rscale}
Rrep_9 rep_9 rep_10 {268.2*rscale}
Rrep_10 rep_10 rep_11 {268.2*rscale}
Rrep_11 rep_11 rep_12 {268.2*rscale}
Rrep_12 rep_12 rep_13 {268.2*rscale}
Rrep_13 rep_13 rep_14 {268.2*rscale}
Rrep_14 rep_14 rep_15 {268.2*rscale}
Rrep_15 rep_15 rep_16 {268.2*rscale}
Rrep_16 rep_16 rep_17 {268.2*rscale}
Rrep_17 rep_17 rep_18 {268.2*rscale}
Rrep_18 rep_18 rep_19 {268.2*rscale}
Rrep_19 rep_19 rep_20 {268.2*rscale}
Rrep_20 rep_20 rep_21 {268.2*rscale}
Rrep_21 rep_21 rep_22 {268.2*rscale}
Rrep_22 rep_22 rep_23 {268.2*rscale}
Rrep_23 rep_23 rep_24 {268.2*rscale}
Rrep_24 rep_24 rep_25 {268.2*rscale}
Rrep_25 rep_25 rep_26 {268.2*rscale}
Rrep_26 rep_26 rep_27 {268.2*rscale}
Rrep_27 rep_27 rep_28 {268.2*rscale}
Rrep_28 rep_28 rep_29 {268.2*rscale}
Rrep_29 rep_29 rep_30 {268.2*rscale}
Rrep_30 rep_30 vss {268.2*rscale}
Nrep_sw0 rep_0 rep_t0 rep_1 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06 $ 256 fins: about 30 Ohm at ss, a tenth of a unit
Nrep_sw1 rep_1 rep_t1 rep_2 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw2 rep_2 rep_t2 rep_3 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw3 rep_3 rep_t3 rep_4 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw4 rep_4 rep_t4 rep_5 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw5 rep_5 rep_t5 rep_6 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw6 rep_6 rep_t6 rep_7 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw7 rep_7 rep_t7 rep_8 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw8 rep_8 rep_t8 rep_9 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw9 rep_9 rep_t9 rep_10 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw10 rep_10 rep_t10 rep_11 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw11 rep_11 rep_t11 rep_12 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw12 rep_12 rep_t12 rep_13 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw13 rep_13 rep_t13 rep_14 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw14 rep_14 rep_t14 rep_15 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw15 rep_15 rep_t15 rep_16 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw16 rep_16 rep_t16 rep_17 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw17 rep_17 rep_t17 rep_18 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw18 rep_18 rep_t18 rep_19 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw19 rep_19 rep_t19 rep_20 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw20 rep_20 rep_t20 rep_21 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw21 rep_21 rep_t21 rep_22 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw22 rep_22 rep_t22 rep_23 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw23 rep_23 rep_t23 rep_24 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw24 rep_24 rep_t24 rep_25 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw25 rep_25 rep_t25 rep_26 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw26 rep_26 rep_t26 rep_27 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw27 rep_27 rep_t27 rep_28 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw28 rep_28 rep_t28 rep_29 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw29 rep_29 rep_t29 rep_30 vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06
Nrep_sw30 rep_30 rep_t30 vss vss nmos_lvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06

* mode switch onto vtail
Nmode_res_n main_top mode vtail vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nmode_res_p main_top mode_b vtail vdd pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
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
Cw_irb irb vss {cwire}
Cw_irb_bias irb_bias vss {cwire}
Cw_irb_copy_source irb_copy_source vss {cwire}
Cw_irb_set irb_set vss {cwire}
Cw_irb_quiet irb_quiet vss {cwire}
Cw_irr irr vss {cwire}
Cw_irr_bias irr_bias vss {cwire}
Cw_irr_copy_source irr_copy_source vss {cwire}
Cw_irr_set irr_set vss {cwire}
Cw_irr_quiet irr_quiet vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_diode_source diode_source vss {cwire}
Cw_mode_b mode_b vss {cwire}
Cw_xchg_b xchg_b vss {cwire}
Cw_az_b az_b vss {cwire}
Cw_main_top main_top vss {cwire}
Cw_rep_top rep_top vss {cwire}
Cw_rep_half rep_half vss {cwire}
Cw_vtail vtail vss {cwire}
Cw_main_0 main_0 vss {cwire}
Cw_main_1 main_1 vss {cwire}
Cw_main_2 main_2 vss {cwire}
Cw_main_3 main_3 vss {cwire}
Cw_main_4 main_4 vss {cwire}
Cw_main_5 main_5 vss {cwire}
Cw_main_6 main_6 vss {cwire}
Cw_main_7 main_7 vss {cwire}
Cw_main_8 main_8 vss {cwire}
Cw_main_9 main_9 vss {cwire}
Cw_main_10 main_10 vss {cwire}
Cw_main_11 main_11 vss {cwire}
Cw_main_12 main_12 vss {cwire}
Cw_main_13 main_13 vss {cwire}
Cw_main_14 main_14 vss {cwire}
Cw_main_15 main_15 vss {cwire}
Cw_main_16 main_16 vss {cwire}
Cw_main_17 main_17 vss {cwire}
Cw_main_18 main_18 vss {cwire}
Cw_main_19 main_19 vss {cwire}
Cw_main_20 main_20 vss {cwire}
Cw_main_21 main_21 vss {cwire}
Cw_main_22 main_22 vss {cwire}
Cw_main_23 main_23 vss {cwire}
Cw_main_24 main_24 vss {cwire}
Cw_main_25 main_25 vss {cwire}
Cw_main_26 main_26 vss {cwire}
Cw_main_27 main_27 vss {cwire}
Cw_main_28 main_28 vss {cwire}
Cw_main_29 main_29 vss {cwire}
Cw_main_30 main_30 vss {cwire}
Cw_rep_0 rep_0 vss {cwire}
Cw_rep_1 rep_1 vss {cwire}
Cw_rep_2 rep_2 vss {cwire}
Cw_rep_3 rep_3 vss {cwire}
Cw_rep_4 rep_4 vss {cwire}
Cw_rep_5 rep_5 vss {cwire}
Cw_rep_6 rep_6 vss {cwire}
Cw_rep_7 rep_7 vss {cwire}
Cw_rep_8 rep_8 vss {cwire}
Cw_rep_9 rep_9 vss {cwire}
Cw_rep_10 rep_10 vss {cwire}
Cw_rep_11 rep_11 vss {cwire}
Cw_rep_12 rep_12 vss {cwire}
Cw_rep_13 rep_13 vss {cwire}
Cw_rep_14 rep_14 vss {cwire}
Cw_rep_15 rep_15 vss {cwire}
Cw_rep_16 rep_16 vss {cwire}
Cw_rep_17 rep_17 vss {cwire}
Cw_rep_18 rep_18 vss {cwire}
Cw_rep_19 rep_19 vss {cwire}
Cw_rep_20 rep_20 vss {cwire}
Cw_rep_21 rep_21 vss {cwire}
Cw_rep_22 rep_22 vss {cwire}
Cw_rep_23 rep_23 vss {cwire}
Cw_rep_24 rep_24 vss {cwire}
Cw_rep_25 rep_25 vss {cwire}
Cw_rep_26 rep_26 vss {cwire}
Cw_rep_27 rep_27 vss {cwire}
Cw_rep_28 rep_28 vss {cwire}
Cw_rep_29 rep_29 vss {cwire}
Cw_rep_30 rep_30 vss {cwire}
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
.ends driver_bias

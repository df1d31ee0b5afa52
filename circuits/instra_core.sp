* INSTRA core
.subckt instra_core refclk fb lo_p lo_n vctrl band0 band1 band2 band3 band4 hold holdb cp_en main_t0
+ main_t1 main_t2 main_t3 main_t4 main_t5 main_t6 main_t7 main_t8 main_t9 main_t10 main_t11 main_t12
+ main_t13 main_t14 main_t15 main_t16 main_t17 main_t18 main_t19 main_t20 main_t21 main_t22 main_t23
+ main_t24 main_t25 main_t26 main_t27 main_t28 main_t29 main_t30 rep_t0 rep_t1 rep_t2 rep_t3 rep_t4
+ rep_t5 rep_t6 rep_t7 rep_t8 rep_t9 rep_t10 rep_t11 rep_t12 rep_t13 rep_t14 rep_t15 rep_t16 rep_t17
+ rep_t18 rep_t19 rep_t20 rep_t21 rep_t22 rep_t23 rep_t24 rep_t25 rep_t26 rep_t27 rep_t28 rep_t29
+ rep_t30 mode strobe az xchg comp iref50 irb irr vdd vss

* phase detector and pump
xpfd refclk fb cp_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl vdum vbn cp_en vdd vss cp
xbuffer vctrl vdum vdum vbn vdd vss ota5t
xfilter vctrl vdd vss loop_filter
xpreset vctrl hold holdb vdd vss vctrl_preset

* oscillator and dividers
xring vctrl band0 band1 band2 band3 band4 ring_p ring_n vdd vss ring_vco
xdiv2 ring_p ring_n lo_int_p lo_int_n vbn vdd vss cml_div2
xconvert lo_int_p lo_int_n lo_cmos vdd vss cml2cmos
xdiv4 lo_cmos fb vdd vss tspc_div4

* output driver and its bias
xdriver lo_int_p lo_int_n lo_p lo_n vtail vdd vss cml_driver
xbias iref50 irb irr main_t0 main_t1 main_t2 main_t3 main_t4 main_t5 main_t6 main_t7 main_t8 main_t9
+ main_t10 main_t11 main_t12 main_t13 main_t14 main_t15 main_t16 main_t17 main_t18 main_t19 main_t20
+ main_t21 main_t22 main_t23 main_t24 main_t25 main_t26 main_t27 main_t28 main_t29 main_t30 rep_t0
+ rep_t1 rep_t2 rep_t3 rep_t4 rep_t5 rep_t6 rep_t7 rep_t8 rep_t9 rep_t10 rep_t11 rep_t12 rep_t13
+ rep_t14 rep_t15 rep_t16 rep_t17 rep_t18 rep_t19 rep_t20 rep_t21 rep_t22 rep_t23 rep_t24 rep_t25
+ rep_t26 rep_t27 rep_t28 rep_t29 rep_t30 mode strobe az xchg comp vtail vbn vdd vss driver_bias
.ends

* INSTRA core
.subckt instra_core refclk fb lo_p lo_n vctrl band0 band1 band2 band3 band4 hold holdb cp_en main_s0
+ main_s1 main_s2 main_s3 main_s4 main_s5 main_s6 main_s7 main_s8 main_s9 main_s10 main_s11 main_s12
+ main_s13 main_s14 main_s15 main_s16 main_s17 main_s18 main_s19 main_s20 main_s21 main_s22 main_s23
+ main_s24 main_s25 main_s26 main_s27 main_s28 main_s29 main_s30 main_s31 rep_s0 rep_s1 rep_s2 rep_s3
+ rep_s4 rep_s5 rep_s6 rep_s7 rep_s8 rep_s9 rep_s10 rep_s11 rep_s12 rep_s13 rep_s14 rep_s15 rep_s16
+ rep_s17 rep_s18 rep_s19 rep_s20 rep_s21 rep_s22 rep_s23 rep_s24 rep_s25 rep_s26 rep_s27 rep_s28
+ rep_s29 rep_s30 rep_s31 mode strobe az xchg comp iref50 irb irr vdda vdd vss

* phase detector and pump, the pump and filter on the analog supply
xpfd refclk fb cp_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl vdum vbn cp_en vdda vss cp
xbuffer vctrl vdum vdum vbn vdda vss ota5t
xfilter vctrl vdda vss loop_filter
xpreset vctrl hold holdb vdd vss vctrl_preset

* oscillator on its fed supply, and dividers
xfeed vbn vring vdda vss ring_feed
xring vctrl band0 band1 band2 band3 band4 ring_p ring_n vring vss ring_vco
xdiv2 ring_p ring_n lo_int_p lo_int_n vbn vdd vss cml_div2
xconvert lo_int_p lo_int_n lo_cmos vdd vss cml2cmos
xdiv4 lo_cmos fb vdd vss tspc_div4

* output driver and its bias
xdriver lo_int_p lo_int_n lo_p lo_n vtail vdd vss cml_driver
xbias iref50 irb irr main_s0 main_s1 main_s2 main_s3 main_s4 main_s5 main_s6 main_s7 main_s8 main_s9
+ main_s10 main_s11 main_s12 main_s13 main_s14 main_s15 main_s16 main_s17 main_s18 main_s19 main_s20
+ main_s21 main_s22 main_s23 main_s24 main_s25 main_s26 main_s27 main_s28 main_s29 main_s30 main_s31
+ rep_s0 rep_s1 rep_s2 rep_s3 rep_s4 rep_s5 rep_s6 rep_s7 rep_s8 rep_s9 rep_s10 rep_s11 rep_s12 rep_s13
+ rep_s14 rep_s15 rep_s16 rep_s17 rep_s18 rep_s19 rep_s20 rep_s21 rep_s22 rep_s23 rep_s24 rep_s25
+ rep_s26 rep_s27 rep_s28 rep_s29 rep_s30 rep_s31 mode strobe az xchg comp vtail vbn vdd vss driver_bias
.ends

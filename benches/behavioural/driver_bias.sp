* Behavioural driver bias
.subckt driver_bias iref50 irb irr main_t0 main_t1 main_t2 main_t3 main_t4 main_t5 main_t6 main_t7 main_t8 main_t9
+ main_t10 main_t11 main_t12 main_t13 main_t14 main_t15 main_t16 main_t17 main_t18 main_t19 main_t20 main_t21 main_t22
+ main_t23 main_t24 main_t25 main_t26 main_t27 main_t28 main_t29 main_t30 rep_t0 rep_t1 rep_t2 rep_t3 rep_t4 rep_t5
+ rep_t6 rep_t7 rep_t8 rep_t9 rep_t10 rep_t11 rep_t12 rep_t13 rep_t14 rep_t15 rep_t16 rep_t17 rep_t18 rep_t19 rep_t20
+ rep_t21 rep_t22 rep_t23 rep_t24 rep_t25 rep_t26 rep_t27 rep_t28 rep_t29 rep_t30 mode strobe az xchg comp vtail vbn
+ vdd vss
Rref iref50 vss 7k
Rrb irb vss 14k
Rrr irr vss 14k
Evbn vbn vss iref50 vss 1
Evt vtail vss iref50 vss 1
Rcomp comp vss 1meg
.ends

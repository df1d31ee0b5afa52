driver_pn_gain, attempt 3: lower predriver loads, so that the output tail stays saturated
==========================================================================================

Attempt 2 showed that the gain is set by how the two tails' effects on the LO's edges cancel. At ss, with the
predriver's 300 Ohm loads, its 0.36 V swing pulls the output pair's common node down as the pair crosses, so the
output tail came within 2 mV of leaving saturation on every edge (its least margin over the cycle in the driver
bench). More output current then delays the edges and more predriver current advances them, and vtail's slope is
the small difference of the two. This attempt changes the predriver's swing instead of any device's noise.

What was built
--------------

Rpre_p and Rpre_n went from 300 to 200 Ohm, so the predriver swings 0.24 V at ss (1.0 mA, R plus 20 %), and the
input pair went back to 256 fins, because with the lower loads the 512-fin pair of attempt 2 brought vtail's slope
down to -6.6 ps/V at ss. The tails, their ratios to the 64-fin diode, the output stage and the fallback mirror are
as in attempt 1. The driver's current and power are unchanged.

At ss the output tail's least margin over the cycle rose from 1.9 to 58.4 mV, and the two tails' slopes changed sign:
13.2 ps/V for the predriver's tail alone and -35.1 ps/V for the output's, -19.1 ps/V together. The input pair's
slope fell from -9.50 to 2.63 ps/V, and the output pair's rose from 2.29 to -12.86 ps/V.

Result
------

================================ =============== =============== ============ ===========
Condition                        Silent, dB      Stated, dB      Swing, mV    Run
================================ =============== =============== ============ ===========
ss                               4.74            18.41           602.3        a3_ss
tt                               1.81            13.05           524.2        a3_tt
ff                               2.96            15.71           444.8        a3_ff
ss, -40 C, 0.665 V               7.95            24.74           621.2        a3_cold
ff, 125 C, 0.665 V               1.48            9.96            413.1        a3_hot
================================ =============== =============== ============ ===========

Driver bench by hand with ``signoff sim`` on commit ddba464 (the corrected bench of attempt 2), schematic,
estimates, 6 to 9 CPU-minutes a run. The least case is always the silent generator. Both modes ran within 3 % of
3.0 mA, the output tail kept at least 58 mV over 4kT/q through the whole cycle at every condition, and the driver and
its bias drew 4.20 mW at tt.

Why it falls short
------------------

The lower swing met the row at ss, -40 C and 0.665 V and raised ss from 3.44 to 4.74 dB, but it lost tt, ff and the
hot crossing. With the predriver's loads at 200 Ohm their white noise (4kT/R, half as large again) reaches the edges
through the difference between a node's rise, pulled up by its resistor, and its fall, pulled down by the pair, and
at tt and at the hot crossing it is three quarters of the resistive mode's noise. vtail's slope also stayed at
-13 to -19 ps/V. The swing at the hot crossing fell from 441.5 to 413.1 mV, 13 mV over the limit.

Over the three attempts the tails' slopes have had either sign, and vtail's has stayed between -11 and -28 ps/V,
because a symmetric CML stage moves its edges' mean only through second-order effects of its currents. The diode's
flicker reaches the LO through that slope, while the driver's own noise reaches it through slopes that are as large
or larger. A design that meets the row needs a driver whose delay follows its tail current by more than the
predriver tail's and the load resistors' noise can move it, which none of these sizes gave.

driver_pn_gain, attempt 4: a predriver tail with more gate area, then the larger input pair
============================================================================================

On the sizes of attempt 1 the predriver tail's own flicker was 30 % of the resistive mode's noise at ss on the
corrected bench, and it took that tail's own slope (-64.6 ps/V), more than twice vtail's (-28.6 ps/V), which carries
the fallback diode. Attempts 2 and 3 changed the input pair and the loads but never the predriver tail. This attempt
gives the tail more gate area, and then, because the input pair's flicker was left as the largest part, returns the
pair to the 512 fins of attempt 2.

What was built
--------------

Npre_tail went from 1280 fins at l = 20 nm to 4352 fins at l = 80 nm, 13.6 times the gate area, with its source
resistor kept at 2k/20 (100 Ohm). At 0.23 uA a fin the gate-referred flicker of one fin at 1 kHz is about 165 nV/rtHz
at ss (``sizing/noise.py``), against about 315 nV/rtHz at the 0.78 uA a fin of the 20 nm tail, so with the larger fin
count the tail's gate-referred flicker falls by about 11 dB. The tail is no longer an exact copy of the 64-fin, 20 nm
diode. Operating points with the tail gates on the diode's gate and the input pair held one side on or balanced gave
0.97 to 1.04 mA for 4096 to 4608 fins over the five conditions, and 4352 fins lie between. In the driver bench the
tail then runs within 1 % of a third of the output tail at every condition.

With the quieter tail alone (commit 5fbfd41) the row was met at tt, ff and ss, -40 C, 0.665 V, and missed at ss
(3.63 dB) and at ff, 125 C, 0.665 V (5.99 dB). At ss the input pair then gave 72 % of the resistive mode's noise and
the predriver tail 1.8 %, so Npre_a and Npre_b went from 256 to 512 fins at l = 20 nm (commit 21fc91c). The output
stage, the output tail (3840 fins, 1:60), the loads (300 and 80 Ohm) and the fallback mirror are as in attempt 1.

The driver bench now also prints the predriver tail's current and its margin over 4kT/q, the mean and the least over
the measured cycles.

Result
------

================================ =========== =========== ============ ============ ============== ===========
Condition                        Silent, dB  Stated, dB  Swing, mV    Predriver    Predriver      Run
                                                                      tail, mA     margin, mV
================================ =========== =========== ============ ============ ============== ===========
ss                               6.97        21.40       613.4        0.996        30.0 (24.5)    x512_ss
tt                               9.86        25.10       528.8        0.971        170.6 (157.5)  b4_tt
ff                               12.41       27.84       447.7        0.978        274.5 (246.3)  b4_ff
ss, -40 C, 0.665 V               11.55       28.77       623.9        1.005        76.2 (71.5)    b4_cold
ff, 125 C, 0.665 V               9.34        22.21       440.5        0.983        169.5 (164.8)  x512_hot
================================ =========== =========== ============ ============ ============== ===========

Driver bench by hand with ``signoff sim`` on commit 21fc91c, schematic, estimates, 145 to 207 CPU seconds a run. The
predriver tail's current and margin are the resistive mode's, the mean with the least in parentheses. The least case
is always the silent generator. The mirror's predriver tail ran within 0.7 % of the resistive one, both tails within
1 % of each other and within 3 % of 3.0 mA, and the fallback swing was 441.9 mV at the least (ff, 125 C, 0.665 V).

The slopes of the edges' mean, from the nudged transients, in ps/V:

================================ ========== ========== ========== ============== ============
Condition                        vtail      Input      Output     Predriver      Output
                                            offset     pair       tail alone     tail alone
================================ ========== ========== ========== ============== ============
ss                               -64.7      -22.64     5.08       -114.9         47.4
tt                               -67.6      -15.88     2.93       -103.4         33.8
ff                               -48.2      -6.63      1.30       -72.9          24.5
ss, -40 C, 0.665 V               -95.2      -24.89     2.58       -139.0         40.2
ff, 125 C, 0.665 V               -48.3      -12.00     1.47       -75.7          25.3
================================ ========== ========== ========== ============== ============

The quieter tail alone, on commit 5fbfd41 (runs a4_ss, a4_tt, a4_ff, a4_cold and a4_hot), gave a silent gain of
3.63, 7.60, 10.83, 6.31 and 5.99 dB at ss, tt, ff, ss, -40 C, 0.665 V and ff, 125 C, 0.665 V.

Why it meets the row
--------------------

The larger tail made vtail's slope two to three times steeper than on the sizes of attempt 1 (-64.7 against -28.6
ps/V at ss), because the predriver tail's own slope grew from -64.6 to -114.9 ps/V while the output tail's grew less
(32.9 to 47.4 ps/V). The tail adds junction and gate capacitance at pre_common, which is the likely cause, but the two
were not run apart. The steeper slope raises the fallback diode's share by about 7 dB. The same change raised the
input pair's slope (-9.51 to -22.64 ps/V at ss), and the 512-fin pair's lower flicker brought its share back down.
With the generator silent the resistive mode at ss is now 31.8 % each input device, 6.1 % the predriver tail and
4.2 % the output tail, and the fallback is 6.97 dB above it.

The output tail's mean margin is 67.5 mV at ss (70.3 mV on the sizes of attempt 1), and its least over the cycle fell
from 2.7 to -28.3 mV. The 512-fin pair raised the predriver tail's least margin at ss from 0.7 to 24.5 mV. The
resistive period jitter is 142.0 to 180.9 fs, under the 300 fs stretch limit. The driver and its bias drew 4.20 mW at
tt.

Checks around the driver
------------------------

The tail gates load main_top through the mode switch. The references bench gave a least phase margin of 69.4 degrees
at ff and 80.6 degrees at ss, -40 C, 0.665 V, by hand on commits 5fbfd41 and 21fc91c alike, against 70.2 and 81.2
degrees on the sizes of attempt 1 (commit 1b476a0). The trim bench on commit e72265d (ff on 21fc91c, the same
circuit) gave a worst tail error of 3.68 % at tt, 3.49 % at ss, 6.04 % at ff, 5.87 % at ss, -40 C, 0.665 V (5.87 %
on commit 1b476a0) and 4.66 % at ff, 125 C, 0.665 V. The divider was not run again with the 512-fin pair. Attempt 2
ran a copy of the divider bench by hand with the same pair, and the chain divided by 8 at ss and at ff. The loop
bench was not run.

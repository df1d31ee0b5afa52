driver_pn_gain, attempt 2: a larger predriver input pair, on a corrected driver bench
=====================================================================================

Attempt 1 left the resistive mode's noise at 1 kHz to the driver itself, and at ss the driver bench put more than half
of it on the predriver's input pair. This attempt gives that pair more gate area. Before it was judged, the bench's
slow sensitivities were corrected, because three of them did not stand for the sources that they were used for.

Bench corrections
-----------------

The bench reads a slow source's effect on the LO from a transient with a steady nudge. Each nudge is now a voltage in
series with the gate where the gate-referred noise sits, and each tail is nudged alone:

=============================== ==================== ================================ ========== ==========
Slow source                     Nudge before         Nudge now                        Before,    Now,
                                                                                      ps/V       ps/V
=============================== ==================== ================================ ========== ==========
Input pair (Npre_a, Npre_b)     5 uA into inn        4 mV in series with inn          -7.05      -9.50
Output pair (Nout_a, Nout_b)    10 uA into pre_p     3 mV at Nout_a's gate            12.00      2.29
Predriver tail's own noise      3 mV at vtail        3 mV at Npre_tail's gate alone   -28.2      -63.6
Output tail's own noise         3 mV at vtail        3 mV at Nout_tail's gate alone   -28.2      32.6
=============================== ==================== ================================ ========== ==========

A current into inn also moves the latch of the divider that drives inn, and a current into pre_p also moves Npre_b's
drain. The two tails move the edges in opposite directions, so vtail's slope is the small difference of two larger
ones, and a tail's own noise, which moves that tail alone, was undercounted by 7.1 dB (predriver) and 1.3 dB
(output) at ss. The driver's load and source resistors are now read from the netlist instead of being typed into the
bench. The slopes in the last two columns are from the bench's nudged transients on the design of attempt 1 at ss,
before (run on commit 9540852) and after the correction (run f0_ss, the corrected bench of commit 2986c4a on that
design). vtail's own slope, which carries the generator's and the fallback diode's noise, is unchanged. On the
design of attempt 1 the corrected bench gives a gain of 2.90 dB at ss and 4.33 dB at tt with the generator silent,
against 4.22 and 6.88 dB from the bench before the correction (runs f0_ss and f0_tt).

What was built
--------------

Npre_a and Npre_b went from 256 to 512 fins at l = 20 nm. At ss the pair then runs at about 1 uA a fin, where the
gate-referred flicker at 1 kHz is 4 dB lower than at 256 fins (``sizing/noise.py``). Every other size, the tails'
ratios to the 64-fin diode (1:20 and 1:60, l = 20 nm) and the fallback mirror are as before.

The larger pair doubles the gate load on cml_div2's outputs. A copy of the divider bench with the real driver (1 pF
a side, tails on vbn) in place of its 24-fin stand-in was run by hand: at ss and at ff the chain still divides by 8
at 3.54 and at 1.20 GHz, and the LO at the divider's output is 733.1 mV at the fundamental with a 48.4 % duty cycle
at ss (741.9 mV and 49.3 % with the stand-in) and 545.6 mV with 49.6 % at ff (544.5 mV and 49.7 %).

Result
------

================================ =============== =============== ============ ===========
Condition                        Silent, dB      Stated, dB      Swing, mV    Run
================================ =============== =============== ============ ===========
ss                               3.44            16.31           614.8        a2_ss
tt                               2.24            14.17           528.6        a2_tt
ff                               0.92            9.89            447.5        a2_ff
ss, -40 C, 0.665 V               3.63            18.76           623.3        a2_cold
ff, 125 C, 0.665 V               4.42            15.99           441.5        a2_hot
================================ =============== =============== ============ ===========

Driver bench by hand with ``signoff sim`` on commit 88796f3 (corrected bench), schematic, estimates, 6 to 9
CPU-minutes a run. The least case is always the silent generator. Both modes ran within 1.5 % of 3.0 mA with the
output tail saturated on average at every condition (68.0 mV over 4kT/q at ss, the least), and the driver and its
bias drew 4.20 mW at tt.

Why it falls short
------------------

The input pair's share of the resistive mode's noise at ss fell from 59 % to 30 %, but the larger pair also lowered
vtail's slope from -28.2 to -25.1 ps/V, and with it the fallback diode's share, while the predriver tail's own
flicker, nudged alone at -66.4 ps/V, rose to half of the resistive mode's noise. At ff vtail's slope fell to
-11.3 ps/V and the predriver's load resistors' white noise became the largest part. The gain is set less by any one
device's noise than by how the two tails' effects on the edges cancel: the diode reaches the LO through their
difference, and each tail's own noise through its own slope.

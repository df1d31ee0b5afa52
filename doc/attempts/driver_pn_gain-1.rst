driver_pn_gain, attempt 1: an impedance-scaled string with a current loop of its own
====================================================================================

Row 5 asks for the resistive mode's additive phase noise at 1 kHz to sit at least 6 dB under the fallback's, at
every corner, with the bias generator's sources anywhere between silent and their stated level.

What was built
--------------

Each of the two tapped strings in ``driver_bias`` is 550 Ohm and carries 0.45 to 0.9 mA from a current loop of its
own. A sensing pair of two 4096-fin, l = 80 nm NMOS devices in series holds the string's selected tap at its gate
voltage and takes half the string current through a PMOS copy, so it needs no current from the chip. irb and irr
only start the loops. The design and its sizes are in ``doc/architecture.rst`` (Driver bias and trim), and the
driver bench now judges the least of four cases of the generator with both modes at 3.0 mA.

Result
------

The string and its loop add 4 to 5 nV/rtHz at the tail gate at 1 kHz, against 18.6 to 38.4 nV/rtHz of the fallback
diode's own flicker, and no measurable share of the generator's noise (0.0004 % of the resistive mode's noise from
irb's and irr's own sources at tt). The least case is always the silent generator, where the gain is

=================================== =============== ===============
Condition                           Silent, dB      Stated, dB
=================================== =============== ===============
tt                                  6.88            21.61
ss                                  4.22            17.62
ff                                  6.19            20.72
ss, -40 C, 0.665 V                  4.12            19.58
ff, 125 C, 0.665 V                  4.11            15.50
=================================== =============== ===============

Driver bench in CI on commit 27a6d8a, ff by hand with ``signoff sim`` on commit 99bb9f6,
schematic, estimates. The best figure of the locked row is 4.22 dB at ss.

Why it falls short
------------------

With the generator silent, the fallback's noise is the diode's flicker plus the driver's own noise, and the
resistive mode's is the driver's own noise alone, because the string is about 15 dB under the diode at the tail
gate. The gain is therefore bounded by 10 log(1 + diode / driver) for any bias. The driver's own noise at 1 kHz is
mostly the white noise of its predriver and output load resistors and the predriver tail's flicker. At ss and at
the crossings the diode's share is only about 2 dB above it, which leaves about 4.1 to 4.2 dB. The bias can't close the
gap, so the next attempt lowers the driver's own noise at 1 kHz (the predriver's current and loads, and the tails'
flicker) without making the fallback noisier.

Figures on the corrected bench
------------------------------

The driver bench later moved its slow nudges into series with the gates and nudged each tail alone
(``doc/attempts/driver_pn_gain-2.rst``, Bench corrections). On the sizes of this attempt it gives 4.33 dB at tt,
2.90 at ss, 4.70 at ff, 4.64 at ss, -40 C, 0.665 V and 3.36 at ff, 125 C, 0.665 V with the generator silent (by hand
with ``signoff sim`` on commit 2986c4a, schematic, estimates), which is the design kept.

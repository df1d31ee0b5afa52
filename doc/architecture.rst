Changes to the plan
===================

The design follows the plan in the project's architecture document, with the changes below. Each one answers a
case of the second review of the plan (see ``doc/design_review.rst``) or a figure measured on the schematic.

Resistive bias and trim
-----------------------

The comparator is auto-zeroed. A preamplifier with input offset storage on 50 fF capacitors is closed on itself
while ``az`` is high, then a clocked latch decides on the rising edge of ``strobe``. The logic holds ``az`` high
while the comparator is idle and raises ``strobe`` at least two reference cycles after ``az`` falls. ``comp`` is
valid about 1 ns after ``strobe`` rises and holds until the next strobe. The input exchange of the plan is dropped,
because two decisions with exchanged inputs do not cancel the offset under a stop-on-first-flip search.

Exchange switches swap the two trim currents while ``xchg`` is high: irb then feeds the replica and irr the main
resistor. The logic raises ``xchg`` for the whole trim, so the replica is trimmed with the current that feeds the
main resistor afterwards, and the mismatch between irb and irr drops out of the tail error.

A set bit of ``main_t`` or ``rep_t`` shorts its unit step, so a code of k leaves k unit steps in the string and the
logic sets bits k to 30. The shorted units lie next to vss, where the switches have the most gate drive. The decoder
in the logic produces this polarity. No inverter is placed on the 62 bit lines inside ``driver_bias``.

The logic also reruns the trim periodically while locked, often enough that the gate voltage needed for 3.0 mA
drifts by well under one unit step between trims, because a code can be held over 10 C of drift within one
temperature code.

The driver bench feeds iref50 and irb from transistor current sources with flicker noise once the noise runs are
built. The datasheet then states the highest irb noise at 1 kHz that keeps the 6 dB of the specification, as an
interface limit for the chip's bias generator.

``driver_bias`` ports
~~~~~~~~~~~~~~~~~~~~~

=================== ========= =========================================================================
Port                Direction Function
=================== ========= =========================================================================
iref50, irb, irr    in        reference currents, 50 uA, 25 uA and 25 uA, flowing into the block
main_t<30:0>        in        main string, a set bit shorts its unit step
rep_t<30:0>         in        replica string, a set bit shorts its unit step
mode                in        1 resistive bias, 0 mirror
strobe, az          in        comparator clock and auto-zero phase
xchg                in        1 exchanges irb and irr during a trim
comp                out       1 when the replica is above the diode's gate
vtail               out       gate of the driver tails
vbn                 out       NMOS bias of the 50 uA diode, for the pump, the buffer and the divider
=================== ========= =========================================================================

Oscillator bands
----------------

The band bank was widened (7 fF unit, 46 fF fixed on each node) so that the bands reach below 1.8 GHz and above
2.2 GHz at every corner. The 2.000 GHz point at 0.6 vdd therefore falls at band 10 at tt (band 2 at ss, band 26 at
ff), and the band step there is about 4.5 % instead of 2 to 3 %. Kvco at 2.0 GHz is 1.68 GHz/V at tt, 1.43 at ss and
1.79 at ff (hand runs of the ring library in ``benches/ringlib.py`` at 0.6 vdd, schematic), inside the 1.0 to
2.0 GHz/V that the loop filter was designed for.

Logic
-----

The band search counts the chosen band and its neighbour over 256 cycles each after the fifth decision and keeps
the one nearer the target, so that vctrl settles inside the pump's working range of 0.34 to 0.53 V.

The lock detector accumulates the signed count difference from the moment of lock, without dropping old windows,
and clears lock when its magnitude reaches three. A locked loop stays within one, while a ring 0.7 % off frequency
reaches three within about 430 cycles.

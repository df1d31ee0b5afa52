Design review
=============

The plan was reviewed twice before design work, by hand calculation and without simulation. Each finding below
gives the failing case, its severity, the fix that the design carries and the bench or run that covers it today.
Where no bench covers a finding yet, the table says so and the case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim that keeps the first code where the comparator flips lands up to a whole unit step above target.
       With a sensitivity of 2.6 the tail error sums to 9.9 to 10.7 % against the limit of 8 %.
     - blocking
     - The replica string carries half a unit step more than the main string, so the first flip marks the nearest
       code (``driver_bias``).
     - None yet. The trim bench (row ``tail_trim``) is not built.
   * - 2
     - The sensitivity d(ln I)/d(ln R) reaches about 3.1 at ff, so the tail error sums to 8.2 to 8.9 % even with
       fix 1.
     - serious
     - The budget is worked at ff. The comparator offset is removed by auto-zero (see case 5 of the second review),
       not by exchanging the inputs.
     - None yet. The trim bench at ff is not built.
   * - 3
     - At ss the driver stack needs 0.68 V with a 3.0 mA tail and 0.36 V of swing, a margin of -52 mV.
     - serious
     - Loads near 80 Ohm, so the swing is 0.29 V at ss, with the headroom worked at ss.
     - Driver bench at every corner (row ``driver_swing``, figure ``vds_margin_mv``).
   * - 4
     - The NMOS-input buffer can't follow vctrl below about 0.33 V, so a lock point near 0.3 V dumps charge from
       vdum and leaves a 14 ps offset.
     - serious
     - Preset and ring design point at 0.6 vdd, vctrl window 0.34 to 0.53 V.
     - Charge-pump bench at every corner (row ``vdum_tracking``), loop rows ``phase_error`` and ``ref_spur``.
   * - 5
     - The first trial bands run the ring at up to 3.1 GHz at ff, the dividers drop edges, the search reads slow
       and walks to band 0.
     - serious
     - ``cml_div2`` divides to 3.5 GHz and ``cml2cmos`` and ``tspc_div4`` to 1.75 GHz at every corner. A count
       below half its target sends the search to slower bands.
     - Divider bench at every corner (row ``divider_3g5``). The logic case with a divider that drops edges is not
       built.
   * - 6
     - The longest runs summed to about 350 CPU-minutes, three times the CI limit.
     - serious
     - The loop bench measures only the parameters it compares, shows the fallback in the same run by switching
       the driver to its mirror after lock, and the whole transistor run is timed at tt first.
     - Loop bench (rows ``lock_tt``, ``lock_fallback``). The whole transistor run at tt took 32 minutes of CPU
       (README), so the corners will use the two-run form.
   * - 7
     - The phase margin fell to 45.7 to 47.8 degrees over the Kvco, R, C and Icp spread.
     - minor
     - Design at Kvco 1.41 GHz/V with the zero at fc/6 and C2 = C1/36.
     - Model tests (worst margin over the spread, ``tests/test_loop.py``). The loop bench prints bandwidth and
       margin from the measured parameters (63 degrees at tt).
   * - 8
     - The first band count opened 32 ns after hold while the preset needs up to 100 ns.
     - minor
     - The first count starts 32 cycles (128 ns) after hold.
     - None yet. The logic is not built.
   * - 9
     - The oscillator's jitter line left out the in-loop peaking.
     - minor
     - The budget carries 1.8 ps for the oscillator and 2.0 ps in all.
     - None yet. The model bench (row ``jitter``) is not built.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Locked with the ring 0.7 % low at the edge of its band, each 32-cycle window is off by at most one count and
       the running sum by at most two, so lock stays asserted with the LO 7 MHz off.
     - serious
     - The lock detector accumulates the signed count difference from the moment of lock, without dropping old
       windows, and clears lock when the magnitude reaches three.
     - None yet. The logic is not built.
   * - 2
     - In resistive mode the noise of irb reaches the tail gate amplified by the sensitivity (3.1 at ff), so the
       resistive mode can be no quieter than the fallback on the chip while a bench with silent sources shows 6 dB.
     - serious
     - The driver bench feeds iref50 and irb from transistor current sources with flicker noise, and the datasheet
       states the highest irb noise at 1 kHz that keeps the 6 dB.
     - None yet. The driver's noise runs are not built.
   * - 3
     - The trim matches irr times R_rep to the diode, but the tail uses irb. A 1 % mismatch between the two becomes
       3.1 % of tail current at ff.
     - serious
     - Exchange switches in ``driver_bias`` (port ``xchg``) feed irb into the replica during a trim, so the replica
       is trimmed with the current that later feeds the main resistor.
     - None yet. The trim bench with irb-to-irr mismatch is not built.
   * - 4
     - A temperature drift of 10 C within one temperature code moves the gate voltage needed for 3.0 mA by about
       5 mV, which is 3.8 % of tail current.
     - serious
     - The logic also reruns the trim periodically while locked.
     - None yet. The logic and the trim bench are not built.
   * - 5
     - Two decisions with exchanged comparator inputs do not cancel a 5 mV offset under a stop-on-first-flip search,
       and no port told the logic which order a decision used.
     - serious
     - The comparator in ``driver_bias`` is auto-zeroed before each decision (port ``az``).
     - Comparator bench where built (``benches/comparator.py``); the trim bench is not built.
   * - 6
     - A binary band search can end one band step high, so the loop settles near 0.31 V, below the pump's
       working range.
     - serious
     - After the fifth decision the search counts the chosen band and its neighbour over 256 cycles each and keeps
       the one nearer the target.
     - None yet. The logic is not built, and the loop bench picks the band nearest 2.000 GHz itself.

Review of the changes
---------------------

The changes in ``doc/architecture.rst`` were reviewed by hand calculation against the specification and the plan,
without simulation. None of the fixes below is applied yet. Each case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff the comparator may leave 0.37 mV of residual offset (0.3 % of tail current). An 8-fin pair has
       7.5 mV sigma, so input offset storage needs a gain above about 45, and the 50 fF storage capacitors add
       0.36 to 0.47 mV rms of kT/C noise to every decision, which takes the budget line from 0.3 % to about 1 %.
     - serious
     - Budget the preamplifier gain and the kT/C noise, use two gain stages or output offset storage, raise the
       capacitors to about 400 fF, and hold both plates on the diode's gate during az.
     - None yet. The trim bench is not built, and ngspice devices are silent in transient.
   * - 2
     - A retrim while locked with irb and irr exchanged steps the tail by the sensitivity times their mismatch
       (9 % at ff for 3 %), and a target within the comparator noise of a code boundary toggles the code at every
       retrim.
     - serious
     - Exchange the currents only in the start-up trim, store the code difference, and move the main code only
       when two successive retrims agree.
     - None yet. The logic and the trim bench are not built.
   * - 3
     - Row 5 rests on the noise of the bench's current sources, because irb's relative noise reaches the tail
       times 3.1 at ff while iref50's reaches it once. With equal sources the mirror's own flicker must be 15.7 dB
       above the source's.
     - serious
     - Use identical source models in both modes, show the 15.7 dB in the noise budget, and state the irb limit
       relative to iref50's.
     - None yet. The driver's noise runs are not built.
   * - 4
     - At ss the band step near 2.0 GHz is about 7.5 %, so after the neighbour comparison vctrl can end near
       0.342 V, at the pump's lower limit.
     - minor
     - Preset at about 0.65 vdd, the middle of the pump's window, and measure Kvco there.
     - None yet. The loop at ss is not run.
   * - 5
     - Lock requires a finished trim, so each periodic retrim drops lock for about 2.6 us.
     - minor
     - Gate lock on the first trim only and report retrims in the status register.
     - None yet. The logic is not built.

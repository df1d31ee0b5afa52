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
     - Trim bench at every corner (row ``tail_trim``): worst of 20 samples 4.5, 4.6 and 6.8 % at tt, ss and ff.
   * - 2
     - The sensitivity d(ln I)/d(ln R) reaches about 3.1 at ff, so the tail error sums to 8.2 to 8.9 % even with
       fix 1.
     - serious
     - The budget is worked at ff. The comparator offset is removed by auto-zero (see case 5 of the second review),
       not by exchanging the inputs.
     - Trim bench at ff: worst sample 6.79 %.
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
     - Divider bench at every corner (row ``divider_3g5``). Logic bench case ``divider_drops_edges`` (a listed
       miss at ff). ``signoff/pending``, ``logic_divider_drops_edges``.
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
     - Logic bench case ``first_count_after_hold`` (a listed miss). ``signoff/pending``,
       ``logic_first_count_settling``.
   * - 9
     - The oscillator's jitter line left out the in-loop peaking.
     - minor
     - The budget carries 1.8 ps for the oscillator and 2.0 ps in all.
     - Model bench (row ``jitter``): the ring's noise is carried through the sampled loop, which peaks it by 1.1 dB
       near 36 MHz at tt. The ring's share is 0.49, 0.71 and 0.36 ps at tt, ss and ff against its 1.8 ps line
       (hand runs of the jitter estimate).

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
     - Logic bench case ``lock_off_frequency`` (ring 0.7 % low and high).
   * - 2
     - In resistive mode the noise of irb reaches the tail gate amplified by the sensitivity (3.1 at ff), so the
       resistive mode can be no quieter than the fallback on the chip while a bench with silent sources shows 6 dB.
     - serious
     - The driver bench feeds iref50 and irb from transistor current sources with flicker noise, and the datasheet
       states the highest irb noise at 1 kHz that keeps the 6 dB.
     - Driver bench at every corner (row ``driver_pn_gain``): PMOS sources with flicker noise feed both modes, and
       the bench prints the highest irb noise that keeps 6 dB (11.4 to 15.6 dB below iref50's). The row misses
       (``signoff/pending``, ``driver_pn_gain``).
   * - 3
     - The trim matches irr times R_rep to the diode, but the tail uses irb. A 1 % mismatch between the two becomes
       3.1 % of tail current at ff.
     - serious
     - Exchange switches in ``driver_bias`` (port ``xchg``) feed irb into the replica during a trim, so the replica
       is trimmed with the current that later feeds the main resistor.
     - Trim bench samples 1 to 4, with irr to irb ratios of 1.01, 0.99, 1.03 and 0.99 and the exchange.
   * - 4
     - A temperature drift of 10 C within one temperature code moves the gate voltage needed for 3.0 mA by about
       5 mV, which is 3.8 % of tail current.
     - serious
     - The logic also reruns the trim periodically while locked.
     - Logic bench case ``periodic_retrim_drift``, and trim bench sample 4 (10 C of drift, two retrims).
   * - 5
     - Two decisions with exchanged comparator inputs do not cancel a 5 mV offset under a stop-on-first-flip search,
       and no port told the logic which order a decision used.
     - serious
     - The comparator in ``driver_bias`` is auto-zeroed before each decision (port ``az``).
     - Comparator bench (row ``comparator_decisions``) and the trim bench.
   * - 6
     - A binary band search can end one band step high, so the loop settles near 0.31 V, below the pump's
       working range.
     - serious
     - After the fifth decision the search counts the chosen band and its neighbour over 256 cycles each and keeps
       the one nearer the target.
     - Logic bench case ``neighbour_choice``, in both orders. The transistor loop at the worst vctrl that the
       choice leaves is not run.

Review of the changes
---------------------

The changes in ``doc/architecture.rst`` were reviewed by hand calculation against the specification and the plan,
without simulation. Cases 2 and 5 are fixed in the logic. Cases 1, 3 and 4 stand in ``signoff/pending`` until
their benches are built.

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
     - Applied: two stages and 400 fF. The trim bench carries mismatch on every comparator device and seeded kT/C
       draws; the residual figure (0.25 mV rms) is an estimate by hand.
   * - 2
     - A retrim while locked with irb and irr exchanged steps the tail by the sensitivity times their mismatch
       (9 % at ff for 3 %), and a target within the comparator noise of a code boundary toggles the code at every
       retrim.
     - serious
     - Exchange the currents only in the start-up trim, store the code difference, and move the main code only
       when two successive retrims agree.
     - Logic bench cases ``xchg_and_difference`` and ``retrims_disagree``, and trim bench sample 4.
   * - 3
     - Row 5 rests on the noise of the bench's current sources, because irb's relative noise reaches the tail
       times 3.1 at ff while iref50's reaches it once. With equal sources the mirror's own flicker must be 15.7 dB
       above the source's.
     - serious
     - Use identical source models in both modes, show the 15.7 dB in the noise budget, and state the irb limit
       relative to iref50's.
     - Driver bench at every corner: identical source models in both modes. The diode's flicker is about 16 dB
       below the sources, not 15.7 dB above, so the row misses (``signoff/pending``, ``driver_pn_gain``,
       ``review3_source_noise_models``).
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
     - Logic bench cases ``periodic_retrim_drift`` and ``lock_written_code``. Status bit 5 reports a retrim.

Review of the first landing
---------------------------

The whole loop locked at tt on transistors in the first landing. Its netlists, benches, lock transient and CI record
were read, and one closed-loop deck was rerun by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The static phase error (19.8 ps) was the mean of the 32 cycles before the mode switch, where the error still
       moved from -30 to -12 ps on the loop's slow tail (about R C1 = 95 ns). The settled value is near -8 ps.
     - serious
     - The loop bench states a settling rule (the means of fb - ref over two successive 32-cycle windows agree
       within 1 ps with no slip), runs each corner to the cycle at which the model meets it plus 64 cycles, checks
       it on the transistor data, fails if it never held, and reads its figures over the 32 cycles after it. The
       start-up and closed-loop runs now place the first fb edge within 2 ps of each other.
     - Loop bench at tt in CI (the rule held at cycle 150, static phase error 10.7 ps), whole runs by hand
       at ss and ff (cycles 220 and 117). ``settled_cycle`` tests in ``tests/test_measure.py``.
   * - 2
     - The closed loop needed a 2 ps step. At 5 ps the deck stopped at 1.36 ns on node iref50 ("Timestep too
       small"), and the 2 ps step cost 32 CPU-minutes at tt, which kept the whole run off ss and ff.
     - serious
     - The stops came from devices without junction geometry. ngspice names the first node of its list that fails
       the convergence test, so iref50 and refclk were followers. With the geometry the loop runs at 5 ps, which
       moves the phase error by 0.5 ps and the spur by 0.03 dB against a 2 ps run at tt. Above 5 ps the kit's
       gate-tunnelling term in the ring's NMOS devices stops the run, and ff needs 3 ps. The reference currents now
       come from PMOS sources with their own drain capacitance.
     - Loop bench at every corner in CI, in the two-run form (5 ps, 3 ps at ff, with reruns at 3 and 2 ps where a
       run stops). The settled whole run stays a hand run (``make loop-whole``), over 30 CPU-minutes at every corner.
   * - 3
     - No device carried junction geometry, and the kit's cards leave the junction section empty, so the drains
       might have had no junction capacitance and the ring's bands and Kvco would be optimistic.
     - serious
     - Every device of the project's own subcircuits carries junction area and perimeter from the layout rules,
       scaled with its fins (``sizing/junction.py``), which adds 12 to 14 aF to each fin's 11 aF of drain overlap.
       The ring was re-centred, with 30 fF of fixed load instead of 46 fF and a 7.5 fF unit instead of 7 fF.
     - Oscillator bench at every corner (rows ``osc_low``, ``osc_high``, ``band_overlap``, figures
       ``preset_band`` and ``kvco_preset_ghz_per_v``).
   * - 4
     - The architecture document listed only changes to a plan outside the project, so a clone did not say what
       the design is.
     - serious
     - ``doc/architecture.rst`` now holds the whole design as built.
     - This document set.
   * - 5
     - The trim lands at code 28 of 31 at ff, three codes from the end of its span before any mismatch.
     - serious
     - R is raised by 3.5 %, so the trim lands near code 5, 14 and 27 at ss, tt and ff.
     - Trim bench at every corner. The crossings are not run (``review4_trim_span_crossings``).
   * - 6
     - The tuning-curve plot joined four points per band, and the driver bench kept a branch for a missing
       divider that never ran.
     - minor
     - The plot has 11 points a band from 0.30 to 0.60 V, and the branch is removed.
     - ``scripts/plot_vco.py`` (outside CI) and the driver bench.

Review of the next work
-----------------------

One fresh reviewer read the specification, the plan, the changes made while building and the next pieces of work,
by hand and without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The benches' CPU shares summed to about 260 CPU-minutes once the flow exists (settled loop runs of 0.7 to
       0.95 us, the model and trim benches, and faults that rerun their rows at every corner), about 130 minutes of
       wall time on a 2-core machine.
     - serious
     - A ceiling of 180 CPU-minutes for the whole of CI, a share for each bench before it is built, and a table of
       CPU time by bench and fault in the README. ``.ci/run`` prints the wall and CPU time of the whole run.
     - The README's table of CPU time by bench and fault, from CI on commit 1899fe6: 140 CPU-minutes and 35 minutes
       of wall time in all (162 and 41 on commit 4b4cbfa). The loop bench at ff takes 25.4 CPU-minutes of its 30.
   * - 2
     - A retrim without the exchange trims the replica with irr while the main resistor runs on irb, so two agreeing
       retrims move the main code to the wrong value: 3.1 % of tail at ff for 1 % of mismatch.
     - serious
     - The start-up trim is made with and without the exchange, the code difference is stored, and every retrim adds
       it (``instra_ctrl``).
     - Logic bench cases ``xchg_and_difference`` (xchg high at every start-up strobe, difference added at a
       retrim) and ``retrims_disagree``, and trim bench samples 1 to 4 with irb-to-irr mismatch.
   * - 3
     - The planted fault "replica code reversed" changes nothing, because the units are equal. Inverted bits make
       the trim fail at code 0 into the mirror, whose tail passes the tail row unless a failed trim counts as a
       failed sample.
     - serious
     - The fault drives the replica's switches with the wrong polarity, and a sample whose trim fails or ends in the
       mirror fails the tail row.
     - Fault ``replica_switch_polarity`` (tail_trim reads 100 % at every corner); a failed trim counts 100 %.
   * - 4
     - In the two-run form the settling run's ring and dividers are fitted to the same benches as the model, so model
       agreement taken from it compares the model with itself, and its fallback misses the 60-times tails that load
       vbn beside the pump and the divider.
     - serious
     - Model agreement comes from the transistor run's phase-step response, and the fallback from a transistor run
       across the mode switch.
     - Loop bench at every corner (rows ``model_agreement``, ``lock_fallback``): the model agreement comes from half
       the difference of two transistor runs started in lock with fb 30 ps late and 30 ps early, and the fallback
       from the late run's 8 cycles on the mirror, on transistors.
   * - 5
     - Lock was gated on the first trim, but a trim code written by register or a trim that fails into the mirror
       was not said to finish it, so lock could never rise in those cases.
     - serious
     - The first trim finishes when it succeeds, fails into the mirror, or a code is written by register
       (``instra_ctrl``).
     - Logic bench cases ``trim_fail_mirror`` (lock within 15 us after a failed trim) and ``lock_written_code``.

Review of the logic as built
----------------------------

The logic added a second band-search pass for a ring under half its target, a two-pass start-up trim with a stored
exchange difference, retrims that change the main code only when two agree, a periodic retrim and a register map. A
fresh reviewer read only the specification and ``doc/architecture.rst``, by hand and without simulation. Where a
finding came from wording that the document did not make clear and the logic already does the right thing, the
document was corrected and the fix column says so.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An 8-bit Gray counter differenced at the ends of a 256-cycle window wraps, so a count of 273 reads 17, the
       search takes the chosen band for a divider failure and can end 13 % off frequency.
     - blocking as written
     - None needed. ``fb_edge_count`` extends the Gray samples into a 12-bit edge count every cycle. The document
       now says so.
     - Logic bench cases ``neighbour_choice`` and ``startup_tt``, ``startup_ss``, ``startup_ff``.
   * - 2
     - Lock windows counting during the band search could assert lock on the chosen band and lose it on the
       neighbour, rerunning the search forever.
     - serious as written
     - None needed. The lock detector runs only while the pump is enabled. The document now says so.
     - Logic bench cases ``startup_tt``, ``lock_steady``.
   * - 3
     - The stored exchange difference is a difference of two rounded codes, so a retrim's code can be off by up to
       1.5 unit steps (8.8 % of tail at ff), and two agreeing retrims share the error. The sum can also leave 0 to 31.
     - serious
     - Not applied. The logic clamps the sum to 0 to 31. The proposed fix retrims against the running main string
       through half-step taps, which needs a change to ``driver_bias``.
     - Trim bench sample 4 in CI on commit 1899fe6 shows it at tt (code 11 to 12, +3.46 % where the unchanged code
       gives -1.17 %). Still open (``signoff/pending``, ``review4_retrim_rounding``).
   * - 4
     - With irb fixed, the span of R_main at R minus and plus 20 % may not reach the diode's gate voltage at the
       crossings (ss at -40 C), so the trim fails into the mirror.
     - serious
     - Not applied. The trim span is to be checked at the crossings with the trim bench, and irb may be derived
       inside the IP from a reference voltage across a resistor of the same kind.
     - None yet (``signoff/pending``, ``review4_trim_span_crossings``, ``crossings``).
   * - 5
     - 80 Ohm predriver loads swing 64 mV and cannot steer the 3 mA output pair, so the swing falls below 400 mV.
     - serious as written
     - None needed. The predriver has 300 Ohm loads. The document now says so.
     - Driver bench at every corner (row ``driver_swing``).
   * - 6
     - A first pass that ends on band 31 with a count under half tries band 32, which may wrap to band 0.
     - serious as written
     - None needed. A chosen band under half goes straight to the second pass, and the neighbour is never tried past
       band 0 or 31.
     - Logic bench case ``slow_first_band``.
   * - 7
     - The first accepted temperature code after reset could count as a change. A real change between the two
       start-up passes leaves the stored difference one code wrong.
     - serious
     - The first code after reset is no change, and retrim requests wait until the start-up trim is done. Not
       applied: rerunning both start-up passes when the code changes between them.
     - Logic bench case ``temperature_change``. The case between the passes is not built
       (``review4_temperature_between_passes``).
   * - 8
     - Writing the window length while locked could make one window long or short and clear lock.
     - serious as written
     - None needed. The length is taken at each window boundary. The document now says so.
     - Logic bench case ``register_misuse``.
   * - 9
     - A code written without trim override is later replaced by the running start-up trim. With trim override and
       force mirror set and no code written, the first trim never finishes and lock never rises.
     - minor
     - Not applied. A written code holds only while trim override is set, as the register table says. Force mirror
       counting as a finished first trim is not built.
     - None yet (``review4_override_mirror_lock``).
   * - 10
     - A restart reruns the exchanged pass while the tail runs on the main string, stepping the tail by the irb to
       irr mismatch.
     - minor
     - None needed. A restart clears the ready flag, so the tail is on the mirror until the exchanged pass ends.
     - Logic bench case ``control_register``.
   * - 11
     - The status register was marked read-only with a write-1-to-clear bit, and holdb is in the signal table but not
       a port of the logic.
     - minor
     - The table now marks bit 4 write-1-to-clear. holdb is a registered port that resets to 0.
     - Logic bench case ``lock_off_frequency`` clears the sticky bit. The harness checks holdb against hold in every
       cycle of every case.
   * - 12
     - A free-running fb counter without reset would stay unknown in Icarus.
     - minor as written
     - None needed. The counter is reset through its own synchroniser.
     - Icarus reset test (row ``logic_reset``).

Review of the two-run form and the noise estimates
--------------------------------------------------

The closed loop moved to the specification's two runs at every corner, ``instra_ctrl`` entered the settling run,
the logic gained holdb, and the driver and the loop gained noise estimates. A fresh reviewer read only the
specification and ``doc/architecture.rst``, by hand and without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With equal source models the resistive mode is 6.5 to 10.5 dB noisier at 1 kHz than the mirror, because the
       tail passes irb's relative noise times d(ln I)/d(ln V) of 2.5 to 3.1. Stating the irb noise that keeps 6 dB
       does not meet the row.
     - blocking
     - The main and replica currents are made inside driver_bias, each as the Vsg of a PMOS over 8.6 kOhm held by a
       two-transistor loop that irb or irr only biases. The gain is 10.35, 7.43 and 11.02 dB (driver bench in CI on
       commit 1899fe6, schematic). A degenerated irb source on the generator's gate, tried first, gave 4.05, 6.34 and
       2.96 dB (by hand, schematic).
     - Driver bench at every corner (row ``driver_pn_gain``).
   * - 2
     - With the pump off, vctrl moves by up to 2 mV in 32 ns. As a load in lock that would be about 0.86 uA and
       69 ps of offset.
     - serious
     - None applied. The settled transistor loop shows no such offset (10.7, 20.8 and 8.2 ps in the whole runs by
       hand), so the drift belongs to the pump-off start and not to lock. Its cause is not yet broken down.
     - Loop bench (row ``phase_error``). The breakdown is open (``review5_pump_off_drift``).
   * - 3
     - Over 10 cycles the model error moves by only 5 to 9 % of the step for a 20 % gain error or C1 doubled, so
       the 20 % line catches only gross errors, and the integral path is not checked.
     - serious
     - Not applied. The settling run's response against the model is printed for information. Fitting the
       proportional gain from the transistor runs and the slow pole from the settling run is proposed.
     - ``signoff/pending``, ``review5_model_discrimination``.
   * - 4
     - The half-difference needs the runs to match before the pump starts. A retry at a smaller step or a 60 ps
       shift of the reference edges changes the time grid, and a 0.02 % period difference over 32 ns is 6.4 ps.
     - serious
     - Each run's step comes from its own free-running fb edge before the pump starts, and the bench prints how far
       apart the two runs' free-running edges lie and their maximum steps. Rerunning all runs at one step after a
       retry is not built.
     - Loop bench log. ``signoff/pending``, ``review5_step_identity``.
   * - 5
     - The buffer amplifier's NMOS input pair may not follow vctrl down to 0.34 V at ss cold, so vdum can be off by
       up to 0.1 V there.
     - serious
     - None needed at the signed-off corners: the pump bench holds vdum within 2.2, 3.7 and 2.0 mV of vctrl over
       0.34 to 0.53 V at tt, ss and ff. The crossings are not run.
     - Pump bench (row ``vdum_tracking``). Crossings (``signoff/pending``, ``crossings``).
   * - 6
     - The trim span and its quantisation may not reach the target at ss cold, and half a step at ratio 0.75 is
       4.0 % of tail at ff.
     - serious
     - The span is centred over the corners in ``driver_bias``. The crossings are not run.
     - Trim bench at every corner where built (row ``tail_trim``). Crossings (``signoff/pending``,
       ``review4_trim_span_crossings``).
   * - 7
     - holdb was not said to be driven in the transistor runs, which could leave the preset half on.
     - serious as written
     - None needed then, because the transistor runs held hold low and holdb high through 100 Ohm. ``instra_ctrl``
       now drives both in those runs, and keeps the preset off while the loop is disabled.
     - Loop bench decks, and the co-simulation self-check with resume (hold never rises).
   * - 8
     - fallback_locked cannot fail through the driver, because the loop does not depend on it, and the mirror
       never starts from the preset on transistors.
     - serious
     - Not applied. The mode switch's effect on vbn is what the fallback cycles see. A check of the mirror's tail
       current and the vbn step at the switch is proposed.
     - ``signoff/pending``, ``review5_fallback_checks``.
   * - 9
     - A retrim's code can be off by about one step after a temperature change, and the diode's drift of 1 to
       1.5 mV/K makes the tracking claim optimistic.
     - serious
     - Not applied (``review4_retrim_rounding``).
     - ``signoff/pending``.
   * - 10
     - The jitter estimate's kick fit accepts 0.2 % period drift, and its free-ring phase noise at ff is at the
       thermal bound, so the ring's share may be low. Even 10 dB worse gives about 2.3 ps at ss.
     - minor
     - Not applied. Paired kicks with an unkicked run on the same grid are proposed.
     - Model bench (row ``jitter``). ``signoff/pending``, ``review5_jitter_method``.
   * - 11
     - The spur from the late run includes the 30 ps correction, and the analog power leaves out the logic.
     - minor
     - None needed. The spur is taken as the worse of the settling run and the late run, which errs high. The
       logic's power is row ``power_logic``.
     - Loop bench (rows ``ref_spur``, ``power_analog``).
   * - 12
     - The register map has no replica code, comp could be unknown in the settling run, and with 4-cycle windows
       the lock output accepts counts of 3 to 5.
     - minor as written
     - The shell holds the replica string at the main code and comp is tied low; the document now says so.
       ``locked`` needs the settling rule's window within 50 ps as well as the lock output.
     - Loop bench (rows ``lock_tt``, ``lock_corners``).

Review of the logic in the transistor runs and the bias references
------------------------------------------------------------------

``instra_ctrl`` moved its analog controls to the falling edge, keeps the preset off in reset and while disabled,
gained a resume bit and keeps a written trim code across a disable, and its main code resets to 16. The transistor
runs now hold the logic, and driver_bias makes its main and replica currents from two references of its own. A fresh
reviewer read only the specification and ``doc/architecture.rst``, by hand and without simulation. Where a finding
came from wording that the document did not make clear, the document was corrected and the fix column says so.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the preset off in reset, nothing starts the settling run's vctrl and C1 at the preset, and 31.5 cycles
       of preset reach only 56 to 72 % of it from 0 V, so the run gets a frequency step.
     - blocking as written
     - None needed in the bench: the settling deck starts vctrl and C1 at the preset by ``.ic``, and the logic there
       now starts the pump with resume, without a preset hold. The document now says so. In the product an enable with
       band override and without resume presets from wherever vctrl stands; a longer preset there is not built.
     - Loop bench, settling run at every corner. ``signoff/pending``, ``review6_override_preset``.
   * - 2
     - The search leaves idle on the edge that takes the first write, so hold rises for a cycle in every transistor
       run and vctrl moves by up to 9 mV.
     - serious as written
     - None needed: the output register gates hold with the enable, so the disable written on that edge keeps hold
       low. The document now says so, and the transistor runs fail if hold rises.
     - Loop bench (transistor and start-up runs check hold), co-simulation self-check with resume.
   * - 3
     - The references' output device has under 4 kT/q of Vsd at ss with 0.665 V, and none at slow and cold, so the
       current collapses and the trim falls to the mirror.
     - serious
     - Not applied. The crossings are not run.
     - ``signoff/pending``, ``review6_reference_headroom``.
   * - 4
     - The budget's 3.0 % quantisation is taken at code 16; at the ff code of 4 it is 3.86 %, and the budget sums
       to 8.4 %.
     - serious
     - Not applied. The trim bench's worst of 20 samples at ff is 4.03 % (by hand); the linear budget is not
       reworked.
     - Trim bench (row ``tail_trim``). ``signoff/pending``, ``review6_trim_budget``.
   * - 5
     - The drift between retrims is 0.13 to 0.20 of a unit step, not under a tenth, about 1.0 % of tail at ff.
     - serious
     - Not applied (the retrim period stays 16384 cycles).
     - ``signoff/pending``, ``review6_trim_budget``.
   * - 6
     - A retrim without the exchange carries three rounding errors and the references' threshold mismatch drifts
       the stored difference with temperature.
     - serious
     - Not applied (``review4_retrim_rounding``).
     - ``signoff/pending``.
   * - 7
     - Windows written while disabled take effect at the next window boundary, which read literally puts lock at the
       36th counted edge.
     - serious as written
     - None needed: the lock detector starts its windows at the pump's enable with the length and count that stand
       then. The document now says so.
     - Loop bench transistor runs (lock on the eighth counted edge), logic case ``resume_from_stored_band``.
   * - 8
     - A restart reruns the start-up trim with the exchange while the driver is resistive.
     - serious as written
     - None needed: a disable or restart without trim override clears the first trim, so the driver returns to its
       mirror before the trim reruns. The document now says so.
     - Logic case ``trim_kept_across_disable`` (mode falls after a disable without the override).
   * - 9
     - The switch of the reference's phase at 27.5 ns adds one short cycle in about half the runs.
     - minor
     - None needed: the pump is off, and the detector meets paired edges for a cycle or more before the release. The
       document now says so.
     - Loop bench transistor runs.
   * - 10
     - The transistor runs' CPU time is not budgeted.
     - minor
     - The README gives each corner's loop CPU time from CI.
     - README, CPU time.
   * - 11
     - Resume has no exit when lock never comes, for example with a stale override band.
     - minor
     - Not applied.
     - ``signoff/pending``, ``review6_resume_exit``.


Review of the logic's failure paths
-----------------------------------

A review of the logic as it stood drove ``instra_ctrl`` through the logic bench's cocotb harness and its tt plant
with a dead feedback clock and a stopped reference. The fixes below add a search-failure state, a lock timeout, a
reference watchdog in the fb domain and a divided count for the band search, finish the first trim under trim override
with the mirror forced, and hold the phase detector in reset while the pump is off. Each is covered by a logic bench
case named below, in CI.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - fb stuck high from reset: every count reads slow, the first pass ends on band 31 and the second on band 0,
       and the search enters RUN with the pump on. vctrl rails at 0.70 V, the ring runs at 4.9 GHz, over the
       dividers' 3.5 GHz rating, and no status bit tells software that the search failed.
     - blocking
     - A second pass that still counts under half its target, or an end band more than an eighth off its target,
       is a failed search. The preset stays on with the pump off, status bit 7 is set, and the search runs again
       after 4096 cycles and at the next enable or restart.
     - Logic cases ``fb_stuck_from_reset`` (high and low, retry and enable) and ``fb_dies_while_locked``.
   * - 2
     - refclk stopped for 1 us while locked: lock stays high through the gap while the ring falls to 1.35 GHz,
       because every detector runs on refclk. An outage that lets a whole modulus of the counter's fb edges through
       would read as a clean window.
     - serious
     - A watchdog in the fb domain drops the lock output within 32 fb cycles of the last reference edge. When refclk
       returns, status bit 5 is set and the search reruns, so lock returns only by the window rule.
     - Logic cases ``reference_stopped`` (1 us) and ``reference_stopped_modulus`` (257 fb edges over the outage's
       span, one modulus more than its one period).
   * - 3
     - fb faster than refclk on fast trial bands (up to 437 MHz) can move the sampled Gray count two steps between
       samples.
     - serious
     - The band search counts every second fb edge through a Gray counter of its own, and its targets are halved.
     - Logic case ``fast_trial_band`` (band 16 at 3.5 GHz, every sample of the search's code within one step).
   * - 4
     - A resume in a band that cannot lock never reruns the search, because loss of lock needs lock first.
     - serious
     - A band whose windows have not agreed within N + 16 windows of the pump's release is given up. After a resume
       the override band is dropped until the next enable and the full search runs.
     - Logic case ``resume_cannot_lock`` (band 31 at tt).
   * - 5
     - Trim override with force mirror and no code written never finishes the first trim, so lock never rises.
     - serious
     - The first trim counts as finished under trim override with the mirror forced.
     - Logic case ``override_mirror_lock``.
   * - 6
     - The phase detector runs while the pump is off, so the first pulse after the release can last half a period.
     - minor
     - ``pfd`` holds its flops in reset while cp_en is low.
     - cp bench (phase detector pulses) and loop bench at tt, ss and ff.

Checked and right at the same review: a force-mirror register write during a search, and a temperature code that
dithers between two codes on every cycle for 10 us.

Fresh review of the failure paths
---------------------------------

After the changes above, a fresh reviewer read only the specification, ``doc/architecture.rst`` and the datasheet's
register and start-up sections, by hand and without simulation, and worked cases through the new logic. Wording
that the reviewer could misread was corrected in both documents (the timeout counted from the pump's release, the
watchdog's 24 to 32 fb cycles, the lock bit as the gated output, an enable as a write after a disable, the failed
search's 1914 cycles and the lock budget with a second pass).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss the preset sits 59 mV above the pump window's low end and 131 mV below its top. Two neighbouring bands
       4.7 and 5.1 counts of 128 from the target tie within the halved count's resolution, and the faster one locks
       near 0.33 to 0.34 V.
     - serious
     - Not applied. The decisions now count over 128 cycles, which restores their resolution, but the neighbour
       comparison keeps 128 counts over 256 cycles. The preset's place in the window is an open item from an
       earlier review.
     - ``signoff/pending``, ``review3_ss_preset_window``.
   * - 2
     - refclk stopping after ``az`` falls leaves the comparator's stored offset floating for the outage, and the
       decision that follows is used, so a wrong code or stored difference stays until a disable.
     - serious
     - While the synchronised stop is high, a trim pass is dropped (a start-up trim restarts from code 0, a retrim
       reruns as a pair) and no decision is taken. comp is read three cycles after the strobe, so a decision
       strobed on the first edge after the return is discarded too.
     - Logic case ``reference_stopped_in_trim`` (strobe one and two cycles away).
   * - 3
     - A timeout does not remember the band, so a band that counts right but can't lock is chosen again forever,
       with no status.
     - minor
     - A second timeout without lock in between fails the search.
     - Logic case ``override_band_cannot_lock``.
   * - 4
     - Between the windows' agreement and the first trim's end nothing watches the loop, so a fb that dies there
       goes unseen.
     - minor
     - A window off by two or more before lock clears the agreement, and the timeout runs on from where it stood.
     - Logic case ``fb_dies_before_trim``.
   * - 5
     - The last count register saturates at 255 on the 256-cycle counts, doubled.
     - minor
     - Not applied. The register saturated on those counts before the change as well.
     - None.
   * - 6
     - The second pass drives bands up to 0, where the ring runs over the dividers' rating, and a failed search
       would stay on band 0.
     - minor
     - A failed search waits at band 16. The second pass still visits the fast bands for its decisions.
     - Logic case ``fb_stuck_from_reset`` (band 16 while it waits).
   * - 7
     - Trim override with the mirror forced and no code, then force mirror cleared, would leave the driver
       resistive at code 16.
     - minor as written
     - None needed: ``mode`` needs a code from a trim or a register write, so the driver stays on its mirror. The
       document now says so.
     - Logic case ``override_mirror_lock`` (force mirror cleared after lock).
   * - 8
     - A fb running before refclk starts leaves the fb domain's reset and sets reference lost at start-up.
     - minor
     - The fb domain's reset is released from the refclk domain's.
     - Reset order in ``instra_ctrl``, no case.

Review of the resistive bias on its own devices
-----------------------------------------------

A review of the landed design ran .noise of vtail at 1 kHz in both modes, the driver bench at ss, -40 C and
0.665 V, the references over -40 to 125 C and the comparison's conditions. It found that the resistive mode's gain
came from the bench's bias generator and not from the bias. The fix replaces the two references and the 13.9 kOhm
strings by two 550 Ohm strings, each held by a current loop of its own, and judges the row at the worst of the
generator's sources (``doc/architecture.rst``, Driver bias and trim, and Driver noise). The runs named are the
driver, trim, comparator and references benches by hand with ``signoff sim`` on the working tree of this change, and
the same rows in CI.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 1
     - The fallback's 165 nV/rtHz at vtail was 97 % the bench generator's, and the resistive mode's 49 nV/rtHz was
       mostly the reference device's flicker, its set resistor and the generator. With every reference current
       silent the resistive mode was 3.8 dB noisier than the fallback, and the string's own 4kTR (14.4 nV/rtHz) was
       only 5.4 dB under the mirror's own noise. The interface limit pointed the wrong way.
     - blocking
     - 550 Ohm strings at 0.45 to 0.9 mA, each with a loop that needs no current from the chip. The string and
       loop add about 4 to 5 nV/rtHz at vtail, 15 dB under the diode, and irb's and irr's own sources give
       0.0004 % of the resistive noise. The driver bench gives the gain in four cases of the generator and takes the
       least, with its slow nudges in series with the gates and each tail nudged alone. The gain was 2.90 to 4.70 dB
       after three attempts, because the diode reaches the LO only through the difference of the two tails' opposite
       slopes. The fourth attempt, a 4352-fin, 80 nm predriver tail with a 512-fin input pair, meets it at 6.97 to
       12.41 dB (``doc/attempts/driver_pn_gain-1.rst`` to ``-4.rst``).
     - Driver bench, rows ``driver_pn_gain``, ``driver_pn_gain_cold`` and ``driver_pn_gain_hot``.
   * - 2
     - At ss, -40 C and 0.665 V the references ran out of headroom, the trim sweep compressed and an operating point
       failed. At tt and -40 C the copy ran in triode.
     - serious
     - The loop's output sees only its own Vsd and a 75 Ohm source resistor above the string's top, and keeps 4kT/q
       up to code 24 at ss, -40 C and 0.665 V, where the trim lands near 13.
     - References bench at every corner and both crossings (codes 0, 16 and 20), rows ``reference_*``, met at all
       five conditions on commit 6c27114 by hand. Driver and trim benches at the cold crossing.
   * - 3
     - The reference current fell 33 % from -40 to 125 C and the irb-to-irr mismatch grew hot, so a difference
       stored cold was stale hot. The trim bench drifted only 10 C.
     - serious
     - Both strings are held by matched loops without the exchange, so the stored difference is a decision's
       rounding only. The trim bench trims one sample at -40 C and retrims it at 125 C, and another the other way,
       at every corner and crossing.
     - Trim bench, row ``tail_trim`` and its crossing rows.
   * - 4
     - The two modes' tails were not set equal (3.14 against 3.09 mA at ff), and the fallback's swing was not checked
       against 400 mV.
     - minor
     - The bench compares both modes at 3.0 mA (the main code nearest it, and the generator scaled for the mirror),
       stops unless both tails lie within 2.5 % and both swings reach 400 mV, and prints the fallback's swing as a
       row.
     - Driver bench, row ``driver_fallback_swing``.
   * - 5
     - Benches keyed step caps, estimates and drifts by the corner's name, which is wrong at a crossing.
     - serious
     - Every bench takes them from the process, supply and temperature of the run (``sim.conditions``).
     - The crossing rows in CI, and ``tests/test_conditions.py``.

Checked and sound at the same review: the old references started alone and had 77 degrees of phase margin at tt,
and the divider's tails on vbn carry the generator's noise only as a delay common to the LO and fb paths.

Fresh review of the impedance-scaled bias
-----------------------------------------

A reviewer who read only the specification and the architecture, by hand and without simulation, reviewed the
redesigned bias. The table gives each finding with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 1
     - The driver noise section still quoted the earlier references' breakdown and the earlier run.
     - blocking
     - The section and its table were rewritten from the driver bench on the new design.
     - Driver bench in CI, ``doc/architecture.rst`` (Driver noise).
   * - 2
     - The copy that biases the sensing pair is a positive feedback path, so noise passes by x / (1 - x) and the
       loop's gain is (1 - x) of a fixed bias's, with x up to about 0.44 hot.
     - serious
     - The architecture states it. The AC loop break opens both paths, because it cuts at the amplifier that drives
       the output and the copy alike.
     - References bench, rows ``reference_phase_margin`` and ``reference_loop_gain`` at every corner and crossing.
   * - 3
     - With the exchange gone, the stored difference is the comparator's noise only, and a stored 1 moves every later
       retrim one code.
     - serious
     - Not applied: storing 0 or dropping the exchanged pass needs a change in the logic.
     - ``signoff/pending``, ``review7_stored_difference``.
   * - 4
     - Equal steps of the ratio are coarsest at the low codes where ff trims, and the budget lacked the two loops'
       mismatch.
     - serious
     - The taps now give 31 equal relative steps of 2.0 %. The budget gains the loops' mismatch.
     - Trim bench, rows ``tail_trim``, ``tail_trim_cold`` and ``tail_trim_hot``.
   * - 5
     - The replica's settling after a code step is never simulated with the logic's timing.
     - serious
     - Not applied in full. The trim bench reaches each code's operating point from a transient that holds every code
       for 60 ns, but its decisions start from that point.
     - ``signoff/pending``, ``review7_replica_settling``.
   * - 6
     - The trim's span and the loops' headroom above code 24 are not shown where the hot corners trim near 25.
     - serious
     - Checked by hand on commits 31a85c8 and 6c27114: at ss, 125 C the loops keep 84 degrees, 20.6 dB of gain
       margin and 250 mV of Vsd at code 25, two above the trim's code, and at ss, -40 C, 0.665 V the output keeps
       4kT/q of Vsd up to code 26 against a trim at 15.
     - References bench with the loops' AC break at those codes, by hand; not a CI row.
   * - 7
     - The first trim writes its code and raises mode together, so the tail steps while the driver moves onto it.
     - minor
     - Not applied: a wait before mode rises needs a change in the logic.
     - ``signoff/pending``, ``review7_mode_switch_step``.
   * - 8
     - The comparison was not at equal current, only within 2.5 %.
     - minor
     - The mirror's generator is now scaled to the resistive tail's own current, and the bench stops unless the
       two transient tails agree within 1 % and the resistive one lies within 4 % (half a step) of 3.0 mA.
     - Driver bench in CI.
   * - 9
     - The power budget, the signal table, the trim bench's description and the pair's current density were out of
       date.
     - minor
     - Corrected in the architecture.
     - ``doc/architecture.rst``.

Checked and sound by the reviewer: the strings' 4kTR, the ratio's immunity to the resistor spread, the half step of
the replica, the one-tap selection, the permanent start current and the retrim's tracking of a drift.

Fresh review of the tap select, the bias loops' compensation and the driver's noise
-----------------------------------------------------------------------------------

After the tap selection moved into the logic, the bias loops gained a zero and a switched start, and the driver
bench's nudges were corrected, a reviewer who read only the specification and the architecture, by hand and without
simulation, reviewed the changes. The table gives each finding with what was done. The runs named are the
references and logic benches by hand with ``signoff sim`` on commit 4d06db7.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 1
     - Row 5 is not shown out of reach: the predriver tail's own flicker, the largest share of the resistive mode's
       noise, was never made quieter, and a tail of much more gate area, or no predriver, could plausibly meet 6 dB.
     - blocking
     - Attempt 4 gave the predriver tail 4352 fins at l = 80 nm (11 dB less flicker), which also made vtail's slope
       two to three times steeper, and the input pair 512 fins. The row is met at every condition, 6.97 dB at ss the
       least.
     - Driver bench, rows ``driver_pn_gain`` and its crossing rows, met in CI on commit 96ec3dc (6.97 dB at ss the
       least).
   * - 2
     - The 16-fin watch's threshold sat within about 10 % of the output's current at code 0 hot, against a 1-fin
       sink, and a start left on at 6.4 uA could exceed the diode's current hot and take the loop out of control.
       The watch has no hysteresis and was not run with mismatch, a slow ramp or a brown-out.
     - serious
     - Not applied. A 2-fin start copy (3.1 to 3.4 uA, under half the diode's current at code 0 hot) with a
       32-fin watch met every references row by hand on the earlier predriver, but with the 80 nm predriver tail
       the supply ramp at ff, code 20, stopped on a vanishing step at the bench generator's gate under every retry
       (CI on commit 0b284c4). The 4-fin start and 16-fin watch are kept. Hysteresis and the mismatch, slow-ramp
       and brown-out runs are not built.
     - References bench, rows ``reference_*``. ``signoff/pending``, ``review8_start_watch``.
   * - 3
     - The main select word reset to code 0 while the main code resets to 16, and the first trim raises mode on the
       same edge as it writes the code.
     - serious
     - main_s now resets to code 16. The wait before mode rises is not built.
     - Logic bench (34 of 34 cases), ``outputs_on_falling_edge`` now trims to code 12 so that main_s changes.
       ``signoff/pending``, ``review7_mode_switch_step``.
   * - 4
     - With the exchange gone a stored difference of 1 is decision noise, estimated at about 8 % of start-ups, and
       it could leave a later retrim up to 1.5 steps off (9.3 % of tail at ff).
     - serious
     - Not applied: storing 0 or dropping the second pass is a change in the logic.
     - ``signoff/pending``, ``review7_stored_difference``.
   * - 5
     - The text named a 10 pF tail-gate node, which would put a pole at 29 MHz under the crossover, and only the
       main loop carries the tail gates.
     - serious
     - The text was stale: no 10 pF exists, and the tail gate's node is the main string's top. The references bench's
       loop break runs both loops with the mode switch and the driver's tails on the main top, at the corners whose
       R and C are 20 % off, and takes the worse loop.
     - References bench, rows ``reference_phase_margin`` and its crossing rows.
   * - 6
     - The one-hot word breaks before it makes during a code step, so the pair's gate floats for a moment, and 32
       flops can hold an all-off or multi-hot word after an upset.
     - minor
     - The words are registered from the code on every falling edge, so an upset lasts one cycle. Make-before-break
       is not built, and the effect of the floating gate (under 0.1 mV at the pair's drain, by the reviewer's
       estimate) is not simulated.
     - ``signoff/pending``, ``review8_select_break``, and ``review7_replica_settling``.
   * - 7
     - The thermometer decoder exists in the logic, but the string never sees a thermometer word.
     - minor
     - Recorded as a deviation: ``therm_decode`` gives the thermometer word and the select word is taken at its
       edge, so the string sees one switch change a step.
     - ``doc/architecture.rst``, Driver bias and trim, and the logic bench.
   * - 8
     - Stale text: the generator's flicker was said to reach both modes, the vtail contributors did not add to
       4.3 nV/rtHz, and the steps were called equal. The tails' separate slopes add to 9 % more than their joint one.
     - minor
     - Corrected in the architecture. The slopes' non-additivity is left as the bench's resolution.
     - ``doc/architecture.rst``.

Checked and sound by the reviewer: exactly one select bit at every code, the falling-edge registers, the 80 MHz
zero, the tap switch's pole and noise, the strings' 4kTR, the trim budget's 7.8 %, the start-up trim's 5.63 us and
the period jitter against the stretch row.

Review of the ring's supply
---------------------------

The design as it stood was reviewed for its supply. Every block ran on the one 0.7 V supply, which on a baseband
chip carries the logic's ripple. The figures are from the review at tt on band 11 at the lock point (vctrl 0.4095 V),
on the ring that ran from vdd.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ring pushed 3.13 GHz/V with the supply, 1.84 times its Kvco (1.969, 2.001 and 2.032 GHz at 0.69, 0.70 and
       0.71 V).
     - blocking
     - The ring runs on its own node vring, fed 0.7 mA by ``ring_feed``, a PMOS source whose gate rides on vdda
       through its filter, with 500 pF on vring. The always-on footers take their gate from vring.
     - Oscillator bench (DC pushing at the lock point: 0.470, 0.545 and 0.500 GHz/V at tt, ss and ff) and model
       bench (the ripple response at three vctrl points), in CI on commit 5c9504f.
   * - 2
     - 1 mV peak of ripple at 50 MHz gave about -34 dBc at the LO, with the loop peaking by 1.7 dB there, and 1 mV at
       10 MHz about -23 dBc, with 1.3 dB of suppression.
     - blocking
     - As case 1. The decoupling holds vring's ripple to about 1/70 of vdda's at 10 MHz and less above.
     - Model bench, rows ``supply_spur_10m`` (at most -40 dBc; -57.9, -56.7 and -54.2 dBc) and ``supply_spur_50m``
       (at most -50 dBc; -78.9, -72.3 and -80.4 dBc), worst of vctrl 0.34 V, the lock point and 0.53 V at every
       corner, in CI on commit 5c9504f.
   * - 3
     - A 35 mV supply step in 1 ns while locked moved fb - ref by +750 and -650 ps, back within 5 ps only after about
       420 and 400 ns. After the step up vctrl dipped to 0.333 V, under the pump's window.
     - serious
     - As case 1.
     - Loop bench, the settling run's step, rows ``supply_step_slips``, ``supply_step_lock`` and
       ``supply_step_window``, in CI at tt and by hand at ss and ff (peaks of +59.3, -86.7 and +97.6 ps, no slip,
       lock held, 79.6, 31.7 and 37.1 mV of margin), and the whole transistor run with the step at tt by hand on
       commit 5c9504f (+82.0 ps, no slip, 66.9 mV).
   * - 4
     - A supply that drifts across 0.665 to 0.735 V after a band search at one end moved vctrl by about 130 mV, more
       than the window leaves on either side of the lock points (0.410, 0.451 and 0.442 V at tt, ss and ff).
     - blocking
     - As case 1.
     - Oscillator bench, row ``supply_drift_window`` (56.5, 17.2 and 11.9 mV at tt, ss and ff in CI on commit
       5c9504f), with the reference current held; ``signoff/pending``, ``iref50_supply_path``.

Fresh review of the ring's supply
---------------------------------

A reviewer who saw only the specification and the plan with the fed ring reviewed the ring's supply, its feed, the
filter and the benches that cover them. The reviewer's figures are hand estimates unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The band search leaves a residual of up to half a band step, and at ss the drift of a supply across its whole
       range adds to it, so a band half a step fast with the worst drift leaves vctrl 20 to 50 mV under the window.
     - serious
     - Not applied. The drift row takes the lock point of the band that the search picks at 2.000 GHz, where 17.2 mV
       (ss) and 11.9 mV (ff) are left (vco bench by hand on commit 646a33b); the worst residual is not combined with
       the drift in a row.
     - Oscillator bench, row ``supply_drift_window``. ``signoff/pending``, ``review9_drift_band_residual``.
   * - 2
     - The feed's 20 kOhm gate resistor put 18 nV/rtHz on the source's gate under the filter's corner, seven times
       over through the mirror, a jitter source not in the estimate.
     - serious
     - The gate filter is 2 kOhm with 100 pF to vdda (the same 0.8 MHz corner, a tenth of the noise power), and the
       feed is a source of its own in the jitter estimate.
     - Model bench, row ``jitter`` with the feed's share printed.
   * - 3
     - The loop filter was sized for 1.41 GHz/V, the ring's gain on vdd, not for the fed ring's held gain.
     - serious
     - R = 6.0 kOhm, C1 = 16 pF, C2 = 0.444 pF, sized on the held gain of 1.4 to 1.9 GHz/V: 10.1 MHz with 69 degrees
       at tt, 6.4 to 12.5 MHz with at least 62 degrees over the corners (model by hand).
     - Model bench (bandwidth and phase margin printed at every corner), loop bench.
   * - 4
     - The settling run's behavioural ring took one gain, so it could show neither the held gain at the crossover nor
       the settled gain at DC, nor the supply's path through vring.
     - serious
     - The behavioural ring carries a vring state with the held and settled gains, vring's time constant and the
       supply's pull through the feed's gate filter, all measured at the corner.
     - Loop bench, the settling run's supply step at every corner, and the whole transistor run with the step at tt
       by hand.
   * - 5
     - A single DC pushing and two ripple tones miss the worst ripple frequency: the fed ring's doublet and the
       loop's peaking put it near 1 to 3 MHz, where 1 mV would give about -36 to -40 dBc (reviewer's estimate at
       2 MHz).
     - serious
     - Not applied: the rows ask for 10 and 50 MHz, and no tone between them is measured.
     - ``signoff/pending``, ``review9_ripple_2mhz``.
   * - 6
     - The architecture's ratio of vring's ripple to vdda's at 10 MHz (1/60) did not follow from its own figures.
     - minor
     - Corrected to about 1/70, from the feed's 0.45 mS output conductance at ss against the ring's few mS and the
       500 pF's 31 mS at 10 MHz.
     - ``doc/architecture.rst``, The oscillator's supply.
   * - 7
     - The feed's start was not tied to the logic's reset release.
     - minor
     - The references bench prints the time until vring stays within 1 % of its settled value after a 1 ns ramp,
       and row ``ring_supply_start`` holds it under 2 us at tt, ss and ff. The datasheet asks the chip to release
       reset no sooner than 2 us after vdd, vdda and iref50. At the crossings the start is printed (1,933 ns at ss,
       -40 C, 0.665 V by hand) and judged by no row.
     - References bench, row ``ring_supply_start``. ``signoff/pending``, ``ring_supply_start_crossings``.
   * - 8
     - The transistor runs started vring at 0 V and spent their first 100 ns or more charging the 500 pF.
     - minor
     - The runs start vring and the feed's gate at their operating point and hold vbn there for the first 25 ns.
     - Loop bench, transistor runs.
   * - 9
     - The architecture's power budget and vbn's list of loads predated the feed.
     - minor
     - Corrected.
     - ``doc/architecture.rst``, Budgets and Signals between the blocks.

Review of the lock detector, the divider fault, the driver's far-out noise and the whole run
-------------------------------------------------------------------------------------------

A reviewer ran five logic cases that the project had not run, through the project's own logic harness and plant at
tt on commit 9681b0e, and read the committed plots and the whole transistor runs. A runt refclk pulse, a reset during
a retrim, a temperature jump of 8 codes during a retrim and enable toggled during the band search were handled by the
logic as it stood. The last three are not in the logic bench. The findings below were mended on the fed ring.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A runt refclk pulse of 100 ps while locked left lock high but moved the summed count error to -1 for good,
       so every runt spent a count of the three-count margin, and three runts at any distance dropped lock and
       reran the band search.
     - serious
     - fb's falls are counted beside its rises. A reference period that holds no fall next to a sample that lost
       its rise is a runt, whose lost count is given back to its window, and a sticky runt bit (activity register,
       bit 1) records it. Slips stay in the sum. The rule holds while the runt's own pump pulse leaves fb's rises on
       one side of the logic's sampling edge. With fb 300 ps after refclk at the logic, three runts 30 us apart keep
       lock. With fb on refclk's edge the pulse pulls fb up to 183 ps early, each runt counts as a slip and the
       third drops lock.
     - Logic bench cases ``runt_fb_late`` and ``runt_while_locked`` (a listed miss). ``signoff/pending``,
       ``logic_runt_on_edge``.
   * - 2
     - A leak that forgot count errors would forget slips too, so a loop slipping four cycles a minute would keep
       lock.
     - serious
     - No leak. Every slip stays in the sum since lock.
     - Logic bench case ``slips_while_locked`` (four real slips of the plant over 200 us drop lock, at the third
       slip in CI on commit 5783bf8).
   * - 3
     - No case showed that a frequency error too small for one window is caught by the sum within a stated time.
     - minor
     - The datasheet's failure table gives the bound, 3 / e cycles plus a window and 8 cycles of count latency for
       an error of e counts a cycle.
     - Logic bench case ``frequency_error_sum`` (1 % either way, lock cleared in 288 cycles both ways against 340, CI on commit 5783bf8).
   * - 4
     - With fb at half its rate while locked, the search ended on band 0 with the ring at 4.0 GHz at tt, over the
       dividers' 3.5 GHz rating, and lock rose again with only the sticky loss bit set.
     - serious
     - Not detected. On the fed ring the search fails at tt and ss, and at ff lock returns on band 0 with the ring
       at 3.85 GHz. The datasheet's failure table states this and how a chip finds the fault.
     - Logic bench case ``divider_half_rate`` (a listed miss). ``signoff/pending``, ``logic_divider_half_rate``.
   * - 5
     - The logic bench's plant read ring tables and loop values made from the ring as it ran from vdd, with the
       earlier filter, and nothing tied them to the netlist.
     - serious
     - The tables are made by ``scripts/ring_tables.py`` from the oscillator bench and the loop bench's block
       parameters at each corner, carry vring's pole and the loop values, and name the hashes of ``ring_vco`` and
       ``ring_feed``.
     - ``tests/test_plant.py`` fails when either netlist no longer matches a table. Logic bench, every case.
   * - 6
     - The driver's resistive mode rose from about -177 dBc/Hz near 1 MHz to -166 dBc/Hz at 100 MHz, 6 dB above the
       fallback, and the bench stopped at 100 MHz.
     - minor
     - The driver bench takes vtail's noise to 1 GHz by device. The rise is the bias loop's second stage near the
       loop's crossover, not the string's resistors or the tail-gate filter. Up to 500 MHz it stays 25.9 dB or more under the
       loop's own LO noise at every offset, so the circuit is unchanged, and the datasheet gives the LO's far-out
       floor.
     - Driver bench at tt, ss, ff and the crossings. ``doc/plots/driver_phase_noise.png``.
   * - 7
     - The whole transistor run from the preset disagreed with the model by 14.6 % at ss and 11.1 % at ff (commit
       9681b0e), against 1.8 and 7.4 % in the two-run form.
     - serious
     - The whole run starts vring at the lock point's value while the preset holds vctrl, so the ring is still
       moving toward its settled frequency at the release, and the run settles to its static offset. The model now
       starts the ring with vring's pull at that difference, decaying with vring's time constant, and takes the step
       from the settled offset. The same runs give 3.11 % at tt and 4.42 % at ss, against 14.26 and 10.49 % before.
       At ff vbn settles 1.3 mV above the value at which the run holds it and the ring speeds up by a further
       0.55 % over about 140 ns, so with a 32 ns hold the run did not meet the settling rule in its 260 cycles. The ff
       run now holds the preset for 580 ns and gives 5.53 %.
     - Whole transistor runs by hand at tt (commit 5c9504f), ss (commit 426eadc) and ff (commit 5783bf8, 580 ns
       hold), the first two measured again with the loop bench's ``--analyse``.

Fresh review of the lock detector, the whole run's start and the driver's far-out noise
---------------------------------------------------------------------------------------

A reviewer who saw only the specification and ``doc/architecture.rst`` reviewed the runt filter, the model's start of
the whole transistor run and the driver's far-out noise, by hand and without simulation. The reviewer's figures are
hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With fb's rise at the logic's sampling edge, the runt's pump pulse pulls the rise into the runt's own sample,
       so the filter finds no missing rise beside the missing fall, and with the rise dithering at the edge a window
       that held a runt could read two counts short and clear lock at once. Nothing bounds where fb's rise lies
       against the logic's clock, since the two clocks are asynchronous.
     - serious
     - Partly applied. The lock windows now count fb's falls, which lie half a period from refclk's edges in lock,
       so a window holds at most the runt's one count and never two. The reviewer's leak of one count every 16,384
       cycles is not built, because it would also forget slips that come a few a minute. A copy of fb retimed a
       quarter period late for the logic, which would keep the rise count clear of the edge, and runt cases over a
       spread of fb offsets are not built.
     - Logic bench cases ``runt_fb_late`` and ``runt_while_locked`` (a listed miss). ``signoff/pending``,
       ``logic_runt_on_edge``.
   * - 2
     - A runt shortens one logic cycle below the 4 ns that the flow times (one of the two parts is 2 ns or less),
       so a long path can capture a wrong value rather than count one extra sample.
     - minor
     - Not applied. The datasheet's failure table states that the filter covers a runt that the logic clocks
       cleanly, and that a runt can upset a register whose path is longer than the shorter part of the split period.
     - ``signoff/pending``, ``logic_runt_timing``.
   * - 3
     - A divider glitch that swallows exactly one fb period looks like a runt to the filter. Restoring the count is
       right, since the LO has not slipped against the reference, but the bit blames refclk.
     - minor
     - The datasheet's register map names the bit "refclk runt or one swallowed fb period".
     - ``doc/datasheet.rst``, Registers.
   * - 4
     - The architecture spoke of two Gray counters and then described three.
     - minor
     - Corrected.
     - ``doc/architecture.rst``, Logic.
   * - 5
     - The whole run's start is not a clean phase step. vring's pull at the release is about as large as the step,
       and at ff the feed's vbn moves the ring by a further 11 MHz after 25 ns, which the product does not see because
       its vbn settles in the 2 us before reset release.
     - minor
     - Applied at ff, where the model was furthest off: the whole run holds the preset for 580 ns, so the ring is
       released settled, and the model then starts the ring settled with no pull term (5.53 %). The runs at tt and ss
       keep the 32 ns hold with the pull term, and are not repeated.
     - Whole transistor run at ff by hand (``--hold 580``, commit 5783bf8).
   * - 6
     - Above 500 MHz, half the LO frequency, the LO's phase noise is folded, and the nudged runs' slow sensitivities
       no longer hold.
     - minor
     - The datasheet quotes the driver's margin to 500 MHz and gives the figures above it as an order of size.
     - ``doc/datasheet.rst``, Driver noise.
   * - 7
     - The far-out peaks came from a work tree and the bias loop's crossovers from an earlier commit, on a grid
       26 % apart, and no margin is given with doubled wire loads.
     - minor
     - The driver bench runs in CI on the committed design, at every corner and crossing. The doubled wire loads
       are not run yet.
     - Driver bench in CI. ``signoff/pending``, ``doubled_wire_load``.

Divider chain in the slow bands
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff the divider's held output dipped to 22 mV at slow ring edges, so bands 21 to 31 counted fb twice.
     - blocking
     - Clock pairs AC-coupled, biased at 0.7 vdd.
     - Rows ``divider_bands``, ``divider_bands_cold``, ``divider_bands_hot``.

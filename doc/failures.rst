Design failures
===============

Each failure met while the blocks and the loop were designed, with its cause and the fix. Figures are from the
schematic at the corner named, in ngspice.

Charge pump, buffer and preset
------------------------------

Up current low at ss
   At ss and vctrl 0.53 V the up current was 34 uA against 45 uA down (26 % mismatch). The 4-fin PMOS steering
   switches worked as a cascode with 0.59 V across them and left the source 70 mV. The switches were widened to 16
   fins and a replica branch, whose drain an amplifier holds at vctrl, sets the source so that it copies the sink.

Pump current 41.6 uA at ss
   The enable switch and the 4-fin NMOS switches starved the sink. They were widened to 24 and 12 fins, which
   gives 49 uA.

Dummy node 27 mV off at ss
   At 0.53 V the buffer's mirror sat at 0.40 V and its output PMOS left saturation. The mirror was moved to about
   0.46 V (72 fins at 0.35 uA a fin).

Buffer unity gain 33 MHz at ss
   The buffer could not follow the pump's steering edges at ss and 0.53 V. Its tail was raised to 50 uA and the
   dummy node carries 0.4 pF.

Preset settled at 0.396 V
   The 16-fin and 12-fin divider switches dropped about 115 mV each. The divider is now 400 and 600 Ohm, with
   switches of 96 and 48 fins whose resistances split 0.4 to 0.6 like the divider.

PFD operating point did not converge
   The dynamic nodes of the TSPC flops leave the operating point undefined. Every bench starts both flops cleared
   with an initial condition on their inner node qb.

PFD reset pulse outside 40 to 60 ps at the corners (open)
   The pulse was 48.5 ps at tt, 65.9 ps at ss and 36.9 ps at ff with five inverters, and is 53.4, 73.1 and 40.4 ps
   (cp bench in CI on commit 4bd2835) since the first inverter became a NAND with cp_en. Kit gate delay changes by a factor of 1.79 from ss to ff,
   while the target allows 1.5, so no length of kit-cell delay chain meets it. A delay starved from vbn would track the pump instead. The pulse is a target of the plan, not a limit of the
   specification, and the pump rows are met with it at every corner.

Ring oscillator
---------------

Band 16 could not hold 2.0 GHz and reach 1.8 GHz at ff
   At a fixed code the frequency moves by 0.6 times at ss and 1.5 to 1.7 times at ff against tt, with the 20 %
   capacitor spread part of it. With 2.0 GHz at band 16 and a step of 3 % or less, band 31 at ff stays above
   1.8 GHz. The bank was widened (7 fF unit, 46 fF fixed), which puts 2.0 GHz at band 10 at tt with a step of about
   4.5 %, and row 1 is met at every corner.

Ring frozen by a capacitor without its unit
   A fixed capacitor written as ``{100*cscale}`` was 100 F and held the outputs still. Every value now carries its
   unit, and the ring library rejects a run whose swing is under 0.6 vdd.

Bands slower with junction capacitance
   The kit's cards set no junction parameters and no device gave its geometry, so a drain carried only 11 aF a fin
   of overlap. With the geometry of the layout rules each fin carries 23 to 26 aF. Band 0 at tt fell 6.4 %, and
   2.0 GHz at 0.6 vdd moved from band 2 to band 1 at ss. The fixed load went from 46 to 30 fF and the bank unit from
   7 to 7.5 fF, which puts 2.0 GHz at band 4 (ss), 11 (tt) and 26 (ff), with 43.8 % of least overlap at ss.

Ring runs stopped with "Timestep too small" above about 5 ps
   The cards' channel gate-tunnelling term (Igc) causes it: a copy of the cards with it off ran the same decks at
   10 ps (tt) and 4.5 ps (ff). gmin, rshunt, tolerances, itl4 and gear integration did not help. At ff, 15 of 97
   ring runs stopped at a step between 4.2 and 5 ps. The ring runs cap the step at 5 ps (3.5 ps at ff) and repeat a
   failed run at half the step.

Ring period drifted after start-up
   The plates of the bank units that are off float on their switches. A plate that started charged was clamped by
   its switch, and the period crept 1 % over 2 ns (ss, band 4). The ring runs start the inner nodes and those
   plates at the kick's levels, and the period then holds within 0.01 % from the second period.

Divider swing depended on the time step
   The LO's peak-to-peak swing rose 1.3 % at a 5 ps step against 2 ps. It is read at the fundamental, which moves
   0.05 %.

Bank switches hid part of the bank
   With 2 fins a unit the switch resistance isolated part of each bank capacitor, so band 16 ran about 6 % fast.
   The switches have 4 fins a unit.

Unknown model type when two runs shared a folder
   Two ngspice runs that wrote one start-up file in the same folder gave "Unknown model type bsimcmg_va". Every run
   has a folder of its own.

Kick sensitivity skewed by an unsettled ring
   At tt the first 4 fC kick read -0.20 ps/fC where its neighbours in phase read -0.05 and -0.08, because the ring
   started from its outputs alone and its inner nodes and bank plates still settled at cycle 8. The jitter run now
   starts every node and off plate as the ring's own runs do, kicks from cycle 10, and requires the periods before
   the first kick to agree within 0.2 %.

Frozen-point noise runs slow at ff
   Each of the 72 frozen noise runs needed source stepping at ff (67 s in all instead of 2 s), because the pull-up
   groups left a foot node with only its wire capacitor. The foot and its cwire now stay only with the pull-down stack,
   with a nodeset from the transient, and a noise run with a singular matrix or failed stepping is refused.

Ring pushed 3.13 GHz/V with the supply
   Every block ran on the one 0.7 V supply, and the ring's PMOS devices and its always-on footers took their drive
   from it. At tt on band 11 at the lock point the ring moved 3.13 GHz/V with vdd, 1.84 times its Kvco, so 1 mV of
   ripple at 50 MHz gave about -34 dBc at the LO and a 35 mV step moved fb by 750 ps. The ring now runs on its own
   node vring, fed a fixed current by ``ring_feed``, and the always-on footers take their gate from vring.

Fed ring out of headroom at ss
   On a fixed 1.53 mA the first fed ring settled at 0.60 V at tt but 0.66 V at ss, where vdda is 0.665 V, so the
   source had no room to saturate. The ring's devices were made 4/3 larger and the current cut to 0.9 mA, which puts
   vring at 0.49 to 0.50 V at ss and 0.44 V at ff. The fixed load was cut from 30 to 10 fF to regain the speed.

Longer feed source rejected the supply less
   With a 576-fin source and 60 pF, 1 mV at 10 MHz still moved the ring by 0.51 GHz/V at tt, and a source at
   l = 160 or 320 nm did worse (0.62 and 0.82 GHz/V), because at 1.5 uA a fin the longer device sat in strong
   inversion with too little Vds to saturate. The source is now 2880 fins at 80 nm, 0.3 uA a fin in weak inversion,
   with 500 pF on vring: 0.09 GHz/V at tt and 0.13 GHz/V at ss at 10 MHz (by hand).

Band overlap at ss with a light fixed load
   With the fixed load at 6 fF, the settled tuning range of band 0 at ss no longer spanned its step to band 1
   (20 % overlap against 30 %), because the fed ring tunes less than the ring on vdd did at DC. A 10 fF fixed load
   with a 3.5 fF unit gives 50 % at that pair by hand and still covers 1.8 to 2.2 GHz at every corner.

Feed noise through the mirror
   With the filter on the copy's gate, the PMOS diode's and the copy's noise reached the ring through the 1:9 mirror
   unfiltered, about 75 pA/rtHz on 0.9 mA, which by hand estimate puts about 3 ps of LO jitter above the loop's
   crossover. The 20 kOhm and 10 pF now sit between the diode and the source's gate, so only the source's own noise
   reaches the ring above 0.8 MHz.

Feed's gate resistor as a noise source
   The 20 kOhm gate resistor's own 18 nV/rtHz reached the source's gate unfiltered below the 0.8 MHz corner, seven
   times over through the mirror's gain, and the 0.9 mA feed left the source short of headroom at ss. The feed now
   carries 0.7 mA through a 2240-fin source (1:7), and its gate filter is 2 kOhm with 100 pF to vdda, the same
   corner with a tenth of the resistor's noise power. The jitter estimate carries the feed as a source of its
   own.

Loop filter sized for the ring on vdd
   The filter of 4.77 kOhm, 13.4 pF and 0.37 pF had been sized for 1.41 GHz/V, the ring's gain when it ran from
   vdd. The fed ring's held gain at the lock point is 1.4 to 1.9 GHz/V over the corners, and its settled gain about
   half that, so the crossover and margin moved with the corner. The filter is now 6.0 kOhm, 16 pF and 0.444 pF,
   sized on the held gain for a 10 MHz crossover at tt.

Band overlap at ss on the 0.7 mA feed
   With 3.5 fF band units, adjacent bands at ss overlapped by too little on the settled gain once the feed was cut
   to 0.7 mA. The unit is now 3.0 fF (3, 6, 12, 24 and 48 fF): 88.9, 51.8 and 134.4 % of a step at tt, ss and ff
   (vco bench by hand on commit 646a33b).

Divider chain driven at the supply's swing
   The divider bench drove cml_div2 from stimulus buffers on vdd, which swing wider than the fed ring does on
   vring (436, 457 and 414 mV at tt, ss and ff), so it overstated the chain's drive. The buffers are now scaled by
   vring over vdd. The chain at 3.5 GHz still divides by 8 at every corner, and a deck that ngspice stops on a step
   cut to nothing runs again at half its step.

Loop bench failed in CI on the supply step's CPU split
   The loop bench split the settling run's ngspice CPU at the supply step by reading ngspice's progress lines.
   Under signoff the simulator's start-up file sets norefvalue, which silences those lines, so the bench stopped with
   "progress never passed" at every corner, and the analog power and the loop rows had no figure (CI on commit
   09dbf58). The bench now prints that the split is not known when ngspice prints no progress, and judges nothing on
   it.

Settling rule met on the overshoot at ss
   In CI on commit feca4ee the settling run at ss met the settling rule at cycle 65, where the 32-cycle window over
   the first overshoot had the same mean as the window after it, while fb - ref still crept from -48.9 to -37.4 ps
   over cycles 64 to 96 on the fed ring's slow doublet tail. It read 42.4 ps of static phase error. The rule must now
   go on holding for 32 cycles, and the run keeps 64 spare cycles after the model's settling: the same corner then
   met the rule at cycle 237 with 23.7 ps (loop bench by hand).

Step window past the record's end
   The settling runs at ss and ff stopped with "the window lies outside the record" in CI on commit feca4ee,
   because the step's window ended at a stop time of 1.0907000000000002e-06 s and ngspice's last point printed as
   1.0907e-06 s. A window may now end up to 1 ps past the record's last point.

Fallback run at ff started off frequency
   In CI on commit 4bdad15 the transistor runs at ff held vbn at the reference diode's own DC value, 0.3411 V, which
   gave the feed 0.727 mA where the ring's settled point, with the dividers' kick on vbn, has 0.717 mA. vring rose,
   the ring ran at 2.0096 GHz from the start, and fb - ref in the late run drifted to -138 ps on the mirror, so
   lock_fallback read 0. The runs now hold vbn, and start the feed's nodes, at the DC vbn that gives the feed's
   mirror its mean under the kick (0.3396 V at ff): the feed gives 0.717 mA, the ring starts at 2.0018 GHz, and the
   late run stays within -27 to -39 ps on the mirror (loop bench by hand at ff).

Filter capacitors exchanged no longer broke lock
   The fault case that exchanges C1 and C2 had failed the model's lock from reset, because it left the loop with
   about -3 degrees of margin. On the fed ring it settles within 650 reference cycles at every corner's gains (model,
   by hand): the ring's held gain above vring's pole and settled gain below it form a lead network near 1 to 3 MHz,
   which gives the loop a zero of its own (9 degrees of margin with the capacitors exchanged). The circuit fault of the
   model bench is now the feed's gate capacitor tied to vss, which fails the 10 MHz supply spur row.

Feed noise deck refused for a singular matrix
   With the divider's new load the lock point's vring at tt moved from 0.4343 to 0.4339 V, and the jitter estimate's
   feed deck then met a singular matrix at the bench generator's diode on Newton's first attempt. gmin stepping
   found the same operating point, but the estimate refuses any deck that meets one, so the model bench stopped at tt
   and ff. The deck now starts the generator's gate near its operating point, and no held vring from 0.410 to 0.470 V
   meets one at tt (by hand).

Dividers
--------

CML divider stuck balanced at ss with passives at -20 %
   With 44-fin hold pairs the latch loop gain gm R was about 0.94, so the latches never regenerated and outp sat on
   outn. The hold pairs have 88 fins (gm/ID near 15) and the loads 680 Ohm instead of 560, for a loop gain near 1.6.

No operating point for the divider chain at ff, -40 C
   The self-biased ``cml2cmos`` sits at mid-rail at DC, and a TSPC stage clocked at mid-rail has no solution that
   ngspice finds. The divider bench powers the chain up from 0 V with a 1 ns ramp.

Tuning deck stopped at ss
   The slowest stimulus ring had not finished its periods before the run ended, and a failed measure voids the run.
   The tuning deck measures two periods in a 10 ns run, with capacitors chosen so that every ring finishes.

Negative node capacitance at the chain's operating point
   An AC probe at the operating point gave -41 fF at cml_div2's output and -0.9 fF at cml2cmos's, because the
   latches sit at their metastable balance and the self-biased inverter has gain. The edge estimate now takes a CML
   node as its tail over the measured differential slope and a CMOS node as 1 fF.

fb counted twice in the slow bands at ff
   The clock pairs of ``cml_div2`` took the ring's outputs directly. The ring swings from 0 to vring, so each clock
   crossing lay near 0.2 V, where both clock devices are nearly off. The tail collapsed at every crossing, and the
   held output fell from about 170 mV to 22 to 50 mV. In the slow bands ``cml2cmos`` took the dip for an edge. At ff,
   bands 21 to 31 gave fb at a quarter of the ring (band sweep by hand with the former divider, 2026-12-23), so the band
   search read every band it tried as fast and never found one. The divider bench had missed it, because it drove the
   chain from a buffered stimulus ring with sharp edges and a light load, and the model and the logic bench divided
   by 8 in every band. The clock pairs are now coupled through 50 fF and biased at 0.7 vdd, the model and chain
   benches run every band through the transistor chain, and the model and the logic bench take each band's count
   from that sweep. The starved tails had also given ``cml2cmos`` a slow LO, so it took 113, 27 and 238 ps of the ring
   edge to fb edge at tt, ss and ff (model bench in CI on commit 5c9504f); it now takes 25.3, 34.4 and 17.4 ps.

Held ring runs started with the divider's clock gates at their bias
   With the coupled clock gates at their operating point, the divider's tails stepped at the ring's first edges and
   kicked vbn, which the feed copies. Over the first nanosecond of a held run at ff the feed's mirror stood 0.23 mV
   off its running level, so the solved vring of band 0 at 0.53 V was high and its fed run settled 0.204 % away,
   over the oscillator bench's 0.2 % bound. The ring runs now start the gates where the running ring holds them.

Driver and its bias
-------------------

Comparator operating point failed at ff
   The offset-storage capacitors leave the preamplifier gates and the latch inputs floating while az is low. Benches
   and the loop hold az high while the comparator is idle, and the logic will do the same.

Comparator repeated its last decision
   With 5.6 mV at the latch input the decision did not change. The NAND hold latch loaded the two latch outputs
   differently depending on its state. Equal inverter buffers now drive a NOR hold latch.

Predriver tail not saturated at ss
   With 128-fin input pairs the tail had 93 mV against 137 mV needed. The pairs have 256 fins a side.

Output tail margin at ss
   A 640-fin output pair left the tail 30 mV of margin on average and -13 mV at its lowest. A 1024-fin pair gives
   60 mV on average and 7.6 mV at the lowest point.

Trim string switches too resistive
   128-fin shorting switches had about 40 Ohm each, 15 % of a unit step, which raised R(0) by 1.3 kOhm and shrank
   the trim span. They have 256 fins, and unit 0 is at the top so that the shorted units lie next to vss.

Bit inverters doubled the device count of the bias block
   The first cut inverted each of the 62 thermometer bits inside ``driver_bias``, which made it 238 transistors and
   most of the closed-loop run time. The polarity was changed so that a set bit shorts its unit and drives its
   switch directly (114 transistors).

A comparator offset moved a trim code
   With one preamplifier stage of gain 6 and an 8-fin latch pair, the latch offset reached the input at about
   1.25 mV sigma. Sample 8 at tt had its replica 0.5 mV above the gate at code 15, but the comparator read 0, so the
   trim took code 16 (+6.28 %). The comparator now has a second auto-zeroed stage (gain about 36 in all), a 32-fin
   latch input pair, 8-fin cross pairs and 400 fF input capacitors.

Timestep too small at the strobe edge
   Decision transients stopped at steps of 10 and 20 ps, and the comparator bench stopped at ff with 5 and 3.5 ps.
   The trim bench decides at 5 ps and reruns at 2 ps. The comparator bench runs ff at 2 ps.

A drift run at the wrong temperature
   ``.options temp`` did not override the header's ``.temp``, and the bench's check caught that the sweep ran at
   25 C. The bench now writes ``.temp`` and checks the temperature of every sweep.

A slow fault run
   With inverted replica switches each DC sweep took about 20 s instead of 0.8 s. The bench now checks code 0 of
   every sample first and stops on a failed trim.

The comparator bench's current search missed at ss
   Extrapolating from 25 to 26 uA to 19.9 uA missed the 1 mV target by 78 uV. The search now refits through the
   checked points, at most 3 times.

Resistive bias noisier than the mirror
   With iref50 and irb from PMOS sources of one bias generator, the resistive mode's additive phase noise at 1 kHz
   was 8.8 dB (tt), 6.5 dB (ss) and 10.5 dB (ff) above the fallback's. The resistive mode carries irb's relative
   noise to the tail multiplied by the tail's sensitivity (2.4 to 3.1), while the mirror passes iref50's once, and
   the 64-fin diode's own flicker is only 2.3 to 2.8 % of the fallback's noise. A 1024-fin PMOS source on the
   generator's gate with 6.9 kOhm of degeneration gave 4.05, 6.34 and 2.96 dB of gain. The generator's gate noise
   still made 90 to 94 % of the resistive noise, because the headroom above vtail holds I/gm plus the source drop
   to about 0.2 V, and its resistor-defined current put the trim at code 1 at ss and 28 at ff. The main and replica
   currents are now made inside driver_bias, each as the Vsg of a 64-fin PMOS over 8.6 kOhm held by a
   two-transistor loop, and the generator's current only biases that PMOS through a degenerated copy. The gain is
   10.35, 7.43 and 11.02 dB (driver bench in CI on commit 1899fe6, schematic).

Retrim moved the tail the wrong way with a quiet irb alone
   With the main current made inside the IP and irr still from the generator, the two currents drift apart with
   temperature, so a retrim without the exchange no longer keeps the stored difference. The drifted sample at tt went
   from code 11 to 10 and gave -5.90 % where the unchanged code gave -1.30 %. The replica current has a twin of the
   main current's reference, and the worst sample at tt is 4.01 %.

Comparator bench search out of reach
   Through the internal reference, irb moves the replica about 0.8 mV a uA instead of about 14, so at its fixed code
   16 the comparator bench could not bring the replica from 35 mV above the gate to 1 mV and stopped after three fits.
   The bench now takes the code whose replica lies nearest the gate at 25 uA (11 at tt), as the trim would, and
   needs 21 to 23 uA there.

Tail kick sums cancel
   The tail's kick response changes sign within 100 ps of the edge, so eight delays gave -1250 ps/V of vtail at ff
   against -29 ps/V from a steady nudge, and 2.5 and 10 fC tail kicks disagreed tenfold. Slow sensitivities now come
   from nudged transients, and the kicks (at most 1 fC) serve the period jitter.

Divider starts in either phase
   A nudged run's LO came out inverted, so its rising edge fell on the base's falling edge. The nudge slope pairs
   opposite edges when that happens.

Resistive mode noisier than the mirror on its own devices
   With every reference current silent, the Vsg-over-resistor references left the resistive mode 3.8 dB noisier
   than the fallback at tt. The 13.9 kOhm string's own 4kTR (14.4 nV/rtHz) was only 5.4 dB under the 64-fin diode's
   flicker (26.8 nV/rtHz), and the reference's flicker and set resistor were larger still, so the 7.4 to 11.0 dB of
   gain came from the bench generator's noise in the mirror. The string is now 550 Ohm with a current loop of its
   own (``doc/attempts/driver_pn_gain-1.rst``).

References out of headroom at slow and cold
   At ss, -40 C and 0.665 V the reference's output device had no Vsd left above the tail gate, the trim sweep
   compressed from 7.7 to 2.1 mV a code and an operating point failed. The new loop's output device sees only its
   own Vsd and a 75 Ohm source resistor above the string's top, and keeps 4kT/q up to code 24 there, where the trim
   lands near 13. With 150 Ohm it lost saturation above code 20.

Tap decoder gates stalled the operating point
   A NOR gate for each tap made a cold operating point of driver_bias take 13 s, as Newton failed and source
   stepping crept. Two series switches for each tap, gated by the bit and by the inverse of the bit below, need only
   an inverter a bit and converge in 1 to 3 s. A sweep still steps its sources in place instead of reloading the
   circuit.

Exchange switches inside two loops
   With both loops driving their strings and sensing their taps through the exchange switches, the operating point
   did not converge in ngspice's 100 iterations. The two loops match within a tenth of a code, so the exchange is
   gone and each loop keeps its own string.

Bias loop oscillated
   With 2 pF on the sensing pair's drain, the main string's top swung from 0.17 to 0.52 V after a supply ramp, and an
   AC loop break gave 14 degrees of phase margin at 150 MHz. 100 pF there gave 52 to 75 degrees at tt, ss and the hot
   crossing, but under 45 degrees cold (next note).

Bias loop margin at cold
   With a plain 100 pF dominant pole, the references bench gave 41.2 degrees at ff (code 16, 87 MHz) and 49.0 degrees
   at ss, -40 C, 0.665 V. At -40 C the sensing pair's gm in weak inversion raises the unity gain to 75 to 89 MHz, where
   the string's top and the amplifier's gate add their phase. 20 Ohm in series with each 100 pF puts a zero at 80 MHz,
   which gives 70.2 to 81.6 degrees and at least 15.4 dB of gain margin over the corners and crossings (references
   bench with ``signoff sim`` on commit 6c27114). 40 Ohm gave 75 degrees but only 10 dB of gain margin at ff.

Start current in the hot loops
   The start current flowed always and, hot, took 37 to 46 % of the amplifier's current at code 0. It held the loop
   gain to 35.6 dB and let a 10 % generator step move the tops by 417 ppm at ss. A watch device now switches the start
   off once the loop runs, which gives 40.8 dB and 0.6 ppm (same runs). A smaller start with a larger watch, for
   more margin on the watch's threshold, stopped the supply ramp at ff, code 20, on a vanishing step at the bench
   generator's gate once the predriver tail grew (CI on commit 0b284c4), and was taken back.

Comparator bench's search stopped after the tap change
   With the one-hot tap select, the comparator bench's iref50 search at tt, 125 C, 0.665 V missed its 50 uV target,
   because two sweeps at one code landed 0.1 mV apart, which ngspice's default reltol allows at 0.3 V. Its operating
   points now run at reltol = 1e-5, and the codes match the earlier design's.

Thermometer decode inside the bias block
   Each string selected its tap with two series switches, gated by one thermometer bit and the inverse of the next,
   and held 31 bit inverters, so the tap selection was 252 of driver_bias's 314 devices and every deck that holds the
   block paid for them. The logic now registers a one-hot select word at each thermometer word's edge, and one switch
   a tap remains (126 devices). The loop bench at tt fell from 20.4 to 15.2 CPU-minutes and the driver bench from 6.1
   to 2.2 (``signoff sim`` by hand on commits 9540852 and ee0eb83).

A wire load on a node that no device used
   Renaming the loop's nodes left two wire capacitors on names that nothing else used, which made every operating
   point singular. They were removed.

Modes compared at different currents
   The resistive mode ran at the trim's code and the mirror at 50 uA, so at ff the tails were 3.14 and 3.09 mA, and
   at ff with the new string 3.18 against 3.09 mA. The bench now compares both at 3.0 mA: the main code nearest it,
   and the generator's current scaled for the mirror alone.

A scaled generator moved the sensitivities
   Scaling the generator for the resistive run as well moved the divider's bias between the base run and the nudged
   runs, and gave -68.9 ps/V of input offset at ff against 4.0 ps/V from a clean pair of runs. Only the mirror's runs
   take the scale.

vtail would not move for a current
   The loop holds vtail within 1 to 30 Ohm, so 0.3 uA into vtail moved it 6 uV and 100 uA moved it 0.1 mV at ss. The
   vtail nudge is now 3 mV in series with the driver's tail gate.

Kicked run's LO the other way up at a crossing
   At ff, 125 C and 0.665 V the kicked run's divider started in the other phase, so its kicks fell half a period from
   their planned delays. The bench runs it again half a period later when that happens.

Vanishing time steps on the bench generator's gate
   In CI on commit 27a6d8a the driver's mirror run at ff and the references' supply ramp at tt at code 24 stopped on
   "Timestep too small", both on the bench generator's gate. The driver bench and the references bench now run such a
   transient again with other options and a smaller step, and by hand the mirror run at ff went through at 0.7 of its
   step.

Operating point at 0 V at slow and cold
   At ff and at ss, -40 C, 0.665 V, ngspice's operating point of driver_bias at codes 16 and 20 came out at 0 V or
   NaN, while the supply-ramp transients ended with both loops running. It was no solution of the circuit. Gmin and
   source stepping failed, and the transient operating point then stopped with the supply at its PWL start of 0 V and
   the generator's 25 uA unbalanced. With the supply up, the start devices carry 3.1 to 3.4 uA, and a sweep of the
   sensing node from 0 V to its operating value finds one operating point at every condition. The references bench
   now starts every operating point from the ramp's last sample of every node.

Gain with a silent generator bounded by the driver
   With the generator silent, the fallback's noise is the diode's flicker and the driver's own noise, and the
   resistive mode's is the driver's own noise alone, because the string adds under 5 nV/rtHz. The diode reaches the
   LO only through vtail's slope, the difference of the two tails' opposite slopes, while the 1280-fin, 20 nm
   predriver tail's own flicker took that tail's full slope, two to three times larger. A larger input pair and lower
   predriver loads each moved the noise onto another device (attempts 2 and 3), and the row stayed at 2.90 to 4.70
   dB. A 4352-fin, 80 nm predriver tail with a 512-fin input pair meets it at 6.97 to 12.41 dB (attempt 4, driver
   bench by hand on commit 21fc91c, schematic).

Driver bench's slow sensitivities
   The bench nudged the input pair and the output pair with a steady current into inn and pre_p, and took both tails'
   own noise through vtail's slope. A current into inn also moves the divider's latch and one into pre_p moves
   Npre_b's drain, so at ss the input's slope read 25 % low and the output pair's five times high, and the two tails'
   opposite slopes undercounted the predriver tail's own noise by 7.1 dB. Each nudge is now a voltage in series with
   the gate where the noise sits, each tail is nudged alone, and the resistors are read from the netlist. Hand decks
   gave the same slopes within 3 %. On the design of the first attempt the corrected bench gives 2.90 dB at ss and
   4.33 dB at tt, against 4.22 and 6.88 dB before.

Driver noise drawn between six offsets
   The driver bench listed each device's share of vtail's noise at six offsets from 1 kHz to 100 MHz, each in a .noise
   run with an operating point of its own, and drew every case of the generator between them. The resistive curve
   was therefore straight from 10 to 100 MHz, read 2.3 dB low at 30 MHz and hid the peak at 63 MHz, and nothing was
   known past 100 MHz. The bench now reads every device's share at every offset of one .noise sweep to 1 GHz, ten a
   decade, which cut the vtail noise runs at tt from about 21 to 5 CPU seconds (driver bench by hand on the work tree
   of 2026-12-22).

Closed loop
-----------

Loop runs stopped with Timestep too small after the PFD's enable
   The first enabled detector put cp_en on the upper device of the reset NAND and rstb on the lower, so the NAND's
   inner node charged and discharged on every reset. The settling run and both transistor runs at tt stopped at a
   5 ps step during a reset, and two runs at ff at 3 ps; only ss went through. With the inputs swapped, cp_en holds
   the inner node at vss, a 400 ns copy of the tt settling deck ran through at 5 ps, and the loop bench at tt, ss and
   ff ran at its first step.

Operating point of the whole IP did not converge
   The auto-zero capacitors and the TSPC dynamic nodes leave nodes without a DC path. The loop deck holds az high
   and started the PFD flops cleared, after which the operating point converges by source stepping. cp_en, low from
   the start, now holds the PFD flops in reset instead.

Timestep too small in the closed loop with a 5 ps step
   The netlist without junction geometry stopped at 7.32 ns with ideal reference currents, at 2.35 ns with 20 fF on
   iref50, irb and irr, at 15.4 ns with PMOS sources and at 1.36 ns with gate tunnelling off, each time down to a
   step of 1e-23 s. The node that ngspice named was only the first of its list to fail the convergence test. With
   ASEJ, ADEJ, PSEJ and PDEJ on every device the loop runs clean at 5 ps, which the loop bench uses.

Timestep too small above 5 ps
   At 10 ps the closed loop stops at 0.83 ns. With igcmod = 0 in a copy of the cards it runs 32 ns clean, and turning
   the term off one group at a time narrows the stop to the ring's 16 NMOS inverter and latch devices. At ff the
   start-up stopped at 24 ns with 5 ps and at 39 ns with 4 ps, so ff runs at 3 ps.

Start-up and closed-loop runs disagreed on the first fb edge
   The start-up run released the preset with the reference at another phase, so the pump moved the first fb edge
   by about 150 ps. The start-up run now holds the preset throughout, and the closed loop releases 1.5 ns before
   that edge. The two agree within 1.7 ps at every corner.

Settling rule missed before the mode switch
   At tt the transistor loop met the rule 16 cycles after the model, because of a slow drift of about 3 ps that the
   model lacks, and 12 spare cycles were too few. The run now holds 32 spare cycles.

No operating point for the whole loop at ff
   Gmin and source stepping failed at ff, -40 C, because cml2cmos sits at mid-rail at DC and clocks a TSPC stage
   there. The loop and divider-delay decks now power up from 0 V over 1 ns. After that ramp the TSPC divider toggles
   on its own for up to 10 ns and divides by 8 only from 13 to 15 ns, so the preset is held for 32 ns and the bench
   requires the last three fb periods of the hold to agree within 1 %.

Kvco run unsettled at ss
   Planned from the ring library's own estimate, the Kvco run at 0.409 V drifted 0.202 % against the 0.2 % check.
   Both Kvco runs are now planned from 0.8 of the band's measured frequency, which gives a longer window.

Phase margin of a loop whose zero lies above its crossover
   The model reported 357 degrees for the filter with C1 and C2 exchanged. It now reports -3 degrees.

Whole loop runs over 30 CPU-minutes
   With the settling rule the loop needs 117 to 220 cycles before its figures can be read, and the step is held to
   5 ps (3 ps at ff), so the whole run takes 44 (tt), 56 (ss) and 55 (ff) CPU-minutes. A deck that only swapped the
   ring and dividers for behavioural ones still drew 2 GHz waveforms and kept the driver, driver_bias's trim strings
   and the dividers' devices, and saved about 20 %. The loop bench now runs the specification's two runs at every
   corner: a settling run whose behavioural ring_divided keeps the ring's phase in cycles and gives fb alone, with
   only the loop's blocks on transistors (about 3 ms of CPU a time point against about 11 ms), and ten reference
   cycles on transistors alone started in lock. The whole run stays a hand run (``make loop-whole``).

Settling run stopped at a 20 ps step
   The settling run stopped with "Timestep too small" on generator_gate or iref50 at a 20 ps maximum step, right
   after a phase detector reset. In scratch copies of the deck, the kit's gate-tunnelling term (igcmod) was turned
   off for one group of devices at a time: the run went through when the phase detector's devices (tspc_dff and the
   kit gates) lost it and stopped whenever they kept it, whatever the reference diodes or the pump did; gear
   integration stopped alike. The kit's models are not changed. A 10 ps step ran through at ss only with fb's edge
   slowed to 70 ps, and that edge moved the static phase error from 20.8 to 24.4 ps. ring_divided now takes fb's
   edge from the bench's divider-chain run (12 to 23 ps), and the settling run takes 5 ps (3 ps at ff), rerunning at
   the next smaller step when a run stops.

Lock run spent half its CPU importing
   Inside the simulator, importing the loop model pulled in the control package (with matplotlib and scipy.signal)
   and took about 12 s of CPU against 2.2 s outside. The model now imports it inside the one function that uses it.

Transistor run lost 1 ns at the mode switch
   The first transistor run started in lock left driver_bias's 10 pF tail-gate node to charge from 0 V with R_main
   (140 ns). The analog power read 2.4 mW instead of about 5, and at the switch to the mirror the 60-times tails
   pulled vbn so hard that fb moved by 1.0 ns. The start-up and transistor runs now start that node at its operating
   point at the trim code, from a separate operating-point deck.

Model against a single run started near lock
   One transistor run with a 30 ps step gave 31 to 50 % of model error at ss, because a start that is not quite in
   equilibrium drifts: with the pump off, vctrl fell by 2 mV in 32 ns at tt, and the error settled toward 0 ps
   instead of the settling run's -20.7 ps. Two runs with fb 30 ps late and 30 ps early now share that drift, and half
   their difference is the step response (5.1 % at tt, 1.8 % at ss).

Whole-period pump pulse when instra_ctrl released the pump
   With the logic in the settling run, hold fell on the reference edge before an fb edge that came 300 ps early. The
   phase detector took that reference edge, so the pump's first up pulse lasted 3.7 ns and vctrl rose from 0.42 to
   0.64 V. The settling run then started fb 300 ps late, so that the first pulse was the intended one. instra_ctrl
   now releases hold and cp_en on the falling reference edge, half a period before the first counted edge, and an
   fb edge a period earlier has reset the detector by then. The detector is now also held in reset while cp_en is
   low, so a release that follows the band search at any fb phase starts clean.

No place for the logic in a run started in lock
   The transistor runs drove hold, cp_en and mode from timed sources, because instra_ctrl held the preset in reset
   and for 32 cycles after it, had no state with both the preset and the pump off, and switched its outputs just
   after the rising reference edge, inside the phase detector's pulse. The logic now registers its analog controls
   on the falling edge, keeps the preset off in reset and while disabled, and has a resume bit that enables the pump
   in the override band without the preset. The transistor runs start it disabled, keep the start-up run's
   reference through its register writes and enable it with resume half a period before the first counted edge.

Power read low with the logic at its reset code
   In the first transistor runs with the logic, the main string sat at its reset code 0 for the 19 ns before the
   trim code was written, and the tail gate's 10 pF node, which settles in about 140 ns, fell by about 19 mV. The
   analog power at tt read 4.55 mW against 4.86 mW with the code tied (old bias, by hand). The main code now resets
   to 16, mid-span, which gave 4.74 mW and also keeps the tail current from stepping by up to 30 % when the first
   trim moves the driver to the resistive mode. The trim codes of the new bias references (11, 25 and 4) lie further
   from 16, so the bench prints how far the node stands from its operating point, and the offset stays open
   (``signoff/pending``, ``transistor_run_tail_gate``).

Lock window past the end of the record
   The first transistor run with the logic stopped in its analysis, because the window over which lock must stay
   high ended at the run's stop time, which the record reaches only within rounding. The window now ends a quarter
   period before the stop.

Settling run with fb early left the model
   With the release moved to the falling edge, the settling run at tt was tried with fb 300 ps early, the side of the
   fast ring's own drift. The offset then adds to the step, so the run took the step through -456 ps and its
   settling left the pure phase step's model by 485 % (3.4 % with fb late), though it still met the rule at cycle
   200. The settling run keeps fb 300 ps late at every corner.

Settling run at ff stopped at 3 ps and stalled at 2 ps
   With the chain's shorter delay and band 17's lock point at ff, the settling run stopped with "Timestep too small"
   at 211.7 ns at its 3 ps step. The bench's rerun at 2 ps ran 29 CPU-minutes without ending and was stopped by hand;
   a scratch copy of that deck stalled at 27.7 ns, the reference edge of the logic's release cycle, with ngspice
   still iterating its Newton loop. A copy at 2.5 ps ran the whole 1.29 us through (by hand, work tree of
   2026-12-23), so the settling run at ff now starts at 2.5 ps.

CI over its CPU budget with the band sweep
   CI on a fresh clone of commit ff0f549 ended in SIGNOFF PASS but took 186 CPU-minutes, over the 180 that a 2-core
   machine allows. The band sweep in the model bench and in its fault's rerun, the chain bench at the crossings and
   the settling run's 2.5 ps at ff had added about 11. Most of the model bench's time was its supply response, whose
   10 MHz fit ran over three cycles. Refitted by hand over that run's own records, two cycles read within 1.8 % of
   three at every corner and vctrl, so the fit now takes two cycles of its slowest tone and no less than 60 ns,
   which would keep three cycles for a 50 MHz run alone, where two moved it by up to 6.6 %. The lock point's two
   tones now share one run as the window's ends do: by hand at tt and ss the shared run read within 0.3 % of the
   separate runs at 10 MHz and within 11 % at 50 MHz, about the 10 % by which two separate runs at tt differed.

Whole run left the model by 14 % at tt
   The whole transistor run from the preset differed from the model by 14.26 % at tt (by hand on commit 5c9504f) and
   10.49 % at ss (by hand on commit 426eadc), against 4.4 and 1.8 % in the two-run form. The run starts vring at the
   lock point's settled value while the preset holds vctrl, so at the release the ring was still moving toward its
   settled frequency at the preset with vring's time constant. At tt the start-up run read 1.9809 GHz against
   1.9883 GHz settled, and vring's 1.05 mV offset times its 10.6 GHz/V, decayed for 30 ns with its 79 ns time
   constant, gives 7.6 MHz. That drift closes 7.4 of the 19.1 MHz that the loop must make up, but the model left all of it to
   the pump and lagged the run by 43 ps at cycle 33. The run also settles to its static phase offset (-9.5 ps at
   tt, -20.0 ps at ss) and the model to 0, which was most of the error at ss. The model now starts the ring at the
   start-up run's frequency with vring's pull at the difference to the settled frequency, decaying with vring's
   time constant, and takes the step from the run's settled offset, as the two-run form's difference of two runs
   does. The same runs then give 3.11 % at tt and 4.42 % at ss. Neither gain explains the error alone: the preset's
   gains gave 6.6 % at tt and 2.7 % at ss, and the held gain throughout 15.6 and 8.2 %. At ff (by hand on commit
   426eadc, 2 ps step) the run did not meet the settling rule before its mode switch and stays 15.3 % off the model
   over its 260 cycles. There the ring speeds up by a further 10.9 MHz over about 140 ns, because vbn settles 1.3 mV
   above the value at which the run holds it until 25 ns and the feed follows, which neither the ring bench's settled
   point nor the model has, and which the product does not see because its vbn settles before reset is released.
   The ff run now holds the preset for 580 ns, so the ring is released settled, and gives 5.53 % (by hand on commit
   5783bf8).

Logic
-----

Band search ran to band 31 at ss
   With a ring table fitted to the oscillator bench's ss figures, band 16 ran at 0.92 GHz at the preset, under half
   of 2.0 GHz. Its first count read 29 of 64, which the dropped-edge rule takes for a divider failure, so the search
   went to slower bands, every count read lower and the loop never locked. A search that ends on a band whose own
   256-cycle count is still under half now runs once more and reads such counts as slow. The logic bench case
   ``slow_first_band`` (band 16 at 0.78 GHz) locks in 7.2 us.

Lock never rose after a disable under trim override
   A disable or restart cleared the trim's ready flag and its first-trim result even with the trim overridden, and
   an overridden trim never reruns. After a trim that failed into the mirror, with override and force mirror set, a
   disable and an enable left the status at 0x00 for 300 cycles in Icarus. A clear now keeps the code, trim done and
   trim fail while the trim is overridden, and lock rose 44 cycles after the enable.

Trim override did not stop a running trim
   The override was read only before the start-up trim began, and the registers leave reset two cycles after it
   does. With a replica that never flips, the running pass failed into the mirror and finished the first trim, so
   lock did not wait for the written code. An override now drops a pass in progress, and an unfinished start-up trim
   starts again when the override is cleared.

Plant rail charged C1
   Clipping vctrl at a rail by removing charge from the filter left the voltage across R in place, so C1 gained
   charge and the plant stuck at 0 V. The plant now pins vctrl at the rail and lets C1 follow it through R.

Co-simulation port wider than 32 bits stopped ngspice
   The shell first had one 75-bit output vector. ivlng passes one 32-bit word for each port, so a 40-bit port drove
   every output low and a 33-bit port hung ngspice. The outputs are now three vectors of 13, 31 and 31 bits, in an
   order that Icarus keeps.

Trim override left xchg high for a cycle
   The start-up trim starts on the first edge after reset, the same edge that takes the first register write. A trim
   override written at once still leaves xchg high for one cycle during the preset hold. The shell writes the
   control register first.

Logic missing from the settling run in a clone under a mixed-case folder
   CI in a clone under a folder made by mktemp stopped every loop run with "Unable to open input file": ngspice
   lower-cases the deck's strings, sim_args too, so the absolute path of the compiled shell named a folder that did
   not exist. The deck now names the shell by its file name in the run folder, where ngspice runs, and a path with
   capitals is refused.

Halved search count moved the neighbour comparison
   Counting every second fb edge over the 64-cycle decisions left a resolution of 3.1 %. In the logic bench case
   ``neighbour_choice`` a band 1.7 % fast counted exactly its target, read as not fast, and the search compared bands
   9 and 10 instead of 10 and 11. The decisions now count over 128 cycles, which restores the resolution of 64 whole
   fb edges and adds 1.28 us to each search pass.

Trim decision taken after a stopped reference
   The first version dropped a trim pass on the reference-lost pulse, which reaches the trim on the third refclk edge
   after the return. A decision strobed on the first edge and read on the second was still used, with a comparator
   that had held its auto-zeroed offset through the outage. The trim now drops its pass while the synchronised stop
   is high and reads comp three cycles after the strobe (logic case ``reference_stopped_in_trim``).

Logic plant on the ring as it ran from vdd
   The logic bench's ring tables and loop values were made from an oscillator run of the ring on vdd with the
   earlier filter (7.1 kOhm, 13.4 pF, 0.37 pF) and were not remade when the ring moved onto its feed, so the plant's
   bands ran up to 2.2 GHz too fast at ff and carried no vring pole. The tables are now made by
   ``scripts/ring_tables.py`` from the oscillator bench's log and the loop bench's block parameters at each corner.
   Each names the hashes of the ring's netlists, and a test fails when either netlist no longer matches. On the new
   tables three cases failed before they were mended. ``lock_off_frequency`` and ``resume_from_stored_band`` held
   the ring off frequency with a flat table, but vring's pole still let the pump pull the ring back, so a ring held
   off now loses that pull too. ``divider_drops_edges`` put its divider limit at 2.3 GHz, above band 16's 2.08 GHz
   at ff, so no edge was dropped. Its limit now lies three quarters of the way from 2.0 GHz to band 16.

Runt on refclk left a lasting count error
   A 100 ps runt on refclk while locked adds a clock edge, so the window that holds it spans one reference period
   less and counts one fb edge less. Lock stayed high, but the sum since lock kept the -1, and three runts at any
   distance dropped lock and reran the search. A counter of fb's falling edges now runs beside the rise counter,
   and a runt filter gives the lost count back where a period without an fb fall lies beside a sample without an fb
   rise, and sets a sticky status bit. A slip misses its rise at least two samples from its fall and stays counted.
   With fb on refclk's edge at the logic, the runt's pump pulse pulls fb's rise across the sampling edge and the
   rise goes missing 25 cycles later, so such a runt is still counted as a slip. The logic bench case
   ``runt_while_locked`` stays a listed miss for it, and ``runt_fb_late`` (fb 300 ps late) holds lock through three
   runts. The first filter gave the count back to the rise count, whose dither of one at the sampling edge could
   still leave a runt's window two counts short and clear lock at once. The lock windows now count fb's falls, which
   lie half a period from refclk's edges in lock, and the filter gives the count back to the period without a fall.

Two cases failed on the tables with the chain's counts
   The ring tables made with the mended divider and the band sweep moved two logic cases past their bounds (logic
   bench by hand, work tree of 2026-12-23). At ff the search now chooses band 17, which runs 2.019 GHz at the
   preset, and ``divider_drops_edges`` puts its limit at 2.051 GHz; the pump's first proportional kick carries the
   ring over it, and the dropped edges hold vctrl at the rail, so the IP never locks. At tt
   ``first_count_after_hold`` read 110 counts against 107.65 at the settled preset, where the former table gave 108.07
   and the same 110, because the ring still runs fast while vring settles after vctrl rises from 0 V. Neither case
   was changed; both are listed misses of the bench.

Logic flow
----------

Synchroniser bound reached the flops' reset pins
   ``all_registers -data_pins`` also returns the reset and set pins of the kit's flops, so the first SDC bounded the
   synchronisers' reset pins with the data and their recovery checks failed. The SDC now leaves out every pin that
   ``all_registers -async_pins`` returns.

Reset of the fb domain timed as a recovery path
   Releasing the fb domain's reset synchroniser from the refclk domain's made a clk-to-fb crossing into reset pins,
   timed as recovery at -261 ps after clock tree synthesis and -365 ps routed. The SDC bounds the reset
   synchronisers' reset pins to one fb period, data path only, as it does the first stages.

Repair iterations not bounded by the documented variable
   ``MAX_REPAIR_TIMING_ITER`` is documented but no flow script on this machine reads it. ``TNS_END_PERCENT`` and
   ``SKIP_LAST_GASP`` bound setup repair, so that a wrong clock can't make the flow run away.

Synthesis gate stopped a clean netlist
   The flow bench first stopped after synthesis on a miss of a quarter of the clk period. Before buffering, the
   reset's fanout misses setup by 1.2 ns of the 4 ns period at the slow corner, so the clean flow stopped too. The
   bench now stops only on a miss of a whole period.

Logic power read as a wrong unit
   The first CI run with the flow failed power_logic: sign-off takes a figure far under its limit for one printed
   without its unit prefix, and read the 0.45 mW against 20 mW so, which also left the total power goal without a
   figure. The flow bench's power is now taken as printed (``as_printed``).

Attempts at rows
----------------

Each attempt at a row has its own record in ``doc/attempts/``. Every best figure is the
silent generator's gain, the least of the generator's cases, from the driver bench with its corrected nudges.

=================================== =========================================================== ====================
Record                              Attempt                                                     Best figure
=================================== =========================================================== ====================
``driver_pn_gain-1.rst``            550 Ohm strings, each held by a current loop of its own     2.90 dB at ss on the
                                                                                                corrected bench, the
                                                                                                least (4.22 dB
                                                                                                before)
``driver_pn_gain-2.rst``            predriver input pair at 512 fins                            0.92 dB at ff, the
                                                                                                least
``driver_pn_gain-3.rst``            predriver loads at 200 Ohm, so the output tail stays        1.48 dB at ff, 125 C,
                                    saturated                                                   0.665 V, the least
``driver_pn_gain-4.rst``            predriver tail at 4352 fins, l = 80 nm, and the input pair  6.97 dB at ss, the
                                    at 512 fins                                                 least, met at every
                                                                                                condition
=================================== =========================================================== ====================

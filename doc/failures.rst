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
   The pulse is 48.5 ps at tt, 65.9 ps at ss and 36.9 ps at ff. Kit gate delay changes by a factor of 1.79 from ss
   to ff, while the target allows 1.5, so no length of kit-cell delay chain meets it. Five inverters centre it at
   tt. A delay starved from vbn would track the pump instead. The pulse is a target of the plan, not a limit of the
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

Bank switches hid part of the bank
   With 2 fins a unit the switch resistance isolated part of each bank capacitor, so band 16 ran about 6 % fast.
   The switches have 4 fins a unit.

Unknown model type when two runs shared a folder
   Two ngspice runs that wrote one start-up file in the same folder gave "Unknown model type bsimcmg_va". Every run
   has a folder of its own.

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

Closed loop
-----------

Operating point of the whole IP did not converge
   The auto-zero capacitors and the TSPC dynamic nodes leave nodes without a DC path. The loop deck holds az high
   and starts the PFD flops cleared, after which the operating point converges by source stepping.

Timestep too small in the closed loop with a 5 ps step
   With a 5 ps maximum step the closed-loop run stopped between 1 and 30 ns with "Timestep too small", naming the
   reference-current node or refclk. Tighter tolerances, gear integration, a shunt resistance and filtering the
   divider's bias did not cure it, while a 2 ps maximum step ran clean. The loop and comparator benches use 2 ps,
   which doubles the run time.

Start-up and closed-loop runs disagree on the first fb edge
   The loop bench places the reference edge 300 ps from the first fb edge after release, as the start-up run found
   it. The closed-loop run, whose longer stop time changes the step sequence, put that fb edge about 150 ps
   elsewhere, so the loop started 146 ps from lock instead of 300 ps. The ring's start from its initial condition
   is sensitive to the step sequence. The model comparison takes the measured first error, so the figures stand.
   Running the start-up with the closed loop's own stop time and a stop breakpoint would make the two agree.

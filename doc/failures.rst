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

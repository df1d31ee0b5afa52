INSTRA datasheet
================

INSTRA is a 1.0 GHz LO clock for ASAP7 at 0.7 V. It multiplies the chip's 250 MHz reference by 8 in a
charge-pump PLL with a 2.0 GHz ring oscillator, divides by 2 in CML and drives the LO into 1 pF per side. The
driver's 3.0 mA tail is biased by a trimmed IR drop, with a 1:60 mirror of the 50 uA reference as the fallback. The
logic, ``instra_ctrl``, brings the IP from reset to lock by itself: band search, trim and lock detection.

Every analog figure here is from the schematic, simulated in ngspice 45 with the kit's BSIM-CMG models, ideal
resistors and capacitors scaled with the corner, 0.15 fF of estimated wire load on every local net and the junction
geometry of every device. No layout exists. Lock time and area come from the model. The bench that made each figure
is named beside it, and the run is given at the head of each table.

Operating conditions
--------------------

========================= ===================================================
Supply                    0.665 to 0.735 V (0.70 V typical)
Temperature               -40 to 125 C
Reference                 250 MHz, driven through 100 Ohm with 20 ps edges
Reference currents        iref50 50 uA, irb 25 uA, irr 25 uA, into the IP
LO load                   1 pF per side
========================= ===================================================

Corners: tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C plus 20 %), ff (0.735 V, -40 C, R and C minus 20 %).

Junction capacitance
--------------------

The kit's cards leave the junction parameters at the BSIM-CMG defaults (0.5 fF/um2 of area, 0.5 fF/um of
perimeter, 1 V built-in). Every device of the IP gives its junction area and perimeter from the layout rules: 27 nm
(fin pitch) by 34 nm (gate pitch less gate length) for each fin, and 27 nm of perimeter for each fin plus 68 nm for
the two ends. Over tt, ss and ff, with the drain at 0 and at vdd, each further fin of a device carries 22.3 to
26.0 aF on its drain, against 10.6 to 12.0 aF of overlap alone, so the junction adds 11.6 to 14.0 aF a fin
(``sizing/junction.py``, schematic).

Ports
-----

``circuits/instra_core.sp`` is the IP without its logic, and ``rtl/instra_ctrl.sv`` is the logic. Their ports, the
signals between them and the register map are in ``doc/architecture.rst``.

Block figures
-------------

From the ``signoff run`` of CI on commit e04b1d6, schematic.

=============================== ================ ============ ============ ============ ===============
Figure                          Limit            tt           ss           ff           Bench
=============================== ================ ============ ============ ============ ===============
Lowest band frequency           <= 1.8 GHz       0.943 GHz    0.561 GHz    1.616 GHz    vco
Highest band frequency          >= 2.2 GHz       4.385 GHz    2.919 GHz    6.314 GHz    vco
Least band overlap              >= 30 % of step  93.7 %       43.8 %       171.4 %      vco
Band nearest 2.0 GHz, 0.6 vdd                    11           4            26           vco
Kvco there                                       1.702 GHz/V  1.444 GHz/V  1.793 GHz/V  vco
Pump current at 0.6 vdd         50 uA            50.13 uA     49.53 uA     50.63 uA     cp
Pump up against down            <= 5 %           0.03 %       0.75 %       0.02 %       cp
Dummy node against vctrl        <= 5 mV          2.2 mV       3.7 mV       2.0 mV       cp
PFD reset pulse                 40 to 60 ps      51.5 ps      70.4 ps      39.0 ps      cp
Divider chain at 3.5 GHz        divides by 8     yes          yes          yes          divider
Driver swing, fundamental       >= 400 mVppd     554.1 mV     622.7 mV     461.7 mV     driver
Trim code found                 0 to 31          16           6            28           driver
Driver tail margin at ss                                      66.5 mV                   driver
=============================== ================ ============ ============ ============ ===============

The PFD reset pulse misses the plan's 40 to 60 ps at ss and ff, because the kit cells in its delay change by about
1.8 times between the two. It is a design target, not a limit of the specification. The trim code at ff lands at 28
of 31, so only three codes of span remain there.

Loop parameters and lock time
-----------------------------

From the model bench (``benches/loop.py --model-only``) in the ``signoff run`` of CI on commit e04b1d6. Every
parameter is measured by that bench at its corner, and lock time and area come from the model.

=============================== ================ ============ ============ ============
Figure                          Limit            tt           ss           ff
=============================== ================ ============ ============ ============
Band chosen from reset                           11           4            26
Kvco at the lock point                           1.702 GHz/V  1.349 GHz/V  1.793 GHz/V
Pump up, down                                    50.09 uA     49.72 uA     50.63 uA
Ring edge to fb edge                             66.1 ps      90.5 ps      50.0 ps
Loop bandwidth (model)                           11.63 MHz    10.80 MHz    10.24 MHz
Phase margin (model)                             62.9 deg     62.1 deg     62.3 deg
Lock from reset (model)         <= 15 us         4.68 us      7.18 us      4.68 us
Area (estimate)                 reported         13,650 um2
=============================== ================ ============ ============ ============

Lock from reset runs the RTL of ``instra_ctrl`` in Icarus around the sampled loop, from reset release to the rising
edge of lock, and counts only if lock then stays high and the loop's phase error stays within 50 ps for 512 cycles.
At ss the band search needs its second pass, because band 16 runs under half of 2.0 GHz there, which adds 2.5 us.
The area is an estimate from the fins and capacitors of the schematic, not from a layout (``model/area.py``).

Closed loop
-----------

The whole IP on transistors from preset codes, with a 300 ps phase step at release, the driver on resistive bias at
the trim code of its corner until lock, then moved to its mirror. Figures are read over the 32 cycles after the
settling rule held (``doc/architecture.rst``). tt is from the loop bench in the ``signoff run`` of CI on commit e04b1d6,
and ss and ff from whole runs by hand of the same bench (``--whole``) on the same circuits.

=============================== ================ ============ ============ ============
Figure                          Limit            tt           ss           ff
=============================== ================ ============ ============ ============
Locked, resistive bias          1                1            1            1
Locked, fallback mirror         1                1            1            1
Static phase error, settled     <= 25 ps         10.7 ps      20.8 ps      8.2 ps
Reference spur at the LO        <= -35 dBc       -84.5 dBc    -66.0 dBc    -87.0 dBc
Model against transistors       <= 20 %          3.8 %        15.2 %       10.3 %
vctrl at lock                   0.34 to 0.53 V   0.410 V      0.453 V      0.442 V
Settling rule held at cycle                      150          220          117
Analog power, locked            <= 20 mW         5.11 mW      4.27 mW      6.41 mW
=============================== ================ ============ ============ ============

The analog power includes the three reference currents. The logic's power is not yet known. The static phase error
at ss is 20.8 ps against 25 ps, the least margin of the loop rows.

Not yet characterised
---------------------

Integrated jitter, the driver's additive phase noise and period jitter, the tail error over the mismatch run and the
logic's routed power and timing are not characterised yet. Random jitter and phase noise will be estimates from
``.noise`` and impulse-sensitivity runs, labelled as such.

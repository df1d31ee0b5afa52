INSTRA datasheet
================

INSTRA is a 1.0 GHz LO clock for ASAP7 at 0.7 V. It multiplies the chip's 250 MHz reference by 8 in a
charge-pump PLL with a 2.0 GHz ring oscillator, divides by 2 in CML and drives the LO into 1 pF per side. The
driver's 3.0 mA tail is biased by a trimmed IR drop, with a 1:60 mirror of the 50 uA reference as the fallback.

Every figure here is from the schematic, simulated in ngspice 45 with the kit's BSIM-CMG models, ideal resistors
and capacitors scaled with the corner and 0.15 fF of estimated wire load on every local net. No layout exists.
The bench that made each figure is named beside it, and every figure comes from the ``signoff run`` of CI on
commit 3eaa585 unless the text says otherwise. The logic (``instra_ctrl``) is not built yet, so the benches
drive its outputs themselves.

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

Ports of the core
-----------------

``circuits/instra_core.sp`` is the IP without its logic.

===================== ========= ===========================================================================
Port                  Direction Function
===================== ========= ===========================================================================
refclk                in        250 MHz reference
fb                    out       250 MHz feedback clock to the logic
lo_p, lo_n            out       1.0 GHz CML LO
vctrl                 inout     oscillator control, for observation only
band0 to band4        in        oscillator band, a set bit adds capacitance (slower)
hold, holdb           in        hold vctrl at 0.6 vdd during the band search
cp_en                 in        charge pump enable
main_t<30:0>          in        main resistor string, a set bit shorts its unit step
rep_t<30:0>           in        replica resistor string, a set bit shorts its unit step
mode                  in        1 resistive bias, 0 mirror
strobe, az            in        trim comparator clock and auto-zero phase
xchg                  in        exchange irb and irr during a trim
comp                  out       trim decision, 1 when the replica is above the diode's gate
iref50, irb, irr      in        reference currents
vdd, vss              supply
===================== ========= ===========================================================================

Performance
-----------

=============================== ================ ============ ============ ============ ===============
Figure                          Limit            tt           ss           ff           Bench
=============================== ================ ============ ============ ============ ===============
Lowest band frequency           <= 1.8 GHz       0.950 GHz    0.564 GHz    1.632 GHz    vco
Highest band frequency          >= 2.2 GHz       3.829 GHz    2.462 GHz    5.747 GHz    vco
Least band overlap              >= 30 % of step  117.6 %      64.7 %       198.9 %      vco
Band nearest 2.0 GHz at 0.42 V                   10           2            25           vco
Kvco at 2.0 GHz, 0.6 vdd                         1.676 GHz/V  not run      not run      loop
Pump current at 0.6 vdd         50 uA            50.13 uA     49.53 uA     50.63 uA     cp
Pump up against down            <= 5 %           0.03 %       0.75 %       0.02 %       cp
Dummy node against vctrl        <= 5 mV          2.2 mV       3.7 mV       2.0 mV       cp
PFD reset pulse                 40 to 60 ps      48.5 ps      65.9 ps      36.9 ps      cp
Divider chain at 3.55 GHz       divides by 8     yes          yes          yes          divider
Driver swing, fundamental       >= 400 mVppd     555.2 mV     624.7 mV     462.3 mV     driver
Driver tail, resistive          3.0 mA           3.040 mA     2.996 mA     3.040 mA     driver
Driver tail, mirror             3.0 mA           3.031 mA     3.007 mA     3.061 mA     driver
Trim code found                 0 to 31          16           6            28           driver
=============================== ================ ============ ============ ============ ===============

The PFD reset pulse misses its 40 to 60 ps target at ss and ff, because the kit cells in its delay change by 1.79
times between the two while the target allows 1.5. It is a target of the plan, not a limit of the specification.
The trim code at ff lands at 28 of 31, so only three codes of span remain there.

Closed loop at tt
-----------------

From the loop bench in the ``signoff run`` of CI on commit 3eaa585, schematic, with the driver on resistive bias at
trim code 16 until the mode switch.

=============================== ================ ============
Figure                          Limit            tt
=============================== ================ ============
Locked, resistive bias          1                1
Locked, fallback mirror         1                1
Static phase error              <= 25 ps         19.8 ps
Reference spur at the LO        <= -35 dBc       -60.6 dBc
Model against transistors       <= 20 %          4.1 %
Analog power, locked            <= 20 mW         5.19 mW
Bandwidth, model                                 11.5 MHz
Phase margin, model                              63.0 deg
=============================== ================ ============

The analog power includes the three reference currents. The logic's power is not yet known.

Not yet characterised
---------------------

Integrated jitter, the driver's additive phase noise and period jitter, the tail error over the mismatch run, lock
time from reset, the logic's power and area are not characterised yet. Random jitter and phase noise will be
estimates from ``.noise`` and impulse-sensitivity runs, labelled as such.

INSTRA datasheet
================

INSTRA is a 1.0 GHz LO clock for ASAP7 at 0.7 V. It multiplies the chip's 250 MHz reference by 8 in a
charge-pump PLL with a 2.0 GHz ring oscillator, divides by 2 in CML and drives the LO into 1 pF per side. The
driver's 3.0 mA tail is biased by a trimmed IR drop across a 550 Ohm string held by its own current loop, with a 1:60
mirror of the 50 uA reference as the fallback. The logic, ``instra_ctrl``, brings the IP from reset to lock by
itself: band search, trim and lock detection.

Every analog figure here is from the schematic, simulated in ngspice 45 with the kit's BSIM-CMG models, ideal
resistors and capacitors scaled with the corner, 0.15 fF of estimated wire load on every local net and the junction
geometry of every device. No layout exists. Lock time and area come from the model. The bench that made each figure
is named beside it, and the run is given at the head of each table.

Operating conditions
--------------------

========================= ==========================================================================
Supply vdd                0.665 to 0.735 V (0.70 V typical): dividers, driver, bias, phase detector
Supply vdda               0.665 to 0.735 V: the ring's feed, the pump, its buffer and the loop filter;
                          it may be vdd or a quieter supply of the same range (the benches tie it to vdd)
Supply ripple             1 mV peak on vdd and vdda together, at 10 and 50 MHz (rows of the model bench)
Temperature               -40 to 125 C
Reference                 250 MHz, driven through 100 Ohm with 20 ps edges
Reference currents        iref50 50 uA (mirror, vbn), irb and irr 25 uA (start the bias loops), into the IP
LO load                   1 pF per side
========================= ==========================================================================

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

``circuits/instra_core.sp`` is the IP without its logic, and ``rtl/instra_ctrl.sv`` is the logic. Their ports and
the signals between them are in ``doc/architecture.rst``.

The trim codes reach the bias block as one tap select word for each string. Both words change on the falling edge of
refclk, and exactly one bit of each is set at all times. Reset selects code 16, mid-span, in the main word and code 0
in the replica's.

============== ========= ========== ==============================================
Port           Direction Reset      Function
============== ========= ========== ==============================================
main_s[31:0]   out       0x00010000 main string's tap, bit k alone set at code k
rep_s[31:0]    out       0x00000001 replica string's tap, same form
============== ========= ========== ==============================================

Registers
---------

The registers are written through reg_we, reg_addr and reg_wdata on a rising refclk edge and read combinationally on
reg_rdata. They leave reset two cycles after ``rst_n`` rises, and a write in those cycles is lost.

======= ==================== ====== ======= =====================================================================
Address Register             Access Reset   Content
======= ==================== ====== ======= =====================================================================
0x0     control              rw     0x01    [0] enable, [1] force mirror, [2] band override, [3] trim override,
                                            [4] restart (write 1, reads 0), [5] resume (with band override, an
                                            enable or a restart starts the pump without the preset and the search;
                                            an enable is a write of 1 after a disable)
0x1     band                 rw     16      write: the override band; read: the band driven now
0x2     trim code            rw     16      write: the main code, which finishes the first trim; read: main code
0x3     status               r, w1c 0x40    [0] lock, [1] trim done, [2] trim fail, [3] mode, [4] loss of lock
                                            (sticky, write 1 to clear), [5] reference lost (sticky, write 1 to
                                            clear), [6] search running, [7] search failed. [0] is the lock output,
                                            which a stopped refclk clears
0x4     temperature          r      0       accepted temperature code
0x5     last count           r      0       last finished fb count, saturated at 255 (search counts are even)
0x6     window length        rw     32      4 to 255 (a smaller value is written as 4)
0x7     window count         rw     8       1 to 255 (0 is written as 1)
0x8     exchange difference  r      0       signed code difference of the two start-up passes
0x9     activity             r, w1c 0       [0] retrim running, [1] refclk runt or one swallowed fb period (sticky, write 1 to clear)
0xA-0xF                      r      0       read 0, writes are ignored
======= ==================== ====== ======= =====================================================================

Search failed (status bit 7) is set while the band search has failed and not yet found a band again. Reference lost
(bit 5) is set when refclk returns after a stop of 32 fb cycles or more (24 may already count, depending on the phase
of the watchdog's toggle), and loss of lock (bit 4) is set with it if the loop was locked.

Start-up and recovery
---------------------

The chip releases ``rst_n`` no sooner than 2 us after vdd, vdda and iref50 are within their ranges. The ring's
feed has no loop of its own and starts with vbn: vring is within 1 % of its settled value 1,372 ns after a 1 ns
supply ramp at tt, 1,876 ns at ss and 921 ns at ff, with the ring at full swing (references bench by hand,
schematic; row ``ring_supply_start``, at most 2,000 ns). After reset the IP starts by itself, since the enable bit
resets to 1. The search and the trim run side by side, and
lock rises once the lock windows agree and the first trim has finished.

============================================================= ============ ============
Phase                                                         Cycles       us
============================================================= ============ ============
reset synchroniser, idle and the output register's half cycle 3.5          0.01
preset hold at band 16                                        31.5         0.13
five decisions, 8 settling and 128 counting cycles each       672          2.69
chosen band and neighbour, 8 settling and 256 counting each   528          2.11
second search pass, only for a ring under half its target     944 to 1208  3.78 to 4.83
lock detection, 8 windows of 32 cycles                        256          1.02
start-up trim, 22 cycles a code, two passes (in parallel)     at most 1408 5.63
============================================================= ============ ============

The logic recovers from these failures by itself, and each leaves a status bit for software.

.. list-table::
   :header-rows: 1
   :widths: 22 52 26

   * - Failure
     - What the logic does
     - Status
   * - No band reaches 2.0 GHz, or fb dead at start-up
     - The search ends with the preset on and the pump off, and runs again every 4096 cycles (16.4 us) and at
       the next enable or restart.
     - search failed, with search running 0 while it waits
   * - fb stops while locked
     - Lock falls at the end of the window (at most 37 cycles), then the search runs and fails as above.
     - loss of lock, then search failed
   * - refclk stops
     - Lock falls within 32 fb cycles of the last reference edge. When refclk returns, the search runs again, a
       trim pass in progress starts again, and lock returns only by the window rule.
     - reference lost, loss of lock
   * - Runt on refclk while locked
     - A runt adds a clock edge, which shortens a lock window by one reference period. The logic finds a
       reference period without an fb fall beside a sample without an fb rise, gives the lost count back to its
       window and keeps lock. This holds while fb's rises stay on one side of the logic's sampling edge. The
       runt's pump pulse pulls fb up to 183 ps early at tt, so where fb reaches the logic less than that after
       refclk, the runt is counted as a slip and three such runts drop lock. A runt more than 1.5 ns before the
       next reference edge makes the loop slip forward one cycle, which counts as a slip. The filter covers a
       runt that the logic clocks cleanly. A runt splits a period so that one part is 2 ns or less, and a register
       whose path is longer than that part can take a wrong value, which the RTL cases do not show.
     - refclk runt (if found)
   * - Frequency error while locked
     - An error of two counts in a window (6.3 % with 32 cycles) drops lock at the end of that window. A
       smaller error e, in counts a cycle, drops it through the sum since lock within 3 / e cycles, one
       window and 8 cycles of count latency (340 cycles at 1 %).
     - loss of lock
   * - Cycle slips while locked
     - Every slip stays in the sum since lock. Lock falls when the count error reaches three, at the third or
       fourth slip, because the rise count is ambiguous by one.
     - loss of lock
   * - Divider passes every second edge while locked
     - Lock falls and the search runs again. At tt and ss no band reaches twice the frequency, the search fails
       and retries every 4096 cycles. At ff the search ends on band 0, and lock returns with the ring at
       3.85 GHz, over the dividers' 3.5 GHz rating and with the LO at twice its frequency. You can find this
       fault by counting the LO against refclk in your own logic, or by reading a band (register 0x1) far
       from the band nearest 2.0 GHz that Block figures give for the corner (band 0 against 18 at ff).
     - tt, ss: loss of lock, then search failed; ff: loss of lock only
   * - No lock after the pump's release
     - After N + 16 windows (768 cycles with the windows of reset) the band is given up and the preset and
       search run again. After a resume, the override band is dropped until the next enable. A second timeout
       fails the search as above.
     - search running, then search failed after a second timeout
   * - Trim fails
     - The driver stays on its mirror.
     - trim fail

With band override set and no resume, a band that never locks is preset and tried again after the first timeout,
and the second fails the search as above.

The runt, frequency error, slip and divider figures are from the logic bench cases ``runt_fb_late``,
``runt_while_locked``, ``frequency_error_sum``, ``slips_while_locked`` and ``divider_half_rate`` (RTL in Icarus around
the plant model, work tree of 2026-12-22). ``runt_while_locked``, ``divider_half_rate``, ``divider_drops_edges`` and
``first_count_after_hold`` are listed misses of that bench.

Block figures
-------------

From the ``signoff run`` of CI on a fresh clone of commit 971d80a, schematic; the cp bench's figures, whose blocks did
not change, are from CI on commit 5c9504f, which CI on commit 5783bf8 repeated figure for figure. The ring's figures
are those of the fed ring settled on vring.

=============================== ================ ============ ============ ============ ===============
Figure                          Limit            tt           ss           ff           Bench
=============================== ================ ============ ============ ============ ===============
Lowest band frequency           <= 1.8 GHz       1.117 GHz    0.888 GHz    1.413 GHz    vco
Highest band frequency          >= 2.2 GHz       3.292 GHz    2.901 GHz    3.630 GHz    vco
Least band overlap              >= 30 % of step  88.0 %       51.9 %       135.4 %      vco
Band nearest 2.0 GHz, 0.6 vdd                    11           6            17           vco
Kvco there, vring held                           1.880 GHz/V  1.804 GHz/V  1.699 GHz/V  vco
Kvco there, vring settled                        0.989 GHz/V  1.056 GHz/V  0.788 GHz/V  vco
Pump current at 0.6 vdd         50 uA            50.13 uA     49.53 uA     50.63 uA     cp
Pump up against down            <= 5 %           0.03 %       0.75 %       0.02 %       cp
Dummy node against vctrl        <= 5 mV          2.2 mV       3.7 mV       2.0 mV       cp
PFD reset pulse                 40 to 60 ps      53.4 ps      73.1 ps      40.4 ps      cp
Divider chain at 3.5 GHz        divides by 8     yes          yes          yes          divider
Driver swing, fundamental       >= 400 mVppd     528.9 mV     613.6 mV     447.8 mV     driver
Driver tail, resistive, mirror  3.0 mA, equal    2.91, 2.93   2.96, 2.97   2.96, 2.97   driver
Trim code found                 0 to 31          16           23           11           driver
Driver tail margin, mean                         180.8 mV     68.0 mV      264.3 mV     driver
Tail error after trim, worst    <= 8 %           3.7 %        3.5 %        6.0 %        trim
Comparator wrong decisions      0 of 8           0            0            0            comparator
=============================== ================ ============ ============ ============ ===============

The PFD reset pulse misses the plan's 40 to 60 ps at ss, because the kit cells in its delay change by about 1.8
times between ss and ff. It is a design target, not a limit of the specification. The tail error after trim is the
worst of 20 mismatch samples at each corner (threshold shifts of 15 mV over the square root of the fin count on every
device of driver_bias and cml_driver), and two samples trimmed at one end of the temperature range and retrimmed at
the other.

Divider chain
-------------

The band sweep steps the ring on its feed through all 32 bands at the preset of 0.6 vdd in one transient, with
``cml_div2``, ``cml2cmos``, ``tspc_div4``, the driver with 1 pF per side and fb's loads as in the core. A band counts
right when every ``cml2cmos`` period read in it holds two ring edges and every fb half period two ``cml2cmos``
edges. The held level is the least differential output of ``cml_div2`` over the middle half of each of its half
periods, in the band where it is least. The figures at tt, ss and ff are the model bench's and those at the
crossings the chain bench's, with ``signoff sim`` on the work tree of 2026-12-23 (schematic).

=============================== ======= ========= ========= ========= ================== ==================
Figure                          Limit   tt        ss        ff        ss, -40 C, 0.665 V ff, 125 C, 0.665 V
=============================== ======= ========= ========= ========= ================== ==================
Bands that miss fb = ring / 8   0       0         0         0         0                  0
Least held level of the LO              177.1 mV  146.2 mV  156.4 mV  109.9 mV           108.1 mV
Band of the least held level            31        31        31        0                  31
=============================== ======= ========= ========= ========= ================== ==================

Loop parameters and lock time
-----------------------------

From the model bench (``benches/loop.py --model-only``) with ``signoff sim`` on the work tree of 2026-12-23
(schematic). Every parameter is measured by that bench at its corner, and lock time and area come from the model.

=============================== ================ ============ ============ ============
Figure                          Limit            tt           ss           ff
=============================== ================ ============ ============ ============
Band chosen from reset                           11           6            17
Kvco at the lock point, held                     1.647 GHz/V  1.804 GHz/V  2.170 GHz/V
Kvco at the lock point, settled                  0.847 GHz/V  1.056 GHz/V  1.027 GHz/V
Pump up, down                                    50.18 uA     49.54 uA     50.49 uA
Ring edge to fb edge                             71.3 ps      97.4 ps      51.5 ps
Loop bandwidth (model)                           9.48 MHz     12.00 MHz    10.08 MHz
Phase margin (model)                             70.3 deg     62.8 deg     71.4 deg
Lock from reset (model)         <= 15 us         5.96 us      5.96 us      5.96 us
Integrated LO jitter (estimate) <= 5 ps          1.51 ps      1.34 ps      1.61 ps
Area (estimate)                 reported         412,781 um2
=============================== ================ ============ ============ ============

Lock from reset runs the RTL of ``instra_ctrl`` in Icarus around the sampled loop, from reset release to the rising
edge of lock, and counts only if lock then stays high and the loop's phase error stays within 50 ps for 512 cycles.
fb is divided from the ring in each band as the band sweep counted it there. The fed ring's band 16 runs over half of
2.0 GHz at every corner, so the band search needs no second pass, and the search and the lock windows set the lock
time at every corner (1491 cycles, Start-up and recovery). The area is an estimate from the fins and capacitors of the schematic, not from a layout
(``model/area.py``). The feed's 500 pF on vring and 100 pF on its gate and the bias loops' two 100 pF dominant-pole
capacitors are most of it. Of the ring edge to fb edge, ``cml_div2`` takes 7.9 to 19.0 ps, ``cml2cmos`` 17.4 to
34.4 ps and ``tspc_div4`` 26.2 to 44.0 ps over the corners, each longest at ss.

Closed loop
-----------

From the loop bench in the ``signoff run`` of CI on a fresh clone of commit 971d80a, in the specification's two runs
at every corner
(``doc/architecture.rst``, Settling rule). The settling run has a behavioural ring and dividers fitted to the bench's
own block runs, every other loop block on transistors and ``instra_ctrl`` in the deck; it starts from the preset
with a 300 ps phase step and is read over the 32 cycles after the settling rule held. The transistor runs are the
whole IP on transistors with ``instra_ctrl`` in the deck, started in lock with fb 30 ps late and early. The logic
enables the loop, raises lock on the eighth cycle and, in the late run, moves the driver to its mirror after 10
cycles.

=============================== ================ ============ ============ ============ =====================
Figure                          Limit            tt           ss           ff           Run
=============================== ================ ============ ============ ============ =====================
Locked, resistive bias          1                1            1            1            both
Locked, fallback mirror         1                1            1            1            transistor
Static phase error, settled     <= 25 ps         8.6 ps       24.0 ps      6.8 ps       settling
Reference spur at the LO        <= -35 dBc       -66.2 dBc    -57.3 dBc    -52.1 dBc    worse of both
Model against transistors       <= 20 %          1.6 %        1.7 %        1.6 %        transistor
vctrl at lock                   0.34 to 0.53 V   0.444 V      0.401 V      0.416 V      settling
Settling rule held at cycle                      216          108          194          settling
Analog power, vdd and vdda      <= 20 mW         5.65 mW      4.92 mW      6.37 mW      transistor
=============================== ================ ============ ============ ============ =====================

The analog power sums vdd and vdda and includes the three reference currents and the bias loops' 0.45 to 0.9 mA a
string. The logic's routed power is in Logic implementation. At ss the late run's tail gate is within 1 % of its
operating point from 47.6 ns and the tail current only from 51.6 ns, one cycle into the power window from 47.6 ns
(``signoff/pending``, ``transistor_run_tail_gate``). The static phase error at ss, 24.0 ps against 25 ps, is
the least margin of the loop rows (``signoff/pending``, ``phase_error_ss_margin``). The spur of the transistor run
includes the correction of its 30 ps step, so it errs high; the settling runs give -86.47, -63.92 and -87.77 dBc.

The whole transistor run from the preset (``make loop-whole``, by hand, schematic) is set against the model below.
At tt and ss the preset holds vctrl for 32 ns, so the ring is still moving toward its settled frequency at the
preset when the pump starts, as the run starts vring at the lock point's value. The model starts the ring there with
vring's pull, which decays with vring's time constant. At ff the feed's vbn also settles 1.3 mV above the value at
which the run holds it until 25 ns, and the ring speeds up by a further 10.9 MHz (0.55 %) with about 140 ns, which
the product does not see, since its vbn settles in the 2 us before reset is released. The ff run therefore holds the
preset for 580 ns (``--hold 580``, its start-up taken from a run of the same deck held for 600 ns), so the ring is
released settled, and the model starts it settled. Every model takes the step from the run's settled offset
(INSTRA architecture, Settling rule). The tt run is from the work tree of 2026-12-23, with the divider's coupled
clock pairs; the ss and ff runs are from before that change, and the ss folder was measured again with the loop
bench's ``--analyse`` on the work tree of 2026-12-22. The tt run has the supply step, which is in Supply rejection
(``doc/plots/lock_transient_tt.png``), and ss and ff have none.

=============================== ============ ============ ============
Whole run                       tt           ss           ff
=============================== ============ ============ ============
Commit                          2026-12-23   426eadc      5783bf8
Preset hold                     32 ns        32 ns        580 ns
Maximum time step               5 ps         5 ps         2 ps
Settling rule held at cycle     175          157          134
Static phase error, settled     10.15 ps     19.96 ps     7.48 ps
Reference spur at the LO        -84.75 dBc   -67.01 dBc   -90.35 dBc
vctrl at lock                   0.4423 V     0.3922 V     0.4488 V
Analog power, vdd and vdda      5.646 mW     4.797 mW     6.175 mW
Locked on the fallback mirror   0            1            1
Model error                     5.05 %       4.42 %       5.53 %
Model error before the change   14.26 %      10.49 %      33.7 % (32 ns hold, by hand)
ngspice CPU of the closed run   2,307 s      1,686 s      4,863 s
=============================== ============ ============ ============

The tt figure before the change is from the run on commit 5c9504f. Before the change the model started the ring settled at the start-up run's frequency and compared its errors, which
settle to 0, with the run's, which settle to the static offset. At tt the first part gave most of the error and at ss
the second (INSTRA design failures, Closed loop). The ff run with the 32 ns hold (commit 426eadc) did not meet the
settling rule in the 260 cycles before its mode switch and stood 15.3 % off the mended model by hand over its last 32
cycles.

Supply rejection
----------------

The ring runs on its own node vring, fed 0.7 mA by ``ring_feed`` from vdda with 500 pF on vring, so its frequency
follows vctrl and follows the supplies only through the feed's output conductance (``doc/architecture.rst``, The
oscillator's supply). The ripple figures are for 1 mV peak on vdd and vdda together, the ring's deviation at both
tones demodulated from one run over two cycles of 10 MHz, at vctrl 0.34 V, the lock point and 0.53 V; each row, and
each deviation below, is the worst of the three. The LO spur is spur = 20 log10(delta_f / 2 / (2 fm)) plus the
loop's transfer at fm from the model. From the vco, model, loop and references benches in CI on a fresh clone of
commit 971d80a (schematic), except the step at ss and ff, whose runs are named below.

=================================== ============ ============== ============== ============== =================
Figure                              Limit        tt             ss             ff             Run
=================================== ============ ============== ============== ============== =================
Feed current, vring at lock                      0.712 mA,      0.707 mA,      0.719 mA,      model
                                                 0.433 V        0.454 V        0.416 V
Kvco at lock, vring held, settled                1.647, 0.847   1.804, 1.056   2.170, 1.027   model
                                                 GHz/V          GHz/V          GHz/V
vring's time constant                            78.8 ns        118.5 ns       49.9 ns        model
DC pushing at the lock point                     0.483 GHz/V    0.549 GHz/V    0.490 GHz/V    vco
Ring deviation, 1 mV at 10 MHz                   58.4 kHz       71.4 kHz       88.2 kHz       model
Ring deviation, 1 mV at 50 MHz                   13.6 kHz       18.8 kHz       20.0 kHz       model
Loop transfer at 10, 50 MHz                      -1.78, +0.83   -2.66, +1.13   -2.30, +0.70   model
                                                 dB             dB             dB
LO spur, 1 mV at 10 MHz             <= -40 dBc   -58.50 dBc     -57.63 dBc     -55.43 dBc     model
LO spur, 1 mV at 50 MHz             <= -50 dBc   -82.50 dBc     -79.43 dBc     -79.29 dBc     model
Ripple for a -60 dBc spur, 10 MHz                0.84 mV        0.76 mV        0.59 mV        from the row
Ripple for a -60 dBc spur, 50 MHz                13.3 mV        9.4 mV         9.2 mV         from the row
vctrl margin after a whole-range    >= 0 mV      47.4 mV        24.3 mV        40.1 mV        vco
drift
35 mV step in 1 ns: peak of                      +81.3 ps       -86.7 ps       +97.6 ps       settling run
fb - ref from its settled mean
Step: slips in 100 cycles           0            0              0              0              settling run
Step: lock output held              1            1              1              1              settling run
Step: least vctrl margin to the     >= 0 mV      65.1 mV        31.7 mV        37.1 mV        settling run
pump's window
Feed settled within 1 % after a     <= 2000 ns   1,373 ns       1,874 ns       921 ns         references
1 ns supply ramp
=================================== ============ ============== ============== ============== =================

The ripple for a -60 dBc spur scales the 1 mV row linearly. The step is down by 35 mV from 0.70 and 0.735 V (tt,
ff) and up from 0.665 V (ss). CI runs it at tt (loop bench, settling run, in CI on commit 971d80a); ss is the loop
bench by hand with ``signoff sim`` on the work tree just before commit 4bdad15, with its settling rule and with the
step still run at every process, and ff is the loop bench by hand with ``--supply-step`` on commit 4bdad15, whose settling run gave the figures
(158 s of ngspice CPU for the step's 100 cycles); both ran before the divider's clock pairs were coupled. At no corner is fb - ref back within 5 ps of its settled mean by
the end of the 100 cycles: the step moves the lock point by the DC pushing, and the type-2 loop walks vctrl there
through C1.

The whole transistor run with the step at tt (``make loop-whole CORNER=tt``, by hand on the work tree of 2026-12-23,
schematic) settled by the rule at cycle 175, and after the step fb - ref peaked +96.55 ps from its settled mean, with
no slip, vctrl from 0.4417 to 0.4746 V (55.4 mV inside the window), in 2,307 s of ngspice CPU (676 s of it after the
step). It has no logic, so it judges lock by fb - ref staying within 50 ps, which the peak leaves, and its fallback
judgement 100 cycles after the step gave 0 with fb - ref still 72.4 ps off its settled mean (``signoff/pending``,
``whole_run_step_fallback``). Its vctrl moved 33 mV: the bench's reference
generator, PMOS copies on vdd, moves iref50 with the supply, and the feed copies iref50, so the ring moves about
12 MHz for 1 % of iref50 at tt (estimate). The chip's iref50 must therefore not follow the supply
(``signoff/pending``, ``iref50_supply_path``). ``doc/plots/lock_transient_tt.png`` shows this run.

Driver noise
------------

All figures are estimates from simulated sensitivities and device noise (``doc/architecture.rst``, Driver noise),
with iref50, irb and irr from PMOS sources of one bench bias generator and both modes at the same tail current near
3.0 mA. Phase noise is the driver's additive noise at 1 kHz in dBc/Hz. Every column is from the driver bench in the
``signoff run`` of CI on a fresh clone of commit 971d80a (schematic, estimate).

=================================== ============ ============ ============ ============ ============
Figure                              tt           ss           ff           ss, -40 C,   ff, 125 C,
                                                                           0.665 V      0.665 V
=================================== ============ ============ ============ ============ ============
Resistive, every case               -174.0       -167.1       -182.2       -169.1       -177.8
Fallback, generator at its level    -149.5       -145.9       -155.1       -141.0       -155.9
Fallback, generator silent          -164.7       -160.3       -170.5       -158.2       -168.8
Gain, least case (limit 6 dB)       9.35         6.78         11.71        10.98        9.00
Gain, generator at its level        24.53        21.17        27.09        28.16        21.83
Swing at the fundamental, mVppd     528.9        613.6        447.8        624.0        440.7
Period jitter, resistive, fs        153.7        203.1        141.4        182.7        160.1
=================================== ============ ============ ============ ============ ============

The least case is always the silent generator, and the gain meets 6 dB at every condition, with the least margin at
ss (0.78 dB). The record of the four attempts at the row is in ``doc/attempts/``.

Far out, the resistive mode's noise rises from its flat part near 1 MHz to a peak at 30 to 130 MHz and falls again
by 1 GHz. The cause is the noise of the bias loop's second stage (Nmain_amp and Nmain_diode), which the loop's gain
suppresses below its crossover and which reaches vtail unchecked just above it (``doc/architecture.rst``, Driver
noise). The string's own resistors and the filter of the string's top do not cause it. The table gives the resistive
mode in dBc/Hz from the driver bench by hand with ``signoff sim`` on the work tree of 2026-12-22 (on commit 5d39473,
schematic, estimate), and the loop's LO noise from the model bench in the ``signoff run`` of CI on commit 5c9504f
(model, estimate). The loop's figure at 1 GHz is the free ring's drift fitted to the model's last two offsets,
because the model ends at 300 MHz.

========= ======== ======== ======== ============ ============ ======== ======== ========
Offset    Driver   Driver   Driver   Driver, ss,  Driver, ff,  Loop     Loop     Loop
          tt       ss       ff       -40 C,       125 C,       tt       ss       ff
                                     0.665 V      0.665 V
========= ======== ======== ======== ============ ============ ======== ======== ========
1 MHz     -177.6   -173.3   -183.2   -175.5       -178.4       -110.1   -115.5   -103.9
10 MHz    -174.0   -165.9   -182.1   -172.5       -173.2       -120.1   -119.3   -119.8
30 MHz    -167.8   -161.8   -178.0   -167.2       -166.5       -126.9   -124.9   -128.6
100 MHz   -165.8   -165.2   -171.9   -165.7       -166.5       -138.4   -137.3   -139.2
300 MHz   -173.2   -174.0   -175.2   -171.9       -175.6       -147.1   -146.0   -147.5
1 GHz     -180.9   -178.1   -184.1   -178.8       -183.2       -159.5   -158.3   -160.1
========= ======== ======== ======== ============ ============ ======== ======== ========

Up to 500 MHz, half the LO frequency, the driver stays 25.9 dB or more under the loop's LO noise at every offset and
condition of the table, least at 300 MHz at ss, -40 C, 0.665 V, so no change to the driver or its bias was needed.
Above 500 MHz the LO's phase noise folds, so the 1 GHz row (19.8 dB at ss) is an order of size only. The model does not run at the crossings, so each crossing is compared
with the loop at its process. The LO's far-out floor is therefore the loop's own. Taking the loop without its model's
driver term and adding the resistive driver, the floor is -147.4, -146.3 and -147.8 dBc/Hz at 300 MHz and -159.4,
-158.3 and -160.1 dBc/Hz at 1 GHz at tt, ss and ff. At tt it is drawn in ``doc/plots/driver_phase_noise.png``
(``scripts/plot_driver_noise.py`` at tt on the same work tree, with the model bench's run named above). Above a few
hundred MHz the driver's figures take the slow sensitivities of the nudged runs, which hold while a cycle sees the
tail's noise as steady, so at 1 GHz they are only an order of size. With vtail's noise taken to 1 GHz, the period
jitter rose by 0.5 to 1.1 fs (the table above, against 152.6, 180.9, 142.0, 148.2 and 162.5 fs with vtail's noise to
100 MHz on commit 21fc91c), and every other figure of the table is unchanged.

Interface limit on the bias generator. The resistive mode takes no current from the generator for its string, so
neither the shared diode nor irb's and irr's own sources reach it measurably: their share of the resistive mode's
phase noise is 0.0004 % at tt, and they may rise 44 dB above the bench generator's level (-116.8 dB/Hz relative at
1 kHz) before the gain with iref50 silent falls under 6 dB (driver bench by hand at tt). Noise on iref50, shared or its own, only makes the
fallback noisier, so the generator may add any amount of it. Row 5 is therefore set by the IP's own devices, and the
chip's generator needs no noise limit for it. irb and irr only start the bias loops, and each start is switched off
once its loop carries current.

Bias references
---------------

From the references bench in the ``signoff run`` of CI on commit 96ec3dc (schematic), at codes 0, 16 and 20 with
the driver's tails on the main string's top, worst of both loops. The start is read after a 1 ns supply ramp, the
step is a 10 % step of the generator's 25 uA, and the margins come from an AC loop break at each amplifier's gate.

=============================== =========== ========== ========== ========== ========== ==========
Figure                          Limit       tt         ss         ff         ss, -40 C, ff, 125 C,
                                                                             0.665 V    0.665 V
=============================== =========== ========== ========== ========== ========== ==========
Start                           <= 800 ns   242.3 ns   362.3 ns   205.4 ns   438.4 ns   161.9 ns
Ripple, settled                 <= 10 ppm   0.083      0.069      0.143      0.009      0.167
Generator step, settled         <= 1000 ppm 0.003      0.566      0.000      0.002      0.100
Step settling to 100 ppm        <= 200 ns   0 ns       0 ns       0 ns       0 ns       0 ns
Step peak                                   8 ppm      78 ppm     3 ppm      4 ppm      34 ppm
vbn step (fallback)                         3.60 %     4.17 %     3.02 %     3.32 %     4.14 %
Least phase margin              >= 45 deg   76.0       81.3       69.4       80.6       74.3
Unity gain there                            40.1 MHz   12.3 MHz   94.0 MHz   50.7 MHz   22.2 MHz
Least gain margin                           17.7 dB    21.5 dB    15.4 dB    15.9 dB    22.0 dB
Least loop gain at 100 Hz       >= 30 dB    51.3 dB    43.4 dB    54.7 dB    54.3 dB    40.8 dB
=============================== =========== ========== ========== ========== ========== ==========

A settling time of 0 ns means that the tops never left 100 ppm of their stepped operating point. After a 1 us supply
ramp both loops start, with the tops within 1 % by 1.25 us at ss, -40 C, 0.665 V and by 0.95 us at ff (by hand,
schematic).

Logic implementation
--------------------

From the flow bench (``benches/flow.py``), which takes ``instra_ctrl`` through the kit's stock OpenROAD flow on ASAP7
from the RTL. It is timed on the routed layout, with the wires' parasitics extracted, one corner at a time with the
project's SDC, 250 MHz on clk and fb at its fastest, 437 MHz, with a 5 % derate.

=============================== ================ =============== ========================================
Figure                          Limit            Value           Conditions
=============================== ================ =============== ========================================
Worst setup slack               >= 0 ns          0.648 ns        slow corner, routed
Worst hold slack                >= 0 ns          0.019 ns        fast corner, routed
Violations after routing        0                0
Logic power                     <= 20 mW         0.457 mW        typical corner, both clocks at 250 MHz,
                                                                 data inputs toggling on 0.1 of the cycles
Cells, area                                      3919, 496 um2   without taps and fillers
=============================== ================ =============== ========================================

The figures are from the ``signoff run`` of CI on a fresh clone of commit 971d80a. With the analog power of 5.645 mW
at tt, INSTRA takes 6.102 mW against the specification's 20 mW.

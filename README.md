# INSTRA

INSTRA is the 1.0 GHz local-oscillator clock IP of a powerline baseband chip, on the ASAP7 predictive FinFET
models at 0.7 V. A charge-pump PLL locks a 2.0 GHz four-stage ring oscillator to the chip's 250 MHz reference
(N = 8), a CML divide-by-2 gives the 1.0 GHz LO, and a CML driver delivers it into 1 pF per side. The driver's
3.0 mA tail is biased by an IR drop across a trimmed resistor instead of a noisy diode-connected mirror. A
comparator trims a replica of that resistor against the mirror's reference voltage, and the mirror stays as the
fallback mode. The ring runs on its own node vring, fed a fixed 0.7 mA by `ring_feed` from the analog supply port
vdda, so that its frequency follows vctrl and not the supply. The logic, `instra_ctrl`, runs the start-up, the band
search, lock detection and the trim.

```
refclk 250M -+-> pfd --up/dn--> cp --> loop_filter --vctrl--> ring_vco --2.0G--> cml_div2 --LO 1.0G--> cml_driver --> lo_p, lo_n
             |    ^                (vdum held by ota5t)   ^   ^ band[4:0]          |                      ^ vtail
             |    |                vctrl_preset (hold)                             |                      |
             |    |                 ring_feed (vdda) --vring--+                    |                      |
             |    +---- fb 250M <-- tspc_div4 <-- cml2cmos <-----------------------+          driver_bias (mirror | resistive + replica trim)
             v
        instra_ctrl: sequencer, band search, lock detect, bias trim, registers
```

Every analog block is a hand-written SPICE subcircuit in `circuits/`, one block a file, with the reason for each
size beside the device. `pfd.sp` and `instra_core.sp` are parents that only instantiate leaves and kit cells. The
logic is SystemVerilog in `rtl/`, one module a file. The benches in `benches/` are command benches that write plain
ngspice decks, and `benches/logic/` holds the logic bench's cocotb cases. `model/` holds the sampled loop model, the
plant that the logic bench closes its loops around, and the measurements. The design as built is in
`doc/architecture.rst`, the datasheet in `doc/datasheet.rst`, the review table in `doc/design_review.rst` and the
design failures in `doc/failures.rst`.

## Results

Every analog figure below is from the schematic (no layout exists on ASAP7), simulated in ngspice 45. Lock time,
area, jitter and the supply spurs are from the model, and the jitter and the driver's noise are estimates from
simulated sensitivities and device noise. Each figure names the bench that made it. The figures come from the
`signoff run` of CI on a fresh clone of commit 971d80a with `../shared` beside it, which ended in SIGNOFF PASS (the
lock, 55 of 55 rows, 4 of 4 faults and the goal). Open cases are listed in
`signoff/pending`.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest band frequency | at most 1.8 GHz | 1.1167 GHz | 0.8879 GHz | 1.4128 GHz | vco, schematic, fed ring settled |
| Highest band frequency | at least 2.2 GHz | 3.2915 GHz | 2.9006 GHz | 3.6301 GHz | vco, schematic, fed ring settled |
| Least band overlap | at least 30 % of a step | 87.99 % | 51.86 % | 135.36 % | vco, schematic |
| Loop locked | 1 | 1 | 1 | 1 | loop, settling and transistor runs, schematic |
| Locked on the fallback mirror | 1 | 1 | 1 | 1 | loop, transistor runs, schematic |
| Static phase error, settled | at most 25 ps | 8.579 ps | 23.982 ps | 6.819 ps | loop, settling run, schematic |
| Reference spur at the LO | at most -35 dBc | -66.15 dBc | -57.25 dBc | -52.14 dBc | loop, worse of both runs, schematic |
| Model against transistors | at most 20 % | 1.58 % | 1.7 % | 1.58 % | loop, transistor runs and model |
| Integrated LO jitter, 10 kHz to 100 MHz | at most 5 ps | 1.5134 ps | 1.3395 ps | 1.6129 ps | model, estimate |
| Driver phase-noise gain at 1 kHz, least case of the generator | at least 6 dB | 9.35 dB | 6.78 dB | 11.71 dB | driver, schematic, estimate |
| Driver period jitter (stretch) | at most 300 fs | 153.7 fs | 203.1 fs | 141.4 fs | driver, schematic, estimate |
| Driver swing at the fundamental | at least 400 mV | 528.9 mV | 613.6 mV | 447.8 mV | driver, schematic |
| Fallback swing at the fundamental | at least 400 mV | 534.5 mV | 617.3 mV | 452.6 mV | driver, schematic |
| Tail error after trim, worst of 20 samples and two drifts | at most 8 % | 3.681 % | 3.492 % | 6.043 % | trim, schematic |
| Lock from reset | at most 15 us | 5.964 us | 5.964 us | 5.964 us | model, model with the RTL |
| Analog power, vdd and vdda | at most 20 mW | 5.645 mW | | | loop, transistor run, schematic |
| Logic power, routed | at most 20 mW | 0.4567 mW | | | flow, routed layout with extracted wires, typical Liberty |
| Total power (goal) | at most 20 mW | 6.102 mW | | | sum of the two rows above |
| Comparator wrong decisions | 0 | 0 | 0 | 0 | comparator, schematic |
| Dummy node against vctrl | at most 5 mV | 2.224 mV | 3.675 mV | 1.994 mV | cp, schematic |
| Pump up against down | at most 5 % | 0.029 % | 0.751 % | 0.024 % | cp, schematic |
| Divider chain at 3.5 GHz divides by 8 | 1 | 1 | 1 | 1 | divider, schematic |
| Bands in which fb misses ring / 8, fed ring at the preset (own row) | 0 | 0 | 0 | 0 | model, band sweep, schematic |
| Logic bench failures | 0 | 0 | | | logic, RTL in Icarus around the plant model |
| Unknown outputs after reset | 0 | 0 | | | logic, RTL in Icarus |
| Worst setup slack, slow and fast, 5 % derate | at least 0 ns | 0.6477 ns | | | flow, routed layout with extracted wires |
| Worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.0189 ns | | | flow, routed layout with extracted wires |
| Violations after routing | 0 | 0 | | | flow, routed layout |
| Bias loops' start after a 1 ns supply ramp | at most 800 ns | 242.3 ns | 362.3 ns | 205.4 ns | references, schematic |
| Bias loops' settled ripple | at most 10 ppm | 0.083 ppm | 0.069 ppm | 0.143 ppm | references, schematic |
| Bias loops' move for a 10 % generator step | at most 1000 ppm | 0.003 ppm | 0.566 ppm | 0 ppm | references, schematic |
| Bias loops back within 100 ppm after that step | at most 200 ns | 0 ns | 0 ns | 0 ns | references, schematic |
| Bias loops' least phase margin | at least 45 degrees | 76.0 degrees | 81.3 degrees | 69.4 degrees | references, schematic |
| Bias loops' least gain at 100 Hz | at least 30 dB | 51.3 dB | 43.4 dB | 54.7 dB | references, schematic |
| LO spur, 1 mV of supply ripple at 10 MHz (own row) | at most -40 dBc | -58.5 dBc | -57.63 dBc | -55.43 dBc | model, schematic ring response |
| LO spur, 1 mV of supply ripple at 50 MHz (own row) | at most -50 dBc | -82.5 dBc | -79.43 dBc | -79.29 dBc | model, schematic ring response |
| vctrl margin after a whole-range supply drift (own row) | at least 0 mV | 47.37 mV | 24.27 mV | 40.14 mV | vco, schematic |
| Slips after a 35 mV supply step (own row) | 0 | 0 | 0 | 0 | loop, settling run (ss, ff by hand) |
| Lock held through the step (own row) | 1 | 1 | 1 | 1 | loop, settling run (ss, ff by hand) |
| vctrl margin after the step (own row) | at least 0 mV | 65.06 mV | 31.7 mV | 37.1 mV | loop, settling run (ss, ff by hand) |
| Ring feed settled after a 1 ns supply ramp (own row) | at most 2000 ns | 1372.8 ns | 1874.4 ns | 920.7 ns | references, schematic |
| Area (reported) | | 412,781 um2 | | | model, estimate |

At the two crossings, ss at -40 C and ff at 125 C, both at 0.665 V (same CI run): the driver's gain (least case) is
10.98 and 9.0 dB and its swing 624.0 and 440.7 mV, the worst tail error after trim is 5.865 and 4.655 %, the
comparator made no wrong decision, the bias loops start in 438.4 and 161.9 ns with least phase margins of 80.6
and 74.3 degrees (54.3 dB of loop gain at 100 Hz at the cold crossing), and the divider chain gives fb at an eighth
of the ring in all 32 bands (chain bench), with its least held level 109.9 and 108.1 mV.

### The ring's supply

The ring runs on its own node vring, fed a fixed 0.7 mA by `ring_feed` from vdda with 500 pF on vring, so the supply
reaches the ring only through the feed's output conductance. The feed, the pump, its buffer and the loop filter have
their own supply port vdda on `instra_core`, which the benches tie to vdd at the corner, and the power row sums vdd
and vdda. On the ring as it ran from vdd, the pushing was 3.13 GHz/V at tt. Now the DC pushing at the lock point is
0.483, 0.549 and 0.490 GHz/V at tt, ss and ff (vco bench), and the ring moves by 56.1 kHz for 1 mV peak at 10 MHz
and 11.8 kHz at 50 MHz at the lock point at tt (model bench).

The LO spur is spur = 20 log10(delta_f / 2 / (2 fm)) plus the loop's transfer at fm, where delta_f is the ring's peak
deviation for 1 mV of ripple and the divide-by-2 halves it. The check on the ring as it ran from vdd: 3.13 GHz/V
gives delta_f = 3.13 MHz, 1.565 MHz at the LO, and 20 log10(1.565 MHz / 100 MHz) = -36.1 dBc at 50 MHz before the
loop's 1.7 dB of peaking. On the fed ring at tt at the lock point: 11.8 kHz gives 5.9 kHz at the LO and
20 log10(5.9 kHz / 100 MHz) = -84.6 dBc, plus the loop's +0.83 dB, -83.8 dBc; at 10 MHz 56.1 kHz gives
20 log10(28.05 kHz / 20 MHz) = -57.1 dBc, less 1.78 dB of suppression, -58.8 dBc. The rows take the worst of vctrl
0.34 V, the lock point and 0.53 V at every corner. The ring's own noise and the feed's raised the integrated jitter
from 0.75, 0.93 and 0.62 ps (ring on vdd) to 1.51, 1.34 and 1.61 ps, inside the 5 ps limit; the static phase error
at ss rose from 20.8 to 23.98 ps with the lower lock point. Both stand in `signoff/pending`.

CI steps the supply at tt only, because CI took 168 CPU-minutes with the step there (commit 4bdad15), over the 160
at which the step moves out of CI at ss and ff. The step at ss and ff ran by hand, named in the datasheet (Supply
rejection): peaks of -86.7 and +97.6 ps, no slip, lock held, and 31.7 and 37.1 mV of vctrl margin.

The whole transistor run with the step at tt (`make loop-whole CORNER=tt`, by hand on the work tree of 2026-12-23,
schematic) locked with a static phase error of 10.15 ps, a spur of -84.75 dBc and 5.646 mW, with the settling rule
held at cycle 175, with 2,307 s of ngspice CPU in its closed run. Against the model, which starts the ring still moving toward its
settled frequency with vring's time constant and compares from the run's settled offset, it differs by 5.05 %. The
whole runs at ss (commit 426eadc) and ff (commit 5783bf8) ran before the divider's clock pairs were coupled: at ss
the run differed from the model by 4.42 %, and at ff, where the feed's vbn settles after the run's 25 ns hold and
speeds the ring by a further 0.55 %, the run held the preset for 580 ns (`--hold 580`) and differed by 5.53 %, with
7.48 ps of static phase error and a spur of -90.35 dBc, in 4,863 s of ngspice CPU. In the tt run, after the step
fb - ref peaked +96.55 ps from its settled mean with no slip and vctrl stayed 55.4 mV inside the pump's window; the
bench's reference generator moves iref50 with the supply, which the settling run's ring leaves out
(`signoff/pending`, `iref50_supply_path`). The run has no logic and judges lock by fb - ref within 50 ps, which the
step's peak leaves, and its mode switch came 100 cycles after the step with fb - ref still 72.4 ps off, so its
fallback judgement gave 0 there. `doc/plots/lock_transient_tt.png` shows it (`scripts/plot_loop.py` on the run
folder).

### The loop runs

The loop rows come from the specification's two runs at every corner, because the whole transistor loop takes about
44 CPU-minutes at tt and more at ss and ff (over the 30 allowed). The settling run has a behavioural ring and
dividers, fitted to the bench's own ring and divider runs at the corner, with the ring's held and settled gains,
vring's time constant and its supply response in a vring state, and with the phase detector, pump, filter, preset
and bias diode on transistors and `instra_ctrl` running in Icarus through d_cosim. It settled by the stated rule
(the means of fb - ref over two successive 32-cycle windows agree within 1 ps with no slip, and go on agreeing for
32 cycles) and gives the static phase error and one spur; at tt it then steps the supply. Two runs of the whole IP on
transistors, with `instra_ctrl` in Icarus, start in lock with fb 30 ps late and 30 ps early. The logic writes its
band, trim code and short lock windows, enables the loop with its resume bit, raises lock on the eighth cycle and,
in the late run, moves the driver to its mirror. They give the count, the correction's sign, the model agreement
(half their difference against the model), the fallback (8 cycles on the mirror) and the analog power. Lock needs
the settling run, both transistor runs and the logic's lock output in all three, and the spur is the worse of the
two runs. `doc/architecture.rst` (Settling rule) gives the whole method.

The logic bench drives `instra_ctrl` through its failure paths, the RTL in Icarus around the plant model. The plant's
ring tables, loop values and each band's division are made by `scripts/ring_tables.py` from the oscillator bench and
the model bench's block parameters and band sweep, and a test fails when the ring's or the divider chain's netlists
no longer match the hashes that the tables name. With fb stuck high or low from reset, the search failed into the preset with the pump off and set the
search-failed bit, and ran again 4096 cycles later. refclk stopped while locked cleared lock 31 fb edges after its
last edge. A resume in a band that can't lock timed out and locked after the full search. Four slips over 200 us
drop lock, a 1 % frequency error clears it within 288 cycles (logic bench in CI on commit 5783bf8), and three refclk runts keep lock and set the runt bit
where fb reaches the logic 300 ps after refclk. Four cases are listed misses, printed apart and not counted as
failures: three runts with fb on refclk's edge drop lock; a divider passing every second edge relocks at ff with
the ring over the dividers' rating; at ff a divider that drops edges 1.6 % above the chosen band's preset frequency
never locks, because the pump's first kick carries the ring over it; and at tt the first count after a start from
0 V reads 2.35 counts over the settled preset while vring settles (`signoff/pending`, `logic_runt_on_edge`,
`logic_divider_half_rate`, `logic_divider_drops_edges` and `logic_first_count_settling`).

The driver's resistive bias is quieter than its fallback mirror by 6.78 dB or more at 1 kHz at every corner and
crossing (driver bench in the same CI run, schematic, estimate). driver_bias makes the current through its trimmed
string from a current loop of its own, which irb only starts, and the predriver's 80 nm tail keeps the driver's own
flicker under the mirror's. The flow bench takes the logic through the kit's stock OpenROAD flow, routed with no
violation, and times it at the slow and fast corners with a 5 % derate.

## CPU time

The whole of CI must stay under 60 minutes of wall time on 8 cores and under 180 CPU-minutes, because a later
machine may have 2 cores. `.ci/run` prints both for the whole run. CI on a fresh clone of commit 971d80a, with a copy
of `../shared` beside it, took 2,450 s (41 minutes) of wall time and 167 CPU-minutes on this 8-core machine, with no
other run beside it; CI on commit 310a5b8, which changed no bench's runs, took 2,604 s and 179 CPU-minutes, so the
budget's margin is thin. CPU time moves by up to 20 minutes between runs with the machine's other load. CI on commit
ff0f549 took 186 CPU-minutes, before the supply response's 10 MHz fit went from three cycles to two with both tones
in one run (INSTRA design failures, CI over its CPU budget with the band sweep). CI steps the supply at tt only; the
step at ss and ff would add about 2 and 3 minutes. The table gives the CPU time of each bench at each corner and
crossing and of each fault in the run on 971d80a, as the benches print it (simulator time, without Python; the cp
bench's figure, the sum of its decks' analysis times, is from the run on 5c9504f). A fault reruns its row's bench at
every corner that the row names.

| Bench or fault | Share | tt | ss | ff | ss, -40 C, 0.665 V | ff, 125 C, 0.665 V | Runs |
|---|---|---|---|---|---|---|---|
| vco | 5 min a corner | 3.5 min | 4.0 min | 4.7 min | | | band table of the fed ring settled on vring, gains and vring's time constant at the preset and the lock point, DC pushing over the supply range, fed checks |
| cp | | 1.0 min | 1.1 min | 1.1 min | | | pump at five vctrl points and 0.6 vdd, PFD pulses, PFD held by its enable |
| divider | 2 min a corner | 0.9 min | 1.3 min | 1.2 min | | | divider chain at 1.2 and 3.5 GHz at the fed ring's swing |
| chain | 2 min a run | | | | 1.3 min | 1.1 min | fed ring at bands 0 and 31, band sweep of all 32 bands through the chain |
| driver | 4 min a run | 1.8 min | 2.2 min | 2.1 min | 1.8 min | 2.3 min | trim bisection, both modes set to 3.0 mA, 32 charge kicks, five nudged runs, .noise at eight phases and one .noise sweep of vtail to 1 GHz in both modes |
| model | 12 min a corner | 8.6 min | 8.4 min | 10.4 min | | | 32 settled bands, band sweep, gains, the supply response at three vctrl points, pump, PFD, dividers, filter, trim sweep, lock from reset with the RTL, jitter estimate with the feed |
| loop | 30 min a corner | 17.0 min | 10.2 min | 19.7 min | | | band search, gains, pump, PFD, dividers, filter, trim; at tt the supply response and DC pushing at the lock point and the settling run with the logic and the supply step; at ss and ff the settling run with the supply held; two transistor runs with the logic |
| trim | 2 min a run | 0.7 min | 0.3 min | 0.4 min | 0.3 min | 0.6 min | 20 mismatch samples, two whole-range drifts, code-0 check, sweeps and the decision transients |
| comparator | 1 min a run | 0.2 min | 0.3 min | 0.3 min | 0.3 min | 0.3 min | code search, 8 decisions with planted offsets |
| references | 3 min a run | 1.9 min | 2.6 min | 1.7 min | 3.0 min | 1.7 min | supply ramp with the ring's feed, generator step and AC loop break at codes 0, 16 and 20 |
| logic | 3 min | 2.3 min | | | | | synthesis, reset test, 39 cases in two Icarus processes |
| flow | 20 min | 12.0 min | | | | | the logic through ORFS on one thread, routed timing at the slow and fast corners, power at tt |
| fault feed_gate_to_ground | | 8.6 min | 8.7 min | 10.2 min | | | the model bench again, with the feed's gate capacitor tied to vss (10 MHz spur -18.5, -26.5 and -12.2 dBc) |
| fault replica_switch_polarity | | 0.1 min | 0.1 min | 0.1 min | | | the trim bench again, which stops at code 0 |
| fault trim_code_unsettled | | 2.3 min | | | | | the logic bench again, with the unsettled trim |
| fault flow_period_ns | | 0.4 min | | | | | the flow bench again, which stops after synthesis on the 4 ps clock |

The loop bench's transistor runs at ff use a 3 ps step and its settling run 2.5 ps, because the phase detector's
devices stop runs at larger steps there.
The flow bench spends about two thirds of its time in detailed routing.

## Sign-off

The project needs the `signoff` command of this machine, which judges every row of the specification from the
benches. `signoff run signoff/instra.toml` runs it whole. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending` with its reason, and the Makefile prints that
list before the run. CI on a fresh clone of commit 971d80a, with a copy of `../shared` beside it, ended in SIGNOFF
PASS, with the lock, 55 of 55 rows (the specification's and the project's own), 4 of 4 faults and the goal passed,
in 2,450 s of wall time and 167 CPU-minutes. `signoff/pending` holds no row of the specification, only the project's
own open cases: the reviews' cases not yet built, the bench gaps, the logic bench's four listed misses (a runt with
fb on refclk's edge, a divider at half rate, a divider that drops edges just over the lock band and the first
count while vring settles), the fed ring's jitter and the
static phase error at ss, which rose but stay inside their limits, the reference current's supply path, and the
crossings and doubled wire loads of the other blocks, which are not run yet. `signoff run --release` has not been
run.

## Getting started

On a fresh machine with the PDK, ngspice, Icarus, Yosys, OpenROAD with the flow scripts named by `FLOW_HOME`,
KLayout and signoff installed, two commands do all the set-up.
The first builds the Python environment and runs the main job, the loop bench at tt (its settling run and its
transistor runs):

    make sim BENCH=loop CORNER=tt

The second runs the tests of the measurements, the model and the plant, then the whole sign-off:

    make check

CI runs `.ci/run`, which installs the system packages it uses, calls `make check` and prints the wall time and
the CPU time of the whole run.

The Python packages are numpy, scipy, control, matplotlib, pytest and cocotb, installed from PyPI into `.venv` by
the Makefile.

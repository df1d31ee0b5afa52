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
area and jitter are from the model, and the jitter and the driver's noise are estimates from simulated sensitivities
and device noise. Each figure names the bench that made it. The figures come from the `signoff run` of CI on a fresh
clone of commit 96ec3dc, which passed every row of the specification (45 of 45). Open cases are listed in
`signoff/pending`.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest band frequency | at most 1.8 GHz | 0.9427 GHz | 0.5609 GHz | 1.6162 GHz | vco, schematic |
| Highest band frequency | at least 2.2 GHz | 4.385 GHz | 2.9186 GHz | 6.3141 GHz | vco, schematic |
| Least band overlap | at least 30 % of a step | 93.68 % | 43.79 % | 171.37 % | vco, schematic |
| Loop locked | 1 | 1 | 1 | 1 | loop, settling and transistor runs, schematic |
| Locked on the fallback mirror | 1 | 1 | 1 | 1 | loop, transistor runs, schematic |
| Static phase error, settled | at most 25 ps | 9.006 ps | 20.77 ps | 7.201 ps | loop, settling run, schematic |
| Reference spur at the LO | at most -35 dBc | -59.92 dBc | -65.96 dBc | -53.25 dBc | loop, worse of both runs, schematic |
| Model against transistors | at most 20 % | 4.49 % | 1.82 % | 7.43 % | loop, transistor runs and model |
| Integrated LO jitter, 10 kHz to 100 MHz | at most 5 ps | 0.7555 ps | 0.9357 ps | 0.6202 ps | model, estimate |
| Driver phase-noise gain at 1 kHz, least case of the generator | at least 6 dB | 9.86 dB | 6.97 dB | 12.41 dB | driver, schematic, estimate |
| Driver period jitter (stretch) | at most 300 fs | 152.6 fs | 180.9 fs | 142.0 fs | driver, schematic, estimate |
| Driver swing at the fundamental | at least 400 mV | 528.8 mV | 613.4 mV | 447.7 mV | driver, schematic |
| Fallback swing at the fundamental | at least 400 mV | 533.7 mV | 616.6 mV | 451.8 mV | driver, schematic |
| Tail error after trim, worst of 20 samples and two drifts | at most 8 % | 3.681 % | 3.492 % | 6.043 % | trim, schematic |
| Lock from reset | at most 15 us | 5.964 us | 9.74 us | 5.964 us | model, model with the RTL |
| Analog power | at most 20 mW | 6.691 mW | | | loop, transistor run, schematic |
| Logic power, routed | at most 20 mW | 0.428 mW | | | flow, routed layout with extracted wires, typical Liberty |
| Total power (goal) | at most 20 mW | 7.12 mW | | | sum of the two rows above |
| Comparator wrong decisions | 0 | 0 | 0 | 0 | comparator, schematic |
| Dummy node against vctrl | at most 5 mV | 2.224 mV | 3.675 mV | 1.994 mV | cp, schematic |
| Pump up against down | at most 5 % | 0.029 % | 0.751 % | 0.024 % | cp, schematic |
| Divider chain at 3.5 GHz divides by 8 | 1 | 1 | 1 | 1 | divider, schematic |
| Logic bench failures | 0 | 0 | | | logic, RTL in Icarus around the plant model |
| Unknown outputs after reset | 0 | 0 | | | logic, RTL in Icarus |
| Worst setup slack, slow and fast, 5 % derate | at least 0 ns | 0.655 ns | | | flow, routed layout with extracted wires |
| Worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.0176 ns | | | flow, routed layout with extracted wires |
| Violations after routing | 0 | 0 | | | flow, routed layout |
| Bias loops' start after a 1 ns supply ramp | at most 800 ns | 242.3 ns | 362.3 ns | 205.4 ns | references, schematic |
| Bias loops' settled ripple | at most 10 ppm | 0.083 ppm | 0.069 ppm | 0.143 ppm | references, schematic |
| Bias loops' move for a 10 % generator step | at most 1000 ppm | 0.003 ppm | 0.566 ppm | 0 ppm | references, schematic |
| Bias loops back within 100 ppm after that step | at most 200 ns | 0 ns | 0 ns | 0 ns | references, schematic |
| Bias loops' least phase margin | at least 45 degrees | 76.0 degrees | 81.3 degrees | 69.4 degrees | references, schematic |
| Bias loops' least gain at 100 Hz | at least 30 dB | 51.3 dB | 43.4 dB | 54.7 dB | references, schematic |
| Area (reported) | | 111,931 um2 | | | model, estimate |

At the two crossings, ss at -40 C and ff at 125 C, both at 0.665 V (same CI run): the driver's gain (least case) is
11.55 and 9.34 dB and its swing 623.9 and 440.5 mV, the worst tail error after trim is 5.865 and 4.655 %, the
comparator made no wrong decision, and the bias loops start in 438.4 and 161.9 ns with least phase margins of 80.6
and 74.3 degrees (54.3 dB of loop gain at 100 Hz at the cold crossing).

The loop rows come from the specification's two runs at every corner, because the whole transistor loop takes about
39 CPU-minutes at tt and more at ss and ff (over the 30 allowed). The settling run has a behavioural ring and
dividers, fitted to the bench's own ring and divider runs at the corner, with the phase detector, pump, filter,
preset and bias diode on transistors and `instra_ctrl` running in Icarus through d_cosim. It settled by the stated
rule (the means of fb - ref over two successive 32-cycle windows agree within 1 ps with no slip) and gives the
static phase error and one spur. Two runs of the whole IP on transistors, with `instra_ctrl` in Icarus, start in
lock with fb 30 ps late and 30 ps early. The logic writes its band, trim code and short lock windows, enables the
loop with its resume bit, raises lock on the eighth cycle and, in the late run, moves the driver to its mirror. They
give the count, the correction's sign, the model agreement (half their difference against the model), the fallback
(8 cycles on the mirror) and the analog power. Lock needs the settling run, both transistor runs and the logic's
lock output in all three, and the spur is the worse of the two runs. `doc/architecture.rst` (Settling rule) gives
the whole method.

The whole transistor run (`make loop-whole CORNER=...`, about 40 CPU-minutes at tt) at tt, by hand on commit 91a63c5
(schematic), gave locked 1 and fallback 1, a static phase error of 10.07 ps, a spur of -84.69 dBc, a model error of
3.55 % and 6.690 mW, with the settling rule held at cycle 149, in 2,400 s of ngspice CPU.
`doc/plots/lock_transient_tt.png` shows it. On the design before the trim's resistor moved by 3.5 % and the
comparator gained its second stage, it gave static phase errors of 20.8 and 8.2 ps, spurs of -66.0 and -87.0 dBc and
model errors of 15.2 and 10.3 % at ss and ff (by hand); ss and ff have not been run since.

The logic bench drives `instra_ctrl` through its failure paths, the RTL in Icarus around the plant model. In the
same CI run, with fb stuck
high or low from reset, the search failed into the preset with the pump off and set the search-failed bit 1914
cycles after reset release, and ran again 4096 cycles later. refclk stopped while locked cleared lock 31 fb edges
after its last edge, for a 1 us outage and for one that let exactly one counter modulus of extra fb edges through.
A resume in a band that can't lock timed out after 771 cycles and locked after the full search.

The driver's resistive bias is quieter than its fallback mirror by 6.97 dB or more at 1 kHz at every corner and
crossing (driver bench in the same CI run, schematic, estimate). driver_bias makes the current through its trimmed
string from a current loop of its own, which irb only starts, and the predriver's 80 nm tail keeps the driver's own
flicker under the mirror's. The flow bench takes the logic through the kit's stock OpenROAD flow,
routed with no violation, and times it at the slow and fast corners with a 5 % derate.

## CPU time

The whole of CI must stay under 60 minutes of wall time on 8 cores and under 180 CPU-minutes, because a later
machine may have 2 cores. `.ci/run` prints both for the whole run. CI on a fresh clone of commit 96ec3dc took 1,926 s
(32 minutes) of wall time and 142 CPU-minutes on this 8-core machine, with one hand run of the whole transistor loop
at low priority beside it. CPU time moves by up to 20 minutes between runs with the machine's other load. The table
gives the CPU time of each bench at each corner and crossing and of each fault in that run, as the benches print it
(simulator time, without Python). The cp bench's figure is the sum of its decks' analysis times. A fault reruns its
row's bench at every corner that the row names.

| Bench or fault | Share | tt | ss | ff | ss, -40 C, 0.665 V | ff, 125 C, 0.665 V | Runs |
|---|---|---|---|---|---|---|---|
| vco | 5 min a corner | 2.6 min | 3.8 min | 2.5 min | | | 97 ring transients a corner at 50 steps a cycle or more |
| cp | | 1.5 min | 1.5 min | 1.5 min | | | pump at five vctrl points and 0.6 vdd, PFD pulses, PFD held by its enable |
| divider | 2 min a corner | 1.3 min | 1.3 min | 1.8 min | | | divider chain at 1.2 and 3.5 GHz |
| driver | 4 min a run | 2.7 min | 2.9 min | 3.1 min | 2.9 min | 3.5 min | trim bisection, both modes set to 3.0 mA, 32 charge kicks, five nudged runs, .noise at eight phases and of vtail in both modes at six offsets |
| model | 5 min a corner | 3.4 min | 3.9 min | 3.3 min | | | 32 bands, Kvco, pump, PFD, dividers, filter, trim sweep, lock from reset with the RTL, jitter estimate |
| loop | 30 min a corner | 15.6 min | 16.8 min | 21.9 min | | | band search, Kvco, pump, PFD, dividers, filter, trim; the settling run with the logic; two transistor runs with the logic |
| trim | 2 min a run | 1.0 min | 0.5 min | 0.5 min | 0.4 min | 1.0 min | 20 mismatch samples, two whole-range drifts, code-0 check, sweeps and the decision transients |
| comparator | 1 min a run | 0.3 min | 0.6 min | 0.5 min | 0.5 min | 0.4 min | code search, 8 decisions with planted offsets |
| references | 1 min a run | 0.5 min | 0.2 min | 0.2 min | 0.2 min | 0.2 min | supply ramp, generator step and AC loop break at codes 0, 16 and 20 |
| logic | 3 min | 1.8 min | | | | | synthesis, reset test, 34 cases in two Icarus processes |
| flow | 20 min | 17.5 min | | | | | the logic through ORFS on one thread, routed timing at the slow and fast corners, power at tt |
| fault filter_caps_swapped | | 4.1 min | 4.4 min | 3.4 min | | | the model bench again, with C1 and C2 exchanged |
| fault replica_switch_polarity | | 0.2 min | 0.1 min | 0.2 min | | | the trim bench again, which stops at code 0 |
| fault trim_code_unsettled | | 2.4 min | | | | | the logic bench again, with the unsettled trim |
| fault flow_period_ns | | 0.6 min | | | | | the flow bench again, which stops after synthesis on the 4 ps clock |

The tap selection's decoders and bit inverters were 252 of driver_bias's 314 devices, and CI on commit 27a6d8a took
196 CPU-minutes. The logic now registers a one-hot tap select word in their place (126 devices), which took the loop
bench at tt from 20.4 to 15.2 CPU-minutes and the driver bench from 6.1 to 2.2 by hand. The loop bench's transistor
runs at ff use a 3 ps step, because the phase detector's devices stop runs at 5 ps there. The flow bench spends about
two thirds of its time in detailed routing.

## Sign-off

The project needs the `signoff` command of this machine, which judges every row of the specification from the
benches. `signoff run signoff/instra.toml` runs it whole. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending` with its reason, and the Makefile prints that
list before the run. CI on a fresh clone of commit 96ec3dc ended in SIGNOFF PASS, with 45 of 45 rows of the
specification, 4 of 4 faults and the lock passed. `signoff/pending` holds no row of the specification, only the
project's own open cases: the reviews' cases not yet built, the bench gaps, and the crossings and doubled wire loads
of the other blocks, which are not run yet. `signoff run --release` has not been run.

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

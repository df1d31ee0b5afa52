# INSTRA

INSTRA is the 1.0 GHz local-oscillator clock IP of a powerline baseband chip, on the ASAP7 predictive FinFET
models at 0.7 V. A charge-pump PLL locks a 2.0 GHz four-stage ring oscillator to the chip's 250 MHz reference
(N = 8), a CML divide-by-2 gives the 1.0 GHz LO, and a CML driver delivers it into 1 pF per side. The driver's
3.0 mA tail is biased by an IR drop across a trimmed resistor instead of a noisy diode-connected mirror. A
comparator trims a replica of that resistor against the mirror's reference voltage, and the mirror stays as the
fallback mode. The logic, `instra_ctrl`, runs the start-up, the band search, lock detection and the trim.

```
refclk 250M -+-> pfd --up/dn--> cp --> loop_filter --vctrl--> ring_vco --2.0G--> cml_div2 --LO 1.0G--> cml_driver --> lo_p, lo_n
             |    ^                (vdum held by ota5t)   ^   ^ band[4:0]          |                      ^ vtail
             |    |                vctrl_preset (hold)                             |                      |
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
and device noise. Each figure names the bench that made it. The figures come from the `signoff run` of CI on commit
4bd2835, which ended in SIGNOFF PASS, except the rows of the driver, its bias, the trim and the comparator and the
analog power, which changed with the impedance-scaled bias. Those come from CI on commit 27a6d8a where that run
reached them, and otherwise from the same benches by hand with `signoff sim` on the working tree around it, as the
last column says. Open items, with the rows still missed, are listed in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest band frequency | at most 1.8 GHz | 0.943 GHz | 0.561 GHz | 1.616 GHz | vco, schematic |
| Highest band frequency | at least 2.2 GHz | 4.385 GHz | 2.919 GHz | 6.314 GHz | vco, schematic |
| Least band overlap | at least 30 % of a step | 93.7 % | 43.8 % | 171.4 % | vco, schematic |
| Loop locked | 1 | 1 | 1 | 1 | loop, settling and transistor runs, schematic |
| Locked on the fallback mirror | 1 | 1 | 1 | 1 | loop, transistor runs, schematic |
| Static phase error, settled | at most 25 ps | 9.0 ps | 20.8 ps | 7.2 ps | loop, settling run, schematic |
| Reference spur at the LO | at most -35 dBc | -60.1 dBc | -66.0 dBc | -53.5 dBc | loop, worse of both runs, schematic |
| Model against transistors | at most 20 % | 5.3 % | 1.9 % | 7.1 % | loop, transistor runs and model |
| Integrated LO jitter, 10 kHz to 100 MHz | at most 5 ps | 0.75 ps | 0.93 ps | 0.62 ps | model, estimate |
| Driver phase-noise gain at 1 kHz, least case of the generator | at least 6 dB | 9.86 dB | 6.97 dB | 12.41 dB | driver, schematic, estimate; by hand on 21fc91c |
| Driver period jitter (stretch) | at most 300 fs | 152.6 fs | 180.9 fs | 142.0 fs | driver, schematic, estimate; by hand on 21fc91c |
| Driver swing at the fundamental | at least 400 mV | 528.8 mV | 613.4 mV | 447.7 mV | driver, schematic; by hand on 21fc91c |
| Tail error after trim, worst of 20 samples and two drifts | at most 8 % | 3.6 % | 3.4 % | 6.4 % | trim, schematic; CI on 27a6d8a |
| Lock from reset | at most 15 us | 5.96 us | 9.74 us | 5.96 us | model, model with the RTL |
| Analog power | at most 20 mW | 6.69 mW | | | loop, transistor run, schematic; CI on 27a6d8a |
| Logic power, routed | at most 20 mW | 0.40 mW | | | flow, routed layout with extracted wires, typical Liberty |
| Total power (goal) | at most 20 mW | 7.09 mW | | | sum of the two rows above |
| Comparator wrong decisions | 0 | 0 | 0 | 0 | comparator, schematic |
| Dummy node against vctrl | at most 5 mV | 2.2 mV | 3.7 mV | 2.0 mV | cp, schematic |
| Pump up against down | at most 5 % | 0.03 % | 0.75 % | 0.02 % | cp, schematic |
| Divider chain at 3.5 GHz | divides by 8 | yes | yes | yes | divider, schematic |
| Logic bench failures | 0 | 0 of 34 cases | | | logic, RTL in Icarus around the plant model |
| Unknown outputs after reset | 0 | 0 | | | logic, RTL in Icarus |
| Worst setup slack, slow and fast, 5 % derate | at least 0 ns | 0.633 ns | | | flow, routed layout with extracted wires |
| Worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.019 ns | | | flow, routed layout with extracted wires |
| Violations after routing | 0 | 0 | | | flow, routed layout |
| Area (reported) | | 14,082 um2 | | | model, estimate |

At the two crossings, ss at -40 C and ff at 125 C, both at 0.665 V: the driver's gain (least case) is 4.12 and
4.11 dB (missed) and its swing 622.6 and 441.0 mV (CI on 27a6d8a); by hand with `signoff sim`, the worst tail error
after trim is 4.3 and 4.9 % and the comparator made no wrong decision. The references bench gave a least phase margin of 52 to 75 degrees
at every corner and at the hot crossing by hand, and 66.1 degrees at ss in CI on 27a6d8a.

The loop rows come from the specification's two runs at every corner, because the whole transistor loop takes 44 to
56 CPU-minutes a corner (over the 30 allowed). The settling run has a behavioural ring and dividers, fitted to the
bench's own ring and divider runs at the corner, with the phase detector, pump, filter, preset and bias diode on
transistors and `instra_ctrl` running in Icarus through d_cosim. It settled by the stated rule (the means of
fb - ref over two successive 32-cycle windows agree within 1 ps with no slip) and gives the static phase error and
one spur. Two runs of the whole IP on transistors, with `instra_ctrl` in Icarus, start in lock with fb 30 ps late
and 30 ps early. The logic writes its band, trim code and short lock windows, enables the loop with its resume bit,
raises lock on the eighth cycle and, in the late run, moves the driver to its mirror. They give the count, the
correction's sign, the model agreement (half their difference against the model), the fallback (8 cycles on the
mirror) and the analog power. Lock needs the settling run, both transistor runs and the logic's lock output in all
three, and the spur is the worse of the two runs. `doc/architecture.rst` (Settling rule) gives the whole method.

The whole transistor run (`make loop-whole CORNER=...`, about 41 CPU-minutes at tt) at tt, by hand on commit
f9f40a1 (schematic, the one-hot tap select and the compensated bias loops with their earlier start sizes), gave
locked 1 and fallback 1, a static phase error of 10.10 ps, a spur of -84.61 dBc, a model error of 3.55 % and 6.685
mW, with the settling rule held at cycle 148, in 2,453 s of ngspice CPU. `doc/plots/lock_transient_tt.png` shows
it. On the design before the trim's resistor moved by 3.5 % and the comparator gained its second stage, it gave
static phase errors of 20.8 and 8.2 ps, spurs of -66.0 and -87.0 dBc and model errors of 15.2 and 10.3 % at ss and
ff (by hand); ss and ff have not been run since.

The logic bench drives `instra_ctrl` through its failure paths, the RTL in Icarus around the plant model. In the
same CI run, with fb stuck
high or low from reset, the search failed into the preset with the pump off and set the search-failed bit 1914
cycles after reset release, and ran again 4096 cycles later. refclk stopped while locked cleared lock 31 fb edges
after its last edge, for a 1 us outage and for one that let exactly one counter modulus of extra fb edges through.
A resume in a band that can't lock timed out after 771 cycles and locked after the full search.

The driver's resistive bias is quieter than its fallback mirror by 7.4 dB or more at 1 kHz (driver bench in CI on
commit 4bd2835, schematic, estimate), because driver_bias makes the current through its trimmed resistor from a
reference of its own, which irb only biases. The flow bench takes the logic through the kit's stock OpenROAD flow,
routed with no violation, and times it at the slow and fast corners with a 5 % derate.

## CPU time

The whole of CI must stay under 60 minutes of wall time on 8 cores and under 180 CPU-minutes, because a later
machine may have 2 cores. `.ci/run` prints both for the whole run. CI on a fresh clone of commit 4bd2835 took 1,886 s
(31 minutes) of wall time and 127 CPU-minutes on this 8-core machine. On commit 3914721, whose analog and logic bench
figures were the same (the flow's differ by 2 % in setup slack and 10 % in power, from a merged block of the trim
logic), it took 2,036 s and 153 CPU-minutes, and on 58ec287 2,027 s and 141 CPU-minutes, so CPU time moves by over
20 minutes between runs with the machine's other load. The table gives the CPU time of
each bench at each corner and of each fault in the run on 4bd2835, as the benches print it (simulator time, without
Python). The cp bench's figure is the sum of its decks' analysis times, and the divider's the sum of its decks'
times. A fault reruns its row's bench at every corner that the row names.

| Bench or fault | Share | tt | ss | ff | Runs |
|---|---|---|---|---|---|
| vco | 5 min a corner | 2.3 min | 3.2 min | 2.3 min | 97 ring transients a corner at 50 steps a cycle or more |
| cp | | 1.4 min | 1.4 min | 1.4 min | pump at five vctrl points and 0.6 vdd, PFD pulses, PFD held by its enable |
| divider | 2 min a corner | 1.2 min | 1.2 min | 1.6 min | divider chain at 1.2 and 3.5 GHz |
| driver | 8 min a corner, before the run | 1.6 min | 1.5 min | 2.1 min | trim bisection, both modes set to 3.0 mA, driver in both modes, 32 charge kicks, three nudged runs, .noise at eight phases and of vtail in both modes at six offsets |
| model | 5 min a corner | 3.0 min | 3.2 min | 2.9 min | 32 bands, Kvco, pump, PFD, dividers, filter, trim sweep, lock from reset with the RTL, jitter estimate |
| loop | 30 min a corner | 14.3 min | 15.1 min | 20.3 min | band search, Kvco, pump, PFD, dividers, filter, trim; the settling run with the logic; a start-up run and two transistor runs with the logic |
| trim | 5 min a corner | 1.9 min | 1.8 min | 2.1 min | 20 mismatch samples, code-0 check, sweeps and about 25 decision transients |
| comparator | | 1.6 min | 1.5 min | 3.8 min | code sweep, 8 decisions with planted offsets (5 ps, 2 ps at ff) |
| references | 1 min a corner, before the run | | | | supply ramp and generator step at codes 0, 16 and 24, AC loop break of both loops |
| driver, trim, comparator and references at the two crossings | 24 min in all, before the run | | | | ss at -40 C and ff at 125 C, both at 0.665 V: 7, 2.2, 1.4 and 0.9 min each |
| logic | 3 min | 1.6 min | | | synthesis, reset test, 34 cases in two Icarus processes |
| flow | 20 min | 15.7 min | | | the logic through ORFS on one thread, routed timing at the slow and fast corners, power at tt |
| fault filter_caps_swapped | | 4.1 min | 4.6 min | 3.5 min | the model bench again, with C1 and C2 exchanged |
| fault replica_switch_polarity | | 0.4 min | 0.1 min | 0.4 min | the trim bench again, which stops at code 0 |
| fault trim_code_unsettled | | 2.4 min | | | the logic bench again, with the unsettled trim |
| fault flow_period_ns | | 0.5 min | | | the flow bench again, which stops after synthesis on the 4 ps clock |

The impedance-scaled bias made every deck that holds driver_bias slower, and CI on commit 27a6d8a took 196
CPU-minutes, over the 180 allowed. The tap selection's decoders and bit inverters were 252 of driver_bias's 314
devices, and the logic now registers a one-hot tap select word in their place (126 devices). By hand with `signoff
sim` at tt on commits 9540852 and ee0eb83, the loop bench fell from 20.4 to 15.2 CPU-minutes, the driver bench from
6.1 to 2.2, the trim bench from 3.0 to 1.0, the comparator from 1.0 to 0.3 and the references bench from 1.6 to 0.3.
The driver bench's corrected nudges add two short transients. Before the run on the present design, the whole of CI
was estimated at about 140 CPU-minutes: the loop bench about 51 over three corners, the model bench and its fault
about 21, the flow about 20 and the driver bench about 14 at the three corners and the two crossings.

The loop bench's settling run takes 4.9, 6.7 and 6.8 CPU-minutes at tt, ss and ff, and its three transistor runs
7.8, 7.0 and 12.0. At ff both run at a 3 ps step, because the phase detector's devices stop runs at 5 ps there. The
flow bench spends about two thirds of its time in detailed routing.

## Sign-off

The project needs the `signoff` command of this machine, which judges every row of the specification from the
benches. `signoff run signoff/instra.toml` runs it whole. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending` with its reason, and the Makefile prints that
list before the run. CI on commit 4bd2835 ended in SIGNOFF PASS. Since then the driver's bias was redesigned, and
row 5 (driver_pn_gain) is missed at ss and at the hot crossing, with its first recorded attempt; it stands in
`signoff/pending` with the project's other open items. The run of CI on commit 27a6d8a failed its spec check (28 of
45 rows): row 5 missed at ss and at both crossings; the driver bench stopped at ff and the references bench at tt on
vanishing time steps, and the comparator at the cold crossing found no operating point, which later commits retry or
avoid; and the model bench at ss ran past its 15-minute time-out while other simulations shared the machine, which
is now 30 minutes. That run took 3,938 s of wall time and 196 CPU-minutes, over both limits. By hand on the last
commit the driver bench goes through at ff (6.19 dB), and the references bench stops at ff and at the cold crossing
where ngspice's operating point lands at the zero-current solution; those rows stand in `signoff/pending`. The later
commits have not been through a whole CI run.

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

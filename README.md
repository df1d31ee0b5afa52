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

Every analog figure below is from the schematic (no layout exists on ASAP7), simulated in ngspice 45. Lock time and
area are from the model. Each figure names the bench that made it. Every figure without "by hand" comes from the
`signoff run` of CI on commit e04b1d6. Open rows are listed in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Lowest band frequency | at most 1.8 GHz | 0.943 GHz | 0.561 GHz | 1.616 GHz | vco, schematic |
| Highest band frequency | at least 2.2 GHz | 4.385 GHz | 2.919 GHz | 6.314 GHz | vco, schematic |
| Least band overlap | at least 30 % of a step | 93.7 % | 43.8 % | 171.4 % | vco, schematic |
| Transistor loop locked | 1 | 1 | 1 (by hand) | 1 (by hand) | loop, schematic |
| Locked on the fallback mirror | 1 | 1 | 1 (by hand) | 1 (by hand) | loop, schematic |
| Static phase error, settled | at most 25 ps | 10.7 ps | 20.8 ps (by hand) | 8.2 ps (by hand) | loop, schematic |
| Reference spur at the LO | at most -35 dBc | -84.5 dBc | -66.0 dBc (by hand) | -87.0 dBc (by hand) | loop, schematic |
| Model against transistors | at most 20 % | 3.8 % | 15.2 % (by hand) | 10.3 % (by hand) | loop, schematic and model |
| Lock from reset | at most 15 us | 4.68 us | 7.18 us | 4.68 us | model, model with the RTL |
| Analog power | at most 20 mW | 5.11 mW | | | loop, schematic |
| Driver swing at the fundamental | at least 400 mV | 554.1 mV | 622.7 mV | 461.7 mV | driver, schematic |
| Dummy node against vctrl | at most 5 mV | 2.2 mV | 3.7 mV | 2.0 mV | cp, schematic |
| Pump up against down | at most 5 % | 0.03 % | 0.75 % | 0.02 % | cp, schematic |
| Divider chain at 3.5 GHz | divides by 8 | yes | yes | yes | divider, schematic |
| Logic bench failures | 0 | 0 of 19 cases | | | logic, RTL in Icarus |
| Unknown outputs after reset | 0 | 0 | | | logic, RTL in Icarus |
| Area (reported) | | 13,650 um2 | | | model, estimate |

The loop at tt settled by the stated rule (the means of fb - ref over two successive 32-cycle windows agree within
1 ps with no slip) at cycle 150, 600 ns after its first reference edge, and every loop figure is read over the 32
cycles after that. The model gives 11.6 MHz of bandwidth and 62.9 degrees of phase margin for the parameters that
the bench measured.

The loop figures at ss and ff come from whole transistor runs by hand of the same loop bench (`--whole`), which
settled by the rule at cycle 220 (ss) and 117 (ff) and took 56 and 55 CPU-minutes. That is over the 30 minutes that
a corner's whole run may take in CI, and the specification's two-run form that replaces it is not built, so in CI
the loop bench runs at tt alone and the rows at ss and ff stand in `signoff/pending` with these figures. The whole
run at tt takes 44 CPU-minutes, also over 30, and runs whole in CI until the two-run form exists.

The closed-loop runs take a 5 ps maximum step at tt and ss and 3 ps at ff. The reference currents come from PMOS
sources of a bench bias generator, each with its own drain capacitance, instead of ideal sources with 1 MOhm.

Integrated jitter, the driver's phase noise, the trim's mismatch run and the logic's flow are not built yet. Random
jitter and phase noise will be estimates from `.noise` and impulse-sensitivity runs when they are.

## CPU time

The whole of CI must stay under 60 minutes of wall time on 8 cores and under 180 CPU-minutes, because a later
machine may have 2 cores. `.ci/run` prints both for the whole run. CI on a fresh clone of commit e04b1d6 took 3,028 s
(50 minutes) of wall time and 96 CPU-minutes on this 8-core machine. The table gives the CPU time of each bench at
each corner and of each fault in that run, as the benches print it (simulator time, without Python). A fault reruns
its row's bench at every corner that the row names.

| Bench or fault | Share | tt | ss | ff | Runs |
|---|---|---|---|---|---|
| vco | 5 min a corner | 3.7 min | 4.9 min | 3.6 min | 97 ring transients a corner at 50 steps a cycle or more |
| cp | | 1.2 min | 1.3 min | 1.3 min | pump at five vctrl points and 0.6 vdd, PFD pulses |
| divider | 2 min a corner | 1.4 min | 1.3 min | 1.9 min | divider chain at 1.2 and 3.5 GHz |
| driver | 2 min a corner | 0.4 min | 0.3 min | 0.5 min | trim sweep, driver in both modes |
| model | 5 min a corner | 2.9 min | 3.3 min | 2.4 min | 32 bands, Kvco, pump, PFD, dividers, filter, trim sweep, lock from reset with the RTL |
| loop | 15 min a corner | 44.5 min | about 3 min | about 3 min | the model bench's runs, then the whole transistor run at tt; ss and ff stop after the parameters |
| logic | 3 min | 1.1 min | | | synthesis, reset test, 19 cases in two Icarus processes |
| fault filter_caps_swapped | | 3.8 min | 4.2 min | 3.6 min | the model bench again, with C1 and C2 exchanged |
| fault trim_code_unsettled | | 1.7 min | | | the logic bench again, with the unsettled trim |

The whole loop run at tt is 44 CPU-minutes against a share of 15, because the loop needs about 600 ns to settle by
the rule at a 5 ps step. The specification's two-run form is not built yet, and its settling run alone would not
fit the share either: a deck with a behavioural ring and dividers still needs the 5 ps step and saves only about
20 % of the devices. The whole runs at ss and ff (56 and 55 CPU-minutes) were run by hand and are not part of CI.

## Sign-off

The project needs the `signoff` command of this machine, which judges every row of the specification from the
benches. `signoff run signoff/instra.toml` runs it whole. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending` with its reason, and the Makefile prints that
list before the run.

## Getting started

On a fresh machine with the PDK, ngspice, Icarus, Yosys and signoff installed, two commands do all the set-up.
The first builds the Python environment and runs the main job, the whole transistor loop at tt:

    make sim BENCH=loop CORNER=tt

The second runs the tests of the measurements, the model and the plant, then the whole sign-off:

    make check

CI runs `.ci/run`, which installs the system packages it uses, calls `make check` and prints the wall time and
the CPU time of the whole run.

The Python packages are numpy, scipy, control, matplotlib, pytest and cocotb, installed from PyPI into `.venv` by
the Makefile.

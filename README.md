# INSTRA

INSTRA is the 1.0 GHz local-oscillator clock IP of a powerline baseband chip, on the ASAP7 predictive FinFET
models at 0.7 V. A charge-pump PLL locks a 2.0 GHz four-stage ring oscillator to the chip's 250 MHz reference
(N = 8), a CML divide-by-2 gives the 1.0 GHz LO, and a CML driver delivers it into 1 pF per side. The driver's
3.0 mA tail is biased by an IR drop across a trimmed resistor instead of a noisy diode-connected mirror. A
comparator trims a replica of that resistor against the mirror's reference voltage, and the mirror stays as the
fallback mode.

```
refclk 250M -+-> pfd --up/dn--> cp --> loop_filter --vctrl--> ring_vco --2.0G--> cml_div2 --LO 1.0G--> cml_driver --> lo_p, lo_n
             |    ^                (vdum held by ota5t)   ^   ^ band[4:0]          |                      ^ vtail
             |    |                vctrl_preset (hold)                             |                      |
             |    +---- fb 250M <-- tspc_div4 <-- cml2cmos <-----------------------+          driver_bias (mirror | resistive + replica trim)
             v
        instra_ctrl (logic, not built yet): sequencer, band search, lock detect, bias trim, registers
```

Every analog block is a hand-written SPICE subcircuit in `circuits/`, one block a file, with the reason for each
size beside the device. `pfd.sp` and `instra_core.sp` are parents that only instantiate leaves and kit cells.
The benches in `benches/` are command benches that write plain ngspice decks. `model/` holds the sampled loop
model and the measurements that the benches use. The changes to the plan are in `doc/architecture.rst`, the
review table in `doc/design_review.rst` and the design failures in `doc/failures.rst`.

## Results

Every figure below is from the schematic (no layout exists on ASAP7), simulated in ngspice 45 by the bench and
corner named, in the `signoff run` of CI on commit 3eaa585. The loop bench runs the whole transistor deck at tt
only. Open rows are listed in `signoff/pending`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest band frequency | at most 1.8 GHz | 0.950 GHz | 0.564 GHz | 1.632 GHz | `vco` bench |
| Highest band frequency | at least 2.2 GHz | 3.829 GHz | 2.462 GHz | 5.747 GHz | `vco` bench |
| Least band overlap | at least 30 % of a step | 117.6 % | 64.7 % | 198.9 % | `vco` bench |
| Transistor loop locked | 1 | 1 | not run | not run | `loop` bench |
| Locked on the fallback mirror | 1 | 1 | not run | not run | `loop` bench |
| Static phase error | at most 25 ps | 19.8 ps | not run | not run | `loop` bench |
| Reference spur at the LO | at most -35 dBc | -60.6 dBc | not run | not run | `loop` bench |
| Model against transistors | at most 20 % | 4.1 % | not run | not run | `loop` bench |
| Analog power | at most 20 mW | 5.19 mW | | | `loop` bench |
| Driver swing at the fundamental | at least 400 mV | 555.2 mV | 624.7 mV | 462.3 mV | `driver` bench |
| Dummy node against vctrl | at most 5 mV | 2.2 mV | 3.7 mV | 2.0 mV | `cp` bench |
| Pump up against down | at most 5 % | 0.03 % | 0.75 % | 0.02 % | `cp` bench |

The plots in `doc/plots` are generated: `scripts/plot_vco.py` draws the tuning curves at tt and
`scripts/plot_loop.py` draws the lock transient from the `settling.csv` that the loop bench writes. The datasheet
is `doc/datasheet.rst`.

Integrated jitter, driver phase noise, the trim's mismatch run, lock time, the logic and its flow are not built
yet. Random jitter and phase noise will be estimates from `.noise` and impulse-sensitivity runs when they are.

## CPU time of the loop

The loop bench at tt picks band 10 (2.011 GHz at the 0.42 V preset), measures Kvco there (1.676 GHz/V), the pump
currents (50.13 uA each way) and the filter, then runs the whole IP on transistors. The preset is held for 24 ns,
the reference edge is placed against the first fb edge after release, and the loop runs for 192 ns before the
driver moves to its mirror and 132 ns after. The run starts 146 ps from lock (fb early), settles inside the
+-50 ps window 36 ns after its first reference edge and then follows the model's settling within 4.1 % of that error
(`doc/plots/lock_transient_tt.png`). The sampled model gives 11.5 MHz of bandwidth and 63 degrees of phase margin
for the measured parameters. The 19.8 ps of static phase error is the mean over the 32 cycles before the mode
switch, while the loop is still settling toward about -8 ps.

The closed-loop transistor run covers 348 ns of simulated time with a maximum time step of 2 ps (175,059 time
points, trapezoidal integration) and took 1,932 s of CPU, 32 minutes, in that CI run. It is over 30 minutes, so
the loop rows at ss and ff will use the two-run form that the specification allows, which is not built yet. A 5 ps
maximum step would halve the time, but the run then stops with "Timestep too small" (see `doc/failures.rst`).

## Sign-off

The project needs the `signoff` command of this machine, which judges every row of the specification from the
benches. `signoff run signoff/instra.toml` runs it whole. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending` with its reason.

## Getting started

On a fresh machine with the PDK, ngspice and signoff installed, two commands do all the set-up. The first builds the
Python environment and runs the main job, the whole transistor loop at tt:

    make sim BENCH=loop CORNER=tt

The second runs the tests of the measurements and the model, then the whole sign-off:

    make check

CI runs `.ci/run`, which installs the system packages it uses and calls `make check`. On this 8-core machine the whole of CI took 2,791 s (47 minutes) of wall time, most of it the loop
bench at tt, which runs beside the other benches.

The Python packages are numpy, scipy, control, matplotlib, pytest and cocotb, installed from PyPI into `.venv` by
the Makefile.

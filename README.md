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
corner named. The loop bench runs the whole transistor deck at tt only. Open rows are listed in `signoff/pending`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest band frequency | at most 1.8 GHz | 0.949 GHz | 0.564 GHz | 1.632 GHz | `vco` bench |
| Highest band frequency | at least 2.2 GHz | 3.828 GHz | 2.461 GHz | 5.744 GHz | `vco` bench |
| Least band overlap | at least 30 % of a step | 117.7 % | 64.8 % | 198.9 % | `vco` bench |
| Transistor loop locked | 1 | LOCKED_TT | not run | not run | `loop` bench |
| Locked on the fallback mirror | 1 | FALLBACK_TT | not run | not run | `loop` bench |
| Static phase error | at most 25 ps | PHASE_TT | not run | not run | `loop` bench |
| Reference spur at the LO | at most -35 dBc | SPUR_TT | not run | not run | `loop` bench |
| Model against transistors | at most 20 % | MODEL_TT | not run | not run | `loop` bench |
| Analog power | at most 20 mW | POWER_TT | | | `loop` bench |
| Driver swing at the fundamental | at least 400 mV | 555.2 mV | 623.2 mV | 461.6 mV | `driver` bench |
| Dummy node against vctrl | at most 5 mV | 2.2 mV | 3.7 mV | 2.0 mV | `cp` bench |
| Pump up against down | at most 5 % | 0.03 % | 0.75 % | 0.02 % | `cp` bench |

Integrated jitter, driver phase noise, the trim's mismatch run, lock time, the logic and its flow are not built
yet. Random jitter and phase noise will be estimates from `.noise` and impulse-sensitivity runs when they are.

## CPU time of the loop

LOOP_CPU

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

CI runs `.ci/run`, which installs the system packages it uses and calls `make check`. CI_WALL

The Python packages are numpy, scipy, control, matplotlib, pytest and cocotb, installed from PyPI into `.venv` by
the Makefile.

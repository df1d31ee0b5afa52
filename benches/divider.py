"""Divider chain testbench."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ringlib  # noqa: E402
from driver import swing_mvppd  # noqa: E402
from model import sim  # noqa: E402

OWN_CELLS = ["cml_div2", "cml2cmos", "tspc_div4"]
KIT_CELLS = ["INVx1_ASAP7_75t_L", "DFFHQNx1_ASAP7_75t_L"]
KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"

TUNING_CAPS_F = [3e-15, 10e-15, 24e-15, 50e-15]
TUNING_GROUPS = ((TUNING_CAPS_F[:2], 12e9, 4e-9), (TUNING_CAPS_F[2:], 3.5e9, 10e-9))
TUNING_PERIODS = 2
TARGET_FAST_HZ = 3.55e9
TARGET_SLOW_HZ = 1.2e9
TARGET_NOMINAL_HZ = 2.0e9
FB_PERIODS = 4
SETTLE_S = 6e-9
DUTY_CYCLES = 8
POWER_FB_PERIODS = 4
RATIO_TOLERANCE = 0.005
STEPS_PER_CYCLE = 50
STEP_CAP_S = 5e-12
# Step caps by process
STEP_CAPS_S = {"ff": 3.5e-12}

# The fed ring whose settled vring sets the stimulus's swing: its fastest band at the preset
SWING_BAND = 0
SWING_CONTROL = 0.6

STIMULUS = """
* stimulus ring, four pseudo-differential stages with output buffers
.subckt ring_stage inp inn outp outn vdd vss
Nmp outn inp vss vss nmos_lvt l=20n nfin=4
Npmp outn inp vdd vdd pmos_lvt l=20n nfin=4
Nmn outp inn vss vss nmos_lvt l=20n nfin=4
Npmn outp inn vdd vdd pmos_lvt l=20n nfin=4
Nxp outp outn vss vss nmos_lvt l=20n nfin=2
Npxp outp outn vdd vdd pmos_lvt l=20n nfin=2
Nxn outn outp vss vss nmos_lvt l=20n nfin=2
Npxn outn outp vdd vdd pmos_lvt l=20n nfin=2
.ends

.subckt clock_buffer in out vdd vss
Nsmall mid in vss vss nmos_lvt l=20n nfin=3
Npsmall mid in vdd vdd pmos_lvt l=20n nfin=3
Nlarge out mid vss vss nmos_lvt l=20n nfin=10
Nplarge out mid vdd vdd pmos_lvt l=20n nfin=10
.ends

.subckt stimulus_ring clkp clkn vdd vss cload=1f gain=1
X1 a4 b4 a1 b1 vdd vss ring_stage
X2 a1 b1 a2 b2 vdd vss ring_stage
X3 a2 b2 a3 b3 vdd vss ring_stage
X4 a3 b3 b4 a4 vdd vss ring_stage
Ca1 a1 vss {cload}
Cb1 b1 vss {cload}
Ca2 a2 vss {cload}
Cb2 b2 vss {cload}
Ca3 a3 vss {cload}
Cb3 b3 vss {cload}
Ca4 a4 vss {cload}
Cb4 b4 vss {cload}
Xbufp b2 bufp vdd vss clock_buffer
Xbufn a2 bufn vdd vss clock_buffer

* Scale the buffers' swing to the fed ring's. Buffers on a supply at vring skewed the two outputs, which then
* overlapped high or low and made cml_div2 divide by 1 or lose its state at tt. Each buffer keeps 4 fF, about
* cml_div2's clock input, so that its edges keep their shape. Unloaded, their edges stopped the 3.5 GHz run at tt
* on a vanishing step at 71 ps.
Cbufp bufp vss 4f
Cbufn bufn vss 4f
Escalep scaledp vss bufp vss {gain}
Escalen scaledn vss bufn vss {gain}
Rsourcep scaledp clkp 100
Rsourcen scaledn clkn 100
.ends

* predriver pair of the CML output driver, 1 mA from vbn
.subckt predriver inp inn vbn vdd vss
Npairp drainn inp tail vss nmos_lvt l=20n nfin=24
Npairn drainp inn tail vss nmos_lvt l=20n nfin=24
Rloadp vdd drainp {250*rscale}
Rloadn vdd drainn {250*rscale}
Ntail tail vbn source vss nmos_lvt l=20n nfin=1280
Rsource source vss {100*rscale}
.ends
"""

BIAS = """
* 50 uA reference diode of the driver bias
Iref vload vbn PWL(0 0 1n 50u)
Rref vload vbn 1meg
Ndiode vbn vbn diode_source 0 nmos_lvt l=20n nfin=64
Rdiode diode_source 0 {2k*rscale}
"""


def kit_cells(folder):
    """The kit cells with their extracted parasitics, written for ngspice."""
    text = KIT_NETLIST.read_text()
    blocks = re.split(r"(?im)^(?=\.subckt\s)", text)
    wanted = []
    for block in blocks:
        match = re.match(r"(?i)\.subckt\s+(\S+)", block)
        if match and any(match[1] == cell or match[1].startswith(f"PM_{cell}%") for cell in KIT_CELLS):
            wanted.append(block[: re.search(r"(?im)^\.ends.*$", block).end()])
    if len(wanted) < len(KIT_CELLS):
        raise sim.SimulationError(f"{KIT_NETLIST} lacks one of {KIT_CELLS}")
    lines = []
    for line in "\n".join(wanted).split("\n"):
        line = re.sub(r"\s\$.*$", "", line)
        if line.strip() in ("", "+") or line.startswith("*"):
            continue
        if line[0] in "Mm":
            line = "N" + re.sub(r"(?i)\sW=\S+", "", line)
        lines.append(line)
    path = folder / "kit_cells.sp"
    path.write_text("\n".join(lines) + "\n")
    return f'.include "{path}"'


def simulate(deck, folder, name):
    """Run one deck and report the CPU time that ngspice took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = sim.run(deck, folder, name)
    print(f"Deck {name} took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.0f} CPU seconds")
    return text


def cells(folder):
    if os.environ.get("SIGNOFF_NETLIST"):
        return sim.netlist()
    return sim.netlist(OWN_CELLS) + "\n" + kit_cells(folder)


def fed_swing(folder):
    """The settled vring of the fed ring at SWING_BAND and SWING_CONTROL of vdd, from ringlib's balance of the ring's
    held runs against its feed."""
    vdd = sim.conditions()["vdd"]
    point = ringlib.balance(SWING_BAND, SWING_CONTROL * vdd, folder / "ring_balance")
    if not 0 < point["vring"] < vdd:
        raise sim.SimulationError(f"the fed ring settles at {point['vring']:.4f} V, outside 0 to {vdd:g} V")
    return point


def supplies():
    """The ring runs from its operating point. The chain powers up from 0 V, since a TSPC stage
    clocked at mid-rail has no operating point that ngspice finds at every corner."""
    return """
Vring vring 0 {vdd}
Vhalve vhalve 0 PWL(0 0 1n {vdd})
Vconvert vconvert 0 PWL(0 0 1n {vdd})
Vcount vcount 0 PWL(0 0 1n {vdd})
Vload vload 0 PWL(0 0 1n {vdd})
"""


def max_step(frequency):
    """50 steps a cycle of the fastest clock, capped at 5 ps (3.5 ps for the ff process).

    Above the cap the kit's gate-tunnelling term can stop a run with "Timestep too small".
    """
    cap = STEP_CAPS_S.get(sim.conditions()["process"], STEP_CAP_S)
    return min(cap, 1 / (STEPS_PER_CYCLE * frequency))


def check_steps(step, frequency, what):
    """Refuse a run that took fewer than 50 steps a cycle of the clock it measured."""
    steps = 1 / (step * frequency)
    print(f"{what}: {steps:.0f} steps a cycle at {frequency * 1e-9:.3f} GHz")
    if steps < STEPS_PER_CYCLE * (1 - 1e-9):
        raise sim.SimulationError(f"{what} ran with {steps:.1f} steps a cycle, fewer than {STEPS_PER_CYCLE}")


def scale(swing):
    """The stimulus buffers' gain that turns their swing from vdd into swing."""
    vdd = sim.conditions()["vdd"]
    if not 0 < swing <= vdd:
        raise ValueError(f"a clock swing of {swing} V lies outside 0 to {vdd:g} V")
    return swing / vdd


def tuning_deck(caps, step, stop, swing):
    """One ring for each tuning capacitor. The ring's own buffers keep the divider's load off its frequency."""
    lines = []
    for index, cap in enumerate(caps):
        lines += [f"Xring{index} clkp{index} clkn{index} vring 0 stimulus_ring cload={cap:.4g} "
                  f"gain={scale(swing):.6f}",
                  f".ic v(xring{index}.a1)=0 v(xring{index}.b1)=0.7"]
    measures = []
    for index in range(len(caps)):
        measures += [f"meas tran ring_start{index} when v(clkp{index})=$&vclock rise=1 td=1n",
                     f"meas tran ring_end{index} when v(clkp{index})=$&vclock rise={TUNING_PERIODS + 1} td=1n"]
    return f"""* stimulus ring tuning
{sim.header(sim.corner_name())}
{STIMULUS}
Vring vring 0 {{vdd}}
{chr(10).join(lines)}
.option method=trap
.control
save {" ".join(f"v(clkp{index})" for index in range(len(caps)))}
tran {step:.4g} {stop:.4g} 0 {step:.4g}
let vclock = {swing / 2:.6f}
{chr(10).join(measures)}
.endc
.end
"""


def tune(folder, swing):
    """Capacitor against ring period; pick the capacitor for each target by linear interpolation.

    The fast and slow rings run in decks of their own, so that each takes the step and stop time it needs.
    """
    caps, periods = [], []
    for number, (group, top, stop) in enumerate(TUNING_GROUPS):
        step = max_step(top)
        text = simulate(tuning_deck(group, step, stop, swing), folder, f"tuning{number}")
        names = [f"ring_{end}{index}" for index in range(len(group)) for end in ("start", "end")]
        found = sim.measures(text, names)
        measured = [(found[f"ring_end{index}"] - found[f"ring_start{index}"]) / TUNING_PERIODS
                    for index in range(len(group))]
        check_steps(step, 1 / min(measured), f"Stimulus rings of {group[0] * 1e15:.0f} fF and more")
        caps += group
        periods += measured
    periods = np.array(periods)
    if np.any(np.diff(periods) <= 0):
        raise sim.SimulationError(f"the ring period does not grow with its load: {periods}")
    print("Stimulus ring: " + ", ".join(f"{cap * 1e15:.0f} fF gives {1e-9 / period:.2f} GHz"
                                         for cap, period in zip(caps, periods)))

    # interpolate the capacitor for each target
    chosen = {}
    for target in (TARGET_FAST_HZ, TARGET_NOMINAL_HZ, TARGET_SLOW_HZ):
        if not periods[0] <= 1 / target <= periods[-1]:
            print(f"The stimulus ring cannot reach {target * 1e-9:.2f} GHz here, so it runs at its nearest end")
        chosen[target] = float(np.interp(1 / target, periods, caps))
    return chosen


def chain_deck(folder, cap, stop_s, step_s, control, swing):
    return f"""* divider chain from a stimulus ring
{sim.header(sim.corner_name())}
{cells(folder)}
{STIMULUS}
{BIAS}
{supplies()}
Xring clkp clkn vring 0 stimulus_ring cload={cap:.4g} gain={scale(swing):.6f}
.ic v(xring.a1)=0 v(xring.b1)=0.7
Xdiv clkp clkn lop lon vbn vhalve 0 cml_div2
Xpre lop lon vbn vload 0 predriver
Xconvert lop lon clkcmos vconvert 0 cml2cmos
Xdivide clkcmos fb vcount 0 tspc_div4
Xflop 0 vload fb 0 flop_qn DFFHQNx1_ASAP7_75t_L
Xinverter 0 vload fb inverter_y INVx1_ASAP7_75t_L
.option method=trap
.control
save v(vring) i(vhalve) i(vconvert) i(vcount) v(clkp) v(lop) v(lon) v(clkcmos) v(fb)
tran {step_s:.4g} {stop_s:.4g} 0 {step_s:.4g}
let vhalf = v(vring)[0] / 2
let vclock = {swing / 2:.6f}
{control}
.endc
.end
"""


def chain_run(folder, name, cap, stop, step, control, swing):
    """Run the chain, and once more at half the step where ngspice cuts the step to nothing. Returns the log and
    the step that ran."""
    for attempt in range(2):
        try:
            return simulate(chain_deck(folder, cap, stop, step, control, swing), folder, name), step
        except sim.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt:
                raise
            print(f"Deck {name} stopped on a vanishing step at {step * 1e12:.2f} ps; running it again at "
                  f"{step * 0.5e12:.2f} ps")
            step /= 2


def ratio_control():
    """fb over 16 periods against the ring over the 128 periods that start with them."""
    return f"""meas tran fb_start when v(fb)=$&vhalf rise=1 td={SETTLE_S:.4g}
meas tran fb_end when v(fb)=$&vhalf rise={FB_PERIODS + 1} td={SETTLE_S:.4g}
meas tran in_start when v(clkp)=$&vclock rise=1 td=$&fb_start
meas tran in_end when v(clkp)=$&vclock rise={8 * FB_PERIODS + 1} td=$&fb_start"""


def divides(folder, name, cap, target, swing):
    """Run the chain at one ring frequency. Returns the input frequency and whether fb is exactly an eighth of it."""
    stop = SETTLE_S + (FB_PERIODS + 2) * 8 / target * 1.1
    step = max_step(target * 1.1)
    text, step = chain_run(folder, name, cap, stop, step, ratio_control(), swing)
    found = sim.measures(text, ["fb_start", "fb_end", "in_start", "in_end"])
    f_in = 8 * FB_PERIODS / (found["in_end"] - found["in_start"])
    f_fb = FB_PERIODS / (found["fb_end"] - found["fb_start"])
    check_steps(step, f_in, "Divider input")
    error = abs(f_fb * 8 / f_in - 1)
    print(f"Input {f_in * 1e-9:.4f} GHz, fb {f_fb * 1e-6:.3f} MHz, ratio off by {error * 100:.3f} %")
    return f_in, error <= RATIO_TOLERANCE


def nominal_control():
    lines = [f"meas tran out_rise{k} when v(clkcmos)=$&vhalf rise={k} td={SETTLE_S:.4g}" for k in range(1, DUTY_CYCLES + 2)]
    lines += [f"meas tran out_fall{k} when v(clkcmos)=$&vhalf fall={k} td=$&out_rise1" for k in range(1, DUTY_CYCLES + 1)]
    lines += [f"meas tran fb_start when v(fb)=$&vhalf rise=1 td={SETTLE_S:.4g}",
              f"meas tran fb_end when v(fb)=$&vhalf rise={POWER_FB_PERIODS + 1} td={SETTLE_S:.4g}",
              "meas tran in_start when v(clkp)=$&vclock rise=1 td=$&fb_start",
              f"meas tran in_end when v(clkp)=$&vclock rise={8 * POWER_FB_PERIODS + 1} td=$&fb_start",
              "let vsupply = v(vring)",
              "let power_halve = -vsupply * i(vhalve)",
              "let power_convert = -vsupply * i(vconvert)",
              "let power_count = -vsupply * i(vcount)",
              *(f"meas tran {name}_avg avg {name} from=$&fb_start to=$&fb_end"
                for name in ("power_halve", "power_convert", "power_count")),
              "let lo_difference = v(lop) - v(lon)",
              f"let lo_hz = {4 * POWER_FB_PERIODS} / (fb_end - fb_start)",
              "let lo_cos = lo_difference * cos(2 * pi * lo_hz * time)",
              "let lo_sin = lo_difference * sin(2 * pi * lo_hz * time)",
              "meas tran lo_cos_part integ lo_cos from=$&fb_start to=$&fb_end",
              "meas tran lo_sin_part integ lo_sin from=$&fb_start to=$&fb_end"]
    return "\n".join(lines)


def nominal(folder, cap, swing):
    """Duty cycle, LO swing at its fundamental and divider power from the 2.0 GHz ring.

    The swing is taken at the fundamental over whole LO cycles, because a peak-to-peak reading moves by about 1 %
    between a 2 ps and a 5 ps step.
    """
    stop = SETTLE_S + (POWER_FB_PERIODS + 2) * 8 / TARGET_NOMINAL_HZ * 1.1
    step = max_step(TARGET_NOMINAL_HZ * 1.1)
    text, step = chain_run(folder, "nominal", cap, stop, step, nominal_control(), swing)
    names = [f"out_rise{k}" for k in range(1, DUTY_CYCLES + 2)] + [f"out_fall{k}" for k in range(1, DUTY_CYCLES + 1)]
    blocks = ("power_halve_avg", "power_convert_avg", "power_count_avg")
    names += ["fb_start", "fb_end", "in_start", "in_end", "lo_cos_part", "lo_sin_part", *blocks]
    found = sim.measures(text, names)
    high = sum(found[f"out_fall{k}"] - found[f"out_rise{k}"] for k in range(1, DUTY_CYCLES + 1))
    duty = high / (found[f"out_rise{DUTY_CYCLES + 1}"] - found["out_rise1"])
    f_in = 8 * POWER_FB_PERIODS / (found["in_end"] - found["in_start"])
    check_steps(step, f_in, "Divider input")
    print("Power by block: " + ", ".join(f"{block} {found[f'power_{key}_avg'] * 1e6:.1f} uW" for block, key in
                                         (("cml_div2", "halve"), ("cml2cmos", "convert"), ("tspc_div4", "count"))))
    swing = swing_mvppd(found["lo_cos_part"], found["lo_sin_part"], found["fb_end"] - found["fb_start"]) / 1e3
    return f_in, duty, sum(found[name] for name in blocks), swing


def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder = sim.work_folder("divider")
    conditions = sim.conditions()
    print(f"Divider testbench at corner {sim.corner_name()} ({conditions['process']}, {conditions['vdd']} V, "
          f"{conditions['temp']:g} C) in {folder}")
    print(f"Settling rule: figures are read from the first fb edge after {SETTLE_S * 1e9:.0f} ns, once the chain "
          "has powered up from its 1 ns supply ramps and cml2cmos has biased itself")

    print(f"Settling the fed ring at band {SWING_BAND} and vctrl {SWING_CONTROL:g} vdd for the stimulus's swing")
    point = fed_swing(folder)
    clock = point["vring"]
    print(f"The fed ring settles at vring {clock * 1e3:.1f} mV ({point['frequency'] * 1e-9:.3f} GHz), so the "
          f"stimulus's buffers are scaled by {scale(clock):.4f} and the divider's clock swings 0 to "
          f"{clock * 1e3:.1f} mV")

    print("Tuning the stimulus ring")
    caps = tune(folder, clock)

    print("Running the chain near 3.5 GHz")
    f_fast, fast_ok = divides(folder, "fast", caps[TARGET_FAST_HZ], TARGET_FAST_HZ, clock)
    print("Running the chain near 1.2 GHz")
    f_slow, slow_ok = divides(folder, "slow", caps[TARGET_SLOW_HZ], TARGET_SLOW_HZ, clock)
    print("Running the chain at 2.0 GHz for duty cycle, swing and power")
    f_nominal, duty, power, swing = nominal(folder, caps[TARGET_NOMINAL_HZ], clock)
    print(f"Nominal case ran at {f_nominal * 1e-9:.3f} GHz")

    print(f"ngspice used {sim.children_cpu():.1f} CPU seconds in all")
    print(f"clock_swing_mv = {clock * 1e3:.1f}")
    print(f"div8_ok_3g5 = {int(fast_ok)}")
    print(f"div8_ok_1g2 = {int(slow_ok)}")
    print(f"f_in_ghz_max = {f_fast * 1e-9:.4f}")
    print(f"f_in_ghz_min = {f_slow * 1e-9:.4f}")
    print(f"duty_pct_1g = {duty * 100:.2f}")
    print(f"lo_fundamental_mvppd = {swing * 1e3:.1f}")
    print(f"power_div_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()

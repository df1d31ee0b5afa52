# Bias reference bench

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringlib  # noqa: E402
from loopdeck import TAPS, reference_currents, select, select_ports  # noqa: E402
from model import measure, sim  # noqa: E402

# Stop at code 20, because at ss, -40 C, 0.665 V, where the trim lands near code 15, code 25 leaves the output
# device 101 mV and code 27 under 4kT/q of Vsd. The hot conditions that trim into the twenties keep their headroom.
CODES = (0, 16, 20)
LOOPS = ("main", "rep")
WORKERS = 2

# supply ramp
RAMP_S = 1e-9
RAMP_STOP_S = 1e-6
RAMP_MAX_STEP_S = 2e-9
START_BAND = 0.01
WINDOW_S = 100e-9

# generator step from the operating point
GENERATOR_A = 25e-6
STEP_SHARE = 0.10
STEP_AT_S = 20e-9
STEP_EDGE_S = 1e-9
STEP_STOP_S = 420e-9
STEP_BAND = 100e-6

# Cap the step run's time step at 1 ns. At 2 ns the undershoot at tt and code 0 reads 114 ppm against 98 ppm at 1 ns
# and 94 ppm at 0.5 ns, which moves the settling time by 9 ns.
STEP_MAX_STEP_S = 1e-9

# Tighten reltol in the transients, and put 10 GOhm from every node to ground (under 0.1 nA). At ff and -40 C the
# generator's diode is off early in the ramp, and at tt the ramp at code 24 stopped on the generator's gate at
# 723 ns, both with "Timestep too small".
TRANSIENT_OPTIONS = "reltol=1e-4 rshunt=1e10"


# option sets tried in turn where ngspice cuts a transient's step to nothing, each with a share of the largest step
TRANSIENT_RETRIES = (("reltol=1e-4 rshunt=1e10", 1.0), ("reltol=1e-4", 1.0), ("reltol=1e-4 rshunt=1e10", 0.5),
                     ("reltol=1e-5", 0.25))


def run_transient(deck, folder, name, largest_s):
    """Run a transient deck with each option set of TRANSIENT_RETRIES in turn until one gets through."""
    for index, (options, share) in enumerate(TRANSIENT_RETRIES):
        text = deck.replace(f".option method=trap {TRANSIENT_OPTIONS}", f".option method=trap {options}")
        step = f"{largest_s:.3e}"
        text = text.replace(f" 0 {step}\n", f" 0 {share * largest_s:.3e}\n").replace(
            f".tran {step} ", f".tran {share * largest_s:.3e} ")
        try:
            return sim.run(text, folder, name)
        except sim.SimulationError as error:
            if "Timestep too small" not in str(error) or index == len(TRANSIENT_RETRIES) - 1:
                raise
            print(f"  {name} stopped on a vanishing step with {options}; running it again with "
                  f"{TRANSIENT_RETRIES[index + 1][0]} at {TRANSIENT_RETRIES[index + 1][1]:g} of its step", flush=True)


# ring feed start
RING_BAND = 16
RING_CONTROL = 0.6
FULL_SWING = 0.9
RING_STEPS = 30
RING_STOP_S = 3e-6
RING_CONFIRM_S = 300e-9
RING_HOLD_S = 100e-9
RING_TAIL_S = 240e-9
DIODE = ("Rref", "Ndiode", "Rdiode")
HELD_NODES = ("vdd", "vss", "vctrl", "band0", "band1", "band2", "band3", "band4")
LOAD_RAMP_S = 1e-9
LOAD_STEP_S = 5e-12

# Load the ring with cml_div2's mean clock capacitance, not with cml_div2. With cml_div2 on it the run at tt stopped
# on a vanishing step near 0.7 us at a 20 or 25 ps cap and near 1.1 us at 10 ps, and the 5 ps of the ring's own
# runs would take about 4 CPU minutes. Without it the run holds at 20 ps.
RING_STEP_CAP_S = 20e-12

# Run the ramp at a coarse step until vring reaches a quarter of its balance. The ring is still quiet there (it
# starts near 0.45 of vring at tt), and the first 0.4 to 0.9 us at the ring's step cost a quarter of the run's CPU.
RING_QUIET = 0.25
RING_QUIET_STEP_S = 1e-9
RING_QUIET_SWING = 1e-3

# loop break
BREAK_H = 1e9
INJECT_F = 1.0
SWEEP = "dec 20 100 10g"

# driver inputs held apart, as in the driver bench's trim sweep
INPUT_HIGH_V = 0.05
INPUT_LOW_V = 0.25


def netlist_path():
    given = os.environ.get("SIGNOFF_NETLIST")
    return Path(given) if given else sim.ROOT / "circuits" / "driver_bias.sp"


def cells(text):
    """driver_bias as this run gives it, and the driver whose tails load main_top.

    The driver comes from circuits/ when the run's netlist lacks it, as it does under signoff, whose netlist for this
    bench holds driver_bias alone.
    """
    lines = [sim.netlist(["driver_bias"])]
    if not re.search(r"(?im)^\.subckt\s+cml_driver\s", text):
        lines.append(f'.include "{sim.ROOT / "circuits" / "cml_driver.sp"}"')
    return "\n".join(lines)


def open_copy(text):
    """driver_bias renamed driver_bias_open, with each loop broken between its sensing node and its amplifier's gate.

    An inductor of 1 GH closes the loop for the operating point and opens it for AC. A 1 F capacitor from the new
    port LOOP_inject drives the amplifier's gate, LOOP_break.
    """
    text = re.sub(r"\n\+", " ", text.replace("\r", ""))
    found = re.search(r"(?ims)^\.subckt\s+driver_bias\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise sim.SimulationError(f"{netlist_path()} holds no subcircuit driver_bias")
    lines = found.group(0).split("\n")
    lines[0] = " ".join([".subckt driver_bias_open", *lines[0].split()[2:], *(f"{loop}_inject" for loop in LOOPS)])
    lines[-1] = ".ends driver_bias_open"

    # move each amplifier's gate onto the break
    for loop in LOOPS:
        places = [index for index, line in enumerate(lines) if line.split()[:1] == [f"N{loop}_amp"]]
        if len(places) != 1:
            raise sim.SimulationError(f"driver_bias holds {len(places)} devices named N{loop}_amp, not one")
        words = lines[places[0]].split()
        if words[2] != f"{loop}_drain":
            raise sim.SimulationError(f"the gate of N{loop}_amp is {words[2]}, not {loop}_drain")
        words[2] = f"{loop}_break"
        lines[places[0]] = " ".join(words)
        lines[places[0] + 1:places[0] + 1] = [f"L{loop}_break {loop}_drain {loop}_break {BREAK_H:g}",
                                              f"C{loop}_inject {loop}_break {loop}_inject {INJECT_F:g}"]
    return "\n".join(lines)


def bias_lines(code, ramp=False, cell="driver_bias", ports=()):
    """Supply, bias generator, held codes and controls, the bias block and the driver on vtail in resistive mode.

    With ramp, the supply, the generator and every held level rise from 0 V over RAMP_S.
    """
    vdd = sim.conditions()["vdd"]

    def level(name, volts):
        if ramp:
            return f"{name} dc {volts:.6g} pwl(0 0 {RAMP_S:.3e} {volts:.6g})"
        return f"{name} dc {volts:.6g}"

    bits = select(code)
    lines = [level("Vsupply vdd 0", vdd), reference_currents(ramp=RAMP_S if ramp else None)]
    lines += [level(f"V{loop}{k} {loop}_s{k} 0", vdd * bits[k]) for loop in LOOPS for k in range(TAPS)]
    lines += [level("Vmode mode 0", vdd), "Vxchg xchg 0 0"]

    # Hold the comparator in auto-zero. Its coupling capacitors leave floating nodes otherwise.
    lines += [level("Vaz az 0", vdd), "Vstrobe strobe 0 0"]
    lines.append(f"Xbias iref50 irb irr {select_ports()} mode strobe az xchg comp vtail vbn vdd 0 "
                 + " ".join([*ports, cell]))
    lines += [level("Vinp inp 0", vdd - INPUT_HIGH_V), level("Vinn inn 0", vdd - INPUT_LOW_V),
              "Xdriver inp inn outp outn vtail vdd 0 cml_driver"]
    return "\n".join(lines)


def code_lines(code):
    vdd = sim.conditions()["vdd"]
    bits = select(code)
    return [f"alter V{loop}{k} dc = {vdd * bits[k]:.6g}" for loop in LOOPS for k in range(TAPS)]


def settle_time(time, values, final, band):
    """Time of the first sample after which values stay within band (relative) of final, or None."""
    outside = np.abs(np.asarray(values) / final - 1) > band
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1] + 1])


def window(table, name, start, stop):
    """The samples of one column from start to stop."""
    keep = (table["time"] >= start) & (table["time"] <= stop)
    if keep.sum() < 2:
        raise sim.SimulationError(f"fewer than two samples of {name} from {start:.4g} to {stop:.4g} s")
    return table[name][keep]


def loop_figures(frequency, gain):
    """Low-frequency gain (dB), unity frequency and least phase margin of a complex loop gain T.

    The unity frequency is the last at which |T| falls through 1. The margin is taken at every crossing of 1, and
    the least is kept. The gain margin is None where the phase stays above -180 degrees over the sweep.
    """
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise ValueError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, under 1")
    if abs(phase[0]) > 90:
        raise ValueError(f"the loop gain's phase is {phase[0]:.0f} degrees at {frequency[0]:.3g} Hz, so the loop "
                         "feeds back positively")

    # interpolate each crossing of 1 in log frequency and log gain
    level = np.log(magnitude)
    crossings = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[index] / (level[index] - level[index + 1])
        where = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
        crossings.append((where, 180 + phase[index] + share * (phase[index + 1] - phase[index]),
                          level[index] > level[index + 1]))
    falling = [where for where, _, down in crossings if down]
    if not falling:
        raise ValueError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")

    # gain margin at the first phase of -180 degrees
    gain_margin = None
    beyond = np.nonzero(phase <= -180)[0]
    if beyond.size and beyond[0] > 0:
        index = beyond[0] - 1
        share = (-180 - phase[index]) / (phase[index + 1] - phase[index])
        gain_margin = -20 / np.log(10) * (level[index] + share * (level[index + 1] - level[index]))
    return {"dc_db": 20 * np.log10(magnitude[0]), "unity_hz": falling[-1],
            "margin_deg": min(margin for _, margin, _ in crossings), "gain_margin_db": gain_margin}


def least_gain_margin(loops):
    """The broken loop with the least gain margin, or None where every phase stays above -180 degrees."""
    found = [entry for entry in loops if entry["gain_margin_db"] is not None]
    return min(found, key=lambda entry: entry["gain_margin_db"]) if found else None


def bias_diode(text):
    """driver_bias's 50 uA diode, which gives vbn from iref50, as the run's netlist holds it."""
    text = re.sub(r"\n\+", " ", text.replace("\r", ""))
    found = re.search(r"(?ims)^\.subckt\s+driver_bias\s.*?^\.ends\b", text)
    if not found:
        raise sim.SimulationError(f"{netlist_path()} holds no subcircuit driver_bias")
    lines = [line for line in found.group(0).split("\n") if line.split()[:1] and line.split()[0] in DIODE]
    if sorted(line.split()[0] for line in lines) != sorted(DIODE):
        raise sim.SimulationError(f"driver_bias holds {len(lines)} of its diode's parts {', '.join(DIODE)}")
    return "\n".join(lines)


def clock_load(corner, text, vring):
    """The mean capacitance (F) that cml_div2 puts on each clock input over a swing from 0 to vring, from the charge
    the clocks draw in 1 ns ramps up and down."""
    vdd = sim.conditions()["vdd"]
    ramp = LOAD_RAMP_S
    deck = f"""* cml_div2 clock load over a swing of {vring:.4f} V
{sim.header(corner)}
{sim.netlist(["cml_div2"])}
Vground vss 0 0
Vsupply vdd 0 {vdd:.6g}
Iref 0 iref50 50u
{bias_diode(text)}
Vclkp clkp 0 pwl(0 0 {ramp:.3e} 0 {2 * ramp:.3e} {vring:.6f} {3 * ramp:.3e} {vring:.6f} {4 * ramp:.3e} 0)
Vclkn clkn 0 pwl(0 {vring:.6f} {ramp:.3e} {vring:.6f} {2 * ramp:.3e} 0 {3 * ramp:.3e} 0 {4 * ramp:.3e} {vring:.6f})
Xdivider clkp clkn divp divn vbn vdd vss cml_div2
Cdivp divp 0 2f
Cdivn divn 0 2f
.option method=trap
.tran {LOAD_STEP_S:.3e} {5 * ramp:.3e} 0 {LOAD_STEP_S:.3e}
.control
run
meas tran charge_up integ i(vclkp) from={ramp:.3e} to={2.5 * ramp:.3e}
meas tran charge_down integ i(vclkp) from={3 * ramp:.3e} to={4.5 * ramp:.3e}
.endc
.end
"""
    log = sim.run(deck, sim.work_folder("references"), "clock_load")
    found = sim.measures(log, ["charge_up", "charge_down"])
    return load_capacitance(found["charge_up"], found["charge_down"], vring)


def load_capacitance(charge_up, charge_down, swing):
    """The mean capacitance of an input from the charges its source delivers on a rise and a fall of swing.

    A source's branch current is negative while it charges the input, so the rise reads a negative charge.
    """
    if not swing > 0:
        raise ValueError(f"no capacitance from a swing of {swing} V")
    rise, fall = -charge_up / swing, charge_down / swing
    if not (rise > 0 and fall > 0):
        raise ValueError(f"the input took {charge_up:.3g} C rising and {charge_down:.3g} C falling, "
                         "which is no capacitive load")
    return (rise + fall) / 2


def period_figures(time, vring, outp, outn):
    """vring's mean and outp's peak-to-peak over each period of outp - outn, between rising zero crossings.

    Returns the crossings (s), and the mean (V) and swing (V) of each period between them.
    """
    time, vring, outp = np.asarray(time, float), np.asarray(vring, float), np.asarray(outp, float)
    edges = measure.crossings(time, outp - np.asarray(outn, float), 0.0)
    if edges.size < 2:
        raise ValueError("outp - outn crosses zero rising fewer than twice")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (vring[1:] + vring[:-1]) / 2)))
    means = np.diff(np.interp(edges, time, integral)) / np.diff(edges)
    places = np.searchsorted(time, edges)
    swings = np.array([np.ptp(outp[start:max(stop, start + 1)]) for start, stop in zip(places[:-1], places[1:])])
    return edges, means, swings


def settled_tail(time, values, span):
    """The value that a settling tail tends to, from its means over three equal windows that end the last span (s).

    The three means are taken as samples of one decaying exponential (Aitken's extrapolation). A tail that moves
    by under 10 ppm over the span is taken as settled at its last mean. A tail that turns back or does not slow
    down raises ValueError.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size < 2 or time[-1] - time[0] < span:
        raise ValueError(f"the run is shorter than the tail of {1e9 * span:.0f} ns")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    bounds = time[-1] - span * np.array([1, 2 / 3, 1 / 3, 0])
    first, second, third = np.diff(np.interp(bounds, time, integral)) / (span / 3)
    if abs(third - first) <= 1e-5 * abs(third):
        return float(third)
    earlier, later = second - first, third - second
    if earlier * later <= 0 or abs(later) >= abs(earlier):
        raise ValueError(f"the tail's means {first:.6g}, {second:.6g} and {third:.6g} do not settle")
    return float(third - later ** 2 / (later - earlier))


def supply_start(time, vring, outp, outn, settled, band, full_swing, hold):
    """The end of the last period in which vring's mean lies outside band (relative) of settled or outp swings
    less than full_swing of settled.

    Every later period must hold both, and the run must go on for hold (s) after the start. Returns the start (s),
    or raises ValueError with the reason.
    """
    if not settled > 0:
        raise ValueError(f"no start against a settled vring of {settled} V")
    edges, means, swings = period_figures(time, vring, outp, outn)
    bad = (np.abs(means / settled - 1) > band) | (swings < full_swing * settled)
    if bad[-1]:
        raise ValueError(f"the last period before {1e9 * edges[-1]:.1f} ns has vring at {1e3 * means[-1]:.2f} mV "
                         f"and a swing of {1e3 * swings[-1]:.0f} mV, against {1e3 * settled:.2f} mV settled")
    start = float(edges[np.nonzero(bad)[0][-1] + 1]) if bad.any() else float(edges[0])
    if start > time[-1] - hold:
        raise ValueError(f"vring and the ring hold from {1e9 * start:.1f} ns, less than {1e9 * hold:.0f} ns "
                         f"before the run ends at {1e9 * time[-1]:.1f} ns")
    return start


def ring_start_deck(corner, text, load, step, stop, control, start=None):
    """ring_feed and the ring, loaded by cml_div2's clock capacitance, on the bench's generator and diode.

    Without start, the supply, the generator and the held controls rise from 0 V over RAMP_S. With start (node
    voltages), they sit at their final levels and every other node begins where start holds it.
    """
    vdd = sim.conditions()["vdd"]

    def level(name, volts):
        if start is None:
            return f"{name} dc {volts:.6g} pwl(0 0 {RAMP_S:.3e} {volts:.6g})"
        return f"{name} dc {volts:.6g}"

    bits = ringlib.band_bits(RING_BAND)
    held = "" if start is None else "\n".join(f".ic v({node})={volts:.9g}" for node, volts in start.items()
                                              if node not in HELD_NODES)
    return f"""* ring feed start, band {RING_BAND}
{sim.header(corner)}
{sim.netlist(["ring_feed", "ring_vco"])}
Vground vss 0 0
{level("Vsupply vdd 0", vdd)}
{reference_currents(outputs=("iref50",), ramp=RAMP_S if start is None else None)}
{bias_diode(text)}
{level("Vcontrol vctrl 0", RING_CONTROL * vdd)}
{chr(10).join(level(f"Vband{bit} band{bit} 0", vdd * value) for bit, value in enumerate(bits))}
Xfeed vbn vring vdd 0 ring_feed
Xring vctrl band0 band1 band2 band3 band4 outp outn vring 0 ring_vco
Cloadp outp 0 {load:.4e}
Cloadn outn 0 {load:.4e}
{held}
.option method=trap
.tran {step:.3e} {stop:.4e} 0 {step:.3e}
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
{control}
rusage everything
.endc
.end
"""


def quiet_control(level):
    """Stop where vring reaches level, and write the ring's nodes and then every node."""
    return f"""stop when v(vring) > {level:.6f}
run
wrdata ring_quiet.txt v(vring) v(outp) v(outn)
wrdata ring_quiet_nodes.txt all"""


def running_control(threshold, stop):
    """Stop RING_CONFIRM_S after vring first reaches threshold, or at stop, and write the ring's nodes."""
    return f"""save v(vring) v(outp) v(outn)
stop when v(vring) > {threshold:.6f}
run
let entry = time[length(time) - 1]
print entry
if entry < {stop * (1 - 1e-6):.6e}
  let until = entry + {RING_CONFIRM_S:.3e}
  delete all
  stop when time > $&until
  resume
end
wrdata ring_start.txt v(vring) v(outp) v(outn)"""


def ring_start_run(corner, text):
    """ring_feed with the ring as its load from a supply ramp, in two runs: a coarse one while the ring is quiet
    and a fine one from its last point.

    The settled vring is extrapolated from the run's own tail. The ring's balance on its feed from held runs gives
    the step, the run's stop and a comparison.
    """
    vdd = sim.conditions()["vdd"]
    folder = sim.work_folder("references")
    point = ringlib.balance(RING_BAND, RING_CONTROL * vdd, folder / "ring_balance")
    balanced = point["vring"]
    load = clock_load(corner, text, balanced)
    step = min(RING_STEP_CAP_S, 1 / (RING_STEPS * point["frequency"]))
    result = {"balanced": balanced, "frequency": point["frequency"], "load": load, "step": step}

    # ramp while the ring is quiet
    deck = ring_start_deck(corner, text, load, RING_QUIET_STEP_S, RING_STOP_S, quiet_control(RING_QUIET * balanced))
    sim.run(deck, folder, "ring_quiet")
    quiet = sim.read_table(folder / "ring_quiet.txt", ["vring", "outp", "outn"])
    handover = float(quiet["time"][-1])
    start = last_sample(folder / "ring_quiet_nodes.txt", handover)
    (folder / "ring_quiet_nodes.txt").unlink()
    swing = float(np.max(np.abs(quiet["outp"] - quiet["outn"])))
    result.update(handover=handover, quiet_swing=swing)
    if quiet["vring"][-1] < RING_QUIET * balanced or swing > RING_QUIET_SWING:
        result["error"] = (f"the ring feed's coarse run ends at {1e9 * handover:.1f} ns with vring at "
                           f"{1e3 * quiet['vring'][-1]:.1f} mV and outp - outn up to {1e3 * swing:.2f} mV")
        return result

    # Run on from the handover at the ring's step. Halve it once where the kit's gate tunnelling collapses it.
    remaining = RING_STOP_S - handover
    control = running_control((1 - START_BAND) * balanced, remaining)
    for attempt in range(2):
        try:
            sim.run(ring_start_deck(corner, text, load, step, remaining, control, start), folder, "ring_start")
            break
        except sim.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt:
                raise
            print(f"  the ring feed's start stopped on a vanishing step at {1e12 * step:.1f} ps; running it again "
                  f"at {0.5e12 * step:.1f} ps", flush=True)
            step /= 2
    running = sim.read_table(folder / "ring_start.txt", ["vring", "outp", "outn"])
    table = {name: np.concatenate((quiet[name][:-1], running[name] + (handover if name == "time" else 0)))
             for name in ("time", "vring", "outp", "outn")}
    result.update(step=step, end=float(table["time"][-1]))

    # read the start against the run's own settled vring
    try:
        settled = settled_tail(table["time"], table["vring"], RING_TAIL_S)
        result["settled"] = settled
        result["start"] = supply_start(table["time"], table["vring"], table["outp"], table["outn"], settled,
                                       START_BAND, FULL_SWING, RING_HOLD_S)
    except ValueError as error:
        result["error"] = f"the ring feed's start: {error}"
    return result


def report_ring_start(run):
    print(f"  band {RING_BAND} at vctrl {RING_CONTROL:g} vdd: {1e3 * run['balanced']:.2f} mV and "
          f"{1e-9 * run['frequency']:.3f} GHz from the held runs, clock load {1e15 * run['load']:.2f} fF a side")
    print(f"  coarse run to {1e9 * run['handover']:.1f} ns with outp - outn within {1e3 * run['quiet_swing']:.2f} mV"
          + (f", then {1 / (run['step'] * run['frequency']):.0f} steps a cycle to {1e9 * run['end']:.1f} ns"
             if "end" in run else ""))
    if "settled" in run:
        start = f"{1e9 * run['start']:.1f} ns" if "start" in run else "never"
        print(f"  vring tends to {1e3 * run['settled']:.2f} mV "
              f"({100 * (run['settled'] / run['balanced'] - 1):+.2f} % from the held runs), within "
              f"{100 * START_BAND:g} % of it at full swing from {start}")


def nodeset_lines(start):
    """.nodeset lines that start an operating point at the given node voltages."""
    return "\n".join(f".nodeset v({node})={volts:.9g}" for node, volts in start.items())


def operating_point(corner, text, code, start):
    """main_top and rep_top at the operating point of the held supply and generator, started from start."""
    name = f"op{code}"
    deck = f"""* bias references at their operating point, code {code}
{sim.header(corner)}
{cells(text)}
.option {TRANSIENT_OPTIONS}
{bias_lines(code)}
{nodeset_lines(start)}
.control
op
let final_main = v(xbias.main_top)
let final_rep = v(xbias.rep_top)
print final_main final_rep
.endc
.end
"""
    log = sim.run(deck, sim.work_folder("references"), name)
    return sim.measures(log, ["final_main", "final_rep"])


def last_sample(path, until):
    """Every node voltage of a wrdata file of all vectors at its last time point, which must reach until."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise sim.SimulationError(f"no data in {path}")
    with path.open("rb") as handle:
        heading = handle.readline().decode().split()
        handle.seek(max(0, path.stat().st_size - 200 * len(heading)))
        rows = handle.read().decode(errors="replace").strip().split("\n")
    try:
        values = [float(word) for word in rows[-1].split()]
    except ValueError:
        raise sim.SimulationError(f"the last line of {path} is not numbers") from None
    if len(values) != len(heading) or not np.all(np.isfinite(values)):
        raise sim.SimulationError(f"the last line of {path} has {len(values)} values for {len(heading)} columns, "
                                  "or one that is not a number")
    if values[0] < until * (1 - 1e-6):
        raise sim.SimulationError(f"{path} ends at {values[0]:.4g} s, before {until:.4g} s")
    return {name: value for name, value in zip(heading[1:], values[1:]) if "#" not in name}


def ramp_run(corner, text, code):
    """main_top and rep_top from a 0 V supply, the operating point started from the ramp's end, and that start."""
    name = f"ramp{code}"
    probes = "v(xbias.main_top) v(xbias.rep_top)"
    deck = f"""* bias references from a supply ramp, code {code}
{sim.header(corner)}
{cells(text)}
.option method=trap {TRANSIENT_OPTIONS}
{bias_lines(code, ramp=True)}
.tran {RAMP_MAX_STEP_S:.3e} {RAMP_STOP_S:.4e} 0 {RAMP_MAX_STEP_S:.3e}
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata {name}.txt {probes}
wrdata {name}_nodes.txt all
.endc
.end
"""
    folder = sim.work_folder("references")
    run_transient(deck, folder, name, RAMP_MAX_STEP_S)
    table = sim.read_table(folder / f"{name}.txt", list(LOOPS), until=RAMP_STOP_S)

    # Start the operating point from the ramp's last sample of every node. From a cold start at ff and at ss, -40 C,
    # 0.665 V, ngspice's gmin and source stepping fail, and its transient op ends on NaN or with the supply at its
    # PWL start of 0 V, which reads as the zero-current state but is no solution of the deck. With only the loop
    # nodes set, Newton's method still failed there.
    start = last_sample(folder / f"{name}_nodes.txt", RAMP_STOP_S)

    # keep the last sample alone, since every node over the whole ramp takes 10 MB
    (folder / f"{name}_end.txt").write_text("\n".join(f"{node} {volts:.9g}" for node, volts in start.items()) + "\n")
    (folder / f"{name}_nodes.txt").unlink()
    final = operating_point(corner, text, code, start)
    result = {"code": code, "start_point": start}
    for loop in LOOPS:
        target = final[f"final_{loop}"]
        settled = settle_time(table["time"], table[loop], target, START_BAND)
        last = window(table, loop, RAMP_STOP_S - WINDOW_S, RAMP_STOP_S)
        result[loop] = {"final": target, "start": settled, "ripple": 1e6 * np.ptp(last) / target,
                        "offset": 1e6 * (np.mean(last) / target - 1)}
        if settled is None or settled > RAMP_STOP_S - WINDOW_S:
            result[loop]["error"] = (f"{loop}_top at code {code} is not within {100 * START_BAND:g} % of its "
                                     f"operating point of {1e3 * target:.2f} mV by "
                                     f"{1e9 * (RAMP_STOP_S - WINDOW_S):.0f} ns")
    return result


def step_run(corner, text, code, start):
    """The generator's own current stepped up with the loops running, from the operating point, and the operating
    point at the stepped current, both started from start."""
    name = f"step{code}"
    extra = STEP_SHARE * GENERATOR_A
    nodes = list(LOOPS) + ["vbn"]
    probes = "v(xbias.main_top) v(xbias.rep_top) v(vbn)"
    deck = f"""* bias references under a step of the generator current, code {code}
{sim.header(corner)}
{cells(text)}
.option method=trap {TRANSIENT_OPTIONS}
{bias_lines(code)}
{nodeset_lines(start)}
Istep generator_gate 0 pwl(0 0 {STEP_AT_S:.4e} 0 {STEP_AT_S + STEP_EDGE_S:.4e} {extra:.6g})
.tran {STEP_MAX_STEP_S:.3e} {STEP_STOP_S:.4e} 0 {STEP_MAX_STEP_S:.3e}
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save {probes}
run
wrdata {name}.txt {probes}
alter istep dc = {extra:.6g}
op
let stepped_main = v(xbias.main_top)
let stepped_rep = v(xbias.rep_top)
let stepped_vbn = v(vbn)
print stepped_main stepped_rep stepped_vbn
.endc
.end
"""
    folder = sim.work_folder("references")
    log = run_transient(deck, folder, name, STEP_MAX_STEP_S)
    stepped = sim.measures(log, [f"stepped_{node}" for node in nodes])
    table = sim.read_table(folder / f"{name}.txt", nodes, until=STEP_STOP_S)
    after = table["time"] >= STEP_AT_S
    result = {"code": code}
    for node in nodes:
        # the transient starts at the operating point before the step
        start = table[node][0]
        before = np.mean(window(table, node, 0, STEP_AT_S))
        settled = np.mean(window(table, node, STEP_STOP_S - WINDOW_S, STEP_STOP_S))
        target = stepped[f"stepped_{node}"]
        entry = {"change": settled / before - 1, "static": target / start - 1}
        if node in LOOPS:
            settle = settle_time(table["time"][after], table[node][after], target, STEP_BAND)
            entry["peak"] = np.max(np.abs(table[node][after] / target - 1))
            entry["settle"] = None if settle is None else settle - STEP_AT_S
            if settle is None or settle > STEP_STOP_S - WINDOW_S:
                entry["error"] = (f"{node}_top at code {code} does not stay within {1e6 * STEP_BAND:g} ppm of its "
                                  f"operating point at the stepped current before the last {1e9 * WINDOW_S:.0f} ns")
        result[node] = entry
    return result


def ac_run(corner, text, code, start):
    """Each loop's gain at one code, broken at its amplifier's gate, with the driver's tails on main_top, from an
    operating point started from start."""
    name = f"loops{code}"
    gains = " ".join(f"real(gain_{loop}) imag(gain_{loop})" for loop in LOOPS)
    steps = code_lines(code) + [f"ac {SWEEP}"]
    steps += [f"let gain_{loop} = -v(xbias.{loop}_drain)/v(xbias.{loop}_break)" for loop in LOOPS]
    steps.append(f"wrdata {name}.txt {gains}")
    newline = "\n"

    # Inject both loops in one sweep. Injecting one at a time moved T by under 1e-8 at tt.
    deck = f"""* bias reference loops broken at the amplifier gates, code {code}
{sim.header(corner)}
{cells(text)}
{open_copy(text)}
.option method=trap rshunt=1e10
{bias_lines(CODES[0], cell="driver_bias_open", ports=[f"{loop}_inject" for loop in LOOPS])}
{newline.join(f"V{loop}_inject {loop}_inject 0 dc 0 ac 1" for loop in LOOPS)}
{nodeset_lines(start)}
.control
set wr_singlescale
set wr_vecnames
{newline.join(steps)}
.endc
.end
"""
    folder = sim.work_folder("references")
    sim.run(deck, folder, name)
    results = []
    columns = [f"{part}_{loop}" for loop in LOOPS for part in ("real", "imag")]
    table = sim.read_table(folder / f"{name}.txt", columns)
    for loop in LOOPS:
        gain = table[f"real_{loop}"] + 1j * table[f"imag_{loop}"]
        try:
            results.append({"code": code, "loop": loop, **loop_figures(table["time"], gain)})
        except ValueError as error:
            results.append({"code": code, "loop": loop, "dc_db": 20 * np.log10(np.abs(gain[0])),
                            "error": f"the {loop} loop at code {code}: {error}"})
    return results


def code_run(corner, text, code):
    """The ramp at one code, then the generator step and the broken loops from the ramp's end."""
    found = {"ramp": ramp_run(corner, text, code)}
    start = found["ramp"]["start_point"]
    for kind, run in (("step", step_run), ("broken loops", ac_run)):
        try:
            found[kind] = run(corner, text, code, start)
        except sim.SimulationError as error:
            found[kind] = error
    return found


def report_ramp(run):
    for loop in LOOPS:
        entry = run[loop]
        start = "never" if entry["start"] is None else f"from {1e9 * entry['start']:.1f} ns"
        print(f"  code {run['code']:2d}, {loop}_top: {1e3 * entry['final']:.2f} mV at the operating point, within "
              f"{100 * START_BAND:g} % {start}, last {1e9 * WINDOW_S:.0f} ns {entry['ripple']:.2f} ppm peak to "
              f"peak and {entry['offset']:+.2f} ppm from the operating point")


def report_step(run):
    for loop in LOOPS:
        entry = run[loop]
        settle = "never" if entry["settle"] is None else f"{1e9 * entry['settle']:.1f} ns after the edge"
        print(f"  code {run['code']:2d}, {loop}_top: {1e6 * entry['change']:+.2f} ppm after settling "
              f"({1e6 * entry['static']:+.2f} ppm between operating points), peak {1e6 * entry['peak']:.0f} ppm, "
              f"within {1e6 * STEP_BAND:g} ppm {settle}")
    entry = run["vbn"]
    print(f"  code {run['code']:2d}, vbn: {100 * entry['change']:+.3f} % after settling "
          f"({100 * entry['static']:+.3f} % between operating points)")


def report_loop(entry):
    if "error" in entry:
        print(f"  code {entry['code']:2d}, {entry['loop']} loop: {entry['dc_db']:.1f} dB at 100 Hz, so no margin")
        return
    margin = entry["gain_margin_db"]
    margin = f"{margin:.1f} dB of gain margin" if margin is not None else "phase above -180 degrees to 10 GHz"
    print(f"  code {entry['code']:2d}, {entry['loop']} loop: {entry['dc_db']:.1f} dB at 100 Hz, unity at "
          f"{1e-6 * entry['unity_hz']:.2f} MHz, {entry['margin_deg']:.1f} degrees of phase margin, {margin}")


def main():
    corner = sim.corner_name()
    conditions = sim.conditions()
    print(f"Bias reference bench at corner {corner} ({conditions['process']}, {conditions['vdd']:g} V, "
          f"{conditions['temp']:g} C), resistive mode with the driver's tails on main_top.")
    print(f"Settling rule for the ramp: vdd and the bias generator rise from 0 V over {1e9 * RAMP_S:g} ns with "
          f"every code and control held. The start time is the first time after which main_top and rep_top stay "
          f"within {100 * START_BAND:g} % of the operating point at the held supply and generator up to {1e9 * RAMP_STOP_S:.0f} ns, and "
          f"it must fall before the last {1e9 * WINDOW_S:.0f} ns, over which the peak-to-peak is read.")
    print(f"Settling rule for the step: from the operating point, the generator's own {1e6 * GENERATOR_A:g} uA "
          f"rises {100 * STEP_SHARE:g} % in {1e9 * STEP_EDGE_S:g} ns at {1e9 * STEP_AT_S:g} ns. The settling time "
          f"runs from the edge until both tops stay within {1e6 * STEP_BAND:g} ppm of the operating point at the "
          f"stepped current, and must end before the last {1e9 * WINDOW_S:.0f} ns to {1e9 * STEP_STOP_S:.0f} ns. "
          f"The change is the mean over those {1e9 * WINDOW_S:.0f} ns against the mean before the edge.")
    print(f"Operating points: every one (the ramp's reference, the step's start and stepped point, and the broken "
          f"loops') starts from .nodeset at the ramp's last sample of every node, because ngspice's "
          f"own homotopy can end at a state that is no solution of the deck. Each is then solved to ngspice's "
          f"tolerances, and the ramp's settling rule checks that the ramp's end lies within {100 * START_BAND:g} % "
          f"of it.")
    print(f"Loop gain T = -v(sensing node)/v(amplifier gate), with a {BREAK_H:g} H break and a {INJECT_F:g} F "
          f"injection at the gate of Nmain_amp and Nrep_amp, swept {SWEEP}.")
    print(f"Settling rule for the ring's feed: ring_feed drives the ring at band {RING_BAND} and vctrl "
          f"{RING_CONTROL:g} vdd, its outputs loaded by cml_div2's mean clock capacitance, with vbn from driver_bias's "
          f"diode on the generator's 50 uA. The supply, the generator and the controls rise from 0 V over "
          f"{1e9 * RAMP_S:g} ns. A coarse run ({1e9 * RING_QUIET_STEP_S:g} ns steps) lasts while vring is under "
          f"{100 * RING_QUIET:g} % of the ring's balance on its feed from held runs and the ring is quiet, then a "
          f"run of {RING_STEPS} steps a cycle (at most {1e12 * RING_STEP_CAP_S:g} ps) goes on to "
          f"{1e9 * RING_CONFIRM_S:.0f} ns after vring first reaches {100 * (1 - START_BAND):g} % of that balance, "
          f"or to {1e9 * RING_STOP_S:.0f} ns. The settled vring is extrapolated from its means over the last "
          f"{1e9 * RING_TAIL_S:.0f} ns in thirds. The start is the first ring period after which every period's "
          f"mean vring lies within {100 * START_BAND:g} % of it and outp swings at least {100 * FULL_SWING:g} % of "
          f"it, and must come {1e9 * RING_HOLD_S:.0f} ns before the run's end.")
    text = netlist_path().read_text(errors="replace")

    # run the codes, two at a time
    print(f"Running the codes {', '.join(map(str, CODES))}, {WORKERS} at a time: at each a supply ramp, then the "
          f"operating point, a generator step and the broken loops, each started from the ramp's end.")
    with ThreadPoolExecutor(WORKERS) as pool:
        feed = pool.submit(ring_start_run, corner, text)
        futures = [pool.submit(code_run, corner, text, code) for code in CODES]
        results, failures = {}, []
        for code, future in zip(CODES, futures):
            try:
                found = future.result()
            except sim.SimulationError as error:
                found = {"ramp": error}
            for kind in ("ramp", "step", "broken loops"):
                if kind not in found:
                    failures.append(f"the {kind} at code {code} was not run, because its ramp failed")
                elif isinstance(found[kind], sim.SimulationError):
                    failures.append(f"the {kind} at code {code} failed: {found[kind]}")
                    print(f"The {kind} at code {code} failed.")
                else:
                    results[kind, code] = found[kind]
                    print(f"Finished the {kind} at code {code}.")
        try:
            ring = feed.result()
            print("Finished the ring feed's start.")
        except (sim.SimulationError, ValueError) as error:
            ring = None
            failures.append(f"the ring feed's start failed: {error}")
            print("The ring feed's start failed.")

    # report each analysis
    ramps = [results[key] for key in results if key[0] == "ramp"]
    steps = [results[key] for key in results if key[0] == "step"]
    loops = [entry for key in results if key[0] == "broken loops" for entry in results[key]]
    print("Supply ramp:")
    for run in ramps:
        report_ramp(run)
    print(f"Step of the generator to {1e6 * GENERATOR_A * (1 + STEP_SHARE):g} uA:")
    for run in steps:
        report_step(run)
    print("Broken loops:")
    for entry in loops:
        report_loop(entry)
    if ring is not None:
        print("Ring feed from the supply ramp:")
        report_ring_start(ring)
        if "error" in ring:
            failures.append(ring["error"])

    # Print no figure unless every code and loop gave its own, so that a missing one never passes.
    failures += [run[loop]["error"] for run in ramps + steps for loop in LOOPS if "error" in run[loop]]
    failures += [entry["error"] for entry in loops if "error" in entry]
    if failures:
        print(f"ngspice used {sim.children_cpu():.1f} CPU seconds in all.")
        raise sim.SimulationError(f"{len(failures)} measurements could not be read: " + "; ".join(failures))

    # gather the figures
    start_ns = max(1e9 * run[loop]["start"] for run in ramps for loop in LOOPS)
    ripple = max(run[loop]["ripple"] for run in ramps for loop in LOOPS)
    change = max(abs(1e6 * run[loop]["change"]) for run in steps for loop in LOOPS)
    static = max(abs(1e6 * run[loop]["static"]) for run in steps for loop in LOOPS)
    settle_ns = max(1e9 * run[loop]["settle"] for run in steps for loop in LOOPS)
    vbn_pct = max(100 * run["vbn"]["change"] for run in steps)
    worst = min(loops, key=lambda entry: entry["margin_deg"])
    unity = min(entry["unity_hz"] for entry in loops)
    dc_db = min(entry["dc_db"] for entry in loops)
    print(f"vbn, which sets the tails in fallback mode, moves {vbn_pct:.2f} %, {1e4 * vbn_pct / change:.0f} times "
          f"as much as the worse top.")
    print(f"The least phase margin is the {worst['loop']} loop's at code {worst['code']}, "
          f"{worst['margin_deg']:.1f} degrees at {1e-6 * worst['unity_hz']:.2f} MHz.")
    least = least_gain_margin(loops)
    if least is None:
        print("The phase of every loop stays above -180 degrees to 10 GHz, so no loop has a gain margin to read.")
    else:
        print(f"The least gain margin is the {least['loop']} loop's at code {least['code']}, "
              f"{least['gain_margin_db']:.1f} dB.")
    print(f"ngspice used {sim.children_cpu():.1f} CPU seconds in all.")
    print(f"start_ns = {start_ns:.1f}")
    print(f"ring_supply_start_ns = {1e9 * ring['start']:.1f}")
    print(f"start_ripple_ppm = {ripple:.3f}")
    print(f"step_change_ppm = {change:.3f}")
    print(f"step_static_ppm = {static:.3f}")
    print(f"step_settle_ns = {settle_ns:.1f}")
    print(f"vbn_step_pct = {vbn_pct:.3f}")
    print(f"phase_margin_deg = {worst['margin_deg']:.1f}")
    if least is not None:
        print(f"gain_margin_db = {least['gain_margin_db']:.1f}")
    print(f"unity_mhz = {1e-6 * unity:.3f}")
    print(f"loop_gain_db = {dc_db:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, OSError, ValueError) as error:
        print(f"Bias reference bench failed: {error}", file=sys.stderr)
        sys.exit(1)

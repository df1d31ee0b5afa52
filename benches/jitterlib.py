"""Jitter estimate runs"""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import chainlib  # noqa: E402
import cplib  # noqa: E402
import loopdeck  # noqa: E402
import ringlib  # noqa: E402
from model import jitter, loop, measure, sim  # noqa: E402

F_RING = 2.0e9
N = 8
PERIOD = loopdeck.PERIOD
STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 10
FIT_START = 7
KICKS = 30
KICK_SPACING = 3
KICK_CHARGE = 3e-15
KICK_FLAT = 4e-12
KICK_EDGE = 1e-12
GUARD_CYCLES = 1.25
RING_NODES = 8
PHASE_POINTS = 24
NOISE_SWEEP = "dec 3 1k 1g"
# The feed's noise passes its gate filter's 0.8 MHz pole, so its spectrum is read point by point on a finer sweep
FEED_SWEEP = "dec 10 1k 1g"
# The kicked node and its half stage: the drains on it, the gate that drives it and the latch gate
KICKED = {"out": "p2", "input": "p1", "latch": "n2", "foot": "foot_p2"}
HALF_STAGE = ("Npmain_p2", "Nnmain_p2", "Nplatch_p2", "Nnlatch_p2", "Nfctrl_p2", "Nfon_p2")
CHAIN_STEP = 2e-12
CHAIN_SETTLE = 8e-9
CHAIN_STOP = 14e-9
# Excess noise over kT/C at a switching node: the load and the switching pair about alike
EDGE_NOISE_FACTOR = 2.0
REFERENCE_EDGE = 100e-15
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = (\S+)")
SETTLED = 0.002
SETTLING_RULE = (f"ring kicked from cycle {SETTLE_CYCLES} once its last {SETTLE_CYCLES - FIT_START} periods before "
                 f"agree within {SETTLED * 100:.1f} %, then every {KICK_SPACING} cycles and a share; crossings from "
                 f"cycle {FIT_START} on are fitted, less those within {GUARD_CYCLES} cycles after a kick")


def check_analysis(text, name):
    """Raise unless every analysis of the run reached its end."""
    if not ANALYSIS_TIME.search(text):
        raise sim.SimulationError(f"no analysis time in the log of {name}")


# Ring impulse sensitivity

def kick_plan(period, kicks=KICKS):
    """Kick times: one a spacing of cycles apart, each a further 1/kicks of a cycle later."""
    start = SETTLE_CYCLES * period
    return np.array([start + (k * KICK_SPACING + k / kicks) * period for k in range(kicks)])


def kick_source(times, charge, node):
    """A current source that puts charge into node at each time, with 1 ps edges."""
    level = charge / (KICK_FLAT + KICK_EDGE)
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + KICK_EDGE:.6e} {level:.6e}",
                   f"{time + KICK_EDGE + KICK_FLAT:.6e} {level:.6e}",
                   f"{time + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    return f"Ikick 0 {node} PWL({' '.join(points)})"


def isf_deck(found, times, charge, stop, data):
    """The ring at the lock vctrl on vring held at its settled value, with its divider load, kicked on one node at
    the given times."""
    step = 1 / (STEPS_PER_CYCLE * F_RING)
    bits = ringlib.band_bits(found["band"])
    node = f"xring.{KICKED['out']}"
    saves = ["v(outp)", "v(outn)"] + [f"v(xring.{KICKED[key]})" for key in ("out", "input", "latch", "foot")]
    return "\n".join([
        f"* Ring impulse sensitivity, band {found['band']}, vctrl {found['vlock']:.4f} V",
        sim.header(sim.corner_name()),
        sim.netlist(["ring_vco", "cml_div2"]),
        "",
        "* supplies and controls",
        "Vsupply vdd 0 {vdd}",
        f"Vring vring 0 {found['vring']:.6f}",
        f"Vcontrol vctrl 0 {found['vlock']:.6f}",
        *[f"Vband{bit} band{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(bits)],
        "",
        "* ring and its next stage, biased from a copy of the 50 uA diode",
        "Xring vctrl band0 band1 band2 band3 band4 outp outn vring 0 ring_vco",
        *ringlib.NEXT_STAGE,
        "",
        "* charge kicks",
        kick_source(times, charge, node),
        "",
        # Start every node and the plates of the units that are off where the ring's own runs start them
        ".ic v(outp)=0 v(outn)={vdd}",
        *[f".ic v(xring.{name})={{{level}*vdd}}" for name, level in ringlib.RING_LEVELS[:6]],
        *[f".ic v(xring.plate_{name}_{bit})={{{level}*vdd}}"
          for name, level in ringlib.RING_LEVELS for bit in range(5) if not bits[bit]],
        ".option method=trap",
        f".tran {step:.4g} {stop:.6e} 0 {step:.4g}",
        f".save {' '.join(saves)}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        f"wrdata {data} {' '.join(saves)}",
        "rusage everything",
        ".endc",
        ".end",
    ])


def isf_run(found, folder, charge=KICK_CHARGE):
    """Delay per charge at each kick, the fitted period and the unkicked cycle's node voltages.

    The ring runs at the lock vctrl on vring at its settled value, with its divider load, so its frequency is the
    loop's. The voltages of the kicked
    half stage are sampled at PHASE_POINTS points of the cycle before the first kick.
    """
    folder = Path(folder)
    period = 1 / F_RING
    times = kick_plan(period)
    stop = times[-1] + (KICK_SPACING + 1) * period
    data = folder / "isf.dat"
    data.unlink(missing_ok=True)
    text = sim.run(isf_deck(found, times, charge, stop, data.name), folder, "isf")
    names = ["outp", "outn"] + [KICKED[key] for key in ("out", "input", "latch", "foot")]
    table = sim.read_table(data, names, until=stop)
    difference = table["outp"] - table["outn"]
    late = table["time"] >= FIT_START * period
    t = table["time"][late]
    rising = measure.crossings(t, difference[late], 0.0)
    falling = measure.crossings(t, difference[late], 0.0, rising=False)
    # Hold the settling rule before the first kick
    quiet = np.diff(rising[rising < times[0]])
    if quiet.size < SETTLE_CYCLES - FIT_START - 1 or np.ptp(quiet) > SETTLED * np.mean(quiet):
        raise sim.SimulationError(f"the ring has not settled before its first kick: periods {quiet * 1e12} ps")

    centres = times + KICK_EDGE + KICK_FLAT / 2
    fit = jitter.kick_sensitivity(rising, falling, centres, charge, GUARD_CYCLES)
    if abs(fit.period * F_RING - 1) > 0.02:
        raise sim.SimulationError(f"the ring runs at {1 / fit.period / 1e9:.4f} GHz at the lock vctrl, over 2 % from "
                                  f"{F_RING / 1e9:.1f} GHz")

    # Sample the cycle before the first kick at evenly spaced phases from a rising crossing
    first = rising[rising < times[0] - period][-1]
    phases = np.arange(PHASE_POINTS) / PHASE_POINTS
    points = {name: np.interp(first + phases * fit.period, table["time"], table[name]) for name in names[2:]}
    check_analysis(text, "isf")
    return {"fit": fit, "phases": phases, "points": points}


# Device noise at frozen points of the cycle

def subckt_lines(name):
    """The lines of one of the project's subcircuits, from signoff's netlist or the project's file."""
    given = os.environ.get("SIGNOFF_NETLIST")
    text = Path(given).read_text() if given else (sim.ROOT / "circuits" / f"{name}.sp").read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends", text)
    if not found:
        raise sim.SimulationError(f"no subcircuit {name} in the netlist")
    return found.group(0).replace("\n+", " ").splitlines()


def half_stage():
    """The kicked half stage's devices as (name, drain, gate, source, bulk, rest of the line)."""
    devices = {}
    for line in subckt_lines("ring_vco"):
        words = line.split("$")[0].split()
        if words and words[0] in HALF_STAGE:
            devices[words[0]] = words
    missing = [name for name in HALF_STAGE if name not in devices]
    if missing:
        raise sim.SimulationError(f"the ring has no device {', '.join(missing)}")
    return devices


# Noise groups of the kicked node: each pull-up device alone, and the pull-down stack with its foot left free
GROUPS = {"pull-up": ("Npmain_p2",), "latch pull-up": ("Nplatch_p2",),
          "pull-down": ("Nnmain_p2", "Nnlatch_p2", "Nfctrl_p2", "Nfon_p2")}


def frozen_deck(found, points, files):
    """Each noise group at each point of the cycle, its terminals held at the transient's voltages and the ring's
    supply at vring's settled value."""
    devices = half_stage()
    lines = [
        f"* Ring device noise at frozen points, vctrl {found['vlock']:.4f} V",
        sim.header(sim.corner_name()),
        f"Vring vring 0 {found['vring']:.6f}",
        f"Vcontrol vctrl 0 {found['vlock']:.6f}",
        "Vinput input 0 dc 0 ac 1",
    ]
    runs = []
    for index in range(PHASE_POINTS):
        lines += [f"Vin_{index} in_{index} 0 {points[KICKED['input']][index]:.6f}",
                  f"Vlatch_{index} latch_{index} 0 {points[KICKED['latch']][index]:.6f}"]
        for group, members in GROUPS.items():
            tag = f"{group.replace(' ', '_').replace('-', '')}_{index}"
            nodes = {KICKED["out"]: f"out_{tag}", KICKED["input"]: f"in_{index}", KICKED["latch"]: f"latch_{index}",
                     KICKED["foot"]: f"foot_{tag}", "vdd": "vring", "vss": "0", "vctrl": "vctrl"}
            lines.append(f"Vout_{tag} out_{tag} 0 {points[KICKED['out']][index]:.6f}")
            for name in members:
                words = devices[name]
                terminals = [nodes[node] for node in words[1:5]]
                lines.append(" ".join([f"{name}_{tag}", *terminals, *words[5:]]))
            if any(KICKED["foot"] in devices[name][1:5] for name in members):
                lines += [f"Cw_foot_{tag} foot_{tag} 0 {{cwire}}",
                          f".nodeset v(foot_{tag})={points[KICKED['foot']][index]:.6f}"]
            lines.append(f"Hsense_{tag} sense_{tag} 0 Vout_{tag} 1")
            runs.append(tag)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for number, tag in enumerate(runs):
        lines += [f"noise v(sense_{tag}) Vinput {NOISE_SWEEP}",
                  f"wrdata {files(tag)} noise{2 * number + 1}.onoise_spectrum"]
    lines += ["rusage everything", ".endc", ".end"]
    return "\n".join(lines), runs


def noise_run(deck, folder, name):
    """One noise deck. ngspice's KLU solver gives wrong noise, so a run that used it is refused."""
    text = sim.run(deck, folder, name)
    if re.search(r"Using KLU", text):
        raise sim.SimulationError(f"{name} ran on KLU, whose noise analysis is wrong; run it on SPARSE")
    trouble = re.search(r"singular matrix|source stepping failed|iteration limit", text, re.I)
    if trouble:
        raise sim.SimulationError(f"{name} found no clean operating point ({trouble.group(0)}); see {folder}")
    return text


def read_spectrum(path):
    table = sim.read_table(path, ["density"])
    frequencies = table["time"]
    if frequencies.size < 10:
        raise sim.SimulationError(f"{path} holds {frequencies.size} frequencies")
    return frequencies, table["density"] ** 2


def frozen_noise(found, points, folder):
    """White (A2/Hz) and 1/f (A2) parts of each group's drain noise at each point, arrays of groups by points."""
    folder = Path(folder)

    def files(tag):
        return f"noise_{tag}.dat"

    deck, runs = frozen_deck(found, points, files)
    for tag in runs:
        (folder / files(tag)).unlink(missing_ok=True)
    text = noise_run(deck, folder, "frozen")
    white = np.zeros((len(GROUPS), PHASE_POINTS))
    flicker = np.zeros_like(white)
    for tag in runs:
        group = [name.replace(" ", "_").replace("-", "") for name in GROUPS].index(tag.rsplit("_", 1)[0])
        index = int(tag.rsplit("_", 1)[1])
        white[group, index], flicker[group, index] = jitter.white_and_flicker(*read_spectrum(folder / files(tag)))
    check_analysis(text, "frozen")
    return white, flicker


# Pump noise

def pump_noise(found, folder):
    """White and 1/f parts of the pump's output current noise with up and dn both on at the lock vctrl."""
    folder = Path(folder)
    data = folder / "pump_noise.dat"
    data.unlink(missing_ok=True)
    deck = "\n".join([
        f"* Pump output noise, up and dn on, vctrl {found['vlock']:.4f} V",
        sim.header(sim.corner_name()),
        cplib.cells(folder),
        cplib.bias(),
        "Vup up 0 {vdd}",
        "Vupb upb 0 0",
        "Vdn dn 0 {vdd}",
        "Vdnb dnb 0 0",
        "Ven en 0 {vdd}",
        "Xcp up upb dn dnb vctrl vdum vbn en vdd 0 cp",
        "Xota vctrl vdum vdum vbn vdd 0 ota5t",
        f"Vhold vctrl 0 {found['vlock']:.6f}",
        "Hsense sense 0 Vhold 1",
        "Vinput input 0 dc 0 ac 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"noise v(sense) Vinput {NOISE_SWEEP}",
        f"wrdata {data.name} noise1.onoise_spectrum",
        "rusage everything",
        ".endc",
        ".end",
    ])
    text = noise_run(deck, folder, "pump_noise")
    white, flicker = jitter.white_and_flicker(*read_spectrum(data))
    check_analysis(text, "pump_noise")
    return white, flicker


# Feed noise

# The bench generator's 16-fin PMOS diode at 25 uA has 0.32 V of gate-source voltage at tt
GENERATOR_VGS = 0.32


def feed_deck(found, data):
    """ring_feed on driver_bias's 50 uA diode, its output held at vring's settled value, and its output current's
    noise."""
    return "\n".join([
        f"* Ring feed output noise, vring held at {found['vring']:.4f} V",
        sim.header(sim.corner_name()),
        sim.netlist(["ring_feed"]),
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        loopdeck.reference_currents(["iref50"]),
        *chainlib.bias_diode(),
        "xfeed vbn vring vdd vss ring_feed",
        f"Vhold vring 0 {found['vring']:.6f}",
        "* Start the generator's diode near its operating point, since from 0 V Newton's first attempt meets a",
        "* singular matrix there at some held vring (0.4339 V at tt).",
        f".nodeset v(generator_gate)={found['vdd'] - GENERATOR_VGS:.4f}",
        "Hsense sense 0 Vhold 1",
        "Vinput input 0 dc 0 ac 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "op",
        "print i(vhold)",
        f"noise v(sense) Vinput {FEED_SWEEP}",
        f"wrdata {data} noise1.onoise_spectrum",
        "rusage everything",
        ".endc",
        ".end",
    ])


def feed_noise(found, folder):
    """The feed's output current (A) into vring at its settled value, and its noise (frequencies, A2/Hz)."""
    folder = Path(folder)
    data = folder / "feed_noise.dat"
    data.unlink(missing_ok=True)
    text = noise_run(feed_deck(found, data.name), folder, "feed_noise")
    printed = re.search(rf"(?m)^i\(vhold\)\s*=\s*({sim.NUMBER})", text)
    if not printed:
        raise sim.SimulationError(f"the feed deck printed no current; see {folder}/feed_noise.log")
    current = float(printed.group(1))
    if not 0 < current < 5e-3:
        raise sim.SimulationError(f"the feed gives {current * 1e3:.3f} mA into vring, not a source's current")
    frequencies, density = read_spectrum(data)
    check_analysis(text, "feed_noise")
    return current, frequencies, density


def feed_on(frequencies, measured, density):
    """The feed's noise density at each frequency, by log-log interpolation of the measured one."""
    if frequencies[0] < measured[0] * (1 - 1e-9) or frequencies[-1] > measured[-1] * (1 + 1e-9):
        raise ValueError("the feed's noise sweep does not cover the estimate's band")
    if np.any(density <= 0):
        raise ValueError("the feed's noise density has a zero or negative point")
    return np.exp(np.interp(np.log(frequencies), np.log(measured), np.log(density)))


# Divider chain and driver edges

# Each stage's measured output, its other side and its tail (A); a CMOS stage has no tail
CHAIN_NODES = {"cml_div2": ("lo_int_p", "lo_int_n", 0.4e-3), "cml2cmos": ("lo_cmos", None, None),
               "tspc_div4": ("fb", None, None), "cml_driver": ("lo_p", "lo_n", 3.0e-3)}
# A CMOS stage's output node is taken as 1 fF (its next gates and cwire); a larger one would lower its estimate
CMOS_NODE = 1e-15


def chain_deck(found):
    """The ring at the lock vctrl driving the divider chain and the driver, loaded as in the core."""
    saves = [f"v({node})" for node, other, _ in CHAIN_NODES.values() for node in (node, other) if node]
    return chainlib.deck(found["band"], found["vlock"], found["vdd"], CHAIN_STEP, CHAIN_STOP, saves,
                         "Divider chain and driver edges", vring=found["vring"])


def crossing_slope(t, values, level):
    """The median slope magnitude of values where it crosses level, both ways."""
    derivative = np.gradient(values, t)
    slopes = [np.abs(np.interp(measure.crossings(t, values, level, rising=rising), t, derivative))
              for rising in (True, False)]
    return float(np.median(np.concatenate(slopes)))


def chain_edges(found, folder):
    """Edge jitter (s rms) of each stage's output, with the slope and node capacitance behind it.

    A CML stage's node capacitance is its tail over the differential slope, which is at most half the real one, so
    the estimate errs high.
    """
    folder = Path(folder)

    # Take the record of the bench's own divider-delay run at the same band and vctrl where there is one
    given = found.get("chain_data")
    if given and Path(given).exists():
        print(f"Chain edges from the divider-delay run's record {given}", flush=True)
        table = sim.read_table(given, chainlib.NODES, until=CHAIN_STOP)
        text = None
    else:
        data = folder / "chain.dat"
        data.unlink(missing_ok=True)
        text = sim.run(chain_deck(found), folder, "chain")
        names = [node for node, other, _ in CHAIN_NODES.values() for node in (node, other) if node]
        table = sim.read_table(data, names, until=CHAIN_STOP)
    late = table["time"] >= CHAIN_SETTLE
    t = table["time"][late]
    temperature = sim.conditions()["temp"]
    stages = {}
    for stage, (node, other, tail) in CHAIN_NODES.items():
        if other:
            slope = crossing_slope(t, table[node][late] - table[other][late], 0.0)
            capacitance = tail / slope
        else:
            slope = crossing_slope(t, table[node][late], found["vdd"] / 2)
            capacitance = CMOS_NODE
        sigma = jitter.edge_jitter(capacitance, slope, temperature, EDGE_NOISE_FACTOR, differential=bool(other))
        stages[stage] = {"sigma": sigma, "slope": slope, "capacitance": capacitance}
    if text is not None:
        check_analysis(text, "chain")
    return stages


# The estimate

REQUIRED = ("band", "vlock", "vdd", "vpreset", "kvco", "kvco_settled", "tau_supply", "vring", "s_supply", "g_ring",
            "g_feed", "f_band", "i_up", "i_down", "r", "c1", "c2", "t_reset")


def loop_parameters(found):
    return loop.LoopParams.from_currents(found["i_up"], found["i_down"], kvco=found["kvco"],
                                         kvco_settled=found["kvco_settled"], tau_supply=found["tau_supply"],
                                         r=found["r"], c1=found["c1"], c2=found["c2"], n=N, fref=1 / PERIOD,
                                         vctrl_start=found["vpreset"], f_start=found["f_band"],
                                         t_reset=found["t_reset"])


def estimate(found, folder):
    """The LO's integrated jitter and each source's share, from the ring, pump and chain runs at this corner.

    found holds block_parameters()'s values. Writes jitter.json (spectra for the plot) in folder and returns the
    figures, with the simulator CPU seconds of its own runs.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [key for key in REQUIRED if key not in found]
    if missing:
        raise ValueError(f"the block parameters lack {', '.join(missing)}")
    params = loop_parameters(found)
    temperature = sim.conditions()["temp"]
    frequencies = np.geomspace(1e3, 3e8, 551)
    cpu = {}
    start = sim.children_cpu()

    def lap():
        nonlocal start
        now = sim.children_cpu()
        spent, start = now - start, now
        return spent

    # Kick the ring and weight its device noise by the sensitivity
    print(f"Jitter: {KICKS} charge kicks of {KICK_CHARGE * 1e15:.1f} fC on the ring's node {KICKED['out']} at "
          f"{STEPS_PER_CYCLE} steps a cycle; {SETTLING_RULE}", flush=True)
    kicked = isf_run(found, folder / "ring")
    cpu["ring kicks"] = lap()
    fit = kicked["fit"]
    white, flicker = frozen_noise(found, kicked["points"], folder / "ring")
    cpu["ring noise"] = lap()
    sensitivity = jitter.periodic_interpolate(fit.phase, fit.sensitivity, kicked["phases"])
    ring_white, ring_flicker = jitter.ring_coefficients(sensitivity, white, flicker, RING_NODES)
    ring = jitter.drift_psd(frequencies, ring_white, ring_flicker)
    f_ring = 1 / fit.period
    at_1mhz = float(jitter.phase_noise_dbc(jitter.drift_psd(np.array([1e6]), ring_white, ring_flicker), f_ring)[0])
    print(f"Ring at {f_ring / 1e9:.4f} GHz: delay per charge {fit.sensitivity.max() * 1e-3:.3f} to "
          f"{fit.sensitivity.min() * 1e-3:.3f} ps/fC over the cycle (fit residual {fit.residual * 1e15:.1f} fs); "
          f"{RING_NODES} nodes alike, each with its devices "
          f"at {PHASE_POINTS} frozen points; free-running L(1 MHz) {at_1mhz:.1f} dBc/Hz, 1/f3 corner "
          f"{ring_flicker / ring_white / 1e3:.0f} kHz ({cpu['ring kicks'] + cpu['ring noise']:.0f} s of CPU)",
          flush=True)

    # Carry the feed's current noise through vring to the ring
    conductance = found["g_ring"] + found["g_feed"]
    feed_current, feed_frequencies, feed_density = feed_noise(found, folder / "feed")
    cpu["feed"] = lap()
    feed = jitter.feed_psd(frequencies, feed_on(frequencies, feed_frequencies, feed_density), found["s_supply"],
                           conductance, found["tau_supply"], f_ring)
    at = {offset: math.sqrt(float(feed_on(np.array([offset]), feed_frequencies, feed_density)[0]))
          for offset in (10e3, 1e6, 10e6)}
    print(f"Ring feed: {feed_current * 1e3:.3f} mA into vring held at {found['vring']:.4f} V, output noise "
          + ", ".join(f"{value * 1e12:.2f} pA/rtHz at {offset / 1e6:g} MHz" for offset, value in at.items())
          + f"; the ring moves {found['s_supply'] / 1e9:.2f} GHz/V of vring, which sees "
          f"{conductance * 1e3:.2f} mS (ring {found['g_ring'] * 1e3:.2f}, feed {found['g_feed'] * 1e3:.2f}) and "
          f"{found['tau_supply'] * 1e9:.0f} ns ({cpu['feed']:.0f} s of CPU)", flush=True)

    # Weight the pump by its on-time and add the filter resistor
    pump_white, pump_flicker = pump_noise(found, folder / "pump")
    cpu["pump"] = lap()
    duty = found["t_reset"] / PERIOD
    pump = jitter.pump_input_psd(frequencies, pump_white, pump_flicker, duty, params)
    resistor = jitter.resistor_input_psd(frequencies, params, temperature)
    print(f"Pump with up and dn on at {found['vlock']:.4f} V: {math.sqrt(pump_white) * 1e12:.2f} pA/rtHz white, "
          f"1/f corner {pump_flicker / pump_white / 1e3:.0f} kHz, on for the reset pulse, "
          f"{duty * 100:.2f} % of each period; filter resistor {params.r:.0f} Ohm at {temperature:.0f} C", flush=True)

    # Estimate the dividers' and driver's edges from their slopes
    stages = chain_edges(found, folder / "chain")
    cpu["chain"] = lap()
    sigma = {stage: values["sigma"] for stage, values in stages.items()}
    divider_lo = math.sqrt(2) * sigma["cml_div2"]
    feedback = math.sqrt(divider_lo ** 2 + 3 * sigma["cml2cmos"] ** 2 + 4 * sigma["tspc_div4"] ** 2)
    driver = math.sqrt(2) * sigma["cml_driver"]
    print(f"Edges, the root of {EDGE_NOISE_FACTOR:.0f} kT/C over the slope: " + ", ".join(
        f"{stage} {values['sigma'] * 1e15:.1f} fs ({values['slope'] * 1e-9:.1f} V/ns, "
        f"{values['capacitance'] * 1e15:.1f} fF)" for stage, values in stages.items())
          + f"; LO divider {divider_lo * 1e15:.1f} fs with its master latch, fb path {feedback * 1e15:.1f} fs with "
          f"that divider, three cml2cmos inverters, two TSPC stages and the PFD's two flops, driver "
          f"{driver * 1e15:.1f} fs with its predriver", flush=True)

    # Carry every source to the LO and integrate
    sources = jitter.budget(frequencies, params, ring, feed, pump, resistor, divider_lo, feedback, driver, F_RING / 2)
    total = jitter.total_jitter(sources)
    for source in sources:
        print(f"  {source.name}: {source.jitter * 1e12:.4f} ps, {100 * source.jitter ** 2 / total ** 2:.1f} % of the "
              "variance", flush=True)
    feed_share = next(source.jitter for source in sources if source.name == "ring feed")
    print(f"The ring feed gives {feed_share * 1e12:.4f} ps of the {total * 1e12:.4f} ps, "
          f"{100 * feed_share ** 2 / total ** 2:.1f} % of the variance (estimate)", flush=True)
    print(f"Jitter estimate at the LO, {jitter.LOW / 1e3:.0f} kHz to {jitter.HIGH / 1e6:.0f} MHz: "
          f"{total * 1e12:.4f} ps rms, reference taken as ideal ({sum(cpu.values()):.0f} s of CPU)", flush=True)

    # Show what a reference with jitter of its own would add, apart from the figure
    carried = jitter.transfers(params, frequencies)["edges"]
    reference = jitter.rms_jitter(frequencies, jitter.edge_psd(frequencies, REFERENCE_EDGE, 1 / PERIOD) * carried)
    print(f"Reference apart: {REFERENCE_EDGE * 1e15:.0f} fs of white edge jitter on refclk would add "
          f"{reference * 1e15:.1f} fs rms at the LO in root sum square, which the figure leaves out", flush=True)

    figures = {"jitter_ps": total * 1e12, "shares": {source.name: source.jitter * 1e12 for source in sources},
               "feed_share_pct": 100 * feed_share ** 2 / total ** 2, "ring_dbc_1mhz": at_1mhz,
               "reference_fs": reference * 1e15, "cpu_s": cpu}
    spectra = {"frequency": frequencies.tolist(), "lo_hz": F_RING / 2,
               "free_ring": ring.tolist(), "free_feed": feed.tolist(),
               "closed": {source.name: source.psd.tolist() for source in sources},
               "corner": sim.corner_name(), "figures": figures,
               "kicks": {"phase": fit.phase.tolist(), "ps_per_fc": (fit.sensitivity * 1e-3).tolist()},
               "frozen": {"white": white.tolist(), "flicker": flicker.tolist()}}
    (folder / "jitter.json").write_text(json.dumps(spectra) + "\n")
    return figures

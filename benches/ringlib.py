"""Ring oscillator runs"""

import math
import re
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, sim  # noqa: E402

SETTLE_PERIODS = 1.2
PERIODS = 2
SETTLED = 0.002
STEPS_PER_CYCLE = 50
MARGIN = 1.1
ATTEMPTS = 3
KVCO_STEP = 0.01
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = (\S+)")
TIME_POINTS = re.compile(r"Accepted timepoints = (\d+)")

# Step cap by process. The kit's gate-tunnelling term (Igc) can collapse the time step of a ring run whatever the
# tolerances: at tt and ss above 5 ps, at the ff corner (-40 C) from about 4 ps.
STEP_CAPS = {"ff": 3.5e-12}
STEP_CAP = 5e-12

# Band 0 at vctrl 0.53 V, the slowdown a band and the relative slope with vctrl by process, fitted to the
# schematic's band tables at the locked corners. They are only a starting estimate for the plan of a run, which
# the run refines from the frequency it measures.
ESTIMATES = {"tt": (4.6e9, 0.10, 0.7), "ss": (3.2e9, 0.125, 0.6), "ff": (6.7e9, 0.08, 0.8)}
SETTLING_RULE = (f"frequency read over {PERIODS} whole periods from the first rising crossing after "
                 f"{SETTLE_PERIODS * MARGIN:.2f} expected periods, the later period within {SETTLED * 100:.1f} % of the "
                 f"earlier, at least {STEPS_PER_CYCLE} steps a cycle")
RING_LEVELS = (("p1", 0), ("n1", 1), ("p2", 1), ("n2", 0), ("p3", 0), ("n3", 1), ("outp", 0), ("outn", 1))

# The supply's whole range, over which the DC pushing is taken
SUPPLY_RANGE = (0.665, 0.735)

# Balance of the ring and its feed. The first held run sits at the guess, the second HOLD_STEP towards the balance;
# a balance further than BALANCE_TOLERANCE outside the two runs takes another run there.
RING_GUESS = 0.47
HOLD_STEP = 0.008
BALANCE_TOLERANCE = 0.003
BALANCE_RUNS = 4
# A point that carries its neighbour's slopes is taken from one run when the correction stays within CARRY_LIMIT
CARRY_LIMIT = 0.003
FEED_SWEEP_STEP = 0.001
FEED_SWEEP_LOW = 0.2
FEED_HEADROOM = 0.02
FEED_VBN_SPAN = 0.01
FEED_VBN_STEP = 0.001
CAPACITANCE_FREQUENCY = 1e6
BALANCE_RULE = (f"vring solved where the ring's mean current, held at two voltages at least "
                f"{HOLD_STEP * 1e3:.0f} mV apart and interpolated, meets the feed's DC current; another held run "
                f"where the solution lies over {BALANCE_TOLERANCE * 1e3:.0f} mV outside the two")

# Fed runs: vring is held at its start through the ring's own start-up, then released onto the feed
FED_HOLD = 3e-9
FED_SETTLE = 1e-9
FED_WINDOW = 20e-9
FED_RULE = (f"vring held at the solved value for {FED_HOLD * 1e9:.0f} ns while the ring starts, then released; "
            f"frequency and vring read over the whole periods from {FED_SETTLE * 1e9:.0f} ns to "
            f"{(FED_SETTLE + FED_WINDOW) * 1e9:.0f} ns after the release, and vring's slope there extrapolated by tau "
            "to the fed settled point")

# Supply ripple runs
RIPPLE_SETTLE = 30e-9
# The fit's window: RIPPLE_CYCLES cycles of a run's slowest tone, and no less than RIPPLE_SPAN. Refitted by hand over
# the model bench's fed runs of CI on commit ff0f549, two cycles of 10 MHz read within 1.8 % of three at every corner
# and vctrl, while a 50 MHz run alone moved by up to 6.6 % on two cycles, so it keeps the three that RIPPLE_SPAN gives.
RIPPLE_CYCLES = 2
RIPPLE_SPAN = 60e-9
RIPPLE_STEPS = 100

# The ring's next stage in its benches: cml_div2 on a copy of the 50 uA diode, with 2 fF loads
NEXT_STAGE = ("Iref vdd vbn 50u", "Rref vdd vbn 1meg", "Nref vbn vbn sref 0 nmos_lvt l=20n nfin=64",
              "Rsref sref 0 {2k*rscale}", "Xdivider outp outn divp divn vbn vdd 0 cml_div2", "Cdivp divp 0 2f",
              "Cdivn divn 0 2f")
REFERENCE = NEXT_STAGE[:4]
# cml_div2's clock gates sit at 0.7 of its supply, and its 50 fF couple about 0.9 of the ring's swing onto them
CLOCK_BIAS = 0.7
CLOCK_COUPLING = 0.9
CELLS = ["ring_feed", "ring_vco", "cml_div2"]

_feed_lock = threading.Lock()
_feed_tables = {}


def band_bits(band):
    """The five band bits, least significant first; a set bit adds its capacitor (slower)."""
    if not 0 <= band <= 31:
        raise ValueError(f"band {band} outside 0..31")
    return [(band >> bit) & 1 for bit in range(5)]


def estimate(band, vctrl, process=None):
    """A rough ring frequency in Hz, used only to plan the time step and the stop time.

    A process without an entry takes the fastest, which plans the finest step.
    """
    if not 0 <= band <= 31:
        raise ValueError(f"band {band} outside 0..31")
    top, slowdown, slope = ESTIMATES.get(process or sim.conditions()["process"], ESTIMATES["ff"])
    scale = max(0.5, 1 + slope * (vctrl - 0.53))
    return top * scale / (1 + slowdown * band)


def step_cap(process=None):
    return STEP_CAPS.get(process or sim.conditions()["process"], STEP_CAP)


def plan(frequency, cap=None):
    """Maximum step, settling time and stop time for a ring within MARGIN of frequency either way.

    The settling time skips the first period after the kick. The window after it holds one period more
    than it measures, since it can start anywhere in a period.
    """
    if not frequency > 0:
        raise ValueError(f"no plan for a frequency of {frequency}")
    step = min(cap or step_cap(), 1 / (STEPS_PER_CYCLE * MARGIN * frequency))
    settle = SETTLE_PERIODS * MARGIN / frequency
    return round(step, 15), round(settle, 12), round(settle + (PERIODS + 1) * MARGIN / frequency, 12)


def bench_supply(supply=None):
    """The bench's supply in volts: the run's vdd unless given."""
    supply = sim.conditions()["vdd"] if supply is None else float(supply)
    if not 0.3 < supply < 1.2:
        raise ValueError(f"a supply of {supply} V is outside any condition of the ring")
    return supply


def _controls(band, vctrl):
    """vctrl and the band bits, a set bit tied to the supply node as the logic drives it."""
    lines = [f"Vcontrol vctrl 0 {vctrl:.6f}"]
    lines += [f"Vband{bit} band{bit} {'vdd' if value else '0'} 0" for bit, value in enumerate(band_bits(band))]
    return lines


def _start(band, vring, start, supply):
    """Initial conditions of the ring's nodes, scaled to its supply node, and of the next stage's clock gates."""
    bits = band_bits(band)
    if start == "common":
        return [f".ic v(outp)=0 v(outn)={0.05 * vring:.6f}"]
    if start != "differential":
        raise ValueError(f"unknown start {start!r}")

    # Start the inner nodes and the plates of the units that are off where the kick leaves them. A plate that
    # starts charged is clamped by its off switch and drifts the period by 1 % over 10 ns.
    lines = [f".ic v(xring.{node})={level * vring:.6f}" for node, level in RING_LEVELS[:6]]
    lines += [f".ic v(outp)=0 v(outn)={vring:.6f}"]
    lines += [f".ic v(xring.plate_{node}_{bit})={level * vring:.6f}"
              for node, level in RING_LEVELS for bit in range(5) if not bits[bit]]

    # Start cml_div2's coupled clock gates where the running ring holds them. From their operating point at the
    # bias the divider's tails step at the first edges and kick vbn, which left the feed's mirror 0.23 mV off its
    # running level over the first nanosecond of a held run at ff.
    bias, share = CLOCK_BIAS * supply, CLOCK_COUPLING * vring / 2
    lines += [f".ic v(xdivider.gatep)={bias - share:.6f} v(xdivider.gaten)={bias + share:.6f}"]
    return lines


def deck(band, vctrl, vring, step, stop, data, start="differential", supply=None):
    """One ring transient with its supply node held at vring, writing the outputs, the ring supply and the feed's
    mirror voltage to data.

    start is "differential" (outputs kicked apart) or "common" (both outputs low with a 5% imbalance, the latched
    common-mode state of the 8-inverter loop). The next stage and the band bits sit on the bench supply. The feed
    drives a held node of its own at vring, so that its mirror sees vbn as the next stage kicks it.
    """
    supply = bench_supply(supply)
    lines = [
        f"* Ring oscillator, band {band}, vctrl {vctrl:.4f} V, vring held at {vring:.4f} V",
        sim.header(sim.corner_name()),
        sim.netlist(CELLS),
        "",
        "* supplies and controls",
        f"Vsupply vdd 0 {supply:.6f}",
        f"Vring vring 0 {vring:.6f}",
        *_controls(band, vctrl),
        "",
        "* ring",
        "Xring vctrl band0 band1 band2 band3 band4 outp outn vring 0 ring_vco",
        "",
        "* feed on a held node of its own, for its mirror's voltage under the next stage's kick on vbn",
        "Xfeed vbn feed vdd 0 ring_feed",
        f"Vfeed feed 0 {vring:.6f}",
        "",
        "* next stage, biased from a copy of the 50 uA reference diode",
        *NEXT_STAGE,
        "",
        *_start(band, vring, start, supply),
        ".option method=trap",
        f".tran {step:.4g} {stop:.7g} 0 {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        f"wrdata {data} v(outp) v(outn) v(vring) i(Vring) i(Vcontrol) v(xfeed.mirror)",
        "rusage everything",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def fed_deck(band, vctrl, vring, step, stop, data, release, supply=None, ripple=(), gate=None):
    """One ring transient on ring_feed, vring held at its start value until release and free after it.

    gate (V) starts the feed source's filtered gate, whose own time constant is 200 ns, at its settled voltage.
    ripple holds (frequency, amplitude) tones added to the bench supply from the release on; the feed's vdda, the
    next stage and the band bits all sit on that supply, while the 50 uA reference stays ideal.
    """
    supply = bench_supply(supply)
    tones = list(ripple)
    nodes = ["vdd"] + [f"tone{index}" for index in range(len(tones))] + ["0"]
    sources = [f"Vsupply {nodes[0]} {nodes[1]} {supply:.6f}"]
    for index, (frequency, amplitude) in enumerate(tones):
        sources.append(f"Vtone{index} {nodes[index + 1]} {nodes[index + 2]} "
                       f"SIN(0 {amplitude:.6g} {frequency:.6g} {release:.6g})")
    lines = [
        f"* Ring oscillator on its feed, band {band}, vctrl {vctrl:.4f} V, vring from {vring:.4f} V",
        sim.header(sim.corner_name()),
        sim.netlist(CELLS),
        "",
        "* supplies and controls",
        *sources,
        *_controls(band, vctrl),
        "",
        "* ring on its feed",
        "Xring vctrl band0 band1 band2 band3 band4 outp outn vring 0 ring_vco",
        "Xfeed vbn vring vdd 0 ring_feed",
        "",
        "* vring held through the ring's start-up, then released",
        f"Vhold held 0 {vring:.6f}",
        "Shold vring held release 0 holding",
        f"Vrelease release 0 PWL(0 1 {release:.6g} 1 {release + 1e-12:.6g} 0)",
        ".model holding sw vt=0.5 vh=0.1 ron=1m roff=1e12",
        "",
        "* next stage, biased from a copy of the 50 uA reference diode",
        *NEXT_STAGE,
        "",
        *_start(band, vring, "differential", supply),
        f".ic v(vring)={vring:.6f}",
        *([f".ic v(xfeed.source_gate)={gate:.6f}"] if gate is not None else []),
        ".option method=trap",
        f".tran {step:.4g} {stop:.7g} 0 {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        f"wrdata {data} v(outp) v(outn) v(vring) i(Vhold)",
        "rusage everything",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def ring_period(time, difference, settle):
    """Mean period over the whole periods after settle, and the settling drift.

    Periods run between rising zero crossings of the differential output. The drift is
    the mean period of the later half of them against that of the earlier half, less one.
    """
    edges = measure.crossings(time, difference, 0.0)
    edges = edges[edges >= settle]
    periods = np.diff(edges)
    if periods.size < 2:
        raise ValueError(f"only {periods.size} whole periods after {settle:.3g} s")
    half = periods.size // 2
    drift = float(np.mean(periods[-half:]) / np.mean(periods[:half]) - 1)
    return {"period": float((edges[-1] - edges[0]) / periods.size), "periods": int(periods.size),
            "first": float(edges[0]), "last": float(edges[-1]), "drift": drift}


def _analysis(text, name):
    cpu = ANALYSIS_TIME.search(text)
    points = TIME_POINTS.search(text)
    if not cpu:
        raise sim.SimulationError(f"no analysis time in the log of {name}")
    return float(cpu.group(1)), int(points.group(1)) if points else 0


def _transient(band, vctrl, vring, supply, folder, start, step, stop):
    name = (f"ring_b{band:02d}_v{round(vctrl * 1e4):04d}_r{round(vring * 1e5):05d}_s{round(supply * 1e4):04d}_"
            f"{start}")
    data = Path(folder) / f"{name}.txt"
    data.unlink(missing_ok=True)
    text = sim.run(deck(band, vctrl, vring, step, stop, data.name, start, supply), folder, name)
    table = sim.read_table(data, ["outp", "outn", "vring", "iring", "icontrol", "mirror"], until=stop)
    cpu, points = _analysis(text, name)
    return table, cpu, points


def run(band, vctrl, folder, start="differential", expected=None, cap=None, vring=None, supply=None):
    """One ring transient with its supply node held: frequency, mean current, power, swing and the feed's mirror.

    vring (V) is the held supply node; without it the run sits at the ring's settled vring on its feed, found by
    balance(). supply (V) is the bench supply of the next stage and the band bits, the run's vdd unless given.
    expected (Hz) plans the step and stop time; without it a rough estimate does. A run with fewer than 50 steps a
    cycle or three whole periods is planned again from the frequency it measured. The returned cpu is ngspice's
    analysis seconds.
    """
    folder = Path(folder)
    supply = bench_supply(supply)
    if vring is None:
        vring = balance(band, vctrl, folder, supply=supply)["vring"]
    frequency = expected or estimate(band, vctrl)
    cpu = 0.0
    for attempt in range(ATTEMPTS):
        step, settle, stop = plan(frequency, cap)
        try:
            table, seconds, points = _transient(band, vctrl, vring, supply, folder, start, step, stop)
        except sim.SimulationError as error:
            # Halve the step where Igc collapsed it all the same
            if "Timestep too small" not in str(error):
                raise
            cap = step / 2
            print(f"  band {band} at {vctrl} V stopped with Timestep too small at a {step * 1e12:.2f} ps step, "
                  f"running again at {cap * 1e12:.2f} ps", flush=True)
            continue
        cpu += seconds
        try:
            found = ring_period(table["time"], table["outp"] - table["outn"], settle)
        except ValueError:
            # Too few periods: stretch the window and try again
            frequency = frequency / 2
            continue
        measured = 1 / found["period"]
        if found["periods"] >= PERIODS and step * measured * STEPS_PER_CYCLE <= 1:
            break
        frequency = measured
    else:
        raise sim.SimulationError(f"band {band} at {vctrl} V found no plan in {ATTEMPTS} runs")

    # Reject a ring that has not reached full swing or is still settling
    window = table["time"] >= settle
    swing = float(np.ptp(table["outp"][window]))
    if swing < 0.6 * vring:
        raise sim.SimulationError(f"band {band} at {vctrl} V swings only {swing:.3f} V on {vring:.3f} V")
    if abs(found["drift"]) > SETTLED:
        raise sim.SimulationError(f"band {band} at {vctrl} V has not settled: the period moves by "
                                  f"{found['drift'] * 100:.3f} % across the window")

    # Average the supply current and power over the same whole periods
    inside = (table["time"] >= found["first"]) & (table["time"] <= found["last"])
    time = table["time"][inside]
    duration = time[-1] - time[0]
    current = -np.trapezoid(table["iring"][inside], time) / duration
    power = -np.trapezoid(table["iring"][inside] * table["vring"][inside], time) / duration
    # The mean current that the tuning devices draw from vctrl, mostly gate tunnelling
    control = -np.trapezoid(table["icontrol"][inside], time) / duration
    mirror = np.trapezoid(table["mirror"][inside], time) / duration
    return {"frequency": measured, "current": float(current), "power": float(power), "vring": vring,
            "supply": supply, "control_current": float(control), "mirror": float(mirror), "swing": swing,
            "cpu": cpu, "step": step,
            "steps_per_cycle": 1 / (step * measured), "drift": found["drift"], "periods": found["periods"],
            "attempts": attempt + 1, "points": points}


# Feed

def feed_table(folder, supply=None):
    """The feed's DC output current against a forced vring and a forced vbn, kept for the rest of the run.

    The next stage's kick on vbn shifts its mean, which the feed's mirror follows and its 200 ns gate filter
    averages, so a held run reads the mirror's mean voltage and feed_line() finds the vbn that gives it at DC. The
    sweep runs vring over a 1 mV grid from 0.2 V to 20 mV under the supply and vbn over FEED_VBN_SPAN either side of
    the reference diode's own voltage, in FEED_VBN_STEP steps.

    Returns vbn (V), vring (V), and current (A), mirror and gate (V) as arrays of vbn by vring, reference (V, the
    diode's vbn), supply and cpu (analysis seconds, zero when the table was kept from an earlier call).
    """
    supply = bench_supply(supply)
    key = (supply, repr(sim.conditions()), sim.header(sim.corner_name()), sim.netlist(CELLS))
    with _feed_lock:
        if key in _feed_tables:
            return dict(_feed_tables[key], cpu=0.0)

        # Find the reference diode's own voltage
        tag = f"s{round(supply * 1e4):04d}"
        lines = [
            f"* Reference diode, supply {supply:.4f} V",
            sim.header(sim.corner_name()),
            sim.netlist(CELLS),
            f"Vsupply vdd 0 {supply:.6f}",
            *REFERENCE,
            ".control",
            "op",
            "print v(vbn)",
            "rusage everything",
            ".endc",
            ".end",
        ]
        text = sim.run("\n".join(lines), folder, f"reference_{tag}")
        found = re.search(r"^v\(vbn\)\s*=\s*(\S+)", text, re.M)
        if not found:
            raise sim.SimulationError(f"the reference deck printed no vbn; see {folder}/reference_{tag}.log")
        reference = float(found.group(1))
        cpu = _analysis(text, f"reference_{tag}")[0]

        # Sweep the feed against vring and vbn
        high = round(supply - FEED_HEADROOM, 3)
        low_vbn, high_vbn = reference - FEED_VBN_SPAN, reference + FEED_VBN_SPAN
        name = f"feed_{tag}"
        data = Path(folder) / f"{name}.txt"
        data.unlink(missing_ok=True)
        lines = [
            f"* Ring feed against its output and vbn, supply {supply:.4f} V",
            sim.header(sim.corner_name()),
            sim.netlist(CELLS),
            f"Vsupply vdd 0 {supply:.6f}",
            f"Vforce vring 0 {RING_GUESS}",
            f"Vbn vbn 0 {reference:.6f}",
            "Xfeed vbn vring vdd 0 ring_feed",
            ".control",
            f"dc Vforce {FEED_SWEEP_LOW} {high} {FEED_SWEEP_STEP} Vbn {low_vbn:.6f} {high_vbn + FEED_VBN_STEP / 2:.6f} "
            f"{FEED_VBN_STEP}",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            f"wrdata {data.name} i(Vforce) v(xfeed.mirror) v(xfeed.source_gate)",
            "rusage everything",
            ".endc",
            ".end",
        ]
        text = sim.run("\n".join(lines), folder, name)
        cpu += _analysis(text, name)[0]
        vring = np.round(np.arange(FEED_SWEEP_LOW, high + FEED_SWEEP_STEP / 2, FEED_SWEEP_STEP), 6)
        vbn = low_vbn + FEED_VBN_STEP * np.arange(round(2 * FEED_VBN_SPAN / FEED_VBN_STEP) + 1)
        columns = read_sweep(data, 3, vring, vbn.size)
        current, mirror, gate = columns
        if not np.all(current > 0) or not np.all(np.diff(current, axis=1) < 0):
            raise sim.SimulationError(f"the feed's current is not positive and falling over its sweep; see {data}")
        if not np.all(np.diff(mirror[:, 0]) < 0):
            raise sim.SimulationError(f"the feed's mirror does not fall as vbn rises; see {data}")
        _feed_tables[key] = {"vbn": vbn, "vring": vring, "current": current, "mirror": mirror, "gate": gate,
                             "reference": reference, "supply": supply}
        return dict(_feed_tables[key], cpu=cpu)


def read_sweep(path, count, inner, outer):
    """count columns of a nested DC sweep's wrdata file, each as an array of outer by inner values.

    The file's scale column must repeat inner for each outer value.
    """
    heading, data = sim.read_wrdata(path)
    if len(heading) != count + 1 or data.shape != (inner.size * outer, count + 1):
        raise sim.SimulationError(f"{path} holds {data.shape} values under {heading}, expected {outer} sweeps of "
                                  f"{inner.size} points and {count} columns")
    if not np.all(np.isfinite(data)):
        raise sim.SimulationError(f"{path} holds a value that is not a number")
    if np.max(np.abs(data[:, 0] - np.tile(inner, outer))) > 1e-6:
        raise sim.SimulationError(f"{path} does not repeat the inner sweep's values")
    return [data[:, index + 1].reshape(outer, inner.size) for index in range(count)]


def feed_line(table, mirror):
    """The feed's current against vring with its mirror at the given mean voltage (V), from feed_table().

    Returns vring, current, g_feed (A/V, positive where the current falls as vring rises) and gate (the source
    gate's settled voltage) on the table's vring grid, with vbn (the DC vbn that gives this mirror voltage), mirror
    and supply.
    """
    levels = table["mirror"].mean(axis=1)
    order = np.argsort(levels)
    if not levels[order[0]] <= mirror <= levels[order[-1]]:
        raise ValueError(f"a mirror at {mirror:.5f} V lies outside the feed table's {levels.min():.5f} to "
                         f"{levels.max():.5f} V")
    vbn = float(np.interp(mirror, levels[order], table["vbn"][order]))
    index = int(np.clip(np.searchsorted(table["vbn"], vbn) - 1, 0, table["vbn"].size - 2))
    share = (vbn - table["vbn"][index]) / (table["vbn"][index + 1] - table["vbn"][index])
    current = (1 - share) * table["current"][index] + share * table["current"][index + 1]
    gate = (1 - share) * table["gate"][index] + share * table["gate"][index + 1]
    return {"vring": table["vring"], "current": current, "g_feed": -np.gradient(current, table["vring"]),
            "gate": gate, "vbn": vbn, "mirror": mirror, "supply": table["supply"]}


def feed_at(line, vring):
    """The feed's current (A) and output conductance (A/V) at vring, interpolated in a feed_line()."""
    grid = line["vring"]
    if not grid[0] <= vring <= grid[-1]:
        raise ValueError(f"vring {vring:.4f} V lies outside the feed's sweep {grid[0]:.3f} to {grid[-1]:.3f} V")
    return float(np.interp(vring, grid, line["current"])), float(np.interp(vring, grid, line["g_feed"]))


def meet(line, vring, current, conductance):
    """Where a ring drawing current (A) at vring (V), rising by conductance (A/V), meets the feed's line (V)."""
    if not conductance > 0:
        raise ValueError(f"the ring's current slope {conductance:.3g} A/V is not positive")
    grid = line["vring"]
    excess = current + conductance * (grid - vring) - line["current"]
    above = np.nonzero(excess >= 0)[0]
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"the ring and the feed do not meet inside {grid[0]:.3f} to {grid[-1]:.3f} V")
    index = above[0]
    share = -excess[index - 1] / (excess[index] - excess[index - 1])
    return float(grid[index - 1] + share * (grid[index] - grid[index - 1]))


def node_capacitance(band, vctrl, vring, folder, supply=None):
    """The capacitance (F) of the vring node, the feed's and the ring's, from their AC admittance at 1 MHz, and the
    analysis seconds.

    The ring sits at its balanced operating point, every node near mid-rail, which stands for its mean load on
    vring while it runs.
    """
    supply = bench_supply(supply)
    name = f"vring_cap_b{band:02d}"
    lines = [
        f"* Capacitance of vring, band {band}, vctrl {vctrl:.4f} V, vring {vring:.4f} V",
        sim.header(sim.corner_name()),
        sim.netlist(CELLS),
        f"Vsupply vdd 0 {supply:.6f}",
        f"Vforce vring 0 dc {vring:.6f} ac 1",
        *_controls(band, vctrl),
        "Xring vctrl band0 band1 band2 band3 band4 outp outn vring 0 ring_vco",
        "Xfeed vbn vring vdd 0 ring_feed",
        *NEXT_STAGE,
        ".control",
        f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
        f"let cring = -imag(i(Vforce))/(2*pi*{CAPACITANCE_FREQUENCY:g})",
        "print cring",
        "rusage everything",
        ".endc",
        ".end",
    ]
    text = sim.run("\n".join(lines), folder, name)
    found = re.search(r"^cring\s*=\s*(\S+)", text, re.M)
    if not found:
        raise sim.SimulationError(f"the vring capacitance deck printed no value; see {folder}/{name}.log")
    value = float(found.group(1))
    if not 1e-12 < value < 1e-8:
        raise sim.SimulationError(f"the vring node's capacitance {value:.3g} F is not a decoupled supply")
    return value, _analysis(text, name)[0]


# Settled points

def balance(band, vctrl, folder, supply=None, guess=None, slopes=None):
    """The ring's settled point on its feed, from short runs with vring held instead of one long fed run.

    The ring's mean current and frequency against vring come from held runs: the first at guess (V), the second
    HOLD_STEP towards the balance, and more while the solution lies over BALANCE_TOLERANCE outside them. The feed's
    current against vring comes from feed_table(), at the mirror voltage the held runs read. The settled vring is
    where the ring's current, linear between the two nearest runs, meets the feed's, and the frequency and the
    mirror voltage are interpolated there.

    slopes (g_ring in A/V, and s_supply over the frequency in 1/V) may be carried from a neighbouring band: the point
    is then taken from one run when its correction is within CARRY_LIMIT, and the result says so under carried.

    Returns band, vctrl, supply, frequency (Hz), vring (V), current (A), g_ring (A/V, the ring's mean current slope
    against vring), s_supply (Hz/V, frequency slope against a held vring), g_feed (A/V, the feed's output
    conductance), gate (V, the feed source's settled gate), mirror (V), vbn (V, the DC vbn that gives the mirror's
    mean under the next stage's kick), control_current (A), runs (held runs used),
    carried, and cpu (ngspice analysis seconds).
    """
    supply = bench_supply(supply)
    table = feed_table(folder, supply)
    cpu = table["cpu"]
    grid = table["vring"]
    low, high = grid[0] + HOLD_STEP, grid[-1] - HOLD_STEP
    vring = min(max(RING_GUESS if guess is None else guess, low), high)

    def result(target, line, frequency, g_ring, s_supply, control, runs, carried):
        current, g_feed = feed_at(line, target)
        return {"band": band, "vctrl": vctrl, "supply": supply, "frequency": frequency, "vring": target,
                "current": current, "g_ring": g_ring, "s_supply": s_supply, "g_feed": g_feed,
                "gate": float(np.interp(target, grid, line["gate"])), "mirror": line["mirror"], "vbn": line["vbn"],
                "control_current": control, "runs": runs, "carried": carried, "cpu": cpu}

    # Run once at the guess
    first = run(band, vctrl, folder, vring=vring, supply=supply)
    runs = [first]
    cpu += first["cpu"]
    line = feed_line(table, first["mirror"])
    feed, _ = feed_at(line, vring)

    # Take the point from one run where the carried slopes move it little
    if slopes:
        g_ring, relative = slopes
        target = meet(line, vring, first["current"], g_ring)
        if abs(target - vring) <= CARRY_LIMIT:
            return result(target, line, first["frequency"] * (1 + relative * (target - vring)), g_ring,
                          relative * first["frequency"], first["control_current"], 1, True)
        following = target
    else:
        following = vring + (HOLD_STEP if feed > first["current"] else -HOLD_STEP)

    # Solve on the two nearest held runs until the balance lies between or near them
    for _ in range(BALANCE_RUNS - 1):
        following = min(max(following, low), high)
        if min(abs(following - other["vring"]) for other in runs) < HOLD_STEP / 2:
            following = runs[-1]["vring"] + math.copysign(HOLD_STEP, following - runs[-1]["vring"])
        more = run(band, vctrl, folder, vring=following, supply=supply, expected=first["frequency"],
                   cap=first["step"])
        cpu += more["cpu"]
        runs.append(more)
        nearest = sorted(runs, key=lambda other: abs(other["vring"] - following))[:2]
        lower, upper = sorted(nearest, key=lambda other: other["vring"])
        span = upper["vring"] - lower["vring"]
        g_ring = (upper["current"] - lower["current"]) / span
        s_supply = (upper["frequency"] - lower["frequency"]) / span

        # Meet the feed at the mirror voltage of the solution, which moves a little with vring
        target = lower["vring"]
        for _ in range(2):
            share = (target - lower["vring"]) / span
            line = feed_line(table, lower["mirror"] + share * (upper["mirror"] - lower["mirror"]))
            target = meet(line, lower["vring"], lower["current"], g_ring)
        if lower["vring"] - BALANCE_TOLERANCE <= target <= upper["vring"] + BALANCE_TOLERANCE:
            break
        following = target
    else:
        raise sim.SimulationError(f"band {band} at {vctrl} V found no balance with its feed in {BALANCE_RUNS} runs")

    share = (target - lower["vring"]) / span
    control = lower["control_current"] + share * (upper["control_current"] - lower["control_current"])
    return result(target, line, lower["frequency"] + s_supply * (target - lower["vring"]), g_ring, s_supply,
                  control, len(runs), False)


def settled(band, vctrl, folder, supply=None, guess=None):
    """The ring's settled point on its feed with its gains and the time constant of vring.

    Returns the keys of balance(), with g_ring and s_supply taken again as tangents at the settled vring from held
    runs HOLD_STEP / 2 either side, and kvco_held (Hz/V, vctrl slope with vring held at the settled value, from
    KVCO_STEP either side), kvco_settled (Hz/V, vctrl slope once vring has settled on the feed), capacitance (F, of
    the vring node, measured by node_capacitance()) and tau (s, capacitance over g_ring + g_feed). kvco_settled is
    kvco_held less s_supply times vring's settled move, the ring's current slope against vctrl over
    g_ring + g_feed. cpu covers every run.
    """
    point = balance(band, vctrl, folder, supply=supply, guess=guess)
    vring, supply = point["vring"], point["supply"]
    cpu = point["cpu"]

    # Take the slopes against vring as tangents at the settled vring
    above = run(band, vctrl, folder, vring=vring + HOLD_STEP / 2, supply=supply, expected=point["frequency"])
    below = run(band, vctrl, folder, vring=vring - HOLD_STEP / 2, supply=supply, expected=point["frequency"],
                cap=above["step"])
    g_ring = (above["current"] - below["current"]) / HOLD_STEP
    s_supply = (above["frequency"] - below["frequency"]) / HOLD_STEP

    # Measure the held gain and the current's slope against vctrl
    upper = run(band, vctrl + KVCO_STEP, folder, vring=vring, supply=supply, expected=point["frequency"],
                cap=above["step"])
    lower = run(band, vctrl - KVCO_STEP, folder, vring=vring, supply=supply, expected=point["frequency"],
                cap=above["step"])
    kvco_held = (upper["frequency"] - lower["frequency"]) / (2 * KVCO_STEP)
    current_slope = (upper["current"] - lower["current"]) / (2 * KVCO_STEP)
    conductance = g_ring + point["g_feed"]
    kvco_settled = kvco_held - s_supply * current_slope / conductance
    cpu += above["cpu"] + below["cpu"] + upper["cpu"] + lower["cpu"]

    # Measure vring's time constant on the feed
    capacitance, seconds = node_capacitance(band, vctrl, vring, folder, supply)
    return dict(point, g_ring=g_ring, s_supply=s_supply, kvco_held=kvco_held, kvco_settled=kvco_settled,
                current_slope=current_slope, capacitance=capacitance, tau=capacitance / conductance,
                cpu=cpu + seconds)


def _fed(point, folder, stop, release, ripple=(), steps=STEPS_PER_CYCLE):
    step = min(step_cap(), 1 / (steps * MARGIN * point["frequency"]))
    band, vctrl, vring = point["band"], point["vctrl"], point["vring"]
    name = f"fed_b{band:02d}_v{round(vctrl * 1e4):04d}_s{round(point['supply'] * 1e4):04d}" + "".join(
        f"_ripple{round(tone / 1e6)}m" for tone, _ in ripple)
    data = Path(folder) / f"{name}.txt"
    data.unlink(missing_ok=True)
    text = sim.run(fed_deck(band, vctrl, vring, step, stop, data.name, release, point["supply"], ripple,
                            point.get("gate")), folder, name)
    table = sim.read_table(data, ["outp", "outn", "vring", "ihold"], until=stop)
    cpu, points = _analysis(text, name)
    return table, cpu, step


def period_means(time, values, edges):
    """The mean of values over each whole period between successive edges, by the trapezoid rule."""
    means = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < end)
        span = np.concatenate(([start], time[inside], [end]))
        level = np.interp(span, time, values)
        means.append(np.trapezoid(level, span) / (end - start))
    return np.array(means)


def fed_check(point, folder):
    """A whole fed run started at a settled point, against it.

    point is a settled() result. vring is held at the solved value through the ring's start-up and released onto the
    feed (FED_RULE); the frequency and vring are read over the whole periods of the window after it. vring's slope
    there, times tau, gives the distance left to the fed run's own settled point, and s_supply turns it into
    frequency. Returns frequency (Hz, the window's mean), vring (V, its mean), slope (V/s), settled_vring (V),
    settled_frequency (Hz), error (settled_frequency over the point's frequency, less one), drift (relative
    frequency change between the window's halves), periods and cpu.
    """
    release = FED_HOLD
    start = release + FED_SETTLE
    stop = start + FED_WINDOW + MARGIN / point["frequency"]
    table, cpu, step = _fed(point, folder, stop, release)
    found = ring_period(table["time"], table["outp"] - table["outn"], start)
    edges = measure.crossings(table["time"], table["outp"] - table["outn"], 0.0)
    edges = edges[(edges >= start) & (edges <= start + FED_WINDOW)]
    if edges.size < 10:
        raise sim.SimulationError(f"the fed run of band {point['band']} has only {edges.size} edges in its window")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    middles = (edges[:-1] + edges[1:]) / 2
    levels = period_means(table["time"], table["vring"], edges)
    slope, mean = np.polyfit(middles - middles.mean(), levels, 1)
    settled_vring = mean + point["tau"] * slope
    settled_frequency = frequency + point["s_supply"] * (settled_vring - mean)
    return {"frequency": float(frequency), "vring": float(mean), "slope": float(slope),
            "settled_vring": float(settled_vring), "settled_frequency": float(settled_frequency),
            "error": float(settled_frequency / point["frequency"] - 1), "drift": found["drift"],
            "periods": int(edges.size - 1), "steps_per_cycle": 1 / (step * frequency), "cpu": cpu}


# Supply ripple

def demodulate(time, difference, start, tones, origin=0.0, tau=None, cycles=RIPPLE_CYCLES):
    """The ring's frequency deviation at each tone, period by period from the rising crossings after start.

    Each period's frequency, placed at its middle, is fitted by least squares with a sine and a cosine at each tone
    (in Hz, timed from origin), a constant, a linear and a quadratic drift, and with tau (s) a decay from start as
    well. Returns {tone: {"deviation": peak Hz, "phase": degrees of the deviation against sin(2 pi tone (t -
    origin))}} and the mean frequency under "mean". The window must hold cycles periods of the slowest tone.
    """
    tones = [float(tone) for tone in tones]
    if not tones or min(tones) <= 0:
        raise ValueError(f"no tones to demodulate: {tones}")
    edges = measure.crossings(time, difference, 0.0)
    edges = edges[edges >= start]
    if edges.size < 3 or (edges[-1] - edges[0]) * min(tones) < cycles * (1 - 1e-6):
        span = (edges[-1] - edges[0]) if edges.size > 1 else 0.0
        raise ValueError(f"the window after {start:.3g} s spans {span:.3g} s, under {cycles} cycles of "
                         f"{min(tones):.3g} Hz")
    middles = (edges[:-1] + edges[1:]) / 2
    frequency = 1 / np.diff(edges)
    scaled = (middles - middles.mean()) / (middles[-1] - middles[0])
    columns = [np.ones_like(scaled), scaled, scaled ** 2]
    if tau:
        columns.append(np.exp(-(middles - start) / tau))
    for tone in tones:
        angle = 2 * np.pi * tone * (middles - origin)
        columns += [np.sin(angle), np.cos(angle)]
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, frequency, rcond=None)
    offset = len(columns) - 2 * len(tones)
    result = {"mean": float(np.mean(frequency))}
    for index, tone in enumerate(tones):
        sine, cosine = solution[offset + 2 * index], solution[offset + 2 * index + 1]
        result[tone] = {"deviation": float(math.hypot(sine, cosine)),
                        "phase": float(math.degrees(math.atan2(cosine, sine)))}
    return result


def supply_response(band, vctrl, folder, frequencies=(10e6, 50e6), amplitude=1e-3, point=None, shared=False):
    """The ring's frequency deviation for a sine on the bench supply, vdd and the feed's vdda together.

    Each tone has a fed run of its own, started at the settled vring (point, a settled() result, or found here) and
    released onto the feed after FED_HOLD, with the tone from the release on; shared puts every tone in one run. The
    frequency is demodulated by demodulate() over RIPPLE_CYCLES cycles of the run's slowest tone, and no less than
    RIPPLE_SPAN, after RIPPLE_SETTLE, the decay fitted at the point's tau. Returns tones ({frequency: {"deviation": Hz, "phase":
    degrees, "gain": deviation over amplitude in Hz/V, "window": s}}), mean (Hz, of the first run), settle (s),
    steps_per_cycle and cpu (the fed runs', plus the point's when found here).
    """
    found = point or settled(band, vctrl, folder)
    release = FED_HOLD
    start = release + RIPPLE_SETTLE
    groups = [tuple(frequencies)] if shared else [(tone,) for tone in frequencies]
    tones, means, cpu = {}, [], 0.0

    # Run and demodulate each group of tones
    for group in groups:
        window = max(RIPPLE_CYCLES / min(group), RIPPLE_SPAN)
        stop = start + window + 2 * MARGIN / found["frequency"]
        table, seconds, step = _fed(found, folder, stop, release, [(tone, amplitude) for tone in group],
                                    steps=RIPPLE_STEPS)
        cpu += seconds
        result = demodulate(table["time"], table["outp"] - table["outn"], start, group, origin=release,
                            tau=found["tau"], cycles=window * min(group))
        means.append(result["mean"])
        for tone in group:
            tones[tone] = dict(result[float(tone)], gain=result[float(tone)]["deviation"] / amplitude, window=window)
    return {"tones": tones, "mean": means[0], "settle": RIPPLE_SETTLE, "steps_per_cycle": 1 / (step * means[0]),
            "cpu": cpu + (0.0 if point else found["cpu"])}


def supply_ends(band, vctrl, folder, guess=None):
    """balance() at both ends of SUPPLY_RANGE with the reference current held, lower end first."""
    low = balance(band, vctrl, folder, supply=SUPPLY_RANGE[0], guess=guess)
    high = balance(band, vctrl, folder, supply=SUPPLY_RANGE[1], guess=low["vring"])
    return low, high


def pushing(low, high):
    """The settled frequency's slope (Hz/V) between two balance() results at different supplies."""
    if high["supply"] == low["supply"]:
        raise ValueError("the two points share one supply")
    return (high["frequency"] - low["frequency"]) / (high["supply"] - low["supply"])


def dc_pushing(band, vctrl, folder, guess=None):
    """The settled frequency's slope (Hz/V) against the supply over SUPPLY_RANGE, at fixed band and vctrl."""
    return pushing(*supply_ends(band, vctrl, folder, guess))


# The loop's view of the ring

def ring_frequency(band, vctrl, folder, guess=None):
    """Ring frequency in Hz, settled on its feed, with its load."""
    return balance(band, vctrl, folder, guess=guess)["frequency"]


def kvco(band, vctrl, folder, expected=None):
    """The gain the loop sees (Hz/V): vctrl's slope with vring held at its settled value.

    vring follows vctrl only through its time constant on the feed, about 100 ns, so above a few MHz, where the
    loop crosses over, the ring has the held gain. settled() gives the slower settled gain as well.
    """
    return kvco_runs(band, vctrl, folder, expected)[0]


def kvco_runs(band, vctrl, folder, expected=None):
    """The held gain in Hz/V by a central difference of 10 mV either side, and the two runs (lower, upper).

    Both runs hold vring at the settled value at vctrl and take the same maximum step, so that their time steps fall
    alike. expected (Hz) plans both runs; a lower value gives a longer window.
    """
    vring = balance(band, vctrl, folder)["vring"]
    expected = expected or estimate(band, vctrl + KVCO_STEP)
    upper = run(band, vctrl + KVCO_STEP, folder, expected=expected, vring=vring)
    lower = run(band, vctrl - KVCO_STEP, folder, expected=expected, vring=vring)
    if upper["step"] > lower["step"]:
        upper = run(band, vctrl + KVCO_STEP, folder, expected=expected, cap=lower["step"], vring=vring)
    elif lower["step"] > upper["step"]:
        lower = run(band, vctrl - KVCO_STEP, folder, expected=expected, cap=upper["step"], vring=vring)
    if upper["step"] != lower["step"]:
        raise sim.SimulationError(f"band {band}: the two Kvco runs took different time steps")
    lower["vctrl"], upper["vctrl"] = vctrl - KVCO_STEP, vctrl + KVCO_STEP
    return (upper["frequency"] - lower["frequency"]) / (2 * KVCO_STEP), (lower, upper)


def control_capacitance(band, vctrl, folder, vring=None):
    """The small-signal capacitance (F) of the ring's vctrl pin at the ring's operating point.

    vring is held at its settled value unless given. An operating point of a ring is its balanced state, where every
    node sits near mid-rail, not a point of its swing; the figure stands for the tuning devices' gate load and is
    labelled so where it is used.
    """
    if vring is None:
        vring = balance(band, vctrl, folder)["vring"]
    lines = [
        f"* Ring vctrl capacitance, band {band}, vctrl {vctrl:.4f} V, vring {vring:.4f} V",
        sim.header(sim.corner_name()),
        sim.netlist(CELLS),
        f"Vsupply vdd 0 {bench_supply():.6f}",
        f"Vring vring 0 {vring:.6f}",
        f"Vcontrol vctrl 0 dc {vctrl:.6f} ac 1",
        *_controls(band, vctrl)[1:],
        "Xring vctrl band0 band1 band2 band3 band4 outp outn vring 0 ring_vco",
        *NEXT_STAGE,
        ".control",
        "ac lin 1 100meg 100meg",
        "let ccontrol = -imag(i(Vcontrol))/(2*pi*100e6)",
        "print ccontrol",
        ".endc",
        ".end",
    ]
    text = sim.run("\n".join(lines), folder, f"ring_cap_b{band:02d}")
    found = re.search(r"^ccontrol\s*=\s*(\S+)", text, re.M)
    if not found:
        raise sim.SimulationError(f"the capacitance deck printed no value; see {folder}")
    value = float(found.group(1))
    if not 0 < value < 1e-12:
        raise sim.SimulationError(f"the ring's vctrl capacitance {value:.3g} F is not a gate load")
    return value


def coverage(table, low, middle, high):
    """Lowest and highest frequency of a band table and the least overlap of adjacent bands.

    table maps (band, vctrl) to Hz for consecutive bands from 0 at the three
    voltages. Overlap is f(b+1, high) - f(b, low) as a percentage of the band
    step f(b, middle) - f(b+1, middle).
    """
    bands = sorted({band for band, _ in table})
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError(f"the table needs consecutive bands, got {bands}")
    for band in bands:
        for vctrl in (low, middle, high):
            value = table[band, vctrl]
            if not value > 0:
                raise ValueError(f"band {band} at {vctrl} V has no frequency ({value})")
    overlaps = []
    for band in bands[:-1]:
        step = table[band, middle] - table[band + 1, middle]
        if step <= 0:
            raise ValueError(f"band {band + 1} is not slower than band {band} at {middle} V")
        overlaps.append(100 * (table[band + 1, high] - table[band, low]) / step)
    return min(table.values()), max(table.values()), min(overlaps)

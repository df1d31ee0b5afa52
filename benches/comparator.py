# Trim comparator offset bench

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from loopdeck import TAPS, select_ports  # noqa: E402
from model import sim  # noqa: E402

LAST_CODE = TAPS - 1
# codes to start the search from, in turn while ngspice finds no operating point at one (at tt, -40 C and 0.665 V it
# has found none at code 16 but one at 12)
START_CODES = (16, 12, 20)
CODE_RUNS = 6
STEP_MV = 1.0
OFFSETS_MV = (5.0, -5.0)
PATTERN = (1, -1, -1, 1)
CYCLE = 4e-9
AZ_CYCLES = 4
SETTLE_CYCLES = 2
STROBE_HIGH = 2e-9
# Steps by process, tried in turn while ngspice stops a run with "Timestep too small": each is a spacing of breakpoints
# across the latch's edges and the longest step elsewhere. After each breakpoint ngspice restarts at a tenth of the
# spacing, so its steps there stay under half of it. With a free step ngspice stops as the latch decides or resets,
# at ff also with 6 ps breakpoints. 5 ps breakpoints and steps of up to 200 ps elsewhere put the latch's input
# within 1 uV of a plain 2 ps step at tt, where it is 34 to 36 mV, and within 40 uV at ff, where it is 51 mV, for a
# twelfth of the CPU time. The last pair is that plain step, which every decision took before.
STEPS_S = {"ff": ((4e-12, 200e-12), (2e-12, 50e-12), (2e-12, 2e-12))}
DEFAULT_STEPS_S = ((5e-12, 200e-12), (3e-12, 50e-12), (2e-12, 2e-12))
# windows about strobe's rise, while the latch decides, and its fall, while the latch resets
RISE_WINDOW_S = (-20e-12, 400e-12)
FALL_WINDOW_S = (-20e-12, 200e-12)

# irb and irr only start the loops; iref50 sets vbn, and the search tunes it
IREF_A = 50e-6
START_A = 25e-6
SECANT_A = 1e-6
SEARCH_ROUNDS = 3
SEARCH_TOLERANCE_V = 50e-6
KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_L.cdl"
FLOP = "DFFHQNx1_ASAP7_75t_L"
DEVICE = "@n.xbias.npre_p[delvtrand]"
NO_OPERATING_POINT = re.compile(r"operating point could not be simulated", re.I)


def run(deck, name):
    """ngspice on one deck in the bench's folder, again with gmin steps from the start where it finds no operating
    point.

    At tt, -40 C and 0.665 V the plain Newton start and the gmin, source and transient steps after it find none for
    some decks, where gmin steps from the start find one.
    """
    folder = sim.work_folder("comparator")
    again = folder / f"{name}_noopiter.log"
    again.unlink(missing_ok=True)
    try:
        return sim.run(deck, folder, name)
    except sim.SimulationError:
        if not NO_OPERATING_POINT.search((folder / f"{name}.log").read_text(errors="replace")):
            raise
    print(f"  ngspice found no operating point in {name}; running it again with gmin steps from the start",
          flush=True)
    supply = "\nVdd vdd 0 {vdd}\n"
    if supply not in deck:
        raise sim.SimulationError(f"{name} has no supply line to put .option noopiter before")
    return sim.run(deck.replace(supply, "\n.option noopiter" + supply, 1), folder, again.stem)


def flop_netlist(folder):
    """The kit flop that takes comp, from the schematic netlist, with N before each device name and no w."""
    # Use the CDL, because the parasitic networks of the layout netlist slowed this transient over twentyfold.
    text = KIT_NETLIST.read_text(errors="replace")
    found = re.search(rf"(?ims)^\.subckt\s+{FLOP}\s.*?^\.ends", text)
    if not found:
        raise sim.SimulationError(f"the kit netlist has no {FLOP}")
    block = re.sub(r"(?m)^M(\S*)(.*?)\s[wW]=\S+", r"NM\1\2", found.group(0))
    path = Path(folder) / "flop.sp"
    path.write_text(block + "\n")
    return path


def bias_block(conditions, title, iref, code):
    """Header, supplies, references and the bias block, its codes driven from the source vcode as the trim does."""
    lines = [f"* {title}", sim.header(sim.corner_name()), sim.netlist(["driver_bias"]),
             "Vdd vdd 0 {vdd}",
             f"Iref50 vdd iref50 {iref}",
             f"Irb vdd irb {START_A}", f"Irr vdd irr {START_A}",
             f"Vcode code 0 {code}"]
    lines += [f"Bmain{k} main_s{k} 0 V={{vdd}}*(abs(v(code)-{k})<0.5)" for k in range(TAPS)]
    lines += [f"Brep{k} rep_s{k} 0 V={{vdd}}*(abs(v(code)-{k})<0.5)" for k in range(TAPS)]
    lines += ["Vmode mode 0 {vdd}", "Vxchg xchg 0 {vdd}"]
    lines.append(f"Xbias iref50 irb irr {select_ports()} mode strobe az xchg comp vtail vbn vdd 0 driver_bias")

    # comp's hold latch has no reset, and the flop's slave holds while its clock is low, so an operating point finds
    # both at their metastable middles, where ngspice finds no operating point at some corners (ss and ff at -40 C
    # and 0.665 V) and trap integration rings at steps over a few ps. The bench pulls comp, and in the transient the
    # slave's node sh, low through 1 kOhm until 1 ns, so that both start in one of their states; the first decision
    # must then raise comp.
    lines += ["Vhold_start hold_start 0 pwl(0 1 1n 1 1.2n 0)", "Bhold_start comp 0 I=1m*v(comp)*v(hold_start)"]
    return "\n".join(lines)


def operating_points(conditions, name, sweeps):
    """The replica's top, the diode's gate and the replica's taps at each (code, iref50 currents) of sweeps.

    One ngspice run alters the code source before each dc sweep of iref50, which starts cold at its first current
    and continues from it to the next. Returns {code: [(current, replica, gate, taps) for each current]}.
    """
    folder = sim.work_folder("comparator")
    taps = " ".join(f"v(xbias.rep_tap{k})" for k in range(LAST_CODE + 1))

    # Tighten reltol, because the default allows 0.3 mV at the replica's 0.3 V and let two sweeps at one code land
    # 0.1 mV apart, against the 50 uV that the iref50 search needs
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9", "option reltol=1e-5"]
    for index, (code, currents) in enumerate(sweeps):
        control += [f"alter vcode dc = {code}", sweep_command(currents),
                    f"wrdata {name}_{index}.txt v(xbias.rep_top) v(vbn) {taps}"]
    deck = "\n".join([bias_block(conditions, "replica operating points", IREF_A, sweeps[0][0]),
                      "Vaz az 0 {vdd}", "Vstrobe strobe 0 0", ".control", *control, ".endc", ".end"])
    run(deck, name)
    found = {}
    for index, (code, currents) in enumerate(sweeps):
        path = folder / f"{name}_{index}.txt"
        if not path.exists() or path.stat().st_size == 0:
            raise sim.SimulationError(f"no data in {path}")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[1] != LAST_CODE + 4 or not np.all(np.isfinite(data)):
            raise sim.SimulationError(f"{path} holds no replica, gate and taps for each point")
        rows = []
        for current in currents:
            row = data[np.argmin(np.abs(data[:, 0] - current))]
            if abs(row[0] - current) > 1e-12:
                raise sim.SimulationError(f"{path} has no point at {current:.9e} A")
            rows.append((row[0], row[1], row[2], row[3:]))
        found[code] = rows
    return found


def sweep_command(currents):
    """A dc sweep of iref50 over one or two currents, rising."""
    low, high = min(currents), max(currents)
    if len(currents) == 1:
        return f"dc iref50 {low:.9e} {low:.9e} 1e-6"
    if len(currents) != 2 or high - low < 1e-9:
        raise ValueError("a sweep takes one current or two distinct ones")
    return f"dc iref50 {low:.9e} {high:.9e} {high - low:.9e}"


def predicted_differences(replica, taps, code):
    """The replica against the diode's gate at every code, from one operating point at code.

    The loop holds the selected tap at its sensing pair's gate, and the string carries no other current, so the top
    at code k is that gate voltage times the string's ratio v(rep_top) / v(rep_tap_k), taken from the same point.
    The sensing gate moves a little with the string current, so this only picks the codes to simulate next.
    """
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (LAST_CODE + 1,) or not np.all(taps > 0):
        raise ValueError("the replica's taps must be 32 positive voltages")
    return taps[code] * replica / taps


def next_codes(known, predicted):
    """The codes to simulate next, or None once the nearest code is known.

    known maps each simulated code to the replica's distance above the diode's gate; predicted holds a distance
    for every code. The replica rises with the code, so the nearest code is one of the two about the crossing.
    """
    if not known:
        raise ValueError("no code has been simulated")
    lowest, highest = min(known), max(known)
    if known[lowest] >= 0 and lowest == 0 or known[highest] <= 0 and highest == LAST_CODE:
        return None
    if any(code + 1 in known and known[code] < 0 <= known[code + 1] for code in known):
        return None

    # the crossing that the prediction gives, moved to lie within what is known
    crossing = next((code for code in range(LAST_CODE + 1) if predicted[code] >= 0), LAST_CODE + 1)
    below = max((code for code in known if known[code] < 0), default=-1)
    above = min((code for code in known if known[code] >= 0), default=LAST_CODE + 1)
    crossing = min(max(crossing, below + 1), above)
    wanted = [code for code in (crossing - 1, crossing) if 0 <= code <= LAST_CODE and code not in known]
    if not wanted:
        raise ValueError("the known codes give no crossing and leave no code to simulate")
    return wanted


def nearest_code(known):
    """The simulated code whose replica lies nearest the diode's gate."""
    return min(known, key=lambda code: (abs(known[code]), code))


def secant_currents(points, replica):
    """The iref50 that sets the diode's gate STEP_MV below and above the replica, by the secant of two points.

    points are two (current, gate) pairs. Returns {sign: current}, where sign 1 puts the replica above the gate.
    """
    (first, first_gate), (second, second_gate) = points
    if first == second or first_gate == second_gate:
        raise ValueError("the secant needs two points apart in both current and gate")
    slope = (second_gate - first_gate) / (second - first)
    return {sign: first + (replica - sign * STEP_MV * 1e-3 - first_gate) / slope for sign in (1, -1)}


def find_code(conditions):
    """The replica code whose top lies nearest the diode's gate at 50 uA, where the trim would stop.

    Also returns the diode's gate at two currents of iref50, the first points of the current search.
    """
    found = None
    for start in START_CODES:
        try:
            found = operating_points(conditions, f"codes0_{start}", [(start, [IREF_A, IREF_A + SECANT_A])])
            break
        except sim.SimulationError as error:
            if start == START_CODES[-1]:
                raise
            print(f"  no operating point at code {start} ({error}); starting from the next code", flush=True)
    known, replica_at, gate_points = {}, {}, None
    for attempt in range(CODE_RUNS):
        if attempt:
            found = operating_points(conditions, f"codes{attempt}", sweeps)
        for code, rows in found.items():
            _, replica, gate, _ = rows[0]
            known[code] = replica - gate
            replica_at[code] = replica
            if gate_points is None:
                gate_points = [(row[0], row[2]) for row in rows]

        # predict from the point of this run that lies nearest the gate
        code = min(found, key=lambda key: abs(known[key]))
        _, replica, gate, taps = found[code][0]
        wanted = next_codes(known, predicted_differences(replica, taps, code) - gate)
        if wanted is None:
            code = nearest_code(known)
            simulated = ", ".join(f"{key} ({1e3 * known[key]:+.2f} mV)" for key in sorted(known))
            print(f"Replica code {code}: {1e3 * known[code]:+.2f} mV from the diode's gate at "
                  f"{1e6 * IREF_A:.0f} uA, from operating points at codes {simulated}")
            return code, replica_at[code], gate_points
        sweeps = [(code, [IREF_A]) for code in wanted]
    raise sim.SimulationError(f"the code search found no crossing in {CODE_RUNS} runs")


def search_currents(conditions, code, replica, points):
    """The iref50 that puts the diode's gate STEP_MV below and above the replica, by a secant and a check."""
    for attempt in range(SEARCH_ROUNDS):
        targets = secant_currents(points, replica)
        found = operating_points(conditions, f"check{attempt}", [(code, [targets[1], targets[-1]])])[code]
        checked = dict(zip((1, -1), found))
        errors = []
        for sign in (1, -1):
            current, replica_now, gate, _ = checked[sign]
            targets[sign] = current
            errors.append(replica_now - gate - sign * STEP_MV * 1e-3)
            print(f"  iref50 {1e6 * current:.4f} uA puts the diode's gate at {gate:.6f} V, the replica "
                  f"{1e3 * (replica_now - gate):+.3f} mV from it")
        if max(abs(error) for error in errors) <= SEARCH_TOLERANCE_V:
            return targets
        points = [(row[0], row[2]) for row in (checked[-1], checked[1])]
        replica = float(np.mean([checked[sign][1] for sign in (1, -1)]))
    raise sim.SimulationError(f"the iref50 search missed its target by more than {SEARCH_TOLERANCE_V * 1e6:.0f} uV "
                              f"after {SEARCH_ROUNDS} fits")


def breakpoints(windows, spacing):
    """Times every spacing across each (start, end) window, both ends included, sorted and distinct."""
    if spacing <= 0:
        raise ValueError("the spacing must be positive")
    times = set()
    for start, end in windows:
        if end < start:
            raise ValueError(f"the window {start:g} to {end:g} s ends before it starts")
        count = int(round((end - start) / spacing))
        times.update(round(start + index * spacing, 15) for index in range(count + 1))
    return sorted(time for time in times if time > 0)


def decisions(conditions, currents, offset_mv, name, steps, code):
    """One transient with a planted offset, a decision for each step of PATTERN.

    Returns, for each decision, the latch's input (sense_n less sense_p, positive towards a high comp) 10 ps before
    strobe rises and comp's level after strobe and before the next auto-zero; then the supply.
    """
    period = (AZ_CYCLES + SETTLE_CYCLES + 1) * CYCLE
    iref_points, az_points, strobe_points, samples = ["0", f"{currents[PATTERN[0]]}"], [], [], []
    windows = []
    edge = 20e-12
    az_points += ["0 {vdd}"]
    strobe_points += ["0 0"]
    for index, sign in enumerate(PATTERN):
        begin = index * period
        az_fall = begin + AZ_CYCLES * CYCLE
        strobe_rise = az_fall + SETTLE_CYCLES * CYCLE
        strobe_fall = strobe_rise + STROBE_HIGH
        if index:
            iref_points += [f"{begin}", f"{currents[PATTERN[index - 1]]}",
                            f"{begin + 100e-12}", f"{currents[sign]}"]
            az_points += [f"{begin} 0", f"{begin + edge} {{vdd}}"]
        az_points += [f"{az_fall} {{vdd}}", f"{az_fall + edge} 0"]
        strobe_points += [f"{strobe_rise} 0", f"{strobe_rise + edge} {{vdd}}",
                          f"{strobe_fall} {{vdd}}", f"{strobe_fall + edge} 0"]
        samples.append((strobe_rise - 10e-12, strobe_rise + 1e-9, begin + period - 0.2e-9))
        windows += [(strobe_rise + RISE_WINDOW_S[0], strobe_rise + RISE_WINDOW_S[1]),
                    (strobe_fall + FALL_WINDOW_S[0], strobe_fall + FALL_WINDOW_S[1])]
    stop = len(PATTERN) * period
    # breakpoints across the latch's edges, from a source that drives nothing but its resistor
    spacing, longest = steps
    grid = "Vsteps steps 0 0"
    if spacing < longest:
        times = breakpoints(windows, spacing)
        grid = f"Vsteps steps 0 pwl({' '.join(f'{time:.9e} 0' for time in times)})"
    measures = []
    for index, (before, early, late) in enumerate(samples):
        measures.append(f"meas tran sensep{index} find v(xbias.sense_p) at={before}")
        measures.append(f"meas tran sensen{index} find v(xbias.sense_n) at={before}")
        measures.append(f"meas tran early{index} find v(comp) at={early}")
        measures.append(f"meas tran late{index} find v(comp) at={late}")
    measures.append("meas tran supply find v(vdd) at=1e-9")
    folder = sim.work_folder("comparator")
    deck = f"""{bias_block(conditions, f"comparator with a planted offset of {offset_mv} mV",
                          f"pwl({' '.join(iref_points)})", code)}
.include "{flop_netlist(folder)}"
.option method=trap
Vaz az_source 0 pwl({" ".join(az_points)})
Vstrobe strobe_source 0 pwl({" ".join(strobe_points)})
Raz az_source az 100
Rstrobe strobe_source strobe 100
Vclock clock 0 0
Xflop clock comp flop_qn vdd 0 {FLOP}
Bhold_slave xflop.sh 0 I=1m*v(xflop.sh)*v(hold_start)
{grid}
Rsteps steps 0 1meg
.tran {spacing} {stop} 0 {longest}
.control
alter {DEVICE} = {offset_mv * 1e-3}
run
print {DEVICE}
{chr(10).join(measures)}
.endc
.end
"""
    text = run(deck, name)
    planted = [line for line in text.splitlines() if "delvtrand" in line.lower() and "=" in line]
    if not planted or abs(float(planted[-1].split("=")[1]) - offset_mv * 1e-3) > 1e-9:
        raise sim.SimulationError(f"the planted offset is not on {DEVICE}")
    kinds = ("sensep", "sensen", "early", "late")
    values = sim.measures(text, [f"{kind}{index}" for index in range(len(PATTERN)) for kind in kinds] + ["supply"])
    levels = [(values[f"sensen{index}"] - values[f"sensep{index}"], values[f"early{index}"], values[f"late{index}"])
              for index in range(len(PATTERN))]
    return levels, values["supply"]


def decide_with_retry(conditions, currents, offset_mv, code):
    """The decisions at the process's first steps, or at the next where ngspice stops the transient.

    Only "Timestep too small" within the transient tries the next steps; where ngspice finds no operating point,
    smaller steps would not help.
    """
    steps = STEPS_S.get(conditions["process"], DEFAULT_STEPS_S)
    for index, (spacing, longest) in enumerate(steps):
        name = f"offset{offset_mv:+.0f}_{spacing * 1e12:g}ps_{longest * 1e12:g}ps"
        try:
            return decisions(conditions, currents, offset_mv, name, (spacing, longest), code)
        except sim.SimulationError:
            folder = sim.work_folder("comparator")
            log = folder / f"{name}_noopiter.log"
            if not log.exists():
                log = folder / f"{name}.log"
            stopped = re.search(r"TRAN:\s+Timestep too small; time =", log.read_text(errors="replace"))
            if index == len(steps) - 1 or not stopped:
                raise
            following = steps[index + 1]
            print(f"  ngspice stopped with breakpoints every {spacing * 1e12:g} ps at the latch's edges and steps of "
                  f"up to {longest * 1e12:g} ps; running again at {following[0] * 1e12:g} and "
                  f"{following[1] * 1e12:g} ps", flush=True)


def main():
    corner = sim.corner_name()
    conditions = sim.conditions()
    print(f"Comparator bench at corner {corner} ({conditions['process']}, {conditions['vdd']} V, "
          f"{conditions['temp']:g} C), offset planted on {DEVICE}.")
    print(f"Settling rule: az is high for {AZ_CYCLES} cycles of {CYCLE * 1e9:.0f} ns, strobe rises {SETTLE_CYCLES} "
          "cycles after az falls, and comp is read 1 ns after strobe rises and again 0.2 ns before the next "
          "auto-zero.")

    # take the code where the trim would stop, then set the diode's gate just below and above the replica
    code, replica, points = find_code(conditions)
    print(f"Tuning iref50 so that the diode's gate sits {STEP_MV:.0f} mV below and above the replica at code {code} "
          f"({replica:.6f} V); irb and irr stay at {1e6 * START_A:.0f} uA, since they only start the loops.")
    currents = search_currents(conditions, code, replica, points)
    print(f"  ngspice used {sim.children_cpu():.1f} CPU seconds for the operating points.")

    # run the decisions with each planted offset
    errors = cases = 0
    for offset in OFFSETS_MV:
        print(f"Running auto-zero and strobe with {offset:+.1f} mV planted on the input pair.")
        levels, supply = decide_with_retry(conditions, currents, offset, code)
        for sign, (sensed, early, late) in zip(PATTERN, levels):
            expected = sign > 0
            right = all((level > supply / 2) == expected for level in (early, late))
            cases += 1
            errors += not right
            verdict = "right" if right else "wrong"
            print(f"  replica {sign * STEP_MV:+.0f} mV (iref50 {1e6 * currents[sign]:.4f} uA): latch input "
                  f"{1e3 * sensed:+.1f} mV, comp {early:.3f} V after strobe, {late:.3f} V before the next, {verdict}")

    print(f"{cases} decisions run, ngspice used {sim.children_cpu():.0f} CPU seconds.")
    print(f"wrong_decisions = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, OSError, ValueError) as error:
        print(f"Comparator bench failed: {error}", file=sys.stderr)
        sys.exit(1)

# Driver tail trim bench

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import sim  # noqa: E402
import trimlib  # noqa: E402
from loopdeck import select_ports  # noqa: E402

SAMPLES = 20
FIRST_SEED = 7001
WORKERS = 2
IREF_A = 50e-6
TARGET_MA = 3.0
LIMIT_PCT = 8.0

# irb and irr only start the two loops, so both are 25 uA in every sample and the mismatch lies in the devices
START_A = 25e-6

# drift across the whole temperature range, both ways: (sample, start-up temperature, retrim temperature)
DRIFTS = ((4, -40.0, 125.0), (5, 125.0, -40.0))

# decision timing from the logic: az falls, strobe two reference cycles later
# comp is read 1 ns after strobe, where it is first valid, although the logic takes it 3 ns later
CYCLE_S = 4e-9
AZ_FALL_S = 0.2e-9
STROBE_S = AZ_FALL_S + 2 * CYCLE_S
READ_S = STROBE_S + 1e-9
STOP_S = READ_S + 0.1e-9
EDGE_S = 20e-12
FLOP_LOAD_F = 0.6e-15

# largest step of a decision transient, each tried in turn where ngspice stops for a step below its least
STEPS_S = (10e-12, 5e-12, 2e-12)

# a code whose operating point lies at least this far from the diode's gate is taken at its operating point's sign
FILL_MARGIN_V = 1.5e-3
ROUNDS = 4

# preamplifier gain of each stage, for referring kT/C to the input (33 to 37 for both stages at tt)
STAGE_GAIN = 6.0

# the operating points start from a nominal transient that holds each code this long (the logic allows 16.5
# reference cycles); where the replica does not rise with the code, they are taken this many codes at a time
HOLD_S = 60e-9
RAMP_S = 1e-9
NOMINAL_STEP_S = 10e-9
BLOCK = 4

# a step of the 50 uA reference for the diode's gate's slope, which turns a noise draw into a reference current
PROBE_A = 0.5e-6

# the logic's main code at reset, and the pass numbers that seed the noise draws
RESET_MAIN = 16
# the logic retrims every 65.5 us until two successive retrims agree; the bench follows at most this many
RETRIMS = 6
PASSES = {"exchanged": 1, "straight": 2, **{f"retrim{count}": count + 2 for count in range(1, RETRIMS + 1)}}
STAGES = {"start-up": 0, "drift start-up": 1, "drift retrim": 2}

# top-level nets of the bench that the starting guesses hold, besides the nets inside the two cells
PORTS = ("iref50", "irb", "irr", "vbn", "vtail", "comp", "outp", "outn")


def netlist_text():
    """The netlist that the decks include, read for device names, fins and capacitors."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text(errors="replace")
    return "\n".join((sim.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in ("driver_bias", "cml_driver"))


def header(corner, conditions):
    """The header that signoff gives, or on a hand run one written from this run's conditions."""
    if os.environ.get("SIGNOFF_HEADER"):
        return sim.header(corner)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{conditions['process'].upper()}.pm",
             f".param vdd={conditions['vdd']:g}"]
    lines += [f".param {name}={value:g}" for name, value in conditions["params"].items()]
    return "\n".join(lines)


def alter_lines(shifts):
    lines = []
    for (instance, name), value in sorted(shifts.items()):
        lines.append(f"alter @n.{instance}.{name}[delvtrand] = {value:.6e}")
    return lines


def deck_head(run, title, temp_c, transient=False, nodeset=None, code_steps=None, comparator_held=False):
    """Supplies, reference currents, code and control drivers, the bias block and the driver it biases.

    The select bits are ideal drivers of the tap select word. Between two integer codes, which only the nominal
    code steps pass through, each bit is a smooth window around its own code: set within half a code of it and clear
    from one code away, so that the next tap closes before the last one opens. follow = 1 sets the main code to the
    replica's. code_steps gives the replica code as a PWL; comparator_held holds az high and strobe low.
    """
    lines = [f"* trim bench, {title}", header(run["corner"], run["conditions"]), f".temp {temp_c:g}",
             sim.netlist(["cml_driver", "driver_bias"])]
    lines += [".option method=trap",
              "Vdrv vdd_drv 0 {vdd}",
              f"Iref50 vdd_drv iref50 {IREF_A}",
              f"Irb vdd_drv irb {START_A}",
              f"Irr vdd_drv irr {START_A}",
              f"Vcode rep_code 0 pwl({code_steps})" if code_steps else "Vcode rep_code 0 0",
              "Vmain main_code 0 0", "Vfollow follow 0 0",
              "Vxsel xchg_select 0 1", "Vmsel mode_select 0 0",
              "Bmain_sel main_sel 0 V=v(main_code)+v(follow)*v(rep_code)"]

    # logic outputs as ideal drivers from the bench
    lines += [f"Brep{k} rep_s{k} 0 V={{vdd}}*min(max(2-2*abs(v(rep_code)-{k}),0),1)" for k in range(trimlib.TAPS)]
    lines += [f"Bmain{k} main_s{k} 0 V={{vdd}}*min(max(2-2*abs(v(main_sel)-{k}),0),1)" for k in range(trimlib.TAPS)]
    lines += ["Bxchg xchg 0 V={vdd}*v(xchg_select)", "Bmode mode 0 V={vdd}*v(mode_select)"]
    az = f"pwl(0 {{vdd}} {AZ_FALL_S} {{vdd}} {AZ_FALL_S + EDGE_S} 0)" if not comparator_held else "{vdd}"
    strobe = f"pwl(0 0 {STROBE_S} 0 {STROBE_S + EDGE_S} {{vdd}})" if not comparator_held else "0"
    lines += [f"Vaz az_source 0 {az}", "Raz az_source az 100",
              f"Vstrobe strobe_source 0 {strobe}", "Rstrobe strobe_source strobe 100"]
    lines.append(f"Xbias iref50 irb irr {select_ports()} mode strobe az xchg comp vtail vbn vdd_drv 0 driver_bias")

    # driver held with one side on
    lines += ["Vinp inp 0 {vdd-0.05}", "Vinn inn 0 {vdd-0.25}",
              "Xdriver inp inn outp outn vtail vdd_drv 0 cml_driver", "Btemp temp 0 V=temper"]

    # the logic's input flop as comp's load
    if transient:
        lines.append(f"Cflop comp 0 {FLOP_LOAD_F}")
    if nodeset:
        lines += trimlib.nodeset_lines(nodeset)
    return "\n".join(lines)


def kept_nodes(row):
    """The nets that a starting guess holds: those inside the cells and the bench's nets between them."""
    return {node: volts for node, volts in row.items()
            if "#" not in node and (node.startswith(("xbias.", "xdriver.")) or node in PORTS)}


def state_nodeset(rows, rep_code, main_code, mode, vdd):
    """A starting guess for one state of the logic, from the nominal code steps, where the main code follows the
    replica's.

    The replica loop's nets come from the point at the replica's code and the rest from the point at the main code.
    On the mirror, vtail sits on vbn, mode_b is high, and the driver's nets come from the point whose vtail lies
    nearest vbn.
    """
    guess = dict(kept_nodes(rows[main_code]))
    guess.update({node: volts for node, volts in kept_nodes(rows[rep_code]).items() if node.startswith("xbias.rep_")})
    if not mode:
        vbn = guess["vbn"]
        nearest = min(rows, key=lambda code: abs(rows[code]["vtail"] - vbn))
        guess.update({node: volts for node, volts in kept_nodes(rows[nearest]).items()
                      if node.startswith("xdriver.") or node in ("outp", "outn")})
        guess.update({"vtail": vbn, "xbias.mode_b": vdd})
    return guess


def in_parallel(function, groups):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda arguments: function(*arguments), groups))


def temperature_tag(temp_c):
    return f"{temp_c:+.0f}C".replace("+", "p").replace("-", "m")


def check_temperature(value, temp_c, where):
    if not np.allclose(value, temp_c, atol=0.01):
        raise sim.SimulationError(f"{where} ran at {np.ravel(value)[0]:.2f} C, not {temp_c:.2f} C")


# starting guesses
def nominal_rows(run, temp_c, xchg):
    """Every net at each code without mismatch, from one transient in which the code steps up from 0 to 31 and the
    main code follows it, each code held for HOLD_S with az high.

    The transient carries the loops across each change of tap, where the string is briefly open. A DC sweep must
    solve those points cold, and at -40 C ngspice fails there.
    """
    folder = run["folder"] / f"nominal_{temperature_tag(temp_c)}_x{xchg}"
    steps = ["0 0"] + [f"{code * HOLD_S:.4e} {code - 1} {code * HOLD_S + RAMP_S:.4e} {code}"
                       for code in range(1, trimlib.LAST_CODE + 1)]
    stop = (trimlib.LAST_CODE + 1) * HOLD_S
    control = ["set filetype=binary", f"alter vxsel dc = {xchg}", "alter vmsel dc = 1", "alter vfollow dc = 1",
               f"tran {HOLD_S:.4e} {stop:.4e} 0 {NOMINAL_STEP_S:.4e}", "linearize", "write nominal.raw"]
    head = deck_head(run, "nominal code steps", temp_c, code_steps=" ".join(steps), comparator_held=True)
    sim.run("\n".join([head, ".control", *control, ".endc", ".end"]), folder, "nominal")
    places = {code: (code + 1) * HOLD_S for code in range(trimlib.LAST_CODE + 1)}
    rows = trimlib.rows_at(trimlib.read_raw(folder / "nominal.raw"), "time", places)
    check_temperature([row["temp"] for row in rows.values()], temp_c, "the nominal code steps")
    return rows


# operating points
def point_deck(run, temp_c, xchg, code, samples, folder):
    """The operating point of each sample at one code, in the resistive mode with the main code at the same code.

    At code 0 the deck first takes the nominal sample's vbn at 50 uA and with the reference stepped, for the slope
    of the diode's gate.
    """
    control = ["save all @n.xdriver.nout_tail[ids]", f"alter vxsel dc = {xchg}", "alter vmsel dc = 1",
               "alter vfollow dc = 1", "alter vmain dc = 0", f"alter vcode dc = {code}"]
    if code == 0:
        control += ["op", "echo \"probe nominal\" $&v(vbn)", f"alter iref50 dc = {IREF_A + PROBE_A:.6e}", "op",
                    "echo \"probe stepped\" $&v(vbn)", f"alter iref50 dc = {IREF_A:.6e}"]
    for sample in samples:
        control += alter_lines(sample["shifts"])
        control += ["op", "let tail = @n.xdriver.nout_tail[ids]",
                    f"echo \"point {sample['index']}\" $&v(xbias.rep_top) $&v(vbn) $&tail $&v(temp)"]
    nodeset = kept_nodes(run["rows"][(temp_c, xchg)][code])
    deck = "\n".join([deck_head(run, f"operating points at code {code}", temp_c, nodeset=nodeset), ".control",
                      *control, ".endc", ".end"])
    # a later request for the same code gets a deck of its own beside the first
    where = folder / f"code{code}"
    text = sim.run(deck, where, f"points{len(list(where.glob('points*.sp')))}")
    points = trimlib.tagged_values(text, "point", 4)
    found = {}
    for sample in samples:
        key = str(sample["index"])
        if key not in points:
            raise sim.SimulationError(f"the operating point of sample {key} at code {code} is missing; see "
                                      f"{folder / f'code{code}'}")
        replica, vbn, tail, temp = points[key]
        check_temperature(temp, temp_c, f"the operating point of sample {key} at code {code}")
        found[sample["index"]] = {"difference": replica - vbn, "replica": replica, "vbn": vbn, "tail": tail}
    if code == 0:
        probes = trimlib.tagged_values(text, "probe", 1)
        if sorted(probes) != ["nominal", "stepped"]:
            raise sim.SimulationError(f"the slope of vbn at {temp_c:g} C is missing; see {folder / 'code0'}")
        slope = (probes["stepped"][0] - probes["nominal"][0]) / PROBE_A
        if not slope > 0:
            raise sim.SimulationError(f"vbn does not rise with the reference at {temp_c:g} C")
        run["slopes"][temp_c] = slope
    return code, found


def measure(run, temp_c, xchg, requests):
    """Take the operating points that requests ({sample index: codes}) names and the store lacks."""
    store = run["points"].setdefault((temp_c, xchg), {})
    if (temp_c, xchg) not in run["rows"]:
        run["rows"][(temp_c, xchg)] = nominal_rows(run, temp_c, xchg)
    by_code = {}
    for index, codes in requests.items():
        for code in codes:
            if code not in store.get(index, {}):
                by_code.setdefault(code, []).append(run["samples"][index])
    folder = run["folder"] / f"points_{temperature_tag(temp_c)}_x{xchg}"
    groups = [(run, temp_c, xchg, code, samples, folder) for code, samples in sorted(by_code.items())]
    for code, found in in_parallel(point_deck, groups):
        for index, point in found.items():
            store.setdefault(index, {})[code] = point
    return store


def up_to_flip(run, temp_c, xchg, indices, stop_at_code_zero=False):
    """Take each sample's operating points from code 0 up, as the logic visits them, to the first code at which the
    replica passes vbn, skipping only codes that trimlib.plan_codes may interpolate.

    Where stop_at_code_zero asks for it, returns the samples whose replica passes vbn by more than the margin at code
    0 before any other code is taken.
    """
    store = run["points"].setdefault((temp_c, xchg), {})
    measure(run, temp_c, xchg, {index: [0] for index in indices})
    if stop_at_code_zero:
        failed = [index for index in indices if store[index][0]["difference"] > FILL_MARGIN_V]
        if failed:
            return failed
    while True:
        requests = {}
        for index in indices:
            wanted, _ = trimlib.plan_codes(measured(run, temp_c, xchg, index), FILL_MARGIN_V, BLOCK)
            if wanted:
                requests[index] = sorted(wanted)
        if not requests:
            return []
        measure(run, temp_c, xchg, requests)


def measured(run, temp_c, xchg, index):
    return {code: point["difference"] for code, point in run["points"][(temp_c, xchg)][index].items()}


def differences(run, temp_c, xchg, index):
    """The replica's distance from vbn by code: the codes taken, and those that trimlib.plan_codes interpolates."""
    taken = measured(run, temp_c, xchg, index)
    _, interpolated = trimlib.plan_codes(taken, FILL_MARGIN_V, BLOCK)
    return {**interpolated, **taken}


# decisions
def trim_item(run, sample, name, temp_c, stage, mode, main, transient=True):
    """One trim pass of one sample: its operating points, its first window of codes and its noise draws."""
    xchg = 1 if name == "exchanged" else 0
    data_xchg = xchg if run["xchg_connected"] else 1
    difference = differences(run, temp_c, data_xchg, sample["index"])
    window = {code for code, value in difference.items() if abs(value) < FILL_MARGIN_V} if transient else set()
    slope = run["slopes"][temp_c]
    return {"key": (sample["index"], name, stage), "sample": sample, "name": name, "stage": stage, "xchg": xchg,
            "data_xchg": data_xchg, "mode": mode, "main": main, "temp": temp_c, "noise_v": run["noise"](temp_c),
            "slope": slope, "difference": difference, "window": window, "decided": {}, "inputs": {}, "code": None}


def decision_for(item, code):
    """One decision: the pass's controls at one code, with vbn shifted by a seeded kT/C draw through the reference."""
    sample = item["sample"]
    generator = np.random.default_rng([sample["seed"], PASSES[item["name"]], code, STAGES[item["stage"]]])
    noise = item["noise_v"] * generator.standard_normal()
    return {"id": f"{sample['index']}:{item['name']}:{STAGES[item['stage']]}:{code}", "item": item, "code": code,
            "noise": noise, "iref": IREF_A - noise / item["slope"]}


def decision_deck(run, decision, folder):
    """One transient, az falling and strobe rising as the logic drives them, at the first step that ngspice finishes.

    Returns comp at the read time and the replica and vbn at the start.
    """
    item, code = decision["item"], decision["code"]
    sample = item["sample"]
    rows = run["rows"][(item["temp"], item["data_xchg"])]
    nodeset = state_nodeset(rows, code, item["main"], item["mode"], run["vdd"])
    control = alter_lines(sample["shifts"])
    control += [f"alter iref50 dc = {decision['iref']:.9e}", f"alter vxsel dc = {item['xchg']}",
                f"alter vmsel dc = {item['mode']}", "alter vfollow dc = 0", f"alter vmain dc = {item['main']}",
                f"alter vcode dc = {code}"]
    name = decision["id"].replace(":", "_")
    for attempt, step in enumerate(STEPS_S):
        measures = [f"tran {step} {STOP_S} 0 {step}",
                    f"meas tran level find v(comp) at={READ_S}",
                    "meas tran replica find v(xbias.rep_top) at=0", "meas tran gate find v(vbn) at=0",
                    "meas tran start_temp find v(temp) at=0",
                    f"echo \"decision {decision['id']}\" $&level $&replica $&gate $&start_temp"]
        deck = "\n".join([deck_head(run, f"decision {decision['id']}", item["temp"], transient=True, nodeset=nodeset),
                          ".control", *control, *measures, ".endc", ".end"])
        try:
            text = sim.run(deck, Path(folder) / name, f"step{attempt}")
            break
        except sim.SimulationError:
            log = (Path(folder) / name / f"step{attempt}.log").read_text(errors="replace")
            if "Timestep too small" not in log or attempt == len(STEPS_S) - 1:
                raise
            print(f"  decision {decision['id']} stopped at a {step * 1e12:.0f} ps step, where ngspice cut its step "
                  f"below the least it takes; rerunning it at {STEPS_S[attempt + 1] * 1e12:.0f} ps", flush=True)
    values = trimlib.tagged_values(text, "decision", 4)
    if decision["id"] not in values:
        raise sim.SimulationError(f"decision {decision['id']} returned no level")
    level, replica, gate, temp = values[decision["id"]]
    check_temperature(temp, item["temp"], f"decision {decision['id']}")
    return decision, level, replica - gate


def decide(run, items):
    """Decide each pass's window in transient, widening it until it holds the first 1, a bounded number of times."""
    pending = list(items)
    for _ in range(ROUNDS):
        pending = [item for item in pending if not ready(run, item)]
        requests = [(item, code) for item in pending for code in sorted(item["window"]) if code not in item["decided"]]
        if not requests:
            break
        groups = [(run, decision_for(item, code), run["folder"] / "decisions") for item, code in requests]
        for decision, level, inputs in in_parallel(decision_deck, groups):
            item, code = decision["item"], decision["code"]
            if not -0.05 * run["vdd"] < level < 1.05 * run["vdd"]:
                raise sim.SimulationError(f"decision {decision['id']} read comp at {level} V")
            item["decided"][code] = int(level > run["vdd"] / 2)
            item["inputs"][code] = (inputs, decision["noise"])
    pending = [item for item in pending if not ready(run, item)]
    if pending:
        raise sim.SimulationError(f"{len(pending)} trim passes found no flip within {ROUNDS} rounds")


def ready(run, item):
    """Take the operating points that the window and the neighbours of its decisions reach, then settle the window."""
    reach = item["window"] | set(item["decided"])
    reach |= {code + side for code in item["decided"] for side in (-1, 1) if 0 <= code + side <= trimlib.LAST_CODE}
    missing = [code for code in reach if code not in item["difference"]]
    if missing:
        measure(run, item["temp"], item["data_xchg"], {item["sample"]["index"]: missing})
        item["difference"] = differences(run, item["temp"], item["data_xchg"], item["sample"]["index"])
    return set(item["window"]) <= set(item["decided"]) and settle_window(item)


def settle_window(item, margin=FILL_MARGIN_V):
    """Widen the window where a decision disagrees with its operating point; returns True when the pass has its code.

    A disagreement at an operating point d from vbn shows the comparator's offset and noise reaching past d, so the
    neighbour on the side it points to is decided in transient too where it lies within d and the margin.
    """
    decided, difference = item["decided"], item["difference"]
    widened = False
    for code, level in decided.items():
        neighbour = None
        if level == 1 and difference[code] < 0 and code > 0:
            neighbour = code - 1
        if level == 0 and difference[code] > 0 and code < trimlib.LAST_CODE:
            neighbour = code + 1
        if neighbour is None or neighbour in decided or neighbour in item["window"]:
            continue
        if abs(difference[neighbour]) < abs(difference[code]) + margin:
            item["window"].add(neighbour)
            widened = True
    if widened:
        return False

    # the other codes by their operating-point sign
    known = {code: int(value > 0) for code, value in difference.items()}
    known.update(decided)
    item["code"] = trimlib.trim_result(known)
    return True


def describe_decisions(items):
    """Print each decision, and the largest input at a decision's start that comp read the other way."""
    against = []
    for item in items:
        for code, level in sorted(item["decided"].items()):
            inputs, noise = item["inputs"][code]
            print(f"  sample {item['sample']['index']:2d} {item['name']:9s} at {item['temp']:g} C, code {code:2d}: "
                  f"operating point {1e3 * item['difference'][code]:+.2f} mV from vbn, {1e3 * inputs:+.2f} mV at the "
                  f"decision's start with {1e3 * noise:+.3f} mV of kT/C, comp {level}", flush=True)
            if (inputs > 0) != bool(level):
                against.append(abs(inputs))
    if against:
        print(f"  comp read {len(against)} inputs against their sign, the largest {1e3 * max(against):.2f} mV from vbn "
              f"(the margin is {FILL_MARGIN_V * 1e3:.1f} mV).", flush=True)
    else:
        print("  comp read every input with its sign.", flush=True)


def tail_ma(run, temp_c, index, code):
    """The tail in the resistive mode at a main code, from the operating points."""
    store = measure(run, temp_c, 1, {index: [code]})
    return 1e3 * store[index][code]["tail"]


def sample_line(run, temp_c, index, code):
    point = run["points"][(temp_c, 1)][index][code]
    tail = 1e3 * point["tail"]
    return tail, (f"code {code} ({1e3 * point['difference']:+.2f} mV from vbn), tail {tail:.4f} mA, "
                  f"error {trimlib.tail_error_pct(tail, TARGET_MA):+.2f} %")


def main():
    corner = sim.corner_name()
    conditions = sim.conditions()
    vdd, temp_c = conditions["vdd"], conditions["temp"]
    cscale = conditions["params"]["cscale"]
    folder = sim.work_folder("trim")
    text = netlist_text()
    print(f"Trim bench at corner {corner} ({conditions['process']}, {vdd:g} V, {temp_c:g} C), {SAMPLES} mismatch "
          f"samples from seeds {FIRST_SEED} to {FIRST_SEED + SAMPLES - 1}, in {folder}.", flush=True)

    # mismatch population
    population = [("xbias", name, fins) for name, fins in trimlib.devices(text, "driver_bias")]
    population += [("xdriver", name, fins) for name, fins in trimlib.devices(text, "cml_driver")]
    print(f"Each of the {len(population)} devices of driver_bias and cml_driver takes a delvtrand of "
          f"15 mV / sqrt(nfin) sigma, drawn with numpy from the sample's seed. irb and irr only start the two loops, "
          f"so both are {START_A * 1e6:.0f} uA in every sample and the mismatch lies in the devices.", flush=True)

    # the exchange
    switched = trimlib.connected(text, "driver_bias", "xchg")
    if switched:
        print(f"xchg reaches {', '.join(switched)}, so each pass takes its own operating points.", flush=True)
    else:
        print("xchg connects to no device of driver_bias, so the exchanged pass (xchg=1) switches nothing: both "
              "start-up passes still run as the logic runs them, with their own noise draws, and share the replica's "
              "operating points.", flush=True)

    # comparator noise that ngspice does not make
    stages = [(trimlib.capacitance(text, name) * cscale, STAGE_GAIN ** power)
              for power, name in enumerate(("Cin_p", "Cmid_p", "Cout_p"))]
    sizes = ", ".join(f"{farads * 1e15:.0f}" for farads, _ in stages)
    print(f"kT/C of the storage capacitors ({sizes} fF, behind gains of 1, {STAGE_GAIN:.0f} and "
          f"{STAGE_GAIN ** 2:.0f}): {trimlib.sampled_noise_v(temp_c, stages) * 1e3:.3f} mV rms at the input at "
          f"{temp_c:g} C, added to each decision as a seeded shift of vbn (the 50 uA reference moved by the draw over "
          "the nominal slope of vbn at the temperature), since ngspice devices are silent in transient.", flush=True)
    print(f"Settling rule: each code is decided from its operating point with az high (the replica settled), az "
          f"falls at {AZ_FALL_S * 1e9:.1f} ns, strobe rises {(STROBE_S - AZ_FALL_S) * 1e9:.0f} ns later and comp "
          f"is read {(READ_S - STROBE_S) * 1e9:.1f} ns after strobe, at a {STEPS_S[0] * 1e12:.0f} ps step "
          f"({', '.join(f'{step * 1e12:.0f}' for step in STEPS_S[1:])} ps where ngspice stops).", flush=True)

    samples = []
    for index in range(SAMPLES):
        seed = FIRST_SEED + index
        draws = trimlib.threshold_shifts([(f"{inst}.{name}", fins) for inst, name, fins in population], seed)
        shifts = {tuple(key.split(".", 1)): value for key, value in draws.items()}
        samples.append({"index": index, "seed": seed, "shifts": shifts})
    run = {"corner": corner, "conditions": conditions, "vdd": vdd, "folder": folder, "samples": samples,
           "rows": {}, "points": {}, "slopes": {}, "xchg_connected": bool(switched),
           "noise": lambda temp: trimlib.sampled_noise_v(temp, stages)}
    states = (1, 0) if switched else (1,)
    indices = [sample["index"] for sample in samples]

    # look at code 0 first, where a failed trim shows at once
    print("Operating points, one code at a time from code 0 up as the logic steps, each starting from the nominal "
          "code steps' point at that code, up to the flip. A code below the flip is interpolated only "
          f"between two taken neighbours that step regularly, the upper at least {FILL_MARGIN_V * 1e3:.1f} mV below "
          f"vbn. Codes within {FILL_MARGIN_V * 1e3:.1f} mV of vbn are then decided in transient.", flush=True)
    failed = up_to_flip(run, temp_c, 1, indices, stop_at_code_zero=True)
    if failed:
        for index in failed:
            point = run["points"][(temp_c, 1)][index][0]
            print(f"  sample {index:2d}: the replica is {1e3 * point['difference']:+.1f} mV from the diode's gate at "
                  f"code 0 ({point['replica']:.4f} V against {point['vbn']:.4f} V), so the trim fails at its first "
                  f"decision into the mirror, counted as {trimlib.FAIL_PCT:.0f} %", flush=True)
        if len(failed) < len(samples):
            print("The other samples are not run, since a failed trim fails the row.")
        print(f"ngspice used {sim.children_cpu():.0f} CPU seconds in all.")
        print(f"tail_error_pct = {trimlib.FAIL_PCT:.3f}")
        return
    for xchg in states[1:]:
        up_to_flip(run, temp_c, xchg, indices)
    for index, start_c, retrim_c in DRIFTS:
        for temp, xchgs in ((start_c, states), (retrim_c, states[-1:])):
            for xchg in xchgs:
                up_to_flip(run, temp, xchg, [index])
    cpu_points = sim.children_cpu()
    taken = sum(len(codes) for store in run["points"].values() for codes in store.values())
    between = sum(len(differences(run, temp, xchg, index)) - len(codes)
                  for (temp, xchg), store in run["points"].items() for index, codes in store.items())
    print(f"  {taken} operating points ({between} codes interpolated) and {len(run['rows'])} nominal code-step "
          f"transients in {cpu_points:.0f} CPU seconds.",
          flush=True)

    # start-up passes: the exchanged one in transient, on the mirror with the main code at its reset value
    # A drifted sample that starts at the run's temperature keeps its start-up trim from the population.
    drifted = {index: (start_c, retrim_c) for index, start_c, retrim_c in DRIFTS}
    start_stage = {index: "start-up" if abs(start_c - temp_c) < 0.01 else "drift start-up"
                   for index, (start_c, _) in drifted.items()}
    hottest = max([temp_c] + [temp for drift in DRIFTS for temp in drift[1:]])
    print(f"Deciding in transient every code within {FILL_MARGIN_V * 1e3:.1f} mV of vbn, "
          f"{FILL_MARGIN_V / run['noise'](hottest):.1f} sigma of the kT/C at {hottest:g} C. The straight pass of every "
          "sample but the drifted ones is read from its operating points, because its code enters only the stored "
          "difference that a retrim adds.", flush=True)
    exchanged = [trim_item(run, sample, "exchanged", temp_c, "start-up", mode=0, main=RESET_MAIN)
                 for sample in samples]
    exchanged += [trim_item(run, samples[index], "exchanged", start_c, "drift start-up", mode=0, main=RESET_MAIN)
                  for index, (start_c, _) in drifted.items() if start_stage[index] == "drift start-up"]
    decide(run, exchanged)
    results = {item["key"]: item for item in exchanged}

    # straight passes on the resistive mode at the exchanged code, then the drifted samples' retrims
    later = []
    for sample in samples:
        code = results[(sample["index"], "exchanged", "start-up")]["code"]
        transient = start_stage.get(sample["index"]) == "start-up"
        later.append(trim_item(run, sample, "straight", temp_c, "start-up", mode=1, main=code or 0,
                               transient=transient))
    for index, (start_c, retrim_c) in drifted.items():
        code = results[(index, "exchanged", start_stage[index])]["code"]
        if code is None:
            continue
        if start_stage[index] == "drift start-up":
            later.append(trim_item(run, samples[index], "straight", start_c, "drift start-up", mode=1, main=code))
        later += [trim_item(run, samples[index], name, retrim_c, "drift retrim", mode=1, main=code)
                  for name in ("retrim1", "retrim2")]
    decide(run, later)
    results.update({item["key"]: item for item in later})

    # retrim again while the last two disagree, as the logic does every 65.5 us
    for count in range(3, RETRIMS + 1):
        more = []
        for index, (start_c, retrim_c) in drifted.items():
            code = results[(index, "exchanged", start_stage[index])]["code"]
            codes = [results.get((index, f"retrim{done}", "drift retrim"), {}).get("code", -1)
                     for done in range(1, count)]
            if code is None or -1 in codes or trimlib.settled(codes):
                continue
            more.append(trim_item(run, samples[index], f"retrim{count}", retrim_c, "drift retrim", mode=1, main=code))
        if not more:
            break
        decide(run, more)
        results.update({item["key"]: item for item in more})
        later += more
    describe_decisions(exchanged + later)
    cpu_decisions = sim.children_cpu() - cpu_points
    count = sum(len(item["decided"]) for item in exchanged + later)
    print(f"  {count} decisions in {cpu_decisions:.0f} CPU seconds.", flush=True)

    # tail in resistive mode per sample
    print(f"Tail current in resistive mode at the main code, against {TARGET_MA} mA, at {temp_c:g} C:", flush=True)
    figures = {}
    for sample in samples:
        index = sample["index"]
        code = results[(index, "exchanged", "start-up")]["code"]
        straight = results[(index, "straight", "start-up")]["code"]
        label = f"  sample {index:2d} (seed {sample['seed']})"
        if code is None or straight is None:
            figures[str(index)] = trimlib.FAIL_PCT
            print(f"{label}: trim failed (exchanged code {code}, straight code {straight}), mirror selected, "
                  f"counted as {trimlib.FAIL_PCT:.0f} %", flush=True)
            continue
        tail, words = sample_line(run, temp_c, index, code)
        figures[str(index)] = trimlib.tail_error_pct(tail, TARGET_MA)
        print(f"{label}: exchanged {words}; straight code {straight}, difference {code - straight:+d}", flush=True)

    # drifted samples after their retrims
    print("Drift across the temperature range at the corner's process and supply: a start-up trim (both passes) at "
          f"one end, then retrims without the exchange at the other end until two in a row agree (at most {RETRIMS}), "
          "which add the stored difference:",
          flush=True)
    for index, (start_c, retrim_c) in drifted.items():
        key = f"{index} from {start_c:g} C to {retrim_c:g} C"
        label = f"  sample {index:2d} from {start_c:g} C to {retrim_c:g} C"
        start = results[(index, "exchanged", start_stage[index])]["code"]
        straight = results.get((index, "straight", start_stage[index]), {}).get("code")
        if start is None or straight is None:
            figures[key] = trimlib.FAIL_PCT
            print(f"{label}: start-up trim failed at {start_c:g} C (exchanged code {start}, straight code {straight}), "
                  f"mirror selected, counted as {trimlib.FAIL_PCT:.0f} %", flush=True)
            continue
        start_tail, start_words = sample_line(run, start_c, index, start)
        print(f"{label}: start-up at {start_c:g} C, exchanged {start_words}; straight code {straight}, stored "
              f"difference {start - straight:+d}", flush=True)
        codes = [results[(index, f"retrim{count}", "drift retrim")]["code"] for count in range(1, RETRIMS + 1)
                 if (index, f"retrim{count}", "drift retrim") in results]
        main_code = trimlib.main_after_retrims(start, start - straight, codes)
        if main_code is None:
            figures[key] = trimlib.FAIL_PCT
            print(f"{label}: both retrims failed at {retrim_c:g} C, mirror selected, counted as "
                  f"{trimlib.FAIL_PCT:.0f} %", flush=True)
            continue
        tail = tail_ma(run, retrim_c, index, main_code)
        stayed = trimlib.tail_error_pct(tail_ma(run, retrim_c, index, start), TARGET_MA)
        figures[key] = trimlib.tail_error_pct(tail, TARGET_MA)
        replica = results[(index, f"retrim{len(codes)}", "drift retrim")]["difference"]
        agree = trimlib.settled(codes)
        print(f"{label}: retrims at {retrim_c:g} C give codes {', '.join(str(code) for code in codes)} (replica "
              + ", ".join(f"{1e3 * replica[code]:+.2f} mV" for code in sorted(set(codes)) if code is not None)
              + " from vbn), "
              + (f"of which the last two agree, so the main code moves from {start} to {main_code} (their code plus "
                 f"the stored {start - straight:+d})" if agree else
                 f"of which no two in a row agree, so the main code stays at {start}")
              + f"; tail {tail:.4f} mA, error {figures[key]:+.2f} % ({stayed:+.2f} % had the main code stayed at "
              f"{start})", flush=True)

    worst, magnitude = trimlib.worst_magnitude(figures)
    print(f"Worst sample: {worst}, {magnitude:.2f} % against the specification's {LIMIT_PCT:.0f} %.")
    print(f"ngspice used {sim.children_cpu():.0f} CPU seconds in all.")
    print(f"tail_error_pct = {magnitude:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, trimlib.TrimError, OSError) as error:
        print(f"Trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)

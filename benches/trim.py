# Driver tail trim bench

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import sim  # noqa: E402
import trimlib  # noqa: E402

SAMPLES = 20
FIRST_SEED = 7001
WORKERS = 2
IRB_A = 25e-6
TARGET_MA = 3.0
LIMIT_PCT = 8.0

# irr against irb, by sample; the rest match
IRR_RATIO = {1: 1.01, 2: 0.99, 3: 1.03, 4: 0.99}

# temperature drift within one temperature code, then two retrims
DRIFT_SAMPLE = 4
DRIFT_C = {"tt": 10.0, "ss": -10.0, "ff": 10.0}

# decision timing from the logic: az falls, strobe two reference cycles later
# comp is read 1 ns after strobe, where it is first valid, although the logic takes it 3 ns later
CYCLE_S = 4e-9
AZ_FALL_S = 0.2e-9
STROBE_S = AZ_FALL_S + 2 * CYCLE_S
READ_S = STROBE_S + 1e-9
STOP_S = READ_S + 0.1e-9
STEP_S = 5e-12
RETRY_STEP_S = 2e-12
EDGE_S = 20e-12
FLOP_LOAD_F = 0.6e-15

# codes decided from their operating point lie at least this far from the diode's gate
FILL_MARGIN_V = 2e-3
ROUNDS = 4

# preamplifier gain of each stage, for referring kT/C to the input (33 to 37 for both stages at tt)
STAGE_GAIN = 6.0

PASSES = {"exchanged": 1, "straight": 2, "retrim1": 3, "retrim2": 4}


def netlist_text():
    """The netlist that the decks include, read for device names, fins and capacitors."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text(errors="replace")
    return "\n".join((sim.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in ("driver_bias", "cml_driver"))


def alter_lines(shifts):
    lines = []
    for (instance, name), value in sorted(shifts.items()):
        lines.append(f"alter @n.{instance}.{name}[delvtrand] = {value:.6e}")
    return lines


def deck_head(corner, title, temp_c, transient=False):
    """Supplies, reference currents, code and control drivers, the bias block and the driver it biases."""
    lines = [f"* trim bench, {title}", sim.header(corner)]
    if temp_c is not None:
        lines.append(f".temp {temp_c}")
    lines.append(sim.netlist(["cml_driver", "driver_bias"]))
    lines += [".option method=trap",
              "Vdrv vdd_drv 0 {vdd}",
              "Iref50 vdd_drv iref50 50u",
              f"Irb vdd_drv irb {IRB_A}",
              f"Irr vdd_drv irr {IRB_A}",
              "Vcode rep_code 0 0", "Vmain main_code 0 0", "Vxsel xchg_select 0 1", "Vmsel mode_select 0 0"]

    # logic outputs as ideal drivers from the bench
    lines += [f"Brep{k} rep_t{k} 0 V={{vdd}}*(v(rep_code)<{k}+0.5)" for k in range(trimlib.BITS)]
    lines += [f"Bmain{k} main_t{k} 0 V={{vdd}}*(v(main_code)<{k}+0.5)" for k in range(trimlib.BITS)]
    lines += ["Bxchg xchg 0 V={vdd}*v(xchg_select)", "Bmode mode 0 V={vdd}*v(mode_select)"]
    az = f"pwl(0 {{vdd}} {AZ_FALL_S} {{vdd}} {AZ_FALL_S + EDGE_S} 0)"
    strobe = f"pwl(0 0 {STROBE_S} 0 {STROBE_S + EDGE_S} {{vdd}})"
    lines += [f"Vaz az_source 0 {az}", "Raz az_source az 100",
              f"Vstrobe strobe_source 0 {strobe}", "Rstrobe strobe_source strobe 100"]
    main = " ".join(f"main_t{k}" for k in range(trimlib.BITS))
    replica = " ".join(f"rep_t{k}" for k in range(trimlib.BITS))
    lines.append(f"Xbias iref50 irb irr {main} {replica} mode strobe az xchg comp vtail vbn vdd_drv 0 driver_bias")

    # driver held with one side on
    lines += ["Vinp inp 0 {vdd-0.05}", "Vinn inn 0 {vdd-0.25}",
              "Xdriver inp inn outp outn vtail vdd_drv 0 cml_driver", "Btemp temp 0 V=temper"]

    # the logic's input flop as comp's load
    if transient:
        lines.append(f"Cflop comp 0 {FLOP_LOAD_F}")
    return "\n".join(lines)


def sweep_deck(corner, jobs, temp_c, folder):
    """Replica sweeps for the trim passes and a main-code sweep of the tail, per sample."""
    control = ["save all @n.xdriver.nout_tail[ids]", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for job in jobs:
        tag = job["tag"]
        control += alter_lines(job["shifts"])
        control += [f"alter irb dc = {job['irb']:.9e}", f"alter irr dc = {job['irr']:.9e}",
                    "alter vmsel dc = 0", "alter vmain dc = 0"]
        for name in job["passes"]:
            xchg = 1 if name == "exchanged" else 0
            control += [f"alter vxsel dc = {xchg}", "dc vcode 0 31 1",
                        "let difference = v(xbias.rep_top) - v(vbn)", "let replica = v(xbias.rep_top)",
                        f"wrdata {tag}_{name}.txt difference replica v(temp)"]
        control += ["alter vxsel dc = 0", "alter vmsel dc = 1", "dc vmain 0 31 1",
                    "let tail = @n.xdriver.nout_tail[ids]", f"wrdata {tag}_tail.txt tail v(temp)"]
    deck = "\n".join([deck_head(corner, "sweeps", temp_c), ".control", *control, ".endc", ".end"])
    return sim.run(deck, folder, "sweeps")


def first_codes(corner, samples, folder):
    """The replica's distance from the diode's gate at code 0 in the exchanged pass, per sample."""
    control = ["alter vcode dc = 0", "alter vxsel dc = 1", "alter vmsel dc = 0"]
    for sample in samples:
        control += alter_lines(sample["shifts"])
        control += [f"alter irb dc = {sample['irb']:.9e}", f"alter irr dc = {sample['irr']:.9e}", "op",
                    f"echo \"first {sample['index']}\" $&v(xbias.rep_top) $&v(vbn)"]
    deck = "\n".join([deck_head(corner, "code 0", None), ".control", *control, ".endc", ".end"])
    text = sim.run(deck, folder, "first")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["first"]:
            if len(words) != 4:
                raise sim.SimulationError(f"garbled line {line!r}")
            found[int(words[1])] = float(words[2]) - float(words[3])
    if sorted(found) != sorted(sample["index"] for sample in samples):
        raise sim.SimulationError("the code-0 check lost a sample")
    return found


def decision_deck(corner, decisions, temp_c, folder, name):
    """One transient for each decision, az falling and strobe rising as the logic drives them.

    A decision that ngspice stops with "Timestep too small" runs again at the smaller step, with every decision
    after it in the same deck.
    """
    levels, step, remaining = {}, STEP_S, list(decisions)
    for attempt in range(2):
        control, shifts = [], None
        for decision in remaining:
            if decision["shifts"] is not shifts:
                control += alter_lines(decision["shifts"])
                shifts = decision["shifts"]
            control += [f"alter irb dc = {decision['irb']:.9e}", f"alter irr dc = {decision['irr']:.9e}",
                        f"alter vxsel dc = {decision['xchg']}", f"alter vmsel dc = {decision['mode']}",
                        f"alter vmain dc = {decision['main']}", f"alter vcode dc = {decision['code']}",
                        f"tran {step} {STOP_S} 0 {step}",
                        f"meas tran level find v(comp) at={READ_S}",
                        f"echo \"decision {decision['id']}\" $&level"]
        deck = "\n".join([deck_head(corner, "decisions", temp_c, transient=True), ".control", *control, ".endc",
                          ".end"])
        try:
            return {**levels, **trimlib.decision_levels(sim.run(deck, folder, f"{name}_{attempt}"))}
        except sim.SimulationError as error:
            text = (Path(folder) / f"{name}_{attempt}.log").read_text(errors="replace")
            if attempt or "Timestep too small" not in text:
                raise
            print(f"  {error}; rerunning from the stopped decision at {RETRY_STEP_S * 1e12:.0f} ps", flush=True)
        found = trimlib.decision_levels(text)
        stopped = next(index for index, decision in enumerate(remaining) if decision["id"] not in found)
        levels.update({decision["id"]: found[decision["id"]] for decision in remaining[:stopped]})
        remaining, step = remaining[stopped:], RETRY_STEP_S


def in_parallel(function, groups):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda arguments: function(*arguments), groups))


def main():
    corner = sim.corner_name()
    table = sim.corner_table(corner)
    vdd = float(os.environ.get("SIGNOFF_VDD", table["vdd"]))
    temp_c = float(os.environ.get("SIGNOFF_TEMP", table["temp"]))
    cscale = float(os.environ.get("SIGNOFF_CSCALE", table["params"]["cscale"]))
    folder = sim.work_folder("trim")
    text = netlist_text()
    print(f"Trim bench at corner {corner}, {SAMPLES} mismatch samples from seeds {FIRST_SEED} to "
          f"{FIRST_SEED + SAMPLES - 1}, in {folder}.", flush=True)

    # mismatch population
    population = [("xbias", name, fins) for name, fins in trimlib.devices(text, "driver_bias")]
    population += [("xdriver", name, fins) for name, fins in trimlib.devices(text, "cml_driver")]
    print(f"Each of the {len(population)} devices of driver_bias and cml_driver takes a delvtrand of "
          f"15 mV / sqrt(nfin) sigma, drawn with numpy from the sample's seed.", flush=True)

    # comparator noise that ngspice does not make
    stages = [(trimlib.capacitance(text, name) * cscale, STAGE_GAIN ** power)
              for power, name in enumerate(("Cin_p", "Cmid_p", "Cout_p"))]
    noise_v = trimlib.sampled_noise_v(temp_c, stages)
    sizes = ", ".join(f"{farads * 1e15:.0f}" for farads, _ in stages)
    print(f"kT/C of the storage capacitors ({sizes} fF, behind gains of 1, {STAGE_GAIN:.0f} and {STAGE_GAIN ** 2:.0f}): "
          f"{noise_v * 1e3:.3f} mV rms at the input, added to each decision as a seeded shift of the replica's "
          "current, since ngspice devices are silent in transient.", flush=True)
    print(f"Settling rule: each code is decided from its operating point with az high (the replica settled), az "
          f"falls at {AZ_FALL_S * 1e9:.1f} ns, strobe rises {(STROBE_S - AZ_FALL_S) * 1e9:.0f} ns later and comp "
          f"is read {(READ_S - STROBE_S) * 1e9:.1f} ns after strobe, at a {STEP_S * 1e12:.0f} ps step.", flush=True)

    samples = []
    for index in range(SAMPLES):
        seed = FIRST_SEED + index
        draws = trimlib.threshold_shifts([(f"{inst}.{name}", fins) for inst, name, fins in population], seed)
        shifts = {tuple(key.split(".", 1)): value for key, value in draws.items()}
        samples.append({"index": index, "seed": seed, "shifts": shifts,
                        "irb": IRB_A, "irr": IRB_A * IRR_RATIO.get(index, 1.0)})

    # look at code 0 first, where a failed trim shows at once
    groups = [(corner, samples[part::WORKERS], folder / f"first{part}") for part in range(WORKERS)]
    first = {}
    for found in in_parallel(first_codes, groups):
        first.update(found)
    failed = sorted(index for index, difference in first.items() if difference > FILL_MARGIN_V)
    if failed:
        for index in failed:
            print(f"  sample {index:2d}: the replica is {1e3 * first[index]:+.1f} mV from the diode's gate at code 0, "
                  f"so the trim fails at its first decision into the mirror, counted as {trimlib.FAIL_PCT:.0f} %",
                  flush=True)
        if len(failed) < len(samples):
            print("The other samples are not run, since a failed trim fails the row.")
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        print(f"ngspice used {seconds:.0f} CPU seconds in all.")
        print(f"tail_error_pct = {trimlib.FAIL_PCT:.3f}")
        return

    # sweep every sample at the corner's temperature
    print("Sweeping the replica code in both start-up passes and the main code of the tail, per sample.", flush=True)
    jobs = [{"tag": f"s{sample['index']}", "passes": ("exchanged", "straight"), **sample} for sample in samples]
    groups = [(corner, jobs[part::WORKERS], None, folder / f"sweep{part}") for part in range(WORKERS)]
    in_parallel(sweep_deck, groups)
    sweeps = {}
    for part in range(WORKERS):
        for job in jobs[part::WORKERS]:
            sweeps[job["index"]] = read_sweeps(folder / f"sweep{part}", job["tag"], job["passes"], temp_c)

    # decide the codes around each flip in transient
    print("Deciding in transient the code nearest the diode's gate and every code within "
          f"{FILL_MARGIN_V * 1e3:.0f} mV of the gate. The straight pass of every sample but {DRIFT_SAMPLE} is read from its "
          "operating points, because its code enters only the stored difference that a retrim adds.", flush=True)
    items = []
    for sample in samples:
        for name in ("exchanged", "straight"):
            transient = name == "exchanged" or sample["index"] == DRIFT_SAMPLE
            items.append(trim_item(sample, name, sweeps[sample["index"]], mode=0, main=0, temp_c=temp_c,
                                   noise_v=noise_v, vdd=vdd, transient=transient))
    decide(corner, items, None, folder / "decide", vdd)

    # drift one sample and retrim it twice
    drift = DRIFT_C[corner]
    drifted_c = temp_c + drift
    sample = samples[DRIFT_SAMPLE]
    print(f"Sample {DRIFT_SAMPLE}: drifting {drift:+.0f} C to {drifted_c:.0f} C within one temperature code, "
          "then two retrims without the exchange.", flush=True)
    job = {"tag": "drift", "passes": ("straight",), **sample}
    sweep_deck(corner, [job], drifted_c, folder / "drift")
    drift_sweeps = read_sweeps(folder / "drift", "drift", ("straight",), drifted_c)

    results = {item["key"]: item for item in items}
    start_code = results[(DRIFT_SAMPLE, "exchanged")]["code"]
    start_straight = results[(DRIFT_SAMPLE, "straight")]["code"]
    retrims = [trim_item(sample, name, {"straight": drift_sweeps["straight"], "tail": drift_sweeps["tail"]},
                         mode=1, main=start_code or 0, temp_c=drifted_c, noise_v=noise_v, vdd=vdd, sweep="straight")
               for name in ("retrim1", "retrim2")]
    decide(corner, retrims, drifted_c, folder / "drift_decide", vdd)

    # tail in resistive mode per sample
    print("Tail current in resistive mode at the main code, against 3.0 mA:", flush=True)
    figures = {}
    for sample in samples:
        index = sample["index"]
        exchanged = results[(index, "exchanged")]["code"]
        straight = results[(index, "straight")]["code"]
        ratio = sample["irr"] / sample["irb"]
        label = f"  sample {index:2d} (seed {sample['seed']}, irr/irb {ratio:.2f})"
        if exchanged is None or straight is None:
            figures[str(index)] = trimlib.FAIL_PCT
            print(f"{label}: trim failed (exchanged code {exchanged}, straight code {straight}), mirror selected, "
                  f"counted as {trimlib.FAIL_PCT:.0f} %", flush=True)
            continue
        tail_ma = 1e3 * sweeps[index]["tail"][exchanged]
        error = trimlib.tail_error_pct(tail_ma, TARGET_MA)
        figures[str(index)] = error
        print(f"{label}: codes {exchanged} exchanged, {straight} straight, difference {exchanged - straight:+d}, "
              f"tail {tail_ma:.4f} mA, error {error:+.2f} %", flush=True)

    # drifted sample after its retrims
    drift_key = f"{DRIFT_SAMPLE} after drift"
    codes = [item["code"] for item in retrims]
    difference = (start_code - start_straight) if None not in (start_code, start_straight) else None
    if difference is None or codes == [None, None]:
        figures[drift_key] = trimlib.FAIL_PCT
        print(f"  sample {DRIFT_SAMPLE} after drift: trim or both retrims failed, mirror selected, counted as "
              f"{trimlib.FAIL_PCT:.0f} %", flush=True)
    else:
        main_code = start_code
        if codes[0] is not None and codes[0] == codes[1]:
            main_code = trimlib.retrim_target(codes[0], difference)
        tail_ma = 1e3 * drift_sweeps["tail"][main_code]
        unchanged = trimlib.tail_error_pct(1e3 * drift_sweeps["tail"][start_code], TARGET_MA)
        figures[drift_key] = trimlib.tail_error_pct(tail_ma, TARGET_MA)
        print(f"  sample {DRIFT_SAMPLE} at {drifted_c:.0f} C: retrim codes {codes[0]} and {codes[1]}, plus the "
              f"stored {difference:+d}, main code {start_code} to {main_code}, tail {tail_ma:.4f} mA, error "
              f"{figures[drift_key]:+.2f} % ({unchanged:+.2f} % had the code stayed)", flush=True)

    worst, magnitude = trimlib.worst_magnitude(figures)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"Worst sample: {worst}, {magnitude:.2f} % against the specification's {LIMIT_PCT:.0f} %.")
    print(f"ngspice used {seconds:.0f} CPU seconds in all.")
    print(f"tail_error_pct = {magnitude:.3f}")


def read_sweeps(folder, tag, passes, temp_c):
    """The replica sweeps and the tail sweep of one sample, checked for the temperature they ran at."""
    result = {}
    for name in passes:
        difference, replica, temp = trimlib.read_columns(folder / f"{tag}_{name}.txt", 3)
        result[name] = {"difference": difference, "replica": replica}
        check_temperature(temp, temp_c)
    tail, temp = trimlib.read_columns(folder / f"{tag}_tail.txt", 2)
    check_temperature(temp, temp_c)
    result["tail"] = tail
    return result


def check_temperature(values, temp_c):
    if not np.allclose(values, temp_c, atol=0.01):
        raise sim.SimulationError(f"the sweep ran at {values[0]:.2f} C, not {temp_c:.2f} C")


def trim_item(sample, name, sweeps, mode, main, temp_c, noise_v, vdd, sweep=None, transient=True):
    """One trim pass of one sample: its sweep, its first window of codes and its noise draws."""
    sweep = sweeps[sweep or name]
    difference = sweep["difference"]
    trimlib.first_positive(difference)
    nearest = min(range(trimlib.LAST_CODE + 1), key=lambda code: abs(difference[code]))
    window = {nearest} | {code for code in range(trimlib.LAST_CODE + 1) if abs(difference[code]) < FILL_MARGIN_V}
    if not transient:
        window = set()
    xchg = 1 if name == "exchanged" else 0
    return {"key": (sample["index"], name), "sample": sample, "name": name, "sweep": sweep, "xchg": xchg,
            "mode": mode, "main": main, "temp": temp_c, "noise_v": noise_v, "window": window, "decided": {},
            "code": None, "vdd": vdd}


def decision_for(item, code):
    """The decks' line items for one decision, with the replica's current shifted by a seeded kT/C draw."""
    sample = item["sample"]
    generator = np.random.default_rng([sample["seed"], PASSES[item["name"]], code])
    noise = item["noise_v"] * generator.standard_normal()
    scale = 1 + noise / item["sweep"]["replica"][code]
    irb, irr = sample["irb"], sample["irr"]
    if item["xchg"]:
        irb *= scale
    else:
        irr *= scale
    return {"id": f"{sample['index']}:{item['name']}:{code}", "sample": sample["index"], "shifts": sample["shifts"], "irb": irb, "irr": irr,
            "xchg": item["xchg"], "mode": item["mode"], "main": item["main"], "code": code}


def decide(corner, items, temp_c, folder, vdd):
    """Decide each pass's window in transient, widening it until it holds the first 1, a bounded number of times."""
    pending = list(items)
    for round_number in range(ROUNDS):
        pending = [item for item in pending if not ready(item)]
        requests = [(item, code) for item in pending for code in sorted(item["window"])
                    if code not in item["decided"]]
        if not requests:
            break
        decisions = [decision_for(item, code) for item, code in requests]
        parts = [[decision for decision in decisions if decision["sample"] % WORKERS == part]
                 for part in range(WORKERS)]
        groups = [(corner, part, temp_c, folder / f"part{number}", f"round{round_number}")
                  for number, part in enumerate(parts) if part]
        levels = {}
        for found in in_parallel(decision_deck, groups):
            levels.update(found)
        for item, code in requests:
            key = f"{item['sample']['index']}:{item['name']}:{code}"
            if key not in levels:
                raise sim.SimulationError(f"decision {key} returned no level")
            if not -0.05 * vdd < levels[key] < 1.05 * vdd:
                raise sim.SimulationError(f"decision {key} read comp at {levels[key]} V")
            item["decided"][code] = int(levels[key] > vdd / 2)
    pending = [item for item in pending if not ready(item)]
    if pending:
        raise sim.SimulationError(f"{len(pending)} trim passes found no flip within {ROUNDS} rounds")


def ready(item):
    return set(item["window"]) <= set(item["decided"]) and settle_window(item)


def settle_window(item):
    """Widen the window where a decision disagrees with its operating point; returns True when the pass has its code."""
    decided, difference = item["decided"], item["sweep"]["difference"]
    widened = False
    for code, level in decided.items():
        if level == 1 and difference[code] < 0 and code > 0 and code - 1 not in decided:
            item["window"].add(code - 1)
            widened = True
        if level == 0 and difference[code] > 0 and code < trimlib.LAST_CODE and code + 1 not in decided:
            item["window"].add(code + 1)
            widened = True
    if widened:
        return False

    # the other codes by their operating-point sign
    known = {code: int(difference[code] > 0) for code in range(trimlib.LAST_CODE + 1)}
    known.update(decided)
    item["code"] = trimlib.trim_result(known)
    return True


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, trimlib.TrimError, OSError) as error:
        print(f"Trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)

# Trim bench measurements

import math
import re
from pathlib import Path

import numpy as np

TAPS = 32
LAST_CODE = TAPS - 1
SIGMA_ONE_FIN_V = 15e-3
BOLTZMANN = 1.380649e-23
FAIL_PCT = 100.0


class TrimError(ValueError):
    pass


def subcircuit(text, cell):
    """The lines of one subcircuit of a netlist, with continuation lines joined."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", text)
    if not found:
        raise TrimError(f"the netlist has no subcircuit {cell}")
    return found.group(0).replace("\n+", " ")


def devices(text, cell):
    """Name and fin count of every transistor in one subcircuit of a netlist."""
    block = subcircuit(text, cell)
    result = []
    for line in block.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Nn":
            continue
        fins = re.search(r"(?i)\bnfin=(\d+)", line)
        if not fins or int(fins.group(1)) < 1:
            raise TrimError(f"device {words[0]} of {cell} has no fin count")
        result.append((words[0].lower(), int(fins.group(1))))
    if not result:
        raise TrimError(f"subcircuit {cell} has no transistors")
    return result


def connected(text, cell, node):
    """The elements of one subcircuit that have the node among their terminals."""
    found = []
    for line in subcircuit(text, cell).splitlines()[1:]:
        words = line.split("$")[0].split()
        if not words or words[0][0] in ".*":
            continue
        terminals = []
        for word in words[1:]:
            if "=" in word or "{" in word:
                break
            terminals.append(word.lower())
        if node.lower() in terminals:
            found.append(words[0])
    return found


def threshold_shifts(population, seed):
    """A delvtrand for each device, drawn from 15 mV over the square root of its fin count."""
    generator = np.random.default_rng(seed)
    draws = generator.standard_normal(len(population))
    return {name: float(SIGMA_ONE_FIN_V / math.sqrt(fins) * draw)
            for (name, fins), draw in zip(population, draws)}


def capacitance(text, name):
    """The value in farads of a capacitor written as {Xf*cscale}."""
    found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{\s*([\d.]+)([fp])\s*\*\s*cscale\s*\}}", text)
    if not found:
        raise TrimError(f"no capacitor {name} in the netlist")
    return float(found.group(1)) * {"f": 1e-15, "p": 1e-12}[found.group(2)]


def sampled_noise_v(temp_c, stages):
    """Input-referred rms of differential kT/C samples, each given as (farads, gain ahead of it)."""
    if not stages or min(min(stage) for stage in stages) <= 0:
        raise TrimError("capacitances and gains must be positive")
    kt = BOLTZMANN * (temp_c + 273.15)
    return math.sqrt(sum(2 * kt / farads / gain ** 2 for farads, gain in stages))


def trim_result(decisions):
    """The code that the trim logic stops on, from comp at each code, or None for a trim failure.

    Codes count up from 0 and the first code with comp = 1 is kept. A flip at code 0, or none by code 31, fails.
    Every code below the first 1 must have been decided.
    """
    code = 0
    while code <= LAST_CODE:
        if code not in decisions:
            raise TrimError(f"code {code} was not decided")
        level = decisions[code]
        if level not in (0, 1):
            raise TrimError(f"comp at code {code} is {level}, not 0 or 1")
        if level == 1:
            return None if code == 0 else code
        code += 1
    return None


def plan_codes(taken, margin, block=4):
    """The codes still to take for one sample's replica, and the codes below the flip that may be interpolated.

    taken gives the replica's distance from vbn by code so far. The logic visits every code from 0 up to the first at
    which the replica passes vbn, so each of those is taken or interpolated, and the code just below the flip is
    taken. A code below the flip is interpolated rather than taken only where both neighbours are taken, the upper
    one at least the margin below vbn, and the two step regularly: between half and twice the median step of adjacent
    codes taken. Beyond the last code taken, every second code is taken up to the flip that the median step predicts,
    and the two codes at it; without a rising step, the next block of codes.
    Returns (codes to take, {code: interpolated distance}).
    """
    if 0 not in taken:
        return {0}, {}
    if 1 not in taken:
        return {1}, {}
    steps = [taken[code + 1] - taken[code] for code in taken if code + 1 in taken]
    step = float(np.median(steps))
    wanted, interpolated = set(), {}
    flips = sorted(code for code, value in taken.items() if value > 0)
    top = max(taken)
    upper = flips[0] if flips else top + 1
    for code in range(upper):
        if code in taken:
            continue
        below, above = taken.get(code - 1), taken.get(code + 1)
        regular = (step > 0 and below is not None and above is not None and above < -margin
                   and 0.5 * step <= (above - below) / 2 <= 2 * step)
        if regular:
            interpolated[code] = (below + above) / 2
        else:
            wanted.add(code)
    if flips:
        if upper >= 1 and upper - 1 not in taken:
            wanted.add(upper - 1)
    elif top < LAST_CODE:
        if step > 0:
            predicted = max(top + 1, top + int(math.ceil(-taken[top] / step)))
            wanted |= set(range(top + 2, predicted - 1, 2))
            wanted |= set(range(max(top + 1, predicted - 1), predicted + 1))
        else:
            wanted |= set(range(top + 1, top + block + 1))
    return {code for code in wanted if code <= LAST_CODE}, interpolated


def retrim_target(code, difference):
    """The retrim code plus the stored exchange difference, clamped to the code range as the logic does."""
    return min(max(code + difference, 0), LAST_CODE)


def main_after_retrims(start_code, difference, codes):
    """The main code after the retrims at a new temperature code, as the logic takes them.

    The first retrim after the change only records its code. The main code moves to a retrim's code plus the stored
    difference at the first retrim that agrees with the one before it, and stays while none does. None is a trim
    failure into the mirror, where two successive retrims fail.
    """
    if len(codes) < 2:
        raise TrimError(f"a drift takes two retrims or more, not {len(codes)}")
    for first, second in zip(codes, codes[1:]):
        if first is None and second is None:
            return None
        if first is not None and first == second:
            return retrim_target(second, difference)
    return start_code


def settled(codes):
    """True once two successive retrims agree or both fail, so that no later retrim changes the main code."""
    return any(first == second for first, second in zip(codes, codes[1:]))


def tail_error_pct(tail_ma, target_ma=3.0):
    """Signed tail current error against its target, in percent."""
    if not math.isfinite(tail_ma) or tail_ma <= 0:
        raise TrimError(f"the tail current {tail_ma} mA is not a measured value")
    return 100 * (tail_ma / target_ma - 1)


def worst_magnitude(figures):
    """The sample with the largest error magnitude, as (key, magnitude)."""
    if not figures:
        raise TrimError("no samples")
    for key, value in figures.items():
        if value is None or not math.isfinite(value):
            raise TrimError(f"sample {key} has no figure")
    key = max(figures, key=lambda name: abs(figures[name]))
    return key, abs(figures[key])


def tagged_values(text, tag, count):
    """The log's lines "TAG KEY value ..." with `count` values, as {KEY: [values]}.

    A line with the key alone, as ngspice echoes a value that it never made, is skipped.
    """
    found = {}
    for line in text.splitlines():
        if not line.startswith(f"{tag} "):
            continue
        words = line.split()
        if len(words) == 2:
            continue
        if len(words) != count + 2:
            raise TrimError(f"garbled {tag} line: {line!r}")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError as error:
            raise TrimError(f"garbled {tag} line: {line!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise TrimError(f"{tag} line without a finite value: {line!r}")
        found[words[1]] = values
    return found


def decision_levels(text):
    """comp at the end of each decision transient, from the log's decision lines; a line without a level is skipped."""
    return {key: values[0] for key, values in tagged_values(text, "decision", 1).items()}


def read_raw(path):
    """The vectors of an ngspice binary raw file of real data, as {name: array}."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise TrimError(f"no data in {path}")
    head, marker, body = path.read_bytes().partition(b"Binary:\n")
    if not marker:
        raise TrimError(f"{path} is not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    if fields.get("Flags", "").strip() != "real":
        raise TrimError(f"{path} does not hold real data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
    except (KeyError, ValueError, IndexError) as error:
        raise TrimError(f"{path} has a garbled header") from error
    values = np.frombuffer(body, dtype="<f8")
    if values.size != count * points:
        raise TrimError(f"{path} holds {values.size} values, not {points} points of {count} vectors")
    table = values.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def rows_at(vectors, scale, places):
    """The node voltages where the scale vector takes given values, as {key: {node: volts}} for places {key: value},
    with nodes named without v()."""
    if scale not in vectors:
        raise TrimError(f"the run has no vector {scale}")
    values_of_scale = vectors[scale]
    tolerance = 1e-6 * float(np.max(np.abs(values_of_scale)))
    rows = {}
    for key, place in places.items():
        hits = np.flatnonzero(np.abs(values_of_scale - place) < tolerance)
        if len(hits) != 1:
            raise TrimError(f"{scale} holds {place:g} {len(hits)} times, not once")
        row = {}
        for name, values in vectors.items():
            if name.startswith("v(") and name.endswith(")"):
                value = float(values[hits[0]])
                if not math.isfinite(value):
                    raise TrimError(f"{name} has no value at {scale} = {place:g}")
                row[name[2:-1]] = value
        rows[key] = row
    return rows


def nodeset_lines(values, per_line=16):
    """.nodeset lines for node voltages given as {node: volts}."""
    items = [f"v({node})={volts:.6g}" for node, volts in values.items()]
    return [".nodeset " + " ".join(items[start:start + per_line]) for start in range(0, len(items), per_line)]

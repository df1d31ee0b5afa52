# Trim bench measurements

import math
import re
from pathlib import Path

import numpy as np

BITS = 31
LAST_CODE = 31
SIGMA_ONE_FIN_V = 15e-3
BOLTZMANN = 1.380649e-23
FAIL_PCT = 100.0


class TrimError(ValueError):
    pass


def devices(text, cell):
    """Name and fin count of every transistor in one subcircuit of a netlist."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", text)
    if not found:
        raise TrimError(f"the netlist has no subcircuit {cell}")
    block = found.group(0).replace("\n+", " ")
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


def first_positive(values):
    """Index of the first value above zero, counting from 0, or None."""
    if len(values) != LAST_CODE + 1:
        raise TrimError(f"a sweep needs {LAST_CODE + 1} codes, not {len(values)}")
    for code, value in enumerate(values):
        if not math.isfinite(value):
            raise TrimError(f"code {code} has no value")
        if value > 0:
            return code
    return None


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


def retrim_target(code, difference):
    """The retrim code plus the stored exchange difference, clamped to the code range as the logic does."""
    return min(max(code + difference, 0), LAST_CODE)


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


def read_columns(path, count):
    """A wrdata file of one sweep: the first column and `count` value columns, with a header line."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise TrimError(f"no data in {path}")
    lines = path.read_text().splitlines()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise TrimError(f"{path} holds a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != count + 1 or data.shape[0] != LAST_CODE + 1:
        raise TrimError(f"{path} does not hold {LAST_CODE + 1} rows of {count + 1} columns")
    if not np.all(np.isfinite(data)):
        raise TrimError(f"{path} holds a value that is not a number")
    if not np.allclose(data[:, 0], np.arange(LAST_CODE + 1)):
        raise TrimError(f"{path} does not sweep the codes 0 to {LAST_CODE}")
    return [data[:, index + 1] for index in range(count)]


def decision_levels(text):
    """comp at the end of each decision transient, from the log's decision lines; a line without a level is skipped."""
    levels = {}
    for line in text.splitlines():
        if not line.startswith("decision "):
            continue
        words = line.split()
        if len(words) == 2:
            continue
        if len(words) != 3:
            raise TrimError(f"garbled decision line: {line!r}")
        try:
            levels[words[1]] = float(words[2])
        except ValueError as error:
            raise TrimError(f"garbled decision line: {line!r}") from error
    return levels

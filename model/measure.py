"""Loop measurements"""

import math

import numpy as np


def _series(name, values, length=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < length:
        raise ValueError(f"{name} has {array.size} values, needs at least {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _time(name, values, length=1):
    array = _series(name, values, length)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must increase strictly")
    return array


def _same_length(*arrays):
    if len({array.size for array in arrays}) != 1:
        raise ValueError(f"unequal lengths {[array.size for array in arrays]}")


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")


def crossings(t, v, level, rising=True):
    """The times at which v crosses level, rising or falling, by linear interpolation between samples."""
    t = _time("t", t, 2)
    v = _series("v", v, 2)
    _same_length(t, v)
    if not math.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")

    # Take a crossing where a sample lies beyond the level and the one before does not
    before, after = v[:-1], v[1:]
    if rising:
        found = np.nonzero((before < level) & (after >= level))[0]
    else:
        found = np.nonzero((before > level) & (after <= level))[0]
    if found.size == 0:
        raise ValueError(f"v never crosses {level} {'rising' if rising else 'falling'}")
    share = (level - v[found]) / (v[found + 1] - v[found])
    return t[found] + share * (t[found + 1] - t[found])


def phase_offsets(ref_edges, fb_edges, period):
    """For each ref edge, t_fb - t_ref to the nearest fb edge, and a slip flag.

    A cycle slipped when [t_ref - period/2, t_ref + period/2) holds no fb edge or more than one.
    """
    ref = _time("ref_edges", ref_edges)
    fb = _time("fb_edges", fb_edges)
    _positive("period", period)

    # Count fb edges in each window and pick the nearest of its neighbours
    first = np.searchsorted(fb, ref - period / 2, side="left")
    last = np.searchsorted(fb, ref + period / 2, side="left")
    slips = (last - first) != 1
    right = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    left = np.clip(right - 1, 0, fb.size - 1)
    later = fb[right] - ref
    earlier = fb[left] - ref
    offsets = np.where(np.abs(earlier) <= np.abs(later), earlier, later)
    return offsets, slips


def lock_decision(offsets, slips, cycles=32, tolerance=50e-12):
    """1 when the last `cycles` entries are all within tolerance with no slip, else 0."""
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    _positive("tolerance", tolerance)
    offsets = _series("offsets", offsets, cycles)
    flags = np.asarray(slips)
    if flags.ndim != 1 or flags.dtype.kind not in "biu":
        raise ValueError("slips must be a one-dimensional array of flags")
    _same_length(offsets, flags)
    window = slice(offsets.size - cycles, None)
    return int(np.all(np.abs(offsets[window]) <= tolerance) and not np.any(flags[window]))


def static_phase_error(offsets):
    """The magnitude of the mean offset."""
    return abs(float(np.mean(_series("offsets", offsets))))


def spur_dbc(t, vctrl, fref, kvco_lo):
    """The reference spur at the LO (dBc) from the fref component of vctrl, as narrow-band FM sidebands.

    The record's last whole reference periods are resampled uniformly and the fref bin of their DFT is taken.
    kvco_lo is the LO's gain in Hz/V, half the ring's.
    """
    t = _time("t", t, 2)
    vctrl = _series("vctrl", vctrl, 2)
    _same_length(t, vctrl)
    _positive("fref", fref)
    _positive("kvco_lo", kvco_lo)
    periods = math.floor((t[-1] - t[0]) * fref * (1 + 1e-12))
    if periods < 8:
        raise ValueError(f"the record spans {periods} reference periods, needs at least 8")

    # Resample at twice the record's density at least, so narrow pump pulses survive
    per_period = max(256, 2 * math.ceil(t.size / ((t[-1] - t[0]) * fref)))
    count = periods * per_period
    start = t[-1] - periods / fref
    uniform = start + np.arange(count) * (periods / fref / count)
    samples = np.interp(uniform, t, vctrl)
    amplitude = 2 * abs(np.fft.rfft(samples)[periods]) / count
    # Refuse a ripple at rounding level, which no running pump can leave
    if amplitude <= 1e-12 * np.max(np.abs(samples)):
        raise ValueError("vctrl has no component at fref, so the record cannot be the loop's")
    return 20 * math.log10(kvco_lo * amplitude / (2 * fref))


def model_error_pct(measured, modelled, initial):
    """The largest per-cycle |measured - modelled| as a percentage of |initial|."""
    measured = _series("measured", measured)
    modelled = _series("modelled", modelled)
    _same_length(measured, modelled)
    if not math.isfinite(initial) or initial == 0:
        raise ValueError(f"the initial error must be finite and nonzero, got {initial}")
    return float(np.max(np.abs(measured - modelled)) / abs(initial) * 100)


def settled_cycle(offsets, slips, window=32, tolerance=1e-12, persist=1):
    """The first cycle k at which the means of offsets[k-2w:k-w] and offsets[k-w:k] agree within tolerance, and go on
    agreeing at every cycle up to k + persist - 1.

    Neither window may hold a slip. With persist above 1 the rule can't hold where a ringing response only passes
    through equal means, as when the first window holds an overshoot. Returns None when the rule never holds so in
    the record.
    """
    if window < 1:
        raise ValueError("window must be at least 1")
    if persist < 1:
        raise ValueError("persist must be at least 1")
    _positive("tolerance", tolerance)
    offsets = _series("offsets", offsets, 2 * window)
    flags = np.asarray(slips)
    if flags.ndim != 1 or flags.dtype.kind not in "biu":
        raise ValueError("slips must be a one-dimensional array of flags")
    _same_length(offsets, flags)

    # Slide both windows along with running sums
    sums = np.concatenate(([0.0], np.cumsum(offsets)))
    slipped = np.concatenate(([0], np.cumsum(flags.astype(int))))
    ends = np.arange(2 * window, offsets.size + 1)
    earlier = (sums[ends - window] - sums[ends - 2 * window]) / window
    later = (sums[ends] - sums[ends - window]) / window
    clean = slipped[ends] == slipped[ends - 2 * window]
    good = clean & (np.abs(later - earlier) <= tolerance)
    if persist > 1:
        # a run of persist good cycles from each start
        runs = np.concatenate(([0], np.cumsum(good.astype(int))))
        starts = np.arange(good.size - persist + 1)
        good = runs[starts + persist] - runs[starts] == persist
    held = np.flatnonzero(good)
    return int(ends[held[0]]) if held.size else None


def edge_delay(inputs, outputs, spacing):
    """The mean delay from each output edge back to the latest input edge before it.

    Every delay must be shorter than spacing, the least time between input edges, so that the latest input edge
    is the one that caused the output edge.
    """
    inputs = _time("inputs", inputs)
    outputs = _time("outputs", outputs)
    _positive("spacing", spacing)
    outputs = outputs[outputs > inputs[0]]
    if outputs.size == 0:
        raise ValueError("no output edge follows an input edge")
    delays = outputs - inputs[np.searchsorted(inputs, outputs) - 1]
    if np.any(delays >= spacing):
        raise ValueError(f"a delay of {np.max(delays):.3e} s is not shorter than {spacing:.3e} s")
    return float(np.mean(delays))


def rise_time(t, v, low, high):
    """The median time of the rising edges from level low to level high (s).

    Each crossing of low upward is paired with the first crossing of high after it, which must come before the next
    crossing of low.
    """
    if not low < high:
        raise ValueError(f"the low level {low} must lie below the high level {high}")
    starts = crossings(t, v, low)
    ends = crossings(t, v, high)
    times = []
    for k, start in enumerate(starts):
        after = ends[ends > start]
        if after.size and (k + 1 == starts.size or after[0] < starts[k + 1]):
            times.append(after[0] - start)
    if not times:
        raise ValueError(f"no rising edge from {low} to {high}")
    return float(np.median(times))


def nearest_band(frequencies, target):
    """The index of the band whose frequency is nearest target; ties go to the lower index."""
    frequencies = _series("frequencies", frequencies)
    _positive("target", target)
    if np.any(frequencies <= 0):
        raise ValueError("every band needs a positive frequency")
    return int(np.argmin(np.abs(frequencies - target)))


def chain_count(ring, lo, fb, start, end):
    """How the divider chain counts the ring over one band's window [start, end).

    ring holds the ring's rising crossings, lo the rising edges of cml2cmos's output and fb both edges of fb, each
    over the whole record. Each lo period that ends in the window is counted in ring edges (2 when the divide-by-2
    and cml2cmos hold), and each fb half period that ends in the window in lo edges (2 when tspc_div4 holds), so a
    period that spans the window's start still counts whole. Returns the ring period over the window, both lists of
    counts and the division, ring periods per fb period: two fb half periods of the mean lo edges each, of the mean
    ring edges each.
    """
    ring, lo, fb = _time("ring", ring, 2), _time("lo", lo, 2), _time("fb", fb, 2)
    if not (math.isfinite(start) and math.isfinite(end) and start < end):
        raise ValueError(f"the window {start} to {end} is empty")
    inside = ring[(ring >= start) & (ring < end)]
    if inside.size < 2:
        raise ValueError(f"the window {start:.4e} to {end:.4e} s holds {inside.size} ring edges, needs 2")
    period = float(np.median(np.diff(inside)))

    def counted(edges, bounds):
        return [int(np.count_nonzero((edges >= before) & (edges < after)))
                for before, after in zip(bounds[:-1], bounds[1:]) if start <= after < end]

    lo_counts, fb_counts = counted(ring, lo), counted(lo, fb)
    if not lo_counts or not fb_counts:
        raise ValueError(f"the window {start:.4e} to {end:.4e} s ends {len(lo_counts)} lo periods and "
                         f"{len(fb_counts)} fb half periods, needs one of each")
    return {"period": period, "lo_counts": lo_counts, "fb_counts": fb_counts,
            "division": 2.0 * float(np.mean(lo_counts)) * float(np.mean(fb_counts))}


def counts_right(count):
    """Whether one band's chain_count shows fb at an eighth of the ring: two ring edges in every lo period and two lo
    edges in every fb half period."""
    return all(value == 2 for value in count["lo_counts"]) and all(value == 2 for value in count["fb_counts"])


def hold_level(t, difference, start, end):
    """The least |difference| over the middle half of each interval between its zero crossings in [start, end): how
    far a latch output stays from zero while it should hold."""
    t = _time("t", t, 2)
    difference = _series("difference", difference, 2)
    _same_length(t, difference)
    span = (t >= start) & (t < end)
    if np.count_nonzero(span) < 2:
        raise ValueError(f"no samples in {start:.4e} to {end:.4e} s")
    t, difference = t[span], difference[span]
    zeros = np.sort(np.concatenate([crossings(t, difference, 0.0), crossings(t, difference, 0.0, rising=False)]))
    levels = []
    for before, after in zip(zeros[:-1], zeros[1:]):
        middle = (t > before + (after - before) / 4) & (t < after - (after - before) / 4)
        if middle.any():
            levels.append(float(np.min(np.abs(difference[middle]))))
    if not levels:
        raise ValueError(f"no whole half period of the difference in {start:.4e} to {end:.4e} s")
    return min(levels)

"""Driver noise measurements"""

import math

import numpy as np

from model.measure import _series, _time


def _finite(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")


def reference_phase(edges, period):
    """The time of the first edge of a strictly periodic train that best fits the given edges."""
    edges = _time("edges", edges, 2)
    _positive("period", period)
    offsets = np.mod(edges - edges[0] + period / 2, period) - period / 2
    if np.ptp(offsets) > period / 4:
        raise ValueError(f"the edges spread over {np.ptp(offsets) * 1e12:.1f} ps of phase, so they are not one train")
    return edges[0] + offsets.mean()


def edge_shifts(edges, period, reference):
    """Each edge less the nearest edge of the periodic train that starts at reference."""
    edges = _time("edges", edges, 1)
    _positive("period", period)
    _finite("reference", reference)
    shifts = edges - reference - np.round((edges - reference) / period) * period
    if np.any(np.abs(shifts) > period / 4):
        raise ValueError("an edge lies more than a quarter period from the reference train")
    return shifts


def kick_responses(kicks, charge, edges, period, reference, lags=1):
    """Edge shift per unit charge of the first lags edges after each kick, one row a kick.

    Each shift is taken against the last edge before the kick, so a slow drift of the run drops out. That edge
    must come after the previous kick's own edges. Also gives each kick's time before the first edge after it.
    """
    kicks = _time("kicks", kicks, 1)
    edges = _time("edges", edges, lags + 1)
    if not (math.isfinite(charge) and charge != 0):
        raise ValueError(f"charge must be finite and non-zero, got {charge}")
    if lags < 1:
        raise ValueError("lags must be 1 or more")
    shifts = edge_shifts(edges, period, reference)
    following = np.searchsorted(edges, kicks, side="right")
    if following[0] < 1 or np.any(following + lags > edges.size):
        raise ValueError(f"every kick needs an edge before it and {lags} after it")
    if np.any(np.diff(following) < lags + 1):
        raise ValueError(f"a kick has fewer than {lags} edges of its own and a clean edge before the next kick")
    rows = following[:, None] + np.arange(lags)
    responses = (shifts[rows] - shifts[following - 1][:, None]) / charge
    return responses, kicks - edges[following]


def cell_widths(delays, period):
    """Integration widths of kicks at the given delays before an edge (0 < delay < period).

    Each kick stands for the span between the midpoints to its neighbours. The span ends at the edge itself and
    one period before it, because a kick just after an edge barely moves it while one just before moves it most.
    """
    delays = _series("delays", delays, 2)
    _positive("period", period)
    if np.any(delays <= 0) or np.any(delays >= period):
        raise ValueError("delays must lie inside one period before the edge")
    order = np.argsort(delays)
    ordered = delays[order]
    if np.any(np.diff(ordered) <= 0):
        raise ValueError("delays must differ")
    bounds = np.concatenate([[0], (ordered[1:] + ordered[:-1]) / 2, [period]])
    widths = np.empty_like(delays)
    widths[order] = np.diff(bounds)
    return widths


def weighted_sum(responses, weights, widths):
    """Edge shift for a slow source of unit size, sum over kick phases of weight x response x width.

    responses has one row a kick phase (edge lags along the row); weights has one value a phase, or one row a phase
    with a column for each frequency. A weight is the source's noise current per unit of the slow quantity at that
    phase (a square-root density, or a transconductance for a gate voltage).
    """
    responses = np.asarray(responses, dtype=float)
    weights = np.asarray(weights, dtype=float)
    widths = _series("widths", widths, 2)
    if responses.ndim != 2 or responses.shape[0] != widths.size:
        raise ValueError("responses need one row for each kick phase of widths")
    if weights.shape[:1] != responses.shape[:1]:
        raise ValueError(f"{weights.shape[0] if weights.ndim else 0} weights for {responses.shape[0]} kick phases")
    if np.any(widths <= 0) or not (np.all(np.isfinite(responses)) and np.all(np.isfinite(weights))):
        raise ValueError("responses and weights must be finite and widths positive")
    per_phase = responses.sum(axis=1) * widths
    return np.tensordot(per_phase, weights, axes=(0, 0))


def split_flicker(density_low, density_high, frequency_low):
    """Flicker coefficient K (S = K / f) and white density W from square-root densities at a low and a high frequency.

    The high frequency must lie far above the flicker corner, where the density is white.
    """
    low = _series("density_low", np.atleast_1d(density_low))
    high = _series("density_high", np.atleast_1d(density_high))
    _positive("frequency_low", frequency_low)
    if low.shape != high.shape or np.any(low < 0) or np.any(high < 0):
        raise ValueError("densities must be non-negative and alike in shape")
    white = high ** 2
    return np.maximum(low ** 2 - white, 0) * frequency_low, white


def phase_noise_dbc(edge_psd, carrier_hz):
    """Single-sideband phase noise (dBc/Hz) from the one-sided PSD of an edge's time (s^2/Hz)."""
    edge_psd = np.asarray(edge_psd, dtype=float)
    _positive("carrier_hz", carrier_hz)
    if not np.all(np.isfinite(edge_psd)) or np.any(edge_psd <= 0):
        raise ValueError("the edge-time PSD must be positive and finite")
    return 10 * np.log10((2 * math.pi * carrier_hz) ** 2 * edge_psd / 2)


def period_variance_white(responses, white_psd, widths):
    """Period variance (s^2) from a white source, cyclostationary over the kick phases.

    A kick moves the period that ends on each edge after it, by the difference of successive edge shifts. Noise of
    one-sided density S at a phase adds S/2 x width x the sum of squares of those differences.
    """
    responses = np.asarray(responses, dtype=float)
    white_psd = _series("white_psd", white_psd, 2)
    widths = _series("widths", widths, 2)
    if responses.ndim != 2 or responses.shape[0] != white_psd.size or widths.size != white_psd.size:
        raise ValueError("responses, white_psd and widths need one entry for each kick phase")
    if not np.all(np.isfinite(responses)) or np.any(white_psd < 0) or np.any(widths <= 0):
        raise ValueError("responses must be finite, densities non-negative and widths positive")
    steps = np.diff(np.pad(responses, ((0, 0), (1, 1))), axis=1)
    return float(np.sum(white_psd / 2 * widths * np.sum(steps ** 2, axis=1)))


def period_variance_slow(frequencies, edge_psd, period):
    """Period variance (s^2) from a slow edge-time PSD: the period sees 4 sin^2(pi f T) of it."""
    frequencies = _time("frequencies", frequencies, 2)
    edge_psd = _series("edge_psd", edge_psd, 2)
    _positive("period", period)
    if frequencies.size != edge_psd.size or np.any(edge_psd < 0) or frequencies[0] < 0:
        raise ValueError("frequencies and a non-negative edge PSD of the same length are needed")
    integrand = edge_psd * 4 * np.sin(math.pi * frequencies * period) ** 2
    return float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(frequencies)))


def pn_gain_db(fallback_dbc, resistive_dbc):
    """Fallback less resistive phase noise (dB): positive when the resistive mode is quieter."""
    _finite("fallback_dbc", fallback_dbc)
    _finite("resistive_dbc", resistive_dbc)
    return fallback_dbc - resistive_dbc


def irb_noise_limit_db(fallback_psd, resistive_rest_psd, irb_psd, irb_relative_db, iref50_relative_db, gain_db=6.0):
    """Highest relative irb noise, in dB against iref50's relative noise, that keeps gain_db of phase-noise gain.

    The PSDs are one mode's edge-time PSDs at one offset: the whole fallback, the resistive mode without irb, and
    the part of the resistive mode that irb gives at its simulated relative noise (irb_relative_db, dB/Hz). Returns
    None when the resistive mode misses the gain even with a silent irb.
    """
    for name, value in (("fallback_psd", fallback_psd), ("irb_psd", irb_psd)):
        _positive(name, value)
    _finite("resistive_rest_psd", resistive_rest_psd)
    if resistive_rest_psd < 0:
        raise ValueError("resistive_rest_psd must not be negative")
    _finite("irb_relative_db", irb_relative_db)
    _finite("iref50_relative_db", iref50_relative_db)
    _finite("gain_db", gain_db)
    headroom = fallback_psd / 10 ** (gain_db / 10) - resistive_rest_psd
    if headroom <= 0:
        return None
    return irb_relative_db + 10 * math.log10(headroom / irb_psd) - iref50_relative_db


def nudge_slope(base, nudged, quantity, period, least_step=1e-3):
    """Mean shift of the rising and falling edge per unit change of quantity between two runs (s per unit).

    base and nudged hold rise_s, fall_s and the quantity. Each shift is taken modulo the period, so the two runs
    may count their edges from different cycles. The divider can start in either phase, so a nudged run whose
    rising edge sits on the base's falling edge is compared edge for opposite edge. A step under least_step is
    too small to read.
    """
    _positive("period", period)
    for run in (base, nudged):
        for key in ("rise_s", "fall_s", quantity):
            if key not in run:
                raise ValueError(f"a run lacks {key}")
            _finite(key, run[key])
    step = nudged[quantity] - base[quantity]
    if abs(step) < least_step:
        raise ValueError(f"the nudge moved {quantity} by only {step:.3g}")
    pairings = []
    for first, second in (("rise_s", "fall_s"), ("fall_s", "rise_s")):
        shifts = [nudged["rise_s"] - base[first], nudged["fall_s"] - base[second]]
        pairings.append([shift - period * round(shift / period) for shift in shifts])
    shifts = min(pairings, key=lambda pair: max(abs(shift) for shift in pair))
    if max(abs(shift) for shift in shifts) > period / 10:
        raise ValueError("the nudge moved an edge by more than a tenth of a period")
    shift = sum(shifts) / 2
    return shift / step, shift, step

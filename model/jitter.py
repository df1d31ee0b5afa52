"""Phase noise and integrated jitter"""

import math
from typing import NamedTuple

import numpy as np
from scipy.optimize import nnls

from model.loop import ring_gain

BOLTZMANN = 1.380649e-23
LOW = 10e3
HIGH = 100e6


def _array(name, values, length=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < length:
        raise ValueError(f"{name} must be a list of at least {length} values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _positive(name, value):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")


def _spectrum(frequencies, psd):
    frequencies = _array("frequencies", frequencies, 2)
    psd = _array("psd", psd, 2)
    if frequencies.size != psd.size:
        raise ValueError(f"{frequencies.size} frequencies against {psd.size} densities")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and increase strictly")
    if np.any(psd < 0):
        raise ValueError("a noise density is negative")
    return frequencies, psd


# Integration

def integrate(frequencies, psd, low=LOW, high=HIGH):
    """The integral of a one-sided density from low to high, each interval taken as a power law."""
    frequencies, psd = _spectrum(frequencies, psd)
    if not 0 < low < high:
        raise ValueError(f"no band from {low} to {high}")
    if low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] * (1 + 1e-9):
        raise ValueError(f"the band {low:.3g} to {high:.3g} Hz is not inside the spectrum's "
                         f"{frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz")

    # Cut the spectrum at the band edges, interpolating in log-log
    inside = (frequencies > low) & (frequencies < high)
    edges = np.array([low, high])
    floor = np.maximum(psd, 1e-300)
    ends = np.exp(np.interp(np.log(edges), np.log(frequencies), np.log(floor)))
    f = np.concatenate([[low], frequencies[inside], [high]])
    s = np.concatenate([[ends[0]], floor[inside], [ends[1]]])

    # Add each interval as a power law between its end points
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(frequencies, time_psd, low=LOW, high=HIGH):
    """Integrated jitter (s rms) from a one-sided density of the excess time (s2/Hz)."""
    return math.sqrt(integrate(frequencies, time_psd, low, high))


def phase_noise_dbc(time_psd, carrier):
    """L(f) in dBc/Hz at the carrier from the one-sided excess-time density."""
    _positive("carrier", carrier)
    time_psd = np.asarray(time_psd, dtype=float)
    return 10 * np.log10((2 * math.pi * carrier) ** 2 * time_psd / 2)


def time_psd(phase_noise, carrier):
    """The one-sided excess-time density (s2/Hz) from L(f) in dBc/Hz at the carrier."""
    _positive("carrier", carrier)
    return 2 * 10 ** (np.asarray(phase_noise, dtype=float) / 10) / (2 * math.pi * carrier) ** 2


# Device noise

def white_and_flicker(frequencies, psd, low=1e3, high=1e9, tolerance=0.5):
    """Fit psd = white + flicker / f over low to high, by relative error. Returns (white, flicker)."""
    frequencies, psd = _spectrum(frequencies, psd)
    band = (frequencies >= low) & (frequencies <= high)
    if band.sum() < 3:
        raise ValueError(f"fewer than three points between {low:.3g} and {high:.3g} Hz")
    f, s = frequencies[band], psd[band]
    if np.any(s <= 0):
        raise ValueError("a noise density in the fit band is zero")
    white, flicker = nnls(np.column_stack([1 / s, 1 / (f * s)]), np.ones(f.size))[0]
    error = np.max(np.abs((white + flicker / f) / s - 1))
    if error > tolerance:
        raise ValueError(f"white plus 1/f misses the spectrum by {error * 100:.0f} %")
    return float(white), float(flicker)


def thermal_voltage_psd(resistance, temperature_c):
    """4kTR (V2/Hz)."""
    _positive("resistance", resistance)
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def edge_jitter(capacitance, slope, temperature_c, factor=2.0, differential=False):
    """Edge jitter (s rms) of a switching node: the node's kT/C noise times factor, over its slope.

    A differential pair of such nodes has twice the noise power on its difference, against the difference's slope.
    """
    _positive("capacitance", capacitance)
    _positive("slope", slope)
    _positive("factor", factor)
    power = factor * BOLTZMANN * (temperature_c + 273.15) / capacitance * (2 if differential else 1)
    return math.sqrt(power) / slope


# Impulse sensitivity

class KickFit(NamedTuple):
    """Per kick: its phase in the cycle (0 to 1 from a rising crossing) and the delay per charge (s/C)."""

    phase: np.ndarray
    sensitivity: np.ndarray
    period: float
    residual: float


def kick_sensitivity(rising, falling, kicks, charge, guard):
    """The delay per charge of each kick, from one fit of all crossings with one period.

    rising and falling are the output's crossings, kicks the kick centres, guard (in periods) the time after a kick
    whose crossings are left out while the swing recovers. Each crossing after a kick's guard carries that kick's
    shift; rising and falling crossings keep offsets of their own.
    """
    rising = _array("rising", rising, 4)
    falling = _array("falling", falling, 4)
    kicks = _array("kicks", kicks, 1)
    _positive("charge", charge)
    _positive("guard", guard)
    if np.any(np.diff(rising) <= 0) or np.any(np.diff(falling) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("crossings and kicks must increase strictly")
    guess = float(np.median(np.diff(rising)))
    if kicks[0] - guess < max(rising[0], falling[0]) or kicks[-1] + (guard + 1) * guess > min(rising[-1], falling[-1]):
        raise ValueError("every kick needs a crossing before it and one after its guard")
    if np.any(np.diff(kicks) < (guard + 0.5) * guess):
        raise ValueError(f"kicks closer than {guard + 0.5} periods leave no crossing between them")

    # Number the crossings and drop those inside a guard
    rows, times = [], []
    for offset, edges in ((0, rising), (1, falling)):
        for index, time in enumerate(edges):
            after = time - kicks
            if np.any((after > 0) & (after <= guard * guess)):
                continue
            row = np.zeros(3 + kicks.size)
            row[offset] = 1
            row[2] = index
            row[3:] = after > guard * guess
            rows.append(row)
            times.append(time)
    matrix = np.array(rows)
    times = np.array(times)
    solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - times) ** 2)))
    start, period, shifts = solution[0], solution[2], solution[3:]
    if not 0.5 * guess < period < 1.5 * guess:
        raise ValueError(f"the fitted period {period:.4g} s is far from the crossings' {guess:.4g} s")

    # Place each kick in the cycle of the unkicked ring
    before = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    phase = np.mod((kicks - start - before) / period, 1.0)
    return KickFit(phase, shifts / charge, float(period), residual)


def periodic_interpolate(phases, values, points):
    """Linear interpolation of a function of the phase (0 to 1), wrapped at the ends."""
    phases = _array("phases", phases, 2)
    values = _array("values", values, 2)
    if phases.size != values.size:
        raise ValueError("phases and values differ in length")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    extended = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(np.mod(points, 1.0), extended, np.tile(values, 3))


def ring_coefficients(sensitivity, white, flicker, nodes):
    """The white and flicker coefficients of the free ring's excess-time drift.

    sensitivity holds the delay per charge at each frozen point of one node; white and flicker hold, for each group
    of devices on that node and each point, the frozen density's white part (A2/Hz) and 1/f coefficient (A2). A group
    is taken as one source whose size follows the cycle, so its flicker part drifts the phase by the cycle's mean of
    sensitivity times its root. Every one of the nodes is taken alike.
    """
    sensitivity = _array("sensitivity", sensitivity, 2)
    white = np.atleast_2d(np.asarray(white, dtype=float))
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if white.shape != flicker.shape or white.shape[1] != sensitivity.size:
        raise ValueError("each group needs a white and a flicker value at every point")
    if not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))) or np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("device noise must be finite and not negative")
    if not (isinstance(nodes, int) and nodes > 0):
        raise ValueError(f"nodes must be a positive count, got {nodes}")
    white_part = nodes * float(np.sum(np.mean(sensitivity ** 2 * white, axis=1)))
    flicker_part = nodes * float(np.sum(np.mean(sensitivity * np.sqrt(flicker), axis=1) ** 2))
    return white_part, flicker_part


def feed_psd(frequencies, current_psd, sensitivity, conductance, tau, carrier):
    """The free ring's excess-time density (s2/Hz) from its feed's output current noise (A2/Hz) into vring.

    The current meets the ring's and the feed's conductance (S) across vring's decoupling, so vring moves by
    i / (conductance (1 + s tau)) and the ring by sensitivity (Hz/V) times that, a frequency noise that drifts the
    ring's timing.
    """
    frequencies = _array("frequencies", frequencies)
    current_psd = _array("current_psd", current_psd)
    if current_psd.size != frequencies.size:
        raise ValueError(f"{frequencies.size} frequencies against {current_psd.size} densities")
    if np.any(frequencies <= 0) or np.any(current_psd < 0):
        raise ValueError("frequencies must be positive and densities not negative")
    for name, value in (("sensitivity", sensitivity), ("conductance", conductance), ("carrier", carrier)):
        _positive(name, value)
    if not (math.isfinite(tau) and tau >= 0):
        raise ValueError(f"tau must be finite and not negative, got {tau}")
    omega = 2 * math.pi * frequencies
    frequency_psd = current_psd * (sensitivity / conductance) ** 2 / (1 + (omega * tau) ** 2)
    return frequency_psd / (carrier * omega) ** 2


def drift_psd(frequencies, white, flicker):
    """One-sided excess-time density (s2/Hz) of an oscillator whose timing drifts with white and 1/f rates."""
    frequencies = _array("frequencies", frequencies)
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    if white < 0 or flicker < 0:
        raise ValueError("drift coefficients must not be negative")
    return (white + flicker / frequencies) / (2 * math.pi * frequencies) ** 2


# Loop transfers

ALIASES = 4000


def continuous_gain(params, frequencies):
    """Icp K(s) Z / (N s): the pump's mean current against the phase error, with no sampling."""
    frequencies = np.asarray(frequencies, dtype=float)
    s = 2j * math.pi * frequencies
    impedance = (1 + s * params.r * params.c1) / (s * params.c_total * (1 + s * params.tau))
    return params.icp * ring_gain(params, s) * impedance / (params.n * s)


def sampled_gain(params, frequencies, aliases=ALIASES):
    """The open loop of the PFD that samples once a reference period: the continuous gain summed over its aliases.

    A pump charge of Icp e at each reference edge has the spectrum of the mean current summed at f - k fref, so the
    loop sees the sum. The terms fall as 1/k^2, and the ones beyond aliases are left out.
    """
    frequencies = _array("frequencies", frequencies)
    if np.any(frequencies <= 0) or np.any(np.mod(frequencies * params.period, 1.0) == 0):
        raise ValueError("frequencies must be positive and off the reference's harmonics")
    shifts = np.arange(-aliases, aliases + 1) / params.period
    return np.sum(continuous_gain(params, frequencies[:, None] - shifts[None, :]), axis=1)


def transfers(params, frequencies):
    """Power transfers to the LO of the sampled loop: the ring's own noise, a current into the filter referred to the
    PFD input as excess time (i T / Icp), and a sampled edge error at the PFD.

    Only the main band of each source is carried; its aliases from near the reference's harmonics are left out.
    """
    frequencies = _array("frequencies", frequencies)
    continuous = continuous_gain(params, frequencies)
    loop_gain = sampled_gain(params, frequencies)
    ring = (1 + loop_gain - continuous) / (1 + loop_gain)
    return {"ring": np.abs(ring) ** 2, "filter": np.abs(continuous * ring) ** 2,
            "edges": np.abs(continuous / (1 + loop_gain)) ** 2}


def open_spur_dbc(deviation_hz, ripple_hz, divide=2):
    """The LO's FM sideband (dBc) for a ring deviation of deviation_hz peak at ripple_hz, with no loop.

    The LO carries the ring's deviation over divide, and a small FM puts each sideband at the deviation over twice
    the modulating frequency.
    """
    _positive("deviation_hz", deviation_hz)
    _positive("ripple_hz", ripple_hz)
    _positive("divide", divide)
    return 20 * math.log10(deviation_hz / divide / (2 * ripple_hz))


def loop_term_db(params, ripple_hz):
    """The sampled loop's effect (dB) on a disturbance of the ring at ripple_hz, transfers()' ring term."""
    _positive("ripple_hz", ripple_hz)
    return float(10 * math.log10(transfers(params, np.array([ripple_hz]))["ring"][0]))


def supply_spur_dbc(deviation_hz, ripple_hz, params, divide=2):
    """The LO's spur (dBc) for a ring deviation of deviation_hz peak at ripple_hz, with the loop closed."""
    return open_spur_dbc(deviation_hz, ripple_hz, divide) + loop_term_db(params, ripple_hz)


def worst_spurs(deviations, params, tones, divide=2):
    """Each point's supply spur (dBc) at every tone, and the worst of the points at each tone.

    deviations holds one {tone (Hz): ring deviation (Hz peak)} for each point, and every point must give every tone.
    """
    tones = sorted(float(tone) for tone in tones)
    if not deviations or not tones:
        raise ValueError("no points or no tones to take spurs from")
    spurs = []
    for point in deviations:
        point = {float(tone): value for tone, value in point.items()}
        if sorted(point) != tones:
            raise ValueError(f"a point gives tones {sorted(point)} Hz, not {tones}")
        spurs.append({tone: supply_spur_dbc(point[tone], tone, params, divide) for tone in tones})
    return spurs, {tone: max(spur[tone] for spur in spurs) for tone in tones}


def pump_input_psd(frequencies, white, flicker, duty, params):
    """The pump's output noise, present for the duty share of each period, as excess time at the PFD input.

    White noise scales with the duty and the slow 1/f part with its square, because a window of share d passes the
    power d of white noise and the mean d of a slow one.
    """
    frequencies = _array("frequencies", frequencies)
    if not 0 < duty <= 1:
        raise ValueError(f"duty {duty} outside (0, 1]")
    if white < 0 or flicker < 0:
        raise ValueError("pump noise must not be negative")
    current = duty * white + duty ** 2 * flicker / frequencies
    return current * (params.period / params.icp) ** 2


def resistor_input_psd(frequencies, params, temperature_c):
    """The filter resistor's thermal noise as excess time at the PFD input, through its equivalent current."""
    frequencies = _array("frequencies", frequencies)
    s = 2j * math.pi * frequencies
    current = thermal_voltage_psd(params.r, temperature_c) * np.abs(s * params.c1 / (1 + s * params.r * params.c1)) ** 2
    return current * (params.period / params.icp) ** 2


def edge_psd(frequencies, sigma, rate):
    """White edge jitter of sigma at rate edges a second, one-sided up to half the rate."""
    frequencies = _array("frequencies", frequencies)
    _positive("rate", rate)
    if not (math.isfinite(sigma) and sigma >= 0):
        raise ValueError(f"edge jitter must be finite and not negative, got {sigma}")
    return np.where(frequencies <= rate / 2, 2 * sigma ** 2 / rate, 0.0)


# The estimate

class Source(NamedTuple):
    name: str
    psd: np.ndarray
    jitter: float


def budget(frequencies, params, ring, feed, pump, resistor, divider_lo, feedback, driver, lo_rate):
    """Every source's excess-time density at the LO and its integrated jitter.

    ring and feed are the free ring's densities from its own devices and from its supply feed; pump and resistor are
    densities at the PFD input; divider_lo is the edge jitter
    of the stage that makes the LO, counted at the LO with no credit for the loop; feedback the summed edge jitter of
    fb's path, sampled at fref; driver the driver's own.
    """
    carried = transfers(params, frequencies)
    fref = 1 / params.period
    divider = edge_psd(frequencies, divider_lo, lo_rate) + edge_psd(frequencies, feedback, fref) * carried["edges"]
    parts = [("ring", np.asarray(ring) * carried["ring"]), ("ring feed", np.asarray(feed) * carried["ring"]),
             ("filter resistor", np.asarray(resistor) * carried["filter"]),
             ("pump", np.asarray(pump) * carried["filter"]), ("dividers", divider),
             ("driver", edge_psd(frequencies, driver, lo_rate))]
    return [Source(name, psd, rms_jitter(frequencies, psd)) for name, psd in parts]


def total_jitter(sources):
    """Root sum square of independent sources."""
    if not sources:
        raise ValueError("no sources")
    return math.sqrt(sum(source.jitter ** 2 for source in sources))

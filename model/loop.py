"""Sampled charge-pump loop"""

import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

PADE_ORDER = 3


@dataclass
class LoopParams:
    """The loop in SI units. f_start is the ring frequency at vctrl_start.

    kvco is the ring's gain with its supply node vring held, kvco_settled its gain once vring has settled, and
    tau_supply the time constant of vring. Left out, kvco_settled is kvco, and a tau_supply of 0 gives the ring the
    settled gain at once. f_settled is the ring's settled frequency at vctrl_start where vring has not settled at the
    start, so that the ring drifts from f_start toward it with tau_supply; left out, the ring starts settled.
    """

    icp: float = 50e-6
    mismatch: float = 0.0
    kvco: float = 1.41e9
    kvco_settled: float = None
    tau_supply: float = 0.0
    r: float = 7.1e3
    c1: float = 13.4e-12
    c2: float = 0.37e-12
    n: int = 8
    fref: float = 250e6
    vctrl_start: float = 0.42
    f_start: float = 2.0e9
    t_reset: float = 50e-12
    f_settled: float = None

    def __post_init__(self):
        if self.kvco_settled is None:
            self.kvco_settled = self.kvco
        for name in ("icp", "kvco", "kvco_settled", "r", "c1", "c2", "n", "fref", "f_start"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive and finite, got {value}")
        if not (math.isfinite(self.tau_supply) and self.tau_supply >= 0):
            raise ValueError(f"tau_supply must be finite and not negative, got {self.tau_supply}")
        if self.f_settled is not None and not (math.isfinite(self.f_settled) and self.f_settled > 0):
            raise ValueError(f"f_settled must be positive and finite, got {self.f_settled}")
        if not 0 <= self.t_reset < 1 / self.fref:
            raise ValueError(f"t_reset {self.t_reset} outside one reference period")
        if not abs(self.mismatch) < 2:
            raise ValueError(f"mismatch {self.mismatch} leaves a pump with no current")

    @classmethod
    def from_currents(cls, icp_up, icp_down, **fields):
        """The loop from the up and down currents measured apart."""
        icp = (icp_up + icp_down) / 2
        return cls(icp=icp, mismatch=(icp_up - icp_down) / icp, **fields)

    @property
    def icp_up(self):
        return self.icp * (1 + self.mismatch / 2)

    @property
    def icp_down(self):
        return self.icp * (1 - self.mismatch / 2)

    @property
    def period(self):
        return 1 / self.fref

    @property
    def c_total(self):
        return self.c1 + self.c2

    @property
    def tau(self):
        """The time constant of R with C1 and C2 in series."""
        return self.r * self.c1 * self.c2 / self.c_total


class Settling(NamedTuple):
    """Per reference cycle k: error (t_fb - t_ref, s), vctrl at the ref edge (V), slips (edges swallowed so far)."""

    error: np.ndarray
    vctrl: np.ndarray
    slips: np.ndarray


def ring_gain(params, s):
    """The ring's gain K(s) in Hz/V: kvco_settled at low frequency, rising to kvco above 1 / tau_supply."""
    tau = params.tau_supply
    return (params.kvco_settled + params.kvco * s * tau) / (1 + s * tau)


def open_loop(params):
    """The continuous open-loop gain Icp K(s) Z(s) / (N s), with half a reference period of delay."""
    # Import control here, because it pulls in matplotlib and costs seconds inside every simulator process
    import control

    s = control.tf("s")
    impedance = (1 + s * params.r * params.c1) / (s * params.c_total * (1 + s * params.tau))
    delay = control.tf(*control.pade(params.period / 2, PADE_ORDER))
    gain = ring_gain(params, s) if params.tau_supply > 0 else params.kvco_settled
    return params.icp * gain * impedance / (params.n * s) * delay


def bandwidth_and_margin(params):
    """The unity-gain frequency (Hz) and the phase margin (degrees) of the open loop."""
    gain = open_loop(params)

    def log_magnitude(frequency):
        return math.log(abs(gain(2j * math.pi * frequency)))

    # Bracket the crossover around the straight-line estimate
    guess = params.icp * params.kvco * params.r / (2 * math.pi * params.n)
    low, high = guess / 100, guess * 100
    if log_magnitude(low) <= 0 or log_magnitude(high) >= 0:
        raise ValueError("the open loop has no unity-gain crossing near its estimate")
    crossover = brentq(log_magnitude, low, high, xtol=1e-6, rtol=1e-12)

    # Unwrap the phase along the way up from low frequency
    frequencies = np.geomspace(low, crossover, 400)
    response = np.array([gain(2j * math.pi * frequency) for frequency in frequencies])
    phase = np.degrees(np.unwrap(np.angle(response)))
    # Take the low-frequency phase near -180 degrees, where a type-II loop starts; a loop whose zero sits above its
    # crossover starts just below -180, which np.angle reports as +180
    phase -= 360 * np.round((phase[0] + 180) / 360)
    return crossover, 180 + phase[-1]


class _Filter:
    """R in series with C1 to ground, C2 across, driven by a current that is constant between events."""

    def __init__(self, params):
        self.c1 = params.c1
        self.c2 = params.c2
        self.c_total = params.c_total
        self.tau = params.tau
        self.charge = 0.0
        self.difference = 0.0

    def excess(self):
        """vctrl above its start value."""
        return (self.charge + self.c1 * self.difference) / self.c_total

    def integral(self, current, h):
        """The integral of the excess over the next h seconds."""
        decay = -math.expm1(-h / self.tau)
        settled = current * self.tau / self.c2
        charge_part = self.charge * h + current * h * h / 2
        difference_part = self.difference * self.tau * decay + settled * (h - self.tau * decay)
        return (charge_part + self.c1 * difference_part) / self.c_total

    def terms(self, current):
        """The excess over the next stretch as level + slope t + transient exp(-t / tau)."""
        settled = current * self.tau / self.c2
        level = (self.charge + self.c1 * settled) / self.c_total
        return level, current / self.c_total, self.c1 * (self.difference - settled) / self.c_total

    def advance(self, current, h):
        decay = math.exp(-h / self.tau)
        self.difference = self.difference * decay + current * self.tau / self.c2 * (1 - decay)
        self.charge += current * h


class _Supply:
    """vring's pull on the ring as a frequency offset (Hz).

    The offset relaxes with tau toward -pull times vctrl's excess, where pull is kvco - kvco_settled, so the ring
    moves by kvco at once and by kvco_settled once vring has settled. With tau at 0 it follows at once. A ring whose
    vring has not settled at the start begins with an offset of its own, which decays with tau.
    """

    def __init__(self, tau, pull, offset=0.0):
        self.tau = tau
        self.pull = pull
        self.offset = offset

    def _response(self, terms, tau_filter, h):
        """The offset after h seconds and its integral, for an excess of level + slope t + transient exp(-t / tau)."""
        level, slope, transient = terms
        tau = self.tau
        if tau == 0:
            at_end = level + slope * h + transient * math.exp(-h / tau_filter)
            area = level * h + slope * h * h / 2 + transient * tau_filter * -math.expm1(-h / tau_filter)
            return -self.pull * at_end, -self.pull * area
        decay = math.exp(-h / tau)
        held = tau * -math.expm1(-h / tau)

        # Pass the transient as two exponentials, or as t exp(-t / tau) where the two time constants meet
        if abs(tau_filter - tau) > 1e-6 * max(tau_filter, tau):
            share = tau_filter / (tau_filter - tau)
            passed = share * (math.exp(-h / tau_filter) - decay)
            passed_area = share * (tau_filter * -math.expm1(-h / tau_filter) - held)
        else:
            passed = h / tau * decay
            passed_area = held - h * decay
        at_end = self.offset * decay - self.pull * (level * (1 - decay) + slope * (h - held) + transient * passed)
        area = self.offset * held - self.pull * (level * (h - held) + slope * (h * h / 2 - tau * (h - held))
                                                 + transient * passed_area)
        return at_end, area

    def integral(self, terms, tau_filter, h):
        return self._response(terms, tau_filter, h)[1]

    def advance(self, terms, tau_filter, h):
        self.offset = self._response(terms, tau_filter, h)[0]


def settle(params, phase0_s, cycles, f_start_hz=None):
    """Step the loop edge by edge through the tristate PFD from a phase error phase0_s (fb late when positive).

    The ring starts at f_start_hz (params.f_start when left out). With params.f_settled given, vring's pull starts at
    f_start less f_settled and decays with tau_supply. Ref edge k is at k / fref. fb edge 0 would fall at phase0_s
    if the ring kept its start frequency, but a late fb edge already moves under the up current, so error[0] can be
    smaller than phase0_s. Neither clock has an edge before its first one. The error of cycle k pairs ref edge k with
    fb edge k - slips[k], where slips counts the ref edges that the PFD swallowed less the fb edges that it swallowed.
    """
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    if not math.isfinite(phase0_s):
        raise ValueError("the initial phase error must be finite")
    period = params.period
    f_start = params.f_start if f_start_hz is None else f_start_hz
    if not f_start > 0:
        raise ValueError("the ring must start at a positive frequency")
    f_settled = f_start if params.f_settled is None else params.f_settled
    if params.tau_supply == 0 and f_settled != f_start:
        raise ValueError("a ring that starts off its settled frequency needs vring's tau_supply")
    icp_up, icp_down = params.icp_up, params.icp_down
    network = _Filter(params)
    supply = _Supply(params.tau_supply, params.kvco - params.kvco_settled, f_start - f_settled)

    # Start at the first edge, with fb edge 0 at phase0_s
    time = min(0.0, phase0_s)
    phase = (time - phase0_s) * f_start / params.n
    next_ref = 0
    next_fb = 0
    up = down = False
    reset_end = math.inf
    swallowed = 0
    fb_edges = []
    slip_counts = []
    vctrl = []
    needed_fb = None

    def current():
        if reset_end < math.inf:
            return icp_up - icp_down
        if up:
            return icp_up
        if down:
            return -icp_down
        return 0.0

    def phase_after(amps, h):
        pulled = supply.integral(network.terms(amps), network.tau, h)
        return phase + (f_settled * h + params.kvco * network.integral(amps, h) + pulled) / params.n

    def advance(amps, h):
        nonlocal phase, time
        phase = phase_after(amps, h)
        supply.advance(network.terms(amps), network.tau, h)
        network.advance(amps, h)
        time += h
        if f_settled + params.kvco * network.excess() + supply.offset <= 0:
            raise ValueError(f"the ring stopped at {time:.3e} s, vctrl fell out of the model's range")

    while needed_fb is None or len(fb_edges) <= needed_fb:
        amps = current()
        bound = min(next_ref * period, reset_end)
        h = max(bound - time, 0.0)

        # Find the next fb edge before the next fixed event
        if phase_after(amps, 0.0) >= next_fb:
            fb_due = 0.0
        elif phase_after(amps, h) >= next_fb:
            fb_due = brentq(lambda x: phase_after(amps, x) - next_fb, 0.0, h, xtol=1e-19)
        else:
            fb_due = None

        if fb_due is not None:
            advance(amps, fb_due)
            fb_edges.append(time)
            next_fb += 1
            if reset_end < math.inf or down:
                swallowed -= 1
            elif up:
                down = True
                reset_end = time + params.t_reset
            else:
                down = True
            continue

        advance(amps, h)
        time = bound

        # End the reset before a ref edge at the same instant
        if reset_end <= next_ref * period:
            up = down = False
            reset_end = math.inf
            continue

        if reset_end < math.inf or up:
            swallowed += 1
        elif down:
            up = True
            reset_end = time + params.t_reset
        else:
            up = True
        if next_ref < cycles:
            slip_counts.append(swallowed)
            vctrl.append(params.vctrl_start + network.excess())
            if next_ref == cycles - 1:
                needed_fb = max(k - slips for k, slips in enumerate(slip_counts))
        next_ref += 1

    slips = np.array(slip_counts, dtype=int)
    paired = np.arange(cycles) - slips
    error = np.array(fb_edges)[paired] - np.arange(cycles) * period
    return Settling(error, np.array(vctrl), slips)


def z_response(params, cycles, step_s=1.0):
    """The linear sampled loop's phase error after a step of step_s, exact for a pump charge Icp e at each ref edge."""
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    period = params.period
    decay = math.exp(-period / params.tau)
    gain = params.kvco * period / params.n
    supply = _Supply(params.tau_supply, params.kvco - params.kvco_settled)

    # Track the total charge and the voltage across R after each edge, and vring's pull
    charge = 0.0
    difference = 0.0
    error = np.empty(cycles)
    error[0] = step_s
    for k in range(cycles - 1):
        pulse = params.icp * error[k]
        charge += pulse
        difference += pulse / params.c2
        area = (charge * period + params.c1 * difference * params.tau * (1 - decay)) / params.c_total
        terms = (charge / params.c_total, 0.0, params.c1 * difference / params.c_total)
        pulled = supply.integral(terms, params.tau, period)
        supply.advance(terms, params.tau, period)
        error[k + 1] = error[k] - gain * area - period / params.n * pulled
        difference *= decay
    return error

"""Loop plant for the logic testbench"""

import json
import math
from collections import deque
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from scipy.optimize import brentq

from model.loop import _Filter, _Supply

BANDS = 32
TOP_CODE = 31


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return float(value)


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _code(name, value, top):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if not 0 <= value <= top:
        raise ValueError(f"{name} {value} outside 0 to {top}")
    return int(value)


def _level(name, value):
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, np.integer)) and value in (0, 1):
        return bool(value)
    raise ValueError(f"{name} must be 0 or 1, got {value!r}")


def select_code(bits, width=TOP_CODE + 1):
    """The code of a tap select word, whose bit code alone is set. Anything else raises."""
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)):
        raise ValueError(f"a select word must be an integer, got {bits!r}")
    if not 0 <= bits < 1 << width:
        raise ValueError(f"{bits:#x} is wider than {width} bits")
    if bits == 0 or bits & (bits - 1):
        raise ValueError(f"{int(bits):0{width}b} selects {bin(int(bits)).count('1')} taps, not one")
    return int(bits).bit_length() - 1


class RingTable:
    """Ring frequency against band and vctrl, linear between the measured vctrl points.

    Outside the measured points each band follows its end segment, which is how the plant reaches vctrl at power-up.
    """

    def __init__(self, vctrl, frequencies, details=None):
        self.details = dict(details or {})
        vctrl = np.asarray(vctrl, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if vctrl.ndim != 1 or vctrl.size < 2:
            raise ValueError("the table needs at least two vctrl points")
        if frequencies.shape != (BANDS, vctrl.size):
            raise ValueError(f"the table has shape {frequencies.shape}, expected ({BANDS}, {vctrl.size})")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequencies))):
            raise ValueError("the table holds a value that is not a number")
        if np.any(np.diff(vctrl) <= 0):
            raise ValueError("the vctrl points must increase")
        if np.any(frequencies <= 0):
            raise ValueError("every ring frequency must be positive")
        if np.any(np.diff(frequencies, axis=1) <= 0):
            raise ValueError("every band must run faster as vctrl rises")
        self.vctrl = vctrl
        self.frequencies = frequencies
        self.slopes = np.diff(frequencies, axis=1) / np.diff(vctrl)

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
            vctrl, frequencies = data["vctrl_v"], data["frequencies_hz"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ValueError(f"{path} is not a ring table: {error}") from error
        details = {key: value for key, value in data.items() if key not in ("vctrl_v", "frequencies_hz")}
        return cls(vctrl, frequencies, details)

    @classmethod
    def from_preset(cls, vpreset, frequencies_at_preset, kvco_hz_per_v):
        """A ring that is linear in vctrl with one Kvco for every band."""
        vpreset = _finite("vpreset", vpreset)
        kvco = _positive("kvco_hz_per_v", kvco_hz_per_v)
        at_preset = np.asarray(frequencies_at_preset, dtype=float)
        if at_preset.shape != (BANDS,):
            raise ValueError(f"expected {BANDS} frequencies at the preset, got shape {at_preset.shape}")
        return cls([vpreset, vpreset + 1.0], np.column_stack([at_preset, at_preset + kvco]))

    def to_json(self, generated, details=None):
        """The table as JSON text whose first line is the generator's statement, with further keys after it."""
        rows = ",\n    ".join("[" + ", ".join(f"{value:.6e}" for value in row) + "]" for row in self.frequencies)
        extra = "".join(f' {json.dumps(key)}: {json.dumps(value)},\n' for key, value in (details or {}).items()
                        if key != "generated")
        return (f'{{"generated": {json.dumps(generated)},\n'
                f'{extra}'
                f' "vctrl_v": [{", ".join(f"{value:g}" for value in self.vctrl)}],\n'
                f' "frequencies_hz": [\n    {rows}]}}\n')

    def _segment(self, band, vctrl):
        band = _code("band", band, BANDS - 1)
        vctrl = _finite("vctrl", vctrl)
        index = int(np.clip(np.searchsorted(self.vctrl, vctrl) - 1, 0, self.vctrl.size - 2))
        return band, vctrl, index

    def frequency(self, band, vctrl):
        band, vctrl, index = self._segment(band, vctrl)
        value = self.frequencies[band, index] + self.slopes[band, index] * (vctrl - self.vctrl[index])
        if value <= 0:
            raise ValueError(f"band {band} stops at vctrl {vctrl:.3f} V, below the table's reach")
        return float(value)

    def slope(self, band, vctrl):
        band, _, index = self._segment(band, vctrl)
        return float(self.slopes[band, index])


class Plant:
    """The analog loop around the logic, stepped one reference period at a time.

    Ref edge k is at k / fref. The ring phase is counted in fb periods, and the dividers put out an fb edge
    divider_delay after each whole number. divisions gives the ring cycles of an fb period in each band, as the
    transistor chain counts them there (n in every band unless given). phase_start is that phase at ref edge 0, so the first fb edge comes
    where the phase reaches the next whole number above it. While hold is high the pump is off and both filter
    capacitors relax toward vpreset with preset_tau (20 ns settles a step to 1 % in 92 ns). Above
    divider_limit_hz the dividers pass only divider_kept_share of their edges. A rail holds
    vctrl at 0 or vdd while C1 follows it through R, because the pump has no compliance left there. The phase detector
    is held in reset while cp_en is low. A runt on refclk is an extra reference edge inside a period, which the
    detector's flip-flop takes like any other.

    The table holds the ring's settled frequencies. A ring on a decoupled supply node moves faster than that at first,
    by held_excess (Hz/V) more than the table's slope, which vring takes back with tau_supply. vring's state follows
    vctrl alone, so the move of vring at a change of band is left out, and so is the clamp at a rail.
    """

    def __init__(self, ring, *, icp_up, icp_down, r, c1, c2, t_reset, divider_delay, vpreset, n=8, fref=250e6,
                 preset_tau=20e-9, divider_limit_hz=None, divider_kept_share=0.0, vctrl_start=None,
                 phase_start=0.0, vdd=0.7, held_excess=0.0, tau_supply=0.0, divisions=None):
        if not isinstance(ring, RingTable):
            raise ValueError("ring must be a RingTable")
        self.ring = ring
        self.icp_up = _positive("icp_up", icp_up)
        self.icp_down = _positive("icp_down", icp_down)
        r, c1, c2 = _positive("r", r), _positive("c1", c1), _positive("c2", c2)
        self.fref = _positive("fref", fref)
        self.period = 1 / self.fref
        self.t_reset = _finite("t_reset", t_reset)
        if not 0 <= self.t_reset < self.period:
            raise ValueError(f"t_reset {t_reset} outside one reference period")
        self.divider_delay = _finite("divider_delay", divider_delay)
        if self.divider_delay < 0:
            raise ValueError("divider_delay can't be negative")
        self.vpreset = _finite("vpreset", vpreset)
        self.n = _code("n", n, 1 << 16)
        if self.n < 1:
            raise ValueError("n must be at least 1")
        self.divisions = np.full(BANDS, float(self.n)) if divisions is None else np.asarray(divisions, dtype=float)
        if self.divisions.shape != (BANDS,):
            raise ValueError(f"divisions must hold one value a band, got shape {self.divisions.shape}")
        if not np.all(np.isfinite(self.divisions)) or np.any(self.divisions <= 0):
            raise ValueError("every band's division must be positive and finite")
        self.preset_tau = _positive("preset_tau", preset_tau)
        self.divider_limit_hz = None if divider_limit_hz is None else _positive("divider_limit_hz", divider_limit_hz)
        self.divider_kept_share = _finite("divider_kept_share", divider_kept_share)
        if not 0 <= self.divider_kept_share <= 1:
            raise ValueError("divider_kept_share must lie between 0 and 1")
        self.vdd = _positive("vdd", vdd)
        start = self.vpreset if vctrl_start is None else _finite("vctrl_start", vctrl_start)
        if not 0 <= start <= self.vdd:
            raise ValueError(f"vctrl_start {start} outside the supply")
        self.network = _Filter(SimpleNamespace(c1=c1, c2=c2, c_total=c1 + c2, tau=r * c1 * c2 / (c1 + c2)))
        self.r_c1 = r * c1
        self.held_excess = _finite("held_excess", held_excess)
        if self.held_excess < 0:
            raise ValueError("held_excess can't be negative")
        tau_supply = _finite("tau_supply", tau_supply)
        if tau_supply < 0:
            raise ValueError("tau_supply can't be negative")
        self.supply = _Supply(tau_supply, self.held_excess)
        self.base = start
        self.phase = _finite("phase_start", phase_start)
        self.next_crossing = math.floor(self.phase) + 1

        self.time = 0.0
        self.cycles = 0
        self.band = 0
        self.hold = False
        self.cp_en = False
        self.pending = deque()
        self.kept_credit = 0.0
        self.dropped = 0

        # Tristate PFD, held in reset while cp_en is low
        self.up = self.down = False
        self.enabled = False
        self.last_fb = -math.inf
        self.reset_end = math.inf
        self.t_up = self.t_down = math.nan
        self.ref_swallowed = 0
        self.fb_swallowed = 0
        self.runts = 0
        self.phase_error_s = math.nan

    @property
    def vctrl(self):
        return self.base + self.network.excess()

    @property
    def ring_hz(self):
        return self.ring.frequency(self.band, self.vctrl) + self.held_excess * self.network.excess() \
            + self.supply.offset

    @property
    def slips(self):
        """Ref edges swallowed by the PFD less fb edges swallowed, less the runt edges that reached it, so that a
        runt taken in place of the real edge after it is no slip of the ring."""
        return self.ref_swallowed - self.fb_swallowed - self.runts

    def step(self, band, hold, cp_en, reference=True, runt=None):
        """Advance one reference period from ref edge self.cycles; the fb edges in it, seconds after that edge.
        With reference false the reference edge is missing, as while refclk is stopped. runt puts an extra
        reference edge that many seconds after the period's start."""
        if runt is not None:
            runt = _finite("runt", runt)
            if not 0 < runt < self.period:
                raise ValueError(f"runt {runt} outside the period")
        self.ring.frequency(band, self.vctrl)
        self.band = int(band)
        self.hold = _level("hold", hold)
        self.cp_en = _level("cp_en", cp_en)
        start = self.cycles * self.period
        end = start + self.period
        self.time = start
        self._enable(start)
        if _level("reference", reference):
            self._ref_edge()

        edges = []
        runt_at = math.inf if runt is None else start + runt
        while True:
            amps = self._current()
            arrival = self.pending[0] if self.pending else math.inf
            if arrival < end and arrival <= self.reset_end and arrival < runt_at:
                bound, event = arrival, "fb"
            elif self.reset_end <= end and self.reset_end < runt_at:
                bound, event = self.reset_end, "reset"
            elif runt_at < end:
                bound, event = runt_at, "runt"
            else:
                bound, event = end, "ref"

            # Find the next divider edge before the next fixed event
            phase_after = self._phase_function(amps)
            h = max(bound - self.time, 0.0)
            if phase_after(0.0) >= self.next_crossing:
                due = 0.0
            elif phase_after(h) >= self.next_crossing:
                due = brentq(lambda x: phase_after(x) - self.next_crossing, 0.0, h, xtol=1e-19)
            else:
                due = None
            if due is not None:
                self._advance(phase_after, amps, due)
                self._divider_edge()
                continue

            self._advance(phase_after, amps, h)
            self.time = bound
            if event == "fb":
                self.pending.popleft()
                edges.append(bound - start)
                self._fb_edge()
            elif event == "reset":
                self.up = self.down = False
                self.reset_end = math.inf
            elif event == "runt":
                runt_at = math.inf
                if self.enabled:
                    self.runts += 1
                self._ref_edge()
            else:
                break

        self.cycles += 1
        return edges

    def _current(self):
        if self.hold or not self.cp_en:
            return 0.0
        if self.reset_end < math.inf:
            return self.icp_up - self.icp_down
        if self.up:
            return self.icp_up
        if self.down:
            return -self.icp_down
        return 0.0

    def _excess_terms(self, amps):
        """vctrl's excess over the next stretch as level + slope t + transient exp(-t / tau), and that tau."""
        if self.hold:
            pull = self.vpreset - self.vctrl
            return (self.network.excess() + pull, 0.0, -pull), self.preset_tau
        return self.network.terms(amps), self.network.tau

    def _phase_function(self, amps):
        """The ring phase over the next x seconds, with the ring linear in vctrl about its value now."""
        v0 = self.vctrl
        f0 = self.ring.frequency(self.band, v0) + self.held_excess * self.network.excess() + self.supply.offset
        kvco = self.ring.slope(self.band, v0) + self.held_excess
        phase, n = self.phase, float(self.divisions[self.band])
        supply, (terms, tau_terms) = self.supply, self._excess_terms(amps)

        # Add vring's pull on the ring to the phase, relative to its value now
        offset = supply.offset

        def pulled(x):
            return supply.integral(terms, tau_terms, x) - offset * x

        if self.hold:
            tau, pull = self.preset_tau, self.vpreset - v0
            return lambda x: phase + (f0 * x + kvco * pull * (x + tau * math.expm1(-x / tau)) + pulled(x)) / n
        network, e0 = self.network, self.network.excess()
        return lambda x: phase + (f0 * x + kvco * (network.integral(amps, x) - e0 * x) + pulled(x)) / n

    def _advance(self, phase_after, amps, h):
        self.phase = phase_after(h)
        self.time += h
        self.supply.advance(*self._excess_terms(amps), h)
        network = self.network
        if self.hold:
            decay = math.exp(-h / self.preset_tau)
            v1 = self.vctrl - network.difference
            self._set_voltages(self.vpreset + (self.vctrl - self.vpreset) * decay,
                               self.vpreset + (v1 - self.vpreset) * decay)
            return
        before = self.vctrl - network.difference
        network.advance(amps, h)

        # Pin vctrl at a rail, where the pump has no compliance left, and let C1 follow it through R
        rail = min(max(self.vctrl, 0.0), self.vdd)
        if rail != self.vctrl:
            self._set_voltages(rail, rail + (before - rail) * math.exp(-h / self.r_c1))

    def _set_voltages(self, vctrl, v1):
        network = self.network
        network.difference = vctrl - v1
        network.charge = network.c1 * (v1 - self.base) + network.c2 * (vctrl - self.base)

    def _divider_edge(self):
        self.next_crossing += 1
        if self.divider_limit_hz is not None and self.ring_hz > self.divider_limit_hz:
            self.kept_credit += self.divider_kept_share
            if self.kept_credit < 1:
                self.dropped += 1
                return
            self.kept_credit -= 1
        self.pending.append(self.time + self.divider_delay)

    def _enable(self, start):
        """Hold the detector in reset while cp_en is low. The logic raises cp_en on the falling edge half a period
        before this period's reference edge, so an fb edge since then already counts."""
        if not self.cp_en:
            self.up = self.down = False
            self.reset_end = math.inf
        elif not self.enabled and self.last_fb >= start - self.period / 2:
            self.down = True
            self.t_down = self.last_fb
        self.enabled = self.cp_en

    def _ref_edge(self):
        if not self.enabled:
            return
        if self.reset_end < math.inf or self.up:
            self.ref_swallowed += 1
        elif self.down:
            self.up = True
            self.reset_end = self.time + self.t_reset
            self.phase_error_s = self.t_down - self.time
        else:
            self.up = True
            self.t_up = self.time

    def _fb_edge(self):
        self.last_fb = self.time
        if not self.enabled:
            return
        if self.reset_end < math.inf or self.down:
            self.fb_swallowed += 1
        elif self.up:
            self.down = True
            self.reset_end = self.time + self.t_reset
            self.phase_error_s = self.time - self.t_up
        else:
            self.down = True
            self.t_down = self.time


class Replica:
    """The trim replica and its auto-zeroed comparator, stepped once per reference cycle.

    Voltages are taken from the diode's gate. Settled at code k the replica lies (k - target + 1/2) steps above
    it, so the first code that flips is the target. The target is target_exchanged while xchg is high, because
    irb then feeds the replica. The replica moves toward each new code's value with a time constant of
    settle_cycles reference cycles. The comparator decides on the rising edge of strobe with offset_v plus
    Gaussian noise of noise_v rms. A decision made while az is high, or fewer than az_cycles cycles after az
    fell, is recorded in violations and comes out at random.
    """

    def __init__(self, *, target_straight, target_exchanged, offset_v=0.0, noise_v=0.0, settle_cycles=4.0, seed=1,
                 can_flip=True, step_v=6.48e-3, sensitivity=2.6, base_steps=36.16, az_cycles=2):
        self.target_straight = _code("target_straight", target_straight, TOP_CODE + 1)
        self.target_exchanged = _code("target_exchanged", target_exchanged, TOP_CODE + 1)
        self.offset_v = _finite("offset_v", offset_v)
        self.noise_v = _finite("noise_v", noise_v)
        if self.noise_v < 0:
            raise ValueError("noise_v can't be negative")
        self.settle_cycles = _positive("settle_cycles", settle_cycles)
        self.can_flip = bool(can_flip)
        self.step_v = _positive("step_v", step_v)
        self.sensitivity = _positive("sensitivity", sensitivity)
        self.base_steps = _positive("base_steps", base_steps)
        self.az_cycles = _code("az_cycles", az_cycles, 1 << 16)
        self.random = np.random.default_rng(seed)
        self.drift = 0.0

        self.cycles = 0
        self.voltage = None
        self.settled_at = None
        self.strobe = False
        self.low_cycles = 0
        self.comp = 0
        self.decisions = []
        self.violations = []

    def set_drift(self, codes):
        """Move both targets by a share of a code, as a temperature change would."""
        self.drift = _finite("drift", codes)

    def settled(self, code, xchg):
        target = self.target_exchanged if xchg else self.target_straight
        return (code - target - self.drift + 0.5) * self.step_v

    def step(self, az, strobe, xchg, rep_code):
        az, strobe, xchg = _level("az", az), _level("strobe", strobe), _level("xchg", xchg)
        code = _code("rep_code", rep_code, TOP_CODE)

        # Settle one cycle toward the value of last cycle's inputs
        if self.voltage is None:
            self.voltage = self.settled(code, xchg)
        else:
            self.voltage = self.settled_at + (self.voltage - self.settled_at) * math.exp(-1 / self.settle_cycles)
        self.settled_at = self.settled(code, xchg)

        # Decide on the rising edge of strobe
        if strobe and not self.strobe:
            noise = self.random.normal(0.0, self.noise_v) if self.noise_v > 0 else 0.0
            decision = self.voltage + self.offset_v + noise > 0
            if az or self.low_cycles < self.az_cycles:
                self.violations.append((self.cycles, "strobe while az is high" if az
                                        else f"strobe {self.low_cycles} cycles after az fell"))
                decision = bool(self.random.integers(2))
            self.comp = int(decision and self.can_flip)
            self.decisions.append((self.cycles, code, xchg, self.comp))

        self.strobe = strobe
        self.low_cycles = 0 if az else self.low_cycles + 1
        self.cycles += 1
        return self.comp

    def tail_error_pct(self, main_code, xchg_used=False):
        """Tail current error of a main code. With xchg_used the main resistor carries irr, as during a trim."""
        code = _code("main_code", main_code, TOP_CODE)
        ideal = (self.target_straight if xchg_used else self.target_exchanged) + self.drift
        return 100 * self.sensitivity * (code - ideal) / (self.base_steps + ideal)

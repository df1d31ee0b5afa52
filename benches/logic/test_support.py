"""Shared steps and checks for the logic cases"""

import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray

from harness import PERIOD_PS, LoopHarness
from model.plant import Plant, Replica, RingTable

ROOT = Path(__file__).resolve().parent.parent.parent
FREF = 250e6
N = 8
TARGET_HZ = N * FREF
LOCK_LIMIT_CYCLES = round(15e-6 * FREF)
RESET_CYCLES = 4
SETTLE_CYCLES = 16
VCTRL_WINDOW = (0.34, 0.53)

# Outputs by the clock edge that registers them
FALLING_OUTPUTS = ("band", "hold", "holdb", "cp_en", "main_s", "rep_s", "mode")
RISING_OUTPUTS = ("lock", "strobe", "az", "xchg")

# Register map
CONTROL, BAND, TRIM, STATUS, TEMPERATURE, LAST_COUNT, WINDOW_LENGTH, WINDOW_COUNT, DIFFERENCE, ACTIVITY = range(10)
LOCK, TRIM_DONE, TRIM_FAIL, MODE, LOST, REFERENCE_LOST, SEARCHING, SEARCH_FAILED = (1 << bit for bit in range(8))
RETRIM = 1

# The loop at each corner comes with its ring table, from the model bench's block parameters, and with the
# chain's division in each band from its band sweep. The logic sees only whole fb edges, so the loop values set
# how fast the loop settles, never what the logic decides.
CORNERS = ("tt", "ss", "ff")

# Trim targets (straight, exchanged) and the replica's comparator. The targets are the driver bench's trim codes
# (CI on commit 5c9504f), the same in both passes because the strings no longer exchange their currents. The offset
# and noise are the auto-zeroed comparator's residual and kT/C figures; the settling time is the replica model's own.
TRIM_TARGETS = {"tt": (16, 16), "ss": (23, 23), "ff": (11, 11)}
COMPARATOR = dict(offset_v=0.4e-3, noise_v=0.5e-3, settle_cycles=4.0)


# Plant

def ring_table(corner):
    folder = Path(os.environ.get("INSTRA_RING_TABLES") or ROOT / "tests" / "cases")
    return RingTable.from_json(folder / f"ring_{corner}.json")


def loop_values(corner):
    """The loop values, vring's pole and the chain's divisions stored with the corner's ring table."""
    details = ring_table(corner).details
    try:
        loop = details["loop"]
        return dict(icp_up=loop["i_up"], icp_down=loop["i_down"], r=loop["r"], c1=loop["c1"], c2=loop["c2"],
                    t_reset=loop["t_reset"], divider_delay=loop["divider_delay"], vpreset=loop["vpreset"],
                    vdd=loop["vdd"], held_excess=details["held_excess_hz_per_v"], tau_supply=details["tau_supply_s"],
                    divisions=details["divisions"])
    except (KeyError, TypeError) as error:
        raise ValueError(f"the ring table at {corner} lacks its loop values: {error}") from error


def vpreset(corner):
    return loop_values(corner)["vpreset"]


def make_plant(corner, ring=None, **overrides):
    fields = loop_values(corner)
    fields.update(overrides)
    return Plant(ring or ring_table(corner), **fields)


def make_replica(corner="tt", seed=1, **overrides):
    straight, exchanged = TRIM_TARGETS[corner]
    fields = dict(target_straight=straight, target_exchanged=exchanged, seed=seed, **COMPARATOR)
    fields.update(overrides)
    return Replica(**fields)


# Ring held off frequency, and how long lock may take to clear
OFF_SHARE = 0.007
LOSS_LIMIT = 640


def flat_ring(preset, share):
    """Every band at share off 2.0 GHz whatever vctrl is, so that the loop can't pull the ring back."""
    return RingTable.from_preset(preset, np.full(32, TARGET_HZ * (1 + share)), 1.0)


def move_ring(plant, share):
    """Hold the plant's ring at share off 2.0 GHz on every band. vring's pull goes too, because a ring that no
    control reaches has no supply pole to move it."""
    plant.ring = flat_ring(plant.vpreset, share)
    plant.held_excess = 0.0
    plant.supply.pull = 0.0
    plant.supply.offset = 0.0


# Checks on recorded cycles

def nearest_band(ring, vctrl, target_hz=TARGET_HZ):
    """The band whose frequency at vctrl is nearest the target, and that distance in Hz."""
    errors = [abs(ring.frequency(band, vctrl) - target_hz) for band in range(32)]
    band = int(np.argmin(errors))
    return band, errors[band]


def band_choice_error(ring, band, vctrl, cycles=256, target_hz=TARGET_HZ):
    """How much farther from the target a band is than the nearest band, in counts of a window of cycles."""
    _, best = nearest_band(ring, vctrl, target_hz)
    chosen = abs(ring.frequency(band, vctrl) - target_hz)
    return (chosen - best) * cycles / target_hz


def expected_count(ring, band, vctrl, cycles, n=N, fref=FREF):
    """fb edges of a ring held at vctrl over a window of reference cycles."""
    return ring.frequency(band, vctrl) / n / fref * cycles


def changes(history, field, start=0):
    """(cycle, old, new) for every change of a recorded field from start on."""
    found = []
    for before, after in zip(history[start:], history[start + 1:]):
        old, new = getattr(before, field), getattr(after, field)
        if old != new:
            found.append((after.cycle, old, new))
    return found


def strobe_timing(history, start=0):
    """For each rising strobe: its cycle, the replica code, xchg, and the cycles since the code and az last
    changed. The code counts as applied at start (a reset release). A strobe with no fall of az before it
    raises, because its wait is unknown."""
    found = []
    code_at = history[start].cycle if start < len(history) else None
    az_at = None
    for index in range(max(start, 1), len(history)):
        before, record = history[index - 1], history[index]
        if record.rep_code != before.rep_code:
            code_at = record.cycle
        if before.az and not record.az:
            az_at = record.cycle
        if record.strobe and not before.strobe:
            if az_at is None:
                raise ValueError(f"strobe at cycle {record.cycle} with no fall of az before it")
            found.append(dict(cycle=record.cycle, code=record.rep_code, xchg=record.xchg,
                              since_code=record.cycle - code_at, since_az=record.cycle - az_at))
    return found


def trim_passes(history, start=0):
    """The trim passes from start on: consecutive strobes from code 0 up, with xchg and the last code of each."""
    passes = []
    for strobe in strobe_timing(history, start):
        if strobe["code"] == 0 or not passes:
            passes.append(dict(first_cycle=strobe["cycle"], xchg=[], codes=[]))
        passes[-1]["xchg"].append(strobe["xchg"])
        passes[-1]["codes"].append(strobe["code"])
        passes[-1]["last_cycle"] = strobe["cycle"]
    return passes


def settled_value(values, start, span, tolerance):
    """The rule for a figure read from a transient: the first index from start after which the values have moved
    by less than tolerance over the span before it, with that value. Raises when the record never settles."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError("the values must be a finite series")
    if span < 1 or tolerance <= 0:
        raise ValueError("span and tolerance must be positive")
    for index in range(max(start, 0) + span, len(values)):
        window = values[index - span:index + 1]
        if window.max() - window.min() < tolerance:
            return index, float(values[index])
    raise ValueError(f"the values never stay within {tolerance} over {span} samples")


def window_counts(history, start, length):
    """fb edges in back-to-back windows of length cycles from start."""
    edges = [record.fb_edges for record in history[start:]]
    whole = len(edges) // length
    return [sum(edges[k * length:(k + 1) * length]) for k in range(whole)]


# Verdicts

class Case:
    """Collects the failed checks of one case and prints its verdict."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.failed = []

    def note(self, text):
        print(f"  {self.name}: {text}", flush=True)

    def check(self, condition, reason):
        if not condition:
            self.failed.append(reason)
            print(f"  {self.name}: failed check: {reason}", flush=True)
        return bool(condition)

    def harness(self, harness):
        self.check(not harness.errors, f"harness errors: {'; '.join(harness.errors[:3])}")
        violations = harness.replica.violations
        self.check(not violations, f"{len(violations)} comparator decisions out of protocol, first {violations[:1]}")

    def finish(self):
        if self.failed:
            print(f"case {self.name}: FAIL: {'; '.join(self.failed)}", flush=True)
            raise AssertionError("; ".join(self.failed))
        print(f"case {self.name}: pass", flush=True)


# Steps on the logic

def idle_inputs(dut, temp_code=5):
    dut.rst_n.value = 0
    dut.temp_code.value = temp_code
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0


async def start(dut, plant, replica, temp_code=5):
    """A harness around a fresh plant and replica, with the logic reset."""
    idle_inputs(dut, temp_code)
    harness = LoopHarness(dut, plant, replica, log=dut._log)
    await harness.start()
    await harness.reset(RESET_CYCLES)
    return harness


async def finish(harness):
    harness.stop()
    await Timer(10, unit="ns")


async def write(dut, address, value):
    """One register write, set up on a falling edge and taken on the next rising edge. Returns the time of that
    edge in ps."""
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await RisingEdge(dut.clk)
    taken = get_sim_time("ps")
    await FallingEdge(dut.clk)
    dut.reg_we.value = 0
    return taken


async def read(dut, address):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    await ReadOnly()
    value = dut.reg_rdata.value
    if not value.is_resolvable:
        raise AssertionError(f"register {address} reads {value}")
    return value.to_unsigned()


async def run_to_lock(harness, limit=LOCK_LIMIT_CYCLES):
    """Cycles from reset release to lock, or None when lock does not rise within limit cycles."""
    release = harness.release_cycle
    locked = await harness.run_until(lambda state: state.history[-1].lock == 1, limit)
    return harness.lock_cycle - release if locked else None


def search_end(history, start):
    """The first cycle from start at which hold falls after it has been high, or None."""
    held = False
    for record in history[start:]:
        if record.hold:
            held = True
        elif held:
            return record.cycle
    return None


# Edge timing

def edge_place(time_ps, rising_ps):
    """Where a time lies among rising clock edges: (k, offset_ps) for E_k, the last edge at or before it, counted
    from 1. Raises when the time lies before the first edge or the edges are not increasing."""
    edges = np.asarray(rising_ps, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("the rising edges must be a non-empty increasing series")
    if not np.isfinite(time_ps) or time_ps < edges[0]:
        raise ValueError(f"time {time_ps} ps lies before the first rising edge")
    k = int(np.searchsorted(edges, time_ps, side="right"))
    return k, float(time_ps - edges[k - 1])


def edge_name(time_ps, rising_ps, period_ps=PERIOD_PS):
    """A time as "on E_k", "fall after E_k" or "E_k + offset"."""
    k, offset = edge_place(time_ps, rising_ps)
    if offset == 0:
        return f"on E{k}"
    if offset == period_ps / 2:
        return f"fall after E{k}"
    return f"E{k} + {offset:g} ps"


class Timeline:
    """Rising clk edges and every change of the watched outputs, with simulation times in ps, from start() on.
    Start it at reset release to count edges as E1, E2 and so on."""

    def __init__(self, dut, names):
        self.dut = dut
        self.names = tuple(names)
        self.rising = []
        self.changes = {name: [] for name in self.names}
        self._tasks = []

    def start(self):
        self._tasks = [cocotb.start_soon(self._clock())]
        self._tasks += [cocotb.start_soon(self._watch(name)) for name in self.names]

    def stop(self):
        for task in self._tasks:
            task.cancel()
        self._tasks = []

    async def _clock(self):
        while True:
            await RisingEdge(self.dut.clk)
            self.rising.append(get_sim_time("ps"))

    async def _watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            value = signal.value
            if not value.is_resolvable:
                number = None
            elif isinstance(value, LogicArray):
                number = value.to_unsigned()
            else:
                number = int(value)
            self.changes[name].append((get_sim_time("ps"), number))

    def places(self, name):
        """(k, offset_ps, value) for each change of an output."""
        return [edge_place(time, self.rising) + (value,) for time, value in self.changes[name]]

    def name(self, time_ps):
        return edge_name(time_ps, self.rising)

    def edge(self, time_ps):
        """The index k of a rising edge at exactly time_ps."""
        k, offset = edge_place(time_ps, self.rising)
        if offset != 0:
            raise ValueError(f"{time_ps} ps is not a rising edge")
        return k

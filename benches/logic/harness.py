"""Loop closure around instra_ctrl"""

import logging
from typing import NamedTuple

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray

from model.plant import select_code

PERIOD_PS = 4000
COMP_DELAY_PS = 1000


class Record(NamedTuple):
    """One reference cycle: the logic's outputs after its clock edge and the plant at the end of the period."""

    cycle: int
    band: int
    hold: int
    cp_en: int
    vctrl: float
    ring_hz: float
    phase_error_s: float
    fb_edges: int
    lock: int
    mode: int
    main_code: int
    rep_code: int
    az: int
    strobe: int
    xchg: int
    comp: int
    reference: int = 1


class LoopHarness:
    """Closes the loop: clk at 4 ns, fb from the plant and comp from the replica, one reference cycle at a time.

    Each cycle the outputs are read after the rising clock edge, the plant and the replica are stepped, and the fb
    edges of that period and a new comp (1 ns after the edge) are scheduled. The analog controls change on the
    falling edge before it, and the plant takes them from the rising edge on, where its phase detector next acts.
    An output that is unknown, a select word that sets other than one bit or a holdb that is not the complement of
    hold is kept in errors, and the plant then runs on the last good value.
    """

    def __init__(self, dut, plant, replica, log=None):
        self.dut = dut
        self.plant = plant
        self.replica = replica
        self.log = log or logging.getLogger("cocotb.harness")
        self.cycles = 0
        self.lock_cycle = None
        self.release_cycle = None
        self.history = []
        self.errors = []
        self.fb_stuck = None
        self.fb_rises_ps = []
        self.read_data = []
        self._last = {"band": 16, "hold": 0, "holdb": 1, "cp_en": 0, "main_s": 1 << 16, "rep_s": 1,
                      "az": 1, "strobe": 0, "xchg": 0, "lock": 0, "mode": 0}
        self._codes = {"main_s": 16, "rep_s": 0}
        self._comp = 0
        self.runt_cycles = []
        self.fb_lag_ps = 0
        self._runt_next = None
        self._runt_rises = set()
        self._tick = Event()
        self._clock = None
        self._task = None

    async def start(self):
        self.dut.fb.value = 0
        self.dut.comp.value = 0
        self._clock = Clock(self.dut.clk, PERIOD_PS, unit="ps")
        self._clock.start(start_high=False)
        self._task = cocotb.start_soon(self._close())

    def stop(self):
        if self._task is not None:
            self._task.cancel()
            self._task = None
        if self._clock is not None:
            self._clock.stop()
            self._clock = None

    async def reset(self, cycles=4):
        """Assert rst_n for some cycles and release it on a falling clock edge."""
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await RisingEdge(self.dut.clk)
        await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 1
        self.release_cycle = self.cycles

    async def run_until(self, done, cycles):
        """Wait whole cycles until done(self) is true or the count runs out. Returns whether done came true."""
        for _ in range(cycles):
            self._tick.clear()
            await self._tick.wait()
            if done(self):
                return True
        return False

    def _error(self, text):
        message = f"cycle {self.cycles}: {text}"
        self.errors.append(message)
        self.log.error(message)

    def _read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self._error(f"{name} is {value}")
            return self._last[name]
        number = value.to_unsigned() if isinstance(value, LogicArray) else int(value)
        self._last[name] = number
        return number

    def _code(self, name):
        try:
            self._codes[name] = select_code(self._read(name))
        except ValueError as error:
            self._error(f"{name}: {error}")
        return self._codes[name]

    async def _close(self):
        while True:
            await RisingEdge(self.dut.clk)
            if get_sim_time("ps") in self._runt_rises:
                self._runt_rises.discard(get_sim_time("ps"))
                continue
            await ReadOnly()
            self._cycle()

    def runt(self, at_ps=3000, width_ps=100):
        """Pulse clk high for width_ps at at_ps into the next reference period, while clk is low. The plant takes
        the runt as an extra reference edge in that period and is not stepped for it."""
        if not PERIOD_PS // 2 < at_ps < at_ps + width_ps < PERIOD_PS:
            raise ValueError(f"a runt at {at_ps} ps for {width_ps} ps does not fit the low half of clk")
        self._runt_next = (at_ps, width_ps)

    def _cycle(self):
        band, hold, cp_en = self._read("band"), self._read("hold"), self._read("cp_en")
        if self._read("holdb") == hold:
            self._error(f"holdb equals hold ({hold})")
        az, strobe, xchg = self._read("az"), self._read("strobe"), self._read("xchg")
        lock, mode = self._read("lock"), self._read("mode")
        main_code, rep_code = self._code("main_s"), self._code("rep_s")
        data = self.dut.reg_rdata.value
        self.read_data.append(data.to_unsigned() if data.is_resolvable else None)

        # Step the plant and the replica over this period, with a runt if one is due
        runt, self._runt_next = self._runt_next, None
        edges = self.plant.step(band, hold, cp_en, runt=None if runt is None else runt[0] * 1e-12)
        comp = self.replica.step(az, strobe, xchg, rep_code)

        if lock and self.lock_cycle is None:
            self.lock_cycle = self.cycles
        self.history.append(Record(self.cycles, band, hold, cp_en, self.plant.vctrl, self.plant.ring_hz,
                                   self.plant.phase_error_s, len(edges), lock, mode, main_code, rep_code, az, strobe,
                                   xchg, comp))
        self.cycles += 1

        # Schedule fb high for half its period, the runt, and comp when it changes
        events = self._fb_events(edges)
        if runt is not None:
            at_ps, width_ps = runt
            self._runt_rises.add(get_sim_time("ps") + at_ps)
            self.runt_cycles.append(self.cycles - 1)
            events += [(at_ps, self.dut.clk, 1), (at_ps + width_ps, self.dut.clk, 0)]
        if comp != self._comp:
            events.append((COMP_DELAY_PS, self.dut.comp, comp))
            self._comp = comp
        self._schedule(events)
        self._tick.set()

    def _schedule(self, events):
        if events:
            cocotb.start_soon(self._drive(sorted(events, key=lambda event: event[0])))

    def _fb_events(self, edges):
        """fb rising at each edge (s after this reference edge) and falling half a ring period later, both
        fb_lag_ps later at the logic than at the phase detector. A stuck fb sends none."""
        if self.fb_stuck is not None:
            return []
        half = self.plant.n / (2 * self.plant.ring_hz)
        now = get_sim_time("ps")
        events = []
        for index, edge in enumerate(edges):
            rise = max(1, round(edge * 1e12)) + self.fb_lag_ps
            fall = round((edge + half) * 1e12) + self.fb_lag_ps
            if index + 1 < len(edges):
                fall = min(fall, round(edges[index + 1] * 1e12) + self.fb_lag_ps - 1)
            events += [(rise, self.dut.fb, 1), (max(fall, rise + 1), self.dut.fb, 0)]
            self.fb_rises_ps.append(now + rise)
        return events

    async def _drive(self, events):
        now = 0
        for time_ps, signal, value in events:
            if time_ps > now:
                await Timer(time_ps - now, unit="ps")
                now = time_ps
            if signal is self.dut.fb and self.fb_stuck is not None:
                value = self.fb_stuck
            signal.value = value

    def stick_fb(self, level):
        """Hold fb at a level from now on, as a dead divider would, or let it run again with None."""
        if level not in (None, 0, 1):
            raise ValueError(f"fb can stick at 0 or 1, not {level!r}")
        self.fb_stuck = level
        if level is not None:
            cocotb.start_soon(self._hold_fb(level))

    async def _hold_fb(self, level):
        # Write outside the read-only phase that a case may be in
        await Timer(1, unit="ps")
        self.dut.fb.value = level

    async def stop_reference(self, periods=None, fb_edges=None, limit=100000):
        """Stop clk at its next falling edge while the plant runs on without reference edges, then start it
        again in its old phase.

        The outage ends after periods reference periods, or once fb_edges fb edges have been sent from the last
        rising clk edge before it to the first one after it. The logic's analog outputs hold their last values
        meanwhile. Returns (rising edge before the outage in ps, periods, fb edges sent over that span).
        """
        if (periods is None) == (fb_edges is None):
            raise ValueError("give the outage's length in periods or in fb edges")
        await FallingEdge(self.dut.clk)
        last_rise = get_sim_time("ps") - PERIOD_PS // 2
        self._clock.stop()
        self.dut.clk.value = 0
        sent = sum(1 for rise in self.fb_rises_ps if rise >= last_rise)
        missing = 0
        while (periods is not None and missing < periods) or (fb_edges is not None and sent < fb_edges):
            if missing >= limit:
                raise RuntimeError(f"the outage ran {limit} periods without its end")

            # Step the plant over one period with no reference edge
            await Timer(PERIOD_PS // 2, unit="ps")
            last = self._last
            edges = self.plant.step(last["band"], last["hold"], last["cp_en"], reference=False)
            events = self._fb_events(edges)
            sent += len(events) // 2
            self._schedule(events)
            self.history.append(Record(self.cycles, last["band"], last["hold"], last["cp_en"], self.plant.vctrl,
                                       self.plant.ring_hz, self.plant.phase_error_s, len(edges), self._lock_now(),
                                       last["mode"], self._codes["main_s"], self._codes["rep_s"], last["az"],
                                       last["strobe"], last["xchg"], self._comp, 0))
            self.cycles += 1
            missing += 1
            await Timer(PERIOD_PS // 2, unit="ps")

        # Restart clk so that it rises half a period from now, where its edge would have been
        self._clock = Clock(self.dut.clk, PERIOD_PS, unit="ps")
        self._clock.start(start_high=False)
        return last_rise, missing, sent

    def _lock_now(self):
        value = self.dut.lock.value
        return int(value) if value.is_resolvable else -1

"""Lock time from reset"""

import json
import math
import resource
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model.plant import Plant, Replica, RingTable

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "benches" / "logic"
TOP = "instra_ctrl"
HORIZON_S = 40e-6
WINDOW_S = 50e-12
HOLD_CYCLES = 512


@dataclass
class LockSetup:
    """The measured loop and trim at one corner. Optional fields default to the plant's and replica's own."""

    ring: RingTable
    icp_up: float
    icp_down: float
    r: float
    c1: float
    c2: float
    t_reset: float
    divider_delay: float
    vpreset: float
    trim_target: int
    n: int = 8
    fref: float = 250e6
    trim_target_exchanged: int = None
    divider_limit_hz: float = None
    divider_kept_share: float = 0.0
    preset_tau: float = 20e-9
    replica_settle_cycles: float = 4.0
    offset_v: float = 0.0
    noise_v: float = 0.0
    vdd: float = 0.7
    held_excess: float = 0.0
    tau_supply: float = 0.0
    divisions: list = None
    starts: list = field(default_factory=lambda: [None, 0.0])

    def plant(self, vctrl_start=None, phase_start=0.0):
        return Plant(self.ring, icp_up=self.icp_up, icp_down=self.icp_down, r=self.r, c1=self.c1, c2=self.c2,
                     t_reset=self.t_reset, divider_delay=self.divider_delay, vpreset=self.vpreset, n=self.n,
                     fref=self.fref, preset_tau=self.preset_tau, divider_limit_hz=self.divider_limit_hz,
                     divider_kept_share=self.divider_kept_share, vctrl_start=vctrl_start, phase_start=phase_start,
                     vdd=self.vdd, held_excess=self.held_excess, tau_supply=self.tau_supply,
                     divisions=self.divisions)

    def replica(self, seed):
        exchanged = self.trim_target if self.trim_target_exchanged is None else self.trim_target_exchanged
        return Replica(target_straight=self.trim_target, target_exchanged=exchanged, offset_v=self.offset_v,
                       noise_v=self.noise_v, settle_cycles=self.replica_settle_cycles, seed=seed)

    def to_dict(self):
        data = asdict(self)
        data["ring"] = {"vctrl_v": self.ring.vctrl.tolist(), "frequencies_hz": self.ring.frequencies.tolist()}
        return data

    @classmethod
    def from_dict(cls, data):
        data = dict(data)
        ring = data.pop("ring")
        return cls(ring=RingTable(ring["vctrl_v"], ring["frequencies_hz"]), **data)


class LockResult(NamedTuple):
    lock_time_s: float
    locked: bool
    band: int
    trim_code: int
    case: str
    cases: list


def lock_cycle(lock, phase_error, release_cycle, hold_cycles=HOLD_CYCLES, window_s=WINDOW_S):
    """The cycle at which lock rose for good, or None.

    A rise counts when lock stays high and the phase error stays within window_s from that cycle to the end of
    the record, and the record runs at least hold_cycles past it. A cycle with no phase error yet (NaN) is outside
    the window.
    """
    lock = np.asarray(lock)
    error = np.asarray(phase_error, dtype=float)
    if lock.ndim != 1 or error.ndim != 1 or lock.size != error.size or lock.size == 0:
        raise ValueError("lock and phase error must be equal, non-empty series")
    if not np.isin(lock, (0, 1)).all():
        raise ValueError("lock must hold only 0 and 1")
    if np.isinf(error).any():
        raise ValueError("the phase error holds an infinite value")
    if isinstance(release_cycle, bool) or not isinstance(release_cycle, (int, np.integer)) \
            or not 0 <= release_cycle < lock.size:
        raise ValueError(f"release cycle {release_cycle!r} outside the record")
    if hold_cycles < 1 or not window_s > 0:
        raise ValueError("hold_cycles and window_s must be positive")

    # Walk back from the end while every cycle is good
    good = (lock == 1) & (np.abs(np.nan_to_num(error, nan=np.inf)) <= window_s)
    bad = np.nonzero(~good[release_cycle:])[0]
    first = release_cycle + (bad[-1] + 1 if bad.size else 0)
    if first >= lock.size or lock.size - first <= hold_cycles:
        return None
    return int(first)


def worst_case(results):
    """The slowest case. One that never locked counts as slower than any that did."""
    if not results:
        raise ValueError("no cases to compare")
    for result in results:
        if not math.isfinite(result["lock_time_s"]) or result["lock_time_s"] < 0:
            raise ValueError(f"case {result.get('name')} has lock time {result['lock_time_s']}")
    return max(results, key=lambda result: (not result["locked"], result["lock_time_s"]))


def _passed(path):
    """Whether a cocotb results file holds at least one case and no failure."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuntimeError(f"no readable results in {path}: {error}") from error
    cases = list(tree.iter("testcase"))
    return bool(cases) and all(case.find("failure") is None and case.find("error") is None
                               and case.find("skipped") is None for case in cases)


def lock_time(setup, folder, seed=1):
    """Lock time from reset of the RTL in Icarus around the plant, the worst over the setup's starts."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in sources):
        raise RuntimeError(f"no {TOP}.sv in {RTL}")
    setup_path = folder / "lock_setup.json"
    result_path = folder / "lock_result.json"
    setup_path.write_text(json.dumps({"setup": setup.to_dict(), "seed": seed, "horizon_s": HORIZON_S,
                                      "window_s": WINDOW_S, "hold_cycles": HOLD_CYCLES}))
    result_path.unlink(missing_ok=True)

    # The runner hands its own sys.path to the simulator's Python
    for path in (str(ROOT), str(CASES)):
        if path not in sys.path:
            sys.path.insert(0, path)

    print(f"Lock time runs from reset release to the rising edge of lock after which lock stays high and the plant's "
          f"phase error stays within {WINDOW_S * 1e12:.0f} ps for {HOLD_CYCLES} cycles; horizon "
          f"{HORIZON_S * 1e6:.0f} us", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim_build", build_args=["-g2012"],
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    try:
        results = runner.test(test_module="lock_test", hdl_toplevel=TOP, build_dir=folder / "sim_build",
                              test_dir=folder, results_xml=str(folder / "results.xml"), seed=seed,
                              log_file=folder / "sim.log",
                              extra_env={"INSTRA_LOCK_SETUP": str(setup_path), "INSTRA_LOCK_RESULT": str(result_path)})
    except SystemExit as error:
        raise RuntimeError(f"the lock simulation exited with {error.code}; see {folder / 'sim.log'}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    if not _passed(results):
        raise RuntimeError(f"the lock test failed; see {folder / 'sim.log'}")
    if not result_path.exists():
        raise RuntimeError(f"the lock test wrote no {result_path.name}")
    cases = json.loads(result_path.read_text())["cases"]
    if len(cases) != len(setup.starts):
        raise RuntimeError(f"the lock test ran {len(cases)} cases of {len(setup.starts)}")

    for case in cases:
        state = "locked" if case["locked"] else "not locked by the horizon"
        print(f"  {case['name']}: {state}, {case['lock_time_s'] * 1e6:.3f} us, band {case['band']} "
              f"(search {' '.join(str(band) for band in case['bands'])}), trim code {case['trim_code']}, "
              f"{case['dropped_edges']} fb edges dropped", flush=True)
    worst = worst_case(cases)
    print(f"Worst start: {worst['name']}, {worst['lock_time_s'] * 1e6:.3f} us; simulation CPU {cpu:.1f} s",
          flush=True)
    return LockResult(worst["lock_time_s"], worst["locked"], worst["band"], worst["trim_code"], worst["name"], cases)

"""Lock from reset around the plant"""

import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from harness import LoopHarness
from model.lock import LockSetup, lock_cycle

RESET_CYCLES = 4


def search_path(history, release):
    """The bands that the logic held while vctrl was preset, in order."""
    path = []
    for record in history[release:]:
        if not record.hold and path:
            break
        if record.hold and (not path or path[-1] != record.band):
            path.append(record.band)
    return path


def write_history(path, history):
    fields = history[0]._fields
    lines = [",".join(fields)] + [",".join(f"{value:.6g}" if isinstance(value, float) else str(value)
                                           for value in record) for record in history]
    Path(path).write_text("\n".join(lines) + "\n")


async def one_start(dut, setup, vctrl_start, seed, horizon_cycles, hold_cycles, window_s, index):
    plant = setup.plant(vctrl_start=vctrl_start)
    harness = LoopHarness(dut, plant, setup.replica(seed), log=dut._log)
    start = plant.vctrl
    name = f"vctrl {start:.2f} V at power-up"
    dut._log.info(f"{name}: reset, then up to {horizon_cycles} cycles")

    await harness.start()
    await harness.reset(RESET_CYCLES)
    release = harness.release_cycle

    # Run until lock has held with the phase error inside the window for hold_cycles, or past the horizon
    held = {"count": 0}

    def settled(state):
        record = state.history[-1]
        good = record.lock == 1 and abs(record.phase_error_s) <= window_s
        held["count"] = held["count"] + 1 if good else 0
        return held["count"] > hold_cycles

    await harness.run_until(settled, horizon_cycles + hold_cycles + 1)
    harness.stop()
    await Timer(20, unit="ns")

    history = harness.history
    write_history(f"history_{index}.csv", history)
    found = lock_cycle([record.lock for record in history], [record.phase_error_s for record in history], release,
                       hold_cycles, window_s)
    locked = found is not None and found - release <= horizon_cycles
    at = found if locked else len(history) - 1
    period = 1 / setup.fref
    result = {
        "name": name,
        "vctrl_start": start,
        "locked": locked,
        "lock_time_s": (found - release) * period if locked else horizon_cycles * period,
        "band": history[at].band,
        "trim_code": history[at].main_code,
        "bands": search_path(history, release),
        "lock_rises": sum(1 for before, after in zip(history, history[1:]) if after.lock and not before.lock),
        "final_vctrl": history[-1].vctrl,
        "final_error_s": history[-1].phase_error_s if math.isfinite(history[-1].phase_error_s) else None,
        "dropped_edges": plant.dropped,
        "replica_violations": len(harness.replica.violations),
        "errors": harness.errors,
    }
    state = f"locked at {result['lock_time_s'] * 1e6:.3f} us" if locked else "not locked"
    dut._log.info(f"{name}: {state}, band {result['band']}, trim code {result['trim_code']}, "
                  f"vctrl {result['final_vctrl']:.3f} V after {len(history) - release} cycles")
    return result


@cocotb.test()
async def lock_from_reset(dut):
    """Lock time from each power-up start; the test fails only when the harness or the replica saw an error."""
    given = json.loads(Path(os.environ["INSTRA_LOCK_SETUP"]).read_text())
    setup = LockSetup.from_dict(given["setup"])
    period = 1 / setup.fref
    horizon_cycles = round(given["horizon_s"] / period)

    dut.rst_n.value = 0
    dut.temp_code.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0

    results = []
    for index, start in enumerate(setup.starts):
        results.append(await one_start(dut, setup, start, given["seed"], horizon_cycles, given["hold_cycles"],
                                       given["window_s"], index))

    Path(os.environ["INSTRA_LOCK_RESULT"]).write_text(json.dumps({"cases": results}, indent=1))
    faults = [f"{result['name']}: {error}" for result in results for error in result["errors"]]
    faults += [f"{result['name']}: {result['replica_violations']} comparator decisions out of protocol"
               for result in results if result["replica_violations"]]
    assert not faults, "; ".join(faults[:5])

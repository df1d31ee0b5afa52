"""Lock detector cases"""

import cocotb

import test_support as support
from test_support import LOSS_LIMIT, OFF_SHARE, move_ring

STEADY_CYCLES = 4096


@cocotb.test()
async def lock_steady(dut):
    """Lock must hold at a steady count"""
    case = support.Case(dut, "lock_steady")
    harness = await support.start(dut, support.make_plant("tt"), support.make_replica("tt"))
    cycles = await support.run_to_lock(harness)
    if case.check(cycles is not None, "no lock within 15 us"):
        await harness.run_until(lambda state: False, STEADY_CYCLES)
        after = harness.history[harness.lock_cycle:]
        counts = support.window_counts(harness.history, harness.lock_cycle, 32)
        case.note(f"lock after {cycles} cycles, then {len(after)} cycles with windows of {min(counts)} to "
                  f"{max(counts)} fb edges")
        case.check(all(record.lock for record in after), "lock fell at a steady count")
        status = await support.read(dut, support.STATUS)
        case.check(not status & support.LOST, f"sticky loss of lock set at a steady count (status {status:#04x})")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def lock_off_frequency(dut):
    """Lock must clear with the ring held 0.7 % off 2.0 GHz, low and then high, and the search must rerun"""
    case = support.Case(dut, "lock_off_frequency")
    plant = support.make_plant("tt")
    normal = plant.ring
    harness = await support.start(dut, plant, support.make_replica("tt"))

    for share in (-OFF_SHARE, OFF_SHARE):
        cycles = await support.run_to_lock(harness, limit=2 * support.LOCK_LIMIT_CYCLES)
        if not case.check(cycles is not None, f"no lock before the ring was moved {100 * share:+.1f} %"):
            break
        await harness.run_until(lambda state: False, 64)
        moved = len(harness.history)
        move_ring(plant, share)
        cleared = await harness.run_until(lambda state: not state.history[-1].lock, LOSS_LIMIT)
        lost = len(harness.history) - moved
        counts = support.window_counts(harness.history, moved, 32)
        case.note(f"ring {100 * share:+.1f} %: lock cleared {lost} cycles later, windows of {min(counts)} to "
                  f"{max(counts)} fb edges")
        case.check(cleared, f"lock held {LOSS_LIMIT} cycles with the ring {100 * share:+.1f} % off")
        case.check(all(abs(count - 32) <= 1 for count in counts[:-1]),
                   "a whole window was off by two, so the sum since lock was not what cleared lock")
        await harness.run_until(lambda state: state.history[-1].hold == 1, 8)
        case.check(harness.history[-1].hold == 1, "the band search did not rerun after loss of lock")
        status = await support.read(dut, support.STATUS)
        case.check(status & support.LOST, f"sticky loss of lock not set (status {status:#04x})")

        # Clear the sticky bit and relock on the normal ring
        await support.write(dut, support.STATUS, support.LOST)
        status = await support.read(dut, support.STATUS)
        case.check(not status & support.LOST, f"writing 1 did not clear the sticky bit (status {status:#04x})")
        plant.ring = normal
        harness.lock_cycle = None
        harness.release_cycle = len(harness.history)
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def trim_fail_mirror(dut):
    """A trim that can't succeed, by no flip up to code 31 and by a flip at code 0, must select the mirror, and a
    disable under the trim override must keep that result"""
    case = support.Case(dut, "trim_fail_mirror")
    for name, fields in (("no flip by code 31", dict(can_flip=False)),
                         ("flip at code 0", dict(target_straight=0, target_exchanged=0))):
        replica = support.make_replica("tt", **fields)
        harness = await support.start(dut, support.make_plant("tt"), replica)
        cycles = await support.run_to_lock(harness)
        passes = support.trim_passes(harness.history, harness.release_cycle)
        last = passes[0]["codes"][-1] if passes else None
        case.note(f"{name}: {len(passes)} trim passes, last code {last}, lock after {cycles} cycles")
        case.check(cycles is not None, f"{name}: no lock within 15 us after the trim failed")
        case.check(len(passes) == 1 and last == (31 if name.startswith("no") else 0),
                   f"{name}: the trim stopped at code {last} in {len(passes)} passes")
        status = await support.read(dut, support.STATUS)
        expected = support.TRIM_DONE | support.TRIM_FAIL | (support.LOCK if cycles is not None else 0)
        case.check(status & ~support.SEARCHING == expected, f"{name}: status {status:#04x}, expected {expected:#04x}")
        case.check(harness.history[-1].mode == 0, f"{name}: mode is not the mirror after a failed trim")

        # Disable with the trim overridden and the mirror forced, then enable, and lock must rise again
        if cycles is not None and name.startswith("no"):
            await support.write(dut, support.CONTROL, 0b01010)
            kept = await support.read(dut, support.STATUS)
            await harness.run_until(lambda state: False, 16)
            enabled = len(harness.history)
            await support.write(dut, support.CONTROL, 0b01011)
            relocked = await harness.run_until(lambda state: state.history[-1].lock == 1, support.LOCK_LIMIT_CYCLES)
            case.note(f"{name}: status {kept:#04x} while disabled under the override, lock again "
                      f"{len(harness.history) - enabled} cycles after enable")
            case.check(kept & ~support.SEARCHING == support.TRIM_DONE | support.TRIM_FAIL,
                       f"{name}: status {kept:#04x} while disabled under the override, expected trim done and fail")
            case.check(relocked, f"{name}: no lock within 15 us of enable under the override")
            case.check(harness.history[-1].mode == 0, f"{name}: mode left the mirror under the forced mirror")
        case.harness(harness)
        await support.finish(harness)
    case.finish()


@cocotb.test()
async def lock_written_code(dut):
    """With the trim overridden, lock must wait for a code written by register and then rise"""
    case = support.Case(dut, "lock_written_code")
    harness = await support.start(dut, support.make_plant("tt"), support.make_replica("tt", can_flip=False))

    # The registers leave reset two cycles after rst_n, through its synchroniser
    await harness.run_until(lambda state: False, 2)
    await support.write(dut, support.CONTROL, 0b01001)
    await harness.run_until(lambda state: False, 1800)
    early = any(record.lock for record in harness.history)
    case.check(not early, "lock rose before any trim had finished")
    written = len(harness.history)
    await support.write(dut, support.TRIM, 12)
    locked = await harness.run_until(lambda state: state.history[-1].lock == 1, 600)
    after = len(harness.history) - written
    total = len(harness.history) - harness.release_cycle
    await harness.run_until(lambda state: False, 8)
    case.note(f"code 12 written {written - harness.release_cycle} cycles after release, lock {after} cycles later")
    case.check(locked, "no lock within 600 cycles of the written code")
    case.check(total <= support.LOCK_LIMIT_CYCLES, f"lock {total} cycles after release, over 15 us")
    record = harness.history[-1]
    case.check(record.main_code == 12 and record.mode == 1,
               f"main code {record.main_code} and mode {record.mode} after writing 12")
    case.check(not any(record.strobe or not record.az for record in harness.history[harness.release_cycle + 2:]),
               "the comparator was clocked while the trim was overridden")
    status = await support.read(dut, support.STATUS)
    case.check(status & support.TRIM_DONE and not status & support.TRIM_FAIL, f"status {status:#04x} after the write")
    await support.write(dut, support.CONTROL, 0b00001)
    case.harness(harness)
    await support.finish(harness)
    case.finish()

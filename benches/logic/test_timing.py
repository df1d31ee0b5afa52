"""Edge timing, preset and resume cases"""

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly
from scipy.optimize import brentq

import test_support as support
from harness import PERIOD_PS
from test_support import LOSS_LIMIT, OFF_SHARE

ENABLE, FORCE_MIRROR, BAND_OVERRIDE, TRIM_OVERRIDE, RESTART, RESUME = (1 << bit for bit in range(6))
HALF_PS = PERIOD_PS / 2
SHORT_WINDOW = (4, 2)
DISABLED_RESUME = BAND_OVERRIDE | TRIM_OVERRIDE | RESUME
WRITTEN_CODE = 12
PRE_ROLL = 40
IDLE_CYCLES = 100


async def wait_cycles(harness, cycles):
    await harness.run_until(lambda state: False, cycles)


def changes_after(timeline, name, time_ps):
    """(k, offset_ps, value) for each change of an output after time_ps."""
    return [place for (at, _), place in zip(timeline.changes[name], timeline.places(name)) if at > time_ps]


def check_change(case, timeline, name, time_ps, value, edge, offset_ps, what):
    """The first change of an output after time_ps must set value at the given edge and offset."""
    found = changes_after(timeline, name, time_ps)
    expected = (edge, offset_ps, value)
    label = "fall after" if offset_ps == HALF_PS else "on"
    if found:
        k, offset, new = found[0]
        case.note(f"{what}: {name} to {new} {timeline.name(timeline.rising[k - 1] + offset)}")
    case.check(found and found[0] == expected,
               f"{what}: {name} to {value} expected {label} E{edge}, changes {found[:2]}")


@cocotb.test()
async def outputs_on_falling_edge(dut):
    """Band, hold, holdb, cp_en, the strings and mode must change on falling clk edges, lock, strobe, az and xchg on
    rising ones"""
    case = support.Case(dut, "outputs_on_falling_edge")

    # Trim away from code 16, where main_s resets, so that the main string's word changes
    replica = support.make_replica("tt", target_straight=12, target_exchanged=12)
    harness = await support.start(dut, support.make_plant("tt"), replica)
    timeline = support.Timeline(dut, support.FALLING_OUTPUTS + support.RISING_OUTPUTS)
    timeline.start()
    if case.check(await support.run_to_lock(harness) is not None, "no lock within 15 us"):
        # Force the mirror and release it
        await support.write(dut, support.CONTROL, ENABLE | FORCE_MIRROR)
        await wait_cycles(harness, 4)
        await support.write(dut, support.CONTROL, ENABLE)
        await wait_cycles(harness, 4)
    timeline.stop()

    # Place every change against the rising edges
    for names, offset in ((support.FALLING_OUTPUTS, HALF_PS), (support.RISING_OUTPUTS, 0.0)):
        for name in names:
            places = timeline.places(name)
            stray = [place for place in places if place[1] != offset]
            unknown = [place for place in places if place[2] is None]
            case.note(f"{name}: {len(places)} changes, {len(stray)} off the {'falling' if offset else 'rising'} "
                      "edge")
            case.check(places, f"{name} never changed, so its edge was not tested")
            if stray:
                case.check(False, f"{name} changed away from its edge, first at E{stray[0][0]} + {stray[0][1]:g} ps")
            case.check(not unknown, f"{name} went unknown")
    hold_times = [time for time, _ in timeline.changes["hold"]]
    holdb_times = [time for time, _ in timeline.changes["holdb"]]
    case.check(hold_times == holdb_times, "holdb did not change exactly with hold")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def preset_after_reset(dut):
    """hold must be low and holdb high during reset, and the preset must start on the falling edge after E3"""
    case = support.Case(dut, "preset_after_reset")
    during = []

    # Sample the preset pins at every clk edge in reset
    async def sample():
        while True:
            await dut.clk.value_change
            await ReadOnly()
            if dut.rst_n.value == 0:
                during.append((int(dut.hold.value), int(dut.holdb.value), int(dut.cp_en.value)))

    sampler = cocotb.start_soon(sample())
    for override in (False, True):
        harness = await support.start(dut, support.make_plant("tt"), support.make_replica("tt"))
        timeline = support.Timeline(dut, ("hold", "holdb", "cp_en"))
        timeline.start()
        release = harness.release_cycle
        what = "band override written on E3" if override else "enable from reset"

        if override:
            # Write the override on the first edge that the registers take
            await ClockCycles(dut.clk, 2)
            taken = await support.write(dut, support.CONTROL, ENABLE | BAND_OVERRIDE)
            case.check(timeline.edge(taken) == 3, f"the override landed on E{timeline.edge(taken)}, not E3")
            await wait_cycles(harness, 40)
        else:
            ended = await harness.run_until(lambda state: state.history[-2].hold and not state.history[-1].hold,
                                            1400)
            case.check(ended, "the search did not end within 1400 cycles")
        timeline.stop()

        # Preset from the falling edge after E3 until the search or the override ends it
        hold = timeline.places("hold")
        case.note(f"{what}: hold changes {[(f'E{k}', offset, value) for k, offset, value in hold]}")
        case.check(hold[:1] == [(3, HALF_PS, 1)], f"{what}: hold did not rise on the falling edge after E3")
        case.check(timeline.places("holdb")[:1] == [(3, HALF_PS, 0)], f"{what}: holdb did not fall with hold")
        if override:
            case.check(hold[1:] == [(35, HALF_PS, 0)], f"{what}: hold did not fall on the falling edge after E35")
            case.check(timeline.places("cp_en") == [(35, HALF_PS, 1)],
                       f"{what}: cp_en did not rise on the falling edge after E35")
        else:
            end = support.search_end(harness.history, release)
            handed = len(hold) == 2 and hold[1][1:] == (HALF_PS, 0)
            handed = handed and timeline.places("cp_en")[:1] == [hold[1][:2] + (1,)]
            case.note(f"{what}: the search ended {end - release if end else None} cycles after release")
            case.check(handed, f"{what}: hold did not stay high until the search ended and hand over to cp_en")
        case.harness(harness)
        await support.finish(harness)
    sampler.cancel()

    # Preset pins in reset
    wrong = [sample for sample in during if sample != (0, 1, 0)]
    case.note(f"{len(during)} samples in reset, {len(wrong)} with the preset or the pump on")
    case.check(len(during) >= 4 * support.RESET_CYCLES, f"only {len(during)} samples taken in reset")
    case.check(not wrong, f"hold, holdb and cp_en were {wrong[:1]} in reset, expected (0, 1, 0)")
    case.finish()


@cocotb.test()
async def disable_drops_preset(dut):
    """A disable must drop hold or cp_en on the falling edge after its write and keep both low until enable"""
    case = support.Case(dut, "disable_drops_preset")
    harness = await support.start(dut, support.make_plant("tt"), support.make_replica("tt"))
    timeline = support.Timeline(dut, ("hold", "holdb", "cp_en", "lock"))
    timeline.start()

    # Disable during the preset, then enable
    await wait_cycles(harness, 20)
    taken = await support.write(dut, support.CONTROL, 0)
    edge = timeline.edge(taken)
    disabled = len(harness.history)
    await wait_cycles(harness, IDLE_CYCLES)
    check_change(case, timeline, "hold", taken, 0, edge, HALF_PS, "disable in the preset")
    check_change(case, timeline, "holdb", taken, 1, edge, HALF_PS, "disable in the preset")
    idle = harness.history[disabled:]
    case.check(all(not r.hold and not r.cp_en and r.az and not r.strobe for r in idle),
               "with enable low the preset or the pump came on, or the comparator was clocked")
    taken = await support.write(dut, support.CONTROL, ENABLE)
    edge = timeline.edge(taken)
    await wait_cycles(harness, 4)
    check_change(case, timeline, "hold", taken, 1, edge + 1, HALF_PS, "enable")

    # Disable after lock
    if case.check(await support.run_to_lock(harness) is not None, "no lock within 15 us of enable"):
        taken = await support.write(dut, support.CONTROL, 0)
        edge = timeline.edge(taken)
        disabled = len(harness.history)
        await wait_cycles(harness, IDLE_CYCLES)
        check_change(case, timeline, "cp_en", taken, 0, edge, HALF_PS, "disable in lock")
        check_change(case, timeline, "lock", taken, 0, edge + 1, 0.0, "disable in lock")
        case.check(not changes_after(timeline, "hold", taken), "hold moved after a disable in lock")
        idle = harness.history[disabled:]
        case.check(all(not r.hold and not r.cp_en and not r.lock for r in idle),
                   "with enable low after lock the preset, the pump or lock came on")
    timeline.stop()
    case.harness(harness)
    await support.finish(harness)
    case.finish()


def lock_point(ring, band, window=support.VCTRL_WINDOW):
    """The vctrl at which a band runs at 2.0 GHz."""
    return brentq(lambda vctrl: ring.frequency(band, vctrl) - support.TARGET_HZ, *window, xtol=1e-9)


@cocotb.test()
async def resume_from_stored_band(dut):
    """Enable with resume and the band override must start the pump without the preset and lock ten edges later,
    and a loss of lock must still rerun the preset"""
    case = support.Case(dut, "resume_from_stored_band")
    ring = support.ring_table("tt")
    vpreset = support.vpreset("tt")
    band, _ = support.nearest_band(ring, vpreset)
    start = lock_point(ring, band)
    plant = support.make_plant("tt", ring=ring, vctrl_start=start)
    harness = await support.start(dut, plant, support.make_replica("tt"))
    timeline = support.Timeline(dut, ("hold", "holdb", "cp_en", "lock", "mode"))
    timeline.start()
    release = harness.release_cycle
    case.note(f"band {band}, vctrl from {start:.4f} V, preset {vpreset:.4f} V")

    # Disable with the overrides and resume, then write the band, the code and short windows
    await ClockCycles(dut.clk, 2)
    taken = await support.write(dut, support.CONTROL, DISABLED_RESUME)
    case.check(timeline.edge(taken) == 3, f"control landed on E{timeline.edge(taken)}, not E3")
    await support.write(dut, support.BAND, band)
    await support.write(dut, support.TRIM, WRITTEN_CODE)
    await support.write(dut, support.WINDOW_LENGTH, SHORT_WINDOW[0])
    await support.write(dut, support.WINDOW_COUNT, SHORT_WINDOW[1])
    await wait_cycles(harness, PRE_ROLL)

    # Enable with resume
    taken = await support.write(dut, support.CONTROL, DISABLED_RESUME | ENABLE)
    edge = timeline.edge(taken)
    enabled = len(harness.history)
    locked = await harness.run_until(lambda state: state.history[-1].lock == 1, 40)
    await wait_cycles(harness, 64)
    control = await support.read(dut, support.CONTROL)
    status = await support.read(dut, support.STATUS)
    case.note(f"enable with resume on E{edge}; control reads {control:#04x}, status {status:#04x}")
    check_change(case, timeline, "cp_en", taken, 1, edge + 1, HALF_PS, "enable with resume")
    check_change(case, timeline, "lock", taken, 1, edge + 10, 0.0, "enable with resume")
    case.check(locked, "no lock within 40 cycles of the enable")
    case.check(not timeline.changes["hold"] and not timeline.changes["holdb"],
               "hold or holdb moved, so the preset ran")
    case.check(all(not record.hold for record in harness.history[release:]), "hold was high after release")
    vctrl = harness.history[enabled].vctrl
    case.check(abs(vctrl - start) < 1e-4, f"vctrl moved from {start:.4f} V to {vctrl:.4f} V before the pump ran")
    case.check(control == DISABLED_RESUME | ENABLE,
               f"control reads {control:#04x}, written {DISABLED_RESUME | ENABLE:#04x}")
    case.check(status == support.LOCK | support.TRIM_DONE | support.MODE, f"status {status:#04x} after the resume")
    after = harness.history[harness.lock_cycle:] if harness.lock_cycle is not None else []
    case.check(after and all(record.lock for record in after), "lock fell after the resume")
    case.check(harness.history[-1].band == band and harness.history[-1].main_code == WRITTEN_CODE,
               f"band {harness.history[-1].band} and code {harness.history[-1].main_code} after the resume")
    case.check(not any(record.strobe for record in harness.history[release:]),
               "the comparator was clocked under the trim override")

    # Lose lock with resume still set
    if locked:
        moved = len(harness.history)
        support.move_ring(plant, OFF_SHARE)
        cleared = await harness.run_until(lambda state: not state.history[-1].lock, LOSS_LIMIT)
        await wait_cycles(harness, 4)
        lock = changes_after(timeline, "lock", taken)
        case.note(f"ring {100 * OFF_SHARE:+.1f} %: lock cleared {len(harness.history) - moved} cycles later")
        if case.check(cleared and len(lock) >= 2, "lock did not clear with the ring off frequency"):
            lost = lock[1][0]
            check_change(case, timeline, "hold", timeline.rising[lost - 1], 1, lost + 1, HALF_PS,
                         "loss of lock with resume set")
    timeline.stop()
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def trim_kept_across_disable(dut):
    """A written code must survive a disable while the trim is overridden, and a disable without the override must
    drop it"""
    case = support.Case(dut, "trim_kept_across_disable")
    harness = await support.start(dut, support.make_plant("tt"), support.make_replica("tt", can_flip=False))
    timeline = support.Timeline(dut, ("mode",))
    timeline.start()

    # Override the trim and write a code
    await harness.run_until(lambda state: False, 2)
    await support.write(dut, support.CONTROL, ENABLE | TRIM_OVERRIDE)
    await support.write(dut, support.TRIM, WRITTEN_CODE)
    if not case.check(await support.run_to_lock(harness) is not None, "no lock within 15 us of the written code"):
        timeline.stop()
        await support.finish(harness)
        case.finish()

    # Disable under the override and write a new code meanwhile
    taken = await support.write(dut, support.CONTROL, TRIM_OVERRIDE)
    disabled = len(harness.history)
    status = await support.read(dut, support.STATUS)
    await wait_cycles(harness, IDLE_CYCLES)
    case.note(f"disabled under the override: status {status:#04x}")
    case.check(status & support.TRIM_DONE and status & support.MODE and not status & support.LOCK,
               f"status {status:#04x} while disabled, expected trim done and mode without lock")
    case.check(all(record.mode and record.main_code == WRITTEN_CODE for record in harness.history[disabled:]),
               "mode or the main code moved while disabled under the override")
    case.check(not changes_after(timeline, "mode", taken), "mode moved during the disable")
    await support.write(dut, support.TRIM, WRITTEN_CODE + 3)
    await wait_cycles(harness, 4)
    case.check(harness.history[-1].main_code == WRITTEN_CODE + 3, "a code written while disabled did not land")

    # Enable, and lock must follow without another write
    enabled = len(harness.history)
    await support.write(dut, support.CONTROL, ENABLE | TRIM_OVERRIDE)
    relocked = await harness.run_until(lambda state: state.history[-1].lock == 1, support.LOCK_LIMIT_CYCLES)
    case.note(f"enable: lock again {len(harness.history) - enabled} cycles later, main code "
              f"{harness.history[-1].main_code}")
    case.check(relocked, "no lock within 15 us of the enable without a new code")
    case.check(harness.history[-1].main_code == WRITTEN_CODE + 3, "the code written while disabled was lost")

    # Disable without the override, which must drop the code's readiness
    await support.write(dut, support.CONTROL, ENABLE)
    taken = await support.write(dut, support.CONTROL, 0)
    edge = timeline.edge(taken)
    await wait_cycles(harness, 4)
    status = await support.read(dut, support.STATUS)
    case.note(f"disabled without the override: status {status:#04x}")
    case.check(not status & (support.TRIM_DONE | support.MODE), f"status {status:#04x}, expected no trim done or mode")
    check_change(case, timeline, "mode", taken, 0, edge + 1, HALF_PS, "disable without the override")
    case.check(not any(record.strobe for record in harness.history[harness.release_cycle:]),
               "the comparator was clocked")
    timeline.stop()
    case.harness(harness)
    await support.finish(harness)
    case.finish()

"""Failure path cases"""

import json
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge

import test_support as support
from harness import LoopHarness
from model.plant import RingTable

# Cycles in the failed state before the search runs again, and the longest failing search: the preset, two passes
# of five decisions and the chosen band's count
RETRY_CYCLES = 4096
FAILED_SEARCH_CYCLES = 3 + 32 + 2 * (5 * 136 + 264)

# A stopped reference must drop lock within this many fb edges of its last edge
REFERENCE_FB_EDGES = 32
COUNTER_MODULUS = 256

# Lock windows after reset: the timeout gives up a band whose count has not agreed in 8 + 16 windows
WINDOW = 32
TIMEOUT_CYCLES = (8 + 16) * WINDOW


def record(name, value):
    """Keep a measured figure for the bench to print, the worst of the case's runs where it names one twice."""
    path = Path("failure_figures.json")
    figures = json.loads(path.read_text()) if path.exists() else {}
    figures[name] = max(figures.get(name, value), value)
    path.write_text(json.dumps(figures, indent=1) + "\n")


def status_cycles(harness, bit, start=0):
    """Recorded cycles from start at which the status register read with bit set. reg_addr must stay at STATUS."""
    return [index for index in range(start, len(harness.read_data))
            if harness.read_data[index] is not None and harness.read_data[index] & bit]


def first_change(history, field, start, value):
    """The first record from start whose field equals value, or None."""
    for record in history[start:]:
        if getattr(record, field) == value:
            return record.cycle
    return None


async def watch_fall(signal, found):
    await FallingEdge(signal)
    found.append(get_sim_time("ps"))


async def stuck_start(dut, level):
    """A harness whose fb is held at a level from before reset, with STATUS on the read port."""
    support.idle_inputs(dut)
    harness = LoopHarness(dut, support.make_plant("tt"), support.make_replica("tt"), log=dut._log)
    harness.stick_fb(level)
    await harness.start()
    await harness.reset(support.RESET_CYCLES)
    dut.reg_addr.value = support.STATUS
    return harness


def check_failed_search(case, harness, start, name):
    """The search from start must fail into the preset with the pump off. Returns the cycle of failure."""
    failed = status_cycles(harness, support.SEARCH_FAILED, start)
    if not case.check(failed, f"{name}: the search-failed bit never rose"):
        return None
    at = failed[0]
    record("search_fail_cycles", at - start)
    case.note(f"{name}: search failed {at - start} cycles after it started, status {harness.read_data[at]:#04x}")
    case.check(at - start <= FAILED_SEARCH_CYCLES, f"{name}: the search failed after {at - start} cycles, over "
                                                   f"{FAILED_SEARCH_CYCLES}")
    status = harness.read_data[at]
    case.check(not status & (support.LOCK | support.SEARCHING), f"{name}: status {status:#04x} on failure, lock or "
                                                                  "search running set")
    failing = harness.history[at:]
    case.check(all(record.hold and not record.cp_en for record in failing),
               f"{name}: the preset fell or the pump ran after the search failed")
    return at


@cocotb.test()
async def fb_stuck_from_reset(dut):
    """With fb stuck high or low from reset, the search must fail into the preset with the pump off and set the
    search-failed bit, search again after the retry time, and start at once on the next enable"""
    case = support.Case(dut, "fb_stuck_from_reset")
    for level in (1, 0):
        name = f"fb stuck {'high' if level else 'low'}"
        harness = await stuck_start(dut, level)
        release = harness.release_cycle
        await harness.run_until(lambda state: False, FAILED_SEARCH_CYCLES + 16)
        failed = check_failed_search(case, harness, release, name)

        # Retry after the stated time
        if failed is not None:
            await harness.run_until(lambda state: (state.read_data[-1] or 0) & support.SEARCHING, RETRY_CYCLES + 16)
            retries = status_cycles(harness, support.SEARCHING, failed)
            retry = retries[0] if retries else None
            case.check(all(record.band == 16 for record in harness.history[failed + 1:retry]),
                       f"{name}: the failed search did not wait at band 16")
            if case.check(retry is not None, f"{name}: no retry within {RETRY_CYCLES + 16} cycles of the failure"):
                case.note(f"{name}: the search started again {retry - failed} cycles after the failure")
                record("search_retry_cycles", retry - failed)
                case.check(abs(retry - failed - RETRY_CYCLES) <= 2,
                           f"{name}: retry {retry - failed} cycles after the failure, expected {RETRY_CYCLES}")

        # Enable again with fb running, and lock must come at once without the retry's wait
        await harness.run_until(lambda state: False, 64)
        await support.write(dut, support.CONTROL, 0)
        harness.stick_fb(None)
        await harness.run_until(lambda state: False, 4)
        await support.write(dut, support.CONTROL, 1)
        dut.reg_addr.value = support.STATUS
        enabled = len(harness.history)
        locked = await harness.run_until(lambda state: state.history[-1].lock == 1, support.LOCK_LIMIT_CYCLES)
        case.note(f"{name}: enable with fb running, lock {len(harness.history) - enabled} cycles later")
        case.check(locked, f"{name}: no lock within 15 us of the enable")
        status = harness.read_data[-1]
        case.check(status is not None and not status & support.SEARCH_FAILED,
                   f"{name}: the search-failed bit still set after lock (status {status})")
        case.harness(harness)
        await support.finish(harness)
    case.finish()


@cocotb.test()
async def fb_dies_while_locked(dut):
    """A fb that stops while locked must drop lock within a window and take the failed search's path, and the
    retry must lock once fb runs again"""
    case = support.Case(dut, "fb_dies_while_locked")
    harness = await support.start(dut, support.make_plant("tt"), support.make_replica("tt"))
    dut.reg_addr.value = support.STATUS
    if case.check(await support.run_to_lock(harness) is not None, "no lock within 15 us"):
        await harness.run_until(lambda state: False, 64)
        died = len(harness.history)
        harness.stick_fb(0)
        await harness.run_until(lambda state: not state.history[-1].lock, 2 * WINDOW + 8)
        fell = first_change(harness.history, "lock", died, 0)
        if case.check(fell is not None, "lock held with fb stopped"):
            case.note(f"fb stopped: lock fell {fell - died} cycles later")
            record("fb_loss_cycles", fell - died)
            case.check(fell - died <= WINDOW + 4, f"lock fell {fell - died} cycles after fb stopped, over a window")
        await harness.run_until(lambda state: False, FAILED_SEARCH_CYCLES + 16)
        search = first_change(harness.history, "hold", died, 1)
        case.check(search is not None, "the search did not run again after the loss")
        status = harness.read_data[-1]
        case.check(status is not None and status & support.LOST, f"sticky loss of lock not set (status {status})")
        failed = check_failed_search(case, harness, search or died, "fb stopped")

        # Let fb run again, and the retry must lock
        harness.stick_fb(None)
        if failed is not None:
            locked = await harness.run_until(lambda state: state.history[-1].lock == 1,
                                             RETRY_CYCLES + support.LOCK_LIMIT_CYCLES)
            case.note(f"fb running again: lock {len(harness.history) - failed} cycles after the failure")
            case.check(locked, "no lock after the retry with fb running")
            status = harness.read_data[-1]
            case.check(status is not None and not status & support.SEARCH_FAILED,
                       f"search-failed bit still set after lock (status {status})")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


async def reference_outage(case, dut, name, periods=None, fb_edges=None):
    harness = await support.start(dut, support.make_plant("tt"), support.make_replica("tt"))
    dut.reg_addr.value = support.STATUS
    if not case.check(await support.run_to_lock(harness) is not None, f"{name}: no lock within 15 us"):
        return harness
    await harness.run_until(lambda state: False, 64)

    # Stop refclk and watch lock
    fall = []
    watcher = cocotb.start_soon(watch_fall(dut.lock, fall))
    last_rise, missing, sent = await harness.stop_reference(periods=periods, fb_edges=fb_edges)
    back = len(harness.history)
    watcher.cancel()
    lows = [record.vctrl for record in harness.history[back - missing:back]]
    case.note(f"{name}: refclk stopped for {missing} periods ({missing * 4e-3:.3f} us), {sent} fb edges from its last "
              f"rising edge to its return, {sent - 1 - COUNTER_MODULUS:+d} from a whole counter modulus over one "
              f"period; vctrl fell to {max(min(lows), 0.0):.3f} V")
    if fb_edges is not None:
        case.check(sent == fb_edges, f"{name}: the outage sent {sent} fb edges, not {fb_edges}")
    if case.check(fall, f"{name}: lock held through the outage"):
        before = sum(1 for rise in harness.fb_rises_ps if last_rise < rise <= fall[0])
        case.note(f"{name}: lock fell {before} fb edges after the last reference edge")
        record("reference_drop_fb_edges", before)
        case.check(before <= REFERENCE_FB_EDGES, f"{name}: lock fell {before} fb edges after the last reference edge, "
                                                 f"over {REFERENCE_FB_EDGES}")

    # The search must run again, and lock return only by the window rule
    await harness.run_until(lambda state: state.history[-1].hold == 1, 16)
    search = first_change(harness.history, "hold", back, 1)
    if case.check(search is not None, f"{name}: the search did not run again when refclk returned"):
        case.note(f"{name}: the search started {search - back} cycles after refclk returned")
    status = harness.read_data[-1]
    case.check(status is not None and status & support.REFERENCE_LOST and status & support.LOST,
               f"{name}: status {status} after refclk returned, reference lost and loss of lock not both set")
    locked = await harness.run_until(lambda state: state.history[-1].lock == 1, support.LOCK_LIMIT_CYCLES)
    if case.check(locked, f"{name}: no lock within 15 us of refclk's return"):
        relocked = first_change(harness.history, "lock", back, 1)
        released = first_change(harness.history, "cp_en", search or back, 1)
        low = all(not record.lock for record in harness.history[back:relocked])
        case.note(f"{name}: lock again {relocked - back} cycles after refclk returned, "
                  f"{relocked - released} after the pump's release")
        case.check(low, f"{name}: lock rose before its windows had passed again")
        case.check(relocked - released >= 8 * WINDOW, f"{name}: lock rose {relocked - released} cycles after the "
                                                      f"pump's release, under 8 windows of {WINDOW}")

    # Clear the sticky bit
    await support.write(dut, support.STATUS, support.REFERENCE_LOST | support.LOST)
    status = await support.read(dut, support.STATUS)
    case.check(not status & (support.REFERENCE_LOST | support.LOST), f"{name}: status {status:#04x} after writing 1s")
    return harness


@cocotb.test()
async def reference_stopped(dut):
    """refclk stopped for 1 us while locked must drop lock within 32 fb edges, set the reference-lost bit, and
    lock must return only through the search and the window rule"""
    case = support.Case(dut, "reference_stopped")
    harness = await reference_outage(case, dut, "1 us outage", periods=250)
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def reference_stopped_modulus(dut):
    """An outage that lets exactly one counter modulus of extra fb edges through, which a window count can't see,
    must drop lock as any other"""
    case = support.Case(dut, "reference_stopped_modulus")
    harness = await reference_outage(case, dut, "outage of one modulus", fb_edges=COUNTER_MODULUS + 1)
    case.harness(harness)
    await support.finish(harness)
    case.finish()


def fast_ring(corner="tt", fastest_hz=3.5e9, step=1.0725):
    """Band 16, the first trial, at fastest_hz at the preset, and each slower band step times slower, so that
    2.0 GHz lies near band 24."""
    frequencies = fastest_hz / step ** (np.arange(32) - 16)
    return RingTable.from_preset(support.vpreset(corner), frequencies, 1.676e9)


@cocotb.test()
async def fast_trial_band(dut):
    """With band 16 at 3.5 GHz (fb at 437 MHz), the sampled search count must move at most one step a sample, read
    the fast count right and find the band"""
    case = support.Case(dut, "fast_trial_band")
    ring = fast_ring()
    plant = support.make_plant("tt", ring=ring)
    harness = await support.start(dut, plant, support.make_replica("tt"))
    release = harness.release_cycle
    dut.reg_addr.value = support.LAST_COUNT

    # Record the synchronised Gray codes of both counters each cycle
    codes = {"search": [], "lock": []}

    async def sample():
        while True:
            await FallingEdge(dut.clk)
            for name, counter in (("search", dut.edge_half_count), ("lock", dut.edge_count)):
                value = counter.gray.value
                codes[name].append(value.to_unsigned() if value.is_resolvable else None)

    sampler = cocotb.start_soon(sample())
    done = await harness.run_until(lambda state: state.history[-2].hold and not state.history[-1].hold, 1500)
    sampler.cancel()
    case.check(done, "the search did not end within 1500 cycles")

    # The first count, of band 16
    first = support.expected_count(ring, 16, plant.vpreset, 128)
    counts = [harness.read_data[index] for index in range(release + 170, release + 180)]
    case.note(f"band 16 at {ring.frequency(16, plant.vpreset) / 1e9:.2f} GHz: first count {counts[-1]}, "
              f"{first:.1f} expected")
    case.check(counts[-1] is not None and abs(counts[-1] - first) <= 2, f"first count {counts[-1]}, {first:.1f} "
                                                                       "expected at the preset")

    # Steps of the sampled codes
    for name, values in codes.items():
        known = [value for value in values if value is not None]
        steps = [bin(before ^ after).count("1") for before, after in zip(known, known[1:])]
        case.note(f"{name} counter: {len(known)} samples, {sum(1 for bits in steps if bits > 1)} moved more than "
                  f"one bit")
        if name == "search":
            case.check(len(known) == len(values) and all(bits <= 1 for bits in steps),
                       "the search's sampled Gray code moved more than one step between samples")

    # Band and lock
    band = harness.history[-1].band
    best, _ = support.nearest_band(ring, plant.vpreset)
    excess = support.band_choice_error(ring, band, plant.vpreset)
    case.note(f"band {band}, nearest {best}, {excess:.2f} counts of 256 farther")
    case.check(excess <= 2, f"band {band} is {excess:.1f} counts of 256 farther from 2.0 GHz than band {best}")
    cycles = await support.run_to_lock(harness)
    case.check(cycles is not None, "no lock within 15 us")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def resume_cannot_lock(dut):
    """A resume in a band that can't reach 2.0 GHz must time out, drop the override band and lock after the full
    search"""
    case = support.Case(dut, "resume_cannot_lock")
    plant = support.make_plant("tt")
    harness = await support.start(dut, plant, support.make_replica("tt"))
    if case.check(await support.run_to_lock(harness) is not None, "no lock within 15 us"):
        await support.write(dut, support.CONTROL, 0)
        await harness.run_until(lambda state: False, 16)
        await support.write(dut, support.BAND, 31)
        top = plant.ring.frequency(31, plant.vdd)
        await support.write(dut, support.CONTROL, 0b100101)
        enabled = len(harness.history)
        await harness.run_until(lambda state: state.history[-1].hold == 1, TIMEOUT_CYCLES + 2 * WINDOW)
        search = first_change(harness.history, "hold", enabled, 1)
        resumed = harness.history[enabled + 2:search] if search else []
        case.note(f"band 31 reaches {top / 1e9:.2f} GHz at vdd; resumed for {len(resumed)} cycles in bands "
                  f"{sorted({record.band for record in resumed})}")
        case.check(top < support.TARGET_HZ, "band 31 reaches 2.0 GHz, so the case tested nothing")
        if case.check(search is not None, f"no search within {TIMEOUT_CYCLES + 2 * WINDOW} cycles of the resume"):
            record("resume_timeout_cycles", search - enabled)
            case.check(TIMEOUT_CYCLES <= search - enabled <= TIMEOUT_CYCLES + 2 * WINDOW,
                       f"the search started {search - enabled} cycles after the resume, expected "
                       f"{TIMEOUT_CYCLES} and up to two windows more")
            case.check(all(record.cp_en and record.band == 31 for record in resumed),
                       "the pump was off or the band moved during the resume")
            locked = await harness.run_until(lambda state: state.history[-1].lock == 1, support.LOCK_LIMIT_CYCLES)
            band = harness.history[-1].band
            best, _ = support.nearest_band(plant.ring, plant.vpreset)
            tried = [new for _, _, new in support.changes(harness.history, "band", search - 1)]
            case.note(f"after the timeout: bands tried {tried}, lock in band {band} "
                      f"{len(harness.history) - search} cycles after the search started")
            case.check(locked and band == best, f"no lock in band {best} within 15 us of the timeout")
            case.check(tried and tried[0] == 16, "the search after the timeout did not start from band 16")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def override_mirror_lock(dut):
    """With the trim overridden and the mirror forced from reset and no code written, the first trim must finish at
    once and lock rise on the mirror, without a comparator strobe"""
    case = support.Case(dut, "override_mirror_lock")
    harness = await support.start(dut, support.make_plant("tt"), support.make_replica("tt", can_flip=False))

    # The registers leave reset two cycles after rst_n, through its synchroniser
    await harness.run_until(lambda state: False, 2)
    await support.write(dut, support.CONTROL, 0b01011)
    cycles = await support.run_to_lock(harness)
    case.check(cycles is not None, "no lock within 15 us with the trim overridden and the mirror forced")
    if cycles is not None:
        case.note(f"lock {cycles} cycles after release")
    after = harness.history[harness.release_cycle + 4:]
    case.check(all(record.mode == 0 for record in after), "mode left the mirror")
    case.check(not any(record.strobe for record in after), "the comparator was strobed under the trim override")
    status = await support.read(dut, support.STATUS)
    expected = support.LOCK | support.TRIM_DONE
    case.check(status == expected, f"status {status:#04x}, expected {expected:#04x}")

    # Release the mirror with no code written, and the driver must stay on it
    await support.write(dut, support.CONTROL, 0b01001)
    await harness.run_until(lambda state: False, 8)
    case.check(harness.history[-1].mode == 0 and harness.history[-1].lock == 1,
               "the driver left the mirror, or lock fell, when force mirror was cleared with no code written")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def fb_dies_before_trim(dut):
    """A fb that stops while lock waits for the first trim must restart the timeout, so that the search runs again
    and fails"""
    case = support.Case(dut, "fb_dies_before_trim")
    harness = await support.start(dut, support.make_plant("tt"), support.make_replica("tt", can_flip=False))
    await harness.run_until(lambda state: False, 2)
    await support.write(dut, support.CONTROL, 0b01001)
    dut.reg_addr.value = support.STATUS
    released = await harness.run_until(lambda state: state.history[-1].cp_en == 1, 1600)
    await harness.run_until(lambda state: False, 12 * WINDOW)
    case.check(released and not any(record.lock for record in harness.history), "the pump never ran, or lock rose "
                                                                                "with no trim finished")
    died = len(harness.history)
    harness.stick_fb(0)
    limit = TIMEOUT_CYCLES + 2 * WINDOW + FAILED_SEARCH_CYCLES
    await harness.run_until(lambda state: (state.read_data[-1] or 0) & support.SEARCH_FAILED, limit)
    search = first_change(harness.history, "hold", died, 1)
    failed = status_cycles(harness, support.SEARCH_FAILED, died)
    case.note(f"fb stopped {died - harness.release_cycle} cycles after release while lock waited for the trim: "
              f"search again after {search - died if search else None} cycles, failed after "
              f"{failed[0] - died if failed else None}")
    case.check(search is not None and search - died <= TIMEOUT_CYCLES + 2 * WINDOW,
               "the search did not run again within the timeout after fb stopped")
    case.check(failed, f"the search-failed bit did not rise within {limit} cycles of fb stopping")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def override_band_cannot_lock(dut):
    """A forced band that can't reach 2.0 GHz must be preset and tried again after one timeout, and fail the search
    after the second"""
    case = support.Case(dut, "override_band_cannot_lock")
    plant = support.make_plant("tt")
    harness = await support.start(dut, plant, support.make_replica("tt"))
    await harness.run_until(lambda state: False, 2)
    await support.write(dut, support.BAND, 31)
    await support.write(dut, support.CONTROL, 0b10101)
    dut.reg_addr.value = support.STATUS
    restarted = len(harness.history)
    limit = 2 * (TIMEOUT_CYCLES + 2 * WINDOW + 40)
    await harness.run_until(lambda state: (state.read_data[-1] or 0) & support.SEARCH_FAILED, limit)
    failed = status_cycles(harness, support.SEARCH_FAILED, restarted)
    holds = [cycle for cycle, old, new in support.changes(harness.history, "hold", restarted) if new == 1]
    case.note(f"band 31 forced: preset rose at {[cycle - restarted for cycle in holds]} cycles after the restart, "
              f"search failed at {failed[0] - restarted if failed else None}")
    if case.check(failed, f"the search-failed bit did not rise within {limit} cycles"):
        case.check(len(holds) == 2, f"the preset rose {len(holds)} times before the failure, expected 2")
        case.check(not any(record.lock for record in harness.history[restarted:]), "lock rose in band 31")
        status = harness.read_data[failed[0]]
        case.check(not status & (support.LOCK | support.SEARCHING), f"status {status:#04x} on failure")
        await harness.run_until(lambda state: False, 16)
        case.check(all(record.hold and not record.cp_en for record in harness.history[failed[0] + 1:]),
                   "the preset fell or the pump ran after the failure")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def reference_stopped_in_trim(dut):
    """refclk stopped while the comparator is out of auto-zero, with its strobe two cycles or one cycle away, must make
    the start-up trim start again from code 0 with the exchange, and the trim must still find its codes"""
    case = support.Case(dut, "reference_stopped_in_trim")
    for extra in (0, 1):
        harness = await support.start(dut, support.make_plant("tt"), support.make_replica("tt"))
        release = harness.release_cycle
        await harness.run_until(lambda state: state.history[-1].rep_code >= 5 and not state.history[-1].az, 400)
        await harness.run_until(lambda state: False, extra)
        code = harness.history[-1].rep_code
        _, missing, _ = await harness.stop_reference(periods=100)
        back = len(harness.history)
        cycles = await support.run_to_lock(harness)
        passes = support.trim_passes(harness.history, release)
        after = [trim for trim in passes if trim["first_cycle"] >= back]
        name = ("strobe two cycles away", "strobe one cycle away")[extra]
        case.note(f"{name}: refclk stopped for {missing} periods with az low at code {code}; passes after the "
                  f"return: {[(trim['codes'][0], trim['codes'][-1], trim['xchg'][0]) for trim in after]}")
        interrupted = [trim for trim in passes if trim["first_cycle"] < back <= trim["last_cycle"]]
        case.check(not any(trim["codes"][-1] > code for trim in interrupted),
                   f"{name}: the pass that the stop interrupted went on to a higher code after the return")
        case.check(len(after) >= 2 and after[0]["xchg"][0] == 1 and after[0]["codes"][0] == 0,
                   f"{name}: the start-up trim did not start again from code 0 with the exchange")
        if case.check(cycles is not None, f"{name}: no lock within 15 us of reset release"):
            straight, exchanged = support.TRIM_TARGETS["tt"]
            main_code = harness.history[-1].main_code
            case.check(main_code == exchanged, f"{name}: main code {main_code}, replica target with exchange "
                                               f"{exchanged}")
        case.harness(harness)
        await support.finish(harness)
    case.finish()

"""Lock detector fault cases"""

import copy
import json
import math
from pathlib import Path

import cocotb

import test_support as support
from model.plant import RingTable
from test_support import move_ring

WINDOW = 32

# The count reaches the detector through the synchronisers, the edge count and the runt filter
COUNT_PIPELINE = 8

# Runts: 100 ps high, 1 ns into the low half of clk, 30 us apart. A runt's pump pulse pulls fb up to 183 ps early
# at tt, so a fb that reaches the logic 300 ps after refclk keeps its rises on one side of the sampling edge.
RUNT_AT_PS = 3000
RUNT_GAP = 7500
GLITCH = 1 << 1
LATE_FB_PS = 300

# Slips: the ring kicked 400 MHz slow until the plant's detector swallows a reference edge, 50 us apart. The kick
# moves fb by at most 0.2 of its period a cycle, inside the runt rule's quarter.
SLIP_KICK_HZ = -400e6
SLIP_KICK_CYCLES = 30
SLIP_GAP = 12500
SLIPS = 4

# Frequency error that no single window catches
FREQUENCY_SHARE = 0.01

# Divider fault: every second ring edge dropped from a given cycle, watched through one retry of a failed search
DIVIDER_CYCLES = 8192
DIVIDER_RATING_HZ = 3.5e9


def record(name, value):
    """Keep a measured figure for the bench to print, the worst of the case's runs where it names one twice."""
    path = Path("failure_figures.json")
    figures = json.loads(path.read_text()) if path.exists() else {}
    figures[name] = max(figures.get(name, value), value)
    path.write_text(json.dumps(figures, indent=1) + "\n")


def locked_plant(corner, cycles=3000):
    """A plant alone, locked on the band nearest 2.0 GHz at the preset, and that band."""
    plant = support.make_plant(corner)
    band, _ = support.nearest_band(plant.ring, plant.vpreset)
    for _ in range(20):
        plant.step(band, 1, 0)
    for _ in range(cycles):
        plant.step(band, 0, 1)
    return plant, band


def runt_slips(corner, places_ps, cycles=400):
    """The plant's slips after one runt at each place in the period, started from lock."""
    plant, band = locked_plant(corner)
    found = {}
    for place in places_ps:
        trial = copy.deepcopy(plant)
        for index in range(cycles):
            trial.step(band, 0, 1, runt=place * 1e-12 if index == 4 else None)
        found[place] = trial.slips
    return found


def kicked(ring, hz):
    return RingTable(ring.vctrl, ring.frequencies + hz, ring.details)


async def runts(dut, name, lag_ps):
    """Three runts 30 us apart while locked, with fb lag_ps late at the logic"""
    case = support.Case(dut, name)

    # Find where a runt makes the plant's loop slip, with the plant alone
    places = list(range(2100, 4000, 100))
    slips = runt_slips("tt", places)
    forward = [place for place in places if slips[place]]
    case.note("plant alone at tt, slips after one runt at each place (ps after the rising edge): "
              + ", ".join(f"{place}: {slips[place]:+d}" for place in places))
    case.note(f"the loop slips forward for a runt up to {max(forward) if forward else 'none'} ps into the period")
    case.check(slips[RUNT_AT_PS] == 0, f"the plant slips at a runt at {RUNT_AT_PS} ps")

    plant = support.make_plant("tt")
    harness = await support.start(dut, plant, support.make_replica("tt"))
    harness.fb_lag_ps = lag_ps
    cycles = await support.run_to_lock(harness)
    if case.check(cycles is not None, "no lock within 15 us"):
        await harness.run_until(lambda state: False, 64)
        locked_at = harness.lock_cycle
        for index in range(3):
            # Pulse clk once and watch the plant's phase
            start = len(harness.history)
            harness.runt(RUNT_AT_PS)
            await harness.run_until(lambda state: False, 64)
            errors = [record.phase_error_s for record in harness.history[start + 1:]
                      if math.isfinite(record.phase_error_s)]
            activity = await support.read(dut, support.ACTIVITY)
            case.note(f"fb {lag_ps} ps late, runt {index + 1} at cycle {harness.runt_cycles[-1]}: plant phase error "
                      f"from {min(errors) * 1e12:.0f} to {max(errors) * 1e12:.0f} ps, slips {plant.slips}, activity "
                      f"{activity:#04x}")
            case.check(activity & GLITCH, f"runt {index + 1}: glitch bit not set (activity {activity:#04x})")

            # Clear the glitch bit
            await support.write(dut, support.ACTIVITY, GLITCH)
            activity = await support.read(dut, support.ACTIVITY)
            case.check(not activity & GLITCH, f"runt {index + 1}: writing 1 did not clear the glitch bit "
                                              f"(activity {activity:#04x})")
            await harness.run_until(lambda state: not state.history[-1].lock,
                                    RUNT_GAP - (len(harness.history) - start))
            if not case.check(harness.history[-1].lock, f"lock fell after runt {index + 1}"):
                break
        held = all(record.lock for record in harness.history[locked_at:])
        status = await support.read(dut, support.STATUS)
        case.note(f"lock held from cycle {locked_at} to {len(harness.history)}: {held}, status {status:#04x}, "
                  f"plant slips {plant.slips}")
        case.check(held, "lock fell during the runts")
        case.check(not status & support.LOST, f"sticky loss of lock set (status {status:#04x})")
        case.check(plant.slips == 0, f"the plant slipped {plant.slips} cycles")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def runt_while_locked(dut):
    """Three runt refclk pulses 30 us apart while locked must leave lock high and set the glitch bit, which a write
    of 1 clears, with fb at the logic where the phase detector has it"""
    await runts(dut, "runt_while_locked", 0)


@cocotb.test()
async def runt_fb_late(dut):
    """The same runts with fb reaching the logic 300 ps after refclk"""
    await runts(dut, "runt_fb_late", LATE_FB_PS)


@cocotb.test()
async def slips_while_locked(dut):
    """A loop that slips a cycle every 50 us must lose lock by a window after the fourth slip, and no slip may be
    taken for a runt"""
    case = support.Case(dut, "slips_while_locked")
    plant = support.make_plant("tt")
    normal = plant.ring
    harness = await support.start(dut, plant, support.make_replica("tt"))
    cycles = await support.run_to_lock(harness)
    if case.check(cycles is not None, "no lock within 15 us"):
        await harness.run_until(lambda state: False, 64)
        slipped = []
        for index in range(SLIPS):
            if not harness.history[-1].lock:
                break

            # Kick the ring slow until the plant's detector swallows a reference edge
            before = plant.slips
            start = len(harness.history)
            plant.ring = kicked(normal, SLIP_KICK_HZ)
            await harness.run_until(lambda state: plant.slips != before, SLIP_KICK_CYCLES)
            plant.ring = normal
            kick = len(harness.history) - start
            slipped.append(len(harness.history))
            fell = await harness.run_until(lambda state: not state.history[-1].lock, SLIP_GAP - kick)
            case.note(f"slip {index + 1}: {kick} cycles of kick at cycle {start}, plant slips {plant.slips - before:+d}"
                      f", lock {'fell ' + str(len(harness.history) - slipped[-1]) + ' cycles later' if fell else 'held'}")
            case.check(plant.slips - before == 1, f"kick {index + 1} slipped the plant {plant.slips - before} cycles")

        # Lock must fall once the count error reaches 3, which the rise count's ambiguity puts at the third or
        # the fourth slip
        fall = support.changes(harness.history, "lock", harness.lock_cycle)
        fall = [cycle for cycle, old, new in fall if old == 1 and new == 0]
        activity = await support.read(dut, support.ACTIVITY)
        status = await support.read(dut, support.STATUS)
        case.note(f"{len(slipped)} slips, lock fell at cycle {fall[0] if fall else None}, status {status:#04x}, "
                  f"activity {activity:#04x}")
        if case.check(fall, f"lock held through {len(slipped)} slips"):
            record("slips_to_loss", len(slipped))
            case.check(len(slipped) < SLIPS or fall[0] - slipped[-1] <= WINDOW + COUNT_PIPELINE,
                       f"lock fell {fall[0] - slipped[-1]} cycles after slip {len(slipped)}, not within a window")
        case.check(not activity & GLITCH, f"a slip was taken for a runt (activity {activity:#04x})")
        case.check(status & support.LOST, f"sticky loss of lock not set (status {status:#04x})")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def frequency_error_sum(dut):
    """A ring held 1 % off 2.0 GHz, under 2 counts in a window, must lose lock by the sum since lock within
    3 / 0.01 cycles and a window"""
    case = support.Case(dut, "frequency_error_sum")
    bound = math.ceil(3 / FREQUENCY_SHARE) + WINDOW + COUNT_PIPELINE
    case.note(f"{100 * FREQUENCY_SHARE:.1f} % is {WINDOW * FREQUENCY_SHARE:.2f} counts a window, so the sum must "
              f"catch it within {bound} cycles")
    for share in (-FREQUENCY_SHARE, FREQUENCY_SHARE):
        plant = support.make_plant("tt")
        harness = await support.start(dut, plant, support.make_replica("tt"))
        cycles = await support.run_to_lock(harness)
        if case.check(cycles is not None, f"{100 * share:+.1f} %: no lock within 15 us"):
            await harness.run_until(lambda state: False, 64)
            moved = len(harness.history)
            move_ring(plant, share)
            fell = await harness.run_until(lambda state: not state.history[-1].lock, bound + 64)
            lost = len(harness.history) - moved
            counts = support.window_counts(harness.history, moved, WINDOW)
            case.note(f"ring {100 * share:+.1f} %: lock fell {lost if fell else 'never'} cycles after the move, "
                      f"windows of {min(counts)} to {max(counts)} fb edges")
            if case.check(fell, f"ring {100 * share:+.1f} %: lock held {bound + 64} cycles"):
                record("frequency_loss_cycles", lost)
                case.check(lost <= bound, f"ring {100 * share:+.1f} %: lock fell {lost} cycles after the move, over "
                                          f"{bound}")
            activity = await support.read(dut, support.ACTIVITY)
            case.check(not activity & GLITCH, f"ring {100 * share:+.1f} %: glitch bit set (activity {activity:#04x})")
        case.harness(harness)
        await support.finish(harness)
    case.finish()


@cocotb.test()
async def divider_half_rate(dut):
    """fb at half its rate while locked, a divider dropping every second edge, must be flagged at every corner:
    lock stays low, or a status bit other than the sticky loss of lock says so"""
    case = support.Case(dut, "divider_half_rate")
    for corner in support.CORNERS:
        plant = support.make_plant(corner)
        harness = await support.start(dut, plant, support.make_replica(corner))
        dut.reg_addr.value = support.STATUS
        cycles = await support.run_to_lock(harness)
        if not case.check(cycles is not None, f"{corner}: no lock within 15 us"):
            case.harness(harness)
            await support.finish(harness)
            continue
        await harness.run_until(lambda state: False, 64)
        locked_band, locked_hz = harness.history[-1].band, plant.ring_hz

        # Drop every second divider edge from this cycle on
        fault = len(harness.history)
        plant.divider_limit_hz = 1.0
        plant.divider_kept_share = 0.5
        await harness.run_until(lambda state: False, DIVIDER_CYCLES)
        history = harness.history[fault:]
        rises = [cycle for cycle, old, new in support.changes(harness.history, "lock", fault) if old == 0 and new == 1]
        statuses = [value for value in harness.read_data[fault:] if value is not None]
        failed = any(value & support.SEARCH_FAILED for value in statuses)
        end = history[-1]
        status = statuses[-1] if statuses else None
        if rises:
            at = harness.history[rises[0]]
            outcome = (f"lock again {rises[0] - fault} cycles after the fault on band {at.band}, ring "
                       f"{at.ring_hz / 1e9:.3f} GHz")
        else:
            outcome = "lock stayed low"
        case.note(f"{corner}: locked on band {locked_band} at {locked_hz / 1e9:.3f} GHz; {outcome}; at the end band "
                  f"{end.band}, ring {end.ring_hz / 1e9:.3f} GHz, vctrl {end.vctrl:.3f} V, status {status:#04x}, "
                  f"search failed {'seen' if failed else 'never seen'}, {plant.dropped} edges dropped")
        case.check(not rises, f"{corner}: {outcome}, with only the sticky loss of lock set")
        if rises:
            case.note(f"{corner}: the ring ran {'over' if at.ring_hz > DIVIDER_RATING_HZ else 'within'} the dividers' "
                      f"{DIVIDER_RATING_HZ / 1e9:.1f} GHz rating at that lock")
        case.harness(harness)
        await support.finish(harness)
    case.finish()

"""Start-up and band search cases"""

import cocotb
import numpy as np

import test_support as support
from model.plant import RingTable

SETTLE_SPAN = 64
SETTLE_MV = 1.0
AFTER_LOCK = 512
RULE = f"vctrl is read at the first cycle after lock where it has moved less than {SETTLE_MV:g} mV over {SETTLE_SPAN} cycles"


def check_vctrl(case, harness, lock_index):
    """Read vctrl by the settling rule and hold it to the pump's window."""
    low, high = support.VCTRL_WINDOW
    vctrl = [record.vctrl for record in harness.history]
    try:
        index, value = support.settled_value(vctrl, lock_index, SETTLE_SPAN, SETTLE_MV * 1e-3)
    except ValueError as error:
        case.check(False, f"vctrl never settled after lock: {error}")
        return None
    case.note(f"{RULE}: {value:.3f} V at cycle {index - harness.release_cycle} from release")
    case.check(low <= value <= high, f"vctrl settled at {value:.3f} V, outside {low} to {high} V")
    return value


async def startup_case(dut, corner, name, plant_fields=None, ring=None, extra=None):
    """Reset, lock, and check the band, the trim and the status after lock, then any extra checks."""
    case = support.Case(dut, name)
    plant = support.make_plant(corner, ring=ring, **(plant_fields or {}))
    replica = support.make_replica(corner)
    harness = await support.start(dut, plant, replica)
    release = harness.release_cycle

    cycles = await support.run_to_lock(harness)
    locked = case.check(cycles is not None, f"no lock within {support.LOCK_LIMIT_CYCLES} cycles (15 us)")
    if locked:
        case.note(f"lock {cycles} cycles ({cycles * 4e-3:.2f} us) after reset release")
        await harness.run_until(lambda state: False, AFTER_LOCK)
        history = harness.history
        lock_index = harness.lock_cycle
        case.check(all(record.lock for record in history[lock_index:]), "lock fell after it rose")

        # Band against the nearest at the preset
        band = history[-1].band
        excess = support.band_choice_error(plant.ring, band, plant.vpreset)
        best, _ = support.nearest_band(plant.ring, plant.vpreset)
        case.note(f"band {band}, nearest at the preset {best}, {excess:.2f} counts of 256 farther")
        case.check(excess <= 2, f"band {band} is {excess:.1f} counts of 256 farther from 2.0 GHz than band {best}")
        check_vctrl(case, harness, lock_index)

        # Trim
        straight, exchanged = support.TRIM_TARGETS[corner]
        main_code = history[-1].main_code
        case.check(main_code == exchanged, f"main code {main_code}, replica target with exchange {exchanged}")
        case.check(history[-1].mode == 1, "mode is not resistive after a good trim")
        for strobe in support.strobe_timing(history, release):
            if strobe["since_code"] < support.SETTLE_CYCLES + 1:
                wait = strobe["since_code"]
                left = np.exp(-wait / replica.settle_cycles)
                case.check(False, f"decision at code {strobe['code']} {wait} cycles after the code changed, "
                                  f"with {100 * left:.0f} % of the replica's step left to settle")
                break
        status = await support.read(dut, support.STATUS)
        expected = support.LOCK | support.TRIM_DONE | support.MODE
        case.check(status == expected, f"status {status:#04x}, expected {expected:#04x}")
    if extra:
        extra(case, harness)
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def startup_tt(dut):
    """Lock from reset with the typical band table"""
    await startup_case(dut, "tt", "startup_tt")


@cocotb.test()
async def startup_ss(dut):
    """Lock from reset with the slow band table"""
    await startup_case(dut, "ss", "startup_ss")


@cocotb.test()
async def startup_ff(dut):
    """Lock from reset with the fast band table"""
    await startup_case(dut, "ff", "startup_ff")


@cocotb.test()
async def divider_drops_edges(dut):
    """Dividers that pass a quarter of their edges above a limit between 2.0 GHz and band 16's frequency at the
    preset must send the search to slower bands"""
    def dropped(case, harness):
        first = harness.plant.ring.frequency(16, harness.plant.vpreset)
        case.note(f"band 16 runs at {first / 1e9:.3f} GHz at the preset; {harness.plant.dropped} fb edges dropped")
        case.check(harness.plant.dropped > 0, "no edge was dropped, so the case tested nothing")

    # Put the limit three quarters of the way from 2.0 GHz to band 16 at the preset
    first = support.ring_table("ff").frequency(16, support.vpreset("ff"))
    limit = support.TARGET_HZ + 0.75 * (first - support.TARGET_HZ)
    await startup_case(dut, "ff", "divider_drops_edges", extra=dropped,
                       plant_fields=dict(divider_limit_hz=limit, divider_kept_share=0.25))


@cocotb.test()
async def first_count_after_hold(dut):
    """From vctrl at 0 V, the first count must open 32 cycles after hold and read the preset frequency"""
    case = support.Case(dut, "first_count_after_hold")
    plant = support.make_plant("tt", vctrl_start=0.0)
    harness = await support.start(dut, plant, support.make_replica("tt"))
    release = harness.release_cycle

    # First band change ends the first count
    await harness.run_until(lambda state: state.history[-1].band != 16, 200)
    first_change = harness.history[-1].cycle - release
    count = await support.read(dut, support.LAST_COUNT)
    expected = support.expected_count(plant.ring, 16, plant.vpreset, 128)
    start = harness.history[release + 32]
    case.note(f"first band change {first_change} cycles after release; count {count}, "
              f"{expected:.2f} expected at the preset; vctrl {start.vctrl:.4f} V 32 cycles after release")
    case.check(first_change >= 32 + 128, f"the first count ended {first_change} cycles after release, "
                                         "before 32 cycles of hold and 128 of count")
    case.check(abs(count - expected) <= 2, f"first count {count}, {expected:.2f} at the preset (the search's counts "
                                           "are whole pairs of fb edges)")
    case.check(all(not record.hold and not record.cp_en for record in harness.history[release:release + 3]),
               "hold rose or the pump was enabled before the search left IDLE on the third edge after release")
    case.check(all(record.hold and not record.cp_en for record in harness.history[release + 3:]),
               "hold fell or the pump was enabled during the search")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


def neighbour_ring(corner, chosen_ratio, next_ratio, band=10, step=1.045):
    """A table whose band has chosen_ratio times 2.0 GHz at the preset and the next slower band next_ratio."""
    preset = support.vpreset(corner)
    frequencies = np.empty(32)
    frequencies[band] = chosen_ratio * support.TARGET_HZ
    frequencies[band + 1] = next_ratio * support.TARGET_HZ
    for k in range(band - 1, -1, -1):
        frequencies[k] = frequencies[k + 1] * step
    for k in range(band + 2, 32):
        frequencies[k] = frequencies[k - 1] / step
    return RingTable.from_preset(preset, frequencies, 1.676e9)


@cocotb.test()
async def neighbour_choice(dut):
    """The search must keep the nearer of the chosen band and its neighbour, in both orders"""
    case = support.Case(dut, "neighbour_choice")

    # Band 10 is 4.2 % fast and band 11 0.3 % slow, then band 10 1.7 % fast and band 11 2.7 % slow
    for chosen_ratio, next_ratio, nearer in ((1.042, 0.997, 11), (1.017, 0.973, 10)):
        ring = neighbour_ring("tt", chosen_ratio, next_ratio)
        plant = support.make_plant("tt", ring=ring)
        harness = await support.start(dut, plant, support.make_replica("tt"))
        release = harness.release_cycle
        done = await harness.run_until(lambda state: state.history[-2].hold and not state.history[-1].hold, 1500)
        tried = [band for _, _, band in support.changes(harness.history, "band", release)]
        band = harness.history[-1].band
        case.note(f"band 10 at {chosen_ratio:.3f} and 11 at {next_ratio:.3f} of 2.0 GHz: bands tried {tried}, "
                  f"kept {band}")
        if case.check(done, "the search did not end within 1500 cycles"):
            case.check(band == nearer, f"kept band {band}, band {nearer} is nearer 2.0 GHz")
            case.check({10, 11} <= set(tried[-2:]) | {band}, f"the last counts were not of bands 10 and 11 ({tried})")
            cycles = await support.run_to_lock(harness)
            if case.check(cycles is not None, "no lock after the neighbour choice"):
                await harness.run_until(lambda state: False, AFTER_LOCK)
                check_vctrl(case, harness, harness.lock_cycle)
        case.harness(harness)
        await support.finish(harness)
    case.finish()


@cocotb.test()
async def slow_first_band(dut):
    """A ring that runs below half of 2.0 GHz at band 16 must still find its band and lock"""
    frequencies = support.TARGET_HZ * 1.075 ** (3 - np.arange(32))
    ring = RingTable.from_preset(support.vpreset("ss"), frequencies, 1.43e9)

    def slow(case, harness):
        first = ring.frequency(16, harness.plant.vpreset)
        case.note(f"band 16 runs at {first / 1e9:.3f} GHz at the preset")
        case.check(first < support.TARGET_HZ / 2, "band 16 is not below half the target, so the case tested nothing")

    await startup_case(dut, "ss", "slow_first_band", ring=ring, extra=slow)

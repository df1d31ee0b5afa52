"""Reset and register cases"""

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, Timer

import test_support as support

RESET_VALUES = {support.CONTROL: 0x01, support.BAND: 16, support.TRIM: 16, support.WINDOW_LENGTH: 32,
                support.WINDOW_COUNT: 8, support.DIFFERENCE: 0}
IDLE_OUTPUTS = dict(hold=0, holdb=1, cp_en=0, lock=0, az=1, strobe=0, xchg=0, mode=0, band=16)


def output_values(dut):
    return {name: int(getattr(dut, name).value) for name in IDLE_OUTPUTS}


async def reset_in_middle(dut, name, condition, what):
    """Reset once condition holds, check the outputs at once, then lock and check band and trim."""
    case = support.Case(dut, name)
    plant = support.make_plant("tt")
    replica = support.make_replica("tt")
    harness = await support.start(dut, plant, replica)
    reached = await harness.run_until(condition, 1200)
    case.check(reached, f"the logic never reached {what}")
    at = len(harness.history) - harness.release_cycle

    # Assert reset between clock edges; the outputs must go idle without a clock
    await FallingEdge(dut.clk)
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    await ReadOnly()
    outputs = output_values(dut)
    case.note(f"reset {at} cycles after release, {what}; outputs {outputs}")
    case.check(outputs == IDLE_OUTPUTS, f"outputs during reset {outputs}, expected {IDLE_OUTPUTS}")
    await Timer(100, unit="ps")
    await harness.reset(support.RESET_CYCLES)

    harness.lock_cycle = None
    cycles = await support.run_to_lock(harness)
    if case.check(cycles is not None, "no lock within 15 us of the second release"):
        record = harness.history[-1]
        best, _ = support.nearest_band(plant.ring, plant.vpreset)
        case.note(f"lock {cycles} cycles after the second release, band {record.band}, main code {record.main_code}")
        case.check(record.band == best, f"band {record.band}, nearest {best}")
        case.check(record.main_code == support.TRIM_TARGETS["tt"][1], f"main code {record.main_code}")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def reset_mid_search(dut):
    """Reset during the band search must restart it cleanly"""
    await reset_in_middle(dut, "reset_mid_search", lambda state: state.history[-1].band not in (16, 8),
                          "the third search decision")


@cocotb.test()
async def reset_mid_trim(dut):
    """Reset while the comparator is out of auto-zero must put az high at once and restart the trim"""
    await reset_in_middle(dut, "reset_mid_trim",
                          lambda state: state.history[-1].rep_code >= 5 and not state.history[-1].az,
                          "a trim decision at code 5 or above")


@cocotb.test()
async def register_misuse(dut):
    """Undefined addresses, read-only registers, out-of-range values and writes during a search"""
    case = support.Case(dut, "register_misuse")
    plant = support.make_plant("tt")
    harness = await support.start(dut, plant, support.make_replica("tt"))

    # Reset values and undefined addresses
    values = {address: await support.read(dut, address) for address in range(16)}
    for address, expected in RESET_VALUES.items():
        case.check(values[address] == expected, f"register {address} reads {values[address]:#04x} after reset, "
                                                f"expected {expected:#04x}")
    case.check(values[support.ACTIVITY] == 0, f"activity reads {values[support.ACTIVITY]:#04x} after reset")
    case.check(all(values[address] == 0 for address in range(10, 16)),
               f"undefined addresses read {[values[address] for address in range(10, 16)]}")

    # Writes during the search
    await harness.run_until(lambda state: len(state.history) > state.release_cycle + 150, 200)
    for address in range(9, 16):
        await support.write(dut, address, 0xff)
    for address in (support.TEMPERATURE, support.LAST_COUNT, support.DIFFERENCE):
        await support.write(dut, address, 0xa5)
    await support.write(dut, support.STATUS, 0xef)
    await support.write(dut, support.BAND, 3)
    await support.write(dut, support.WINDOW_LENGTH, 0)
    length = await support.read(dut, support.WINDOW_LENGTH)
    await support.write(dut, support.WINDOW_COUNT, 0)
    count = await support.read(dut, support.WINDOW_COUNT)
    case.note(f"window length 0 reads {length}, window count 0 reads {count}")
    case.check(length == 4, f"window length 0 reads {length}, expected the shortest, 4")
    case.check(count == 1, f"window count 0 reads {count}, expected 1")
    await support.write(dut, support.WINDOW_LENGTH, 32)
    await support.write(dut, support.WINDOW_COUNT, 8)

    after = {address: await support.read(dut, address) for address in range(16)}
    case.check(all(after[address] == 0 for address in range(10, 16)), "an undefined address kept a written value")
    case.check(after[support.ACTIVITY] == 0, "the read-only activity register took a write")
    case.check(after[support.TEMPERATURE] == 5 and after[support.DIFFERENCE] != 0xa5,
               "a read-only register took a write")
    case.check(after[support.CONTROL] == 0x01, f"control {after[support.CONTROL]:#04x} after the writes")
    searching = harness.history[-1].hold == 1
    case.check(searching, "the writes did not land during the search")

    # The search must end as if nothing had been written
    cycles = await support.run_to_lock(harness)
    if case.check(cycles is not None, "no lock within 15 us after the writes"):
        best, _ = support.nearest_band(plant.ring, plant.vpreset)
        band = harness.history[-1].band
        case.note(f"lock {cycles} cycles after release in band {band}")
        case.check(band == best, f"band {band} after the writes, nearest {best}")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


async def wait_cycles(harness, cycles):
    await harness.run_until(lambda state: False, cycles)


@cocotb.test()
async def control_register(dut):
    """Force mirror, band override, restart and enable must act as the control register says"""
    case = support.Case(dut, "control_register")
    plant = support.make_plant("tt")
    harness = await support.start(dut, plant, support.make_replica("tt"))
    if not case.check(await support.run_to_lock(harness) is not None, "no lock within 15 us"):
        await support.finish(harness)
        case.finish()

    # Force mirror
    await support.write(dut, support.CONTROL, 0b00011)
    await wait_cycles(harness, 3)
    forced = harness.history[-1].mode
    await support.write(dut, support.CONTROL, 0b00001)
    await wait_cycles(harness, 3)
    case.note(f"mode {forced} with the mirror forced, {harness.history[-1].mode} after")
    case.check(forced == 0 and harness.history[-1].mode == 1, "force mirror did not move mode to 0 and back")

    # Restart with the band overridden, which leaves the search a bare hold
    await support.write(dut, support.BAND, 9)
    await support.write(dut, support.CONTROL, 0b10101)
    written = len(harness.history)
    await wait_cycles(harness, 3)
    case.check(harness.history[-1].band == 9, f"band {harness.history[-1].band} after the override to 9")
    relocked = await harness.run_until(lambda state: state.history[-1].lock == 1, support.LOCK_LIMIT_CYCLES)
    holds = [record.cycle for record in harness.history[written:] if record.hold]
    case.note(f"override to band 9: hold for {len(holds)} cycles, lock again {len(harness.history) - written} "
              "cycles after the write")
    case.check(relocked and harness.history[-1].band == 9, "no lock in band 9 after the override")
    case.check(0 < len(holds) <= 36, f"hold for {len(holds)} cycles under the band override, expected the "
                                     "32-cycle preset alone")

    # Restart without the override
    await support.write(dut, support.CONTROL, 0b10001)
    await wait_cycles(harness, 3)
    record = harness.history[-1]
    case.check(record.hold == 1 and record.lock == 0, "restart did not drop lock and preset vctrl")
    restarted = len(harness.history)
    relocked = await harness.run_until(lambda state: state.history[-1].lock == 1, support.LOCK_LIMIT_CYCLES)
    best, _ = support.nearest_band(plant.ring, plant.vpreset)
    case.note(f"restart: lock again {len(harness.history) - restarted} cycles later in band {harness.history[-1].band}")
    case.check(relocked and harness.history[-1].band == best, f"no lock in band {best} within 15 us of the restart")
    control = await support.read(dut, support.CONTROL)
    case.check(control == 0x01, f"control reads {control:#04x} after the restart, the restart bit must read 0")

    # Disable, then enable
    await support.write(dut, support.CONTROL, 0b00000)
    disabled = len(harness.history)
    await wait_cycles(harness, 200)
    idle = harness.history[disabled:]
    case.check(all(not r.hold and not r.cp_en and r.az and not r.strobe and not r.lock for r in idle),
               "with enable low the logic did not stay idle (preset and pump off, az high, no strobe, no lock)")
    await support.write(dut, support.CONTROL, 0b00001)
    enabled = len(harness.history)
    relocked = await harness.run_until(lambda state: state.history[-1].lock == 1, support.LOCK_LIMIT_CYCLES)
    case.note(f"enable: lock again {len(harness.history) - enabled} cycles later")
    case.check(relocked, "no lock within 15 us of enable")
    case.harness(harness)
    await support.finish(harness)
    case.finish()

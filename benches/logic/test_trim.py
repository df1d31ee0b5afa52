"""Trim and retrim cases"""

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

import test_support as support

STEP_CYCLES = 250
RETRIM_PERIOD = 16384


def retrim_passes(harness, start):
    return support.trim_passes(harness.history, start)


def flips_after(replica, cycle):
    return sum(1 for at, _, _, comp in replica.decisions if at > cycle and comp)


async def lock_or_fail(case, harness):
    cycles = await support.run_to_lock(harness)
    return case.check(cycles is not None, "no lock within 15 us")


async def set_temperature(dut, code, cycles=None):
    """Drive a new temperature code, and for a glitch put the old one back after some cycles."""
    await FallingEdge(dut.clk)
    old = dut.temp_code.value.to_unsigned()
    dut.temp_code.value = code
    if cycles is not None:
        for _ in range(cycles):
            await RisingEdge(dut.clk)
        dut.temp_code.value = old


@cocotb.test()
async def xchg_and_difference(dut):
    """xchg must be high at every strobe of the first start-up pass, and retrims must add the stored difference"""
    case = support.Case(dut, "xchg_and_difference")
    replica = support.make_replica("tt", target_straight=15, target_exchanged=17)
    harness = await support.start(dut, support.make_plant("tt"), replica)
    if await lock_or_fail(case, harness):
        lock = harness.lock_cycle
        passes = retrim_passes(harness, harness.release_cycle)
        case.note("start-up passes: " + ", ".join(f"xchg {set(p['xchg'])} to code {p['codes'][-1]}" for p in passes))
        if case.check(len(passes) == 2, f"{len(passes)} start-up passes, expected two"):
            exchanged, straight = passes
            case.check(all(exchanged["xchg"]) and exchanged["codes"][-1] == 17,
                       "the first start-up pass was not made with xchg high at every strobe up to code 17")
            case.check(not any(straight["xchg"]) and straight["codes"][-1] == 15,
                       "the second start-up pass was not made with xchg low up to code 15")
            moved = [cycle for cycle, _, new in support.changes(harness.history, "main_code") if new == 17]
            # comp is read three cycles after the strobe, and the code leaves on the falling edge after that
            case.check(moved and moved[0] - exchanged["last_cycle"] <= 5,
                       "the first start-up code did not reach the main string at once")
        difference = await support.read(dut, support.DIFFERENCE)
        case.check(difference == 2, f"stored difference {difference}, expected 2")

        # Two agreeing retrims two codes higher must move the main code to 19, a step each microsecond
        replica.set_drift(2)
        await set_temperature(dut, 6)
        done = await harness.run_until(lambda state: state.history[-1].main_code == 19, 2000)
        await harness.run_until(lambda state: False, STEP_CYCLES + 10)
        retrims = retrim_passes(harness, lock)
        steps = support.changes(harness.history, "main_code", lock)
        case.note("retrims: " + ", ".join(f"xchg {set(p['xchg'])} to code {p['codes'][-1]}" for p in retrims)
                  + f"; main code steps {steps}")
        case.check(done, "the main code did not reach 19 within 2000 cycles")
        case.check(len(retrims) == 2 and not any(any(p["xchg"]) for p in retrims)
                   and all(p["codes"][-1] == 17 for p in retrims),
                   "the retrims were not two passes without exchange to code 17")
        case.check([new for _, _, new in steps] == [18, 19], f"main code steps {steps}, expected 18 then 19")
        if len(steps) == 2 and retrims:
            case.check(steps[0][0] - retrims[-1]["last_cycle"] >= STEP_CYCLES - 2,
                       "the first step came less than a microsecond after the retrims agreed")
            case.check(abs(steps[1][0] - steps[0][0] - STEP_CYCLES) <= 1,
                       f"steps {steps[1][0] - steps[0][0]} cycles apart, expected {STEP_CYCLES}")
        error = replica.tail_error_pct(harness.history[-1].main_code)
        case.note(f"tail error of the final main code {error:+.2f} %")
        case.check(abs(error) < 5, f"tail error {error:+.2f} % after the retrims")
        case.check(all(record.lock for record in harness.history[lock:]), "lock fell during a retrim")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def temperature_change(dut):
    """A temperature code held for four cycles must start a retrim, a glitch of three must not"""
    case = support.Case(dut, "temperature_change")
    replica = support.make_replica("tt")
    harness = await support.start(dut, support.make_plant("tt"), replica)
    if await lock_or_fail(case, harness):
        lock = harness.lock_cycle
        main = harness.history[-1].main_code

        # Glitch of three cycles
        await set_temperature(dut, 9, cycles=3)
        await harness.run_until(lambda state: False, 100)
        temperature = await support.read(dut, support.TEMPERATURE)
        case.check(not retrim_passes(harness, lock), "a three-cycle glitch of the temperature code started a retrim")
        case.check(temperature == 5, f"temperature register {temperature} after a glitch, expected 5")

        # Held change with the replica one code up
        replica.set_drift(1)
        changed = len(harness.history)
        await set_temperature(dut, 6)
        started = await harness.run_until(lambda state: state.history[-1].rep_code == 0, 12)
        delay = len(harness.history) - changed
        case.note(f"retrim started {delay} cycles after the temperature code changed")
        case.check(started, "no retrim within 12 cycles of a held temperature change")
        done = await harness.run_until(lambda state: state.history[-1].main_code == main + 1, 1500)
        temperature = await support.read(dut, support.TEMPERATURE)
        case.check(temperature == 6, f"temperature register {temperature}, expected 6")
        case.check(done, f"the main code did not follow the replica from {main} to {main + 1}")
        case.check(all(record.lock for record in harness.history[lock:]), "lock fell during a retrim")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def periodic_retrim_drift(dut):
    """A drift of 0.75 code within one temperature code must be taken up by two periodic retrims"""
    case = support.Case(dut, "periodic_retrim_drift")
    replica = support.make_replica("tt")
    harness = await support.start(dut, support.make_plant("tt"), replica)
    if await lock_or_fail(case, harness):
        lock = harness.lock_cycle
        main = harness.history[-1].main_code
        replica.set_drift(0.75)
        done = await harness.run_until(lambda state: state.history[-1].main_code != main,
                                       2 * RETRIM_PERIOD + 2000)
        retrims = retrim_passes(harness, lock)
        starts = [p["first_cycle"] - lock for p in retrims]
        case.note(f"retrims at {starts} cycles after lock to codes {[p['codes'][-1] for p in retrims]}; "
                  f"main code {main} to {harness.history[-1].main_code}")
        case.check(done and harness.history[-1].main_code == main + 1,
                   f"the main code did not move from {main} to {main + 1} within two periods")
        case.check(len(retrims) == 2 and RETRIM_PERIOD <= starts[0] <= RETRIM_PERIOD + 40,
                   f"retrims at {starts}, expected two, the first {RETRIM_PERIOD} cycles after lock")
        case.check(all(record.lock for record in harness.history[lock:]), "lock fell during a periodic retrim")
    case.harness(harness)
    await support.finish(harness)
    case.finish()


@cocotb.test()
async def retrims_disagree(dut):
    """Two retrims that disagree must leave the main code alone"""
    case = support.Case(dut, "retrims_disagree")
    replica = support.make_replica("tt")
    harness = await support.start(dut, support.make_plant("tt"), replica)
    if await lock_or_fail(case, harness):
        lock = harness.lock_cycle
        main = harness.history[-1].main_code

        # One code up for the first retrim of the pair, back for the second
        replica.set_drift(1)
        await set_temperature(dut, 6)
        await harness.run_until(lambda state: flips_after(replica, lock) >= 1, 1000)
        replica.set_drift(0)
        await harness.run_until(lambda state: flips_after(replica, lock) >= 2, 1000)
        await harness.run_until(lambda state: False, 3 * STEP_CYCLES)
        retrims = retrim_passes(harness, lock)
        codes = [p["codes"][-1] for p in retrims]
        case.note(f"retrims to codes {codes}; main code {main} to {harness.history[-1].main_code}")
        case.check(len(codes) == 2 and codes[0] != codes[1], f"retrim codes {codes}, expected two that differ")
        case.check(all(record.main_code == main for record in harness.history[lock:]),
                   "the main code moved after two retrims that disagree")
    case.harness(harness)
    await support.finish(harness)
    case.finish()

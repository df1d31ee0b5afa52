"""Supply step and ring feed checks of the loop bench"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import loopdeck  # noqa: E402

PERIOD = 4e-9
VDD = 0.7
T_STEP = 22e-9


# Step direction

@pytest.mark.parametrize("vdd, change", [(0.70, -0.035), (0.735, -0.035), (0.665, 0.035), (0.69, 0.035),
                                         (0.7000000001, -0.035)])
def test_step_change_keeps_the_supply_in_its_range(vdd, change):
    assert loop.step_change(vdd) == pytest.approx(change)
    assert 0.665 - 1e-9 <= vdd + loop.step_change(vdd) <= 0.735 + 1e-9


@pytest.mark.parametrize("vdd", [0.80, 0.62, math.nan])
def test_step_change_outside_the_range_fails(vdd):
    with pytest.raises(ValueError):
        loop.step_change(vdd)


# Step figures on drawn records

def clock_wave(time, rising):
    wave = np.zeros_like(time)
    for edge in rising:
        wave += VDD * (np.clip((time - edge) / 10e-12 + 0.5, 0, 1)
                       - np.clip((time - edge - PERIOD / 2) / 10e-12 + 0.5, 0, 1))
    return wave


def step_record(bump=20e-12, mean=3e-12, decay=10.0, vctrl=(0.40, 0.50), drop=None, lock_dip=None, cycles=None):
    """Five cycles before the step at T_STEP and STEP_CYCLES after it, fb - ref = mean + bump exp(-k / decay)
    after it. vctrl sweeps its range after the step, and lock_dip (s) drops lock for 2 ns."""
    cycles = loop.STEP_CYCLES if cycles is None else cycles
    first = T_STEP - 4.5 * PERIOD
    ref_edges = first + PERIOD * np.arange(5 + cycles)
    after = np.arange(ref_edges.size) - 5
    offsets = mean + np.where(after >= 0, bump * np.exp(-np.clip(after, 0, None) / decay), 0.0)
    fb_edges = ref_edges + offsets
    if drop is not None:
        fb_edges = np.delete(fb_edges, 5 + drop)
    end = ref_edges[-1] + PERIOD / 4
    time = np.arange(0, end + 4e-12, 2e-12)
    low, high = vctrl
    sweep = np.where(time < T_STEP, 0.45, low + (high - low) * 0.5 * (1 - np.cos(2 * np.pi * (time - T_STEP) / 40e-9)))
    lock = np.where(time < 1e-9, 0.0, VDD)
    if lock_dip is not None:
        lock[(time > lock_dip) & (time < lock_dip + 2e-9)] = 0.0
    run = {"time": time, "ref": clock_wave(time, ref_edges), "fb": clock_wave(time, fb_edges), "vctrl": sweep,
           "lock": lock}
    return run, ref_edges, end


def test_step_figures_read_the_peak_and_the_recovery():
    run, edges, end = step_record()
    found = loop.step_figures(run, VDD, T_STEP, end, 3e-12, lock=run["lock"])
    assert found["step_peak_ps"] == pytest.approx(20.0, abs=0.05)
    # 20 exp(-k / 10) ps falls within 5 ps from k = 14
    assert found["step_recovery_ns"] == pytest.approx((edges[5 + 14] - T_STEP) * 1e9, abs=1e-3)
    assert found["step_cycles"] == loop.STEP_CYCLES and found["step_slips"] == 0 and found["step_lock_held"] == 1
    assert found["step_vctrl_margin_mv"] == pytest.approx(30.0, abs=0.01)


def test_step_figures_keep_the_sign_of_an_early_fb():
    run, _, end = step_record(bump=-40e-12, mean=-2e-12)
    found = loop.step_figures(run, VDD, T_STEP, end, -2e-12, lock=run["lock"])
    assert found["step_peak_ps"] == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("vctrl, margin", [((0.36, 0.50), 20.0), ((0.37, 0.52), 10.0), ((0.33, 0.45), -10.0)])
def test_step_figures_take_the_nearer_edge_of_the_window(vctrl, margin):
    run, _, end = step_record(vctrl=vctrl)
    assert loop.step_figures(run, VDD, T_STEP, end, 3e-12)["step_vctrl_margin_mv"] == pytest.approx(margin, abs=0.01)


def test_step_figures_count_a_slip_and_a_dropped_lock():
    run, _, end = step_record(drop=30, lock_dip=T_STEP + 100e-9)
    found = loop.step_figures(run, VDD, T_STEP, end, 3e-12, lock=run["lock"])
    assert found["step_slips"] >= 1 and found["step_lock_held"] == 0
    assert loop.step_figures(run, VDD, T_STEP, end, 3e-12)["step_lock_held"] == 0


def test_step_figures_without_recovery_say_so():
    run, _, end = step_record(decay=1e6)
    assert math.isinf(loop.step_figures(run, VDD, T_STEP, end, 3e-12)["step_recovery_ns"])


def test_step_figures_short_or_garbled_record_fails():
    run, _, end = step_record(cycles=loop.STEP_CYCLES - 10)
    with pytest.raises(loop.sim.SimulationError):
        loop.step_figures(run, VDD, T_STEP, end, 3e-12)
    run, _, end = step_record()
    with pytest.raises(loop.sim.SimulationError):
        loop.step_figures(run, VDD, T_STEP, end, math.nan)
    run["lock"] = run["lock"][:-5]
    with pytest.raises(ValueError):
        loop.step_figures(run, VDD, T_STEP, end, 3e-12, lock=run["lock"])


# The step part's CPU

def test_passed_mark_reads_the_last_progress_line():
    assert loop.passed_mark("Reference value :  9.37e-07\r Reference value :  9.39e-07\r", 938e-9)
    assert not loop.passed_mark("Reference value :  9.37e-07\r Reference value :  9.379e-07\r", 938e-9)
    assert not loop.passed_mark("No. of Data Rows : 9", 1e-9)
    assert not loop.passed_mark("Reference value :  9.37e-07\r Reference value :  1.00e-0", 938e-9)
    assert loop.passed_mark("Reference value :  9.37e-07\r Reference value :  1.00e-06\r", 938e-9)


RC_DECK = """* marked run check
V1 a 0 SIN(0 1 1g)
R1 a b 1k
C1 b 0 1p
.tran 0.2p 40n 0 0.2p
.control
run
.endc
.end
"""


def test_run_marked_splits_the_cpu_at_the_mark(tmp_path):
    text, before, total = loop.run_marked(RC_DECK, tmp_path, "rc", 20e-9)
    assert 0 <= before <= total and total > 0
    assert (tmp_path / "rc.log").read_text() == text and "\r" not in text


def test_run_marked_fails_a_mark_past_the_end_or_a_broken_deck(tmp_path):
    with pytest.raises(loop.sim.SimulationError):
        loop.run_marked(RC_DECK, tmp_path, "rc", 50e-9)
    with pytest.raises(loop.sim.SimulationError):
        loop.run_marked(RC_DECK.replace("R1 a b 1k", "X1 a b nothing"), tmp_path, "broken", 20e-9)


# The supplies in the deck

def test_supply_sources_step_both_supplies_together():
    text = loopdeck.supply_sources(VDD, (500e-9, -0.035))
    supply, analog = text.splitlines()
    assert supply.startswith("Vsupply vdd 0 PWL(0 0 1.000e-09 0.7 ")
    assert analog.startswith("Vanalog vdda 0 PWL(0 0.7 ")
    for line in (supply, analog):
        assert line.endswith(" 5.000000000e-07 0.7 5.010000000e-07 0.665)")
    assert loopdeck.supply_sources(VDD).splitlines()[1] == "Vanalog vdda 0 PWL(0 0.7)"


@pytest.mark.parametrize("step", [(0.5e-9, -0.035), (500e-9, 0.0), (500e-9, -0.8)])
def test_supply_sources_bad_step_fails(step):
    with pytest.raises(ValueError):
        loopdeck.supply_sources(VDD, step)


def core_ports():
    text = (loop.sim.ROOT / "circuits" / "instra_core.sp").read_text().replace("\n+", " ")
    return next(line for line in text.splitlines() if line.startswith(".subckt instra_core")).split()[2:]


@pytest.mark.parametrize("logic", [None, "* no logic lines"])
def test_deck_core_takes_vdda_on_its_own_source(logic):
    text = loopdeck.deck(title="check", vdd=VDD, band=[0] * 5, trim_code=13, ref_delay=1e-9, t_release=30e-9,
                         t_switch=60e-9, t_stop=80e-9, t_max=5e-12, vpreset=0.42, save="check.dat", logic=logic,
                         supply_step=(50e-9, -0.035))
    nodes = next(line for line in text.splitlines() if line.startswith("xcore ")).split()[1:-1]
    ports = core_ports()
    assert len(nodes) == len(ports)
    assert nodes[ports.index("vdda")] == "vdda" and nodes[ports.index("vdd")] == "vdd"
    assert "i(vsupply)" in text and "i(vanalog)" in text
    assert "\nVanalog vdda 0 PWL(0 0.7 5.000000000e-08 0.7 5.100000000e-08 0.665)\n" in text


def test_settling_core_feeds_the_pump_and_the_ring_from_vdda():
    ring = {"f0": 2e9, "k1": 1e9}
    text = loopdeck.settling_core(ring)
    assert text.splitlines()[0].split()[-3:] == ["vdda", "vdd", "vss"]
    assert "xring vctrl fb vdda vdd vss ring_divided" in text
    assert any(line.startswith("xcp ") and " vdda vss cp" in line for line in text.splitlines())


# The feed's start

def feed_log(values, current=0.91e-3, vbn=0.35):
    lines = [f"v(xfeed.{node}) = {value:.6e}" for node, value in values.items()]
    return "\n".join(lines + ([f"v(vbn) = {vbn:.6e}"] if vbn is not None else []) + [f"i(vring) = {current:.6e}"])


FOUND = {"vring": 0.46, "feed_vbn": 0.35, "ring_current": 0.7e-3}


def test_feed_start_puts_vring_and_the_feed_nodes_in_the_core(monkeypatch, tmp_path):
    values = {"mirror": 0.43, "source_gate": 0.4301, "copy_source": 0.102}
    decks = []
    monkeypatch.setattr(loop.sim, "run", lambda deck, folder, name: decks.append(deck) or feed_log(values))
    start = loop.feed_start(FOUND, tmp_path)
    assert start == {"xcore.vring": 0.46, "xcore.xfeed.mirror": 0.43, "xcore.xfeed.source_gate": 0.4301,
                     "xcore.xfeed.copy_source": 0.102, "xcore.vbn": 0.35}
    assert "Vring vring 0 0.460000" in decks[0] and "\nop\n" in decks[0]
    # vbn is held at the settled point's DC equivalent, not made by the diode
    assert "Vvbn vbn 0 0.350000" in decks[0] and "iref50" not in decks[0]


def test_feed_start_needs_the_settled_vbn(tmp_path):
    with pytest.raises(ValueError):
        loop.feed_start({"vring": 0.46, "ring_current": 0.7e-3}, tmp_path)


@pytest.mark.parametrize("change", ["missing", "outside", "current", "vbn"])
def test_feed_start_garbled_fails(monkeypatch, tmp_path, change):
    values = {"mirror": 0.43, "source_gate": 0.43, "copy_source": 0.1}
    current, vbn = 0.91e-3, 0.35
    if change == "missing":
        del values["source_gate"]
    elif change == "outside":
        values["mirror"] = 0.9
    elif change == "current":
        current = -1e-6
    else:
        vbn = None
    monkeypatch.setattr(loop.sim, "run", lambda deck, folder, name: feed_log(values, current, vbn))
    with pytest.raises(loop.sim.SimulationError):
        loop.feed_start(FOUND, tmp_path)


def test_transistor_start_needs_the_feed():
    nodes = {f"{prefix}_{node}": 0.3 for prefix in loop.BIAS_LOOPS for node in loop.BIAS_NODES}
    found = {"bias_nodes": nodes, "vtail": 0.34}
    with pytest.raises(ValueError):
        loop.transistor_start(found)
    start = loop.transistor_start(dict(found, feed_start={"xcore.vring": 0.46, "xcore.vbn": 0.35}))
    assert start["start_nodes"]["xcore.vring"] == 0.46 and start["start_nodes"]["xcore.vtail"] == 0.34
    assert start["held"] == ({"xcore.vbn": 0.35}, loop.VBN_RELEASE)


def test_held_lines_hold_a_node_until_the_release(tmp_path):
    deck = "\n".join(["* hold check", ".subckt inner a", "R1 a mid 1k", "C1 mid 0 1p", "R2 mid 0 1k", ".ends",
                      "V1 in 0 1", "x1 in inner", *loopdeck.held_lines({"x1.mid": 0.2}, 5e-9), ".tran 10p 20n",
                      ".control", "run", "meas tran held find v(x1.mid) at=4n",
                      "meas tran free find v(x1.mid) at=19n", ".endc", ".end"])
    found = loop.sim.measures(loop.sim.run(deck, tmp_path, "held"), ["held", "free"])
    assert found["held"] == pytest.approx(0.2, abs=1e-3) and found["free"] == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(ValueError):
        loopdeck.held_lines({}, 5e-9)


def test_span_power_sums_both_supplies():
    time = np.linspace(0, 40e-9, 4001)
    run = {"time": time, "vctrl": 0.45 + 1e-4 * np.sin(2 * np.pi * time / PERIOD),
           "supply": np.full_like(time, -5e-3), "analog": np.full_like(time, -1e-3)}
    assert loop.span_figures(run, VDD, 2e9, 0.0, 40e-9)["power_mw"] == pytest.approx(4.2, rel=1e-9)
    run["analog"] = np.full_like(time, -2e-3)
    assert loop.span_figures(run, VDD, 2e9, 0.0, 40e-9)["power_mw"] == pytest.approx(4.9, rel=1e-9)

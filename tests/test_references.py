"""Bias reference bench tests"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import references  # noqa: E402
from model import sim  # noqa: E402

NETLIST = sim.ROOT / "circuits" / "driver_bias.sp"


def subcircuit_lines(text, name):
    """The element lines of one subcircuit, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    assert found, f"no subcircuit {name}"
    return found.group(0).split("\n")


def two_pole_gain(frequency, low_gain, first_hz, second_hz):
    s = 1j * np.asarray(frequency)
    return low_gain / ((1 + s / first_hz) * (1 + s / second_hz))


def test_open_copy_breaks_each_loop_at_its_amplifier():
    text = NETLIST.read_text()
    original = subcircuit_lines(text, "driver_bias")
    copy = references.open_copy(text).split("\n")
    print(f"driver_bias has {len(original)} lines, its broken copy {len(copy)}")

    # ports
    assert copy[0].split()[:2] == [".subckt", "driver_bias_open"]
    assert copy[0].split()[2:] == original[0].split()[2:] + ["main_inject", "rep_inject"]
    assert copy[-1] == ".ends driver_bias_open"

    # the break and the injection
    for loop in references.LOOPS:
        amplifier = [line.split() for line in copy if line.split()[:1] == [f"N{loop}_amp"]]
        assert len(amplifier) == 1 and amplifier[0][2] == f"{loop}_break"
        assert f"L{loop}_break {loop}_drain {loop}_break 1e+09" in copy
        assert f"C{loop}_inject {loop}_break {loop}_inject 1" in copy

    # nothing else moves
    changed = set(copy[1:-1]) - set(original[1:-1])
    assert len(copy) == len(original) + 4
    assert {line.split()[0] for line in changed} == {"Nmain_amp", "Nrep_amp", "Lmain_break", "Lrep_break",
                                                     "Cmain_inject", "Crep_inject"}


def test_open_copy_refuses_a_moved_gate():
    text = re.sub(r"(?m)^(Nmain_amp \S+) main_drain", r"\1 main_sense", NETLIST.read_text())
    with pytest.raises(sim.SimulationError, match="gate of Nmain_amp"):
        references.open_copy(text)


def test_open_copy_refuses_a_missing_cell():
    with pytest.raises(sim.SimulationError, match="no subcircuit driver_bias"):
        references.open_copy(".subckt cml_driver a b\n.ends\n")


def test_settle_time_takes_the_first_sample_that_stays():
    time = np.arange(10.0)
    values = np.array([0.0, 0.5, 0.95, 1.02, 0.995, 1.004, 1.0, 1.0, 1.0, 1.0])
    found = references.settle_time(time, values, 1.0, 0.01)
    print(f"settled from sample {found}")
    assert found == 4.0
    assert references.settle_time(time, np.ones(10), 1.0, 0.01) == 0.0


def test_settle_time_is_none_while_outside_at_the_end():
    values = np.array([1.0, 1.0, 1.0, 1.05])
    assert references.settle_time(np.arange(4.0), values, 1.0, 0.01) is None


def write_nodes(path, rows):
    """A wrdata file of all vectors, as the ramp writes it, with one branch current among the nodes."""
    lines = [" time xbias.main_top vsupply#branch vbn"]
    lines += ["  ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_last_sample_takes_every_node_at_the_end(tmp_path):
    path = tmp_path / "nodes.txt"
    write_nodes(path, [(0.0, 0.0, -1e-3, 0.0), (5e-7, 0.2, -2e-3, 0.3), (1e-6, 0.406, -3e-3, 0.35)])
    found = references.last_sample(path, 1e-6)
    print(f"last sample {found}")
    assert found == {"xbias.main_top": 0.406, "vbn": 0.35}


def test_last_sample_refuses_a_short_missing_or_garbled_run(tmp_path):
    path = tmp_path / "nodes.txt"
    write_nodes(path, [(0.0, 0.0, 0.0, 0.0), (5e-7, 0.2, -2e-3, 0.3)])
    with pytest.raises(sim.SimulationError, match="before"):
        references.last_sample(path, 1e-6)
    with pytest.raises(sim.SimulationError, match="no data"):
        references.last_sample(tmp_path / "absent.txt", 1e-6)
    path.write_text(" time xbias.main_top vbn\n 1e-6 0.4 nan\n")
    with pytest.raises(sim.SimulationError, match="not a number"):
        references.last_sample(path, 1e-6)
    path.write_text(" time xbias.main_top vbn\n 1e-6 0.4\n")
    with pytest.raises(sim.SimulationError, match="2 values for 3 columns"):
        references.last_sample(path, 1e-6)
    path.write_text(" time xbias.main_top vbn\n 1e-6 0.4 volts\n")
    with pytest.raises(sim.SimulationError, match="not numbers"):
        references.last_sample(path, 1e-6)


def test_nodeset_lines_set_each_node():
    text = references.nodeset_lines({"xbias.main_top": 0.406, "vbn": 0.35})
    print(text)
    assert text.split("\n") == [".nodeset v(xbias.main_top)=0.406", ".nodeset v(vbn)=0.35"]


def test_loop_figures_match_a_two_pole_loop():
    frequency = np.logspace(2, 10, 161)
    low_gain, first, second = 1000.0, 20e3, 30e6
    figures = references.loop_figures(frequency, two_pole_gain(frequency, low_gain, first, second))

    # solve the unity frequency on a fine grid
    fine = np.logspace(6, 9, 300001)
    unity = fine[np.argmin(np.abs(np.abs(two_pole_gain(fine, low_gain, first, second)) - 1))]
    margin = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))
    print(f"two-pole loop: unity {unity / 1e6:.3f} MHz, margin {margin:.2f} degrees; "
          f"read {figures['unity_hz'] / 1e6:.3f} MHz and {figures['margin_deg']:.2f} degrees")
    assert figures["dc_db"] == pytest.approx(60, abs=0.01)
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.02)
    assert figures["margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["gain_margin_db"] is None


def test_loop_figures_read_the_gain_margin_of_a_three_pole_loop():
    frequency = np.logspace(2, 10, 161)
    pole = 10e6
    gain = 100.0 / (1 + 1j * frequency / pole) ** 3

    # three equal poles reach -180 degrees at sqrt(3) times the pole, where the gain is 1/8 of its low value
    figures = references.loop_figures(frequency, gain)
    print(f"three-pole loop: gain margin {figures['gain_margin_db']:.2f} dB, margin {figures['margin_deg']:.1f}")
    assert figures["gain_margin_db"] == pytest.approx(20 * np.log10(8 / 100), abs=0.3)
    assert figures["margin_deg"] < 0


def test_least_gain_margin_skips_loops_without_one():
    loops = [{"loop": "main", "code": 0, "gain_margin_db": 15.7}, {"loop": "rep", "code": 16, "gain_margin_db": None},
             {"loop": "rep", "code": 20, "gain_margin_db": 12.4}]
    least = references.least_gain_margin(loops)
    print(f"least gain margin {least}")
    assert least["code"] == 20 and least["gain_margin_db"] == 12.4
    assert references.least_gain_margin([loops[1]]) is None


def test_loop_figures_refuse_a_loop_without_gain_or_with_positive_feedback():
    frequency = np.logspace(2, 10, 161)
    with pytest.raises(ValueError, match="under 1"):
        references.loop_figures(frequency, two_pole_gain(frequency, 0.01, 20e3, 30e6))
    with pytest.raises(ValueError, match="positively"):
        references.loop_figures(frequency, -two_pole_gain(frequency, 1000.0, 20e3, 30e6))


def test_bias_diode_takes_the_three_parts_from_driver_bias():
    lines = references.bias_diode(NETLIST.read_text()).split("\n")
    print("\n".join(lines))
    assert [line.split()[0] for line in lines] == ["Rref", "Ndiode", "Rdiode"]
    assert lines[0].split()[1:3] == ["iref50", "vbn"]


def test_bias_diode_refuses_a_missing_part_or_cell():
    text = re.sub(r"(?m)^Rdiode .*\n", "", NETLIST.read_text())
    with pytest.raises(sim.SimulationError, match="2 of its diode's parts"):
        references.bias_diode(text)
    with pytest.raises(sim.SimulationError, match="no subcircuit driver_bias"):
        references.bias_diode(".subckt ring_feed vbn vring vdda vss\n.ends\n")


def test_load_capacitance_from_the_charge_each_way():
    # 3 fF rising and 5 fF falling over 0.4 V
    found = references.load_capacitance(-1.2e-15, 2.0e-15, 0.4)
    print(f"mean load {found * 1e15:.3f} fF")
    assert found == pytest.approx(4e-15, rel=1e-9)
    assert references.load_capacitance(-2.0e-15, 1.2e-15, 0.4) == pytest.approx(4e-15, rel=1e-9)


def test_load_capacitance_refuses_a_wrong_sign_or_no_swing():
    with pytest.raises(ValueError, match="no capacitive load"):
        references.load_capacitance(1.2e-15, 2.0e-15, 0.4)
    with pytest.raises(ValueError, match="swing"):
        references.load_capacitance(-1.2e-15, 1.2e-15, 0.0)


def exponential_tail(final, gap, tau, stop=2e-6, step=1e-10):
    time = np.arange(0, stop + step / 2, step)
    return time, final - gap * np.exp(-time / tau)


def test_settled_tail_extrapolates_a_rising_and_a_falling_tail():
    for gap in (0.05, -0.05):
        time, values = exponential_tail(0.45, gap, 300e-9)
        found = references.settled_tail(time, values, 240e-9)
        print(f"gap {gap:+.2f} V: last {values[-1]:.6f} V, tends to {found:.6f} V")
        assert found == pytest.approx(0.45, abs=2e-6)
        assert abs(values[-1] - 0.45) > 5e-5


def test_settled_tail_takes_a_flat_tail_as_it_stands():
    time = np.linspace(0, 1e-6, 1001)
    assert references.settled_tail(time, np.full(time.size, 0.43), 240e-9) == pytest.approx(0.43)


def test_settled_tail_refuses_a_tail_that_turns_back_or_a_short_run():
    time = np.linspace(0, 1e-6, 1001)
    ringing = 0.45 + 0.01 * np.sin(2 * np.pi * time / 400e-9)
    with pytest.raises(ValueError, match="do not settle"):
        references.settled_tail(time, ringing, 240e-9)
    with pytest.raises(ValueError, match="shorter"):
        references.settled_tail(time[:100], np.full(100, 0.45), 240e-9)


def ring_run(final=0.45, gap=0.3, tau=200e-9, frequency=2e9, stop=2e-6, step=5e-12, oscillating=True):
    """A ring of full swing on a supply that settles exponentially, with the ring's ripple on vring."""
    time = np.arange(0, stop + step / 2, step)
    vring = final - gap * np.exp(-time / tau) + 1e-4 * np.sin(2 * np.pi * 2 * frequency * time)
    phase = np.sin(2 * np.pi * frequency * time) if oscillating else np.zeros(time.size)
    return time, vring, vring * (1 + phase) / 2, vring * (1 - phase) / 2


def test_period_figures_read_each_period_of_a_ring():
    time, vring, outp, outn = ring_run(gap=0.0, stop=20e-9)
    edges, means, swings = references.period_figures(time, vring, outp, outn)
    print(f"{edges.size} edges, means {means.min():.5f} to {means.max():.5f} V, swings {swings.min():.4f} V")
    assert np.diff(edges) == pytest.approx(0.5e-9, rel=1e-6)
    assert means == pytest.approx(0.45, abs=1e-6)
    assert swings == pytest.approx(0.45, rel=1e-3)


def test_supply_start_is_the_entry_into_the_band():
    time, vring, outp, outn = ring_run()

    # the mean enters 1 % of 0.45 V when the exponential gap is 4.5 mV
    expected = 200e-9 * np.log(0.3 / 4.5e-3)
    found = references.supply_start(time, vring, outp, outn, 0.45, 0.01, 0.9, 100e-9)
    print(f"start {found * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns")
    assert found == pytest.approx(expected, abs=0.6e-9)

    # a band twice as wide is entered one tau times ln 2 sooner
    wider = references.supply_start(time, vring, outp, outn, 0.45, 0.02, 0.9, 100e-9)
    assert expected - wider == pytest.approx(200e-9 * np.log(2), abs=1e-9)


def test_supply_start_waits_for_full_swing():
    time, vring, outp, outn = ring_run()
    late = time < 1.2e-6
    outp, outn = np.where(late, (outp + outn) / 2 + 0.4 * (outp - outn) / 2, outp), np.where(
        late, (outp + outn) / 2 - 0.4 * (outp - outn) / 2, outn)
    found = references.supply_start(time, vring, outp, outn, 0.45, 0.01, 0.9, 100e-9)
    print(f"start with the swing held at 40 % to 1200 ns: {found * 1e9:.2f} ns")
    assert 1.2e-6 <= found <= 1.2e-6 + 0.6e-9


def test_supply_start_refuses_a_quiet_ring_a_late_start_or_a_wrong_level():
    time, vring, outp, outn = ring_run(oscillating=False)
    with pytest.raises(ValueError, match="crosses"):
        references.supply_start(time, vring, outp, outn, 0.45, 0.01, 0.9, 100e-9)
    time, vring, outp, outn = ring_run(stop=900e-9)
    with pytest.raises(ValueError, match="less than 100 ns before"):
        references.supply_start(time, vring, outp, outn, 0.45, 0.01, 0.9, 100e-9)
    time, vring, outp, outn = ring_run()
    with pytest.raises(ValueError, match="last period"):
        references.supply_start(time, vring, outp, outn, 0.40, 0.01, 0.9, 100e-9)
    with pytest.raises(ValueError, match="settled vring"):
        references.supply_start(time, vring, outp, outn, float("nan"), 0.01, 0.9, 100e-9)


def test_ring_start_deck_ramps_or_starts_from_the_handover():
    text = NETLIST.read_text()
    ramped = references.ring_start_deck("tt", text, 4e-15, 20e-12, 3e-6, "run")
    assert "Vsupply vdd 0 dc 0.7 pwl(0 0 1.000e-09 0.7)" in ramped
    assert ".ic" not in ramped
    start = {"vdd": 0.7, "vctrl": 0.42, "band4": 0.7, "vring": 0.109, "xfeed.source_gate": 0.45}
    held = references.ring_start_deck("tt", text, 4e-15, 20e-12, 2.4e-6, "run", start)
    print("\n".join(line for line in held.split("\n") if line.startswith((".ic", "Vsupply", "Vcontrol"))))
    assert "Vsupply vdd 0 dc 0.7\n" in held and "pwl" not in held
    assert [line for line in held.split("\n") if line.startswith(".ic")] == [
        ".ic v(vring)=0.109", ".ic v(xfeed.source_gate)=0.45"]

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

"""Trim bench measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import trim  # noqa: E402
import trimlib  # noqa: E402

NETLIST = """* two cells
.subckt first a b vdd vss
Nupper a b vdd vdd pmos_lvt l=20n nfin=4
R1 a b 1k
Cin_p a b {50f*cscale}
Nlower a
+ b vss vss nmos_lvt l=20n nfin=64
.ends first
.subckt second a vss
Cout_p a vss {0.4p*cscale}
Nonly a a vss vss nmos_lvt l=20n nfin=1
.ends second
"""


# netlist reading
def test_devices_known_netlist():
    assert trimlib.devices(NETLIST, "first") == [("nupper", 4), ("nlower", 64)]
    assert trimlib.devices(NETLIST, "second") == [("nonly", 1)]


@pytest.mark.parametrize("text, cell", [
    (NETLIST, "third"),
    (".subckt first a\nNbad a a 0 0 nmos_lvt l=20n\n.ends\n", "first"),
    (".subckt first a\nR1 a 0 1k\n.ends\n", "first"),
])
def test_devices_rejects_bad_netlists(text, cell):
    with pytest.raises(trimlib.TrimError):
        trimlib.devices(text, cell)


def test_capacitance_known_values():
    assert trimlib.capacitance(NETLIST, "Cin_p") == pytest.approx(50e-15)
    assert trimlib.capacitance(NETLIST, "Cout_p") == pytest.approx(0.4e-12)
    with pytest.raises(trimlib.TrimError):
        trimlib.capacitance(NETLIST, "Cmissing")


# mismatch draws
def test_threshold_shifts_scale_with_fins():
    population = [(f"one{k}", 1) for k in range(4000)] + [(f"four{k}", 4) for k in range(4000)]
    shifts = trimlib.threshold_shifts(population, 11)
    one = np.std([shifts[f"one{k}"] for k in range(4000)])
    four = np.std([shifts[f"four{k}"] for k in range(4000)])
    assert one == pytest.approx(15e-3, rel=0.05)
    assert four == pytest.approx(7.5e-3, rel=0.05)


def test_threshold_shifts_repeat_by_seed():
    population = [("a", 2), ("b", 8)]
    assert trimlib.threshold_shifts(population, 5) == trimlib.threshold_shifts(population, 5)
    assert trimlib.threshold_shifts(population, 5) != trimlib.threshold_shifts(population, 6)


# comparator noise
def test_sampled_noise_known_answer():
    # 2 kT / 50 fF at 25 C is (0.406 mV)^2, and 400 fF gives 0.1435 mV; a second sample behind a gain of 6 adds 1/36 of that
    expected = math.sqrt(2 * 1.380649e-23 * 298.15 / 50e-15 * (1 + 1 / 36))
    assert trimlib.sampled_noise_v(25, [(50e-15, 1), (50e-15, 6)]) == pytest.approx(expected)
    assert trimlib.sampled_noise_v(25, [(50e-15, 1)]) == pytest.approx(0.4058e-3, rel=1e-3)
    assert trimlib.sampled_noise_v(25, [(400e-15, 1)]) == pytest.approx(0.1435e-3, rel=1e-3)
    assert trimlib.sampled_noise_v(-40, [(400e-15, 1)]) < trimlib.sampled_noise_v(125, [(400e-15, 1)])


@pytest.mark.parametrize("stages", [[], [(50e-15, 0)], [(0.0, 1)]])
def test_sampled_noise_rejects_bad_stages(stages):
    with pytest.raises(trimlib.TrimError):
        trimlib.sampled_noise_v(25, stages)


# trim decisions
def ramp(flip):
    return [0.006 * (code - flip) + 0.003 for code in range(32)]


def test_first_positive_known_answers():
    assert trimlib.first_positive(ramp(15)) == 15
    assert trimlib.first_positive(ramp(0)) == 0
    assert trimlib.first_positive([-1.0] * 32) is None


@pytest.mark.parametrize("values", [ramp(15)[:31], [-1.0] * 31 + [math.nan], [math.nan] + [1.0] * 31])
def test_first_positive_rejects_bad_sweeps(values):
    with pytest.raises(trimlib.TrimError):
        trimlib.first_positive(values)


def test_trim_result_follows_the_logic():
    assert trimlib.trim_result({code: int(code >= 15) for code in range(32)}) == 15
    assert trimlib.trim_result({code: int(code >= 1) for code in range(32)}) == 1
    assert trimlib.trim_result({code: 1 for code in range(32)}) is None
    assert trimlib.trim_result({code: 0 for code in range(32)}) is None
    # the first 1 wins even where a later code reads 0
    assert trimlib.trim_result({**{code: 0 for code in range(32)}, 9: 1}) == 9


@pytest.mark.parametrize("decisions", [{code: 0 for code in range(10)}, {0: 0, 1: 0.5, 2: 1}, {1: 1}])
def test_trim_result_rejects_missing_or_garbled_levels(decisions):
    with pytest.raises(trimlib.TrimError):
        trimlib.trim_result(decisions)


def test_retrim_target_adds_and_clamps():
    assert trimlib.retrim_target(14, -1) == 13
    assert trimlib.retrim_target(14, 2) == 16
    assert trimlib.retrim_target(30, 3) == 31
    assert trimlib.retrim_target(1, -3) == 0


def window_item(flip, decided):
    return {"decided": dict(decided), "sweep": {"difference": ramp(flip)}, "window": set(decided), "code": None}


def test_window_agreeing_with_operating_points():
    item = window_item(15, {15: 1})
    assert trim.settle_window(item)
    assert item["code"] == 15


def test_window_widens_where_the_comparator_disagrees():
    # a 1 at a code below the gate asks for the code under it
    item = window_item(15, {14: 1})
    assert not trim.settle_window(item)
    assert 13 in item["window"]
    item["decided"][13] = 0
    assert trim.settle_window(item)
    assert item["code"] == 14

    # a 0 at a code above the gate asks for the code over it
    item = window_item(15, {15: 0})
    assert not trim.settle_window(item)
    assert 16 in item["window"]
    item["decided"][16] = 1
    assert trim.settle_window(item)
    assert item["code"] == 16


# tail figure
def test_tail_error_known_answers_and_sign():
    assert trimlib.tail_error_pct(3.06) == pytest.approx(2.0)
    assert trimlib.tail_error_pct(2.94) == pytest.approx(-2.0)
    assert trimlib.tail_error_pct(1.5) == pytest.approx(-50.0)


@pytest.mark.parametrize("value", [0.0, -3.0, math.nan])
def test_tail_error_rejects_unmeasured(value):
    with pytest.raises(trimlib.TrimError):
        trimlib.tail_error_pct(value)


def test_worst_magnitude_in_both_orders():
    assert trimlib.worst_magnitude({"a": -5.0, "b": 3.0}) == ("a", 5.0)
    assert trimlib.worst_magnitude({"a": 3.0, "b": -5.0}) == ("b", 5.0)
    assert trimlib.worst_magnitude({"a": 2.0, "b": 7.5}) == ("b", 7.5)
    assert trimlib.worst_magnitude({"a": 7.5, "b": 2.0}) == ("a", 7.5)


@pytest.mark.parametrize("figures", [{}, {"a": 1.0, "b": None}, {"a": math.nan}])
def test_worst_magnitude_rejects_missing(figures):
    with pytest.raises(trimlib.TrimError):
        trimlib.worst_magnitude(figures)


# simulator output
def write_sweep(path, rows=32, columns=2, bad=None):
    lines = [" v-sweep " + " ".join(f"c{k}" for k in range(columns))]
    for code in range(rows):
        lines.append(" ".join([f"{code:.1f}"] + [f"{code * (k + 1) * 1e-3:.6e}" for k in range(columns)]))
    if bad:
        lines[5] = bad
    path.write_text("\n".join(lines) + "\n")


def test_read_columns_known_file(tmp_path):
    write_sweep(tmp_path / "sweep.txt")
    first, second = trimlib.read_columns(tmp_path / "sweep.txt", 2)
    assert first[10] == pytest.approx(0.010)
    assert second[31] == pytest.approx(0.062)


@pytest.mark.parametrize("rows, bad", [(31, None), (32, "4.0 1e-3 nan"), (32, "4.0 1e-3 garbled"), (32, "4.0 1e-3")])
def test_read_columns_rejects_bad_files(tmp_path, rows, bad):
    write_sweep(tmp_path / "sweep.txt", rows=rows, bad=bad)
    with pytest.raises(trimlib.TrimError):
        trimlib.read_columns(tmp_path / "sweep.txt", 2)


def test_read_columns_rejects_missing_file(tmp_path):
    with pytest.raises(trimlib.TrimError):
        trimlib.read_columns(tmp_path / "none.txt", 2)


def test_decision_levels_known_log():
    text = "level = 0.7\ndecision 3:exchanged:15 0.699997\ndecision 3:exchanged:14 2.9E-06\nother\n"
    assert trimlib.decision_levels(text) == {"3:exchanged:15": pytest.approx(0.699997),
                                             "3:exchanged:14": pytest.approx(2.9e-6)}


def test_decision_levels_skip_a_stopped_decision():
    assert trimlib.decision_levels("decision 3:exchanged:15\ndecision 3:exchanged:16 0.7\n") == {
        "3:exchanged:16": pytest.approx(0.7)}


@pytest.mark.parametrize("line", ["decision 3:exchanged:15 high", "decision 3:exchanged:15 0.7 extra"])
def test_decision_levels_reject_garbled_lines(line):
    with pytest.raises(trimlib.TrimError):
        trimlib.decision_levels(line)

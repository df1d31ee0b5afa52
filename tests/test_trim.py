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


def test_connected_finds_terminals_only():
    text = """.subckt cell a b sel vdd vss
+ spare
Nsw a sel b vss nmos_lvt l=20n nfin=4 $ sel switches a to b
Rtop a b {100*rscale}
Cload b vss {1p*cscale}
* sel only in a comment
Nother a b vss vss nmos_lvt l=20n nfin=2 $ no sel here
.ends cell
"""
    assert trimlib.connected(text, "cell", "sel") == ["Nsw"]
    assert trimlib.connected(text, "cell", "b") == ["Nsw", "Rtop", "Cload", "Nother"]
    assert trimlib.connected(text, "cell", "spare") == []
    assert trimlib.connected(text, "cell", "rscale") == []
    with pytest.raises(trimlib.TrimError):
        trimlib.connected(text, "other", "sel")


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


def test_main_after_retrims_follows_the_logic():
    # two agreeing retrims move the main code to their code plus the stored difference
    assert trimlib.main_after_retrims(11, 0, [19, 19]) == 19
    assert trimlib.main_after_retrims(11, -1, [19, 19]) == 18
    assert trimlib.main_after_retrims(11, 2, [30, 30]) == 31
    # disagreeing retrims, or one failure, leave it where it was
    assert trimlib.main_after_retrims(11, 0, [18, 19]) == 11
    assert trimlib.main_after_retrims(11, 0, [None, 19]) == 11
    assert trimlib.main_after_retrims(11, 0, [19, None]) == 11
    # two failures fail the trim into the mirror
    assert trimlib.main_after_retrims(11, 0, [None, None]) is None
    with pytest.raises(trimlib.TrimError):
        trimlib.main_after_retrims(11, 0, [19])


def test_later_retrims_settle_a_disagreement():
    # the first retrim that agrees with the one before it moves the main code
    assert trimlib.main_after_retrims(11, 0, [8, 9, 9]) == 9
    assert trimlib.main_after_retrims(11, -1, [8, 9, 8, 8]) == 7
    assert trimlib.main_after_retrims(11, 0, [8, 9, 8]) == 11
    assert trimlib.settled([8, 9, 9]) and not trimlib.settled([8, 9, 8])


# operating points to take
def follow_plan(values, margin=2e-3):
    """Take codes as plan_codes asks until it asks for none; returns the codes taken and the interpolated ones."""
    taken = {}
    for _ in range(40):
        wanted, interpolated = trimlib.plan_codes(taken, margin)
        if not wanted:
            return taken, interpolated
        taken.update({code: values[code] for code in wanted})
    raise AssertionError("plan_codes never settled")


def test_plan_codes_takes_the_flip_and_interpolates_below():
    values = ramp(15)
    taken, interpolated = follow_plan(values)
    assert {0, 1, 14, 15} <= set(taken)
    assert max(taken) <= 16
    assert set(taken) | set(interpolated) >= set(range(16))
    assert not set(taken) & set(interpolated)
    for code, value in interpolated.items():
        assert code < 14
        assert value == pytest.approx(values[code])
    known = {code: int(value > 0) for code, value in {**interpolated, **taken}.items()}
    assert trimlib.trim_result(known) == 15


def test_plan_codes_takes_every_code_where_the_steps_are_irregular():
    # a step of 26 mV between codes 6 and 7, where the others step 6 mV, leaves neither side of it to interpolation
    values = [value + 0.02 * (code >= 7) for code, value in enumerate(ramp(18))]
    taken, interpolated = follow_plan(values)
    assert {6, 7} <= set(taken)
    assert all(not (code - 1 <= 6 < code + 1) for code in interpolated)
    known = {code: int(value > 0) for code, value in {**interpolated, **taken}.items()}
    assert trimlib.trim_result(known) == 15


def test_plan_codes_interpolates_only_between_taken_codes():
    # a code that is not taken is interpolated from its two taken neighbours, so it is not simulated at all
    # the median step of 6.25 mV predicts the flip at code 15 from -65.5 mV at code 4
    wanted, interpolated = trimlib.plan_codes({0: -0.09, 1: -0.084, 3: -0.072, 4: -0.0655}, 2e-3)
    assert interpolated == {2: pytest.approx(-0.078)}
    assert wanted == set(range(6, 13, 2)) | {14, 15}


def test_plan_codes_takes_codes_near_the_gate():
    # nothing within the margin of vbn is interpolated
    values = [0.001 * (code - 10) - 0.0005 for code in range(32)]
    taken, interpolated = follow_plan(values)
    assert all(values[code + 1] < -2e-3 for code in interpolated)
    assert {9, 10} <= set(taken)


def test_plan_codes_without_a_flip_or_at_code_zero():
    taken, interpolated = follow_plan([-0.1 + 0.001 * code for code in range(32)])
    assert set(taken) | set(interpolated) == set(range(32))
    assert trimlib.plan_codes({0: 0.01}, 2e-3) == ({1}, {})
    assert trimlib.plan_codes({0: 0.01, 1: 0.02}, 2e-3) == (set(), {})
    assert trimlib.plan_codes({}, 2e-3) == ({0}, {})


def test_plan_codes_falling_replica_takes_blocks():
    # a replica that falls with the code gives no prediction, so the codes come a block at a time
    assert trimlib.plan_codes({0: -0.01, 1: -0.02}, 2e-3, block=4) == ({2, 3, 4, 5}, {})


# trim windows
def window_item(flip, decided):
    return {"decided": dict(decided), "difference": dict(enumerate(ramp(flip))), "window": set(decided),
            "code": None}


def test_window_agreeing_with_operating_points():
    item = window_item(15, {15: 1})
    assert trim.settle_window(item)
    assert item["code"] == 15


def test_window_widens_where_the_comparator_disagrees():
    # ramp(15) puts code 14 at -3 mV, 13 at -9 mV, 15 at +3 mV and 16 at +9 mV
    # a 1 at -3 mV shows at least 3 mV of offset, so a code within 3 mV and the margin joins the window
    item = window_item(15, {14: 1})
    assert not trim.settle_window(item, margin=7e-3)
    assert 13 in item["window"]
    item["decided"][13] = 0
    assert trim.settle_window(item, margin=7e-3)
    assert item["code"] == 14

    # a 0 at +3 mV asks for the code over it in the same way
    item = window_item(15, {15: 0})
    assert not trim.settle_window(item, margin=7e-3)
    assert 16 in item["window"]
    item["decided"][16] = 1
    assert trim.settle_window(item, margin=7e-3)
    assert item["code"] == 16


def test_window_takes_a_far_neighbour_at_its_operating_point():
    # with a 2 mV margin the neighbours 6 mV further on keep their operating points' signs
    item = window_item(15, {14: 1})
    assert trim.settle_window(item, margin=2e-3)
    assert item["window"] == {14}
    assert item["code"] == 14
    item = window_item(15, {15: 0})
    assert trim.settle_window(item, margin=2e-3)
    assert item["code"] == 16


# starting guesses
def test_kept_nodes_and_state_nodeset():
    def row(code):
        return {"xbias.rep_top": 0.2 + 0.01 * code, "xbias.rep_tap3": 0.1 * code, "xbias.main_top": 0.3 + 0.01 * code,
                "xbias.mode_b": 0.0, "xbias.nsw#t": 1.0, "xdriver.out_common": 0.1 + 0.001 * code,
                "vtail": 0.3 + 0.01 * code, "vbn": 0.35, "outp": 0.6, "temp": 25.0, "rep_s3": 0.7}

    rows = {code: row(code) for code in range(32)}
    assert set(trim.kept_nodes(rows[0])) == {"xbias.rep_top", "xbias.rep_tap3", "xbias.main_top", "xbias.mode_b",
                                             "xdriver.out_common", "vtail", "vbn", "outp"}

    # resistive: the replica's nets from its code, the rest from the main code
    guess = trim.state_nodeset(rows, 12, 20, 1, 0.7)
    assert guess["xbias.rep_top"] == pytest.approx(0.32)
    assert guess["xbias.rep_tap3"] == pytest.approx(1.2)
    assert guess["xbias.main_top"] == pytest.approx(0.5)
    assert guess["vtail"] == pytest.approx(0.5)

    # mirror: vtail on vbn, mode_b high, the driver from the code whose vtail lies nearest vbn
    guess = trim.state_nodeset(rows, 12, 16, 0, 0.7)
    assert guess["vtail"] == pytest.approx(0.35)
    assert guess["xbias.mode_b"] == pytest.approx(0.7)
    assert guess["xdriver.out_common"] == pytest.approx(0.105)
    assert guess["xbias.main_top"] == pytest.approx(0.46)


def test_nodeset_lines():
    lines = trimlib.nodeset_lines({f"xbias.n{k}": 0.1 * k for k in range(5)}, per_line=2)
    assert lines == [".nodeset v(xbias.n0)=0 v(xbias.n1)=0.1", ".nodeset v(xbias.n2)=0.2 v(xbias.n3)=0.3",
                     ".nodeset v(xbias.n4)=0.4"]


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
def write_raw(path, names, table, flags="real"):
    head = ["Title: * test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.asarray(table, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)


def test_read_raw_and_rows_at(tmp_path):
    names = ["time", "v(vbn)", "v(xbias.rep_top)", "i(vdrv)"]
    table = [[step * 60e-9, 0.35, 0.2 + 0.01 * step, -1e-3] for step in range(4)]
    write_raw(tmp_path / "run.raw", names, table)
    vectors = trimlib.read_raw(tmp_path / "run.raw")
    assert list(vectors) == names
    assert vectors["v(xbias.rep_top)"][3] == pytest.approx(0.23)
    rows = trimlib.rows_at(vectors, "time", {0: 60e-9, 1: 180e-9})
    assert rows == {0: {"vbn": pytest.approx(0.35), "xbias.rep_top": pytest.approx(0.21)},
                    1: {"vbn": pytest.approx(0.35), "xbias.rep_top": pytest.approx(0.23)}}
    with pytest.raises(trimlib.TrimError):
        trimlib.rows_at(vectors, "time", {0: 30e-9})
    with pytest.raises(trimlib.TrimError):
        trimlib.rows_at(vectors, "v(v-sweep)", {0: 0.0})


def test_read_raw_rejects_bad_files(tmp_path):
    names = ["time", "v(vbn)"]
    write_raw(tmp_path / "complex.raw", names, [[0.0, 0.35]], flags="complex")
    write_raw(tmp_path / "short.raw", names, [[0.0, 0.35], [1.0, 0.35]])
    (tmp_path / "short.raw").write_bytes((tmp_path / "short.raw").read_bytes()[:-8])
    (tmp_path / "text.raw").write_text("Title: * test\nValues:\n 0 0.0\n")
    for name in ("complex.raw", "short.raw", "text.raw", "none.raw"):
        with pytest.raises(trimlib.TrimError):
            trimlib.read_raw(tmp_path / name)


def test_tagged_values_known_log():
    text = "point 3 0.351 0.348 0.00301 25\npoint 4\nother 1 2\nprobe nominal 0.348\n"
    assert trimlib.tagged_values(text, "point", 4) == {"3": [0.351, 0.348, 0.00301, 25.0]}
    assert trimlib.tagged_values(text, "probe", 1) == {"nominal": [0.348]}
    for line in ("point 3 0.351 0.348", "point 3 0.351 0.348 high 25", "point 3 0.351 nan 0.003 25"):
        with pytest.raises(trimlib.TrimError):
            trimlib.tagged_values(line, "point", 4)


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

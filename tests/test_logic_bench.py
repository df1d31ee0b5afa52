"""Logic bench parser tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402

STAT = """
=== instra_ctrl ===

        +----------Local Count, excluding submodules.
        |
     1503 wires
       19 ports
       10 cells
        3   $_AND_
        4   $_DFFE_PN0P_
        2   $_DFF_PN1_
        1   $_NOT_
"""


# Yosys statistics

def test_stat_counts_cells_and_flops():
    assert logic.parse_stat(STAT) == {"cells": 10, "flops": 6, "latches": 0}


def test_stat_counts_latches():
    text = STAT.replace("1   $_NOT_", "1   $_DLATCH_P_")
    assert logic.parse_stat(text)["latches"] == 1
    text = STAT.replace("1   $_NOT_", "1   $_SR_PN_")
    assert logic.parse_stat(text)["latches"] == 1


def test_stat_reads_the_last_block():
    earlier = STAT.replace("10 cells", "4 cells").replace("3   $_AND_", "").replace("4   $_DFFE_PN0P_", "")
    earlier = earlier.replace("2   $_DFF_PN1_", "3   $_DFF_PN1_")
    assert logic.parse_stat(earlier + STAT)["flops"] == 6
    assert logic.parse_stat(STAT + earlier)["flops"] == 3


@pytest.mark.parametrize("text", [
    "",
    "=== other ===\n 10 cells\n 10 $_AND_\n",
    STAT.replace("10 cells", "cells"),
    STAT.replace("10 cells", "11 cells"),
    "=== instra_ctrl ===\n 10 cells\n",
])
def test_stat_garbled_raises(text):
    with pytest.raises(logic.BenchError):
        logic.parse_stat(text)


# Reset test output

RESET = "checked_cycles = 4004\noutput_bits = 82\nunknown_outputs = 3\n"


def test_reset_reads_count():
    assert logic.parse_reset(RESET) == (3, 4004, 82)


@pytest.mark.parametrize("text", [
    "",
    RESET.replace("unknown_outputs = 3", "unknown_outputs = x"),
    RESET.replace("checked_cycles = 4004\n", ""),
    RESET.replace("4004", "120"),
    RESET.replace("output_bits = 82", "output_bits = 0"),
])
def test_reset_garbled_raises(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


# cocotb results

def results(tmp_path, body):
    path = tmp_path / "results.xml"
    path.write_text(f'<testsuites><testsuite name="all">{body}</testsuite></testsuites>')
    return path


def test_results_pass_fail_and_missing(tmp_path):
    path = results(tmp_path, '<testcase name="first" classname="m"/>'
                             '<testcase name="second" classname="m"><failure message="x"/></testcase>'
                             '<testcase name="third" classname="m"><error message="y"/></testcase>')
    outcome = logic.read_results(path, ["first", "second", "third", "fourth"])
    assert outcome == {"first": True, "second": False, "third": False, "fourth": False}


def test_results_skipped_is_no_pass(tmp_path):
    path = results(tmp_path, '<testcase name="first" classname="m"><skipped/></testcase>')
    assert logic.read_results(path, ["first"]) == {"first": False}


def test_results_missing_or_garbled_raise(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(tmp_path / "none.xml", ["first"])
    path = tmp_path / "bad.xml"
    path.write_text("<testsuites><testcase name=")
    with pytest.raises(logic.BenchError):
        logic.read_results(path, ["first"])
    with pytest.raises(logic.BenchError):
        logic.read_results(results(tmp_path, '<testcase classname="m"/>'), ["first"])


def test_every_case_module_declares_cases():
    for group in logic.GROUPS:
        for module in group:
            assert logic.case_names(module)


# Failure case figures

def write_figures(folder, group, figures):
    (folder / group).mkdir(parents=True, exist_ok=True)
    (folder / group / "failure_figures.json").write_text(figures)


def test_failure_figures_from_both_groups(tmp_path):
    write_figures(tmp_path, "group0", '{"search_fail_cycles": 1274, "search_retry_cycles": 4097}')
    write_figures(tmp_path, "group1", '{"reference_drop_fb_edges": 31}')
    outcome = {"fb_stuck_from_reset": True, "reference_stopped": True}
    assert logic.failure_figures(tmp_path, outcome) == {"search_fail_cycles": 1274, "search_retry_cycles": 4097,
                                                        "reference_drop_fb_edges": 31}


def test_failure_figure_missing_from_a_passed_case_fails(tmp_path):
    write_figures(tmp_path, "group1", '{"search_fail_cycles": 1274}')
    with pytest.raises(logic.BenchError):
        logic.failure_figures(tmp_path, {"fb_stuck_from_reset": True})


def test_failure_figure_of_a_failed_case_may_be_missing(tmp_path):
    write_figures(tmp_path, "group1", '{"search_fail_cycles": 1274}')
    assert logic.failure_figures(tmp_path, {"fb_stuck_from_reset": False}) == {"search_fail_cycles": 1274}


def test_garbled_failure_figures_fail(tmp_path):
    write_figures(tmp_path, "group1", '{"search_fail_cycles": ')
    with pytest.raises(logic.BenchError):
        logic.failure_figures(tmp_path, {})


# Listed misses

def test_listed_miss_that_fails_is_counted_apart():
    outcome = {"first": True, "second": False, "third": False}
    failed, missed, passed = logic.tally(outcome, {"third": "known"})
    assert (failed, missed, passed) == (["second"], ["third"], [])


def test_listed_miss_that_passes_counts_neither_way():
    outcome = {"first": True, "third": True}
    assert logic.tally(outcome, {"third": "known"}) == ([], [], ["third"])


def test_listed_miss_of_no_case_raises():
    with pytest.raises(logic.BenchError):
        logic.tally({"first": True}, {"second": "known"})


def test_every_listed_miss_names_a_case_and_a_reason():
    declared = {name for group in logic.GROUPS for module in group for name in logic.case_names(module)}
    for name, reason in logic.LISTED_MISSES.items():
        assert name in declared
        assert reason.strip()

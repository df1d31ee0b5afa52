"""Flow bench parser tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

REPORT = """violation type: Short
    srcs: net1 net2
    bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer M2
violation type: Cut Spacing
    srcs: net3
    bbox = ( 3.0, 2.0 ) - ( 3.1, 2.1 ) on Layer V1
"""
LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 630.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""


def write(folder, report=REPORT, log=LOG):
    reports, logs = folder / "reports", folder / "logs"
    reports.mkdir()
    logs.mkdir()
    if report is not None:
        (reports / "5_route_drc.rpt").write_text(report)
    if log is not None:
        (logs / "5_2_route.log").write_text(log)
    return reports, logs


def test_violations_from_the_last_iteration(tmp_path):
    assert flow.route_violations(*write(tmp_path)) == 2


def test_clean_route(tmp_path):
    log = LOG.replace("= 2.", "= 0.")
    assert flow.route_violations(*write(tmp_path, report="", log=log)) == 0


@pytest.mark.parametrize("report, log", [(REPORT, LOG.replace("= 2.", "= 1.")), (REPORT.split("violation")[0], LOG)])
def test_report_and_log_disagree_take_the_larger(tmp_path, report, log):
    assert flow.route_violations(*write(tmp_path, report=report, log=log)) == 2


@pytest.mark.parametrize("report, log", [(None, LOG), (REPORT, None), (REPORT, "[INFO DRT-0195] Start 0th\n")])
def test_missing_or_garbled_route_fails(tmp_path, report, log):
    with pytest.raises(flow.BenchError):
        flow.route_violations(*write(tmp_path, report=report, log=log))


def test_no_flow_home_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.BenchError):
        flow.flow_home()
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(flow.BenchError):
        flow.flow_home()


@pytest.mark.parametrize("slack, period, expected", [(-1.208, 4.0, False), (-3.206, 0.004, True), (0.5, 4.0, False),
                                                     (-4.1, 4.0, True), (-3.9, 4.0, False)])
def test_synthesis_gate(slack, period, expected):
    assert flow.hopeless(slack, period) is expected


@pytest.mark.parametrize("period", [0.0, -4.0, float("nan")])
def test_synthesis_gate_needs_a_period(period):
    with pytest.raises(flow.BenchError):
        flow.hopeless(-1.0, period)

"""Lock time measurement tests"""

import math

import numpy as np
import pytest

from model.lock import LockSetup, _passed, lock_cycle, worst_case
from model.plant import RingTable

HOLD = 50


def record(lock_from, length, drops=(), wide=(), release=0):
    """A lock series that rises at lock_from, with lock low and the error wide at the cycles given."""
    lock = np.zeros(length, dtype=int)
    lock[lock_from:] = 1
    lock[list(drops)] = 0
    error = np.full(length, 5e-12)
    error[:release] = math.nan
    error[list(wide)] = 80e-12
    return lock, error


# Lock cycle

def test_lock_rise_known():
    lock, error = record(120, 400)
    assert lock_cycle(lock, error, 0, HOLD) == 120


def test_lock_counts_from_release():
    lock, error = record(120, 400, release=20)
    assert lock_cycle(lock, error, 20, HOLD) == 120


def test_lock_that_drops_again_counts_its_last_rise():
    lock, error = record(120, 400, drops=range(150, 180))
    assert lock_cycle(lock, error, 0, HOLD) == 180


def test_wide_phase_error_after_lock_moves_the_rise():
    lock, error = record(120, 400, wide=[250])
    assert lock_cycle(lock, error, 0, HOLD) == 251


@pytest.mark.parametrize("sign", [1, -1])
def test_window_is_two_sided(sign):
    lock, error = record(120, 400)
    error[300] = sign * 51e-12
    assert lock_cycle(lock, error, 0, HOLD) == 301
    error[300] = sign * 49e-12
    assert lock_cycle(lock, error, 0, HOLD) == 120


def test_lock_without_phase_error_yet_is_not_locked():
    lock, error = record(120, 400)
    error[:130] = math.nan
    assert lock_cycle(lock, error, 0, HOLD) == 130


def test_lock_too_late_to_confirm_is_none():
    lock, error = record(380, 400)
    assert lock_cycle(lock, error, 0, HOLD) is None
    lock, error = record(349, 400)
    assert lock_cycle(lock, error, 0, HOLD) == 349
    lock, error = record(350, 400)
    assert lock_cycle(lock, error, 0, HOLD) is None


def test_lock_low_at_the_end_is_none():
    lock, error = record(120, 400, drops=[399])
    assert lock_cycle(lock, error, 0, HOLD) is None


def test_never_locked_is_none():
    lock, error = record(400, 400)
    assert lock_cycle(lock, error, 0, HOLD) is None


@pytest.mark.parametrize("lock, error, release", [
    ([0, 1, 1], [0.0, 0.0], 0),
    ([], [], 0),
    ([0, 2, 1], [0.0, 0.0, 0.0], 0),
    ([0, 1, 1], [0.0, math.inf, 0.0], 0),
    ([0, 1, 1], [0.0, 0.0, 0.0], 3),
    ([0, 1, 1], [0.0, 0.0, 0.0], -1),
    ([0, 1, 1], [0.0, 0.0, 0.0], 1.0),
    ([[0, 1]], [[0.0, 0.0]], 0),
])
def test_garbled_history_raises(lock, error, release):
    with pytest.raises(ValueError):
        lock_cycle(lock, error, release, 1)


# Worst case

def case(name, time_s, locked=True):
    return {"name": name, "lock_time_s": time_s, "locked": locked}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_is_the_slowest_either_way(order):
    cases = [case("preset", 4.7e-6), case("zero", 5.2e-6)][::order]
    assert worst_case(cases)["name"] == "zero"


@pytest.mark.parametrize("order", [1, -1])
def test_unlocked_case_is_worst_either_way(order):
    cases = [case("slow", 40e-6, locked=True), case("stuck", 40e-6, locked=False)][::order]
    assert worst_case(cases)["name"] == "stuck"


@pytest.mark.parametrize("cases", [[], [case("bad", math.nan)], [case("bad", -1e-6)]])
def test_garbled_cases_raise(cases):
    with pytest.raises(ValueError):
        worst_case(cases)


# Setup and results files

def test_setup_round_trip():
    ring = RingTable.from_preset(0.42, np.linspace(3.8e9, 0.95e9, 32), 1.676e9)
    setup = LockSetup(ring=ring, icp_up=50.13e-6, icp_down=49e-6, r=7.1e3, c1=13.4e-12, c2=0.37e-12,
                      t_reset=48.5e-12, divider_delay=150e-12, vpreset=0.42, trim_target=16, trim_target_exchanged=17)
    again = LockSetup.from_dict(setup.to_dict())
    assert again.ring.frequencies == pytest.approx(ring.frequencies)
    assert again.icp_down == setup.icp_down
    assert again.replica(1).target_exchanged == 17
    assert again.plant(vctrl_start=0.0).vctrl == 0.0


@pytest.mark.parametrize("body, expected", [
    ('<testsuites><testsuite><testcase name="a"/></testsuite></testsuites>', True),
    ('<testsuites><testsuite><testcase name="a"><failure/></testcase></testsuite></testsuites>', False),
    ('<testsuites><testsuite/></testsuites>', False),
])
def test_results_file(tmp_path, body, expected):
    path = tmp_path / "results.xml"
    path.write_text(body)
    assert _passed(path) is expected


@pytest.mark.parametrize("body", ["<testsuites>", None])
def test_garbled_results_file_raises(tmp_path, body):
    path = tmp_path / "results.xml"
    if body is not None:
        path.write_text(body)
    with pytest.raises(RuntimeError):
        _passed(path)

"""Logic case check tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))

import test_support as support  # noqa: E402
from harness import Record  # noqa: E402
from model.plant import RingTable  # noqa: E402


def record(cycle, **fields):
    values = dict(band=16, hold=1, cp_en=0, vctrl=0.42, ring_hz=2e9, phase_error_s=0.0, fb_edges=1, lock=0, mode=0,
                  main_code=0, rep_code=0, az=1, strobe=0, xchg=0, comp=0)
    values.update(fields)
    return Record(cycle, **values)


def history(rows):
    """Records from (fields) rows, one a cycle."""
    return [record(cycle, **fields) for cycle, fields in enumerate(rows)]


def ring(at_preset):
    return RingTable.from_preset(0.42, np.asarray(at_preset, dtype=float), 1.0e9)


# Band checks

def test_nearest_band_known_table():
    frequencies = 2.0e9 * 1.05 ** (10 - np.arange(32))
    band, error = support.nearest_band(ring(frequencies), 0.42)
    assert band == 10
    assert error == pytest.approx(0.0, abs=1.0)


def test_nearest_band_either_side():
    low_side = np.full(32, 1.0e9)
    low_side[4], low_side[5] = 2.03e9, 1.99e9
    high_side = np.full(32, 1.0e9)
    high_side[4], high_side[5] = 2.01e9, 1.97e9
    assert support.nearest_band(ring(low_side), 0.42)[0] == 5
    assert support.nearest_band(ring(high_side), 0.42)[0] == 4


def test_band_choice_error_in_counts():
    frequencies = np.full(32, 1.0e9)
    frequencies[4], frequencies[5] = 2.04e9, 2.01e9
    table = ring(frequencies)
    assert support.band_choice_error(table, 5, 0.42) == pytest.approx(0.0)
    # 40 MHz against 10 MHz, 30 MHz of 2.0 GHz over 256 cycles is 3.84 counts
    assert support.band_choice_error(table, 4, 0.42) == pytest.approx(3.84)


def test_expected_count():
    table = ring(np.full(32, 1.6e9))
    assert support.expected_count(table, 16, 0.42, 64) == pytest.approx(51.2)
    assert support.expected_count(table, 16, 0.52, 64) == pytest.approx(64 * 1.7e9 / 2.0e9)


# Records

def test_changes_lists_each_change():
    rows = history([dict(band=16), dict(band=16), dict(band=8), dict(band=12), dict(band=12)])
    assert support.changes(rows, "band") == [(2, 16, 8), (3, 8, 12)]
    assert support.changes(rows, "band", start=3) == []


def test_strobe_timing_counts_from_code_and_az():
    rows = [dict() for _ in range(30)]
    for k in range(5, 30):
        rows[k]["rep_code"] = 1
    for k in (22, 23, 24):
        rows[k]["az"] = 0
    rows[24]["strobe"] = 1
    rows[24]["xchg"] = 1
    found = support.strobe_timing(history(rows))
    assert found == [dict(cycle=24, code=1, xchg=1, since_code=19, since_az=2)]


def test_strobe_timing_code_counts_from_start():
    rows = [dict() for _ in range(25)]
    rows[20]["az"] = rows[21]["az"] = 0
    rows[21]["strobe"] = 1
    assert support.strobe_timing(history(rows), start=3)[0]["since_code"] == 18


def test_strobe_timing_without_az_fall_raises():
    rows = [dict(az=0) for _ in range(5)]
    rows[3]["strobe"] = 1
    with pytest.raises(ValueError):
        support.strobe_timing(history(rows))


def pass_rows(codes, xchg, wait=3):
    rows = []
    for code in codes:
        rows += [dict(rep_code=code, xchg=xchg, az=1)] * wait
        rows += [dict(rep_code=code, xchg=xchg, az=0), dict(rep_code=code, xchg=xchg, az=0, strobe=1)]
    return rows


def test_trim_passes_split_at_code_zero():
    rows = [dict()] + pass_rows([0, 1, 2], 1) + pass_rows([0, 1], 0)
    passes = support.trim_passes(history(rows))
    assert [p["codes"] for p in passes] == [[0, 1, 2], [0, 1]]
    assert [p["xchg"] for p in passes] == [[1, 1, 1], [0, 0]]
    assert passes[0]["last_cycle"] < passes[1]["first_cycle"]


# Settling rule

def test_settled_value_known_exponential():
    values = 0.5 - 0.1 * np.exp(-np.arange(400) / 20.0)
    index, value = support.settled_value(values, 0, 64, 1e-3)
    # the span before index must move less than 1 mV: 0.1 (exp(-(i - 64) / 20) - exp(-i / 20)) < 1e-3
    expected = next(i for i in range(64, 400) if 0.1 * (np.exp(-(i - 64) / 20) - np.exp(-i / 20)) < 1e-3)
    assert index == expected
    assert value == pytest.approx(values[expected])


def test_settled_value_from_start_and_sign():
    values = np.concatenate([np.full(100, 0.40), np.full(100, 0.30)])
    assert support.settled_value(values, 0, 10, 1e-3) == (10, pytest.approx(0.40))
    assert support.settled_value(values, 95, 10, 1e-3) == (110, pytest.approx(0.30))


@pytest.mark.parametrize("values, span, tolerance", [
    (np.sin(np.arange(200)), 10, 1e-3),
    (np.array([0.1, np.nan, 0.1]), 1, 1e-3),
    (np.full(50, 0.4), 0, 1e-3),
    (np.full(50, 0.4), 5, 0.0),
    (np.zeros((4, 4)), 1, 1e-3),
])
def test_settled_value_bad_input_raises(values, span, tolerance):
    with pytest.raises(ValueError):
        support.settled_value(values, 0, span, tolerance)


def test_window_counts():
    edges = [1, 1, 2, 0, 1, 1, 1, 1, 1]
    rows = history([dict(fb_edges=count) for count in edges])
    assert support.window_counts(rows, 0, 4) == [4, 4]
    assert support.window_counts(rows, 1, 4) == [4, 4]
    assert support.window_counts(rows, 2, 3) == [3, 3]


def test_search_end_needs_hold_high_first():
    rows = history([dict(hold=0), dict(hold=0), dict(hold=1), dict(hold=1), dict(hold=0), dict(hold=1), dict(hold=0)])
    assert support.search_end(rows, 0) == 4
    assert support.search_end(rows, 5) == 6
    assert support.search_end(rows[:4], 0) is None
    assert support.search_end(history([dict(hold=0)] * 5), 0) is None


# Edge timing

RISING = [2000.0, 6000.0, 10000.0]


def test_edge_place_on_and_between_edges():
    assert support.edge_place(2000.0, RISING) == (1, 0.0)
    assert support.edge_place(8000.0, RISING) == (2, 2000.0)
    assert support.edge_place(10000.0, RISING) == (3, 0.0)
    assert support.edge_place(15000.0, RISING) == (3, 5000.0)


def test_edge_name_tells_the_edges_apart():
    assert support.edge_name(6000.0, RISING) == "on E2"
    assert support.edge_name(8000.0, RISING) == "fall after E2"
    assert support.edge_name(4000.0, RISING) == "fall after E1"
    assert support.edge_name(5999.0, RISING) == "E1 + 3999 ps"


@pytest.mark.parametrize("time_ps, rising", [
    (1000.0, RISING),
    (3000.0, []),
    (3000.0, [6000.0, 2000.0]),
    (3000.0, [2000.0, 2000.0]),
    (float("nan"), RISING),
    (3000.0, [2000.0, float("nan")]),
    (3000.0, [[2000.0, 6000.0]]),
])
def test_edge_place_bad_input_raises(time_ps, rising):
    with pytest.raises(ValueError):
        support.edge_place(time_ps, rising)

"""Bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cplib  # noqa: E402
import driver  # noqa: E402
import loopdeck  # noqa: E402
import ringlib  # noqa: E402


# band table coverage
def band_table(frequencies, low=0.34, middle=0.42, high=0.53):
    return {(band, vctrl): value for band, row in enumerate(frequencies) for vctrl, value in zip((low, middle, high), row)}


def test_coverage_known_table():
    table = band_table([(2.1e9, 2.2e9, 2.3e9), (2.0e9, 2.1e9, 2.2e9), (1.9e9, 1.95e9, 2.05e9)])
    low, high, overlap = ringlib.coverage(table, 0.34, 0.42, 0.53)
    assert low == 1.9e9
    assert high == 2.3e9
    # bands 0-1: (2.2 - 2.1) / (2.2 - 2.1) = 100 %; bands 1-2: (2.05 - 2.0) / (2.1 - 1.95) = 33.3 %
    assert overlap == pytest.approx(100 * 0.05 / 0.15)


def test_coverage_picks_least_overlap_in_either_order():
    first_small = band_table([(2.1e9, 2.2e9, 2.3e9), (2.0e9, 2.1e9, 2.12e9), (1.9e9, 2.0e9, 2.1e9)])
    last_small = band_table([(2.1e9, 2.2e9, 2.3e9), (2.0e9, 2.1e9, 2.2e9), (1.9e9, 2.0e9, 2.02e9)])
    assert ringlib.coverage(first_small, 0.34, 0.42, 0.53)[2] == pytest.approx(20.0)
    assert ringlib.coverage(last_small, 0.34, 0.42, 0.53)[2] == pytest.approx(20.0)


@pytest.mark.parametrize("table", [
    {},
    band_table([(2.1e9, 2.2e9, 2.3e9)]),
    band_table([(2.1e9, 2.2e9, 2.3e9), (2.0e9, 0.0, 2.2e9)]),
    band_table([(2.0e9, 2.1e9, 2.2e9), (2.1e9, 2.2e9, 2.3e9)]),
])
def test_coverage_rejects_bad_tables(table):
    with pytest.raises((ValueError, KeyError)):
        ringlib.coverage(table, 0.34, 0.42, 0.53)


# pump mismatch and PFD overlap
def test_mismatch_worst_in_either_order():
    assert cplib.mismatch_pct([(50e-6, 50e-6), (51e-6, 49e-6)]) == pytest.approx(4.0)
    assert cplib.mismatch_pct([(51e-6, 49e-6), (50e-6, 50e-6)]) == pytest.approx(4.0)
    assert cplib.mismatch_pct([(49e-6, 51e-6)]) == pytest.approx(4.0)


@pytest.mark.parametrize("points", [[], [(0.0, 0.0)], [(-1e-6, -1e-6)]])
def test_mismatch_rejects_missing_currents(points):
    with pytest.raises(ValueError):
        cplib.mismatch_pct(points)


def test_overlap_of_pulses():
    assert cplib.overlap_s(0.0, 150e-12, 100e-12, 150e-12) == pytest.approx(50e-12)
    assert cplib.overlap_s(100e-12, 150e-12, 0.0, 150e-12) == pytest.approx(50e-12)
    assert cplib.overlap_s(0.0, 40e-12, 100e-12, 150e-12) == 0.0
    with pytest.raises(ValueError):
        cplib.overlap_s(150e-12, 0.0, 100e-12, 150e-12)


# driver swing and tail margin
def test_swing_of_a_cosine():
    period, cycles = 1e-9, 8
    time = np.linspace(0, cycles * period, 80001)
    wave = 0.25 * np.cos(2 * np.pi * time / period + 0.3)
    cos_part = np.trapezoid(wave * np.cos(2 * np.pi * time / period), time)
    sin_part = np.trapezoid(wave * np.sin(2 * np.pi * time / period), time)
    assert driver.swing_mvppd(cos_part, sin_part, cycles * period) == pytest.approx(500.0, rel=1e-4)


def test_saturation_margin_at_hot_corner():
    # 4kT/q at 125 C is 137.2 mV
    assert driver.saturation_margin_mv(0.2, 125) == pytest.approx(62.8, abs=0.1)
    assert driver.saturation_margin_mv(0.1, -40) == pytest.approx(100 - 4 * 8.617333e-5 * 233.15 * 1e3, abs=0.01)


# thermometer code of the trim strings
def test_thermometer_sets_the_shorted_units():
    assert loopdeck.thermometer(0) == [1] * 31
    assert loopdeck.thermometer(31) == [0] * 31
    bits = loopdeck.thermometer(16)
    assert bits[:16] == [0] * 16 and bits[16:] == [1] * 15
    assert sum(1 - bit for bit in loopdeck.thermometer(9)) == 9
    for code in (-1, 32):
        with pytest.raises(ValueError):
            loopdeck.thermometer(code)


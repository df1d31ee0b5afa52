"""Bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cplib  # noqa: E402
import driver  # noqa: E402
import drivernoise  # noqa: E402
import loopdeck  # noqa: E402
import ringlib  # noqa: E402
import vco  # noqa: E402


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


# ring period after settling
def ring_wave(periods, start=0.0, points=100):
    """A sine whose successive cycles last the given periods, sampled evenly in each cycle."""
    times, values, now = [], [], start
    for period in periods:
        phase = np.arange(points) / points
        times.append(now + phase * period)
        values.append(np.sin(2 * np.pi * phase))
        now += period
    return np.concatenate(times), np.concatenate(values)


def test_ring_period_of_a_steady_wave():
    time, wave = ring_wave([0.5e-9] * 10)
    found = ringlib.ring_period(time, wave, 1.6e-9)
    assert found["period"] == pytest.approx(0.5e-9, rel=1e-6)
    assert found["periods"] == 5
    assert found["first"] == pytest.approx(2.0e-9)
    assert found["drift"] == pytest.approx(0.0, abs=1e-9)


def test_ring_period_ignores_the_start():
    time, wave = ring_wave([1.0e-9] * 2 + [0.25e-9] * 8)
    found = ringlib.ring_period(time, wave, 2.0e-9)
    assert found["period"] == pytest.approx(0.25e-9, rel=1e-6)


def test_ring_drift_has_the_sign_of_the_change():
    assert ringlib.ring_period(*ring_wave([1e-9 * 1.01 ** k for k in range(8)]), 0.0)["drift"] > 0.02
    assert ringlib.ring_period(*ring_wave([1e-9 * 0.99 ** k for k in range(8)]), 0.0)["drift"] < -0.02


@pytest.mark.parametrize("time, wave", [
    ring_wave([1e-9] * 2),
    (np.linspace(0, 1e-8, 100), np.zeros(100)),
    (np.linspace(0, 1e-8, 100), np.full(100, np.nan)),
    (np.linspace(0, 1e-8, 100), np.zeros(99)),
])
def test_ring_period_rejects_short_or_garbled_records(time, wave):
    with pytest.raises(ValueError):
        ringlib.ring_period(time, wave, 0.0)


def test_plan_gives_fifty_steps_and_room_for_the_periods():
    step, settle, stop = ringlib.plan(5e9, cap=5e-12)
    assert 1 / (step * 5e9 * ringlib.MARGIN) == pytest.approx(ringlib.STEPS_PER_CYCLE, rel=1e-3)
    assert settle * 5e9 == pytest.approx(ringlib.SETTLE_PERIODS * ringlib.MARGIN, rel=1e-3)
    assert settle * 5e9 > 1
    assert (stop - settle) * 5e9 / ringlib.MARGIN == pytest.approx(ringlib.PERIODS + 1, rel=1e-3)
    assert ringlib.plan(0.5e9, cap=5e-12)[0] == 5e-12
    assert ringlib.plan(0.5e9)[2] == pytest.approx(10 * ringlib.plan(5e9)[2], rel=1e-3)
    with pytest.raises(ValueError):
        ringlib.plan(0.0)


# band nearest the target at the preset
def test_nearest_band_interpolates_between_voltages():
    table = band_table([(2.10e9, 2.20e9, 2.30e9), (1.90e9, 2.02e9, 2.10e9), (1.80e9, 1.90e9, 2.00e9)])
    # at 0.38 V band 0 runs at 2.15 GHz, band 1 at 1.96 GHz and band 2 at 1.85 GHz
    assert vco.nearest_band(table, 0.38) == 1
    assert vco.nearest_band(table, 0.53) == 2
    assert vco.nearest_band(table, 0.34, target=2.12e9) == 0


def test_nearest_band_in_either_order():
    first = band_table([(1.95e9, 2.01e9, 2.05e9), (1.90e9, 1.98e9, 2.00e9)])
    second = band_table([(1.95e9, 2.03e9, 2.05e9), (1.90e9, 1.99e9, 2.00e9)])
    assert vco.nearest_band(first, 0.42) == 0
    assert vco.nearest_band(second, 0.42) == 1


def test_nearest_band_outside_the_table_raises():
    table = band_table([(2.1e9, 2.2e9, 2.3e9), (2.0e9, 2.1e9, 2.2e9)])
    with pytest.raises(ValueError):
        vco.nearest_band(table, 0.60)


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


# tap select words of the trim strings
def test_select_sets_one_tap():
    assert loopdeck.select(0) == [1] + [0] * 31
    assert loopdeck.select(31) == [0] * 31 + [1]
    bits = loopdeck.select(16)
    assert len(bits) == 32 and sum(bits) == 1 and bits[16] == 1
    assert loopdeck.select(9).index(1) == 9
    for code in (-1, 32):
        with pytest.raises(ValueError):
            loopdeck.select(code)



# driver resistors read from the netlist
DRIVER_NETLIST = """.subckt cml_driver inp inn outp outn vtail vdd vss
Rpre_p vdd pre_p {250*rscale} $ swing
Rpre_n vdd pre_n {300*rscale}
Rpre_source pre_source vss {2k/20*rscale}
Rout_source out_source vss {2.5k/60*rscale}
.ends
"""


def test_resistor_ohms_known_values(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(DRIVER_NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    values = drivernoise.resistor_ohms(["Rpre_p", "Rpre_n", "Rpre_source", "Rout_source"])
    assert values["Rpre_p"] == pytest.approx(250.0)
    assert values["Rpre_n"] == pytest.approx(300.0)
    assert values["Rpre_source"] == pytest.approx(100.0)
    assert values["Rout_source"] == pytest.approx(2500 / 60)


def test_resistor_ohms_rejects_a_value_it_cannot_read(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(DRIVER_NETLIST.replace("{250*rscale}", "250"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    with pytest.raises(drivernoise.sim.SimulationError):
        drivernoise.resistor_ohms(["Rpre_p"])


def test_resistor_ohms_rejects_a_missing_resistor(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(DRIVER_NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    with pytest.raises(drivernoise.sim.SimulationError):
        drivernoise.resistor_ohms(["Rout_p"])

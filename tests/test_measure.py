"""Loop measurement tests"""

import math

import numpy as np
import pytest

from model import measure

PERIOD = 4e-9
FREF = 250e6


def trapezoid(t, period, edge):
    """A 0 to 1 clock with linear edges, rising at k period, so linear interpolation is exact on it."""
    phase = np.mod(t, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return rise - fall


# Edge times

def test_crossings_rising_at_half_level():
    t = np.linspace(0, 5 * PERIOD, 5001)
    edges = measure.crossings(t, trapezoid(t, PERIOD, 20e-12), 0.5)
    assert edges == pytest.approx(np.arange(5) * PERIOD + 10e-12, abs=1e-16)


def test_crossings_falling_differs_from_rising():
    t = np.linspace(0, 5 * PERIOD, 5001)
    v = trapezoid(t, PERIOD, 20e-12)
    edges = measure.crossings(t, v, 0.25, rising=False)
    assert edges == pytest.approx(np.arange(5) * PERIOD + PERIOD / 2 + 15e-12, abs=1e-16)


def test_crossings_uneven_samples():
    t = np.array([0.0, 1.0, 1.5, 4.0])
    v = np.array([0.0, 0.2, 0.4, 1.4])
    assert measure.crossings(t, v, 0.9) == pytest.approx([2.75])


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 0.4, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.4, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 0.1, 0.2]),
])
def test_crossings_garbled_input_raises(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


# Phase offsets and slips

def test_phase_offsets_late_fb_is_positive():
    ref = np.arange(10) * PERIOD
    offsets, slips = measure.phase_offsets(ref, ref + 30e-12, PERIOD)
    assert offsets == pytest.approx(np.full(10, 30e-12), abs=1e-18)
    assert not slips.any()


def test_phase_offsets_early_fb_is_negative():
    ref = np.arange(10) * PERIOD
    offsets, _ = measure.phase_offsets(ref, ref - 1.3e-9, PERIOD)
    assert offsets == pytest.approx(np.full(10, -1.3e-9), abs=1e-18)


def test_phase_offsets_missing_edge_slips():
    ref = np.arange(10) * PERIOD
    fb = np.delete(ref + 10e-12, 4)
    _, slips = measure.phase_offsets(ref, fb, PERIOD)
    assert np.flatnonzero(slips).tolist() == [4]


def test_phase_offsets_extra_edge_slips():
    ref = np.arange(10) * PERIOD
    fb = np.sort(np.append(ref + 10e-12, 6 * PERIOD + 1.5e-9))
    _, slips = measure.phase_offsets(ref, fb, PERIOD)
    assert np.flatnonzero(slips).tolist() == [6]


@pytest.mark.parametrize("early, late, nearest", [(-10e-12, 20e-12, -10e-12), (-20e-12, 10e-12, 10e-12)])
def test_phase_offsets_pick_nearest_either_side(early, late, nearest):
    offsets, slips = measure.phase_offsets([PERIOD], [PERIOD + early, PERIOD + late], PERIOD)
    assert offsets[0] == pytest.approx(nearest, abs=1e-18)
    assert slips[0]


@pytest.mark.parametrize("ref, fb, period", [
    ([], [0.0], PERIOD),
    ([0.0], [], PERIOD),
    ([0.0, math.nan], [0.0, PERIOD], PERIOD),
    ([PERIOD, 0.0], [0.0, PERIOD], PERIOD),
    ([0.0, PERIOD], [0.0, PERIOD], 0.0),
    ([0.0, PERIOD], [0.0, PERIOD], math.nan),
])
def test_phase_offsets_garbled_input_raises(ref, fb, period):
    with pytest.raises(ValueError):
        measure.phase_offsets(ref, fb, period)


# Lock decision

def test_lock_decision_locked():
    offsets = np.full(40, 49e-12) * np.where(np.arange(40) % 2, 1, -1)
    assert measure.lock_decision(offsets, np.zeros(40, bool)) == 1


@pytest.mark.parametrize("where", [8, 39])
def test_lock_decision_one_offset_out(where):
    offsets = np.full(40, 20e-12)
    offsets[where] = -51e-12
    assert measure.lock_decision(offsets, np.zeros(40, bool)) == 0


@pytest.mark.parametrize("where", [8, 39])
def test_lock_decision_one_slip(where):
    slips = np.zeros(40, bool)
    slips[where] = True
    assert measure.lock_decision(np.zeros(40), slips) == 0


def test_lock_decision_looks_only_at_the_last_cycles():
    offsets = np.zeros(40)
    offsets[7] = 1e-9
    slips = np.zeros(40, bool)
    slips[3] = True
    assert measure.lock_decision(offsets, slips) == 1


@pytest.mark.parametrize("offsets, slips", [
    (np.zeros(31), np.zeros(31, bool)),
    (np.zeros(32), np.zeros(33, bool)),
    (np.append(np.zeros(31), math.nan), np.zeros(32, bool)),
    (np.zeros(32), np.full(32, math.nan)),
    ([], []),
])
def test_lock_decision_garbled_input_raises(offsets, slips):
    with pytest.raises(ValueError):
        measure.lock_decision(offsets, slips)


# Static phase error

def test_static_phase_error_is_magnitude_of_mean():
    assert measure.static_phase_error([30e-12, 20e-12]) == pytest.approx(25e-12)
    assert measure.static_phase_error([-30e-12, -20e-12, 2e-12]) == pytest.approx(16e-12)


@pytest.mark.parametrize("offsets", [[], [1e-12, math.nan]])
def test_static_phase_error_garbled_input_raises(offsets):
    with pytest.raises(ValueError):
        measure.static_phase_error(offsets)


# Reference spur

def ripple(periods, amplitude, points=40000, seed=1):
    """vctrl at 0.42 V with a fref tone, its second harmonic and a spike train, on uneven samples."""
    generator = np.random.default_rng(seed)
    t = np.sort(generator.uniform(0, periods * PERIOD, points))
    t = np.concatenate(([0.0], t, [periods * PERIOD])) + 1.7e-9
    v = 0.42 + amplitude * np.cos(2 * np.pi * FREF * t + 0.6) + 5e-3 * np.sin(4 * np.pi * FREF * t)
    return t, v


def test_spur_of_one_millivolt():
    t, v = ripple(32, 1e-3)
    expected = 20 * math.log10(0.7e9 * 1e-3 / (2 * FREF))
    assert measure.spur_dbc(t, v, FREF, 0.7e9) == pytest.approx(expected, abs=0.02)


def test_spur_doubles_with_ripple():
    t, v = ripple(32, 2e-3)
    expected = 20 * math.log10(0.7e9 * 2e-3 / (2 * FREF))
    assert measure.spur_dbc(t, v, FREF, 0.7e9) == pytest.approx(expected, abs=0.02)


def test_spur_with_partial_period_at_start():
    t, v = ripple(12.6, 1e-3)
    expected = 20 * math.log10(0.7e9 * 1e-3 / (2 * FREF))
    assert measure.spur_dbc(t, v, FREF, 0.7e9) == pytest.approx(expected, abs=0.02)


def test_spur_garbled_input_raises():
    t, v = ripple(32, 1e-3)
    short_t, short_v = ripple(7.5, 1e-3)
    with pytest.raises(ValueError):
        measure.spur_dbc(short_t, short_v, FREF, 0.7e9)
    with pytest.raises(ValueError):
        measure.spur_dbc(t[:-1], v, FREF, 0.7e9)
    with pytest.raises(ValueError):
        measure.spur_dbc([], [], FREF, 0.7e9)
    v[100] = math.nan
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, FREF, 0.7e9)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, np.full(t.size, 0.42), FREF, 0.7e9)


# Model error

@pytest.mark.parametrize("measured, modelled", [
    ([10e-12, 5e-12, 1e-12], [9e-12, 5e-12, 3e-12]),
    ([1e-12, 5e-12, 10e-12], [3e-12, 5e-12, 9e-12]),
])
def test_model_error_takes_the_largest_difference(measured, modelled):
    assert measure.model_error_pct(measured, modelled, 20e-12) == pytest.approx(10.0)
    assert measure.model_error_pct(measured, modelled, -40e-12) == pytest.approx(5.0)


@pytest.mark.parametrize("measured, modelled, initial", [
    ([1e-12, 2e-12], [1e-12], 20e-12),
    ([], [], 20e-12),
    ([1e-12], [1e-12], 0.0),
    ([math.nan], [1e-12], 20e-12),
])
def test_model_error_garbled_input_raises(measured, modelled, initial):
    with pytest.raises(ValueError):
        measure.model_error_pct(measured, modelled, initial)


# Settling rule

def tail(cycles, amplitude, tau, offset=-8e-12):
    k = np.arange(cycles)
    return offset + amplitude * np.exp(-k / tau)


def rule_cycle(amplitude, tau, window=32, tolerance=1e-12):
    """The first k at which the two window means of amplitude e^(-k/tau) agree within tolerance."""
    k = np.arange(2 * window, 2000)
    weights = np.exp(-np.arange(window) / tau).sum() / window
    earlier = amplitude * np.exp(-(k - 2 * window) / tau) * weights
    later = amplitude * np.exp(-(k - window) / tau) * weights
    return int(k[np.argmax(np.abs(earlier - later) <= tolerance)])


@pytest.mark.parametrize("amplitude", [-30e-12, 30e-12])
def test_settled_cycle_on_an_exponential_tail(amplitude):
    offsets = tail(400, amplitude, 24.0)
    expected = rule_cycle(amplitude, 24.0)
    found = measure.settled_cycle(offsets, np.zeros(400, bool))
    assert found == expected
    assert 64 < found < 200


def test_settled_cycle_at_once_for_a_flat_record():
    assert measure.settled_cycle(np.full(100, 12e-12), np.zeros(100, bool)) == 64


def test_settled_cycle_tolerance_is_one_picosecond():
    offsets = np.concatenate([np.full(32, 10e-12), np.full(32, 11.2e-12), np.full(32, 11.2e-12)])
    # the earlier window mean is (10 (96 - k) + 11.2 (k - 64)) / 32, within 1 ps of 11.2 from k = 70
    assert measure.settled_cycle(offsets, np.zeros(96, bool)) == 70
    offsets[32:] = 10.9e-12
    assert measure.settled_cycle(offsets, np.zeros(96, bool)) == 64


def test_settled_cycle_persist_skips_an_overshoot_that_passes_through_equal_means():
    # a step that overshoots and then creeps back on a slow tail: the window over the overshoot passes through the
    # mean of the window after it while the tail is still moving
    cycles = np.arange(400)
    offsets = -20e-12 - 70e-12 * np.exp(-cycles / 65.0) + 270e-12 * np.exp(-cycles / 3.0)
    once = measure.settled_cycle(offsets, np.zeros(400, bool))
    lasting = measure.settled_cycle(offsets, np.zeros(400, bool), persist=32)
    assert once < 80
    assert lasting > 200
    assert abs(np.mean(offsets[lasting:lasting + 32]) + 20e-12) < 3e-12


def test_settled_cycle_persist_one_is_the_plain_rule():
    offsets = tail(400, 30e-12, 24.0)
    assert measure.settled_cycle(offsets, np.zeros(400, bool), persist=1) == measure.settled_cycle(
        offsets, np.zeros(400, bool))


def test_settled_cycle_never_in_a_ramp():
    offsets = np.arange(300) * 0.1e-12
    assert measure.settled_cycle(offsets, np.zeros(300, bool)) is None


def test_settled_cycle_waits_for_a_slip_to_leave_both_windows():
    slips = np.zeros(200, bool)
    slips[20] = True
    assert measure.settled_cycle(np.zeros(200), slips) == 85


@pytest.mark.parametrize("offsets, slips, window", [
    (np.zeros(63), np.zeros(63, bool), 32),
    (np.zeros(64), np.zeros(65, bool), 32),
    (np.append(np.zeros(63), math.nan), np.zeros(64, bool), 32),
    (np.zeros(64), np.full(64, 0.5), 32),
    (np.zeros(64), np.zeros(64, bool), 0),
])
def test_settled_cycle_garbled_input_raises(offsets, slips, window):
    with pytest.raises(ValueError):
        measure.settled_cycle(offsets, slips, window)


# Edge delay

def test_edge_delay_of_a_known_shift():
    inputs = np.arange(40) * 250e-12
    outputs = inputs[::2] + 37e-12
    assert measure.edge_delay(inputs, outputs, 250e-12) == pytest.approx(37e-12, abs=1e-18)


def test_edge_delay_skips_outputs_before_the_first_input():
    inputs = 1e-9 + np.arange(10) * 500e-12
    outputs = np.concatenate([[0.2e-9], inputs + 80e-12])
    assert measure.edge_delay(inputs, outputs, 500e-12) == pytest.approx(80e-12, abs=1e-18)


def test_edge_delay_refuses_a_delay_beyond_the_spacing():
    inputs = np.arange(10) * 250e-12
    with pytest.raises(ValueError):
        measure.edge_delay(inputs, inputs + 260e-12, 250e-12)


@pytest.mark.parametrize("inputs, outputs, spacing", [
    ([], [1.0], 1.0),
    ([0.0], [], 1.0),
    ([1.0, 0.5], [2.0], 1.0),
    ([0.0, 1.0], [math.nan], 1.0),
    ([0.0, 1.0], [1.5], 0.0),
    ([1.0, 2.0], [0.5], 1.0),
])
def test_edge_delay_garbled_input_raises(inputs, outputs, spacing):
    with pytest.raises(ValueError):
        measure.edge_delay(inputs, outputs, spacing)


# Band choice

@pytest.mark.parametrize("table, band", [
    ([2.2e9, 2.1e9, 2.01e9, 1.95e9], 2),
    ([2.2e9, 2.1e9, 1.995e9, 1.9e9], 2),
    ([2.08e9, 2.03e9, 1.98e9, 1.9e9], 2),
    ([2.015e9, 1.98e9], 0),
])
def test_nearest_band(table, band):
    assert measure.nearest_band(table, 2.0e9) == band
    assert measure.nearest_band(table[::-1], 2.0e9) == len(table) - 1 - band


@pytest.mark.parametrize("table", [[], [2.0e9, math.nan], [2.0e9, -1.0], [[2.0e9, 1.9e9]]])
def test_nearest_band_garbled_input_raises(table):
    with pytest.raises(ValueError):
        measure.nearest_band(table, 2.0e9)


# Rise time

def test_rise_time_of_a_linear_edge():
    t = np.linspace(0, 1e-9, 10001)
    v = np.clip((t - 0.2e-9) / 50e-12, 0, 1) - np.clip((t - 0.6e-9) / 10e-12, 0, 1)
    # 10 to 90 % of a 50 ps ramp; the falling 10 ps edge does not count
    assert measure.rise_time(t, v, 0.1, 0.9) == pytest.approx(40e-12, rel=1e-3)


def test_rise_time_takes_the_median_edge():
    t = np.linspace(0, 3e-9, 30001)
    v = np.zeros_like(t)
    for start, width in ((0.2e-9, 20e-12), (1.2e-9, 50e-12), (2.2e-9, 80e-12)):
        v += np.clip((t - start) / width, 0, 1) - np.clip((t - start - 0.5e-9) / 10e-12, 0, 1)
    assert measure.rise_time(t, v, 0.1, 0.9) == pytest.approx(40e-12, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.9, 0.1), (0.5, 0.5)])
def test_rise_time_levels_swapped_fail(low, high):
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        measure.rise_time(t, np.clip((t - 0.2e-9) / 50e-12, 0, 1), low, high)


def test_rise_time_without_an_edge_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        measure.rise_time(t, np.full_like(t, 0.5), 0.1, 0.9)


# Divider chain counts

def chain_edges(ring_period=0.5e-9, cycles=64, doubled=False):
    """Ring rises, cml2cmos rises every second ring edge (every one where doubled) and fb's edges every second of
    those, each a little late, as a chain that works or one whose LO dips at every held edge."""
    ring = np.arange(cycles) * ring_period
    lo = (ring if doubled else ring[::2]) + 0.14e-9
    return ring, lo, lo[::2] + 0.03e-9


def test_chain_count_of_a_chain_that_divides_by_eight():
    ring, lo, fb = chain_edges()
    count = measure.chain_count(ring, lo, fb, 10e-9, 12.1e-9)
    assert count["period"] == pytest.approx(0.5e-9)
    assert count["lo_counts"] == [2, 2]
    assert count["fb_counts"] == [2]
    assert count["division"] == pytest.approx(8.0)
    assert measure.counts_right(count)


def test_chain_count_sees_a_doubled_lo():
    ring, lo, fb = chain_edges(doubled=True)
    count = measure.chain_count(ring, lo, fb, 10e-9, 12.1e-9)
    assert count["lo_counts"] == [1, 1, 1, 1]
    assert count["division"] == pytest.approx(4.0)
    assert not measure.counts_right(count)


def test_chain_count_sees_a_lost_fb_edge():
    ring, lo, fb = chain_edges()
    fb = np.delete(fb, 6)
    count = measure.chain_count(ring, lo, fb, 10e-9, 15e-9)
    assert 4 in count["fb_counts"]
    assert count["division"] > 8.0
    assert not measure.counts_right(count)


def test_chain_count_takes_a_period_that_spans_the_start():
    ring, lo, fb = chain_edges()
    count = measure.chain_count(ring, lo, fb, 10.05e-9, 11.2e-9)
    assert count["lo_counts"] == [2, 2]


@pytest.mark.parametrize("start, end", [(10e-9, 10.1e-9), (12e-9, 10e-9), (math.nan, 12e-9), (40e-9, 50e-9)])
def test_chain_count_of_a_window_too_short_or_garbled_raises(start, end):
    ring, lo, fb = chain_edges()
    with pytest.raises(ValueError):
        measure.chain_count(ring, lo, fb, start, end)


def test_chain_count_garbled_edges_raise():
    ring, lo, fb = chain_edges()
    with pytest.raises(ValueError):
        measure.chain_count(ring[::-1], lo, fb, 10e-9, 12e-9)


def test_hold_level_of_a_dipping_square():
    t = np.arange(0, 20e-9, 5e-12)
    square = 0.2 * np.sign(np.sin(2 * np.pi * t / 2e-9 + 0.1))
    dip = 1 - 0.8 * np.exp(-((np.mod(t, 1e-9) - 0.5e-9) / 40e-12) ** 2)
    assert measure.hold_level(t, square, 2e-9, 18e-9) == pytest.approx(0.2, abs=1e-9)
    assert measure.hold_level(t, square * dip, 2e-9, 18e-9) == pytest.approx(0.04, abs=2e-3)


def test_hold_level_without_a_crossing_raises():
    t = np.arange(0, 2e-9, 5e-12)
    with pytest.raises(ValueError):
        measure.hold_level(t, np.full(t.size, 0.1), 0.0, 2e-9)

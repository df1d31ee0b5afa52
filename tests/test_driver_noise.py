"""Driver noise measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model import drivernoise

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import driver  # noqa: E402
import drivernoise as bench_noise  # noqa: E402

PERIOD = 1e-9
DELAYS = np.array([15, 55, 120, 330, 515, 555, 620, 830]) * 1e-12


def kicked_edges(kicks, charge, sensitivity, tau, drift=0.0, first=0.3e-9, count=60):
    """Rising edges every PERIOD, each moved by charge x sensitivity x exp(-delay/tau) for a kick delay before it."""
    edges = first + PERIOD * np.arange(count)
    moved = edges + drift * (edges - first) / PERIOD
    for kick in kicks:
        index = np.searchsorted(edges, kick, side="right")
        moved[index] += charge * sensitivity * math.exp(-(edges[index] - kick) / tau)
    return moved


# Reference train and edge shifts

def test_reference_phase_is_the_mean_phase():
    edges = 0.3e-9 + PERIOD * np.arange(10) + np.tile([-1e-15, 1e-15], 5)
    assert drivernoise.reference_phase(edges, PERIOD) == pytest.approx(0.3e-9, abs=1e-18)


def test_reference_phase_rejects_two_trains():
    edges = np.sort(np.concatenate([PERIOD * np.arange(5), PERIOD * np.arange(5) + 0.4e-9]))
    with pytest.raises(ValueError):
        drivernoise.reference_phase(edges, PERIOD)


def test_edge_shifts_keep_their_sign():
    edges = 0.3e-9 + PERIOD * np.arange(4) + np.array([0, 2e-12, -3e-12, 0])
    shifts = drivernoise.edge_shifts(edges, PERIOD, 0.3e-9)
    assert shifts == pytest.approx([0, 2e-12, -3e-12, 0], abs=1e-18)


def test_edge_shifts_reject_nan():
    with pytest.raises(ValueError):
        drivernoise.edge_shifts([1e-9, float("nan")], PERIOD, 0.0)


# Kick responses

def test_kick_responses_recover_each_kick_and_drop_the_drift():
    edge = 0.3e-9 + 10 * PERIOD
    kicks = edge + 2 * PERIOD * np.arange(8) - DELAYS
    edges = kicked_edges(kicks, 5e-15, 1e2, 100e-12, drift=0.05e-15)
    responses, before = drivernoise.kick_responses(kicks, 5e-15, edges, PERIOD, 0.3e-9)
    assert responses[:, 0] == pytest.approx(1e2 * np.exp(-DELAYS / 100e-12), rel=1e-3, abs=0.02)
    assert before == pytest.approx(-DELAYS, abs=0.5e-12)


def test_kick_responses_follow_the_sign_of_the_charge():
    kicks = 0.3e-9 + 10 * PERIOD + 2 * PERIOD * np.arange(2) - DELAYS[:2]
    edges = kicked_edges(kicks, -5e-15, 1e2, 100e-12)
    positive, _ = drivernoise.kick_responses(kicks, 5e-15, edges, PERIOD, 0.3e-9)
    negative, _ = drivernoise.kick_responses(kicks, -5e-15, edges, PERIOD, 0.3e-9)
    assert positive[0, 0] < 0 < negative[0, 0]
    assert negative[:, 0] == pytest.approx(1e2 * np.exp(-DELAYS[:2] / 100e-12), rel=1e-3)


def test_kick_responses_need_a_clean_edge_between_kicks():
    kicks = 0.3e-9 + 10 * PERIOD + PERIOD * np.arange(3) - 100e-12
    edges = kicked_edges(kicks, 5e-15, 1e2, 100e-12)
    with pytest.raises(ValueError):
        drivernoise.kick_responses(kicks, 5e-15, edges, PERIOD, 0.3e-9)


def test_kick_responses_need_an_edge_before_the_first_kick():
    edges = 0.3e-9 + PERIOD * np.arange(5)
    with pytest.raises(ValueError):
        drivernoise.kick_responses([0.1e-9], 5e-15, edges, PERIOD, 0.3e-9)


def test_kick_responses_reject_zero_charge():
    edges = 0.3e-9 + PERIOD * np.arange(5)
    with pytest.raises(ValueError):
        drivernoise.kick_responses([1.2e-9], 0.0, edges, PERIOD, 0.3e-9)


# Integration widths

def test_cell_widths_end_at_the_edge_and_one_period_before():
    widths = drivernoise.cell_widths(DELAYS, PERIOD)
    expected = np.array([35, 52.5, 137.5, 197.5, 112.5, 52.5, 137.5, 275]) * 1e-12
    assert widths == pytest.approx(expected, abs=1e-18)
    assert widths.sum() == pytest.approx(PERIOD)


def test_cell_widths_keep_the_order_given():
    widths = drivernoise.cell_widths(DELAYS[::-1], PERIOD)
    assert widths[-1] == pytest.approx(35e-12)


def test_cell_widths_reject_a_delay_past_the_period():
    with pytest.raises(ValueError):
        drivernoise.cell_widths([100e-12, 1.2e-9], PERIOD)


# Slow sums and phase noise

def test_weighted_sum_known_answer():
    assert drivernoise.weighted_sum([[1.0], [2.0]], [2.0, 1.0], [1.0, 3.0]) == pytest.approx(8.0)


def test_weighted_sum_by_frequency():
    result = drivernoise.weighted_sum([[1.0], [2.0]], [[2.0, 4.0], [1.0, -1.0]], [1.0, 3.0])
    assert result == pytest.approx([8.0, -2.0])


def test_weighted_sum_rejects_a_missing_phase():
    with pytest.raises(ValueError):
        drivernoise.weighted_sum([[1.0], [2.0]], [2.0], [1.0, 3.0])


def test_phase_noise_known_answer():
    # (2 pi 1 GHz)^2 x 1e-30 / 2 is -107.05 dBc/Hz
    assert drivernoise.phase_noise_dbc(1e-30, 1e9) == pytest.approx(-107.046, abs=0.01)


def test_phase_noise_rejects_zero():
    with pytest.raises(ValueError):
        drivernoise.phase_noise_dbc([1e-30, 0.0], 1e9)


def test_phase_noise_from_impulse_sensitivity_of_an_rc_edge():
    # A charge q on a node of C moves an edge of slope s by q exp(-d/tau) / (C s), so a slow current of density I
    # moves it by I tau / (C s) per root hertz
    capacitance, slope, tau, current = 1e-12, 5e9, 100e-12, 1e-9
    edge = 0.3e-9 + 10 * PERIOD
    kicks = edge + 2 * PERIOD * np.arange(8) - DELAYS
    edges = kicked_edges(kicks, 3e-15, 1 / (capacitance * slope), tau)
    responses, before = drivernoise.kick_responses(kicks, 3e-15, edges, PERIOD, 0.3e-9)
    widths = drivernoise.cell_widths(-before, PERIOD)
    shift = drivernoise.weighted_sum(responses, np.full(8, current), widths)
    expected = current * tau / (capacitance * slope)
    assert shift == pytest.approx(expected, rel=0.15)
    assert drivernoise.phase_noise_dbc(shift ** 2, 1e9) == pytest.approx(
        10 * math.log10((2 * math.pi * 1e9 * expected) ** 2 / 2), abs=1.3)


def test_split_flicker_known_answer():
    coefficient, white = 1e-17, 1e-22
    low = math.sqrt(coefficient / 1e3 + white)
    high = math.sqrt(coefficient / 1e9 + white)
    found, floor = drivernoise.split_flicker(low, high, 1e3)
    assert found[0] == pytest.approx(coefficient, rel=1e-3)
    assert floor[0] == pytest.approx(white, rel=1e-3)


def test_split_flicker_rejects_negative_density():
    with pytest.raises(ValueError):
        drivernoise.split_flicker([-1e-10], [1e-11], 1e3)


# Period jitter

def test_period_variance_white_known_answer():
    # An edge shift a moves two periods, by a and -a
    variance = drivernoise.period_variance_white([[2.0], [1.0]], [4.0, 2.0], [0.5, 1.0])
    assert variance == pytest.approx(4.0 / 2 * 0.5 * 8 + 2.0 / 2 * 1.0 * 2)


def test_period_variance_white_matches_a_sampled_run():
    rng = np.random.default_rng(7)
    width, density, response = 1e-10, 1e-20, 2e3
    charges = rng.normal(0, math.sqrt(density / 2 * width), 200000)
    shifts = response * charges
    sampled = np.var(np.diff(shifts))
    assert drivernoise.period_variance_white([[response], [0.0]], [density, density], [width, width]) == \
        pytest.approx(sampled, rel=0.02)


def test_period_variance_white_rejects_garbled_widths():
    with pytest.raises(ValueError):
        drivernoise.period_variance_white([[1.0], [1.0]], [1.0, 1.0], [1.0, -1.0])


def test_period_variance_slow_flat_to_half_the_rate():
    # 4 A sin^2(pi f T) over 0 to 1/(2T) integrates to A / T
    frequencies = np.linspace(0, 1 / (2 * PERIOD), 20001)
    variance = drivernoise.period_variance_slow(frequencies, np.full(frequencies.size, 1e-33), PERIOD)
    assert variance == pytest.approx(1e-33 / PERIOD, rel=1e-4)


def test_period_variance_slow_ignores_a_slow_drift():
    frequencies = np.linspace(0, 1e3, 101)
    variance = drivernoise.period_variance_slow(frequencies, np.full(101, 1e-30), PERIOD)
    assert variance < 1e-30 * 1e3 * 1e-10


def test_period_variance_slow_rejects_unequal_lengths():
    with pytest.raises(ValueError):
        drivernoise.period_variance_slow([1.0, 2.0, 3.0], [1.0, 1.0], PERIOD)


# Gain and the irb limit

def test_pn_gain_sign_in_both_orders():
    assert drivernoise.pn_gain_db(-100.0, -110.0) == pytest.approx(10.0)
    assert drivernoise.pn_gain_db(-110.0, -100.0) == pytest.approx(-10.0)


def test_pn_gain_rejects_nan():
    with pytest.raises(ValueError):
        drivernoise.pn_gain_db(float("nan"), -100.0)


def test_irb_limit_gives_exactly_the_gain():
    fallback, rest, irb = 4.0, 0.5, 1.0
    limit = drivernoise.irb_noise_limit_db(fallback, rest, irb, -100.0, -110.0)
    scale = 10 ** ((limit - 10.0) / 10)
    assert 10 * math.log10(fallback / (rest + scale * irb)) == pytest.approx(6.0, abs=1e-9)
    assert limit == pytest.approx(10 + 10 * math.log10(4 / 10 ** 0.6 - 0.5), abs=1e-9)


def test_irb_limit_none_when_the_rest_is_too_loud():
    assert drivernoise.irb_noise_limit_db(4.0, 1.1, 1.0, -100.0, -110.0) is None


def test_irb_limit_rejects_missing_input():
    with pytest.raises(ValueError):
        drivernoise.irb_noise_limit_db(4.0, 0.5, 0.0, -100.0, -110.0)


# Nudged transients

def test_nudge_slope_known_answer_and_sign():
    base = {"rise_s": 7.0e-9, "fall_s": 7.5e-9, "vtail": 0.35}
    nudged = {"rise_s": 7.0e-9 - 0.3e-12, "fall_s": 7.5e-9 - 0.1e-12, "vtail": 0.354}
    slope, shift, step = drivernoise.nudge_slope(base, nudged, "vtail", PERIOD)
    assert slope == pytest.approx(-0.2e-12 / 0.004)
    assert drivernoise.nudge_slope(nudged, base, "vtail", PERIOD)[0] == pytest.approx(slope)


def test_nudge_slope_ignores_edges_counted_a_cycle_apart():
    base = {"rise_s": 7.0e-9, "fall_s": 7.5e-9, "vtail": 0.35}
    nudged = {"rise_s": 8.0e-9 - 0.3e-12, "fall_s": 7.5e-9 - 0.1e-12, "vtail": 0.354}
    assert drivernoise.nudge_slope(base, nudged, "vtail", PERIOD)[0] == pytest.approx(-0.2e-12 / 0.004)


def test_nudge_slope_pairs_opposite_edges_when_the_divider_starts_inverted():
    base = {"rise_s": 7.0e-9, "fall_s": 7.48e-9, "vtail": 0.35}
    nudged = {"rise_s": 8.48e-9 - 0.3e-12, "fall_s": 7.0e-9 - 0.1e-12, "vtail": 0.354}
    assert drivernoise.nudge_slope(base, nudged, "vtail", PERIOD)[0] == pytest.approx(-0.2e-12 / 0.004)


def test_nudge_slope_rejects_an_edge_far_from_both():
    base = {"rise_s": 7.0e-9, "fall_s": 7.5e-9, "vtail": 0.35}
    with pytest.raises(ValueError):
        drivernoise.nudge_slope(base, {"rise_s": 7.2e-9, "fall_s": 7.7e-9, "vtail": 0.36}, "vtail", PERIOD)


def test_nudge_slope_rejects_a_tiny_step():
    base = {"rise_s": 7.0e-9, "fall_s": 7.5e-9, "vtail": 0.35}
    with pytest.raises(ValueError):
        drivernoise.nudge_slope(base, dict(base, vtail=0.3502), "vtail", PERIOD)


def test_nudge_slope_rejects_a_missing_edge():
    base = {"rise_s": 7.0e-9, "fall_s": 7.5e-9, "vtail": 0.35}
    with pytest.raises(ValueError):
        drivernoise.nudge_slope(base, {"rise_s": 7.0e-9, "vtail": 0.36}, "vtail", PERIOD)


# The bench's noise tables and far offsets

def test_read_columns_keeps_the_first_of_a_repeated_name(tmp_path):
    table = tmp_path / "vtail.txt"
    table.write_text(" frequency frequency onoise_spectrum onoise_a onoise_a_id onoise_a_id\n"
                     " 1e3 1e3 2e-9 2e-9 1e-9 9e-9\n 1e9 1e9 1e-9 1e-9 5e-10 9e-9\n")
    columns = bench_noise.read_columns(table)
    print(f"read {len(columns)} columns from a table of six names")
    assert list(columns) == ["frequency", "onoise_spectrum", "onoise_a", "onoise_a_id"]
    assert columns["onoise_a_id"] == pytest.approx([1e-9, 5e-10])
    assert columns["frequency"] == pytest.approx([1e3, 1e9])


def test_read_columns_rejects_a_missing_value(tmp_path):
    table = tmp_path / "vtail.txt"
    table.write_text(" frequency onoise_spectrum onoise_a\n 1e3 2e-9\n 1e9 1e-9\n")
    with pytest.raises(bench_noise.sim.SimulationError):
        bench_noise.read_columns(table)


def test_read_columns_rejects_an_empty_table(tmp_path):
    table = tmp_path / "vtail.txt"
    table.write_text("")
    with pytest.raises(bench_noise.sim.SimulationError):
        bench_noise.read_columns(table)


def test_noise_offsets_reach_1_ghz():
    assert bench_noise.PLOT_HZ[0] == pytest.approx(1e3)
    assert bench_noise.PLOT_HZ[-1] == pytest.approx(1e9)
    assert np.diff(np.log10(bench_noise.PLOT_HZ)) == pytest.approx(np.full(60, 0.1))
    assert max(driver.FAR_HZ) == pytest.approx(1e9)


def test_at_offset_interpolates_in_log_frequency():
    assert driver.at_offset([1e6, 1e8], [-170.0, -150.0], 1e7) == pytest.approx(-160.0)

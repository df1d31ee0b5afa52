"""Jitter estimate tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import jitterlib  # noqa: E402
from model import jitter, loop, sim  # noqa: E402

BAND = np.geomspace(1e3, 1e9, 601)


# Integration

def test_flat_phase_noise_gives_the_closed_form():
    print("flat -120 dBc/Hz at 1 GHz over 10 kHz to 100 MHz")
    density = jitter.time_psd(np.full(BAND.size, -120.0), 1e9)
    expected = math.sqrt(2 * 1e-12 * (100e6 - 10e3)) / (2 * math.pi * 1e9)
    assert jitter.rms_jitter(BAND, density) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(2.2508e-12, rel=1e-4)


def test_twice_the_phase_noise_gives_root_two_the_jitter():
    print("L and L + 3.01 dB")
    low = jitter.rms_jitter(BAND, jitter.time_psd(np.full(BAND.size, -110.0), 1e9))
    high = jitter.rms_jitter(BAND, jitter.time_psd(np.full(BAND.size, -110.0 + 10 * math.log10(2)), 1e9))
    assert high / low == pytest.approx(math.sqrt(2), rel=1e-9)


def test_power_law_integrates_exactly():
    print("a / f^2 and a / f over the band")
    assert jitter.integrate(BAND, 1e-20 / BAND ** 2) == pytest.approx(1e-20 * (1 / 10e3 - 1 / 100e6), rel=1e-9)
    assert jitter.integrate(BAND, 1e-20 / BAND) == pytest.approx(1e-20 * math.log(1e4), rel=1e-9)


def test_band_edges_are_taken_as_asked():
    print("one decade against two")
    flat = np.full(BAND.size, 1e-30)
    assert jitter.integrate(BAND, flat, 1e6, 1e7) == pytest.approx(9e-24, rel=1e-9)
    assert jitter.integrate(BAND, flat, 1e6, 1e8) == pytest.approx(99e-24, rel=1e-9)


def test_phase_noise_and_time_density_round_trip():
    print("dBc/Hz to s2/Hz and back")
    values = np.array([-80.0, -100.0, -130.0])
    assert np.allclose(jitter.phase_noise_dbc(jitter.time_psd(values, 2e9), 2e9), values)
    assert jitter.phase_noise_dbc(jitter.time_psd(-100.0, 2e9), 1e9) == pytest.approx(-106.02, abs=0.01)


@pytest.mark.parametrize("frequencies, density", [
    ([1e3, 1e9], [1.0]),
    ([1e3, np.nan], [1.0, 1.0]),
    ([1e9, 1e3], [1.0, 1.0]),
    ([1e3, 1e9], [1.0, -1.0]),
    ([1e3], [1.0]),
    ("garbled", [1.0, 1.0]),
])
def test_garbled_spectrum_raises(frequencies, density):
    print("garbled spectrum", frequencies, density)
    with pytest.raises(ValueError):
        jitter.integrate(frequencies, density, 1e3, 1e9)


def test_band_outside_the_spectrum_raises():
    print("band beyond the data")
    with pytest.raises(ValueError):
        jitter.integrate([1e5, 1e9], [1.0, 1.0])
    with pytest.raises(ValueError):
        jitter.integrate(BAND, np.ones(BAND.size), 1e7, 1e6)


# Device noise

def test_white_and_flicker_fit():
    print("white 1e-22 A2/Hz with a 2 MHz corner")
    frequencies = np.geomspace(1e3, 1e9, 19)
    white, flicker = jitter.white_and_flicker(frequencies, 1e-22 + 2e-16 / frequencies)
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert flicker == pytest.approx(2e-16, rel=1e-6)


def test_spectrum_that_is_not_white_and_flicker_raises():
    print("a rising spectrum")
    frequencies = np.geomspace(1e3, 1e9, 19)
    with pytest.raises(ValueError):
        jitter.white_and_flicker(frequencies, 1e-30 * frequencies ** 2)
    with pytest.raises(ValueError):
        jitter.white_and_flicker(frequencies, np.zeros(frequencies.size))


def test_thermal_noise_and_edge_jitter_by_hand():
    print("4kTR of 1 kOhm and kT/C of 1 pF at 25 C")
    assert jitter.thermal_voltage_psd(1e3, 25.0) == pytest.approx(1.6466e-17, rel=1e-4)
    single = jitter.edge_jitter(1e-12, 1e9, 25.0, factor=2.0)
    assert single == pytest.approx(90.74e-15, rel=1e-3)
    assert jitter.edge_jitter(1e-12, 1e9, 25.0, factor=2.0, differential=True) == pytest.approx(
        math.sqrt(2) * single, rel=1e-12)
    assert jitter.edge_jitter(1e-12, 2e9, 25.0) == pytest.approx(single / 2, rel=1e-12)
    with pytest.raises(ValueError):
        jitter.edge_jitter(0.0, 1e9, 25.0)


# Impulse sensitivity

def synthetic_ring(shifts, period=500e-12, start=0.1e-9, spacing=3, cycles=None):
    """Crossings of a ring that each kick shifts at once, kicks a spacing plus a share of a cycle apart."""
    kicks = np.array([start + (5 + k * spacing + k / len(shifts)) * period for k in range(len(shifts))])
    cycles = cycles or int(5 + spacing * (len(shifts) + 2))
    rising = start + np.arange(cycles) * period
    falling = rising + period / 2
    for kick, shift in zip(kicks, shifts):
        rising = np.where(rising > kick, rising + shift, rising)
        falling = np.where(falling > kick, falling + shift, falling)
    return rising, falling, kicks


def test_kick_sensitivity_recovers_shifts_and_phases():
    print("six kicks of known shift")
    shifts = np.array([0.3e-12, -0.2e-12, 0.05e-12, 0.6e-12, -0.45e-12, 0.0])
    rising, falling, kicks = synthetic_ring(shifts)
    fit = jitter.kick_sensitivity(rising, falling, kicks, 2e-15, 1.25)
    assert fit.period == pytest.approx(500e-12, rel=1e-9)
    assert np.allclose(fit.sensitivity, shifts / 2e-15, atol=1e-3)
    # Each kick lands later in the cycle of a ring that the earlier kicks have already delayed
    before = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    assert np.allclose(fit.phase, np.arange(6) / 6 - before / 500e-12, atol=1e-9)


def test_kick_sensitivity_order_of_kicks_matters():
    print("the same shifts in the other order")
    shifts = np.array([0.6e-12, -0.45e-12, 0.1e-12])
    rising, falling, kicks = synthetic_ring(shifts[::-1])
    fit = jitter.kick_sensitivity(rising, falling, kicks, 1e-15, 1.25)
    assert np.allclose(fit.sensitivity * 1e-15, shifts[::-1], atol=1e-18)


def test_kicks_without_crossings_between_raise():
    print("kicks too close, crossings out of order, no crossing after the last kick")
    rising, falling, kicks = synthetic_ring([1e-13, 2e-13, 3e-13], spacing=1)
    with pytest.raises(ValueError):
        jitter.kick_sensitivity(rising, falling, kicks, 1e-15, 1.25)
    rising, falling, kicks = synthetic_ring([1e-13, 2e-13])
    with pytest.raises(ValueError):
        jitter.kick_sensitivity(rising[::-1], falling, kicks, 1e-15, 1.25)
    with pytest.raises(ValueError):
        jitter.kick_sensitivity(rising[:9], falling[:9], kicks, 1e-15, 1.25)
    with pytest.raises(ValueError):
        jitter.kick_sensitivity(rising, falling, kicks, 0.0, 1.25)


def test_periodic_interpolation_wraps():
    print("values at 0.1 and 0.9, asked at 0, 0.3, 0.95 and 1")
    values = jitter.periodic_interpolate([0.9, 0.1], [3.0, 1.0], np.array([0.0, 0.3, 0.95, 1.0]))
    assert np.allclose(values, [2.0, 1.5, 2.5, 2.0])


def test_sensitivity_to_phase_noise_by_hand():
    # A flat 0.5 ps/fC on one node with 1e-22 A2/Hz gives L = f0^2 h^2 S / (2 f^2): -103.0 dBc/Hz at 1 MHz from 2 GHz
    print("flat sensitivity, white noise, one node")
    points = 24
    white, flicker = jitter.ring_coefficients(np.full(points, 500.0), np.full((1, points), 1e-22),
                                              np.zeros((1, points)), 1)
    assert white == pytest.approx(2.5e-17, rel=1e-12)
    assert flicker == 0
    level = jitter.phase_noise_dbc(jitter.drift_psd(np.array([1e6]), white, flicker), 2e9)[0]
    assert level == pytest.approx(10 * math.log10(5e-11), abs=1e-6)
    assert level == pytest.approx(-103.01, abs=0.01)


def test_flicker_follows_the_mean_sensitivity_with_its_sign():
    print("a sensitivity that averages to zero, then one that does not")
    phases = np.arange(24) / 24
    odd = 500.0 * np.sin(2 * math.pi * phases)
    flat = np.full((1, 24), 1e-16)
    _, flicker = jitter.ring_coefficients(odd, np.zeros((1, 24)), flat, 8)
    assert flicker == pytest.approx(0.0, abs=1e-20)
    _, flicker = jitter.ring_coefficients(odd + 200.0, np.zeros((1, 24)), flat, 8)
    assert flicker == pytest.approx(8 * 200.0 ** 2 * 1e-16, rel=1e-9)
    _, negative = jitter.ring_coefficients(-(odd + 200.0), np.zeros((1, 24)), flat, 8)
    assert negative == pytest.approx(flicker, rel=1e-12)


def test_groups_and_nodes_add_in_power():
    print("two groups against one, eight nodes against one")
    one = jitter.ring_coefficients(np.full(4, 100.0), np.full((1, 4), 1e-22), np.full((1, 4), 1e-16), 1)
    two = jitter.ring_coefficients(np.full(4, 100.0), np.full((2, 4), 1e-22), np.full((2, 4), 1e-16), 1)
    eight = jitter.ring_coefficients(np.full(4, 100.0), np.full((1, 4), 1e-22), np.full((1, 4), 1e-16), 8)
    assert two == pytest.approx((2 * one[0], 2 * one[1]))
    assert eight == pytest.approx((8 * one[0], 8 * one[1]))


def test_garbled_device_noise_raises():
    print("negative noise, a missing point, a count of nodes that is not one")
    with pytest.raises(ValueError):
        jitter.ring_coefficients(np.ones(4), -np.ones((1, 4)), np.zeros((1, 4)), 8)
    with pytest.raises(ValueError):
        jitter.ring_coefficients(np.ones(4), np.ones((1, 3)), np.zeros((1, 3)), 8)
    with pytest.raises(ValueError):
        jitter.ring_coefficients(np.ones(4), np.ones((1, 4)), np.zeros((1, 4)), 0)


# Loop transfers

def test_ring_noise_is_high_passed_and_input_noise_low_passed():
    print("transfers at 10 kHz, 20 kHz and 300 MHz")
    carried = jitter.transfers(loop.LoopParams(), np.array([10e3, 20e3, 300e6]))
    assert carried["ring"][0] < 1e-5
    assert carried["edges"][0] == pytest.approx(1.0, abs=1e-3)
    assert carried["filter"][0] == pytest.approx(1.0, abs=0.1)
    assert carried["ring"][2] == pytest.approx(1.0, abs=0.1)
    assert carried["edges"][2] < 0.01
    assert carried["filter"][2] < 0.01
    # A type-II loop takes the ring's noise down by 40 dB a decade below its zero
    assert carried["ring"][1] / carried["ring"][0] == pytest.approx(16.0, rel=0.05)


def test_transfers_follow_the_pump_current():
    print("half the pump current widens the ring's share")
    frequency = np.array([1e6])
    full = jitter.transfers(loop.LoopParams(), frequency)["ring"][0]
    half = jitter.transfers(loop.LoopParams(icp=25e-6), frequency)["ring"][0]
    assert half > 3 * full


def test_loop_gain_takes_the_settled_gain_low_and_the_held_gain_high():
    print("doublet of 1.3 and 2.1 GHz/V at 100 ns, at 1 kHz and 200 MHz")
    fed = loop.LoopParams(kvco=2.1e9, kvco_settled=1.3e9, tau_supply=100e-9)
    frequencies = np.array([1e3, 200e6])
    ratio = jitter.continuous_gain(fed, frequencies) / jitter.continuous_gain(loop.LoopParams(kvco=2.1e9), frequencies)
    assert abs(ratio[0]) == pytest.approx(1.3 / 2.1, rel=1e-4)
    assert abs(ratio[1]) == pytest.approx(1.0, rel=1e-4)


def test_alias_sum_of_a_double_integrator_by_hand():
    # With R near zero the loop is Icp Kvco / (N Ct s^2), whose sum over the aliases is
    # -Icp Kvco / (4 N Ct fref^2 sin^2(pi f / fref))
    print("double integrator at 10, 60 and 110 MHz")
    params = loop.LoopParams(r=1e-6)
    frequencies = np.array([10e6, 60e6, 110e6])
    expected = -params.icp * params.kvco / (4 * params.n * params.c_total * params.fref ** 2
                                            * np.sin(math.pi * frequencies / params.fref) ** 2)
    assert np.allclose(jitter.sampled_gain(params, frequencies).real, expected, rtol=1e-3)
    assert np.allclose(jitter.sampled_gain(params, frequencies).imag, 0.0, atol=1e-6 * np.abs(expected))


def test_sampled_loop_meets_the_continuous_one_at_low_offset():
    print("sampled against continuous at 100 kHz and 60 MHz")
    params = loop.LoopParams()
    frequencies = np.array([100e3, 60e6])
    ratio = jitter.sampled_gain(params, frequencies) / jitter.continuous_gain(params, frequencies)
    assert abs(ratio[0] - 1) < 1e-3
    assert abs(ratio[1] - 1) > 0.1
    with pytest.raises(ValueError):
        jitter.sampled_gain(params, np.array([250e6]))
    with pytest.raises(ValueError):
        jitter.sampled_gain(params, np.array([-1e6]))


def test_pump_noise_scales_with_its_on_time():
    print("duty 1 % against 2 %, white and 1/f apart")
    params = loop.LoopParams()
    frequency = np.array([1e6])
    white_1 = jitter.pump_input_psd(frequency, 1e-22, 0.0, 0.01, params)[0]
    white_2 = jitter.pump_input_psd(frequency, 1e-22, 0.0, 0.02, params)[0]
    flicker_1 = jitter.pump_input_psd(frequency, 0.0, 1e-16, 0.01, params)[0]
    flicker_2 = jitter.pump_input_psd(frequency, 0.0, 1e-16, 0.02, params)[0]
    assert white_2 / white_1 == pytest.approx(2.0)
    assert flicker_2 / flicker_1 == pytest.approx(4.0)
    assert white_1 == pytest.approx(0.01 * 1e-22 * (4e-9 / 50e-6) ** 2, rel=1e-12)
    with pytest.raises(ValueError):
        jitter.pump_input_psd(frequency, 1e-22, 0.0, 0.0, params)


def test_resistor_noise_by_hand():
    print("4kT/R at the pump node above the zero")
    params = loop.LoopParams()
    density = jitter.resistor_input_psd(np.array([1e9]), params, 25.0)[0]
    expected = 4 * jitter.BOLTZMANN * 298.15 / params.r * (params.period / params.icp) ** 2
    assert density == pytest.approx(expected, rel=1e-3)
    low = jitter.resistor_input_psd(np.array([1e3]), params, 25.0)[0]
    assert low < expected * 1e-3


def test_white_edges_by_hand():
    print("50 fs edges at 1 GHz over 10 kHz to 100 MHz")
    density = jitter.edge_psd(BAND, 50e-15, 1e9)
    assert jitter.rms_jitter(BAND, density) == pytest.approx(50e-15 * math.sqrt(2 * (100e6 - 10e3) / 1e9), rel=1e-9)
    assert jitter.edge_psd(np.array([600e6]), 50e-15, 1e9)[0] == 0
    with pytest.raises(ValueError):
        jitter.edge_psd(BAND, float("nan"), 1e9)


def test_budget_adds_in_power_and_keeps_the_names():
    print("a budget of a ring and nothing else, then with a driver")
    params = loop.LoopParams()
    band = np.geomspace(1e3, 3e8, 551)
    zero = np.zeros(band.size)
    ring = jitter.drift_psd(band, 1e-17, 0.0)
    alone = jitter.budget(band, params, ring, zero, zero, zero, 0.0, 0.0, 0.0, 1e9)
    assert [source.name for source in alone] == ["ring", "ring feed", "filter resistor", "pump", "dividers", "driver"]
    assert alone[0].jitter < jitter.rms_jitter(band, ring)
    fed = jitter.budget(band, params, zero, ring, zero, zero, 0.0, 0.0, 0.0, 1e9)
    assert fed[1].jitter == pytest.approx(alone[0].jitter, rel=1e-12)
    assert fed[0].jitter < 1e-100
    driven = jitter.budget(band, params, ring, zero, zero, zero, 0.0, 0.0, 100e-15, 1e9)
    assert jitter.total_jitter(driven) ** 2 == pytest.approx(
        alone[0].jitter ** 2 + (100e-15 * math.sqrt(2 * (100e6 - 10e3) / 1e9)) ** 2, rel=1e-6)
    with pytest.raises(ValueError):
        jitter.total_jitter([])


def test_feed_noise_by_hand():
    print("1 pA/rtHz into 10 mS at 5 GHz/V, 100 ns, on a 2 GHz ring, at 100 kHz and 10 MHz")
    frequencies = np.array([100e3, 10e6])
    density = jitter.feed_psd(frequencies, np.full(2, 1e-24), 5e9, 10e-3, 100e-9, 2e9)
    omega = 2 * math.pi * frequencies
    expected = 1e-24 * (5e9 / 10e-3) ** 2 / (1 + (omega * 100e-9) ** 2) / (2e9 * omega) ** 2
    assert density == pytest.approx(expected, rel=1e-12)
    # Above 1 / (2 pi tau) the node takes 20 dB a decade off the frequency noise
    flat = jitter.feed_psd(frequencies, np.full(2, 1e-24), 5e9, 10e-3, 0.0, 2e9)
    assert flat[1] / density[1] == pytest.approx(1 + (2 * math.pi * 10e6 * 100e-9) ** 2, rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (np.full(2, -1e-24), 5e9, 10e-3, 100e-9, 2e9),
    (np.full(2, 1e-24), 5e9, 0.0, 100e-9, 2e9),
    (np.full(2, 1e-24), 5e9, 10e-3, math.nan, 2e9),
    (np.full(3, 1e-24), 5e9, 10e-3, 100e-9, 2e9),
])
def test_garbled_feed_noise_raises(arguments):
    print("garbled feed noise", arguments[1:])
    with pytest.raises(ValueError):
        jitter.feed_psd(np.array([1e5, 1e7]), *arguments)


# Supply spur

def test_open_spur_of_the_ring_on_vdd():
    print("3.13 MHz of ring deviation at 50 MHz, halved at the LO")
    assert jitter.open_spur_dbc(3.13e6, 50e6) == pytest.approx(-36.1, abs=0.05)
    assert jitter.open_spur_dbc(3.13e6, 10e6) == pytest.approx(-36.1 + 20 * math.log10(5), abs=0.05)
    assert jitter.open_spur_dbc(3.13e6, 50e6, divide=1) == pytest.approx(-36.1 + 20 * math.log10(2), abs=0.05)


def test_loop_term_of_a_double_integrator_by_hand():
    # With R near zero, G = -A / f^2 and its alias sum L = -A / (fref^2 sin^2(pi f / fref)), so the ring's term is
    # 1 - G / (1 + L)
    print("double integrator at 10 and 50 MHz")
    params = loop.LoopParams(r=1e-6)
    scale = params.icp * params.kvco / (4 * math.pi ** 2 * params.n * params.c_total)
    for frequency in (10e6, 50e6):
        continuous = -scale / frequency ** 2
        sampled = -scale * math.pi ** 2 / (params.fref ** 2 * math.sin(math.pi * frequency / params.fref) ** 2)
        expected = 20 * math.log10(abs(1 - continuous / (1 + sampled)))
        assert jitter.loop_term_db(params, frequency) == pytest.approx(expected, abs=0.01)


def test_old_loop_suppresses_at_10_and_peaks_at_50_mhz():
    print("the loop of the ring on vdd at tt: 1.702 GHz/V, 50.09 uA")
    params = loop.LoopParams(kvco=1.702e9, icp=50.09e-6)
    suppression = jitter.loop_term_db(params, 10e6)
    peak = jitter.loop_term_db(params, 50e6)
    assert -3.0 < suppression < -1.0
    assert 0.5 < peak < 2.0
    total = jitter.supply_spur_dbc(3.13e6, 50e6, params)
    assert total == pytest.approx(jitter.open_spur_dbc(3.13e6, 50e6) + peak, abs=1e-12)


@pytest.mark.parametrize("deviation, ripple", [(0.0, 10e6), (-1e6, 10e6), (math.nan, 10e6), (1e6, 0.0),
                                               (1e6, -10e6)])
def test_garbled_spur_inputs_raise(deviation, ripple):
    print("garbled spur input", deviation, ripple)
    with pytest.raises(ValueError):
        jitter.supply_spur_dbc(deviation, ripple, loop.LoopParams())


# Bench inputs

def test_missing_block_parameters_raise(tmp_path):
    print("block parameters without the pump")
    with pytest.raises(ValueError):
        jitterlib.estimate({"band": 11, "vlock": 0.41}, tmp_path)


def test_garbled_noise_file_raises(tmp_path):
    print("a noise file with text in it, and an empty one")
    path = tmp_path / "noise.dat"
    path.write_text("frequency onoise_spectrum\n1e3 nonsense\n")
    with pytest.raises((ValueError, sim.SimulationError)):
        jitterlib.read_spectrum(path)
    path.write_text("")
    with pytest.raises(sim.SimulationError):
        jitterlib.read_spectrum(path)


def test_kick_plan_covers_the_cycle():
    print("30 kicks over one cycle of phase")
    times = jitterlib.kick_plan(500e-12)
    phases = np.mod(times / 500e-12, 1.0)
    assert len(times) == jitterlib.KICKS
    assert np.allclose(np.sort(phases), np.arange(jitterlib.KICKS) / jitterlib.KICKS, atol=1e-9)


# Worst supply spur

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_spur_takes_the_larger_deviation_in_either_order(order):
    print("two points, 60 and 120 kHz at 10 MHz and 30 and 15 kHz at 50 MHz, in order", order)
    params = loop.LoopParams()
    points = [{10e6: 60e3, 50e6: 30e3}, {10e6: 120e3, 50e6: 15e3}]
    spurs, worst = jitter.worst_spurs([points[index] for index in order], params, (10e6, 50e6))
    assert worst[10e6] == pytest.approx(jitter.supply_spur_dbc(120e3, 10e6, params), abs=1e-12)
    assert worst[50e6] == pytest.approx(jitter.supply_spur_dbc(30e3, 50e6, params), abs=1e-12)
    assert worst[10e6] - min(spur[10e6] for spur in spurs) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_worst_spur_reads_tones_written_as_text():
    print("tones as JSON keys")
    params = loop.LoopParams()
    _, worst = jitter.worst_spurs([{"10000000.0": 60e3, "50000000.0": 30e3}], params, (10e6, 50e6))
    assert worst[10e6] == pytest.approx(jitter.supply_spur_dbc(60e3, 10e6, params), abs=1e-12)


@pytest.mark.parametrize("points", [[], [{10e6: 60e3}], [{10e6: 60e3, 50e6: math.nan}], [{10e6: 60e3, 20e6: 1e3}]])
def test_garbled_spur_points_raise(points):
    print("garbled spur points", points)
    with pytest.raises(ValueError):
        jitter.worst_spurs(points, loop.LoopParams(), (10e6, 50e6))

"""Loop model tests"""

import itertools
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model.loop import LoopParams, bandwidth_and_margin, settle, z_response

PERIOD = 4e-9


# Linear loop

def test_plan_bandwidth_and_margin():
    crossover, margin = bandwidth_and_margin(LoopParams())
    assert crossover == pytest.approx(10e6, rel=0.05)
    assert margin > 60


def test_margin_matches_exact_delay():
    params = LoopParams()
    crossover, margin = bandwidth_and_margin(params)
    s = 2j * math.pi * crossover
    impedance = (1 + s * params.r * params.c1) / (s * params.c_total * (1 + s * params.tau))
    gain = params.icp * params.kvco * impedance / (params.n * s) * np.exp(-s * PERIOD / 2)
    assert abs(gain) == pytest.approx(1, abs=1e-3)
    assert 180 + math.degrees(np.angle(gain)) == pytest.approx(margin, abs=0.1)


def test_margin_over_plan_spread():
    margins = []
    for kvco, scale, pump in itertools.product([1.0e9, 2.0e9], [0.8, 1.2], [0.9, 1.1]):
        params = LoopParams(kvco=kvco, r=7.1e3 * scale, c1=13.4e-12 * scale, c2=0.37e-12 * scale, icp=50e-6 * pump)
        margins.append(bandwidth_and_margin(params)[1])
    assert min(margins) > 52


@pytest.mark.parametrize("c1, c2, low, high", [(13.4e-12, 0.37e-12, 60, 70), (0.37e-12, 13.4e-12, -10, 0)])
def test_margin_with_filter_capacitors_either_way(c1, c2, low, high):
    _, margin = bandwidth_and_margin(LoopParams(c1=c1, c2=c2, kvco=1.676e9))
    assert low < margin < high


def test_z_response_starts_at_step_and_settles():
    response = z_response(LoopParams(), 400, step_s=20e-12)
    assert response[0] == 20e-12
    assert 0 < response[1] < 20e-12
    assert abs(response[-1]) < 1e-15


# Event-driven loop

def test_settle_matches_z_response_for_small_step():
    params = LoopParams()
    run = settle(params, 5e-12, 300)
    linear = z_response(params, 300, step_s=5e-12)
    assert np.max(np.abs(run.error - linear)) < 0.02 * 5e-12


def test_first_cycle_matches_direct_integration():
    params = LoopParams()
    phase0 = 0.45 * PERIOD
    run = settle(params, phase0, 2)

    def slope(current):
        def derivative(t, state):
            v1, v2, phase = state
            flow = (v2 - v1) / params.r
            return [flow / params.c1, (current - flow) / params.c2,
                    (params.f_start + params.kvco * (v2 - 0.42)) / params.n]
        return derivative

    def fb_edge(t, state):
        return state[2]
    fb_edge.terminal = True

    # Integrate the up pulse to the fb edge, the reset, then the idle rest of the cycle
    # Keep the step short, since the solver's event search is otherwise coarser than the model
    start = [0.42, 0.42, -phase0 * params.f_start / params.n]
    tolerances = dict(method="DOP853", rtol=1e-12, atol=1e-15, max_step=1e-12)
    pulse = solve_ivp(slope(params.icp), (0, PERIOD), start, events=fb_edge, **tolerances)
    edge = pulse.t_events[0][0]
    reset = solve_ivp(slope(0.0), (edge, edge + params.t_reset), pulse.y_events[0][0], **tolerances)
    rest = solve_ivp(slope(0.0), (edge + params.t_reset, PERIOD), reset.y[:, -1], **tolerances)
    assert run.error[0] == pytest.approx(edge, abs=1e-17)
    assert run.vctrl[1] == pytest.approx(rest.y[1, -1], abs=1e-9)


def test_zero_error_stays_zero():
    run = settle(LoopParams(), 0.0, 100)
    assert np.max(np.abs(run.error)) < 1e-16
    assert run.vctrl == pytest.approx(np.full(100, 0.42), abs=1e-12)
    assert not run.slips.any()


@pytest.mark.parametrize("phase0, sign", [(20e-12, 1), (-20e-12, -1)])
def test_late_fb_raises_vctrl(phase0, sign):
    run = settle(LoopParams(), phase0, 200)
    assert sign * (run.vctrl[1] - 0.42) > 1e-4
    assert sign * run.error[1] > 0
    assert abs(run.error[1]) < abs(phase0)
    assert abs(run.error[-1]) < 1e-15


@pytest.mark.parametrize("share", [0.45, -0.45, 0.9, -0.9])
def test_large_step_without_slip(share):
    run = settle(LoopParams(), share * PERIOD, 400)
    assert not run.slips.any()
    assert abs(run.error[-1]) < 1e-15


@pytest.mark.parametrize("share, slipped", [(1.2, 1), (-1.2, -1)])
def test_step_beyond_a_period_slips(share, slipped):
    run = settle(LoopParams(), share * PERIOD, 400)
    assert run.slips[-1] == slipped
    assert abs(run.error[-1]) < 1e-15


@pytest.mark.parametrize("f_start", [2.05e9, 1.95e9])
def test_frequency_error_pulled_in(f_start):
    params = LoopParams()
    run = settle(params, 0.0, 600, f_start_hz=f_start)
    assert np.sign(run.vctrl[2] - 0.42) == np.sign(2e9 - f_start)
    assert np.max(np.abs(run.error[-32:])) < 1e-15
    assert run.vctrl[-1] == pytest.approx(0.42 + (2e9 - f_start) / params.kvco, abs=1e-6)


def test_large_frequency_error_slips_then_locks():
    run = settle(LoopParams(), 0.0, 1500, f_start_hz=3.0e9)
    assert run.slips[-1] < 0
    assert np.max(np.abs(run.error[-32:])) < 1e-15


@pytest.mark.parametrize("mismatch", [0.1, -0.1])
def test_pump_mismatch_leaves_static_error(mismatch):
    params = LoopParams(mismatch=mismatch)
    run = settle(params, 0.0, 600)
    if mismatch > 0:
        expected = -(params.icp_up - params.icp_down) * params.t_reset / params.icp_down
    else:
        expected = (params.icp_down - params.icp_up) * params.t_reset / params.icp_up
    assert run.error[-1] == pytest.approx(expected, rel=1e-3)


# Parameters

def test_params_from_currents():
    params = LoopParams.from_currents(52e-6, 48e-6)
    assert params.icp == pytest.approx(50e-6)
    assert params.icp_up == pytest.approx(52e-6)
    assert params.icp_down == pytest.approx(48e-6)


@pytest.mark.parametrize("field, value", [("kvco", -1.41e9), ("c1", 0.0), ("r", math.nan), ("t_reset", 5e-9)])
def test_params_garbled_raise(field, value):
    with pytest.raises(ValueError):
        LoopParams(**{field: value})


def test_settle_garbled_input_raises():
    with pytest.raises(ValueError):
        settle(LoopParams(), math.nan, 10)
    with pytest.raises(ValueError):
        settle(LoopParams(), 0.0, 0)


# The ring's supply doublet

HELD = 2.1e9
SETTLED = 1.3e9


def doublet(tau):
    return LoopParams(kvco=HELD, kvco_settled=SETTLED, tau_supply=tau)


def test_no_supply_time_constant_gives_the_settled_loop():
    print("tau 0 against a plain loop at the settled gain")
    plain = LoopParams(kvco=SETTLED)
    fed = doublet(0.0)
    assert bandwidth_and_margin(fed) == pytest.approx(bandwidth_and_margin(plain), rel=1e-9)
    assert np.max(np.abs(z_response(fed, 300, 5e-12) - z_response(plain, 300, 5e-12))) < 1e-20
    assert np.max(np.abs(settle(fed, 20e-12, 300).error - settle(plain, 20e-12, 300).error)) < 1e-19


@pytest.mark.parametrize("tau, near, far", [(1.0, HELD, SETTLED), (1e-12, SETTLED, HELD)])
def test_phase_step_follows_the_held_or_the_settled_gain(tau, near, far):
    print(f"phase step with tau {tau:g} s against the loops at {near:.3g} and {far:.3g} Hz/V")
    run = settle(doublet(tau), 20e-12, 200).error
    close = settle(LoopParams(kvco=near), 20e-12, 200).error
    other = settle(LoopParams(kvco=far), 20e-12, 200).error
    assert np.max(np.abs(run - close)) < 0.01 * 20e-12
    assert np.max(np.abs(run - other)) > 0.1 * 20e-12


def test_doublet_moves_the_crossover_to_the_held_gain():
    print("bandwidth with tau 100 ns between the settled and held loops, and the gain at crossover by hand")
    params = doublet(100e-9)
    crossover, margin = bandwidth_and_margin(params)
    low, high = (bandwidth_and_margin(LoopParams(kvco=gain))[0] for gain in (SETTLED, HELD))
    assert low < crossover < high
    s = 2j * math.pi * crossover
    impedance = (1 + s * params.r * params.c1) / (s * params.c_total * (1 + s * params.tau))
    ring = (SETTLED + HELD * s * 100e-9) / (1 + s * 100e-9)
    gain = params.icp * ring * impedance / (params.n * s) * np.exp(-s * PERIOD / 2)
    assert abs(gain) == pytest.approx(1, abs=1e-3)
    assert 180 + math.degrees(np.angle(gain)) == pytest.approx(margin, abs=0.1)


def test_doublet_settle_matches_z_response_for_small_step():
    print("event-driven against sampled-linear loop with tau 100 ns")
    params = doublet(100e-9)
    run = settle(params, 5e-12, 600)
    linear = z_response(params, 600, step_s=5e-12)
    assert np.max(np.abs(run.error - linear)) < 0.02 * 5e-12
    assert abs(run.error[-1]) < 1e-15


@pytest.mark.parametrize("f_settled", [None, 2.01e9])
def test_two_cycles_with_vring_match_direct_integration(f_settled):
    print(f"two cycles of a 0.45-period step with vring's state, settled at {f_settled} Hz, against an ODE solver")
    params = LoopParams(kvco=HELD, kvco_settled=SETTLED, tau_supply=100e-9, f_settled=f_settled)
    settled = params.f_start if f_settled is None else f_settled
    phase0 = 0.45 * PERIOD
    run = settle(params, phase0, 2)
    pull = HELD - SETTLED

    def slope(current):
        def derivative(t, state):
            v1, v2, phase, offset = state
            flow = (v2 - v1) / params.r
            return [flow / params.c1, (current - flow) / params.c2,
                    (settled + HELD * (v2 - 0.42) + offset) / params.n,
                    -(offset + pull * (v2 - 0.42)) / params.tau_supply]
        return derivative

    def edge(count):
        def crossing(t, state):
            return state[2] - count
        crossing.terminal = True
        return crossing

    # Integrate the up pulse, the reset and the idle rest, then the next cycle's up pulse
    tolerances = dict(method="DOP853", rtol=1e-12, atol=1e-15, max_step=1e-12)
    start = [0.42, 0.42, -phase0 * params.f_start / params.n, params.f_start - settled]
    pulse = solve_ivp(slope(params.icp), (0, PERIOD), start, events=edge(0), **tolerances)
    first = pulse.t_events[0][0]
    reset = solve_ivp(slope(0.0), (first, first + params.t_reset), pulse.y_events[0][0], **tolerances)
    rest = solve_ivp(slope(0.0), (first + params.t_reset, PERIOD), reset.y[:, -1], **tolerances)
    second = solve_ivp(slope(params.icp), (PERIOD, 2 * PERIOD), rest.y[:, -1], events=edge(1), **tolerances)
    assert run.error[0] == pytest.approx(first, abs=1e-17)
    assert run.error[1] == pytest.approx(second.t_events[0][0] - PERIOD, abs=5e-17)
    assert run.vctrl[1] == pytest.approx(rest.y[1, -1], abs=1e-9)


@pytest.mark.parametrize("field, value", [("kvco_settled", -1.3e9), ("kvco_settled", math.inf),
                                          ("tau_supply", -1e-9), ("tau_supply", math.nan), ("f_settled", 0.0),
                                          ("f_settled", math.nan)])
def test_garbled_supply_fields_raise(field, value):
    with pytest.raises(ValueError):
        LoopParams(**{field: value})


# A ring that starts before its vring has settled

def test_start_at_the_settled_frequency_is_the_settled_start():
    print("f_settled equal to f_start against f_settled left out")
    run = settle(LoopParams(kvco=HELD, kvco_settled=SETTLED, tau_supply=80e-9, f_settled=2e9), 300e-12, 300).error
    plain = settle(doublet(80e-9), 300e-12, 300).error
    assert np.max(np.abs(run - plain)) == 0


def test_drifting_ring_locks_where_its_settled_frequency_asks():
    print("ring from 1.981 GHz drifting to 1.988 GHz with tau 80 ns, against a ring started settled at 1.981 GHz")
    drifting = LoopParams(kvco=HELD, kvco_settled=SETTLED, tau_supply=80e-9, f_start=1.981e9, f_settled=1.988e9)
    run = settle(drifting, 300e-12, 600)
    assert np.max(np.abs(run.error[-32:])) < 1e-15
    assert run.vctrl[-1] == pytest.approx(0.42 + (2e9 - 1.988e9) / SETTLED, abs=1e-6)

    # Check that the drift does part of the loop's work against a ring that stays at 1.981 GHz
    slow = settle(LoopParams(kvco=HELD, kvco_settled=SETTLED, tau_supply=80e-9, f_start=1.981e9), 300e-12, 600)
    assert np.all(run.error[10:80] < slow.error[10:80])


def test_start_off_the_settled_frequency_without_tau_raises():
    with pytest.raises(ValueError):
        settle(LoopParams(f_start=1.981e9, f_settled=1.988e9), 300e-12, 10)

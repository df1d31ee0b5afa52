"""Loop bench checks of the two-run form: ring fit, correction sign, the transistor run's figures, combination"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

PERIOD = 4e-9
VDD = 0.7
N_RING = 8


# Ring fit

def points(voltages, frequency, current, vring=lambda v: 0.46 - 0.3 * (v - 0.42)):
    return [{"vctrl": v, "frequency": frequency(v), "control_current": current(v), "vring": vring(v)}
            for v in voltages]


def ring_found(ring_points, **changes):
    found = {"ring_points": ring_points, "vpreset": 0.42, "vlock": 0.44, "vdd": VDD, "ring_cin": 18e-15,
             "fb_rise": 25e-12, "kvco": 2.1e9, "kvco_settled": 1.3e9, "tau_supply": 100e-9,
             "vring": 0.454,
             "dc_pushing": 0.5e9, "supply_response": {"10000000.0": 0.09e9, "50000000.0": 0.04e9}}
    return dict(found, **changes)


def test_ring_model_recovers_a_line_and_a_leak():
    def frequency(v):
        return 2.0e9 + 1.3e9 * (v - 0.42)

    def current(v):
        return 100e-9 + 1e-6 * (v - 0.42)

    ring = loop.ring_model(ring_found(points([0.41, 0.43, 0.44, 0.46], frequency, current)))
    assert ring["f0"] == pytest.approx(2.0e9, rel=1e-9)
    assert ring["k1"] == 1.3e9 and ring["k2"] == 0.0
    assert ring["ileak"] == pytest.approx(100e-9, rel=1e-6)
    assert ring["gleak"] == pytest.approx(1e-6, rel=1e-6)
    assert ring["v0"] == 0.42 and ring["cin"] == 18e-15
    # fb = vdd/2 (1 + tanh(sharp sin(pi/4 phase))) crosses 10 and 90 % where sharp sin = -+atanh(0.8)
    theta = math.asin(math.atanh(0.8) / ring["sharp"])
    assert 2 * theta / (math.pi / 4 * 2.0e9) == pytest.approx(25e-12, rel=0.01)


def test_ring_model_takes_the_gain_over_a_noisy_chord():
    # Points 1 MHz off their line would give a chord of 1.2 GHz/V; the settled gain holds the slope at 1.3 GHz/V
    found = ring_found([{"vctrl": 0.42, "frequency": 2.0005e9, "control_current": 0.0, "vring": 0.46},
                        {"vctrl": 0.43, "frequency": 2.0125e9, "control_current": 0.0, "vring": 0.457}],
                       vlock=0.43)
    ring = loop.ring_model(found)
    assert ring["k1"] == 1.3e9 and ring["k2"] == 0.0
    assert ring["f0"] == pytest.approx(2.0e9, rel=1e-9)


def test_ring_model_holds_the_measured_gain_through_vring():
    # Settled gain 1.3 GHz/V, held 2.1 GHz/V: kring times the slope makes up the rest
    found = ring_found(points([0.41, 0.43, 0.44, 0.46], lambda v: 2e9 + 1.3e9 * (v - 0.42), lambda v: 0.0))
    ring = loop.ring_model(found)
    assert ring["slope"] == pytest.approx(-0.3, rel=1e-6) and ring["vring0"] == pytest.approx(0.46, rel=1e-9)
    assert ring["k1"] - ring["kring"] * ring["slope"] == pytest.approx(2.1e9, rel=1e-9)
    assert ring["kring"] == pytest.approx(0.8e9 / 0.3, rel=1e-6)
    assert loop.ring_model(dict(found, kvco=1.7e9))["kring"] == pytest.approx(0.4e9 / 0.3, rel=1e-6)
    assert (ring["push"] + ring["lag"]) * ring["kring"] + ring["direct"] == pytest.approx(0.5e9, rel=1e-9)
    assert ring["tau"] == 100e-9 and ring["vdda0"] == VDD


def test_ring_model_refuses_a_rising_vring():
    found = ring_found(points([0.41, 0.43], lambda v: 2e9 + 1.3e9 * (v - 0.42), lambda v: 0.0,
                              vring=lambda v: 0.46 + 0.3 * (v - 0.42)))
    with pytest.raises(ValueError):
        loop.ring_model(found)


@pytest.mark.parametrize("rise", [0.0, -25e-12, 200e-12, math.nan])
def test_ring_model_garbled_rise_fails(rise):
    found = ring_found(points([0.41, 0.43], lambda v: 2e9 + 1.3e9 * (v - 0.42), lambda v: 0.0), fb_rise=rise)
    with pytest.raises(ValueError):
        loop.ring_model(found)


@pytest.mark.parametrize("bad", [
    points([0.41], lambda v: 2e9, lambda v: 0.0),
    points([0.41, 0.41], lambda v: 2e9, lambda v: 0.0),
    points([0.41, 0.43], lambda v: 2e9, lambda v: math.nan),
    points([0.41, 0.43], lambda v: -2e9, lambda v: 0.0),
    points([0.41, 0.43], lambda v: 2e9, lambda v: 0.0, vring=lambda v: math.nan),
    [{"vctrl": 0.41, "frequency": 2e9, "control_current": 0.0}, {"vctrl": 0.43, "frequency": 2e9,
                                                                  "control_current": 0.0}],
])
def test_ring_model_garbled_points_fail(bad):
    with pytest.raises(ValueError):
        loop.ring_model(ring_found(bad))


@pytest.mark.parametrize("key", ["ring_cin", "kvco", "kvco_settled", "tau_supply", "dc_pushing", "supply_response"])
def test_ring_model_missing_figure_fails(key):
    found = ring_found(points([0.41, 0.43], lambda v: 2e9 + 1.3e9 * (v - 0.42), lambda v: 0.0))
    del found[key]
    with pytest.raises(KeyError):
        loop.ring_model(found)


def test_ring_model_with_the_supply_held_has_no_supply_terms():
    found = ring_found(points([0.41, 0.43], lambda v: 2e9 + 1.3e9 * (v - 0.42), lambda v: 0.0), supply_held=True)
    del found["dc_pushing"], found["supply_response"]
    ring = loop.ring_model(found)
    assert ring["push"] == 0 and ring["lag"] == 0 and ring["direct"] == 0
    assert ring["k1"] == pytest.approx(1.3e9)


# The ring's supply response

def pushing(direct, through, frequency, tau=100e-9, lag=0.0, drive=200e-9):
    s = 2j * math.pi * frequency
    return direct + through / (1 + s * tau) + lag / ((1 + s * tau) * (1 + s * drive))


@pytest.mark.parametrize("direct, through", [(0.03e9, 0.40e9), (0.0, 0.5e9), (-0.05e9, -0.30e9), (0.1e9, 0.05e9)])
def test_supply_fit_recovers_both_parts_from_magnitudes(direct, through):
    response = {10e6: abs(pushing(direct, through, 10e6)), 50e6: abs(pushing(direct, through, 50e6))}
    fit = loop.supply_fit(direct + through, response, 100e-9)
    assert fit["direct"] == pytest.approx(direct, abs=1e-4 * abs(through))
    assert fit["through"] == pytest.approx(through, rel=1e-4)
    assert fit["lag"] == 0.0


@pytest.mark.parametrize("direct, through, lag, drive", [(-0.015e9, 0.32e9, 0.17e9, 140e-9),
                                                         (0.03e9, 0.40e9, 0.0, 100e-9),
                                                         (0.02e9, 0.10e9, 0.30e9, 300e-9)])
def test_supply_fit_with_phases_recovers_every_part(direct, through, lag, drive):
    response = {}
    for frequency in (10e6, 50e6):
        gain = pushing(direct, through, frequency, lag=lag, drive=drive)
        response[str(frequency)] = {"gain": abs(gain), "phase": math.degrees(np.angle(gain)), "deviation": 0.0}
    fit = loop.supply_fit(direct + through + lag, response, 100e-9)
    for frequency in (10e6, 50e6):
        modelled = pushing(fit["direct"], fit["through"], frequency, lag=fit["lag"], drive=fit["tau_drive"])
        assert modelled == pytest.approx(pushing(direct, through, frequency, lag=lag, drive=drive), rel=1e-4)
    assert fit["direct"] == pytest.approx(direct, abs=1e-3 * 0.5e9)
    assert fit["direct"] + fit["through"] + fit["lag"] == pytest.approx(direct + through + lag, rel=1e-9)


def test_supply_fit_mixed_entries_fail():
    with pytest.raises(ValueError):
        loop.supply_fit(0.5e9, {10e6: 0.09e9, 50e6: {"gain": 0.04e9, "phase": -80.0}}, 100e-9)
    with pytest.raises(KeyError):
        loop.supply_fit(0.5e9, {10e6: {"gain": 0.09e9}}, 100e-9)


def test_supply_fit_takes_string_keys():
    response = {"10000000.0": abs(pushing(0.03e9, 0.4e9, 10e6)), "50000000.0": abs(pushing(0.03e9, 0.4e9, 50e6))}
    assert loop.supply_fit(0.43e9, response, 100e-9)["direct"] == pytest.approx(0.03e9, rel=1e-4)


@pytest.mark.parametrize("pushing_hz, response, tau", [
    (0.5e9, {}, 100e-9), (0.5e9, {10e6: 0.0}, 100e-9), (0.5e9, {10e6: math.nan}, 100e-9),
    (math.nan, {10e6: 0.09e9}, 100e-9), (0.5e9, {10e6: 0.09e9}, 0.0), (0.5e9, {10e6: "x"}, 100e-9),
])
def test_supply_fit_garbled_fails(pushing_hz, response, tau):
    with pytest.raises(ValueError):
        loop.supply_fit(pushing_hz, response, tau)


RING = {"f0": 2.0e9, "k1": 1.3e9, "k2": -0.5e9, "v0": 0.42, "kring": 4e9, "vring0": 0.46, "slope": -0.2,
        "push": 0.1, "lag": 0.05, "tau_drive": 200e-9, "direct": 0.03e9, "vdda0": VDD, "tau": 100e-9, "cin": 20e-15,
        "ileak": 0.0, "gleak": 0.0, "t_start": 36e-9, "sharp": 60.0}


def test_ring_response_in_ngspice(tmp_path):
    # At 0.45 V: settled 1.3 - 1.0 * 0.03 GHz/V, held 0.8 GHz/V more; the supply as the formula gives
    found = loop.ring_response(RING, 0.45, tmp_path)
    assert found["settled"] == pytest.approx(1.27e9, rel=1e-4)
    assert found["held"] == pytest.approx(2.07e9, rel=1e-4)
    assert found["supply_0"] == pytest.approx(0.63e9, rel=1e-4)
    for frequency in (10e6, 50e6):
        expected = abs(pushing(0.03e9, 0.4e9, frequency, lag=0.2e9, drive=200e-9))
        assert found[f"supply_{frequency / 1e6:g}"] == pytest.approx(expected, rel=1e-4)


# Correction sign

@pytest.mark.parametrize("step, moved, first, last, right", [
    (30e-12, 1e-3, 30e-12, 20e-12, 1),     # late fb, vctrl up, error shrinks
    (-30e-12, -1e-3, -30e-12, -20e-12, 1),  # early fb, vctrl down
    (30e-12, -1e-3, 30e-12, 20e-12, 0),    # vctrl the wrong way
    (-30e-12, 1e-3, -30e-12, -20e-12, 0),
    (30e-12, 1e-3, 30e-12, 40e-12, 0),     # error grows
    (30e-12, 1e-3, 30e-12, -31e-12, 0),    # overshoots past the first error
    (30e-12, 1e-3, -30e-12, -20e-12, 0),   # first error against the step
])
def test_correction_right(step, moved, first, last, right):
    assert loop.correction_right(step, moved, first, last) == right


@pytest.mark.parametrize("values", [(0.0, 1e-3, 1e-12, 0.0), (30e-12, math.nan, 30e-12, 0.0),
                                    (30e-12, 1e-3, 0.0, 0.0), (30e-12, "1e-3", 30e-12, 0.0)])
def test_correction_garbled_fails(values):
    with pytest.raises(ValueError):
        loop.correction_right(*values)


# Combination of the two runs

SETTLING = {"locked": 1, "phase_error_ps": 12.0, "spur_dbc": -60.0, "step_slips": 0, "step_lock_held": 1,
            "step_vctrl_margin_mv": 35.0}
LOCKED = {"count_right": 1, "sign_right": 1, "logic_lock": 1, "fallback_locked": 1, "spur_dbc": -70.0,
          "model_error_pct": 8.0, "power_mw": 5.0}


@pytest.mark.parametrize("first, second", [(-60.0, -70.0), (-70.0, -60.0)])
def test_combine_takes_the_worse_spur_in_either_order(first, second):
    figures = loop.combine(dict(SETTLING, spur_dbc=first), dict(LOCKED, spur_dbc=second))
    assert figures["spur_dbc"] == -60.0


@pytest.mark.parametrize("run, key", [("settling", "locked"), ("locked", "count_right"), ("locked", "sign_right"),
                                      ("locked", "logic_lock")])
def test_combine_locked_needs_all_four(run, key):
    settling, locked = dict(SETTLING), dict(LOCKED)
    (settling if run == "settling" else locked)[key] = 0
    assert loop.combine(settling, locked)["locked"] == 0
    assert loop.combine(SETTLING, LOCKED)["locked"] == 1


def test_combine_names_each_figure_by_its_run():
    figures = loop.combine(SETTLING, LOCKED)
    assert figures["phase_error_ps"] == 12.0 and figures["model_error_pct"] == 8.0 and figures["power_mw"] == 5.0
    assert figures["step_slips"] == 0 and figures["step_lock_held"] == 1 and figures["step_vctrl_margin_mv"] == 35.0


def test_combine_without_the_step_gives_no_step_figures():
    plain = {key: value for key, value in SETTLING.items() if not key.startswith("step_")}
    figures = loop.combine(plain, LOCKED, stepped=False)
    assert figures["phase_error_ps"] == 12.0 and not any(key.startswith("step_") for key in figures)
    with pytest.raises(ValueError):
        loop.combine(plain, LOCKED)


@pytest.mark.parametrize("run, key", [("settling", "phase_error_ps"), ("locked", "model_error_pct"),
                                      ("settling", "step_vctrl_margin_mv"), ("settling", "step_slips")])
def test_combine_missing_or_garbled_fails(run, key):
    for broken in ({k: v for k, v in (SETTLING if run == "settling" else LOCKED).items() if k != key},
                   dict(SETTLING if run == "settling" else LOCKED, **{key: math.nan})):
        with pytest.raises(ValueError):
            loop.combine(broken, LOCKED) if run == "settling" else loop.combine(SETTLING, broken)


# The transistor runs' analysis on drawn records

def clock_wave(time, rising, period):
    """A 0 to VDD square wave with 10 ps linear edges, rising at the given times and falling half a period later."""
    wave = np.zeros_like(time)
    for edge in rising:
        wave += VDD * (np.clip((time - edge) / 10e-12 + 0.5, 0, 1) - np.clip((time - edge - period / 2) / 10e-12
                                                                               + 0.5, 0, 1))
    return wave


def record(offsets, vctrl_slope, drop=None):
    """ref edges at 20 ns + k T, fb edges offset by offsets[k]; vctrl ramps by vctrl_slope (V/s) from 0.45 V.

    The free-running ring's last fb edge before the pump starts lies one period before the first.
    """
    time = np.arange(0, 20e-9 + (len(offsets) + 1) * PERIOD, 1e-12)
    ref_edges = 20e-9 + PERIOD * np.arange(len(offsets))
    fb_edges = ref_edges + np.asarray(offsets)
    if drop is not None:
        fb_edges = np.delete(fb_edges, drop)
    fb_edges = np.concatenate([[ref_edges[0] + offsets[0] - PERIOD], fb_edges])
    vctrl = 0.45 + vctrl_slope * np.clip(time - 20e-9, 0, None) + 1e-4 * np.sin(2 * np.pi * time / PERIOD)
    return {"time": time, "ref": clock_wave(time, ref_edges, PERIOD), "fb": clock_wave(time, fb_edges, PERIOD),
            "vctrl": vctrl, "supply": np.full_like(time, -5e-3), "analog": np.full_like(time, -1e-3)}


def setup(mirror):
    found = {"vdd": VDD, "i_up": 50e-6, "i_down": 50e-6, "kvco": 1.4e9, "kvco_settled": 1.4e9, "tau_supply": 0.0,
             "r": 7.1e3, "c1": 13.4e-12, "c2": 0.37e-12, "vpreset": 0.42, "f_band": 2e9, "t_reset": 50e-12}
    ref_edge = 20e-9
    timing = {"t_release": 18.5e-9, "t_switch": ref_edge + (loop.LOCK_CYCLES - 0.5) * PERIOD}
    if mirror:
        timing["t_stop"] = timing["t_switch"] + (loop.FALLBACK_CYCLES + 0.25) * PERIOD
    else:
        timing["t_stop"] = ref_edge + (loop.LOCK_CYCLES + 0.25) * PERIOD
        timing["t_switch"] = timing["t_stop"] + PERIOD
    return dict(found, **timing, f_start=2e9, vstart=0.45, t_max=5e-12, lock_held=1)


def offsets(step, static=-10e-12, drift=0.0, decay=0.8, mirror=0.0, fallback=True):
    """A settled offset, a decaying step and a drift common to both runs; mirror shifts the cycles after the
    switch, which only the late run has."""
    values = [static + drift * k + step * decay ** k for k in range(loop.LOCK_CYCLES)]
    if fallback:
        values += [static + mirror + drift * k
                   for k in range(loop.LOCK_CYCLES, loop.LOCK_CYCLES + loop.FALLBACK_CYCLES)]
    return values


def pair(late_offsets=None, early_offsets=None, late_slope=2e3, early_slope=-2e3, drop=None):
    late_offsets = offsets(30e-12) if late_offsets is None else late_offsets
    early_offsets = offsets(-30e-12, fallback=False) if early_offsets is None else early_offsets
    return (record(late_offsets, late_slope, drop), setup(True), record(early_offsets, early_slope), setup(False))


def test_transistor_runs_right_count_sign_and_fallback():
    figures = loop.analyse_locked(*pair())
    assert figures["count_right"] == 1
    assert figures["sign_right"] == 1
    assert figures["fallback_locked"] == 1
    assert figures["power_mw"] == pytest.approx(6e-3 * VDD * 1e3, rel=1e-6)


def test_transistor_runs_cancel_a_common_drift():
    # A drift of 3 ps a cycle in both runs leaves the response and its model error as without it
    still = loop.analyse_locked(*pair())["model_error_pct"]
    drifting = loop.analyse_locked(*pair(offsets(30e-12, drift=3e-12), offsets(-30e-12, drift=3e-12, fallback=False)))
    assert drifting["model_error_pct"] == pytest.approx(still, abs=0.5)


def test_transistor_runs_response_against_the_model():
    # The model starts where the response starts; a response that did not decay at all parts from it by most of
    # the step, and one of the opposite sign would start 200 % away
    decaying = loop.analyse_locked(*pair())["model_error_pct"]
    stuck = loop.analyse_locked(*pair(offsets(30e-12, decay=1.0), offsets(-30e-12, decay=1.0, fallback=False)))
    stuck = stuck["model_error_pct"]
    assert decaying < 50 < stuck < 150


def test_transistor_runs_dropped_fb_edge_counts_wrong():
    assert loop.analyse_locked(*pair(drop=4))["count_right"] == 0


def test_transistor_runs_vctrl_the_wrong_way():
    assert loop.analyse_locked(*pair(late_slope=-2e3, early_slope=2e3))["sign_right"] == 0


def test_transistor_runs_fallback_out_of_window():
    assert loop.analyse_locked(*pair(offsets(30e-12, mirror=-60e-12)))["fallback_locked"] == 0


def test_transistor_run_without_an_edge_before_release_fails():
    late_run, late, early_run, early = pair()
    late_run["fb"] = np.where(late_run["time"] < 19e-9, 0.0, late_run["fb"])
    with pytest.raises(loop.sim.SimulationError):
        loop.analyse_locked(late_run, late, early_run, early)


def test_transistor_run_too_short_fails():
    late_run, late, early_run, early = pair(offsets(30e-12)[:loop.LOCK_CYCLES + 3])
    with pytest.raises(loop.sim.SimulationError):
        loop.analyse_locked(late_run, late, early_run, early)


# Band search

def table_of(step, top=4.6e9):
    return [top / (1 + step * band) for band in range(loop.BANDS)]


@pytest.mark.parametrize("table", [table_of(0.10), table_of(0.125, 3.2e9), table_of(0.08, 6.7e9),
                                   table_of(0.10, 1.9e9), table_of(0.10, 80e9)])
def test_band_search_finds_the_table_nearest(monkeypatch, table):
    runs = []

    def frequency(band, vctrl, folder):
        runs.append(band)
        return table[band]

    monkeypatch.setattr(loop.ringlib, "ring_frequency", frequency)
    band, measured = loop.band_search(0.42, "unused")
    assert band == loop.measure.nearest_band(table, loop.F_TARGET)
    assert measured[band] == table[band]
    assert len(runs) <= 6


@pytest.mark.parametrize("above, below, nearest", [(2.05e9, 1.99e9, 1), (2.01e9, 1.95e9, 0)])
def test_band_search_takes_the_nearer_neighbour(monkeypatch, above, below, nearest):
    table = [3e9] * 16 + [above, below] + [1e9] * 14
    monkeypatch.setattr(loop.ringlib, "ring_frequency", lambda band, vctrl, folder: table[band])
    assert loop.band_search(0.42, "unused")[0] == 16 + nearest


def test_logic_lock_missing_in_either_run_fails_the_lock():
    for late_held, early_held in ((0, 1), (1, 0)):
        late_run, late, early_run, early = pair()
        late, early = dict(late, lock_held=late_held), dict(early, lock_held=early_held)
        assert loop.analyse_locked(late_run, late, early_run, early)["logic_lock"] == 0
    assert loop.analyse_locked(*pair())["logic_lock"] == 1


def test_logic_lock_record_missing_fails():
    late_run, late, early_run, early = pair()
    del late["lock_held"]
    with pytest.raises(KeyError):
        loop.analyse_locked(late_run, late, early_run, early)


# The transistor runs' reference

def test_uniform_edges_start_at_the_held_reference():
    edges = loop.uniform_edges(20e-9)
    assert edges[0] == pytest.approx(loop.REF_HELD + 10e-12)
    assert np.allclose(np.diff(edges), PERIOD)
    assert edges[-1] < 20e-9 <= edges[-1] + PERIOD


def test_run_edges_keep_the_common_phase_then_take_the_run_phase():
    ref_edge = loop.LOGIC_PRE_ROLL + 1.6e-9
    edges = loop.run_edges(ref_edge, 80e-9)
    kept = [edge for edge in edges if edge < loop.PLAN_TIME]
    assert kept == loop.uniform_edges(loop.PLAN_TIME - PERIOD / 2)
    later = np.array([edge for edge in edges if edge >= loop.PLAN_TIME])
    assert later[0] == pytest.approx(ref_edge - PERIOD)
    assert np.allclose(np.diff(later), PERIOD) and np.any(np.abs(later - ref_edge) < 1e-15)
    assert later[-1] < 80e-9


def test_run_edges_keep_the_writes_in_the_common_phase():
    # The shell writes on E3 to E7, which end by 27 ns
    kept = [edge for edge in loop.run_edges(loop.LOGIC_PRE_ROLL + 1.6e-9, 80e-9) if edge < loop.PLAN_TIME]
    assert len(kept) >= loop.cosim.WRITES + 2 and kept[-1] + PERIOD / 2 < loop.PLAN_TIME


def test_run_edges_count_the_same_cycles_at_any_phase():
    # The enable is written on the edge two before the first counted one, which must follow the five writes
    cycles = set()
    for lead in (-0.1e-9, 1.3e-9, 3.9e-9, 4.5e-9):
        ref_edge = loop.LOGIC_PRE_ROLL + lead
        edges = loop.run_edges(ref_edge, 120e-9)
        release = loop.cosim.release_cycle_for(edges, loop.LOGIC_RESET, ref_edge - PERIOD)
        mirror = loop.cosim.mirror_cycle_for(edges, loop.LOGIC_RESET, ref_edge + (loop.LOCK_CYCLES - 1) * PERIOD)
        assert release >= loop.cosim.WRITES
        cycles.add((release, mirror))
    assert len(cycles) == 1


# The reference that a transistor run places itself

def plan_of(offset):
    return {"time": loop.PLAN_TIME, "pre_roll": loop.LOGIC_PRE_ROLL, "offset": offset, "guess": 4.0e-9}


def test_planned_reference_stops_places_and_resumes():
    import loopdeck
    source, control = loopdeck.planned_reference(VDD, plan_of(21e-12), 120e-9)
    assert source.startswith("Vplan refplan refsrc PULSE(0 0.7 ")
    assert control[0] == f"stop when time > {loop.PLAN_TIME:.9e}" and control[1] == "run"
    assert control[-3].startswith("alter @vplan[pulse] = [ 0 0.7 $&plan_start ")
    assert control[-2:] == ["delete all", "resume"]


def test_planned_reference_too_late_fails():
    import loopdeck
    with pytest.raises(ValueError):
        loopdeck.planned_reference(VDD, dict(plan_of(21e-12), time=loop.PLAN_TIME + 0.5e-9), 120e-9)


def test_deck_with_a_plan_takes_the_reference_through_it():
    import loopdeck
    text = loopdeck.deck(title="check", vdd=VDD, band=[0] * 5, trim_code=13, ref_delay=0.0, t_release=0.0,
                         t_switch=0.0, t_stop=60e-9, t_max=5e-12, vpreset=0.42, save="check.dat",
                         ref_edges=loop.uniform_edges(loop.PLAN_TIME - PERIOD / 2), plan=plan_of(-39e-12))
    assert "Rref refplan refclk 100" in text and "\nresume\n" in text
    assert "\nrun\n" in text and text.index("\nstop when") < text.index("\nrun\n") < text.index("\nresume\n")


def placed_record(period, offset, shift=0.0):
    """fb at the given period from 3 ns, and a reference placed as the plan asks, moved by shift."""
    time = np.arange(0, 60e-9, 1e-12)
    fb_edges = 3e-9 + period * np.arange(15)
    known = fb_edges[fb_edges < loop.PLAN_TIME][-1]
    first = known + math.ceil((loop.LOGIC_PRE_ROLL - known) / period) * period
    ref_edges = list(loop.uniform_edges(loop.PLAN_TIME - PERIOD / 2))
    ref_edges += list(first - offset - PERIOD + shift + PERIOD * np.arange(5))
    return {"time": time, "fb": clock_wave(time, fb_edges, period), "ref": clock_wave(time, ref_edges, PERIOD)}, first


def test_placement_reads_the_first_counted_edge():
    run, first = placed_record(4.004e-9, 21e-12)
    found = loop.placement(run, VDD, 21e-12, "check")
    assert found["ref_edge"] == pytest.approx(first - 21e-12, abs=1e-14)
    assert found["planned_fb"] == pytest.approx(first, abs=1e-14)
    assert found["first_fb"] == pytest.approx(first, abs=1e-14)
    assert found["f_start"] == pytest.approx(N_RING / 4.004e-9, rel=1e-6)


def test_placement_off_the_plan_fails():
    run, _ = placed_record(4.004e-9, 21e-12, shift=2e-12)
    with pytest.raises(loop.sim.SimulationError):
        loop.placement(run, VDD, 21e-12, "check")


def test_run_times_follow_the_first_counted_edge():
    late = loop.run_times(37e-9, mirror=True)
    early = loop.run_times(37e-9, mirror=False)
    assert late["t_release"] == pytest.approx(35e-9)
    assert late["t_switch"] == pytest.approx(37e-9 + (loop.LOCK_CYCLES - 0.5) * PERIOD)
    assert late["t_stop"] == pytest.approx(late["t_switch"] + (loop.FALLBACK_CYCLES + 0.25) * PERIOD)
    assert early["t_stop"] == pytest.approx(37e-9 + (loop.LOCK_CYCLES + 0.25) * PERIOD)
    assert early["t_switch"] > early["t_stop"]


def test_planned_reference_in_ngspice(tmp_path):
    # The control lines place the reference on a run of their own, with fb from a pulse source
    import loopdeck
    offset = -39e-12
    source, control = loopdeck.planned_reference(VDD, plan_of(offset), 50e-9)
    deck = "\n".join(["* plan check", f"Vfb fb 0 PULSE(0 {VDD} 3n 20p 20p 1.98n 4.004n)",
                      loopdeck.reference_source(VDD, loop.uniform_edges(loop.PLAN_TIME - PERIOD / 2)), source,
                      "Rref refplan refclk 100", "Cref refclk 0 1f", ".tran 1p 50n 0 10p", ".control",
                      *control, "set wr_singlescale", "set wr_vecnames", "wrdata waves.dat v(fb) v(refclk)",
                      ".endc", ".end"])
    loop.sim.run(deck, tmp_path, "plan")
    table = loop.sim.read_table(tmp_path / "waves.dat", ["fb", "ref"], until=50e-9)
    found = loop.placement(table, VDD, offset, "check")
    first = 3.01e-9 + math.ceil((loop.LOGIC_PRE_ROLL - 3.01e-9) / 4.004e-9) * 4.004e-9
    assert found["planned_fb"] == pytest.approx(first, abs=0.1e-12)
    assert found["ref_edge"] == pytest.approx(found["planned_fb"] - offset, abs=loop.PLACE_TOLERANCE)


def test_reference_source_crosses_at_each_edge():
    import loopdeck
    line = loopdeck.reference_source(VDD, [1.01e-9, 5.01e-9])
    values = [float(item) for item in line[line.index("(") + 1:line.rindex(")")].split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    rises = loop.measure.crossings(time, level, VDD / 2)
    assert np.allclose(rises, [1.01e-9, 5.01e-9])
    with pytest.raises(ValueError):
        loopdeck.reference_source(VDD, [1.01e-9, 2.5e-9])
    with pytest.raises(ValueError):
        loopdeck.reference_source(VDD, [])


def test_preset_off_passes_a_low_hold_and_fails_a_pulse():
    time = np.linspace(0, 40e-9, 4001)
    low = np.where(time < 0.5e-9, VDD, 0.0)
    loop.preset_off({"time": time, "hold": low}, VDD, "check")
    pulse = np.where((time > 13e-9) & (time < 17e-9), VDD, 0.0)
    with pytest.raises(loop.sim.SimulationError):
        loop.preset_off({"time": time, "hold": pulse}, VDD, "check")
    with pytest.raises(loop.sim.SimulationError):
        loop.preset_off({"time": time, "hold": np.full_like(time, np.nan)}, VDD, "check")


def test_uniform_edges_from_a_given_first_edge():
    assert loop.uniform_edges(14e-9, first=3.7e-9) == pytest.approx([3.7e-9, 7.7e-9, 11.7e-9])


@pytest.mark.parametrize("first, reset", [(3.7e-9, 1.7e-9), (2.6e-9, 0.6e-9), (1.0e-9, 3.0e-9), (0.01e-9, 2.01e-9)])
def test_mid_cycle_reset_keeps_half_a_period_from_the_edges(first, reset):
    assert loop.mid_cycle_reset(first) == pytest.approx(reset)


def test_settling_release_cycle_from_its_edges():
    # A first counted edge at 43.7 ns with the reset at 1.7 ns: the edge before it is E10, so the enable goes on E9
    first = 3.7e-9
    edges = loop.uniform_edges(43.7e-9, first)
    assert loop.cosim.release_cycle_for(edges, loop.mid_cycle_reset(first), 43.7e-9 - PERIOD) == 6


# The tail bias in the transistor runs

def tail_record(gate_away, current_away, ripple=0.05):
    """A run with 4 ns reference cycles from 1 ns, whose tail gate and tail current stand the given fractions from
    0.35 V and 3 mA in each cycle, with a 1 GHz ripple of the given fraction on both."""
    time = np.arange(0, 1e-9 + len(gate_away) * PERIOD + 1e-9, 1e-12)
    edges = 1e-9 + PERIOD * np.arange(len(gate_away) + 1)
    cycle = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(gate_away) - 1)
    wobble = 1 + ripple * np.sin(2 * np.pi * 1e9 * time)
    return {"time": time, "ref": clock_wave(time, edges, PERIOD),
            loop.TAIL_GATE: 0.35 * (1 + np.asarray(gate_away)[cycle]) * wobble,
            loop.TAIL_CURRENT: 3e-3 * (1 + np.asarray(current_away)[cycle]) * wobble}, edges


TAIL_SETUP = {"vdd": VDD, "main_top": 0.35, "tail_current": 3e-3}


def test_cycle_means_drop_a_whole_cycle_ripple():
    time = np.arange(0, 8e-9 + 1e-12 / 2, 1e-12)
    values = 2.0 + np.sin(2 * np.pi * 1e9 * time)
    assert loop.cycle_means(time, values, [0.0, 4e-9, 8e-9]) == pytest.approx([2.0, 2.0], abs=1e-6)


@pytest.mark.parametrize("distances, start", [([0.05, 0.02, 0.004, -0.003], 2), ([0.0, 0.0], 0),
                                              ([0.0, 0.02, 0.0], 2), ([0.0, 0.0, 0.02], None)])
def test_settled_from_takes_the_trailing_run(distances, start):
    assert loop.settled_from(np.array(distances), 0.01) == start


def test_tail_held_within_the_tolerance():
    run, edges = tail_record([0.2, 0.05, 0.004, -0.002, 0.003, 0.001], [0.1, 0.03, 0.006, 0.004, 0.005, 0.004])
    held = loop.tail_held(run, TAIL_SETUP, (edges[2], edges[6]), "check")
    assert held["tail_held"] == 1
    assert held["tail_gate_pct"] == pytest.approx(0.4, abs=0.01)
    assert held["tail_current_pct"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("gate, current", [([0.0, 0.0, 0.0, 0.015], [0.0] * 4), ([0.0] * 4, [0.0, -0.02, 0.0, 0.0])])
def test_tail_held_fails_a_cycle_outside(gate, current):
    run, edges = tail_record(gate, current)
    assert loop.tail_held(run, TAIL_SETUP, (edges[1], edges[4]), "check")["tail_held"] == 0


def test_tail_held_without_a_cycle_in_the_window_fails():
    run, edges = tail_record([0.0] * 3, [0.0] * 3)
    with pytest.raises(loop.sim.SimulationError):
        loop.tail_held(run, TAIL_SETUP, (edges[3] + 1e-9, edges[3] + 2e-9), "check")


def test_bias_start_covers_both_loops_and_the_tails_gate():
    nodes = {f"{prefix}_{node}": 0.3 for prefix in loop.BIAS_LOOPS for node in loop.BIAS_NODES}
    start = loop.bias_start({"bias_nodes": nodes, "vtail": 0.34})
    assert start["xcore.vtail"] == 0.34
    for prefix in ("main", "rep"):
        for node in ("top", "gate", "drain", "sense", "sense_mid"):
            assert start[f"xcore.xbias.{prefix}_{node}"] == 0.3


def bias_log(values, current=2.97e-3):
    lines = [f"v(xbias.{node}) = {value:.6e}" for node, value in values.items()]
    return "\n".join(lines + [f"v(vtail) = {values['main_top']:.6e}", f"@r.xdriver.rout_source[i] = {current:.6e}"])


def test_bias_point_reads_every_loop_node(monkeypatch, tmp_path):
    values = {f"{prefix}_{node}": 0.1 + 0.01 * index for index, (prefix, node) in
              enumerate((prefix, node) for prefix in loop.BIAS_LOOPS for node in loop.BIAS_NODES)}
    decks = []
    monkeypatch.setattr(loop.sim, "run", lambda deck, folder, name: decks.append(deck) or bias_log(values))
    found = loop.bias_point(13, VDD, tmp_path)
    assert found["nodes"] == pytest.approx(values)
    assert found["main_top"] == values["main_top"] and found["tail_current"] == pytest.approx(2.97e-3)
    assert decks[0].count("\nop\n") == 1


@pytest.mark.parametrize("change", ["missing", "outside", "current"])
def test_bias_point_garbled_fails(monkeypatch, tmp_path, change):
    values = {f"{prefix}_{node}": 0.3 for prefix in loop.BIAS_LOOPS for node in loop.BIAS_NODES}
    current = 2.97e-3
    if change == "missing":
        del values["rep_drain"]
    elif change == "outside":
        values["main_gate"] = 0.9
    else:
        current = -1e-6
    monkeypatch.setattr(loop.sim, "run", lambda deck, folder, name: bias_log(values, current))
    with pytest.raises(loop.sim.SimulationError):
        loop.bias_point(13, VDD, tmp_path)

"""Model bench parameters of the fed ring"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import ringlib  # noqa: E402
from model import sim  # noqa: E402

POINT = {"frequency": 2.0e9, "kvco_held": 1.9e9, "kvco_settled": 1.0e9, "tau": 80e-9, "vring": 0.434,
         "s_supply": 10.6e9, "g_ring": 6.1e-3, "g_feed": 0.18e-3, "capacitance": 501e-12}
FOUND = {"i_up": 50e-6, "i_down": 50e-6, "kvco": 1.9e9, "kvco_settled": 1.0e9, "tau_supply": 80e-9, "r": 4.77e3,
         "c1": 20e-12, "c2": 0.55e-12, "vpreset": 0.42, "f_band": 1.99e9, "t_reset": 53e-12}


def test_settled_point_passes_with_its_gains(monkeypatch):
    print("a settled point with a held gain above its settled gain")
    monkeypatch.setattr(ringlib, "settled", lambda band, vctrl, folder, guess=None: dict(POINT))
    assert loop.kvco(11, 0.42, "unused")["kvco_held"] == 1.9e9


@pytest.mark.parametrize("changes", [{"kvco_settled": 2.0e9}, {"kvco_settled": -1.0e9}, {"tau": 0.0},
                                     {"tau": math.nan}, {"s_supply": math.inf}])
def test_settled_point_with_garbled_gains_fails(monkeypatch, changes):
    print("a settled point with", changes)
    monkeypatch.setattr(ringlib, "settled", lambda band, vctrl, folder, guess=None: dict(POINT, **changes))
    with pytest.raises(sim.SimulationError):
        loop.kvco(11, 0.42, "unused")


def test_loop_params_carry_the_doublet():
    print("block parameters into the loop model, with the doublet and without it")
    params = loop.loop_params(FOUND)
    assert (params.kvco, params.kvco_settled, params.tau_supply) == (1.9e9, 1.0e9, 80e-9)
    older = {key: value for key, value in FOUND.items() if key not in ("kvco_settled", "tau_supply")}
    params = loop.loop_params(older)
    assert (params.kvco, params.kvco_settled, params.tau_supply) == (1.9e9, 1.9e9, 0.0)


# The model against a whole run

def whole_run(folder, static=-9.5e-12, f_settled=1.988e9, held=400):
    """A drawn whole run that follows the model exactly: the ring at 1.981 GHz drifting toward f_settled, a 300 ps
    step and a settled offset of static. Returns what compare_settling takes."""
    setup = dict(FOUND, f_start=1.981e9, first_fb=34e-9 + 300e-12)
    params = loop.loop_params(setup, setup["f_start"], f_settled)
    cycles = held + loop.WINDOW + 16
    offsets = static + loop.loop.settle(params, 300e-12 - static, cycles).error
    ref_edges = 34e-9 + loop.PERIOD * np.arange(cycles)
    time = np.linspace(30e-9, ref_edges[-1] + loop.PERIOD, 4000)
    run = {"time": time, "vctrl": np.full_like(time, 0.43)}
    return run, setup, ref_edges, offsets, held, folder


def test_model_agrees_with_a_run_that_follows_it(tmp_path):
    print("the model against a drawn run with the ring's drift and a static offset")
    error = loop.compare_settling(*whole_run(tmp_path), f_settled=1.988e9)
    assert error < 0.01
    table = np.genfromtxt(tmp_path / "settling.csv", delimiter=",", names=True)
    compared = np.isfinite(table["model_ps"])
    assert np.max(np.abs(table["run_ps"][compared] - table["model_ps"][compared])) < 0.05


def test_model_without_the_drift_misses_the_run(tmp_path):
    print("the same run against the model with the ring started settled at 1.981 GHz")
    assert loop.compare_settling(*whole_run(tmp_path), f_settled=None) > 5


def test_model_takes_the_step_from_the_settled_offset(tmp_path):
    print("runs with settled offsets of -20, 0 and +20 ps against the model")
    for static in (-20e-12, 0.0, 20e-12):
        assert loop.compare_settling(*whole_run(tmp_path, static=static), f_settled=1.988e9) < 0.01


def test_loop_params_carry_the_settled_frequency():
    print("f_settled into the loop model, and left out")
    assert loop.loop_params(FOUND, 1.981e9, 1.988e9).f_settled == 1.988e9
    assert loop.loop_params(FOUND).f_settled is None

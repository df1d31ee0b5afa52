"""Model bench parameters of the fed ring"""

import math
import sys
from pathlib import Path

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

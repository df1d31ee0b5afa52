"""Plant tests with the ring's supply node"""

import math

import numpy as np
import pytest

from model.loop import LoopParams, settle
from model.plant import BANDS, Plant, RingTable

PERIOD = 4e-9
LOOP = dict(icp_up=50e-6, icp_down=50e-6, r=7.1e3, c1=13.4e-12, c2=0.37e-12, t_reset=48.5e-12, divider_delay=0.0,
            vpreset=0.42)
HELD = 1.9e9
SETTLED = 1.0e9


def run_plant(plant, cycles, band=10, hold=0, cp_en=1):
    """Absolute fb edge times and vctrl at each ref edge."""
    edges, vctrl = [], []
    for k in range(cycles):
        vctrl.append(plant.vctrl)
        edges += [k * PERIOD + t for t in plant.step(band, hold, cp_en)]
    return np.array(edges), np.array(vctrl)


def fed_plant(tau, phase0, frequency=2e9):
    ring = RingTable.from_preset(0.42, np.full(BANDS, frequency), SETTLED)
    return Plant(ring, **LOOP, phase_start=-phase0 * frequency / 8, vdd=10.0, held_excess=HELD - SETTLED,
                 tau_supply=tau)


@pytest.mark.parametrize("tau, phase0", [(70e-9, 0.3e-9), (70e-9, 1.8e-9), (1e-9, 0.9e-9)])
def test_plant_matches_settle_with_the_doublet(tau, phase0):
    print(f"phase step of {phase0 * 1e9:.1f} ns with tau {tau * 1e9:.0f} ns, plant against settle")
    params = LoopParams(kvco=HELD, kvco_settled=SETTLED, tau_supply=tau, f_start=2e9, t_reset=48.5e-12)
    run = settle(params, phase0, 300)
    edges, vctrl = run_plant(fed_plant(tau, phase0), 300)
    assert not run.slips.any()
    assert edges[:299] == pytest.approx(np.arange(299) * PERIOD + run.error[:299], abs=1e-17)
    assert vctrl == pytest.approx(run.vctrl, abs=1e-11)


def test_doublet_changes_the_plant_response():
    print("the same step on the settled table alone lies far from the fed ring's")
    _, fed = run_plant(fed_plant(70e-9, 0.9e-9), 100)
    plain = Plant(RingTable.from_preset(0.42, np.full(BANDS, 2e9), SETTLED), **LOOP, phase_start=-0.9e-9 * 2e9 / 8,
                  vdd=10.0)
    _, alone = run_plant(plain, 100)
    assert np.max(np.abs(fed - alone)) > 1e-3


def test_hold_keeps_the_fed_ring_on_the_preset_curve():
    print("a ring held at the preset from 20 mV off, with its supply node, ends on the table's frequency")
    plant = fed_plant(70e-9, 0.0)
    plant.network.charge = plant.network.c_total * 0.02
    for _ in range(400):
        plant.step(10, 1, 0)
    assert plant.vctrl == pytest.approx(0.42, abs=1e-9)
    assert plant.ring_hz == pytest.approx(2e9, rel=1e-6)


@pytest.mark.parametrize("field, value", [("held_excess", -1e8), ("held_excess", math.nan), ("tau_supply", -1e-9),
                                          ("tau_supply", math.inf)])
def test_garbled_supply_fields_raise(field, value):
    with pytest.raises(ValueError):
        Plant(RingTable.from_preset(0.42, np.full(BANDS, 2e9), SETTLED), **LOOP, **{field: value})


def test_lock_setup_carries_the_supply_node():
    from model.lock import LockSetup

    print("a lock setup with the doublet through its dict and into its plant")
    setup = LockSetup(ring=RingTable.from_preset(0.42, np.full(BANDS, 2e9), SETTLED), icp_up=50e-6, icp_down=50e-6,
                      r=7.1e3, c1=13.4e-12, c2=0.37e-12, t_reset=48.5e-12, divider_delay=0.0, vpreset=0.42,
                      trim_target=16, held_excess=HELD - SETTLED, tau_supply=70e-9)
    plant = LockSetup.from_dict(setup.to_dict()).plant()
    assert plant.held_excess == HELD - SETTLED
    assert plant.supply.tau == 70e-9

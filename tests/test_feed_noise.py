"""Ring feed noise and the fed ring's decks"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import chainlib  # noqa: E402
import jitterlib  # noqa: E402

FOUND = {"band": 9, "vlock": 0.4055, "vring": 0.4365, "vdd": 0.7}


def test_feed_density_interpolates_a_power_law_exactly():
    print("1/f on a decade grid, read between its points")
    measured = np.geomspace(1e3, 1e9, 7)
    density = 1e-18 / measured
    wanted = np.array([3e3, 2e5, 7e7])
    assert jitterlib.feed_on(wanted, measured, density) == pytest.approx(1e-18 / wanted, rel=1e-9)


@pytest.mark.parametrize("wanted, density", [
    (np.array([500.0, 1e6]), np.ones(7)),
    (np.array([1e4, 2e9]), np.ones(7)),
    (np.array([1e4, 1e6]), np.array([1.0, 1.0, 0.0, 1.0, 1.0, 1.0, 1.0])),
])
def test_garbled_feed_density_raises(wanted, density):
    print("a band beyond the sweep, or a zero in it")
    with pytest.raises(ValueError):
        jitterlib.feed_on(wanted, np.geomspace(1e3, 1e9, 7), density)


def test_feed_deck_holds_the_output_at_the_settled_vring():
    print("the feed's noise deck")
    deck = jitterlib.feed_deck(FOUND, "feed_noise.dat")
    assert "xfeed vbn vring vdd vss ring_feed" in deck
    assert "Vhold vring 0 0.436500" in deck
    assert "noise v(sense) Vinput" in deck
    assert any(line.startswith("Ndiode vbn vbn") for line in deck.splitlines())


def test_ring_decks_sit_on_the_settled_vring():
    print("the kick, frozen-noise and chain decks")
    isf = jitterlib.isf_deck(FOUND, np.array([5e-9]), 3e-15, 8e-9, "isf.dat")
    assert "Vring vring 0 0.436500" in isf
    assert "outp outn vring 0 ring_vco" in isf
    points = {name: np.full(jitterlib.PHASE_POINTS, 0.2) for name in jitterlib.KICKED.values()}
    frozen, _ = jitterlib.frozen_deck(FOUND, points, lambda tag: f"noise_{tag}.dat")
    assert "Vring vring 0 0.436500" in frozen
    assert not any(" vdd " in line for line in frozen.splitlines() if line.startswith("Np"))
    chain = chainlib.deck(9, 0.4055, 0.7, 2e-12, 16e-9, ["v(fb)"], "Chain", vring=0.4365)
    assert "Vring vring 0 0.436500" in chain
    assert "ring_p ring_n vring vss ring_vco" in chain


@pytest.mark.parametrize("vring", [0.0, 0.8, -0.1])
def test_chain_deck_refuses_a_vring_outside_the_supply(vring):
    print("a chain deck with vring at", vring)
    with pytest.raises(ValueError):
        chainlib.deck(9, 0.4055, 0.7, 2e-12, 16e-9, ["v(fb)"], "Chain", vring=vring)

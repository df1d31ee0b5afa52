"""Divider bench tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider  # noqa: E402


def test_scale_turns_the_supply_swing_into_the_fed_ring_swing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    found = divider.scale(0.35)
    print(f"gain {found:.4f} for 0.35 V on 0.7 V")
    assert found == pytest.approx(0.5)
    assert divider.scale(0.7) == pytest.approx(1.0)


def test_scale_refuses_a_swing_outside_the_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    for swing in (0.0, -0.3, 0.75):
        with pytest.raises(ValueError, match="outside 0 to 0.7 V"):
            divider.scale(swing)


def test_stimulus_scales_both_outputs_by_its_gain():
    lines = divider.STIMULUS.split("\n")
    scaled = [line.split() for line in lines if line.startswith("Escale")]
    print(scaled)
    assert scaled == [["Escalep", "scaledp", "vss", "bufp", "vss", "{gain}"],
                      ["Escalen", "scaledn", "vss", "bufn", "vss", "{gain}"]]
    assert "Rsourcep scaledp clkp 100" in lines and "Rsourcen scaledn clkn 100" in lines

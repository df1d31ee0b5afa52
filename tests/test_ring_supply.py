"""Ring supply measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ringlib  # noqa: E402
import vco  # noqa: E402
from model import sim  # noqa: E402

VRING = np.round(np.arange(0.2, 0.68 + 5e-4, 0.001), 6)
VBN = np.array([0.34, 0.35, 0.36])


# a feed table with a linear current in vring and vbn
def linear_table():
    current = np.array([1e-3 + 6e-3 * (vbn - 0.35) - 2e-4 * (VRING - 0.4) for vbn in VBN])
    mirror = np.array([np.full(VRING.size, 0.43 - 0.3 * (vbn - 0.35)) for vbn in VBN])
    gate = mirror + 2e-5
    return {"vbn": VBN, "vring": VRING, "current": current, "mirror": mirror, "gate": gate, "reference": 0.35,
            "supply": 0.7}


def test_feed_line_finds_the_equivalent_vbn():
    print("feed line at a mirror 1.2 mV under the reference's", flush=True)
    line = ringlib.feed_line(linear_table(), 0.43 - 0.3 * 0.004)
    assert line["vbn"] == pytest.approx(0.354, abs=1e-9)
    current, conductance = ringlib.feed_at(line, 0.46)
    assert current == pytest.approx(1e-3 + 6e-3 * 0.004 - 2e-4 * 0.06, rel=1e-9)
    assert conductance == pytest.approx(2e-4, rel=1e-6)
    assert line["gate"][0] == pytest.approx(0.43 - 0.3 * 0.004 + 2e-5, abs=1e-9)


@pytest.mark.parametrize("mirror", [0.44, 0.42, np.nan])
def test_feed_line_rejects_a_mirror_outside_the_table(mirror):
    with pytest.raises(ValueError):
        ringlib.feed_line(linear_table(), mirror)


def test_feed_at_rejects_vring_outside_the_sweep():
    line = ringlib.feed_line(linear_table(), 0.43)
    for vring in (0.1, 0.69):
        with pytest.raises(ValueError):
            ringlib.feed_at(line, vring)


def test_meet_solves_the_balance():
    print("ring and feed currents meet", flush=True)
    line = ringlib.feed_line(linear_table(), 0.43)
    # 0.9 mA + 7 mS (v - 0.46) = 1 mA - 0.2 mS (v - 0.4)
    expected = (1e-3 + 2e-4 * 0.4 - 0.9e-3 + 7e-3 * 0.46) / 7.2e-3
    assert ringlib.meet(line, 0.46, 0.9e-3, 7e-3) == pytest.approx(expected, abs=1e-7)
    # a ring drawing more than the feed gives settles lower
    assert ringlib.meet(line, 0.46, 1.1e-3, 7e-3) < 0.46 < ringlib.meet(line, 0.46, 0.9e-3, 7e-3)


@pytest.mark.parametrize("current, conductance", [(0.9e-3, 0.0), (0.9e-3, -7e-3), (5e-3, 7e-3), (-5e-3, 7e-3)])
def test_meet_rejects_no_crossing(current, conductance):
    line = ringlib.feed_line(linear_table(), 0.43)
    with pytest.raises(ValueError):
        ringlib.meet(line, 0.46, current, conductance)


# nested DC sweep files
def write_sweep(path, inner, outer, rows=None, heading="v-sweep i(Vforce) v(xfeed.mirror)"):
    rows = rows if rows is not None else [(value, 1e-3 * (index + 1) - value * 1e-4, 0.43 - 0.01 * index)
                                          for index in range(outer) for value in inner]
    path.write_text(heading + "\n" + "\n".join(" ".join(f"{item:.9e}" for item in row) for row in rows) + "\n")


def test_read_sweep_shapes_the_blocks(tmp_path):
    inner = np.array([0.2, 0.201, 0.202])
    write_sweep(tmp_path / "sweep.txt", inner, 2)
    current, mirror = ringlib.read_sweep(tmp_path / "sweep.txt", 2, inner, 2)
    assert current.shape == (2, 3)
    assert current[1, 0] == pytest.approx(2e-3 - 0.2e-4)
    assert mirror[1, 2] == pytest.approx(0.42)


@pytest.mark.parametrize("case", ["missing", "short", "nan", "order", "heading"])
def test_read_sweep_rejects_garbled_files(tmp_path, case):
    inner = np.array([0.2, 0.201, 0.202])
    path = tmp_path / "sweep.txt"
    if case == "short":
        write_sweep(path, inner, 1)
    elif case == "nan":
        write_sweep(path, inner, 2, rows=[(value, np.nan, 0.43) for _ in range(2) for value in inner])
    elif case == "order":
        write_sweep(path, inner, 2, rows=[(value, 1e-3, 0.43) for _ in range(2) for value in inner[::-1]])
    elif case == "heading":
        write_sweep(path, inner, 2, heading="v-sweep i(Vforce)")
    with pytest.raises(sim.SimulationError):
        ringlib.read_sweep(path, 2, inner, 2)


# frequency demodulation
def modulated(tones, f0=2e9, origin=3e-9, stop=340e-9, drift=0.0, points=64):
    """sin of a phase whose frequency is f0 + drift t + sum of D sin(2 pi fm (t - origin) + phi)."""
    time = np.arange(0, stop, 1 / (points * f0))
    phase = 2 * np.pi * (f0 * time + drift * time ** 2 / 2)
    for tone, deviation, degrees in tones:
        phase -= deviation / tone * np.cos(2 * np.pi * tone * (time - origin) + np.radians(degrees))
    return time, np.sin(phase)


def test_demodulate_two_tones():
    print("demodulating 90 kHz at 10 MHz and 40 kHz at 50 MHz on 2 GHz", flush=True)
    time, wave = modulated([(10e6, 90e3, 30.0), (50e6, 40e3, -70.0)], drift=2e12)
    found = ringlib.demodulate(time, wave, 33e-9, (10e6, 50e6), origin=3e-9)
    assert found[10e6]["deviation"] == pytest.approx(90e3, rel=0.01)
    assert found[10e6]["phase"] == pytest.approx(30.0, abs=1.0)
    assert found[50e6]["deviation"] == pytest.approx(40e3, rel=0.01)
    assert found[50e6]["phase"] == pytest.approx(-70.0, abs=1.0)
    assert found["mean"] == pytest.approx(2e9 + 2e12 * 186e-9, rel=1e-4)


def test_demodulate_tells_the_sign_of_the_phase():
    time, wave = modulated([(10e6, 90e3, 180.0)])
    found = ringlib.demodulate(time, wave, 33e-9, (10e6,), origin=3e-9)
    assert abs(found[10e6]["phase"]) == pytest.approx(180.0, abs=1.0)
    time, wave = modulated([(10e6, 90e3, 90.0)])
    assert ringlib.demodulate(time, wave, 33e-9, (10e6,), origin=3e-9)[10e6]["phase"] == pytest.approx(90.0, abs=1)


def test_demodulate_fits_a_decay():
    time = np.arange(0, 340e-9, 1 / (64 * 2e9))
    frequency = 2e9 + 0.5e6 * np.exp(-time / 70e-9)
    phase = 2 * np.pi * np.cumsum(frequency) * (time[1] - time[0])
    wave = np.sin(phase - 90e3 / 10e6 * np.cos(2 * np.pi * 10e6 * (time - 3e-9)))
    found = ringlib.demodulate(time, wave, 33e-9, (10e6,), origin=3e-9, tau=70e-9)
    assert found[10e6]["deviation"] == pytest.approx(90e3, rel=0.02)
    assert found[10e6]["phase"] == pytest.approx(0.0, abs=1.5)


def test_demodulate_fits_a_decay_over_two_cycles():
    time = np.arange(0, 240e-9, 1 / (64 * 2e9))
    frequency = 2e9 + 0.5e6 * np.exp(-time / 120e-9) + 3e12 * time
    phase = 2 * np.pi * np.cumsum(frequency) * (time[1] - time[0])
    wave = np.sin(phase - 70e3 / 10e6 * np.cos(2 * np.pi * 10e6 * (time - 3e-9) + np.radians(40.0)))
    found = ringlib.demodulate(time, wave, 33e-9, (10e6,), origin=3e-9, tau=120e-9, cycles=2)
    assert found[10e6]["deviation"] == pytest.approx(70e3, rel=0.02)
    assert found[10e6]["phase"] == pytest.approx(40.0, abs=1.5)


@pytest.mark.parametrize("case", ["short", "nan", "flat", "no tones"])
def test_demodulate_rejects_short_or_garbled_records(case):
    time, wave = modulated([(10e6, 90e3, 0.0)], stop=200e-9)
    tones = (10e6,)
    if case == "nan":
        wave[1000] = np.nan
    elif case == "flat":
        wave = np.zeros_like(wave)
    elif case == "no tones":
        tones = ()
    with pytest.raises(ValueError):
        ringlib.demodulate(time, wave, 33e-9, tones, origin=3e-9)


def test_period_means_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    means = ringlib.period_means(time, 2 * time, np.array([1e-9, 3e-9, 4.5e-9]))
    assert means == pytest.approx([4e-9, 7.5e-9], rel=1e-9)


# DC pushing and the drift window
def test_pushing_slope_and_sign():
    low = {"supply": 0.665, "frequency": 1.99e9}
    high = {"supply": 0.735, "frequency": 2.025e9}
    assert ringlib.pushing(low, high) == pytest.approx(0.5e9)
    assert ringlib.pushing(high, low) == pytest.approx(0.5e9)
    assert ringlib.pushing(low, dict(high, frequency=1.955e9)) == pytest.approx(-0.5e9)
    with pytest.raises(ValueError):
        ringlib.pushing(low, dict(low))


def test_drift_window_least_distance_in_either_direction():
    print("drift window near each edge", flush=True)
    # 0.40 V with a 20 mV move: 0.38 to 0.42 V, 40 mV above 0.34 and 110 mV under 0.53
    assert vco.drift_window(0.40, 0.02) == pytest.approx((0.38, 0.42, 0.04))
    assert vco.drift_window(0.40, -0.02) == pytest.approx((0.38, 0.42, 0.04))
    # 0.50 V: 0.48 to 0.52 V, 10 mV under 0.53
    assert vco.drift_window(0.50, 0.02) == pytest.approx((0.48, 0.52, 0.01))
    # a move past the edge leaves a negative distance
    assert vco.drift_window(0.35, 0.03)[2] == pytest.approx(-0.02)


@pytest.mark.parametrize("vlock, move", [(np.nan, 0.01), (0.4, np.inf)])
def test_drift_window_rejects_missing_figures(vlock, move):
    with pytest.raises(ValueError):
        vco.drift_window(vlock, move)

"""Run condition tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import ringlib  # noqa: E402
from model import sim  # noqa: E402

NAMES = ("CORNER", "PROCESS", "VDD", "TEMP", "RSCALE", "CSCALE", "CWIRE", "HEADER")
CROSSING = {"CORNER": "ss", "PROCESS": "ss", "VDD": "0.665", "TEMP": "-40", "RSCALE": "1.2", "CSCALE": "1.2",
            "CWIRE": "1.5e-16", "HEADER": "/tmp/header.spice"}


@pytest.fixture
def environment(monkeypatch):
    """Clear every signoff variable, then set the ones a test gives."""
    for name in NAMES:
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)

    def given(**values):
        for name, value in values.items():
            monkeypatch.setenv(f"SIGNOFF_{name}", value)

    return given


def test_hand_run_takes_the_locked_corner(environment):
    environment(CORNER="ff")
    found = sim.conditions()
    print(f"hand run at ff: {found}")
    assert found == {"process": "ff", "vdd": 0.735, "temp": -40.0,
                     "params": {"rscale": 0.8, "cscale": 0.8, "cwire": 0.15e-15}}


def test_crossing_keeps_the_name_and_takes_the_values(environment):
    environment(**CROSSING)
    found = sim.conditions()
    print(f"crossing of ss: {found}")
    assert (found["process"], found["vdd"], found["temp"]) == ("ss", 0.665, -40.0)


def test_corner_of_another_name_runs(environment):
    environment(**dict(CROSSING, CORNER="ss_cold"))
    assert sim.conditions()["temp"] == -40.0


def test_hand_run_value_overrides_the_corner(environment):
    environment(PROCESS="ff", VDD="0.665", TEMP="125")
    found = sim.conditions()
    assert (found["process"], found["vdd"], found["temp"]) == ("ff", 0.665, 125.0)


@pytest.mark.parametrize("values", [
    dict(CROSSING, CWIRE=""),
    {key: value for key, value in CROSSING.items() if key != "TEMP"},
    dict(CROSSING, VDD="0.7V"),
    dict(CROSSING, TEMP="nan"),
    dict(CROSSING, PROCESS="7nm tt"),
    {"CORNER": "hot"},
])
def test_missing_or_unreadable_values_raise(environment, values):
    environment(**values)
    with pytest.raises(sim.SimulationError) as error:
        sim.conditions()
    print(f"refused: {error.value}")


def test_steps_and_estimates_follow_the_process(environment):
    environment(**CROSSING)
    assert loop.max_step() == 5e-12
    assert ringlib.step_cap() == 5e-12
    slow = ringlib.estimate(4, 0.42)
    environment(PROCESS="ff")
    assert loop.max_step() == 3e-12
    assert loop.settling_first() == 2.5e-12
    assert ringlib.step_cap() == 3.5e-12
    assert ringlib.estimate(4, 0.42) > slow

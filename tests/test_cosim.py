"""Co-simulation shell tests"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cosim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7


def ramp(levels, step=1e-12):
    """A waveform through the given levels, one step apart."""
    values = np.asarray(levels, dtype=float)
    return np.arange(len(values)) * step, values


# Crossings

def test_crossings_interpolate_both_directions():
    time, values = ramp([0.0, 0.2, 0.6, 0.7, 0.5, 0.1, 0.0, 0.7])
    assert cosim.crossings(time, values, 0.35, rising=True) == pytest.approx([1.375e-12, 6.5e-12])
    assert cosim.crossings(time, values, 0.35, rising=False) == pytest.approx([4.375e-12])


def test_first_crossing_after_a_time():
    time, values = ramp([0.0, 0.7, 0.0, 0.7, 0.0])
    assert cosim.first_crossing(time, values, 0.35, rising=True) == pytest.approx(0.5e-12)
    assert cosim.first_crossing(time, values, 0.35, rising=True, after=1e-12) == pytest.approx(2.5e-12)
    assert cosim.first_crossing(time, values, 0.35, rising=False) == pytest.approx(1.5e-12)


def test_first_crossing_missing_raises():
    time, values = ramp([0.7, 0.7, 0.0, 0.0])
    with pytest.raises(cosim.CosimError):
        cosim.first_crossing(time, values, 0.35, rising=True)
    with pytest.raises(cosim.CosimError):
        cosim.first_crossing(time, values, 0.35, rising=False, after=2e-12)


@pytest.mark.parametrize("time, values", [
    ([0.0, 1.0, 2.0], [0.0, 0.7]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 0.7, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.7]),
    ([0.0, 2.0, 1.0], [0.0, 0.7, 0.0]),
])
def test_crossings_garbled_raises(time, values):
    with pytest.raises(cosim.CosimError):
        cosim.crossings(time, values, 0.35, rising=True)


def test_edges_between_counts_the_end_not_the_start():
    edges = [1.0, 2.0, 3.0, 4.0]
    assert cosim.edges_between(edges, 1.0, 3.0) == 2
    assert cosim.edges_between(edges, 0.5, 4.0) == 4
    assert cosim.edges_between(edges, 4.0, 9.0) == 0


# Logic levels

def test_read_bits_and_word():
    bits = cosim.read_bits([0.69, 0.01, 0.7, 0.0, 0.66], VDD)
    assert bits == [1, 0, 1, 0, 1]
    assert cosim.word(bits) == 0b10101
    assert cosim.word(reversed(bits[:2])) == 0b01


@pytest.mark.parametrize("values", [[], [0.7, 0.35], [0.0, 0.5 * VDD + 0.2], [np.nan]])
def test_read_bits_between_levels_raises(values):
    with pytest.raises(cosim.CosimError):
        cosim.read_bits(values, VDD)


# Plusargs

def test_plusargs_none_is_minus_one():
    assert cosim.plusargs() == ["+band=-1", "+main_code=-1", "+replica_code=-1", "+window_length=4",
                                "+window_count=8", "+mirror_cycle=-1", "+release_cycle=-1"]
    given = cosim.plusargs(band=11, main_code=16, replica_code=17, window_length=32, window_count=2,
                           mirror_cycle=300, release_cycle=6)
    assert given == ["+band=11", "+main_code=16", "+replica_code=17", "+window_length=32", "+window_count=2",
                     "+mirror_cycle=300", "+release_cycle=6"]


@pytest.mark.parametrize("settings", [
    dict(band=32), dict(band=-1), dict(band=1.5), dict(main_code=32), dict(replica_code=4),
    dict(window_length=3), dict(window_length=256), dict(window_count=0), dict(mirror_cycle=9),
    dict(band=11, release_cycle=4), dict(release_cycle=6), dict(band=11, release_cycle=6, mirror_cycle=11),
])
def test_plusargs_out_of_range_raises(settings):
    with pytest.raises(ValueError):
        cosim.plusargs(**settings)


# Edge placement

EDGES = [1.01e-9 + 4e-9 * cycle for cycle in range(7)] + [29.5e-9 + 4e-9 * cycle for cycle in range(40)]


def test_edge_number_counts_after_the_reset():
    assert cosim.edge_number(EDGES, 0.5e-9, 1.01e-9) == 1
    assert cosim.edge_number(EDGES, 0.5e-9, 29.5e-9) == 8
    assert cosim.edge_number(EDGES, 2e-9, 29.5e-9) == 7


@pytest.mark.parametrize("edges, edge", [(EDGES, 30e-9), (EDGES, 0.9e-9), (EDGES[::-1], 29.5e-9), ([], 1e-9),
                                         (EDGES + [float("nan")], 29.5e-9)])
def test_edge_number_off_edge_or_garbled_raises(edges, edge):
    with pytest.raises(ValueError):
        cosim.edge_number(edges, 0.5e-9, edge)


def test_release_and_mirror_cycles_for_edges():
    # The enable is written four edges before the one that cp_en follows, force mirror three before mode's
    assert cosim.release_cycle_for(EDGES, 0.5e-9, 33.5e-9) == 5
    assert cosim.release_cycle_for(EDGES, 0.5e-9, 37.5e-9) == 6
    assert cosim.mirror_cycle_for(EDGES, 0.5e-9, 69.5e-9) == 15


def test_release_inside_the_writes_raises():
    with pytest.raises(ValueError):
        cosim.release_cycle_for(EDGES, 0.5e-9, 29.5e-9)


def test_mirror_inside_the_reads_raises():
    with pytest.raises(ValueError):
        cosim.mirror_cycle_for(EDGES, 0.5e-9, 37.5e-9)


# Deck lines

def instance(text, name):
    line = next(line for line in text.splitlines() if line.split()[:1] == [name])
    vectors = re.findall(r"\[([^\]]*)\]", line)
    return [vector.split() for vector in vectors]


def test_lines_map_every_output_to_its_node():
    text = cosim.logic_lines(Path("/run/instra_shell.vvp"), vdd=VDD, reset_release=9e-9, band=11, main_code=16)
    inputs, outputs = instance(text, "alogic")
    assert inputs == [f"logic_d_{name}" for name in ("refclk", "fb", "comp", "rst_n")]
    assert len(outputs) == 13 + 64
    assert outputs[:8] == [f"logic_d_{name}" for name in ("band4", "band3", "band2", "band1", "band0", "hold",
                                                          "holdb", "cp_en")]
    assert outputs[13] == "logic_d_main_s31" and outputs[44] == "logic_d_main_s0" and outputs[-1] == "logic_d_rep_s0"
    digital, driven = instance(text, "alogic_out")
    assert digital == outputs
    resistors = {line.split()[2]: line.split() for line in text.splitlines() if line.startswith("Rlogic_")}
    for pin in cosim.CORE_PINS.split() + ["lock"]:
        assert resistors[pin][1] == f"logic_{pin}" and float(resistors[pin][3]) == 100.0
    assert sorted(f"logic_{pin}" for pin in resistors) == sorted(driven)


def test_lines_levels_and_delays():
    text = cosim.logic_lines(Path("/run/instra_shell.vvp"), vdd=0.735, reset_release=9e-9)
    adc = next(line for line in text.splitlines() if "adc_bridge" in line)
    assert "in_low=0.3675" in adc and "in_high=0.3675" in adc
    assert "rise_delay=1.000e-12" in adc and "fall_delay=1.000e-12" in adc
    dac = next(line for line in text.splitlines() if "dac_bridge" in line)
    assert "out_high=0.735" in dac and "t_rise=2.000e-11" in dac and "t_fall=2.000e-11" in dac
    shell = next(line for line in text.splitlines() if "d_cosim" in line)
    assert 'simulation="ivlng"' in shell and "delay=1.000e-12" in shell
    assert '"/run/instra_shell.vvp" "+band=-1"' in shell
    reset = next(line for line in text.splitlines() if line.startswith("Vlogic_reset"))
    assert reset.split()[3:] == ["PWL(0", "0", "9.000000000e-09", "0", "9.020000000e-09", "0.735)"]


@pytest.mark.parametrize("settings", [dict(vdd=0.0, reset_release=9e-9), dict(vdd=0.7, reset_release=0.0)])
def test_lines_bad_supply_or_reset_raises(settings):
    with pytest.raises(ValueError):
        cosim.logic_lines(Path("/run/instra_shell.vvp"), **settings)


def test_core_pins_follow_instra_core():
    text = (ROOT / "circuits" / "instra_core.sp").read_text().replace("\n+", " ")
    ports = next(line for line in text.splitlines() if line.startswith(".subckt instra_core")).split()[2:]
    assert ports[ports.index("vctrl") + 1:ports.index("comp")] == cosim.CORE_PINS.split()
    # The loop decks tie the pins after comp in this order, the analog supply vdda before vdd
    assert ports[ports.index("comp"):] == ["comp", "iref50", "irb", "irr", "vdda", "vdd", "vss"]


def test_outputs_follow_the_shell_ports():
    text = cosim.SHELL.read_text()
    ports = re.findall(r"(?m)^\s*output\s+logic\s+\[(\d+):0\]\s+(\w+)", text)
    assert [(name, int(high) + 1) for high, name in ports] == [("outputs", 13), ("main_s", 32), ("rep_s", 32)]
    packed = re.search(r"assign outputs = \{([^}]*)\}", text).group(1).replace(" ", "").split(",")
    names = [f"band{bit}" for bit in reversed(range(5))] + packed[1:]
    assert tuple(names) == cosim.CONTROLS
    inputs = re.search(r"assign \{([^}]*)\} = inputs", text).group(1).replace(" ", "").split(",")
    assert tuple(inputs) == cosim.INPUTS


# Logs

SETTINGS = ("instra_shell: band 11, main code 16, replica code 16, window 4 x 2, mirror cycle -1, "
            "release cycle 255\n")
GOOD_LOG = SETTINGS + "instra_shell: registers written and read back by 54000 ps\nNo. of Data Rows : 9\n"


def test_check_log_passes_a_good_run():
    cosim.check_log(GOOD_LOG)


def test_check_log_without_reads_passes_only_when_asked():
    cosim.check_log(SETTINGS, read_back=False)
    with pytest.raises(cosim.CosimError):
        cosim.check_log(SETTINGS)
    with pytest.raises(cosim.CosimError):
        cosim.check_log("No. of Data Rows : 9\n", read_back=False)


@pytest.mark.parametrize("text", [
    "",
    GOOD_LOG.replace("registers written", "registers lost"),
    GOOD_LOG + "instra_shell error: register 0x1 reads 0x10, written 0x0b\n",
    GOOD_LOG + "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.\n",
    GOOD_LOG + "Icarus shim failed to load VVP library\n",
])
def test_check_log_failures_raise(text):
    with pytest.raises(cosim.CosimError):
        cosim.check_log(text)


def test_compile_reports_iverilog_errors(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module instra_shell (input logic a); assign = ; endmodule\n")
    monkeypatch.setattr(cosim, "SHELL", broken)
    with pytest.raises(cosim.CosimError):
        cosim.compile_shell(tmp_path / "run")


# Self-check in ngspice, about 6 CPU-seconds each

def test_self_check(tmp_path):
    figures = cosim.self_check(tmp_path)
    assert figures["failures"] == []
    assert figures["hold_rises"] == 1
    assert figures["release_edges"] == cosim.HOLD_FALL_EDGES
    assert figures["lock_cycles"] == 33
    assert figures["mode_cycles"] == cosim.CHECK_MIRROR + cosim.MODE_FALL_EDGES
    assert (figures["band"], figures["main_code"], figures["replica_code"]) == (11, 16, 16)
    assert figures["lock_ns"] > figures["hold_release_ns"] > cosim.CHECK_RESET * 1e9


def test_self_check_released_with_resume(tmp_path):
    figures = cosim.self_check(tmp_path, release_cycle=cosim.CHECK_RELEASE)
    assert figures["failures"] == []
    assert figures["hold_rises"] == 0
    assert figures["release_edges"] == cosim.CHECK_RELEASE + cosim.RELEASE_EDGES
    assert figures["lock_cycles"] == 33
    assert (figures["band"], figures["main_code"], figures["replica_code"]) == (11, 16, 16)


def test_logic_lines_refuse_a_path_that_ngspice_would_lower_case():
    with pytest.raises(ValueError):
        cosim.logic_lines(Path("/tmp/tmp.3rXGQCViuy/instra_shell.vvp"), vdd=VDD, reset_release=9e-9)


def test_logic_names_the_shell_in_its_run_folder(tmp_path):
    folder = tmp_path / "Run_Folder"
    text = cosim.logic(folder, vdd=VDD, reset_release=9e-9)
    assert '"instra_shell.vvp"' in text
    assert (folder / "instra_shell.vvp").exists()
    assert str(folder) not in text


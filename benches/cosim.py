"""instra_ctrl in the decks"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import sim  # noqa: E402
from model.plant import select_code  # noqa: E402

SHELL = ROOT / "benches" / "cosim" / "instra_shell.sv"
TOP = "instra_shell"
TAPS = 32
LAST_CODE = TAPS - 1
PERIOD = 4e-9
EDGE = 20e-12
SOURCE_OHMS = 100.0
BRIDGE_DELAY = 1e-12

# Node order of the shell's ports, most significant bit first as d_cosim maps them
INPUTS = ("refclk", "fb", "comp", "rst_n")
CONTROLS = ("band4", "band3", "band2", "band1", "band0", "hold", "holdb", "cp_en", "mode", "strobe", "az", "xchg",
            "lock")
OUTPUTS = (CONTROLS + tuple(f"main_s{bit}" for bit in reversed(range(TAPS)))
           + tuple(f"rep_s{bit}" for bit in reversed(range(TAPS))))

# The logic's pins of instra_core, in the core's port order
CORE_PINS = " ".join([f"band{bit}" for bit in range(5)] + ["hold", "holdb", "cp_en"]
                     + [f"main_s{bit}" for bit in range(TAPS)] + [f"rep_s{bit}" for bit in range(TAPS)]
                     + ["mode", "strobe", "az", "xchg"])

# The logic's analog controls change on the falling refclk edge. Counting the rising edges after a reset release
# as E1, E2 and so on: hold falls after E35 (two in the synchroniser, one idle, the band search's preset hold); a
# force mirror written on E(mirror_cycle + 3) drops mode after that edge; an enable written on E(release_cycle + 3)
# raises cp_en after E(release_cycle + 4).
HOLD_FALL_EDGES = 35
MODE_FALL_EDGES = 3
RELEASE_EDGES = 4
WRITES = 5
CLOCK_TO_OUTPUT_LIMIT = 100e-12

# Keep ngspice's trtol of 7 in a deck with the logic, which an XSPICE device would otherwise lower to 1 for the
# whole deck. Put this line in the deck's control section before run.
KEEP_TRTOL = "set xtrtol=7"

# Self-check settings
CHECK_BAND = 11
CHECK_MAIN = 16
CHECK_REPLICA = 16
CHECK_WINDOW = (4, 8)
CHECK_MIRROR = 80
CHECK_RELEASE = 8
CHECK_RESET = 9e-9
CHECK_REF_DELAY = 2e-9
CHECK_FB_DELAY = 3e-9
CHECK_STEP = 10e-12
CHECK_STOP = 420e-9
WAVES = ("refclk", "hold", "holdb", "cp_en", "lock", "mode", "az", "strobe", "xchg")


class CosimError(RuntimeError):
    pass


# Compile

def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == "instra_ctrl" for path in files):
        raise CosimError("no instra_ctrl.sv in rtl")
    if not SHELL.exists():
        raise CosimError(f"no shell {SHELL}")
    return [SHELL] + files


def compile_shell(folder):
    """Compile the shell and the RTL for ivlng into the run folder. Returns the path of the vvp file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{TOP}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(output)] + [str(path) for path in sources()],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0 or not output.exists():
        raise CosimError(f"iverilog failed on the shell: {done.stdout.strip()[:400]}")
    return output


# Deck lines

def plusargs(band=None, main_code=None, replica_code=None, window_length=4, window_count=8, mirror_cycle=None,
             release_cycle=None):
    """The shell's plusargs. None leaves the band search, the trim or the mode to the logic (written as -1).

    release_cycle starts the loop disabled with resume set and enables it at that cycle, which needs the band.
    """
    for name, value, low, high in (("band", band, 0, 31), ("main_code", main_code, 0, LAST_CODE),
                                   ("replica_code", replica_code, 0, LAST_CODE)):
        if value is not None and not (isinstance(value, (int, np.integer)) and low <= value <= high):
            raise ValueError(f"{name} {value!r} outside {low}..{high}")
    if replica_code is not None and main_code is None:
        raise ValueError("a replica code needs the trim override, so give the main code too")
    if not 4 <= window_length <= 255 or not 1 <= window_count <= 255:
        raise ValueError(f"window {window_length} x {window_count} outside 4..255 x 1..255")
    if release_cycle is not None and (release_cycle < WRITES or band is None):
        raise ValueError(f"release cycle {release_cycle} needs the band and must follow the {WRITES} writes")
    reads_done = 2 * WRITES if release_cycle is None else release_cycle + WRITES + 1
    if mirror_cycle is not None and mirror_cycle < reads_done:
        raise ValueError(f"mirror cycle {mirror_cycle} falls inside the shell's register writes and reads")
    values = {"band": band, "main_code": main_code, "replica_code": replica_code, "window_length": window_length,
              "window_count": window_count, "mirror_cycle": mirror_cycle, "release_cycle": release_cycle}
    return [f"+{name}={-1 if value is None else int(value)}" for name, value in values.items()]


def logic_lines(vvp, *, vdd, reset_release, band=None, main_code=None, replica_code=None, window_length=4,
                window_count=8, mirror_cycle=None, release_cycle=None, refclk="refclk", fb="fb", comp="comp",
                prefix="logic"):
    """The netlist lines that run the compiled shell inside a deck.

    Each output of the logic drives the deck node of the same name (the core's pins and lock) from a dac_bridge at
    0 V and vdd with 20 ps edges through 100 Ohm. refclk, fb and comp are read at vdd / 2, and rst_n rises at
    reset_release (s), which should fall mid-cycle. The edge counts of HOLD_FALL_EDGES, MODE_FALL_EDGES and
    RELEASE_EDGES give when the controls move.
    """
    # ngspice lower-cases the deck's strings, sim_args too, so a path with capitals would name another file
    if str(vvp) != str(vvp).lower():
        raise ValueError(f"{vvp} has capitals, which ngspice would lower-case; give the name in the run folder")
    if not vdd > 0 or not reset_release > 0:
        raise ValueError(f"vdd {vdd} and reset release {reset_release} must be positive")
    arguments = " ".join(f'"{item}"' for item in [str(vvp)] + plusargs(band, main_code, replica_code, window_length,
                                                                       window_count, mirror_cycle, release_cycle))
    reset = f"{prefix}_rst_n"
    digital_in = " ".join(f"{prefix}_d_{name}" for name in INPUTS)
    digital_out = " ".join(f"{prefix}_d_{name}" for name in OUTPUTS)
    driven = " ".join(f"{prefix}_{name}" for name in OUTPUTS)
    threshold = vdd / 2
    lines = [
        f"* instra_ctrl in Icarus, reset released at {reset_release * 1e9:.3f} ns",
        f"V{prefix}_reset {reset} 0 PWL(0 0 {reset_release:.9e} 0 {reset_release + EDGE:.9e} {vdd})",
        "",
        "* one threshold at vdd / 2, because an unknown between two would clock the logic twice on an edge",
        f"a{prefix}_in [{refclk} {fb} {comp} {reset}] [{digital_in}] {prefix}_adc",
        f".model {prefix}_adc adc_bridge in_low={threshold:.6g} in_high={threshold:.6g} "
        f"rise_delay={BRIDGE_DELAY:.3e} fall_delay={BRIDGE_DELAY:.3e}",
        f"a{prefix} [{digital_in}] [{digital_out}] {prefix}_shell",
        f".model {prefix}_shell d_cosim simulation=\"ivlng\" sim_args=[{arguments}] delay={BRIDGE_DELAY:.3e}",
        f"a{prefix}_out [{digital_out}] [{driven}] {prefix}_dac",
        f".model {prefix}_dac dac_bridge out_low=0 out_high={vdd:.6g} out_undef={threshold:.6g} "
        f"t_rise={EDGE:.3e} t_fall={EDGE:.3e}",
        "",
        "* source impedance of the logic's drivers",
    ]
    lines += [f"R{prefix}_{name} {prefix}_{name} {name} {SOURCE_OHMS:g}" for name in OUTPUTS]
    return "\n".join(lines)


def edge_number(edges, reset_release, edge):
    """n of the rising refclk edge En at time edge, counting the edges after reset_release (s) from E1."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not edges.size or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("the refclk edges must be a rising list of times")
    after = edges[edges > reset_release]
    match = np.flatnonzero(np.abs(after - edge) < 1e-12)
    if not match.size:
        raise ValueError(f"{edge:.6g} s is not a refclk edge after the reset release at {reset_release:.6g} s")
    return int(match[0]) + 1


def mirror_cycle_for(edges, reset_release, edge):
    """The mirror_cycle that drops mode at the falling edge after the rising refclk edge at edge."""
    cycle = edge_number(edges, reset_release, edge) - MODE_FALL_EDGES
    plusargs(mirror_cycle=cycle)
    return cycle


def release_cycle_for(edges, reset_release, edge):
    """The release_cycle that raises cp_en at the falling edge after the rising refclk edge at edge."""
    cycle = edge_number(edges, reset_release, edge) - RELEASE_EDGES
    if cycle < WRITES:
        raise ValueError(f"the release after the edge at {edge:.6g} s would fall inside the shell's writes")
    return cycle


def logic(folder, **settings):
    """Compile the shell into the run folder and return the lines for its deck (settings as for logic_lines).

    The deck names the compiled shell by its file name alone, so it must run in that folder, as sim.run does.
    """
    return logic_lines(Path(compile_shell(folder).name), **settings)


def check_log(text, read_back=True):
    """Raise on a failure that the shell or d_cosim reports in an ngspice log.

    A run that stops before a late release never reads its registers back, so it passes read_back=False.
    """
    bad = re.search(r"(?m)^.*(instra_shell error.*|d_cosim failed.*|Icarus shim failed.*|"
                    r"no entry function.*|time reversal.*|mismatched XSPICE/co-simulator.*)$", text)
    if bad:
        raise CosimError(f"the co-simulation failed: {bad.group(1).strip()}")
    if not re.search(r"(?m)^instra_shell: band -?\d+, main code", text):
        raise CosimError("the shell never reported its settings")
    if read_back and not re.search(r"(?m)^instra_shell: registers written and read back", text):
        raise CosimError("the shell never read its registers back")


# Measurements

def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise CosimError("a waveform needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) <= 0):
        raise CosimError("a waveform holds a value that is not a number or a time that does not increase")
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1]] if rising else index[~above[index + 1]]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, values, level, rising, after=0.0):
    found = crossings(time, values, level, rising)
    found = found[found > after]
    if not len(found):
        direction = "rises" if rising else "falls"
        raise CosimError(f"no point at which the waveform {direction} through {level:.3g} after {after:.4g} s")
    return float(found[0])


def read_bits(values, vdd):
    """Logic levels of node voltages, most significant first. A voltage between 10 and 90 % of vdd raises."""
    values = np.asarray(values, dtype=float)
    if not len(values) or not np.all(np.isfinite(values)):
        raise CosimError("no node voltages to read")
    middle = (values > 0.1 * vdd) & (values < 0.9 * vdd)
    if np.any(middle):
        raise CosimError(f"node voltages {values[middle]} lie between the logic levels")
    return [int(value > vdd / 2) for value in values]


def word(bits):
    """The integer of bits listed from the most significant."""
    number = 0
    for bit in bits:
        number = (number << 1) | bit
    return number


def edges_between(edges, start, end):
    """The number of edges in (start, end]."""
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges > start) & (edges <= end)))


# Self-check

def check_deck(lines, vdd, save):
    period = f"{PERIOD:.9e}"
    high = f"{PERIOD / 2 - EDGE:.9e}"
    ending = CHECK_STOP - PERIOD / 4
    reads = [f"meas tran read_{name} find v({name}) at={ending:.9e}" for name in OUTPUTS if name != "lock"]
    return "\n".join([
        "* instra_ctrl co-simulation self-check",
        "",
        "* reference and feedback at exactly 250 MHz, comp low",
        f"Vref refsrc 0 PULSE(0 {vdd} {CHECK_REF_DELAY:.9e} {EDGE:.3e} {EDGE:.3e} {high} {period})",
        f"Rref refsrc refclk {SOURCE_OHMS:g}",
        f"Vfb fbsrc 0 PULSE(0 {vdd} {CHECK_FB_DELAY:.9e} {EDGE:.3e} {EDGE:.3e} {high} {period})",
        f"Rfb fbsrc fb {SOURCE_OHMS:g}",
        "Vcomp comp 0 0",
        "",
        lines,
        "",
        ".option method=trap",
        f".tran 1p {CHECK_STOP:.9e} 0 {CHECK_STEP:.3e}",
        ".control",
        KEEP_TRTOL,
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {save} " + " ".join(f"v({name})" for name in WAVES),
        *reads,
        ".endc",
        ".end",
    ])


def self_check(folder=None, release_cycle=None):
    """Run the shell alone at 250 MHz with the check's band and codes, and check its outputs. Returns the figures.

    Without release_cycle the logic starts from reset through its preset; with it, the loop starts disabled and is
    enabled with resume at that cycle, so hold must never rise.
    """
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = Path(folder) if folder else sim.work_folder("cosim")
    vdd = sim.conditions()["vdd"]
    window_length, window_count = CHECK_WINDOW
    mirror_cycle = CHECK_MIRROR if release_cycle is None else release_cycle + 2 * WRITES + 8
    print(f"cosim self-check in {folder} at vdd {vdd} V, "
          + ("start through the preset" if release_cycle is None else f"release at cycle {release_cycle}"),
          flush=True)

    # Compile the shell, then run the deck
    lines = logic(folder, vdd=vdd, reset_release=CHECK_RESET, band=CHECK_BAND, main_code=CHECK_MAIN,
                  replica_code=CHECK_REPLICA, window_length=window_length, window_count=window_count,
                  mirror_cycle=mirror_cycle, release_cycle=release_cycle)
    save = folder / "waves.txt"
    if save.exists():
        save.unlink()
    text = sim.run(check_deck(lines, vdd, save.name), folder, name="cosim_check")
    check_log(text)
    found = sim.measures(text, [f"read_{name}" for name in OUTPUTS if name != "lock"])
    waves = sim.read_table(save, [f"v({name})" for name in WAVES], until=CHECK_STOP)
    t = waves["time"]
    level = vdd / 2
    print("rule: times are vdd / 2 crossings after reset release, the codes are read 1 ns before the end", flush=True)

    # Read the preset, the pump's release and lock
    after = t > CHECK_RESET
    hold_rises = crossings(t[after], waves["v(hold)"][after], level, rising=True)
    cp_en_rise = first_crossing(t, waves["v(cp_en)"], level, rising=True, after=CHECK_RESET)
    if release_cycle is None:
        hold_release = first_crossing(t, waves["v(hold)"], level, rising=False, after=CHECK_RESET)
        holdb_rise = first_crossing(t, waves["v(holdb)"], level, rising=True, after=CHECK_RESET)
    else:
        hold_release = holdb_rise = cp_en_rise
    lock_rise = first_crossing(t, waves["v(lock)"], level, rising=True, after=CHECK_RESET)
    mode_rise = first_crossing(t, waves["v(mode)"], level, rising=True, after=CHECK_RESET)
    mode_fall = first_crossing(t, waves["v(mode)"], level, rising=False, after=mode_rise)
    clock = crossings(t, waves["v(refclk)"], level, rising=True)
    clock_falls = crossings(t, waves["v(refclk)"], level, rising=False)
    release_edges = edges_between(clock, CHECK_RESET, cp_en_rise)
    lock_cycles = edges_between(clock, cp_en_rise, lock_rise)
    mode_cycles = edges_between(clock, CHECK_RESET, mode_fall)
    clock_to_release = cp_en_rise - clock_falls[clock_falls < cp_en_rise][-1]

    # Read the codes at the end
    bits = {name: read_bits([found[f"read_{name}"]], vdd)[0] for name in OUTPUTS if name != "lock"}
    band = word(bits[f"band{bit}"] for bit in reversed(range(5)))
    main = select_code(word(bits[f"main_s{bit}"] for bit in reversed(range(TAPS))))
    replica = select_code(word(bits[f"rep_s{bit}"] for bit in reversed(range(TAPS))))
    xchg_high = t[waves["v(xchg)"] > level]

    figures = {"hold_rises": len(hold_rises), "hold_release_ns": hold_release * 1e9, "holdb_rise_ns": holdb_rise * 1e9,
               "cp_en_ns": cp_en_rise * 1e9, "lock_ns": lock_rise * 1e9, "release_edges": release_edges,
               "lock_cycles": lock_cycles, "mode_fall_ns": mode_fall * 1e9, "mode_cycles": mode_cycles,
               "clock_to_release_ps": clock_to_release * 1e12, "band": band,
               "main_code": main, "replica_code": replica,
               "xchg_ns": (xchg_high[-1] - xchg_high[0]) * 1e9 if len(xchg_high) else 0.0}
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}", flush=True)

    # Judge against the logic's own cycle counts and the settings
    failures = []
    expected_release = HOLD_FALL_EDGES if release_cycle is None else release_cycle + RELEASE_EDGES
    if release_cycle is None and len(hold_rises) != 1:
        failures.append(f"hold rose {len(hold_rises)} times after reset release, expected once for the preset")
    if release_cycle is not None and (len(hold_rises) or np.any(waves["v(hold)"][after] > level)):
        failures.append("hold rose although the loop was enabled with resume")
    if release_edges != expected_release:
        failures.append(f"cp_en rose after {release_edges} refclk edges from reset release, expected "
                        f"{expected_release}")
    if not 0 < clock_to_release < CLOCK_TO_OUTPUT_LIMIT:
        failures.append(f"cp_en rose {clock_to_release * 1e12:.1f} ps after the falling refclk edge")
    if abs(holdb_rise - hold_release) > EDGE or abs(cp_en_rise - hold_release) > EDGE:
        failures.append("holdb and cp_en did not switch with hold")
    # The lock detector starts on the rising edge after the release, and lock rises with the last window's edge
    if lock_cycles != window_length * window_count + 1:
        failures.append(f"lock rose {lock_cycles} cycles after cp_en, expected {window_length * window_count + 1}")
    if (band, main, replica) != (CHECK_BAND, CHECK_MAIN, CHECK_REPLICA):
        failures.append(f"band {band}, codes {main} and {replica}, set {CHECK_BAND}, {CHECK_MAIN} and "
                        f"{CHECK_REPLICA}")
    if mode_cycles != mirror_cycle + MODE_FALL_EDGES or mode_rise > cp_en_rise:
        failures.append(f"mode rose at {mode_rise * 1e9:.3f} ns and fell {mode_cycles} cycles after reset release, "
                        f"expected before cp_en rose and {mirror_cycle + MODE_FALL_EDGES}")
    if bits["mode"] or not bits["az"] or bits["strobe"] or bits["xchg"]:
        failures.append("mode, az, strobe and xchg are not 0, 1, 0 and 0 under the trim override and force mirror")
    if figures["xchg_ns"] > PERIOD * 1e9 * 1.01:
        failures.append(f"xchg stayed high for {figures['xchg_ns']:.2f} ns, longer than a cycle")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime - before.ru_utime - before.ru_stime
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    for failure in failures:
        print(f"  failed: {failure}", flush=True)
    print(f"failures = {len(failures)}", flush=True)
    figures["failures"] = failures
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run instra_ctrl alone in ngspice through d_cosim")
    parser.add_argument("--corner", help="hand runs only: the locked corner whose vdd the check takes")
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["SIGNOFF_CORNER"] = arguments.corner
    failed = 0
    for release_cycle in (None, CHECK_RELEASE):
        figures = self_check(release_cycle=release_cycle)
        failed += len(figures["failures"])
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    try:
        main()
    except (CosimError, sim.SimulationError, subprocess.SubprocessError, OSError, ValueError) as error:
        print(f"cosim self-check could not run: {error}", file=sys.stderr)
        sys.exit(1)

"""Closed-loop bench"""

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import cplib  # noqa: E402
import loopdeck  # noqa: E402
import ringlib  # noqa: E402
from model import loop, measure, sim  # noqa: E402

F_TARGET = 2.0e9
N = 8
PERIOD = loopdeck.PERIOD
PHASE_START = 300e-12
T_RELEASE = 24e-9
T_SETTLE = 192e-9
WINDOW = 32
TRIM_CODE = 16
T_MAX = 2e-12
WHOLE_RUN_CORNERS = ("tt",)


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    return float(value) if value else sim.corner_table(sim.corner_name())["vdd"]


def band_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def find_band(vpreset, folder):
    """Binary search for the band nearest 2.000 GHz at the preset. A higher code is slower."""
    low, high = 0, 31
    seen = {}

    def frequency(code):
        if code not in seen:
            seen[code] = ringlib.ring_frequency(code, vpreset, folder)
            print(f"  band {code:2d} runs at {seen[code] / 1e9:.4f} GHz at {vpreset:.3f} V", flush=True)
        return seen[code]

    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) > F_TARGET:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(frequency(code) - F_TARGET))
    return best, seen[best]


def filter_values(folder):
    """R, C1 and C2 of the loop filter from its admittance at a low and a very high frequency."""
    deck = "\n".join([
        "* Loop filter admittance",
        sim.header(sim.corner_name()),
        sim.netlist(["loop_filter"]),
        "Vsupply vdd 0 {vdd}",
        "Iprobe 0 vctrl dc 0 ac 1",
        "xfilter vctrl vdd 0 loop_filter",
        ".control",
        "ac lin 1 1k 1k",
        "let zlow = v(vctrl)",
        "print real(zlow) imag(zlow)",
        "ac lin 1 1t 1t",
        "let zhigh = v(vctrl)",
        "print real(zhigh) imag(zhigh)",
        ".endc",
        ".end",
    ])
    text = sim.run(deck, folder, "filter")
    parts = re.findall(rf"(?m)^(?:real|imag)\(z(?:low|high)\)\s*=\s*({sim.NUMBER})", text)
    if len(parts) != 4:
        raise sim.SimulationError(f"the filter deck printed {len(parts)} of 4 values; see {folder}/filter.log")
    low = complex(float(parts[0]), float(parts[1]))
    high = complex(float(parts[2]), float(parts[3]))
    c_total = (1 / low).imag / (2 * np.pi * 1e3)
    admittance = 1 / high
    r = 1 / admittance.real
    c2 = admittance.imag / (2 * np.pi * 1e12)
    return r, c_total - c2, c2


def main():
    parser = argparse.ArgumentParser(description="closed-loop transistor run and its comparison with the model")
    parser.add_argument("--swap", default="", help="hand runs only: blocks to replace by their behavioural models")
    parser.add_argument("--settle-ns", type=float, default=T_SETTLE * 1e9)
    parser.add_argument("--analyse", metavar="FOLDER", help="hand use: measure an earlier run folder again")
    args = parser.parse_args()
    if args.analyse:
        reanalyse(args.analyse)
        return
    swapped = [name for name in args.swap.split(",") if name]

    corner = sim.corner_name()
    if corner not in WHOLE_RUN_CORNERS:
        raise sim.SimulationError(f"the whole transistor loop runs at {', '.join(WHOLE_RUN_CORNERS)} only; at {corner} "
                                  "it takes over 30 minutes, and the two-run form that replaces it is not built yet")
    vdd = corner_vdd()
    vpreset = round(0.6 * vdd, 4)
    folder = sim.work_folder("loop")
    print(f"Loop bench at corner {corner}, vdd {vdd} V, preset {vpreset} V", flush=True)

    # Choose the band and measure the linear parameters
    print("Searching the band that holds 2.000 GHz at the preset", flush=True)
    band, f_band = find_band(vpreset, folder / "ring")
    kvco = ringlib.kvco(band, vpreset, folder / "ring")
    i_up, i_down = cplib.pump_currents(vpreset, folder / "pump")
    r, c1, c2 = filter_values(folder / "filter")
    print(f"Band {band}: {f_band / 1e9:.4f} GHz, Kvco {kvco / 1e9:.3f} GHz/V; pump up {i_up * 1e6:.2f} uA, "
          f"down {i_down * 1e6:.2f} uA; filter R {r:.1f} Ohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF", flush=True)

    # Run the start-up alone to place the reference edge
    t_switch = T_RELEASE + args.settle_ns * 1e-9
    t_stop = t_switch + (WINDOW + 1) * PERIOD
    common = dict(vdd=vdd, band=band_bits(band), trim_code=TRIM_CODE, t_release=T_RELEASE, t_switch=t_switch,
                  t_max=T_MAX, vpreset=vpreset, swapped=swapped)
    print("Start-up run with the preset held", flush=True)
    sim.run(loopdeck.deck(title="Loop start-up", ref_delay=1e-9, t_stop=T_RELEASE + 2 * PERIOD,
                  save="startup.dat", **common), folder, "startup")
    startup = sim.read_table(folder / "startup.dat", ["ref", "fb", "vctrl", "supply"], until=T_RELEASE + 2 * PERIOD)
    fb_edges = measure.crossings(startup["time"], startup["fb"], vdd / 2)
    held = fb_edges[(fb_edges > T_RELEASE - 5 * PERIOD) & (fb_edges <= T_RELEASE)]
    if len(held) < 3:
        raise sim.SimulationError(f"fb gave {len(held)} edges in the last 20 ns of the preset: the ring or a divider is dead")
    fb_period = float(np.mean(np.diff(held)))
    f_start = N / fb_period
    first_fb = fb_edges[fb_edges > T_RELEASE][0]

    # Place the reference edge on the side to which the ring's frequency offset drives the phase, so that the
    # step and the pull-in do not add; a fast ring gives fb early, a negative error.
    phase_start = -PHASE_START if f_start > F_TARGET else PHASE_START
    ref_edge = first_fb - phase_start
    ref_delay = (ref_edge - loopdeck.EDGE / 2) % PERIOD
    print(f"Ring at the preset in the loop: {f_start / 1e9:.4f} GHz; first fb edge after release at "
          f"{first_fb * 1e9:.3f} ns; reference delay {ref_delay * 1e12:.1f} ps", flush=True)

    # Run the whole loop
    print(f"Closed-loop run to {t_stop * 1e9:.0f} ns", flush=True)
    clock, before_run = time.time(), os.times()
    text = sim.run(loopdeck.deck(title="Closed loop", ref_delay=ref_delay, t_stop=t_stop, save="loop.dat", **common),
                   folder, "loop")
    after_run = os.times()
    cpu_s = (after_run.children_user + after_run.children_system
             - before_run.children_user - before_run.children_system)
    wall = time.time() - clock
    run = sim.read_table(folder / "loop.dat", ["ref", "fb", "vctrl", "supply"], until=t_stop)
    points = [line for line in text.split("\n") if "timepoints" in line.lower()]
    print(f"Closed-loop run took {cpu_s:.0f} s of ngspice CPU ({wall:.0f} s wall); {' '.join(points)}", flush=True)

    setup = dict(vdd=vdd, kvco=kvco, i_up=i_up, i_down=i_down, r=r, c1=c1, c2=c2, vpreset=vpreset, f_start=f_start,
                 band=band, t_switch=t_switch, t_stop=t_stop, cpu_s=cpu_s, corner=corner)
    (folder / "loop.json").write_text(json.dumps(setup, indent=1) + "\n")
    report(analyse(run, setup, folder))


def analyse(run, setup, folder):
    """The loop figures from a closed-loop run, and the settling against the model, written to settling.csv."""
    vdd, t_switch, t_stop = setup["vdd"], setup["t_switch"], setup["t_stop"]

    # Measure edges from the release on
    ref_edges = measure.crossings(run["time"], run["ref"], vdd / 2)
    fb_edges = measure.crossings(run["time"], run["fb"], vdd / 2)
    ref_edges = ref_edges[(ref_edges > T_RELEASE) & (ref_edges < t_stop - PERIOD / 2)]
    offsets, slips = measure.phase_offsets(ref_edges, fb_edges, PERIOD)
    before = ref_edges < t_switch
    after = ref_edges >= t_switch
    figures = {
        "locked": int(measure.lock_decision(offsets[before], slips[before], cycles=WINDOW)),
        "fallback_locked": int(measure.lock_decision(offsets[after], slips[after], cycles=WINDOW)),
        "phase_error_ps": measure.static_phase_error(offsets[before][-WINDOW:]) * 1e12,
    }
    window = (run["time"] >= ref_edges[before][-WINDOW]) & (run["time"] <= ref_edges[before][-1])
    figures["spur_dbc"] = measure.spur_dbc(run["time"][window], run["vctrl"][window], 1 / PERIOD, setup["kvco"] / 2)
    span = run["time"][window][-1] - run["time"][window][0]
    figures["power_mw"] = 1e3 * vdd * np.trapezoid(-run["supply"][window], run["time"][window]) / span

    # Compare the settling with the model
    params = loop.LoopParams.from_currents(setup["i_up"], setup["i_down"], kvco=setup["kvco"], r=setup["r"],
                                           c1=setup["c1"], c2=setup["c2"], n=N, fref=1 / PERIOD,
                                           vctrl_start=setup["vpreset"], f_start=setup["f_start"])
    bandwidth, margin = loop.bandwidth_and_margin(params)
    settling = offsets[before]
    modelled = loop.settle(params, settling[0], len(settling)).error
    figures["model_error_pct"] = measure.model_error_pct(settling, modelled, settling[0])
    print(f"Model: bandwidth {bandwidth / 1e6:.2f} MHz, phase margin {margin:.1f} deg; initial error "
          f"{settling[0] * 1e12:.1f} ps", flush=True)
    for cycle in range(0, len(settling), 8):
        print(f"  cycle {cycle:3d}: transistors {settling[cycle] * 1e12:8.2f} ps, model {modelled[cycle] * 1e12:8.2f} ps")
    vctrl = np.interp(ref_edges, run["time"], run["vctrl"])
    table = np.column_stack([np.arange(len(offsets)), ref_edges * 1e9, offsets * 1e12,
                             np.append(modelled, np.full(len(offsets) - len(modelled), np.nan)) * 1e12, vctrl])
    np.savetxt(folder / "settling.csv", table, delimiter=",", fmt="%.6g",
               header="cycle,ref_edge_ns,transistors_ps,model_ps,vctrl_v", comments="")
    return figures


def report(figures):
    print(f"locked = {figures['locked']}")
    print(f"fallback_locked = {figures['fallback_locked']}")
    print(f"phase_error_ps = {figures['phase_error_ps']:.3f}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}")
    print(f"model_error_pct = {figures['model_error_pct']:.2f}")
    print(f"power_mw = {figures['power_mw']:.3f}")


def reanalyse(folder):
    """Hand use: the figures of an earlier run folder, from its loop.json and loop.dat."""
    folder = Path(folder)
    setup = json.loads((folder / "loop.json").read_text())
    run = sim.read_table(folder / "loop.dat", ["ref", "fb", "vctrl", "supply"], until=setup["t_stop"])
    report(analyse(run, setup, folder))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as problem:
        print(f"Loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)

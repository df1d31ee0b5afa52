"""Closed-loop and model bench"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import cplib  # noqa: E402
import driver  # noqa: E402
import loopdeck  # noqa: E402
import ringlib  # noqa: E402
from model import loop, measure, sim  # noqa: E402

F_TARGET = 2.0e9
N = 8
BANDS = 32
PERIOD = loopdeck.PERIOD
PHASE_START = 300e-12
T_HOLD = 32e-9
RELEASE_LEAD = 1.5e-9
REF_HELD = 1e-9
WINDOW = 32
RULE_TOLERANCE = 1e-12
RULE_SPARE = 32
MODEL_CYCLES = 1000
# Maximum time step of the loop runs. Above these the kit's gate-tunnelling term in the ring's NMOS devices stops the
# run with "Timestep too small"; at ff the start-up stopped at 24 ns with 5 ps and at 39 ns with 4 ps.
MAX_STEP = {"tt": 5e-12, "ss": 5e-12, "ff": 3e-12}
WHOLE_RUN_CORNERS = ("tt",)
DIVIDER_STEP = 2e-12
DIVIDER_SETTLE = 8e-9
DIVIDER_STOP = 16e-9
WINDOW_V = (0.34, 0.53)
SETTLING_RULE = (f"settled once the means of fb - ref over two successive {WINDOW}-cycle windows agree within "
                 f"{RULE_TOLERANCE * 1e12:.0f} ps with no slip; figures are read over the {WINDOW} cycles after that")


class Clock:
    """CPU seconds of the simulator runs that this process started."""

    def __init__(self):
        self.start = self.now()

    @staticmethod
    def now():
        times = os.times()
        return times.children_user + times.children_system

    def lap(self):
        now = self.now()
        spent, self.start = now - self.start, now
        return spent


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    return float(value) if value else sim.corner_table(sim.corner_name())["vdd"]


def band_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


# Block parameters

def kvco(band, vctrl, f_band, folder):
    """Oscillator gain in Hz/V around vctrl, with both runs planned from 0.8 of the band's measured frequency.

    The ring library's own estimate gives a window in which the period at ss still drifts by 0.2 % after its
    settling time, and a lower planning frequency lengthens the window.
    """
    return ringlib.kvco(band, vctrl, folder, expected=0.8 * f_band)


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
    parts = [line.split("=")[1] for line in text.splitlines()
             if line.strip().startswith(("real(z", "imag(z")) and "=" in line]
    if len(parts) != 4:
        raise sim.SimulationError(f"the filter deck printed {len(parts)} of 4 values; see {folder}/filter.log")
    values = [float(part) for part in parts]
    low = complex(values[0], values[1])
    high = complex(values[2], values[3])
    c_total = (1 / low).imag / (2 * np.pi * 1e3)
    admittance = 1 / high
    r = 1 / admittance.real
    c2 = admittance.imag / (2 * np.pi * 1e12)
    return r, c_total - c2, c2


def divider_deck(band, vctrl, vdd):
    """The ring at its band and vctrl driving the divider chain, loaded as in the core."""
    cells = sim.netlist(["ring_vco", "cml_div2", "cml2cmos", "tspc_div4", "tspc_dff", "cml_driver"])
    if not os.environ.get("SIGNOFF_NETLIST"):
        cells += "\n" + sim.kit_cells(["INVx1_ASAP7_75t_L"])
    bits = " ".join("vdd" if bit else "vss" for bit in band_bits(band))
    return "\n".join([
        f"* Divider delay, band {band}, vctrl {vctrl:.4f} V",
        sim.header(sim.corner_name()),
        cells,
        f"Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        loopdeck.reference_currents(["iref50"]),
        "",
        "* 50 uA diode that gives vbn, as in driver_bias",
        "Rlink iref50 vbn {100*rscale}",
        "Ndiode vbn vbn diode_source vss nmos_lvt l=20n nfin=64",
        "Rdiode diode_source vss {2k*rscale}",
        "",
        "* ring, chain and their loads, with the driver's tail on vbn as in mirror mode",
        "* The chain powers up from 0 V, since a TSPC stage clocked by cml2cmos at mid-rail has no operating point",
        "* that ngspice finds at ff.",
        f"Vchain vchain 0 PWL(0 0 1n {vdd})",
        f"Vcontrol vctrl 0 {vctrl:.6f}",
        f"xring vctrl {bits} ring_p ring_n vdd vss ring_vco",
        "xdiv2 ring_p ring_n lo_int_p lo_int_n vbn vchain vss cml_div2",
        "xconvert lo_int_p lo_int_n lo_cmos vchain vss cml2cmos",
        "xdiv4 lo_cmos fb vchain vss tspc_div4",
        "xdriver lo_int_p lo_int_n lo_p lo_n vbn vchain vss cml_driver",
        "Clop lo_p vss 1p",
        "Clon lo_n vss 1p",
        "xpfd fb vchain pfd_q vss vchain vss tspc_dff",
        "xfbload vss vchain fb fbload_out INVx1_ASAP7_75t_L",
        f".ic v(ring_p)=0 v(ring_n)={vdd}",
        ".option method=trap",
        f".tran 1p {DIVIDER_STOP:.6e} 0 {DIVIDER_STEP:.3e}",
        ".save v(ring_p) v(ring_n) v(lo_int_p) v(lo_int_n) v(lo_cmos) v(fb)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata chain.dat v(ring_p) v(ring_n) v(lo_int_p) v(lo_int_n) v(lo_cmos) v(fb)",
        ".endc",
        ".end",
    ])


def divider_delay(band, vctrl, vdd, folder):
    """Ring edge to fb edge through cml_div2, cml2cmos and tspc_div4 (s), stage by stage."""
    folder = Path(folder)
    sim.run(divider_deck(band, vctrl, vdd), folder, "chain")
    table = sim.read_table(folder / "chain.dat", ["ring_p", "ring_n", "lo_p", "lo_n", "cmos", "fb"],
                           until=DIVIDER_STOP)
    late = table["time"] >= DIVIDER_SETTLE
    t = table["time"][late]

    def both(values, level):
        return np.sort(np.concatenate([measure.crossings(t, values, level),
                                       measure.crossings(t, values, level, rising=False)]))

    ring = both(table["ring_p"][late] - table["ring_n"][late], 0.0)
    lo = both(table["lo_p"][late] - table["lo_n"][late], 0.0)
    cmos = both(table["cmos"][late], vdd / 2)
    fb = measure.crossings(t, table["fb"][late], vdd / 2)
    ring_half = float(np.median(np.diff(ring)))
    stages = {"cml_div2": measure.edge_delay(ring, lo, ring_half),
              "cml2cmos": measure.edge_delay(lo, cmos, 2 * ring_half),
              "tspc_div4": measure.edge_delay(cmos, fb, 2 * ring_half)}
    return sum(stages.values()), stages


def block_parameters(folder, vdd, vpreset, clock):
    """Every parameter of the loop model, from short block runs at this corner."""
    found = {"vdd": vdd, "vpreset": vpreset}

    # Tabulate every band at the preset
    print(f"Band table at the {vpreset:.3f} V preset", flush=True)
    table = []
    for band in range(BANDS):
        table.append(ringlib.ring_frequency(band, vpreset, folder / "ring"))
        print(f"  band {band:2d}: {table[-1] / 1e9:.4f} GHz", flush=True)
    band = measure.nearest_band(table, F_TARGET)
    found.update(band_table=table, band=band, f_band=table[band])
    print(f"Band {band} is nearest {F_TARGET / 1e9:.3f} GHz: {table[band] / 1e9:.4f} GHz "
          f"({clock.lap():.0f} s of CPU)", flush=True)

    # Measure Kvco at the preset, then at the lock point it predicts
    kvco_preset = kvco(band, vpreset, table[band], folder / "ring")
    vlock = vpreset + (F_TARGET - table[band]) / kvco_preset
    gain = kvco(band, vlock, table[band], folder / "ring") if abs(vlock - vpreset) > ringlib.KVCO_STEP / 2 \
        else kvco_preset
    found.update(kvco=gain, kvco_preset=kvco_preset, vlock=vlock)
    print(f"Kvco {kvco_preset / 1e9:.3f} GHz/V at the preset; lock point near {vlock:.4f} V, Kvco there "
          f"{gain / 1e9:.3f} GHz/V ({clock.lap():.0f} s of CPU)", flush=True)
    if not WINDOW_V[0] <= vlock <= WINDOW_V[1]:
        print(f"Note: the lock point {vlock:.4f} V lies outside the pump's {WINDOW_V[0]} to {WINDOW_V[1]} V window",
              flush=True)

    # Measure the pump, the PFD reset and the divider chain
    i_up, i_down = cplib.pump_currents(vlock, folder / "pump")
    pulses = cplib.pfd_pulses(folder / "pfd", vlock)
    delay, stages = divider_delay(band, vlock, vdd, folder / "chain")
    found.update(i_up=i_up, i_down=i_down, t_reset=pulses["reset_pulse"], divider_delay=delay)
    print(f"Pump up {i_up * 1e6:.2f} uA, down {i_down * 1e6:.2f} uA; PFD reset pulse "
          f"{pulses['reset_pulse'] * 1e12:.1f} ps; ring to fb {delay * 1e12:.1f} ps ("
          + ", ".join(f"{name} {value * 1e12:.1f} ps" for name, value in stages.items())
          + f") ({clock.lap():.0f} s of CPU)", flush=True)

    # Measure the filter and find the trim code
    r, c1, c2 = filter_values(folder / "filter")
    print("Trim sweep of driver_bias", flush=True)
    trim_code = driver.trim_code(sim.corner_name())
    found.update(r=r, c1=c1, c2=c2, trim_code=trim_code)
    print(f"Filter R {r:.1f} Ohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF; trim code {trim_code} "
          f"({clock.lap():.0f} s of CPU)", flush=True)
    return found


def loop_params(found, f_start=None):
    return loop.LoopParams.from_currents(found["i_up"], found["i_down"], kvco=found["kvco"], r=found["r"],
                                         c1=found["c1"], c2=found["c2"], n=N, fref=1 / PERIOD,
                                         vctrl_start=found["vpreset"], f_start=f_start or found["f_band"],
                                         t_reset=found["t_reset"])


# Model bench

def netlist_text():
    """The IP's netlist as signoff gives it, or the project's own files for a hand run."""
    parents = [(sim.ROOT / "circuits" / f"{name}.sp").read_text() for name in ("pfd", "instra_core")]
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return "\n".join([Path(given).read_text()] + parents)
    leaves = [(sim.ROOT / "circuits" / f"{name}.sp").read_text() for name in loopdeck.LEAVES]
    return "\n".join(leaves + [sim.kit_cells(loopdeck.KIT)] + parents)


def model_figures(found, folder):
    """Lock from reset through the RTL, and the area estimate."""
    from model import area, lock, plant

    ring = plant.RingTable.from_preset(found["vpreset"], found["band_table"], found["kvco"])
    trim = found["trim_code"]
    setup = lock.LockSetup(ring=ring, icp_up=found["i_up"], icp_down=found["i_down"], r=found["r"], c1=found["c1"],
                           c2=found["c2"], t_reset=found["t_reset"], divider_delay=found["divider_delay"],
                           vpreset=found["vpreset"], trim_target=trim, n=N, fref=1 / PERIOD, vdd=found["vdd"])
    print("Lock from reset: band search, trim, settling and lock detection in the RTL", flush=True)
    result = lock.lock_time(setup, folder / "lock")
    if result.locked:
        print(f"Locked after {result.lock_time_s * 1e6:.3f} us on band {result.band}, trim code {result.trim_code}",
              flush=True)
    else:
        print(f"No lock within the run's horizon of {result.lock_time_s * 1e6:.3f} us; the horizon stands as the "
              "figure", flush=True)
    estimate = area.area_um2(netlist_text())
    print(f"Active area {estimate:.1f} um2, an estimate from device sizes and capacitors, not from a layout",
          flush=True)
    return {"lock_time_us": result.lock_time_s * 1e6, "area_um2": estimate}


# Transistor runs

def startup(found, folder, t_max, clock, swapped=()):
    """A run that holds the preset throughout, for the ring's frequency in the loop and its first fb edge."""
    vdd = found["vdd"]
    t_stop = T_HOLD + 2 * PERIOD
    deck = loopdeck.deck(title="Loop start-up, preset held", vdd=vdd, band=band_bits(found["band"]),
                         trim_code=found["trim_code"], ref_delay=REF_HELD, t_release=t_stop + PERIOD,
                         t_switch=t_stop + PERIOD, t_stop=t_stop, t_max=t_max, vpreset=found["vpreset"],
                         save="startup.dat", swapped=swapped)
    sim.run(deck, folder, "startup")
    run = sim.read_table(folder / "startup.dat", ["ref", "fb", "vctrl", "supply"], until=t_stop)
    fb_edges = measure.crossings(run["time"], run["fb"], vdd / 2)

    # Take the ring's frequency from the last three fb periods of the preset, which must agree within 1 %. After the
    # power-up the TSPC divider toggles on its own for up to 10 ns, and the chain divides by 8 from 13 to 15 ns on.
    held = np.diff(fb_edges[fb_edges <= T_HOLD][-4:])
    if len(held) < 3 or np.ptp(held) > 0.01 * np.mean(held):
        raise sim.SimulationError(f"fb is not steady at the end of the preset: last periods {held * 1e9} ns")
    fb_period = float(np.mean(held))
    first = float(fb_edges[fb_edges > T_HOLD][0])
    print(f"Start-up run: ring at {N / fb_period / 1e9:.4f} GHz in the loop; first fb edge after "
          f"{T_HOLD * 1e9:.0f} ns at {first * 1e9:.4f} ns ({clock.lap():.0f} s of CPU)", flush=True)
    return N / fb_period, first


def plan(found, f_start, first_fb):
    """Release, reference phase, the model's settling cycle and the times of the closed-loop run."""
    # Place the reference edge on the side to which the ring's frequency offset drives the phase, so that the step
    # and the pull-in do not add; a fast ring gives fb early, a negative error.
    phase = -PHASE_START if f_start > F_TARGET else PHASE_START
    ref_edge = first_fb - phase
    t_release = first_fb - RELEASE_LEAD
    params = loop_params(found, f_start)
    modelled = loop.settle(params, phase, MODEL_CYCLES)
    held = measure.settled_cycle(modelled.error, modelled.slips != 0, WINDOW, RULE_TOLERANCE)
    if held is None:
        raise sim.SimulationError(f"the model does not settle within {MODEL_CYCLES} cycles")
    cycles = held + RULE_SPARE + WINDOW
    t_switch = ref_edge + (cycles - 0.5) * PERIOD
    t_stop = t_switch + (WINDOW + 1) * PERIOD
    return {"phase": phase, "ref_edge": ref_edge, "ref_delay": (ref_edge - loopdeck.EDGE / 2) % PERIOD,
            "t_release": t_release, "model_held": held, "cycles": cycles, "t_switch": t_switch, "t_stop": t_stop}


def closed_loop(found, timing, folder, t_max, clock, swapped=()):
    deck = loopdeck.deck(title="Closed loop", vdd=found["vdd"], band=band_bits(found["band"]),
                         trim_code=found["trim_code"], ref_delay=timing["ref_delay"], t_release=timing["t_release"],
                         t_switch=timing["t_switch"], t_stop=timing["t_stop"], t_max=t_max,
                         vpreset=found["vpreset"], save="loop.dat", swapped=swapped)
    clock.lap()
    text = sim.run(deck, folder, "loop")
    cpu = clock.lap()
    points = [line.strip() for line in text.splitlines() if "timepoints" in line.lower()]
    print(f"Closed-loop run took {cpu:.0f} s of CPU; {'; '.join(points)}", flush=True)
    return sim.read_table(folder / "loop.dat", ["ref", "fb", "vctrl", "supply"], until=timing["t_stop"]), cpu


def analyse(run, setup, folder):
    """The loop figures from a closed-loop run, and its settling against the model, written to settling.csv."""
    vdd, t_switch, t_stop = setup["vdd"], setup["t_switch"], setup["t_stop"]

    # Pair every ref edge from the first after release with its fb edge
    ref_edges = measure.crossings(run["time"], run["ref"], vdd / 2)
    fb_edges = measure.crossings(run["time"], run["fb"], vdd / 2)
    ref_edges = ref_edges[(ref_edges > setup["t_release"]) & (ref_edges < t_stop - PERIOD / 2)]
    offsets, slips = measure.phase_offsets(ref_edges, fb_edges, PERIOD)
    first_fb = fb_edges[fb_edges > setup["t_release"]][0]
    print(f"First fb edge after release at {first_fb * 1e9:.4f} ns, {(first_fb - setup['first_fb']) * 1e12:+.2f} ps "
          f"from the start-up run; first error {offsets[0] * 1e12:.1f} ps", flush=True)

    # Apply the settling rule before the mode switch
    before = ref_edges < t_switch
    held = measure.settled_cycle(offsets[before], slips[before], WINDOW, RULE_TOLERANCE)
    if held is None or held + WINDOW > before.sum():
        raise sim.SimulationError(f"the loop did not meet the settling rule {WINDOW} cycles before the mode switch "
                                  f"({before.sum()} cycles run, the model held at cycle {setup['model_held']})")
    window = slice(held, held + WINDOW)
    print(f"Settling rule held at cycle {held}, {(ref_edges[held] - ref_edges[0]) * 1e9:.1f} ns after the first "
          f"reference edge (t = {ref_edges[held] * 1e9:.1f} ns); the model held at cycle {setup['model_held']}",
          flush=True)
    after = ref_edges >= t_switch
    figures = {
        "locked": measure.lock_decision(offsets[window], slips[window], cycles=WINDOW),
        "fallback_locked": measure.lock_decision(offsets[after][:WINDOW], slips[after][:WINDOW], cycles=WINDOW),
        "phase_error_ps": measure.static_phase_error(offsets[window]) * 1e12,
    }
    span = (run["time"] >= ref_edges[held]) & (run["time"] <= ref_edges[held + WINDOW - 1])
    figures["spur_dbc"] = measure.spur_dbc(run["time"][span], run["vctrl"][span], 1 / PERIOD, setup["kvco"] / 2)
    duration = run["time"][span][-1] - run["time"][span][0]
    figures["power_mw"] = 1e3 * vdd * np.trapezoid(-run["supply"][span], run["time"][span]) / duration
    vctrl_lock = float(np.mean(run["vctrl"][span]))
    print(f"vctrl at lock {vctrl_lock:.4f} V (pump window {WINDOW_V[0]} to {WINDOW_V[1]} V)", flush=True)
    if not WINDOW_V[0] <= vctrl_lock <= WINDOW_V[1]:
        print("Note: vctrl settled outside the pump's window", flush=True)

    # Compare the settling with the model, from the start-up run's phase step
    params = loop_params(setup, setup["f_start"])
    step = setup["first_fb"] - ref_edges[0]
    settling = offsets[:held + WINDOW]
    modelled = loop.settle(params, step, len(settling)).error
    figures["model_error_pct"] = measure.model_error_pct(settling, modelled, step)
    print(f"Phase step from the start-up run {step * 1e12:.1f} ps", flush=True)
    for cycle in range(0, len(settling), 8):
        print(f"  cycle {cycle:3d}: transistors {settling[cycle] * 1e12:8.2f} ps, model {modelled[cycle] * 1e12:8.2f} ps")
    vctrl = np.interp(ref_edges, run["time"], run["vctrl"])
    model_column = np.append(modelled, np.full(len(offsets) - len(modelled), np.nan))
    table = np.column_stack([np.arange(len(offsets)), ref_edges * 1e9, offsets * 1e12, model_column * 1e12, vctrl])
    np.savetxt(folder / "settling.csv", table, delimiter=",", fmt="%.6g",
               header="cycle,ref_edge_ns,transistors_ps,model_ps,vctrl_v", comments="")
    figures["vctrl_lock_v"] = vctrl_lock
    figures["settled_cycle"] = held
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
    figures = analyse(run, setup, folder)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    report(figures)


def main():
    parser = argparse.ArgumentParser(description="block parameters, the loop model, then the closed transistor loop")
    parser.add_argument("--model-only", action="store_true", help="stop after the model (the model bench)")
    parser.add_argument("--step", type=float, help="hand runs only: maximum time step (s)")
    parser.add_argument("--parameters", metavar="FILE", help="hand runs only: block parameters of an earlier run")
    parser.add_argument("--folder", help="hand runs only: work folder")
    parser.add_argument("--cycles", type=int, help="hand runs only: stop after this many cycles, unmeasured")
    parser.add_argument("--whole", action="store_true", help="hand runs only: the whole transistor run at any corner")
    parser.add_argument("--swap", default="", help="hand runs only: blocks to replace by their behavioural models")
    parser.add_argument("--analyse", metavar="FOLDER", help="hand use: measure an earlier run folder again")
    args = parser.parse_args()
    if args.analyse:
        reanalyse(args.analyse)
        return
    hand = args.step or args.parameters or args.folder or args.cycles or args.whole or args.swap
    if hand and os.environ.get("SIGNOFF_NETLIST"):
        raise sim.SimulationError("the time step, the parameters and the folder are the bench's own under signoff")

    corner = sim.corner_name()
    step = args.step or MAX_STEP.get(corner, min(MAX_STEP.values()))
    vdd = corner_vdd()
    vpreset = round(0.6 * vdd, 4)
    folder = Path(args.folder) if args.folder else sim.work_folder("model" if args.model_only else "loop")
    folder.mkdir(parents=True, exist_ok=True)
    clock = Clock()
    print(f"{'Model' if args.model_only else 'Loop'} bench at corner {corner}, vdd {vdd} V, preset {vpreset} V",
          flush=True)

    # Measure the blocks and run the linear model
    if args.parameters:
        found = json.loads(Path(args.parameters).read_text())
        print(f"Block parameters taken from {args.parameters}", flush=True)
    else:
        found = block_parameters(folder, vdd, vpreset, clock)
    (folder / "parameters.json").write_text(json.dumps(found, indent=1) + "\n")
    bandwidth, margin = loop.bandwidth_and_margin(loop_params(found))
    print(f"Model: bandwidth {bandwidth / 1e6:.2f} MHz, phase margin {margin:.1f} deg", flush=True)
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")
    if args.model_only:
        figures = model_figures(found, folder)
        print(f"Model bench took {Clock.now():.0f} s of simulator CPU in all")
        print(f"lock_time_us = {figures['lock_time_us']:.4f}")
        print(f"area_um2 = {figures['area_um2']:.1f}")
        return

    # Refuse a corner whose whole run exceeds 30 CPU-minutes
    if corner not in WHOLE_RUN_CORNERS and not args.whole:
        raise sim.SimulationError(f"the whole transistor loop at {corner} takes over 30 CPU-minutes, and the two-run "
                                  "form that replaces it there is not built")

    # Find the first fb edge with the preset held, then run the loop to its settling rule and across the switch
    swapped = [name for name in args.swap.split(",") if name]
    f_start, first_fb = startup(found, folder, step, clock, swapped)
    timing = plan(found, f_start, first_fb)
    if args.cycles:
        timing["t_stop"] = timing["t_switch"] = timing["ref_edge"] + (args.cycles - 0.5) * PERIOD
    print(f"Release at {timing['t_release'] * 1e9:.3f} ns, first reference edge at {timing['ref_edge'] * 1e9:.4f} ns "
          f"({timing['phase'] * 1e12:+.0f} ps); the model meets the rule at cycle {timing['model_held']}, so the run "
          f"holds {timing['cycles']} cycles before the mode switch at {timing['t_switch'] * 1e9:.1f} ns and stops at "
          f"{timing['t_stop'] * 1e9:.1f} ns, maximum step {step * 1e12:.1f} ps", flush=True)
    print(f"Settling rule: {SETTLING_RULE}", flush=True)
    run, cpu = closed_loop(found, timing, folder, step, clock, swapped)
    setup = dict(found, **timing, f_start=f_start, first_fb=first_fb, t_max=step, cpu_s=cpu, corner=corner)
    (folder / "loop.json").write_text(json.dumps(setup, indent=1) + "\n")
    if args.cycles:
        return
    figures = analyse(run, setup, folder)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    print(f"Loop bench took {Clock.now():.0f} s of ngspice CPU in all")
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, RuntimeError, ImportError) as problem:
        print(f"Loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)

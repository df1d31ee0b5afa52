"""Ring and divider chain deck"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loopdeck  # noqa: E402
import ringlib  # noqa: E402
from model import measure, sim  # noqa: E402

# The nodes that the loop bench's divider-delay run writes, in order
NODES = ("ring_p", "ring_n", "lo_int_p", "lo_int_n", "lo_cmos", "fb", "lo_p", "lo_n")
DIVIDER_STEP = 2e-12
DIVIDER_SETTLE = 8e-9
DIVIDER_STOP = 16e-9
DIODE = ("Rref", "Ndiode", "Rdiode")


def bias_diode():
    """driver_bias's 50 uA diode, which gives vbn from iref50, as the netlist holds it."""
    given = os.environ.get("SIGNOFF_NETLIST")
    text = Path(given).read_text() if given else (sim.ROOT / "circuits" / "driver_bias.sp").read_text()
    found = re.search(r"(?ims)^\.subckt\s+driver_bias\b.*?^\.ends", text)
    if not found:
        raise sim.SimulationError("no subcircuit driver_bias in the netlist")
    lines = [line for line in found.group(0).replace("\n+", " ").splitlines() if line.split()[:1]
             and line.split()[0] in DIODE]
    if sorted(line.split()[0] for line in lines) != sorted(DIODE):
        raise sim.SimulationError(f"driver_bias no longer holds {', '.join(DIODE)}")
    return lines


# The chain on the ring's outputs, with the driver's tail on vbn as in mirror mode, 1 pF on each LO output and fb
# into the phase detector's flip-flop and an inverter, as the core loads them
CHAIN = [
    "xdiv2 ring_p ring_n lo_int_p lo_int_n vbn vchain vss cml_div2",
    "xconvert lo_int_p lo_int_n lo_cmos vchain vss cml2cmos",
    "xdiv4 lo_cmos fb vchain vss tspc_div4",
    "xdriver lo_int_p lo_int_n lo_p lo_n vbn vchain vss cml_driver",
    "Clop lo_p vss 1p",
    "Clon lo_n vss 1p",
    "xpfd fb vchain pfd_q vss vchain vss tspc_dff",
    "xfbload vss vchain fb fbload_out INVx1_ASAP7_75t_L",
]


def chain_supply(vdd):
    """The chain's own supply, which powers up from 0 V, since a TSPC stage clocked by cml2cmos at mid-rail has no
    operating point that ngspice finds at ff."""
    return [f"Vchain vchain 0 PWL(0 0 1n {vdd})"]


def chain_cells(rings):
    """The netlists of the given ring cells, the chain and its loads, with the kit's inverter on a hand run."""
    cells = sim.netlist([*rings, "cml_div2", "cml2cmos", "tspc_div4", "tspc_dff", "cml_driver"])
    if not os.environ.get("SIGNOFF_NETLIST"):
        cells += "\n" + sim.kit_cells(["INVx1_ASAP7_75t_L"])
    return cells


def supplies(vdd, vring=None):
    """The bench supply, vring where it is held, iref50 and driver_bias's 50 uA diode that gives vbn."""
    held = [] if vring is None else [f"Vring vring 0 {vring:.6f}"]
    return [f"Vsupply vdd 0 {vdd}", "Vground vss 0 0", *held, loopdeck.reference_currents(["iref50"]), "",
            "* 50 uA diode that gives vbn, from driver_bias", *bias_diode()]


def write_out(data, probes):
    """The deck's end: save the probes, run, and write them to data with every digit that the reads need."""
    return [f".save {probes}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
            f"wrdata {data} {probes}", "rusage everything", ".endc", ".end"]


def deck(band, vctrl, vdd, step, stop, saves, title, *, vring):
    """The ring at its band and vctrl on vring held at its settled value, driving the divider chain and the driver,
    loaded as in the core, written to chain.dat."""
    cells = chain_cells(["ring_vco"])
    if not 0 < vring < vdd:
        raise ValueError(f"vring {vring} V lies outside the supply")
    bits = " ".join("vdd" if bit else "vss" for bit in ringlib.band_bits(band))
    probes = " ".join(saves)
    return "\n".join([
        f"* {title}, band {band}, vctrl {vctrl:.4f} V, vring {vring:.4f} V",
        sim.header(sim.corner_name()),
        cells,
        *supplies(vdd, vring),
        "",
        "* ring, chain and their loads, with the driver's tail on vbn as in mirror mode",
        *chain_supply(vdd),
        f"Vcontrol vctrl 0 {vctrl:.6f}",
        f"xring vctrl {bits} ring_p ring_n vring vss ring_vco",
        *CHAIN,
        f".ic v(ring_p)=0 v(ring_n)={vring:.6f}",
        ".option method=trap",
        f".tran 1p {stop:.6e} 0 {step:.3e}",
        *write_out("chain.dat", probes),
    ])


def divider_delay(band, vctrl, vdd, vring, folder):
    """Ring edge to fb edge through cml_div2, cml2cmos and tspc_div4 (s), stage by stage, and fb's rise time from
    10 to 90 % (s), read after DIVIDER_SETTLE."""
    folder = Path(folder)
    saves = [f"v({node})" for node in NODES]
    sim.run(deck(band, vctrl, vdd, DIVIDER_STEP, DIVIDER_STOP, saves, "Divider delay", vring=vring), folder, "chain")
    table = sim.read_table(folder / "chain.dat", NODES, until=DIVIDER_STOP)
    late = table["time"] >= DIVIDER_SETTLE
    t = table["time"][late]

    def both(values, level):
        return np.sort(np.concatenate([measure.crossings(t, values, level),
                                       measure.crossings(t, values, level, rising=False)]))

    ring = both(table["ring_p"][late] - table["ring_n"][late], 0.0)
    lo = both(table["lo_int_p"][late] - table["lo_int_n"][late], 0.0)
    cmos = both(table["lo_cmos"][late], vdd / 2)
    fb = measure.crossings(t, table["fb"][late], vdd / 2)
    ring_half = float(np.median(np.diff(ring)))
    stages = {"cml_div2": measure.edge_delay(ring, lo, ring_half),
              "cml2cmos": measure.edge_delay(lo, cmos, 2 * ring_half),
              "tspc_div4": measure.edge_delay(cmos, fb, 2 * ring_half)}
    rise = measure.rise_time(t, table["fb"][late], 0.1 * vdd, 0.9 * vdd)
    return sum(stages.values()), stages, rise


# The band sweep: the ring on its feed steps through every band at one vctrl while the chain runs on
SWEEP_NODES = ("ring_p", "ring_n", "lo_int_p", "lo_int_n", "lo_cmos", "fb", "vring")
SWEEP_START = 6e-9
SWEEP_WINDOW = 4
SWEEP_MARGIN = 1.05
SWEEP_EDGE = 20e-12
SWEEP_ATTEMPTS = 3
SWEEP_RETRY = 0.7
SWEEP_RULE = (f"each band is read from its band change (band 0 from {SWEEP_START * 1e9:.0f} ns, once the chain has "
              f"powered up) to the next, {SWEEP_WINDOW * SWEEP_MARGIN:g} expected ring periods later: every "
              "cml2cmos period that ends there must hold two ring edges, and every fb half period that ends there two "
              "cml2cmos edges")


def sweep_schedule(frequencies):
    """The band change times (s), from 0 for band 0, and the end of the run, for the expected ring frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(frequencies > 0):
        raise ValueError("the sweep needs a positive expected frequency for each band")
    dwell = SWEEP_WINDOW * SWEEP_MARGIN / frequencies
    changes = np.concatenate(([0.0], SWEEP_START + np.cumsum(dwell)))
    return changes[:-1], float(changes[-1])


def band_source(bit, bands, changes, vdd):
    """A band bit's PWL, its level changing over SWEEP_EDGE about each change time."""
    points, level = [], None
    for band, time in zip(bands, changes):
        value = vdd if ringlib.band_bits(band)[bit] else 0.0
        if level is None:
            points.append((0.0, value))
        elif value != level:
            points += [(time - SWEEP_EDGE / 2, level), (time + SWEEP_EDGE / 2, value)]
        level = value
    return f"Vband{bit} band{bit}_drive 0 PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def sweep_deck(bands, changes, stop, vctrl, vdd, vring, step, data):
    """The ring on ring_feed, started at vring, stepping through bands at changes while it drives the chain and the
    driver, loaded as in the core."""
    cells = chain_cells(["ring_feed", "ring_vco"])
    if not 0 < vring < vdd:
        raise ValueError(f"vring {vring} V lies outside the supply")
    probes = " ".join(f"v({node})" for node in SWEEP_NODES)
    return "\n".join([
        f"* Band sweep of the ring and divider chain, vctrl {vctrl:.4f} V, vring from {vring:.4f} V",
        sim.header(sim.corner_name()),
        cells,
        *supplies(vdd),
        "",
        "* band bits from the logic, through its output resistance",
        *(band_source(bit, bands, changes, vdd) for bit in range(5)),
        *(f"Rband{bit} band{bit}_drive band{bit} 100" for bit in range(5)),
        "",
        "* ring on its feed, chain and their loads, with the driver's tail on vbn as in mirror mode",
        *chain_supply(vdd),
        f"Vcontrol vctrl 0 {vctrl:.6f}",
        "xfeed vbn vring vdd vss ring_feed",
        "xring vctrl band0 band1 band2 band3 band4 ring_p ring_n vring vss ring_vco",
        *CHAIN,
        f".ic v(vring)={vring:.6f} v(ring_p)=0 v(ring_n)={vring:.6f}",
        ".option method=trap",
        f".tran {step:.4g} {stop:.6e} 0 {step:.4g}",
        *write_out(data, probes),
    ])


def band_sweep(frequencies, vctrl, vdd, vring, folder):
    """Every band's count through the chain at vctrl, the ring on its feed from vring, in one run.

    frequencies are the expected ring frequencies of bands 0 up, which plan the run's windows and step. Returns
    a list with one dict a band: the measured frequency, measure.chain_count's figures, the least hold level of
    cml_div2's output (V) and whether the chain counts right.
    """
    folder = Path(folder)
    bands = list(range(len(frequencies)))
    changes, stop = sweep_schedule(frequencies)
    step = min(ringlib.step_cap(), 1 / (ringlib.STEPS_PER_CYCLE * ringlib.MARGIN * max(frequencies)))
    for attempt in range(SWEEP_ATTEMPTS):
        try:
            sim.run(sweep_deck(bands, changes, stop, vctrl, vdd, vring, step, "sweep.dat"), folder, "sweep")
            break
        except sim.SimulationError as error:
            # Shorten the step where the kit's gate tunnelling collapses it, as at ff and 125 C
            if "Timestep too small" not in str(error) or attempt == SWEEP_ATTEMPTS - 1:
                raise
            print(f"The band sweep stopped on a vanishing step at {step * 1e12:.2f} ps; running it again at "
                  f"{step * SWEEP_RETRY * 1e12:.2f} ps", flush=True)
            step *= SWEEP_RETRY
    table = sim.read_table(folder / "sweep.dat", SWEEP_NODES, until=stop)
    t = table["time"]
    ring = measure.crossings(t, table["ring_p"] - table["ring_n"], 0.0)
    lo = measure.crossings(t, table["lo_cmos"], vdd / 2)
    fb = np.sort(np.concatenate([measure.crossings(t, table["fb"], vdd / 2),
                                 measure.crossings(t, table["fb"], vdd / 2, rising=False)]))
    ends = list(changes[1:]) + [stop]
    results = []
    for band, change, end in zip(bands, changes, ends):
        start = SWEEP_START if band == 0 else change
        try:
            count = measure.chain_count(ring, lo, fb, start, end)
            hold = measure.hold_level(t, table["lo_int_p"] - table["lo_int_n"], start, end)
        except ValueError as error:
            raise sim.SimulationError(f"band {band} can't be judged: {error}") from None
        results.append(dict(count, band=band, frequency=1 / count["period"], hold=hold,
                            vring=float(np.interp(end, t, table["vring"])), right=measure.counts_right(count)))
    return results, step


def expected_frequencies(first, last, bands=32):
    """Band frequencies between the first and last band's, with the period linear in the band code, as the bank's
    equal units make it."""
    if not (first > last > 0):
        raise ValueError(f"band 0 at {first} Hz must run faster than the last band at {last} Hz")
    return 1 / np.linspace(1 / first, 1 / last, bands)


def report_sweep(results):
    """Print each band's counts and return the sweep's figures: bands that count wrong and the least hold level."""
    for result in results:
        print(f"  band {result['band']:2d}: {result['frequency'] / 1e9:.4f} GHz, ring edges a cml2cmos period "
              f"{' '.join(map(str, result['lo_counts']))}, cml2cmos edges an fb half period "
              f"{' '.join(map(str, result['fb_counts']))}, {result['division']:.2f} ring periods an fb period, "
              f"held at {result['hold'] * 1e3:.0f} mV or more, vring {result['vring']:.4f} V"
              + ("" if result["right"] else ", counts wrong"), flush=True)
    wrong = [result["band"] for result in results if not result["right"]]
    least = min(results, key=lambda result: result["hold"])
    print(f"fb is an eighth of the ring in {len(results) - len(wrong)} of {len(results)} bands"
          + (f"; it counts wrong in bands {' '.join(map(str, wrong))}" if wrong else "")
          + f"; cml_div2's output holds at {least['hold'] * 1e3:.1f} mV or more (band {least['band']})", flush=True)
    return {"bands_miscounted": len(wrong), "hold_level_mv": least["hold"] * 1e3}

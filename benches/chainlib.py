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


def deck(band, vctrl, vdd, step, stop, saves, title, *, vring):
    """The ring at its band and vctrl on vring held at its settled value, driving the divider chain and the driver,
    loaded as in the core, written to chain.dat."""
    cells = sim.netlist(["ring_vco", "cml_div2", "cml2cmos", "tspc_div4", "tspc_dff", "cml_driver"])
    if not os.environ.get("SIGNOFF_NETLIST"):
        cells += "\n" + sim.kit_cells(["INVx1_ASAP7_75t_L"])
    if not 0 < vring < vdd:
        raise ValueError(f"vring {vring} V lies outside the supply")
    bits = " ".join("vdd" if bit else "vss" for bit in ringlib.band_bits(band))
    probes = " ".join(saves)
    return "\n".join([
        f"* {title}, band {band}, vctrl {vctrl:.4f} V, vring {vring:.4f} V",
        sim.header(sim.corner_name()),
        cells,
        f"Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        f"Vring vring 0 {vring:.6f}",
        loopdeck.reference_currents(["iref50"]),
        "",
        "* 50 uA diode that gives vbn, from driver_bias",
        *bias_diode(),
        "",
        "* ring, chain and their loads, with the driver's tail on vbn as in mirror mode",
        "* The chain powers up from 0 V, since a TSPC stage clocked by cml2cmos at mid-rail has no operating point",
        "* that ngspice finds at ff.",
        f"Vchain vchain 0 PWL(0 0 1n {vdd})",
        f"Vcontrol vctrl 0 {vctrl:.6f}",
        f"xring vctrl {bits} ring_p ring_n vring vss ring_vco",
        "xdiv2 ring_p ring_n lo_int_p lo_int_n vbn vchain vss cml_div2",
        "xconvert lo_int_p lo_int_n lo_cmos vchain vss cml2cmos",
        "xdiv4 lo_cmos fb vchain vss tspc_div4",
        "xdriver lo_int_p lo_int_n lo_p lo_n vbn vchain vss cml_driver",
        "Clop lo_p vss 1p",
        "Clon lo_n vss 1p",
        "xpfd fb vchain pfd_q vss vchain vss tspc_dff",
        "xfbload vss vchain fb fbload_out INVx1_ASAP7_75t_L",
        f".ic v(ring_p)=0 v(ring_n)={vring:.6f}",
        ".option method=trap",
        f".tran 1p {stop:.6e} 0 {step:.3e}",
        f".save {probes}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        f"wrdata chain.dat {probes}",
        "rusage everything",
        ".endc",
        ".end",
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

"""Ring and divider chain deck"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loopdeck  # noqa: E402
import ringlib  # noqa: E402
from model import sim  # noqa: E402

# The nodes that the loop bench's divider-delay run writes, in order
NODES = ("ring_p", "ring_n", "lo_int_p", "lo_int_n", "lo_cmos", "fb", "lo_p", "lo_n")


def deck(band, vctrl, vdd, step, stop, saves, title):
    """The ring at its band and vctrl driving the divider chain and the driver, loaded as in the core, written to
    chain.dat."""
    cells = sim.netlist(["ring_vco", "cml_div2", "cml2cmos", "tspc_div4", "tspc_dff", "cml_driver"])
    if not os.environ.get("SIGNOFF_NETLIST"):
        cells += "\n" + sim.kit_cells(["INVx1_ASAP7_75t_L"])
    bits = " ".join("vdd" if bit else "vss" for bit in ringlib.band_bits(band))
    probes = " ".join(saves)
    return "\n".join([
        f"* {title}, band {band}, vctrl {vctrl:.4f} V",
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

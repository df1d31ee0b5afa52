"""Closed-loop deck"""

from model import sim

ROOT = sim.ROOT
PERIOD = 4e-9
EDGE = 20e-12
BITS = 31
LEAVES = ["tspc_dff", "cp", "ota5t", "loop_filter", "vctrl_preset", "ring_vco", "cml_div2", "cml2cmos",
          "tspc_div4", "cml_driver", "driver_bias"]
KIT = ["INVx1_ASAP7_75t_L", "NAND2xp5_ASAP7_75t_L"]
BEHAVIOURAL = ROOT / "benches" / "behavioural"


def thermometer(code):
    """Bit k is set for k >= code: a set bit shorts its unit, so code units stay in the string."""
    if not 0 <= code <= BITS:
        raise ValueError(f"trim code {code} outside 0..{BITS}")
    return [int(bit >= code) for bit in range(BITS)]


def cells_text(swapped=()):
    """The leaves and parents. A hand run may swap named blocks for their behavioural models."""
    if swapped and sim.os.environ.get("SIGNOFF_NETLIST"):
        raise sim.SimulationError("behavioural blocks are for hand runs only, never under signoff")
    parents = ["pfd", "instra_core"]
    unknown = [block for block in swapped if block not in LEAVES + parents]
    if unknown:
        raise ValueError(f"no block named {', '.join(unknown)}")
    leaves = sim.netlist([block for block in LEAVES if block not in swapped])
    if not sim.os.environ.get("SIGNOFF_NETLIST"):
        leaves += "\n" + sim.kit_cells(KIT)
    own = [f'.include "{BEHAVIOURAL / (block + ".sp")}"' for block in swapped]
    own += [f'.include "{ROOT / "circuits" / (parent + ".sp")}"' for parent in parents if parent not in swapped]
    return leaves, "\n".join(own)


def deck(*, title, vdd, band, trim_code, ref_delay, t_release, t_switch, t_stop, t_max, vpreset, save,
         swapped=(), probes=None):
    """The whole IP around its core, with the logic's outputs held by ties and timed sources."""
    cells, parents = cells_text(swapped)
    ref_high = PERIOD / 2 - EDGE
    main_bits = thermometer(trim_code)
    rep_bits = thermometer(trim_code)
    band_nodes = " ".join("vdd" if bit else "vss" for bit in band)
    main_nodes = " ".join("vdd" if bit else "vss" for bit in main_bits)
    rep_nodes = " ".join("vdd" if bit else "vss" for bit in rep_bits)
    edge = EDGE
    lines = [
        f"* {title}",
        sim.header(sim.corner_name()),
        cells,
        parents,
        "",
        "* supply and reference currents",
        f"Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        "Iref50 vdd iref50 50u",
        "Rref50 vdd iref50 1meg",
        "Irb vdd irb 25u",
        "Rrb vdd irb 1meg",
        "Irr vdd irr 25u",
        "Rrr vdd irr 1meg",
        "",
        "* reference clock through its source impedance",
        f"Vref refsrc 0 PULSE(0 {vdd} {ref_delay:.6e} {edge} {edge} {ref_high:.6e} {PERIOD})",
        "Rref refsrc refclk 100",
        "",
        "* logic outputs: preset hold, then pump on; driver to its mirror after lock",
        f"Vhold holdsrc 0 PWL(0 {vdd} {t_release:.6e} {vdd} {t_release + edge:.6e} 0)",
        "Rhold holdsrc hold 100",
        f"Vholdb holdbsrc 0 PWL(0 0 {t_release:.6e} 0 {t_release + edge:.6e} {vdd})",
        "Rholdb holdbsrc holdb 100",
        f"Ven ensrc 0 PWL(0 0 {t_release:.6e} 0 {t_release + edge:.6e} {vdd})",
        "Ren ensrc cp_en 100",
        f"Vmode modesrc 0 PWL(0 {vdd} {t_switch:.6e} {vdd} {t_switch + edge:.6e} 0)",
        "Rmode modesrc mode 100",
        "",
        "* core with tied codes",
        "xcore refclk fb lo_p lo_n vctrl " + band_nodes + " hold holdb cp_en " + main_nodes + " " + rep_nodes
        + " mode vss vdd vss comp iref50 irb irr vdd vss instra_core",
        "",
        "* loads: logic input on fb, 1 pF on each LO pin",
        "xfbload vss vdd fb fbload_out INVx1_ASAP7_75t_L",
        "Clop lo_p vss 1p",
        "Clon lo_n vss 1p",
        "",
        "* start from the preset",
        f".ic v(vctrl)={vpreset} v(xcore.xfilter.vc1)={vpreset} v(xcore.ring_p)=0 v(xcore.ring_n)={vdd}",
        f".ic v(xcore.xpfd.xref.qb)={vdd} v(xcore.xpfd.xfb.qb)={vdd}",
        ".option method=trap",
        f".tran 1p {t_stop:.6e} 0 {t_max:.6e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {save} " + " ".join(probes or ["v(refclk)", "v(fb)", "v(vctrl)", "i(vsupply)"]),
        "rusage totiter traniter tranpoints trancuriters",
        ".endc",
        ".end",
    ]
    return "\n".join(line for line in lines if line is not None)

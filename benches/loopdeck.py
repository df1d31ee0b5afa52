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
PROBES = ["v(refclk)", "v(fb)", "v(vctrl)", "i(vsupply)"]
RAMP = 1e-9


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


def reference_currents(outputs=("iref50", "irb", "irr"), supply="vdd", ramp=None):
    """The reference currents from PMOS sources of the chip's bias generator, each with its own drain capacitance.

    The generator's own reference is a 25 uA current into its diode, outside the IP. ramp (s) starts it from zero
    with a supply that powers up.
    """
    sizes = {"iref50": (32, "50 uA"), "irb": (16, "25 uA"), "irr": (16, "25 uA")}
    lines = [f"Igenerator generator_gate 0 PWL(0 0 {ramp:.3e} 25u)" if ramp else "Igenerator generator_gate 0 25u",
             f"Ngenerator generator_gate generator_gate {supply} {supply} pmos_lvt l=40n nfin=16 $ 25 uA diode",
             f"Cgenerator generator_gate {supply} 1p"]
    lines += [f"Nsource_{name} {name} generator_gate {supply} {supply} pmos_lvt l=40n nfin={sizes[name][0]} "
              f"$ {sizes[name][1]}" for name in outputs]
    return "\n".join(lines)


def deck(*, title, vdd, band, trim_code, ref_delay, t_release, t_switch, t_stop, t_max, vpreset, save,
         swapped=(), probes=None):
    """The whole IP around its core, with the logic's outputs held by ties and timed sources."""
    cells, parents = cells_text(swapped)
    main_bits = thermometer(trim_code)
    rep_bits = thermometer(trim_code)
    band_nodes = " ".join("vdd" if bit else "vss" for bit in band)
    main_nodes = " ".join("vdd" if bit else "vss" for bit in main_bits)
    rep_nodes = " ".join("vdd" if bit else "vss" for bit in rep_bits)
    probes = probes or PROBES
    edge = EDGE
    lines = [
        f"* {title}",
        sim.header(sim.corner_name()),
        cells,
        parents,
        "",
        "* supply and reference currents, powered up from 0 V because the divider chain has no operating point at ff",
        f"Vsupply vdd 0 PWL(0 0 {RAMP:.3e} {vdd})",
        "Vground vss 0 0",
        reference_currents(ramp=RAMP),
        "",
        "* reference clock through its source impedance",
        f"Vref refsrc 0 PULSE(0 {vdd} {ref_delay:.9e} {edge} {edge} {PERIOD / 2 - edge:.9e} {PERIOD})",
        "Rref refsrc refclk 100",
        "",
        "* logic outputs: preset hold, then pump on; driver to its mirror after lock",
        f"Vhold holdsrc 0 PWL(0 {vdd} {t_release:.9e} {vdd} {t_release + edge:.9e} 0)",
        "Rhold holdsrc hold 100",
        f"Vholdb holdbsrc 0 PWL(0 0 {t_release:.9e} 0 {t_release + edge:.9e} {vdd})",
        "Rholdb holdbsrc holdb 100",
        f"Ven ensrc 0 PWL(0 0 {t_release:.9e} 0 {t_release + edge:.9e} {vdd})",
        "Ren ensrc cp_en 100",
        f"Vmode modesrc 0 PWL(0 {vdd} {t_switch:.9e} {vdd} {t_switch + edge:.9e} 0)",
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
        f".tran 1p {t_stop:.9e} 0 {t_max:.6e}",
        ".save " + " ".join(probes),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {save} " + " ".join(probes),
        "rusage totiter traniter tranpoints trancuriters",
        ".endc",
        ".end",
    ]
    return "\n".join(line for line in lines if line is not None)

"""Closed-loop deck"""

import cosim
from model import sim

ROOT = sim.ROOT
PERIOD = 4e-9
EDGE = 20e-12
TAPS = cosim.TAPS
LEAVES = ["tspc_dff", "cp", "ota5t", "loop_filter", "vctrl_preset", "ring_feed", "ring_vco", "cml_div2", "cml2cmos",
          "tspc_div4", "cml_driver", "driver_bias"]
KIT = ["INVx1_ASAP7_75t_L", "NAND2xp5_ASAP7_75t_L"]
BEHAVIOURAL = ROOT / "benches" / "behavioural"
PROBES = ["v(refclk)", "v(fb)", "v(vctrl)", "i(vsupply)", "i(vanalog)"]
RAMP = 1e-9
STEP_EDGE = 1e-9


def select(code):
    """The tap select word of a trim code, least significant bit first: bit code alone is set."""
    if not 0 <= code < TAPS:
        raise ValueError(f"trim code {code} outside 0..{TAPS - 1}")
    return [int(bit == code) for bit in range(TAPS)]


def select_ports():
    """driver_bias's select ports in their order, main_s0 to main_s31 and then rep_s0 to rep_s31."""
    return " ".join(f"{loop}_s{k}" for loop in ("main", "rep") for k in range(TAPS))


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


# The settling run keeps the loop's blocks of instra_core on transistors, and of driver_bias the 50 uA diode that
# biases the pump
LOOP_BLOCKS = ("xpfd", "xcp", "xbuffer", "xfilter", "xpreset")
BIAS_DIODE = ("Rref", "Ndiode", "Rdiode")


def bias_diode():
    """driver_bias's 50 uA diode, which gives vbn from iref50."""
    return _lines("driver_bias", BIAS_DIODE)


def _lines(cell, names):
    """The element lines of a circuit file that start with the given names, in the file's order."""
    text = (ROOT / "circuits" / f"{cell}.sp").read_text().replace("\n+", " ")
    found = [line for line in text.splitlines() if line.split()[:1] and line.split()[0] in names]
    if sorted(line.split()[0] for line in found) != sorted(names):
        raise ValueError(f"{cell} no longer holds {', '.join(names)}, which the settling run takes from it")
    return found


def supply_sources(vdd, step=None, ramp=RAMP):
    """Vsupply (vdd) and Vanalog (vdda), with step = (time, change in V) moving both together in STEP_EDGE.

    vdda stands at its level from the start and only vdd ramps up. The feed's gate node holds its start voltage
    against vdda through its capacitor, so a ramped vdda would lift the gate with it and shut the ring's source off.
    """
    after = ""
    if step is not None:
        time, change = step
        if not time > ramp or not 0 < abs(change) < vdd:
            raise ValueError(f"a supply step of {change} V at {time} s must follow the ramp and stay under vdd")
        after = f" {time:.9e} {vdd:g} {time + STEP_EDGE:.9e} {vdd + change:.6g}"
    return "\n".join([f"Vsupply vdd 0 PWL(0 0 {ramp:.3e} {vdd:g}{after})",
                      f"Vanalog vdda 0 PWL(0 {vdd:g}{after})"])


def held_lines(nodes, release):
    """Sources and switches that hold nodes (by name, in V) until release (s) and then let them go."""
    if not nodes or not release > 0:
        raise ValueError(f"no nodes to hold, or a release at {release} s")
    lines = ["* start aid: nodes held at their operating point until the release",
             f"Vrelease_held release_held 0 PWL(0 1 {release:.9e} 1 {release + EDGE:.9e} 0)",
             ".model holding sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
    for node, value in nodes.items():
        name = node.replace(".", "_")
        lines += [f"Vheld_{name} held_{name} 0 {value:.6f}", f"Sheld_{name} {node} held_{name} release_held 0 holding"]
    return lines


def settling_core(ring):
    """The loop of instra_core with the behavioural ring_divided in place of the ring and the dividers.

    ring holds ring_divided's parameters. Of instra_core it keeps the phase detector, the pump and its amplifier,
    the filter and the preset; of driver_bias, the reference diode that gives vbn. The driver, the trim part of
    driver_bias and the dividers' tails hang on neither vctrl nor vbn's current in the resistive mode (the tails
    only load vbn's gate node), and the settling run never leaves that mode.
    """
    values = " ".join(f"{name}={value:.9g}" for name, value in ring.items())
    return "\n".join([".subckt loop_settling refclk fb vctrl hold holdb cp_en iref50 vdda vdd vss",
                      *_lines("instra_core", LOOP_BLOCKS),
                      *bias_diode(),
                      f"xring vctrl fb vdda vdd vss ring_divided {values}",
                      ".ends"])


def reference_source(vdd, edges, period=PERIOD, edge=EDGE):
    """A PWL reference whose rising crossings fall at the given times, each high for half a period."""
    edges = [float(time) for time in edges]
    if not edges or edges[0] < edge or any(later - earlier < period / 2 + 2 * edge
                                           for earlier, later in zip(edges, edges[1:])):
        raise ValueError("reference edges must start after one edge time and leave a low phase between them")
    points = []
    for rise in edges:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (rise + period / 2 - edge / 2, vdd),
                   (rise + period / 2 + edge / 2, 0.0)]
    return "Vref refsrc 0 PWL(0 0 " + " ".join(f"{time:.12e} {value:g}" for time, value in points) + ")"


def planned_reference(vdd, plan, t_stop, period=PERIOD, edge=EDGE):
    """The reference's own phase, which the run places itself at plan["time"], and the control lines that do it.

    The run stops at plan["time"], takes fb's last period before it, and predicts fb's first rising edge after
    plan["pre_roll"]. The pulse source in series with Vref then gives a rising edge at that edge less
    plan["offset"] and a period earlier, and every period after. plan["guess"] is fb's period to within a third.
    The shell's edge count does not depend on the phase, because the source's first edge always lies one period
    before the first counted one.
    """
    if not plan["time"] < plan["pre_roll"] - period - max(plan["offset"], 0.0) - edge:
        raise ValueError(f"a plan at {plan['time']:.4g} s comes after the reference's first edge in its own phase")
    level = vdd / 2
    source = f"Vplan refplan refsrc PULSE(0 {vdd} {t_stop + period:.9e} {edge} {edge} {period / 2 - edge:.9e} {period})"
    control = [
        f"stop when time > {plan['time']:.9e}",
        "run",
        f"meas tran plan_last when v(fb)={level:g} rise=last",
        f"let plan_back = plan_last - {1.5 * plan['guess']:.9e}",
        f"meas tran plan_before when v(fb)={level:g} rise=1 td=$&plan_back",
        "let plan_period = plan_last - plan_before",
        f"let plan_first = plan_last + ceil(({plan['pre_roll']:.9e} - plan_last) / plan_period) * plan_period",
        f"let plan_start = plan_first - {plan['offset'] + period + edge / 2:.9e}",
        "echo plan_edges $&plan_before $&plan_last $&plan_first $&plan_start",
        f"alter @vplan[pulse] = [ 0 {vdd} $&plan_start {edge} {edge} {period / 2 - edge:.9e} {period} ]",
        "delete all",
        "resume",
    ]
    return source, control


def deck(*, title, vdd, band, trim_code, ref_delay, t_release, t_switch, t_stop, t_max, vpreset, save,
         swapped=(), probes=None, ring=None, phase0=0.0, vstart=None, start_nodes=None, logic=None, ref_edges=None,
         plan=None, supply_step=None, held=None):
    """The whole IP around its core, with the logic's outputs held by ties and timed sources.

    ring (ring_divided's parameters) makes the settling run's deck, with the behavioural ring and dividers, whose
    phase (in ring cycles) starts at phase0.
    vstart makes a run started in lock: vctrl and the filter start there, hold is low throughout and the pump
    starts at t_release. start_nodes maps further nodes to their start voltages. logic holds the netlist lines of
    instra_ctrl in the deck (from the co-simulation shell). In the settling run it drives hold, holdb and cp_en and
    reads a tied comp; in a transistor run it drives every control pin of the core and reads its comp, and the band,
    codes and times given here go unused. ref_edges lists the reference's rising edges in place of ref_delay's
    uniform clock, and plan (as for planned_reference) adds the edges that the run places itself after them.
    supply_step (time, change in V) steps vdd and vdda together; the reference and the logic keep their levels.
    held (nodes and their voltages, release time) holds nodes at those voltages through 1 Ohm switches until the
    release.
    """
    cells, parents = cells_text(swapped)
    if ring:
        parents = "\n".join([f'.include "{ROOT / "circuits" / "pfd.sp"}"',
                              f'.include "{BEHAVIOURAL / "ring_divided.sp"}"', settling_core(ring)])
    t_hold = -1.0 if vstart is not None else t_release
    vstart = vpreset if vstart is None else vstart
    main_bits = select(trim_code)
    rep_bits = select(trim_code)
    band_nodes = " ".join("vdd" if bit else "vss" for bit in band)
    main_nodes = " ".join("vdd" if bit else "vss" for bit in main_bits)
    rep_nodes = " ".join("vdd" if bit else "vss" for bit in rep_bits)
    probes = probes or PROBES
    edge = EDGE
    planned, start = planned_reference(vdd, plan, t_stop) if plan else (None, ["run"])
    ring_top = (start_nodes or {}).get("xcore.vring", vdd)
    lines = [
        f"* {title}",
        sim.header(sim.corner_name()),
        cells,
        parents,
        "",
        "* supply and reference currents, powered up from 0 V because the divider chain has no operating point at ff",
        supply_sources(vdd, supply_step),
        "Vground vss 0 0",
        reference_currents(["iref50"] if ring else ("iref50", "irb", "irr"), ramp=RAMP),
        "",
        "* reference clock through its source impedance",
        reference_source(vdd, ref_edges) if ref_edges is not None else
        f"Vref refsrc 0 PULSE(0 {vdd} {ref_delay:.9e} {edge} {edge} {PERIOD / 2 - edge:.9e} {PERIOD})",
        planned,
        "Rref refplan refclk 100" if plan else "Rref refsrc refclk 100",
        "",
        *(["* the logic, with comp tied low under its trim override", logic, "Vcomp comp 0 0"] if logic and ring
          else ["* the logic", logic] if logic else [
            "* logic outputs: preset hold, then pump on; driver to its mirror after lock",
            f"Vhold holdsrc 0 PWL(0 {vdd} {t_hold:.9e} {vdd} {t_hold + edge:.9e} 0)" if t_hold > 0
            else "Vhold holdsrc 0 0",
            "Rhold holdsrc hold 100",
            f"Vholdb holdbsrc 0 PWL(0 0 {t_hold:.9e} 0 {t_hold + edge:.9e} {vdd})" if t_hold > 0
            else f"Vholdb holdbsrc 0 PWL(0 0 {RAMP:.3e} {vdd})",
            "Rholdb holdbsrc holdb 100",
            f"Ven ensrc 0 PWL(0 0 {t_release:.9e} 0 {t_release + edge:.9e} {vdd})",
            "Ren ensrc cp_en 100"]),
        None if ring or logic else f"Vmode modesrc 0 PWL(0 {vdd} {t_switch:.9e} {vdd} {t_switch + edge:.9e} 0)",
        None if ring or logic else "Rmode modesrc mode 100",
        "",
        "* the loop with the behavioural ring and dividers" if ring else "* core driven by the logic" if logic
        else "* core with tied codes",
        "xcore refclk fb vctrl hold holdb cp_en iref50 vdda vdd vss loop_settling" if ring else
        "xcore refclk fb lo_p lo_n vctrl " + cosim.CORE_PINS + " comp iref50 irb irr vdda vdd vss instra_core" if logic
        else "xcore refclk fb lo_p lo_n vctrl " + band_nodes + " hold holdb cp_en " + main_nodes + " " + rep_nodes
        + " mode vss vdd vss comp iref50 irb irr vdda vdd vss instra_core",
        "",
        "* loads: logic input on fb, 1 pF on each LO pin",
        "xfbload vss vdd fb fbload_out INVx1_ASAP7_75t_L",
        None if ring else "Clop lo_p vss 1p",
        None if ring else "Clon lo_n vss 1p",
        "",
        *(held_lines(*held) if held else []),
        "* start from the preset, or from the lock point",
        f".ic v(vctrl)={vstart} v(xcore.xfilter.vc1)={vstart}"
        + (f" v(xcore.xring.phase)={phase0:.9g}" if ring else f" v(xcore.ring_p)=0 v(xcore.ring_n)={ring_top:.6f}")
        + "".join(f" v({node})={value:.6f}" for node, value in (start_nodes or {}).items()),
        ".option method=trap",
        f".tran 1p {t_stop:.9e} 0 {t_max:.6e}",
        ".save " + " ".join(probes),
        ".control",
        cosim.KEEP_TRTOL if logic else None,
        "* write times with ten digits, as signoff's own settings do, so that a hand run's edges keep their precision",
        "set numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
        *start,
        f"wrdata {save} " + " ".join(probes),
        "rusage totiter traniter tranpoints trancuriters",
        ".endc",
        ".end",
    ]
    return "\n".join(line for line in lines if line is not None)

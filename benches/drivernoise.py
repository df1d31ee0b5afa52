# Driver noise runs

import math
import os
import re
from pathlib import Path

import numpy as np

from model import drivernoise, measure, sim

LO_HZ = 1.0e9
PERIOD = 1 / LO_HZ
BOLTZMANN = 1.380649e-23
SLOT_CYCLES = 2
LAGS = 1
REFERENCE_START_S = 4e-9
FIRST_SLOT_S = 6e-9
KICK_HALF_WIDTH_S = 4e-12

# Kick delays before a rising edge, dense where the edge is most sensitive. The second half is the first half
# less half a period, so the same set serves the falling edge and the other side of the pair. They fall, so that
# kicks two cycles apart stay at least two cycles apart.
DELAYS_S = tuple(delay * 1e-12 for delay in (830, 620, 555, 515, 330, 120, 55, 15))
PHASES = len(DELAYS_S)
OFFSET_HZ = 1e3
WHITE_HZ = 1e9
PLOT_HZ = np.logspace(3, 9, 61)

# The bench's bias generator: a shared diode and a private source for each output. Row 5 holds at the worst of
# its sources, each anywhere between silent and its stated level, so each case leaves some of them out.
GENERATOR = {"shared diode": "ngenerator", "iref50": "nsource_iref50", "irb": "nsource_irb", "irr": "nsource_irr"}
CASES = {
    "stated": (),
    "silent": tuple(GENERATOR.values()),
    "iref50 silent": ("nsource_iref50",),
    "iref50 and shared diode silent": ("nsource_iref50", "ngenerator"),
}

# Kick sites: current from the first node to the second, the charge of one kick, and whether the site lies on
# the pair's axis of symmetry. Charges are kept small because the tail's response at 2.5 fC is already far from
# linear. A site on the axis moves a falling edge as it moves a rising one, so it needs only the delays near the
# rising edge.
SITES = {
    "out_tail": ("xdriver.out_common", "xdriver.out_source", 1e-15, True),
    "pre_tail": ("xdriver.pre_common", "xdriver.pre_source", 1e-15, True),
    "out_common": ("0", "xdriver.out_common", 1e-15, True),
    "pre_common": ("0", "xdriver.pre_common", 0.5e-15, True),
    "outp": ("0", "outp", 1e-15, False),
    "pre_p": ("0", "xdriver.pre_p", 0.3e-15, False),
}

# Driver devices with their drain, gate and source in the bench's node names
DEVICES = {
    "Nout_tail": ("xdriver.out_common", "vtail", "xdriver.out_source"),
    "Npre_tail": ("xdriver.pre_common", "vtail", "xdriver.pre_source"),
    "Nout_a": ("outn", "xdriver.pre_p", "xdriver.out_common"),
    "Nout_b": ("outp", "xdriver.pre_n", "xdriver.out_common"),
    "Npre_a": ("xdriver.pre_n", "inp", "xdriver.pre_common"),
    "Npre_b": ("xdriver.pre_p", "inn", "xdriver.pre_common"),
}
FROZEN_NODES = sorted({node for terminals in DEVICES.values() for node in terminals})

# Resistors of the driver whose thermal noise is counted, with the site or tail that carries it
LOADS = {"Rout_p": "outp", "Rpre_p": "pre_p"}
DEGENERATION = {"Rout_source": "Nout_tail", "Rpre_source": "Npre_tail"}
RESISTOR_VALUE = re.compile(r"\{(\d+(?:\.\d+)?)(k?)(?:/(\d+(?:\.\d+)?))?\*rscale\}")


def rscale(corner):
    """The corner's resistor scale, as the header that the decks include sets it."""
    given = os.environ.get("SIGNOFF_HEADER")
    text = open(given).read() if given else sim.header(corner)
    found = re.findall(rf"(?im)\brscale\s*=\s*({sim.NUMBER})", text)
    if not found:
        raise sim.SimulationError("the header sets no rscale")
    return float(found[-1])


def schedule(rise_s):
    """Kick times by site, one kick in each slot of two LO cycles, at each delay before a rising edge.

    rise_s is a rising edge of the unkicked driver. Kicks at least two cycles apart leave a clean edge of each kind
    before every kick, and a spare cycle between sites keeps that across the change of site.
    """
    edge = rise_s + PERIOD * math.ceil((FIRST_SLOT_S - rise_s) / PERIOD) + PERIOD
    times = {}
    for site, (_, _, _, symmetric) in SITES.items():
        times[site] = []
        for delay in DELAYS_S[PHASES // 2:] if symmetric else DELAYS_S:
            times[site].append(edge - delay)
            edge += SLOT_CYCLES * PERIOD
        edge += PERIOD
    return times, edge + PERIOD


def kick_sources(times):
    """Triangular current pulses, one PWL source a site."""
    lines = []
    for site, (first, second, charge, _) in SITES.items():
        peak = charge / KICK_HALF_WIDTH_S
        points = ["0 0"]
        for time in times[site]:
            points += [f"{time - KICK_HALF_WIDTH_S:.6e} 0", f"{time:.6e} {peak:.6e}",
                       f"{time + KICK_HALF_WIDTH_S:.6e} 0"]
        lines.append(f"Ikick_{site} {first} {second} pwl({' '.join(points)})")
    return "\n".join(lines)


def kicked_run(corner, code, deck_parts, rise_s):
    """The resistive-mode transient with every kick, written as a table of the output and the frozen nodes."""
    times, stop = schedule(rise_s)
    folder = sim.work_folder("driver")
    table = folder / "kicked.txt"
    vectors = ["v(outp)", "v(outn)"] + [f"v({node})" for node in FROZEN_NODES if node not in ("outp", "outn")]

    def deck(step):
        return f"""* CML driver with charge kicks, resistive mode
{deck_parts['head']}
.option method=trap
.param main_code={code} rep_code={code}
{deck_parts['bias'](mode=1, xchg=0)}
{deck_parts['stimulus']}
Xdriver inp inn outp outn vtail vdd_drv 0 cml_driver
Cloadp outp 0 1p
Cloadn outn 0 1p
{kick_sources(times)}
.tran {step:.4g} {stop:.6e} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata {table.name} {' '.join(vectors)}
.endc
.end
"""
    deck_parts["run"](deck, folder, "kicked")
    columns = sim.read_table(table, [vector[2:-1] for vector in vectors], until=stop)
    return times, columns


def responses(times, columns):
    """Edge shift per unit charge at each site and delay, for the rising and the falling edges."""
    t = columns["time"]
    differential = columns["outp"] - columns["outn"]
    result = {}
    for edge, rising in (("rise", True), ("fall", False)):
        edges = measure.crossings(t, differential, 0.0, rising=rising)
        edges = edges[edges > REFERENCE_START_S]
        reference = drivernoise.reference_phase(edges[edges < FIRST_SLOT_S], PERIOD)
        result[edge] = {}
        for site, (_, _, charge, _) in SITES.items():
            result[edge][site] = drivernoise.kick_responses(times[site], charge, edges, PERIOD, reference, LAGS)

    # Complete the sites on the axis. A falling edge sees their kicks as a rising edge does, so the falling edges
    # give the far delays, and the falling-edge rows are the rising-edge rows half a period on.
    for site, (_, _, _, symmetric) in SITES.items():
        if symmetric:
            full = [np.concatenate([result["fall"][site][k], result["rise"][site][k]]) for k in (0, 1)]
            result["rise"][site] = tuple(full)
            result["fall"][site] = tuple(_mirror(values) for values in full)
    return result


def frozen_points(times, columns):
    """The bench nodes at each kick phase, read from the clean cycles before the first kick."""
    first = times[next(iter(SITES))][0] + DELAYS_S[0]
    instants = first - 2 * PERIOD - np.array(DELAYS_S)
    if instants.min() < REFERENCE_START_S:
        raise sim.SimulationError("the frozen points fall before the driver has settled")
    t = columns["time"]
    return {node: np.interp(instants, t, columns[node]) for node in FROZEN_NODES}


def subcircuit_lines(cell):
    """Element lines of one subcircuit, from the netlist signoff gives or the project's own file."""
    given = os.environ.get("SIGNOFF_NETLIST")
    path = given if given else sim.ROOT / "circuits" / f"{cell}.sp"
    text = open(path).read().replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", text)
    if not match:
        raise sim.SimulationError(f"no subcircuit {cell} in {path}")
    return match.group(0).splitlines()


def resistor_ohms(names):
    """Each named resistor of the driver in Ohm before rscale, from values written as {300*rscale} or
    {2k/60*rscale}."""
    values = {}
    for line in subcircuit_lines("cml_driver"):
        words = line.split("$")[0].split()
        if words and words[0] in names:
            found = RESISTOR_VALUE.fullmatch(words[3]) if len(words) > 3 else None
            if not found:
                raise sim.SimulationError(f"{words[0]} of cml_driver has a value this bench can't read")
            values[words[0]] = float(found[1]) * (1e3 if found[2] else 1) / float(found[3] or 1)
    missing = sorted(set(names) - set(values))
    if missing:
        raise sim.SimulationError(f"cml_driver no longer holds {', '.join(missing)}")
    return values


def device_copies():
    """Copies of the driver's devices on probe nodes, with the sizes and junctions of the netlist."""
    lines = {}
    for line in subcircuit_lines("cml_driver"):
        words = line.split("$")[0].split()
        if words and words[0] in DEVICES:
            lines[words[0]] = words
    missing = sorted(set(DEVICES) - set(lines))
    if missing:
        raise sim.SimulationError(f"cml_driver no longer holds {', '.join(missing)}")
    copies = []
    for name, words in lines.items():
        key = name.lower()
        copies += [f"{name} d_{key} g_{key} s_{key} 0 {' '.join(words[5:])}",
                   f"Vd_{key} dx_{key} 0 0", f"Vp_{key} dx_{key} d_{key} 0",
                   f"Vg_{key} g_{key} 0 0 ac 1", f"Vs_{key} s_{key} 0 0",
                   f"Hp_{key} p_{key} 0 Vp_{key} 1"]
    return "\n".join(copies)


def device_noise(corner, frozen, head):
    """Drain-current noise (A/sqrt(Hz)) at OFFSET_HZ and WHITE_HZ, and gm, of every driver device at each phase."""
    commands, plot = [], 0
    for phase in range(PHASES):
        for name, (drain, gate, source) in DEVICES.items():
            key = name.lower()
            commands += [f"alter Vd_{key} dc = {frozen[drain][phase]:.6f}",
                         f"alter Vg_{key} dc = {frozen[gate][phase]:.6f}",
                         f"alter Vs_{key} dc = {frozen[source][phase]:.6f}"]
        commands += ["op"] + [f'echo "gm {phase} {name}" $&@{name.lower()}[gm]' for name in DEVICES]
        for name in DEVICES:
            key = name.lower()
            plot += 1
            commands += [f"noise v(p_{key}) Vg_{key} lin 2 {OFFSET_HZ:g} {WHITE_HZ:g}", f"setplot noise{2 * plot - 1}",
                         f'echo "noise {phase} {name}"', "print onoise_spectrum[0]", "print onoise_spectrum[1]"]
    deck = f"""* driver device noise at the frozen points of the cycle
{head}
{device_copies()}
.control
{chr(10).join(commands)}
.endc
.end
"""
    text = sim.run(deck, sim.work_folder("driver"), "devices")
    gm = {name: np.full(PHASES, np.nan) for name in DEVICES}
    low = {name: np.full(PHASES, np.nan) for name in DEVICES}
    high = {name: np.full(PHASES, np.nan) for name in DEVICES}
    for phase, name, value in re.findall(rf"(?m)^gm (\d+) (\w+) ({sim.NUMBER})", text):
        gm[name][int(phase)] = float(value)
    for phase, name, first, second in re.findall(
            rf"(?m)^noise (\d+) (\w+)\s*\n\s*onoise_spectrum\[0\] = ({sim.NUMBER})\s*\n\s*onoise_spectrum\[1\] = "
            rf"({sim.NUMBER})", text):
        low[name][int(phase)], high[name][int(phase)] = float(first), float(second)
    for table in (gm, low, high):
        if any(not np.all(np.isfinite(values)) for values in table.values()):
            raise sim.SimulationError("the device noise run did not give every device at every phase")
    return gm, low, high


def bias_noise(corner, code, mode, inputs, deck_parts):
    """vtail's noise spectrum and each bias device's share of it at every offset of PLOT_HZ, with the driver's inputs
    held."""
    folder = sim.work_folder("driver")
    spectrum = folder / f"vtail_mode{mode}.txt"

    # One sweep with a summary at every point gives each device's share, so that no offset needs a noise run and an
    # operating point of its own.
    deck = f"""* vtail noise, mode {mode}
{deck_parts['head']}
.param main_code={code} rep_code={code}
{deck_parts['bias'](mode=mode, xchg=0)}
Vinp inp 0 {inputs[0]:.6f} ac 1
Vinn inn 0 {inputs[1]:.6f}
Xdriver inp inn outp outn vtail vdd_drv 0 cml_driver
Cloadp outp 0 1p
Cloadn outn 0 1p
.control
op
echo "bias_op" $&v(vtail) $&v(iref50) $&v(irb)
noise v(vtail) Vinp dec 10 {PLOT_HZ[0]:g} {PLOT_HZ[-1]:g} 1
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata {spectrum.name} all
.endc
.end
"""
    text = sim.run(deck, folder, f"vtail_mode{mode}")
    found = re.search(rf"(?m)^bias_op ({sim.NUMBER}) ({sim.NUMBER}) ({sim.NUMBER})", text)
    if not found:
        raise sim.SimulationError(f"the vtail noise run in mode {mode} printed no operating point")
    vtail, iref50, irb = (float(value) for value in found.groups())

    # each device's share, from the parts ngspice lists under it
    columns = read_columns(spectrum)
    frequency, density = columns["frequency"], columns.get("onoise_spectrum")
    if density is None or frequency.size != PLOT_HZ.size or np.max(np.abs(frequency / PLOT_HZ - 1)) > 1e-6:
        raise sim.SimulationError(f"the vtail noise run in mode {mode} did not sweep the offsets of PLOT_HZ")
    names = [name[len("onoise_"):] for name in columns if name.startswith("onoise_")]
    shares = {name: columns["onoise_" + name] for name in names
              if name not in ("spectrum", "total") and any(other.startswith(name + "_") for other in names)}
    if not shares:
        raise sim.SimulationError(f"the vtail noise run in mode {mode} listed no device")
    total = np.sqrt(sum(values ** 2 for values in shares.values()))
    if np.max(np.abs(total / density - 1)) > 0.02:
        raise sim.SimulationError(f"the shares of the vtail noise in mode {mode} do not add up to its spectrum")
    missing = sorted(set(GENERATOR.values()) - set(shares))
    if missing:
        raise sim.SimulationError(f"the vtail noise run in mode {mode} did not list {', '.join(missing)}")
    return {"vtail": vtail, "iref50": iref50, "irb": irb, "shares": shares, "frequency": frequency,
            "density": density}


def read_columns(path):
    """Every column of a wrdata file written with wr_singlescale and wr_vecnames, the scale under its own name.

    ngspice repeats the names of some parts of a device, and the first column of each name is kept.
    """
    heading, data = sim.read_wrdata(path)
    if len(heading) != data.shape[1] or not np.all(np.isfinite(data)):
        raise sim.SimulationError(f"{path} does not hold one finite number under each of its {len(heading)} names")
    columns = {}
    for index, name in enumerate(heading):
        columns.setdefault(name, data[:, index])
    return columns


def source_noise(head, voltages):
    """Relative current noise (dB/Hz at OFFSET_HZ) of iref50 and irb, each into its node's operating voltage."""
    from loopdeck import reference_currents

    lines = ["Vsupply vdd_src 0 {vdd} ac 1", reference_currents(("iref50", "irb"), supply="vdd_src")]
    for name in ("iref50", "irb"):
        lines += [f"Vhold_{name} {name}_hold 0 {voltages[name]:.6f}", f"Vp_{name} {name} {name}_hold 0",
                  f"Hp_{name} p_{name} 0 Vp_{name} 1"]
    deck = f"""* reference source noise
{head}
{chr(10).join(lines)}
.control
op
echo "source_dc" $&i(vp_iref50) $&i(vp_irb)
noise v(p_iref50) Vsupply lin 2 {OFFSET_HZ:g} {2 * OFFSET_HZ:g}
setplot noise1
echo "source iref50"
print onoise_spectrum[0]
noise v(p_irb) Vsupply lin 2 {OFFSET_HZ:g} {2 * OFFSET_HZ:g}
setplot noise3
echo "source irb"
print onoise_spectrum[0]
.endc
.end
"""
    text = sim.run(deck, sim.work_folder("driver"), "sources")
    found = re.search(rf"(?m)^source_dc ({sim.NUMBER}) ({sim.NUMBER})", text)
    noise = dict(re.findall(rf"(?m)^source (\w+)\s*\n\s*onoise_spectrum\[0\] = ({sim.NUMBER})", text))
    if not found or set(noise) != {"iref50", "irb"}:
        raise sim.SimulationError("the source noise run did not give both sources")
    currents = {"iref50": abs(float(found.group(1))), "irb": abs(float(found.group(2)))}
    return {name: 20 * math.log10(float(noise[name]) / currents[name]) for name in currents}, currents


def thermal_current(resistance, temp_c):
    """One-sided thermal noise current density squared (A^2/Hz) of a resistor."""
    return 4 * BOLTZMANN * (temp_c + 273.15) / resistance


def _mirror(values):
    """The same quantity on the other side of the pair: half a period later."""
    return np.roll(values, -PHASES // 2, axis=0)


def source_responses(kicks):
    """Each noise source's kick responses for the rising and the falling edges, from the sites.

    A pair device moves charge from its drain to the common node. The n side's responses are the p side's for the
    other edge, half a period later, because the driver is symmetric.
    """
    rise = {site: kicks["rise"][site][0] for site in SITES}
    fall = {site: kicks["fall"][site][0] for site in SITES}
    table = {
        "Nout_tail": (rise["out_tail"], fall["out_tail"]),
        "Npre_tail": (rise["pre_tail"], fall["pre_tail"]),
        "Nout_b": (rise["out_common"] - rise["outp"], fall["out_common"] - fall["outp"]),
        "Nout_a": (rise["out_common"] - _mirror(fall["outp"]), fall["out_common"] - _mirror(rise["outp"])),
        "Npre_b": (rise["pre_common"] - rise["pre_p"], fall["pre_common"] - fall["pre_p"]),
        "Npre_a": (rise["pre_common"] - _mirror(fall["pre_p"]), fall["pre_common"] - _mirror(rise["pre_p"])),
        "Rout_p": (rise["outp"], fall["outp"]),
        "Rout_n": (_mirror(fall["outp"]), _mirror(rise["outp"])),
        "Rpre_p": (rise["pre_p"], fall["pre_p"]),
        "Rpre_n": (_mirror(fall["pre_p"]), _mirror(rise["pre_p"])),
    }
    return table


def estimate(kicks, gm, low, high, bias, temp_c, slopes, scale=1.0):
    """Phase noise by mode and source, and the resistive mode's period jitter, from the kicks and the noise runs.

    A slow source moves an edge by the sum over the cycle of its kick response times its noise current at that
    phase (fully correlated over one cycle, so the sum is coherent). The LO's phase follows the mean of the rising
    and the falling edge. Where the kick sums cancel, eight delays cannot resolve them, so those sources take a
    slow sensitivity from a steady nudge (slopes, the mean edge shift per volt). vtail's noise takes the slope of
    both tails' gates together, and each tail's own noise and its source resistor, referred to its gate, take the
    slope of that tail's gate alone. The pairs' noise, referred to the gate while the device conducts, takes the
    slope of an offset at that pair, because its rising and falling shifts cancel.
    """
    vtail_slope = slopes["vtail"]
    tail_slopes = {"Npre_tail": slopes["pre_tail"], "Nout_tail": slopes["out_tail"]}
    tail_slopes.update({name: tail_slopes[tail] for name, tail in DEGENERATION.items()})
    ohms = resistor_ohms(list(DEGENERATION) + [name[:-1] + side for name in LOADS for side in ("p", "n")])
    widths = {edge: drivernoise.cell_widths(-kicks[edge]["outp"][1], PERIOD) for edge in ("rise", "fall")}
    frequency = PLOT_HZ
    responses = source_responses(kicks)
    flicker, white = {}, {}
    for name in DEVICES:
        flicker[name], white[name] = drivernoise.split_flicker(low[name], high[name], OFFSET_HZ)
    for name in LOADS:
        for side in ("p", "n"):
            white[name[:-1] + side] = np.full(PHASES, thermal_current(ohms[name[:-1] + side] * scale, temp_c))
            flicker[name[:-1] + side] = np.zeros(PHASES)
    for name, tail in DEGENERATION.items():
        white[name] = gm[tail] ** 2 * 4 * BOLTZMANN * (temp_c + 273.15) * ohms[name] * scale
        flicker[name] = np.zeros(PHASES)
        responses[name] = responses[tail]

    # Refer the tails' slow noise to their gates
    gate = {}
    for name, tail in DEGENERATION.items():
        gate[name] = np.full(frequency.size, 4 * BOLTZMANN * (temp_c + 273.15) * ohms[name] * scale)
        gate[tail] = np.mean((flicker[tail][:, None] / frequency[None, :] + white[tail][:, None])
                             / gm[tail][:, None] ** 2, axis=0)
    offset = {}
    for name, pair in (("Npre_a", "input"), ("Npre_b", "input"), ("Nout_a", "pair"), ("Nout_b", "pair")):
        on = gm[name] > gm[name].max() / 2
        offset[name] = slopes[pair] ** 2 * np.mean(
            (flicker[name][on, None] / frequency[None, :] + white[name][on, None]) / gm[name][on, None] ** 2, axis=0)

    # Sum each driver source over the cycle, at every offset
    edge_psd, period_variance = {}, {}
    for name, (rise, fall) in responses.items():
        if name in gate:
            edge_psd[name] = tail_slopes[name] ** 2 * gate[name]
        elif name in offset:
            edge_psd[name] = offset[name]
        else:
            density = np.sqrt(flicker[name][:, None] / frequency[None, :] + white[name][:, None])
            mean = (drivernoise.weighted_sum(rise, density, widths["rise"])
                    + drivernoise.weighted_sum(fall, density, widths["fall"])) / 2
            edge_psd[name] = mean ** 2
        variance = drivernoise.period_variance_white(rise, white[name], widths["rise"])
        corner = float(np.median(flicker[name] / np.maximum(white[name], 1e-40)))
        if corner > OFFSET_HZ:
            band = np.logspace(math.log10(OFFSET_HZ), math.log10(min(corner, LO_HZ / 2)), 200)
            if name in gate:
                slow = tail_slopes[name] ** 2 * np.mean(flicker[name] / gm[name] ** 2) / band
            else:
                slow = drivernoise.weighted_sum(rise, np.sqrt(flicker[name]), widths["rise"]) ** 2 / band
            variance += drivernoise.period_variance_slow(band, slow, PERIOD)
        period_variance[name] = variance

    # Carry vtail's noise through both tails
    tails = ("Nout_tail", "Npre_tail")
    vtail_kicks = sum(drivernoise.weighted_sum(responses[tail][0], gm[tail], widths["rise"]) for tail in tails)
    vtail_rise = vtail_mean = vtail_slope
    modes = {}
    for mode, run in bias.items():
        density = np.exp(np.interp(np.log(frequency), np.log(run["frequency"]), np.log(run["density"])))
        vtail_psd = vtail_mean ** 2 * density ** 2
        total = vtail_psd + sum(edge_psd.values())
        shares = {f"vtail from {name}": vtail_mean ** 2 * value[0] ** 2 for name, value in run["shares"].items()}
        shares.update({name: psd[0] for name, psd in edge_psd.items()})

        # the same with some of the generator's sources silent
        cases = {}
        for case, silent in CASES.items():
            kept = sum(value ** 2 for name, value in run["shares"].items() if name not in silent)
            case_density = np.exp(np.interp(np.log(frequency), np.log(run["frequency"]), 0.5 * np.log(kept)))
            case_total = vtail_mean ** 2 * case_density ** 2 + sum(edge_psd.values())
            cases[case] = {"edge_psd": case_total, "dbc": drivernoise.phase_noise_dbc(case_total, LO_HZ)}
        modes[mode] = {"frequency": frequency, "edge_psd": total, "vtail_psd": vtail_psd,
                       "dbc": drivernoise.phase_noise_dbc(total, LO_HZ), "shares": shares, "cases": cases,
                       "vtail_mean": vtail_mean, "vtail_kicks": vtail_kicks}
        if mode == 1:
            period_variance["vtail"] = drivernoise.period_variance_slow(
                run["frequency"], vtail_rise ** 2 * run["density"] ** 2, PERIOD)
    return modes, period_variance


def run(corner, code, rise_s, temp_c, deck_parts, slopes):
    """Every noise run of one corner, and the estimates from them."""
    times, columns = kicked_run(corner, code, deck_parts, rise_s)
    kicks = responses(times, columns)
    measured = -kicks["rise"]["outp"][1]

    # The divider can start in either phase, so the kicked run's LO may be the other way up. Its kicks then fall
    # half a period off, and the run is made again with the edges taken half a period later.
    if np.max(np.abs(measured - np.roll(DELAYS_S, PHASES // 2))) <= 5e-12:
        print("  The kicked run's LO started the other way up; running it again half a period later.", flush=True)
        times, columns = kicked_run(corner, code, deck_parts, rise_s + PERIOD / 2)
        kicks = responses(times, columns)
        measured = -kicks["rise"]["outp"][1]
    if np.max(np.abs(measured - np.array(DELAYS_S))) > 5e-12:
        raise sim.SimulationError(f"the kicks fell {1e12 * measured} ps before their edges, not at the planned delays")
    frozen = frozen_points(times, columns)
    gm, low, high = device_noise(corner, frozen, sim.header(corner))
    window = (columns["time"] > REFERENCE_START_S) & (columns["time"] < FIRST_SLOT_S)
    inputs = (float(columns["inp"][window].mean()), float(columns["inn"][window].mean()))
    bias = {mode: bias_noise(corner, code, mode, inputs, deck_parts) for mode in (1, 0)}
    relative, currents = source_noise(sim.header(corner), {"iref50": bias[0]["iref50"], "irb": bias[1]["irb"]})
    modes, period_variance = estimate(kicks, gm, low, high, bias, temp_c, slopes, rscale(corner))

    # Gain in each case of the generator, and how far irb's and irr's own sources may rise above their level
    gains = {case: drivernoise.pn_gain_db(modes[0]["cases"][case]["dbc"][0], modes[1]["cases"][case]["dbc"][0])
             for case in CASES}
    vtail_mean = modes[1]["vtail_mean"]
    private = vtail_mean ** 2 * sum(bias[1]["shares"][GENERATOR[name]][0] ** 2 for name in ("irb", "irr"))
    worst = min(("iref50 silent", "iref50 and shared diode silent"), key=lambda case: gains[case])
    limit = drivernoise.irb_noise_limit_db(modes[0]["cases"][worst]["edge_psd"][0],
                                           modes[1]["cases"][worst]["edge_psd"][0] - private, private, 0.0, 0.0)
    return {"modes": modes, "period_variance": period_variance, "relative": relative, "currents": currents,
            "gains": gains, "private_limit_db": limit, "private_share": private / modes[1]["edge_psd"][0],
            "kicks": kicks, "bias": bias,
            "slopes": slopes}

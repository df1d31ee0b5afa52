# CML driver bench

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import drivernoise  # noqa: E402
from loopdeck import TAPS, reference_currents, select_ports  # noqa: E402
from model import sim  # noqa: E402
from model.drivernoise import nudge_slope, pn_gain_db  # noqa: E402

LAST_CODE = TAPS - 1
LO_HZ = 1.0e9
CLOCK_HZ = 2 * LO_HZ
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
START_S, STOP_S = 4e-9, 12e-9
NUDGE_STOP_S = 9e-9
STEPS_PER_CYCLE = 50
STEP_CAP_S = 5e-12
STEP_CAPS_S = {"ff": 3.5e-12}
STEP_RETRIES = (1.0, 0.7, 0.5)
TAIL_MA = 3.0
TAIL_TOLERANCE = 0.04
MODES_TOLERANCE = 0.01
GENERATOR_UA = 25.0
FAR_HZ = (1e6, 1e7, 3e7, 1e8, 3e8, 1e9)
LEAST_SWING_MVPPD = 400.0
# Each nudge is a voltage in series with a gate, where the gate-referred noise it stands for sits. A current into inn
# also moves the divider's latch, and one into pre_p also moves Npre_b's drain, and at ss they read the input's
# slope 25 % low and the output pair's 5 times high. Each tail's own noise moves that tail alone, and the two tails
# pull the edges in opposite directions, so each takes a nudge of its own.
NUDGES = {"vtail": ("vtail", 3e-3), "input": ("inn", 4e-3), "pair": ("Nout_a", 3e-3),
          "pre_tail": ("Npre_tail", 3e-3), "out_tail": ("Nout_tail", 3e-3)}
NUDGED_GATES = {"Nout_a": "pre_p", "Npre_tail": "vtail", "Nout_tail": "vtail"}


def max_step(corner=None):
    """50 steps a cycle of the divider's clock, capped at 5 ps (3.5 ps for the fast process).

    Above the cap the kit's gate-tunnelling term can stop a run with "Timestep too small".
    """
    return min(STEP_CAPS_S.get(sim.conditions()["process"], STEP_CAP_S), 1 / (STEPS_PER_CYCLE * CLOCK_HZ))


def run_with_steps(deck_for, folder, name):
    """Run a transient deck at the bench's step, and again at 0.7 and 0.5 of it where ngspice cuts its step to
    nothing. deck_for gives the deck for a maximum step."""
    for scale in STEP_RETRIES:
        step = scale * max_step()
        try:
            return sim.run(deck_for(step), folder, name)
        except sim.SimulationError as error:
            if "Timestep too small" not in str(error) or scale == STEP_RETRIES[-1]:
                raise
            print(f"  {name} stopped on a vanishing step at {1e12 * step:.2f} ps; running it again at "
                  f"{1e12 * STEP_RETRIES[STEP_RETRIES.index(scale) + 1] * max_step():.2f} ps", flush=True)


def swing_mvppd(cos_integral, sin_integral, span_s):
    """Peak-to-peak differential swing at the fundamental, from the integrals of v*cos and v*sin over whole cycles."""
    return 2e3 * 2 / span_s * (cos_integral ** 2 + sin_integral ** 2) ** 0.5


def saturation_margin_mv(vds_v, temp_c):
    """Drain-source voltage less 4kT/q, taken as the saturation voltage of a tail in moderate inversion."""
    return 1e3 * (vds_v - 4 * BOLTZMANN * (temp_c + 273.15) / CHARGE)


def supplies_and_bias(mode, xchg, generator=1.0):
    """Reference currents, code bits and controls. The codes are the params main_code and rep_code.

    iref50, irb and irr come from PMOS sources of one bench bias generator in both modes, so that their flicker
    noise reaches the noise runs alike. generator scales the generator's own current, which sets iref50.
    """
    currents = reference_currents(supply="vdd_drv").replace(
        f"Igenerator generator_gate 0 {GENERATOR_UA:g}u", f"Igenerator generator_gate 0 {GENERATOR_UA * generator:.6g}u")
    if "Igenerator" in currents and f"{GENERATOR_UA * generator:.6g}u" not in currents:
        raise sim.SimulationError("the bench generator's current line is not the one this bench scales")
    # 10 GOhm from every node to ground, under 0.1 nA, lets the operating point converge at ss, -40 C and 0.665 V,
    # where every homotopy of ngspice failed on the bench generator's gate
    lines = [".option rshunt=1e10", "Vdrv vdd_drv 0 {vdd}", currents]
    lines += [f"Vmain{k} main_s{k} 0 {{vdd*(main_code=={k})}}" for k in range(TAPS)]
    lines += [f"Vrep{k} rep_s{k} 0 {{vdd*(rep_code=={k})}}" for k in range(TAPS)]
    lines += [f"Vmode mode 0 {{vdd*{mode}}}", f"Vxchg xchg 0 {{vdd*{xchg}}}"]

    # Hold the comparator in auto-zero. Its coupling capacitors leave floating nodes otherwise, and the
    # operating point then fails at ff.
    lines += ["Vaz az 0 {vdd}", "Vstrobe strobe 0 0"]
    lines.append(f"Xbias iref50 irb irr {select_ports()} mode strobe az xchg comp vtail vbn vdd_drv 0 driver_bias")
    return "\n".join(lines)


def operating_point(corner, name, mode, main_code, rep_code, generator=1.0):
    """rep_top and vbn (V) and the tail current (mA) at one operating point, with the driver held one side on."""
    deck = f"""* driver bias operating point
{sim.header(corner)}
{sim.netlist(["cml_driver", "driver_bias"])}
.param main_code={main_code} rep_code={rep_code}
{supplies_and_bias(mode=mode, xchg=0, generator=generator)}
Vinp inp 0 {{vdd-0.05}}
Vinn inn 0 {{vdd-0.25}}
Xdriver inp inn outp outn vtail vdd_drv 0 cml_driver
.control
op
echo "point" $&v(xbias.rep_top) $&v(vbn) $&@n.xdriver.nout_tail[ids]
.endc
.end
"""
    text = sim.run(deck, sim.work_folder("driver"), name)
    found = re.search(rf"(?m)^point ({sim.NUMBER}) ({sim.NUMBER}) ({sim.NUMBER})", text)
    if not found:
        raise sim.SimulationError(f"the operating point {name} printed nothing")
    replica, gate, tail = (float(value) for value in found.groups())
    return replica, gate, 1e3 * tail


def trim_code(corner):
    """First code, counting up from 0, at which the replica rises above the diode's gate, found by bisection."""
    # These operating points stand in for the trim logic, which the loop bench runs.
    def above(code):
        replica, gate, _ = operating_point(corner, f"trim{code}", 1, 16, code)
        print(f"  code {code:2d}: replica {1e3 * (replica - gate):+7.2f} mV from the diode's gate")
        return replica > gate

    if above(0):
        raise sim.SimulationError("the replica is above the diode's gate at code 0, so the trim fails")
    if not above(LAST_CODE):
        raise sim.SimulationError("the replica never rises above the diode's gate, so the trim fails")
    low, high = 0, LAST_CODE
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if above(middle) else (middle, high)
    return high


def comparison_code(corner, trim):
    """The main code whose tail lies nearest 3.0 mA, where the modes are compared, by a walk from the trim code."""
    tails = {}

    def tail(code):
        if code not in tails:
            tails[code] = operating_point(corner, f"tail{code}", 1, code, code)[2]
            print(f"  main code {code:2d}: tail {tails[code]:.4f} mA at its operating point")
        return tails[code]

    # step towards 3.0 mA while the tail moves that way
    code = trim
    step = 1 if tail(trim) < TAIL_MA else -1
    while 0 <= code + step <= LAST_CODE and abs(tail(code + step) - TAIL_MA) < abs(tail(code) - TAIL_MA):
        code += step
    return code, tails[code]


def mirror_scale(corner, target_ma):
    """The generator scale at which the mirror's tail equals target_ma at its operating point, by a secant."""
    scales = [1.0, 1.05]
    tails = [operating_point(corner, f"mirror{index}", 0, 16, 16, scale)[2] for index, scale in enumerate(scales)]
    for attempt in range(3):
        scale = scales[-2] + (target_ma - tails[-2]) * (scales[-1] - scales[-2]) / (tails[-1] - tails[-2])
        scales.append(scale)
        tails.append(operating_point(corner, f"mirror{len(scales) - 1}", 0, 16, 16, scale)[2])
        print(f"  generator at {scale:.4f} of its 25 uA: mirror tail {tails[-1]:.4f} mA at its operating point")
        if abs(tails[-1] / target_ma - 1) < 0.002:
            return scale
    raise sim.SimulationError(f"the mirror's tail missed {target_ma:.4f} mA by more than 0.2 % after three fits")


def stimulus():
    """The LO into the predriver, from cml_div2 clocked at 2.0 GHz through 100 Ohm."""
    return """Vdiv vdd_div 0 {vdd}
Vclkp clkp_src 0 pulse(0 {vdd} 0 20p 20p 230p 500p)
Vclkn clkn_src 0 pulse({vdd} 0 0 20p 20p 230p 500p)
Rclkp clkp_src clkp 100
Rclkn clkn_src clkn 100
Xdivider clkp clkn inp inn vbn vdd_div 0 cml_div2"""


def nudged_driver(device, volts):
    """cml_driver as cml_driver_nudged, with a voltage in series with one device's gate."""
    lines = drivernoise.subcircuit_lines("cml_driver")
    found = [index for index, line in enumerate(lines) if re.match(rf"(?i){device}\s", line)]
    if len(found) != 1 or lines[found[0]].split()[2].lower() != NUDGED_GATES[device]:
        raise sim.SimulationError(f"cml_driver holds no single {device} with its gate on {NUDGED_GATES[device]}, so "
                                  f"it can't be nudged")
    words = lines[found[0]].split()
    lines[found[0]] = " ".join(words[:2] + ["gate_nudged"] + words[3:])
    lines[0] = re.sub(r"(?i)^\.subckt\s+cml_driver\b", ".subckt cml_driver_nudged", lines[0])
    lines.insert(-1, f"Vnudge gate_nudged {NUDGED_GATES[device]} dc {volts:.6e}")
    return "\n".join(lines)


def driver_run(corner, code, mode, nudge=None, generator=1.0):
    """One transient at the given code and mode, measured over 8 LO cycles after the divider has started.

    nudge is a port of the driver (vtail or inn) or a device of it (Nout_a, Npre_tail or Nout_tail) and a voltage in
    series with it, which the noise runs use to find slow sensitivities. A nudged run stops after the five cycles
    from which its edges and mean voltages are read.
    """
    start, stop = START_S, NUDGE_STOP_S if nudge else STOP_S
    name = f"mode{mode}_{nudge[0].lower()}" if nudge else f"mode{mode}"
    ports = {"vtail": "vtail", "inn": "inn"}
    driver, extra = "cml_driver", ""
    if nudge and nudge[0] in ports:
        ports[nudge[0]] = f"{nudge[0]}_driver"
        extra = f"Vnudge {ports[nudge[0]]} {nudge[0]} dc {nudge[1]:.6e}"
    gate = ports["vtail"]
    gates = {"Nout_a": "xdriver.pre_p", "Npre_tail": gate, "Nout_tail": gate}
    if nudge and nudge[0] in NUDGED_GATES:
        driver, extra = "cml_driver_nudged", nudged_driver(*nudge)
        gates[nudge[0]] = "xdriver.gate_nudged"
    elif nudge and nudge[0] not in ports:
        raise sim.SimulationError(f"no nudge is set up for {nudge[0]}")
    cells = ["cml_driver", "driver_bias", "cml_div2"]

    def deck(step):
        return f"""* CML driver, mode {mode}
{sim.header(corner)}
{sim.netlist(cells)}
.option method=trap
.param main_code={code} rep_code={code}
{supplies_and_bias(mode=mode, xchg=0, generator=generator)}
{stimulus()}
{extra}
Xdriver inp {ports['inn']} outp outn {gate} vdd_drv 0 {driver}
Cloadp outp 0 1p
Cloadn outn 0 1p
Btemp temp 0 V=temper
.tran {step:.4g} {stop} 0 {step:.4g}
.control
save all @n.xdriver.nout_tail[ids] @n.xdriver.npre_tail[ids]
run
let vd = v(outp)-v(outn)
let vc = vd*cos(2*pi*{LO_HZ}*time)
let vs = vd*sin(2*pi*{LO_HZ}*time)
let vds = v(xdriver.out_common)-v(xdriver.out_source)
let pre_vds = v(xdriver.pre_common)-v(xdriver.pre_source)
let supply = -v(vdd_drv)*i(vdrv)
meas tran cos_part integ vc from={start} to={stop}
meas tran sin_part integ vs from={start} to={stop}
meas tran tail_a avg @n.xdriver.nout_tail[ids] from={start} to={stop}
meas tran vds_v avg vds from={start} to={stop}
meas tran vds_min_v min vds from={start} to={stop}
meas tran pre_tail_a avg @n.xdriver.npre_tail[ids] from={start} to={stop}
meas tran pre_vds_v avg pre_vds from={start} to={stop}
meas tran pre_vds_min_v min pre_vds from={start} to={stop}
meas tran power_w avg supply from={start} to={stop}
meas tran temp_c avg v(temp) from={start} to={stop}
meas tran period_s trig vd val=0 rise=4 targ vd val=0 rise=8
meas tran rise_s when vd=0 rise=8
meas tran fall_s when vd=0 fall=8
meas tran vtail_v avg v({gate}) from={start} to={stop}
let input = v({ports['inn']})-v(inp)
let pair = v({gates['Nout_a']})-v(xdriver.pre_n)
meas tran input_v avg input from={start} to={stop}
meas tran pair_v avg pair from={start} to={stop}
meas tran pre_tail_v avg v({gates['Npre_tail']}) from={start} to={stop}
meas tran out_tail_v avg v({gates['Nout_tail']}) from={start} to={stop}
.endc
.end
"""
    text = run_with_steps(deck, sim.work_folder("driver"), name)
    names = ["cos_part", "sin_part", "tail_a", "vds_v", "vds_min_v", "pre_tail_a", "pre_vds_v", "pre_vds_min_v",
             "power_w", "temp_c", "period_s", "rise_s", "fall_s", "vtail_v", "input_v", "pair_v", "pre_tail_v",
             "out_tail_v"]
    values = sim.measures(text, names)
    period = values["period_s"] / 4
    if abs(period * LO_HZ - 1) > 0.01:
        raise sim.SimulationError(f"the LO period is {1e12 * period:.1f} ps, not 1000 ps")
    if not 0 < values["tail_a"] < 0.01:
        raise sim.SimulationError(f"the tail current of {values['tail_a']} A is not a measured value")
    return {"swing": swing_mvppd(values["cos_part"], values["sin_part"], stop - start),
            "tail": 1e3 * values["tail_a"],
            "margin": saturation_margin_mv(values["vds_v"], values["temp_c"]),
            "margin_min": saturation_margin_mv(values["vds_min_v"], values["temp_c"]),
            "pre_tail_ma": 1e3 * values["pre_tail_a"],
            "pre_margin": saturation_margin_mv(values["pre_vds_v"], values["temp_c"]),
            "pre_margin_min": saturation_margin_mv(values["pre_vds_min_v"], values["temp_c"]),
            "power": 1e3 * values["power_w"], "rise_s": values["rise_s"], "temp_c": values["temp_c"],
            "fall_s": values["fall_s"], "vtail": values["vtail_v"], "input": values["input_v"],
            "pair": values["pair_v"], "pre_tail": values["pre_tail_v"], "out_tail": values["out_tail_v"]}


def deck_parts(corner, generator=1.0):
    """The pieces of a driver deck that the noise runs share with the transients; the mirror takes the scale."""
    def bias(mode, xchg):
        return supplies_and_bias(mode, xchg, generator if mode == 0 else 1.0)

    return {"head": f"{sim.header(corner)}\n{sim.netlist(['cml_driver', 'driver_bias', 'cml_div2'])}",
            "bias": bias, "stimulus": stimulus(), "max_step": max_step(corner), "run": run_with_steps}


def slow_slopes(corner, code, resistive):
    """Mean edge shift per volt of vtail, of input offset, of offset at the output pair and of each tail's gate alone,
    from nudged runs."""
    slopes = {}
    for quantity, (node, volts) in NUDGES.items():
        print(f"Running the resistive transient again with {1e3 * volts:.1f} mV in series with {node}.")
        nudged = driver_run(corner, code, 1, nudge=(node, volts))
        slopes[quantity], shift, step = nudge_slope(resistive, nudged, quantity, 1 / LO_HZ)
        print(f"  {quantity} moved {1e3 * step:.2f} mV, the edges {1e15 * shift:.1f} fs on average")
    return slopes


def at_offset(frequency, values, offset):
    """values at one offset, interpolated in log frequency."""
    return float(np.interp(np.log(offset), np.log(frequency), values))


def report_far_out(noise):
    """Print both modes' phase noise far out and the bias devices that carry vtail's noise there, all estimates."""
    print("  Far out (estimate): offset, resistive, fallback with the generator at its level, vtail's noise in "
          "resistive mode and its largest bias devices:")
    bias = noise["bias"][1]
    for offset in FAR_HZ:
        resistive, fallback = (at_offset(noise["modes"][mode]["frequency"], noise["modes"][mode]["dbc"], offset)
                               for mode in (1, 0))
        density = np.exp(at_offset(bias["frequency"], np.log(bias["density"]), offset))
        devices = {name: np.exp(at_offset(bias["frequency"], np.log(np.maximum(values, 1e-30)), offset))
                   for name, values in bias["shares"].items()}
        largest = sorted(devices.items(), key=lambda item: -item[1])[:3]
        names = ", ".join(f"{name.split('.')[-1]} {1e9 * value:.2f}" for name, value in largest)
        print(f"    {offset:8.0e} Hz {resistive:7.1f} {fallback:7.1f} dBc/Hz, vtail {1e9 * density:6.2f} nV/rtHz "
              f"({names})")


def report_noise(noise):
    """Print both modes' phase noise with their largest sources, the gain in each case of the generator and the
    jitter, all estimates."""
    for mode, label in ((1, "resistive"), (0, "fallback")):
        run = noise["modes"][mode]
        print(f"  {label}: additive phase noise {run['dbc'][0]:.1f} dBc/Hz at 1 kHz (estimate), largest sources:")
        total = run["edge_psd"][0]
        for name, psd in sorted(run["shares"].items(), key=lambda item: -item[1])[:6]:
            print(f"    {name:28s} {100 * psd / total:5.1f} %")
    report_far_out(noise)
    print("  Phase noise at 1 kHz by case of the bias generator (estimate):")
    for case, gain in noise["gains"].items():
        resistive, fallback = (noise["modes"][mode]["cases"][case]["dbc"][0] for mode in (1, 0))
        print(f"    {case:32s} resistive {resistive:6.1f}, fallback {fallback:6.1f} dBc/Hz, gain {gain:5.2f} dB")
    noise["gain_db"] = min(noise["gains"].values())
    noise["jitter_fs"] = 1e15 * sum(noise["period_variance"].values()) ** 0.5
    slopes = noise["slopes"]
    print(f"  Slow sensitivity of the edges' mean (nudged transients): {1e12 * slopes['vtail']:.1f} ps/V of vtail, "
          f"{1e12 * slopes['input']:.2f} ps/V of input offset, {1e12 * slopes['pair']:.2f} ps/V of offset at the "
          f"output pair, {1e12 * slopes['pre_tail']:.1f} and {1e12 * slopes['out_tail']:.1f} ps/V of the predriver's "
          f"and the output's tail gate alone; the tail kicks' sum, which cancels, gives "
          f"{1e12 * noise['modes'][1]['vtail_kicks']:.1f} ps/V of vtail.")
    print(f"  Phase-noise gain at 1 kHz, the least of the cases: {noise['gain_db']:.2f} dB (estimate).")
    print("  Resistive period jitter by source (estimate):")
    for name, variance in sorted(noise["period_variance"].items(), key=lambda item: -item[1])[:6]:
        print(f"    {name:28s} {1e15 * variance ** 0.5:7.1f} fs")
    print(f"  Period jitter in resistive mode: {noise['jitter_fs']:.1f} fs rms (estimate).")
    relative = noise["relative"]
    print(f"  Relative noise at 1 kHz of the bench's sources: iref50 {relative['iref50']:.1f} dB/Hz, "
          f"irb {relative['irb']:.1f} dB/Hz; irb's and irr's own sources give {100 * noise['private_share']:.2g} % "
          f"of the resistive phase noise.")
    if noise["private_limit_db"] is None:
        print("  With iref50 silent the resistive mode misses 6 dB even with irb and irr silent.")
    else:
        print(f"  With iref50 silent, 6 dB of gain holds while irb's and irr's own sources stay within "
              f"{noise['private_limit_db']:+.1f} dB of their stated level.")


def check_comparison(resistive, mirror):
    """Both modes must run at 3.0 mA within half a code step and within 1 % of each other, and swing 400 mV."""
    if abs(resistive["tail"] / TAIL_MA - 1) > TAIL_TOLERANCE:
        raise sim.SimulationError(f"the resistive tail of {resistive['tail']:.3f} mA is more than "
                                  f"{100 * TAIL_TOLERANCE:.0f} % from {TAIL_MA} mA, so the modes are not compared")
    if abs(mirror["tail"] / resistive["tail"] - 1) > MODES_TOLERANCE:
        raise sim.SimulationError(f"the mirror's tail of {mirror['tail']:.3f} mA is more than "
                                  f"{100 * MODES_TOLERANCE:.0f} % from the resistive {resistive['tail']:.3f} mA, so the "
                                  f"modes are not compared")
    for label, run in (("resistive", resistive), ("mirror", mirror)):
        if run["swing"] < LEAST_SWING_MVPPD:
            raise sim.SimulationError(f"the {label} swing of {run['swing']:.1f} mV is under {LEAST_SWING_MVPPD:.0f} "
                                      f"mV, so the modes are not compared")
    print(f"The resistive tail lies within {100 * TAIL_TOLERANCE:.0f} % of {TAIL_MA} mA, the mirror's within "
          f"{100 * MODES_TOLERANCE:.0f} % of it, and both swings reach {LEAST_SWING_MVPPD:.0f} mV, so the modes are "
          f"compared as they run.")


def main():
    corner = sim.corner_name()
    conditions = sim.conditions()
    print(f"Driver bench at corner {corner} ({conditions['process']}, {conditions['vdd']} V, {conditions['temp']} C), "
          f"LO from cml_div2 at 2.0 GHz.")
    print(f"Settling rule: figures are averaged over the 8 LO cycles from {START_S * 1e9:.0f} to {STOP_S * 1e9:.0f} ns, "
          f"after the divider has started, with {1 / (max_step(corner) * CLOCK_HZ):.0f} steps a clock cycle.")

    # find the trim code
    print("Sweeping the replica code.")
    code = trim_code(corner)
    print(f"The replica first rises above the diode's gate at code {code}.")

    # set both modes to 3.0 mA
    print(f"Setting both modes to {TAIL_MA} mA: the main code nearest it, and the generator's current that gives the "
          f"mirror the same tail.")
    trim = code
    code, target = comparison_code(corner, trim)
    scale = mirror_scale(corner, target)
    print(f"The modes are compared at main code {code} (the trim's code is {trim}) and with the generator at "
          f"{scale:.4f} of its current.")

    # run both bias modes
    results = {}
    for mode, label in ((1, "resistive"), (0, "mirror")):
        print(f"Running the driver transient in {label} mode.")
        results[mode] = driver_run(corner, code, mode, generator=scale if mode == 0 else 1.0)
        run = results[mode]
        print(f"  {label}: tail {run['tail']:.3f} mA, swing {run['swing']:.1f} mV, "
              f"tail margin {run['margin']:.1f} mV mean and {run['margin_min']:.1f} mV least")
        print(f"  {label}: predriver tail {run['pre_tail_ma']:.3f} mA, margin {run['pre_margin']:.1f} mV mean and "
              f"{run['pre_margin_min']:.1f} mV least")

    # estimate the additive noise
    resistive, mirror = results[1], results[0]
    check_comparison(resistive, mirror)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"Running the noise runs: {len(drivernoise.SITES)} kick sites at {drivernoise.PHASES} delays in resistive "
          f"mode, device noise at the same phases, vtail noise in both modes.")
    print(f"Settling rule for the noise runs: kicks start one LO cycle after {drivernoise.FIRST_SLOT_S * 1e9:.0f} ns, "
          f"each edge shift is read against the edge before its kick, and the frozen points and the nudged edges are "
          f"read after {START_S * 1e9:.0f} ns, when the divider has started.")
    slopes = slow_slopes(corner, code, resistive)
    noise = drivernoise.run(corner, code, resistive["rise_s"], resistive["temp_c"], deck_parts(corner, scale),
                            slopes)
    noise_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    report_noise(noise)

    # report the figures
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ngspice used {seconds:.0f} CPU seconds in all, {noise_seconds:.0f} of them in the noise runs.")
    print(f"swing_mvppd = {resistive['swing']:.1f}")
    print(f"swing_fallback_mvppd = {mirror['swing']:.1f}")
    print(f"tail_ma_resistive = {resistive['tail']:.4f}")
    print(f"tail_ma_mirror = {mirror['tail']:.4f}")
    print(f"trim_code = {trim}")
    print(f"comparison_code = {code}")
    print(f"generator_scale = {scale:.4f}")
    print(f"vds_margin_mv = {resistive['margin']:.1f}")
    print(f"power_driver_mw = {resistive['power']:.3f}")
    print(f"pn_resistive_dbc = {noise['modes'][1]['dbc'][0]:.1f}")
    print(f"pn_fallback_dbc = {noise['modes'][0]['dbc'][0]:.1f}")
    print(f"pn_gain_db = {noise['gain_db']:.2f}")
    print(f"pn_gain_stated_db = {noise['gains']['stated']:.2f}")
    print(f"pn_gain_silent_db = {noise['gains']['silent']:.2f}")
    print(f"pn_gain_iref50_silent_db = {min(noise['gains']['iref50 silent'], noise['gains']['iref50 and shared diode silent']):.2f}")
    print(f"period_jitter_fs = {noise['jitter_fs']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, OSError, ValueError) as error:
        print(f"Driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)

# CML driver bench

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import drivernoise  # noqa: E402
from loopdeck import reference_currents  # noqa: E402
from model import sim  # noqa: E402
from model.drivernoise import nudge_slope, pn_gain_db  # noqa: E402

BITS = 31
LO_HZ = 1.0e9
CLOCK_HZ = 2 * LO_HZ
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
START_S, STOP_S = 4e-9, 12e-9
NUDGE_STOP_S = 9e-9
STEPS_PER_CYCLE = 50
STEP_CAP_S = 5e-12
STEP_CAPS_S = {"ff": 3.5e-12}
NUDGES = {"vtail": ("vtail", 0.3e-6), "input": ("inn", 5e-6), "pair": ("xdriver.pre_p", 10e-6)}


def max_step(corner):
    """50 steps a cycle of the divider's clock, capped at 5 ps (3.5 ps at ff).

    Above the cap the kit's gate-tunnelling term can stop a run with "Timestep too small".
    """
    return min(STEP_CAPS_S.get(corner, STEP_CAP_S), 1 / (STEPS_PER_CYCLE * CLOCK_HZ))


def swing_mvppd(cos_integral, sin_integral, span_s):
    """Peak-to-peak differential swing at the fundamental, from the integrals of v*cos and v*sin over whole cycles."""
    return 2e3 * 2 / span_s * (cos_integral ** 2 + sin_integral ** 2) ** 0.5


def saturation_margin_mv(vds_v, temp_c):
    """Drain-source voltage less 4kT/q, taken as the saturation voltage of a tail in moderate inversion."""
    return 1e3 * (vds_v - 4 * BOLTZMANN * (temp_c + 273.15) / CHARGE)


def supplies_and_bias(mode, xchg):
    """Reference currents, code bits and controls. The codes are the params main_code and rep_code.

    iref50, irb and irr come from PMOS sources of one bench bias generator in both modes, so that their flicker
    noise reaches the noise runs alike.
    """
    main = " ".join(f"main_t{k}" for k in range(BITS))
    replica = " ".join(f"rep_t{k}" for k in range(BITS))
    lines = ["Vdrv vdd_drv 0 {vdd}", reference_currents(supply="vdd_drv")]
    lines += [f"Vmain{k} main_t{k} 0 {{vdd*(main_code<={k})}}" for k in range(BITS)]
    lines += [f"Vrep{k} rep_t{k} 0 {{vdd*(rep_code<={k})}}" for k in range(BITS)]
    lines += [f"Vmode mode 0 {{vdd*{mode}}}", f"Vxchg xchg 0 {{vdd*{xchg}}}"]

    # Hold the comparator in auto-zero. Its coupling capacitors leave floating nodes otherwise, and the
    # operating point then fails at ff.
    lines += ["Vaz az 0 {vdd}", "Vstrobe strobe 0 0"]
    lines.append(f"Xbias iref50 irb irr {main} {replica} mode strobe az xchg comp vtail vbn vdd_drv 0 driver_bias")
    return "\n".join(lines)


def trim_code(corner):
    """First code, counting up from 0, at which the replica with irb through it rises above the diode's gate."""
    # This .op sweep stands in for the trim logic until instra_ctrl runs in the deck.
    codes = " ".join(str(code) for code in range(BITS + 1))
    deck = f"""* driver bias trim sweep
{sim.header(corner)}
{sim.netlist(["cml_driver", "driver_bias"])}
.param main_code=16 rep_code=0
{supplies_and_bias(mode=1, xchg=1)}
Vinp inp 0 {{vdd-0.05}}
Vinn inn 0 {{vdd-0.25}}
Xdriver inp inn outp outn vtail vdd_drv 0 cml_driver
.control
foreach code {codes}
  alterparam rep_code=$code
  reset
  op
  echo "trim_step $code" $&v(xbias.rep_top) $&v(vbn)
end
.endc
.end
"""
    text = sim.run(deck, sim.work_folder("driver"), "trim")
    steps = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "trim_step":
            steps[int(fields[1])] = float(fields[2]) - float(fields[3])
    if sorted(steps) != list(range(BITS + 1)):
        raise sim.SimulationError("the trim sweep did not return every code")
    for code in range(BITS + 1):
        print(f"  code {code:2d}: replica {1e3 * steps[code]:+7.2f} mV from the diode's gate")
        if steps[code] > 0:
            if code == 0:
                raise sim.SimulationError("the replica is above the diode's gate at code 0, so the trim fails")
            return code
    raise sim.SimulationError("the replica never rises above the diode's gate, so the trim fails")


def stimulus():
    """The LO into the predriver, from cml_div2 clocked at 2.0 GHz through 100 Ohm."""
    return """Vdiv vdd_div 0 {vdd}
Vclkp clkp_src 0 pulse(0 {vdd} 0 20p 20p 230p 500p)
Vclkn clkn_src 0 pulse({vdd} 0 0 20p 20p 230p 500p)
Rclkp clkp_src clkp 100
Rclkn clkn_src clkn 100
Xdivider clkp clkn inp inn vbn vdd_div 0 cml_div2"""


def driver_run(corner, code, mode, nudge=None):
    """One transient at the given code and mode, measured over 8 LO cycles after the divider has started.

    nudge is a node and a steady current into it, which the noise runs use to find slow sensitivities. A nudged
    run stops after the five cycles from which its edges and mean voltages are read.
    """
    start, stop = START_S, NUDGE_STOP_S if nudge else STOP_S
    name = f"mode{mode}_{nudge[0].split('.')[-1]}" if nudge else f"mode{mode}"
    nudge = f"Inudge 0 {nudge[0]} dc {nudge[1]:.6e}" if nudge else ""
    cells = ["cml_driver", "driver_bias", "cml_div2"]
    deck = f"""* CML driver, mode {mode}
{sim.header(corner)}
{sim.netlist(cells)}
.option method=trap
.param main_code={code} rep_code={code}
{supplies_and_bias(mode=mode, xchg=0)}
{stimulus()}
Xdriver inp inn outp outn vtail vdd_drv 0 cml_driver
Cloadp outp 0 1p
Cloadn outn 0 1p
{nudge}
Btemp temp 0 V=temper
.tran {max_step(corner):.4g} {stop} 0 {max_step(corner):.4g}
.control
save all @n.xdriver.nout_tail[ids]
run
let vd = v(outp)-v(outn)
let vc = vd*cos(2*pi*{LO_HZ}*time)
let vs = vd*sin(2*pi*{LO_HZ}*time)
let vds = v(xdriver.out_common)-v(xdriver.out_source)
let supply = -v(vdd_drv)*i(vdrv)
meas tran cos_part integ vc from={start} to={stop}
meas tran sin_part integ vs from={start} to={stop}
meas tran tail_a avg @n.xdriver.nout_tail[ids] from={start} to={stop}
meas tran vds_v avg vds from={start} to={stop}
meas tran vds_min_v min vds from={start} to={stop}
meas tran power_w avg supply from={start} to={stop}
meas tran temp_c avg v(temp) from={start} to={stop}
meas tran period_s trig vd val=0 rise=4 targ vd val=0 rise=8
meas tran rise_s when vd=0 rise=8
meas tran fall_s when vd=0 fall=8
meas tran vtail_v avg v(vtail) from={start} to={stop}
let input = v(inn)-v(inp)
let pair = v(xdriver.pre_p)-v(xdriver.pre_n)
meas tran input_v avg input from={start} to={stop}
meas tran pair_v avg pair from={start} to={stop}
.endc
.end
"""
    text = sim.run(deck, sim.work_folder("driver"), name)
    names = ["cos_part", "sin_part", "tail_a", "vds_v", "vds_min_v", "power_w", "temp_c", "period_s", "rise_s",
             "fall_s", "vtail_v", "input_v", "pair_v"]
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
            "power": 1e3 * values["power_w"], "rise_s": values["rise_s"], "temp_c": values["temp_c"],
            "fall_s": values["fall_s"], "vtail": values["vtail_v"], "input": values["input_v"],
            "pair": values["pair_v"]}


def deck_parts(corner):
    """The pieces of a driver deck that the noise runs share with the transients."""
    return {"head": f"{sim.header(corner)}\n{sim.netlist(['cml_driver', 'driver_bias', 'cml_div2'])}",
            "bias": supplies_and_bias, "stimulus": stimulus(), "max_step": max_step(corner)}


def slow_slopes(corner, code, resistive):
    """Mean edge shift per volt of vtail, of input offset and of offset at the output pair, from nudged runs."""
    slopes = {}
    for quantity, (node, current) in NUDGES.items():
        print(f"Running the resistive transient again with {1e6 * current:.1f} uA into {node}.")
        nudged = driver_run(corner, code, 1, nudge=(node, current))
        slopes[quantity], shift, step = nudge_slope(resistive, nudged, quantity, 1 / LO_HZ)
        print(f"  {quantity} moved {1e3 * step:.2f} mV, the edges {1e15 * shift:.1f} fs on average")
    return slopes


def report_noise(noise):
    """Print both modes' phase noise with their largest sources, the jitter and the irb limit, all estimates."""
    for mode, label in ((1, "resistive"), (0, "fallback")):
        run = noise["modes"][mode]
        print(f"  {label}: additive phase noise {run['dbc'][0]:.1f} dBc/Hz at 1 kHz (estimate), largest sources:")
        total = run["edge_psd"][0]
        for name, psd in sorted(run["shares"].items(), key=lambda item: -item[1])[:6]:
            print(f"    {name:28s} {100 * psd / total:5.1f} %")
    noise["gain_db"] = pn_gain_db(noise["modes"][0]["dbc"][0], noise["modes"][1]["dbc"][0])
    noise["jitter_fs"] = 1e15 * sum(noise["period_variance"].values()) ** 0.5
    slopes = noise["slopes"]
    print(f"  Slow sensitivity of the edges' mean (nudged transients): {1e12 * slopes['vtail']:.1f} ps/V of vtail, "
          f"{1e12 * slopes['input']:.2f} ps/V of input offset, {1e12 * slopes['pair']:.2f} ps/V of offset at the "
          f"output pair; the tail kicks' sum, which cancels, gives {1e12 * noise['modes'][1]['vtail_kicks']:.1f} ps/V "
          f"of vtail.")
    print(f"  Phase-noise gain at 1 kHz, fallback less resistive: {noise['gain_db']:.2f} dB (estimate).")
    print("  Resistive period jitter by source (estimate):")
    for name, variance in sorted(noise["period_variance"].items(), key=lambda item: -item[1])[:6]:
        print(f"    {name:28s} {1e15 * variance ** 0.5:7.1f} fs")
    print(f"  Period jitter in resistive mode: {noise['jitter_fs']:.1f} fs rms (estimate).")
    relative = noise["relative"]
    print(f"  Relative noise at 1 kHz of the bench's sources: iref50 {relative['iref50']:.1f} dB/Hz, "
          f"irb {relative['irb']:.1f} dB/Hz; irb gives {100 * noise['irb_share']:.1f} % of the resistive phase noise.")
    if noise["irb_limit_db"] is None:
        print("  No irb noise keeps 6 dB of gain: the resistive mode misses it even with a silent irb.")
    else:
        print(f"  6 dB of gain holds while irb's relative noise at 1 kHz is at most {noise['irb_limit_db']:+.1f} dB "
              f"against iref50's.")


def main():
    corner = sim.corner_name()
    print(f"Driver bench at corner {corner}, LO from cml_div2 at 2.0 GHz.")
    print(f"Settling rule: figures are averaged over the 8 LO cycles from {START_S * 1e9:.0f} to {STOP_S * 1e9:.0f} ns, "
          f"after the divider has started, with {1 / (max_step(corner) * CLOCK_HZ):.0f} steps a clock cycle.")

    # find the trim code
    print("Sweeping the replica code with irb through the replica.")
    code = trim_code(corner)
    print(f"The replica first rises above the diode's gate at code {code}.")

    # run both bias modes
    results = {}
    for mode, label in ((1, "resistive"), (0, "mirror")):
        print(f"Running the driver transient in {label} mode.")
        results[mode] = driver_run(corner, code, mode)
        run = results[mode]
        print(f"  {label}: tail {run['tail']:.3f} mA, swing {run['swing']:.1f} mV, "
              f"tail margin {run['margin']:.1f} mV mean and {run['margin_min']:.1f} mV least")

    # estimate the additive noise
    resistive, mirror = results[1], results[0]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"Running the noise runs: {len(drivernoise.SITES)} kick sites at {drivernoise.PHASES} delays in resistive "
          f"mode, device noise at the same phases, vtail noise in both modes.")
    print(f"Settling rule for the noise runs: kicks start one LO cycle after {drivernoise.FIRST_SLOT_S * 1e9:.0f} ns, "
          f"each edge shift is read against the edge before its kick, and the frozen points and the nudged edges are "
          f"read after {START_S * 1e9:.0f} ns, when the divider has started.")
    slopes = slow_slopes(corner, code, resistive)
    noise = drivernoise.run(corner, code, resistive["rise_s"], resistive["temp_c"], deck_parts(corner), slopes)
    noise_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    report_noise(noise)

    # report the figures
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ngspice used {seconds:.0f} CPU seconds in all, {noise_seconds:.0f} of them in the noise runs.")
    print(f"swing_mvppd = {resistive['swing']:.1f}")
    print(f"swing_fallback_mvppd = {mirror['swing']:.1f}")
    print(f"tail_ma_resistive = {resistive['tail']:.4f}")
    print(f"tail_ma_mirror = {mirror['tail']:.4f}")
    print(f"trim_code = {code}")
    print(f"vds_margin_mv = {resistive['margin']:.1f}")
    print(f"power_driver_mw = {resistive['power']:.3f}")
    print(f"pn_resistive_dbc = {noise['modes'][1]['dbc'][0]:.1f}")
    print(f"pn_fallback_dbc = {noise['modes'][0]['dbc'][0]:.1f}")
    print(f"pn_gain_db = {noise['gain_db']:.2f}")
    print(f"period_jitter_fs = {noise['jitter_fs']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, OSError, ValueError) as error:
        print(f"Driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)

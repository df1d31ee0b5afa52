# CML driver bench

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import sim

BITS = 31
LO_HZ = 1.0e9
CLOCK_HZ = 2 * LO_HZ
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
START_S, STOP_S = 4e-9, 12e-9
STEPS_PER_CYCLE = 50
STEP_CAP_S = 5e-12
STEP_CAPS_S = {"ff": 3.5e-12}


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
    """Reference currents, code bits and controls. The codes are the params main_code and rep_code."""
    main = " ".join(f"main_t{k}" for k in range(BITS))
    replica = " ".join(f"rep_t{k}" for k in range(BITS))
    lines = ["Vdrv vdd_drv 0 {vdd}",
             "Iref50 vdd_drv iref50 50u", "Rref50 vdd_drv iref50 1meg",
             "Irb vdd_drv irb 25u", "Rrb vdd_drv irb 1meg",
             "Irr vdd_drv irr 25u", "Rrr vdd_drv irr 1meg"]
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


def driver_run(corner, code, mode):
    """One transient at the given code and mode, measured over 8 LO cycles after the divider has started."""
    start, stop = START_S, STOP_S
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
meas tran period_s trig vd val=0 rise=4 targ vd val=0 rise=12
.endc
.end
"""
    text = sim.run(deck, sim.work_folder("driver"), f"mode{mode}")
    names = ["cos_part", "sin_part", "tail_a", "vds_v", "vds_min_v", "power_w", "temp_c", "period_s"]
    values = sim.measures(text, names)
    period = values["period_s"] / 8
    if abs(period * LO_HZ - 1) > 0.01:
        raise sim.SimulationError(f"the LO period is {1e12 * period:.1f} ps, not 1000 ps")
    if not 0 < values["tail_a"] < 0.01:
        raise sim.SimulationError(f"the tail current of {values['tail_a']} A is not a measured value")
    return {"swing": swing_mvppd(values["cos_part"], values["sin_part"], stop - start),
            "tail": 1e3 * values["tail_a"],
            "margin": saturation_margin_mv(values["vds_v"], values["temp_c"]),
            "margin_min": saturation_margin_mv(values["vds_min_v"], values["temp_c"]),
            "power": 1e3 * values["power_w"]}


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

    # report the figures
    resistive, mirror = results[1], results[0]
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ngspice used {seconds:.0f} CPU seconds in all.")
    print(f"swing_mvppd = {resistive['swing']:.1f}")
    print(f"swing_fallback_mvppd = {mirror['swing']:.1f}")
    print(f"tail_ma_resistive = {resistive['tail']:.4f}")
    print(f"tail_ma_mirror = {mirror['tail']:.4f}")
    print(f"trim_code = {code}")
    print(f"vds_margin_mv = {resistive['margin']:.1f}")
    print(f"power_driver_mw = {resistive['power']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, OSError) as error:
        print(f"Driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)

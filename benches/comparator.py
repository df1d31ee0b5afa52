# Trim comparator offset bench

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import sim

BITS = 31
CODES = range(BITS + 1)
STEP_MV = 1.0
OFFSETS_MV = (5.0, -5.0)
PATTERN = (1, -1, -1, 1)
CYCLE = 4e-9
AZ_CYCLES = 4
SETTLE_CYCLES = 2
STROBE_HIGH = 2e-9
# ngspice stops at the fourth strobe at ff with 5 and 3.5 ps steps, so ff runs at 2 ps at once
STEPS_S = {"ff": (2e-12,)}
DEFAULT_STEPS_S = (5e-12, 2e-12)
SEARCH_ROUNDS = 3
KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_L.cdl"
FLOP = "DFFHQNx1_ASAP7_75t_L"
DEVICE = "@n.xbias.npre_p[delvtrand]"


def flop_netlist(folder):
    """The kit flop that takes comp, from the schematic netlist, with N before each device name and no w."""
    # Use the CDL, because the parasitic networks of the layout netlist slowed this transient over twentyfold.
    text = KIT_NETLIST.read_text(errors="replace")
    found = re.search(rf"(?ims)^\.subckt\s+{FLOP}\s.*?^\.ends", text)
    if not found:
        raise sim.SimulationError(f"the kit netlist has no {FLOP}")
    block = re.sub(r"(?m)^M(\S*)(.*?)\s[wW]=\S+", r"NM\1\2", found.group(0))
    path = Path(folder) / "flop.sp"
    path.write_text(block + "\n")
    return path


def bias_block(current, code="code"):
    """Supplies, references and the bias block at the given code, with irb through the replica as in a trim."""
    main = " ".join(f"main_t{k}" for k in range(BITS))
    replica = " ".join(f"rep_t{k}" for k in range(BITS))
    lines = ["Vdd vdd 0 {vdd}",
             "Iref50 vdd iref50 50u", "Rref50 vdd iref50 1meg",
             f"Irb vdd irb {current}", "Rrb vdd irb 1meg",
             "Irr vdd irr 25u", "Rrr vdd irr 1meg"]
    lines += [f"Vmain{k} main_t{k} 0 {{vdd*({code}<={k})}}" for k in range(BITS)]
    lines += [f"Vrep{k} rep_t{k} 0 {{vdd*({code}<={k})}}" for k in range(BITS)]
    lines += ["Vmode mode 0 {vdd}", "Vxchg xchg 0 {vdd}"]
    lines.append(f"Xbias iref50 irb irr {main} {replica} mode strobe az xchg comp vtail vbn vdd 0 driver_bias")
    return "\n".join(lines)


def operating_points(corner, name, parameter, values, irb_ua=25, code=16):
    """The replica's top and the diode's gate at each value of the deck parameter irb_ua or code, by .op."""
    deck = f"""* replica operating points
{sim.header(corner)}
{sim.netlist(["driver_bias"])}
.param irb_ua={irb_ua} code={code}
{bias_block("{irb_ua*1u}")}
Vaz az 0 {{vdd}}
Vstrobe strobe 0 0
.control
foreach value {" ".join(f"{value:.6f}" for value in values)}
  alterparam {parameter}=$value
  reset
  op
  echo "replica_point $value" $&v(xbias.rep_top) $&v(vbn)
end
.endc
.end
"""
    text = sim.run(deck, sim.work_folder("comparator"), name)
    rows = [line.split() for line in text.splitlines() if line.startswith("replica_point")]
    if len(rows) != len(values):
        raise sim.SimulationError(f"the {name} sweep lost an operating point")
    return [(float(row[2]), float(row[3])) for row in rows]


def trim_code(corner):
    """The replica code whose voltage lies nearest the diode's gate at 25 uA, where the trim would stop."""
    points = operating_points(corner, "codes", "code", list(CODES))
    distances = [abs(replica - gate) for replica, gate in points]
    code = int(np.argmin(distances))
    print(f"Replica code {code}: {1e3 * distances[code]:.2f} mV from the diode's gate at 25 uA")
    return code


def replica_currents(corner, code):
    """The irb that puts the replica STEP_MV above and below the diode's gate, by a secant over two .op runs."""
    def operate(currents, name):
        return operating_points(corner, name, "irb_ua", [1e6 * current for current in currents], code=code)

    # fit the replica voltage against irb, refitting through the checked points while it misses
    points = [25e-6, 26e-6]
    for attempt in range(SEARCH_ROUNDS):
        (low, gate), (high, _) = operate(points, f"search{attempt}")
        slope = (high - low) / (points[1] - points[0])
        targets = {sign: points[0] + (gate + sign * STEP_MV * 1e-3 - low) / slope for sign in (1, -1)}

        # check the two currents
        checked = operate([targets[1], targets[-1]], f"check{attempt}")
        errors = [replica - gate - sign * STEP_MV * 1e-3 for sign, (replica, gate) in zip((1, -1), checked)]
        for sign, (replica, gate) in zip((1, -1), checked):
            print(f"  replica {1e3 * (replica - gate):+.3f} mV from the diode's gate at irb "
                  f"{1e6 * targets[sign]:.4f} uA")
        if max(abs(error) for error in errors) <= 50e-6:
            return targets
        points = [targets[-1], targets[1]]
    raise sim.SimulationError(f"the replica current search missed its target by more than 50 uV "
                              f"after {SEARCH_ROUNDS} fits")


def decisions(corner, currents, offset_mv, name, step, code):
    """One transient with a planted offset, a decision for each step of PATTERN. Returns the comp levels."""
    period = (AZ_CYCLES + SETTLE_CYCLES + 1) * CYCLE
    irb_points, az_points, strobe_points, samples = ["0", f"{currents[PATTERN[0]]}"], [], [], []
    edge = 20e-12
    az_points += ["0 {vdd}"]
    strobe_points += ["0 0"]
    for index, sign in enumerate(PATTERN):
        begin = index * period
        az_fall = begin + AZ_CYCLES * CYCLE
        strobe_rise = az_fall + SETTLE_CYCLES * CYCLE
        strobe_fall = strobe_rise + STROBE_HIGH
        if index:
            irb_points += [f"{begin}", f"{currents[PATTERN[index - 1]]}",
                           f"{begin + 100e-12}", f"{currents[sign]}"]
            az_points += [f"{begin} 0", f"{begin + edge} {{vdd}}"]
        az_points += [f"{az_fall} {{vdd}}", f"{az_fall + edge} 0"]
        strobe_points += [f"{strobe_rise} 0", f"{strobe_rise + edge} {{vdd}}",
                          f"{strobe_fall} {{vdd}}", f"{strobe_fall + edge} 0"]
        samples.append((strobe_rise + 1e-9, begin + period - 0.2e-9))
    stop = len(PATTERN) * period
    irb_wave = " ".join(irb_points)
    measures = []
    for index, (early, late) in enumerate(samples):
        measures.append(f"meas tran early{index} find v(comp) at={early}")
        measures.append(f"meas tran late{index} find v(comp) at={late}")
    measures.append("meas tran supply find v(vdd) at=1e-9")
    deck = f"""* comparator with a planted offset of {offset_mv} mV
{sim.header(corner)}
{sim.netlist(["driver_bias"])}
.include "{flop_netlist(sim.work_folder("comparator"))}"
.option method=trap
{bias_block(f"pwl({irb_wave})", code)}
Vaz az_source 0 pwl({" ".join(az_points)})
Vstrobe strobe_source 0 pwl({" ".join(strobe_points)})
Raz az_source az 100
Rstrobe strobe_source strobe 100
Vclock clock 0 0
Xflop clock comp flop_qn vdd 0 {FLOP}
.tran {step} {stop} 0 {step}
.control
alter {DEVICE} = {offset_mv * 1e-3}
run
print {DEVICE}
{chr(10).join(measures)}
.endc
.end
"""
    text = sim.run(deck, sim.work_folder("comparator"), name)
    planted = [line for line in text.splitlines() if "delvtrand" in line.lower() and "=" in line]
    if not planted or abs(float(planted[-1].split("=")[1]) - offset_mv * 1e-3) > 1e-9:
        raise sim.SimulationError(f"the planted offset is not on {DEVICE}")
    names = [f"{kind}{index}" for index in range(len(PATTERN)) for kind in ("early", "late")]
    values = sim.measures(text, names + ["supply"])
    return [(values[f"early{index}"], values[f"late{index}"]) for index in range(len(PATTERN))], values["supply"]


def decide_with_retry(corner, currents, offset_mv, code):
    """The decisions at a 5 ps step, or at 2 ps where ngspice stops the run with "Timestep too small"."""
    steps = STEPS_S.get(corner, DEFAULT_STEPS_S)
    for step in steps:
        name = f"offset{offset_mv:+.0f}_{step * 1e12:.1f}ps"
        try:
            return decisions(corner, currents, offset_mv, name, step, code)
        except sim.SimulationError:
            log = sim.work_folder("comparator") / f"{name}.log"
            if step == steps[-1] or "Timestep too small" not in log.read_text(errors="replace"):
                raise
            print(f"  ngspice stopped at a {step * 1e12:.1f} ps step; running again at {steps[-1] * 1e12:.0f} ps")


def main():
    corner = sim.corner_name()
    print(f"Comparator bench at corner {corner}, offset planted on {DEVICE}.")
    print(f"Settling rule: az is high for {AZ_CYCLES} cycles of {CYCLE * 1e9:.0f} ns, strobe rises {SETTLE_CYCLES} "
          "cycles after az falls, and comp is read 1 ns after strobe rises and again 0.2 ns before the next "
          "auto-zero.")

    # take the code where the trim would stop, then set the replica just above and below the diode's gate
    code = trim_code(corner)
    print(f"Searching the irb that sets the replica 1 mV from the diode's gate at code {code}.")
    currents = replica_currents(corner, code)

    # run the decisions with each planted offset
    errors = cases = 0
    for offset in OFFSETS_MV:
        print(f"Running auto-zero and strobe with {offset:+.1f} mV planted on the input pair.")
        levels, supply = decide_with_retry(corner, currents, offset, code)
        for sign, (early, late) in zip(PATTERN, levels):
            expected = sign > 0
            right = all((level > supply / 2) == expected for level in (early, late))
            cases += 1
            errors += not right
            verdict = "right" if right else "wrong"
            print(f"  replica {sign * STEP_MV:+.0f} mV: comp {early:.3f} V after strobe, "
                  f"{late:.3f} V before the next, {verdict}")

    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"{cases} decisions run, ngspice used {seconds:.0f} CPU seconds.")
    print(f"wrong_decisions = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, OSError, ValueError) as error:
        print(f"Comparator bench failed: {error}", file=sys.stderr)
        sys.exit(1)

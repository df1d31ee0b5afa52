"""Closed-loop and model bench"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import chainlib  # noqa: E402
import cosim  # noqa: E402
import cplib  # noqa: E402
import driver  # noqa: E402
import jitterlib  # noqa: E402
import loopdeck  # noqa: E402
import ringlib  # noqa: E402
from model import loop, measure, sim  # noqa: E402

F_TARGET = 2.0e9
N = 8
BANDS = 32
PERIOD = loopdeck.PERIOD
PHASE_START = 300e-12
T_HOLD = 32e-9
RELEASE_LEAD = 1.5e-9
REF_HELD = 1e-9
WINDOW = 32
RULE_TOLERANCE = 1e-12
# The rule must go on holding for this many cycles
RULE_PERSIST = 32
RULE_SPARE = 64
MODEL_CYCLES = 1000
# Maximum time step of the loop runs by process. Above these the kit's gate-tunnelling term in the ring's NMOS
# devices stops the run with "Timestep too small"; at ff the start-up stopped at 24 ns with 5 ps and at 39 ns with 4 ps.
MAX_STEP = {"tt": 5e-12, "ss": 5e-12, "ff": 3e-12}
# Every corner's whole run takes over 30 CPU-minutes (44 at tt, 56 at ss, 55 at ff), so CI runs the two-run form
# everywhere and the whole run is a hand run (--whole, make loop-whole).
WHOLE_RUN_PROCESSES = ()
# The settling run steps the supply at these processes only, which holds CI under its CPU budget; --supply-step runs
# the step at any process by hand
STEP_PROCESSES = ("tt",)
# The settling run's maximum steps, tried in turn while a run stops with "Timestep too small": with the kit's gate
# tunnelling term its phase detector stopped runs at 20, 10 and 7 ps at random points.
SETTLING_STEPS = (5e-12, 3e-12, 2e-12)
# The settling run's first step by process. At ff, where fb's edge is sharpest, it stopped at 5 ps within 100 s of
# CPU every time, and with the lock point of band 17 at 3 ps after 212 ns, while 2.5 ps ran through.
SETTLING_FIRST = {"ff": 2.5e-12}
# The settling run's logic starts disabled and is enabled with resume after its register writes, about ten cycles
# after its reset, so the ring waits until just before
RING_START = 36e-9
FIRST_FB = 44e-9
# The transistor runs: cycles in the resistive mode and then on the mirror, and the phase step beyond the settled
# offset
LOCK_CYCLES = 10
FALLBACK_CYCLES = 8
LOCK_STEP = 30e-12
WINDOW_V = (0.34, 0.53)
# The transistor runs with the logic. Its reset is released before the first reference edge at REF_HELD, and the
# shell writes CONTROL (loop disabled, resume set), BAND, TRIM and the lock windows on E3 to E7, which end by 27 ns.
# The reference keeps one phase through E9 in both runs, so that the band and the driver move at the same times.
# Each run then places its own phase at PLAN_TIME, from fb's last period: the next edge falls a period before the
# first counted one, which follows fb's first edge after LOGIC_PRE_ROLL by the planned offset. The enable is
# written on E9 and the first counted edge is E11 whatever the phase.
# The logic holds every code bit set until its reset is synchronised and then code 16 until the trim write, so the
# tail gate leaves its start at the trim code by up to 46 % and slews back. At tt with the trim at code 13 the tail
# current came back within 1 % at 44.5 ns, so the pre-roll runs a period beyond what the release write needs.
# Both runs repeat the pre-roll. ngspice's snsave refuses XSPICE devices and Icarus keeps no checkpoint, so neither
# run can start from the state that the other reached.
LOGIC_RESET = 0.5e-9
PLAN_TIME = 35.3e-9
LOGIC_PRE_ROLL = 39.7e-9
# Allow the placed edge this far from the plan that the record gives, because the deck passes its time with six
# digits
PLACE_TOLERANCE = 0.5e-12
LOCK_WINDOW = (4, 2)
TAIL_GATE = "xcore.xbias.main_top"
TAIL_CURRENT = "@r.xcore.xdriver.rout_source[i]"
TAIL_TOLERANCE = 0.01
# driver_bias's loop nodes that the transistor decks start at their operating point. A loop settles in some hundreds
# of ns from a 0 V supply, against tens of ns of run, and the drain node's 100 pF keeps its start through the ramp.
BIAS_LOOPS = ("main", "rep")
BIAS_NODES = ("top", "gate", "drain", "sense", "sense_mid", "out_source", "bias_source")
# The ring feed's nodes that the transistor decks start at the feed's operating point with vring settled, and vbn
# with them. Its gate filter (200 ns) and vring's 500 pF (about 100 ns) would otherwise take a microsecond to settle.
# vbn, left to rise from the supply ramp, sat near 0.30 V for the first 15 ns at tt and lifted the gate by 1.6 mV,
# which drew vring 2.9 mV low and the ring 31 MHz slow for hundreds of ns; an .ic on vbn alone did not keep it up,
# so vbn is held at its operating point until VBN_RELEASE, while driver_bias's input plates charge.
FEED_NODES = ("mirror", "source_gate", "copy_source")
VBN_RELEASE = 25e-9
# The supply step: vdd and vdda together by STEP_SIZE in loopdeck.STEP_EDGE, down from a supply at STEP_PIVOT or
# more and up from a lower one, so that the supply stays within STEP_RANGE; STEP_CYCLES reference cycles follow it.
STEP_SIZE = 0.035
STEP_PIVOT = 0.70
STEP_RANGE = (0.665, 0.735)
STEP_CYCLES = 100
# A window may end this far past the record's last point, which ngspice prints to limited precision
RECORD_END_SLACK = 1e-12
STEP_TOLERANCE = 5e-12
TAIL_RULE = (f"the tail bias holds when the means of the tail gate and of the tail current over each reference cycle "
             f"of the power window lie within {TAIL_TOLERANCE * 100:.0f} % of their operating points at the trim code")
SETTLING_RULE = (f"settled once the means of fb - ref over two successive {WINDOW}-cycle windows agree within "
                 f"{RULE_TOLERANCE * 1e12:.0f} ps with no slip, and go on agreeing so at each of the next "
                 f"{RULE_PERSIST - 1} cycles, so that a ringing response passing through equal means does not count; "
                 f"figures are read over the {WINDOW} cycles from the first of those")
STEP_RULE = (f"the supply steps {STEP_SIZE * 1e3:.0f} mV in {loopdeck.STEP_EDGE * 1e9:.0f} ns once the settling window "
             f"has been read, and the {STEP_CYCLES} reference cycles after it are measured against the window's mean "
             f"fb - ref; recovery ends at the first cycle from which fb - ref stays within "
             f"{STEP_TOLERANCE * 1e12:.0f} ps of that mean")


class Clock:
    """CPU seconds of the simulator runs that this process started."""

    def __init__(self):
        self.start = self.now()

    @staticmethod
    def now():
        return sim.children_cpu()

    def lap(self):
        now = self.now()
        spent, self.start = now - self.start, now
        return spent


def max_step():
    """The loop runs' maximum step for this process, or the finest of them for a process without an entry."""
    return MAX_STEP.get(sim.conditions()["process"], min(MAX_STEP.values()))


def settling_first():
    """The settling run's first maximum step for this process."""
    return SETTLING_FIRST.get(sim.conditions()["process"], SETTLING_STEPS[0])


# Block parameters

def kvco(band, vctrl, folder, guess=None):
    """The ring's settled point on its feed at vctrl, with its held and settled gains and vring's time constant.

    Returns ringlib.settled()'s result. The held gain is the one that the loop sees at its crossover.
    """
    point = ringlib.settled(band, vctrl, folder, guess=guess)
    values = [point[key] for key in ("frequency", "kvco_held", "kvco_settled", "tau", "vring", "s_supply", "g_ring",
                                     "g_feed", "capacitance")]
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise sim.SimulationError(f"band {band} at {vctrl:.4f} V gave no settled point: {values}")
    if not 0 < point["kvco_settled"] <= point["kvco_held"] or not point["tau"] > 0:
        raise sim.SimulationError(f"band {band} at {vctrl:.4f} V has a held gain of {point['kvco_held']:.4g} Hz/V, "
                                  f"a settled gain of {point['kvco_settled']:.4g} Hz/V and tau {point['tau']:.3g} s")
    return point


def filter_values(folder):
    """R, C1 and C2 of the loop filter from its admittance at a low and a very high frequency."""
    deck = "\n".join([
        "* Loop filter admittance",
        sim.header(sim.corner_name()),
        sim.netlist(["loop_filter"]),
        "Vsupply vdd 0 {vdd}",
        "Iprobe 0 vctrl dc 0 ac 1",
        "xfilter vctrl vdd 0 loop_filter",
        ".control",
        "ac lin 1 1k 1k",
        "let zlow = v(vctrl)",
        "print real(zlow) imag(zlow)",
        "ac lin 1 1t 1t",
        "let zhigh = v(vctrl)",
        "print real(zhigh) imag(zhigh)",
        ".endc",
        ".end",
    ])
    text = sim.run(deck, folder, "filter")
    parts = [line.split("=")[1] for line in text.splitlines()
             if line.strip().startswith(("real(z", "imag(z")) and "=" in line]
    if len(parts) != 4:
        raise sim.SimulationError(f"the filter deck printed {len(parts)} of 4 values; see {folder}/filter.log")
    values = [float(part) for part in parts]
    low = complex(values[0], values[1])
    high = complex(values[2], values[3])
    c_total = (1 / low).imag / (2 * np.pi * 1e3)
    admittance = 1 / high
    r = 1 / admittance.real
    c2 = admittance.imag / (2 * np.pi * 1e12)
    return r, c_total - c2, c2


def bias_point(code, vdd, folder):
    """driver_bias's operating point in resistive mode at a trim code, with the driver's tails on vtail.

    Returns the voltages of BIAS_NODES in both loops (V, by node name in driver_bias), main_top, vtail and the output
    tail's current (A) with the driver's inputs steered to one side.
    """
    bits = loopdeck.select(code)
    codes = " ".join("vdd" if bit else "vss" for bit in bits)
    nodes = [f"{loop}_{node}" for loop in BIAS_LOOPS for node in BIAS_NODES]
    current = "@r.xdriver.rout_source[i]"
    deck = "\n".join([
        f"* Resistive bias at code {code}",
        sim.header(sim.corner_name()),
        sim.netlist(["cml_driver", "driver_bias"]),
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        loopdeck.reference_currents(),
        f"xbias iref50 irb irr {codes} {codes} vdd vss vdd vss comp vtail vbn vdd vss driver_bias",
        "Vinp inp 0 {vdd-0.05}",
        "Vinn inn 0 {vdd-0.25}",
        "xdriver inp inn outp outn vtail vdd vss cml_driver",
        ".control",
        "op",
        *[f"print v(xbias.{node})" for node in nodes],
        f"print v(vtail) {current}",
        ".endc",
        ".end",
    ])
    text = sim.run(deck, folder, "bias_point")
    found = {name: float(value) for name, value in re.findall(rf"(?m)^\s*(\S+)\s*=\s*({sim.NUMBER})\s*$", text)}
    missing = [name for name in [f"v(xbias.{node})" for node in nodes] + ["v(vtail)", current] if name not in found]
    if missing:
        raise sim.SimulationError(f"the bias deck printed no {', '.join(missing)}; see {folder}/bias_point.log")
    voltages = {node: found[f"v(xbias.{node})"] for node in nodes}
    outside = [node for node, value in voltages.items() if not 0 <= value <= vdd]
    if outside:
        raise sim.SimulationError(f"{', '.join(outside)} of driver_bias lie outside the supply")
    if not 0 < found[current] < 1:
        raise sim.SimulationError(f"the driver's tail draws {found[current]} A at the operating point")
    return {"nodes": voltages, "main_top": voltages["main_top"], "vtail": found["v(vtail)"],
            "tail_current": found[current]}


def bias_start(found):
    """The transistor decks' start voltages of driver_bias's loops and of the tails' gate, by node in the core."""
    start = {f"xcore.xbias.{node}": value for node, value in found["bias_nodes"].items()}
    start["xcore.vtail"] = found["vtail"]
    return start


def feed_point(vring, folder, vbn=None):
    """The ring feed's operating point with vring held at a voltage: FEED_NODES and vbn (V, by node from the feed's
    instance) and its current (A). vbn comes from the reference diode, or is held at the given voltage."""
    if not 0 < vring < sim.conditions()["vdd"]:
        raise ValueError(f"a settled vring of {vring} V lies outside the supply")
    bias = ([loopdeck.reference_currents(["iref50"]), *loopdeck.bias_diode()] if vbn is None else
            [f"Vvbn vbn 0 {vbn:.6f}"])
    deck = "\n".join([
        f"* Ring feed at vring {vring:.4f} V",
        sim.header(sim.corner_name()),
        sim.netlist(["ring_feed"]),
        "Vsupply vdd 0 {vdd}",
        "Vanalog vdda 0 {vdd}",
        "Vground vss 0 0",
        *bias,
        "xfeed vbn vring vdda vss ring_feed",
        f"Vring vring 0 {vring:.6f}",
        ".control",
        "op",
        *[f"print v(xfeed.{node})" for node in FEED_NODES],
        "print v(vbn) i(vring)",
        ".endc",
        ".end",
    ])
    text = sim.run(deck, folder, "feed_point")
    found = {name: float(value) for name, value in re.findall(rf"(?m)^\s*(\S+)\s*=\s*({sim.NUMBER})\s*$", text)}
    names = [f"v(xfeed.{node})" for node in FEED_NODES] + ["v(vbn)", "i(vring)"]
    missing = [name for name in names if name not in found]
    if missing:
        raise sim.SimulationError(f"the feed deck printed no {', '.join(missing)}; see {folder}/feed_point.log")
    nodes = {f"xfeed.{node}": found[f"v(xfeed.{node})"] for node in FEED_NODES}
    nodes["vbn"] = found["v(vbn)"]
    if not all(0 <= value <= sim.conditions()["vdd"] for value in nodes.values()) or not found["i(vring)"] > 0:
        raise sim.SimulationError(f"the feed's operating point is off: {nodes}, {found['i(vring)']} A into vring")
    return nodes, found["i(vring)"]


def feed_start(found, folder):
    """vring at found["vring"] and the feed's nodes at their operating point there, by node in the core.

    vbn stands at the DC voltage that gives the feed's mirror the mean it has under the dividers' kick on vbn, as the
    ring's settled point found it; the diode's own DC vbn gave the feed 1.4 % more current at ff, and the ring ran
    0.5 % fast from the start.
    """
    if "feed_vbn" not in found:
        raise ValueError("the block parameters give no feed_vbn, the vbn of the ring's settled point")
    nodes, current = feed_point(found["vring"], folder, vbn=found["feed_vbn"])
    start = {"xcore.vring": found["vring"]}
    start.update({f"xcore.{node}": value for node, value in nodes.items()})
    print(f"Feed start: vring {found['vring']:.4f} V (the ring's settled supply at the lock point), vbn "
          f"{found['feed_vbn']:.4f} V (the DC vbn that gives the feed's mirror its mean under the dividers' kick at "
          f"the settled point), and from the feed's operating point there " + ", ".join(
              f"{node} {value:.4f} V" for node, value in nodes.items())
          + f"; the feed gives {current * 1e3:.3f} mA there, against {found['ring_current'] * 1e3:.3f} mA at the "
          "settled point", flush=True)
    return start


def transistor_start(found):
    """Every start voltage of a transistor deck (driver_bias's loops, the tails' gate, vring, the feed and vbn), and
    vbn's hold, as loopdeck.deck's start_nodes and held."""
    if "feed_start" not in found:
        raise ValueError("the transistor decks need the feed's start voltages")
    return {"start_nodes": {**bias_start(found), **found["feed_start"]},
            "held": ({"xcore.vbn": found["feed_start"]["xcore.vbn"]}, VBN_RELEASE)}


def band_search(vpreset, folder):
    """The band nearest F_TARGET at the preset by bisection, as {band: Hz} of the bands it ran.

    A higher band code runs slower. The bisection keeps the fastest band known to run under the target and the
    slowest known to run at or over it; a band off either end stands for a frequency beyond the range.
    """
    measured = {}
    fast, slow = -1, BANDS
    while slow - fast > 1:
        band = (fast + slow) // 2
        measured[band] = ringlib.ring_frequency(band, vpreset, folder)
        print(f"  band {band:2d}: {measured[band] / 1e9:.4f} GHz", flush=True)
        if measured[band] >= F_TARGET:
            fast = band
        else:
            slow = band
    candidates = [band for band in (fast, slow) if band in measured]
    return min(candidates, key=lambda band: abs(measured[band] - F_TARGET)), measured


# The supply ripple of the supply response, on vdd and vdda together
RIPPLE_TONES = (10e6, 50e6)
RIPPLE_AMPLITUDE = 1e-3


def ring_point(point):
    """The keys of a settled ring point that the behavioural ring's fit reads."""
    return {key: point[key] for key in ("vctrl", "frequency", "control_current", "vring")}


def supply_point(band, vctrl, lock_point, folder):
    """A settled point at vctrl for a supply response, with tau from the lock point's vring capacitance."""
    point = ringlib.balance(band, vctrl, folder, guess=lock_point["vring"])
    return dict(point, tau=lock_point["capacitance"] / (point["g_ring"] + point["g_feed"]))


def block_parameters(folder, vdd, vpreset, clock, whole_table=True, supply=True):
    """Every parameter of the loop model, from short block runs at this corner.

    The ring's frequencies are its settled ones on its feed. Without whole_table the band comes from a bisection and
    the supply response from the lock point alone, which the loop bench takes; the model bench needs every band for
    its band search from reset, and the supply response at both ends of the pump's window as well. Without supply
    the ring's supply response and DC pushing are not run, for a settling run that holds vdd and vdda, where the
    behavioural ring's supply terms stay zero.
    """
    found = {"vdd": vdd, "vpreset": vpreset}
    rings = folder / "ring"

    # Tabulate every band's settled frequency at the preset, or search for the nearest
    if whole_table:
        print(f"Band table at the {vpreset:.3f} V preset, settled on the feed: {ringlib.BALANCE_RULE}", flush=True)
        table, vrings, slopes, guess = [], [], None, None
        for band in range(BANDS):
            point = ringlib.balance(band, vpreset, rings, guess=guess, slopes=slopes)
            table.append(point["frequency"])
            vrings.append(point["vring"])
            guess = point["vring"]
            if not point["carried"]:
                slopes = (point["g_ring"], point["s_supply"] / point["frequency"])
            print(f"  band {band:2d}: {point['frequency'] / 1e9:.4f} GHz, vring {point['vring']:.4f} V ("
                  + ("slopes of the band before" if point["carried"] else f"{point['runs']} held runs") + ")",
                  flush=True)
        band = measure.nearest_band(table, F_TARGET)
        found.update(band_table=table, band=band, f_band=table[band])
    else:
        print(f"Band search at the {vpreset:.3f} V preset, settled on the feed: {ringlib.BALANCE_RULE}", flush=True)
        band, measured = band_search(vpreset, rings)
        table = measured
        found.update(band_searched={str(key): value for key, value in measured.items()}, band=band,
                     f_band=measured[band])
    print(f"Band {band} is nearest {F_TARGET / 1e9:.3f} GHz: {table[band] / 1e9:.4f} GHz "
          f"({clock.lap():.0f} s of CPU)", flush=True)

    # Count every band through the transistor chain, as the band search sees it
    if whole_table:
        print(f"Band sweep of the ring on ring_feed from band 0's vring {vrings[0]:.4f} V, the chain loaded as in the "
              f"core: {chainlib.SWEEP_RULE}", flush=True)
        sweep, _ = chainlib.band_sweep(table, vpreset, vdd, vrings[0], folder / "sweep")
        found.update(chainlib.report_sweep(sweep), band_divisions=[result["division"] for result in sweep])
        (folder / "sweep.json").write_text(json.dumps(sweep, indent=1) + "\n")
        print(f"The band sweep took {clock.lap():.0f} s of CPU", flush=True)

    # Take the gains at the preset, then at the lock point that the settled gain predicts
    preset = kvco(band, vpreset, rings)
    vlock = vpreset + (F_TARGET - table[band]) / preset["kvco_settled"]
    lock_point = preset
    if abs(vlock - vpreset) > ringlib.KVCO_STEP / 2:
        lock_point = kvco(band, vlock, rings, guess=preset["vring"])
    points = [ring_point(preset)] + ([ring_point(lock_point)] if lock_point is not preset else [])
    capacitance = ringlib.control_capacitance(band, vlock, rings, vring=lock_point["vring"])
    found.update(kvco=lock_point["kvco_held"], kvco_settled=lock_point["kvco_settled"], tau_supply=lock_point["tau"],
                 vring=lock_point["vring"], s_supply=lock_point["s_supply"], g_ring=lock_point["g_ring"],
                 g_feed=lock_point["g_feed"], ring_current=lock_point["current"],
                 vring_capacitance=lock_point["capacitance"], feed_vbn=lock_point["vbn"], kvco_preset=preset["kvco_held"],
                 kvco_settled_preset=preset["kvco_settled"], vlock=vlock, ring_cin=capacitance)
    for name, point in (("preset", preset), ("lock point", lock_point)):
        print(f"At the {name} {point['vctrl']:.4f} V: {point['frequency'] / 1e9:.4f} GHz settled, vring "
              f"{point['vring']:.4f} V at {point['current'] * 1e3:.3f} mA; Kvco {point['kvco_held'] / 1e9:.3f} GHz/V "
              f"with vring held, {point['kvco_settled'] / 1e9:.3f} GHz/V settled; vring moves the ring "
              f"{point['s_supply'] / 1e9:.2f} GHz/V and sees {point['capacitance'] * 1e12:.0f} pF against "
              f"{point['g_ring'] * 1e3:.2f} mS of ring and {point['g_feed'] * 1e3:.3f} mS of feed, tau "
              f"{point['tau'] * 1e9:.1f} ns", flush=True)
    print("The ring draws " + ", ".join(f"{point['control_current'] * 1e9:.1f} nA at {point['vctrl']:.3f} V"
                                        for point in points)
          + f" from vctrl, whose pin has {capacitance * 1e15:.1f} fF at the ring's balanced operating point "
          f"({clock.lap():.0f} s of CPU)", flush=True)
    if not WINDOW_V[0] <= vlock <= WINDOW_V[1]:
        print(f"Note: the lock point {vlock:.4f} V lies outside the pump's {WINDOW_V[0]} to {WINDOW_V[1]} V window",
              flush=True)

    # Measure the ring's response to supply ripple, at the window's ends only in the model bench
    if supply:
        wanted = [WINDOW_V[0], vlock, WINDOW_V[1]] if whole_table else [vlock]
        print(f"Supply response to {RIPPLE_AMPLITUDE * 1e3:.0f} mV peak on vdd and vdda at "
              + " and ".join(f"{tone / 1e6:.0f} MHz" for tone in RIPPLE_TONES) + f": {ringlib.FED_RULE}; the "
              f"deviation is fitted over {ringlib.RIPPLE_CYCLES} cycles of the slowest tone, and no less than "
              f"{ringlib.RIPPLE_SPAN * 1e9:.0f} ns, after {ringlib.RIPPLE_SETTLE * 1e9:.0f} ns", flush=True)
        responses = []
        for vctrl in wanted:
            at_lock = vctrl == vlock
            point = lock_point if at_lock else supply_point(band, vctrl, lock_point, rings)
            # One run carries both tones at every point. At the lock point a shared run read within 0.3 % of
            # separate runs at 10 MHz and within 4 % at ss and 11 % at tt at 50 MHz, where the bench's separate run
            # and one from a settled point found by hand differed by 10 % (work tree of 2026-12-23); the 50 MHz
            # figure stands over 25 dB inside its row
            response = ringlib.supply_response(band, vctrl, folder / "supply", frequencies=RIPPLE_TONES,
                                               amplitude=RIPPLE_AMPLITUDE, point=point, shared=True)
            tones = response["tones"]
            missing = [tone for tone in RIPPLE_TONES if tone not in tones or not tones[tone]["deviation"] > 0]
            if missing:
                raise sim.SimulationError(f"the supply response at {vctrl:.4f} V gave no deviation at {missing} Hz")
            if not at_lock:
                points.append(ring_point(point))
            responses.append({"vctrl": vctrl, "at_lock": at_lock, "vring": point["vring"],
                              "tones": {tone: tones[tone] for tone in RIPPLE_TONES}})
            print(f"  vctrl {vctrl:.4f} V{' (lock point)' if at_lock else ''}, vring {point['vring']:.4f} V: "
                  + ", ".join(f"{tones[tone]['deviation'] / 1e3:.1f} kHz peak at {tone / 1e6:.0f} MHz "
                              f"({tones[tone]['gain'] / 1e9:.3f} GHz/V, {tones[tone]['phase']:+.0f} deg)"
                              for tone in RIPPLE_TONES)
                  + f", {response['steps_per_cycle']:.0f} steps a cycle ({response['cpu']:.0f} s of CPU)", flush=True)
    else:
        found["supply_held"] = True
        print("No supply response: the settling run holds vdd and vdda, where the behavioural ring's supply "
              "terms stay zero", flush=True)

    # Keep at least two settled points on the static curve for the behavioural ring
    if len({round(point["vctrl"], 4) for point in points}) < 2:
        points.append(ring_point(ringlib.balance(band, vlock + 2 * ringlib.KVCO_STEP, rings,
                                                 guess=lock_point["vring"])))
    found["ring_points"] = points
    if supply:
        lock_response = next(response for response in responses if response["at_lock"])
        found.update(supply_response=lock_response["tones"], supply_amplitude=RIPPLE_AMPLITUDE, supply_points=responses)

    # Take the DC pushing for the behavioural ring, which only the loop bench runs
    if supply and not whole_table:
        found["dc_pushing"] = ringlib.dc_pushing(band, vlock, folder / "supply", guess=lock_point["vring"])
        print(f"DC pushing at the lock point {found['dc_pushing'] / 1e9:.4f} GHz/V over vdd from "
              f"{ringlib.SUPPLY_RANGE[0]} to {ringlib.SUPPLY_RANGE[1]} V, settled on the feed", flush=True)
    print(f"The supply response took {clock.lap():.0f} s of CPU", flush=True)

    # Measure the pump, the PFD reset and the divider chain
    i_up, i_down = cplib.pump_currents(vlock, folder / "pump")
    pulses = cplib.pfd_pulses(folder / "pfd", vlock)
    delay, stages, rise = chainlib.divider_delay(band, vlock, vdd, lock_point["vring"], folder / "chain")
    found.update(i_up=i_up, i_down=i_down, t_reset=pulses["reset_pulse"], divider_delay=delay, fb_rise=rise,
                 chain_data=str((folder / "chain" / "chain.dat").resolve()))
    print(f"Pump up {i_up * 1e6:.2f} uA, down {i_down * 1e6:.2f} uA; PFD reset pulse "
          f"{pulses['reset_pulse'] * 1e12:.1f} ps; ring to fb {delay * 1e12:.1f} ps with the ring on vring held at "
          f"{lock_point['vring']:.4f} V, read after {chainlib.DIVIDER_SETTLE * 1e9:.0f} ns ("
          + ", ".join(f"{name} {value * 1e12:.1f} ps" for name, value in stages.items())
          + f"), fb rises in {rise * 1e12:.1f} ps from 10 to 90 % ({clock.lap():.0f} s of CPU)", flush=True)

    # Measure the filter, find the trim code and the resistive bias it gives
    r, c1, c2 = filter_values(folder / "filter")
    print("Trim sweep of driver_bias", flush=True)
    trim_code = driver.trim_code(sim.corner_name())
    bias = bias_point(trim_code, vdd, folder / "bias")
    found.update(r=r, c1=c1, c2=c2, trim_code=trim_code, main_top=bias["main_top"], vtail=bias["vtail"],
                 tail_current=bias["tail_current"], bias_nodes=bias["nodes"])
    print(f"Filter R {r:.1f} Ohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF; trim code {trim_code}, resistive "
          f"tail gate {bias['main_top']:.4f} V and tail current {bias['tail_current'] * 1e3:.3f} mA "
          f"({clock.lap():.0f} s of CPU)", flush=True)
    print("Bias loops at their operating point: " + ", ".join(
        f"{node} {value:.4f} V" for node, value in bias["nodes"].items()), flush=True)
    return found


def loop_params(found, f_start=None, f_settled=None):
    """The loop model from block parameters. A set without the ring's settled gain and tau_supply, as written before
    the ring had its feed, gives the loop with the held gain throughout. f_settled is given where the run starts the
    ring off its settled point at the preset."""
    return loop.LoopParams.from_currents(found["i_up"], found["i_down"], kvco=found["kvco"],
                                         kvco_settled=found.get("kvco_settled"),
                                         tau_supply=found.get("tau_supply", 0.0),
                                         r=found["r"], c1=found["c1"], c2=found["c2"], n=N, fref=1 / PERIOD,
                                         vctrl_start=found["vpreset"], f_start=f_start or found["f_band"],
                                         t_reset=found["t_reset"], f_settled=f_settled)


# Model bench

def netlist_text():
    """The IP's netlist as signoff gives it, or the project's own files for a hand run."""
    parents = [(sim.ROOT / "circuits" / f"{name}.sp").read_text() for name in ("pfd", "instra_core")]
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return "\n".join([Path(given).read_text()] + parents)
    leaves = [(sim.ROOT / "circuits" / f"{name}.sp").read_text() for name in loopdeck.LEAVES]
    return "\n".join(leaves + [sim.kit_cells(loopdeck.KIT)] + parents)


def model_figures(found, folder):
    """The supply's spurs at the LO, lock from reset through the RTL, and the area estimate."""
    from model import area, jitter, lock, plant

    # Carry each supply response to the LO through the lock point's loop
    params = loop_params(found)
    print(f"Supply spurs for {found['supply_amplitude'] * 1e3:.0f} mV peak of ripple on vdd and vdda: half the ring's "
          "deviation at the LO, as FM sidebands, times the sampled loop's ring transfer 1 - G / (1 + L) at the "
          "lock point's loop, the transfer that carries the ring's own noise in the jitter estimate", flush=True)
    deviations = [{tone: values["deviation"] for tone, values in point["tones"].items()}
                  for point in found["supply_points"]]
    spurs, worst = jitter.worst_spurs(deviations, params, RIPPLE_TONES)
    points = []
    for point, deviation, spur in zip(found["supply_points"], deviations, spurs):
        deviation = {float(tone): value for tone, value in deviation.items()}
        points.append(dict(point, spur_dbc=spur))
        print(f"  vctrl {point['vctrl']:.4f} V{' (lock point)' if point['at_lock'] else ''}: " + "; ".join(
            f"{tone / 1e6:.0f} MHz: {deviation[tone] / 1e3:.1f} kHz at the ring, "
            f"{jitter.open_spur_dbc(deviation[tone], tone):.1f} dBc open, loop "
            f"{jitter.loop_term_db(params, tone):+.2f} dB, spur {spur[tone]:.1f} dBc" for tone in RIPPLE_TONES),
              flush=True)
    if len(points) != 3 or sum(point["at_lock"] for point in points) != 1:
        raise ValueError(f"the model bench needs the supply response at 3 points with one lock point, got "
                         f"{len(points)}")
    (folder / "spurs.json").write_text(json.dumps({"points": points, "worst_dbc": worst}, indent=1) + "\n")

    # Run the RTL around a plant on the settled band table, with vring's doublet
    ring = plant.RingTable.from_preset(found["vpreset"], found["band_table"], found["kvco_settled"])
    trim = found["trim_code"]
    setup = lock.LockSetup(ring=ring, icp_up=found["i_up"], icp_down=found["i_down"], r=found["r"], c1=found["c1"],
                           c2=found["c2"], t_reset=found["t_reset"], divider_delay=found["divider_delay"],
                           vpreset=found["vpreset"], trim_target=trim, n=N, fref=1 / PERIOD, vdd=found["vdd"],
                           held_excess=found["kvco"] - found["kvco_settled"], tau_supply=found["tau_supply"],
                           divisions=found["band_divisions"])
    print(f"Lock from reset: band search, trim, settling and lock detection in the RTL, on the settled band table "
          f"with a slope of {found['kvco_settled'] / 1e9:.3f} GHz/V and {found['kvco'] / 1e9:.3f} GHz/V before vring "
          f"settles ({found['tau_supply'] * 1e9:.1f} ns), fb divided from the ring as the band sweep counted it in "
          "each band", flush=True)
    result = lock.lock_time(setup, folder / "lock")
    if result.locked:
        print(f"Locked after {result.lock_time_s * 1e6:.3f} us on band {result.band}, trim code {result.trim_code}",
              flush=True)
    else:
        print(f"No lock within the run's horizon of {result.lock_time_s * 1e6:.3f} us; the horizon stands as the "
              "figure", flush=True)
    estimate = area.area_um2(netlist_text())
    print(f"Active area {estimate:.1f} um2, an estimate from device sizes and capacitors, not from a layout",
          flush=True)
    return {"lock_time_us": result.lock_time_s * 1e6, "area_um2": estimate,
            "supply_spur_10m_dbc": worst[10e6], "supply_spur_50m_dbc": worst[50e6]}


# Transistor runs

def uniform_edges(stop, first=REF_HELD + loopdeck.EDGE / 2):
    """A uniform reference's rising edges from first on, before stop; by default the start-up run's."""
    return [first + cycle * PERIOD for cycle in range(int((stop - first) / PERIOD) + 1)
            if first + cycle * PERIOD < stop]


def mid_cycle_reset(first):
    """A reset release half a period from the first reference edge, no earlier than LOGIC_RESET."""
    return first - PERIOD / 2 if first - PERIOD / 2 >= LOGIC_RESET else first + PERIOD / 2


def run_edges(ref_edge, stop):
    """A transistor run's reference edges before stop: the common phase before PLAN_TIME, then ref_edge's phase from
    the edge a period before ref_edge."""
    kept = [edge for edge in uniform_edges(stop) if edge < PLAN_TIME - PERIOD / 2]
    return kept + [ref_edge + cycle * PERIOD for cycle in range(-1, int((stop - ref_edge) / PERIOD) + 1)
                   if ref_edge + cycle * PERIOD < stop]


def run_logic(found, folder, release_cycle, mirror_cycle=None):
    """instra_ctrl's lines for a transistor run: band and both trim codes by register, the loop enabled with resume
    at release_cycle, lock windows of LOCK_WINDOW, force mirror at mirror_cycle."""
    return cosim.logic(folder, vdd=found["vdd"], reset_release=LOGIC_RESET, band=found["band"],
                       main_code=found["trim_code"], replica_code=found["trim_code"], window_length=LOCK_WINDOW[0],
                       window_count=LOCK_WINDOW[1], release_cycle=release_cycle, mirror_cycle=mirror_cycle)


def preset_off(run, vdd, name):
    """Fail a run whose logic is enabled with resume, in which hold rose after the first nanosecond."""
    after = run["time"] > 1e-9
    if not np.any(after) or not np.all(np.isfinite(run["hold"][after])):
        raise sim.SimulationError(f"the {name} run has no hold record")
    highest = float(np.max(run["hold"][after]))
    if highest > vdd / 2:
        raise sim.SimulationError(f"hold rose to {highest:.3f} V in the {name} run, which starts in lock")
    print(f"hold peaked at {highest:.3f} V in the {name} run, under vdd / 2", flush=True)


def steady_frequency(fb_edges, before):
    """The ring's frequency from fb's last three periods before a time, which must agree within 1 %.

    After the power-up the TSPC divider toggles on its own for up to 10 ns, and the chain divides by 8 from 13 to
    15 ns on; with the logic the band moves at 15 ns.
    """
    held = np.diff(fb_edges[fb_edges < before][-4:])
    if len(held) < 3 or np.ptp(held) > 0.01 * np.mean(held):
        raise sim.SimulationError(f"fb is not steady before {before * 1e9:.1f} ns: last periods {held * 1e9} ns")
    return N / float(np.mean(held))


def startup(found, folder, t_max, clock, swapped=(), hold=T_HOLD):
    """A run with the preset holding vctrl from timed sources and the pump off, for the ring's frequency in the loop
    and its first fb edge after the hold."""
    t_stop = hold + 1.1 * PERIOD
    timing = {"ref_delay": REF_HELD, "t_release": t_stop + PERIOD, "t_switch": t_stop + PERIOD, "t_stop": t_stop}
    run, _, _ = transient(found, timing, folder, ladder(t_max), clock, "startup", "Loop start-up, preset held",
                          swapped=swapped, **transistor_start(found))
    return startup_edges(run["time"], run["fb"], found["vdd"], hold)


def startup_edges(time, fb, vdd, hold):
    """The ring's frequency at the end of a preset hold and the first fb edge after it."""
    fb_edges = measure.crossings(time, fb, vdd / 2)
    f_start = steady_frequency(fb_edges, hold)
    later = fb_edges[fb_edges > hold]
    if not later.size:
        raise sim.SimulationError(f"the start-up run has no fb edge after {hold * 1e9:.1f} ns")
    first = float(later[0])
    print(f"Start-up run: ring at {f_start / 1e9:.4f} GHz in the loop; first fb edge after {hold * 1e9:.1f} ns at "
          f"{first * 1e9:.4f} ns", flush=True)
    return f_start, first


def earlier_startup(path, vdd, hold):
    """The start-up figures from an earlier preset-held run of the same deck, read from its wrdata file."""
    heading, data = sim.read_wrdata(path)
    if "v(fb)" not in heading or heading[0] != "time":
        raise sim.SimulationError(f"{path} holds no fb against time")
    print(f"Start-up taken from {path}, which runs to {data[-1, 0] * 1e9:.1f} ns", flush=True)
    return startup_edges(data[:, 0], data[:, heading.index("v(fb)")], vdd, hold)


def plan(found, f_start, first_fb, phase=None, f_settled=None):
    """Release, reference phase, the model's settling cycle and the times of a run to the settling rule."""
    # Place the reference edge on the side to which the ring's frequency offset drives the phase, so that the step
    # and the pull-in do not add; a fast ring gives fb early, a negative error.
    if phase is None:
        phase = -PHASE_START if f_start > F_TARGET else PHASE_START
    ref_edge = first_fb - phase
    t_release = first_fb - RELEASE_LEAD
    params = loop_params(found, f_start, f_settled)
    modelled = loop.settle(params, phase, MODEL_CYCLES)
    held = measure.settled_cycle(modelled.error, modelled.slips != 0, WINDOW, RULE_TOLERANCE, RULE_PERSIST)
    if held is None:
        raise sim.SimulationError(f"the model does not settle within {MODEL_CYCLES} cycles")
    cycles = held + RULE_SPARE + WINDOW
    t_switch = ref_edge + (cycles - 0.5) * PERIOD
    t_stop = t_switch + (WINDOW + 1) * PERIOD
    return {"phase": phase, "ref_edge": ref_edge, "ref_delay": (ref_edge - loopdeck.EDGE / 2) % PERIOD,
            "t_release": t_release, "model_held": held, "cycles": cycles, "t_switch": t_switch, "t_stop": t_stop}


def ladder(first):
    """The maximum steps to try in turn from first down: first, then each smaller one of SETTLING_STEPS."""
    return (first,) + tuple(step for step in SETTLING_STEPS if step < first)


def transient(found, timing, folder, steps, clock, name, title, extra=(), read_back=True, marks=None, **options):
    """One loop run of the given form (loopdeck.deck's options), read back up to its stop time.

    steps are maximum steps tried in turn while ngspice stops with "Timestep too small"; returns the run, its CPU
    seconds (all attempts) and the step that ran through. extra names further nodes to record, or device values
    from @. read_back=False accepts a run with the logic that stops before the shell reads its registers back.
    marks (a dict) takes the CPU seconds of the run that ran through at its supply step and in all, under
    "before" and "total".
    """
    probes = loopdeck.PROBES + [node if node.startswith("@") else f"v({node})" for node in extra]
    clock.lap()
    cpu = 0.0
    for attempt, t_max in enumerate(steps):
        deck = loopdeck.deck(title=title, vdd=found["vdd"], band=ringlib.band_bits(found["band"]),
                             trim_code=found["trim_code"], ref_delay=timing["ref_delay"],
                             t_release=timing["t_release"], t_switch=timing["t_switch"], t_stop=timing["t_stop"],
                             t_max=t_max, vpreset=found["vpreset"], save=f"{name}.dat", probes=probes, **options)
        try:
            if options.get("supply_step"):
                text, before, total = run_marked(deck, folder, name, options["supply_step"][0])
                marks.update(before=before, total=total)
            else:
                text = sim.run(deck, folder, name)
            if options.get("logic"):
                cosim.check_log(text, read_back=read_back)
        except sim.SimulationError as error:
            cpu += clock.lap()
            if "Timestep too small" not in str(error) or attempt + 1 == len(steps):
                raise
            print(f"{title} stopped with Timestep too small at a {t_max * 1e12:.1f} ps maximum step after {cpu:.0f} s "
                  f"of CPU; running again at {steps[attempt + 1] * 1e12:.1f} ps", flush=True)
            continue
        cpu += clock.lap()
        points = [line.strip() for line in text.splitlines() if "timepoints" in line.lower()]
        print(f"{title} at a {t_max * 1e12:.1f} ps maximum step took {cpu:.0f} s of CPU in all; "
              f"{'; '.join(points)}", flush=True)
        table = sim.read_table(folder / f"{name}.dat", ["ref", "fb", "vctrl", "supply", "analog", *extra],
                               until=timing["t_stop"])
        return table, cpu, t_max
    raise ValueError("no maximum step to run with")


def pair_edges(run, vdd, start, stop):
    """Every ref edge after start and before the last half period, with its fb offset and slip flag."""
    ref_edges = measure.crossings(run["time"], run["ref"], vdd / 2)
    fb_edges = measure.crossings(run["time"], run["fb"], vdd / 2)
    ref_edges = ref_edges[(ref_edges > start) & (ref_edges < stop - PERIOD / 2)]
    offsets, slips = measure.phase_offsets(ref_edges, fb_edges, PERIOD)
    return ref_edges, fb_edges, offsets, slips


def span_figures(run, vdd, kvco_ring, first, last):
    """Spur, power and mean vctrl between two ref edges. The power sums the currents of both supplies, vdd and
    vdda."""
    span = (run["time"] >= first) & (run["time"] <= last)
    duration = run["time"][span][-1] - run["time"][span][0]
    drawn = -(run["supply"][span] + run["analog"][span])
    return {"spur_dbc": measure.spur_dbc(run["time"][span], run["vctrl"][span], 1 / PERIOD, kvco_ring / 2),
            "power_mw": 1e3 * vdd * np.trapezoid(drawn, run["time"][span]) / duration,
            "vctrl_v": float(np.mean(run["vctrl"][span]))}


def settled(run, setup, before):
    """The settling rule over the cycles before time `before`, and the figures over the window after it."""
    ref_edges, fb_edges, offsets, slips = pair_edges(run, setup["vdd"], setup["t_release"], setup["t_stop"])
    first_fb = fb_edges[fb_edges > setup["t_release"]][0]
    print(f"First fb edge after release at {first_fb * 1e9:.4f} ns, {(first_fb - setup['first_fb']) * 1e12:+.2f} ps "
          f"from the plan; first error {offsets[0] * 1e12:.1f} ps", flush=True)
    inside = ref_edges < before
    held = measure.settled_cycle(offsets[inside], slips[inside], WINDOW, RULE_TOLERANCE, RULE_PERSIST)
    if held is None or held + WINDOW > inside.sum():
        raise sim.SimulationError(f"the loop did not meet the settling rule {WINDOW} cycles before "
                                  f"{before * 1e9:.1f} ns ({inside.sum()} cycles run, the model held at cycle "
                                  f"{setup['model_held']})")
    window = slice(held, held + WINDOW)
    print(f"Settling rule held at cycle {held}, {(ref_edges[held] - ref_edges[0]) * 1e9:.1f} ns after the first "
          f"reference edge (t = {ref_edges[held] * 1e9:.1f} ns); the model held at cycle {setup['model_held']}",
          flush=True)
    figures = {"locked": measure.lock_decision(offsets[window], slips[window], cycles=WINDOW),
               "phase_error_ps": measure.static_phase_error(offsets[window]) * 1e12,
               "phase_offset_ps": float(np.mean(offsets[window])) * 1e12, "settled_cycle": held}
    spans = span_figures(run, setup["vdd"], setup["kvco"], ref_edges[held], ref_edges[held + WINDOW - 1])
    figures.update(spur_dbc=spans["spur_dbc"], power_mw=spans["power_mw"], vctrl_lock_v=spans["vctrl_v"])
    print(f"vctrl at lock {spans['vctrl_v']:.4f} V (pump window {WINDOW_V[0]} to {WINDOW_V[1]} V)", flush=True)
    if not WINDOW_V[0] <= spans["vctrl_v"] <= WINDOW_V[1]:
        print("Note: vctrl settled outside the pump's window", flush=True)
    return figures, (ref_edges, offsets, slips)


def compare_settling(run, setup, ref_edges, offsets, held, folder, f_settled=None):
    """The settling against the model from the run's own phase step, written to settling.csv; the largest error.

    The model settles to 0 and the run to its static offset, the mean over its settled window. The model therefore
    takes the step from that offset and its errors are compared with the run's less the offset, as the two-run form's
    difference of a late and an early run does. f_settled is the ring's settled frequency at the preset where the
    run starts the ring off it.
    """
    params = loop_params(setup, setup["f_start"], f_settled)
    static = float(np.mean(offsets[held:held + WINDOW]))
    step = setup["first_fb"] - ref_edges[0]
    settling = offsets[:held + WINDOW]
    modelled = static + loop.settle(params, step - static, len(settling)).error
    print(f"Phase step at the start {step * 1e12:.1f} ps, {(step - static) * 1e12:.1f} ps from the settled offset of "
          f"{static * 1e12:+.2f} ps, which the model's errors carry below; the ring at {setup['f_start'] / 1e9:.4f} GHz"
          + ("" if f_settled is None else f" drifts toward {f_settled / 1e9:.4f} GHz, its settled frequency at the "
             f"preset, with vring's {setup['tau_supply'] * 1e9:.1f} ns"), flush=True)
    for cycle in range(0, len(settling), 8):
        print(f"  cycle {cycle:3d}: run {settling[cycle] * 1e12:8.2f} ps, model {modelled[cycle] * 1e12:8.2f} ps")
    model_column = np.append(modelled, np.full(len(offsets) - len(modelled), np.nan))
    vctrl = np.interp(ref_edges, run["time"], run["vctrl"])
    table = np.column_stack([np.arange(len(offsets)), ref_edges * 1e9, offsets * 1e12, model_column * 1e12, vctrl])
    np.savetxt(folder / "settling.csv", table, delimiter=",", fmt="%.6g",
               header="cycle,ref_edge_ns,run_ps,model_ps,vctrl_v", comments="")
    return measure.model_error_pct(settling, modelled, step - static)


def analyse(run, setup, folder):
    """The loop figures of a whole transistor run: settling, lock, fallback and the model's agreement, and the
    supply step's figures when the run has one."""
    stepped = "t_step" in setup
    figures, (ref_edges, offsets, slips) = settled(run, setup, setup["t_step"] if stepped else setup["t_switch"])
    after = ref_edges >= setup["t_switch"]
    figures["fallback_locked"] = measure.lock_decision(offsets[after][:WINDOW], slips[after][:WINDOW], cycles=WINDOW)
    # Give the model the ring's drift, since the run starts vring at the lock point's value with vctrl at the preset
    figures["model_error_pct"] = compare_settling(run, setup, ref_edges, offsets, figures["settled_cycle"], folder,
                                                  f_settled=setup.get("f_settled", setup["f_band"]))
    if stepped:
        before, cpu = setup["cpu_before_step"], setup["cpu_after_step"]
        step = step_figures(run, setup["vdd"], setup["t_step"], setup["t_switch"],
                            figures["phase_offset_ps"] * 1e-12)
        print_step(step, setup["step_change"], cpu, "fb - ref within 50 ps with no slip, as the whole run has no "
                   "logic")
        print_split("Whole", before, cpu)
        figures.update(step, step_change_mv=setup["step_change"] * 1e3, step_cpu_s=cpu)
    return figures


# Two-run form: the settling run with the behavioural ring and dividers, then the transistors started in lock

def supply_gains(response):
    """The ring's supply response as complex gains (Hz/V) by frequency (Hz), and whether phases were given.

    An entry is a gain in Hz/V, or ringlib.supply_response's {"gain": Hz/V, "phase": degrees against the ripple}.
    """
    gains, phased = {}, []
    for key, value in response.items():
        if isinstance(value, dict):
            gain = float(value["gain"]) * np.exp(1j * math.radians(float(value["phase"])))
            phased.append(True)
        else:
            gain = complex(abs(float(value)))
            phased.append(False)
        gains[float(key)] = gain
    if not gains or not all(key > 0 and math.isfinite(key) for key in gains) or \
            not all(np.isfinite(gain) and abs(gain) > 0 for gain in gains.values()) or len(set(phased)) > 1:
        raise ValueError(f"the supply response {response} gives no gains")
    return gains, phased[0]


def supply_fit(pushing, response, tau):
    """The supply's paths to the ring's frequency (Hz/V) that give its supply response: through, lag and direct,
    and tau_drive (s).

    The behavioural ring moves by direct + through / (1 + s tau) + lag / ((1 + s tau) (1 + s tau_drive)) for each
    volt of vdda, and the three parts sum to the settled pushing. With phases in the response, lag, tau_drive and
    direct are fitted to the complex gains by least squares. With magnitudes alone there is no lag, and direct is
    fitted to them on a log scale, where a direct part of either sign can fit equally well, so the fit keeps the
    sign of the pushing unless the other sign fits clearly better.
    """
    from scipy.optimize import least_squares

    if not (math.isfinite(pushing) and math.isfinite(tau) and tau > 0):
        raise ValueError(f"no supply fit from a pushing of {pushing} Hz/V and tau {tau} s")
    gains, phased = supply_gains(response)
    frequencies = sorted(gains)
    omega = 2 * math.pi * np.array(frequencies)
    measured = np.array([gains[frequency] for frequency in frequencies])
    lag = 1 / (1 + 1j * omega * tau)
    scale = max(abs(pushing), *np.abs(measured))

    # Fit the complex gains, each weighted by its own size, from several starting filters
    if phased:
        def modelled(values):
            slow, direct, drive = values[0] * scale, values[1] * scale, tau * 10 ** values[2]
            return direct + (pushing - slow - direct) * lag + slow * lag / (1 + 1j * omega * drive)

        def misfit(values):
            error = (modelled(values) - measured) / np.abs(measured)
            return np.concatenate([error.real, error.imag])

        fits = [least_squares(misfit, [0.0, 0.0, start], bounds=([-10, -10, -2], [10, 10, 2]))
                for start in (-1.0, 0.0, 1.0)]
        best = min(fits, key=lambda fit: fit.cost)
        slow, direct, drive = best.x[0] * scale, best.x[1] * scale, tau * 10 ** best.x[2]
        return {"through": pushing - slow - direct, "lag": slow, "tau_drive": drive, "direct": direct}

    target = np.log(np.abs(measured))

    def spread(direct):
        direct = np.atleast_1d(direct)[:, None]
        return np.sum((np.log(np.abs(direct + (pushing - direct) * lag) + 1e-30) - target) ** 2, axis=1)

    # Search a wide grid on each side of zero, then narrow down around each side's best point
    span = 4 * scale
    sides = []
    for sign in (1.0, -1.0) if pushing >= 0 else (-1.0, 1.0):
        grid = sign * np.linspace(0, span, 20001)
        best = grid[int(np.argmin(spread(grid)))]
        width = span / 20000
        for _ in range(12):
            grid = sign * np.clip(sign * np.linspace(best - width, best + width, 21), 0, None)
            best = grid[int(np.argmin(spread(grid)))]
            width /= 10
        sides.append((float(spread(best)[0]), float(best)))
    same, other = sides
    direct = other[1] if other[0] < same[0] - 1e-3 else same[1]
    return {"through": pushing - direct, "lag": 0.0, "tau_drive": tau, "direct": direct}


def ring_model(found):
    """ring_divided's parameters, fitted to the ring runs of block_parameters at this corner.

    The settled gain at the lock point gives the static curve's slope, the settled points its level and vring's
    slope with vctrl. kring gives the measured step from the settled gain to the held gain at the lock
    point, and the supply's parts come from supply_fit.
    """
    points = found["ring_points"]
    missing = [key for key in ("vctrl", "frequency", "control_current", "vring") for point in points
               if key not in point]
    if missing:
        raise ValueError(f"the ring's settled points lack {', '.join(sorted(set(missing)))}")
    v = np.array([point["vctrl"] for point in points]) - found["vpreset"]
    frequency = np.array([point["frequency"] for point in points])
    current = np.array([point["control_current"] for point in points])
    vring = np.array([point["vring"] for point in points])
    if len(points) < 2 or np.ptp(v) <= 0 or not np.all(frequency > 0) or not np.all(np.isfinite(current)) or \
            not np.all((vring > 0) & (vring < found["vdd"])):
        raise ValueError(f"the ring runs give no fit: {points}")
    leak = np.polyfit(v, current, 1)[::-1]
    slope, vring0 = np.polyfit(v, vring, 1)

    # Take the static curve's slope from the settled gain at the lock point and its level from the settled points.
    # The points lie too close for their chord to give the gain, which a 1 MHz error moves by 10 %, and the gains at
    # the preset and the lock point differed by 14 % at tt, too much to trust as a curvature.
    k1, k2 = found["kvco_settled"], 0.0
    f0 = float(np.mean(frequency - k1 * v))
    if not all(math.isfinite(value) and value > 0 for value in (f0, k1)):
        raise ValueError(f"no static curve from {f0} Hz and a settled gain of {k1} Hz/V")

    # fb = vdd/2 (1 + tanh(sharp sin(pi/4 phase))) rises from 10 to 90 % in 2 atanh(0.8) / (sharp pi/4 f)
    rise = found["fb_rise"]
    if not 0 < rise < 0.25 / f0:
        raise ValueError(f"fb's rise time {rise} s does not fit a quarter of a ring period")
    sharp = 2 * math.atanh(0.8) / (math.pi / 4 * f0 * rise)

    # Pull the frequency with vring by the measured step from the settled to the held gain at the lock point
    if not slope < 0:
        raise ValueError(f"the settled vring rises with vctrl ({slope:.4g} V/V), which no fed ring does")
    kring = (found["kvco_settled"] - found["kvco"]) / slope
    tau = found["tau_supply"]
    if found.get("supply_held"):
        supply = {"through": 0.0, "lag": 0.0, "tau_drive": tau, "direct": 0.0}
    else:
        supply = supply_fit(found["dc_pushing"], found["supply_response"], tau)
    return {"f0": f0, "k1": k1, "k2": k2, "v0": found["vpreset"], "kring": kring, "vring0": vring0,
            "slope": slope, "push": supply["through"] / kring, "lag": supply["lag"] / kring,
            "tau_drive": supply["tau_drive"], "direct": supply["direct"], "vdda0": found["vdd"], "tau": tau,
            "cin": found["ring_cin"], "ileak": leak[0], "gleak": leak[1], "t_start": RING_START, "sharp": sharp}


def ring_response(ring, vctrl, folder, tones=(10e6, 50e6)):
    """The behavioural ring's own gains (Hz/V) in ngspice at vctrl: from vctrl with vring held and settled, and
    from vdda at DC (supply_0) and at each tone (supply_10 for 10 MHz). The gains at DC and the held gain keep their
    sign, and the tones are magnitudes.

    The ring starts at once and its centre frequency is moved to 0 at vctrl, so that its phase node stays at rest.
    """
    dv = vctrl - ring["v0"]
    values = dict(ring, t_start=-1e-9, f0=-(ring["k1"] * dv + ring["k2"] * dv * dv))
    text = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    points = {"held": 1e11, "settled": 1.0, "supply_0": 1.0}
    points.update({f"supply_{tone / 1e6:g}".replace(".", "p"): tone for tone in tones})
    lines = [
        "* Behavioural ring response",
        f'.include "{loopdeck.BEHAVIOURAL / "ring_divided.sp"}"',
        f"Vsupply vdd 0 {ring['vdda0']:.6g}",
        f"Vcontrol_a control_a 0 dc {vctrl:.6f} ac 1",
        f"Vanalog_a analog_a 0 dc {ring['vdda0']:.6g}",
        f"xa control_a fb_a analog_a vdd 0 ring_divided {text}",
        f"Vcontrol_b control_b 0 dc {vctrl:.6f}",
        f"Vanalog_b analog_b 0 dc {ring['vdda0']:.6g} ac 1",
        f"xb control_b fb_b analog_b vdd 0 ring_divided {text}",
        ".control",
    ]
    for name, frequency in points.items():
        node = "xb" if name.startswith("supply") else "xa"
        part = "mag" if name.startswith("supply") and frequency > 1 else "real"
        lines += [f"ac lin 1 {frequency:.6g} {frequency:.6g}", f"let {name} = {part}(v({node}.frequency))",
                  f"print {name}"]
    lines += [".endc", ".end"]
    printed = sim.run("\n".join(lines), folder, "ring_response")
    found = {name.lower(): float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({sim.NUMBER})\s*$",
                                                                       printed)}
    missing = [name for name in points if name not in found]
    if missing:
        raise sim.SimulationError(f"the ring's response deck printed no {', '.join(missing)}; see {folder}")
    return {name: found[name] * 1e9 for name in points}


def logic_lock(time, lock, vdd, start, stop):
    """When the logic's lock output first rose (s), and 1 if it stayed high from start to stop, else 0."""
    time = np.asarray(time, dtype=float)
    lock = np.asarray(lock, dtype=float)
    if time.size < 2 or time.size != lock.size or not (np.all(np.isfinite(lock)) and vdd > 0):
        raise ValueError("the lock record is missing or garbled")
    # ngspice's last time point may fall short of the stop time by its printed precision
    if time[-1] < stop <= time[-1] + RECORD_END_SLACK:
        stop = float(time[-1])
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    rises = measure.crossings(time, lock, vdd / 2)
    rise = float(rises[0]) if rises.size else math.inf
    inside = (time >= start) & (time <= stop)
    return rise, int(bool(np.all(lock[inside] > vdd / 2)))


def step_change(vdd):
    """The supply step (V) for a supply of vdd: down by STEP_SIZE from STEP_PIVOT or more, else up."""
    if not math.isfinite(vdd):
        raise ValueError(f"no supply step from a supply of {vdd} V")
    change = -STEP_SIZE if vdd >= STEP_PIVOT - 1e-9 else STEP_SIZE
    if not STEP_RANGE[0] - 1e-9 <= vdd + change <= STEP_RANGE[1] + 1e-9:
        raise ValueError(f"a step of {change * 1e3:+.0f} mV from {vdd} V leaves {STEP_RANGE[0]} to {STEP_RANGE[1]} V")
    return change


def process_cpu(pid):
    """CPU seconds of a running process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def passed_mark(text, mark):
    """True once ngspice's progress lines in text have reached mark (s of simulated time). A line that the pipe has
    cut off counts only once it is whole."""
    values = re.findall(rf"Reference value\s*:\s*({sim.NUMBER})\s", text)
    return bool(values) and float(values[-1]) >= mark


def run_marked(deck, folder, name, mark):
    """sim.run for a deck, with ngspice's CPU seconds noted as its progress passes mark (s). Returns the log, the
    CPU at the mark (None where ngspice printed no progress lines) and the CPU of the whole run.

    The CPU is read from /proc while the run goes on. ngspice's own stop and resume left the settling deck, with its
    co-simulated logic, stopped with Timestep too small once the pump was running.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=sim._environment(folder),
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    chunks, at_mark, recent = [], None, ""
    while chunk := process.stdout.read1(1 << 16):
        chunks.append(chunk)
        recent = (recent + chunk.decode(errors="replace"))[-4096:]
        if at_mark is None and passed_mark(recent, mark):
            at_mark = process_cpu(process.pid)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    # Read the log with universal newlines, as sim.run does, so that lines split at ngspice's carriage returns
    text = b"".join(chunks).decode(errors="replace").replace("\r\n", "\n").replace("\r", "\n")
    (folder / f"{name}.log").write_text(text)

    # Judge the log as sim.run does
    bad = sim.FATAL.search(text)
    if process.returncode != 0 or bad:
        where = bad.group(0) if bad else f"exit code {process.returncode}"
        raise sim.SimulationError(f"ngspice failed on {path} ({where}); see {folder / f'{name}.log'}")
    if not re.search(r"analysis time|No\. of Data Rows", text, re.I):
        raise sim.SimulationError(f"ngspice ran no analysis to its end in {path}; see {folder / f'{name}.log'}")
    # signoff's own .spiceinit sets norefvalue, which silences the progress lines, so the split is then not known
    if at_mark is None and re.search(r"Reference value", text):
        raise sim.SimulationError(f"ngspice's progress never passed {mark * 1e9:.1f} ns in {path}")
    return text, at_mark, usage.ru_utime + usage.ru_stime


def step_figures(run, vdd, t_step, t_end, mean, lock=None):
    """The loop's response to the supply step at t_step, over the reference cycles up to t_end.

    mean is fb - ref's settled mean (s) before the step. lock (the logic's lock output, V) is judged from the step to
    t_end; without it lock is judged by fb - ref staying within 50 ps with no slip. Returns the peak excursion (ps,
    signed), the recovery (ns from the step, inf when fb - ref ends outside STEP_TOLERANCE), the cycles, the slips,
    lock held and the least margin of vctrl to the pump's window (mV).
    """
    ref_edges, _, offsets, slips = pair_edges(run, vdd, t_step, t_end + PERIOD / 2)
    if ref_edges.size < STEP_CYCLES or not math.isfinite(mean):
        raise sim.SimulationError(f"the run holds {ref_edges.size} reference cycles after the supply step, not "
                                  f"{STEP_CYCLES}")
    distances = offsets - mean
    peak = int(np.argmax(np.abs(distances)))
    since = settled_from(distances, STEP_TOLERANCE)
    after = (run["time"] >= t_step) & (run["time"] <= t_end)
    if np.count_nonzero(after) < 2:
        raise sim.SimulationError("the run has no vctrl record after the supply step")
    vctrl = run["vctrl"][after]
    margin = min(float(np.min(vctrl)) - WINDOW_V[0], WINDOW_V[1] - float(np.max(vctrl)))
    if lock is None:
        held = measure.lock_decision(offsets, slips, cycles=offsets.size)
    else:
        held = logic_lock(run["time"], lock, vdd, t_step, t_end)[1]
    return {"step_peak_ps": float(distances[peak]) * 1e12,
            "step_recovery_ns": math.inf if since is None else (ref_edges[since] - t_step) * 1e9,
            "step_cycles": int(ref_edges.size), "step_slips": int(np.count_nonzero(slips)), "step_lock_held": held,
            "step_vctrl_margin_mv": margin * 1e3, "step_vctrl_range_v": (float(np.min(vctrl)), float(np.max(vctrl)))}


def print_step(figures, change, cpu, judged):
    """Print the supply step's figures."""
    recovery = figures["step_recovery_ns"]
    low, high = figures["step_vctrl_range_v"]
    print(f"Supply step of {change * 1e3:+.0f} mV: fb - ref peaked {figures['step_peak_ps']:+.2f} ps from its settled "
          f"mean, and " + (f"stays within {STEP_TOLERANCE * 1e12:.0f} ps of it from {recovery:.1f} ns after the step"
                           if math.isfinite(recovery) else
                           f"was still more than {STEP_TOLERANCE * 1e12:.0f} ps off it at the end")
          + f"; {figures['step_slips']} slips in {figures['step_cycles']} cycles; lock "
          f"{'held' if figures['step_lock_held'] else 'dropped'} ({judged}); vctrl {low:.4f} to {high:.4f} V, "
          f"{figures['step_vctrl_margin_mv']:.1f} mV inside the pump's {WINDOW_V[0]} to {WINDOW_V[1]} V window; "
          + (f"{cpu:.0f} s of ngspice CPU for the step part" if cpu is not None else
             "the step part's CPU is not split from the run's, because ngspice printed no progress"), flush=True)


def print_split(run, before, after):
    """Print a run's ngspice CPU before and after its supply step, where the progress lines gave the split."""
    if before is None:
        print(f"{run} run CPU: not split at the step, because ngspice printed no progress lines", flush=True)
    else:
        print(f"{run} run CPU: {before:.0f} s of ngspice CPU to the step and {after:.0f} s after it", flush=True)


def print_ring(ring, found, folder):
    """Print the behavioural ring's fit and its own response in ngspice beside the measured ring's."""
    print(f"Settling run: ring_divided with f = {ring['f0'] / 1e9:.4f} GHz + {ring['k1'] / 1e9:.3f} GHz/V dv + "
          f"{ring['k2'] / 1e9:.3f} GHz/V2 dv2 from {ring['v0']:.3f} V along the settled vring (band table "
          f"{found['f_band'] / 1e9:.4f} GHz), vring settling in {ring['tau'] * 1e9:.1f} ns to {ring['vring0']:.4f} V "
          f"{ring['slope']:+.4f} V/V dv {ring['push']:+.4f} V/V of vdda {ring['lag']:+.4f} V/V of vdda through "
          f"{ring['tau_drive'] * 1e9:.1f} ns, {ring['kring'] / 1e9:.3f} GHz/V of vring held and "
          f"{ring['direct'] / 1e9:+.4f} GHz/V of vdda directly; {ring['ileak'] * 1e9:.1f} nA + "
          f"{ring['gleak'] * 1e6:.3f} uA/V dv and {ring['cin'] * 1e15:.1f} fF on vctrl; fb rises in "
          f"{found['fb_rise'] * 1e12:.1f} ps (sharp {ring['sharp']:.1f})", flush=True)
    dv = found["vlock"] - ring["v0"]
    misses = [ring["f0"] + ring["k1"] * (point["vctrl"] - ring["v0"]) + ring["k2"] * (point["vctrl"] - ring["v0"]) ** 2
              - point["frequency"] for point in found["ring_points"]]
    print(f"Settled vring at the lock point {ring['vring0'] + ring['slope'] * dv:.4f} V in the fit, "
          f"{found['vring']:.4f} V measured; the static curve passes the settled points within "
          f"{max(abs(miss) for miss in misses) / 1e6:.2f} MHz", flush=True)
    held = found.get("supply_held")
    measured = {} if held else {key: abs(value) for key, value in supply_gains(found["supply_response"])[0].items()}
    own = ring_response(ring, found["vlock"], folder, sorted(measured))
    rows = [("gain from vctrl, vring held", own["held"], found["kvco"]),
            ("gain from vctrl, vring settled", own["settled"], found["kvco_settled"])]
    if not held:
        rows.append(("supply pushing at DC", own["supply_0"], found["dc_pushing"]))
    rows += [(f"supply pushing at {tone / 1e6:g} MHz", own[f"supply_{tone / 1e6:g}".replace(".", "p")], gain)
             for tone, gain in sorted(measured.items())]
    print(f"The behavioural ring in ngspice at the lock point {found['vlock']:.4f} V against the measured ring:",
          flush=True)
    for label, model, ring_figure in rows:
        print(f"  {label:32s} {model / 1e9:8.4f} GHz/V, measured {ring_figure / 1e9:8.4f} GHz/V", flush=True)
    return own


def settling_run(found, folder, clock, stepped=True):
    """The settling run: ring and dividers behavioural, fitted to the ring runs; every other loop block on
    transistors. Once the settling window has been read, the supply steps, where stepped, and the run goes on for
    STEP_CYCLES. Its figures: locked, phase_error_ps, spur_dbc and, where stepped, the step's."""
    ring = ring_model(found)
    f_start = ring["f0"]
    print_ring(ring, found, folder / "ring_model")

    # The ring stands at phase0 until RING_START; choose phase0 so that an fb edge falls at FIRST_FB. The phase
    # detector stays reset until cp_en rises, so its first pulse is the phase step alone.
    # Start fb late at every corner. With fb early the fast tt ring's offset adds to the step, and the run left the
    # pure phase step's model by 485 % at tt where a late fb stays within 3.4 %.
    phase0 = float(-(FIRST_FB - RING_START) * f_start % N)
    timing = plan(found, f_start, FIRST_FB, phase=PHASE_START)

    # Step the supply a quarter period after the model's run would have stopped, clear of the reference's edges; the
    # settling window is read before t_step, which without a step is the run's end
    change = step_change(found["vdd"])
    t_step = timing["t_stop"] + PERIOD / 4 if stepped else timing["t_stop"]
    if stepped:
        timing.update(t_step=t_step, t_stop=t_step + STEP_CYCLES * PERIOD, step_change=change)
    timing["t_switch"] = timing["t_stop"]

    # Let instra_ctrl start the pump at the falling edge before the first counted reference edge, enabled with resume
    # after the band and both trim codes are written by register, with lock windows of 4 cycles, 8 in a row. vctrl and
    # the filter start at the preset.
    first = timing["ref_delay"] + loopdeck.EDGE / 2
    reset = mid_cycle_reset(first)
    release_cycle = cosim.release_cycle_for(uniform_edges(timing["ref_edge"], first), reset,
                                            timing["ref_edge"] - PERIOD)
    lines = cosim.logic(folder, vdd=found["vdd"], reset_release=reset, band=found["band"],
                        main_code=found["trim_code"], replica_code=found["trim_code"], window_length=4,
                        window_count=8, release_cycle=release_cycle)
    release = timing["ref_edge"] - PERIOD / 2
    timing.update(t_release=release, release_cycle=release_cycle)
    if stepped:
        print(f"Supply step {change * 1e3:+.0f} mV (vdd {found['vdd']} V) at {t_step * 1e9:.1f} ns, where the model "
              f"has the settling window read; the run goes on for {STEP_CYCLES} cycles to "
              f"{timing['t_stop'] * 1e9:.1f} ns. Step rule: {STEP_RULE}", flush=True)
    else:
        print(f"Supply step: not run at the {sim.conditions()['process']} process, where CI leaves it out to hold its "
              f"CPU budget; the bench steps the supply at {', '.join(STEP_PROCESSES)} and by hand with --supply-step",
              flush=True)
    steps = ladder(settling_first())
    marks = {}
    run, cpu, t_max = transient(found, timing, folder, steps, clock, "settling",
                                "Settling run (behavioural ring and dividers, instra_ctrl in Icarus)", ring=ring,
                                phase0=phase0, logic=lines, extra=["lock", "hold", "xcore.xring.vring"],
                                start_nodes={"xcore.xring.vring": ring["vring0"]},
                                supply_step=(t_step, change) if stepped else None, marks=marks)
    before = marks.get("before")
    after = None if before is None else marks["total"] - before
    preset_off(run, found["vdd"], "settling")
    setup = dict(found, **timing, f_start=f_start, first_fb=FIRST_FB, t_max=t_max, cpu_s=cpu,
                 ring_model=ring)
    (folder / "settling.json").write_text(json.dumps(setup, indent=1) + "\n")
    figures, (ref_edges, offsets, _) = settled(run, setup, t_step)
    window = (ref_edges[figures["settled_cycle"]], ref_edges[figures["settled_cycle"] + WINDOW - 1])
    rise, held = logic_lock(run["time"], run["lock"], found["vdd"], *window)
    print(f"instra_ctrl: lock rose at {rise * 1e9:.1f} ns ({(rise - release) / PERIOD:.1f} cycles after cp_en "
          f"rose) and {'stayed high' if held else 'was low'} over the window", flush=True)
    figures["locked"] = int(figures["locked"] and held)
    print(f"Settling run: locked {figures['locked']}, static phase error {figures['phase_error_ps']:.2f} ps "
          f"(mean fb - ref {figures['phase_offset_ps']:+.2f} ps), spur {figures['spur_dbc']:.2f} dBc", flush=True)
    error = compare_settling(run, setup, ref_edges, offsets, figures["settled_cycle"], folder)
    print(f"The model against the settling run: {error:.2f} % (for information; the row compares the model with "
          f"the transistor run)", flush=True)

    if not stepped:
        return figures

    # Measure the step against the settled window
    inside = (run["time"] >= window[0]) & (run["time"] <= window[1])
    after_step = run["time"] >= t_step
    vring = run["xcore.xring.vring"]
    print(f"Behavioural vring {np.mean(vring[inside]):.4f} V over the window, {np.min(vring[after_step]):.4f} to "
          f"{np.max(vring[after_step]):.4f} V after the step", flush=True)
    step = step_figures(run, found["vdd"], t_step, timing["t_stop"], figures["phase_offset_ps"] * 1e-12,
                        lock=run["lock"])
    print_step(step, change, after, "instra_ctrl's lock output from the step to the end")
    print_split("Settling", before, after)
    figures.update(step, step_change_mv=change * 1e3, step_cpu_s=after)
    return figures


def locked_run(found, settled_figures, folder, t_max, clock):
    """Transistors alone, started in lock from the settling run's state, twice: fb late and fb early by LOCK_STEP
    beyond the settled offset.

    instra_ctrl runs in both from reset with the loop disabled, then enables it with resume half a period before the
    first counted reference edge, and raises lock on short windows. Each run places its reference's phase itself at
    PLAN_TIME from its own record, which also holds when a run is retried at a smaller step and its dividers start
    on another phase. Half the difference of the two runs is the loop's response to the step. The drift of a start
    that is not quite in equilibrium (the ring's frequency at the settled vctrl, the pump's first pulses, the
    predicted edge's error) is common to both, so it cancels. The late run then moves the driver to its mirror for
    the fallback cycles.
    """
    vdd = found["vdd"]
    vstart = settled_figures["vctrl_lock_v"]
    static = settled_figures["phase_offset_ps"] * 1e-12
    guess = N / (found["f_band"] + found["kvco"] * (vstart - found["vpreset"]))
    runs = []
    for name, step, mirror in (("late", LOCK_STEP, True), ("early", -LOCK_STEP, False)):
        offset = static + step

        # Run long enough for the latest first edge, and count the shell's cycles on it
        latest = LOGIC_PRE_ROLL + 1.1 * guess - offset
        deck_timing = run_times(latest, mirror)
        edges = run_edges(latest, deck_timing["t_stop"])
        release_cycle = cosim.release_cycle_for(edges, LOGIC_RESET, latest - PERIOD)
        mirror_cycle = (cosim.mirror_cycle_for(edges, LOGIC_RESET, latest + (LOCK_CYCLES - 1) * PERIOD)
                        if mirror else None)
        print(f"Transistor run, fb {name}: vctrl from {vstart:.4f} V, fb - ref {offset * 1e12:+.1f} ps planned at "
              f"the first counted edge (settled offset {static * 1e12:+.1f} ps, step {step * 1e12:+.0f} ps), the "
              f"reference placed at {PLAN_TIME * 1e9:.1f} ns; instra_ctrl enables the loop at cycle {release_cycle}, "
              f"{LOCK_CYCLES} cycles in the resistive mode"
              + (f", then force mirror at cycle {mirror_cycle} and {FALLBACK_CYCLES} on the mirror" if mirror else ""),
              flush=True)
        lines = run_logic(found, folder, release_cycle, mirror_cycle)
        plan = {"time": PLAN_TIME, "pre_roll": LOGIC_PRE_ROLL, "offset": offset, "guess": guess}
        run, cpu, used = transient(found, deck_timing, folder, ladder(t_max), clock, f"locked_{name}",
                                   f"Transistor run, fb {name}",
                                   extra=("lock", "hold", TAIL_GATE, TAIL_CURRENT, "xcore.vring", "xcore.vbn"),
                                   vstart=vstart, logic=lines, ref_edges=[edge for edge in edges if edge < PLAN_TIME],
                                   plan=plan, **transistor_start(found))
        preset_off(run, vdd, name)
        print_supply_node(run, name)
        placed = placement(run, vdd, offset, name)
        timing = run_times(placed["ref_edge"], mirror)
        if timing["t_stop"] > deck_timing["t_stop"]:
            raise sim.SimulationError(f"the {name} run placed its first counted edge at "
                                      f"{placed['ref_edge'] * 1e9:.4f} ns, after the latest it ran for")
        ran = measure.crossings(run["time"], run["ref"], vdd / 2)
        ran = ran[ran < timing["t_stop"]]
        if cosim.release_cycle_for(ran, LOGIC_RESET, placed["ref_edge"] - PERIOD) != release_cycle:
            raise sim.SimulationError(f"the {name} run's reference enabled the loop on another cycle than planned")

        # Lock must rise on the edge that ends the windows and stay high to the end
        ref_edge = timing["ref_edge"]
        lock_start = ref_edge + (LOCK_WINDOW[0] * LOCK_WINDOW[1] + 0.5) * PERIOD
        rise, held = logic_lock(run["time"], run["lock"], vdd, lock_start, timing["t_stop"] - PERIOD / 4)
        print(f"instra_ctrl in the {name} run: lock rose at {rise * 1e9:.2f} ns, "
              f"{(rise - ref_edge) / PERIOD:.2f} cycles after the first counted edge, and "
              f"{'stayed high' if held else 'was low'} from cycle {LOCK_WINDOW[0] * LOCK_WINDOW[1] + 0.5:.1f} to the "
              "end", flush=True)
        setup = dict(found, **placed)
        setup.update(timing, release_cycle=release_cycle, mirror_cycle=mirror_cycle, vstart=vstart, static=static,
                     t_max=used, cpu_s=cpu, lock_rise=rise, lock_held=held)
        (folder / f"locked_{name}.json").write_text(json.dumps(setup, indent=1) + "\n")
        runs.append((run, setup))
    return analyse_locked(*runs[0], *runs[1])


def print_supply_node(run, name):
    """Print vring and vbn of a transistor run at its start, at vbn's release and at its end."""
    times = (run["time"][0], VBN_RELEASE, run["time"][-1])
    values = [(np.interp(time, run["time"], run["xcore.vring"]), np.interp(time, run["time"], run["xcore.vbn"]))
              for time in times]
    print(f"vring and vbn in the {name} run: " + ", ".join(
        f"{vring:.4f} and {vbn:.4f} V at {time * 1e9:.1f} ns" for time, (vring, vbn) in zip(times, values)),
        flush=True)


def run_times(ref_edge, mirror):
    """A transistor run's release, mode switch and stop from its first counted edge; without the mirror the switch
    falls after the stop."""
    timing = {"ref_edge": ref_edge, "ref_delay": (ref_edge - loopdeck.EDGE / 2) % PERIOD,
              "t_release": ref_edge - PERIOD / 2, "t_switch": ref_edge + (LOCK_CYCLES - 0.5) * PERIOD}
    if mirror:
        timing["t_stop"] = timing["t_switch"] + (FALLBACK_CYCLES + 0.25) * PERIOD
    else:
        timing["t_stop"] = ref_edge + (LOCK_CYCLES + 0.25) * PERIOD
        timing["t_switch"] = timing["t_stop"] + PERIOD
    return timing


def placement(run, vdd, offset, name):
    """Where a transistor run placed its reference, checked against the plan that its own record gives.

    Returns the first counted edge, the predicted and the actual first fb edge after LOGIC_PRE_ROLL, and the ring's
    frequency from fb's last three periods before the release.
    """
    fb_edges = measure.crossings(run["time"], run["fb"], vdd / 2)
    known = fb_edges[fb_edges < PLAN_TIME][-2:]
    if known.size < 2:
        raise sim.SimulationError(f"the {name} run has no fb period before {PLAN_TIME * 1e9:.1f} ns")
    period = known[1] - known[0]
    predicted = float(known[1] + math.ceil((LOGIC_PRE_ROLL - known[1]) / period) * period)
    ref_edges = measure.crossings(run["time"], run["ref"], vdd / 2)
    own = ref_edges[ref_edges > PLAN_TIME]
    wanted = predicted - offset - PERIOD
    if own.size < 2 or abs(own[0] - wanted) > PLACE_TOLERANCE:
        found = f"at {own[0] * 1e9:.4f} ns" if own.size else "nowhere"
        raise sim.SimulationError(f"the {name} run placed its reference {found}, not at {wanted * 1e9:.4f} ns")
    ref_edge = float(own[1])
    f_start = steady_frequency(fb_edges, ref_edge - PERIOD / 2)
    first = float(fb_edges[fb_edges > LOGIC_PRE_ROLL][0])
    print(f"The {name} run placed its reference at {PLAN_TIME * 1e9:.1f} ns from fb's period of {period * 1e9:.4f} ns "
          f"before it: first fb edge after {LOGIC_PRE_ROLL * 1e9:.1f} ns predicted at {predicted * 1e9:.4f} ns, at "
          f"{first * 1e9:.4f} ns in the run ({(first - predicted) * 1e12:+.2f} ps); first counted edge at "
          f"{ref_edge * 1e9:.4f} ns; ring at {f_start / 1e9:.4f} GHz before the release", flush=True)
    return {"ref_edge": ref_edge, "planned_fb": predicted, "first_fb": first, "f_start": f_start}


def free_edges(run, setup):
    """Ref edges, offsets and slips of a transistor run, and where its first fb edge after release would fall
    without the pump (from its last fb edge before release and the ring's frequency)."""
    ref_edges, fb_edges, offsets, slips = pair_edges(run, setup["vdd"], setup["t_release"], setup["t_stop"])
    before = fb_edges[fb_edges < setup["t_release"]]
    if before.size == 0:
        raise sim.SimulationError("the transistor run has no fb edge before the pump starts")
    return ref_edges, offsets, slips, before[-1] + N / setup["f_start"]


def analyse_locked(late_run, late, early_run, early):
    """Count, correction sign, the model's agreement, fallback, spur and power of the two transistor runs."""
    late_edges, late_offsets, late_slips, late_free = free_edges(late_run, late)
    early_edges, early_offsets, early_slips, early_free = free_edges(early_run, early)
    resistive = late_edges < late["t_switch"]
    if resistive.sum() != LOCK_CYCLES or (~resistive).sum() < FALLBACK_CYCLES or early_edges.size != LOCK_CYCLES:
        raise sim.SimulationError(f"the transistor runs hold {resistive.sum()} and {early_edges.size} cycles before "
                                  f"the switch and {(~resistive).sum()} after it, against {LOCK_CYCLES} and "
                                  f"{FALLBACK_CYCLES}")

    # The response to the step: half the difference of the two runs
    step = ((late_free - late_edges[0]) - (early_free - early_edges[0])) / 2
    response = (late_offsets[:LOCK_CYCLES] - early_offsets) / 2
    params = loop_params(late, F_TARGET)
    modelled = loop.settle(params, step, LOCK_CYCLES, f_start_hz=F_TARGET).error
    print(f"Step {step * 1e12:+.2f} ps, half the difference of the free-running fb edges less the reference edges; "
          f"the two runs' free-running edges lie {(late_free - early_free) * 1e12:+.2f} ps apart (at maximum steps of "
          f"{late['t_max'] * 1e12:.1f} and {early['t_max'] * 1e12:.1f} ps)", flush=True)
    for cycle in range(len(late_offsets)):
        mirror = cycle >= LOCK_CYCLES
        line = f"  cycle {cycle:2d}: fb late {late_offsets[cycle] * 1e12:8.2f} ps"
        if not mirror:
            line += (f", fb early {early_offsets[cycle] * 1e12:8.2f} ps, response {response[cycle] * 1e12:7.2f} ps, "
                     f"model {modelled[cycle] * 1e12:7.2f} ps")
        print(line + (" (mirror)" if mirror else ""))

    # One fb edge for each ref edge, and a pump correction of the right sign
    count_right = int(not late_slips.any() and not early_slips.any())

    def early_vctrl(run, edges):
        inside = (run["time"] >= edges[0]) & (run["time"] < edges[3])
        return float(np.mean(run["vctrl"][inside]))

    moved = (early_vctrl(late_run, late_edges) - early_vctrl(early_run, early_edges)) / 2
    sign_right = correction_right(step, moved, response[0], response[-1])
    print(f"Count: {late_edges.size} and {early_edges.size} ref edges, "
          f"{'one fb edge each' if count_right else 'slips'}; correction: vctrl moved {moved * 1e3:+.3f} mV over the "
          f"first three cycles for a step of {step * 1e12:+.1f} ps, and the response went from "
          f"{response[0] * 1e12:+.1f} to {response[-1] * 1e12:+.1f} ps ({'right' if sign_right else 'wrong'} sign)",
          flush=True)
    after = ~resistive
    figures = {"count_right": count_right, "sign_right": sign_right,
               "logic_lock": int(late["lock_held"] and early["lock_held"]),
               "model_error_pct": measure.model_error_pct(response, modelled, step),
               "fallback_locked": measure.lock_decision(late_offsets[after][:FALLBACK_CYCLES],
                                                        late_slips[after][:FALLBACK_CYCLES], cycles=FALLBACK_CYCLES)}
    spans = span_figures(late_run, late["vdd"], late["kvco"], late_edges[1], late["t_switch"])
    figures.update(spur_dbc=spans["spur_dbc"], power_mw=spans["power_mw"])

    # Check that the tail bias held its operating point through the resistive cycles of each run
    for name, run, setup, edges in (("late", late_run, late, late_edges), ("early", early_run, early, early_edges)):
        if TAIL_GATE in run and TAIL_CURRENT in run:
            held = tail_held(run, setup, (edges[1], edges[LOCK_CYCLES - 1]), name, power=name == "late")
            figures.update({f"{key}_{name}": value for key, value in held.items()})
    return figures


def cycle_means(time, values, edges):
    """The time average of values over each interval between successive edges."""
    means = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"no samples between the edges at {first:.4g} and {last:.4g} s")
        means.append(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.array(means)


def settled_from(distances, tolerance):
    """The index of the first of the trailing values that all lie within tolerance, or None when the last does not."""
    outside = np.flatnonzero(np.abs(distances) > tolerance)
    if outside.size and outside[-1] == len(distances) - 1:
        return None
    return int(outside[-1]) + 1 if outside.size else 0


def tail_held(run, setup, window, name, power=False):
    """The tail gate and the tail current of a transistor run against their operating points at the trim code.

    Each reference cycle's mean is taken, so that the LO's ripple drops out, and both must hold by TAIL_RULE over
    the window (first and last ref edge, s). power marks the run whose window gives power_mw. Returns the largest
    distances (%) and 1 when both held, else 0.
    """
    edges = measure.crossings(run["time"], run["ref"], setup["vdd"] / 2)
    edges = edges[edges <= window[1] + 1e-15]
    inside = edges[:-1] >= window[0] - 1e-15
    if np.count_nonzero(inside) < 1:
        raise sim.SimulationError(f"the {name} run has no reference cycle in its window")
    tolerance = f"{TAIL_TOLERANCE * 100:.0f} %"
    found, parts = {}, []
    for key, label, values, point, unit, scale in (
            ("tail_gate", "tail gate", run[TAIL_GATE], setup["main_top"], "V", 1.0),
            ("tail_current", "tail current", run[TAIL_CURRENT], setup["tail_current"], "mA", 1e3)):
        distances = cycle_means(run["time"], values, edges) / point - 1
        start = settled_from(distances, TAIL_TOLERANCE)
        window_part = 100 * distances[inside]
        found[f"{key}_pct"] = float(np.max(np.abs(window_part)))
        since = "never" if start is None else f"from {edges[start] * 1e9:.1f} ns"
        parts.append(f"{label} {point * scale:.4f} {unit} at the operating point, within {tolerance} {since}, "
                     f"{window_part.min():+.2f} to {window_part.max():+.2f} % over the window")
    found["tail_held"] = int(all(found[f"{key}_pct"] <= 100 * TAIL_TOLERANCE for key in ("tail_gate", "tail_current")))
    print(f"Tail bias in the {name} run over the {np.count_nonzero(inside)} reference cycles from "
          f"{window[0] * 1e9:.1f} to {window[1] * 1e9:.1f} ns: " + "; ".join(parts)
          + f" ({'held' if found['tail_held'] else 'not held'})", flush=True)
    if not found["tail_held"]:
        print(f"Note: the tail bias of the {name} run left its operating point by more than {tolerance} in the window"
              + (", so power_mw carries that offset" if power else ""), flush=True)
    return found


def correction_right(step, moved, first, last):
    """1 when a phase step (fb late when positive) moved vctrl its way and the error shrank, else 0.

    A late fb edge asks for a faster ring, so the pump raises vctrl; moved is the change of vctrl's mean (V), first
    and last the errors from the settled offset at the first and last resistive cycle (s).
    """
    values = [step, moved, first, last]
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) for value in values):
        raise ValueError(f"the correction needs four finite numbers, got {values}")
    if step == 0 or first == 0:
        raise ValueError("a correction needs a nonzero step")
    return int(np.sign(moved) == np.sign(step) and np.sign(first) == np.sign(step) and abs(last) < abs(first))


def combine(settling, locked, stepped=True):
    """The loop rows from the settling run and the transistor run, with the supply step's where stepped."""
    step_keys = ("step_slips", "step_lock_held", "step_vctrl_margin_mv") if stepped else ()
    for name, figures, keys in (("settling", settling, ("locked", "phase_error_ps", "spur_dbc") + step_keys),
                                ("transistor", locked, ("count_right", "sign_right", "logic_lock", "fallback_locked",
                                                        "spur_dbc", "model_error_pct", "power_mw"))):
        missing = [key for key in keys if key not in figures or not math.isfinite(figures[key])]
        if missing:
            raise ValueError(f"the {name} run has no {', '.join(missing)}")
    figures = {
        "locked": int(settling["locked"] and locked["count_right"] and locked["sign_right"] and locked["logic_lock"]),
        "fallback_locked": int(locked["fallback_locked"]),
        "phase_error_ps": settling["phase_error_ps"],
        "spur_dbc": max(settling["spur_dbc"], locked["spur_dbc"]),
        "model_error_pct": locked["model_error_pct"],
        "power_mw": locked["power_mw"],
    }
    figures.update({key: settling[key] for key in step_keys})
    return figures


def two_runs(found, folder, t_max, clock, stepped=True):
    """The loop figures in the two-run form, each named by its run."""
    settling = settling_run(found, folder, clock, stepped)
    found = dict(found, feed_start=feed_start(found, folder / "feed"))
    locked = locked_run(found, settling, folder, t_max, clock)
    figures = combine(settling, locked, stepped)
    print(f"locked: settling run {settling['locked']} (32-cycle window within 50 ps), transistor run count "
          f"{locked['count_right']} and correction {locked['sign_right']}; fallback_locked: transistor run, "
          f"{FALLBACK_CYCLES} cycles on the mirror; phase_error_ps: settling run; spur_dbc: the worse of the "
          f"settling run ({settling['spur_dbc']:.2f} dBc) and the transistor run ({locked['spur_dbc']:.2f} dBc); "
          "model_error_pct and power_mw: transistor run"
          + ("; step_slips, step_lock_held and step_vctrl_margin_mv: settling run after its supply step" if stepped
             else ""), flush=True)
    return figures, settling, locked


def report(figures):
    print(f"locked = {figures['locked']}")
    print(f"fallback_locked = {figures['fallback_locked']}")
    print(f"phase_error_ps = {figures['phase_error_ps']:.3f}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}")
    print(f"model_error_pct = {figures['model_error_pct']:.2f}")
    print("power_mw sums the currents of vdd and vdda, with the bias generator's reference currents from vdd")
    print(f"power_mw = {figures['power_mw']:.3f}")
    if "step_slips" in figures:
        print(f"step_slips = {figures['step_slips']}")
        print(f"step_lock_held = {figures['step_lock_held']}")
        print(f"step_vctrl_margin_mv = {figures['step_vctrl_margin_mv']:.2f}")


def reanalyse(folder):
    """Hand use: the figures of an earlier run folder, from its loop.json and loop.dat."""
    folder = Path(folder)
    setup = json.loads((folder / "loop.json").read_text())
    run = sim.read_table(folder / "loop.dat", ["ref", "fb", "vctrl", "supply", "analog"], until=setup["t_stop"])
    figures = analyse(run, setup, folder)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    report(figures)


def main():
    parser = argparse.ArgumentParser(description="block parameters, the loop model, then the closed transistor loop")
    parser.add_argument("--model-only", action="store_true", help="stop after the model (the model bench)")
    parser.add_argument("--step", type=float, help="hand runs only: maximum time step (s)")
    parser.add_argument("--parameters", metavar="FILE", help="hand runs only: block parameters of an earlier run")
    parser.add_argument("--folder", help="hand runs only: work folder")
    parser.add_argument("--cycles", type=int, help="hand runs only: stop after this many cycles, unmeasured")
    parser.add_argument("--whole", action="store_true", help="hand runs only: the whole transistor run at any corner")
    parser.add_argument("--swap", default="", help="hand runs only: blocks to replace by their behavioural models")
    parser.add_argument("--supply-step", action="store_true",
                        help=f"hand runs only: step the supply once the run has settled and go on for {STEP_CYCLES} "
                             f"cycles, in the whole run before the mode switch, and in the settling run at any process")
    parser.add_argument("--hold", type=float, metavar="NS",
                        help=f"hand runs only: hold the preset this long before the whole run's release "
                             f"(default {T_HOLD * 1e9:.0f} ns)")
    parser.add_argument("--startup", metavar="FILE",
                        help="hand runs only: take the whole run's start-up from an earlier preset-held run of the "
                             "same deck (its wrdata file) instead of running it")
    parser.add_argument("--analyse", metavar="FOLDER", help="hand use: measure an earlier run folder again")
    args = parser.parse_args()
    if args.analyse:
        reanalyse(args.analyse)
        return
    hand = (args.step or args.parameters or args.folder or args.cycles or args.whole or args.swap or args.supply_step
            or args.hold or args.startup)
    if args.supply_step and (args.cycles or args.model_only):
        raise ValueError("--supply-step goes with a whole run or the two runs, without --cycles or --model-only")
    if hand and os.environ.get("SIGNOFF_NETLIST"):
        raise sim.SimulationError("the time step, the parameters and the folder are the bench's own under signoff")

    corner = sim.corner_name()
    conditions = sim.conditions()
    step = args.step or max_step()
    vdd = conditions["vdd"]
    vpreset = round(0.6 * vdd, 4)
    folder = Path(args.folder) if args.folder else sim.work_folder("model" if args.model_only else "loop")
    folder.mkdir(parents=True, exist_ok=True)
    clock = Clock()
    print(f"{'Model' if args.model_only else 'Loop'} bench at corner {corner} ({conditions['process']}, "
          f"{conditions['temp']:g} C), vdd {vdd} V, preset {vpreset} V", flush=True)

    # Measure the blocks and run the linear model
    stepped = args.supply_step or conditions["process"] in STEP_PROCESSES
    if args.parameters:
        found = json.loads(Path(args.parameters).read_text())
        print(f"Block parameters taken from {args.parameters}", flush=True)
    else:
        found = block_parameters(folder, vdd, vpreset, clock, whole_table=args.model_only,
                                 supply=args.model_only or args.whole or stepped)
    (folder / "parameters.json").write_text(json.dumps(found, indent=1) + "\n")
    bandwidth, margin = loop.bandwidth_and_margin(loop_params(found))
    print(f"Model: bandwidth {bandwidth / 1e6:.2f} MHz, phase margin {margin:.1f} deg", flush=True)
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")
    if args.model_only:
        figures = model_figures(found, folder)
        noise = jitterlib.estimate(found, folder / "jitter")
        spent = Clock.now()
        print(f"Model bench took {spent:.0f} s ({spent / 60:.1f} min) of simulator CPU in all")
        print(f"lock_time_us = {figures['lock_time_us']:.4f}")
        print(f"bands_miscounted = {found['bands_miscounted']}")
        print(f"hold_level_mv = {found['hold_level_mv']:.1f}")
        print(f"area_um2 = {figures['area_um2']:.1f}")
        print(f"jitter_ps = {noise['jitter_ps']:.4f}")
        print(f"supply_spur_10m_dbc = {figures['supply_spur_10m_dbc']:.2f}")
        print(f"supply_spur_50m_dbc = {figures['supply_spur_50m_dbc']:.2f}")
        return

    print(f"Settling rule: {SETTLING_RULE}", flush=True)
    print(f"Tail bias rule: {TAIL_RULE}", flush=True)
    if args.whole or conditions["process"] in WHOLE_RUN_PROCESSES:
        figures = whole_run(found, folder, step, clock, args, corner)
        if figures is None:
            return
    else:
        if stepped and found.get("supply_held"):
            raise ValueError("the block parameters hold no supply response, which a supply step needs")
        figures, settling, locked = two_runs(found, folder, step, clock, stepped)
        (folder / "runs.json").write_text(json.dumps({"settling": settling, "transistors": locked}, indent=1) + "\n")
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    print(f"Loop bench took {Clock.now():.0f} s of ngspice CPU in all")
    report(figures)


def whole_run(found, folder, step, clock, args, corner):
    """Hand runs: the whole transistor loop from the preset, to its settling rule and across the mode switch."""
    swapped = [name for name in args.swap.split(",") if name]
    found = dict(found, feed_start=feed_start(found, folder / "feed"))
    hold = args.hold * 1e-9 if args.hold else T_HOLD
    if args.startup:
        f_start, first_fb = earlier_startup(args.startup, found["vdd"], hold)
    else:
        f_start, first_fb = startup(found, folder, step, clock, swapped, hold)

    # After a short hold the ring is still moving toward its settled frequency at the preset with vring's time
    # constant. A hold of several time constants of vring and the feed leaves it settled where the run releases it.
    f_settled = found["f_band"] if hold <= T_HOLD else None
    timing = plan(found, f_start, first_fb, f_settled=f_settled)
    supply_step = None
    if args.supply_step:
        # Step the supply where the mode switch was planned and move the switch STEP_CYCLES later
        change = step_change(found["vdd"])
        supply_step = (timing["t_switch"] + PERIOD / 4, change)
        timing.update(t_step=supply_step[0], step_change=change, t_switch=timing["t_switch"] + STEP_CYCLES * PERIOD,
                      t_stop=timing["t_stop"] + STEP_CYCLES * PERIOD)
        print(f"Supply step {change * 1e3:+.0f} mV (vdd {found['vdd']} V) at {timing['t_step'] * 1e9:.1f} ns. Step "
              f"rule: {STEP_RULE}", flush=True)
    if args.cycles:
        timing["t_stop"] = timing["t_switch"] = timing["ref_edge"] + (args.cycles - 0.5) * PERIOD
    print(f"Release at {timing['t_release'] * 1e9:.3f} ns, first reference edge at {timing['ref_edge'] * 1e9:.4f} ns "
          f"({timing['phase'] * 1e12:+.0f} ps); the model meets the rule at cycle {timing['model_held']}, so the run "
          f"holds {timing['cycles']} cycles before the mode switch at {timing['t_switch'] * 1e9:.1f} ns and stops at "
          f"{timing['t_stop'] * 1e9:.1f} ns, maximum step {step * 1e12:.1f} ps", flush=True)
    marks = {}
    run, cpu, step = transient(found, timing, folder, (step,), clock, "loop", "Closed loop", swapped=swapped,
                               **transistor_start(found), supply_step=supply_step, marks=marks)
    setup = dict(found, **timing, f_start=f_start, first_fb=first_fb, t_max=step, cpu_s=cpu, corner=corner,
                 hold=hold, f_settled=f_settled)
    if supply_step:
        setup.update(cpu_before_step=marks["before"],
                     cpu_after_step=None if marks["before"] is None else marks["total"] - marks["before"])
    (folder / "loop.json").write_text(json.dumps(setup, indent=1) + "\n")
    if args.cycles:
        return None
    return analyse(run, setup, folder)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, RuntimeError, ImportError) as problem:
        print(f"Loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)

"""Drain capacitance of one fin, with and without junction geometry"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import sim  # noqa: E402

# Layout rules of the kit's design rule manual, in metres
FIN_PITCH = 27e-9        # FIN.S.1, exact vertical fin pitch; ACTIVE.W.2 steps the active width by the same 27 nm
GATE_PITCH = 54e-9       # GATE.S.1, exact horizontal gate pitch
GATE_WIDTH = 20e-9       # GATE.W.1, exact horizontal gate width

# One source or drain lies between two gates, so it is as long as the gate spacing
CONTACT_LENGTH = GATE_PITCH - GATE_WIDTH
AREA_PER_FIN = FIN_PITCH * CONTACT_LENGTH
PERIMETER_PER_FIN = FIN_PITCH
PERIMETER_ENDS = 2 * CONTACT_LENGTH

DEVICES = (("nmos_lvt", "20n"), ("nmos_lvt", "40n"), ("pmos_lvt", "20n"), ("pmos_lvt", "40n"))
WIDE = 11
FREQUENCY = 1e9
CORNERS = ("tt", "ss", "ff")


def geometry(nfin):
    """Instance parameters for a single-finger device of nfin fins.

    The island is nfin fin pitches wide and one gate spacing long. Its perimeter leaves out the edge
    along the gate, since BSIM-CMG has its own gate-edge term (CJSWGS, zero on the kit's cards).
    """
    if not (isinstance(nfin, int) and nfin >= 1):
        raise ValueError(f"nfin must be a whole number of at least 1, got {nfin!r}")
    area = nfin * AREA_PER_FIN
    perimeter = nfin * PERIMETER_PER_FIN + PERIMETER_ENDS
    return f"asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"


def deck(corner):
    """Every device with its drain at 0 and at vdd, bare and with geometry, each on a drain source of its own.

    The gate sits on the source, so the device is off. A wide twin gives the capacitance that each further fin
    adds, without the two ends of the island.
    """
    lines = ["* Drain capacitance of one fin", sim.header(corner), "Vdd vdd 0 {vdd}"]
    names = []
    for model, length in DEVICES:
        rail = "0" if model.startswith("n") else "vdd"
        for drain in ("0", "vdd"):
            for fins in (1, WIDE):
                for extra, label in (("", "bare"), (geometry(fins), "junction")):
                    name = f"{model[0]}{length[:2]}_{drain}_{fins}_{label}"
                    lines += [f"Vd{name} d{name} 0 dc {{{drain}}} ac 1",
                              f"N{name} d{name} {rail} {rail} {rail} {model} l={length} nfin={fins} {extra}".rstrip()]
                    names.append(name)
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for name in names:
        lines += [f"let current_{name} = imag(i(vd{name}))", f"echo capacitance {name} $&current_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines), names


def measure(corner, folder):
    """Capacitance in farads for each device, from the drain current at 1 GHz."""
    text, names = deck(corner)
    log = sim.run(text, folder, f"junction_{corner}")
    found = dict(re.findall(rf"(?m)^capacitance (\S+) ({sim.NUMBER})\s*$", log))
    missing = [name for name in names if name not in found]
    if missing:
        raise sim.SimulationError(f"no capacitance printed for {missing} at {corner}")

    # The source delivers -j w C into the drain, so the current through it is negative imaginary
    capacitance = {name: -float(found[name]) / (2 * math.pi * FREQUENCY) for name in names}
    for name, value in capacitance.items():
        if not 0 < value < WIDE * 1e-16:
            raise sim.SimulationError(f"{name} at {corner} reads {value:.3g} F, not a one-fin capacitance")
    return capacitance


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    arguments = parser.parse_args()
    folder = sim.ROOT / "build" / "sizing" / "junction"

    # Print the geometry
    print(f"Source and drain length {CONTACT_LENGTH * 1e9:.0f} nm (GATE.S.1 less GATE.W.1)")
    print(f"Junction area {AREA_PER_FIN * 1e18:.0f} nm2 a fin, perimeter {PERIMETER_PER_FIN * 1e9:.0f} nm a fin "
          f"plus {PERIMETER_ENDS * 1e9:.0f} nm for the two ends")
    print(f"One fin: {geometry(1)}")

    # Measure each corner
    print("Capacitance in aF: one fin bare and with geometry, then each further fin of a wide device")
    print(f"{'corner':>6} {'device':>12} {'drain':>6} {'bare':>7} {'with':>7} {'added':>7} "
          f"{'fin bare':>9} {'fin with':>9} {'fin added':>10}")
    for corner in arguments.corners:
        capacitance = measure(corner, folder)
        for model, length in DEVICES:
            for drain in ("0", "vdd"):
                stem = f"{model[0]}{length[:2]}_{drain}"
                bare, junction = capacitance[f"{stem}_1_bare"], capacitance[f"{stem}_1_junction"]
                fin_bare = (capacitance[f"{stem}_{WIDE}_bare"] - bare) / (WIDE - 1)
                fin_junction = (capacitance[f"{stem}_{WIDE}_junction"] - junction) / (WIDE - 1)
                figures = [bare, junction, junction - bare, fin_bare, fin_junction, fin_junction - fin_bare]
                print(f"{corner:>6} {model + ' ' + length:>12} {drain:>6} "
                      + " ".join(f"{value * 1e18:{width}.1f}" for value, width in zip(figures, (7, 7, 7, 9, 9, 10))),
                      flush=True)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        print(f"Junction run failed: {error}", file=sys.stderr)
        sys.exit(1)

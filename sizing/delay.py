"""Starved inverter delay tables for the ring oscillator"""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import sim  # noqa: E402

INVERTER_FINS = (48, 96)
FOOTER_FINS = ((16, 24), (24, 40), (32, 64))
FOOTER_GATES = (0.0, 0.34, 0.42, 0.53)
LOADS_FF = (100, 150, 200, 300)
LENGTH = "40n"
PERIOD = 2e-9
EDGE = 20e-12
RING_FREQUENCY = 2e9
COLUMNS = ["inverter_nfin", "control_nfin", "always_on_nfin", "control_v", "load_ff", "fall_ps", "rise_ps", "delay_ps",
           "charge_fc", "current_2ghz_ua"]


def points():
    return [(inverter, footer, gate, load) for inverter in INVERTER_FINS for footer in FOOTER_FINS
            for gate in FOOTER_GATES for load in LOADS_FF]


def stage(index, inverter, footer, gate, load, source):
    """An inverter over a control footer and an always-on footer, loaded by a capacitor.

    Each stage has a supply of its own, so that its charge can be measured.
    """
    control, always_on = footer
    lines = [
        f"Vs{index} s{index} 0 {{vdd}}",
        f"Np{index} y{index} {source} s{index} s{index} pmos_lvt l={LENGTH} nfin={inverter}",
        f"Nn{index} y{index} {source} f{index} 0 nmos_lvt l={LENGTH} nfin={inverter}",
        f"Nc{index} f{index} g{index} 0 0 nmos_lvt l={LENGTH} nfin={control}",
        f"Na{index} f{index} vdd 0 0 nmos_lvt l={LENGTH} nfin={always_on}",
        f"Vg{index} g{index} 0 {gate}",
        f"Cl{index} y{index} 0 {load}f",
    ]
    return lines


def deck(corner):
    """Every point in one deck: a shaping stage gives the device under test a ring-like input edge."""
    half = PERIOD / 2 - EDGE
    lines = ["* Starved inverter delay", sim.header(corner), "Vdd vdd 0 {vdd}",
             f"Vin src 0 PULSE(0 {{vdd}} 100p {EDGE} {EDGE} {half} {PERIOD})", "Rin src in 100"]
    measured = []
    for index, (inverter, footer, gate, load) in enumerate(points()):
        lines += stage(f"a{index}", inverter, footer, gate, load, "in")
        lines += stage(f"b{index}", inverter, footer, gate, load, f"ya{index}")

        # Measure the second cycle, since the first starts from the operating point
        start, stop = PERIOD, 2 * PERIOD
        lines += [
            f".meas tran fall{index} trig v(ya{index}) val={{vdd/2}} rise=2 targ v(yb{index}) val={{vdd/2}} fall=2",
            f".meas tran rise{index} trig v(ya{index}) val={{vdd/2}} fall=2 targ v(yb{index}) val={{vdd/2}} rise=2",
            f".meas tran charge{index} integ i(Vsb{index}) from={start} to={stop}",
        ]
        measured += [f"fall{index}", f"rise{index}", f"charge{index}"]
    lines += [".option method=trap", f".tran 1p {2.2 * PERIOD} 0 1p", ".end"]
    return "\n".join(lines), measured


def table(corner, folder):
    text, measured = deck(corner)
    values = sim.measures(sim.run(text, folder, f"delay_{corner}"), measured)
    rows = []
    for index, (inverter, footer, gate, load) in enumerate(points()):
        fall, rise = values[f"fall{index}"] * 1e12, values[f"rise{index}"] * 1e12
        charge = -values[f"charge{index}"] * 1e15
        rows.append([inverter, *footer, gate, load, round(fall, 2), round(rise, 2),
                     round((fall + rise) / 2, 2), round(charge, 2), round(charge * 1e-15 * RING_FREQUENCY * 1e6, 1)])
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    arguments = parser.parse_args()
    output = sim.ROOT / "build" / "sizing"
    output.mkdir(parents=True, exist_ok=True)

    # Run the corners two at a time
    def one(corner):
        print(f"Sweeping {len(points())} starved inverters at {corner}", flush=True)
        return corner, table(corner, output / corner)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, arguments.corners))

    # Print and write each table
    for corner, rows in results:
        path = output / f"delay_{corner}.csv"
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows(rows)
        print(f"\nCorner {corner}, written to {path}")
        print(" ".join(f"{name:>15}" for name in COLUMNS))
        for row in rows:
            print(" ".join(f"{value:>15}" for value in row))


if __name__ == "__main__":
    main()

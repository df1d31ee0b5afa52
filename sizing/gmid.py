"""gm/ID table of nmos_lvt and pmos_lvt"""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import sim  # noqa: E402

DEVICES = [("nmos_lvt", 20), ("nmos_lvt", 40), ("pmos_lvt", 20), ("pmos_lvt", 40)]
STEP = 0.005
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsext", "cgdext")
COLUMNS = ["device", "l_nm", "vgs", "id_per_fin_ua", "gm_id", "gds_per_fin_us", "gm_gds", "ft_ghz"]


def deck(corner):
    vdd = sim.corner_table(corner)["vdd"]
    lines = ["* gm/ID sweep", sim.header(corner), f"Vdd vdd 0 {vdd}", f"Vhalf half 0 {vdd / 2}",
             "Vgs gs 0 0", "Egp gp vdd gs 0 -1"]
    saves = []

    # bias one fin of each device, drain at vdd/2
    for index, (model, length) in enumerate(DEVICES):
        name = f"Ndut{index}"
        if model.startswith("n"):
            lines.append(f"{name} half gs 0 0 {model} l={length}n nfin=1")
        else:
            lines.append(f"{name} half gp vdd vdd {model} l={length}n nfin=1")
        saves += [f"@{name.lower()}[{quantity}]" for quantity in QUANTITIES]

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves), f"dc vgs 0 {vdd} {STEP}",
              "wrdata gmid.txt " + " ".join(saves), "rusage time", ".endc", ".end"]
    return "\n".join(lines), saves


def table(corner, folder):
    text, saves = deck(corner)
    sim.run(text, folder, f"gmid_{corner}")
    columns = sim.read_table(folder / "gmid.txt", saves)
    vgs, values = columns["time"], [columns[name] for name in saves]
    rows = []
    for index, (model, length) in enumerate(DEVICES):
        ids, gm, gds, cgg, cgs_ext, cgd_ext = (np.abs(values[index * len(QUANTITIES) + k]) for k in range(len(QUANTITIES)))
        for point in range(len(vgs)):
            if ids[point] < 1e-12:
                continue
            ft = gm[point] / (2 * math.pi * (cgg[point] + cgs_ext[point] + cgd_ext[point]))
            rows.append([model, length, round(vgs[point], 4), ids[point] * 1e6, gm[point] / ids[point],
                         gds[point] * 1e6, gm[point] / gds[point], ft / 1e9])
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--every", type=float, default=0.05, help="printed vgs step in V")
    arguments = parser.parse_args()
    out = sim.ROOT / "build" / "sizing"

    for corner in arguments.corners:
        print(f"sweeping {corner}", flush=True)
        rows = table(corner, out / corner)
        path = out / f"gmid_{corner}.csv"
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows(rows)

        # print a coarse view
        print(f"{'device':9} {'l':>3} {'vgs':>5} {'uA/fin':>8} {'gm/ID':>6} {'gds uS':>7} {'gm/gds':>6} {'ft GHz':>7}")
        for row in rows:
            if abs(row[2] / arguments.every - round(row[2] / arguments.every)) < 1e-6 and row[2] > 0:
                print(f"{row[0]:9} {row[1]:>3} {row[2]:5.2f} {row[3]:8.3f} {row[4]:6.1f} {row[5]:7.3f} {row[6]:6.1f} {row[7]:7.1f}")
        print(f"wrote {path.relative_to(sim.ROOT)}", flush=True)


if __name__ == "__main__":
    main()

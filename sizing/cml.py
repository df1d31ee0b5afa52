"""gm/ID table of nmos_lvt for the CML stages."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import sim  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LENGTHS = ("20n", "40n")
STEP_V = 0.005
TOP_V = 0.75
SHOWN_V = (0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60)


def deck(corner):
    """One fin of each length, swept in vgs at vds = vdd/2."""
    devices = "\n".join(f"Nfin{index} d{index} g 0 0 nmos_lvt l={length} nfin=1\nVd{index} d{index} 0 {{vdd/2}}"
                        for index, length in enumerate(LENGTHS))
    saved = " ".join(f"@nfin{index}[{name}]" for index in range(len(LENGTHS)) for name in ("ids", "gm", "cgg"))
    return f"""* nmos_lvt gm/ID sweep at {corner}
{sim.header(corner)}
Vg g 0 0
{devices}
.control
set wr_singlescale
set wr_vecnames
save {saved}
dc vg 0 {TOP_V} {STEP_V}
wrdata table.txt {saved}
.endc
.end
"""


def sweep(corner, folder):
    """Rows of vgs, then ID per fin, gm/ID and ft for each length."""
    sim.run(deck(corner), folder, f"gmid_{corner}")
    names = [f"{name}{index}" for index in range(len(LENGTHS)) for name in ("ids", "gm", "cgg")]
    table = sim.read_table(folder / "table.txt", names)
    vgs, rows = table["time"], []
    for index in range(len(LENGTHS)):
        current, gm, cgg = (table[f"{name}{index}"] for name in ("ids", "gm", "cgg"))
        current = np.maximum(current, 1e-15)
        rows.append((current, gm / current, gm / (2 * math.pi * cgg)))
    return vgs, rows


def write(corner, vgs, rows, folder):
    header = ["vgs_v"] + [f"{name}_l{length}" for length in LENGTHS for name in ("id_ua_per_fin", "gm_id", "ft_ghz")]
    table = [vgs] + [column for current, ratio, ft in rows for column in (current * 1e6, ratio, ft * 1e-9)]
    path = folder / f"gmid_{corner}.csv"
    np.savetxt(path, np.column_stack(table), delimiter=",", header=",".join(header), comments="", fmt="%.5g")
    return path


def show(corner, vgs, rows):
    print(f"\nnmos_lvt at {corner}, vds = vdd/2, one fin")
    print("  vgs   " + "".join(f"| l={length}: ID uA  gm/ID  ft GHz " for length in LENGTHS))
    for volts in SHOWN_V:
        index = int(np.argmin(abs(vgs - volts)))
        cells = "".join(f"|      {current[index] * 1e6:6.2f} {ratio[index]:6.1f} {ft[index] * 1e-9:7.0f} "
                        for current, ratio, ft in rows)
        print(f"  {vgs[index]:.2f}  {cells}")


def main():
    folder = sim.ROOT / "build" / "sizing"
    folder.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        print(f"Sweeping nmos_lvt at {corner}")
        vgs, rows = sweep(corner, folder / corner)
        print(f"Wrote {write(corner, vgs, rows, folder).relative_to(sim.ROOT)}")
        show(corner, vgs, rows)


if __name__ == "__main__":
    main()

"""Ring tuning curves at tt, each point the fed ring settled on its own supply node vring"""

import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import vco  # noqa: E402
from model import sim  # noqa: E402

VOLTAGES = tuple(round(value, 3) for value in np.linspace(0.30, 0.60, 7))
BANDS = range(32)
WORKERS = 3
OUTPUT = sim.ROOT / "doc" / "plots" / "vco_tuning_tt.png"


def shrink(path):
    """Store the plot with a palette of 64 colours, which keeps it small."""
    with Image.open(path) as picture:
        small = picture.convert("RGB").quantize(colors=64)
    small.save(path, optimize=True)


def main():
    os.environ["SIGNOFF_CORNER"] = "tt"
    folder = sim.ROOT / "build" / "ring_vco" / "plot"

    # Settle every band on its feed, one chain of bands a worker, three workers at a time
    jobs = [(vctrl, tuple(bands)) for vctrl in VOLTAGES for bands in vco.CHAINS]
    print(f"Settling {len(BANDS)} bands of the fed ring at tt at {len(VOLTAGES)} control voltages, "
          f"{len(jobs)} chains of bands", flush=True)
    results = vco.run_all(jobs, folder, workers=WORKERS, task=vco.chain)
    table = {(band, vctrl): point["frequency"] for (vctrl, _), points in results.items()
             for band, point in points.items()}
    cpu = sum(point["cpu"] for points in results.values() for point in points.values())
    print(f"The settled points took {cpu:.0f} s of ngspice analysis", flush=True)

    # Draw one line a band, with the coverage limits and the control window
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=80)
    colours = plt.cm.viridis([band / 31 for band in BANDS])
    for band in BANDS:
        axes.plot(VOLTAGES, [table[band, vctrl] / 1e9 for vctrl in VOLTAGES], color=colours[band], linewidth=1,
                  marker=".", markersize=3)
    for limit in (1.8, 2.2):
        axes.axhline(limit, color="red", linestyle="--", linewidth=1)
    for edge in (0.34, 0.53):
        axes.axvline(edge, color="grey", linestyle=":", linewidth=1)
    axes.axvline(0.42, color="black", linestyle=":", linewidth=1)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Fed ring settled on vring at tt, band 0 (top) to band 31 (bottom)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    shrink(OUTPUT)
    print(f"Wrote {OUTPUT}", flush=True)


if __name__ == "__main__":
    main()

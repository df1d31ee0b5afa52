"""Ring tuning curves at tt"""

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

VOLTAGES = tuple(round(value, 3) for value in np.linspace(0.30, 0.60, 11))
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

    # Sweep every band, three runs at a time
    jobs = [(band, vctrl) for band in BANDS for vctrl in VOLTAGES]
    print(f"Running {len(jobs)} ring transients at tt, {len(VOLTAGES)} control voltages a band", flush=True)
    results = vco.run_all(jobs, folder, workers=WORKERS)
    table = {job: result["frequency"] for job, result in results.items()}
    print(f"The runs took {sum(result['cpu'] for result in results.values()):.0f} s of analysis", flush=True)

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
    axes.set_title("Ring oscillator tuning at tt, band 0 (top) to band 31 (bottom)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    shrink(OUTPUT)
    print(f"Wrote {OUTPUT}", flush=True)


if __name__ == "__main__":
    main()

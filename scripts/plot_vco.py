"""Generates doc/plots/vco_tuning_tt.png, the ring frequency against vctrl for every band at tt.

Run it from the repository root as .venv/bin/python scripts/plot_vco.py.
"""

import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import vco  # noqa: E402
from model import sim  # noqa: E402

VOLTAGES = (0.30, 0.34, 0.42, 0.53, 0.60)
BANDS = range(32)
OUTPUT = sim.ROOT / "doc" / "plots" / "vco_tuning_tt.png"


def main():
    os.environ["SIGNOFF_CORNER"] = "tt"
    folder = sim.ROOT / "build" / "ring_vco" / "plot"

    # Sweep every band, two runs at a time
    jobs = [(band, vctrl) for band in BANDS for vctrl in VOLTAGES]
    print(f"Running {len(jobs)} ring transients at tt", flush=True)
    results = vco.run_all(jobs, folder)
    table = {job: result["frequency"] for job, result in results.items()}

    # Draw one line a band, with the coverage limits and the control window
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    colours = plt.cm.viridis([band / 31 for band in BANDS])
    for band in BANDS:
        axes.plot(VOLTAGES, [table[band, vctrl] / 1e9 for vctrl in VOLTAGES], color=colours[band], linewidth=1)
    for limit in (1.8, 2.2):
        axes.axhline(limit, color="red", linestyle="--", linewidth=1)
    for edge in (0.34, 0.53):
        axes.axvline(edge, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Ring oscillator tuning at tt, band 0 (top) to band 31 (bottom)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"Wrote {OUTPUT}", flush=True)


if __name__ == "__main__":
    main()

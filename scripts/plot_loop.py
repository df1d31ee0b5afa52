"""Generates doc/plots/lock_transient_tt.png from the settling.csv of a loop bench run.

Run it from the repository root as .venv/bin/python scripts/plot_loop.py RUN_FOLDER, where RUN_FOLDER holds the
settling.csv that benches/loop.py wrote (build/signoff/.../loop or a hand run's folder).
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_loop.py RUN_FOLDER")
    table = np.genfromtxt(Path(sys.argv[1]) / "settling.csv", delimiter=",", names=True)
    print(f"Plotting {len(table)} reference cycles", flush=True)

    # Draw phase error and vctrl
    figure, (phase, control) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    phase.plot(table["ref_edge_ns"], table["transistors_ps"], ".", markersize=3, label="transistors (schematic)")
    phase.plot(table["ref_edge_ns"], table["model_ps"], "-", linewidth=1, label="sampled model")
    phase.axhspan(-50, 50, color="0.9", label="lock window, +-50 ps")
    phase.set_ylabel("fb - ref (ps)")
    phase.legend(loc="upper right", fontsize=8)
    phase.grid(alpha=0.3)
    control.plot(table["ref_edge_ns"], table["vctrl_v"] * 1e3, "-", linewidth=1)
    control.set_ylabel("vctrl (mV)")
    control.set_xlabel("time (ns)")
    control.grid(alpha=0.3)
    phase.set_title("Closed-loop settling at tt, whole transistor run")
    figure.tight_layout()

    # Save the plot
    target = ROOT / "doc" / "plots" / "lock_transient_tt.png"
    figure.savefig(target)
    print(f"Wrote {target.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()

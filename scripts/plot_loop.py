"""Lock transient plot"""

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_loop.py RUN_FOLDER (a loop bench folder with settling.csv, loop.json and figures.json)")
    folder = Path(sys.argv[1])
    table = np.genfromtxt(folder / "settling.csv", delimiter=",", names=True)
    setup = json.loads((folder / "loop.json").read_text())
    figures = json.loads((folder / "figures.json").read_text())
    corner = setup["corner"]
    print(f"Plotting {len(table)} reference cycles of the run at {corner}", flush=True)

    # Draw phase error and vctrl
    figure, (phase, control) = plt.subplots(2, 1, figsize=(8, 5.5), dpi=100, sharex=True)
    phase.plot(table["ref_edge_ns"], table["run_ps"], ".", markersize=3, label="transistors (schematic)")
    phase.plot(table["ref_edge_ns"], table["model_ps"], "-", linewidth=1, label="sampled model")
    phase.axhspan(-50, 50, color="0.92", label="lock window, +-50 ps")
    control.plot(table["ref_edge_ns"], table["vctrl_v"] * 1e3, "-", linewidth=1)

    # Mark the settling rule, the measured window and the mode switch
    held = int(figures["settled_cycle"])
    edges = table["ref_edge_ns"]
    for axis in (phase, control):
        axis.axvspan(edges[held], edges[held + 31], color="tab:green", alpha=0.15)
        axis.axvline(setup["t_switch"] * 1e9, color="tab:red", linewidth=1)
        if "t_step" in setup:
            axis.axvline(setup["t_step"] * 1e9, color="tab:purple", linewidth=1, linestyle="--")
        axis.grid(alpha=0.3)
    phase.plot([], [], color="tab:green", alpha=0.3, linewidth=6, label="32 cycles after the settling rule held")
    phase.plot([], [], color="tab:red", linewidth=1, label="driver to its mirror")
    if "t_step" in setup:
        phase.plot([], [], color="tab:purple", linewidth=1, linestyle="--",
                   label=f"supply step {setup['step_change'] * 1e3:+.0f} mV in 1 ns")
    phase.set_ylabel("fb - ref (ps)")
    phase.legend(loc="upper center", fontsize=8)
    control.set_ylabel("vctrl (mV)")
    control.set_xlabel("time (ns)")
    phase.set_title(f"Closed-loop settling at {corner}, whole transistor run, "
                    f"{setup['t_max'] * 1e12:.0f} ps maximum step")
    figure.tight_layout()

    # Save the plot
    target = ROOT / "doc" / "plots" / f"lock_transient_{corner}.png"
    figure.savefig(target)
    print(f"Wrote {target.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()

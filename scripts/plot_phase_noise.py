"""Phase noise plot by source"""

# Generates doc/plots/phase_noise_tt.png from the jitter.json that benches/jitterlib.estimate() writes and the
# spurs.json that the model bench writes beside its jitter folder.

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import jitter  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the LO's phase noise by source from a jitter run")
    parser.add_argument("spectra", help="jitter.json of a jitter run")
    parser.add_argument("--spurs", help="spurs.json of the same model bench run (default: beside its jitter folder)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "phase_noise_tt.png"))
    args = parser.parse_args()

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Read the run and its supply spurs
    spectra = Path(args.spectra)
    data = json.loads(spectra.read_text())
    frequency = np.array(data["frequency"])
    lo = data["lo_hz"]
    figures = data["figures"]
    spurs_path = Path(args.spurs) if args.spurs else spectra.parent.parent / "spurs.json"
    spurs = json.loads(spurs_path.read_text())
    lock = [point for point in spurs["points"] if point["at_lock"]]
    if len(lock) != 1:
        raise SystemExit(f"{spurs_path} holds {len(lock)} lock points, not one")
    print(f"Spectra of corner {data['corner']}: {len(frequency)} frequencies, "
          f"{figures['jitter_ps']:.3f} ps in all; spurs from {spurs_path}", flush=True)

    # Draw each source at the LO, the total and the free ring
    figure, axes = plt.subplots(figsize=(8.0, 4.4), dpi=90)
    band = frequency >= 1e3
    total = np.zeros(frequency.size)
    for name, density in data["closed"].items():
        density = np.array(density)
        total += density
        shown = band & (density > 0)
        axes.semilogx(frequency[shown], jitter.phase_noise_dbc(density[shown], lo), linewidth=1,
                      label=f"{name} ({figures['shares'][name] * 1e3:.0f} fs)")
    axes.semilogx(frequency[band], jitter.phase_noise_dbc(total[band], lo), color="black", linewidth=1.8,
                  label=f"total ({figures['jitter_ps']:.3f} ps)")
    free = np.array(data["free_ring"])
    axes.semilogx(frequency[band], jitter.phase_noise_dbc(free[band], lo), color="grey", linestyle="--",
                  linewidth=1, label="ring's own devices, free-running")

    # Mark the supply spurs at the lock point, which are tones in dBc
    for ripple, spur in sorted((float(key), value) for key, value in lock[0]["spur_dbc"].items()):
        axes.plot([ripple], [spur], marker="v", color="red", linestyle="none")
        axes.annotate(f"{spur:.1f} dBc", (ripple, spur), textcoords="offset points", xytext=(6, 4), fontsize=7,
                      color="red")
    axes.plot([], [], marker="v", color="red", linestyle="none",
              label=f"supply spur, 1 mV at {lock[0]['vctrl']:.3f} V (dBc)")
    for edge in (jitter.LOW, jitter.HIGH):
        axes.axvline(edge, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(1e3, 3e8)
    axes.set_ylim(-190, -30)
    axes.set_xlabel("offset from the 1 GHz LO (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz); spurs in dBc")
    axes.set_title(f"LO phase noise by source at {data['corner']} (estimate from simulated sensitivities and device "
                   "noise,\nreference ideal)", fontsize=8)
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.tight_layout()
    figure.savefig(args.out, metadata={"Software": "scripts/plot_phase_noise.py"})
    print(f"Wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()

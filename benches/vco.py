"""Oscillator bench"""

import queue
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ringlib  # noqa: E402
from model import sim  # noqa: E402

LOW, MIDDLE, HIGH = 0.34, 0.42, 0.53
BANDS = range(32)
WORKERS = 2


def run_all(jobs, folder):
    """Ring runs two at a time, each worker in a folder of its own.

    The runner rewrites .spiceinit in its folder on every run, so two runs
    sharing a folder can start ngspice without its device models.
    """
    folders = queue.Queue()
    for index in range(WORKERS):
        folders.put(folder / f"worker{index}")

    def one(job):
        own = folders.get()
        try:
            return ringlib.run(*job, own)
        finally:
            folders.put(own)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


def main():
    corner = sim.corner_name()
    folder = sim.work_folder("vco")
    print(f"Oscillator bench at {corner}, ring loaded by cml_div2", flush=True)

    # Start from the latched common-mode state at the lowest drive
    start = ringlib.run(31, 0.0, folder, start="common")
    print(f"From the common-mode state, band 31 at vctrl 0 starts and runs at {start['frequency'] / 1e9:.3f} GHz",
          flush=True)

    # Run the band table at the ends and middle of the control window
    jobs = [(band, vctrl) for band in BANDS for vctrl in (LOW, MIDDLE, HIGH)]
    results = run_all(jobs, folder)
    table = {job: result["frequency"] for job, result in results.items()}
    for band in BANDS:
        low, middle, high = (table[band, vctrl] / 1e9 for vctrl in (LOW, MIDDLE, HIGH))
        print(f"Band {band:2d} runs at {low:.3f}, {middle:.3f} and {high:.3f} GHz", flush=True)

    # Report the band nearest 2 GHz in the middle of the window
    nearest = min(BANDS, key=lambda band: abs(table[band, MIDDLE] - 2e9))
    power = results[nearest, MIDDLE]["power"]
    longest = max(result["cpu"] for result in results.values())
    print(f"Band {nearest} is nearest 2 GHz at {MIDDLE} V, where the ring draws {power * 1e3:.2f} mW", flush=True)
    print(f"The longest ring transient took {longest:.1f} s of analysis", flush=True)

    low, high, overlap = ringlib.coverage(table, LOW, MIDDLE, HIGH)
    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as error:
        print(f"Oscillator bench failed: {error}", file=sys.stderr)
        sys.exit(1)

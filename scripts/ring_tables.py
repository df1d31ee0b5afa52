"""Ring tables from the oscillator bench"""

import argparse
import hashlib
import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.plant import BANDS, RingTable  # noqa: E402

BAND_LINE = re.compile(r"(?m)^Band\s+(\d+) runs at ([^,\s]+), ([^,\s]+),? (?:and )?([^,\s]+) GHz(?: on vring .*)?\s*$")
LOCK_LINE = re.compile(r"(?m)^Band\s+\d+ runs at \S+ GHz at \S+ V on vring \S+ mV, Kvco (\S+) GHz/V held and (\S+) "
                       r"GHz/V settled, tau (\S+) ns\s*$")
HEADER = re.compile(r"(?m)^Oscillator bench at (\w+)")

# The ring's netlists and the divider chain's, whose hashes each table names
NETLISTS = ("circuits/ring_vco.sp", "circuits/ring_feed.sp", "circuits/cml_div2.sp", "circuits/cml2cmos.sp",
            "circuits/tspc_div4.sp", "circuits/cml_driver.sp")

# Loop values that the plant takes from the model bench's block parameters
LOOP_KEYS = ("vdd", "vpreset", "i_up", "i_down", "r", "c1", "c2", "t_reset", "divider_delay")


def netlist_hashes(root=ROOT):
    return {name: hashlib.sha256((root / name).read_bytes()).hexdigest() for name in NETLISTS}


def bench_points():
    """The vctrl points of the bench's band lines, taken from the bench itself."""
    spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return [bench.LOW, bench.MIDDLE, bench.HIGH]


def parse_log(text, corner, points):
    """The ring table from one finished run of the oscillator bench at the given corner, with the gains of vring's
    pole at the lock point."""
    header = HEADER.search(text)
    if not header:
        raise ValueError("the log has no oscillator bench header")
    if header.group(1) != corner:
        raise ValueError(f"the log is from corner {header.group(1)}, not {corner}")
    if "bench failed" in text or not re.search(r"(?m)^overlap_min_pct = \S+", text):
        raise ValueError("the oscillator bench did not finish")

    # Take every band once
    rows = {}
    for match in BAND_LINE.finditer(text):
        band = int(match.group(1))
        if band in rows:
            raise ValueError(f"band {band} appears twice")
        try:
            rows[band] = [float(value) * 1e9 for value in match.groups()[1:]]
        except ValueError as error:
            raise ValueError(f"band {band}: {error}") from error
    missing = sorted(set(range(BANDS)) - set(rows))
    if missing or len(rows) != BANDS:
        raise ValueError(f"the log lacks bands {missing}" if missing else "the log has a band out of range")

    # Take the held and settled gains at the lock point
    lock = LOCK_LINE.search(text)
    if not lock:
        raise ValueError("the log has no lock point line with the held and settled gains")
    held, settled, tau = (float(value) for value in lock.groups())
    if not (held > settled > 0 and tau > 0):
        raise ValueError(f"the lock point's gains {held} and {settled} GHz/V or tau {tau} ns make no sense")
    details = {"held_excess_hz_per_v": round((held - settled) * 1e9), "tau_supply_s": round(tau * 1e-9, 12)}
    return RingTable(points, [rows[band] for band in range(BANDS)]), details


def loop_values(path):
    """The loop values of the plant from a model bench's parameters.json."""
    found = json.loads(Path(path).read_text())
    missing = [key for key in LOOP_KEYS if key not in found]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return {key: found[key] for key in LOOP_KEYS}


def divisions(path):
    """Each band's ring periods an fb period, as the model bench's band sweep (sweep.json) counted them."""
    try:
        sweep = json.loads(Path(path).read_text())
        found = {int(entry["band"]): float(entry["division"]) for entry in sweep}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path} is not a band sweep: {error}") from error
    if sorted(found) != list(range(BANDS)) or len(sweep) != BANDS:
        raise ValueError(f"{path} holds bands {sorted(found)}, not each of 0 to {BANDS - 1} once")
    if not all(0 < value < 64 for value in found.values()):
        raise ValueError(f"{path} holds a division outside 0 to 64")
    return [found[band] for band in range(BANDS)]


def run_bench(corner, folder):
    """One run of the oscillator bench at a corner, its output kept as a log."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"vco_{corner}.log"
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(folder / f"run_{corner}"))
    print(f"Running the oscillator bench at {corner}, log in {log}", flush=True)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "vco.py")], cwd=ROOT, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise RuntimeError(f"the oscillator bench failed at {corner}; see {log}")
    return log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--logs", type=Path, default=ROOT / "build" / "vco_logs",
                        help="folder of vco_<corner>.log files from the oscillator bench")
    parser.add_argument("--run", action="store_true", help="run the oscillator bench instead of reading logs")
    parser.add_argument("--parameters", required=True,
                        help="a model bench folder for each corner, with {corner} in its name, holding parameters.json "
                             "and the band sweep's sweep.json")
    parser.add_argument("--source", required=True, help="the commit or tree that the logs and parameters came from")
    parser.add_argument("--out", type=Path, default=ROOT / "tests" / "cases")
    args = parser.parse_args()
    points = bench_points()
    hashes = netlist_hashes()

    for corner in args.corners:
        log = run_bench(corner, ROOT / "build" / "ring_tables") if args.run else args.logs / f"vco_{corner}.log"
        if not log.exists():
            raise RuntimeError(f"no log {log}")
        table, details = parse_log(log.read_text(), corner, points)
        folder = Path(args.parameters.format(corner=corner))
        details.update(loop=loop_values(folder / "parameters.json"), divisions=divisions(folder / "sweep.json"),
                       netlists=hashes)
        path = args.out / f"ring_{corner}.json"
        path.write_text(table.to_json(f"Generated by scripts/ring_tables.py from the vco bench, the model bench's "
                                      f"block parameters and its band sweep at {corner} on {args.source}; do not "
                                      "edit", details))
        nearest = min(range(BANDS), key=lambda band: abs(table.frequencies[band, 1] - 2e9))
        print(f"{corner}: bands from {table.frequencies[-1, 0] / 1e9:.3f} to {table.frequencies[0, -1] / 1e9:.3f} "
              f"GHz, band {nearest} nearest 2 GHz at {points[1]} V, written to {path.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"ring tables failed: {error}", file=sys.stderr)
        sys.exit(1)

"""ngspice runs for the benches and sizing scripts."""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "instra.limits.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Unable to open|Too (few|many) parameters for subcircuit|undefined parameter", re.I | re.M)
PARAMETERS = ("rscale", "cscale", "cwire")


class SimulationError(RuntimeError):
    pass


def corner_table(name):
    """The locked corner, as process, vdd, temp and params."""
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        if corner["name"] == name:
            return corner
    raise SimulationError(f"no corner named {name} in {LIMITS.name}")


def header(corner="tt"):
    """The header that signoff gives a command bench, or one written for a hand run.

    A hand run at its own corner takes the run's conditions, so that SIGNOFF_VDD and SIGNOFF_TEMP set by hand hold at
    a crossing; another corner, as the sizing scripts ask for, takes the locked table.
    """
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return f'.include "{given}"'
    if corner == corner_name():
        found = conditions()
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines = [f".include {pdk}/asap7/models/ngspice/7nm_{found['process'].upper()}.pm",
                 f".temp {found['temp']:g}", f".param vdd={found['vdd']:g}"]
        lines += [f".param {name}={value:g}" for name, value in found["params"].items()]
        return "\n".join(lines)
    table = corner_table(corner)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{table['process'].upper()}.pm",
             f".temp {table['temp']}", f".param vdd={table['vdd']}"]
    lines += [f".param {key}={value}" for key, value in table["params"].items()]
    return "\n".join(lines)


def netlist(cells=()):
    """The cells as signoff gives them, or the project's own files for a hand run."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return f'.include "{given}"'
    return "\n".join(f'.include "{ROOT / "circuits" / (cell + ".sp")}"' for cell in cells)


def kit_cells(names, library="asap7sc7p5t_28_L.sp"):
    """Kit cells for a hand run, with their parasitic parts, renamed for the OSDI models as signoff does."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / library
    blocks, current = {}, None
    for line in path.read_text(errors="replace").replace("\n+", " ").split("\n"):
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
            blocks[current] = []
        if current:
            if words and words[0][0] in "Mm":
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            blocks[current].append(line)
        if words[:1] == [".ends"]:
            current = None
    wanted, kept = list(names), []
    while wanted:
        name = wanted.pop()
        if name not in blocks:
            raise SimulationError(f"the kit netlist {path.name} has no cell {name}")
        if name not in kept:
            kept.append(name)
            wanted += [line.split()[-1] for line in blocks[name] if line[:1] in ("x", "X")]
    return "\n".join("\n".join(blocks[name]) for name in kept)


def children_cpu():
    """CPU seconds of the simulator runs that this process has started and waited for."""
    times = os.times()
    return times.children_user + times.children_system


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def conditions():
    """Process, vdd, temp and params of this run, as signoff gives them or else from the locked corner.

    Take every condition from here and never from the corner's name, which signoff keeps at a crossing while it
    changes vdd and temp.
    """
    names = ("process", "vdd", "temp") + PARAMETERS
    given = {name: os.environ.get(f"SIGNOFF_{name.upper()}", "").strip() for name in names}
    sources = {name: f"SIGNOFF_{name.upper()}" for name in names}
    missing = [name for name in names if not given[name]]

    # take what signoff left unset from the locked corner, on a hand run only
    if missing and os.environ.get("SIGNOFF_HEADER"):
        raise SimulationError("signoff set no " + ", ".join(sources[name] for name in missing))
    if missing:
        table = corner_table(corner_name())
        flat = {key: value for key, value in table.items() if key != "params"} | table.get("params", {})
        for name in missing:
            if name not in flat:
                raise SimulationError(f"the corner {table['name']} in {LIMITS.name} gives no {name}")
            given[name] = str(flat[name]).strip()
            sources[name] = f"{name} of the corner {table['name']} in {LIMITS.name}"

    # read the numbers
    found = {}
    for name in names[1:]:
        try:
            found[name] = float(given[name])
        except ValueError:
            raise SimulationError(f"{sources[name]} is {given[name]!r}, not a number") from None
        if not math.isfinite(found[name]):
            raise SimulationError(f"{sources[name]} is {given[name]!r}, not a finite number")
    process = given["process"].lower()
    if not re.fullmatch(r"[a-z]+", process):
        raise SimulationError(f"{sources['process']} is {given['process']!r}, not a process name")
    return {"process": process, "vdd": found["vdd"], "temp": found["temp"],
            "params": {name: found[name] for name in PARAMETERS}}


def work_folder(name):
    """A folder of its own for each bench run."""
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sim" / corner_name())
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _environment(folder):
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        pdk = environment.get("PDK_ROOT", "/opt/pdk")
        (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def run(deck, folder, name="run", timeout_s=None):
    """Run one deck in batch mode. Returns the log; raises on any sign that the results are void."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=_environment(folder),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout_s)
    log.write_text(done.stdout)
    text = done.stdout
    bad = FATAL.search(text)
    if done.returncode != 0 or bad:
        where = bad.group(0) if bad else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path} ({where}); see {log}")
    if not re.search(r"analysis time|No\. of Data Rows", text, re.I):
        raise SimulationError(f"ngspice ran no analysis to its end in {path}; see {log}")
    return text


def measures(text, names=()):
    """The values of .meas lines. A name that is asked for and missing or failed raises."""
    found = {}
    for key, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})", text):
        found[key.lower()] = float(value)
    failed = {name.lower() for name in re.findall(r"(?mi)^\s*\.?meas\w*\s+\w+\s+(\w+).*failed", text)}
    failed |= {name.lower() for name in re.findall(r"(?mi)^\s*error: measure\s+(\w+)", text)}
    for name in names:
        if name.lower() in failed or name.lower() not in found:
            raise SimulationError(f"the measure {name} found nothing")
    return found


def read_wrdata(path):
    """The names and the numbers of a wrdata file written with wr_singlescale and wr_vecnames."""
    import numpy as np

    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"no data in {path}")
    with path.open() as handle:
        heading = handle.readline().split()
    return heading, np.loadtxt(path, skiprows=1, ndmin=2)


def read_table(path, names, until=None):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of columns (time under 'time')."""
    import numpy as np

    heading, data = read_wrdata(path)
    if len(heading) != data.shape[1] or len(heading) != len(names) + 1:
        raise SimulationError(f"{path} has columns {heading}, expected time and {list(names)}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not a number")
    if until is not None and data[-1, 0] < until * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {data[-1, 0]:.4g} s, before {until:.4g} s: the run stopped early")
    # ngspice repeats a time point at some breakpoints; keep the last value of each
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    table = {"time": data[:, 0]}
    table.update({name: data[:, index + 1] for index, name in enumerate(names)})
    return table

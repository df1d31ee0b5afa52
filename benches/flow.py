"""Flow bench"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
TOP = "instra_ctrl"
PLATFORM = "asap7"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
STAGE_TIMEOUT_S = 40 * 60

# The flow stops after synthesis when the netlist misses setup by more than a whole clk period with ideal clocks,
# because placement and repair can't recover that much. Before buffering, the reset's fanout alone misses by about
# 1.2 ns of the 4 ns period at the slow corner.
HOPELESS_SHARE = 1.0

# Power at the typical corner (TT Liberty, 0.7 V): both clocks at 250 MHz (fb when locked), each data input
# toggling on a tenth of the clk cycles, rst_n held high; OpenSTA propagates the activity through the logic
POWER_PERIOD_PS = {"clk": 4000, "fb": 4000}
INPUT_ACTIVITY = 0.1


class BenchError(RuntimeError):
    pass


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise BenchError("FLOW_HOME does not name the ORFS flow folder")
    return Path(home)


def environment():
    return dict(os.environ, TMPDIR="/tmp")


def make_command(home, orfs, *targets):
    return ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}", *targets]


def flow_variables(home, orfs, names):
    """Values of ORFS variables as the flow sees them with this configuration."""
    done = subprocess.run(make_command(home, orfs, *(f"print-{name}" for name in names)), env=environment(),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    if done.returncode != 0:
        raise BenchError(f"make print- exited {done.returncode}: {done.stdout[-300:]}")
    values = {}
    for name in names:
        found = re.search(rf"(?m)^{name}: (.*)$", done.stdout)
        if not found or not found.group(1).split():
            raise BenchError(f"ORFS gives no value for {name}")
        values[name] = found.group(1).split()
    return values


# The flow

def run_stages(home, orfs, folder, stages):
    """ORFS stages in order, each in a log of its own."""
    for stage in stages:
        started = time.monotonic()
        log = folder / f"orfs_{stage}.log"
        with open(log, "w") as handle:
            try:
                done = subprocess.run(make_command(home, orfs, stage), env=environment(), stdout=handle,
                                      stderr=subprocess.STDOUT, text=True, timeout=STAGE_TIMEOUT_S)
            except subprocess.TimeoutExpired as error:
                raise BenchError(f"ORFS {stage} ran over {STAGE_TIMEOUT_S} s") from error
        if done.returncode != 0:
            tail = [line for line in log.read_text().splitlines() if "ERROR" in line or "Error" in line]
            raise BenchError(f"ORFS {stage} exited {done.returncode}: {' '.join(tail[-3:])[:400]} (see {log})")
        print(f"flow: {stage} done in {time.monotonic() - started:.0f} s", flush=True)


def flow_folders(orfs):
    """The results, reports and logs folders of an ORFS work folder."""
    tail = f"{PLATFORM}/{TOP}/base"
    return orfs / "results" / tail, orfs / "reports" / tail, orfs / "logs" / tail


def route_violations(reports, logs):
    """Violations left by the detailed router: its final DRC report, checked against its log."""
    report = reports / "5_route_drc.rpt"
    log = logs / "5_2_route.log"
    if not report.exists():
        raise BenchError(f"the detailed router wrote no DRC report {report}")
    if not log.exists():
        raise BenchError(f"no detailed route log {log}")
    in_report = len(re.findall(r"(?m)^\s*violation type:", report.read_text()))
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        raise BenchError("the detailed route log gives no count of violations")
    in_log = int(counts[-1])
    if in_log != in_report:
        print(f"route: the log counts {in_log} violations and the DRC report {in_report}; the larger counts",
              flush=True)
    return max(in_log, in_report)


# Timing and power of the routed database, in sessions of our own

def openroad(script, folder, name):
    path = folder / f"{name}.tcl"
    path.write_text(script)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)],
                                  cwd=folder, env=environment(), stdout=handle, stderr=subprocess.STDOUT,
                                  text=True, timeout=900)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"OpenROAD {name} ran over 900 s") from error
    text = log.read_text()
    if done.returncode != 0 or re.search(r"(?m)^\[ERROR", text):
        errors = [line for line in text.splitlines() if "ERROR" in line]
        raise BenchError(f"OpenROAD {name} failed ({done.returncode}): {' '.join(errors[-3:])[:400]}")
    return text


def load_routed(libraries, platform, results, folder, corner):
    reads = "\n".join(f"read_liberty {{{path}}}" for path in libraries)
    return f"""# {corner}: the routed database with this corner's Liberty alone
source {{{platform}/liberty_suppressions.tcl}}
{reads}
read_db {{{results}/6_final.odb}}
# Parasitics extracted from the routed wires (ASAP7 has one set of extraction rules)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {{{platform}/rcx_patterns.rules}}
write_spef {{{folder}/{corner}.spef}}
read_spef {{{folder}/{corner}.spef}}
"""


def timing(libraries, platform, results, folder, corner):
    """Worst setup and hold slack in ns at one corner, with the project's SDC and its 5 % derate."""
    script = load_routed(libraries, platform, results, folder, corner) + f"""
read_sdc {{{SDC}}}
set_propagated_clock [all_clocks]
report_units
report_checks -path_delay max -format full_clock_expanded -digits 2 > {{{folder}/{corner}_setup.rpt}}
report_checks -path_delay min -format full_clock_expanded -digits 2 > {{{folder}/{corner}_hold.rpt}}
report_check_types -max_slew -max_capacitance -max_fanout -violators > {{{folder}/{corner}_electrical.rpt}}
check_setup -verbose > {{{folder}/{corner}_check_setup.rpt}}
puts "RESULT setup_slack [worst_slack -max]"
puts "RESULT hold_slack [worst_slack -min]"
puts "RESULT time_unit [sta::unit_scale time]"
puts "RESULT first_stages [expr {{[info exists sync_first_stage] ? [llength $sync_first_stage] : 0}}]"
"""
    text = openroad(script, folder, f"sta_{corner}")
    found = dict(re.findall(r"(?m)^RESULT (\w+) (\S+)\s*$", text))
    if corner == "slow":
        print(f"timing: the SDC bounds {found.get('first_stages', 'no')} synchroniser first-stage inputs", flush=True)
    try:
        scale = float(found["time_unit"])
        setup = float(found["setup_slack"]) * scale * 1e9
        hold = float(found["hold_slack"]) * scale * 1e9
    except (KeyError, ValueError) as error:
        raise BenchError(f"OpenROAD gave no slack at {corner}: {error}") from error
    print(f"timing {corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", flush=True)
    return setup, hold


def hopeless(slack_ns, period_ns):
    """Whether a synthesised netlist misses setup by more than placement and repair can recover."""
    if not period_ns > 0:
        raise BenchError(f"the clk period {period_ns} ns is not positive")
    return slack_ns < -HOPELESS_SHARE * period_ns


def synthesis_slack(libraries, platform, results, folder):
    """Worst setup slack in ns of the synthesised netlist at the slow corner with ideal clocks, and the clk period
    in ns, both from the project's SDC."""
    reads = "\n".join(f"read_liberty {{{path}}}" for path in libraries)
    script = f"""# slow: the synthesised netlist with ideal clocks
source {{{platform}/liberty_suppressions.tcl}}
{reads}
read_db {{{results}/1_synth.odb}}
read_sdc {{{SDC}}}
puts "RESULT setup_slack [worst_slack -max]"
puts "RESULT period [get_property [get_clocks clk] period]"
puts "RESULT time_unit [sta::unit_scale time]"
"""
    text = openroad(script, folder, "sta_synthesis")
    found = dict(re.findall(r"(?m)^RESULT (\w+) (\S+)\s*$", text))
    try:
        scale = float(found["time_unit"]) * 1e9
        return float(found["setup_slack"]) * scale, float(found["period"]) * scale
    except (KeyError, ValueError) as error:
        raise BenchError(f"OpenROAD gave no slack or period for the synthesised netlist: {error}") from error


def power_and_size(libraries, platform, results, folder):
    """Power in mW at the typical corner with the stated activity, and the logic cells and their area."""
    clocks = "\n".join(f"create_clock -name {name} -period {period} [get_ports {name}]"
                       for name, period in POWER_PERIOD_PS.items())
    script = load_routed(libraries, platform, results, folder, "typical") + f"""
# Clocks at their real frequencies, not the SDC's fastest fb
{clocks}
set_propagated_clock [all_clocks]
set data_inputs [all_inputs -no_clocks]
set_power_activity -input -activity {INPUT_ACTIVITY} -clock clk
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
report_power -digits 6 > {{{folder}/typical_power.rpt}}
report_power -digits 6

# Logic cells: every instance but taps, fillers and decaps
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{[$master isFiller] || [regexp {{^(TAPCELL|FILLER|DECAP)}} [$master getName]]}} {{
    continue
  }}
  incr cells
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}}]
}}
puts "RESULT cells $cells"
puts "RESULT area_um2 $area"
"""
    text = openroad(script, folder, "power_typical")
    total = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text)
    found = dict(re.findall(r"(?m)^RESULT (\w+) (\S+)\s*$", text))
    if not total or "cells" not in found or "area_um2" not in found:
        raise BenchError("OpenROAD gave no total power or cell count at the typical corner")
    power_mw = float(total.group(4)) * 1e3
    print(f"power typical: {power_mw:.4f} mW (internal {float(total.group(1)) * 1e3:.4f}, switching "
          f"{float(total.group(2)) * 1e3:.4f}, leakage {float(total.group(3)) * 1e3:.6f})", flush=True)
    return power_mw, int(found["cells"]), float(found["area_um2"])


def main():
    started = time.monotonic()
    folder = work_folder()
    home = flow_home()
    orfs = folder / "orfs"
    print(f"flow bench in {folder}", flush=True)

    # Synthesise in a fresh work folder
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    results, reports, logs = flow_folders(orfs)
    run_stages(home, orfs, folder, STAGES[:1])
    names = ["SLOW_LIB_FILES", "FAST_LIB_FILES", "TC_NLDM_LIB_FILES", "PLATFORM_DIR"]
    values = flow_variables(home, orfs, names)
    platform = values["PLATFORM_DIR"][0]

    # Stop a netlist that can't meet its clock before placement, and report its slack
    slack, period = synthesis_slack(values["SLOW_LIB_FILES"], platform, results, folder)
    print(f"timing synthesis: setup slack {slack:.3f} ns with ideal clocks against a clk period of {period:.4g} ns",
          flush=True)
    if hopeless(slack, period):
        print(f"flow: stopped after synthesis, since the netlist misses setup by more than {HOPELESS_SHARE:g} clk "
              "period; setup_slack_ns is the synthesised netlist's, and hold, routing and power are not measured",
              flush=True)
        print(f"setup_slack_ns = {slack:.4f}")
        print_cpu(started)
        return

    # Place, route and finish
    run_stages(home, orfs, folder, STAGES[1:])
    odb = results / "6_final.odb"
    if not odb.exists() or not (logs / "6_report.log").exists():
        raise BenchError(f"the flow left no {odb} or final report")
    violations = route_violations(reports, logs)
    print(f"route: {violations} violations after detailed routing", flush=True)

    setup_slow, hold_slow = timing(values["SLOW_LIB_FILES"], platform, results, folder, "slow")
    setup_fast, hold_fast = timing(values["FAST_LIB_FILES"], platform, results, folder, "fast")
    power_mw, cells, area = power_and_size(values["TC_NLDM_LIB_FILES"], platform, results, folder)

    print(f"setup_slack_ns = {min(setup_slow, setup_fast):.4f}")
    print(f"hold_slack_ns = {min(hold_slow, hold_fast):.4f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.2f}")
    print_cpu(started)


def print_cpu(started):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, subprocess.TimeoutExpired, OSError, ValueError) as error:
        print(f"flow bench could not run: {error}", file=sys.stderr)
        sys.exit(1)

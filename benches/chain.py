"""Divider chain band sweep testbench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import chainlib  # noqa: E402
import ringlib  # noqa: E402
from model import sim  # noqa: E402

PRESET = 0.6


def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder = sim.work_folder("chain")
    conditions = sim.conditions()
    vdd = conditions["vdd"]
    vctrl = PRESET * vdd
    print(f"Divider chain band sweep at corner {sim.corner_name()} ({conditions['process']}, {vdd} V, "
          f"{conditions['temp']:g} C) in {folder}")

    # Settle the fed ring at both ends of the bank for the sweep's plan
    print(f"Settling the fed ring at bands 0 and 31 at vctrl {vctrl:.4f} V: {ringlib.BALANCE_RULE}")
    first = ringlib.balance(0, vctrl, folder / "ring")
    last = ringlib.balance(31, vctrl, folder / "ring", guess=first["vring"])
    print(f"Band 0 settles at {first['frequency'] / 1e9:.4f} GHz on vring {first['vring']:.4f} V and band 31 at "
          f"{last['frequency'] / 1e9:.4f} GHz on {last['vring']:.4f} V ({sim.children_cpu():.0f} s of CPU)")

    # Step the ring through every band with the chain running
    print(f"Band sweep of the ring on ring_feed from vring {first['vring']:.4f} V, the chain loaded as in the core: "
          f"{chainlib.SWEEP_RULE}")
    before = sim.children_cpu()
    expected = chainlib.expected_frequencies(first["frequency"], last["frequency"])
    results, step = chainlib.band_sweep(expected, vctrl, vdd, first["vring"], folder / "sweep")
    figures = chainlib.report_sweep(results)
    print(f"The sweep ran at a {step * 1e12:.2f} ps step in {sim.children_cpu() - before:.0f} s of CPU; ngspice "
          f"used {sim.children_cpu():.0f} CPU seconds in all")
    print(f"bands_miscounted = {figures['bands_miscounted']}")
    print(f"hold_level_mv = {figures['hold_level_mv']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as problem:
        print(f"Divider chain bench failed: {problem}", file=sys.stderr)
        sys.exit(1)

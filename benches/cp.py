"""Charge-pump bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cplib  # noqa: E402
from cplib import sim  # noqa: E402

POINTS = 5


def main():
    corner = sim.corner_name()
    vdd = cplib.supply()
    folder = sim.work_folder("cp")
    print(f"charge-pump bench at {corner}, vdd {vdd} V, in {folder}", flush=True)

    # sweep vctrl over the window
    currents, offsets = [], []
    for vctrl in np.linspace(*cplib.WINDOW_V, POINTS):
        point = cplib.pump_point(vctrl, folder)
        currents.append((point["i_up"], point["i_dn"]))
        offsets.append(abs(point["vdum_offset"]))
        print(f"  vctrl {vctrl:.4f} V: up {point['i_up'] * 1e6:.2f} uA, down {point['i_dn'] * 1e6:.2f} uA, "
              f"vdum off by {point['vdum_offset'] * 1e3:+.2f} mV", flush=True)

    # measure the currents at 0.6 vdd
    design = 0.6 * vdd
    i_up, i_dn = cplib.pump_currents(design, folder)
    print(f"  vctrl {design:.4f} V (0.6 vdd): up {i_up * 1e6:.2f} uA, down {i_dn * 1e6:.2f} uA", flush=True)

    # measure the reset pulse and the dead zone
    pulses = cplib.pfd_pulses(folder, design)
    print(f"  fb late by {cplib.FB_LATE_S * 1e12:.0f} ps: up high for {pulses['up_late'] * 1e12:.1f} ps", flush=True)
    print(f"  in phase: up high for {pulses['up_zero'] * 1e12:.1f} ps and dn for {pulses['dn_zero'] * 1e12:.1f} ps, "
          f"lower peak {pulses['peak_zero']:.3f} V", flush=True)
    if pulses["peak_zero"] < 0.9 * vdd:
        print("  the in-phase pulses do not reach 90% of vdd: the PFD has a dead zone", flush=True)

    # hold the detector with en low, then release it on a falling reference edge
    enable = cplib.enable_pulses(folder, design)
    first_net = enable["first_up"] - enable["first_dn"]
    print(f"  en low over {cplib.HELD_CYCLES} reference cycles: up and dn peak at {enable['held_peak'] * 1e3:.1f} mV",
          flush=True)
    print(f"  first pulse after en rises, fb late by {cplib.FB_LATE_S * 1e12:.0f} ps: up high for "
          f"{enable['first_up'] * 1e12:.1f} ps ({(enable['first_up'] - pulses['up_late']) * 1e12:+.1f} ps from the "
          f"fourth cycle with en high), dn for {enable['first_dn'] * 1e12:.1f} ps, up less dn {first_net * 1e12:.1f} ps",
          flush=True)
    if enable["held_peak"] > 0.1 * vdd:
        print("  up or dn rose while en was low: the PFD is not held in reset", flush=True)

    print(f"vdum_error_mv = {max(offsets) * 1e3:.3f}")
    print(f"icp_up_ua = {i_up * 1e6:.3f}")
    print(f"icp_dn_ua = {i_dn * 1e6:.3f}")
    print(f"icp_mismatch_pct = {cplib.mismatch_pct(currents):.3f}")
    print(f"reset_pulse_ps = {pulses['reset_pulse'] * 1e12:.2f}")
    print(f"held_peak_mv = {enable['held_peak'] * 1e3:.2f}")
    print(f"first_pulse_ps = {first_net * 1e12:.2f}")


def checks():
    corner = sim.corner_name()
    vdd = cplib.supply()
    folder = sim.work_folder("cp_checks")
    print(f"design checks at {corner} in {folder}", flush=True)

    # clock the flop at 1 GHz, reset it and hold q
    flop = cplib.flop_check(folder)
    print(f"  flop at 1 GHz: sent {flop['sent']}, captured {flop['captured']}", flush=True)
    print(f"  flop reset to q low: {flop['reset_high'] * 1e12:.1f} ps with the clock high, "
          f"{flop['reset_low'] * 1e12:.1f} ps with it low", flush=True)
    print(f"  flop q held high at 250 MHz: lowest {flop['hold_min']:.3f} V", flush=True)

    # break the buffer loop
    for vctrl in cplib.WINDOW_V:
        frequency, margin = cplib.ota_loop_gain(folder, vctrl)
        print(f"  OTA buffer at vctrl {vctrl} V: unity gain at {frequency / 1e6:.0f} MHz, "
              f"phase margin {margin:.0f} degrees", flush=True)

    # disable the pump
    for vctrl in cplib.WINDOW_V:
        currents = cplib.disabled_currents(folder, vctrl)
        print(f"  en low at vctrl {vctrl} V: " + ", ".join(
            f"{label} {current * 1e9:+.3f} nA" for label, current in zip(("idle", "up", "down"), currents)), flush=True)

    # settle the preset from both ends
    for start in (0.0, cplib.WINDOW_V[1]):
        at_100ns, settled, current = cplib.preset_settling(folder, start)
        print(f"  preset from {start} V: {at_100ns:.4f} V at 100 ns, {settled:.4f} V at 1 us "
              f"(0.6 vdd is {0.6 * vdd:.4f} V), supply current {current * 1e6:.0f} uA", flush=True)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--checks", action="store_true", help="run the design checks instead of the figures")
    arguments = parser.parse_args()
    try:
        checks() if arguments.checks else main()
    except (sim.SimulationError, ValueError) as error:
        print(f"charge-pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)

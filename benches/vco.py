"""Oscillator bench"""

import math
import queue
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ringlib  # noqa: E402
from model import sim  # noqa: E402

LOW, MIDDLE, HIGH = 0.34, 0.42, 0.53
WINDOW = (LOW, HIGH)
BANDS = range(32)
WORKERS = 2
TARGET = 2.0e9
PRESET_SHARE = 0.6
LOCK_TOLERANCE = 1e6
LOCK_STEPS = 4
# Each chain of the band table starts with a whole balance and carries its slopes from band to band
CHAINS = (range(0, 16), range(16, 32))
# A whole fed run must settle within this share of the frequency that the held runs solved
FED_BOUND = 0.002
CHECKS = ((31, LOW), (0, HIGH))


def run_all(jobs, folder, workers=WORKERS, task=None):
    """Jobs a few at a time, each worker in a folder of its own; task(*job, folder) defaults to a ring run.

    The runner rewrites .spiceinit in its folder on every run, so two runs
    sharing a folder can start ngspice without its device models.
    """
    task = task or ringlib.run
    folders = queue.Queue()
    for index in range(workers):
        folders.put(folder / f"worker{index}")

    def one(job):
        own = folders.get()
        try:
            return task(*job, own)
        finally:
            folders.put(own)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


def chain(vctrl, bands, folder):
    """Settled points of consecutive bands at one vctrl, each guessed and corrected from the band before."""
    points, slopes = {}, None
    for band in bands:
        known = [points[other]["vring"] for other in sorted(points)[-2:]]
        guess = 2 * known[1] - known[0] if len(known) == 2 else (known[0] if known else None)
        point = ringlib.balance(band, vctrl, folder, guess=guess, slopes=slopes)
        points[band] = point
        slopes = (point["g_ring"], point["s_supply"] / point["frequency"])
    return points


def nearest_band(table, vctrl, target=TARGET):
    """The band whose frequency at vctrl, interpolated in its row of the table, lies nearest target."""
    voltages = sorted({voltage for _, voltage in table})
    if not voltages[0] <= vctrl <= voltages[-1]:
        raise ValueError(f"{vctrl} V lies outside the table's {voltages[0]} to {voltages[-1]} V")
    bands = sorted({band for band, _ in table})

    def frequency(band):
        for below, above in zip(voltages, voltages[1:]):
            if below <= vctrl <= above:
                share = (vctrl - below) / (above - below)
                return table[band, below] + share * (table[band, above] - table[band, below])

    return min(bands, key=lambda band: abs(frequency(band) - target))


def drift_window(vlock, move, window=WINDOW):
    """Lowest and highest vctrl (V) after the supply drifts either way from a band search at vlock, and the least
    distance (V) left to the window, negative outside it."""
    if not (math.isfinite(vlock) and math.isfinite(move)):
        raise ValueError(f"no drift window for a lock point {vlock} V and a move {move} V")
    low, high = vlock - abs(move), vlock + abs(move)
    return low, high, min(low - window[0], window[1] - high)


def lock_point(band, start, folder):
    """The settled point of band at the vctrl where it runs at TARGET, and the analysis seconds it took.

    Steps along start's settled gain take a balance each, carrying its slopes, and the point found is settled in
    full.
    """
    if abs(start["frequency"] - TARGET) <= LOCK_TOLERANCE:
        return start, 0.0
    point, cpu = start, 0.0
    slopes = (start["g_ring"], start["s_supply"] / start["frequency"])
    for _ in range(LOCK_STEPS):
        if abs(point["frequency"] - TARGET) <= LOCK_TOLERANCE:
            break
        vctrl = round(point["vctrl"] + (TARGET - point["frequency"]) / start["kvco_settled"], 5)
        point = ringlib.balance(band, vctrl, folder, guess=point["vring"], slopes=slopes)
        cpu += point["cpu"]
        print(f"  band {band} at {vctrl:.5f} V: {point['frequency'] / 1e9:.5f} GHz", flush=True)
    else:
        raise sim.SimulationError(f"band {band} did not reach {TARGET / 1e9:.3f} GHz within {LOCK_STEPS} steps")

    # Settle the point found with its gains
    found = ringlib.settled(band, point["vctrl"], folder, guess=point["vring"])
    return found, cpu + found["cpu"]


def main():
    corner = sim.corner_name()
    conditions = sim.conditions()
    folder = sim.work_folder("vco")
    print(f"Oscillator bench at {corner} ({conditions['process']}, {conditions['vdd']} V, {conditions['temp']:g} C), "
          "ring on ring_feed and loaded by cml_div2", flush=True)
    print(f"Held runs: {ringlib.SETTLING_RULE}", flush=True)
    print(f"Settled points: {ringlib.BALANCE_RULE}; along a band table a point takes one held run when its "
          f"neighbour's slopes move it by {ringlib.CARRY_LIMIT * 1e3:.0f} mV or less", flush=True)
    print(f"Fed runs: {ringlib.FED_RULE}", flush=True)
    analysis = 0.0

    # Start from the latched common-mode state at the lowest drive
    floor = ringlib.balance(31, 0.0, folder)
    start = ringlib.run(31, 0.0, folder, start="common", vring=floor["vring"])
    analysis += floor["cpu"] + start["cpu"]
    print(f"From the common-mode state with vring held at its settled {floor['vring'] * 1e3:.1f} mV, band 31 at "
          f"vctrl 0 starts and runs at {start['frequency'] / 1e9:.3f} GHz", flush=True)

    # Tabulate every band at the ends and middle of the control window
    jobs = [(vctrl, bands) for vctrl in (LOW, MIDDLE, HIGH) for bands in CHAINS]
    points = {}
    for chained in run_all(jobs, folder, task=chain).values():
        points.update({(band, point["vctrl"]): point for band, point in chained.items()})
    table = {key: point["frequency"] for key, point in points.items()}
    for band in BANDS:
        row = [points[band, vctrl] for vctrl in (LOW, MIDDLE, HIGH)]
        print(f"Band {band:2d} runs at " + ", ".join(f"{point['frequency'] / 1e9:.4f}" for point in row)
              + " GHz on vring " + ", ".join(f"{point['vring'] * 1e3:.1f}" for point in row) + " mV", flush=True)
    runs = sum(point["runs"] for point in points.values())
    carried = sum(point["carried"] for point in points.values())
    analysis += sum(point["cpu"] for point in points.values())
    print(f"The table took {runs} held runs; {carried} of its {len(points)} points came from one run with their "
          "neighbour's slopes", flush=True)

    # Report the band nearest 2 GHz in the middle of the window
    nearest = min(BANDS, key=lambda band: abs(table[band, MIDDLE] - TARGET))
    middle = points[nearest, MIDDLE]
    print(f"Band {nearest} is nearest 2 GHz at {MIDDLE} V, where the ring draws the feed's "
          f"{middle['current'] * 1e3:.3f} mA at {middle['vring'] * 1e3:.1f} mV", flush=True)

    # Settle the band nearest 2 GHz at the preset, with both gains and vring's time constant
    preset = round(PRESET_SHARE * conditions["vdd"], 4)
    band = nearest_band(table, preset)
    guess = points[band, MIDDLE]["vring"]
    at_preset = ringlib.settled(band, preset, folder, guess=guess)
    analysis += at_preset["cpu"]
    print(f"At the preset {preset} V, band {band} runs at {at_preset['frequency'] / 1e9:.4f} GHz on vring "
          f"{at_preset['vring'] * 1e3:.1f} mV, with Kvco {at_preset['kvco_held'] / 1e9:.3f} GHz/V with vring held and "
          f"{at_preset['kvco_settled'] / 1e9:.3f} GHz/V settled; vring has {at_preset['capacitance'] * 1e12:.0f} pF "
          f"and tau {at_preset['tau'] * 1e9:.1f} ns (g_ring {at_preset['g_ring'] * 1e3:.2f} mS, g_feed "
          f"{at_preset['g_feed'] * 1e3:.3f} mS), and a held vring pushes it by "
          f"{at_preset['s_supply'] / 1e9:.2f} GHz/V", flush=True)

    # Find where that band reaches 2 GHz
    print(f"Lock point of band {band} at {TARGET / 1e9:.3f} GHz within {LOCK_TOLERANCE / 1e6:.0f} MHz", flush=True)
    lock, seconds = lock_point(band, at_preset, folder)
    analysis += seconds
    vlock = lock["vctrl"]
    print(f"Band {band} runs at {lock['frequency'] / 1e9:.5f} GHz at {vlock:.4f} V on vring {lock['vring'] * 1e3:.1f} "
          f"mV, Kvco {lock['kvco_held'] / 1e9:.3f} GHz/V held and {lock['kvco_settled'] / 1e9:.3f} GHz/V settled, "
          f"tau {lock['tau'] * 1e9:.1f} ns", flush=True)

    # Push the supply across its range at the lock point
    ends = ringlib.supply_ends(band, vlock, folder, guess=lock["vring"])
    pushing = ringlib.pushing(*ends)
    analysis += sum(end["cpu"] for end in ends)
    for end in ends:
        print(f"At a {end['supply']:.3f} V supply band {band} settles at {end['frequency'] / 1e9:.5f} GHz on vring "
              f"{end['vring'] * 1e3:.1f} mV", flush=True)
    span = ringlib.SUPPLY_RANGE[1] - ringlib.SUPPLY_RANGE[0]
    move = pushing * span / lock["kvco_settled"]
    lowest, highest, margin = drift_window(vlock, move)
    print(f"DC pushing {pushing / 1e9:.4f} GHz/V: a {span * 1e3:.0f} mV drift after a band search at either end "
          f"moves vctrl by {move * 1e3:.2f} mV, from {vlock:.4f} V to {lowest:.4f} or {highest:.4f} V, which leaves "
          f"{margin * 1e3:.1f} mV to the pump's {WINDOW[0]} to {WINDOW[1]} V window", flush=True)

    # Check the solved points against whole fed runs
    checks = [lock]
    for check_band, vctrl in CHECKS:
        point = points[check_band, vctrl]
        capacitance, seconds = ringlib.node_capacitance(check_band, vctrl, point["vring"], folder)
        analysis += seconds
        checks.append(dict(point, tau=capacitance / (point["g_ring"] + point["g_feed"])))
    worst = 0.0
    for point in checks:
        fed = ringlib.fed_check(point, folder)
        analysis += fed["cpu"]
        worst = max(worst, abs(fed["error"]))
        print(f"Fed run of band {point['band']} at {point['vctrl']:.4f} V: {fed['frequency'] / 1e9:.5f} GHz on "
              f"{fed['vring'] * 1e3:.2f} mV over {fed['periods']} periods, vring moving "
              f"{fed['slope'] * 1e-3:.2f} mV/us, so it settles at {fed['settled_frequency'] / 1e9:.5f} GHz on "
              f"{fed['settled_vring'] * 1e3:.2f} mV against {point['frequency'] / 1e9:.5f} GHz solved "
              f"({'carried' if point['carried'] else 'solved'} from {point['runs']} held run"
              f"{'s' if point['runs'] > 1 else ''}): "
              f"{fed['error'] * 100:+.3f} %", flush=True)
    print(f"The largest difference of a fed run is {worst * 100:.3f} %, against a bound of {FED_BOUND * 100:.1f} %",
          flush=True)
    if worst > FED_BOUND:
        raise sim.SimulationError(f"a fed run differs from its solved point by {worst * 100:.3f} %, over the "
                                  f"{FED_BOUND * 100:.1f} % bound")

    # Report the CPU time
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice spent {analysis:.0f} s in analysis and used {(seconds.ru_utime + seconds.ru_stime) / 60:.2f} "
          "CPU-minutes in all", flush=True)

    low, high, overlap = ringlib.coverage(table, LOW, MIDDLE, HIGH)
    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"preset_band = {band}")
    print(f"preset_ghz = {at_preset['frequency'] / 1e9:.4f}")
    print(f"kvco_preset_ghz_per_v = {at_preset['kvco_held'] / 1e9:.4f}")
    print(f"kvco_settled_preset_ghz_per_v = {at_preset['kvco_settled'] / 1e9:.4f}")
    print(f"tau_preset_ns = {at_preset['tau'] * 1e9:.2f}")
    print(f"lock_vctrl_v = {vlock:.4f}")
    print(f"dc_pushing_ghz_per_v = {pushing / 1e9:.4f}")
    print(f"drift_move_mv = {move * 1e3:.2f}")
    print(f"drift_margin_mv = {margin * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as error:
        print(f"Oscillator bench failed: {error}", file=sys.stderr)
        sys.exit(1)

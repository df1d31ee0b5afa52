"""Ring oscillator runs"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import sim  # noqa: E402

T_STOP = 5.5e-9
WINDOW = 3.5e-9
T_MAX = 2e-12
KVCO_STEP = 0.01
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = (\S+)")


def deck(band, vctrl, start="differential"):
    """One ring transient at the current corner.

    start is "differential" (outputs kicked apart) or "common" (both outputs
    low with a 5% imbalance, the latched common-mode state of the 8-inverter loop).
    """
    if not 0 <= band <= 31:
        raise ValueError(f"band {band} outside 0..31")
    bits = [(band >> bit) & 1 for bit in range(5)]
    kick = {"differential": ".ic v(outp)=0 v(outn)={vdd}",
            "common": ".ic v(outp)=0 v(outn)={0.05*vdd}"}[start]
    begin = T_STOP - WINDOW
    lines = [
        f"* Ring oscillator, band {band}, vctrl {vctrl:.4f} V",
        sim.header(sim.corner_name()),
        sim.netlist(["ring_vco", "cml_div2"]),
        "",
        "* supplies and controls",
        "Vsupply vdd 0 {vdd}",
        "Vring vring 0 {vdd}",
        f"Vcontrol vctrl 0 {vctrl:.6f}",
    ]
    lines += [f"Vband{bit} band{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(bits)]
    lines += [
        "",
        "* ring",
        "Xring vctrl band0 band1 band2 band3 band4 outp outn vring 0 ring_vco",
        "",
        "* next stage, biased from a copy of the 50 uA reference diode",
        "Iref vdd vbn 50u",
        "Rref vdd vbn 1meg",
        "Nref vbn vbn sref 0 nmos_lvt l=20n nfin=64",
        "Rsref sref 0 {2k*rscale}",
        "Xdivider outp outn divp divn vbn vdd 0 cml_div2",
        "Cdivp divp 0 2f",
        "Cdivn divn 0 2f",
        "",
        kick,
        ".option method=trap",
        f".tran {T_MAX:.3g} {T_STOP:.6g} 0 {T_MAX:.3g}",
        f".meas tran iring avg i(Vring) from={begin:.6g} to={T_STOP:.6g}",
        f".meas tran swing pp v(outp) from={begin:.6g} to={T_STOP:.6g}",
        f".meas tran supply avg v(vring) from={begin:.6g} to={T_STOP:.6g}",
    ]
    lines += [f".meas tran first when v(outp)=v(outn) rise=1 td={begin:.6g}",
              f".meas tran second when v(outp)=v(outn) rise=2 td={begin:.6g}",
              ".meas tran last when v(outp)=v(outn) rise=last"]
    lines.append(".end")
    return "\n".join(lines)


def run(band, vctrl, folder, start="differential"):
    """Frequency, ring power and ngspice analysis seconds of one transient."""
    folder = Path(folder)
    name = f"ring_b{band:02d}_v{round(vctrl * 1e4):04d}_{start}"
    text = sim.run(deck(band, vctrl, start), folder, name)
    values = sim.measures(text, ["iring", "swing", "supply", "first", "second", "last"])

    # Reject a ring that has not reached full swing, since its period is not yet the steady one
    vdd = values["supply"]
    if values["swing"] < 0.6 * vdd:
        raise sim.SimulationError(f"band {band} at {vctrl} V swings only {values['swing']:.3f} V")

    # Average over every whole period in the window
    cycles = round((values["last"] - values["first"]) / (values["second"] - values["first"]))
    period = (values["last"] - values["first"]) / cycles
    return {"frequency": 1 / period, "power": -values["iring"] * vdd,
            "cpu": float(ANALYSIS_TIME.search(text).group(1))}


def ring_frequency(band, vctrl, folder):
    """Ring frequency in Hz at the current corner, with its load."""
    return run(band, vctrl, folder)["frequency"]


def kvco(band, vctrl, folder):
    """Oscillator gain in Hz/V by a central difference of 10 mV either side."""
    upper = ring_frequency(band, vctrl + KVCO_STEP, folder)
    lower = ring_frequency(band, vctrl - KVCO_STEP, folder)
    return (upper - lower) / (2 * KVCO_STEP)


def coverage(table, low, middle, high):
    """Lowest and highest frequency of a band table and the least overlap of adjacent bands.

    table maps (band, vctrl) to Hz for consecutive bands from 0 at the three
    voltages. Overlap is f(b+1, high) - f(b, low) as a percentage of the band
    step f(b, middle) - f(b+1, middle).
    """
    bands = sorted({band for band, _ in table})
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError(f"the table needs consecutive bands, got {bands}")
    for band in bands:
        for vctrl in (low, middle, high):
            value = table[band, vctrl]
            if not value > 0:
                raise ValueError(f"band {band} at {vctrl} V has no frequency ({value})")
    overlaps = []
    for band in bands[:-1]:
        step = table[band, middle] - table[band + 1, middle]
        if step <= 0:
            raise ValueError(f"band {band + 1} is not slower than band {band} at {middle} V")
        overlaps.append(100 * (table[band + 1, high] - table[band, low]) / step)
    return min(table.values()), max(table.values()), min(overlaps)

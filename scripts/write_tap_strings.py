"""Tap strings of driver_bias

Writes the main and replica strings of circuits/driver_bias.sp, between the lines "* tap strings" and
"* end of tap strings", with their tap switches and wire loads. Run it after changing a value below.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
from junction import geometry  # noqa: E402

CELL = ROOT / "circuits" / "driver_bias.sp"
BEGIN, END = "* tap strings", "* end of tap strings"
TAPS = 32
BITS = TAPS - 1

# whole string and the top's ratio to the tap at mid-span
TOTAL_OHM = 550.0
RATIO_CENTRE = 1.54
SPAN = 0.30

SWITCH_FINS = 512
SWITCH_REASON = ("13 to 26 Ohm at the corners, so its noise stays under 0.7 nV/rtHz and its pole with the "
                 "pair's 0.6 pF gate lies above 1 GHz")


def ratio(code):
    """Top over tap voltage at a code: 31 equal relative steps from the centre less SPAN to the centre plus SPAN.

    Equal relative steps keep the tail's quantisation the same at every code, where equal steps of the ratio were
    coarsest at the low codes that the fast corner trims to.
    """
    return RATIO_CENTRE * (1 - SPAN) * ((1 + SPAN) / (1 - SPAN)) ** (code / BITS)


def below(code):
    """Resistance from the tap of a code down to vss."""
    return TOTAL_OHM / ratio(code)


def string(name, offset):
    """One string, with the switch that passes each tap to the sense line while its select bit is set."""
    top, sense = f"{name}_top", f"{name}_sense"
    taps = [below(code + offset) for code in range(TAPS)]
    lines = [f"R{name}_head {top} {name}_tap0 {{{TOTAL_OHM - taps[0]:.4g}*rscale}}"]
    for code in range(BITS):
        lines.append(f"R{name}_unit{code} {name}_tap{code} {name}_tap{code + 1} {{{taps[code] - taps[code + 1]:.4g}*rscale}}")
    lines.append(f"R{name}_foot {name}_tap{BITS} vss {{{taps[BITS]:.4g}*rscale}}")

    # pass the selected tap to the sense line
    size = f"l=20n nfin={SWITCH_FINS} {geometry(SWITCH_FINS)}"
    for code in range(TAPS):
        comment = f" $ {SWITCH_FINS} fins: {SWITCH_REASON}" if code == 0 else ""
        lines.append(f"N{name}_switch{code} {name}_tap{code} {name}_s{code} {sense} vss nmos_lvt {size}{comment}")

    # wire loads
    lines += [f"Cw_{name}_tap{code} {name}_tap{code} vss {{cwire}}" for code in range(TAPS)]
    return lines


def main():
    text = CELL.read_text()
    head, rest = text.split(BEGIN + "\n", 1)
    _, tail = rest.split(END + "\n", 1)
    body = ["* Written by scripts/write_tap_strings.py; change the values there. The replica's taps sit half a code",
            "* higher, so the first code at which the replica passes vbn is the nearest one."]
    body += string("main", 0.0) + string("rep", 0.5)
    CELL.write_text(head + BEGIN + "\n" + "\n".join(body) + "\n" + END + "\n" + tail)
    print(f"wrote {2 * TAPS} taps into {CELL.relative_to(ROOT)}, string {TOTAL_OHM:g} Ohm, ratio {ratio(0):.3f} "
          f"to {ratio(BITS):.3f}")


if __name__ == "__main__":
    main()

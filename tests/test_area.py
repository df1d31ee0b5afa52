"""Area estimate tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import area  # noqa: E402

FIN_UM2 = 0.027 * 0.054 * 4

CELL = """* one leaf
.subckt leaf a b vdd vss
Nn a b vss vss nmos_lvt l=20n nfin=10 asej=9.18e-15 $ ten fins
Np a b vdd vdd pmos_lvt l=40n
+ nfin=5
Cload a vss {100f*cscale}
Cw_a a vss {cwire}
Rload vdd b {1k*rscale}
.ends
"""


def test_known_answer():
    parts = area.breakdown(CELL, "leaf")
    assert parts["transistors"] == pytest.approx((10 + 5 * 2) * FIN_UM2)
    assert parts["capacitors"] == pytest.approx(50.0)
    assert parts["resistors"] == pytest.approx(2 * 0.04 * 2)
    assert area.area_um2(CELL, "leaf") == pytest.approx(sum(parts.values()))


def test_values_and_suffixes():
    assert area.spice_value("{46f*cscale}") == pytest.approx(46e-15)
    assert area.spice_value("{2k/20*rscale}") == pytest.approx(100.0)
    assert area.spice_value("1meg") == pytest.approx(1e6)
    assert area.spice_value("2e-08") == pytest.approx(2e-8)
    assert area.spice_value("{13.4p*cscale}") == pytest.approx(13.4e-12)


def test_factors_of_two():
    single = area.area_um2(CELL, "leaf")
    parent = CELL + ".subckt top a b vdd vss\nX1 a b vdd vss leaf\nX2 b a vdd vss leaf\n.ends\n"
    assert area.area_um2(parent, "top") == pytest.approx(2 * single)
    doubled = CELL.replace("{100f*cscale}", "{200f*cscale}")
    assert area.breakdown(doubled, "leaf")["capacitors"] == pytest.approx(100.0)
    longer = CELL.replace("l=20n nfin=10", "l=40n nfin=10")
    assert area.breakdown(longer, "leaf")["transistors"] == pytest.approx((20 + 10) * FIN_UM2)
    picofarad = CELL.replace("{100f*cscale}", "{100p*cscale}")
    assert area.breakdown(picofarad, "leaf")["capacitors"] == pytest.approx(50e3)


def test_kit_cell_counts_fins_only():
    kit = """.subckt INVx1_ASAP7_75t_L VSS VDD A Y
M0 Y A VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y A VDD VDD pmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
cc_1 Y A 0.0621639f $X=0.0935
.ends
"""
    parts = area.breakdown(kit, "INVx1_ASAP7_75t_L")
    assert parts == pytest.approx({"transistors": 6 * FIN_UM2, "capacitors": 0.0, "resistors": 0.0})


def test_project_circuits_parse():
    root = Path(__file__).resolve().parent.parent / "circuits"
    text = "\n".join(path.read_text() for path in sorted(root.glob("*.sp")))
    assert area.area_um2(text, "ring_vco") > area.area_um2(text, "cml_div2") > 0


@pytest.mark.parametrize("text, top", [
    (CELL, "missing"),
    (CELL.replace(".ends", ""), "leaf"),
    (CELL.replace(" nfin=10", ""), "leaf"),
    (CELL.replace("{100f*cscale}", "{100f*unknown}"), "leaf"),
    (CELL.replace("{100f*cscale}", "lots"), "leaf"),
    (CELL.replace("{100f*cscale}", "{100f*}"), "leaf"),
    (CELL.replace("{100f*cscale}", "{-100f}"), "leaf"),
    (CELL + ".subckt top a\nX1 a b vdd vss absent\n.ends\n", "top"),
    ("", "leaf"),
])
def test_garbled_input_raises(text, top):
    with pytest.raises(ValueError):
        area.area_um2(text, top)

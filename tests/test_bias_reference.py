import math
import re
from pathlib import Path

import pytest

from clearswing.spice import load_config, printed, run

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "csw_bias.cdl"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def resistor_line(name):
    found = re.search(rf"^{name}\s+\S+\s+\S+\s+\S+\s+rppd\s+(w=\S+\s+l=\S+)", CELL.read_text(), re.M)
    assert found, f"{name} is not an rppd of {CELL.name}"
    return found.group(1)


def nx(name):
    found = re.search(rf"^{name}\s.*npn13G2\s+Nx=(\d+)", CELL.read_text(), re.M | re.I)
    assert found, f"{name} is not an npn13G2 of {CELL.name}"
    return int(found.group(1))


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    typ = next(corner for corner in load_config(ROOT / "signoff" / "clearswing.toml")["corners"] if corner.name == "typ")
    names = ("vbg", "vbe3", "i1", "i2", "r2", "r3", "rref", "sense", "source", "reference")
    deck = "\n".join(typ.header("csw_bias band gap against the hand figure")) + f"""
.include {CELL}
VCC vcc 0 {{vdd}}
VTC tc 0 {{vdd - 2.3}}
X1 vbn vcc 0 csw_bias
XQL tc vbn el 0 npn13G2 Nx=4
XREL el 0 0 rppd w=0.5u l=0.709u

* RESISTORS ALONE
VR2 r2 0 1
XR2 r2 0 0 rppd {resistor_line("XRB2")}
VR3 r3 0 1
XR3 r3 0 0 rppd {resistor_line("XRB3")}
VRR rr 0 1
XRR rr 0 0 rppd {resistor_line("XRREF")}

.control
op
let vbg = v(vcc) - v(x1.n)
let vbe3 = v(x1.c2) - v(x1.n)
let i1 = @q.x1.xqb1.qnpn13g2[ic]
let i2 = @q.x1.xqb2.qnpn13g2[ic]
let r2 = -1 / i(vr2)
let r3 = -1 / i(vr3)
let rref = -1 / i(vrr)
let sense = v(vcc) - v(x1.s)
let source = @q.x1.xqs.qnpn13g2[ic]
let reference = @q.x1.xqr.qnpn13g2[ic]
{chr(10).join(f'echo "{name} = $&{name}"' for name in names)}
.endc
.end
"""
    output = run(deck, tmp_path_factory.mktemp("bias_reference"))
    return {name: printed(output, name) for name in names}


def test_band_gap_matches_hand_figure(operating_point):
    point = operating_point
    thermal = BOLTZMANN * (27 + 273.15) / CHARGE
    density_ratio = nx("XQB2") / nx("XQB1") * point["i1"] / point["i2"]
    hand = point["vbe3"] + point["r2"] / point["r3"] * thermal * math.log(density_ratio)
    assert 1.0 < point["vbg"] < 1.3
    assert hand == pytest.approx(point["vbg"], rel=0.02)


def test_reference_current_is_sense_voltage_over_resistor(operating_point):
    point = operating_point
    hand = point["sense"] / point["rref"]
    assert point["source"] == pytest.approx(hand, rel=0.03)
    assert point["reference"] == pytest.approx(hand, rel=0.03)

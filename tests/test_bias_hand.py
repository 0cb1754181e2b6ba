import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from clearswing import template
from clearswing.benches import bias, headroom, sharing
from clearswing.spice import load_config, printed, run, subcircuit, workers

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "clearswing.toml"
CELL = ROOT / "cells" / "csw_bias.cdl"
EXTRACTED = ROOT / "build" / "extracted"
LOADS = {load.name: load for load in bias.LOADS}

# HAND FIGURES
MULTIPLES = {50: 1, 100: 2, 200: 4}  # of the reference current, by option
EXTRA_TAILS = 63
TAIL_CURRENT = 200e-6
BALLAST_DROP = 1e-3  # across XRBAL alone, about its drop under 64 tails

# TOLERANCES
TAIL_TOLERANCE = 0.03
SWING_TOLERANCE = 0.01
DROOP_FACTOR = 2.0
VCE_TOLERANCE = 0.015
SHARE_TOLERANCE = 0.10
BAND_GAP_TOLERANCE = 0.02
BENCH_BAND_GAP_TOLERANCE = 0.001  # of the bias bench's V_BG against the band-gap run with one plain tail
REFERENCE_TOLERANCE = 0.03

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def rppd(text, name):
    """The nodes and the parameters of one rppd instance."""
    found = re.search(rf"^{name}\s+(\S+)\s+(\S+)\s+\S+\s+rppd\s+(.*)$", text, re.M | re.I)
    assert found, f"{name} is not an rppd"
    return found[1], found[2], found[3].strip()


def nx(text, name):
    found = re.search(rf"^{name}\s.*npn13G2\s+Nx=(\d+)", text, re.M | re.I)
    assert found, f"{name} is not an npn13G2"
    return int(found[1])


def resistance(header, folder, parameters, first, second):
    """An rppd alone, its ends held at the voltages they see in the circuit and its body on 0 V."""
    deck = f"""* rppd {parameters} alone
.include {header}
V1 n1 0 {first:.9g}
V2 n2 0 {second:.9g}
XR n1 n2 0 rppd {parameters}
.control
option numdgt=9
op
let r = ({first:.9g} - {second:.9g}) / -i(v1)
echo "r = $&r"
.endc
.end
"""
    return printed(run(deck, folder), "r")


# SIMULATIONS

@pytest.fixture(scope="module")
def corner():
    return next(corner for corner in load_config(CONFIG)["corners"] if corner.name == "typ")


@pytest.fixture(scope="module")
def header(corner, tmp_path_factory):
    path = tmp_path_factory.mktemp("bias_hand") / "header.spice"
    path.write_text("\n".join(corner.header("typ")) + "\n")
    return path


@pytest.fixture(scope="module")
def bias_bench(header):
    """The bias bench's own points of every load and option, and the figures it prints from them."""
    setup = bias.prepare(header, CELL, header.parent / "bias", root=ROOT)
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(bias.operating_points, setup, option, load)
                   for load in bias.LOADS for option in bias.OPTIONS]
        points = {}
        for future in futures:
            points.update(future.result())
    figures = dict(line.split(" = ") for line in bias.report(bias.reduce(points)))
    return setup, points, {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def sense(band_gap):
    """The drop across XRREF in an operating point of the cell alone on one tail, and XRREF alone at that drop."""
    assert band_gap["reference"] > headroom.RUNNING_CURRENT, "the separate operating point is the dead state"
    return band_gap["vcc"] - band_gap["s"], band_gap["rref"]


@pytest.fixture(scope="module")
def shares(tmp_path_factory):
    """The sharing bench's four typ cases, with the folder of the values it printed for them."""
    condition = next(condition for condition in sharing.conditions(load_config(CONFIG)["corners"])
                     if condition.label == "typ")
    cell = bias.read_bias(CELL)
    folder = tmp_path_factory.mktemp("sharing")
    return cell, sharing.operating_points(cell, condition, folder), folder


# BIAS BENCH

@pytest.mark.parametrize("option", [50, 100, 200])
def test_tail_current_is_sense_drop_over_reference(bias_bench, sense, option):
    _, points, _ = bias_bench
    drop, reference = sense
    hand = MULTIPLES[option] * drop / reference
    assert 0.5 < drop < 0.7
    assert points["t1", option]["tail"] == pytest.approx(hand, rel=TAIL_TOLERANCE)


@pytest.mark.parametrize("option", [50, 100, 200])
def test_swing_against_a_separate_load_and_the_outputs(bias_bench, corner, header, option):
    _, points, _ = bias_bench
    point = points["t1", option]
    swing = point["tail"] * point["load"]
    name = f"csw_buf_{option}"
    lines = subcircuit((EXTRACTED / f"{name}.spice").read_text(), name)
    loads = [words for words in (line.split() for line in lines)
             if len(words) > 5 and words[4].lower() == "rppd" and {word.upper() for word in words[1:3]} == {"VCC", "X_N"}]
    assert len(loads) == 1, f"{name} has no single rppd between VCC and X_N"
    words = loads[0]
    ends = {"VCC": corner.vdd, "X_N": corner.vdd - template.SWING}
    load = resistance(header, header.parent / f"load_{option}", " ".join(words[5:]), ends[words[1].upper()],
                      ends[words[2].upper()])
    assert swing == pytest.approx(point["tail"] * load, rel=SWING_TOLERANCE)
    assert swing == pytest.approx(point["outputs"], rel=SWING_TOLERANCE)


def test_droop_within_a_factor_of_two_of_ballast_drop(bias_bench, header):
    _, points, _ = bias_bench
    lone, loaded = points["t1", 200]["vbn"], points["t64", 200]["vbn"]
    assert loaded < lone, "VBN rises under load"

    # Beta of one tail at the loaded VBN
    deck = f"""* one tail at VBN
.include {header}
VB b 0 {loaded:.9g}
VTC tc 0 {{vdd - 2.3}}
XQT tc b e 0 npn13G2 Nx=4
XRE e 0 0 rppd w=0.5u l=0.709u
.control
option numdgt=9
op
let beta = @q.xqt.qnpn13g2[ic] / @q.xqt.qnpn13g2[ib]
echo "beta = $&beta"
.endc
.end
"""
    beta = printed(run(deck, header.parent / "tail"), "beta")
    nodes = rppd(CELL.read_text(), "XRBAL")
    ballast = resistance(header, header.parent / "xrbal", nodes[2], loaded + BALLAST_DROP, loaded)

    hand = EXTRA_TAILS * TAIL_CURRENT / beta * ballast
    droop = lone - loaded
    assert hand / DROOP_FACTOR < droop < hand * DROOP_FACTOR, (
        f"droop {droop * 1e3:.3f} mV against {hand * 1e3:.3f} mV of extra base current through XRBAL, judged within "
        f"a factor of {DROOP_FACTOR:g} because the follower's own output resistance is left out of the hand figure")


# HEADROOM BENCH

def test_reference_vce_is_three_diode_drops(corner, header):
    cell = headroom.describe("csw_bias", load_config(CONFIG), corner.vdd, ROOT)
    cell = replace(cell, states=cell.states[:1], loads=cell.loads[:1])
    assert cell.loads == (1,)
    found = {record.device.upper(): record for record in headroom.simulate(cell, header, header.parent / "headroom")}

    # Diode-connected devices alone
    text = Path(cell.netlist).read_text()
    names = ("XQF", "XQR", "XQD")
    deck = [f"* diode-connected npn13G2 at the currents of {', '.join(names)}", f".include {header}"]
    for name in names:
        node = name.lower()
        deck += [f"I{node} 0 {node} {found[name].ic:.9g}", f"X{node} {node} {node} 0 0 npn13G2 Nx={nx(text, name)}"]
    deck += [".control", "option numdgt=9", "op", f"print {' '.join(f'v({name.lower()})' for name in names)}",
             ".endc", ".end", ""]
    output = run("\n".join(deck), header.parent / "diodes")
    vbe = {name: printed(output, f"v({name.lower()})") for name in names}

    hand = vbe["XQF"] + vbe["XQR"] - vbe["XQD"]
    assert found["XQR"].vce == pytest.approx(hand, abs=VCE_TOLERANCE)


# SHARING BENCH

def test_follower_split_is_loc_difference_over_ballasts(shares, header):
    cell, found, folder = shares
    names = sharing.vectors(cell)
    loc = [sharing.node(cell, index, "LOC") for index in (0, 1)]
    followers = [names["ic0"], names["ic1"]]
    assert set(loc) <= set(names.values())

    # Each case's LOC nodes come from the values the bench printed for it.
    labels = [sharing.case_name(*case) for case in sharing.cases()]
    points = bias.parse((folder / "ngspice.out").read_text(), names.values(), labels)
    values = [points[label] for label in labels]
    for case, value in zip(found, values):
        assert [value[name] for name in followers] == pytest.approx(case.follower_ic, rel=1e-9)

    # Resistors alone
    text = CELL.read_text()
    ends = {"LOC": values[0][loc[0]], "VBN": values[0]["v(vbn)"], "VEE": 0.0}
    resistors = {}
    for name in ("XRBAL", "XRFS"):
        first, second, parameters = rppd(text, name)
        resistors[name] = resistance(header, header.parent / name.lower(), parameters, ends[first.upper()],
                                     ends[second.upper()])

    for case, value in zip(found, values):
        levels, vee = [value[name] for name in loc], (0.0, case.offset)
        circulating = (levels[0] - levels[1]) / (2 * resistors["XRBAL"])
        sinks = [(levels[index] - vee[index]) / resistors["XRFS"] for index in (0, 1)]
        hand = 2 * circulating + sinks[0] - sinks[1]
        measured = case.follower_ic[0] - case.follower_ic[1]
        assert measured == pytest.approx(hand, rel=SHARE_TOLERANCE), (
            f"order {case.order}, VEE offset {case.offset * 1e3:+.0f} mV: follower currents differ by "
            f"{measured * 1e6:.2f} uA against {hand * 1e6:.2f} uA by hand")


# BAND GAP

@pytest.fixture(scope="module")
def band_gap(header):
    """The band-gap core's operating point, and its resistors alone at the voltages they see."""
    names = ("vcc", "n", "b1", "c2", "e2", "s", "i1", "i2", "source", "reference")
    deck = f"""* csw_bias band gap against the hand figure
.include {header}
.include {CELL}
VCC vcc 0 {{vdd}}
VTC tc 0 {{vdd - 2.3}}
X1 vbn vcc 0 csw_bias
XQL tc vbn el 0 npn13G2 Nx=4
XREL el 0 0 rppd w=0.5u l=0.709u
.control
option numdgt=9
op
let vcc = v(vcc)
let n = v(x1.n)
let b1 = v(x1.b1)
let c2 = v(x1.c2)
let e2 = v(x1.e2)
let s = v(x1.s)
let i1 = @q.x1.xqb1.qnpn13g2[ic]
let i2 = @q.x1.xqb2.qnpn13g2[ic]
let source = @q.x1.xqs.qnpn13g2[ic]
let reference = @q.x1.xqr.qnpn13g2[ic]
{chr(10).join(f'echo "{name} = $&{name}"' for name in names)}
.endc
.end
"""
    output = run(deck, header.parent / "band_gap")
    point = {name: printed(output, name) for name in names}
    text = CELL.read_text()
    for name, key in (("XRB2", "r2"), ("XRB3", "r3"), ("XRREF", "rref")):
        first, second, parameters = rppd(text, name)
        point[key] = resistance(header, header.parent / name.lower(), parameters,
                                point[first.lower()], point[second.lower()])
    return point


def test_bias_bench_band_gap_against_the_separate_run(bias_bench, band_gap):
    *_, figures = bias_bench
    separate = (band_gap["vcc"] - band_gap["n"]) * 1e3
    assert figures["vbg_mv"] == pytest.approx(separate, rel=BENCH_BAND_GAP_TOLERANCE)


def test_band_gap_is_vbe_and_scaled_delta_vbe(band_gap, corner):
    point = band_gap
    text = CELL.read_text()
    thermal = BOLTZMANN * (corner.temp + 273.15) / CHARGE
    density = nx(text, "XQB2") / nx(text, "XQB1") * point["i1"] / point["i2"]
    hand = point["c2"] - point["n"] + point["r2"] / point["r3"] * thermal * math.log(density)
    simulated = point["vcc"] - point["n"]
    assert 1.0 < simulated < 1.3
    assert hand == pytest.approx(simulated, rel=BAND_GAP_TOLERANCE)


def test_reference_current_is_sense_drop_over_resistor(band_gap):
    point = band_gap
    hand = (point["vcc"] - point["s"]) / point["rref"]
    assert point["source"] == pytest.approx(hand, rel=REFERENCE_TOLERANCE)
    assert point["reference"] == pytest.approx(hand, rel=REFERENCE_TOLERANCE)

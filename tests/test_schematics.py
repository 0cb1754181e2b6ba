import json
import re
from pathlib import Path

import pytest

from clearswing import cells, sizing, template
from clearswing.cells import csw_buf
from clearswing.layout import Devices
from clearswing.rules import load_rules
from clearswing.schematic import CAPACITOR, cmim_body, head_length, resistor_segments, rppd_body

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "devices"
OPTIONS = sorted(template.OPTIONS)
CELLS = sorted(cells.names())
BODIES = {"csw_buf": {"XRX": "rppd_load_{}", "XRXN": "rppd_load_{}", "XRE": "rppd_emitter_{}"},
          "csw_ls": {"XRH": "rppd_head_{}", "XRHN": "rppd_head_{}", "XRS": "rppd_emitter_{}", "XRSN": "rppd_emitter_{}"},
          "csw_mux4": {"XRX": "rppd_load_{}", "XRXN": "rppd_load_{}", "XRE": "rppd_emitter_{}"}}
MUX4_SWITCHES = ("XQA0", "XQA0N", "XQA1", "XQA1N", "XQA2", "XQA2N", "XQA3", "XQA3N", "XQS0L", "XQS0LN", "XQS0H", "XQS0HN",
                 "XQS1", "XQS1N")
SIZES = {"csw_buf": {"XQT": "tail"},
         "csw_ls": {"XQF": 1, "XQFN": 1, "XQD": 1, "XQDN": 1, "XQS": "tail", "XQSN": "tail"},
         "csw_mux4": {**dict.fromkeys(MUX4_SWITCHES, 1), "XQT": "tail"}}  # npn13G2 Nx, or the option's tail_nx
TOLERANCE = 0.0001
GRID = 0.005


# NETLIST VALUES

def microns(text):
    """A SPICE length as um: 9.46u, 9460n or 9.46e-6."""
    scale = {"u": 1.0, "n": 1e-3}
    if text[-1:].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text) * 1e6


def instances(cdl):
    found = {}
    for line in cdl.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            found[words[0].upper()] = dict(word.split("=", 1) for word in words if "=" in word)
    return found


def models(cdl):
    found = {}
    for line in cdl.read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].upper().startswith("X"):
            found[words[0].upper()] = words[-1]
    return found


def schematic_mismatches(cdl, cell, index):
    module, option = cells.family(cell)
    family = module.__name__.rpartition(".")[2]
    netlist = instances(cdl)
    if family not in BODIES:
        return segment_mismatches(netlist, models(cdl), index)
    mismatches = []
    for instance, pattern in BODIES[family].items():
        body = pattern.format(option)
        if instance not in netlist:
            mismatches.append(f"{cdl.name} has no {instance}")
            continue
        if body not in index:
            mismatches.append(f"devices.json has no {body}")
            continue
        for key in ("w", "l"):
            if key not in netlist[instance]:
                mismatches.append(f"{instance} has no {key}")
                continue
            drawn, written = microns(index[body]["parameters"][key]), microns(netlist[instance][key])
            if abs(drawn - written) > TOLERANCE:
                mismatches.append(f"{instance} {key}={written:g}u, {body} {key}={drawn:g}u")
    for instance, size in SIZES[family].items():
        expected = template.OPTIONS[option].tail_nx if size == "tail" else size
        written = netlist.get(instance, {}).get("Nx")
        if written != str(expected):
            mismatches.append(f"{instance} Nx={written}, expected Nx={expected}")
    return mismatches


def segment_mismatches(netlist, kinds, index):
    """Each rppd against the series segments exported for it, each npn13G2 against a body of its Nx, and each
    cap_cmim against a body of its size."""
    heads = head_length([(ohms, microns(index[body]["parameters"]["l"])) for body, ohms in sizing.targets().items()])
    mismatches = []
    for instance, parameters in netlist.items():
        if "Nx" in parameters:
            if f"npn13G2_nx{parameters['Nx']}" not in index:
                mismatches.append(f"devices.json has no npn13G2 body with Nx={parameters['Nx']} for {instance}")
            continue
        if "w" not in parameters or "l" not in parameters:
            mismatches.append(f"{instance} has no w or no l")
            continue
        width, length = microns(parameters["w"]), microns(parameters["l"])
        if kinds[instance] == CAPACITOR:
            if cmim_body(width, length) not in index:
                mismatches.append(f"devices.json has no {cmim_body(width, length)} for {instance}")
            continue
        pieces = resistor_segments(length, template.BIAS_SEGMENT, GRID, heads)
        missing = [rppd_body(width, piece) for piece in pieces if rppd_body(width, piece) not in index]
        if missing:
            mismatches.append(f"devices.json has no {' '.join(sorted(set(missing)))} for {instance}")
        elif abs(sum(pieces) - length) > 0.01 * length:
            mismatches.append(f"{instance} l={length:g}u, its segments add up to {sum(pieces):g}u")
    return mismatches


@pytest.fixture(scope="module")
def index():
    path = DEVICES / "devices.json"
    assert path.is_file(), f"{path} is missing; run make first"
    return json.loads(path.read_text())


def doctored(tmp_path, cell, instance, change):
    """A copy of the schematic with one instance line changed by change(line), or dropped where it gives None."""
    lines = (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines()
    hits = [n for n, line in enumerate(lines) if line.split()[:1] == [instance]]
    assert len(hits) == 1, f"{instance} is not once in {cell}.cdl"
    changed = change(lines[hits[0]])
    lines[hits[0]:hits[0] + 1] = [] if changed is None else [changed]
    path = tmp_path / f"{cell}.cdl"
    path.write_text("\n".join(lines) + "\n")
    return path


def stretched(step):
    return lambda line: re.sub(r"\bl=(\S+)u", lambda found: f"l={float(found[1]) + step:.3f}u", line)


# SCHEMATICS AGAINST BODIES

@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_bodies(cell, index):
    assert schematic_mismatches(ROOT / "cells" / f"{cell}.cdl", cell, index) == []


@pytest.mark.parametrize("option", OPTIONS)
def test_generator_places_the_schematic_bodies(option):
    canvas = csw_buf.draw(option, load_rules(), Devices(DEVICES))
    placed = [reference.cell.name for reference in canvas.cell.references]
    assert placed.count(f"rppd_load_{option}") == 2
    assert placed.count(f"rppd_emitter_{option}") == 1
    assert placed.count(f"npn13G2_nx{template.OPTIONS[option].tail_nx}") >= 1


# DOCTORED SCHEMATICS


@pytest.mark.parametrize("instance, change", [
    ("XRX", stretched(GRID)),
    ("XRXN", stretched(-GRID)),
    ("XRE", stretched(GRID)),
    ("XRE", stretched(-GRID)),
    ("XRE", lambda line: line.replace("w=0.5u", "w=0.505u")),
    ("XRE", lambda line: re.sub(r"\bl=(\S+)u", r"l=\1", line)),
    ("XRE", lambda line: None),
    ("XQT", lambda line: line.replace("Nx=1", "Nx=2")),
], ids=["load long", "load short", "emitter long", "emitter short", "emitter wide", "no unit", "no emitter", "tail"])
def test_doctored_schematic_is_caught(instance, change, tmp_path, index):
    assert len(schematic_mismatches(doctored(tmp_path, "csw_buf_50", instance, change), "csw_buf_50", index)) == 1


def test_length_without_value_is_caught(tmp_path, index):
    cdl = doctored(tmp_path, "csw_buf_50", "XRE", lambda line: re.sub(r" l=\S+", "", line))
    assert schematic_mismatches(cdl, "csw_buf_50", index) == ["XRE has no l"]


@pytest.mark.parametrize("instance, change", [
    ("XRH", stretched(GRID)),
    ("XRHN", stretched(-GRID)),
    ("XRSN", stretched(GRID)),
    ("XRHN", lambda line: None),
    ("XQS", lambda line: line.replace("Nx=2", "Nx=1")),
    ("XQSN", lambda line: line.replace("Nx=2", "Nx=4")),
    ("XQD", lambda line: line.replace("Nx=1", "Nx=2")),
], ids=["head long", "head short", "sink emitter long", "no head", "sink follower-sized", "sink too large", "diode"])
def test_doctored_level_shifter_is_caught(instance, change, tmp_path, index):
    cdl = doctored(tmp_path, "csw_ls_100", instance, change)
    assert cdl.read_text() != (ROOT / "cells" / "csw_ls_100.cdl").read_text()
    assert len(schematic_mismatches(cdl, "csw_ls_100", index)) == 1


@pytest.mark.parametrize("instance, change", [
    ("XRXN", stretched(GRID)),
    ("XRE", stretched(-GRID)),
    ("XQT", lambda line: line.replace("Nx=2", "Nx=4")),
    ("XQS0H", lambda line: line.replace("Nx=1", "Nx=2")),
    ("XQA3N", lambda line: None),
], ids=["load long", "emitter short", "tail too large", "select switch", "no data switch"])
def test_doctored_multiplexer_is_caught(instance, change, tmp_path, index):
    cdl = doctored(tmp_path, "csw_mux4_100", instance, change)
    assert cdl.read_text() != (ROOT / "cells" / "csw_mux4_100.cdl").read_text()
    assert len(schematic_mismatches(cdl, "csw_mux4_100", index)) == 1


@pytest.mark.parametrize("instance, change", [
    ("XRSU", stretched(1.0)),
    ("XRBAL", lambda line: line.replace("w=4u", "w=3u")),
    ("XQB2", lambda line: line.replace("Nx=4", "Nx=8")),
    ("XCC", stretched(GRID)),
], ids=["start-up resistor long", "ballast narrow", "core pair too large", "capacitor long"])
def test_doctored_bias_cell_is_caught(instance, change, tmp_path, index):
    assert len(schematic_mismatches(doctored(tmp_path, "csw_bias", instance, change), "csw_bias", index)) == 1

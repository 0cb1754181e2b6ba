from collections import Counter

import gdstk
import pytest
from layout_checks import ROOT, boxes, edited_rules, labelled_pin, signal_nets, template_faults, vbn_reaches

from clearswing import template
from clearswing.cells import csw_ls

OPTIONS = sorted(template.OPTIONS)
RESISTOR_ROLES = {"XRH": "rppd_head_{}", "XRS": "rppd_emitter_{}"}


# BODIES

def placed_bodies(canvas):
    return Counter(reference.cell.name for reference in canvas.cell.references if reference.cell.name != "ptap1")


def schematic_bodies(option):
    found = Counter()
    for line in (ROOT / "cells" / f"csw_ls_{option}.cdl").read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        if "npn13G2" in words:
            found[f"npn13G2_nx{parameters['Nx']}"] += 1
        elif "rppd" in words:
            found[RESISTOR_ROLES[words[0][:3]].format(option)] += 1
    return found


def expected_bodies(option):
    bodies = Counter({"npn13G2_nx1": 4, f"rppd_head_{option}": 2, f"rppd_emitter_{option}": 2})
    bodies[f"npn13G2_nx{template.OPTIONS[option].tail_nx}"] += 2
    return bodies


@pytest.mark.parametrize("option", OPTIONS)
def test_schematic_bodies_are_placed(option, rules, devices):
    assert schematic_bodies(option) == expected_bodies(option)
    assert placed_bodies(csw_ls.draw(option, rules, devices)) == expected_bodies(option)


# VBN TAP

def sink_bases(canvas, rules, devices, option):
    """Base pins of the two sinks, the lowest two bodies of the sink size."""
    body = f"npn13G2_nx{template.OPTIONS[option].tail_nx}"
    sinks = [reference for reference in canvas.cell.references if reference.cell.name == body]
    sinks = sorted(sinks, key=lambda reference: reference.origin[1])[:2]
    strips = [pin["box"] for pin in devices.entry(body)["pins"] if tuple(pin["layer"]) == rules.layer("Metal1", "pin")]
    base = min(strips, key=lambda box: box[1])
    bases = []
    for sink in sinks:
        assert sink.rotation == 0, f"{canvas.name}: sink {body} is rotated"
        x, y = sink.origin
        bases.append((base[0] + x, base[1] + y, base[2] + x, base[3] + y))
    return bases


def without(canvas, rules, layer, chosen):
    number, datatype = rules.layer(layer)
    doomed = []
    for polygon in canvas.cell.polygons:
        (left, bottom), (right, top) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == (number, datatype) and chosen((left, bottom, right, top)):
            doomed.append(polygon)
    assert doomed, f"{canvas.name}: nothing to remove on {layer}"
    canvas.cell.remove(*doomed)


@pytest.mark.parametrize("option", OPTIONS)
def test_vbn_track_reaches_both_sink_bases(option, rules, devices):
    canvas = csw_ls.draw(option, rules, devices)
    bases = sink_bases(canvas, rules, devices, option)
    assert len(bases) == 2
    assert [vbn_reaches(canvas, rules, base) for base in bases] == [True, True]


def test_vbn_check_misses_a_cut_via2(rules, devices):
    canvas = csw_ls.draw(50, rules, devices)
    bases = sink_bases(canvas, rules, devices, 50)
    without(canvas, rules, "Via2", lambda box: True)
    assert [vbn_reaches(canvas, rules, base) for base in bases] == [False, False]


def test_vbn_check_misses_a_cut_base_strap(rules, devices):
    canvas = csw_ls.draw(50, rules, devices)
    bases = sink_bases(canvas, rules, devices, 50)
    left, bottom, _, top = bases[1]
    without(canvas, rules, "Metal1", lambda box: box[0] < left and box[1] < (bottom + top) / 2 < box[3])
    assert [vbn_reaches(canvas, rules, base) for base in bases] == [True, False]


# PIN PAIRS

def test_template_check_flags_a_complement_off_its_track(rules, devices):
    canvas = csw_ls.draw(50, rules, devices)
    left, bottom, right, top = labelled_pin(canvas, rules, "Metal2", "X1_N")
    shift = 2 * template.PIN_TRACK_PITCH
    number, datatype = rules.layer("Metal2", "pin")
    canvas.cell.add(gdstk.rectangle((left + shift, bottom), (right + shift, top), layer=number, datatype=datatype))
    label = next(label for label in canvas.cell.labels if label.text == "X1_N")
    label.origin = (label.origin[0] + shift, label.origin[1])
    faults = template_faults(canvas, rules)
    assert len(faults) == 1 and faults[0].startswith("X1_N is on track"), faults


# RULE EDITS MOVE THE SHAPES

def test_signal_pins_follow_metal2_width(tmp_path, rules, devices):
    canvas = csw_ls.draw(50, rules, devices)
    edited = edited_rules(tmp_path, "Mn_a", 0.05)
    changed = csw_ls.draw(50, edited, devices)
    nets = signal_nets(canvas, rules)
    assert nets == ["A", "A_N", "X1", "X1_N", "X2", "X2_N"]
    for net in nets:
        old, new = labelled_pin(canvas, rules, "Metal2", net), labelled_pin(changed, edited, "Metal2", net)
        growth = (new[2] - new[0]) - (old[2] - old[0])
        assert abs(growth - 0.05) < 0.001, f"{net} pin went from {old} to {new}"


def test_resistor_strip_follows_extension_spacing(tmp_path, rules, devices):
    def strip(canvas):
        return sorted(reference.origin[0] for reference in canvas.cell.references if reference.cell.name.startswith("rppd"))

    before = strip(csw_ls.draw(50, rules, devices))
    edited = edited_rules(tmp_path, "EXTB_b", 0.05)
    after = strip(csw_ls.draw(50, edited, devices))
    assert len(after) == len(before) == 4
    for old, new in zip(before, after):
        assert abs(new - old - 0.05) < 0.001, f"resistor moved from {old} to {new}"

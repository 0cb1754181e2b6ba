import json
import shutil

import gdstk
import pytest
from kit_copy import KIT, copy_kit
from layout_checks import (CELLS, DEVICES, LOGIC, ROOT, STEP, VBN_HIGH, VBN_LOW, boxes, drawn, edge_intruders, edited_rules,
                           labelled_pin, signal_nets, signal_pairs, template_faults, uncovered_pads)

from clearswing import template
from clearswing.cells import csw_buf
from clearswing.layout import Devices, LayoutError, band_intruders, check_site
from clearswing.rules import SOURCES, RuleError, load_rules
from clearswing.views.lef import ports

SIGNALS = ("A", "A_N", "X", "X_N")
SUPPLIES = ("VBN", "VCC", "VEE")


# KIT AND DEVICE BODIES

def copy_devices(destination):
    assert (DEVICES / "devices.json").is_file(), f"{DEVICES} has no devices.json; run make first"
    shutil.copytree(DEVICES, destination)
    return destination


# SHAPE LOOKUP

def tie_bar_lefts(canvas, rules):
    references = [ref for ref in canvas.cell.references if ref.cell.name.startswith("npn13G2")]
    tiers = sorted({round(ref.origin[1], 4) for ref in references})
    column = min(ref.origin[0] for ref in references)
    lefts = []
    for level in ("level1", "level2"):
        y = tiers[template.tier_index(level)]
        bars = [box for box in boxes(canvas.cell, rules.layer("Metal1")) if box[1] < y < box[3] and column < box[0] < column + 1]
        assert len(bars) == 1, f"{canvas.name}: {len(bars)} Metal1 tie bars beside the {level} diode"
        lefts.append(bars[0][0])
    return lefts


# SCHEMATIC PORTS

def schematic_signals(name):
    order, _ = ports(ROOT / "cells" / f"{name}.cdl", name)
    return sorted(port for port in order if port not in SUPPLIES)


# RULE EDITS MOVE THE SHAPES

def test_fill_tie_bars_follow_metal1_spacing(tmp_path, rules, devices):
    before = tie_bar_lefts(csw_buf.draw(50, rules, devices), rules)
    edited = edited_rules(tmp_path, "M1_e", 0.05)
    after = tie_bar_lefts(csw_buf.draw(50, edited, devices), edited)
    for old, new in zip(before, after):
        assert abs(new - old - 0.05) < 0.001, f"tie bar moved from {old} to {new}"


def test_signal_pins_follow_metal2_width(tmp_path, rules, devices):
    canvas = csw_buf.draw(50, rules, devices)
    edited = edited_rules(tmp_path, "Mn_a", 0.05)
    changed = csw_buf.draw(50, edited, devices)
    for net in SIGNALS:
        old, new = labelled_pin(canvas, rules, "Metal2", net), labelled_pin(changed, edited, "Metal2", net)
        growth = (new[2] - new[0]) - (old[2] - old[0])
        assert abs(growth - 0.05) < 0.001, f"{net} pin went from {old} to {new}"


# ROW TEMPLATE

@pytest.mark.parametrize("name", CELLS)
def test_cell_follows_row_template(name, rules, devices):
    assert template_faults(drawn(name, rules, devices), rules) == []


@pytest.mark.parametrize("name", LOGIC)
def test_pin_pairs_come_from_the_schematic_ports(name, rules, devices):
    nets = signal_nets(drawn(name, rules, devices), rules)
    assert nets == schematic_signals(name)
    assert signal_pairs(nets)


def add_pin(canvas, rules, x, width, length, bottom):
    number, datatype = rules.layer("Metal2", "pin")
    canvas.cell.add(gdstk.rectangle((x - width / 2, bottom), (x + width / 2, bottom + length), layer=number, datatype=datatype))


@pytest.mark.parametrize("shift, width, length, bottom", [
    (STEP, template.PIN_WIDTH, template.PIN_MIN_LENGTH, 2.0),
    (0, template.PIN_WIDTH - 2 * STEP, template.PIN_MIN_LENGTH, 2.0),
    (0, template.PIN_WIDTH + 2 * STEP, template.PIN_MIN_LENGTH, 2.0),
    (0, template.PIN_WIDTH, template.PIN_MIN_LENGTH - STEP, 2.0),
    (0, template.PIN_WIDTH, template.PIN_MIN_LENGTH, VBN_LOW - template.PIN_MIN_LENGTH + STEP),
    (0, template.PIN_WIDTH, template.PIN_MIN_LENGTH, VBN_HIGH - STEP),
], ids=["off track", "narrow", "wide", "short", "into VBN from below", "into VBN from above"])
def test_template_check_flags_a_pin_one_step_out(shift, width, length, bottom, rules, devices):
    canvas = csw_buf.draw(50, rules, devices)
    add_pin(canvas, rules, template.pin_track_x(4) + shift, width, length, bottom)
    faults = template_faults(canvas, rules)
    assert len(faults) == 1, faults


@pytest.mark.parametrize("bottom", [VBN_LOW - template.PIN_MIN_LENGTH, VBN_HIGH], ids=["below VBN", "above VBN"])
def test_template_check_accepts_a_pin_at_its_limits(bottom, rules, devices):
    canvas = csw_buf.draw(50, rules, devices)
    add_pin(canvas, rules, template.pin_track_x(4), template.PIN_WIDTH, template.PIN_MIN_LENGTH, bottom)
    assert template_faults(canvas, rules) == []


# CELL EDGES

@pytest.mark.parametrize("name", CELLS)
def test_metal_clear_of_side_edges(name, rules, devices):
    assert edge_intruders(drawn(name, rules, devices), rules) == []


@pytest.mark.parametrize("metal, rule", [("Metal1", "M1_b"), ("Metal2", "Mn_b")])
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("step, flagged", [(STEP, True), (0, False)])
def test_edge_check_at_half_spacing(metal, rule, side, step, flagged, rules, devices):
    canvas = csw_buf.draw(50, rules, devices)
    margin = rules.value(rule) / 2 - step
    left, right = (margin, margin + 1) if side == "left" else (canvas.width - margin - 1, canvas.width - margin)
    number, datatype = rules.layer(metal)
    canvas.cell.add(gdstk.rectangle((left, 5), (right, 6), layer=number, datatype=datatype))
    assert bool(edge_intruders(canvas, rules)) == flagged


# RAIL BANDS

@pytest.mark.parametrize("name", CELLS)
def test_metal_clear_of_rail_bands(name, rules, devices):
    assert band_intruders(drawn(name, rules, devices).cell, rules) == []


def test_rail_band_is_half_rail_and_wide_metal_space(rules):
    assert rules.rail_band() == pytest.approx(template.RAIL_WIDTH / 2 + rules.value("Mn_e"))
    assert rules.rail_band() == pytest.approx(1.24)


@pytest.mark.parametrize("metal", ["Metal2", "Metal3"])
@pytest.mark.parametrize("edge", ["VEE", "VCC"])
@pytest.mark.parametrize("step, flagged", [(STEP, True), (0, False)], ids=["just inside", "just outside"])
def test_band_check_at_the_band_edge(metal, edge, step, flagged, rules, devices):
    canvas = csw_buf.draw(50, rules, devices)
    band = rules.rail_band()
    bottom, top = (band - step, band - step + 1) if edge == "VEE" else (canvas.height - band + step - 1, canvas.height - band + step)
    number, datatype = rules.layer(metal)
    canvas.cell.add(gdstk.rectangle((5, bottom), (5.3, top), layer=number, datatype=datatype))
    assert bool(band_intruders(canvas.cell, rules)) == flagged


def test_generator_refuses_metal_in_a_band(rules, devices):
    canvas = csw_buf.draw(50, rules, devices)
    canvas.rect("Metal2", 5, canvas.height - rules.rail_band() + STEP - 1, 5.3, canvas.height - rules.rail_band() + STEP)
    with pytest.raises(LayoutError, match="inside a rail band"):
        canvas.boundary()


# PIN PADS

@pytest.mark.parametrize("name", CELLS)
def test_pins_cover_their_via_pads(name, rules, devices):
    assert uncovered_pads(drawn(name, rules, devices), rules) == []


def test_pad_check_flags_a_via_drawn_after_its_pin(rules, devices):
    canvas = csw_buf.draw(50, rules, devices)
    x = template.pin_track_x(4)
    canvas.pin("Metal2", "SPARE", x - template.PIN_WIDTH / 2, 3, x + template.PIN_WIDTH / 2, 3 + template.PIN_MIN_LENGTH)
    canvas.via("Via1", x, 3.5)
    assert len(uncovered_pads(canvas, rules)) == 1


# BAD DEVICE BODIES

@pytest.mark.parametrize("folder", ["absent", "empty"])
def test_missing_device_index(folder, tmp_path):
    path = tmp_path / folder
    if folder == "empty":
        path.mkdir()
    with pytest.raises(LayoutError, match="devices.json is missing") as error:
        Devices(path)
    assert str(path / "devices.json") in str(error.value)


def test_missing_device_body(tmp_path, rules):
    folder = copy_devices(tmp_path / "devices")
    (folder / "rppd_load_50.gds").unlink()
    with pytest.raises(LayoutError, match="rppd_load_50.gds is missing"):
        csw_buf.draw(50, rules, Devices(folder))


@pytest.mark.parametrize("damage", ["truncated", "binary"])
def test_garbled_device_index(damage, tmp_path):
    folder = copy_devices(tmp_path / "devices")
    index = folder / "devices.json"
    if damage == "truncated":
        index.write_text(index.read_text()[:200])
    else:
        index.write_bytes((folder / "ptap1.gds").read_bytes())
    with pytest.raises(LayoutError, match="devices.json"):
        Devices(folder)


@pytest.mark.parametrize("device", ["npn13G2_nx1", "ptap1", "rppd_load_50", "rppd_emitter_50"])
def test_device_missing_from_index(device, tmp_path, rules):
    folder = copy_devices(tmp_path / "devices")
    index = folder / "devices.json"
    entries = json.loads(index.read_text())
    del entries[device]
    index.write_text(json.dumps(entries))
    with pytest.raises(LayoutError, match=f"has no device {device}"):
        csw_buf.draw(50, rules, Devices(folder))


# SITE AGAINST THE METAL2 PITCH

def pitch_rules(tmp_path, pitch):
    path = copy_kit(tmp_path) / KIT / SOURCES["lef"]
    text = path.read_text()
    block = text.index("LAYER Metal2")
    start = text.index("PITCH", block)
    end = text.index(";", start)
    path.write_text(text[:start] + f"PITCH\t\t{pitch} " + text[end:])
    return load_rules(pdk_root=tmp_path)


def test_site_matches_metal2_pitch(tmp_path):
    check_site(pitch_rules(tmp_path, template.SITE_WIDTH))


def test_site_refuses_a_pitch_one_step_off(tmp_path):
    with pytest.raises(RuleError, match="Metal2 PITCH"):
        check_site(pitch_rules(tmp_path, round(template.SITE_WIDTH + STEP, 3)))

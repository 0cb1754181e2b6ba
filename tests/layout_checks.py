import json
from pathlib import Path

import gdstk
from kit_copy import KIT, copy_kit

from clearswing import cells, template
from clearswing.layout import CUTS
from clearswing.rules import SOURCES, load_rules

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "devices"
CELLS = sorted(cells.names())
LOGIC = sorted(cells.names(logic=True))
TOLERANCE = 0.0005
STEP = 0.005
VBN_LOW = template.VBN_Y - template.VBN_WIDTH / 2
VBN_HIGH = template.VBN_Y + template.VBN_WIDTH / 2


# CELLS AND RULES

def drawn(name, rules, devices):
    family, option = cells.family(name)
    return family.draw(option, rules, devices)


def edited_rules(tmp_path, rule, change):
    path = copy_kit(tmp_path) / KIT / SOURCES["drc"]
    data = json.loads(path.read_text())
    data["drc_rules"][rule] = round(data["drc_rules"][rule] + change, 4)
    path.write_text(json.dumps(data, indent=1))
    return load_rules(pdk_root=tmp_path)


# SHAPE LOOKUP

def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == tuple(layer):
            (left, bottom), (right, top) = polygon.bounding_box()
            found.append(tuple(round(value, 4) for value in (left, bottom, right, top)))
    return found


def inside(inner, outer):
    return all(outer[n] <= inner[n] + TOLERANCE for n in (0, 1)) and all(inner[n] <= outer[n] + TOLERANCE for n in (2, 3))


def overlapping(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def labelled_pin(canvas, rules, metal, net):
    label_layer = rules.layer(metal, "label")
    origins = [label.origin for label in canvas.cell.labels if label.text == net and (label.layer, label.texttype) == label_layer]
    assert len(origins) == 1, f"{canvas.name}: {len(origins)} labels {net} on {metal}"
    x, y = origins[0]
    hits = [box for box in boxes(canvas.cell, rules.layer(metal, "pin")) if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
    assert len(hits) == 1, f"{canvas.name}: {len(hits)} {metal} pin shapes under the label {net}"
    return hits[0]


def signal_nets(canvas, rules):
    label_layer = rules.layer("Metal2", "label")
    return sorted({label.text for label in canvas.cell.labels if (label.layer, label.texttype) == label_layer})


def signal_pairs(nets):
    return [(net, net + "_N") for net in sorted(nets) if net + "_N" in nets]


def track(x):
    return (x - template.PIN_TRACK_OFFSET) / template.PIN_TRACK_PITCH


# VBN TAP

def vbn_reaches(canvas, rules, base):
    """True where a Via2 on the VBN track, a Metal2 riser, a Via1 and a Metal1 strap lead to the base pin."""
    track = (0, VBN_LOW, canvas.width, VBN_HIGH)
    metal1, metal2 = boxes(canvas.cell, rules.layer("Metal1")), boxes(canvas.cell, rules.layer("Metal2"))
    for high in (cut for cut in boxes(canvas.cell, rules.layer("Via2")) if inside(cut, track)):
        for riser in (box for box in metal2 if inside(high, box)):
            for low in (cut for cut in boxes(canvas.cell, rules.layer("Via1")) if inside(cut, riser)):
                if any(inside(low, strap) and overlapping(strap, base) for strap in metal1):
                    return True
    return False


# ROW TEMPLATE

def template_faults(canvas, rules):
    faults = []
    width, height = canvas.width, template.SITE_HEIGHT
    sites = width / template.SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6:
        faults.append(f"width {width} is not a whole number of sites")
    outline = (0, 0, width, height)
    if boxes(canvas.cell, rules.layer("prBoundary")) != [outline]:
        faults.append(f"prBoundary {boxes(canvas.cell, rules.layer('prBoundary'))} is not {outline}")

    rail = template.RAIL_WIDTH / 2
    supplies = {("Metal1", "VEE"): (0, -rail, width, rail),
                ("Metal1", "VCC"): (0, height - rail, width, height + rail),
                ("Metal3", "VBN"): (0, VBN_LOW, width, VBN_HIGH)}
    for (metal, net), expected in supplies.items():
        expected = tuple(round(value, 4) for value in expected)
        if labelled_pin(canvas, rules, metal, net) != expected or expected not in boxes(canvas.cell, rules.layer(metal)):
            faults.append(f"{net} is not the {metal} track {expected}")

    nets = signal_nets(canvas, rules)
    strips = {net: labelled_pin(canvas, rules, "Metal2", net) for net in nets}
    pads = via_pads(canvas.cell, rules, "Via1")
    for box in boxes(canvas.cell, rules.layer("Metal2", "pin")):
        if box not in strips.values() and box in pads and any(overlapping(box, strip) for strip in strips.values()):
            continue
        left, bottom, right, top = box
        if abs(track((left + right) / 2) - round(track((left + right) / 2))) > 1e-6:
            faults.append(f"Metal2 pin {box} is off the pin tracks")
        if abs(right - left - template.PIN_WIDTH) > TOLERANCE:
            faults.append(f"Metal2 pin {box} is not {template.PIN_WIDTH} wide")
        if top - bottom < template.PIN_MIN_LENGTH - TOLERANCE:
            faults.append(f"Metal2 pin {box} is shorter than {template.PIN_MIN_LENGTH}")
        if bottom < VBN_HIGH - TOLERANCE and top > VBN_LOW + TOLERANCE:
            faults.append(f"Metal2 pin {box} reaches into the VBN track")

    tracks = {net: round(track(sum(strips[net][0::2]) / 2)) for net in nets}
    for true, complement in signal_pairs(nets):
        if tracks[complement] != tracks[true] + 1:
            faults.append(f"{complement} is on track {tracks[complement]}, not next to {true} on track {tracks[true]}")
    return faults


def via_pads(cell, rules, cut):
    """The upper metal pad of every cut on the cut layer, as Canvas.via draws it."""
    _, upper = CUTS[cut]
    side, cap = rules.cut(cut).enclosure_above
    found = []
    for left, bottom, right, top in boxes(cell.copy(cell.name + "_flat").flatten(), rules.layer(cut)):
        found.append(tuple(round(value, 4) for value in (left - cap, bottom - side, right + cap, top + side)))
    return found


def uncovered_pads(canvas, rules):
    """Pads of vias under a pin strip that the pin shapes of that metal do not cover whole."""
    flat = canvas.cell.copy(canvas.name + "_pads").flatten()
    found = []
    for cut, (_, metal) in CUTS.items():
        pins = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == rules.layer(metal, "pin")]
        for pad in via_pads(canvas.cell, rules, cut):
            if not any(overlapping(pad, pin.bounding_box()[0] + pin.bounding_box()[1]) for pin in pins):
                continue
            left = gdstk.boolean(gdstk.rectangle(pad[:2], pad[2:]), pins, "not", precision=1e-4)
            if sum(polygon.area() for polygon in left) > TOLERANCE ** 2:
                found.append((metal, pad))
    return found


def edge_intruders(canvas, rules):
    """Metal1 and Metal2 shapes nearer a side edge than half the kit's spacing, outside the rails."""
    flat = canvas.cell.copy(canvas.name + "_flat").flatten()
    rail = template.RAIL_WIDTH / 2
    intruders = []
    for metal, rule in (("Metal1", "M1_b"), ("Metal2", "Mn_b")):
        margin = rules.value(rule) / 2
        for box in boxes(flat, rules.layer(metal)):
            in_rail = any(box[1] >= edge - rail - TOLERANCE and box[3] <= edge + rail + TOLERANCE for edge in (0, canvas.height))
            if not in_rail and (box[0] < margin - TOLERANCE or box[2] > canvas.width - margin + TOLERANCE):
                intruders.append((metal, box))
    return intruders

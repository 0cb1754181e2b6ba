import itertools
import re
from collections import Counter
from dataclasses import replace

import gdstk
import pytest
from layout_checks import boxes, edited_rules, labelled_pin, overlapping, signal_nets, track, vbn_reaches

from clearswing import template
from clearswing.cells import csw_mux4
from clearswing.layout import LayoutError
from clearswing.schematic import instances

OPTIONS = sorted(template.OPTIONS)
SITES = 96
TRACKS = {"A0": 12, "A1": 35, "A2": 58, "A3": 82, "S1": 41, "S0": 47, "X": 47}  # the _N pin is one track to the right
SYMMETRY = 0.15  # largest share by which the wiring of one side of a pair may exceed the other's
# Pairs whose wiring the generator draws itself. The data pairs come from input_pair, whose complement drops
# below the true pin's via as in csw_buf.
DRAWN_PAIRS = (("S0", "S0_N"), ("S1", "S1_N"), ("X", "X_N"))


# BODIES

def placed_bodies(canvas):
    return Counter(reference.cell.name for reference in canvas.cell.references if reference.cell.name != "ptap1")


def expected_bodies(option):
    bodies = Counter({f"rppd_load_{option}": 2, f"rppd_emitter_{option}": 1})
    for instance in instances(f"csw_mux4_{option}"):
        if instance.model == "npn13G2":
            bodies[f"npn13G2_nx{instance.parameters['Nx']}"] += 1
    return bodies


@pytest.mark.parametrize("option", OPTIONS)
def test_schematic_bodies_are_placed(option, rules, devices):
    assert expected_bodies(option)[f"npn13G2_nx{template.OPTIONS[option].tail_nx}"] >= 1
    assert placed_bodies(csw_mux4.draw(option, rules, devices)) == expected_bodies(option)


def planned_sites(option, devices):
    """(body, x, y) of every npn13G2 that the tier plan places, from the nx1 body's box."""
    box = devices.entry("npn13G2_nx1")["box"]
    sizes = {item.name: item.parameters["Nx"] for item in instances(f"csw_mux4_{option}") if item.model == "npn13G2"}
    sites = []
    for level, tier in enumerate(template.TIERS):
        for column, device in csw_mux4.TIER_PLAN[tier].items():
            x, y = -box[0] + template.NPN_PITCH * column, -box[1] + template.TIER_PITCH * level
            sites.append((f"npn13G2_nx{sizes[device]}", round(x, 4), round(y, 4)))
    return sorted(sites)


@pytest.mark.parametrize("option", OPTIONS)
def test_switches_stand_in_their_tiers(option, rules, devices):
    canvas = csw_mux4.draw(option, rules, devices)
    npns = [reference for reference in canvas.cell.references if reference.cell.name.startswith("npn13G2")]
    assert all(reference.rotation == 0 for reference in npns)
    drawn = sorted((reference.cell.name, round(reference.origin[0], 4), round(reference.origin[1], 4)) for reference in npns)
    assert drawn == planned_sites(option, devices)


def test_tier_plan_is_the_cell_note_plan():
    assert csw_mux4.TIER_PLAN == {
        "level3": {0: "XQA0", 1: "XQA0N", 2: "XQA1", 3: "XQA1N", 4: "XQA2", 5: "XQA2N", 6: "XQA3", 7: "XQA3N"},
        "level2": {2: "XQS0LN", 3: "XQS0L", 4: "XQS0HN", 5: "XQS0H"},
        "level1": {2: "XQS1N", 4: "XQS1"},
        "tail": {3: "XQT"},
    }


# CELL WIDTH

@pytest.mark.parametrize("option", OPTIONS)
def test_cell_is_the_fewest_sites_that_fit(option, rules, devices):
    canvas = csw_mux4.draw(option, rules, devices)
    assert canvas.width == pytest.approx(SITES * template.SITE_WIDTH)
    right = max(reference.bounding_box()[1][0] for reference in canvas.cell.references if reference.cell.name != "ptap1")
    assert 0 <= canvas.width - right < template.SITE_WIDTH


# PINS

@pytest.mark.parametrize("option", OPTIONS)
def test_pins_on_their_tracks(option, rules, devices):
    canvas = csw_mux4.draw(option, rules, devices)
    nets = signal_nets(canvas, rules)
    assert nets == sorted([*TRACKS, *(net + "_N" for net in TRACKS)])
    found = {net: round(track(sum(labelled_pin(canvas, rules, "Metal2", net)[0::2]) / 2)) for net in nets}
    assert found == {**TRACKS, **{net + "_N": k + 1 for net, k in TRACKS.items()}}


@pytest.mark.parametrize("option", OPTIONS)
def test_data_pins_between_their_pair_bases(option, rules, devices):
    canvas = csw_mux4.draw(option, rules, devices)
    pitch, left_edge = template.NPN_PITCH, -devices.entry("npn13G2_nx1")["box"][0]
    for k in range(4):
        true, complement = (labelled_pin(canvas, rules, "Metal2", f"A{k}{side}") for side in ("", "_N"))
        assert left_edge + pitch * 2 * k < true[0] < complement[0] < left_edge + pitch * (2 * k + 1)


def strips(devices, rules, body):
    """The base and collector strips of an npn13G2 body, bottom first."""
    return sorted((pin["box"] for pin in devices.entry(body)["pins"] if tuple(pin["layer"]) == rules.layer("Metal1", "pin")),
                  key=lambda box: box[1])


def tier_band(devices, rules, tier):
    """From the top of the collectors of the tier below, the largest tail's included, to the top of this tier's bases."""
    level = template.tier_index(tier)
    origin = -devices.entry("npn13G2_nx1")["box"][1]
    below = ["npn13G2_nx1"] + ([f"npn13G2_nx{option.tail_nx}" for option in template.OPTIONS.values()] if level == 1 else [])
    floor = origin + template.TIER_PITCH * (level - 1) + max(strips(devices, rules, body)[1][3] for body in below)
    ceiling = origin + template.TIER_PITCH * level + strips(devices, rules, "npn13G2_nx1")[0][3]
    return floor, ceiling


@pytest.mark.parametrize("option", OPTIONS)
@pytest.mark.parametrize("tier, nets", [("level1", ("S1", "S1_N")), ("level2", ("S0", "S0_N")),
                                        ("level3", ("A0", "A0_N", "A1", "A1_N", "A2", "A2_N", "A3", "A3_N"))])
def test_input_pins_under_the_bases_they_drive(option, tier, nets, rules, devices):
    canvas = csw_mux4.draw(option, rules, devices)
    floor, ceiling = tier_band(devices, rules, tier)
    for net in nets:
        _, bottom, _, top = labelled_pin(canvas, rules, "Metal2", net)
        assert floor < bottom and top <= ceiling + 0.001, f"{net} from {bottom} to {top} is not in {floor} to {ceiling}"


@pytest.mark.parametrize("option", OPTIONS)
def test_outputs_leave_the_buses_apart(option, rules, devices):
    canvas = csw_mux4.draw(option, rules, devices)
    x, x_n = labelled_pin(canvas, rules, "Metal2", "X"), labelled_pin(canvas, rules, "Metal2", "X_N")
    assert x_n[3] + csw_mux4.BUS_PITCH - template.PIN_WIDTH == pytest.approx(x[1])
    loads = [reference.bounding_box() for reference in canvas.cell.references if reference.cell.name.startswith("rppd_load")]
    assert x[3] < min(box[0][1] for box in loads)


# VBN TAP

@pytest.mark.parametrize("option", OPTIONS)
def tail_strip(canvas, rules, devices, option, which):
    """The base (0) or collector (1) strip of the placed tail."""
    body = f"npn13G2_nx{template.OPTIONS[option].tail_nx}"
    tail = min((reference for reference in canvas.cell.references if reference.cell.name == body), key=lambda ref: ref.origin[1])
    strip = strips(devices, rules, body)[which]
    x, y = tail.origin
    return (strip[0] + x, strip[1] + y, strip[2] + x, strip[3] + y)


@pytest.mark.parametrize("option", OPTIONS)
def test_vbn_track_reaches_the_tail_base(option, rules, devices):
    canvas = csw_mux4.draw(option, rules, devices)
    assert vbn_reaches(canvas, rules, tail_strip(canvas, rules, devices, option, 0))


# SYMMETRY

def net_wiring(canvas, rules):
    """Metal1 and Metal2 area in um2 of the net under each labelled Metal2 pin, joined through Via1 over the
    flattened cell, device strips included."""
    flat = canvas.cell.copy(canvas.name + "_nets").flatten()
    shapes = [(metal, box) for metal in ("Metal1", "Metal2") for box in boxes(flat, rules.layer(metal))]
    cuts = boxes(flat, rules.layer("Via1"))
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def touching(first, second):
        return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]

    for (a, (metal_a, box_a)), (b, (metal_b, box_b)) in itertools.combinations(enumerate(shapes), 2):
        if metal_a == metal_b and touching(box_a, box_b):
            parent[root(a)] = root(b)
    for cut in cuts:
        joined = [index for index, (_, box) in enumerate(shapes) if overlapping(cut, box)]
        for index in joined[1:]:
            parent[root(index)] = root(joined[0])

    areas = {}
    for net in signal_nets(canvas, rules):
        pin = labelled_pin(canvas, rules, "Metal2", net)
        group = root(next(index for index, (metal, box) in enumerate(shapes) if metal == "Metal2" and overlapping(box, pin)))
        members = [(metal, box) for index, (metal, box) in enumerate(shapes) if root(index) == group]
        total = 0.0
        for metal in ("Metal1", "Metal2"):
            rectangles = [gdstk.rectangle(box[:2], box[2:]) for layer, box in members if layer == metal]
            total += sum(polygon.area() for polygon in gdstk.boolean(rectangles, [], "or", precision=1e-4))
        areas[net] = total
    return areas


def lopsided(areas):
    return [(true, complement) for true, complement in DRAWN_PAIRS
            if abs(areas[true] - areas[complement]) > SYMMETRY * max(areas[true], areas[complement])]


@pytest.mark.parametrize("option", OPTIONS)
def test_pair_sides_see_the_same_wiring(option, rules, devices):
    canvas = csw_mux4.draw(option, rules, devices)
    areas = net_wiring(canvas, rules)
    assert len(areas) == 14
    assert lopsided(areas) == []


def test_symmetry_check_flags_a_stretched_select_line(rules, devices):
    canvas = csw_mux4.draw(50, rules, devices)
    left, bottom, right, top = labelled_pin(canvas, rules, "Metal2", "S0_N")
    lines = [box for box in boxes(canvas.cell, rules.layer("Metal1")) if box[0] < left and right < box[2] and box[1] < top < box[3]]
    line = max(lines, key=lambda box: box[2] - box[0])
    canvas.rect("Metal1", line[0] - 6.0, line[1], line[0], line[3])
    assert lopsided(net_wiring(canvas, rules)) == [("S0", "S0_N")]


# FUNCTION

def truth(expression, values):
    python = re.sub(r"!", " not ", expression.replace("&", " and ").replace("|", " or "))
    return bool(eval(python, {}, dict(values)))


def test_functions_select_by_s1_s0():
    for bits in itertools.product((0, 1), repeat=6):
        data, s0, s1 = bits[:4], bits[4], bits[5]
        values = {f"A{k}": data[k] for k in range(4)} | {f"A{k}_N": 1 - data[k] for k in range(4)}
        values |= {"S0": s0, "S0_N": 1 - s0, "S1": s1, "S1_N": 1 - s1}
        assert truth(csw_mux4.FUNCTIONS["X"], values) == bool(data[2 * s1 + s0])
        assert truth(csw_mux4.FUNCTIONS["X_N"], values) == (not data[2 * s1 + s0])


# RULE EDITS MOVE THE SHAPES

def tail_riser_x(canvas, rules, devices):
    """The x of the Via1 on the tail collector."""
    collector = tail_strip(canvas, rules, devices, 50, 1)
    cuts = [cut for cut in boxes(canvas.cell, rules.layer("Via1")) if overlapping(cut, collector)]
    assert len(cuts) == 1
    return (cuts[0][0] + cuts[0][2]) / 2


def test_tail_riser_follows_metal2_wide_space(tmp_path, rules, devices):
    before = tail_riser_x(csw_mux4.draw(50, rules, devices), rules, devices)
    edited = edited_rules(tmp_path, "Mn_e", 0.03)
    after = tail_riser_x(csw_mux4.draw(50, edited, devices), edited, devices)
    assert after - before == pytest.approx(0.03, abs=0.001)


def test_tail_riser_refused_off_the_collector(tmp_path, devices):
    edited = edited_rules(tmp_path, "Mn_e", 0.2)
    with pytest.raises(LayoutError, match="misses the tail collector"):
        csw_mux4.draw(50, edited, devices)


def test_select_pins_follow_metal1_spacing(tmp_path, rules, devices):
    canvas = csw_mux4.draw(50, rules, devices)
    edited = edited_rules(tmp_path, "M1_e", 0.05)
    changed = csw_mux4.draw(50, edited, devices)
    for net in ("S0", "S0_N", "S1", "S1_N", "A0", "A0_N"):
        old, new = labelled_pin(canvas, rules, "Metal2", net), labelled_pin(changed, edited, "Metal2", net)
        drop = 0.05 if net.startswith("S") else 0.0
        assert old[1] - new[1] == pytest.approx(drop, abs=0.001), f"{net} pin went from {old} to {new}"


# SCHEMATIC AGAINST THE PLAN

def test_generator_refuses_a_switch_off_the_plan(monkeypatch, rules, devices):
    renamed = [replace(item, name="XQS1P") if item.name == "XQS1" else item for item in instances("csw_mux4_50")]
    monkeypatch.setattr(csw_mux4, "instances", lambda name: renamed)
    with pytest.raises(LayoutError, match="differently from the schematic"):
        csw_mux4.draw(50, rules, devices)


def test_generator_refuses_a_tail_of_another_option(monkeypatch, rules, devices):
    doubled = [replace(item, parameters={"Nx": "2"}) if item.name == "XQT" else item for item in instances("csw_mux4_50")]
    monkeypatch.setattr(csw_mux4, "instances", lambda name: doubled)
    with pytest.raises(LayoutError, match="tail has Nx=2"):
        csw_mux4.draw(50, rules, devices)


def test_generator_refuses_a_collector_with_no_emitter_above(monkeypatch, rules, devices):
    moved = [replace(item, nets=("E9", *item.nets[1:])) if item.name == "XQS0L" else item for item in instances("csw_mux4_50")]
    monkeypatch.setattr(csw_mux4, "instances", lambda name: moved)
    with pytest.raises(LayoutError, match="no level3 emitter on E9, the collector of XQS0L"):
        csw_mux4.draw(50, rules, devices)

import math

from clearswing import template
from clearswing.layout import (Canvas, LayoutError, check_site, diode_bar, emitter_link, input_pair, npn_terminals,
                               resistor_heads, substrate_ties, supplies, wiring)

FUNCTIONS = {"X": "A", "X_N": "A_N"}


def draw(option_ua, rules, devices):
    option = template.OPTIONS[option_ua]
    check_site(rules)
    name = f"csw_buf_{option_ua}"

    # RULES
    wires = wiring(rules)
    cut, pad, side = wires.cut, wires.pad, wires.side
    space1, space2, width2, extension_space = wires.space1, wires.space2, wires.width2, wires.extension_space
    overlap = template.OVERLAP

    # FLOORPLAN
    switch, tail_body = "npn13G2_nx1", f"npn13G2_nx{option.tail_nx}"
    load, emitter_resistor = f"rppd_load_{option_ua}", f"rppd_emitter_{option_ua}"
    body = devices.entry(switch)["box"]
    column0 = -body[0]
    column1 = column0 + template.NPN_PITCH
    tiers = [-body[1] + template.TIER_PITCH * level for level in range(len(template.TIERS))]
    needed = max(column1 + body[2], column0 + devices.entry(tail_body)["box"][2])
    sites = math.ceil(round(needed / template.SITE_WIDTH, 6))
    width = round(sites * template.SITE_WIDTH, 4)
    canvas = Canvas(name, width, rules, devices)
    height = canvas.height

    # RAILS AND VBN TRACK
    rail = supplies(canvas)

    # DEVICES
    pair_a = canvas.place(switch, column0, tiers[3])
    pair_an = canvas.place(switch, column1, tiers[3])
    fill2 = canvas.place(switch, column0, tiers[2])
    fill1 = canvas.place(switch, column0, tiers[1])
    tail = canvas.place(tail_body, column0, tiers[0])
    a_base, a_collector, _ = npn_terminals(pair_a, rules)
    an_base, an_collector, _ = npn_terminals(pair_an, rules)
    tail_base, tail_collector, _ = npn_terminals(tail, rules)

    # Drawn emitter Metal2 is wider than its pin shape, and spacing is measured to the drawn edge.
    emitter = devices.drawn(switch, rules.layer("Metal2"))[0]
    emitter_reach, emitter_low, emitter_high = emitter.right, emitter.bottom, emitter.top

    # LEVEL-FILL DIODES
    for diode in (fill2, fill1):
        diode_bar(canvas, rules, wires, diode)

    # EMITTER NODES
    canvas.rect("Metal2", pair_a.x + emitter_reach - overlap, tiers[3] + emitter_low, pair_an.x - emitter_reach + overlap, tiers[3] + emitter_high)
    for upper, lower in ((pair_a, fill2), (fill2, fill1), (fill1, tail)):
        emitter_link(canvas, rules, lower, upper)

    # VBN TAP
    vbn_x = template.pin_track_x(3)
    canvas.rect("Metal1", vbn_x - pad / 2, tail_base.bottom, tail_base.left + overlap, tail_base.top)
    low = canvas.via("Via1", vbn_x, tail_base.y)
    high = canvas.via("Via2", vbn_x, template.VBN_Y)
    canvas.rect("Metal2", low["Metal2"].left, low["Metal2"].bottom, low["Metal2"].right, high["Metal2"].top)

    # EMITTER RESISTOR
    resistor_body = devices.entry(emitter_resistor)["box"]
    resistor_x = column0 + body[2] + extension_space - resistor_body[0] + template.CLEARANCE
    resistor_y = tiers[0] + devices.entry(tail_body)["box"][3] + extension_space - resistor_body[1]
    emitter_r = canvas.place(emitter_resistor, resistor_x, resistor_y)
    to_emitter, to_rail = sorted(resistor_heads(emitter_r, rules), key=lambda box: box.y)
    pads = canvas.via("Via1", to_emitter.x, to_emitter.y)
    tail_emitter_right = tail.x + max(box.right for box in devices.drawn(tail_body, rules.layer("Metal2")))
    if tail_emitter_right < to_emitter.x + pad / 2:
        canvas.rect("Metal2", tail.x, tail.y + emitter_low, to_emitter.x + pad / 2, tail.y + emitter_high)
    canvas.rect("Metal2", to_emitter.x - pad / 2, tail.y, to_emitter.x + pad / 2, pads["Metal2"].top)
    tail_metal_right = max(tail_base.right, tail_collector.right)
    drop_x = max(tail_metal_right + space1 + pad / 2, to_rail.right + space1 + pad / 2)
    canvas.wire("Metal1", [(to_rail.x, to_rail.y), (drop_x, to_rail.y), (drop_x, 0)], pad)

    # INPUTS
    input_pair(canvas, rules, wires, a_base, an_base)

    # LOAD RESISTORS
    load_length = devices.length(load)
    head = -min((pin["box"][1] + pin["box"][3]) / 2 for pin in devices.entry(load)["pins"])
    pair_top = tiers[3] + body[3]
    across = devices.entry(load)["box"][2] - devices.entry(load)["box"][0]
    x_load_head = max(an_collector.right, column1 + body[2] - template.RESISTOR_INSET) - head
    lower_y = pair_top + extension_space + devices.entry(load)["box"][2]
    upper_y = lower_y + across + extension_space + template.CLEARANCE
    out_x, out_n_x = template.pin_track_x(0), template.pin_track_x(1)
    lower = canvas.place(load, x_load_head - head - load_length, lower_y, rotation=270)
    upper = canvas.place(load, out_n_x + head, upper_y, rotation=270)
    lower_vcc, lower_x = resistor_heads(lower, rules)
    upper_xn, upper_vcc = resistor_heads(upper, rules)
    if lower_vcc.left - space1 < out_n_x + pad / 2:
        raise LayoutError(f"{name}: the load resistor does not fit beside the X_N riser")

    # OUTPUTS
    canvas.rect("Metal1", out_n_x - pad / 2, a_collector.bottom, a_collector.left + overlap, a_collector.top)
    canvas.rect("Metal1", out_n_x - pad / 2, a_collector.bottom, out_n_x + pad / 2, upper_xn.top)
    canvas.rect("Metal1", an_collector.right - overlap, an_collector.bottom, lower_x.x + pad / 2, an_collector.top)
    canvas.rect("Metal1", lower_x.x - pad / 2, an_collector.bottom, lower_x.x + pad / 2, lower_x.top)
    x_line = a_collector.top + template.OUTPUT_RISE
    canvas.via("Via1", lower_x.x, x_line)
    canvas.rect("Metal2", out_x - width2 / 2, x_line - width2 / 2, lower_x.x, x_line + width2 / 2)
    canvas.pin("Metal2", "X", out_x - width2 / 2, x_line + width2 / 2 - template.PIN_MIN_LENGTH, out_x + width2 / 2, x_line + width2 / 2)
    n_top = x_line + width2 / 2 + space2 + template.PIN_MIN_LENGTH
    n_pads = canvas.via("Via1", out_n_x, n_top - cut / 2 - side)
    canvas.pin("Metal2", "X_N", out_n_x - width2 / 2, n_top - template.PIN_MIN_LENGTH, out_n_x + width2 / 2, n_pads["Metal2"].top)

    # SUPPLY TIES OF THE LOADS
    canvas.rect("Metal1", upper_vcc.left, upper_vcc.bottom, upper_vcc.right, height - rail + overlap)
    # The jumper comes back down to Metal1 at the edge of the rail band, which keeps its Metal2 out from under a strap's via pad.
    jumper_low = canvas.via("Via1", lower_vcc.x, lower_vcc.y)
    jumper_high = canvas.via("Via1", lower_vcc.x, height - rules.rail_band() - cut / 2 - side)
    canvas.rect("Metal2", jumper_low["Metal2"].left, jumper_low["Metal2"].bottom, jumper_low["Metal2"].right, jumper_high["Metal2"].top)
    canvas.rect("Metal1", jumper_high["Metal1"].left, jumper_high["Metal1"].bottom, jumper_high["Metal1"].right, height - rail + overlap)

    # SUBSTRATE TIES
    substrate_ties(canvas, rules, sites)

    # PSD TO THE CELL EDGE
    for body_box in (pair_an.box, tail.box):
        if 0 < width - body_box.right < rules.value("pSD_b"):
            canvas.rect("pSD", body_box.right - rules.grid, body_box.bottom, width, body_box.top)

    canvas.boundary()
    return canvas

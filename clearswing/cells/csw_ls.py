import math

from clearswing import template
from clearswing.layout import (Canvas, check_site, diode_bar, emitter_link, input_pair, npn_terminals, resistor_heads,
                               substrate_ties, supplies, wiring)

FUNCTIONS = {"X2": "A", "X2_N": "A_N", "X1": "A", "X1_N": "A_N"}

# Level 2 and level 1 outputs move with Vbe, so their windows are derived for each option
WINDOWED = ("X2", "X2_N", "X1", "X1_N")

# Resistor columns of the strip right of the devices, left to right
STRIP = ("sink_emitter", "head", "sink_emitter_n", "head_n")
STRIP_PITCH = 1.50
RESISTOR_FLOOR = 1.70
X1_LINE = 12.00
X1_N_LINE = 13.30
X2_LINE = 17.40


def draw(option_ua, rules, devices):
    option = template.OPTIONS[option_ua]
    check_site(rules)
    name = f"csw_ls_{option_ua}"

    # RULES
    wires = wiring(rules)
    pad, width2 = wires.pad, wires.width2
    overlap = template.OVERLAP

    # FLOORPLAN
    follower, sink_body = "npn13G2_nx1", f"npn13G2_nx{option.tail_nx}"
    head, sink_emitter = f"rppd_head_{option_ua}", f"rppd_emitter_{option_ua}"
    body = devices.entry(follower)["box"]
    column0 = -body[0]
    column1 = column0 + template.NPN_PITCH
    tiers = [-body[1] + template.TIER_PITCH * level for level in range(len(template.TIERS))]
    devices_right = max(column1 + body[2], column0 + devices.entry(sink_body)["box"][2])
    resistor_box = devices.entry(head)["box"]
    strip_left = devices_right + wires.extension_space - resistor_box[0] + template.CLEARANCE
    strip = {role: strip_left + STRIP_PITCH * index for index, role in enumerate(STRIP)}
    needed = strip[STRIP[-1]] + resistor_box[2] + wires.extension_space / 2
    sites = math.ceil(round(needed / template.SITE_WIDTH, 6))
    width = round(sites * template.SITE_WIDTH, 4)
    canvas = Canvas(name, width, rules, devices)
    height = canvas.height

    # RAILS AND VBN TRACK
    rail = supplies(canvas)

    # DEVICES
    follower_a = canvas.place(follower, column0, tiers[3])
    follower_an = canvas.place(follower, column1, tiers[3])
    diode_a = canvas.place(follower, column0, tiers[2])
    diode_an = canvas.place(follower, column1, tiers[2])
    sink_an = canvas.place(sink_body, column0, tiers[1])
    sink_a = canvas.place(sink_body, column0, tiers[0])
    a_base, a_collector, _ = npn_terminals(follower_a, rules)
    an_base, an_collector, _ = npn_terminals(follower_an, rules)

    emitter_low = devices.drawn(follower, rules.layer("Metal2"))[0].bottom

    # FOLLOWER COLLECTORS TO VCC
    for collector in (a_collector, an_collector):
        canvas.rect("Metal1", collector.left, collector.bottom, collector.right, height - rail + overlap)

    # FOLLOWER DIODES
    for diode, upper in ((diode_a, follower_a), (diode_an, follower_an)):
        diode_bar(canvas, rules, wires, diode)
        emitter_link(canvas, rules, diode, upper)

    # VBN TAP
    vbn_x = template.pin_track_x(3)
    taps = []
    for sink in (sink_a, sink_an):
        base, _, _ = npn_terminals(sink, rules)
        canvas.rect("Metal1", vbn_x - pad / 2, base.bottom, base.left + overlap, base.top)
        taps.append(canvas.via("Via1", vbn_x, base.y))
    high = canvas.via("Via2", vbn_x, template.VBN_Y)
    canvas.rect("Metal2", vbn_x - pad / 2, min(tap["Metal2"].bottom for tap in taps), vbn_x + pad / 2, high["Metal2"].top)

    # INPUTS
    track = input_pair(canvas, rules, wires, a_base, an_base)
    a_x, an_x = template.pin_track_x(track), template.pin_track_x(track + 1)

    def pin_up(net, x, y):
        canvas.pin("Metal2", net, x - width2 / 2, y - width2 / 2, x + width2 / 2, y - width2 / 2 + template.PIN_MIN_LENGTH)

    # LEVEL 2 OUTPUTS
    canvas.wire("Metal2", [(diode_a.x, X2_LINE), (a_x, X2_LINE)], width2)
    pin_up("X2", a_x, X2_LINE)
    canvas.wire("Metal2", [(diode_an.x, X2_LINE), (an_x, X2_LINE)], width2)
    pin_up("X2_N", an_x, X2_LINE)

    # RESISTOR STRIP
    top_head = max((pin["box"][1] + pin["box"][3]) / 2 for pin in devices.entry(head)["pins"])
    floors = {"head": max(RESISTOR_FLOOR, X1_LINE - top_head),
              "head_n": max(RESISTOR_FLOOR, X1_N_LINE - top_head),
              "sink_emitter": RESISTOR_FLOOR, "sink_emitter_n": RESISTOR_FLOOR}
    placed = {role: canvas.place(head if role.startswith("head") else sink_emitter, strip[role], floors[role]) for role in STRIP}
    heads = {role: resistor_heads(resistor, rules) for role, resistor in placed.items()}

    # SINK EMITTER RESISTORS
    for role, sink in (("sink_emitter", sink_a), ("sink_emitter_n", sink_an)):
        bottom, top = heads[role]
        canvas.rect("Metal1", bottom.left, rail - overlap, bottom.right, bottom.top)
        canvas.via("Via1", top.x, top.y)
        canvas.rect("Metal2", sink.x, sink.y - pad / 2, top.x + pad / 2, sink.y + pad / 2)
        canvas.rect("Metal2", top.x - pad / 2, min(top.y, sink.y) - pad / 2, top.x + pad / 2, max(top.y, sink.y) + pad / 2)

    # SINK COLLECTORS TO THE HEAD RESISTORS
    for role, sink in (("head", sink_a), ("head_n", sink_an)):
        bottom, _ = heads[role]
        _, collector, _ = npn_terminals(sink, rules)
        canvas.rect("Metal1", collector.right - overlap, collector.y - pad / 2, bottom.x + pad / 2, collector.y + pad / 2)
        canvas.rect("Metal1", bottom.left, min(bottom.bottom, collector.y - pad / 2), bottom.right, max(bottom.top, collector.y + pad / 2))

    # LEVEL 1 OUTPUTS
    _, top_a = heads["head"]
    canvas.rect("Metal2", diode_a.x - pad / 2, X1_LINE - width2 / 2, diode_a.x + pad / 2, diode_a.y + emitter_low + overlap)
    canvas.wire("Metal2", [(diode_a.x, X1_LINE), (top_a.x, X1_LINE)], width2)
    canvas.via("Via1", top_a.x, top_a.y)
    canvas.rect("Metal2", top_a.x - pad / 2, min(top_a.y, X1_LINE) - pad / 2, top_a.x + pad / 2, max(top_a.y, X1_LINE) + pad / 2)
    pin_up("X1", a_x, X1_LINE)

    _, top_an = heads["head_n"]
    canvas.rect("Metal2", diode_an.x - pad / 2, X1_N_LINE - width2 / 2, diode_an.x + pad / 2, diode_an.y + emitter_low + overlap)
    canvas.wire("Metal2", [(an_x, X1_N_LINE), (diode_an.x, X1_N_LINE)], width2)
    pin_up("X1_N", an_x, X1_N_LINE)
    canvas.via("Via1", diode_an.x, X1_N_LINE)
    canvas.rect("Metal1", diode_an.x - pad / 2, X1_N_LINE - pad / 2, top_an.x + pad / 2, X1_N_LINE + pad / 2)
    canvas.via("Via1", top_an.x, X1_N_LINE)
    if abs(top_an.y - X1_N_LINE) > rules.grid / 2:
        canvas.via("Via1", top_an.x, top_an.y)
    # The head can sit on the X1_N line, so the jumper is stretched to the Metal2 minimum area.
    reach = max(abs(top_an.y - X1_N_LINE) + pad, rules.value("Mn_d") / pad)
    middle_y = (top_an.y + X1_N_LINE) / 2
    canvas.rect("Metal2", top_an.x - pad / 2, middle_y - reach / 2, top_an.x + pad / 2, middle_y + reach / 2)

    # SUBSTRATE TIES
    substrate_ties(canvas, rules, sites)

    canvas.boundary()
    return canvas

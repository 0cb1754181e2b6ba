import math

from clearswing import template
from clearswing.layout import (Canvas, LayoutError, check_site, emitter_link, input_pair, npn_terminals, resistor_heads,
                               substrate_ties, supplies, wiring)
from clearswing.schematic import instances

FUNCTIONS = {
    "X": "(A0 & !S1 & !S0) | (A1 & !S1 & S0) | (A2 & S1 & !S0) | (A3 & S1 & S0)",
    "X_N": "(A0_N & S1_N & S0_N) | (A1_N & S1_N & !S0_N) | (A2_N & !S1_N & S0_N) | (A3_N & !S1_N & !S0_N)",
}

# npn13G2 bodies by tier and column, at the npn pitch from the left edge. The S0 switches alternate S0_N and S0
# under the middle pairs, so both S0 lines have the same shape, and the S1 pair stands either side of the tail.
TIER_PLAN = {
    "level3": {0: "XQA0", 1: "XQA0N", 2: "XQA1", 3: "XQA1N", 4: "XQA2", 5: "XQA2N", 6: "XQA3", 7: "XQA3N"},
    "level2": {2: "XQS0LN", 3: "XQS0L", 4: "XQS0HN", 5: "XQS0H"},
    "level1": {2: "XQS1N", 4: "XQS1"},
    "tail": {3: "XQT"},
}
# Each output carries four data collectors, so the characteriser's settling window counts more of the cell's
# own capacitance than csw_buf's. A select edge also charges the emitter node of the data pair it turns on first,
# which leaves a slower tail after S0 and slower still after S1.
SELF_LOAD = 30e-15
SETTLE_SCALE = {"S0": 1.25, "S1": 1.5}
COLUMNS = 8
DATA = ("A0", "A1", "A2", "A3")
SELECTS = {"level2": "S0", "level1": "S1"}
JOG_RISE = 0.50  # a collector riser's rise before it turns to a pair in the next column
# The output buses run 1 um apart. At the Metal2 spacing their coupling was 5.8 fF, which the differential output
# sees twice over, and at 1 um it is about a third of that.
BUS_PITCH = 1.00


def draw(option_ua, rules, devices):
    option = template.OPTIONS[option_ua]
    check_site(rules)
    name = f"csw_mux4_{option_ua}"

    # RULES
    wires = wiring(rules)
    pad, width2, space2 = wires.pad, wires.width2, wires.space2
    extension_space = wires.extension_space
    overlap = template.OVERLAP

    # SCHEMATIC
    schematic = {instance.name: instance for instance in instances(name)}
    npns = {key: item for key, item in schematic.items() if item.model == "npn13G2"}
    planned = [device for row in TIER_PLAN.values() for device in row.values()]
    if sorted(planned) != sorted(npns):
        raise LayoutError(f"{name}: the tier plan places {sorted(set(planned) ^ set(npns))} differently from the schematic")
    if npns["XQT"].parameters.get("Nx") != str(option.tail_nx):
        raise LayoutError(f"{name}: the schematic's tail has Nx={npns['XQT'].parameters.get('Nx')}, not {option.tail_nx}")
    collector_net, base_net, emitter_net = ({device: item.nets[k] for device, item in npns.items()} for k in range(3))

    # FLOORPLAN
    body = devices.entry("npn13G2_nx1")["box"]
    columns = [-body[0] + template.NPN_PITCH * k for k in range(COLUMNS)]
    tiers = {tier: -body[1] + template.TIER_PITCH * level for level, tier in enumerate(template.TIERS)}
    sites_at = {}
    for tier, row in TIER_PLAN.items():
        for column, device in row.items():
            sites_at[device] = (f"npn13G2_nx{npns[device].parameters.get('Nx', '1')}", columns[column], tiers[tier])
    load, emitter_resistor = f"rppd_load_{option_ua}", f"rppd_emitter_{option_ua}"

    # The emitter resistor lies across the tail tier, right of the tail, with its near head level with the tail emitter.
    tail_body, tail_x, tail_y = sites_at["XQT"]
    resistor_box = turned(devices.entry(emitter_resistor)["box"])
    metal1_pin = rules.layer("Metal1", "pin")
    near_head = min((turned(pin["box"]) for pin in devices.entry(emitter_resistor)["pins"] if tuple(pin["layer"]) == metal1_pin),
                    key=lambda box: box[0])
    resistor_x = tail_x + devices.entry(tail_body)["box"][2] + extension_space + template.CLEARANCE - resistor_box[0]
    resistor_y = tail_y - (near_head[1] + near_head[3]) / 2

    needed = max([x + devices.entry(body_name)["box"][2] for body_name, x, _ in sites_at.values()]
                 + [resistor_x + resistor_box[2] + extension_space / 2])
    sites = math.ceil(round(needed / template.SITE_WIDTH, 6))
    width = round(sites * template.SITE_WIDTH, 4)
    canvas = Canvas(name, width, rules, devices)
    height = canvas.height
    centre = width / 2

    # RAILS AND VBN TRACK
    rail = supplies(canvas)

    # DEVICES
    placed = {device: canvas.place(body_name, x, y) for device, (body_name, x, y) in sites_at.items()}
    terminals = {device: npn_terminals(item, rules) for device, item in placed.items()}
    emitter_shape = devices.drawn("npn13G2_nx1", rules.layer("Metal2"))[0]
    emitter_low, emitter_high = emitter_shape.bottom, emitter_shape.top

    # EMITTER NODES
    for tier, row in TIER_PLAN.items():
        order = [row[column] for column in sorted(row)]
        for left, right in zip(order, order[1:]):
            if emitter_net[left] == emitter_net[right]:
                reach = devices.drawn(sites_at[left][0], rules.layer("Metal2"))[0].right
                start = devices.drawn(sites_at[right][0], rules.layer("Metal2"))[0].left
                canvas.rect("Metal2", placed[left].x + reach - overlap, tiers[tier] + emitter_low,
                            placed[right].x + start + overlap, tiers[tier] + emitter_high)

    # COLLECTORS TO THE TIER ABOVE
    for lower_tier, upper_tier in (("level1", "level2"), ("level2", "level3")):
        for device in TIER_PLAN[lower_tier].values():
            targets = [other for other in TIER_PLAN[upper_tier].values() if emitter_net[other] == collector_net[device]]
            if not targets:
                raise LayoutError(f"{name}: no {upper_tier} emitter on {collector_net[device]}, the collector of {device}")
            lower = placed[device]
            upper = placed[min(targets, key=lambda other: abs(placed[other].x - lower.x))]
            if abs(upper.x - lower.x) < rules.grid / 2:
                emitter_link(canvas, rules, lower, upper)
                continue
            _, lower_collector, _ = terminals[device]
            jog_y = lower_collector.top + JOG_RISE
            pads = canvas.via("Via1", lower.x, lower_collector.y)
            canvas.rect("Metal2", lower.x - pad / 2, pads["Metal2"].bottom, lower.x + pad / 2, jog_y + pad / 2)
            canvas.rect("Metal2", min(lower.x, upper.x) - pad / 2, jog_y - pad / 2, max(lower.x, upper.x) + pad / 2, jog_y + pad / 2)
            canvas.rect("Metal2", upper.x - pad / 2, jog_y - pad / 2, upper.x + pad / 2, upper.y + emitter_low + overlap)

    # DATA INPUTS
    for net in DATA:
        true, complement = (next(device for device in TIER_PLAN["level3"].values() if base_net[device] == pin)
                            for pin in (net, net + "_N"))
        input_pair(canvas, rules, wires, terminals[true][0], terminals[complement][0], names=(net, net + "_N"))

    # SELECT INPUTS
    pin_tracks = {}
    for tier, net in SELECTS.items():
        row = TIER_PLAN[tier].values()
        true = [terminals[device][0] for device in row if base_net[device] == net]
        complement = [terminals[device][0] for device in row if base_net[device] == net + "_N"]
        pin_tracks[net] = select_pair(canvas, wires, true, complement, (net, net + "_N"))

    # TAIL TO THE S1 EMITTERS
    # The riser keeps the wide-metal space from the S1_N pin pad beside it.
    tail = placed["XQT"]
    tail_base, tail_collector, _ = terminals["XQT"]
    riser_x = canvas.snap(template.pin_track_x(pin_tracks["S1"] + 1) + pad / 2 + space2 + width2 / 2)
    if riser_x + pad / 2 > tail_collector.right + rules.grid / 2:
        raise LayoutError(f"{name}: the tail riser at x = {riser_x} misses the tail collector")
    s1_emitter_y = tiers["level1"] + emitter_low
    pads = canvas.via("Via1", riser_x, tail_collector.y)
    canvas.rect("Metal2", riser_x - width2 / 2, pads["Metal2"].bottom, riser_x + width2 / 2, s1_emitter_y + overlap)

    # VBN TAP
    # VBN rises in the empty column left of the select switches, clear of the S1 emitter bar.
    vbn_track = round(((columns[1] + columns[2]) / 2 - template.PIN_TRACK_OFFSET) / template.PIN_TRACK_PITCH)
    vbn_x = template.pin_track_x(vbn_track)
    canvas.rect("Metal1", vbn_x - pad / 2, tail_base.bottom, tail_base.left + overlap, tail_base.top)
    low = canvas.via("Via1", vbn_x, tail_base.y)
    high = canvas.via("Via2", vbn_x, template.VBN_Y)
    canvas.rect("Metal2", low["Metal2"].left, low["Metal2"].bottom, low["Metal2"].right, high["Metal2"].top)

    # EMITTER RESISTOR
    emitter_r = canvas.place(emitter_resistor, resistor_x, resistor_y, rotation=270)
    to_emitter, to_rail = resistor_heads(emitter_r, rules)
    pads = canvas.via("Via1", to_emitter.x, to_emitter.y)
    canvas.rect("Metal2", tail.x, tail.y + emitter_low, pads["Metal2"].right, tail.y + emitter_high)
    canvas.rect("Metal1", to_rail.left, rail - overlap, to_rail.right, to_rail.top)

    # OUTPUT BUSES
    # The true-side switches pull X_N, which runs on the lower bus and leaves downwards. X runs above it and leaves upwards.
    data = list(TIER_PLAN["level3"].values())
    low_net = collector_net[data[0]]
    high_net = next(net for net in (collector_net[device] for device in data) if net != low_net)
    if (low_net, high_net) != ("X_N", "X"):
        raise LayoutError(f"{name}: the left data switch pulls {low_net}, not X_N")
    collector_top = max(terminals[device][1].top for device in data)
    bus_y = {low_net: collector_top + template.OUTPUT_RISE}
    bus_y[high_net] = bus_y[low_net] + BUS_PITCH
    for device in data:
        x, collector_strip = placed[device].x, terminals[device][1]
        pads = canvas.via("Via1", x, bus_y[collector_net[device]])
        canvas.rect("Metal1", x - pad / 2, collector_strip.bottom, x + pad / 2, pads["Metal1"].top)
    for net, y in bus_y.items():
        xs = [placed[device].x for device in data if collector_net[device] == net]
        canvas.rect("Metal2", min(xs) - pad / 2, y - width2 / 2, max(xs) + pad / 2, y + width2 / 2)

    # LOAD RESISTORS
    # XRXN and XRX lie end to end over the data pairs, their output heads either side of the cell's middle.
    load_box = turned(devices.entry(load)["box"])
    load_y = tiers["level3"] + body[3] + extension_space - load_box[1]
    gap = (extension_space + template.CLEARANCE) / 2
    left_load = canvas.place(load, centre - gap - load_box[2], load_y, rotation=270)
    right_load = canvas.place(load, centre + gap - load_box[0], load_y, rotation=270)
    left_vcc, left_out = resistor_heads(left_load, rules)
    right_out, right_vcc = resistor_heads(right_load, rules)
    loads = {schematic[resistor].nets[1]: head for resistor, head in (("XRXN", left_out), ("XRX", right_out))}
    if sorted(loads) != sorted(bus_y) or any(schematic[resistor].nets[0] != "VCC" for resistor in ("XRX", "XRXN")):
        raise LayoutError(f"{name}: XRX and XRXN do not load X and X_N from VCC")
    for net, head in loads.items():
        pads = canvas.via("Via1", head.x, bus_y[net])
        canvas.rect("Metal1", head.x - pad / 2, pads["Metal1"].bottom, head.x + pad / 2, head.top)
    for head in (left_vcc, right_vcc):
        canvas.rect("Metal1", head.left, head.bottom, head.right, height - rail + overlap)

    # OUTPUTS
    out_track = round((centre - template.PIN_TRACK_OFFSET) / template.PIN_TRACK_PITCH - 0.5)
    out_x, out_n_x = template.pin_track_x(out_track), template.pin_track_x(out_track + 1)
    x_bottom = bus_y["X"] - width2 / 2
    canvas.pin("Metal2", "X", out_x - width2 / 2, x_bottom, out_x + width2 / 2, x_bottom + template.PIN_MIN_LENGTH)
    n_top = bus_y["X_N"] + width2 / 2
    canvas.pin("Metal2", "X_N", out_n_x - width2 / 2, n_top - template.PIN_MIN_LENGTH, out_n_x + width2 / 2, n_top)

    # SUBSTRATE TIES
    substrate_ties(canvas, rules, sites)

    # PSD TO THE CELL EDGE
    for item in placed.values():
        if 0 < width - item.box.right < rules.value("pSD_b"):
            canvas.rect("pSD", item.box.right - rules.grid, item.box.bottom, width, item.box.top)

    canvas.boundary()
    return canvas


def turned(box):
    """A body box (left, bottom, right, top) placed with rotation=270, about the body's origin."""
    left, bottom, right, top = box
    return (bottom, -right, top, -left)


def select_pair(canvas, wires, true_bases, complement_bases, names):
    """A select input on the bases of its tier. The complement bases drop on Metal1 to a line just under them, and
    the true bases reach a line one drop lower through Metal2, so each line crosses the other's drops on the other
    metal. The pins sit where the two lines balance, and their track is returned."""
    pad, width2 = wires.pad, wires.width2
    true, complement = names
    bases = [*true_bases, *complement_bases]
    middle = (min(base.x for base in bases) + max(base.x for base in bases)) / 2
    track = round((middle - template.PIN_TRACK_OFFSET) / template.PIN_TRACK_PITCH - 0.5)
    true_x, complement_x = template.pin_track_x(track), template.pin_track_x(track + 1)
    upper_y = min(base.bottom for base in bases) - wires.space1 - pad / 2
    lower_y = upper_y - template.INPUT_DROP

    # COMPLEMENT LINE
    for base in complement_bases:
        canvas.rect("Metal1", base.x - pad / 2, upper_y - pad / 2, base.x + pad / 2, base.top)
    reach = [base.x for base in complement_bases] + [complement_x]
    canvas.rect("Metal1", min(reach) - pad / 2, upper_y - pad / 2, max(reach) + pad / 2, upper_y + pad / 2)

    # TRUE LINE
    for base in true_bases:
        high = canvas.via("Via1", base.x, base.y)
        low = canvas.via("Via1", base.x, lower_y)
        canvas.rect("Metal2", high["Metal2"].left, low["Metal2"].bottom, high["Metal2"].right, high["Metal2"].top)
    reach = [base.x for base in true_bases] + [true_x]
    canvas.rect("Metal1", min(reach) - pad / 2, lower_y - pad / 2, max(reach) + pad / 2, lower_y + pad / 2)

    # PINS
    for net, x, y in ((true, true_x, lower_y), (complement, complement_x, upper_y)):
        pads = canvas.via("Via1", x, y)
        canvas.pin("Metal2", net, x - width2 / 2, pads["Metal2"].top - template.PIN_MIN_LENGTH, x + width2 / 2, pads["Metal2"].top)
    return track

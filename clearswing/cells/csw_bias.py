import math

from clearswing import sizing, template
from clearswing.layout import CUT_SIZES, Box, Canvas, LayoutError, check_site, npn_terminals, resistor_heads, substrate_ties, supplies, wiring
from clearswing.route import LAYERS, Router
from clearswing.schematic import CAPACITOR, capacitor_body, head_length, instances, series_bodies

FUNCTIONS = {}
ANALOG = ("VBN",)

# npn13G2 tiers from the VEE edge, left to right. The reference XQR sits beside its mirror partners, the core
# pair XQB1 and XQB2 side by side, and an Nx = 4 body closes its tier.
TIER_PLAN = (
    ("XQK2", "XQKILL", "XQKS", "XQR", "XQKT", "XQN"),
    ("XQSU", "XQK1", "XQS", "XQD", "XQB3", "XQB1", "XQB2"),
    ("XQKSD", "XQKTD", "XQEA", "XQEB", "XQBD", "XQF", "XQIS"),
    ("XQIF", "XQIT", "XQA1", "XQA2", "XQF1", "XQF2", "XQSF"),
)

# Routing grid. Columns run at a tenth of the npn pitch, and rows at an eleventh of the tier pitch from the
# base strips of the tail tier, which puts a row on every base and within 0.03 um of every collector.
COLUMN_PITCH = template.NPN_PITCH / 10
ROWS_PER_TIER = 11
RESISTOR_COLUMNS = 3
RESISTOR_TOP = 28.40

# Via stacks from the router's Metal2 up to the plates of the compensation capacitor
TOP_PLATE_CUTS = ("Via2", "Via3", "Via4", "TopVia1")
BOTTOM_PLATE_CUTS = ("Via2", "Via3", "Via4")
FOOT_SEARCH = 6.0  # um from the preferred place of a foot


def draw(option, rules, devices):
    check_site(rules)
    name = "csw_bias"
    if option is not None:
        raise LayoutError(f"{name} has no tail current options")

    # RULES
    wires = wiring(rules)
    width1 = wires.pad
    spacing = {"Metal1": (rules.value("M1_b"), rules.value("M1_e"), rules.value("M1_e_w"), rules.value("M1_e_cr")),
               "Metal2": (rules.value("Mn_b"), rules.value("Mn_e"), rules.value("Mn_e_w"), rules.value("Mn_e_cr"))}
    extension_space = wires.extension_space
    rows_pitch = template.TIER_PITCH / ROWS_PER_TIER
    if min(COLUMN_PITCH, rows_pitch) < width1 + max(space for space, _, _, _ in spacing.values()):
        raise LayoutError(f"{name}: the routing grid is too fine for a {width1} um wire at the kit's spacing")

    # SCHEMATIC
    schematic = {instance.name: instance for instance in instances(name)}
    npns = {key: item for key, item in schematic.items() if item.model == "npn13G2"}
    planned = [device for tier in TIER_PLAN for device in tier]
    if sorted(planned) != sorted(npns):
        raise LayoutError(f"{name}: the tier plan places {sorted(set(planned) ^ set(npns))} differently from the schematic")
    capacitors = [item for item in schematic.values() if item.model == CAPACITOR]
    if len(capacitors) > 1:
        raise LayoutError(f"{name}: the layout has room for one {CAPACITOR}, and the schematic holds {len(capacitors)}")

    # FLOORPLAN
    body = devices.entry("npn13G2_nx1")["box"]
    column0 = -body[0]
    tiers = [-body[1] + template.TIER_PITCH * level for level in range(len(template.TIERS))]
    base_row = tiers[0] + npn_base_centre(devices, rules)
    snap = rules.grid

    def on_grid(value):
        return round(round(value / snap) * snap, 6)

    ys = []
    k = -math.floor((base_row - width1) / rows_pitch)
    while base_row + k * rows_pitch < template.SITE_HEIGHT:
        ys.append(on_grid(base_row + k * rows_pitch))
        k += 1

    sites_at = {}
    devices_right = 0
    for level, tier in enumerate(TIER_PLAN):
        for index, device in enumerate(tier):
            body_name = f"npn13G2_nx{npns[device].parameters.get('Nx', '1')}"
            box = devices.entry(body_name)["box"]
            if box[2] > body[2] + snap and index != len(tier) - 1:
                raise LayoutError(f"{name}: {device} is wider than one pitch and must close its tier")
            x = column0 + template.NPN_PITCH * index
            sites_at[device] = (body_name, x, tiers[level])
            devices_right = max(devices_right, x + box[2])

    # RESISTOR STRIP
    heads = head_length([(ohms, devices.length(body_name)) for body_name, ohms in sizing.targets().items()])
    bodies = series_bodies(name, template.BIAS_SEGMENT, snap, heads)
    strip_body = next(pieces[0][0] for resistor, pieces in bodies.items() if "VBN" not in schematic[resistor].nets)
    plain = devices.entry(strip_body)["box"]
    head_offset = resistor_head_offset(devices, rules, strip_body)
    floor = min(y for y in ys if y >= base_row - snap)
    gap = 2 * (head_offset[1] - plain[1]) + extension_space + rows_pitch
    start = column0 - template.NPN_PITCH
    first = math.ceil(round((devices_right + extension_space + template.CLEARANCE - plain[0] + head_offset[0] - start) / COLUMN_PITCH, 6))
    columns, segments, ballast = [], [], None
    for resistor, pieces in bodies.items():
        nets = schematic[resistor].nets
        chain = [nets[0]] + [f"{resistor}_{k}" for k in range(1, len(pieces))] + [nets[1]]
        if "VBN" in nets:
            if len(pieces) != 1:
                raise LayoutError(f"{name}: the ballast {resistor} must be one body")
            ballast = (pieces[0][0], chain if chain[-1] == "VBN" else chain[::-1])
            continue
        if abs(pieces[0][1] - template.RPPD_WIDTH) > snap / 2:
            raise LayoutError(f"{name}: {resistor} is {pieces[0][1]} um wide, not the strip's {template.RPPD_WIDTH} um")

        # A lone body keeps VCC on its upper head and VEE on its lower one. The segments of a long resistor
        # snake through columns side by side.
        if len(pieces) % 2 and (chain[0] == "VCC" or chain[-1] == "VEE"):
            chain = chain[::-1]
        for k, (body_name, _, length) in enumerate(pieces):
            low, high = (chain[k], chain[k + 1]) if k % 2 == 0 else (chain[k + 1], chain[k])
            span = length + 2 * abs(head_offset[1])
            placed = False
            for column in columns if len(pieces) == 1 else []:
                bottom = min((y for y in ys if y >= column["top"] + gap), default=None)
                if bottom is not None and bottom + span <= RESISTOR_TOP:
                    column["top"] = bottom + span
                    segments.append((column["x"], bottom, body_name, low, high))
                    placed = True
                    break
            if not placed:
                if floor + span > RESISTOR_TOP:
                    raise LayoutError(f"{name}: a {length} um segment of {resistor} does not fit the strip")
                x = start + COLUMN_PITCH * (first + RESISTOR_COLUMNS * len(columns))
                columns.append({"x": x, "top": floor + span})
                segments.append((x, floor, body_name, low, high))
    if ballast is None:
        raise LayoutError(f"{name}: no rppd reaches VBN")
    ballast_body, ballast_chain = ballast
    ballast_box = devices.entry(ballast_body)["box"]
    last_right = (columns[-1]["x"] if columns else start) - head_offset[0] + plain[2]
    ballast_column = math.ceil(round((last_right + extension_space - ballast_box[0] + head_offset[0] - start) / COLUMN_PITCH, 6))
    ballast_x = start + COLUMN_PITCH * ballast_column - head_offset[0]
    needed = ballast_x + ballast_box[2] + extension_space / 2
    sites = math.ceil(round(needed / template.SITE_WIDTH, 6))
    width = round(sites * template.SITE_WIDTH, 4)
    canvas = Canvas(name, width, rules, devices)
    height = canvas.height

    # RAILS AND VBN TRACK
    rail = supplies(canvas)

    # ROUTING GRID
    margin = max(wide for _, wide, _, _ in spacing.values()) / 2
    xs = []
    x = start
    while x + width1 / 2 <= width - margin:
        if x - width1 / 2 >= margin:
            xs.append(on_grid(x))
        x += COLUMN_PITCH
    band = rules.rail_band()
    keepouts = [("Metal2", Box(-1, -rail - 1, width + 1, band)), ("Metal2", Box(-1, height - band, width + 1, height + rail + 1))]
    for layer in LAYERS:
        keepouts += [(layer, Box(-1, -rail - 1, margin, height + rail + 1)), (layer, Box(width - margin, -rail - 1, width + 1, height + rail + 1))]
    router = Router(canvas, xs, ys, width1, spacing, keepouts)
    router.terminal("VEE", [("Metal1", Box(0, -rail, width, rail))])
    router.terminal("VCC", [("Metal1", Box(0, height - rail, width, height + rail))])

    # NPN13G2 BODIES
    metal1, metal2 = rules.layer("Metal1"), rules.layer("Metal2")
    for device, (body_name, x, y) in sites_at.items():
        placed = canvas.place(body_name, x, y)
        collector_net, base_net, emitter_net = npns[device].nets[:3]
        base, collector, _ = npn_terminals(placed, rules)
        groups = {"B": [], "C": [], "E": []}
        for box in devices.drawn(body_name, metal1):
            moved = Box(box.left + x, box.bottom + y, box.right + x, box.top + y)
            role = "B" if overlaps(moved, base) else "C" if overlaps(moved, collector) else "E"
            groups[role].append(("Metal1", moved))
        for box in devices.drawn(body_name, metal2):
            groups["E"].append(("Metal2", Box(box.left + x, box.bottom + y, box.right + x, box.top + y)))
        for role, net in (("B", base_net), ("C", collector_net), ("E", emitter_net)):
            router.terminal(net, groups[role])

    # RESISTOR BODIES
    for x, bottom, body_name, low, high in segments:
        placed = canvas.place(body_name, x - head_offset[0], bottom - head_offset[1])
        lower, upper = sorted(resistor_heads(placed, rules), key=lambda box: box.y)
        router.terminal(low, [("Metal1", lower)])
        router.terminal(high, [("Metal1", upper)])

    # BALLAST TO THE VBN TRACK
    top_centre = max((pin["box"][1] + pin["box"][3]) / 2 for pin in devices.entry(ballast_body)["pins"])
    placed = canvas.place(ballast_body, ballast_x, template.VBN_Y - top_centre)
    lower, upper = sorted(resistor_heads(placed, rules), key=lambda box: box.y)
    router.terminal(ballast_chain[0], [("Metal1", lower)])
    via_low = canvas.via("Via1", upper.left + wires.pad, template.VBN_Y)
    via_high = canvas.via("Via2", upper.right - wires.pad, template.VBN_Y)
    bar = canvas.rect("Metal2", via_low["Metal2"].left, via_low["Metal2"].bottom, via_high["Metal2"].right, via_high["Metal2"].top)
    router.obstacle("Metal1", upper, "VBN")
    router.obstacle("Metal2", bar, "VBN")

    # COMPENSATION CAPACITOR
    for capacitor in capacitors:
        compensation(canvas, router, capacitor, last_right)

    # WIRING
    router.draw(router.route())

    # SUBSTRATE TIES
    substrate_ties(canvas, rules, sites)

    canvas.boundary()
    return canvas


def compensation(canvas, router, instance, strip_right):
    """A cap_cmim in the upper half, its bottom plate ending with the resistor strip. Each plate is reached by a via
    stack from a Metal2 foot that the router joins to the plate's net. The top plate takes a TopMetal1 strap to a
    TopVia1 left of the bottom plate, and the bottom plate takes Via4 from under it."""
    name, rules, devices = canvas.name, canvas.rules, canvas.devices
    top_net, bottom_net = instance.nets[:2]
    unreachable = [net for net in (top_net, bottom_net) if not router.carries(net)]
    if unreachable:
        raise LayoutError(f"{name}: {instance.name} is on {' and '.join(unreachable)}, which no device terminal of the router carries")
    body_name, _, _ = capacitor_body(instance)
    entry = devices.entry(body_name)
    plates = {pin["name"]: pin["box"] for pin in entry["pins"] if "name" in pin}
    if sorted(plates) != ["MINUS", "PLUS"]:
        raise LayoutError(f"{body_name} does not have the cap_cmim plates PLUS and MINUS")

    # PLACEMENT
    box = entry["box"]
    low, high = template.VBN_Y + template.VBN_WIDTH / 2, canvas.height - rules.rail_band()
    if box[3] - box[1] > high - low:
        raise LayoutError(f"{name}: the {box[3] - box[1]:g} um plate of {instance.name} does not fit between the VBN track and the VCC rail band")
    placed = canvas.place(body_name, strip_right - box[2], (low + high - box[1] - box[3]) / 2)

    def moved(corners):
        return Box(corners[0] + placed.x, corners[1] + placed.y, corners[2] + placed.x, corners[3] + placed.y)

    plate, top = moved(box), moved(plates["PLUS"])
    wide_space = rules.value("Mn_f")
    if plate.left < wide_space / 2 or plate.right > canvas.width - wide_space / 2:
        raise LayoutError(f"{name}: the plate of {instance.name} reaches a side edge")

    # FEET
    # A foot is a Metal2 wire over two free nodes of one column, its stack on the lower node. The TopVia1 lands on a
    # Metal5 island that keeps the wide-metal space from the bottom plate.
    strap = rules.value("TM1_a")
    via = rules.cut("TopVia1")
    island = rules.value(CUT_SIZES["TopVia1"]) / 2 + max(via.enclosure_below)
    top_foot = foot(router, plate.left - wide_space - island, top.bottom + strap / 2,
                    lambda x, y: x <= plate.left - wide_space - island and top.bottom + strap / 2 <= y <= top.top - strap / 2)
    inset = rules.value(CUT_SIZES["Via4"]) / 2 + max(rules.cut("Via4").enclosure_above)
    bottom_foot = foot(router, plate.right, plate.top,
                       lambda x, y: plate.left + inset <= x <= plate.right - inset and plate.bottom + inset <= y <= plate.top - inset)
    if top_foot is None or bottom_foot is None:
        raise LayoutError(f"{name}: no free Metal2 foot for the {'top' if top_foot is None else 'bottom'} plate of {instance.name}")

    # STACKS
    side = math.sqrt(rules.value("Mn_d"))
    half = router.width / 2
    for net, (i, j), cuts in ((top_net, top_foot, TOP_PLATE_CUTS), (bottom_net, bottom_foot, BOTTOM_PLATE_CUTS)):
        x, y = router.xs[i], router.ys[j]
        router.terminal(net, [("Metal2", canvas.rect("Metal2", x - half, y - half, x + half, router.ys[j + 1] + half))])
        canvas.stack(cuts, x, y, {"Metal3": side, "Metal4": side})
    x, y = router.xs[top_foot[0]], router.ys[top_foot[1]]
    canvas.rect("TopMetal1", x - strap / 2, y - strap / 2, top.left + strap, y + strap / 2)


def foot(router, x, y, allowed):
    """The free Metal2 foot nearest (x, y) whose stack node passes allowed, as node indices, or None."""
    found = [(abs(router.xs[i] - x) + abs(router.ys[j] - y), i, j) for i in range(len(router.xs)) for j in range(len(router.ys) - 1)
             if abs(router.xs[i] - x) <= FOOT_SEARCH and abs(router.ys[j] - y) <= FOOT_SEARCH and allowed(router.xs[i], router.ys[j])]
    for _, i, j in sorted(found):
        if router.free_column("Metal2", i, j, 2):
            return i, j
    return None


def overlaps(first, second):
    return first.left < second.right and second.left < first.right and first.bottom < second.top and second.bottom < first.top


def npn_base_centre(devices, rules):
    strips = sorted((pin["box"] for pin in devices.entry("npn13G2_nx1")["pins"] if tuple(pin["layer"]) == rules.layer("Metal1", "pin")),
                    key=lambda box: box[1])
    return (strips[0][1] + strips[0][3]) / 2


def resistor_head_offset(devices, rules, body_name):
    """The centre of an rppd body's lower head, from the body's origin."""
    heads = [pin["box"] for pin in devices.entry(body_name)["pins"] if tuple(pin["layer"]) == rules.layer("Metal1", "pin")]
    lower = min(heads, key=lambda box: box[1])
    return ((lower[0] + lower[2]) / 2, (lower[1] + lower[3]) / 2)

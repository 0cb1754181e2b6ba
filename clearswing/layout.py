import json
import math
from dataclasses import dataclass
from pathlib import Path

import gdstk

from clearswing import template
from clearswing.rules import RuleError

CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5"),
        "TopVia1": ("Metal5", "TopMetal1")}
CUT_SIZES = {"Via1": "V1_a", "Via2": "Vn_a", "Via3": "Vn_a", "Via4": "Vn_a", "TopVia1": "TV1_a"}
BANDED = ("Metal2", "Metal3")
EPSILON = 1e-6


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Box:
    left: float
    bottom: float
    right: float
    top: float

    @property
    def x(self):
        return (self.left + self.right) / 2

    @property
    def y(self):
        return (self.bottom + self.top) / 2


@dataclass
class Placed:
    name: str
    pins: dict
    box: Box
    x: float
    y: float


class Devices:
    def __init__(self, folder):
        self.folder = Path(folder)
        index = self.folder / "devices.json"
        if not index.exists():
            raise LayoutError(f"{index} is missing; run 'make devices' first")
        try:
            self.index = json.loads(index.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise LayoutError(f"{index} is not JSON: {error}") from None
        self.cells = {}

    def entry(self, name):
        if name not in self.index:
            raise LayoutError(f"{self.folder / 'devices.json'} has no device {name}")
        return self.index[name]

    def cell(self, name):
        if name not in self.cells:
            path = self.folder / f"{name}.gds"
            if not path.exists():
                raise LayoutError(f"{path} is missing; run 'make devices' first")
            library = gdstk.read_gds(str(path))
            tops = [cell for cell in library.top_level() if cell.name == name]
            if not tops:
                raise LayoutError(f"{path} has no top cell {name}")
            self.cells[name] = tops[0]
        return self.cells[name]

    def drawn(self, name, layer):
        """Bounding boxes of the body's drawn shapes on one (number, datatype) layer, left to right and bottom to top."""
        boxes = []
        for polygon in self.cell(name).get_polygons(layer=layer[0], datatype=layer[1]):
            (left, bottom), (right, top) = polygon.bounding_box()
            boxes.append(Box(*(round(v, 6) for v in (left, bottom, right, top))))
        return sorted(boxes, key=lambda box: (box.bottom, box.left))

    def length(self, name):
        return float(self.entry(name)["parameters"]["l"].rstrip("u"))


class Canvas:
    def __init__(self, name, width, rules, devices):
        self.name, self.width, self.height = name, width, template.SITE_HEIGHT
        self.rules, self.devices = rules, devices
        self.grid = rules.grid
        self.cell = gdstk.Cell(name)
        self.subcells = {}
        self.pads = []

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    # SHAPES

    def rect(self, layer, left, bottom, right, top, purpose="drawing"):
        number, datatype = self.rules.layer(layer, purpose)
        left, bottom, right, top = (self.snap(v) for v in (left, bottom, right, top))
        if right <= left or top <= bottom:
            raise LayoutError(f"{self.name}: empty {layer} rectangle ({left}, {bottom}, {right}, {top})")
        self.cell.add(gdstk.rectangle((left, bottom), (right, top), layer=number, datatype=datatype))
        return Box(left, bottom, right, top)

    def wire(self, layer, points, width):
        """A Manhattan path of rectangles, each leg widened by half the width past its corners."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise LayoutError(f"{self.name}: {layer} leg from ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
            self.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via(self, cut, x, y):
        """A cut with a pad on each metal, which takes the end-cap enclosure left and right and the side enclosure above and below."""
        lower, upper = CUTS[cut]
        half = self.rules.value(CUT_SIZES[cut]) / 2
        self.rect(cut, x - half, y - half, x + half, y + half)
        enclosures = self.rules.cut(cut)
        pads = {}
        for metal, (side, cap) in ((lower, enclosures.enclosure_below), (upper, enclosures.enclosure_above)):
            pads[metal] = self.rect(metal, x - half - cap, y - half - side, x + half + cap, y + half + side)
            self.pads.append((metal, pads[metal]))
        return pads

    def stack(self, cuts, x, y, least=None):
        """Cuts stacked at (x, y), with one square pad a metal that holds the enclosure of every cut on it and is
        at least as wide as least gives for that metal. Returns the pads by metal."""
        least = least or {}
        halves = {}
        for cut in cuts:
            lower, upper = CUTS[cut]
            half = self.rules.value(CUT_SIZES[cut]) / 2
            self.rect(cut, x - half, y - half, x + half, y + half)
            enclosures = self.rules.cut(cut)
            for metal, enclosure in ((lower, enclosures.enclosure_below), (upper, enclosures.enclosure_above)):
                halves[metal] = max(halves.get(metal, 0.0), half + max(enclosure), least.get(metal, 0.0) / 2)
        pads = {}
        for metal, half in halves.items():
            half = math.ceil(round(half / self.grid, 6)) * self.grid
            pads[metal] = self.rect(metal, x - half, y - half, x + half, y + half)
            self.pads.append((metal, pads[metal]))
        return pads

    def label(self, layer, text, x, y):
        number, datatype = self.rules.layer(layer, "label")
        self.cell.add(gdstk.Label(text, (self.snap(x), self.snap(y)), layer=number, texttype=datatype))

    def pin(self, layer, net, left, bottom, right, top):
        """A labelled pin shape, which also covers the whole pad of every via already drawn under it, so the
        abstract has no obstruction sliver beside the pin."""
        box = self.rect(layer, left, bottom, right, top)
        self.rect(layer, left, bottom, right, top, "pin")
        for metal, pad in self.pads:
            if metal == layer and pad.left < box.right and box.left < pad.right and pad.bottom < box.top and box.bottom < pad.top:
                self.rect(layer, pad.left, pad.bottom, pad.right, pad.top, "pin")
        self.label(layer, net, box.x, box.y)
        return box

    # DEVICES

    def place(self, device, x, y, rotation=0):
        """Place a device body with its origin at (x, y); rotation is a multiple of 90 degrees."""
        body = self.devices.cell(device)
        self.subcells[device] = body
        x, y = self.snap(x), self.snap(y)
        turns = round(rotation / 90) % 4
        self.cell.add(gdstk.Reference(body, (x, y), rotation=turns * math.pi / 2))
        entry = self.devices.entry(device)

        def moved(box):
            corners = [(box[0], box[1]), (box[2], box[3])]
            for _ in range(turns):
                corners = [(-cy, cx) for cx, cy in corners]
            xs, ys = [cx + x for cx, _ in corners], [cy + y for _, cy in corners]
            return Box(*(round(v, 6) for v in (min(xs), min(ys), max(xs), max(ys))))

        pins = {}
        for pin in entry["pins"]:
            pins.setdefault(tuple(pin["layer"]), []).append(moved(pin["box"]))
        return Placed(device, pins, moved(entry["box"]), x, y)

    # OUTPUT

    def boundary(self):
        intruders = band_intruders(self.cell, self.rules, self.height)
        if intruders:
            raise LayoutError(f"{self.name}: {', '.join(f'{metal} {box}' for metal, box in intruders)} inside a rail band")
        number, datatype = self.rules.layer("prBoundary")
        self.cell.add(gdstk.rectangle((0, 0), (self.width, self.height), layer=number, datatype=datatype))

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=self.grid * 1e-6 / 5)
        library.add(self.cell, *self.subcells.values())
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))
        return Path(path)


def band_intruders(cell, rules, height=template.SITE_HEIGHT):
    """Metal2 and Metal3 shapes, the device bodies' included, that reach into the band at either rail edge."""
    band = rules.rail_band()
    flat = cell.copy(cell.name + "_flat").flatten()
    found = []
    for metal in BANDED:
        for polygon in flat.get_polygons(layer=rules.layer(metal)[0], datatype=rules.layer(metal)[1]):
            (left, bottom), (right, top) = polygon.bounding_box()
            if bottom < band - EPSILON or top > height - band + EPSILON:
                found.append((metal, tuple(round(value, 4) for value in (left, bottom, right, top))))
    return found


def check_site(rules):
    """The site width is the Metal2 pitch by the architecture; a kit whose pitch differs breaks every pin track."""
    pitch = rules.routing("Metal2").pitch
    if abs(pitch - template.SITE_WIDTH) > rules.grid / 2:
        raise RuleError(f"{rules.sources['lef']}: Metal2 PITCH {pitch} differs from the site width {template.SITE_WIDTH}")


# ROW TEMPLATE STEPS

@dataclass(frozen=True)
class Wiring:
    cut: float
    cap: float
    side: float
    space1: float
    space2: float
    width2: float
    extension_space: float

    @property
    def pad(self):
        return self.cut + 2 * self.cap


def wiring(rules):
    via1 = rules.cut("Via1")
    return Wiring(rules.value("V1_a"), max(max(via1.enclosure_below), max(via1.enclosure_above)), via1.enclosure_above[0],
                  rules.value("M1_e"), rules.value("Mn_e"), rules.value("Mn_a"), rules.value("EXTB_b"))


def npn_terminals(placed, rules):
    """Base, collector and emitter pin boxes of a placed npn13G2 body."""
    strips = sorted(placed.pins.get(rules.layer("Metal1", "pin"), []), key=lambda box: box.y)
    emitters = placed.pins.get(rules.layer("Metal2", "pin"), [])
    if len(strips) != 2 or len(emitters) != 1:
        raise LayoutError(f"{placed.name} does not have the npn13G2 pins B, C on Metal1 and E on Metal2")
    return strips[0], strips[1], emitters[0]


def resistor_heads(placed, rules):
    heads = placed.pins.get(rules.layer("Metal1", "pin"), [])
    if len(heads) != 2:
        raise LayoutError(f"{placed.name} does not have two Metal1 heads")
    return sorted(heads, key=lambda box: (box.x, box.y))


def supplies(canvas):
    """The VEE and VCC rails on the cell edges and the VBN track at mid-height, as pins."""
    rail = template.RAIL_WIDTH / 2
    canvas.pin("Metal1", "VEE", 0, -rail, canvas.width, rail)
    canvas.pin("Metal1", "VCC", 0, canvas.height - rail, canvas.width, canvas.height + rail)
    canvas.pin("Metal3", "VBN", 0, template.VBN_Y - template.VBN_WIDTH / 2, canvas.width, template.VBN_Y + template.VBN_WIDTH / 2)
    return rail


def diode_bar(canvas, rules, wiring, diode):
    """The Metal1 bar that ties an npn13G2's base to its collector, right of its emitter strip."""
    emitter_strip = next(box for box in canvas.devices.drawn(diode.name, rules.layer("Metal1")) if box.bottom < 0 < box.top)
    base, collector, _ = npn_terminals(diode, rules)
    left = diode.x + emitter_strip.right + wiring.space1
    canvas.rect("Metal1", left, base.bottom, left + wiring.pad, collector.top)


def emitter_link(canvas, rules, lower, upper):
    """A Metal2 riser from the collector of a device up to the emitter of the device above it."""
    emitter = canvas.devices.drawn(upper.name, rules.layer("Metal2"))[0]
    _, collector, _ = npn_terminals(lower, rules)
    pads = canvas.via("Via1", lower.x, collector.y)
    canvas.rect("Metal2", pads["Metal2"].left, pads["Metal2"].bottom, pads["Metal2"].right, upper.y + emitter.bottom + template.OVERLAP)


def input_pair(canvas, rules, wiring, true_base, complement_base, names=("A", "A_N")):
    """A level 3 input pair on the two tracks between the bases; the complement pin drops clear of the true pin's via."""
    true, complement = names
    overlap = template.OVERLAP
    middle = (true_base.right + complement_base.left) / 2
    track = round((middle - template.PIN_TRACK_OFFSET) / template.PIN_TRACK_PITCH - 0.5)
    true_x, complement_x = template.pin_track_x(track), template.pin_track_x(track + 1)
    canvas.rect("Metal1", true_base.right - overlap, true_base.bottom, true_x + wiring.pad / 2, true_base.top)
    true_pads = canvas.via("Via1", true_x, true_base.y)
    canvas.pin("Metal2", true, true_x - wiring.width2 / 2, true_pads["Metal2"].top - template.PIN_MIN_LENGTH,
               true_x + wiring.width2 / 2, true_pads["Metal2"].top)
    drop_y = true_base.y - template.INPUT_DROP
    canvas.rect("Metal1", complement_x - wiring.pad / 2, complement_base.bottom, complement_base.left + overlap, complement_base.top)
    canvas.rect("Metal1", complement_x - wiring.pad / 2, drop_y - wiring.cut / 2 - wiring.cap, complement_x + wiring.pad / 2, complement_base.top)
    complement_pads = canvas.via("Via1", complement_x, drop_y)
    canvas.pin("Metal2", complement, complement_x - wiring.width2 / 2, complement_pads["Metal2"].top - template.PIN_MIN_LENGTH,
               complement_x + wiring.width2 / 2, complement_pads["Metal2"].top)
    return track


def substrate_ties(canvas, rules, sites):
    """One ptap1 a site, centred on the VEE edge, so the ties of abutting and flipped rows form one strip."""
    tie = canvas.devices.drawn("ptap1", rules.layer("Activ"))[0]
    if abs(tie.top - tie.bottom - template.SITE_WIDTH) > rules.grid / 2:
        raise LayoutError(f"{canvas.name}: the ptap1 body is {tie.top - tie.bottom:g} um across, not one site")
    for site in range(sites):
        canvas.place("ptap1", template.SITE_WIDTH * (site + 1) - tie.bottom, -(tie.right + tie.left) / 2, rotation=90)

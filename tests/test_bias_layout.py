import gdstk
import pytest
from layout_checks import ROOT

from clearswing import schematic, template
from clearswing.cells import csw_bias
from clearswing.layout import CUTS, LayoutError

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


# METAL CONNECTIVITY

class Nets:
    """The metal of a flattened cell joined through its cuts, each piece of merged metal a node."""

    def __init__(self, cell, rules):
        flat = cell.copy(cell.name + "_nets").flatten()
        self.pieces = {}
        for metal in METALS:
            drawn = flat.get_polygons(layer=rules.layer(metal)[0], datatype=rules.layer(metal)[1])
            self.pieces[metal] = gdstk.boolean(drawn, [], "or", precision=1e-4)
        self.parent = {(metal, k): (metal, k) for metal, pieces in self.pieces.items() for k in range(len(pieces))}
        for cut, (lower, upper) in CUTS.items():
            for polygon in flat.get_polygons(layer=rules.layer(cut)[0], datatype=rules.layer(cut)[1]):
                (left, bottom), (right, top) = polygon.bounding_box()
                ends = [self.find(metal, ((left + right) / 2, (bottom + top) / 2)) for metal in (lower, upper)]
                if None not in ends:
                    self.parent[self.root(ends[0])] = self.root(ends[1])

    def root(self, node):
        while self.parent[node] != node:
            node = self.parent[node]
        return node

    def find(self, metal, point):
        return next(((metal, k) for k, piece in enumerate(self.pieces[metal]) if piece.contain(point)), None)

    def joined(self, first, second):
        return self.root(self.find(*first)) == self.root(self.find(*second))


# PLACES OF THE PLATES AND NETS

def plate_points(canvas, devices, body):
    (reference,) = [ref for ref in canvas.cell.references if ref.cell.name == body]
    x, y = reference.origin
    plates = {pin["name"]: pin["box"] for pin in devices.entry(body)["pins"] if "name" in pin}
    return {name: (box[0] + x + 0.01, (box[1] + box[3]) / 2 + y) for name, box in plates.items()}


def diode_collector(canvas, devices, rules, device):
    """A point on the Metal1 collector strip of one npn13G2 of the tier plan."""
    order = [name for tier in csw_bias.TIER_PLAN for name in tier]
    references = [ref for ref in canvas.cell.references if ref.cell.name.startswith("npn13G2")]
    reference = references[order.index(device)]
    strips = sorted((pin["box"] for pin in devices.entry(reference.cell.name)["pins"] if tuple(pin["layer"]) == rules.layer("Metal1", "pin")),
                    key=lambda box: box[1])
    x, y = reference.origin
    return ((strips[1][0] + strips[1][2]) / 2 + x, (strips[1][1] + strips[1][3]) / 2 + y)


def capacitor():
    (found,) = [instance for instance in schematic.instances("csw_bias") if instance.model == schematic.CAPACITOR]
    return found


def rewritten(tmp_path, monkeypatch, change):
    """The generator reading a copy of the bias schematic whose capacitor line is changed by change(line)."""
    lines = (ROOT / "cells" / "csw_bias.cdl").read_text().splitlines()
    lines = [change(line) if line.split()[:1] == [capacitor().name] else line for line in lines]
    (tmp_path / "csw_bias.cdl").write_text("\n".join(line for line in lines if line is not None) + "\n")
    monkeypatch.setattr(csw_bias, "instances", lambda name: schematic.instances(name, tmp_path))


# COMPENSATION CAPACITOR

def test_capacitor_drawn_once_between_its_nets(rules, devices):
    canvas = csw_bias.draw(None, rules, devices)
    instance = capacitor()
    assert instance.nets == ("G", "VCC")
    body, _, _ = schematic.capacitor_body(instance)
    assert [ref.cell.name for ref in canvas.cell.references if ref.cell.name.startswith("cmim")] == [body]

    nets = Nets(canvas.cell, rules)
    plates = plate_points(canvas, devices, body)
    top, bottom = ("TopMetal1", plates["PLUS"]), ("Metal5", plates["MINUS"])
    gate = ("Metal1", diode_collector(canvas, devices, rules, "XQBD"))
    rail = ("Metal1", (canvas.width / 2, canvas.height))
    assert nets.joined(top, gate)
    assert nets.joined(bottom, rail)
    assert not nets.joined(top, rail)


def test_capacitor_clear_of_the_vbn_track_and_rail_bands(rules, devices):
    canvas = csw_bias.draw(None, rules, devices)
    flat = canvas.cell.copy("csw_bias_clear").flatten()
    band = rules.rail_band()
    for metal in ("Metal4", "Metal5", "TopMetal1"):
        for polygon in flat.get_polygons(layer=rules.layer(metal)[0], datatype=rules.layer(metal)[1]):
            (_, bottom), (_, top) = polygon.bounding_box()
            assert bottom >= template.VBN_Y + template.VBN_WIDTH / 2 and top <= canvas.height - band, f"{metal} from {bottom} to {top}"


@pytest.mark.parametrize("net", ["VBN", "NOWHERE"])
def test_capacitor_on_an_unreachable_net_is_refused(net, tmp_path, monkeypatch, rules, devices):
    rewritten(tmp_path, monkeypatch, lambda line: line.replace(" G ", f" {net} "))
    with pytest.raises(LayoutError, match=f"is on {net},"):
        csw_bias.draw(None, rules, devices)


def test_no_capacitor_without_one_in_the_schematic(tmp_path, monkeypatch, rules, devices):
    rewritten(tmp_path, monkeypatch, lambda line: None)
    flat = csw_bias.draw(None, rules, devices).cell.flatten()
    assert not flat.get_polygons(layer=rules.layer("Metal4")[0], datatype=rules.layer("Metal4")[1])
    assert not flat.get_polygons(layer=rules.layer("Metal5")[0], datatype=rules.layer("Metal5")[1])

import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from clearswing import template

SOURCES = {
    "drc": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "map": "libs.tech/klayout/tech/sg13g2.map",
    "layers": "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc",
}
ALIASES = {"prBoundary": "COMP"}

# Map purposes that select a row, in order of preference
PURPOSES = {"drawing": ("NET", "VIA", "ALL"), "pin": ("PIN",), "fill": ("FILL",), "obs": ("LEFOBS",)}

# LEF blocks
NAMED_BLOCKS = ("LAYER", "VIA", "VIARULE", "SITE", "NONDEFAULTRULE", "MACRO")
LEF_BLOCKS = NAMED_BLOCKS + ("UNITS", "PROPERTYDEFINITIONS", "SPACING")
LEF_NUMBERS = ("WIDTH", "PITCH", "OFFSET", "SPACING")


class RuleError(Exception):
    """A kit file is missing, garbled, or lacks the rule or layer asked for."""


@dataclass(frozen=True)
class Routing:
    name: str
    direction: str
    pitch: float
    offset: float
    width: float
    spacing: float


@dataclass(frozen=True)
class Cut:
    name: str
    width: float | None
    spacing: float | None
    enclosure_below: tuple | None
    enclosure_above: tuple | None


def _number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise RuleError(f"{path}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise RuleError(f"{path}: {what} must be a finite number >= 0, got {text!r}")
    return value


def _read(path):
    if not path.is_file():
        raise RuleError(f"{path}: file not found")
    return path.read_text(encoding="utf-8", errors="replace")


def _parse_drc(path):
    def pairs(items):
        if len(dict(items)) != len(items):
            raise RuleError(f"{path}: duplicate key(s) in one JSON object")
        return dict(items)
    try:
        data = json.loads(_read(path), object_pairs_hook=pairs)
    except json.JSONDecodeError as error:
        raise RuleError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise RuleError(f"{path}: no 'drc_rules' table")
    return data["drc_rules"]


def _parse_lef(path):
    """The manufacturing grid and {layer: [statement words]} of a technology LEF."""
    lines = [line.split("#", 1)[0].replace(";", " ; ").split() for line in _read(path).splitlines()]
    grid, layers, at = None, {}, 0
    while at < len(lines):
        words, at = lines[at], at + 1
        if not words:
            continue
        key = words[0].upper()
        if key == "END":
            if words[1:] != ["LIBRARY"]:
                raise RuleError(f"{path}: line {at}: stray {' '.join(words)!r}")
            if grid is None:
                raise RuleError(f"{path}: no MANUFACTURINGGRID before END LIBRARY")
            return grid, layers
        if key in LEF_BLOCKS and words[-1] != ";":
            name = words[1] if key in NAMED_BLOCKS and len(words) > 1 else words[0]
            body = []
            while at < len(lines) and lines[at][:2] != ["END", name]:
                body += lines[at]
                at += 1
            if at == len(lines):
                raise RuleError(f"{path}: {key} {name} has no 'END {name}'")
            at += 1
            if key == "LAYER":
                if name in layers:
                    raise RuleError(f"{path}: LAYER {name} defined twice")
                statements = [text.split() for text in " ".join(body).split(";") if text.strip()]
                for statement in statements:
                    if statement[0] in LEF_NUMBERS and len(statement) == 2:
                        _number(statement[1], path, f"LAYER {name!r} {statement[0]}")
                layers[name] = statements
            continue
        statement = list(words)
        while statement[-1] != ";":
            if at == len(lines):
                raise RuleError(f"{path}: statement {' '.join(words)!r} has no ';'")
            statement, at = statement + lines[at], at + 1
        if key == "MANUFACTURINGGRID":
            grid = _number(statement[1], path, "MANUFACTURINGGRID")
    raise RuleError(f"{path}: no 'END LIBRARY' (file cut off?)")


def _parse_map(path):
    rows, labels = {}, {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        columns = line.split()
        if not columns or columns[0].startswith("#"):
            continue
        if len(columns) != 4:
            raise RuleError(f"{path}:{number}: expected 4 columns, got {len(columns)}: {line.strip()!r}")
        name, purposes, layer, datatype = columns
        if not (layer.isdecimal() and datatype.isdecimal()):
            raise RuleError(f"{path}:{number}: GDS layer/datatype not integers: {line.strip()!r}")
        gds = (int(layer), int(datatype))
        # A NAME row such as "NAME Metal1/PIN 8 25" gives the label layer of Metal1.
        if name == "NAME":
            labels.setdefault(purposes.split("/")[0], set()).add(gds)
        else:
            rows.setdefault(name, []).append((set(purposes.split(",")), gds))
    return rows, labels


def _parse_layer_defs(path):
    """Layer numbers of the deck's drawing layers, as in trans_drw = get_polygons(26, 0)."""
    found = {}
    for name, number, datatype in re.findall(r"^(\w+)_drw\s*=\s*get_polygons\((\d+),\s*(\d+)\)", _read(path), re.M):
        found[name.lower()] = (int(number), int(datatype))
    if not found:
        raise RuleError(f"{path}: no drawing layer definition")
    return found


class Rules:
    def __init__(self, root):
        self.sources = {key: root / relative for key, relative in SOURCES.items()}
        self._drc = _parse_drc(self.sources["drc"])
        self._lef_grid, self._lef = _parse_lef(self.sources["lef"])
        self._map, self._labels = _parse_map(self.sources["map"])
        self._layer_defs = _parse_layer_defs(self.sources["layers"])
        self.grid = self.value("grid")
        if self.grid <= 0:
            raise RuleError(f"{self.sources['drc']}: rule 'grid' must be > 0, got {self.grid}")
        if abs(self.grid - self._lef_grid) > 1e-9:
            raise RuleError(f"{self.sources['lef']}: MANUFACTURINGGRID {self._lef_grid} disagrees with "
                            f"rule 'grid' {self.grid} in {self.sources['drc']}")

    def value(self, rule):
        """A DRC rule value in um (or a count, for *_nr rules)."""
        path = self.sources["drc"]
        if rule not in self._drc:
            raise RuleError(f"{path}: no rule {rule!r}")
        value = self._drc[rule]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"{path}: rule {rule!r} is not a number: {value!r}")
        return _number(value, path, f"rule {rule!r}")

    def rail_band(self):
        """The height at each rail edge that a cell keeps free of Metal2 and Metal3. A strap's via stack can land
        anywhere on a rail, and its Metal2 pad is wider than Mn_e_w, so the wide-metal space Mn_e applies."""
        return round(template.RAIL_WIDTH / 2 + self.value("Mn_e"), 6)

    def layer(self, name, purpose="drawing"):
        """(GDS layer, datatype) for an EDI layer name and purpose."""
        path, edi = self.sources["map"], ALIASES.get(name, name)
        if edi not in self._map and edi not in self._labels and purpose == "drawing" and name.lower() in self._layer_defs:
            return self._layer_defs[name.lower()]
        if edi not in self._map and edi not in self._labels:
            raise RuleError(f"{path}: no layer {name!r}")
        if purpose == "label":
            found = self._labels.get(edi, set())
        elif purpose in PURPOSES:
            rows, found = self._map.get(edi, []), set()
            for wanted in PURPOSES[purpose]:
                hits = [(purposes, gds) for purposes, gds in rows if wanted in purposes]
                # The drawing row lists PIN too, so a pin-only row wins.
                if purpose == "pin":
                    hits = [hit for hit in hits if "NET" not in hit[0]] or hits
                found = {gds for _, gds in hits}
                if found:
                    break
        else:
            raise RuleError(f"{path}: unknown purpose {purpose!r} for {name!r} "
                            f"(known: {', '.join([*PURPOSES, 'label'])})")
        if len(found) != 1:
            what = "ambiguous" if found else "no"
            raise RuleError(f"{path}: {what} {purpose} entry for layer {name!r} {sorted(found) or ''}")
        return next(iter(found))

    def _lef_layer(self, name, kind):
        """The path, the statements and a reader of plain KEY value statements of a LEF layer."""
        path, statements = self.sources["lef"], self._lef.get(name)
        if statements is None:
            raise RuleError(f"{path}: no LAYER {name!r}")
        types = [statement[1] for statement in statements if statement[0] == "TYPE" and len(statement) == 2]
        if types != [kind]:
            raise RuleError(f"{path}: LAYER {name!r} is TYPE {types}, not {kind}")

        def field(key, required=True):
            hits = [statement for statement in statements if statement[0] == key and len(statement) == 2]
            if not hits and required:
                raise RuleError(f"{path}: LAYER {name!r} has no plain {key}")
            return _number(hits[0][1], path, f"LAYER {name!r} {key}") if hits else None
        return path, statements, field

    def routing(self, name):
        path, statements, field = self._lef_layer(name, "ROUTING")
        directions = [statement[1] for statement in statements if statement[0] == "DIRECTION" and len(statement) == 2]
        if directions not in (["HORIZONTAL"], ["VERTICAL"]):
            raise RuleError(f"{path}: LAYER {name!r} has no single DIRECTION HORIZONTAL/VERTICAL")
        spacing = field("SPACING", False)
        # Without a plain SPACING, the table's first entry is the narrowest wire at the shortest run.
        if spacing is None:
            table = next((statement for statement in statements if statement[0] == "SPACINGTABLE"), [])
            if "WIDTH" not in table or len(table) < table.index("WIDTH") + 3:
                raise RuleError(f"{path}: LAYER {name!r} has neither SPACING nor a SPACINGTABLE")
            spacing = _number(table[table.index("WIDTH") + 2], path, f"LAYER {name!r} SPACINGTABLE entry")
        return Routing(name, directions[0], field("PITCH"), field("OFFSET"), field("WIDTH"), spacing)

    def cut(self, name):
        path, statements, field = self._lef_layer(name, "CUT")
        enclosures = {"BELOW": None, "ABOVE": None}
        for statement in (statement for statement in statements if statement[0] == "ENCLOSURE"):
            # A plain ENCLOSURE holds for the metals on both sides.
            sides, values = ([statement[1]], statement[2:]) if statement[1] in enclosures else (list(enclosures), statement[1:])
            if len(values) != 2:
                raise RuleError(f"{path}: LAYER {name!r} ENCLOSURE needs two values: {' '.join(statement)}")
            for side in sides:
                enclosures[side] = tuple(_number(value, path, f"LAYER {name!r} ENCLOSURE") for value in values)
        return Cut(name, field("WIDTH", False), field("SPACING", False), enclosures["BELOW"], enclosures["ABOVE"])


def load_rules(pdk_root=None, kit="ihp-sg13g2"):
    """Read the rule table of `kit` under pdk_root (default $PDK_ROOT)."""
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise RuleError("PDK_ROOT is not set and no pdk_root was given")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise RuleError(f"{root}: kit {kit!r} not found (no folder {kit!r} in {Path(pdk_root)})")
    return Rules(root)

import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

SOURCES = {
    "drc": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "map": "libs.tech/klayout/tech/sg13g2.map",
    "layers": "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc",
}
# Our names for map entries whose EDI name differs (a name, not a value).
ALIASES = {"prBoundary": "COMP"}
# Purpose -> EDI purposes that select the map row, in order of preference.
PURPOSES = {"drawing": ("NET", "VIA", "ALL"), "pin": ("PIN",), "fill": ("FILL",), "obs": ("LEFOBS",)}
NAMED_BLOCKS = ("LAYER", "VIA", "VIARULE", "SITE", "NONDEFAULTRULE", "MACRO")  # end with "END <name>"
LEF_BLOCKS = NAMED_BLOCKS + ("UNITS", "PROPERTYDEFINITIONS", "SPACING")  # these with "END <keyword>"
LEF_NUMBERS = ("WIDTH", "PITCH", "OFFSET", "SPACING")  # checked in every LAYER at load


class RuleError(Exception):
    """A kit file is missing, garbled, or lacks the rule or layer asked for."""


@dataclass(frozen=True)
class Routing:
    name: str
    direction: str
    pitch: float
    offset: float
    width: float
    spacing: float  # LEF SPACING, else the SPACINGTABLE's narrowest, shortest-run entry


@dataclass(frozen=True)
class Cut:
    name: str
    width: float | None  # None where the LEF states no WIDTH (Via1..Via4 in sg13g2)
    spacing: float | None
    enclosure_below: tuple | None  # (a, b) from ENCLOSURE [BELOW]
    enclosure_above: tuple | None  # (a, b) from ENCLOSURE [ABOVE]


def _num(text, path, what):
    try:
        v = float(text)
    except ValueError:
        raise RuleError(f"{path}: {what} is not a number: {text!r}") from None
    if not math.isfinite(v) or v < 0:
        raise RuleError(f"{path}: {what} must be a finite number >= 0, got {text!r}")
    return v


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
    except json.JSONDecodeError as e:
        raise RuleError(f"{path}: not valid JSON ({e})") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise RuleError(f"{path}: no 'drc_rules' table")
    return data["drc_rules"]


def _parse_lef(path):
    """Top-level LEF statements and blocks. Returns (grid, {layer: [statements]})."""
    lines = [ln.split("#", 1)[0].replace(";", " ; ").split() for ln in _read(path).splitlines()]
    grid, layers, i = None, {}, 0
    while i < len(lines):
        toks, i = lines[i], i + 1
        if not toks:
            continue
        key = toks[0].upper()
        if key == "END":
            if toks[1:] != ["LIBRARY"]:
                raise RuleError(f"{path}: line {i}: stray {' '.join(toks)!r}")
            if grid is None:
                raise RuleError(f"{path}: no MANUFACTURINGGRID before END LIBRARY")
            return grid, layers
        if key in LEF_BLOCKS and toks[-1] != ";":
            name = toks[1] if key in NAMED_BLOCKS and len(toks) > 1 else toks[0]
            body = []
            while i < len(lines) and lines[i][:2] != ["END", name]:
                body += lines[i]
                i += 1
            if i == len(lines):
                raise RuleError(f"{path}: {key} {name} has no 'END {name}'")
            i += 1
            if key == "LAYER":
                if name in layers:
                    raise RuleError(f"{path}: LAYER {name} defined twice")
                stmts = [s.split() for s in " ".join(body).split(";") if s.strip()]
                for s in stmts:
                    if s[0] in LEF_NUMBERS and len(s) == 2:
                        _num(s[1], path, f"LAYER {name!r} {s[0]}")
                layers[name] = stmts
            continue
        stmt = list(toks)
        while stmt[-1] != ";":  # a top-level statement may run over lines
            if i == len(lines):
                raise RuleError(f"{path}: statement {' '.join(toks)!r} has no ';'")
            stmt, i = stmt + lines[i], i + 1
        if key == "MANUFACTURINGGRID":
            grid = _num(stmt[1], path, "MANUFACTURINGGRID")
    raise RuleError(f"{path}: no 'END LIBRARY' (file cut off?)")


def _parse_map(path):
    rows, labels = {}, {}
    for n, line in enumerate(_read(path).splitlines(), 1):
        cols = line.split()
        if not cols or cols[0].startswith("#"):
            continue
        if len(cols) != 4:
            raise RuleError(f"{path}:{n}: expected 4 columns, got {len(cols)}: {line.strip()!r}")
        name, purposes, num, dt = cols
        if not (num.isdecimal() and dt.isdecimal()):  # refuses signs and decimal points too
            raise RuleError(f"{path}:{n}: GDS layer/datatype not integers: {line.strip()!r}")
        gds = (int(num), int(dt))
        if name == "NAME":  # "NAME Metal1/PIN 8 25": the label layer of Metal1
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
        self.sources = {k: root / rel for k, rel in SOURCES.items()}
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
        v = self._drc[rule]
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise RuleError(f"{path}: rule {rule!r} is not a number: {v!r}")
        return _num(v, path, f"rule {rule!r}")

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
            for p in PURPOSES[purpose]:
                hits = [(ps, g) for ps, g in rows if p in ps]
                if purpose == "pin":  # prefer a row that is a pin only, not also the drawing (NET) row
                    hits = [h for h in hits if "NET" not in h[0]] or hits
                found = {g for _, g in hits}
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
        """(path, statements, number-of-plain-KEY getter) for a LEF layer of TYPE kind."""
        path, stmts = self.sources["lef"], self._lef.get(name)
        if stmts is None:
            raise RuleError(f"{path}: no LAYER {name!r}")
        types = [s[1] for s in stmts if s[0] == "TYPE" and len(s) == 2]
        if types != [kind]:
            raise RuleError(f"{path}: LAYER {name!r} is TYPE {types}, not {kind}")

        def field(key, required=True):
            hits = [s for s in stmts if s[0] == key and len(s) == 2]  # plain "KEY value" only
            if not hits and required:
                raise RuleError(f"{path}: LAYER {name!r} has no plain {key}")
            return _num(hits[0][1], path, f"LAYER {name!r} {key}") if hits else None
        return path, stmts, field

    def routing(self, name):
        path, stmts, field = self._lef_layer(name, "ROUTING")
        dirs = [s[1] for s in stmts if s[0] == "DIRECTION" and len(s) == 2]
        if dirs not in (["HORIZONTAL"], ["VERTICAL"]):
            raise RuleError(f"{path}: LAYER {name!r} has no single DIRECTION HORIZONTAL/VERTICAL")
        spacing = field("SPACING", False)
        if spacing is None:  # the SPACINGTABLE's first entry: narrowest width, shortest parallel run
            t = next((s for s in stmts if s[0] == "SPACINGTABLE"), [])
            if "WIDTH" not in t or len(t) < t.index("WIDTH") + 3:
                raise RuleError(f"{path}: LAYER {name!r} has neither SPACING nor a SPACINGTABLE")
            spacing = _num(t[t.index("WIDTH") + 2], path, f"LAYER {name!r} SPACINGTABLE entry")
        return Routing(name, dirs[0], field("PITCH"), field("OFFSET"), field("WIDTH"), spacing)

    def cut(self, name):
        path, stmts, field = self._lef_layer(name, "CUT")
        enc = {"BELOW": None, "ABOVE": None}  # a plain ENCLOSURE applies to both
        for s in (s for s in stmts if s[0] == "ENCLOSURE"):
            sides, vals = ([s[1]], s[2:]) if s[1] in enc else (list(enc), s[1:])
            if len(vals) != 2:
                raise RuleError(f"{path}: LAYER {name!r} ENCLOSURE needs two values: {' '.join(s)}")
            for side in sides:
                enc[side] = tuple(_num(v, path, f"LAYER {name!r} ENCLOSURE") for v in vals)
        return Cut(name, field("WIDTH", False), field("SPACING", False), enc["BELOW"], enc["ABOVE"])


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

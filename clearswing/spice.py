import ast
import math
import operator
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CONFIG = Path("signoff/clearswing.toml")
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "clearswing.limits.toml"

MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
DIODE_CORNERS = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}
DEVICE_CORNERS = ("typ", "bcs", "wcs")


class SpiceError(Exception):
    pass


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "")) / KIT
    if not (root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SpiceError(f"no {KIT} kit with an ngspice set-up under PDK_ROOT={os.environ.get('PDK_ROOT', '')}")
    return root


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    hbt: str = "typ"
    res: str = "typ"
    cap: str = "typ"

    def __post_init__(self):
        if self.process not in MOS_CORNERS:
            raise SpiceError(f"corner {self.name}: process {self.process!r} is not one of {', '.join(MOS_CORNERS)}")
        if self.process not in DIODE_CORNERS:
            raise SpiceError(f"corner {self.name}: the kit has no diode corner for process {self.process!r}")
        for kind in ("hbt", "res", "cap"):
            if getattr(self, kind) not in DEVICE_CORNERS:
                raise SpiceError(f"corner {self.name}: {kind} {getattr(self, kind)!r} is not one of {', '.join(DEVICE_CORNERS)}")

    def model_lines(self):
        models = kit_root() / "libs.tech" / "ngspice" / "models"
        sections = [
            ("cornerMOSlv.lib", f"mos_{self.process}"),
            ("cornerMOShv.lib", f"mos_{self.process}"),
            ("cornerRES.lib", f"res_{self.res}"),
            ("cornerCAP.lib", f"cap_{self.cap}"),
            ("cornerHBT.lib", f"hbt_{self.hbt}"),
            ("cornerDIO.lib", DIODE_CORNERS[self.process]),
        ]
        lines = [f".lib {models / library} {section}" for library, section in sections]
        lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
        return lines

    def header(self, title):
        return [f"* {title}", *self.model_lines(), f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]

    def as_dict(self):
        return {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp,
                "hbt": self.hbt, "res": self.res, "cap": self.cap}


# CONFIGURATION

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from error


def config_parts(path):
    """A configuration and its include, the include first."""
    path = Path(path)
    main = read_toml(path)
    parts = [main]
    include = main.get("include")
    if include:
        parts.insert(0, read_toml(path.resolve().parent.parent / include))
    return parts


def load_config(path=CONFIG):
    """The configuration with its includes, the corners merged by name as signoff merges them, and every [[spec]]
    row."""
    path = Path(path)
    parts = config_parts(path)
    main = parts[-1]
    merged = {}
    for part in parts:
        for entry in part.get("corner", []):
            merged.setdefault(entry["name"], {}).update(entry)
    corners = []
    for name, entry in merged.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise SpiceError(f"corner {name} has no {', '.join(missing)}")
        corners.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              entry.get("hbt", "typ"), entry.get("res", "typ"), entry.get("cap", "typ")))
    if not corners:
        raise SpiceError(f"{path} and its include name no corner")
    specs = [row for part in parts for row in part.get("spec", [])]
    return {"library": main.get("library", {}), "cells": main.get("cell", []), "corners": corners, "specs": specs}


def spec_limit(figure, bound, path=CONFIG):
    """The min or max of the one [[spec]] row, in a configuration or its include, that judges a figure."""
    rows = [row for part in config_parts(path) for row in part.get("spec", [])]
    found = [row for row in rows if row.get("figure") == figure]
    if len(found) != 1:
        raise SpiceError(f"{path} and its include have {len(found)} spec rows on {figure}, expected one")
    value = found[0].get(bound)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpiceError(f"{path}: the spec row on {figure} has no numeric {bound}")
    return float(value)


def locked_limit(figure, bound):
    """The min or max of the locked specification row that judges a figure."""
    return spec_limit(figure, bound, LIMITS)


# ROW POINTS

@dataclass(frozen=True)
class Point:
    """One run of a command bench, as signoff sets it in SIGNOFF_CORNER, SIGNOFF_TEMP and SIGNOFF_VDD."""
    corner: str
    temp: float
    vdd: float

    def __post_init__(self):
        # Rounded so that a supply read back from the environment meets the one written in the rows.
        object.__setattr__(self, "temp", round(float(self.temp), 6))
        object.__setattr__(self, "vdd", round(float(self.vdd), 6))

    def __str__(self):
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"


def row_values(row, key, default):
    """The values of one key of a row's at, or the corner's own value where at leaves the key out."""
    value = row.get("at", {}).get(key, default)
    values = value if isinstance(value, list) else [value]
    if not values or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in values):
        raise SpiceError(f"spec row {row.get('name', '?')}: at {key} = {value!r} is not a number or a list of numbers")
    return values


def row_points(row, corners):
    """Every point at which signoff runs the bench of a row: each combination of its at values at each of its
    corners."""
    name = row.get("name", "?")
    at = row.get("at", {})
    if not isinstance(at, dict):
        raise SpiceError(f"spec row {name}: at = {at!r} is not a table")
    unknown = sorted(set(at) - {"temp", "vdd"})
    if unknown:
        raise SpiceError(f"spec row {name}: at {', '.join(unknown)} is not temp or vdd")
    known = {corner.name: corner for corner in corners}
    wanted = row.get("corners", list(known))
    if not isinstance(wanted, list) or any(not isinstance(entry, str) or entry not in known for entry in wanted):
        raise SpiceError(f"spec row {name}: corners = {wanted!r} is not a list of the configuration's corners")
    return {Point(corner.name, temp, vdd)
            for corner in (known[entry] for entry in wanted)
            for temp in row_values(row, "temp", corner.temp)
            for vdd in row_values(row, "vdd", corner.vdd)}


def bench_points(config, bench):
    """Each figure of a bench that a [[spec]] row reads, with every point at which some row reads it."""
    found = {}
    for row in config["specs"]:
        owner, _, figure = str(row.get("figure", "")).partition(".")
        if owner == bench:
            found.setdefault(figure, set()).update(row_points(row, config["corners"]))
    return found


def cell_names(config):
    """The [library] cells and then every [[cell]] entry, once each."""
    names = list(config["library"].get("cells", []))
    names += [entry["name"] for entry in config["cells"] if "name" in entry]
    return list(dict.fromkeys(names))


def cell_settings(config, name):
    """The [library] defaults under a cell's own [[cell]] entry, as signoff merges them."""
    entry = next((cell for cell in config["cells"] if cell.get("name") == name), {})
    return {**config["library"], **entry}


# LEVEL EXPRESSIONS

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def level(expression, vdd):
    """A level such as "vdd - 0.25" or 3.05, in volts."""
    if isinstance(expression, (int, float)):
        return float(expression)

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return vdd
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise SpiceError(f"level {expression!r} is not a number or an expression in vdd")

    try:
        return value(ast.parse(str(expression), mode="eval").body)
    except (SyntaxError, ZeroDivisionError) as error:
        raise SpiceError(f"level {expression!r} is not a number or an expression in vdd") from error


# RUNS

def run(deck, folder, name="deck.sp"):
    """Runs one ngspice deck in batch mode in its own folder, with one thread, and returns its output."""
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / name).write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lstrip().lower().startswith(("error", "simulation interrupted")) or "doAnalyses" in line:
            raise SpiceError(f"ngspice reported '{line.strip()}' in {folder}")
    return result.stdout


def printed(output, name):
    """The one value that ngspice printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", output, re.M | re.I)
    if len(found) != 1:
        raise SpiceError(f"ngspice printed {len(found)} values of {name}")
    return float(found[0])


def marked(output, marker, labels, names, what):
    """The values printed after each 'marker label' line, every name exactly once a label and finite."""
    blocks = re.split(rf"^{re.escape(marker)} (\S+)\s*$", output, flags=re.M)
    found = blocks[1::2]
    if found != [str(label) for label in labels]:
        raise SpiceError(f"ngspice reported {what}s {' '.join(found) or 'none'}, expected {' '.join(map(str, labels))}")
    values = {}
    for label, block in zip(labels, blocks[2::2]):
        values[label] = {}
        for name in names:
            try:
                value = printed(block, name)
            except SpiceError as error:
                raise SpiceError(f"{what} {label}: {error}") from error
            if not math.isfinite(value):
                raise SpiceError(f"{what} {label}: {name} = {value} is not finite")
            values[label][name] = value
    return values


# NETLISTS AND WORKERS

OWN_PREFIX = "csw_"


def instance_model(line):
    """The subcircuit that a SPICE instance line names, or None for any other line."""
    words = [word for word in line.split() if "=" not in word]
    return words[-1] if words and words[0][:1].upper() == "X" else None


def fixture_lines(fixture, root=Path(".")):
    """The fixture's SPICE lines, after an include of the extracted netlist of every own cell it instantiates."""
    lines = [line for line in (fixture or "").strip().splitlines() if line.strip()]
    includes = []
    for line in lines:
        model = instance_model(line)
        if model is None or not model.lower().startswith(OWN_PREFIX):
            continue
        netlist = Path(root) / "build" / "extracted" / f"{model}.spice"
        if not netlist.is_file():
            raise SpiceError(f"the fixture instantiates {model}, and {netlist} is missing; run 'make extract' first")
        include = f".include {netlist.resolve()}"
        if include not in includes:
            includes.append(include)
    return includes + lines


SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def length(text):
    """A SPICE length such as 9.57u, in metres."""
    found = re.fullmatch(rf"({NUMBER})([munp]?)", text.strip().lower())
    if not found:
        raise SpiceError(f"unreadable length {text!r}")
    return float(found[1]) * SCALE[found[2]]


def instances(netlist):
    """The words of every subcircuit instance line of a netlist, continuation lines joined."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"{netlist} is missing; run 'make extract' first")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    return [line.split() for line in text.splitlines() if line[:1].upper() == "X"]


def load_resistors(netlist, outputs):
    """The rppd body from VCC to each output, as width and length in metres."""
    found = {}
    for fields in instances(netlist):
        if len(fields) < 5 or fields[4].lower() != "rppd":
            continue
        nodes = {fields[1], fields[2]}
        parameters = dict(item.split("=", 1) for item in fields[5:] if "=" in item)
        for pin in outputs:
            if nodes == {"VCC", pin}:
                if pin in found:
                    raise SpiceError(f"{netlist} has two rppd bodies from VCC to {pin}")
                found[pin] = (length(parameters["w"]), length(parameters["l"]))
    missing = [pin for pin in outputs if pin not in found]
    if missing:
        raise SpiceError(f"{netlist} has no rppd body from VCC to {' '.join(missing)}")
    return found


def tail_device(netlist):
    """The instance name of the one npn13G2 whose base is on VBN."""
    tails = [fields[0].lower() for fields in instances(netlist)
             if len(fields) >= 6 and fields[5].lower() == "npn13g2" and fields[2] == "VBN"]
    if len(tails) != 1:
        raise SpiceError(f"{netlist} has {len(tails)} npn13G2 with its base on VBN, not one")
    return tails[0]


def subcircuit(text, name):
    """The lines of one .subckt, continuation lines joined, or None."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s[^\n]*\n.*?^\.ends\b[^\n]*$", text, re.M | re.I | re.S)
    return found[0].splitlines() if found else None


def workers():
    """The cores this process may use, one ngspice run each."""
    return max(1, len(os.sched_getaffinity(0)))

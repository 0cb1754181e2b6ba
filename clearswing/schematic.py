import math
import re
from dataclasses import dataclass, field
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3}
CAPACITOR = "cap_cmim"


class SchematicError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str
    parameters: dict = field(hash=False)


def microns(text):
    """A CDL length such as 21.8u, 500n or 2e-5, in um."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([un]?)", text.strip().lower())
    if not found:
        raise SchematicError(f"unreadable length {text!r}")
    return float(found[1]) * SCALE[found[2]]


def instances(name, folder=CELLS):
    """Every instance of one cell's CDL, in the order written."""
    path = Path(folder) / f"{name}.cdl"
    if not path.is_file():
        raise SchematicError(f"{path} is missing")
    text = re.sub(r"\n\+", " ", path.read_text())
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][:1].upper() != "X":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(plain) < 2:
            raise SchematicError(f"{path}: {words[0]} has no model")
        found.append(Instance(words[0], tuple(plain[:-1]), plain[-1], parameters))
    if not found:
        raise SchematicError(f"{path}: no instances")
    return found


def head_length(sized):
    """The length of rppd body whose resistance equals the two heads of one body, from (ohms, length) pairs on one
    width, fitted as a line."""
    count = len(sized)
    mean_ohms, mean_length = sum(ohms for ohms, _ in sized) / count, sum(length for _, length in sized) / count
    slope = (sum((ohms - mean_ohms) * (length - mean_length) for ohms, length in sized)
             / sum((length - mean_length) ** 2 for _, length in sized))
    return (mean_ohms - slope * mean_length) / slope


def resistor_segments(length, limit, grid, heads=0.0):
    """Equal series segments no longer than limit, each on the grid. Each joint adds a pair of heads, so the
    segments together are shorter than length by heads a joint, which keeps the resistance of the whole."""
    count = math.ceil(round(length / limit, 6))
    piece = round(round((length - (count - 1) * heads) / count / grid) * grid, 6)
    return [piece] * count


def rppd_body(width, length):
    """The device body name of one rppd size, in nm."""
    return f"rppd_w{round(width * 1000)}_l{round(length * 1000)}"


def series_bodies(name, limit, grid, heads=0.0):
    """The rppd bodies of one cell's schematic as drawn, {instance: [(body, width, length), ...]} in series order."""
    found = {}
    for instance in instances(name):
        if instance.model == "rppd":
            width = microns(instance.parameters["w"])
            pieces = resistor_segments(microns(instance.parameters["l"]), limit, grid, heads)
            found[instance.name] = [(rppd_body(width, piece), width, piece) for piece in pieces]
    return found


def cmim_body(width, length):
    """The device body name of one cap_cmim size, in nm."""
    return f"cmim_w{round(width * 1000)}_l{round(length * 1000)}"


def capacitor_body(instance):
    """The body, width and length of one cap_cmim instance."""
    missing = [key for key in ("w", "l") if key not in instance.parameters]
    if missing:
        raise SchematicError(f"{instance.name} has no {' or '.join(missing)}")
    width, length = microns(instance.parameters["w"]), microns(instance.parameters["l"])
    return cmim_body(width, length), width, length


def capacitor_bodies(name):
    """The cap_cmim bodies of one cell's schematic, {instance: (body, width, length)}."""
    return {instance.name: capacitor_body(instance) for instance in instances(name) if instance.model == CAPACITOR}


def emitters(name, folder=CELLS):
    """The npn13G2 emitters of one cell's CDL, one for each unit of Nx."""
    count = 0
    for instance in instances(name, folder):
        if instance.model != "npn13G2":
            continue
        nx = instance.parameters.get("Nx", "1")
        if not re.fullmatch(r"[1-9]\d*", nx):
            raise SchematicError(f"{name}: {instance.name} has Nx={nx!r}, not a whole number of emitters")
        count += int(nx)
    return count


def chip_emitters(counts, limit):
    """The emitters of a chip that holds each cell of `counts` once, refused over the kit's recommended limit."""
    total = sum(counts.values())
    if total > limit:
        raise SchematicError(f"{total} npn13G2 emitters, over the kit's recommended {limit:g} for a chip")
    return total

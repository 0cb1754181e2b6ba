import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal
from itertools import product
from pathlib import Path
from time import monotonic

from clearswing.benches import tail
from clearswing.spice import (CONFIG, SpiceError, cell_names, cell_settings, fixture_lines, level, load_config, marked, run,
                              subcircuit, workers)
from clearswing.views.lef import AbstractError, ports

MODEL = "npn13g2"
CONDUCTING_SHARE = 0.01
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
MARKER = "headroom state"
PRINT_WIDTH = 8

# BIAS CELLS
LOAD_TAILS = (1, 64)
REFERENCE = "XQR"
RUNNING_CURRENT = 20e-6


class HeadroomError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    collector: str
    base: str
    emitter: str


@dataclass(frozen=True)
class Record:
    cell: str
    state: str
    device: str
    vce: float
    vbc: float
    ic: float


@dataclass(frozen=True)
class Cell:
    name: str
    order: tuple
    devices: tuple
    states: tuple
    bias: dict
    fixture: str
    netlist: Path
    source: str = "extraction"
    loads: tuple = ()


# NETLISTS

def instances(lines):
    return [line for line in lines if line.lstrip()[:1].upper() == "X" and MODEL in line.lower().split()]


def read_devices(path, name):
    """The .subckt ports and the npn13G2 instances of one flat extracted cell."""
    path = Path(path)
    if not path.is_file():
        raise HeadroomError(f"{path} is missing; run 'make extract' first")
    text = path.read_text()
    lines = subcircuit(text, name)
    if lines is None:
        raise HeadroomError(f"{path} has no .subckt {name}")

    # Only a flat cell is read, so a device in another subcircuit would go unjudged.
    if len(instances(re.sub(r"\n\+", " ", text).splitlines())) != len(instances(lines)):
        raise HeadroomError(f"{path} holds npn13G2 outside .subckt {name}; the bench reads flat netlists only")

    order = [word for word in lines[0].split()[2:] if "=" not in word]
    found = []
    for line in instances(lines):
        words = line.split()
        if len(words) < 6 or words[5].lower() != MODEL:
            raise HeadroomError(f"{path}: {line.strip()!r} is not an instance 'Xname c b e s npn13G2'")
        found.append(Device(words[0], *words[1:4]))
    if not found:
        raise HeadroomError(f"{path}: .subckt {name} holds no npn13G2")
    names = [device.name.lower() for device in found]
    if len(set(names)) != len(names):
        raise HeadroomError(f"{path}: .subckt {name} names an npn13G2 instance twice")
    return order, tuple(found)


def same_subcircuit(handed, built, name):
    """True when two netlists hold the same .subckt, line for line with spacing ignored."""
    blocks = []
    for path in (handed, built):
        lines = subcircuit(Path(path).read_text(), name)
        if lines is None:
            raise HeadroomError(f"{path} has no .subckt {name}")
        blocks.append([" ".join(line.split()) for line in lines if line.strip()])
    return blocks[0] == blocks[1]


# STATES

def legal_pairs(expression):
    return tuple(re.findall(r"(\w+)\s*\^\s*(\w+)", expression or ""))


def states(pairs, levels, vdd):
    """Every combination of the legal pairs, each pair driven true high and true low, as (label, volts by pin)."""
    choices = []
    for true, complement in pairs:
        true_low, true_high = (level(value, vdd) for value in levels[true])
        complement_low, complement_high = (level(value, vdd) for value in levels[complement])
        choices.append([(f"{true} high", {true: true_high, complement: complement_low}),
                        (f"{true} low", {true: true_low, complement: complement_high})])
    found = []
    for combination in product(*choices):
        label = ", ".join(part for part, _ in combination) or "no inputs"
        found.append((label, {pin: volts for _, drive in combination for pin, volts in drive.items()}))
    return tuple(found)


def load_label(tails):
    return f"{tails} tail" if tails == 1 else f"{tails} tails"


def pattern_path(settings, key, name, root):
    if key not in settings:
        raise HeadroomError(f"the configuration has no {key} pattern for {name}")
    return root / settings[key].replace("{cell}", name)


def describe(name, config, vdd, root=Path(".")):
    settings = cell_settings(config, name)
    schematic = pattern_path(settings, "schematic", name, root)
    try:
        order, directions = ports(schematic, name)
    except AbstractError as error:
        raise HeadroomError(str(error)) from error

    # Netlist source
    if pattern_path(settings, "layout", name, root).is_file():
        netlist, source = root / "build" / "extracted" / f"{name}.spice", "extraction"
    else:
        netlist, source = schematic, "schematic"
    extracted, devices = read_devices(netlist, name)
    if [pin.upper() for pin in extracted] != [pin.upper() for pin in order]:
        raise HeadroomError(f"{netlist}: .subckt {name} ports {' '.join(extracted)} differ from the schematic's {' '.join(order)}")

    # Bias cell under its VBN load
    signals = [pin for pin in order if directions[pin] == "INPUT" and pin != "VBN"]
    if directions.get("VBN") == "OUTPUT":
        if signals:
            raise HeadroomError(f"{name} makes VBN and has the inputs {' '.join(signals)}; the bench judges a bias cell under its load alone")
        settled = tuple((load_label(tails), {}) for tails in LOAD_TAILS)
        return Cell(name, tuple(order), devices, settled, {}, "", netlist, source, LOAD_TAILS)

    # Inputs and their drive
    pairs = legal_pairs(settings.get("legal")) if signals else ()
    if signals and not pairs:
        raise HeadroomError(f"{name}: legal = {settings.get('legal')!r} names no input pair as 'A ^ A_N'")
    levels = settings.get("levels", {})
    paired = [pin for pair in pairs for pin in pair]
    for pin in paired:
        if pin not in signals:
            raise HeadroomError(f"{name}: the legal pair names {pin}, which is not a signal input")
        if pin not in levels:
            raise HeadroomError(f"{name}: no levels for the input {pin}")
    for pin in signals:
        if pin not in paired:
            raise HeadroomError(f"{name}: the input {pin} is neither in a legal pair nor VBN")

    fixture = settings.get("fixture", "")
    bias = {}
    for pin in order:
        if directions[pin] != "INPUT" or pin in paired:
            continue
        value = settings.get("bias", {}).get(pin, "open")
        if value != "open":
            bias[pin] = level(value, vdd)
        elif not re.search(rf"\b{re.escape(pin)}\b", fixture, re.I):
            raise HeadroomError(f"{name}: nothing drives {pin}, which bias leaves open and the fixture does not name")
    return Cell(name, tuple(order), devices, states(pairs, levels, vdd), bias, fixture, netlist, source)


# DECKS

def node(cell, name):
    """The top-level vector name of a node of the cell's subcircuit."""
    pins = {pin.lower() for pin in cell.order}
    return f"v({name.lower()})" if name.lower() in pins else f"v(xdut.{name.lower()})"


def current(device):
    return f"@q.xdut.{device.name.lower()}.qnpn13g2[ic]"


def vectors(cell):
    names = [node(cell, terminal) for device in cell.devices for terminal in (device.collector, device.base, device.emitter)]
    names += [current(device) for device in cell.devices]
    return list(dict.fromkeys(names))


def load(tails):
    # One instance with a multiplier stands for the tails, because 64 separate instances took ngspice ten
    # seconds to converge at slow, 125 C and 3.135 V. Both gave the same VBN within 10 nV.
    return [f"vload load_c 0 {{{tail.COLLECTOR}}}", *tail.tails("load", "vbn", "load_c", "vee", tails)]


def deck(cell, header, states, tails=0, klu=False):
    lines = [
        f"* headroom of {cell.name}",
        f".include {Path(header).resolve()}",
        f".include {Path(cell.netlist).resolve()}",
        "",
        f"xdut {' '.join(pin.lower() for pin in cell.order)} {cell.name}",
        "vvcc vcc 0 {vdd}",
        "vvee vee 0 0",
        *fixture_lines(cell.fixture),
    ]
    lines += [f"vbias_{pin.lower()} {pin.lower()} 0 {volts:.6g}" for pin, volts in cell.bias.items()]
    _, first = states[0]
    lines += [f"vin_{pin.lower()} {pin.lower()} 0 {volts:.6g}" for pin, volts in first.items()]
    lines += load(tails) if tails else []

    names = vectors(cell)
    lines += ["", *([".option klu"] if klu else []), ".control", "set num_threads=1", "option numdgt=9"]
    for index, (_, drive) in enumerate(states):
        lines += [f"alter vin_{pin.lower()} dc={volts:.6g}" for pin, volts in drive.items()]
        lines += ["op", f"echo {MARKER} {index}"]
        lines += [f"print {' '.join(names[start:start + PRINT_WIDTH])}" for start in range(0, len(names), PRINT_WIDTH)]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# OUTPUT

def parse(output, names, count):
    """The printed values of every state, each name exactly once a state and finite."""
    try:
        return list(marked(output, MARKER, list(range(count)), names, "state").values())
    except SpiceError as error:
        raise HeadroomError(str(error)) from error


def records(cell, states, values):
    found = []
    for (label, _), state in zip(states, values):
        for device in cell.devices:
            collector, base, emitter = (state[node(cell, terminal)] for terminal in (device.collector, device.base, device.emitter))
            found.append(Record(cell.name, label, device.name, collector - emitter, base - collector, state[current(device)]))
    return found


def solve(cell, states, header, folder, tails=0):
    # An idle branch of csw_mux4_100 left one state without a solution with ngspice's own sparse solver at typ,
    # 125 C and 3.135 V, and KLU failed on others at 3.465 V. A cell whose run fails is solved once more with KLU,
    # which agreed with the sparse solver within 0.1 uV on every state that both solved.
    try:
        output = run(deck(cell, header, states, tails), folder, "headroom.sp")
    except SpiceError:
        folder = Path(folder) / "klu"
        try:
            output = run(deck(cell, header, states, tails, klu=True), folder, "headroom.sp")
        except SpiceError as error:
            raise HeadroomError(f"{cell.name}: {error}") from error
    try:
        return records(cell, states, parse(output, vectors(cell), len(states)))
    except HeadroomError as error:
        raise HeadroomError(f"{cell.name}: {error} (see {Path(folder) / 'ngspice.out'})") from error


def check_running(cell, found):
    """Refuses a bias cell whose operating point is the dead state, which has no headroom to judge."""
    for label, _ in cell.states:
        reference = next((record for record in found if record.state == label and record.device.upper() == REFERENCE), None)
        if reference is None:
            raise HeadroomError(f"{cell.name} has no npn13G2 {REFERENCE} to show that it is running")
        if not reference.ic >= RUNNING_CURRENT:
            raise HeadroomError(f"{cell.name}: {REFERENCE} carries {reference.ic * 1e6:.3g} uA with {label}, "
                                f"under the {RUNNING_CURRENT * 1e6:.0f} uA of a running cell; the operating point is the dead state")


def simulate(cell, header, folder):
    """Every input state of a logic cell in one ngspice process, each load of a bias cell in one of its own."""
    if not cell.loads:
        return solve(cell, cell.states, header, folder)
    found = []
    for state, tails in zip(cell.states, cell.loads):
        found += solve(cell, [state], header, Path(folder) / f"tails_{tails}", tails)
    check_running(cell, found)
    return found


# FIGURES

def reduce(found):
    """The three headroom figures and each cell's worst devices as (highest Vce, lowest conducting Vce, highest Vbc)."""
    if not found:
        raise HeadroomError("no npn13G2 was simulated")
    tails = {}
    for record in found:
        key = (record.cell, record.state)
        tails[key] = max(tails.get(key, -math.inf), record.ic)
    for (cell, state), largest in tails.items():
        if not largest > 0:
            raise HeadroomError(f"{cell} carries no collector current with {state}")
    conducting = [record for record in found if record.ic >= CONDUCTING_SHARE * tails[(record.cell, record.state)]]

    worst = {}
    for cell in dict.fromkeys(record.cell for record in found):
        mine = [record for record in found if record.cell == cell]
        worst[cell] = (max(mine, key=lambda record: record.vce),
                       min((record for record in conducting if record.cell == cell), key=lambda record: record.vce),
                       max(mine, key=lambda record: record.vbc))
    figures = {
        "vce_max_v": max(high.vce for high, _, _ in worst.values()),
        "vce_min_v": min(low.vce for _, low, _ in worst.values()),
        "vbc_max_v": max(forward.vbc for _, _, forward in worst.values()),
    }
    return figures, worst


def outward(value, rounding):
    """Four decimals, rounded away from the limit so a figure never passes by rounding."""
    return f"{Decimal(repr(float(value))).quantize(Decimal('0.0001'), rounding=rounding)}"


def origin(cell):
    """Where a cell's netlist came from, in words that signoff does not read as a figure."""
    if cell.source == "schematic":
        return f"{cell.name}: schematic {cell.netlist}, no layout yet"
    return f"{cell.name}: extraction {cell.netlist}"


def report(figures, worst, cells=()):
    up, down = ROUND_CEILING, ROUND_FLOOR
    lines = [origin(cell) for cell in cells]
    for cell, (high, low, forward) in worst.items():
        lines.append(f"{cell}: vce max {outward(high.vce, up)} V {high.device} ({high.state}), "
                     f"vce min {outward(low.vce, down)} V {low.device} ({low.state}), "
                     f"vbc max {outward(forward.vbc, up)} V {forward.device} ({forward.state})")
    lines += [f"vce_max_v = {outward(figures['vce_max_v'], up)}",
              f"vce_min_v = {outward(figures['vce_min_v'], down)}",
              f"vbc_max_v = {outward(figures['vbc_max_v'], up)}"]
    return lines


# BENCH

def bench(config_path, environment, root=Path(".")):
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise HeadroomError(f"{', '.join(missing)} not set; the bench runs under 'signoff sim'")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError as error:
        raise HeadroomError(f"SIGNOFF_VDD={environment['SIGNOFF_VDD']!r} is not a number") from error
    header, handed = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    for path in (header, handed):
        if not path.is_file():
            raise HeadroomError(f"{path} is missing")

    config = load_config(config_path)
    cells = [describe(name, config, vdd, root) for name in cell_names(config)]

    # Handed netlist against the build
    names = re.findall(r"^\.subckt\s+(\S+)", handed.read_text(), re.M | re.I)
    if len(names) != 1:
        raise HeadroomError(f"{handed} holds {len(names)} subcircuits, expected the bench's own cell alone")
    own = next((cell for cell in cells if cell.name.lower() == names[0].lower()), None)
    if own is None:
        raise HeadroomError(f"{handed} holds {names[0]}, which is not a cell of {config_path}")
    if not same_subcircuit(handed, own.netlist, own.name):
        raise HeadroomError(f"{handed} differs from {own.netlist}; the extraction is stale")

    folder = Path(environment["SIGNOFF_DIR"])
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(simulate, cell, header, folder / cell.name) for cell in cells]
        found = [record for future in futures for record in future.result()]
    return (*reduce(found), cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clearswing.benches.headroom")
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)
    started = monotonic()
    try:
        figures, worst, cells = bench(args.config, os.environ)
    except (HeadroomError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in report(figures, worst, cells):
        print(line)
    print(f"headroom: {len(worst)} cells simulated in {monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from decimal import ROUND_CEILING, Decimal
from pathlib import Path
from time import monotonic

from clearswing import template
from clearswing.template import OP_OPTIONS
from clearswing.benches import tail
from clearswing.benches.headroom import Device
from clearswing.characterise import CharacteriseError, read_wrdata
from clearswing.spice import SpiceError, length, marked, run, subcircuit, tail_device, workers

CELL = "csw_bias"
PORTS = ("VBN", "VCC", "VEE")
BUF_PORTS = ("A", "A_N", "X", "X_N", "VBN", "VCC", "VEE")
OUTPUTS = ("X", "X_N")
OPTIONS = tuple(template.OPTIONS)
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

REFERENCE_SPLIT = 0.01  # between the XRREF lengths of two cells on one VBN net

# SIMULATOR OPTIONS
TRAN_OPTIONS = "method=gear reltol=1e-4"  # of the transients in the startup and sharing benches
MARKER = "bias point"


class BiasError(Exception):
    pass


@dataclass(frozen=True)
class BiasCell:
    path: Path
    ports: tuple
    lines: tuple
    reference: int  # line of the reference resistor
    reference_length: float
    qr: Device
    qf: Device


@dataclass(frozen=True)
class Load:
    name: str
    cells: int  # bias cells on the VBN net
    extra: int
    about: str


LOADS = (
    Load("t1", 1, 0, "the buffer alone on one bias cell"),
    Load("t64", 1, 63, "the buffer and 63 extra tails on one bias cell"),
    Load("t128", 2, 127, "the buffer and 127 extra tails on two bias cells"),
)
# XRREF of each cell on the net as a share of the drawn length, the shorter first and then the longer first
SHORTER, LONGER = 1 - REFERENCE_SPLIT / 2, 1 + REFERENCE_SPLIT / 2
ORDERS = {"a": (SHORTER, LONGER), "b": (LONGER, SHORTER)}
DROOP_OPTION = 200
BAND_GAP_NET = "n"  # bottom of the band-gap core, V_BG under VCC


# NETLISTS

def instance(lines, name):
    """The words of the one instance line with this name."""
    found = [line.split() for line in lines if line.split() and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise BiasError(f"{'no' if not found else 'more than one'} instance {name}")
    return found[0]


def npn(lines, name):
    words = instance(lines, name)
    if len(words) < 6 or words[5].lower() != "npn13g2":
        raise BiasError(f"{name} is not an instance 'Xname c b e s npn13G2'")
    return Device(words[0], *words[1:4])


def read_bias(path):
    """The csw_bias subcircuit, with its reference resistor between VCC and S, and XQR and XQF checked against LOC."""
    path = Path(path)
    if not path.is_file():
        raise BiasError(f"{path} is missing")
    text = path.read_text()
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    if [name.lower() for name in names] != [CELL]:
        raise BiasError(f"{path} holds {', '.join(names) or 'no subcircuit'}, expected .subckt {CELL} alone")
    lines = subcircuit(text, CELL)
    if lines is None:
        raise BiasError(f"{path} has no .ends for .subckt {CELL}")
    ports = tuple(word for word in lines[0].split()[2:] if "=" not in word)
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise BiasError(f"{path}: .subckt {CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")

    try:
        # The reference resistor is found by its nets, because an extraction renumbers resistors but keeps net names.
        found = [index for index, line in enumerate(lines[1:], 1) if len(line.split()) >= 5
                 and line.split()[4].lower() == "rppd" and {word.upper() for word in line.split()[1:3]} == {"VCC", "S"}]
        if len(found) != 1:
            raise BiasError(f"{len(found) or 'no'} rppd between VCC and S, where the reference resistor XRREF belongs")
        reference = found[0]
        words = lines[reference].split()
        parameters = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
        if "l" not in parameters:
            raise BiasError(f"the reference resistor {words[0]} has no length")
        qr, qf = npn(lines, "XQR"), npn(lines, "XQF")
        if qr.base.upper() != "LOC":
            raise BiasError(f"the base of XQR is on {qr.base}, not LOC")
        if qf.emitter.upper() != "LOC":
            raise BiasError(f"the emitter of XQF is on {qf.emitter}, not LOC")
        return BiasCell(path, ports, tuple(lines), reference, length(parameters["l"]), qr, qf)
    except (BiasError, SpiceError) as error:
        raise BiasError(f"{path}: .subckt {CELL}: {error}") from error


@dataclass(frozen=True)
class Buffer:
    path: Path
    name: str
    ports: tuple
    tail: str  # instance name of the tail npn13G2
    loads: tuple  # words of the rppd instance from VCC to each of OUTPUTS


def read_buffer(path, name):
    """An extracted csw_buf with its port order, its tail device and its two load resistors."""
    path = Path(path)
    if not path.is_file():
        raise BiasError(f"{path} is missing; run 'make extract' first")
    lines = subcircuit(path.read_text(), name)
    if lines is None:
        raise BiasError(f"{path} has no .subckt {name}")
    ports = tuple(word for word in lines[0].split()[2:] if "=" not in word)
    if sorted(port.upper() for port in ports) != sorted(BUF_PORTS):
        raise BiasError(f"{path}: .subckt {name} has ports {' '.join(ports)}, expected {' '.join(BUF_PORTS)}")

    loads = {pin: [] for pin in OUTPUTS}
    for words in (line.split() for line in lines[1:-1]):
        if len(words) >= 5 and words[4].lower() == "rppd":
            for pin in OUTPUTS:
                if sorted(word.upper() for word in words[1:3]) == sorted(("VCC", pin)):
                    loads[pin].append(words)
    for pin, found in loads.items():
        if len(found) != 1:
            raise BiasError(f"{path}: .subckt {name} has {len(found) or 'no'} rppd between VCC and {pin}, expected one")
    try:
        device = tail_device(path)
    except SpiceError as error:
        raise BiasError(str(error)) from error
    return Buffer(path, name, ports, device, tuple(loads[pin][0] for pin in OUTPUTS))


def call(name, ports, nets, subckt):
    return f"{name} {' '.join(nets[port.upper()] for port in ports)} {subckt}"


# REFERENCE SPLIT

def reference_parameter(index):
    return f"lref_{index}"


def variants(cell, count):
    """Copies of the cell named csw_bias_0, _1 and on, each with its XRREF length on a parameter of its own."""
    drawn = " ".join(f"{reference_parameter(index)}={cell.reference_length:.6g}" for index in range(count))
    lines = [f".param {drawn}"]
    for index in range(count):
        copy = list(cell.lines)
        copy[0] = re.sub(rf"^(\.subckt\s+){CELL}\b", rf"\g<1>{CELL}_{index}", copy[0], flags=re.I)
        copy[-1] = ".ends"
        copy[cell.reference] = re.sub(r"\bl=\S+", f"l={{{reference_parameter(index)}}}", copy[cell.reference],
                                      flags=re.I)
        lines += ["", *copy]
    return lines


def reorder(cell, shares):
    """Control lines that set each copy's XRREF to its share of the drawn length and re-read the circuit."""
    lines = [f"alterparam {reference_parameter(index)}={cell.reference_length * share:.6g}"
             for index, share in enumerate(shares)]
    return lines + ["reset"]


# CIRCUITS

def load_copies(buffer):
    """Each load resistor of the buffer alone, its VCC end on vdd, its output end one swing lower and its third
    terminal on 0, with the sources whose currents give its resistance."""
    lines = []
    for index, words in enumerate(buffer.loads):
        top, bottom = f"rl{index}_vcc", f"rl{index}_out"
        nets = [top if word.upper() == "VCC" else bottom for word in words[1:3]]
        lines += [f"vrl{index} {top} 0 {{vdd}}",
                  f"vrl{index}_out {bottom} 0 {{vdd - {template.SWING:g}}}",
                  f"xrl{index} {' '.join(nets)} 0 {' '.join(words[4:])}"]
    return lines


def circuit(bench, option, load):
    """One csw_buf with its own VCC source, the extra tails and the bias cells, all on VBN, and beside them the
    buffer's two load resistors alone."""
    buffer = bench.bufs[option]
    lines = [f".include {path.resolve()}" for path in (bench.header, bench.cell.path, buffer.path)]
    if load.cells > 1:
        lines += ["", *variants(bench.cell, load.cells)]
    lines += ["",
              "vvcc vcc 0 {vdd}",
              "vbuf vccbuf 0 {vdd}",
              "va a 0 {vdd}",
              f"van a_n 0 {{vdd - {template.SWING:g}}}"]
    for index in range(load.cells):
        subckt = CELL if load.cells == 1 else f"{CELL}_{index}"
        lines.append(call(f"xbias{index}", bench.cell.ports, {"VBN": "vbn", "VCC": "vcc", "VEE": "0"}, subckt))
    nets = {"A": "a", "A_N": "a_n", "X": "x", "X_N": "x_n", "VBN": "vbn", "VCC": "vccbuf", "VEE": "0"}
    lines.append(call("xbuf", buffer.ports, nets, buffer.name))
    if load.extra:
        lines.append(f"vtail tc 0 {{{tail.COLLECTOR}}}")
        lines += tail.tails("t", "vbn", "tc", "0", load.extra)
    return [*lines, "", *load_copies(buffer)]


def vectors(buffer):
    found = {"tail": f"@q.xbuf.{buffer.tail}.qnpn13g2[ic]", "x": "v(x)", "x_n": "v(x_n)",
             "vbn": "v(vbn)", "icc": "i(vvcc)", "vcc": "v(vcc)", "band_gap": f"v(xbias0.{BAND_GAP_NET})"}
    found.update({f"rl{index}": f"i(vrl{index})" for index in range(len(buffer.loads))})
    return found


def deck(bench, option, load):
    """Every XRREF order of one load in one ngspice process, each solved as a DC operating point."""
    names = list(vectors(bench.bufs[option]).values())
    lines = [f"* csw_buf_{option} with {load.about}", *circuit(bench, option, load), "",
             f".options {OP_OPTIONS}", ".control", "set num_threads=1", "option numdgt=9"]
    for name, shares in point_names(load).items():
        lines += [] if shares is None else reorder(bench.cell, shares)
        lines += ["op", f"echo {MARKER} {name}", f"print {' '.join(names)}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# OUTPUT

def waveform(path, names):
    try:
        return read_wrdata(path, names)
    except CharacteriseError as error:
        raise BiasError(str(error)) from error


def parse(output, names, points):
    """The printed values of every point, each name exactly once a point and finite."""
    try:
        return marked(output, MARKER, list(points), names, "point")
    except SpiceError as error:
        raise BiasError(str(error)) from error


def measure(label, value, names):
    """Tail current, R_L as the mean of both load resistors, output difference, VBN, the bias supply current and
    the first bias cell's V_BG."""
    resistors = []
    for index, pin in enumerate(OUTPUTS):
        current = -value[names[f"rl{index}"]]
        if not current > 0:
            raise BiasError(f"point {label}: the copy of the load resistor to {pin} carries {current:.4g} A")
        resistors.append(template.SWING / current)
    return {"tail": value[names["tail"]], "load": sum(resistors) / len(resistors),
            "outputs": value[names["x"]] - value[names["x_n"]], "vbn": value[names["vbn"]],
            "icc": -value[names["icc"]], "vbg": value[names["vcc"]] - value[names["band_gap"]]}


# SIMULATIONS

@dataclass(frozen=True)
class Bench:
    header: Path
    cell: BiasCell
    bufs: dict  # extracted csw_buf of each option
    folder: Path


def prepare(header, netlist, folder, root=Path(".")):
    header = Path(header)
    if not header.is_file():
        raise BiasError(f"{header} is missing")
    cell = read_bias(netlist)
    bufs = {option: read_buffer(Path(root) / "build" / "extracted" / f"csw_buf_{option}.spice", f"csw_buf_{option}")
            for option in OPTIONS}
    return Bench(header, cell, bufs, Path(folder))


def point_names(load):
    """The figure name of each operating point of a load, with the XRREF order of each."""
    if load.cells == 1:
        return {load.name: None}
    return {f"{load.name}{order}": shares for order, shares in ORDERS.items()}


def operating_points(bench, option, load):
    """Every XRREF order of one load with one option, in one ngspice process of its own."""
    folder = bench.folder / f"{load.name}_{option}"
    names = vectors(bench.bufs[option])
    try:
        output = run(deck(bench, option, load), folder, "load.sp")
        values = parse(output, names.values(), point_names(load))
        return {(label, option): measure(label, value, names) for label, value in values.items()}
    except (BiasError, SpiceError) as error:
        raise BiasError(f"csw_buf_{option} with {load.about}: {error} (see {folder / 'ngspice.out'})") from error


# FIGURES

def reduce(points):
    """The judged figures, then those quoted in the documentation, each as (name, value, judged)."""
    for (name, option), point in points.items():
        if not point["tail"] > 0:
            raise BiasError(f"csw_buf_{option} with load {name} carries {point['tail']:.4g} A")
    tail_errors = {option: abs(points["t1", option]["tail"] / template.OPTIONS[option].tail_a - 1) * 100
                   for option in OPTIONS}
    swing_errors = {key: abs(point["tail"] * point["load"] / template.SWING - 1) * 100 for key, point in points.items()}
    droop = abs(points["t1", DROOP_OPTION]["vbn"] - points["t64", DROOP_OPTION]["vbn"]) * 1e3
    figures = [
        ("tail_error_pct", max(tail_errors.values()), True),
        ("swing_error_pct", max(swing_errors.values()), True),
        ("vbn_droop_mv", droop, True),
    ]
    names = [name for load in LOADS for name in point_names(load)]
    for option in OPTIONS:
        figures.append((f"load_{option:03d}_ohm", points["t1", option]["load"], False))
        for name in names:
            point = points[name, option]
            figures += [(f"tail_{option:03d}_{name}_ua", point["tail"] * 1e6, False),
                        (f"swing_{option:03d}_{name}_mv", point["tail"] * point["load"] * 1e3, False),
                        (f"outputs_{option:03d}_{name}_mv", point["outputs"] * 1e3, False)]
    figures += [(f"vbn_{name}_mv", points[name, DROOP_OPTION]["vbn"] * 1e3, False) for name in names]
    figures.append(("icc_ua", points["t1", DROOP_OPTION]["icc"] * 1e6, False))
    figures.append(("vbg_mv", points["t1", DROOP_OPTION]["vbg"] * 1e3, False))
    return figures


def report(figures):
    """Figure lines, the judged ones rounded up so that rounding never passes one."""
    lines = []
    for name, value, judged in figures:
        if not math.isfinite(value):
            raise BiasError(f"{name} is {value}")
        if judged:
            lines.append(f"{name} = {Decimal(repr(float(value))).quantize(Decimal('0.0001'), rounding=ROUND_CEILING)}")
        else:
            lines.append(f"{name} = {float(value):.4f}")
    return lines


# BENCH

def bench(environment, root=Path(".")):
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise BiasError(f"{', '.join(missing)} not set; the bench runs under 'signoff sim'")
    setup = prepare(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], environment["SIGNOFF_DIR"], root)

    # The largest loads start first.
    jobs = sorted(((load, option) for load in LOADS for option in OPTIONS), key=lambda job: -job[0].extra)
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(operating_points, setup, option, load) for load, option in jobs]
        points = {}
        for future in futures:
            points.update(future.result())
    return reduce(points)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clearswing.benches.bias")
    parser.parse_args(argv)
    started = monotonic()
    try:
        lines = report(bench(os.environ))
    except (BiasError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"bias: {len(LOADS) * len(OPTIONS)} loads simulated in {monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

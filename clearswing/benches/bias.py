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

import numpy as np

from clearswing import template
from clearswing.benches import tail
from clearswing.benches.headroom import Device
from clearswing.characterise import CharacteriseError, read_wrdata
from clearswing.spice import NUMBER, SpiceError, run, subcircuit, workers

CELL = "csw_bias"
PORTS = ("VBN", "VCC", "VEE")
BUF_PORTS = ("A", "A_N", "X", "X_N", "VBN", "VCC", "VEE")
OPTIONS = tuple(template.OPTIONS)
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

REFERENCE_SPLIT = 0.01  # between the XRREF lengths of two cells on one VBN net

# POWER-UP RAMP
RAMP = 100e-9
RUN = 3e-6
# The step is held at 0.1 ns. Larger steps met 'timestep too small' after a self-heating NaN while the
# band gap starts: 1 ns and 0.5 ns in the power-up ramps, 0.2 ns and 0.25 ns with two cells at typ 0 C 3.465 V.
MAX_STEP = 0.1e-9
TRAN_OPTIONS = "method=gear reltol=1e-4"
SETTLE_BAND = 0.01
SETTLED_SHARE = 0.5  # of the run, by which the current must have entered its band for good
DRIFT = 0.002  # of the final current, over the rest of the run

# OPERATING POINTS
# The DC operating point needed gmin stepping in most loads, stalled with Sparse 1.3 and failed with KLU in
# others, so every point is instead the end of a power-up ramp, taken once it has stopped moving.
POINT_RUN = 0.4e-6
QUIET_SHARE = 0.2  # of the run, over which no vector may move
QUIET = 1e-5
QUIET_FLOOR = 1e-12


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
RAMPED = ("t1", "t64")
SETTLE_OPTION = 200


# NETLISTS

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def length(text):
    found = re.fullmatch(rf"({NUMBER})([munp]?)", text.strip().lower())
    if not found:
        raise BiasError(f"unreadable length {text!r}")
    return float(found[1]) * SCALE[found[2]]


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
    except BiasError as error:
        raise BiasError(f"{path}: .subckt {CELL}: {error}") from error


def buf_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise BiasError(f"{path} is missing; run 'make extract' first")
    lines = subcircuit(path.read_text(), name)
    if lines is None:
        raise BiasError(f"{path} has no .subckt {name}")
    ports = tuple(word for word in lines[0].split()[2:] if "=" not in word)
    if sorted(port.upper() for port in ports) != sorted(BUF_PORTS):
        raise BiasError(f"{path}: .subckt {name} has ports {' '.join(ports)}, expected {' '.join(BUF_PORTS)}")
    return ports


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

def source(name, plus, volts):
    """A supply from ground, ramped from 0 V over RAMP."""
    return f"{name} {plus} 0 pwl(0 0 {RAMP:g} {{{volts}}})"


def circuit(bench, option, load):
    """One csw_buf with its own VCC source, the extra tails and the bias cells, all on VBN."""
    buf, (netlist, buf_order) = f"csw_buf_{option}", bench.bufs[option]
    lines = [f".include {path.resolve()}" for path in (bench.header, bench.cell.path, netlist)]
    if load.cells > 1:
        lines += ["", *variants(bench.cell, load.cells)]
    lines += ["",
              source("vvcc", "vcc", "vdd"),
              source("vbuf", "vccbuf", "vdd"),
              source("va", "a", "vdd"),
              source("van", "a_n", f"vdd - {template.SWING:g}")]
    for index in range(load.cells):
        subckt = CELL if load.cells == 1 else f"{CELL}_{index}"
        lines.append(call(f"xbias{index}", bench.cell.ports, {"VBN": "vbn", "VCC": "vcc", "VEE": "0"}, subckt))
    nets = {"A": "a", "A_N": "a_n", "X": "x", "X_N": "x_n", "VBN": "vbn", "VCC": "vccbuf", "VEE": "0"}
    lines.append(call("xbuf", buf_order, nets, buf))
    if load.extra:
        lines.append(source("vtail", "tc", tail.COLLECTOR))
        lines += tail.tails("t", "vbn", "tc", "0", load.extra)
    return lines


# TRANSIENTS

def transient(lines, points, vectors, stop, folder, name):
    """Each point's control lines and then a transient, all in one ngspice process, and each point's waveforms."""
    deck = [*lines, "", f".options {TRAN_OPTIONS}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=9"]
    for index, commands in enumerate(points):
        # A reset empties the save list, so each point saves its vectors again.
        deck += [*commands, f"save {' '.join(vectors)}", f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}",
                 f"wrdata point{index}.txt {' '.join(vectors)}", "destroy all"]
    deck += ["quit", ".endc", ".end", ""]
    folder = Path(folder)
    for stale in folder.glob("point*.txt"):
        stale.unlink()
    try:
        run("\n".join(deck), folder, name)
        return [waveform(folder / f"point{index}.txt", vectors) for index in range(len(points))]
    except (BiasError, SpiceError) as error:
        raise BiasError(f"{error} (see {folder / 'ngspice.out'})") from error


def final(found, vectors):
    """The last value of every vector, once none has moved over the late part of the run."""
    time = found["time"]
    late = time >= time[-1] - QUIET_SHARE * (time[-1] - time[0])
    values = {}
    for name in vectors:
        wave = found[name][late]
        end = float(wave[-1])
        if wave.max() - wave.min() > QUIET * abs(end) + QUIET_FLOOR:
            raise BiasError(f"{name} still moves by {wave.max() - wave.min():.3g} over the last "
                            f"{QUIET_SHARE * (time[-1] - time[0]) * 1e9:.0f} ns")
        values[name] = end
    return values


def waveform(path, names):
    try:
        return read_wrdata(path, names)
    except CharacteriseError as error:
        raise BiasError(str(error)) from error


def settling(time, values, band=SETTLE_BAND):
    """The last time at which the waveform lies outside a band about its final value, by linear interpolation."""
    end = float(values[-1])
    if not end > 0:
        raise BiasError(f"the final current is {end:.4g} A")
    deviation = values - end
    outside = np.nonzero(np.abs(deviation) > band * end)[0]
    if not len(outside):
        return float(time[0])
    index = outside[-1]
    edge = math.copysign(band * end, deviation[index])
    share = (deviation[index] - edge) / (deviation[index] - deviation[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def settled(time, values, start=None):
    """The settling time from the start, once the current has entered its band within the first part of the
    window and stopped drifting over the rest."""
    start = time[0] if start is None else start
    keep = time >= start
    time, values = time[keep], values[keep]
    found = settling(time, values)
    stop = start + SETTLED_SHARE * (time[-1] - start)
    if found > stop:
        raise BiasError(f"the current is outside {SETTLE_BAND:.0%} of its final value until {found * 1e9:.1f} ns, "
                        f"past {stop * 1e9:.0f} ns of a window ending at {time[-1] * 1e9:.0f} ns")
    late = values[time >= stop]
    if late.max() - late.min() > DRIFT * values[-1]:
        raise BiasError(f"the current still drifts by {(late.max() - late.min()) / values[-1]:.2%} "
                        f"after {stop * 1e9:.0f} ns")
    return found - start


# SIMULATIONS

@dataclass(frozen=True)
class Bench:
    header: Path
    cell: BiasCell
    bufs: dict  # extracted netlist and port order of each option
    folder: Path


def prepare(header, netlist, folder, root=Path(".")):
    header = Path(header)
    if not header.is_file():
        raise BiasError(f"{header} is missing")
    cell = read_bias(netlist)
    bufs = {}
    for option in OPTIONS:
        path = Path(root) / "build" / "extracted" / f"csw_buf_{option}.spice"
        bufs[option] = (path, buf_ports(path, f"csw_buf_{option}"))
    return Bench(header, cell, bufs, Path(folder))


def point_names(load):
    """The figure name of each operating point of a load, with the XRREF order of each."""
    if load.cells == 1:
        return {load.name: None}
    return {f"{load.name}{order}": shares for order, shares in ORDERS.items()}


VECTORS = {"tail": "i(vbuf)", "x": "v(x)", "x_n": "v(x_n)", "vbn": "v(vbn)", "icc": "i(vvcc)"}


def operating_points(bench, option, load):
    """Every XRREF order of one load with one option, each at the end of its own ramp, in one ngspice process,
    and the settling time of the tail current where the load is one of RAMPED."""
    points = point_names(load)
    commands = [[] if shares is None else reorder(bench.cell, shares) for shares in points.values()]
    timed = load.name in RAMPED and option == SETTLE_OPTION
    folder = bench.folder / f"{load.name}_{option}"
    lines = [f"* csw_buf_{option} with {load.about}", *circuit(bench, option, load)]
    waves = transient(lines, commands, list(VECTORS.values()), RUN if timed else POINT_RUN, folder, "load.sp")
    found = {}
    for name, wave in zip(points, waves):
        try:
            value = final(wave, VECTORS.values())
        except BiasError as error:
            raise BiasError(f"csw_buf_{option} with {load.about}: {error} (see {folder})") from error
        found[name, option] = {"tail": -value[VECTORS["tail"]], "swing": value[VECTORS["x"]] - value[VECTORS["x_n"]],
                               "vbn": value[VECTORS["vbn"]], "icc": -value[VECTORS["icc"]]}
    if not timed:
        return found, None
    try:
        return found, settled(waves[0]["time"], -waves[0][VECTORS["tail"]])
    except BiasError as error:
        raise BiasError(f"power-up of csw_buf_{option} with {load.about}: {error} (see {folder})") from error


# FIGURES

def reduce(points, settling_times):
    """The judged figures, then those quoted in the documentation, each as (name, value, judged)."""
    for (name, option), point in points.items():
        if not point["tail"] > 0:
            raise BiasError(f"csw_buf_{option} with load {name} carries {point['tail']:.4g} A")
    tail_errors = {option: abs(points["t1", option]["tail"] / template.OPTIONS[option].tail_a - 1) * 100
                   for option in OPTIONS}
    swing_errors = {key: abs(point["swing"] / template.SWING - 1) * 100 for key, point in points.items()}
    figures = [
        ("tail_error_pct", max(tail_errors.values()), True),
        ("swing_error_pct", max(swing_errors.values()), True),
        ("vbn_droop_mv", abs(points["t1", SETTLE_OPTION]["vbn"] - points["t64", SETTLE_OPTION]["vbn"]) * 1e3, True),
        ("settle_ns", max(settling_times[name] for name in RAMPED) * 1e9, True),
    ]
    names = [name for load in LOADS for name in point_names(load)]
    for option in OPTIONS:
        figures += [(f"tail_{option:03d}_{name}_ua", points[name, option]["tail"] * 1e6, False) for name in names]
        figures += [(f"swing_{option:03d}_{name}_mv", points[name, option]["swing"] * 1e3, False) for name in names]
    figures += [(f"vbn_{name}_mv", points[name, SETTLE_OPTION]["vbn"] * 1e3, False) for name in names]
    figures.append(("icc_ua", points["t1", SETTLE_OPTION]["icc"] * 1e6, False))
    figures += [(f"settle_{name}_ns", settling_times[name] * 1e9, False) for name in RAMPED]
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

    # The longest runs start first.
    jobs = sorted(((load, option) for load in LOADS for option in OPTIONS),
                  key=lambda job: (job[0].name not in RAMPED or job[1] != SETTLE_OPTION, -job[0].extra))
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [(load, pool.submit(operating_points, setup, option, load)) for load, option in jobs]
        points, settling_times = {}, {}
        for load, future in futures:
            found, settle = future.result()
            points.update(found)
            if settle is not None:
                settling_times[load.name] = settle
    return reduce(points, settling_times)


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

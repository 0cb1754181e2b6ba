import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy as np

from clearswing import template
from clearswing.benches import tail
from clearswing.benches.bias import CELL, ORDERS, TRAN_OPTIONS, BiasError, call, read_bias, reorder, variants, waveform
from clearswing.benches.bias import report as bias_report
from clearswing.benches.sharing import VEE_OFFSET
from clearswing.spice import CONFIG, Point, SpiceError, bench_points, load_config, run, workers

BENCH = "startup"  # the [[bench]] name that signoff gives this module's figures
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
PROBE_OPTION = 200
NOMINAL = template.OPTIONS[PROBE_OPTION].tail_a
NOMINAL_BAND = 0.15

# POWER-UP
POWER_UP = 100e-9
POWER_UP_RUN = 2e-6
# A 0.5 ns step gave the settling times of a 0.1 ns step within 0.01 ns at four times less CPU.
POWER_UP_STEP = 0.5e-9
SETTLE_BAND = 0.01

# SLOW RAMP AND DIP
SLOW_RAMP = 1e-3
SLOW_STEP = 1e-6
# A tighter truncation-error bound than the default keeps ngspice from stepping over the start-up on the slow ramps.
SLOW_OPTIONS = f"{TRAN_OPTIONS} trtol=1"
DIP_LOW = 2.0
DIP_HOLD = 10e-6  # at the bottom of the range before the dip, long enough to settle


class StartupError(Exception):
    pass


@dataclass(frozen=True)
class Load:
    name: str
    supply: str  # dc, power_up, ramp or dip
    cells: int
    tails: int  # test tails on VBN, the probe among them
    order: str = ""  # of the XRREF split between two cells
    about: str = ""


LOADS = (
    Load("t1", "power_up", 1, 1, about="one tail, VCC ramped in 100 ns"),
    Load("t64", "power_up", 1, 64, about="64 tails, VCC ramped in 100 ns"),
    Load("ramp_t1", "ramp", 1, 1, about="one tail, VCC ramped in 1 ms"),
    Load("ramp_t64", "ramp", 1, 64, about="64 tails, VCC ramped in 1 ms"),
    Load("pair_a", "ramp", 2, 128, "a", about="two cells and 128 tails, VCC ramped in 1 ms"),
    Load("pair_b", "ramp", 2, 128, "b", about="two cells and 128 tails, VCC ramped in 1 ms"),
    Load("dip_t1", "dip", 1, 1, about="one tail, VCC dipped to 2.0 V and back in 1 ms"),
    Load("dip_t64", "dip", 1, 64, about="64 tails, VCC dipped to 2.0 V and back in 1 ms"),
)
SETTLED = tuple(load.name for load in LOADS if load.supply == "power_up")
# The judged figures and the loads that give each
FIGURES = {"settle_ns": SETTLED, "startup_v": tuple(load.name for load in LOADS if load.name not in SETTLED)}
VECTORS = ("v(vcc)", "i(vprobe)")


# MEASUREMENT

def crossing(time, values, index, level):
    """The time between samples index and index + 1 at which the waveform passes a level, by linear interpolation."""
    first, second = values[index], values[index + 1]
    if first == second:
        return float(time[index + 1])
    share = min(max((level - first) / (second - first), 0.0), 1.0)
    return float(time[index] + share * (time[index + 1] - time[index]))


def checked(time, current):
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise StartupError(f"a trace of {len(time)} times and {len(current)} currents")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise StartupError("a trace with a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise StartupError("a trace whose time does not increase")
    return time, current


def settle_time(time, current, nominal=NOMINAL, band=SETTLE_BAND):
    """Time from the start of the run after which the current stays within band of its final value. A run whose
    final current lies more than NOMINAL_BAND from nominal never settled, so it reads its whole length."""
    time, current = checked(time, current)
    final = float(current[-1])
    if abs(final / nominal - 1) > NOMINAL_BAND:
        return float(time[-1] - time[0])
    outside = np.flatnonzero(np.abs(current - final) > band * abs(final))
    if not len(outside):
        return 0.0
    index = outside[-1]
    edge = final + math.copysign(band * abs(final), current[index] - final)
    return crossing(time, current, index, edge) - float(time[0])


def startup_voltage(time, supply, current, nominal=NOMINAL, band=NOMINAL_BAND):
    """The supply from which the current stays within band of nominal to the end of the run. A run that ends
    outside the band never started and reads the highest supply of the run, and one that never leaves the band
    held at every supply of the run and reads its lowest."""
    time, current = checked(time, current)
    _, supply = checked(time, supply)
    inside = np.abs(current / nominal - 1) <= band
    if not inside[-1]:
        return float(supply.max())
    outside = np.flatnonzero(~inside)
    if not len(outside):
        return float(supply.min())
    index = outside[-1]
    edge = nominal * (1 - band if current[index] < nominal else 1 + band)
    at = crossing(time, current, index, edge)
    return float(np.interp(at, time, supply))


# CIRCUIT

def supply_source(load, vdd):
    bottom, top = template.VCC_RANGE
    if load.supply == "dc":
        return f"vvcc vcc 0 {vdd:g}"
    if load.supply == "power_up":
        points = [(0, 0), (POWER_UP, vdd)]
    elif load.supply == "ramp":
        points = [(0, 0), (SLOW_RAMP, top)]
    elif load.supply == "dip":
        points = [(0, 0), (POWER_UP, bottom), (DIP_HOLD, bottom), (DIP_HOLD + SLOW_RAMP / 2, DIP_LOW),
                  (DIP_HOLD + SLOW_RAMP, bottom)]
    else:
        raise StartupError(f"load {load.name}: unknown supply {load.supply!r}")
    return f"vvcc vcc 0 pwl({' '.join(f'{time:g} {volts:g}' for time, volts in points)})"


def window(load):
    """The stop time, the largest step, the simulator options and the time from which a figure is read."""
    if load.supply == "power_up":
        return POWER_UP_RUN, POWER_UP_STEP, TRAN_OPTIONS, 0.0
    if load.supply == "ramp":
        return SLOW_RAMP, SLOW_STEP, SLOW_OPTIONS, 0.0
    return DIP_HOLD + SLOW_RAMP, SLOW_STEP, SLOW_OPTIONS, DIP_HOLD


def circuit(cell, header, load, vdd):
    """The bias cells on one VBN net with their own VEE sources, the probe tail and the other test tails, each
    under the diode stack of a gate so that it conducts only once VCC clears three Vbe."""
    lines = [f".include {Path(header).resolve()}", f".include {cell.path.resolve()}"]
    if load.cells > 1:
        lines += ["", *variants(cell, load.cells)]
    lines += ["", supply_source(load, vdd), "vprobe vcc pt 0"]
    for index in range(load.cells):
        subckt = CELL if load.cells == 1 else f"{CELL}_{index}"
        lines.append(f"vvee{index} vee{index} 0 {index * VEE_OFFSET:g}")
        lines.append(call(f"xbias{index}", cell.ports, {"VBN": "vbn", "VCC": "vcc", "VEE": f"vee{index}"}, subckt))
    lines += tail.stacked("p", "vbn", "pt", 1)
    if load.tails > 1:
        lines += tail.stacked("t", "vbn", "vcc", load.tails - 1)
    return lines


def read(path, load):
    """VCC and the probe current of one run, from the time its figure is read."""
    *_, start = window(load)
    try:
        found = waveform(path, VECTORS)
    except BiasError as error:
        raise StartupError(str(error)) from error
    keep = found["time"] >= start
    return found["time"][keep], found["v(vcc)"][keep], found["i(vprobe)"][keep]


def simulate(cell, header, load, vdd, folder):
    stop, step, options, _ = window(load)
    deck = [f"* {CELL} start-up, {load.about}", *circuit(cell, header, load, vdd), "",
            f".options {options}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=15", *(reorder(cell, ORDERS[load.order]) if load.order else []),
            f"save {' '.join(VECTORS)}", f"tran {step / 10:g} {stop:g} 0 {step:g}",
            f"wrdata {load.name}.txt {' '.join(VECTORS)}", "quit", ".endc", ".end", ""]
    folder = Path(folder)
    stale = folder / f"{load.name}.txt"
    if stale.exists():
        stale.unlink()
    try:
        run("\n".join(deck), folder, f"{load.name}.sp")
        return read(stale, load)
    except (StartupError, SpiceError) as error:
        raise StartupError(f"{load.about}: {error} (see {folder / 'ngspice.out'})") from error


def measure(load, time, supply, current):
    if load.supply == "power_up":
        return settle_time(time, current)
    return startup_voltage(time, supply, current)


# FIGURES

def reduce(found, judged=tuple(FIGURES)):
    """The judged figures asked for, each the worst over its loads, and then the own figure of each of their
    loads."""
    missing = [name for figure in judged for name in FIGURES[figure] if name not in found]
    if missing:
        raise StartupError(f"no figure for {', '.join(missing)}")
    figures, own = [], []
    if "settle_ns" in judged:
        settles = {name: found[name] for name in FIGURES["settle_ns"]}
        figures.append(("settle_ns", max(settles.values()) * 1e9, True))
        own += [(f"settle_{name}_ns", value * 1e9, False) for name, value in settles.items()]
    if "startup_v" in judged:
        starts = {name: found[name] for name in FIGURES["startup_v"]}
        figures.append(("startup_v", max(starts.values()), True))
        own += [(f"startup_{name}_v", value, False) for name, value in starts.items()]
    return figures + own


def report(figures):
    """Figure lines, the judged ones rounded up so that rounding never passes one."""
    try:
        return bias_report(figures)
    except BiasError as error:
        raise StartupError(str(error)) from error


# POINTS

def read_point(environment):
    """The corner, temperature and supply of the run that signoff sets."""
    numbers = {}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD"):
        try:
            numbers[name] = float(environment[name])
        except ValueError as error:
            raise StartupError(f"{name}={environment[name]!r} is not a number") from error
    return Point(environment["SIGNOFF_CORNER"], numbers["SIGNOFF_TEMP"], numbers["SIGNOFF_VDD"])


def judged_at(point, config_path=CONFIG):
    """The judged figures that some [[spec]] row reads at a point, in the order of FIGURES. signoff runs the
    bench once for each point of every row and sets no more than the point, so a point that two rows share
    gets both figures in each of its runs."""
    try:
        reads = bench_points(load_config(config_path), BENCH)
    except SpiceError as error:
        raise StartupError(str(error)) from error
    unknown = sorted(set(reads) - set(FIGURES))
    if unknown:
        raise StartupError(f"{config_path} has spec rows on {', '.join(f'{BENCH}.{name}' for name in unknown)}, "
                           f"which the bench does not make")
    found = tuple(figure for figure in FIGURES if point in reads.get(figure, set()))
    if not found:
        raise StartupError(f"no spec row of {config_path} reads a {BENCH} figure at {point}")
    return found


# BENCH

def bench(environment, config_path=CONFIG):
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise StartupError(f"{', '.join(missing)} not set; the bench runs under 'signoff sim'")
    point = read_point(environment)
    judged = judged_at(point, config_path)
    header = Path(environment["SIGNOFF_HEADER"])
    if not header.is_file():
        raise StartupError(f"{header} is missing")
    try:
        cell = read_bias(environment["SIGNOFF_NETLIST"])
    except BiasError as error:
        raise StartupError(str(error)) from error
    folder = Path(environment["SIGNOFF_DIR"])
    loads = [load for load in LOADS if any(load.name in FIGURES[figure] for figure in judged)]

    def one(load):
        return load.name, measure(load, *simulate(cell, header, load, point.vdd, folder / load.name))

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        found = dict(pool.map(one, loads))
    return reduce(found, judged)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clearswing.benches.startup")
    parser.parse_args(argv)
    started = monotonic()
    try:
        figures = bench(os.environ)
        lines = report(figures)
    except (StartupError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"startup: {sum(not judged for *_, judged in figures)} runs in {monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy as np

from clearswing import cells, template
from clearswing.bias_model import ModelError, linear_model
from clearswing.logic import LogicError, states_reaching
from clearswing.spice import NUMBER, SpiceError, cell_settings, fixture_lines, instance_model, level, load_config, printed, run, workers
from clearswing.views.lef import AbstractError, ports

THRESHOLDS = {"input_pct": 50, "output_pct": 50, "slew_lower_pct": 20, "slew_upper_pct": 80}
RAMP_SHARE = (THRESHOLDS["slew_upper_pct"] - THRESHOLDS["slew_lower_pct"]) / 100
EDGES = ("rise", "fall")
SETTLED_SHARE = 0.01


class CharacteriseError(Exception):
    pass


# CELLS

@dataclass(frozen=True)
class Cell:
    name: str
    order: tuple
    directions: dict
    functions: dict
    pairs: tuple
    sides: dict  # the state of the other pairs' true pins while a pair's true pin switches
    mirrored: dict  # a state in which the pair's outputs follow it inverted, for arcs taken by symmetry, or None
    self_load: float  # capacitance of the cell's own on each output, for the settling window
    settle_scale: dict  # a factor on the settling window after an edge of each listed true input
    levels: dict
    fixture: str
    option: template.Option
    area_um2: float

    @property
    def outputs(self):
        return [pin for pin in self.order if self.directions[pin] == "OUTPUT"]

    def related(self, pin):
        """The outputs whose function reads the input pin."""
        return [output for output in self.outputs if re.search(rf"\b{re.escape(pin)}\b", self.functions[output])]

    def side_terms(self, pair, state=None):
        """The other pairs' pins at their side state, or at another state, as Liberty condition terms."""
        state = self.sides[pair[0]] if state is None else state
        terms = []
        for true, complement in self.pairs:
            if (true, complement) != pair:
                terms.append(f"{true} & !{complement}" if state[true] else f"!{true} & {complement}")
        return terms


def legal_pairs(expression):
    pairs = re.findall(r"\(?\s*(\w+)\s*\^\s*(\w+)\s*\)?", expression or "")
    if not pairs:
        raise CharacteriseError(f"legal = {expression!r} names no input pair as 'A ^ A_N'")
    return tuple(pairs)


def lef_area(path):
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing; run 'make lef' first")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not size:
        raise CharacteriseError(f"{path} has no SIZE line")
    return round(float(size[1]) * float(size[2]), 4)


def describe(name, config, root=Path(".")):
    if name not in cells.names():
        raise CharacteriseError(f"unknown cell {name}")
    family, option = cells.family(name)
    settings = cell_settings(config, name)
    try:
        order, directions = ports(root / "cells" / f"{name}.cdl", name)
    except AbstractError as error:
        raise CharacteriseError(str(error)) from error
    levels = settings.get("levels", {})
    pairs = legal_pairs(settings.get("legal"))
    for true, complement in pairs:
        for pin in (true, complement):
            if directions.get(pin) != "INPUT":
                raise CharacteriseError(f"{name}: the legal pair names {pin}, which is not an input")
            if pin not in levels:
                raise CharacteriseError(f"{name}: no levels for the input {pin}")
    pinned = {pin for pair in pairs for pin in pair}
    loose = [pin for pin in order if directions[pin] == "INPUT" and pin not in pinned and pin != "VBN"]
    if loose:
        raise CharacteriseError(f"{name}: the inputs {' '.join(loose)} are in no legal pair")
    sides, mirrored = {}, {}
    try:
        for pair in pairs:
            same, inverted = states_reaching(family.FUNCTIONS, pairs, pair)
            sides[pair[0]] = same if same is not None else inverted
            mirrored[pair[0]] = inverted if same is not None else None
    except LogicError as error:
        raise CharacteriseError(f"{name}: {error}") from error
    return Cell(name, tuple(order), directions, dict(family.FUNCTIONS), pairs, sides, mirrored,
                getattr(family, "SELF_LOAD", template.SELF_LOAD), dict(getattr(family, "SETTLE_SCALE", {})), levels, settings.get("fixture", ""),
                template.OPTIONS[option], lef_area(root / "build" / "lef" / f"{name}.lef"))


# WAVEFORMS

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing; ngspice wrote no waveform")
    lines = path.read_text().splitlines()
    if len(lines) < 4:
        raise CharacteriseError(f"{path} holds {max(len(lines) - 1, 0)} time points")
    header = lines[0].split()
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise CharacteriseError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise CharacteriseError(f"{path}:{number}: unreadable number in {line.strip()[:60]!r}") from error
        if len(values) != len(header):
            raise CharacteriseError(f"{path}:{number}: {len(values)} values where the header names {len(header)}")
        if not all(np.isfinite(values)):
            raise CharacteriseError(f"{path}:{number}: a value that is not finite in {line.strip()[:60]!r}")
        rows.append(values)
    table = np.array(rows)
    time = table[:, header.index("time")]
    if np.any(np.diff(time) <= 0):
        raise CharacteriseError(f"{path}: time does not increase")
    return {name: table[:, header.index(name)] for name in ["time", *names]}


def crossing(time, values, threshold, after=None):
    """The first time after `after` at which the waveform crosses the threshold, by linear interpolation."""
    after = time[0] if after is None else after
    start = max(int(np.searchsorted(time, after, side="right")) - 1, 0)
    shifted = values[start:] - threshold
    signs = np.sign(shifted)
    for index in np.nonzero(signs[1:] * signs[:-1] <= 0)[0] + start:
        if values[index] == values[index + 1]:
            continue
        share = (threshold - values[index]) / (values[index + 1] - values[index])
        found = float(time[index] + share * (time[index + 1] - time[index]))
        if found >= after:
            return found
    raise CharacteriseError(f"no crossing of {threshold:.4g} between {after:.4g} s and the end of the simulated window at {time[-1]:.4g} s")


def settled(time, values, pin):
    """The final value, once the waveform has stopped moving over the last tenth of the window."""
    late = float(np.interp(time[0] + 0.9 * (time[-1] - time[0]), time, values))
    swing = abs(values[-1] - values[0])
    if swing == 0 or abs(values[-1] - late) > SETTLED_SHARE * swing:
        raise CharacteriseError(f"{pin} has not settled in the simulated window ({late:.4f} V at 90%, {values[-1]:.4f} V at the end)")
    return float(values[-1])


def integral_beyond_static(time, values, step_time):
    """The integral of a waveform less its starting value before the step and its final value after it."""
    static = np.where(time < step_time, values[0], values[-1])
    return float(np.trapezoid(values - static, time))


# MEASUREMENT

def measure_edge(waveform, cell, pair, rising, vdd):
    """Delays, transitions, crossover, input charge and supply energy of one input edge."""
    true, complement = pair
    time = waveform["time"]
    input_time = crossing(time, waveform[f"v({true.lower()})"] - waveform[f"v({complement.lower()})"], 0.0)
    low, high = (level(value, vdd) for value in cell.levels[true])
    found = {"input_time": input_time, "outputs": {}}

    for pin in sorted(set(cell.related(true)) | set(cell.related(complement))):
        values = waveform[f"v({pin.lower()})"]
        start, end = float(values[0]), settled(time, values, pin)
        swing = end - start
        if abs(swing) < 0.5 * cell.option.tail_a * cell.option.load_ohm:
            raise CharacteriseError(f"{cell.name}: {pin} moves {swing * 1e3:.1f} mV on a {'rising' if rising else 'falling'} {true}")
        lower = start + THRESHOLDS["slew_lower_pct"] / 100 * swing
        upper = start + THRESHOLDS["slew_upper_pct"] / 100 * swing
        middle = start + THRESHOLDS["output_pct"] / 100 * swing
        found["outputs"][pin] = {
            "edge": "rise" if swing > 0 else "fall",
            "delay": crossing(time, values, middle) - input_time,
            "transition": abs(crossing(time, values, upper) - crossing(time, values, lower)),
            "low": min(start, end),
            "high": max(start, end),
        }

    # Outputs pair up in the order that the functions name them (X2 with X2_N, X1 with X1_N).
    outputs, complements = cell.related(true), cell.related(complement)
    if len(outputs) == len(complements):
        for output, other in zip(outputs, complements):
            difference = waveform[f"v({output.lower()})"] - waveform[f"v({other.lower()})"]
            found.setdefault("crossover", {})[output] = crossing(time, difference, 0.0) - input_time

    for pin in pair:
        charge = -integral_beyond_static(time, waveform[f"i(v{pin.lower()})"], input_time)
        found.setdefault("capacitance", {})[pin] = abs(charge) / (high - low)

    power = vdd * waveform["i(vsupply)"] + waveform["v(vbn)"] * waveform["i(vbias)"]
    found["energy"] = integral_beyond_static(time, power, input_time)
    found["static_before"] = float(power[0])
    found["static_after"] = float(power[-1])
    return found


# DECKS

def window(cell, slew, load, pin=None):
    """Ramp start, stop time and largest time step of one run.

    The window is long enough for the output to settle. The step follows the faster of the input ramp
    and the output's RC edge, because the delay error of a fixed step grows as the edge gets shorter.
    """
    ramp = slew / RAMP_SHARE
    tau = cell.option.load_ohm * (load + cell.self_load)
    start = 2 * template.CHARACTERISE_STEP + ramp / 2
    settle = max(template.SETTLE_FLOOR, template.SETTLE_TAUS * tau) * cell.settle_scale.get(pin, 1)
    step = min(ramp / template.STEPS_PER_RAMP, 2.2 * tau / template.STEPS_PER_EDGE)
    step = min(max(step, template.CHARACTERISE_STEP / 4), template.CHARACTERISE_MAX_STEP)
    return start, start + ramp + settle, step


def circuit(cell, corner, pair, netlist, title, fixture=None):
    true, complement = pair
    low, high = (level(value, corner.vdd) for value in cell.levels[true])
    nodes = {"VCC": "vcc_cell", "VBN": "vbn_cell"}
    lines = corner.header(f"{cell.name} {true} at {corner.name}, {title}")
    lines += [
        f".include {Path(netlist).resolve()}",
        f".param slew=10p load=1f first={low:g} second={high:g} start=10p",
        "",
        f"xdut {' '.join(nodes.get(pin, pin.lower()) for pin in cell.order)} {cell.name}",
        "vvcc vcc 0 {vdd}",
        "vvee vee 0 0",
        "vsupply vcc vcc_cell 0",
        "vbias vbn vbn_cell 0",
        *(fixture_lines(cell.fixture) if fixture is None else fixture),
        "",
        f"v{true.lower()} {true.lower()} 0 pwl(0 {{first}} {{start}} {{first}} {{start + slew / {RAMP_SHARE:g}}} {{second}})",
        f"v{complement.lower()} {complement.lower()} 0 pwl(0 {{second}} {{start}} {{second}} {{start + slew / {RAMP_SHARE:g}}} {{first}})",
    ]
    for other, other_complement in cell.pairs:
        if other == true:
            continue
        other_low, other_high = (level(value, corner.vdd) for value in cell.levels[other])
        asserted = cell.sides[true][other]
        lines += [f"v{other.lower()} {other.lower()} 0 {other_high if asserted else other_low:g}",
                  f"v{other_complement.lower()} {other_complement.lower()} 0 {other_low if asserted else other_high:g}"]
    for pin in cell.outputs:
        lines.append(f"cload_{pin.lower()} {pin.lower()} 0 {{load}}")
    return lines, (low, high)


def starting_deck(cell, corner, pair, netlist, fixture=None):
    """Operating points of both input states, each printed to a file of its own."""
    lines, (low, high) = circuit(cell, corner, pair, netlist, "starting points", fixture)
    lines += ["", f".option {template.STARTING_OPTIONS}", ".control", "set num_threads=1", "option numdgt=9"]
    for rising in (True, False):
        first, second = (low, high) if rising else (high, low)
        lines += [f"alterparam first={first:g}", f"alterparam second={second:g}", "reset", "op",
                  f"print all > {start_file(rising)}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def start_file(rising):
    return f"start_{'rise' if rising else 'fall'}.txt"


def nodesets(path):
    """The voltages of the nets inside the cell and the fixture at a printed operating point.

    Branch currents and model-internal nodes are left out, and so are the top-level nets. Most of those are
    held by sources, and KLU refuses a nodeset on such a net.
    """
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing; ngspice printed no operating point")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not re.fullmatch(NUMBER, value.strip()):
            raise CharacteriseError(f"{path}: unreadable line {line.strip()[:60]!r}")
        if "." not in name or "#" in name or "(" in name or name.startswith(("n.", "q.")):
            continue
        found[name] = float(value)
    if not found:
        raise CharacteriseError(f"{path} holds no node voltage")
    return found


def deck(cell, corner, pair, netlist, points, starting=None, fixture=None):
    """One ngspice run of grid points of one input edge.

    Every run begins at the same operating point. A nodeset of every node at that point spares each run the
    gmin stepping that the bias cell's fixture otherwise needs from a start at 0 V, and it changes no result.
    """
    lines, (low, high) = circuit(cell, corner, pair, netlist, "grid points", fixture)
    if starting:
        lines.append(".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in starting.items()))
    signals = [f"v({pin.lower()})" for pin in (*pair, *cell.outputs)]
    signals += [f"i(v{pin.lower()})" for pin in pair] + ["i(vsupply)", "i(vbias)", "v(vbn)"]
    lines += [
        "",
        f".option {template.CHARACTERISE_OPTIONS}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
    ]
    for (name, slew, load, rising) in points:
        first, second = (low, high) if rising else (high, low)
        start, stop, step = window(cell, slew * 1e-9, load * 1e-15, pair[0])
        lines += [
            f"alterparam slew={slew:g}n",
            f"alterparam load={load:g}f",
            f"alterparam first={first:g}",
            f"alterparam second={second:g}",
            f"alterparam start={start:.6g}",
            "reset",
            f"tran {template.CHARACTERISE_STEP:.4g} {stop:.6g} 0 {step:.4g}",
            f"wrdata {name} {' '.join(signals)}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), signals


# JOBS

def grid_points(slews, loads):
    return [(f"s{i}_l{j}_{edge}.txt", slew, load, edge == "rise")
            for i, slew in enumerate(slews) for j, load in enumerate(loads) for edge in EDGES]


def run_pair(cell, corner, pair, netlist, folder, slews, loads, fixture=None):
    """All grid points of one input pair, in one ngspice process for each input edge after one for both starting points."""
    points = grid_points(slews, loads)
    folder = Path(folder)
    started = monotonic()
    measured = {}
    try:
        run(starting_deck(cell, corner, pair, netlist, fixture), folder / "start", "start.sp")
        for rising in (True, False):
            edge_folder = folder / ("rise" if rising else "fall")
            edge_points = [point for point in points if point[3] == rising]
            starting = nodesets(folder / "start" / start_file(rising))
            text, signals = deck(cell, corner, pair, netlist, edge_points, starting, fixture)
            run(text, edge_folder, "characterise.sp")
            for name, slew, load, point_rising in points:
                if point_rising != rising:
                    continue
                try:
                    measured[name] = measure_edge(read_wrdata(edge_folder / name, signals), cell, pair, rising, corner.vdd)
                except CharacteriseError as error:
                    raise CharacteriseError(f"{cell.name} {pair[0]} at {corner.name}, slew {slew} ns, load {load} fF: {error}") from error
    except SpiceError as error:
        raise CharacteriseError(str(error)) from error
    return {name: measured[name] for name, *_ in points}, monotonic() - started


def internal_energy(found, load, vdd):
    """The energy of one input edge less the switching energy that a power tool adds for the output nets.

    A tool adds C VDD^2 / 2 for every output transition, as for a rail-to-rail net. The supplies of a
    current-steering gate deliver almost nothing beyond the static power, so the internal energy comes
    out negative, and the sum of the two equals what the supplies gave. The whole event is booked on the
    true output, with the load of the pair taken as equal on both nets.
    """
    return found["energy"] - len(found["outputs"]) * load * vdd ** 2 / 2


def tables_of(measured, slews, loads, pick):
    return [[pick(measured, i, j) for j in range(len(loads))] for i in range(len(slews))]


def assemble(cell, corner, pair_results, slews, loads):
    """Liberty-ready tables of one cell at one corner from the measured edges of each input pair."""
    arcs, pins, leakage, crossover, settled_levels = [], {}, {}, {}, {}
    for pair, measured in pair_results:
        true, complement = pair

        def edge(i, j, which):
            return measured[f"s{i}_l{j}_{which}.txt"]

        for pin in pair:
            rise = [edge(i, j, "rise")["capacitance"][pin] for i in range(len(slews)) for j in range(len(loads))]
            fall = [edge(i, j, "fall")["capacitance"][pin] for i in range(len(slews)) for j in range(len(loads))]
            pins[pin] = {"name": pin, "direction": "input",
                         "capacitance_ff": round(float(np.mean(rise + fall)) * 1e15, 4),
                         "rise_capacitance_ff": round(float(np.mean(rise)) * 1e15, 4),
                         "fall_capacitance_ff": round(float(np.mean(fall)) * 1e15, 4)}
        pins[true]["complement"] = complement

        for output in (*cell.related(true), *cell.related(complement)):
            found = [m["outputs"][output] for m in measured.values()]
            earlier = settled_levels.get(output, {"zero_highest_v": -np.inf, "one_lowest_v": np.inf})
            settled_levels[output] = {
                "zero_highest_v": round(max(earlier["zero_highest_v"], *(level["low"] for level in found)), 5),
                "one_lowest_v": round(min(earlier["one_lowest_v"], *(level["high"] for level in found)), 5)}

        first = edge(0, 0, "rise")
        side = "".join(f" & {term}" for term in cell.side_terms(pair))
        leakage[f"!{true} & {complement}{side}"] = first["static_before"]
        leakage[f"{true} & !{complement}{side}"] = first["static_after"]

        for related, input_edge in ((true, {"rise": "rise", "fall": "fall"}), (complement, {"rise": "fall", "fall": "rise"})):
            for output in cell.related(related):
                arc = {"from": related, "to": output}
                if cell.side_terms(pair):
                    arc["when"] = " & ".join(cell.side_terms(pair))
                senses = set()
                for run_edge in EDGES:
                    output_edge = edge(0, 0, run_edge)["outputs"][output]["edge"]
                    senses.add(output_edge == input_edge[run_edge])
                    for quantity, key in (("delay", "cell_{}_ns"), ("transition", "{}_transition_ns")):
                        arc[key.format(output_edge)] = tables_of(
                            measured, slews, loads,
                            lambda m, i, j: round(m[f"s{i}_l{j}_{run_edge}.txt"]["outputs"][output][quantity] * 1e9, 6))
                    if output == cell.related(true)[0] and related == true:
                        arc[f"{output_edge}_energy_fj"] = tables_of(
                            measured, slews, loads,
                            lambda m, i, j: round(internal_energy(m[f"s{i}_l{j}_{run_edge}.txt"], loads[j] * 1e-15, corner.vdd) * 1e15, 4))
                if len(senses) != 1:
                    raise CharacteriseError(f"{cell.name}: {related} to {output} is neither positive nor negative unate")
                arc["sense"] = "positive_unate" if senses.pop() else "negative_unate"
                arcs.append(arc)

        # A select also reaches the outputs inverted, in a state with its data inputs the other way round. The
        # cell is the same with X and X_N swapped there, so those arcs take the other output's tables of this run.
        if cell.mirrored.get(true):
            own = {(arc["from"], arc["to"]): arc for arc in arcs[-2 * len(cell.related(true)):]}
            for output, other in zip(cell.related(true), cell.related(complement)):
                for related, source in ((true, own[complement, other]), (complement, own[true, output])):
                    target = output if related == true else other
                    mirror = {"from": related, "to": target, "when": " & ".join(cell.side_terms(pair, cell.mirrored[true]))}
                    mirror.update({key: value for key, value in source.items() if key.startswith(("cell_", "rise_transition", "fall_transition"))})
                    mirror["sense"] = "negative_unate" if source["sense"] == "positive_unate" else "positive_unate"
                    arcs.append(mirror)

        for output in edge(0, 0, "rise").get("crossover", {}):
            for which in EDGES:
                crossover.setdefault(true, {}).setdefault(output, {})[which] = tables_of(
                    measured, slews, loads, lambda m, i, j: round(m[f"s{i}_l{j}_{which}.txt"]["crossover"][output] * 1e9, 6))

    pin_list = []
    for pin in cell.order:
        if pin in ("VCC", "VEE"):
            continue
        if pin == "VBN":
            pin_list.append({"name": pin, "direction": "input", "bias": True})
        elif cell.directions[pin] == "INPUT":
            pin_list.append(pins[pin])
        else:
            pin_list.append({"name": pin, "direction": "output", "function": cell.functions[pin]})
    return {
        "area_um2": cell.area_um2,
        "leakage_uw": [{"when": when, "value": round(value * 1e6, 4)} for when, value in sorted(leakage.items())],
        "pins": pin_list,
        "arcs": arcs,
        "crossover_ns": crossover,
        "output_levels": settled_levels,
    }


# BIAS CELL SUPPLY

def bias_entry(name, corner, netlist, folder, root=Path(".")):
    """The Liberty entry of a cell without logic: area, its static power with VBN unloaded, and its bias pins.

    The cell draws from its own VCC pin, so its power is that pin's current times VDD. VBN carries an analog
    level, and it is written as an output with no function.
    """
    try:
        order, directions = ports(root / "cells" / f"{name}.cdl", name)
    except AbstractError as error:
        raise CharacteriseError(str(error)) from error
    if "VCC" not in order or "VEE" not in order:
        raise CharacteriseError(f"{name}: the schematic has no VCC or VEE port")
    bias = [pin for pin in order if pin not in ("VCC", "VEE")]
    if any(directions[pin] != "OUTPUT" for pin in bias):
        raise CharacteriseError(f"{name}: a cell without logic may have only bias outputs besides VCC and VEE")

    lines = corner.header(f"{name} supply at {corner.name}") + [
        f".include {Path(netlist).resolve()}",
        f"xdut {' '.join(pin.lower() for pin in order)} {name}",
        "vvcc vcc 0 {vdd}",
        "vvee vee 0 0",
        f".option {template.OP_OPTIONS}",
        ".control",
        "set num_threads=1",
        "op",
        "print -i(vvcc)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    try:
        current = printed(run("\n".join(lines), folder, "supply.sp"), "-i(vvcc)")
    except SpiceError as error:
        raise CharacteriseError(f"{name} at {corner.name}: {error}") from error
    if not current > 0:
        raise CharacteriseError(f"{name} at {corner.name}: the cell draws {current:g} A from VCC")
    return {
        "area_um2": lef_area(root / "build" / "lef" / f"{name}.lef"),
        "leakage_uw": [{"value": round(corner.vdd * current * 1e6, 4)}],
        "pins": [{"name": pin, "direction": "output", "bias": True} for pin in bias],
        "arcs": [],
        "crossover_ns": {},
        "output_levels": {},
    }


# LINEAR FIXTURE

def fixture_bias_cells(fixture):
    """The cells without logic that a fixture instantiates."""
    models = [instance_model(line) for line in (fixture or "").splitlines()]
    return list(dict.fromkeys(model for model in models if model in cells.names() and cells.benched(model)))


def linear_fixture(fixture, models):
    """The fixture's SPICE lines with every bias cell swapped for its linear model at one corner."""
    lines = [line for line in (fixture or "").strip().splitlines() if line.strip()]
    bias = fixture_bias_cells(fixture)
    missing = [name for name in bias if name not in models]
    if missing:
        raise CharacteriseError(f"the fixture instantiates {' '.join(missing)}, and it has no linear model")
    kept = [line for line in lines if instance_model(line) not in bias]
    swapped = [" ".join(f"{word}_linear" if word == instance_model(line) else word for word in line.split())
               for line in lines if instance_model(line) in bias]
    return [line for name in bias for line in models[name]] + fixture_lines("\n".join(kept)) + swapped


def bias_models(names, corners, out, root=Path(".")):
    """The linear model of every bias cell at every corner, solved side by side."""
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {}
        for corner in corners:
            for name in names:
                netlist = root / "build" / "extracted" / f"{name}.spice"
                if not netlist.is_file():
                    raise CharacteriseError(f"{netlist} is missing; run 'make extract' first")
                try:
                    order, _ = ports(root / "cells" / f"{name}.cdl", name)
                except AbstractError as error:
                    raise CharacteriseError(str(error)) from error
                futures[corner.name, name] = pool.submit(linear_model, name, order, corner, netlist, Path(out) / corner.name / f"{name}-linear")
        try:
            return {key: future.result() for key, future in futures.items()}
        except ModelError as error:
            raise CharacteriseError(str(error)) from error


# LIBRARY

def characterise(names, config_path, out, slews=template.CHARACTERISE_SLEWS, loads=template.CHARACTERISE_LOADS, root=Path(".")):
    config = load_config(config_path)
    benched = [name for name in names if cells.benched(name)]
    cells_with_logic = [describe(name, config, root) for name in names if name not in benched]
    started = monotonic()
    fixture_cells = sorted({name for cell in cells_with_logic for name in fixture_bias_cells(cell.fixture)})
    models = bias_models(fixture_cells, config["corners"], out, root)
    jobs = []
    for corner in config["corners"]:
        for cell in cells_with_logic:
            netlist = root / "build" / "extracted" / f"{cell.name}.spice"
            if not netlist.is_file():
                raise CharacteriseError(f"{netlist} is missing; run 'make extract' first")
            fixture = linear_fixture(cell.fixture, {name: models[corner.name, name][0] for name in fixture_cells})
            for pair in cell.pairs:
                folder = Path(out) / corner.name / f"{cell.name}-{pair[0]}"
                jobs.append((corner, cell, pair, netlist, folder, fixture))

    for name in benched:
        if not (root / "build" / "extracted" / f"{name}.spice").is_file():
            raise CharacteriseError(f"build/extracted/{name}.spice is missing; run 'make extract' first")
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(run_pair, cell, corner, pair, netlist, folder, slews, loads, fixture)
                   for corner, cell, pair, netlist, folder, fixture in jobs]
        supplies = {(corner.name, name): pool.submit(bias_entry, name, corner, root / "build" / "extracted" / f"{name}.spice",
                                                     Path(out) / corner.name / name, root)
                    for corner in config["corners"] for name in benched}
        finished = [future.result() for future in futures]
        supplies = {key: future.result() for key, future in supplies.items()}
    measured = [found for found, _ in finished]
    runs = len(jobs) * len(grid_points(slews, loads))
    busy = sum(seconds for _, seconds in finished)
    print(f"{len(jobs)} ngspice processes ran {runs} transients on {workers()} workers in {monotonic() - started:.1f} s, "
          f"{busy:.1f} s of ngspice, {busy / runs:.3f} s a transient")

    written = []
    for corner in config["corners"]:
        results = {"generator": "clearswing.characterise", "corner": corner.as_dict(), "thresholds": THRESHOLDS,
                   "slews_ns": list(slews), "loads_ff": list(loads),
                   "fixture_models": {name: models[corner.name, name][1] for name in fixture_cells}, "cells": {}}
        for cell in cells_with_logic:
            pair_results = [(pair, found) for (job_corner, job_cell, pair, _, _, _), found in zip(jobs, measured)
                            if job_corner == corner and job_cell == cell]
            results["cells"][cell.name] = assemble(cell, corner, pair_results, slews, loads)
        for name in benched:
            results["cells"][name] = supplies[corner.name, name]
        target = Path(out) / f"{corner.name}.json"
        target.write_text(json.dumps(results, indent=1) + "\n")
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clearswing.characterise")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--config", default="signoff/clearswing.toml")
    parser.add_argument("--out", default="build/characterise")
    args = parser.parse_args(argv)
    try:
        for path in characterise(args.cells or sorted(cells.names()), args.config, args.out):
            print(f"wrote {path}")
    except (CharacteriseError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from decimal import ROUND_CEILING, ROUND_FLOOR
from itertools import product
from pathlib import Path
from time import monotonic

import numpy as np

from clearswing import template
from clearswing.benches import tail
from clearswing.benches.bias import (CELL, MARKER, ORDERS, TRAN_OPTIONS, BiasError, parse, read_bias,
                                     reorder, variants, waveform)
from clearswing.benches.headroom import outward
from clearswing.spice import CONFIG, Point, SpiceError, bench_points, load_config, printed, run, spec_limit, workers
from clearswing.template import OP_OPTIONS

BENCH = "sharing"  # the [[bench]] name that signoff gives this module's figures
SCHEMATIC = Path("cells") / f"{CELL}.cdl"
EXTRACTED = Path("build") / "extracted" / f"{CELL}.spice"
FOLDER = Path("build") / "sharing"
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
TEMPS = (0.0, 125.0)
VEE_OFFSET = 0.010  # of the second cell's VEE against the first's
TAILS = 128
STEPPED = 64

# JUDGED FIGURES
VBC_FIGURE = "reference_vbc_max_v"
VCE_FIGURE = "reference_vce_min_v"
FOLLOWER_FIGURE = "follower_ic_min_ua"

# SETTLING
SETTLE_BAND = 0.01
SETTLED_SHARE = 0.5  # of the window, by which the current must have entered its band for good
DRIFT = 0.002  # of the final current, over the rest of the window

# LOAD STEP
RAMP = 100e-9  # of the supplies from 0 V, ahead of the step
STEP_OFF = 1.0  # emitter resistors' common end, holding the stepped tails off
STEP_AT = 0.4e-6
STEP_FALL = 1e-9
WINDOW = 1.6e-6
RING_SHARE = 0.25  # last part of the window over which VBN is judged
RING_LIMIT = 100e-6  # peak to peak
# Against 0.1 ns in all 8 steps, settling moved at most 0.037 ns at 0.2 ns and 0.067 ns at 0.5 ns, ringing stayed 0 uV.
MAX_STEP = 0.2e-9


@dataclass(frozen=True)
class Limits:
    vbc_max: float  # V
    vce_min: float  # V
    follower_min: float  # A


@dataclass(frozen=True)
class Condition:
    corner: object
    label: str
    nominal: bool  # the corner at its own supply and temperature

    @property
    def folder(self):
        return f"{self.corner.name}_{self.corner.temp:g}C_{self.corner.vdd:g}V"

    @property
    def point(self):
        return Point(self.corner.name, self.corner.temp, self.corner.vdd)


@dataclass(frozen=True)
class Share:
    condition: str
    order: str
    offset: float
    follower_ic: tuple
    reference_vce: tuple
    reference_vbc: tuple
    vbn: float


@dataclass(frozen=True)
class Step:
    condition: str
    order: str
    offset: float
    settle: float  # None when the probe tail never settled
    ring: float
    note: str = ""


def conditions(corners):
    """Each corner at its own supply and temperature, then at every other pairing of TEMPS and the VCC range."""
    found = []
    for corner in corners:
        found.append(Condition(corner, corner.name, True))
        for temp, vdd in product(TEMPS, template.VCC_RANGE):
            if (temp, vdd) != (corner.temp, corner.vdd):
                found.append(Condition(replace(corner, temp=temp, vdd=vdd), f"{corner.name} {temp:g} C {vdd:g} V", False))
    return found


# LIMITS

def read_limits(path=CONFIG):
    """The limits of the sharing rows, which judge 'make sharing' as they judge signoff's runs."""
    return Limits(spec_limit(f"{BENCH}.{VBC_FIGURE}", "max", path),
                  spec_limit(f"{BENCH}.{VCE_FIGURE}", "min", path),
                  spec_limit(f"{BENCH}.{FOLLOWER_FIGURE}", "min", path) / 1e6)


def signoff_points(config):
    """The points at which every sharing row reads its figure, whose operating points signoff solves and judges
    through the --signoff command."""
    reads = bench_points(config, BENCH)
    return set.intersection(*(reads.get(figure, set()) for figure in (VBC_FIGURE, VCE_FIGURE, FOLLOWER_FIGURE)))


# CIRCUIT

def source(name, plus, volts, ramp):
    """A supply from ground, ramped from 0 V over RAMP or steady."""
    if ramp:
        return f"{name} {plus} 0 pwl(0 0 {RAMP:g} {{{volts}}})"
    return f"{name} {plus} 0 {{{volts}}}"


def node(cell, index, net):
    """The top-level vector of a net inside one of the two cells."""
    ports = {"VBN": "v(vbn)", "VCC": "v(vcc)", "VEE": f"v(vee{index})"}
    return ports.get(net.upper(), f"v(xbias{index}.{net.lower()})")


def vectors(cell):
    found = {}
    for index in (0, 1):
        found[f"ic{index}"] = f"@q.xbias{index}.{cell.qf.name.lower()}.qnpn13g2[ic]"
        for terminal, net in zip(("c", "b", "e"), (cell.qr.collector, cell.qr.base, cell.qr.emitter)):
            found[f"{terminal}{index}"] = node(cell, index, net)
    found["vbn"] = "v(vbn)"
    return found


def circuit(cell, header, step=False):
    """Two bias cells on one VBN net, each on its own VEE source, carrying the tails. The supplies ramp up only
    ahead of a load step."""
    lines = [f".include {Path(header).resolve()}", f".include {cell.path.resolve()}", "", *variants(cell, 2), "",
             source("vvcc", "vcc", "vdd", step),
             "vvee0 vee0 0 0",
             "vvee1 vee1 0 0"]
    for index in (0, 1):
        nets = {"VBN": "vbn", "VCC": "vcc", "VEE": f"vee{index}"}
        lines.append(f"xbias{index} {' '.join(nets[port.upper()] for port in cell.ports)} {CELL}_{index}")
    collector = tail.COLLECTOR
    lines += [source("vtail", "tc", collector, step), source("vprobe", "pc", collector, step)]
    lines += tail.tails("p", "vbn", "pc", "0", 1)
    lines += tail.tails("s", "vbn", "tc", "0", TAILS - STEPPED - 1)
    if step:
        lines.append(f"vstep es 0 pwl(0 {STEP_OFF:g} {STEP_AT:g} {STEP_OFF:g} {STEP_AT + STEP_FALL:g} 0)")
    else:
        lines.append("vstep es 0 0")
    lines += tail.tails("k", "vbn", "tc", "es", STEPPED)
    return lines


def write_header(condition, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(condition.corner.header(condition.label)) + "\n")
    return path


# TRANSIENTS

def transient(lines, commands, vectors, stop, folder, name):
    """The control lines and then a transient in one ngspice process, and its waveforms."""
    # A reset empties the save list, so the vectors are saved after the control lines.
    deck = [*lines, "", f".options {TRAN_OPTIONS}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=9", *commands, f"save {' '.join(vectors)}", f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}",
            f"wrdata wave.txt {' '.join(vectors)}", "quit", ".endc", ".end", ""]
    folder = Path(folder)
    (folder / "wave.txt").unlink(missing_ok=True)
    try:
        run("\n".join(deck), folder, name)
        return waveform(folder / "wave.txt", vectors)
    except (BiasError, SpiceError) as error:
        raise BiasError(f"{error} (see {folder / 'ngspice.out'})") from error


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


# OPERATING POINTS

def cases():
    return [(order, sign * VEE_OFFSET) for order in ORDERS for sign in (1, -1)]


def case_name(order, offset):
    return f"{order}{offset * 1e3:+.0f}mV"


def case_commands(cell, order, offset, previous=None):
    lines = [] if order == previous else reorder(cell, ORDERS[order])
    return lines + [f"alter vvee1 dc={offset:g}"]


def case_key(order, offset):
    """The case as it appears in a figure name, such as a_p10 for order a with VEE1 10 mV up."""
    return f"{order}_{'p' if offset > 0 else 'm'}{abs(offset) * 1e3:.0f}"


# These points agreed with the quiet ends of 0.4 us power-up ramps at a 0.1 ns step to 2.8e-5 relative in all 36 cases.
def point_deck(cell, label, header):
    """Both XRREF orders with both VEE offsets, each solved as a DC operating point."""
    names = list(vectors(cell).values())
    lines = [f"* two {CELL} sharing VBN, {label}", *circuit(cell, header), "", f".options {OP_OPTIONS}",
             ".control", "set num_threads=1", "option numdgt=9"]
    previous = None
    for order, offset in cases():
        lines += case_commands(cell, order, offset, previous)
        lines += ["op", f"echo {MARKER} {case_name(order, offset)}", f"print {' '.join(names)}", "destroy all"]
        previous = order
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_cases(output, cell):
    """Every case's printed values, keyed as in vectors()."""
    names = vectors(cell)
    found = parse(output, names.values(), [case_name(*case) for case in cases()])
    return [{key: found[case_name(*case)][name] for key, name in names.items()} for case in cases()]


def failed_case(output, cell):
    """The first case without its marker or one of its printed values."""
    names = vectors(cell).values()
    blocks = re.split(rf"^{MARKER} (\S+)\s*$", output, flags=re.M)
    found = dict(zip(blocks[1::2], blocks[2::2]))
    for case in cases():
        label = case_name(*case)
        try:
            for name in names:
                printed(found[label], name)
        except (KeyError, SpiceError):
            return label
    return None


def solve(cell, label, header, folder):
    """Both XRREF orders with both VEE offsets under one header, in one ngspice process."""
    folder = Path(folder)
    log = folder / "ngspice.out"
    try:
        output = run(point_deck(cell, label, header), folder, "sharing.sp")
        values = read_cases(output, cell)
    except SpiceError as error:
        # ngspice writes its errors apart from the printed values, so the failing case is found by what it lacks.
        case = failed_case(log.read_text(), cell) if log.is_file() else None
        raise BiasError(f"{label}{f', case {case}' if case else ''}: {error} (see {log})") from error
    except BiasError as error:
        raise BiasError(f"{label}: {error} (see {log})") from error
    return [Share(label, order, offset,
                  tuple(value[f"ic{index}"] for index in (0, 1)),
                  tuple(value[f"c{index}"] - value[f"e{index}"] for index in (0, 1)),
                  tuple(value[f"b{index}"] - value[f"c{index}"] for index in (0, 1)),
                  value["vbn"])
            for (order, offset), value in zip(cases(), values)]


def operating_points(cell, condition, folder):
    """The four cases of one condition, under a header written for it."""
    return solve(cell, condition.label, write_header(condition, folder), folder)


def faults(share, limits):
    """What a sharing case breaks, as short phrases."""
    found = []
    for index in (0, 1):
        if not share.follower_ic[index] >= limits.follower_min:
            found.append(f"XQF of cell {index} carries {share.follower_ic[index] * 1e6:.3f} uA")
        if not share.reference_vce[index] >= limits.vce_min:
            found.append(f"XQR of cell {index} has Vce {share.reference_vce[index]:.3f} V")
        if not share.reference_vbc[index] <= limits.vbc_max:
            found.append(f"XQR of cell {index} has Vbc {share.reference_vbc[index]:.3f} V")
    return found


# LOAD STEP

def ringing(time, values, share=RING_SHARE):
    """Peak to peak over the last share of the window."""
    late = values[time >= time[-1] - share * (time[-1] - time[0])]
    return float(late.max() - late.min())


def load_step(cell, condition, order, offset, folder):
    """The probe tail's settling and VBN's ringing after the stepped tails switch on."""
    header = write_header(condition, folder)
    probe, vbn = "i(vprobe)", "v(vbn)"
    lines = [f"* two {CELL} sharing VBN, {STEPPED} of {TAILS} tails switched on at {STEP_AT * 1e9:g} ns, {condition.label}",
             *circuit(cell, header, step=True)]
    wave = transient(lines, case_commands(cell, order, offset), [probe, vbn], WINDOW, folder, "step.sp")
    ring = ringing(wave["time"], wave[vbn])
    try:
        return Step(condition.label, order, offset, settled(wave["time"], -wave[probe], STEP_AT), ring)
    except BiasError as error:
        return Step(condition.label, order, offset, None, ring, str(error))


def step_faults(step):
    found = [] if step.settle is not None else [f"the probe tail never settles: {step.note}"]
    if not step.ring < RING_LIMIT:
        found.append(f"VBN rings {step.ring * 1e6:.1f} uV peak to peak over the last {RING_SHARE:.0%} of the window")
    return found


# TABLES

def share_table(found, limits):
    lines = [f"{'condition':<22} {'order':>5} {'vee1_mv':>8} {'qf0_ua':>8} {'qf1_ua':>8} {'qr0_vce':>8} {'qr0_vbc':>8} "
             f"{'qr1_vce':>8} {'qr1_vbc':>8} {'vbn_mv':>8}  verdict"]
    for share in found:
        problems = faults(share, limits)
        lines.append(f"{share.condition:<22} {share.order:>5} {share.offset * 1e3:>+8.1f} "
                     f"{share.follower_ic[0] * 1e6:>8.2f} {share.follower_ic[1] * 1e6:>8.2f} "
                     f"{share.reference_vce[0]:>8.4f} {share.reference_vbc[0]:>8.4f} "
                     f"{share.reference_vce[1]:>8.4f} {share.reference_vbc[1]:>8.4f} {share.vbn * 1e3:>8.2f}  "
                     f"{'FAIL, ' + '; '.join(problems) if problems else 'pass'}")
    return lines


def step_table(found):
    lines = [f"{'condition':<22} {'order':>5} {'vee1_mv':>8} {'settle_ns':>10} {'ring_uv':>8}  verdict"]
    for step in found:
        problems = step_faults(step)
        settle = f"{step.settle * 1e9:.1f}" if step.settle is not None else "none"
        lines.append(f"{step.condition:<22} {step.order:>5} {step.offset * 1e3:>+8.1f} {settle:>10} {step.ring * 1e6:>8.2f}  "
                     f"{'FAIL, ' + '; '.join(problems) if problems else 'pass'}")
    return lines


# FIGURES

def figures(shares):
    """The judged figures, each the worst over both cells and every case, and then every case's own, as
    (name, value, rounding) with no rounding for the unjudged ones."""
    labels = [(share.order, share.offset) for share in shares]
    if labels != cases():
        raise BiasError(f"cases {' '.join(case_name(*label) for label in labels) or 'none'}, "
                        f"expected {' '.join(case_name(*case) for case in cases())}")
    # A NaN would drop out of max() and min() unseen, so every value is checked first.
    for share in shares:
        values = (*share.follower_ic, *share.reference_vce, *share.reference_vbc, share.vbn)
        if not all(math.isfinite(value) for value in values):
            raise BiasError(f"case {case_name(share.order, share.offset)} has a value that is not finite")
    found = [
        (VBC_FIGURE, max(value for share in shares for value in share.reference_vbc), ROUND_CEILING),
        (VCE_FIGURE, min(value for share in shares for value in share.reference_vce), ROUND_FLOOR),
        (FOLLOWER_FIGURE, min(value for share in shares for value in share.follower_ic) * 1e6, ROUND_FLOOR),
    ]
    for share in shares:
        key = case_key(share.order, share.offset)
        for index in (0, 1):
            found += [(f"follower{index}_ic_{key}_ua", share.follower_ic[index] * 1e6, None),
                      (f"reference{index}_vce_{key}_v", share.reference_vce[index], None),
                      (f"reference{index}_vbc_{key}_v", share.reference_vbc[index], None)]
        found.append((f"vbn_{key}_mv", share.vbn * 1e3, None))
    return found


def report(found):
    lines = []
    for name, value, rounding in found:
        if not math.isfinite(value):
            raise BiasError(f"{name} is {value}")
        lines.append(f"{name} = {f'{value:.4f}' if rounding is None else outward(value, rounding)}")
    return lines


# SIGNOFF BENCH

def signoff_bench(environment):
    """The four cases at the one corner, supply and temperature that signoff sets, on the netlist it hands over."""
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise BiasError(f"{', '.join(missing)} not set; the bench runs under 'signoff sim'")
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            numbers[name] = float(environment[name])
        except ValueError as error:
            raise BiasError(f"{name}={environment[name]!r} is not a number") from error
    header = Path(environment["SIGNOFF_HEADER"])
    if not header.is_file():
        raise BiasError(f"{header} is missing")
    cell = read_bias(environment["SIGNOFF_NETLIST"])
    label = f"{environment.get('SIGNOFF_CORNER', '')} {numbers['SIGNOFF_TEMP']:g} C {numbers['SIGNOFF_VDD']:g} V"
    return solve(cell, label.strip(), header, environment["SIGNOFF_DIR"])


def signoff_main():
    started = monotonic()
    try:
        lines = report(figures(signoff_bench(os.environ)))
    except (BiasError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"sharing: {len(cases())} operating points in {monotonic() - started:.1f} s")
    return 0


# WHOLE BENCH

def default_netlist():
    """The extracted cell once it exists, else the schematic."""
    return EXTRACTED if EXTRACTED.is_file() else SCHEMATIC


def bench(netlist, corners, folder, judged=frozenset()):
    """The load steps at each corner's own supply and temperature, and the operating points of every condition
    whose point is not among those that signoff judges."""
    cell = read_bias(netlist)
    folder = Path(folder)
    every = conditions(corners)
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        steps = [pool.submit(load_step, cell, condition, order, offset,
                             folder / f"step_{condition.folder}_{order}{offset * 1e3:+.0f}mV")
                 for condition in every if condition.nominal for order, offset in cases()]
        points = [pool.submit(operating_points, cell, condition, folder / f"dc_{condition.folder}")
                  for condition in every if condition.point not in judged]
        shares = [share for future in points for share in future.result()]
        return shares, [future.result() for future in steps]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clearswing.benches.sharing",
                                     description=f"two {CELL} on one VBN net with {TAILS} tails")
    parser.add_argument("--signoff", action="store_true",
                        help="print the operating-point figures of the one point that signoff sets in SIGNOFF_*, "
                             "and judge nothing")
    parser.add_argument("--netlist", help=f"a netlist holding .subckt {CELL} (default: {EXTRACTED} if it exists, "
                                          f"else {SCHEMATIC})")
    parser.add_argument("--config", default=str(CONFIG),
                        help="the configuration whose sharing rows give the limits and the points that signoff judges")
    parser.add_argument("--corner", help="these corners, with commas between them, in place of every corner")
    parser.add_argument("--out", default=str(FOLDER))
    args = parser.parse_args(argv)
    if args.signoff:
        return signoff_main()

    started = monotonic()
    netlist = Path(args.netlist) if args.netlist else default_netlist()
    try:
        limits = read_limits(args.config)
        config = load_config(args.config)
        corners = config["corners"]
        if args.corner:
            wanted = args.corner.split(",")
            unknown = [name for name in wanted if name not in [corner.name for corner in corners]]
            if unknown:
                raise BiasError(f"no corner {', '.join(unknown)} in {args.config}")
            corners = [corner for corner in corners if corner.name in wanted]
        judged = signoff_points(config)
        left = [str(condition.point) for condition in conditions(corners) if condition.point in judged]
        print(f"sharing: {CELL} from {netlist}")
        print(f"sharing: limits from {args.config}, XQR Vbc at most {limits.vbc_max:g} V and Vce at least "
              f"{limits.vce_min:g} V, XQF at least {limits.follower_min * 1e6:g} uA")
        if left:
            print(f"sharing: the operating points of {len(left)} conditions ({', '.join(left)}) are left to the "
                  f"sharing rows of 'signoff run'")
        shares, steps = bench(netlist, corners, args.out, judged)
    except (BiasError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    tables = [*share_table(shares, limits), ""] if shares else []
    for line in [*tables, *step_table(steps)]:
        print(line)
    failed = sum(bool(faults(share, limits)) for share in shares) + sum(bool(step_faults(step)) for step in steps)
    print(f"sharing: {len(shares)} operating points and {len(steps)} load steps in {monotonic() - started:.1f} s, "
          f"{failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

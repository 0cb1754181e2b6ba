import argparse
import json
import sys
from pathlib import Path

from clearswing import build, cells, template
from clearswing.characterise import CharacteriseError, describe
from clearswing.spice import SpiceError, fixture_lines, level, load_config, load_resistors, printed, run, tail_device

# Table 1 of the source paper: DBUF3 delay in ns and R_L in ohm for each gate current in uA
PAPER = {50: (0.811, 3200), 100: (0.580, 1600), 200: (0.508, 800)}


def t_unit(results, name, start="A", output="X"):
    """The worst crossover delay from one input pair to one output pair at the reference slew and load, in ns."""
    row, column = build.reference_entry()
    if name not in results["cells"]:
        raise CharacteriseError(f"{name} is not in the characterisation results")
    crossover = results["cells"][name].get("crossover_ns", {}).get(start, {}).get(output, {})
    if sorted(crossover) != ["fall", "rise"]:
        raise CharacteriseError(f"{name} has no rise and fall crossover tables from {start} to {output}")
    rise, fall = crossover["rise"][row][column], crossover["fall"][row][column]
    return max(rise, fall), rise, fall


def in_t_units(results, name):
    """Each arc's crossover delay over the T of the csw_buf of the cell's option, as (input, output, worst, rise, fall)."""
    _, option = cells.family(name)
    reference, _, _ = t_unit(results, f"csw_buf_{option}")
    if not reference > 0:
        raise CharacteriseError(f"csw_buf_{option} has a T of {reference} ns")
    found = []
    for start, outputs in results["cells"][name].get("crossover_ns", {}).items():
        for output in outputs:
            worst, rise, fall = t_unit(results, name, start, output)
            found.append((start, output, worst / reference, rise / reference, fall / reference))
    if not found:
        raise CharacteriseError(f"{name} has no crossover tables")
    return found


# SWING

def swing_deck(cell, corner, netlist, resistors, tail):
    true, complement = cell.pairs[0]
    low, high = (level(value, corner.vdd) for value in cell.levels[true])
    outputs = cell.outputs
    lines = corner.header(f"{cell.name} swing at {corner.name}")
    lines += [f".include {Path(netlist).resolve()}",
              f"xdut {' '.join(pin.lower() for pin in cell.order)} {cell.name}",
              "vvcc vcc 0 {vdd}", "vvee vee 0 0", *fixture_lines(cell.fixture),
              f"v{true.lower()} {true.lower()} 0 {high:g}", f"v{complement.lower()} {complement.lower()} 0 {low:g}"]
    for pin, (width, body) in resistors.items():
        lines += [f"vload_{pin.lower()} load_{pin.lower()} 0 1", f"xload_{pin.lower()} load_{pin.lower()} 0 0 rppd w={width:g} l={body:g} b=0"]
    lines += [".control", "set num_threads=1", "op",
              f"print v({outputs[0].lower()}) v({outputs[1].lower()}) @q.xdut.{tail}.qnpn13g2[ic] "
              + " ".join(f"i(vload_{pin.lower()})" for pin in resistors),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def swing(cell, corner, netlist, folder):
    try:
        resistors = load_resistors(netlist, cell.outputs)
        tail = tail_device(netlist)
        output = run(swing_deck(cell, corner, netlist, resistors, tail), folder, "swing.sp")
        current = printed(output, f"@q.xdut.{tail}.qnpn13g2[ic]")
        loads = [-1 / printed(output, f"i(vload_{pin.lower()})") for pin in resistors]
        high, low = printed(output, f"v({cell.outputs[0].lower()})"), printed(output, f"v({cell.outputs[1].lower()})")
    except SpiceError as error:
        raise CharacteriseError(str(error)) from error
    return {"tail_ua": current * 1e6, "load_ohm": sum(loads) / len(loads), "swing_mv": current * sum(loads) / len(loads) * 1e3,
            "simulated_mv": (high - low) * 1e3}


# REPORT

def report(config_path, results_folder, out):
    config = load_config(config_path)
    rows = []
    for corner in config["corners"]:
        results = json.loads((Path(results_folder) / f"{corner.name}.json").read_text())
        for tail_ua in sorted(template.OPTIONS):
            name = f"csw_buf_{tail_ua}"
            cell = describe(name, config)
            worst, rise, fall = t_unit(results, name)
            figures = swing(cell, corner, Path("build/extracted") / f"{name}.spice", Path(out) / corner.name / name)
            rows.append({"corner": corner.name, "cell": name, "t_unit_ns": worst, "rise_ns": rise, "fall_ns": fall,
                         "paper_ns": PAPER[tail_ua][0], **figures})
    return rows


def arc_rows(config_path, results_folder):
    rows = []
    for corner in load_config(config_path)["corners"]:
        results = json.loads((Path(results_folder) / f"{corner.name}.json").read_text())
        for name in [cell for cell in cells.names()
                     if cell in results["cells"] and not cell.startswith("csw_buf_") and not cells.benched(cell)]:
            for start, output, worst, rise, fall in in_t_units(results, name):
                rows.append({"corner": corner.name, "cell": name, "input": start, "output": output, "t": worst,
                             "rise_t": rise, "fall_t": fall})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clearswing.tunits")
    parser.add_argument("--config", default="signoff/clearswing.toml")
    parser.add_argument("--results", default="build/characterise")
    parser.add_argument("--out", default="build/tunits")
    args = parser.parse_args(argv)
    try:
        rows = report(args.config, args.results, args.out)
        arcs = arc_rows(args.config, args.results)
    except (CharacteriseError, SpiceError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    slew, load = template.REFERENCE_SLEW, template.REFERENCE_LOAD
    print(f"T unit: worst crossover delay of csw_buf at {slew * 1e3:g} ps input transition and {load:g} fF load")
    print(f"{'corner':8}{'cell':13}{'T ps':>8}{'rise ps':>9}{'fall ps':>9}{'paper ps':>10}{'tail uA':>9}{'R_L ohm':>9}{'I R_L mV':>10}{'V mV':>8}")
    for row in rows:
        print(f"{row['corner']:8}{row['cell']:13}{row['t_unit_ns'] * 1e3:8.2f}{row['rise_ns'] * 1e3:9.2f}{row['fall_ns'] * 1e3:9.2f}"
              f"{row['paper_ns'] * 1e3:10.0f}{row['tail_ua']:9.2f}{row['load_ohm']:9.1f}{row['swing_mv']:10.1f}{row['simulated_mv']:8.1f}")
    print()
    print("Crossover delays of the other cells in T units of the csw_buf of the same option and corner")
    print(f"{'corner':8}{'cell':14}{'input':7}{'output':7}{'T':>7}{'rise':>7}{'fall':>7}")
    for row in arcs:
        print(f"{row['corner']:8}{row['cell']:14}{row['input']:7}{row['output']:7}{row['t']:7.2f}{row['rise_t']:7.2f}{row['fall_t']:7.2f}")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "tunits.json").write_text(json.dumps({"t_units": rows, "arcs": arcs}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import json
import math
import sys
from pathlib import Path

from clearswing import cells

MARGIN = 0.010
STEP = 0.005


class WindowError(Exception):
    pass


def read_results(folder):
    found = {}
    for path in sorted(Path(folder).glob("*.json")):
        try:
            results = json.loads(path.read_text())
            corner = results["corner"]["name"]
        except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
            raise WindowError(f"{path} is not a characterisation result: {error}") from None
        if corner in found:
            raise WindowError(f"{path} holds the corner {corner} a second time")
        found[corner] = results
    if not found:
        raise WindowError(f"no characterisation results in {folder}; run 'make characterise' first")
    return found


def offsets(results, cell, pin):
    """The highest simulated 0 and the lowest simulated 1 of one output at each corner, in volts from VCC."""
    found = {}
    for corner, result in results.items():
        try:
            levels = result["cells"][cell]["output_levels"][pin]
            vdd = float(result["corner"]["vdd"])
            zero, one = float(levels["zero_highest_v"]) - vdd, float(levels["one_lowest_v"]) - vdd
        except (KeyError, TypeError, ValueError) as error:
            raise WindowError(f"{corner}: no settled levels of {cell} {pin} ({error})") from None
        if not (math.isfinite(zero) and math.isfinite(one)) or zero >= one:
            raise WindowError(f"{corner}: {cell} {pin} has its 0 at VCC{zero:+.4f} V and its 1 at VCC{one:+.4f} V")
        found[corner] = (zero, one)
    return found


def derive(results, cell, pin, margin=MARGIN, step=STEP):
    """The window of one output over every corner: the margin beyond the worst 0 and 1, rounded outward to the step."""
    found = offsets(results, cell, pin)
    highest_zero = max(zero for zero, _ in found.values()) + margin
    lowest_one = min(one for _, one in found.values()) - margin
    highest_zero = math.ceil(round(highest_zero / step, 6)) * step
    lowest_one = math.floor(round(lowest_one / step, 6)) * step
    if highest_zero >= lowest_one:
        corners = ", ".join(f"{corner} 0 at VCC{zero:+.4f} V, 1 at VCC{one:+.4f} V" for corner, (zero, one) in found.items())
        raise WindowError(f"{cell} {pin}: no window with {margin * 1e3:g} mV of margin holds every corner ({corners})")
    return round(highest_zero, 4), round(lowest_one, 4)


def expression(offset):
    return f"vdd - {-offset:.3f}" if offset < 0 else f"vdd + {offset:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clearswing.windows")
    parser.add_argument("--results", default="build/characterise")
    args = parser.parse_args(argv)
    try:
        results = read_results(args.results)
        for name in sorted(cells.names()):
            family, _ = cells.family(name)
            windowed = getattr(family, "WINDOWED", ())
            if not windowed:
                continue
            parts = []
            for pin in windowed:
                zero, one = derive(results, name, pin)
                parts.append(f'{pin} = ["{expression(zero)}", "{expression(one)}"]')
            print(f"{name}: {', '.join(parts)}")
    except WindowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

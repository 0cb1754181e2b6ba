import argparse
import sys
from pathlib import Path

from clearswing import buf, lef
from clearswing.layout import Devices, LayoutError
from clearswing.rules import RuleError, load_rules

FAMILIES = {f"csw_buf_{option}": (buf.draw, option) for option in (50, 100, 200)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clearswing.build")
    parser.add_argument("view", choices=["gds", "lef"])
    parser.add_argument("cells", nargs="*", default=sorted(FAMILIES))
    parser.add_argument("--devices", default="build/devices")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in FAMILIES]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    try:
        if args.view == "gds":
            rules, devices = load_rules(), Devices(args.devices)
            out = Path(args.out or "build/gds")
            for name in args.cells:
                draw, option = FAMILIES[name]
                path = draw(option, rules, devices).write(out / f"{name}.gds")
                print(f"wrote {path}")
        else:
            out = Path(args.out or "build/lef")
            rules = load_rules()
            for name in args.cells:
                path = lef.write(Path("build/gds") / f"{name}.gds", name, Path(f"cells/{name}.cdl"), rules, out / f"{name}.lef")
                print(f"wrote {path}")
    except (RuleError, LayoutError, lef.AbstractError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys
from pathlib import Path

from clearswing import buf, lef, template, verilog
from clearswing.layout import Devices, LayoutError
from clearswing.rules import RuleError, load_rules

FAMILIES = {f"csw_buf_{option}": (buf, option) for option in template.OPTIONS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clearswing.build")
    parser.add_argument("view", choices=["gds", "lef", "site", "verilog"])
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--devices", default="build/devices")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    args.cells = args.cells or sorted(FAMILIES)
    unknown = [name for name in args.cells if name not in FAMILIES]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    try:
        if args.view == "gds":
            rules, devices = load_rules(), Devices(args.devices)
            out = Path(args.out or "build/gds")
            for name in args.cells:
                family, option = FAMILIES[name]
                path = family.draw(option, rules, devices).write(out / f"{name}.gds")
                print(f"wrote {path}")
        elif args.view == "verilog":
            out = Path(args.out or "build/verilog")
            for name in args.cells:
                family, _ = FAMILIES[name]
                print(f"wrote {verilog.write(name, Path(f'cells/{name}.cdl'), family.FUNCTIONS, out / f'{name}.v')}")
        elif args.view == "site":
            print(f"wrote {lef.write_site(Path(args.out or 'build/lef') / 'csw_site.lef')}")
        else:
            out = Path(args.out or "build/lef")
            rules = load_rules()
            for name in args.cells:
                path = lef.write(Path("build/gds") / f"{name}.gds", name, Path(f"cells/{name}.cdl"), rules, out / f"{name}.lef")
                print(f"wrote {path}")
    except (RuleError, LayoutError, lef.AbstractError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

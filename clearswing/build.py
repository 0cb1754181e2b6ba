import argparse
import sys
from pathlib import Path

from clearswing import cells, template
from clearswing.layout import Devices, LayoutError
from clearswing.rules import RuleError, load_rules
from clearswing.views import lef, liberty, verilog

def reference_entry():
    """The Verilog delays are the typical corner's table entry at the T-unit reference slew and load."""
    return template.CHARACTERISE_SLEWS.index(template.REFERENCE_SLEW), template.CHARACTERISE_LOADS.index(template.REFERENCE_LOAD)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clearswing.build")
    parser.add_argument("view", choices=["gds", "lef", "site", "lib", "verilog"])
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--devices", default="build/devices")
    parser.add_argument("--out", default=None)
    parser.add_argument("--results", default="build/characterise")
    parser.add_argument("--liberty", default="build/lib/clearswing_typ.lib")
    args = parser.parse_args(argv)
    args.cells = args.cells or sorted(cells.names())
    unknown = [name for name in args.cells if name not in cells.names()]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    try:
        if args.view == "gds":
            rules, devices = load_rules(), Devices(args.devices)
            out = Path(args.out or "build/gds")
            for name in args.cells:
                family, option = cells.family(name)
                path = family.draw(option, rules, devices).write(out / f"{name}.gds")
                print(f"wrote {path}")
        elif args.view == "lib":
            out = Path(args.out or "build/lib")
            found = sorted(Path(args.results).glob("*.json"))
            if not found:
                raise ValueError(f"no characterisation results in {args.results}; run 'make characterise' first")
            for results in found:
                print(f"wrote {liberty.write(results, out / f'clearswing_{results.stem}.lib')}")
        elif args.view == "verilog":
            out = Path(args.out or "build/verilog")
            for name in args.cells:
                family, _ = cells.family(name)
                if cells.benched(name):
                    path = verilog.write(name, Path(f"cells/{name}.cdl"), {}, out / f"{name}.v", analog=family.ANALOG)
                else:
                    path = verilog.write(name, Path(f"cells/{name}.cdl"), family.FUNCTIONS, out / f"{name}.v",
                                         liberty=Path(args.liberty), entry=reference_entry())
                print(f"wrote {path}")
        elif args.view == "site":
            print(f"wrote {lef.write_site(Path(args.out or 'build/lef') / 'csw_site.lef')}")
        else:
            out = Path(args.out or "build/lef")
            rules = load_rules()
            for name in args.cells:
                path = lef.write(Path("build/gds") / f"{name}.gds", name, Path(f"cells/{name}.cdl"), rules, out / f"{name}.lef")
                print(f"wrote {path}")
    except (RuleError, LayoutError, lef.AbstractError, liberty.LibertyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from clearswing.benches import startup, tail
from clearswing.benches.bias import read_bias
from clearswing.spice import load_config, workers

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = {"before": Path(__file__).resolve().parent / "csw_bias_before.cdl", "now": ROOT / "cells" / "csw_bias.cdl"}
TEMPS = (0.0, 125.0)
SLOW = tuple(load for load in startup.LOADS if load.supply != "power_up")


def isothermal(path, folder):
    """A copy of the cell with self-heating off in every npn13G2. The cell before the redesign snaps on late, and
    the npn13G2 self-heating then meets a NaN that stops the run, so both cells are compared without it."""
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / path.name
    text = re.sub(r"(npn13G2\s+Nx=\d+)", r"\1 selft=0", path.read_text(), flags=re.I)
    copy.write_text(text)
    return copy


def one(name, corner, load, folder):
    header = folder / "header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(corner.header(f"{name} {corner.name} {corner.temp:g} C")) + "\n")
    cell = read_bias(isothermal(CELLS[name], folder))
    try:
        return startup.measure(load, *startup.simulate(cell, header, load, corner.vdd, folder / load.name))
    except startup.StartupError as error:
        return f"failed: {str(error)[:60]}"


def main(argv=None):
    # The test tails take self-heating off as well, because their own runs stopped at the same snap.
    tail.DEVICE = f"{tail.DEVICE} selft=0"
    parser = argparse.ArgumentParser(prog="python study/startup/compare.py")
    parser.add_argument("--out", default="build/study/startup")
    args = parser.parse_args(argv)
    jobs = []
    for corner in load_config(ROOT / "signoff" / "clearswing.toml")["corners"]:
        for temp in TEMPS:
            point = replace(corner, temp=temp)
            for name in CELLS:
                for load in SLOW:
                    folder = Path(args.out) / f"{name}_{corner.name}_{temp:g}_{load.name}"
                    jobs.append(((name, f"{corner.name} {temp:g} C", load.name), (name, point, load, folder)))
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        found = dict(zip((key for key, _ in jobs), pool.map(lambda job: one(*job[1]), jobs)))

    points = list(dict.fromkeys(point for _, point, _ in found))
    print(f"{'point':<14} {'load':<10} {'before':>8} {'now':>8}")
    for point in points:
        for load in SLOW:
            values = [found[name, point, load.name] for name in CELLS]
            print(f"{point:<14} {load.name:<10} " + " ".join(f"{value:>8.3f}" if isinstance(value, float) else value for value in values))
    return 0


if __name__ == "__main__":
    sys.exit(main())

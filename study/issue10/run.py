import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[1]
KIT = "ihp-sg13g2"
SWING_MV = 250.0


@dataclass(frozen=True)
class Corner:
    label: str
    models: str
    vcc: float
    temp: float


TYP = Corner("typ", "typ", 3.3, 27)
SLOW = Corner("slow", "wcs", 3.135, 125)


def range_corners():
    corners = [TYP, SLOW]
    for models in ("typ", "wcs"):
        for vcc in (3.135, 3.465):
            for temp in (0, 125):
                if (models, vcc, temp) == (SLOW.models, SLOW.vcc, SLOW.temp):
                    continue
                name = "tt" if models == "typ" else models
                label = f"{name}_{vcc:.3f}".replace(".", "v") + f"_{temp}c"
                corners.append(Corner(label, models, vcc, temp))
    return corners


@dataclass(frozen=True)
class Run:
    bench: str
    corner: Corner
    figures: tuple


SWING_FIGURES = ("tail_ua", "load_ohm", "swing_mv", "output_mv", "reference_drop_v", "reference_vce_v")
TERM_FIGURES = (
    "alone_low_mv", "alone_high_mv",
    "terminated_low_mv", "terminated_high_mv",
    "open_collector_low_mv", "open_collector_high_mv",
)
DROOP_FIGURES = (
    "vbn_v", "tail_1_ua", "tail_64_ua", "tail_72_ua", "tail_128_ua", "follower_64_ua",
    "droop_64_mv", "droop_72_mv", "droop_128_mv",
)
PARALLEL_FIGURES = (
    "vbn_v", "tail_ua",
    "low_follower_ua", "high_follower_ua",
    "low_reference_ua", "high_reference_ua",
    "low_reference_vbc_v", "high_reference_vbc_v",
)


def plan():
    runs = [Run("swing", corner, SWING_FIGURES) for corner in range_corners()]
    runs.append(Run("term", TYP, TERM_FIGURES))
    runs += [Run("droop", corner, DROOP_FIGURES) for corner in (TYP, SLOW)]
    runs += [Run("parallel", corner, PARALLEL_FIGURES) for corner in (TYP, SLOW)]
    return runs


# RUN FOLDER

def corner_include(corner):
    return (
        f".lib cornerHBT.lib hbt_{corner.models}\n"
        f".lib cornerRES.lib res_{corner.models}\n"
        f".temp {corner.temp}\n"
        f".param vcc_v={corner.vcc}\n"
    )


def prepare(run, base, spiceinit):
    folder = base / f"{run.bench}_{run.corner.label}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(HERE / f"{run.bench}.cir", folder)
    shutil.copy(HERE / "cells.sp", folder)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "corner.inc").write_text(corner_include(run.corner))
    return folder


# NGSPICE

FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (.*)$")
FAILURE_LINE = re.compile(r"^(error|.*simulation\(s\) aborted|.*doanalyses)", re.IGNORECASE)


def parse(text, wanted, where):
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if FAILURE_LINE.match(line):
            raise RuntimeError(f"{where}: ngspice reports '{line}'")
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in wanted:
            found[match.group(1)] = match.group(2).strip()
    values = {}
    for name in wanted:
        if name not in found:
            raise RuntimeError(f"{where}: figure {name} missing from the ngspice output")
        try:
            value = float(found[name])
        except ValueError:
            raise RuntimeError(f"{where}: figure {name} is not a number: '{found[name]}'") from None
        if not math.isfinite(value):
            raise RuntimeError(f"{where}: figure {name} is not finite: {value}")
        values[name] = value
    return values


def simulate(run, base, spiceinit):
    folder = prepare(run, base, spiceinit)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", f"{run.bench}.cir"],
        cwd=folder, env=env, capture_output=True, text=True, timeout=120,
    )
    text = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(text)
    where = f"{run.bench} at {run.corner.label}"
    if result.returncode != 0:
        raise RuntimeError(f"{where}: ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    return parse(text, run.figures, where)


# REPORT

def report(runs, results):
    lines = []
    swing_errors = {}
    for run in runs:
        values = results[run]
        prefix = f"{run.bench}.{run.corner.label}"
        for name in run.figures:
            lines.append(f"{prefix}.{name} = {values[name]:.6g}")
        if run.bench == "swing":
            error = 100.0 * (values["swing_mv"] - SWING_MV) / SWING_MV
            swing_errors[run.corner.label] = error
            lines.append(f"{prefix}.swing_error_pct = {error:.3f}")

    signoff = max(abs(swing_errors[TYP.label]), abs(swing_errors[SLOW.label]))
    worst_label = max(swing_errors, key=lambda label: abs(swing_errors[label]))
    lines.append(f"swing.signoff_worst_error_pct = {signoff:.3f}")
    lines.append(f"swing.range_worst_error_pct = {abs(swing_errors[worst_label]):.3f}")
    lines.append(f"swing.range_worst_corner = {worst_label}")
    return lines


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        sys.exit(f"no .spiceinit at {spiceinit}")
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on PATH")

    base = Path(os.environ.get("STUDY_RUN_DIR", REPO / "build" / "study" / "issue10"))
    runs = plan()
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        futures = {run: pool.submit(simulate, run, base, spiceinit) for run in runs}
    try:
        results = {run: future.result() for run, future in futures.items()}
    except (RuntimeError, subprocess.TimeoutExpired) as failure:
        sys.exit(f"study failed: {failure}")

    for line in report(runs, results):
        print(line)


if __name__ == "__main__":
    main()

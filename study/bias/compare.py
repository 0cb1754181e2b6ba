import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from clearswing.benches import bias, headroom
from clearswing.spice import load_config

ROOT = Path(__file__).resolve().parents[2]
CANDIDATES = {
    "widlar": ROOT / "cells" / "csw_bias.cdl",
    "brokaw": ROOT / "study" / "bias" / "csw_bias_brokaw.sp",
}
TEMPERATURES = (0, 125)
SUPPLIES = (3.135, 3.465)


# CORNERS AND COMBINATIONS

def combinations():
    """Each corner of the limits file at its own point and at both ends of temperature and VCC."""
    found = []
    for corner in load_config(ROOT / "signoff" / "clearswing.toml")["corners"]:
        found.append((corner.name, corner))
        found += [(f"{corner.name} {temp} C {vdd} V", replace(corner, temp=temp, vdd=vdd))
                  for temp in TEMPERATURES for vdd in SUPPLIES]
    return found


def folder_name(label):
    return re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")


# ONE CANDIDATE AT ONE COMBINATION

def measure(candidate, label, corner, base):
    folder = base / candidate / folder_name(label)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(corner.header(label)) + "\n")
    environment = {"SIGNOFF_DIR": str(folder / "bias"), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(CANDIDATES[candidate])}
    figures = {name: value for name, value, _ in bias.bench(environment, ROOT)}

    order, devices = headroom.read_devices(CANDIDATES[candidate], "csw_bias")
    states = tuple((headroom.load_label(tails), {}) for tails in headroom.LOAD_TAILS)
    cell = headroom.Cell("csw_bias", tuple(order), devices, states, {}, "", CANDIDATES[candidate],
                         "schematic", headroom.LOAD_TAILS)
    limits, worst = headroom.reduce(headroom.simulate(cell, header, folder / "headroom"))
    high, low, forward = worst["csw_bias"]
    figures.update(limits)
    figures["devices"] = (high.device, low.device, forward.device)
    return candidate, label, figures


# TABLE

def summary(results, candidate):
    mine = [figures for name, _, figures in results if name == candidate]
    text = CANDIDATES[candidate].read_text()
    return {
        "npn13G2": len(re.findall(r"\snpn13G2\s", text, re.I)),
        "rppd": len(re.findall(r"\srppd\s", text)),
        "supply at typ (uA)": f"{next(f for n, l, f in results if n == candidate and l == 'typ')['icc_ua']:.0f}",
        "swing error (%)": f"{max(f['swing_error_pct'] for f in mine):.2f}",
        "tail error at typ (%)": f"{next(f for n, l, f in results if n == candidate and l == 'typ')['tail_error_pct']:.2f}",
        "VBN droop (mV)": f"{max(f['vbn_droop_mv'] for f in mine):.2f}",
        "highest Vce (V)": f"{max(f['vce_max_v'] for f in mine):.3f}",
        "lowest Vce (V)": f"{min(f['vce_min_v'] for f in mine):.3f}",
        "highest Vbc (V)": f"{max(f['vbc_max_v'] for f in mine):.3f}",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python study/bias/compare.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "bias"))
    args = parser.parse_args(argv)
    base = Path(args.out)

    # Each bench run already spreads its own simulations over the cores.
    jobs = [(candidate, label, corner) for candidate in CANDIDATES for label, corner in combinations()]
    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)) // 4)) as pool:
        results = list(pool.map(lambda job: measure(*job, base), jobs))

    for candidate, label, figures in results:
        print(f"{candidate:7s} {label:20s} swing error {figures['swing_error_pct']:6.2f} %  "
              f"vce {figures['vce_min_v']:.3f} to {figures['vce_max_v']:.3f} V  "
              f"vbc {figures['vbc_max_v']:.3f} V  ({', '.join(figures['devices'])})")
    rows = {candidate: summary(results, candidate) for candidate in CANDIDATES}
    print()
    print(f"{'':24s}" + "".join(f"{candidate:>10s}" for candidate in CANDIDATES))
    for key in rows["widlar"]:
        print(f"{key:24s}" + "".join(f"{rows[candidate][key]:>10}" for candidate in CANDIDATES))
    return 0


if __name__ == "__main__":
    sys.exit(main())

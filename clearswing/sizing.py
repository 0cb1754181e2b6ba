import argparse
import json
import math
import re
import sys
from pathlib import Path

from clearswing import spice, template
from clearswing.rules import RuleError, load_rules

PROBE_LENGTHS = (1.0, 10.0)

DECK = """* rppd w={w}u l={l}u
.lib cornerRES.lib res_typ
.temp 27
VS a 0 1
XR a 0 0 rppd w={w}u l={l}u
.control
set num_threads=1
op
let resistance = -1 / i(VS)
print resistance
.endc
.end
"""


class SizingError(Exception):
    pass


def parse_resistance(output):
    found = re.findall(r"^resistance = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise SizingError(f"ngspice printed {len(found)} resistance values")
    if not re.fullmatch(spice.NUMBER, found[0]) or not math.isfinite(float(found[0])) or float(found[0]) <= 0:
        raise SizingError(f"ngspice printed the resistance {found[0]!r}")
    return float(found[0])


def measure(run, width, length):
    """The rppd resistance in ohms at the typical corner and 27 C, from the kit's ngspice model."""
    try:
        return parse_resistance(spice.run(DECK.format(w=width, l=length), run, "deck.cir"))
    except spice.SpiceError as error:
        raise SizingError(str(error)) from error


def lengths(targets, width, grid, probe):
    """Body lengths that give each target resistance. The model is linear in l at a fixed w, so two probes fix it."""
    (short, long), values = PROBE_LENGTHS, [probe(width, length) for length in PROBE_LENGTHS]
    slope = (values[1] - values[0]) / (long - short)
    if slope <= 0:
        raise SizingError(f"rppd resistance does not grow with length: {values[0]:g} ohm at {short} um, {values[1]:g} ohm at {long} um")
    offset = values[0] - slope * short
    found = {}
    for name, ohms in targets.items():
        length = (ohms - offset) / slope
        if length <= 0:
            raise SizingError(f"{name}: {ohms:g} ohm is below the {offset:g} ohm of the contact heads")
        found[name] = round(round(length / grid) * grid, 6)
    return found


def targets():
    found = {}
    for option in template.OPTIONS.values():
        found[f"rppd_load_{option.tail_ua}"] = option.load_ohm
        found[f"rppd_emitter_{option.tail_ua}"] = option.emitter_ohm
        found[f"rppd_head_{option.tail_ua}"] = option.head_ohm
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clearswing.sizing")
    parser.add_argument("--out", default="build/devices/resistors.json")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        rules = load_rules()
        if template.RPPD_WIDTH < rules.value("Rppd_a"):
            raise SizingError(f"the rppd width {template.RPPD_WIDTH} um is under the kit's minimum {rules.value('Rppd_a')} um")
        grid = rules.grid
        wanted = targets()
        found = lengths(wanted, template.RPPD_WIDTH, grid, lambda width, length: measure(out.parent / "sizing" / f"l{length:g}", width, length))
    except (RuleError, SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    table = {name: {"w": template.RPPD_WIDTH, "l": found[name], "ohms": wanted[name]} for name in wanted}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

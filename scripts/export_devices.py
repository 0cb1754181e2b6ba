import json
import sys
from pathlib import Path

import klayout.db as db

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root))
from clearswing.rules import load_rules  # noqa: E402
from clearswing.schematic import capacitor_bodies, head_length, series_bodies  # noqa: E402
from clearswing.template import BIAS_SEGMENT, OPTIONS, SITE_WIDTH  # noqa: E402

rules = load_rules()
pin_layers = {rules.layer(metal, "pin") for metal in ("Metal1", "Metal2", "Metal3")}
# The cmim PCell draws no pin shapes, so its plates stand for its pins: PLUS on the top plate's TopMetal1 and
# MINUS on the Metal5 bottom plate.
PLATES = {"cmim": (("PLUS", "TopMetal1"), ("MINUS", "Metal5"))}

out = Path(globals().get("out", "build/devices"))
sizes = out / "resistors.json"
if not sizes.is_file():
    raise SystemExit(f"{sizes} is missing; run 'python -m clearswing.sizing' first")
resistors = json.loads(sizes.read_text())

library = db.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the kit's SG13_dev PCell library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

# DEVICE LIST
devices = {f"npn13G2_nx{nx}": ("npn13G2", {"Nx": nx}) for nx in sorted({option.tail_nx for option in OPTIONS.values()} | {1})}
# One tie a site, so that ties of abutting cells continue the same strip.
devices["ptap1"] = ("ptap1", {"l": f"{SITE_WIDTH:g}u"})
for name, size in resistors.items():
    devices[name] = ("rppd", {"w": f"{size['w']:g}u", "l": f"{size['l']:.3f}u", "b": "0"})
# Every rppd of the bias cell, as the series segments that its generator draws
heads = head_length([(size["ohms"], size["l"]) for size in resistors.values()])
for pieces in series_bodies("csw_bias", BIAS_SEGMENT, rules.grid, heads).values():
    for name, width, length in pieces:
        devices[name] = ("rppd", {"w": f"{width:g}u", "l": f"{length:.3f}u", "b": "0"})
# The bias cell's MIM capacitors
for name, width, length in capacitor_bodies("csw_bias").values():
    devices[name] = ("cmim", {"w": f"{width:g}u", "l": f"{length:g}u"})

# EXPORT
summary = {}
for name, (pcell, parameters) in devices.items():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = db.Technology.technology_by_name("sg13g2").dbu
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(pcell), parameters)
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(variant, db.Trans()))
    top.flatten(True)
    top.name = name

    pins = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in pin_layers:
            continue
        for shape in db.Region(top.begin_shapes_rec(index)).merged().each():
            box = shape.bbox().to_dtype(layout.dbu)
            pins.append({"layer": [info.layer, info.datatype], "box": [box.left, box.bottom, box.right, box.top]})
    for pin, metal in PLATES.get(pcell, ()):
        plate = db.Region(top.begin_shapes_rec(layout.layer(*rules.layer(metal)))).merged()
        if plate.count() != 1:
            raise SystemExit(f"{name}: the {pcell} PCell drew {plate.count()} {metal} plates, not one")
        box = plate.bbox().to_dtype(layout.dbu)
        pins.append({"name": pin, "layer": list(rules.layer(metal)), "box": [box.left, box.bottom, box.right, box.top]})
    box = top.dbbox()
    summary[name] = {"pcell": pcell, "parameters": {key: str(value) for key, value in parameters.items()},
                     "box": [box.left, box.bottom, box.right, box.top], "pins": pins}
    layout.write(str(out / f"{name}.gds"))

(out / "devices.json").write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
print(f"wrote {len(summary)} device bodies to {out}")

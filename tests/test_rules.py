import json
import re
from pathlib import Path

import pytest
from kit_copy import KIT, copy_kit

from clearswing.rules import SOURCES, RuleError, load_rules


@pytest.fixture
def root(tmp_path):
    return copy_kit(tmp_path)


def src(root, key):
    return root / KIT / SOURCES[key]


def edit(root, key, old, new, count=1):
    p = src(root, key)
    text = p.read_text()
    assert old in text, f"damage target {old!r} not in {p.name}"
    p.write_text(text.replace(old, new, count))


def raises(match, fn, *args, **kw):
    with pytest.raises(RuleError, match=match) as e:
        fn(*args, **kw)
    return str(e.value)


def lef_block(root, name):
    return re.search(rf"^LAYER {name}\n(.*?)^END {name}", src(root, "lef").read_text(), re.M | re.S)[1]


def lef_field(block, key):
    return float(re.search(rf"^\s*{key}\s+([-\d.]+)\s*;", block, re.M)[1])


# GOOD READS, COMPARED WITH THE KIT TEXT READ HERE

def test_drc_values_and_grid(root):
    drc = json.loads(src(root, "drc").read_text())["drc_rules"]
    lef_grid = float(re.search(r"MANUFACTURINGGRID\s+([\d.]+)", src(root, "lef").read_text())[1])
    r = load_rules(pdk_root=root, kit=KIT)
    for name in ("M1_a", "M1_b", "Mn_b", "V1_a", "V1_c1", "PWB_d"):
        assert r.value(name) == drc[name]
    assert r.grid == drc["grid"] == lef_grid


def test_lef_routing_and_cut(root):
    r = load_rules(pdk_root=str(root), kit=KIT)
    for name in ("Metal1", "Metal2", "TopMetal1"):
        block, got = lef_block(root, name), r.routing(name)
        assert got.direction == re.search(r"DIRECTION\s+(\w+)", block)[1]
        want = tuple(lef_field(block, k) for k in ("PITCH", "OFFSET", "WIDTH"))
        assert (got.pitch, got.offset, got.width) == want
    table = re.search(r"SPACINGTABLE.*?WIDTH\s+[\d.]+\s+([\d.]+)", lef_block(root, "Metal2"), re.S)
    assert r.routing("Metal2").spacing == float(table[1])  # no plain SPACING: the table's minimum
    assert r.routing("TopMetal1").spacing == lef_field(lef_block(root, "TopMetal1"), "SPACING")
    via2 = lef_block(root, "Via2")
    assert r.cut("Via2").width == lef_field(via2, "WIDTH")
    assert r.cut("Via2").spacing == lef_field(via2, "SPACING")
    assert "WIDTH" not in lef_block(root, "Via1") and r.cut("Via1").width is None


def test_map_layers(root):
    r = load_rules(pdk_root=root)
    assert r.layer("Metal1") == (8, 0)
    assert r.layer("Metal1", "pin") == (8, 2)
    assert r.layer("Metal1", "label") == (8, 25)
    assert r.layer("Via1") == (19, 0)
    assert r.layer("prBoundary") == (189, 0)
    m2 = re.search(r"^NAME\s+Metal2/PIN\s+(\d+)\s+(\d+)", src(root, "map").read_text(), re.M)
    assert r.layer("Metal2", "label") == (int(m2[1]), int(m2[2]))
    assert r.sources == {k: src(root, k) for k in SOURCES}


def test_default_is_pdk_root(root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert load_rules().sources["drc"] == src(root, "drc")


def test_no_cache_across_roots(tmp_path):
    roots = []
    for sub, width in (("a", "0.16"), ("b", "0.17")):
        r = copy_kit(tmp_path / sub)
        edit(r, "drc", '"M1_a": 0.16', f'"M1_a": {width}')
        roots.append(r)
    assert [load_rules(pdk_root=r).value("M1_a") for r in roots] == [0.16, 0.17]


# MISSING KIT / ENVIRONMENT / FILES

def test_missing_kit(root):
    msg = raises("nokit", load_rules, pdk_root=root, kit="nokit")
    assert str(root) in msg


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    raises("PDK_ROOT", load_rules)


@pytest.mark.parametrize("key", sorted(SOURCES))
def test_missing_file(root, key):
    src(root, key).unlink()
    raises(re.escape(Path(SOURCES[key]).name), load_rules, pdk_root=root)


# GARBLED FILES

@pytest.mark.parametrize("old,new,match", [
    ('"grid": 0.005,', '"grid": 0.005', "not valid JSON"),
    ('"drc_rules"', '"rules"', "drc_rules"),
    ('"NW_b": 0.62', '"NW_a": 0.62', "duplicate"),
], ids=["unparsable", "no-drc_rules", "duplicate-key"])
def test_garbled_json(root, old, new, match):
    edit(root, "drc", old, new)
    raises(match, load_rules, pdk_root=root)


@pytest.mark.parametrize("bad", ['"0.16"', "NaN", "Infinity", "-0.005", "true"])
def test_bad_rule_value(root, bad):
    edit(root, "drc", '"M1_a": 0.16', f'"M1_a": {bad}')
    msg = raises("M1_a", load_rules(pdk_root=root).value, "M1_a")
    assert "sg13g2_tech_default.json" in msg


def test_zero_rule_accepted(root):
    edit(root, "drc", '"M1_a": 0.16', '"M1_a": 0')
    assert load_rules(pdk_root=root).value("M1_a") == 0.0


@pytest.mark.parametrize("key,old,new", [
    ("lef", "MANUFACTURINGGRID 0.005 ;", "MANUFACTURINGGRID 0.01 ;"),
    ("drc", '"grid": 0.005', '"grid": 0.01'),
], ids=["lef", "drc"])
def test_grid_off_by_one_step(root, key, old, new):
    edit(root, key, old, new)
    raises("MANUFACTURINGGRID", load_rules, pdk_root=root)


def test_grid_same_value_other_spelling(root):
    edit(root, "lef", "MANUFACTURINGGRID 0.005 ;", "MANUFACTURINGGRID 0.0050;")
    assert load_rules(pdk_root=root).grid == 0.005


def test_lef_cut_off(root):
    p = src(root, "lef")
    p.write_text(p.read_text().split("END LIBRARY")[0])
    raises("END LIBRARY", load_rules, pdk_root=root)


@pytest.mark.parametrize("old,new,match", [
    ("END Metal2\n", "\n", "Metal2 has no 'END Metal2'"),
    ("WIDTH\t\t0.20 ;", "WIDTH\t\tabc ;", "'Metal2' WIDTH is not a number"),
    ("MANUFACTURINGGRID 0.005 ;", "", "MANUFACTURINGGRID"),
    ("END UNITS", "END UNIT", "UNITS has no 'END UNITS'"),
], ids=["layer-without-END", "width-not-number", "no-grid", "units-without-END"])
def test_garbled_lef(root, old, new, match):
    edit(root, "lef", old, new)
    assert "sg13g2_tech.lef" in raises(match, load_rules, pdk_root=root)


@pytest.mark.parametrize("new,match", [
    ("19\n", "4 columns"), ("19 0 x\n", "4 columns"),
    ("19 0.5\n", "not integers"), ("19 -1\n", "not integers"),
], ids=["3-columns", "5-columns", "decimal", "negative"])
def test_garbled_map(root, new, match):
    edit(root, "map", "19                 0\n", new)  # the first Via1 row
    assert "sg13g2.map:" in raises(match, load_rules, pdk_root=root)


def test_map_comments_and_blanks_fine(root):
    edit(root, "map", "\nMetal1 ", "\n   \n# a comment\n\t\nMetal1 ")
    assert load_rules(pdk_root=root).layer("Metal1") == (8, 0)


def test_map_ambiguous_entry(root):
    edit(root, "map", "\nMetal1 ", "\nMetal1 NET 8 7\nMetal1 ")
    raises("ambiguous drawing entry for layer 'Metal1'", load_rules(pdk_root=root).layer, "Metal1")


# MISSING RULE / LAYER

def test_missing_rule(root):
    msg = raises("M9_z", load_rules(pdk_root=root).value, "M9_z")
    assert "sg13g2_tech_default.json: no rule 'M9_z'" in msg


def test_missing_map_layer(root):
    r = load_rules(pdk_root=root)
    assert "sg13g2.map" in raises("'Metal9'", r.layer, "Metal9")
    raises("no label entry for layer 'Via1'", r.layer, "Via1", "label")
    raises("unknown purpose", r.layer, "Metal1", "drawn")


def test_missing_lef_layer(root):
    r = load_rules(pdk_root=root)
    assert "sg13g2_tech.lef" in raises("no LAYER 'Metal9'", r.routing, "Metal9")
    raises("no LAYER 'Via9'", r.cut, "Via9")
    raises("not ROUTING", r.routing, "Via1")
    raises("not CUT", r.cut, "Metal1")


def test_missing_lef_field(root):
    edit(root, "lef", "PITCH\t\t0.48 ;", "")
    raises("'Metal2' has no plain PITCH", load_rules(pdk_root=root).routing, "Metal2")


# DECK LAYER DEFINITIONS

def test_layer_from_deck_definitions(root):
    text = src(root, "layers").read_text()
    found = re.search(r"^trans_drw\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)
    assert load_rules(pdk_root=root).layer("TRANS") == (int(found[1]), int(found[2]))


def test_map_wins_over_deck_definitions(root):
    edit(root, "layers", "metal1_drw = get_polygons(8, 0)", "metal1_drw = get_polygons(8, 9)")
    assert load_rules(pdk_root=root).layer("Metal1") == (8, 0)


def test_deck_definitions_without_any_layer(root):
    src(root, "layers").write_text("# nothing here\n")
    raises("no drawing layer definition", load_rules, pdk_root=root)


def test_layer_in_neither_source(root):
    raises("no layer 'Unobtainium'", load_rules(pdk_root=root).layer, "Unobtainium")

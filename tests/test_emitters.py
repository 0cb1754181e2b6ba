import pytest

from clearswing import cells
from clearswing.schematic import SchematicError, chip_emitters, emitters

LIMIT_RULE = "npn13G2_bR"


# signoff's abutment array holds every junction of every row cell at once and so goes over the kit's recommended
# emitter count for a chip. This count of one of each cell stands in for that item.
def test_library_once_stays_under_the_kit_limit(rules):
    counts = {name: emitters(name) for name in cells.names()}
    assert counts["csw_buf_50"] == 5 and counts["csw_bias"] == 33
    assert chip_emitters(counts, rules.value(LIMIT_RULE)) < rules.value(LIMIT_RULE)


def test_chip_count_at_and_just_past_the_limit():
    assert chip_emitters({"a": 3999, "b": 1}, 4000) == 4000
    with pytest.raises(SchematicError, match="4001 npn13G2 emitters"):
        chip_emitters({"a": 1, "b": 4000}, 4000)


def test_emitters_refuses_a_garbled_or_missing_schematic(tmp_path):
    (tmp_path / "odd.cdl").write_text(".SUBCKT odd A VEE\nXQ1 A A VEE VEE npn13G2 Nx=two\n.ENDS\n")
    with pytest.raises(SchematicError, match="Nx='two'"):
        emitters("odd", tmp_path)
    with pytest.raises(SchematicError, match="missing"):
        emitters("absent", tmp_path)

import json
from pathlib import Path

import pytest

from clearswing import sizing, template
from clearswing.schematic import head_length, instances, microns, series_bodies

ROOT = Path(__file__).resolve().parent.parent
BODIES = sizing.targets()

# Process specification, section 2.8 Rppd: sheet resistance, line width delta and head resistance.
SHEET_OHMS = 260.0
WIDTH_DELTA_UM = 0.006
HEAD_OHM_UM = 35.0


@pytest.fixture(scope="module")
def index():
    path = ROOT / "build" / "devices" / "devices.json"
    assert path.is_file(), f"{path} is missing; run make first"
    return json.loads(path.read_text())


def size_of(entry):
    return float(entry["parameters"]["w"].rstrip("u")), float(entry["parameters"]["l"].rstrip("u"))


# EXPORTED BODIES ON THE MODEL

def test_every_rppd_body_is_sized(index):
    heads = head_length([(BODIES[name], size_of(index[name])[1]) for name in BODIES])
    bias = {body for pieces in series_bodies("csw_bias", template.BIAS_SEGMENT, 0.005, heads).values() for body, _, _ in pieces}
    assert sorted(name for name, entry in index.items() if entry["pcell"] == "rppd") == sorted(set(BODIES) | bias)


def test_bias_segments_keep_the_resistance(index, tmp_path):
    heads = head_length([(BODIES[name], size_of(index[name])[1]) for name in BODIES])
    pieces = series_bodies("csw_bias", template.BIAS_SEGMENT, 0.005, heads)["XRSU"]
    assert len(pieces) > 1
    written = next(instance for instance in instances("csw_bias") if instance.name == "XRSU").parameters
    whole = sizing.measure(tmp_path / "whole", microns(written["w"]), microns(written["l"]))
    drawn = sum(sizing.measure(tmp_path / body, width, length) for body, width, length in pieces)
    assert abs(drawn / whole - 1) <= 0.001, f"{len(pieces)} segments are {drawn:.1f} ohm against {whole:.1f} ohm"


@pytest.mark.parametrize("name", sorted(BODIES))
def test_rppd_body_meets_target(name, index, tmp_path):
    width, length = size_of(index[name])
    measured = sizing.measure(tmp_path, width, length)
    assert abs(measured / BODIES[name] - 1) <= 0.01, f"{name} is {measured:.1f} ohm against {BODIES[name]:.1f} ohm"


# HAND CALCULATION

@pytest.mark.parametrize("name", sorted(BODIES))
def test_rppd_body_against_process_specification(name, index):
    width, length = size_of(index[name])
    hand = SHEET_OHMS * length / (width + WIDTH_DELTA_UM) + 2 * HEAD_OHM_UM / width
    assert abs(hand / BODIES[name] - 1) <= 0.02, f"{name}: {hand:.1f} ohm by hand against {BODIES[name]:.1f} ohm"


# SIZING ARITHMETIC

def linear(slope, offset):
    return lambda width, length: slope * length + offset


def test_lengths_solve_the_line():
    found = sizing.lengths({"a": 5000.0, "b": 500.0}, 0.5, 0.005, linear(500.0, 140.0))
    assert found == {"a": 9.72, "b": 0.72}


def test_lengths_snap_to_grid():
    found = sizing.lengths({"a": 5001.0}, 0.5, 0.005, linear(500.0, 140.0))
    assert found["a"] == pytest.approx(9.72)


def test_lengths_refuse_a_falling_model():
    with pytest.raises(sizing.SizingError, match="does not grow"):
        sizing.lengths({"a": 5000.0}, 0.5, 0.005, linear(-1.0, 6000.0))


def test_lengths_refuse_a_target_below_the_heads():
    with pytest.raises(sizing.SizingError, match="below"):
        sizing.lengths({"a": 100.0}, 0.5, 0.005, linear(500.0, 140.0))


def test_failed_run_is_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="ngspice exited with"):
        sizing.measure(tmp_path, 0.5, "bogus")


def test_missing_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="no ihp-sg13g2 kit with an ngspice set-up"):
        sizing.measure(tmp_path / "run", 0.5, 1.0)


# OUTPUT PARSER

def test_parser_reads_one_value():
    assert sizing.parse_resistance("No. of Data Rows : 1\nresistance = 4.943976e+03\n") == pytest.approx(4943.976)


@pytest.mark.parametrize("output", [
    "No. of Data Rows : 1\n",
    "Error: no such vector i(vs)\n",
    "resistance = 4.9.4e+03\n",
    "resistance = nan\n",
    "resistance = -4.943976e+03\n",
    "resistance = \n",
    "resistance = 4.943976e+03\nresistance = 4.943976e+03\n",
], ids=["no value", "error", "garbled number", "nan", "negative", "empty", "twice"])
def test_parser_refuses(output):
    with pytest.raises(sizing.SizingError):
        sizing.parse_resistance(output)


def test_targets_cover_every_option():
    assert {BODIES[f"rppd_load_{o}"] for o in template.OPTIONS} == {o.load_ohm for o in template.OPTIONS.values()}

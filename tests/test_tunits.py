import json
from pathlib import Path

import pytest

from clearswing import build, tunits
from clearswing.characterise import CharacteriseError
from clearswing.spice import SpiceError, load_resistors, printed, tail_device

CASE = Path(__file__).resolve().parent / "cases" / "tunits_buffer.spice"


def doctored(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / CASE.name
    path.write_text(text.replace(old, new))
    return path


def crossover(rise, fall):
    row, column = build.reference_entry()
    tables = {}
    for edge, value in (("rise", rise), ("fall", fall)):
        table = [[0.0] * (column + 1) for _ in range(row + 1)]
        table[row][column] = value
        tables[edge] = table
    return {"cells": {"csw_buf_50": {"crossover_ns": {"A": {"X": tables}}}}}


# T UNIT

def test_t_unit_is_the_slower_edge_in_either_order():
    assert tunits.t_unit(crossover(0.040, 0.030), "csw_buf_50")[0] == 0.040
    assert tunits.t_unit(crossover(0.030, 0.040), "csw_buf_50")[0] == 0.040


def test_t_unit_needs_both_edges():
    results = crossover(0.04, 0.03)
    del results["cells"]["csw_buf_50"]["crossover_ns"]["A"]["X"]["fall"]
    with pytest.raises(CharacteriseError):
        tunits.t_unit(results, "csw_buf_50")


def shifter_results(buffer, x2, x1):
    """Results with csw_buf_50's T and csw_ls_50's crossovers at the reference entry, each as (rise, fall) in ns."""
    results = crossover(*buffer)
    shifter = {}
    for output, edges in (("X2", x2), ("X1", x1)):
        shifter[output] = crossover(*edges)["cells"]["csw_buf_50"]["crossover_ns"]["A"]["X"]
    results["cells"]["csw_ls_50"] = {"crossover_ns": {"A": shifter}}
    return results


@pytest.mark.parametrize("buffer", [(0.040, 0.030), (0.030, 0.040)], ids=["rise slower", "fall slower"])
def test_arcs_in_t_units_of_the_same_option(buffer):
    found = tunits.in_t_units(shifter_results(buffer, (0.016, 0.020), (0.030, 0.026)), "csw_ls_50")
    assert [row[:2] for row in found] == [("A", "X2"), ("A", "X1")]
    assert found[0][2:] == pytest.approx((0.5, 0.4, 0.5))
    assert found[1][2:] == pytest.approx((0.75, 0.75, 0.65))


def test_arcs_in_t_units_need_the_buffer_of_the_option():
    results = shifter_results((0.04, 0.03), (0.016, 0.020), (0.030, 0.026))
    results["cells"]["csw_buf_100"] = results["cells"].pop("csw_buf_50")
    with pytest.raises(CharacteriseError, match="csw_buf_50"):
        tunits.in_t_units(results, "csw_ls_50")


def test_arc_rows_leave_out_the_bias_cell(tmp_path):
    results = shifter_results((0.04, 0.03), (0.016, 0.020), (0.030, 0.026))
    results["cells"]["csw_bias"] = {"crossover_ns": {}, "arcs": []}
    config = tmp_path / "one.toml"
    config.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    (tmp_path / "typ.json").write_text(json.dumps(results))
    assert [(row["cell"], row["output"]) for row in tunits.arc_rows(config, tmp_path)] == [("csw_ls_50", "X2"), ("csw_ls_50", "X1")]


def test_arcs_in_t_units_need_a_crossover():
    results = shifter_results((0.04, 0.03), (0.016, 0.020), (0.030, 0.026))
    results["cells"]["csw_ls_50"]["crossover_ns"] = {}
    with pytest.raises(CharacteriseError, match="csw_ls_50 has no crossover"):
        tunits.in_t_units(results, "csw_ls_50")


# EXTRACTED LOADS AND TAIL

def test_load_resistors_in_either_orientation():
    found = load_resistors(CASE, ["X", "X_N"])
    assert found["X"] == pytest.approx((0.5e-6, 9.57e-6))
    assert found["X_N"] == pytest.approx((0.5e-6, 9.6e-6))


def test_missing_load_resistor(tmp_path):
    with pytest.raises(SpiceError, match="X_N"):
        load_resistors(doctored(tmp_path, "X2 X_N VCC", "X2 X_N VEE"), ["X", "X_N"])


def test_two_load_resistors(tmp_path):
    with pytest.raises(SpiceError, match="two rppd"):
        load_resistors(doctored(tmp_path, "X0 VEE et", "X0 VCC X"), ["X", "X_N"])


def test_garbled_length(tmp_path):
    with pytest.raises(SpiceError, match="unreadable"):
        load_resistors(doctored(tmp_path, "l=9.57u", "l=9.5.7u"), ["X", "X_N"])


def test_missing_netlist(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        load_resistors(tmp_path / "none.spice", ["X"])


def test_tail_device():
    assert tail_device(CASE) == "xqt"


def test_two_tails(tmp_path):
    with pytest.raises(SpiceError, match="2 npn13G2"):
        tail_device(doctored(tmp_path, "XQA X_N A e3", "XQA X_N VBN e3"))


def test_printed_value_missing_or_twice():
    assert printed("v(x) = 3.299979e+00\n", "v(x)") == pytest.approx(3.299979)
    with pytest.raises(SpiceError):
        printed("v(x) = 3.3\nv(x) = 3.2\n", "v(x)")
    with pytest.raises(SpiceError):
        printed("v(x) = nan\n", "v(x)")

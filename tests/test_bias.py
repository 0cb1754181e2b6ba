import math
import re
import shutil
from pathlib import Path

import pytest

from clearswing import template
from clearswing.benches import bias
from clearswing.benches.bias import (LOADS, BiasError, circuit, deck, operating_points, parse, prepare, read_bias,
                                     read_buffer, reduce, reorder, report, variants, vectors, waveform)
from clearswing.spice import kit_root, load_config, locked_limit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bias"
OUTPUT = CASES / "op_t128.out"
NAMES = ("@q.xbuf.xqt.qnpn13g2[ic]", "v(x)", "v(x_n)", "v(vbn)", "i(vvcc)", "i(vrl0)", "i(vrl1)")
BAND_GAP_LINES = "v(vcc) = 3.300000000e+00\nv(xbias0.n) = 2.110000000e+00\n"


def output():
    """The stored output of load t128, with the band-gap vectors that the bench prints since it was stored."""
    return OUTPUT.read_text().replace("\ni(vrl0)", "\n" + BAND_GAP_LINES + "i(vrl0)")


def limit(figure):
    return locked_limit(f"bias.{figure}", "max")


# FIGURES

def points(tails=None, loads=None, outputs=None, vbn=(0.8719, 0.8710), vbg=None):
    """Operating points of every load and option, at nominal unless given."""
    names = [name for load in LOADS for name in bias.point_names(load)]
    found = {}
    for name in names:
        for option in bias.OPTIONS:
            found[name, option] = {"tail": template.OPTIONS[option].tail_a, "load": template.OPTIONS[option].load_ohm,
                                   "outputs": template.SWING, "vbn": vbn[0] if name == "t1" else vbn[1], "icc": 665e-6,
                                   "vbg": 1.19}
    for key, value in (vbg or {}).items():
        found[key]["vbg"] = value
    for key, value in (tails or {}).items():
        found[key]["tail"] = value
    for key, value in (loads or {}).items():
        found[key]["load"] = value
    for key, value in (outputs or {}).items():
        found[key]["outputs"] = value
    return found


def figures(found):
    return {name: value for name, value, judged in reduce(found) if judged}


def printed(found):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in report(reduce(found))}


@pytest.mark.parametrize("flip", [False, True])
def test_worst_tail_error(flip):
    found = points({("t1", 50): 51e-6, ("t1", 200): 194e-6})
    if flip:
        found = dict(reversed(found.items()))
    assert figures(found)["tail_error_pct"] == pytest.approx(3.0)


def test_tail_error_reads_the_lone_buffer_only():
    found = points({("t64", 100): 90e-6, ("t1", 100): 101e-6})
    assert figures(found)["tail_error_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_swing_error(flip):
    loads = {("t128a", 50): 5000 * 0.99, ("t64", 200): 1250 * 1.024, ("t128b", 100): 2500 * 0.98}
    found = points(loads=loads)
    if flip:
        found = dict(reversed(found.items()))
    assert figures(found)["swing_error_pct"] == pytest.approx(2.4)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_swing_error_of_the_two_orders(flip):
    first, second = (("t128a", 200), ("t128b", 200))[::-1 if flip else 1]
    found = points({first: 200e-6 * 1.03, second: 200e-6 * 1.01}, {first: 1250 * 0.99, second: 1250 * 1.02})
    assert figures(found)["swing_error_pct"] == pytest.approx(3.02)


def test_swing_is_tail_current_times_load_not_the_outputs():
    found = points({("t64", 50): 52e-6}, {("t64", 50): 5000 / 1.04 * 0.98}, {("t1", 100): 0.20, ("t64", 50): 0.30})
    assert figures(found)["swing_error_pct"] == pytest.approx(2.0)
    lines = printed(found)
    assert lines["swing_050_t64_mv"] == pytest.approx(245.0) and lines["outputs_050_t64_mv"] == pytest.approx(300.0)
    assert lines["load_050_ohm"] == pytest.approx(5000.0)


@pytest.mark.parametrize("vbn", [(0.8719, 0.8710), (0.8710, 0.8719)])
def test_droop_is_the_absolute_shift(vbn):
    assert figures(points(vbn=vbn))["vbn_droop_mv"] == pytest.approx(0.9)


@pytest.mark.parametrize("current", [0.0, -1e-9])
def test_buffer_without_current_fails(current):
    with pytest.raises(BiasError, match="csw_buf_100 with load t64"):
        reduce(points({("t64", 100): current}))


def test_just_past_each_limit():
    tail_max, swing_max, droop_max = (limit(name) for name in ("tail_error_pct", "swing_error_pct", "vbn_droop_mv"))
    found = points({("t1", 50): 50e-6 * (1 + tail_max / 100 + 1e-7)}, {("t64", 200): 1250 * (1 - swing_max / 100 - 1e-7)},
                   vbn=(0.87, 0.87 - droop_max / 1e3 - 1e-9))
    lines = printed(found)
    assert lines["tail_error_pct"] > tail_max and lines["swing_error_pct"] > swing_max
    assert lines["vbn_droop_mv"] > droop_max


def test_swing_just_past_its_limit_from_above():
    swing_max = limit("swing_error_pct")
    found = points({("t128b", 100): 100e-6 * (1 + swing_max / 100 + 1e-7)})
    assert printed(found)["swing_error_pct"] > swing_max


def test_figure_lines():
    lines = report(reduce(points()))
    names = [line.split(" = ")[0] for line in lines]
    assert names[:3] == ["tail_error_pct", "swing_error_pct", "vbn_droop_mv"]
    assert all(line.count("=") == 1 for line in lines)
    assert all(name == name.lower() and name.rsplit("_", 1)[1] in ("pct", "mv", "ua", "ohm") for name in names)
    assert {"tail_050_t1_ua", "swing_200_t128b_mv", "outputs_200_t1_mv", "load_050_ohm", "vbn_t64_mv", "icc_ua",
            "vbg_mv"} <= set(names)
    assert not any("settle" in name for name in names)
    assert len(names) == len(set(names))


def test_band_gap_is_read_with_the_lone_200_ua_buffer():
    found = points(vbg={("t1", 200): 1.2034, ("t1", 50): 1.25, ("t64", 200): 1.15, ("t128a", 200): 1.1})
    assert printed(found)["vbg_mv"] == pytest.approx(1203.4)
    assert ("vbg_mv", pytest.approx(1203.4), False) in reduce(found)


def test_figure_that_is_not_finite_fails():
    with pytest.raises(BiasError, match="nan"):
        report([("swing_error_pct", float("nan"), True)])


# NETLISTS

def test_schematic_names_the_devices_the_bench_reads():
    cell = read_bias(ROOT / "cells" / "csw_bias.cdl")
    assert [port.upper() for port in cell.ports] == ["VBN", "VCC", "VEE"]
    assert cell.qr.base.upper() == "LOC" and cell.qf.emitter.upper() == "LOC"
    assert cell.lines[cell.reference].split()[0] == "XRREF"


def test_renamed_reference_resistor_is_found_by_its_nets():
    cell = read_bias(CASES / "csw_bias_renamed_reference.cdl")
    assert cell.lines[cell.reference].split()[0] == "XRSENSE"
    assert cell.reference_length == pytest.approx(24.5e-6)


def test_reference_split():
    cell = read_bias(CASES / "csw_bias_core.cdl")
    assert cell.reference_length == pytest.approx(24.5e-6)
    text = "\n".join(variants(cell, 2))
    assert ".param lref_0=2.45e-05 lref_1=2.45e-05" in text
    assert "XRREF VCC S VEE rppd w=0.5u l={lref_1}" in text
    assert text.count(".SUBCKT csw_bias_0 VBN VCC VEE") == 1 and text.count(".ends") == 2
    assert reorder(cell, (0.995, 1.005)) == ["alterparam lref_0=2.43775e-05", "alterparam lref_1=2.46225e-05", "reset"]


@pytest.mark.parametrize("name, message", [
    ("csw_bias_no_reference.cdl", "no rppd between VCC and S"),
    ("csw_bias_two_references.cdl", "2 rppd between VCC and S"),
    ("csw_bias_follower_off_loc.cdl", "emitter of XQF is on LOC2"),
    ("missing.cdl", "is missing"),
])
def test_bad_bias_netlist_fails(name, message):
    with pytest.raises(BiasError, match=message):
        read_bias(CASES / name)


def test_netlist_with_two_subcircuits_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "csw_bias_core.cdl").read_text() + (ROOT / "cells" / "csw_buf_50.cdl").read_text())
    with pytest.raises(BiasError, match="expected .subckt csw_bias alone"):
        read_bias(netlist)


def test_missing_extracted_buffer_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(BiasError, match="csw_buf_50.spice is missing; run 'make extract' first"):
        prepare(header, CASES / "csw_bias_core.cdl", tmp_path / "run", root=tmp_path)


def test_buffer_tail_and_loads():
    buffer = read_buffer(CASES / "csw_buf_50.spice", "csw_buf_50")
    assert buffer.tail == "xqt"
    assert [words[:3] for words in buffer.loads] == [["X1", "VCC", "X"], ["X2", "X_N", "VCC"]]
    assert buffer.loads[1][5:] == ["l=9.57u", "w=0.5u", "b=0"]
    assert vectors(buffer)["tail"] == "@q.xbuf.xqt.qnpn13g2[ic]"


def doctored(tmp_path, old, new):
    text = (CASES / "csw_buf_50.spice").read_text()
    assert old in text
    path = tmp_path / "csw_buf_50.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("X0 VEE et VEE", "X0 VCC X_N VEE", "2 rppd between VCC and X_N"),
    ("X1 VCC X VEE", "X1 VEE X VEE", "no rppd between VCC and X,"),
    ("XQT f1 VBN", "XQT f1 VB", "0 npn13G2 with its base on VBN"),
    ("XQA X_N A e3", "XQA X_N VBN e3", "2 npn13G2 with its base on VBN"),
])
def test_buffer_without_one_load_or_one_tail_fails(tmp_path, old, new, message):
    with pytest.raises(BiasError, match=message):
        read_buffer(doctored(tmp_path, old, new), "csw_buf_50")


# DECKS

@pytest.fixture
def setup(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return prepare(header, CASES / "csw_bias_core.cdl", tmp_path / "run", root=ROOT)


def test_load_copies_sit_on_their_own_sources(setup):
    lines = circuit(setup, 50, LOADS[0])
    words = {line.split()[0]: line.split() for line in lines if line.split()}
    assert words["xrl0"][1:4] == ["rl0_vcc", "rl0_out", "0"] and words["xrl1"][1:4] == ["rl1_out", "rl1_vcc", "0"]
    assert words["xrl1"][4:] == setup.bufs[50].loads[1][4:]
    assert words["vrl0"][1:] == ["rl0_vcc", "0", "{vdd}"] and words["vrl1_out"][1:] == ["rl1_out", "0", "{vdd", "-", "0.25}"]
    assert words["vbuf"][1:] == ["vccbuf", "0", "{vdd}"] and not any("pwl" in line for line in lines)


def test_every_order_in_one_process(setup):
    lines = deck(setup, 200, LOADS[2]).splitlines()
    control = lines[lines.index(".control"):]
    assert control.count("op") == 2 and control.count("reset") == 2
    assert [line for line in control if line.startswith("echo")] == ["echo bias point t128a", "echo bias point t128b"]
    assert control.index("alterparam lref_0=2.43775e-05") < control.index("echo bias point t128a")
    assert not any(line.startswith("tran") for line in lines)


# NGSPICE OUTPUT

def test_printed_points_are_read_in_order():
    found = parse(output(), NAMES, ["t128a", "t128b"])
    assert list(found) == ["t128a", "t128b"]
    assert found["t128b"]["@q.xbuf.xqt.qnpn13g2[ic]"] == pytest.approx(5.025364407e-05)
    assert found["t128a"]["i(vrl1)"] == pytest.approx(-5.00018160e-05)


@pytest.mark.parametrize("old, new, message", [
    ("v(vbn) = 8.710031594e-01\ni(vvcc)", "i(vvcc)", "point t128a: ngspice printed 0 values of v\\(vbn\\)"),
    ("v(x) = 3.299978848e+00\nv(x_n)", "v(x) = nan\nv(x_n)", "point t128a: ngspice printed 0 values of v\\(x\\)"),
    ("i(vrl0) = -5.00018160e-05\ni(vrl1) = -5.00018160e-05\nngspice",
     "i(vrl0) = -1e999\ni(vrl1) = -5.00018160e-05\nngspice", "point t128b: i\\(vrl0\\) = -inf is not finite"),
    ("bias point t128b\n", "", "reported points t128a, expected t128a t128b"),
    ("bias point t128a\n", "bias point t128b\n", "reported points t128b t128b"),
])
def test_garbled_or_missing_output_fails(old, new, message):
    text = output()
    assert old in text
    with pytest.raises(BiasError, match=message):
        parse(text.replace(old, new, 1), NAMES, ["t128a", "t128b"])


def test_output_cut_short_fails():
    text = output()
    with pytest.raises(BiasError, match="point t128b: ngspice printed 0 values of i\\(vrl1\\)"):
        parse(text[:text.rindex("i(vrl1)")], NAMES, ["t128a", "t128b"])


def test_band_gap_from_the_printed_point(setup, monkeypatch):
    monkeypatch.setattr(bias, "run", lambda deck, folder, name: output())
    found = operating_points(setup, 200, LOADS[2])
    assert [point["vbg"] for point in found.values()] == pytest.approx([1.19, 1.19])


@pytest.mark.parametrize("name", ["v(vcc)", "v(xbias0.n)"])
def test_band_gap_vector_missing_fails(setup, monkeypatch, name):
    text = output().replace(f"{name} = ", f"{name}_lost = ", 1)
    monkeypatch.setattr(bias, "run", lambda deck, folder, name: text)
    with pytest.raises(BiasError, match=f"point t128a: ngspice printed 0 values of {re.escape(name)}"):
        operating_points(setup, 200, LOADS[2])


def test_deck_prints_the_first_cell_band_gap(setup):
    lines = deck(setup, 200, LOADS[2]).splitlines()
    prints = [line for line in lines if line.startswith("print ")]
    assert prints and all("v(vcc)" in line.split() and "v(xbias0.n)" in line.split() for line in prints)


def test_failure_names_the_load_and_its_folder(setup, monkeypatch):
    text = output().replace("v(vbn) = 8.710031594e-01\ni(vvcc)", "i(vvcc)")
    monkeypatch.setattr(bias, "run", lambda deck, folder, name: text)
    with pytest.raises(BiasError) as error:
        operating_points(setup, 100, LOADS[2])
    message = str(error.value)
    assert "csw_buf_100 with the buffer and 127 extra tails on two bias cells" in message
    assert str(setup.folder / "t128_100" / "ngspice.out") in message and "v(vbn)" in message


def test_load_copy_without_current_fails(setup, monkeypatch):
    text = output().replace("i(vrl1) = -5.00018160e-05", "i(vrl1) = 1.00000000e-06")
    monkeypatch.setattr(bias, "run", lambda deck, folder, name: text)
    with pytest.raises(BiasError, match="point t128a: the copy of the load resistor to X_N carries -1e-06 A"):
        operating_points(setup, 50, LOADS[2])


def test_ngspice_error_fails(setup):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    with pytest.raises(BiasError, match="csw_buf_50 with the buffer alone on one bias cell: ngspice") as error:
        operating_points(setup, 50, LOADS[0])
    assert str(setup.folder / "t1_50" / "ngspice.out") in str(error.value)


@pytest.mark.parametrize("name, message", [("point_nan.txt", "not finite"), ("point_cut.txt", "2 values"),
                                           ("point_missing.txt", "is missing")])
def test_garbled_or_missing_waveform_fails(name, message):
    with pytest.raises(BiasError, match=message):
        waveform(CASES / name, ["i(vbuf)", "v(vbn)"])


def test_main_without_signoff_fails(monkeypatch, capsys):
    for name in bias.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert bias.main([]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("error:") and "=" not in captured.out


def test_main_with_one_variable_missing_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bias.main([]) == 1
    assert "SIGNOFF_NETLIST not set" in capsys.readouterr().err


# END TO END

def test_lone_buffer_operating_point_at_typ(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit_root()
    corners = load_config(ROOT / "signoff" / "clearswing.toml")["corners"]
    typical = next(corner for corner in corners if corner.name == "typ")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(typical.header("typ")) + "\n")
    setup = prepare(header, ROOT / "cells" / "csw_bias.cdl", tmp_path / "run", root=ROOT)

    point = operating_points(setup, 200, LOADS[0])["t1", 200]
    assert point["tail"] == pytest.approx(200e-6, rel=limit("tail_error_pct") / 100)
    assert point["load"] == pytest.approx(template.OPTIONS[200].load_ohm, rel=0.1)
    assert point["tail"] * point["load"] == pytest.approx(template.SWING, rel=limit("swing_error_pct") / 100)
    assert point["outputs"] == pytest.approx(template.SWING, rel=limit("swing_error_pct") / 100)
    assert 0.7 < point["vbn"] < 1.0 and math.isfinite(point["icc"])
    assert 1.0 < point["vbg"] < 1.3

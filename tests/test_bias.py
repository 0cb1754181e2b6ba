import shutil
from pathlib import Path

import numpy as np
import pytest

from clearswing import template
from clearswing.benches import bias
from clearswing.benches.bias import (LOADS, BiasError, final, operating_points, prepare, read_bias, reduce, reorder, report,
                                     settled, settling, transient, variants, waveform)
from clearswing.spice import kit_root, load_config, locked_limit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bias"
FINAL = 200e-6


def limit(figure):
    """The locked bound of a figure that the bias bench prints. The lock now judges settling on the startup
    bench, and the bias bench's own settling figure is held to the same bound here."""
    return locked_limit(f"startup.{figure}" if figure == "settle_ns" else f"bias.{figure}", "max")


def ramp(bump_at=None, bump=0.0, stop=3e-6, step=1e-9):
    """A tail current that rises with the supply and stays at FINAL, with one sample lifted by a share."""
    time = np.arange(0, stop + step / 2, step)
    values = FINAL * np.minimum(time / 100e-9, 1.0)
    if bump_at is not None:
        values[np.argmin(np.abs(time - bump_at))] *= 1 + bump
    return time, values


# SETTLING

@pytest.mark.parametrize("bump, expected", [(0.0099, 99e-9), (0.0101, 400e-9)])
def test_settling_just_inside_and_just_past_one_percent(bump, expected):
    time, values = ramp(400e-9, bump)
    assert settling(time, values) == pytest.approx(expected, abs=1e-9)
    assert settled(time, values) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("bump", [0.0101, -0.0101])
def test_settling_below_the_band_too(bump):
    time, values = ramp(400e-9, bump)
    assert settling(time, values) == pytest.approx(400e-9, abs=1e-9)


def test_settling_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    values = FINAL * np.array([0.0, 0.97, 1.0, 1.0])
    assert settling(time, values) == pytest.approx(1e-9 + 1e-9 * 2 / 3)


def test_settling_from_a_later_start():
    time, values = ramp(1.2e-6, 0.02)
    assert settled(time, values, start=1e-6) == pytest.approx(0.2e-6, abs=1e-9)


def test_late_settling_fails():
    time, values = ramp(1.6e-6, 0.02)
    with pytest.raises(BiasError, match="outside 1%"):
        settled(time, values)


def test_drift_fails():
    time, values = ramp()
    values = values * (1 + 0.005 * np.clip((time - 1.5e-6) / 1.5e-6, 0, 1))
    with pytest.raises(BiasError, match="drifts"):
        settled(time, values)


def test_current_that_never_rises_fails():
    time, values = ramp()
    with pytest.raises(BiasError, match="final current"):
        settling(time, -values)


# OPERATING POINTS FROM A RAMP

def test_final_values_once_quiet():
    time = np.linspace(0, 400e-9, 401)
    rise = np.minimum(time / 100e-9, 1.0)
    found = {"time": time, "i(vbuf)": -FINAL * rise, "v(vbn)": 0.87 * rise}
    assert final(found, ["i(vbuf)", "v(vbn)"]) == {"i(vbuf)": -FINAL, "v(vbn)": pytest.approx(0.87)}
    found["v(vbn)"] = found["v(vbn)"] + 1e-4 * time / 400e-9
    with pytest.raises(BiasError, match="v\\(vbn\\) still moves"):
        final(found, ["i(vbuf)", "v(vbn)"])


# FIGURES

def points(tails=None, swings=None, vbn=(0.8719, 0.8710)):
    """Operating points of every load and option, at nominal unless given."""
    names = [name for load in LOADS for name in bias.point_names(load)]
    found = {}
    for name in names:
        for option in bias.OPTIONS:
            found[name, option] = {"tail": template.OPTIONS[option].tail_a, "swing": template.SWING,
                                   "vbn": vbn[0] if name == "t1" else vbn[1], "icc": 665e-6}
    for key, value in (tails or {}).items():
        found[key]["tail"] = value
    for key, value in (swings or {}).items():
        found[key]["swing"] = value
    return found


def figures(found, settling_times):
    return {name: value for name, value, judged in reduce(found, settling_times) if judged}


@pytest.mark.parametrize("flip", [False, True])
def test_worst_tail_error(flip):
    found = points({("t1", 50): 51e-6, ("t1", 200): 194e-6})
    if flip:
        found = dict(reversed(found.items()))
    assert figures(found, {"t1": 1e-7, "t64": 1e-7})["tail_error_pct"] == pytest.approx(3.0)


def test_tail_error_reads_the_lone_buffer_only():
    found = points({("t64", 100): 90e-6, ("t1", 100): 101e-6})
    assert figures(found, {"t1": 1e-7, "t64": 1e-7})["tail_error_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_swing_error(flip):
    swings = {("t128a", 50): 0.2475, ("t64", 200): 0.2560, ("t128b", 100): 0.2450}
    found = points(swings=swings)
    if flip:
        found = dict(reversed(found.items()))
    assert figures(found, {"t1": 1e-7, "t64": 1e-7})["swing_error_pct"] == pytest.approx(2.4)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_settling(flip):
    settling_times = {"t1": 120e-9, "t64": 340e-9}
    if flip:
        settling_times = {"t1": 340e-9, "t64": 120e-9}
    assert figures(points(), settling_times)["settle_ns"] == pytest.approx(340)


@pytest.mark.parametrize("vbn", [(0.8719, 0.8710), (0.8710, 0.8719)])
def test_droop_is_the_absolute_shift(vbn):
    assert figures(points(vbn=vbn), {"t1": 1e-7, "t64": 1e-7})["vbn_droop_mv"] == pytest.approx(0.9)


def test_buffer_without_current_fails():
    with pytest.raises(BiasError, match="csw_buf_100 with load t64"):
        reduce(points({("t64", 100): -1e-9}), {"t1": 1e-7, "t64": 1e-7})


def test_just_past_each_limit():
    tail_max, swing_max, droop_max, settle_max = (limit(name) for name in
                                                  ("tail_error_pct", "swing_error_pct", "vbn_droop_mv", "settle_ns"))
    found = points({("t1", 50): 50e-6 * (1 + tail_max / 100 + 1e-7)}, {("t64", 200): 0.25 * (1 - swing_max / 100 - 1e-7)},
                   vbn=(0.87, 0.87 - droop_max / 1e3 - 1e-9))
    lines = report(reduce(found, {"t1": 1e-7, "t64": settle_max * 1e-9 + 1e-14}))
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert printed["tail_error_pct"] > tail_max and printed["swing_error_pct"] > swing_max
    assert printed["vbn_droop_mv"] > droop_max and printed["settle_ns"] > settle_max


def test_figure_lines():
    lines = report(reduce(points(), {"t1": 1e-7, "t64": 1.2e-7}))
    names = [line.split(" = ")[0] for line in lines]
    assert names[:4] == ["tail_error_pct", "swing_error_pct", "vbn_droop_mv", "settle_ns"]
    assert all(line.count("=") == 1 for line in lines)
    assert all(name == name.lower() and name.rsplit("_", 1)[1] in ("pct", "mv", "ns", "ua") for name in names)
    assert {"tail_050_t1_ua", "swing_200_t128b_mv", "vbn_t64_mv", "icc_ua", "settle_t64_ns"} <= set(names)
    assert len(names) == len(set(names))


def test_figure_that_is_not_finite_fails():
    with pytest.raises(BiasError, match="nan"):
        report([("settle_ns", float("nan"), True)])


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


# NGSPICE OUTPUT

@pytest.mark.parametrize("name, message", [("point_nan.txt", "not finite"), ("point_cut.txt", "2 values"),
                                           ("point_missing.txt", "is missing")])
def test_garbled_or_missing_waveform_fails(name, message):
    with pytest.raises(BiasError, match=message):
        waveform(CASES / name, ["i(vbuf)", "v(vbn)"])


def test_ngspice_error_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lines = ["* a deck with an unknown subcircuit", "vvcc vcc 0 1", "xbias vbn vcc 0 csw_bias_unknown"]
    with pytest.raises(BiasError, match="ngspice"):
        transient(lines, [[]], ["v(vbn)"], 1e-9, tmp_path, "broken.sp")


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

def test_lone_buffer_powers_up_at_typ(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit_root()
    corners = load_config(ROOT / "signoff" / "clearswing.toml")["corners"]
    typical = next(corner for corner in corners if corner.name == "typ")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(typical.header("typ")) + "\n")
    setup = prepare(header, ROOT / "cells" / "csw_bias.cdl", tmp_path / "run", root=ROOT)

    found, settle = operating_points(setup, 200, LOADS[0])
    point = found["t1", 200]
    assert point["tail"] == pytest.approx(200e-6, rel=limit("tail_error_pct") / 100)
    assert point["swing"] == pytest.approx(template.SWING, rel=limit("swing_error_pct") / 100)
    assert 0.7 < point["vbn"] < 1.0
    assert 0 < settle < limit("settle_ns") * 1e-9

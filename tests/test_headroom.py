import shutil
from pathlib import Path

import pytest

from clearswing.benches import headroom
from clearswing.benches.headroom import (LOAD_TAILS, REFERENCE, RUNNING_CURRENT, HeadroomError, Record, describe, parse,
                                         read_devices, reduce, report, same_subcircuit, simulate, states)
from clearswing.spice import SpiceError, kit_root, load_config, locked_limit, printed, run
from clearswing.template import RE_DROP

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TAIL = 50e-6
HAND_TOLERANCE = 0.015


def limit(figure, bound):
    return locked_limit(f"headroom.{figure}", bound)


def record(device, vce=0.8, vbc=0.0, ic=TAIL, cell="csw_buf_50", state="A high"):
    return Record(cell, state, device, vce, vbc, ic)


def printed_figures(found):
    return {name: printed("\n".join(report(*reduce(found))), name) for name in ("vce_max_v", "vce_min_v", "vbc_max_v")}


def typical_header(folder):
    """The configuration, its typical corner and a model header for that corner."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit_root()
    config = load_config(ROOT / "signoff" / "clearswing.toml")
    corner = next(corner for corner in config["corners"] if corner.name == "typ")
    header = Path(folder) / "header.sp"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(corner.header("typ")) + "\n")
    return config, corner, header


def bias_tree(root, schematic, layout=False, extraction=False):
    """A project tree holding one bias cell, with or without its layout and extraction."""
    config = {"library": {"layout": "build/gds/{cell}.gds", "schematic": "cells/{cell}.cdl"},
              "cells": [{"name": "csw_bias", "bench": "bias"}]}
    (root / "cells").mkdir(parents=True)
    shutil.copy(schematic, root / "cells" / "csw_bias.cdl")
    if layout:
        (root / "build" / "gds").mkdir(parents=True)
        (root / "build" / "gds" / "csw_bias.gds").write_bytes(b"")
    if extraction:
        (root / "build" / "extracted").mkdir(parents=True)
        shutil.copy(schematic, root / "build" / "extracted" / "csw_bias.spice")
    return config


# REDUCTION

@pytest.mark.parametrize("flip", [False, True])
def test_reduction_picks_the_worst_device(flip):
    found = [record("XQT", vce=1.1, vbc=-0.1), record("XQA", vce=0.5, vbc=0.25)]
    found = found[::-1] if flip else found
    figures, worst = reduce(found)
    assert figures == {"vce_max_v": 1.1, "vce_min_v": 0.5, "vbc_max_v": 0.25}
    high, low, forward = worst["csw_buf_50"]
    assert (high.device, low.device, forward.device) == ("XQT", "XQA", "XQA")


@pytest.mark.parametrize("flip", [False, True])
def test_reduction_over_two_cells(flip):
    first = [record("XQT", vce=1.2, vbc=0.1, cell="csw_buf_50"), record("XQA", vce=0.6, vbc=0.2, cell="csw_buf_50")]
    second = [record("XQT", vce=0.9, vbc=0.3, cell="csw_buf_200"), record("XQA", vce=0.4, vbc=0.0, cell="csw_buf_200")]
    figures, worst = reduce(second + first if flip else first + second)
    assert figures == {"vce_max_v": 1.2, "vce_min_v": 0.4, "vbc_max_v": 0.3}
    assert worst["csw_buf_50"][0].device == "XQT" and worst["csw_buf_200"][1].device == "XQA"


def test_tail_current_is_taken_per_state():
    found = [record("XQT", vce=0.9, ic=TAIL, state="A high"), record("XQA", vce=0.2, ic=0.4e-6, state="A high"),
             record("XQT", vce=0.9, ic=2e-6, state="A low"), record("XQA", vce=0.25, ic=0.4e-6, state="A low")]
    figures, worst = reduce(found)
    assert figures["vce_min_v"] == 0.25
    assert worst["csw_buf_50"][1].state == "A low"


@pytest.mark.parametrize("share, counted", [(0.0099, False), (0.0101, True)])
def test_one_percent_rule(share, counted):
    found = [record("XQT", vce=0.9), record("XQIDLE", vce=0.15, vbc=0.35, ic=share * TAIL)]
    figures, _ = reduce(found)
    assert figures["vce_min_v"] == (0.15 if counted else 0.9)
    assert figures["vbc_max_v"] == 0.35


def test_cell_without_current_fails():
    with pytest.raises(HeadroomError, match="no collector current"):
        reduce([record("XQT", ic=0.0), record("XQA", ic=-1e-12)])


# LIMITS

def test_just_past_each_limit():
    vce_max, vce_min, vbc_max = limit("vce_max_v", "max"), limit("vce_min_v", "min"), limit("vbc_max_v", "max")
    found = [record("XQT", vce=vce_max + 0.001), record("XQA", vce=vce_min - 0.001, vbc=vbc_max + 0.001)]
    figures = printed_figures(found)
    assert figures == {"vce_max_v": vce_max + 0.001, "vce_min_v": vce_min - 0.001, "vbc_max_v": vbc_max + 0.001}
    assert figures["vce_max_v"] > vce_max and figures["vce_min_v"] < vce_min and figures["vbc_max_v"] > vbc_max


def test_rounding_never_passes_a_figure():
    vce_max, vce_min, vbc_max = limit("vce_max_v", "max"), limit("vce_min_v", "min"), limit("vbc_max_v", "max")
    found = [record("XQT", vce=vce_max + 1e-5), record("XQA", vce=vce_min - 1e-5, vbc=vbc_max + 1e-5)]
    figures = printed_figures(found)
    assert figures["vce_max_v"] > vce_max and figures["vce_min_v"] < vce_min and figures["vbc_max_v"] > vbc_max


def test_cell_lines_carry_no_figure():
    lines = report(*reduce([record("XQT", vce=1.0), record("XQA", vce=0.5, vbc=0.25)]))
    assert lines[0] == "csw_buf_50: vce max 1.0000 V XQT (A high), vce min 0.5000 V XQA (A high), vbc max 0.2500 V XQA (A high)"
    assert [line.split(" = ")[0] for line in lines if "=" in line] == ["vce_max_v", "vce_min_v", "vbc_max_v"]


# NETLISTS, STATES AND OUTPUT

def test_devices_of_extracted_buffer():
    order, devices = read_devices(ROOT / "build" / "extracted" / "csw_buf_50.spice", "csw_buf_50")
    assert order == ["A", "A_N", "X", "X_N", "VBN", "VCC", "VEE"]
    assert {device.name: (device.collector, device.base, device.emitter) for device in devices}["XQT"] == ("f1", "VBN", "et")
    assert len(devices) == 5


def test_netlist_without_npn_fails():
    with pytest.raises(HeadroomError, match="holds no npn13G2"):
        read_devices(CASES / "headroom_no_npn.spice", "csw_buf_50")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(HeadroomError, match="is missing"):
        read_devices(tmp_path / "csw_buf_50.spice", "csw_buf_50")


def test_stale_netlist_fails(tmp_path):
    built = ROOT / "build" / "extracted" / "csw_buf_50.spice"
    handed = tmp_path / "handed.spice"
    handed.write_text("* handed over\n* by signoff\n" + built.read_text())
    assert same_subcircuit(handed, built, "csw_buf_50")
    handed.write_text(built.read_text().replace("l=9.57u", "l=9.6u", 1))
    assert not same_subcircuit(handed, built, "csw_buf_50")


def test_states_of_two_pairs():
    levels = {pin: ["vdd - 0.25", "vdd"] for pin in ("A", "A_N", "S0", "S0_N")}
    found = states((("A", "A_N"), ("S0", "S0_N")), levels, 3.3)
    assert [label for label, _ in found] == ["A high, S0 high", "A high, S0 low", "A low, S0 high", "A low, S0 low"]
    assert found[1][1] == {"A": 3.3, "A_N": 3.05, "S0": 3.05, "S0_N": 3.3}
    assert states((), {}, 3.3) == (("no inputs", {}),)


# NETLIST SOURCE

def test_schematic_taken_without_layout(tmp_path):
    config = bias_tree(tmp_path, ROOT / "cells" / "csw_bias.cdl")
    cell = describe("csw_bias", config, 3.3, tmp_path)
    assert (cell.source, cell.netlist) == ("schematic", tmp_path / "cells" / "csw_bias.cdl")
    assert [label for label, _ in cell.states] == ["1 tail", "64 tails"] and cell.loads == LOAD_TAILS
    assert cell.fixture == "" and cell.bias == {}
    assert {"XQR", "XQSU"} <= {device.name for device in cell.devices}


def test_layout_without_extraction_refused(tmp_path):
    config = bias_tree(tmp_path, ROOT / "cells" / "csw_bias.cdl", layout=True)
    with pytest.raises(HeadroomError, match="run 'make extract' first"):
        describe("csw_bias", config, 3.3, tmp_path)


def test_extraction_taken_with_layout(tmp_path):
    config = bias_tree(tmp_path, ROOT / "cells" / "csw_bias.cdl", layout=True, extraction=True)
    cell = describe("csw_bias", config, 3.3, tmp_path)
    assert (cell.source, cell.netlist) == ("extraction", tmp_path / "build" / "extracted" / "csw_bias.spice")


def test_source_lines_carry_no_figure(tmp_path):
    config = bias_tree(tmp_path, ROOT / "cells" / "csw_bias.cdl")
    cells = [describe("csw_buf_50", load_config(ROOT / "signoff" / "clearswing.toml"), 3.3, ROOT),
             describe("csw_bias", config, 3.3, tmp_path)]
    lines = report(*reduce([record("XQT")]), cells)
    assert lines[0] == f"csw_buf_50: extraction {ROOT / 'build' / 'extracted' / 'csw_buf_50.spice'}"
    assert lines[1] == f"csw_bias: schematic {tmp_path / 'cells' / 'csw_bias.cdl'}, no layout yet"
    assert [line.split(" = ")[0] for line in lines if "=" in line] == ["vce_max_v", "vce_min_v", "vbc_max_v"]


# BIAS CELL

def test_both_loads_judged(tmp_path):
    config, corner, header = typical_header(tmp_path)
    cell = describe("csw_bias", config, corner.vdd, ROOT)
    found = simulate(cell, header, tmp_path / "bench")
    names = {device.name for device in cell.devices}
    for label in ("1 tail", "64 tails"):
        judged = {item.device: item for item in found if item.state == label}
        assert set(judged) == names
        assert judged[REFERENCE].ic >= RUNNING_CURRENT
    assert (tmp_path / "bench" / "tails_64" / "headroom.sp").read_text().count("m=64") == 2

    # Off devices in the highest Vce and Vbc
    largest = max(item.ic for item in found)
    assert all(item.ic < 0.01 * largest for item in found if item.device == "XQSU")
    figures, _ = reduce(found)
    assert figures["vce_max_v"] == max(item.vce for item in found)
    assert figures["vbc_max_v"] == max(item.vbc for item in found)


def test_dead_bias_cell_refused(tmp_path):
    config, corner, header = typical_header(tmp_path)
    bias_tree(tmp_path / "tree", CASES / "headroom" / "csw_bias_dead.cdl")
    cell = describe("csw_bias", config, corner.vdd, tmp_path / "tree")
    with pytest.raises(HeadroomError, match="dead state"):
        simulate(cell, header, tmp_path / "bench")


def test_main_without_signoff_fails(monkeypatch, capsys):
    for name in headroom.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert headroom.main([]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("error:") and "=" not in captured.out


OUTPUT = """Circuit: * headroom of csw_buf_50
headroom state 0
v(a) = 3.300000000e+00
@q.xdut.xqt.qnpn13g2[ic] = 4.98e-05
headroom state 1
v(a) = 3.05
@q.xdut.xqt.qnpn13g2[ic] = 4.98e-05
"""
NAMES = ["v(a)", "@q.xdut.xqt.qnpn13g2[ic]"]


def test_output_parsed():
    assert parse(OUTPUT, NAMES, 2) == [{"v(a)": 3.3, NAMES[1]: 4.98e-05}, {"v(a)": 3.05, NAMES[1]: 4.98e-05}]


@pytest.mark.parametrize("output", [
    OUTPUT.replace("v(a) = 3.05\n", ""),
    OUTPUT.replace("v(a) = 3.05", "v(a) = 3.0.5"),
    OUTPUT.replace("v(a) = 3.05", "v(a) = nan"),
    OUTPUT.replace("v(a) = 3.05", "v(a) = 1e999"),
    OUTPUT + "v(a) = 3.05\n",
    OUTPUT.replace("headroom state 1\n", ""),
])
def test_garbled_output_fails(output):
    with pytest.raises(HeadroomError):
        parse(output, NAMES, 2)


# HAND FIGURE

def diode_vbe(corner, current, folder):
    lines = corner.header("diode-connected npn13G2 at the tail current") + [
        "xq d d 0 0 npn13G2 Nx=1",
        f"iq 0 d {current:.6g}",
        ".control", "set num_threads=1", "option numdgt=9", "op", "print v(d)", "quit", ".endc", ".end", ""]
    return printed(run("\n".join(lines), folder, "diode.sp"), "v(d)")


def test_tail_vce_against_hand_figure(tmp_path):
    config, typical, header = typical_header(tmp_path)
    cell = describe("csw_buf_50", config, typical.vdd, ROOT)
    found = simulate(cell, header, tmp_path / "bench")
    tail = next(item for item in found if item.device == "XQT" and item.state == "A high")
    assert tail.ic == pytest.approx(TAIL, rel=0.05)

    # The bench gave 0.88912 V against 0.88914 V by hand (Vbe 0.77029 V at 49.9 uA), 0.02 mV apart.
    vbe = diode_vbe(typical, tail.ic, tmp_path / "diode")
    hand = typical.vdd - 3 * vbe - RE_DROP
    assert abs(tail.vce - hand) < HAND_TOLERANCE, f"tail Vce {tail.vce:.4f} V, hand {hand:.4f} V with Vbe {vbe:.4f} V"


# SOLVER FALLBACK

@pytest.fixture
def buffer_run(tmp_path):
    cell = describe("csw_buf_50", load_config(ROOT / "signoff" / "clearswing.toml"), 3.3, ROOT)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return cell, header, tmp_path / "run"


def test_failed_run_is_solved_again_with_klu(buffer_run, tmp_path, monkeypatch):
    calls = []

    def fake_run(text, folder, name="deck.sp"):
        calls.append((Path(folder).relative_to(tmp_path).as_posix(), ".option klu" in text.splitlines()))
        raise SpiceError(f"ngspice reported 'Error: Transient op failed, timestep too small' in {folder}")

    monkeypatch.setattr(headroom, "run", fake_run)
    cell, header, folder = buffer_run
    with pytest.raises(HeadroomError, match="csw_buf_50: .*op failed.* in .*/run/klu"):
        headroom.solve(cell, cell.states, header, folder)
    assert calls == [("run", False), ("run/klu", True)]


def test_run_that_solves_is_not_repeated(buffer_run, monkeypatch):
    calls = []

    def fake_run(text, folder, name="deck.sp"):
        calls.append(Path(folder).name)
        return "no values\n"

    monkeypatch.setattr(headroom, "run", fake_run)
    cell, header, folder = buffer_run
    with pytest.raises(HeadroomError, match="see .*run/ngspice.out"):
        headroom.solve(cell, cell.states, header, folder)
    assert calls == ["run"]

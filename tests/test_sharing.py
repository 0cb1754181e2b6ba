import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from clearswing.benches import sharing
from clearswing.benches.bias import MARKER, BiasError, read_bias
from clearswing.benches.sharing import (CONDUCTING, RING_LIMIT, STEPPED, TAILS, VBC_MAX, VCE_MIN, Share, Step, case_name, cases,
                                        circuit, conditions, failed_case, faults, point_deck, read_cases, ringing, settled,
                                        settling, share_table, step_faults, step_table, transient, vectors)
from clearswing.spice import SpiceError, load_config

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bias"
FINAL = 200e-6


def share(**changes):
    healthy = Share("typ", "a", 0.01, (300e-6, 450e-6), (0.82, 0.84), (-0.05, -0.07), 0.867)
    return replace(healthy, **changes)


def pair(index, value, other):
    return (value, other) if index == 0 else (other, value)


def ramp(bump_at=None, bump=0.0, stop=3e-6, step=1e-9):
    """A tail current that rises with the supply and stays at FINAL, with one sample lifted by a share."""
    time = np.arange(0, stop + step / 2, step)
    values = FINAL * np.minimum(time / 100e-9, 1.0)
    if bump_at is not None:
        values[np.argmin(np.abs(time - bump_at))] *= 1 + bump
    return time, values


def output(cell, cut=None):
    """Printed values as ngspice writes them, each the case number plus a hundredth of the vector's place, cut short
    before a string."""
    lines = ["Circuit: * two csw_bias sharing vbn, typ", ""]
    for number, case in enumerate(cases()):
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", "No. of Data Rows : 1",
                  f"{MARKER} {case_name(*case)}"]
        lines += [f"{name} = {number + index / 100:.9e}" for index, name in enumerate(vectors(cell).values())]
    text = "\n".join(lines) + "\n"
    return text if cut is None else text[:text.index(cut)]


@pytest.fixture(scope="module")
def core():
    return read_bias(CASES / "csw_bias_core.cdl")


@pytest.fixture(scope="module")
def typical():
    return next(condition for condition in conditions(load_config(ROOT / "signoff" / "clearswing.toml")["corners"])
                if condition.label == "typ")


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


# NGSPICE OUTPUT

def test_printed_cases_are_read_in_order(core):
    found = read_cases(output(core), core)
    assert len(found) == len(cases()) == 4
    assert [value["ic0"] for value in found] == [0.0, 1.0, 2.0, 3.0]
    assert found[2]["vbn"] == pytest.approx(2.08)


def test_deck_solves_every_case_on_steady_supplies(core, typical, tmp_path):
    lines = point_deck(core, typical, tmp_path / "header.spice").splitlines()
    control = lines[lines.index(".control"):]
    assert control.count("op") == 4 and control.count("reset") == 2
    assert [line for line in control if line.startswith("echo")] == [f"echo {MARKER} {case_name(*case)}" for case in cases()]
    assert [line for line in control if line.startswith("alter ")] == [f"alter vvee1 dc={offset:g}" for _, offset in cases()]
    assert not any("pwl" in line or line.startswith("tran") for line in lines)


@pytest.mark.parametrize("old, new, message", [
    ("v(vbn) = 1.080000000e+00", "", "point a-10mV: ngspice printed 0 values of v\\(vbn\\)"),
    ("v(xbias0.c) = 2.010000000e+00", "v(xbias0.c) = nan", "point b\\+10mV: ngspice printed 0 values of v\\(xbias0.c\\)"),
    ("v(xbias0.c) = 2.010000000e+00", "v(xbias0.c) = 1e999", "point b\\+10mV: v\\(xbias0.c\\) = inf is not finite"),
    (f"{MARKER} b-10mV", f"{MARKER} b-1mV", "reported points a\\+10mV a-10mV b\\+10mV b-1mV, expected"),
    (f"{MARKER} a-10mV\n", "", "reported points a\\+10mV b\\+10mV b-10mV, expected"),
    (f"{MARKER} a-10mV", f"{MARKER} a+10mV", "reported points a\\+10mV a\\+10mV b"),
])
def test_garbled_output_fails(core, old, new, message):
    text = output(core)
    assert old in text
    with pytest.raises(BiasError, match=message):
        read_cases(text.replace(old, new, 1), core)


def test_output_cut_short_fails(core):
    with pytest.raises(BiasError, match="point b-10mV: ngspice printed 0 values of v\\(vbn\\)"):
        read_cases(output(core, cut="v(vbn) = 3.080000000e+00"), core)


def test_failure_names_the_condition_the_case_and_the_folder(core, typical, tmp_path, monkeypatch):
    text = output(core).replace("v(vbn) = 1.080000000e+00", "")
    monkeypatch.setattr(sharing, "run", lambda deck, folder, name: text)
    with pytest.raises(BiasError) as error:
        sharing.operating_points(core, typical, tmp_path / "dc")
    message = str(error.value)
    assert message.startswith("typ: point a-10mV: ngspice printed 0 values of v(vbn)")
    assert str(tmp_path / "dc" / "ngspice.out") in message


def test_ngspice_error_names_the_case_it_left_without_values(core, typical, tmp_path, monkeypatch):
    def run(deck, folder, name):
        (folder / "ngspice.out").write_text(output(core, cut="v(xbias1.er) = 2.070000000e+00"))
        raise SpiceError(f"ngspice reported 'Error: no such vector' in {folder}")

    monkeypatch.setattr(sharing, "run", run)
    with pytest.raises(BiasError) as error:
        sharing.operating_points(core, typical, tmp_path / "dc")
    message = str(error.value)
    assert message.startswith("typ, case b+10mV: ngspice reported 'Error: no such vector'")
    assert str(tmp_path / "dc" / "ngspice.out") in message


def test_failed_case_of_complete_output_is_none(core):
    assert failed_case(output(core), core) is None
    assert failed_case("", core) == "a+10mV"


def test_ngspice_error_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lines = ["* a deck with an unknown subcircuit", "vvcc vcc 0 1", "xbias vbn vcc 0 csw_bias_unknown"]
    with pytest.raises(BiasError, match="ngspice"):
        transient(lines, [], ["v(vbn)"], 1e-9, tmp_path, "broken.sp")


# JUDGEMENTS

def test_healthy_case_passes():
    assert faults(share()) == []


@pytest.mark.parametrize("index", [0, 1])
@pytest.mark.parametrize("margin, failing", [(-1e-9, True), (1e-9, False)])
def test_follower_current_at_its_limit(index, margin, failing):
    found = faults(share(follower_ic=pair(index, CONDUCTING + margin, 400e-6)))
    assert found == ([f"XQF of cell {index} carries {(CONDUCTING + margin) * 1e6:.3f} uA"] if failing else [])


@pytest.mark.parametrize("index", [0, 1])
@pytest.mark.parametrize("margin, failing", [(-1e-4, True), (1e-4, False)])
def test_reference_vce_at_its_limit(index, margin, failing):
    found = faults(share(reference_vce=pair(index, VCE_MIN + margin, 0.8)))
    assert bool(found) == failing
    assert all(f"XQR of cell {index} has Vce" in line for line in found)


@pytest.mark.parametrize("index", [0, 1])
@pytest.mark.parametrize("margin, failing", [(1e-4, True), (-1e-4, False)])
def test_reference_vbc_at_its_limit(index, margin, failing):
    found = faults(share(reference_vbc=pair(index, VBC_MAX + margin, -0.05)))
    assert bool(found) == failing
    assert all(f"XQR of cell {index} has Vbc" in line for line in found)


def test_follower_that_is_cut_off_fails():
    assert faults(share(follower_ic=(-2e-12, 700e-6))) == ["XQF of cell 0 carries -0.000 uA"]


@pytest.mark.parametrize("margin, failing", [(1e-9, True), (-1e-9, False)])
def test_ringing_at_its_limit(margin, failing):
    found = step_faults(Step("typ", "a", 0.01, 3e-9, RING_LIMIT + margin))
    assert bool(found) == failing


def test_probe_that_never_settles_fails():
    found = step_faults(Step("typ", "a", 0.01, None, 0.0, "the current still drifts"))
    assert found == ["the probe tail never settles: the current still drifts"]


def test_ringing_reads_the_late_window_only():
    time = np.linspace(0, 1.6e-6, 16001)
    early = np.where(time < 1.0e-6, 5e-3 * np.sin(2 * np.pi * 50e6 * time), 0.0)
    assert ringing(time, 0.87 + early) == pytest.approx(0.0)
    late = 40e-6 * np.sin(2 * np.pi * 50e6 * time)
    assert ringing(time, 0.87 + late) == pytest.approx(80e-6, rel=1e-3)


def test_tables_carry_no_figure():
    lines = share_table([share(), share(reference_vce=(0.29, 0.8))]) + step_table([Step("slow", "b", -0.01, 2.2e-9, 0.0)])
    assert not any(re.search(r"\S\s*=\s*\S", line) for line in lines)
    assert lines[1].endswith("pass") and "FAIL, XQR of cell 0 has Vce 0.290 V" in lines[2]


# CASES AND CIRCUIT

def test_conditions_of_both_corners():
    found = conditions(load_config(ROOT / "signoff" / "clearswing.toml")["corners"])
    labels = [condition.label for condition in found]
    assert labels[:5] == ["typ", "typ 0 C 3.135 V", "typ 0 C 3.465 V", "typ 125 C 3.135 V", "typ 125 C 3.465 V"]
    assert "slow 125 C 3.135 V" not in labels and len(labels) == 9
    assert [condition.label for condition in found if condition.nominal] == ["typ", "slow"]
    assert len({condition.folder for condition in found}) == len(found)


def test_probes_follow_the_netlist(core):
    found = vectors(core)
    assert found["ic1"] == "@q.xbias1.xqf.qnpn13g2[ic]"
    assert (found["c0"], found["b0"], found["e1"]) == ("v(xbias0.c)", "v(xbias0.loc)", "v(xbias1.er)")


def test_probe_on_a_port_reads_the_top_level_net(tmp_path):
    netlist = tmp_path / "csw_bias.cdl"
    netlist.write_text((CASES / "csw_bias_core.cdl").read_text().replace("XQR C LOC ER VEE", "XQR C LOC VEE VEE"))
    found = vectors(read_bias(netlist))
    assert (found["e0"], found["e1"]) == ("v(vee0)", "v(vee1)")


@pytest.mark.parametrize("step", [False, True])
def test_every_tail_is_on_vbn(core, tmp_path, step):
    lines = circuit(core, tmp_path / "header.spice", step)
    tails = [line.split() for line in lines if line.startswith("xq")]
    assert all(words[2] == "vbn" for words in tails)
    assert sum(int(words[-1].removeprefix("m=")) for words in tails) == TAILS
    stepped = next(words for words in tails if words[0] == "xqk")
    assert stepped[-1] == f"m={STEPPED}"
    cells = [line.split()[:3] for line in lines if line.startswith("xbias")]
    assert cells == [["xbias0", "vbn", "vcc"], ["xbias1", "vbn", "vcc"]]

    # The supplies ramp only ahead of a load step.
    supplies = [line for line in lines if line.startswith(("vvcc ", "vtail ", "vprobe "))]
    assert len(supplies) == 3 and all(("pwl" in line) == step for line in supplies)


# COMMAND LINE

def test_missing_netlist_fails(capsys, tmp_path):
    assert sharing.main(["--netlist", str(tmp_path / "csw_bias.spice"), "--out", str(tmp_path / "run")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_unknown_corner_fails(capsys, tmp_path):
    config = str(ROOT / "signoff" / "clearswing.toml")
    assert sharing.main(["--config", config, "--corner", "fast", "--out", str(tmp_path / "run")]) == 1
    assert "no corner fast" in capsys.readouterr().err


# END TO END

def test_two_cells_at_typ(typical, tmp_path):
    cell = read_bias(ROOT / "cells" / "csw_bias.cdl")
    found = sharing.operating_points(cell, typical, tmp_path / "dc")
    assert [(case.order, case.offset) for case in found] == cases()
    assert all(faults(case) == [] for case in found)

    # The second cell's VEE sits higher in the first case, so the first cell's follower carries more in the second.
    assert found[1].follower_ic[0] > found[0].follower_ic[0]

    step = sharing.load_step(cell, typical, "a", 0.01, tmp_path / "step")
    assert step_faults(step) == []
    assert 0 < step.settle < sharing.WINDOW - sharing.STEP_AT

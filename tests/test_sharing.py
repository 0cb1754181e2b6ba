import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from clearswing.benches import sharing
from clearswing.benches.bias import BiasError, read_bias
from clearswing.benches.sharing import (CONDUCTING, RING_LIMIT, STEPPED, TAILS, VBC_MAX, VCE_MIN, Share, Step, circuit, conditions,
                                        faults, final, ringing, settled, settling, share_table, step_faults, step_table,
                                        transient, vectors)
from clearswing.spice import load_config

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


def test_ngspice_error_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lines = ["* a deck with an unknown subcircuit", "vvcc vcc 0 1", "xbias vbn vcc 0 csw_bias_unknown"]
    with pytest.raises(BiasError, match="ngspice"):
        transient(lines, [[]], ["v(vbn)"], 1e-9, tmp_path, "broken.sp")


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


def test_probes_follow_the_netlist():
    cell = read_bias(CASES / "csw_bias_core.cdl")
    found = vectors(cell)
    assert found["ic1"] == "@q.xbias1.xqf.qnpn13g2[ic]"
    assert (found["c0"], found["b0"], found["e1"]) == ("v(xbias0.c)", "v(xbias0.loc)", "v(xbias1.er)")


def test_probe_on_a_port_reads_the_top_level_net(tmp_path):
    netlist = tmp_path / "csw_bias.cdl"
    netlist.write_text((CASES / "csw_bias_core.cdl").read_text().replace("XQR C LOC ER VEE", "XQR C LOC VEE VEE"))
    found = vectors(read_bias(netlist))
    assert (found["e0"], found["e1"]) == ("v(vee0)", "v(vee1)")


@pytest.mark.parametrize("step", [False, True])
def test_every_tail_is_on_vbn(tmp_path, step):
    lines = circuit(read_bias(CASES / "csw_bias_core.cdl"), tmp_path / "header.spice", step)
    tails = [line.split() for line in lines if line.startswith("xq")]
    assert all(words[2] == "vbn" for words in tails)
    assert sum(int(words[-1].removeprefix("m=")) for words in tails) == TAILS
    stepped = next(words for words in tails if words[0] == "xqk")
    assert stepped[-1] == f"m={STEPPED}"
    cells = [line.split()[:3] for line in lines if line.startswith("xbias")]
    assert cells == [["xbias0", "vbn", "vcc"], ["xbias1", "vbn", "vcc"]]


# COMMAND LINE

def test_missing_netlist_fails(capsys, tmp_path):
    assert sharing.main(["--netlist", str(tmp_path / "csw_bias.spice"), "--out", str(tmp_path / "run")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_unknown_corner_fails(capsys, tmp_path):
    config = str(ROOT / "signoff" / "clearswing.toml")
    assert sharing.main(["--config", config, "--corner", "fast", "--out", str(tmp_path / "run")]) == 1
    assert "no corner fast" in capsys.readouterr().err


# END TO END

def test_two_cells_at_typ(tmp_path):
    typical = next(condition for condition in conditions(load_config(ROOT / "signoff" / "clearswing.toml")["corners"])
                   if condition.label == "typ")
    cell = read_bias(ROOT / "cells" / "csw_bias.cdl")
    found = sharing.operating_points(cell, typical, tmp_path / "dc")
    assert [(case.order, case.offset) for case in found] == sharing.cases()
    assert all(faults(case) == [] for case in found)

    # The second cell's VEE sits higher in the first case, so the first cell's follower carries more in the second.
    assert found[1].follower_ic[0] > found[0].follower_ic[0]

    step = sharing.load_step(cell, typical, "a", 0.01, tmp_path / "step")
    assert step_faults(step) == []
    assert 0 < step.settle < sharing.WINDOW - sharing.STEP_AT

import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from clearswing.benches import sharing
from clearswing.benches.bias import MARKER, BiasError, read_bias
from clearswing.benches.sharing import (RING_LIMIT, STEPPED, TAILS, Limits, Share, Step, case_key, case_name, cases,
                                        circuit, conditions, failed_case, faults, figures, point_deck, read_cases,
                                        read_limits, report, ringing, settled, settling, share_table, signoff_points,
                                        step_faults, step_table, transient, vectors)
from clearswing.spice import SpiceError, load_config, spec_limit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bias"
CONFIG = ROOT / "signoff" / "clearswing.toml"
FINAL = 200e-6

# A configuration of the reader's own, because these tests judge the reader and the judgements, not the limits
ROWS = """
[[spec]]
name = "sharing_vbc"
figure = "sharing.reference_vbc_max_v"
max = 0.4

[[spec]]
name = "sharing_vce"
figure = "sharing.reference_vce_min_v"
min = 0.3

[[spec]]
name = "sharing_follower"
figure = "sharing.follower_ic_min_ua"
min = 100
"""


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
def limits(tmp_path_factory):
    path = tmp_path_factory.mktemp("config") / "clearswing.toml"
    path.write_text(ROWS)
    return read_limits(path)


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
    lines = point_deck(core, typical.label, tmp_path / "header.spice").splitlines()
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


# LIMITS

def test_limits_from_the_rows(limits):
    assert limits == Limits(0.4, 0.3, 100e-6)


def test_row_in_the_include_is_read(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "clearswing.limits.toml").write_text(ROWS)
    config = tmp_path / "signoff" / "clearswing.toml"
    config.write_text('include = "signoff/clearswing.limits.toml"\n')
    assert spec_limit("sharing.reference_vce_min_v", "min", config) == 0.3


@pytest.mark.parametrize("old, new, message", [
    ('figure = "sharing.follower_ic_min_ua"', 'figure = "sharing.follower_ic_ua"',
     "0 spec rows on sharing.follower_ic_min_ua"),
    ('figure = "sharing.reference_vce_min_v"', 'figure = "sharing.reference_vbc_max_v"',
     "2 spec rows on sharing.reference_vbc"),
    ("max = 0.4", "min = 0.4", "no numeric max"),
    ("min = 100", 'min = "100"', "no numeric min"),
])
def test_missing_or_doubtful_row_fails(tmp_path, old, new, message):
    path = tmp_path / "clearswing.toml"
    path.write_text(ROWS.replace(old, new))
    with pytest.raises(SpiceError, match=message):
        read_limits(path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(SpiceError, match="is missing"):
        read_limits(tmp_path / "clearswing.toml")


def test_make_sharing_without_a_row_fails(capsys, tmp_path):
    config = tmp_path / "clearswing.toml"
    config.write_text(ROWS.replace('figure = "sharing.reference_vbc_max_v"', 'figure = "headroom.vbc_max_v"'))
    assert sharing.main(["--config", str(config), "--netlist", str(CASES / "csw_bias_core.cdl"),
                         "--out", str(tmp_path / "run")]) == 1
    assert "0 spec rows on sharing.reference_vbc_max_v" in capsys.readouterr().err


# JUDGEMENTS

def test_healthy_case_passes(limits):
    assert faults(share(), limits) == []


@pytest.mark.parametrize("index", [0, 1])
@pytest.mark.parametrize("margin, failing", [(-1e-9, True), (1e-9, False)])
def test_follower_current_at_its_limit(limits, index, margin, failing):
    current = limits.follower_min + margin
    found = faults(share(follower_ic=pair(index, current, 400e-6)), limits)
    assert found == ([f"XQF of cell {index} carries {current * 1e6:.3f} uA"] if failing else [])


@pytest.mark.parametrize("index", [0, 1])
@pytest.mark.parametrize("margin, failing", [(-1e-4, True), (1e-4, False)])
def test_reference_vce_at_its_limit(limits, index, margin, failing):
    found = faults(share(reference_vce=pair(index, limits.vce_min + margin, 0.8)), limits)
    assert bool(found) == failing
    assert all(f"XQR of cell {index} has Vce" in line for line in found)


@pytest.mark.parametrize("index", [0, 1])
@pytest.mark.parametrize("margin, failing", [(1e-4, True), (-1e-4, False)])
def test_reference_vbc_at_its_limit(limits, index, margin, failing):
    found = faults(share(reference_vbc=pair(index, limits.vbc_max + margin, -0.05)), limits)
    assert bool(found) == failing
    assert all(f"XQR of cell {index} has Vbc" in line for line in found)


def test_follower_that_is_cut_off_fails(limits):
    assert faults(share(follower_ic=(-2e-12, 700e-6)), limits) == ["XQF of cell 0 carries -0.000 uA"]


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


def test_tables_carry_no_figure(limits):
    lines = share_table([share(), share(reference_vce=(0.29, 0.8))], limits)
    lines += step_table([Step("slow", "b", -0.01, 2.2e-9, 0.0)])
    assert not any(re.search(r"\S\s*=\s*\S", line) for line in lines)
    assert lines[1].endswith("pass") and "FAIL, XQR of cell 0 has Vce 0.290 V" in lines[2]


# SIGNOFF FIGURES

def shares(**changes):
    """Four healthy cases in the bench's order, with some values changed by case index."""
    found = [share(order=order, offset=offset) for order, offset in cases()]
    for name, values in changes.items():
        for index, value in values.items():
            found[index] = replace(found[index], **{name: value})
    return found


def judged(found):
    return {name: value for name, value, rounding in figures(found) if rounding}


def lines(found):
    return dict(line.split(" = ") for line in report(figures(found)))


@pytest.mark.parametrize("case", [0, 3])
@pytest.mark.parametrize("index", [0, 1])
def test_worst_vbc_of_either_cell_and_any_case(case, index):
    found = shares(reference_vbc={case: pair(index, 0.12, 0.05), 3 - case: pair(index, 0.07, 0.11)})
    assert judged(found)["reference_vbc_max_v"] == 0.12


@pytest.mark.parametrize("case", [0, 3])
@pytest.mark.parametrize("index", [0, 1])
def test_worst_vce_of_either_cell_and_any_case(case, index):
    found = shares(reference_vce={case: pair(index, 0.41, 0.6), 3 - case: pair(index, 0.5, 0.45)})
    assert judged(found)["reference_vce_min_v"] == 0.41


@pytest.mark.parametrize("case", [1, 2])
@pytest.mark.parametrize("index", [0, 1])
def test_least_follower_current_of_either_cell_and_any_case(case, index):
    found = shares(follower_ic={case: pair(index, 150e-6, 400e-6), 3 - case: pair(index, 380e-6, 160e-6)})
    assert judged(found)["follower_ic_min_ua"] == pytest.approx(150.0)


def test_figures_just_past_each_limit_print_past_it(limits):
    found = shares(reference_vbc={2: (limits.vbc_max + 1e-9, -0.05)}, reference_vce={1: (0.8, limits.vce_min - 1e-9)},
                   follower_ic={3: (limits.follower_min - 1e-15, 400e-6)})
    printed = lines(found)
    assert float(printed["reference_vbc_max_v"]) > limits.vbc_max
    assert float(printed["reference_vce_min_v"]) < limits.vce_min
    assert float(printed["follower_ic_min_ua"]) < limits.follower_min * 1e6


def test_figures_just_inside_each_limit_print_inside_it(limits):
    found = shares(reference_vbc={2: (limits.vbc_max - 1e-9, -0.05)}, reference_vce={1: (0.8, limits.vce_min + 1e-9)},
                   follower_ic={3: (limits.follower_min + 1e-15, 400e-6)})
    printed = lines(found)
    assert float(printed["reference_vbc_max_v"]) <= limits.vbc_max
    assert float(printed["reference_vce_min_v"]) >= limits.vce_min
    assert float(printed["follower_ic_min_ua"]) >= limits.follower_min * 1e6


def test_figure_lines():
    found = report(figures(shares()))
    names = [line.split(" = ")[0] for line in found]
    assert names[:3] == ["reference_vbc_max_v", "reference_vce_min_v", "follower_ic_min_ua"]
    assert len(names) == 3 + len(cases()) * 7 and len(set(names)) == len(names)
    assert all(re.fullmatch(r"[a-z]\w* = -?\d+\.\d{4}", line) for line in found)
    assert {"follower0_ic_a_p10_ua", "reference1_vbc_b_m10_v", "reference0_vce_a_m10_v", "vbn_b_p10_mv"} <= set(names)
    assert [case_key(*case) for case in cases()] == ["a_p10", "a_m10", "b_p10", "b_m10"]


def test_figures_of_a_missing_case_fail():
    with pytest.raises(BiasError, match="cases a\\+10mV a-10mV b\\+10mV, expected"):
        figures(shares()[:3])


@pytest.mark.parametrize("case", [0, 3])
def test_value_that_is_not_finite_fails(case):
    with pytest.raises(BiasError, match=re.escape(f"case {case_name(*cases()[case])} has a value")):
        figures(shares(follower_ic={case: (float("nan"), 300e-6)}))


def test_figure_that_is_not_finite_fails():
    with pytest.raises(BiasError, match="follower_ic_min_ua is inf"):
        report([("follower_ic_min_ua", float("inf"), sharing.ROUND_FLOOR)])


# SIGNOFF COMMAND

@pytest.fixture
def environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    values = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(CASES / "csw_bias_core.cdl"), "SIGNOFF_VDD": "3.135", "SIGNOFF_TEMP": "0",
              "SIGNOFF_CORNER": "slow"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    (tmp_path / "run").mkdir()
    return values


def test_signoff_prints_the_figures_of_its_one_point(core, environment, monkeypatch, capsys):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return output(core)

    monkeypatch.setattr(sharing, "run", run)
    assert sharing.main(["--signoff"]) == 0
    captured = capsys.readouterr().out.splitlines()
    expected = [line.split(" = ")[0] for line in report(figures(shares()))]
    count = len(expected)
    assert [line.split(" = ")[0] for line in captured[:count]] == expected
    # Each printed value is its case number plus a hundredth of its vector's place, so Vbc is 0.01 V in every case.
    assert float(captured[0].split(" = ")[1]) == pytest.approx(0.01, abs=1e-4)
    assert captured[2] == "follower_ic_min_ua = 0.0000"
    assert not any("=" in line for line in captured[count:])

    # One deck under the header that signoff wrote, with the four cases
    assert len(decks) == 1 and decks[0].startswith("* two csw_bias sharing VBN, slow 0 C 3.135 V\n")
    assert f".include {Path(environment['SIGNOFF_HEADER']).resolve()}" in decks[0]
    assert decks[0].count("\nop\n") == len(cases())


@pytest.mark.parametrize("missing", sharing.ENVIRONMENT)
def test_signoff_with_a_variable_missing_fails(environment, monkeypatch, capsys, missing):
    monkeypatch.delenv(missing)
    assert sharing.main(["--signoff"]) == 1
    captured = capsys.readouterr()
    assert f"{missing} not set" in captured.err and "=" not in captured.out


@pytest.mark.parametrize("name", ["SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_signoff_with_a_value_that_is_not_a_number_fails(environment, monkeypatch, capsys, name):
    monkeypatch.setenv(name, "3.3V")
    assert sharing.main(["--signoff"]) == 1
    assert f"{name}='3.3V' is not a number" in capsys.readouterr().err


def test_signoff_without_its_header_fails(environment, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    assert sharing.main(["--signoff"]) == 1
    assert "none.spice is missing" in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    "",
    "v(vbn) = 1.080000000e+00",
    "v(xbias0.c) = 2.010000000e+00",
])
def test_signoff_with_missing_or_garbled_output_fails(core, environment, monkeypatch, capsys, text):
    full = output(core)
    garbled = "" if not text else full.replace(text, text.replace("e+00", "e+0x"), 1)
    monkeypatch.setattr(sharing, "run", lambda deck, folder, name: garbled)
    assert sharing.main(["--signoff"]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("error: slow 0 C 3.135 V: ") and "=" not in captured.out


def test_signoff_when_ngspice_fails(environment, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert sharing.main(["--signoff"]) == 1
    captured = capsys.readouterr()
    assert "ngspice" in captured.err and "=" not in captured.out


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

@pytest.fixture
def configuration(tmp_path):
    """The locked corners under a configuration that holds the sharing rows."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "clearswing.limits.toml", tmp_path / "signoff")
    path = tmp_path / "signoff" / "clearswing.toml"
    path.write_text(f'include = "signoff/clearswing.limits.toml"\n{ROWS}')
    return str(path)


def test_missing_netlist_fails(capsys, configuration, tmp_path):
    netlist = str(tmp_path / "csw_bias.spice")
    assert sharing.main(["--config", configuration, "--netlist", netlist, "--out", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert f"sharing: csw_bias from {netlist}\n" in captured.out and "is missing" in captured.err


def test_unknown_corner_fails(capsys, configuration, tmp_path):
    assert sharing.main(["--config", configuration, "--corner", "fast", "--out", str(tmp_path / "run")]) == 1
    assert "no corner fast" in capsys.readouterr().err


def test_make_sharing_takes_the_extraction_once_it_exists(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    assert sharing.default_netlist() == sharing.SCHEMATIC
    sharing.EXTRACTED.parent.mkdir(parents=True)
    sharing.EXTRACTED.write_text("")
    assert sharing.default_netlist() == sharing.EXTRACTED


# POINTS LEFT TO SIGNOFF

RANGE_ENDS = ["typ 0 C 3.135 V", "typ 0 C 3.465 V", "typ 125 C 3.135 V", "typ 125 C 3.465 V",
              "slow 0 C 3.135 V", "slow 0 C 3.465 V", "slow 125 C 3.135 V", "slow 125 C 3.465 V"]
AT = "at = {temp = [0, 125], vdd = [3.135, 3.465]}"


def rows_at(*ats):
    """ROWS with an at line under each row's limit, in the order of the rows."""
    found = ROWS
    for limit, at in zip(("max = 0.4", "min = 0.3", "min = 100"), ats):
        found = found.replace(f"{limit}\n", f"{limit}\n{at}\n")
    return found


def own_labels(config):
    judged = signoff_points(config)
    return [condition.label for condition in conditions(config["corners"]) if condition.point not in judged]


def test_signoff_judges_the_range_ends_and_make_sharing_the_rest():
    config = load_config(CONFIG)
    assert sorted(map(str, signoff_points(config))) == sorted(RANGE_ENDS)
    assert own_labels(config) == ["typ"]


@pytest.mark.parametrize("row", [0, 1, 2])
def test_point_that_one_row_leaves_out_comes_back(configuration, row):
    ats = [AT] * 3
    ats[row] = "at = {temp = [0, 125], vdd = [3.135]}"
    Path(configuration).write_text(f'include = "signoff/clearswing.limits.toml"\n{rows_at(*ats)}')
    assert own_labels(load_config(configuration)) == ["typ", "typ 0 C 3.465 V", "typ 125 C 3.465 V", "slow 0 C 3.465 V",
                                                      "slow 125 C 3.465 V"]


def test_rows_without_at_leave_the_range_ends_to_make_sharing(configuration):
    assert own_labels(load_config(configuration)) == ["typ 0 C 3.135 V", "typ 0 C 3.465 V", "typ 125 C 3.135 V",
                                                      "typ 125 C 3.465 V", "slow 0 C 3.135 V", "slow 0 C 3.465 V",
                                                      "slow 125 C 3.465 V"]


@pytest.fixture
def recorded(monkeypatch):
    """The operating points and load steps that make sharing asks for, each answered with a healthy case."""
    found = {"solved": [], "stepped": []}

    def operating_points(cell, condition, folder):
        found["solved"].append(condition.label)
        return [share(condition=condition.label, order=order, offset=offset) for order, offset in cases()]

    def load_step(cell, condition, order, offset, folder):
        found["stepped"].append((condition.label, order, offset))
        return Step(condition.label, order, offset, 3e-9, 0.0)

    monkeypatch.setattr(sharing, "operating_points", operating_points)
    monkeypatch.setattr(sharing, "load_step", load_step)
    return found


def make_sharing(tmp_path, *options):
    return sharing.main(["--config", str(CONFIG), "--netlist", str(CASES / "csw_bias_core.cdl"),
                         "--out", str(tmp_path / "run"), *options])


def test_make_sharing_solves_only_what_signoff_leaves(recorded, capsys, tmp_path):
    assert make_sharing(tmp_path) == 0
    assert recorded["solved"] == ["typ"]
    assert sorted(recorded["stepped"]) == sorted((label, *case) for label in ("slow", "typ") for case in cases())
    out = capsys.readouterr().out
    left = ["typ 0 C 3.135 V", "typ 0 C 3.465 V", "typ 125 C 3.135 V", "typ 125 C 3.465 V", "slow 125 C 3.135 V",
            "slow 0 C 3.135 V", "slow 0 C 3.465 V", "slow 125 C 3.465 V"]
    assert f"the operating points of 8 conditions ({', '.join(left)}) are left to the sharing rows" in out
    assert out.splitlines()[-1].startswith("sharing: 4 operating points and 8 load steps in ")


def test_make_sharing_still_judges_its_own_points(recorded, monkeypatch, capsys, tmp_path):
    judged = sharing.operating_points
    monkeypatch.setattr(sharing, "operating_points",
                        lambda *args: [replace(found, reference_vce=(0.29, 0.8)) for found in judged(*args)])
    assert make_sharing(tmp_path) == 1
    out = capsys.readouterr().out
    assert out.count("FAIL, XQR of cell 0 has Vce 0.290 V") == len(cases()) and out.rstrip().endswith("4 failed")


def test_make_sharing_with_every_point_left_to_signoff(recorded, capsys, tmp_path):
    assert make_sharing(tmp_path, "--corner", "slow") == 0
    assert recorded["solved"] == [] and len(recorded["stepped"]) == len(cases())
    lines = capsys.readouterr().out.splitlines()
    assert not any("qf0_ua" in line for line in lines)
    assert lines[-1].startswith("sharing: 0 operating points and 4 load steps in ")


@pytest.mark.parametrize("old, new, message", [
    ("max = 0.4\n", 'max = 0.4\nat = {vdd = "high"}\n', "spec row sharing_vbc: at vdd = 'high' is not a number"),
    ("min = 0.3\n", "min = 0.3\nat = {temp = [0, 125], step = 1}\n",
     "spec row sharing_vce: at step is not temp or vdd"),
    ("min = 100\n", 'min = 100\ncorners = ["hot"]\n',
     "spec row sharing_follower: corners = ['hot'] is not a list of the configuration's corners"),
])
def test_make_sharing_with_a_garbled_row_fails(recorded, configuration, capsys, tmp_path, old, new, message):
    text = Path(configuration).read_text()
    assert old in text
    Path(configuration).write_text(text.replace(old, new))
    assert sharing.main(["--config", configuration, "--netlist", str(CASES / "csw_bias_core.cdl"),
                         "--out", str(tmp_path / "run")]) == 1
    assert message in capsys.readouterr().err
    assert recorded == {"solved": [], "stepped": []}


# END TO END

def test_two_cells_at_typ(limits, typical, tmp_path):
    cell = read_bias(ROOT / "cells" / "csw_bias.cdl")
    found = sharing.operating_points(cell, typical, tmp_path / "dc")
    assert [(case.order, case.offset) for case in found] == cases()
    assert all(faults(case, limits) == [] for case in found)

    # The second cell's VEE sits higher in the first case, so the first cell's follower carries more in the second.
    assert found[1].follower_ic[0] > found[0].follower_ic[0]

    step = sharing.load_step(cell, typical, "a", 0.01, tmp_path / "step")
    assert step_faults(step) == []
    assert 0 < step.settle < sharing.WINDOW - sharing.STEP_AT


def test_signoff_command_as_signoff_runs_it(typical, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(typical.corner.header("typ")) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(ROOT / "cells" / "csw_bias.cdl"), SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27",
                       SIGNOFF_CORNER="typ")
    done = subprocess.run([sys.executable, "-m", "clearswing.benches.sharing", "--signoff"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert -0.2 < float(found["reference_vbc_max_v"]) < 0.0
    assert 0.7 < float(found["reference_vce_min_v"]) < 0.9
    assert 200 < float(found["follower_ic_min_ua"]) < float(found["follower0_ic_a_p10_ua"])

import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from clearswing import cells
from clearswing.windows import MARGIN, STEP, WindowError, derive, read_results

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "characterise"
CONFIGURATION = ROOT / "signoff" / "clearswing.toml"
WINDOWED = sorted(name for name in cells.names() if getattr(cells.family(name)[0], "WINDOWED", ()))
CELL, PIN = "csw_ls_50", "X1"
EXACT = 1e-9


# SYNTHETIC RESULTS

def corner(name, vdd, zero, one):
    """One corner's result with the highest 0 and lowest 1 of CELL PIN given in volts below VCC."""
    levels = {"zero_highest_v": vdd - zero, "one_lowest_v": vdd - one}
    return {"corner": {"name": name, "vdd": vdd}, "cells": {CELL: {"output_levels": {PIN: levels}}}}


def gathered(*corners):
    return {result["corner"]["name"]: result for result in corners}


def window(*corners):
    return derive(gathered(*corners), CELL, PIN)


# WORST CORNER

WORSE = (1.587, 1.543)
BETTER = (1.602, 1.528)


@pytest.mark.parametrize("typ, slow", [
    (WORSE, BETTER),
    (BETTER, WORSE),
    ((WORSE[0], BETTER[1]), (BETTER[0], WORSE[1])),
], ids=["typ worse", "slow worse", "split"])
def test_worst_corner_sets_the_window(typ, slow):
    typical, slowest = corner("typ", 3.3, *typ), corner("slow", 3.135, *slow)
    assert window(typical, slowest) == pytest.approx((-1.575, -1.555), abs=EXACT)
    assert window(slowest, typical) == pytest.approx((-1.575, -1.555), abs=EXACT)


# ROUNDING AND MARGIN

@pytest.mark.parametrize("zero, one, expected", [
    (1.600, 1.560, (-1.590, -1.570)),
    (1.5995, 1.5605, (-1.585, -1.575)),
], ids=["on a step", "half a millivolt past"])
def test_window_rounds_outward_and_keeps_the_margin(zero, one, expected):
    highest_zero, lowest_one = window(corner("typ", 3.3, zero, one))
    assert (highest_zero, lowest_one) == pytest.approx(expected, abs=EXACT)
    assert MARGIN - EXACT <= highest_zero + zero < MARGIN + STEP
    assert MARGIN - EXACT <= -one - lowest_one < MARGIN + STEP


@pytest.mark.parametrize("one", [1.580, 1.576], ids=["twice the margin", "one millivolt short"])
def test_levels_too_close_for_a_window(one):
    with pytest.raises(WindowError, match=f"{CELL} {PIN}: no window"):
        window(corner("typ", 3.3, 1.600, one))


def test_levels_just_far_enough_for_a_window():
    assert window(corner("typ", 3.3, 1.600, 1.575)) == pytest.approx((-1.590, -1.585), abs=EXACT)


# BAD RESULTS

def test_missing_cell():
    with pytest.raises(WindowError, match="csw_ls_100 X1"):
        derive(gathered(corner("typ", 3.3, *WORSE)), "csw_ls_100", PIN)


def test_missing_pin():
    with pytest.raises(WindowError, match=f"{CELL} X1_N"):
        derive(gathered(corner("typ", 3.3, *WORSE)), CELL, "X1_N")


@pytest.mark.parametrize("value", ["1.7l", None, "nan", [1.7]])
def test_garbled_level(value):
    result = corner("typ", 3.3, *WORSE)
    result["cells"][CELL]["output_levels"][PIN]["zero_highest_v"] = value
    with pytest.raises(WindowError, match=f"typ: .*{CELL} {PIN}"):
        window(result)


def test_empty_results_folder(tmp_path):
    with pytest.raises(WindowError, match="no characterisation results"):
        read_results(tmp_path)


@pytest.mark.parametrize("content", [
    b"corner = typ\n",
    b'{"corner": {"name": "typ"',
    json.dumps({"cells": {}}).encode(),
    b"\x89GDS\xff\x00",
], ids=["text", "truncated", "no corner", "binary"])
def test_unreadable_results_file(content, tmp_path):
    (tmp_path / "typ.json").write_bytes(content)
    with pytest.raises(WindowError, match="typ.json is not a characterisation result"):
        read_results(tmp_path)


def test_corner_given_twice(tmp_path):
    for name in ("slow.json", "typ.json"):
        (tmp_path / name).write_text(json.dumps({"corner": {"name": "typ", "vdd": 3.3}, "cells": {}}))
    with pytest.raises(WindowError, match="typ.json holds the corner typ a second time"):
        read_results(tmp_path)


def test_main_reports_an_empty_results_folder(tmp_path):
    run = subprocess.run([sys.executable, "-m", "clearswing.windows", "--results", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert run.stderr.startswith("error:"), run.stderr
    assert run.stdout == ""


# CONFIGURED WINDOWS

def vcc_offset(text):
    found = re.fullmatch(r"vdd - (\d+\.\d+)", text)
    if not found:
        raise ValueError(f"{text!r} is not of the form 'vdd - N'")
    return -float(found[1])


@pytest.mark.parametrize("text", ["vdd-0.905", "vdd + 0.905", "vdd - .905", "0.905", "vdd - 0.905 ", "VDD - 0.905"])
def test_window_text_is_read_strictly(text):
    with pytest.raises(ValueError):
        vcc_offset(text)


@pytest.fixture(scope="module")
def characterised():
    for corner_name in ("typ", "slow"):
        assert (RESULTS / f"{corner_name}.json").is_file(), f"{RESULTS} has no {corner_name}.json; run make first"
    return read_results(RESULTS)


@pytest.fixture(scope="module")
def configured():
    return tomllib.loads(CONFIGURATION.read_text()).get("cell", [])


@pytest.mark.parametrize("cell", WINDOWED)
def test_configured_windows_match_the_results(cell, characterised, configured):
    entries = [entry for entry in configured if entry.get("name") == cell]
    assert len(entries) == 1, f"{CONFIGURATION.name} has {len(entries)} [[cell]] entries for {cell}"
    levels = entries[0].get("levels", {})
    for pin in cells.family(cell)[0].WINDOWED:
        assert pin in levels, f"{cell} has no window for {pin}"
        stated = tuple(vcc_offset(text) for text in levels[pin])
        derived = derive(characterised, cell, pin)
        assert stated == pytest.approx(derived, abs=EXACT), f"{cell} {pin} is {levels[pin]}, the results give {derived}"

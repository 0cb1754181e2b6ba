import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from clearswing import template
from clearswing.benches import startup
from clearswing.benches.bias import CELL as CELL_NAME
from clearswing.benches.bias import TRAN_OPTIONS, read_bias
from clearswing.benches.startup import (FIGURES, LOADS, NOMINAL, NOMINAL_BAND, SETTLE_BAND, Load, StartupError, bench,
                                        circuit, judged_at, read_point, reduce, report, settle_time, startup_voltage)
from clearswing.spice import Point, load_config, locked_limit, printed, run

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / f"{CELL_NAME}.cdl"
CONFIG = ROOT / "signoff" / "clearswing.toml"
ROWS = ROOT / "tests" / "cases" / "startup" / "clearswing.toml"
STEP = 1e-9
TOP = template.VCC_RANGE[1]


def limit(figure):
    return locked_limit(f"startup.{figure}", "max")


def corner_header(folder, name, temp, vdd=None):
    """A configured corner moved to another temperature and supply, and a model header for it."""
    found = next(entry for entry in load_config(ROOT / "signoff" / "clearswing.toml")["corners"] if entry.name == name)
    found = replace(found, temp=temp, vdd=found.vdd if vdd is None else vdd)
    header = folder / "header.spice"
    header.write_text("\n".join(found.header(f"{name} {temp} C {found.vdd:g} V")) + "\n")
    return found, header


def power_up(final=NOMINAL, ramp=100e-9, stop=2e-6, bump_at=None, bump=0.0):
    """A tail current that rises with VCC over the ramp and then holds, with one sample lifted by a share."""
    time = np.arange(0, stop + STEP / 2, STEP)
    current = final * np.minimum(time / ramp, 1.0)
    if bump_at is not None:
        current[np.argmin(np.abs(time - bump_at))] *= 1 + bump
    return time, current


def slow_ramp(steps):
    """VCC from 0 V to the top of the range in 1 ms, and a current that takes each (VCC, share of nominal) step in turn."""
    time = np.linspace(0, 1e-3, 3466)
    supply = TOP * time / 1e-3
    current = np.zeros_like(time)
    for volts, share in steps:
        current[supply >= volts] = share * NOMINAL
    return time, supply, current


# SETTLING

def test_settling_reads_the_end_of_a_clean_ramp():
    time, current = power_up()
    assert settle_time(time, current) == pytest.approx(99e-9, abs=STEP)


@pytest.mark.parametrize("share, late", [(SETTLE_BAND * 0.99, False), (SETTLE_BAND * 1.01, True)],
                         ids=["just inside", "just past"])
def test_settling_band_edge(share, late):
    time, current = power_up(bump_at=1.5e-6, bump=share)
    assert (settle_time(time, current) > 1e-6) == late


def test_zero_current_reads_the_whole_run():
    time, current = power_up(final=0.0)
    assert settle_time(time, current) == pytest.approx(time[-1])


@pytest.mark.parametrize("share, whole", [(1 - NOMINAL_BAND * 0.99, False), (1 - NOMINAL_BAND * 1.01, True)],
                         ids=["just inside", "just past"])
def test_final_current_far_from_nominal_reads_the_whole_run(share, whole):
    time, current = power_up(final=share * NOMINAL)
    assert (settle_time(time, current) == pytest.approx(time[-1])) == whole


# START-UP VOLTAGE

def test_start_up_voltage_is_where_the_current_enters_the_band():
    time, supply, current = slow_ramp([(2.0, 0.5), (2.7, 1.0)])
    assert startup_voltage(time, supply, current) == pytest.approx(2.7, abs=2e-3)


def test_zero_trace_reads_the_top_of_the_ramp():
    time, supply, current = slow_ramp([])
    assert startup_voltage(time, supply, current) == pytest.approx(TOP)


def test_kick_that_collapses_is_not_a_start():
    time, supply, current = slow_ramp([(2.0, 1.0), (2.1, 0.02), (3.1, 1.0)])
    assert startup_voltage(time, supply, current) == pytest.approx(3.1, abs=2e-3)


@pytest.mark.parametrize("share, started", [(1 - NOMINAL_BAND * 0.99, True), (1 - NOMINAL_BAND * 1.01, False),
                                            (1 + NOMINAL_BAND * 0.99, True), (1 + NOMINAL_BAND * 1.01, False)],
                         ids=["just inside low", "just past low", "just inside high", "just past high"])
def test_start_up_band_edge(share, started):
    time, supply, current = slow_ramp([(2.5, share)])
    found = startup_voltage(time, supply, current)
    assert found == pytest.approx(2.5 if started else TOP, abs=2e-3)


def test_a_dip_that_never_leaves_the_band_reads_the_lowest_supply():
    time = np.linspace(0, 1e-3, 1001)
    supply = 3.135 - (3.135 - 2.0) * (1 - np.abs(2 * time / 1e-3 - 1))
    current = np.full_like(time, NOMINAL)
    assert startup_voltage(time, supply, current) == pytest.approx(2.0)


def test_a_dip_reads_the_way_back_up():
    time = np.linspace(0, 1e-3, 1001)
    supply = 3.135 - (3.135 - 2.0) * (1 - np.abs(2 * time / 1e-3 - 1))
    current = np.where((time > 0.2e-3) & ((time < 0.5e-3) | (supply < 2.6)), 0.0, NOMINAL)
    assert startup_voltage(time, supply, current) == pytest.approx(2.6, abs=3e-3)


# BAD TRACES

@pytest.mark.parametrize("damage", ["short", "nan", "backwards", "single"])
def test_bad_trace_fails(damage):
    time, current = power_up()
    if damage == "short":
        current = current[:-1]
    elif damage == "nan":
        current[5] = np.nan
    elif damage == "backwards":
        time[10] = time[9]
    else:
        time, current = time[:1], current[:1]
    with pytest.raises(StartupError):
        settle_time(time, current)
    with pytest.raises(StartupError):
        startup_voltage(time, time * 3e6, current)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "ramp_t1.txt").write_text("time v(vcc) i(vprobe)\n0 0 0\n1e-6 0.1 x\n2e-6 0.2 0\n3e-6 0.3 0\n")
    with pytest.raises(StartupError, match="unreadable"):
        startup.read(tmp_path / "ramp_t1.txt", next(load for load in LOADS if load.name == "ramp_t1"))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(StartupError, match="missing"):
        startup.read(tmp_path / "ramp_t1.txt", next(load for load in LOADS if load.name == "ramp_t1"))


# FIGURES

def figures_of(settles, starts, judged=tuple(FIGURES)):
    found = {load.name: (settles if load.supply == "power_up" else starts).get(load.name, 0.0) for load in LOADS}
    return {name: value for name, value, _ in reduce(found, judged)}


@pytest.mark.parametrize("judged", [("settle_ns",), tuple(FIGURES)], ids=["settling alone", "both figures"])
@pytest.mark.parametrize("first, second", [(100e-9, 300e-9), (300e-9, 100e-9)], ids=["t64 worse", "t1 worse"])
def test_settling_is_the_worst_load(first, second, judged):
    figures = figures_of({"t1": first, "t64": second}, {}, judged)
    assert figures["settle_ns"] == pytest.approx(300)


@pytest.mark.parametrize("judged", [("startup_v",), tuple(FIGURES)], ids=["start-up alone", "both figures"])
@pytest.mark.parametrize("first, second", [(2.6, 2.8), (2.8, 2.6)], ids=["pair b worse", "pair a worse"])
def test_start_up_voltage_is_the_worst_load(first, second, judged):
    figures = figures_of({}, {"pair_a": first, "pair_b": second, "ramp_t1": 2.5}, judged)
    assert figures["startup_v"] == pytest.approx(2.8)


@pytest.mark.parametrize("judged, names", [
    (("settle_ns",), ["settle_ns", "settle_t1_ns", "settle_t64_ns"]),
    (("startup_v",), ["startup_v", *(f"startup_{name}_v" for name in FIGURES["startup_v"])]),
])
def test_one_figure_prints_its_own_loads_alone(judged, names):
    found = {load.name: 1e-7 for load in LOADS if load.name in FIGURES[judged[0]]}
    assert [name for name, _, _ in reduce(found, judged)] == names


def test_missing_load_of_the_judged_figure_fails():
    found = {name: 2.7 for name in FIGURES["startup_v"] if name != "pair_b"}
    with pytest.raises(StartupError, match="no figure for pair_b$"):
        reduce(found, ("startup_v",))


def test_missing_load_fails():
    found = {load.name: 1e-7 for load in LOADS[1:]}
    with pytest.raises(StartupError, match="no figure for t1"):
        reduce(found)


def test_just_past_each_limit():
    settle, start = limit("settle_ns"), limit("startup_v")
    found = {load.name: 0.0 for load in LOADS}
    found.update({"t1": settle * 1e-9 + 1e-14, "dip_t64": start + 1e-7})
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in report(reduce(found))}
    assert printed["settle_ns"] > settle and printed["startup_v"] > start


def test_figure_that_is_not_finite_fails():
    with pytest.raises(StartupError, match="nan"):
        report([("startup_v", float("nan"), True)])


def test_bench_outside_signoff_fails():
    with pytest.raises(StartupError, match="not set"):
        bench({})


# FIGURES AT EACH POINT

SETTLE, START = ("settle_ns",), ("startup_v",)


@pytest.mark.parametrize("corner, temp, vdd, expected", [
    ("typ", 0, 3.135, SETTLE), ("typ", 0, 3.465, SETTLE), ("typ", 125, 3.135, SETTLE), ("typ", 125, 3.465, SETTLE),
    ("typ", 0, 3.3, START), ("typ", 125, 3.3, START),
    ("slow", 0, 3.465, SETTLE), ("slow", 125, 3.465, SETTLE),
    ("slow", 0, 3.135, SETTLE + START), ("slow", 125, 3.135, SETTLE + START),
])
def test_figures_that_the_rows_read_at_each_point(corner, temp, vdd, expected):
    assert judged_at(Point(corner, temp, vdd), CONFIG) == expected
    assert judged_at(Point(corner, temp, vdd), ROWS) == expected


@pytest.mark.parametrize("corner, temp, vdd", [("typ", 27, 3.3), ("typ", 0, 3.1351), ("typ", 0.1, 3.135),
                                               ("fast", 0, 3.135)],
                         ids=["own point of typ", "supply just past", "temperature just past", "unknown corner"])
def test_point_that_no_row_reads_fails(corner, temp, vdd):
    point = Point(corner, temp, vdd)
    with pytest.raises(StartupError, match=re.escape(f"no spec row of {CONFIG} reads a startup figure at {point}")):
        judged_at(point, CONFIG)


def test_point_as_signoff_writes_it():
    environment = {"SIGNOFF_CORNER": "slow", "SIGNOFF_TEMP": "125.0", "SIGNOFF_VDD": "3.4650"}
    assert read_point(environment) == Point("slow", 125, 3.465)
    assert judged_at(read_point(environment), CONFIG) == SETTLE


def test_row_narrowed_to_one_corner(tmp_path):
    path = tmp_path / "clearswing.toml"
    path.write_text(ROWS.read_text().replace("at = {temp = [0, 125]}\n", 'at = {temp = [0, 125]}\ncorners = ["typ"]\n'))
    assert judged_at(Point("typ", 0, 3.3), path) == START
    assert judged_at(Point("slow", 0, 3.135), path) == SETTLE


@pytest.mark.parametrize("old, new, message", [
    ("at = {temp = [0, 125]}", 'at = {temp = "hot"}', "spec row vbn_startup: at temp = 'hot' is not a number"),
    ("at = {temp = [0, 125]}", "at = {temp = []}", "spec row vbn_startup: at temp = [] is not a number"),
    ("at = {temp = [0, 125]}", "at = {temp = [0, 125], cload = 1}",
     "spec row vbn_startup: at cload is not temp or vdd"),
    ("at = {temp = [0, 125]}", 'at = {temp = [0, 125]}\ncorners = ["fast"]',
     "spec row vbn_startup: corners = ['fast'] is not a list of the configuration's corners"),
    ("at = {temp = [0, 125]}", 'at = {temp = [0, 125]}\ncorners = "typ"',
     "spec row vbn_startup: corners = 'typ' is not a list of the configuration's corners"),
    ('figure = "startup.startup_v"', 'figure = "startup.start_v"',
     "has spec rows on startup.start_v, which the bench does not make"),
    ("at = {temp = [0, 125]}", "at = {temp = [0, 125]", "clearswing.toml: "),
])
def test_garbled_row_fails(tmp_path, old, new, message):
    path = tmp_path / "clearswing.toml"
    text = ROWS.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(StartupError, match=re.escape(message)):
        judged_at(Point("typ", 0, 3.3), path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(StartupError, match="clearswing.toml is missing"):
        judged_at(Point("typ", 0, 3.3), tmp_path / "clearswing.toml")


@pytest.fixture
def environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(ROOT / "tests" / "cases" / "bias" / "csw_bias_core.cdl"),
            "SIGNOFF_CORNER": "typ", "SIGNOFF_TEMP": "0", "SIGNOFF_VDD": "3.3"}


@pytest.fixture
def simulated(monkeypatch):
    """The loads that the bench simulates, each with its supply, in place of their runs."""
    found = []

    def simulate(cell, header, load, vdd, folder):
        found.append((load.name, vdd))
        return None, None, None

    monkeypatch.setattr(startup, "simulate", simulate)
    monkeypatch.setattr(startup, "measure", lambda load, *_: 150e-9 if load.supply == "power_up" else 2.7)
    return found


@pytest.mark.parametrize("corner, temp, vdd, judged", [("typ", "0", "3.3", START), ("typ", "125", "3.465", SETTLE),
                                                       ("slow", "125", "3.135", SETTLE + START)])
def test_bench_runs_the_loads_of_the_figures_read_at_its_point(environment, simulated, corner, temp, vdd, judged):
    environment.update(SIGNOFF_CORNER=corner, SIGNOFF_TEMP=temp, SIGNOFF_VDD=vdd)
    found = bench(environment, CONFIG)
    assert sorted(name for name, _ in simulated) == sorted(name for figure in judged for name in FIGURES[figure])
    assert all(volts == float(vdd) for _, volts in simulated)
    assert [name for name, _, judged in found if judged] == list(judged)
    assert sum(not judged for *_, judged in found) == len(simulated)


def test_bench_at_a_point_that_no_row_reads_fails(environment, simulated, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    for name, value in {**environment, "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    assert startup.main([]) == 1
    captured = capsys.readouterr()
    assert "error: no spec row of signoff/clearswing.toml reads a startup figure at typ 27 C 3.3 V" in captured.err
    assert "=" not in captured.out and not simulated


def test_bench_prints_the_figures_of_its_point(environment, simulated, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert startup.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines if " = " in line] == \
        ["startup_v", *(f"startup_{name}_v" for name in FIGURES["startup_v"])]
    assert lines[-1].startswith(f"startup: {len(FIGURES['startup_v'])} runs in ")


@pytest.mark.parametrize("missing", ["SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_bench_without_its_point_fails(environment, simulated, missing):
    del environment[missing]
    with pytest.raises(StartupError, match=f"{missing} not set"):
        bench(environment, CONFIG)
    assert not simulated


@pytest.mark.parametrize("name", ["SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_bench_with_a_point_that_is_not_a_number_fails(environment, simulated, name):
    environment[name] = "3.3V"
    with pytest.raises(StartupError, match=f"{name}='3.3V' is not a number"):
        bench(environment, CONFIG)
    assert not simulated


# STARVED STATE

# Core nodes at zero current sit at VCC, and the reference, follower and loop nodes at VEE.
CORE_NODES = ("B1", "C2", "E2", "N", "NM", "NS", "T", "S")
LOOP_NODES = ("G", "SE", "F", "C", "ER", "LOC", "EN", "EKS", "EKT")
FOLLOW = 20e-6
STARVED_SUPPLIES = (2.9, template.VCC_RANGE[0])


def starved_deck(cell, header, vdd, tails):
    nets = {line.split()[index].upper() for line in cell.lines[1:] if line.split() for index in (1, 2, 3)
            if len(line.split()) > 3}
    missing = [node for node in (*CORE_NODES, *LOOP_NODES) if node not in nets]
    assert not missing, f"csw_bias has no net {', '.join(missing)} for the starved guess"
    guess = {"vbn": 0.0, **{f"xbias0.{node.lower()}": vdd for node in CORE_NODES},
             **{f"xbias0.{node.lower()}": 0.0 for node in LOOP_NODES}}
    lines = circuit(cell, header, Load("starved", "dc", 1, tails), vdd)
    return "\n".join([f"* {CELL_NAME} from the starved state at {vdd:g} V", *lines,
                      ".nodeset " + " ".join(f"v({net})={volts:g}" for net, volts in guess.items()),
                      f".options {TRAN_OPTIONS}", ".control", "set num_threads=1", "option numdgt=9",
                      "op", "print i(vprobe)", "echo following",
                      f"tran {FOLLOW / 1000:g} {FOLLOW:g} 0 {FOLLOW / 100:g}", "let last = i(vprobe)[length(i(vprobe)) - 1]",
                      "print last", "quit", ".endc", ".end", ""])


@pytest.mark.parametrize("tails", [1, 64])
@pytest.mark.parametrize("vdd", STARVED_SUPPLIES)
@pytest.mark.parametrize("corner, temp", [("typ", 0), ("typ", 125), ("slow", 0), ("slow", 125)])
def test_operating_point_from_the_starved_state_runs(corner, temp, vdd, tails, tmp_path):
    _, header = corner_header(tmp_path, corner, temp, vdd)
    output = run(starved_deck(read_bias(CELL), header, vdd, tails), tmp_path)
    solved, _, followed = output.partition("following")
    for text in (solved, followed):
        current = printed(text, "i(vprobe)" if text is solved else "last")
        assert abs(current / NOMINAL - 1) <= NOMINAL_BAND, f"{current * 1e6:.2f} uA at {vdd:g} V"


# SECOND SIMULATION

SWEEP_STEP = 0.002
SWEEP_TOLERANCE = 0.015


def test_start_up_voltage_against_a_slow_dc_sweep(tmp_path):
    """startup_v of one tail on the 1 ms ramp against a DC sweep of VCC up from 0 V, which follows the branch the
    cell is on from one step to the next, at typ and 0 C where the old start-up failed."""
    found, header = corner_header(tmp_path, "typ", 0)
    cell = read_bias(CELL)
    ramp = next(load for load in LOADS if load.name == "ramp_t1")
    bench_figure = startup.measure(ramp, *startup.simulate(cell, header, ramp, found.vdd, tmp_path / "ramp"))

    top = template.VCC_RANGE[1]
    lines = circuit(cell, header, Load("sweep", "dc", 1, 1), 0.0)
    deck = [f"* {CELL_NAME} under a DC sweep of VCC", *lines, f".options {TRAN_OPTIONS}", ".control",
            "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"dc vvcc 0 {top:g} {SWEEP_STEP:g}", "wrdata sweep.txt i(vprobe)", "quit", ".endc", ".end", ""]
    run("\n".join(deck), tmp_path / "sweep")
    table = np.loadtxt(tmp_path / "sweep" / "sweep.txt", skiprows=1)
    supply, current = table[:, 0], table[:, 1]
    swept = startup_voltage(supply, supply, current)

    assert 2.0 < swept < limit("startup_v")
    assert bench_figure == pytest.approx(swept, abs=SWEEP_TOLERANCE), f"ramp {bench_figure:.4f} V, sweep {swept:.4f} V"

    # The tolerance is finer than the step between the edges of the band and its middle, so a figure read at
    # the wrong crossing would fail.
    middle = startup_voltage(supply, supply, current, band=NOMINAL_BAND / 3)
    assert abs(middle - swept) > 2 * SWEEP_TOLERANCE


def test_settling_against_ngspice_measures(tmp_path):
    """settle_ns of 64 tails at slow and 0 C against the same run timed by ngspice's own measure statements,
    the later of the last crossings of 1% above and 1% below the final current."""
    found, header = corner_header(tmp_path, "slow", 0)
    cell = read_bias(CELL)
    load = next(load for load in LOADS if load.name == "t64")
    bench_figure = startup.measure(load, *startup.simulate(cell, header, load, found.vdd, tmp_path / "bench"))

    stop, step, options, _ = startup.window(load)
    deck = [f"* {CELL_NAME} power-up timed by measure statements", *circuit(cell, header, load, found.vdd),
            f".options {options}", ".control", "set num_threads=1", "option numdgt=9",
            f"tran {step / 10:g} {stop:g} 0 {step:g}",
            "let final = i(vprobe)[length(i(vprobe)) - 1]", "let upper = final * 1.01", "let lower = final * 0.99",
            "meas tran below when i(vprobe)=lower cross=last", "let above = 0", "if vecmax(i(vprobe)) > upper",
            "meas tran above when i(vprobe)=upper cross=last", "end",
            "print above below", "quit", ".endc", ".end", ""]
    output = run("\n".join(deck), tmp_path / "measures")
    measured = max(printed(output, name) for name in ("above", "below"))
    assert bench_figure == pytest.approx(measured, rel=0.01, abs=1e-9), f"{bench_figure * 1e9:.2f} ns against {measured * 1e9:.2f} ns"

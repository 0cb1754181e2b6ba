import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from clearswing import build, template, tunits
from clearswing.benches import bias
from clearswing.characterise import describe
from clearswing.spice import NUMBER, fixture_lines, level, load_config, run, workers

ROOT = Path(__file__).resolve().parent.parent
START = 20e-12
STOP = 1.5e-9
CELLS = [f"csw_buf_{tail}" for tail in sorted(template.OPTIONS)]


@pytest.fixture(scope="module")
def config():
    return load_config(ROOT / "signoff" / "clearswing.toml")


@pytest.fixture(scope="module")
def typical(config):
    return next(corner for corner in config["corners"] if corner.name == "typ")


@pytest.fixture(scope="module")
def results():
    path = ROOT / "build" / "characterise" / "typ.json"
    assert path.is_file(), f"{path} is missing; run 'make characterise' first"
    return json.loads(path.read_text())


def entry(table):
    row, column = build.reference_entry()
    return table[row][column]


# SECOND SIMULATION AT THE REFERENCE POINT

def measured(cell, corner, rising, folder):
    """Single-ended and crossover times of one edge, found by ngspice's own measure statements."""
    low, high = (level(value, corner.vdd) for value in cell.levels["A"])
    first, second = (low, high) if rising else (high, low)
    ramp = template.REFERENCE_SLEW * 1e-9 / 0.6
    load = template.REFERENCE_LOAD * 1e-15
    lines = corner.header(f"{cell.name} second simulation, A {'rising' if rising else 'falling'}") + [
        f".include {ROOT / 'build' / 'extracted' / cell.name}.spice",
        f"xdut a a_n x x_n vbn vcc vee {cell.name}",
        "vvcc vcc 0 {vdd}", "vvee vee 0 0", *fixture_lines(cell.fixture, ROOT),
        f"va a 0 pwl(0 {first} {START} {first} {START + ramp} {second})",
        f"van a_n 0 pwl(0 {second} {START} {second} {START + ramp} {first})",
        f"cx x 0 {load}", f"cxn x_n 0 {load}",
        ".control", "set num_threads=1", f"tran 0.2p {STOP}",
        "let last = length(time) - 1",
        "let xmid = (v(x)[0] + v(x)[last]) / 2", "let xnmid = (v(x_n)[0] + v(x_n)[last]) / 2",
        "meas tran tin when v(a)=v(a_n)", "meas tran tcross when v(x)=v(x_n)",
        "meas tran tx when v(x)=$&xmid", "meas tran txn when v(x_n)=$&xnmid",
        "print tin tcross tx txn", "quit", ".endc", ".end", ""]
    output = run("\n".join(lines), folder, "second.sp")
    values = {}
    for name in ("tin", "tcross", "tx", "txn"):
        found = re.findall(rf"^{name}\s*=\s*({NUMBER})", output, re.M)
        assert found, f"ngspice printed no {name}"
        values[name] = float(found[-1])
    return values


@pytest.fixture(scope="module")
def second(config, typical, tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    keys = [(name, rising) for name in CELLS for rising in (True, False)]
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {key: pool.submit(measured, describe(key[0], config, ROOT), typical, key[1], folder / f"{key[0]}-{key[1]}")
                   for key in keys}
        return {key: future.result() for key, future in futures.items()}


@pytest.mark.parametrize("name", CELLS)
def test_crossover_against_second_simulation(name, results, second):
    for rising, edge in ((True, "rise"), (False, "fall")):
        found = second[(name, rising)]
        expected = found["tcross"] - found["tin"]
        assert entry(results["cells"][name]["crossover_ns"]["A"]["X"][edge]) * 1e-9 == pytest.approx(expected, rel=0.02, abs=0.3e-12)


# The characteriser feeds VBN from the bias cell's linear model, and the second simulation from the extracted cell.
@pytest.mark.parametrize("name", CELLS)
def test_delay_against_second_simulation(name, results, second):
    arc = next(arc for arc in results["cells"][name]["arcs"] if arc["from"] == "A" and arc["to"] == "X")
    for rising, key in ((True, "cell_rise_ns"), (False, "cell_fall_ns")):
        found = second[(name, rising)]
        assert entry(arc[key]) * 1e-9 == pytest.approx(found["tx"] - found["tin"], rel=0.02, abs=0.3e-12)


@pytest.mark.parametrize("name", CELLS)
def test_crossover_between_single_ended_points(name, second):
    for rising in (True, False):
        found = second[(name, rising)]
        assert min(found["tx"], found["txn"]) - 0.5e-12 <= found["tcross"] <= max(found["tx"], found["txn"]) + 0.5e-12


# LEAKAGE AND SWING BY HAND

@pytest.mark.parametrize("name", CELLS)
def test_leakage_against_tail_current(name, results, typical):
    option = template.OPTIONS[int(name.rsplit("_", 1)[1])]
    hand = typical.vdd * template.RE_DROP / option.emitter_ohm * 1e6
    for state in results["cells"][name]["leakage_uw"]:
        assert state["value"] == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("name", [f"csw_ls_{tail}" for tail in sorted(template.OPTIONS)])
def test_level_shifter_leakage_against_sink_currents(name, results, typical):
    option = template.OPTIONS[int(name.rsplit("_", 1)[1])]
    hand = typical.vdd * 2 * template.RE_DROP / option.emitter_ohm * 1e6
    for state in results["cells"][name]["leakage_uw"]:
        assert state["value"] == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("name", CELLS)
def test_swing_against_output_levels(name, config, typical, tmp_path):
    cell = describe(name, config, ROOT)
    found = tunits.swing(cell, typical, ROOT / "build" / "extracted" / f"{name}.spice", tmp_path)
    assert found["swing_mv"] == pytest.approx(found["simulated_mv"], rel=0.01)
    assert found["swing_mv"] == pytest.approx(template.SWING * 1e3, rel=0.02)
    assert found["load_ohm"] == pytest.approx(cell.option.load_ohm, rel=0.01)


# BIAS CELL SUPPLY IN THE BIAS BENCH

def test_bias_cell_leakage_against_the_bias_bench(results, typical, tmp_path):
    """The characterised power of csw_bias against its VCC current in the bias bench's own operating point.

    The bench's point carries one 200 uA buffer, whose base current adds under 0.1% to the cell's own.
    """
    header = tmp_path / "header.spice"
    header.write_text("\n".join(typical.header("typical corner")) + "\n")
    setup = bias.prepare(header, ROOT / "build" / "extracted" / "csw_bias.spice", tmp_path / "run", ROOT)
    point = bias.operating_points(setup, bias.DROOP_OPTION, bias.LOADS[0])["t1", bias.DROOP_OPTION]
    (state,) = results["cells"]["csw_bias"]["leakage_uw"]
    assert state["value"] == pytest.approx(typical.vdd * point["icc"] * 1e6, rel=0.002)

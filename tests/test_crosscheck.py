import json
import re
from pathlib import Path

import pytest

from clearswing import build, template, tunits
from clearswing.characterise import describe
from clearswing.spice import level, load_config, run

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
START = 20e-12
STOP = 3e-9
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


def arc(results, name, start, end):
    return next(found for found in results["cells"][name]["arcs"] if found["from"] == start and found["to"] == end)


# SECOND SIMULATION AT THE REFERENCE POINT

def measured(cell, corner, rising, folder):
    """Delays, crossover and supply energy of one edge, found by ngspice's own measure statements."""
    low, high = (level(value, corner.vdd) for value in cell.levels["A"])
    first, second = (low, high) if rising else (high, low)
    ramp = template.REFERENCE_SLEW * 1e-9 / 0.6
    load = template.REFERENCE_LOAD * 1e-15
    lines = corner.header(f"{cell.name} second simulation, A {'rising' if rising else 'falling'}") + [
        f".include {ROOT / 'build' / 'extracted' / cell.name}.spice",
        f"xdut a a_n x x_n vbn vcc_cell vee {cell.name}",
        "vvcc vcc 0 {vdd}", "vvee vee 0 0", "vsupply vcc vcc_cell 0", cell.fixture.strip(),
        f"va a 0 pwl(0 {first} {START} {first} {START + ramp} {second})",
        f"van a_n 0 pwl(0 {second} {START} {second} {START + ramp} {first})",
        f"cx x 0 {load}", f"cxn x_n 0 {load}",
        ".control", "set num_threads=1", f"tran 0.2p {STOP}",
        "let last = length(time) - 1",
        "let xmid = (v(x)[0] + v(x)[last]) / 2", "let xnmid = (v(x_n)[0] + v(x_n)[last]) / 2",
        "let before = i(vsupply)[0]", "let after = i(vsupply)[last]",
        "meas tran tin when v(a)=v(a_n)", "meas tran tcross when v(x)=v(x_n)",
        "meas tran tx when v(x)=$&xmid", "meas tran txn when v(x_n)=$&xnmid",
        f"meas tran charge integ i(vsupply) from=0 to={STOP}",
        f"let energy = {corner.vdd} * (charge - before * tin - after * ({STOP} - tin))",
        "print tin tcross tx txn energy", "quit", ".endc", ".end", ""]
    output = run("\n".join(lines), folder, "second.sp")
    values = {}
    for name in ("tin", "tcross", "tx", "txn", "energy"):
        found = re.findall(rf"^{name}\s*=\s*({NUMBER})", output, re.M)
        assert found, f"ngspice printed no {name}"
        values[name] = float(found[-1])
    return values


@pytest.fixture(scope="module")
def second(config, typical, tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    return {(name, rising): measured(describe(name, config, ROOT), typical, rising, folder / f"{name}-{rising}")
            for name in CELLS for rising in (True, False)}


@pytest.mark.parametrize("name", CELLS)
def test_crossover_against_second_simulation(name, results, second):
    for rising, edge in ((True, "rise"), (False, "fall")):
        found = second[(name, rising)]
        expected = found["tcross"] - found["tin"]
        assert entry(results["cells"][name]["crossover_ns"][edge]) * 1e-9 == pytest.approx(expected, rel=0.02, abs=0.3e-12)


@pytest.mark.parametrize("name", CELLS)
def test_single_ended_delays_against_second_simulation(name, results, second):
    rising, falling = second[(name, True)], second[(name, False)]
    x_rise, x_fall = rising["tx"] - rising["tin"], falling["tx"] - falling["tin"]

    # A swapped edge must be told apart at this point
    assert abs(x_rise - x_fall) > 0.04 * max(x_rise, x_fall)

    assert entry(arc(results, name, "A", "X")["cell_rise_ns"]) * 1e-9 == pytest.approx(x_rise, rel=0.02, abs=0.3e-12)
    assert entry(arc(results, name, "A", "X")["cell_fall_ns"]) * 1e-9 == pytest.approx(x_fall, rel=0.02, abs=0.3e-12)
    assert entry(arc(results, name, "A_N", "X_N")["cell_fall_ns"]) * 1e-9 == pytest.approx(rising["txn"] - rising["tin"], rel=0.02, abs=0.3e-12)


@pytest.mark.parametrize("name", CELLS)
def test_crossover_between_single_ended_points(name, second):
    for rising in (True, False):
        found = second[(name, rising)]
        assert min(found["tx"], found["txn"]) - 0.5e-12 <= found["tcross"] <= max(found["tx"], found["txn"]) + 0.5e-12


@pytest.mark.parametrize("name", CELLS)
def test_energy_against_second_integration(name, results, second, typical):
    energies = arc(results, name, "A", "X")
    switching = template.REFERENCE_LOAD * 1e-15 * typical.vdd ** 2
    assert entry(energies["rise_energy_fj"]) * 1e-15 == pytest.approx(second[(name, True)]["energy"] - switching, abs=0.1e-15)
    assert entry(energies["fall_energy_fj"]) * 1e-15 == pytest.approx(second[(name, False)]["energy"] - switching, abs=0.1e-15)


# LEAKAGE AND SWING BY HAND

@pytest.mark.parametrize("name", CELLS)
def test_leakage_against_tail_current(name, results, typical):
    option = template.OPTIONS[int(name.rsplit("_", 1)[1])]
    hand = typical.vdd * template.RE_DROP / option.emitter_ohm * 1e6
    for state in results["cells"][name]["leakage_uw"]:
        assert state["value"] == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("name", CELLS)
def test_swing_against_output_levels(name, config, typical, tmp_path):
    cell = describe(name, config, ROOT)
    found = tunits.swing(cell, typical, ROOT / "build" / "extracted" / f"{name}.spice", tmp_path)
    assert found["swing_mv"] == pytest.approx(found["simulated_mv"], rel=0.01)
    assert found["swing_mv"] == pytest.approx(template.SWING * 1e3, rel=0.02)
    assert found["load_ohm"] == pytest.approx(cell.option.load_ohm, rel=0.01)

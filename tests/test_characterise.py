import numpy as np
import pytest

from clearswing import template
from clearswing import characterise
from clearswing.characterise import (SETTLED_SHARE, Cell, CharacteriseError, bias_entry, crossing, integral_beyond_static,
                                     internal_energy, legal_pairs, measure_edge, nodesets, read_wrdata, settled)
from clearswing.spice import Corner, SpiceError, fixture_lines, level, load_config

VDD = 3.3
SWING = 0.25
STEP = 0.1e-12
INPUT_TIME = 100e-12
X_TAU = 10e-12
X_N_TAU = 8e-12
CAPACITANCE = {"A": 5e-15, "A_N": 4e-15}
SUPPLY_STATIC = 60e-6
SUPPLY_PULSE = 0.1e-3
BIAS_VOLTAGE = 0.9
BIAS_CURRENT = 5e-6


def ramp(time, start, stop, first, second):
    return np.interp(time, [start, stop], [first, second])


def exponential(time, start, tau, first, second):
    return second + (first - second) * np.exp(-np.clip(time - start, 0.0, None) / tau)


# CROSSING

def test_crossing_between_samples():
    time = np.arange(11) * 1e-12
    values = np.linspace(0.0, 1.0, 11)
    assert abs(crossing(time, values, 0.55) - 5.5e-12) < 1e-15


def test_crossing_at_last_sample():
    time = np.arange(11) * 1e-12
    values = np.linspace(0.0, 1.0, 11)
    assert abs(crossing(time, values, 1.0) - 10e-12) < 1e-15


def test_crossing_short_of_threshold():
    time = np.arange(11) * 1e-12
    values = np.linspace(0.0, 0.999, 11)
    with pytest.raises(CharacteriseError):
        crossing(time, values, 1.0)


def test_crossing_after_skips_earlier():
    time = np.arange(21) * 1e-12
    values = np.interp(time, [0.0, 5e-12, 10e-12, 15e-12], [0.0, 1.0, 0.0, 1.0])
    assert abs(crossing(time, values, 0.5) - 2.5e-12) < 1e-15
    assert abs(crossing(time, values, 0.5, after=6e-12) - 7.5e-12) < 1e-15


def test_crossing_after_inside_the_crossing_interval():
    time = np.arange(11) * 1e-12
    values = np.linspace(0.0, 1.0, 11)
    assert abs(crossing(time, values, 0.58, after=5.5e-12) - 5.8e-12) < 1e-15


# SETTLED

def test_settled_rc_edge():
    time = np.arange(1001) * 1e-12
    values = exponential(time, 0.0, 20e-12, 0.0, SWING)
    assert settled(time, values, "X") == pytest.approx(SWING, abs=1e-12)


def test_settled_still_moving():
    time = np.arange(1001) * 1e-12
    values = exponential(time, 0.0, 500e-12, 0.0, SWING)
    with pytest.raises(CharacteriseError):
        settled(time, values, "X")


def test_settled_flat():
    time = np.arange(1001) * 1e-12
    with pytest.raises(CharacteriseError):
        settled(time, np.full(time.shape, VDD), "X")


@pytest.mark.parametrize("drift, passes", [(0.99 * SETTLED_SHARE, True), (1.01 * SETTLED_SHARE, False)])
def test_settled_share(drift, passes):
    time = np.arange(1001) * 1e-12
    values = np.interp(time, [0.0, 10e-12, 900e-12, 1000e-12], [0.0, 1.0 - drift, 1.0 - drift, 1.0])
    if passes:
        assert settled(time, values, "X") == 1.0
    else:
        with pytest.raises(CharacteriseError):
            settled(time, values, "X")


# WORST

# INTEGRAL BEYOND STATIC

def test_integral_of_pulse():
    time = np.arange(1001) * 1e-12
    values = np.full(time.shape, 2e-3)
    values[300:500] += 1e-3
    area = 1e-3 * (time[500] - time[300])
    assert integral_beyond_static(time, values, 100e-12) == pytest.approx(area, rel=1e-9, abs=0.0)


def test_integral_of_step():
    time = np.arange(1001) * 1e-12
    values = np.where(time < 400.5e-12, 1.0, 3.0)
    assert integral_beyond_static(time, values, 400.5e-12) == 0.0


# WRDATA FILES

def wrdata_lines(points=5):
    time = np.arange(points) * 1e-12
    columns = {"time": time, "v(a)": 3.05 + 0.05 * np.arange(points), "v(a_n)": 3.3 - 0.05 * np.arange(points),
               "i(va)": np.full(points, -2e-6)}
    lines = ["".join(f" {name:<16}" for name in columns)]
    lines += ["".join(f"{value: .9e} " for value in row) for row in zip(*columns.values())]
    return lines


def write_wrdata(tmp_path, lines):
    path = tmp_path / "s0_l0_rise.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_wrdata(tmp_path):
    columns = read_wrdata(write_wrdata(tmp_path, wrdata_lines()), ["v(a)", "v(a_n)"])
    assert list(columns) == ["time", "v(a)", "v(a_n)"]
    assert np.allclose(columns["time"], np.arange(5) * 1e-12, rtol=1e-9, atol=0.0)
    assert np.allclose(columns["v(a_n)"], [3.3, 3.25, 3.2, 3.15, 3.1], rtol=1e-9, atol=0.0)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(CharacteriseError):
        read_wrdata(tmp_path / "s0_l0_rise.txt", ["v(a)"])


def test_read_wrdata_garbled_number(tmp_path):
    lines = wrdata_lines()
    lines[2] = lines[2].replace(lines[2].split()[1], "1.2.3e-9")
    with pytest.raises(CharacteriseError, match="unreadable"):
        read_wrdata(write_wrdata(tmp_path, lines), ["v(a)"])


def test_read_wrdata_short_row(tmp_path):
    lines = wrdata_lines()
    lines[3] = " ".join(lines[3].split()[:-1])
    with pytest.raises(CharacteriseError, match="values where"):
        read_wrdata(write_wrdata(tmp_path, lines), ["v(a)"])


def test_read_wrdata_missing_column(tmp_path):
    with pytest.raises(CharacteriseError, match=r"no column v\(x\)"):
        read_wrdata(write_wrdata(tmp_path, wrdata_lines()), ["v(a)", "v(x)"])


def test_read_wrdata_two_points(tmp_path):
    with pytest.raises(CharacteriseError, match="2 time points"):
        read_wrdata(write_wrdata(tmp_path, wrdata_lines(points=2)), ["v(a)"])


def test_read_wrdata_time_not_increasing(tmp_path):
    lines = wrdata_lines()
    lines[2], lines[3] = lines[3], lines[2]
    with pytest.raises(CharacteriseError, match="does not increase"):
        read_wrdata(write_wrdata(tmp_path, lines), ["v(a)"])


# EDGE MEASUREMENT

@pytest.fixture
def cell():
    order = ("A", "A_N", "X", "X_N", "VBN", "VCC", "VEE")
    directions = dict(zip(order, ("INPUT", "INPUT", "OUTPUT", "OUTPUT", "INPUT", "INOUT", "INOUT")))
    return Cell(name="csw_test_50", order=order, directions=directions, functions={"X": "A", "X_N": "A_N"},
                pairs=(("A", "A_N"),), sides={"A": {}}, mirrored={"A": None}, self_load=template.SELF_LOAD, settle_scale={}, levels={"A": ["vdd - 0.25", "vdd"], "A_N": ["vdd - 0.25", "vdd"]},
                fixture="", option=template.OPTIONS[50], area_um2=10.0)


def edge_waveform(rising=True):
    """Input ramp from 50 ps to 150 ps, X 30 ps and X_N 20 ps after it, both RC edges."""
    time = np.arange(10001) * STEP
    low, high = VDD - SWING, VDD
    first, second = (low, high) if rising else (high, low)
    ramp_start, ramp_stop = 500, 1500
    waveform = {
        "time": time,
        "v(a)": ramp(time, time[ramp_start], time[ramp_stop], first, second),
        "v(a_n)": ramp(time, time[ramp_start], time[ramp_stop], second, first),
        "v(x)": exponential(time, INPUT_TIME + 30e-12 - X_TAU * np.log(2), X_TAU, first, second),
        "v(x_n)": exponential(time, INPUT_TIME + 20e-12 - X_N_TAU * np.log(2), X_N_TAU, second, first),
        "v(vbn)": np.full(time.shape, BIAS_VOLTAGE),
        "i(vbias)": np.full(time.shape, BIAS_CURRENT),
        "i(vsupply)": np.full(time.shape, SUPPLY_STATIC),
    }

    # Charging a node draws negative current out of its source.
    for pin, sign in (("a", -1.0), ("a_n", 1.0)):
        current = np.full(time.shape, -1e-6)
        charge = CAPACITANCE[pin.upper()] * SWING
        current[ramp_start:ramp_stop] += sign * (1 if rising else -1) * charge / (time[ramp_stop] - time[ramp_start])
        waveform[f"i(v{pin})"] = current

    waveform["i(vsupply)"][1100:1300] += SUPPLY_PULSE
    return waveform


def test_measure_edge_delays(cell):
    found = measure_edge(edge_waveform(), cell, ("A", "A_N"), True, VDD)
    rising, falling = found["outputs"]["X"], found["outputs"]["X_N"]
    assert abs(found["input_time"] - INPUT_TIME) < 1e-15
    assert (rising["edge"], falling["edge"]) == ("rise", "fall")
    assert abs(rising["delay"] - 30e-12) < 1e-15
    assert abs(falling["delay"] - 20e-12) < 1e-15
    assert abs(rising["transition"] - X_TAU * np.log(4)) < 1e-15
    assert abs(falling["transition"] - X_N_TAU * np.log(4)) < 1e-15
    assert rising["low"] == pytest.approx(VDD - SWING) and rising["high"] == pytest.approx(VDD)
    assert list(found["crossover"]) == ["X"] and 20e-12 < found["crossover"]["X"] < 30e-12


def test_measure_edge_pairs_each_output_with_its_complement():
    order = ("A", "A_N", "X2", "X2_N", "X1", "X1_N", "VBN", "VCC", "VEE")
    directions = dict(zip(order, ("INPUT", "INPUT") + ("OUTPUT",) * 4 + ("INPUT", "INOUT", "INOUT")))
    shifter = Cell(name="csw_test_50", order=order, directions=directions,
                   functions={"X2": "A", "X2_N": "A_N", "X1": "A", "X1_N": "A_N"}, pairs=(("A", "A_N"),), sides={"A": {}}, mirrored={"A": None}, self_load=template.SELF_LOAD, settle_scale={},
                   levels={"A": ["vdd - 0.25", "vdd"], "A_N": ["vdd - 0.25", "vdd"]},
                   fixture="", option=template.OPTIONS[50], area_um2=10.0)
    waveform = edge_waveform()

    # X1 and X1_N follow X and X_N 15 ps later and one level lower, so only the right pairing crosses 15 ps later.
    shift = round(15e-12 / STEP)
    for pin, source in (("x2", "x"), ("x2_n", "x_n"), ("x1", "x"), ("x1_n", "x_n")):
        values = waveform[f"v({source})"]
        waveform[f"v({pin})"] = values if pin.startswith("x2") else np.concatenate([np.full(shift, values[0]), values[:-shift]]) - 0.8
    found = measure_edge(waveform, shifter, ("A", "A_N"), True, VDD)
    assert sorted(found["crossover"]) == ["X1", "X2"]
    assert found["crossover"]["X1"] - found["crossover"]["X2"] == pytest.approx(15e-12, abs=0.2e-12)


def test_measure_edge_falling(cell):
    found = measure_edge(edge_waveform(rising=False), cell, ("A", "A_N"), False, VDD)
    assert (found["outputs"]["X"]["edge"], found["outputs"]["X_N"]["edge"]) == ("fall", "rise")
    assert abs(found["outputs"]["X"]["delay"] - 30e-12) < 1e-15


def test_measure_edge_stuck_output(cell):
    waveform = edge_waveform()
    waveform["v(x)"] = np.full(waveform["time"].shape, VDD - SWING)
    with pytest.raises(CharacteriseError):
        measure_edge(waveform, cell, ("A", "A_N"), True, VDD)


def test_measure_edge_small_swing(cell):
    waveform = edge_waveform()
    waveform["v(x)"] = exponential(waveform["time"], INPUT_TIME, X_TAU, VDD - SWING, VDD - SWING + 0.05)
    with pytest.raises(CharacteriseError, match="X moves 50.0 mV"):
        measure_edge(waveform, cell, ("A", "A_N"), True, VDD)


def test_measure_edge_input_capacitance(cell):
    found = measure_edge(edge_waveform(), cell, ("A", "A_N"), True, VDD)
    assert found["capacitance"]["A"] == pytest.approx(CAPACITANCE["A"], rel=1e-9, abs=0.0)
    assert found["capacitance"]["A_N"] == pytest.approx(CAPACITANCE["A_N"], rel=1e-9, abs=0.0)


def test_measure_edge_energy(cell):
    waveform = edge_waveform()
    found = measure_edge(waveform, cell, ("A", "A_N"), True, VDD)
    energy = VDD * SUPPLY_PULSE * (waveform["time"][1300] - waveform["time"][1100])
    assert found["energy"] == pytest.approx(energy, rel=1e-9, abs=0.0)
    assert found["static_before"] == found["static_after"] == pytest.approx(VDD * SUPPLY_STATIC + BIAS_VOLTAGE * BIAS_CURRENT)


# LEVELS

def test_level():
    assert level("vdd - 0.25", VDD) == pytest.approx(3.05)
    assert level(3.05, VDD) == 3.05
    assert level("vdd*0.5", VDD) == pytest.approx(1.65)


@pytest.mark.parametrize("expression", ["os.system('x')", "vdd -"])
def test_level_rejected(expression):
    with pytest.raises(SpiceError):
        level(expression, VDD)


# CORNERS

@pytest.mark.parametrize("kind", ["process", "hbt", "res", "cap"])
def test_corner_unknown(kind):
    settings = {"name": "typ", "process": "tt", "vdd": VDD, "temp": 27.0, kind: "nokit"}
    with pytest.raises(SpiceError):
        Corner(**settings)


# CONFIGURATION

def write_config(tmp_path, main, limits):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "limits.toml").write_text(limits)
    (folder / "main.toml").write_text('include = "signoff/limits.toml"\n\n' + main)
    return folder / "main.toml"


def test_load_config_merges_include(tmp_path):
    path = write_config(tmp_path, '[[corner]]\nname = "slow"\nhbt = "wcs"\n',
                        '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 3.135\ntemp = 125\n')
    assert load_config(path)["corners"] == [Corner("slow", "ss", 3.135, 125.0, hbt="wcs")]


def test_load_config_corner_without_vdd(tmp_path):
    path = write_config(tmp_path, "", '[[corner]]\nname = "typ"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(SpiceError, match="no vdd"):
        load_config(path)


def test_load_config_missing(tmp_path):
    with pytest.raises(SpiceError):
        load_config(tmp_path / "signoff" / "main.toml")


# LEGAL PAIRS

def test_legal_pairs():
    assert legal_pairs("A ^ A_N") == (("A", "A_N"),)
    assert legal_pairs("(A ^ A_N) & (B ^ B_N)") == (("A", "A_N"), ("B", "B_N"))


@pytest.mark.parametrize("expression", ["", None, "A & B"])
def test_legal_pairs_rejected(expression):
    with pytest.raises(CharacteriseError):
        legal_pairs(expression)


def test_level_dividing_by_zero():
    with pytest.raises(SpiceError):
        level("vdd / 0", 3.3)


def test_internal_energy_takes_off_both_output_nets():
    found = {"energy": 0.3e-15, "outputs": {"X": {}, "X_N": {}}}
    assert internal_energy(found, 8e-15, 3.3) == pytest.approx(0.3e-15 - 8e-15 * 3.3 ** 2)


# FIXTURE NETLISTS

def test_fixture_of_kit_devices_needs_no_include():
    fixture = "VFIX FIXVCC 0 {vdd}\nXRREF FIXVCC VBN VEE rppd w=0.5u l=95.45u\n"
    assert fixture_lines(fixture) == ["VFIX FIXVCC 0 {vdd}", "XRREF FIXVCC VBN VEE rppd w=0.5u l=95.45u"]


def test_fixture_of_an_own_cell_includes_its_extraction(tmp_path):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "csw_bias.spice").write_text(".subckt csw_bias VBN VCC VEE\n.ends\n")
    lines = fixture_lines("VFIX FIXVCC 0 {vdd}\nXFIX VBN FIXVCC VEE csw_bias\nXTWO VBN FIXVCC VEE csw_bias\n", tmp_path)
    assert lines[0] == f".include {(tmp_path / 'build' / 'extracted' / 'csw_bias.spice').resolve()}"
    assert len(lines) == 4


def test_fixture_of_an_own_cell_without_extraction_fails(tmp_path):
    with pytest.raises(SpiceError, match="csw_bias.spice is missing"):
        fixture_lines("XFIX VBN FIXVCC VEE csw_bias", tmp_path)


# STARTING POINTS

def test_nodesets_keep_inner_nets(tmp_path):
    path = tmp_path / "start_rise.txt"
    path.write_text("a = 3.050000e+00\nvbn = 8.718901e-01\nxdut.et = 1.012830e-01\nxfix.k = 1.603224e+00\n"
                    "n.xfix.x0.nr1#i1 = 8.721053e-02\nq.xdut.xqt.qnpn13g2#base = 8.2e-01\nvva#branch = -1.2e-07\n"
                    "i(vsupply) = 1.0e-04\n")
    assert nodesets(path) == {"xdut.et": pytest.approx(0.101283), "xfix.k": pytest.approx(1.603224)}


def test_nodesets_missing_file(tmp_path):
    with pytest.raises(CharacteriseError, match="printed no operating point"):
        nodesets(tmp_path / "start_fall.txt")


def test_nodesets_garbled_value(tmp_path):
    path = tmp_path / "start_fall.txt"
    path.write_text("xdut.et = 1.0128e-01\nxfix.k = nan\n")
    with pytest.raises(CharacteriseError, match="unreadable line 'xfix.k = nan'"):
        nodesets(path)


def test_nodesets_without_inner_net(tmp_path):
    path = tmp_path / "start_fall.txt"
    path.write_text("a = 3.3\nvbn = 0.87\n")
    with pytest.raises(CharacteriseError, match="holds no node voltage"):
        nodesets(path)


# CELL WITHOUT LOGIC

BIAS_CDL = ".SUBCKT csw_bias VBN VCC VEE\n*.PININFO VBN:O VCC:B VEE:B\n.ENDS\n"
TYPICAL = Corner("typ", "tt", 3.3, 27)


@pytest.fixture
def bias_root(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "csw_bias.cdl").write_text(BIAS_CDL)
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "build" / "lef" / "csw_bias.lef").write_text("MACRO csw_bias\n  SIZE 78.24 BY 30.24 ;\nEND csw_bias\n")
    (tmp_path / "csw_bias.spice").write_text(".subckt csw_bias VBN VCC VEE\n.ends\n")
    return tmp_path


def supply_printing(text):
    def fake_run(deck, folder, name="deck.sp"):
        assert "print -i(vvcc)" in deck and "xdut vbn vcc vee csw_bias" in deck
        return text
    return fake_run


def test_bias_entry(bias_root, monkeypatch):
    monkeypatch.setattr(characterise, "run", supply_printing("-i(vvcc) = 6.650000e-04\n"))
    entry = bias_entry("csw_bias", TYPICAL, bias_root / "csw_bias.spice", bias_root / "run", bias_root)
    assert entry["leakage_uw"] == [{"value": pytest.approx(2194.5)}]
    assert entry["area_um2"] == pytest.approx(78.24 * 30.24, abs=1e-4)
    assert entry["pins"] == [{"name": "VBN", "direction": "output", "bias": True}]
    assert entry["arcs"] == []


@pytest.mark.parametrize("output, message", [
    ("-i(vvcc) = 0.000000e+00\n", "draws 0 A from VCC"),
    ("-i(vvcc) = -6.65e-04\n", "draws -0.000665 A from VCC"),
    ("-i(vvcc) = 6.6.5e-04\n", "printed 0 values of -i\\(vvcc\\)"),
    ("", "printed 0 values of -i\\(vvcc\\)"),
], ids=["no current", "reversed", "garbled", "missing"])
def test_bias_entry_bad_supply(bias_root, monkeypatch, output, message):
    monkeypatch.setattr(characterise, "run", supply_printing(output))
    with pytest.raises(CharacteriseError, match=message):
        bias_entry("csw_bias", TYPICAL, bias_root / "csw_bias.spice", bias_root / "run", bias_root)


def test_bias_entry_with_an_input(bias_root):
    (bias_root / "cells" / "csw_bias.cdl").write_text(BIAS_CDL.replace("VBN:O", "VBN:I"))
    with pytest.raises(CharacteriseError, match="only bias outputs"):
        bias_entry("csw_bias", TYPICAL, bias_root / "csw_bias.spice", bias_root / "run", bias_root)


# SIDE STATES

TWO_PAIRS = dict(name="csw_and2_50", order=("A", "A_N", "B", "B_N", "X", "X_N", "VBN", "VCC", "VEE"),
                 directions={"A": "INPUT", "A_N": "INPUT", "B": "INPUT", "B_N": "INPUT", "X": "OUTPUT", "X_N": "OUTPUT",
                             "VBN": "INPUT", "VCC": "INOUT", "VEE": "INOUT"},
                 functions={"X": "A & B", "X_N": "A_N | B_N"}, pairs=(("A", "A_N"), ("B", "B_N")),
                 sides={"A": {"B": True}, "B": {"A": True}}, mirrored={"A": None, "B": None}, self_load=25e-15, settle_scale={"B": 1.5},
                 levels={"A": ["vdd - 0.25", "vdd"], "A_N": ["vdd - 0.25", "vdd"], "B": ["vdd - 1.0", "vdd - 0.75"],
                         "B_N": ["vdd - 1.0", "vdd - 0.75"]},
                 fixture="", option=template.OPTIONS[50], area_um2=10.0)


def test_side_terms():
    cell = Cell(**TWO_PAIRS)
    assert cell.side_terms(("A", "A_N")) == ["B & !B_N"]
    low = Cell(**{**TWO_PAIRS, "sides": {"A": {"B": False}, "B": {"A": True}}})
    assert low.side_terms(("A", "A_N")) == ["!B & B_N"]


def test_grid_deck_holds_the_other_pair_at_its_side_state(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt csw_and2_50 A A_N B B_N X X_N VBN VCC VEE\n.ends\n")
    text, _ = characterise.deck(Cell(**TWO_PAIRS), TYPICAL, ("A", "A_N"), netlist, [("p.txt", 0.04, 8, True)])
    assert "vb b 0 2.55" in text.splitlines() and "vb_n b_n 0 2.3" in text.splitlines()
    assert not any(line.startswith("va ") and "pwl" not in line for line in text.splitlines())
    assert ".param slew=10p load=1f first=3.05 second=3.3 start=10p" in text.splitlines()
    assert "alterparam second=3.3" in text.splitlines()



def test_settling_window_of_a_slow_input():
    cell = Cell(**TWO_PAIRS)
    ramp = 10e-12 / characterise.RAMP_SHARE
    for load in (2e-15, 200e-15):
        start, fast_stop, _ = characterise.window(cell, 10e-12, load, "A")
        _, slow_stop, _ = characterise.window(cell, 10e-12, load, "B")
        settle = max(template.SETTLE_FLOOR, template.SETTLE_TAUS * 5000 * (load + 25e-15))
        assert fast_stop - start - ramp == pytest.approx(settle)
        assert slow_stop - start - ramp == pytest.approx(1.5 * settle)

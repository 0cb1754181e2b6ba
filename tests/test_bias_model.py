import numpy as np
import pytest

from clearswing import template
from clearswing.bias_model import Impedance, ModelError, fit, judge, read_impedance, realise
from clearswing.characterise import CharacteriseError, fixture_bias_cells, linear_fixture
from clearswing.spice import run

HERTZ = np.logspace(6, 12, 241)

# One real pole and two complex pairs, in 1/ns, shaped like the bias cell's output: about 57 ohm at DC,
# rising towards 250 ohm at 10 GHz and capacitive above.
KNOWN = Impedance(poles=(complex(-0.4, 0), complex(-3, 6), complex(-40, 90)), coefficients=(8.0, 60.0, 30.0, 4000.0, -900.0), constant=0.5)


def test_fit_recovers_a_known_impedance():
    values = KNOWN.at(HERTZ)
    model = fit(HERTZ, values, pairs=3)
    assert np.max(np.abs(model.at(HERTZ) - values) / np.abs(values)) < 1e-6
    assert sorted(round(pole.imag, 6) for pole in model.poles if pole.imag) == [6, 90]
    assert model.at([0.0])[0].real == pytest.approx(KNOWN.at([0.0])[0].real, rel=1e-6)


def test_fit_refuses_garbled_samples():
    values = KNOWN.at(HERTZ)
    with pytest.raises(ModelError, match="too few"):
        fit(HERTZ[:10], values[:10])
    with pytest.raises(ModelError, match="finite"):
        fit(HERTZ, np.where(HERTZ > 1e9, np.nan, values))
    with pytest.raises(ModelError, match="rise"):
        fit(HERTZ[::-1], values[::-1])


# ERROR LIMIT AND PASSIVITY

def test_judge_passes_just_inside_the_limit_and_fails_just_past_it():
    values = KNOWN.at(HERTZ)
    inside, past = values.copy(), values.copy()
    inside[100] /= 1 - 0.99 * template.BIAS_MODEL_ERROR
    past[100] /= 1 - 1.01 * template.BIAS_MODEL_ERROR
    assert judge(KNOWN, HERTZ, inside) == pytest.approx(0.99 * template.BIAS_MODEL_ERROR, rel=1e-9)
    with pytest.raises(ModelError, match="over the limit"):
        judge(KNOWN, HERTZ, past)


def test_judge_refuses_a_negative_resistance():
    active = Impedance(poles=(complex(-0.4, 0), complex(-0.5, 8)), coefficients=(20.0, -30.0, 60.0), constant=0.5)
    with pytest.raises(ModelError, match="negative real part"):
        judge(active, HERTZ, active.at(HERTZ))
    below = Impedance(KNOWN.poles, KNOWN.coefficients, -0.1)
    with pytest.raises(ModelError, match="below zero"):
        judge(below, HERTZ, below.at(HERTZ))


# IMPEDANCE FILE

def test_read_impedance(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency real imag\n 1.0e6 56.7 0.2\n 1.0e7 56.9 2.5\n")
    hertz, values = read_impedance(good)
    assert list(hertz) == [1e6, 1e7] and values[1] == complex(56.9, 2.5)
    with pytest.raises(ModelError, match="missing"):
        read_impedance(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e6 56.7 0.2\n 1.0e7 nan-ish 2.5\n")
    with pytest.raises(ModelError, match="unreadable"):
        read_impedance(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("frequency real imag\n")
    with pytest.raises(ModelError, match="no impedance"):
        read_impedance(empty)


# SPICE MODEL

def test_realised_model_against_ngspice(tmp_path):
    lines = realise("bias_linear", ("VBN", "VCC", "VEE"), "VBN", "VEE", 0.87, KNOWN)
    deck = ["* realised model", *lines, "xmodel vbn vcc 0 bias_linear", "vvcc vcc 0 3.3", "iprobe 0 vbn dc 1u ac 1",
            ".control", "set wr_singlescale", "op", "print v(vbn)", "ac dec 10 1e6 1e12",
            "wrdata impedance.txt real(v(vbn)) imag(v(vbn))", "quit", ".endc", ".end", ""]
    output = run("\n".join(deck), tmp_path, "model.sp")
    hertz, values = read_impedance(tmp_path / "impedance.txt")
    assert np.max(np.abs(values - KNOWN.at(hertz)) / np.abs(KNOWN.at(hertz))) < 1e-4
    direct = KNOWN.at([0.0])[0].real
    assert float(output.split("v(vbn) = ")[1].split()[0]) == pytest.approx(0.87 + 1e-6 * direct, abs=2e-7)


# FIXTURE SWAP

FIXTURE = """
VFIX FIXVCC 0 {vdd}
XFIX VBN FIXVCC VEE csw_bias
"""


def test_linear_fixture_swaps_the_bias_cell():
    assert fixture_bias_cells(FIXTURE) == ["csw_bias"]
    lines = linear_fixture(FIXTURE, {"csw_bias": [".subckt csw_bias_linear VBN VCC VEE", ".ends csw_bias_linear"]})
    assert lines == [".subckt csw_bias_linear VBN VCC VEE", ".ends csw_bias_linear", "VFIX FIXVCC 0 {vdd}", "XFIX VBN FIXVCC VEE csw_bias_linear"]
    assert not any("extracted" in line for line in lines)


def test_linear_fixture_refuses_a_bias_cell_without_a_model():
    with pytest.raises(CharacteriseError, match="no linear model"):
        linear_fixture(FIXTURE, {})

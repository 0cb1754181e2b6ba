import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from clearswing import template
from clearswing.spice import NUMBER, SpiceError, printed, run


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Impedance:
    poles: tuple  # in 1/ns, one of each complex pair with its positive imaginary part
    coefficients: tuple  # one a real pole, two a complex pair
    constant: float  # ohm

    def at(self, hertz):
        return _basis(2j * np.pi * np.asarray(hertz, dtype=float) * 1e-9, self.poles) @ np.asarray(self.coefficients) + self.constant


# VECTOR FITTING

def _basis(s, poles):
    """Real-coefficient partial fractions: 1/(s-a) for a real pole, and two columns for each complex pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - np.conj(pole)))
            columns.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
    return np.array(columns).T.reshape(len(s), -1)


def _state_matrix(poles):
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    a, b, k = np.zeros((size, size)), np.zeros(size), 0
    for pole in poles:
        if pole.imag == 0:
            a[k, k], b[k] = pole.real, 1
            k += 1
        else:
            a[k:k + 2, k:k + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[k] = 2
            k += 2
    return a, b


def _real_rows(matrix, values):
    return np.vstack([matrix.real, matrix.imag]), np.concatenate([values.real, values.imag])


def _stable(eigenvalues):
    """Eigenvalues as poles: unstable ones mirrored, each complex pair kept once."""
    poles = []
    for value in sorted(eigenvalues, key=lambda value: (abs(value), value.imag)):
        value = complex(-abs(value.real), value.imag)
        if abs(value.imag) <= 1e-9 * abs(value):
            poles.append(complex(value.real, 0))
        elif value.imag > 0:
            poles.append(value)
    return poles


def fit(hertz, values, pairs=template.BIAS_MODEL_PAIRS, iterations=20):
    """A rational impedance through sampled values, by vector fitting with relative weights.

    Starting poles are complex pairs spread over the band in log steps. Each iteration moves the poles to
    the zeros of the fitted weighting function, and the last step solves the coefficients on those poles.
    """
    hertz = np.asarray(hertz, dtype=float)
    values = np.asarray(values, dtype=complex)
    if len(hertz) < 4 * pairs + 2 or len(hertz) != len(values):
        raise ModelError(f"{len(hertz)} frequencies and {len(values)} values are too few for {pairs} pole pairs")
    if np.any(hertz <= 0) or np.any(np.diff(hertz) <= 0) or not np.all(np.isfinite(values)) or np.any(values == 0):
        raise ModelError("the frequencies must rise from above 0 Hz, and every value must be finite and not zero")
    s = 2j * np.pi * hertz * 1e-9
    poles = [complex(-w / 100, w) for w in np.logspace(np.log10(abs(s[0])), np.log10(abs(s[-1])), pairs)]
    weight = 1 / np.abs(values)

    # POLE RELOCATION
    for _ in range(iterations):
        phi = _basis(s, poles)
        n = phi.shape[1]
        rows, right = _real_rows(np.hstack([phi, np.ones((len(s), 1)), -values[:, None] * phi]) * weight[:, None], values * weight)
        sigma = np.linalg.lstsq(rows, right, rcond=None)[0][n + 1:]
        a, b = _state_matrix(poles)
        poles = _stable(np.linalg.eigvals(a - np.outer(b, sigma)))

    # COEFFICIENTS
    rows, right = _real_rows(np.hstack([_basis(s, poles), np.ones((len(s), 1))]) * weight[:, None], values * weight)
    solution = np.linalg.lstsq(rows, right, rcond=None)[0]
    return Impedance(tuple(poles), tuple(float(value) for value in solution[:-1]), float(solution[-1]))


def judge(model, hertz, values, limit=template.BIAS_MODEL_ERROR):
    """The fit's worst relative error over the samples, refused above the limit or where the model is not passive."""
    hertz = np.asarray(hertz, dtype=float)
    error = float(np.max(np.abs(model.at(hertz) - values) / np.abs(values)))
    if error > limit:
        raise ModelError(f"the fitted impedance is off by {error:.2%} at worst, over the limit of {limit:.2%}")
    if model.constant < 0:
        raise ModelError(f"the fitted impedance falls to {model.constant:.4g} ohm at high frequency, below zero")
    dense = np.logspace(np.log10(hertz[0]) - 3, np.log10(hertz[-1]) + 1, 2000)
    resistance = model.at(dense).real
    if resistance.min() < 0:
        raise ModelError(f"the fitted impedance has a negative real part ({resistance.min():.4g} ohm) "
                         f"at {dense[resistance.argmin()]:.4g} Hz, so a load could make it oscillate")
    return error


# SPICE MODEL

def realise(name, ports, output, reference, open_volts, model, capacitance=1e-12, state_scale=1e4):
    """A linear subcircuit: the open-circuit level behind the fitted impedance, as a state-space network.

    Each state is a node with a capacitor, a resistor for its own pole and controlled sources for its
    coupling and for the load current. The states are scaled up so that they sit near a volt, well above
    ngspice's voltage tolerance.
    """
    a, b = _state_matrix(model.poles)
    a, c = a * 1e9, np.asarray(model.coefficients) * 1e9
    lines = [f".subckt {name} {' '.join(ports)}"]
    for k in range(len(b)):
        lines += [f"CSTATE{k} x{k} {reference} {capacitance:g}", f"RSTATE{k} x{k} {reference} {1 / (-a[k, k] * capacitance):.9g}"]
        lines += [f"GSTATE{k}_{j} {reference} x{k} x{j} {reference} {a[k, j] * capacitance:.9g}"
                  for j in range(len(b)) if j != k and a[k, j] != 0]
        if b[k]:
            lines.append(f"FSTATE{k} {reference} x{k} VSENSE {b[k] * state_scale * capacitance:.9g}")
    terms = "".join(f" {'-' if weight > 0 else '+'} {abs(weight) / state_scale:.9g}*V(x{k})" for k, weight in enumerate(c))
    # The constant term is a resistor of at least 1 mOhm, because ngspice refuses one of zero.
    lines += [f"BOPEN open {reference} V = {open_volts:.9g}{terms}",
              f"RHIGH open sense {max(model.constant, 1e-3):.9g}",
              f"VSENSE sense {output} 0",
              f".ends {name}"]
    return lines


def read_impedance(path):
    """Frequency and complex impedance columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing; ngspice wrote no impedance")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if number == 1 and fields and not re.fullmatch(NUMBER, fields[0]):
            continue
        if len(fields) != 3 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise ModelError(f"{path}:{number}: unreadable line {line.strip()[:60]!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ModelError(f"{path} holds no impedance")
    table = np.array(rows)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def linear_model(name, ports, corner, netlist, folder):
    """The linear model of a bias cell's one analog output at a corner, with the figures of its fit."""
    outputs = [port for port in ports if port not in ("VCC", "VEE")]
    if len(outputs) != 1 or "VEE" not in ports:
        raise ModelError(f"{name}: a linear model needs exactly one output besides VCC and VEE, not {' '.join(outputs) or 'none'}")
    output = outputs[0]
    start, stop, per_decade = template.BIAS_MODEL_SWEEP
    lines = corner.header(f"{name} output impedance at {corner.name}") + [
        f".include {Path(netlist).resolve()}",
        f"xbias {' '.join(port.lower() for port in ports)} {name}",
        "vvcc vcc 0 {vdd}",
        "vvee vee 0 0",
        f"iprobe vee {output.lower()} dc 0 ac 1",
        f".option {template.OP_OPTIONS}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=9",
        "op",
        f"print v({output.lower()})",
        f"ac dec {per_decade} {start:g} {stop:g}",
        f"wrdata impedance.txt real(v({output.lower()})) imag(v({output.lower()}))",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    try:
        open_volts = printed(run("\n".join(lines), folder, "impedance.sp"), f"v({output.lower()})")
    except SpiceError as error:
        raise ModelError(f"{name} at {corner.name}: {error}") from error
    hertz, values = read_impedance(Path(folder) / "impedance.txt")
    model = fit(hertz, values)
    try:
        error = judge(model, hertz, values)
    except ModelError as failure:
        raise ModelError(f"{name} at {corner.name}: {failure}") from failure
    figures = {"open_v": round(open_volts, 6), "dc_ohm": round(float(model.at([0.0])[0].real), 3),
               "fit_error_pct": round(100 * error, 4), "poles": len(model.coefficients)}
    return realise(f"{name}_linear", ports, output, "VEE", open_volts, model), figures

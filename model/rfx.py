#---------------------------------------------------------------
# rfx.py                S-parameters, mu and noise figure
#---------------------------------------------------------------
"""RF extraction shared by the benches and the model."""

import math

import numpy as np
import skrf
from scipy.constants import k as K_BOLTZMANN

T0 = 290.0                      # K, the standard noise temperature
Z_REF = 50.0                    # ohm, the ports of every bench
F122 = 122e9                    # Hz, the design frequency
Q_LINE = 15.0                   # line Q at 122 GHz
SP_ORDER = ("s11", "s21", "s12", "s22")   # wrdata FILE s_1_1 s_2_1 s_1_2 s_2_2

_INDEX = {"s11": (0, 0), "s21": (1, 0), "s12": (0, 1), "s22": (1, 1)}


class ExtractionError(ValueError):
    """A file or a set of figures that cannot give an answer."""


# ---------------------------------------------------------------- reading ngspice files

def _read_table(path, nvec, width):
    """Rows of `nvec` vectors written by ngspice's wrdata, `width` columns each
    (frequency then value: 3 for a complex vector, 2 for a real one).

    Returns (f, data) with data of shape (n, nvec*width). Raises ExtractionError, naming
    the file, on an unreadable or empty file, a row with the wrong number of columns (a cut
    last line too), a non-numeric, nan or inf field, frequency columns that differ between
    vectors, or frequencies that do not rise.
    """
    ncol = width * nvec
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise ExtractionError(f"{path}: cannot read ({exc})") from exc
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != ncol:
            raise ExtractionError(
                f"{path}: line {number} has {len(fields)} columns, expected {ncol} "
                f"({width} for each of {nvec} vectors)")
        try:
            row = [float(x) for x in fields]
        except ValueError as exc:
            raise ExtractionError(f"{path}: line {number} is not numeric ({exc})") from exc
        if not all(math.isfinite(x) for x in row):
            raise ExtractionError(f"{path}: line {number} holds nan or inf")
        rows.append(row)
    if not rows:
        raise ExtractionError(f"{path}: no data rows")
    data = np.array(rows)
    f = data[:, 0]
    for j in range(1, nvec):
        if not np.allclose(data[:, width * j], f, rtol=1e-9, atol=0.0):
            raise ExtractionError(
                f"{path}: frequency column of vector {j + 1} differs from the first")
    if len(f) > 1 and not np.all(np.diff(f) > 0):
        raise ExtractionError(f"{path}: frequencies do not rise")
    return f, data


def read_wrdata(path, nvec):
    """(f, values) from an ngspice `wrdata` file of `nvec` complex vectors.

    ngspice writes, for each complex vector, three columns: frequency, real, imaginary.
    values has shape (n, nvec), complex.
    """
    f, data = _read_table(path, nvec, 3)
    return f, data[:, 1::3] + 1j * data[:, 2::3]


def read_sp(path, order=SP_ORDER):
    """Two-port Network (z0 50 ohm) from `wrdata FILE s_1_1 s_2_1 s_1_2 s_2_2`.

    `order` names the vectors in the order they were written.
    """
    if sorted(order) != sorted(SP_ORDER):
        raise ExtractionError(f"order {order!r} must name s11, s21, s12, s22 once each")
    f, values = read_wrdata(path, 4)
    s = np.zeros((len(f), 2, 2), dtype=complex)
    for j, name in enumerate(order):
        s[:, _INDEX[name][0], _INDEX[name][1]] = values[:, j]
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=Z_REF,
                        name=str(path))


def read_noise(path):
    """(f, vn2) from `wrdata FILE inoise_spectrum` in the noise1 plot.

    ngspice writes inoise_spectrum as a real vector (two columns: frequency, value) in
    V/sqrt(Hz) (seen on ngspice 45: 2.001e-9 for 5 x 4kT0 x 50 ohm); this returns it
    squared, in V^2/Hz.
    """
    f, data = _read_table(path, 1, 2)
    return f, data[:, 1] ** 2


# ---------------------------------------------------------------- gain and match

def db20(x):
    return 20.0 * np.log10(np.abs(x))


def at_frequency(net, f):
    """Index of the point of `net` at frequency f; it must be a simulated point."""
    i = int(np.argmin(np.abs(net.f - f)))
    if not math.isclose(net.f[i], f, rel_tol=1e-6):
        raise ExtractionError(f"{net.name}: no point at {f:g} Hz (nearest {net.f[i]:g} Hz)")
    return i


def gain_db(net, f=F122):
    """|S21| in dB at f."""
    return float(db20(net.s[at_frequency(net, f), 1, 0]))


def s11_db(net, f=F122):
    """|S11| in dB at f."""
    return float(db20(net.s[at_frequency(net, f), 0, 0]))


def worst_s11_db(net, f_lo=122e9, f_hi=123e9):
    """Largest |S11| in dB over f_lo..f_hi (both ends must be simulated points)."""
    i, j = at_frequency(net, f_lo), at_frequency(net, f_hi)
    return float(np.max(db20(net.s[i:j + 1, 0, 0])))


def gain_peak(net, f_lo=60e9, f_hi=250e9):
    """(frequency, |S21| in dB) of the largest |S21| among the points within f_lo..f_hi.

    Where that point is a local maximum with a point on each side, a parabola through the
    three dB values places the peak between points; at a window or sweep edge the point
    itself is returned.
    """
    g = db20(net.s[:, 1, 0])
    inside = np.flatnonzero((net.f >= f_lo * (1 - 1e-9)) & (net.f <= f_hi * (1 + 1e-9)))
    if not len(inside):
        raise ExtractionError(f"{net.name}: no point within {f_lo:g}..{f_hi:g} Hz")
    i = int(inside[np.argmax(g[inside])])
    if i == 0 or i == len(g) - 1 or g[i - 1] > g[i] or g[i + 1] > g[i]:
        return float(net.f[i]), float(g[i])

    # vertex of the parabola through three points, in GHz to keep the sums well scaled
    x = net.f[i - 1:i + 2] / 1e9
    a, b, c = np.polyfit(x, g[i - 1:i + 2], 2)
    if a >= 0:
        return float(net.f[i]), float(g[i])
    x_peak = -b / (2 * a)
    return float(x_peak * 1e9), float(c - b * b / (4 * a))


def gain_slope(net, f=F122):
    """d|S21|dB/df at f in dB/GHz, from the points either side of f."""
    i = at_frequency(net, f)
    if i == 0 or i == len(net.f) - 1:
        raise ExtractionError(f"{net.name}: {f:g} Hz needs a point on each side")
    g = db20(net.s[[i - 1, i + 1], 1, 0])
    return float((g[1] - g[0]) / ((net.f[i + 1] - net.f[i - 1]) / 1e9))


# ---------------------------------------------------------------- stability

def mu_factors(net):
    """Edwards-Sinsky mu (looking into port 1 from the load) and mu' (port 2), per point.

    mu  = (1 - |S11|^2) / (|S22 - D*conj(S11)| + |S12*S21|)
    mu' = (1 - |S22|^2) / (|S11 - D*conj(S22)| + |S12*S21|),   D = S11*S22 - S12*S21
    """
    s11, s12, s21, s22 = net.s[:, 0, 0], net.s[:, 0, 1], net.s[:, 1, 0], net.s[:, 1, 1]
    d = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - d * np.conj(s11)) + abs(s12 * s21))
    mu_p = (1 - abs(s22) ** 2) / (abs(s11 - d * np.conj(s22)) + abs(s12 * s21))
    return mu, mu_p


def mu_min(net, f_lo=None, f_hi=None):
    """Least of mu and mu' over the points within f_lo..f_hi (all points if not given);
    returns (value, frequency)."""
    mu, mu_p = mu_factors(net)
    keep = np.ones(len(net.f), dtype=bool)
    if f_lo is not None:
        keep &= net.f >= f_lo * (1 - 1e-9)
    if f_hi is not None:
        keep &= net.f <= f_hi * (1 + 1e-9)
    if not keep.any():
        raise ExtractionError(f"{net.name}: no point within {f_lo}..{f_hi} Hz")
    both = np.minimum(mu, mu_p)[keep]
    i = int(np.argmin(both))
    return float(both[i]), float(net.f[keep][i])


# ---------------------------------------------------------------- noise

def noise_factor(vn2, rs=Z_REF):
    """F = 1 + vn2 / (4 k T0 Rs).

    vn2: input-referred noise density in V^2/Hz at a noiseless source of resistance rs, so
    the source's own noise enters at T0 = 290 K whatever the simulation's temperature.
    """
    return 1.0 + np.asarray(vn2) / (4.0 * K_BOLTZMANN * T0 * rs)


def nf_db(vn2, rs=Z_REF):
    """Noise figure in dB from the input-referred noise density in V^2/Hz."""
    return 10.0 * np.log10(noise_factor(vn2, rs))


# ---------------------------------------------------------------- corners

def worst_corner(figures, sense):
    """(corner, value) of the worst corner of one figure.

    figures: {corner: value}. sense: "min" for a figure held to a minimum limit (the worst
    is the least), "max" for one held to a maximum limit (the worst is the greatest).
    A tie goes to the corner named first in sorted order, so the answer does not depend
    on the order the figures came in.
    """
    if sense not in ("min", "max"):
        raise ExtractionError(f"sense must be 'min' or 'max', not {sense!r}")
    if not figures:
        raise ExtractionError("no corners given")
    for corner, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ExtractionError(f"corner {corner}: value {value!r} is not a finite number")
    sign = 1.0 if sense == "min" else -1.0
    corner = min(sorted(figures), key=lambda c: sign * figures[c])
    return corner, figures[corner]


# ---------------------------------------------------------------- closed-form Q 15 line

def line_rlgc(z0, deg, f):
    """Propagation gamma*l and characteristic impedance of the whole line at f.

    Totals over the line, with theta = deg in radians at 122 GHz and w0 = 2 pi 122 GHz:
      L = z0 theta / w0,  C = theta / (z0 w0),  R = w0 L / 15 (constant in f),  G = 0
      gamma l = sqrt((R + j w L)(j w C)),  Zc = sqrt((R + j w L) / (j w C))
    """
    w0 = 2 * math.pi * F122
    theta = math.radians(deg)
    ell = z0 * theta / w0
    cap = theta / (z0 * w0)
    res = w0 * ell / Q_LINE
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z = res + 1j * w * ell
    y = 1j * w * cap
    return np.sqrt(z * y), np.sqrt(z / y)


def zin_shorted(z0, deg, f):
    """Input impedance of a shorted stub: Zc tanh(gamma l)."""
    gl, zc = line_rlgc(z0, deg, f)
    return zc * np.tanh(gl)


def zin_open(z0, deg, f):
    """Input impedance of an open stub: Zc / tanh(gamma l)."""
    gl, zc = line_rlgc(z0, deg, f)
    return zc / np.tanh(gl)

#---------------------------------------------------------------
# test_tline.py         line ladder against the closed-form line
#---------------------------------------------------------------
"""The line ladder (cells/lna122_tline.spice) against the closed-form Q 15 line (R4).

ngspice runs tests/cases/tline_stubs.cir: a 1 A AC current into four stubs, 50 ohm 90 deg
(a quarter wave at 122 GHz) and 70 ohm 35 deg, each shorted and open, from 122 to 300 GHz.

Two checks:
1. The netlist is the ladder it says it is: ngspice's input impedance equals the ABCD
   cascade of 16 pi sections with the cell's L, C and R, to 1e-5 (wrdata prints 9 digits).
2. The ladder is a line: at 122 and 300 GHz its input impedance is within TOL of the
   closed-form RLGC line (rfx.zin_shorted, rfx.zin_open).

TOL = 4 % of |Zin|. A pi section of 15 deg (the longest at 300 GHz) has an image impedance
0.9 % above z0 and a phase 0.3 % long; over the quarter wave (221 deg at 300 GHz) the phase
is 0.66 deg long, which moves jZ0 tan(theta) by dtheta/|sin cos| = 2.3 %: 3.2 % in all, and
2.7 % is what ngspice gives. R4's failing case, the quarter wave as one pi section, is off by
a factor of three at 122 GHz (6.4 z0 against 19 z0); test_one_section_misses shows that
TOL rejects it. Between 122 and 300 GHz, near the quarter wave's half-wave resonance
(244 GHz), the ladder's resonance sits 0.4 % low and the error reaches 10 %; that point is
not held to TOL.
"""

import math

import numpy as np
import pytest

from model import rfx

N_SECTIONS = 16
TOL = 0.04
STUBS = [(50.0, 90.0, "short"), (50.0, 90.0, "open"), (70.0, 35.0, "short"), (70.0, 35.0, "open")]


def ladder_zin(z0, deg, f, end, n=N_SECTIONS):
    """Input impedance of n pi sections (C/2, R + jwL, C/2) sized as the cell sizes them."""
    w0 = 2 * math.pi * 122e9
    th = math.radians(deg) / n
    ls, cs, rs = z0 * th / w0, th / (z0 * w0), z0 * th / 15
    out = []
    for fk in np.atleast_1d(f):
        w = 2 * math.pi * fk
        shunt = np.array([[1, 0], [1j * w * cs / 2, 1]])
        series = np.array([[1, rs + 1j * w * ls], [0, 1]])
        sec = shunt @ series @ shunt
        a, b, c, d = np.linalg.matrix_power(sec, n).ravel()
        out.append(b / d if end == "short" else a / c)
    return np.array(out)


def closed_form(z0, deg, f, end):
    return (rfx.zin_shorted if end == "short" else rfx.zin_open)(z0, deg, f)


@pytest.fixture
def stubs(simulate):
    folder, _ = simulate("tline_stubs.cir")
    f, zin = rfx.read_wrdata(folder / "tline_stubs.dat", len(STUBS))
    return f, zin


def test_netlist_is_the_ladder(stubs):
    f, zin = stubs
    for j, (z0, deg, end) in enumerate(STUBS):
        assert np.allclose(zin[:, j], ladder_zin(z0, deg, f, end), rtol=1e-5), (z0, deg, end)


@pytest.mark.parametrize("freq", [122e9, 300e9])
@pytest.mark.parametrize("j", range(len(STUBS)))
def test_ladder_against_closed_form(stubs, j, freq):
    f, zin = stubs
    z0, deg, end = STUBS[j]
    i = int(np.argmin(abs(f - freq)))
    assert f[i] == freq
    want = closed_form(z0, deg, freq, end)
    err = abs(zin[i, j] - want) / abs(want)
    assert err < TOL, f"{z0} ohm {deg} deg {end} at {freq:g} Hz: {zin[i, j]:.2f} " \
                      f"against {complex(want):.2f} ohm ({100 * err:.1f} %)"


def test_quarter_wave_values():
    # the closed form itself: a Q 15 quarter wave has alpha l = (pi/2)/30, so the shorted
    # stub is about z0 / (alpha l) = 19 z0 and the open one z0 (alpha l) at 122 GHz
    al = (math.pi / 2) / 30
    assert abs(rfx.zin_shorted(50, 90, 122e9)) == pytest.approx(50 / al, rel=0.01)
    assert abs(rfx.zin_open(50, 90, 122e9)) == pytest.approx(50 * al, rel=0.01)


def test_one_section_misses():
    # R4: the quarter wave as a single pi section is far outside TOL at 122 GHz
    one = ladder_zin(50, 90, 122e9, "short", n=1)[0]
    want = complex(rfx.zin_shorted(50, 90, 122e9))
    assert abs(one - want) / abs(want) > 10 * TOL
    # and at 300 GHz its reactance has the wrong sign
    assert ladder_zin(50, 90, 300e9, "short", n=1)[0].imag < 0 < rfx.zin_shorted(50, 90, 300e9).imag

#---------------------------------------------------------------
# test_rfx.py           tests of the RF extraction
#---------------------------------------------------------------
"""Tests of the RF extraction."""

import math

import numpy as np
import pytest
from scipy.constants import k

from model import rfx


# ---------------------------------------------------------------- known two-port

# By hand: z = Z/50 = [[2, 1], [1, 1]]; S = (z - 1)(z + 1)^-1 = [[0.2, 0.4], [0.4, -0.2]].
S_HAND = np.array([[0.2, 0.4], [0.4, -0.2]])
GAIN_HAND = 20 * math.log10(0.4)                     # -7.9588 dB
S11_HAND = 20 * math.log10(0.2)                      # -13.979 dB
# D = S11 S22 - S12 S21 = -0.04 - 0.16 = -0.2
# mu  = (1 - 0.04) / (|-0.2 - (-0.2)(0.2)| + 0.16) = 0.96 / 0.32 = 3
# mu' = (1 - 0.04) / (|0.2 - (-0.2)(-0.2)| + 0.16) = 0.96 / 0.32 = 3
MU_HAND = 3.0
# Available gain from 50 ohm: Thevenin Vs/3 behind 50 || 100 ohm, so Ga = 1/6 and a passive
# network at temperature T has F = 1 + (1/Ga - 1) T/T0; the deck runs at 27 C.
F_HAND = 1 + 5 * 300.15 / 290


def test_known_twoport_s_gain_mu(simulate):
    folder, _ = simulate("twoport_lnet_sp.cir")
    net = rfx.read_sp(folder / "twoport_lnet_sp.dat")
    assert net.f.tolist() == [121e9, 122e9, 123e9]
    assert np.allclose(net.s, S_HAND, atol=1e-7)
    assert np.allclose(net.z0, 50)
    assert rfx.gain_db(net) == pytest.approx(GAIN_HAND, abs=1e-5)
    assert rfx.s11_db(net) == pytest.approx(S11_HAND, abs=1e-5)
    assert rfx.worst_s11_db(net, 122e9, 123e9) == pytest.approx(S11_HAND, abs=1e-5)
    mu, mu_p = rfx.mu_factors(net)
    assert np.allclose(mu, MU_HAND, rtol=1e-6) and np.allclose(mu_p, MU_HAND, rtol=1e-6)
    value, _ = rfx.mu_min(net)
    assert value == pytest.approx(MU_HAND, rel=1e-6)


def test_known_twoport_noise_figure(simulate):
    folder, _ = simulate("twoport_lnet_noise.cir")
    f, vn2 = rfx.read_noise(folder / "twoport_lnet_noise.dat")
    assert f.tolist() == [121e9, 122e9, 123e9]
    # ngspice's Boltzmann constant and scipy's differ in the 7th digit
    assert np.allclose(rfx.noise_factor(vn2), F_HAND, rtol=1e-5)
    assert np.allclose(rfx.nf_db(vn2), 10 * math.log10(F_HAND), atol=1e-4)


def test_noise_factor_of_a_noiseless_twoport_is_one():
    # the source alone, 4 k T0 Rs, gives F = 2 (3.01 dB); nothing gives F = 1
    assert rfx.noise_factor(0.0) == 1.0
    assert rfx.nf_db(4 * k * 290 * 50) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_mu_of_an_active_twoport_below_one():
    # an amplifier with |S11| = 1.2 (a negative input resistance)
    import skrf
    s = np.array([[[1.2, 0.01], [2.0, 0.1]]])
    net = skrf.Network(frequency=skrf.Frequency.from_f([122e9], unit="hz"), s=s, z0=50)
    value, f = rfx.mu_min(net)
    assert value < 1 and f == 122e9


# ---------------------------------------------------------------- port swap

def test_port_swap_changes_s21_and_s12(simulate):
    folder, _ = simulate("twoport_amp_sp.cir")
    simulate("twoport_amp_swapped_sp.cir")
    fwd = rfx.read_sp(folder / "twoport_amp_sp.dat")
    rev = rfx.read_sp(folder / "twoport_amp_swapped_sp.dat")
    # the forward transmission is near 0.5 (-6 dB), the reverse near 0.0025 (-52 dB)
    assert rfx.gain_db(fwd) == pytest.approx(-6.0, abs=0.1)
    assert rfx.gain_db(rev) < -50
    assert abs(rfx.gain_db(fwd) - rfx.gain_db(rev)) > 40
    # swapping the ports exchanges S21 with S12 and S11 with S22
    assert np.allclose(rev.s[:, 1, 0], fwd.s[:, 0, 1], atol=1e-9)
    assert np.allclose(rev.s[:, 0, 1], fwd.s[:, 1, 0], atol=1e-9)
    assert np.allclose(rev.s[:, 0, 0], fwd.s[:, 1, 1], atol=1e-9)


def test_order_argument_reads_columns_by_name(simulate):
    folder, _ = simulate("twoport_amp_sp.cir")
    fwd = rfx.read_sp(folder / "twoport_amp_sp.dat")
    # the same file read as if written s_1_1 s_1_2 s_2_1 s_2_2 gives the reverse gain
    other = rfx.read_sp(folder / "twoport_amp_sp.dat", order=("s11", "s12", "s21", "s22"))
    assert np.allclose(other.s[:, 1, 0], fwd.s[:, 0, 1])
    with pytest.raises(rfx.ExtractionError):
        rfx.read_sp(folder / "twoport_amp_sp.dat", order=("s11", "s21", "s21", "s22"))


# ---------------------------------------------------------------- worst corner

@pytest.mark.parametrize("corners", [
    {"tt": 12.0, "ss": 10.5, "ff": 13.1},
    {"ff": 13.1, "ss": 10.5, "tt": 12.0},
])
def test_worst_corner_both_orderings(corners):
    assert rfx.worst_corner(corners, "min") == ("ss", 10.5)     # e.g. S21, a min limit
    assert rfx.worst_corner(corners, "max") == ("ff", 13.1)     # e.g. NF, a max limit


def test_worst_corner_tie_and_refusals():
    assert rfx.worst_corner({"ss": 1.0, "ff": 1.0}, "min") == ("ff", 1.0)
    assert rfx.worst_corner({"ff": 1.0, "ss": 1.0}, "min") == ("ff", 1.0)
    with pytest.raises(rfx.ExtractionError):
        rfx.worst_corner({"tt": 1.0, "ss": float("nan")}, "min")
    with pytest.raises(rfx.ExtractionError):
        rfx.worst_corner({}, "min")
    with pytest.raises(rfx.ExtractionError):
        rfx.worst_corner({"tt": 1.0}, "least")


# ---------------------------------------------------------------- broken files

def _good_lines(simulate):
    folder, _ = simulate("twoport_lnet_sp.cir")
    return folder, (folder / "twoport_lnet_sp.dat").read_text().splitlines()


def test_truncated_file_fails(simulate):
    folder, lines = _good_lines(simulate)
    cut = folder / "cut.dat"
    cut.write_text("\n".join(lines[:-1]) + "\n" + lines[-1][: len(lines[-1]) // 2])
    with pytest.raises(rfx.ExtractionError, match=r"cut\.dat.*line 3 has \d+ columns"):
        rfx.read_sp(cut)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [], "no data rows"),
    (lambda lines: [" ".join(l.split()[:9]) for l in lines], "has 9 columns"),
    (lambda lines: lines[:1] + [lines[1].replace("4.00000000e-01", "4.0e-01x", 1)] + lines[2:],
     "not numeric"),
    (lambda lines: lines[:1] + [lines[1].replace("4.00000000e-01", "nan", 1)] + lines[2:],
     "nan or inf"),
    (lambda lines: [l.split()[0] + " " + " ".join(l.split()[1:3]) + " 9.9e10 "
                    + " ".join(l.split()[4:]) for l in lines], "differs from the first"),
    (lambda lines: lines[::-1], "do not rise"),
])
def test_malformed_file_fails(simulate, damage, message):
    folder, lines = _good_lines(simulate)
    bad = folder / "bad.dat"
    bad.write_text("\n".join(damage(lines)) + "\n")
    with pytest.raises(rfx.ExtractionError, match=message) as err:
        rfx.read_sp(bad)
    assert "bad.dat" in str(err.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rfx.ExtractionError, match="cannot read"):
        rfx.read_sp(tmp_path / "absent.dat")


def test_frequency_not_simulated_fails(simulate):
    folder, _ = simulate("twoport_lnet_sp.cir")
    net = rfx.read_sp(folder / "twoport_lnet_sp.dat")
    with pytest.raises(rfx.ExtractionError, match="no point at"):
        rfx.gain_db(net, 122.5e9)

#---------------------------------------------------------------
# test_gain_shape.py    tests of the gain peak and slope
#---------------------------------------------------------------
"""Tests of the peak and slope of S21 and of the stability bench's post script."""

import os
import re
import subprocess
import sys

import numpy as np
import pytest
import skrf

from conftest import ROOT
from model import rfx

F = np.arange(1, 301) * 1e9


def network(gain_db, f=F):
    """A two-port with the given |S21| in dB, well matched and well isolated."""
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (np.asarray(gain_db) / 20)
    s[:, 0, 0] = s[:, 1, 1] = 0.1
    s[:, 0, 1] = 1e-3
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50, name="net")


def bump(height, centre_ghz, width_ghz):
    return height - ((F / 1e9 - centre_ghz) / width_ghz) ** 2


# ---------------------------------------------------------------- known answers

def test_parabolic_peak_between_points():
    # 20 - 0.01 (f - 125.3)^2: the parabola is exact, so is the slope's central difference
    net = network(20 - 0.01 * (F / 1e9 - 125.3) ** 2)
    f_peak, g_peak = rfx.gain_peak(net)
    assert f_peak == pytest.approx(125.3e9, abs=1e3)
    assert g_peak == pytest.approx(20.0, abs=1e-9)
    assert rfx.gain_slope(net) == pytest.approx(-0.02 * (122 - 125.3), abs=1e-9)


def test_falling_line_gives_its_slope():
    net = network(30 - 0.2 * F / 1e9)
    assert rfx.gain_slope(net) == pytest.approx(-0.2, abs=1e-9)


@pytest.mark.parametrize("low, high, at", [(18.0, 20.0, 140e9), (20.0, 18.0, 100e9)])
def test_higher_peak_wins_in_both_orders(low, high, at):
    net = network(np.maximum(bump(low, 100, 8), bump(high, 140, 8)))
    f_peak, g_peak = rfx.gain_peak(net)
    assert f_peak == pytest.approx(at, abs=1e3)
    assert g_peak == pytest.approx(20.0, abs=1e-9)


def test_peak_outside_the_window_is_ignored():
    net = network(np.maximum(bump(30.0, 40, 3), bump(15.0, 120.5, 10)))
    f_peak, _ = rfx.gain_peak(net)
    assert f_peak == pytest.approx(120.5e9, abs=1e3)


def test_gain_rising_to_the_window_edge_gives_the_edge():
    net = network(F / 1e9 * 0.1)
    assert rfx.gain_peak(net) == (250e9, pytest.approx(25.0))


def test_slope_needs_a_point_on_each_side():
    f = np.arange(100, 123) * 1e9
    with pytest.raises(rfx.ExtractionError, match="a point on each side"):
        rfx.gain_slope(network(np.zeros(len(f)), f))
    with pytest.raises(rfx.ExtractionError, match="no point at"):
        rfx.gain_slope(network(np.zeros(len(F))), 122.5e9)


# ---------------------------------------------------------------- the post script

def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/stability_post.py")], env=env,
                          capture_output=True, text=True, cwd=ROOT)


def write_sp(path, net):
    rows = []
    for i, f in enumerate(net.f):
        fields = []
        for a, b in ((0, 0), (1, 0), (0, 1), (1, 1)):
            fields += [f, net.s[i, a, b].real, net.s[i, a, b].imag]
        rows.append(" ".join(f"{x:.10e}" for x in fields))
    path.write_text("\n".join(rows) + "\n")


def test_post_prints_peak_and_slope(tmp_path):
    write_sp(tmp_path / "sp.txt", network(20 - 0.01 * (F / 1e9 - 125.3) ** 2))
    proc = run_post(tmp_path)
    assert proc.returncode == 0, proc.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", proc.stdout, re.M))
    assert float(figures["peak_ghz"]) == pytest.approx(125.3, abs=1e-4)
    assert float(figures["slope_db_per_ghz"]) == pytest.approx(0.066, abs=1e-6)
    assert "mu_min" in figures


def test_post_fails_on_a_missing_file(tmp_path):
    proc = run_post(tmp_path)
    assert proc.returncode != 0
    assert "cannot read" in proc.stderr and not proc.stdout


def test_post_fails_on_a_truncated_file(tmp_path):
    write_sp(tmp_path / "sp.txt", network(np.full(len(F), 10.0)))
    text = (tmp_path / "sp.txt").read_text()
    (tmp_path / "sp.txt").write_text(text[: len(text) - 40])
    proc = run_post(tmp_path)
    assert proc.returncode != 0
    assert "columns" in proc.stderr and not proc.stdout

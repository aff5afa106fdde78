#---------------------------------------------------------------
# test_loop.py          tests of the inter-stage loop extraction
#---------------------------------------------------------------
"""Tests of the loop product at a parted node and of the loop bench's post script."""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from model import loop
from model.rfx import ExtractionError

F = np.linspace(1e9, 300e9, 1197)


def bandpass(k, f=F, fa=10e9, fb=100e9):
    """k (jf/fa) / ((1 + jf/fa)(1 + jf/fb)): real and k fb/(fa + fb) at sqrt(fa fb), 0 at both ends."""
    s = 1j * f
    return k * (s / fa) / ((1 + s / fa) * (1 + s / fb))


# ---------------------------------------------------------------- synthetic loops

def test_loop_round_one_counts_two_with_its_mirror():
    # the peak, 2 x 100/110 = 1.82 at 31.6 GHz, lies right of 1: a conjugate pair of roots
    assert loop.encirclements(F, bandpass(2.0)) == 2


def test_loop_inside_the_unit_circle_counts_none():
    assert loop.encirclements(F, bandpass(0.5)) == 0


def test_loop_outside_the_unit_circle_left_of_one_counts_none():
    peak, _ = loop.largest(F, bandpass(-2.0))
    assert peak > 1.8
    assert loop.encirclements(F, bandpass(-2.0)) == 0


def test_counter_clockwise_loop_counts_negative():
    assert loop.encirclements(F, np.conj(bandpass(2.0))) == -2


def test_coarse_sweep_is_refused():
    f = np.linspace(1e9, 300e9, 6)
    with pytest.raises(ExtractionError, match="too coarse"):
        loop.encirclements(f, bandpass(2.0, f))


def test_end_right_of_one_is_refused():
    # a low-pass loop of 2 still sits near 2 at 1 GHz, so its closure decides the count
    low_pass = 2.0 / (1 + 1j * F / 50e9)
    with pytest.raises(ExtractionError, match="right of 1"):
        loop.encirclements(F, low_pass)


@pytest.mark.parametrize("first, second, at", [(0.6, 0.9, 200e9), (0.9, 0.6, 50e9)])
def test_largest_picks_the_higher_bump_in_both_orders(first, second, at):
    bumps = (first * np.exp(-((F - 50e9) / 5e9) ** 2)
             + second * np.exp(-((F - 200e9) / 5e9) ** 2))
    peak, f_peak = loop.largest(F, bumps.astype(complex))
    assert peak == pytest.approx(0.9, abs=1e-3)
    assert f_peak == pytest.approx(at, abs=0.25e9)


def test_loop_with_nan_is_refused():
    broken = bandpass(0.5)
    broken[100] = complex("nan")
    with pytest.raises(ExtractionError, match="nan or inf"):
        loop.encirclements(F, broken)


def test_reflection_and_product_by_hand():
    # 150 ohm gives 0.5, 50/3 ohm gives -0.5, so L = -0.25; z + z = 0 gives L = 1
    assert loop.reflection(150.0) == pytest.approx(0.5)
    assert loop.loop_product(150.0, 50 / 3) == pytest.approx(-0.25)
    assert loop.loop_product(-30 + 20j, 30 - 20j) == pytest.approx(1.0)


# ---------------------------------------------------------------- a parted node in ngspice

@pytest.mark.parametrize("case, peak, count", [
    ("unstable", 2.25, 2),
    ("stable", 0.4737, 0),
    ("outside", 1.7273, 0),
])
def test_series_resonance_known_answers(simulate, case, peak, count):
    folder, _ = simulate("loop_series_rlc.cir")
    f, z_back, z_fwd = loop.read_split(folder / f"loop_{case}.dat")
    product = loop.loop_product(z_back, z_fwd)
    assert loop.encirclements(f, product) == count
    mag, f_peak = loop.largest(f, product)
    # the nearest point to the 109.8 GHz resonance is 109.75 GHz
    assert mag == pytest.approx(peak, rel=2e-3)
    assert f_peak == pytest.approx(109.75e9, abs=1)


# ---------------------------------------------------------------- the post script

def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/loop_post.py")], env=env,
                          capture_output=True, text=True, cwd=ROOT)


def test_post_prints_the_figures(simulate):
    folder, _ = simulate("loop_series_rlc.cir")
    (folder / "loop_unstable.dat").rename(folder / "loop.txt")
    proc = run_post(folder)
    assert proc.returncode == 0, proc.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", proc.stdout, re.M))
    assert figures["loop_encirclements"] == "2"
    assert float(figures["loop_max_mag"]) == pytest.approx(2.25, rel=2e-3)
    assert float(figures["loop_max_at_ghz"]) == pytest.approx(109.75)


def test_post_fails_on_a_missing_file(tmp_path):
    proc = run_post(tmp_path)
    assert proc.returncode != 0
    assert "cannot read" in proc.stderr and not proc.stdout


def test_post_fails_on_a_truncated_file(simulate):
    folder, _ = simulate("loop_series_rlc.cir")
    lines = (folder / "loop_stable.dat").read_text().splitlines()
    cut = "\n".join(lines[:-1]) + "\n" + lines[-1][: len(lines[-1]) // 2]
    (folder / "loop.txt").write_text(cut)
    proc = run_post(folder)
    assert proc.returncode != 0
    assert "columns" in proc.stderr and not proc.stdout


def test_read_split_fails_on_a_garbled_file(tmp_path):
    bad = tmp_path / "loop.txt"
    bad.write_text("1e9 1 0 1e9 1 x\n")
    with pytest.raises(ExtractionError, match="not numeric"):
        loop.read_split(bad)

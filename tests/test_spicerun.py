#---------------------------------------------------------------
# test_spicerun.py      tests of the ngspice runner
#---------------------------------------------------------------
"""Tests of the ngspice runner: a bench must fail when a simulation fails."""

import os

import pytest

from model import spicerun
from conftest import CASES


def test_clean_deck_gives_its_figures(simulate):
    _, figures = simulate("run_ok.cir", expect=("gain_db", "f3db_hz"))
    assert figures["gain_db"] == pytest.approx(-3.0103, abs=1e-3)
    assert figures["f3db_hz"] == pytest.approx(159.155e6, rel=1e-3)


def test_failed_measure_fails(simulate):
    with pytest.raises(spicerun.SpiceRunError, match="f200_hz"):
        simulate("run_meas_fails.cir", expect=("gain_db", "f200_hz"))


def test_failed_measure_outside_control_fails(simulate):
    with pytest.raises(spicerun.SpiceRunError, match="f200_hz"):
        simulate("run_meas_fails_batch.cir")


def test_error_deck_fails(simulate):
    with pytest.raises(spicerun.SpiceRunError, match="no_such_cell"):
        simulate("run_error.cir")


def test_missing_expected_figure_fails(simulate):
    with pytest.raises(spicerun.SpiceRunError, match="not printed: nf_db"):
        simulate("run_ok.cir", expect=("gain_db", "nf_db"))


def test_missing_deck_fails(ngspice, tmp_path):
    with pytest.raises(spicerun.SpiceRunError):
        spicerun.run(CASES / "no_such_deck.cir", tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "NGSPICE", "ngspice-not-installed")
    with pytest.raises(spicerun.SpiceRunError, match="cannot start"):
        spicerun.run(CASES / "run_ok.cir", tmp_path)


@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Warning: Transient op to find the operating point",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-12",
    "run simulation(s) aborted",
    "Error: no such vector v(x)",
    " .meas ac nf when vdb(b)=-200 failed!",
    "gain_db             =  failed",
])
def test_failure_lines(line):
    with pytest.raises(spicerun.SpiceRunError):
        spicerun.check_log("Circuit: x\n" + line + "\n")


@pytest.mark.parametrize("log", [
    "gain_db = \n",
    "gain_db = failed\n",
    "gain_db = nan\n",
    "gain_db = 1.0\ngain_db = 2.0\n",
])
def test_non_numeric_or_conflicting_figure_fails(log):
    with pytest.raises(spicerun.SpiceRunError):
        spicerun.parse_figures(log)


def test_figure_lines_parsed():
    log = ("No. of Data Rows : 81\n"
           "gain_db             =  -3.010265e+00\n"
           "gain_db = -3.01026\n"
           "tcross = 1.2e-9 at= 3.0e-09\n"
           "v(out) = 1.0\n")
    assert spicerun.parse_figures(log) == {"gain_db": -3.01026, "tcross": 1.2e-9}

#---------------------------------------------------------------
# test_logic.py         tests of the trim register's Icarus benches
#---------------------------------------------------------------
"""Tests of benches/logic.py: reading the counts, failing when a bench cannot run, and the reset
test on a register whose reset leaves its outputs unknown."""

import shutil
import subprocess

import pytest

from benches import logic
from conftest import CASES


@pytest.fixture
def icarus():
    """Fail (never skip) when Icarus is not on the PATH."""
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on the PATH: the logic tests cannot run")


# ---------------------------------------------------------------- counts

def test_counts_read():
    log = ("seed 122\n"
           "mismatch at 157 ns, after sen falls: trim 011, model 000\n"
           "failures = 3\n"
           "checks = 76180\n"
           "lna122_trim_tb.sv:202: $finish called at 248144000 (1ps)\n")
    assert logic.parse_counts(log, ("failures", "checks")) == {"failures": 3, "checks": 76180}


def test_other_names_left_alone():
    log = "unknown_outputs = 0\nreset_checks = 10\nseed = abc\n"
    assert logic.parse_counts(log, ("unknown_outputs",)) == {"unknown_outputs": 0}


@pytest.mark.parametrize("log", [
    "failures = x\nchecks = 10\n",
    "failures = -1\nchecks = 10\n",
    "failures = 2.5\nchecks = 10\n",
    "failures =\nchecks = 10\n",
    "failures = 0\nfailures = 0\nchecks = 10\n",
])
def test_garbled_counts_fail(log):
    with pytest.raises(logic.BenchError):
        logic.parse_counts(log, ("failures", "checks"))


@pytest.mark.parametrize("log", ["failures = 0\n", "", "checks = 10\n"])
def test_missing_counts_fail(log):
    with pytest.raises(logic.BenchError, match="not printed"):
        logic.parse_counts(log, ("failures", "checks"))


# ---------------------------------------------------------------- running

def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError, match="iverilog is not on the PATH"):
        logic.run("logic", tmp_path / "out")


def test_register_that_does_not_compile_fails(icarus, tmp_path):
    text = logic.REGISTER.read_text()
    broken = tmp_path / "lna122_trim.sv"
    broken.write_text(text[: text.index("endmodule")])
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.run("logic", tmp_path / "out", register=broken)


def patched_register(patch, folder):
    """A copy of the register with a planted bug applied; the patch must apply cleanly."""
    copy = folder / "rtl" / logic.REGISTER.name
    copy.parent.mkdir(parents=True)
    copy.write_text(logic.REGISTER.read_text())
    subprocess.run(["git", "apply", str(patch)], cwd=folder, check=True)
    return copy


def test_reset_test_counts_an_unreset_shadow(icarus, tmp_path):
    # The shadow of this register has no reset, so sdo turns unknown at the first falling sclk
    # edge after reset. trim stays known, because no frame of three bits arrives.
    register = patched_register(CASES / "trim_shadow_unreset.patch", tmp_path / "copy")
    counts = logic.run("reset", tmp_path, register=register)
    assert counts["unknown_outputs"] == 1
    assert counts["reset_checks"] == 10

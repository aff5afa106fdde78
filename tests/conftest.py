#---------------------------------------------------------------
# conftest.py           shared set-up of the tests
#---------------------------------------------------------------
"""Shared set-up of the tests: the tree on the import path, and ngspice."""

import os
import shutil
import sys
from pathlib import Path

# one BLAS thread, set before numpy loads, as the benches do on the shared machine
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture
def ngspice():
    """Fail (never skip) when ngspice is not on the PATH."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH: the tests that simulate cannot run")
    return "ngspice"


@pytest.fixture
def simulate(ngspice, tmp_path):
    """Run a deck of tests/cases in a fresh folder; return (folder, figures)."""
    from model import spicerun

    def run(name, expect=()):
        log, figures = spicerun.run(CASES / name, tmp_path, expect=expect)
        return tmp_path, figures

    return run

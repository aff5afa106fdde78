#---------------------------------------------------------------
# spicerun.py           ngspice batch runner that fails loudly
#---------------------------------------------------------------
"""Run one ngspice deck in batch mode and collect its figures, failing on any sign of a bad run."""

import math
import re
import subprocess
from pathlib import Path

NGSPICE = "ngspice"

# ngspice's ways of saying that a run went wrong (case-insensitive, anywhere in a line)
_ERROR = re.compile(
    r"^\s*error\b|\berror:|\bfatal\b|\baborted\b|timestep too small|stepping failed|gmin stepping failed|source stepping failed"
    r"|\bfailed!|=\s*failed\b|transient op",
    re.IGNORECASE)
# a figure: a plain name, '=', a value, and perhaps the at=/from=/to= that .meas adds
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S*)(.*)$")
_TRAILER = re.compile(r"^(\s+[a-z]+=\s*\S+)*\s*$", re.IGNORECASE)


class SpiceRunError(RuntimeError):
    """ngspice did not finish a deck cleanly; the message names the deck and the cause."""


def parse_figures(log, where="log"):
    """{name: value} of every `name = number` line in an ngspice log.

    A line of that shape whose value is not a finite number raises SpiceRunError.
    Lines of any other shape are not figures and are left alone. A name may be printed
    twice (a control-block meas prints its result, and an echo of it prints it again to 6
    digits): the values must agree to 1e-5, and the last one is kept.
    """
    figures = {}
    for number, line in enumerate(log.splitlines(), start=1):
        m = _FIGURE.match(line)
        if not m:
            continue
        name, text, rest = m.groups()
        if not _TRAILER.match(rest):
            continue            # e.g. an echoed sentence with '=' in it: not a figure line
        try:
            value = float(text)
        except ValueError:
            raise SpiceRunError(f"{where}: line {number}: {name} = {text!r} is not a number")
        if not math.isfinite(value):
            raise SpiceRunError(f"{where}: line {number}: {name} = {text} is not finite")
        if name in figures and not math.isclose(figures[name], value, rel_tol=1e-5):
            raise SpiceRunError(
                f"{where}: {name} printed twice with different values "
                f"({figures[name]} and {value})")
        figures[name] = value
    return figures


def check_log(log, where="log"):
    """Raise SpiceRunError on the first line of the log that shows a failed run."""
    for number, line in enumerate(log.splitlines(), start=1):
        if _ERROR.search(line):
            raise SpiceRunError(f"{where}: line {number}: {line.strip()}")


def run(deck, folder, expect=(), timeout=None, env=None):
    """Run `ngspice -b DECK` in `folder`; return (log, figures).

    deck: path of the deck (relative paths are taken from the caller's directory).
    folder: where ngspice runs and writes its files. The caller sets the environment
    (env=None inherits it) and one thread a run (`set num_threads=1` in the start-up file).
    expect: figure names that must be printed. timeout: seconds, or None.
    The log is stdout then stderr.
    """
    deck = Path(deck).resolve()
    folder = Path(folder)
    try:
        proc = subprocess.run([NGSPICE, "-b", str(deck)], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as exc:
        raise SpiceRunError(f"{deck}: cannot start {NGSPICE} ({exc})") from exc
    except subprocess.TimeoutExpired as exc:
        raise SpiceRunError(f"{deck}: ngspice did not finish within {timeout} s") from exc
    log = proc.stdout + "\n" + proc.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    where = str(deck)
    check_log(log, where)
    if proc.returncode != 0:
        raise SpiceRunError(f"{where}: ngspice exited with code {proc.returncode}")
    figures = parse_figures(proc.stdout, where)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceRunError(f"{where}: expected figures not printed: {', '.join(missing)}")
    return log, figures

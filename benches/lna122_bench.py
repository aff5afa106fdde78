#---------------------------------------------------------------
# lna122_bench.py       the chip deck and code pick of command benches
#---------------------------------------------------------------
"""Shared parts of the command benches: the deck around the chip and the code pick."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import rfx, spicerun  # noqa: E402

# G_t is S21 at tt, 27 C, code 0, the top of the tt window (17.2 to 18.5 dB), so the search clamps
# there. It is provisional until the trim covers every corner.
G_TARGET_DB = 18.5
TRIM_TEMP = 27.0
TRIM_VDD = 2.5
CODES = range(8)


def environment():
    """signoff's settings for this run; a missing one is an error, never a default."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        raise SystemExit(f"missing from the environment: {' '.join(missing)}")
    return {n: os.environ[n] for n in need}


def levels_above_core():
    """cells/lna122.spice and its includes, less the core (signoff's netlist holds it), with absolute paths."""
    lines = []
    for line in (ROOT / "cells/lna122.spice").read_text().splitlines():
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m and m.group(1) == "lna122_core.spice":
            continue
        if m:
            line = f".include {ROOT / 'cells' / m.group(1)}"
        lines.append(line)
    return "\n".join(lines)


def fixture():
    """benches/lna122_fixture.spice with its include of the top level taken out (it is inlined above)."""
    text = (ROOT / "benches/lna122_fixture.spice").read_text()
    return re.sub(r"(?im)^\s*\.include\s+cells/lna122\.spice\s*$", "", text)


def deck(env, load, body):
    """The chip in its fixture, driven at rfin by port 1, with `load` at rfout and `body` as .control."""
    folder = Path(env["SIGNOFF_DIR"])
    (folder / "levels.spice").write_text(levels_above_core() + "\n")
    return "\n".join([
        "* lna122 command bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {folder / 'levels.spice'}",
        ".param code=3",
        fixture(),
        "Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
        load,
        ".control",
        body,
        ".endc",
        ".end", ""])


def pick_code_control():
    """ngspice control lines: S21 at 122 GHz for each code at 27 C and 2.5 V, and the code nearest G_t.

    Leaves the variable bestcode; prints gain27_codeN for each code."""
    lines = [f"alterparam vdd={TRIM_VDD}",
             "set bestcode = -1", "set besterr = 1e9",
             "let c = 0", "while c < 8",
             "  alterparam code = $&c", "  reset", f"  option temp={TRIM_TEMP}",
             "  sp lin 1 122e9 122e9",
             "  let g = db(s_2_1)",
             "  echo \"gain27_code$&c = $&g\"",
             f"  let e = abs(g - {G_TARGET_DB})",
             "  if e < $besterr", "    set besterr = $&e", "    set bestcode = $&c", "  end",
             "  let c = c + 1", "end"]
    return "\n".join(lines)


def measure_setup(env, params=()):
    """Control lines that put the row's temperature and supply back, at the picked code.

    params: more (name, value) pairs to set for the measurement, such as the mixer bench's load."""
    lines = [f"alterparam vdd={float(env['SIGNOFF_VDD'])}", "alterparam code = $bestcode"]
    lines += [f"alterparam {name}={value}" for name, value in params]
    return "\n".join(lines + ["reset", f"option temp={float(env['SIGNOFF_TEMP'])}"])


def pick_figures(figures):
    """code, residual_db, clamped from the pick's printed gains (all eight must be there)."""
    gains = [figures[f"gain27_code{c}"] for c in CODES]
    code = min(CODES, key=lambda c: abs(gains[c] - G_TARGET_DB))
    clamped = int(not min(gains) <= G_TARGET_DB <= max(gains))
    return {"code": code, "residual_db": gains[code] - G_TARGET_DB, "clamped": clamped,
            "gain27_db": gains[3]}


def run(env, text, expect):
    folder = Path(env["SIGNOFF_DIR"])
    (folder / "bench.sp").write_text(text)
    return spicerun.run(folder / "bench.sp", folder, expect=expect)


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

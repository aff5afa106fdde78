#---------------------------------------------------------------
# trim.py               production trim table and code pick
#---------------------------------------------------------------
"""The production trim: one gain measured at 27 C, 2.5 V and the reset code gives the code
through one fixed table of seven thresholds, the same for every die."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE_PATH = Path(__file__).resolve().parent / "trim_table.toml"

CODES = range(8)
RESET_CODE = 3                  # the trim register's reset value, mid range
TRIM_TEMP = 27.0                # C, the tester's
TRIM_VDD = 2.5                  # V, the tester's
TRIM_FREQ = 122e9               # Hz


class TrimTableError(ValueError):
    """A trim table that cannot be used; the message names the file and the fault."""


@dataclass(frozen=True)
class TrimTable:
    target_db: float
    reset_code: int
    thresholds_db: tuple
    path: str = "table"


# ---------------------------------------------------------------- reading the table

def _number(value, name, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimTableError(f"{where}: {name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise TrimTableError(f"{where}: {name} = {value} is not finite")
    return float(value)


def table_from_dict(data, where="table"):
    """TrimTable from the parsed file; every fault raises TrimTableError."""
    missing = [k for k in ("target_db", "reset_code", "thresholds_db") if k not in data]
    if missing:
        raise TrimTableError(f"{where}: missing {', '.join(missing)}")
    target = _number(data["target_db"], "target_db", where)

    reset = data["reset_code"]
    if isinstance(reset, bool) or not isinstance(reset, int) or reset not in CODES:
        raise TrimTableError(f"{where}: reset_code = {reset!r} is not a code 0 to 7")

    thresholds = data["thresholds_db"]
    if not isinstance(thresholds, list):
        raise TrimTableError(f"{where}: thresholds_db is not a list")
    if len(thresholds) != len(CODES) - 1:
        raise TrimTableError(f"{where}: {len(thresholds)} thresholds, expected {len(CODES) - 1}")
    values = tuple(_number(t, f"thresholds_db[{i}]", where) for i, t in enumerate(thresholds))
    for i in range(1, len(values)):
        if not values[i] > values[i - 1]:
            raise TrimTableError(f"{where}: thresholds_db do not rise at [{i}] "
                                 f"({values[i - 1]} then {values[i]})")
    return TrimTable(target, reset, values, str(where))


def load_table(path=TABLE_PATH):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise TrimTableError(f"{path}: cannot read the trim table ({exc})") from exc
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise TrimTableError(f"{path}: not a readable TOML table ({exc})") from exc
    return table_from_dict(data, path)


# ---------------------------------------------------------------- code pick

def code_for_gain(table, gain_db):
    """The code for a die whose gain at the reset code is gain_db: the number of thresholds
    at or below it. More measured gain gives a higher code, so less current."""
    gain = _number(gain_db, "measured gain", table.path)
    return sum(1 for t in table.thresholds_db if gain >= t)


def control_lines(table, gain="gmeas", code="trimcode"):
    """ngspice control lines of the same pick.

    They read the real vector `gain` (dB) of the current plot and leave the code in the shell
    variable `code`, for `alterparam code = $trimcode`, and in the vector `code` + "count" of
    that plot. A shell variable is used because the vector is lost once another analysis makes
    a new plot current."""
    count = f"{code}count"
    lines = [f"let {count} = 0"]
    for t in table.thresholds_db:
        lines += [f"if {gain} ge {t!r}", f"  let {count} = {count} + 1", "end"]
    lines.append(f"set {code} = \"$&{count}\"")
    return "\n".join(lines)


def nearest_code(gains, target_db):
    """The code whose gain is nearest target_db (the ideal per-die search); a tie goes to
    the lower code. gains: {code: dB} for all eight codes."""
    missing = [c for c in CODES if c not in gains]
    if missing:
        raise TrimTableError(f"gains at codes {missing} are missing")
    return min(CODES, key=lambda c: abs(gains[c] - target_db))


def neighbour(code, gain_db, target_db):
    """The neighbouring code on the side of the target, or the only one at either end.
    A lower code gives more gain."""
    toward = code - 1 if gain_db < target_db else code + 1
    if toward not in CODES:
        toward = code + 1 if toward < 0 else code - 1
    return toward


def clamped(code, gains, target_db):
    """1 when the code leaves its 27 C gain further from the target than half the step to
    the neighbouring code on the target's side, else 0. gains: {code: dB}, holding the code
    and that neighbour."""
    if code not in CODES:
        raise TrimTableError(f"code {code!r} is not 0 to 7")
    gain = gains[code]
    other = neighbour(code, gain, target_db)
    if other not in gains:
        raise TrimTableError(f"the gain at code {other}, next to code {code}, is missing")
    step = abs(gains[other] - gain)
    return int(abs(gain - target_db) > step / 2)

#---------------------------------------------------------------
# ideal.py              the LNA after an ideal per-die search
#---------------------------------------------------------------
"""The LNA at one corner and sample after an ideal search in place of the table: the code whose
gain at 27 C and 2.5 V is nearest G_t, then the row's temperature and supply at that code, in
one run. No row reads it; make ideal-spread compares its spread with the table's."""
import sys
from pathlib import Path

import lna122_bench as lb
from lna122_bench import rfx, trim


def search_control(target):
    """Leaves the code nearest target in the variable trimcode; a tie keeps the lower code."""
    lines = [f"alterparam vdd={trim.TRIM_VDD}", "set trimcode = -1", "set bestdistance = 1e9"]
    for code in trim.CODES:
        lines += [f"alterparam code={code}", "reset", f"option temp={trim.TRIM_TEMP}",
                  f"sp lin 1 {trim.TRIM_FREQ:g} {trim.TRIM_FREQ:g}",
                  "let g = db(s_2_1)", f"echo \"gain27_code{code} = $&g\"",
                  f"let distance = abs(g - {target!r})",
                  "if distance lt $bestdistance",
                  "  set bestdistance = \"$&distance\"", f"  set trimcode = {code}",
                  "end"]
    return "\n".join(lines + ["echo \"picked = $trimcode\""])


def main():
    env = lb.environment()
    folder = Path(env["SIGNOFF_DIR"])
    table = trim.load_table()
    body = "\n".join([
        search_control(table.target_db),
        lb.measure_setup(env),
        "sp lin 1 122e9 122e9",
        f"wrdata {folder / 'sp.txt'} s_1_1 s_2_1 s_1_2 s_2_2",
    ])
    load = "Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50"
    expect = [f"gain27_code{c}" for c in trim.CODES] + ["picked"]
    _, figures = lb.run(env, lb.deck(env, load, body), expect)

    gains = {c: figures[f"gain27_code{c}"] for c in trim.CODES}
    code = trim.nearest_code(gains, table.target_db)
    if code != int(figures["picked"]):
        raise SystemExit(f"the code picked in ngspice ({figures['picked']:g}) is not the nearest "
                         f"to G_t ({code})")
    net = rfx.read_sp(folder / "sp.txt")
    lb.emit({"code": code, "gain27_db": gains[table.reset_code], "gain27_code_db": gains[code],
             "s21_db": rfx.gain_db(net, 122e9)})


if __name__ == "__main__":
    try:
        main()
    except (rfx.ExtractionError, lb.spicerun.SpiceRunError, trim.TrimTableError, KeyError) as exc:
        print(f"ideal: {exc}", file=sys.stderr)
        sys.exit(1)

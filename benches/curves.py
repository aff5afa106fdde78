#---------------------------------------------------------------
# curves.py             datasheet curves at one corner
#---------------------------------------------------------------
"""The datasheet's curves at one corner: the tester's pick, then S21 at 122 GHz before and after
trim at -40, 27 and 85 C, S21 and NF against frequency at 27 C after trim, and S21 against code."""
import sys
from pathlib import Path

import lna122_bench as lb
from lna122_bench import rfx, trim

TEMPS = {"cold": -40.0, "room": 27.0, "hot": 85.0}


def control(env, table, folder):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [lb.tester_control(table)]

    # before and after trim, at the corner's supply
    for name, temp in TEMPS.items():
        for label, code in (("reset", str(table.reset_code)), ("trimmed", "$trimcode")):
            lines += [f"alterparam vdd={vdd}", f"alterparam code={code}", "reset",
                      f"option temp={temp}", "sp lin 1 122e9 122e9",
                      "let g = db(s_2_1)", f"echo \"s21_{label}_{name}_db = $&g\""]

    # against code, 27 C
    for code in trim.CODES:
        lines += [f"alterparam vdd={vdd}", f"alterparam code={code}", "reset",
                  f"option temp={trim.TRIM_TEMP}", "sp lin 1 122e9 122e9",
                  "let g = db(s_2_1)", f"echo \"s21_code{code}_db = $&g\""]

    # against frequency, 27 C, trimmed
    lines += [f"alterparam vdd={vdd}", "alterparam code=$trimcode", "reset",
              f"option temp={trim.TRIM_TEMP}",
              "sp lin 141 60e9 200e9",
              f"wrdata {folder / 'sp.txt'} s_1_1 s_2_1 s_1_2 s_2_2",
              "noise v(rfout) Vp1 lin 41 100e9 140e9",
              "setplot previous",
              f"wrdata {folder / 'noise.txt'} inoise_spectrum"]
    return "\n".join(lines)


def main():
    env = lb.environment()
    folder = Path(env["SIGNOFF_DIR"])
    table = trim.load_table()
    load = "Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50"
    expect = ["gain27_db", "picked"]
    expect += [f"s21_{label}_{name}_db" for name in TEMPS for label in ("reset", "trimmed")]
    expect += [f"s21_code{c}_db" for c in trim.CODES]
    _, figures = lb.run(env, lb.deck(env, load, control(env, table, folder)), expect)
    code = lb.checked_pick(table, figures)

    net = rfx.read_sp(folder / "sp.txt")
    f, vn2 = rfx.read_noise(folder / "noise.txt")
    i122 = int(abs(f - 122e9).argmin())
    out = {"code": code}
    out.update({name: figures[name] for name in expect[2:]})
    out.update({"s21_db": rfx.gain_db(net, 122e9), "nf_db": float(rfx.nf_db(vn2)[i122])})
    lb.emit(out)


if __name__ == "__main__":
    try:
        main()
    except (rfx.ExtractionError, lb.spicerun.SpiceRunError, trim.TrimTableError, KeyError) as exc:
        print(f"curves: {exc}", file=sys.stderr)
        sys.exit(1)

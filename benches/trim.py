#---------------------------------------------------------------
# trim.py               the LNA after its production trim
#---------------------------------------------------------------
"""The LNA after its production trim, at one corner and sample: the tester's one measurement,
the committed table's pick, then the row's temperature and supply at that code, in one run."""
import sys
from pathlib import Path

import lna122_bench as lb
from lna122_bench import rfx, trim


def main():
    env = lb.environment()
    folder = Path(env["SIGNOFF_DIR"])
    table = trim.load_table()
    body = "\n".join([
        lb.tester_control(table),
        lb.neighbour_control(),
        lb.measure_setup(env),
        "sp lin 11 122e9 123e9",
        f"wrdata {folder / 'sp.txt'} s_1_1 s_2_1 s_1_2 s_2_2",
        "noise v(rfout) Vp1 lin 1 122e9 122e9",
        f"wrdata {folder / 'noise.txt'} inoise_spectrum",
    ])
    load = "Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50"
    _, figures = lb.run(env, lb.deck(env, load, body), ["gain27_db", "picked"])
    out = lb.trim_figures(table, figures)

    net = rfx.read_sp(folder / "sp.txt")
    f, vn2 = rfx.read_noise(folder / "noise.txt")
    out.update({"s21_db": rfx.gain_db(net, 122e9), "s11_db": rfx.worst_s11_db(net, 122e9, 123e9),
                "nf_db": float(rfx.nf_db(vn2[0]))})
    lb.emit(out)


if __name__ == "__main__":
    try:
        main()
    except (rfx.ExtractionError, lb.spicerun.SpiceRunError, trim.TrimTableError, KeyError) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        sys.exit(1)

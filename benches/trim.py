#---------------------------------------------------------------
# trim.py               the LNA after its production trim
#---------------------------------------------------------------
"""The LNA after its production trim, at one corner and sample.

A search over the eight codes at 27 C and 2.5 V stands in for the model's table until the model
exists, and the bench says so with trim_by_search = 1."""
import sys
from pathlib import Path

import lna122_bench as lb
from lna122_bench import rfx


def main():
    env = lb.environment()
    folder = Path(env["SIGNOFF_DIR"])
    body = "\n".join([
        lb.pick_code_control(),
        lb.measure_setup(env),
        "echo \"picked = $bestcode\"",
        "sp lin 11 122e9 123e9",
        f"wrdata {folder / 'sp.txt'} s_1_1 s_2_1 s_1_2 s_2_2",
        "noise v(rfout) Vp1 lin 1 122e9 122e9",
        f"wrdata {folder / 'noise.txt'} inoise_spectrum",
    ])
    load = "Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50"
    expect = [f"gain27_code{c}" for c in lb.CODES] + ["picked"]
    _, figures = lb.run(env, lb.deck(env, load, body), expect)
    pick = lb.pick_figures(figures)
    if pick["code"] != int(figures["picked"]):
        raise SystemExit(f"the code picked in ngspice ({figures['picked']}) is not the nearest to G_t ({pick['code']})")
    net = rfx.read_sp(folder / "sp.txt")
    f, vn2 = rfx.read_noise(folder / "noise.txt")
    out = dict(pick)
    out.update({"trim_by_search": 1, "s21_db": rfx.gain_db(net, 122e9), "s11_db": rfx.worst_s11_db(net, 122e9, 123e9),
                "nf_db": float(rfx.nf_db(vn2[0]))})
    lb.emit(out)


if __name__ == "__main__":
    try:
        main()
    except (rfx.ExtractionError, lb.spicerun.SpiceRunError, KeyError) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        sys.exit(1)

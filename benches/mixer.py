#---------------------------------------------------------------
# mixer.py              voltage gain into the mixer input
#---------------------------------------------------------------
"""Voltage gain from the input pad into the mixer input, at the code that the trim picks.

vgain_db is 20 log |v(rfout) / v(rfin)| at 122 GHz with rfout loaded by 100 ohm (rppd) parallel to
30 fF (cap_cmim)."""
import sys

import lna122_bench as lb
from lna122_bench import rfx, trim

# The two bench resistors connect either the tester's port or the mixer load to rfout: 1 mohm is
# a wire and 1 Tohm is open. They belong to the test set-up, not to the chip.
LOAD = """\
.param rport=1e-3 rmixer=1e12
Vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
Rport rfout p2 {rport}
Rmixer rfout mx {rmixer}
XRmx mx 0 0 rppd w=4e-6 l=1.27e-6 b=0
XCmx mx 0 cap_cmim w=4.4e-6 l=4.4e-6"""


def main():
    env = lb.environment()
    table = trim.load_table()
    body = "\n".join([
        lb.tester_control(table),
        lb.measure_setup(env, params=[("rport", "1e12"), ("rmixer", "1e-3")]),
        "ac lin 1 122e9 122e9",
        "let av = db(v(rfout)/v(rfin))",
        "echo \"vgain_db = $&av\"",
    ])
    _, figures = lb.run(env, lb.deck(env, LOAD, body), ["gain27_db", "picked", "vgain_db"])
    code = lb.checked_pick(table, figures)
    lb.emit({"code": code, "vgain_db": figures["vgain_db"]})


if __name__ == "__main__":
    try:
        main()
    except (rfx.ExtractionError, lb.spicerun.SpiceRunError, trim.TrimTableError, KeyError) as exc:
        print(f"mixer: {exc}", file=sys.stderr)
        sys.exit(1)

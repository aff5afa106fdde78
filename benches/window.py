#---------------------------------------------------------------
# window.py             S21 against trim code at 27 C
#---------------------------------------------------------------
"""The trim window at one corner and sample: S21 at 122 GHz and 2.5 V for each code at 27 C, and at
-40 and 85 C for the trim table's generator."""
import sys

import lna122_bench as lb
from lna122_bench import rfx, trim

TEMPS = {"gain27": trim.TRIM_TEMP, "gaincold": -40.0, "gainhot": 85.0}


def control():
    lines = [f"alterparam vdd={trim.TRIM_VDD}"]
    for code in trim.CODES:
        for name, temp in TEMPS.items():
            lines += [f"alterparam code={code}", "reset", f"option temp={temp}",
                      f"sp lin 1 {trim.TRIM_FREQ:g} {trim.TRIM_FREQ:g}",
                      "let g = db(s_2_1)", f"echo \"{name}_code{code} = $&g\""]
    return "\n".join(lines)


def summary(figures):
    """depth_db (code 0 less code 7), step_max_db (largest step between neighbours) and the
    reset code's gain, all at 27 C."""
    gains = [figures[f"gain27_code{c}"] for c in trim.CODES]
    steps = [gains[c] - gains[c + 1] for c in trim.CODES[:-1]]
    return {"depth_db": gains[0] - gains[-1],
            "step_max_db": max(abs(s) for s in steps),
            "reset_code": trim.RESET_CODE,
            "gain_reset_db": gains[trim.RESET_CODE]}


def main():
    env = lb.environment()
    load = "Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50"
    expect = [f"{name}_code{c}" for c in trim.CODES for name in TEMPS]
    _, figures = lb.run(env, lb.deck(env, load, control()), expect)
    out = {name: figures[name] for name in expect}
    out.update(summary(figures))
    lb.emit(out)


if __name__ == "__main__":
    try:
        main()
    except (rfx.ExtractionError, lb.spicerun.SpiceRunError, KeyError) as exc:
        print(f"window: {exc}", file=sys.stderr)
        sys.exit(1)

#---------------------------------------------------------------
# model.py              model S21 against the transistors
#---------------------------------------------------------------
"""The model's S21 at 122 GHz against the transistors', at the code that the production trim
picks, at the row's temperature and supply."""
import json
import sys
from pathlib import Path

# model_blocks sets one BLAS thread, so it is imported before numpy loads
import model_blocks as blocks
import lna122_bench as lb
from lna122_bench import rfx, trim
from model import lna122_model as lm


def transistors(env, table):
    """The trim bench's run: the tester's pick, then S21 and NF at the row's temperature."""
    folder = Path(env["SIGNOFF_DIR"])
    body = "\n".join([
        lb.tester_control(table),
        lb.measure_setup(env),
        f"sp lin 1 {rfx.F122:g} {rfx.F122:g}",
        "let g = db(s_2_1)",
        "echo \"transistor_s21_db = $&g\"",
        f"noise v(rfout) Vp1 lin 1 {rfx.F122:g} {rfx.F122:g}",
        f"wrdata {folder / 'noise.txt'} inoise_spectrum",
    ])
    load = "Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50"
    _, figures = lb.run(env, lb.deck(env, load, body), ["gain27_db", "picked", "transistor_s21_db"])
    code = lb.checked_pick(table, figures)
    _, vn2 = rfx.read_noise(folder / "noise.txt")
    return code, figures["gain27_db"], figures["transistor_s21_db"], float(rfx.nf_db(vn2[0]))


def main():
    env = lb.environment()
    folder = Path(env["SIGNOFF_DIR"])
    temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    table = trim.load_table()

    code, gain27, s21_transistors, nf_transistors = transistors(env, table)

    # model at that code: currents from its own bias law, stages fitted at this corner
    model, quality = blocks.corner_model(env, vdd)
    (folder / "model_fit.json").write_text(json.dumps(model.data) + "\n")
    currents = model.stage_currents(code, temp)
    s21, nf = model.lna(temp, *currents)

    # the transistors' operating point at the same code, for the law's error
    operating = blocks.run_currents(env, [("trimmed", code, temp, vdd)])["trimmed"]
    errors = [100 * (law - op) / op for law, op in zip(currents, operating)]

    lb.emit({
        "code": code,
        "gain27_db": gain27,
        "stage1_ma": currents[0] * 1e3,
        "stage2_ma": currents[1] * 1e3,
        "stage1_op_ma": operating[0] * 1e3,
        "stage2_op_ma": operating[1] * 1e3,
        "current_error_pct": max(errors, key=abs),
        "mirror_ratio1": model.mirror_ratio(1),
        "mirror_ratio2": model.mirror_ratio(3),
        "model_s21_db": float(s21[0]),
        "transistor_s21_db": s21_transistors,
        "gain_error_db": lm.gain_error_db(s21[0], s21_transistors),
        "model_nf_db": float(nf[0]),
        "transistor_nf_db": nf_transistors,
        "fit_rms_pct": 100 * max(quality.values()),
    })


if __name__ == "__main__":
    try:
        main()
    except (rfx.ExtractionError, lb.spicerun.SpiceRunError, trim.TrimTableError, lm.ModelError, KeyError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)

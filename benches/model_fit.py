#---------------------------------------------------------------
# model_fit.py          one corner's model for make model-fits
#---------------------------------------------------------------
"""One corner's fitted model at 2.5 V, its bias laws included, written to model_fit.json in the
run folder for make model-fits."""
import json
import sys
from pathlib import Path

# model_blocks sets one BLAS thread, so it is imported before numpy loads
import model_blocks as blocks
import lna122_bench as lb
from lna122_bench import rfx, trim
from model import lna122_model as lm


def main():
    env = lb.environment()
    folder = Path(env["SIGNOFF_DIR"])

    model, quality = blocks.corner_model(env, trim.TRIM_VDD)
    (folder / "model_fit.json").write_text(json.dumps(model.data) + "\n")

    ic1, ic3 = model.stage_currents(0, trim.TRIM_TEMP)
    lb.emit({
        "stage1_code0_ma": ic1 * 1e3,
        "stage2_code0_ma": ic3 * 1e3,
        "mirror_ratio1": model.mirror_ratio(1),
        "mirror_ratio2": model.mirror_ratio(3),
        "model_gain27_code0_db": model.s21_db(trim.TRIM_TEMP, ic1, ic3),
        "fit_rms_pct": 100 * max(quality.values()),
    })


if __name__ == "__main__":
    try:
        main()
    except (rfx.ExtractionError, lb.spicerun.SpiceRunError, lm.ModelError, KeyError) as exc:
        print(f"model_fit: {exc}", file=sys.stderr)
        sys.exit(1)

#---------------------------------------------------------------
# model_spread.py       make model-spread: S21 and NF from the model
#---------------------------------------------------------------
"""make model-spread: S21 and NF at 122 GHz and 2.5 V against stage current and temperature at
slow, tt and fast, from the committed model fits, into build/model_spread."""
import os
import sys

for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import lna122_model as lm  # noqa: E402
from model import trim  # noqa: E402

FITS = ROOT / "model/lna122_fits.json"
OUT = ROOT / "build/model_spread"
CORNERS = ("slow", "tt", "fast")
TEMPS = (-40.0, 27.0, 85.0)
SWEEP_POINTS = 9


def by_code(models):
    """{(corner, temp, code): (ic1, ic3, s21, nf)}."""
    out = {}
    for corner in CORNERS:
        model = models[corner]
        for temp in TEMPS:
            for code in trim.CODES:
                ic1, ic3 = model.stage_currents(code, temp)
                s21, nf = model.lna(temp, ic1, ic3)
                out[(corner, temp, code)] = (ic1, ic3, float(s21[0]), float(nf[0]))
    return out


def trimmed(models, table, rows):
    """{corner: (code, {temp: s21})} of each corner's nominal die after the table's pick."""
    out = {}
    for corner in CORNERS:
        code = trim.code_for_gain(table, rows[(corner, trim.TRIM_TEMP, table.reset_code)][2])
        out[corner] = (code, {temp: rows[(corner, temp, code)][2] for temp in TEMPS})
    return out


def current_sweep(models):
    """{(corner, temp): [(ic3, s21, nf)]} over the fitted currents of stage 2, with stage 1 at
    its code-0 current."""
    out = {}
    for corner in CORNERS:
        model = models[corner]
        for temp in TEMPS:
            ic1, _ = model.stage_currents(0, temp)
            fitted = np.exp(model.laws[3][temp]["ln_ic"])
            rows = []
            for ic3 in np.geomspace(fitted.min(), fitted.max(), SWEEP_POINTS):
                s21, nf = model.lna(temp, ic1, ic3)
                rows.append((float(ic3), float(s21[0]), float(nf[0])))
            out[(corner, temp)] = rows
    return out


def report(data, rows, after, sweep):
    lines = [f"# lna122 model spread (make model-spread), fits of revision {data.get('revision', 'unknown')}", "",
             "S21 and NF at 122 GHz and 2.5 V by code, from the model (2.5 V fits).", "",
             "| corner | temp (C) | code | stage 1 (mA) | stage 2 (mA) | S21 (dB) | NF (dB) |",
             "|---|---|---|---|---|---|---|"]
    for (corner, temp, code), (ic1, ic3, s21, nf) in rows.items():
        lines.append(f"| {corner} | {temp:g} | {code} | {ic1 * 1e3:.2f} | {ic3 * 1e3:.2f} | {s21:.2f} | {nf:.2f} |")
    lines += ["", "Spread of S21 over slow, tt and fast at each code (no trim).", "",
              "| temp (C) | code | least S21 (dB) | most S21 (dB) | spread (dB) | worst NF (dB) |",
              "|---|---|---|---|---|---|"]
    for temp in TEMPS:
        for code in trim.CODES:
            values = [rows[(c, temp, code)] for c in CORNERS]
            s21 = [v[2] for v in values]
            lines.append(f"| {temp:g} | {code} | {min(s21):.2f} | {max(s21):.2f} | {max(s21) - min(s21):.2f} "
                         f"| {max(v[3] for v in values):.2f} |")
    lines += ["", "Each corner's nominal die after the committed table's pick, from the model's gain at the reset code.", "",
              "| corner | code | S21 at -40 C (dB) | S21 at 27 C (dB) | S21 at 85 C (dB) |", "|---|---|---|---|---|"]
    for corner, (code, gains) in after.items():
        lines.append(f"| {corner} | {code} | " + " | ".join(f"{gains[t]:.2f}" for t in TEMPS) + " |")
    spreads = {t: max(g[t] for _, g in after.values()) - min(g[t] for _, g in after.values()) for t in TEMPS}
    lines += ["", "Spread of those dies: " + ", ".join(f"{spreads[t]:.2f} dB at {t:g} C" for t in TEMPS) + ".",
              "", "S21 against stage 2's current over its fitted range, stage 1 at its code-0 current.", "",
              "| corner | temp (C) | stage 2 (mA) | S21 (dB) | NF (dB) |", "|---|---|---|---|---|"]
    for (corner, temp), values in sweep.items():
        for ic3, s21, nf in values[::2]:
            lines.append(f"| {corner} | {temp:g} | {ic3 * 1e3:.2f} | {s21:.2f} | {nf:.2f} |")
    return "\n".join(lines) + "\n"


def plot(sweep, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for (corner, temp), values in sweep.items():
        ic3 = [v[0] * 1e3 for v in values]
        style = {"slow": "-", "tt": "--", "fast": ":"}[corner]
        color = {-40.0: "tab:blue", 27.0: "tab:green", 85.0: "tab:red"}[temp]
        axes[0].plot(ic3, [v[1] for v in values], style, color=color, label=f"{corner} {temp:g} C")
        axes[1].plot(ic3, [v[2] for v in values], style, color=color)
    axes[0].set_ylabel("S21 (dB)")
    axes[1].set_ylabel("NF (dB)")
    for ax in axes:
        ax.set_xlabel("stage 2 current (mA)")
        ax.grid(True)
    axes[0].legend(fontsize=6)
    fig.suptitle("lna122 model at 122 GHz, stage 1 at code 0 (make model-spread)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


def main():
    try:
        models, data = lm.load_fits(FITS)
        missing = [c for c in CORNERS if c not in models]
        if missing:
            raise lm.ModelError(f"{FITS}: no fits of {', '.join(missing)}")
        table = trim.load_table()
        rows = by_code(models)
        after = trimmed(models, table, rows)
        sweep = current_sweep(models)
    except (lm.ModelError, trim.TrimTableError) as exc:
        raise SystemExit(f"model-spread: {exc}")
    OUT.mkdir(parents=True, exist_ok=True)
    text = report(data, rows, after, sweep)
    (OUT / "spread.md").write_text(text)
    plot(sweep, OUT / "spread.png")
    print(text)


if __name__ == "__main__":
    main()

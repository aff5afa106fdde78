#---------------------------------------------------------------
# sim.py                the main job: the LNA at tt
#---------------------------------------------------------------
"""make sim: the LNA at tt, 27 C, 2.5 V and the reset code, with a plot of S21, S11 and NF.

The core is the extracted one that signoff judges (make sim), or its schematic (make sim
VIEW=schematic)."""
import argparse
import glob
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.lna122_bench import fixture, levels_above_core  # noqa: E402
from model import rfx, spicerun  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
HEADER = f"""* tt, 27 C, 2.5 V
.lib {KIT}/models/cornerMOSlv.lib mos_tt
.lib {KIT}/models/cornerRES.lib res_typ
.lib {KIT}/models/cornerCAP.lib cap_typ
.lib {KIT}/models/cornerHBT.lib hbt_typ
.temp 27
.param vdd=2.5 vdig=1.2 code=3
"""


EXTRACTED = ROOT / "build/extracted/lna122_core.spice"
VIEWS = {
    "extracted": "extracted core (capacitance only) with its drawn leads and networks",
    "schematic": "schematic core with its drawn leads and networks",
}


def circuit(view):
    """Deck lines of the chip in its fixture, with the core of the chosen view."""
    if view == "schematic":
        return f".include {ROOT}/benches/lna122_fixture.spice"
    if not EXTRACTED.is_file():
        raise spicerun.SpiceRunError(f"{EXTRACTED} is missing: run signoff extract signoff/lna122_core.toml")
    return "\n".join([f".include {EXTRACTED}", levels_above_core(), fixture()])


def main(view):
    out = ROOT / "build/sim"
    out.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck", f"setcs sourcepath = ( $sourcepath {ROOT} )"]
    init += [f"osdi {p}" for p in sorted(glob.glob(str(KIT / "osdi/*.osdi")))]
    (out / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = HEADER + circuit(view) + f"""
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.control
op
let pw = -i(Vcc)*v(vsup)*1000
echo "power_mw = $&pw"
sp lin 81 100e9 140e9
wrdata {out}/band.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 300 1e9 300e9
wrdata {out}/wide.txt s_1_1 s_2_1 s_1_2 s_2_2
noise v(rfout) Vp1 lin 81 100e9 140e9
setplot previous
wrdata {out}/noise.txt inoise_spectrum
.endc
.end
"""
    (out / "sim.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out), PDK="ihp-sg13g2")
    _, figures = spicerun.run(out / "sim.sp", out, expect=["power_mw"], env=env)
    band = rfx.read_sp(out / "band.txt")
    f, vn2 = rfx.read_noise(out / "noise.txt")
    nf = rfx.nf_db(vn2)
    mu, mu_f = rfx.mu_min(rfx.read_sp(out / "wide.txt"))
    i122 = int(np.argmin(abs(f - 122e9)))
    print(f"view = {VIEWS[view]}")
    print(f"s21_db = {rfx.gain_db(band, 122e9):.3f}")
    print(f"nf_db = {float(nf[i122]):.3f}")
    print(f"s11_db = {rfx.worst_s11_db(band, 122e9, 123e9):.3f}")
    print(f"mu_min = {mu:.4f} (at {mu_f / 1e9:.0f} GHz)")
    print(f"power_mw = {figures['power_mw']:.2f}")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=100)
    ax.plot(band.f / 1e9, rfx.db20(band.s[:, 1, 0]), label="S21 (dB)")
    ax.plot(band.f / 1e9, rfx.db20(band.s[:, 0, 0]), label="S11 (dB)")
    ax.plot(f / 1e9, nf, label="NF (dB)")
    ax.axvspan(122, 123, color="0.9")
    ax.set_xlabel("frequency (GHz)")
    ax.set_title(f"lna122, {VIEWS[view]}\ntt 27 C 2.5 V, code 3 (make sim)", fontsize=9)
    ax.grid(True)
    ax.legend()
    fig.tight_layout()
    fig.savefig(ROOT / "doc/lna122_tt.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--view", choices=sorted(VIEWS), default="extracted")
    try:
        main(parser.parse_args().view)
    except (rfx.ExtractionError, spicerun.SpiceRunError) as exc:
        print(f"sim: {exc}", file=sys.stderr)
        sys.exit(1)

#---------------------------------------------------------------
# corners.py            model headers for runs outside signoff
#---------------------------------------------------------------
"""Model headers for the design-time searches and sweeps that run ngspice directly.

The three corners repeat signoff/lna122.limits.toml; the crossings mix the passives' corners
with the transistors' the other way round."""
import os
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# corner: MOS, resistors, capacitors, HBT, vdig
LIBS = {"tt":          ("mos_tt", "res_typ", "cap_typ", "hbt_typ", 1.2),
        "slow":        ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 1.08),
        "fast":        ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", 1.32),
        "hbt_fast_rc_slow": ("mos_ff", "res_wcs", "cap_wcs", "hbt_bcs", 1.32),
        "hbt_slow_rc_fast": ("mos_ss", "res_bcs", "cap_bcs", "hbt_wcs", 1.08)}


def header(corner, temp, vdd):
    """.lib lines, temperature and supplies of one corner."""
    mos, res, cap, hbt, vdig = LIBS[corner]
    models = KIT / "models"
    return "\n".join([f"* {corner} {temp} C {vdd} V",
                      f".lib {models}/cornerMOSlv.lib {mos}", f".lib {models}/cornerRES.lib {res}",
                      f".lib {models}/cornerCAP.lib {cap}", f".lib {models}/cornerHBT.lib {hbt}",
                      f".temp {temp}", f".param vdd={vdd} vdig={vdig}"])


def write_spiceinit(folder):
    """One thread a run and the kit's compiled models, for SPICE_USERINIT_DIR=folder."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {p}" for p in sorted((KIT / "osdi").glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")

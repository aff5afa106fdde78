#---------------------------------------------------------------
# loop_post.py          loop product at the stage junction
#---------------------------------------------------------------
"""Largest loop product at c2 over 1-300 GHz and its encirclements of 1."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop  # noqa: E402
from model.rfx import ExtractionError  # noqa: E402

try:
    f, z_back, z_fwd = loop.read_split(Path(os.environ["SIGNOFF_DIR"]) / "loop.txt")
    product = loop.loop_product(z_back, z_fwd)
    count = loop.encirclements(f, product)
    peak, peak_f = loop.largest(f, product)
except (KeyError, ExtractionError) as exc:
    print(f"loop post: {exc}", file=sys.stderr)
    sys.exit(1)
print(f"loop_max_mag = {peak:.6g}")
print(f"loop_max_at_ghz = {peak_f / 1e9:.6g}")
print(f"loop_encirclements = {count}")

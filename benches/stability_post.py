#---------------------------------------------------------------
# stability_post.py     least mu, gain peak and slope
#---------------------------------------------------------------
"""Least Edwards-Sinsky mu over the stability deck's sweep, and where S21 peaks."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import rfx  # noqa: E402

try:
    net = rfx.read_sp(Path(os.environ["SIGNOFF_DIR"]) / "sp.txt")
    value, freq = rfx.mu_min(net)
    peak_f, peak_db = rfx.gain_peak(net)
    slope = rfx.gain_slope(net)
except (KeyError, rfx.ExtractionError) as exc:
    print(f"stability post: {exc}", file=sys.stderr)
    sys.exit(1)
print(f"mu_min = {value:.6g}")
print(f"mu_min_at_ghz = {freq / 1e9:.6g}")
print(f"peak_ghz = {peak_f / 1e9:.6g}")
print(f"peak_s21_db = {peak_db:.6g}")
print(f"slope_db_per_ghz = {slope:.6g}")

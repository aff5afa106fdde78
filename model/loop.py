#---------------------------------------------------------------
# loop.py               loop product at a parted stage junction
#---------------------------------------------------------------
"""Loop product of the reflections looking both ways from a node, and its encirclements of 1."""

import math

import numpy as np

from model.rfx import Z_REF, ExtractionError, read_wrdata

MAX_TURN_DEG = 30.0             # widest turn of L - 1 between neighbouring points


def read_split(path):
    """(f, z_back, z_fwd) from `wrdata FILE zback zfwd`, two complex impedances in ohm."""
    f, values = read_wrdata(path, 2)
    return f, values[:, 0], values[:, 1]


def reflection(z, z0=Z_REF):
    return (np.asarray(z) - z0) / (np.asarray(z) + z0)


def loop_product(z_back, z_fwd, z0=Z_REF):
    """L = gamma_back * gamma_fwd. L = 1 exactly where z_back + z_fwd = 0, whatever z0."""
    return reflection(z_back, z0) * reflection(z_fwd, z0)


def largest(f, loop):
    """(|L|, f) at the point of the largest |L|."""
    i = int(np.argmax(np.abs(loop)))
    return float(abs(loop[i])), float(f[i])


def encirclements(f, loop):
    """Net clockwise encirclements of 1 by L over the sweep and its mirror image at negative
    frequency, L(-f) = conj(L(f)): the Nyquist count, so a junction that oscillates at a
    frequency inside the sweep gives 2 (a conjugate pair).

    The two ends are joined to their mirror images by straight lines. That join is only
    trusted where it stays left of 1, so an end with Re L > 1 raises. The count is also
    refused where L - 1 turns by more than MAX_TURN_DEG between neighbouring points, since
    the sweep may then have stepped over a turn round 1.
    """
    f = np.asarray(f, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(loop) < 2 or len(f) != len(loop):
        raise ExtractionError("the loop needs at least two points, one for each frequency")
    if not np.all(np.isfinite(loop)):
        raise ExtractionError("the loop holds nan or inf")
    for end in (0, -1):
        if loop[end].real > 1:
            raise ExtractionError(
                f"L = {loop[end]:.3g} at {f[end] / 1e9:g} GHz lies right of 1 at the end of "
                f"the sweep, so the count depends on the loop beyond it")
    w = loop - 1
    if np.min(np.abs(w)) < 1e-9:
        raise ExtractionError("L passes through 1")

    turn = np.degrees(np.abs(np.angle(w[1:] / w[:-1])))
    i = int(np.argmax(turn))
    if turn[i] > MAX_TURN_DEG:
        raise ExtractionError(
            f"L - 1 turns by {turn[i]:.0f} degrees between {f[i] / 1e9:g} and "
            f"{f[i + 1] / 1e9:g} GHz (at most {MAX_TURN_DEG:g}): the sweep is too coarse")

    # mirror from the top down, then the sweep, then back to the start
    contour = np.concatenate([np.conj(w[::-1]), w, np.conj(w[-1:])])
    winding = np.sum(np.angle(contour[1:] / contour[:-1])) / (2 * math.pi)
    return -int(round(winding))

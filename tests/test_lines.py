#---------------------------------------------------------------
# test_lines.py         tests of the 2-D line model
#---------------------------------------------------------------
import math
import time

import numpy as np
import pytest
from scipy.constants import c as LIGHT, epsilon_0 as EPS0, mu_0 as MU0

from conftest import CASES
from model import lines, wiring

OXIDE = 4.1
HEIGHT = 10.0


def own_stack(thickness_um=0.0, eps_r=OXIDE, top_um=HEIGHT):
    """A strip on one dielectric over a plane; the dielectric ends at top_um."""
    return lines.Stack(layers=(lines.Layer("substrate", 0.0, top_um, eps_r),),
                       strip_bottom_um=HEIGHT, strip_thickness_um=thickness_um,
                       strip_sheet_ohm=0.011, strip_min_width_um=0.1,
                       plane_thickness_um=0.42, plane_sheet_ohm=0.110)


@pytest.fixture(scope="module")
def kit():
    return lines.kit_stack()


# ---------------------------------------------------------------- closed form and exact cases

@pytest.mark.parametrize("ratio", [0.3, 1.0, 3.0])
def test_thin_strip_reproduces_hammerstad_and_jensen(ratio):
    z0, eps_eff = lines.z0_of(ratio * HEIGHT, own_stack())
    z0_closed, eps_closed = wiring.microstrip(ratio * HEIGHT, HEIGHT, 0.0, OXIDE)
    assert abs(z0 / z0_closed - 1) * 100 <= lines.ACCURACY["z0_pct"]
    assert abs(eps_eff / eps_closed - 1) * 100 <= lines.ACCURACY["eps_eff_pct"]


def test_kit_line_has_converged_on_the_grid(kit):
    # a corner cell four times smaller and half the growth per cell
    for width in (2.0, 25.0):
        coarse = lines.z0_of(width, kit)
        fine = lines.z0_of(width, kit, refine=4.0)
        assert abs(coarse[0] / fine[0] - 1) * 100 <= lines.ACCURACY["z0_pct"] / 2
        assert abs(coarse[1] / fine[1] - 1) * 100 <= lines.ACCURACY["eps_eff_pct"] / 2


def moment_c0(width, thickness, height, segments=200):
    """C0 / eps0 of a rectangular strip over a plane in air, by point matching of the charge on
    its outline with its image in the plane."""
    corners = np.array([(-width / 2, height), (width / 2, height),
                        (width / 2, height + thickness), (-width / 2, height + thickness)])
    starts, ends = [], []
    for k in range(4):
        a, b = corners[k], corners[(k + 1) % 4]
        count = max(8, int(segments * np.linalg.norm(b - a) / (2 * (width + thickness))))
        share = (1 - np.cos(np.linspace(0, math.pi, count + 1))) / 2
        points = a + share[:, None] * (b - a)
        starts.append(points[:-1])
        ends.append(points[1:])
    start, end = np.vstack(starts), np.vstack(ends)
    middle = (start + end) / 2
    length = np.linalg.norm(end - start, axis=1)

    # potential at each middle from unit charge density on each segment and its image
    nodes, weights = np.polynomial.legendre.leggauss(8)
    quad = start[:, :, None] + (nodes + 1) / 2 * (end - start)[:, :, None]
    dx = middle[:, None, 0, None] - quad[None, :, 0, :]
    dy = middle[:, None, 1, None] - quad[None, :, 1, :]
    image = np.log(np.hypot(dx, middle[:, None, 1, None] + quad[None, :, 1, :])) @ (weights / 2) * length
    with np.errstate(divide="ignore"):
        direct = np.log(np.hypot(dx, dy)) @ (weights / 2) * length
    own = np.arange(len(length))
    direct[own, own] = length * (np.log(length / 2) - 1)
    charge = np.linalg.solve(image - direct, np.ones(len(length)))
    return 2 * math.pi * np.sum(charge * length)


@pytest.mark.parametrize("width", [3.0, 5.18, 30.0])
def test_thick_strip_in_air_matches_a_moment_method(width):
    # Hammerstad and Jensen's thickness term is 6 % off here, so the thick strip is held to a
    # second method of the same section instead.
    stack = own_stack(thickness_um=3.0, eps_r=1.0)
    z0 = lines.z0_of(width, stack)[0]
    assert z0 == pytest.approx(1 / (LIGHT * EPS0 * moment_c0(width, 3.0, HEIGHT)),
                               rel=lines.ACCURACY["z0_pct"] / 100)


def test_homogeneous_dielectric_gives_its_own_eps():
    stack = own_stack(thickness_um=3.0, top_um=1e6)
    assert lines.z0_of(5.0, stack)[1] == pytest.approx(OXIDE, rel=0.005)


def test_wide_strip_approaches_the_parallel_plate():
    # w/h = 50 in one dielectric, against the plate with its fringe from Palmer ("Capacitance of
    # a parallel-plate capacitor by the Schwartz-Christoffel transformation", 1937) taken with the
    # plane's image: C = eps w/h (1 + 2h/(pi w) (1 + ln(pi w/h)))
    ratio = 50
    z0, eps_eff = lines.z0_of(ratio * HEIGHT, own_stack(top_um=1e6))
    plate = OXIDE * EPS0 * ratio * (1 + 2 / (math.pi * ratio) * (1 + math.log(math.pi * ratio)))
    assert math.sqrt(eps_eff) / (LIGHT * z0) == pytest.approx(plate, rel=0.01)

    # The skin parts of a thick strip tend to R_s / w, the strip's on its lower face. They come
    # from below, because the fringe spreads the current, and w/h = 200 leaves about 4 % of it.
    width = 200 * HEIGHT
    line = lines.solve(width, own_stack(thickness_um=3.0, top_um=1e6))
    for skin, sheet, thickness in ((line.strip_skin_per_m, 0.011, 3.0),
                                   (line.plane_skin_per_m, 0.110, 0.42)):
        surface = math.sqrt(math.pi * MU0 * sheet * thickness * 1e-6)
        assert 0.95 < skin * width * 1e-6 / surface < 1.0


# ---------------------------------------------------------------- kit stack

def test_kit_stack_from_the_technology_file(kit):
    assert kit.strip_bottom_um == pytest.approx(9.73, abs=1e-6)
    assert kit.strip_thickness_um == 3.0
    assert kit.strip_sheet_ohm == 0.011
    assert kit.strip_min_width_um == 2.0
    assert (kit.plane_thickness_um, kit.plane_sheet_ohm) == (0.42, 0.110)
    assert kit.eps_at(11.0) == 4.1 and kit.eps_at(12.9) == 6.6 and kit.eps_at(14.0) == 1.0

    own = lines.kit_stack(CASES / "lines_good.itf")
    assert own.strip_bottom_um == pytest.approx(kit.strip_bottom_um, abs=1e-9)


def test_kit_line_eps_eff_and_loss(kit):
    line = lines.solve(5.18, kit)
    assert line.eps_eff == pytest.approx(3.32, rel=0.03)
    assert 25 <= line.q(122e9) <= 45
    assert line.r_per_m(1e9) < 0.5 * line.r_per_m(122e9)
    assert line.r_per_m(1.0) == pytest.approx(line.r_dc_per_m, rel=1e-6)
    assert line.r_per_m(1e15) == pytest.approx(line.r_skin_per_m * math.sqrt(1e15), rel=0.01)


def test_synthesis_returns_the_width_of_its_z0(kit):
    width = lines.width_for_z0(63.0, kit)
    assert lines.solve(width, kit).z0 == pytest.approx(63.0, rel=0.002)
    per_deg = lines.length_for_deg(1.0, width, stack=kit)
    assert lines.length_for_deg(90.0, width, stack=kit) == pytest.approx(90 * per_deg, rel=1e-12)

    start = time.perf_counter()
    lines.width_for_z0(63.0, kit)
    assert time.perf_counter() - start < 0.1


# ---------------------------------------------------------------- faults

@pytest.mark.parametrize("name, message", [
    ("lines_garbled.itf", "cannot read"),
    ("lines_no_topmetal2.itf", "TopMetal2"),
    ("lines_no_metal1.itf", "Metal1"),
    ("lines_negative.itf", "not a positive number"),
    ("lines_absent.itf", "cannot read"),
])
def test_broken_technology_file_fails(name, message):
    with pytest.raises(ValueError, match=message):
        lines.kit_stack(CASES / name)


def test_widths_outside_the_strip_limits_fail(kit):
    with pytest.raises(ValueError, match="minimum"):
        lines.solve(1.5, kit)
    with pytest.raises(ValueError, match="positive"):
        lines.solve(-5.0, kit)
    with pytest.raises(ValueError, match="narrower"):
        lines.width_for_z0(120.0, kit)
    with pytest.raises(ValueError, match="wider"):
        lines.width_for_z0(20.0, kit)

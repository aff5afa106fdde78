#---------------------------------------------------------------
# test_lines.py         tests of the 2-D line model
#---------------------------------------------------------------
import math
import time

import pytest
from scipy.constants import epsilon_0 as EPS0, mu_0 as MU0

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
    # Finer cells at the corners and half the growth per cell move Z0 and eps_eff by a small
    # part of the stated accuracy.
    coarse = lines.z0_of(5.18, kit)
    growth = lines.GROWTH
    try:
        lines.GROWTH = growth / 2
        fine = lines.z0_of(5.18, kit, scale=4.0)
    finally:
        lines.GROWTH = growth
    assert abs(coarse[0] / fine[0] - 1) * 100 <= lines.ACCURACY["z0_pct"] / 2
    assert abs(coarse[1] / fine[1] - 1) * 100 <= lines.ACCURACY["eps_eff_pct"] / 2


def test_homogeneous_dielectric_gives_its_own_eps():
    stack = own_stack(thickness_um=3.0, top_um=1e6)
    assert lines.z0_of(5.0, stack)[1] == pytest.approx(OXIDE, rel=0.005)


def test_wide_strip_approaches_the_parallel_plate():
    # w/h = 50 in one dielectric, against the plate with its fringe from Palmer ("Capacitance of
    # a parallel-plate capacitor by the Schwartz-Christoffel transformation", 1937) taken with the
    # plane's image: C = eps w/h (1 + 2h/(pi w) (1 + ln(pi w/h)))
    ratio = 50
    width = ratio * HEIGHT
    line = lines.solve(width, own_stack(top_um=1e6))
    plate = OXIDE * EPS0 * ratio * (1 + 2 / (math.pi * ratio) * (1 + math.log(math.pi * ratio)))
    assert line.c_per_m == pytest.approx(plate, rel=0.01)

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
    with pytest.raises(ValueError, match="narrower"):
        lines.width_for_z0(120.0, kit)
    with pytest.raises(ValueError, match="wider"):
        lines.width_for_z0(20.0, kit)

#---------------------------------------------------------------
# lines.py              drawn TopMetal2 lines from a 2-D solve
#---------------------------------------------------------------
"""Z0, eps_eff and loss of a TopMetal2 line over the slotted Metal1 plane, from a quasi-static
finite-difference solve of the kit's cross-section.

The cross-section is read from the kit's parasitic technology file (typical corner) through the
wiring model's reader: every dielectric between the plane's top and the strip, the oxide that
holds the strip up to its top, the nitride over it and air above. Laplace's equation is solved by
finite volumes on a non-uniform rectilinear grid over half the section (the symmetry plane is a
magnetic wall), with the strip at its real thickness, cells graded geometrically from the strip's
corners and a grounded box 100 strip heights out. The capacitance per length with the dielectrics
(C) and in air alone (C0) gives

    eps_eff = C / C0,   Z0 = 1 / (c0 sqrt(C C0)),   L = 1 / (c0^2 C0).

The series resistance has a DC part and a skin part for each conductor:

    strip   R_dc = R_sheet / w             R_skin = R_s / mu0 * dL/dn
    plane   R_dc = R_sheet S / (1 - a)     R_skin = R_s S / (1 - a)

with R_s = sqrt(pi f mu0 rho) and rho = R_sheet * thickness. The strip's skin part follows
Wheeler's incremental inductance rule, dL/dn taken by central differences on the air solve with
every face of the strip receding by half its skin depth at 122 GHz, so the current crowding at
its corners is the solved one. S = int(sigma^2) / (int sigma)^2 is the spread of the plane's
current, which follows the surface charge of the air solve once omega L exceeds R (above about
1 GHz on this stack); on a flat plane Wheeler's rule reduces to R_s S. The slits (open fraction a)
run along the current and raise both plane parts by the metal they remove. Each conductor joins
its two parts as a slab does,

    R(f) = R_dc Re(z coth z),   z = (1 + j) R_skin sqrt(f) / R_dc,

which is R_dc at low f and R_skin sqrt(f) at high f, and the strip's and the plane's R(f) add.
Dielectric loss, radiation, the slits' effect on C and the plane's DC spread below 1 GHz, which
is wider than S gives, are not counted."""

import argparse
import functools
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg
from scipy.constants import c as LIGHT, epsilon_0 as EPS0, mu_0 as MU0

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import wiring  # noqa: E402

ITF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
STRIP = "TopMetal2"
PLANE = "Metal1"
MAX_WIDTH_UM = 40.0
REFERENCE_HZ = 122e9

# Slt.i asks at least 6 % of slits in a Metal1 plate over 35 x 35 um; a drawn plane with more
# open area must pass its own figure to kit_stack.
PLANE_OPEN = 0.06

# The thin strip against Hammerstad and Jensen (eps_r 2.2, 4.1 and 9.8, w/h 0.3 to 3) was at worst
# 0.35 % in Z0 and 0.15 % in eps_eff, and the kit's line moved 0.07 % and 0.02 % on a grid four
# times finer at the corners.
ACCURACY = {"z0_pct": 0.5, "eps_eff_pct": 0.3}


# ---------------------------------------------------------------- cross-section

@dataclass(frozen=True)
class Layer:
    name: str
    bottom_um: float
    top_um: float
    eps_r: float


@dataclass(frozen=True)
class Stack:
    """A strip over a plane, heights from the plane's top; air lies above the last layer."""
    layers: tuple
    strip_bottom_um: float
    strip_thickness_um: float
    strip_sheet_ohm: float
    strip_min_width_um: float
    plane_thickness_um: float
    plane_sheet_ohm: float
    plane_open: float = 0.0
    source: str = ""

    def __post_init__(self):
        where = self.source or "stack"
        for name in ("strip_bottom_um", "strip_sheet_ohm", "strip_min_width_um",
                     "plane_thickness_um", "plane_sheet_ohm"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{where}: {name} = {value} is not a positive number")
        if not (math.isfinite(self.strip_thickness_um) and self.strip_thickness_um >= 0):
            raise ValueError(f"{where}: strip thickness {self.strip_thickness_um} is negative")
        if not 0 <= self.plane_open < 1:
            raise ValueError(f"{where}: plane open fraction {self.plane_open} is not in [0, 1)")
        if not self.layers:
            raise ValueError(f"{where}: no dielectric between the plane and the strip")
        height = 0.0
        for layer in self.layers:
            if abs(layer.bottom_um - height) > 1e-9 or layer.top_um <= layer.bottom_um:
                raise ValueError(f"{where}: layer {layer.name} does not continue the stack at {height} um")
            if not (math.isfinite(layer.eps_r) and layer.eps_r >= 1):
                raise ValueError(f"{where}: layer {layer.name} has eps_r {layer.eps_r}")
            height = layer.top_um
        if self.strip_bottom_um > height:
            raise ValueError(f"{where}: the strip sits above the last dielectric")

    @property
    def strip_top_um(self):
        return self.strip_bottom_um + self.strip_thickness_um

    def eps_at(self, y_um):
        for layer in self.layers:
            if layer.bottom_um <= y_um < layer.top_um:
                return layer.eps_r
        return 1.0


def _strip_min_width(path, where):
    """TopMetal2's WMIN, which the wiring model's reader does not keep."""
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        match = wiring._ENTRY.match(line.split("$", 1)[0].strip())
        if match and match.group(1) == "CONDUCTOR" and match.group(2) == STRIP:
            fields = wiring._fields(match.group(3), f"{where}: line {number}")
            return wiring._positive(fields, "WMIN", f"{where}: line {number}")
    raise ValueError(f"{where}: no conductor {STRIP}")


def kit_stack(itf_path=None, plane_open=PLANE_OPEN):
    """The kit's cross-section of a TopMetal2 strip over the Metal1 plane; any fault raises ValueError."""
    path = Path(itf_path) if itf_path is not None else ITF
    tech = wiring.read_technology(path)
    strip, plane = tech.conductors[STRIP], tech.conductors[PLANE]
    base = plane.top_um

    # dielectrics above the plane
    layers = []
    for layer in tech.dielectrics:
        bottom, top = max(layer.bottom_um, base), layer.top_um
        if top > bottom:
            layers.append(Layer(layer.name, bottom - base, top - base, layer.eps_r))
    if not layers or layers[-1].top_um < strip.top_um - base:
        raise ValueError(f"{path}: {STRIP} is not covered by the dielectrics")

    return Stack(layers=tuple(layers),
                 strip_bottom_um=strip.bottom_um - base,
                 strip_thickness_um=strip.thickness_um,
                 strip_sheet_ohm=strip.sheet_ohm,
                 strip_min_width_um=_strip_min_width(path, str(path)),
                 plane_thickness_um=plane.thickness_um,
                 plane_sheet_ohm=plane.sheet_ohm,
                 plane_open=plane_open,
                 source=str(path))


@functools.lru_cache(maxsize=4)
def _default_stack():
    return kit_stack()


def _stack(stack):
    return _default_stack() if stack is None else stack


# ---------------------------------------------------------------- grid

# cell size at the strip's corners over the smallest feature, growth per cell, box size
FINE = 1 / 96
GROWTH = 0.1
BOX = 100.0


def _axis(keys, foci, fine, growth, coarse, counts=None):
    """Grid points through every key, graded from the foci; counts fixes the cells per segment."""
    keys = np.asarray(keys, dtype=float)
    foci = np.asarray(foci, dtype=float)
    points, made = [keys[0]], []
    for k, (a, b) in enumerate(zip(keys[:-1], keys[1:])):
        # samples crowd geometrically at the foci so that the count of cells is exact there
        near = fine * np.geomspace(1e-3, 1e6, 200)
        x = np.concatenate([np.linspace(a, b, 200)] + [f + near for f in foci] + [f - near for f in foci])
        x = np.unique(np.clip(x, a, b))
        distance = np.min(np.abs(x[:, None] - foci[None, :]), axis=1)
        density = 1 / np.minimum(coarse, fine + growth * distance)
        cumulative = np.concatenate(([0.0], np.cumsum((density[1:] + density[:-1]) / 2 * np.diff(x))))
        n = counts[k] if counts is not None else max(2, int(math.ceil(cumulative[-1])))
        made.append(n)
        inner = np.interp(np.linspace(0, cumulative[-1], n + 1)[1:-1], cumulative, x)
        points.extend(inner)
        points.append(b)
    return np.array(points), tuple(made)


@dataclass(frozen=True)
class _Geometry:
    """The solved section: half the strip's width, its bottom and top, the dielectric interfaces."""
    half_width: float
    bottom: float
    top: float
    interfaces: tuple
    eps: tuple              # eps_r of each interval between interfaces, then air


def _grids(geometry, refine, dielectric=True, nominal=None):
    """x and y grids, and the spacing that a moved section must keep (nominal).

    refine divides the corner cell by itself and the growth per cell by its root."""
    if nominal is None:
        thickness = geometry.top - geometry.bottom
        feature = min(geometry.half_width, geometry.bottom, thickness if thickness > 0 else geometry.bottom)
        fine, growth = FINE * feature / refine, GROWTH / math.sqrt(refine)
        far, counts = BOX * geometry.top, (None, None)
    else:
        fine, growth, far, counts = nominal
    coarse = far / 8

    x_keys = [0.0, geometry.half_width, geometry.half_width + far]
    x, x_counts = _axis(x_keys, [geometry.half_width], fine, growth, coarse, counts[0])

    inside = [i for i in geometry.interfaces if i < geometry.top + far] if dielectric else []
    y_keys = sorted({0.0, geometry.bottom, geometry.top, *inside, geometry.top + far})
    foci = [geometry.bottom, geometry.top]
    y, y_counts = _axis(y_keys, foci, fine, growth, coarse, counts[1])
    return x, y, (fine, growth, far, (x_counts, y_counts))


# ---------------------------------------------------------------- field solve

def _solve_field(geometry, x, y, dielectric):
    """Half-section capacitance over eps0 and the plane's charge per node, for a strip at 1 V."""
    nx, ny = len(x), len(y)
    dx, dy = np.diff(x), np.diff(y)
    ymid = (y[:-1] + y[1:]) / 2

    # permittivity of each cell row
    if dielectric:
        edges = np.asarray(geometry.interfaces)
        eps_y = np.asarray(geometry.eps)[np.searchsorted(edges, ymid, side="right") - 1]
    else:
        eps_y = np.ones(ny - 1)
    eps = np.broadcast_to(eps_y[None, :], (nx - 1, ny - 1))

    # conductances of the x and y edges from the half cells on either side
    gx = np.zeros((nx - 1, ny))
    gx[:, 1:] += eps * dy[None, :] / 2
    gx[:, :-1] += eps * dy[None, :] / 2
    gx /= dx[:, None]
    gy = np.zeros((nx, ny - 1))
    gy[1:, :] += eps * dx[:, None] / 2
    gy[:-1, :] += eps * dx[:, None] / 2
    gy /= dy[None, :]

    # node matrix
    index = np.arange(nx * ny).reshape(nx, ny)
    a = np.concatenate((index[:-1, :].ravel(), index[:, :-1].ravel()))
    b = np.concatenate((index[1:, :].ravel(), index[:, 1:].ravel()))
    g = np.concatenate((gx.ravel(), gy.ravel()))
    n = nx * ny
    diagonal = np.bincount(a, g, n) + np.bincount(b, g, n)
    matrix = sparse.coo_matrix((np.concatenate((-g, -g, diagonal)),
                                (np.concatenate((a, b, np.arange(n))),
                                 np.concatenate((b, a, np.arange(n))))), shape=(n, n)).tocsr()

    # strip at 1 V, plane and box at 0
    tol = 1e-9 * geometry.top
    strip = ((x[:, None] <= geometry.half_width + tol)
             & (y[None, :] >= geometry.bottom - tol) & (y[None, :] <= geometry.top + tol))
    grounded = np.zeros((nx, ny), dtype=bool)
    grounded[:, 0] = grounded[:, -1] = grounded[-1, :] = True
    fixed = (strip | grounded).ravel()
    free = ~fixed

    potential = strip.ravel().astype(float)
    rhs = -matrix[free][:, fixed] @ potential[fixed]
    potential[free] = sparse_linalg.spsolve(matrix[free][:, free].tocsc(), rhs)

    # charges
    charge = matrix @ potential
    strip_charge = charge[strip.ravel()].sum()
    plane_charge = -charge.reshape(nx, ny)[:, 0]
    return float(strip_charge), plane_charge


def _geometry(width_um, stack, strip_recess=0.0):
    vertical = strip_recess if stack.strip_thickness_um > 0 else 0.0
    return _Geometry(half_width=width_um / 2 - strip_recess,
                     bottom=stack.strip_bottom_um + vertical,
                     top=stack.strip_top_um - vertical,
                     interfaces=(0.0,) + tuple(layer.top_um for layer in stack.layers),
                     eps=tuple(layer.eps_r for layer in stack.layers) + (1.0,))


def _spread(x, plane_charge):
    """S = int(sigma^2) / (int sigma)^2 over the whole plane, in 1/um, from the half section."""
    dual = np.zeros(len(x))
    dual[:-1] += np.diff(x) / 2
    dual[1:] += np.diff(x) / 2
    inner = slice(0, len(x) - 1)
    q, d = plane_charge[inner], dual[inner]
    return float(np.sum(q ** 2 / d) / (2 * np.sum(q) ** 2))


def skin_depth_um(sheet_ohm, thickness_um, f_hz):
    rho = sheet_ohm * thickness_um * 1e-6
    return math.sqrt(rho / (math.pi * f_hz * MU0)) * 1e6


def _surface_ohm(sheet_ohm, thickness_um):
    """R_s at 1 Hz, sqrt(pi mu0 rho)."""
    return math.sqrt(math.pi * MU0 * sheet_ohm * thickness_um * 1e-6)


@functools.lru_cache(maxsize=512)
def _capacitances(width_um, stack, refine=1.0):
    """(C, C0) in F/m."""
    geometry = _geometry(width_um, stack)
    x, y, _ = _grids(geometry, refine)
    c = 2 * EPS0 * _solve_field(geometry, x, y, True)[0]
    c0 = 2 * EPS0 * _solve_field(geometry, x, y, False)[0]
    return c, c0


@functools.lru_cache(maxsize=512)
def _losses(width_um, stack, refine=1.0):
    """(strip R_dc, plane R_dc, strip R_skin at 1 Hz, plane R_skin at 1 Hz), ohm/m."""
    if stack.strip_thickness_um <= 0:
        raise ValueError(f"{stack.source or 'stack'}: a strip without thickness has no resistance")
    geometry = _geometry(width_um, stack)
    x, y, nominal = _grids(geometry, refine, dielectric=False)
    spread = _spread(x, _solve_field(geometry, x, y, False)[1]) * 1e6

    # The moved sections keep the nominal spacing and cell counts, so that the difference in L
    # is the strip's recession and not a change of grid.
    def inductance(recess):
        moved = _geometry(width_um, stack, strip_recess=recess)
        mx, my, _ = _grids(moved, refine, dielectric=False, nominal=nominal)
        return 1 / (LIGHT ** 2 * 2 * EPS0 * _solve_field(moved, mx, my, False)[0])

    # strip's skin part
    step = skin_depth_um(stack.strip_sheet_ohm, stack.strip_thickness_um, REFERENCE_HZ) / 2
    slope = (inductance(step) - inductance(-step)) / (2 * step * 1e-6)
    strip_skin = _surface_ohm(stack.strip_sheet_ohm, stack.strip_thickness_um) / MU0 * slope

    # the plane is flat, where Wheeler's rule is R_s S
    open_share = 1 / (1 - stack.plane_open)
    plane_skin = _surface_ohm(stack.plane_sheet_ohm, stack.plane_thickness_um) * spread * open_share

    # DC parts
    strip_dc = stack.strip_sheet_ohm / (width_um * 1e-6)
    plane_dc = stack.plane_sheet_ohm * spread * open_share
    return strip_dc, plane_dc, strip_skin, plane_skin


# ---------------------------------------------------------------- lines

def _slab(r_dc, r_skin, f_hz):
    """R_dc Re(z coth z) with z = (1 + j) R_skin sqrt(f) / R_dc."""
    f = np.asarray(f_hz, dtype=float)
    z = (1 + 1j) * r_skin * np.sqrt(f) / r_dc
    small = np.abs(z) < 1e-3
    safe = np.where(small, 1.0, z)
    value = np.where(small, 1.0 + 0j, safe / np.tanh(safe))
    return r_dc * value.real


@dataclass(frozen=True)
class Line:
    width_um: float
    z0: float
    eps_eff: float
    c_per_m: float
    l_per_m: float
    strip_dc_per_m: float
    plane_dc_per_m: float
    strip_skin_per_m: float
    plane_skin_per_m: float

    @property
    def r_dc_per_m(self):
        return self.strip_dc_per_m + self.plane_dc_per_m

    @property
    def r_skin_per_m(self):
        return self.strip_skin_per_m + self.plane_skin_per_m

    def r_per_m(self, f_hz):
        """Series R in ohm/m: each conductor's slab law on its DC and skin parts, strip plus plane."""
        total = (_slab(self.strip_dc_per_m, self.strip_skin_per_m, f_hz)
                 + _slab(self.plane_dc_per_m, self.plane_skin_per_m, f_hz))
        return float(total) if np.ndim(total) == 0 else total

    def q(self, f_hz):
        return 2 * math.pi * np.asarray(f_hz) * self.l_per_m / self.r_per_m(f_hz)

    def alpha_db_per_mm(self, f_hz):
        """Conductor loss R / (2 Z0) in dB/mm."""
        return 20 / math.log(10) * self.r_per_m(f_hz) / (2 * self.z0) * 1e-3

    def um_per_deg(self, f_hz=REFERENCE_HZ):
        return 1 / 360 * LIGHT / (f_hz * math.sqrt(self.eps_eff)) * 1e6


def _rounded(width_um):
    width = float(width_um)
    if not (math.isfinite(width) and width > 0):
        raise ValueError(f"width {width_um} um is not a positive number")
    return round(width, 4)


def _drawn(width_um, stack):
    width = _rounded(width_um)
    if width < stack.strip_min_width_um - 1e-9:
        raise ValueError(f"width {width} um is below the strip's minimum of {stack.strip_min_width_um} um")
    return width


def solve(width_um, stack=None):
    """The line of that strip width on the stack (the kit's by default)."""
    stack = _stack(stack)
    width = _drawn(width_um, stack)
    c, c0 = _capacitances(width, stack)
    strip_dc, plane_dc, strip_skin, plane_skin = _losses(width, stack)
    return Line(width_um=width,
                z0=1 / (LIGHT * math.sqrt(c * c0)),
                eps_eff=c / c0,
                c_per_m=c,
                l_per_m=1 / (LIGHT ** 2 * c0),
                strip_dc_per_m=strip_dc,
                plane_dc_per_m=plane_dc,
                strip_skin_per_m=strip_skin,
                plane_skin_per_m=plane_skin)


def z0_of(width_um, stack=None, refine=1.0):
    """(Z0, eps_eff) alone, without the loss solves."""
    c, c0 = _capacitances(_rounded(width_um), _stack(stack), refine)
    return 1 / (LIGHT * math.sqrt(c * c0)), c / c0


def width_for_z0(z0, stack=None):
    """Strip width in um for that Z0, by bisection on the solve's Z0."""
    stack = _stack(stack)
    low, high = stack.strip_min_width_um, MAX_WIDTH_UM
    z_low, z_high = z0_of(low, stack)[0], z0_of(high, stack)[0]
    if z0 > z_low:
        raise ValueError(f"Z0 {z0} ohm needs a strip narrower than the minimum of {low} um "
                         f"({z_low:.2f} ohm)")
    if z0 < z_high:
        raise ValueError(f"Z0 {z0} ohm needs a strip wider than {high} um ({z_high:.2f} ohm)")

    # Z0 falls with width, about as the log of it, so the search halves log(width)
    while high - low > 2e-3:
        middle = math.sqrt(low * high)
        if z0_of(middle, stack)[0] > z0:
            low = middle
        else:
            high = middle
    return round((low + high) / 2, 3)


def length_for_deg(deg, width_um, f_hz=REFERENCE_HZ, stack=None):
    """Centre-line length in um of a line of that electrical length."""
    stack = _stack(stack)
    eps_eff = z0_of(_drawn(width_um, stack), stack)[1]
    return deg / 360 * LIGHT / (f_hz * math.sqrt(eps_eff)) * 1e6


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="TopMetal2 lines over the Metal1 plane")
    parser.add_argument("z0", nargs="+", type=float, help="characteristic impedance, ohm")
    parser.add_argument("--itf", default=None, help="parasitic technology file")
    args = parser.parse_args(argv)
    stack = kit_stack(args.itf)

    print(f"{'Z0':>6} {'width':>8} {'um/deg':>8} {'eps_eff':>8} {'R_dc':>8} "
          f"{'R 1G':>8} {'R 122G':>8} {'Q 122G':>7}")
    print(f"{'ohm':>6} {'um':>8} {'122 GHz':>8} {'':>8} {'ohm/mm':>8} {'ohm/mm':>8} {'ohm/mm':>8} {'':>7}")
    failed = False
    for z0 in args.z0:
        try:
            line = solve(width_for_z0(z0, stack), stack)
        except ValueError as exc:
            print(f"{z0:6.1f}   {exc}")
            failed = True
            continue
        print(f"{z0:6.1f} {line.width_um:8.3f} {line.um_per_deg():8.3f} {line.eps_eff:8.3f} "
              f"{line.r_dc_per_m * 1e-3:8.3f} {line.r_per_m(1e9) * 1e-3:8.3f} "
              f"{line.r_per_m(REFERENCE_HZ) * 1e-3:8.3f} {line.q(REFERENCE_HZ):7.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as exc:
        print(f"lines: {exc}", file=sys.stderr)
        sys.exit(1)

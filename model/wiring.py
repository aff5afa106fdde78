#---------------------------------------------------------------
# wiring.py             series R and L of the drawn leads
#---------------------------------------------------------------
"""Series resistance and inductance of the core's drawn leads, written out as the networks'
lead elements (cells/lna122_leads.spice) from the drawn-lead table (layout/lna122_leads.toml).

Cut and sheet resistances, layer heights, thicknesses and dielectric constants come from the
kit's parasitic technology file, typical corner (its dielectric, conductor and via sections).
Strips follow the microstrip model of Hammerstad and Jensen ("Accurate models for microstrip
computer-aided design", IEEE MTT-S International Microwave Symposium, 1980), and via stacks are
bars of their height. The pieces of a branch add in series, and the mutual inductance between
them is not counted."""

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.constants import c as LIGHT, mu_0 as MU0

ROOT = Path(__file__).resolve().parents[1]
ITF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
TABLE = ROOT / "layout/lna122_leads.toml"
LEADS = ROOT / "cells/lna122_leads.spice"

PORTS = ("e1", "e3", "b1", "b3", "c2", "c4", "f1", "f3", "l1", "l2", "k2", "k4")
STRIP_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIA_LAYERS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
SUBSTRATE = "substrate"
ETA0 = MU0 * LIGHT


class WiringError(ValueError):
    """A technology file or a lead table that cannot give a lead; the message says where."""


# ---------------------------------------------------------------- technology file

@dataclass(frozen=True)
class Conductor:
    name: str
    bottom_um: float
    thickness_um: float
    sheet_ohm: float

    @property
    def top_um(self):
        return self.bottom_um + self.thickness_um


@dataclass(frozen=True)
class ViaLevel:
    name: str
    lower: str
    upper: str
    cut_area_um2: float
    cut_ohm: float


@dataclass(frozen=True)
class Dielectric:
    name: str
    bottom_um: float
    top_um: float
    eps_r: float


@dataclass(frozen=True)
class Technology:
    conductors: dict
    vias: dict
    dielectrics: tuple
    path: str

    def plane_top_um(self, over):
        """Top of the plane a strip runs over: a conductor's top, or the substrate at 0."""
        if over == SUBSTRATE:
            return 0.0
        return self.conductors[over].top_um

    def eps_r(self, low_um, high_um):
        """Series mean of the dielectrics between two heights, h / sum(t_i / eps_i)."""
        total = 0.0
        for layer in self.dielectrics:
            overlap = min(high_um, layer.top_um) - max(low_um, layer.bottom_um)
            if overlap > 0:
                total += overlap / layer.eps_r
        if total <= 0:
            raise WiringError(f"{self.path}: no dielectric between {low_um} and {high_um} um")
        return (high_um - low_um) / total


_ENTRY = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^}]*)\}\s*$")


def _fields(text, where):
    fields = {}
    for item in text.split():
        key, sep, value = item.partition("=")
        if not sep or not value:
            raise WiringError(f"{where}: cannot read {item!r}")
        fields[key] = value
    return fields


def _positive(fields, key, where):
    if key not in fields:
        raise WiringError(f"{where}: no {key}")
    try:
        value = float(fields[key])
    except ValueError as exc:
        raise WiringError(f"{where}: {key} = {fields[key]!r} is not a number") from exc
    if not (math.isfinite(value) and value > 0):
        raise WiringError(f"{where}: {key} = {value} is not a positive number")
    return value


def read_technology(path=ITF):
    """Conductors, via levels and dielectrics of an ITF file, with heights in um.

    The file lists its layers from the top down. Dielectrics stack on each other from the
    substrate (height 0) upwards, and a conductor sits on the top of the dielectric listed
    under it, its thickness taken up by the dielectrics above it."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise WiringError(f"{path}: cannot read ({exc})") from exc

    layers, vias = [], {}
    for number, line in enumerate(lines, start=1):
        text = line.split("$", 1)[0].strip()
        if not text or text.startswith("TECHNOLOGY"):
            continue
        where = f"{path}: line {number}"
        match = _ENTRY.match(text)
        if not match:
            raise WiringError(f"{where}: cannot read {text!r}")
        kind, name, body = match.groups()
        fields = _fields(body, where)
        if kind == "VIA":
            if "FROM" not in fields or "TO" not in fields:
                raise WiringError(f"{where}: via {name} lacks FROM or TO")
            vias[name] = ViaLevel(name, fields["FROM"], fields["TO"],
                                  _positive(fields, "AREA", where), _positive(fields, "RPV", where))
        else:
            layers.append((kind, name, fields, where))

    # heights from the bottom up
    conductors, dielectrics, height = {}, [], 0.0
    for kind, name, fields, where in reversed(layers):
        thickness = _positive(fields, "THICKNESS", where)
        if kind == "DIELECTRIC":
            dielectrics.append(Dielectric(name, height, height + thickness, _positive(fields, "ER", where)))
            height += thickness
        elif "LAYER_TYPE" not in fields:
            conductors[name] = Conductor(name, height, thickness, _positive(fields, "RPSQ", where))

    for name in STRIP_LAYERS:
        if name not in conductors:
            raise WiringError(f"{path}: no conductor {name}")
        if conductors[name].top_um > height:
            raise WiringError(f"{path}: {name} rises above the last dielectric")
    for name in VIA_LAYERS:
        if name not in vias:
            raise WiringError(f"{path}: no via {name}")
        if vias[name].lower not in conductors or vias[name].upper not in conductors:
            raise WiringError(f"{path}: via {name} joins a layer that is not a metal")
    return Technology(conductors, vias, tuple(dielectrics), str(path))


# ---------------------------------------------------------------- closed forms

def via_ohm(cut_ohm, cuts):
    """One via level, R = R_cut / cuts."""
    return cut_ohm / cuts


def strip_ohm(sheet_ohm, length_um, width_um):
    """R = R_sheet * length / width."""
    return sheet_ohm * length_um / width_um


def _z01(u):
    """Z01(u) = eta0/(2 pi) ln(f(u)/u + sqrt(1 + (2/u)^2)), the strip in air, u = w/h."""
    f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / u) ** 0.7528)
    return ETA0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + (2 / u) ** 2))


def _eps_e(u, eps_r):
    """eps_e(u) = (eps_r + 1)/2 + (eps_r - 1)/2 (1 + 10/u)^(-a(u) b(eps_r))."""
    a = (1 + math.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49
         + math.log(1 + (u / 18.1) ** 3) / 18.7)
    b = 0.564 * ((eps_r - 0.9) / (eps_r + 3)) ** 0.053
    return (eps_r + 1) / 2 + (eps_r - 1) / 2 * (1 + 10 / u) ** (-a * b)


def microstrip(width, height, thickness, eps_r):
    """(Z0 in ohm, eps_eff) of a microstrip, with the strip's thickness.

    width, height over the plane and thickness in one unit; thickness 0 is a thin strip.
    The thickness widens the strip by du1 in air and by dur in the dielectric:
      Z0 = Z01(u + dur) / sqrt(eps_eff),  eps_eff = eps_e(u + dur) (Z01(u + du1) / Z01(u + dur))^2"""
    if width <= 0 or height <= 0 or thickness < 0 or eps_r < 1:
        raise WiringError(f"microstrip of width {width}, height {height}, thickness {thickness}, "
                          f"eps_r {eps_r} does not exist")
    u = width / height
    du1 = 0.0
    if thickness > 0:
        tn = thickness / height
        coth = 1 / math.tanh(math.sqrt(6.517 * u))
        du1 = tn / math.pi * math.log(1 + 4 * math.e / (tn * coth ** 2))
    dur = du1 * (1 + 1 / math.cosh(math.sqrt(eps_r - 1))) / 2
    u1, ur = u + du1, u + dur
    eps_eff = _eps_e(ur, eps_r) * (_z01(u1) / _z01(ur)) ** 2
    return _z01(ur) / math.sqrt(eps_eff), eps_eff


def microstrip_henry_per_m(width, height, thickness, eps_r):
    """L' = Z0 sqrt(eps_eff) / c."""
    z0, eps_eff = microstrip(width, height, thickness, eps_r)
    return z0 * math.sqrt(eps_eff) / LIGHT


def bar_henry(length, area):
    """Partial self-inductance of a straight round bar of cross-section `area`, SI units.

    L = mu0/(2 pi) (l asinh(l/g) - sqrt(l^2 + g^2) + g), with g = r exp(-1/4) the geometric
    mean distance of a disc of radius r = sqrt(area/pi). For l >> r this is Rosa's
    mu0 l/(2 pi) (ln(2l/r) - 3/4)."""
    if length <= 0 or area <= 0:
        raise WiringError(f"bar of length {length} and area {area} does not exist")
    g = math.sqrt(area / math.pi) * math.exp(-0.25)
    return MU0 / (2 * math.pi) * (length * math.asinh(length / g) - math.hypot(length, g) + g)


# ---------------------------------------------------------------- lead table

@dataclass(frozen=True)
class Strip:
    layer: str
    over: str
    length_um: float
    width_um: float
    ohm: float
    henry: float


@dataclass(frozen=True)
class Stack:
    levels: tuple               # (layer, cuts, ohm), lowest first
    height_um: float
    width_um: float
    depth_um: float
    henry: float

    @property
    def ohm(self):
        return sum(level[2] for level in self.levels)


@dataclass(frozen=True)
class Lead:
    port: str
    about: str
    strips: tuple
    stacks: tuple

    @property
    def ohm(self):
        return sum(s.ohm for s in self.strips) + sum(s.ohm for s in self.stacks)

    @property
    def henry(self):
        return sum(s.henry for s in self.strips) + sum(s.henry for s in self.stacks)


STRIP_KEYS = {"layer", "box", "along", "over"}
VIA_KEYS = {"layer", "box", "cuts"}


def _keys(entry, wanted, where):
    if not isinstance(entry, dict):
        raise WiringError(f"{where} is not a table")
    missing = sorted(wanted - entry.keys())
    unknown = sorted(entry.keys() - wanted)
    if missing:
        raise WiringError(f"{where}: missing {', '.join(missing)}")
    if unknown:
        raise WiringError(f"{where}: unknown key {', '.join(unknown)}")


def _box(value, where):
    """(x1, y1, x2, y2) of a drawn box, x2 > x1 and y2 > y1."""
    if not isinstance(value, list) or len(value) != 4:
        raise WiringError(f"{where}: box {value!r} is not four numbers")
    for v in value:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise WiringError(f"{where}: box {value!r} is not four numbers")
    x1, y1, x2, y2 = (float(v) for v in value)
    if x2 <= x1 or y2 <= y1:
        raise WiringError(f"{where}: box {value!r} has no positive width and height")
    return x1, y1, x2, y2


def _strip(tech, entry, where):
    _keys(entry, STRIP_KEYS, where)
    layer, over, along = entry["layer"], entry["over"], entry["along"]
    if layer not in STRIP_LAYERS:
        raise WiringError(f"{where}: layer {layer!r} is not one of {', '.join(STRIP_LAYERS)}")
    if over != SUBSTRATE and over not in STRIP_LAYERS:
        raise WiringError(f"{where}: over {over!r} is not a metal or {SUBSTRATE!r}")
    if along not in ("x", "y"):
        raise WiringError(f"{where}: along {along!r} is not 'x' or 'y'")
    x1, y1, x2, y2 = _box(entry["box"], where)
    length, width = (x2 - x1, y2 - y1) if along == "x" else (y2 - y1, x2 - x1)

    # The series mean of the dielectrics under the strip stands for eps_r, and the passivation
    # above it is left out. L' moves with eps_r only through the thickness term dur: 2 um of
    # TopMetal2 over Metal1 gives 0.548 pH/um at eps_r 1 and 0.593 pH/um at 4.1.
    # A strip over the substrate takes the silicon's top as its return plane.
    conductor = tech.conductors[layer]
    plane = tech.plane_top_um(over)
    height = conductor.bottom_um - plane
    if height <= 0:
        raise WiringError(f"{where}: {layer} does not run above {over}")
    eps_r = tech.eps_r(plane, conductor.bottom_um)
    per_m = microstrip_henry_per_m(width, height, conductor.thickness_um, eps_r)
    return Strip(layer, over, length, width, strip_ohm(conductor.sheet_ohm, length, width),
                 per_m * length * 1e-6)


def _cuts(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise WiringError(f"{where}: cuts = {value!r} is not a whole number of at least 1")
    return value


def _stacks(tech, entries, where):
    """Via entries grouped by footprint into stacks, each checked to run without a gap."""
    groups = {}
    for i, entry in enumerate(entries):
        here = f"{where}.via[{i}]"
        _keys(entry, VIA_KEYS, here)
        layer = entry["layer"]
        if layer not in VIA_LAYERS:
            raise WiringError(f"{here}: layer {layer!r} is not one of {', '.join(VIA_LAYERS)}")
        box = _box(entry["box"], here)
        cuts = _cuts(entry["cuts"], here)
        level = tech.vias[layer]
        area = (box[2] - box[0]) * (box[3] - box[1])
        if cuts * level.cut_area_um2 > area:
            raise WiringError(f"{here}: {cuts} cuts of {layer} do not fit in a box of {area:.3g} um2")
        group = groups.setdefault(box, [])
        if any(other[0] == layer for other in group):
            raise WiringError(f"{here}: {layer} listed twice at box {list(box)}")
        group.append((layer, cuts, via_ohm(level.cut_ohm, cuts)))

    stacks = []
    for box, levels in groups.items():
        levels.sort(key=lambda level: tech.conductors[tech.vias[level[0]].lower].bottom_um)
        for below, above in zip(levels, levels[1:]):
            if tech.vias[below[0]].upper != tech.vias[above[0]].lower:
                raise WiringError(f"{where}: the stack at box {list(box)} has a gap between "
                                  f"{below[0]} and {above[0]}")
        low = tech.conductors[tech.vias[levels[0][0]].lower].top_um
        high = tech.conductors[tech.vias[levels[-1][0]].upper].bottom_um
        width, depth = box[2] - box[0], box[3] - box[1]
        henry = bar_henry(high - low, width * depth) * 1e-6
        stacks.append(Stack(tuple(levels), high - low, width, depth, henry))
    return stacks


def leads_from_table(table, tech, where="table"):
    """{port: Lead} for every branch; any fault of the table raises WiringError."""
    _branch_names(table, where, every=True)
    return {port: _branch(tech, port, table[port], where) for port in PORTS}


def _branch_names(table, where, every=False):
    """Fails unless the table names branches of the core only, and every one of them if asked."""
    if not isinstance(table, dict):
        raise WiringError(f"{where} is not a table")
    missing = [p for p in PORTS if p not in table] if every else []
    if missing:
        raise WiringError(f"{where}: no branch {', '.join(missing)}")
    unknown = sorted(set(table) - set(PORTS))
    if unknown:
        raise WiringError(f"{where}: {', '.join(unknown)} is not a branch of the core")


def _branch(tech, port, branch, where):
    if not isinstance(branch, dict):
        raise WiringError(f"{where}: {port} is not a table")
    unknown = sorted(set(branch) - {"about", "strip", "via"})
    if unknown:
        raise WiringError(f"{where}: {port}: unknown key {', '.join(unknown)}")
    about = branch.get("about")
    if not isinstance(about, str) or not about.strip():
        raise WiringError(f"{where}: {port}: no about")
    strips = branch.get("strip", [])
    vias = branch.get("via", [])
    if not isinstance(strips, list) or not isinstance(vias, list):
        raise WiringError(f"{where}: {port}: strip and via must be arrays of tables")
    if not strips and not vias:
        raise WiringError(f"{where}: {port} lists no strip and no via")
    return Lead(port, about.strip(),
                tuple(_strip(tech, s, f"{where}: {port}.strip[{i}]") for i, s in enumerate(strips)),
                tuple(_stacks(tech, vias, f"{where}: {port}")))


def extended(leads, table, tech, where="table"):
    """The core's leads with the pieces that the drawn LNA adds beyond the core's pins, in series."""
    _branch_names(table, where)
    out = dict(leads)
    for port in table:
        more = _branch(tech, port, table[port], where)
        base = leads[port]
        out[port] = Lead(port, f"{base.about}; {more.about}", base.strips + more.strips, base.stacks + more.stacks)
    return out


def _load(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as exc:
        raise WiringError(f"{path}: cannot read ({exc})") from exc
    except tomllib.TOMLDecodeError as exc:
        raise WiringError(f"{path}: {exc}") from exc


def read_leads(path=TABLE, tech=None, top=None):
    """The leads of the core's table, with the drawn LNA's pieces of `top` added where given."""
    tech = tech or read_technology()
    leads = leads_from_table(_load(path), tech, str(path))
    if top is not None:
        leads = extended(leads, _load(top), tech, str(top))
    return leads


# ---------------------------------------------------------------- lead elements

def _ohm(value):
    return f"{value:.4g}"


def _pico(value):
    return f"{value * 1e12:.4g}p"


def subcircuit(lead):
    lines = [f"* {lead.port}: {lead.about}",
             f"*   {'piece':<52}{'ohm':>10}{'pH':>9}"]
    for s in lead.strips:
        piece = f"{s.layer:<10} {s.length_um:.2f} x {s.width_um:.2f} um over {s.over}"
        lines.append(f"*   {piece:<52}{_ohm(s.ohm):>10}{s.henry * 1e12:9.3f}")
    for s in lead.stacks:
        piece = f"stack      {s.height_um:.2f} um high on {s.width_um:.2f} x {s.depth_um:.2f} um"
        lines.append(f"*   {piece:<52}{_ohm(s.ohm):>10}{s.henry * 1e12:9.3f}")
        lines.append("*     cuts   " + ", ".join(f"{layer} {cuts}" for layer, cuts, _ in s.levels))
    lines += [f".subckt lna122_lead_{lead.port} a b",
              f"R1 a m  {_ohm(lead.ohm)}",
              f"L1 m b  {_pico(lead.henry)}",
              f".ends lna122_lead_{lead.port}"]
    return "\n".join(lines)


def netlist(leads, source="layout/lna122_leads.toml"):
    banner = "*" + "-" * 63
    lines = [banner,
             "* lna122_leads.spice    series R and L of the drawn leads",
             banner,
             f"* Generated by `make leads` (model/wiring.py) from {source}.",
             "* a is the core's port, b the node that the branch meets in the networks.",
             ""]
    for port in PORTS:
        lines += [subcircuit(leads[port]), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="lead elements from the drawn-lead table")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--top", default=None, help="the drawn LNA's pieces beyond the core's pins")
    parser.add_argument("--out", default=str(LEADS))
    args = parser.parse_args(argv)

    def shown(path):
        path = Path(path)
        return path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path

    source = str(shown(args.table)) + (f" and {shown(args.top)}" if args.top else "")
    text = netlist(read_leads(args.table, top=args.top), source)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except WiringError as exc:
        print(f"leads: {exc}", file=sys.stderr)
        sys.exit(1)

#---------------------------------------------------------------
# lna122.py             layout of the drawn LNA
#---------------------------------------------------------------
# .venv/bin/python layout/lna122.py [--core GDS] [--out GDS] [--table TOML]
#
# The script runs under the venv's Python, not klayout -zz, because the line model needs scipy;
# it loads the kit's PCell library itself.
import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
CAP_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod.lib"
sys.path[:0] = [str(ROOT), str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db                                            # noqa: E402
import pya                                                         # noqa: E402,F401
import sg13g2_pycell_lib                                           # noqa: E402,F401

from model import lines, wiring                                    # noqa: E402
from model.lna122_model import instances, subckt                  # noqa: E402

TOP = ROOT / "cells/lna122.spice"
NETWORKS = ROOT / "cells/lna122_net.spice"
F0 = 122e9

#---------------------------------------------------------------
# layers, grid and via rules
#---------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "Passiv": (9, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0), "Vmim": (129, 0), "TEXT": (63, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
NOFILL = 23
SLIT = 24
PIN, PIN_TEXT = 2, 25
GRID = 0.005

# cut, space, space inside an array over 3 x 3, lower and upper metal enclosure
VIAS = {
    "Via1":    ("Metal1",    "Metal2",    0.19, 0.22, 0.29, 0.05, 0.05),
    "Via2":    ("Metal2",    "Metal3",    0.19, 0.22, 0.29, 0.05, 0.05),
    "Via3":    ("Metal3",    "Metal4",    0.19, 0.22, 0.29, 0.05, 0.05),
    "Via4":    ("Metal4",    "Metal5",    0.19, 0.22, 0.29, 0.05, 0.05),
    "TopVia1": ("Metal5",    "TopMetal1", 0.42, 0.42, 0.42, 0.10, 0.42),
    "TopVia2": ("TopMetal1", "TopMetal2", 0.90, 1.06, 1.06, 0.50, 0.50),
}
VIA_BETWEEN = {(spec[0], spec[1]): name for name, spec in VIAS.items()}

#---------------------------------------------------------------
# pads, plane and spacing
#---------------------------------------------------------------
RF_PAD = 50.0                     # ground-signal-ground pad, TopMetal2 alone
RF_PITCH = 100.0
DC_PAD = 60.0
DC_PITCH = 72.0
PASSIV_INSET = 2.5                # TopMetal2 enclosure of the opening, Pas.c 2.1
GROUND_BLOCK = 20.0               # stacks under a ground pad, each under the 35 um slit limit
EDGE = 5.0                        # pads from the cell's edge
ISLAND_CLEAR = 2.0                # plane kept off an island's outline
PIN_CLEAR = 1.0                   # plane kept off a pin it must not meet
SLIT_WIDTH = 3.0                  # Slt.a 2.8
SLIT_LENGTH = 20.0
SLIT_PITCH = (26.0, 26.0)         # along, across the return current: about 9 % of the plane
SLIT_ENCLOSURE = 1.5              # Slt.f 1.0
SLIT_VIA_CLEAR = 0.5              # Slt.h1 0.3
DC_WIDTH = 2.0
DC_TRACK = 4.0
LAND = 5.0                        # landing pad beyond a cap feed, along the feed

TECH = wiring.read_technology()
HEIGHT = TECH.conductors["TopMetal2"].bottom_um - TECH.conductors["Metal1"].top_um
SPACING = 3 * HEIGHT              # RF line to RF line, edge to edge


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


class LayoutError(RuntimeError):
    """A floor plan that cannot be drawn as asked; the message says where."""


#---------------------------------------------------------------
# netlist
#---------------------------------------------------------------
def value(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise LayoutError(f"cannot read the number {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def model_default(name, parameter):
    """A subcircuit parameter's default in the kit's capacitor models, such as cap_rfcmim's wfeed."""
    text = CAP_MODELS.read_text()
    body = text[text.lower().index(f".subckt {name}"):]
    match = re.search(rf"\.param\s+{parameter}\s*=\s*(\S+)", body, re.IGNORECASE)
    if not match:
        raise LayoutError(f"{CAP_MODELS}: no default {parameter} on {name}")
    return value(match.group(1))


class Netlist:
    """Lines, caps and supply devices of the top level, each on its top-level nodes."""

    def __init__(self, top=TOP, networks=NETWORKS):
        ports, body = subckt(top, "lna122")
        self.pins = ports
        self.lines, self.caps, self.supply, self.leads = {}, {}, {}, {}
        rfcmim_feed = model_default("cap_rfcmim", "wfeed")
        for name, (nodes, model, _) in instances(body).items():
            if model.startswith("lna122_lead_"):
                if nodes[1] != "gnd":
                    self.leads[nodes[1]] = nodes[0]
                continue
            if not model.startswith(("lna122_net_", "lna122_supply")):
                continue
            inner, inner_body = subckt(networks, model)
            rename = dict(zip(inner, nodes))
            for element, (local, kind, params) in instances(inner_body).items():
                at = [rename.get(node, f"{name}.{node}") for node in local]
                if kind == "lna122_tline":
                    self.lines[element] = {"nodes": at[:2], "z0": float(params["z0"]), "deg": float(params["deg"])}
                elif kind == "cap_rfcmim":
                    self.caps[element] = {"nodes": at, "w": value(params["w"]) * 1e6, "l": value(params["l"]) * 1e6,
                                          "wfeed": value(params.get("wfeed", str(rfcmim_feed))) * 1e6}
                elif kind in ("cap_cmim", "rsil"):
                    self.supply[element] = {"nodes": at, "kind": kind,
                                            "w": value(params["w"]) * 1e6, "l": value(params["l"]) * 1e6}
        for element, entry in self.lines.items():
            entry["emitter"] = self.port(entry["nodes"][0]) in ("e1", "e3")
            if entry["emitter"]:
                entry["henry"] = entry["z0"] * math.radians(entry["deg"]) / (2 * math.pi * F0)

    def port(self, node):
        """The core port behind a network node, or the node itself."""
        return self.leads.get(node, node)


#---------------------------------------------------------------
# core ports
#---------------------------------------------------------------
class Core:
    """The core's ports read from its GDS labels, each a (layer, box) list, and its islands."""

    def __init__(self, layout, cell):
        self.cell = cell
        self.ports = {}
        for name in METALS:
            number, _ = LAYERS[name]
            pins = db.Region(cell.begin_shapes_rec(layout.layer(number, PIN)))
            texts = cell.begin_shapes_rec(layout.layer(number, PIN_TEXT))
            for shape in texts.each():
                if not shape.shape().is_text():
                    continue
                text = shape.shape().text.transformed(shape.trans())
                point = text.trans.disp
                hit = [p.bbox() for p in pins.each() if p.bbox().enlarged(1, 1).contains(db.Point(point.x, point.y))]
                if not hit:
                    raise LayoutError(f"core label {text.string} on {name} has no pin shape")
                box = hit[0].to_dtype(layout.dbu)
                self.ports.setdefault(text.string, []).append((name, box))
        for needed in ("b1", "c2", "b3", "c4", "e1", "e3", "k2", "k4", "f1", "f3", "l1", "l2", "vcc", "gnd"):
            if needed not in self.ports:
                raise LayoutError(f"the core has no port {needed}")
        north = max(box.top for entries in self.ports.values() for _, box in entries)
        south = min(box.bottom for entries in self.ports.values() for _, box in entries)
        self.islands = {
            1: db.DBox(self.one("b1")[1].left, south, self.one("c2")[1].right, north),
            3: db.DBox(self.one("b3")[1].left, south, self.one("c4")[1].right, north),
        }
        self.north, self.south = north, south

    def one(self, name):
        if len(self.ports[name]) != 1:
            raise LayoutError(f"core port {name} has {len(self.ports[name])} pins where one is drawn")
        return self.ports[name][0]

    def box(self, name):
        return self.one(name)[1]


#---------------------------------------------------------------
# drawing
#---------------------------------------------------------------
class Drawing:
    """The cell lna122 and its sub-cells, with the lead table of the junctions."""

    def __init__(self, core_gds):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.layout.read(str(core_gds))
        core_cell = self.layout.cell("lna122_core")
        if core_cell is None:
            raise LayoutError(f"{core_gds} holds no cell lna122_core")
        self.core = Core(self.layout, core_cell)
        self.top = self.layout.create_cell("lna122")
        self.leads = {}
        self.lines = {}
        self.junctions = []
        self.dc_wires = []

    def layer(self, name, datatype=None):
        number, drawn = LAYERS[name]
        return self.layout.layer(number, drawn if datatype is None else datatype)

    def rect(self, name, x1, y1, x2, y2, cell=None, datatype=None):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        (cell or self.top).shapes(self.layer(name, datatype)).insert(box)
        return box

    def label(self, net, name, box, cell=None):
        cell = cell or self.top
        cell.shapes(self.layer(name, PIN)).insert(box)
        cell.shapes(self.layer(name, PIN_TEXT)).insert(db.DText(net, box.center().x, box.center().y))

    def place(self, cell, x, y, rotation=0):
        trans = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise LayoutError(f"the kit's library has no PCell {name}")
        return cell

    def cuts(self, name, box, cell=None):
        """The most cuts of a via level that fit in box with both enclosures; returns their count."""
        lower, upper, size, space, wide, below, above = VIAS[name]
        margin = max(below, above)
        room_x, room_y = box.width() - 2 * margin, box.height() - 2 * margin
        columns = max(1, int((room_x - size) // (size + space)) + 1)
        rows = max(1, int((room_y - size) // (size + space)) + 1)
        if columns > 3 and rows > 3:
            columns = max(1, int((room_x - size) // (size + wide)) + 1)
            rows = max(1, int((room_y - size) // (size + wide)) + 1)
            step = size + wide
        else:
            step = size + space
        if room_x < size or room_y < size:
            raise LayoutError(f"{name} does not fit in {box}")
        x0 = snap(box.center().x - ((columns - 1) * step + size) / 2)
        y0 = snap(box.center().y - ((rows - 1) * step + size) / 2)
        for i in range(columns):
            for j in range(rows):
                self.rect(name, x0 + i * step, y0 + j * step, x0 + i * step + size, y0 + j * step + size, cell)
        return columns * rows

    def cuts_mim(self, box, cell=None):
        """Vmim cuts over a cmim's top plate, on the rfcmim PCell's pitch."""
        size, step = 0.42, 0.84
        columns = int((box.width() - size) // step) + 1
        rows = int((box.height() - size) // step) + 1
        x0 = snap(box.center().x - ((columns - 1) * step + size) / 2)
        y0 = snap(box.center().y - ((rows - 1) * step + size) / 2)
        for i in range(columns):
            for j in range(rows):
                self.rect("Vmim", x0 + i * step, y0 + j * step, x0 + i * step + size, y0 + j * step + size, cell)

    def stack(self, branch, lower, upper, box, cell=None, record=True):
        """Metal from lower to upper over box with every via level between as an array."""
        first, last = METALS.index(lower), METALS.index(upper)
        for metal in METALS[first:last + 1]:
            self.rect(metal, box.left, box.bottom, box.right, box.top, cell)
        for metal, above in zip(METALS[first:last], METALS[first + 1:last + 1]):
            via = VIA_BETWEEN[(metal, above)]
            count = self.cuts(via, box, cell)
            if record:
                self.lead(branch, "via", layer=via, box=box, cuts=count)
        return box

    def lead(self, branch, kind, **entry):
        box = entry["box"]
        entry["box"] = [round(v, 3) for v in (box.left, box.bottom, box.right, box.top)]
        self.leads.setdefault(branch, {"about": "", "strip": [], "via": []})[kind].append(entry)


#---------------------------------------------------------------
# lines: centre path, mitred outline, meander
#---------------------------------------------------------------
def path_length(points):
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))


def direction(a, b):
    dx, dy = b[0] - a[0], b[1] - a[1]
    length = math.hypot(dx, dy)
    if length == 0 or (dx and dy):
        raise LayoutError(f"segment {a} to {b} is not Manhattan")
    return dx / length, dy / length


def mitre(width):
    """Cut of a right-angle bend as a fraction of its diagonal, after Douville and James."""
    return 0.52 + 0.65 * math.exp(-1.35 * width / HEIGHT)


def outline(points, width, dbu):
    """A strip of width along the centre path with every bend mitred, as a Region."""
    path = db.DPath([db.DPoint(*p) for p in points], width, 0, 0)
    region = db.Region(path.to_itype(dbu).polygon())
    cut = 2 * mitre(width) * width
    for a, b, c in zip(points, points[1:], points[2:]):
        u, v = direction(a, b), direction(b, c)
        if u == v:
            continue
        corner = (b[0] + width / 2 * (u[0] - v[0]), b[1] + width / 2 * (u[1] - v[1]))
        triangle = [corner, (corner[0] - cut * u[0], corner[1] - cut * u[1]), (corner[0] + cut * v[0], corner[1] + cut * v[1])]
        region -= db.Region(db.DPolygon([db.DPoint(snap(x), snap(y)) for x, y in triangle]).to_itype(dbu))
    return region.merged()


def meander(points, target, segment, side, reach, width):
    """The centre path with folds on one segment adding exactly the missing length.

    Folds stand off the segment to the left (side +1) or right (side -1) of its direction, at
    most reach deep, their legs one line pitch apart. A route already longer than the target is
    returned as it is."""
    missing = target - path_length(points)
    if missing <= 2 * GRID:
        return points, missing
    a, b = points[segment], points[segment + 1]
    u = direction(a, b)
    n = (-u[1] * side, u[0] * side)
    span = abs(b[0] - a[0]) + abs(b[1] - a[1])
    pitch = snap(SPACING + width)
    margin = snap(2 * mitre(width) * width + width)
    most = int((span - 2 * margin + pitch) // (2 * pitch))
    shallow = snap(2 * 2 * mitre(width) * width + width)
    for count in range(1, most + 1):
        depth = missing / (2 * count)
        if depth <= reach:
            break
    else:
        raise LayoutError(f"{missing:.1f} um do not fit in folds of {reach} um on a {span:.1f} um segment")
    if depth < shallow:
        raise LayoutError(f"{missing:.1f} um would need folds {depth:.1f} um deep, under the {shallow} um a fold's bends take")
    depths = [snap(depth)] * count
    depths[-1] = snap(missing / 2 - sum(depths[:-1]))
    start = snap((span - (2 * count - 1) * pitch) / 2)
    folded = list(points[:segment + 1])
    for k, d in enumerate(depths):
        s1, s2 = start + 2 * k * pitch, start + 2 * k * pitch + pitch
        base1 = (snap(a[0] + u[0] * s1), snap(a[1] + u[1] * s1))
        base2 = (snap(a[0] + u[0] * s2), snap(a[1] + u[1] * s2))
        folded += [base1, (snap(base1[0] + n[0] * d), snap(base1[1] + n[1] * d)),
                   (snap(base2[0] + n[0] * d), snap(base2[1] + n[1] * d)), base2]
    folded += points[segment + 1:]
    return folded, target - path_length(folded)


#---------------------------------------------------------------
# pads
#---------------------------------------------------------------
def pad_cells(drawing):
    """Signal, ground and DC pad cells."""
    layout = drawing.layout
    signal = layout.create_cell("lna122_rfpad")
    drawing.rect("TopMetal2", 0, 0, RF_PAD, RF_PAD, signal)
    drawing.rect("Passiv", PASSIV_INSET, PASSIV_INSET, RF_PAD - PASSIV_INSET, RF_PAD - PASSIV_INSET, signal)

    ground = layout.create_cell("lna122_gndpad")
    drawing.rect("TopMetal2", 0, 0, RF_PAD, RF_PAD, ground)
    drawing.rect("Passiv", PASSIV_INSET, PASSIV_INSET, RF_PAD - PASSIV_INSET, RF_PAD - PASSIV_INSET, ground)
    step = (RF_PAD - 2 * GROUND_BLOCK) / 3
    for i in range(2):
        for j in range(2):
            x, y = step + i * (GROUND_BLOCK + step), step + j * (GROUND_BLOCK + step)
            drawing.stack("gnd", "Metal1", "TopMetal2", db.DBox(x, y, x + GROUND_BLOCK, y + GROUND_BLOCK), ground, record=False)

    dc = layout.create_cell("lna122_dcpad")
    drawing.rect("TopMetal2", 0, 0, DC_PAD, DC_PAD, dc)
    drawing.rect("Passiv", PASSIV_INSET, PASSIV_INSET, DC_PAD - PASSIV_INSET, DC_PAD - PASSIV_INSET, dc)
    middle = DC_PAD / 2
    drawing.stack("dc", "TopMetal1", "TopMetal2", db.DBox(middle - 12, middle - 12, middle + 12, middle + 12), dc, record=False)
    return signal, ground, dc


#---------------------------------------------------------------
# the drawn LNA
#---------------------------------------------------------------
class Builder:
    def __init__(self, core_gds):
        self.net = Netlist()
        self.draw = Drawing(core_gds)
        self.layout = self.draw.layout
        self.dbu = self.layout.dbu
        self.short = {}
        self.overlaps = []
        self.sizes = {}
        for name, entry in self.net.lines.items():
            if entry["emitter"]:
                continue
            # widths on a 10 nm step, so the edges stay on the grid
            width = round(lines.width_for_z0(entry["z0"]), 2)
            self.sizes[name] = (width, lines.length_for_deg(entry["deg"], width, F0))

    # -- core and ports in the cell's coordinates

    def place_core(self, x, y):
        self.core_at = self.draw.place(self.draw.core.cell, x, y)

    def port(self, name):
        layer, box = self.draw.core.one(name)
        return layer, self.core_at * box

    def island(self, stage):
        return self.core_at * self.draw.core.islands[stage]

    # -- caps

    def cap(self, name, x, y, rotation):
        """A network cap_rfcmim in its own cell; returns its PLUS and MINUS feed tips in the cell."""
        entry = self.net.caps[name]
        params = {"w": um(entry["w"]), "l": um(entry["l"]), "wfeed": um(entry["wfeed"])}
        device = self.draw.pcell("rfcmim", params)
        holder = self.layout.create_cell(f"lna122_{name}")
        holder.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans()))
        trans = self.draw.place(holder, x, y, rotation)

        def pin(layer):
            region = db.Region(device.begin_shapes_rec(self.draw.layer(layer, PIN)))
            return trans * region.bbox().to_dtype(self.dbu)

        return {"plus": pin("TopMetal1"), "minus": pin("Metal5"), "box": trans * device.dbbox(), "trans": trans}

    def feed_landing(self, branch, tip, lower, upper, side, across, along=5.0):
        """A landing pad beyond a feed tip, stacked from the feed's metal to upper; side is the
        feed's outward direction as (dx, dy). Returns the pad's box."""
        tip = db.DBox(tip)
        across = max(across, along)
        if side[0]:
            x = tip.right if side[0] > 0 else tip.left - along
            box = db.DBox(x, tip.center().y - across / 2, x + along, tip.center().y + across / 2)
        else:
            y = tip.top if side[1] > 0 else tip.bottom - along
            box = db.DBox(tip.center().x - across / 2, y, tip.center().x + across / 2, y + along)
        box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        if lower != upper:
            self.draw.stack(branch, *sorted((lower, upper), key=METALS.index), box)
        else:
            self.draw.rect(lower, box.left, box.bottom, box.right, box.top)
        self.draw.rect(lower, min(tip.left, box.left), tip.bottom, max(tip.right, box.right), tip.top) if side[0] else \
            self.draw.rect(lower, tip.left, min(tip.bottom, box.bottom), tip.right, max(tip.top, box.top))
        return box

    # -- lines

    def line(self, name, route, stretch=(0.0, 0.0), fold=None):
        """Draws a network line to its length from the line model.

        route(t) gives the centre path for a stretch t between the two bounds, its length rising
        with t; what the longest stretch leaves is taken up by folds (segment, side, reach)."""
        width, target = self.sizes[name]
        low, high = stretch

        def path(t):
            return [(snap(x), snap(y)) for x, y in route(snap(t))]

        shortest, longest = path_length(path(low)), path_length(path(high))
        if target <= shortest:
            points = path(low)
        elif target <= longest:
            t = low + (high - low) * (target - shortest) / (longest - shortest)
            points = path(t)
            for _ in range(4):
                t += (target - path_length(points)) / ((longest - shortest) / (high - low))
                points = path(t)
        elif fold is not None:
            points = None
            for k in range(5):
                try:
                    points, _ = meander(path(low + (high - low) * k / 4), target, *fold, width)
                    break
                except LayoutError as error:
                    failed = error
            if points is None:
                raise LayoutError(f"{name}: {failed}")
        else:
            raise LayoutError(f"{name}: {target:.1f} um is over its longest route of {longest:.1f} um")
        drawn = path_length(points)
        if drawn > target + 0.05:
            self.short[name] = (target, drawn)
        elif abs(drawn - target) > 0.05:
            raise LayoutError(f"{name}: route of {drawn:.2f} um against {target:.2f} um")
        cell = self.layout.create_cell(f"lna122_{name}")
        region = outline(points, width, self.dbu)
        cut = 2 * mitre(width) * width
        bends = sum(1 for p, q, r in zip(points, points[1:], points[2:]) if direction(p, q) != direction(q, r))
        if region.area() * self.dbu ** 2 < width * drawn - bends * cut ** 2 / 2 - 1.0:
            self.overlaps.append(name)
        cell.shapes(self.draw.layer("TopMetal2")).insert(region)
        for metal in METALS:
            cell.shapes(self.draw.layer(metal, NOFILL)).insert(region.sized(round(HEIGHT / self.dbu)))
        for tag, point in (("a", points[0]), ("b", points[-1])):
            cell.shapes(self.draw.layer("TEXT")).insert(db.DText(tag, point[0], point[1]))
        self.draw.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        self.draw.lines[name] = {"points": points, "width": width, "region": region}
        return points

    def emitter_return(self, name, stage, pin_box):
        """TL_E as a Metal1 strip north from the e pin, long enough for its inductance by the
        wiring model's strip formula; returns the strip's far end box."""
        entry = self.net.lines[name]
        width = snap(pin_box.width())
        low, high = 0.5, 200.0
        for _ in range(60):
            middle = (low + high) / 2
            box = [0.0, 0.0, width, middle]
            strip = wiring._strip(TECH, {"layer": "Metal1", "box": box, "along": "y", "over": "substrate"}, name)
            low, high = (middle, high) if strip.henry < entry["henry"] else (low, middle)
        length = snap((low + high) / 2)
        cell = self.layout.create_cell(f"lna122_{name}")
        box = db.DBox(pin_box.left, pin_box.top, pin_box.left + width, pin_box.top + length)
        cell.shapes(self.draw.layer("Metal1")).insert(box)
        for tag, point in (("a", (box.center().x, box.bottom)), ("b", (box.center().x, box.top))):
            cell.shapes(self.draw.layer("TEXT")).insert(db.DText(tag, point[0], point[1]))
        self.draw.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        self.draw.lines[name] = {"points": [(box.center().x, box.bottom), (box.center().x, box.top)],
                                 "width": width, "region": db.Region(box.to_itype(self.dbu))}
        return box


#---------------------------------------------------------------
# floor plan
#---------------------------------------------------------------
def build(core_gds):
    b = Builder(core_gds)
    draw = b.draw
    signal_pad, ground_pad, dc_pad = pad_cells(draw)
    core = draw.core
    width_of = {name: size[0] for name, size in b.sizes.items()}

    # core placed with room for the input network to its west and the pads to its south
    core_w = core.islands[3].right - core.islands[1].left
    x_core = snap(EDGE + RF_PAD + 150.0 - core.islands[1].left)
    y_core = snap(EDGE + DC_PAD + 150.0 - core.south)
    b.place_core(x_core, y_core)
    y_rf = b.port("b1")[1].center().y
    isle1, isle3 = b.island(1), b.island(3)
    gap = db.DBox(isle1.right, isle1.bottom, isle3.left, isle1.top)
    cell_w = snap(isle3.right + 150.0 + RF_PAD + EDGE)
    cell_h = snap(isle1.top + 170.0 + DC_PAD + EDGE)

    # ------------------------------------------------------------- RF pads
    pads = {}
    for net, x in (("rfin", EDGE), ("rfout", cell_w - EDGE - RF_PAD)):
        for k, cell in ((-1, ground_pad), (0, signal_pad), (1, ground_pad)):
            y = snap(y_rf + k * RF_PITCH - RF_PAD / 2)
            draw.place(cell, x, y)
            if k == 0:
                box = db.DBox(x, y, x + RF_PAD, y + RF_PAD)
                draw.label(net, "TopMetal2", box)
                pads[net] = box

    # ------------------------------------------------------------- input network
    b1 = b.port("b1")[1]
    cin = b.net.caps["XCin"]
    size_in = max(width_of["XTf1"], 5.0)
    # C_in on the axis, MINUS landing on b1
    x_cin = snap(b1.left - LAND - 5.6 - cin["l"])
    cap_in = b.cap("XCin", x_cin, snap(y_rf - cin["w"] / 2), 0)
    minus = cap_in["minus"]
    land_b1 = b.feed_landing("XCin.minus", minus, "Metal5", "TopMetal2", (1, 0), size_in)
    draw.rect("TopMetal2", land_b1.left, land_b1.bottom, b1.left, land_b1.top)
    land_nin = b.feed_landing("XCin.plus", cap_in["plus"], "TopMetal1", "TopMetal2", (-1, 0), max(width_of["XTin"], 4.0))

    pad = pads["rfin"]
    b.line("XTin", lambda t: [(pad.right, y_rf), (pad.right + 20.0, y_rf), (pad.right + 20.0, y_rf + t),
                             (pad.right + 20.0 + SPACING + 10.0, y_rf + t), (pad.right + 20.0 + SPACING + 10.0, y_rf),
                             (land_nin.left, y_rf)], (0.0, 60.0))
    # ESD stub north from the pad's top edge, shorted on the plane at its far end
    w_esd = width_of["XTesd"]
    x_esd = snap(pad.right - w_esd / 2 - 3.0)
    top_esd = snap(y_rf + RF_PITCH + RF_PAD / 2 + SPACING + 20.0)
    path = b.line("XTesd", lambda t: [(x_esd, pad.top), (x_esd, top_esd), (snap(land_nin.left - 10.0 + t), top_esd)],
                  (0.0, 40.0), (1, 1, 80.0))
    end = path[-1]
    short = db.DBox(end[0], end[1] - max(w_esd, 6.0) / 2, end[0] + max(w_esd, 6.0), end[1] + max(w_esd, 6.0) / 2)
    draw.stack("XTesd.b", "Metal1", "TopMetal2", short)

    # ------------------------------------------------------------- stage 1 feed
    f1 = b.port("f1")[1]
    cf1 = b.net.caps["XCf1"]
    size_f = max(width_of["XTf1"], 5.0)
    cap_f1 = b.cap("XCf1", snap(f1.left - LAND - 5.6), snap(f1.center().y + cf1["w"] / 2), 180)
    land_f1 = b.feed_landing("XCf1.plus", cap_f1["plus"], "TopMetal1", "TopMetal2", (1, 0), size_f)
    draw.rect("TopMetal2", land_f1.left, land_f1.bottom, f1.left, land_f1.top)
    ground = b.feed_landing("XCf1.minus", cap_f1["minus"], "Metal5", "Metal1", (-1, 0), 6.0)
    x_f1 = land_b1.center().x
    west = snap(cap_in["box"].left - SPACING)
    y_low = snap(f1.center().y - 60.0)
    b.line("XTf1", lambda t: [(x_f1, land_b1.bottom), (x_f1, land_b1.bottom - 12.0), (west, land_b1.bottom - 12.0),
                              (west, y_low - t), (land_f1.center().x, y_low - t), (land_f1.center().x, land_f1.bottom)],
           (0.0, 40.0), (3, -1, 60.0))

    # ------------------------------------------------------------- inter-stage network in the gap
    c2 = b.port("c2")[1]
    cis = b.net.caps["XCis"]
    size_c2 = max(width_of["XTl1"], 5.0)
    cap_is = b.cap("XCis", snap(c2.right + LAND + 5.6), snap(y_rf - cis["w"] / 2), 0)
    land_c2 = b.feed_landing("XCis.plus", cap_is["plus"], "TopMetal1", "TopMetal2", (-1, 0), size_c2)
    draw.rect("TopMetal2", c2.right, land_c2.bottom, land_c2.left, land_c2.top)
    w_is = width_of["XTis"]
    land_nis = b.feed_landing("XCis.minus", cap_is["minus"], "Metal5", "TopMetal2", (1, 0), max(w_is, 5.0))
    b3 = b.port("b3")[1]
    w_f3 = width_of["XTf3"]
    join_b3 = draw.rect("TopMetal2", snap(b3.left - max(w_f3, 4.0)), snap(y_rf - w_is / 2), b3.left, snap(y_rf + w_is / 2))
    draw.lead("b3.join", "strip", layer="TopMetal2", box=join_b3, along="x", over="Metal1")
    b.line("XTis", lambda t: [(land_nis.right, y_rf), (join_b3.left, y_rf)])

    # load line of stage 1: north from c2, round and back to l1
    l1 = b.port("l1")[1]
    cl1 = b.net.caps["XCl1"]
    size_l = max(width_of["XTl1"], 5.0)
    cap_l1 = b.cap("XCl1", snap(l1.center().x + cl1["w"] / 2), snap(l1.top + LAND + 5.6), 90)
    land_l1 = b.feed_landing("XCl1.plus", cap_l1["plus"], "TopMetal1", "TopMetal2", (0, -1), size_l)
    draw.rect("TopMetal2", land_l1.left, l1.top, land_l1.right, land_l1.bottom)
    draw.rect("TopMetal2", land_l1.left, l1.top - 0.5, land_l1.right, l1.top)
    b.feed_landing("XCl1.minus", cap_l1["minus"], "Metal5", "Metal1", (0, 1), 6.0)
    x_l1 = land_c2.center().x
    y_top = snap(cap_l1["box"].top + SPACING)
    b.line("XTl1", lambda t: [(x_l1, land_c2.top), (x_l1, y_top + t), (land_l1.right + 15.0, y_top + t),
                              (land_l1.right + 15.0, land_l1.center().y), (land_l1.right, land_l1.center().y)], (0.0, 60.0))

    # stage 2 feed: down the gap, folded south of the core, back up to f3
    f3 = b.port("f3")[1]
    cf3 = b.net.caps["XCf3"]
    cap_f3 = b.cap("XCf3", snap(f3.left - LAND - 5.6), snap(f3.center().y + cf3["w"] / 2), 180)
    land_f3 = b.feed_landing("XCf3.plus", cap_f3["plus"], "TopMetal1", "TopMetal2", (1, 0), size_f)
    draw.rect("TopMetal2", land_f3.left, land_f3.bottom, f3.left, land_f3.top)
    b.feed_landing("XCf3.minus", cap_f3["minus"], "Metal5", "Metal1", (-1, 0), 6.0)
    x_down = snap(gap.left + w_f3 / 2 + 8.0)
    x_up = land_f3.center().x
    y_turn = snap(y_rf - w_is / 2 - 8.0)
    y_fold = snap(isle1.bottom - 15.0)
    y_low = snap(y_fold - SPACING - 10.0)
    x_west, x_east = snap(x_down - SPACING - 20.0), snap(x_up + SPACING + 20.0)
    b.line("XTf3", lambda t: [(join_b3.center().x, join_b3.bottom), (join_b3.center().x, y_turn), (x_down, y_turn),
                              (x_down, y_fold), (x_west, y_fold), (x_west, y_low - t), (x_east, y_low - t),
                              (x_east, y_fold), (x_up, y_fold), (x_up, land_f3.bottom)], (0.0, 40.0), (5, -1, 100.0))

    # ------------------------------------------------------------- output network
    c4 = b.port("c4")[1]
    cout = b.net.caps["XCout"]
    size_c4 = max(width_of["XTl2"], 5.0)
    cap_out = b.cap("XCout", snap(c4.right + LAND + 5.6), snap(y_rf - cout["w"] / 2), 0)
    land_c4 = b.feed_landing("XCout.plus", cap_out["plus"], "TopMetal1", "TopMetal2", (-1, 0), size_c4)
    draw.rect("TopMetal2", c4.right, land_c4.bottom, land_c4.left, land_c4.top)
    land_out = b.feed_landing("XCout.minus", cap_out["minus"], "Metal5", "TopMetal2", (1, 0), max(width_of["XTout"], 5.0))
    pad = pads["rfout"]
    y_out = snap(y_rf - RF_PITCH / 2 - RF_PAD / 2 - 10.0)
    b.line("XTout", lambda t: [(land_out.right, y_rf), (land_out.right + 15.0, y_rf), (land_out.right + 15.0, y_out - t),
                               (pad.left - 20.0, y_out - t), (pad.left - 20.0, y_rf), (pad.left, y_rf)],
           (0.0, 40.0), (3, -1, 60.0))

    l2 = b.port("l2")[1]
    cl2 = b.net.caps["XCl2"]
    cap_l2 = b.cap("XCl2", snap(l2.center().x + cl2["w"] / 2), snap(l2.top + LAND + 5.6), 90)
    land_l2 = b.feed_landing("XCl2.plus", cap_l2["plus"], "TopMetal1", "TopMetal2", (0, -1), size_l)
    draw.rect("TopMetal2", land_l2.left, l2.top, land_l2.right, land_l2.bottom)
    b.feed_landing("XCl2.minus", cap_l2["minus"], "Metal5", "Metal1", (0, 1), 6.0)
    x_l2 = land_c4.center().x
    y_top2 = snap(cap_l2["box"].top + SPACING + 10.0)
    b.line("XTl2", lambda t: [(x_l2, land_c4.top), (x_l2, y_top2 + t), (land_l2.right + 15.0, y_top2 + t),
                              (land_l2.right + 15.0, land_l2.center().y), (land_l2.right, land_l2.center().y)],
           (0.0, 40.0), (1, 1, 80.0))

    # ------------------------------------------------------------- emitter returns
    ends = {}
    for name, stage, port in (("XTe1", 1, "e1"), ("XTe3", 3, "e3")):
        ends[stage] = b.emitter_return(name, stage, b.port(port)[1])

    # ------------------------------------------------------------- DC pads and wires
    keepout = []
    south = [(net, layer, b.core_at * box) for net, entries in core.ports.items() for layer, box in entries
             if box.bottom <= core.south + 1e-3 and net != "gnd"]

    # south gnd pins straight down to the plane
    for layer, box in core.ports["gnd"]:
        box = b.core_at * box
        if box.bottom <= b.core_at.disp.y + core.south + 1e-3 and layer != "Metal1":
            foot = db.DBox(box.left, snap(box.bottom - ISLAND_CLEAR - 3.0), box.right, box.top)
            draw.rect(layer, foot.left, foot.bottom, foot.right, foot.top)
            draw.stack("gnd", "Metal1", layer, db.DBox(foot.left, foot.bottom, foot.right, foot.bottom + 3.0), record=False)
    north_vcc = [b.core_at * box for layer, box in core.ports["vcc"]]
    nets = sorted({net for net, _, _ in south}, key=lambda n: min(box.left for m, _, box in south if m == n))
    nets.insert(len(nets) // 2, "vdig")
    x_first = snap((cell_w - len(nets) * DC_PITCH + (DC_PITCH - DC_PAD)) / 2)
    y_pad = EDGE
    y_track = snap(isle1.bottom - 6.0)
    for k, net in enumerate(nets):
        x = snap(x_first + k * DC_PITCH)
        draw.place(dc_pad, x, y_pad)
        draw.label(net, "TopMetal2", db.DBox(x, y_pad, x + DC_PAD, y_pad + DC_PAD))
        if net == "vdig":
            continue
        track = snap(y_track - k * DC_TRACK)
        x_drop = snap(x + DC_PAD / 2)
        pins = [(layer, box) for m, layer, box in south if m == net]
        spans = [x_drop] + [box.center().x for _, box in pins]
        draw.rect("Metal3", min(spans) - DC_WIDTH / 2, track - DC_WIDTH / 2, max(spans) + DC_WIDTH / 2, track + DC_WIDTH / 2)
        draw.dc_wires.append(("Metal3", db.DBox(min(spans), track, max(spans), track)))
        for layer, box in pins:
            xc = box.center().x
            foot = db.DBox(xc - DC_WIDTH / 2, snap(box.bottom - 3.0), xc + DC_WIDTH / 2, box.bottom)
            draw.rect(layer, foot.left, foot.bottom, foot.right, box.top)
            low, high = sorted((layer, "Metal4"), key=METALS.index)
            at = db.DBox(xc - 1.0, foot.bottom - 2.0, xc + 1.0, foot.bottom)
            if low != high:
                draw.stack(net, low, high, at, record=False)
            draw.rect("Metal4", xc - DC_WIDTH / 2, track - DC_WIDTH / 2, xc + DC_WIDTH / 2, at.top)
            draw.cuts("Via3", db.DBox(xc - 1.0, track - 1.0, xc + 1.0, track + 1.0))
            draw.dc_wires.append(("Metal4", db.DBox(xc, track, xc, at.top)))
            if layer == "Metal1":
                keepout.append(foot.enlarged(PIN_CLEAR, PIN_CLEAR))
        draw.rect("Metal4", x_drop - DC_WIDTH / 2, y_pad + DC_PAD / 2, x_drop + DC_WIDTH / 2, track + DC_WIDTH / 2)
        draw.cuts("Via3", db.DBox(x_drop - 1.0, track - 1.0, x_drop + 1.0, track + 1.0))
        draw.stack(net, "Metal4", "TopMetal1", db.DBox(x_drop - 6.0, y_pad + DC_PAD / 2 - 6.0, x_drop + 6.0, y_pad + DC_PAD / 2 + 6.0), record=False)
        draw.dc_wires.append(("Metal4", db.DBox(x_drop, y_pad + DC_PAD / 2, x_drop, track)))

    # ------------------------------------------------------------- vcc, gnd and the decoupling bank
    y_top_pads = snap(cell_h - EDGE - DC_PAD)
    x_vcc = snap(isle1.left + 20.0)
    x_gnd = snap(x_vcc + DC_PITCH)
    draw.place(dc_pad, x_vcc, y_top_pads)
    draw.label("vcc", "TopMetal2", db.DBox(x_vcc, y_top_pads, x_vcc + DC_PAD, y_top_pads + DC_PAD))
    draw.place(ground_pad_dc(draw), x_gnd, y_top_pads)
    draw.label("gnd", "TopMetal2", db.DBox(x_gnd, y_top_pads, x_gnd + DC_PAD, y_top_pads + DC_PAD))

    resistor = next(e for e in b.net.supply.values() if e["kind"] == "rsil")
    caps = [e for e in b.net.supply.values() if e["kind"] == "cap_cmim"]
    rsil = draw.pcell("rsil", {"w": um(resistor["w"]), "l": um(resistor["l"])})
    x_r = snap(x_vcc + DC_PAD / 2 - resistor["w"] / 2)
    y_r = snap(y_top_pads - 10.0 - resistor["l"])
    r_at = draw.place(rsil, x_r, y_r)
    terminals = sorted((r_at * p.bbox().to_dtype(b.dbu) for p in db.Region(rsil.begin_shapes_rec(draw.layer("Metal1", PIN))).each()),
                       key=lambda box: box.bottom)
    keepout.append((r_at * rsil.dbbox()).enlarged(PIN_CLEAR, PIN_CLEAR))
    upper, lower = terminals[-1], terminals[0]
    upper = draw.rect("Metal1", upper.left, upper.bottom, upper.right, upper.top + 3.0)
    upper = db.DBox(upper.left, upper.top - 3.0, upper.right, upper.top)
    lower = draw.rect("Metal1", lower.left, lower.bottom - 3.0, lower.right, lower.top)
    lower = db.DBox(lower.left, lower.bottom, lower.right, lower.bottom + 3.0)
    draw.stack("vcc", "Metal1", "TopMetal1", upper)
    draw.rect("TopMetal1", upper.left, upper.bottom, upper.right, y_top_pads + DC_PAD / 2)
    draw.stack("vdec", "Metal1", "TopMetal1", lower)
    keepout += [upper.enlarged(PIN_CLEAR, PIN_CLEAR), lower.enlarged(PIN_CLEAR, PIN_CLEAR)]

    # bank in a row under the resistor, top plates joined on TopMetal1
    side = caps[0]["w"]
    x_bank = snap(lower.center().x - (len(caps) * (side + 4.0)) / 2)
    y_bank = snap(lower.bottom - 8.0 - side)
    for k, entry in enumerate(caps):
        cmim = draw.pcell("cmim", {"w": um(entry["w"]), "l": um(entry["l"])})
        x = snap(x_bank + k * (entry["w"] + 4.0))
        draw.place(cmim, x, y_bank)
        inset = 0.36 + 0.42
        box = db.DBox(x + inset, y_bank + inset, x + entry["w"] - inset, y_bank + entry["l"] - inset)
        draw.cuts_mim(box)
        draw.rect("TopMetal1", x + 0.36, y_bank + 0.36, x + entry["w"] - 0.36, y_bank + entry["l"] - 0.36)
        draw.stack("gnd", "Metal1", "Metal5", db.DBox(x - 0.6, y_bank - 4.6, x + entry["w"] + 0.6, y_bank - 0.6), record=False)
        draw.rect("Metal5", x - 0.6, y_bank - 4.6, x + entry["w"] + 0.6, y_bank)
    bank_right = snap(x_bank + len(caps) * (side + 4.0) - 4.0)
    draw.rect("TopMetal1", x_bank, y_bank + side / 2 - 4.0, max(bank_right, lower.right), y_bank + side / 2 + 4.0)
    draw.rect("TopMetal1", lower.left, y_bank + side / 2, lower.right, lower.top)
    y_vcc = snap(isle1.top + 4.0)
    vcc_layer = core.ports["vcc"][0][0]
    x_spans = [box.center().x for box in north_vcc] + [x_bank]
    draw.rect("TopMetal1", min(x_spans) - 2.0, y_vcc - 2.0, max(x_spans) + 2.0, y_vcc + 2.0)
    draw.rect("TopMetal1", x_bank, y_vcc, x_bank + 4.0, y_bank + side / 2)
    draw.dc_wires.append(("TopMetal1", db.DBox(min(x_spans), y_vcc, max(x_spans), y_vcc)))
    for box in north_vcc:
        xc = box.center().x
        draw.rect(vcc_layer, xc - 2.0, box.bottom, xc + 2.0, y_vcc + 2.0)
        if vcc_layer != "TopMetal1":
            draw.stack("vcc", vcc_layer, "TopMetal1", db.DBox(xc - 2.0, y_vcc - 2.0, xc + 2.0, y_vcc + 2.0), record=False)
        if vcc_layer == "Metal1":
            keepout.append(db.DBox(xc - 2.0, box.bottom, xc + 2.0, y_vcc + 2.0).enlarged(PIN_CLEAR, PIN_CLEAR))

    # ------------------------------------------------------------- plane
    plane(b, cell_w, cell_h, keepout, ends)
    return b, dict(cell_w=cell_w, cell_h=cell_h, pads=pads, ends=ends, y_rf=y_rf)


def ground_pad_dc(draw):
    """A DC gnd pad: TopMetal2 stacked down to the plane in blocks under the slit limit."""
    cell = draw.layout.cell("lna122_gnd_dcpad")
    if cell is not None:
        return cell
    cell = draw.layout.create_cell("lna122_gnd_dcpad")
    draw.rect("TopMetal2", 0, 0, DC_PAD, DC_PAD, cell)
    draw.rect("Passiv", PASSIV_INSET, PASSIV_INSET, DC_PAD - PASSIV_INSET, DC_PAD - PASSIV_INSET, cell)
    step = (DC_PAD - 2 * GROUND_BLOCK) / 3
    for i in range(2):
        for j in range(2):
            x, y = step + i * (GROUND_BLOCK + step), step + j * (GROUND_BLOCK + step)
            draw.stack("gnd", "Metal1", "TopMetal2", db.DBox(x, y, x + GROUND_BLOCK, y + GROUND_BLOCK), cell, record=False)
    return cell


def plane(b, cell_w, cell_h, keepout, ends):
    """The slotted Metal1 plane round the islands, meeting k and gnd on the north edges."""
    draw, dbu = b.draw, b.dbu
    core = draw.core

    def region(box):
        return db.Region(box.to_itype(dbu))

    metal = region(db.DBox(0, 0, cell_w, cell_h))
    for stage in (1, 3):
        metal -= region(b.island(stage).enlarged(ISLAND_CLEAR, ISLAND_CLEAR))
    for name in ("e1", "e3"):
        strip = draw.lines["XTe1" if name == "e1" else "XTe3"]["region"].bbox().to_dtype(dbu)
        metal -= region(db.DBox(strip.left - PIN_CLEAR, strip.bottom - ISLAND_CLEAR, strip.right + PIN_CLEAR, strip.top))
    for box in keepout:
        metal -= region(box)
    fingers = db.Region()
    for net in ("k2", "k4", "gnd"):
        for layer, box in core.ports[net]:
            box = b.core_at * box
            if layer == "Metal1" and box.top >= core.north + b.core_at.disp.y - 1e-3:
                fingers += region(db.DBox(box.left, box.bottom, box.right, box.top + ISLAND_CLEAR))
    metal = (metal + fingers).merged()
    draw.top.shapes(draw.layer("Metal1")).insert(metal)

    # Slits run along the nearest line, so they lie along its return current.
    inner = metal.sized(-round(SLIT_ENCLOSURE / dbu))
    blocked = db.Region(draw.top.begin_shapes_rec(draw.layer("Via1"))).sized(round(SLIT_VIA_CLEAR / dbu))
    for inst in draw.top.each_inst():
        if inst.cell.name.startswith("lna122_XC") or inst.cell.name in ("lna122_gndpad", "lna122_gnd_dcpad"):
            blocked += region(inst.dbbox().enlarged(1.0, 1.0))
    for name, entry in draw.lines.items():
        if b.net.lines[name]["emitter"]:
            blocked += entry["region"].sized(round(2.0 / dbu))
    allowed = inner - blocked
    segments = []
    for name, entry in draw.lines.items():
        points = entry["points"]
        segments += [(p, q) for p, q in zip(points, points[1:])]
    along, across = SLIT_PITCH
    slits = db.Region()
    y = SLIT_PITCH[1] / 2
    while y < cell_h:
        x = SLIT_PITCH[0] / 2
        while x < cell_w:
            vertical = False
            if segments:
                near = min(segments, key=lambda s: distance((x, y), s))
                vertical = near[0][0] == near[1][0] and distance((x, y), near) < 3 * SPACING
            half = (SLIT_WIDTH / 2, SLIT_LENGTH / 2) if vertical else (SLIT_LENGTH / 2, SLIT_WIDTH / 2)
            slit = region(db.DBox(snap(x - half[0]), snap(y - half[1]), snap(x + half[0]), snap(y + half[1])))
            if (slit - allowed).is_empty():
                slits += slit
            x += along
        y += across
    draw.top.shapes(draw.layer("Metal1", SLIT)).insert(slits)
    b.plane_area = metal.area() * dbu * dbu
    b.slit_area = slits.area() * dbu * dbu


def distance(point, segment):
    (x1, y1), (x2, y2) = segment
    x = min(max(point[0], min(x1, x2)), max(x1, x2))
    y = min(max(point[1], min(y1, y2)), max(y1, y2))
    return math.hypot(point[0] - x, point[1] - y)


#---------------------------------------------------------------
# main
#---------------------------------------------------------------
def write_table(draw, path):
    """The junctions' lead table: landing stacks and strips between a line and what it meets."""
    about = {
        "stack": "landing stack beyond a cap feed, from the feed's metal to the line's",
        "join": "TopMetal2 strip joining two lines at a port",
        "short": "stack from the line's end down to the plane",
    }
    text = ["#" + "-" * 63, "# lna122_leads_top.toml drawn junctions of the lines in lna122", "#" + "-" * 63,
            "# Written by layout/lna122.py (--table PATH). Boxes are x1 y1 x2 y2 in lna122 um.", ""]
    for branch in sorted(draw.leads):
        kind = "join" if branch.endswith(".join") else ("short" if branch.startswith("XT") else "stack")
        text += [f"[\"{branch}\"]", f'about = "{about[kind]}"', ""]
        for part in ("strip", "via"):
            for entry in draw.leads[branch][part]:
                text.append(f"[[\"{branch}\".{part}]]")
                for key, item in entry.items():
                    shown = "[" + ", ".join(f"{v:.3f}" for v in item) + "]" if key == "box" else (
                        f'"{item}"' if isinstance(item, str) else str(item))
                    text.append(f"{key:<6}= {shown}")
                text.append("")
    Path(path).write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the cell lna122.")
    parser.add_argument("--core", default=str(ROOT / "build/gds/lna122_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "build/gds/lna122.gds"))
    parser.add_argument("--table", default=None)
    args = parser.parse_args(argv)
    b, plan = build(args.core)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    b.layout.write(args.out)
    if args.table:
        write_table(b.draw, args.table)
    for name, (target, drawn) in sorted(b.short.items()):
        width = b.sizes[name][0]
        degrees = drawn / lines.length_for_deg(1.0, width, F0)
        print(f"{name}: netlist {target:.1f} um ({b.net.lines[name]['deg']} deg) is under its shortest route "
              f"of {drawn:.1f} um ({degrees:.1f} deg)")
    for name in b.overlaps:
        print(f"{name}: its route folds onto itself")
    print(f"lna122: {plan['cell_w']:.1f} x {plan['cell_h']:.1f} um, {plan['cell_w'] * plan['cell_h'] * 1e-6:.4f} mm2, "
          f"plane {b.plane_area:.0f} um2 with {100 * b.slit_area / b.plane_area:.1f} % slits")


if __name__ == "__main__":
    main()

#---------------------------------------------------------------
# lna122.py             layout of the drawn LNA
#---------------------------------------------------------------
# .venv/bin/python layout/lna122.py [--core GDS] [--out GDS] [--leads TOML] [--routes TOML]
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
    "Activ": (1, 0), "Cont": (6, 0), "Passiv": (9, 0), "dfpad": (41, 0),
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
# floor plan figures, um
#---------------------------------------------------------------
EDGE = 8.0                        # pads from the cell's edge, Pad.fR 7 of plane beyond a pad
RF_PAD = 50.0                     # ground-signal-ground pad, TopMetal2 alone
RF_PITCH = 100.0
DC_PAD = 60.0
DC_GAP = 8.0                      # Pad.bR 8.4 between openings
PASSIV_INSET = 2.5                # TopMetal2 enclosure of the opening, Pas.c 2.1
PAD_STACK_SKIRT = 8.0             # ground stacks beside a ground pad, outside its dfpad
ISLAND_CLEAR = 2.0                # plane kept off an island's outline
CAP_CLEAR = 3.0                   # a cap's tie ring from an island
PIN_CLEAR = 1.0                   # plane kept off a pin it must not meet
LAND = 5.0                        # landing beyond a cap feed, along the feed
JOIN = 5.0                        # height of the TopMetal2 join at a b or c pin
CAP_BORDER = 5.63                 # rfcmim cell beyond its plate, feed and tie ring
JUNCTION = 10.0                   # TopMetal2 at a b or c pin, where a cap and a line meet
LINE_FROM_PIN = 4.5               # a line's start from the pin it leaves at a junction
ESD_FROM_PAD = 15.0               # the ESD stub's riser east of the rfin pads
WIRE = 3.0                        # f and l wires to their shorts, 2 to 4 um
DC_WIDTH = 2.0
TRACK_PITCH = 5.0
TRACK_CLEAR = 8.0                 # tracks below the lowest line edge
ROW_CLEAR = 20.0                  # north pad row above the highest line edge
BEND_ROOM = 8.0                   # straight run a bend needs before a landing
FEED_RUN = 31.5                   # a feed line's jog and its run under C_f
OUT_DROP = 14.0                   # TL_OUT's upper run below island 2
SLIT_WIDTH = 3.0                  # Slt.a 2.8
SLIT_LENGTH = 20.0
SLIT_PITCH = (25.0, 25.0)         # along, across the return current
SLIT_ENCLOSURE = 1.5              # Slt.f 1.0
SLIT_VIA_CLEAR = 0.5              # Slt.h1 0.3
DC_CLEAR = 12.0                   # a DC riser from a line it runs beside
TM2_MIN = 2.1                     # least TopMetal2 across a mitred bend, TM2.a 2.0

TECH = wiring.read_technology()
HEIGHT = TECH.conductors["TopMetal2"].bottom_um - TECH.conductors["Metal1"].top_um
SPACING = 3 * HEIGHT              # RF line to RF line, edge to edge
UNSPACED = ("XTis", "XTe1", "XTe3")
ROUTED = ("XTesd", "XTin", "XTf1", "XTl1", "XTis", "XTf3", "XTl2", "XTout")


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


def dbox(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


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
                # the k leads end on gnd, which is no network node of their own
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
# core ports and islands
#---------------------------------------------------------------
class Core:
    """The core's ports read from its GDS labels, each a (layer, box) list, and its two islands."""

    NEEDED = ("b1", "c2", "b3", "c4", "e1", "e3", "k2", "k4", "f1", "f3", "l1", "l2", "vcc", "gnd")

    def __init__(self, layout, cell):
        self.cell = cell
        self.ports = {}
        for name in METALS:
            number, _ = LAYERS[name]
            pins = db.Region(cell.begin_shapes_rec(layout.layer(number, PIN)))
            for shape in cell.begin_shapes_rec(layout.layer(number, PIN_TEXT)).each():
                if not shape.shape().is_text():
                    continue
                text = shape.shape().text.transformed(shape.trans())
                point = db.Point(text.trans.disp.x, text.trans.disp.y)
                hit = [p.bbox() for p in pins.each() if p.bbox().enlarged(1, 1).contains(point)]
                if not hit:
                    raise LayoutError(f"core label {text.string} on {name} has no pin shape")
                self.ports.setdefault(text.string, []).append((name, hit[0].to_dtype(layout.dbu)))
        for needed in self.NEEDED:
            if needed not in self.ports:
                raise LayoutError(f"the core has no port {needed}")

        # Each island is the extent of the core's shapes on its side of the gap.
        middle = (self.box("c2").right + self.box("b3").left) / 2
        west, east = db.Box(), db.Box()
        for index in layout.layer_indexes():
            for shape in cell.begin_shapes_rec(index).each():
                box = shape.shape().bbox().transformed(shape.trans())
                if box.empty():
                    continue
                if box.center().x * layout.dbu < middle:
                    west += box
                else:
                    east += box
        self.islands = {1: west.to_dtype(layout.dbu), 3: east.to_dtype(layout.dbu)}
        gap = self.islands[3].left - self.islands[1].right
        if gap <= 0:
            raise LayoutError("the core's islands overlap: no gap between stage 1 and stage 2")
        self.gap = gap

    def check_contract(self):
        """The floor plan this script draws: rectangular islands with b and f on the west edge, c on
        the east edge, e and k side by side on the north edge."""
        faults = []
        for stage, b, c, e, k in ((1, "b1", "c2", "e1", "k2"), (3, "b3", "c4", "e3", "k4")):
            isle = self.islands[stage]
            if isle.left < self.box(b).left - 2.0:
                faults.append(f"island {stage} reaches {self.box(b).left - isle.left:.1f} um west of {b}")
            if isle.right > self.box(c).right + 2.0:
                faults.append(f"island {stage} reaches {isle.right - self.box(c).right:.1f} um east of {c}")
            for port in (e, k):
                if self.box(port).top < isle.top - 1.0:
                    faults.append(f"{port} is {isle.top - self.box(port).top:.1f} um below island {stage}'s north edge")
            if abs(self.box(e).center().x - self.box(k).center().x) > 6.0:
                faults.append(f"{e} and {k} are {abs(self.box(e).center().x - self.box(k).center().x):.1f} um apart")
        if faults:
            raise LayoutError("the core does not meet the floor plan: " + "; ".join(faults))

    def one(self, name):
        if len(self.ports[name]) != 1:
            raise LayoutError(f"core port {name} has {len(self.ports[name])} pins where one is drawn")
        return self.ports[name][0]

    def box(self, name):
        return self.one(name)[1]


#---------------------------------------------------------------
# drawing primitives
#---------------------------------------------------------------
class Drawing:
    """The cell lna122 and its sub-cells, with the lead pieces of the f and l wires."""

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

    def layer(self, name, datatype=None):
        number, drawn = LAYERS[name]
        return self.layout.layer(number, drawn if datatype is None else datatype)

    def rect(self, name, x1, y1, x2, y2, cell=None, datatype=None):
        box = dbox(x1, y1, x2, y2)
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
        if room_x < size or room_y < size:
            raise LayoutError(f"{name} does not fit in {box}")
        columns = int((room_x - size) // (size + space)) + 1
        rows = int((room_y - size) // (size + space)) + 1
        step = size + space
        if columns > 3 and rows > 3:
            columns = int((room_x - size) // (size + wide)) + 1
            rows = int((room_y - size) // (size + wide)) + 1
            step = size + wide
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

    def stack(self, lower, upper, box, cell=None, branch=None):
        """Metal from lower to upper over box with every via level between as an array."""
        first, last = METALS.index(lower), METALS.index(upper)
        for metal in METALS[first:last + 1]:
            self.rect(metal, box.left, box.bottom, box.right, box.top, cell)
        for metal, above in zip(METALS[first:last], METALS[first + 1:last + 1]):
            via = VIA_BETWEEN[(metal, above)]
            count = self.cuts(via, box, cell)
            if branch:
                self.lead(branch, "via", layer=via, box=box, cuts=count)
        return box

    def lead(self, branch, kind, about=None, **entry):
        box = entry["box"]
        entry["box"] = [round(v, 3) for v in (box.left, box.bottom, box.right, box.top)]
        record = self.leads.setdefault(branch, {"about": "", "strip": [], "via": []})
        if about:
            record["about"] = about
        record[kind].append(entry)

    def strip(self, branch, layer, box, along, over="Metal1"):
        """A wire piece that the lead table carries."""
        self.rect(layer, box.left, box.bottom, box.right, box.top)
        self.lead(branch, "strip", layer=layer, box=box, along=along, over=over)
        return box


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
    """Cut of a right-angle bend as a fraction of its diagonal, after Douville and James.

    The cut is held to what leaves TM2_MIN across the bend, because on narrow lines the formula
    takes away the whole diagonal."""
    wanted = 0.52 + 0.65 * math.exp(-1.35 * width / HEIGHT)
    return min(wanted, 1.0 - TM2_MIN / (width * math.sqrt(2)))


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


def clean(points):
    """The path without repeated points and with collinear runs joined."""
    kept = [points[0]]
    for p in points[1:]:
        if p != kept[-1]:
            kept.append(p)
    joined = [kept[0]]
    for p, q in zip(kept[1:], kept[2:] + [None]):
        if q is not None and direction(joined[-1], p) == direction(p, q):
            continue
        joined.append(p)
    return joined


def meander(points, target, segment, side, reach, width):
    """The centre path with folds on one segment adding exactly the missing length.

    Folds stand off the segment to the left (side +1) or right (side -1) of its direction, at
    most reach deep, their legs one line pitch apart."""
    missing = target - path_length(points)
    if missing <= 2 * GRID:
        return points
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
    return folded


def segment_gap(p, q):
    """Edge-free distance between two Manhattan segments given as point pairs."""
    (ax1, ay1), (ax2, ay2) = p
    (bx1, by1), (bx2, by2) = q
    dx = max(0.0, max(min(ax1, ax2), min(bx1, bx2)) - min(max(ax1, ax2), max(bx1, bx2)))
    dy = max(0.0, max(min(ay1, ay2), min(by1, by2)) - min(max(ay1, ay2), max(by1, by2)))
    return math.hypot(dx, dy)


#---------------------------------------------------------------
# pads
#---------------------------------------------------------------
def pad_cells(drawing):
    """Signal, ground and DC pad cells, each with the kit's pad marker over its TopMetal2."""
    layout = drawing.layout

    def plate(cell, size):
        drawing.rect("TopMetal2", 0, 0, size, size, cell)
        drawing.rect("dfpad", 0, 0, size, size, cell)
        drawing.rect("Passiv", PASSIV_INSET, PASSIV_INSET, size - PASSIV_INSET, size - PASSIV_INSET, cell)

    signal = layout.create_cell("lna122_rfpad")
    plate(signal, RF_PAD)

    # Ground pads reach the plane through stacks in a skirt round the pad, because the pad rules
    # allow no TopVia2 under the opening.
    ground = layout.create_cell("lna122_gndpad")
    plate(ground, RF_PAD)
    skirt = PAD_STACK_SKIRT
    for box in (dbox(-skirt, -skirt, RF_PAD + skirt, 0), dbox(-skirt, RF_PAD, RF_PAD + skirt, RF_PAD + skirt)):
        drawing.stack("Metal1", "TopMetal2", box, ground)
    for box in (dbox(-skirt, 0, 0, RF_PAD), dbox(RF_PAD, 0, RF_PAD + skirt, RF_PAD)):
        skirt_side(drawing, box, ground)

    dc = layout.create_cell("lna122_dcpad")
    plate(dc, DC_PAD)

    dc_ground = layout.create_cell("lna122_gnd_dcpad")
    plate(dc_ground, DC_PAD)
    drawing.stack("Metal1", "TopMetal2", dbox(-skirt, DC_PAD, DC_PAD + skirt, DC_PAD + skirt), dc_ground)
    for box in (dbox(-skirt, 0, 0, DC_PAD), dbox(DC_PAD, 0, DC_PAD + skirt, DC_PAD)):
        skirt_side(drawing, box, dc_ground)
    return signal, ground, dc, dc_ground


def skirt_side(drawing, box, cell):
    """A side of a pad's skirt: whole metal, its cuts kept 1 um off the ends, where the cuts of
    the top and bottom sides start."""
    for metal in METALS:
        drawing.rect(metal, box.left, box.bottom, box.right, box.top, cell)
    drawing.stack("Metal1", "TopMetal2", dbox(box.left, box.bottom + 1.0, box.right, box.top - 1.0), cell)


#---------------------------------------------------------------
# the drawn LNA
#---------------------------------------------------------------
class Builder:
    def __init__(self, core_gds):
        self.net = Netlist()
        self.draw = Drawing(core_gds)
        self.layout = self.draw.layout
        self.dbu = self.layout.dbu
        self.routes = {}
        self.keepout = []
        self.sizes = {}
        for name, entry in self.net.lines.items():
            if entry["emitter"]:
                continue
            # widths on a 10 nm step, so the edges stay on the grid
            width = round(lines.width_for_z0(entry["z0"]), 2)
            self.sizes[name] = (width, lines.length_for_deg(entry["deg"], width, F0))

    def width(self, name):
        return self.sizes[name][0]

    def target(self, name):
        return self.sizes[name][1]

    def pitch(self, name):
        return snap(SPACING + self.width(name))

    # -- core and ports in the cell's coordinates

    def place_core(self, x, y):
        self.core_at = self.draw.place(self.draw.core.cell, x, y)

    def port(self, name):
        layer, box = self.draw.core.one(name)
        return layer, self.core_at * box

    def pin(self, name):
        return self.port(name)[1]

    def island(self, stage):
        return self.core_at * self.draw.core.islands[stage]

    # -- caps

    def cap(self, name, terminal, tip, facing):
        """A network cap_rfcmim in its own cell, placed so that the feed of terminal ('plus' or
        'minus') ends at the point tip and faces the direction facing (dx, dy). Returns the feed
        tips' boxes and the cell's outline."""
        entry = self.net.caps[name]
        params = {"w": um(entry["w"]), "l": um(entry["l"]), "wfeed": um(entry["wfeed"])}
        device = self.draw.pcell("rfcmim", params)
        holder = self.layout.create_cell(f"lna122_{name}")
        holder.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans()))

        def pin(layer, trans=db.DCplxTrans()):
            region = db.Region(device.begin_shapes_rec(self.draw.layer(layer, PIN)))
            return trans * region.bbox().to_dtype(self.dbu)

        native = {"plus": 180, "minus": 0}[terminal]
        wanted = {(1, 0): 0, (0, 1): 90, (-1, 0): 180, (0, -1): 270}[facing]
        rotation = (wanted - native) % 360
        turn = db.DCplxTrans(1, rotation, False, 0, 0)
        own = pin("TopMetal1" if terminal == "plus" else "Metal5", turn)
        edge = db.DPoint(own.center().x + facing[0] * own.width() / 2, own.center().y + facing[1] * own.height() / 2)
        trans = self.draw.place(holder, tip[0] - edge.x, tip[1] - edge.y, rotation)
        return {"plus": pin("TopMetal1", trans), "minus": pin("Metal5", trans), "box": trans * device.dbbox(),
                "trans": trans}

    def landing(self, tip, facing, lower, upper, across, branch=None):
        """A landing beyond a feed tip, LAND long, stacked from the feed's metal to upper."""
        across = max(across, LAND)
        if facing[0]:
            x = tip.right if facing[0] > 0 else tip.left - LAND
            box = dbox(x, tip.center().y - across / 2, x + LAND, tip.center().y + across / 2)
        else:
            y = tip.top if facing[1] > 0 else tip.bottom - LAND
            box = dbox(tip.center().x - across / 2, y, tip.center().x + across / 2, y + LAND)
        if lower != upper:
            self.draw.stack(*sorted((lower, upper), key=METALS.index), box, branch=branch)
        else:
            self.draw.rect(lower, box.left, box.bottom, box.right, box.top)
        self.draw.rect(lower, min(tip.left, box.left), min(tip.bottom, box.bottom), max(tip.right, box.right),
                       max(tip.top, box.top))
        return box

    def plane_tie(self, box):
        """A cap's MINUS landing stacked down to the plane."""
        self.draw.stack("Metal1", "Metal5", box)

    # -- lines

    def line(self, name, route, stretch=(0.0, 0.0), fold=None):
        """Draws a network line to its length from the line model.

        route(t) gives the centre path for a stretch t between the two bounds, its length rising
        with t; what the longest stretch leaves is taken up by folds (segment, side, reach). The
        shortest route is the path at the lower bound; a netlist length under it draws the route."""
        width, wanted = self.sizes[name]
        low, high = stretch

        def path(t):
            return clean([(snap(x), snap(y)) for x, y in route(t)])

        shortest, longest = path_length(path(low)), path_length(path(high))
        target = max(wanted, shortest)
        if target <= shortest + GRID:
            points = path(low)
        elif target <= longest:
            t = low + (high - low) * (target - shortest) / (longest - shortest)
            for _ in range(6):
                points = path(t)
                t += (target - path_length(points)) * (high - low) / (longest - shortest)
            points = path(t)
        elif fold is not None:
            points = clean(meander(path(high), target, *fold, width))
        else:
            raise LayoutError(f"{name}: {target:.1f} um is over its longest route of {longest:.1f} um")
        drawn = path_length(points)
        if abs(drawn - target) > 0.05:
            raise LayoutError(f"{name}: route of {drawn:.2f} um against {target:.2f} um")
        self.routes[name] = {"route_um": shortest, "drawn_um": drawn, "width": width}

        cell = self.layout.create_cell(f"lna122_{name}")
        region = outline(points, width, self.dbu)
        cell.shapes(self.draw.layer("TopMetal2")).insert(region)
        margin = snap(HEIGHT)
        marker = db.DPath([db.DPoint(*p) for p in points], snap(width + 2 * margin), margin, margin)
        for metal in METALS:
            cell.shapes(self.draw.layer(metal, NOFILL)).insert(marker)
        for tag, point in (("a", points[0]), ("b", points[-1])):
            cell.shapes(self.draw.layer("TEXT")).insert(db.DText(tag, point[0], point[1]))
        self.draw.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        self.draw.lines[name] = {"points": points, "width": width, "region": region}
        return points

    def emitter_return(self, name, pin_box):
        """TL_E as a Metal1 strip north from the e pin, long enough for its inductance by the
        wiring model's strip formula; returns the strip's box."""
        entry = self.net.lines[name]
        width = snap(pin_box.width())
        low, high = 0.5, 200.0
        for _ in range(60):
            middle = (low + high) / 2
            strip = wiring._strip(TECH, {"layer": "Metal1", "box": [0.0, 0.0, width, middle], "along": "y",
                                         "over": "substrate"}, name)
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

    def ground_lead(self, name, pin_box):
        """The Metal1 finger from a k pin north to the plane, in its own cell so that the cut test
        can take it out."""
        cell = self.layout.create_cell(f"lna122_{name}")
        box = db.DBox(pin_box.left, pin_box.top, pin_box.right, pin_box.top + ISLAND_CLEAR + PIN_CLEAR)
        cell.shapes(self.draw.layer("Metal1")).insert(box)
        for tag, y in (("a", pin_box.top), ("b", box.top)):
            cell.shapes(self.draw.layer("TEXT")).insert(db.DText(tag, box.center().x, y))
        self.draw.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        return box

    # -- checks

    def check_spacing(self):
        """Different RF lines at least SPACING apart edge to edge, except within SPACING of a node
        or a cap that joins them, and TL_IS and TL_E."""
        joined = {}
        for cap in self.net.caps.values():
            for a in cap["nodes"][:2]:
                for b in cap["nodes"][:2]:
                    joined.setdefault(a, set()).add(b)
        names = [n for n in self.draw.lines if n not in UNSPACED]
        faults = []
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                ends = []
                for a, pa in zip(self.net.lines[first]["nodes"], (0, -1)):
                    for b, pb in zip(self.net.lines[second]["nodes"], (0, -1)):
                        if a == b or b in joined.get(a, ()):
                            ends.append((self.draw.lines[first]["points"][pa], self.draw.lines[second]["points"][pb]))
                gap = self._gap(first, second, ends)
                if gap < SPACING - 0.01:
                    faults.append(f"{first} and {second} are {gap:.1f} um apart")
        if faults:
            raise LayoutError("RF lines closer than three plane heights: " + "; ".join(faults))

    def _gap(self, first, second, ends):
        one, two = self.draw.lines[first], self.draw.lines[second]
        least = math.inf
        for p in zip(one["points"], one["points"][1:]):
            for q in zip(two["points"], two["points"][1:]):
                gap = segment_gap(p, q) - one["width"] / 2 - two["width"] / 2
                if gap >= least:
                    continue
                near = any(segment_gap(p, (a, a)) < SPACING + one["width"] and segment_gap(q, (b, b)) < SPACING + two["width"]
                           for a, b in ends)
                if near:
                    continue
                least = gap
        return least

    def check_riser(self, box, what):
        """A DC wire may cross a line but never run beside one closer than DC_CLEAR."""
        vertical = box.height() > box.width()
        for name, entry in self.draw.lines.items():
            if self.net.lines[name]["emitter"]:
                continue
            for p, q in zip(entry["points"], entry["points"][1:]):
                parallel = (p[0] == q[0]) == vertical
                if not parallel:
                    continue
                seg = ((box.center().x, box.bottom), (box.center().x, box.top)) if vertical else \
                      ((box.left, box.center().y), (box.right, box.center().y))
                gap = segment_gap(seg, (p, q)) - entry["width"] / 2 - min(box.width(), box.height()) / 2
                if gap < DC_CLEAR:
                    raise LayoutError(f"{what} runs {gap:.1f} um beside {name}")


#---------------------------------------------------------------
# floor plan
#---------------------------------------------------------------
def build(core_gds):
    b = Builder(core_gds)
    draw = b.draw
    core = draw.core
    core.check_contract()
    signal_pad, ground_pad, dc_pad, dc_ground_pad = pad_cells(draw)
    w = b.width
    cap_size = {name: entry["w"] + 2 * CAP_BORDER for name, entry in b.net.caps.items()}

    # ------------------------------------------------------------- placement of the core
    # x: the rfin pads, the ESD riser, TL_IN's fold and C_in set where island 1 starts.
    x_esd = EDGE + RF_PAD + ESD_FROM_PAD
    x_in_up = snap(x_esd + w("XTesd") / 2 + SPACING + w("XTin") / 2)
    x_cin = snap(x_in_up + b.pitch("XTin"))
    x_island1 = snap(x_cin + cap_size["XCin"] / 2 + CAP_CLEAR)
    isle1_raw, isle3_raw = core.islands[1], core.islands[3]
    y_rf_raw = core.box("b1").center().y

    # y: the feed lines' folds, the tracks and the DC pad row set where the islands start.
    lows = []
    for stage, line in ((1, "XTf1"), (3, "XTf3")):
        isle = core.islands[stage]
        land_bottom = isle.bottom - CAP_CLEAR - cap_size[f"XCf{stage}"] / 2 - LAND / 2
        start = y_rf_raw - (JOIN / 2 if stage == 1 else w("XTis") / 2)
        floor = isle.bottom - CAP_CLEAR - cap_size[f"XCf{stage}"] - 3.0 - w(line) / 2
        lows.append(min(floor, (start + land_bottom + 2 * FEED_RUN - b.target(line)) / 2) - w(line) / 2)
    lows.append(isle3_raw.bottom - OUT_DROP - b.pitch("XTout") - w("XTout") / 2)
    lowest = min(lows)
    x_shift = snap(x_island1 - isle1_raw.left)
    cell_w = snap(rfout_x(b, core.box("c4").right + x_shift, cap_size) + RF_PAD + EDGE)
    south = south_plan(core, x_shift, cell_w)
    levels = 1 + max(level for _, _, level in south)
    pad_top = lowest - TRACK_CLEAR - DC_WIDTH / 2 - (levels - 1) * TRACK_PITCH - DC_WIDTH / 2 - TRACK_CLEAR
    y_shift = snap(EDGE + DC_PAD - pad_top)
    # the south row runs under the rf pads, so their south ground pad clears it
    y_shift = max(y_shift, snap(EDGE + DC_PAD + DC_GAP + PAD_STACK_SKIRT + RF_PITCH + RF_PAD / 2 - y_rf_raw))
    b.place_core(x_shift, y_shift)
    isle1, isle3 = b.island(1), b.island(3)
    y_rf = snap(b.pin("b1").center().y)
    if abs(b.pin("c2").center().y - y_rf) > 0.01 or abs(b.pin("b3").center().y - y_rf) > 0.01 or \
            abs(b.pin("c4").center().y - y_rf) > 0.01:
        raise LayoutError("b1, c2, b3 and c4 are not at one height")
    top = max(isle1.top, isle3.top)

    # ------------------------------------------------------------- input: C_in, TL_IN, ESD, pads
    b1 = b.pin("b1")
    draw.rect("TopMetal2", x_cin - LAND / 2, y_rf - JOIN / 2, b1.right, y_rf + JOIN / 2)
    cap_in = b.cap("XCin", "minus", (x_cin, y_rf + JOIN / 2), (0, -1))
    draw.stack("Metal5", "TopMetal2", dbox(x_cin - LAND / 2, y_rf - JOIN / 2, x_cin + LAND / 2, y_rf + JOIN / 2))
    draw.rect("Metal5", cap_in["minus"].left, y_rf, cap_in["minus"].right, cap_in["minus"].top)
    land_nin = b.landing(cap_in["plus"], (0, 1), "TopMetal1", "TopMetal2", max(w("XTin"), LAND))
    draw.lead("b1", "strip", about="TopMetal2 from the b1 pin to C_in's landing, TL_F1 leaves it",
              layer="TopMetal2", box=dbox(x_cin + LAND / 2, y_rf - JOIN / 2, b1.left, y_rf + JOIN / 2),
              along="x", over="Metal1")

    pads = {}
    for k, cell in ((-1, ground_pad), (0, signal_pad), (1, ground_pad)):
        y = snap(y_rf + k * RF_PITCH - RF_PAD / 2)
        draw.place(cell, EDGE, y)
        if k == 0:
            pads["rfin"] = db.DBox(EDGE, y, EDGE + RF_PAD, y + RF_PAD)
            draw.label("rfin", "TopMetal2", pads["rfin"])
    pad_in = pads["rfin"]

    # TL_IN: east along the axis, one fold north, down into C_in's top landing
    y_land_in = land_nin.top

    def route_in(t):
        return [(pad_in.right, y_rf), (x_in_up, y_rf), (x_in_up, y_land_in + t), (x_cin, y_land_in + t), (x_cin, y_land_in)]

    b.line("XTin", route_in, (BEND_ROOM + w("XTin"), 400.0))
    in_top = max(p[1] for p in draw.lines["XTin"]["points"]) + w("XTin") / 2

    # ESD stub: up through the gap between the signal and north ground pads, then east
    y_esd_gap = snap(y_rf + RF_PITCH / 2)
    y_esd = snap(in_top + SPACING + w("XTesd") / 2)
    x_esd_start = snap(pad_in.right - 10.0)

    def route_esd(t):
        return [(x_esd_start, pad_in.top), (x_esd_start, y_esd_gap), (x_esd, y_esd_gap), (x_esd, y_esd),
                (x_esd + BEND_ROOM + t, y_esd)]

    esd_reach = isle3.left - x_esd
    path = b.line("XTesd", route_esd, (0.0, esd_reach), (3, 1, 120.0))
    end = path[-1]
    half = max(w("XTesd"), 6.0) / 2
    draw.stack("Metal1", "TopMetal2", dbox(end[0], end[1] - half, end[0] + 2 * half, end[1] + half))

    # ------------------------------------------------------------- feeds, both stages alike
    for stage, line, cap, fname in ((1, "XTf1", "XCf1", "f1"), (3, "XTf3", "XCf3", "f3")):
        isle = b.island(stage)
        x_left = isle.left
        fpin = b.pin(fname)
        x_first = snap(x_left - LINE_FROM_PIN)
        x_wire = snap(x_left - CAP_CLEAR - WIRE / 2 - 1.5)
        x_down = snap(x_wire - FEED_RUN)
        if stage == 3 and x_down - w(line) / 2 < b.island(1).right + CAP_CLEAR:
            raise LayoutError(f"the gap of {core.gap:.1f} um cannot take TL_F3 beside C_f3")

        # C_f below the island, its PLUS feed facing east onto the wire from f
        y_cf = snap(isle.bottom - CAP_CLEAR - cap_size[cap] / 2)
        tip = (snap(x_wire - LAND / 2), y_cf)
        placed = b.cap(cap, "plus", tip, (1, 0))
        land = b.landing(placed["plus"], (1, 0), "TopMetal1", "TopMetal2", LAND)
        ground = b.landing(placed["minus"], (-1, 0), "Metal5", "Metal5", 6.0)
        b.plane_tie(ground)

        # the f wire: TopMetal2 stub on the pin, TopVia2 down, TopMetal1 to the landing
        branch = fname
        stub = dbox(x_wire - WIRE / 2 - 0.5, fpin.bottom, fpin.right, fpin.top)
        draw.strip(branch, "TopMetal2", stub, "x")
        draw.leads[branch]["about"] = f"{fname} to C_{fname}'s plate: TopMetal2 stub, TopVia2, TopMetal1 down"
        draw.stack("TopMetal1", "TopMetal2", dbox(stub.left, stub.bottom, stub.left + WIRE + 1.0, stub.top), branch=branch)
        wire = dbox(x_wire - WIRE / 2, land.top, x_wire + WIRE / 2, stub.bottom)
        draw.strip(branch, "TopMetal1", wire, "y")

        # line: down from the junction, west on a jog that clears the f stub and keeps TL_IN's
        # spacing where it can, down, east under C_f, up into the landing
        y_jog = snap(min(y_rf - JUNCTION / 2 - (SPACING + 3.0), fpin.top + 12.0 + w(line) / 2))
        y_jog = snap(max(y_jog, fpin.top + 6.0 + w(line) / 2))
        y_start = y_rf - (JOIN / 2 if stage == 1 else w("XTis") / 2)
        y_floor = snap(placed["box"].bottom - 3.0 - w(line) / 2)

        def route_feed(t, x_first=x_first, y_start=y_start, y_jog=y_jog, x_down=x_down, x_wire=x_wire,
                       y_floor=y_floor, land=land):
            y = y_floor - t
            return [(x_first, y_start), (x_first, y_jog), (x_down, y_jog), (x_down, y), (x_wire, y), (x_wire, land.bottom)]

        b.line(line, route_feed, (0.0, 200.0))

    # ------------------------------------------------------------- inter-stage: C_is, TL_IS, TL_L1, C_l1
    c2 = b.pin("c2")
    b3 = b.pin("b3")
    x_l1 = snap(c2.right + LINE_FROM_PIN)
    tip_is = (snap(c2.right + JUNCTION), y_rf)
    cap_is = b.cap("XCis", "plus", tip_is, (-1, 0))
    land_c2 = b.landing(cap_is["plus"], (-1, 0), "TopMetal1", "TopMetal2", LAND)
    draw.rect("TopMetal2", c2.left, y_rf - JOIN / 2, land_c2.left, y_rf + JOIN / 2)
    draw.lead("c2", "strip", about="TopMetal2 from the c2 pin to C_is's landing, TL_L1 leaves it",
              layer="TopMetal2", box=dbox(c2.right, y_rf - JOIN / 2, land_c2.left, y_rf + JOIN / 2),
              along="x", over="Metal1")
    land_nis = b.landing(cap_is["minus"], (1, 0), "Metal5", "TopMetal2", w("XTis"))
    x_b3_join = snap(b3.left - 2 * LINE_FROM_PIN)
    x_b3_last = snap(b3.left - LINE_FROM_PIN - w("XTf3") / 2 - 1.0)

    def route_is(t):
        return [(land_nis.right, y_rf), (x_b3_join + t, y_rf)]

    b.line("XTis", route_is, (0.0, max(0.0, x_b3_last - x_b3_join)))
    is_end = draw.lines["XTis"]["points"][-1][0]
    draw.rect("TopMetal2", is_end, y_rf - w("XTis") / 2, b3.right, y_rf + w("XTis") / 2)
    draw.lead("b3", "strip", about="TopMetal2 from the b3 pin to the end of TL_IS, TL_F3 leaves it",
              layer="TopMetal2", box=dbox(is_end, y_rf - w("XTis") / 2, b3.left, y_rf + w("XTis") / 2),
              along="x", over="Metal1")

    # l1 short: C_l1 upright over the l1 pin, PLUS down onto the wire
    l1 = b.pin("l1")
    horizontal = x_l1 - (l1.center().x + LAND / 2)
    y_cl_low = snap(top + CAP_CLEAR + LAND / 2)
    y_cl = snap(max(y_cl_low, y_rf + JOIN / 2 + b.target("XTl1") - horizontal))
    cap_l1 = b.cap("XCl1", "plus", (l1.center().x, y_cl + LAND / 2), (0, -1))
    land_l1 = dbox(l1.center().x - LAND / 2, y_cl - LAND / 2, l1.center().x + LAND / 2, y_cl + LAND / 2)
    draw.stack("TopMetal1", "TopMetal2", land_l1)
    draw.rect("TopMetal1", cap_l1["plus"].left, land_l1.top - 0.5, cap_l1["plus"].right, cap_l1["plus"].top)
    b.plane_tie(b.landing(cap_l1["minus"], (0, 1), "Metal5", "Metal5", 6.0))
    l_wire("l1", b, l1, land_l1)

    def route_l1(t):
        return [(x_l1, y_rf + JOIN / 2), (x_l1, y_cl), (land_l1.right, y_cl)]

    b.line("XTl1", route_l1)
    # C_l1 sits where the netlist length puts it; its lowest seat gives the shortest route
    b.routes["XTl1"]["route_um"] = (y_cl_low - y_rf - JOIN / 2) + horizontal

    # ------------------------------------------------------------- output: C_out, TL_OUT, TL_L2, C_l2
    c4 = b.pin("c4")
    x_l2 = snap(c4.right + LINE_FROM_PIN)
    x_cout = cout_x(c4.right, cap_size)
    cap_out = b.cap("XCout", "plus", (x_cout, y_rf - JOIN / 2), (0, 1))
    draw.rect("TopMetal2", c4.left, y_rf - JOIN / 2, x_cout + LAND / 2, y_rf + JOIN / 2)
    draw.stack("TopMetal1", "TopMetal2", dbox(x_cout - LAND / 2, y_rf - JOIN / 2, x_cout + LAND / 2, y_rf + JOIN / 2))
    draw.lead("c4", "strip", about="TopMetal2 from the c4 pin to C_out's landing, TL_L2 leaves it",
              layer="TopMetal2", box=dbox(c4.right, y_rf - JOIN / 2, x_cout - LAND / 2, y_rf + JOIN / 2),
              along="x", over="Metal1")
    land_nout = b.landing(cap_out["minus"], (0, -1), "Metal5", "TopMetal2", w("XTout"))

    x_out_up = snap(x_cout + b.pitch("XTout"))
    x_rfout = rfout_x(b, c4.right, cap_size)
    for k, cell in ((-1, ground_pad), (0, signal_pad), (1, ground_pad)):
        y = snap(y_rf + k * RF_PITCH - RF_PAD / 2)
        draw.place(cell, x_rfout, y)
        if k == 0:
            pads["rfout"] = db.DBox(x_rfout, y, x_rfout + RF_PAD, y + RF_PAD)
            draw.label("rfout", "TopMetal2", pads["rfout"])
    pad_out = pads["rfout"]
    y_out_in = snap(y_rf - RF_PAD / 2 + w("XTout") / 2 + 4.0)
    y_out_top = snap(isle3.bottom - OUT_DROP)
    x_out_west_max = snap(isle3.left + 2 * b.pitch("XTout"))

    y_out_low = y_out_top - b.pitch("XTout")
    y_out_first = snap(land_nout.bottom - BEND_ROOM - w("XTout") / 2)
    drop = y_out_first - y_out_low

    # first deeper under C_out, then the fold reaches west under island 2
    def route_out(t):
        tail = [(x_out_up, y_out_in), (pad_out.left, y_out_in)]
        if t <= drop:
            y = y_out_first - t
            return [(x_cout, land_nout.bottom), (x_cout, y), (x_out_up, y)] + tail
        x_west = x_cout - (t - drop)
        return [(x_cout, land_nout.bottom), (x_cout, y_out_top), (x_west, y_out_top), (x_west, y_out_low),
                (x_out_up, y_out_low)] + tail

    b.line("XTout", route_out, (0.0, drop + x_cout - x_out_west_max))

    l2 = b.pin("l2")
    y_cl2 = snap(top + CAP_CLEAR + LAND / 2)
    cap_l2 = b.cap("XCl2", "plus", (l2.center().x, y_cl2 + LAND / 2), (0, -1))
    land_l2 = dbox(l2.center().x - LAND / 2, y_cl2 - LAND / 2, l2.center().x + LAND / 2, y_cl2 + LAND / 2)
    draw.stack("TopMetal1", "TopMetal2", land_l2)
    draw.rect("TopMetal1", cap_l2["plus"].left, land_l2.top - 0.5, cap_l2["plus"].right, cap_l2["plus"].top)
    b.plane_tie(b.landing(cap_l2["minus"], (0, 1), "Metal5", "Metal5", 6.0))
    l_wire("l2", b, l2, land_l2)
    x_l2_down = snap(min(land_l2.left - BEND_ROOM - w("XTl2") / 2, x_l2 - b.pitch("XTl2")))
    # the down leg keeps clear of the vcc risers, which cross the line's last run instead
    riser_clear = DC_CLEAR + WIRE / 2 + w("XTl2") / 2 + 1.0
    for _, box in sorted(core.ports["vcc"], key=lambda entry: -entry[1].center().x):
        x_riser = (b.core_at * box).center().x
        if abs(x_riser - x_l2_down) < riser_clear:
            x_l2_down = snap(x_riser - riser_clear)
    y_l2_low = snap(cap_l2["box"].top + 10.0 + w("XTl2") / 2)

    def route_l2(t):
        y = y_l2_low + t
        return [(x_l2, y_rf + JOIN / 2), (x_l2, y), (x_l2_down, y), (x_l2_down, y_cl2), (land_l2.left, y_cl2)]

    b.line("XTl2", route_l2, (0.0, 300.0))

    # ------------------------------------------------------------- emitter returns and k leads
    for name, port in (("XTe1", "e1"), ("XTe3", "e3")):
        b.emitter_return(name, b.pin(port))
    for name, port in (("XLk2", "k2"), ("XLk4", "k4")):
        b.ground_lead(name, b.pin(port))
    b.check_spacing()

    # ------------------------------------------------------------- south DC pads and tracks
    lowest_edge = min(min(y for _, y in entry["points"]) - entry["width"] / 2 for entry in draw.lines.values())
    south_pins = {}
    for net, entries in core.ports.items():
        for layer, box in entries:
            box = b.core_at * box
            if net != "gnd" and box.bottom <= min(isle1.bottom, isle3.bottom) + 1e-3:
                south_pins.setdefault(net, []).append((layer, box))
    track_y = snap(lowest_edge - TRACK_CLEAR - DC_WIDTH / 2)
    for net, x, level in south:
        draw.place(dc_ground_pad if net == "gnd" else dc_pad, x, EDGE)
        draw.label(net, "TopMetal2", db.DBox(x, EDGE, x + DC_PAD, EDGE + DC_PAD))
        if net in ("gnd", "vdig"):
            continue
        x_drop = snap(x + DC_PAD / 2)
        pins = south_pins[net]
        span = (min([x_drop] + [box.center().x for _, box in pins]) - DC_WIDTH,
                max([x_drop] + [box.center().x for _, box in pins]) + DC_WIDTH)
        track = snap(track_y - level * TRACK_PITCH)
        if track - DC_WIDTH / 2 < EDGE + DC_PAD + 4.0:
            raise LayoutError("the south tracks run into the DC pads")
        draw.rect("Metal3", span[0], track - DC_WIDTH / 2, span[1], track + DC_WIDTH / 2)
        for layer, box in pins:
            xc = snap(box.center().x)
            foot = dbox(xc - DC_WIDTH / 2, box.bottom - 4.0, xc + DC_WIDTH / 2, box.top)
            draw.rect(layer, foot.left, foot.bottom, foot.right, foot.top)
            at = dbox(xc - 1.0, foot.bottom, xc + 1.0, foot.bottom + 2.0)
            low, high = sorted((layer, "Metal4"), key=METALS.index)
            if low != high:
                draw.stack(low, high, at)
            draw.rect("Metal4", xc - DC_WIDTH / 2, track - DC_WIDTH / 2, xc + DC_WIDTH / 2, at.top)
            draw.cuts("Via3", dbox(xc - 1.0, track - 1.0, xc + 1.0, track + 1.0))
            b.check_riser(dbox(xc - DC_WIDTH / 2, track, xc + DC_WIDTH / 2, at.top), f"{net}'s drop")
            if layer == "Metal1":
                b.keepout.append(foot.enlarged(PIN_CLEAR, PIN_CLEAR))
        tab = dbox(x_drop - 4.0, EDGE + DC_PAD, x_drop + 4.0, EDGE + DC_PAD + 8.0)
        draw.rect("Metal4", x_drop - DC_WIDTH / 2, tab.bottom, x_drop + DC_WIDTH / 2, track + DC_WIDTH / 2)
        draw.cuts("Via3", dbox(x_drop - 1.0, track - 1.0, x_drop + 1.0, track + 1.0))
        draw.stack("Metal4", "TopMetal2", tab)

    # south gnd pins straight down to the plane
    for layer, box in core.ports["gnd"]:
        box = b.core_at * box
        if box.bottom <= min(isle1.bottom, isle3.bottom) + 1e-3:
            foot = dbox(box.left, box.bottom - ISLAND_CLEAR - 3.0, box.right, box.top)
            draw.rect(layer, foot.left, foot.bottom, foot.right, foot.top)
            if layer != "Metal1":
                draw.stack("Metal1", layer, dbox(foot.left, foot.bottom, foot.right, foot.bottom + 3.0))

    # ------------------------------------------------------------- north: vcc, the decoupling bank
    high_edge = max(max(y for _, y in entry["points"]) + entry["width"] / 2 for entry in draw.lines.values())
    high_edge = max(high_edge, cap_l1["box"].top, cap_l2["box"].top)
    y_row = snap(high_edge + ROW_CLEAR + 14.0)
    cell_h = snap(y_row + DC_PAD + EDGE)
    if pads["rfin"].top + RF_PITCH + EDGE > cell_h:
        cell_h = snap(pads["rfin"].top + RF_PITCH + EDGE)
    supply(b, x_esd, y_row, top, x_rfout - DC_GAP - PAD_STACK_SKIRT)

    # ------------------------------------------------------------- plane
    plane(b, cell_w, cell_h)
    return b, dict(cell_w=cell_w, cell_h=cell_h, pads=pads, y_rf=y_rf)


def cout_x(c4_right, cap_size):
    return snap(c4_right + JUNCTION + cap_size["XCout"] / 2 - LAND)


def rfout_x(b, c4_right, cap_size):
    """West edge of the rfout pads: one TL_OUT pitch east of C_out, with room for its last bend."""
    return snap(cout_x(c4_right, cap_size) + b.pitch("XTout") + b.width("XTout") / 2 + BEND_ROOM + 4.0)


def south_plan(core, x_shift, cell_w):
    """(net, pad x, track level) of every DC pin on the islands' south edges, pads in a row
    between the rf pads in the order of their pins."""
    south = min(box.bottom for entries in core.ports.values() for _, box in entries)
    pins = {}
    for net, entries in core.ports.items():
        for _, box in entries:
            if net != "gnd" and box.bottom <= south + 1e-3:
                pins.setdefault(net, []).append(box.center().x + x_shift)
    order = ["gnd"] + sorted(pins, key=lambda n: sum(pins[n]) / len(pins[n])) + ["vdig"]
    pitch = DC_PAD + DC_GAP
    width = len(order) * pitch - DC_GAP + PAD_STACK_SKIRT
    x_first = snap((cell_w - width) / 2 + PAD_STACK_SKIRT)
    if x_first - PAD_STACK_SKIRT < EDGE:
        raise LayoutError(f"{len(order)} DC pads do not fit along the south edge of {cell_w:.1f} um")
    plan, busy = [], []
    for k, net in enumerate(order):
        x = snap(x_first + k * pitch)
        if net in ("gnd", "vdig"):
            plan.append((net, x, 0))
            continue
        xs = pins[net] + [x + DC_PAD / 2]
        span = (min(xs) - DC_WIDTH, max(xs) + DC_WIDTH)
        level = 0
        while any(level == used and not (span[1] + 2 < other[0] or other[1] + 2 < span[0]) for used, other in busy):
            level += 1
        busy.append((level, span))
        plan.append((net, x, level))
    return plan


def l_wire(branch, b, pin, land):
    """TopMetal1 from a load short's landing down to the l pin, TopVia2 onto the pin's TopMetal2."""
    draw = b.draw
    x = pin.center().x
    stub = dbox(x - LAND / 2, pin.bottom, x + LAND / 2, pin.top + ISLAND_CLEAR + 2.0)
    draw.strip(branch, "TopMetal2", stub, "y")
    draw.leads[branch]["about"] = f"{branch} to C_{branch}'s plate: TopMetal2 stub, TopVia2, TopMetal1 up"
    via = dbox(x - LAND / 2, pin.top + ISLAND_CLEAR - 1.0, x + LAND / 2, stub.top)
    draw.stack("TopMetal1", "TopMetal2", via, branch=branch)
    if land.bottom > via.top:
        draw.strip(branch, "TopMetal1", dbox(x - WIRE / 2, via.top, x + WIRE / 2, land.bottom), "y")


def supply(b, x_start, y_row, top, x_end):
    """The north row: vcc pad, R_dec, the cap_cmim bank, then the gnd and vdig pads; vcc risers
    from the core's pins to a bus under the row."""
    draw = b.draw
    core = draw.core
    dc_pad = draw.layout.cell("lna122_dcpad")
    x_vcc = snap(x_start)
    draw.place(dc_pad, x_vcc, y_row)
    pad = db.DBox(x_vcc, y_row, x_vcc + DC_PAD, y_row + DC_PAD)
    draw.label("vcc", "TopMetal2", pad)

    # R_dec upright east of the pad, vcc on its upper terminal, the bank on its lower
    resistor = next(e for e in b.net.supply.values() if e["kind"] == "rsil")
    caps = [e for e in b.net.supply.values() if e["kind"] == "cap_cmim"]
    rsil = draw.pcell("rsil", {"w": um(resistor["w"]), "l": um(resistor["l"])})
    r_box = rsil.dbbox()
    r_at = draw.place(rsil, snap(pad.right + 18.0 - r_box.left), snap(pad.center().y + 8.0 - r_box.center().y), 0)
    terminals = sorted((r_at * p.bbox().to_dtype(b.dbu) for p in
                        db.Region(rsil.begin_shapes_rec(draw.layer("Metal1", PIN))).each()), key=lambda box: box.bottom)
    b.keepout.append((r_at * r_box).enlarged(PIN_CLEAR, PIN_CLEAR))
    lower, upper = terminals[0], terminals[-1]
    upper = draw.rect("Metal1", upper.left, upper.bottom, upper.right, upper.top + 4.0)
    upper = dbox(upper.left, upper.top - 4.0, upper.right, upper.top)
    lower = draw.rect("Metal1", lower.left, lower.bottom - 4.0, lower.right, lower.top)
    lower = dbox(lower.left, lower.bottom, lower.right, lower.bottom + 4.0)
    draw.stack("Metal1", "TopMetal1", upper)
    draw.stack("Metal1", "TopMetal1", lower)
    b.keepout += [upper.enlarged(PIN_CLEAR, PIN_CLEAR), lower.enlarged(PIN_CLEAR, PIN_CLEAR)]
    tab = dbox(pad.right, upper.bottom, pad.right + 8.0, upper.top)
    draw.stack("TopMetal1", "TopMetal2", tab)
    draw.rect("TopMetal1", tab.left, upper.bottom, upper.left, upper.top)

    # bank east of the resistor, top plates joined on TopMetal1
    side = caps[0]["w"]
    x_bank = snap(max(upper.right, lower.right) + 10.0)
    y_bank = snap(pad.center().y - side / 2)
    for k, entry in enumerate(caps):
        cmim = draw.pcell("cmim", {"w": um(entry["w"]), "l": um(entry["l"])})
        x = snap(x_bank + k * (entry["w"] + 10.0))
        draw.place(cmim, x, y_bank)
        inset = 0.36 + 0.42
        draw.cuts_mim(db.DBox(x + inset, y_bank + inset, x + entry["w"] - inset, y_bank + entry["l"] - inset))
        draw.rect("TopMetal1", x + 0.36, y_bank + 0.36, x + entry["w"] - 0.36, y_bank + entry["l"] - 0.36)
        foot = dbox(x - 0.6, y_bank - 5.6, x + entry["w"] + 0.6, y_bank - 0.6)
        draw.stack("Metal1", "Metal5", foot)
        draw.rect("Metal5", x - 0.6, y_bank - 5.6, x + entry["w"] + 0.6, y_bank)
        if k:
            draw.rect("TopMetal1", x - 11.0, y_bank + side / 2 - 4.0, x + 1.0, y_bank + side / 2 + 4.0)
    draw.rect("TopMetal1", lower.left, min(lower.bottom, y_bank + side / 2 - 4.0), x_bank - 2.0,
              max(lower.top, y_bank + side / 2 + 4.0))
    draw.rect("TopMetal1", x_bank - 2.0, y_bank + side / 2 - 4.0, x_bank + 0.36, y_bank + side / 2 + 4.0)
    bank_right = snap(x_bank + len(caps) * (side + 10.0) - 10.0)

    if bank_right > x_end:
        raise LayoutError(f"the north row ends at {bank_right:.1f} um, past {x_end:.1f} um")

    # risers from each vcc pin north to a Metal3 bus under the row, up into a tab under the pad
    y_bus = snap(y_row - 14.0)
    xs = []
    for layer, box in core.ports["vcc"]:
        box = b.core_at * box
        if box.top < top - 1e-3:
            continue
        xc = snap(box.center().x)
        b.check_riser(dbox(xc - WIRE / 2, top + ISLAND_CLEAR, xc + WIRE / 2, y_bus), "a vcc riser")
        bottom = box.bottom
        if layer != "Metal3":
            draw.rect(layer, box.left, box.bottom, box.right, top + ISLAND_CLEAR + 3.0)
            low, high = sorted((layer, "Metal3"), key=METALS.index)
            draw.stack(low, high, dbox(xc - WIRE / 2, top + ISLAND_CLEAR, xc + WIRE / 2, top + ISLAND_CLEAR + 3.0))
            if layer == "Metal1":
                b.keepout.append(dbox(box.left, box.bottom, box.right, top + ISLAND_CLEAR + 3.0).enlarged(PIN_CLEAR, PIN_CLEAR))
            bottom = top + ISLAND_CLEAR
        draw.rect("Metal3", xc - WIRE / 2, bottom, xc + WIRE / 2, y_bus + WIRE / 2)
        xs.append(xc)
    x_drop = snap(pad.center().x)
    xs.append(x_drop)
    draw.rect("Metal3", min(xs) - WIRE / 2, y_bus - WIRE / 2, max(xs) + WIRE / 2, y_bus + WIRE / 2)
    tab = dbox(x_drop - 4.0, y_row - 8.0, x_drop + 4.0, y_row)
    draw.rect("Metal3", x_drop - WIRE / 2, y_bus, x_drop + WIRE / 2, tab.top)
    draw.stack("Metal3", "TopMetal2", tab)
    b.bank_box = db.DBox(x_bank, y_bank, bank_right, y_bank + side)


def plane(b, cell_w, cell_h):
    """The slotted Metal1 plane round the islands, meeting k through its leads and gnd on the
    north edges."""
    draw, dbu = b.draw, b.dbu
    core = draw.core

    def region(box):
        return db.Region(box.to_itype(dbu))

    metal = region(db.DBox(0, 0, cell_w, cell_h))
    for stage in (1, 3):
        metal -= region(b.island(stage).enlarged(ISLAND_CLEAR, ISLAND_CLEAR))
    for name in ("XTe1", "XTe3"):
        strip = draw.lines[name]["region"].bbox().to_dtype(dbu)
        metal -= region(db.DBox(strip.left - PIN_CLEAR, strip.bottom - ISLAND_CLEAR, strip.right + PIN_CLEAR, strip.top))
    for name in ("k2", "k4"):
        pin = b.pin(name)
        metal -= region(db.DBox(pin.left - PIN_CLEAR, pin.bottom - ISLAND_CLEAR, pin.right + PIN_CLEAR,
                                pin.top + ISLAND_CLEAR))
    for box in b.keepout:
        metal -= region(box)

    # Slt.e1 allows no slit under a MIM, so the plane stops short of the bank's caps
    metal -= db.Region(draw.top.begin_shapes_rec(draw.layer("MIM"))).sized(round(1.0 / dbu))

    # the cap rings join the plane at their edge, but no plane fills their middle
    for inst in draw.top.each_inst():
        if inst.cell.name.startswith("lna122_XC"):
            metal -= region(inst.dbbox().enlarged(-2.5, -2.5))
    fingers = db.Region()
    for layer, box in core.ports["gnd"]:
        box = b.core_at * box
        if layer == "Metal1" and box.top >= max(b.island(1).top, b.island(3).top) - 1e-3:
            fingers += region(db.DBox(box.left, box.bottom, box.right, box.top + ISLAND_CLEAR))
    metal = (metal + fingers).merged()
    draw.top.shapes(draw.layer("Metal1")).insert(metal)

    # Slits run along the nearest line, so they lie along its return current.
    inner = metal.sized(-round(SLIT_ENCLOSURE / dbu))
    blocked = db.Region(draw.top.begin_shapes_rec(draw.layer("Via1"))).sized(round(SLIT_VIA_CLEAR / dbu))
    blocked += db.Region(draw.top.begin_shapes_rec(draw.layer("dfpad"))).sized(round(1.0 / dbu))
    for inst in draw.top.each_inst():
        if inst.cell.name.startswith("lna122_XC"):
            blocked += region(inst.dbbox().enlarged(1.0, 1.0))
    for name in ("XTe1", "XTe3"):
        blocked += draw.lines[name]["region"].sized(round(2.0 / dbu))
    blocked += db.Region(draw.top.begin_shapes_rec(draw.layer("MIM"))).sized(round(1.0 / dbu))
    allowed = inner - blocked
    segments = []
    for name, entry in draw.lines.items():
        if not b.net.lines[name]["emitter"]:
            points = entry["points"]
            segments += [(p, q) for p, q in zip(points, points[1:])]
    slits = db.Region()
    along, across = SLIT_PITCH
    y = across / 2
    while y < cell_h:
        x = along / 2
        while x < cell_w:
            near = min(segments, key=lambda s: segment_gap(((x, y), (x, y)), s))
            vertical = near[0][0] == near[1][0] and segment_gap(((x, y), (x, y)), near) < 3 * SPACING
            slit = fit_slit(x, y, vertical, allowed - slits.sized(round(3.0 / dbu)), region)
            if slit is not None:
                slits += slit
            x += along
        y += across

    # Plane left whole over 30 x 30 um, as Slt.c finds it, gets slits at its middle.
    pads = db.Region(draw.top.begin_shapes_rec(draw.layer("dfpad")))
    for _ in range(3):
        whole = (metal - slits - pads).sized(round(-15.0 / dbu))
        if whole.is_empty():
            break
        for polygon in whole.each():
            centre = polygon.bbox().center().to_dtype(dbu)
            for vertical in (False, True):
                slit = fit_slit(centre.x, centre.y, vertical, allowed - slits.sized(round(3.0 / dbu)), region, wide=True)
                if slit is not None:
                    slits += slit
                    break
    draw.top.shapes(draw.layer("Metal1", SLIT)).insert(slits)
    b.plane_area = metal.area() * dbu * dbu
    b.slit_area = slits.area() * dbu * dbu


def fit_slit(x, y, vertical, allowed, region, wide=False):
    """The longest slit near (x, y) that fits in the allowed plane: full length first, then
    shorter or shifted, so that no stretch of plane over 30 um stays whole (Slt.c)."""
    shifts = [(0.0, 0.0), (4.0, 0.0), (-4.0, 0.0), (8.0, 0.0), (-8.0, 0.0)]
    if wide:
        shifts += [(a, c) for a in (-10.0, -5.0, 0.0, 5.0, 10.0) for c in (-10.0, -5.0, 5.0, 10.0)]
    for length in (SLIT_LENGTH, 14.0, 8.0, 4.0):
        for along_shift, across_shift in shifts:
            dx, dy = (across_shift, along_shift) if vertical else (along_shift, across_shift)
            half = (SLIT_WIDTH / 2, length / 2) if vertical else (length / 2, SLIT_WIDTH / 2)
            slit = region(dbox(x + dx - half[0], y + dy - half[1], x + dx + half[0], y + dy + half[1]))
            if (slit - allowed).is_empty():
                return slit
    return None


#---------------------------------------------------------------
# tables
#---------------------------------------------------------------
RULE = "#" + "-" * 63


def write_leads(draw, path):
    """The f and l wires and the b and c junctions as lead pieces, in lna122 um."""
    text = [RULE, "# lna122_leads_top.toml wires from the shorts to the core's f and l", RULE,
            "# Written by layout/lna122.py (make layout-lna122). Boxes are x1 y1 x2 y2 in lna122 um.", ""]
    for branch in ("f1", "f3", "l1", "l2", "b1", "c2", "b3", "c4"):
        entry = draw.leads.get(branch)
        if entry is None:
            continue
        text += [f"[{branch}]", f'about = "{entry["about"]}"', ""]
        for part in ("strip", "via"):
            for piece in entry[part]:
                text.append(f"[[{branch}.{part}]]")
                for key, item in piece.items():
                    shown = "[" + ", ".join(f"{v:.3f}" for v in item) + "]" if key == "box" else (
                        f'"{item}"' if isinstance(item, str) else str(item))
                    text.append(f"{key:<6}= {shown}")
                text.append("")
    Path(path).write_text("\n".join(text))


def write_routes(b, path):
    """Each routed line's shortest route and the degrees drawn."""
    text = [RULE, "# lna122_routes.toml shortest drawable route of each line", RULE,
            "# Written by layout/lna122.py (make layout-lna122) from the placement it draws, degrees at",
            "# 122 GHz from the line model. drawn_deg is the netlist's unless the route is longer.", ""]
    for name in ROUTED:
        entry = b.routes[name]
        per_deg = lines.length_for_deg(1.0, entry["width"], F0)
        route_deg = entry["route_um"] / per_deg
        netlist = b.net.lines[name]["deg"]
        text += [f"[{name}]", f"route_um  = {entry['route_um']:.2f}", f"route_deg = {route_deg:.2f}",
                 f"drawn_deg = {max(netlist, route_deg):.2f}", ""]
    Path(path).write_text("\n".join(text))


#---------------------------------------------------------------
# main
#---------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the cell lna122.")
    parser.add_argument("--core", default=str(ROOT / "build/gds/lna122_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "build/gds/lna122.gds"))
    parser.add_argument("--leads", default=None)
    parser.add_argument("--routes", default=None)
    args = parser.parse_args(argv)
    b, plan = build(args.core)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    b.layout.write(args.out)
    if args.leads:
        write_leads(b.draw, args.leads)
    if args.routes:
        write_routes(b, args.routes)
    for name in ROUTED:
        entry = b.routes[name]
        if entry["route_um"] > b.target(name) + 0.05:
            per_deg = lines.length_for_deg(1.0, entry["width"], F0)
            print(f"{name}: netlist {b.net.lines[name]['deg']} deg is under its shortest route of "
                  f"{entry['route_um'] / per_deg:.2f} deg ({entry['route_um']:.1f} um), which is drawn")
    print(f"lna122: {plan['cell_w']:.1f} x {plan['cell_h']:.1f} um, {plan['cell_w'] * plan['cell_h'] * 1e-6:.4f} mm2, "
          f"plane {b.plane_area:.0f} um2 with {100 * b.slit_area / b.plane_area:.1f} % slits")


if __name__ == "__main__":
    main()

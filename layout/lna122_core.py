#---------------------------------------------------------------
# lna122_core.py        layout of the drawn core
#---------------------------------------------------------------
# klayout -zz -r layout/lna122_core.py -rd gds=build/gds/lna122_core.gds [-rd table=layout/lna122_leads.toml]
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
import os

import klayout.db as db

#---------------------------------------------------------------
# device sizes
#---------------------------------------------------------------
# Lengths in um. Each row must match cells/lna122_stage.spice, cells/lna122_bias.spice
# and cells/lna122_core.spice, which LVS holds the layout to.
STAGE = {
    "ce_nx":   4,                      # common emitter Q_ce
    "cb_nx":   4,                      # common base Q_cb
    "rg":      (2.0, 2.0),             # R_g rsil, w l
    "ccb":     8.5,                    # C_cb cap_rfcmim, w = l
    "rd":      (2.0, 4.0),             # R_d rsil, w l
    "cd":      34.0,                   # C_d cap_cmim, w = l
}
# mirror diode Nx, R_m rppd (w l), DAC unit Nx, unit rppd (w l), switch (w l fingers),
# bleed rhigh (w l), units per code bit 0 1 2
MIRROR = {
    1: {"diode_nx": 1, "rm": (1.0, 2.6), "unit_nx": 1, "unit_r": (1.0,  2.0), "switch": (40.0, 0.13, 8), "bleed": (0.5, 6.0), "units": (1, 2, 4)},
    3: {"diode_nx": 1, "rm": (1.0, 2.6), "unit_nx": 1, "unit_r": (10.0, 0.5), "switch": (40.0, 0.13, 8), "bleed": (0.5, 6.0), "units": (1, 2, 4)},
}
RB = (4.0, 2.6)                        # R_b1, R_b3 rppd, w l
RC = (6.0, 4.0)                        # R_c1, R_c2 rsil, w l

#---------------------------------------------------------------
# layers, grid and via rules
#---------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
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


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna122_core")

# Stage 3 is drawn by the same code as stage 1, mirrored about the core's centre line.
frame = db.DCplxTrans()
leads = {}


def layer(name, datatype=None):
    number, drawn = LAYERS[name]
    return layout.layer(number, drawn if datatype is None else datatype)


def rect(name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer(name)).insert(frame * box)
    return box


def wire(name, points, width):
    """A Manhattan wire through the listed points, drawn as one box a segment."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


class Placed:
    """A kit PCell placed in the core, with its pin boxes in the frame's coordinates."""

    def __init__(self, name, params, x, y, rotation=0):
        cell = layout.create_cell(name, "SG13_dev", params)
        self.move = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
        top.insert(db.DCellInstArray(cell.cell_index(), frame * self.move))
        self.cell = cell
        self.box = self.move * cell.dbbox()

    def boxes(self, name):
        """Merged shapes of a drawn layer, left to right."""
        region = db.Region(self.cell.begin_shapes_rec(layer(name))).merged()
        found = [self.move * polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def pins(self, name):
        number, _ = LAYERS[name]
        shapes = self.cell.begin_shapes_rec(layout.layer(number, 2))
        found = [self.move * (shape.dtrans() * shape.shape().dbox) for shape in shapes.each()]
        return sorted(found, key=lambda box: (box.center().y, box.center().x))


def stack(bottom, upper, x, y, columns=1, rows=1):
    """Vias from bottom to upper metal, centred on x, y; returns the outline of the upper pad."""
    params = {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}
    placed = Placed("via_stack", params, x, y).box

    # A single via leaves its middle pads under the minimum metal area (0.144 um2).
    if columns == rows == 1:
        for metal in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
            if metal in ("Metal2", "Metal3", "Metal4"):
                rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    return placed


def cuts(name, x, y, columns, rows):
    """An array of columns x rows cuts centred on x, y with both metal pads; returns the cuts' outline."""
    lower, upper, size, space, wide, below, above = VIAS[name]
    step_x = size + space
    step_y = size + (wide if columns > 3 and rows > 3 else space)
    x1 = snap(x - ((columns - 1) * step_x + size) / 2)
    y1 = snap(y - ((rows - 1) * step_y + size) / 2)
    for i in range(columns):
        for j in range(rows):
            rect(name, x1 + i * step_x, y1 + j * step_y, x1 + i * step_x + size, y1 + j * step_y + size)
    outline = db.DBox(x1, y1, snap(x1 + (columns - 1) * step_x + size), snap(y1 + (rows - 1) * step_y + size))
    rect(lower, outline.left - below, outline.bottom - below, outline.right + below, outline.top + below)
    rect(upper, outline.left - above, outline.bottom - above, outline.right + above, outline.top + above)
    return outline


def lead(branch, name, box, **entry):
    """One strip or via array of a branch's drawn lead, kept for the lead table in core coordinates."""
    drawn = frame * box
    kind = "via" if name in VIAS else "strip"
    leads.setdefault(branch, {"strip": [], "via": []})[kind].append(
        {"layer": name, "box": [round(value, 3) for value in (drawn.left, drawn.bottom, drawn.right, drawn.top)], **entry})


def label(net, name, box):
    """A port: pin shape and text on the metal where a strip ends at the core's edge."""
    number, _ = LAYERS[name]
    drawn = frame * box
    top.shapes(layout.layer(number, 2)).insert(drawn)
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, drawn.center().x, drawn.center().y))


def npn(nx, x, y, rotation=0):
    device = Placed("npn13G2", {"Nx": nx}, x, y, rotation)
    low, high = device.pins("Metal1")
    device.base, device.collector = (high, low) if rotation == 180 else (low, high)
    device.emitter = device.pins("Metal2")[0]
    device.bar = device.boxes("Metal2")[0]
    return device


def strap_left(device, x, top):
    """Base and collector joined on Metal1 by a strap left of the pins, run up to top; its x."""
    strap = x - 1.6
    rect("Metal1", strap, device.base.bottom, device.base.left, device.base.top)
    rect("Metal1", strap, device.collector.bottom, device.collector.left, device.collector.top)
    rect("Metal1", strap, device.base.bottom, strap + 0.5, top)
    return strap


def dummy_npn(nx, x, y, rotation=0):
    """An npn13G2 with base, collector and emitter on one strap: LVS drops it once the strap meets gnd."""
    device = npn(nx, x, y, rotation)
    strap = strap_left(device, x, device.collector.top)
    rect("Metal2", strap, y - 0.3, device.emitter.left, y + 0.3)
    stack("Metal1", "Metal2", strap + 0.25, y)
    return device


def plane(x1, y1, x2, y2):
    """Quiet ground on Metal1 and Metal2, tied by Via1 blocks of 3 x 3 cuts on a 3 um grid.

    A plane wider than 28 um is drawn as a comb of bars on a band along its bottom edge, because
    metal wider than 30 um needs slits."""
    count = int((x2 - x1) // 28.0) + 1
    step = (x2 - x1 + 1.0) / count
    for n in range(count):
        left, right = snap(x1 + n * step), snap(x1 + (n + 1) * step - 1.0) if n < count - 1 else x2
        for name in ("Metal1", "Metal2"):
            rect(name, left, y1, right, y2)
        for i in range(int((right - left - 1.0) // 3.0) + 1):
            for j in range(int((y2 - y1 - 1.0) // 3.0) + 1):
                cuts("Via1", left + 0.75 + 3.0 * i, y1 + 0.75 + 3.0 * j, 3, 3)
    if count > 1:
        for name in ("Metal1", "Metal2"):
            rect(name, x1, y1, x2, y1 + 2.0)


#---------------------------------------------------------------
# DAC row: end dummy, units, end dummy
#---------------------------------------------------------------
def bit_order(units):
    """Bits of the units along the row, the fewest nearest the centre, so every weight shares one centroid."""
    slots = sum(units)
    centre = (slots - 1) / 2
    places = sorted(range(slots), key=lambda slot: (abs(slot - centre), slot))
    order, taken = [None] * slots, 0
    for bit in sorted(range(len(units)), key=lambda bit: units[bit]):
        pair = places[taken:taken + units[bit]]
        for slot in pair:
            order[slot] = bit
        taken += units[bit]
    return order


def switch_params(width, length, fingers):
    return {"w": um(width), "l": um(length), "ng": str(fingers)}


def switch(width, length, fingers, x, y, dummy):
    """sg13_lv_nmos with its fingers joined: drain bar on Metal2 at the top, source bar at the bottom."""
    device = Placed("nmos", switch_params(width, length, fingers), x, y)
    strips, gates = device.boxes("Metal1"), device.boxes("GatPoly")
    drains, sources = strips[1::2], strips[0::2]
    upper = strips[0].top

    # drains, two cuts a finger
    for strip in drains:
        middle = strip.center().x
        rect("Metal1", middle - 0.105, upper - 0.91, middle + 0.105, upper - 0.11)
        stack("Metal1", "Metal2", middle, upper - 0.305)
        stack("Metal1", "Metal2", middle, upper - 0.715)
    drain = rect("Metal2", drains[0].center().x - 0.145, upper - 0.91, drains[-1].center().x + 0.145, upper - 0.11)

    # sources, two cuts a finger, joined by the row's ground bar
    for strip in sources:
        middle = strip.center().x
        rect("Metal1", middle - 0.105, y + 0.11, middle + 0.105, y + 0.91)
        stack("Metal1", "Metal2", middle, y + 0.305)
        stack("Metal1", "Metal2", middle, y + 0.715)

    # gates
    for gate in gates:
        rect("GatPoly", gate.left, y - 0.75, gate.right, gate.bottom)
    rect("GatPoly", gates[0].left, y - 0.75, gates[-1].right, y - 0.45)
    middle = snap((gates[0].left + gates[-1].right) / 2)
    Placed("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}, middle, y - 0.6)
    rect("Metal1", middle - 0.2, y - 1.3, middle + 0.2, y - 0.45)
    stack("Metal1", "Metal2", middle, y - 1.1)
    if dummy:
        rect("Metal2", x - 0.6, y + 0.11, x - 0.3, upper - 0.11)
        rect("Metal2", x - 0.6, upper - 0.5, drains[0].left, upper - 0.11)
        wire("Metal2", [(middle, y - 1.1), (middle, y + 0.3)], 0.3)
    return device, drain, middle


def dac_row(mirror, x0, y_switch, trim_buses, y_tap, y_floor):
    """One mirror's DAC units between two dummies, grounded down to the plane's Metal2 at y_floor:
    (right end, strap x of each unit, gate x of each unit)."""
    size = MIRROR[mirror]
    unit_nx, (r_width, r_length), (s_width, s_length, fingers) = size["unit_nx"], size["unit_r"], size["switch"]
    npn_width = 6.7 + 1.85 * (unit_nx - 1)
    switch_width = layout.create_cell("nmos", "SG13_dev", switch_params(s_width, s_length, fingers)).dbbox().width()
    b_width, b_length = size["bleed"]
    pitch = snap(max(npn_width, switch_width + 2.2 + b_width + 1.0, r_width + 2.0) + 1.0)
    order = [None] + bit_order(size["units"]) + [None]
    y_res, y_npn, y_vref = row_levels(mirror, y_switch)
    straps, gates = [], []
    # Every terminal of a dummy goes to gnd, so LVS drops it as a shorted device.
    for slot, bit in enumerate(order):
        dummy = bit is None
        left = x0 + slot * pitch
        x_npn = snap(left + 3.35)
        if dummy:
            device = dummy_npn(unit_nx, x_npn, y_npn)
        else:
            # base and collector strapped on the left, up to the vref bus
            device = npn(unit_nx, x_npn, y_npn)
            strap = strap_left(device, x_npn, y_vref + 0.31)
            cuts("Via1", strap + 0.25, y_vref, 2, 4)
            cuts("Via2", strap + 0.25, y_vref, 2, 4)
            straps.append(strap + 0.25)
        middle = snap((device.emitter.left + device.emitter.right) / 2)

        # emitter resistor
        resistor = Placed("rppd", {"w": um(r_width), "l": um(r_length), "b": "0"}, middle - r_width / 2, y_res)
        bottom, upper = resistor.pins("Metal1")
        for pin in (bottom, upper):
            cuts("Via1", middle, pin.center().y, max(1, int((pin.width() - 0.29) / 0.41) + 1), 1)
        rect("Metal2", middle - 0.3, upper.center().y - 0.1, middle + 0.3, device.emitter.bottom + 0.1)

        # switch
        x_switch = snap(middle - switch_width / 2)
        _, drain, gate = switch(s_width, s_length, fingers, x_switch, y_switch, dummy)
        rect("Metal2", middle - 0.3, drain.bottom, middle + 0.3, bottom.center().y + 0.1)
        if dummy:
            rect("Metal2", middle - 0.3, drain.bottom, middle + 0.3, device.emitter.bottom + 0.1)
        else:
            # bleed beside the switch: an off unit keeps a few uA, so its self-heating never sits at zero current
            x_bleed = snap(x_switch + switch_width + 1.2)
            bleed = Placed("rhigh", {"w": um(b_width), "l": um(b_length), "b": "0"}, x_bleed, y_switch + 0.6)
            low, high = bleed.pins("Metal1")
            x_pin = snap(low.center().x)
            stack("Metal1", "Metal2", x_pin, low.center().y)
            stack("Metal1", "Metal2", x_pin, high.center().y)
            wire("Metal2", [(x_pin, high.center().y), (x_pin, drain.center().y), (drain.right - 0.1, drain.center().y)], 0.39)

            y_bus = trim_buses[bit]
            gates.append(gate)
            wire("Metal2", [(gate, y_switch - 1.1), (gate, y_bus)], 0.3)
            stack("Metal2", "Metal3", gate, y_bus)

        # ground drop from the source bar to the plane
        wire("Metal2", [(left + 0.15, y_switch + 0.3), (left + 0.15, y_floor)], 0.3)
        stack("Metal1", "Metal2", left + 0.15, y_tap)

    right = x0 + len(order) * pitch
    rect("Metal2", x0 + 0.2, y_switch + 0.11, right, y_switch + 0.91)
    return right, straps, gates


#---------------------------------------------------------------
# cascode stage, C_cb, C_d and the mirror diode
#---------------------------------------------------------------
def ccb_side(size):
    """Right edge of the C_cb column: its ring, or the vcas stack beside its plate lead with
    1.885 um to the quiet plane, whichever is further. Below 10.25 um the stack sets it, and the
    plane, which starts 0.75 um inside this edge, then keeps 0.6 um (M1.f) from the ring's Metal1."""
    ring = size + 11.23
    side = max(size + 11.26, size / 2 + 16.385)
    if side - 0.75 > ring:
        side = max(side, ring + 0.6 + 0.75)
    return snap(side)


def stage(mirror, names, y_vref, plane_right):
    """One stage, drawn as stage 1 sits, with the cascode on the left edge above C_cb, C_d beside
    C_cb, and the CE row with R_m and R_b along the top edge. Returns (top edge, x of the vref drop)."""
    size = MIRROR[mirror]
    ccb_size = STAGE["ccb"]

    # C_cb in the bottom corner, PLUS up and MINUS on the bottom edge as the k port
    ccb = Placed("rfcmim", {"w": um(ccb_size), "l": um(ccb_size)}, 5.63, ccb_size + 5.63, 270)
    plus = ccb.pins("TopMetal1")[0]
    minus = ccb.pins("Metal5")[0]
    ring_top = ccb.box.top
    label(names["k"], "Metal5", minus)

    # plate lead, one stack from Metal1 to TopMetal1 straight above PLUS
    x_s = snap(plus.center().x)
    y_s = snap(ring_top + 0.4 + 2.065)
    outlines = [cuts(name, x_s, y_s, 14, 9) for name in ("Via1", "Via2", "Via3", "Via4")]
    outlines.append(cuts("TopVia1", x_s, y_s, 7, 5))
    footprint = db.DBox(min(box.left for box in outlines), min(box.bottom for box in outlines),
                        max(box.right for box in outlines), max(box.top for box in outlines))
    for name, count in (("Via1", 126), ("Via2", 126), ("Via3", 126), ("Via4", 126), ("TopVia1", 35)):
        lead(names["k"], name, footprint, cuts=count)
    plate = outlines[-1]
    rect("TopMetal1", plate.left - 0.42, plus.bottom, plate.right + 0.42, plate.top + 0.42)
    lead(names["k"], "TopMetal1", db.DBox(plate.left - 0.42, plus.top, plate.right + 0.42, plate.bottom),
         along="y", over="substrate")
    pad_top = snap(outlines[0].top + 0.05)
    pad_right = snap(outlines[0].right + 0.05)

    # R_g on the stack's Metal1, under Q_cb's base
    rg_w, rg_l = STAGE["rg"]
    rg = Placed("rsil", {"w": um(rg_w), "l": um(rg_l)}, x_s - rg_w / 2, pad_top + 0.6)
    rg_low, rg_high = rg.pins("Metal1")
    rect("Metal1", rg_low.left, pad_top - 0.1, rg_low.right, rg_low.top)
    lead(names["k"], "Metal1", db.DBox(rg_low.left, pad_top, rg_low.right, rg_low.bottom), along="y", over="substrate")

    # Q_cb, its base down to R_g on a strap as wide as the base bar, its collector out to the left edge
    y_cb = snap(rg.box.top + 0.4 + 3.33)
    cb = npn(STAGE["cb_nx"], 3.35, y_cb)
    neck = rect("Metal1", rg_high.left, rg_high.bottom, rg_high.right, rg_high.top + 0.3)
    strap = rect("Metal1", cb.base.left, neck.top, max(cb.base.right, neck.right), cb.base.top)
    lead(names["k"], "Metal1", db.DBox(neck.left, rg_high.top, neck.right, neck.top), along="y", over="substrate")
    lead(names["k"], "Metal1", db.DBox(strap.left, strap.bottom, strap.right, cb.base.bottom), along="y", over="substrate")
    collector = cb.collector
    rect("Metal1", collector.left, collector.bottom, collector.right, collector.bottom + 2.0)
    exit_c = rect("Metal1", 0.0, collector.bottom, collector.left, collector.bottom + 2.0)
    lead(names["c"], "Metal1", exit_c, along="x", over="substrate")
    label(names["c"], "Metal1", db.DBox(0.0, exit_c.bottom, 0.5, exit_c.top))

    # Q_ce turned over, its base towards the top edge
    y_ce = snap(y_cb + 8.56)
    ce = npn(STAGE["ce_nx"], 8.9, y_ce, 180)
    top_edge = snap(ce.box.top)

    # Q_ce's collector on a Metal1 pad with 90 Via1, then Metal2 down to Q_cb's emitter
    collector = ce.collector
    rect("Metal1", collector.left, collector.bottom - 2.74, collector.right, collector.top)
    cuts("Via1", collector.center().x, collector.bottom - 1.395, 15, 6)
    rect("Metal2", cb.bar.left, cb.bar.bottom, cb.bar.right, collector.bottom)

    # emitter pad over the base, 90 Via2, Metal3 to the top edge
    bar = ce.bar
    rect("Metal2", bar.left, bar.bottom, bar.right, bar.top + 0.715)
    vias = cuts("Via2", bar.center().x, snap(bar.bottom + (bar.height() + 0.715) / 2), 18, 5)
    lead(names["e"], "Via2", vias, cuts=90)
    rect("Metal3", bar.left, bar.bottom, bar.right, top_edge)
    lead(names["e"], "Metal3", db.DBox(bar.left, vias.top + 0.05, bar.right, top_edge), along="y", over="substrate")
    label(names["e"], "Metal3", db.DBox(bar.left, top_edge - 0.5, bar.right, top_edge))

    # base out to the left edge, clear of the end of the collector bar
    base = ce.base
    exit_b = rect("Metal1", 0.0, y_ce - 0.8, base.left, base.top)
    lead(names["b"], "Metal1", exit_b, along="x", over="substrate")
    label(names["b"], "Metal1", db.DBox(0.0, exit_b.bottom, 0.5, exit_b.top))

    # Mirror diode beside Q_ce in the same orientation, then a dummy. Both emitters drop on Metal2
    # to the plane, whose top edge is the row's foot.
    qm = npn(size["diode_nx"], snap(ce.box.right + 1.0 + 3.35), y_ce, 180)
    dummy = dummy_npn(1, snap(qm.box.right + 1.0 + 3.35), y_ce, 180)
    floor = snap(qm.box.bottom)
    rect("Metal2", qm.bar.left, floor, qm.bar.right, qm.bar.top)
    rect("Metal2", dummy.bar.left, floor, dummy.bar.right, dummy.bar.top)

    # Q_m's base and collector out past the dummy on Metal3
    hop = snap(qm.box.right + 0.5)
    y_bm = snap(qm.base.top + 1.1)
    y_ref = snap(qm.collector.bottom - 1.35)
    rect("Metal1", qm.base.right - 0.2, qm.base.bottom, hop + 0.15, qm.base.top)
    rect("Metal1", hop - 0.15, qm.base.bottom, hop + 0.15, y_bm + 0.2)
    stack("Metal1", "Metal3", hop, y_bm)
    rect("Metal1", qm.collector.right - 0.2, qm.collector.bottom, hop + 0.35, qm.collector.top)
    rect("Metal1", hop - 0.35, y_ref - 0.6, hop + 0.35, qm.collector.top)
    cuts("Via1", hop, y_ref, 2, 3)
    cuts("Via2", hop, y_ref, 2, 3)

    # R_m from Q_m's base to vref
    rm_w, rm_l = size["rm"]
    rm = Placed("rppd", {"w": um(rm_w), "l": um(rm_l), "b": "0"}, dummy.box.right + 1.0, y_bm - 0.65 - rm_l - 0.28)
    rm_low, rm_high = rm.pins("Metal1")
    x_rm = snap(rm_low.center().x)
    rect("Metal1", x_rm - 0.2, rm_high.bottom, x_rm + 0.2, y_bm + 0.2)
    stack("Metal1", "Metal3", x_rm, y_bm)
    wire("Metal3", [(hop, y_bm), (x_rm, y_bm)], 0.4)
    stack("Metal1", "Metal4", x_rm, rm_low.center().y)

    # R_b from vref to f, whose strip meets the top edge
    rb = Placed("rppd", {"w": um(RB[0]), "l": um(RB[1]), "b": "0"}, rm.box.right + 1.0, top_edge - 1.5 - RB[1] - 0.43)
    rb_low, rb_high = rb.pins("Metal1")
    exit_f = rect("Metal1", rb_high.left, rb_high.top, rb_high.right, top_edge)
    lead(names["f"], "Metal1", exit_f, along="y", over="substrate")
    label(names["f"], "Metal1", db.DBox(exit_f.left, top_edge - 0.5, exit_f.right, top_edge))
    x_rb = snap(rb_low.center().x)
    stack("Metal1", "Metal4", x_rb, rb_low.center().y)

    # The reference enters at one node, where the DAC bus and Q_m's collector feed part. R_m and
    # R_b reach that node on their own Metal4 line, which carries base current only, so the drop
    # along Q_m's feed does not shift the mirror.
    x_vref = snap(rb.box.right + 1.0)
    wire("Metal3", [(hop, y_ref), (x_vref, y_ref)], 1.0)
    cuts("Via3", x_vref, y_ref, 3, 3)
    wire("Metal4", [(x_vref, y_ref), (x_vref, 0.75)], 1.5)
    cuts("Via3", x_vref, y_vref, 3, 3)
    wire("Metal4", [(x_rm, rm_low.center().y), (x_rb, rm_low.center().y), (x_rb, y_vref), (x_vref, y_vref)], 0.6)
    label(names["iptat"], "Metal4", db.DBox(x_vref - 0.75, 0.0, x_vref + 0.75, 0.5))

    # R_d from g, the stack's Metal1, to C_d's plate
    rd_w, rd_l = STAGE["rd"]
    rd = Placed("rsil", {"w": um(rd_w), "l": um(rd_l)}, pad_right + 0.6 + rd_l + 0.33, y_s - rd_w / 2, 90)
    rd_left, rd_right = sorted(rd.pins("Metal1"), key=lambda box: box.left)
    rect("Metal1", x_s, rd_left.bottom, rd_left.right, rd_left.top)
    x_vcas = snap(rd_right.right + 0.8)
    rect("Metal1", rd_right.left, rd_right.bottom, x_vcas, rd_right.top)
    for name in ("Via1", "Via2", "Via3", "Via4"):
        cuts(name, x_vcas, y_s, 3, 4)
    cuts("TopVia1", x_vcas, y_s, 2, 2)

    # C_d beside C_cb on the bottom edge; its ground joins C_cb's across the ring on Metal5
    cd_size = STAGE["cd"]
    side = ccb_side(ccb_size)
    if side < ccb.box.right or side < x_vcas + 1.88:
        raise ValueError(f"C_cb column edge {side} leaves no room for the ring or the vcas stack")
    x_cd = snap(side + 1.6)
    Placed("cmim", {"w": um(cd_size), "l": um(cd_size)}, x_cd, 0.6)
    ground = ccb.boxes("Metal5")[0]
    rect("Metal5", ground.right - 0.5, ground.bottom, x_cd, ground.top)
    tab = rect("TopMetal1", x_cd + cd_size / 2 - 3.0, 0.0, x_cd + cd_size / 2 + 3.0, 1.0)
    label(names["vcas"], "TopMetal1", db.DBox(tab.left, 0.0, tab.right, 0.5))

    rect("TopMetal1", x_vcas - 1.0, y_s - 1.0, x_cd + 1.0, y_s + 1.0)

    # quiet ground under C_d, on the C_cb ring and under the CE row
    plane(side - 0.75, 0.0, plane_right, floor)
    plane(snap(pad_right + 0.8), snap(y_s + 1.5), side - 0.75, floor)
    label("gnd", "Metal2", db.DBox(side, 0.0, side + 2.0, 0.5))
    return top_edge, x_vref


#---------------------------------------------------------------
# load resistors and vcc
#---------------------------------------------------------------
def loads(x_mid, top_edge):
    """R_c1 and R_c2 on the top edge with vcc between them."""
    width, length = RC
    y = top_edge - 1.0 - length - 0.33
    rc1 = Placed("rsil", {"w": um(width), "l": um(length)}, x_mid - 2.0 - width - 0.18, y)
    rc2 = Placed("rsil", {"w": um(width), "l": um(length)}, x_mid + 2.0 + 0.18, y)
    for name, resistor in (("l1", rc1), ("l2", rc2)):
        _, upper = resistor.pins("Metal1")
        exit_l = rect("Metal1", upper.left, upper.top, upper.right, top_edge)
        lead(name, "Metal1", exit_l, along="y", over="substrate")
        label(name, "Metal1", db.DBox(exit_l.left, top_edge - 0.5, exit_l.right, top_edge))
    low1, low2 = rc1.pins("Metal1")[0], rc2.pins("Metal1")[0]
    rect("Metal1", low1.left, low1.bottom - 2.0, low2.right, low1.top)
    rect("Metal1", x_mid - 1.2, low1.bottom - 2.0, x_mid + 1.2, top_edge)
    label("vcc", "Metal1", db.DBox(x_mid - 1.2, top_edge - 0.5, x_mid + 1.2, top_edge))


#---------------------------------------------------------------
# floorplan
#---------------------------------------------------------------
def row_levels(mirror, y_switch):
    """Heights of a DAC row: resistors, transistors and vref bus."""
    size = MIRROR[mirror]
    width, length, fingers = size["switch"]
    y_res = snap(y_switch + max(width / fingers + 0.18, size["bleed"][1] + 1.2) + 1.0 + 0.61)
    y_npn = snap(y_res + size["unit_r"][1] + 0.61 + 1.0 + 3.33)
    return y_res, y_npn, snap(y_npn + 4.5)


def port_pad(net, x):
    """A TopMetal2 port on the bottom edge over a Metal4 drop ending at y = 1."""
    stack("Metal4", "TopMetal2", x, 1.0)
    label(net, "TopMetal2", rect("TopMetal2", x - 1.0, 0.0, x + 1.0, 2.0))


def build():
    global frame
    bus = {2: 3.5, 1: 4.5, 0: 5.5}
    y_tap, y_switch, y_floor = 7.0, 9.0, 3.0
    names = {1: {"b": "b1", "e": "e1", "c": "c2", "f": "f1", "k": "k2", "vcas": "vcas1", "iptat": "iptat1"},
             3: {"b": "b3", "e": "e3", "c": "c4", "f": "f3", "k": "k4", "vcas": "vcas2", "iptat": "iptat2"}}

    # a stage reaches from the left edge to the right of C_d's bottom plate
    reach = snap(ccb_side(STAGE["ccb"]) + 1.0 + STAGE["cd"] + 1.2)
    x0 = {1: snap(reach + 1.5)}
    right = {}
    straps, gates = {}, []
    for mirror in (1, 3):
        right[mirror], straps[mirror], found = dac_row(mirror, x0[mirror], y_switch, bus, y_tap, y_floor)
        gates += found
        if mirror == 1:
            x0[3] = snap(right[1] + 16.0)
    width = snap(right[3] + 1.5 + reach)

    # stages, stage 3 mirrored onto the right edge
    x_vref = {}
    for mirror, flip in ((1, db.DCplxTrans()), (3, db.DCplxTrans(1, 180, True, width, 0))):
        y_vref = row_levels(mirror, y_switch)[2]
        frame = flip
        top_edge, x_local = stage(mirror, names[mirror], y_vref, x0[1] - 0.8)
        frame = db.DCplxTrans()
        x_vref[mirror] = (flip * db.DPoint(x_local, 0)).x

    # vref buses
    for mirror in (1, 3):
        y_vref = row_levels(mirror, y_switch)[2]
        reach_x = straps[mirror] + [x_vref[mirror]]
        rect("Metal3", min(reach_x) - 0.75, y_vref - 0.75, max(reach_x) + 0.75, y_vref + 0.75)

    # ground between the rows: substrate tie, Metal1 up to it, Metal2 under the code buses
    Placed("ptap1", {"w": um(snap(right[3] - x0[1] + 1.0)), "l": "1u"}, x0[1] - 0.5, y_tap - 0.5)
    plane(x0[1] - 1.0, 0.0, width - x0[1] + 1.0, y_floor)
    rect("Metal1", x0[1] - 1.0, 0.0, width - x0[1] + 1.0, y_tap + 0.5)
    label("gnd", "Metal2", db.DBox(width / 2 - 1.0, 0.0, width / 2 + 1.0, 0.5))

    # code buses, their ports in the gap between the rows
    for bit, y in bus.items():
        x = snap(right[1] + 3.5 + 4.5 * (2 - bit))
        rect("Metal3", min(gates) - 0.35, y - 0.25, max(gates) + 0.35, y + 0.25)
        stack("Metal3", "Metal4", x, y)
        wire("Metal4", [(x, y), (x, 1.0)], 0.6)
        port_pad(f"trim{bit}", x)

    loads(snap(width / 2), top_edge)


def write_table(path):
    """The drawn-lead table, one table a branch, in core coordinates."""
    about = {
        "e1": "stage 1 CE emitter: 90 Via2 on the emitter pad, Metal3 to the top edge",
        "e3": "stage 2 CE emitter: 90 Via2 on the emitter pad, Metal3 to the top edge",
        "b1": "stage 1 CE base: Metal1 from the base bar to the left edge",
        "b3": "stage 2 CE base: Metal1 from the base bar to the right edge",
        "c2": "stage 1 CB collector: Metal1 from the collector pad to the left edge",
        "c4": "stage 2 CB collector: Metal1 from the collector pad to the right edge",
        "f1": "stage 1 feed end: Metal1 from R_b1 to the top edge",
        "f3": "stage 2 feed end: Metal1 from R_b3 to the top edge",
        "l1": "stage 1 load end: Metal1 from R_c1 to the top edge",
        "l2": "stage 2 load end: Metal1 from R_c2 to the top edge",
        "k2": "stage 1 C_cb branch: Q_cb base to R_g on Metal1, R_g to PLUS through one stack; MINUS is the port pin",
        "k4": "stage 2 C_cb branch: Q_cb base to R_g on Metal1, R_g to PLUS through one stack; MINUS is the port pin",
    }
    lines = ["#" + "-" * 63, "# lna122_leads.toml    drawn leads of the core's RF branches", "#" + "-" * 63,
             "# Written by layout/lna122_core.py (klayout -zz -r layout/lna122_core.py -rd table=PATH).",
             "# Boxes are x1 y1 x2 y2 in core um. tests/test_wiring_gds.py holds them to the GDS.", ""]
    for branch in ("e1", "e3", "b1", "b3", "c2", "c4", "f1", "f3", "l1", "l2", "k2", "k4"):
        lines += [f"[{branch}]", f'about = "{about[branch]}"', ""]
        for kind in ("strip", "via"):
            for entry in leads[branch][kind]:
                lines.append(f"[[{branch}.{kind}]]")
                for key, value in entry.items():
                    text = "[" + ", ".join(f"{number:.3f}" for number in value) + "]" if key == "box" else (
                        f'"{value}"' if isinstance(value, str) else str(value))
                    lines.append(f"{key:<6}= {text}")
                lines.append("")
    open(path, "w").write("\n".join(lines))


build()
gds = globals().get("gds", "build/gds/lna122_core.gds")
os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
layout.write(gds)
if globals().get("table"):
    write_table(table)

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
FEED = 2.0                             # cap_rfcmim feed width, as signoff extract writes it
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

# Each island is drawn in its own frame, a shift along x.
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
    switch_width = layout.create_cell("nmos", "SG13_dev", switch_params(s_width, s_length, fingers)).dbbox().width()
    b_width, b_length = size["bleed"]
    pitch = dac_pitch(mirror)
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

        # ground drop from the source bar into the plane's bottom band, past the gaps of its comb
        wire("Metal2", [(left + 0.15, y_switch + 0.3), (left + 0.15, y_floor - 1.5)], 0.3)
        stack("Metal1", "Metal2", left + 0.15, y_tap)

    right = x0 + len(order) * pitch
    rect("Metal2", x0 + 0.2, y_switch + 0.11, right, y_switch + 0.91)
    return right, straps, gates


#---------------------------------------------------------------
# via stacks and rotated transistors
#---------------------------------------------------------------
# Metal1 to TopMetal2 on an RF port: 90 cuts on Via1 to Via4, 25 on TopVia1, 12 on TopVia2
PORT_STACK = (("Via1", 10, 9), ("Via2", 10, 9), ("Via3", 10, 9), ("Via4", 10, 9), ("TopVia1", 5, 5), ("TopVia2", 3, 4))
PLATE_STACK = (("Via1", 14, 9), ("Via2", 14, 9), ("Via3", 14, 9), ("Via4", 14, 9), ("TopVia1", 7, 5))
GROUND_STACK = (("Via1", 14, 9), ("Via2", 14, 9), ("Via3", 14, 9), ("Via4", 14, 9))


def riser(levels, x, y, branch=None):
    """Cut arrays of the listed levels centred on x, y; the cuts' common outline, kept as one
    stack of the branch's lead when a branch is given."""
    outlines = [cuts(name, x, y, columns, rows) for name, columns, rows in levels]
    footprint = db.DBox(min(box.left for box in outlines), min(box.bottom for box in outlines),
                        max(box.right for box in outlines), max(box.top for box in outlines))
    if branch:
        for name, columns, rows in levels:
            lead(branch, name, footprint, cuts=columns * rows)
    return footprint


def pad_of(levels, x, y, metal):
    """Outline of a stack's pad on one metal, from the same arrays that riser draws."""
    found = []
    for name, columns, rows in levels:
        lower, upper, size, space, wide, below, above = VIAS[name]
        if metal not in (lower, upper):
            continue
        step_x = size + space
        step_y = size + (wide if columns > 3 and rows > 3 else space)
        width, height = (columns - 1) * step_x + size, (rows - 1) * step_y + size
        grow = below if metal == lower else above
        found.append(db.DBox(x - width / 2 - grow, y - height / 2 - grow, x + width / 2 + grow, y + height / 2 + grow))
    return db.DBox(min(b.left for b in found), min(b.bottom for b in found), max(b.right for b in found), max(b.top for b in found))


def npn270(nx, x, y):
    """npn13G2 turned so that its base bar is on the west and its collector bar on the east, both upright."""
    device = Placed("npn13G2", {"Nx": nx}, x, y, 270)
    device.base, device.collector = sorted(device.pins("Metal1"), key=lambda box: box.left)
    device.emitter = device.pins("Metal2")[0]
    return device


def npn180(nx, x, y):
    """npn13G2 turned over: base bar on top, collector bar below, both level."""
    device = Placed("npn13G2", {"Nx": nx}, x, y, 180)
    device.collector, device.base = sorted(device.pins("Metal1"), key=lambda box: box.bottom)
    device.emitter = device.pins("Metal2")[0]
    return device


def tie_npn270(device):
    """Base and collector joined over the device's north end, the emitter cut up to them: a dummy."""
    base, collector, emitter = device.base, device.collector, device.emitter
    rect("Metal1", base.left, base.top - 0.1, collector.right, base.top + 0.5)
    rect("Metal2", emitter.left, emitter.top - 0.1, emitter.right, base.top + 0.5)
    cuts("Via1", emitter.center().x, base.top + 0.2, 3, 1)


#---------------------------------------------------------------
# one island: cascode, C_cb, C_d, mirror, DAC row
#---------------------------------------------------------------
def island(mirror, names, dac_west):
    """One stage's island, drawn in its own frame with the RF column's west edge at x = 0.
    The DAC row runs west of the column's east edge (dac_west) or east of x = 0. Returns the
    island's extent and the RF axis height."""
    size = MIRROR[mirror]
    bus = {2: 3.5, 1: 4.5, 0: 5.5}
    y_tap, y_switch, y_floor = 7.0, 9.0, 3.0
    y_res, y_npn, y_vref = row_levels(mirror, y_switch)
    port = pad_of(PORT_STACK, 0.0, 0.0, "TopMetal2")
    half_w, half_h = port.width() / 2, port.height() / 2

    ce_x, cb_x, xc, column = column_places()

    # DAC row along the south edge
    pitch = dac_pitch(mirror)
    slots = sum(size["units"]) + 2
    x0 = snap(column - slots * pitch) if dac_west else 0.0
    right, straps, gates = dac_row(mirror, x0, y_switch, bus, y_tap, y_floor)
    end_dummy = snap((right - pitch if dac_west else x0) + 3.35)
    Placed("ptap1", {"w": um(snap(right - x0 + 1.0)), "l": "1u"}, x0 - 0.5, y_tap - 0.5)
    plane(x0 - 1.0, 0.0, right + 1.0, y_floor)
    rect("Metal1", x0 - 1.0, 0.0, right + 1.0, y_tap + 0.5)
    label("gnd", "Metal2", db.DBox(snap((x0 + right) / 2) - 1.0, 0.0, snap((x0 + right) / 2) + 1.0, 0.5))

    # code buses, their pins beyond the row's far end
    for bit, y in bus.items():
        x = snap(x0 - 3.5 - 4.5 * bit) if dac_west else snap(right + 3.5 + 4.5 * bit)
        rect("Metal3", min(gates + [x]) - 0.35, y - 0.25, max(gates + [x]) + 0.35, y + 0.25)
        stack("Metal3", "Metal4", x, y)
        wire("Metal4", [(x, y), (x, 0.3)], 0.6)
        label(f"trim{bit}", "Metal4", rect("Metal4", x - 1.0, 0.0, x + 1.0, 1.0))

    # quiet plane over the row, tied down through the end dummy at the column
    y_plane = snap(y_vref + 1.2)
    plane(0.5, y_plane, snap(column - 4.0), snap(y_plane + 4.0))
    rect("Metal2", end_dummy - 0.3, y_npn, end_dummy + 0.3, y_plane + 1.0)

    # C_d over the row at the column, its top plate down to vcas on the south edge
    cd_size = STAGE["cd"]
    x_cd = snap(column - cd_size - 0.6) if dac_west else 0.6
    Placed("cmim", {"w": um(cd_size), "l": um(cd_size)}, x_cd, 0.6)
    tab = rect("TopMetal1", x_cd + 6.0, 0.0, x_cd + 12.0, 1.0)
    label(names["vcas"], "TopMetal1", db.DBox(tab.left, 0.0, tab.right, 0.5))

    # mirror band: R_b over the plane, Q_m on it below the CE, a dummy beside Q_m, R_m between
    # R_b sits 3.4 um above C_d, so that the f stack's TopMetal1 keeps its space from the top plate.
    rb = Placed("rppd", {"w": um(RB[0]), "l": um(RB[1]), "b": "0"}, ce_x - 1.8, snap(0.6 + STAGE["cd"] + 3.4))
    rb_low, rb_high = rb.pins("Metal1")
    # Q_m is held by its south end, so a larger Q_m grows towards the CE
    qm_y = snap(rb.box.top + 0.6 + 3.35 + 1.85 * (size["diode_nx"] - 1))
    qm = npn270(size["diode_nx"], ce_x, qm_y)
    dummy = npn270(1, snap(ce_x + 10.11), qm_y)
    tie_npn270(dummy)
    ce_y = snap(qm_y + 3.35 + 1.0 + 8.9)
    y_rf = snap(ce_y - 2.775)

    # f: R_b's upper end west to its stack on the west edge
    y_f = snap(rb_high.center().y)
    riser(PORT_STACK, half_w, y_f, names["f"])
    pad = pad_of(PORT_STACK, half_w, y_f, "Metal1")
    # the exit is widened past R_b's pin on the side away from its body
    rect("Metal1", pad.right - 0.1, rb_high.bottom, rb_high.left + 0.1, rb_high.top)
    exit_f = rect("Metal1", pad.right - 0.1, rb_high.bottom, snap(rb_high.left - 0.25), snap(rb_high.top + 1.2))
    rect("Metal1", rb_high.left - 0.35, rb_high.top - 0.1, rb_high.right, exit_f.top)
    lead(names["f"], "Metal1", db.DBox(pad.right, exit_f.bottom, exit_f.right, exit_f.top), along="x", over="substrate")
    label(names["f"], "TopMetal2", db.DBox(0.0, y_f - 2.0, 0.5, y_f + 2.0))

    # Q_m and dummy emitters down to the plane
    for device in (qm, dummy):
        rect("Metal2", device.emitter.left, y_plane + 2.0, device.emitter.right, device.emitter.bottom + 0.1)

    # vref: a Metal4 line east of the dummy, from Q_m's level down to iptat on the south edge
    x_v = snap(dummy.box.right + 1.2)
    collector = qm.collector
    rect("Metal1", collector.left, collector.bottom, snap(ce_x + 3.3), collector.top)
    x_qc = snap(ce_x + 2.8)
    stack("Metal1", "Metal4", x_qc, qm_y, 2, 3)
    wire("Metal4", [(x_qc, qm_y), (x_v, qm_y)], 0.8)
    wire("Metal4", [(x_v, qm_y + 0.4), (x_v, 0.5)], 1.0)
    label(names["iptat"], "Metal4", rect("Metal4", x_v - 1.0, 0.0, x_v + 1.0, 1.0))
    cuts("Via3", x_v, y_vref, 2, 2)
    rect("Metal3", min(straps + [x_v]) - 0.75, y_vref - 0.75, max(straps + [x_v]) + 0.75, y_vref + 0.75)

    # R_b's lower end to vref on Metal4
    x_rb = snap(rb_low.right - 0.4)
    stack("Metal1", "Metal4", x_rb, rb_low.center().y, 2, 2)
    wire("Metal4", [(x_rb, rb_low.center().y), (x_v, rb_low.center().y)], 0.6)

    # R_m beside Q_m; Q_m's base reaches it over the device's north end on Metal3
    rm_w, rm_l = size["rm"]
    rm = Placed("rppd", {"w": um(rm_w), "l": um(rm_l), "b": "0"}, snap(qm.box.right + 0.6 + 0.2), snap(qm_y - rm_l / 2))
    rm_low, rm_high = rm.pins("Metal1")
    base = qm.base
    y_bm = snap(base.top + 0.9)
    rect("Metal1", base.left, base.top - 0.1, base.right + 0.2, y_bm + 0.2)
    stack("Metal1", "Metal3", base.center().x + 0.1, y_bm)
    x_rm = snap(rm_high.center().x)
    rect("Metal1", x_rm - 0.2, rm_high.bottom, x_rm + 0.2, y_bm + 0.2)
    stack("Metal1", "Metal3", x_rm, y_bm)
    wire("Metal3", [(base.center().x + 0.1, y_bm), (x_rm, y_bm)], 0.4)
    stack("Metal1", "Metal4", x_rm, rm_low.center().y)
    wire("Metal4", [(x_rm, rm_low.center().y), (x_v, rm_low.center().y)], 0.6)

    # RF row: b stack, Q_ce, Q_cb, c stack
    ce = npn270(STAGE["ce_nx"], ce_x, ce_y)
    cb_y = snap(y_rf + 2.16)
    cb = npn180(STAGE["cb_nx"], cb_x, cb_y)

    # b: the stack's Metal1 pad against the base bar
    riser(PORT_STACK, half_w, y_rf, names["b"])
    pad = pad_of(PORT_STACK, half_w, y_rf, "Metal1")
    exit_b = rect("Metal1", pad.right - 0.1, ce.base.bottom, ce.base.right, ce.base.top)
    lead(names["b"], "Metal1", db.DBox(pad.right, ce.base.bottom, ce.base.left, ce.base.top), along="x", over="substrate")
    label(names["b"], "TopMetal2", db.DBox(0.0, y_rf - 2.0, 0.5, y_rf + 2.0))

    # Q_ce's collector on a Metal1 pad with 90 Via1, Metal2 on to Q_cb's emitter bar
    collector = ce.collector
    pad_c = rect("Metal1", collector.left, collector.bottom, snap(cb.base.left - 0.35), ce_y + 0.5)
    cuts("Via1", snap((collector.right + pad_c.right) / 2), snap(ce_y - 2.775), 9, 10)
    rect("Metal2", collector.left + 0.05, collector.bottom, snap(cb.emitter.left + 0.3), ce_y + 0.3)
    rect("Metal2", collector.left + 0.05, cb.emitter.bottom, cb.emitter.left + 0.3, cb.emitter.top)

    # c: Metal1 under the collector bar, east to the stack on the east edge
    collector = cb.collector
    x_cs = snap(column - half_w)
    pad = pad_of(PORT_STACK, x_cs, y_rf, "Metal1")
    riser(PORT_STACK, x_cs, y_rf, names["c"])
    under = rect("Metal1", collector.left, snap(pad.bottom + 0.1), collector.right, collector.top)
    rect("Metal1", collector.right - 0.1, under.bottom, pad.left + 0.1, under.top)
    lead(names["c"], "Metal1", db.DBox(collector.right, under.bottom, pad.left, under.top), along="x", over="substrate")
    label(names["c"], "TopMetal2", db.DBox(column - 0.5, y_rf - 2.0, column, y_rf + 2.0))

    # e: emitter bar up past the device, 98 Via1 to a Metal1 pad whose top is the e pin
    emitter = ce.emitter
    array_y = snap(emitter.top + 2.1)
    e_pad = pad_of((("Via1", 14, 7),), ce_x, array_y, "Metal1")
    cuts("Via1", ce_x, array_y, 14, 7)
    vias = e_pad.enlarged(-0.05, -0.05)
    rect("Metal2", emitter.left, emitter.top - 0.1, emitter.right, e_pad.bottom + 0.1)
    rect("Metal2", e_pad.left, e_pad.bottom, e_pad.right, e_pad.top)
    lead(names["e"], "Metal2", db.DBox(emitter.left, emitter.top, emitter.right, e_pad.bottom), along="y", over="substrate")
    lead(names["e"], "Via1", vias, cuts=98)
    y_e = snap(e_pad.top + 1.0)
    rect("Metal1", e_pad.left, e_pad.bottom, e_pad.right, y_e)
    lead(names["e"], "Metal1", db.DBox(e_pad.left, e_pad.top, e_pad.right, y_e), along="y", over="substrate")
    label(names["e"], "Metal1", db.DBox(e_pad.left, y_e - 0.5, e_pad.right, y_e))

    # R_g above the CB base bar, on a strap as long as the bar
    base = cb.base
    rg_w, rg_l = STAGE["rg"]
    rg = Placed("rsil", {"w": um(rg_w), "l": um(rg_l)}, xc - rg_w / 2, snap(cb.box.top + 0.4 + 0.53))
    rg_low, rg_high = rg.pins("Metal1")
    strap = rect("Metal1", base.left, base.bottom, base.right, snap(cb.box.top - 0.2))
    neck = rect("Metal1", rg_low.left, strap.top - 0.1, rg_low.right, rg_low.top)
    lead(names["k"], "Metal1", db.DBox(strap.left, base.top, strap.right, strap.top), along="y", over="substrate")
    lead(names["k"], "Metal1", db.DBox(neck.left, strap.top, neck.right, rg_low.bottom), along="y", over="substrate")

    # plate lead: R_g to one stack from Metal1 to TopMetal1, straight below PLUS
    y_s = snap(rg.box.top + 0.4 + 2.1)
    plate_pad = pad_of(PLATE_STACK, xc, y_s, "Metal1")
    rect("Metal1", rg_high.left, rg_high.bottom, rg_high.right, plate_pad.bottom + 0.1)
    lead(names["k"], "Metal1", db.DBox(rg_high.left, rg_high.top, rg_high.right, plate_pad.bottom), along="y", over="substrate")
    riser(PLATE_STACK, xc, y_s, names["k"])
    top_pad = pad_of(PLATE_STACK, xc, y_s, "TopMetal1")

    # C_cb turned so that PLUS faces south and MINUS north
    ring_bottom = snap(plate_pad.top + 0.45)
    ccb = Placed("rfcmim", {"w": um(STAGE["ccb"]), "l": um(STAGE["ccb"]), "wfeed": um(FEED)},
                 snap(xc + STAGE["ccb"] / 2), snap(ring_bottom + 5.6), 90)
    plus = ccb.pins("TopMetal1")[0]
    minus = ccb.pins("Metal5")[0]
    ring = ccb.box
    rect("TopMetal1", top_pad.left, top_pad.bottom, top_pad.right, plus.top)
    lead(names["k"], "TopMetal1", db.DBox(top_pad.left, top_pad.top, top_pad.right, plus.bottom), along="y", over="substrate")

    # k: MINUS down to Metal1 through 126 cuts a level, the stack's Metal1 pad is the pin
    y_k = snap(ring.top + 0.6 + 2.1)
    ground_pad = pad_of(GROUND_STACK, xc, y_k, "Metal1")
    rect("Metal5", minus.left, minus.bottom, minus.right, y_k)
    lead(names["k"], "Metal5", db.DBox(minus.left, minus.top, minus.right, pad_of(GROUND_STACK, xc, y_k, "Metal5").bottom),
         along="y", over="substrate")
    riser(GROUND_STACK, xc, y_k, names["k"])
    y_north = snap(ground_pad.top)
    label(names["k"], "Metal1", db.DBox(ground_pad.left, y_north - 0.5, ground_pad.right, y_north))

    # quiet gnd pin on the ring beside k
    tab = rect("Metal1", ground_pad.right + 0.7, ring.top - 1.5, ground_pad.right + 2.7, y_north)
    label("gnd", "Metal1", db.DBox(tab.left, y_north - 0.5, tab.right, y_north))

    # R_d west of the plate stack, its far end up to TopMetal1 and down to C_d's top plate
    rd_w, rd_l = STAGE["rd"]
    rd = Placed("rsil", {"w": um(rd_w), "l": um(rd_l)}, snap(plate_pad.left - 0.6 - 0.53 - 0.18), snap(y_s - rd_w / 2), 90)
    rd_west, rd_east = sorted(rd.pins("Metal1"), key=lambda box: box.left)
    rect("Metal1", rd_east.left, rd_east.bottom, plate_pad.left + 0.1, rd_east.top)
    x_vcas = snap(rd_west.center().x)
    stack("Metal1", "TopMetal1", x_vcas, snap(rd_west.center().y), 2, 2)
    rect("TopMetal1", x_vcas - 1.0, 34.0, x_vcas + 1.0, snap(rd_west.center().y + 0.8))

    # C_d's ground up to the C_cb plate on Metal5, clear of the plate stack
    x_kd = snap(plate_pad.left - 1.2)
    rect("Metal5", x_kd - 0.75, 34.0, x_kd + 0.75, snap(ring_bottom + 5.6 + 0.2))

    # load: l stack on the north edge east of the ring, R_c below it, vcc beside
    x_l = snap(column + 1.0 + half_w)
    y_l = snap(y_north - half_h)
    riser(PORT_STACK, x_l, y_l, names["l"])
    label(names["l"], "TopMetal2", db.DBox(x_l - 2.0, y_north - 0.5, x_l + 2.0, y_north))
    rc_w, rc_l = RC
    rc = Placed("rsil", {"w": um(rc_w), "l": um(rc_l)}, snap(x_l + 2.6), snap(y_l - half_h - 0.6 - rc_w - 0.18), 90)
    rc_west, rc_east = sorted(rc.pins("Metal1"), key=lambda box: box.left)
    l_pad = pad_of(PORT_STACK, x_l, y_l, "Metal1")
    exit_l = rect("Metal1", snap(l_pad.left - 0.2), rc_west.bottom, rc_west.right, l_pad.bottom + 0.1)
    lead(names["l"], "Metal1", db.DBox(exit_l.left, rc_west.top, exit_l.right, l_pad.bottom), along="y", over="substrate")
    x_vcc = snap(l_pad.right + 4.0)
    rect("Metal1", rc_east.left, rc_east.bottom, x_vcc + 1.0, rc_east.top)
    rect("Metal1", x_vcc - 1.0, rc_east.bottom, x_vcc + 1.0, y_north)
    label("vcc", "Metal1", db.DBox(x_vcc - 1.0, y_north - 0.5, x_vcc + 1.0, y_north))
    pins_end = 3.5 + 4.5 * 2 + 1.0
    return {"west": x0 - pins_end if dac_west else row_overhang(mirror),
            "east": max(x_vcc + 1.0, right + pins_end if not dac_west else 0.0), "y_rf": y_rf, "north": y_north}


def column_places():
    """x of Q_ce, Q_cb and C_cb's centre line, and the RF column's width. Q_ce's base faces the b
    stack, whose pad reaches 1.48 um into the device's margin; C_cb's ring keeps east of the e pin."""
    port = pad_of(PORT_STACK, 0.0, 0.0, "TopMetal2")
    ce_x = snap(port.width() + 1.48)
    cb_x = snap(ce_x + 3.78 + 1.0 + 8.9)
    xc = snap(ce_x + 13.0)
    ring_half = STAGE["ccb"] / 2 + 5.63
    return ce_x, cb_x, xc, snap(max(cb_x + 0.975 + 0.35 + port.width(), xc + ring_half + 0.6))


def row_overhang(mirror):
    """West edge of a DAC row that starts at x = 0: its plane, or the first unit resistor."""
    return min(-1.0, snap(3.35 - MIRROR[mirror]["unit_r"][0] / 2 - 0.2))


def column_width():
    return column_places()[3]


def dac_pitch(mirror):
    size = MIRROR[mirror]
    switch_width = layout.create_cell("nmos", "SG13_dev", switch_params(*size["switch"])).dbbox().width()
    return snap(max(6.7 + 1.85 * (size["unit_nx"] - 1), switch_width + 2.2 + size["bleed"][0] + 1.0, size["unit_r"][0] + 2.0) + 1.0)


#---------------------------------------------------------------
# floorplan
#---------------------------------------------------------------
GAP = 50.0                             # open channel between the islands, for C_is, TL_IS and TL_F3


def row_levels(mirror, y_switch):
    """Heights of a DAC row: resistors, transistors and vref bus."""
    size = MIRROR[mirror]
    width, length, fingers = size["switch"]
    y_res = snap(y_switch + max(width / fingers + 0.18, size["bleed"][1] + 1.2) + 1.0 + 0.61)
    y_npn = snap(y_res + size["unit_r"][1] + 0.61 + 1.0 + 3.33)
    return y_res, y_npn, snap(y_npn + 4.5)


def build():
    global frame
    names = {1: {"b": "b1", "e": "e1", "c": "c2", "f": "f1", "k": "k2", "l": "l1", "vcas": "vcas1", "iptat": "iptat1"},
             3: {"b": "b3", "e": "e3", "c": "c4", "f": "f3", "k": "k4", "l": "l2", "vcas": "vcas2", "iptat": "iptat2"}}

    # stage 1 with its DAC row running west, placed so that the core starts at x = 0
    shift = snap(sum(MIRROR[1]["units"]) * dac_pitch(1) + 2 * dac_pitch(1) - column_width() + 3.5 + 4.5 * 2 + 1.0)
    frame = db.DCplxTrans(shift, 0.0)
    first = island(1, names[1], True)

    # stage 2 across the gap, its DAC row running east
    frame = db.DCplxTrans(snap(shift + first["east"] + GAP - row_overhang(3)), 0.0)
    island(3, names[3], False)
    frame = db.DCplxTrans()


def write_table(path):
    """The drawn-lead table, one table a branch, in core coordinates."""
    about = {
        "e1": "stage 1 CE emitter: the emitter bar up past the device, 98 Via1, Metal1 to the north edge",
        "e3": "stage 2 CE emitter: the emitter bar up past the device, 98 Via1, Metal1 to the north edge",
        "b1": "stage 1 CE base: Metal1 from the base bar to the stack, Metal1 to TopMetal2 on the west edge",
        "b3": "stage 2 CE base: Metal1 from the base bar to the stack, Metal1 to TopMetal2 on the west edge",
        "c2": "stage 1 CB collector: Metal1 under the collector bar to the stack, Metal1 to TopMetal2 on the east edge",
        "c4": "stage 2 CB collector: Metal1 under the collector bar to the stack, Metal1 to TopMetal2 on the east edge",
        "f1": "stage 1 feed end: Metal1 from R_b1 to the stack, Metal1 to TopMetal2 on the west edge",
        "f3": "stage 2 feed end: Metal1 from R_b3 to the stack, Metal1 to TopMetal2 on the west edge",
        "l1": "stage 1 load end: Metal1 from R_c1 up to the stack, Metal1 to TopMetal2 on the north edge",
        "l2": "stage 2 load end: Metal1 from R_c2 up to the stack, Metal1 to TopMetal2 on the north edge",
        "k2": "stage 1 C_cb branch: Q_cb base to R_g on Metal1, R_g to PLUS through one stack, MINUS down to Metal1 on the north edge",
        "k4": "stage 2 C_cb branch: Q_cb base to R_g on Metal1, R_g to PLUS through one stack, MINUS down to Metal1 on the north edge",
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

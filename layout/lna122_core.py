#---------------------------------------------------------------
# lna122_core.py        layout of the drawn core
#---------------------------------------------------------------
# klayout -zz -r layout/lna122_core.py -rd gds=build/gds/lna122_core.gds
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
    "ccb":     11.0,                   # C_cb cap_rfcmim, w = l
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
# layers and grid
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


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna122_core")


def layer(name, datatype=None):
    number, drawn = LAYERS[name]
    return layout.layer(number, drawn if datatype is None else datatype)


def rect(name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer(name)).insert(box)
    return box


def wire(name, points, width):
    """A Manhattan wire through the listed points, drawn as one box a segment."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


class Placed:
    """A kit PCell placed in the core, with its pin boxes in core coordinates."""

    def __init__(self, name, params, x, y, rotation=0):
        cell = layout.create_cell(name, "SG13_dev", params)
        self.move = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
        top.insert(db.DCellInstArray(cell.cell_index(), self.move))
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


def npn(nx, x, y):
    device = Placed("npn13G2", {"Nx": nx}, x, y)
    base, collector = device.pins("Metal1")
    device.base, device.collector, device.emitter = base, collector, device.pins("Metal2")[0]
    return device


def strap_left(device, x, top):
    """Base and collector joined on Metal1 by a strap left of the pins, run up to top; its x."""
    strap = x - 1.6
    rect("Metal1", strap, device.base.bottom, device.base.left, device.base.top)
    rect("Metal1", strap, device.collector.bottom, device.collector.left, device.collector.top)
    rect("Metal1", strap, device.base.bottom, strap + 0.5, top)
    return strap


def dummy_npn(nx, x, y):
    """An npn13G2 with base, collector and emitter on one strap: LVS drops it once the strap meets gnd."""
    device = npn(nx, x, y)
    strap = strap_left(device, x, device.collector.top)
    rect("Metal2", strap, y - 0.3, device.emitter.left, y + 0.3)
    stack("Metal1", "Metal2", strap + 0.25, y)
    return device


def label(net, x, y, side):
    """A port: a TopMetal2 pad flush with the core's edge, its pin shape and its text."""
    if side == "top":
        box = rect("TopMetal2", x - 1.0, y - 2.0, x + 1.0, y)
    else:
        box = rect("TopMetal2", x - 1.0, y, x + 1.0, y + 2.0)
    top.shapes(layer("TopMetal2", 2)).insert(box)
    top.shapes(layer("TopMetal2", 25)).insert(db.DText(net, box.center().x, box.center().y))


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

    # drains
    for strip in drains:
        middle = strip.center().x
        rect("Metal1", middle - 0.105, upper - 0.5, middle + 0.105, upper - 0.11)
        stack("Metal1", "Metal2", middle, upper - 0.305)
    drain = rect("Metal2", drains[0].center().x - 0.145, upper - 0.5, drains[-1].center().x + 0.145, upper - 0.11)

    # sources, joined by the row's ground bar
    for strip in sources:
        middle = strip.center().x
        rect("Metal1", middle - 0.105, y + 0.11, middle + 0.105, y + 0.5)
        stack("Metal1", "Metal2", middle, y + 0.305)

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


def dac_row(mirror, x0, y_switch, trim_buses, y_tap):
    """One mirror's DAC units between two dummies: (right end, strap x of each unit, gate x of each unit,
    x of each slot's ground drop)."""
    size = MIRROR[mirror]
    unit_nx, (r_width, r_length), (s_width, s_length, fingers) = size["unit_nx"], size["unit_r"], size["switch"]
    npn_width = 6.7 + 1.85 * (unit_nx - 1)
    switch_width = layout.create_cell("nmos", "SG13_dev", switch_params(s_width, s_length, fingers)).dbbox().width()
    b_width, b_length = size["bleed"]
    pitch = snap(max(npn_width, switch_width + 2.2 + b_width + 1.0, r_width + 2.0) + 1.0)
    order = [None] + bit_order(size["units"]) + [None]
    y_res, y_npn, y_vref = row_levels(mirror, y_switch)
    straps, gates, drops = [], [], []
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
            stack("Metal1", "Metal3", strap + 0.25, y_vref)
            straps.append(strap + 0.25)
        middle = snap((device.emitter.left + device.emitter.right) / 2)

        # emitter resistor
        resistor = Placed("rppd", {"w": um(r_width), "l": um(r_length), "b": "0"}, middle - r_width / 2, y_res)
        bottom, upper = resistor.pins("Metal1")
        stack("Metal1", "Metal2", middle, upper.center().y)
        rect("Metal2", middle - 0.3, upper.center().y - 0.1, middle + 0.3, device.emitter.bottom + 0.1)
        stack("Metal1", "Metal2", middle, bottom.center().y)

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

        # ground drop from the source bar to the substrate tie
        wire("Metal2", [(left + 0.15, y_switch + 0.3), (left + 0.15, y_tap)], 0.3)
        drops.append(snap(left + 0.15))
        stack("Metal1", "Metal2", left + 0.15, y_tap)

    right = x0 + len(order) * pitch
    rect("Metal2", x0 + 0.2, y_switch + 0.11, right, y_switch + 0.5)
    return right, straps, gates, drops


#---------------------------------------------------------------
# cascode stage with its mirror diode
#---------------------------------------------------------------
def stage(mirror, x_left, y_ce, y_vref, y_switch, drops):
    """Q_ce, Q_cb, R_g, C_cb, R_d, C_d, the mirror diode with R_m, and R_b, from x_left.

    drops: x of the DAC row's ground drops. Returns (ports, right edge, top, x of the vref drop,
    x of the ground line)."""
    size = MIRROR[mirror]
    ports = {}
    x_l = x_left + 18.5                # room for Q_ce's dummy between R_b and Q_ce
    x_ce = x_l + 3.35
    ce = npn(STAGE["ce_nx"], x_ce, y_ce)
    y_cb = snap(y_ce + 7.11 + 1.5)
    cb = npn(STAGE["cb_nx"], x_ce, y_cb)
    ce_right = ce.box.right

    # x: collector of Q_ce into the emitter of Q_cb
    columns = max(1, int((ce.collector.width() - 0.4) / 0.41))
    stack("Metal1", "Metal2", ce.collector.center().x, ce.collector.center().y, columns, 1)
    rect("Metal2", cb.emitter.left, ce.collector.bottom, cb.emitter.right, cb.emitter.bottom + 0.1)

    # c: collector of Q_cb up to TopMetal2
    stack("Metal1", "Metal2", cb.collector.center().x, cb.collector.center().y, columns, 1)
    x_c = cb.emitter.center().x
    rect("Metal2", cb.emitter.left, cb.collector.bottom, cb.emitter.right, y_cb + 5.0)
    stack("Metal2", "TopMetal2", x_c, y_cb + 5.0, 2, 2)
    ports["c"] = (x_c, y_cb + 4.0, 4.0)

    # Port channel, left to right: b, f, e. The feed end f is shorted by C_f outside the core,
    # so its line screens the base line from the emitter's and keeps it far from the collector's.

    # Row of the CE: dummy, Q_ce, Q_m, dummy, each 1 um from the next, so Q_ce and Q_m both see
    # an npn on either side. Wires to the left dummy's right pass over it on Metal3.
    dummy_l = dummy_npn(1, snap(x_l - 1.0 - 3.35), y_ce)

    # left dummy to gnd: up from its collector, then down on Metal4 to the nearest DAC ground drop
    x_dl = snap(dummy_l.collector.center().x)
    y_dl = snap(dummy_l.collector.top + 0.5)
    rect("Metal1", x_dl - 0.15, dummy_l.collector.bottom, x_dl + 0.15, y_dl + 0.25)
    stack("Metal1", "Metal4", x_dl, y_dl)
    x_land = min(drops, key=lambda x: abs(x - x_dl))
    y_jog = y_switch + 1.5
    wire("Metal4", [(x_dl, y_dl), (x_dl, y_jog), (x_land, y_jog), (x_land, y_switch + 0.3)], 0.6)
    stack("Metal2", "Metal4", x_land, y_switch + 0.3)

    # e: emitter of Q_ce, on Metal3 over the dummy; nine Via2 for the stage current
    x_e = x_left + 12.0
    y_e = snap(ce.emitter.center().y)
    stack("Metal2", "Metal3", snap(ce.emitter.left + 0.8), y_e, 3, 3)
    rect("Metal3", x_e - 0.35, ce.emitter.bottom, ce.emitter.left + 1.4, ce.emitter.top)
    stack("Metal3", "TopMetal2", x_e, y_e, 2, 2)
    ports["e"] = (x_e, y_e - 1.0, 2.0)

    # b: base of Q_ce, under the channel on Metal3
    x_b = x_left + 3.0
    x_drop = x_l + 1.5
    y_b = snap(ce.base.center().y - 1.1)
    rect("Metal1", x_drop - 0.25, ce.base.bottom, ce.base.left + 0.2, ce.base.top)
    wire("Metal1", [(x_drop, ce.base.center().y), (x_drop, y_b)], 0.5)
    stack("Metal1", "Metal3", x_drop, y_b)
    wire("Metal3", [(x_drop, y_b), (x_b, y_b)], 0.5)
    stack("Metal3", "TopMetal2", x_b, y_b, 2, 2)
    ports["b"] = (x_b, y_b - 1.0, 2.0)

    # R_b from vref to f
    x_f = x_left + 7.5
    rb = Placed("rppd", {"w": um(RB[0]), "l": um(RB[1]), "b": "0"}, x_f - RB[0] / 2, y_vref + 1.0)
    rb_bottom, rb_top = rb.pins("Metal1")
    stack("Metal1", "Metal3", x_f, y_vref)
    rect("Metal1", x_f - 0.35, y_vref, x_f + 0.35, rb_bottom.top)
    y_f = snap(rb_top.top + 1.5)
    stack("Metal1", "TopMetal2", x_f, y_f, 2, 2)
    rect("Metal1", x_f - 0.35, rb_top.bottom, x_f + 0.35, y_f)
    ports["f"] = (x_f, y_f - 1.0, 2.0)

    # mirror diode beside Q_ce, same row and orientation, then its dummy, then R_m
    x_m = snap(ce_right + 1.0 + 3.35)
    qm = npn(size["diode_nx"], x_m, y_ce)
    dummy_r = dummy_npn(1, snap(qm.box.right + 1.0 + 3.35), y_ce)
    rm = Placed("rppd", {"w": um(size["rm"][0]), "l": um(size["rm"][1]), "b": "0"},
                dummy_r.box.right + 1.2, qm.base.center().y + 0.28)
    rm_bottom, rm_top = rm.pins("Metal1")
    x_vref = snap(rm_top.center().x)
    y_rm = snap(rm_top.top + 0.8)
    rect("Metal1", x_vref - 0.35, rm_top.bottom, x_vref + 0.35, y_rm)
    stack("Metal1", "Metal4", x_vref, y_rm)
    wire("Metal4", [(x_vref, y_rm), (x_vref, y_vref)], 0.6)
    stack("Metal3", "Metal4", x_vref, y_vref)

    # Q_m's base to R_m and its collector to vref, on Metal3 over the dummy
    hop = snap(qm.box.right + 0.55)
    y_hop = snap(qm.base.bottom - 0.8)
    rect("Metal1", qm.base.right - 0.2, qm.base.bottom, hop + 0.15, qm.base.top)
    rect("Metal1", hop - 0.15, y_hop - 0.2, hop + 0.15, qm.base.top)
    stack("Metal1", "Metal3", hop, y_hop)
    x_rmb = snap(rm_bottom.center().x)
    wire("Metal3", [(hop, y_hop), (x_rmb, y_hop)], 0.3)
    stack("Metal1", "Metal3", x_rmb, y_hop)
    rect("Metal1", x_rmb - 0.15, y_hop - 0.2, x_rmb + 0.15, rm_bottom.top)
    rect("Metal1", qm.collector.right - 0.2, qm.collector.bottom, hop + 0.15, qm.collector.top)
    rect("Metal1", hop - 0.15, qm.collector.bottom, hop + 0.15, y_rm + 0.2)
    stack("Metal1", "Metal3", hop, y_rm)
    wire("Metal3", [(hop, y_rm), (x_vref, y_rm)], 0.3)

    # C_cb against Q_cb, its plate lead turned down to R_g
    ccb_size = STAGE["ccb"]
    ring = 5.63
    ccb_left = cb.box.right
    ccb_bottom = snap(cb.base.center().y + 1.6)
    ccb_x = snap(ccb_left + ccb_size + ring)
    ccb_y = snap(ccb_bottom + ring)
    ccb = Placed("rfcmim", {"w": um(ccb_size), "l": um(ccb_size)}, ccb_x, ccb_y, 90)
    lead = ccb.pins("TopMetal1")[0]
    minus = ccb.pins("Metal5")[0]
    x_g = snap(lead.center().x)
    y_g = snap(cb.base.center().y)
    stack("Metal1", "TopMetal1", x_g, y_g, 2, 2)
    rect("TopMetal1", x_g - 1.0, y_g, x_g + 1.0, lead.top)

    # ring and bottom plate both to ground where the plate's feed crosses the ring
    stack("Metal1", "Metal5", minus.center().x, minus.center().y, 2, 2)

    # R_g from the base of Q_cb
    rg_w, rg_l = STAGE["rg"]
    rg = Placed("rsil", {"w": um(rg_w), "l": um(rg_l)}, x_g - 0.35 - 0.6 - 0.33, y_g - rg_w / 2, 90)
    rg_right, rg_left = sorted(rg.pins("Metal1"), key=lambda box: -box.left)
    rect("Metal1", cb.base.right - 0.2, cb.base.bottom, rg_left.right, cb.base.top)
    rect("Metal1", rg_right.left, y_g - 0.3, x_g, y_g + 0.3)

    # R_d from g to vcas
    rd_w, rd_l = STAGE["rd"]
    rd = Placed("rsil", {"w": um(rd_w), "l": um(rd_l)}, x_g + 0.35 + 0.6 + rd_l + 0.33, y_g - rd_w / 2, 90)
    rd_right, rd_left = sorted(rd.pins("Metal1"), key=lambda box: -box.left)
    rect("Metal1", x_g, y_g - 0.3, rd_left.right, y_g + 0.3)
    x_vcas = snap(rd_right.right + 0.6 + 0.35)
    rect("Metal1", rd_right.left, y_g - 0.3, x_vcas, y_g + 0.3)
    stack("Metal1", "TopMetal1", x_vcas, y_g, 2, 2)

    # C_d beside C_cb, down to the stage row's foot
    cd_size = STAGE["cd"]
    cd_x = snap(ccb.box.right + 1.0 + 0.6)
    cd_y = snap(y_ce - 1.9)
    cd = Placed("cmim", {"w": um(cd_size), "l": um(cd_size)}, cd_x, cd_y)
    rect("TopMetal1", x_vcas - 1.0, y_g - 1.0, cd_x + 1.0, y_g + 1.0)

    # vcas up from the plate
    x_vcas_port = snap(cd_x + cd_size / 2)
    y_via = snap(cd_y + cd_size - 2.0)
    rect("TopVia2", x_vcas_port - 0.45, y_via - 0.45, x_vcas_port + 0.45, y_via + 0.45)
    ports["vcas"] = (x_vcas_port, y_via - 1.0, 2.0)

    # ground: C_cb's plate to C_d's, and down through Q_m's emitter to the switches' source bar
    plate_right = snap(ccb_x + 0.6)
    rect("Metal5", plate_right - 1.0, ccb_y + 1.0, cd_x, ccb_y + 6.0)
    x_gnd = snap(qm.box.right)
    y_gnd = snap(y_g + 0.5)
    stack("Metal4", "Metal5", x_gnd, y_gnd)
    rect("Metal5", x_gnd - 0.5, y_gnd - 0.4, x_gnd + 0.5, ccb_y + 1.0)
    wire("Metal4", [(x_gnd, y_gnd), (x_gnd, y_switch + 0.3)], 0.6)
    stack("Metal2", "Metal4", x_gnd, y_switch + 0.3)
    rect("Metal2", qm.emitter.right - 0.2, qm.emitter.bottom, dummy_r.emitter.left + 0.2, qm.emitter.top)
    stack("Metal2", "Metal4", x_gnd, qm.emitter.center().y)

    return ports, cd.box.right, max(ccb.box.top, cd.box.top), x_vref, x_gnd


#---------------------------------------------------------------
# load resistors and vcc
#---------------------------------------------------------------
def loads(x0, y0):
    width, length = RC
    rc1 = Placed("rsil", {"w": um(width), "l": um(length)}, x0 + 0.18, y0)
    rc2 = Placed("rsil", {"w": um(width), "l": um(length)}, x0 + 0.18 + width + 4.0, y0)
    ports = {}
    for name, resistor in (("l1", rc1), ("l2", rc2)):
        lower, upper = resistor.pins("Metal1")
        x = snap(upper.center().x)
        stack("Metal1", "TopMetal2", x, upper.top + 1.3, 2, 2)
        rect("Metal1", x - 0.35, upper.bottom, x + 0.35, upper.top + 1.3)
        ports[name] = (x, upper.top + 0.3, 2.0)
    low1, low2 = rc1.pins("Metal1")[0], rc2.pins("Metal1")[0]
    rect("Metal1", low1.left, low1.bottom, low2.right, low1.top)
    x = snap((low1.right + low2.left) / 2)
    rect("Metal1", x - 0.35, low1.bottom, x + 0.35, low1.top + 2.0)
    stack("Metal1", "TopMetal2", x, low1.top + 2.0, 2, 2)
    ports["vcc"] = (x, low1.top + 1.0, 2.0)
    return ports, rc2.box.right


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


def build():
    bus = {2: 3.5, 1: 4.5, 0: 5.5}
    trim_ports = {2: 2.0, 1: 6.5, 0: 11.0}
    y_tap, y_switch = 7.0, 9.0
    y_ce = snap(max(row_levels(mirror, y_switch)[2] for mirror in MIRROR) + 4.5)
    names = {1: {"c": "c2", "vcas": "vcas1", "iptat": "iptat1"}, 3: {"c": "c4", "vcas": "vcas2", "iptat": "iptat2"}}
    ports, tops, gates, x_left = {}, [], [], 14.0

    for mirror in (1, 3):
        _, _, y_vref = row_levels(mirror, y_switch)
        row_right, straps, row_gates, drops = dac_row(mirror, x_left + 3.0, y_switch, bus, y_tap)
        found, stage_right, stage_top, x_vref, x_gnd = stage(mirror, x_left, y_ce, y_vref, y_switch, drops)
        for name, value in found.items():
            ports[names[mirror].get(name, f"{name}{mirror}")] = value
        tops.append(stage_top)
        gates += row_gates

        # vref bus, and the reference input below it
        x_iptat = x_left + 1.5
        rect("Metal3", x_iptat - 0.35, y_vref - 0.25, max(straps + [x_vref]) + 0.35, y_vref + 0.25)
        stack("Metal3", "Metal4", x_iptat, y_vref)
        wire("Metal4", [(x_iptat, y_vref), (x_iptat, 1.0)], 0.6)
        stack("Metal4", "TopMetal2", x_iptat, 1.0)
        label(names[mirror]["iptat"], x_iptat, 0.0, "bottom")

        # ground port under stage 1's ground line
        if mirror == 1:
            wire("Metal4", [(x_gnd, y_switch + 0.3), (x_gnd, 1.0)], 0.6)
            stack("Metal4", "TopMetal2", x_gnd, 1.0)
            label("gnd", x_gnd, 0.0, "bottom")

            # load resistors between the stages
            loaded, loads_right = loads(max(row_right, stage_right) + 3.0, y_ce)
            ports.update(loaded)
            x_left = loads_right + 3.0
        else:
            x_right = max(row_right, stage_right) + 2.0

    # substrate tie under both rows
    Placed("ptap1", {"w": um(snap(x_right - 14.0)), "l": "1u"}, 14.0, y_tap - 0.5)

    # code buses
    for bit, y in bus.items():
        x = trim_ports[bit]
        rect("Metal3", x - 0.35, y - 0.25, max(gates) + 0.35, y + 0.25)
        stack("Metal3", "Metal4", x, y)
        wire("Metal4", [(x, y), (x, 1.0)], 0.6)
        stack("Metal4", "TopMetal2", x, 1.0)
        label(f"trim{bit}", x, 0.0, "bottom")

    # top ports on TopMetal2
    y_top = snap(max(tops) + 2.0)
    for name, (x, y, width) in ports.items():
        rect("TopMetal2", x - width / 2, y, x + width / 2, y_top)
        label(name, x, y_top, "top")


build()
gds = globals().get("gds", "build/gds/lna122_core.gds")
os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
layout.write(gds)

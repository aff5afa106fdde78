#---------------------------------------------------------------
# test_lines_gds.py     lines and caps of the drawn LNA
#---------------------------------------------------------------
import math
import sys
from pathlib import Path

import klayout.db as db
import pytest
from scipy.constants import c as LIGHT

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from test_cut_gds import CONDUCTORS, Nets, line_cells, line_ends, line_metal, outside, read_gds  # noqa: E402
from test_cut_gds import drawn                                        # noqa: E402
from model import lines, wiring                                       # noqa: E402

F0 = 122e9
EMITTER_PH = 0.05                  # strip inductance against z0 theta / omega of its TL_E
NETLIST = drawn.Netlist()
TRANSMISSION = sorted(name for name, entry in NETLIST.lines.items() if not entry["emitter"])
EMITTERS = sorted(name for name, entry in NETLIST.lines.items() if entry["emitter"])


@pytest.fixture(scope="module")
def gds():
    return read_gds()


@pytest.fixture(scope="module")
def open_lines(gds):
    """Connectivity with every line taken out, so a line's end meets only what it lands on."""
    layout, top = gds
    return Nets(layout, top, skip=[cell for cell, _ in line_cells(layout, top).values()])


def width_of(region, dbu):
    """Least distance between facing parallel edges inside the strip, a mitre's cut aside."""
    low, high = 1, round(100.0 / dbu)
    while high - low > 1:
        middle = (low + high) // 2
        flagged = region.width_check(middle, False, db.Metrics.Projection, 1)
        low, high = (low, middle) if not flagged.is_empty() else (middle, high)
    return high * dbu


def centre_length(region, width, dbu):
    """Centre-line length from the area, each mitre's triangle added back."""
    cut = 0.0
    for polygon in region.each():
        for edge in polygon.each_edge():
            if edge.dx() and edge.dy():
                cut += (edge.length() * dbu) ** 2 / 4
    return (region.area() * dbu * dbu + cut) / width


@pytest.mark.parametrize("name", TRANSMISSION)
def test_line_z0_and_length(gds, name):
    layout, top = gds
    cells = line_cells(layout, top)
    assert name in cells, f"{name} is not drawn"
    metal, region = line_metal(layout, cells[name][0])
    assert metal == "TopMetal2", f"{name} is drawn on {metal}"
    merged = region.merged()
    if merged.count() == 1 and merged.area() == merged.bbox().area():
        # a straight strip may be shorter than it is wide, so its ends say which way it runs
        ends = line_ends(layout, *cells[name])
        box = merged.bbox().to_dtype(layout.dbu)
        along_x = abs(ends["a"].x - ends["b"].x) > abs(ends["a"].y - ends["b"].y)
        width, length = (box.height(), box.width()) if along_x else (box.width(), box.height())
    else:
        width = width_of(region, layout.dbu)
        length = centre_length(region, width, layout.dbu)
    line = lines.solve(width)
    entry = NETLIST.lines[name]
    z0_error = abs(line.z0 - entry["z0"]) / entry["z0"] * 100
    degrees = 360 * length * 1e-6 * F0 * math.sqrt(line.eps_eff) / LIGHT
    deg_error = abs(degrees - entry["deg"]) / entry["deg"] * 100
    assert z0_error <= lines.ACCURACY["z0_pct"], (
        f"{name}: {width:.3f} um gives {line.z0:.2f} ohm against {entry['z0']} ohm")
    assert deg_error <= lines.ACCURACY["eps_eff_pct"] / 2, (
        f"{name}: {length:.2f} um gives {degrees:.2f} deg against {entry['deg']} deg")


@pytest.mark.parametrize("name", EMITTERS)
def test_emitter_strip_inductance(gds, name):
    layout, top = gds
    cells = line_cells(layout, top)
    assert name in cells, f"{name} is not drawn"
    metal, region = line_metal(layout, cells[name][0])
    assert metal == "Metal1" and region.merged().count() == 1, f"{name} is not one Metal1 strip"
    box = region.bbox().to_dtype(layout.dbu)
    assert region.area() == region.bbox().area(), f"{name} is not a plain strip"
    ends = line_ends(layout, *cells[name])
    along = "y" if abs(ends["a"].x - ends["b"].x) < abs(ends["a"].y - ends["b"].y) else "x"
    tech = wiring.read_technology()
    strip = wiring._strip(tech, {"layer": "Metal1", "box": [box.left, box.bottom, box.right, box.top],
                                 "along": along, "over": "substrate"}, name)
    want = NETLIST.lines[name]["henry"]
    assert abs(strip.henry - want) * 1e12 <= EMITTER_PH, (
        f"{name}: {strip.henry * 1e12:.3f} pH against {want * 1e12:.3f} pH")


@pytest.mark.parametrize("name", sorted(NETLIST.caps))
def test_cap_size_and_feed(gds, name):
    layout, top = gds
    cell = layout.cell(f"lna122_{name}")
    assert cell is not None, f"{name} is not drawn in its own cell"
    plates = db.Region(cell.begin_shapes_rec(layout.layer(36, 0))).merged()
    assert plates.count() == 1, f"{name}: {plates.count()} MIM plates"
    box = plates.bbox().to_dtype(layout.dbu)
    feeds = [p.bbox().to_dtype(layout.dbu) for p in db.Region(cell.begin_shapes_rec(layout.layer(126, 2))).merged().each()]
    assert len(feeds) == 1, f"{name}: {len(feeds)} PLUS feed pins"
    entry = NETLIST.caps[name]
    assert abs(box.width() - entry["l"]) < 1e-3 and abs(box.height() - entry["w"]) < 1e-3, (
        f"{name}: {box.width():.3f} x {box.height():.3f} um against l {entry['l']} w {entry['w']}")
    assert abs(feeds[0].height() - entry["wfeed"]) < 1e-3, (
        f"{name}: feed {feeds[0].height():.3f} um against {entry['wfeed']} um")


def node_targets(layout, top, node):
    """(layer, point) of every pin, cap terminal or pad that the netlist puts on a node."""
    targets = []
    port = NETLIST.port(node)
    core = [inst for inst in top.each_inst() if inst.cell.name == "lna122_core"]
    if node == "gnd":
        port = "gnd"
    for inst in core:
        for name, number in CONDUCTORS[0::2]:
            for shape in inst.cell.begin_shapes_rec(layout.layer(number, 25)).each():
                if shape.shape().is_text() and shape.shape().text_string == port:
                    point = shape.trans() * shape.shape().text.trans.disp.to_p()
                    targets.append((name, inst.dcplx_trans * db.DPoint(point.x * layout.dbu, point.y * layout.dbu)))
    for name, entry in NETLIST.caps.items():
        cell = layout.cell(f"lna122_{name}")
        inst = next((i for i in top.each_inst() if i.cell.name == f"lna122_{name}"), None)
        if cell is None or inst is None:
            continue
        for terminal, (layer, number) in zip(entry["nodes"][:2], (("TopMetal1", 126), ("Metal5", 67))):
            if terminal == node:
                pin = db.Region(cell.begin_shapes_rec(layout.layer(number, 2))).bbox().to_dtype(layout.dbu)
                targets.append((layer, inst.dcplx_trans * pin.center()))
    for shape in top.shapes(layout.layer(134, 25)).each():
        if shape.is_text() and shape.text_string == node and node in ("rfin", "rfout", "gnd"):
            targets.append(("TopMetal2", shape.dtext.trans.disp.to_p()))
    return targets


@pytest.mark.parametrize("name", sorted(NETLIST.lines))
def test_line_ends_meet_their_nodes(gds, open_lines, name):
    layout, top = gds
    cells = line_cells(layout, top)
    assert name in cells, f"{name} is not drawn"
    cell, trans = cells[name]
    metal, region = line_metal(layout, cell)
    ends = line_ends(layout, cell, trans)
    for tag, node in zip(("a", "b"), NETLIST.lines[name]["nodes"]):
        probe = outside(region, ends[tag], layout.dbu)
        assert probe is not None, f"{name}: end {tag} is not at the line's edge"
        here = open_lines.at(metal, probe)
        assert here is not None, f"{name}: end {tag} ({node}) lands on no metal"
        targets = node_targets(layout, top, node)
        assert targets, f"{name}: nothing on node {node} is drawn"
        for layer, point in targets:
            assert open_lines.at(layer, point) == here, f"{name}: end {tag} does not meet {node} at {layer} {point}"

#---------------------------------------------------------------
# test_cut_gds.py       each line cut from the drawn LNA
#---------------------------------------------------------------
import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "lna122.gds"
sys.path.insert(0, str(ROOT / "layout"))
import lna122 as drawn                                               # noqa: E402

CONDUCTORS = [("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30), ("Via3", 49),
              ("Metal4", 50), ("Via4", 66), ("Metal5", 67), ("TopVia1", 125), ("TopMetal1", 126),
              ("TopVia2", 133), ("TopMetal2", 134)]
SLIT = (8, 24)
TEXT = (63, 0)
STEP = 0.05                        # probe offset beyond a line's end


def read_gds():
    if not GDS.exists():
        pytest.fail(f"{GDS.relative_to(ROOT)} is missing: run make layout-lna122 first")
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("lna122")
    if top is None:
        pytest.fail(f"{GDS.relative_to(ROOT)} holds no cell lna122")
    return layout, top


def line_cells(layout, top):
    """{instance name: (cell, transformation)} of every line drawn in its own cell."""
    found = {}
    for inst in top.each_inst():
        name = inst.cell.name
        if name.startswith("lna122_XT"):
            found[name[len("lna122_"):]] = (inst.cell, inst.dcplx_trans)
    return found


def line_ends(layout, cell, trans):
    """{'a': point, 'b': point} of a line's two ends, from the tags at its end edges."""
    ends = {}
    for shape in cell.shapes(layout.layer(*TEXT)).each():
        if shape.is_text() and shape.text_string in ("a", "b"):
            point = trans * shape.dtext.trans.disp.to_p()
            ends[shape.text_string] = db.DPoint(point.x, point.y)
    return ends


def line_metal(layout, cell):
    """The line's own conductor: TopMetal2, or Metal1 for an emitter return."""
    for name, number in (("TopMetal2", 134), ("Metal1", 8)):
        region = db.Region(cell.begin_shapes_rec(layout.layer(number, 0)))
        if not region.is_empty():
            return name, region
    pytest.fail(f"{cell.name} holds no TopMetal2 or Metal1")


class Nets:
    """Connectivity of the flattened cell through its metals and vias, every device open.

    Metal1 is taken without its slits. The shapes of the skipped cells are left out, and only
    theirs, so metal drawn under a line stays."""

    def __init__(self, layout, top, skip=()):
        flat = db.Layout()
        flat.dbu = layout.dbu
        cell = flat.create_cell("flat")
        self.index = {}
        for name, number in CONDUCTORS:
            shapes = top.begin_shapes_rec(layout.layer(number, 0))
            if skip:
                shapes.unselect_cells([c.cell_index() for c in skip])
            region = db.Region(shapes)
            if name == "Metal1":
                region -= db.Region(top.begin_shapes_rec(layout.layer(*SLIT)))
            target = flat.layer(number, 0)
            cell.shapes(target).insert(region)
            self.index[name] = target
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
        self.layers = {name: self.l2n.make_layer(self.index[name], name) for name, _ in CONDUCTORS}
        for name, _ in CONDUCTORS:
            self.l2n.connect(self.layers[name])
        for lower, via, upper in zip(CONDUCTORS[0::2], CONDUCTORS[1::2], CONDUCTORS[2::2]):
            self.l2n.connect(self.layers[lower[0]], self.layers[via[0]])
            self.l2n.connect(self.layers[via[0]], self.layers[upper[0]])
        self.l2n.extract_netlist()

    def at(self, layer, point):
        """The net's cluster id at a point on a layer, or None where no metal is."""
        net = self.l2n.probe_net(self.layers[layer], db.DPoint(point.x, point.y))
        return None if net is None else net.cluster_id


def outside(region, point, dbu):
    """A point STEP beyond the line's end, off the line's own metal."""
    for dx, dy in ((STEP, 0), (-STEP, 0), (0, STEP), (0, -STEP)):
        probe = db.DPoint(point.x + dx, point.y + dy)
        if not region.interacting(db.Region(db.DBox(probe, probe).enlarged(dbu, dbu).to_itype(dbu))).is_empty():
            continue
        return probe
    return None


@pytest.fixture(scope="module")
def gds():
    return read_gds()


@pytest.fixture(scope="module")
def netlist():
    return drawn.Netlist()


def test_every_line_drawn(gds, netlist):
    layout, top = gds
    assert sorted(line_cells(layout, top)) == sorted(netlist.lines)


@pytest.mark.parametrize("name", sorted(drawn.Netlist().lines))
def test_cut_line_splits_its_ends(gds, name):
    layout, top = gds
    cells = line_cells(layout, top)
    if name not in cells:
        pytest.fail(f"{name} is not drawn in its own cell")
    cell, trans = cells[name]
    metal, region = line_metal(layout, cell)
    region = region.transformed(trans.to_itrans(layout.dbu)) if not trans.is_unity() else region
    ends = line_ends(layout, cell, trans)
    assert sorted(ends) == ["a", "b"], f"{name}: end tags {sorted(ends)}"
    nets = Nets(layout, top, skip=[cell])
    found = {}
    for tag, point in ends.items():
        probe = outside(region, point, layout.dbu)
        assert probe is not None, f"{name}: end {tag} is not at the line's edge"
        found[tag] = nets.at(metal, probe)
        assert found[tag] is not None, f"{name}: end {tag} meets no metal once the line is cut"
    assert found["a"] != found["b"], f"{name}: its two ends stay on one net once it is cut"

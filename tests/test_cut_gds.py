#---------------------------------------------------------------
# test_cut_gds.py       each line cut from the drawn LNA
#---------------------------------------------------------------
import shutil
import subprocess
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


FAULT = ROOT / "tests" / "faults" / "lna122_emitter_on_plane.patch"


def read_gds(path=GDS):
    if not path.exists():
        pytest.fail(f"{path} is missing: run make layout-lna122 first")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("lna122")
    if top is None:
        pytest.fail(f"{path} holds no cell lna122")
    return layout, top


def line_cells(layout, top, prefix="lna122_XT"):
    """{instance name: (cell, transformation)} of every line drawn in its own cell; with the
    prefix lna122_XL, of every RF ground lead."""
    found = {}
    for inst in top.each_inst():
        name = inst.cell.name
        if name.startswith(prefix):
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


GROUND_LEADS = ("XLk2", "XLk4")


@pytest.mark.parametrize("name", sorted(drawn.Netlist().lines) + list(GROUND_LEADS))
def test_cut_line_splits_its_ends(gds, name):
    layout, top = gds
    cells = line_cells(layout, top, "lna122_XL" if name in GROUND_LEADS else "lna122_XT")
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


def ends_split(layout, top, name):
    """True when the line's two ends fall on different nets with the line cut out."""
    cell, trans = line_cells(layout, top)[name]
    metal, region = line_metal(layout, cell)
    nets = Nets(layout, top, skip=[cell])
    found = [nets.at(metal, outside(region, point, layout.dbu)) for point in line_ends(layout, cell, trans).values()]
    return found[0] != found[1]


def test_planted_fault_is_caught(gds, tmp_path):
    """The layout script patched with the planted fault draws, from the core in the GDS, a cell
    whose TL_E1 the cut test finds shorted."""
    layout, top = gds
    assert ends_split(layout, top, "XTe1"), "TL_E1 is already shorted in the unpatched GDS"
    core = layout.cell("lna122_core")
    core_gds = tmp_path / "core.gds"
    options = db.SaveLayoutOptions()
    options.add_cell(core.cell_index())
    layout.write(str(core_gds), options)
    for folder in ("layout", "model", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, f"the fault no longer applies: {patched.stdout}{patched.stderr}"
    out = tmp_path / "faulty.gds"
    run = subprocess.run([sys.executable, str(tmp_path / "layout" / "lna122.py"), "--core", str(core_gds), "--out", str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, f"the patched script failed: {run.stderr[-2000:]}"
    faulty, faulty_top = read_gds(out)
    assert not ends_split(faulty, faulty_top, "XTe1"), "the cut test misses an emitter tied to the plane"

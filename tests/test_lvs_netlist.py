#---------------------------------------------------------------
# test_lvs_netlist.py   LVS netlist of the drawn LNA
#---------------------------------------------------------------
import importlib.util

import pytest

from conftest import ROOT
from model.lna122_model import ModelError

spec = importlib.util.spec_from_file_location("lna122_lvs", ROOT / "layout/lna122_lvs.py")
lvs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lvs)


def body(path):
    pins, lines = lvs.subckts(path)["lna122"]
    return pins, {line.split()[0]: line.split() for line in lines}


def test_committed_netlist_regenerates(tmp_path):
    out = tmp_path / "lna122_lvs.spice"
    lvs.write(out)
    assert out.read_text() == (ROOT / "cells/lna122_lvs.spice").read_text()


def test_lines_join_their_nets(tmp_path):
    out = tmp_path / "lna122_lvs.spice"
    lvs.write(out)
    pins, devices = body(out)

    # rfin reaches gnd through the ESD stub, so only gnd is left
    assert "rfin" not in pins and pins[:3] == ["rfout", "vcc", "gnd"]
    assert pins[-3:] == ["vcas1", "vcas2", "vdig"]

    # the feeds join each base to its feed end, the load lines each collector to its load end
    core = devices["Xcore"][1:-1]
    ports = dict(zip(lvs.subckts(ROOT / "cells/lna122_core.spice")["lna122_core"][0], core))
    assert ports["b1"] == ports["f1"] and ports["b3"] == ports["f3"]
    assert ports["c2"] == ports["l1"] and ports["c4"] == ports["l2"]
    assert {ports[p] for p in ("e1", "e3", "k2", "k4", "gnd")} == {"gnd"}

    # C_is alone parts the stages, C_out the output
    assert devices["XCis"][1:3] == [ports["c2"], ports["b3"]]
    assert devices["XCout"][1:3] == [ports["c4"], "rfout"]
    assert "Xcas" not in devices and not any(name.startswith("Cpad") for name in devices)


def test_unknown_element_fails(tmp_path, monkeypatch):
    top = tmp_path / "lna122.spice"
    text = (ROOT / "cells/lna122.spice").read_text()
    top.write_text(text.replace("lna122_supply", "lna122_supply_unknown"))
    monkeypatch.setattr(lvs, "TOP", top)
    with pytest.raises(ModelError, match="no LVS view for lna122_supply_unknown"):
        lvs.write(tmp_path / "out.spice")


def test_unclosed_subcircuit_fails(tmp_path, monkeypatch):
    top = tmp_path / "lna122.spice"
    text = (ROOT / "cells/lna122.spice").read_text()
    top.write_text(text.replace(".ends lna122", ""))
    monkeypatch.setattr(lvs, "TOP", top)
    with pytest.raises(ModelError, match="never closed"):
        lvs.write(tmp_path / "out.spice")

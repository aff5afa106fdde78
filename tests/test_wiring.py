#---------------------------------------------------------------
# test_wiring.py        tests of the wiring model
#---------------------------------------------------------------
import copy
import math
import tomllib

import pytest

from conftest import CASES, ROOT
from model import wiring

TABLE = CASES / "wiring_leads.toml"


@pytest.fixture(scope="module")
def tech():
    return wiring.read_technology()


@pytest.fixture
def table():
    with open(TABLE, "rb") as handle:
        return tomllib.load(handle)


# ---------------------------------------------------------------- closed forms

def test_via_array_from_cut_count_and_cut_resistance(tech):
    assert tech.vias["Via1"].cut_ohm == 9.0
    assert wiring.via_ohm(tech.vias["Via1"].cut_ohm, 90) == pytest.approx(0.1, rel=1e-12)
    assert wiring.via_ohm(tech.vias["TopVia2"].cut_ohm, 11) == pytest.approx(0.1, rel=1e-12)


def test_strip_counts_squares_along_the_current(tech, table):
    # Metal1, 10 um along the current and 5 um across: two squares of 0.110 ohm
    table["e3"]["strip"][0] = {"layer": "Metal1", "box": [0.0, 0.0, 10.0, 5.0],
                               "along": "x", "over": "substrate"}
    strip = wiring.leads_from_table(table, tech)["e3"].strips[0]
    assert (strip.length_um, strip.width_um) == (10.0, 5.0)
    assert strip.ohm == pytest.approx(0.220, rel=1e-9)

    table["e3"]["strip"][0]["along"] = "y"
    strip = wiring.leads_from_table(table, tech)["e3"].strips[0]
    assert strip.ohm == pytest.approx(0.055, rel=1e-9)


def test_microstrip_against_a_worked_example():
    # Pozar, Microwave Engineering, section 3.8, worked example: a 50 ohm line on a substrate of
    # eps_r 2.20 has W/d = 3.081 and eps_eff = 1.87
    z0, eps_eff = wiring.microstrip(3.081, 1.0, 0.0, 2.20)
    assert z0 == pytest.approx(50.0, abs=0.5)
    assert eps_eff == pytest.approx(1.87, abs=0.02)


def test_wide_strip_is_a_parallel_plate():
    # w/h = 1000: L' -> mu0 h / w, the fringe takes off well under 1 %
    per_m = wiring.microstrip_henry_per_m(1000.0, 1.0, 0.0, 4.1)
    assert per_m == pytest.approx(4e-7 * math.pi / 1000, rel=0.01)


def test_thin_strip_inductance_does_not_depend_on_eps_r():
    low = wiring.microstrip_henry_per_m(2.0, 9.73, 0.0, 1.0)
    high = wiring.microstrip_henry_per_m(2.0, 9.73, 0.0, 11.9)
    assert low == pytest.approx(high, rel=1e-9)


def test_thickness_lowers_strip_inductance():
    thin = wiring.microstrip_henry_per_m(2.0, 9.73, 0.0, 4.1)
    thick = wiring.microstrip_henry_per_m(2.0, 9.73, 3.0, 4.1)
    assert 0.7 * thin < thick < thin


def test_round_bar_against_rosa():
    # 1 m of wire of 1 mm radius: 0.2 (ln(2 l / r) - 0.75) uH = 1.370 uH
    assert wiring.bar_henry(1.0, math.pi * 1e-6) == pytest.approx(1.370e-6, rel=1e-3)


def test_heights_from_the_technology_file(tech):
    # TopMetal2 sits on 4.8 um of oxide over TopMetal1, which sits on 1.34 um over Metal5's bottom
    tm1, tm2 = tech.conductors["TopMetal1"], tech.conductors["TopMetal2"]
    assert tm2.bottom_um - tm1.top_um == pytest.approx(2.8, abs=1e-9)
    assert tm1.bottom_um - tech.conductors["Metal5"].top_um == pytest.approx(0.85, abs=1e-9)
    assert tech.eps_r(tech.conductors["Metal1"].top_um, tm2.bottom_um) == pytest.approx(4.1)


# ---------------------------------------------------------------- the table

def test_test_table_branch_sums(tech):
    leads = wiring.read_leads(TABLE, tech)
    e1 = leads["e1"]
    assert len(e1.strips) == 1 and len(e1.stacks) == 1
    # four levels of 90 cuts at 9 ohm, 22 of TopVia1 at 2.2 ohm and 11 of TopVia2 at 1.1 ohm
    assert e1.stacks[0].ohm == pytest.approx(0.6, rel=1e-12)
    assert e1.stacks[0].height_um == pytest.approx(9.73, abs=1e-9)
    assert e1.ohm == pytest.approx(0.6 + 0.011 * 6 / 4, rel=1e-12)
    assert e1.henry == pytest.approx(e1.strips[0].henry + e1.stacks[0].henry, rel=1e-12)
    assert 2e-12 < e1.stacks[0].henry < 5e-12


def _garble(table, change):
    table = copy.deepcopy(table)
    change(table)
    return table


GARBLED = {
    "unknown strip layer": lambda t: t["e1"]["strip"][0].update(layer="Metal9"),
    "unknown via layer": lambda t: t["e1"]["via"][0].update(layer="Via7"),
    "unknown plane": lambda t: t["e1"]["strip"][0].update(over="Metal0"),
    "plane above the strip": lambda t: t["b3"]["strip"][0].update(layer="Metal1", over="Metal2"),
    "missing box": lambda t: t["e1"]["strip"][0].pop("box"),
    "missing along": lambda t: t["e1"]["strip"][0].pop("along"),
    "missing cuts": lambda t: t["e1"]["via"][0].pop("cuts"),
    "missing about": lambda t: t["e1"].pop("about"),
    "missing branch": lambda t: t.pop("k4"),
    "unknown branch": lambda t: t.update(q9=t["e3"]),
    "unknown key": lambda t: t["e1"]["strip"][0].update(widht=2.0),
    "zero width": lambda t: t["e3"]["strip"][0].update(box=[60.0, 20.0, 60.0, 30.0]),
    "negative width": lambda t: t["e3"]["strip"][0].update(box=[64.0, 20.0, 60.0, 30.0]),
    "three numbers": lambda t: t["e3"]["strip"][0].update(box=[60.0, 20.0, 64.0]),
    "box of text": lambda t: t["e3"]["strip"][0].update(box=["60", 20.0, 64.0, 30.0]),
    "zero cuts": lambda t: t["k4"]["via"][0].update(cuts=0),
    "fractional cuts": lambda t: t["k4"]["via"][0].update(cuts=2.5),
    "cuts as text": lambda t: t["k4"]["via"][0].update(cuts="40"),
    "more cuts than fit": lambda t: t["k4"]["via"][0].update(cuts=4000),
    "stack with a gap": lambda t: t["e1"]["via"].pop(2),
    "level twice in a stack": lambda t: t["e1"]["via"].append(dict(t["e1"]["via"][0])),
    "empty branch": lambda t: t.update(e3={"about": "nothing drawn"}),
    "bad direction": lambda t: t["e3"]["strip"][0].update(along="z"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_table_fails(tech, table, name):
    with pytest.raises(wiring.WiringError):
        wiring.leads_from_table(_garble(table, GARBLED[name]), tech)


def test_unreadable_table_fails(tech, tmp_path):
    broken = tmp_path / "leads.toml"
    broken.write_text(TABLE.read_text()[:200] + "\n[[e1.strip\n")
    with pytest.raises(wiring.WiringError):
        wiring.read_leads(broken, tech)
    with pytest.raises(wiring.WiringError):
        wiring.read_leads(tmp_path / "absent.toml", tech)


def test_garbled_technology_file_fails(tmp_path):
    text = wiring.ITF.read_text()
    cut = tmp_path / "cut.itf"
    cut.write_text(text.replace("RPV=9 }", "}", 1))
    with pytest.raises(wiring.WiringError):
        wiring.read_technology(cut)
    with pytest.raises(wiring.WiringError):
        wiring.read_technology(tmp_path / "absent.itf")


# ---------------------------------------------------------------- lead elements

def test_netlist_carries_each_branch(tech):
    leads = wiring.read_leads(TABLE, tech)
    text = wiring.netlist(leads, "tests/cases/wiring_leads.toml")
    for port in wiring.PORTS:
        assert f".subckt lna122_lead_{port} a b" in text
    assert f"R1 a m  {leads['e1'].ohm:.4g}" in text
    assert f"L1 m b  {leads['e1'].henry * 1e12:.4g}p" in text
    assert "Via1 90, Via2 90, Via3 90, Via4 90, TopVia1 22, TopVia2 11" in text


def test_committed_leads_match_the_table():
    table, leads = ROOT / "layout/lna122_leads.toml", ROOT / "cells/lna122_leads.spice"
    for path in (table, leads):
        if not path.exists():
            pytest.fail(f"{path.relative_to(ROOT)} is missing")
    expected = wiring.netlist(wiring.read_leads(table), "layout/lna122_leads.toml")
    assert leads.read_text() == expected, "cells/lna122_leads.spice differs from `make leads`"


def test_drawn_lna_pieces_add_in_series(tech, table):
    leads = wiring.leads_from_table(table, tech)
    top = {"f1": {"about": "wire from C_f1 to the f1 pin",
                  "strip": [{"layer": "Metal3", "box": [0.0, 0.0, 40.0, 3.0], "along": "x", "over": "Metal1"}]}}
    both = wiring.extended(leads, top, tech)
    wire = wiring._strip(tech, top["f1"]["strip"][0], "wire")
    assert both["f1"].henry == pytest.approx(leads["f1"].henry + wire.henry)
    assert both["f1"].ohm == pytest.approx(leads["f1"].ohm + wire.ohm)
    assert wire.ohm == pytest.approx(0.088 * 40 / 3, rel=0.02)
    assert both["f3"] == leads["f3"] and both["f1"].about.endswith("wire from C_f1 to the f1 pin")


def test_drawn_lna_pieces_on_an_unknown_branch_fail(tech, table):
    leads = wiring.leads_from_table(table, tech)
    with pytest.raises(wiring.WiringError, match="rfin is not a branch"):
        wiring.extended(leads, {"rfin": {"about": "x", "strip": []}}, tech)

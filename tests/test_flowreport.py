#---------------------------------------------------------------
# test_flowreport.py    tests of the flow report reader
#---------------------------------------------------------------
"""Tests of the flow report reader: known counts, the worst corner, and cut or missing reports."""

import pytest

from conftest import CASES
from model import flowreport
from model.flowreport import FlowReportError


#---------------------------------------------------------------
# detailed router
#---------------------------------------------------------------
def test_router_markers_counted():
    # the router stopped after its first pass, with two shorts on Metal2, one on Metal3 and six rechecks
    assert flowreport.route_violations(CASES / "flow_route_drc_nine.rpt", CASES / "flow_route_nine.log") == 9


def test_clean_route_is_zero():
    assert flowreport.route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_clean.log") == 0


def test_report_against_other_count_fails():
    with pytest.raises(FlowReportError, match="9 markers against 0"):
        flowreport.route_violations(CASES / "flow_route_drc_nine.rpt", CASES / "flow_route_clean.log")


def test_cut_report_fails(tmp_path):
    cut = tmp_path / "5_route_drc.rpt"
    cut.write_text("".join((CASES / "flow_route_drc_nine.rpt").read_text().splitlines(True)[:5]))
    with pytest.raises(FlowReportError, match="2 markers against 9"):
        flowreport.route_violations(cut, CASES / "flow_route_nine.log")


def test_empty_report_of_a_dirty_route_fails():
    with pytest.raises(FlowReportError, match="0 markers against 9"):
        flowreport.route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_nine.log")


def test_unfinished_route_fails():
    with pytest.raises(FlowReportError, match="did not complete"):
        flowreport.route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_cut.log")


def test_garbled_report_fails(tmp_path):
    garbled = tmp_path / "5_route_drc.rpt"
    garbled.write_text((CASES / "flow_route_drc_nine.rpt").read_text().replace("violation type", "violation kind", 1))
    with pytest.raises(FlowReportError, match="unread line"):
        flowreport.route_violations(garbled, CASES / "flow_route_nine.log")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        flowreport.route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_nine.log")


#---------------------------------------------------------------
# antenna and final checks
#---------------------------------------------------------------
def test_antenna_counts(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n"
                   "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n")
    assert flowreport.antenna_violations(log) == 5
    assert flowreport.antenna_violations(CASES / "flow_route_clean.log") == 0


def test_antenna_check_missing_fails():
    with pytest.raises(FlowReportError, match="antenna net or pin"):
        flowreport.antenna_violations(CASES / "flow_route_cut.log")


def test_final_counts():
    assert flowreport.final_violations(CASES / "flow_finish_clean.rpt") == 0
    assert flowreport.final_violations(CASES / "flow_finish_three.rpt") == 3


def test_cut_final_report_fails():
    with pytest.raises(FlowReportError, match="no max cap violation count"):
        flowreport.final_violations(CASES / "flow_finish_cut.rpt")


#---------------------------------------------------------------
# KLayout DRC of the filled layout
#---------------------------------------------------------------
def report_database(drc_log, path):
    """A report database in KLayout's layout, one category for each rule the deck's log lists
    and one item for each marker it counts, written to `path` for the reader."""
    rules = []
    for line in drc_log.read_text().splitlines():
        name, _, count = line.partition(": ")
        if count.isdigit() and not name.startswith(("Number of", "Runtime")):
            rules.append((name, int(count)))
    categories = "".join(f"  <category>\n   <name>{name}</name>\n   <description/>\n"
                         f"   <categories>\n   </categories>\n  </category>\n" for name, _ in rules)
    items = "".join(f"  <item>\n   <tags/>\n   <category>'{name}'</category>\n"
                    f"   <cell>lna122_trim</cell>\n   <multiplicity>1</multiplicity>\n  </item>\n"
                    for name, count in rules for _ in range(count))
    path.write_text('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
                    f" <categories>\n{categories} </categories>\n"
                    " <cells>\n  <cell>\n   <name>lna122_trim</name>\n  </cell>\n </cells>\n"
                    f" <items>\n{items} </items>\n</report-database>\n")
    return path


@pytest.fixture
def unfilled(tmp_path):
    return report_database(CASES / "flow_drc_unfilled.log", tmp_path / "unfilled.lyrdb")


@pytest.fixture
def clean(tmp_path):
    return report_database(CASES / "flow_drc_clean.log", tmp_path / "clean.lyrdb")


def test_unfilled_block_breaks_each_density_rule_once(unfilled):
    markers = flowreport.drc_markers(unfilled, CASES / "flow_drc_unfilled.log")
    assert sum(markers.values()) == 15
    assert {rule for rule, count in markers.items() if count} == set(flowreport.DENSITY_RULES)
    assert all(markers[rule] == 1 for rule in flowreport.DENSITY_RULES)


def test_filled_block_is_clean(clean):
    markers = flowreport.drc_markers(clean, CASES / "flow_drc_clean.log")
    assert len(markers) == 77 and sum(markers.values()) == 0


def test_drc_report_against_other_log_fails(clean):
    with pytest.raises(FlowReportError, match="0 markers against 15"):
        flowreport.drc_markers(clean, CASES / "flow_drc_unfilled.log")


def test_cut_drc_report_fails(tmp_path, unfilled):
    cut = tmp_path / "6_drc.lyrdb"
    text = unfilled.read_text()
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(FlowReportError, match="cut short"):
        flowreport.drc_markers(cut, CASES / "flow_drc_unfilled.log")


def test_item_of_unknown_rule_fails(tmp_path, unfilled):
    garbled = tmp_path / "6_drc.lyrdb"
    garbled.write_text(unfilled.read_text().replace("'M3.j/k'", "'M3.jk'"))
    with pytest.raises(FlowReportError, match=r"item 6 names no rule of the deck \('M3.jk'\)"):
        flowreport.drc_markers(garbled, CASES / "flow_drc_unfilled.log")


def test_deck_without_density_rules_fails(tmp_path, clean):
    text = clean.read_text()
    start = text.index("  <category>\n   <name>TM2.c/d</name>")
    end = text.index("  </category>\n", start) + len("  </category>\n")
    report = tmp_path / "6_drc.lyrdb"
    report.write_text(text[:start] + text[end:])
    with pytest.raises(FlowReportError, match="did not run TM2.c/d"):
        flowreport.drc_markers(report, CASES / "flow_drc_clean.log")


def test_cut_drc_log_fails(tmp_path, clean):
    log = tmp_path / "6_drc.log"
    log.write_text("".join((CASES / "flow_drc_clean.log").read_text().splitlines(True)[:20]))
    with pytest.raises(FlowReportError, match="no total"):
        flowreport.drc_markers(clean, log)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        flowreport.drc_markers(tmp_path / "6_drc.lyrdb", CASES / "flow_drc_clean.log")


#---------------------------------------------------------------
# timing
#---------------------------------------------------------------
def test_corner_figures():
    assert flowreport.timing_figures(CASES / "flow_sta_slow.log", "slow") == {
        "setup_slack_ns": pytest.approx(4.4244), "hold_slack_ns": pytest.approx(0.4777)}


def read_both(order):
    return {corner: flowreport.timing_figures(CASES / f"flow_sta_{corner}.log", corner) for corner in order}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners(order):
    worst = flowreport.worst(read_both(order))
    assert worst["setup_slack_ns"] == (pytest.approx(4.4244), "slow")
    assert worst["hold_slack_ns"] == (pytest.approx(0.1986), "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_follows_the_values(order):
    values = {"slow": {"setup_slack_ns": 2.0, "hold_slack_ns": -0.05},
              "fast": {"setup_slack_ns": -0.3, "hold_slack_ns": 0.1}}
    worst = flowreport.worst({corner: values[corner] for corner in order})
    assert worst["setup_slack_ns"] == (-0.3, "fast")
    assert worst["hold_slack_ns"] == (-0.05, "slow")


def test_wrong_corner_fails():
    with pytest.raises(FlowReportError, match="expected 'fast'"):
        flowreport.timing_figures(CASES / "flow_sta_slow.log", "fast")


def test_constraint_warning_fails():
    with pytest.raises(FlowReportError, match="check_setup gave 1 warnings"):
        flowreport.timing_figures(CASES / "flow_sta_slow_warning.log", "slow")


def test_untimed_design_fails():
    with pytest.raises(FlowReportError, match="no path was timed"):
        flowreport.timing_figures(CASES / "flow_sta_fast_unconstrained.log", "fast")


def test_cut_timing_log_fails():
    with pytest.raises(FlowReportError, match="not printed: hold_slack_ns"):
        flowreport.timing_figures(CASES / "flow_sta_fast_cut.log", "fast")


def test_missing_timing_log_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        flowreport.timing_figures(tmp_path / "sta_slow.log", "slow")


def test_no_corner_fails():
    with pytest.raises(FlowReportError, match="no corner"):
        flowreport.worst({})


#---------------------------------------------------------------
# the bench's own checks
#---------------------------------------------------------------
def test_missing_tool_fails(monkeypatch):
    from benches import flow
    monkeypatch.setattr(flow, "TOOLS", ("make", "openroad-not-installed"))
    with pytest.raises(flow.FlowError, match="missing tool: openroad-not-installed"):
        flow.check_tools()


def test_flow_home_without_makefile_fails(monkeypatch, tmp_path):
    from benches import flow
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="ORFS Makefile"):
        flow.flow_home()

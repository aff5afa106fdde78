#---------------------------------------------------------------
# flowreport.py         figures read from the ORFS flow's reports
#---------------------------------------------------------------
"""Violation counts and slacks read from the reports of the trim register's OpenROAD flow."""

import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class FlowReportError(RuntimeError):
    """A report is missing, cut short or holds a line that cannot be read."""


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: report missing")
    return path.read_text(errors="replace")


def _count(text, where):
    try:
        return int(text)
    except ValueError:
        raise FlowReportError(f"{where}: count '{text}' is not a whole number") from None


#---------------------------------------------------------------
# detailed router
#---------------------------------------------------------------
_DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
_DRT_DONE = "[INFO DRT-0198] Complete detail routing."
_MARKER = re.compile(r"^violation type:\s*(\S.*)$")


def route_violations(drc_report, route_log):
    """Markers left in the router's DRC report, checked against the last count in its log.

    The router writes an empty report when it ends clean, so the log must show that routing
    completed and give a final count equal to the markers in the report.
    """
    log = _text(route_log)
    if _DRT_DONE not in log:
        raise FlowReportError(f"{route_log}: detailed routing did not complete")
    counts = [m.group(1) for m in map(_DRT_COUNT.search, log.splitlines()) if m]
    if not counts:
        raise FlowReportError(f"{route_log}: no violation count from the router")
    last = _count(counts[-1], route_log)

    markers = 0
    for number, line in enumerate(_text(drc_report).splitlines(), start=1):
        if _MARKER.match(line):
            markers += 1
        elif line.strip() and not line[0].isspace():
            raise FlowReportError(f"{drc_report}:{number}: unread line '{line.strip()}'")
    if markers != last:
        raise FlowReportError(
            f"{drc_report}: {markers} markers against {last} in the router's last count (report cut short?)")
    return markers


#---------------------------------------------------------------
# antenna check after routing
#---------------------------------------------------------------
_ANTENNA = re.compile(r"\[INFO ANT-000([12])\] Found (\S+) (net|pin) violations\.")


def antenna_violations(route_log):
    """Net plus pin violations of the last antenna check in the route log."""
    found = {}
    for line in _text(route_log).splitlines():
        m = _ANTENNA.search(line)
        if m:
            found[m.group(3)] = _count(m.group(2), route_log)
    missing = [kind for kind in ("net", "pin") if kind not in found]
    if missing:
        raise FlowReportError(f"{route_log}: no antenna {' or '.join(missing)} count")
    return found["net"] + found["pin"]


#---------------------------------------------------------------
# final report
#---------------------------------------------------------------
FINAL_CHECKS = ("max slew", "max fanout", "max cap")
_FINAL = re.compile(r"^(max slew|max fanout|max cap) violation count (\S+)\s*$")


def final_violations(finish_report):
    """Slew, fanout and capacitance violations counted by the flow's final report."""
    found = {}
    for line in _text(finish_report).splitlines():
        m = _FINAL.match(line)
        if m:
            found[m.group(1)] = _count(m.group(2), finish_report)
    missing = [check for check in FINAL_CHECKS if check not in found]
    if missing:
        raise FlowReportError(f"{finish_report}: no {', '.join(missing)} violation count")
    return sum(found.values())


#---------------------------------------------------------------
# KLayout DRC of the filled layout
#---------------------------------------------------------------
DENSITY_RULES = ("AFil.g/g1", "AFil.g2/g3", "GFil.g",
                 "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
                 "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
                 "TM1.c/d", "TM2.c/d")
_DRC_TOTAL = re.compile(r"^Number of DRC errors: (\S+)\s*$")


def drc_markers(report, drc_log, required=DENSITY_RULES):
    """Markers of each rule in the deck's report database, checked against the total in its log.

    Every rule the deck ran is a category of the report, so a rule of `required` that is not one
    did not run. An item must name a listed rule.
    """
    try:
        root = ElementTree.fromstring(_text(report))
    except ElementTree.ParseError as exc:
        raise FlowReportError(f"{report}: not a readable report database (cut short?): {exc}") from None
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise FlowReportError(f"{report}: no categories and items of a KLayout report database")

    markers = {}
    for category in categories.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name or name in markers:
            raise FlowReportError(f"{report}: rule name '{name}' missing or repeated")
        markers[name] = 0
    missing = [rule for rule in required if rule not in markers]
    if missing:
        raise FlowReportError(f"{report}: the deck did not run {' '.join(missing)}")

    for number, item in enumerate(items, start=1):
        name = (item.findtext("category") or "").strip().strip("'")
        if item.tag != "item" or name not in markers:
            raise FlowReportError(f"{report}: item {number} names no rule of the deck ('{name}')")
        markers[name] += 1

    totals = [m.group(1) for m in map(_DRC_TOTAL.match, _text(drc_log).splitlines()) if m]
    if not totals:
        raise FlowReportError(f"{drc_log}: no total from the deck (run cut short?)")
    total = _count(totals[-1], drc_log)
    found = sum(markers.values())
    if found != total:
        raise FlowReportError(f"{report}: {found} markers against {total} in the deck's log")
    return markers


#---------------------------------------------------------------
# timing at one corner
#---------------------------------------------------------------
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "constraint_warnings")
_FIGURE = re.compile(r"^(corner|setup_slack_ns|hold_slack_ns|constraint_warnings) = (\S+)\s*$")


def timing_figures(sta_log, corner):
    """Slacks of one corner's timing session; its constraints must have drawn no warning."""
    found = {}
    for line in _text(sta_log).splitlines():
        m = _FIGURE.match(line)
        if m:
            found[m.group(1)] = m.group(2)
    if found.get("corner") != corner:
        raise FlowReportError(f"{sta_log}: corner '{found.get('corner')}', expected '{corner}'")
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise FlowReportError(f"{sta_log}: not printed: {' '.join(missing)}")

    warnings = _count(found["constraint_warnings"], sta_log)
    if warnings:
        raise FlowReportError(f"{sta_log}: check_setup gave {warnings} warnings, so some paths are not timed")

    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        try:
            value = float(found[name])
        except ValueError:
            raise FlowReportError(f"{sta_log}: {name} '{found[name]}' is not a number") from None
        # OpenSTA gives a huge slack when nothing is timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowReportError(f"{sta_log}: {name} is {found[name]}, so no path was timed")
        slacks[name] = value
    return slacks


def worst(per_corner):
    """The least of each slack over the corners, with the corner that gave it."""
    if not per_corner:
        raise FlowReportError("no corner was timed")
    out = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        corner = min(per_corner, key=lambda c: per_corner[c][name])
        out[name] = (per_corner[corner][name], corner)
    return out

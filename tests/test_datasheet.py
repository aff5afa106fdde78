#---------------------------------------------------------------
# test_datasheet.py     datasheet's unmet figures against pending
#---------------------------------------------------------------
import pytest

from scripts import datasheet_misses as dm

CASES = dm.ROOT / "tests/cases"


def test_datasheet_prints_every_pending_row():
    rows = dm.rows(dm.PENDING.read_text())
    text = dm.DATASHEET.read_text()
    assert dm.replace_section(text, dm.section(rows)) == text, "run make datasheet"


def test_rows_known_answer():
    text = "a:spec:x   unmet, 1.2 dB\n\nlogic-bench                 not built yet\n"
    assert dm.rows(text) == [("a:spec:x", "unmet, 1.2 dB"), ("logic-bench", "not built yet")]


def test_row_without_reason_fails():
    with pytest.raises(dm.PendingError):
        dm.rows((CASES / "pending_no_reason.txt").read_text())


def test_datasheet_without_section_fails():
    with pytest.raises(dm.PendingError):
        dm.replace_section("# title\n\n## 1. Description\n", dm.section([]))


def test_section_replaced_in_the_middle():
    text = f"# t\n\n{dm.TITLE}\n\nold\n\n## 11. Next\n\nkept\n"
    new = dm.replace_section(text, dm.section([("k", "r")]))
    assert "old" not in new and "| k | r |" in new and new.endswith("## 11. Next\n\nkept\n")

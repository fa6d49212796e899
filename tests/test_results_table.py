# ------------------------------------------------------------------
# test_results_table.py
# Tests of the datasheet's results table
# ------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import results_table  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "table_two_rows.md")


def test_rows_in_order_with_their_cells():
    table = results_table.rows(open(CASE).read())
    assert table[0][2] == "Worst"
    assert [row[2] for row in table[1:]] == ["58.16", "0.61952"]
    assert table[2][4] == "ff_cold"


def test_list_table_keeps_every_cell():
    text = results_table.list_table(results_table.rows(open(CASE).read()))
    assert text.count("   * - ") == 3
    assert "     - 66.86" in text


def test_garbled_tables_fail():
    lines = open(CASE).read().splitlines()
    with pytest.raises(ValueError):
        results_table.rows("\n".join(lines[:2]))
    with pytest.raises(ValueError):
        results_table.rows("\n".join([lines[0], lines[2], lines[3]]))
    with pytest.raises(ValueError):
        results_table.rows("\n".join(lines[:3] + ["| short | row |"]))

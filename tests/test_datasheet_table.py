"""Datasheet table on a small run record."""

import os
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "doc"))
import datasheet_table  # noqa: E402

CASES = TESTS / "cases"


def test_table_takes_each_corner_and_the_sample_range():
    rows = datasheet_table.rows_of(CASES / "datasheet_rows.toml")
    text = datasheet_table.table(rows, datasheet_table.read_values(CASES / "datasheet_values.csv"))
    lines = text.splitlines()
    gain = lines.index("   * - Gain")
    assert lines[gain + 1:gain + 7] == ["     - at least 8 dB", "     - extracted", "     - 13.5",
                                        "     - 10.7", "     - ", "     - 13.85"]
    sampled = lines.index("   * - Gain (2 mismatch samples)")
    assert lines[sampled + 3] == "     - 13.3 to 13.9"
    iip3 = lines.index("   * - IIP3")
    assert lines[iip3 + 2] == "     - model"
    assert "stretch" not in text


def test_row_without_a_value_fails():
    rows = datasheet_table.rows_of(CASES / "datasheet_rows.toml")
    values = datasheet_table.read_values(CASES / "datasheet_values.csv")
    del values["iip3"]
    with pytest.raises(datasheet_table.TableError, match="iip3"):
        datasheet_table.table(rows, values)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError, match="not found"):
        datasheet_table.read_values(tmp_path / "values.csv")
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value\ngain,tt,high\n")
    with pytest.raises(datasheet_table.TableError, match="no number"):
        datasheet_table.read_values(garbled)

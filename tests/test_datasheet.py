"""Datasheet results table"""

import shutil
from pathlib import Path

import pytest

from ledam import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"


def write_run(folder, values=None):
    shutil.copy(CASES / "table.md", folder / "table.md")
    (folder / "values.csv").write_text(values or (CASES / "values.csv").read_text())
    return folder


def test_table_gives_each_corner_and_sample_range(tmp_path):
    rows, corners = datasheet.read_rows([CASES / "limits.toml"])
    values = datasheet.read_values(write_run(tmp_path) / "values.csv")
    status = datasheet.read_status(tmp_path / "table.md")
    text = datasheet.table(rows, corners, values, status, "run-x")
    lines = text.splitlines()
    assert lines[0].startswith("| Row | Limit | Unit | tt | ss_hot |")
    jitter = next(line for line in lines if line.startswith("| jitter "))
    assert "| 2.002 | 2.415 |" in jitter and "model estimate" in jitter and "met on the schematic" in jitter
    duty = next(line for line in lines if line.startswith("| duty "))
    # samples in either order give the same range, and an extracted figure says so
    assert "48.2 to 49.5 (2 runs)" in duty and "47.5 (extracted)" in duty
    assert "≥ 47 and ≤ 53" in duty
    assert "run-x" in lines[-1]


def test_splice_replaces_only_the_results(tmp_path):
    document = f"# Sheet\n\nbefore\n{datasheet.START}\nold\n{datasheet.END}\nafter\n"
    result = datasheet.splice(document, "new")
    assert "old" not in result and "new" in result
    assert result.startswith("# Sheet") and result.endswith("after\n")


def test_missing_markers_and_columns_fail(tmp_path):
    with pytest.raises(ValueError):
        datasheet.splice("# Sheet\n", "new")
    write_run(tmp_path, "row,where,value\njitter,tt,2\n")
    with pytest.raises(ValueError):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "empty.md").write_text("nothing here\n")
    with pytest.raises(ValueError):
        datasheet.read_status(tmp_path / "empty.md")

# ----------------------------------------------------------------------------
# test_crossing_table.py    crossing runs gathered into a table
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import crossing_table

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest first-TSPC rate | at least 2.54 | 2.61 | GHz | ss_cold | 2.61 | 2.61 | met on the schematic |
| latch outputs | at most 1.95 | 1.99 | V | ss_cold | 1.99 | 1.99 | missed on the schematic |
"""


def run_folder(tmp_path, corner, bench, last_line, table=TABLE):
    folder = tmp_path / corner / bench
    (folder / "out" / "spec").mkdir(parents=True)
    (folder / "run.log").write_text(f"bench output\n{last_line}\n")
    if table is not None:
        (folder / "out" / "spec" / "table.md").write_text(table)
    return str(folder)


def test_rows_keep_signoffs_status(tmp_path):
    rows = list(crossing_table.rows(run_folder(tmp_path, "ss_cold", "divider", "exit 0")))
    assert rows[0] == ("ss_cold", "divider", "highest first-TSPC rate", "at least 2.54",
                       "2.61 GHz", "met on the schematic")
    assert rows[1][5] == "missed on the schematic"


def test_missed_row_keeps_its_run(tmp_path):
    rows = list(crossing_table.rows(run_folder(tmp_path, "ss_cold", "divider", "exit 1")))
    assert [row[5] for row in rows] == ["met on the schematic", "missed on the schematic"]


@pytest.mark.parametrize("last_line, table", [("exit 1", None), ("exit 0", None), ("", TABLE)])
def test_unfinished_run_is_listed_as_failed(tmp_path, last_line, table):
    rows = list(crossing_table.rows(run_folder(tmp_path, "ff_hot_low", "pump", last_line, table)))
    assert rows == [("ff_hot_low", "pump", "run did not finish, see its log", "", "", "failed")]


def test_garbled_table_fails(tmp_path):
    garbled = TABLE.replace("| 2.61 | GHz |", "| 2.61 |")
    with pytest.raises(SystemExit):
        list(crossing_table.rows(run_folder(tmp_path, "ss_cold", "divider", "exit 0", garbled)))


def test_no_folders_fails():
    run = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "crossing_table.py")],
                         capture_output=True, text=True)
    assert run.returncode != 0

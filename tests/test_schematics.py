# ----------------------------------------------------------------------------
# test_schematics.py    committed schematics match their tables
# ----------------------------------------------------------------------------

import glob
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
TABLES = sorted(glob.glob(os.path.join(ROOT, "xschem", "*.table")))


@pytest.mark.parametrize("table", TABLES, ids=os.path.basename)
def test_schematic_is_drawn_from_its_table(tmp_path, table):
    drawn = tmp_path / "drawn.sch"
    subprocess.run([sys.executable, os.path.join(ROOT, "tools", "draw_schematic.py"),
                    table, str(drawn)], check=True)
    committed = table[:-len(".table")] + ".sch"
    assert drawn.read_text() == open(committed).read()


def test_every_leaf_has_a_table():
    leaves = ["gm_cell", "cap_bank", "varactor", "cml_div2", "tspc_div2",
              "pfd", "cp", "loop_filter", "bias", "outbuf"]
    names = {os.path.basename(path)[:-len(".table")] for path in TABLES}
    assert names == set(leaves)


def test_open_pin_is_refused(tmp_path):
    table = tmp_path / "broken.table"
    table.write_text("port a in\nM1 nfet_01v8 d=a g=a s=a W=1 L=0.15 ; body left open\n")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "draw_schematic.py"),
                          str(table), str(tmp_path / "broken.sch")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "open" in run.stderr

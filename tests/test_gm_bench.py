# ----------------------------------------------------------------------------
# test_gm_bench.py    device probes of the gain cell bench script
# ----------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import gm_cell  # noqa: E402

DRAWN = """.subckt gm_cell vdd vss outp outn cplp cpln itail
X0 tail cross_gate_p outn vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15
X1 outp cross_gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15
X2 vdd cross_gate_n outp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
X3 outn cross_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
X4 outp couple_gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X5 tail couple_gate_n outn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X6 outp couple_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X7 vdd couple_gate_n outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X8 tail itail vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X9 cross_gate_n outn vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.51
C0 outp vss 6f
.ends
"""

PLAIN = """.subckt gm_cell vdd vss outp outn cplp cpln itail
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=8
XM2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=8
XM3 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=16
XM4 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=16
XM5 outp cplp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.8 nf=2
XM6 outn cpln tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.8 nf=2
XM7 outp cplp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=2
XM8 outn cpln vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=2
XM10 tail itail vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=140 nf=28
.ends
"""


def test_drawn_pieces_keep_the_sign_of_their_type_and_output():
    found = {name: (group, sign) for name, _, group, sign in gm_cell.channels(DRAWN)}
    assert found == {"x0": ("cross", 1), "x1": ("cross", -1), "x2": ("cross", 1),
                     "x3": ("cross", -1), "x4": ("coupling", -1), "x5": ("coupling", 1),
                     "x6": ("coupling", 1), "x7": ("coupling", -1)}


def test_cell_without_gate_lag_takes_its_ports_as_gates():
    found = {name: (group, sign) for name, _, group, sign in gm_cell.channels(PLAIN)}
    assert found == {"xm1": ("cross", -1), "xm2": ("cross", 1), "xm3": ("cross", 1),
                     "xm4": ("cross", -1), "xm5": ("coupling", -1), "xm6": ("coupling", 1),
                     "xm7": ("coupling", 1), "xm8": ("coupling", -1)}


def test_pfets_gated_by_the_ports_join_their_pairs():
    # lag on the nfet gates only, the pfets taking outp, outn, cplp and cpln
    netlist = open(os.path.join(ROOT, "tests", "cases", "gm_direct_pfets.spice")).read()
    found = gm_cell.channels(netlist)
    assert {name: (group, sign) for name, _, group, sign in found} == {
        "x0": ("cross", 1), "x1": ("cross", -1), "x2": ("cross", 1), "x3": ("cross", -1),
        "x4": ("coupling", -1), "x5": ("coupling", 1), "x6": ("coupling", 1), "x7": ("coupling", -1)}
    summed = gm_cell.probes(found)["device currents summed"]
    assert summed[0].split("=", 1)[1].strip() == "(drain_0 - drain_1 + drain_2 - drain_3)/2"
    assert summed[1].split("=", 1)[1].strip() == "(- drain_4 + drain_5 + drain_6 - drain_7)/2"


def test_probes_name_each_piece_and_sum_it_with_its_sign():
    parts = gm_cell.probes(gm_cell.channels(DRAWN))
    assert "save @m.xgm.x2.msky130_fd_pr__pfet_01v8[id]" in parts["device currents saved"]
    assert "  let drain_0 = @m.xgm.x0.msky130_fd_pr__nfet_01v8_lvt[id]" in parts["device currents read"]
    summed = parts["device currents summed"]
    assert summed[0].split("=", 1)[1].strip() == "(drain_0 - drain_1 + drain_2 - drain_3)/2"
    assert summed[1].split("=", 1)[1].strip() == "(- drain_4 + drain_5 + drain_6 - drain_7)/2"


def test_pair_missing_one_side_fails():
    one_sided = "\n".join(line for line in DRAWN.splitlines() if not line.startswith(("X5 ", "X7 ")))
    with pytest.raises(gm_cell.BenchError):
        gm_cell.channels(one_sided)
    with pytest.raises(gm_cell.BenchError):
        gm_cell.channels(DRAWN.replace("gm_cell", "other_cell"))


def test_deck_replaces_its_parts_and_gate_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PLAIN)
    text = gm_cell.deck(open(gm_cell.DECK).read(), str(netlist), "header.spice", 1.71)
    assert ".param vdd = 1.71" in text and f".include {netlist}" in text
    assert "let gcross   = v(outp) - v(outn)" in text
    assert "@m.xgm.xm7.msky130_fd_pr__pfet_01v8_lvt[id]" in text
    assert "xm1.msky130_fd_pr__nfet_01v8_lvt[id]" in text
    assert "@m.xgm.xm3.msky130_fd_pr__pfet_01v8[id]" not in text


def test_deck_without_its_marked_parts_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PLAIN)
    template = open(gm_cell.DECK).read().replace("* end of device currents read", "")
    with pytest.raises(gm_cell.BenchError):
        gm_cell.deck(template, str(netlist), "header.spice", 1.8)


# -------------------------------------------------------- corner swing ---

def test_each_corner_has_a_swing_in_the_qvco_range():
    # half of a differential peak between 0.5 and 1.5 V, and ss the lowest
    for corner in ("tt", "ss", "ff"):
        assert 0.25 <= gm_cell.swing(corner) <= 0.75
    assert gm_cell.swing("ss") < min(gm_cell.swing("tt"), gm_cell.swing("ff"))
    with pytest.raises(gm_cell.BenchError):
        gm_cell.swing("sf")


def test_deck_takes_the_drive_it_is_given(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PLAIN)
    text = gm_cell.deck(open(gm_cell.DECK).read(), str(netlist), "header.spice", 1.8, 0.3456)
    assert ".param swing = 0.3456" in text
    assert ".param swing = 0.48" not in text
    with pytest.raises(gm_cell.BenchError):
        gm_cell.deck(open(gm_cell.DECK).read().replace(".param swing", ".param sw"),
                     str(netlist), "header.spice", 1.8, 0.3)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_run_drives_the_cell_at_its_corners_swing(tmp_path, monkeypatch, corner):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DRAWN)
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(netlist),
                        "SIGNOFF_HEADER": "header.spice", "SIGNOFF_VDD": "1.8",
                        "SIGNOFF_CORNER": corner}.items():
        monkeypatch.setenv(name, value)

    class Done:
        returncode = 0
        stdout = "current_phase_deg = 0.5\n"
        stderr = ""

    monkeypatch.setattr(gm_cell.subprocess, "run", lambda *args, **kwargs: Done())
    gm_cell.main()
    written = (tmp_path / "gm_cell.sp").read_text()
    assert f".param swing = {gm_cell.SWINGS[corner]:.4f}" in written
    assert written.count(".param swing") == 1

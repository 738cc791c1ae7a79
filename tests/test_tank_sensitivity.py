# ----------------------------------------------------------------------------
# test_tank_sensitivity.py    known answers for the tank perturbation tool
# ----------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import tank_sensitivity as tool

CELL = """.subckt gm_cell vdd vss outp outn cplp cpln itail
X1 outp cross_gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15
X2 outn cross_gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15
X3 outp cross_gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
X4 itail itail vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X5 tail itail vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.5
X6 cross_gate_n outn vss sky130_fd_pr__res_xhigh_po_5p73 l=0.51
X7 cross_gate_n outn sky130_fd_pr__cap_mim_m3_1 l=14 w=5
.ends gm_cell
"""

DECK = "XgainI  vdd vss i_p i_n q_p q_n ibias        gm_cell\nXgainQ  vdd vss q_p q_n i_n i_p ibias        gm_cell\n"


def test_threshold_sigma_follows_the_area():
    assert tool.vth_sigma("nfet_01v8_lvt", 30, 0.15) == pytest.approx(5.456 / math.sqrt(4.5))
    assert tool.vth_sigma("pfet_01v8", 40, 0.15) == pytest.approx(5.856 / math.sqrt(6))
    assert tool.vth_sigma("nfet_01v8_lvt", 120, 0.15) == pytest.approx(tool.vth_sigma("nfet_01v8_lvt", 30, 0.15) / 2)


def test_lag_resistor_and_mim():
    assert tool.xhigh_resistance(0.51) == pytest.approx(212.0, abs=0.5)
    assert tool.xhigh_resistance(1.3) == pytest.approx(490.5, abs=0.5)
    assert tool.xhigh_sigma(0.51) > tool.xhigh_sigma(1.3)
    assert tool.mim_sigma(5, 14) == pytest.approx(0.47 / math.sqrt(5.15 * 14.15))


def test_gate_shift_moves_only_its_group():
    body, deck, what = tool.perturb("cross_n", CELL, DECK)
    assert "X1 outp cross_gate_n_shifted tail" in body
    assert "X2 outn cross_gate_p_shifted tail" in body
    assert "X3 outp cross_gate_n vdd" in body
    assert "Vshift_cross_gate_n cross_gate_n cross_gate_n_shifted 0.005" in body
    assert "gm_cell_perturbed" in deck.splitlines()[0]
    assert deck.splitlines()[1].endswith(" gm_cell")


def test_tail_shift_leaves_the_diode():
    body, _, _ = tool.perturb("tail", CELL, DECK)
    assert "X4 itail itail vss" in body
    assert "X5 tail itail_shifted vss" in body


def test_q_core_takes_the_change():
    _, deck, _ = tool.perturb("r1r2_q", CELL, DECK)
    assert deck.splitlines()[0].endswith(" gm_cell")
    assert "gm_cell_perturbed" in deck.splitlines()[1]


def test_resistor_gains_one_percent():
    body, _, _ = tool.perturb("r1r2", CELL, DECK)
    length = float(body.split("X6 ")[1].split("l=")[1].split()[0])
    assert tool.xhigh_resistance(length) / tool.xhigh_resistance(0.51) == pytest.approx(1.01, abs=1e-4)


def test_mim_gains_one_percent_of_area():
    body, _, _ = tool.perturb("c1c2", CELL, DECK)
    width = float(body.split("X7 ")[1].split("w=")[1].split()[0])
    assert (width + 0.15) / 5.15 == pytest.approx(1.01)


def test_group_with_no_device_fails():
    with pytest.raises(SystemExit):
        tool.perturb("couple_n", CELL, DECK)


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        tool.table(str(tmp_path))


def test_parallel_copies_keep_the_resistance():
    body, deck, _ = tool.perturb("parallel3", CELL, DECK)
    copies = [line for line in body.splitlines() if line.startswith("X6_")]
    assert len(copies) == 3
    length = float(copies[0].split("l=")[1].split()[0])
    assert tool.xhigh_resistance(length) / 3 == pytest.approx(tool.xhigh_resistance(0.51), rel=1e-4)
    assert all("gm_cell_perturbed" in line for line in deck.splitlines())

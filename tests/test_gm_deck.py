# ----------------------------------------------------------------------------
# test_gm_deck.py    known answers for the gain cell bench's measurements
# ----------------------------------------------------------------------------

import cmath
import math
import os

import pytest

import decks
from decks import figure, figures, param

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "gm_ideal.sp")
BENCH = os.path.join(ROOT, "benches", "gm_cell.sp")

SWING = 0.48


def phasor(amp, degrees):
    return amp * cmath.exp(1j * math.radians(degrees))


def run(tmp_path, lines=(), drop=()):
    return decks.run(tmp_path, CASE, BENCH, lines, drop, whole_name=True)


# ---------------------------------------------------------------- phase ---

@pytest.mark.parametrize("cross, couple", [((1e-3, -30), (0.6e-3, 60)),
                                           ((1e-3, -40), (0.4e-3, 55)),
                                           ((1e-3, -10), (0.5e-3, 85))])
def test_phase_of_the_summed_channel_current(tmp_path, cross, couple):
    output = run(tmp_path, [param("cross_amp", cross[0]), param("cross_phase", cross[1]),
                            param("couple_amp", couple[0]), param("couple_phase", couple[1])])
    summed = phasor(*cross) + phasor(*couple)
    assert figure(output, "current_phase_deg") == pytest.approx(math.degrees(cmath.phase(summed)), abs=0.05)
    assert figure(output, "current_ma") == pytest.approx(abs(summed) * 1e3, rel=0.002)
    assert figure(output, "cross_phase_deg") == pytest.approx(cross[1], abs=0.05)
    assert figure(output, "coupling_phase_deg") == pytest.approx(couple[1], abs=0.05)


def test_lead_and_lag_read_with_their_signs(tmp_path):
    lead = run(tmp_path, [param("cross_phase", 20), param("couple_amp", 2e-7)])
    assert figure(lead, "current_phase_deg") == pytest.approx(20, abs=0.05)
    lag = run(tmp_path, [param("cross_phase", -20), param("couple_amp", 2e-7)])
    assert figure(lag, "current_phase_deg") == pytest.approx(-20, abs=0.05)


def test_twice_the_coupling_reads_twice(tmp_path):
    single = figures(run(tmp_path, [param("couple_amp", 0.3e-3)]))
    double = figures(run(tmp_path, [param("couple_amp", 0.6e-3)]))
    assert single["coupling_ratio"] == pytest.approx(0.3, rel=0.002)
    assert double["coupling_ratio"] == pytest.approx(0.6, rel=0.002)


@pytest.mark.parametrize("share", [0.7, 0.3])
def test_nfet_and_pfet_currents_add_with_their_signs(tmp_path, share):
    # A pfet current taken with the nfet's sign would cancel part of the pair.
    output = run(tmp_path, [param("n_share", share), param("couple_amp", 2e-7)])
    assert figure(output, "current_ma") == pytest.approx(1.0, rel=0.002)


# ------------------------------------------------------- terminal and gates ---

def test_terminal_phase_and_conductances(tmp_path):
    output = run(tmp_path)
    output_ms = 1e3 * 3e-3 * math.cos(math.radians(-70)) / SWING
    input_ms = 1e3 * 0.4e-3 * math.cos(math.radians(150)) / SWING
    assert figure(output, "terminal_phase_deg") == pytest.approx(-70, abs=0.05)
    assert figure(output, "output_ms") == pytest.approx(output_ms, rel=0.002)
    assert figure(output, "input_ms") == pytest.approx(input_ms, rel=0.002)
    assert figure(output, "net_ms") == pytest.approx(output_ms + input_ms, rel=0.002)
    assert figure(output, "swing_diff_v") == pytest.approx(2 * SWING, rel=0.001)


def test_gate_lags(tmp_path):
    output = run(tmp_path, [param("gate_lag", 35), param("couple_lag", 20)])
    assert figure(output, "cross_gate_lag_deg") == pytest.approx(35, abs=0.05)
    assert figure(output, "couple_gate_lag_deg") == pytest.approx(20, abs=0.05)


# ---------------------------------------------------------- common mode ---

@pytest.mark.parametrize("zero", [0.93, 1.21])
def test_common_mode_where_the_dc_current_is_zero(tmp_path, zero):
    output = run(tmp_path, [param("cm_zero", zero)])
    assert figure(output, "cm_v") == pytest.approx(zero, abs=0.001)


def test_balance_outside_the_supply_fails(tmp_path):
    output = run(tmp_path, [param("cm_zero", 3.0)])
    assert "error" in output
    assert "current_phase_deg" not in output


# ------------------------------------------------------------- missing ---

def test_missing_device_prints_no_figures(tmp_path):
    output = run(tmp_path, drop=["xm7"])
    assert "error" in output
    assert "current_phase_deg =" not in output


def test_missing_gate_node_prints_no_figures(tmp_path):
    output = run(tmp_path, drop=["bgcp"])
    assert "error" in output
    assert "current_phase_deg =" not in output


def test_output_that_does_not_swing_prints_no_figures(tmp_path):
    output = run(tmp_path, [param("swing", 0)])
    assert "error" in output
    assert "current_phase_deg =" not in output

# ----------------------------------------------------------------------------
# test_divider_deck.py    known answers for the divider bench's measurements
# ----------------------------------------------------------------------------

import os
import re

import pytest

import decks
from decks import figure, param

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "divider_ideal.sp")
BENCH = os.path.join(ROOT, "benches", "divider.sp")

# The bench's sweep runs from 4.4 GHz, so a stop inside it is a known rate.
FB_STOP = 5.6e9
TAP_STOP = 5.3e9


# ------------------------------------------------------------------ runs ---

def run(tmp_path, lines=(), drop=()):
    return decks.run(tmp_path, CASE, BENCH, lines, drop)


# ------------------------------------------------------------------ rate ---

def test_rate_of_a_divider_that_stops(tmp_path):
    output = run(tmp_path, [param("fb_stop", FB_STOP), param("tap_stop", 9e9)])
    # One fb period of the sweep moves the input by about 63 MHz.
    assert figure(output, "max_tspc_ghz") == pytest.approx(FB_STOP / 2e9, abs=0.035)
    assert figure(output, "max_tspc_ghz") < FB_STOP / 2e9
    assert figure(output, "sweep_tspc_ghz") == pytest.approx(FB_STOP / 2e9, abs=0.035)


def test_rate_takes_the_worse_output_in_both_orders(tmp_path):
    tap_first = run(tmp_path, [param("fb_stop", FB_STOP), param("tap_stop", TAP_STOP)])
    fb_first = run(tmp_path, [param("fb_stop", TAP_STOP), param("tap_stop", FB_STOP)])
    # The last good tap edge can lie one tap period, about 63 MHz, before the stop.
    assert TAP_STOP / 2e9 - 0.065 < figure(tap_first, "max_tspc_ghz") < TAP_STOP / 2e9
    assert figure(fb_first, "max_tspc_ghz") == pytest.approx(TAP_STOP / 2e9, abs=0.035)
    assert figure(fb_first, "max_tspc_ghz") < TAP_STOP / 2e9


def test_rate_of_a_wrong_ratio_is_zero(tmp_path):
    output = run(tmp_path, [param("fb_ratio", 16), param("tap_ratio", 32)])
    assert figure(output, "max_tspc_ghz") == 0


def test_rate_above_the_sweep_is_its_top(tmp_path):
    output = run(tmp_path, [param("fb_stop", 9e9), param("tap_stop", 9e9)])
    assert figure(output, "max_tspc_ghz") == pytest.approx(3.2, abs=0.01)


# ------------------------------------------------------------- start-up ---

def test_start_up_inside_the_settling_is_not_judged(tmp_path):
    output = run(tmp_path, [param("start_delay", 60), param("slip_at", 90), param("slip", 6)])
    # fb first rises 76 cycles after release, and its 38-cycle period ends at 114.
    assert figure(output, "max_tspc_ghz") == pytest.approx(FB_STOP / 2e9, abs=0.035)
    assert figure(output, "max_tspc_ghz") < FB_STOP / 2e9


def test_wrong_period_ending_after_the_settling_fails(tmp_path):
    output = run(tmp_path, [param("slip_at", 120), param("slip", 6)])
    # The 38-cycle fb period runs from 112 to 150 cycles after release.
    assert figure(output, "max_tspc_ghz") == 0


def test_slip_after_the_settling_fails(tmp_path):
    output = run(tmp_path, [param("slip_at", 300), param("slip", 6)])
    # The sweep stops at the fb edge 272 cycles after release, near 4.75 GHz.
    assert figure(output, "max_tspc_ghz") == 0
    assert figure(output, "sweep_tspc_ghz") == pytest.approx(4.75 / 2, abs=0.01)


def test_first_edge_after_the_settling_fails(tmp_path):
    output = run(tmp_path, [param("start_delay", 150)])
    assert figure(output, "max_tspc_ghz") == 0
    assert figure(output, "sweep_tspc_ghz") == 0


# ------------------------------------------------------- release and load ---

def test_release_delay_current_and_edge(tmp_path):
    output = run(tmp_path, [param("load", "1.2k")])
    # fb rises 16 input cycles after release, and the bench counts from the
    # middle of the 50 ps reset ramp.
    assert figure(output, "release_input_cycles") == pytest.approx(16 - 4.8e9 * 25e-12, abs=0.05)
    assert figure(output, "first_edge_ns") == pytest.approx(16 / 4.8 - 0.025, abs=0.01)
    assert figure(output, "i_ma") == pytest.approx(1.8 / 1.2, rel=0.01)


# ------------------------------------------------------------ node range ---

def test_node_range_in_both_orders(tmp_path):
    first = run(tmp_path, [param("prescale_peak", 1.93), param("stage_peak", 1.91),
                           param("prescale_dip", -0.02), param("stage_dip", -0.05)])
    second = run(tmp_path, [param("prescale_peak", 1.91), param("stage_peak", 1.93),
                            param("prescale_dip", -0.05), param("stage_dip", -0.02)])
    for output in (first, second):
        # The decoys of 3 V and -1 V lie before the steady-state window.
        assert figure(output, "node_high_v") == pytest.approx(1.93, abs=2e-3)
        assert figure(output, "node_low_v") == pytest.approx(-0.05, abs=2e-3)
    assert "highest node xdut.xprescale.master_p" in first
    assert "highest node xdut.xstage5.foot" in second


def test_node_range_inside_the_rails(tmp_path):
    output = run(tmp_path, [param("prescale_peak", 0.9), param("stage_peak", 0.9),
                            param("prescale_dip", 0.9), param("stage_dip", 0.9)])
    # Then the ideal fb and tap set the range.
    assert figure(output, "node_high_v") == pytest.approx(1.8, abs=2e-3)
    assert figure(output, "node_low_v") == pytest.approx(0, abs=2e-3)


# --------------------------------------------------------------- missing ---

def test_missing_node_prints_no_range(tmp_path):
    output = run(tmp_path, drop=["xfoot"])
    assert not re.search(r"^node_high_v\s*=", output, flags=re.M)
    assert not re.search(r"^node_low_v\s*=", output, flags=re.M)
    assert "5 nodes missing" in output


def test_missing_tap_prints_no_rate(tmp_path):
    output = run(tmp_path, drop=["btap", "rtap"])
    assert not re.search(r"^max_tspc_ghz\s*=", output, flags=re.M)
    assert "divider signals missing" in output

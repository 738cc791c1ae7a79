# ----------------------------------------------------------------------------
# test_outbuf_deck.py    known answers for the outbuf bench's measurements
# ----------------------------------------------------------------------------

import os
import re

import pytest

import decks
from decks import figure, param

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "outbuf_ideal.sp")
BENCH = os.path.join(ROOT, "benches", "outbuf.sp")


# ------------------------------------------------------------------ runs ---

def run(tmp_path, lines=(), drop=(), swap=()):
    return decks.run(tmp_path, CASE, BENCH, lines, drop, swap, whole_name=True)


# ---------------------------------------------------------------- levels ---

@pytest.mark.parametrize("level", [0.1, -0.1])
def test_levels_take_the_worst_case_in_both_orders(tmp_path, level):
    output = run(tmp_path, [param("level", level)])
    # The common mode runs 0.6 to 1.5 V, so the worst levels are 0.045 V in.
    assert figure(output, "vlow_v") == pytest.approx(-0.03 + 0.045, abs=2e-3)
    assert figure(output, "vhigh_v") == pytest.approx(1.83 - 0.045, abs=2e-3)


@pytest.mark.parametrize("vdd, drop, answer", [(1.8, 0, 1), (1.8, 0.2, 0), (1.71, 0.2, 1)])
def test_levels_pass_against_the_supply_of_the_run(tmp_path, vdd, drop, answer):
    # The high level reads 1.585 V with the drop, under 90% of 1.8 V and over 90% of 1.71 V.
    output = run(tmp_path, [param("vdd", vdd), param("drop", drop)])
    assert figure(output, "levels_ok") == answer


def test_high_low_level_fails_the_levels(tmp_path):
    # A low level of 0.87 V at the lowest common mode must fail.
    output = run(tmp_path, [param("level", 2.0)])
    assert figure(output, "levels_ok") == 0


# ------------------------------------------------------------ duty, skew ---

@pytest.mark.parametrize("duty_i, duty_q", [(0.45, 0.52), (0.52, 0.45)])
def test_duty_of_both_outputs_in_both_orders(tmp_path, duty_i, duty_q):
    output = run(tmp_path, [param("duty_i", duty_i), param("duty_q", duty_q)])
    assert figure(output, "duty_min_pct") == pytest.approx(45, abs=0.3)
    assert figure(output, "duty_max_pct") == pytest.approx(52, abs=0.3)


@pytest.mark.parametrize("skew, answer", [("1p", 11), ("-1p", -11)])
def test_skew_keeps_the_largest_with_its_sign(tmp_path, skew, answer):
    output = run(tmp_path, [param("skew", skew)])
    assert figure(output, "skew_ps") == pytest.approx(answer, abs=0.3)


@pytest.mark.parametrize("skew, answer", [("1p", 1), ("2p", 2), ("-1p", -1)])
def test_nominal_skew_reads_the_nominal_case_alone(tmp_path, skew, answer):
    output = run(tmp_path, [param("skew", skew), param("skew_freq", "4p")])
    # Every other case lags 3.2 to 10 ps more or less than the nominal one.
    assert figure(output, "skew_nominal_ps") == pytest.approx(answer, abs=0.05)


# ------------------------------------------------- delay, current, input ---

def test_delay_current_and_input_capacitance(tmp_path):
    output = run(tmp_path, [param("delay", "40p"), param("load", 750), param("cin", "8f")])
    # The 8 fF on ip delays its crossing with in by about 0.4 ps.
    assert figure(output, "delay_ps") == pytest.approx(40, abs=1)
    assert figure(output, "i_ma") == pytest.approx(1.8 / 750 / 2 * 1e3, rel=0.01)
    assert figure(output, "cin_ff") == pytest.approx(8, rel=0.02)


# ------------------------------------------------------------ node range ---

@pytest.mark.parametrize("i_peak, q_peak, i_dip, q_dip",
                         [(1.94, 1.92, -0.09, -0.11), (1.92, 1.94, -0.11, -0.09)])
def test_node_range_in_both_orders(tmp_path, i_peak, q_peak, i_dip, q_dip):
    output = run(tmp_path, [param("i_peak", i_peak), param("q_peak", q_peak),
                            param("i_dip", i_dip), param("q_dip", q_dip)])
    # The decoys of 3 V and -1 V lie before the steady-state window.
    assert figure(output, "node_high_v") == pytest.approx(1.94, abs=2e-3)
    assert figure(output, "node_low_v") == pytest.approx(-0.11, abs=2e-3)


# --------------------------------------------------------------- missing ---

def test_missing_output_prints_no_figures(tmp_path):
    output = run(tmp_path, drop=["vclkq"])
    assert figure(output, "failed") == 1
    for name in ("vlow_v", "duty_min_pct", "skew_ps", "skew_nominal_ps", "node_high_v"):
        assert not re.search(rf"^{name}\s*=", output, flags=re.M)


def test_missing_inner_node_prints_no_range(tmp_path):
    output = run(tmp_path, drop=["xtwo_n"])
    assert figure(output, "failed") == 0
    assert not re.search(r"^node_high_v\s*=", output, flags=re.M)
    assert not re.search(r"^node_low_v\s*=", output, flags=re.M)


def test_garbled_check_signal_prints_no_figures(tmp_path):
    # A check signal of 45% duty in place of 40% must stop every figure.
    output = run(tmp_path, swap=[("{0.4/f0-10p} {1/f0})\nvrq", "{0.45/f0-10p} {1/f0})\nvrq")])
    assert figure(output, "measure_ok") == 0
    for name in ("vlow_v", "duty_min_pct", "skew_nominal_ps", "node_high_v", "node_low_v"):
        assert not re.search(rf"^{name}\s*=", output, flags=re.M)

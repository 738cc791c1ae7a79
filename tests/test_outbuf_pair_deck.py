# ----------------------------------------------------------------------------
# test_outbuf_pair_deck.py    known answers for the buffer pair bench
# ----------------------------------------------------------------------------

import os
import re

import pytest

import decks
from decks import figure, param

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "outbuf_pair_ideal.sp")
BENCH = os.path.join(ROOT, "benches", "outbuf_pair.sp")

FIGURES = ("skew_rise_ps", "skew_fall_ps", "skew_rise_low_ps", "skew_fall_low_ps",
           "settle_ps", "i_ma")


# ------------------------------------------------------------------ runs ---

def run(tmp_path, lines=(), drop=(), swap=()):
    return decks.run(tmp_path, CASE, BENCH, lines, drop, swap, whole_name=True)


# ------------------------------------------------------------------ skew ---

@pytest.mark.parametrize("rise, fall", [(1.0, -0.5), (-0.5, 1.0)])
def test_rising_and_falling_skew_apart_in_both_orders(tmp_path, rise, fall):
    output = run(tmp_path, [param("rise_full", f"{rise}p"), param("fall_full", f"{fall}p")])
    assert figure(output, "skew_rise_ps") == pytest.approx(rise, abs=0.03)
    assert figure(output, "skew_fall_ps") == pytest.approx(fall, abs=0.03)


def test_low_drive_reads_its_own_case(tmp_path):
    output = run(tmp_path, [param("rise_low", "2p"), param("fall_low", "-3p")])
    assert figure(output, "skew_rise_low_ps") == pytest.approx(2, abs=0.03)
    assert figure(output, "skew_fall_low_ps") == pytest.approx(-3, abs=0.03)
    assert figure(output, "skew_rise_ps") == pytest.approx(1, abs=0.03)


def test_skew_far_above_the_budget(tmp_path):
    # Twenty picoseconds, a tenth of the period, must read in full.
    output = run(tmp_path, [param("rise_full", "20p"), param("fall_full", "20p")])
    assert figure(output, "skew_rise_ps") == pytest.approx(20, abs=0.05)
    assert figure(output, "skew_fall_ps") == pytest.approx(20, abs=0.05)


# -------------------------------------------------------------- settling ---

@pytest.mark.parametrize("drift, answer", [("0", 0), ("0.1p", 0.292), ("-0.2p", 0.583)])
def test_settling_is_the_change_between_windows(tmp_path, drift, answer):
    output = run(tmp_path, [param("drift", drift)])
    # The windows start 14 periods, 2.917 ns, apart.
    assert figure(output, "settle_ps") == pytest.approx(answer, abs=0.02)


# --------------------------------------------------------------- current ---

def test_current_of_both_buffers(tmp_path):
    output = run(tmp_path, [param("load", 900)])
    assert figure(output, "i_ma") == pytest.approx(1.8 / 900 * 1e3, rel=0.01)


# --------------------------------------------------------------- missing ---

def test_missing_output_prints_no_figures(tmp_path):
    output = run(tmp_path, drop=["bclkq"])
    assert figure(output, "failed") == 1
    for name in FIGURES:
        assert not re.search(rf"^{name}\s*=", output, flags=re.M)


def test_garbled_check_signal_prints_no_figures(tmp_path):
    # A check signal 3 ps later on both edges must stop every figure.
    output = run(tmp_path, swap=[("{0.35/f0+2p}", "{0.35/f0+5p}")])
    assert figure(output, "measure_ok") == 0
    for name in FIGURES:
        assert not re.search(rf"^{name}\s*=", output, flags=re.M)

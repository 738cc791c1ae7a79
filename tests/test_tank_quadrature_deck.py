# ----------------------------------------------------------------------------
# test_tank_quadrature_deck.py    known answers for the tank quadrature deck
# ----------------------------------------------------------------------------

import os

import pytest

import decks
from decks import figure, param

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "tank_quadrature_ideal.sp")
BENCH = os.path.join(ROOT, "benches", "tank_quadrature.sp")


def run(tmp_path, lines=(), drop=()):
    return decks.run(tmp_path, CASE, BENCH, lines, drop, whole_name=True)


def test_lag_reads_its_value(tmp_path):
    output = run(tmp_path)
    assert figure(output, "tank_error_deg") == pytest.approx(1.2, abs=0.01)
    assert figure(output, "tank_f_ghz") == pytest.approx(4.8, rel=1e-5)
    assert figure(output, "tank_swing_v") == pytest.approx(0.5, abs=0.005)
    assert figure(output, "tank_drift_deg") == pytest.approx(0, abs=0.01)


def test_negative_error_keeps_its_sign(tmp_path):
    output = run(tmp_path, [param("lag", 88.5)])
    assert figure(output, "tank_error_deg") == pytest.approx(-1.5, abs=0.01)


def test_twice_the_error_reads_twice(tmp_path):
    output = run(tmp_path, [param("lag", 92.4), param("f", 4.6e9)])
    assert figure(output, "tank_error_deg") == pytest.approx(2.4, abs=0.01)
    assert figure(output, "tank_f_ghz") == pytest.approx(4.6, rel=1e-5)


def test_reversed_order_reads_180(tmp_path):
    output = run(tmp_path, [param("lag", 270)])
    assert figure(output, "tank_error_deg") == pytest.approx(180, abs=0.05)


def test_missing_q_tank_fails(tmp_path):
    output = run(tmp_path, drop=("vqp", "vqn"))
    with pytest.raises(AssertionError):
        figure(output, "tank_error_deg")


def test_still_q_tank_fails(tmp_path):
    output = run(tmp_path, [param("swing_q", 0)])
    assert "error:" in output
    with pytest.raises(AssertionError):
        figure(output, "tank_error_deg")

# ----------------------------------------------------------------------------
# test_order_deck.py    known answers for the order bench's measurement
# ----------------------------------------------------------------------------

import os
import re

import pytest

import decks
from decks import figure, param

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "order_ideal.sp")
BENCH = os.path.join(ROOT, "benches", "order.sp")


# ------------------------------------------------------------------ runs ---

def measurement():
    return decks.measurement(BENCH)


def schedule():
    """Drop, off and settling times of the bench, so the case follows them."""
    text = measurement()
    values = {}
    for name in ("t_drop", "t_off", "t_settle"):
        found = re.search(rf"^let {name}\s+=\s*(\S+)$", text, flags=re.M)
        assert found, name
        values[name] = found.group(1)
    return values


def run(tmp_path, lines=(), drop=()):
    times = schedule()
    t_restart = f"{{{times['t_drop']}+{times['t_off']}}}"
    lines = [param("t_drop", times["t_drop"]), param("t_restart", t_restart), *lines]
    return decks.run(tmp_path, CASE, BENCH, lines, drop)


# --------------------------------------------------------------- answers ---

def test_reversed_then_wanted_passes_both(tmp_path):
    output = run(tmp_path)
    assert figure(output, "reversed_lag_deg") == pytest.approx(270, abs=1)
    assert figure(output, "restart_lag_deg") == pytest.approx(90, abs=1)
    assert figure(output, "reversed_ghz") == pytest.approx(4.6, rel=0.005)
    assert figure(output, "restart_ghz") == pytest.approx(4.75, rel=0.005)
    assert figure(output, "restart_swing_v") == pytest.approx(0.5, abs=0.01)
    assert figure(output, "tank_left_mv") == pytest.approx(0.5, abs=0.02)
    assert figure(output, "reversed_order_ok_level") == pytest.approx(0, abs=0.01)
    assert figure(output, "restart_order_ok_level") == pytest.approx(1, abs=0.01)
    assert figure(output, "order_detect_ok") == 1
    assert figure(output, "order_start_ok") == 1


def test_lag_reads_its_own_value(tmp_path):
    output = run(tmp_path, [param("lag_first", 225), param("lag_second", 135)])
    assert figure(output, "reversed_lag_deg") == pytest.approx(225, abs=1)
    assert figure(output, "restart_lag_deg") == pytest.approx(135, abs=1)
    assert figure(output, "order_detect_ok") == 0
    assert figure(output, "order_start_ok") == 0


def test_swapped_orders_fail_both(tmp_path):
    output = run(tmp_path, [param("lag_first", 90), param("lag_second", 270)])
    assert figure(output, "reversed_lag_deg") == pytest.approx(90, abs=1)
    assert figure(output, "restart_lag_deg") == pytest.approx(270, abs=1)
    assert figure(output, "order_detect_ok") == 0
    assert figure(output, "order_start_ok") == 0


def test_restart_just_inside_and_outside_the_tolerance(tmp_path):
    inside = run(tmp_path, [param("lag_second", 108)])
    outside = run(tmp_path, [param("lag_second", 68)])
    assert figure(inside, "order_start_ok") == 1
    assert figure(outside, "restart_lag_deg") == pytest.approx(68, abs=1)
    assert figure(outside, "order_start_ok") == 0


def test_detector_stuck_high_fails_detection_only(tmp_path):
    output = run(tmp_path, [param("level_first", 1.8)])
    assert figure(output, "reversed_order_ok_level") == pytest.approx(1, abs=0.01)
    assert figure(output, "order_detect_ok") == 0
    assert figure(output, "order_start_ok") == 1


def test_detector_just_below_ground_still_reads_low(tmp_path):
    output = run(tmp_path, [param("level_first", "-1m")])
    assert figure(output, "reversed_order_ok_level") == pytest.approx(-0.00056, abs=0.0001)
    assert figure(output, "order_detect_ok") == 1


def test_detector_stuck_low_fails_detection_only(tmp_path):
    output = run(tmp_path, [param("level_second", 0)])
    assert figure(output, "order_detect_ok") == 0
    assert figure(output, "order_start_ok") == 1


def test_restart_from_a_ringing_tank_fails(tmp_path):
    output = run(tmp_path, [param("left", "2m")])
    assert figure(output, "tank_left_mv") == pytest.approx(2, abs=0.05)
    assert figure(output, "order_start_ok") == 0


def test_late_start_before_the_last_window_passes(tmp_path):
    wake = f"{{{schedule()['t_settle']}-3n}}"
    output = run(tmp_path, [param("wake_delay", wake)])
    assert figure(output, "restart_lag_deg") == pytest.approx(90, abs=1)
    assert figure(output, "restart_swing_v") == pytest.approx(0.5, abs=0.01)
    assert figure(output, "order_detect_ok") == 1
    assert figure(output, "order_start_ok") == 1


def test_restart_that_never_grows_fails(tmp_path):
    output = run(tmp_path, [param("wake_delay", "1u")])
    assert figure(output, "restart_swing_v") == pytest.approx(0.0005, abs=0.00002)
    assert figure(output, "restart_lag_deg") == pytest.approx(270, abs=1)
    assert figure(output, "order_detect_ok") == 0
    assert figure(output, "order_start_ok") == 0


def test_restart_without_swing_fails(tmp_path):
    output = run(tmp_path, [param("swing", 0.1)])
    assert figure(output, "restart_swing_v") == pytest.approx(0.2, abs=0.01)
    assert figure(output, "order_start_ok") == 0


def test_missing_detector_prints_no_figures(tmp_path):
    output = run(tmp_path, drop=["border"])
    assert "order_detect_ok" not in output
    assert "order_start_ok" not in output


def test_missing_q_prints_no_figures(tmp_path):
    output = run(tmp_path, drop=["bqp", "bqn"])
    assert "order_detect_ok" not in output
    assert "order_start_ok" not in output

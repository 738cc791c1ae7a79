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
    """Hold, off and settling times of the bench in s, so the case follows them."""
    text = measurement()
    values = {}
    for name in ("f_hold", "f_wanted", "hold_cycles", "settle_cycles", "t_off"):
        found = re.search(rf"^let {name}\s+=\s*(\S+)$", text, flags=re.M)
        assert found, name
        values[name] = float(found.group(1).replace("n", "e-9"))
    return {"t_drop": values["hold_cycles"] / values["f_hold"], "t_off": values["t_off"],
            "t_settle": values["settle_cycles"] / values["f_wanted"]}


def run(tmp_path, lines=(), drop=(), bench=BENCH):
    times = schedule()
    t_restart = times["t_drop"] + times["t_off"]
    lines = [param("t_restart", f"{t_restart:.6g}"), *lines]
    return decks.run(tmp_path, CASE, bench, lines, drop)


def planted(tmp_path, old, new):
    """A copy of the bench with one line of its measurement changed."""
    text = open(BENCH).read()
    assert text.count(old) == 1, old
    copy = tmp_path / "order_planted.sp"
    copy.write_text(text.replace(old, new))
    return str(copy)


# --------------------------------------------------------------- answers ---

def test_reversed_then_wanted_passes_both(tmp_path):
    output = run(tmp_path)
    assert figure(output, "reversed_lag_deg") == pytest.approx(270, abs=1)
    assert figure(output, "restart_lag_deg") == pytest.approx(90, abs=1)
    assert figure(output, "reversed_ghz") == pytest.approx(4.6, rel=0.005)
    assert figure(output, "restart_ghz") == pytest.approx(4.75, rel=0.005)
    assert figure(output, "reversed_swing_v") == pytest.approx(0.5, abs=0.01)
    assert figure(output, "restart_swing_v") == pytest.approx(0.5, abs=0.01)
    assert figure(output, "restart_ns") == pytest.approx(0.5, abs=0.22)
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
    wake = schedule()["t_settle"] - 3e-9
    output = run(tmp_path, [param("wake_delay", f"{wake:.6g}")])
    assert figure(output, "restart_ns") == pytest.approx(wake * 1e9, abs=0.22)
    assert figure(output, "restart_lag_deg") == pytest.approx(90, abs=1)
    assert figure(output, "restart_swing_v") == pytest.approx(0.5, abs=0.01)
    assert figure(output, "order_detect_ok") == 1
    assert figure(output, "order_start_ok") == 1


def test_restart_that_never_grows_fails(tmp_path):
    output = run(tmp_path, [param("wake_delay", "1u")])
    assert "restart_ns" not in output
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


def test_held_order_without_swing_fails_detection(tmp_path):
    # deliberate test bug: the injection ends 2 ns before the detector's window
    bench = planted(tmp_path, "alter @vhold[pwl] = [ 0 0 $&t_full 1 $&t_drop 1 $&t_fall 0 ]",
                    "let t_cut = t_drop - 2n\n"
                    "let t_cut_end = t_cut + 50p\n"
                    "alter @vhold[pwl] = [ 0 0 $&t_full 1 $&t_cut 1 $&t_cut_end 0 ]")
    output = run(tmp_path, bench=bench)
    assert figure(output, "reversed_swing_v") == pytest.approx(0.0005, abs=0.00002)
    assert figure(output, "order_detect_ok") == 0
    assert figure(output, "order_start_ok") == 1


def test_swapped_tanks_fail_both(tmp_path):
    swapped = [line.replace("bip    i_p", "bip    q_p").replace("bqp    q_p", "bqp    i_p")
               .replace("bin    i_n", "bin    q_n").replace("bqn    q_n", "bqn    i_n")
               for line in open(CASE).read().splitlines()]
    case = tmp_path / "swapped.sp"
    case.write_text("\n".join(swapped) + "\n")
    times = schedule()
    t_restart = times["t_drop"] + times["t_off"]
    output = decks.run(tmp_path, str(case), BENCH, [param("t_restart", f"{t_restart:.6g}")])
    assert figure(output, "reversed_lag_deg") == pytest.approx(90, abs=1)
    assert figure(output, "restart_lag_deg") == pytest.approx(270, abs=1)
    assert figure(output, "order_detect_ok") == 0
    assert figure(output, "order_start_ok") == 0

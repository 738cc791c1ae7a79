# ----------------------------------------------------------------------------
# test_qvco_mm_deck.py    known answers for the qvco_mm bench's measurements
# ----------------------------------------------------------------------------

import math
import os
import re

import pytest

import decks
from decks import figure, param

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "qvco_mm_ideal.sp")
BENCH = os.path.join(ROOT, "benches", "qvco_mm.sp")

# The case's law, f = 5.3 GHz - 32 MHz a code at 0.9 V, puts 4.8 GHz between
# codes 15 (4.820 GHz) and 16 (4.788 GHz), and 16 is the nearer.
F_LOCK = 4.788e9

QUADRATURE = ("quad_error_deg", "tank_error_deg", "buffer_skew_ps", "code_lock")
ORDER = ("reversed_start_ok", "order_low_when_reversed", "order_high_when_wanted")


# ------------------------------------------------------------------ runs ---

def run(tmp_path, lines=(), drop=()):
    return decks.run(tmp_path, CASE, BENCH, lines, drop)


def degrees(skew_ps, f=F_LOCK):
    return skew_ps * 1e-12 * f * 360


def printed(output, name):
    return re.search(rf"^{name}\s*=", output, flags=re.M) is not None


# ------------------------------------------------------------ quadrature ---

def test_lag_and_skew_read_their_values(tmp_path):
    output = run(tmp_path)
    assert figure(output, "code_lock") == 16
    assert figure(output, "f_lock_ghz") == pytest.approx(F_LOCK / 1e9, rel=1e-4)
    assert figure(output, "tank_error_deg") == pytest.approx(1.2, abs=0.01)
    assert figure(output, "buffer_skew_ps") == pytest.approx(0.6, abs=0.01)
    assert figure(output, "quad_error_deg") == pytest.approx(1.2 + degrees(0.6), abs=0.02)
    assert figure(output, "quad_change_deg") == pytest.approx(0, abs=0.03)


def test_negative_errors_keep_their_sign(tmp_path):
    output = run(tmp_path, [param("lag_wanted", 88.9), param("skew", "-1.1p")])
    assert figure(output, "tank_error_deg") == pytest.approx(-1.1, abs=0.01)
    assert figure(output, "buffer_skew_ps") == pytest.approx(-1.1, abs=0.01)
    assert figure(output, "quad_error_deg") == pytest.approx(-1.1 - degrees(1.1), abs=0.02)


def test_twice_the_skew_reads_twice(tmp_path):
    output = run(tmp_path, [param("lag_wanted", 90), param("skew", "1.2p")])
    assert figure(output, "tank_error_deg") == pytest.approx(0, abs=0.01)
    assert figure(output, "buffer_skew_ps") == pytest.approx(1.2, abs=0.01)
    assert figure(output, "quad_error_deg") == pytest.approx(degrees(1.2), abs=0.02)


def test_buffer_delay_over_a_period_drops_out(tmp_path):
    output = run(tmp_path, [param("delay", "260p")])
    assert figure(output, "buffer_skew_ps") == pytest.approx(0.6, abs=0.01)
    assert figure(output, "quad_error_deg") == pytest.approx(1.2 + degrees(0.6), abs=0.02)


def test_reversed_order_in_the_window_reads_180(tmp_path):
    output = run(tmp_path, [param("lag_wanted", 270), param("skew", 0)])
    assert figure(output, "tank_error_deg") == pytest.approx(180, abs=0.05)
    assert figure(output, "quad_error_deg") == pytest.approx(180, abs=0.05)


def test_code_follows_the_band_step(tmp_path):
    # With 36 MHz a code, 4.8 GHz lies between codes 13 (4.832) and 14 (4.796).
    output = run(tmp_path, [param("f_step", 36e6)])
    assert figure(output, "code_lock") == 14
    assert figure(output, "f_lock_ghz") == pytest.approx(4.796, rel=1e-4)


def test_nearer_lower_code_is_kept(tmp_path):
    # With 33 MHz a code, code 15 gives 4.805 GHz and code 16 4.772 GHz.
    output = run(tmp_path, [param("f_step", 33e6)])
    assert figure(output, "code_lock") == 15
    assert figure(output, "f_lock_ghz") == pytest.approx(4.805, rel=1e-4)


# ------------------------------------------------------- swing and levels ---

@pytest.mark.parametrize("swing_i, swing_q", [(0.45, 0.40), (0.40, 0.45)])
def test_swing_takes_the_smaller_tank_in_both_orders(tmp_path, swing_i, swing_q):
    output = run(tmp_path, [param("swing_i", swing_i), param("swing_q", swing_q)])
    assert figure(output, "tank_swing_min_v") == pytest.approx(0.40, abs=0.002)


@pytest.mark.parametrize("duty_i, duty_q", [(0.46, 0.53), (0.53, 0.46)])
def test_duty_of_both_clocks_in_both_orders(tmp_path, duty_i, duty_q):
    output = run(tmp_path, [param("duty_i", duty_i), param("duty_q", duty_q)])
    assert figure(output, "clk_duty_min_pct") == pytest.approx(46, abs=0.1)
    assert figure(output, "clk_duty_max_pct") == pytest.approx(53, abs=0.1)


@pytest.mark.parametrize("high_i, high_q", [(1.5, 1.85), (1.85, 1.5)])
def test_a_clock_short_of_the_top_rail_fails_levels(tmp_path, high_i, high_q):
    # The low level moves with the high one to keep the crossing at vdd/2.
    low_i, low_q = 1.8 - high_i, 1.8 - high_q
    output = run(tmp_path, [param("high_i", high_i), param("high_q", high_q),
                            param("low_i", low_i), param("low_q", low_q)])
    # The smooth edge stops at tanh(3) of its swing.
    assert figure(output, "clk_high_min_v") == pytest.approx(0.9 + 0.6 * 0.995, abs=0.005)
    assert figure(output, "clk_low_max_v") == pytest.approx(0.9 - 0.6 * 0.995, abs=0.005)
    assert figure(output, "clk_levels_ok") == 0
    assert figure(output, "half_swing_ok") == 1


def test_clocks_at_the_rails_pass_levels(tmp_path):
    output = run(tmp_path)
    assert figure(output, "clk_high_min_v") == pytest.approx(0.9 + 0.95 * 0.995, abs=0.005)
    assert figure(output, "clk_low_max_v") == pytest.approx(0.9 - 0.95 * 0.995, abs=0.005)
    assert figure(output, "clk_levels_ok") == 1


def test_half_swing_buffer_short_of_the_rails_fails(tmp_path):
    output = run(tmp_path, [param("high_half", 1.5), param("low_half", 0.3),
                            param("duty_half", 0.42)])
    # With 42% duty the smooth edge stops at tanh(3*(1 - cos(0.42*pi))).
    top = 0.9 + 0.6 * math.tanh(3 * (1 - math.cos(0.42 * math.pi)))
    assert figure(output, "half_swing_high_min_v") == pytest.approx(top, abs=0.005)
    assert figure(output, "half_swing_duty_pct") == pytest.approx(42, abs=0.1)
    assert figure(output, "half_swing_ok") == 0
    assert figure(output, "clk_levels_ok") == 1


@pytest.mark.parametrize("high_half, low_half", [(0.5, 0.4), (1.8, 1.6)])
def test_half_swing_buffer_that_never_toggles_fails_alone(tmp_path, high_half, low_half):
    output = run(tmp_path, [param("high_half", high_half), param("low_half", low_half)])
    assert figure(output, "half_swing_toggles") == 0
    assert figure(output, "half_swing_ok") == 0
    assert not printed(output, "half_swing_duty_pct")
    assert figure(output, "quad_error_deg") == pytest.approx(1.2 + degrees(0.6), abs=0.02)
    assert figure(output, "clk_levels_ok") == 1


# ------------------------------------------------------------------ order ---

# The order runs take 16 ps steps, so a swing reads up to 3% below its peak.

def test_reversed_start_then_restart_passes(tmp_path):
    output = run(tmp_path)
    assert figure(output, "reversed_lag_deg") == pytest.approx(270, abs=1)
    assert figure(output, "restart_lag_deg") == pytest.approx(90, abs=1)
    assert figure(output, "reversed_order_level") == pytest.approx(0, abs=0.01)
    assert figure(output, "restart_order_level") == pytest.approx(1, abs=0.01)
    assert figure(output, "restart_swing_v") == pytest.approx(0.96, abs=0.03)
    assert figure(output, "reversed_swing_v") == pytest.approx(0.9, abs=0.01)
    assert figure(output, "lock_order_level") == pytest.approx(1, abs=0.01)
    for name in ORDER:
        assert figure(output, name) == 1


@pytest.mark.parametrize("lag, start", [(108, 1), (72, 1), (112, 0), (68, 0)])
def test_restart_lag_inside_and_outside_the_tolerance(tmp_path, lag, start):
    output = run(tmp_path, [param("lag_restart", lag)])
    assert figure(output, "restart_lag_deg") == pytest.approx(lag, abs=1)
    assert figure(output, "reversed_start_ok") == start


@pytest.mark.parametrize("lag, start", [(288, 1), (252, 1), (292, 0), (248, 0)])
def test_reversed_lag_inside_and_outside_the_tolerance(tmp_path, lag, start):
    output = run(tmp_path, [param("lag_reversed", lag)])
    assert figure(output, "reversed_lag_deg") == pytest.approx(lag, abs=1)
    assert figure(output, "reversed_start_ok") == start


def test_restart_reads_at_13_ns_when_grown(tmp_path):
    output = run(tmp_path)
    assert figure(output, "restart_window_end_ns") == pytest.approx(13, abs=0.01)


def test_late_restart_runs_on_to_25_ns(tmp_path):
    output = run(tmp_path, [param("wake_restart", "15n")])
    assert figure(output, "restart_window_end_ns") == pytest.approx(25, abs=0.01)
    assert figure(output, "restart_swing_v") == pytest.approx(0.96, abs=0.03)
    assert figure(output, "reversed_start_ok") == 1


def test_restart_not_grown_by_25_ns_fails(tmp_path):
    output = run(tmp_path, [param("wake_restart", "30n")])
    assert figure(output, "restart_window_end_ns") == pytest.approx(25, abs=0.01)
    assert figure(output, "restart_swing_v") == pytest.approx(0.0096, abs=0.0005)
    assert figure(output, "reversed_start_ok") == 0


def test_restart_left_reversed_fails(tmp_path):
    output = run(tmp_path, [param("lag_restart", 270)])
    assert figure(output, "restart_lag_deg") == pytest.approx(270, abs=1)
    assert figure(output, "order_high_when_wanted") == 1
    assert figure(output, "reversed_start_ok") == 0


def test_kick_that_does_not_reverse_fails(tmp_path):
    output = run(tmp_path, [param("lag_reversed", 90)])
    assert figure(output, "reversed_lag_deg") == pytest.approx(90, abs=1)
    assert figure(output, "reversed_start_ok") == 0


def test_reversed_order_that_dies_out_fails(tmp_path):
    # A tail of 0.09 V keeps its lag, but is no reversed order to detect.
    output = run(tmp_path, [param("fade_reversed", 0.1)])
    assert figure(output, "reversed_lag_deg") == pytest.approx(270, abs=1)
    assert figure(output, "reversed_swing_v") == pytest.approx(0.09, abs=0.002)
    assert figure(output, "order_low_when_reversed") == 1
    assert figure(output, "reversed_start_ok") == 0


def test_detector_stuck_high_fails_its_low_report(tmp_path):
    output = run(tmp_path, [param("level_reversed", 1.8)])
    assert figure(output, "order_low_when_reversed") == 0
    assert figure(output, "order_high_when_wanted") == 1
    assert figure(output, "reversed_start_ok") == 0


def test_detector_stuck_low_fails_its_high_report(tmp_path):
    output = run(tmp_path, [param("level_restart", 0), param("level_wanted", 0)])
    assert figure(output, "order_low_when_reversed") == 1
    assert figure(output, "order_high_when_wanted") == 0
    assert figure(output, "lock_order_level") == pytest.approx(0, abs=0.01)
    assert figure(output, "reversed_start_ok") == 0


def test_restart_without_swing_fails(tmp_path):
    output = run(tmp_path, [param("swing_restart", 0.1)])
    assert figure(output, "restart_swing_v") == pytest.approx(0.2, abs=0.01)
    assert figure(output, "reversed_start_ok") == 0


# ------------------------------------------------------ mismatch samples ---

REVERSED = ("reversed_lag_deg", "reversed_order_level", "reversed_swing_v",
            "order_low_when_reversed", "reversed_start_ok")


def test_mismatch_sample_skips_the_reversed_start(tmp_path):
    output = run(tmp_path, [param("mc_mm_switch", 1)])
    assert figure(output, "quad_error_deg") == pytest.approx(1.2 + degrees(0.6), abs=0.02)
    assert figure(output, "restart_lag_deg") == pytest.approx(90, abs=1)
    assert figure(output, "order_high_when_wanted") == 1
    for name in REVERSED:
        assert not printed(output, name)


def test_mismatch_sample_still_reads_a_reversed_restart(tmp_path):
    output = run(tmp_path, [param("mc_mm_switch", 1), param("lag_restart", 270)])
    assert figure(output, "restart_lag_deg") == pytest.approx(270, abs=1)
    assert figure(output, "quad_error_deg") == pytest.approx(1.2 + degrees(0.6), abs=0.02)


def test_nominal_run_reads_a_failed_reversal(tmp_path):
    output = run(tmp_path, [param("mc_mm_switch", 0), param("lag_reversed", 90)])
    assert figure(output, "reversed_lag_deg") == pytest.approx(90, abs=1)
    assert figure(output, "reversed_start_ok") == 0


@pytest.mark.parametrize("flag", [0.5, 2, -1])
def test_garbled_mismatch_flag_prints_no_figures(tmp_path, flag):
    output = run(tmp_path, [param("mc_mm_switch", flag)])
    assert "error" in output.lower()
    for name in QUADRATURE + ORDER:
        assert not printed(output, name)


def test_missing_mismatch_flag_prints_no_figures(tmp_path):
    output = run(tmp_path, drop=["vmismatch"])
    assert "error" in output.lower()
    for name in QUADRATURE + ORDER:
        assert not printed(output, name)


# ---------------------------------------------------------------- missing ---

def test_missing_q_tank_prints_no_figures(tmp_path):
    output = run(tmp_path, drop=["bqp", "bqn"])
    assert "error" in output.lower()
    for name in QUADRATURE + ORDER:
        assert not printed(output, name)


def test_missing_q_clock_prints_no_figures(tmp_path):
    output = run(tmp_path, drop=["bclkq"])
    assert "error" in output.lower()
    for name in QUADRATURE + ORDER:
        assert not printed(output, name)


def test_q_clock_at_half_rate_prints_no_figures(tmp_path):
    output = run(tmp_path, [param("rate_q", 0.5)])
    assert "error" in output.lower()
    for name in QUADRATURE + ORDER:
        assert not printed(output, name)


def test_missing_half_swing_clock_prints_no_figures(tmp_path):
    output = run(tmp_path, drop=["bclkh"])
    assert "error" in output.lower()
    for name in QUADRATURE + ORDER:
        assert not printed(output, name)


def test_missing_detector_prints_no_figures(tmp_path):
    output = run(tmp_path, drop=["border"])
    assert "error" in output.lower()
    for name in QUADRATURE + ORDER:
        assert not printed(output, name)

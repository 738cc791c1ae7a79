# ----------------------------------------------------------------------------
# test_qvco_deck.py    known answers for the qvco bench's measurements
# ----------------------------------------------------------------------------

import math
import os

import pytest

import decks
from decks import figure, param

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "qvco_ideal.sp")
BENCH = os.path.join(ROOT, "benches", "qvco.sp")

# The case's law, f = 5.3 GHz - 32 MHz a code + 150 MHz/V from 0.9 V, puts
# 4.8 GHz between codes 15 (4.820 GHz) and 16 (4.788 GHz) at 0.9 V.
F_ZERO = 5.3e9
F_STEP = 32e6
KVCO = 150e6


def law(code, tune, kvco=KVCO):
    return F_ZERO - F_STEP * code + kvco * (tune - 0.9)


# ------------------------------------------------------------------ runs ---

def run(tmp_path, lines=(), drop=()):
    return decks.run(tmp_path, CASE, BENCH, lines, drop)


# ---------------------------------------------------------------- probe ---

@pytest.mark.parametrize("delay", [10, 20])
def test_probe_reads_the_delay_and_its_tangent(tmp_path, delay):
    output = run(tmp_path, [param("delay", delay)], drop=["bip"])
    assert figure(output, "dphi_deg") == pytest.approx(delay, abs=0.05)
    assert figure(output, "w2_over_w1_target") == pytest.approx(
        math.tan(math.radians(delay)), rel=0.005)


# ---------------------------------------------------------- band sweep ---

def test_bands_gain_and_quadrature(tmp_path):
    output = run(tmp_path)
    assert figure(output, "code_48") == 16
    assert figure(output, "f_mid_ghz") == pytest.approx(law(16, 0.9) / 1e9, rel=0.002)
    assert figure(output, "f_min_ghz") == pytest.approx(law(31, 0.47) / 1e9, rel=0.002)
    assert figure(output, "f_max_ghz") == pytest.approx(law(0, 1.33) / 1e9, rel=0.002)
    assert figure(output, "kvco_mhz_per_v") == pytest.approx(KVCO / 1e6, rel=0.02)
    tune48 = 0.9 + 0.43 * (4.8e9 - law(16, 0.9)) / (law(16, 1.33) - law(16, 0.9))
    assert figure(output, "vctrl_48_v") == pytest.approx(tune48, abs=0.005)
    assert figure(output, "quad_lag_deg") == pytest.approx(88, abs=0.5)
    assert figure(output, "amp_diff_v") == pytest.approx(0.9, abs=0.01)
    assert figure(output, "cm_v") == pytest.approx(1.0, abs=0.01)
    assert figure(output, "i_ma") == pytest.approx(3.6, rel=0.01)


def test_twice_the_gain_reads_twice(tmp_path):
    output = run(tmp_path, [param("kvco", 300e6)])
    assert figure(output, "kvco_mhz_per_v") == pytest.approx(300, rel=0.02)


def test_reversed_order_reads_negative(tmp_path):
    output = run(tmp_path, [param("lag", 272)])
    assert figure(output, "quad_lag_deg") == pytest.approx(-88, abs=0.5)


def test_code_follows_the_band_step(tmp_path):
    # With 36 MHz a code, 4.8 GHz lies between codes 13 (4.832) and 14 (4.796).
    output = run(tmp_path, [param("f_step", 36e6)])
    assert figure(output, "code_48") == 14


@pytest.mark.parametrize("f_zero", [4.95e9, 5.00e9])
def test_lowest_band_below_4_44_ghz_counts_at_any_phase(tmp_path, f_zero):
    # Code 31 at 0.47 V then runs at 3.89 and 3.94 GHz, where a 0.9 ns
    # window holds four rises only at some phases.
    output = run(tmp_path, [param("f_zero", f_zero)])
    assert "error" not in output
    lowest = f_zero - F_STEP * 31 + KVCO * (0.47 - 0.9)
    assert figure(output, "f_min_ghz") == pytest.approx(lowest / 1e9, rel=0.002)


# ---------------------------------------------------------- node range ---

@pytest.mark.parametrize("first", [1, 0])
def test_range_takes_the_worst_node_in_both_orders(tmp_path, first):
    output = run(tmp_path, [param("high_first", first), param("low_first", first)])
    assert figure(output, "vmax_v") == pytest.approx(1.9, abs=0.01)
    assert figure(output, "vmin_v") == pytest.approx(-0.3, abs=0.01)


# ------------------------------------------------------------- missing ---

def test_missing_q_prints_no_figures(tmp_path):
    output = run(tmp_path, drop=["bqp", "bqn"])
    assert "error" in output
    assert "quad_lag_deg" not in output
    assert "f_mid_ghz" not in output


def test_missing_i_prints_no_figures(tmp_path):
    output = run(tmp_path, drop=["bip"])
    assert "error" in output
    assert "code_48" not in output


# ------------------------------------------------------------- start-up ---

def test_startup_of_a_swing_there_from_the_start(tmp_path):
    output = run(tmp_path)
    assert figure(output, "swing_5ns_v") == pytest.approx(0.9, abs=0.01)
    assert figure(output, "startup_ns") == 0


@pytest.mark.parametrize("ramp, swing_5ns, first, last", [(4e-9, 0.9, 2.9, 3.5),
                                                         (8e-9, 0.5625, 3.7, 4.3)])
def test_startup_reads_when_the_swing_first_holds_80_percent(tmp_path, ramp, swing_5ns, first, last):
    # The swing grows in a straight line to its full 0.9 V over ramp, so its
    # windows of 0.25 ns pass 80% of the swing at 5 ns near 0.8 of the way
    # there, within a window.
    output = run(tmp_path, [param("ramp", ramp)])
    assert figure(output, "swing_5ns_v") == pytest.approx(swing_5ns, abs=0.02)
    assert first <= figure(output, "startup_ns") <= last
    assert figure(output, "amp_diff_v") == pytest.approx(0.9, abs=0.01)

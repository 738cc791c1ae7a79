# ----------------------------------------------------------------------------
# test_bank_deck.py    known answers for the band bank bench's measurements
# ----------------------------------------------------------------------------

import os

import pytest

import decks
from decks import figure, param

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "bank_ideal.sp")
BENCH = os.path.join(ROOT, "benches", "cap_bank.sp")

# The case's bank has 150 fF at code 0 and steps of 5 fF times s_m into
# code m, all 1 unless a test plants another.
FIXED = 150
UNIT = 5


def expected(steps):
    """Largest deviation from the mean step, in LSB, and its lower code."""
    mean = sum(steps) / len(steps)
    errors = [abs(step - mean) / mean for step in steps]
    worst = max(errors)
    return worst, errors.index(worst), mean


def planted(changes):
    steps = [1.0] * 31
    for code, value in changes.items():
        steps[code - 1] = value
    return steps


# ------------------------------------------------------------------ runs ---

def run(tmp_path, lines=(), drop=(), swap=()):
    return decks.run(tmp_path, CASE, BENCH, lines, drop, swap, whole_name=True)


# ----------------------------------------------------------- even steps ---

def test_even_steps_read_no_error(tmp_path):
    output = run(tmp_path)
    assert figure(output, "dnl_max_lsb") == pytest.approx(0, abs=1e-3)
    assert figure(output, "lsb_ff") == pytest.approx(UNIT, rel=1e-3)
    assert figure(output, "range_ff") == pytest.approx(31 * UNIT, rel=1e-3)
    assert figure(output, "c0_ff") == pytest.approx(FIXED, rel=1e-3)
    assert figure(output, "c31_ff") == pytest.approx(FIXED + 31 * UNIT, rel=1e-3)


def test_twice_the_unit_reads_twice(tmp_path):
    output = run(tmp_path, [param("unit", "10f")])
    assert figure(output, "lsb_ff") == pytest.approx(2 * UNIT, rel=1e-3)
    assert figure(output, "range_ff") == pytest.approx(62 * UNIT, rel=1e-3)


# -------------------------------------------------------- planted steps ---

def test_heavy_top_bit_is_found_at_its_code(tmp_path):
    # The step from 15 to 16 is 1.8 units, 0.755 LSB above the mean of 1.026.
    output = run(tmp_path, [param("s16", 1.8)])
    worst, code, mean = expected(planted({16: 1.8}))
    assert worst == pytest.approx(0.7547, abs=1e-4)
    assert figure(output, "dnl_max_lsb") == pytest.approx(worst, abs=2e-3)
    assert figure(output, "worst_code") == 15
    assert figure(output, "lsb_ff") == pytest.approx(UNIT * mean, rel=1e-3)


def test_short_step_counts_as_much_as_a_long_one(tmp_path):
    # A step of 0.4 units sits 0.6 below the mean, so its sign is dropped.
    output = run(tmp_path, [param("s9", 0.4)])
    worst, code, mean = expected(planted({9: 0.4}))
    assert figure(output, "dnl_max_lsb") == pytest.approx(worst, abs=2e-3)
    assert figure(output, "worst_code") == 8


@pytest.mark.parametrize("low, high, code", [(1.6, 1.3, 3), (1.3, 1.6, 19)])
def test_worst_step_in_both_orders(tmp_path, low, high, code):
    output = run(tmp_path, [param("s4", low), param("s20", high)])
    worst, found, mean = expected(planted({4: low, 20: high}))
    assert found == code
    assert figure(output, "dnl_max_lsb") == pytest.approx(worst, abs=2e-3)
    assert figure(output, "worst_code") == code


# ------------------------------------------------------------- missing ---

def test_missing_drive_prints_no_figures(tmp_path):
    output = run(tmp_path, drop=["vn"])
    assert "error" in output
    assert "dnl_max_lsb" not in output


def test_bits_that_move_nothing_print_no_figures(tmp_path):
    output = run(tmp_path, swap=[("bcode  setting 0 v =", "bcode  setting 0 v = 0*")])
    assert "error" in output
    assert "dnl_max_lsb" not in output


def test_falling_capacitance_prints_no_figures(tmp_path):
    output = run(tmp_path, [param("unit", "-1f")])
    assert "error" in output
    assert "dnl_max_lsb" not in output

# ----------------------------------------------------------------------------
# test_loop.py    checks of the loop bench's helpers
# ----------------------------------------------------------------------------

import os

import numpy as np
import pytest

import loop
from measure import MeasureError


def test_preset_near_the_fit_passes():
    loop.check_preset(0.82, 0.85)
    loop.check_preset(0.82, 0.75)


@pytest.mark.parametrize("vlock", [0.93, 0.71])
def test_preset_far_from_the_fit_fails_either_side(vlock):
    with pytest.raises(MeasureError, match="stale preset"):
        loop.check_preset(0.82, vlock)


@pytest.mark.parametrize("preset, vlock", [(0.45, 0.42), (1.35, 1.38)])
def test_lock_outside_the_usable_range_fails(preset, vlock):
    with pytest.raises(MeasureError, match="usable range"):
        loop.check_preset(preset, vlock)


def ringing(envelope):
    time = np.arange(0, 20e-9, 1 / (4.8e9 * 50))
    return time, envelope(time) * np.sin(2 * np.pi * 4.8e9 * time)


def test_running_tank_passes():
    time, wave = ringing(lambda t: 0.6 + 0 * t)
    loop.check_running(time, wave, 5e-9, 11e-9)
    loop.check_running(time, wave, 14e-9, 20e-9)


def test_tank_that_dies_out_fails():
    time, wave = ringing(lambda t: 0.6 * np.exp(-t / 1.5e-9))
    loop.check_running(time, wave, 0, 4e-9)
    with pytest.raises(MeasureError, match="oscillator has stopped"):
        loop.check_running(time, wave, 14e-9, 20e-9)


def test_window_without_samples_fails():
    time, wave = ringing(lambda t: 0.6 + 0 * t)
    with pytest.raises(MeasureError, match="no samples"):
        loop.check_running(time, wave, 30e-9, 40e-9)


# ------------------------------------------------------- divider nodes ---

CASES = os.path.join(os.path.dirname(__file__), "cases")


def nested():
    return loop.subcircuits(open(os.path.join(CASES, "nodes_nested.spice")).read())


def test_nodes_of_nested_cells_in_order():
    assert loop.internal_nodes(nested(), "top") == [
        "xfirst.inner", "middle", "spare", "xsecond.inner"]


def test_first_definition_is_kept():
    assert loop.internal_nodes(nested(), "leaf") == ["inner"]


def test_nodes_an_instance_connects_inside_its_cell():
    assert loop.instance_nodes(nested(), "top", "xsecond") == ["middle"]
    assert loop.instance_nodes(nested(), "top", "xfirst") == ["middle"]


def test_missing_instance_fails():
    with pytest.raises(MeasureError, match="no instance xthird in top"):
        loop.instance_nodes(nested(), "top", "xthird")


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit divider"):
        loop.internal_nodes(nested(), "divider")


def test_element_not_understood_fails():
    cells = loop.subcircuits(".subckt odd a b\nK1 la lb 0.5\n.ends odd\n")
    with pytest.raises(MeasureError, match="not understood"):
        loop.internal_nodes(cells, "odd")


# -------------------------------------------------------- locked start ---

F_LOW = 4.79e9


def tank(phase=0.0):
    """An inductive voltage whose falling crossings come at (k + 0.25) / F_LOW + phase."""
    time = np.arange(0, 12e-9, 1 / (F_LOW * 200))
    return time, np.cos(2 * np.pi * F_LOW * (time - phase))


def test_start_at_the_last_peak_with_the_count_left():
    time, inductive = tank()
    feedback = np.array([0.5e-9, 0.5e-9 + loop.RATIO / F_LOW])
    start = loop.locked_start(time, inductive, feedback, {"node": time * 1e9}, 11e-9, F_LOW)
    peaks = (np.arange(60) + 0.25) / F_LOW
    instant = peaks[peaks < 11e-9 - 1 / F_LOW][-1]
    assert start["instant"] == pytest.approx(instant, abs=1e-14)
    left = loop.RATIO - (instant - feedback[1]) * F_LOW
    assert start["first_feedback"] == pytest.approx(left / loop.TARGET_HZ, rel=1e-6)
    assert start["ic"]["node"] == pytest.approx(instant * 1e9, rel=1e-6)


def test_start_takes_falling_crossings_only():
    time, inductive = tank()
    feedback = np.array([7.2e-9])
    inverted = loop.locked_start(time, -inductive, feedback, {}, 11e-9, F_LOW)["instant"]
    peaks = (np.arange(60) + 0.75) / F_LOW
    assert inverted == pytest.approx(peaks[peaks < 11e-9 - 1 / F_LOW][-1], abs=1e-14)


def test_start_without_a_feedback_edge_before_fails():
    time, inductive = tank()
    with pytest.raises(MeasureError, match="no feedback edge"):
        loop.locked_start(time, inductive, np.array([11.5e-9]), {}, 11e-9, F_LOW)


def test_start_after_a_missed_count_fails():
    time, inductive = tank()
    with pytest.raises(MeasureError, match="not a steady count"):
        loop.locked_start(time, inductive, np.array([0.5e-9]), {}, 11e-9, F_LOW)


def test_start_without_a_peak_fails():
    time = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(MeasureError, match="no coil-current peak"):
        loop.locked_start(time, 0 * time + 0.3, np.array([0.5e-9]), {}, 11e-9, F_LOW)

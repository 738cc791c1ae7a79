# ----------------------------------------------------------------------------
# test_loop.py    preset check of the loop bench
# ----------------------------------------------------------------------------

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

# ----------------------------------------------------------------------------
# test_loop.py    preset check of the loop bench
# ----------------------------------------------------------------------------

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

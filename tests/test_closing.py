# ----------------------------------------------------------------------------
# test_closing.py    known answers for the settling run's figures
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

import closing
from measure import MeasureError

CASE   = os.path.join(os.path.dirname(__file__), "cases", "closing_known.sp")
PERIOD = 1 / 150e6
FIRST  = 6e-9


def error(t, step, final, tau):
    return final + (step - final) * math.exp(-(t - FIRST) / tau)


def simulate(tmp_path, name, step, final=10e-12, tau=150e-9, drop=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = open(CASE).read()
    deck = deck.replace(".param step   = 500p", f".param step   = {step:.6g}")
    deck = deck.replace(".param final  = 10p", f".param final  = {final:.6g}")
    deck = deck.replace(".param tau    = 150n", f".param tau    = {tau:.6g}")
    raw = tmp_path / name
    deck = deck.replace("$outfile", str(raw))
    if drop:
        deck = deck.replace(f" {drop}", "")
    path = tmp_path / "case.sp"
    path.write_text(deck)
    subprocess.run(["ngspice", "-b", str(path)], check=True, capture_output=True, timeout=300)
    return raw


def runs(tmp_path, final=10e-12, tau=150e-9, drop=None):
    """A phase-step run of 500 ps and a run started 5 ps from its final error."""
    simulate(tmp_path, closing.STEP_RAW, 500e-12, final, tau)
    return simulate(tmp_path, "closing.raw", final + 5e-12, final, tau, drop)


def expected(step, final, tau, count=150, cycles=10):
    """Feedback less reference edge for each cycle, and the change of the last mean."""
    errors = []
    for edge in FIRST + PERIOD * np.arange(count):
        crossing = edge
        for _ in range(8):
            crossing = edge + error(crossing, step, final, tau)
        errors.append(crossing - edge)
    errors = np.array(errors)
    return errors, errors[-cycles:].mean() - errors[-2 * cycles:-cycles].mean()


# ----------------------------------------------------------------- figures ---

@pytest.mark.parametrize("final", [10e-12, -12e-12])
def test_settled_error_and_sign(tmp_path, final):
    step = closing.settling(runs(tmp_path, final), 1.8)
    stepped, _ = expected(500e-12, final, 150e-9)
    errors, change = expected(final + 5e-12, final, 150e-9, len(step["errors"]))
    assert step["step"] == pytest.approx(stepped[0], abs=0.2e-12)
    assert step["sign"] == 1
    assert step["settle"] == pytest.approx(final, abs=0.2e-12)
    assert step["change"] == pytest.approx(change, abs=0.05e-12)
    assert step["vctrl"] == pytest.approx(0.85, abs=1e-4)
    assert len(step["errors"]) >= 150


def test_change_of_a_slow_tail(tmp_path):
    simulate(tmp_path, closing.STEP_RAW, 500e-12, tau=400e-9)
    step = closing.settling(simulate(tmp_path, "closing.raw", 210e-12, tau=400e-9), 1.8)
    errors, change = expected(210e-12, 10e-12, 400e-9, len(step["errors"]))
    assert change < -1e-12
    assert step["change"] == pytest.approx(change, rel=0.05)
    assert step["settle"] == pytest.approx(errors[-10:].mean(), abs=0.2e-12)


def test_change_known_series():
    errors = np.concatenate([np.full(20, 7e-12), np.full(10, 3e-12), np.full(10, 5e-12)])
    assert closing.change(errors, 10) == pytest.approx(2e-12)
    falling = np.concatenate([np.full(20, 7e-12), np.full(10, 5e-12), np.full(10, 3e-12)])
    assert closing.change(falling, 10) == pytest.approx(-2e-12)
    with pytest.raises(MeasureError):
        closing.change(errors[:15], 10)


def test_missing_control_voltage_fails(tmp_path):
    raw = runs(tmp_path, drop="v(vctrl)")
    with pytest.raises(MeasureError):
        closing.settling(raw, 1.8)


def test_missing_step_run_fails(tmp_path):
    raw = simulate(tmp_path, "closing.raw", 15e-12)
    with pytest.raises(MeasureError):
        closing.settling(raw, 1.8)

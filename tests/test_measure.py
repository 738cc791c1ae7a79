# ----------------------------------------------------------------------------
# test_measure.py    known answers for the waveform measurements
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 1.0 / 150e6


# ------------------------------------------------------------- raw files ---

def simulate(tmp_path, kind):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = open(os.path.join(CASES, "rc_pulse.sp")).read()
    raw = tmp_path / f"rc_{kind}.raw"
    setting = "set filetype=ascii" if kind == "ascii" else "set filetype=binary"
    deck = deck.replace(".control", f".control\n{setting}\nset outfile={raw}")
    path = tmp_path / "deck.sp"
    path.write_text(deck.replace("$outfile", str(raw)))
    subprocess.run(["ngspice", "-b", str(path)], check=True, capture_output=True)
    return raw


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_raw_edges_of_known_square_wave(tmp_path, kind):
    waves = measure.read_raw(simulate(tmp_path, kind), ["time", "v(a)", "v(b)"])
    rising = measure.crossings(waves["time"], waves["v(a)"], 0.9)
    falling = measure.crossings(waves["time"], waves["v(a)"], 0.9, rising=False)
    assert len(rising) == 10
    assert rising[0] == pytest.approx(0.25e-9, abs=2e-12)
    assert falling[0] == pytest.approx(0.75e-9, abs=2e-12)
    assert measure.frequency(rising) == pytest.approx(1e9, rel=1e-4)


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "none.raw")


def test_raw_truncated_file_fails(tmp_path):
    raw = simulate(tmp_path, "binary")
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) - 100])
    with pytest.raises(MeasureError):
        measure.read_raw(raw)


def test_raw_garbled_ascii_fails(tmp_path):
    raw = simulate(tmp_path, "ascii")
    text = raw.read_text().replace("e-0", "x-0", 5)
    raw.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_raw(raw)


def test_raw_missing_vector_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(simulate(tmp_path, "binary"), ["v(nowhere)"])


# ----------------------------------------------------------------- edges ---

def test_crossings_of_sine_and_direction():
    time = np.linspace(0, 10e-9, 5001)
    value = np.sin(2 * np.pi * 1e9 * time)
    rising = measure.crossings(time, value, 0.0)
    falling = measure.crossings(time, value, 0.0, rising=False)
    assert rising[0] == pytest.approx(1e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_crossings_reject_bad_time():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 1, 2], [0, 1, 0, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0], [0], 0.5)


# ----------------------------------------------------------- loop figures ---

def test_phase_error_sign_and_size():
    reference = np.arange(20) * PERIOD
    feedback = reference + 300e-12
    assert np.allclose(measure.phase_errors(reference, feedback, PERIOD), 300e-12)
    assert np.allclose(measure.phase_errors(feedback, reference, PERIOD), -300e-12)


def test_phase_error_stops_at_slip():
    reference = np.arange(20) * PERIOD
    feedback = np.concatenate([reference[:5] + 1e-10, reference[5:] + 0.6 * PERIOD])
    assert len(measure.phase_errors(reference, feedback, PERIOD)) == 5


def test_settled_mean_and_drift():
    errors = np.concatenate([np.full(30, 400e-12), np.linspace(20e-12, 30e-12, 10)])
    mean, drift = measure.settled(errors)
    assert mean == pytest.approx(25e-12)
    assert drift == pytest.approx(10e-12)
    with pytest.raises(MeasureError):
        measure.settled(errors[:5])


def test_count_error_exact_and_off():
    reference = np.arange(21) * PERIOD
    locked = np.arange(32 * 22) * PERIOD / 32 + 1e-12
    fast = np.arange(33 * 22) * PERIOD / 33 + 1e-12
    half = np.arange(16 * 22) * PERIOD / 16 + 1e-12
    assert measure.count_error(reference, locked, 32) == 0
    assert measure.count_error(reference, fast, 32) == 1
    assert measure.count_error(reference, half, 32) == -16
    assert measure.cycles_per_reference(reference, fast) == pytest.approx(33)
    with pytest.raises(MeasureError):
        measure.count_error(reference, locked[:100], 32)


def test_count_error_ignores_a_phase_correction():
    reference = np.arange(21) * PERIOD
    drift = np.linspace(0, 100e-12, 32 * 22)
    moving = np.arange(32 * 22) * PERIOD / 32 - drift + 1e-12
    assert measure.count_error(reference, moving, 32) == 0
    assert measure.cycles_per_reference(reference, moving) > 32


def test_correction_sign():
    decaying = 500e-12 * np.exp(-np.arange(20) / 8)
    rising = 0.8 + 0.05 * (1 - np.exp(-np.arange(20) / 4))
    falling = 1.6 - rising
    assert measure.correction_sign(decaying, rising) == 1
    assert measure.correction_sign(-decaying, falling) == 1
    assert measure.correction_sign(decaying, falling) == 0
    assert measure.correction_sign(500e-12 * np.exp(np.arange(20) / 8), rising) == 0
    assert measure.correction_sign(np.full(20, 500e-12), np.full(20, 0.8)) == 0
    with pytest.raises(MeasureError):
        measure.correction_sign(np.full(20, 10e-12), rising)


def test_correction_sign_survives_an_early_dip():
    errors = np.array([68, 94, 95, 83, 70, 51, 35, 16, 1, -15, -27, -40]) * 1e-12
    control = np.array([0.749, 0.739, 0.784, 0.801, 0.812, 0.819, 0.815, 0.815,
                        0.812, 0.801, 0.794, 0.792])
    assert measure.correction_sign(errors, control) == 1


def test_average_of_known_waveform():
    time = np.linspace(0, 1e-6, 1001)
    value = np.where(time < 0.5e-6, 1.0, 3.0)
    assert measure.average(time, value, 0, 1e-6) == pytest.approx(2.0, rel=2e-3)
    assert measure.average(time, value, 0.6e-6, 0.9e-6) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        measure.average(time, value, 2e-6, 3e-6)


def test_step_response_of_decaying_error():
    reference = np.arange(1, 60) * PERIOD
    error = 500e-12 * np.exp(-np.arange(59) / 10) + 20e-12
    feedback = reference + error
    control = (reference, 0.8 + 0.05 * (1 - np.exp(-np.arange(59) / 10)))
    result = measure.step_response(reference, feedback, PERIOD, control)
    assert result["step"] == pytest.approx(520e-12)
    assert result["settle"] == pytest.approx(20e-12, abs=3e-12)
    assert result["sign"] == 1
    assert len(result["errors"]) == 59


def test_step_response_fails_on_slip():
    reference = np.arange(1, 60) * PERIOD
    feedback = reference + np.linspace(0, 2 * PERIOD, 59)
    with pytest.raises(MeasureError):
        measure.step_response(reference, feedback, PERIOD, (reference, reference * 0))


STEP = 300e-12
DECAY = STEP * np.exp(-np.arange(11) / 3)


def test_agreement_of_equal_series_is_zero():
    assert measure.agreement_pct(DECAY, DECAY.copy(), STEP) == 0.0


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_agreement_of_known_difference_both_orders(sign):
    model = DECAY.copy()
    model[4] += sign * 30e-12
    model[7] -= sign * 12e-12
    assert measure.agreement_pct(model, DECAY, STEP) == pytest.approx(10.0)
    assert measure.agreement_pct(DECAY, model, STEP) == pytest.approx(10.0)
    assert measure.agreement_pct(model, DECAY, -STEP) == pytest.approx(10.0)


def test_agreement_catches_a_factor_two():
    assert measure.agreement_pct(2 * DECAY, DECAY, STEP) == pytest.approx(100.0)
    # a loop gain of 2 halves the decay time
    faster = STEP * np.exp(-2 * np.arange(11) / 3)
    assert measure.agreement_pct(faster, DECAY, STEP) > 20.0


def test_agreement_fails_on_bad_input():
    garbled = DECAY.copy()
    garbled[3] = np.nan
    for model, transistor, step in [(DECAY[:10], DECAY, STEP), (DECAY, DECAY[:10], STEP),
                                    (DECAY, DECAY, 0.0), (DECAY, DECAY, float("nan")),
                                    (garbled, DECAY, STEP), (DECAY, garbled, STEP),
                                    ([], [], STEP)]:
        with pytest.raises(MeasureError):
            measure.agreement_pct(model, transistor, step)


def test_quadrature_lag_both_orders():
    period = 1 / 4.8e9
    first = np.arange(200) * period
    lagging = first + period / 4 + 1e-12
    leading = first - period / 4
    assert measure.quadrature_lag(first, lagging, 10 * period, 100 * period) == pytest.approx(90 + 360 * 4.8e9 * 1e-12, abs=1e-6)
    assert measure.quadrature_lag(first, leading, 10 * period, 100 * period) == pytest.approx(270, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.quadrature_lag(first, lagging, 300 * period, 400 * period)


# ------------------------------------------------------------- kit cells ---

def test_kit_cell_is_read_whole():
    buffer = measure.kit_subcircuits(["sky130_fd_sc_hd__buf_2"])[0]
    assert buffer.startswith(".subckt sky130_fd_sc_hd__buf_2 ")
    assert buffer.rstrip().endswith(".ends")
    assert buffer.count(".subckt") == 1


def test_missing_kit_cell_fails():
    with pytest.raises(MeasureError):
        measure.kit_subcircuits(["nokit_buf_1"])

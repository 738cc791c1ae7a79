# ----------------------------------------------------------------------------
# test_blocks_loop.py    known answers for the loop block measurements
# ----------------------------------------------------------------------------

import math
import os

import numpy as np
import pytest

import blocks_loop
from blocks_loop import (OFFSET_SMALL, OFFSET_STEP, compliance, divider_check, divider_delay,
                         filter_response, fit_filter, fourier_amplitude, hold_park,
                         offset_from_charges, pulse_widths, read_table, settling_time, spur_dbc)
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
REFERENCE = 150e6
PERIOD = 1 / REFERENCE


# --------------------------------------------------------------- Fourier ---

def uneven_grid(stop, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate([[0.0], np.cumsum(steps) / np.sum(steps) * stop])


@pytest.mark.parametrize("phase", [0.0, 1.1, 2.7])
def test_fourier_amplitude_of_known_ripple(phase):
    t = uneven_grid(20 * PERIOD, 8000)
    ripple = 1.3e-3 * np.cos(2 * np.pi * REFERENCE * t + phase)
    harmonic = 0.9e-3 * np.cos(4 * np.pi * REFERENCE * t)
    drift = 0.8 + 2e4 * t
    amplitude = fourier_amplitude(t, ripple + harmonic + drift, REFERENCE, 12)
    assert amplitude == pytest.approx(1.3e-3, rel=0.01)


def test_fourier_amplitude_reads_zero_without_ripple():
    t = uneven_grid(20 * PERIOD, 4000)
    assert fourier_amplitude(t, 0.8 + 5e4 * t, REFERENCE, 12) < 1e-8


def test_fourier_amplitude_needs_whole_window():
    t = np.linspace(0, 5 * PERIOD, 500)
    with pytest.raises(MeasureError):
        fourier_amplitude(t, np.sin(2 * np.pi * REFERENCE * t), REFERENCE, 12)


# ------------------------------------------------------------------ spur ---

def test_spur_formula_known_answer():
    # 150 MHz/V times 1 mV is 150 kHz of deviation, an index of 1e-3
    assert spur_dbc(150e6, 1e-3, REFERENCE) == pytest.approx(-66.02, abs=0.01)


def test_spur_formula_against_fm_spectrum():
    kvco, ripple = 200e6, 3e-3
    beta = kvco * ripple / REFERENCE
    rate = 64 * REFERENCE
    t = np.arange(4096) / rate
    carrier = 8 * REFERENCE
    signal = np.cos(2 * np.pi * carrier * t + beta * np.sin(2 * np.pi * REFERENCE * t))
    spectrum = np.abs(np.fft.rfft(signal))
    bin_hz = rate / t.size
    centre = int(round(carrier / bin_hz))
    side = int(round((carrier + REFERENCE) / bin_hz))
    measured = 20 * math.log10(spectrum[side] / spectrum[centre])
    assert spur_dbc(kvco, ripple, REFERENCE) == pytest.approx(measured, abs=0.05)


@pytest.mark.parametrize("kvco, ripple", [(0, 1e-3), (150e6, 0), (-150e6, 1e-3)])
def test_spur_formula_rejects_empty_input(kvco, ripple):
    with pytest.raises(MeasureError):
        spur_dbc(kvco, ripple, REFERENCE)


# ---------------------------------------------------------- filter fit ---

KNOWN = [10.2e3, 51e-12, 0.41e-12, 5.3e3, 0.17e-12]


def synthetic_filter(values, cload):
    f = np.logspace(4, 9, 51)
    impedance, transfer = filter_response(f, *values[:4], values[4] + cload)
    return f, impedance, transfer


def test_filter_fit_recovers_known_values():
    f, impedance, transfer = synthetic_filter(KNOWN, 0.8e-12)
    start = blocks_loop.design_filter()
    fitted, residual = fit_filter(f, impedance, transfer, start, 0.8e-12)
    got = [fitted[key] for key in ["r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"]]
    assert got == pytest.approx(KNOWN, rel=1e-3)
    assert residual < 1e-4


def test_filter_fit_reports_residual_of_wrong_model():
    f, impedance, transfer = synthetic_filter(KNOWN, 0.8e-12)
    bent = impedance * (1 + 0.05 * np.sin(np.log(f)))
    _, residual = fit_filter(f, bent, transfer, KNOWN, 0.8e-12)
    assert residual > 5e-3


def test_filter_fit_rejects_garbled_table():
    f, impedance, transfer = synthetic_filter(KNOWN, 0.8e-12)
    impedance[5] = np.nan
    with pytest.raises(MeasureError):
        fit_filter(f, impedance, transfer, KNOWN, 0.8e-12)
    with pytest.raises(MeasureError):
        fit_filter(f, impedance[:-3], transfer, KNOWN, 0.8e-12)


# ---------------------------------------------------------- compliance ---

def pump_currents(up_knee, down_knee):
    """UP falls linearly above its knee, DN below its knee, 200 uA between."""
    vout = np.linspace(0, 1.8, 181)
    up = 200e-6 * np.clip(1 - (vout - up_knee) / 0.2, 0, 1)
    up[vout < up_knee] = 200e-6
    down = 200e-6 * np.clip(1 - (down_knee - vout) / 0.2, 0, 1)
    down[vout > down_knee] = 200e-6
    return vout, up, down


def test_compliance_known_ends():
    vout, up, down = pump_currents(1.5, 0.3)
    low, high = compliance(vout, up, down, 0.9)
    # 10% off at 0.02 V past each knee
    assert low == pytest.approx(0.28, abs=1e-3)
    assert high == pytest.approx(1.52, abs=1e-3)


@pytest.mark.parametrize("knees", [(1.40, 1.60), (1.60, 1.40)])
def test_compliance_takes_worse_current_in_either_order(knees):
    vout = np.linspace(0, 1.8, 181)
    first, second = knees
    up = 200e-6 * np.where(vout > first, np.clip(1 - (vout - first) / 0.2, 0, 1), 1)
    down = 200e-6 * np.where(vout > second, np.clip(1 - (vout - second) / 0.2, 0, 1), 1)
    low, high = compliance(vout, up, down, 0.9)
    assert high == pytest.approx(1.42, abs=1e-3)
    assert low == 0.0


def test_compliance_counts_a_rising_current():
    vout, up, down = pump_currents(1.7, 0.1)
    up = up * np.where(vout > 1.2, 1 + (vout - 1.2), 1)
    low, high = compliance(vout, up, down, 0.9)
    assert high == pytest.approx(1.3, abs=1e-3)


def test_compliance_rejects_bad_sweeps():
    vout, up, down = pump_currents(1.5, 0.3)
    with pytest.raises(MeasureError):
        compliance(vout, up, down, 2.0)
    with pytest.raises(MeasureError):
        compliance(vout[::-1], up, down, 0.9)
    with pytest.raises(MeasureError):
        compliance(vout, up * 0, down, 0.9)
    with pytest.raises(MeasureError):
        compliance(vout, up[:-1], down, 0.9)


# --------------------------------------------------------- pulse widths ---

def pulse(t, start, width, edge=20e-12):
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - start - width) / edge, 0, 1)
    return 1.8 * (rise - fall)


@pytest.mark.parametrize("up_first", [True, False])
def test_pulse_widths_known_answer(up_first):
    t = np.linspace(0, 3 * PERIOD, 30001)
    lead, lag = 1e-9, 1.03e-9
    up_start, down_start = (lead, lag) if up_first else (lag, lead)
    reset = 1.33e-9
    up = sum(pulse(t, up_start + k * PERIOD, reset - up_start) for k in range(3))
    down = sum(pulse(t, down_start + k * PERIOD, reset - down_start) for k in range(3))
    windows = [(k * PERIOD, (k + 1) * PERIOD) for k in range(3)]
    rows = pulse_widths(t, up, down, 0.9, windows)
    assert rows[:, 0] == pytest.approx(reset - up_start, abs=1e-12)
    assert rows[:, 1] == pytest.approx(reset - down_start, abs=1e-12)
    assert rows[:, 2] == pytest.approx(reset - lag, abs=1e-12)
    assert rows[:, 3] == pytest.approx(reset - lead, abs=1e-12)


def test_pulse_widths_fail_on_missing_pulse():
    t = np.linspace(0, 2 * PERIOD, 20001)
    up = pulse(t, 1e-9, 0.3e-9) + pulse(t, 1e-9 + PERIOD, 0.3e-9)
    down = pulse(t, 1e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        pulse_widths(t, up, down, 0.9, [(0, PERIOD), (PERIOD, 2 * PERIOD)])


# ------------------------------------------------------- offset reading ---

def charges_for(plan, up, down, offset, dead=0.0):
    """Net charge against the edge offset, with its kink where the edges meet.

    With both outputs firing every cycle, the charge rises with the UP current
    while the feedback is late and with the DN current while it is early. The
    charge is zero at offset, and a dead zone takes up to dead of each offset.
    """
    rows = []
    for planned in plan:
        o = planned - np.clip(planned, -dead, dead)
        base = -(down if offset < 0 else up) * offset
        rows.append(base + (up * o if o > 0 else down * o))
    return np.array(rows)


PLAN = [0, 0, 0, 0] + 2 * [0, OFFSET_STEP, -OFFSET_STEP, OFFSET_SMALL, -OFFSET_SMALL]


@pytest.mark.parametrize("offset", [-9e-12, 7e-12])
@pytest.mark.parametrize("up, down", [(220e-6, 200e-6), (200e-6, 220e-6)])
def test_offset_known_answer(offset, up, down):
    charges = charges_for(PLAN, up, down, offset)
    figures = offset_from_charges(PLAN, np.array(PLAN, dtype=float), charges, up, down)
    assert figures["offset_s"] == pytest.approx(offset, abs=0.05e-12)
    assert figures["slope_late_a"] == pytest.approx(up, rel=0.2)
    assert figures["dead_zone_s"] == pytest.approx(0.0, abs=0.05e-12)


def test_offset_sees_dead_zone():
    charges = charges_for(PLAN, 200e-6, 200e-6, 0.0, dead=4e-12)
    figures = offset_from_charges(PLAN, np.array(PLAN, dtype=float), charges, 200e-6, 200e-6)
    assert figures["dead_zone_s"] > 1e-12


def test_offset_rejects_swapped_sign():
    charges = -charges_for(PLAN, 200e-6, 200e-6, 0.0)
    with pytest.raises(MeasureError):
        offset_from_charges(PLAN, np.array(PLAN, dtype=float), charges, 200e-6, 200e-6)


def test_offset_rejects_short_plan():
    charges = charges_for(PLAN, 200e-6, 200e-6, 0.0)
    with pytest.raises(MeasureError):
        offset_from_charges(PLAN[:7], np.array(PLAN[:7], dtype=float), charges[:7], 2e-4, 2e-4)
    with pytest.raises(MeasureError):
        offset_from_charges(PLAN, np.array(PLAN, dtype=float), charges[:-1], 2e-4, 2e-4)


# -------------------------------------------------------------- settling ---

def test_settling_time_of_exponential():
    t = np.linspace(0, 3e-6, 30001)
    start, tau = 50e-9, 100e-9
    value = 1e-4 * np.where(t > start, 1 - np.exp(-(t - start) / tau), 0)
    settle, final = settling_time(t, value, start)
    assert final == pytest.approx(1e-4, rel=1e-6)
    assert settle == pytest.approx(tau * math.log(20), rel=1e-3)


def test_settling_time_after_overshoot():
    t = np.linspace(0, 3e-6, 30001)
    value = 1e-4 * (1 + 0.5 * np.exp(-t / 200e-9))
    settle, _ = settling_time(t, value, 0.0)
    assert settle == pytest.approx(200e-9 * math.log(10), rel=1e-3)


def test_settling_time_fails_unsettled():
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError):
        settling_time(t, 1e-4 * t / 3e-6, 0.0)


# ------------------------------------------------------------- divider ---

@pytest.mark.parametrize("whole", [7.0, 7.5])
def test_divider_delay_known_answer(whole):
    tau = 612e-12
    frequency = np.linspace(4.4e9, 5.3e9, 12)
    phase = whole + 32 * np.arange(12) + frequency * tau
    delays = divider_delay(phase, frequency, 32)
    assert delays == pytest.approx(tau, abs=1e-13)


@pytest.mark.parametrize("trend", [-6.5e-21, 6.5e-21])
def test_divider_delay_moving_delay(trend):
    # A delay that moves by 10 ps over the chirp, either way, biases the
    # intercept by about 0.2 of a cycle and must still give K0 = 63.5.
    frequency = np.linspace(4.8e9, 6.4e9, 11)
    tau = 600e-12 + trend * (frequency - 4.8e9)
    phase = 63.5 + 32 * np.arange(11) + frequency * tau
    delays = divider_delay(phase, frequency, 32)
    assert delays == pytest.approx(tau, abs=1e-13)


def test_divider_delay_needs_moving_frequency():
    frequency = np.full(8, 4.8e9)
    phase = 3 + 32 * np.arange(8) + frequency * 600e-12
    with pytest.raises(MeasureError):
        divider_delay(phase, frequency, 32)


def test_divider_check_finds_first_wrong_period():
    phase = np.cumsum([0, 32, 32, 31, 32, 33])
    assert divider_check(None, phase, 32) == 2
    assert divider_check(None, np.cumsum([0, 32, 32, 32]), 32) is None


# ------------------------------------------------------------ hold park ---

def test_hold_park_known_answer():
    vout = np.linspace(0, 1.8, 181)
    current = (0.9137 - vout) / 31e3
    figures = hold_park(vout, current)
    assert figures["hold_v"] == pytest.approx(0.9137, abs=1e-6)
    assert figures["hold_ohm"] == pytest.approx(31e3, rel=1e-6)


def test_hold_park_needs_one_crossing():
    vout = np.linspace(0, 1.8, 181)
    with pytest.raises(MeasureError):
        hold_park(vout, np.full(vout.size, 1e-6))


# ---------------------------------------------------------------- tables ---

def test_read_table_reads_case():
    table = read_table(os.path.join(CASES, "blocks_table_noise.txt"), 2)
    assert table.shape == (3, 2)
    assert table[1, 1] == pytest.approx(1e-9)


@pytest.mark.parametrize("name", ["blocks_table_nan.txt", "blocks_table_ragged.txt",
                                  "no_such_table.txt"])
def test_read_table_rejects_garbled_or_missing(name):
    with pytest.raises(MeasureError):
        read_table(os.path.join(CASES, name), 6)


def test_read_table_rejects_wrong_columns():
    with pytest.raises(MeasureError):
        read_table(os.path.join(CASES, "blocks_table_noise.txt"), 6)

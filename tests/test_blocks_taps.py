# ----------------------------------------------------------------------------
# test_blocks_taps.py    known answers for the tap noise and tap gains
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import blocks
import blocks_taps
from measure import MeasureError

BASE_HZ = 4.8e9


# ----------------------------------------------------------- tap gains ---

def waves(gains, step=blocks_taps.TAP_STEP, stop=8e-9, steps=200):
    """Tank waves of every path of the gain deck, each at its stepped frequency."""
    time = np.arange(0, stop, 1 / (BASE_HZ * steps))
    found = {"time": time}
    for name in blocks_taps.PATHS:
        frequency = BASE_HZ + gains.get(name, 0.0) * step
        found[f"v({name}_i_p)"] = 0.3 * np.sin(2 * np.pi * frequency * time + 0.2)
        found[f"v({name}_i_n)"] = -found[f"v({name}_i_p)"]
    return found


@pytest.mark.parametrize("gains", [
    {"tap0": -30e6, "tap1": -60e6, "tap2": -110e6, "tap3": -150e6, "vctrl": 340e6},
    {"tap0": -150e6, "tap1": -110e6, "tap2": -60e6, "tap3": -30e6, "vctrl": 340e6},
])
def test_gains_of_known_frequencies_in_either_order(gains):
    base, found = blocks_taps.tap_gains(waves(gains))
    assert base == pytest.approx(BASE_HZ, rel=1e-6)
    for name, gain in gains.items():
        # 1 MHz/V is 25 kHz at the step, so this holds the sign and a factor of 2
        assert found[name] == pytest.approx(gain, abs=1e6)


def test_gains_without_cycles_fail():
    flat = waves({})
    flat["v(tap2_i_p)"] = np.zeros(flat["time"].size)
    flat["v(tap2_i_n)"] = np.zeros(flat["time"].size)
    with pytest.raises(MeasureError):
        blocks_taps.tap_gains(flat)


def test_gains_with_a_path_missing_fail():
    short = waves({})
    del short["v(tap3_i_p)"]
    with pytest.raises(KeyError):
        blocks_taps.tap_gains(short)


# ----------------------------------------------------------- tap noise ---

def grid():
    return np.logspace(3, 8, 51)


@pytest.fixture
def raw(monkeypatch):
    table = {"frequency": grid(), "onoise_spectrum": np.full(51, 2.5e-15)}
    monkeypatch.setattr(blocks_taps.readout, "read_raw", lambda path, names=None: dict(table))
    return table


def test_noise_spectrum_on_the_budget_grid(raw):
    frequency, density = blocks_taps.noise_spectrum("taps_noise_tap0.raw")
    assert frequency[20] == pytest.approx(1e5)
    assert density[30] == pytest.approx(2.5e-15)


@pytest.mark.parametrize("spoil", [
    lambda table: table.__setitem__("frequency", grid()[:50]),
    lambda table: table.__setitem__("frequency", grid() * 1.1),
    lambda table: table["onoise_spectrum"].__setitem__(7, -1e-15),
    lambda table: table["onoise_spectrum"].__setitem__(7, float("nan")),
    lambda table: table.__setitem__("onoise_spectrum", np.zeros(51)),
])
def test_garbled_noise_spectrum_fails(raw, spoil):
    spoil(raw)
    with pytest.raises(MeasureError):
        blocks_taps.noise_spectrum("taps_noise_tap0.raw")


def test_noise_deck_takes_the_budget_grid_and_every_spectrum(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = blocks_taps.noise_deck(1.8, 0.9)
    assert deck.count("varactor\n") == 2
    assert "noise v(tap0) vsupply dec 10 1000 1e+08" in deck
    assert [f"setplot noise{k}" in deck for k in (1, 3, 5, 7)] == [True] * 4
    assert "klu" not in deck.lower()


# --------------------------------------------------------------- report ---

def test_report_prints_the_taps_at_1_mhz(capsys):
    density = list(np.full(51, 1e-18))
    density[30] = 2.5e-15
    taps = {"step_v": 0.025, "code": 9, "vctrl_v": 0.9, "vctrl_gain_hz_v": 300e6,
            "frequency_hz": list(grid()),
            "taps": {"tap0": {"gain_hz_v": -30e6, "density_v2_hz": density},
                     "tap3": {"gain_hz_v": -150e6, "density_v2_hz": density}}}
    share = {"l_1mhz_dbc_hz": -110.0, "rms_s": 100e-15, "share": 0.04}
    blocks.report({"taps": taps, "taps_share": share})
    out = capsys.readouterr().out
    assert "taps_gain_tap3_mhz_per_v = -150" in out
    assert "taps_noise_1mhz_nv_tap0 = 50" in out
    assert "taps_gain_sum_ratio = 0.6" in out
    assert "model_taps_l_1mhz_dbc_hz = -110" in out
    assert "model_taps_jitter_share_pct = 4" in out

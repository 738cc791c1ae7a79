# ----------------------------------------------------------------------------
# test_noise_budget.py    hand-computed answers for the noise budget
# ----------------------------------------------------------------------------

import copy
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model import noise_budget  # noqa: E402
from model.noise_budget import BudgetError, at  # noqa: E402

ISF_POINTS  = 40
BIAS_POINTS = 12


def vco(gamma, white, flicker):
    phases = 2 * np.pi * np.arange(ISF_POINTS) / ISF_POINTS
    bias = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    return {"cores": 2, "bias_phase_rad": list(bias),
            "isf": {"phase_rad": list(phases), "gamma": list(gamma(phases)), "qmax_c": 1e-13},
            "devices": {"m.pair": {"white_a2_hz": [white] * BIAS_POINTS,
                                   "flicker_a2": [flicker] * BIAS_POINTS}}}


def taps(gains=(100e6, -50e6), density=2.5e-15):
    return {"frequency_hz": [1e3, 1e8],
            "taps": {f"tap{index}": {"gain_hz_v": gain, "density_v2_hz": [density, density]}
                     for index, gain in enumerate(gains)}}


def params(vco_raw, taps_raw=None):
    return {"reference_hz": 150e6, "temp": 25, "source": "schematic",
            "filter": {"r1_ohm": 13.4e3, "r3_ohm": 7.04e3},
            "noise_raw": {"vco": vco_raw,
                          "pump": {"frequency_hz": [1e3, 1e8], "on_a2_hz": [1e-22, 1e-22],
                                   "off_a2_hz": [0.0, 0.0], "on_time_s": 0.5e-9, "icp_a": 100e-6},
                          "divider": {"edge_rms_s": 1e-12},
                          "taps": taps() if taps_raw is None else taps_raw}}


# ----------------------------------------------------------- oscillator ---

def test_white_phase_noise_by_hand():
    # 2 cores * 0.5 * 1e-22 / (1e-13)^2 / (2 * (2 pi 1 MHz)^2) = 1.2665e-10
    noise = noise_budget.sources(params(vco(np.cos, 1e-22, 0.0)))
    assert at(noise["vco"], 1e6) == pytest.approx(-98.97, abs=0.05)
    assert noise["vco"]["white_dbc_hz_1mhz"] == pytest.approx(-98.97, abs=0.05)
    assert at(noise["vco"], 1e5) == pytest.approx(-78.97, abs=0.05)
    assert noise["vco"]["flicker_corner_hz"] == pytest.approx(0.0, abs=1.0)


def test_flicker_phase_noise_by_hand():
    # flat ISF of 0.25: corner K/S = 1e-17/1e-22 = 100 kHz, and at 10 kHz
    # 2 * 0.0625 * (1e-22 + 1e-21) / (1e-26 * 2 * (2 pi 10 kHz)^2) = 1.7414e-6
    flat = vco(lambda phase: np.full(phase.size, 0.25), 1e-22, 1e-17)
    noise = noise_budget.sources(params(flat))
    assert noise["vco"]["flicker_corner_hz"] == pytest.approx(1e5, rel=1e-6)
    assert at(noise["vco"], 1e4) == pytest.approx(-57.59, abs=0.02)


def test_flicker_cancels_where_the_isf_averages_to_zero():
    noise = noise_budget.sources(params(vco(np.cos, 1e-22, 1e-17)))
    assert noise["vco"]["flicker_corner_hz"] < 1e3


def test_isf_figures_of_a_cosine():
    phases = 2 * np.pi * np.arange(ISF_POINTS) / ISF_POINTS
    rms, mean = noise_budget.isf_figures(phases, 0.8 * np.cos(phases) + 0.1)
    assert rms == pytest.approx(np.sqrt(0.32 + 0.01), rel=5e-3)
    assert mean == pytest.approx(0.1, abs=1e-9)


# ------------------------------------------------------ loop's sources ---

def test_reference_typed_in_from_the_plan():
    noise = noise_budget.sources(params(vco(np.cos, 1e-22, 0.0)))
    assert at(noise["reference"], 1e4) == pytest.approx(-139.87, abs=0.01)
    assert at(noise["reference"], 1e7) == pytest.approx(-155.00, abs=0.01)


def test_pump_divider_and_filter_by_hand():
    noise = noise_budget.sources(params(vco(np.cos, 1e-22, 0.0)))

    # 1e-22 * 0.5 ns * 150 MHz = 7.5e-24 A^2/Hz, times (2 pi / 100 uA)^2, halved
    assert noise["pump"]["current_a2_hz"][0] == pytest.approx(7.5e-24, rel=1e-9)
    assert at(noise["pump"], 1e6) == pytest.approx(-138.30, abs=0.01)

    # 2 (1 ps)^2 / 150 MHz times (2 pi 150 MHz)^2, halved
    assert at(noise["divider"], 1e6) == pytest.approx(-142.28, abs=0.01)

    # 4 k T R1 at 25 C
    assert noise["filter"]["r1_v2_hz"] == pytest.approx(2.2064e-16, rel=1e-4)
    assert noise["filter"]["r3_v2_hz"] == pytest.approx(2.2064e-16 * 7.04 / 13.4, rel=1e-4)
    assert "estimate" in noise["basis"]


# ------------------------------------------------------------ tap network ---

def test_one_tap_by_hand():
    # (100 MHz/V)^2 * 2.5e-15 V^2/Hz / (1 MHz)^2 = 2.5e-11 rad^2/Hz, halved
    noise = noise_budget.sources(params(vco(np.cos, 1e-22, 0.0), taps(gains=(100e6,))))
    assert at(noise["taps"], 1e6) == pytest.approx(-109.03, abs=0.02)
    assert at(noise["taps"], 1e5) == pytest.approx(-89.03, abs=0.02)


def test_taps_add_in_power_whatever_the_sign():
    # (1e16 + 2.5e15) * 2.5e-15 / 1e12 = 3.125e-11 rad^2/Hz, halved
    for gains in ((100e6, -50e6), (-50e6, 100e6)):
        noise = noise_budget.sources(params(vco(np.cos, 1e-22, 0.0), taps(gains=gains)))
        assert at(noise["taps"], 1e6) == pytest.approx(-108.06, abs=0.02)


def test_tap_density_follows_its_table():
    # 1e-14 V^2/Hz at 1 kHz falling to 1e-16 at 100 MHz, log-log in between,
    # so 10^(-14 - 2 * 3/5) = 6.31e-16 at 1 MHz
    raw = {"frequency_hz": [1e3, 1e8], "taps": {"tap0": {"gain_hz_v": 100e6,
                                                         "density_v2_hz": [1e-14, 1e-16]}}}
    noise = noise_budget.sources(params(vco(np.cos, 1e-22, 0.0), raw))
    assert at(noise["taps"], 1e6) == pytest.approx(10 * np.log10(1e16 * 6.3096e-16 / 1e12 / 2), abs=0.02)


# -------------------------------------------------------------- failures ---

def test_missing_raw_part_fails():
    whole = params(vco(np.cos, 1e-22, 0.0))
    for key in ("vco", "pump", "divider", "taps"):
        broken = copy.deepcopy(whole)
        del broken["noise_raw"][key]
        with pytest.raises(BudgetError):
            noise_budget.sources(broken)
    del whole["noise_raw"]
    with pytest.raises(BudgetError):
        noise_budget.sources(whole)


def test_garbled_raw_values_fail():
    whole = params(vco(np.cos, 1e-22, 0.0))
    cases = [
        ("vco", lambda raw: raw["devices"]["m.pair"].__setitem__("white_a2_hz", ["noise"] * BIAS_POINTS)),
        ("vco", lambda raw: raw["devices"]["m.pair"].__setitem__("white_a2_hz", [-1e-22] * BIAS_POINTS)),
        ("vco", lambda raw: raw["devices"]["m.pair"].__setitem__("flicker_a2", [0.0] * 3)),
        ("vco", lambda raw: raw["isf"].__setitem__("gamma", [float("nan")] * ISF_POINTS)),
        ("vco", lambda raw: raw["isf"].__setitem__("qmax_c", 0.0)),
        ("pump", lambda raw: raw.__setitem__("on_time_s", 1e-8)),
        ("pump", lambda raw: raw.__setitem__("on_a2_hz", [1e-22])),
        ("divider", lambda raw: raw.__setitem__("edge_rms_s", "one")),
        ("taps", lambda raw: raw.__setitem__("taps", {})),
        ("taps", lambda raw: raw["taps"]["tap0"].pop("gain_hz_v")),
        ("taps", lambda raw: raw["taps"]["tap0"].__setitem__("gain_hz_v", float("nan"))),
        ("taps", lambda raw: raw["taps"]["tap1"].__setitem__("density_v2_hz", ["noise", 1e-15])),
        ("taps", lambda raw: raw["taps"]["tap1"].__setitem__("density_v2_hz", [-1e-15, 1e-15])),
        ("taps", lambda raw: raw["taps"]["tap1"].__setitem__("density_v2_hz", [1e-15])),
        ("taps", lambda raw: raw.__setitem__("frequency_hz", [0.0, 1e8])),
    ]
    for key, spoil in cases:
        broken = copy.deepcopy(whole)
        spoil(broken["noise_raw"][key])
        with pytest.raises(BudgetError):
            noise_budget.sources(broken)

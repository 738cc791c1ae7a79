# ----------------------------------------------------------------------------
# test_tune_bias_deck.py    known answers for the tune bias deck
# ----------------------------------------------------------------------------

import math
import os

import pytest

import decks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "tune_bias.sp")
CASE = os.path.join(ROOT, "tests", "cases", "tune_bias_ideal.sp")

OFFSETS = {"tap3": 0.72, "tap2": 0.48, "tap1": 0.24, "tap0": 0.0, "park": 0.12}
TEMPS = (-40, 25, 105)
SUPPLIES = (1.71, 1.89)


def run(tmp_path, lines=(), swap=()):
    output = decks.run(tmp_path, CASE, DECK, lines=lines, swap=swap)
    return decks.figures(output), output


def law(output, temp, supply, tslope=-1.85e-3, vslope=0.02):
    return 0.70 + OFFSETS[output] + tslope * (temp - 25) + vslope * (supply - 1.8)


def vref(temp, supply, vrefq=1e-7, vrefv=0.01):
    return 0.45 + vrefq * (temp - 25) ** 2 + vrefv * (supply - 1.8)


def resistor_noise(frequency):
    density = math.sqrt(4 * 1.380649e-23 * 298.15 * 100e3)
    corner = 1 / (2 * math.pi * 100e3 * 2.01e-12)
    return density / math.sqrt(1 + (frequency / corner) ** 2) * 1e9


# ----------------------------------------------------------------- figures ---

def test_known_law(tmp_path):
    figures, log = run(tmp_path)
    for name in OFFSETS:
        values = [law(name, t, v) for t in TEMPS for v in SUPPLIES]
        assert figures[f"low_v_{name}"] == pytest.approx(min(values), abs=1e-4), log
        assert figures[f"high_v_{name}"] == pytest.approx(max(values), abs=1e-4)
        assert figures[f"slope_mv_per_k_{name}"] == pytest.approx(-1.85, abs=1e-3)
        assert figures[f"supply_mv_{name}"] == pytest.approx(0.02 * 0.18 * 1e3, abs=1e-2)
        assert figures[f"noise_100k_nv_{name}"] == pytest.approx(resistor_noise(1e5), rel=0.01)
        assert figures[f"noise_1m_nv_{name}"] == pytest.approx(resistor_noise(1e6), rel=0.01)
        assert figures[f"noise_10m_nv_{name}"] == pytest.approx(resistor_noise(1e7), rel=0.01)
    refs = [vref(t, v) for t in TEMPS for v in SUPPLIES]
    assert figures["vref_low_v"] == pytest.approx(min(refs), abs=1e-5)
    assert figures["vref_high_v"] == pytest.approx(max(refs), abs=1e-5)
    middle = (max(refs) + min(refs)) / 2
    assert figures["vref_spread_pct"] == pytest.approx((max(refs) - min(refs)) / 2 / middle * 100, abs=1e-3)
    assert figures["vref_error_pct"] == pytest.approx(max(max(refs) - 0.45, 0.45 - min(refs)) / 0.45 * 100,
                                                      abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(30, rel=1e-3)


@pytest.mark.parametrize("tslope, vslope", [(1.2e-3, -0.05), (-2.5e-3, 0.08)])
def test_slope_and_supply_in_both_signs(tmp_path, tslope, vslope):
    figures, log = run(tmp_path, lines=[decks.param("tslope", tslope), decks.param("vslope", vslope)])
    assert figures["slope_mv_per_k_tap1"] == pytest.approx(tslope * 1e3, abs=1e-3), log
    assert figures["supply_mv_tap3"] == pytest.approx(abs(vslope) * 0.18 * 1e3, abs=1e-2)
    values = [law("tap0", t, v, tslope, vslope) for t in TEMPS for v in SUPPLIES]
    assert figures["low_v_tap0"] == pytest.approx(min(values), abs=1e-4)
    assert figures["high_v_tap0"] == pytest.approx(max(values), abs=1e-4)


def test_reference_low_in_supply_reads_both_ends(tmp_path):
    figures, _ = run(tmp_path, lines=[decks.param("vrefv", -0.05), decks.param("vrefq", 0)])
    assert figures["vref_low_v"] == pytest.approx(0.45 - 0.05 * 0.09, abs=1e-5)
    assert figures["vref_high_v"] == pytest.approx(0.45 + 0.05 * 0.09, abs=1e-5)
    assert figures["vref_error_pct"] == pytest.approx(0.05 * 0.09 / 0.45 * 100, abs=1e-3)


def test_missing_reference_fails(tmp_path):
    figures, log = run(tmp_path, swap=[("Rr     lawr  vref  100k", "Rr     lawr  vrex  100k")])
    assert "vref_spread_pct" not in figures
    assert "error: no vref at -40 C and 1.71 V" in log


def test_block_that_never_starts_fails(tmp_path):
    figures, log = run(tmp_path, swap=[("Bon    on    vss  V = v(en, vss) > 0.5*v(vdd, vss) ? 1 : 0",
                                        "Bon    on    vss  V = 0")])
    assert "vref_low_v" not in figures
    assert "low_v_tap3" not in figures
    assert "error: no vref" in log

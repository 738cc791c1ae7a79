# ----------------------------------------------------------------------------
# test_pump_deck.py    known answers for the pump deck's measurements
# ----------------------------------------------------------------------------

import os

import pytest

import decks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "pump.sp")
CASE = os.path.join(ROOT, "tests", "cases", "pump_ideal.sp")

# known pump of the case deck
IUP      = 210e-6
RESISTOR = 13.43e3
SUPPLY   = 0.4e-3
OVERLAP  = 300e-12
LATE_UP  = 20e-12
DESIGN   = 1.612

# UP less DN mismatch in percent at each start voltage, and the order of the
# start voltages in the pump deck
MISMATCH = {0.9: 1.5, 0.81: 2.0, 0.6: 3.0, 1.1: -1.0}
ORDER    = [0.9, 0.5, 1.3, 0.81, 0.6, 1.1]


def run(tmp_path, replace=()):
    output = decks.run(tmp_path, CASE, DECK, swap=replace)
    return decks.figures(output), output


def down(mismatch):
    return IUP * (200 - mismatch) / (200 + mismatch)


def offset_ps(mismatch):
    """Static offset at a start voltage, positive when fb leads."""
    idn = down(mismatch)
    charge = IUP * (OVERLAP + LATE_UP) - idn * OVERLAP
    return 1e12 * charge / ((IUP + idn) / 2)


# ----------------------------------------------------------------- figures ---

def test_known_pump(tmp_path):
    figures, log = run(tmp_path)
    idn = down(MISMATCH[0.9])
    assert figures["icp_ua"] == pytest.approx(IUP * 1e6, rel=1e-3), log
    assert figures["r1_kohm"] == pytest.approx(RESISTOR / 1e3, rel=1e-4)
    assert figures["icp_r1_v"] == pytest.approx(IUP * RESISTOR, rel=1e-3)
    assert figures["icp_r1_error_pct"] == pytest.approx(100 * (IUP * RESISTOR / DESIGN - 1), abs=0.1)
    assert figures["mismatch_pct"] == pytest.approx(MISMATCH[0.9], abs=0.02)
    assert figures["i_ma"] == pytest.approx(SUPPLY * 1e3, rel=1e-3)
    assert figures["vout_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["static_offset_ps"] == pytest.approx(offset_ps(MISMATCH[0.81]), abs=0.05)
    assert figures["static_offset_low_ps"] == pytest.approx(offset_ps(MISMATCH[0.6]), abs=0.05)
    assert figures["static_offset_high_ps"] == pytest.approx(offset_ps(MISMATCH[1.1]), abs=0.05)
    assert figures["deadzone_up_pct"] == pytest.approx(100, abs=0.2)
    assert figures["deadzone_dn_pct"] == pytest.approx(100 * idn / IUP, abs=0.2)
    assert figures["mismatch_low_pct"] == pytest.approx(-12, abs=0.05)
    assert figures["mismatch_high_pct"] == pytest.approx(6, abs=0.05)


def test_offsets_are_told_apart():
    values = [offset_ps(MISMATCH[v]) for v in (0.81, 0.6, 1.1)]
    assert min(abs(a - b) for a in values for b in values if a != b) > 0.5


# ------------------------------------------------------- worst mismatch ---

@pytest.mark.parametrize("low, high, worst", [
    (-12, 6, -12),
    (6, -12, -12),
    (12, -6, 12),
    (-6, 12, 12),
])
def test_worst_mismatch_in_both_orders(tmp_path, low, high, worst):
    replace = [(".param mlow   = -12", f".param mlow   = {low}"),
               (".param mhigh  = 6", f".param mhigh  = {high}")]
    figures, log = run(tmp_path, replace)
    assert figures["mismatch_worst_pct"] == pytest.approx(worst, abs=0.05), log
    assert figures["mismatch_low_pct"] == pytest.approx(low, abs=0.05)
    assert figures["mismatch_high_pct"] == pytest.approx(high, abs=0.05)
    assert figures["mismatch_pct"] == pytest.approx(MISMATCH[0.9], abs=0.02)


# ------------------------------------------------------------ hold park ---

@pytest.mark.parametrize("park", [0.72, 1.08])
def test_hold_park(tmp_path, park):
    figures, log = run(tmp_path, [(".param vpark  = 0.72", f".param vpark  = {park}")])
    assert figures["hold_park_v"] == pytest.approx(park * 35 / 36, abs=1e-4), log


# -------------------------------------------------------- missing signals ---

@pytest.mark.parametrize("old, new", [
    ("Vmeter  vout  vin   0", "Vammeter  vout  vin   0"),
    ("Vrtop     rtop     0", "Vrsense   rtop     0"),
])
def test_missing_signal_withholds_figures(tmp_path, old, new):
    figures, log = run(tmp_path, [(old, new)])
    assert "figures withheld" in log
    assert not {"icp_ua", "icp_r1_error_pct", "static_offset_ps", "mismatch_worst_pct",
                "hold_park_v"} & set(figures)

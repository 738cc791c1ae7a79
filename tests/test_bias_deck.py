# ----------------------------------------------------------------------------
# test_bias_deck.py    known answers for the bias deck's measurements
# ----------------------------------------------------------------------------

import os

import pytest

import decks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "bias.sp")
CASE = os.path.join(ROOT, "tests", "cases", "bias_ideal.sp")

# known currents of the case deck, uA
KNOWN = {
    "ivco_ua":         100,
    "icml_ua":         90,
    "irep_ua":         50,
    "ibuf_ua":         80,
    "icore_ua":        25,
    "ivco_gated_ua":   0.3,
    "icml_gated_ua":   0.2,
    "ioff_ua":         0.05 + 0.04 + 0.03 + 0.02,
    "idd_off_ua":      0.05 + 0.04 + 0.03 + 0.02 + 0.01,
    "ivco_restart_ua": 100,
    "startup_ok":      1,
    "restart_ok":      1,
}

KICK = "vkick  kick vss   pwl(0 0 5u 1.8 12u 0.02)"
CORE = "icore  vdd  vss   pwl(0 0 5u 0 5.1u 25u  30u 25u"


def run(tmp_path, replace=()):
    output = decks.run(tmp_path, CASE, DECK, swap=replace)
    return decks.figures(output), output


# ----------------------------------------------------------------- figures ---

def test_known_bias(tmp_path):
    figures, log = run(tmp_path)
    for name, value in KNOWN.items():
        assert name in figures, log
        if value >= 1:
            assert figures[name] == pytest.approx(value, rel=2e-3), name
        else:
            assert figures[name] == pytest.approx(value, abs=2e-3), name


@pytest.mark.parametrize("old, new, figure", [
    (KICK, KICK.replace("12u 0.02", "12u 0.5"), "startup_ok"),
    (CORE, CORE.replace("25u", "3u"), "startup_ok"),
    ("35.1u 100u)", "35.1u 0.05u)", "restart_ok"),
])
def test_failed_start_and_restart(tmp_path, old, new, figure):
    figures, log = run(tmp_path, [(old, new)])
    assert figures[figure] == 0, log
    other = "restart_ok" if figure == "startup_ok" else "startup_ok"
    assert figures[other] == 1


# -------------------------------------------------------- missing signals ---

@pytest.mark.parametrize("old, new", [
    (KICK, KICK.replace("vkick  kick", "vkick  kick_moved")),
    ("vmrep  irep  irep_load  0", "vmeter_rep  irep  irep_load  0"),
    ("vsupply  vdd  0", "vdd_source  vdd  0"),
])
def test_missing_signal_withholds_figures(tmp_path, old, new):
    figures, log = run(tmp_path, [(old, new)])
    assert "figures withheld" in log
    assert not {"ivco_ua", "startup_ok", "restart_ok", "ioff_ua"} & set(figures)

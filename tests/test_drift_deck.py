# ----------------------------------------------------------------------------
# test_drift_deck.py    known answers for the drift deck's measurement
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess

import pytest

import drift
from measure import MeasureError

ROOT = os.path.join(os.path.dirname(__file__), "..")
DECK = os.path.join(ROOT, "benches", "drift.sp")
STIMULUS = os.path.join(os.path.dirname(__file__), "cases", "drift_stimulus.sp")

ENDS = [(-40, 1.71), (-40, 1.89), (105, 1.71), (105, 1.89)]
SETS = [(25, 1.8)] + ENDS
NAMES = ["search", "cold_low", "cold_high", "hot_low", "hot_high"]
COUNT_MHZ = 4.8e3 / 512


# ------------------------------------------------------------ known law ---

def band_hz(code, bow=0.0):
    top, bottom = 1 / 5.3e9 ** 2, 1 / 4.4e9 ** 2
    return 1 / math.sqrt(top + code * (bottom - top) / 31 + bow * code * (code - 31))


def landed_code():
    top, bottom = 1 / 5.3e9 ** 2, 1 / 4.4e9 ** 2
    return math.floor((1 / 4.8e9 ** 2 - top) / ((bottom - top) / 31) + 0.5)


def drift_hz(temp, supply, law):
    return (law["tlin"] * (temp - 25) + law["tquad"] * (temp - 25) ** 2
            + law["vcoef"] * (supply - 1.8))


def park_v(temp, supply, law):
    return 0.9 + law.get("ptemp", 0.0) * (temp - 25) + law.get("pvdd", 0.0) * (supply - 1.8)


def landing_mhz(code, bow=0.0):
    steps = [abs(band_hz(code + side, bow) - band_hz(code, bow)) / 1e6 for side in (-1, 1)]
    return max(steps) / 2 + COUNT_MHZ


def expected(law):
    code = landed_code()
    centre = band_hz(code)
    landing = landing_mhz(code)
    parked = [(centre + drift_hz(t, v, law)) / 1e6 for t, v in SETS]
    search = park_v(25, 1.8, law)
    ends = [(centre + drift_hz(t, v, law)) / 1e6 + 150 * (search - park_v(t, v, law))
            for t, v in ENDS]
    middle = centre / 1e6
    worst = max(ends) - min(ends)
    span = max(ends + [middle]) - min(ends + [middle])
    margin = min(min(a - landing - (b - 150 * 0.45), b + 150 * 0.30 - a - landing)
                 for a in parked for b in parked)
    answer = {
        "drift_code": code,
        "band_step_mhz": (landing - COUNT_MHZ) * 2,
        "landing_mhz": landing,
        "f_search_mhz": middle,
        "f_cold_low_mhz": ends[0],
        "f_cold_high_mhz": ends[1],
        "f_hot_low_mhz": ends[2],
        "f_hot_high_mhz": ends[3],
        "drift_worst_mhz": worst,
        "drift_span_mhz": span,
        "reach_low_mhz": 150 * 0.45,
        "reach_high_mhz": 150 * 0.30,
        "range_low_v": search - 0.45,
        "range_high_v": search + 0.30,
        "kvco_mean_mhz_per_v": 150.0,
        "used_span_min_mhz": 150 * 0.75,
        "drift_margin_mhz": margin,
    }
    for name, (t, v) in zip(NAMES, SETS):
        answer[f"park_v_{name}"] = park_v(t, v, law)
        answer[f"used_low_v_{name}"] = park_v(t, v, law) - 0.45
        answer[f"used_high_v_{name}"] = park_v(t, v, law) + 0.30
        answer[f"kvco_mhz_per_v_{name}"] = 150.0
    return answer


# --------------------------------------------------------------- runner ---

def control_section():
    text = open(DECK).read()
    start = text.index("\n.control")
    end = text.index("\n.endc", start)
    return text[start + 1:end + len("\n.endc")]


def case_text(law=None, edit=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    stimulus = open(STIMULUS).read()
    for name, value in (law or {}).items():
        stimulus, count = re.subn(rf"^\.param {name} *= .*$", f".param {name} = {value}",
                                  stimulus, flags=re.M)
        assert count == 1, name
    if edit:
        stimulus = edit(stimulus)
    return stimulus + "\n" + control_section() + "\n.end\n"


def run(tmp_path, law=None, edit=None):
    path = tmp_path / "drift_case.sp"
    path.write_text(case_text(law, edit))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=600)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, done.stdout


LAW = {"tlin": -0.2e6, "tquad": 0.0, "vcoef": -30e6}


def check(figures, law):
    answer = expected(law)
    for name, value in answer.items():
        assert name in figures, name
        tolerance = 0.1
        if name == "drift_code":
            tolerance = 1e-6
        if name.startswith(("park_v_", "used_low_v", "used_high_v", "range_")):
            tolerance = 2e-3
        assert figures[name] == pytest.approx(value, abs=tolerance), name


# ---------------------------------------------------------------- cases ---

def test_known_law(tmp_path):
    figures, _ = run(tmp_path, LAW)
    check(figures, LAW)
    assert figures["drift_margin_mhz"] == pytest.approx(
        150 * 0.30 - landing_mhz(landed_code()) - figures["drift_span_mhz"], abs=0.1)
    assert figures["drift_temp_mhz"] == pytest.approx(29.0, abs=0.1)
    assert figures["drift_supply_mhz"] == pytest.approx(5.4, abs=0.1)
    assert figures["bank_node_high_v"] == pytest.approx(1.85, abs=2e-3)
    assert figures["bank_node_low_v"] == pytest.approx(-0.07, abs=2e-3)
    assert figures["quadrature_lag_low_deg"] == pytest.approx(90, abs=0.1)
    assert figures["quadrature_lag_high_deg"] == pytest.approx(90, abs=0.1)
    assert figures["window_settling_mhz"] < 0.1


@pytest.mark.parametrize("law", [
    {"tlin": -0.2e6, "tquad": 0.0, "vcoef": 60e6},
    {"tlin": 0.1e6, "tquad": 0.0, "vcoef": -60e6},
    {"tlin": 0.1e6, "tquad": 0.0, "vcoef": 60e6},
])
def test_worst_pair_in_each_order(tmp_path, law):
    figures, _ = run(tmp_path, law)
    check(figures, law)


def test_bow_between_the_ends_sets_the_margin(tmp_path):
    law = {"tlin": 0.0, "tquad": 2e3, "vcoef": -30e6}
    figures, _ = run(tmp_path, law)
    check(figures, law)
    assert figures["drift_span_mhz"] > figures["drift_worst_mhz"] + 5


@pytest.mark.parametrize("ptemp, pvdd", [(-1.85e-3, 0.02), (1.2e-3, -0.05)])
def test_park_and_range_follow_the_taps(tmp_path, ptemp, pvdd):
    law = dict(LAW, ptemp=ptemp, pvdd=pvdd)
    figures, _ = run(tmp_path, law)
    check(figures, law)
    # The range moves with the park tap, so the margin is that of a fixed park.
    assert figures["drift_margin_mhz"] == pytest.approx(expected(LAW)["drift_margin_mhz"], abs=0.1)
    assert figures["park_v_cold_low"] != pytest.approx(figures["park_v_hot_high"], abs=0.05)


def test_calibration_at_one_end_sets_the_margin(tmp_path):
    # A supply push far above the temperature drift makes the worst pair a
    # search at one supply and a loop at the other, not a pair with 25 C.
    law = {"tlin": 0.0, "tquad": 0.0, "vcoef": 150e6}
    figures, _ = run(tmp_path, law)
    check(figures, law)
    assert {figures["margin_search_set"], figures["margin_end_set"]} in ({1, 2}, {1, 4}, {3, 2}, {3, 4})


def test_sweep_cancels_a_lagging_control(tmp_path):
    figures, output = run(tmp_path, dict(LAW, lag=1e-9))
    answer = expected(LAW)
    assert figures["f_search_mhz"] == pytest.approx(answer["f_search_mhz"], abs=0.3)
    assert figures["range_low_v"] == pytest.approx(0.45, abs=2e-3)
    assert figures["range_high_v"] == pytest.approx(1.2, abs=2e-3)
    assert figures["reach_low_mhz"] == pytest.approx(answer["reach_low_mhz"], abs=3)
    assert figures["reach_high_mhz"] == pytest.approx(answer["reach_high_mhz"], abs=3)


def test_node_range_in_both_banks(tmp_path):
    law = dict(LAW, bankhigh=1.99, banklow=-0.2)
    figures, _ = run(tmp_path, law)
    assert figures["bank_node_high_v"] == pytest.approx(1.99, abs=2e-3)
    assert figures["bank_node_low_v"] == pytest.approx(-0.2, abs=2e-3)


@pytest.mark.parametrize("bow", [-6e-24, -4e-24, 4e-24, 6e-24])
def test_landing_on_the_nearer_code_of_a_bowed_band(tmp_path, bow):
    nearest = min(range(32), key=lambda code: abs(band_hz(code, bow) - 4.8e9))
    straight = landed_code()
    assert nearest != straight
    figures, _ = run(tmp_path, dict(LAW, bandq=bow))
    assert figures["drift_code"] == nearest
    assert figures["f_search_mhz"] == pytest.approx(band_hz(nearest, bow) / 1e6, abs=0.1)
    # The bow makes the steps on the two sides unequal, and the wider one counts.
    assert figures["landing_mhz"] == pytest.approx(landing_mhz(nearest, bow), abs=0.1)


def test_missing_oscillation_fails(tmp_path):
    figures, output = run(tmp_path, dict(LAW, swing=0))
    assert "drift_margin_mhz" not in figures
    assert "error: no frequency count" in output


def test_oscillator_that_dies_out_cold_fails(tmp_path):
    def faded(text):
        for pin in ("Bip i_p 0 V = 0.9 + swing*", "Bin i_n 0 V = 0.9 - swing*"):
            assert text.count(pin) == 1
            text = text.replace(pin, pin.replace("swing*", "(temper < 0 ? 0.02 : swing)*"))
        return text
    figures, output = run(tmp_path, LAW, edit=faded)
    assert "drift_margin_mhz" not in figures
    # The first cold run sits 0.45 V below the park tap, where the window's
    # samples read the 0.04 V peak a few uV short.
    found = re.search(r"error: the I tank peaks at (\S+) V differential over the window"
                      r" at -40 degrees and 1.71 volts, .* so the oscillator has stopped", output)
    assert found
    assert float(found.group(1)) == pytest.approx(0.04, abs=1e-4)


def test_missing_park_tap_fails(tmp_path):
    figures, output = run(tmp_path, LAW,
                          edit=lambda text: text.replace("Bpark   park  0", "Bpark   parx  0"))
    assert "drift_margin_mhz" not in figures
    assert "park_v_search" not in figures
    assert "error:" in output


def test_missing_bank_node_fails(tmp_path):
    figures, output = run(tmp_path, LAW,
                          edit=lambda text: text.replace("Bx3n x3n 0", "Bx3n x3m 0"))
    assert "drift_margin_mhz" not in figures
    assert "bank_node_high_v" not in figures
    assert "error: no range of xvco.xbanki.x3n" in output


@pytest.mark.parametrize("warm, cold", [(60, 110), (110, 60)])
def test_lag_of_q_in_both_orders(tmp_path, warm, cold):
    figures, _ = run(tmp_path, dict(LAW, qlag=warm, coldlag=cold))
    check(figures, LAW)
    assert figures["quadrature_lag_low_deg"] == pytest.approx(60, abs=0.1)
    assert figures["quadrature_lag_high_deg"] == pytest.approx(110, abs=0.1)


@pytest.mark.parametrize("cold", [-90, 40, 140, 180])
def test_cold_end_out_of_order_fails(tmp_path, cold):
    figures, output = run(tmp_path, dict(LAW, coldlag=cold))
    assert "drift_margin_mhz" not in figures
    assert "quadrature_lag_low_deg" not in figures
    assert "error: Q not 45 to 135 degrees behind I at -40 degrees and 1.71 volts" in output


def test_q_leading_in_the_landing_fails(tmp_path):
    figures, output = run(tmp_path, dict(LAW, qlag=-90, coldlag=-90))
    assert "drift_margin_mhz" not in figures
    assert "error: Q not 45 to 135 degrees behind I in landing step 0" in output


def test_missing_q_fails(tmp_path):
    def flat(text):
        for pin in ("Bqp q_p 0 V = 0.9 + swing*", "Bqn q_n 0 V = 0.9 - swing*"):
            assert text.count(pin) == 1
            text = text.replace(pin, pin.replace("swing*", "0*"))
        return text
    figures, output = run(tmp_path, LAW, edit=flat)
    assert "drift_margin_mhz" not in figures
    assert "error: Q not 45 to 135 degrees behind I in landing step 0" in output


@pytest.mark.parametrize("tail", [1.5, -1.5])
def test_settling_of_the_hot_ends(tmp_path, tail):
    figures, _ = run(tmp_path, dict(LAW, hottail=tail))
    # The halves' centres lie three periods apart, near 4.79 GHz at the hot ends.
    assert figures["window_settling_mhz"] == pytest.approx(abs(tail) * 3 / 4.79, abs=0.05)


@pytest.mark.parametrize("tail", [4, -4])
def test_unsettled_hot_end_fails(tmp_path, tail):
    figures, output = run(tmp_path, dict(LAW, hottail=tail))
    assert "drift_margin_mhz" not in figures
    assert "error: frequency still moves" in output
    assert "over the window at 105 degrees and 1.71 volts" in output


# -------------------------------------------------------- split in parts ---

def split_figures(tmp_path, law=None, edit=None):
    printed = drift.measure_split(str(tmp_path), case_text(law, edit))
    figures = {}
    for line in printed:
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.mark.parametrize("law", [LAW, dict(LAW, ptemp=-1.85e-3, pvdd=0.02, bankhigh=1.99, banklow=-0.2)])
def test_split_gives_the_figures_of_one_run(tmp_path, law):
    single, _ = run(tmp_path, law)
    split = split_figures(tmp_path, law)
    assert set(split) == set(single)
    for name, value in single.items():
        assert split[name] == pytest.approx(value, rel=1e-6, abs=1e-6), name
    check(split, law)


@pytest.mark.parametrize("parts", [2, 3])
def test_split_lag_extremes_from_either_part(tmp_path, parts):
    law = dict(LAW, qlag=60, coldlag=110)
    printed = drift.measure_split(str(tmp_path), case_text(law), parts=parts)
    figures = dict(re.match(r"^(\w+) = (\S+)$", line).groups() for line in printed
                   if re.match(r"^(\w+) = (\S+)$", line))
    assert float(figures["quadrature_lag_low_deg"]) == pytest.approx(60, abs=0.1)
    assert float(figures["quadrature_lag_high_deg"]) == pytest.approx(110, abs=0.1)


def test_failed_part_fails_the_split(tmp_path):
    def faded(text):
        for pin in ("Bip i_p 0 V = 0.9 + swing*", "Bin i_n 0 V = 0.9 - swing*"):
            text = text.replace(pin, pin.replace("swing*", "(temper < 0 ? 0.02 : swing)*"))
        return text
    # Both parts hold cold runs, and the first part's failure is reported.
    with pytest.raises(MeasureError, match="error: the I tank peaks .* on drift_part0"):
        drift.measure_split(str(tmp_path), case_text(LAW, faded))


def test_missing_park_tap_fails_the_split(tmp_path):
    edit = lambda text: text.replace("Bpark   park  0", "Bpark   parx  0")
    with pytest.raises(MeasureError, match="drift_part0"):
        drift.measure_split(str(tmp_path), case_text(LAW, edit))


PART_LOG = """part_total = 5.000000000000e+00
part_code = 1.100000000000e+01
part_supply = 1.800000000000e+00
part_lag_low = 8.900000000000e+01
part_lag_high = 9.100000000000e+01
part_unsettled = 1.000000000000e+03
part_node_high = 1.850000000000e+00
part_node_low = -7.000000000000e-02
part_run = 1.000000000000e+00
part_frequency = 4.801000000000e+09
part_park = 9.000000000000e-01
part_run = 3.000000000000e+00
part_frequency = 4.803000000000e+09
part_park = 9.100000000000e-01
part done
"""


def test_part_log_is_read():
    result = drift.read_part(PART_LOG, 1, 2)
    assert result["code"] == 11
    assert result["runs"] == {1: {"frequency": 4.801e9, "park": 0.9}, 3: {"frequency": 4.803e9, "park": 0.91}}


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("part_run = 3.000000000000e+00\n", ""),
    lambda log: log.replace("part_park = 9.100000000000e-01\n", ""),
    lambda log: log.replace("part_code = 1.100000000000e+01\n", ""),
    lambda log: log.replace("part done\n", ""),
    lambda log: log.replace("part_run = 1.000000000000e+00", "part_run = 2.000000000000e+00"),
])
def test_garbled_part_log_fails(edit):
    with pytest.raises(MeasureError):
        drift.read_part(edit(PART_LOG), 1, 2)


@pytest.mark.parametrize("name, value", [("code", 12), ("supply", 1.71), ("total", 7)])
def test_parts_that_disagree_fail(name, value):
    first = drift.read_part(PART_LOG, 1, 2)
    second = dict(first, **{name: value})
    text = case_text(LAW)
    for pair in ([first, second], [second, first]):
        with pytest.raises(MeasureError, match="drift: the parts"):
            drift.combine_deck(text, pair)

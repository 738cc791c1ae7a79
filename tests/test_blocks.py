# ----------------------------------------------------------------------------
# test_blocks.py    the blocks bench driver, its gain pick and its failures
# ----------------------------------------------------------------------------

import json
import os

import numpy as np
import pytest

import blocks
import blocks_loop
from measure import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


# ------------------------------------------------------------ gain pick ---

def qvco_section(gains, code=2, rise=1.2):
    """Bands of the given mean gains over 0.5 to 1.3 V, fine curve at code."""
    low, high = 0.5, 1.3
    bands = [[4.6e9 + 30e6 * c, 4.6e9 + 30e6 * c + g * (high - low)] for c, g in enumerate(gains)]
    voltages = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]
    mean = gains[code]
    slopes = [mean, mean / rise, mean * rise, mean, mean / rise, mean]
    frequencies = np.concatenate([[4.7e9], 4.7e9 + np.cumsum(np.array(slopes) * 0.2)])
    return {"vctrl_v": [low, high], "f_hz": bands,
            "tuning": {"code": code, "vctrl_v": voltages, "f_hz": frequencies.tolist()}}


@pytest.mark.parametrize("gains", [[150e6, 190e6, 170e6], [190e6, 150e6, 170e6]])
def test_highest_gain_in_either_order(gains):
    assert blocks.kvco_highest(qvco_section(gains)) == pytest.approx(190e6 * 1.2, rel=1e-9)


def test_highest_gain_ignores_slopes_outside_the_range():
    section = qvco_section([150e6, 160e6, 170e6], rise=1.0)
    section["tuning"]["f_hz"][-1] += 100e6
    assert blocks.kvco_highest(section) == pytest.approx(170e6, rel=1e-9)


def test_highest_gain_rejects_missing_bands():
    section = qvco_section([150e6, 160e6, 170e6])
    section["f_hz"] = [4.7e9, 4.8e9]
    with pytest.raises(MeasureError):
        blocks.kvco_highest(section)


# --------------------------------------------------------------- driver ---

FIGURES = ["qvco_f_low_ghz", "qvco_f_high_ghz", "qvco_overlap_min_mhz", "spur_dbc",
           "model_bw_min_mhz", "model_bw_max_mhz", "model_pm_min_deg", "model_lock_us",
           "model_locked_flag_us", "model_jitter_ps"]


def printed(text):
    return {line.split(" = ")[0] for line in text.splitlines() if " = " in line}


@pytest.fixture
def environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def fail(*args, **kwargs):
    raise MeasureError("deliberate failure of a part")


def divider_result(*args):
    return {"divider": {"max_input_hz": 6e9, "delay_s": 600e-12, "at_sweep_top": 0},
            "noise_divider": {"edge_rms_s": 1e-13}}


def bias_result(*args):
    return {"bias": {"startup_s": 80e-9}}


def test_driver_fails_and_prints_nothing_of_a_failed_oscillator(environment, monkeypatch, capsys):
    monkeypatch.setattr(blocks, "qvco_part", fail)
    monkeypatch.setattr(blocks_loop, "measure_divider", divider_result)
    monkeypatch.setattr(blocks_loop, "measure_bias", bias_result)
    assert blocks.main() == 1
    out, err = capsys.readouterr()
    names = printed(out)
    assert not names & set(FIGURES)
    assert {"divider_max_input_ghz", "bias_startup_ns", "qvco_cpu_s"} <= names
    assert "part qvco failed" in err
    assert "part spur failed: not run" in err


def test_driver_fails_when_a_loop_part_raises(environment, monkeypatch, capsys):
    monkeypatch.setattr(blocks, "qvco_part", fail)
    monkeypatch.setattr(blocks_loop, "measure_divider", divider_result)
    monkeypatch.setattr(blocks_loop, "measure_bias", fail)
    assert blocks.main() == 1
    out, err = capsys.readouterr()
    assert "bias_startup_ns" not in printed(out)
    assert "part bias failed: MeasureError" in err


def test_parts_keep_failure_and_skip_dependents():
    parts = blocks.Parts()
    parts.run("first", lambda: 1 / 0)
    parts.run("second", lambda: 2, needs=["first"])
    parts.run("third", lambda: 3)
    assert set(parts.failed) == {"first", "second"}
    assert parts.results == {"third": 3}
    assert "ZeroDivisionError" in parts.failed["first"]
    assert "first" in parts.failed["second"]


def test_missing_module_fails_its_part(monkeypatch):
    import importlib

    def missing(name):
        raise ModuleNotFoundError(f"No module named {name!r}")

    monkeypatch.setattr(importlib, "import_module", missing)
    parts = blocks.Parts()
    parts.run("qvco", lambda: blocks.qvco_part("/nonexistent", 1.8, "tt"))
    assert "ModuleNotFoundError" in parts.failed["qvco"]


# ------------------------------------------------------------ lock time ---

def test_lock_figures_pass_through_in_microseconds(monkeypatch, capsys):
    import importlib
    run = importlib.import_module("model.run")
    answer = {"lock_s": 20.71e-6, "flag_s": 33.32e-6, "search_v": 0.9, "settled_s": 1e-11,
              "cpu_s": 4.0}
    monkeypatch.setattr(run, "lock_run", lambda params, folder: dict(answer))
    locked = blocks.lock_time({}, "/nonexistent")
    assert locked == {"lock_s": 20.71e-6, "flag_s": 33.32e-6, "search_v": 0.9}
    blocks.report({"lock": locked})
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                 if " = " in line)
    assert float(lines["model_lock_us"]) == pytest.approx(20.71)
    assert float(lines["model_locked_flag_us"]) == pytest.approx(33.32)
    assert float(lines["model_search_vctrl_v"]) == pytest.approx(0.9)


def test_lock_part_fails_when_the_flag_never_rises(monkeypatch):
    import importlib
    run = importlib.import_module("model.run")

    def never(params, folder):
        raise run.RunError("the locked flag never rose in the lock run")

    monkeypatch.setattr(run, "lock_run", never)
    parts = blocks.Parts()
    parts.run("lock", lambda: blocks.lock_time({}, "/nonexistent"))
    assert "never rose" in parts.failed["lock"]


# ------------------------------------------------------------ used range ---

VOLTS = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]


def curve(gains, start=4.7e9):
    return np.concatenate([[start], start + np.cumsum(np.array(gains) * 0.2)]).tolist()


def test_used_range_of_the_typical_curve():
    # segment gains of the tt sweep, MHz/V, 0.5 to 0.7 V is 11% under the mean with it
    gains = np.array([150.6, 177.0, 195.1, 209.1, 214.0, 155.8]) * 1e6
    assert blocks.used_range(VOLTS, curve(gains), 0.9, 0.22, 1.294) == pytest.approx((0.7, 1.294))
    assert blocks.used_range(VOLTS, curve(gains), 0.9, 0.22, 1.6) == pytest.approx((0.7, 1.3))


def test_used_range_in_either_order():
    gains = np.array([34.2, 143.4, 192.1, 200.0, 219.2, 195.5]) * 1e6
    assert blocks.used_range(VOLTS, curve(gains), 0.945, 0.0, 1.8) == pytest.approx((0.7, 1.5))
    mirrored = [-v for v in reversed(VOLTS)]
    assert blocks.used_range(mirrored, curve(gains[::-1]), -0.945, -1.8, 0.0) == \
        pytest.approx((-1.5, -0.7))


def test_used_range_takes_the_flatter_of_equal_runs():
    gains = np.array([150.6, 177.0, 195.1, 209.1, 214.0, 155.8]) * 1e6
    assert blocks.used_range(VOLTS, curve(gains), 0.9, 0.0, 1.8) == pytest.approx((0.7, 1.3))
    assert blocks.used_range(VOLTS, curve(gains[::-1]), 0.9, 0.0, 1.8) == pytest.approx((0.5, 1.1))


def test_used_range_takes_the_nearer_of_equal_flat_runs():
    gains = np.array([100.0, 200.0, 200.0, 300.0, 300.0, 100.0]) * 1e6
    assert blocks.used_range(VOLTS, curve(gains), 1.05, 0.0, 1.8) == pytest.approx((0.9, 1.3))
    assert blocks.used_range(VOLTS, curve(gains), 0.85, 0.0, 1.8) == pytest.approx((0.5, 0.9))


def test_used_range_fails_without_a_flat_segment_or_room():
    with pytest.raises(MeasureError, match="no segment"):
        blocks.used_range(VOLTS, curve([1e8] * 6), 2.0, 0.0, 1.8)
    with pytest.raises(MeasureError, match="no room"):
        blocks.used_range(VOLTS, curve([1e8] * 6), 0.9, 1.0, 1.8)
    with pytest.raises(MeasureError, match="rising"):
        blocks.used_range(VOLTS[::-1], curve([1e8] * 6), 0.9, 0.0, 1.8)
    with pytest.raises(MeasureError, match="rising"):
        blocks.used_range(VOLTS, curve([1e8] * 5), 0.9, 0.0, 1.8)


def typical_oscillator():
    section = json.load(open(os.path.join(CASES, "model_params_tt.json")))["qvco"]
    section["measured_codes"] = list(range(len(section["f_hz"])))
    return {"qvco": section, "figures": {"qvco_locking_code": section["tuning"]["code"]}}


def test_used_range_table_keeps_the_table_at_its_own_ends():
    qvco = typical_oscillator()
    low, high = qvco["qvco"]["vctrl_v"]
    moved = blocks.at_used_range(qvco, low, high)
    assert np.allclose(moved["qvco"]["f_hz"], qvco["qvco"]["f_hz"], rtol=1e-9)
    assert moved["figures"]["qvco_f_low_ghz"] * 1e9 == pytest.approx(np.min(qvco["qvco"]["f_hz"]))
    assert moved["figures"]["qvco_locking_code"] == qvco["figures"]["qvco_locking_code"]


def test_used_range_table_follows_the_fine_curve():
    qvco = typical_oscillator()
    tuning = qvco["qvco"]["tuning"]
    low, high = tuning["vctrl_v"][4], tuning["vctrl_v"][-4]
    moved = blocks.at_used_range(qvco, low, high)
    pair = moved["qvco"]["f_hz"][tuning["code"]]
    assert pair[0] == pytest.approx(tuning["f_hz"][4], rel=2e-4)
    assert pair[1] == pytest.approx(tuning["f_hz"][-4], rel=2e-4)
    assert moved["qvco"]["vctrl_v"] == [low, high]
    assert moved["qvco"]["table_f_hz"] == qvco["qvco"]["f_hz"]
    spans = np.diff(moved["qvco"]["f_hz"], axis=1)
    assert np.all(spans < 0.8 * np.diff(qvco["qvco"]["f_hz"], axis=1))
    assert moved["figures"]["qvco_f_low_ghz"] > np.min(qvco["qvco"]["f_hz"]) / 1e9


# ---------------------------------------------------------------- drift ---

def sine_runs(frequencies, monkeypatch, lag=90.0, chirp=0.0):
    """Stands in for the drift deck, I and Q at each temperature's frequency.

    Q lags I by lag degrees, and the frequency rises by chirp Hz a second.
    """
    import blocks_qvco

    time = np.arange(0, blocks.DRIFT_START + blocks.DRIFT_COUNT, 2e-12)
    runs = {f"drift{index}.raw": f for index, f in enumerate(frequencies)}
    monkeypatch.setattr(blocks, "drift_deck", lambda *args: "")
    monkeypatch.setattr(blocks_qvco, "transient_netlist", lambda folder: None)
    monkeypatch.setattr(blocks_qvco, "simulate", lambda *args, **kwargs: (None, "", 0.0))

    def read_raw(path, names=None):
        f = runs[os.path.basename(path)]
        if f is None:
            flat = np.full_like(time, 0.9)
            return {"time": time, "v(i_p)": flat, "v(i_n)": flat, "v(q_p)": flat, "v(q_n)": flat}
        phase = 2 * np.pi * (f * time + 0.5 * chirp * time ** 2)
        inphase = 0.4 * np.sin(phase)
        quadrature = 0.4 * np.sin(phase - np.radians(lag))
        return {"time": time, "v(i_p)": 0.9 + inphase, "v(i_n)": 0.9 - inphase,
                "v(q_p)": 0.9 + quadrature, "v(q_n)": 0.9 - quadrature}

    monkeypatch.setattr(blocks.measure, "read_raw", read_raw)


@pytest.mark.parametrize("frequencies", [[4.83e9, 4.80e9, 4.79e9], [4.79e9, 4.80e9, 4.83e9]])
def test_drift_reads_each_temperature_in_order(frequencies, monkeypatch):
    sine_runs(frequencies, monkeypatch)
    drift = blocks.measure_drift("/nonexistent", 1.8, 14, 0.9)
    assert drift["temp_c"] == [-40.0, 25.0, 105.0]
    assert drift["f_hz"] == pytest.approx(frequencies, rel=2e-5)
    assert (drift["code"], drift["vctrl_v"]) == (14, 0.9)


def test_drift_fails_on_a_dead_run(monkeypatch):
    sine_runs([4.83e9, None, 4.79e9], monkeypatch)
    with pytest.raises(MeasureError, match="crossings"):
        blocks.measure_drift("/nonexistent", 1.8, 14, 0.9)


def test_drift_deck_holds_code_and_vctrl_at_three_temperatures(monkeypatch):
    import re

    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nonexistent/netlist.spice")
    text = blocks.drift_deck(1.8, 5, 0.85)
    assert re.findall(r"^option temp=(\S+)$", text, re.M) == ["-40", "25", "105"]
    assert re.findall(r"^write (drift\d)\.raw", text, re.M) == ["drift0", "drift1", "drift2"]
    assert "vband0 band0_in 0 1.8" in text and "vband1 band1_in 0 0" in text
    assert "vband2 band2_in 0 1.8" in text and "vband4 band4_in 0 0" in text
    assert "vtune tune 0 0.85" in text
    assert re.search(r"^iwanted q_p q_n pwl", text, re.M)


def test_drift_fails_in_the_reversed_order(monkeypatch):
    sine_runs([4.83e9, 4.80e9, 4.79e9], monkeypatch, lag=270.0)
    with pytest.raises(MeasureError, match="270 degrees behind"):
        blocks.measure_drift("/nonexistent", 1.8, 14, 0.9)


def test_drift_fails_while_the_frequency_still_moves(monkeypatch):
    # 4 MHz a ns moves the two halves of the window about 4 MHz apart
    sine_runs([4.83e9, 4.80e9, 4.79e9], monkeypatch, chirp=4e6 / 1e-9)
    with pytest.raises(MeasureError, match="still moves"):
        blocks.measure_drift("/nonexistent", 1.8, 14, 0.9)
    sine_runs([4.83e9, 4.80e9, 4.79e9], monkeypatch, chirp=0.2e6 / 1e-9)
    assert blocks.measure_drift("/nonexistent", 1.8, 14, 0.9)["f_hz"][0] == \
        pytest.approx(4.83e9 + 0.2e6 / 1e-9 * (blocks.DRIFT_START + blocks.DRIFT_COUNT / 2), rel=2e-5)

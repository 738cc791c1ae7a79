# ----------------------------------------------------------------------------
# test_blocks.py    the blocks bench driver, its gain pick and its failures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import blocks
import blocks_loop
from measure import MeasureError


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
           "model_jitter_ps"]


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

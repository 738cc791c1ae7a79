# ----------------------------------------------------------------------------
# test_model.py    known answers for the real-number model
# ----------------------------------------------------------------------------

import copy
import json
import math
import os
import stat
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import loop, params, run  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TYPICAL = os.path.join(CASES, "model_params_tt.json")


def typical():
    return params.load(TYPICAL)


def written(tmp_path, raw):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw))
    return path


# ------------------------------------------------------------- params ---

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_params_cases_load(corner):
    loaded = params.load(os.path.join(CASES, f"model_params_{corner}.json"))
    assert loaded["corner"] == corner
    assert len(loaded["qvco"]["f_hz"]) == 32


@pytest.mark.parametrize("section, key", [(None, "reference_hz"), ("pump", "up_a"),
                                          ("filter", "c1_f"), ("qvco", "tuning"),
                                          ("pfd", "reset_pulse_s"), (None, "noise")])
def test_params_missing_key_fails(tmp_path, section, key):
    raw = json.load(open(TYPICAL))
    del (raw[section] if section else raw)[key]
    with pytest.raises(params.ParamsError, match="missing key"):
        params.load(written(tmp_path, raw))


@pytest.mark.parametrize("value", ["200u", None, float("nan"), -1e-4, True, [2e-4]])
def test_params_garbled_value_fails(tmp_path, value):
    raw = json.load(open(TYPICAL))
    raw["pump"]["up_a"] = value
    with pytest.raises(params.ParamsError):
        params.load(written(tmp_path, raw))


def test_params_garbled_tables_fail(tmp_path):
    raw = json.load(open(TYPICAL))
    short = copy.deepcopy(raw)
    short["qvco"]["f_hz"] = short["qvco"]["f_hz"][:31]
    falling = copy.deepcopy(raw)
    falling["qvco"]["tuning"]["f_hz"][3] = falling["qvco"]["tuning"]["f_hz"][2]
    one_ratio = copy.deepcopy(raw)
    one_ratio["qvco"]["ratios"] = one_ratio["qvco"]["ratios"][:1]
    for broken in (short, falling, one_ratio):
        with pytest.raises(params.ParamsError):
            params.load(written(tmp_path, broken))
    (tmp_path / "cut.json").write_text(json.dumps(raw)[:-40])
    with pytest.raises(params.ParamsError):
        params.load(tmp_path / "cut.json")


def test_tank_fit_reproduces_its_tables():
    loaded = typical()
    tank = params.fit(loaded)
    tuning = loaded["qvco"]["tuning"]
    for vctrl, f in zip(tuning["vctrl_v"], tuning["f_hz"]):
        assert params.tank_frequency(tank, tuning["code"], vctrl) == pytest.approx(f, rel=1e-9)
    low, high = loaded["qvco"]["vctrl_v"]
    for code in (0, 9, 31):
        pair = loaded["qvco"]["f_hz"][code]
        assert params.tank_frequency(tank, code, low) == pytest.approx(pair[0], rel=1e-9)
        assert params.tank_frequency(tank, code, high) == pytest.approx(pair[1], rel=1e-9)
    assert tank["kf"] == pytest.approx(1 / 22, rel=1e-3)


# --------------------------------------------------------------- loop ---

def second_order(icp, kvco, n, r1, c1):
    """Crossover, margin and -3 dB bandwidth of K (1 + s tau) / (C1 s^2)."""
    k, tau = icp * kvco / n, r1 * c1
    omega = math.sqrt((k**2 * tau**2 + math.sqrt(k**4 * tau**4 + 4 * c1**2 * k**2)) / (2 * c1**2))
    natural = math.sqrt(k / c1)
    zeta = tau * natural / 2
    a = 1 + 2 * zeta**2
    bandwidth = natural * math.sqrt(a + math.sqrt(a**2 + 1))
    return omega / (2 * math.pi), math.degrees(math.atan(omega * tau)), bandwidth / (2 * math.pi)


@pytest.mark.parametrize("r1, c1", [(13.4e3, 43.3e-12), (6.7e3, 86.6e-12), (26.8e3, 43.3e-12)])
def test_second_order_loop_closed_form(r1, c1):
    crossover, margin, bandwidth = loop.figures((r1, c1, 0.0, 0.0, 0.0), 200e-6, 185e6, 32)
    expected = second_order(200e-6, 185e6, 32, r1, c1)
    assert crossover == pytest.approx(expected[0], rel=2e-3)
    assert margin == pytest.approx(expected[1], abs=0.1)
    assert bandwidth == pytest.approx(expected[2], rel=2e-3)


def test_second_order_gain_error_caught():
    crossover, _, bandwidth = loop.figures((13.4e3, 43.3e-12, 0.0, 0.0, 0.0), 400e-6, 185e6, 32)
    expected = second_order(200e-6, 185e6, 32, 13.4e3, 43.3e-12)
    assert bandwidth > 1.3 * expected[2]
    assert crossover > 1.3 * expected[0]


def test_typical_bands_and_their_gain():
    loaded = typical()
    results = loop.bandwidth_margin(loaded)
    codes = [code for code, _, _ in results]
    assert 14 in codes and codes == sorted(codes)
    points = {code: kvco for code, _, kvco in loop.lock_points(loaded)}
    assert points[14] == pytest.approx(185e6, rel=0.01)

    # bandwidth rises with the band's gain
    gains = [points[code] for code in codes]
    widths = [width for _, width, _ in results]
    assert np.argmax(gains) == np.argmax(widths)

    # a detector delay costs margin, about 360 f_c delay degrees
    delayed = loop.bandwidth_margin(loaded, delay=1 / 300e6)
    assert all(late[2] < early[2] - 2.0 for late, early in zip(delayed, results))


PLACEHOLDER_OFFSETS = list(np.logspace(3, 8, 51))


def placeholder_noise(vco_1mhz=-300.0, reference=-300.0, pump=0.0, r1=0.0, taps_1mhz=-300.0):
    """A made-up noise section for the known answers, not the budget's keys' values."""
    grid = np.array(PLACEHOLDER_OFFSETS)
    return {
        "offset_hz": PLACEHOLDER_OFFSETS,
        "vco":       {"l_dbc_hz": list(vco_1mhz + 20 * np.log10(1e6 / grid))},
        "reference": {"l_dbc_hz": [reference] * grid.size},
        "divider":   {"l_dbc_hz": [-300.0] * grid.size},
        "pump":      {"current_a2_hz": [pump] * grid.size},
        "filter":    {"r1_v2_hz": r1, "r3_v2_hz": 0.0},
        "taps":      {"l_dbc_hz": list(taps_1mhz + 20 * np.log10(1e6 / grid))},
    }


def second_order_params(r1=13.4e3, c1=43.3e-12):
    loaded = typical()
    loaded["filter"].update({"r1_ohm": r1, "c1_f": c1, "c2_f": 0.0, "r3_ohm": 0.0,
                             "c3_f": 0.0, "cload_f": 0.0})
    return loaded


def natural_and_damping(loaded):
    code, vlock = loop.locking_code(loaded)
    kvco = params.tank_gain(params.fit(loaded), code, vlock)
    k = loop.pump_current(loaded) * kvco / loaded["ratio"]
    natural = math.sqrt(k / loaded["filter"]["c1_f"])
    return natural, loaded["filter"]["r1_ohm"] * loaded["filter"]["c1_f"] * natural / 2


def test_jitter_of_oscillator_noise_closed_form():
    loaded = second_order_params()
    natural, zeta = natural_and_damping(loaded)
    level = 1e-12                                   # L = 1e-12 (1 MHz / f)^2
    a = 2 * level * 1e12                            # S_phi = a / f^2
    # integral of (a / f^2) |s^2 / (s^2 + 2 zeta wn s + wn^2)|^2 over all f,
    # less the tail past 40 MHz where the high pass is one
    total = a * 2 * math.pi * math.pi / (4 * zeta * natural) - a / 40e6
    expected = math.sqrt(total) / (2 * math.pi * 4.8e9)
    rms, spectra = loop.jitter(loaded, placeholder_noise(vco_1mhz=-120.0))
    assert rms == pytest.approx(expected, rel=0.01)
    assert spectra["rms_s"]["vco"] == pytest.approx(rms, rel=1e-6)


def test_jitter_of_tap_noise_is_shaped_as_the_oscillator():
    loaded = second_order_params()
    alone, _ = loop.jitter(loaded, placeholder_noise(vco_1mhz=-120.0))
    rms, spectra = loop.jitter(loaded, placeholder_noise(taps_1mhz=-120.0))
    assert rms == pytest.approx(alone, rel=1e-6)
    assert spectra["rms_s"]["taps"] == pytest.approx(rms, rel=1e-6)
    both, spectra = loop.jitter(loaded, placeholder_noise(vco_1mhz=-120.0, taps_1mhz=-126.02))
    assert both == pytest.approx(alone * np.sqrt(1.25), rel=1e-3)
    assert spectra["rms_s"]["taps"] == pytest.approx(alone / 2, rel=1e-3)


def test_jitter_of_reference_noise_closed_form():
    loaded = second_order_params()
    natural, zeta = natural_and_damping(loaded)
    level = -150.0
    s_phi = 2 * 10 ** (level / 10)
    # N^2 S times the noise bandwidth of H, less the parts below 10 kHz
    # (where H is one) and past 40 MHz (where H falls as 2 zeta fn / f)
    width = natural / 2 * (zeta + 1 / (4 * zeta))
    tail = (2 * zeta * natural / (2 * math.pi)) ** 2 / 40e6
    expected = math.sqrt(32**2 * s_phi * (width - tail - 10e3)) / (2 * math.pi * 4.8e9)
    rms, _ = loop.jitter(loaded, placeholder_noise(reference=level))
    assert rms == pytest.approx(expected, rel=0.01)


def test_jitter_missing_or_garbled_noise_fails():
    loaded = typical()
    noise = placeholder_noise()
    del noise["filter"]
    with pytest.raises(loop.LoopError):
        loop.jitter(loaded, noise)
    noise = placeholder_noise()
    del noise["taps"]
    with pytest.raises(loop.LoopError):
        loop.jitter(loaded, noise)
    noise = placeholder_noise()
    noise["taps"]["l_dbc_hz"] = ["loud"] * len(noise["taps"]["l_dbc_hz"])
    with pytest.raises(loop.LoopError):
        loop.jitter(loaded, noise)
    noise = placeholder_noise()
    noise["vco"]["l_dbc_hz"] = noise["vco"]["l_dbc_hz"][:10]
    with pytest.raises(loop.LoopError):
        loop.jitter(loaded, noise)
    noise = placeholder_noise()
    noise["offset_hz"] = list(np.logspace(5, 8, 51))
    with pytest.raises(loop.LoopError):
        loop.jitter(loaded, noise)


# ------------------------------------------------------ SystemVerilog ---

def balanced(loaded):
    """Equal pump currents, no offset and no leakage, so a pulse's charge is exact."""
    loaded["pump"].update({"up_a": 200e-6, "down_a": 200e-6, "offset_s": 0.0, "leak_a": 0.0})
    return loaded


def pulse_charge(tmp_path, loaded, width, extra=()):
    compiled = run.compile(tmp_path, "pump")
    lines, _ = run.simulate(compiled, loaded, tmp_path, [f"+width_s={width}", *extra], "pump")
    found = [line.split()[1] for line in lines if line.startswith("charge ")]
    assert len(found) == 1
    return float(found[0])


@pytest.mark.parametrize("width", [100e-12, 300e-12])
def test_pump_charge_is_current_times_width(tmp_path, width):
    loaded = balanced(typical())
    assert pulse_charge(tmp_path, loaded, width) == pytest.approx(200e-6 * width, rel=0.01)
    assert pulse_charge(tmp_path, loaded, width, ["+down"]) == pytest.approx(-200e-6 * width, rel=0.01)
    trimmed = pulse_charge(tmp_path, loaded, width, ["+trim=3"])
    assert trimmed == pytest.approx(1.22 * 200e-6 * width, rel=0.01)


def test_pump_drops_pulse_inside_dead_zone(tmp_path):
    loaded = balanced(typical())
    assert abs(pulse_charge(tmp_path, loaded, 30e-12)) < 1e-18


def oscillator(tmp_path, loaded, arguments):
    compiled = run.compile(tmp_path, "qvco")
    lines, _ = run.simulate(compiled, loaded, tmp_path, arguments, "qvco")
    values = {line.split()[0]: line.split() for line in lines if line.startswith(("frequency", "fb "))}
    return float(values["frequency"][1]), int(values["frequency"][3]), float(values["fb"][1])


def test_vco_frequency_from_tank_equation(tmp_path):
    loaded = typical()
    tuning = loaded["qvco"]["tuning"]
    vctrl, f = tuning["vctrl_v"][7], tuning["f_hz"][7]
    frequency, wanted, feedback = oscillator(tmp_path, loaded, [f"+vctrl={vctrl}", f"+band={tuning['code']}"])
    assert frequency == pytest.approx(f, rel=1e-9)
    assert wanted == 1
    assert feedback == pytest.approx(f / 32, rel=1e-6)

    # between table points, 1/f^2 = A + S B from the fit
    tank = params.fit(loaded)
    frequency, _, _ = oscillator(tmp_path, loaded, ["+vctrl=1.234", "+band=3"])
    assert frequency == pytest.approx(params.tank_frequency(tank, 3, 1.234), rel=1e-9)


def test_vco_reversed_start_and_detune(tmp_path):
    loaded = typical()
    tuning = loaded["qvco"]["tuning"]
    base = [f"+vctrl={tuning['vctrl_v'][7]}", f"+band={tuning['code']}"]
    f = tuning["f_hz"][7]
    frequency, wanted, _ = oscillator(tmp_path, loaded, base + ["+reversed_starts=1"])
    assert wanted == 0
    assert frequency == pytest.approx(f - 138e6, rel=1e-9)
    frequency, _, _ = oscillator(tmp_path, loaded, base + ["+detune=0.002"])
    assert frequency == pytest.approx(f * 1.002, rel=1e-9)
    frequency, _, _ = oscillator(tmp_path, loaded, base + ["+coupling=0.38"])
    assert frequency == pytest.approx(f * (1 + (math.atan(0.38) - math.atan(0.126)) / 22), rel=1e-4)


def early_order(tmp_path, loaded, arguments):
    compiled = run.compile(tmp_path, "qvco")
    lines, _ = run.simulate(compiled, loaded, tmp_path, arguments, "qvco")
    found = [line.split() for line in lines if line.startswith("early")]
    assert len(found) == 1
    return int(found[0][2]), float(found[0][4])


def decaying(loaded, decay_s):
    loaded["qvco"]["reversed_offset_hz"] = None
    loaded["qvco"]["reversed_decay_s"] = decay_s
    return loaded


def test_vco_without_a_reversed_order_decays_to_the_wanted_one(tmp_path):
    loaded = decaying(typical(), 20e-9)
    tuning = loaded["qvco"]["tuning"]
    base = [f"+vctrl={tuning['vctrl_v'][7]}", f"+band={tuning['code']}", "+reversed_starts=1"]
    startup = loaded["qvco"]["startup_s"]

    # reversed at the wanted frequency while the decay lasts
    wanted, frequency = early_order(tmp_path, loaded, base + [f"+early_s={startup + 10e-9}"])
    assert wanted == 0
    assert frequency == pytest.approx(tuning["f_hz"][7], rel=1e-9)

    # wanted after it, and not twice as late
    wanted, _ = early_order(tmp_path, loaded, base + [f"+early_s={startup + 30e-9}"])
    assert wanted == 1
    frequency, wanted, _ = oscillator(tmp_path, loaded, base)
    assert wanted == 1 and frequency == pytest.approx(tuning["f_hz"][7], rel=1e-9)


def test_vco_holding_the_reversed_order_stays_reversed(tmp_path):
    loaded = typical()
    tuning = loaded["qvco"]["tuning"]
    base = [f"+vctrl={tuning['vctrl_v'][7]}", f"+band={tuning['code']}", "+reversed_starts=1"]
    wanted, _ = early_order(tmp_path, loaded, base + [f"+early_s={loaded['qvco']['startup_s'] + 30e-9}"])
    assert wanted == 0


def test_vco_startup_time_from_its_plusarg(tmp_path):
    loaded = typical()
    tuning = loaded["qvco"]["tuning"]
    base = [f"+vctrl={tuning['vctrl_v'][7]}", f"+band={tuning['code']}", "+startup_s=0.6e-6"]
    _, frequency = early_order(tmp_path, loaded, base + ["+early_s=0.55e-6"])
    assert frequency == 0.0
    _, frequency = early_order(tmp_path, loaded, base + ["+early_s=0.65e-6"])
    assert frequency == pytest.approx(tuning["f_hz"][7], rel=1e-9)


@pytest.mark.parametrize("offset, decay", [(None, None), (138e6, 5e-9)])
def test_params_need_exactly_one_reversed_figure(tmp_path, offset, decay):
    raw = json.load(open(TYPICAL))
    raw["qvco"]["reversed_offset_hz"] = offset
    raw["qvco"]["reversed_decay_s"] = decay
    with pytest.raises(params.ParamsError, match="reversed"):
        params.load(written(tmp_path, raw))


@pytest.mark.parametrize("value", ["5n", -5e-9, 0.0, float("nan")])
def test_params_garbled_reversed_decay_fails(tmp_path, value):
    raw = json.load(open(TYPICAL))
    raw["qvco"]["reversed_offset_hz"] = None
    raw["qvco"]["reversed_decay_s"] = value
    with pytest.raises(params.ParamsError):
        params.load(written(tmp_path, raw))


def test_params_missing_reversed_decay_fails(tmp_path):
    raw = json.load(open(TYPICAL))
    del raw["qvco"]["reversed_decay_s"]
    with pytest.raises(params.ParamsError, match="missing key qvco.reversed_decay_s"):
        params.load(written(tmp_path, raw))


@pytest.mark.parametrize("step", [200e-12, -150e-12])
def test_step_response_decays_with_right_sign(tmp_path, step):
    loaded = typical()
    offset = loaded["pump"]["offset_s"]
    errors = run.step_response(loaded, step, 100, tmp_path) - offset
    assert len(errors) == 101
    assert errors[0] == pytest.approx(step, abs=1e-13)
    assert np.sign(errors[5]) == np.sign(step) and abs(errors[5]) < abs(step)
    assert abs(errors[30]) < 0.15 * abs(step)

    # the linear loop on the same parameters, and a gain error of 2 caught
    linear = loop.step_linear(loaded, step, 100)
    assert np.max(np.abs(errors - linear)) < 0.05 * abs(step)
    doubled = loop.step_linear(loaded, step, 100, scale=2.0)
    assert np.max(np.abs(errors - doubled)) > 0.15 * abs(step)


# --------------------------------------------------------- step subset ---

SUBSET_CODE = 14
SUBSET_VOLTS = [0.82, 0.97]


def step_subset(kvco_scale=1.0):
    """The step subset of the typical case, as the loop bench writes it.

    The fit run's two frequencies are read from the typical tank at band 14.
    kvco_scale spreads them about the lower one, to scale the oscillator gain.
    """
    full = json.load(open(TYPICAL))
    tank = params.fit(typical())
    low, high = (params.tank_frequency(tank, SUBSET_CODE, v) for v in SUBSET_VOLTS)
    frequencies = [low, low + kvco_scale * (high - low)]
    raw = {key: full[key] for key in ("corner", "vdd", "temp", "source", "reference_hz",
                                      "ratio", "pfd", "pump", "filter")}
    raw["divider"] = {"delay_s": full["divider"]["delay_s"]}
    raw["qvco"] = {"code": SUBSET_CODE, "vctrl_v": SUBSET_VOLTS, "f_hz": frequencies,
                   "cload_f": full["filter"]["cload_f"],
                   "tuning": {"code": SUBSET_CODE, "vctrl_v": SUBSET_VOLTS, "f_hz": frequencies}}
    return raw


def subset_lock(loaded):
    return params.lock_vctrl(params.fit(loaded), SUBSET_CODE, 4.8e9)


def test_step_subset_loads_and_full_schema_refuses_it(tmp_path):
    path = written(tmp_path, step_subset())
    loaded = params.load_step(path)
    assert loaded["purpose"] == "step"
    assert subset_lock(loaded) == pytest.approx(0.82, abs=0.05)
    with pytest.raises(params.ParamsError):
        params.load(path)
    with pytest.raises(params.ParamsError, match="purpose"):
        params.load(path, "steps")


@pytest.mark.parametrize("section, key", [(None, "ratio"), ("qvco", "code"), ("qvco", "f_hz"),
                                          ("qvco", "cload_f"), ("qvco", "tuning"),
                                          ("divider", "delay_s"), ("pump", "offset_s"),
                                          ("pfd", "dead_zone_s"), ("filter", "r3_ohm")])
def test_step_subset_missing_key_fails(tmp_path, section, key):
    raw = step_subset()
    del (raw[section] if section else raw)[key]
    with pytest.raises(params.ParamsError, match="missing key"):
        params.load_step(written(tmp_path, raw))


def test_step_subset_inconsistent_band_or_load_fails(tmp_path):
    other_code = step_subset()
    other_code["qvco"]["tuning"]["code"] = SUBSET_CODE + 1
    other_load = step_subset()
    other_load["qvco"]["cload_f"] *= 1.5
    one_point = step_subset()
    one_point["qvco"]["tuning"] = {"code": SUBSET_CODE, "vctrl_v": [0.9], "f_hz": [4.8e9]}
    falling = step_subset(kvco_scale=-1.0)
    for broken in (other_code, other_load, one_point, falling):
        with pytest.raises(params.ParamsError):
            params.load_step(written(tmp_path, broken))


def test_step_subset_text_holds_its_band_alone(tmp_path):
    loaded = params.load_step(written(tmp_path, step_subset()))
    text = open(params.write_text(loaded, tmp_path / "subset.txt")).read()
    names = dict(line.split() for line in text.splitlines() if not line.startswith("#"))
    assert names["step_subset"] == "1"
    assert names[f"qvco_measured_{SUBSET_CODE}"] == "1"
    assert names[f"qvco_measured_{SUBSET_CODE - 1}"] == "0"
    assert f"qvco_a_{SUBSET_CODE}" in names and f"qvco_a_{SUBSET_CODE - 1}" not in names
    for absent in ("bias_startup_s", "divider_max_input_hz", "qvco_kf", "qvco_coupling",
                   "qvco_isf_gamma_rms", "qvco_current_0"):
        assert absent not in names
    with pytest.raises(params.ParamsError, match="not measured"):
        loop.bandwidth_margin(loaded)


def test_step_subset_matches_full_model_from_a_given_start(tmp_path):
    loaded = params.load_step(written(tmp_path, step_subset()))
    vlock = subset_lock(loaded)
    first = 260e-12
    errors = run.step_response(loaded, None, 20, tmp_path / "subset", code=SUBSET_CODE,
                               vlock=vlock, initial_s=first)
    assert len(errors) == 21
    assert errors[0] == pytest.approx(first, abs=0.1e-12)

    full = typical()
    step = first - full["pump"]["offset_s"]
    reference = run.step_response(full, step, 20, tmp_path / "full")
    assert np.max(np.abs(errors - reference)) < 0.05 * step


def test_step_subset_kvco_of_two_moves_the_step(tmp_path):
    first = 260e-12
    runs = []
    for scale in (1.0, 2.0):
        loaded = params.load_step(written(tmp_path, step_subset(scale)))
        runs.append(run.step_response(loaded, None, 20, tmp_path / f"kvco{scale:g}",
                                      code=SUBSET_CODE, vlock=subset_lock(loaded), initial_s=first))
    step = first - typical()["pump"]["offset_s"]
    assert np.max(np.abs(runs[0] - runs[1])) > 0.2 * step


def test_step_subset_needs_its_start(tmp_path):
    loaded = params.load_step(written(tmp_path, step_subset()))
    with pytest.raises(run.RunError, match="band code and lock voltage"):
        run.step_response(loaded, 100e-12, 5, tmp_path)
    with pytest.raises(run.RunError, match="exactly one"):
        run.step_response(loaded, 100e-12, 5, tmp_path, code=SUBSET_CODE, vlock=0.85,
                          initial_s=100e-12)
    with pytest.raises(run.RunError, match="not measured"):
        run.step_response(loaded, 100e-12, 5, tmp_path, code=SUBSET_CODE - 1, vlock=0.85)


@pytest.mark.parametrize("arguments", [["+running", "+band=13"],
                                       ["+running", f"+band={SUBSET_CODE}", "+coupling=0.38"],
                                       [f"+band={SUBSET_CODE}"]])
def test_step_subset_model_stops_outside_its_measurements(tmp_path, arguments):
    loaded = params.load_step(written(tmp_path, step_subset()))
    compiled = run.compile(tmp_path, "step")
    arguments = arguments + [f"+vctrl_start={subset_lock(loaded):.6f}", "+cycles=5"]
    with pytest.raises(run.RunError):
        run.simulate(compiled, loaded, tmp_path, arguments, "step")
    log = open(tmp_path / "step.log").read()
    assert "model:" in log and ("hold no tank" in log or "step subset" in log)


# ------------------------------------------------------- run failures ---

def fake_tool(folder, name, text):
    path = folder / name
    path.write_text("#!/bin/sh\n" + text)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


def test_run_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run.RunError, match="not installed"):
        run.step_response(typical(), 100e-12, 10, tmp_path / "run")


def test_run_fails_on_crash_and_on_missing_result(tmp_path, monkeypatch):
    compiled = run.compile(tmp_path, "step")
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_tool(tools, "vvp", "echo 'ref 1e-9 0.9 25'\nexit 0\n")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(run.RunError, match="no result line"):
        run.simulate(compiled, typical(), tmp_path, [], "step")
    fake_tool(tools, "vvp", "echo 'result done'\nkill -SEGV $$\n")
    with pytest.raises(run.RunError, match="exited"):
        run.simulate(compiled, typical(), tmp_path, [], "step")


def test_run_fails_on_missing_parameter(tmp_path):
    loaded = typical()
    compiled = run.compile(tmp_path, "step")
    original = params.write_text

    def without_delay(values, path):
        original(values, path)
        lines = open(path).read().splitlines()
        open(path, "w").write("\n".join(line for line in lines if not line.startswith("divider_delay_s")))
        return path

    try:
        params.write_text = without_delay
        with pytest.raises(run.RunError):
            run.simulate(compiled, loaded, tmp_path, ["+cycles=5"], "step")
    finally:
        params.write_text = original


# ------------------------------------------------------- measurements ---

PERIOD = 1 / 150e6


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_nearest_errors_known_answer(sign):
    reference = np.arange(10) * PERIOD + 1e-9
    shifts = sign * np.array([300, 120, 40, 10, -5, 2, 0, 0, 4e3, 0]) * 1e-12
    feedback = reference + shifts
    errors = run.nearest_errors(reference, feedback, PERIOD)
    assert errors[:8] == pytest.approx(shifts[:8], abs=1e-16)
    assert np.isnan(errors[8])

    # a feedback edge past half a period belongs to the next reference edge
    late = run.nearest_errors(reference[:2], reference[:2] + 0.6 * PERIOD, PERIOD)
    assert late[1] == pytest.approx(-0.4 * PERIOD)
    assert np.all(np.isnan(run.nearest_errors(reference, np.array([]), PERIOD)))


@pytest.mark.parametrize("excursion", [80e-12, -80e-12])
def test_settled_lock_known_answer(excursion):
    times = np.arange(100) * PERIOD
    errors = np.full(100, 10e-12)
    errors[:30] = np.nan
    errors[37] += excursion
    errors[38] += 0.7 * excursion
    errors[39] += 0.65 * excursion
    lock, settled = run.settled_lock(times, errors)
    assert settled == pytest.approx(10e-12)
    assert lock == pytest.approx(times[40])


def test_settled_lock_fails_unsettled_or_short():
    times = np.arange(100) * PERIOD
    moving = np.linspace(0, 1e-9, 100)
    with pytest.raises(run.RunError, match="still moving"):
        run.settled_lock(times, moving)
    with pytest.raises(run.RunError, match="at least"):
        run.settled_lock(times[:30], np.zeros(30))
    late = np.zeros(100)
    late[79] = 1e-9
    with pytest.raises(run.RunError, match="too close"):
        run.settled_lock(times, late)
    lost = np.zeros(100)
    lost[-1] = np.nan
    with pytest.raises(run.RunError, match="not locked"):
        run.settled_lock(times, lost)


# ------------------------------------------------------ locked flag ---

def state_line(time, hold, locked, band=15):
    return (f"state {time:.15e} hold {hold} locked {locked} cal_fail 0 band {band} "
            f"en_vco 1 order_ok 1").split()


def test_flag_time_is_the_first_rise_of_locked():
    states = [state_line(0.0, "x", "0"), state_line(1e-6, "1", "0"),
              state_line(19.7e-6, "0", "0"), state_line(33.4e-6, "0", "1"),
              state_line(40.0e-6, "1", "0"), state_line(52.0e-6, "0", "1")]
    assert run.flag_time(states) == pytest.approx(33.4e-6, abs=1e-15)
    assert run.hold_release(states) == pytest.approx(19.7e-6, abs=1e-15)


def test_flag_time_fails_never_locked_or_garbled():
    states = [state_line(1e-6, "1", "0"), state_line(19.7e-6, "0", "x")]
    with pytest.raises(run.RunError, match="never rose"):
        run.flag_time(states)
    with pytest.raises(run.RunError, match="never released"):
        run.hold_release(states[:1])
    garbled = state_line(33.4e-6, "0", "1")
    garbled[1] = "33.4us"
    with pytest.raises(run.RunError, match="garbled"):
        run.flag_time(states + [garbled])
    with pytest.raises(run.RunError, match="garbled"):
        run.flag_time([state_line(33.4e-6, "0", "1")[:-2]])
    swapped = state_line(33.4e-6, "0", "1")
    swapped[2], swapped[4] = swapped[4], swapped[2]
    with pytest.raises(run.RunError, match="garbled"):
        run.flag_time([swapped])


@pytest.mark.parametrize("park", [0.82, 0.98])
def test_lock_run_searches_at_the_park_and_flags_a_window_after(tmp_path, park):
    loaded = typical()
    loaded["pump"]["hold_v"] = park
    result = run.lock_run(loaded, tmp_path)
    assert result["search_v"] == pytest.approx(park, abs=1e-3)

    # The flag comes at the end of the first monitor window of 2,048
    # reference cycles after hold falls, two clk cycles of synchroniser later.
    released = float(next(line for line in open(tmp_path / "lock.log")
                          if line.startswith("release ")).split()[1])
    window = 2048 / loaded["reference_hz"]
    opened = run.hold_release(result["states"]) - released
    assert result["flag_s"] - opened == pytest.approx(window, abs=0.1e-6)
    assert result["lock_s"] < result["flag_s"]


# --------------------------------------------------- drift and guards ---

def test_drift_terms_of_a_bowed_tank():
    # 4.8 GHz at 25 C, falling 0.1 ppm a degree and bowing 2 ppm a square degree
    temps = [-40.0, 25.0, 105.0]
    frequencies = [4.8e9 * (1 - 1e-7 * (t - 25) + 2e-6 * (t - 25) ** 2) for t in temps]
    linear, square = params.drift_terms({"temp_c": temps, "f_hz": frequencies}, 25.0)
    assert linear == pytest.approx(-1e-7, rel=1e-6)
    assert square == pytest.approx(2e-6, rel=1e-6)
    tank = {"drift_per_c": linear, "drift_per_c2": square}
    assert params.drift_factor(tank, 25.0, 105.0) == pytest.approx(frequencies[2] / 4.8e9, rel=1e-9)
    assert params.drift_factor(tank, 25.0, -40.0) == pytest.approx(frequencies[0] / 4.8e9, rel=1e-9)


def test_drift_terms_of_two_points_are_linear():
    linear, square = params.drift_terms({"temp_c": [-40.0, 105.0], "f_hz": [4.81e9, 4.79e9]}, -40.0)
    assert linear == pytest.approx((4.79 / 4.81 - 1) / 145, rel=1e-9)
    assert square == 0.0
    assert params.drift_terms(None, 25.0) == (0.0, 0.0)


def test_drift_case_follows_the_tank(tmp_path):
    loaded = typical()
    result = run.drift_case(loaded, tmp_path, ramp_s=2e-6)
    assert result["holds"]

    # vctrl when hot is the tank's lock voltage with the drift applied
    tank = params.fit(loaded)
    hot = params.drift_factor(tank, loaded["temp"], 105) * (1 + result["detune"])
    low, high = 0.0, 1.8
    for _ in range(60):
        middle = 0.5 * (low + high)
        if params.tank_frequency(tank, result["code"], middle) * hot < 4.8e9:
            low = middle
        else:
            high = middle
    assert result["vctrl_max"] == pytest.approx(low, abs=5e-3)
    assert result["vctrl_max"] - result["vctrl_start"] > 0.1


def test_drift_case_rails_on_a_large_drift(tmp_path):
    loaded = typical()
    temps = loaded["qvco"]["drift"]["temp_c"]
    loaded["qvco"]["drift"]["f_hz"] = [4.8e9 * (1 - 1.4e-4 * (t - 25)) for t in temps]
    result = run.drift_case(loaded, tmp_path, ramp_s=2e-6)
    assert result["railed"] and not result["holds"]


def test_drift_case_holds_a_small_drift_in_either_sign(tmp_path):
    for sign in (1, -1):
        loaded = typical()
        temps = loaded["qvco"]["drift"]["temp_c"]
        loaded["qvco"]["drift"]["f_hz"] = [4.8e9 * (1 + sign * 2e-5 * (t - 25)) for t in temps]
        result = run.drift_case(loaded, tmp_path / f"sign{sign}", ramp_s=2e-6)
        assert result["holds"] and not result["railed"]
        assert np.sign(result["landing_hz"]) == sign

        # half a band step and one count of 512 in the search window
        assert abs(result["landing_hz"]) == pytest.approx(result["step_hz"] / 2 + 4.8e9 / 512,
                                                          rel=1e-9)
        assert 20e6 < result["step_hz"] < 40e6


def test_assertion_of_divider_rate(tmp_path):
    loaded = typical()
    loaded["divider"]["max_input_hz"] = 4.7e9
    with pytest.raises(run.RunError, match="divider input"):
        run.step_response(loaded, 0.0, 5, tmp_path)


def test_assertion_of_reset_pulse_against_dead_zone(tmp_path):
    loaded = typical()
    loaded["pfd"]["dead_zone_s"] = 0.3e-9
    with pytest.raises(run.RunError, match="reset pulse"):
        run.step_response(loaded, 0.0, 5, tmp_path)


def test_assertion_of_bias_before_oscillator(tmp_path):
    loaded = typical()
    loaded["bias"]["startup_s"] = 1.5e-6
    with pytest.raises(run.RunError, match="before the bias was valid"):
        run.lock_run(loaded, tmp_path, stop_s=2e-6)

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# blocks.py    block measurements, model parameters and model figures
# ----------------------------------------------------------------------------

import importlib
import json
import os
import resource
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, ROOT)

import blocks_loop  # noqa: E402
from measure import RATIO, REFERENCE_HZ  # noqa: E402

DEFAULT_TEMP = {"tt": 25.0, "ss": 105.0, "ff": -40.0}


# ---------------------------------------------------------------- parts ---

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Parts:
    """Runs each part once, with its CPU time, and keeps why a part failed."""

    def __init__(self):
        self.cpu = {}
        self.failed = {}
        self.results = {}

    def run(self, name, function, needs=()):
        missing = [need for need in needs if need not in self.results]
        if missing:
            self.failed[name] = f"not run, it needs {', '.join(missing)}"
            return None
        started = cpu_seconds()
        # A part fails on any exception, a crash or a missing module included,
        # and the parts after it that need it are not run.
        try:
            self.results[name] = function()
        except Exception as error:
            self.failed[name] = f"{type(error).__name__}: {error}"
        self.cpu[name] = cpu_seconds() - started
        return self.results.get(name)


# ------------------------------------------------------------ oscillator ---

def kvco_highest(qvco):
    """Highest oscillator gain of the bands, in Hz/V.

    Each band's gain is its mean slope over the usable control range. The fine
    curve at the locking code gives how far the local slope rises above that
    mean, and the same rise is applied to the steepest band.
    """
    low, high = qvco["vctrl_v"]
    bands = np.array(qvco["f_hz"], dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2 or high <= low:
        raise blocks_loop.MeasureError("qvco section has no band table")
    means = (bands[:, 1] - bands[:, 0]) / (high - low)
    voltages = np.array(qvco["tuning"]["vctrl_v"], dtype=float)
    frequencies = np.array(qvco["tuning"]["f_hz"], dtype=float)
    slopes = np.diff(frequencies) / np.diff(voltages)
    inside = (voltages[:-1] >= low - 1e-9) & (voltages[1:] <= high + 1e-9)
    if not np.any(inside):
        raise blocks_loop.MeasureError("fine tuning curve has no segment inside the usable range")
    code = qvco["tuning"]["code"]
    rise = max(1.0, float(np.max(slopes[inside])) / means[code])
    highest = float(np.max(means)) * rise
    if highest <= 0:
        raise blocks_loop.MeasureError("no band has a positive gain")
    return highest


def qvco_part(folder, vdd, corner):
    module = importlib.import_module("blocks_qvco")
    return module.measure(folder, vdd, corner)


# ------------------------------------------------------------ parameters ---

def parameters(results, corner, vdd, temp):
    qvco = results["qvco"]
    pump = results["pump"]
    spur = results["spur"]
    icp = 0.5 * (pump["pump"]["up_a"] + pump["pump"]["down_a"])
    model_pump = {key: pump["pump"][key] for key in
                  ["up_a", "down_a", "offset_s", "vout_min_v", "vout_max_v", "leak_a",
                   "hold_v", "hold_ohm", "trim_gain", "trim_code"]}
    return {
        "corner": corner, "vdd": vdd, "temp": temp, "source": "schematic",
        "note": f"blocks bench at {corner}, every block on its schematic",
        "reference_hz": REFERENCE_HZ, "ratio": RATIO,
        "bias":    dict(results["bias"]["bias"]),
        "qvco":    qvco["qvco"],
        "divider": {key: results["divider"]["divider"][key] for key in ["max_input_hz", "delay_s"]},
        "pfd":     dict(pump["pfd"]),
        "pump":    model_pump,
        "filter":  dict(results["filter"]["filter"]),
        "noise_raw": {
            "vco":     qvco["noise_raw"]["vco"],
            "pump":    {**pump["noise_pump"], "on_time_s": spur["on_time_s"], "icp_a": icp},
            "divider": {"edge_rms_s": results["divider"]["noise_divider"]["edge_rms_s"]},
        },
    }


def build_parameters(results, folder, corner, vdd, temp):
    """Write the parameter JSON with its noise section and load it back checked."""
    noise_budget = importlib.import_module("model.noise_budget")
    model_params = importlib.import_module("model.params")
    params = parameters(results, corner, vdd, temp)
    params["noise"] = noise_budget.sources(params)
    path = os.path.join(folder, "model_params.json")
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1)
    return model_params.load(path)


# ------------------------------------------------------------------ model ---

def bandwidths(params):
    loop = importlib.import_module("model.loop")
    rows = loop.bandwidth_margin(params)
    if not rows:
        raise blocks_loop.MeasureError("no band covers the locking range in the model")
    return rows


def lock_time(params, folder):
    run = importlib.import_module("model.run")
    return run.lock_time(params, os.path.join(folder, "model_lock"))


def jitter(params):
    loop = importlib.import_module("model.loop")
    rms, _ = loop.jitter(params, params["noise"])
    if not np.isfinite(rms) or rms <= 0:
        raise blocks_loop.MeasureError(f"model jitter {rms!r} is not a positive number")
    return rms


# ------------------------------------------------------------------ report ---

def report(results):
    lines = []
    if "qvco" in results:
        lines.append("blocks: oscillator figures, QVCO on transistors (schematic)")
        lines += [(name, value) for name, value in results["qvco"]["figures"].items()]
    if "varactor" in results:
        lines.append(("varactor_load_pf", results["varactor"] * 1e12))
    if "pump" in results:
        pump, pfd = results["pump"]["pump"], results["pump"]["pfd"]
        lines.append("blocks: detector and pump at the locking vctrl, trim 01 (schematic)")
        lines += [("pump_vctrl_v", pump["vctrl_v"]),
                  ("pump_up_ua", pump["up_a"] * 1e6),
                  ("pump_down_ua", pump["down_a"] * 1e6),
                  ("pump_offset_ps", pump["offset_s"] * 1e12),
                  ("pump_vout_min_v", pump["vout_min_v"]),
                  ("pump_vout_max_v", pump["vout_max_v"]),
                  ("pump_leak_na", pump["leak_a"] * 1e9),
                  ("pump_hold_v", pump["hold_v"]),
                  ("pump_hold_kohm", pump["hold_ohm"] / 1e3),
                  ("pfd_reset_pulse_ps", pfd["reset_pulse_s"] * 1e12),
                  ("pfd_dead_zone_ps", pfd["dead_zone_s"] * 1e12)]
    if "filter" in results:
        fitted = results["filter"]["filter"]
        lines.append("blocks: loop filter AC with the varactor load, fitted (schematic)")
        lines += [("filter_r1_kohm", fitted["r1_ohm"] / 1e3),
                  ("filter_c1_pf", fitted["c1_f"] * 1e12),
                  ("filter_c2_pf", fitted["c2_f"] * 1e12),
                  ("filter_r3_kohm", fitted["r3_ohm"] / 1e3),
                  ("filter_c3_pf", fitted["c3_f"] * 1e12),
                  ("filter_fit_residual", results["filter"]["residual"])]
    if "spur" in results:
        spur = results["spur"]
        lines.append("blocks: reference spur, detector, pump and filter in lock with the "
                     "highest band gain (schematic)")
        lines += [("spur_kvco_mhz_per_v", spur["kvco_hz_per_v"] / 1e6),
                  ("spur_ripple_uv", spur["ripple_v"] * 1e6),
                  ("spur_dbc", spur["spur_dbc"])]
    if "divider" in results:
        divider = results["divider"]
        lines.append("blocks: feedback divider (schematic)")
        lines += [("divider_max_input_ghz", divider["divider"]["max_input_hz"] / 1e9),
                  ("divider_at_sweep_top", divider["divider"]["at_sweep_top"]),
                  ("divider_delay_ps", divider["divider"]["delay_s"] * 1e12),
                  ("divider_edge_jitter_fs", divider["noise_divider"]["edge_rms_s"] * 1e15)]
    if "bias" in results:
        lines.append("blocks: bias start-up into its consumers (schematic)")
        lines.append(("bias_startup_ns", results["bias"]["bias"]["startup_s"] * 1e9))
    if "bandwidth" in results:
        rows = results["bandwidth"]
        lines.append(f"blocks: loop bandwidth and margin over bands "
                     f"{', '.join(str(row[0]) for row in rows)} (model)")
        lines += [("model_bw_min_mhz", min(row[1] for row in rows) / 1e6),
                  ("model_bw_max_mhz", max(row[1] for row in rows) / 1e6),
                  ("model_pm_min_deg", min(row[2] for row in rows))]
    if "lock" in results:
        lines.append("blocks: lock time from reset with the band search of rtl/ (model)")
        lines.append(("model_lock_us", results["lock"] * 1e6))
    if "jitter" in results:
        lines.append("blocks: integrated random jitter 10 kHz to 40 MHz, estimated from ISF "
                     "and .noise, never from a noiseless transient (model)")
        lines.append(("model_jitter_ps", results["jitter"] * 1e12))
    for line in lines:
        if isinstance(line, str):
            print(line)
        else:
            print(f"{line[0]} = {line[1]:.6g}")


# ------------------------------------------------------------------- main ---

def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temp = float(os.environ.get("SIGNOFF_TEMP", DEFAULT_TEMP.get(corner, 25.0)))
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.getcwd()))
    parts = Parts()
    got = parts.results

    # blocks on transistors
    parts.run("qvco", lambda: qvco_part(folder, vdd, corner))

    def lock_v():
        return got["qvco"]["qvco"]["tuning"]["vctrl_lock_v"]

    parts.run("varactor", lambda: blocks_loop.measure_varactor_load(folder, vdd, lock_v()),
              needs=["qvco"])
    parts.run("pump", lambda: blocks_loop.measure_pump(folder, vdd, lock_v(), got["varactor"]),
              needs=["qvco", "varactor"])
    parts.run("filter", lambda: blocks_loop.measure_filter(folder, vdd, got["varactor"], lock_v()),
              needs=["qvco", "varactor"])
    parts.run("spur", lambda: spur_part(folder, vdd, lock_v(), got),
              needs=["qvco", "varactor", "pump"])
    parts.run("divider", lambda: blocks_loop.measure_divider(folder, vdd))
    parts.run("bias", lambda: blocks_loop.measure_bias(folder, vdd))

    # model parameters and the model's figures
    blocks = ["qvco", "varactor", "pump", "filter", "spur", "divider", "bias"]
    parts.run("params", lambda: build_parameters(got, folder, corner, vdd, temp), needs=blocks)
    parts.run("bandwidth", lambda: bandwidths(got["params"]), needs=["params"])
    parts.run("lock", lambda: lock_time(got["params"], folder), needs=["params"])
    parts.run("jitter", lambda: jitter(got["params"]), needs=["params"])

    report(got)
    for name, seconds in parts.cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    for name, reason in parts.failed.items():
        print(f"blocks: part {name} failed: {reason}", file=sys.stderr)
    return 1 if parts.failed else 0


def spur_part(folder, vdd, vctrl, got):
    kvco = kvco_highest(got["qvco"]["qvco"])
    spur = blocks_loop.measure_spur(folder, vdd, vctrl, got["varactor"],
                                    got["pump"]["pump"]["offset_s"], kvco)
    spur["kvco_hz_per_v"] = kvco
    return spur


if __name__ == "__main__":
    sys.exit(main())

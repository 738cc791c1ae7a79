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
import measure  # noqa: E402
from measure import RATIO, REFERENCE_HZ, TARGET_HZ  # noqa: E402

DEFAULT_TEMP = {"tt": 25.0, "ss": 105.0, "ff": -40.0}

# used control range, gain within this fraction of its mean
GAIN_SPREAD = 0.10

# drift runs, three temperatures at the corner's supply, trap at 50 steps a cycle
DRIFT_TEMPS   = [-40.0, 25.0, 105.0]
DRIFT_STEPS   = 50
DRIFT_START   = 6.0e-9
DRIFT_COUNT   = 2.0e-9
DRIFT_SETTLED = 2e6

# wanted-order start, a kick into the Q tank at this fraction of the first cycle
WANTED_KICK_AT = 0.47
WANTED_CHARGE  = 200e-15
WANTED_WIDTH   = 10e-12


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


def taps_part(folder, vdd, qvco):
    module = importlib.import_module("blocks_taps")
    tuning = qvco["qvco"]["tuning"]
    return module.measure(folder, vdd, tuning["code"], tuning["vctrl_lock_v"])


# ------------------------------------------------------------ used range ---

def used_range(volts, frequencies, search, pump_low, pump_high, spread=GAIN_SPREAD):
    """Control range where the gain holds its mean within spread and the pump its current.

    The widest run of fine-curve segments that holds the search voltage and
    keeps each segment's gain within spread of the run's mean is taken, of
    equal runs the flatter and then the nearer-centred one, and it is cut to
    the pump's full-current range.
    """
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.size < 2 or volts.size != frequencies.size or np.any(np.diff(volts) <= 0):
        raise blocks_loop.MeasureError("fine curve needs two or more points with vctrl rising")
    gains = np.diff(frequencies) / np.diff(volts)
    best = None
    for first in range(gains.size):
        for last in range(first, gains.size):
            low, high = volts[first], volts[last + 1]
            if not low <= search <= high:
                continue
            mean = float(np.mean(gains[first:last + 1]))
            if mean <= 0 or np.max(np.abs(gains[first:last + 1] - mean)) > spread * mean:
                continue
            worst = float(np.max(np.abs(gains[first:last + 1] - mean))) / mean
            key = (last - first, -round(worst, 6), -abs(0.5 * (low + high) - search))
            if best is None or key > best[0]:
                best = (key, low, high)
    if best is None:
        raise blocks_loop.MeasureError(f"no segment about {search:.3f} V holds its gain within "
                                       f"{spread:.0%}")
    low, high = max(best[1], pump_low), min(best[2], pump_high)
    if not low < search < high:
        raise blocks_loop.MeasureError(f"the pump's range {pump_low:.3f} to {pump_high:.3f} V "
                                       f"leaves the search voltage {search:.3f} V no room")
    return float(low), float(high)


def at_used_range(qvco, low, high):
    """The qvco result with its band table and figures moved to the used range.

    The band table is measured at fixed ends. Each band's frequency at the
    used range's ends follows from the tank equation of the model, fitted
    from that table and the fine curve.
    """
    model_params = importlib.import_module("model.params")
    blocks_qvco = importlib.import_module("blocks_qvco")
    section = dict(qvco["qvco"])
    tank = model_params.fit({"qvco": section, "temp": 0.0})
    table = [[model_params.tank_frequency(tank, code, low), model_params.tank_frequency(tank, code, high)]
             for code in range(len(section["f_hz"]))]
    shared = blocks_qvco.measured_overlap(table, section["measured_codes"])
    bottom, top = blocks_qvco.measured_range(table, section["measured_codes"])
    section.update({"table_vctrl_v": section["vctrl_v"], "table_f_hz": section["f_hz"],
                    "vctrl_v": [low, high], "f_hz": table})
    figures = dict(qvco["figures"])
    figures.update({"qvco_used_low_v":        low,
                    "qvco_used_high_v":       high,
                    "qvco_f_low_ghz":         bottom / 1e9,
                    "qvco_f_high_ghz":        top / 1e9,
                    "qvco_overlap_min_mhz":   shared["overlap_hz"] / 1e6,
                    "qvco_overlap_code":      shared["code"],
                    "qvco_overlap_measured":  int(shared["measured"]),
                    "qvco_overlap_carry_mhz": shared["carry_overlap_hz"] / 1e6,
                    "qvco_overlap_carry_code": shared["carry_code"]})
    return {**qvco, "qvco": section, "figures": figures}


def used_part(got):
    tuning = got["qvco"]["qvco"]["tuning"]
    pump = got["pump"]["pump"]
    low, high = used_range(tuning["vctrl_v"], tuning["f_hz"], pump["hold_v"],
                           pump["vout_min_v"], pump["vout_max_v"])
    return at_used_range(got["qvco"], low, high)


# ---------------------------------------------------------------- drift ---

def drift_deck(vdd, code, vctrl, cells=None):
    blocks_qvco = importlib.import_module("blocks_qvco")
    path, pins = blocks_qvco.path_copy()
    lines = blocks_qvco.preamble("grillquad QVCO drift at a fixed code and vctrl", cells)
    lines += [path, blocks_qvco.divider_probe()]
    lines += ["", "* supplies", f"vsupply vdd 0 {vdd}", f"vbench vbnch 0 {vdd}", ""]
    lines += blocks_qvco.path_instance("xpath", vdd, code, vctrl, pins=pins)
    # A start from an I kick alone came up in the reversed order at tt and
    # -40 C, so a Q kick of the wanted sign follows, as the start_kick cell does.
    moment, peak = WANTED_KICK_AT / TARGET_HZ, 2 * WANTED_CHARGE / WANTED_WIDTH
    lines += [f"iwanted q_p q_n pwl(0 0 {moment:.6g} 0 {moment + WANTED_WIDTH / 2:.6g} {peak:.6g}"
              f" {moment + WANTED_WIDTH:.6g} 0)"]
    tick = 1 / (TARGET_HZ * DRIFT_STEPS)
    stop = DRIFT_START + DRIFT_COUNT
    saved = "v(i_p) v(i_n) v(q_p) v(q_n)"
    # The Q tank takes a nodeset, not an .ic, because an .ic at vdd/2 held its
    # common mode off its operating point and left a tail that read some
    # 7 MHz low at 6 ns.
    lines += ["", *blocks_qvco.tank_start(vdd),
              ".options method=trap", f".save {saved}", ".control", "set num_threads=1",
              "set filetype=binary"]
    for index, temp in enumerate(DRIFT_TEMPS):
        if index:
            lines += ["destroy all"]
        lines += [f"option temp={temp:g}", f"tran {tick:.5g} {stop:.6g} 0 {tick:.5g}",
                  f"write drift{index}.raw {saved}"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_drift(folder, vdd, code, vctrl):
    """Frequency at a fixed code and vctrl at -40, 25 and 105 C, each from its operating point."""
    blocks_qvco = importlib.import_module("blocks_qvco")
    last = f"drift{len(DRIFT_TEMPS) - 1}.raw"
    cells = blocks_qvco.transient_netlist(folder)
    blocks_qvco.simulate(folder, "drift", drift_deck(vdd, code, vctrl, cells), last)
    frequencies = []
    stop = DRIFT_START + DRIFT_COUNT
    middle = DRIFT_START + DRIFT_COUNT / 2
    for index, temp in enumerate(DRIFT_TEMPS):
        waves = measure.read_raw(os.path.join(folder, f"drift{index}.raw"),
                                 ["time", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"])
        time, inphase = waves["time"], waves["v(i_p)"] - waves["v(i_n)"]
        frequency, _, _ = blocks_qvco.whole_cycles(time, inphase, None, DRIFT_START, stop)
        first, _, _ = blocks_qvco.whole_cycles(time, inphase, None, DRIFT_START, middle)
        second, _, _ = blocks_qvco.whole_cycles(time, inphase, None, middle, stop)
        # The tanks keep a slow tail of up to 1 MHz a ns at 6 to 8 ns, much the
        # same at each temperature, so the check allows 2 MHz.
        if abs(second - first) > DRIFT_SETTLED:
            raise blocks_loop.MeasureError(f"drift run at {temp:g} C still moves "
                                           f"{(second - first) / 1e6:.2f} MHz over its window")
        lag, _ = blocks_qvco.order_of(waves, "", DRIFT_START, stop)
        if not 45 < lag < 135:
            raise blocks_loop.MeasureError(f"drift run at {temp:g} C came up with Q {lag:.0f} "
                                           f"degrees behind I")
        frequencies.append(float(frequency))
    return {"code": int(code), "vctrl_v": float(vctrl), "temp_c": list(DRIFT_TEMPS),
            "f_hz": frequencies}


def drift_part(got, folder, vdd):
    loop = importlib.import_module("model.loop")
    code, _ = loop.locking_code(got["params"])
    return measure_drift(folder, vdd, code, got["params"]["pump"]["hold_v"])


def drift_hold(got, folder, corner, vdd, temp):
    """The model calibrated cold with the worst landing, ramped hot and back."""
    run = importlib.import_module("model.run")
    results = dict(got)
    results["used"] = {**got["used"], "qvco": {**got["used"]["qvco"], "drift": got["drift"]}}
    params = build_parameters(results, folder, corner, vdd, temp)
    return run.drift_case(params, os.path.join(folder, "model_drift"))


# ------------------------------------------------------------ parameters ---

def parameters(results, corner, vdd, temp):
    qvco = results["used"]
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
            "taps":    results["taps"],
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
    """Settled lock, the locked flag and the search voltage of one lock run."""
    run = importlib.import_module("model.run")
    locked = run.lock_run(params, os.path.join(folder, "model_lock"))
    return {key: locked[key] for key in ["lock_s", "flag_s", "search_v"]}


def jitter(params):
    loop = importlib.import_module("model.loop")
    rms, _ = loop.jitter(params, params["noise"])
    if not np.isfinite(rms) or rms <= 0:
        raise blocks_loop.MeasureError(f"model jitter {rms!r} is not a positive number")
    return rms


def taps_share(params):
    """The taps' L at 1 MHz, their jitter and their share of the jitter's variance."""
    loop = importlib.import_module("model.loop")
    noise_budget = importlib.import_module("model.noise_budget")
    rms, spectra = loop.jitter(params, params["noise"])
    own = spectra["rms_s"]["taps"]
    return {"l_1mhz_dbc_hz": noise_budget.at(params["noise"]["taps"], 1e6),
            "rms_s": own, "share": (own / rms) ** 2}


# ------------------------------------------------------------------ report ---

def report(results):
    lines = []
    if "used" in results:
        lines.append("blocks: oscillator figures over the used control range, QVCO on "
                     "transistors (schematic)")
        lines += [(name, value) for name, value in results["used"]["figures"].items()]
    elif "qvco" in results:
        lines.append("blocks: oscillator figures at the ends of the band table, QVCO on "
                     "transistors (schematic)")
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
    if "taps" in results:
        taps = results["taps"]
        lines.append(f"blocks: tune_bias taps, .noise with the varactor load and gain from "
                     f"{taps['step_v'] * 1e3:g} mV tap steps at code {taps['code']} and "
                     f"{taps['vctrl_v']:.3f} V (schematic)")
        at_1mhz = int(np.argmin(np.abs(np.log(np.array(taps["frequency_hz"]) / 1e6))))
        for name, tap in taps["taps"].items():
            lines += [(f"taps_gain_{name}_mhz_per_v", tap["gain_hz_v"] / 1e6),
                      (f"taps_noise_1mhz_nv_{name}", tap["density_v2_hz"][at_1mhz] ** 0.5 * 1e9)]
        # The tap gains need not sum to minus the vctrl gain, since the kit's
        # varactor has a substrate terminal beside its well.
        total = sum(tap["gain_hz_v"] for tap in taps["taps"].values())
        lines += [("taps_vctrl_gain_mhz_per_v", taps["vctrl_gain_hz_v"] / 1e6),
                  ("taps_gain_sum_ratio", -total / taps["vctrl_gain_hz_v"])]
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
        lines += [("model_lock_us", results["lock"]["lock_s"] * 1e6),
                  ("model_locked_flag_us", results["lock"]["flag_s"] * 1e6),
                  ("model_search_vctrl_v", results["lock"]["search_v"])]
    if "jitter" in results:
        lines.append("blocks: integrated random jitter 10 kHz to 40 MHz, estimated from ISF "
                     "and .noise, never from a noiseless transient (model)")
        lines.append(("model_jitter_ps", results["jitter"] * 1e12))
    if "taps_share" in results:
        share = results["taps_share"]
        lines.append("blocks: tune_bias taps in the noise budget, open-loop L at 1 MHz and share "
                     "of the jitter's variance, estimated from .noise and tap steps (model)")
        lines += [("model_taps_l_1mhz_dbc_hz", share["l_1mhz_dbc_hz"]),
                  ("model_taps_jitter_fs", share["rms_s"] * 1e15),
                  ("model_taps_jitter_share_pct", share["share"] * 100)]
    if "drift" in results:
        drift = results["drift"]
        lines.append(f"blocks: drift at code {drift['code']} and {drift['vctrl_v']:.3f} V "
                     f"(schematic)")
        lines += [(f"drift_f_{name}_mhz", f / 1e6)
                  for name, f in zip(["cold", "room", "hot"], drift["f_hz"])]
        lines.append(("drift_spread_mhz", (max(drift["f_hz"]) - min(drift["f_hz"])) / 1e6))
    if "drift_hold" in results:
        hold = results["drift_hold"]
        lines.append("blocks: calibrated at -40 C with the worst landing, ramped to 105 C and "
                     "back (model)")
        lines += [("model_drift_holds", int(hold["holds"])),
                  ("model_drift_railed", int(hold["railed"])),
                  ("model_drift_inside_used", int(hold["inside_usable"])),
                  ("model_drift_landing_mhz", hold["landing_hz"] / 1e6),
                  ("model_drift_vctrl_min_v", hold["vctrl_min"]),
                  ("model_drift_vctrl_max_v", hold["vctrl_max"]),
                  ("model_drift_error_max_ps", hold["error_max_s"] * 1e12)]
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
    parts.run("used", lambda: used_part(got), needs=["qvco", "pump"])
    parts.run("spur", lambda: spur_part(folder, vdd, lock_v(), got),
              needs=["used", "varactor", "pump"])
    parts.run("divider", lambda: blocks_loop.measure_divider(folder, vdd))
    parts.run("bias", lambda: blocks_loop.measure_bias(folder, vdd))
    parts.run("taps", lambda: taps_part(folder, vdd, got["qvco"]), needs=["qvco"])

    # model parameters and the model's figures
    blocks = ["used", "varactor", "pump", "filter", "spur", "divider", "bias", "taps"]
    parts.run("params", lambda: build_parameters(got, folder, corner, vdd, temp), needs=blocks)
    parts.run("bandwidth", lambda: bandwidths(got["params"]), needs=["params"])
    parts.run("lock", lambda: lock_time(got["params"], folder), needs=["params"])
    parts.run("jitter", lambda: jitter(got["params"]), needs=["params"])
    parts.run("taps_share", lambda: taps_share(got["params"]), needs=["params"])

    # drift at the locking code, then the model ramped over temperature
    parts.run("drift", lambda: drift_part(got, folder, vdd), needs=["params"])
    parts.run("drift_hold", lambda: drift_hold(got, folder, corner, vdd, temp), needs=["drift"])

    report(got)
    for name, seconds in parts.cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    for name, reason in parts.failed.items():
        print(f"blocks: part {name} failed: {reason}", file=sys.stderr)
    return 1 if parts.failed else 0


def spur_part(folder, vdd, vctrl, got):
    kvco = kvco_highest(got["used"]["qvco"])
    spur = blocks_loop.measure_spur(folder, vdd, vctrl, got["varactor"],
                                    got["pump"]["pump"]["offset_s"], kvco)
    spur["kvco_hz_per_v"] = kvco
    return spur


if __name__ == "__main__":
    sys.exit(main())

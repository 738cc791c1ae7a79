#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    whole synthesizer loop, settling, transistor and model runs
# ----------------------------------------------------------------------------

import concurrent.futures
import functools
import json
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

import blocks_loop
import blocks_qvco
import closing
import measure
from measure import RATIO, REFERENCE_HZ, TAIL, TARGET_HZ

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import params as parameters  # noqa: E402
from model import run as model_run  # noqa: E402

LEVELS = ["qvco", "divider", "oscillator_path", "grillquad_analog"]

REFERENCE_EDGE = 100e-12
TRIM           = (0, 1)

# fit run windows
START          = 5e-9
WINDOW         = 6e-9
RECOVERY       = 3.5e-9
SWING          = 0.15

# transistor run, with the reference edge leading the first feedback edge
OFFSET         = 400e-12
LEAD           = 0.2e-9

# Band code and control voltage preset at each corner, read from this bench's
# own fit runs. The fit run checks them: a lock voltage more than
# PRESET_TOLERANCE from the preset, or outside the usable control range, means
# the oscillator has moved since they were read and fails the bench.
PRESET = {
    "tt": (9,  0.91),
    "ss": (8,  0.96),
    "ff": (10, 0.84),
}
PRESET_TOLERANCE = 0.10
USABLE_RANGE     = (0.5, 1.3)

FIT_SAVED  = ["v(xpath.i_p)", "v(xpath.i_n)", "v(fb)", "v(vctrl)", "i(vsweep)"]
COIL_SAVED = ["v(xpath.xvco.xcoili.pmid)", "v(xpath.xvco.ct_i)", "v(xpath.xvco.xcoili.nmid)"]
LOOP_SAVED = ["v(ref)", "v(xdut.fb)", "v(xdut.xpath.i_p)", "v(xdut.xpath.i_n)",
              "v(clk_i)", "v(clk_q)", "v(xdut.vctrl)", "i(vsupply)"]


# ----------------------------------------------------------- deck parts ---

# The folded netlist is written once, because the runs after the fit share it
# and a rewrite while another run reads it would truncate that run's cells.
@functools.lru_cache(maxsize=None)
def cells_netlist(folder):
    return blocks_qvco.transient_netlist(folder)


def preamble(title):
    kit = measure.kit_subcircuits(["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_1"])
    cells = cells_netlist(os.environ.get("SIGNOFF_DIR", os.getcwd()))
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {cells}",
             *kit]
    lines += [f".include {ROOT}/spice/{level}.spice" for level in LEVELS]
    return lines


def statics(vdd, code, extra):
    """Static controls, each through a kit driver."""
    bits = [(code >> bit) & 1 for bit in range(4, -1, -1)]
    levels = dict(zip(["band4", "band3", "band2", "band1", "band0"], bits))
    levels.update(extra)
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name} {name}_in 0 {vdd if level else 0}")
        lines.append(f"x{name} {name}_in 0 0 vbnch vbnch {name} sky130_fd_sc_hd__buf_1")
    return lines


def supplies(vdd):
    return ["", "* supplies", f"vsupply vdd   0 {vdd}", f"vbench  vbnch 0 {vdd}", ""]


def transient(stop, saved, raw, tick):
    return [".options method=trap",
            f".save {' '.join(saved)}",
            ".control",
            "set num_threads=1",
            "set filetype=binary",
            f"tran {tick:.4g} {stop:.6g} 0 {tick:.4g}",
            f"write {raw} {' '.join(saved)}",
            ".endc",
            ".end"]


def simulate(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    open(path, "w").write(text)
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    open(os.path.join(folder, f"{name}.log"), "w").write(run.stdout + run.stderr)
    raw = os.path.join(folder, f"{name}.raw")
    if run.returncode != 0 or not os.path.exists(raw):
        raise measure.MeasureError(f"ngspice failed on {name} (exit {run.returncode}), see {name}.log")
    return raw


# -------------------------------------------------------------- fit run ---

def state_nodes():
    """The fit run's names of the I tank, the divider and the I varactor with its bias taps."""
    netlist = cells_netlist(os.environ.get("SIGNOFF_DIR", os.getcwd()))
    text = open(netlist).read()
    text += "".join(open(f"{ROOT}/spice/{level}.spice").read() for level in LEVELS)
    cells = subcircuits(text)
    return (["xpath.i_p", "xpath.i_n"]
            + [f"xpath.xdiv.{node}" for node in internal_nodes(cells, "divider")]
            + [f"xpath.xvco.xvari.{node}" for node in internal_nodes(cells, "varactor")]
            + [f"xpath.xvco.{node}" for node in instance_nodes(cells, "qvco", "xvari")])


def fit(folder, vdd, code, preset):
    """Oscillator frequency at two control voltages and the path's locked state."""
    tick = 1 / (TARGET_HZ * 50)
    switch = START + WINDOW
    stop = switch + RECOVERY + WINDOW
    state = state_nodes()
    saved = list(dict.fromkeys(FIT_SAVED + COIL_SAVED + [f"v({node})" for node in state]))
    lines = preamble("grillquad oscillator fit at the preset band") + supplies(vdd)
    lines += [
        "* bias and oscillator path",
        "xbias vdd 0 en_bias en_vco en_div ivco icml irep ibuf bias",
        "xpath vdd 0 vctrl band4 band3 band2 band1 band0 ivco icml ibuf en_bias en_div",
        "+ park vref fb tap75 clk_i clk_q order_ok oscillator_path",
        "xirep irep irep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
        "",
        "* controls",
        *statics(vdd, code, {"en_bias": 1, "en_vco": 1, "en_div": 1}),
        f"vsweep sweep 0 pwl(0 {preset} {switch:.6g} {preset}"
        f" {switch + 100e-12:.6g} {preset + SWING})",
        "rsweep sweep vctrl 1k",
        "",
        "* loads",
        "cclk_i clk_i 0 20f",
        "cclk_q clk_q 0 20f",
        "xtap75 tap75 0 0 vbnch vbnch tap75_load sky130_fd_sc_hd__buf_1",
        "xfb    fb    0 0 vbnch vbnch fb_load    sky130_fd_sc_hd__buf_1",
        "",
        *blocks_qvco.tank_start(vdd, "xpath."),
        *blocks_qvco.tap_nodesets("xpath.xvco", vdd),
        *transient(stop, saved, "fit.raw", tick),
    ]
    raw = simulate(folder, "fit", "\n".join(lines) + "\n")
    waves = measure.read_raw(raw, ["time"] + saved)
    t = waves["time"]
    differential = waves["v(xpath.i_p)"] - waves["v(xpath.i_n)"]
    check_running(t, differential, switch - WINDOW, switch)
    check_running(t, differential, stop - WINDOW, stop)
    edges = measure.crossings(t, differential, 0.0)
    first = edges[(edges > START + 1e-9) & (edges < switch)]
    second = edges[edges > switch + RECOVERY]
    low, high = measure.frequency(first), measure.frequency(second)
    kvco = (high - low) / SWING
    if kvco <= 0:
        raise measure.MeasureError(f"oscillator gain {kvco:.3g} Hz/V is not positive")
    feedback = measure.crossings(t, waves["v(fb)"], vdd / 2)
    if feedback.size == 0 or feedback[0] > switch:
        raise measure.MeasureError("no feedback edge before the control step")
    inductive = (waves["v(xpath.i_p)"] - waves["v(xpath.xvco.xcoili.pmid)"]
                 + waves["v(xpath.xvco.ct_i)"] - waves["v(xpath.xvco.xcoili.nmid)"])
    start = locked_start(t, inductive, feedback, {node: waves[f"v({node})"] for node in state},
                         switch, low)

    # vctrl load from the charge that the control step took
    step = (t >= switch) & (t <= switch + RECOVERY)
    charge = -measure.average(t, waves["i(vsweep)"], switch, switch + RECOVERY) * RECOVERY
    moved = waves["v(vctrl)"][step][-1] - waves["v(vctrl)"][step][0]
    if moved < 0.5 * SWING:
        raise measure.MeasureError(f"vctrl moved {moved:.3g} V of a {SWING} V step")
    vlock = preset + (TARGET_HZ - low) / kvco
    check_preset(preset, vlock)
    return {"f_low": low, "f_high": high, "kvco": kvco, "cload": charge / moved,
            "vlock": vlock, "start": start}


def check_running(time, differential, start, stop):
    """Fail where the tank has died out, since its ringing still reads as a frequency."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise measure.MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    peak = float(np.max(np.abs(differential[inside])))
    if peak < blocks_qvco.AMPLITUDE_FLOOR:
        raise measure.MeasureError(f"the tank peaks at {peak * 1e3:.1f} mV differential between "
                                   f"{start:.4g} and {stop:.4g} s, so the oscillator has stopped")


def check_preset(preset, vlock):
    """Fail on a preset that the fitted lock voltage no longer supports."""
    if abs(vlock - preset) > PRESET_TOLERANCE:
        raise measure.MeasureError(f"stale preset: the fit locks at {vlock:.3f} V, "
                                   f"{vlock - preset:+.3f} V from the preset {preset} V")
    if not USABLE_RANGE[0] <= vlock <= USABLE_RANGE[1]:
        raise measure.MeasureError(f"stale preset: the fit locks at {vlock:.3f} V, "
                                   f"outside the usable range {USABLE_RANGE}")


# --------------------------------------------------------- locked start ---

# element letters with the node count of each, for elements that are not
# subcircuit instances
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "m": 4}


def subcircuits(text):
    """Each subcircuit's ports and element lines, by lower-case name, first definition kept."""
    cells, body = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            if len(words) < 2:
                raise measure.MeasureError(f"unnamed subcircuit: {line.strip()}")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            body = [] if words[1] not in cells else None
            if body is not None:
                cells[words[1]] = (ports, body)
        elif words[0] == ".ends":
            body = None
        elif body is not None and not words[0].startswith("."):
            body.append(words)
    return cells


def instance_head(words):
    """An instance line's nodes and cell name, before its parameters."""
    head = []
    for word in words[1:]:
        if "=" in word:
            break
        head.append(word)
    if len(head) < 2:
        raise measure.MeasureError(f"instance without nodes: {' '.join(words)}")
    return head[:-1], head[-1]


def instance_nodes(cells, cell, instance):
    """The nodes inside one subcircuit that one of its instances connects to."""
    if cell not in cells:
        raise measure.MeasureError(f"no subcircuit {cell} in the netlist")
    ports, body = cells[cell]
    for words in body:
        if words[0] == instance:
            connected, _ = instance_head(words)
            return [node for node in dict.fromkeys(connected) if node not in ports and node != "0"]
    raise measure.MeasureError(f"no instance {instance} in {cell}")


def internal_nodes(cells, cell):
    """Every node inside one subcircuit and the subcircuits it holds, with instance paths."""
    if cell not in cells:
        raise measure.MeasureError(f"no subcircuit {cell} in the netlist")
    ports, body = cells[cell]
    nodes = []
    for words in body:
        kind = words[0][0]
        if kind == "x":
            connected, name = instance_head(words)
            if name in cells:
                nodes += [f"{words[0]}.{node}" for node in internal_nodes(cells, name)]
        elif kind in NODE_COUNTS and len(words) > NODE_COUNTS[kind]:
            connected = words[1:1 + NODE_COUNTS[kind]]
        else:
            raise measure.MeasureError(f"element not understood in {cell}: {' '.join(words)}")
        nodes += [node for node in connected if node not in ports and node != "0"]
    return list(dict.fromkeys(nodes))


def locked_start(time, inductive, feedback, nodes, stop, f_low):
    """The path's state at the fit run's last coil-current peak before stop.

    At that instant the coil carries no inductive voltage, so an operating
    point with the tank nodes held there gives the coil the fit's own
    current and the tank starts at its steady swing. The first feedback edge
    after it follows from the cycles left in the count, run at the target.
    """
    peaks = measure.crossings(time, inductive, 0.0, rising=False)
    peaks = peaks[peaks < stop - 1 / f_low]
    if peaks.size == 0:
        raise measure.MeasureError("no coil-current peak in the fit run before the control step")
    start = peaks[-1]
    before = feedback[feedback < start]
    if before.size == 0:
        raise measure.MeasureError("no feedback edge in the fit run before the start instant")
    left = RATIO - (start - before[-1]) * f_low
    if not 0 < left <= RATIO:
        raise measure.MeasureError(f"{left:.3g} cycles left of a count of {RATIO}, "
                                   "so the feedback edges are not a steady count")
    values = {node: float(np.interp(start, time, wave)) for node, wave in nodes.items()}
    return {"instant": start, "first_feedback": left / TARGET_HZ, "ic": values}


# --------------------------------------------------------- settling run ---

def settle(folder, vdd, fitted):
    """The behavioural settling deck with this corner's oscillator fit."""
    text = open(os.path.join(ROOT, "benches", "closing.sp")).read()
    values = {"fcentre": TARGET_HZ, "kvco": fitted["kvco"], "vcentre": fitted["vlock"],
              "cload": fitted["cload"]}
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value:.6g}",
                              text, flags=re.M)
        if count != 1:
            raise measure.MeasureError(f"closing.sp has {count} lines for {name}")
    title, _, body = text.partition("\n")
    lines = preamble(title)[1:]
    text = "\n".join([title, *lines, body])
    return closing.settling(simulate(folder, "closing", text), vdd)


# ------------------------------------------------------- transistor run ---

def transistor(folder, vdd, code, fitted):
    """Ten reference cycles of the whole transistor deck, started in lock."""
    period = 1 / REFERENCE_HZ
    tick = 1 / (TARGET_HZ * 50)
    start = fitted["start"]
    first_reference = max(start["first_feedback"] - OFFSET, LEAD)
    if start["first_feedback"] - first_reference < 100e-12:
        raise measure.MeasureError(f"first feedback edge at {start['first_feedback']:.3g} s, too early to lead")
    stop = first_reference + (TAIL + 1.5) * period
    vlock = fitted["vlock"]
    lines = preamble("grillquad whole loop on transistors, started in lock") + supplies(vdd)
    lines += [
        "* synthesizer",
        "xdut vdd 0 ref clk_i clk_q clk75 tap75 band4 band3 band2 band1 band0",
        "+ trim1 trim0 en_bias en_vco en_div hold order_ok grillquad_analog",
        "",
        "* reference through a source impedance and a kit driver",
        f"vrefsrc refsrc 0 pulse(0 {vdd} {first_reference - REFERENCE_EDGE / 2:.6g}"
        f" {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} {period / 2 - REFERENCE_EDGE:.6g} {period:.6g})",
        "rrefsrc refsrc refin 50",
        "xrefdrv refin 0 0 vbnch vbnch ref sky130_fd_sc_hd__buf_2",
        "",
        "* static controls",
        *statics(vdd, code, {"trim1": TRIM[0], "trim0": TRIM[1], "en_bias": 1,
                             "en_vco": 1, "en_div": 1, "hold": 0}),
        "",
        "* loads",
        "cclk_i clk_i 0 20f",
        "cclk_q clk_q 0 20f",
        "xclk75 clk75 0 0 vbnch vbnch clk75_load sky130_fd_sc_hd__buf_1",
        "xtap75 tap75 0 0 vbnch vbnch tap75_load sky130_fd_sc_hd__buf_1",
        "",
        "* preset state",
        f".ic v(xdut.vctrl)={vlock:.4f} v(xdut.vcp)={vlock:.4f} v(xdut.xlf.zero)={vlock:.4f}",
        # The I tank, the divider and the I varactor's bias start from the
        # fit run's state, because from the operating point the prescaler's
        # first edge comes early and its coupling caps hold the kick's
        # offset, which put some 70 ps into the first reference cycle, and
        # the varactor taps keep the operating point's offset far longer
        # than the run. The Q tank starts at rest, since an .ic across a
        # coil also sets the coil's current.
        *[f".ic v(xdut.{node})={value:.6f}" for node, value in start["ic"].items()],
        f".nodeset v(xdut.xpath.q_p)={vdd / 2:.3f}  v(xdut.xpath.q_n)={vdd / 2:.3f}",
        *blocks_qvco.tap_nodesets("xdut.xpath.xvco", vdd),
        ".ic v(xdut.xpfd.clearb)=0",
        *transient(stop, LOOP_SAVED, "loop.raw", tick),
    ]
    raw = simulate(folder, "loop", "\n".join(lines) + "\n")
    waves = measure.read_raw(raw, ["time"] + LOOP_SAVED)
    t = waves["time"]
    half = vdd / 2

    reference = measure.crossings(t, waves["v(ref)"], half)
    feedback = measure.crossings(t, waves["v(xdut.fb)"], half)
    oscillator = measure.crossings(t, waves["v(xdut.xpath.i_p)"] - waves["v(xdut.xpath.i_n)"], 0.0)
    reference = reference[reference > feedback[0] - period / 2]
    errors = measure.phase_errors(reference, feedback, period)
    if len(errors) < TAIL + 1:
        raise measure.MeasureError(f"{len(errors)} locked cycles of {TAIL + 1}")
    count = measure.count_error(reference[:TAIL + 1], oscillator, RATIO, TAIL)
    window = (reference[0], reference[TAIL])
    current = -measure.average(t, waves["i(vsupply)"], *window)

    clock_i = measure.crossings(t, waves["v(clk_i)"], half)
    clock_q = measure.crossings(t, waves["v(clk_q)"], half)
    lag = measure.quadrature_lag(clock_i, clock_q, reference[TAIL - 1], reference[TAIL])
    inside = t > window[0]
    levels_ok = all([waves["v(clk_i)"][inside].min() < 0.1 * vdd,
                     waves["v(clk_q)"][inside].min() < 0.1 * vdd,
                     waves["v(clk_i)"][inside].max() > 0.9 * vdd,
                     waves["v(clk_q)"][inside].max() > 0.9 * vdd])
    cycles = measure.cycles_per_reference(reference[:TAIL + 1], oscillator, TAIL)
    control = np.interp(reference[:len(errors)], t, waves["v(xdut.vctrl)"])
    return {"errors": errors, "count": count, "cycles": cycles,
            "sign": measure.correction_sign(errors, control),
            "power": current * vdd, "lag": lag, "levels_ok": int(levels_ok)}


# ----------------------------------------------------------- model step ---

PUMP_KEYS = ["up_a", "down_a", "offset_s", "vout_min_v", "vout_max_v", "leak_a",
             "hold_v", "hold_ohm", "trim_gain", "trim_code"]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def step_parameters(folder, corner, vdd, temp, code, preset, fitted):
    """The model's step subset from the fit run and this bench's own block runs."""
    pump = blocks_loop.measure_pump(folder, vdd, fitted["vlock"], fitted["cload"])
    loop_filter = blocks_loop.measure_filter(folder, vdd, fitted["cload"], fitted["vlock"])
    delay = blocks_loop.measure_divider_delay(folder, vdd)
    volts = [preset, preset + SWING]
    frequencies = [fitted["f_low"], fitted["f_high"]]
    raw = {
        "corner": corner, "vdd": vdd, "temp": temp, "source": "schematic",
        "note": f"loop bench at {corner}, fit run at band {code} and block runs",
        "reference_hz": REFERENCE_HZ, "ratio": RATIO,
        "divider": {"delay_s": delay},
        "pfd":     dict(pump["pfd"]),
        "pump":    {key: pump["pump"][key] for key in PUMP_KEYS},
        "filter":  dict(loop_filter["filter"]),
        "qvco":    {"code": code, "vctrl_v": volts, "f_hz": frequencies,
                    "cload_f": fitted["cload"],
                    "tuning": {"code": code, "vctrl_v": volts, "f_hz": frequencies}},
    }
    path = os.path.join(folder, "step_params.json")
    with open(path, "w") as handle:
        json.dump(raw, handle, indent=1)
    return parameters.load_step(path)


def model_step(folder, params, code, fitted, errors):
    """The model on the transistor run's step, over the same reference cycles."""
    started = cpu_seconds()
    result = model_run.step_run(params, None, TAIL, os.path.join(folder, "model_step"),
                                code=code, vlock=fitted["vlock"], initial_s=errors[0])
    cpu = cpu_seconds() - started
    if result["slipped"]:
        raise measure.MeasureError(f"the model slipped after {len(result['errors'])} cycles")
    transistors = np.asarray(errors[:TAIL + 1])
    step = transistors[0] - params["pump"]["offset_s"]
    return {"errors": result["errors"], "step": step, "cpu": cpu,
            "agreement": measure.agreement_pct(result["errors"], transistors, step)}


# ----------------------------------------------------------------- main ---

def timed(times, name, function, *arguments):
    """One part's result, with its wall time kept under its name and said as it ends."""
    started = time.time()
    try:
        return function(*arguments)
    finally:
        times[name] = time.time() - started
        print(f"loop: {name} run ended after {times[name]:.0f} s", flush=True)


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    if corner not in PRESET:
        print(f"loop: no preset for corner {corner}", file=sys.stderr)
        return 2
    code, preset = PRESET[corner]
    times = {}
    print(f"loop: fit run of the oscillator path at band {code} started", flush=True)
    try:
        fitted = timed(times, "fit", fit, folder, vdd, code, preset)
    except measure.MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    # settling, transistor and block runs at once
    # The three share only the fit, so they run side by side, each on one
    # ngspice thread, and the bench takes the longest of them.
    print("loop: settling, transistor and block runs started", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        settling_job = pool.submit(timed, times, "settling", settle, folder, vdd, fitted)
        locked_job = pool.submit(timed, times, "transistor", transistor, folder, vdd, code, fitted)
        params_job = pool.submit(timed, times, "blocks", step_parameters, folder, corner, vdd,
                                 temp, code, preset, fitted)
    try:
        settling = settling_job.result()
        locked = locked_job.result()
    except measure.MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    print(f"loop: fit run, transistor oscillator path at band {code}")
    print(f"fit_f_low_ghz = {fitted['f_low'] / 1e9:.6g}")
    print(f"fit_kvco_mhz_per_v = {fitted['kvco'] / 1e6:.6g}")
    print(f"fit_vctrl_lock_v = {fitted['vlock']:.6g}")
    print(f"fit_vctrl_load_pf = {fitted['cload'] * 1e12:.6g}")
    print("loop: settling run, behavioural oscillator and divider with that fit")
    closing.report(settling)
    print("loop: transistor run, whole deck from lock for ten reference cycles")
    print(f"transistor_step_ps = {locked['errors'][0] * 1e12:.6g}")
    print(f"transistor_last_ps = {locked['errors'][-1] * 1e12:.6g}")
    print(f"count_cycles = {locked['cycles']:.6g}")
    print(f"count_error = {locked['count']}")
    print(f"correction_sign_ok = {locked['sign']}")
    print(f"power_mw = {locked['power'] * 1e3:.6g}")
    print(f"clk_quad_error_deg = {locked['lag'] - 90:.6g}")
    print(f"clk_levels_ok = {locked['levels_ok']}")

    status = 0
    try:
        params = params_job.result()
        started = time.time()
        step = model_step(folder, params, code, fitted, locked["errors"])
        times["model"] = time.time() - started
    except (measure.MeasureError, parameters.ParamsError, model_run.RunError) as error:
        print(f"loop: model step: {error}", file=sys.stderr)
        status = 1
    else:
        print("loop: model step, real-number model with this bench's fit and block runs")
        print(f"model_step_size_ps = {step['step'] * 1e12:.6g}")
        print(f"model_step_first_ps = {step['errors'][0] * 1e12:.6g}")
        print(f"model_step_last_ps = {step['errors'][-1] * 1e12:.6g}")
        print(f"step_agreement_pct = {step['agreement']:.6g}")
        print(f"model_step_cpu_s = {step['cpu']:.3g}")
    for name, seconds in times.items():
        print(f"{name}_run_s = {seconds:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())

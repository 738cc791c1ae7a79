# ----------------------------------------------------------------------------
# run.py    runs of the real-number model in Icarus
# ----------------------------------------------------------------------------
"""Runs of the SystemVerilog model.

Every run is limited by simulated time or reference cycles. A missing
iverilog or vvp, a failed compile, a crash, an assertion error of the model
or a run without its closing result line raises RunError.
"""

import glob
import math
import os
import resource
import shutil
import subprocess

import numpy as np

from model import params as parameters
from model.loop import locking_code

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")

BLOCKS = ["grillquad_params", "grillquad_bias", "grillquad_pfd", "grillquad_cp",
          "grillquad_loop_filter", "grillquad_qvco", "grillquad_divider",
          "grillquad_model"]

SETTLE_S      = 50e-12

# The band search counts both tap edges over 512 reference cycles, 512 counts
# at the target.
SEARCH_COUNTS = 512


class RunError(Exception):
    pass


# ------------------------------------------------------------- compile ---

def sources(bench, logic=None):
    files = [os.path.join(MODEL, f"{name}.sv") for name in BLOCKS]
    if bench == "lock":
        folder = logic or os.path.join(ROOT, "rtl")
        found = sorted(glob.glob(os.path.join(folder, "*.sv")))
        if not any(os.path.basename(path) == "grillquad_ctrl.sv" for path in found):
            raise RunError(f"no grillquad_ctrl.sv in {folder}")
        files += found
    return files + [os.path.join(MODEL, f"bench_{bench}.sv")]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RunError(f"{name} is not installed")
    return path


def compile(folder, bench="step", logic=None):
    """Compile the model and one bench into folder with iverilog once."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    output = os.path.join(folder, f"bench_{bench}.vvp")
    command = [tool("iverilog"), "-g2012", "-o", output] + sources(bench, logic)
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0 or not os.path.exists(output):
        raise RunError(f"iverilog failed on bench_{bench}: {run.stderr.strip()[:2000]}")
    return output


def simulate(compiled, params, folder, arguments, name, expected=()):
    """Run vvp with the parameter file; returns the printed lines and CPU seconds.

    An assertion whose text holds one of the expected fragments is a result of
    the case and is left in the log for the caller; any other one fails.
    """
    folder = os.path.abspath(folder)
    text = parameters.write_text(params, os.path.join(folder, f"{name}.txt"))
    command = [tool("vvp"), "-n", compiled, f"+params={text}"] + arguments
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RunError(f"vvp exited {run.returncode} on {name}, see {name}.log")
    lines = run.stdout.splitlines()
    errors = [line for line in lines + run.stderr.splitlines() if line.startswith(("ERROR", "FATAL"))
              and not (line.startswith("ERROR") and any(fragment in line for fragment in expected))]
    if errors:
        raise RunError(f"model assertion in {name}: {errors[0]}")
    if "result done" not in lines:
        raise RunError(f"{name} printed no result line, see {name}.log")
    return lines, cpu


def edges(lines, kind):
    found = [line.split() for line in lines if line.startswith(kind + " ")]
    try:
        return np.array([[float(value) for value in row[1:]] for row in found])
    except ValueError as error:
        raise RunError(f"unparsed {kind} line: {error}") from error


def nearest_errors(reference, feedback, period):
    """Feedback less the nearest reference edge, nan where none within half a period."""
    if feedback.size == 0:
        return np.full(reference.size, np.nan)
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    before, after = feedback[index - 1], feedback[index]
    nearest = np.where(np.abs(before - reference) < np.abs(after - reference), before, after)
    if feedback.size == 1:
        nearest = np.full(reference.size, feedback[0])
    errors = nearest - reference
    errors[np.abs(errors) >= period / 2] = np.nan
    return errors


# ----------------------------------------------------------- lock point ---

def started_in_lock(params, vlock, offset_s, frequency=None):
    """Plusargs for a start in lock with the feedback edge offset_s late.

    The divider's first edge comes half a division after the start, at the
    target or at the oscillator frequency given.
    """
    if frequency is None:
        half = 0.5 / params["reference_hz"]
    else:
        half = 0.5 * params["ratio"] / frequency
    first = half + params["divider"]["delay_s"] - offset_s
    if first <= 0:
        raise RunError(f"a feedback offset of {offset_s:.3g} s cannot be started")
    return ["+running", f"+vctrl_start={vlock:.9f}", "+divider_phase=0",
            f"+first_s={first:.15e}"]


# ------------------------------------------------------------ step ---

def step_response(params, step_s, cycles, folder, code=None, vlock=None, initial_s=None):
    """Detector phase error (feedback less reference, s) at each reference cycle.

    The loop starts in lock at the locking code with vctrl at its lock
    voltage, and the first feedback edge is step_s later than the static
    offset puts it. A bench that has its own start gives the band code and
    lock voltage, and may give initial_s, the error at the first reference
    edge, in place of step_s. The step subset needs code and vlock.
    """
    result = step_run(params, step_s, cycles, folder, code=code, vlock=vlock, initial_s=initial_s)
    return result["errors"]


def step_start(params, step_s, code, vlock, initial_s):
    """Band, lock voltage, first error and oscillator frequency of a step run."""
    if (step_s is None) == (initial_s is None):
        raise RunError("a step run takes step_s or initial_s, exactly one")
    first = params["pump"]["offset_s"] + step_s if initial_s is None else initial_s
    if code is None and vlock is None:
        if params.get("purpose") == "step":
            raise RunError("the step subset needs the band code and lock voltage of its bench")
        code, vlock = locking_code(params)
        return code, vlock, first, None
    if code is None or vlock is None:
        raise RunError("a step run takes both the band code and the lock voltage, or neither")
    try:
        frequency = parameters.tank_frequency(parameters.fit(params), code, vlock)
    except parameters.ParamsError as error:
        raise RunError(f"no start at band {code}: {error}") from error
    return code, vlock, first, frequency


def step_run(params, step_s, cycles, folder, extra=None, code=None, vlock=None, initial_s=None):
    code, vlock, first, frequency = step_start(params, step_s, code, vlock, initial_s)
    compiled = compile(folder, "step")
    arguments = started_in_lock(params, vlock, first, frequency)
    arguments += [f"+cycles={int(cycles)}", f"+band={code}",
                  f"+trim={params['pump']['trim_code']}"] + (extra or [])
    lines, cpu = simulate(compiled, params, folder, arguments, "step")
    reference = edges(lines, "ref")
    feedback = edges(lines, "fb")
    if reference.size == 0 or feedback.size == 0:
        raise RunError("step run printed no edges")
    period = 1 / params["reference_hz"]
    errors = nearest_errors(reference[:, 0], feedback[:, 0], period)
    slipped = np.nonzero(np.isnan(errors))[0]
    if slipped.size:
        errors = errors[:slipped[0]]
    return {"errors": errors, "code": code, "vlock": vlock, "cpu_s": cpu,
            "vctrl": reference[:len(errors), 1], "temperature": reference[:len(errors), 2],
            "slipped": bool(slipped.size), "cycles": reference.shape[0]}


# ------------------------------------------------------------ lock time ---

def lock_run(params, folder, stop_s=45e-6, logic=None, extra=None):
    """Lock from rst_n release, the logic searching the band: settled lock, flag and search voltage."""
    compiled = compile(folder, "lock", logic)
    arguments = [f"+stop_s={stop_s:.9g}"] + (extra or [])
    lines, cpu = simulate(compiled, params, folder, arguments, "lock")
    released = edges(lines, "release")
    reference = edges(lines, "ref")
    feedback = edges(lines, "fb")
    if released.shape[0] != 1 or reference.size == 0:
        raise RunError("lock run printed no release or reference edges")
    period = 1 / params["reference_hz"]
    errors = nearest_errors(reference[:, 0], feedback[:, 0] if feedback.size else feedback,
                            period)
    released_at = float(released[0, 0])
    lock_s, settled = settled_lock(reference[:, 0] - released_at, errors)
    states = [line.split() for line in lines if line.startswith("state ")]
    opened = hold_release(states)
    before = reference[:, 0] < opened
    if not np.any(before):
        raise RunError("no reference edge before hold was released")
    return {"lock_s": lock_s, "flag_s": flag_time(states) - released_at,
            "search_v": float(reference[before][-1, 1]),
            "settled_s": settled, "errors": errors, "times": reference[:, 0] - released_at,
            "vctrl": reference[:, 1], "states": states, "cpu_s": cpu}


def state_flags(states):
    """Time and the named flags of each state line of a lock run."""
    rows = []
    for fields in states:
        if len(fields) != 14 or fields[0] != "state" or fields[2:13:2] != [
                "hold", "locked", "cal_fail", "band", "en_vco", "order_ok"]:
            raise RunError(f"garbled state line: {' '.join(fields)}")
        try:
            time = float(fields[1])
        except ValueError as error:
            raise RunError(f"garbled state line: {' '.join(fields)}") from error
        rows.append((time, dict(zip(fields[2:13:2], fields[3:14:2]))))
    return rows


def flag_time(states):
    """Time of the first rise of the locked flag in the state lines."""
    for time, flags in state_flags(states):
        if flags["locked"] == "1":
            return time
    raise RunError("the locked flag never rose in the lock run")


def hold_release(states):
    """Time at which hold first fell, the end of the first band search."""
    held = None
    for time, flags in state_flags(states):
        if flags["hold"] == "0" and held == "1":
            return time
        held = flags["hold"]
    raise RunError("hold was never released in the lock run")


def settled_lock(times, errors, tail=20, band=SETTLE_S):
    """Time of the first edge after which the error stays within band of its end value.

    The end value is the mean of the last tail errors, which must themselves
    lie within the band. A missing feedback edge (nan) counts as outside.
    """
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if times.size != errors.size or errors.size < 2 * tail:
        raise RunError(f"{errors.size} phase errors, at least {2 * tail} needed")
    end = errors[-tail:]
    if np.any(np.isnan(end)):
        raise RunError("no feedback edge near the last reference edges, not locked")
    settled = float(np.mean(end))
    if np.max(np.abs(end - settled)) > band:
        raise RunError("phase error still moving at the end of the run")
    outside = np.isnan(errors) | (np.abs(errors - settled) > band)
    last = int(np.nonzero(outside)[0][-1]) if np.any(outside) else -1
    if last + 1 >= errors.size - tail:
        raise RunError("lock reached too close to the end of the run to be judged")
    return float(times[last + 1]), settled


# ---------------------------------------------------------------- drift ---

RAILED = "pump operating point"


def drift_case(params, folder, ramp_s=10e-6, temp_low=-40.0, temp_high=105.0,
               counts=SEARCH_COUNTS):
    """Calibrated cold with the worst landing, ramped hot and back.

    The landing is half a band step plus one count of the search,
    placed on the side that the largest drift over the ramp widens. The drift is
    qvco.drift of the parameters. Lock holds when no cycle slips, the pump
    stays inside its range and the error settles back within 50 ps.
    """
    tank = parameters.fit(params)
    if "drift" not in params["qvco"]:
        raise RunError("no qvco.drift in the parameters")
    target = params["reference_hz"] * params["ratio"]
    code, _ = locking_code(params, tank)
    search = params["pump"]["hold_v"]
    cold = parameters.drift_factor(tank, params["temp"], temp_low)
    ramp = np.linspace(temp_low, temp_high, 146)
    moved = np.array([parameters.drift_factor(tank, params["temp"], t) for t in ramp]) / cold - 1
    step = abs(parameters.tank_frequency(tank, max(code - 1, 0), search)
               - parameters.tank_frequency(tank, code, search))
    landing = step / 2 + target / counts
    side = 1.0 if moved[np.argmax(np.abs(moved))] < 0 else -1.0
    detune = (target - side * landing) / (parameters.tank_frequency(tank, code, search) * cold) - 1

    # lock vctrl of the detuned band when cold
    low, high = search - 1.0, search + 1.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if parameters.tank_frequency(tank, code, middle) * cold * (1 + detune) < target:
            low = middle
        else:
            high = middle
    vlock = 0.5 * (low + high)

    cycles = int(math.ceil((2 * ramp_s + 2e-6) * params["reference_hz"]))
    compiled = compile(folder, "step")
    arguments = started_in_lock(params, vlock, params["pump"]["offset_s"])
    arguments += [f"+cycles={cycles}", f"+band={code}", f"+trim={params['pump']['trim_code']}",
                  f"+detune={detune:.12g}", f"+temperature={temp_low}", f"+ramp_s={ramp_s:.9g}",
                  f"+temp_low={temp_low}", f"+temp_high={temp_high}"]
    # A loop that rails leaves the pump's range, which ends the case unheld.
    lines, cpu = simulate(compiled, params, folder, arguments, "drift", expected=(RAILED,))
    railed = RAILED in open(os.path.join(os.path.abspath(folder), "drift.log")).read()
    reference = edges(lines, "ref")
    feedback = edges(lines, "fb")
    errors = nearest_errors(reference[:, 0], feedback[:, 0], 1 / params["reference_hz"])
    slipped = bool(np.any(np.isnan(errors)))
    offset = params["pump"]["offset_s"]
    settled = bool(not slipped and np.max(np.abs(errors[-20:] - offset)) < SETTLE_S)
    low_v, high_v = params["qvco"]["vctrl_v"]
    inside = bool(low_v <= np.min(reference[:, 1]) and np.max(reference[:, 1]) <= high_v)
    return {"holds": not slipped and settled and not railed, "railed": railed,
            "inside_usable": inside, "code": code, "detune": detune,
            "landing_hz": -side * landing, "step_hz": step, "vctrl_start": vlock,
            "vctrl_min": float(np.min(reference[:, 1])), "vctrl_max": float(np.max(reference[:, 1])),
            "error_max_s": float(np.nanmax(np.abs(errors - offset))), "cpu_s": cpu}


# ------------------------------------------------------------------ main ---

def main(argv):
    """Usage: python3 -m model.run PARAMS.json FOLDER, prints the model's figures."""
    from model import loop

    if len(argv) != 3:
        print(main.__doc__)
        return 2
    values = parameters.load(argv[1])
    folder = os.path.abspath(argv[2])
    print(f"model: parameters of corner {values['corner']}, source {values['source']}")

    bands = loop.bandwidth_margin(values)
    for code, bandwidth, margin in bands:
        print(f"model_band{code:02d}_bw_mhz = {bandwidth / 1e6:.4g}")
        print(f"model_band{code:02d}_pm_deg = {margin:.4g}")
    print(f"model_bw_min_mhz = {min(b for _, b, _ in bands) / 1e6:.4g}")
    print(f"model_bw_max_mhz = {max(b for _, b, _ in bands) / 1e6:.4g}")
    print(f"model_pm_min_deg = {min(m for _, _, m in bands):.4g}")

    step = step_run(values, 200e-12, 150, os.path.join(folder, "step"))
    linear = loop.step_linear(values, 200e-12, 150, step["code"])
    errors = step["errors"] - values["pump"]["offset_s"]
    print(f"model_step_linear_max_ps = {np.max(np.abs(errors - linear[:errors.size])) * 1e12:.4g}")
    print(f"model_step_cpu_s = {step['cpu_s']:.3g}")

    locked = lock_run(values, os.path.join(folder, "lock"))
    print(f"model_lock_us = {locked['lock_s'] * 1e6:.4g}")
    print(f"model_locked_flag_us = {locked['flag_s'] * 1e6:.4g}")
    print(f"model_search_vctrl_v = {locked['search_v']:.4g}")
    print(f"model_lock_settled_ps = {locked['settled_s'] * 1e12:.4g}")
    print(f"model_lock_cpu_s = {locked['cpu_s']:.3g}")

    if "drift" in values["qvco"]:
        drift = drift_case(values, os.path.join(folder, "drift"))
        print(f"model_drift_landing_mhz = {drift['landing_hz'] / 1e6:.4g}")
        print(f"model_drift_holds = {int(drift['holds'])}")
        print(f"model_drift_inside_usable = {int(drift['inside_usable'])}")
        print(f"model_drift_vctrl_max_v = {drift['vctrl_max']:.4g}")
        print(f"model_drift_vctrl_min_v = {drift['vctrl_min']:.4g}")
        print(f"model_drift_cpu_s = {drift['cpu_s']:.3g}")
    else:
        print("model: no qvco.drift in the parameters, drift case not run")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv))

# ----------------------------------------------------------------------------
# measure.py    waveform reading and loop figures for the benches
# ----------------------------------------------------------------------------

import os
import re

import numpy as np

# synthesizer constants
REFERENCE_HZ = 150e6
RATIO        = 32
TARGET_HZ    = REFERENCE_HZ * RATIO
TAIL         = 10

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                         "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


class MeasureError(Exception):
    pass


# ------------------------------------------------------------ kit cells ---

def kit_subcircuits(names):
    """The kit's standard cells of these names, as .subckt blocks."""
    text = open(KIT_CELLS).read()
    blocks = []
    for name in names:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not found:
            raise MeasureError(f"kit cell {name} not found")
        blocks.append(found.group(0))
    return blocks


# ------------------------------------------------------------- raw files ---

def read_raw(path, names=None):
    """Read an ngspice raw file (binary or ascii), real transient data only."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"no raw file: {error}") from error
    header_end = max(data.find(b"Binary:\n"), data.find(b"Values:\n"))
    if header_end < 0:
        raise MeasureError(f"{path}: no Binary: or Values: section")
    header = data[:header_end].decode("latin-1").splitlines()
    binary = data[header_end:header_end + 7] == b"Binary:"
    body = data[header_end + 8:]

    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                variables.append(parts[1].lower())
                continue
            in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header lacks variable or point count") from error
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data is not transient data")
    if len(variables) != count:
        raise MeasureError(f"{path}: {len(variables)} variables listed, {count} declared")

    if binary:
        needed = count * points * 8
        if len(body) < needed:
            raise MeasureError(f"{path}: {len(body)} bytes of data, {needed} expected")
        table = np.frombuffer(body[:needed], dtype="<f8").reshape(points, count)
    else:
        numbers = body.decode("latin-1").split()
        values = [word for i, word in enumerate(numbers) if i % (count + 1) != 0]
        if len(values) != count * points:
            raise MeasureError(f"{path}: {len(values)} values, {count * points} expected")
        try:
            table = np.array(values, dtype=float).reshape(points, count)
        except ValueError as error:
            raise MeasureError(f"{path}: garbled value") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite values")

    result = {name: table[:, i] for i, name in enumerate(variables)}
    for name in names or []:
        if name.lower() not in result:
            raise MeasureError(f"{path}: no vector {name}")
    return result


# ----------------------------------------------------------------- edges ---

def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.size != value.size or time.size < 2:
        raise MeasureError("waveform too short or of unequal length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    before, after = value[:-1], value[1:]
    if rising:
        found = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        found = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[found] / (before[found] - after[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def frequency(edges):
    """Mean frequency of a train of edges of one direction."""
    if len(edges) < 2:
        raise MeasureError("fewer than two edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# ----------------------------------------------------------- loop figures ---

def phase_errors(reference, feedback, period):
    """Feedback edge time less the nearest reference edge, one per reference edge.

    Positive means the feedback lags. A reference edge with no feedback edge
    within half a period ends the series, because the loop has slipped.
    """
    reference = np.asarray(reference)
    feedback = np.asarray(feedback)
    if reference.size < 1 or feedback.size < 1:
        raise MeasureError("no reference or feedback edges")
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) >= period / 2:
            break
        errors.append(nearest - edge)
    return np.array(errors)


def settled(errors, cycles=10):
    """Mean and peak-to-peak drift of the last cycles of a phase-error series."""
    if len(errors) < cycles:
        raise MeasureError(f"{len(errors)} phase errors, {cycles} needed")
    tail = np.asarray(errors[-cycles:])
    return float(np.mean(tail)), float(np.max(tail) - np.min(tail))


def cycles_per_reference(reference, oscillator, cycles=10):
    """Mean oscillator cycles per reference cycle over the last cycles.

    The oscillator phase is interpolated between its edges at both ends of the
    window, so an edge that falls on a reference edge cannot add or drop a
    count.
    """
    reference = np.asarray(reference)
    if reference.size < cycles + 1:
        raise MeasureError(f"{reference.size} reference edges, {cycles + 1} needed")
    start, stop = reference[-cycles - 1], reference[-1]
    oscillator = np.asarray(oscillator)
    if oscillator.size < 2 or oscillator[0] > start or oscillator[-1] < stop:
        raise MeasureError("oscillator edges do not span the last reference cycles")
    phase = np.interp([start, stop], oscillator, np.arange(oscillator.size))
    return float((phase[1] - phase[0]) / cycles)


def count_error(reference, oscillator, ratio, cycles=10):
    """Whole oscillator cycles per reference cycle less the ratio.

    A loop that corrects a phase error moves by a fraction of a cycle over the
    window, so the mean is rounded to whole cycles.
    """
    return int(round(cycles_per_reference(reference, oscillator, cycles) - ratio))


def correction_sign(errors, control, cycles=5):
    """1 when the loop corrects a phase step with the right sign, else 0.

    The control voltage, sampled at the reference edges, must move the way
    that shortens the error (up while the feedback lags, for a positive
    oscillator gain), and the error must end smaller than it began. The first
    error must be well clear of zero, so that a loop that never moved cannot
    pass by noise alone.
    """
    errors = np.asarray(errors)
    control = np.asarray(control)
    if len(errors) < cycles + 2 or len(control) < cycles + 2:
        raise MeasureError(f"{len(errors)} phase errors, {cycles + 2} needed")
    first = errors[0]
    if abs(first) < 50e-12:
        raise MeasureError("initial phase error under 50 ps, no step to correct")
    pushed = np.mean(control[3:cycles + 2]) - control[0]
    right_way = np.sign(pushed) == np.sign(first) and abs(pushed) > 1e-3
    shrunk = abs(errors[-1]) < abs(first)
    return int(bool(right_way and shrunk))


def average(time, value, start, stop):
    """Time average of a waveform between two instants."""
    time = np.asarray(time)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the averaging window")
    t, v = time[inside], np.asarray(value)[inside]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def step_response(reference, feedback, period, control, tail=10):
    """Phase-step figures from reference and feedback rising edges.

    control is a pair of time and control voltage, sampled at the reference
    edges for the correction sign.
    """
    reference = np.asarray(reference)
    if len(feedback) < 1:
        raise MeasureError("no feedback edges")
    reference = reference[reference > feedback[0] - period / 2]
    errors = phase_errors(reference, feedback, period)
    if len(errors) < len(reference) - 1:
        raise MeasureError(f"loop slipped after {len(errors)} reference cycles")
    settle, drift = settled(errors, tail)
    samples = np.interp(reference[:len(errors)], *control)
    return {
        "errors":    errors,
        "reference": reference[:len(errors)],
        "control":   samples,
        "step":      errors[0],
        "settle":    settle,
        "drift":     drift,
        "sign":      correction_sign(errors, samples),
    }


def agreement_pct(model_errors, transistor_errors, step):
    """Largest difference of two phase-error series, in percent of the step.

    Both series hold the detector's error at the same reference edges, the
    step's first edge first.
    """
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if model_errors.ndim != 1 or model_errors.size == 0:
        raise MeasureError("no model phase errors to compare")
    if model_errors.shape != transistor_errors.shape:
        raise MeasureError(f"{model_errors.size} model and {transistor_errors.size} "
                           "transistor phase errors, equal counts needed")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(transistor_errors))):
        raise MeasureError("a phase error is not finite")
    if not np.isfinite(step) or step == 0:
        raise MeasureError(f"step {step!r} s cannot scale the agreement")
    return float(np.max(np.abs(model_errors - transistor_errors)) / abs(step) * 100)


def quadrature_lag(first, second, start, stop):
    """Mean phase in degrees by which the second clock lags the first.

    Each rising edge of the first clock in the window is paired with the next
    rising edge of the second, so the result lies in 0 to 360 degrees.
    """
    first = np.asarray(first)
    second = np.asarray(second)
    chosen = first[(first >= start) & (first < stop)]
    if chosen.size < 2:
        raise MeasureError("fewer than two clock edges in the window")
    period = np.mean(np.diff(chosen))
    lags = []
    for edge in chosen:
        later = second[second > edge]
        if later.size == 0:
            raise MeasureError("second clock stops inside the window")
        lags.append((later[0] - edge) / period * 360)
    return float(np.mean(lags))


# ----------------------------------------------------------- ngspice log ---

# An overflow in the kit varactor's gate charge source while the operating
# point is searched, followed by a stepping method that completes, is a
# rejected Newton step and not a failed run.
RECOVERED = re.compile(r"^Error: .* out of range for \S+\n\s+in line b\.\S*\.bcg\n\n"
                       r"(?=(?:.*\n)*?Note: (?:Dynamic gmin|True gmin|Source) stepping completed"
                       r"|(?:.*\n)*?Note: Transient op finished successfully)", re.M)


def log_failure(log):
    """The first line of an ngspice log that fails the run, or None."""
    kept = RECOVERED.sub("", log)
    bad = re.search(r"^\s*(Error|Fatal)\b.*$|simulation\(s\) aborted|Timestep too small",
                    kept, re.M | re.I)
    return bad.group(0).strip() if bad else None

# ----------------------------------------------------------------------------
# params.py    model parameters, their schema and the fitted tank
# ----------------------------------------------------------------------------
"""Parameters of the real-number model.

The blocks bench writes one JSON file a corner. Its keys are listed below,
every one required unless marked optional. Times are in s, frequencies in
Hz, currents in A, voltages in V, resistances in Ohm and capacitances in F.

    corner            text, the corner's name
    vdd               supply of the run
    temp              temperature of the run, deg C
    source            text, where the figures come from ("schematic",
                      "extracted" or "design")
    note              optional text, the runs that gave the figures
    reference_hz      reference frequency
    ratio             feedback division, an integer
    bias.startup_s    time from en_bias to valid bias currents
    qvco.coupling     W2/W1 of the design
    qvco.vctrl_v      [low, high] ends of the usable control range
    qvco.f_hz         32 pairs [f(code, low), f(code, high)], code 0 first
    qvco.current_a    32 supply currents of both cores, one a code
    qvco.amplitude_v  32 differential peak amplitudes, one a code
    qvco.tuning       {code, vctrl_v [...], f_hz [...]}, the fine tuning
                      curve at the locking code, 4 to 64 points, vctrl
                      rising and spanning the usable range
    qvco.ratios       two or more {coupling, codes [...], vctrl_v, f_hz [...],
                      current_a [...], amplitude_v [...]} at other W2/W1
    qvco.isf          {coupling, code, phase_rad [...], gamma [...],
                      gamma_rms, gamma_dc, qmax_c}
    qvco.reversed_offset_hz  wanted-order frequency less the reversed one,
                             or null where a kicked reversed start does
                             not hold
    qvco.reversed_decay_s    time from the kick of a reversed start to the
                             wanted order, or null where the reversed
                             order holds; exactly one of the two is null
    qvco.startup_s    time from en_vco to a steady oscillation
    qvco.drift        optional {code, vctrl_v, temp_c [...], f_hz [...]},
                      frequency at a fixed code and control voltage over
                      temperature (the drift bench)
    divider.max_input_hz  highest correct rate at the divider input (the
                      oscillator frequency, twice the first TSPC's rate)
    divider.delay_s   oscillator edge to feedback edge
    pfd.reset_pulse_s width of the overlap of UP and DN
    pfd.dead_zone_s   narrowest pump pulse that delivers charge
    pump.up_a, pump.down_a  pump currents at trim code 01
    pump.trim_gain    4 current gains of trim codes 00 to 11, code 01 = 1
    pump.trim_code    trim code of the loop, 0 to 3
    pump.offset_s     static phase offset of detector and pump, feedback
                      edge less reference edge at zero net charge
    pump.vout_min_v, pump.vout_max_v  output range of full current
    pump.leak_a       current drawn from the output with the pump off
    pump.hold_v       search voltage that hold parks the output at
    pump.hold_ohm     source resistance of that park
    filter.r1_ohm, c1_f, c2_f, r3_ohm, c3_f  the loop filter
    filter.cload_f    varactor load on vctrl
    noise             the budget's noise sources, checked by model/loop.py

load() fails with ParamsError on a missing key, a value that is not a
finite number, or a table of the wrong length or order.

The loop bench measures one band only, so it writes the step subset, read
by load_step() or by validate() with purpose "step". It holds the keys
above except bias, divider.max_input_hz and noise, and its qvco section
holds the locking band alone:

    qvco.code         band code of the transistor runs
    qvco.vctrl_v      [low, high] control voltages of the fit run
    qvco.f_hz         [f(low), f(high)] at that code
    qvco.tuning       {code, vctrl_v [...], f_hz [...]} as above, 2 to 64
                      points spanning vctrl_v, at the same code
    qvco.cload_f      vctrl load that the fit run measured, which must also
                      be filter.cload_f

A subset runs only the step bench, started running at that code. The model
stops on any other band, on a coupling ratio, a reversed start, a
temperature other than the corner's or a start-up, none of which the
subset carries, and its divider counts every cycle without a rate limit.
"""

import json
import math

import numpy as np

CODES = 32

SCALARS = {
    "bias":    ["startup_s"],
    "divider": ["max_input_hz", "delay_s"],
    "pfd":     ["reset_pulse_s", "dead_zone_s"],
    "pump":    ["up_a", "down_a", "offset_s", "vout_min_v", "vout_max_v",
                "leak_a", "hold_v", "hold_ohm"],
    "filter":  ["r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "cload_f"],
}

# keys of the step subset
STEP_SCALARS = {
    "divider": ["delay_s"],
    "pfd":     SCALARS["pfd"],
    "pump":    SCALARS["pump"],
    "filter":  SCALARS["filter"],
}

PURPOSES = ("full", "step")

# keys that may be zero or negative
SIGNED = {"pump.offset_s", "pump.leak_a", "pfd.dead_zone_s"}


class ParamsError(Exception):
    pass


# ----------------------------------------------------------------- checks ---

def number(value, name, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParamsError(f"{name} is not finite: {value!r}")
    if positive and value <= 0:
        raise ParamsError(f"{name} must be positive: {value!r}")
    return float(value)


def table(value, name, length=None, positive=True, minimum=1):
    if not isinstance(value, list):
        raise ParamsError(f"{name} is not a list")
    if length is not None and len(value) != length:
        raise ParamsError(f"{name} has {len(value)} entries, {length} expected")
    if len(value) < minimum:
        raise ParamsError(f"{name} has {len(value)} entries, at least {minimum} expected")
    return [number(item, f"{name}[{i}]", positive) for i, item in enumerate(value)]


def field(section, key, name):
    if not isinstance(section, dict):
        raise ParamsError(f"{name.rpartition('.')[0] or name} is not a section")
    if key not in section:
        raise ParamsError(f"missing key {name}")
    return section[key]


def code(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < CODES:
        raise ParamsError(f"{name} is not a band code: {value!r}")
    return value


def rising(values, name):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ParamsError(f"{name} does not rise")


# ------------------------------------------------------------------- load ---

def validate(raw, purpose="full"):
    """Checked copy of the parameter dictionary, the full schema or the step subset."""
    if purpose not in PURPOSES:
        raise ParamsError(f"purpose {purpose!r} is not one of {PURPOSES}")
    if not isinstance(raw, dict):
        raise ParamsError("parameters are not an object")
    params = {"purpose": purpose}
    for key in ("corner", "source"):
        value = field(raw, key, key)
        if not isinstance(value, str) or not value:
            raise ParamsError(f"{key} is not a text")
        params[key] = value
    params["note"] = str(raw.get("note", ""))
    params["vdd"] = number(field(raw, "vdd", "vdd"), "vdd")
    params["temp"] = number(field(raw, "temp", "temp"), "temp", positive=False)
    params["reference_hz"] = number(field(raw, "reference_hz", "reference_hz"), "reference_hz")
    ratio = field(raw, "ratio", "ratio")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 2:
        raise ParamsError(f"ratio is not an integer of 2 or more: {ratio!r}")
    params["ratio"] = ratio

    for section, keys in (SCALARS if purpose == "full" else STEP_SCALARS).items():
        source = field(raw, section, section)
        params[section] = {}
        for key in keys:
            name = f"{section}.{key}"
            params[section][key] = number(field(source, key, name), name,
                                          positive=name not in SIGNED)

    pump = raw["pump"]
    params["pump"]["trim_gain"] = table(field(pump, "trim_gain", "pump.trim_gain"),
                                        "pump.trim_gain", 4)
    trim = field(pump, "trim_code", "pump.trim_code")
    if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim <= 3:
        raise ParamsError(f"pump.trim_code is not 0 to 3: {trim!r}")
    params["pump"]["trim_code"] = trim
    if abs(params["pump"]["trim_gain"][1] - 1) > 1e-9:
        raise ParamsError("pump.trim_gain of code 01 must be 1")
    if not params["pump"]["vout_min_v"] < params["pump"]["vout_max_v"] < params["vdd"]:
        raise ParamsError("pump output range is not inside the supply")

    if purpose == "step":
        params["qvco"] = step_qvco(field(raw, "qvco", "qvco"), params["filter"]["cload_f"])
        return params

    params["qvco"] = qvco(field(raw, "qvco", "qvco"))
    params["noise"] = field(raw, "noise", "noise")
    if not isinstance(params["noise"], dict):
        raise ParamsError("noise is not a section")
    return params


def tuning_curve(raw, band, low, high, minimum):
    """The fine tuning curve at band, spanning low to high."""
    tuning = field(raw, "tuning", "qvco.tuning")
    curve = {
        "code": code(field(tuning, "code", "qvco.tuning.code"), "qvco.tuning.code"),
        "vctrl_v": table(field(tuning, "vctrl_v", "qvco.tuning.vctrl_v"),
                         "qvco.tuning.vctrl_v", minimum=minimum),
        "f_hz": table(field(tuning, "f_hz", "qvco.tuning.f_hz"), "qvco.tuning.f_hz",
                      minimum=minimum),
    }
    if band is not None and curve["code"] != band:
        raise ParamsError(f"qvco.tuning is at code {curve['code']}, not the measured code {band}")
    if len(curve["vctrl_v"]) != len(curve["f_hz"]):
        raise ParamsError("qvco.tuning vctrl_v and f_hz differ in length")
    if len(curve["vctrl_v"]) > 64:
        raise ParamsError("qvco.tuning has more than the model's 64 points")
    rising(curve["vctrl_v"], "qvco.tuning.vctrl_v")
    rising(curve["f_hz"], "qvco.tuning.f_hz")
    if curve["vctrl_v"][0] > low or curve["vctrl_v"][-1] < high:
        raise ParamsError("qvco.tuning does not span the usable control range")
    return curve


def step_qvco(raw, cload):
    """The locking band alone, as the loop bench's fit run measures it."""
    band = code(field(raw, "code", "qvco.code"), "qvco.code")
    low, high = table(field(raw, "vctrl_v", "qvco.vctrl_v"), "qvco.vctrl_v", 2)
    if not low < high:
        raise ParamsError("qvco.vctrl_v is not [low, high]")
    f_low, f_high = table(field(raw, "f_hz", "qvco.f_hz"), "qvco.f_hz", 2)
    if not f_low < f_high:
        raise ParamsError("qvco.f_hz does not rise with vctrl")
    load = number(field(raw, "cload_f", "qvco.cload_f"), "qvco.cload_f")
    if abs(load - cload) > 1e-6 * load:
        raise ParamsError(f"filter.cload_f {cload:.4g} F is not the fit's vctrl load {load:.4g} F")
    return {"code": band, "vctrl_v": [low, high], "f_hz": [f_low, f_high], "cload_f": load,
            "tuning": tuning_curve(raw, band, low, high, minimum=2)}


def qvco(raw):
    result = {"coupling": number(field(raw, "coupling", "qvco.coupling"), "qvco.coupling")}
    low, high = table(field(raw, "vctrl_v", "qvco.vctrl_v"), "qvco.vctrl_v", 2)
    if not low < high:
        raise ParamsError("qvco.vctrl_v is not [low, high]")
    result["vctrl_v"] = [low, high]

    bands = field(raw, "f_hz", "qvco.f_hz")
    if not isinstance(bands, list) or len(bands) != CODES:
        raise ParamsError(f"qvco.f_hz needs {CODES} pairs")
    result["f_hz"] = [table(pair, f"qvco.f_hz[{c}]", 2) for c, pair in enumerate(bands)]
    for c, (f_low, f_high) in enumerate(result["f_hz"]):
        if not f_low < f_high:
            raise ParamsError(f"qvco.f_hz[{c}] does not rise with vctrl")
    for key in ("current_a", "amplitude_v"):
        result[key] = table(field(raw, key, f"qvco.{key}"), f"qvco.{key}", CODES)
    result["startup_s"] = number(field(raw, "startup_s", "qvco.startup_s"), "qvco.startup_s")
    offset = field(raw, "reversed_offset_hz", "qvco.reversed_offset_hz")
    result["reversed_offset_hz"] = None if offset is None else number(offset, "qvco.reversed_offset_hz")
    decay = field(raw, "reversed_decay_s", "qvco.reversed_decay_s")
    result["reversed_decay_s"] = None if decay is None else number(decay, "qvco.reversed_decay_s")
    if (offset is None) == (decay is None):
        raise ParamsError("qvco needs either reversed_offset_hz or reversed_decay_s, "
                          "the other null")

    result["tuning"] = tuning_curve(raw, None, low, high, minimum=4)

    ratios = field(raw, "ratios", "qvco.ratios")
    if not isinstance(ratios, list) or len(ratios) < 2:
        raise ParamsError("qvco.ratios needs at least two other coupling ratios")
    result["ratios"] = []
    for i, entry in enumerate(ratios):
        name = f"qvco.ratios[{i}]"
        codes = field(entry, "codes", f"{name}.codes")
        if not isinstance(codes, list) or not codes:
            raise ParamsError(f"{name}.codes is not a list of codes")
        item = {"coupling": number(field(entry, "coupling", f"{name}.coupling"), f"{name}.coupling"),
                "codes": [code(c, f"{name}.codes") for c in codes],
                "vctrl_v": number(field(entry, "vctrl_v", f"{name}.vctrl_v"), f"{name}.vctrl_v")}
        for key in ("f_hz", "current_a", "amplitude_v"):
            item[key] = table(field(entry, key, f"{name}.{key}"), f"{name}.{key}", len(codes))
        if abs(item["coupling"] - result["coupling"]) < 1e-6:
            raise ParamsError(f"{name} repeats the design coupling")
        result["ratios"].append(item)

    isf = field(raw, "isf", "qvco.isf")
    result["isf"] = {"coupling": number(field(isf, "coupling", "qvco.isf.coupling"), "qvco.isf.coupling"),
                     "code": code(field(isf, "code", "qvco.isf.code"), "qvco.isf.code")}
    for key in ("phase_rad", "gamma"):
        result["isf"][key] = table(field(isf, key, f"qvco.isf.{key}"), f"qvco.isf.{key}",
                                   positive=False, minimum=8)
    if len(result["isf"]["phase_rad"]) != len(result["isf"]["gamma"]):
        raise ParamsError("qvco.isf phase_rad and gamma differ in length")
    for key, positive in (("gamma_rms", True), ("gamma_dc", False), ("qmax_c", True)):
        result["isf"][key] = number(field(isf, key, f"qvco.isf.{key}"), f"qvco.isf.{key}", positive)

    if "drift" in raw:
        drift = raw["drift"]
        result["drift"] = {
            "code": code(field(drift, "code", "qvco.drift.code"), "qvco.drift.code"),
            "vctrl_v": number(field(drift, "vctrl_v", "qvco.drift.vctrl_v"), "qvco.drift.vctrl_v"),
            "temp_c": table(field(drift, "temp_c", "qvco.drift.temp_c"), "qvco.drift.temp_c",
                            positive=False, minimum=2),
            "f_hz": table(field(drift, "f_hz", "qvco.drift.f_hz"), "qvco.drift.f_hz", minimum=2),
        }
        if len(result["drift"]["temp_c"]) != len(result["drift"]["f_hz"]):
            raise ParamsError("qvco.drift temp_c and f_hz differ in length")
        rising(result["drift"]["temp_c"], "qvco.drift.temp_c")
    return result


def load(path, purpose="full"):
    """Read and validate the parameter JSON at path."""
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not JSON: {error}") from error
    return validate(raw, purpose)


def load_step(path):
    """Read and validate the step subset at path."""
    return load(path, "step")


# ------------------------------------------------------------- tank fit ---

def hermite_slopes(x, y):
    """Monotone cubic slopes (Fritsch and Carlson) of a table."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    secant = np.diff(y) / np.diff(x)
    slopes = np.empty_like(y)
    slopes[0], slopes[-1] = secant[0], secant[-1]
    for i in range(1, len(x) - 1):
        if secant[i - 1] * secant[i] <= 0:
            slopes[i] = 0.0
        else:
            w1 = 2 * (x[i + 1] - x[i]) + (x[i] - x[i - 1])
            w2 = (x[i + 1] - x[i]) + 2 * (x[i] - x[i - 1])
            slopes[i] = (w1 + w2) / (w1 / secant[i - 1] + w2 / secant[i])
    return slopes


def hermite(x, y, slopes, at):
    """Cubic Hermite value and slope at a point, straight beyond the ends."""
    x = np.asarray(x, float)
    if at <= x[0]:
        return y[0] + slopes[0] * (at - x[0]), slopes[0]
    if at >= x[-1]:
        return y[-1] + slopes[-1] * (at - x[-1]), slopes[-1]
    i = int(np.searchsorted(x, at) - 1)
    width = x[i + 1] - x[i]
    t = (at - x[i]) / width
    h00, h10 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t
    h01, h11 = -2 * t**3 + 3 * t**2, t**3 - t**2
    value = h00 * y[i] + h10 * width * slopes[i] + h01 * y[i + 1] + h11 * width * slopes[i + 1]
    slope = ((6 * t**2 - 6 * t) * y[i] + (3 * t**2 - 4 * t + 1) * width * slopes[i]
             + (-6 * t**2 + 6 * t) * y[i + 1] + (3 * t**2 - 2 * t) * width * slopes[i + 1]) / width
    return value, slope


def least_squares_gain(x, y):
    """Slope of y = k x through the origin."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if not np.any(x):
        raise ParamsError("coupling ratios give no spread to fit")
    return float(np.dot(x, y) / np.dot(x, x))


def fit(params):
    """The tank equation and the coupling factors fitted from the tables.

    1/f^2 = A(code) + S(code) B(vctrl) at the design coupling, where B is the
    fine tuning curve's 1/f^2 less its value at the low end of the usable
    range, A(code) is 1/f^2 at that end, and S(code) scales B to each band's
    own span (1 for an ideal tank). Frequency moves with the coupling ratio
    m as f (1 + kf (atan m - atan m0)), and current and amplitude as
    (1 + k (m - m0)).
    """
    q = params["qvco"]
    low, high = q["vctrl_v"]
    volts = np.array(q["tuning"]["vctrl_v"])
    inverse = 1 / np.array(q["tuning"]["f_hz"]) ** 2
    slopes = hermite_slopes(volts, inverse)
    base = hermite(volts, inverse, slopes, low)[0]
    span = hermite(volts, inverse, slopes, high)[0] - base
    shape = inverse - base

    # the step subset has its one band and nothing to fit the coupling from
    if params.get("purpose") == "step":
        a, s = [None] * CODES, [None] * CODES
        a[q["code"]] = 1 / q["f_hz"][0] ** 2
        s[q["code"]] = (1 / q["f_hz"][1] ** 2 - 1 / q["f_hz"][0] ** 2) / span
        return {"a": a, "s": s, "volts": volts, "shape": shape, "slopes": slopes}

    a = [1 / pair[0] ** 2 for pair in q["f_hz"]]
    s = [(1 / pair[1] ** 2 - 1 / pair[0] ** 2) / span for pair in q["f_hz"]]

    m0 = q["coupling"]
    tank = {"a": a, "s": s, "volts": volts, "shape": shape, "slopes": slopes}
    phase, moved, current, amplitude, spread = [], [], [], [], []
    for entry in q["ratios"]:
        for c, f, i, v in zip(entry["codes"], entry["f_hz"], entry["current_a"], entry["amplitude_v"]):
            design = tank_frequency(tank, c, entry["vctrl_v"])
            phase.append(math.atan(entry["coupling"]) - math.atan(m0))
            moved.append(f / design - 1)
            spread.append(entry["coupling"] - m0)
            current.append(i / q["current_a"][c] - 1)
            amplitude.append(v / q["amplitude_v"][c] - 1)
    tank["kf"] = least_squares_gain(phase, moved)
    tank["ki"] = least_squares_gain(spread, current)
    tank["ka"] = least_squares_gain(spread, amplitude)

    tank["drift_per_c"], tank["drift_per_c2"] = drift_terms(q.get("drift"), params["temp"])
    return tank


def drift_terms(drift, temp):
    """Linear and square terms of the relative drift about temp.

    f(T) = f(T0) (1 + d1 (T - T0) + d2 (T - T0)^2) by least squares. The tank
    bows over temperature, so three or more points fit both terms and two fit
    the linear term alone.
    """
    if not drift:
        return 0.0, 0.0
    temps = np.array(drift["temp_c"], dtype=float)
    relative = np.array(drift["f_hz"]) / np.interp(temp, temps, drift["f_hz"]) - 1
    offset = temps - temp
    if temps.size < 3:
        return least_squares_gain(offset, relative), 0.0
    basis = np.column_stack([offset, offset ** 2])
    terms = np.linalg.lstsq(basis, relative, rcond=None)[0]
    return float(terms[0]), float(terms[1])


def drift_factor(tank, temp_from, temp):
    """Frequency at temp over the frequency at the parameters' temperature."""
    offset = temp - temp_from
    return 1 + tank["drift_per_c"] * offset + tank["drift_per_c2"] * offset ** 2


def measured(tank, band):
    if tank["a"][band] is None:
        raise ParamsError(f"band {band} was not measured")


def tank_frequency(tank, band, vctrl):
    """Frequency at the design coupling from the fitted tank equation."""
    measured(tank, band)
    shape = hermite(tank["volts"], tank["shape"], tank["slopes"], vctrl)[0]
    return 1 / math.sqrt(tank["a"][band] + tank["s"][band] * shape)


def tank_gain(tank, band, vctrl):
    """df/dvctrl from the slope of the tank equation."""
    measured(tank, band)
    shape, slope = hermite(tank["volts"], tank["shape"], tank["slopes"], vctrl)
    inverse = tank["a"][band] + tank["s"][band] * shape
    return -0.5 * inverse ** -1.5 * tank["s"][band] * slope


def lock_vctrl(tank, band, target):
    """vctrl at which a band reaches target, by bisection on the usable table."""
    low, high = float(tank["volts"][0]) - 1.0, float(tank["volts"][-1]) + 1.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if tank_frequency(tank, band, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ------------------------------------------------------------ text file ---

def write_text(params, path):
    """The model's +params file, one name and value a line.

    A step subset writes step_subset 1, only its own band's tank and no
    value that it lacks, and the model reads no more than that.
    """
    tank = fit(params)
    q = params["qvco"]
    step = params.get("purpose") == "step"
    lines = [
        ("vdd",                   params["vdd"]),
        ("temp",                  params["temp"]),
        ("reference_hz",          params["reference_hz"]),
        ("ratio",                 params["ratio"]),
        ("step_subset",           int(step)),
        ("divider_delay_s",       params["divider"]["delay_s"]),
        ("pfd_reset_pulse_s",     params["pfd"]["reset_pulse_s"]),
        ("pfd_dead_zone_s",       params["pfd"]["dead_zone_s"]),
    ]
    for key in SCALARS["pump"]:
        lines.append((f"pump_{key}", params["pump"][key]))
    for code_bits, gain in enumerate(params["pump"]["trim_gain"]):
        lines.append((f"pump_trim_gain_{code_bits}", gain))
    for key in SCALARS["filter"]:
        lines.append((f"filter_{key}", params["filter"][key]))
    lines.append(("qvco_shape_count", len(tank["volts"])))

    # locking band of the subset
    if step:
        for c in range(CODES):
            lines.append((f"qvco_measured_{c}", int(tank["a"][c] is not None)))
        lines += [(f"qvco_a_{q['code']}", tank["a"][q["code"]]),
                  (f"qvco_s_{q['code']}", tank["s"][q["code"]])]
        write_shape(lines, tank)
        return write_lines(params, path, lines)

    lines += [
        ("bias_startup_s",        params["bias"]["startup_s"]),
        ("divider_max_input_hz",  params["divider"]["max_input_hz"]),
        ("qvco_coupling",         q["coupling"]),
        ("qvco_vctrl_low_v",      q["vctrl_v"][0]),
        ("qvco_vctrl_high_v",     q["vctrl_v"][1]),
        ("qvco_reversed_holds",   int(q["reversed_offset_hz"] is not None)),
        ("qvco_reversed_offset_hz", q["reversed_offset_hz"] or 0.0),
        ("qvco_reversed_decay_s", q["reversed_decay_s"] or 0.0),
        ("qvco_startup_s",        q["startup_s"]),
        ("qvco_kf",               tank["kf"]),
        ("qvco_ki",               tank["ki"]),
        ("qvco_ka",               tank["ka"]),
        ("qvco_drift_per_c",      tank["drift_per_c"]),
        ("qvco_drift_per_c2",     tank["drift_per_c2"]),
        ("qvco_isf_coupling",     q["isf"]["coupling"]),
        ("qvco_isf_code",         q["isf"]["code"]),
        ("qvco_isf_gamma_rms",    q["isf"]["gamma_rms"]),
        ("qvco_isf_qmax_c",       q["isf"]["qmax_c"]),
    ]
    for c in range(CODES):
        lines += [(f"qvco_measured_{c}", 1),
                  (f"qvco_a_{c}", tank["a"][c]), (f"qvco_s_{c}", tank["s"][c]),
                  (f"qvco_current_{c}", q["current_a"][c]),
                  (f"qvco_amplitude_{c}", q["amplitude_v"][c])]
    write_shape(lines, tank)
    return write_lines(params, path, lines)


def write_shape(lines, tank):
    for i, (volt, value, slope) in enumerate(zip(tank["volts"], tank["shape"], tank["slopes"])):
        lines += [(f"qvco_shape_v_{i}", volt), (f"qvco_shape_{i}", value),
                  (f"qvco_shape_slope_{i}", slope)]


def write_lines(params, path, lines):
    with open(path, "w") as handle:
        handle.write(f"# model parameters of corner {params['corner']}, "
                     f"written by model/params.py\n")
        for name, value in lines:
            handle.write(f"{name} {float(value):.12g}\n")
    return path

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_budget.py    noise sources of the loop model
# ----------------------------------------------------------------------------

import json
import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# offset grid shared by every source, 10 points a decade
OFFSETS = np.logspace(3, 8, 51)

# reference source, typed in from the plan
REFERENCE_AT_10KHZ = -140.0
REFERENCE_FLOOR    = -155.0

# no measured far-out floor, so this stands for none
NO_FLOOR = -300.0

BASIS = ("estimate from simulated sensitivities (ISF) and device noise (.noise), "
         "never from a noiseless transient")

GRID = 720


class BudgetError(ValueError):
    pass


# ----------------------------------------------------------------- input ---

def _part(raw, key, where):
    if not isinstance(raw, dict) or key not in raw:
        raise BudgetError(f"noise budget: {where} lacks {key}")
    return raw[key]


def _number(raw, key, where, positive=True):
    value = _part(raw, key, where)
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise BudgetError(f"noise budget: {where}.{key} is not a number") from error
    if not math.isfinite(value) or (positive and value <= 0):
        raise BudgetError(f"noise budget: {where}.{key} = {value} is out of range")
    return value


def _series(raw, key, where, length=None, positive=False):
    value = _part(raw, key, where)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise BudgetError(f"noise budget: {where}.{key} is not a list of numbers") from error
    if array.ndim != 1 or array.size < 1 or not np.all(np.isfinite(array)):
        raise BudgetError(f"noise budget: {where}.{key} is empty or not finite")
    if length is not None and array.size != length:
        raise BudgetError(f"noise budget: {where}.{key} has {array.size} values, {length} expected")
    if np.any(array < 0) or (positive and np.any(array <= 0)):
        raise BudgetError(f"noise budget: {where}.{key} has a negative or zero value")
    return array


def _dbc(phase_density):
    """Single-sideband L in dBc/Hz from a one-sided phase density in rad^2/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(phase_density) / 2, 1e-30))


def _on_grid(frequency, density):
    """Log-log interpolation onto the offset grid, ends held flat."""
    order = np.argsort(frequency)
    frequency, density = frequency[order], density[order]
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise BudgetError("noise budget: a density table needs positive frequencies and values")
    if frequency.size == 1:
        return np.full(OFFSETS.size, density[0])
    return np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(density)))


def _periodic(phase, values, grid):
    """Periodic linear interpolation of samples over one cycle."""
    phase = np.mod(np.asarray(phase, dtype=float), 2 * np.pi)
    order = np.argsort(phase)
    phase, values = phase[order], np.asarray(values, dtype=float)[order]
    return np.interp(grid, phase, values, period=2 * np.pi)


# ------------------------------------------------------------ oscillator ---

def isf_figures(phase, gamma):
    """Rms and mean of an ISF sampled at any phases over one cycle."""
    grid = np.arange(GRID) * 2 * np.pi / GRID
    curve = _periodic(phase, gamma, grid)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


def oscillator(raw):
    """Free-running oscillator phase noise from its ISF and device noise.

    Each device's drain noise at the cycle's bias points is weighted by the
    ISF at the same phase (effective ISF). White noise enters through the
    mean of the squared product, flicker through the square of its mean,
    so a device whose flicker injects where the ISF averages to zero adds
    little close-in noise.
    """
    where = "noise_raw.vco"
    isf = _part(raw, "isf", where)
    phase = _series(isf, "phase_rad", where + ".isf")
    gamma = np.asarray(_part(isf, "gamma", where + ".isf"), dtype=float)
    if gamma.shape != phase.shape or not np.all(np.isfinite(gamma)):
        raise BudgetError("noise budget: ISF phase and gamma differ in length or are not finite")
    if phase.size < 8:
        raise BudgetError(f"noise budget: ISF has {phase.size} points, at least 8 needed")
    qmax = _number(isf, "qmax_c", where + ".isf")
    cores = _number(raw, "cores", where)
    bias_phase = _series(raw, "bias_phase_rad", where)
    devices = _part(raw, "devices", where)
    if not isinstance(devices, dict) or not devices:
        raise BudgetError("noise budget: no devices in noise_raw.vco")

    grid = np.arange(GRID) * 2 * np.pi / GRID
    sensitivity = _periodic(phase, gamma, grid) / qmax

    white = {}
    flicker = {}
    for name, device in devices.items():
        spot = f"{where}.devices.{name}"
        density = _series(device, "white_a2_hz", spot, bias_phase.size)
        coefficient = _series(device, "flicker_a2", spot, bias_phase.size)
        white[name] = cores * float(np.mean(sensitivity ** 2 * _periodic(bias_phase, density, grid)))
        weighted = sensitivity * _periodic(bias_phase, np.sqrt(coefficient), grid)
        flicker[name] = cores * float(np.mean(weighted)) ** 2

    white_total = sum(white.values())
    flicker_total = sum(flicker.values())
    if white_total <= 0:
        raise BudgetError("noise budget: the oscillator's white noise sums to zero")
    floor = float(raw.get("floor_dbc_hz", NO_FLOOR))

    omega = 2 * np.pi * OFFSETS
    phase_density = (white_total + flicker_total / OFFSETS) / omega ** 2
    phase_density = phase_density + 2 * 10 ** (floor / 10)
    white_1mhz = white_total / (2 * np.pi * 1e6) ** 2
    gamma_rms, gamma_dc = isf_figures(phase, gamma)
    ranked = sorted(white, key=lambda key: -white[key])
    return {
        "l_dbc_hz":          [float(v) for v in _dbc(phase_density)],
        "white_dbc_hz_1mhz": float(_dbc(white_1mhz)),
        "flicker_corner_hz": float(flicker_total / white_total),
        "floor_dbc_hz":      floor,
        "gamma_rms":         gamma_rms,
        "gamma_dc":          gamma_dc,
        "white_share":       {name: white[name] / white_total for name in ranked[:8]},
    }


# ------------------------------------------------------- loop's sources ---

def reference(carrier_hz):
    """Reference typed in from the plan, a 1/f^2 slope over a white floor."""
    density = 2 * (10 ** (REFERENCE_AT_10KHZ / 10) * (1e4 / OFFSETS) ** 2
                   + 10 ** (REFERENCE_FLOOR / 10))
    return {"l_dbc_hz": [float(v) for v in _dbc(density)],
            "at_10khz_dbc_hz": REFERENCE_AT_10KHZ, "floor_dbc_hz": REFERENCE_FLOOR,
            "carrier_hz": carrier_hz}


def pump(raw, reference_hz):
    """Pump output noise averaged over a reference cycle, and at the detector input."""
    where = "noise_raw.pump"
    frequency = _series(raw, "frequency_hz", where, positive=True)
    on = _series(raw, "on_a2_hz", where, frequency.size, positive=True)
    off = _series(raw, "off_a2_hz", where, frequency.size)
    on_time = _number(raw, "on_time_s", where)
    icp = _number(raw, "icp_a", where)
    duty = on_time * reference_hz
    if duty >= 1:
        raise BudgetError(f"noise budget: pump on for {duty:.3g} of the reference cycle")
    current = _on_grid(frequency, on * duty + off * (1 - duty))
    phase_density = current * (2 * np.pi / icp) ** 2
    return {"current_a2_hz": [float(v) for v in current],
            "l_dbc_hz": [float(v) for v in _dbc(phase_density)],
            "icp_a": icp}


def divider(raw, reference_hz):
    """Feedback edge jitter as phase noise at the detector input."""
    where = "noise_raw.divider"
    if isinstance(raw, dict) and "timing_s2_hz" in raw:
        frequency = _series(raw, "frequency_hz", where, positive=True)
        timing = _on_grid(frequency, _series(raw, "timing_s2_hz", where, frequency.size, positive=True))
    else:
        sigma = _number(raw, "edge_rms_s", where)
        timing = np.full(OFFSETS.size, 2 * sigma ** 2 / reference_hz)
    phase_density = (2 * np.pi * reference_hz) ** 2 * timing
    return {"l_dbc_hz": [float(v) for v in _dbc(phase_density)], "carrier_hz": reference_hz}


# ------------------------------------------------------------ tap network ---

def taps(raw):
    """Open-loop phase noise of the varactor taps, L(f) = sum K^2 S(f) / (2 f^2).

    Noise on a tap moves its varactor group as vctrl moves the whole
    varactor, so a tap of gain K in Hz/V and voltage density S in V^2/Hz
    adds a one-sided phase density of K^2 S / f^2. The taps are taken as
    independent, and the loop shapes their sum as it shapes the VCO's own
    noise.
    """
    where = "noise_raw.taps"
    frequency = _series(raw, "frequency_hz", where, positive=True)
    groups = _part(raw, "taps", where)
    if not isinstance(groups, dict) or not groups:
        raise BudgetError("noise budget: no taps in noise_raw.taps")

    phase_density = np.zeros(OFFSETS.size)
    gains = {}
    for name, tap in groups.items():
        spot = f"{where}.taps.{name}"
        gains[name] = _number(tap, "gain_hz_v", spot, positive=False)
        voltage = _on_grid(frequency, _series(tap, "density_v2_hz", spot, frequency.size, positive=True))
        phase_density = phase_density + gains[name] ** 2 * voltage / OFFSETS ** 2
    return {"l_dbc_hz": [float(v) for v in _dbc(phase_density)], "gain_hz_v": gains}


def loop_filter(params):
    where = "filter"
    values = _part(params, "filter", "params")
    temperature = float(params.get("temp", 25)) + KELVIN
    return {"r1_v2_hz": 4 * BOLTZMANN * temperature * _number(values, "r1_ohm", where),
            "r3_v2_hz": 4 * BOLTZMANN * temperature * _number(values, "r3_ohm", where),
            "temp_k": temperature}


def sources(params):
    """The "noise" section of the model parameters."""
    raw = _part(params, "noise_raw", "params")
    reference_hz = _number(params, "reference_hz", "params")
    vco = oscillator(_part(raw, "vco", "noise_raw"))
    return {
        "basis":     BASIS + f", {params.get('source', 'schematic')}",
        "offset_hz": [float(v) for v in OFFSETS],
        "vco":       {key: vco[key] for key in
                      ("l_dbc_hz", "white_dbc_hz_1mhz", "flicker_corner_hz", "floor_dbc_hz")},
        "reference": reference(reference_hz),
        "divider":   divider(_part(raw, "divider", "noise_raw"), reference_hz),
        "pump":      pump(_part(raw, "pump", "noise_raw"), reference_hz),
        "filter":    loop_filter(params),
        "taps":      taps(_part(raw, "taps", "noise_raw")),
    }


def at(section, offset_hz):
    """L of one source at an offset, interpolated on the grid."""
    return float(np.interp(np.log(offset_hz), np.log(OFFSETS), section["l_dbc_hz"]))


# ----------------------------------------------------------------- main ---

def main(argv):
    if len(argv) != 2:
        print("usage: noise_budget.py PARAMS_JSON", file=sys.stderr)
        return 2
    try:
        params = json.load(open(argv[1]))
        noise = sources(params)
    except (OSError, json.JSONDecodeError, BudgetError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    print(f"noise sources, {noise['basis']}")
    for name in ("vco", "reference", "divider", "pump", "taps"):
        print(f"{name}_l_1mhz_dbc_hz = {at(noise[name], 1e6):.2f}")
    print(f"vco_flicker_corner_khz = {noise['vco']['flicker_corner_hz'] / 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

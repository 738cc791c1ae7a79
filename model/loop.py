# ----------------------------------------------------------------------------
# loop.py    linear loop of the synthesizer from the model parameters
# ----------------------------------------------------------------------------
"""Linear analysis of the third-order charge-pump loop.

The open-loop gain is T(s) = Icp Z(s) H3(s) Kvco / (N s) e^(-s delay), with
Z the pump-side impedance of R1 C1, C2 and R3 C3', H3 = 1 / (1 + s R3 C3')
the transfer to vctrl, C3' = C3 plus the varactor load, Icp the mean of UP
and DN at the loop's trim code, and Kvco the slope of the fitted tank at
the vctrl that gives the target in each band. The detector is taken as
continuous in time unless a delay is given, which is a fair model while the
crossover stays near a fiftieth of the reference.
"""

import math

import numpy as np

from model import params as parameters

TWO_PI = 2 * math.pi
BOLTZMANN = 1.380649e-23

BAND = (10e3, 40e6)
GRID = np.logspace(3, 9, 6001)


class LoopError(Exception):
    pass


# ---------------------------------------------------------------- filter ---

def filter_values(params):
    f = params["filter"]
    return (f["r1_ohm"], f["c1_f"], f["c2_f"], f["r3_ohm"], f["c3_f"] + f["cload_f"])


def impedance(s, filt):
    """Pump-side impedance Z and the transfer H3 from the pump node to vctrl."""
    r1, c1, c2, r3, c3 = filt
    zero = s * c1 / (1 + s * r1 * c1)
    third = s * c3 / (1 + s * r3 * c3)
    return 1 / (zero + s * c2 + third), 1 / (1 + s * r3 * c3)


def open_loop(f, filt, icp, kvco, n, delay=0.0):
    s = 1j * TWO_PI * np.asarray(f, dtype=float)
    z, h3 = impedance(s, filt)
    return icp * kvco * z * h3 / (n * s) * np.exp(-s * delay)


def crossing(f, y, k, level):
    """Log-frequency crossing of y through level between samples k and k + 1."""
    share = (level - y[k]) / (y[k + 1] - y[k])
    return math.exp(math.log(f[k]) + share * (math.log(f[k + 1]) - math.log(f[k])))


def figures(filt, icp, kvco, n, delay=0.0):
    """Crossover and closed-loop -3 dB bandwidth in Hz, phase margin in degrees."""
    t = open_loop(GRID, filt, icp, kvco, n, delay)
    magnitude = np.log(np.abs(t))
    above = np.nonzero(magnitude >= 0)[0]
    if above.size == 0 or above[-1] + 1 >= GRID.size:
        raise LoopError("no unity-gain crossover between 1 kHz and 1 GHz")
    crossover = crossing(GRID, magnitude, above[-1], 0.0)
    margin = 180 + math.degrees(np.angle(open_loop(crossover, filt, icp, kvco, n, delay)))
    closed = np.log(np.abs(t / (1 + t)))
    below = np.nonzero(closed < math.log(1 / math.sqrt(2)))[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError("no -3 dB point of the closed loop between 1 kHz and 1 GHz")
    bandwidth = crossing(GRID, closed, below[0] - 1, math.log(1 / math.sqrt(2)))
    return crossover, margin, bandwidth


# ------------------------------------------------------------ lock points ---

def pump_current(params):
    pump = params["pump"]
    return pump["trim_gain"][pump["trim_code"]] * 0.5 * (pump["up_a"] + pump["down_a"])


def lock_points(params, tank=None):
    """(code, vctrl, Kvco) of every band that reaches the target in its usable range."""
    tank = tank or parameters.fit(params)
    target = params["reference_hz"] * params["ratio"]
    low, high = params["qvco"]["vctrl_v"]
    points = []
    for code in range(parameters.CODES):
        if parameters.tank_frequency(tank, code, low) <= target <= parameters.tank_frequency(tank, code, high):
            vlock = parameters.lock_vctrl(tank, code, target)
            points.append((code, vlock, parameters.tank_gain(tank, code, vlock)))
    if not points:
        raise LoopError("no band reaches the target within the usable control range")
    return points


def locking_code(params, tank=None):
    """Band nearest the target at the search voltage, and its lock vctrl."""
    tank = tank or parameters.fit(params)
    target = params["reference_hz"] * params["ratio"]
    search = params["pump"]["hold_v"]
    code = min(range(parameters.CODES),
               key=lambda c: abs(parameters.tank_frequency(tank, c, search) - target))
    vlock = parameters.lock_vctrl(tank, code, target)
    low, high = params["qvco"]["vctrl_v"]
    if not low <= vlock <= high:
        raise LoopError(f"band {code} locks at {vlock:.3f} V, outside {low} to {high} V")
    return code, vlock


def loop_gain(params, code, f=None, delay=0.0):
    """Open-loop gain at f (Hz) in one band, at its lock point."""
    tank = parameters.fit(params)
    target = params["reference_hz"] * params["ratio"]
    vlock = parameters.lock_vctrl(tank, code, target)
    kvco = parameters.tank_gain(tank, code, vlock)
    return open_loop(GRID if f is None else f, filter_values(params), pump_current(params),
                     kvco, params["ratio"], delay)


def bandwidth_margin(params, delay=0.0):
    """(code, bandwidth Hz, phase margin deg) of every band that can lock."""
    results = []
    for code, _, kvco in lock_points(params):
        _, margin, bandwidth = figures(filter_values(params), pump_current(params), kvco,
                                       params["ratio"], delay)
        results.append((code, bandwidth, margin))
    return results


# ---------------------------------------------------------------- jitter ---

def density(noise, name, key, grid):
    """One-sided phase density of a tabulated L(f), interpolated in dB over log f."""
    try:
        offsets = np.asarray(noise["offset_hz"], dtype=float)
        level = np.asarray(noise[name][key], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"noise.{name}.{key} missing or garbled: {error}") from error
    if offsets.size != level.size or offsets.size < 2 or not np.all(np.isfinite(level)):
        raise LoopError(f"noise.{name}.{key} does not match offset_hz")
    if np.any(np.diff(offsets) <= 0) or offsets[0] > grid[0] or offsets[-1] < grid[-1]:
        raise LoopError("noise.offset_hz does not rise over the integration band")
    return 2 * 10 ** (np.interp(np.log(grid), np.log(offsets), level) / 10)


def resistor_transfers(s, filt):
    """vctrl per volt of noise in series with R1 and with R3, pump open.

    With the branch admittances Y1 = s C1 / (1 + s R1 C1), Y2 = s C2 and
    Y3 = s C3' / (1 + s R3 C3'), a source in R1 gives vcp = e Y1 / Y and one
    in R3 gives vctrl = e H3 (Y1 + Y2) / Y, where Y = Y1 + Y2 + Y3.
    """
    r1, c1, c2, r3, c3 = filt
    first = s * c1 / (1 + s * r1 * c1)
    second = s * c2
    third = s * c3 / (1 + s * r3 * c3)
    total = first + second + third
    h3 = 1 / (1 + s * r3 * c3)
    return first / total * h3, (first + second) / total * h3


def jitter(params, noise=None, code=None, points=2001):
    """Rms jitter at the output (s) and the output phase spectra by source.

    Each source's one-sided phase density is carried to the output through
    its transfer and integrated over 10 kHz to 40 MHz. The densities come
    from the noise budget, an estimate from ISF and .noise, never from a
    noiseless transient.
    """
    noise = params["noise"] if noise is None else noise
    if not isinstance(noise, dict):
        raise LoopError("noise is not a section")
    tank = parameters.fit(params)
    if code is None:
        code, vlock = locking_code(params, tank)
    else:
        vlock = parameters.lock_vctrl(tank, code, params["reference_hz"] * params["ratio"])
    kvco = parameters.tank_gain(tank, code, vlock)
    filt = filter_values(params)
    icp = pump_current(params)
    n = params["ratio"]
    output_hz = params["reference_hz"] * n

    f = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), points)
    t = open_loop(f, filt, icp, kvco, n)
    low_pass = np.abs(n * t / (1 + t)) ** 2
    high_pass = np.abs(1 / (1 + t)) ** 2

    try:
        current = np.asarray(noise["pump"]["current_a2_hz"], dtype=float)
        r1_v2 = float(noise["filter"]["r1_v2_hz"])
        r3_v2 = float(noise["filter"]["r3_v2_hz"])
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"noise pump or filter entry missing or garbled: {error}") from error
    offsets = np.asarray(noise["offset_hz"], dtype=float)
    if current.size != offsets.size or np.any(current < 0) or not np.all(np.isfinite(current)):
        raise LoopError("noise.pump.current_a2_hz does not match offset_hz")
    if not (math.isfinite(r1_v2) and math.isfinite(r3_v2)) or r1_v2 < 0 or r3_v2 < 0:
        raise LoopError("noise.filter densities are not finite and positive")
    pump = np.exp(np.interp(np.log(f), np.log(offsets), np.log(np.maximum(current, 1e-60))))

    from_r1, from_r3 = resistor_transfers(1j * TWO_PI * f, filt)
    to_output = (kvco / f) ** 2 * high_pass
    spectra = {
        "reference": density(noise, "reference", "l_dbc_hz", f) * low_pass,
        "divider":   density(noise, "divider", "l_dbc_hz", f) * low_pass,
        "pump":      pump * (TWO_PI / icp) ** 2 * low_pass,
        "filter":    (r1_v2 * np.abs(from_r1) ** 2 + r3_v2 * np.abs(from_r3) ** 2) * to_output,
        "vco":       density(noise, "vco", "l_dbc_hz", f) * high_pass,
        "taps":      density(noise, "taps", "l_dbc_hz", f) * high_pass,
    }
    rms = {name: math.sqrt(np.trapezoid(spectrum, f)) / (TWO_PI * output_hz)
           for name, spectrum in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in rms.values()))
    return total, {"offset_hz": f, "phase_rad2_hz": spectra, "rms_s": rms}


# ----------------------------------------------------------- step response ---

def step_linear(params, step_s, cycles, code=None, scale=1.0):
    """Detector phase error (s) at each reference edge after a phase step.

    With T = G (1 + s R1 C1) / (s^2 P(s)), G = Icp Kvco / N and
    P = C1 (1 + s R3 C3') + C2 (1 + s R1 C1)(1 + s R3 C3') + C3' (1 + s R1 C1),
    the error after a step is step s P / (s^2 P + G (1 + s R1 C1)), summed
    over its poles. scale multiplies G, to show what a gain error does.
    """
    tank = parameters.fit(params)
    if code is None:
        code, vlock = locking_code(params, tank)
    else:
        vlock = parameters.lock_vctrl(tank, code, params["reference_hz"] * params["ratio"])
    r1, c1, c2, r3, c3 = filter_values(params)
    gain = scale * pump_current(params) * parameters.tank_gain(tank, code, vlock) / params["ratio"]

    zero = np.array([r1 * c1, 1.0])
    third = np.array([r3 * c3, 1.0])
    p = np.polyadd(np.polyadd(c1 * third, c2 * np.polymul(zero, third)), c3 * zero)
    numerator = np.polymul([1.0, 0.0], p)
    denominator = np.polyadd(np.polymul([1.0, 0.0, 0.0], p), gain * zero)
    poles = np.roots(denominator)
    slope = np.polyder(denominator)
    times = np.arange(int(cycles) + 1) / params["reference_hz"]
    response = np.zeros(times.size, dtype=complex)
    for pole in poles:
        response += np.polyval(numerator, pole) / np.polyval(slope, pole) * np.exp(pole * times)
    return step_s * response.real

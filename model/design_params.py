#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# design_params.py    design-value parameter sets for the model's tests
# ----------------------------------------------------------------------------
"""Usage: design_params.py FOLDER

Writes model_params_tt.json, model_params_ss.json and model_params_ff.json.
Their figures are design values and a few typed-in schematic results, not a
bench's output, and each file says which. The blocks bench writes the same
schema from its own runs, which replaces these files wherever it exists.
"""

import json
import math
import os
import sys

import numpy as np

TARGET = 4.8e9

# tuning gain over vctrl at 4.8 GHz, MHz/V, shaped after the tt sweep
GAIN_VOLTS = [0.30, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00, 1.10, 1.20, 1.30, 1.40, 1.50]
GAIN_MHZ   = [130,  150,  165,  175,  182,  185,  186,  184,  176,  160,  135,  115,  100]

# corner values (lock point, bank ends, pump and filter spreads)
CORNERS = {
    #        vdd   temp  code vlock  top_hz  bottom_hz icp_r1  up_less_dn offset_s  res    cap    cload
    "tt": (1.80,  25,   14,  0.82,  5.37e9,  4.31e9,  1.002,  0.017,     10.9e-12, 1.000, 1.000, 0.78e-12),
    "ss": (1.71,  105,  9,   0.75,  5.08e9,  4.08e9,  0.942, -0.008,     9.9e-12,  1.193, 1.115, 0.60e-12),
    "ff": (1.89,  -40,  21,  0.95,  5.64e9,  4.60e9,  1.058,  0.064,     18.8e-12, 0.830, 0.885, 0.80e-12),
}

ICP_R1   = 2.686
R1       = 13.4e3
C1       = 43.3e-12
C2       = 0.26e-12
R3       = 7.04e3
C3       = 0.10e-12
COUPLING = 0.126
RATIOS   = [0.38, 0.50]
Q_TANK   = 11.0


def tuning_curve(vlock):
    """Frequency at the locking code over vctrl, 4.8 GHz at vlock."""
    volts = np.array(GAIN_VOLTS)
    gain = np.array(GAIN_MHZ) * 1e6
    offsets = np.concatenate([[0], np.cumsum(0.5 * (gain[1:] + gain[:-1]) * np.diff(volts))])
    return volts, TARGET + offsets - np.interp(vlock, volts, offsets)


def corner_set(corner):
    vdd, temp, lock_code, vlock, top, bottom, icp_r1, mismatch, offset, res, cap, cload = CORNERS[corner]
    volts, tuned = tuning_curve(vlock)
    shape = 1 / tuned**2 - 1 / tuned[0]**2

    # bank step from the range ends, 1/f^2 = a0 + code d + shape(v)
    a_lock = 1 / tuned[0]**2
    d = ((1 / bottom**2 - shape[0]) - (1 / top**2 - shape[-1])) / 31
    a0 = a_lock - lock_code * d
    a = [a0 + c * d for c in range(32)]
    low, high = 0.5, 1.3

    # hold parks vctrl at the park tap, the centre of the used range
    park = 0.5 * (low + high)
    shape_low = float(np.interp(low, volts, shape))
    shape_high = float(np.interp(high, volts, shape))
    bands = [[1 / math.sqrt(ac + shape_low), 1 / math.sqrt(ac + shape_high)] for ac in a]
    band_mid = [1 / math.sqrt(ac + float(np.interp(vlock, volts, shape))) for ac in a]

    # tail-fed cores, amplitude following the tank resistance
    current = [3.5e-3] * 32
    amplitude = [0.96 * f / 4.763e9 for f in band_mid]

    kf = 1 / (2 * Q_TANK)
    ratio_codes = [max(lock_code - 4, 0), lock_code, min(lock_code + 4, 31)]
    ratios = []
    for m, fall in zip(RATIOS, [0.845, 0.78]):
        moved = 1 + kf * (math.atan(m) - math.atan(COUPLING))
        ratios.append({"coupling": m, "codes": ratio_codes, "vctrl_v": vlock,
                       "f_hz": [band_mid[c] * moved for c in ratio_codes],
                       "current_a": [current[c] for c in ratio_codes],
                       "amplitude_v": [amplitude[c] * fall for c in ratio_codes]})

    phases = [2 * math.pi * k / 32 for k in range(32)]
    isf = {"coupling": COUPLING, "code": lock_code, "phase_rad": phases,
           "gamma": [-math.sin(x) for x in phases], "gamma_rms": math.sqrt(0.5),
           "gamma_dc": 0.0, "qmax_c": 0.92e-12 * amplitude[lock_code] / 2}

    # drift target of the temperature-tracking varactor bias, 28 MHz falling
    drift_slope = -28e6 / 145
    drift = {"code": lock_code, "vctrl_v": vlock, "temp_c": [-40.0, 25.0, 105.0],
             "f_hz": [TARGET + drift_slope * (t - 25) for t in (-40.0, 25.0, 105.0)]}

    icp = ICP_R1 * icp_r1 / (R1 * res)
    down = icp / (1 + mismatch / 2)
    up = icp * (1 + mismatch / 2)
    return {
        "corner": corner, "vdd": vdd, "temp": temp, "source": "design",
        "note": ("Design values, not a bench's output. The tank is synthetic, through "
                 "the lock point, with the tuning gain shaped after the tt sweep (tuning "
                 "bench, schematic, tt) and the bank ends of the design. The coupling "
                 "factor is that of a tank Q of 11, the ISF is sinusoidal, and the drift "
                 "is the 28 MHz target of the temperature-tracking varactor bias. Hold parks "
                 "vctrl at the centre of the used range, as the park tap is designed. Typed "
                 "in from schematic runs: the Icp R1 spread, UP less DN and the static "
                 "offset (pump bench), vctrl at 4.8 GHz and the varactor load (loop "
                 "bench, fit run), the reversed order 138 MHz lower (qvco bench, tt) and "
                 "the divider rate (divider bench, top of its sweep at tt and ff). "
                 "Written by model/design_params.py."),
        "reference_hz": 150e6, "ratio": 32,
        "bias": {"startup_s": 0.4e-6},
        "qvco": {"coupling": COUPLING, "vctrl_v": [low, high], "f_hz": bands,
                 "current_a": current, "amplitude_v": amplitude,
                 "tuning": {"code": lock_code, "vctrl_v": list(volts), "f_hz": list(tuned)},
                 "ratios": ratios, "isf": isf, "reversed_offset_hz": 138e6,
                 "reversed_decay_s": None, "startup_s": 0.1e-6, "drift": drift},
        "divider": {"max_input_hz": {"tt": 6.42e9, "ss": 5.64e9, "ff": 6.42e9}[corner],
                    "delay_s": 0.3e-9},
        "pfd": {"reset_pulse_s": 0.25e-9, "dead_zone_s": 0.05e-9},
        "pump": {"up_a": up, "down_a": down, "trim_gain": [0.92, 1.00, 1.10, 1.22],
                 "trim_code": 1, "offset_s": offset, "vout_min_v": 0.35,
                 "vout_max_v": vdd - 0.35, "leak_a": 1e-9, "hold_v": park,
                 "hold_ohm": 23e3},
        "filter": {"r1_ohm": R1 * res, "c1_f": C1 * cap, "c2_f": C2 * cap,
                   "r3_ohm": R3 * res, "c3_f": C3 * cap, "cload_f": cload},
        "noise": {},
    }


def main():
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    for corner in CORNERS:
        path = os.path.join(sys.argv[1], f"model_params_{corner}.json")
        with open(path, "w") as handle:
            json.dump(corner_set(corner), handle, indent=1)
            handle.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_filter_design.py    third-order loop filter from the loop equations
# ----------------------------------------------------------------------------
"""Usage: loop_filter_design.py [--kvco MHZ_PER_V] [--icp UA] [--trim CODE]
                             [--r1 KOHM] [--c2 PF] [--c3 PF] [--cvctrl PF]
                             [--n N] [--fref MHZ] [--bandwidth MHZ]
                             [--margin DEG] [--pole-factor K]"""

import argparse
import math

import numpy as np


TWO_PI = 2 * math.pi

# pump current over its code 01 value
TRIM_GAIN = {"00": 0.92, "01": 1.00, "10": 1.10, "11": 1.22}

# varactor load range on vctrl, pF
LOAD_RANGE = (0.50, 1.12)

# loop gain and time-constant spreads over corners
GAINS    = (0.8, 1.2)
STRETCHS = (1.33, 0.735)


def impedance(s, r1, c1, c2, r3, c3):
    """Pump-side impedance and the transfer to vctrl of R1 C1, C2, R3 C3."""
    zeroing = r1 + 1 / (s * c1)
    third = r3 + 1 / (s * c3)
    admittance = 1 / zeroing + s * c2 + 1 / third
    return 1 / admittance, 1 / (1 + s * r3 * c3)


def open_loop(f, filt, icp, kvco, n, gain=1.0, stretch=1.0):
    """Loop gain at f in Hz, with the loop gain and every time constant scaled."""
    s = 1j * TWO_PI * np.asarray(f, dtype=float) * stretch
    z, h = impedance(s, *filt)
    return gain * icp * kvco * z * h / (n * 1j * TWO_PI * np.asarray(f, dtype=float))


def figures(filt, icp, kvco, n, gain=1.0, stretch=1.0):
    """Crossover, phase margin and -3 dB closed-loop bandwidth, all in Hz."""
    f = np.logspace(3, 9, 6001)
    t = open_loop(f, filt, icp, kvco, n, gain, stretch)
    magnitude = np.abs(t)
    above = np.nonzero(magnitude >= 1)[0]
    if len(above) == 0 or above[-1] + 1 >= len(f):
        raise SystemExit("loop_filter_design: no crossover in 1 kHz to 1 GHz")
    k = above[-1]
    crossover = interpolate(f, np.log(magnitude), k, 0.0)
    margin = 180 + math.degrees(np.angle(open_loop(crossover, filt, icp, kvco,
                                                   n, gain, stretch)))
    closed = np.abs(t / (1 + t))
    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    k = below[0] - 1
    bandwidth = interpolate(f, np.log(closed), k, math.log(1 / math.sqrt(2)))
    return crossover, margin, bandwidth


def interpolate(f, y, k, level):
    """Log-frequency crossing of y through level between samples k and k+1."""
    x0, x1 = math.log(f[k]), math.log(f[k + 1])
    share = (level - y[k]) / (y[k + 1] - y[k])
    return math.exp(x0 + share * (x1 - x0))


def bisect(function, low, high, count=80):
    """Root of a function that changes sign between low and high."""
    f_low = function(low)
    if f_low * function(high) > 0:
        raise SystemExit("loop_filter_design: target outside the search range")
    for _ in range(count):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def loaded(filt, cvctrl):
    """The same filter with another varactor load in place of the design load."""
    r1, c1, c2, r3, c3, load = filt
    return (r1, c1, c2, r3, c3 + cvctrl)


def design(args, icp, kvco):
    """R3 for the third pole at the design load, then C1 for the margin.

    R1 is fixed by Icp times R1, and C2 and the filter's own C3 are chosen,
    so C1 is the one value left to set the margin. The bandwidth then
    follows from the loop gain, which the pump trim code sets.
    """
    r1 = args.r1 * 1e3
    c2 = args.c2 * 1e-12
    c3 = args.c3 * 1e-12
    load = args.cvctrl * 1e-12
    r3 = 1 / (TWO_PI * args.pole_factor * args.bandwidth * 1e6 * (c3 + load))

    def margin_error(c1):
        filt = (r1, c1, c2, r3, c3 + load)
        return figures(filt, icp, kvco, args.n)[1] - args.margin

    c1 = bisect(margin_error, 2e-12, 2e-9, 60)
    return (r1, c1, c2, r3, c3, load)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kvco",        type=float, default=131.0)
    parser.add_argument("--icp",         type=float, default=200.0)
    parser.add_argument("--trim",        choices=sorted(TRIM_GAIN), default="10")
    parser.add_argument("--r1",          type=float, default=13.438)
    parser.add_argument("--c2",          type=float, default=0.30)
    parser.add_argument("--c3",          type=float, default=0.12)
    parser.add_argument("--cvctrl",      type=float, default=0.89)
    parser.add_argument("--n",           type=int,   default=32)
    parser.add_argument("--fref",        type=float, default=150.0)
    parser.add_argument("--bandwidth",   type=float, default=2.8)
    parser.add_argument("--margin",      type=float, default=66.0)
    parser.add_argument("--pole-factor", type=float, default=8.0)
    args = parser.parse_args()

    icp = args.icp * 1e-6 * TRIM_GAIN[args.trim]
    kvco = args.kvco * 1e6
    filt = design(args, icp, kvco)
    r1, c1, c2, r3, c3, load = filt
    nominal = loaded(filt, load)
    crossover, margin, bandwidth = figures(nominal, icp, kvco, args.n)

    # design point
    print(f"kvco_mhz_per_v  = {args.kvco:.1f}")
    print(f"fref_mhz        = {args.fref:.1f}")
    print(f"n               = {args.n}")
    print(f"trim            = {args.trim}")
    print(f"icp_ua          = {icp * 1e6:.1f}")
    print(f"r1_kohm         = {r1 / 1e3:.3f}")
    print(f"c1_pf           = {c1 * 1e12:.2f}")
    print(f"c2_pf           = {c2 * 1e12:.3f}")
    print(f"r3_kohm         = {r3 / 1e3:.3f}")
    print(f"c3_pf           = {c3 * 1e12:.3f}")
    print(f"cvctrl_pf       = {load * 1e12:.3f}")
    print(f"c1_over_c2      = {c1 / c2:.1f}")
    print(f"c1_over_c2_c3   = {c1 / (c2 + c3 + load):.1f}")
    print(f"icp_r1_v        = {args.icp * 1e-6 * r1:.4f}")
    print(f"zero_mhz        = {1 / (TWO_PI * r1 * c1) / 1e6:.3f}")
    print(f"pole3_mhz       = {1 / (TWO_PI * r3 * (c3 + load)) / 1e6:.3f}")
    print(f"crossover_mhz   = {crossover / 1e6:.3f}")
    print(f"bandwidth_mhz   = {bandwidth / 1e6:.3f}")
    print(f"margin_deg      = {margin:.2f}")
    print(f"fref_over_bw    = {args.fref * 1e6 / bandwidth:.1f}")

    # other pump trim codes
    for code in sorted(TRIM_GAIN):
        current = args.icp * 1e-6 * TRIM_GAIN[code]
        crossover, margin, bandwidth = figures(nominal, current, kvco, args.n)
        print(f"trim{code}_bandwidth_mhz = {bandwidth / 1e6:.3f}")
        print(f"trim{code}_margin_deg    = {margin:.2f}")

    # varactor load range, with the gain and time-constant corners
    bandwidths, margins = [], []
    for cvctrl in (LOAD_RANGE[0], args.cvctrl, LOAD_RANGE[1]):
        filt_load = loaded(filt, cvctrl * 1e-12)
        load_tag = f"load{cvctrl:.2f}".replace(".", "p")
        crossover, margin, bandwidth = figures(filt_load, icp, kvco, args.n)
        bandwidths.append(bandwidth)
        margins.append(margin)
        print(f"{load_tag}_pole3_mhz     = "
              f"{1 / (TWO_PI * r3 * filt_load[4]) / 1e6:.3f}")
        print(f"{load_tag}_bandwidth_mhz = {bandwidth / 1e6:.3f}")
        print(f"{load_tag}_margin_deg    = {margin:.2f}")
        for gain in GAINS:
            for stretch in STRETCHS:
                crossover, margin, bandwidth = figures(filt_load, icp, kvco,
                                                       args.n, gain, stretch)
                bandwidths.append(bandwidth)
                margins.append(margin)
                tag = f"{load_tag}_gain{gain:.1f}_tau{stretch:.3f}".replace(".", "p")
                print(f"{tag}_bandwidth_mhz = {bandwidth / 1e6:.3f}")
                print(f"{tag}_margin_deg    = {margin:.2f}")

    # extremes over loads and corners
    print(f"bandwidth_min_mhz = {min(bandwidths) / 1e6:.3f}")
    print(f"bandwidth_max_mhz = {max(bandwidths) / 1e6:.3f}")
    print(f"margin_min_deg    = {min(margins):.2f}")


if __name__ == "__main__":
    main()

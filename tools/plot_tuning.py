#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tuning.py    QVCO tuning curves from the tuning bench
# ----------------------------------------------------------------------------
"""Usage: plot_tuning.py TABLE OUT.png [TITLE]"""

import math
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot

HEADER      = ["code", "vctrl_v", "frequency_ghz", "vctrl_mean_v"]
TARGET_GHZ  = (4.70, 4.90)
TITLE       = "QVCO tuning curves (schematic, tt, benches/tuning.sp)"


def read_table(path):
    """Frequency points by band code, each a sorted list of (vctrl, GHz)."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise SystemExit(f"plot_tuning: cannot read {path} ({error.strerror})")
    if not lines or lines[0] != HEADER:
        raise SystemExit(f"plot_tuning: {path} does not start with the header {' '.join(HEADER)}")

    curves = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            code, vctrl, frequency, mean = int(fields[0]), *map(float, fields[1:4])
        except (ValueError, IndexError):
            raise SystemExit(f"plot_tuning: {path} line {number} is not '{' '.join(HEADER)}'")
        values = (vctrl, frequency, mean)
        if len(fields) != len(HEADER) or not 0 <= code <= 31 \
                or not all(map(math.isfinite, values)) or frequency <= 0:
            raise SystemExit(f"plot_tuning: {path} line {number} holds no valid point")
        curves.setdefault(code, []).append((vctrl, frequency))

    # every code swept over the same control voltages
    if len(curves) < 2:
        raise SystemExit(f"plot_tuning: {path} holds fewer than two band codes")
    grids = {code: sorted(vctrl for vctrl, _ in points) for code, points in curves.items()}
    first = grids[min(grids)]
    if len(first) < 2 or len(set(first)) != len(first):
        raise SystemExit(f"plot_tuning: code {min(grids)} needs two or more distinct control voltages")
    for code, grid in grids.items():
        if grid != first:
            raise SystemExit(f"plot_tuning: code {code} was swept over {grid}, code {min(grids)} over {first}")
    return {code: sorted(points) for code, points in sorted(curves.items())}


def main(table, out, title=TITLE):
    curves = read_table(table)
    codes = list(curves)
    viridis = plot.get_cmap("viridis")
    colours = {code: viridis(0.85 * index / (len(codes) - 1)) for index, code in enumerate(codes)}

    figure, (tuning, spans) = plot.subplots(
        1, 2, figsize=(6.4, 4.8), sharey=True, gridspec_kw={"width_ratios": [3, 1]})

    # curves against vctrl
    for code in codes:
        vctrl = [point[0] for point in curves[code]]
        frequency = [point[1] for point in curves[code]]
        tuning.plot(vctrl, frequency, ".-", color=colours[code], linewidth=1, markersize=4)
        tuning.annotate(f"{code}", (vctrl[-1], frequency[-1]), xytext=(4, -2),
                        textcoords="offset points", fontsize=7, color=colours[code])
    tuning.axhspan(*TARGET_GHZ, color="tab:red", alpha=0.15, linewidth=0,
                   label="4.70 to 4.90 GHz")
    tuning.set_xlabel("vctrl (V)")
    tuning.set_ylabel("frequency (GHz)")
    tuning.grid(linewidth=0.3)
    tuning.margins(x=0.1)
    tuning.legend(fontsize=7, loc="upper left", title="band code at line end",
                  title_fontsize=7)

    # span of each band, to show their overlap
    for code in codes:
        frequency = [point[1] for point in curves[code]]
        spans.plot([code, code], [min(frequency), max(frequency)], color=colours[code],
                   linewidth=5, solid_capstyle="butt")
    spans.axhspan(*TARGET_GHZ, color="tab:red", alpha=0.15, linewidth=0)
    low, high = curves[codes[0]][0][0], curves[codes[0]][-1][0]
    spans.set_xlabel(f"code (vctrl {low:g} to {high:g} V)", fontsize=8)
    spans.set_xticks(codes)
    spans.tick_params(axis="x", labelsize=6, labelrotation=90)
    spans.set_xlim(codes[0] - 2, codes[-1] + 2)
    spans.grid(axis="y", linewidth=0.3)

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])

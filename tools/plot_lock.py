#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock.py    lock transient plot from a loop or closing run
# ----------------------------------------------------------------------------
"""Usage: plot_lock.py RAW OUT.png TITLE [FEEDBACK_NODE]"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure
from measure import REFERENCE_HZ


def main(raw, out, title, node="v(xdut.fb)", control="v(xdut.vctrl)"):
    waves = measure.read_raw(raw, ["time", "v(ref)", node, control])
    t = waves["time"]
    vdd = max(waves["v(ref)"])
    reference = measure.crossings(t, waves["v(ref)"], vdd / 2)
    feedback = measure.crossings(t, waves[node], vdd / 2)
    step = measure.step_response(reference, feedback, 1 / REFERENCE_HZ, (t, waves[control]))

    figure, (upper, lower) = plot.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(step["reference"] * 1e6, step["errors"] * 1e12, ".-", markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(title, fontsize=9)
    lower.plot(t * 1e6, waves[control], linewidth=0.8)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 6):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])

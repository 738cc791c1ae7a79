#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# closing.py    figures of the behavioural settling run
# ----------------------------------------------------------------------------

import os
import sys

import measure
from measure import REFERENCE_HZ, TAIL


def settling(raw, vdd):
    """Step response of a settling run and its mean vctrl at the end."""
    waves = measure.read_raw(raw, ["time", "v(ref)", "v(fb)", "v(vctrl)"])
    t = waves["time"]
    reference = measure.crossings(t, waves["v(ref)"], vdd / 2)
    feedback = measure.crossings(t, waves["v(fb)"], vdd / 2)
    step = measure.step_response(reference, feedback, 1 / REFERENCE_HZ,
                                 (t, waves["v(vctrl)"]), TAIL)
    window = (step["reference"][-TAIL - 1], step["reference"][-1])
    step["vctrl"] = measure.average(t, waves["v(vctrl)"], *window)
    return step


def report(step):
    print(f"step_ps = {step['step'] * 1e12:.6g}")
    print(f"settle_phase_ps = {abs(step['settle']) * 1e12:.6g}")
    print(f"settle_signed_ps = {step['settle'] * 1e12:.6g}")
    print(f"hold_drift_ps = {step['drift'] * 1e12:.6g}")
    print(f"settling_cycles = {len(step['errors'])}")
    print(f"settling_vctrl_v = {step['vctrl']:.6g}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        step = settling(os.path.join(folder, "closing.raw"), vdd)
    except measure.MeasureError as error:
        print(f"closing: {error}", file=sys.stderr)
        return 1
    report(step)
    print(f"correction_sign_ok = {step['sign']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

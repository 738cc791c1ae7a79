#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# closing.py    figures of the behavioural settling run
# ----------------------------------------------------------------------------

import os
import sys

import measure
from measure import REFERENCE_HZ, TAIL

STEP_RAW = "closing_step.raw"


def edges(raw, vdd):
    """Time, reference and feedback rising edges and vctrl of one run."""
    waves = measure.read_raw(raw, ["time", "v(ref)", "v(fb)", "v(vctrl)"])
    t = waves["time"]
    reference = measure.crossings(t, waves["v(ref)"], vdd / 2)
    feedback = measure.crossings(t, waves["v(fb)"], vdd / 2)
    return t, reference, feedback, waves["v(vctrl)"]


def settling(raw, vdd):
    """Correction of the phase-step run and settled error of the run in lock.

    raw is the run started in lock, and the phase-step run lies beside it.
    """
    period = 1 / REFERENCE_HZ
    t, reference, feedback, control = edges(os.path.join(os.path.dirname(raw), STEP_RAW), vdd)
    stepped = measure.step_response(reference, feedback, period, (t, control), TAIL)

    t, reference, feedback, control = edges(raw, vdd)
    if feedback.size == 0:
        raise measure.MeasureError("no feedback edges in lock")
    reference = reference[reference > feedback[0] - period / 2]
    errors = measure.phase_errors(reference, feedback, period)
    if len(errors) < len(reference) - 1:
        raise measure.MeasureError(f"loop slipped in lock after {len(errors)} reference cycles")
    settle, drift = measure.settled(errors, TAIL)
    window = (reference[len(errors) - TAIL - 1], reference[len(errors) - 1])
    return {"step": stepped["step"], "sign": stepped["sign"], "errors": errors,
            "settle": settle, "drift": drift, "change": change(errors, TAIL),
            "vctrl": measure.average(t, control, *window)}


def change(errors, cycles):
    """Mean error of the last cycles less that of the cycles before them."""
    if len(errors) < 2 * cycles:
        raise measure.MeasureError(f"{len(errors)} phase errors, {2 * cycles} needed")
    last = sum(errors[-cycles:]) / cycles
    before = sum(errors[-2 * cycles:-cycles]) / cycles
    return float(last - before)


def report(step):
    print(f"step_ps = {step['step'] * 1e12:.6g}")
    print(f"settle_phase_ps = {abs(step['settle']) * 1e12:.6g}")
    print(f"settle_signed_ps = {step['settle'] * 1e12:.6g}")
    print(f"hold_drift_ps = {step['drift'] * 1e12:.6g}")
    print(f"settle_change_ps = {step['change'] * 1e12:.6g}")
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

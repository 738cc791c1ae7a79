#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loopgain.py    model bandwidth at the preset band, short
# ----------------------------------------------------------------------------

import os
import sys
import time

import loop
import measure
from measure import RATIO

from model import loop as model_loop
from model import params as parameters


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    if corner not in loop.PRESET:
        print(f"loopgain: no preset for corner {corner}", file=sys.stderr)
        return 2
    code, preset = loop.PRESET[corner]
    started = time.time()
    try:
        fitted = loop.fit(folder, vdd, code, preset)
        params = loop.step_parameters(folder, corner, vdd, temp, code, preset, fitted)
        tank = parameters.fit(params)
        kvco = parameters.tank_gain(tank, code, fitted["vlock"])
        _, margin, bandwidth = model_loop.figures(model_loop.filter_values(params),
                                                  model_loop.pump_current(params), kvco, RATIO)
    except (measure.MeasureError, parameters.ParamsError, model_loop.LoopError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1

    print(f"loopgain: model at band {code} from the fit run and the pump and filter runs")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.6g}")
    print(f"icp_ua = {model_loop.pump_current(params) * 1e6:.6g}")
    print(f"model_bw_mhz = {bandwidth / 1e6:.6g}")
    print(f"model_pm_deg = {margin:.6g}")
    print(f"loopgain_run_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

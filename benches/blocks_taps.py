# ----------------------------------------------------------------------------
# blocks_taps.py    tune_bias tap noise and tap frequency sensitivity
# ----------------------------------------------------------------------------

import os

import numpy as np

import blocks_qvco
import measure as readout
from measure import MeasureError, TARGET_HZ

TAPS = ["tap0", "tap1", "tap2", "tap3"]

# the paths of the gain deck, the lock point, each tap stepped and vctrl stepped
PATHS = ["base"] + TAPS + ["vctrl"]

# tap noise, the budget's grid of 1 kHz to 100 MHz at 10 points a decade
NOISE_START = 1e3
NOISE_STOP  = 100e6
NOISE_STEPS = 10

# tap and vctrl steps, trap at 50 steps a cycle
TAP_STEP   = 0.025
STEPS      = 50
START      = 6.0e-9
COUNT      = 2.0e-9


# ------------------------------------------------------------- tap noise ---

def noise_deck(vdd, vctrl):
    """The tune_bias leaf loaded by the varactor groups of both cores.

    The tank nets and vctrl are held by sources, which at the budget's
    offsets stand for the coil's short and the loop filter's output. A
    varactor's gate sees its tap through the feed resistor and the tank
    through its coupling capacitor, so the groups load each tap as in the
    QVCO.
    """
    lines = ["grillquad tune_bias tap noise with the varactor load",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             "", "* supplies",
             f"vsupply vdd 0 dc {vdd} ac 1",
             f"ven     en  0 dc {vdd}",
             "", "* leaf and varactor groups",
             "xtaps vdd 0 en tap3 tap2 tap1 tap0 park vref tune_bias",
             "xvari tank_ip tank_in vctrl tap3 tap2 tap1 tap0 0 varactor",
             "xvarq tank_qp tank_qn vctrl tap3 tap2 tap1 tap0 0 varactor",
             *[f"v{net} {net} 0 dc {vdd / 2:.3f}" for net in ("tank_ip", "tank_in", "tank_qp", "tank_qn")],
             f"vcontrol vctrl 0 dc {vctrl:.6f}",
             "cpark park 0 10f",
             "cvref vref 0 10f",
             "", *blocks_qvco.leaf_nodesets("xtaps", vdd),
             ".nodeset v(tap0)=0.82 v(tap1)=1.05 v(tap2)=1.27 v(tap3)=1.50",
             "", ".control", "set num_threads=1", "set sqrnoise", "set filetype=binary"]
    # Each noise run adds a spectrum and an integral plot, so the k-th spectrum
    # is plot noise 2k + 1.
    for index, tap in enumerate(TAPS):
        lines += [f"noise v({tap}) vsupply dec {NOISE_STEPS} {NOISE_START:g} {NOISE_STOP:g}",
                  f"setplot noise{2 * index + 1}",
                  f"write taps_noise_{tap}.raw frequency onoise_spectrum"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_spectrum(path):
    """Frequency and output density in V^2/Hz of one tap's noise run."""
    waves = readout.read_raw(path, ["frequency", "onoise_spectrum"])
    frequency, density = waves["frequency"], waves["onoise_spectrum"]
    expected = int(round(NOISE_STEPS * np.log10(NOISE_STOP / NOISE_START))) + 1
    if frequency.size != expected or density.size != expected:
        raise MeasureError(f"{path}: {frequency.size} noise points, {expected} expected")
    grid = np.logspace(np.log10(NOISE_START), np.log10(NOISE_STOP), expected)
    if np.max(np.abs(frequency / grid - 1)) > 1e-6:
        raise MeasureError(f"{path}: noise frequencies are off the decade grid")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError(f"{path}: tap noise is negative, zero or not finite")
    return frequency, density


# ------------------------------------------------------------ tap gains ---

def gain_deck(vdd, code, vctrl, cells=None):
    """A path at the lock point and one beside it for each tap and for vctrl, stepped by TAP_STEP.

    Each stepped path's tap is held by an ideal source at the first path's
    tap plus the step, which overrides the leaf's 400 kOhm output. The
    paths share one time grid, so the start-up tail and most of the
    integration error cancel in the differences. The vctrl path gives the
    gain that the taps are compared with.
    """
    path, pins = blocks_qvco.path_copy()
    lines = blocks_qvco.preamble("grillquad QVCO frequency against each tap", cells)
    lines += [path, blocks_qvco.divider_probe()]
    lines += ["", "* supplies", f"vsupply vdd 0 {vdd}", f"vbench vbnch 0 {vdd}", ""]
    saved = []
    for path_name in PATHS:
        prefix = f"{path_name}_"
        control = vctrl + (TAP_STEP if path_name == "vctrl" else 0.0)
        lines += blocks_qvco.path_instance(f"x{path_name}", vdd, code, control, pins=pins,
                                           prefix=prefix)
        lines += [*blocks_qvco.tank_start(vdd, prefix), ""]
        saved += [f"v({prefix}i_p)", f"v({prefix}i_n)"]
    lines += ["* stepped taps"]
    for tap in TAPS:
        lines += [f"e{tap} x{tap}.xvco.{tap} {tap}_step xbase.xvco.{tap} 0 1",
                  f"v{tap} {tap}_step 0 dc {TAP_STEP}"]
    tick = 1 / (TARGET_HZ * STEPS)
    lines += ["", ".options method=trap", f".save {' '.join(saved)}", ".control",
              "set num_threads=1", "set filetype=binary",
              f"tran {tick:.5g} {START + COUNT:.6g} 0 {tick:.5g}",
              f"write taps_gain.raw {' '.join(saved)}",
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tap_gains(waves, step=TAP_STEP, start=START, stop=START + COUNT):
    """Frequency at the lock point and the gain in Hz/V of each stepped path."""
    def frequency(path_name):
        differential = waves[f"v({path_name}_i_p)"] - waves[f"v({path_name}_i_n)"]
        found, _, _ = blocks_qvco.whole_cycles(waves["time"], differential, None, start, stop)
        return float(found)

    base = frequency("base")
    return base, {name: (frequency(name) - base) / step for name in PATHS[1:]}


# ------------------------------------------------------------------ part ---

def measure(folder, vdd, code, vctrl):
    """Each tap's noise density and frequency gain at the locking code and vctrl."""
    blocks_qvco.simulate(folder, "taps_noise", noise_deck(vdd, vctrl), f"taps_noise_{TAPS[-1]}.raw")
    spectra = {tap: noise_spectrum(os.path.join(folder, f"taps_noise_{tap}.raw")) for tap in TAPS}

    cells = blocks_qvco.transient_netlist(folder)
    raw, _, _ = blocks_qvco.simulate(folder, "taps_gain", gain_deck(vdd, code, vctrl, cells),
                                     "taps_gain.raw")
    names = ["time"] + [f"v({path_name}_{net})" for path_name in PATHS for net in ("i_p", "i_n")]
    base, gains = tap_gains(readout.read_raw(raw, names))
    return {
        "basis":        ".noise of the loaded tune_bias leaf and tap steps of the QVCO "
                        "path, schematic",
        "code":         int(code),
        "vctrl_v":      float(vctrl),
        "f_hz":         base,
        "step_v":       TAP_STEP,
        "vctrl_gain_hz_v": gains["vctrl"],
        "frequency_hz": [float(value) for value in spectra[TAPS[0]][0]],
        "taps": {tap: {"gain_hz_v": gains[tap],
                       "density_v2_hz": [float(value) for value in spectra[tap][1]]}
                 for tap in TAPS},
    }

# ----------------------------------------------------------------------------
# tank_sensitivity.py    one-sided perturbations of the tank quadrature deck
# ----------------------------------------------------------------------------

"""Rerun a signoff run of the tank_quadrature bench with one device group
of one core perturbed, and print the shift of the tanks' quadrature.

    python3 tools/tank_sensitivity.py build/runs/tq_nom17_tt OUT [NAME ...]
    python3 tools/tank_sensitivity.py --table OUT

NAME is one of NAMES (the default), CHECKS or SIZINGS below.

The nominal run's expanded deck (run.sp) and cells (cells.spice) are copied
to OUT/NAME, a perturbed copy of the gain cell, bank, varactor or coil is
appended under a new name, and only the I core (or the Q core, for names
ending in _q) takes it. ngspice runs there with the nominal run's start-up
file. At most two decks run at once. The table turns each shift into a
sigma with the kit's mismatch for one device and ranks the groups.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

# gate offset of a group, V
SHIFT = 0.005

# relative changes
RESISTOR = 0.01
MIM      = 0.01
BANK     = 0.005
VARACTOR = 0.005
COIL     = 0.005

# xhigh_po body and head, as the kit's model computes them
SHEET   = 2000.0
HEAD    = 188.2
WIDTH   = 5.73
POLY_CD = 0.0

# coil model
COIL_FILE = os.path.join(os.path.dirname(__file__), "..", "spice", "coil.spice")

# MIM area offset, um
MIM_DW = 0.15

# gate groups of the extracted gain cell, by model, gate net and a net the
# channel must touch (M10 apart from its diode M9)
GATES = {
    "cross_n":  ("nfet_01v8_lvt", ("cross_gate_n", "cross_gate_p"),   None),
    "cross_p":  ("pfet_01v8",     ("cross_gate_n", "cross_gate_p"),   None),
    "couple_n": ("nfet_01v8_lvt", ("couple_gate_p", "couple_gate_n"), None),
    "couple_p": ("pfet_01v8",     ("couple_gate_p", "couple_gate_n"), None),
    "tail":     ("nfet_01v8",     ("itail",),                         "tail"),
    "m1":       ("nfet_01v8_lvt", ("cross_gate_n",),                  None),
}

# lag resistors and MIMs by the nets they join
RESISTORS = {
    "r1r2": (("cross_gate_n", "outn"), ("cross_gate_p", "outp")),
    "r3r4": (("couple_gate_p", "cplp"), ("couple_gate_n", "cpln")),
    "r1":   (("cross_gate_n", "outn"),),
}
CAPACITORS = {
    "c1c2": RESISTORS["r1r2"],
    "c3c4": RESISTORS["r3r4"],
}

NAMES = ["nominal", "cross_n", "cross_p", "couple_n", "couple_p", "tail", "r1r2", "r3r4",
         "c1c2", "c3c4", "bank", "varactor", "coil", "cross_n_q"]

# checks of the symmetry that the table assumes, one side and the Q core
CHECKS = ["m1", "r1", "r1r2_q", "varactor_q"]

# sizings tried on both cores, copies of R1, R2 (0.51 um) and R3, R4 (1.3 um)
PARALLEL = {
    "parallel":  {0.51: 2, 1.3: 2},
    "parallel3": {0.51: 3, 1.3: 2},
}
SIZINGS = list(PARALLEL)


# ---------------------------------------------------------------- netlists ---

def subckt(text, name):
    """The lines of one subcircuit in cells.spice."""
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\s*$", text, flags=re.M | re.S)
    if match is None:
        raise SystemExit(f"error: no subcircuit {name} in cells.spice")
    return match.group(0)


def rename(body, old, new):
    body = re.sub(rf"^\.subckt {old} ", f".subckt {new} ", body, flags=re.M)
    return re.sub(rf"^\.ends {old}", f".ends {new}", body, flags=re.M)


def xhigh_resistance(length):
    effective_length = length - 0.0592
    effective_width  = WIDTH - 0.056 + 2 * POLY_CD
    return 2 * HEAD / (effective_width + 1.41) + SHEET * effective_length / effective_width


def shift_gates(body, model, nets, channel):
    """Move the gates of a group behind a source that lowers them by SHIFT."""
    count = 0
    lines = []
    for line in body.splitlines():
        fields = line.split()
        if line.startswith("X") and len(fields) > 5 and fields[5] == f"sky130_fd_pr__{model}":
            gate = fields[2]
            if gate in nets and (channel is None or channel in (fields[1], fields[3])):
                fields[2] = f"{gate}_shifted"
                line = " ".join(fields)
                count += 1
        lines.append(line)
    if count == 0:
        raise SystemExit(f"error: no {model} gate on {nets}")
    sources = [f"Vshift_{net} {net} {net}_shifted {SHIFT}" for net in nets]
    lines[-1:-1] = sources
    return "\n".join(lines), count


def scale_resistors(body, pairs):
    count = 0
    lines = []
    for line in body.splitlines():
        fields = line.split()
        if line.startswith("X") and "sky130_fd_pr__res_xhigh_po_5p73" in fields:
            if tuple(fields[1:3]) in pairs or tuple(fields[2:0:-1]) in pairs:
                length = float(re.search(r"l=(\S+)", line).group(1))
                target = xhigh_resistance(length) * (1 + RESISTOR)
                longer = length + (target - xhigh_resistance(length)) * (WIDTH - 0.056) / SHEET
                line = re.sub(r"l=\S+", f"l={longer:.6f}", line)
                count += 1
        lines.append(line)
    return "\n".join(lines), count


def parallel_resistors(body, counts):
    """Each lag resistor as several of as many times its resistance, the
    count looked up by the resistor's length."""
    lines = []
    changed = 0
    for line in body.splitlines():
        fields = line.split()
        if line.startswith("X") and "sky130_fd_pr__res_xhigh_po_5p73" in fields:
            length = float(re.search(r"l=(\S+)", line).group(1))
            count = counts[length]
            target = count * xhigh_resistance(length)
            head = 2 * HEAD / (WIDTH - 0.056 + 1.41)
            longer = (target - head) * (WIDTH - 0.056) / SHEET + 0.0592
            for copy in range(count):
                lines.append(re.sub(r"l=\S+", f"l={longer:.6f}", f"{fields[0]}_{copy} " + " ".join(fields[1:])))
            changed += 1
            continue
        lines.append(line)
    return "\n".join(lines), changed


def scale_mims(body, factor, pairs=None):
    """Scale the area of MIMs, all or those joining the given nets."""
    count = 0
    lines = []
    for line in body.splitlines():
        fields = line.split()
        if line.startswith("X") and "sky130_fd_pr__cap_mim_m3_1" in fields:
            if pairs is None or tuple(fields[1:3]) in pairs or tuple(fields[2:0:-1]) in pairs:
                width  = float(re.search(r"\bw=(\S+)", line).group(1))
                length = float(re.search(r"\bl=(\S+)", line).group(1))
                wider  = (width + MIM_DW) * factor - MIM_DW
                line = re.sub(r"\bw=\S+", f"w={wider:.6f}", line)
                count += 1
        lines.append(line)
    return "\n".join(lines), count


def scale_varactors(body, factor):
    count = 0
    lines = []
    for line in body.splitlines():
        if "sky130_fd_pr__cap_var_hvt" in line:
            width = float(re.search(r"\bw=(\S+)", line).group(1))
            line = re.sub(r"\bw=\S+", f"w={width * factor:.6f}", line)
            count += 1
        lines.append(line)
    return "\n".join(lines), count


def perturb(name, cells, deck):
    """Perturbed subcircuit text and the deck with one core switched to it."""
    core = "Q" if name.endswith("_q") else "I"
    group = name[:-2] if name.endswith("_q") else name
    if group == "nominal":
        return "", deck, "none"
    if group in GATES:
        body, count = shift_gates(subckt(cells, "gm_cell"), *GATES[group])
        cell, what = "gm_cell", f"{count} gates lowered by {SHIFT * 1e3:g} mV"
    elif group in RESISTORS:
        body, count = scale_resistors(subckt(cells, "gm_cell"), RESISTORS[group])
        cell, what = "gm_cell", f"{count} resistors +{RESISTOR * 100:g}%"
    elif group in CAPACITORS:
        body, count = scale_mims(subckt(cells, "gm_cell"), 1 + MIM, CAPACITORS[group])
        cell, what = "gm_cell", f"{count} MIMs +{MIM * 100:g}% area"
    elif group == "bank":
        body, count = scale_mims(subckt(cells, "cap_bank"), 1 + BANK)
        cell, what = "cap_bank", f"{count} MIMs +{BANK * 100:g}% area"
    elif group == "varactor":
        body, count = scale_varactors(subckt(cells, "varactor"), 1 + VARACTOR)
        cell, what = "varactor", f"{count} varactors +{VARACTOR * 100:g}% width"
    elif group in PARALLEL:
        body, count = parallel_resistors(subckt(cells, "gm_cell"), PARALLEL[group])
        body = rename(body, "gm_cell", "gm_cell_perturbed")
        for prefix in ("XgainI", "XgainQ"):
            line = next(l for l in deck.splitlines() if l.startswith(prefix))
            deck = deck.replace(line, re.sub(r"\bgm_cell\s*$", "gm_cell_perturbed", line))
        return body, deck, f"{count} resistors in parallel copies, both cores"
    elif group == "coil":
        body = subckt(open(COIL_FILE).read(), "coil")
        body, count = re.subn(r"^\.param lhalf = 1\.2n$", f".param lhalf = {1.2e-9 * (1 + COIL):.6e}",
                              body, flags=re.M)
        cell, what = "coil", f"both halves +{COIL * 100:g}% at fixed Q"
    else:
        raise SystemExit(f"error: unknown perturbation {name}")
    if count == 0:
        raise SystemExit(f"error: {name} found no device to change")
    new = f"{cell}_perturbed"
    prefix = {"gm_cell": "Xgain", "cap_bank": "Xbank", "varactor": "Xvar", "coil": "Xcoil"}[cell] + core
    line = next(l for l in deck.splitlines() if l.startswith(prefix))
    deck = deck.replace(line, re.sub(rf"\b{cell}\s*$", new, line))
    return rename(body, cell, new), deck, what


# --------------------------------------------------------------------- runs ---

def figures(log):
    found = {}
    for key in ("tank_f_ghz", "tank_error_deg", "tank_drift_deg", "tank_swing_v"):
        match = re.findall(rf"^{key} = (\S+)", log, flags=re.M)
        found[key] = float(match[-1]) if match else None
    return found


def run(nominal, out, name):
    source = os.path.join(nominal, "spec", "tank_quadrature", "tt")
    folder = os.path.join(out, name)
    os.makedirs(folder, exist_ok=True)
    cells = open(os.path.join(source, "cells.spice")).read()
    deck = open(os.path.join(source, "run.sp")).read()
    body, deck, what = perturb(name, cells, deck)
    if name != "nominal" and deck == open(os.path.join(source, "run.sp")).read():
        raise SystemExit(f"error: {name} left the deck unchanged")
    open(os.path.join(folder, "cells.spice"), "w").write(cells + "\n" + body + "\n")
    open(os.path.join(folder, "run.sp"), "w").write(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(os.path.join(nominal, "spice")))
    with open(os.path.join(folder, "run.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                       stdout=log, stderr=subprocess.STDOUT, timeout=1800)
    return name, what, figures(open(os.path.join(folder, "run.log")).read())


# ------------------------------------------------------------------ shares ---

# Pelgrom coefficients of models_global.spice, mV um and % um
A_VTH = {"nfet_01v8_lvt": 5.456, "pfet_01v8": 5.856, "nfet_01v8": 3.356}
A_MIM = 0.47
A_XHIGH_BODY = 4.64
A_XHIGH_HEAD = 6.3

# varactor finger, cap_var_hvt model at tt (nonfet.spice)
VARACTOR_W       = 12.0
VARACTOR_L       = 0.3
VARACTOR_FINGERS = 24
VARACTOR_TOX     = 41.7642 * 1.017

# bank at code 17, slices on and the fixed MIM, um
BANK_SLICES = 17
BANK_SLICE  = 2.35
BANK_FIXED  = 5.8


def vth_sigma(model, width, length, fingers=1):
    """Sigma of the mean threshold of a group of fingers, mV."""
    scale = 1.0
    if model == "nfet_01v8":
        scale = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return A_VTH[model] * scale / math.sqrt(width * length) / math.sqrt(fingers)


def xhigh_sigma(length):
    """Sigma of one xhigh_po resistor of WIDTH, percent."""
    effective_width = WIDTH - 0.056
    head = HEAD / (effective_width + 1.41)
    body = SHEET * (length - 0.0592) / effective_width
    head_sigma = 2 * head * A_XHIGH_HEAD / math.sqrt(WIDTH)
    body_sigma = body * A_XHIGH_BODY / math.sqrt(WIDTH * length)
    return math.hypot(head_sigma, body_sigma) / (2 * head + body)


def mim_sigma(width, length):
    return A_MIM / math.sqrt((width + MIM_DW) * (length + MIM_DW))


def bank_sigma():
    """Sigma of the bank's on-capacitance in one core, percent."""
    slice_c = 2.0 * (BANK_SLICE + MIM_DW) ** 2 / 2
    slice_s = slice_c * mim_sigma(BANK_SLICE, BANK_SLICE) / math.sqrt(2)
    fixed_c = 2.0 * (BANK_FIXED + MIM_DW) ** 2
    fixed_s = fixed_c * mim_sigma(BANK_FIXED, BANK_FIXED)
    total = BANK_SLICES * slice_c + fixed_c
    return math.hypot(math.sqrt(BANK_SLICES) * slice_s, fixed_s) / total


def varactor_fit(width):
    """cmin, cmax and their sigmas of one finger, F."""
    w, l = width, VARACTOR_L
    cx3 = 8.854e-14 * 3.9 / VARACTOR_TOX
    cmin = 5.828e-16 + 4.596e-16 * l + 1.614e-16 * w + 1.541e-15 * w * (l - 0.015) + cx3 * w * 0.015
    cmax = 6.778e-16 + 6.461e-16 * l + 1.517e-16 * w + cx3 * w * l
    smin = math.sqrt((2.4e-16 / math.sqrt(2 * l) * l) ** 2 + (1.0e-16 / math.sqrt(2 * w) * w) ** 2
                     + (4.0e-16 / math.sqrt(2 * l * w) * w * (l - 0.015)) ** 2)
    smax = math.sqrt((3.0e-16 / math.sqrt(2 * l) * l) ** 2 + (7.0e-16 / math.sqrt(2 * w) * w) ** 2
                     + (1.0e-15 / math.sqrt(2 * l * w) * w * l) ** 2)
    return cmin, cmax, smin, smax


def varactor_sigma():
    """Sigma of one core's varactor capacitance, and the change that the
    width step gives, both in percent, each the mean of cmin and cmax."""
    cmin, cmax, smin, smax = varactor_fit(VARACTOR_W)
    wider = varactor_fit(VARACTOR_W * (1 + VARACTOR))
    sigma = 100 * (smin / cmin + smax / cmax) / 2 / math.sqrt(VARACTOR_FINGERS)
    change = 100 * ((wider[0] / cmin - 1) + (wider[1] / cmax - 1)) / 2
    return sigma, change


def shares(out):
    """Sensitivity, sigma and variance of each group, all four devices of a
    pair group (two sides in two cores) or both cores of a whole block."""
    found = {}
    for name in NAMES:
        log = os.path.join(out, name, "run.log")
        if not os.path.exists(log):
            raise SystemExit(f"error: no run of {name} in {out}")
        value = figures(open(log).read())["tank_error_deg"]
        if value is None:
            raise SystemExit(f"error: run {name} printed no tank_error_deg")
        found[name] = value
    shift = {name: found[name] - found["nominal"] for name in found}
    var_sigma, var_change = varactor_sigma()
    pair = 2 * SHIFT * 1e3
    rows = [
        ("M1, M2 cross nfet",    "cross_n",  shift["cross_n"] / pair,        "deg/mV", vth_sigma("nfet_01v8_lvt", 30, 0.15),  4),
        ("M3, M4 cross pfet",    "cross_p",  shift["cross_p"] / pair,        "deg/mV", vth_sigma("pfet_01v8", 40, 0.15),      4),
        ("M5, M6 coupling nfet", "couple_n", shift["couple_n"] / pair,       "deg/mV", vth_sigma("nfet_01v8_lvt", 12, 0.15),  4),
        ("M7, M8 coupling pfet", "couple_p", shift["couple_p"] / pair,       "deg/mV", vth_sigma("pfet_01v8", 16, 0.15),      4),
        ("M10 tail",             "tail",     shift["tail"] / (SHIFT * 1e3),  "deg/mV", vth_sigma("nfet_01v8", 9, 0.5, 40),    2),
        ("R1, R2 cross lag",     "r1r2",     shift["r1r2"] / (2 * RESISTOR * 100), "deg/%", xhigh_sigma(0.51),             4),
        ("R3, R4 coupling lag",  "r3r4",     shift["r3r4"] / (2 * RESISTOR * 100), "deg/%", xhigh_sigma(1.3),              4),
        ("C1, C2 cross lag",     "c1c2",     shift["c1c2"] / (2 * MIM * 100),      "deg/%", mim_sigma(5, 14),              4),
        ("C3, C4 coupling lag",  "c3c4",     shift["c3c4"] / (2 * MIM * 100),      "deg/%", mim_sigma(2.4, 2.4),           4),
        ("bank",                 "bank",     shift["bank"] / (BANK * 100),         "deg/%", bank_sigma(),                  2),
        ("varactor",             "varactor", shift["varactor"] / var_change,       "deg/%", var_sigma,                     2),
    ]
    return found, shift, rows


def table(out):
    found, shift, rows = shares(out)
    variance = sum(count * (slope * sigma) ** 2 for _, _, slope, _, sigma, count in rows)
    print(f"nominal tank_error_deg = {found['nominal']:.5f}")
    print(f"{'group':<22}{'shift, deg':>12}{'slope':>11}{'unit':>8}{'sigma':>9}{'devices':>9}"
          f"{'deg sigma':>11}{'share %':>9}")
    for label, name, slope, unit, sigma, count in sorted(rows, key=lambda row: -row[5] * (row[2] * row[4]) ** 2):
        part = count * (slope * sigma) ** 2
        print(f"{label:<22}{shift[name]:>12.5f}{slope:>11.5f}{unit:>8}{sigma:>9.4f}{count:>9}"
              f"{math.sqrt(part):>11.4f}{100 * part / variance:>9.1f}")
    print(f"coil, not in the sum: {shift['coil'] / (COIL * 100):.4f} deg/% of one core's inductance")
    print(f"cross nfet in the Q core against the I core: {shift['cross_n_q']:.5f} against {shift['cross_n']:.5f} deg")
    print(f"tank_sigma_deg = {math.sqrt(variance):.4f}")
    for name in NAMES:
        print(f"  {name:<12}{found[name]:>10.5f}{shift[name]:>10.5f}")


def main():
    if sys.argv[1] == "--table":
        table(sys.argv[2])
        return
    nominal, out = sys.argv[1], sys.argv[2]
    names = sys.argv[3:] or NAMES
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda name: run(nominal, out, name), names))
    failed = False
    for name, what, found in results:
        if None in found.values():
            failed = True
        values = "  ".join(f"{key}={value}" for key, value in found.items())
        print(f"{name:<12} {what:<34} {values}")
    if failed:
        raise SystemExit("error: a run printed no figures")


if __name__ == "__main__":
    main()

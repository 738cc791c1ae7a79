# ----------------------------------------------------------------------------
# blocks_qvco.py    QVCO bands, coupling ratios, ISF and device noise
# ----------------------------------------------------------------------------

import concurrent.futures
import json
import os
import re
import subprocess
import sys

import numpy as np

import measure as readout
from measure import MeasureError, TARGET_HZ

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ["qvco", "divider"]
BANDS = 32

# band codes measured, each bit alone and both sides of the carries of bits 3 and 4
MEASURED_CODES = [0, 1, 2, 4, 7, 8, 15, 16, 23, 24, 31]

# usable control range and the fine curve
VCTRL_LOW  = 0.47
VCTRL_HIGH = 1.33
TUNING     = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]

# band sweep, trap at 50 steps a cycle
STEPS           = 50
START           = 4.5e-9
SETTLE          = 0.45e-9
MSB_SETTLE      = 2.2e-9
COUNT           = 0.75e-9
SWEEP_TUNE_WAIT = 4.0e-9
TUNE_WAIT       = 4.0e-9
EXTRAPOLATION   = 10e6
AMPLITUDE_FLOOR = 0.05
TIE_HZ          = 2e6

# coupling ratios beside the design, with their codes
SCALES      = [0.5, 2.0]
RATIO_CODES = [4, 16, 28]
RATIO_VCTRL = 0.9

# reversed start, a kick into the Q tank at this fraction of the first cycle
REVERSE_KICK_AT = 0.47
REVERSE_CHARGE  = 200e-15
REVERSE_WIDTH   = 10e-12
SETTLED_ORDER   = 5

# ISF kicks, differential charge into the I tank, trap at 100 steps a cycle
# The run takes 100 steps a cycle and not the 200 usual for jitter, because
# the unkicked twin shares the time grid and most of the integration error
# cancels in the offsets. Against 200 steps gamma_rms moved by 0.03% at tt,
# and at 50 steps by 0.4% to 2.7% over ss, tt and ff (scratch runs, schematic).
KICKS          = 20
KICK_CHARGE    = 4e-15
KICK_WIDTH     = 2e-12
KICK_CYCLES    = 5
ISF_STEPS      = 100
ISF_START      = 3.5e-9
SETTLED_CYCLES = 2

# noise analysis, bias points over one cycle
BIAS_POINTS = 12
WHITE_HZ    = TARGET_HZ
FLICKER_HZ  = 1e6

# QVCO supply and tank nets brought out of the path copy
PROBED = ["vdd_core", "i_p", "i_n", "q_p", "q_n"]
SAVED  = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(vctrl)", "i(vcore)"]


# ----------------------------------------------------------- deck parts ---

def kit_subcircuits(names):
    return "\n".join(readout.kit_subcircuits(names))


def subcircuit(text, name):
    """One .subckt block of a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise MeasureError(f"blocks_qvco: no subcircuit {name}")
    return found.group(0)


def path_copy():
    """The oscillator path with the QVCO on its own supply pin.

    The copy keeps every load that the path puts on the tanks, moves the
    QVCO's vdd to a new port so the core current can be read, and brings the
    tank nets out as ports for probes and kicks.
    """
    block = subcircuit(open(os.path.join(ROOT, "spice", "oscillator_path.spice")).read(),
                       "oscillator_path")
    lines = block.splitlines()
    header = lines[0].split()
    lines[0] = " ".join([".subckt", "path_probe"] + header[2:] + list(PROBED))
    lines[-1] = ".ends path_probe"
    found = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == "qvco":
            words[1] = "vdd_core"
            lines[index] = " ".join(words)
            found += 1
        if words and words[0].lower().startswith("x") and words[-1] == "divider":
            lines[index] = " ".join(words[:-1] + ["divider_probe"])
    if found != 1:
        raise MeasureError(f"blocks_qvco: {found} qvco instances in oscillator_path")
    return "\n".join(lines), header[2:] + list(PROBED)


def devices(block):
    """Kit devices of a subcircuit as (line index, nodes, model, total width)."""
    found = []
    for index, line in enumerate(block.splitlines()[1:-1], start=1):
        words = line.split()
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if not words or not words[0].lower().startswith("x") or not models:
            continue
        model = models[0]
        nodes = words[1:words.index(model)]
        values = {key.lower(): float(number) * (1e-6 if unit else 1) for key, number, unit
                  in re.findall(r"\b(w|m|mult)\s*=\s*'?([0-9.eE+-]+)(u?)", line, re.I)}
        width = values.get("w", 0.0) * values.get("m", 1.0) * values.get("mult", 1.0)
        found.append((index, nodes, model, width))
    return found


def gate_nets(found, pin):
    """The pin and every net that a resistor joins to it, for lagged gates."""
    nets = {pin}
    for _, nodes, model, _ in found:
        if "res_" in model and pin in nodes[:2]:
            nets.update(nodes[:2])
    return nets


def coupling_devices(block):
    """Line indices of the coupling devices and the NMOS widths of both pairs.

    A coupling device has its gate on cplp or cpln, directly or behind a gate
    resistor, and a cross NMOS has its gate on outn, directly or likewise.
    Extracted devices may come split into fingers or with drain and source
    exchanged, so each counts where either terminal is outp.
    """
    found = devices(block)
    coupling_gates = gate_nets(found, "cplp") | gate_nets(found, "cpln")
    cross_gates = gate_nets(found, "outn")
    indices, widths = [], {"cross": 0.0, "coupling": 0.0}
    for index, nodes, model, width in found:
        if "fet" not in model or len(nodes) < 4:
            continue
        if nodes[1] in coupling_gates:
            indices.append(index)
        if "nfet" not in model or "outp" not in (nodes[0], nodes[2]):
            continue
        if nodes[1] in cross_gates:
            widths["cross"] += width
        if nodes[1] in gate_nets(found, "cplp"):
            widths["coupling"] += width
    return indices, widths


def coupling_of(netlist):
    """W2/W1 of the NMOS pairs of the gain cell, from its netlist."""
    block = subcircuit(netlist, "gm_cell")
    first = block.splitlines()[0].split()
    if "cplp" not in first[2:] or "outn" not in first[2:]:
        raise MeasureError("blocks_qvco: gm_cell lacks the cplp or outn pin")
    _, widths = coupling_devices(block)
    if widths["cross"] <= 0 or widths["coupling"] <= 0:
        raise MeasureError("blocks_qvco: no cross or coupling NMOS found in gm_cell")
    return widths["coupling"] / widths["cross"]


def scaled_cell(netlist, scale, suffix):
    """A copy of the gain cell with its coupling devices widened by scale.

    The product cell is left as it is and the copy takes a new name.
    """
    block = subcircuit(netlist, "gm_cell")
    indices, _ = coupling_devices(block)
    lines = block.splitlines()
    lines[0] = lines[0].replace("gm_cell", f"gm_cell_{suffix}", 1)
    lines[-1] = f".ends gm_cell_{suffix}"
    changed = 0

    def widen(found):
        return f"{found.group(1)}{float(found.group(2)) * scale:.6g}{found.group(3)}"

    for index in indices:
        lines[index], count = re.subn(r"(\bw\s*=\s*)([0-9.eE+-]+)(u?)", widen, lines[index], count=1, flags=re.I)
        changed += count
    if changed < 2:
        raise MeasureError(f"blocks_qvco: {changed} coupling devices found in gm_cell")
    return "\n".join(lines)


def scaled_qvco(suffix):
    block = subcircuit(open(os.path.join(ROOT, "spice", "qvco.spice")).read(), "qvco")
    block = re.sub(r"\bgm_cell\b", f"gm_cell_{suffix}", block)
    return block.replace(".subckt qvco", f".subckt qvco_{suffix}", 1).replace(
        ".ends qvco", f".ends qvco_{suffix}")


def folded(netlist):
    """The cell netlist with repeated parallel kit devices folded into one.

    A kit device whose nodes and values repeat another's in the same
    subcircuit becomes one instance whose m is the count. ngspice scales
    every element of a kit subcircuit by m, so the waveforms match the
    repeated instances to rounding, and each varactor's six fingers a side
    cost one evaluation in place of six.
    """
    lines, first, counts = [], {}, {}
    for line in re.sub(r"\n\+\s*", " ", netlist).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            first = {}
        kit = len(words) > 2 and words[0][0] in "xX" and any(
            word.startswith("sky130_fd_pr__") for word in words)
        # An extracted device has no m, a schematic one ends in m=1.
        if kit and words[-1] == "m=1":
            words = words[:-1]
        elif kit and any(word.lower().startswith(("m=", "mult=")) for word in words):
            kit = False
        key = " ".join(words[1:])
        if kit and key in first:
            counts[first[key]] += 1
            continue
        if kit:
            first[key] = len(lines)
            counts[len(lines)] = 1
            line = " ".join(words)
        lines.append(line)
    for index, count in counts.items():
        lines[index] = f"{lines[index]} m={count}"
    return "\n".join(lines) + "\n"


def transient_netlist(folder):
    """The cell netlist that the transient decks include, folded where that is exact.

    The kit draws mismatch for each instance, so with mismatch on the
    netlist stays as it is. The noise deck always takes the netlist as it
    is, because it reports each device by name.
    """
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    if re.findall(r"^\.param\s+mc_mm_switch\s*=\s*(\S+)", header, re.M | re.I) != ["0"]:
        return os.environ["SIGNOFF_NETLIST"]
    path = os.path.abspath(os.path.join(folder, "cells_folded.spice"))
    open(path, "w").write(folded(open(os.environ["SIGNOFF_NETLIST"]).read()))
    return path


def preamble(title, netlist=None):
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {netlist or os.environ['SIGNOFF_NETLIST']}",
             kit_subcircuits(["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_1"])]
    lines += [f".include {ROOT}/spice/{level}.spice" for level in LEVELS]
    return lines


def tank_start(vdd, prefix="", kick=0.1):
    """An .ic that kicks the I tank and a nodeset that places the Q tank.

    The Q tank takes a nodeset rather than an .ic, so its common mode
    settles at its own operating point. With no start on the Q tank the
    extracted bank found a spurious point at ss, its plates above 100 V.
    """
    return [f".ic      v({prefix}i_p)={vdd / 2 + kick:.3f}  v({prefix}i_n)={vdd / 2 - kick:.3f}",
            f".nodeset v({prefix}q_p)={vdd / 2:.3f}  v({prefix}q_n)={vdd / 2:.3f}"]


def leaf_nodesets(leaf, vdd):
    """Nodesets on a tune_bias leaf at its -40 C operating point.

    From a guess at 25 C values the bandgap's PNPs carry too little current
    at -40 C, Newton's steps fail, and the gmin stepping after them can settle
    with the bandgap hundreds of volts below ground, where the kit's xhigh_po
    resistors read negative. The core, amplifier, start-up and tap string
    therefore all take nodesets.
    """
    return [f".nodeset v({leaf}.pg)={vdd - 0.70:.3f} v({leaf}.d1)={vdd - 0.83:.3f}",
            f".nodeset v({leaf}.nbias)=0.78 v({leaf}.tail)=0.23 v({leaf}.s)=0.01",
            f".nodeset v({leaf}.na)=0.815 v({leaf}.nb)=0.817 v({leaf}.ne)=0.772",
            f".nodeset v({leaf}.vrefu)=0.45 v({leaf}.pz)=0.79",
            f".nodeset v({leaf}.s0)=0.82 v({leaf}.sp)=0.93 v({leaf}.s1)=1.05",
            f".nodeset v({leaf}.sm)=1.16 v({leaf}.s2)=1.27 v({leaf}.sn)=1.38",
            f".nodeset v({leaf}.top)=1.50"]


def tap_nodesets(prefix, vdd):
    """Nodesets on a QVCO's tune_bias leaf and its tap outputs."""
    return [*leaf_nodesets(f"{prefix}.xtaps", vdd),
            f".nodeset v({prefix}.tap0)=0.82 v({prefix}.tap1)=1.05 "
            f"v({prefix}.tap2)=1.27 v({prefix}.tap3)=1.50"]


def bits(code):
    return [(code >> bit) & 1 for bit in range(4, -1, -1)]


def path_instance(name, vdd, code, vctrl, cell="path_probe", pins=None, prefix=""):
    """One biased oscillator path with its controls through kit drivers.

    vctrl comes through a 100 Ohm res_high_po, because the two varactors load
    it with about 1.5 pF and a 1 kOhm source would take several ns to settle.
    """
    p = prefix
    nets = {"vdd": "vdd", "vss": "0", "vctrl": f"{p}vctrl", "ivco": f"{p}ivco",
            "icml": f"{p}icml", "ibuf": f"{p}ibuf", "en_bias": f"{p}en_bias",
            "en_div": f"{p}en_div", "park": f"{p}park", "vref": f"{p}vref",
            "fb": f"{p}fb", "tap75": f"{p}tap75", "clk_i": f"{p}clk_i", "clk_q": f"{p}clk_q",
            "order_ok": f"{p}order_ok", "vdd_core": f"{p}vcore",
            "i_p": f"{p}i_p", "i_n": f"{p}i_n", "q_p": f"{p}q_p", "q_n": f"{p}q_n"}
    for bit in range(5):
        nets[f"band{bit}"] = f"{p}band{bit}"
    unknown = [pin for pin in pins if pin not in nets]
    if unknown:
        raise MeasureError(f"blocks_qvco: oscillator_path pins {unknown} are not known here")
    lines = [f"* oscillator path {name}",
             f"x{p}bias vdd 0 {p}en_bias {p}en_vco {p}en_div {p}ivco {p}icml {p}irep {p}ibuf bias",
             f"x{p}irep {p}irep {p}irep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
             f"{name} " + " ".join(nets[pin] for pin in pins) + f" {cell}",
             # From an all-zero guess the tap network's first steps drive the
             # varactor gates past the rails, where the varactor model's cosh
             # overflows, so the tune_bias leaf takes nodesets.
             *tap_nodesets(f"{name}.xvco", vdd),
             f"v{p}core vdd {p}vcore 0",
             f"c{p}clki {p}clk_i 0 20f",
             f"c{p}clkq {p}clk_q 0 20f",
             f"x{p}fbload {p}fb 0 0 vbnch vbnch {p}fb_load sky130_fd_sc_hd__buf_1",
             f"x{p}tapload {p}tap75 0 0 vbnch vbnch {p}tap_load sky130_fd_sc_hd__buf_1"]
    if "order_ok" in pins:
        lines.append(f"x{p}orderload {p}order_ok 0 0 vbnch vbnch {p}order_load sky130_fd_sc_hd__buf_1")
    levels = dict(zip([f"band{bit}" for bit in range(4, -1, -1)], bits(code)))
    levels.update({"en_bias": 1, "en_vco": 1, "en_div": 1})
    for control, level in levels.items():
        lines.append(f"v{p}{control} {p}{control}_in 0 {vdd if level else 0}")
        lines.append(f"x{p}{control} {p}{control}_in 0 0 vbnch vbnch {p}{control} sky130_fd_sc_hd__buf_2")
    lines.append(f"v{p}tune {p}tune 0 {vctrl}")
    lines.append(f"x{p}tune {p}tune {p}vctrl 0 sky130_fd_pr__res_high_po w=5.73 l=0.5")
    return lines


def divider_probe():
    """The feedback divider cut after the stage that loads the prescaler.

    The ripple stages past the first see no tank, so they are left out for
    speed and their ports are tied off through a high resistance.
    """
    block = subcircuit(open(os.path.join(ROOT, "spice", "divider.spice")).read(), "divider")
    lines = block.splitlines()
    pins = lines[0].split()[2:]
    kept, nets = [], set()
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].lower().startswith("x") and ("inp" in words or "inn" in words):
            kept.append(line)
            nets.update(words[1:-1])
    if len(kept) != 1:
        raise MeasureError(f"blocks_qvco: {len(kept)} prescalers in divider")
    inner = set(nets) - set(pins)
    for line in lines[1:-1]:
        words = line.split()
        if words and line not in kept and words[0].lower().startswith("x") and inner & set(words[2:-1]):
            kept.append(line)
            break
    used = {word for line in kept for word in line.split()[1:-1]}
    ties = [f"rtie_{pin} {pin} vss 1meg" for pin in pins if pin not in used]
    return "\n".join([lines[0].replace("divider", "divider_probe", 1), *kept, *ties,
                      ".ends divider_probe"])


def sweep_schedule(code_order):
    """Settings of the band sweep: (code, vctrl, start, end) in time order.

    A step of bit 2, 3 or 4 waits longer, because on the extracted bank at ss
    those switches take up to 1.8 ns to pull their large bottom plates to
    ground.
    """
    settings = []
    now = START
    for index, (code, vctrl) in enumerate(code_order):
        wait = SETTLE
        if index > 0 and (code ^ code_order[index - 1][0]) & 0b11100:
            wait = SETTLE + MSB_SETTLE
        if index > 0 and vctrl != code_order[index - 1][1]:
            wait = SWEEP_TUNE_WAIT
        settings.append((code, vctrl, now, now + wait + COUNT))
        now += wait + COUNT
    return settings


def pwl(points):
    """PWL text holding each level until 20 ps before it changes."""
    text = [f"0 {points[0][1]:.4g}"]
    level = points[0][1]
    for when, new in points[1:]:
        if new != level:
            text.append(f"{when - 20e-12:.6g} {level:.4g} {when:.6g} {new:.4g}")
            level = new
    return "pwl(" + " ".join(text) + ")"


def controls(lines, vdd, settings, initial, prefix=""):
    """Scheduled band bits and vctrl, each with a series source for later steps.

    The schedule is a PWL per driver input. A DC source in series with each
    stays at zero until the control block alters it for the fine curve.
    """
    body = []
    for line in lines:
        words = line.split()
        if words and words[0] in [f"v{prefix}band{bit}" for bit in range(5)]:
            bit = int(words[0][-1])
            points = [(0, vdd * ((initial[0] >> bit) & 1))]
            points += [(start, vdd * ((code >> bit) & 1)) for code, _, start, _ in settings]
            body.append(f"{words[0]} {words[1]}_sched 0 {pwl(points)}")
            body.append(f"{words[0]}_fine {words[1]} {words[1]}_sched 0")
        elif words and words[0] == f"v{prefix}tune":
            points = [(0, initial[1])] + [(start, vctrl) for _, vctrl, start, _ in settings]
            body.append(f"{words[0]} {words[1]}_sched 0 {pwl(points)}")
            body.append(f"{words[0]}_fine {words[1]} {words[1]}_sched 0")
        else:
            body.append(line)
    return body


def sweep_deck(vdd, pins, cells=None):
    """One transient: the measured codes at both ends, then the fine curve."""
    order = [(code, VCTRL_LOW) for code in MEASURED_CODES]
    order += [(code, VCTRL_HIGH) for code in reversed(MEASURED_CODES)]
    settings = sweep_schedule(order)
    sweep_end = settings[-1][3]
    # The first point of the fine curve also carries the switch to the locking
    # code, so it waits MSB_SETTLE more for bits 2 to 4, whose switch otherwise
    # pulled its settling fit 15.6 MHz past the last count at tt.
    fine = []
    now = sweep_end + MSB_SETTLE
    for vctrl in TUNING:
        fine.append((vctrl, now, now + TUNE_WAIT + COUNT))
        now += TUNE_WAIT + COUNT

    lines = preamble("grillquad QVCO band sweep", cells) + [path_copy()[0], divider_probe()]
    lines += ["", "* supplies", f"vsupply vdd 0 {vdd}", f"vbench vbnch 0 {vdd}", ""]
    lines += controls(path_instance("xpath", vdd, 0, 0, pins=pins), vdd, settings, order[0])
    tick = 1 / (TARGET_HZ * STEPS)
    lines += ["", *tank_start(vdd),
              ".options method=trap",
              ".save " + " ".join(SAVED),
              ".control",
              "set num_threads=1", "set filetype=binary",
              f"stop when time = {sweep_end:.6g}",
              f"tran {tick:.5g} {now:.6g} 0 {tick:.5g}",
              "let vd = v(i_p) - v(i_n)",
              "let best = -1",
              "let error = 1e12"]

    # code nearest the target, for the fine curve
    # This choice only places the fine curve. The deck predicts the codes it
    # did not measure from each bit alone, the figures come from the raw file,
    # and the script checks that it makes the same choice.
    for index, (code, vctrl, start, end) in enumerate(settings):
        for name, rise in (("e1", "1"), ("e2", "2"), ("e3", "last")):
            lines.append(f"meas tran {name}_{index} when vd=0 rise={rise} from={end - COUNT:.6g} to={end:.6g}")
    by_code = {}
    for index, (code, vctrl, start, end) in enumerate(settings):
        by_code.setdefault(code, []).append(index)
    for code, (a, b) in by_code.items():
        lines += [f"let f_a = floor((e3_{a} - e1_{a})/(e2_{a} - e1_{a}) + 0.5)/(e3_{a} - e1_{a})",
                  f"let f_b = floor((e3_{b} - e1_{b})/(e2_{b} - e1_{b}) + 0.5)/(e3_{b} - e1_{b})",
                  f"let y_a_{code} = 1/(f_a*f_a)",
                  f"let y_b_{code} = 1/(f_b*f_b)"]
    for code in range(BANDS):
        if code in by_code:
            y_a, y_b = f"y_a_{code}", f"y_b_{code}"
        else:
            y_a = "y_a_0" + "".join(f" + y_a_{1 << bit} - y_a_0" for bit in range(5) if code >> bit & 1)
            y_b = "y_b_0" + "".join(f" + y_b_{1 << bit} - y_b_0" for bit in range(5) if code >> bit & 1)
        lines += [f"let centre = (1/sqrt({y_a}) + 1/sqrt({y_b}))/2",
                  f"if abs(centre - {TARGET_HZ:.6g}) < error",
                  f"  let error = abs(centre - {TARGET_HZ:.6g})",
                  f"  let best = {code}",
                  "end"]
    lines += ['echo "locking_code = $&best"']
    final = order[-1]
    for bit in range(5):
        lines.append(f"let level = {vdd}*(floor(best/{1 << bit}) - 2*floor(best/{2 << bit}))"
                     f" - {vdd * ((final[0] >> bit) & 1)}")
        lines.append(f"alter vband{bit}_fine dc = $&level")

    # fine curve
    for index, (vctrl, start, end) in enumerate(fine):
        lines.append(f"alter vtune_fine dc = {vctrl - final[1]:.4g}")
        if index < len(fine) - 1:
            lines.append(f"stop when time = {end:.6g}")
        lines.append("resume")
    lines += ["rusage all", "write sweep.raw " + " ".join(SAVED), ".endc", ".end"]
    return "\n".join(lines) + "\n", settings, fine


# ----------------------------------------------------------- measurement ---

def window(time, differential, supply, start, stop):
    """Frequency, amplitude and mean current over one counting window."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    edges = readout.crossings(time[inside], differential[inside], 0.0)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings between {start:.4g} and {stop:.4g} s")
    frequency = readout.frequency(edges)
    swing = differential[inside]
    amplitude = (np.max(swing) - np.min(swing)) / 2
    current = readout.average(time, supply, start, stop) if supply is not None else float("nan")
    return frequency, float(amplitude), current


def overlap(table):
    """Smallest overlap of adjacent bands, each band the span of its two ends.

    A negative value is a gap. Bands may rise or fall with the code, and the
    ends of a band may come in either order.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise MeasureError("band table must hold two finite ends for at least two codes")
    low, high = table.min(axis=1), table.max(axis=1)
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return float(np.min(shared)), int(np.argmin(shared))


def measured_overlap(table, codes):
    """Smallest overlap of the whole table and of the pairs measured on both sides.

    The measured pairs hold the carries of bits 3 and 4, whose switches set
    the bank's largest steps, so the worst carry is always measured. Any
    other pair comes partly from the fit and is reported as such.
    """
    shared, worst = overlap(table)
    pairs = [code for code in range(len(table) - 1) if code in codes and code + 1 in codes]
    carries = [code for code in range(len(table) - 1) if ((code + 1) & 0b111) == 0]
    missing = [code for code in carries if code not in pairs]
    if missing:
        raise MeasureError(f"the carries at codes {missing} are not measured on both sides")
    table = np.asarray(table, dtype=float)
    low, high = table.min(axis=1), table.max(axis=1)
    own = [float(min(high[c], high[c + 1]) - max(low[c], low[c + 1])) for c in pairs]
    best = int(np.argmin(own))
    return {"overlap_hz": shared, "code": worst, "measured": worst in pairs,
            "carry_overlap_hz": own[best], "carry_code": pairs[best]}


def measured_range(table, codes):
    """Lowest and highest frequency of the bank, which measured codes must hold."""
    table = np.asarray(table, dtype=float)
    lowest, highest = int(np.argmin(table.min(axis=1))), int(np.argmax(table.max(axis=1)))
    for code in (lowest, highest):
        if code not in codes:
            raise MeasureError(f"an end of the bank falls at code {code}, which was fitted and not measured")
    return float(table[lowest].min()), float(table[highest].max())


def nearest_code(table, target=TARGET_HZ):
    """Code whose band centre lies nearest the target."""
    table = np.asarray(table, dtype=float)
    return int(np.argmin(np.abs(table.mean(axis=1) - target)))


def whole_cycles(time, differential, supply, start, stop):
    """Frequency, amplitude and mean current over the whole cycles inside a window."""
    inside = (time >= start) & (time <= stop)
    edges = readout.crossings(time[inside], differential[inside], 0.0)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings between {start:.4g} and {stop:.4g} s")
    cycles = (time >= edges[0]) & (time <= edges[-1])
    swing = differential[cycles]
    amplitude = (np.max(swing) - np.min(swing)) / 2
    current = readout.average(time, supply, edges[0], edges[-1]) if supply is not None else float("nan")
    return readout.frequency(edges), float(amplitude), current


def sweep_figures(waves, settings, fine, prefix=""):
    """Band table, current, amplitude and fine curve from the sweep waveforms."""
    time = waves["time"]
    differential = waves[f"v({prefix}i_p)"] - waves[f"v({prefix}i_n)"]
    supply = waves[f"i(v{prefix}core)"]
    ends = {}
    for code, vctrl, start, end in settings:
        ends[(code, vctrl)] = whole_cycles(time, differential, supply, end - COUNT, end)
    # A tank that has died out still rings at its own frequency, which the
    # sweep would read as a band.
    for (code, vctrl), (_, amplitude, _) in ends.items():
        if amplitude < AMPLITUDE_FLOOR:
            raise MeasureError(f"the tank peaks at {amplitude * 1e3:.1f} mV differential at code "
                               f"{code} and {vctrl:g} V, so the oscillator has stopped")
    codes = sorted({code for code, _, _, _ in settings})
    measured = [[ends[(code, VCTRL_LOW)][0], ends[(code, VCTRL_HIGH)][0]] for code in codes]
    current = [0.5 * (ends[(code, VCTRL_LOW)][2] + ends[(code, VCTRL_HIGH)][2]) for code in codes]
    amplitude = [0.5 * (ends[(code, VCTRL_LOW)][1] + ends[(code, VCTRL_HIGH)][1]) for code in codes]
    if min(current) <= 0:
        raise MeasureError("core current is not positive")
    table, residual = bank_fit(codes, measured)
    curve = []
    for vctrl, start, end in fine:
        inside = (time >= start + 0.2e-9) & (time <= end)
        last = (time >= end - COUNT) & (time <= end)
        if not np.any(last) or (np.max(differential[last]) - np.min(differential[last])) / 2 < AMPLITUDE_FLOOR:
            raise MeasureError(f"the tank falls below {AMPLITUDE_FLOOR * 1e3:.0f} mV differential "
                               f"on the fine curve at {vctrl:g} V, so the oscillator has stopped")
        curve.append(settled_frequency(readout.crossings(time[inside], differential[inside], 0.0)))
    return {"f_hz": table, "current_a": list(np.interp(range(BANDS), codes, current)),
            "amplitude_v": list(np.interp(range(BANDS), codes, amplitude)), "tuning_f_hz": curve,
            "measured_codes": codes, "measured_f_hz": measured, "fit_residual_hz": residual}


def bank_fit(codes, measured, bands=BANDS):
    """Band table of every code from the measured ones, by the tank equation.

    At each end of the control range 1/f^2 is fitted as a constant plus one
    capacitance term per bit (superposition) by least squares. A measured
    code keeps its measured pair and the fit fills the others. The residual
    is the fit less the measurement at each measured code, in Hz.
    """
    codes = [int(code) for code in codes]
    measured = np.asarray(measured, dtype=float)
    width = max(bands - 1, 1).bit_length()
    if measured.shape != (len(codes), 2) or not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise MeasureError("measured bands must be two finite positive ends a code")
    if len(set(codes)) != len(codes) or not all(0 <= code < bands for code in codes):
        raise MeasureError("measured codes repeat or lie outside the bank")
    basis = np.array([[1.0] + [(code >> bit) & 1 for bit in range(width)] for code in codes])
    if np.linalg.matrix_rank(basis) < width + 1 or len(codes) <= width + 1:
        raise MeasureError(f"codes {codes} do not fix one capacitance a bit with a residual left")
    terms = np.linalg.lstsq(basis, measured ** -2.0, rcond=None)[0]
    every = np.array([[1.0] + [(code >> bit) & 1 for bit in range(width)] for code in range(bands)])
    predicted = every @ terms
    if np.any(predicted <= 0):
        raise MeasureError("the bank fit gives a negative tank capacitance")
    table = predicted ** -0.5
    residual = table[codes] - measured
    table[codes] = measured
    return [[float(a), float(b)] for a, b in table], [[float(a), float(b)] for a, b in residual]


def settled_frequency(edges):
    """Final frequency of a crossing train that approaches it exponentially.

    A vctrl step kicks the AC-coupled varactor gates, which recover with a
    time constant of 0.1 to 4 ns that grows with vctrl, so each fine-curve
    point is fitted as
    f(t) = f_final + A exp(-t / tau) over its window rather than waited out.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 6:
        raise MeasureError(f"{edges.size} crossings, 6 needed to fit the settling")
    middle = 0.5 * (edges[1:] + edges[:-1]) - edges[0]
    frequency = 1 / np.diff(edges)
    best = None
    for tau in np.geomspace(0.1e-9, 8e-9, 95):
        basis = np.column_stack([np.ones_like(middle), np.exp(-middle / tau)])
        coefficients = np.linalg.lstsq(basis, frequency, rcond=None)[0]
        error = float(np.sum((basis @ coefficients - frequency) ** 2))
        if best is None or error < best[0]:
            best = (error, float(coefficients[0]))
    if abs(best[1] - frequency[-1]) > EXTRAPOLATION:
        raise MeasureError(f"settling fit moves the frequency by {(best[1] - frequency[-1]) / 1e6:.1f} MHz")
    return best[1]


def locking_vctrl(tuning, curve, target=TARGET_HZ):
    """Control voltage where the fine curve crosses the target, linear between points."""
    tuning, curve = np.asarray(tuning, dtype=float), np.asarray(curve, dtype=float)
    if np.any(np.diff(curve) <= 0):
        raise MeasureError("fine tuning curve does not rise with vctrl")
    if not curve[0] <= target <= curve[-1]:
        raise MeasureError(f"fine curve {curve[0] / 1e9:.4f} to {curve[-1] / 1e9:.4f} GHz misses the target")
    return float(np.interp(target, curve, tuning))


def simulate(folder, name, text, last=None):
    """Run one deck, returning its raw file, its log and the CPU seconds it took."""
    path = os.path.join(folder, f"{name}.sp")
    open(path, "w").write(text)
    # The run's own resource use is read from wait4, since runs of one bench
    # may overlap and the process totals would then mix them.
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log_file:
        child = subprocess.Popen(["ngspice", "-b", path], stdout=log_file, stderr=subprocess.STDOUT,
                                 cwd=folder)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    log = open(log_path).read()
    raw = os.path.join(folder, last or f"{name}.raw")
    if child.returncode != 0 or not os.path.exists(raw):
        raise MeasureError(f"ngspice failed on {name} (exit {child.returncode}), see {name}.log")
    bad = readout.log_failure(log)
    if bad:
        raise MeasureError(f"ngspice reported '{bad}' on {name}")
    return raw, log, usage.ru_utime + usage.ru_stime




# ------------------------------------------------------------ coupling ---

def ratio_deck(vdd, pins, netlist, code, vctrl, cells=None):
    """The other coupling ratios side by side, a few codes each.

    A third path at the design ratio, the locking code and its vctrl is
    started in the reversed order by a charge kick into its Q tank at a
    chosen phase of the I tank's first cycle.
    """
    order = [(code, RATIO_VCTRL) for code in RATIO_CODES]
    settings = sweep_schedule(order)
    stop = settings[-1][3]
    lines = preamble("grillquad QVCO at other coupling ratios and in the reversed order", cells)
    lines += ["", "* supplies", f"vsupply vdd 0 {vdd}", f"vbench vbnch 0 {vdd}", ""]
    block = path_copy()[0]
    lines += [block, divider_probe()]
    lines += path_instance("xreverse", vdd, code, vctrl, pins=pins, prefix="rev_")
    moment, peak = REVERSE_KICK_AT / TARGET_HZ, 2 * REVERSE_CHARGE / REVERSE_WIDTH
    lines += [f"ireverse rev_q_n rev_q_p pwl(0 0 {moment:.6g} 0 {moment + REVERSE_WIDTH / 2:.6g} {peak:.6g}"
              f" {moment + REVERSE_WIDTH:.6g} 0)",
              f".ic v(rev_i_p)={vdd / 2 + 0.1:.3f} v(rev_i_n)={vdd / 2 - 0.1:.3f}"
              f" v(rev_q_p)={vdd / 2:.3f} v(rev_q_n)={vdd / 2:.3f}", ""]
    for scale in SCALES:
        suffix = f"m{round(scale * 100):03d}"
        lines.append(scaled_cell(netlist, scale, suffix))
        lines.append(scaled_qvco(suffix))
        lines.append(re.sub(r"\bqvco\s*$", f"qvco_{suffix}",
                            block.replace(".subckt path_probe", f".subckt path_{suffix}", 1)
                            .replace(".ends path_probe", f".ends path_{suffix}"), flags=re.M))
        lines += controls(path_instance(f"x{suffix}", vdd, order[0][0], order[0][1],
                                        cell=f"path_{suffix}", pins=pins, prefix=f"{suffix}_"),
                          vdd, settings, order[0], prefix=f"{suffix}_")
        lines += tank_start(vdd, f"{suffix}_")
    saved = [f"v({'m%03d' % round(s * 100)}_{net})" for s in SCALES for net in ("i_p", "i_n")]
    saved += [f"i(v{'m%03d' % round(s * 100)}_core)" for s in SCALES]
    saved += ["v(rev_i_p)", "v(rev_i_n)", "v(rev_q_p)", "v(rev_q_n)"]
    tick = 1 / (TARGET_HZ * STEPS)
    lines += [".options method=trap", ".save " + " ".join(saved), ".control",
              "set num_threads=1", "set filetype=binary",
              f"tran {tick:.5g} {stop:.6g} 0 {tick:.5g}", "rusage all",
              "write ratios.raw " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n", settings


def ratio_figures(waves, settings, prefix):
    time = waves["time"]
    differential = waves[f"v({prefix}i_p)"] - waves[f"v({prefix}i_n)"]
    supply = waves[f"i(v{prefix}core)"]
    rows = [whole_cycles(time, differential, supply, end - COUNT, end) for _, _, _, end in settings]
    return {"f_hz": [row[0] for row in rows], "current_a": [row[2] for row in rows],
            "amplitude_v": [row[1] for row in rows]}


def tank_crossings(waves, prefix, start, stop):
    """Rising zero crossings of the I and the Q tank inside a window."""
    time = waves["time"]
    inphase = waves[f"v({prefix}i_p)"] - waves[f"v({prefix}i_n)"]
    quadrature = waves[f"v({prefix}q_p)"] - waves[f"v({prefix}q_n)"]
    inside = (time >= start) & (time <= stop)
    return (readout.crossings(time[inside], inphase[inside], 0.0),
            readout.crossings(time[inside], quadrature[inside], 0.0))


def order_of(waves, prefix, start, stop):
    """Lag of Q behind I in degrees (0 to 360) and the frequency, over a window."""
    first, second = tank_crossings(waves, prefix, start, stop)
    if first.size < 3 or second.size < 2:
        raise MeasureError(f"too few crossings of {prefix}I and Q between {start:.4g} and {stop:.4g} s")
    period = float(np.mean(np.diff(first)))
    lags = [((second[second > edge][0] - edge) / period * 360) for edge in first[:-1]
            if np.any(second > edge)]
    return float(np.mean(lags)), 1 / period


def reversed_decay(waves, prefix, kick, stop):
    """Time from the kick of a reversed start to the wanted order for good.

    Each I cycle reads the lag of its one Q rising crossing, and a cycle with
    none or two counts as out of order. The start must run reversed (Q 180 to
    360 degrees behind I) in some cycle and end with SETTLED_ORDER cycles at
    45 to 135 degrees, and the decay ends at the first of those wanted cycles
    that no other cycle follows.
    """
    first, second = tank_crossings(waves, prefix, kick, stop)
    if first.size < SETTLED_ORDER + 2:
        raise MeasureError(f"too few crossings of {prefix}I after the reversed kick")
    lags = []
    for begin, end in zip(first[:-1], first[1:]):
        found = second[(second > begin) & (second <= end)]
        lags.append((found[0] - begin) / (end - begin) * 360 if found.size == 1 else -1.0)
    lags = np.array(lags)
    wanted = (lags > 45) & (lags < 135)
    if not np.any((lags > 180) & (lags < 360)):
        raise MeasureError("the kicked start never ran in the reversed order")
    if not np.all(wanted[-SETTLED_ORDER:]):
        raise MeasureError("the reversed start did not settle in the wanted order")
    last_out = int(np.nonzero(~wanted)[0][-1])
    return float(first[last_out + 1] - kick)


# ------------------------------------------------------------------ ISF ---

def core_copy():
    """The path copy cut down to the QVCO, its tank ports kept.

    The ISF and noise runs need only the oscillator, so the loads go and the
    bias outputs that fed them end in diode loads.
    """
    block, pins = path_copy()
    lines = block.splitlines()
    kept = [line for line in lines[1:-1]
            if line.split() and line.split()[0].lower().startswith("x") and line.split()[-1] == "qvco"]
    used = {word for line in kept for word in line.split()[1:-1]}
    ties = []
    for pin in pins:
        if pin in used or pin in ("vdd", "vss", "en_div", "vctrl") or pin.startswith("band"):
            continue
        if pin in ("icml", "ibuf"):
            ties.append(f"xload_{pin} {pin} {pin} vss vss sky130_fd_pr__nfet_01v8 w=2 l=1")
        else:
            ties.append(f"rtie_{pin} {pin} vss 1meg")
    header = lines[0].replace("path_probe", "core_probe", 1)
    return "\n".join([header, *kept, *ties, ".ends core_probe"])


def kick_times(period, start):
    """Kick instants, a whole number of cycles apart plus a golden-ratio phase."""
    times = []
    for index in range(KICKS):
        fraction = (index * 0.6180339887) % 1.0
        times.append(start + (index * KICK_CYCLES + fraction) * period)
    return times


def isf_deck(vdd, pins, code, vctrl, period, charge, cells=None):
    first = ISF_START + (SETTLED_CYCLES + 1) * period
    kicks = kick_times(period, first)
    stop = kicks[-1] + (KICK_CYCLES + 1) * period
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for moment in kicks:
        points.append(f"{moment - KICK_WIDTH / 2:.6g} 0 {moment:.6g} {peak:.6g} {moment + KICK_WIDTH / 2:.6g} 0")
    lines = preamble("grillquad QVCO impulse sensitivity", cells) + [path_copy()[0], core_copy()]
    lines += ["", "* supplies", f"vsupply vdd 0 {vdd}", f"vbench vbnch 0 {vdd}", ""]
    lines += path_instance("xcore", vdd, code, vctrl, cell="core_probe", pins=pins)
    lines += [""] + path_instance("xtwin", vdd, code, vctrl, cell="core_probe", pins=pins, prefix="twin_")
    lines += ["", "* differential charge kicks into the I tank of one of the twins",
              f"ikick i_n i_p pwl({' '.join(points)})", ""]
    tick = 1 / (TARGET_HZ * ISF_STEPS)
    saved = ["v(i_p)", "v(i_n)", "v(twin_i_p)", "v(twin_i_n)", "v(twin_q_p)", "v(twin_q_n)"]
    lines += [*tank_start(vdd), *tank_start(vdd, "twin_"),
              ".options method=trap", ".save " + " ".join(saved), ".control",
              "set num_threads=1", "set filetype=binary",
              f"tran {tick:.5g} {stop:.6g} 0 {tick:.5g}", "rusage all",
              "write isf.raw " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n", kicks


def isf_from_edges(edges, reference, kicks, charge, qmax):
    """ISF from the rising crossings of a kicked oscillator and its unkicked twin.

    Each crossing of the kicked oscillator is paired with the nearest one of
    the twin. A kick's phase step is the mean offset over the settled cycles
    just before the next kick, less the same just before this kick. A
    crossing that comes early is a phase advance, which is positive. The
    kick's phase is counted from the kicked oscillator's own last rising
    crossing before it, since earlier kicks have moved it from the twin.
    """
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise MeasureError("kicks must be at least two, in time order")
    if reference.size < 3 or edges.size < 3:
        raise MeasureError("too few crossings for the ISF")
    period = float(np.median(np.diff(reference)))
    if np.any(np.abs(np.diff(reference) - period) > 0.05 * period):
        raise MeasureError("the unkicked twin does not run at a steady period")
    if np.count_nonzero(reference < kicks[0]) < SETTLED_CYCLES + 1:
        raise MeasureError(f"fewer than {SETTLED_CYCLES + 1} crossings before the first kick")
    nearest = np.clip(np.searchsorted(reference, edges), 1, reference.size - 1)
    nearest = np.where(np.abs(reference[nearest - 1] - edges) < np.abs(reference[nearest] - edges),
                       nearest - 1, nearest)
    offset = edges - reference[nearest]
    if np.any(np.abs(offset) > 0.25 * period):
        raise MeasureError("a kicked crossing strays more than a quarter period from its twin")

    def settled(after, until):
        chosen = offset[(edges > until - SETTLED_CYCLES * period) & (edges < until) & (edges > after)]
        if chosen.size < SETTLED_CYCLES - 1:
            raise MeasureError(f"{chosen.size} settled crossings before {until:.4g} s")
        return float(np.mean(chosen))

    spacing = kicks[-1] - kicks[-2]
    if edges[-1] < kicks[-1] + spacing - period:
        raise MeasureError("the run ends before the last kick has settled")
    starts = [kicks[0] - spacing] + list(kicks[:-1])
    ends = list(kicks[1:]) + [kicks[-1] + spacing]
    phases, steps = [], []
    for moment, start, until in zip(kicks, starts, ends):
        last = edges[edges < moment]
        if last.size == 0:
            raise MeasureError("a kick comes before the first crossing")
        phases.append(2 * np.pi * ((moment - last[-1]) / period % 1.0))
        shift = settled(moment, until) - settled(start, moment)
        steps.append(-2 * np.pi * shift / period)
    gamma = np.asarray(steps) / charge * qmax
    return np.asarray(phases), gamma, period


def isf_summary(phases, gamma, points=720):
    """Rms and mean of the ISF over one cycle, from samples at uneven phases."""
    grid = np.arange(points) * 2 * np.pi / points
    order = np.argsort(phases)
    curve = np.interp(grid, np.asarray(phases)[order], np.asarray(gamma)[order], period=2 * np.pi)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


def charge_scale(frequency, amplitude):
    """Largest charge swing of the differential tank, C times the amplitude.

    The tank capacitance is the one the coil resonates with at the measured
    frequency, from the coil's differential inductance.
    """
    text = open(os.path.join(ROOT, "spice", "coil.spice")).read()
    found = re.search(r"^\.param\s+lhalf\s*=\s*([0-9.]+)n", text, re.M)
    if not found:
        raise MeasureError("coil.spice gives no lhalf in nH")
    inductance = 2 * float(found.group(1)) * 1e-9
    return amplitude / ((2 * np.pi * frequency) ** 2 * inductance)


def bias_points(waves, period, prefix="twin_"):
    """Tank voltages at evenly spaced phases of the unkicked twin's last whole cycle."""
    time = waves["time"]
    differential = waves[f"v({prefix}i_p)"] - waves[f"v({prefix}i_n)"]
    edges = readout.crossings(time, differential, 0.0)
    edges = edges[edges < time[-1] - period]
    if edges.size < 1:
        raise MeasureError("no whole cycle of the twin to take bias points from")
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = edges[-1] + phases / (2 * np.pi) * period
    points = {net: np.interp(moments, time, waves[f"v({prefix}{net})"]) for net in ("i_p", "i_n", "q_p", "q_n")}
    return phases, points


# ---------------------------------------------------------- device noise ---

def noise_deck(vdd, pins, code, vctrl, points):
    lines = preamble("grillquad QVCO device noise at the cycle's bias points")
    lines += [path_copy()[0], core_copy()]
    lines += ["", "* supplies", f"vsupply vdd 0 {vdd}", f"vbench vbnch 0 {vdd}", ""]
    lines += path_instance("xcore", vdd, code, vctrl, cell="core_probe", pins=pins)
    lines += ["", "* tank nets held at one bias point of the cycle"]
    for net in ("i_p", "i_n", "q_p", "q_n"):
        lines.append(f"vf_{net} {net} 0 dc {points[net][0]:.6f}")
    lines += ["", "* differential short-circuit current of the I tank, 1 V per A",
              "hsense_p sense sense_mid vf_i_p 0.5",
              "hsense_n sense_mid 0 vf_i_n -0.5",
              "vnoise_in noise_in 0 dc 0 ac 1",
              "rnoise_in noise_in 0 1k", "",
              ".control", "set sqrnoise", "set num_threads=1", "set filetype=binary"]
    for index in range(BIAS_POINTS):
        for net in ("i_p", "i_n", "q_p", "q_n"):
            lines.append(f"alter vf_{net} dc = {points[net][index]:.6f}")
        for kind, frequency in (("white", WHITE_HZ), ("flicker", FLICKER_HZ)):
            lines.append(f"noise v(sense) vnoise_in lin 1 {frequency:.6g} {frequency:.6g} 1")
            lines.append(f"write noise_{kind}_{index}.raw all")
            lines.append("destroy all")
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


FLICKER_PARTS = ("1overf", "flicker")


def contributions(path):
    """Per-device output noise at one frequency: total and flicker part, V^2/Hz."""
    values = {}
    for name, data in readout.read_raw(path).items():
        if name.startswith("onoise") and name not in ("onoise_spectrum", "onoise_total"):
            if data.size != 1:
                raise MeasureError(f"{path}: {name} has {data.size} points, 1 expected")
            values[name] = float(data[0])
    if not values:
        raise MeasureError(f"{path}: no noise contributions")
    devices = {}
    for name in values:
        owner = None
        for other in values:
            if other != name and name.startswith(other) and name[len(other)] in "._":
                owner = other
        if owner is None:
            devices.setdefault(name, {"total": values[name], "flicker": 0.0})
    for name, value in values.items():
        for device in devices:
            if name != device and name.startswith(device) and name[len(device) + 1:] in FLICKER_PARTS:
                devices[device]["flicker"] += value
    for device, parts in devices.items():
        if not (np.isfinite(parts["total"]) and parts["total"] >= 0 and parts["flicker"] >= 0):
            raise MeasureError(f"{path}: {device} has noise {parts['total']:.3g}, negative or not finite")
    return devices


def short_name(name):
    name = re.sub(r"^onoise[._]", "", name)
    return re.sub(r"\.m?sky130_fd_pr__\w+$", "", name)


def device_noise(folder):
    """White density at the carrier and flicker coefficient of each device, per bias point."""
    table = {}
    for index in range(BIAS_POINTS):
        white = contributions(os.path.join(folder, f"noise_white_{index}.raw"))
        flicker = contributions(os.path.join(folder, f"noise_flicker_{index}.raw"))
        if set(white) != set(flicker):
            raise MeasureError(f"bias point {index}: white and flicker runs list other devices")
        for device in white:
            row = table.setdefault(short_name(device), {"white_a2_hz": [], "flicker_a2": []})
            row["white_a2_hz"].append(max(white[device]["total"] - white[device]["flicker"], 0.0))
            row["flicker_a2"].append(flicker[device]["flicker"] * FLICKER_HZ)
    return {name: row for name, row in table.items()
            if max(row["white_a2_hz"]) > 0 or max(row["flicker_a2"]) > 0}


def amplitude_settled(time, differential, start, stop):
    """Time at which the cycle-by-cycle amplitude first comes within 10% of its final value."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], differential[inside]
    edges = readout.crossings(t, v, 0.0)
    if edges.size < 4:
        raise MeasureError("too few cycles to time the start-up")
    peaks = np.array([v[(t >= a) & (t < b)].max() for a, b in zip(edges[:-1], edges[1:])])
    final = peaks[-1]
    late = np.nonzero(np.abs(peaks - final) > 0.1 * final)[0]
    return float(edges[late[-1] + 1] if late.size else edges[0])


def ratio_runs(folder, vdd, pins, netlist, code, vlock, cells, coupling):
    """The other coupling ratios and a kicked reversed start at the design ratio."""
    text, ratio_settings = ratio_deck(vdd, pins, netlist, code, vlock, cells)
    raw, _, cpu = simulate(folder, "ratios", text)
    ratio_waves = readout.read_raw(raw)
    ratios = []
    for scale in SCALES:
        prefix = f"m{round(scale * 100):03d}_"
        row = ratio_figures(ratio_waves, ratio_settings, prefix)
        ratios.append({"coupling": coupling * scale, "codes": list(RATIO_CODES), "vctrl_v": RATIO_VCTRL, **row})
    end = ratio_settings[-1][3]
    lag, reversed_frequency = order_of(ratio_waves, "rev_", end - COUNT, end)
    # A strong coupling pulls a kicked reversed start back to the wanted
    # order, and then the oscillator has no reversed order to measure.
    # The decay is read from the same run, so it needs no transient of its own.
    if 45 < lag < 135:
        reversed_offset = None
        decay = reversed_decay(ratio_waves, "rev_", REVERSE_KICK_AT / TARGET_HZ, end)
    elif 180 < lag < 360:
        reversed_offset = TARGET_HZ - reversed_frequency
        decay = None
    else:
        raise MeasureError(f"the reversed start came up with Q {lag:.1f} degrees behind I")
    return ratios, reversed_offset, decay, lag, cpu


def isf_runs(folder, vdd, pins, code, vlock, cells):
    """Impulse sensitivity from charge kicks, then device noise at the cycle's bias points."""
    period = 1 / TARGET_HZ
    text, kicks = isf_deck(vdd, pins, code, vlock, period, KICK_CHARGE, cells)
    raw, _, isf_cpu = simulate(folder, "isf", text)
    isf_waves = readout.read_raw(raw, ["time", "v(i_p)", "v(i_n)", "v(twin_i_p)", "v(twin_i_n)"])
    t = isf_waves["time"]
    edges = readout.crossings(t, isf_waves["v(i_p)"] - isf_waves["v(i_n)"], 0.0)
    twin = isf_waves["v(twin_i_p)"] - isf_waves["v(twin_i_n)"]
    reference = readout.crossings(t, twin, 0.0)
    core_frequency, core_amplitude, _ = window(t, twin, None, kicks[0], t[-1])
    qmax = charge_scale(core_frequency, core_amplitude)
    reference = reference[reference > ISF_START]
    phases, gamma, core_period = isf_from_edges(edges[edges > ISF_START], reference, kicks,
                                                KICK_CHARGE, qmax)
    gamma_rms, gamma_dc = isf_summary(phases, gamma)

    bias_phase, points = bias_points(isf_waves, core_period)
    text = noise_deck(vdd, pins, code, vlock, points)
    _, _, noise_cpu = simulate(folder, "noise", text, f"noise_flicker_{BIAS_POINTS - 1}.raw")
    devices = device_noise(folder)
    isf = (phases, gamma, gamma_rms, gamma_dc, qmax, core_frequency, bias_phase)
    return isf, devices, isf_cpu, noise_cpu


# ------------------------------------------------------------------ main ---

def measure(folder, vdd, corner):
    """The "qvco" section of the model parameters and the oscillator's raw noise."""
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    pins = path_copy()[1]
    coupling = coupling_of(netlist)
    cells = transient_netlist(folder)
    cpu = {}

    # band sweep and fine curve
    text, settings, fine = sweep_deck(vdd, pins, cells)
    raw, log, cpu["sweep"] = simulate(folder, "sweep", text)
    waves = readout.read_raw(raw, ["time"] + SAVED)
    swept = sweep_figures(waves, settings, fine)
    # The deck counts fewer crossings than the script, so a near tie may fall
    # either way and the deck's code stands while its centre is as close.
    chosen = re.search(r"^locking_code = (-?[0-9.]+)", log, re.M)
    if not chosen or not 0 <= int(float(chosen.group(1))) < BANDS:
        raise MeasureError("the sweep deck printed no locking code")
    code = int(float(chosen.group(1)))
    # The deck predicts unmeasured codes from each bit alone and the script
    # by least squares over every measured code, so a near tie may also
    # differ by the fit's largest residual.
    centres = np.abs(np.mean(swept["f_hz"], axis=1) - TARGET_HZ)
    slack = TIE_HZ + float(np.max(np.abs(swept["fit_residual_hz"])))
    if centres[code] > centres[nearest_code(swept["f_hz"])] + slack:
        raise MeasureError(f"the deck placed the fine curve at code {code}, "
                           f"the band table gives {nearest_code(swept['f_hz'])}")
    vlock = locking_vctrl(TUNING, swept["tuning_f_hz"])
    differential = waves["v(i_p)"] - waves["v(i_n)"]
    startup = amplitude_settled(waves["time"], differential, 0.0, settings[0][3])
    shared = measured_overlap(swept["f_hz"], swept["measured_codes"])
    low, high = measured_range(swept["f_hz"], swept["measured_codes"])

    # other coupling ratios and the reversed order, beside the ISF and noise
    # The ratio deck shares only the code and vctrl with the ISF and noise
    # decks, so it runs on its own thread while they run in turn.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        ratio_job = pool.submit(ratio_runs, folder, vdd, pins, netlist, code, vlock, cells, coupling)
        isf, devices, cpu["isf"], cpu["noise"] = isf_runs(folder, vdd, pins, code, vlock, cells)
        ratios, reversed_offset, decay, lag, cpu["ratios"] = ratio_job.result()
    phases, gamma, gamma_rms, gamma_dc, qmax, core_frequency, bias_phase = isf

    section = {
        "coupling":    coupling,
        "vctrl_v":     [VCTRL_LOW, VCTRL_HIGH],
        "f_hz":        swept["f_hz"],
        "measured_codes":  swept["measured_codes"],
        "fit_residual_hz": swept["fit_residual_hz"],
        "current_a":   swept["current_a"],
        "amplitude_v": swept["amplitude_v"],
        "tuning":      {"code": code, "vctrl_v": list(TUNING), "f_hz": swept["tuning_f_hz"],
                        "vctrl_lock_v": vlock},
        "ratios":      ratios,
        "isf":         {"coupling": coupling, "code": code, "phase_rad": [float(p) for p in phases],
                        "gamma": [float(g) for g in gamma], "gamma_rms": gamma_rms,
                        "gamma_dc": gamma_dc, "qmax_c": float(qmax),
                        "kick_c": KICK_CHARGE, "frequency_hz": core_frequency},
        "startup_s":   startup,
        "reversed_offset_hz": reversed_offset,
        "reversed_decay_s":   decay,
        "reversed_lag_deg":   lag,
    }
    noise_raw = {"vco": {
        "basis":          "ISF from charge kicks and .noise at the cycle's bias points, schematic",
        "cores":          2,
        "f0_hz":          core_frequency,
        "isf":            {"phase_rad": section["isf"]["phase_rad"], "gamma": section["isf"]["gamma"],
                           "qmax_c": float(qmax)},
        "bias_phase_rad": [float(p) for p in bias_phase],
        "white_hz":       WHITE_HZ,
        "flicker_hz":     FLICKER_HZ,
        "devices":        devices,
    }}
    figures = {"qvco_f_low_ghz":       low / 1e9,
               "qvco_f_high_ghz":      high / 1e9,
               "qvco_overlap_min_mhz": shared["overlap_hz"] / 1e6,
               "qvco_overlap_code":    shared["code"],
               "qvco_overlap_measured": int(shared["measured"]),
               "qvco_overlap_carry_mhz": shared["carry_overlap_hz"] / 1e6,
               "qvco_overlap_carry_code": shared["carry_code"],
               "qvco_locking_code":    code,
               "qvco_vctrl_lock_v":    vlock,
               "qvco_gamma_rms":       gamma_rms,
               "qvco_gamma_dc":        gamma_dc,
               "qvco_bank_fit_residual_mhz": float(np.max(np.abs(swept["fit_residual_hz"]))) / 1e6}
    return {"qvco": section, "noise_raw": noise_raw, "figures": figures,
            "cpu_s": {name: round(value, 1) for name, value in cpu.items()}}


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        result = measure(folder, vdd, corner)
    except MeasureError as error:
        print(f"blocks_qvco: {error}", file=sys.stderr)
        return 1
    json.dump(result, open(os.path.join(folder, "blocks_qvco.json"), "w"), indent=1)
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    for name, value in result["cpu_s"].items():
        print(f"qvco_{name}_cpu_s = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

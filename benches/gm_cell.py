#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gm_cell.py    gain cell bench on its drawn or drawn-out netlist
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "gm_cell.sp")

OUTPUTS = {"outp": 1, "outn": -1}
GATES   = {"cross":    ("cross_gate_p", "cross_gate_n"),
           "coupling": ("couple_gate_p", "couple_gate_n")}

# port that drives each gate net, and gates a device directly where the
# device or the whole cell has no lag
DRIVERS = {"cross_gate_p": "outp", "cross_gate_n": "outn",
           "couple_gate_p": "cplp", "couple_gate_n": "cpln"}
PARTS   = ["device currents saved", "device currents read", "device currents summed"]

# Drive of each output and coupling gate, volts peak a side, at each corner:
# half the QVCO's differential peak swing at that corner, amp_diff_v of the
# qvco bench on both extracted cells with revision 5 of the gain cell
# (build/runs/r5_qvco_tt, r5_qvco_ss, r5_qvco_ff: 1.1371, 0.9519 and
# 1.2247 V).
SWINGS  = {"tt": 0.5686, "ss": 0.4760, "ff": 0.6124}


class BenchError(Exception):
    pass


def subcircuit(text, name):
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"gm_cell: no subcircuit {name} in the netlist")
    return found.group(0)


def channels(netlist):
    """Each gain transistor as (instance, model, group, sign).

    The sign turns the device's [id] into the current it delivers to the
    differential output. ngspice gives [id] from the device's higher end to
    its lower one whichever end the netlist names the drain, so an extracted
    device that names its source first keeps the sign of its type. A
    transistor drawn in pieces gives one entry a piece.
    """
    found, sides = [], set()
    block = subcircuit(netlist, "gm_cell")
    gates = {name: tuple(net for net in nets if re.search(rf"\s{net}\s", block))
                   + tuple(DRIVERS[net] for net in nets)
             for name, nets in GATES.items()}
    for line in block.splitlines()[1:-1]:
        words = line.split()
        models = [word for word in words if word.startswith("sky130_fd_pr__") and "fet" in word]
        if not words or not words[0].lower().startswith("x") or not models:
            continue
        nodes = words[1:words.index(models[0])]
        if len(nodes) != 4:
            raise BenchError(f"gm_cell: {words[0]} has {len(nodes)} nodes")
        group = [name for name, nets in gates.items() if nodes[1] in nets]
        ends = [(place, node) for place, node in ((0, nodes[0]), (2, nodes[2])) if node in OUTPUTS]
        if not group or not ends:
            continue
        if len(ends) != 1:
            raise BenchError(f"gm_cell: {words[0]} joins both outputs")
        sign = OUTPUTS[ends[0][1]] * (1 if "pfet" in models[0] else -1)
        found.append((words[0].lower(), models[0], group[0], sign))
        sides.add((group[0], ends[0][1]))
    missing = [f"{name} on {output}" for name in GATES for output in OUTPUTS if (name, output) not in sides]
    if missing:
        raise BenchError(f"gm_cell: no device of the {', '.join(missing)}")
    return found


def probes(found):
    """The three control-section parts that name the devices."""
    paths = [f"@m.xgm.{instance}.m{model}[id]" for instance, model, _, _ in found]
    saved = [f"save {path}" for path in paths]
    read = [f"  let drain_{k} = {path}" for k, path in enumerate(paths)]
    read.append("  let devices  = " + " + ".join(f"length(drain_{k})" for k in range(len(paths))))
    summed = []
    for name in GATES:
        terms = " ".join(f"{'+' if sign > 0 else '-'} drain_{k}"
                         for k, (_, _, group, sign) in enumerate(found) if group == name)
        summed.append(f"  let {name:<8} = ({terms.lstrip('+ ')})/2")
    return dict(zip(PARTS, [saved, read, summed]))


def swing(corner):
    """Drive a side, in volts peak, at the QVCO's own swing at the corner."""
    if corner not in SWINGS:
        raise BenchError(f"gm_cell: no QVCO swing for corner {corner!r}, "
                         f"only for {', '.join(sorted(SWINGS))}")
    return SWINGS[corner]


def deck(template, netlist, header, vdd, drive=None):
    """The bench deck with its device parts written for this netlist, and
    with its swing set to drive (volts peak a side) when given."""
    cells = open(netlist).read()
    if drive is not None:
        template, count = re.subn(r"^\.param swing\s*=.*$", f".param swing = {drive:.4f}", template,
                                  flags=re.M)
        if count != 1:
            raise BenchError("gm_cell: the deck lacks its swing parameter")
    block = subcircuit(cells, "gm_cell")
    for net, port in DRIVERS.items():
        if not re.search(rf"\s{net}\s", block):
            template = template.replace(f"v(xgm.{net})", f"v({port})")
    lines = template.splitlines()
    for part, text in probes(channels(cells)).items():
        start = [k for k, line in enumerate(lines) if line.strip() == f"* {part}"]
        end = [k for k, line in enumerate(lines) if line.strip() == f"* end of {part}"]
        if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
            raise BenchError(f"gm_cell: the deck lacks its '{part}' part")
        lines[start[0] + 1:end[0]] = text
    title = lines[0]
    return "\n".join([title, f".include {header}", f".include {netlist}", f".param vdd = {vdd}",
                      *lines[1:]]) + "\n"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    text = deck(open(DECK).read(), os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"],
                float(os.environ["SIGNOFF_VDD"]), swing(os.environ["SIGNOFF_CORNER"]))
    path = os.path.join(folder, "gm_cell.sp")
    open(path, "w").write(text)
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    open(os.path.join(folder, "gm_cell.log"), "w").write(log)
    printed = re.findall(r"^[a-z0-9_]+ = \S+$", run.stdout, re.M)
    bad = re.search(r"^\s*(error|fatal)\b.*$|simulation\(s\) aborted|timestep too small", log, re.M | re.I)
    if run.returncode != 0 or bad or not printed:
        raise BenchError(f"gm_cell: the run failed ({bad.group(0).strip() if bad else run.returncode}), "
                         f"see {path[:-3]}.log")
    print("\n".join(printed))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"gm_cell: {error}", file=sys.stderr)
        sys.exit(1)

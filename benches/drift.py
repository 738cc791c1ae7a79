#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drift.py    drift deck with its runs split over parallel parts
# ----------------------------------------------------------------------------

import concurrent.futures
import os
import re
import subprocess
import sys
import time

import measure
from measure import MeasureError

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK  = os.path.join(ROOT, "benches", "drift.sp")
PARTS = 2

# extremes that each part keeps over its own runs, and how the last pass joins them
EXTREMES = {
    "lag_low":   "min",
    "lag_high":  "max",
    "unsettled": "max",
    "node_high": "max",
    "node_low":  "min",
}

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def deck_text(header, netlist):
    """The drift deck on a corner's header and cell netlist."""
    title, body = open(DECK).read().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"]
    if not re.search(r"^\.subckt sky130_fd_sc_hd__buf_2 ", open(netlist).read(), re.M | re.I):
        lines += measure.kit_subcircuits(["sky130_fd_sc_hd__buf_2"])
    return "\n".join(lines) + "\n" + body.replace("$ROOT", ROOT)


def setting(text, name, value):
    text, count = re.subn(rf"^let {name} *= .*$", f"let {name} = {value}", text, flags=re.M)
    if count != 1:
        raise MeasureError(f"drift: the deck sets {name} {count} times, not once")
    return text


def part_deck(text, part, parts):
    return setting(setting(text, "parts", parts), "part", part)


def read_part(log, part, parts):
    """One part's landing, extremes and runs from its log."""
    if "part done" not in log:
        raise MeasureError(f"drift: part {part} printed no results")
    values = {}
    runs = {}
    index = None
    for line in log.splitlines():
        found = FIGURE.match(line.strip())
        if not found or not found.group(1).startswith("part_"):
            continue
        name, value = found.group(1)[len("part_"):], float(found.group(2))
        if name == "run":
            index = int(value)
            runs[index] = {}
        elif name in ("frequency", "park"):
            if index is None:
                raise MeasureError(f"drift: part {part} printed a {name} before its run")
            runs[index][name] = value
        else:
            values[name] = value
    for name in ["total", "code", "supply", *EXTREMES]:
        if name not in values:
            raise MeasureError(f"drift: part {part} printed no {name}")
    expected = set(range(part, int(values["total"]), parts))
    if set(runs) != expected or any(len(run) != 2 for run in runs.values()):
        raise MeasureError(f"drift: part {part} printed runs {sorted(runs)}, not {sorted(expected)}")
    values["runs"] = runs
    return values


def combine_deck(text, results):
    """The deck's last pass, given every part's results."""
    first = results[0]
    for result in results[1:]:
        if result["code"] != first["code"] or result["supply"] != first["supply"]:
            raise MeasureError("drift: the parts landed on different codes or supplies")
        if result["total"] != first["total"]:
            raise MeasureError("drift: the parts count different runs")
    lines = [f"let code = {first['code']:.0f}", f"let vsup = {first['supply']:.12g}"]
    for result in results:
        for index, run in sorted(result["runs"].items()):
            lines.append(f"let frun[{index}] = {run['frequency']:.12g}")
            lines.append(f"let prun[{index}] = {run['park']:.12g}")
        for name, join in EXTREMES.items():
            lines.append(f"let {name} = {join}({name}, {result[name]:.12g})")
    marker = "* results given to the last pass\n"
    if text.count(marker) != 1:
        raise MeasureError("drift: the deck has no single place for given results")
    text = text.replace(marker, marker + "\n".join(lines) + "\n")
    # The last pass runs no analysis, so it quits before ngspice's batch mode
    # reports that no simulation was run.
    end = text.rfind("\n.endc")
    if end < 0:
        raise MeasureError("drift: the deck has no .endc")
    text = text[:end] + "\nquit" + text[end:]
    return setting(text, "given", 1)


def simulate(folder, name, text):
    """Run one deck and return its log."""
    path = os.path.join(folder, f"{name}.sp")
    open(path, "w").write(text)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log_file:
        done = subprocess.run(["ngspice", "-b", path], stdout=log_file, stderr=subprocess.STDOUT,
                              cwd=folder)
    log = open(log_path).read()
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed on {name} (exit {done.returncode}), see {name}.log")
    bad = measure.log_failure(log)
    if bad:
        raise MeasureError(f"ngspice reported '{bad}' on {name}")
    errors = [line.strip() for line in log.splitlines() if line.strip().startswith("error:")]
    if errors:
        raise MeasureError(f"{name}: {errors[0]}")
    return log


def measure_split(folder, text, parts=PARTS):
    """Figures and reader's lines of the deck, its runs split over parts."""
    with concurrent.futures.ThreadPoolExecutor(parts) as pool:
        logs = list(pool.map(lambda part: simulate(folder, f"drift_part{part}",
                                                   part_deck(text, part, parts)),
                             range(parts)))
    results = [read_part(log, part, parts) for part, log in enumerate(logs)]
    log = simulate(folder, "drift_figures", combine_deck(text, results))
    printed = [line.strip() for line in log.splitlines()
               if FIGURE.match(line.strip()) or line.startswith("sweep at ")]
    return printed


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.getcwd()))
    # The kit's models are read in HSPICE compatibility mode, as for a deck.
    open(os.path.join(folder, ".spiceinit"), "w").write("set ngbehavior=hsa\nset num_threads=1\n")
    text = deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    start = time.time()
    try:
        printed = measure_split(folder, text)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    print("\n".join(printed))
    print(f"note: {PARTS} parts and the last pass took {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

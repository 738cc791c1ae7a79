#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    logic bench and reset test in Icarus
# ----------------------------------------------------------------------------

import glob
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches", "logic")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)

# name, parameter corner, bench case, model plusargs
LOGIC_CASES = [
    ("monitor",        "tt", "monitor",        []),
    ("lock_ss",        "ss", "lock",           []),
    ("lock_ff",        "ff", "lock",           []),
    ("cal_fail_fast",  "tt", "cal_fail_fast",  ["+detune=0.12"]),
    ("cal_fail_slow",  "tt", "cal_fail_slow",  ["+detune=-0.12"]),
    ("search_error",   "tt", "search_error",   []),
    ("reference_stop", "tt", "reference_stop", []),
    ("reversed_1",     "tt", "reversed_1",     ["+reversed_starts=1"]),
    ("reversed_3",     "tt", "reversed_3",     ["+reversed_starts=3"]),
    ("reversed_4",     "tt", "reversed_4",     ["+reversed_starts=4"]),
    ("slow_start",     "tt", "slow_start",     ["+startup_s=2e-6"]),
    ("no_start",       "tt", "no_start",       ["+startup_s=20e-6"]),
    ("reset_search",   "tt", "reset_search",   []),
    ("control",        "tt", "control",        []),
]

CASE_SUMMARY = re.compile(r"^summary (\S+) failures=(\d+) checks=(\d+) "
                          r"detect_cycles=(-1|\d+) false_flags=(\d+)$")
RESET_SUMMARY = re.compile(r"^summary reset samples=(\d+) unknown_outputs=(\d+)$")
MISS = re.compile(r"^check (\S+) MISS")


class BenchError(Exception):
    pass


# -------------------------------------------------------------- parsing ---

def summary_line(text, pattern):
    """The one summary line of a run, matched in full."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("summary")]
    if not lines:
        raise BenchError("no summary line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} summary lines")
    found = pattern.match(lines[0])
    if not found:
        raise BenchError(f"garbled summary line: {lines[0]}")
    return found


def parse_case(text, name):
    found = summary_line(text, CASE_SUMMARY)
    if found.group(1) != name:
        raise BenchError(f"summary of case {found.group(1)} where {name} ran")
    result = {
        "failures": int(found.group(2)),
        "checks":   int(found.group(3)),
        "detect":   int(found.group(4)),
        "flags":    int(found.group(5)),
        "misses":   [miss.group(1) for miss in map(MISS.match, text.splitlines()) if miss],
    }
    if result["checks"] == 0:
        raise BenchError(f"case {name} made no checks")
    if result["failures"] != len(result["misses"]):
        raise BenchError(f"case {name} counts {result['failures']} failures "
                         f"but lists {len(result['misses'])}")
    return result


def parse_reset(text):
    found = summary_line(text, RESET_SUMMARY)
    if int(found.group(1)) == 0:
        raise BenchError("reset test took no samples")
    return int(found.group(2))


def combine(results):
    """Failures and false flags summed, detection the worst of the cases."""
    detects = [result["detect"] for result in results.values() if result["detect"] >= 0]
    if not detects:
        raise BenchError("no case measured a detection time")
    return {
        "failures": sum(result["failures"] for result in results.values()),
        "detect":   max(detects),
        "flags":    sum(result["flags"] for result in results.values()),
    }


# ------------------------------------------------------------------ runs ---

def run(command, folder):
    """Output of a tool, which must exist and exit cleanly."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} cannot run: {error}") from error
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}: "
                         f"{(done.stderr or done.stdout).strip()[-400:]}")
    if "VVP ERROR" in done.stdout + done.stderr:
        raise BenchError(f"{command[0]} reported an error")
    return done.stdout


def compile_bench(bench, sources, folder):
    output = os.path.join(folder, f"{bench}.vvp")
    run(["iverilog", "-g2012", "-o", output,
         os.path.join(BENCHES, f"{bench}.sv")] + sources, folder)
    return output


def rtl_sources():
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not sources:
        raise BenchError("no sources in rtl/")
    return sources


def model_sources():
    """The model's own blocks, in the model's compile order."""
    try:
        from model import run as model_run
        blocks = model_run.BLOCKS
    except Exception as error:
        raise BenchError(f"the model cannot be read: {error}") from error
    sources = [os.path.join(ROOT, "model", f"{block}.sv") for block in blocks]
    missing = [path for path in sources if not os.path.exists(path)]
    if missing or "grillquad_model" not in blocks:
        raise BenchError(f"model sources missing: {missing or 'grillquad_model'}")
    return sources


def parameter_file(corner, folder):
    """The model's parameter file and the usable control range of the corner."""
    try:
        from model import params
        source = params.load(os.path.join(CASES, f"model_params_{corner}.json"))
        path = params.write_text(source, os.path.join(folder, f"params_{corner}.txt"))
        low, high = source["qvco"]["vctrl_v"]
    except Exception as error:
        raise BenchError(f"no model parameters for {corner}: {error}") from error
    return [f"+params={path}", f"+vctrl_low={low}", f"+vctrl_high={high}"]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def logic(folder):
    program = compile_bench("tb_logic", model_sources() + rtl_sources()
                            + [os.path.join(BENCHES, "tap_error.sv")], folder)
    files = {}
    results = {}
    for name, corner, case, plusargs in LOGIC_CASES:
        if corner not in files:
            files[corner] = parameter_file(corner, folder)
        started = cpu_seconds()
        text = run(["vvp", "-n", program, f"+case={case}"] + files[corner] + plusargs,
                   folder)
        with open(os.path.join(folder, f"{name}.log"), "w") as handle:
            handle.write(text)
        results[name] = parse_case(text, case)
        print(f"logic: case {name}, {results[name]['checks']} checks, "
              f"{results[name]['failures']} missed, {cpu_seconds() - started:.1f} s of CPU")
        for miss in results[name]["misses"]:
            print(f"logic: miss {name} {miss}")
        errors = [line for line in text.splitlines() if line.startswith("ERROR:")]
        if errors:
            print(f"logic: case {name}, the model reported {len(errors)} errors, "
                  f"the first {errors[0]}")
    totals = combine(results)
    print(f"failures = {totals['failures']}")
    print(f"detect_cycles_max = {totals['detect']}")
    print(f"false_flags = {totals['flags']}")


def reset(folder):
    program = compile_bench("tb_reset", rtl_sources(), folder)
    text = run(["vvp", "-n", program], folder)
    with open(os.path.join(folder, "reset.log"), "w") as handle:
        handle.write(text)
    print(f"unknown_outputs = {parse_reset(text)}")


def main(argv):
    benches = {"logic": logic, "reset": reset}
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: logic.py logic|reset", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    started = cpu_seconds()
    try:
        benches[argv[1]](folder)
    except BenchError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    print(f"{argv[1]}: {cpu_seconds() - started:.1f} s of CPU in Icarus")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ----------------------------------------------------------------------------
# blocks_loop.py    detector, pump, filter, divider and bias measurements
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess

import numpy as np

import blocks_qvco
import measure
from measure import MeasureError, RATIO, REFERENCE_HZ, TARGET_HZ

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_DRIVERS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]

PERIOD       = 1 / REFERENCE_HZ
EDGE         = 100e-12
SOURCE_OHM   = 50
TRIM         = (0, 1)

# detector and pump runs
OFFSET_STEP    = 40e-12
OFFSET_SMALL   = 10e-12
OFFSET_PLAN    = [0, 0, 0, 0] + 2 * [0, OFFSET_STEP, -OFFSET_STEP, OFFSET_SMALL, -OFFSET_SMALL] + [0]
OFFSET_SKIP    = 4
SPUR_CYCLES    = 36
SPUR_WINDOW    = 12
COMPLIANCE_DROP = 0.10
NOISE_GRID     = (1e3, 1e8, 10)

# loop filter fit
FILTER_GRID    = (1e4, 1e9, 10)

# divider runs
CHIRP_START    = 4.4e9
CHIRP_STOP     = 6.4e9
CHIRP_PERIODS  = 12
CONFIRM_PERIODS = 3
CONFIRM_TRIES  = 3
CONFIRM_STEP   = 0.97
PUMP_VREF      = 0.450
PUMP_PARK      = 0.79

DIVIDER_STAGES = ["xdut.div2", "xdut.div4", "xdut.div8", "xdut.div16", "fb"]

# bias start-up
BIAS_ENABLE    = 50e-9
BIAS_STOP      = 3e-6
BIAS_BAND      = 0.05
BIAS_OUTPUTS   = ["ivco", "icml", "irep", "ibuf"]


# ----------------------------------------------------------- deck parts ---

def netlist_cells():
    """Names of the subcircuits that the signoff netlist defines."""
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def kit_subcircuits(names):
    defined = netlist_cells()
    return measure.kit_subcircuits([name for name in names if name.lower() not in defined])


def preamble(title, levels=()):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name) or not os.path.exists(os.environ[name]):
            raise MeasureError(f"${name} is not set or names no file")
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += kit_subcircuits(KIT_DRIVERS)
    lines += [f".include {ROOT}/spice/{level}.spice" for level in levels]
    return lines


def supplies(vdd):
    return ["", "* supplies", f"vsupply vdd   0 {vdd}", f"vbench  vbnch 0 {vdd}", ""]


def static(name, level, vdd, cell="sky130_fd_sc_hd__buf_1"):
    """A static control through a kit driver, its source named v<name>_in."""
    return [f"v{name}_in {name}_in 0 {vdd if level else 0}",
            f"x{name}_drv {name}_in 0 0 vbnch vbnch {name} {cell}"]


def pump_references(vdd):
    """The pump's reference and park tap at the tune_bias leaf's values.

    Ideal sources stand in for the leaf, whose own bench holds vref within
    0.55% of 0.450 V and the park tap at 0.786 to 0.798 V at every corner,
    temperature and supply. With the leaf itself in the hold sweep, one point
    of a DC sweep at ff settled on a spurious operating point of its bandgap.
    """
    return ["* pump reference and park tap, the tune_bias leaf's values",
            f"vvref vref 0 {PUMP_VREF}", f"vpark park 0 {PUMP_PARK}"]


def bias_block(enable="en_bias", loads=("ivco", "icml", "ibuf")):
    """The bias block with diode loads on the outputs that a deck leaves unused."""
    lines = [f"xbias vdd 0 {enable} {enable} {enable} ivco icml irep ibuf bias"]
    for name in loads:
        lines.append(f"x{name}_load {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5")
    return lines


def clock_source(name, edges, vdd):
    """A clock whose rising edges fall at the given times, through 50 Ohm and a kit driver.

    Each pulse is high for half a reference period, and every edge takes EDGE.
    """
    points = [(0.0, 0.0)]
    for edge in edges:
        rise = edge - EDGE / 2
        fall = edge + PERIOD / 2 - EDGE / 2
        if rise <= points[-1][0]:
            raise MeasureError(f"{name}: edge at {edge:.4g} s overlaps the one before")
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    pairs = " ".join(f"{t:.10g} {v:.4g}" for t, v in points)
    return [f"v{name}src {name}src 0 pwl({pairs})",
            f"r{name}src {name}src {name}in {SOURCE_OHM}",
            f"x{name}drv {name}in 0 0 vbnch vbnch {name} sky130_fd_sc_hd__buf_2"]


def control(body):
    lines = [".options method=trap", ".control", "set num_threads=1", "set filetype=binary"]
    lines += body
    lines += [".endc", ".end"]
    return lines


def simulate(folder, name, lines, outputs):
    """Run one deck in folder and check that each named output was written."""
    path = os.path.join(folder, f"{name}.sp")
    for output in outputs:
        stale = os.path.join(folder, output)
        if os.path.exists(stale):
            os.remove(stale)
    open(path, "w").write("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    open(os.path.join(folder, f"{name}.log"), "w").write(log)
    if run.returncode != 0:
        raise MeasureError(f"ngspice failed on {name} (exit {run.returncode}), see {name}.log")
    bad = measure.log_failure(log)
    if bad:
        raise MeasureError(f"ngspice reported '{bad}' on {name}, see {name}.log")
    missing = [output for output in outputs if not os.path.exists(os.path.join(folder, output))]
    if missing:
        raise MeasureError(f"{name} wrote no {', '.join(missing)}, see {name}.log")
    return [os.path.join(folder, output) for output in outputs]


def read_table(path, columns):
    """A wrdata table of the given column count, every value finite."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable table ({error})") from error
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                           f"{columns} columns expected")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite values")
    return table


# ------------------------------------------------------------- readers ---

def high_intervals(time, value, level):
    """Intervals in which value is above level, from interpolated crossings."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rises = measure.crossings(time, value, level, rising=True)
    falls = measure.crossings(time, value, level, rising=False)
    starts = list(rises)
    if value[0] > level:
        starts.insert(0, time[0])
    intervals = []
    for start in starts:
        ends = falls[falls > start]
        intervals.append((start, ends[0] if ends.size else time[-1]))
    return intervals


def overlap(first, second):
    """Intervals common to two lists of intervals."""
    common = []
    for a0, a1 in first:
        for b0, b1 in second:
            start, end = max(a0, b0), min(a1, b1)
            if end > start:
                common.append((start, end))
    return common


def union(first, second):
    merged = []
    for start, end in sorted(first + second):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def duration(intervals, start, stop):
    """Time that the intervals cover inside [start, stop]."""
    return sum(max(0.0, min(end, stop) - max(begin, start)) for begin, end in intervals)


def pulse_widths(time, up, down, level, windows):
    """Per window: UP high, DN high, both high and either high, in seconds.

    A window in which UP or DN never rises fails, because the detector must
    fire both outputs every cycle near lock.
    """
    up_high = high_intervals(time, up, level)
    down_high = high_intervals(time, down, level)
    both = overlap(up_high, down_high)
    either = union(up_high, down_high)
    rows = []
    for start, stop in windows:
        row = [duration(intervals, start, stop) for intervals in (up_high, down_high, both, either)]
        if row[0] <= 0 or row[1] <= 0:
            raise MeasureError(f"no UP or DN pulse between {start:.4g} and {stop:.4g} s")
        rows.append(row)
    return np.array(rows)


def compliance(vout, up, down, middle, drop=COMPLIANCE_DROP):
    """Lowest and highest vout around middle where both currents stay within drop.

    up and down are the magnitudes of the UP and DN currents against vout.
    Each end is the first point, walking out from middle, where either current
    has moved by more than the drop from its own value at middle, interpolated
    between sweep points. A current that never moves that far leaves the end of
    the sweep, which is then the end reported.
    """
    vout = np.asarray(vout, dtype=float)
    if vout.size < 3 or np.any(np.diff(vout) <= 0):
        raise MeasureError("compliance sweep must rise in vout")
    if not vout[0] < middle < vout[-1]:
        raise MeasureError(f"middle {middle} V outside the sweep")
    deviation = np.zeros_like(vout)
    for current in (np.abs(np.asarray(up, dtype=float)), np.abs(np.asarray(down, dtype=float))):
        if current.size != vout.size:
            raise MeasureError("compliance sweep of unequal lengths")
        reference = np.interp(middle, vout, current)
        if reference <= 0:
            raise MeasureError("no current at the middle of the sweep")
        deviation = np.maximum(deviation, np.abs(current / reference - 1))
    centre = int(np.searchsorted(vout, middle))
    ends = []
    for direction in (-1, 1):
        k = centre if direction > 0 else centre - 1
        previous = (middle, 0.0)
        end = vout[0] if direction < 0 else vout[-1]
        while 0 <= k < vout.size:
            if deviation[k] > drop:
                v0, d0 = previous
                end = v0 + (drop - d0) / (deviation[k] - d0) * (vout[k] - v0)
                break
            previous = (vout[k], deviation[k])
            k += direction
        ends.append(float(end))
    return ends[0], ends[1]


def fourier_amplitude(time, value, frequency, periods):
    """Amplitude of the component at frequency over the last whole periods.

    The straight line through the window's end values is taken off first, so
    that a slow drift of vctrl does not leak into the component.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise MeasureError(f"waveform shorter than {periods} periods")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, value)
    trend = samples[0] + (samples[-1] - samples[0]) * (grid - start) / (stop - start)
    ripple = samples - trend
    phasor = np.exp(-2j * np.pi * frequency * grid)
    product = ripple * phasor
    integral = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(grid))
    return float(2 * abs(integral) / (stop - start))


def spur_dbc(kvco_hz_per_v, ripple_v, reference_hz=REFERENCE_HZ):
    """Reference sideband of narrow-band FM, in dBc.

    A ripple of peak ripple_v at the reference gives a peak frequency deviation
    Kvco times ripple_v and a modulation index of that over the reference, and
    each sideband is half the index.
    """
    if kvco_hz_per_v <= 0 or ripple_v <= 0 or reference_hz <= 0:
        raise MeasureError("spur needs a positive gain, ripple and reference")
    return 20 * math.log10(kvco_hz_per_v * ripple_v / (2 * reference_hz))


def settling_time(time, value, start, band=BIAS_BAND, final_window=0.1):
    """Time from start until value stays within band of its final value.

    The final value is the mean over the last final_window of the record, and
    a record that has not settled by then fails.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    tail = time >= time[-1] - final_window * (time[-1] - start)
    final = float(np.mean(value[tail]))
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.abs(value / final - 1) > band
    if np.any(outside[tail]):
        raise MeasureError("value still outside its band at the end of the record")
    after = time >= start
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0, final
    k = late[-1]
    if k + 1 >= time.size:
        raise MeasureError("value outside its band at the last sample")
    # interpolate the last exit from the band
    target = final * (1 + band * np.sign(value[k] / final - 1))
    fraction = (target - value[k]) / (value[k + 1] - value[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]) - start), final


# -------------------------------------------------------- filter fitting ---

def filter_response(frequency, r1, c1, c2, r3, c3):
    """Input impedance at vin and voltage at vctrl for 1 A into vin."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    zeroing = r1 + 1 / (s * c1)
    third = r3 + 1 / (s * c3)
    impedance = 1 / (1 / zeroing + s * c2 + 1 / third)
    return impedance, impedance / (1 + s * r3 * c3)


def fit_filter(frequency, impedance, transfer, start, cload, count=200):
    """Least-squares R1, C1, C2, R3 and C3 of the filter alone, cload known.

    The residual is the log ratio of model to measurement (magnitude and
    phase) at vin and vctrl. C3 is fitted as the filter's own capacitance at
    vctrl, with cload added in the model. Levenberg-Marquardt on the logs of
    the values keeps every value positive.
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = np.concatenate([np.asarray(impedance), np.asarray(transfer)])
    if measured.size != 2 * frequency.size or not np.all(np.isfinite(measured)) \
            or np.any(measured == 0):
        raise MeasureError("filter table is incomplete or holds zeros")

    def residual(logs):
        r1, c1, c2, r3, c3 = np.exp(logs)
        z, v = filter_response(frequency, r1, c1, c2, r3, c3 + cload)
        ratio = np.log(np.concatenate([z, v]) / measured)
        return np.concatenate([ratio.real, ratio.imag])

    logs = np.log(np.asarray(start, dtype=float))
    error = residual(logs)
    damping = 1e-3
    for _ in range(count):
        jacobian = np.empty((error.size, logs.size))
        for k in range(logs.size):
            nudged = logs.copy()
            nudged[k] += 1e-6
            jacobian[:, k] = (residual(nudged) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e10:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = residual(logs + step)
            if trial @ trial < error @ error:
                logs, error = logs + step, trial
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or np.max(np.abs(step)) < 1e-9:
            break
    rms = float(np.sqrt(np.mean(error ** 2)))
    return dict(zip(["r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"], np.exp(logs).tolist())), rms


def design_filter():
    """R1, C1, C2, R3 and C3 printed by tools/loop_filter_design.py at its defaults."""
    script = os.path.join(ROOT, "tools", "loop_filter_design.py")
    run = subprocess.run(["python3", script], capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasureError(f"loop_filter_design.py failed: {run.stderr.strip()}")
    printed = dict(re.findall(r"^(\w+)\s*=\s*(\S+)$", run.stdout, re.M))
    scales = [("r1_kohm", 1e3), ("c1_pf", 1e-12), ("c2_pf", 1e-12), ("r3_kohm", 1e3), ("c3_pf", 1e-12)]
    try:
        return [float(printed[name]) * scale for name, scale in scales]
    except (KeyError, ValueError) as error:
        raise MeasureError(f"loop_filter_design.py printed no {error}") from error


# ----------------------------------------------------- divider readers ---

def divider_check(edges, phase_at_edges, ratio, tolerance=0.5):
    """Index of the first output period that is not ratio input cycles, else None."""
    counts = np.diff(np.asarray(phase_at_edges, dtype=float))
    wrong = np.nonzero(np.abs(counts - ratio) > tolerance)[0]
    return int(wrong[0]) if wrong.size else None


def divider_delay(phase_at_edges, frequency_at_edges, ratio):
    """Delay from the triggering input edge to each output edge.

    An output edge j sits at input phase K0 + ratio j + f tau, with K0 a whole
    or half number of input cycles, since the prescaler may toggle on either
    input edge. The slope of phase less ratio j against frequency gives a first
    K0 at its intercept. The delay moves a little over the chirp, which biases
    that intercept by some tenths of a cycle, so K0 is taken as the half cycle
    near it whose delays stay the flattest over the chirp. A K0 half a cycle
    off adds 0.5/f to each delay, which moves by 0.5 (1/f1 - 1/f2) over the
    edges. The input frequency must change over the edges.
    """
    phase = np.asarray(phase_at_edges, dtype=float)
    frequency = np.asarray(frequency_at_edges, dtype=float)
    if phase.size < 3:
        raise MeasureError("fewer than three output edges for the delay")
    residue = phase - ratio * np.arange(phase.size)
    spread = frequency.max() - frequency.min()
    if spread < 0.02 * frequency.mean():
        raise MeasureError("input frequency does not move enough to fix the delay")
    _, intercept = np.polyfit(frequency, residue, 1)

    # half cycles about the intercept
    nearest = round(2 * intercept) / 2
    candidates = [nearest + step for step in (-1.0, -0.5, 0.0, 0.5, 1.0)]
    flatness = []
    for whole in candidates:
        delays = (residue - whole) / frequency
        flatness.append(np.inf if np.any(delays <= 0) else float(np.ptp(delays)))
    order = np.argsort(flatness)
    best, second = flatness[order[0]], flatness[order[1]]
    if not np.isfinite(best):
        raise MeasureError("a divider delay is not positive")
    if not best < 0.8 * second:
        raise MeasureError(f"divider delay ambiguous: its spread is {best * 1e12:.1f} ps at "
                           f"{candidates[order[0]]} cycles and {second * 1e12:.1f} ps at "
                           f"{candidates[order[1]]}")
    return (residue - candidates[order[0]]) / frequency


# ---------------------------------------------------- detector and pump ---

def pump_statics(vdd, up, down, hold):
    lines = []
    for name, level in [("up", up), ("upb", not up), ("dn", down), ("dnb", not down)]:
        lines += static(name, level, vdd, "sky130_fd_sc_hd__buf_2")
    lines += static("trim1", TRIM[0], vdd) + static("trim0", TRIM[1], vdd)
    lines += static("hold", hold, vdd) + static("en_bias", 1, vdd)
    return lines


def pump_deck(title, vdd, vctrl, frozen=None):
    lines = preamble(title) + supplies(vdd)
    lines += ["* bias block as the replica amplifier's reference",
              *bias_block(), "vmrep irep irep_cp 0", "",
              "* pump controls through kit drivers",
              *pump_statics(vdd, 0, 0, 0), "",
              "* pump into a forced output through an ammeter",
              *pump_references(vdd),
              "xcp vdd 0 up upb dn dnb irep_cp trim1 trim0 hold park vref vout cp",
              "vmeter vout vforce 0",
              f"vforce vforce 0 dc {vctrl:.4f} ac 1",
              "hsense sense 0 vmeter 1", ""]
    if frozen is not None:
        pairs = ", ".join(f"{v:.4f}, {u:.5f}" for v, u in zip(*frozen))
        lines += ["* replica amplifier output held at its idle value for each vout",
                  f"bfreeze xcp.upctrl 0 v = pwl(v(vforce), {pairs})", ""]
    return lines


def pump_state(vdd, up, down, hold):
    return [f"alter vup_in dc = {vdd if up else 0}", f"alter vupb_in dc = {0 if up else vdd}",
            f"alter vdn_in dc = {vdd if down else 0}", f"alter vdnb_in dc = {0 if down else vdd}",
            f"alter vhold_in dc = {vdd if hold else 0}"]


def pump_dc(folder, vdd, vctrl):
    """Pump currents against vout in static states, and its .noise.

    The replica amplifier integrates the difference of vout and its dummy
    branch, so in a static state with only UP or both on it runs to a rail.
    Idle, hold and DN alone are read as they are. For UP alone and for both
    on, a second deck holds the amplifier's output at the idle value that the
    first deck found at each vout, as it stays during the short pulses of lock.
    """
    step = 0.02
    sweep = f"dc vforce 0 {vdd:.4f} {step}"
    lines = pump_deck("grillquad pump currents, idle, hold and DN", vdd, vctrl)
    body = []
    names = ["off", "hold", "down"]
    for name, state in zip(names, [(0, 0, 0), (0, 0, 1), (0, 1, 0)]):
        body += pump_state(vdd, *state) + [sweep, f"wrdata pump_{name}.txt i(vmeter) i(vmrep) v(xcp.upctrl)"]
    # DN current of each trim code at vctrl, since DN alone needs no held replica
    for code in range(4):
        body += [f"alter vtrim1_in dc = {vdd if code & 2 else 0}",
                 f"alter vtrim0_in dc = {vdd if code & 1 else 0}",
                 f"dc vforce {vctrl:.4f} {vctrl + step:.4f} {step}",
                 f"wrdata pump_trim{code}.txt i(vmeter)"]
    trims = [f"pump_trim{code}.txt" for code in range(4)]
    paths = simulate(folder, "pump_dc", lines + control(body),
                     [f"pump_{n}.txt" for n in names] + trims)
    tables = {name: read_table(path, 6) for name, path in zip(names, paths)}
    trim = np.array([-read_table(path, 2)[0, 1] for path in paths[len(names):]])
    if np.any(trim <= 0):
        raise MeasureError("a trim code gives no DN current")
    trim_gain = trim / trim[TRIM[0] * 2 + TRIM[1]]
    if np.any(np.diff(trim_gain) <= 0):
        raise MeasureError(f"trim gains {trim_gain} do not rise with the code")

    frozen = (tables["off"][:, 0], tables["off"][:, 5])
    lines = pump_deck("grillquad pump currents and noise, replica held", vdd, vctrl, frozen)
    body = pump_state(vdd, 1, 0, 0) + [sweep, "wrdata pump_up.txt i(vmeter) i(vmrep) v(xcp.upctrl)"]
    low, high, per_decade = NOISE_GRID
    noises = ["on", "idle"]
    for name, state in zip(noises, [(1, 1, 0), (0, 0, 0)]):
        body += pump_state(vdd, *state) + [
            f"alter vforce dc = {vctrl:.4f}",
            f"noise v(sense) vforce dec {per_decade} {low:g} {high:g}",
            "setplot previous",
            f"wrdata pump_noise_{name}.txt onoise_spectrum"]
    outputs = ["pump_up.txt"] + [f"pump_noise_{n}.txt" for n in noises]
    paths = simulate(folder, "pump_held", lines + control(body), outputs)
    tables["up"] = read_table(paths[0], 6)

    vout = tables["off"][:, 0]
    for name, table in tables.items():
        if table.shape[0] != vout.size or np.max(np.abs(table[:, 0] - vout)) > 1e-6:
            raise MeasureError(f"pump sweep {name} has another vout grid")
    if np.max(np.abs(tables["up"][:, 5] - frozen[1])) > 1e-3:
        raise MeasureError("the replica amplifier output was not held")
    up = tables["up"][:, 1]
    down = -tables["down"][:, 1]
    reference = np.interp(vctrl, vout, tables["off"][:, 3])
    if reference < 1e-6:
        raise MeasureError(f"replica reference {reference:.3g} A, the bias block did not start")
    up_a = float(np.interp(vctrl, vout, up))
    down_a = float(np.interp(vctrl, vout, down))
    for name, value in [("UP", up_a), ("DN", down_a)]:
        if not 20e-6 < value < 2e-3:
            raise MeasureError(f"{name} current {value:.3g} A at {vctrl:.3f} V is out of range "
                               "or of the wrong sign")
    vout_min, vout_max = compliance(vout, up, down, vdd / 2)
    noise = {name: read_table(path, 2) for name, path in zip(noises, paths[1:])}
    if np.max(np.abs(noise["on"][:, 0] - noise["idle"][:, 0])) > 1e-3 * noise["on"][0, 0]:
        raise MeasureError("pump noise runs have unequal frequency grids")
    if np.any(noise["on"][:, 1] <= 0):
        raise MeasureError("pump noise is not positive in the both-on state")
    return {
        "up_a": up_a, "down_a": down_a,
        "vout_min_v": vout_min, "vout_max_v": vout_max,
        "leak_a": float(np.interp(vctrl, vout, tables["off"][:, 1])),
        **hold_park(vout, tables["hold"][:, 1]),
        "trim_gain": trim_gain.tolist(), "trim_code": TRIM[0] * 2 + TRIM[1],
        "noise": {"frequency_hz": noise["on"][:, 0].tolist(),
                  "on_a2_hz": (noise["on"][:, 1] ** 2).tolist(),
                  "off_a2_hz": (noise["idle"][:, 1] ** 2).tolist()},
    }


def hold_park(vout, current):
    """Voltage at which hold parks the output, and the resistance of the park."""
    current = np.asarray(current, dtype=float)
    k = np.nonzero((current[:-1] > 0) & (current[1:] <= 0))[0]
    if k.size != 1:
        raise MeasureError(f"hold current crosses zero {k.size} times, once expected")
    k = int(k[0])
    park = vout[k] + current[k] / (current[k] - current[k + 1]) * (vout[k + 1] - vout[k])
    resistance = -(vout[k + 1] - vout[k]) / (current[k + 1] - current[k])
    return {"hold_v": float(park), "hold_ohm": float(resistance)}


def lock_deck(title, vdd, vctrl, cload, offsets):
    """Detector, pump and filter with the reference and feedback edges given."""
    first = 3e-9
    references = [first + k * PERIOD for k in range(len(offsets))]
    feedbacks = [edge + offset for edge, offset in zip(references, offsets)]
    lines = preamble(title) + supplies(vdd)
    lines += ["* reference and feedback through 50 Ohm and kit drivers",
              *clock_source("ref", references, vdd), *clock_source("fb", feedbacks, vdd), "",
              "* static controls",
              *static("trim1", TRIM[0], vdd), *static("trim0", TRIM[1], vdd),
              *static("hold", 0, vdd), *static("en_bias", 1, vdd), "",
              "* bias, detector, pump and filter on transistors",
              *bias_block(),
              "xpfd vdd 0 ref fb up upb dn dnb pfd",
              *pump_references(vdd),
              "xcp  vdd 0 up upb dn dnb irep trim1 trim0 hold park vref vcp cp",
              "vmeter vcp vin 0",
              "xlf  vdd 0 vin vctrl loop_filter", "",
              "* varactor load of both cores",
              f"cvaractor vctrl 0 {cload:.4g}", "",
              f".ic v(vin)={vctrl:.4f} v(vcp)={vctrl:.4f} v(vctrl)={vctrl:.4f}"
              f" v(xlf.zero)={vctrl:.4f} v(xpfd.clearb)=0"]
    stop = references[-1] + PERIOD - 1e-9
    return lines, references, stop


LOCK_SAVED = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "i(vmeter)"]


def lock_run(folder, name, vdd, vctrl, cload, offsets, title):
    lines, references, stop = lock_deck(title, vdd, vctrl, cload, offsets)
    tick = 2e-12
    body = [f"tran {tick:g} {stop:.6g} 0 {10 * tick:g}",
            f"write {name}.raw {' '.join(LOCK_SAVED)}"]
    saved = [f".save {' '.join(LOCK_SAVED)}"]
    (raw,) = simulate(folder, name, lines + saved + control(body), [f"{name}.raw"])
    waves = measure.read_raw(raw, ["time"] + LOCK_SAVED)
    t = waves["time"]
    half = vdd / 2
    reference = measure.crossings(t, waves["v(ref)"], half)
    feedback = measure.crossings(t, waves["v(fb)"], half)
    if reference.size != len(offsets) or feedback.size != len(offsets):
        raise MeasureError(f"{name}: {reference.size} reference and {feedback.size} feedback "
                           f"edges of {len(offsets)}")
    return waves, reference, feedback


def pump_offset(folder, vdd, vctrl, cload, currents):
    """Static offset and dead zone from the pump charge at five edge offsets, and the reset pulse."""
    waves, reference, feedback = lock_run(folder, "pump_offset", vdd, vctrl, cload, OFFSET_PLAN,
                                          "grillquad detector and pump offset")
    t = waves["time"]
    starts = reference - 1e-9
    windows = list(zip(starts[:-1], starts[1:]))
    measured = feedback - reference
    charges = []
    for start, stop in windows:
        charges.append(measure.average(t, waves["i(vmeter)"], start, stop) * (stop - start))
    charges = np.array(charges)
    widths = pulse_widths(t, waves["v(up)"], waves["v(dn)"], vdd / 2, windows)

    figures = offset_from_charges(OFFSET_PLAN[:len(windows)], measured[:len(windows)], charges,
                                  currents["up_a"], currents["down_a"])
    zero_cycles = [k for k in range(OFFSET_SKIP, len(windows)) if OFFSET_PLAN[k] == 0]
    figures["reset_pulse_s"] = float(np.mean(widths[zero_cycles, 2]))
    return figures


def offset_from_charges(plan, measured, charges, up_a, down_a, skip=OFFSET_SKIP):
    """Static offset and dead zone from the pump charge of each cycle.

    plan holds the offset each cycle was meant to have, measured the feedback
    edge less the reference edge as run, charges the net pump charge of the
    cycle. Cycles of equal plan are averaged after the first skip. The charge
    rises with the UP current while the feedback is late and with the DN
    current while it is early, and each slope must match its current.
    """
    measured = np.asarray(measured, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if not len(plan) == measured.size == charges.size:
        raise MeasureError("offset plan, offsets and charges differ in length")
    groups = {}
    for k in range(skip, len(plan)):
        groups.setdefault(plan[k], []).append(k)
    if set(groups) != {0, OFFSET_STEP, -OFFSET_STEP, OFFSET_SMALL, -OFFSET_SMALL}:
        raise MeasureError("offset plan lacks one of its five offsets")
    mean = {key: (np.mean(measured[ks]), np.mean(charges[ks])) for key, ks in groups.items()}
    zero_t, zero_q = mean[0]
    late_t, late_q = mean[OFFSET_STEP]
    early_t, early_q = mean[-OFFSET_STEP]
    slope_late = (late_q - zero_q) / (late_t - zero_t)
    slope_early = (zero_q - early_q) / (zero_t - early_t)
    for side, slope, current in [("late", slope_late, up_a), ("early", slope_early, down_a)]:
        if not 0.6 * current < slope < 1.5 * current:
            raise MeasureError(f"charge slope {slope:.3g} A with feedback {side} does not "
                               f"match the pump current {current:.3g} A")
    slope = slope_early if zero_q > 0 else slope_late
    offset = zero_t - zero_q / slope
    if abs(offset) > 2 * OFFSET_STEP:
        raise MeasureError(f"static offset {offset:.3g} s far outside the offsets run")

    # dead zone, the offset lost at the small steps against the large-step lines
    lost = []
    for key, slope_side in [(OFFSET_SMALL, slope_late), (-OFFSET_SMALL, slope_early)]:
        small_t, small_q = mean[key]
        expected = zero_q + slope_side * (small_t - zero_t)
        lost.append((expected - small_q) / slope_side * np.sign(key))
    return {"offset_s": float(offset), "dead_zone_s": float(max(0.0, *lost)),
            "slope_late_a": float(slope_late), "slope_early_a": float(slope_early)}


def measure_pump(folder, vdd, vctrl=None, cload=0.8e-12):
    """Pump and detector figures, at vctrl (mid-supply unless given)."""
    vctrl = vdd / 2 if vctrl is None else vctrl
    dc = pump_dc(folder, vdd, vctrl)
    offset = pump_offset(folder, vdd, vctrl, cload, dc)
    pump = {key: dc[key] for key in ["up_a", "down_a", "vout_min_v", "vout_max_v", "leak_a",
                                     "hold_v", "hold_ohm", "trim_gain", "trim_code"]}
    pump["offset_s"] = offset["offset_s"]
    pump["vctrl_v"] = vctrl
    return {"pump": pump, "pfd": {"reset_pulse_s": offset["reset_pulse_s"],
                                  "dead_zone_s": offset["dead_zone_s"]},
            "noise_pump": dc["noise"]}


def measure_spur(folder, vdd, vctrl, cload, offset, kvco_max):
    """vctrl ripple at the reference in lock at the static offset, and the spur."""
    offsets = [offset] * SPUR_CYCLES
    waves, reference, feedback = lock_run(folder, "spur", vdd, vctrl, cload, offsets,
                                          "grillquad reference spur, detector, pump and filter in lock")
    t = waves["time"]
    stop = reference[-1] - 1e-9 + PERIOD
    inside = t <= stop
    time, control_v = t[inside], waves["v(vctrl)"][inside]
    last = fourier_amplitude(time, control_v, REFERENCE_HZ, SPUR_WINDOW)
    earlier_stop = stop - SPUR_WINDOW * PERIOD
    before = time <= earlier_stop
    earlier = fourier_amplitude(time[before], control_v[before], REFERENCE_HZ, SPUR_WINDOW)
    if abs(last - earlier) > max(0.2 * last, 2e-6):
        raise MeasureError(f"ripple not periodic: {earlier:.3g} V then {last:.3g} V")
    windows = list(zip(reference[-SPUR_WINDOW - 1:-1] - 1e-9, reference[-SPUR_WINDOW:] - 1e-9))
    widths = pulse_widths(t, waves["v(up)"], waves["v(dn)"], vdd / 2, windows)
    window = (stop - SPUR_WINDOW * PERIOD, stop)
    drift = (np.interp(window[1], time, control_v) - np.interp(window[0], time, control_v)) \
        / (window[1] - window[0])
    return {"ripple_v": last, "spur_dbc": spur_dbc(kvco_max, last),
            "on_time_s": float(np.mean(widths[:, 3])),
            "both_on_s": float(np.mean(widths[:, 2])),
            "drift_v_per_s": float(drift)}


# -------------------------------------------------------------- filter ---

def measure_filter(folder, vdd, cload, vctrl=None):
    """AC of the loop filter with the vctrl load, fitted to its five values."""
    vctrl = vdd / 2 if vctrl is None else vctrl
    low, high, per_decade = FILTER_GRID
    lines = preamble("grillquad loop filter impedance and transfer") + supplies(vdd)
    lines += ["* filter with the varactor load, biased at vctrl through 1 TOhm",
              "xlf vdd 0 vin vctrl loop_filter",
              f"cvaractor vctrl 0 {cload:.4g}",
              "iac 0 vin dc 0 ac 1",
              "rbias vin vset 1e12",
              f"vset vset 0 {vctrl:.4f}", ""]
    body = [f"ac dec {per_decade} {low:g} {high:g}", "wrdata filter.txt v(vin) v(vctrl)"]
    (path,) = simulate(folder, "filter", lines + control(body), ["filter.txt"])
    table = read_table(path, 6)
    frequency = table[:, 0]
    impedance = table[:, 1] + 1j * table[:, 2]
    transfer = table[:, 4] + 1j * table[:, 5]
    values, residual = fit_filter(frequency, impedance, transfer, design_filter(), cload)
    values["cload_f"] = cload
    return {"filter": values, "residual": residual}


def measure_varactor_load(folder, vdd, vctrl):
    """Small-signal capacitance that both cores' varactors put on vctrl.

    Each varactor reaches the tank through MIM capacitors and is biased
    through resistors, so the tank nodes are held at a DC level here.
    """
    frequency = 1e6
    lines = preamble("grillquad varactor load on vctrl") + supplies(vdd)
    lines += ["* both cores' varactors on their taps, tank nodes at mid-supply",
              f"vtank tank 0 {vdd / 2:.4f}",
              "xtaps vdd 0 vdd tap3 tap2 tap1 tap0 park vref tune_bias",
              *blocks_qvco.leaf_nodesets("xtaps", vdd),
              "xvarI tank tank vctrl tap3 tap2 tap1 tap0 0 varactor",
              "xvarQ tank tank vctrl tap3 tap2 tap1 tap0 0 varactor",
              f"vcontrol vctrl 0 dc {vctrl:.4f} ac 1", ""]
    body = [f"ac dec 1 {frequency:g} {10 * frequency:g}", "wrdata varactor.txt i(vcontrol)"]
    (path,) = simulate(folder, "varactor", lines + control(body), ["varactor.txt"])
    table = read_table(path, 3)
    capacitance = -table[:, 2] / (2 * np.pi * table[:, 0])
    if np.any(capacitance <= 0) or abs(capacitance[1] / capacitance[0] - 1) > 0.05:
        raise MeasureError(f"varactor load {capacitance} F is not a steady capacitance")
    return float(capacitance[0])


# ------------------------------------------------------------- divider ---

DIVIDER_SAVED = ["v(phase)", "v(frequency)"] + [f"v({node})" for node in DIVIDER_STAGES] \
    + ["v(xdut.xprescale.slave_p)", "v(xdut.xprescale.slave_n)"]


def divider_deck(vdd, start, rate, stop):
    lines = preamble("grillquad feedback divider rate and delay", ["divider"]) + supplies(vdd)
    lines += [
        "* oscillator outputs, 0.3 V about 1.2 V through 100 Ohm each",
        f"bphase phase 0 v = {start:.6g}*time + {0.5 * rate:.6g}*time*time",
        f"bfreq  frequency 0 v = ({start:.6g} + {rate:.6g}*time)*1e-9",
        "bpos   source_p 0 v = 1.2 + 0.3*sin(2*pi*v(phase))",
        "bneg   source_n 0 v = 1.2 - 0.3*sin(2*pi*v(phase))",
        "rpos   source_p inp 100",
        "rneg   source_n inn 100", "",
        "* bias block and reset through kit drivers",
        *static("en_bias", 1, vdd), *static("rstb", 1, vdd),
        *bias_block(loads=("ivco", "irep", "ibuf")), "",
        "xdut vdd 0 inp inn icml rstb fb tap divider", "",
        "* detector flop and monitor buffer as loads",
        "xfbload fb 0 0 vbnch vbnch vbnch vbnch fb_q sky130_fd_sc_hd__dfrtp_1",
        "xtapload tap 0 0 vbnch vbnch tap_out sky130_fd_sc_hd__buf_1", ""]
    saved = [f".save {' '.join(DIVIDER_SAVED)}"]
    return lines + saved


def divider_run(folder, name, vdd, start, rate, stop):
    tick = 1 / (50 * (start + rate * stop))
    body = [f"tran {tick / 5:.4g} {stop:.6g} 0 {tick:.4g}",
            f"write {name}.raw {' '.join(DIVIDER_SAVED)}"]
    (raw,) = simulate(folder, name, divider_deck(vdd, start, rate, stop) + control(body),
                      [f"{name}.raw"])
    return measure.read_raw(raw, ["time"] + DIVIDER_SAVED)


def divider_edges(waves, node, vdd, settle):
    t = waves["time"]
    edges = measure.crossings(t, waves[f"v({node})"], vdd / 2)
    # the first edge after the start may come from the initial state
    edges = edges[edges > settle][1:]
    phase = np.interp(edges, t, waves["v(phase)"])
    frequency = np.interp(edges, t, waves["v(frequency)"]) * 1e9
    return edges, phase, frequency


def first_failure(waves, vdd, settle):
    """Input frequency at the last good output edge, or None when nothing failed."""
    failures = []
    for node, ratio in [("xdut.div4", 4), ("fb", RATIO)]:
        edges, phase, frequency = divider_edges(waves, node, vdd, settle)
        if edges.size < 3:
            return 0.0
        bad = divider_check(edges, phase, ratio)
        silent = waves["time"][-1] - edges[-1] > 1.5 * ratio / frequency[-1]
        if bad is not None:
            failures.append(frequency[bad])
        elif silent:
            failures.append(frequency[-1])
    return min(failures) if failures else None


def measure_divider_rate(folder, vdd):
    """Highest input rate divided correctly: a chirp, then confirmed at a fixed rate."""
    settle = 2e-9
    cycles = RATIO * CHIRP_PERIODS
    sweep = cycles / ((CHIRP_START + CHIRP_STOP) / 2)
    rate = (CHIRP_STOP - CHIRP_START) / sweep
    waves = divider_run(folder, "divider_chirp", vdd, CHIRP_START, rate, settle + sweep)
    found = first_failure(waves, vdd, settle)
    chirp = waves
    top = CHIRP_STOP if found is None else found
    if top < CHIRP_START:
        raise MeasureError("divider fails at the start of its chirp")
    confirmed = None
    for attempt in range(CONFIRM_TRIES):
        # The window holds three output periods more than it checks, because at
        # ss the first fb edge comes some 9 ns after the start.
        stop = settle + (CONFIRM_PERIODS + 3) * RATIO / top
        waves = divider_run(folder, f"divider_confirm{attempt}", vdd, top, 0.0, stop)
        if first_failure(waves, vdd, settle) is None:
            confirmed = top
            break
        top *= CONFIRM_STEP
    if confirmed is None:
        raise MeasureError("divider rate not confirmed at a fixed frequency")
    return {"max_input_hz": confirmed, "at_sweep_top": int(found is None)}, chirp


def delay_from_chirp(waves, vdd, top):
    settle = 2e-9
    edges, phase, frequency = divider_edges(waves, "fb", vdd, settle)
    good = frequency <= top
    delays = divider_delay(phase[good], frequency[good], RATIO)
    return float(np.interp(TARGET_HZ, frequency[good], delays))


def measure_divider_delay(folder, vdd):
    """fb delay behind its input edge at 4.8 GHz, from a short chirp about it."""
    settle = 2e-9
    low, high = 0.9 * TARGET_HZ, 1.1 * TARGET_HZ
    periods = 6
    sweep = RATIO * periods / TARGET_HZ
    waves = divider_run(folder, "divider_delay", vdd, low, (high - low) / sweep, settle + sweep)
    if first_failure(waves, vdd, settle) is not None:
        raise MeasureError("divider miscounts near 4.8 GHz")
    return delay_from_chirp(waves, vdd, high)


def slew(waves, node, vdd, settle, frequency_low, frequency_high):
    """Mean rising slope at vdd/2 of a node, in V/s, inside a frequency window."""
    t = waves["time"]
    if "," in node:
        first, second = node.split(",")
        value = waves[f"v({first})"] - waves[f"v({second})"]
        level = 0.0
    else:
        value = waves[f"v({node})"]
        level = vdd / 2
    frequency = waves["v(frequency)"] * 1e9
    k = np.nonzero((value[:-1] < level) & (value[1:] >= level) & (t[:-1] > settle)
                   & (frequency[:-1] >= frequency_low) & (frequency[:-1] <= frequency_high))[0]
    if k.size < 2:
        raise MeasureError(f"no rising edges of {node} for its slew")
    slopes = (value[k + 1] - value[k]) / (t[k + 1] - t[k])
    return float(np.mean(slopes))


def divider_noise(folder, vdd, chirp):
    """Per-edge random jitter of fb, from each stage's noise over its slew.

    .noise at a static state of the divider gives each stage output's total
    noise voltage, which is close to kT/C of that node. Over the edge's slew
    it is the stage's timing noise, and the stages add in power. The CML latch
    is read differentially. The TSPC stages are held in reset, because with a
    static clock their dynamic nodes leave the operating point undefined and
    each .noise then falls back to a long transient operating point.
    """
    nodes = [("xcml.slave_p,xcml.slave_n", "xdut.xprescale.slave_p,xdut.xprescale.slave_n"),
             ("div2", "xdut.div2"), ("div4", "xdut.div4"), ("div8", "xdut.div8"),
             ("div16", "xdut.div16"), ("fb", "fb")]
    high, low = vdd, vdd - 0.6
    lines = preamble("grillquad feedback divider noise at a static state") + supplies(vdd)
    lines += ["* oscillator outputs held apart, 100 Ohm each",
              "vpos source_p 0 dc 1.5 ac 1", "vneg source_n 0 dc 0.9",
              "rpos source_p inp 100", "rneg source_n inn 100", "",
              *static("en_bias", 1, vdd), *static("rstb", 0, vdd),
              *bias_block(loads=("ivco", "irep", "ibuf")), "",
              "* the divider's stages, the TSPC stages held in reset",
              "xcml   vdd 0 inp inn icml vbnch div2 cml_div2",
              "xtspc1 vdd 0 div2  rstb div4  div4b  tspc_div2",
              "xtspc2 vdd 0 div4  rstb div8  div8b  tspc_div2",
              "xtspc3 vdd 0 div8  rstb div16 div16b tspc_div2",
              "xtspc4 vdd 0 div16 rstb fb    fbb    tspc_div2",
              "xtspc5 vdd 0 fb    rstb tap   tapb   tspc_div2",
              "xfbload fb 0 0 vbnch vbnch vbnch vbnch fb_q sky130_fd_sc_hd__dfrtp_1",
              "xtapload tap 0 0 vbnch vbnch tap_out sky130_fd_sc_hd__buf_1", "",
              f".nodeset v(xcml.master_p)={high:.3f} v(xcml.master_n)={low:.3f}"
              f" v(xcml.slave_p)={high:.3f} v(xcml.slave_n)={low:.3f}", ""]
    body = []
    outputs = []
    for k, (probe, _) in enumerate(nodes):
        body += [f"noise v({probe}) vpos dec 4 1e3 1e12",
                 f"wrdata divider_noise{k}.txt onoise_total"]
        outputs.append(f"divider_noise{k}.txt")
    paths = simulate(folder, "divider_noise", lines + control(body), outputs)
    total = 0.0
    stages = []
    for (_, node), path in zip(nodes, paths):
        try:
            table = np.loadtxt(path, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable total noise") from error
        if table.shape[0] != 1 or not np.isfinite(table[0, -1]) or table[0, -1] <= 0:
            raise MeasureError(f"{path}: no total noise")
        voltage = table[0, -1]
        rate = slew(chirp, node, vdd, 2e-9, 0.9 * TARGET_HZ, 1.1 * TARGET_HZ)
        if rate <= 0:
            raise MeasureError(f"{node} has no rising slope")
        stages.append({"node": node, "noise_v": float(voltage), "slew_v_per_s": rate})
        total += (voltage / rate) ** 2
    return {"edge_rms_s": float(math.sqrt(total)), "stages": stages}


def measure_divider(folder, vdd):
    rate, chirp = measure_divider_rate(folder, vdd)
    delay = delay_from_chirp(chirp, vdd, rate["max_input_hz"])
    noise = divider_noise(folder, vdd, chirp)
    return {"divider": {"max_input_hz": rate["max_input_hz"], "delay_s": delay,
                        "at_sweep_top": rate["at_sweep_top"]},
            "noise_divider": noise}


# ---------------------------------------------------------------- bias ---

def measure_bias(folder, vdd):
    """Start-up from en_bias to every output within 5% of its final current."""
    lines = preamble("grillquad bias start-up into its consumers") + supplies(vdd)
    ramp = f"pwl(0 0 {BIAS_ENABLE - EDGE / 2:.6g} 0 {BIAS_ENABLE + EDGE / 2:.6g} {vdd})"
    lines += ["* enable through a kit driver",
              f"ven_src en_src 0 {ramp}", f"ren_src en_src en_in {SOURCE_OHM}",
              "xen_drv en_in 0 0 vbnch vbnch en_bias sky130_fd_sc_hd__buf_1",
              *static("en_vco", 1, vdd), *static("en_div", 1, vdd), "",
              "xbias vdd 0 en_bias en_vco en_div ivco icml irep ibuf bias", "",
              "* ammeters into the consumers",
              *[f"vm{name} {name} {name}_load 0" for name in BIAS_OUTPUTS], "",
              "* consumers: both gain cells, divider and dummy, pump, both buffers",
              f"vtank tank 0 {vdd / 2:.4f}",
              "xgain1 vdd 0 tank tank tank tank ivco_load gm_cell",
              "xgain2 vdd 0 tank tank tank tank ivco_load gm_cell",
              f"vclock_p clock_p 0 {vdd / 2 + 0.1:.4f}",
              f"vclock_n clock_n 0 {vdd / 2 - 0.1:.4f}",
              "xcml1 vdd 0 clock_p clock_n icml_load en_div cml1_out cml_div2",
              "xcml2 vdd 0 clock_p clock_n icml_load en_div cml2_out cml_div2",
              *static("up", 0, vdd), *static("upb", 1, vdd), *static("dn", 0, vdd),
              *static("dnb", 1, vdd), *static("trim1", TRIM[0], vdd),
              *static("trim0", TRIM[1], vdd), *static("hold", 1, vdd),
              *pump_references(vdd),
              "xcp vdd 0 up upb dn dnb irep_load trim1 trim0 hold park vref vcp cp",
              "cvcp vcp 0 1p",
              "xbuf1 vdd 0 clock_p clock_n ibuf_load buf1_out outbuf",
              "xbuf2 vdd 0 clock_n clock_p ibuf_load buf2_out outbuf",
              "cbuf1 buf1_out 0 20f", "cbuf2 buf2_out 0 20f", ""]
    saved = [f"i(vm{name})" for name in BIAS_OUTPUTS] + ["v(en_bias)"]
    body = [f"tran 1n {BIAS_STOP:.6g} 0 5n", f"write bias.raw {' '.join(saved)}"]
    (raw,) = simulate(folder, "bias", lines + [f".save {' '.join(saved)}"] + control(body),
                      ["bias.raw"])
    waves = measure.read_raw(raw, ["time"] + saved)
    t = waves["time"]
    enabled = measure.crossings(t, waves["v(en_bias)"], vdd / 2)
    if enabled.size != 1:
        raise MeasureError(f"{enabled.size} enable edges, one expected")
    times = {}
    finals = {}
    for name in BIAS_OUTPUTS:
        settle, final = settling_time(t, waves[f"i(vm{name})"], enabled[0])
        if final < 1e-6:
            raise MeasureError(f"{name} settles at {final:.3g} A, the bias did not start")
        times[name] = settle
        finals[name] = final
    return {"bias": {"startup_s": max(times.values())},
            "bias_detail": {"startup_s": times, "current_a": finals}}

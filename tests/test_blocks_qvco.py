# ----------------------------------------------------------------------------
# test_blocks_qvco.py    known answers for the QVCO block measurements
# ----------------------------------------------------------------------------

import os

import numpy as np
import pytest

import blocks_qvco
import measure
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ---------------------------------------------------------------- sine ---

def sine(frequency, amplitude, stop, steps=50):
    time = np.arange(0, stop, 1 / (frequency * steps))
    return time, amplitude * np.sin(2 * np.pi * frequency * time + 0.3)


def test_frequency_amplitude_and_current_of_a_known_sine():
    time, wave = sine(4.8e9, 0.45, 3e-9)
    supply = 3e-3 + 0.5e-3 * np.sin(2 * np.pi * 9.6e9 * time)
    frequency, amplitude, current = blocks_qvco.whole_cycles(time, wave, supply, 0.2e-9, 2.9e-9)
    assert frequency == pytest.approx(4.8e9, rel=1e-4)
    assert amplitude == pytest.approx(0.45, rel=5e-3)
    assert current == pytest.approx(3e-3, rel=2e-3)


def test_frequency_tells_two_sines_apart():
    low = blocks_qvco.window(*sine(4.4e9, 0.5, 2e-9), None, 0, 2e-9)[0]
    high = blocks_qvco.window(*sine(5.3e9, 0.5, 2e-9), None, 0, 2e-9)[0]
    assert low == pytest.approx(4.4e9, rel=1e-4)
    assert high == pytest.approx(5.3e9, rel=1e-4)


def test_window_without_cycles_fails():
    time = np.linspace(0, 1e-9, 200)
    with pytest.raises(MeasureError):
        blocks_qvco.window(time, np.full(time.size, 0.3), None, 0, 1e-9)


# -------------------------------------------------------------- overlap ---

# Four bands falling with the code, each 100 MHz wide except one, with the
# smallest overlap (20 MHz) between codes 2 and 3.
FALLING = [[5.00e9, 5.10e9], [4.95e9, 5.05e9], [4.90e9, 5.00e9], [4.78e9, 4.92e9]]


def test_overlap_of_falling_bands():
    shared, code = blocks_qvco.overlap(FALLING)
    assert shared == pytest.approx(20e6)
    assert code == 2


def test_overlap_of_rising_bands_with_swapped_ends():
    rising = [row[::-1] for row in reversed(FALLING)]
    shared, code = blocks_qvco.overlap(rising)
    assert shared == pytest.approx(20e6)
    assert code == 0


def test_overlap_reports_a_gap_as_negative():
    gapped = [[5.0e9, 5.1e9], [4.85e9, 4.95e9]]
    assert blocks_qvco.overlap(gapped)[0] == pytest.approx(-50e6)


def test_overlap_of_a_garbled_table_fails():
    with pytest.raises(MeasureError):
        blocks_qvco.overlap([[5.0e9, float("nan")], [4.9e9, 5.0e9]])
    with pytest.raises(MeasureError):
        blocks_qvco.overlap([[5.0e9, 5.1e9]])


def test_nearest_code_and_locking_vctrl():
    assert blocks_qvco.nearest_code(FALLING, 4.86e9) == 3
    assert blocks_qvco.nearest_code(FALLING, 5.04e9) == 0
    vctrl = blocks_qvco.locking_vctrl([0.3, 0.9, 1.5], [4.7e9, 4.76e9, 4.88e9], 4.82e9)
    assert vctrl == pytest.approx(1.2)
    with pytest.raises(MeasureError):
        blocks_qvco.locking_vctrl([0.3, 0.9], [4.9e9, 5.0e9], 4.8e9)


# ----------------------------------------------------------- bank fit ---

def superposed_bank(codes, base=0.545e-12, steps=(8.7e-15, 17.5e-15, 34.6e-15, 69.9e-15, 139.1e-15),
                    inductance=1.6e-9, varactor=(30e-15, 0.0)):
    """Bands of a tank whose bits add capacitance, falling with the code."""
    table = []
    for code in codes:
        bank = base + sum(step for bit, step in enumerate(steps) if code >> bit & 1)
        table.append([1 / (2 * np.pi * np.sqrt(inductance * (bank + extra))) for extra in varactor])
    return table


def test_bank_fit_fills_unmeasured_codes():
    codes = blocks_qvco.MEASURED_CODES
    table, residual = blocks_qvco.bank_fit(codes, superposed_bank(codes))
    assert np.allclose(table, superposed_bank(range(32)), rtol=1e-9)
    assert np.max(np.abs(residual)) < 1e3


def test_bank_fit_reports_a_carry_it_cannot_follow():
    codes = blocks_qvco.MEASURED_CODES
    measured = np.array(superposed_bank(codes))
    measured[codes.index(16)] *= 1.004
    table, residual = blocks_qvco.bank_fit(codes, measured)
    assert table[16] == pytest.approx(list(measured[codes.index(16)]))
    assert np.max(np.abs(residual)) > 5e6
    assert np.abs(np.array(residual)[codes.index(16)]).max() == pytest.approx(np.max(np.abs(residual)))


def test_bank_fit_of_missing_or_garbled_codes_fails():
    with pytest.raises(MeasureError):
        blocks_qvco.bank_fit([0, 1, 2, 4, 8], superposed_bank([0, 1, 2, 4, 8]))
    with pytest.raises(MeasureError):
        blocks_qvco.bank_fit([0, 1, 2, 3, 5, 6, 7], superposed_bank([0, 1, 2, 3, 5, 6, 7]))
    garbled = superposed_bank(blocks_qvco.MEASURED_CODES)
    garbled[3][1] = float("nan")
    with pytest.raises(MeasureError):
        blocks_qvco.bank_fit(blocks_qvco.MEASURED_CODES, garbled)


def test_measured_range_comes_from_measured_codes():
    table = superposed_bank(range(32))
    low, high = blocks_qvco.measured_range(table, [0, 31])
    assert low == pytest.approx(table[31][0]) and high == pytest.approx(table[0][1])
    rising = table[::-1]
    assert blocks_qvco.measured_range(rising, [0, 31]) == pytest.approx((low, high))
    with pytest.raises(MeasureError):
        blocks_qvco.measured_range(table, [0, 30])


def test_overlap_of_a_measured_carry_and_of_the_fit():
    codes = blocks_qvco.MEASURED_CODES
    measured = np.array(superposed_bank(codes))
    measured[codes.index(15)] *= 1.01
    table = blocks_qvco.bank_fit(codes, measured)[0]
    found = blocks_qvco.measured_overlap(table, codes)
    assert found["code"] == 15 and found["measured"]
    assert found["carry_code"] == 15
    expected = min(table[15][1], table[16][1]) - max(table[15][0], table[16][0])
    assert found["overlap_hz"] == pytest.approx(expected)
    assert found["carry_overlap_hz"] == pytest.approx(expected)
    assert expected < blocks_qvco.overlap(superposed_bank(range(32)))[0] - 10e6


def test_overlap_of_a_fitted_pair_is_reported_as_fitted():
    codes = blocks_qvco.MEASURED_CODES
    table = superposed_bank(range(32))
    found = blocks_qvco.measured_overlap(table, codes)
    assert found["code"] == 30 and not found["measured"]
    assert found["overlap_hz"] == pytest.approx(blocks_qvco.overlap(table)[0])
    assert found["carry_code"] == 23
    assert found["carry_overlap_hz"] > found["overlap_hz"]
    with pytest.raises(MeasureError):
        blocks_qvco.measured_overlap(table, [code for code in codes if code != 16])


def test_sweep_deck_predicts_the_codes_it_does_not_measure(monkeypatch):
    monkeypatch.setattr(blocks_qvco, "preamble", lambda title, *rest: [title])
    monkeypatch.setattr(blocks_qvco, "path_copy", lambda: ("", []))
    monkeypatch.setattr(blocks_qvco, "divider_probe", lambda: "")
    monkeypatch.setattr(blocks_qvco, "path_instance", lambda *args, **named: [])
    text = blocks_qvco.sweep_deck(1.8, [])[0]
    centres = [line[len("let centre = "):] for line in text.splitlines() if line.startswith("let centre = ")]
    assert len(centres) == 32
    bank = superposed_bank(range(32))
    values = {}
    for code in blocks_qvco.MEASURED_CODES:
        values[f"y_a_{code}"] = bank[code][0] ** -2
        values[f"y_b_{code}"] = bank[code][1] ** -2
    found = [eval(expression, {"sqrt": np.sqrt}, values) for expression in centres]
    assert np.allclose(found, np.mean(bank, axis=1), rtol=1e-9)


# ------------------------------------------------------------------ ISF ---

def synthetic_edges(gamma, kicks, charge, qmax, period, stop):
    """Rising crossings of an oscillator whose phase steps by gamma(phase) q/qmax at a kick."""
    edges, phase, time, index = [], 0.0, 0.0, 0
    count = int(stop / period)
    for cycle in range(count):
        moment = cycle * period - phase / (2 * np.pi) * period
        while index < len(kicks) and kicks[index] < moment:
            kicked = 2 * np.pi * ((kicks[index] + phase / (2 * np.pi) * period) / period % 1.0)
            phase += gamma(kicked) * charge / qmax
            moment = cycle * period - phase / (2 * np.pi) * period
            index += 1
        edges.append(moment)
    return np.array(edges)


def test_isf_of_a_synthetic_oscillator():
    period, charge, qmax = 1 / 4.8e9, 4e-15, 0.5e-12

    def gamma(phase):
        return 0.8 * np.cos(phase) + 0.1

    kicks = blocks_qvco.kick_times(period, 10 * period + 0.1e-12)
    stop = kicks[-1] + 10 * period
    edges = synthetic_edges(gamma, kicks, charge, qmax, period, stop)
    twin = np.arange(int(stop / period)) * period
    phases, measured, found = blocks_qvco.isf_from_edges(edges, twin, kicks, charge, qmax)
    assert found == pytest.approx(period, rel=1e-9)
    assert len(measured) == blocks_qvco.KICKS
    assert np.allclose(measured, gamma(phases), atol=1e-6)
    assert np.mean(measured) > 0.05


def test_isf_needs_a_steady_twin_and_quiet_cycles():
    period = 1 / 4.8e9
    edges = np.arange(40) * period
    with pytest.raises(MeasureError):
        blocks_qvco.isf_from_edges(edges, edges, [1.5 * period, 9.5 * period], 4e-15, 0.5e-12)
    wobbly = edges + 0.2 * period * (np.arange(40) % 2)
    with pytest.raises(MeasureError):
        blocks_qvco.isf_from_edges(edges, wobbly, [10.5 * period, 19.5 * period], 4e-15, 0.5e-12)


def test_charge_scale_follows_the_coil():
    # 2.4 nH at 4.8 GHz resonates with 0.458 pF, so 1 V is 0.458 pC.
    assert blocks_qvco.charge_scale(4.8e9, 1.0) == pytest.approx(0.4581e-12, rel=1e-3)


# -------------------------------------------------------- device noise ---

def test_contributions_of_a_known_raw_file():
    devices = blocks_qvco.contributions(os.path.join(CASES, "qvco_noise_white.txt"))
    assert set(devices) == {"onoise.m.xcore.xvco.xgaini.xm1.msky130_fd_pr__nfet_01v8_lvt",
                            "onoise.r.xcore.xvco.xcoili.r1"}
    pair = devices["onoise.m.xcore.xvco.xgaini.xm1.msky130_fd_pr__nfet_01v8_lvt"]
    assert pair["total"] == pytest.approx(3.0e-23)
    assert pair["flicker"] == pytest.approx(1.0e-24)
    assert devices["onoise.r.xcore.xvco.xcoili.r1"]["flicker"] == 0.0
    assert blocks_qvco.short_name("onoise.m.xcore.xvco.xgaini.xm1.msky130_fd_pr__nfet_01v8_lvt") \
        == "m.xcore.xvco.xgaini.xm1"


def test_missing_or_garbled_noise_file_fails():
    with pytest.raises(MeasureError):
        blocks_qvco.contributions(os.path.join(CASES, "no_such_noise.txt"))
    with pytest.raises(MeasureError):
        blocks_qvco.contributions(os.path.join(CASES, "qvco_noise_garbled.txt"))


# ------------------------------------------------------------ coupling ---

CELL = """.subckt gm_cell vdd vss outp outn cplp cpln itail
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=8
XM2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=8
XM5 outp cplp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.8 nf=1
XM6 outn cpln tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.8 nf=1
XM7 outp cplp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=2
XM8 outn cpln vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=2
.ends
"""


def test_coupling_ratio_and_scaled_copy():
    assert blocks_qvco.coupling_of(CELL) == pytest.approx(3.8 / 30)
    copy = blocks_qvco.scaled_cell(CELL, 2.0, "m200")
    assert copy.splitlines()[0].startswith(".subckt gm_cell_m200 ")
    assert blocks_qvco.coupling_of(copy.replace("gm_cell_m200", "gm_cell")) == pytest.approx(7.6 / 30)
    assert "W=10 " in copy and "W=30 " in copy


LAGGED = """.subckt gm_cell vdd vss outp outn cplp cpln itail
XM1 outp cross_n tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=8
XM2 outn cross_p tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=8
XR1 cross_n outn vss sky130_fd_pr__res_generic_po W=0.5 L=2
XR2 cross_p outp vss sky130_fd_pr__res_generic_po W=0.5 L=2
XR3 couple_p cplp vss sky130_fd_pr__res_generic_po W=0.5 L=4
XR4 couple_n cpln vss sky130_fd_pr__res_generic_po W=0.5 L=4
XM5 tail couple_p outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=2
XM6 outp couple_p tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1
XM7 outn couple_n tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=1
XM8 outp couple_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2
XM9 outn couple_n vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2
.ends
"""


def test_coupling_behind_gate_resistors_in_split_and_swapped_devices():
    assert blocks_qvco.coupling_of(LAGGED) == pytest.approx(12 / 30)
    copy = blocks_qvco.scaled_cell(LAGGED, 0.5, "m050")
    assert blocks_qvco.coupling_of(copy.replace("gm_cell_m050", "gm_cell")) == pytest.approx(6 / 30)
    assert "W=10 " in copy and "W=30 " in copy and "W=0.5 L=4" in copy


def test_coupling_of_a_cell_without_coupling_devices_fails():
    cross = "\n".join(line for line in LAGGED.splitlines() if "couple_" not in line)
    with pytest.raises(blocks_qvco.MeasureError):
        blocks_qvco.coupling_of(cross)
    with pytest.raises(blocks_qvco.MeasureError):
        blocks_qvco.scaled_cell(cross, 2.0, "m200")


# ----------------------------------------------------------------- order ---

def test_order_of_quadrature_in_both_orders():
    time = np.arange(0, 3e-9, 1 / (4.8e9 * 50))
    inphase = np.sin(2 * np.pi * 4.8e9 * time)
    for shift, lag in ((-np.pi / 2, 90.0), (np.pi / 2, 270.0)):
        waves = {"time": time, "v(rev_i_p)": inphase / 2, "v(rev_i_n)": -inphase / 2,
                 "v(rev_q_p)": np.sin(2 * np.pi * 4.8e9 * time + shift) / 2, "v(rev_q_n)": 0 * time}
        found, frequency = blocks_qvco.order_of(waves, "rev_", 0.1e-9, 2.9e-9)
        assert found == pytest.approx(lag, abs=0.5)
        assert frequency == pytest.approx(4.8e9, rel=1e-4)


def turning_start(switch, stop=6e-9, frequency=4.8e9, first=270.0, second=90.0, q=True):
    """I and Q tanks, Q behind I by first until switch and by second after."""
    time = np.arange(0, stop, 1 / (frequency * 50))
    lag = np.where(time < switch, first, second) * np.pi / 180
    inphase = np.sin(2 * np.pi * frequency * time)
    quadrature = np.sin(2 * np.pi * frequency * time - lag) if q else 0 * time
    return {"time": time, "v(rev_i_p)": inphase / 2, "v(rev_i_n)": -inphase / 2,
            "v(rev_q_p)": quadrature / 2, "v(rev_q_n)": 0 * time}


@pytest.mark.parametrize("switch", [1.0e-9, 2.0e-9])
def test_reversed_decay_of_a_start_that_turns(switch):
    kick = 0.1e-9
    decay = blocks_qvco.reversed_decay(turning_start(switch), "rev_", kick, 5.9e-9)
    assert decay == pytest.approx(switch - kick, abs=1 / 4.8e9)


def test_reversed_decay_needs_a_reversed_cycle():
    with pytest.raises(MeasureError, match="never ran in the reversed order"):
        blocks_qvco.reversed_decay(turning_start(0.0), "rev_", 0.1e-9, 5.9e-9)


def test_reversed_decay_needs_a_settled_wanted_order():
    with pytest.raises(MeasureError, match="did not settle"):
        blocks_qvco.reversed_decay(turning_start(5.5e-9), "rev_", 0.1e-9, 5.9e-9)
    with pytest.raises(MeasureError, match="did not settle"):
        blocks_qvco.reversed_decay(turning_start(1e-9, second=170.0), "rev_", 0.1e-9, 5.9e-9)


def test_reversed_decay_without_q_or_cycles_fails():
    with pytest.raises(MeasureError):
        blocks_qvco.reversed_decay(turning_start(1e-9, q=False), "rev_", 0.1e-9, 5.9e-9)
    with pytest.raises(MeasureError, match="too few crossings"):
        blocks_qvco.reversed_decay(turning_start(1e-9), "rev_", 0.1e-9, 0.9e-9)


def test_settled_frequency_of_an_exponential_approach():
    final, tau = 4.8e9, 1.5e-9
    time = np.linspace(0, 2.7e-9, 270001)
    phase = final * time + 30e6 * tau * (1 - np.exp(-time / tau))
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    found = blocks_qvco.settled_frequency(edges)
    assert found == pytest.approx(final, abs=0.5e6)
    assert abs(1 / (edges[-1] - edges[-2]) - final) > 4e6


def test_isf_summary_of_unevenly_sampled_cosine():
    phases = (np.arange(30) * 0.6180339887 % 1.0) * 2 * np.pi
    rms, mean = blocks_qvco.isf_summary(phases, 0.9 * np.cos(phases) - 0.05)
    assert rms == pytest.approx(np.sqrt(0.405 + 0.0025), rel=0.02)
    assert mean == pytest.approx(-0.05, abs=0.01)


# --------------------------------------------------------------- folding ---

# Three like varactor fingers, one of another width, one with its nodes
# swapped, two of a cell of our own, and a like finger in another subcircuit.
FINGERS = """.subckt pair a b vss
XA1 a b vss sky130_fd_pr__cap_var_hvt w=12 l=0.3 vm=1 m=1
XA2 a b vss sky130_fd_pr__cap_var_hvt w=12 l=0.3 vm=1 m=1
XB1 a b vss sky130_fd_pr__cap_var_hvt w=6 l=0.3 vm=1 m=1
XA3 a b vss sky130_fd_pr__cap_var_hvt w=12 l=0.3 vm=1 m=1
XC1 b a vss sky130_fd_pr__cap_var_hvt w=12 l=0.3 vm=1 m=1
Xown1 a b vss own_cell
Xown2 a b vss own_cell
.ends pair
.subckt other a b vss
XA1 a b vss sky130_fd_pr__cap_var_hvt
+ w=12 l=0.3 vm=1 m=1
.ends other
"""


def test_folding_joins_like_kit_devices_only():
    lines = blocks_qvco.folded(FINGERS).splitlines()
    assert lines[1] == "XA1 a b vss sky130_fd_pr__cap_var_hvt w=12 l=0.3 vm=1 m=3"
    assert not any(line.startswith(("XA2", "XA3")) for line in lines)
    assert "XB1 a b vss sky130_fd_pr__cap_var_hvt w=6 l=0.3 vm=1 m=1" in lines
    assert "XC1 b a vss sky130_fd_pr__cap_var_hvt w=12 l=0.3 vm=1 m=1" in lines
    assert "Xown1 a b vss own_cell" in lines and "Xown2 a b vss own_cell" in lines
    assert lines[-2] == "XA1 a b vss sky130_fd_pr__cap_var_hvt w=12 l=0.3 vm=1 m=1"


def test_folding_joins_extracted_devices_that_carry_no_m():
    extracted = """.subckt cap_bank outp outn b4 vss
X1 outp x4p sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X2 vss b4 x4n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 outp x4p sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X4 x4n b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 outp x4p sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35
X6 outn x4n sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35 m=2
X7 outn x4n sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35 m=2
C1 outp vss 1f
.ends
"""
    lines = blocks_qvco.folded(extracted).splitlines()
    assert lines[1] == "X1 outp x4p sky130_fd_pr__cap_mim_m3_1 l=2.35 w=2.35 m=3"
    assert "X2 vss b4 x4n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1" in lines
    assert "X4 x4n b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1" in lines
    assert not any(line.startswith(("X3 ", "X5 ")) for line in lines)
    assert sum(line.startswith(("X6 ", "X7 ")) for line in lines) == 2
    assert "C1 outp vss 1f" in lines


def test_folding_only_without_mismatch(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FINGERS)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    header = tmp_path / "header.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    header.write_text(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    folded = blocks_qvco.transient_netlist(str(tmp_path))
    assert folded != str(netlist) and "m=3" in open(folded).read()
    for text in (".param MC_MM_SWITCH=1\n", ".param MC_PR_SWITCH=0\n", ""):
        header.write_text(text)
        assert blocks_qvco.transient_netlist(str(tmp_path)) == str(netlist)


# ------------------------------------------------------------- dead tank ---

def sweep_waves(settings, fine, envelope):
    stop = fine[-1][2]
    time, wave = sine(4.8e9, 1.0, stop)
    wave = wave * envelope(time)
    return {"time": time, "v(i_p)": wave / 2, "v(i_n)": -wave / 2,
            "i(vcore)": np.full_like(time, 3e-3)}


def sweep_plan():
    order = [(code, blocks_qvco.VCTRL_LOW) for code in blocks_qvco.MEASURED_CODES]
    order += [(code, blocks_qvco.VCTRL_HIGH) for code in reversed(blocks_qvco.MEASURED_CODES)]
    settings = blocks_qvco.sweep_schedule(order)
    now = settings[-1][3] + blocks_qvco.MSB_SETTLE
    fine = []
    for vctrl in blocks_qvco.TUNING:
        end = now + blocks_qvco.TUNE_WAIT + blocks_qvco.COUNT
        fine.append((vctrl, now, end))
        now = end
    return settings, fine


def test_sweep_of_a_running_tank_reads_its_bands():
    settings, fine = sweep_plan()
    swept = blocks_qvco.sweep_figures(sweep_waves(settings, fine, lambda t: 0.4 + 0 * t), settings, fine)
    assert swept["measured_f_hz"][0][0] == pytest.approx(4.8e9, rel=1e-4)
    assert swept["amplitude_v"][0] == pytest.approx(0.4, rel=5e-3)


def test_sweep_of_a_tank_that_dies_out_fails():
    settings, fine = sweep_plan()
    middle = settings[len(settings) // 2][2]
    waves = sweep_waves(settings, fine, lambda t: 0.4 * np.exp(-t / (middle / 6)))
    with pytest.raises(MeasureError, match="oscillator has stopped"):
        blocks_qvco.sweep_figures(waves, settings, fine)


def test_fine_curve_of_a_tank_that_dies_out_fails():
    settings, fine = sweep_plan()
    sweep_end = settings[-1][3]
    waves = sweep_waves(settings, fine, lambda t: np.where(t < sweep_end, 0.4, 0.4 * np.exp(-(t - sweep_end) / 1e-9)))
    with pytest.raises(MeasureError, match="fine curve at 0.3 V"):
        blocks_qvco.sweep_figures(waves, settings, fine)


# ------------------------------------------------------------ log check ---

RECOVERED_LOG = ("Error: 749.423 out of range for cosh\n"
                 "    in line b.xtwin.xvco.xvarq.xxn0_0.bcg\n\n"
                 "Note: Starting dynamic gmin stepping\n"
                 "Error: -6.8938e+307, -6.66667 out of range for *\n"
                 "    in line b.xtwin.xvco.xvarq.xxn1_0.bcg\n\n"
                 "Note: True gmin stepping completed\n")


def test_log_accepts_varactor_overflow_that_the_stepping_recovers():
    assert measure.log_failure(RECOVERED_LOG) is None


def test_log_fails_overflow_without_a_completed_stepping():
    log = RECOVERED_LOG.replace("Note: True gmin stepping completed\n", "")
    assert measure.log_failure(log) == "Error: 749.423 out of range for cosh"


def test_log_fails_overflow_outside_the_varactor():
    log = RECOVERED_LOG.replace("xxn0_0.bcg", "xxn0_0.bq")
    assert measure.log_failure(log) == "Error: 749.423 out of range for cosh"


def test_log_fails_other_errors_after_a_recovery():
    assert measure.log_failure(RECOVERED_LOG + "Error: no convergence\n") == "Error: no convergence"

# ----------------------------------------------------------------------------
# test_logic_bench.py    known answers for the logic bench's parsing
# ----------------------------------------------------------------------------

import os
import sys

import pytest

import logic
from logic import BenchError

GOOD = """check locks pass
check detect_+0.5_3 MISS at 140.200 us
summary monitor failures=1 checks=42 detect_cycles=3329 false_flags=2
"""


# ------------------------------------------------------------ one case ---

def test_good_summary():
    result = logic.parse_case(GOOD, "monitor")
    assert result["failures"] == 1
    assert result["checks"] == 42
    assert result["detect"] == 3329
    assert result["flags"] == 2
    assert result["misses"] == ["detect_+0.5_3"]


def test_missing_summary_fails():
    with pytest.raises(BenchError, match="no summary"):
        logic.parse_case("check locks pass\n", "monitor")


@pytest.mark.parametrize("line", [
    "summary monitor failures=1x checks=42 detect_cycles=3329 false_flags=2",
    "summary monitor failures=1 checks=42 detect_cycles=3.3e3 false_flags=2",
    "summary monitor failures=1 checks=42 detect_cycles=3329",
    "summary monitor failures=-1 checks=42 detect_cycles=3329 false_flags=2",
])
def test_garbled_number_fails(line):
    with pytest.raises(BenchError, match="garbled"):
        logic.parse_case(f"check locks pass\n{line}\n", "monitor")


def test_two_summaries_fail():
    with pytest.raises(BenchError, match="2 summary"):
        logic.parse_case(GOOD + GOOD, "monitor")


def test_other_case_fails():
    with pytest.raises(BenchError, match="case monitor"):
        logic.parse_case(GOOD, "lock")


def test_unlisted_miss_fails():
    text = GOOD.replace("failures=1", "failures=2")
    with pytest.raises(BenchError, match="lists 1"):
        logic.parse_case(text, "monitor")


def test_no_checks_fails():
    text = "summary lock failures=0 checks=0 detect_cycles=-1 false_flags=0\n"
    with pytest.raises(BenchError, match="no checks"):
        logic.parse_case(text, "lock")


# ------------------------------------------------------------ combined ---

def case(failures, detect, flags):
    return {"failures": failures, "checks": 5, "detect": detect, "flags": flags, "misses": []}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_detection_in_either_order(order):
    cases = [case(1, 3329, 0), case(2, 1537, 3)]
    results = {f"case{i}": cases[i] for i in order}
    totals = logic.combine(results)
    assert totals == {"failures": 3, "detect": 3329, "flags": 3}


def test_detection_missing_fails():
    with pytest.raises(BenchError, match="detection"):
        logic.combine({"lock": case(0, -1, 0)})


def test_reset_summary():
    text = "summary reset samples=10077 unknown_outputs=3\n"
    assert logic.parse_reset(text) == 3
    with pytest.raises(BenchError):
        logic.parse_reset("summary reset samples=10077 unknown_outputs=\n")
    with pytest.raises(BenchError):
        logic.parse_reset("summary reset samples=0 unknown_outputs=0\n")


# ----------------------------------------------------------------- tools ---

def test_crash_exit_code_fails(tmp_path):
    with pytest.raises(BenchError, match="exited with 3"):
        logic.run([sys.executable, "-c", "print('summary'); raise SystemExit(3)"], tmp_path)


def test_vvp_error_fails(tmp_path):
    with pytest.raises(BenchError, match="reported an error"):
        logic.run([sys.executable, "-c", "print('VVP ERROR: bad operand')"], tmp_path)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot run"):
        logic.run(["no-such-simulator"], tmp_path)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog"):
        logic.compile_bench("tb_reset", logic.rtl_sources(), tmp_path)


def test_main_fails_without_summary(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "reset", lambda folder: logic.parse_reset("no summary\n"))
    assert logic.main(["logic.py", "reset"]) == 1


def test_main_rejects_unknown_bench():
    assert logic.main(["logic.py", "nobench"]) == 2


# ----------------------------------------------------------- reset test ---

def reset_count(folder, sources):
    program = logic.compile_bench("tb_reset", sources, str(folder))
    return logic.parse_reset(logic.run(["vvp", "-n", program], str(folder)))


def test_reset_test_clean_logic(tmp_path):
    assert reset_count(tmp_path, logic.rtl_sources()) == 0


def test_reset_test_counts_an_unreset_output(tmp_path):
    sources = []
    for path in logic.rtl_sources():
        text = open(path).read()
        if path.endswith("grillquad_registers.sv"):
            assert "      rdata <= '0;\n" in text
            text = text.replace("      rdata <= '0;\n", "      rdata <= rdata;\n")
        copy = tmp_path / os.path.basename(path)
        copy.write_text(text)
        sources.append(str(copy))
    assert reset_count(tmp_path, sources) == 1

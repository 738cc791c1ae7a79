# ----------------------------------------------------------------------------
# decks.py    bench measurements run against known case decks
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest


def measurement(bench):
    """The .control section of a bench deck, as the bench runs it."""
    text = open(bench).read()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def param(name, value):
    return f".param {name} = {value}"


def run(tmp_path, case, bench, lines=(), drop=(), swap=(), whole_name=False):
    """Run the bench's measurement on a case deck after editing its lines."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = open(case).read()
    for old, new in swap:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    for line in lines:
        name = line.split("=")[0].split()[1]
        text, count = re.subn(rf"^\.param {name}\s+=.*$", line, text, flags=re.M)
        assert count == 1, name
    ending = r"\s.*\n" if whole_name else r".*\n(\+.*\n)*"
    for prefix in drop:
        text, count = re.subn(rf"^{re.escape(prefix)}{ending}", "", text, flags=re.M)
        assert count == 1, prefix
    deck = tmp_path / "deck.sp"
    deck.write_text(text + "\n" + measurement(bench) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True,
                            text=True, cwd=tmp_path, timeout=600)
    return result.stdout + result.stderr


def figure(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, flags=re.M)
    assert found, f"{name} not printed"
    return float(found[-1])


def figures(output):
    """Every "name = number" line of a run, the last of each name."""
    found = {}
    for line in output.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and re.fullmatch(r"[a-z0-9_]+", parts[0].strip()):
            found[parts[0].strip()] = float(parts[1])
    return found

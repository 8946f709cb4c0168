"""Offset search of the comparator benches on a behavioural comparator"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from aresma import model_parameters  # noqa: E402

SUPPLY = 1.2
WINDOW = 0.1
STEPS = 12
FIRST_WIDTH = 0.6
SECOND_WIDTH = 0.8

# A quarter step tells the search's grid points apart at printed precision
TOLERANCE = WINDOW / 2 ** STEPS / 2

# Two compares per 8 ns, each with its own offset, and a longer second pulse,
# so that between the two offsets the integrated score follows the second.
TOY = """* behavioural comparator, compare timer and capacitor
.subckt comparator inp inn clkc outp outn vdd vss
bplus outp vss v = ((time > 2n) && (time < 2.6n) && (v(inp, inn) > {first})) || ((time > 6n) && (time < 6.8n) && (v(inp, inn) > {second})) ? {supply} : 0
bminus outn vss v = ((time > 2n) && (time < 2.6n) && (v(inp, inn) <= {first})) || ((time > 6n) && (time < 6.8n) && (v(inp, inn) <= {second})) ? {supply} : 0
rlatp latp vss 1k
rlatn latn vss 1k
.ends comparator
.subckt compare_timer outp outn en ready clkc vdd vss
vclock clkc vss pulse(0 {supply} 1.5n 50p 50p 0.8n 4n)
rready ready vss 1k
.ends compare_timer
.subckt cap_cmim plus minus w=1u l=1u
cplate plus minus 1p
.ends cap_cmim
"""


def reference(first, second):
    """Bisection on the full score, as the benches judged before the early stops."""
    low, high = -WINDOW, WINDOW
    for _ in range(STEPS):
        middle = (low + high) / 2
        score = FIRST_WIDTH * (1 if middle > first else -1) + SECOND_WIDTH * (1 if middle > second else -1)
        if score > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def toy_file(folder, first, second):
    path = folder / "toy.spice"
    path.write_text(TOY.format(first=first, second=second, supply=SUPPLY))
    return path


def run(folder, text):
    (folder / "search.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def bench_deck(folder, first, second):
    toy = toy_file(folder, first, second)
    text = (ROOT / "benches/comparator_offset.spice").read_text()
    text = text.replace(".include sources.spice", f'.param vdd={SUPPLY}\n.include "{ROOT}/benches/sources.spice"')
    text = text.replace(".include ../circuits/comparator.spice", f'.include "{toy}"')
    return text.replace(".include ../circuits/compare_timer.spice", "")


def model_deck(folder, first, second):
    toy = toy_file(folder, first, second)
    includes = f'.param vdd={SUPPLY}\n.include "{ROOT}/benches/sources.spice"\n.include "{toy}"'
    return model_parameters.COMPARATOR.format(includes=includes, vdd=SUPPLY, window=WINDOW, steps=STEPS,
                                              levels="0.45 0.02")


def figure(log, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)", log, re.M)
    assert match, f"{name} missing from the log"
    return float(match[1])


# Offsets off the search grid; the second compare sits above, below or on the first
CASES = [(1.01e-3, 1.27e-3), (1.27e-3, 1.01e-3), (-3.33e-3, -3.33e-3)]


@pytest.mark.parametrize("first, second", CASES)
def test_bench_search_matches_the_full_score(tmp_path, first, second):
    print(f"comparator_offset deck, offsets {first} and {second} V")
    code, log = run(tmp_path, bench_deck(tmp_path, first, second))
    assert code == 0, log[-2000:]
    expected = 1e3 * reference(first, second)
    assert figure(log, "offset_045_mv") == pytest.approx(expected, abs=1e3 * TOLERANCE)
    assert figure(log, "offset_002_mv") == pytest.approx(expected, abs=1e3 * TOLERANCE)
    assert figure(log, "shift_mv") == pytest.approx(0, abs=1e3 * TOLERANCE)


@pytest.mark.parametrize("first, second", CASES)
def test_model_search_matches_the_full_score(tmp_path, first, second):
    print(f"model comparator deck, offsets {first} and {second} V")
    code, log = run(tmp_path, model_deck(tmp_path, first, second))
    assert code == 0, log[-2000:]
    for level in ("0.45", "0.02"):
        assert figure(log, f"offset_at_{level}") == pytest.approx(reference(first, second), abs=TOLERANCE)


# The cases above must exercise the edge checks: there the first decision
# alone gives another offset.
def test_cases_separate_the_two_compares():
    assert reference(1.01e-3, 1.27e-3) != reference(1.01e-3, 1.01e-3)
    assert reference(1.27e-3, 1.01e-3) != reference(1.27e-3, 1.27e-3)


def test_offset_outside_the_window_fails(tmp_path):
    print("comparator_offset deck, offset beyond the window")
    code, log = run(tmp_path, bench_deck(tmp_path, 0.15, 0.15))
    assert code != 0
    assert "outside the search window" in log
    assert "offset_045_mv =" not in log

"""Record decoding tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from aresma import records  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# Crossings of a ramp sampled every 10 ps, one rising and one falling
def test_crossings_in_both_directions():
    time = np.arange(0, 2e-9, 10e-12)
    signal = np.interp(time, [0, 0.2e-9, 0.6e-9, 1.0e-9, 1.6e-9], [0, 0, 1.2, 1.2, 0])
    rises = records.crossings(time, signal, 0.6, "rise")
    falls = records.crossings(time, signal, 0.6, "fall")
    print(f"rises {rises}, falls {falls}")
    assert rises == pytest.approx([0.4e-9], abs=1e-12)
    assert falls == pytest.approx([1.3e-9], abs=1e-12)
    with pytest.raises(ValueError, match="rise or fall"):
        records.crossings(time, signal, 0.6, "up")


def test_crossing_between_samples_is_interpolated():
    time = np.array([0.0, 100e-12, 200e-12])
    signal = np.array([0.0, 0.3, 1.2])
    assert records.crossings(time, signal, 0.6, "rise") == pytest.approx([133.333e-12], abs=1e-12)


# Codes on a known table: 772 and 35 are not palindromes in ten bits
def test_codes_of_known_table():
    columns = records.read_wrdata(CASES / "eoc_two_codes.txt")
    codes = records.codes_at_eoc(columns, 0.6)
    print(f"decoded {codes}")
    assert list(codes) == [772, 35]


def test_truncated_table(tmp_path):
    lines = (CASES / "eoc_two_codes.txt").read_text().splitlines(keepends=True)

    # A table cut after the second eoc decodes one code only
    shorter = tmp_path / "shorter.txt"
    shorter.write_text("".join(lines[:8]))
    assert list(records.codes_at_eoc(records.read_wrdata(shorter), 0.6)) == [772]

    # A table cut inside a row is refused
    cut = tmp_path / "cut.txt"
    cut.write_text("".join(lines[:5]) + " ".join(lines[5].split()[:4]) + "\n")
    with pytest.raises(ValueError, match="columns"):
        records.read_wrdata(cut)

    headless = tmp_path / "headless.txt"
    headless.write_text("".join(lines[1:]))
    with pytest.raises(ValueError, match="names no columns"):
        records.read_wrdata(headless)


# A positive input decodes at or above mid-scale
# The case is cut from the loop_time record at ff_cold (schematic, 20 ps step
# cap), every eighth point from 3 ns before to 6 ns after the eoc of the first
# kept conversion, whose input is +0.5 LSB.
def test_positive_dc_sample_from_the_whole_circuit():
    columns = records.read_wrdata(CASES / "loop_positive_half_lsb.txt")
    codes = records.codes_at_eoc(columns, 0.66)
    print(f"decoded {codes}")
    assert codes.size == 1
    assert codes[0] >= 512

"""Spectrum, sine-fit and histogram tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from aresma import spectrum  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
IDEAL_SNDR_DB = 6.02 * 10 + 1.76


def quantize(values, bits=10):
    levels = 1 << bits
    return np.clip(np.floor((values + 1) / 2 * levels), 0, levels - 1)


def sine(length, cycles, amplitude=1.0, phase=0.3, offset=0.0):
    return offset + amplitude * np.sin(2 * math.pi * cycles * np.arange(length) / length + phase)


# Ideal quantizer: within 0.3 dB over phase and -0.1 to 0 dBFS
@pytest.mark.parametrize("phase", [0.0, 0.7, 2.1])
@pytest.mark.parametrize("amplitude", [0.99999, 0.99])
def test_ideal_ten_bit_sine(phase, amplitude):
    codes = quantize(sine(4096, 1951, amplitude, phase))
    print(f"ideal sine, amplitude {amplitude}, phase {phase}")
    assert spectrum.sndr_db(codes, 1951) == pytest.approx(IDEAL_SNDR_DB + 20 * math.log10(amplitude), abs=0.3)


def test_factor_two_in_amplitude_shows():
    full = spectrum.sndr_db(quantize(sine(4096, 1951)), 1951)
    half = spectrum.sndr_db(quantize(sine(4096, 1951, 0.5)), 1951)
    assert full - half == pytest.approx(6.02, abs=0.4)


def test_swapped_inputs_keep_sndr_and_sfdr():
    straight = quantize(sine(4096, 1951, 0.98))
    swapped = 1023 - straight
    assert spectrum.sndr_db(swapped, 1951) == pytest.approx(spectrum.sndr_db(straight, 1951), abs=1e-9)
    assert spectrum.sfdr_db(swapped, 1951) == pytest.approx(spectrum.sfdr_db(straight, 1951), abs=1e-9)


def test_known_third_harmonic():
    values = sine(128, 61) + 10 ** (-70 / 20) * sine(128, 3 * 61, phase=1.0)
    assert spectrum.thd_dbc(values, 61) == pytest.approx(-70, abs=0.01)
    assert spectrum.sfdr_db(values, 61) == pytest.approx(70, abs=0.01)


def test_sfdr_picks_largest_spur_in_both_orders():
    low_first = sine(128, 61) + 1e-3 * sine(128, 5) + 1e-2 * sine(128, 17)
    high_first = sine(128, 61) + 1e-2 * sine(128, 5) + 1e-3 * sine(128, 17)
    assert spectrum.sfdr_db(low_first, 61) == pytest.approx(40, abs=0.01)
    assert spectrum.sfdr_db(high_first, 61) == pytest.approx(40, abs=0.01)


def test_non_coprime_record_fails():
    with pytest.raises(ValueError, match="coprime"):
        spectrum.sndr_db(sine(64, 30.0), 30)
    with pytest.raises(ValueError, match="coherent"):
        spectrum.sndr_db(sine(64, 30.5), 30.5)


# The specification's record: 1952 cycles in 4096 points, accepted only by the option
@pytest.mark.parametrize("phase", [0.0, 0.7, 2.1])
@pytest.mark.parametrize("amplitude", [0.99999, 0.944])
def test_locked_record_of_ideal_quantizer(phase, amplitude):
    codes = quantize(sine(4096, 1952, amplitude, phase))
    sndr = spectrum.sndr_db(codes, 1952, locked_record=True)
    print(f"locked record, amplitude {amplitude}, phase {phase}: {sndr:.2f} dB")
    assert sndr == pytest.approx(IDEAL_SNDR_DB + 20 * math.log10(amplitude), abs=1.0)


def test_locked_record_needs_the_option():
    codes = quantize(sine(4096, 1952, 0.99))
    with pytest.raises(ValueError, match="coprime"):
        spectrum.sndr_db(codes, 1952)


def test_locked_option_still_refuses_other_shared_factors():
    codes = quantize(sine(4096, 1950, 0.99))
    with pytest.raises(ValueError, match="coprime"):
        spectrum.sndr_db(codes, 1950, locked_record=True)
    with pytest.raises(ValueError, match="coprime"):
        spectrum.sndr_db(quantize(sine(2048, 976, 0.99)), 976, locked_record=True)


def test_sine_fit_of_ideal_quantizer():
    codes = quantize(sine(4096, 1951, 0.99999))
    assert spectrum.sine_fit_sinad_db(codes, 1951) == pytest.approx(IDEAL_SNDR_DB, abs=0.3)


def test_sine_fit_of_short_record():
    values = sine(32, 15, 0.9) + 0.009 * sine(32, 7, phase=0.1)
    # 0.9 against 0.009 in rms is 40 dB
    assert spectrum.sine_fit_sinad_db(values, 15) == pytest.approx(40, abs=0.01)


def test_histogram_of_ideal_quantizer_is_flat():
    length, cycles = 1 << 20, 104729
    codes = quantize(sine(length, cycles, 1.01))
    dnl, inl = spectrum.histogram_linearity(codes)
    print(f"ideal histogram: dnl {np.abs(dnl).max():.3f}, inl {np.abs(inl).max():.3f}")
    assert np.abs(dnl).max() < 0.05
    assert np.abs(inl).max() < 0.05


def test_histogram_finds_missing_code_in_both_orders():
    length, cycles = 1 << 20, 104729
    codes = quantize(sine(length, cycles, 1.01))
    codes[codes == 300] = 301
    dnl, _ = spectrum.histogram_linearity(codes)
    assert dnl[300 - 1] == pytest.approx(-1, abs=0.01)
    assert dnl[301 - 1] == pytest.approx(1, abs=0.05)
    mirrored, _ = spectrum.histogram_linearity(1023 - codes)
    assert mirrored[1023 - 300 - 1] == pytest.approx(-1, abs=0.01)


def test_truncated_file_fails(tmp_path):
    source = CASES / "codes_short_sine.txt"
    whole = spectrum.read_record(source, expected=32)
    assert whole.size == 32
    cut = tmp_path / "cut.txt"
    cut.write_text("".join(source.read_text().splitlines(keepends=True)[:20]))
    with pytest.raises(ValueError, match="not 32"):
        spectrum.read_record(cut, expected=32)


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("512\n513\nxx7\n")
    with pytest.raises(ValueError, match="not a number"):
        spectrum.read_record(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("# no samples\n")
    with pytest.raises(ValueError, match="no samples"):
        spectrum.read_record(empty)
    with pytest.raises(ValueError, match="finite"):
        spectrum.sndr_db([1.0, math.nan] * 8, 3)


# End points of a histogram with a known input: a quantizer with a gain of
# 1.02 and 3 codes added reaches its end codes 2 % early, and needs 3/1.02 LSB
# less input at every transition.
def gain_and_offset_codes(gain, added, amplitude=1.1):
    length, cycles = 1 << 17, 13001
    levels = sine(length, cycles, amplitude) * gain * 512 + 512 + added
    return np.clip(np.floor(levels), 0, 1023)


def test_end_points_give_gain_and_offset():
    codes = gain_and_offset_codes(1.02, 3)
    transitions = spectrum.histogram_transitions(codes, 1.1)
    offset, span = spectrum.end_point_errors(transitions, 1 / 512)
    print(f"gain 1.02, 3 codes added: offset {offset:.3f} LSB, span {span:.2f} LSB")
    assert offset == pytest.approx(-3 / 1.02, abs=0.05)
    assert span == pytest.approx(1022 / 1.02 - 1022, abs=0.2)
    assert transitions[511] == pytest.approx(-3 / 1.02 / 512, abs=0.05 / 512)


def test_end_points_of_ideal_quantizer_and_swapped_sign():
    ideal = spectrum.end_point_errors(spectrum.histogram_transitions(gain_and_offset_codes(1.0, 0), 1.1), 1 / 512)
    assert ideal == pytest.approx((0, 0), abs=0.05)
    offset, _ = spectrum.end_point_errors(spectrum.histogram_transitions(gain_and_offset_codes(1.0, -3), 1.1), 1 / 512)
    assert offset == pytest.approx(3, abs=0.05)


def test_end_points_refuse_bad_inputs():
    codes = gain_and_offset_codes(1.0, 0)
    with pytest.raises(ValueError, match="amplitude"):
        spectrum.histogram_transitions(codes, 0.0)
    with pytest.raises(ValueError, match="end codes"):
        spectrum.histogram_transitions(gain_and_offset_codes(1.0, 0, amplitude=0.9), 0.9)
    with pytest.raises(ValueError, match="finite"):
        spectrum.end_point_errors([0.1, math.nan, 0.3], 1 / 512)
    with pytest.raises(ValueError, match="LSB"):
        spectrum.end_point_errors([0.1, 0.2, 0.3], -1.0)

"""Static transfer and switch-fit tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from aresma import model_parameters, transfer  # noqa: E402

IDEAL = [2.0 ** bit for bit in range(9)]


# Ideal weights give 512 + floor of the input in LSB
def test_ideal_codes():
    inputs = np.array([-511.7, -300.4, -0.6, 0.3, 1.2, 255.5, 510.9])
    expected = 512 + np.floor(inputs)
    assert np.array_equal(transfer.codes(inputs, IDEAL, IDEAL), expected)


def test_ideal_codes_clip_at_the_ends():
    assert list(transfer.codes(np.array([-700.0, 700.0]), IDEAL, IDEAL)) == [0, 1023]


def test_ideal_weights_have_no_inl():
    assert transfer.inl_rms(IDEAL, IDEAL) < 1e-9


# An MSB 2 LSB heavy on both sides moves every transition above mid-scale up
# by 2 and every one below down by 2. A step of 4 LSB across the middle leaves
# an rms of 4/4 LSB about its least-squares line.
def test_heavy_msb_gives_a_mid_scale_step():
    heavy = IDEAL[:8] + [258.0]
    assert transfer.inl_rms(heavy, heavy) == pytest.approx(1.0, rel=0.02)


def test_one_heavy_side_gives_half_the_step():
    heavy = IDEAL[:8] + [258.0]
    assert transfer.inl_rms(heavy, IDEAL) == pytest.approx(0.5, rel=0.02)
    assert transfer.inl_rms(IDEAL, heavy) == pytest.approx(0.5, rel=0.02)


def test_wrong_weight_count_fails():
    with pytest.raises(ValueError):
        transfer.inl_rms(IDEAL[:8], IDEAL)


# A light MSB misses codes: a step of -12 LSB across the middle
def test_light_msb_gives_a_negative_step():
    light = IDEAL[:8] + [250.0]
    assert transfer.inl_rms(light, light) == pytest.approx(3.0, rel=0.02)


def test_garbled_weight_fails():
    with pytest.raises(ValueError):
        transfer.inl_rms(IDEAL[:8] + [float("nan")], IDEAL)


# Switch fit on held samples of the test tone with a known answer
def held_samples(aperture, gain, cube, offset=0.0):
    omega = 2 * math.pi * model_parameters.TONE
    times = 5e-9 + 100e-9 * np.arange(1, 13)
    source = model_parameters.TONE_AMPLITUDE * np.sin(omega * (times + aperture))
    return times, offset + gain * source + cube * source ** 3


@pytest.mark.parametrize("aperture", [-0.3e-9, 0.0, 0.2e-9, 0.6e-9])
def test_fit_recovers_aperture_gain_and_cube(aperture):
    times, held = held_samples(aperture, 0.985, -0.004, offset=1e-3)
    found, (offset, gain, square, cube), residual, _ = model_parameters._fit_held(times, held, held * 0 + 0.45)
    assert found == pytest.approx(aperture, abs=2e-12)
    assert gain == pytest.approx(0.985, rel=1e-4)
    assert cube == pytest.approx(-0.004, abs=1e-5)
    assert offset == pytest.approx(1e-3, abs=1e-6)
    assert abs(square) < 1e-6
    assert residual < 1e-6


def test_fit_reports_the_common_mode_shift():
    times, held = held_samples(0.1e-9, 1.0, 0.0)
    assert model_parameters._fit_held(times, held, np.full(times.size, 0.447))[3] == pytest.approx(-0.003)


# Top-plate figures: 2 % on the p side and 1.75 % on the n side of a 3.24 pF array
def test_top_plate_figures_of_each_side():
    unit = 3.24e-12 / 512
    figures = model_parameters.top_plate_figures(511 / 1.02, 511 / 1.0175, unit)
    print(f"top plate: cp_p {figures['cp_p_ff']:.2f} fF, cp_n {figures['cp_n_ff']:.2f} fF")
    assert figures["cp_p_ff"] == pytest.approx(64.8, rel=1e-6)
    assert figures["cp_n_ff"] == pytest.approx(56.7, rel=1e-6)
    assert figures["cp_p_minus_n_ff"] == pytest.approx(8.1, rel=1e-6)
    assert figures["cp_difference_ff"] == pytest.approx(8.1, rel=1e-6)
    assert figures["cp_over_ct_pct"] == pytest.approx(1.875, rel=1e-6)
    assert figures["full_scale_vpp"] == pytest.approx(1.8 / 1.01875, rel=1e-6)


def test_top_plate_difference_keeps_its_size_when_the_sides_swap():
    unit = 3.24e-12 / 512
    swapped = model_parameters.top_plate_figures(511 / 1.0175, 511 / 1.02, unit)
    assert swapped["cp_p_minus_n_ff"] == pytest.approx(-8.1, rel=1e-6)
    assert swapped["cp_difference_ff"] == pytest.approx(8.1, rel=1e-6)


def test_top_plate_figures_refuse_a_missing_side():
    with pytest.raises(ValueError):
        model_parameters.top_plate_figures(0.0, 511.0, 3.24e-12 / 512)
    with pytest.raises(ValueError):
        model_parameters.top_plate_figures(511.0, 511.0, 0.0)

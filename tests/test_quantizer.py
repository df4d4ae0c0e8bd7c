"""Quantizer measurement code"""

import numpy as np
import pytest

from lullwake import quantizer
from lullwake.signals import MeasurementError


def ramp_decisions(true_thresholds, start=-0.27, step=0.006, count=89):
    levels = start + step * np.arange(count)
    bits = levels[:, None] > np.asarray(true_thresholds)[None, :]
    return levels, bits


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert quantizer.crossings(time, values, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert quantizer.crossings(time, values, 0.25, "fall") == pytest.approx([1.75, 3.75])
    assert quantizer.crossings(time, values, 0.25, "either", start=1.0, stop=3.0) == pytest.approx([1.75, 2.25])


def test_crossings_refuse_garbled_records():
    with pytest.raises(MeasurementError):
        quantizer.crossings([0.0, 1.0], [0.0, np.nan], 0.5, "rise")
    with pytest.raises(MeasurementError):
        quantizer.crossings([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5, "rise")
    with pytest.raises(MeasurementError):
        quantizer.crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.5, "rise")
    with pytest.raises(MeasurementError):
        quantizer.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_first_crossing_missing_fails():
    with pytest.raises(MeasurementError):
        quantizer.first_crossing([0.0, 1.0], [0.0, 0.1], 0.5, "rise", 0.0)


def test_thresholds_on_design_read_zero_error():
    design = np.array(quantizer.DESIGN_THRESHOLDS)
    levels, bits = ramp_decisions(design + 0.0031)
    estimates, errors, bracketed = quantizer.thresholds(levels, bits)
    assert bracketed.all()
    assert np.max(np.abs(estimates - design - 0.0031)) <= 0.003
    assert np.max(errors) <= 0.0031 + 0.003


def test_thresholds_see_scale_and_sign():
    design = np.array(quantizer.DESIGN_THRESHOLDS)
    levels, bits = ramp_decisions(design * 2.5, start=-0.7, count=240)
    estimates, errors, _ = quantizer.thresholds(levels, bits)
    assert estimates[0] == pytest.approx(-0.5625, abs=0.003)
    assert estimates[6] == pytest.approx(0.5625, abs=0.003)
    assert errors[6] == pytest.approx(0.3375, abs=0.003)
    assert errors[3] == pytest.approx(0.0, abs=0.003)


def test_thresholds_pick_the_bit_in_either_order():
    design = np.array(quantizer.DESIGN_THRESHOLDS)
    for bit, other in ((1, 5), (5, 1)):
        shifted = design.copy()
        shifted[bit] += 0.012
        shifted[other] -= 0.004
        levels, bits = ramp_decisions(shifted)
        _, errors, _ = quantizer.thresholds(levels, bits)
        assert int(np.argmax(errors)) == bit
        assert errors[bit] == pytest.approx(0.012, abs=0.003)


def test_thresholds_disagreeing_decisions_take_the_overlap():
    levels = np.array([-0.010, -0.004, 0.002, 0.008])
    bits = np.zeros((4, 7), dtype=bool)
    bits[:, :3] = True
    bits[1, 3] = True
    bits[2:, 3] = [False, True]
    estimates, _, bracketed = quantizer.thresholds(levels, bits)
    assert bracketed[3]
    assert estimates[3] == pytest.approx(-0.001, abs=1e-12)


def test_thresholds_unswept_bit_is_a_bound():
    levels, bits = ramp_decisions(np.array(quantizer.DESIGN_THRESHOLDS) + [0, 0, 0, 0, 0, 0, 0.2])
    estimates, errors, bracketed = quantizer.thresholds(levels, bits)
    assert not bracketed[6]
    assert estimates[6] == pytest.approx(levels.max())
    assert errors[6] == pytest.approx(levels.max() - 0.225)


def test_thresholds_refuse_wrong_shapes():
    with pytest.raises(MeasurementError):
        quantizer.thresholds(np.zeros(5), np.zeros((5, 6)))
    with pytest.raises(MeasurementError):
        quantizer.thresholds(np.zeros(5), np.zeros((4, 7)))
    with pytest.raises(MeasurementError):
        quantizer.thresholds(np.array([0.0, np.nan]), np.zeros((2, 7)))


def test_bracket_width_sign():
    levels, bits = ramp_decisions(quantizer.DESIGN_THRESHOLDS)
    assert quantizer.bracket_width(levels, bits, 3) == pytest.approx(0.006, abs=1e-9)
    with pytest.raises(MeasurementError):
        quantizer.bracket_width(levels, np.zeros_like(bits), 3)


def test_kickback_ignores_a_ramp_and_finds_a_dip():
    time = np.linspace(0, 100e-9, 10001)
    values = 0.6 + 1e6 * time
    assert quantizer.kickback(time, values, [40e-9, 60e-9]) == pytest.approx(0.0, abs=1e-9)
    dip = values - 0.02 * np.exp(-((time - 61e-9) / 0.3e-9) ** 2)
    assert quantizer.kickback(time, dip, [40e-9, 60e-9]) == pytest.approx(0.02, rel=1e-3)
    small = values - 0.005 * np.exp(-((time - 41e-9) / 0.3e-9) ** 2)
    assert quantizer.kickback(time, np.minimum(dip, small), [60e-9, 40e-9]) == pytest.approx(0.02, rel=1e-3)


def test_kickback_needs_edges_with_room():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        quantizer.kickback(time, time, [])
    with pytest.raises(MeasurementError):
        quantizer.kickback(time, time, [98e-9])


def test_delay_of_a_shifted_ramp():
    time = np.linspace(0, 50e-9, 5001)
    source = 0.1 - 0.01e9 * (time - 10e-9)
    target = 2.5 * (0.1 - 0.01e9 * (time - 11.2e-9))
    assert quantizer.delay(time, source, target, 5e-9, "fall") == pytest.approx(1.2e-9, abs=1e-12)
    with pytest.raises(MeasurementError):
        quantizer.delay(time, source, target, 5e-9, "rise")

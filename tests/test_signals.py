"""Measurement code"""

import math

import numpy as np
import pytest

from lullwake import signals
from lullwake.signals import MeasurementError

CYCLES = 0.01


def tone(amplitude, phase=0.3, offset=0.0, count=300):
    n = np.arange(count)
    return amplitude * np.cos(2 * math.pi * CYCLES * n + phase) + offset


def test_sine_fit_known_amplitude():
    amplitude, phase, offset = signals.sine_fit(tone(0.5, offset=0.02), CYCLES)
    assert amplitude == pytest.approx(0.5, abs=1e-9)
    assert phase == pytest.approx(0.3, abs=1e-9)
    assert offset == pytest.approx(0.02, abs=1e-9)


def test_sine_fit_tells_half_from_whole():
    half, _, _ = signals.sine_fit(tone(0.25), CYCLES)
    assert signals.dbfs(half) == pytest.approx(-12.04, abs=0.01)
    assert signals.dbfs(signals.sine_fit(tone(0.5), CYCLES)[0]) == pytest.approx(-6.02, abs=0.01)


def test_sine_fit_sees_sign():
    _, positive, _ = signals.sine_fit(tone(0.5, phase=0.0), CYCLES)
    _, negative, _ = signals.sine_fit(-tone(0.5, phase=0.0), CYCLES)
    assert positive == pytest.approx(0.0, abs=1e-9)
    assert abs(negative) == pytest.approx(math.pi, abs=1e-9)


def test_sine_fit_of_quantized_tone():
    # Round a -6 dBFS tone to the output levels after a seeded uniform dither of one step
    exact = tone(0.5, count=300)
    dither = np.random.default_rng(1).uniform(-0.5, 0.5, exact.size)
    codes = np.round((exact * 7 + 7) / 2 + dither) * 2 / 7 - 1
    amplitude, _, _ = signals.sine_fit(codes, CYCLES)
    assert signals.dbfs(amplitude) == pytest.approx(-6.02, abs=0.2)


def test_sine_fit_refuses_garbage():
    with pytest.raises(MeasurementError):
        signals.sine_fit([0.1, float("nan"), 0.2, 0.3, 0.4], CYCLES)
    with pytest.raises(MeasurementError):
        signals.sine_fit([], CYCLES)
    with pytest.raises(MeasurementError):
        signals.sine_fit(tone(0.5), 0.7)


def test_code_value_ends_and_middle():
    assert signals.code_value(0) == -1
    assert signals.code_value(7) == 1
    assert signals.code_value(4) == pytest.approx(1 / 7)
    with pytest.raises(MeasurementError):
        signals.code_value(8)


def test_thermometer_count_reads_levels():
    vdd = 1.2
    table = np.array([[vdd] * 3 + [0.0] * 4, [vdd] * 7, [0.0] * 7])
    assert list(signals.thermometer_count(table, vdd)) == [3, 7, 0]


def test_thermometer_refuses_undecided_and_wrong_width():
    vdd = 1.2
    with pytest.raises(MeasurementError, match="d2"):
        signals.thermometer_count(np.array([[vdd, vdd, 0.6, 0, 0, 0, 0]]), vdd)
    with pytest.raises(MeasurementError):
        signals.thermometer_count(np.zeros((3, 6)), vdd)


def test_moving_mean_of_step():
    values = np.r_[np.zeros(64), np.ones(64)]
    means = signals.moving_mean(values, 64)
    assert means[0] == 0
    assert means[-1] == 1
    assert means[32] == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        signals.moving_mean(np.ones(10), 64)


def test_worst_deviation_in_both_orders():
    assert signals.worst_deviation([0.5, 0.52, 0.49], 0.5) == (pytest.approx(0.02), 1)
    assert signals.worst_deviation([0.49, 0.52, 0.5][::-1], 0.5) == (pytest.approx(0.02), 1)
    assert signals.worst_deviation([0.47, 0.52], 0.5) == (pytest.approx(0.03), 0)
    assert signals.worst_deviation([0.52, 0.47], 0.5) == (pytest.approx(0.03), 1)


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 0.0])
    assert list(signals.sample(time, values, [0.5, 1.5])) == [0.5, 0.5]
    with pytest.raises(MeasurementError):
        signals.sample(time, values, [2.5])
    with pytest.raises(MeasurementError):
        signals.sample(time[::-1], values, [0.5])

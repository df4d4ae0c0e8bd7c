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


def wake_record(hold, value=0.5, clocks=225, excursions=()):
    """Codes at -1 during a hold, then the value, with (start, count, level) excursions."""
    codes = np.full(clocks, value)
    codes[:hold] = -1.0
    for start, count, level in excursions:
        codes[start:start + count] = level
    instants = 10e-9 + 20e-9 * np.arange(clocks)
    return codes, instants


def test_settle_time_known_answer():
    print("20 clocks held at -1, then exactly half scale: the first clean 64-clock mean ends on clock 83")
    codes, instants = wake_record(20)
    assert signals.settle_time(codes, instants, 0.5, 0.01) == pytest.approx(10e-9 + 20e-9 * 83)
    codes, instants = wake_record(40)
    assert signals.settle_time(codes, instants, 0.5, 0.01) == pytest.approx(10e-9 + 20e-9 * 103)


def test_settle_time_passes_a_mean_that_is_off_by_less_than_the_tolerance():
    print("one -1 in a mean at +0.5 moves it by 1.5/64, beyond 1% but within 3%")
    codes, instants = wake_record(0, excursions=[(10, 1, -1.0)])
    assert signals.settle_time(codes, instants, 0.5, 0.03) == pytest.approx(10e-9 + 20e-9 * 63)
    assert signals.settle_time(codes, instants, 0.5, 0.01) == pytest.approx(10e-9 + 20e-9 * 74)


@pytest.mark.parametrize("levels", [(-1.0, 1.0), (1.0, -1.0)])
def test_settle_time_takes_the_last_excursion_in_both_orders(levels):
    print(f"three clocks at {levels[0]:+.0f}, later three at {levels[1]:+.0f}: the loop settles only after the later")
    codes, instants = wake_record(20, excursions=[(60, 3, levels[0]), (80, 3, levels[1])])

    # A -1 moves a mean at +0.5 by 1.5/64 and a +1 by 0.5/64, so the mean that
    # still holds clock 82 is out for -1 and in for +1
    last = 82 + 64 if levels[1] < 0 else 82 + 63
    assert signals.settle_time(codes, instants, 0.5, 0.01) == pytest.approx(10e-9 + 20e-9 * last)


def test_settle_time_sees_an_offset_of_either_sign():
    codes, instants = wake_record(0, value=0.5 + 0.02)
    with pytest.raises(MeasurementError, match="only 0 means"):
        signals.settle_time(codes, instants, 0.5, 0.01)
    codes, instants = wake_record(0, value=0.5 - 0.02)
    with pytest.raises(MeasurementError, match="only 0 means"):
        signals.settle_time(codes, instants, 0.5, 0.01)
    codes, instants = wake_record(0, value=0.5 - 0.005)
    assert signals.settle_time(codes, instants, 0.5, 0.01) == pytest.approx(10e-9 + 20e-9 * 63)


def test_settle_time_refuses_a_record_that_ends_too_soon():
    codes, instants = wake_record(130, clocks=225)
    with pytest.raises(MeasurementError, match="fewer than 64"):
        signals.settle_time(codes, instants, 0.5, 0.01)
    with pytest.raises(MeasurementError):
        signals.settle_time(codes[:50], instants[:50], 0.5, 0.01)


def test_settle_time_refuses_garbled_input():
    codes, instants = wake_record(20)
    bad = codes.copy()
    bad[100] = float("nan")
    with pytest.raises(MeasurementError):
        signals.settle_time(bad, instants, 0.5, 0.01)
    with pytest.raises(MeasurementError):
        signals.settle_time(codes, instants[::-1], 0.5, 0.01)
    with pytest.raises(MeasurementError):
        signals.settle_time(codes, instants[:-1], 0.5, 0.01)
    with pytest.raises(MeasurementError):
        signals.settle_time(codes, instants, 0.5, 0.0)


def start_up(tau, final=0.6, start=100e-9, stop=1.1e-6, points=20001, overshoot=0.0):
    """A first-order rise to a final level from start, with an optional damped overshoot."""
    time = np.linspace(0.0, stop, points)
    elapsed = np.clip(time - start, 0.0, None)
    values = final * (1 - np.exp(-elapsed / tau)) + overshoot * np.sin(elapsed / tau) * np.exp(-elapsed / tau)
    return time, values


def test_settled_after_known_answer():
    print("a 40 ns rise to 0.6 V is within 10 mV after 40 ns times ln(60)")
    time, values = start_up(40e-9)
    expected = 100e-9 + 40e-9 * math.log(0.6 / 0.01)
    assert signals.settled_after(time, values, 0.6, 0.01, 100e-9) == pytest.approx(expected, rel=1e-3)
    time, values = start_up(80e-9)
    assert signals.settled_after(time, values, 0.6, 0.01, 100e-9) == pytest.approx(100e-9 + 80e-9 * math.log(60),
                                                                                    rel=1e-3)


def test_settled_after_sees_a_fall_and_an_overshoot():
    print("a fall from 1.2 V to 0.6 V and a rise that overshoots settle by the same rule")
    time, values = start_up(40e-9)
    falling = 1.2 - values
    assert signals.settled_after(time, falling, 0.6, 0.01, 100e-9) == pytest.approx(
        100e-9 + 40e-9 * math.log(60), rel=1e-3)
    time, ringing = start_up(40e-9, overshoot=1.0)
    plain = signals.settled_after(*start_up(40e-9), 0.6, 0.01, 100e-9)
    assert signals.settled_after(time, ringing, 0.6, 0.01, 100e-9) > plain + 20e-9


def test_settled_after_refuses_what_has_not_settled_or_is_garbled():
    time, values = start_up(400e-9, stop=600e-9)
    with pytest.raises(MeasurementError, match="end of the record"):
        signals.settled_after(time, values, 0.6, 0.01, 100e-9)
    time, values = start_up(40e-9)
    bad = values.copy()
    bad[5] = float("inf")
    with pytest.raises(MeasurementError):
        signals.settled_after(time, bad, 0.6, 0.01, 100e-9)
    with pytest.raises(MeasurementError):
        signals.settled_after(time[::-1], values, 0.6, 0.01, 100e-9)
    with pytest.raises(MeasurementError):
        signals.settled_after(time, values[:-1], 0.6, 0.01, 100e-9)
    with pytest.raises(MeasurementError):
        signals.settled_after(time, values, 0.6, 0.01, 2e-6)
    with pytest.raises(MeasurementError):
        signals.settled_after(time[:1], values[:1], 0.6, 0.01, 0.0)

"""Loop filter pulse response arithmetic"""

import numpy as np
import pytest

from lullwake import coefficients
from lullwake.signals import MeasurementError

PERIOD = 20e-9
DECISION = 100e-9


def ideal_filter(time, a=1.0, b=2.0, c=0.875, delay=0.5):
    """a/s^2 + b/s + c, s normalized to the clock, driven by a pulse from delay to delay + 1 clocks."""
    t = (time - DECISION) / PERIOD
    start, stop = delay, delay + 1
    inside = (t > start) & (t < stop)
    first = np.clip(t - start, 0, 1)
    second = np.where(t < start, 0, np.where(t < stop, 0.5 * (t - start) ** 2, 0.5 + (t - stop)))
    return c * inside + b * first + a * second


def record(gain=3.0, polarity=-1, drift=0.0):
    """V2 at the latch for a one-unit code step, scaled as the bench sees it."""
    time = np.linspace(0, 240e-9, 24001)
    loop = ideal_filter(time)
    signal = polarity * gain * coefficients.FULL_SCALE * coefficients.UNIT_STEP * loop + 0.01 + drift * time
    return time, signal


def instants():
    return DECISION + PERIOD * np.arange(-1, 6)


def test_ideal_loop_gives_targets():
    print("ideal loop filter, pulse from 0.5T to 1.5T")
    time, signal = record()
    response = coefficients.pulse_response(time, signal, instants(), gain=3.0, polarity=-1)
    assert response == pytest.approx([2, 3, 4, 5, 6], abs=2e-3)
    index, error = coefficients.worst(coefficients.errors(response))
    assert abs(error) < 1e-3


def test_late_pulse_lowers_first_sample():
    # A pulse 0.1T late loses area before the first sample
    time = np.linspace(0, 240e-9, 24001)
    signal = -coefficients.FULL_SCALE * coefficients.UNIT_STEP * ideal_filter(time, delay=0.6)
    response = coefficients.pulse_response(time, signal, instants(), gain=1.0, polarity=-1)
    assert response[0] == pytest.approx(0.875 + 2 * 0.4 + 0.5 * 0.4 ** 2, abs=2e-3)
    assert response[1] == pytest.approx(2 + 0.5 + 0.4, abs=2e-3)


def test_wrong_polarity_reads_negative():
    time, signal = record(polarity=+1)
    response = coefficients.pulse_response(time, signal, instants(), gain=3.0, polarity=-1)
    assert response == pytest.approx([-2, -3, -4, -5, -6], abs=2e-3)
    index, error = coefficients.worst(coefficients.errors(response))
    assert error == pytest.approx(-2.0, abs=1e-3)


def test_gain_off_by_two():
    time, signal = record(gain=3.0)
    response = coefficients.pulse_response(time, signal, instants(), gain=6.0, polarity=-1)
    assert response == pytest.approx([1, 1.5, 2, 2.5, 3], abs=2e-3)
    assert coefficients.errors(response) == pytest.approx([-0.5] * 5, abs=1e-3)


def test_drift_is_removed():
    time, signal = record(drift=2e5)
    response = coefficients.pulse_response(time, signal, instants(), gain=3.0, polarity=-1)
    assert response == pytest.approx([2, 3, 4, 5, 6], abs=2e-3)


def test_worst_keeps_sign_in_both_orders():
    assert coefficients.worst([0.01, -0.03, 0.02]) == (1, -0.03)
    assert coefficients.worst([0.02, -0.03, 0.01][::-1]) == (1, -0.03)
    assert coefficients.worst([0.04, -0.03]) == (0, 0.04)
    assert coefficients.worst([-0.03, 0.04]) == (1, 0.04)


def test_rising_edges_of_a_clock():
    time = np.linspace(0, 100e-9, 10001)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    edges = coefficients.rising_edges(time, clock, 0.6, 30e-9, 3)
    assert edges == pytest.approx([40e-9, 60e-9, 80e-9], abs=2e-11)


def test_too_few_edges_fail():
    time = np.linspace(0, 100e-9, 10001)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    with pytest.raises(MeasurementError):
        coefficients.rising_edges(time, clock, 0.6, 30e-9, 5)


def test_garbled_inputs_fail():
    time, signal = record()
    broken = signal.copy()
    broken[500] = np.nan
    with pytest.raises(MeasurementError):
        coefficients.pulse_response(time, broken, instants(), gain=3.0, polarity=-1)
    with pytest.raises(MeasurementError):
        coefficients.pulse_response(time, signal, instants(), gain=0.0, polarity=-1)
    with pytest.raises(MeasurementError):
        coefficients.pulse_response(time, signal, instants(), gain=3.0, polarity=0)
    with pytest.raises(MeasurementError):
        coefficients.pulse_response(time, signal, instants()[::-1], gain=3.0, polarity=-1)
    with pytest.raises(MeasurementError):
        coefficients.pulse_response(time, signal, instants() + 1e-6, gain=3.0, polarity=-1)
    with pytest.raises(MeasurementError):
        coefficients.errors([2.0, 3.0])

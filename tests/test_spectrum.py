"""Spectral measurement and the ideal loop"""

import math

import numpy as np
import pytest

from lullwake import spectrum
from lullwake.signals import MeasurementError

RATE = 50e6
SIZE = 1024
TONE_BIN = 11


def noisy_tone(amplitude, sigma, size=65536, tone_bin=704, seed=3):
    n = np.arange(size)
    noise = np.random.default_rng(seed).normal(0, sigma, size)
    return amplitude * np.sin(2 * math.pi * tone_bin * n / size + 0.4) + noise


def expected_sndr(amplitude, sigma, band_hz, size=65536):
    last = math.floor(band_hz / RATE * size)
    return 10 * math.log10((amplitude ** 2 / 2) / ((last - 1) * 2 * sigma ** 2 / size))


@pytest.mark.parametrize("window", ["hann", "rectangular"])
def test_white_noise_known_answer(window):
    record = noisy_tone(0.5, 1e-3)
    found = spectrum.sndr_db(record, 704, 750e3, RATE, window)
    assert found == pytest.approx(expected_sndr(0.5, 1e-3, 750e3), abs=0.3)


def test_half_amplitude_reads_six_db_less():
    full = spectrum.sndr_db(noisy_tone(0.5, 1e-3), 704, 750e3, RATE)
    half = spectrum.sndr_db(noisy_tone(0.25, 1e-3), 704, 750e3, RATE)
    assert full - half == pytest.approx(6.02, abs=0.05)


def test_wider_band_holds_more_noise():
    narrow = spectrum.sndr_db(noisy_tone(0.5, 1e-3), 704, 750e3, RATE)
    wide = spectrum.sndr_db(noisy_tone(0.5, 1e-3), 704, 1.5e6, RATE)
    assert narrow - wide == pytest.approx(3.0, abs=0.3)


def test_tone_power_of_a_coherent_sine():
    power = spectrum.power_bins(0.5 * np.sin(2 * math.pi * TONE_BIN * np.arange(SIZE) / SIZE))
    assert power[TONE_BIN] == pytest.approx(0.125, rel=1e-9)
    assert power[TONE_BIN + 1] < 1e-20


def test_spur_sets_the_rectangular_sndr():
    n = np.arange(SIZE)
    record = 0.5 * np.sin(2 * math.pi * TONE_BIN * n / SIZE) + 0.005 * np.sin(2 * math.pi * 5 * n / SIZE)
    assert spectrum.sndr_db(record, TONE_BIN, 750e3, RATE, "rectangular") == pytest.approx(40.0, abs=1e-6)
    # A spur outside the band does not count
    record = 0.5 * np.sin(2 * math.pi * TONE_BIN * n / SIZE) + 0.005 * np.sin(2 * math.pi * 40 * n / SIZE) + 1e-6 * np.sin(2 * math.pi * 3 * n / SIZE)
    assert spectrum.sndr_db(record, TONE_BIN, 750e3, RATE, "rectangular") == pytest.approx(113.98, abs=0.01)


def test_floor_of_white_noise():
    record = noisy_tone(0.5, 1e-3)
    expected = 10 * math.log10((2 * 1e-6 / 65536) / 0.125)
    assert spectrum.floor_dbc(record, 704, 10, 600) == pytest.approx(expected, abs=0.5)


def test_ideal_loop_shapes_its_error_twice():
    tone = spectrum.coherent_tone(1124, TONE_BIN, SIZE, -6)
    codes = spectrum.ideal_loop(tone)
    error = codes - tone
    # The error is the second difference of a quantization error within half a step
    first = np.cumsum(error)
    second = np.cumsum(first)
    assert np.max(np.abs(second)) <= 1 / 7 + 1e-12
    assert set(np.round(codes * 7).astype(int)) <= {-7, -5, -3, -1, 1, 3, 5, 7}


def test_ideal_loop_figures():
    tone = spectrum.coherent_tone(1124, TONE_BIN, SIZE, -6)
    codes = spectrum.ideal_loop(tone)[100:]
    assert spectrum.sndr_db(codes, TONE_BIN, 750e3, RATE) == pytest.approx(73.3, abs=0.2)
    assert spectrum.sndr_db(codes, TONE_BIN, 1.3e6, RATE) == pytest.approx(65.3, abs=0.2)


def test_rectangular_window_leaks_shaped_noise_into_the_band():
    tone = spectrum.coherent_tone(1124, TONE_BIN, SIZE, -6, phase=1.0)
    codes = spectrum.ideal_loop(tone)[100:]
    assert spectrum.sndr_db(codes, TONE_BIN, 750e3, RATE, "rectangular") < 50
    assert spectrum.sndr_db(codes, TONE_BIN, 750e3, RATE, "hann") > 75


def test_quantizer_levels_and_thresholds():
    assert spectrum.quantize(np.array([-2.0, -1.0, -1e-9, 0.0, 1.0, 2.0])) == pytest.approx([-1, -1, -1 / 7, 1 / 7, 1, 1])
    assert spectrum.quantize(np.array([2 / 7 - 1e-9, 2 / 7 + 1e-9])) == pytest.approx([1 / 7, 3 / 7])


def test_garbled_records_fail():
    good = noisy_tone(0.5, 1e-3, size=SIZE, tone_bin=TONE_BIN)
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(np.where(np.arange(SIZE) == 7, np.nan, good), TONE_BIN, 750e3, RATE)
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(good[:8], TONE_BIN, 750e3, RATE)
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(good, 40, 750e3, RATE)
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(good, TONE_BIN, 30e6, RATE)
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(good, TONE_BIN, 750e3, RATE, "flattop")
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(np.zeros(SIZE), TONE_BIN, 750e3, RATE)
    with pytest.raises(MeasurementError):
        spectrum.ideal_loop([0.2, 1.5, 0.1])

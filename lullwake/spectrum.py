"""Coherent-tone spectra and the ideal loop"""

import math

import numpy as np

from .signals import LEVELS, MeasurementError, finite_array


WINDOWS = ("hann", "rectangular")

# Bins on each side of a bin that a window's main lobe spreads a tone into
LOBE = {"hann": 1, "rectangular": 0}


def window_samples(size, window):
    if window == "hann":
        return 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(size) / size)
    if window == "rectangular":
        return np.ones(size)
    raise MeasurementError(f"unknown window '{window}', expected one of {WINDOWS}")


def power_bins(record, window="rectangular"):
    """One-sided power of each bin of a windowed record, in the record's units squared.

    The window is scaled to unit mean, so a coherent sine of amplitude a puts
    a^2 / 2 in its own bin with the rectangular window.
    """
    samples = finite_array(record, "spectrum", minimum=16)
    spectrum = np.fft.rfft(samples * window_samples(samples.size, window)) / samples.size
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    if samples.size % 2 == 0:
        power[-1] /= 2
    return power


def band_bins(size, band_hz, sample_rate):
    """Last bin whose centre lies inside a band from dc, for a record of a given length."""
    if band_hz <= 0 or sample_rate <= 0:
        raise MeasurementError("band and sample rate must be positive")
    last = int(math.floor(band_hz / sample_rate * size + 1e-9))
    if last < 2:
        raise MeasurementError(f"a {band_hz:g} Hz band holds fewer than two bins of a {size}-point record")
    if last > size // 2:
        raise MeasurementError(f"a {band_hz:g} Hz band reaches past half the sample rate")
    return last


def sndr_db(record, tone_bin, band_hz, sample_rate, window="hann"):
    """SNDR of a coherent tone in a band from dc, from a record of whole tone periods.

    The signal is the tone's main lobe. Dc and its lobe are left out, and the
    noise of the other bins in the band is scaled up to every bin of the band
    but the tone's own.

    A rectangular window lets the shaped noise far above the band leak into it
    whenever the record's two ends do not join, because the out-of-band noise
    of a delta-sigma loop is some 60 dB above its in-band noise. Depending on
    where the record starts, the ideal loop then reads anywhere from 47 to
    79 dB in 750 kHz, so the Hann window is the default.
    """
    power = power_bins(record, window)
    last = band_bins(len(record), band_hz, sample_rate)
    lobe = LOBE[window]
    if not 1 + 2 * lobe <= tone_bin - lobe or tone_bin + lobe > last:
        raise MeasurementError(f"tone bin {tone_bin} and its lobe do not fit between dc's lobe and bin {last}")
    signal_bins = range(tone_bin - lobe, tone_bin + lobe + 1)
    noise_bins = [k for k in range(1 + lobe, last + 1) if k not in signal_bins]
    signal = power[list(signal_bins)].sum()
    noise = power[noise_bins].sum() * (last - 1) / len(noise_bins)
    if signal <= 0:
        raise MeasurementError("no power in the tone bin")
    if noise <= 0:
        raise MeasurementError("no noise in the band, so the SNDR is unbounded")
    return 10 * math.log10(signal / noise)


def floor_dbc(record, tone_bin, first_bin, last_bin, window="hann"):
    """Mean power per bin over a span of bins, the tone's lobe excluded, relative to the tone."""
    power = power_bins(record, window)
    lobe = LOBE[window]
    if not 1 <= first_bin <= last_bin < power.size or not lobe < tone_bin < power.size - lobe:
        raise MeasurementError(f"bins {first_bin} to {last_bin} or the tone bin lie outside the spectrum")
    span = [k for k in range(first_bin, last_bin + 1) if abs(k - tone_bin) > lobe]
    if not span:
        raise MeasurementError("the span holds only the tone's lobe")
    signal = power[tone_bin - lobe:tone_bin + lobe + 1].sum()
    return 10 * math.log10(power[span].mean() / signal)


def quantize(value):
    """Nearest of the eight output levels (2k - 7) / 7 of full scale."""
    count = np.clip(np.floor((value * LEVELS + LEVELS) / 2 + 0.5), 0, LEVELS)
    return (2 * count - LEVELS) / LEVELS


def ideal_loop(inputs):
    """Output codes of the ideal loop of noise transfer function (1 - z^-1)^2.

    The loop starts empty, and its eight-level quantizer has thresholds
    halfway between the levels.
    """
    samples = finite_array(inputs, "ideal loop")
    if np.any(np.abs(samples) > 1):
        raise MeasurementError("ideal loop: input beyond full scale")
    codes = np.empty(samples.size)
    last, before = 0.0, 0.0
    for index, value in enumerate(samples):
        level = value - 2 * last + before
        codes[index] = quantize(level)
        last, before = codes[index] - level, last
    return codes


def coherent_tone(clocks, tone_bin, record, dbfs, phase=0.0):
    """Sampled input tone of a given level, tone_bin periods in every record samples."""
    if clocks < 1 or record < 16 or not 0 < tone_bin < record // 2:
        raise MeasurementError("coherent tone: bad length or bin")
    amplitude = 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * math.pi * tone_bin / record * np.arange(clocks) + phase)

"""Charge of each clock against the code sequence"""

import numpy as np

from . import decks
from .signals import MeasurementError, finite_array


def clock_charges(time, current, first_edge, count):
    """Charge of a current in each of count clocks from first_edge on."""
    edges = first_edge + np.arange(count + 1) * decks.CLOCK_PERIOD
    if edges[-1] > time[-1]:
        raise MeasurementError("transient ends before the last clock")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(edges, time, cumulative))


def regress(charges, counts, extra=()):
    """Each clock's charge error in level steps, after the linear response to the last three codes, and the ISI terms' share.

    Returns the residual of the linear fit, what is left once the ISI terms
    join the fit, and each ISI term's coefficient, all in level steps.
    """
    counts = np.asarray(counts, dtype=float)
    if charges.size != counts.size or counts.size < 20:
        raise MeasurementError("ISI fit: need equal records of at least 20 clocks")
    current, last, before = counts[2:], counts[1:-1], counts[:-2]
    step = current - last
    linear = np.column_stack([np.ones(current.size), current, last, before]
                             + [np.asarray(values, dtype=float)[2:] for values in extra])
    target = charges[2:]
    coefficients, *_ = np.linalg.lstsq(linear, target, rcond=None)
    level = coefficients[1] + coefficients[2] + coefficients[3]
    if not np.isfinite(level) or level == 0:
        raise MeasurementError("ISI fit: the charge does not follow the code")
    residual = target - linear @ coefficients
    features = {"|step|": np.abs(step), "step|step|": step * np.abs(step), "(count-3.5)|step|": (current - 3.5) * np.abs(step)}
    basis = np.column_stack([linear] + list(features.values()))
    full, *_ = np.linalg.lstsq(basis, target, rcond=None)
    rest = target - basis @ full
    return residual / level, rest / level, dict(zip(features, full[linear.shape[1]:] / level))


def residual_limit_db(error, tone_amplitude, band_hz, sample_rate):
    """SNDR in a band that an error record alone would leave to a tone, were it added at the input.

    The error is taken through a Hann window, which spreads white noise of
    variance s^2 to 0.75 s^2 / n in each bin, against 2 s^2 / n for the
    rectangular window.
    """
    record = finite_array(error, "residual", minimum=64)
    if tone_amplitude <= 0:
        raise MeasurementError("residual limit: tone amplitude must be positive")
    last = int(np.floor(band_hz / sample_rate * record.size))
    if not 2 <= last <= record.size // 2:
        raise MeasurementError(f"residual limit: a {band_hz:g} Hz band does not fit a {record.size}-point record")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(record.size) / record.size)
    power = 2 * np.abs(np.fft.rfft((record - record.mean()) * window) / record.size) ** 2
    noise = power[1:last + 1].sum() / 0.375
    if noise <= 0:
        raise MeasurementError("residual limit: no error in the band")
    return 10 * np.log10(tone_amplitude ** 2 / 2 / noise)

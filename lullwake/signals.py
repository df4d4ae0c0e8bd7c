"""Output-code arithmetic and tone measurement"""

import math

import numpy as np

LEVELS = 7


class MeasurementError(ValueError):
    """A record that cannot be measured"""


def finite_array(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name}: need a flat record of at least {minimum} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: record holds a non-finite value")
    return array


def thermometer_count(bits, vdd):
    """Ones in each row of a (samples x 7) table of flip-flop output voltages."""
    table = np.asarray(bits, dtype=float)
    if table.ndim != 2 or table.shape[1] != LEVELS:
        raise MeasurementError(f"thermometer: need {LEVELS} columns, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError("thermometer: record holds a non-finite value")
    if vdd <= 0:
        raise MeasurementError("thermometer: supply must be positive")

    # Reject undecided levels instead of rounding them
    high = table > 0.9 * vdd
    low = table < 0.1 * vdd
    undecided = ~(high | low)
    if undecided.any():
        row, column = np.argwhere(undecided)[0]
        raise MeasurementError(f"thermometer: d{column} at sample {row} is {table[row, column]:.3f} V, between 10% and 90% of vdd")
    return high.sum(axis=1)


def code_value(count):
    """Full-scale value of a thermometer count: 0 gives -1, 7 gives +1."""
    counts = np.asarray(count)
    if np.any(counts < 0) or np.any(counts > LEVELS):
        raise MeasurementError("code value: count outside 0 to 7")
    return (2.0 * counts - LEVELS) / LEVELS


def sine_fit(samples, cycles_per_sample):
    """Three-parameter least-squares sine fit at a known frequency (IEEE 1241).

    Returns amplitude, phase in radians of a cosine, and offset."""
    record = finite_array(samples, "sine fit", minimum=4)
    if not 0 < cycles_per_sample < 0.5:
        raise MeasurementError("sine fit: frequency must lie between 0 and half the sample rate")
    angle = 2 * math.pi * cycles_per_sample * np.arange(record.size)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(record.size)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, record, rcond=None)
    return math.hypot(a, b), math.atan2(-b, a), offset


def dbfs(amplitude):
    if amplitude <= 0:
        raise MeasurementError("dBFS: amplitude must be positive")
    return 20 * math.log10(amplitude)


def moving_mean(values, length=64):
    record = finite_array(values, "moving mean", minimum=length)
    window = np.ones(length) / length
    return np.convolve(record, window, mode="valid")


def worst_deviation(values, target):
    """Largest |value - target| of a record, and its index."""
    record = finite_array(values, "worst deviation")
    deviation = np.abs(record - target)
    index = int(np.argmax(deviation))
    return float(deviation[index]), index


def sample(time, values, instants):
    """Linear interpolation of a waveform at given instants, all inside the record."""
    time = finite_array(time, "sample time", minimum=2)
    values = finite_array(values, "sample values", minimum=2)
    if time.size != values.size:
        raise MeasurementError("sample: time and values differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("sample: time is not ordered")
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("sample: an instant lies outside the record")
    return np.interp(instants, time, values)


def judged_means(values, instants, start, stop, length=64):
    """Moving means whose last sample falls between two instants, with their end instants."""
    record = finite_array(values, "judged means", minimum=length)
    instants = finite_array(instants, "judged means instants", minimum=length)
    if instants.size != record.size:
        raise MeasurementError("judged means: values and instants differ in length")
    if np.any(np.diff(instants) <= 0):
        raise MeasurementError("judged means: instants are not rising")
    means = moving_mean(record, length)
    ends = instants[length - 1:]
    judged = (ends >= start) & (ends <= stop)
    return means[judged], ends[judged]


def static_error(values, instants, start, target):
    """Signed mean of a record from an instant on, less its target."""
    record = finite_array(values, "static error")
    instants = finite_array(instants, "static error instants")
    if instants.size != record.size:
        raise MeasurementError("static error: values and instants differ in length")
    settled = instants >= start
    if not settled.any():
        raise MeasurementError("static error: no sample after the settling time")
    return float(np.mean(record[settled])) - target


def held_code_error(state, codes, target):
    """Static error from the steps of the first integrator between samples.

    state[k] is the integrator's differential output at sample k and
    codes[k] the code decided there. Between samples k and k + 1 the DAC
    holds codes[k] for part of the clock and codes[k + 1] for the rest, so
    each step is a + b0 codes[k] + b1 codes[k + 1], with the split fitted
    rather than assumed. The code at which the integrator would hold still,
    -a / (b0 + b1), less the target is the static error, free of the
    resolution that a plain mean of a few hundred codes has.
    """
    state = finite_array(state, "held code error state", minimum=8)
    codes = finite_array(codes, "held code error codes", minimum=8)
    if state.size != codes.size:
        raise MeasurementError("held code error: state and codes differ in length")
    basis = np.column_stack([np.ones(codes.size - 1), codes[:-1], codes[1:]])
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasurementError("held code error: the codes do not vary enough to fit the integrator")
    (offset, held, next_code), *_ = np.linalg.lstsq(basis, np.diff(state), rcond=None)
    gain = held + next_code
    if not np.isfinite(gain) or abs(gain) < 1e-9 * max(1.0, np.ptp(state)):
        raise MeasurementError("held code error: the integrator does not respond to the code")
    return float(-offset / gain) - target


def settle_time(values, instants, target, tolerance, length=64, minimum=64):
    """Earliest instant after which every moving mean stays within tolerance of the target.

    Each mean is dated by its last sample. The figure is the end of the first
    mean of the settled stretch, so the loop settled at that instant or up to
    one sample before it. The stretch must hold at least minimum means,
    otherwise the record ends too soon to tell a settled loop from a passing one.
    """
    record = finite_array(values, "settle time", minimum=length)
    instants = finite_array(instants, "settle time instants", minimum=length)
    if instants.size != record.size:
        raise MeasurementError("settle time: values and instants differ in length")
    if np.any(np.diff(instants) <= 0):
        raise MeasurementError("settle time: instants are not rising")
    if not tolerance > 0:
        raise MeasurementError("settle time: tolerance must be positive")
    means = moving_mean(record, length)
    ends = instants[length - 1:]
    outside = np.flatnonzero(np.abs(means - target) > tolerance)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if means.size - first < minimum:
        raise MeasurementError(f"settle time: only {means.size - first} means at the end of the record stay within "
                               f"{tolerance:g} of {target:g}, fewer than {minimum}")
    return float(ends[first])


def settled_after(time, values, target, tolerance, start):
    """Earliest time from start on after which a waveform stays within tolerance of a target.

    The crossing into the band is interpolated between the two points around it.
    A waveform that is still outside the band at its last point has not settled.
    """
    time = finite_array(time, "settled after time", minimum=2)
    values = finite_array(values, "settled after values", minimum=2)
    if time.size != values.size:
        raise MeasurementError("settled after: time and values differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("settled after: time is not ordered")
    if not tolerance > 0:
        raise MeasurementError("settled after: tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasurementError("settled after: start lies outside the record")
    error = np.abs(values - target) - tolerance
    if error[-1] > 0:
        raise MeasurementError(f"settled after: still {error[-1] + tolerance:.4g} from {target:g} at the end of the record")
    outside = np.flatnonzero((error > 0) & (time >= start))
    if outside.size == 0:
        return float(start)
    last = int(outside[-1])
    share = error[last] / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))

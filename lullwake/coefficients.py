"""Sampled pulse response of the loop filter"""

import numpy as np

from .signals import MeasurementError, finite_array, sample

# l[1] = 2 and l[n] = n + 1 for the (1 - z^-1)^2 noise transfer function
TARGETS = (2.0, 3.0, 4.0, 5.0, 6.0)

# Quantizer full scale at V2 and the code step of one DAC unit per side
FULL_SCALE = 0.2625
UNIT_STEP = 2 / 7


def rising_edges(time, clock, threshold, after, count):
    """The first count rising crossings of a clock through threshold at or after a time."""
    time = finite_array(time, "clock time", minimum=2)
    clock = finite_array(clock, "clock", minimum=2)
    if time.size != clock.size:
        raise MeasurementError("clock: time and values differ in length")
    above = clock >= threshold
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    crossings = []
    for index in rising:
        share = (threshold - clock[index]) / (clock[index + 1] - clock[index])
        instant = time[index] + share * (time[index + 1] - time[index])
        if instant >= after:
            crossings.append(instant)
    if len(crossings) < count:
        raise MeasurementError(f"clock: found {len(crossings)} rising edges after {after:g} s, need {count}")
    return np.array(crossings[:count])


def pulse_response(time, signal, instants, gain, polarity, full_scale=FULL_SCALE, step=UNIT_STEP):
    """l[n] from a signal sampled at the clock edges around a one-clock DAC pulse.

    instants[0] is one clock before the decision, instants[1] the decision that
    fires the pulse and instants[2:] the samples of l[1], l[2], ... The drift
    from instants[0] to instants[1] is removed as a straight line. The signal
    is divided by the gain from V2 to where it is taken, by the quantizer full
    scale and by the code step of the pulse. polarity is the sign of V2's move
    for a code increase, -1 for negative feedback, so that l[n] comes out
    positive when the loop is right.
    """
    if polarity not in (-1, 1):
        raise MeasurementError("pulse response: polarity must be +1 or -1")
    if not np.isfinite(gain) or gain == 0:
        raise MeasurementError(f"pulse response: gain {gain} is not usable")
    instants = finite_array(instants, "pulse response instants", minimum=3)
    if np.any(np.diff(instants) <= 0):
        raise MeasurementError("pulse response: instants must rise")
    values = sample(time, signal, instants)
    slope = (values[1] - values[0]) / (instants[1] - instants[0])
    moved = values[2:] - values[1] - slope * (instants[2:] - instants[1])
    return polarity * moved / (gain * full_scale * step)


def single_pole(frequency, response, low, high):
    """Dc gain and time constant of a stage from its complex frequency response.

    The gain is taken at the lowest frequency and the time constant from the
    phase at every point between low and high, as tan(-phase) / (2 pi f)."""
    frequency = finite_array(frequency, "preamplifier frequency", minimum=2)
    response = np.asarray(response, dtype=complex)
    if response.shape != frequency.shape or not np.all(np.isfinite(response)):
        raise MeasurementError("preamplifier response: missing or non-finite values")
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 2:
        raise MeasurementError(f"preamplifier response: fewer than two points from {low:g} to {high:g} Hz")
    gain = abs(response[np.argmin(frequency)])
    if gain <= 0:
        raise MeasurementError("preamplifier response: no gain")
    phase = np.angle(response[band] * np.sign(response[np.argmin(frequency)].real))
    if np.any(phase >= 0) or np.any(phase <= -np.pi / 2):
        raise MeasurementError("preamplifier response: phase outside one pole's range")
    constants = np.tan(-phase) / (2 * np.pi * frequency[band])
    return float(gain), float(np.median(constants))


def first_order(time, signal, constant):
    """Signal through a first-order low-pass of unit gain, exact for a linear ramp between points."""
    time = finite_array(time, "low-pass time", minimum=2)
    signal = finite_array(signal, "low-pass signal", minimum=2)
    if time.size != signal.size or np.any(np.diff(time) <= 0):
        raise MeasurementError("low-pass: time must rise and match the signal")
    if not np.isfinite(constant) or constant <= 0:
        raise MeasurementError(f"low-pass: time constant {constant} is not usable")
    output = np.empty_like(signal)
    output[0] = signal[0]
    for index in range(1, signal.size):
        step = time[index] - time[index - 1]
        decay = np.exp(-step / constant)
        slope = (signal[index] - signal[index - 1]) / step
        # Response of the pole to a ramp from the previous point
        output[index] = (signal[index] - slope * constant
                         + (output[index - 1] - signal[index - 1] + slope * constant) * decay)
    return output


def through_curve(values, curve_input, curve_output):
    """Input that a measured monotonic transfer curve maps to each value."""
    curve_input = finite_array(curve_input, "transfer curve input", minimum=3)
    curve_output = finite_array(curve_output, "transfer curve output", minimum=3)
    if curve_input.size != curve_output.size:
        raise MeasurementError("transfer curve: input and output differ in length")
    order = np.argsort(curve_output)
    if np.any(np.diff(curve_output[order]) <= 0) or np.any(np.diff(curve_input[order]) * np.sign(np.diff(curve_input[order])[0]) <= 0):
        raise MeasurementError("transfer curve is not monotonic")
    values = finite_array(values, "transfer curve values")
    if values.min() < curve_output.min() or values.max() > curve_output.max():
        raise MeasurementError("transfer curve: a value lies outside the measured curve")
    return np.interp(values, curve_output[order], curve_input[order])


def errors(response, targets=TARGETS):
    """Signed relative error of each l[n] against its target."""
    response = finite_array(response, "pulse response")
    if response.size != len(targets):
        raise MeasurementError(f"pulse response: {response.size} values for {len(targets)} targets")
    return response / np.asarray(targets, dtype=float) - 1


def worst(relative):
    """Index and signed value of the error of largest magnitude."""
    relative = finite_array(relative, "errors")
    index = int(np.argmax(np.abs(relative)))
    return index, float(relative[index])

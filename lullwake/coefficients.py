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

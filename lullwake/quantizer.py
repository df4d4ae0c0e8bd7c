"""Quantizer thresholds, delays and kickback from a clocked transient"""

import numpy as np

from .signals import MeasurementError

DESIGN_THRESHOLDS = tuple(0.075 * (bit - 3) for bit in range(7))


def _record(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or time.size < 2:
        raise MeasurementError(f"{name}: need matching flat time and value records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{name}: record holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{name}: time runs backwards")
    return time, values


def crossings(time, values, level, direction, start=None, stop=None):
    """Interpolated times where values pass level; direction is 'rise', 'fall' or 'either'."""
    time, values = _record(time, values, "crossings")
    if direction not in ("rise", "fall", "either"):
        raise MeasurementError(f"crossings: unknown direction '{direction}'")
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        index = index[above[index + 1]]
    elif direction == "fall":
        index = index[~above[index + 1]]
    left, right = values[index], values[index + 1]
    found = time[index] + (level - left) / (right - left) * (time[index + 1] - time[index])
    if start is not None:
        found = found[found >= start]
    if stop is not None:
        found = found[found <= stop]
    return found


def first_crossing(time, values, level, direction, start, stop=None):
    found = crossings(time, values, level, direction, start, stop)
    if found.size == 0:
        raise MeasurementError(f"no {direction} crossing of {level:g} after {start:g} s")
    return float(found[0])


def thresholds(levels, bits, design=DESIGN_THRESHOLDS):
    """Each bit's threshold from the input level at each decision and the bits decided.

    A threshold lies between the highest level decided low and the lowest level decided
    high. Where those overlap, the decisions disagree and the estimate is the middle of
    the overlap. A bit never decided low (or high) lies below (or above) every level: its
    estimate is then the lowest (or highest) level, a bound that understates the error.
    Returns estimates, errors against design, and for each bit whether it was bracketed.
    """
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    if levels.ndim != 1 or bits.ndim != 2 or bits.shape[0] != levels.size or bits.shape[1] != len(design):
        raise MeasurementError(f"thresholds: need {len(design)} bit columns for {levels.size} levels, got {bits.shape}")
    if levels.size < 2 or not np.all(np.isfinite(levels)):
        raise MeasurementError("thresholds: need at least two finite levels")
    bits = bits.astype(bool)
    estimates = np.zeros(len(design))
    bracketed = np.zeros(len(design), dtype=bool)
    for bit in range(len(design)):
        low = levels[~bits[:, bit]]
        high = levels[bits[:, bit]]
        if low.size and high.size:
            estimates[bit] = 0.5 * (low.max() + high.min())
            bracketed[bit] = True
        elif high.size:
            estimates[bit] = levels.min()
        else:
            estimates[bit] = levels.max()
    errors = np.abs(estimates - np.asarray(design))
    return estimates, errors, bracketed


def bracket_width(levels, bits, bit):
    """Gap between the highest level decided low and the lowest decided high (negative if they overlap)."""
    levels = np.asarray(levels, dtype=float)
    column = np.asarray(bits).astype(bool)[:, bit]
    if column.all() or not column.any():
        raise MeasurementError(f"bracket: bit {bit} never changes")
    return float(levels[column].min() - levels[~column].max())


def kickback(time, values, edges, before=0.2e-9, trend=5e-9, window=4e-9):
    """Largest deviation within window after each edge from the trend of the trend span before it."""
    time, values = _record(time, values, "kickback")
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasurementError("kickback: no edges")
    worst = 0.0
    for edge in edges:
        reference_time = edge - before
        earlier_time = edge - trend
        if earlier_time < time[0] or edge + window > time[-1]:
            raise MeasurementError(f"kickback: edge at {edge:g} s lacks a full window")
        reference, earlier = np.interp([reference_time, earlier_time], time, values)
        slope = (reference - earlier) / (reference_time - earlier_time)
        span = (time >= edge) & (time <= edge + window)
        expected = reference + slope * (time[span] - reference_time)
        if span.any():
            worst = max(worst, float(np.max(np.abs(values[span] - expected))))
    return worst


def delay(time, source, target, start, direction):
    """Time from source's first zero crossing after start to target's first one after it."""
    entry = first_crossing(time, source, 0.0, direction, start)
    exit = first_crossing(time, target, 0.0, direction, entry)
    return exit - entry

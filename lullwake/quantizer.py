"""Quantizer thresholds, delays and kickback from a clocked transient"""

import numpy as np

from .coefficients import first_order
from .signals import MeasurementError

DESIGN_THRESHOLDS = tuple(0.075 * (bit - 3) for bit in range(7))
LINEAR_V2 = 0.04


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
    """Each bit's bracket from the input level at each decision and the bits decided.

    A threshold lies between the highest level decided low and the lowest level decided
    high. Where those overlap, the decisions disagree over the overlap. Either way the
    error is bounded by the distance of the bracket's far end from design, so that an
    unresolved bracket never reads as a small error. A bit never decided low (or high)
    has no bracket, and its bound is infinite.
    Returns the low ends, the high ends, the bounds and for each bit whether it was bracketed.
    """
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    if levels.ndim != 1 or bits.ndim != 2 or bits.shape[0] != levels.size or bits.shape[1] != len(design):
        raise MeasurementError(f"thresholds: need {len(design)} bit columns for {levels.size} levels, got {bits.shape}")
    if levels.size < 2 or not np.all(np.isfinite(levels)):
        raise MeasurementError("thresholds: need at least two finite levels")
    bits = bits.astype(bool)
    lows = np.full(len(design), np.nan)
    highs = np.full(len(design), np.nan)
    for bit in range(len(design)):
        low = levels[~bits[:, bit]]
        high = levels[bits[:, bit]]
        if low.size:
            lows[bit] = low.max()
        if high.size:
            highs[bit] = high.min()
    bracketed = np.isfinite(lows) & np.isfinite(highs)
    design = np.asarray(design, dtype=float)
    bounds = np.full(len(design), np.inf)
    bounds[bracketed] = np.maximum(np.abs(lows - design), np.abs(highs - design))[bracketed]
    return lows, highs, bounds, bracketed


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


def lag_fit(time, source, target, constants, mask):
    """Time constant and gain of the single pole that best maps source onto target where mask holds."""
    time, source = _record(time, source, "lag fit")
    target = np.asarray(target, dtype=float)
    mask = np.asarray(mask, dtype=bool)
    if target.shape != time.shape or mask.shape != time.shape or not np.all(np.isfinite(target)):
        raise MeasurementError("lag fit: target and mask must match the record")
    if mask.sum() < 20:
        raise MeasurementError(f"lag fit: only {int(mask.sum())} usable points")
    best = None
    for constant in constants:
        lagged = first_order(time, source, constant)[mask]
        design = np.column_stack([lagged, np.ones_like(lagged)])
        solution = np.linalg.lstsq(design, target[mask], rcond=None)[0]
        error = float(np.sum((design @ solution - target[mask]) ** 2))
        if best is None or error < best[0]:
            best = (error, float(constant), float(solution[0]))
    _, constant, gain = best
    if constant in (constants[0], constants[-1]):
        raise MeasurementError(f"lag fit: best time constant {constant:g} s lies at the end of the search")
    return constant, gain


def loop_thresholds(time, v2, clock, preamp, counts, first_rise, period, first, vdd, constants):
    """Thresholds of the running loop, V2 taken through the preamplifier's fitted pole at each decision.

    counts[n] is the thermometer count decided at the n-th rising clock edge after first_rise,
    and the decisions from index first on are judged. The preamplifier output is fitted only
    while the comparator clock is low, because the latch kicks it back while deciding, and
    only while V2 is within the preamplifier's linear range. Returns the brackets and
    bounds of thresholds() and the fitted pole and gain.
    """
    time, v2 = _record(time, v2, "loop thresholds")
    clock = np.asarray(clock, dtype=float)
    counts = np.asarray(counts)
    if clock.shape != time.shape or counts.ndim != 1:
        raise MeasurementError("loop thresholds: clock and counts must match the record")
    start = first_rise + first * period
    stop = first_rise + counts.size * period
    edges = crossings(time, clock, vdd / 2, "rise", start - 0.25 * period, stop - 0.25 * period)
    expected = counts.size - first
    if edges.size != expected:
        raise MeasurementError(f"loop thresholds: found {edges.size} comparator clock edges, expected {expected}")
    index = np.rint((edges - first_rise) / period).astype(int)
    if np.any(index != np.arange(first, counts.size)) or np.any(np.abs(edges - first_rise - index * period) > 0.25 * period):
        raise MeasurementError("loop thresholds: comparator clock edges lie off the clock grid")
    quiet = (clock < vdd / 2) & (np.abs(v2) < LINEAR_V2)
    constant, gain = lag_fit(time, v2, preamp, constants, quiet)
    if gain <= 0:
        raise MeasurementError(f"loop thresholds: preamplifier gain {gain:.3f} has the wrong sign")
    levels = np.interp(edges, time, first_order(time, v2, constant))
    bits = counts[first:, None] > np.arange(len(DESIGN_THRESHOLDS))[None, :]
    lows, highs, bounds, bracketed = thresholds(levels, bits)
    return lows, highs, bounds, bracketed, constant, gain

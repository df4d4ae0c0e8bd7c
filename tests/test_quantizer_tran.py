"""Quantizer bench windows and threshold bounds"""

import numpy as np
import pytest

from benches import quantizer_tran
from lullwake import quantizer
from lullwake.signals import MeasurementError

STEP = 0.006


def window_decisions(true_thresholds, lag=0.010):
    """V2 levels at the clocked edges and the bits decided there."""
    kept = quantizer_tran.clocked()
    levels = quantizer_tran.RAMP_START + STEP * (kept + 0.5) - lag
    bits = levels[:, None] > np.asarray(true_thresholds)[None, :]
    return levels, bits


def test_windows_keep_the_ramp_step_around_every_threshold():
    kept = quantizer_tran.clocked()
    assert 50 <= kept.size <= 64
    for lag in np.arange(0.003, 0.0181, 0.001):
        levels = quantizer_tran.RAMP_START + STEP * (kept + 0.5) - lag
        for design in quantizer.DESIGN_THRESHOLDS:
            near = levels[np.abs(levels - design) <= 0.035]
            assert near.min() <= design - 0.015 + 1e-9 and near.max() >= design + 0.015 - 1e-9
            assert np.all(np.diff(near) == pytest.approx(STEP))


def test_windows_follow_the_lag_and_the_width():
    wide = quantizer_tran.clocked(window=0.040)
    assert wide.size > quantizer_tran.clocked().size
    shifted = quantizer_tran.clocked(lag=0.030)
    assert shifted[0] > quantizer_tran.clocked()[0]


def test_resolved_thresholds_are_bounded_within_a_step():
    print("quantizer windows: thresholds inside the windows are bounded within one ramp step")
    true = np.asarray(quantizer.DESIGN_THRESHOLDS) + np.array([0.004, -0.009, 0.0, 0.002, 0.011, -0.003, 0.0])
    levels, bits = window_decisions(true)
    lows, highs, bounds, bracketed = quantizer.thresholds(levels, bits)
    assert bracketed.all()
    assert np.all(highs - lows == pytest.approx(STEP))
    assert np.all(bounds >= np.abs(true - quantizer.DESIGN_THRESHOLDS) - 1e-12)
    assert np.all(bounds <= np.abs(true - quantizer.DESIGN_THRESHOLDS) + STEP + 1e-12)
    assert int(np.argmax(bounds)) == 4


def gap_middle(bit, above):
    """The middle of the gap between bit's window and the next one above or below it."""
    levels, _ = window_decisions(quantizer.DESIGN_THRESHOLDS)
    design = quantizer.DESIGN_THRESHOLDS[bit]
    steps = np.diff(levels)
    gaps = np.nonzero(steps > 2 * STEP)[0]
    edges = [(levels[index], levels[index + 1]) for index in gaps]
    low, high = min(edges, key=lambda edge: abs(0.5 * (edge[0] + edge[1]) - design - (0.04 if above else -0.04)))
    return 0.5 * (low + high), low, high


def test_threshold_in_a_gap_reports_the_far_end():
    middle, low, high = gap_middle(2, above=True)
    true = np.asarray(quantizer.DESIGN_THRESHOLDS, dtype=float)
    true[2] = middle
    levels, bits = window_decisions(true)
    _, _, bounds, _ = quantizer.thresholds(levels, bits)
    assert high - low > 0.020
    assert bounds[2] == pytest.approx(high - quantizer.DESIGN_THRESHOLDS[2])
    assert bounds[2] > middle - quantizer.DESIGN_THRESHOLDS[2]


def test_threshold_in_a_gap_below_reports_the_far_end():
    middle, low, high = gap_middle(5, above=False)
    true = np.asarray(quantizer.DESIGN_THRESHOLDS, dtype=float)
    true[5] = middle
    levels, bits = window_decisions(true)
    _, _, bounds, _ = quantizer.thresholds(levels, bits)
    assert bounds[5] == pytest.approx(quantizer.DESIGN_THRESHOLDS[5] - low)
    assert bounds[5] > quantizer.DESIGN_THRESHOLDS[5] - middle


def test_clocked_mean_counts_only_the_clocked_periods():
    period = 20e-9
    time = np.linspace(0, 200e-9, 2001)
    values = np.where(time < 100e-9, 2.0, 5.0)
    assert quantizer_tran.clocked_mean(time, values, [20e-9, 40e-9], period) == pytest.approx(2.0)
    assert quantizer_tran.clocked_mean(time, values, [120e-9, 40e-9], period) == pytest.approx(3.5)
    spike = values.copy()
    spike[300] = 2.0 + 1e3
    assert quantizer_tran.clocked_mean(time, spike, [20e-9], period) > 2.0 + 1.0


def test_clocked_mean_needs_the_whole_record():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        quantizer_tran.clocked_mean(time, np.ones(101), [90e-9], 20e-9)
    with pytest.raises(MeasurementError):
        quantizer_tran.clocked_mean(time, np.ones(101), [], 20e-9)

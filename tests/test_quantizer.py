"""Quantizer measurement code"""

import numpy as np
import pytest

from lullwake import quantizer, transient
from lullwake.coefficients import first_order
from lullwake.signals import MeasurementError


def ramp_decisions(true_thresholds, start=-0.27, step=0.006, count=89):
    levels = start + step * np.arange(count)
    bits = levels[:, None] > np.asarray(true_thresholds)[None, :]
    return levels, bits


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert quantizer.crossings(time, values, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert quantizer.crossings(time, values, 0.25, "fall") == pytest.approx([1.75, 3.75])
    assert quantizer.crossings(time, values, 0.25, "either", start=1.0, stop=3.0) == pytest.approx([1.75, 2.25])


def test_crossings_refuse_garbled_records():
    with pytest.raises(MeasurementError):
        quantizer.crossings([0.0, 1.0], [0.0, np.nan], 0.5, "rise")
    with pytest.raises(MeasurementError):
        quantizer.crossings([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5, "rise")
    with pytest.raises(MeasurementError):
        quantizer.crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.5, "rise")
    with pytest.raises(MeasurementError):
        quantizer.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_first_crossing_missing_fails():
    with pytest.raises(MeasurementError):
        quantizer.first_crossing([0.0, 1.0], [0.0, 0.1], 0.5, "rise", 0.0)


def test_thresholds_bound_the_error_by_the_far_end():
    print("thresholds: a 6 mV ramp bounds each error by its far end")
    design = np.array(quantizer.DESIGN_THRESHOLDS)
    levels, bits = ramp_decisions(design + 0.0031)
    lows, highs, bounds, bracketed = quantizer.thresholds(levels, bits)
    assert bracketed.all()
    assert np.all(lows < design + 0.0031) and np.all(highs > design + 0.0031)
    assert np.all(highs - lows == pytest.approx(0.006, abs=1e-9))
    assert np.all(bounds >= 0.0031)
    assert np.all(bounds <= 0.0031 + 0.006)
    assert np.all(bounds == pytest.approx(np.maximum(np.abs(lows - design), np.abs(highs - design))))


def test_thresholds_see_scale_and_sign():
    design = np.array(quantizer.DESIGN_THRESHOLDS)
    levels, bits = ramp_decisions(design * 2.5, start=-0.7, count=240)
    lows, highs, bounds, _ = quantizer.thresholds(levels, bits)
    assert lows[0] < -0.5625 < highs[0]
    assert lows[6] < 0.5625 < highs[6]
    assert bounds[6] == pytest.approx(0.3375, abs=0.006)
    assert bounds[3] <= 0.006


def test_thresholds_pick_the_bit_in_either_order():
    design = np.array(quantizer.DESIGN_THRESHOLDS)
    for bit, other in ((1, 5), (5, 1)):
        shifted = design.copy()
        shifted[bit] += 0.012
        shifted[other] -= 0.004
        levels, bits = ramp_decisions(shifted)
        _, _, bounds, _ = quantizer.thresholds(levels, bits)
        assert int(np.argmax(bounds)) == bit
        assert bounds[bit] == pytest.approx(0.012, abs=0.006)


def test_thresholds_wide_bracket_reads_its_far_end():
    print("thresholds: a 23.7 mV bracket about -75 mV reads its far end, not its middle")
    levels = np.array([-0.2, -0.0870, -0.0633, 0.1])
    bits = np.zeros((4, 7), dtype=bool)
    bits[:, :2] = True
    bits[2:, 2] = True
    bits[3, 3:] = True
    lows, highs, bounds, bracketed = quantizer.thresholds(levels, bits)
    assert bracketed[2]
    assert lows[2] == pytest.approx(-0.0870) and highs[2] == pytest.approx(-0.0633)
    assert bounds[2] == pytest.approx(0.0120, abs=1e-12)
    # The middle of that bracket is only 0.15 mV from design
    assert abs(0.5 * (lows[2] + highs[2]) + 0.075) < 0.0002


def test_thresholds_overlap_reads_the_overlap_far_end():
    print("thresholds: decisions that overlap bound the error by the overlap's far end")
    levels = np.array([-0.010, -0.004, 0.002, 0.008])
    bits = np.zeros((4, 7), dtype=bool)
    bits[:, :3] = True
    bits[1, 3] = True
    bits[2:, 3] = [False, True]
    lows, highs, bounds, bracketed = quantizer.thresholds(levels, bits)
    assert bracketed[3]
    assert highs[3] == pytest.approx(-0.004) and lows[3] == pytest.approx(0.002)
    assert highs[3] < lows[3]
    assert bounds[3] == pytest.approx(0.004, abs=1e-12)


def test_thresholds_unswept_bit_has_no_bound():
    levels, bits = ramp_decisions(np.array(quantizer.DESIGN_THRESHOLDS) + [0, 0, 0, 0, 0, 0, 0.2])
    lows, highs, bounds, bracketed = quantizer.thresholds(levels, bits)
    assert not bracketed[6]
    assert np.isnan(highs[6]) and lows[6] == pytest.approx(levels.max())
    assert bounds[6] == np.inf
    assert bracketed[:6].all() and np.all(np.isfinite(bounds[:6]))


def test_thresholds_refuse_wrong_shapes():
    with pytest.raises(MeasurementError):
        quantizer.thresholds(np.zeros(5), np.zeros((5, 6)))
    with pytest.raises(MeasurementError):
        quantizer.thresholds(np.zeros(5), np.zeros((4, 7)))
    with pytest.raises(MeasurementError):
        quantizer.thresholds(np.array([0.0, np.nan]), np.zeros((2, 7)))


def test_kickback_ignores_a_ramp_and_finds_a_dip():
    time = np.linspace(0, 100e-9, 10001)
    values = 0.6 + 1e6 * time
    assert quantizer.kickback(time, values, [40e-9, 60e-9]) == pytest.approx(0.0, abs=1e-9)
    dip = values - 0.02 * np.exp(-((time - 61e-9) / 0.3e-9) ** 2)
    assert quantizer.kickback(time, dip, [40e-9, 60e-9]) == pytest.approx(0.02, rel=1e-3)
    small = values - 0.005 * np.exp(-((time - 41e-9) / 0.3e-9) ** 2)
    assert quantizer.kickback(time, np.minimum(dip, small), [60e-9, 40e-9]) == pytest.approx(0.02, rel=1e-3)


def test_kickback_needs_edges_with_room():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        quantizer.kickback(time, time, [])
    with pytest.raises(MeasurementError):
        quantizer.kickback(time, time, [98e-9])


def test_delay_of_a_shifted_ramp():
    time = np.linspace(0, 50e-9, 5001)
    source = 0.1 - 0.01e9 * (time - 10e-9)
    target = 2.5 * (0.1 - 0.01e9 * (time - 11.2e-9))
    assert quantizer.delay(time, source, target, 5e-9, "fall") == pytest.approx(1.2e-9, abs=1e-12)
    with pytest.raises(MeasurementError):
        quantizer.delay(time, source, target, 5e-9, "rise")


def synthetic_loop(constant=1.2e-9, shift=None, sign=1, scale=1.0):
    """A running-loop record: V2, a preamplifier output one pole behind it, the comparator clock and the counts."""
    period, first_rise, clocks = 20e-9, 50e-9, 300
    time = np.arange(0, first_rise + clocks * period, 0.5e-9)
    v2 = scale * (0.3 * np.sin(2 * np.pi * 3.3e6 * time) + 0.1 * np.sin(2 * np.pi * 11.7e6 * time + 1))
    lagged = first_order(time, v2, constant)
    preamp = 2.5 * np.clip(lagged, -0.1, 0.1)
    phase = (time - first_rise - 0.3e-9) % period
    clock = np.where((time > first_rise) & (phase < period / 2), 1.2, 0.0)
    edges = first_rise + 0.3e-9 + period * np.arange(clocks)
    thresholds = np.array(quantizer.DESIGN_THRESHOLDS) + (0 if shift is None else shift)
    counts = (np.interp(edges, time, sign * lagged)[:, None] > thresholds[None, :]).sum(axis=1)
    return time, v2, clock, preamp, counts, first_rise, period


CONSTANTS = np.arange(0.2e-9, 4.01e-9, 0.05e-9)


def test_loop_thresholds_find_the_pole_and_a_shifted_threshold():
    print("loop thresholds: a 1.2 ns pole and threshold 5 moved by 20 mV")
    shift = np.zeros(7)
    shift[5] = 0.020
    time, v2, clock, preamp, counts, first_rise, period = synthetic_loop(shift=shift)
    lows, highs, bounds, bracketed, constant, gain = quantizer.loop_thresholds(
        time, v2, clock, preamp, counts, first_rise, period, 100, 1.2, CONSTANTS)
    assert abs(constant - 1.2e-9) < 0.1e-9
    assert abs(gain - 2.5) < 0.1
    assert bracketed.all()
    assert np.all(highs - lows < 0.015)
    # The levels fall about 7 mV apart near a threshold, which limits the resolution
    assert 0.020 <= bounds[5] < 0.020 + 0.015
    assert np.delete(bounds, 5).max() < 0.015


def test_loop_thresholds_see_a_swapped_sign():
    time, v2, clock, preamp, counts, first_rise, period = synthetic_loop(sign=-1)
    _, _, bounds, _, _, _ = quantizer.loop_thresholds(time, v2, clock, preamp, counts, first_rise, period, 100, 1.2, CONSTANTS)
    assert bounds.max() > 0.1


def test_loop_thresholds_refuse_missing_decisions():
    time, v2, clock, preamp, counts, first_rise, period = synthetic_loop()
    with pytest.raises(MeasurementError):
        quantizer.loop_thresholds(time, v2, clock, preamp, np.append(counts, [3] * 5), first_rise, period, 100, 1.2, CONSTANTS)
    with pytest.raises(MeasurementError):
        quantizer.loop_thresholds(time, v2, clock * 0, preamp, counts, first_rise, period, 100, 1.2, CONSTANTS)


def test_lag_fit_refuses_a_pole_at_the_end_of_the_search():
    time, v2, clock, preamp, counts, first_rise, period = synthetic_loop(constant=3.9e-9)
    with pytest.raises(MeasurementError):
        quantizer.lag_fit(time, v2, preamp, CONSTANTS[:20], np.abs(preamp) < 0.15)


def synthetic_run(scale=1.0):
    """A transient Run holding the synthetic loop, V2 scaled so that the outer codes can go missing."""
    time, v2, clock, preamp, counts, first_rise, _ = synthetic_loop(scale=scale)
    run = object.__new__(transient.Run)
    run.time = time
    run.first_rise = first_rise
    run.counts = counts
    run.table = {"v2p": v2 / 2, "v2n": -v2 / 2, "xquant.ckc": clock,
                 "xquant.xfront.xcomparator3.pop": preamp / 2, "xquant.xfront.xcomparator3.pon": -preamp / 2}
    return run


def test_run_thresholds_give_the_worst_error_when_every_threshold_is_crossed():
    print("running-loop thresholds: every threshold crossed")
    worst, widest, constant = synthetic_run().thresholds(100, 299, 1.2)
    assert worst is not None and worst < 0.015
    assert widest is not None and 0 < widest < 0.015 and worst >= widest / 2
    assert abs(constant - 1.2e-9) < 0.1e-9


def test_run_thresholds_give_no_figure_when_an_outer_code_is_missing():
    print("running-loop thresholds: V2 too small to reach the outer codes")
    run = synthetic_run(scale=0.5)
    assert run.counts[100:].min() > 0 and run.counts[100:].max() < 7
    worst, widest, _ = run.thresholds(100, 299, 1.2)
    assert worst is None and widest is None

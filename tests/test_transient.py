"""Output-code sampling and the wake measurement"""

import numpy as np
import pytest

from lullwake import decks, signals, transient
from lullwake.signals import MeasurementError

PERIOD = decks.CLOCK_PERIOD
VDD = 1.2
FIRST_RISE = 50e-9
CLOCK_TO_GATE = 0.8e-9


def d_table(counts, step=0.1e-9):
    """D pins that take each clock's count at its falling edge, with 100 ps edges."""
    stop = FIRST_RISE + (len(counts) + 1) * PERIOD
    time = np.arange(0, stop, step)
    table = {}
    for bit in range(7):
        level = np.zeros_like(time)
        for clock, count in enumerate(counts):
            edge = FIRST_RISE + clock * PERIOD + 0.5 * PERIOD + CLOCK_TO_GATE
            target = VDD if count > bit else 0.0
            ramp = np.clip((time - edge) / 100e-12, 0, 1)
            level = np.where(time >= edge, level * (1 - ramp) + target * ramp, level)
        table[f"d{bit}"] = level
    return time, table


COUNTS = [0, 7, 3, 4, 1, 6, 2, 5]


def test_samples_take_each_clock_decision():
    time, table = d_table(COUNTS)
    instants, counts = transient.sample_codes(time, table, FIRST_RISE, len(COUNTS), VDD)
    assert list(counts) == COUNTS
    assert instants[0] == pytest.approx(FIRST_RISE + 0.95 * PERIOD)
    assert np.diff(instants) == pytest.approx(np.full(len(COUNTS) - 1, PERIOD))


def test_sample_before_the_dac_edge_fails():
    time, table = d_table(COUNTS)
    with pytest.raises(MeasurementError, match="DAC edge"):
        transient.sample_codes(time, table, FIRST_RISE, len(COUNTS), VDD, offset=0.4 * PERIOD)
    with pytest.raises(MeasurementError, match="DAC edge"):
        transient.sample_codes(time, table, FIRST_RISE, len(COUNTS), VDD, offset=0.51 * PERIOD)


def test_sample_inside_an_edge_fails():
    time, table = d_table(COUNTS)
    # Delay every edge into the sampling instant, so the pins are caught halfway
    late = FIRST_RISE - 0.45 * PERIOD + CLOCK_TO_GATE + 0.05e-9
    with pytest.raises(MeasurementError, match="between 10% and 90%"):
        transient.sample_codes(time, table, late, len(COUNTS) - 1, VDD)


def test_sampling_refuses_short_or_incomplete_tables():
    time, table = d_table(COUNTS)
    with pytest.raises(MeasurementError, match="ends before"):
        transient.sample_codes(time, table, FIRST_RISE, len(COUNTS) + 3, VDD)
    del table["d6"]
    with pytest.raises(MeasurementError, match="lacks"):
        transient.sample_codes(time, table, FIRST_RISE, len(COUNTS), VDD)


def wake_instants(clocks=225, release=500e-9, first_rise=510e-9):
    return first_rise + PERIOD * np.arange(clocks) + transient.SAMPLE_OFFSET - release


def test_wake_window_judges_means_ending_from_3_to_4_5_us():
    # Mean j ends at 1.289 us + 20 ns j after release, so j = 86 to 160 are judged
    instants = wake_instants()
    values = np.arange(instants.size, dtype=float)
    means, ends = signals.judged_means(values, instants, 3.0e-6, 4.5e-6, 64)
    assert means.size == 75
    assert means[0] == pytest.approx(86 + 31.5)
    assert means[-1] == pytest.approx(160 + 31.5)
    assert ends[0] == pytest.approx(3.009e-6)
    assert ends[-1] == pytest.approx(4.489e-6)


def test_wake_window_refuses_garbled_records():
    instants = wake_instants()
    with pytest.raises(MeasurementError):
        signals.judged_means(np.zeros(instants.size - 1), instants, 3.0e-6, 4.5e-6)
    with pytest.raises(MeasurementError):
        signals.judged_means(np.zeros(instants.size), instants[::-1], 3.0e-6, 4.5e-6)
    values = np.zeros(instants.size)
    values[100] = np.nan
    with pytest.raises(MeasurementError):
        signals.judged_means(values, instants, 3.0e-6, 4.5e-6)


def test_static_error_keeps_its_sign():
    # 141 clocks after 1.7 us: 40 at -1/7 and 101 at +3/7 average 263/987 FS
    instants = wake_instants()
    values = np.full(instants.size, -1.0)
    settled = np.flatnonzero(instants >= 1.7e-6)
    assert settled.size == 141
    values[settled[:40]] = -1 / 7
    values[settled[40:]] = 3 / 7
    error = signals.static_error(values, instants, 1.7e-6, 0.25)
    assert error == pytest.approx(263 / 987 - 0.25, abs=1e-12)
    assert signals.static_error(values, instants, 1.7e-6, 0.5) == pytest.approx(263 / 987 - 0.5, abs=1e-12)
    assert signals.static_error(-values, instants, 1.7e-6, -0.5) == pytest.approx(0.5 - 263 / 987, abs=1e-12)
    with pytest.raises(MeasurementError):
        signals.static_error(values, instants, 10e-6, 0.5)
    with pytest.raises(MeasurementError):
        signals.static_error(values[:-1], instants, 1.7e-6, 0.5)


def loop_record(clocks, level, gain, step, share=0.55, seed=3):
    """First-order loop with a DAC of the given gain: integrator samples and 8-level codes."""
    rng = np.random.default_rng(seed)
    state = [0.0]
    codes = []
    held = 0.0
    for _ in range(clocks):
        # Quantize the state with a little dither to 8 levels
        code = np.clip(np.round((state[-1] / abs(step) + rng.uniform(-0.1, 0.1) + 1) * 3.5), 0, 7) * 2 / 7 - 1
        codes.append(code)
        if len(codes) > 1:
            feedback = share * held + (1 - share) * code
            state.append(state[-1] + step * (level - gain * feedback))
        held = code
    return np.array(state), np.array(codes[: len(state)])


def test_held_code_error_finds_a_weak_dac():
    # A DAC 2.2% weak holds the mean at 0.5 / 0.978, an error of +1.125% FS
    state, codes = loop_record(141, 0.5, 0.978, 0.32)
    error = signals.held_code_error(state, codes, 0.5)
    assert error == pytest.approx(0.5 / 0.978 - 0.5, abs=1e-9)
    assert abs(np.mean(codes) - 0.5) > 1e-3


def test_held_code_error_fits_the_split_of_the_clock():
    for share in (0.4, 0.55, 0.7):
        state, codes = loop_record(141, 0.5, 0.978, 0.32, share=share)
        assert signals.held_code_error(state, codes, 0.5) == pytest.approx(0.5 / 0.978 - 0.5, abs=1e-9)


def test_held_code_error_keeps_sign_and_polarity():
    state, codes = loop_record(141, 0.5, 1.02, -0.32)
    assert signals.held_code_error(state, codes, 0.5) == pytest.approx(0.5 / 1.02 - 0.5, abs=1e-9)
    state, codes = loop_record(141, -0.25, 1.0, 0.32)
    assert signals.held_code_error(state, codes, -0.25) == pytest.approx(0.0, abs=1e-9)
    assert signals.held_code_error(state, codes, -0.2) == pytest.approx(-0.05, abs=1e-9)


def test_held_code_error_refuses_garbled_records():
    state, codes = loop_record(60, 0.5, 1.0, 0.32)
    with pytest.raises(MeasurementError):
        signals.held_code_error(state[:-1], codes, 0.5)
    with pytest.raises(MeasurementError):
        signals.held_code_error(state, np.full(codes.size, 3 / 7), 0.5)
    with pytest.raises(MeasurementError):
        signals.held_code_error(np.zeros(codes.size), codes, 0.5)
    with pytest.raises(MeasurementError):
        signals.held_code_error(np.r_[state[:-1], np.nan], codes, 0.5)
    with pytest.raises(MeasurementError):
        signals.held_code_error(state[:5], codes[:5], 0.5)

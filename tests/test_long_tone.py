"""Long-tone figures"""

import numpy as np
import pytest

from benches import long_tone
from lullwake import decks, spectrum
from lullwake.signals import MeasurementError


def test_input_charge_matches_numeric_integral():
    instants = long_tone.FIRST_RISE + decks.CLOCK_PERIOD * (np.arange(60) + 0.95)
    inphase, quadrature = long_tone.input_charge(instants, 0.2)
    fine = np.linspace(instants[0], instants[-1], 200001)
    angle = 2 * np.pi * long_tone.TONE_HZ * (fine - long_tone.FIRST_RISE)
    cumulative = np.concatenate([[0], np.cumsum(np.diff(fine) * 0.4 * (np.sin(angle[1:]) + np.sin(angle[:-1])) / 2)])
    expected = np.diff(np.interp(instants, fine, cumulative))
    assert inphase == pytest.approx(expected, rel=1e-5, abs=1e-16)
    # The quadrature is the cosine's integral, a quarter period ahead
    cumulative = np.concatenate([[0], np.cumsum(np.diff(fine) * 0.4 * (np.cos(angle[1:]) + np.cos(angle[:-1])) / 2)])
    assert quadrature == pytest.approx(np.diff(np.interp(instants, fine, cumulative)), rel=1e-5, abs=1e-16)


def test_ideal_record_figures():
    codes = spectrum.ideal_loop(spectrum.coherent_tone(long_tone.CLOCKS, long_tone.TONE_BIN, long_tone.RECORD, -6))
    found = long_tone.figures(codes, "ideal_")
    assert found["ideal_sndr_750k_db"] == pytest.approx(73.31, abs=0.02)
    assert found["ideal_sndr_1300k_db"] == pytest.approx(65.30, abs=0.02)
    assert found["ideal_sndr_750k_low_db"] <= found["ideal_sndr_750k_db"] <= found["ideal_sndr_750k_high_db"]


def test_half_scale_error_costs_six_db():
    codes = spectrum.ideal_loop(spectrum.coherent_tone(long_tone.CLOCKS, long_tone.TONE_BIN, long_tone.RECORD, -6))
    noise = np.random.default_rng(2).normal(0, 1e-3, codes.size)
    small = long_tone.figures(codes + noise, "")["sndr_750k_db"]
    large = long_tone.figures(codes + 4 * noise, "")["sndr_750k_db"]
    assert small - large > 6


def test_report_refuses_a_short_record():
    with pytest.raises(MeasurementError):
        long_tone.report(np.zeros(500))

"""Charge fit against the code sequence"""

import numpy as np
import pytest

from lullwake import charge
from lullwake import decks
from lullwake.signals import MeasurementError

LEVEL = 86e-15
FIRST_EDGE = 505e-9


def counts(size=160, seed=5):
    return np.random.default_rng(seed).integers(0, 8, size)


def charges_with(sequence, step_term=0.0, signed_term=0.0, tail=0.0):
    current = sequence.astype(float)
    last = np.concatenate([[current[0]], current[:-1]])
    before = np.concatenate([[last[0]], last[:-1]])
    step = current - last
    return LEVEL * (0.6 * current + (0.4 - tail) * last + tail * before
                    + step_term * np.abs(step) + signed_term * step * np.abs(step)) + 3e-15


def test_clean_dac_has_no_residual():
    residual, rest, terms = charge.regress(charges_with(counts()), counts())
    assert np.std(residual) < 1e-9
    assert np.std(rest) < 1e-9


def test_isi_terms_are_found_in_level_steps():
    sequence = counts()
    _, rest, terms = charge.regress(charges_with(sequence, step_term=-0.0013, signed_term=0.0004, tail=0.01), sequence)
    assert terms["|step|"] == pytest.approx(-0.0013, rel=1e-3)
    assert terms["step|step|"] == pytest.approx(0.0004, rel=1e-3)
    assert np.std(rest) < 1e-9


def test_residual_grows_with_the_isi_term():
    sequence = counts()
    small, _, _ = charge.regress(charges_with(sequence, step_term=0.001), sequence)
    large, _, _ = charge.regress(charges_with(sequence, step_term=0.002), sequence)
    assert np.std(large) / np.std(small) == pytest.approx(2.0, rel=1e-3)


def test_input_charge_is_taken_out():
    sequence = counts()
    inputs = np.random.default_rng(9).normal(0, 1e-9, sequence.size)
    residual, _, _ = charge.regress(charges_with(sequence) + 2e-5 * inputs, sequence, (inputs,))
    assert np.std(residual) < 1e-9


def test_clock_charges_of_a_known_current():
    period = decks.CLOCK_PERIOD
    time = np.linspace(0, FIRST_EDGE + 12 * period, 20001)
    current = np.full_like(time, 2e-6)
    found = charge.clock_charges(time, current, FIRST_EDGE, 10)
    assert found == pytest.approx(2e-6 * period, rel=1e-6)


def test_short_or_garbled_records_fail():
    period = decks.CLOCK_PERIOD
    time = np.linspace(0, FIRST_EDGE + 5 * period, 2001)
    with pytest.raises(MeasurementError):
        charge.clock_charges(time, np.ones_like(time), FIRST_EDGE, 10)
    with pytest.raises(MeasurementError):
        charge.regress(np.zeros(10), counts(10))
    with pytest.raises(MeasurementError):
        charge.regress(np.zeros(50), counts(60))
    with pytest.raises(MeasurementError):
        charge.regress(np.zeros(60), counts(60))


def test_residual_limit_of_white_error():
    error = np.random.default_rng(4).normal(0, 1e-3, 65536)
    last = int(750e3 / 50e6 * 65536)
    expected = 10 * np.log10(0.125 / (last * 2 * 1e-6 / 65536))
    assert charge.residual_limit_db(error, 0.5, 750e3, 50e6) == pytest.approx(expected, abs=0.5)
    assert charge.residual_limit_db(2 * error, 0.5, 750e3, 50e6) == pytest.approx(expected - 6.02, abs=0.5)


def test_residual_limit_ignores_error_above_the_band():
    n = np.arange(4096)
    error = 1e-2 * np.sin(2 * np.pi * 1000 * n / 4096) + 1e-5 * np.sin(2 * np.pi * 20 * n / 4096)
    assert charge.residual_limit_db(error, 0.5, 750e3, 50e6) == pytest.approx(20 * np.log10(0.5 / 1e-5), abs=0.1)


def test_residual_limit_refuses_garbage():
    with pytest.raises(MeasurementError):
        charge.residual_limit_db(np.zeros(16), 0.5, 750e3, 50e6)
    with pytest.raises(MeasurementError):
        charge.residual_limit_db(np.full(4096, np.nan), 0.5, 750e3, 50e6)
    with pytest.raises(MeasurementError):
        charge.residual_limit_db(np.zeros(4096), 0.5, 750e3, 50e6)
    with pytest.raises(MeasurementError):
        charge.residual_limit_db(np.ones(4096), 0.5, 30e6, 50e6)

"""Trim search parsing and choice"""

import pytest

from lullwake import decks, trim
from lullwake.signals import MeasurementError


def test_closest_picks_nearest_in_both_orders():
    design = 3.0e6
    assert trim.closest({4: 3.2e6, 5: 2.95e6, 6: 2.7e6}, design) == 5
    assert trim.closest({6: 2.7e6, 5: 2.95e6, 4: 3.2e6}, design) == 5


def test_parse_reads_each_code_and_refuses_gaps():
    log = "noise\ncode 0 ugf1 3.1e6 ugf2 6.4e6\ncode 1 ugf1 3.0e6 ugf2 6.3e6\n"
    assert trim.parse_ugf(log, [0, 1]) == {0: (3.1e6, 6.4e6), 1: (3.0e6, 6.3e6)}
    with pytest.raises(MeasurementError):
        trim.parse_ugf(log, [0, 1, 2])
    with pytest.raises(MeasurementError):
        trim.parse_ugf("code 0 ugf1 3.1e6x ugf2 6.4e6\n", [0])


def test_bits_order_is_least_significant_first():
    assert decks.bits(1) == [1, 0, 0, 0]
    assert decks.bits(8) == [0, 0, 0, 1]
    with pytest.raises(ValueError):
        decks.bits(16)


def test_design_frequencies():
    assert decks.DESIGN_UGF1 == pytest.approx(3.183e6, rel=1e-3)
    assert decks.DESIGN_UGF2 == pytest.approx(6.523e6, rel=1e-3)


def sweep(first1, first2, step=0.955):
    """Frequencies falling 4.5% a code from a start, for both integrators."""
    return {code: (first1 * step ** code, first2 * step ** code) for code in trim.CODES}


def test_choose_takes_each_bank_from_its_own_integrator():
    # Integrator 1 crosses design near code 7, integrator 2 near code 8
    found = sweep(decks.DESIGN_UGF1 / 0.955 ** 7, decks.DESIGN_UGF2 / 0.955 ** 8)
    assert trim.choose(found) == (7, 8)
    swapped = {code: (pair[1] * decks.DESIGN_UGF1 / decks.DESIGN_UGF2, pair[0] * decks.DESIGN_UGF2 / decks.DESIGN_UGF1)
               for code, pair in found.items()}
    assert trim.choose(swapped) == (8, 7)


def test_choose_fails_at_either_end_of_a_bank():
    with pytest.raises(MeasurementError, match="TRIM1 landed on code 15"):
        trim.choose(sweep(decks.DESIGN_UGF1 * 1.1 / 0.955 ** 15, decks.DESIGN_UGF2 / 0.955 ** 8))
    with pytest.raises(MeasurementError, match="TRIM2 landed on code 0"):
        trim.choose(sweep(decks.DESIGN_UGF1 / 0.955 ** 7, decks.DESIGN_UGF2 * 0.8))

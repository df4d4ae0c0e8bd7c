"""Output-code histogram of the trim-zero bench"""

import numpy as np
import pytest

from benches import trim_zero
from lullwake.signals import MeasurementError


def test_histogram_counts_each_code():
    print("three clocks at 0, one at 3, two at 7")
    found = trim_zero.histogram([0, 7, 3, 0, 7, 0])
    assert list(found) == [3, 0, 0, 1, 0, 0, 0, 2]
    assert list(trim_zero.histogram([7, 0, 7, 3, 0, 0])) == list(found)


def test_histogram_keeps_all_eight_codes():
    assert trim_zero.histogram(np.array([4, 4])).size == 8


@pytest.mark.parametrize("codes", [[], [0, 8], [-1, 3], [2.5, 3], [[1, 2]]])
def test_histogram_refuses_what_is_no_output_code(codes):
    with pytest.raises(MeasurementError):
        trim_zero.histogram(codes)

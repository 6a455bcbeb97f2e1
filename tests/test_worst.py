import math

import pytest

from shred import MeasureError
from shred.worst import worst


def test_higher_is_worse_in_both_orders():
    assert worst([-12.0, -8.5], higher_is_worse=True) == -8.5
    assert worst([-8.5, -12.0], higher_is_worse=True) == -8.5


def test_lower_is_worse_in_both_orders():
    assert worst([6.2, 4.9], higher_is_worse=False) == 4.9
    assert worst([4.9, 6.2], higher_is_worse=False) == 4.9


def test_nothing_to_rank_fails():
    with pytest.raises(MeasureError):
        worst([], higher_is_worse=True)
    with pytest.raises(MeasureError):
        worst([1.0, math.nan], higher_is_worse=False)

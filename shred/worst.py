import math

from shred import MeasureError


def worst(values, *, higher_is_worse):
    """The worst of values: the largest when higher_is_worse, else the smallest."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick the worst from")
    if any(math.isnan(value) for value in values):
        raise MeasureError("cannot rank a NaN figure")
    return max(values) if higher_is_worse else min(values)

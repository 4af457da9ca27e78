# Spread of a figure over several runs
import math

from measure.cli import MeasureError


def spread(values):
    # Take the largest minus the smallest, wherever they stand
    if len(values) < 2:
        raise MeasureError(f"spread needs at least two values, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    return max(values) - min(values)

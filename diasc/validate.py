"""Argument checks shared by the model functions."""

import math
from numbers import Integral, Real


def positive(**values):
    """Raise ValueError unless every value is a finite number above zero."""
    for name, value in values.items():
        if not (isinstance(value, Real) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")


def finite(**values):
    """Raise ValueError unless every value is a finite number."""
    for name, value in values.items():
        if not (isinstance(value, Real) and math.isfinite(value)):
            raise ValueError(f"{name} must be a finite number, got {value!r}")


def within(name, value, low, high, closed=(True, True)):
    """Raise ValueError unless low <= value <= high (or strict where closed says so)."""
    finite(**{name: value})
    above = value >= low if closed[0] else value > low
    below = value <= high if closed[1] else value < high
    if not (above and below):
        left = "[" if closed[0] else "("
        right = "]" if closed[1] else ")"
        raise ValueError(f"{name} must lie in {left}{low}, {high}{right}, got {value!r}")


def count(name, value, least=1):
    """Raise ValueError unless value is an integer of at least least."""
    if isinstance(value, bool) or not isinstance(value, Integral) or value < least:
        raise ValueError(f"{name} must be an integer of at least {least}, got {value!r}")

"""Reduction of a figure over the corners to its worst value."""

import math
from numbers import Real

# which end of each figure is the bad one
WORST = {
    "sndr_db": "least",
    "spur_dbc": "greatest",
    "noise_uv": "greatest",
    "error_pct": "greatest",
    "energy_pj": "greatest",
}


class CornerError(Exception):
    """A figure that can't be reduced over the corners."""


def worst_corner(figure, values, corners):
    """Return (corner, value) of the worst value of figure over every corner named in corners.

    values maps corner names to numbers. Every corner must be present with a
    finite number. On a tie the corner that comes first in corners is
    returned, so the result does not depend on the order of values.
    """
    if figure not in WORST:
        raise CornerError(f"{figure}: no worst direction is known for this figure")
    corners = list(corners)
    if not corners:
        raise CornerError(f"{figure}: no corners to reduce over")
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise CornerError(f"{figure}: no value at corner {', '.join(missing)}")
    for corner in corners:
        value = values[corner]
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise CornerError(f"{figure}: value at corner {corner} is not a finite number: {value!r}")

    worst = corners[0]
    for corner in corners[1:]:
        if _worse(figure, values[corner], values[worst]):
            worst = corner
    return worst, values[worst]


def worst_corners(results, corners):
    """Worst corner of every figure: results maps corner -> {figure: value}."""
    figures = sorted({figure for values in results.values() for figure in values})
    if not figures:
        raise CornerError("no figures to reduce")
    table = {}
    for figure in figures:
        by_corner = {corner: values[figure] for corner, values in results.items() if figure in values}
        table[figure] = worst_corner(figure, by_corner, corners)
    return table


def _worse(figure, value, than):
    if WORST[figure] == "least":
        return value < than
    return value > than

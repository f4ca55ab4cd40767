"""Settled results of the charge-domain operations, after the reference thesis, chapter 3.

Voltages are node voltages in V and may be taken against ground or against a
common reference such as V_CM, as long as every operand and the stealing
capacitor's reset value use the same one.
"""

from diasc.validate import finite, positive, within


def charge_share(capacitances, voltages):
    """Common voltage of capacitors shorted together, Eq. 4.5 (section 4.4).

    Each capacitor keeps its charge C_i V_i until the switches close, and all of
    them end at sum(C_i V_i) / sum(C_i).
    """
    capacitances = list(capacitances)
    voltages = list(voltages)
    if len(capacitances) != len(voltages) or len(capacitances) < 2:
        raise ValueError("a share needs at least two capacitors, each with one voltage, "
                         f"got {len(capacitances)} capacitances and {len(voltages)} voltages")
    for index, (capacitance, voltage) in enumerate(zip(capacitances, voltages)):
        positive(**{f"capacitance[{index}]": capacitance})
        finite(**{f"voltage[{index}]": voltage})
    return sum(c * v for c, v in zip(capacitances, voltages)) / sum(capacitances)


def share(v_a, v_b):
    """Two-point share of equal operand capacitors, Eq. 3.1 (section 3.2)."""
    finite(v_a=v_a, v_b=v_b)
    return 0.5 * (v_a + v_b)


def weighted_share(c_a, v_a, c_b, v_b):
    """Two-point share of unequal operand capacitors, the settled result of Eq. 3.2."""
    return charge_share((c_a, c_b), (v_a, v_b))


def multiply_factor(capacitance, c_steal):
    """m = C / (C + C_s) of a one-point multiply, Eq. 3.3 (section 3.3)."""
    positive(capacitance=capacitance, c_steal=c_steal)
    return capacitance / (capacitance + c_steal)


def share_and_multiply_factor(capacitance, c_steal):
    """m = 2C / (2C + C_s) of a two-point share-and-multiply, Eq. 3.5 (section 3.4)."""
    positive(capacitance=capacitance, c_steal=c_steal)
    return 2 * capacitance / (2 * capacitance + c_steal)


def stealing_capacitance(capacitance, m, points):
    """Stealing capacitor that gives the factor m, the inverse of Eq. 3.3 (points = 1) or 3.5 (points = 2)."""
    positive(capacitance=capacitance)
    within("m", m, 0.0, 1.0, closed=(False, False))
    if points not in (1, 2):
        raise ValueError(f"points must be 1 (multiply) or 2 (share-and-multiply), got {points!r}")
    return points * capacitance * (1 - m) / m


def multiply(v_a, m, v_steal=0.0):
    """Settled one-point multiply, m V_a0 + (1 - m) V_s0, Eq. 3.3."""
    finite(v_a=v_a, v_steal=v_steal)
    within("m", m, 0.0, 1.0, closed=(False, True))
    return m * v_a + (1 - m) * v_steal


def share_and_multiply(v_a, v_b, m, v_steal=0.0):
    """Settled two-point share-and-multiply, m (V_a0 + V_b0) / 2 + (1 - m) V_s0, Eq. 3.5."""
    finite(v_a=v_a, v_b=v_b, v_steal=v_steal)
    within("m", m, 0.0, 1.0, closed=(False, True))
    return m * 0.5 * (v_a + v_b) + (1 - m) * v_steal

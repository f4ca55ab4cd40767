"""Operand and stealing capacitor mismatch, after the reference thesis, section 4.4.

Each exact form comes with the first-order form that the thesis derives from
it. Deltas are absolute capacitance errors in F.
"""

from diasc.validate import finite, positive, within


def _operand(capacitance, delta, name="delta"):
    positive(capacitance=capacitance)
    finite(**{name: delta})
    if not capacitance + delta > 0:
        raise ValueError(f"{name} {delta!r} leaves no capacitance of {capacitance!r}")


def share_mismatch(v_1, v_2, capacitance, delta):
    """Share of C and C + delta holding V_1 and V_2, exact, Eq. 4.7."""
    _operand(capacitance, delta)
    finite(v_1=v_1, v_2=v_2)
    return (capacitance * (v_1 + v_2) + delta * v_2) / (2 * capacitance + delta)


def share_mismatch_first_order(v_1, v_2, capacitance, delta):
    """First-order form of Eq. 4.7: (V_1 + V_2)/2 + (V_2 - V_1)/2 * delta/(2C).

    Eq. 4.8 prints (V_1 - V_2) in the error term. Expanding Eq. 4.7 with
    delta = C_2 - C_1 gives (V_2 - V_1): the larger capacitor pulls the result
    towards its own voltage.
    """
    _operand(capacitance, delta)
    finite(v_1=v_1, v_2=v_2)
    return 0.5 * (v_1 + v_2) + 0.5 * (v_2 - v_1) * delta / (2 * capacitance)


def multiply_mismatch(capacitance, delta, c_steal):
    """Factor m' of a one-point multiply with an operand error delta, exact, Eq. 4.9."""
    _operand(capacitance, delta)
    positive(c_steal=c_steal)
    return (capacitance + delta) / (capacitance + delta + c_steal)


def multiply_mismatch_first_order(m, relative_delta):
    """m (1 + (1 - m) dC/C), Eq. 4.10."""
    within("m", m, 0.0, 1.0, closed=(False, True))
    finite(relative_delta=relative_delta)
    return m * (1 + (1 - m) * relative_delta)


def share_and_multiply_mismatch(capacitance, delta_1, delta_2, c_steal, delta_steal=0.0):
    """Factor m' of a two-point share-and-multiply, exact, Eq. 4.13, 4.16 and 4.18.

    delta_1 and delta_2 are the errors of the operand capacitors and
    delta_steal that of the stealing capacitor.
    """
    _operand(2 * capacitance, delta_1 + delta_2, "delta_1 + delta_2")
    _operand(c_steal, delta_steal, "delta_steal")
    operands = 2 * capacitance + delta_1 + delta_2
    return operands / (operands + c_steal + delta_steal)


def share_and_multiply_mismatch_first_order(m, capacitance, delta_operands, delta_steal=0.0):
    """m (1 + (1 - m) dC/2C)(1 - m dC_s/2C), Eq. 4.14, 4.17 and 4.18.

    delta_operands is the sum of the two operand errors.
    """
    within("m", m, 0.0, 1.0, closed=(False, True))
    positive(capacitance=capacitance)
    finite(delta_operands=delta_operands, delta_steal=delta_steal)
    operand = 1 + (1 - m) * delta_operands / (2 * capacitance)
    steal = 1 - m * delta_steal / (2 * capacitance)
    return m * operand * steal

"""Clock feedthrough of the processing switches, after the reference thesis, sections 4.2 and 6.4.5.

c_overlap is the overlap capacitance from the switch's gate to each of its
terminals. In a transmission gate the pfet gate falls while the nfet gate
rises, so the net overlap is C_ov,n - C_ov,p and may be negative.
"""

from diasc.validate import finite, positive


def _overlap(c_overlap, *capacitances):
    finite(c_overlap=c_overlap)
    for capacitance in capacitances:
        if not abs(c_overlap) < capacitance:
            raise ValueError(f"overlap {c_overlap!r} F must be smaller than the node capacitance {capacitance!r} F")


def feedthrough_step(vdd, c_overlap, capacitance):
    """Voltage step on a node when the gate moves by vdd, Eq. 4.1."""
    positive(vdd=vdd, capacitance=capacitance)
    _overlap(c_overlap, capacitance)
    return vdd * c_overlap / (capacitance + c_overlap)


def feedthrough_charge(vdd, c_overlap, capacitance):
    """Charge that one gate edge puts on a node, V_dd C_ov / (1 + C_ov/C), section 4.2.1."""
    positive(vdd=vdd, capacitance=capacitance)
    _overlap(c_overlap, capacitance)
    return vdd * c_overlap / (1 + c_overlap / capacitance)


def share_feedthrough(c_1, v_1, c_2, v_2, c_overlap, vdd):
    """Both operands after one share with its turn-on and turn-off feedthrough, Eq. 4.2.

    The turn-on charge is shared with the operands and the turn-off charge
    leaves each operand on its own, so the error cancels only when C_1 = C_2.
    """
    return share_and_multiply_feedthrough(c_1, v_1, c_2, v_2, None, 0.0, c_overlap, vdd)[:2]


def share_and_multiply_feedthrough(c_1, v_1, c_2, v_2, c_steal, v_steal, c_overlap, vdd):
    """Operands and stealing capacitor after a share-and-multiply with feedthrough, Eq. 4.3.

    The general form of section 4.2.3: unequal operands and a charged stealing
    capacitor, which two switch overlaps reach. With c_steal None the
    operation is a plain share (Eq. 4.2) and the third result is None.
    """
    positive(c_1=c_1, c_2=c_2, vdd=vdd)
    finite(v_1=v_1, v_2=v_2, v_steal=v_steal)
    if c_steal is None:
        capacitances, voltages, overlaps = (c_1, c_2), (v_1, v_2), (1, 1)
    else:
        positive(c_steal=c_steal)
        capacitances, voltages, overlaps = (c_1, c_2, c_steal), (v_1, v_2, v_steal), (1, 1, 2)
    _overlap(c_overlap, *capacitances)

    steps = [count * feedthrough_charge(vdd, c_overlap, c) for c, count in zip(capacitances, overlaps)]
    charge = sum(c * v for c, v in zip(capacitances, voltages)) + sum(steps)
    shared = charge / sum(capacitances)
    results = [shared - step / c for step, c in zip(steps, capacitances)]
    if c_steal is None:
        results.append(None)
    return tuple(results)


def share_feedthrough_residual(c_1, c_2, c_overlap, vdd):
    """Error left on each operand of a share of C_1 and C_2 after a full phase, from Eq. 4.2.

    It does not depend on the operands' voltages, so it is the result for
    operands at zero.
    """
    return share_feedthrough(c_1, 0.0, c_2, 0.0, c_overlap, vdd)


def share_and_multiply_feedthrough_residual(c_1, c_2, c_steal, c_overlap, vdd):
    """Error left on the operands and the stealing capacitor after a share-and-multiply, from Eq. 4.3.

    With equal operands and C_ov much smaller than C, Eq. 4.3 leaves
    dQ (2C - C_s) / (C (2C + C_s)) on each operand, which vanishes for
    C_s = 2C (m = 1/2), where each switch sees equal capacitance on both
    sides. Section 4.2.3 states C_s = C (m = 2/3) in words, which Eq. 4.3
    with its two overlaps onto C_s does not give.
    """
    return share_and_multiply_feedthrough(c_1, 0.0, c_2, 0.0, c_steal, 0.0, c_overlap, vdd)

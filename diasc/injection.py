"""Charge absorption and injection of the processing switches, after the reference thesis, sections 4.3 and 6.4.6.

Charges are in C. A positive charge raises the node that receives it; the
electrons of an nfet channel are a negative charge and the holes of a pfet
channel a positive one.
"""

import math

from diasc.validate import finite, positive

GATINGS = ("fast", "slow")


def channel_charge(c_channel, v_gate, v_threshold, v_channel):
    """Inversion charge of a switch, (V_G - V_t - V_out) C_ch, Eq. 4.4, as a magnitude.

    It is zero once the overdrive is gone, because then the device holds no
    channel to inject.
    """
    positive(c_channel=c_channel)
    finite(v_gate=v_gate, v_threshold=v_threshold, v_channel=v_channel)
    return c_channel * max(0.0, v_gate - v_threshold - v_channel)


def tgate_channel_charge(c_channel_n, c_channel_p, vdd, v_threshold_n, v_threshold_p, v_channel):
    """Signed charge a transmission gate releases when it opens at v_channel.

    The nfet (gate at vdd) gives back its electrons and the pfet (gate at 0)
    its holes, so the two cancel only near the voltage where both channels hold
    the same charge. v_threshold_p is the magnitude |V_tp|.
    """
    positive(c_channel_p=c_channel_p)
    finite(v_threshold_p=v_threshold_p)
    electrons = channel_charge(c_channel_n, vdd, v_threshold_n, v_channel)
    holes = c_channel_p * max(0.0, v_channel - abs(v_threshold_p))
    return holes - electrons


def injection_split(c_a, c_b, gating="fast"):
    """Part of the channel charge that reaches terminal a.

    Fast gating, or equal impedances at the two terminals, splits it equally
    (sections 4.3.1 and 6.4.6). In slow gating the channel stays connected while
    it empties, so the charge divides as the terminal capacitances do, more to
    the larger one (the sampling lecture, charge injection and clock feedthrough).
    """
    positive(c_a=c_a, c_b=c_b)
    if gating not in GATINGS:
        raise ValueError(f"gating must be one of {', '.join(GATINGS)}, got {gating!r}")
    return 0.5 if gating == "fast" else c_a / (c_a + c_b)


def share_injection(c_a, c_b, charge, gating="fast"):
    """Steps on the two operands of a share when its switch opens, sections 4.3.1 and 4.3.2.

    With equal operands and an equal split both copies step alike, so the
    error is common to them; unequal operands step by different amounts.
    """
    finite(charge=charge)
    split = injection_split(c_a, c_b, gating)
    return split * charge / c_a, (1 - split) * charge / c_b


def pseudo_differential_injection(v_plus, v_minus, capacitance, c_channel_n, c_channel_p,
                                  vdd, v_threshold_n, v_threshold_p):
    """Common and differential step of a pseudo-differential share, section 6.4.6.

    The + and - halves open at different voltages, so their channels hold
    different charge. The difference of their steps is the nonlinear error
    that a pseudo-differential design does not cancel.
    """
    positive(capacitance=capacitance)
    steps = []
    for voltage in (v_plus, v_minus):
        charge = tgate_channel_charge(c_channel_n, c_channel_p, vdd, v_threshold_n, v_threshold_p, voltage)
        steps.append(share_injection(capacitance, capacitance, charge)[0])
    return 0.5 * (steps[0] + steps[1]), steps[0] - steps[1]


def absorption_residual(taken_a, taken_b, capacitance, time_constants):
    """Error left on each copy of a share by unequal charge absorption, section 6.4.6.

    At turn-on the channel takes taken_a from operand a and taken_b from b.
    The common part shifts both copies alike and returns at turn-off, while
    the difference decays as a settling error, so e^-n of it is left.
    """
    finite(taken_a=taken_a, taken_b=taken_b)
    positive(capacitance=capacitance)
    finite(time_constants=time_constants)
    if time_constants < 0:
        raise ValueError(f"time_constants must not be negative, got {time_constants!r}")
    error = 0.5 * (taken_b - taken_a) / capacitance * math.exp(-time_constants)
    return error, -error

"""Errors of a sampling switch, after the sampling lecture.

Gating models give the held voltage as V_out = (1 + gain_error) V_in + offset
for an nfet switch onto a grounded capacitor, from the slides on charge
injection and clock feedthrough. Jitter follows the slides on clock jitter.
"""

import math

from diasc.validate import finite, positive


def slow_gating(capacitance, c_overlap, v_threshold, phi_low):
    """Gain error and offset of a switch whose gate falls slowly.

    The channel empties into the source while the gate falls to
    V_in + V_t, so only the feedthrough of the rest of the edge, from there to
    phi_low, lands on the capacitor.
    """
    positive(capacitance=capacitance, c_overlap=c_overlap)
    finite(v_threshold=v_threshold, phi_low=phi_low)
    ratio = c_overlap / (capacitance + c_overlap)
    return -ratio, -ratio * (v_threshold - phi_low)


def fast_gating(capacitance, c_overlap, width, l_cox, v_threshold, phi_high, phi_low):
    """Gain error and offset of a switch whose gate falls fast.

    Half the channel charge W L C_ox (phi_high - V_in - V_t) lands on the
    capacitor, and the whole edge feeds through the overlap. width is in m
    and l_cox, the gate capacitance per width, in F/m.
    """
    positive(capacitance=capacitance, c_overlap=c_overlap, width=width, l_cox=l_cox)
    finite(v_threshold=v_threshold, phi_high=phi_high, phi_low=phi_low)
    if not phi_high > phi_low:
        raise ValueError(f"phi_high {phi_high!r} must lie above phi_low {phi_low!r}")
    half_channel = width * l_cox / (2 * capacitance)
    ratio = c_overlap / (capacitance + c_overlap)
    return half_channel, -half_channel * (phi_high - v_threshold) - ratio * (phi_high - phi_low)


def jitter_snr(frequency, sigma):
    """Signal-to-noise ratio of a sine sampled with rms timing jitter sigma, 1 / (omega sigma)^2."""
    positive(frequency=frequency, sigma=sigma)
    return 1.0 / (2 * math.pi * frequency * sigma) ** 2


def decibels(power_ratio):
    """10 log10 of a power ratio."""
    positive(power_ratio=power_ratio)
    return 10 * math.log10(power_ratio)

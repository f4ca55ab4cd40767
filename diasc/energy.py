"""Switch energy against settling, after the reference thesis, section 6.5.2.

The proportional model of Eq. 6.16 gives the supply that minimises the energy
of a switch of fixed on-resistance. The kit model sizes a transmission gate for
a settling target from the switch tables and prices it with the gate charge
that its drivers draw, which is also how the energy row is measured: the
supply voltage times the charge taken from it.
"""

import numpy

from diasc.validate import finite, positive, within

BISECTIONS = 60


def switch_energy_at_constant_resistance(vdd, v_threshold, v_cm, exponent=0.5):
    """Relative energy per switch operation, V_dd^2 / (V_dd - (V_t + V_cm))^p, Eq. 6.16.

    The deep-triode resistance is taken as R ~ W^-1 V_ov^-p (footnote 12 of
    the thesis gives p = 0.5 for its devices), so the width that holds R
    grows as V_ov^-p while the gate energy grows as W V_dd^2.
    """
    positive(vdd=vdd, exponent=exponent)
    finite(v_threshold=v_threshold, v_cm=v_cm)
    overdrive = vdd - (v_threshold + v_cm)
    if not overdrive > 0:
        raise ValueError(f"a supply of {vdd!r} V leaves no overdrive above V_t + V_CM = {v_threshold + v_cm!r} V")
    return vdd * vdd / overdrive ** exponent


def optimum_supply(v_threshold, v_cm, exponent=0.5):
    """Supply of least energy at constant resistance, 2 / (2 - p) (V_t + V_CM), from Eq. 6.16."""
    within("exponent", exponent, 0.0, 2.0, closed=(False, False))
    finite(v_threshold=v_threshold, v_cm=v_cm)
    if not v_threshold + v_cm > 0:
        raise ValueError(f"V_t + V_CM must be positive, got {v_threshold + v_cm!r} V")
    return 2 / (2 - exponent) * (v_threshold + v_cm)


def resistance_exponent(supplies, resistances, v_threshold, v_cm):
    """Least-squares p of R ~ V_ov^-p over switch resistances read at several supplies."""
    supplies = numpy.asarray(supplies, dtype=float)
    resistances = numpy.asarray(resistances, dtype=float)
    if supplies.shape != resistances.shape or supplies.size < 2:
        raise ValueError("the fit needs at least two supplies, each with one resistance")
    if not (numpy.all(numpy.isfinite(resistances)) and numpy.all(resistances > 0)):
        raise ValueError("every resistance must be a positive number")
    overdrive = supplies - (v_threshold + v_cm)
    if not numpy.all(overdrive > 0):
        raise ValueError(f"every supply must lie above V_t + V_CM = {v_threshold + v_cm!r} V")
    slope = numpy.polyfit(numpy.log(overdrive), numpy.log(resistances), 1)[0]
    return float(-slope)


def switch_cycle_energy(vdd, gate_charges):
    """Energy that the drivers draw from vdd to turn a switch on and off once, V_dd times the gate charges."""
    positive(vdd=vdd)
    gate_charges = list(gate_charges)
    if not gate_charges:
        raise ValueError("at least one gate charge is needed")
    for index, charge in enumerate(gate_charges):
        positive(**{f"gate_charges[{index}]": charge})
    return vdd * sum(gate_charges)


def width_for_time_constant(resistance_at_width, capacitance, tau, least, most):
    """Narrowest width in [least, most] whose R(W) C is at most tau, by bisection.

    resistance_at_width must fall as the width grows, which a switch does.
    """
    positive(capacitance=capacitance, tau=tau, least=least, most=most)
    if not most > least:
        raise ValueError(f"the width range [{least!r}, {most!r}] is empty")
    if resistance_at_width(most) * capacitance > tau:
        raise ValueError(f"no width up to {most!r} um reaches a time constant of {tau:.4g} s")
    if resistance_at_width(least) * capacitance <= tau:
        return least
    low, high = least, most
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if resistance_at_width(middle) * capacitance > tau:
            low = middle
        else:
            high = middle
    return high


def tgate_for_settling(table, vdd, v_channel, capacitance, duration, time_constants, p_ratio=2.0):
    """Narrowest transmission gate that gives time_constants in duration, and its energy per cycle.

    capacitance is the capacitance that the switch charges, C/2 for a
    two-point share (section 4.5.1). The nfet width is searched over the
    table's widths with the pfet p_ratio times wider, and the resistance is
    read at v_channel on both terminals. vdd must be the table's own supply.
    Returns the nfet width in um and the energy in J that the drivers draw
    from vdd over one on-off cycle.
    """
    positive(duration=duration, time_constants=time_constants, p_ratio=p_ratio)
    widths = table.widths
    least = max(widths[0], widths[0] / p_ratio)
    most = min(widths[-1], widths[-1] / p_ratio)

    def resistance(width):
        return float(table.tgate_resistance(width, p_ratio * width, vdd, v_channel, v_channel))

    width = width_for_time_constant(resistance, capacitance, duration / time_constants, least, most)
    charges = (table.gate_charge("nfet_01v8", width, vdd, v_channel),
               table.gate_charge("pfet_01v8", p_ratio * width, vdd, v_channel))
    return width, switch_cycle_energy(vdd, charges)

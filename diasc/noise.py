"""Noise of charge-domain operations, after the reference thesis, chapter 5.

Variances are in V^2 and capacitances in F. Functions named after an equation
give its closed form. share_noise_covariance gives the same figures for any set
of shorted capacitors from the equilibrium of the network: once the switches
have settled, the node charges follow the Boltzmann distribution under the one
constraint that the switches keep, the total charge, so the covariance of the
node voltages is kT (C^-1 - 1 1^T / C_total).
"""

import math

import numpy

from diasc.validate import finite, positive, within

BOLTZMANN = 1.380649e-23

OPERATIONS = ("share", "multiply", "share_and_multiply")
NODES = ("operand", "steal")


def _factor(m):
    within("m", m, 0.0, 1.0, closed=(False, True))


def sampled_noise(capacitance, temperature):
    """kT/C left on a capacitor when its switch opens, Eq. 5.1."""
    positive(capacitance=capacitance, temperature=temperature)
    return BOLTZMANN * temperature / capacitance


def share_processing_noise(capacitance, temperature):
    """Processing noise of a two-point share with equal operand capacitors.

    Reference thesis, section 5.2.1, Eq. 5.3 and 5.4 (Table 5.1, share row):
    each copy carries 1/2 kT/C and the two copies have correlation -1.

    capacitance is one operand capacitor in F, temperature in K. Returns the
    variance of one copy in V^2 and the correlation between the copies.
    """
    positive(capacitance=capacitance, temperature=temperature)
    kt_over_c = BOLTZMANN * temperature / capacitance
    return 0.5 * kt_over_c, -1.0


def copy_difference_variance(variance, correlation):
    """Variance of the difference of two copies of equal variance."""
    if variance < 0:
        raise ValueError(f"variance must not be negative, got {variance!r}")
    if not -1.0 <= correlation <= 1.0:
        raise ValueError(f"correlation must lie in [-1, 1], got {correlation!r}")
    return 2.0 * variance * (1.0 - correlation)


def share_noise_covariance(capacitances, temperature, initial=None):
    """Covariance of the node voltages after the given capacitors are shorted and settle.

    The processing part is kT (C^-1 - 1 1^T / C_total), which holds the
    closed forms of Eq. 5.4, 5.5, 5.19 and 5.20 as its entries. initial is the
    covariance of the voltages before the switches close (input and reset
    noise, section 5.3); the settled mean sum(C_i V_i) / C_total carries
    c^T K_0 c / C_total^2 of it onto every node, perfectly correlated.
    """
    capacitances = numpy.asarray(capacitances, dtype=float)
    if capacitances.ndim != 1 or capacitances.size < 2:
        raise ValueError("a share needs at least two capacitances")
    for index, capacitance in enumerate(capacitances):
        positive(**{f"capacitance[{index}]": float(capacitance)})
    positive(temperature=temperature)

    total = capacitances.sum()
    kt = BOLTZMANN * temperature
    covariance = kt * (numpy.diag(1.0 / capacitances) - 1.0 / total)
    if initial is not None:
        initial = numpy.asarray(initial, dtype=float)
        if initial.shape != (capacitances.size, capacitances.size):
            raise ValueError(f"initial covariance must be {capacitances.size} x {capacitances.size}, "
                             f"got shape {initial.shape}")
        if not numpy.all(numpy.isfinite(initial)) or not numpy.allclose(initial, initial.T):
            raise ValueError("initial covariance must be finite and symmetric")
        covariance = covariance + capacitances @ initial @ capacitances / total ** 2
    return covariance


def correlation(covariance, first, second):
    """Correlation coefficient of two entries of a covariance matrix."""
    covariance = numpy.asarray(covariance, dtype=float)
    product = covariance[first, first] * covariance[second, second]
    if not product > 0:
        raise ValueError(f"nodes {first} and {second} need a positive variance for a correlation")
    return float(covariance[first, second] / math.sqrt(product))


def weighted_share_processing_noise(c_a, c_b, temperature):
    """Processing noise of a share of unequal capacitors, Eq. 5.5 (section 5.2.1).

    Returns the variances on A and B and their correlation, which is -1 because
    one switch drives both through a capacitive divider.
    """
    positive(c_a=c_a, c_b=c_b, temperature=temperature)
    kt = BOLTZMANN * temperature
    return c_b / (c_a + c_b) * kt / c_a, c_a / (c_a + c_b) * kt / c_b, -1.0


def multiply_processing_noise(capacitance, c_steal, temperature):
    """Processing noise of a one-point multiply, section 5.2.2.

    The operation is a weighted share with C_B = C_s, so Eq. 5.5 gives
    (1 - m) kT/C on the operand and m kT/C_s on the stealing capacitor
    (Table 5.1), with correlation -1.
    """
    return weighted_share_processing_noise(capacitance, c_steal, temperature)


def share_and_multiply_source_noise(m):
    """Noise of one switch of a share-and-multiply onto each node, in kT/C, Eq. 5.16 to 5.18.

    Returns the variance that the switch between A and S puts on A (Eq. 5.16),
    on B (Eq. 5.17) and on S (Eq. 5.18).
    """
    _factor(m)
    if m == 1.0:
        raise ValueError("m must be below 1: a share-and-multiply needs a stealing capacitor")
    on_own = (1 - m + m * m / 8) / (1 - m / 2)
    on_other = m * m / (8 * (1 - m / 2))
    on_steal = m * m / (4 * (1 - m))
    return on_own, on_other, on_steal


def share_and_multiply_transfer(s, resistance, capacitance, m):
    """Noise transfer functions from the switch between A and S to A, B and S, Eq. 5.12 to 5.14.

    s is the Laplace variable (complex, any shape); the switch's noise is a
    voltage source in series with its resistance.
    """
    positive(resistance=resistance, capacitance=capacitance)
    _factor(m)
    rc = resistance * capacitance
    s = numpy.asarray(s, dtype=complex)
    outer = 1 / (1 + s * rc)
    inner = 1 / (1 + s * rc * (1 - m))
    to_a = (1 - m / 2) * (1 + s * rc * (1 - m) / (1 - m / 2)) * inner * outer
    to_b = -m / 2 * inner * outer
    to_s = -m / 2 * inner
    return to_a, to_b, to_s


def share_and_multiply_processing_noise(capacitance, m, temperature):
    """Processing noise of a two-point share-and-multiply, section 5.2.3.

    Returns the variance of each operand copy, (1 - m/2) kT/C (Eq. 5.19), the
    variance of the stealing capacitor, m kT/C_s (Eq. 5.20), and the
    correlations between the copies and between a copy and the stealing
    capacitor. The correlations are the exact ones of the network,
    -m / (2 - m) and -sqrt((1 - m) / (2 - m)); Eq. 5.26 and 5.27 approximate
    them (copy_correlation_printed, steal_correlation_printed).
    """
    _factor(m)
    if m == 1.0:
        variance, rho = share_processing_noise(capacitance, temperature)
        return variance, None, rho, None
    positive(capacitance=capacitance, temperature=temperature)
    kt_over_c = BOLTZMANN * temperature / capacitance
    c_steal = 2 * capacitance * (1 - m) / m
    operand = (1 - m / 2) * kt_over_c
    steal = m * BOLTZMANN * temperature / c_steal
    return operand, steal, -m / (2 - m), -math.sqrt((1 - m) / (2 - m))


def steal_correlation_printed(m):
    """Eq. 5.27 as printed: correlation between an operand copy and the stealing capacitor.

    Like Eq. 5.26, it forms each covariance from the products of rms
    contributions (Eq. 5.25), which equals the cross-integral of two transfer
    functions only where they have the same shape. Eq. 5.12 and 5.14 do not,
    so it departs from the network's own -sqrt((1 - m) / (2 - m)).
    """
    _factor(m)
    if m == 1.0:
        raise ValueError("m must be below 1: a share has no stealing capacitor")
    root = math.sqrt(m * m + 8 * (1 - m))
    return -m / 4 * (root - m) / (math.sqrt(1 - m) * math.sqrt(2 - m))


def share_input_noise(variance_a, variance_b, correlation=0.0):
    """Input noise on the result of a share, Eq. 5.21, with correlated inputs allowed."""
    return _mean_variance(0.5, variance_a, variance_b, correlation)


def share_and_multiply_input_noise(m, variance_a, variance_b, correlation=0.0):
    """Input noise on the result of a share-and-multiply, the first term of Eq. 5.22 (Eq. 5.24)."""
    _factor(m)
    return _mean_variance(m / 2, variance_a, variance_b, correlation)


def _mean_variance(weight, variance_a, variance_b, correlation):
    positive(variance_a=variance_a, variance_b=variance_b)
    within("correlation", correlation, -1.0, 1.0)
    covariance = correlation * math.sqrt(variance_a * variance_b)
    return weight * weight * (variance_a + variance_b + 2 * covariance)


def reset_noise(m, c_steal, temperature):
    """Reset noise of the stealing capacitor on the result, (1 - m)^2 kT/C_s, Eq. 5.23."""
    _factor(m)
    return (1 - m) ** 2 * sampled_noise(c_steal, temperature)


def total_noise(*terms):
    """Sum of noise events that occur at different times, Eq. 5.31."""
    if not terms:
        raise ValueError("total noise needs at least one term")
    for index, term in enumerate(terms):
        finite(**{f"term[{index}]": term})
        if term < 0:
            raise ValueError(f"term[{index}] must not be negative, got {term!r}")
    return sum(terms)


def copy_correlation(m, reset=False, inputs=False):
    """Correlation between the two operand copies of a share-and-multiply.

    Processing noise alone gives -m / (2 - m); with the reset noise of the
    stealing capacitor, -m^2 / (2 - m^2); with sampled inputs of kT/C as well,
    0, because the total is then the network's unconstrained equilibrium.
    Eq. 5.26, 5.29 and 5.30 print approximations of these
    (copy_correlation_printed).
    """
    operation = "share" if m == 1.0 else "share_and_multiply"
    covariance, _ = _two_point(operation, m, reset, inputs)
    return correlation(covariance, 0, 1)


def copy_correlation_printed(m, reset=False, inputs=False):
    """Eq. 5.26, 5.29 and 5.30 as printed (processing, with reset, with reset and inputs).

    Each rests on the products of rms contributions of Eq. 5.25 and reads more
    negative than copy_correlation except at m = 1. Eq. 5.30 gives -1 at
    m = 1, where a share of two sampled inputs leaves uncorrelated copies.
    """
    _factor(m)
    root = math.sqrt(m * m + 8 * (1 - m))
    if inputs:
        return -m / 2 * (1 + root / (2 - m))
    if reset:
        return -m * (root - m * m + 3 * m - 2) / ((2 - m) * (2 - m * m))
    return -m * root / (2 - m) ** 2


def averaged_copies_noise(variance_a, variance_b, correlation, common=0.0):
    """Variance of the mean of two copies, Eq. 5.34 to 5.36.

    correlation is that of the processing noise of the two copies; common is
    the input and reset noise, which is perfectly correlated between them and
    so does not average down.
    """
    positive(variance_a=variance_a, variance_b=variance_b)
    within("correlation", correlation, -1.0, 1.0)
    finite(common=common)
    if common < 0:
        raise ValueError(f"common must not be negative, got {common!r}")
    covariance = correlation * math.sqrt(variance_a * variance_b)
    return 0.25 * (variance_a + variance_b + 2 * covariance) + common


def noise_table(operation, node, m=1.0):
    """One row of Table 5.1: processing, processing plus reset, and total noise.

    Figures are in kT/C of the output node's own capacitor, so kT/C for an
    operand and kT/C_s for the stealing capacitor. Inputs carry kT/C each and
    the stealing capacitor is reset with kT/C_s.
    """
    if node not in NODES:
        raise ValueError(f"node must be one of {', '.join(NODES)}, got {node!r}")
    if operation == "share" and node == "steal":
        raise ValueError("a share has no stealing capacitor")
    figures = []
    for reset, inputs in ((False, False), (True, False), (True, True)):
        covariance, capacitances = _two_point(operation, m, reset, inputs)
        index = 0 if node == "operand" else len(capacitances) - 1
        figures.append(float(covariance[index, index] * capacitances[index]))
    return tuple(figures)


def _two_point(operation, m, reset, inputs):
    """Covariance in units of kT of a two-point operation with one-farad operands."""
    if operation not in OPERATIONS:
        raise ValueError(f"operation must be one of {', '.join(OPERATIONS)}, got {operation!r}")
    _factor(m)
    if operation == "share":
        if m != 1.0:
            raise ValueError(f"a share has m = 1, got {m!r}")
        capacitances = [1.0, 1.0]
    else:
        if m == 1.0:
            raise ValueError(f"{operation} needs m below 1")
        points = 1 if operation == "multiply" else 2
        capacitances = [1.0] * points + [points * (1 - m) / m]

    # the temperature that makes kT one joule keeps every figure in units of kT
    temperature = 1.0 / BOLTZMANN
    variances = numpy.zeros(len(capacitances))
    if inputs:
        variances[:2 if operation != "multiply" else 1] = 1.0
    if reset and operation != "share":
        variances[-1] = 1.0 / capacitances[-1]
    initial = numpy.diag(variances)
    return share_noise_covariance(capacitances, temperature, initial), capacitances

import math

import numpy
import pytest
from scipy.integrate import quad

from diasc.noise import (BOLTZMANN, share_and_multiply_processing_noise, share_and_multiply_source_noise,
                         share_and_multiply_transfer, share_processing_noise)

RESISTANCE, CAPACITANCE, TEMPERATURE = 10e3, 100e-15, 300.0
KT = BOLTZMANN * TEMPERATURE


def integrated(first, second):
    """One-sided integral of 4kTR Re(H_1 H_2*) over frequency, in log f."""
    corner = 1 / (2 * math.pi * RESISTANCE * CAPACITANCE)

    def integrand(log_f):
        f = math.exp(log_f)
        return 4 * KT * RESISTANCE * float(numpy.real(first(f) * numpy.conj(second(f)))) * f

    value, _ = quad(integrand, math.log(corner * 1e-6), math.log(corner * 1e7),
                    limit=500, epsabs=0, epsrel=1e-11)
    return value


def transfer(m, node):
    index = "abs".index(node)
    return lambda f: share_and_multiply_transfer(2j * math.pi * f, RESISTANCE, CAPACITANCE, m)[index]


def test_share_transfer_integrates_to_half_kt_over_c():
    # Eq. 5.2 integrated with the switch's 4kTR gives Eq. 5.3
    def h(f):
        return 0.5 / (1 + 2j * math.pi * f * RESISTANCE * CAPACITANCE / 2)
    variance, _ = share_processing_noise(CAPACITANCE, TEMPERATURE)
    assert integrated(h, h) == pytest.approx(variance, rel=1e-6)


@pytest.mark.parametrize("m", [0.2, 0.5, 0.707, 0.95])
def test_share_and_multiply_transfers_give_eq_5_16_to_5_20(m):
    kt_over_c = KT / CAPACITANCE
    own, other, steal = share_and_multiply_source_noise(m)
    to_a, to_b, to_s = transfer(m, "a"), transfer(m, "b"), transfer(m, "s")
    assert integrated(to_a, to_a) == pytest.approx(own * kt_over_c, rel=1e-6)
    assert integrated(to_b, to_b) == pytest.approx(other * kt_over_c, rel=1e-6)
    assert integrated(to_s, to_s) == pytest.approx(steal * kt_over_c, rel=1e-6)

    # the second switch mirrors the first (Eq. 5.15), so each node sums two sources
    operand, on_steal, rho_copies, rho_steal = share_and_multiply_processing_noise(CAPACITANCE, m, TEMPERATURE)
    variance_a = integrated(to_a, to_a) + integrated(to_b, to_b)
    variance_s = 2 * integrated(to_s, to_s)
    assert variance_a == pytest.approx(operand, rel=1e-6)
    assert variance_s == pytest.approx(on_steal, rel=1e-6)

    # covariances from the cross-integrals, against the network's correlations
    covariance_ab = 2 * integrated(to_a, to_b)
    covariance_as = integrated(to_a, to_s) + integrated(to_b, to_s)
    assert covariance_ab / variance_a == pytest.approx(rho_copies, rel=1e-5)
    assert covariance_as / math.sqrt(variance_a * variance_s) == pytest.approx(rho_steal, rel=1e-5)


def test_integration_tells_a_factor_of_two():
    # the comparison above must not pass a noise model off by two
    m = 0.5
    own, _, _ = share_and_multiply_source_noise(m)
    to_a = transfer(m, "a")
    assert integrated(to_a, to_a) != pytest.approx(2 * own * KT / CAPACITANCE, rel=0.01)
    assert integrated(to_a, to_a) != pytest.approx(0.5 * own * KT / CAPACITANCE, rel=0.01)

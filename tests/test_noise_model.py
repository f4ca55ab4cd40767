import math
from pathlib import Path

import numpy
import pytest

import diasc
from conftest import ROOT
from diasc.noise import (BOLTZMANN, averaged_copies_noise, copy_correlation, copy_correlation_printed,
                         copy_difference_variance, correlation, multiply_processing_noise, noise_table,
                         reset_noise, sampled_noise, share_and_multiply_input_noise,
                         share_and_multiply_processing_noise, share_and_multiply_source_noise, share_input_noise,
                         share_noise_covariance, share_processing_noise, steal_correlation_printed, total_noise,
                         weighted_share_processing_noise)


def test_package_is_this_tree():
    assert Path(diasc.__file__).resolve().parent == ROOT / "diasc"


def test_share_noise_worked_point():
    # 1 pF at 300 K: kT/C = 4.1419e-9 V^2, half of it on each copy
    variance, correlation = share_processing_noise(1e-12, 300.0)
    assert variance == pytest.approx(2.07097e-9, rel=1e-5)
    assert correlation == -1.0


def test_share_noise_scales_with_temperature_and_capacitance():
    base, _ = share_processing_noise(180e-15, 298.15)
    assert share_processing_noise(360e-15, 298.15)[0] == pytest.approx(base / 2)
    assert share_processing_noise(180e-15, 2 * 298.15)[0] == pytest.approx(2 * base)


def test_copy_difference_of_a_share_is_two_kt_over_c():
    capacitance, temperature = 180e-15, 298.15
    variance, correlation = share_processing_noise(capacitance, temperature)
    difference = copy_difference_variance(variance, correlation)
    assert difference == pytest.approx(2 * BOLTZMANN * temperature / capacitance)
    assert math.sqrt(difference) == pytest.approx(213.86e-6, rel=1e-4)


def test_copy_difference_limits_of_correlation():
    assert copy_difference_variance(1.0, 1.0) == 0.0
    assert copy_difference_variance(1.0, 0.0) == 2.0


@pytest.mark.parametrize("capacitance, temperature", [(0.0, 300.0), (-1e-15, 300.0),
                                                      (1e-15, 0.0), (float("nan"), 300.0)])
def test_share_noise_refuses_bad_input(capacitance, temperature):
    with pytest.raises(ValueError):
        share_processing_noise(capacitance, temperature)


@pytest.mark.parametrize("variance, correlation", [(-1.0, 0.0), (1.0, -1.01), (1.0, 1.01)])
def test_copy_difference_refuses_bad_input(variance, correlation):
    with pytest.raises(ValueError):
        copy_difference_variance(variance, correlation)


def test_sampled_noise_worked_point():
    assert sampled_noise(200e-15, 300.0) == pytest.approx(2.0709e-8, rel=1e-4)


def test_covariance_of_a_share_is_eq_5_4():
    variance, correlation = share_processing_noise(180e-15, 298.15)
    covariance = share_noise_covariance([180e-15, 180e-15], 298.15)
    assert covariance[0, 0] == pytest.approx(variance)
    assert covariance[1, 1] == pytest.approx(variance)
    assert covariance[0, 1] / covariance[0, 0] == pytest.approx(correlation)


def test_weighted_share_is_eq_5_5():
    c_a, c_b, temperature = 100e-15, 300e-15, 300.0
    kt = BOLTZMANN * temperature
    variance_a, variance_b, rho = weighted_share_processing_noise(c_a, c_b, temperature)
    assert variance_a == pytest.approx(0.75 * kt / c_a)
    assert variance_b == pytest.approx(0.25 * kt / c_b)
    assert rho == -1.0
    covariance = share_noise_covariance([c_a, c_b], temperature)
    assert numpy.diag(covariance) == pytest.approx([variance_a, variance_b])
    assert correlation(covariance, 0, 1) == pytest.approx(-1.0)


def test_multiply_rows_of_table_5_1():
    c, m, temperature = 100e-15, 0.25, 300.0
    c_steal = c * (1 - m) / m
    kt = BOLTZMANN * temperature
    operand, steal, _ = multiply_processing_noise(c, c_steal, temperature)
    assert operand == pytest.approx((1 - m) * kt / c)
    assert steal == pytest.approx(m * kt / c_steal)


@pytest.mark.parametrize("m", [0.3, 0.541, 0.707, 0.9])
def test_share_and_multiply_is_eq_5_19_and_5_20(m):
    c, temperature = 100e-15, 300.0
    kt = BOLTZMANN * temperature
    c_steal = 2 * c * (1 - m) / m
    operand, steal, rho_copies, rho_steal = share_and_multiply_processing_noise(c, m, temperature)
    assert operand == pytest.approx((1 - m / 2) * kt / c)
    assert steal == pytest.approx(m * kt / c_steal)
    assert steal == pytest.approx(0.5 * m * m / (1 - m) * kt / c)

    # the same figures from the network's covariance
    covariance = share_noise_covariance([c, c, c_steal], temperature)
    assert numpy.diag(covariance) == pytest.approx([operand, operand, steal])
    assert correlation(covariance, 0, 1) == pytest.approx(rho_copies)
    assert correlation(covariance, 0, 2) == pytest.approx(rho_steal)

    # the switch contributions of Eq. 5.16 to 5.18 add up to Eq. 5.19 and 5.20
    own, other, on_steal = share_and_multiply_source_noise(m)
    assert own + other == pytest.approx(1 - m / 2)
    assert 2 * on_steal == pytest.approx(steal / (kt / c))


def test_share_and_multiply_at_m_one_is_a_share():
    operand, steal, rho, _ = share_and_multiply_processing_noise(100e-15, 1.0, 300.0)
    assert (operand, rho) == share_processing_noise(100e-15, 300.0)
    assert steal is None


@pytest.mark.parametrize("operation, node, m, printed", [
    ("share", "operand", 1.0, (0.5, 0.5, 1.0)),
    ("multiply", "operand", 0.4, (0.6, 1 - 0.16, 1.0)),
    ("multiply", "steal", 0.4, (0.4, None, 1.0)),
    ("share_and_multiply", "operand", 0.4, (0.8, 1 - 0.08, 1.0)),
    ("share_and_multiply", "steal", 0.4, (0.4, 1 - 0.4 + 0.16, 1.0)),
])
def test_rows_of_table_5_1(operation, node, m, printed):
    figures = noise_table(operation, node, m)
    for figure, value in zip(figures, printed):
        if value is not None:
            assert figure == pytest.approx(value)


def test_multiply_steal_with_reset_adds_up_to_kt_over_cs():
    # Table 5.1 prints 1 - m^2 for this cell, which would not sum to the
    # total of 1 kT/C_s in its last column; the reset noise (1 - m)^2 kT/C_s
    # on top of the processing noise m kT/C_s gives 1 - m + m^2
    m = 0.4
    _, with_reset, total = noise_table("multiply", "steal", m)
    assert with_reset == pytest.approx(1 - m + m * m)
    assert total - with_reset == pytest.approx(m * m * (1 - m) / m)


def test_input_and_reset_noise_worked_points():
    kt_over_c = 1.0
    # Eq. 5.21: two inputs of kT/C give kT/2C
    assert share_input_noise(kt_over_c, kt_over_c) == pytest.approx(0.5)
    # and fully correlated inputs do not average
    assert share_input_noise(kt_over_c, kt_over_c, 1.0) == pytest.approx(1.0)
    # Eq. 5.24 and 5.23 at m = 0.5 in kT/C units
    m = 0.5
    assert share_and_multiply_input_noise(m, kt_over_c, kt_over_c) == pytest.approx(m * m / 2)
    c, temperature = 100e-15, 300.0
    c_steal = 2 * c * (1 - m) / m
    assert reset_noise(m, c_steal, temperature) == pytest.approx(m * (1 - m) / 2 * sampled_noise(c, temperature))


def test_total_noise_of_share_and_multiply_is_kt_over_c():
    # Eq. 5.32: input, processing and reset noise add up to kT/C
    c, m, temperature = 100e-15, 0.6, 300.0
    kt_over_c = sampled_noise(c, temperature)
    c_steal = 2 * c * (1 - m) / m
    processing, _, _, _ = share_and_multiply_processing_noise(c, m, temperature)
    total = total_noise(share_and_multiply_input_noise(m, kt_over_c, kt_over_c),
                        processing, reset_noise(m, c_steal, temperature))
    assert total == pytest.approx(kt_over_c)


@pytest.mark.parametrize("m", [0.3, 0.541, 0.707, 0.9])
def test_copy_correlations_exact(m):
    assert copy_correlation(m) == pytest.approx(-m / (2 - m))
    assert copy_correlation(m, reset=True) == pytest.approx(-m * m / (2 - m * m))
    assert copy_correlation(m, reset=True, inputs=True) == pytest.approx(0.0, abs=1e-12)


def test_printed_correlations_agree_at_m_one():
    assert copy_correlation_printed(1.0) == pytest.approx(-1.0)
    assert copy_correlation_printed(1.0, reset=True) == pytest.approx(-1.0)
    assert copy_correlation(1.0) == pytest.approx(-1.0)
    assert copy_correlation(1.0, reset=True) == pytest.approx(-1.0)
    # two sampled inputs shared leave uncorrelated copies, where Eq. 5.30 prints -1
    assert copy_correlation(1.0, reset=True, inputs=True) == pytest.approx(0.0, abs=1e-12)
    assert copy_correlation_printed(1.0, reset=True, inputs=True) == pytest.approx(-1.0)


def test_table_6_1_stage_3_correlation_is_eq_5_29():
    # Table 6.1 lists -0.29 for a share-and-multiply of m = 0.541, which is
    # Eq. 5.29 as printed; the network itself gives -0.171
    assert copy_correlation_printed(0.541, reset=True) == pytest.approx(-0.29, abs=0.005)
    assert copy_correlation(0.541, reset=True) == pytest.approx(-0.1714, abs=1e-3)


PRINTED = {
    "5.26": (copy_correlation_printed, copy_correlation),
    "5.27": (steal_correlation_printed, lambda m: share_and_multiply_processing_noise(100e-15, m, 300.0)[3]),
    "5.29": (lambda m: copy_correlation_printed(m, reset=True), lambda m: copy_correlation(m, reset=True)),
    "5.30": (lambda m: copy_correlation_printed(m, reset=True, inputs=True),
             lambda m: copy_correlation(m, reset=True, inputs=True)),
}


# each printed form builds its covariance from products of rms contributions
# (Eq. 5.25), which the cross-integral of two differently shaped transfer
# functions does not equal
@pytest.mark.xfail(strict=True, reason="printed correlation departs from the network's")
@pytest.mark.parametrize("equation", sorted(PRINTED))
@pytest.mark.parametrize("m", [0.3, 0.5, 0.8])
def test_printed_correlations_match_the_network(equation, m):
    printed, exact = PRINTED[equation]
    assert printed(m) == pytest.approx(exact(m), abs=0.01)


@pytest.mark.parametrize("m", [0.5, 0.9])
def test_averaging_two_copies(m):
    # Eq. 5.34 with the network's correlation gives (1 - m) kT/2C, and Eq. 5.36
    # with input and reset noise gives kT/2C
    c, temperature = 100e-15, 300.0
    kt_over_c = sampled_noise(c, temperature)
    operand, _, rho, _ = share_and_multiply_processing_noise(c, m, temperature)
    assert averaged_copies_noise(operand, operand, rho) == pytest.approx((1 - m) / 2 * kt_over_c)
    common = (share_and_multiply_input_noise(m, kt_over_c, kt_over_c)
              + reset_noise(m, 2 * c * (1 - m) / m, temperature))
    assert averaged_copies_noise(operand, operand, rho, common) == pytest.approx(0.5 * kt_over_c)
    total = operand + common
    assert averaged_copies_noise(operand, operand, rho, common) == pytest.approx(
        0.5 * (1 + copy_correlation(m, reset=True, inputs=True)) * total)


def test_averaging_a_share_removes_its_processing_noise():
    variance, rho = share_processing_noise(100e-15, 300.0)
    assert averaged_copies_noise(variance, variance, rho) == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("call", [
    lambda: sampled_noise(0.0, 300.0),
    lambda: share_noise_covariance([1e-15], 300.0),
    lambda: share_noise_covariance([1e-15, -1e-15], 300.0),
    lambda: share_noise_covariance([1e-15, 1e-15], 300.0, numpy.zeros((3, 3))),
    lambda: share_noise_covariance([1e-15, 1e-15], 300.0, [[0.0, 1.0], [0.0, 0.0]]),
    lambda: share_and_multiply_processing_noise(1e-15, 0.0, 300.0),
    lambda: share_and_multiply_processing_noise(1e-15, 1.01, 300.0),
    lambda: share_and_multiply_source_noise(1.0),
    lambda: steal_correlation_printed(1.0),
    lambda: share_input_noise(1.0, 1.0, 1.5),
    lambda: averaged_copies_noise(1.0, 1.0, -1.0, -0.1),
    lambda: total_noise(),
    lambda: total_noise(1.0, -1.0),
    lambda: noise_table("share", "steal"),
    lambda: noise_table("multiply", "operand", 1.0),
    lambda: noise_table("nokit", "operand"),
    lambda: noise_table("share", "nokit"),
    lambda: correlation(numpy.zeros((2, 2)), 0, 1),
])
def test_bad_noise_inputs_refused(call):
    with pytest.raises(ValueError):
        call()

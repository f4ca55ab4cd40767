import math

import numpy
import pytest

from diasc.settling import (copy_error, effective_time_constants, iterative_share, iterative_share_and_multiply,
                            iterative_tracking, multiply_settling, settling_error, share_and_multiply_settling,
                            share_and_multiply_time_constants, share_settling, share_time_constant, solve_share,
                            solve_share_and_multiply, solve_tracking, swap_ratio, swapped_copies,
                            time_constants_needed, weighted_share_settling)
from diasc.switch_tables import load_switch_table

C, R = 180e-15, 10e3


def constant(resistance):
    return lambda v_1, v_2: resistance


def test_time_constants_for_the_settling_row():
    # 0.2 % of full scale takes ln(500) = 6.21 time constants of a full-scale step
    assert time_constants_needed(0.002) == pytest.approx(math.log(500))
    assert math.exp(-time_constants_needed(0.01)) == pytest.approx(0.01)


def test_share_closed_form_worked_point():
    tau = share_time_constant(R, C)
    assert tau == pytest.approx(0.9e-9)
    v_a, v_b = share_settling(0.9, 0.5, 2 * tau, tau)
    assert v_a == pytest.approx(0.7 + 0.2 * math.exp(-2))
    assert v_b == pytest.approx(0.7 - 0.2 * math.exp(-2))
    assert settling_error(v_a, v_b, 0.2) == pytest.approx(math.exp(-2))


def test_weighted_share_reduces_to_the_share():
    tau = share_time_constant(R, C)
    assert weighted_share_settling(C, 0.9, C, 0.5, 1e-9, R) == pytest.approx(share_settling(0.9, 0.5, 1e-9, tau))


@pytest.mark.parametrize("t", [0.0, 1e-9, 1e-6])
def test_weighted_share_keeps_charge(t):
    v_a, v_b = weighted_share_settling(C, 0.9, 2 * C, 0.3, t, R)
    assert C * v_a + 2 * C * v_b == pytest.approx(C * 0.9 + 2 * C * 0.3)
    if t == 0.0:
        assert (v_a, v_b) == pytest.approx((0.9, 0.3))
    if t == 1e-6:
        assert v_a == pytest.approx(v_b)


def test_multiply_settles_to_eq_3_3():
    m = 0.25
    tau = R * C * (3 * C) / (4 * C)
    v_a, v_s = multiply_settling(0.8, 0.0, 0.0, m, tau)
    assert (v_a, v_s) == pytest.approx((0.8, 0.0))
    v_a, v_s = multiply_settling(0.8, 0.1, 1e-6, m, tau)
    assert v_a == pytest.approx(v_s)
    assert v_a == pytest.approx(m * 0.8 + (1 - m) * 0.1)


def test_multiply_against_ode():
    m, c_steal = 0.25, 3 * C
    tau = R * C * c_steal / (C + c_steal)
    ode = solve_share(0.8, 0.1, 2 * tau, constant(R), C, c_steal)
    assert multiply_settling(0.8, 0.1, 2 * tau, m, tau) == pytest.approx(ode, rel=1e-8)


@pytest.mark.parametrize("m", [0.3, 0.6, 0.9])
def test_share_and_multiply_closed_form_against_ode(m):
    c_steal = 2 * C * (1 - m) / m
    tau_sum, tau_difference = share_and_multiply_time_constants(R, C, m)
    assert tau_difference == pytest.approx(R * C)
    assert tau_sum == pytest.approx(R * (C * c_steal / 2) / (C + c_steal / 2))
    t = 1.5 * tau_difference
    v_a, v_b, _ = solve_share_and_multiply(0.25, -0.15, 0.0, t, constant(R), C, c_steal)
    assert share_and_multiply_settling(0.25, -0.15, t, m, tau_sum, tau_difference) == \
        pytest.approx((v_a, v_b), rel=1e-7)


def test_swap_is_never_worse():
    t = 1e-9
    taus = numpy.linspace(0.1e-9, 0.4e-9, 13)
    for tau_plus in taus:
        for tau_minus in taus:
            plain = copy_error(0.2, -0.2, t, tau_plus, tau_minus)
            swapped = copy_error(0.2, -0.2, t, tau_plus, tau_minus, swapped=True)
            assert abs(swapped) <= abs(plain)
            assert swapped / plain == pytest.approx(swap_ratio(t, tau_plus, tau_minus), abs=1e-12)
    assert copy_error(0.2, -0.2, t, 0.2e-9, 0.2e-9, swapped=True) == 0.0


def test_swap_sense_follows_the_slower_half():
    # the slower half leaves more error, and the swapped error takes its sign
    assert swap_ratio(1e-9, 0.3e-9, 0.2e-9) > 0
    assert swap_ratio(1e-9, 0.2e-9, 0.3e-9) < 0


def test_swapped_copies_from_node_voltages():
    # a share of a+ = 0.2, b+ = -0.2 half settled on each half
    plus = share_settling(0.2, -0.2, 1e-9, 0.3e-9)
    minus = share_settling(-0.2, 0.2, 1e-9, 0.2e-9)
    a_copy, b_copy = swapped_copies(plus[0], minus[0], plus[1], minus[1])
    ideal = 0.0
    expected = copy_error(0.2, -0.2, 1e-9, 0.3e-9, 0.2e-9, swapped=True)
    assert a_copy - ideal == pytest.approx(expected)
    assert b_copy - ideal == pytest.approx(-expected)


def test_iterative_share_is_exact_for_a_fixed_resistance():
    tau = share_time_constant(R, C)
    assert iterative_share(0.9, 0.5, 3 * tau, constant(R), C, steps=7) == \
        pytest.approx(share_settling(0.9, 0.5, 3 * tau, tau), rel=1e-12)


def test_iterative_share_and_multiply_is_exact_for_a_fixed_resistance():
    m = 0.6
    c_steal = 2 * C * (1 - m) / m
    tau_sum, tau_difference = share_and_multiply_time_constants(R, C, m)
    v_a, v_b, _ = iterative_share_and_multiply(0.25, -0.15, 0.0, 2 * R * C, constant(R), C, c_steal, steps=5)
    assert (v_a, v_b) == pytest.approx(share_and_multiply_settling(0.25, -0.15, 2 * R * C, m, tau_sum,
                                                                   tau_difference), rel=1e-10)


def test_effective_time_constants_recover_fixed_ones():
    m = 0.6
    tau_sum, tau_difference = share_and_multiply_time_constants(R, C, m)
    t = 2e-9
    v_a, v_b = share_and_multiply_settling(0.25, 0.05, t, m, tau_sum, tau_difference)
    assert effective_time_constants(0.25, 0.05, v_a, v_b, t, m) == pytest.approx((tau_sum, tau_difference))
    v_a, v_b = share_settling(0.9, 0.5, t, 1e-9)
    assert effective_time_constants(0.9, 0.5, v_a, v_b, t) == (None, pytest.approx(1e-9))


def test_tracking_with_a_fixed_resistance():
    assert iterative_tracking(0.4, 0.6, R * C, constant(R), C, steps=3) == \
        pytest.approx(0.6 - 0.2 * math.exp(-1), rel=1e-12)
    assert solve_tracking(0.4, 0.6, R * C, constant(R), C) == pytest.approx(0.6 - 0.2 * math.exp(-1), rel=1e-8)


@pytest.mark.parametrize("call", [
    lambda: time_constants_needed(0.0),
    lambda: time_constants_needed(1.0),
    lambda: settling_error(0.1, 0.2, 0.0),
    lambda: share_settling(0.9, 0.5, -1e-9, 1e-9),
    lambda: share_settling(0.9, 0.5, 1e-9, 0.0),
    lambda: multiply_settling(0.9, 0.0, 1e-9, 1.0, 1e-9),
    lambda: share_and_multiply_settling(0.9, 0.5, 1e-9, 0.5, float("nan"), 1e-9),
    lambda: copy_error(0.2, -0.2, 1e-9, 0.0, 1e-9),
    lambda: iterative_share(0.9, 0.5, 1e-9, constant(R), C, steps=0),
    lambda: iterative_share(0.9, 0.5, 1e-9, constant(R), C, steps=2.5),
    lambda: iterative_share(0.9, 0.5, 1e-9, constant(float("nan")), C),
    lambda: iterative_share(0.9, 0.5, 1e-9, constant(-1.0), C),
    lambda: iterative_share_and_multiply(0.9, 0.5, 0.0, 1e-9, constant(0.0), C, C),
    lambda: effective_time_constants(0.5, 0.5, 0.5, 0.5, 1e-9),
    lambda: effective_time_constants(0.9, 0.5, 0.5, 0.9, 1e-9),
])
def test_bad_settling_inputs_refused(call):
    with pytest.raises(ValueError):
        call()


# the same resistance, R(V) of a minimum T-gate at ss from the switch tables,
# in the iterative forms and in the direct solution

@pytest.fixture(scope="module")
def tgate():
    table = load_switch_table("ss")
    return lambda v_1, v_2: table.tgate_resistance(0.42, 0.42, table.supply, v_1, v_2)


@pytest.mark.parametrize("v_cm", [0.5, 0.8, 1.1])
def test_iterative_share_against_direct_solution(tgate, v_cm):
    v_a0, v_b0 = v_cm + 0.15, v_cm - 0.15
    duration = 5.5 * tgate(v_cm, v_cm) * C / 2
    iterated = iterative_share(v_a0, v_b0, duration, tgate, C)
    direct = solve_share(v_a0, v_b0, duration, tgate, C, C)
    error = iterated[0] - iterated[1]
    assert error == pytest.approx(direct[0] - direct[1], rel=0.02)


def test_voltage_dependence_moves_the_error(tgate):
    # at 0.8 V the T-gate is near its slowest, so operands away from V_CM
    # settle faster than R(V_CM) says and leave about two thirds of the error
    v_cm = 0.8
    duration = 5.5 * tgate(v_cm, v_cm) * C / 2
    v_a, v_b = solve_share(v_cm + 0.15, v_cm - 0.15, duration, tgate, C, C)
    fixed = 0.3 * math.exp(-5.5)
    assert 0.5 < (v_a - v_b) / fixed < 0.8


@pytest.mark.parametrize("v_cm", [0.5, 0.8, 1.1])
def test_iterative_share_and_multiply_against_direct_solution(tgate, v_cm):
    m = 0.6
    c_steal = 2 * C * (1 - m) / m
    v_a0, v_b0 = v_cm + 0.15, v_cm - 0.15
    duration = 4 * tgate(v_cm, v_cm) * C
    v_a, v_b, v_s = iterative_share_and_multiply(v_a0, v_b0, v_cm, duration, tgate, C, c_steal)
    d_a, d_b, d_s = solve_share_and_multiply(v_a0, v_b0, v_cm, duration, tgate, C, c_steal)
    assert v_a - v_b == pytest.approx(d_a - d_b, rel=0.02)
    assert 0.5 * (v_a + v_b) - v_s == pytest.approx(0.5 * (d_a + d_b) - d_s, rel=0.05, abs=1e-6)
    # the total charge is kept
    assert C * (v_a + v_b) + c_steal * v_s == pytest.approx(C * (v_a0 + v_b0) + c_steal * v_cm, rel=1e-12)


@pytest.mark.parametrize("v_cm", [0.5, 0.8, 1.1])
def test_iterative_tracking_against_direct_solution(tgate, v_cm):
    duration = 5 * tgate(v_cm, v_cm) * C
    start, target = v_cm - 0.15, v_cm + 0.15
    iterated = iterative_tracking(start, target, duration, tgate, C)
    direct = solve_tracking(start, target, duration, tgate, C)
    assert target - iterated == pytest.approx(target - direct, rel=0.02)


@pytest.mark.parametrize("v_cm", [0.5, 0.8, 1.1])
@pytest.mark.parametrize("swing", [0.05, 0.15, 0.3])
def test_swap_helps_with_voltage_dependent_halves(tgate, v_cm, swing):
    # + half from (v_cm + s, v_cm - s), - half the mirror image; each half
    # settles through its own R(V)
    duration = 5.5 * tgate(v_cm, v_cm) * C / 2
    a_plus, b_plus = iterative_share(v_cm + swing, v_cm - swing, duration, tgate, C)
    a_minus, b_minus = iterative_share(v_cm - swing, v_cm + swing, duration, tgate, C)
    plain = abs((a_plus - a_minus) - (b_plus - b_minus))
    swapped = abs(numpy.subtract(*swapped_copies(a_plus, a_minus, b_plus, b_minus)))
    assert swapped <= plain


def test_uniform_interpolation():
    from diasc.settling import uniform_interpolation

    f = uniform_interpolation(0.4, 0.6, [10.0, 20.0, 40.0])
    assert f(0.4) == 10.0 and f(0.5) == 20.0 and f(0.6) == 40.0
    assert f(0.45) == pytest.approx(15.0) and f(0.575) == pytest.approx(35.0)
    assert f(0.3) == 10.0 and f(0.7) == 40.0
    assert uniform_interpolation(0.5, 0.5, [7.0, 7.0])(0.9) == 7.0
    with pytest.raises(ValueError):
        uniform_interpolation(0.6, 0.4, [1.0, 2.0])
    with pytest.raises(ValueError):
        uniform_interpolation(0.4, 0.6, [1.0])

import pytest

from diasc.mismatch import (multiply_mismatch, multiply_mismatch_first_order, share_and_multiply_mismatch,
                            share_and_multiply_mismatch_first_order, share_mismatch, share_mismatch_first_order)
from diasc.operations import charge_share

C = 100e-15


def test_share_mismatch_worked_point():
    # C_1 = 100 fF at 0.8 V, C_2 = 101 fF at 0.2 V: 100.2 fC / 201 fF
    assert share_mismatch(0.8, 0.2, C, 1e-15) == pytest.approx(100.2 / 201)
    assert share_mismatch(0.8, 0.2, C, 1e-15) == pytest.approx(charge_share([C, C + 1e-15], [0.8, 0.2]))


@pytest.mark.parametrize("v_1, v_2", [(0.8, 0.2), (0.2, 0.8)])
def test_share_first_order_against_exact_in_both_orders(v_1, v_2):
    delta = 0.5e-15
    exact = share_mismatch(v_1, v_2, C, delta)
    first = share_mismatch_first_order(v_1, v_2, C, delta)
    ideal = 0.5 * (v_1 + v_2)
    # the error's sign follows V_2 - V_1, and the first order holds it to (dC/2C)^2
    assert (exact - ideal) * (v_2 - v_1) > 0
    assert first - ideal == pytest.approx(exact - ideal, rel=0.01)


def test_eq_4_8_as_printed_has_the_wrong_sense():
    v_1, v_2, delta = 0.8, 0.2, 1e-15
    printed = 0.5 * (v_1 + v_2) + 0.5 * (v_1 - v_2) * delta / (2 * C)
    exact = share_mismatch(v_1, v_2, C, delta)
    assert abs(printed - exact) > 100 * abs(share_mismatch_first_order(v_1, v_2, C, delta) - exact)


def test_multiply_mismatch_exact_and_first_order():
    c_steal = 3 * C
    m = C / (C + c_steal)
    assert multiply_mismatch(C, 0.0, c_steal) == pytest.approx(m)
    exact = multiply_mismatch(C, 0.01 * C, c_steal)
    assert exact == pytest.approx(101 / 401)
    assert multiply_mismatch_first_order(m, 0.01) - m == pytest.approx(exact - m, rel=0.01)


@pytest.mark.parametrize("m", [0.3, 0.5, 0.8])
def test_share_and_multiply_mismatch_exact_and_first_order(m):
    c_steal = 2 * C * (1 - m) / m
    assert share_and_multiply_mismatch(C, 0.0, 0.0, c_steal) == pytest.approx(m)

    operands = share_and_multiply_mismatch(C, 0.7e-15, 0.3e-15, c_steal)
    first = share_and_multiply_mismatch_first_order(m, C, 1e-15)
    assert first - m == pytest.approx(operands - m, rel=0.02)
    assert operands > m

    steal = share_and_multiply_mismatch(C, 0.0, 0.0, c_steal, 1e-15)
    first = share_and_multiply_mismatch_first_order(m, C, 0.0, 1e-15)
    assert first - m == pytest.approx(steal - m, rel=0.02)
    assert steal < m

    both = share_and_multiply_mismatch(C, 0.5e-15, 0.5e-15, c_steal, 1e-15)
    first = share_and_multiply_mismatch_first_order(m, C, 1e-15, 1e-15)
    # second-order terms only, small beside either effect alone
    assert first - m == pytest.approx(both - m, abs=0.02 * max(abs(operands - m), abs(steal - m)))


@pytest.mark.parametrize("call", [
    lambda: share_mismatch(0.1, 0.2, C, -C),
    lambda: share_mismatch(0.1, 0.2, 0.0, 0.0),
    lambda: share_mismatch_first_order(0.1, float("inf"), C, 0.0),
    lambda: multiply_mismatch(C, 0.0, 0.0),
    lambda: multiply_mismatch_first_order(1.2, 0.01),
    lambda: share_and_multiply_mismatch(C, -C, -C, C),
    lambda: share_and_multiply_mismatch(C, 0.0, 0.0, C, -2 * C),
    lambda: share_and_multiply_mismatch_first_order(0.0, C, 0.0),
])
def test_bad_mismatch_inputs_refused(call):
    with pytest.raises(ValueError):
        call()

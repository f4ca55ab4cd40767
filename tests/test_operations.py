import pytest

from diasc.operations import (charge_share, multiply, multiply_factor, share, share_and_multiply,
                              share_and_multiply_factor, stealing_capacitance, weighted_share)


def test_share_is_the_mean():
    assert share(0.9, 0.5) == pytest.approx(0.7)


def test_weighted_share_follows_the_charge():
    # 100 fF at 1 V and 300 fF at 0 V end at 0.25 V
    assert weighted_share(100e-15, 1.0, 300e-15, 0.0) == pytest.approx(0.25)
    assert weighted_share(100e-15, 0.3, 100e-15, 0.7) == pytest.approx(share(0.3, 0.7))


def test_charge_share_of_many_capacitors():
    assert charge_share([1e-15, 2e-15, 3e-15], [0.6, 0.3, 0.1]) == pytest.approx(1.5 / 6)


def test_factors_and_their_inverse():
    assert multiply_factor(100e-15, 300e-15) == pytest.approx(0.25)
    assert share_and_multiply_factor(100e-15, 200e-15) == pytest.approx(0.5)
    for m in (0.2, 0.5, 0.707):
        assert multiply_factor(90e-15, stealing_capacitance(90e-15, m, 1)) == pytest.approx(m)
        assert share_and_multiply_factor(90e-15, stealing_capacitance(90e-15, m, 2)) == pytest.approx(m)


def test_multiply_with_and_without_offset():
    assert multiply(0.8, 0.25) == pytest.approx(0.2)
    assert multiply(0.8, 0.25, v_steal=0.4) == pytest.approx(0.2 + 0.3)


def test_share_and_multiply_is_the_charge_of_three_capacitors():
    c, c_steal, v_a, v_b, v_s = 100e-15, 60e-15, 0.9, 0.3, 0.5
    m = share_and_multiply_factor(c, c_steal)
    assert share_and_multiply(v_a, v_b, m, v_s) == pytest.approx(charge_share([c, c, c_steal], [v_a, v_b, v_s]))
    assert share_and_multiply(v_a, v_b, 1.0) == pytest.approx(share(v_a, v_b))


@pytest.mark.parametrize("call", [
    lambda: charge_share([1e-15], [0.1]),
    lambda: charge_share([1e-15, 1e-15], [0.1]),
    lambda: charge_share([1e-15, 0.0], [0.1, 0.2]),
    lambda: charge_share([1e-15, 1e-15], [0.1, float("nan")]),
    lambda: share(0.1, None),
    lambda: multiply_factor(0.0, 1e-15),
    lambda: stealing_capacitance(1e-15, 1.0, 1),
    lambda: stealing_capacitance(1e-15, 0.0, 2),
    lambda: stealing_capacitance(1e-15, 0.5, 3),
    lambda: multiply(0.5, 1.0001),
    lambda: share_and_multiply(0.5, 0.5, 0.0),
])
def test_bad_operands_refused(call):
    with pytest.raises(ValueError):
        call()

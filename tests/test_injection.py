import math

import pytest

from diasc.injection import (absorption_residual, channel_charge, injection_split, pseudo_differential_injection,
                             share_injection, tgate_channel_charge)

C = 100e-15


def test_channel_charge_is_eq_4_4():
    # 1 fF of channel at 1.8 V gate, 0.45 V threshold and 0.6 V out
    assert channel_charge(1e-15, 1.8, 0.45, 0.6) == pytest.approx(0.75e-15)
    assert channel_charge(1e-15, 1.8, 0.45, 1.5) == 0.0


def test_tgate_charge_changes_sign_across_the_range():
    low = tgate_channel_charge(1e-15, 1e-15, 1.8, 0.45, 0.45, 0.3)
    high = tgate_channel_charge(1e-15, 1e-15, 1.8, 0.45, 0.45, 1.5)
    assert low < 0 < high
    # equal channels cancel at the middle of the supply
    assert tgate_channel_charge(1e-15, 1e-15, 1.8, 0.45, 0.45, 0.9) == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("c_a, c_b", [(C, 3 * C), (3 * C, C)])
def test_split_by_gating(c_a, c_b):
    assert injection_split(c_a, c_b, "fast") == 0.5
    slow = injection_split(c_a, c_b, "slow")
    assert slow == pytest.approx(c_a / (c_a + c_b))
    # the larger capacitor takes more
    assert (slow > 0.5) == (c_a > c_b)


def test_equal_share_steps_alike():
    step_a, step_b = share_injection(C, C, -1e-15)
    assert step_a == step_b == pytest.approx(-5e-3)


def test_unequal_share_steps_differ():
    step_a, step_b = share_injection(C, 2 * C, -1e-15, "fast")
    assert step_a == pytest.approx(2 * step_b)
    step_a, step_b = share_injection(C, 2 * C, -1e-15, "slow")
    assert step_a == pytest.approx(step_b)


def test_pseudo_differential_error_grows_with_swing():
    args = (C, 1e-15, 1e-15, 1.8, 0.45, 0.45)
    _, small = pseudo_differential_injection(0.95, 0.85, *args)
    _, large = pseudo_differential_injection(1.2, 0.6, *args)
    assert abs(large) > 5 * abs(small)
    common, difference = pseudo_differential_injection(0.9, 0.9, *args)
    assert difference == 0.0
    assert common == pytest.approx(0.0, abs=1e-18)


def test_absorption_residual_decays_with_settling():
    error_a, error_b = absorption_residual(1e-15, 0.5e-15, C, 0.0)
    assert error_a == pytest.approx(-2.5e-3)
    assert error_b == -error_a
    settled, _ = absorption_residual(1e-15, 0.5e-15, C, 5.0)
    assert settled == pytest.approx(error_a * math.exp(-5.0))


@pytest.mark.parametrize("call", [
    lambda: channel_charge(0.0, 1.8, 0.45, 0.6),
    lambda: channel_charge(1e-15, float("nan"), 0.45, 0.6),
    lambda: tgate_channel_charge(1e-15, -1e-15, 1.8, 0.45, 0.45, 0.9),
    lambda: injection_split(C, C, "nokit"),
    lambda: share_injection(C, 0.0, 1e-15),
    lambda: absorption_residual(1e-15, 0.0, C, -1.0),
])
def test_bad_injection_inputs_refused(call):
    with pytest.raises(ValueError):
        call()

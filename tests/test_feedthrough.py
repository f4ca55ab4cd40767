import pytest

from diasc.feedthrough import (feedthrough_charge, feedthrough_step, share_and_multiply_feedthrough,
                               share_and_multiply_feedthrough_residual, share_feedthrough,
                               share_feedthrough_residual)

C, C_OV, VDD = 100e-15, 0.5e-15, 1.8


def test_step_and_charge_worked_point():
    # 1.8 V through 0.5 fF onto 100 fF
    assert feedthrough_step(VDD, C_OV, C) == pytest.approx(1.8 * 0.5 / 100.5)
    assert feedthrough_charge(VDD, C_OV, C) == pytest.approx(C * feedthrough_step(VDD, C_OV, C))


def test_equal_share_cancels():
    v_a, v_b = share_feedthrough(C, 0.9, C, 0.5, C_OV, VDD)
    assert v_a == pytest.approx(0.7, abs=1e-15)
    assert v_b == pytest.approx(0.7, abs=1e-15)


@pytest.mark.parametrize("c_1, c_2", [(C, 2 * C), (2 * C, C)])
def test_unequal_share_leaves_eq_4_2_residual(c_1, c_2):
    charge_1 = feedthrough_charge(VDD, C_OV, c_1)
    charge_2 = feedthrough_charge(VDD, C_OV, c_2)
    expected_1 = (charge_1 + charge_2) / (c_1 + c_2) - charge_1 / c_1
    expected_2 = (charge_1 + charge_2) / (c_1 + c_2) - charge_2 / c_2
    residual = share_feedthrough_residual(c_1, c_2, C_OV, VDD)
    assert residual == pytest.approx((expected_1, expected_2))
    # the smaller capacitor loses more at turn-off, so it ends low
    smaller = 0 if c_1 < c_2 else 1
    assert residual[smaller] < 0 < residual[1 - smaller]
    # charge is kept: the two residual charges cancel to the order of C_ov / C
    assert abs(c_1 * residual[0] + c_2 * residual[1]) < 0.01 * abs(c_1 * residual[0])
    # about V_dd C_ov / 2C on the larger operand for C and 2C
    assert residual[1 - smaller] == pytest.approx(VDD * C_OV / (2 * min(c_1, c_2)) / 3, rel=0.02)


def test_residual_does_not_depend_on_the_operands():
    with_signal = share_feedthrough(C, 0.9, 2 * C, 0.3, C_OV, VDD)
    ideal = (0.9 * C + 0.3 * 2 * C) / (3 * C)
    residual = share_feedthrough_residual(C, 2 * C, C_OV, VDD)
    assert (with_signal[0] - ideal, with_signal[1] - ideal) == pytest.approx(residual)


def test_share_and_multiply_leaves_a_residual_on_equal_operands():
    operand_a, operand_b, steal = share_and_multiply_feedthrough_residual(C, C, C, C_OV, VDD)
    assert operand_a == pytest.approx(operand_b)
    assert operand_a == pytest.approx(feedthrough_charge(VDD, C_OV, C) / (3 * C), rel=0.02)
    assert steal < 0


def test_share_and_multiply_residual_vanishes_at_half():
    # C_s = 2C: each switch sees C on both of its sides
    operand, _, _ = share_and_multiply_feedthrough_residual(C, C, 2 * C, C_OV, VDD)
    assert abs(operand) < 0.01 * feedthrough_step(VDD, C_OV, C)
    nearby, _, _ = share_and_multiply_feedthrough_residual(C, C, 1.5 * C, C_OV, VDD)
    assert abs(nearby) > 0.05 * feedthrough_step(VDD, C_OV, C)


def test_share_and_multiply_with_no_steal_charge_is_the_share():
    assert share_and_multiply_feedthrough(C, 0.9, 2 * C, 0.3, None, 0.0, C_OV, VDD)[:2] == \
        pytest.approx(share_feedthrough(C, 0.9, 2 * C, 0.3, C_OV, VDD))


def test_tgate_net_overlap_may_be_negative():
    residual = share_feedthrough_residual(C, 2 * C, -C_OV, VDD)
    assert residual == pytest.approx([-r for r in share_feedthrough_residual(C, 2 * C, C_OV, VDD)], rel=0.02)


@pytest.mark.parametrize("call", [
    lambda: feedthrough_step(VDD, C, C),
    lambda: feedthrough_step(0.0, C_OV, C),
    lambda: feedthrough_charge(VDD, float("nan"), C),
    lambda: share_feedthrough(C, 0.5, 0.0, 0.5, C_OV, VDD),
    lambda: share_and_multiply_feedthrough(C, 0.5, C, 0.5, -C, 0.0, C_OV, VDD),
])
def test_bad_feedthrough_inputs_refused(call):
    with pytest.raises(ValueError):
        call()

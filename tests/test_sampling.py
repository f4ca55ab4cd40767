import math

import pytest

from diasc.sampling import decibels, fast_gating, jitter_snr, slow_gating

# the sampling lecture's examples: 1 pF, W = 20 um, C_ol = 2 fF, V_t = 0.45 V
C, C_OL, WIDTH, V_T = 1e-12, 2e-15, 20e-6, 0.45
L_COX = 2e-15 / 1e-6


def test_slow_gating_example():
    gain_error, offset = slow_gating(C, C_OL, V_T, phi_low=0.0)
    assert 100 * gain_error == pytest.approx(-0.2, abs=0.005)
    assert 1e3 * offset == pytest.approx(-0.9, abs=0.005)


def test_fast_gating_example():
    gain_error, offset = fast_gating(C, C_OL, WIDTH, L_COX, V_T, phi_high=1.8, phi_low=0.0)
    assert 100 * gain_error == pytest.approx(2.0, abs=0.005)
    assert 1e3 * offset == pytest.approx(-30.6, abs=0.05)


def test_gating_held_voltage_against_charge_bookkeeping():
    # fast gating at V_in = 0.6 V: half of W L C_ox (1.8 - 0.6 - 0.45) leaves the
    # capacitor, and the 1.8 V edge feeds through C_ol / (C + C_ol)
    v_in = 0.6
    gain_error, offset = fast_gating(C, C_OL, WIDTH, L_COX, V_T, 1.8, 0.0)
    held = v_in - 0.5 * WIDTH * L_COX * (1.8 - v_in - V_T) / C - 1.8 * C_OL / (C + C_OL)
    assert (1 + gain_error) * v_in + offset == pytest.approx(held)
    # slow gating: only the edge below V_in + V_t feeds through
    gain_error, offset = slow_gating(C, C_OL, V_T, 0.0)
    held = v_in - (v_in + V_T) * C_OL / (C + C_OL)
    assert (1 + gain_error) * v_in + offset == pytest.approx(held)


def test_jitter_example():
    # 10 MHz sampled with 300 ps rms of jitter
    assert decibels(jitter_snr(10e6, 300e-12)) == pytest.approx(34.5, abs=0.05)
    assert jitter_snr(10e6, 300e-12) == pytest.approx(1 / (2 * math.pi * 10e6 * 300e-12) ** 2)


def test_jitter_falls_6_db_per_octave():
    assert decibels(jitter_snr(10e6, 300e-12)) - decibels(jitter_snr(20e6, 300e-12)) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("call", [
    lambda: slow_gating(0.0, C_OL, V_T, 0.0),
    lambda: slow_gating(C, C_OL, float("nan"), 0.0),
    lambda: fast_gating(C, C_OL, WIDTH, L_COX, V_T, 0.0, 0.0),
    lambda: fast_gating(C, C_OL, -WIDTH, L_COX, V_T, 1.8, 0.0),
    lambda: jitter_snr(10e6, 0.0),
    lambda: decibels(-1.0),
])
def test_bad_sampling_inputs_refused(call):
    with pytest.raises(ValueError):
        call()

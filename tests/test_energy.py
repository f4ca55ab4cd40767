import numpy
import pytest

from diasc.energy import (optimum_supply, resistance_exponent, switch_cycle_energy,
                          switch_energy_at_constant_resistance, tgate_for_settling, width_for_time_constant)
from diasc.switch_tables import load_switch_table


def test_eq_6_16_worked_point():
    # 1.8 V supply, V_t + V_CM = 0.95 V, p = 0.5: 3.24 / sqrt(0.85)
    assert switch_energy_at_constant_resistance(1.8, 0.45, 0.5) == pytest.approx(3.24 / 0.85 ** 0.5)


@pytest.mark.parametrize("exponent", [0.3, 0.5, 1.0])
def test_optimum_supply_is_the_minimum_of_eq_6_16(exponent):
    optimum = optimum_supply(0.45, 0.5, exponent)
    supplies = numpy.linspace(1.0, 4.0, 30001)
    energies = [switch_energy_at_constant_resistance(v, 0.45, 0.5, exponent) for v in supplies]
    assert supplies[int(numpy.argmin(energies))] == pytest.approx(optimum, abs=2e-4)
    # the thesis's p = 0.5 gives 4/3 (V_t + V_CM)
    assert optimum_supply(0.45, 0.5) == pytest.approx(4 / 3 * 0.95)


def test_exponent_fit_recovers_a_power_law():
    supplies = numpy.array([1.6, 1.8, 1.95])
    resistances = 7e3 * (supplies - 0.95) ** -0.62
    assert resistance_exponent(supplies, resistances, 0.45, 0.5) == pytest.approx(0.62)


def test_cycle_energy_is_c_v_squared_of_a_known_load():
    # a 100 fF gate charged to 1.8 V takes 180 fC, so the supply gives C V^2 = 324 fJ
    assert switch_cycle_energy(1.8, [100e-15 * 1.8]) == pytest.approx(324e-15)
    assert switch_cycle_energy(1.8, [90e-15, 90e-15]) == pytest.approx(324e-15)


def test_width_for_a_time_constant():
    def resistance(width):
        return 10e3 / width

    # 1 ns into 100 fF needs 10 kohm, so one unit of width
    assert width_for_time_constant(resistance, 100e-15, 1e-9, 0.42, 30.0) == pytest.approx(1.0, rel=1e-9)
    # at and just past each end of the range
    at_least, at_most = resistance(0.42) * 100e-15, resistance(30.0) * 100e-15
    assert width_for_time_constant(resistance, 100e-15, 1.001 * at_least, 0.42, 30.0) == 0.42
    assert width_for_time_constant(resistance, 100e-15, 0.999 * at_least, 0.42, 30.0) == \
        pytest.approx(0.42 / 0.999, rel=1e-9)
    assert width_for_time_constant(resistance, 100e-15, 1.001 * at_most, 0.42, 30.0) == \
        pytest.approx(30.0 / 1.001, rel=1e-9)
    with pytest.raises(ValueError, match="no width up to 30"):
        width_for_time_constant(resistance, 100e-15, 0.999 * at_most, 0.42, 30.0)


@pytest.mark.parametrize("call", [
    lambda: switch_energy_at_constant_resistance(0.9, 0.45, 0.5),
    lambda: optimum_supply(0.45, 0.5, 2.0),
    lambda: optimum_supply(-0.6, 0.5),
    lambda: resistance_exponent([1.8], [1e3], 0.45, 0.5),
    lambda: resistance_exponent([1.8, 0.9], [1e3, 2e3], 0.45, 0.5),
    lambda: resistance_exponent([1.8, 1.6], [1e3, -2e3], 0.45, 0.5),
    lambda: switch_cycle_energy(1.8, []),
    lambda: switch_cycle_energy(1.8, [-1e-15]),
    lambda: width_for_time_constant(lambda w: 1e3 / w, 1e-15, 1e-9, 5.0, 1.0),
])
def test_bad_energy_inputs_refused(call):
    with pytest.raises(ValueError):
        call()


def test_tgate_for_settling_meets_its_target():
    table = load_switch_table("ss")
    capacitance, duration, time_constants = 90e-15, 5e-9, 6.2
    width, energy = tgate_for_settling(table, table.supply, 0.8, capacitance, duration, time_constants)
    assert width > table.widths[0]
    tau = table.tgate_resistance(width, 2 * width, table.supply, 0.8, 0.8) * capacitance
    assert tau == pytest.approx(duration / time_constants, rel=1e-6)
    charges = (table.gate_charge("nfet_01v8", width, table.supply, 0.8)
               + table.gate_charge("pfet_01v8", 2 * width, table.supply, 0.8))
    assert energy == pytest.approx(table.supply * charges)


def test_more_time_constants_cost_more_energy():
    table = load_switch_table("ss")
    energies = [tgate_for_settling(table, table.supply, 0.8, 90e-15, 5e-9, n)[1] for n in (6, 8, 10)]
    assert energies[0] < energies[1] < energies[2]


def test_minimum_switch_when_the_phase_is_long():
    table = load_switch_table("tt")
    width, _ = tgate_for_settling(table, table.supply, 0.9, 90e-15, 17e-9, 5.5)
    assert width == table.widths[0]

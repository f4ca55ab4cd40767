import math

import numpy
import pytest

from diasc import budget, size
from diasc.block import load_block
from diasc.noise import BOLTZMANN
from diasc.sizing import Sizing

PROCESSING = {"wn": 0.42, "wp": 0.84, "l": 0.15}


class FakeSampler:
    def __init__(self, sndr=50.0, spur=-60.0, track=0.05, energy=100.0):
        self.values = {"sndr_db": sndr, "spur_dbc": spur, "track_error_pct": track, "energy_fj": energy}

    def figure(self, name, corner, vcm, vfs, width, track=None, sizes=None):
        assert track == pytest.approx(5e-9) and sizes["cw"] == 6.9
        return self.values[name]


class ConstantTable:
    def __init__(self, resistance=10e3, gate_capacitance=2e-15, bottom=500.0):
        self.resistance = resistance
        self.gate_capacitance = gate_capacitance
        self.bottom = bottom

    def tgate_resistance(self, wn, wp, vg, va, vb):
        return numpy.full(numpy.shape(va), self.resistance)

    def conductance(self, device, width, vg, vs, vd, length=0.15):
        return 1 / self.bottom

    def gate_charge(self, device, width, vg, vch):
        return self.gate_capacitance * vg


@pytest.fixture(scope="module")
def block():
    return load_block("blocks/dft4/dft4.yaml")


def sizing(unit=6.9, vcm=0.5, vfs=0.2, phase=16.5):
    switches = {"sampling": {"wn": 2.0, "wp": 4.0, "l": 0.15}, "bottom": {"w": 4.0, "l": 0.15},
                "processing": dict(PROCESSING), "driver": {"wn": 0.42, "wp": 0.84, "l": 0.15}}
    timing = dict(size.TIMING_FIXED, track=5.0, phi1=phase, phi2=phase)
    return Sizing(None, "dft4", unit, unit, vcm, vfs, switches, timing)


def test_noise_row_against_the_hand_figure(block):
    rows = budget.evaluate(block, sizing(), FakeSampler(), ["tt"], layout=False)
    row = next(one for one in rows if one.name == "noise")
    node = 2 * 2e-15 * (6.9 + 0.15) ** 2
    assert row.value == pytest.approx(math.sqrt(4 * BOLTZMANN * 298.15 / node) * 1e6, rel=1e-6)
    assert sum(term.share for term in row.terms) == pytest.approx((row.value / 350) ** 2, rel=1e-9)


def test_noise_row_takes_the_least_wiring_of_the_drawn_array(block):
    from diasc.layout_caps import operand_wiring

    rows = budget.evaluate(block, sizing(), FakeSampler(), ["tt"])
    row = next(one for one in rows if one.name == "noise")
    node = 2 * 2e-15 * (6.9 + 0.15) ** 2 + operand_wiring(6.9)[0]
    assert row.value == pytest.approx(math.sqrt(4 * BOLTZMANN * 298.15 / node) * 1e6, rel=1e-6)


def test_scaled_noise_is_the_flow_graph_at_the_node(block):
    corner = block.corner("ss")
    graph = block.flow_graph()
    wiring = 30e-15
    node = 2 * budget.mim_capacitance(6.1, 6.1, corner.passives) + wiring
    capacitances = {name: node for name in graph.capacitors}
    direct = max(graph.bin_noise(capacitances, corner.kelvin, index) for index in range(graph.samples))
    assert budget.bin_noise(block, 6.1, 6.1, corner, wiring)[1] == pytest.approx(direct, rel=1e-9)


def test_scaled_mismatch_against_draws_at_the_unit(block):
    # a second computation: draws at the unit's own sigma, the wiring added unmismatched
    corner = block.corner("ff")
    wiring = 30e-15
    graph, drawn = budget.mismatch_draws(block, 6.1, 6.1, corner, 60)
    drawn = [{name: value + wiring for name, value in one.items()} for one in drawn]
    assert budget.mismatch_error_ratio(block, 6.1, 6.1, corner, 60, wiring) == pytest.approx(
        budget.error_ratio(graph, drawn), rel=0.01)
    graph, drawn = budget.mismatch_draws(block, 6.1, 6.1, corner, 30)
    drawn = [{name: value + wiring for name, value in one.items()} for one in drawn]
    direct = budget.drawn_spurs(graph, drawn)
    scaled = budget.mismatch_spurs(block, 6.1, 6.1, corner, 30, wiring)
    assert max(abs(a - b) for a, b in zip(scaled, direct)) < 0.05


def test_processing_settling_against_one_exponential(block):
    # the share's loop runs through the gate and the two bottom-plate switches
    corner = block.corner("ss")
    table = ConstantTable(resistance=20e3, bottom=1e3)
    node = 2 * 2.23e-15 * (6.9 + 0.245) ** 2
    tau = (20e3 + 2 * 1e3) * node / 2
    expected = 0.5 * math.exp(-(16.5 - 0.1) * 1e-9 / tau) * 100
    assert budget.processing_settling(sizing(), corner, table, "phi1") == pytest.approx(expected, rel=1e-3)
    without = 0.5 * math.exp(-(16.5 - 0.1) * 1e-9 / (20e3 * node / 2)) * 100
    assert budget.processing_settling(sizing(), corner, table, "phi1") > 1.5 * without


def test_processing_energy_against_c_v_squared(block):
    corner = block.corner("ff")
    # four gates of 2 fF each per switch with its driver, 32 switches, each once
    energy = budget.processing_energy(sizing(), corner, ConstantTable(gate_capacitance=2e-15), 32)
    assert energy == pytest.approx(32 * 4 * 2e-15 * 1.95 ** 2)


def test_sndr_terms_add_as_powers(block):
    rows = budget.evaluate(block, sizing(), FakeSampler(sndr=45.0), ["tt"], layout=False)
    row = next(one for one in rows if one.name == "sndr")
    powers = sum(10 ** (-term.value / 10) for term in row.terms)
    assert row.value == pytest.approx(-10 * math.log10(powers))
    assert row.value < 45.0
    sampler = next(term for term in row.terms if term.name == "sampler distortion")
    assert sampler.share == pytest.approx(10 ** (-4.5) / 10 ** (-4.0))


def test_mismatch_falls_with_unit_area(block):
    corner = block.corner("tt")
    small = budget.mismatch_error_ratio(block, 6.9, 6.9, corner)
    large = budget.mismatch_error_ratio(block, 13.8, 13.8, corner)
    # the same draws scaled by the spread, so the ratio follows the area to first order
    assert small / large == pytest.approx(4.0, rel=0.03)


def test_area_rows_are_the_drawn_floorplan(block):
    from diasc.area import area_um2

    rows = budget.evaluate(block, sizing(), FakeSampler(), ["tt"])
    area = [row for row in rows if row.name in ("area", "area_stretch")]
    assert [row.name for row in area] == ["area", "area_stretch"]
    assert all(row.value == pytest.approx(area_um2(6.9, 6.9, 2.0, 0.42, 4.0)) for row in area)
    assert not [row for row in budget.evaluate(block, sizing(), FakeSampler(), ["tt"], layout=False)
                if row.name.startswith("area")]


def test_phase_lines_add_c_v_squared_at_the_corner(block):
    from diasc.layout_caps import phase_line_capacitance

    corner = block.corner("ff")
    parts = dict(budget.energy_parts(block, sizing(), FakeSampler(), corner, ConstantTable()))
    lines = sum(phase_line_capacitance(6.9, 6.9, 2.0, 0.42, 4.0).values())
    assert parts["phase lines of the drawn floorplan"] == pytest.approx(lines * 1.95 ** 2 * 1e12)
    assert "phase lines of the drawn floorplan" not in dict(
        budget.energy_parts(block, sizing(), FakeSampler(), corner, ConstantTable(), layout=False))


def test_share_resistance_tabulated_against_the_table(block):
    from diasc.switch_tables import load_switch_table

    corner = block.corner("ss")
    table = load_switch_table("ss")
    resistance = budget.share_resistance(sizing(), corner, table, 0.4, 0.6)
    returning = 2 / float(table.conductance("nfet_01v8", 4.0, corner.vdd, 0.0, 0.0))
    for v_1 in (0.4, 0.4537, 0.5, 0.6):
        exact = float(table.tgate_resistance(0.42, 0.84, corner.vdd, v_1, 1.0 - v_1)) + returning
        assert resistance(v_1, 1.0 - v_1) == pytest.approx(exact, rel=1e-3)

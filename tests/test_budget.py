import math

import numpy
import pytest

from diasc import budget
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
        return self.resistance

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
    timing = dict(budget.TIMING_FIXED, track=5.0, phi1=phase, phi2=phase)
    return Sizing(None, "dft4", unit, unit, vcm, vfs, switches, timing)


def test_unit_for_noise_against_4kt_over_c(block):
    # 4kT/C at 373.15 K with 8 % of room in rms, two units per operand node
    needed = 4 * BOLTZMANN * 373.15 / (0.92 * 350e-6) ** 2
    side = math.sqrt(needed / 2 / 2e-15) - 0.15
    assert budget.unit_for_noise(block) == pytest.approx(math.ceil(side * 100) / 100)
    assert budget.unit_for_noise(block) == pytest.approx(6.9)


def test_phase_time_fills_the_frame(block):
    # 80 ns less 30.5 ns of sampling, three 0.5 ns gaps, 10 ns of read-out and 5 ns of tracking
    assert budget.phase_time(block, 5.0) == pytest.approx(16.5)
    assert budget.phase_time(block, 7.0) == pytest.approx(15.5)
    with pytest.raises(budget.BudgetError, match="no time"):
        budget.phase_time(block, 60.0)


def test_noise_row_against_the_hand_figure(block):
    rows = budget.evaluate(block, sizing(), FakeSampler(), ["tt"])
    row = next(one for one in rows if one.name == "noise")
    node = 2 * 2e-15 * (6.9 + 0.15) ** 2
    assert row.value == pytest.approx(math.sqrt(4 * BOLTZMANN * 298.15 / node) * 1e6, rel=1e-6)
    assert sum(term.share for term in row.terms) == pytest.approx((row.value / 350) ** 2, rel=1e-9)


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
    rows = budget.evaluate(block, sizing(), FakeSampler(sndr=45.0), ["tt"])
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


def test_area_estimate_by_hand(block):
    total, array, strips = budget.area_estimate(block, sizing())
    assert array == pytest.approx((10 * (6.9 + 2.0)) ** 2)
    # 32 sampling and 32 processing gates with drivers, 16 bottom switches, on 3 um strips
    by_hand = (32 * (2 + 4 + 0.42 + 0.84) + 32 * (0.42 + 0.84 + 0.42 + 0.84) + 16 * 4.0) * 3.0 * 1.3
    assert strips == pytest.approx(by_hand)
    assert total == pytest.approx(array + strips)


@pytest.mark.parametrize("name, value, limit, met", [
    ("sndr", 43.01, 40, True), ("sndr", 42.99, 40, False),
    ("spur", -39.01, -36, True), ("spur", -38.99, -36, False),
    ("settling", 0.1599, 0.2, True), ("settling", 0.1601, 0.2, False),
    ("energy", 7.19, 8, True), ("energy", 7.21, 8, False),
])
def test_room_just_inside_and_just_past(name, value, limit, met):
    sense = "min" if name == "sndr" else "max"
    row = budget.Row(name, "ss", value, "", limit, sense, [])
    assert budget._meets_with_room([row]) is met


def test_room_ignores_stretch_rows_but_not_a_miss():
    stretch = budget.Row("area_stretch", "tt", 9000, "um2", 8000, "max", [])
    missed = budget.Row("noise", "tt", 351, "uV rms", 350, "max", [])
    assert budget._meets_with_room([stretch])
    assert not budget._meets_with_room([stretch, missed])
    assert not budget._meets_with_room([missed, stretch])


def test_mismatch_against_first_order_sensitivities(block):
    # second computation: the error after the fitted gain is linear in each
    # capacitor's small error, so its mean power is the sum of sigma^2 times
    # each capacitor's own error power
    corner = block.corner("tt")
    graph, capacitances = budget.corner_capacitances(block, 6.9, 6.9, corner)
    sigma = budget.MIM_MISMATCH / math.sqrt(6.9 * 6.9) / math.sqrt(2)
    points = graph.samples
    worst = 0.0
    for index in budget.TONE_BINS:
        tones = [numpy.exp(1j * (2 * math.pi * index * numpy.arange(points) / points + math.radians(degrees)))
                 for degrees in budget.START_PHASES_DEGREES]
        ideal = numpy.array([[numpy.fft.fft(tone)[index] / points if row == index else 0 for row in range(points)]
                             for tone in tones])

        def error(values):
            outputs = numpy.array([graph.widely_linear(values).apply(tone) for tone in tones])
            gain = numpy.vdot(ideal.ravel(), outputs.ravel()) / numpy.vdot(ideal.ravel(), ideal.ravel())
            return outputs - gain * ideal

        step = 1e-6
        total = 0.0
        for name, value in capacitances.items():
            nudged = dict(capacitances, **{name: value * (1 + step)})
            total += sigma ** 2 * numpy.sum(numpy.abs(error(nudged) / step) ** 2)
        worst = max(worst, total / points / numpy.sum(numpy.abs(ideal) ** 2))
    # 200 draws leave the mean about 10 % uncertain
    assert budget.mismatch_error_ratio(block, 6.9, 6.9, corner) == pytest.approx(worst, rel=0.2)

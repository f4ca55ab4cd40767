import math
import re

import numpy
import pytest

from diasc.flowgraph import (MINUS_J, NEGATE, PINS, PLUS_J, ComplexBuilder, FlowGraph, GraphError, Holder, Reset,
                             Sample, Wire, WireMap, dft4, dft_deviations)
from diasc.noise import BOLTZMANN, averaged_copies_noise, noise_table, sampled_noise
from diasc.operations import share, stealing_capacitance, weighted_share

UNIT = 90e-15
SS = 373.15
WIRES = ("ip", "in", "qp", "qn")

# -j drawn as a plain exchange of Re and Im, which gives j conj(b)
EXCHANGE = WireMap("exchange", {"re_p": "im_p", "re_n": "im_n", "im_p": "re_p", "im_n": "re_n"})


def random_samples(count=8):
    rng = numpy.random.default_rng(7)
    return rng.normal(size=(4, count)) + 1j * rng.normal(size=(4, count))


@pytest.mark.parametrize("copy", [1, 2])
def test_ideal_matrix_is_the_dft(copy):
    graph = dft4()
    ideal = graph.widely_linear(copy=copy)
    samples = random_samples()
    assert ideal.indices == (0, 1, 2, 3)
    expected = numpy.fft.fft(samples, axis=0) / 4
    for index in range(4):
        assert ideal.apply(samples)[index] == pytest.approx(expected[index], abs=1e-15), f"bin {index}"
    assert numpy.all(ideal.conjugate == 0)
    assert dft_deviations(graph, copy) == {}


def test_plus_j_is_the_negated_minus_j():
    holder = Holder("a", "b", "c", "d")
    assert MINUS_J.then(NEGATE)(holder) == PLUS_J(holder) == Holder("d", "c", "a", "b")
    assert MINUS_J(holder) == Holder("c", "d", "b", "a")
    assert MINUS_J.then(PLUS_J)(holder) == holder


def test_plain_exchange_for_minus_j_is_reported():
    wrong = dft4(minus_j=EXCHANGE)
    findings = dft_deviations(wrong)
    assert sorted(findings) == [1, 3]
    assert findings[1].startswith("bin 1:")
    for index in (1, 3):
        assert numpy.max(numpy.abs(wrong.widely_linear().conjugate[index])) == pytest.approx(0.25)

    # a bin-1 tone at 90 degrees lands wholly in X3
    tone = 1j * numpy.exp(1j * math.pi / 2 * numpy.arange(4))
    outputs = wrong.widely_linear().apply(tone)
    assert abs(outputs[1]) < 1e-15
    assert abs(outputs[3]) == pytest.approx(1.0)


def test_names_and_sizes_of_dft4():
    graph = dft4()
    expected = {f"s{n}_{wire}{copy}" for n in range(4) for wire in WIRES for copy in (1, 2)}
    assert set(graph.capacitors) == expected
    assert {capacitor.size for capacitor in graph.capacitors.values()} == {2.0}
    assert {capacitor.kind for capacitor in graph.capacitors.values()} == {"operand"}
    bottoms = {operation.bottom for operation in graph.operations if isinstance(operation, Sample)}
    assert bottoms == {f"bot{n}_{wire}" for n in range(4) for wire in WIRES}
    assert [phase for phase, _ in graph.stages] == ["sample", "phi1", "phi2"]
    assert graph.input_map().shape == (32, 16)


def test_stages_compose_to_the_map():
    graph = dft4()
    capacitances = graph.nominal_capacitances(UNIT)
    capacitances["s1_qn2"] *= 1.1
    voltages = numpy.zeros((32, 16))
    for _, node_matrix, input_matrix in graph.stage_matrices(capacitances):
        voltages = node_matrix @ voltages + input_matrix
    assert voltages == pytest.approx(graph.input_map(capacitances), abs=1e-15)


def test_every_node_carries_kt_over_c_after_every_stage():
    graph = dft4()
    capacitances = graph.nominal_capacitances(UNIT)
    kt_over_c = BOLTZMANN * SS / 180e-15
    history = graph.covariances(capacitances, SS)
    end = 0
    for phase, operations in graph.stages:
        end += len(operations)
        operation, covariance = history[end - 1]
        assert operation.phase == phase
        assert numpy.diag(covariance) == pytest.approx([kt_over_c] * 32, rel=1e-9)
        assert numpy.abs(covariance - numpy.diag(numpy.diag(covariance))).max() < 1e-9 * kt_over_c


@pytest.mark.parametrize("copy", [1, 2])
def test_bin_noise_is_four_kt_over_c(copy):
    graph = dft4()
    capacitances = graph.nominal_capacitances(UNIT)
    kt_over_c = BOLTZMANN * SS / 180e-15
    for index in range(4):
        variance = graph.bin_noise(capacitances, SS, index, copy)
        assert variance == pytest.approx(4 * kt_over_c, rel=1e-9)
        assert math.sqrt(variance) == pytest.approx(338.4e-6, rel=1e-3)


def test_event_parts_add_up_to_the_bin():
    graph = dft4()
    capacitances = graph.nominal_capacitances(UNIT)
    kt_over_c = BOLTZMANN * SS / 180e-15
    for index in range(4):
        parts = graph.bin_noise_by_event(capacitances, SS, index)
        total = graph.bin_noise(capacitances, SS, index)
        assert sum(part for _, part in parts) == pytest.approx(total, rel=1e-12)

        # each sample reaches the bin with gain 1/4, each stage-1 share with 1/2
        by_phase = {}
        for operation, part in parts:
            by_phase[operation.phase] = by_phase.get(operation.phase, 0.0) + part
        assert by_phase["sample"] == pytest.approx(kt_over_c, rel=1e-9)
        assert by_phase["phi1"] == pytest.approx(kt_over_c, rel=1e-9)
        assert by_phase["phi2"] == pytest.approx(2 * kt_over_c, rel=1e-9)


def test_copy_averaging_of_dft4():
    graph = dft4()
    for index in range(4):
        graph.average_copies(index, f"X{index}_mean")
    capacitances = graph.nominal_capacitances(UNIT)
    kt_over_c = BOLTZMANN * SS / 180e-15

    # the stage-2 processing noise cancels and the common half of kT/C is left on every node
    node = averaged_copies_noise(kt_over_c / 2, kt_over_c / 2, -1.0, kt_over_c / 2)
    for index in range(4):
        variance = graph.bin_noise(capacitances, SS, index, "mean")
        assert variance == pytest.approx(4 * node, rel=1e-9)
        assert variance == pytest.approx(2 * kt_over_c, rel=1e-9)
        parts = graph.bin_noise_by_event(capacitances, SS, index, "mean")
        assert sum(part for _, part in parts) == pytest.approx(variance, rel=1e-12)


def two_point(m=None):
    graph = FlowGraph()
    graph.capacitor("a", 1.0)
    graph.capacitor("b", 1.0)
    graph.sample("a", Wire(0, "i", "p"), "bottom_a", "sample")
    graph.sample("b", Wire(0, "i", "n"), "bottom_b", "sample")
    if m is None:
        graph.share("a", "b", "phi1")
    else:
        graph.capacitor("s", stealing_capacitance(1.0, m, 2), "steal")
        graph.reset("s", "reset")
        graph.share_and_multiply("a", "b", "s", "phi1")
    return graph


def table_row(graph, node, temperature=300.0):
    capacitances = graph.nominal_capacitances(100e-15)
    parts = graph.noise_by_event(capacitances, temperature, [{node: 1.0}])
    unit = sampled_noise(capacitances[node], temperature)
    processing = parts[-1][1] / unit
    reset = sum(part for operation, part in parts if isinstance(operation, Reset)) / unit
    total = graph.noise(capacitances, temperature, [{node: 1.0}]) / unit
    return processing, processing + reset, total


def test_share_row_of_table_5_1():
    figures = table_row(two_point(), "a")
    assert figures == pytest.approx(noise_table("share", "operand"), rel=1e-12)
    assert figures == pytest.approx((0.5, 0.5, 1.0), rel=1e-12)


@pytest.mark.parametrize("m", [0.5, 2 / 3])
def test_share_and_multiply_rows_of_table_5_1(m):
    graph = two_point(m)
    figures = table_row(graph, "a")
    assert figures == pytest.approx(noise_table("share_and_multiply", "operand", m), rel=1e-12)
    assert figures == pytest.approx((1 - m / 2, 1 - m * m / 2, 1.0), rel=1e-12)
    steal = table_row(graph, "s")
    assert steal == pytest.approx(noise_table("share_and_multiply", "steal", m), rel=1e-12)
    assert steal == pytest.approx((m, 1 - m + m * m, 1.0), rel=1e-12)


def test_switch_list_of_dft4():
    graph = dft4()
    switches = graph.switches()
    kinds = [switch.kind for switch in switches]
    assert (kinds.count("sampling"), kinds.count("bottom"), kinds.count("processing")) == (32, 16, 32)
    assert len(switches) == 80
    assert len({switch.name for switch in switches}) == 80

    nets = graph.nets()
    for switch in switches:
        assert set(switch.nets) <= nets, switch.name
        first, second = switch.nets
        if switch.kind == "sampling":
            assert first in graph.capacitors and second in PINS
            assert switch.phase == f"smp{first[1]}"
        elif switch.kind == "bottom":
            assert re.fullmatch(r"bot[0-3]_(ip|in|qp|qn)", first) and second == "vss"
            assert switch.phase == first.split("_")[0]
        else:
            assert graph.capacitors[first].kind == graph.capacitors[second].kind == "operand"
            assert switch.phase in ("phi1", "phi2")
    assert sum(switch.phase == "phi1" for switch in switches) == 16


def test_operand_pairs_of_dft4():
    pairs = dft4().operand_pairs()
    assert [phase for phase, _ in pairs] == ["phi1", "phi2"]
    for _, stage in pairs:
        assert len(stage) == 16
        assert len({capacitor for pair in stage for capacitor in pair}) == 32


def test_halved_capacitor_against_hand_calculation():
    graph = dft4()
    capacitances = graph.nominal_capacitances(UNIT)
    full = capacitances["s0_ip1"]
    capacitances["s0_ip1"] = full / 2
    samples = random_samples()
    halves = samples.real / 2

    # s0_ip1 takes a weighted share with s2_ip1 on phi1 and with s1_ip1 on phi2
    expected = numpy.zeros(samples.shape, dtype=complex)
    for column, (x0, x1, x2, x3) in enumerate(halves.T):
        first = weighted_share(full / 2, x0, full, x2)
        other = share(x1, x3)
        second = weighted_share(full / 2, first, full, other)
        expected[0, column] = second - share(share(x0, x2), other)
        expected[2, column] = (first - share(x0, x2)) / 2

    for copy in (1, 2):
        actual, error = graph.linear_error(capacitances, copy)
        assert error.apply(samples) == pytest.approx(expected, abs=1e-15)
        assert actual.apply(samples) == pytest.approx(numpy.fft.fft(samples, axis=0) / 4 + expected, abs=1e-15)
    assert numpy.abs(expected[0]).min() > 1e-3


@pytest.mark.parametrize("degrees", [22.5, 67.5])
def test_spur_of_a_halved_capacitor(degrees):
    graph = dft4()
    capacitances = graph.nominal_capacitances(UNIT)
    full = capacitances["s0_ip1"]
    capacitances["s0_ip1"] = full / 2
    phase = math.radians(degrees)

    # x0 and x2 of a bin-1 tone are opposite and x1, x3 share to zero, so X1
    # stays 1 and X2 takes the larger error, half the phi1 step
    real = math.cos(phase) / 2
    first = weighted_share(full / 2, real, full, -real)
    spurs = [abs(weighted_share(full / 2, first, full, 0.0)), abs(first - share(real, -real)) / 2]
    assert graph.spur_dbc(capacitances, 1, phase) == pytest.approx(20 * math.log10(max(spurs)), abs=1e-9)
    assert graph.spur_dbc(graph.nominal_capacitances(UNIT), 1, phase) < -250


def small():
    graph = FlowGraph()
    for name in ("a", "b"):
        graph.capacitor(name, 2.0)
    graph.capacitor("s", 2.0, "steal")
    graph.sample("a", Wire(0, "i", "p"), "bottom_a", "sample")
    graph.sample("b", Wire(0, "i", "n"), "bottom_b", "sample")
    return graph


def destroyed_quantity():
    graph = FlowGraph()
    builder = ComplexBuilder(graph)
    x = [builder.sample(f"x{n}", n, f"s{n}", f"bot{n}", 2.0) for n in range(2)]
    builder.share("a0", x[0].copy(1), x[1].copy(1), "phi1")
    builder.share("a1", x[0].copy(1), x[1].copy(2, NEGATE), "phi2")


def self_quantity():
    graph = FlowGraph()
    x0 = ComplexBuilder(graph).sample("x0", 0, "s0", "bot0", 2.0)
    ComplexBuilder(graph).share("a0", x0.copy(1), x0.copy(1), "phi1")


def spent_steal():
    graph = small()
    graph.reset("s", "reset")
    graph.share_and_multiply("a", "b", "s", "phi1")
    graph.share_and_multiply("a", "b", "s", "phi2")


def twice_in_one_stage():
    graph = small()
    graph.capacitor("c", 2.0)
    graph.sample("c", Wire(0, "q", "p"), "bottom_c", "sample")
    graph.share("a", "b", "phi1")
    graph.share("a", "c", "phi1")


@pytest.mark.parametrize("build, operation", [
    (lambda: small().share("a", "c", "phi1"), "phi1 share a with c"),
    (lambda: dft4().share("s0_ip1", "s0_ip1", "phi1"), "phi1 share s0_ip1 with s0_ip1"),
    (destroyed_quantity, "phi2 butterfly a1 from x0 copy 1 with negate x1 copy 2"),
    (self_quantity, "phi1 butterfly a0 from x0 copy 1 with x0 copy 1"),
    (spent_steal, "phi2 share_and_multiply a with b and s"),
    (twice_in_one_stage, "phi1 share a with c"),
    (lambda: small().share_and_multiply("a", "b", "s", "phi1"), "phi1 share_and_multiply a with b and s"),
    (lambda: small().sample("a", Wire(0, "x", "p"), "bottom_a", "sample"), "sample sample a from in_xp[0]"),
    (lambda: small().sample("a", Wire(-1, "i", "p"), "bottom_a", "sample"), "sample sample a from in_ip[-1]"),
    (lambda: small().sample("a", Wire(0, "i", "z"), "bottom_a", "sample"), "sample sample a from in_iz[0]"),
    (lambda: small().sample("a", "in_ip", "bottom_a", "sample"), "sample sample a from in_ip"),
    (lambda: small().sample("a", Wire(0, "q", "p"), "bottom_b", "sample"), "sample sample a from in_qp[0]"),
    (lambda: small().capacitor("c", 0.0), "capacitor c"),
    (lambda: small().capacitor("c", -2.0), "capacitor c"),
    (lambda: small().capacitor("c", 2.0, "dummy"), "capacitor c"),
    (lambda: small().average("mean", "a", "c"), "average mean of a and c"),
    (lambda: WireMap("broken", {"re_p": "re_p", "re_n": "re_p", "im_p": "im_p", "im_n": "im_n"}),
     "wire map broken"),
])
def test_garbled_graph_names_the_operation(build, operation):
    with pytest.raises(GraphError, match="^" + re.escape(operation + ": ")):
        build()


def test_capacitances_must_name_every_capacitor():
    graph = dft4()
    capacitances = graph.nominal_capacitances(UNIT)
    del capacitances["s3_qn2"]
    with pytest.raises(ValueError, match="s3_qn2"):
        graph.widely_linear(capacitances)
    with pytest.raises(ValueError, match="extra"):
        graph.bin_noise({**graph.nominal_capacitances(UNIT), "extra": UNIT}, SS, 0)
    with pytest.raises(ValueError, match="s0_ip1"):
        graph.input_map({**graph.nominal_capacitances(UNIT), "s0_ip1": -UNIT})

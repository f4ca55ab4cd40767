import itertools
import math
import re
import tomllib

import numpy
import pytest

from diasc import arraycheck
from diasc.arraycheck import (SPREAD_LIMIT, ArrayError, farthest, group_spreads, largest_coupling,
                              pairs_across_groups, pairs_not_shared, read_extraction, spread_spur_dbc, worst_spur)
from diasc.flowgraph import FlowGraph, Wire, dft4, settle_charge
from diasc.kit import mim_capacitance
from diasc.netlist import MIM
from diasc.placement import bottom_nets, dummies, place, share_groups
from diasc.sizing import load_sizing

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "arraycheck"
FEMTO = 1e-15
OPERAND_WIRING = 4e-15
BOTTOM_WIRING = 9e-15


def extracted(folder, wiring=(), drop=None, extra=(), name="caparray.spice"):
    """An extracted-style caparray from the placement: two units an operand, a dummy ring, even wiring.

    wiring adds (first, second, F) capacitors, drop leaves out every line
    naming that net and extra adds raw lines before .ends.
    """
    graph = dft4()
    bottoms = bottom_nets(graph)
    units = place(graph)
    ports = [*graph.capacitors, *dict.fromkeys(bottoms.values()), "vss"]
    devices = [f"{unit.operand} {bottoms[unit.operand]} {MIM} l=6.9 w=6.9" for unit in units]
    devices += [f"vss vss {MIM} l=6.9 w=6.9" for _ in dummies(units)]
    capacitors = [(operand, "vss", OPERAND_WIRING) for operand in graph.capacitors]
    capacitors += [(bottom, "vss", BOTTOM_WIRING) for bottom in dict.fromkeys(bottoms.values())]
    capacitors += list(wiring)
    lines = [f"X{number} {device}" for number, device in enumerate(devices)]
    lines += [f"Cw{number} {first} {second} {value:.6g}" for number, (first, second, value) in enumerate(capacitors)]
    if drop:
        ports.remove(drop)
        lines = [line for line in lines if drop not in line.split()]
    text = "\n".join(["* caparray, extracted by Magic", f".subckt caparray {' '.join(ports)}", *lines, *extra,
                      ".ends caparray", ""])
    path = folder / name
    path.write_text(text)
    return path


def unit(passives="nom"):
    return mim_capacitance(6.9, 6.9, passives)


# reading the extracted array

def test_good_array_gives_the_maxwell_matrix(tmp_path):
    path = extracted(tmp_path, wiring=[("s0_ip1", "s1_qp1", 0.3e-15), ("s0_ip1", "bot0_ip", 1e-15)])
    array = read_extraction(path).matrix("nom")
    assert len(array.nets) == 48
    assert array.matrix == pytest.approx(array.matrix.T, abs=0)
    assert array.mim["s0_ip1"] == pytest.approx(2 * unit())
    assert array.total("s0_ip1") == pytest.approx(2 * unit() + OPERAND_WIRING + 0.3e-15 + 1e-15, rel=1e-12)
    assert array.total("bot0_ip") == pytest.approx(4 * unit() + BOTTOM_WIRING + 1e-15, rel=1e-12)
    assert array.coupling("s0_ip1", "s1_qp1") == pytest.approx(0.3e-15)
    assert array.coupling("s0_ip1", "bot0_ip") == pytest.approx(2 * unit() + 1e-15)
    assert array.coupling("s0_ip1", "s2_ip1") == 0


def test_mims_follow_the_passive_corner_and_the_wiring_does_not(tmp_path):
    extraction = read_extraction(extracted(tmp_path))
    nominal, high = extraction.matrix("nom"), extraction.matrix("high")
    assert high.total("s3_qn2") - nominal.total("s3_qn2") == pytest.approx(2 * (unit("high") - unit("nom")))
    assert high.total("s3_qn2") - high.mim["s3_qn2"] == pytest.approx(OPERAND_WIRING)


@pytest.mark.parametrize("case, message", [
    ("internal_node", "net a_1204_3310# (on Cw1, Cw2) is neither an operand"),
    ("garbled", "'Cw1 s0_ip1 s2_ip1' is not a MiM, a wiring capacitor or a tie to node 0"),
    ("wrong_mim", "X2 lies between s0_ip1 (top) and bot1_ip (bottom)"),
])
def test_bad_arrays_fail(case, message):
    with pytest.raises(ArrayError, match=re.escape(message)):
        read_extraction(CASES / f"{case}.spice")


@pytest.mark.parametrize("change, message", [
    ({"drop": "s3_qn2"}, "net s3_qn2 is missing"),
    ({"extra": ["X900 bot0_ip s0_ip1 sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9"]}, "the plates reversed"),
    ({"extra": ["X900 s0_ip1 vss sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9"]}, "X900 lies between s0_ip1"),
    ({"extra": ["X900 s0_ip1 bot0_ip sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9"]}, "s0_ip1 has 3 unit MiMs"),
    ({"extra": ["X900 s0_ip1 vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"]}, "is not a sky130_fd_pr__cap_mim_m3_1"),
    ({"extra": ["R900 s0_ip1 vss 10"]}, "R900"),
    ({"extra": [".option scale=1e-6"]}, "is not a MiM"),
    ({"extra": ["Cw900 s0_ip1 s0_ip1 1e-16"]}, "joins s0_ip1 to itself"),
    ({"extra": ["Cw900 s0_ip1 vss nan"]}, "'nan' is not a value in F"),
    ({"extra": ["Cw900 s0_ip1 vss -1e-16"]}, "'-1e-16' is not a value in F"),
    ({"extra": ["Rtie0 s0_ip1 0 1m"]}, "Rtie0 ties s0_ip1 to node 0 through 0.001 ohm"),
    ({"extra": ["Rw0 s0_ip1 s0_ip1_1 3.2"]}, "is not a MiM, a wiring capacitor or a tie"),
    ({"extra": ["X900 s0_ip1 bot0_ip sky130_fd_pr__cap_mim_m3_1 l=6.9u w=6.9u"]}, "needs w and l in um"),
    ({"extra": ["X900 s0_ip1 bot0_ip sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9 nf=2"]}, "sets nf"),
    ({"extra": ["Cw900 untied_substrate s0_ip1 1e-16"]}, "net untied_substrate"),
])
def test_broken_arrays_fail(tmp_path, change, message):
    with pytest.raises(ArrayError, match=re.escape(message)):
        read_extraction(extracted(tmp_path, **change))


def test_an_untapped_substrate_tied_to_node_0_is_ground(tmp_path):
    extra = ["Cw900 s0_ip1 untied_substrate 0.1e-15", "Cw901 vss untied_substrate 2e-14",
             "Rfloat0 untied_substrate 0 1e15", "Rsubstrate untied_substrate 0 1m"]
    extraction = read_extraction(extracted(tmp_path, extra=extra))
    assert extraction.substrate
    assert extraction.matrix("nom").total("s0_ip1") == pytest.approx(2 * unit() + OPERAND_WIRING + 0.1e-15)
    assert not read_extraction(extracted(tmp_path)).substrate


def test_ports_must_be_the_operands_the_bottom_nets_and_vss(tmp_path):
    path = extracted(tmp_path)
    path.write_text(path.read_text().replace(" vss\n", "\n", 1))
    with pytest.raises(ArrayError, match="the ports of .subckt caparray lack vss and add nothing"):
        read_extraction(path)


def test_a_line_outside_the_subcircuit_fails(tmp_path):
    path = extracted(tmp_path)
    path.write_text(path.read_text() + "Cw999 s0_ip1 vss 1e-16\n")
    with pytest.raises(ArrayError, match="is not a line of an extracted caparray"):
        read_extraction(path)


def test_a_second_subcircuit_fails(tmp_path):
    path = extracted(tmp_path)
    path.write_text(".global vss\n" + path.read_text() + ".subckt unit a b\n.ends unit\n")
    with pytest.raises(ArrayError, match="'.subckt unit a b' is not a line of an extracted caparray"):
        read_extraction(path)


def test_an_empty_netlist_fails(tmp_path):
    path = tmp_path / "caparray.spice"
    path.write_text("* caparray, extracted by Magic\n")
    with pytest.raises(ArrayError, match="no complete .subckt caparray"):
        read_extraction(path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ArrayError, match="no such netlist"):
        read_extraction(tmp_path / "caparray.spice")


# share groups and coupling

@pytest.mark.parametrize("low, high", [("s0_ip1", "s3_in1"), ("s3_in1", "s0_ip1")])
def test_group_least_and_largest_in_both_orders(tmp_path, low, high):
    group = next(members for members in share_groups(dft4()) if "s0_ip1" in members)
    wiring = [(net, "vss", 0.5e-15) for net in group if net not in (low, high)]
    wiring += [(low, "vss", 0.3e-15), (high, "vss", 0.9e-15)]
    array = read_extraction(extracted(tmp_path, wiring=wiring)).matrix("nom")
    found = next(found for found in group_spreads(array) if found.members == group)
    assert (found.least, found.largest) == (low, high)
    assert found.spread == pytest.approx(0.6e-15, rel=1e-6)


def test_group_ties_go_to_the_first_member(tmp_path):
    array = read_extraction(extracted(tmp_path)).matrix("nom")
    for group in group_spreads(array):
        assert group.least == group.largest == group.members[0]
        assert group.spread == 0


@pytest.mark.parametrize("weak, strong", [(0.2e-15, 0.5e-15), (0.5e-15, 0.2e-15)])
def test_largest_coupling_in_both_orders(tmp_path, weak, strong):
    wiring = [("s0_ip1", "s1_qp1", weak), ("s2_in2", "s3_qn1", strong), ("s0_ip1", "s1_ip1", 0.9e-15)]
    array = read_extraction(extracted(tmp_path, wiring=wiring)).matrix("nom")
    found = largest_coupling(array, pairs_across_groups())
    if strong > weak:
        assert found[:2] == ("s2_in2", "s3_qn1")
    else:
        assert found[:2] == ("s0_ip1", "s1_qp1")
    assert found.value == pytest.approx(max(weak, strong))

    # s0_ip1 and s1_ip1 share in phi2, so they are partners of one group
    assert largest_coupling(array, pairs_not_shared()).value == pytest.approx(max(weak, strong))
    wiring.append(("s0_ip1", "s0_in1", 0.7e-15))
    array = read_extraction(extracted(tmp_path, wiring=wiring)).matrix("nom")
    assert largest_coupling(array, pairs_not_shared())[:2] == ("s0_in1", "s0_ip1")
    assert largest_coupling(array, pairs_across_groups()).value == pytest.approx(max(weak, strong))


def test_pairs_of_the_dft4_groups():
    graph = dft4()
    assert len(pairs_across_groups(graph)) == 32 * 31 // 2 - 4 * (8 * 7 // 2)
    assert len(pairs_not_shared(graph)) == 32 * 31 // 2 - 32
    assert ("s0_ip1", "s1_ip1") not in pairs_not_shared(graph)
    assert ("s0_in1", "s0_ip1") in pairs_not_shared(graph)


@pytest.mark.parametrize("worse", [(1, 22.5, 1), (3, 67.5, 2)])
def test_worst_spur_picks_the_greatest(worse):
    def spur(index, phase, copy):
        return -40.0 if (index, round(math.degrees(phase), 6), copy) == worse else -60.0 - index
    assert worst_spur(spur) == (-40.0, *worse)


# the spread limit

def test_farthest_matches_every_corner_of_the_box():
    rng = numpy.random.default_rng(5)
    for _ in range(20):
        gains = rng.normal(size=8) + 1j * rng.normal(size=8)
        offset = complex(*rng.normal(size=2))
        corners = max(abs(offset + sum(gain for gain, on in zip(gains, pick) if on))
                      for pick in itertools.product((0, 1), repeat=8))
        assert farthest(offset, gains) == pytest.approx(corners, rel=1e-12)
    assert farthest(0.5, [0, 0]) == 0.5


def test_spread_limit_holds_its_reason():
    sizing = load_sizing(ROOT / "blocks" / "dft4" / "sizing.yaml")
    smallest = min(sizing.unit_capacitance(passives) for passives in ("nom", "high", "low"))
    assert smallest == sizing.unit_capacitance("low")
    graph = dft4()
    nominal = graph.nominal_capacitances(smallest)
    at_limit = spread_spur_dbc(SPREAD_LIMIT, nominal, graph)
    assert at_limit <= -50
    assert spread_spur_dbc(2 * SPREAD_LIMIT, nominal, graph) - at_limit == pytest.approx(20 * math.log10(2), abs=0.05)

    limits = tomllib.loads((ROOT / "signoff" / "dft4.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "spur")
    assert row["max"] - at_limit >= 14


def test_spread_spur_bounds_a_drawn_arrangement():
    graph = dft4()
    nominal = graph.nominal_capacitances(unit())
    bound = spread_spur_dbc(SPREAD_LIMIT, nominal, graph)
    rng = numpy.random.default_rng(9)
    for _ in range(5):
        drawn = {name: value + SPREAD_LIMIT * rng.integers(0, 2) for name, value in nominal.items()}
        spur = worst_spur(lambda index, phase, copy: graph.spur_dbc(drawn, index, phase, copy))
        assert spur.dbc <= bound + 0.01


# the flow graph over a capacitance matrix

def test_a_floating_net_follows_a_driven_one():
    c, coupling = 100e-15, 10e-15
    matrix = [[c + coupling, -coupling], [-coupling, c + coupling]]
    voltages = settle_charge(matrix, numpy.zeros((2, 1)), {0: [1.0]})
    assert voltages[:, 0] == pytest.approx([1.0, coupling / (c + coupling)], rel=1e-12)


def test_two_banks_couple_at_the_second_sample():
    graph = FlowGraph()
    for name, bank in (("a", 0), ("b", 1)):
        graph.capacitor(name, 1)
        graph.sample(name, Wire(bank, "i", "p"), f"bottom_{name}", "sample")
    c, coupling = 200e-15, 0.5e-15
    nets = ("a", "b", "bottom_a", "bottom_b")
    matrix = numpy.diag([c + coupling, c + coupling, c + 10e-15, c + 10e-15])
    for first, second, value in ((0, 1, coupling), (0, 2, c), (1, 3, c)):
        matrix[first, second] = matrix[second, first] = -value

    # b tracks the pin with a until its own sample, so a moves by k (x1 - x0)
    mapping = graph.matrix_maps(nets, matrix)[2]
    k = coupling / (c + coupling)
    expected = numpy.zeros(8)
    expected[0], expected[4] = 1 - k, k
    assert mapping[0] == pytest.approx(expected, abs=1e-15)
    assert mapping[1] == pytest.approx(numpy.eye(8)[4], abs=1e-15)


def dft4_nets():
    graph = dft4()
    return graph, (*graph.capacitors, *dict.fromkeys(bottom_nets(graph).values()))


def test_a_diagonal_matrix_gives_the_graph_spur():
    graph, nets = dft4_nets()
    rng = numpy.random.default_rng(1)
    capacitances = {name: 200e-15 * (1 + 0.01 * rng.normal()) for name in graph.capacitors}
    matrix = numpy.diag([capacitances[name] for name in graph.capacitors] + [50e-15] * 16)
    for copy in (1, 2):
        for index in (1, 2, 3):
            for phase in (22.5, 67.5):
                expected = graph.spur_dbc(capacitances, index, math.radians(phase), copy)
                found = graph.matrix_spur_dbc(nets, matrix, index, math.radians(phase), copy)
                assert found == pytest.approx(expected, abs=1e-6)
                assert expected > -80


def test_mims_over_grounded_bottom_nets_act_as_capacitors_to_ground(tmp_path):
    wiring = [(name, "vss", 0.02e-15 * number) for number, name in enumerate(dft4().capacitors)]
    array = read_extraction(extracted(tmp_path, wiring=wiring)).matrix("low")
    graph = dft4()
    capacitances = {name: array.total(name) for name in graph.capacitors}
    for copy in (1, 2):
        assert graph.matrix_spur_dbc(array.nets, array.matrix, 3, math.radians(67.5), copy) == pytest.approx(
            graph.spur_dbc(capacitances, 3, math.radians(67.5), copy), abs=1e-6)


@pytest.mark.parametrize("index, degrees, copy", [(1, 22.5, 1), (2, 67.5, 2), (3, 22.5, 1)])
def test_coupling_across_groups_against_a_first_order_estimate(index, degrees, copy):
    graph, nets = dft4_nets()
    first, second = "s0_ip1", "s1_qp1"
    assert ("s0_ip1", "s1_qp1") in pairs_across_groups(graph)
    c, coupling = 200e-15, 0.5e-15
    matrix = numpy.diag([c] * 32 + [50e-15] * 16)
    a, b = nets.index(first), nets.index(second)
    matrix[a, a] += coupling
    matrix[b, b] += coupling
    matrix[a, b] = matrix[b, a] = -coupling

    phase = math.radians(degrees)
    x = numpy.exp(1j * (2 * math.pi * index * numpy.arange(4) / 4 + phase))
    re, im = x.real / 2, x.imag / 2

    # s1_qp1 tracks the pin from x0 to x1 while s0_ip1 holds x0
    held = coupling / (c + coupling) * (im[1] - im[0])

    # each share leaves the coupled charge over its two capacitors
    a0, b0 = re[0], im[1]
    a1, b1 = (re[0] + re[2]) / 2, (im[1] + im[3]) / 2
    a2, b2 = (a1 + (re[1] + re[3]) / 2) / 2, (b1 + (im[0] + im[2]) / 2) / 2
    phi1 = coupling * ((b1 - b0) - (a1 - a0)) / (2 * c)
    phi2 = coupling * ((b2 - b1) - (a2 - a1)) / (2 * c)
    error = {"s0_ip1": held / 4 + phi1 / 2 + phi2, "s1_ip1": held / 4 + phi1 / 2 + phi2,
             "s2_ip1": held / 4 + phi1 / 2, "s1_in1": held / 4 + phi1 / 2,
             "s1_qp1": -phi1 / 2 - phi2, "s0_qp1": -phi1 / 2 - phi2, "s3_qp1": -phi1 / 2, "s0_qn1": -phi1 / 2}

    estimate = {}
    for number in range(4):
        holder = graph.outputs[(number, copy)].holder
        value = [error.get(getattr(holder, slot), 0.0) for slot in ("re_p", "re_n", "im_p", "im_n")]
        estimate[number] = (value[0] - value[1]) + 1j * (value[2] - value[3])
    found = graph.matrix_widely_linear(nets, matrix, copy).apply(x)
    for number in set(range(4)) - {index}:
        assert found[number] == pytest.approx(estimate[number], rel=0.01, abs=0.01 * coupling / c)
    spur = max(abs(estimate[number]) for number in set(range(4)) - {index}) / abs(found[index])
    assert graph.matrix_spur_dbc(nets, matrix, index, phase, copy) == pytest.approx(20 * math.log10(spur), abs=0.1)

    # the spur rises from none with equal capacitors and grows 6 dB for twice the coupling
    assert graph.spur_dbc({name: c for name in graph.capacitors}, index, phase, copy) < -250
    doubled = matrix.copy()
    doubled[a, a] += coupling
    doubled[b, b] += coupling
    doubled[a, b] = doubled[b, a] = -2 * coupling
    rise = graph.matrix_spur_dbc(nets, doubled, index, phase, copy) - graph.matrix_spur_dbc(nets, matrix, index,
                                                                                            phase, copy)
    assert rise == pytest.approx(20 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("change, message", [
    ("missing", "the matrix lacks nets bot3_qn"),
    ("asymmetric", "not symmetric"),
    ("floating", "have no capacitance to the rest"),
])
def test_bad_matrices_fail(change, message):
    graph, nets = dft4_nets()
    matrix = numpy.diag([200e-15] * 32 + [50e-15] * 16)
    if change == "missing":
        nets, matrix = nets[:-1], matrix[:-1, :-1]
    elif change == "asymmetric":
        matrix[0, 1] = -1e-15
    else:
        matrix[-1, -1] = 0
    with pytest.raises(ValueError, match=re.escape(message)):
        graph.matrix_spur_dbc(nets, matrix, 1, 0.0)


def test_the_matrix_model_takes_samples_and_shares_only():
    graph = FlowGraph()
    graph.capacitor("a", 1)
    graph.capacitor("s", 1, kind="steal")
    graph.sample("a", Wire(0, "i", "p"), "bottom_a", "sample")
    graph.reset("s", "phi1")
    with pytest.raises(ValueError, match="operand capacitors only"):
        graph.matrix_maps(("a", "s", "bottom_a"), numpy.eye(3))


# the command

def test_command_on_a_good_array(tmp_path, capsys):
    wiring = [("s0_ip1", "vss", 0.4e-15), ("s0_ip1", "s1_qp1", 0.05e-15), ("s0_ip1", "s0_in1", 0.08e-15)]
    path = extracted(tmp_path, wiring=wiring)
    assert arraycheck.main(["--netlist", str(path), "--root", str(ROOT)]) == 0
    out = capsys.readouterr().out
    for corner in ("tt, nom passives", "ss, high passives", "ff, low passives"):
        assert corner in out
    assert "the same at every corner" in out
    assert f"MiM of an operand {2 * unit('low') / FEMTO:.3f}" in out
    assert "largest coupling across share groups: s0_ip1 to s1_qp1, 0.0500 fF" in out
    assert "largest coupling between operands that never share: s0_in1 to s0_ip1, 0.0800 fF" in out
    assert "spur with coupling" in out and "from the diagonal alone" in out
    assert f"every share group spreads {SPREAD_LIMIT / FEMTO:g} fF or less" in out


@pytest.mark.parametrize("over, code", [(1.001, 1), (0.999, 0)])
def test_command_holds_the_spread_limit(tmp_path, capsys, over, code):
    path = extracted(tmp_path, wiring=[("s2_qn2", "vss", over * SPREAD_LIMIT)])
    assert arraycheck.main(["--netlist", str(path), "--root", str(ROOT)]) == code
    out = capsys.readouterr().out
    assert (f"over the {SPREAD_LIMIT / FEMTO:g} fF limit" in out) == bool(code)


@pytest.mark.parametrize("case", ["missing", "garbled", "internal_node", "wrong_mim"])
def test_command_fails_on_an_unreadable_array(tmp_path, capsys, case):
    path = tmp_path / "caparray.spice" if case == "missing" else CASES / f"{case}.spice"
    assert arraycheck.main(["--netlist", str(path), "--root", str(ROOT)]) == 1
    assert "diasc.arraycheck:" in capsys.readouterr().err

import math
import re
from types import SimpleNamespace

import numpy
import pytest

from conftest import ROOT
from diasc import dft4_noise, events
from diasc.dft4_noise import HIGH, LOW, Nodes, NoiseError
from diasc.events import Network, Opening
from diasc.figures import FigureError, read_figures
from diasc.sizing import load_sizing
from diasc.flowgraph import GROUND, PINS, Sample, dft4
from diasc.noise import BOLTZMANN

KELVIN = 298.15
KT = BOLTZMANN * KELVIN
FF = 1e-15
NETLIST = ROOT / dft4_noise.NETLIST
ON = 1e-3
LEAK = 1e-16


# the frame of dft4 against a hand list

ORDER = ["bot0", "smp0", "bot1", "smp1", "bot2", "smp2", "bot3", "smp3", "phi1", "phi2", "hold"]
BOTS = {f"bot{bank}" for bank in range(4)}


def high_by_hand(name):
    if name in ("phi1", "phi2"):
        return BOTS | {name}
    if name == "hold":
        return BOTS
    bank = int(name[-1])
    tracking = {f"smp{other}" for other in range(bank, 4)}
    if name.startswith("bot"):
        return BOTS | tracking
    return (BOTS - {f"bot{bank}"}) | tracking


def wires(bank, copies=(1, 2)):
    return [f"s{bank}_{wire}{copy}" for wire in ("ip", "in", "qp", "qn") for copy in copies]


PHI1_PAIRS = {frozenset(pair) for first, second in ((0, 2), (1, 3)) for pair in (
    (f"s{first}_ip1", f"s{second}_ip1"), (f"s{first}_in1", f"s{second}_in1"),
    (f"s{first}_qp1", f"s{second}_qp1"), (f"s{first}_qn1", f"s{second}_qn1"),
    (f"s{first}_ip2", f"s{second}_in2"), (f"s{first}_in2", f"s{second}_ip2"),
    (f"s{first}_qp2", f"s{second}_qn2"), (f"s{first}_qn2", f"s{second}_qp2"))}
# X0 from a0 and b0 copy 1, and X1 from a1 copy 1 with -j b1 copy 1
PHI2_SOME = {frozenset(pair) for pair in (
    ("s0_ip1", "s1_ip1"), ("s2_in1", "s3_in1"), ("s0_qp1", "s1_qp1"), ("s2_qn1", "s3_qn1"),
    ("s0_ip2", "s1_qp2"), ("s2_ip2", "s3_qp2"), ("s0_qp2", "s3_ip2"), ("s2_qp2", "s1_ip2"))}


def floating_by_hand(name):
    """The groups that float in the state before each edge, by hand."""
    if name == "phi1":
        return PHI1_PAIRS
    if name in ("phi2", "hold"):
        return None
    bank = int(name[-1])
    done = {frozenset([node]) for other in range(bank) for node in wires(other)}
    if name.startswith("smp"):
        done |= {frozenset([f"bot{bank}_{wire}"]) for wire in ("ip", "in", "qp", "qn")}
    return done


def test_states_and_groups_of_every_event():
    graph = dft4()
    states = dft4_noise.dft4_states(ROOT)
    assert [state.name for state in states] == ORDER
    times = [round(state.time * 1e9, 3) for state in states]
    timing = load_sizing(ROOT / "blocks" / "dft4" / "sizing.yaml").timing
    # bank 3 is grounded again at 30.5 ns, then each phase follows a gap
    phi1 = round(30.5 + timing["gap"] + timing["phi1"], 3)
    phi2 = round(phi1 + timing["gap"] + timing["phi2"], 3)
    assert times[:10] == [0.0, 0.2, 10.0, 10.2, 20.0, 20.2, 30.0, 30.2, phi1, phi2]
    assert phi2 < times[10] < 80.0
    for state in states:
        assert set(state.high) == high_by_hand(state.name), state.name
        floating = {frozenset(group) for group in dft4_noise.graph_floating(graph, state.levels)}
        expected = floating_by_hand(state.name)
        if state.name == "phi2":
            assert len(floating) == 16 and PHI2_SOME <= floating
            assert all(len(group) == 2 for group in floating)
        elif state.name == "hold":
            assert floating == {frozenset([name]) for name in graph.capacitors}
        else:
            assert floating == expected, state.name
    frozen = {state.name: {frozenset(group) for group in state.frozen} for state in states}
    for bank in range(4):
        assert frozen[f"bot{bank}"] == {frozenset([f"bot{bank}_{wire}"]) for wire in ("ip", "in", "qp", "qn")}
        assert frozen[f"smp{bank}"] == {frozenset([node]) for node in wires(bank)}
    assert frozen["phi1"] == frozen["phi2"] == {frozenset([name]) for name in graph.capacitors}
    assert frozen["hold"] == set()


def test_a_falling_edge_shared_with_another_edge_fails():
    phases = {"smp0": (75e-9, 0.2e-9), "bot0": (0.5e-9, 0.2e-9), "phi1": (31e-9, 47.5e-9),
              "phi2": (48e-9, 64.5e-9)}
    with pytest.raises(NoiseError, match="shares its falling edge at 0.2 ns"):
        dft4_noise.frame_states(dft4(), phases, 80e-9)


def test_a_phase_the_graph_needs_and_the_timing_lacks_fails():
    phases = {"smp0": (75e-9, 0.2e-9), "bot0": (0.5e-9, 0.0), "phi1": (31e-9, 47.5e-9)}
    with pytest.raises(NoiseError, match="which the timing does not drive"):
        dft4_noise.frame_states(dft4(), phases, 80e-9)


# K and g on two banks by hand: each bank one top plate on its own bottom
# plate, the two tops shared in phi and read in the hold

def two_banks(unit=200 * FF, bottom=20 * FF, top=5 * FF):
    nodes = ("t0", "b0", "t1", "b1")
    block = [[unit + top, -unit], [-unit, unit + bottom]]
    capacitance = numpy.zeros((4, 4))
    capacitance[:2, :2] = capacitance[2:, 2:] = block

    def state(name, driven, joined=False):
        conductance = numpy.diag([ON if node in driven else LEAK for node in nodes])
        if joined:
            conductance[0, 0] += ON
            conductance[2, 2] += ON
            conductance[0, 2] = conductance[2, 0] = -ON
        return Network(name, nodes, capacitance, conductance)

    openings = [Opening("bot0", state("bot0", {"t0", "b0", "t1", "b1"}), (("b0",),)),
                Opening("smp0", state("smp0", {"t0", "t1", "b1"}), (("t0",),)),
                Opening("bot1", state("bot1", {"b0", "t1", "b1"}), (("b1",),)),
                Opening("smp1", state("smp1", {"b0", "t1"}), (("t1",),)),
                Opening("phi", state("phi", {"b0", "b1"}, joined=True), (("t0",), ("t1",)))]
    return openings, state("hold", {"b0", "b1"})


def test_two_banks_by_hand():
    unit, bottom, top = 200 * FF, 20 * FF, 5 * FF
    openings, hold = two_banks(unit, bottom, top)
    found = events.sequence_events(openings, hold, {"t0": 1.0}, KELVIN)
    node, floor = unit + top, unit + bottom
    sample = -unit / floor / (2 * node)
    assert [event.frozen for event in found] == [[("b0",)], [("t0",)], [("b1",)], [("t1",)], [("t0",), ("t1",)]]
    assert [event.earlier for event in found] == [[], [("b0",)], [("t0",)], [("t0",), ("b1",)], [("t0", "t1")]]
    gains = [event.gain for event in found]
    expected = [[sample], [1 / (2 * node)], [sample], [1 / (2 * node)], [1 / node, 0.0]]
    for gain, wanted in zip(gains, expected):
        assert gain == pytest.approx(wanted, rel=1e-9, abs=1e-6 / node)
    covariances = [event.covariance for event in found]
    assert covariances[0][0, 0] == pytest.approx(KT * floor, rel=1e-9)
    assert covariances[1][0, 0] == pytest.approx(KT * (node - unit ** 2 / floor), rel=1e-9)
    assert covariances[4] == pytest.approx(KT * node / 2 * numpy.array([[1, -1], [-1, 1]]), rel=1e-9)
    variances = [event.variance for event in found]
    assert variances[0] + variances[1] == pytest.approx(KT / (4 * node), rel=1e-9)
    assert variances[2] + variances[3] == pytest.approx(KT / (4 * node), rel=1e-9)
    assert variances[4] == pytest.approx(KT / (2 * node), rel=1e-9)
    assert sum(variances) == pytest.approx(KT / node, rel=1e-9)


def test_the_difference_of_two_shared_banks_holds_only_the_share():
    openings, hold = two_banks()
    found = events.sequence_events(openings, hold, {"t0": 1.0, "t1": -1.0}, KELVIN)
    node = 205 * FF
    assert [event.variance for event in found[:4]] == pytest.approx([0.0] * 4, abs=1e-12 * KT / node)
    assert found[4].variance == pytest.approx(2 * KT / node, rel=1e-9)


def test_sequence_events_of_the_sampler_match_release_events():
    from test_events import sampler

    states, hold = sampler()
    old = events.release_events(states, hold, "a", KELVIN)
    openings = [Opening("bot", states[0], (("bottom",),)), Opening("smp", states[1], (("a",), ("b",)))]
    new = events.sequence_events(openings, hold, {"a": 1.0}, KELVIN)
    for first, second in zip(old, new):
        assert second.variance == pytest.approx(first.variance, rel=1e-12)
        assert second.gain == pytest.approx(first.gain, rel=1e-12)


def test_a_group_that_floats_unfrozen_fails():
    openings, hold = two_banks()
    # bank 1 never released: its top plate floats in phi with no opening behind it
    stray = openings[:2] + [openings[4]]
    with pytest.raises(events.EventError, match="no opening froze"):
        events.sequence_events(stray, hold, {"t0": 1.0}, KELVIN)


def test_an_opening_that_freezes_nothing_fails():
    openings, hold = two_banks()
    empty = openings[:1] + [Opening("smp0", openings[1].before, ())] + openings[2:]
    with pytest.raises(events.EventError, match="freezes no node group"):
        events.sequence_events(empty, hold, {"t0": 1.0}, KELVIN)


def test_a_read_out_that_does_not_float_in_the_hold_fails():
    openings, hold = two_banks()
    with pytest.raises(events.EventError, match="read-out node b0 does not float in the hold"):
        events.sequence_events(openings, hold, {"b0": 1.0}, KELVIN)


# every bin against the flow graph, with ideal capacitors as the matrix

def graph_nets(graph):
    bottoms = []
    for operation in graph.operations:
        if isinstance(operation, Sample) and operation.bottom not in bottoms:
            bottoms.append(operation.bottom)
    return list(graph.capacitors) + bottoms


def ideal_network(graph, state, names, unit, parasitic, drivers=()):
    """C and G of the graph's nets in one state, with driver nets driven by ON."""
    index = {name: number for number, name in enumerate(names)}
    size = len(names)
    capacitance = numpy.eye(size) * parasitic
    for operation in graph.operations:
        if isinstance(operation, Sample):
            top, bottom = index[operation.capacitor], index[operation.bottom]
            capacitance[top, top] += unit
            capacitance[bottom, bottom] += unit
            capacitance[top, bottom] -= unit
            capacitance[bottom, top] -= unit
    conductance = numpy.eye(size) * LEAK
    held = {GROUND, *PINS}
    for switch in graph.switches():
        if not state.levels[switch.phase]:
            continue
        first, second = switch.nets
        if first in held or second in held:
            inner = index[second if first in held else first]
            conductance[inner, inner] += ON
        else:
            a, b = index[first], index[second]
            conductance[a, a] += ON
            conductance[b, b] += ON
            conductance[a, b] -= ON
            conductance[b, a] -= ON
    for name in drivers:
        conductance[index[name], index[name]] += ON
    return capacitance, conductance


@pytest.mark.parametrize("index", [0, 1, 2, 3])
def test_every_bin_against_the_flow_graph(index):
    graph = dft4()
    names = graph_nets(graph)
    nodes = Nodes(tuple(names), {name: name for name in names}, tuple(graph.capacitors))
    states = dft4_noise.dft4_states(ROOT)
    unit = 190 * FF
    networks = {state.name: Network(state.name, tuple(names), *ideal_network(graph, state, names, unit, 1e-4 * unit))
                for state in states}
    noise = dft4_noise.frame_events(networks, states, nodes, graph, KELVIN, [index])
    hand = dft4_noise.hand_bin_noise(KELVIN, unit, index)
    # 4 kT/C for one copy, Re and Im together
    assert hand == pytest.approx(4 * KT / unit, rel=1e-9)
    assert noise.bin_variance(index) == pytest.approx(hand, rel=1e-3)
    shares = noise.event_variances(index)
    assert len(shares) == 10
    # each bank's two releases kT/4C, the end of phi1 kT/C and of phi2 2 kT/C
    for bank in range(4):
        assert shares[2 * bank] + shares[2 * bank + 1] == pytest.approx(KT / (4 * unit), rel=1e-3)
    assert shares[8:] == pytest.approx([KT / unit, 2 * KT / unit], rel=1e-3)


def test_a_processing_switch_on_the_wrong_phase_fails():
    graph = dft4()
    names = graph_nets(graph)
    nodes = Nodes(tuple(names), {name: name for name in names}, tuple(graph.capacitors))
    states = dft4_noise.dft4_states(ROOT)
    networks = {}
    for state in states:
        capacitance, conductance = ideal_network(graph, state, names, 190 * FF, 19 * FF)
        if state.name == "phi1":
            # the s0_ip1 to s2_ip1 switch left open in phi1
            first, second = names.index("s0_ip1"), names.index("s2_ip1")
            conductance[[first, second], [first, second]] -= ON
            conductance[first, second] = conductance[second, first] = 0.0
        networks[state.name] = Network(state.name, tuple(names), capacitance, conductance)
    with pytest.raises(NoiseError, match="state phi1: s0_ip1 floats in the netlist and not in the flow graph"):
        dft4_noise.frame_events(networks, states, nodes, graph, KELVIN, [1])


# matrix files as the bench writes them

def matrix_text(names, capacitance, conductance):
    """A state's file as the bench's wrdata writes it: a header and a row a frequency for every drive."""
    lines = []
    header = " frequency " + " ".join(f"v({name}) v({name})" for name in names) + " column"
    columns = {frequency: numpy.linalg.inv(conductance + 2j * math.pi * frequency * capacitance)
               for frequency in (LOW, HIGH)}
    for drive in range(len(names)):
        lines.append(header)
        for frequency in (LOW, HIGH):
            values = [frequency]
            for entry in columns[frequency][:, drive]:
                values += [entry.real, entry.imag]
            lines.append(" " + " ".join(f"{value:.10e}" for value in values + [drive + 1.0]))
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def netlist_nodes():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists")
    return dft4_noise.netlist_nodes(NETLIST, dft4())


def test_nets_of_the_netlist(netlist_nodes):
    nodes = netlist_nodes
    assert len(nodes.names) == 32 + 16 * 3 + 32
    assert nodes.names[:2] == ("s0_ip1", "s0_ip2")
    assert nodes.node("bot2_qn") == "xdut.bot2_qn"
    assert nodes.node("s3_in2") == "s3_in2"
    # every net is a net of the top level, which a layout labels
    assert all(name.count(".") <= 1 for name in nodes.names)
    assert sum(name.startswith("xdut.phi") and name.endswith("_b") for name in nodes.names) == 32
    assert sum(name.startswith("xdut.sample_") and name.endswith("_b") for name in nodes.names) == 32



def test_a_bottom_net_that_lands_on_a_pin_fails(tmp_path):
    # the array's bot0_ip port wired to vss at dft4's top level
    text = NETLIST.read_text()
    head = text.index("xcaparray ")
    call = text[head:text.index(" caparray ", head)]
    path = tmp_path / "dft4.spice"
    path.write_text(text.replace(call, call.replace(" bot0_ip ", " vss ")))
    with pytest.raises(NoiseError, match=r"operand s0_ip1 sits on 1 bottom-plate nets \(vss\), expected one inside"):
        dft4_noise.netlist_nodes(path, dft4())


def test_an_operand_on_two_bottom_nets_fails(tmp_path):
    text = NETLIST.read_text().replace("XC2 s0_ip1 bot0_ip ", "XC2 s0_ip1 bot0_in ")
    path = tmp_path / "dft4.spice"
    path.write_text(text)
    with pytest.raises(NoiseError, match="operand s0_ip1 sits on 2 bottom-plate nets"):
        dft4_noise.netlist_nodes(path, dft4())


UNIT = 190 * FF


@pytest.fixture(scope="module")
def matrix_texts(netlist_nodes):
    """The files of a run with ideal capacitors of UNIT and every driver net held by ON."""
    nodes = netlist_nodes
    graph = dft4()
    inverse = {node: net for net, node in nodes.graph.items()}
    names = [inverse.get(name, name) for name in nodes.names]
    drivers = [name for name in names if name not in nodes.graph]
    texts = {}
    for state in dft4_noise.dft4_states(ROOT):
        capacitance, conductance = ideal_network(graph, state, names, UNIT, 1e-3 * UNIT, drivers)
        texts[state.name] = matrix_text(nodes.names, capacitance, conductance)
    return texts


def matrix_folder(folder, texts, garble=None):
    for name, text in texts.items():
        (folder / f"matrix_{name}.txt").write_text(garble(text) if garble and name == "phi1" else text)
    (folder / "cells.spice").write_text(NETLIST.read_text())


def test_bin_noise_from_the_files_of_a_run(tmp_path, matrix_texts):
    matrix_folder(tmp_path, matrix_texts)
    found = dft4_noise.dft4_bin_noise(tmp_path, KELVIN, ROOT)
    assert sorted(found) == [0, 1, 2, 3]
    for index, variance in found.items():
        assert variance == pytest.approx(dft4_noise.hand_bin_noise(KELVIN, UNIT, index), rel=3e-3)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("e-", "x-", 1), "not a row of numbers"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "lines, expected"),
    (lambda text: text.replace("v(s0_ip2)", "v(s0_ip3)", 1), "expected the header of drive 1, found v(s0_ip3)"),
    (lambda text: text.replace(" 2.0000000000e+00\n", " 3.0000000000e+00\n", 1), "column 3, expected drive 2"),
    (lambda text: text.replace("1.0000000000e+08", "2.0000000000e+08", 1), "frequency 2e+08 Hz, expected 1e+08"),
    (lambda text: text.replace("e-", "e+", 3), "the capacitance matrix moves by"),
])
def test_a_garbled_matrix_file_fails_with_a_line(tmp_path, matrix_texts, garble, message):
    matrix_folder(tmp_path, matrix_texts, garble)
    with pytest.raises(NoiseError, match=f"matrix_phi1.txt: .*{re.escape(message)}"):
        dft4_noise.dft4_bin_noise(tmp_path, KELVIN, ROOT)


def test_a_missing_matrix_file_fails(tmp_path, matrix_texts):
    matrix_folder(tmp_path, matrix_texts)
    (tmp_path / "matrix_smp2.txt").unlink()
    with pytest.raises(NoiseError, match="matrix_smp2.txt: no such matrix file"):
        dft4_noise.dft4_bin_noise(tmp_path, KELVIN, ROOT)


# the deck

def test_the_committed_deck_is_generated_from_the_netlist():
    deck = ROOT / dft4_noise.DECK
    assert deck.read_text() == dft4_noise.deck_text(ROOT), f"{deck} is stale: run {dft4_noise.COMMAND}"


def test_matrix_lines_drive_every_net_and_write_every_state(netlist_nodes):
    elements, control = dft4_noise.matrix_lines(ROOT, sources={"phi1": "vclock1"})
    drives = [line for line in elements if line.startswith("imatrix")]
    assert len(drives) == len(netlist_nodes.names)
    assert "imatrix35 0 xdut.bot0_ip dc 0 ac 0" in drives
    assert "rmatrix1 s0_ip1 matrix_cm 1e+10" in elements
    assert "rmatrix35 xdut.bot0_ip 0 1e+12" in elements
    assert sum(line.startswith("rmatrix") for line in elements) == 32 + 16
    writes = [line.split()[1] for line in control if line.strip().startswith("wrdata")]
    assert writes == [f"matrix_{name}.txt" for name in ORDER]
    assert "alter vclock1 dc = $&matrix_high" in control
    assert not any("vphi1" in line for line in control)
    # the states in time order, each with the levels of its own phases
    levels = [line for line in control if line.startswith("alter vsmp2 ")]
    assert levels == ["alter vsmp2 dc = $&matrix_high"] * 6 + ["alter vsmp2 dc = 0"] * 5
    assert control[0:2] == ["* event noise matrices, matrix_STATE.txt in the run folder", "option klu"]
    assert control[-4:] == ["option sparse", "let matrix_states = 11", "let matrix_nets = 112",
                            "print matrix_states matrix_nets"]


# the band of an event and the modes that set it

def mode_event(pole_low, pole_high, share_high, reverse=False):
    """Two nets, each its own pole, with the weights split so that the high pole holds share_high."""
    order = slice(None, None, -1 if reverse else 1)
    capacitance = numpy.diag([100 * FF, 100 * FF])
    conductance = numpy.diag([2 * math.pi * pole_low * 100 * FF, 2 * math.pi * pole_high * 100 * FF][order])
    network = Network("two", ("low", "high")[order], capacitance, conductance)
    # kT w^2 / C for each net
    weights = numpy.sqrt(numpy.array([1 - share_high, share_high])[order] * 100 * FF)
    gain = numpy.linalg.solve(capacitance, weights)
    return events.Event(1, network, [(name,) for name in network.nodes], [], gain, KT * capacitance, KELVIN)


def test_modes_carry_kt_w_c_w():
    event = mode_event(3e8, 7e10, 0.01)
    poles, shares = event.modes()
    assert poles == pytest.approx([3e8, 7e10], rel=1e-9)
    assert shares == pytest.approx([0.99 * KT, 0.01 * KT], rel=1e-9)
    assert shares.sum() == pytest.approx(event.variance, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("share, stop", [(0.999e-3, 3 * 3e8), (1.001e-3, 3 * 7e10)])
def test_weighted_band_sets_aside_high_modes_under_a_thousandth(share, stop, reverse):
    event = mode_event(3e8, 7e10, share, reverse)
    assert event.band() == pytest.approx((1e6, 3 * 7e10))
    assert event.band(weighted=True) == pytest.approx((1e6, stop))
    assert events.NEGLECTED_SHARE == 1e-3


def test_a_weighted_band_with_no_weight_fails():
    event = mode_event(3e8, 7e10, 0.01)
    idle = events.Event(1, event.before, event.frozen, [], numpy.zeros(2), event.covariance, KELVIN)
    with pytest.raises(events.EventError, match="its weights reach no mode"):
        idle.band(weighted=True)


# the rows of one event run

def event_figures(integral=1.0, ratio=0.85, norm=(2.0, 3.0)):
    figures = {}
    for part, share in zip(dft4_noise.PARTS, (0.4, 0.6)):
        figures[f"event_{part}_uv"] = math.sqrt(share * integral * 100.0)
        figures[f"noise_{part}_uv"] = math.sqrt(share * integral * 100.0 * ratio)
    figures["weights_re_norm"], figures["weights_im_norm"] = norm
    return figures


def rows_of(figures, norm=(2.0, 3.0)):
    cell = SimpleNamespace(name="dft4", corner="tt")
    weights = {"re": {"a": norm[0]}, "im": {"a": 0.0, "b": norm[1]}}
    return dft4_noise.event_rows(cell, "run", "label", {"re": 40e-12, "im": 60e-12}, weights, figures)


@pytest.mark.parametrize("integral, passed", [(1.0199, True), (0.9801, True), (1.0201, False), (0.9799, False)])
def test_event_integral_edges(integral, passed):
    found, ratio = rows_of(event_figures(integral))
    assert found.predicted == pytest.approx(100.0)
    assert found.simulated == pytest.approx(100.0 * integral)
    assert found.passed is passed
    assert ratio.simulated == pytest.approx(0.85)


@pytest.mark.parametrize("ratio, passed", [(0.7001, True), (0.6999, False), (0.9999, True), (1.0001, False)])
def test_event_noise_ratio_edges(ratio, passed):
    assert rows_of(event_figures(ratio=ratio))[1].passed is passed


@pytest.mark.parametrize("scale, passes", [(1 + 0.9e-6, True), (1 - 0.9e-6, True), (1 + 1.1e-6, False),
                                           (1 - 1.1e-6, False)])
def test_weights_the_run_read_must_be_diasc_s(scale, passes):
    figures = event_figures(norm=(2.0 * scale, 3.0))
    if passes:
        rows_of(figures)
    else:
        with pytest.raises(NoiseError, match="the run read weights of norm"):
            rows_of(figures)


def test_a_zero_integral_fails():
    with pytest.raises(FigureError, match="an integral is positive"):
        rows_of(event_figures(integral=0.0))


# the recorded run of event 2 at tt

CASE = ROOT / "tests" / "cases" / "dft4_noise" / "event_2_tt.log"
PREDICTIONS = tuple(f"diasc_{kind}_{part}" for kind in ("variance", "norm") for part in dft4_noise.PARTS)


def case_rows(path=CASE):
    figures = read_figures(path, list(dft4_noise.FIGURES) + list(PREDICTIONS))
    cell = SimpleNamespace(name="dft4", corner="tt")
    variances = {part: figures[f"diasc_variance_{part}"] for part in dft4_noise.PARTS}
    weights = {part: {"net": figures[f"diasc_norm_{part}"]} for part in dft4_noise.PARTS}
    return dft4_noise.event_rows(cell, "case", "top-plate release 0", variances, weights, figures)


def test_recorded_event_passes_both_checks():
    integral, ratio = case_rows()
    assert integral.passed and ratio.passed
    # the two releases of one bank leave kT/4C on bin 1 copy 1, Re and Im together, about half each
    assert integral.predicted * 1e-12 == pytest.approx(KT / (8 * 198.81 * FF), rel=0.05)
    assert integral.simulated / integral.predicted == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("event_im_uv = ", "event_im_uv = x"), "is not a number"),
    (lambda text: re.sub(r"(?m)^noise_re_uv = .*\n", "", text), "no value printed for noise_re_uv"),
    (lambda text: text + "Error: no such vector\n", "ngspice failed"),
    (lambda text: "", "empty"),
])
def test_garbled_event_log_fails(tmp_path, change, message):
    path = tmp_path / "run.log"
    path.write_text(change(CASE.read_text()))
    with pytest.raises(FigureError, match=message):
        case_rows(path)


# the worst bin

@pytest.mark.parametrize("variances, worst", [({0: 1e-8, 1: 2e-8}, 1), ({0: 2e-8, 1: 1e-8}, 0),
                                              ({0: 2e-8, 1: 2e-8}, 0)])
def test_worst_bin_in_either_order(variances, worst):
    index, microvolts = dft4_noise.worst_bin(variances)
    assert index == worst
    assert microvolts == pytest.approx(math.sqrt(2e-8) * 1e6)


@pytest.mark.parametrize("variances", [{}, {0: float("nan")}, {0: 1e-8, 1: -1e-8}])
def test_worst_bin_of_bad_variances_fails(variances):
    with pytest.raises(NoiseError):
        dft4_noise.worst_bin(variances)

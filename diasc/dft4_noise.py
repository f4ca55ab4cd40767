"""Output noise of dft4, event by event, from the capacitance matrices of its netlist.

An event is a phase falling edge of one frame: the bottom-plate and the
top-plate release of every bank, then the ends of phi1 and phi2. The
dft4_noise bench holds the netlist in the state just before each event and in
the hold, measures the impedance matrix of every net that no source holds, and
writes it to the run folder. diasc/events.py turns the matrices into each
event's covariance K and gains g, so that each bin's variance is the sum of
kT g^T K g over the events. The same bench, given the weights w = C_F^T g of
one event, integrates 4kT Re(w^T Z w) and runs .noise beside it.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy

from diasc import check, events, schematic
from diasc.block import DescriptionError, load_block
from diasc.figures import FigureError
from diasc.flowgraph import GROUND, PINS, REFERENCE, Sample, dft4
from diasc.netlist import MIM
from diasc.sim import run_bench_runs
from diasc.sizing import load_sizing

CONFIG = "signoff/dft4.toml"
BLOCK = "blocks/dft4/dft4.yaml"
NETLIST = "build/netlist/dft4.spice"
BENCH = "dft4_noise"
DECK = f"blocks/dft4/benches/{BENCH}.spice"
COMMAND = "python3 -m diasc.dft4_noise deck"
CELL = "dft4"
INSTANCE = "xdut"
SUPPLIES = ("vdd", "vss")
HOLD = "hold"
COPY = 1

# C = Im(Y) / omega holds at any frequency when every net is driven, and the
# two frequencies must give the same C within events.FREQUENCY_AGREEMENT
LOW = 1e7
HIGH = 1e8

# A floating operand net is held near V_CM by its bias path, whose pole with
# a 200 fF operand is 80 Hz, 3.6 decades under the slowest event band (the
# end of phi1 at ss starts at 0.30 MHz). Against the kit's gmin leakage to
# both supplies it left a floating operand 23 mV over V_CM at tt, and its
# 2 ms time constant takes about 4 uV from a 0.1 V operand over a tone frame.
OPERAND_BIAS = 1e10
BOTTOM_BIAS = 1e12

# sweep points of the event integral and of .noise
POINTS_PER_DECADE = 50


class NoiseError(Exception):
    """A netlist, phase timing or matrix file that the event noise of dft4 can't be read from."""


# the frame: states just before every phase falling edge, and the hold

@dataclass(frozen=True)
class State:
    """The phase levels in force over one stretch of the frame.

    name is the phase whose falling edge ends the state, or HOLD. frozen holds
    the graph's net groups that float after that edge and not before it.
    """
    name: str
    time: float
    levels: dict
    frozen: tuple = ()

    @property
    def high(self):
        return tuple(pin for pin, level in self.levels.items() if level)


def _level(edges, time):
    rise, fall = edges
    if rise < fall:
        return rise <= time < fall
    return time >= rise or time < fall


def graph_floating(graph, levels):
    """Groups of the graph's nets that no closed switch joins to a source, each in the graph's net order."""
    nets = [*graph.capacitors, *sorted(set(graph.nets()) - set(graph.capacitors))]
    order = {net: number for number, net in enumerate(nets)}
    held = {GROUND, REFERENCE, *PINS}
    parent = {net: net for net in graph.nets()}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for switch in graph.switches():
        if switch.phase not in levels:
            raise NoiseError(f"switch {switch.name} closes in phase {switch.phase}, which the timing does not drive")
        if levels[switch.phase]:
            parent[root(switch.nets[0])] = root(switch.nets[1])
    grounded = {root(net) for net in parent if net in held}
    groups = {}
    for net in sorted(parent, key=order.get):
        if root(net) not in grounded:
            groups.setdefault(root(net), []).append(net)
    return [tuple(group) for group in groups.values()]


def frame_states(graph, phases, frame):
    """The state before every falling edge of one frame in time order, then the hold.

    phases maps each phase pin to its (rise, fall) edge middles in s within
    the frame, as Sizing.phases gives them. The hold is read halfway between
    the last falling edge and the next rising edge.
    """
    pins = sorted(phases)
    edges = sorted((fall, pin) for pin, (_, fall) in phases.items())
    times = [time for pin in pins for time in phases[pin]]
    for pin in pins:
        for time in phases[pin]:
            if not 0 <= time < frame:
                raise NoiseError(f"phase {pin}: edge at {time * 1e9:g} ns lies outside the frame of "
                                 f"{frame * 1e9:g} ns")
    for time, pin in edges:
        if times.count(time) > 1:
            raise NoiseError(f"phase {pin}: another edge shares its falling edge at {time * 1e9:g} ns, so the "
                             f"state before it is not defined")
    distinct = sorted(set(times))
    nearest = min(min(abs(first - second), frame - abs(first - second))
                  for index, first in enumerate(distinct) for second in distinct[index + 1:])
    step = nearest / 2

    def levels(time):
        return {pin: _level(phases[pin], time % frame) for pin in pins}

    states = []
    for time, pin in edges:
        before, after = levels(time - step), levels(time + step)
        if not before[pin] or after[pin]:
            raise NoiseError(f"phase {pin}: no falling edge at {time * 1e9:g} ns")
        floating = set(graph_floating(graph, before))
        frozen = tuple(group for group in graph_floating(graph, after) if group not in floating)
        states.append(State(pin, time, before, frozen))
    last = edges[-1][0]
    rising = sorted((rise - last) % frame for rise, _ in phases.values())
    hold = last + rising[0] / 2
    states.append(State(HOLD, hold, levels(hold)))
    return states


def dft4_states(root="."):
    """The frame states of dft4 from its block description and sizing."""
    try:
        block = load_block(Path(root) / BLOCK, root)
        sizing = load_sizing(block.sizing_path, block.name)
    except DescriptionError as error:
        raise NoiseError(str(error)) from None
    phases, frame = sizing.phases(block.frame_periods, 1 / block.sample_rate)
    return frame_states(dft4(), phases, frame)


# the nets of the netlist

def read_subcircuits(path):
    """Every .subckt of a netlist by name, as diasc.schematic reads it, with subcircuit calls only."""
    try:
        found = schematic.read_subcircuits(path)
    except schematic.SchematicError as error:
        raise NoiseError(str(error)) from None
    for subcircuit in found.values():
        if subcircuit.others:
            raise NoiseError(f"{path}: {subcircuit.others[0]} in .subckt {subcircuit.name} is not a subcircuit "
                             "call, which this reader does not take")
    return found


@dataclass(frozen=True)
class Nodes:
    """The nets of one dft4 instance that no source holds, in drive order, and the graph's net of each."""
    names: tuple
    graph: dict
    ports: tuple

    def node(self, net):
        return self.graph[net]


def netlist_nodes(path, graph, instance=INSTANCE, cell=CELL):
    """The undriven nets of a dft4 instance in a deck, named as the deck reaches them.

    The operand ports keep their own names as top-level nets. Every other net
    is inside the instance (xdut.bot0_ip, or xdut.xs0_ip.n for a net inside a
    cell). A bottom-plate net of the graph is the net under the MiM
    capacitors of its operands.
    """
    cells = read_subcircuits(path)
    if cell not in cells:
        raise NoiseError(f"{path}: no .subckt {cell}")
    top = cells[cell]
    operands = [port for port in top.ports if port in graph.capacitors]
    missing = [name for name in graph.capacitors if name not in operands]
    if missing:
        raise NoiseError(f"{path}: .subckt {cell} has no port {missing[0]}, an operand of the flow graph")

    names = list(operands)

    def inner(subcircuit, prefix, seen):
        if subcircuit.name in seen:
            raise NoiseError(f"{path}: .subckt {subcircuit.name} calls itself")
        found = []
        for call in subcircuit.calls:
            for net in call.nets:
                if net not in subcircuit.ports and net not in found:
                    found.append(net)
        names.extend(f"{prefix}.{net}" for net in found)
        for call in subcircuit.calls:
            if call.cell in cells:
                inner(cells[call.cell], f"{prefix}.{call.name}", seen | {subcircuit.name})

    inner(top, instance, set())
    names = [name for name in names if name.split(".")[-1] not in ("0", "gnd")]

    mapping = {name: name for name in graph.capacitors}
    for operation in graph.operations:
        if not isinstance(operation, Sample):
            continue
        bottoms = set()
        for call in top.calls:
            if call.cell not in cells or operation.capacitor not in call.nets:
                continue
            ports = dict(zip(cells[call.cell].ports, call.nets))
            local = [port for port, net in ports.items() if net == operation.capacitor]
            for device in cells[call.cell].calls:
                if device.cell != MIM or device.nets[0] not in local:
                    continue
                if device.nets[1] in ports:
                    net = ports[device.nets[1]]
                    bottoms.add(net if net in top.ports else f"{instance}.{net}")
                else:
                    bottoms.add(f"{instance}.{call.name}.{device.nets[1]}")
        if len(bottoms) != 1 or next(iter(bottoms)) in top.ports:
            raise NoiseError(f"{path}: operand {operation.capacitor} sits on {len(bottoms)} bottom-plate nets "
                             f"({', '.join(sorted(bottoms)) or 'none'}), expected one inside the block")
        bottom = bottoms.pop()
        if mapping.setdefault(operation.bottom, bottom) != bottom:
            raise NoiseError(f"{path}: bottom-plate net {operation.bottom} of the graph is both "
                             f"{mapping[operation.bottom]} and {bottom}")
    return Nodes(tuple(names), mapping, tuple(top.ports))


def node_groups(nodes, groups):
    """Graph net groups as groups of deck nodes, in node order."""
    order = {name: number for number, name in enumerate(nodes.names)}
    return [tuple(sorted((nodes.node(net) for net in group), key=order.get)) for group in groups]


# deck lines

def _wrap(words, head, width=100):
    lines, line = [], head
    for word in words:
        if len(line) + len(word) + 1 > width and line != head:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def _sources(nodes, sources):
    pins = [port for port in nodes.ports if port not in nodes.names and port not in SUPPLIES]
    found = {pin: f"v{pin}" for pin in pins}
    found.update(sources or {})
    return found


def matrix_elements(nodes):
    """Drives, bias paths and operating-point guesses for the matrices, and the references the control reads."""
    lines = ["* event noise: a current drive on every net of the dft4 instance that no source holds",
             "vmatrix_high matrix_high 0 dc {vdd}", "vmatrix_cm matrix_cm 0 dc {vcm}"]
    lines += [f"imatrix{number} 0 {name} dc 0 ac 0" for number, name in enumerate(nodes.names, 1)]
    bottoms = {nodes.graph[net] for net in nodes.graph if net not in nodes.ports}
    lines.append("* bias paths of the nets that float in some state")
    for number, name in enumerate(nodes.names, 1):
        if name in nodes.ports:
            lines.append(f"rmatrix{number} {name} matrix_cm {OPERAND_BIAS:g}")
        elif name in bottoms:
            lines.append(f"rmatrix{number} {name} 0 {BOTTOM_BIAS:g}")
    # Every ac analysis solves its operating point again. Starting the operands
    # at V_CM halves the Newton iterations of the states in which they float,
    # and at ff and -40 C plain Newton never converges on a bottom net that its
    # nfet holds at V_DS = 0 unless the net is given a starting value.
    guesses = [f"v({name})={{vcm}}" for name in nodes.names if name in nodes.ports]
    guesses += [f"v({name})=0" for name in nodes.names if name in bottoms]
    return lines + _wrap(guesses, ".nodeset")


def state_lines(state, nodes, sources):
    """Control lines that hold every phase and input pin at its level in one state."""
    lines = []
    for pin, source in _sources(nodes, sources).items():
        if pin in state.levels:
            level = "$&matrix_high" if state.levels[pin] else "0"
        elif pin in PINS:
            level = "$&matrix_cm"
        else:
            raise NoiseError(f"pin {pin} of {CELL} is neither an input nor a phase of the timing")
        lines.append(f"alter {source} dc = {level}")
    return lines


def matrix_control(nodes, states, sources=None):
    """Control lines that write matrix_STATE.txt, one impedance column a drive, for every state."""
    drives = " ".join(str(number) for number in range(1, len(nodes.names) + 1))
    # KLU takes a third less time over the columns, and ngspice runs no .noise with it
    lines = ["* event noise matrices, matrix_STATE.txt in the run folder",
             "option klu",
             "op",
             "let matrix_high = v(matrix_high)",
             "let matrix_cm = v(matrix_cm)",
             "set wr_singlescale",
             "set wr_vecnames"]
    lines += _wrap([f"v({name})" for name in nodes.names], "set matrix_nodes = (") + ["+ )"]
    # an ac plot of every net and device node makes each wrdata take 80 ms
    lines.append("save $matrix_nodes")
    for state in states:
        lines += state_lines(state, nodes, sources)
        # the first column overwrites a file left by an earlier run in the same folder
        lines += ["unset appendwrite",
                  f"foreach drive {drives}",
                  "  alter imatrix{$drive} acmag = 1",
                  f"  ac dec 1 {LOW:g} {HIGH:g}",
                  "  let column = real(frequency) * 0 + $drive",
                  f"  wrdata matrix_{state.name}.txt $matrix_nodes column",
                  "  set appendwrite",
                  "  destroy $curplot",
                  "  alter imatrix{$drive} acmag = 0",
                  "end"]
    lines += ["unset appendwrite", "unset wr_vecnames", "unset wr_singlescale", "save all", "option sparse",
              f"let matrix_states = {len(states)}", f"let matrix_nets = {len(nodes.names)}",
              "print matrix_states matrix_nets"]
    return lines


def matrix_lines(root=".", netlist=None, sources=None):
    """(elements, control lines) that a deck holding dft4 as xdut needs to write the event matrices.

    The deck must define .param vdd and vcm, connect each operand port of
    xdut to a net of the port's own name, and drive every phase and input pin
    from a voltage source (v{pin} unless sources maps the pin to another). The
    control lines set each source's dc value and the save list, so they run
    after the deck's own analyses. They run on KLU and leave the solver at
    SPARSE, wr_singlescale, wr_vecnames and appendwrite unset and save all.
    """
    root = Path(root)
    graph = dft4()
    nodes = netlist_nodes(Path(netlist) if netlist else root / NETLIST, graph)
    return matrix_elements(nodes), matrix_control(nodes, dft4_states(root), sources)


# the matrices a run wrote

def read_matrix(path, nodes):
    """{frequency: Z} of one state's file, Z[i][k] the voltage at node i for a unit current into node k."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such matrix file; the run wrote no matrix of this state")
    header = ["frequency"] + [f"v({name})" for name in nodes.names for _ in range(2)] + ["column"]
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    size = len(nodes.names)
    if len(lines) != 3 * size:
        raise NoiseError(f"{path}: {len(lines)} lines, expected {3 * size} (a header and two frequencies "
                         f"for each of {size} drives)")
    columns = {LOW: numpy.zeros((size, size), dtype=complex), HIGH: numpy.zeros((size, size), dtype=complex)}
    for drive in range(size):
        names, *rows = lines[3 * drive:3 * drive + 3]
        if [name.lower() for name in names] != header:
            stray = next((found for found, wanted in zip(names, header) if found.lower() != wanted),
                         f"{len(names)} names")
            raise NoiseError(f"{path}: line {3 * drive + 1}: expected the header of drive {drive + 1}, "
                             f"found {stray}")
        for offset, (row, frequency) in enumerate(zip(rows, (LOW, HIGH))):
            number = 3 * drive + 2 + offset
            try:
                values = [float(word) for word in row]
            except ValueError:
                raise NoiseError(f"{path}: line {number}: not a row of numbers") from None
            if len(values) != len(header) or not all(math.isfinite(value) for value in values):
                raise NoiseError(f"{path}: line {number}: expected {len(header)} finite numbers, "
                                 f"found {len(values)}")
            if abs(values[0] / frequency - 1) > 1e-9:
                raise NoiseError(f"{path}: line {number}: frequency {values[0]:g} Hz, expected {frequency:g} Hz")
            if values[-1] != drive + 1:
                raise NoiseError(f"{path}: line {number}: column {values[-1]:g}, expected drive {drive + 1}")
            pairs = numpy.array(values[1:-1]).reshape(size, 2)
            columns[frequency][:, drive] = pairs[:, 0] + 1j * pairs[:, 1]
    return columns


def read_networks(folder, nodes, states):
    """{state: Network} from the files of one run, each checked across its two frequencies."""
    found = {}
    for state in states:
        path = Path(folder) / f"matrix_{state.name}.txt"
        columns = read_matrix(path, nodes)
        try:
            measured = [events.network(state.name, nodes.names, columns[frequency], frequency)
                        for frequency in (LOW, HIGH)]
            events.same_capacitance(*measured)
        except events.EventError as error:
            raise NoiseError(f"{path}: {error}") from None
        found[state.name] = measured[0]
    return found


# events and bins

def readouts(graph, index, copy=COPY):
    """Re and Im of one output copy as {node: weight} rows, Re = v(re p) - v(re n)."""
    holder = graph.outputs[(index, copy)].holder
    return {"re": {holder.re_p: 1.0, holder.re_n: -1.0}, "im": {holder.im_p: 1.0, holder.im_n: -1.0}}


@dataclass(frozen=True)
class FrameNoise:
    """The events of one frame and their variances in V^2, {bin: {part: [Event]}}."""
    states: tuple
    networks: dict
    events: dict

    def bin_variance(self, index):
        return sum(event.variance for part in self.events[index].values() for event in part)

    def event_variances(self, index):
        """Each event's share of one bin, Re and Im together, in event order."""
        parts = list(self.events[index].values())
        return [sum(part[number].variance for part in parts) for number in range(len(parts[0]))]


def _check_groups(state, network, expected):
    measured = {frozenset(group) for group in network.floating_groups()}
    wanted = {frozenset(group) for group in expected}
    if measured != wanted:
        extra = sorted(measured - wanted, key=sorted)
        lost = sorted(wanted - measured, key=sorted)
        what = (f"{'+'.join(sorted(extra[0]))} floats in the netlist and not in the flow graph" if extra
                else f"{'+'.join(sorted(lost[0]))} floats in the flow graph and not in the netlist")
        raise NoiseError(f"state {state.name}: {what}")


def frame_events(networks, states, nodes, graph, kelvin, bins=None):
    """The events of every bin from the networks of the frame's states."""
    for state in states:
        expected = node_groups(nodes, graph_floating(graph, state.levels))
        _check_groups(state, networks[state.name], expected)
    openings = [events.Opening(state.name, networks[state.name], tuple(node_groups(nodes, state.frozen)))
                for state in states if state.name != HOLD]
    hold = networks[HOLD]
    indices = sorted({index for index, copy in graph.outputs if copy == COPY}) if bins is None else list(bins)
    found = {}
    try:
        for index in indices:
            found[index] = {part: events.sequence_events(openings, hold, {nodes.node(net): weight
                                                                           for net, weight in readout.items()},
                                                         kelvin)
                            for part, readout in readouts(graph, index).items()}
    except events.EventError as error:
        raise NoiseError(str(error)) from None
    return FrameNoise(tuple(states), networks, found)


def frame_noise(folder, kelvin, root=".", netlist=None, bins=None):
    """The events of one run's matrices, the nets read from the netlist the run simulated."""
    folder = Path(folder)
    graph = dft4()
    path = Path(netlist) if netlist else folder / "cells.spice"
    nodes = netlist_nodes(path, graph)
    states = dft4_states(root)
    return frame_events(read_networks(folder, nodes, states), states, nodes, graph, kelvin, bins)


def dft4_bin_noise(folder, kelvin, root=".", netlist=None):
    """{bin: variance in V^2} of output copy 1, Re and Im together, from the matrix files of one run."""
    noise = frame_noise(folder, kelvin, root, netlist)
    return {index: noise.bin_variance(index) for index in sorted(noise.events)}


def worst_bin(variances):
    """(bin, rms in uV) of the largest of {bin: variance in V^2}, the first bin of equals."""
    if not variances:
        raise NoiseError("no bin variances to take the worst of")
    found = None
    for index in sorted(variances):
        value = variances[index]
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"bin {index}: variance {value!r} V^2, expected a positive number")
        if found is None or value > variances[found]:
            found = index
    return found, math.sqrt(variances[found]) * 1e6


def hand_bin_noise(kelvin, node_capacitance, index, copy=COPY):
    """The flow graph's variance of one bin in V^2 with every operand at node_capacitance (4 kT/C)."""
    graph = dft4()
    capacitances = {name: node_capacitance for name in graph.capacitors}
    return graph.bin_noise(capacitances, kelvin, index, copy)


# the bench deck

WEIGHT_FILES = "../../../.."
PARTS = ("re", "im")
FIGURES = tuple(f"{kind}_{part}_uv" for kind in ("event", "noise") for part in PARTS) + tuple(
    f"weights_{part}_norm" for part in PARTS)


def event_elements(nodes):
    """Weight transconductances into a noiseless resistor, so that v(matrix_sum) = w^T v for .noise."""
    lines = ["* the weighted sum w^T v of one event, its gains set by the event's weight files"]
    lines += [f"gweight{number} 0 matrix_sum {name} 0 0" for number, name in enumerate(nodes.names, 1)]
    lines += ["rmatrix_sum matrix_sum 0 1 noisy=0",
              "* .noise needs an input source with an AC value, and no pin source may have one",
              "vmatrix_reference matrix_reference 0 dc 0 ac 1", "rmatrix_reference matrix_reference 0 1k",
              "vmatrix_event matrix_event 0 {event}", "vmatrix_start matrix_start 0 {start}",
              "vmatrix_stop matrix_stop 0 {stop}", "bmatrix_kelvin matrix_kelvin 0 v = temper + 273.15",
              "rmatrix_kelvin matrix_kelvin 0 1k"]
    return lines


def _integral(name):
    """Lines that integrate psd over the sweep and add the tail above its stop.

    The tail is that of one pole fitted to the slope of the last two points,
    never closer than TAIL_FACTOR under the stop, because the band keeps every
    mode that far under it. A plain psd(stop) stop leaves out 1.4 % of a pole
    three times under the stop, and a slope shallower than that pole's is the
    diffusion resistance's flat impedance, which must not be stretched into a
    pole. The slope is printed beside the figure.
    """
    return ["    let f = real(frequency)",
            "    let n = length(f)",
            "    let step = f[1,n-1] - f[0,n-2]",
            "    let area = step * (psd[0,n-2] + psd[1,n-1]) / 2",
            "    let slope = ln(psd[n-1] / psd[n-2]) / ln(f[n-1] / f[n-2])",
            "    let tail = psd[n-1] * f[n-1]",
            "    if slope > -1.999",
            "      let squared = -slope / (2 + slope)",
            f"      if squared < {events.TAIL_FACTOR ** 2:g}",
            f"        let squared = {events.TAIL_FACTOR ** 2:g}",
            "      end",
            "      let tail = tail * (1 + squared) * (pi / 2 - atan(sqrt(squared))) / sqrt(squared)",
            "    end",
            f"    let {name}_{{$part}}_uv = sqrt(mean(area) * (n - 1) + tail) * 1e6",
            f"    let {name}_{{$part}}_slope = slope",
            f"    print {name}_{{$part}}_uv {name}_{{$part}}_slope"]


def event_control(nodes, states):
    """Control lines that hold the state before the chosen event and integrate both parts of its weights."""
    drives = " ".join(str(number) for number in range(1, len(nodes.names) + 1))
    lines = []
    for number, state in enumerate([state for state in states if state.name != HOLD], 1):
        lines += [f"if $event = {number}"] + [f"  {line}" for line in state_lines(state, nodes, None)] + ["end"]
    lines += ["if $event > 0",
              f"  foreach part {' '.join(PARTS)}",
              f"    source {WEIGHT_FILES}/weights_{{$part}}.cmd",
              "    let square = 0",
              f"    foreach drive {drives}",
              "      let square = square + @gweight{$drive}[gain] * @gweight{$drive}[gain]",
              "    end",
              "    let weights_{$part}_norm = sqrt(square)",
              "    print weights_{$part}_norm",
              f"    ac dec {POINTS_PER_DECADE} $start $stop",
              "    let psd = 4 * boltz * $kelvin * real(v(matrix_sum))"] + _integral("event") + [
              f"    noise v(matrix_sum) vmatrix_reference dec {POINTS_PER_DECADE} $start $stop",
              "    setplot previous",
              "    let psd = onoise_spectrum * onoise_spectrum"] + _integral("noise") + [
              "  end",
              "end"]
    return lines


def deck_text(root=".", netlist=None):
    """The dft4_noise bench, generated from the netlist's nets and the frame timing."""
    root = Path(root)
    graph = dft4()
    nodes = netlist_nodes(Path(netlist) if netlist else root / NETLIST, graph)
    states = dft4_states(root)
    try:
        vcm = load_sizing(load_block(root / BLOCK, root).sizing_path, CELL).vcm
    except DescriptionError as error:
        raise NoiseError(str(error)) from None
    pins = _sources(nodes, None)
    lines = [f"dft4 event noise, generated by {COMMAND} from {NETLIST} and the frame timing, do not edit by hand",
             "",
             "* With event 0 the deck holds dft4 in the state before every phase falling edge",
             "* of one frame and in the hold, and writes the impedance matrix of every net",
             "* that no source holds to matrix_STATE.txt. With event N it holds the state",
             "* before event N, reads the weights w = C_F^T g of that event for Re and Im",
             "* of one bin from weights_re.cmd and weights_im.cmd four folders up (beside",
             "* the --out folder of signoff sim), integrates 4kT Re(w^T Z w) from start to",
             "* stop and runs .noise of the weighted sum.",
             ".param event = 0",
             f".param vcm = {vcm:g}",
             ".param start = 1e6",
             ".param stop = 1e12",
             "",
             "vdd vdd 0 {vdd}"]
    lines += [f"{source} {pin} 0 dc {{vcm}}" for pin, source in pins.items() if pin in PINS]
    lines += [f"{source} {pin} 0 dc 0" for pin, source in pins.items() if pin not in PINS]
    lines += _wrap(["0" if port == "vss" else port for port in nodes.ports] + [CELL], INSTANCE)
    lines += [""] + matrix_elements(nodes) + [""] + event_elements(nodes)
    lines += ["", ".control", "op"]
    for name in ("event", "kelvin", "start", "stop"):
        lines += [f"let value = v(matrix_{name})", f"set {name} = $&value"]
    lines += ["if $event = 0"]
    lines += [line if line.startswith("+") else f"  {line}" for line in matrix_control(nodes, states)]
    lines += ["end"] + event_control(nodes, states) + [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def weight_text(event, part, label):
    """An ngspice script that sets the drives and weight sources of one part of one event."""
    lines = ["*ng_script", f"* weights w = C_F^T g of event {event.number} ({label}), {part}, written by diasc",
             ".control"]
    for number, (node, weight) in enumerate(event.weights.items(), 1):
        lines += [f"alter imatrix{number} acmag = {weight:.10e}", f"alter gweight{number} gain = {weight:.10e}"]
    return "\n".join(lines + [".endc"]) + "\n"


# the check of every event

# the weights file keeps ten digits, and the deck's norm of the weights it
# read must agree with diasc's to this share
NORM_AGREEMENT = 1e-6


def event_label(state):
    kind = {"smp": "top-plate release", "bot": "bottom-plate release", "phi": "end of"}
    for prefix, words in kind.items():
        if state.name.startswith(prefix):
            bank = state.name[len(prefix):]
            return f"{words} {state.name}" if prefix == "phi" else f"{words} {bank}"
    return state.name


def event_rows(cell, run, label, variances, weights, figures):
    """Integral and .noise rows of one event: variances and weights by part, figures from its run."""
    for part in PARTS:
        wanted = math.sqrt(sum(value ** 2 for value in weights[part].values()))
        found = figures[f"weights_{part}_norm"]
        if not abs(found - wanted) <= NORM_AGREEMENT * wanted:
            raise NoiseError(f"{run}: the run read weights of norm {found:.10g} for {part}, and diasc wrote "
                             f"{wanted:.10g}")
    integral = sum(figures[f"event_{part}_uv"] ** 2 for part in PARTS)
    if not integral > 0:
        raise FigureError(f"{run}: the event integral is {integral:g} uV^2, and an integral is positive")
    noise = sum(figures[f"noise_{part}_uv"] ** 2 for part in PARTS)
    return [check.relative_row(cell, BENCH, run, f"{label}, integral", "uV^2",
                               sum(variances.values()) * 1e12, integral, check.EVENT_TOLERANCE),
            check.bracket_row(cell, BENCH, run, f"{label}, .noise ratio", noise / integral,
                              check.NOISE_RATIO_BRACKET)]


def matrix_run(root, corner, out):
    """The folder of one matrix run of the bench at one corner."""
    runs = run_bench_runs(root, CONFIG, BENCH, corner, ["matrix_states", "matrix_nets"], out, at={"event": 0})
    run, figures = runs[0]
    return Path(out) / "spec" / BENCH / run, figures


def _kelvin(root, corner):
    from diasc.cellcheck import CheckError, corner_settings

    try:
        settings = corner_settings(root)
    except CheckError as error:
        raise NoiseError(str(error)) from None
    if corner not in settings:
        raise NoiseError(f"corner {corner!r} is not among the locked corners {', '.join(settings)}")
    return settings[corner][1]


def event_checks(root, corner, noise, index=1, numbers=None, jobs=2):
    """(rows, failures) of the events of one bin, each run with its own weights beside its folder."""
    from concurrent.futures import ThreadPoolExecutor

    root = Path(root)
    cell = SimpleNamespace(name=CELL, corner=corner)
    base = root / "build" / "check" / CELL / f"noise_{corner}"
    states = [state for state in noise.states if state.name != HOLD]
    chosen = list(numbers) if numbers else list(range(1, len(states) + 1))

    def one(number):
        state = states[number - 1]
        parts = {part: noise.events[index][part][number - 1] for part in PARTS}
        label = f"bin {index} {event_label(state)}"
        try:
            start, stop = parts["re"].band(weighted=True)
            place = base / f"event_{number}_bin_{index}"
            place.mkdir(parents=True, exist_ok=True)
            for part, event in parts.items():
                (place / f"weights_{part}.cmd").write_text(weight_text(event, part, label))
            runs = run_bench_runs(root, CONFIG, BENCH, corner, list(FIGURES), place / "run",
                                  at={"event": number, "start": start, "stop": stop})
            run, figures = runs[0]
            return event_rows(cell, f"{BENCH}/{run}", label, {part: event.variance for part, event in parts.items()},
                              {part: event.weights for part, event in parts.items()}, figures), None
        except (FigureError, NoiseError, events.EventError, ValueError) as error:
            return [], f"{CELL} {BENCH} event {number} ({label}) at {corner}: {error}"

    rows, failures = [], []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for found, failure in pool.map(one, chosen):
            rows += found
            if failure:
                failures.append(failure)
    return rows, failures


def check_dft4_events(root, corner, index=1, numbers=None, jobs=2):
    """(rows, failures) of the two checks of every event of one bin at one corner.

    One run writes the matrices, and each event then runs with its own
    weights. A failure is a line that says which run could not be read.
    """
    root = Path(root)
    kelvin = _kelvin(root, corner)
    folder, _ = matrix_run(root, corner, root / "build" / "check" / CELL / f"noise_{corner}" / "matrix")
    noise = frame_noise(folder, kelvin, root, bins=[index])
    return event_checks(root, corner, noise, index, numbers, jobs)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m diasc.dft4_noise",
                                     description="event-by-event output noise of dft4")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help=f"write {DECK} from {NETLIST} and the frame timing")
    deck.add_argument("--root", default=".")
    bins = commands.add_parser("bins", help="the noise of every bin from the matrix files of one run folder")
    bins.add_argument("folder")
    bins.add_argument("--kelvin", type=float, required=True)
    bins.add_argument("--root", default=".")
    run = commands.add_parser("check", help="the two checks of every event of one bin at one corner")
    run.add_argument("--corner", default="tt")
    run.add_argument("--bin", type=int, default=1)
    run.add_argument("--event", type=int, action="append", help="one event number, 1 to 10; all unless given")
    run.add_argument("-j", "--jobs", type=int, default=2)
    run.add_argument("--root", default=".")
    args = parser.parse_args(argv)

    try:
        if args.command == "deck":
            path = Path(args.root) / DECK
            path.write_text(deck_text(args.root))
            print(f"wrote {path}")
            return 0
        if args.command == "bins":
            noise = frame_noise(args.folder, args.kelvin, args.root)
            for index in sorted(noise.events):
                shares = " ".join(f"{state.name} {value * 1e12:.1f}" for state, value in
                                  zip(noise.states, noise.event_variances(index)))
                print(f"bin {index}: {math.sqrt(noise.bin_variance(index)) * 1e6:.2f} uV ({shares} uV^2)")
            index, microvolts = worst_bin({index: noise.bin_variance(index) for index in noise.events})
            print(f"worst bin {index}: {microvolts:.2f} uV")
            return 0
        rows, failures = check_dft4_events(args.root, args.corner, args.bin, args.event, args.jobs)
    except (NoiseError, FigureError, events.EventError) as error:
        print(f"dft4_noise: {error}", file=sys.stderr)
        return 2
    print(check.HEADER)
    for row in rows:
        print(row.line())
    for failure in failures:
        print(failure)
    passed = sum(row.passed for row in rows)
    print(f"{len(rows)} figures, {passed} pass, {len(rows) - passed} fail, {len(failures)} runs could not be read")
    return 0 if rows and passed == len(rows) and not failures else 1


if __name__ == "__main__":
    raise SystemExit(main())

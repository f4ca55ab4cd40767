"""Capacitance check of the extracted dft4 capacitor array, and the flow graph's spur over its capacitance matrix."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy

from diasc.budget import START_PHASES_DEGREES, TONE_BINS
from diasc.cellcheck import CheckError, corner_settings
from diasc.flowgraph import GROUND, dft4
from diasc.kit import mim_capacitance
from diasc.netlist import MIM, Capacitor, Wire, joined_lines
from diasc.tone import COPIES
from diasc.placement import bottom_nets, share_groups

CELL = "caparray"
NETLIST = "build/extracted/caparray.spice"
EXTRACT = "signoff extract signoff/dft4.toml caparray"
FEMTO = 1e-15
SUBSTRATE = "untied_substrate"
SCALES = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
          "t": 1e12}

# a tie to node 0 this large is the extraction's DC path for floating metal,
# which is open at every frequency of interest
OPEN = 1e12


# 0.8 fF: the worst arrangement of a 0.8 fF spread in every share group gives
# -50.3 dBc with the sizing's unit at its least (6.03 um, low passives, the
# ff corner), which leaves the -36 dBc spur row 14 dB for capacitor mismatch,
# settling and the sampler
SPREAD_LIMIT = 0.8e-15

# relative step of the capacitor sensitivities
STEP = 1e-4


class ArrayError(Exception):
    """An extracted array that the check can't read, or one whose devices are on the wrong nets."""


@dataclass(frozen=True, eq=False)
class ArrayMatrix:
    """The Maxwell capacitance matrix in F over the operand and bottom-plate nets, vss the ground.

    mim holds the MiM capacitance of each operand alone.
    """
    nets: tuple
    matrix: numpy.ndarray
    mim: dict
    passives: str

    def _index(self, net):
        if net not in self.nets:
            raise ArrayError(f"the array has no net {net!r}")
        return self.nets.index(net)

    def total(self, net):
        """Everything from net to every other net and to ground, in F."""
        number = self._index(net)
        return float(self.matrix[number, number])

    def coupling(self, first, second):
        """Capacitance in F between two nets."""
        return float(-self.matrix[self._index(first), self._index(second)])


@dataclass(frozen=True)
class Extraction:
    """The unit MiMs and wiring capacitors of the extracted array, held to the flow graph's nets."""
    path: Path
    operands: tuple
    bottoms: dict
    units: tuple
    wiring: tuple
    substrate: bool

    @property
    def nets(self):
        return self.operands + tuple(dict.fromkeys(self.bottoms.values()))

    def matrix(self, passives):
        """The capacitance matrix with the MiMs at a passive corner and the wiring as extracted."""
        index = {net: number for number, net in enumerate(self.nets)}
        matrix = numpy.zeros((len(index), len(index)))
        mim = dict.fromkeys(self.operands, 0.0)

        def add(first, second, value):
            for net in (first, second):
                if net in index:
                    matrix[index[net], index[net]] += value
            if first in index and second in index:
                matrix[index[first], index[second]] -= value
                matrix[index[second], index[first]] -= value

        for unit in self.units:
            value = unit.count * mim_capacitance(unit.width, unit.length, passives)
            mim[unit.top] += value
            add(unit.top, unit.bottom, value)
        for wire in self.wiring:
            add(wire.first, wire.second, wire.value)
        return ArrayMatrix(self.nets, matrix, mim, passives)


def read_extraction(path, graph=None):
    """Read the extracted caparray and check every device against the graph's operands and bottom-plate nets.

    Each MiM must join an operand (top plate) to its own bottom-plate net, or
    be a dummy with both plates on vss, and each operand must have as many
    units as the graph gives it. Every net must be an operand, a bottom-plate
    net or vss, so an internal node fails. A substrate without a tap, which
    the extraction ties to node 0, is taken as ground beside vss.
    """
    graph = graph or dft4()
    path = Path(path)
    if not path.is_file():
        raise ArrayError(f"{path}: no such netlist; run {EXTRACT}")
    ports, found, wiring, grounds = _read_netlist(path)

    operands = tuple(name for name, capacitor in graph.capacitors.items() if capacitor.kind == "operand")
    bottoms = bottom_nets(graph)
    known = set(operands) | set(bottoms.values()) | grounds

    # nets
    devices = {}
    for unit in found:
        for net in (unit.top, unit.bottom):
            devices.setdefault(net, []).append(unit.name)
    for wire in wiring:
        if wire.first == wire.second:
            raise ArrayError(f"{path}: {wire.name} joins {wire.first} to itself")
        for net in (wire.first, wire.second):
            devices.setdefault(net, []).append(wire.name)
    for net, names in devices.items():
        if net not in known:
            raise ArrayError(f"{path}: net {net} (on {', '.join(names[:4])}) is neither an operand, a bottom-plate "
                             "net nor vss, so the array has an internal node")

    # unit MiMs
    units = []
    for unit in found:
        if unit.top == GROUND and unit.bottom == GROUND:
            continue
        if unit.top in operands and unit.bottom == bottoms[unit.top]:
            units.append(unit)
            continue
        reversed_plates = unit.bottom in operands and unit.top == bottoms[unit.bottom]
        raise ArrayError(f"{path}: {unit.name} lies between {unit.top} (top) and {unit.bottom} (bottom)"
                         f"{', the plates reversed' if reversed_plates else ''}; a unit joins an operand to its "
                         "own bottom-plate net (s0_ip1 over bot0_ip) or is a dummy with both plates on vss")

    # every operand in full
    for net in (*operands, *dict.fromkeys(bottoms.values())):
        if net not in devices:
            raise ArrayError(f"{path}: net {net} is missing from the array")
    for operand in operands:
        count = sum(unit.count for unit in units if unit.top == operand)
        size = graph.capacitors[operand].size
        if count != size:
            raise ArrayError(f"{path}: {operand} has {count} unit MiMs, and the graph sizes it at {size:g} units")
    wanted = [*operands, *dict.fromkeys(bottoms.values()), GROUND]
    missing = [net for net in wanted if net not in ports]
    extra = [net for net in ports if net not in wanted]
    if missing or extra:
        raise ArrayError(f"{path}: the ports of .subckt {CELL} lack {', '.join(missing) or 'nothing'} and add "
                         f"{', '.join(extra) or 'nothing'}")
    return Extraction(path, operands, {operand: bottoms[operand] for operand in operands}, tuple(units),
                      tuple(wiring), SUBSTRATE in grounds)


def _read_netlist(path):
    """Ports, MiMs, wiring capacitors and ground nets of the one .subckt of an extracted netlist.

    Any line this reader does not know fails. The extraction ties floating
    nodes to node 0 through 1e15 ohm, which is left out, and an untapped
    substrate through 1 mohm, which makes it a ground.
    """
    lines = joined_lines(path.read_text(errors="replace").splitlines())

    ports, units, wiring, grounds = None, [], [], {GROUND}
    inside = done = False
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        where = f"{path}:{number}"
        if not inside:
            if head == ".subckt" and len(words) >= 2 and words[1] == CELL and not done:
                inside, ports = True, words[2:]
            elif head not in (".global", ".end"):
                raise ArrayError(f"{where}: {line.strip()!r} is not a line of an extracted {CELL}")
        elif head == ".ends":
            inside, done = False, True
        elif head.startswith("x"):
            units.append(_unit(where, words))
        elif head.startswith("c") and len(words) == 4:
            wiring.append(Wire(words[0], words[1], words[2], _number(where, words[3], "F")))
        elif head.startswith("r") and len(words) == 4 and words[2] == "0":
            ohms = _number(where, words[3], "ohm")
            if words[1] == SUBSTRATE and ohms <= 1.0:
                grounds.add(SUBSTRATE)
            elif ohms < OPEN:
                raise ArrayError(f"{where}: {words[0]} ties {words[1]} to node 0 through {ohms:g} ohm, and only "
                                 f"the untapped substrate may be tied")
        else:
            raise ArrayError(f"{where}: {line.strip()!r} is not a MiM, a wiring capacitor or a tie to node 0")
    if ports is None or inside:
        raise ArrayError(f"{path}: no complete .subckt {CELL}")
    return ports, units, wiring, grounds


def _unit(where, words):
    nets = [word for word in words[1:] if "=" not in word]
    sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(nets) != 3 or nets[2] != MIM:
        raise ArrayError(f"{where}: {words[0]} is not a {MIM} on two nets")
    if set(sizes) - {"w", "l", "m", "mf", "mult"}:
        raise ArrayError(f"{where}: {words[0]} sets {', '.join(sorted(set(sizes) - {'w', 'l', 'm', 'mf', 'mult'}))}, "
                         "which this check does not take")
    try:
        width, length = float(sizes["w"]), float(sizes["l"])
        count = math.prod(float(sizes.get(key, 1)) for key in ("m", "mf", "mult"))
    except (KeyError, ValueError):
        raise ArrayError(f"{where}: {words[0]} needs w and l in um and whole multipliers") from None
    if not (width > 0 and length > 0 and count >= 1 and count == int(count)):
        raise ArrayError(f"{where}: {words[0]} has w={width:g}, l={length:g} and a multiplier of {count:g}")
    return Capacitor(words[0], nets[0], nets[1], width, length, int(count))


def _number(where, word, unit):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", word.lower())
    value = float(match.group(1)) * SCALES[match.group(2)] if match else math.nan
    if not (math.isfinite(value) and value >= 0):
        raise ArrayError(f"{where}: {word!r} is not a value in {unit}")
    return value


# share groups and coupling

@dataclass(frozen=True)
class GroupSpread:
    members: tuple
    least: str
    least_value: float
    largest: str
    largest_value: float

    @property
    def spread(self):
        return self.largest_value - self.least_value


class Coupling(NamedTuple):
    first: str
    second: str
    value: float


def group_spreads(array, graph=None):
    """The least and largest operand total of every share group, the first member winning a tie."""
    graph = graph or dft4()
    found = []
    for members in share_groups(graph):
        totals = [(array.total(net), net) for net in members]
        least = min(totals, key=lambda entry: entry[0])
        largest = max(totals, key=lambda entry: entry[0])
        found.append(GroupSpread(members, least[1], least[0], largest[1], largest[0]))
    return found


def pairs_across_groups(graph=None):
    """Every pair of operands that lie in different share groups."""
    graph = graph or dft4()
    group_of = {net: number for number, members in enumerate(share_groups(graph)) for net in members}
    operands = sorted(group_of)
    return [(first, second) for number, first in enumerate(operands) for second in operands[number + 1:]
            if group_of[first] != group_of[second]]


def pairs_not_shared(graph=None):
    """Every pair of operands that no share of the graph joins."""
    graph = graph or dft4()
    partners = {frozenset(pair) for _, pairs in graph.operand_pairs() for pair in pairs}
    operands = sorted(net for members in share_groups(graph) for net in members)
    return [(first, second) for number, first in enumerate(operands) for second in operands[number + 1:]
            if frozenset((first, second)) not in partners]


def largest_coupling(array, pairs):
    """The pair with the largest coupling, the first pair winning a tie."""
    pairs = list(pairs)
    if not pairs:
        raise ArrayError("no pairs of nets to compare")
    best = None
    for first, second in pairs:
        value = array.coupling(first, second)
        if best is None or value > best.value:
            best = Coupling(first, second, value)
    return best


# spur

class Spur(NamedTuple):
    dbc: float
    index: int
    phase: float
    copy: int


def worst_spur(spur_of):
    """The greatest of spur_of(index, start phase in radians, copy) over the tones of the spur row."""
    worst = None
    for copy in COPIES:
        for index in TONE_BINS:
            for phase in START_PHASES_DEGREES:
                value = spur_of(index, math.radians(phase), copy)
                if worst is None or value > worst.dbc:
                    worst = Spur(value, index, phase, copy)
    return worst


def matrix_spur(array, graph=None):
    """Worst spur of the graph over the full capacitance matrix, coupling included."""
    graph = graph or dft4()
    return worst_spur(lambda index, phase, copy: graph.matrix_spur_dbc(array.nets, array.matrix, index, phase, copy))


def diagonal_spur(array, graph=None):
    """Worst spur of the graph with each operand at its total capacitance alone."""
    graph = graph or dft4()
    capacitances = {name: array.total(name) for name in graph.capacitors}
    return worst_spur(lambda index, phase, copy: graph.spur_dbc(capacitances, index, phase, copy))


def farthest(offset, gains):
    """Largest |offset + sum of d_i gains_i| over every d_i in [0, 1], exactly.

    The reach is a convex polygon, so the largest magnitude is at a corner,
    and every corner is the set of gains with a positive projection on some
    direction. Between two directions at right angles to a gain the set does
    not change, so one direction inside every such arc finds them all.
    """
    gains = numpy.asarray(gains, dtype=complex)
    gains = gains[gains != 0]
    if not len(gains):
        return abs(offset)
    edges = numpy.sort(numpy.concatenate([numpy.angle(gains) + math.pi / 2, numpy.angle(gains) - math.pi / 2])
                       % (2 * math.pi))
    middles = (edges + numpy.append(edges[1:], edges[0] + 2 * math.pi)) / 2
    return max(abs(offset + gains[numpy.real(numpy.exp(-1j * angle) * gains) > 0].sum()) for angle in middles)


def spread_spur_dbc(spread, capacitances, graph=None):
    """Worst spur in dBc of a spread in every share group, each operand anywhere from its capacitance to spread above.

    The off-bin outputs are taken to first order in the operands about
    capacitances (F by operand), and their largest magnitude over that box is
    found exactly (farthest). The carrier is the on-bin output at
    capacitances. The result is the worst over the tones of the spur row.
    """
    graph = graph or dft4()
    if not (math.isfinite(spread) and spread >= 0):
        raise ValueError(f"spread must be a finite number of F at least 0, got {spread!r}")
    names = list(graph.capacitors)
    worst = -math.inf
    for copy in COPIES:
        base = graph.widely_linear(capacitances, copy)
        slopes = []
        for name in names:
            step = STEP * capacitances[name]
            up, down = dict(capacitances), dict(capacitances)
            up[name] += step
            down[name] -= step
            high, low = graph.widely_linear(up, copy), graph.widely_linear(down, copy)
            slopes.append(((high.direct - low.direct) / (2 * step), (high.conjugate - low.conjugate) / (2 * step)))
        for index in TONE_BINS:
            for phase in START_PHASES_DEGREES:
                tone = numpy.exp(1j * (2 * math.pi * index * numpy.arange(graph.samples) / graph.samples
                                       + math.radians(phase)))
                outputs = base.apply(tone)
                gains = numpy.array([direct @ tone + conjugate @ numpy.conj(tone) for direct, conjugate in slopes])
                row = base.indices.index(index)
                for other in range(len(base.indices)):
                    if other == row:
                        continue
                    spur = farthest(outputs[other], spread * gains[:, other])
                    if spur > 0:
                        worst = max(worst, 20 * math.log10(spur / abs(outputs[row])))
    return worst


# command

def report(path, root="."):
    """The lines of the check at every locked corner and whether a share group spreads past the limit."""
    graph = dft4()
    extraction = read_extraction(path, graph)
    try:
        corners = corner_settings(root)
    except CheckError as error:
        raise ArrayError(str(error)) from None
    groups = share_groups(graph)
    lines = [f"{CELL} from {path}",
             "the wiring capacitors are extracted once, so they are the same at every corner"]
    if extraction.substrate:
        lines.append("the substrate has no tap in the cell and is taken as ground with vss")
    lines.append("share groups:")
    lines += [f"  {number}  {' '.join(members)}" for number, members in enumerate(groups, 1)]
    across, not_shared = pairs_across_groups(graph), pairs_not_shared(graph)
    failed = []
    for corner, (_, _, passives) in corners.items():
        array = extraction.matrix(passives)
        mims = [array.mim[name] for name in extraction.operands]
        wiring = [array.total(name) - array.mim[name] for name in extraction.operands]
        lines += ["", f"{corner}, {passives} passives",
                  f"  MiM of an operand {_span(mims)} fF, wiring adds {_span(wiring)} fF",
                  f"  {'group':<6} {'least (fF)':<19} {'largest (fF)':<19} {'spread (fF)':<12} limit (fF)"]
        for number, group in enumerate(group_spreads(array, graph), 1):
            over = group.spread > SPREAD_LIMIT
            if over:
                failed.append(f"group {number} at {corner} spreads {group.spread / FEMTO:.3f} fF, over the "
                              f"{SPREAD_LIMIT / FEMTO:g} fF limit")
            lines.append(f"  {number:<6} {group.least:<8} {group.least_value / FEMTO:<10.3f} "
                         f"{group.largest:<8} {group.largest_value / FEMTO:<10.3f} {group.spread / FEMTO:<12.3f} "
                         f"{SPREAD_LIMIT / FEMTO:g}{'  over' if over else ''}")
        limit = spread_spur_dbc(SPREAD_LIMIT, array.mim, graph)
        lines.append(f"  a {SPREAD_LIMIT / FEMTO:g} fF spread in every group, worst arranged over the MiMs: "
                     f"{limit:.1f} dBc")
        for label, pairs in (("across share groups", across), ("between operands that never share", not_shared)):
            coupling = largest_coupling(array, pairs)
            lines.append(f"  largest coupling {label}: {coupling.first} to {coupling.second}, "
                         f"{coupling.value / FEMTO:.4f} fF")
        full, diagonal = matrix_spur(array, graph), diagonal_spur(array, graph)
        lines.append(f"  spur with coupling {full.dbc:.1f} dBc (bin {full.index}, {full.phase:g} deg, copy "
                     f"{full.copy}), from the diagonal alone {diagonal.dbc:.1f} dBc (bin {diagonal.index}, "
                     f"{diagonal.phase:g} deg, copy {diagonal.copy})")
    lines.append("")
    lines += failed or [f"every share group spreads {SPREAD_LIMIT / FEMTO:g} fF or less at every corner"]
    return lines, bool(failed)


def _span(values):
    least, largest = min(values) / FEMTO, max(values) / FEMTO
    return f"{least:.3f}" if f"{least:.3f}" == f"{largest:.3f}" else f"{least:.3f} to {largest:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m diasc.arraycheck",
                                     description="Capacitance check of the extracted dft4 capacitor array.")
    parser.add_argument("--netlist", help=f"the extracted array, {NETLIST} under the root unless given")
    parser.add_argument("--root", default=".", help="the project's root")
    args = parser.parse_args(argv)
    root = Path(args.root)
    path = Path(args.netlist) if args.netlist else root / NETLIST
    try:
        lines, failed = report(path, root)
    except (ArrayError, ValueError) as error:
        print(f"diasc.arraycheck: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

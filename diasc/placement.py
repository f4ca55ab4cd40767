"""Placement of the dft4 capacitor array, written from the flow graph.

The operands that the graph joins through shares form share groups, and the
two operands of every share must have a common centroid. Each group is a
cluster of two unit rows, eight columns wide: the operand in slot k has one
unit in column k of the upper row and the other in column 7 - k of the lower
row, so every operand of the group is centred on the cluster's centre. The
clusters are stacked, and a ring of dummies surrounds them.

Slots are chosen so that the two copies sampled onto one bottom-plate net sit
in the same pair of columns (k and 7 - k), which keeps each bottom-plate net
to two columns.
"""

import math
from dataclasses import dataclass

from diasc.flowgraph import Sample

COLUMNS = 8
ROWS_PER_GROUP = 2


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    """One unit MiM at a site of the core, column from the left and row from the top."""
    operand: str
    column: int
    row: int


def share_groups(graph):
    """The operand nets that the graph's shares join, as sorted tuples, in order of their first member."""
    parent = {}

    def root(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for _, pairs in graph.operand_pairs():
        for first, second in pairs:
            parent[root(first)] = root(second)
    groups = {}
    for name in parent:
        groups.setdefault(root(name), []).append(name)
    return sorted(tuple(sorted(members)) for members in groups.values())


def bottom_nets(graph):
    """{operand: bottom-plate net} from the graph's samples."""
    found = {}
    for operation in graph.operations:
        if isinstance(operation, Sample):
            found[operation.capacitor] = operation.bottom
    return found


def _column_pairs(groups, bottoms):
    """{operand: column pair} so that the operands of one bottom net share a pair.

    A bottom net holds two operands, each in some group. Operands are dealt
    into the pairs of columns (k, 7 - k), two to each pair in every group, and
    the two operands of a bottom net always into the same pair.
    """
    pairs = COLUMNS // 2
    by_bottom = {}
    for operand, bottom in bottoms.items():
        by_bottom.setdefault(bottom, []).append(operand)
    group_of = {operand: number for number, members in enumerate(groups) for operand in members}
    load = [[0] * pairs for _ in groups]
    found = {}
    for bottom in sorted(by_bottom):
        operands = by_bottom[bottom]
        wanted = {}
        for operand in operands:
            wanted[group_of[operand]] = wanted.get(group_of[operand], 0) + 1
        for pair in range(pairs):
            if all(load[group][pair] + count <= 2 for group, count in wanted.items()):
                for operand in operands:
                    load[group_of[operand]][pair] += 1
                    found[operand] = pair
                break
        else:
            raise PlacementError(f"no column pair is free for the operands {operands} of {bottom}")
    return found


def place(graph):
    """The units of the core as a list of Unit, two for each operand."""
    groups = share_groups(graph)
    for members in groups:
        if len(members) != COLUMNS:
            raise PlacementError(f"a share group of {len(members)} operands ({', '.join(members)}) does not "
                                 f"fill a cluster of {COLUMNS} slots")
    for name, capacitor in graph.capacitors.items():
        if capacitor.kind == "operand" and capacitor.size != 2:
            raise PlacementError(f"{name} is {capacitor.size:g} units, and a cluster holds two-unit operands")
    pair_of = _column_pairs(groups, bottom_nets(graph))
    units = []
    for number, members in enumerate(groups):
        top = number * ROWS_PER_GROUP
        for pair in range(COLUMNS // 2):
            left, right = sorted(operand for operand in members if pair_of[operand] == pair)
            for slot, operand in ((pair, left), (COLUMNS - 1 - pair, right)):
                units.append(Unit(operand, slot, top))
                units.append(Unit(operand, COLUMNS - 1 - slot, top + 1))
    return units


def core_size(units):
    """(columns, rows) of the core."""
    return max(unit.column for unit in units) + 1, max(unit.row for unit in units) + 1


def dummies(units):
    """(column, row) of every dummy of the ring, in core coordinates (the ring is at -1 and at the size)."""
    columns, rows = core_size(units)
    ring = []
    for column in range(-1, columns + 1):
        ring += [(column, -1), (column, rows)]
    for row in range(rows):
        ring += [(-1, row), (columns, row)]
    return sorted(ring)


def centroids(positions):
    """{operand: (x, y)} from {operand: [(x, y), ...]} of its unit centres."""
    found = {}
    for operand, points in positions.items():
        if not points:
            raise PlacementError(f"{operand} has no units")
        found[operand] = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
    return found


def centroid_findings(graph, positions, tolerance):
    """One line for each share pair of the graph whose operands' centroids lie more than tolerance apart.

    positions is {operand: [(x, y), ...]} of unit centres in um, for instance
    read back from a drawn GDS. An operand of the graph with no units is a
    finding too.
    """
    findings = []
    operands = sorted(name for name, capacitor in graph.capacitors.items() if capacitor.kind == "operand")
    missing = [name for name in operands if not positions.get(name)]
    findings += [f"{name}: no unit found" for name in missing]
    found = centroids({name: points for name, points in positions.items() if points})
    for phase, pairs in graph.operand_pairs():
        for first, second in pairs:
            if first in missing or second in missing:
                continue
            (x1, y1), (x2, y2) = found[first], found[second]
            distance = math.hypot(x1 - x2, y1 - y2)
            if distance > tolerance:
                findings.append(f"{phase} share {first} and {second}: centroids ({x1:.3f}, {y1:.3f}) and "
                                f"({x2:.3f}, {y2:.3f}) um lie {distance:.3f} um apart")
    return findings


def read_units(path, cell="caparray"):
    """{net: [(x, y), ...]} of the MiM centres in a drawn array, each MiM under the net of its top plate.

    The nets come from the GDS's own connectivity and labels (capm through its
    contacts to metal 4, metal 4 to metal 3 and down to metal 1), so what is
    read is what was drawn, whatever script drew it. A MiM whose top plate
    reaches no label is listed under "".
    """
    import klayout.db as db

    from diasc.drawing import LABELS, LAYERS, DrawingError, read_layout

    try:
        layout = read_layout(path, cell)
    except DrawingError as error:
        raise PlacementError(str(error)) from None
    top = layout.cell(cell)
    top.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ("capm", "via3", "met4", "met3", "via2", "met2", "via1", "met1")}
    labels = {name: extractor.make_text_layer(layout.layer(*LABELS[name]), f"{name}_label")
              for name in ("met1", "met2", "met3", "met4")}
    contact = layers["via3"] & layers["capm"]
    via3 = layers["via3"] - layers["capm"]
    extractor.register(contact, "contact")
    extractor.register(via3, "via3_metal3")
    chain = [layers["capm"], contact, layers["met4"], via3, layers["met3"], layers["via2"], layers["met2"],
             layers["via1"], layers["met1"]]
    for region in chain:
        extractor.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower, upper)
    for name, text in labels.items():
        extractor.connect(layers[name], text)
    extractor.extract_netlist()

    found = {}
    for polygon in layers["capm"].each():
        box = polygon.bbox()
        net = extractor.probe_net(layers["capm"], box.center())
        name = net.name if net is not None and net.name else ""
        centre = box.center().to_dtype(layout.dbu)
        found.setdefault(name, []).append((centre.x, centre.y))
    if not found:
        raise PlacementError(f"{path}: cell {cell} holds no MiM")
    return found

"""The dft4 schematic and symbol, written from the flow graph and the sizing file, and their netlist check.

`make dft4-schematic` (python3 -m diasc.schematic blocks/dft4/dft4.yaml) writes
blocks/dft4/xschem/dft4.sch, dft4.sym, caparray.sch and caparray.sym. Every
operand capacitor is drawn in the capacitor array, one MiM for each unit of
the graph. The array also holds one dummy MiM of the unit size for every site
of the ring that diasc.placement draws around the core, with both plates on
vss, so that LVS finds the drawn dummies in the schematic. Each input wire of
each bank has a switch group (its two top-plate transmission gates and its
bottom-plate switch), every processing switch is a tgate, and every
transmission gate has a driver instance of its own, so that the bottom-plate
nets and the inverted phases are nets of the top level.
"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from diasc.flowgraph import GROUND, PINS, Sample
from diasc.netlist import joined_lines
from diasc import placement

XSCHEM = Path(__file__).resolve().parents[1] / "blocks" / "dft4" / "xschem"
COMMAND = "make dft4-schematic (python3 -m diasc.schematic blocks/dft4/dft4.yaml)"
SUPPLIES = ("vdd", "vss")
ARRAY = "caparray"
CELL_PORTS = {"swgroup": ("in", "smp", "smpb1", "smpb2", "bot", "bottom", "a", "b", "vdd", "vss"),
              "tgate": ("a", "b", "phi", "phib", "vdd", "vss"),
              "driver": ("in", "out", "vdd", "vss")}
CELL_PARAMETERS = {"swgroup": ("wsn", "wsp", "ls", "wb", "lb"), "tgate": ("wn", "wp", "l"),
                   "driver": ("wn", "wp", "l"), ARRAY: ("cw", "cl")}
# each switch group serves the two copies sampled onto one bottom-plate net
COPIES = 2
COPY_PORTS = (("a", "smpb1"), ("b", "smpb2"))
KINDS = ("sampling", "bottom", "processing")
MIM_SYMBOL = "sky130_fd_pr/cap_mim_m3_1.sym"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# drawing grid
PIN_COLUMN = -800
PIN_PITCH = 40
GROUP_ORIGIN = (0, 0)
GROUP_PITCH = (700, 400)
DRIVER_OFFSET = 300
TGATE_ORIGIN = (0, 1800)
TGATE_PITCH = (600, 300)
TGATE_COLUMNS = 8
ARRAY_ORIGIN = (3200, 0)
MIM_PITCH = (80, 120)
MIM_COLUMNS = 8
DUMMY_GAP = 2
STUB = 20


class SchematicError(Exception):
    """A graph, cell or netlist that the dft4 schematic can't be drawn from or checked against."""


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    x: float = 0.0
    y: float = 0.0


@dataclass
class Instance:
    """One cell of the schematic, its ports in the cell's order and its sizes as numbers."""

    name: str
    cell: str
    ports: dict
    parameters: dict


@dataclass(frozen=True)
class Unit:
    """One MiM of the capacitor array, on its operand and its bottom-plate net."""

    name: str
    operand: str
    bottom: str


@dataclass
class Design:
    name: str
    pins: list
    instances: list
    units: list
    placed: dict = field(default_factory=dict)
    dummies: tuple = ()

    def array_ports(self):
        return array_ports(self.units)


# cells and symbols

def read_symbol_pins(path):
    """Pins of an xschem symbol in their order, with their positions and directions."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such symbol")
    pins = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("B 5 "):
            continue
        match = re.fullmatch(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}", line)
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(5))) if match else {}
        if not match or "name" not in attributes or "dir" not in attributes:
            raise SchematicError(f"{path}:{number}: expected a pin box with name and dir, found {line!r}")
        try:
            corners = [float(word) for word in match.groups()[:4]]
        except ValueError:
            raise SchematicError(f"{path}:{number}: pin box corners are not numbers: {line!r}") from None
        pins.append(Pin(attributes["name"], attributes["dir"], (corners[0] + corners[2]) / 2,
                        (corners[1] + corners[3]) / 2))
    if not pins:
        raise SchematicError(f"{path}: the symbol has no pins")
    return pins


def cell_pins(cell, folder=XSCHEM):
    """The pins of a cell's symbol, which must be the ports the generator connects."""
    path = Path(folder) / f"{cell}.sym"
    pins = read_symbol_pins(path)
    names = tuple(pin.name for pin in pins)
    if names != CELL_PORTS[cell]:
        raise SchematicError(f"{path}: pins: expected {' '.join(CELL_PORTS[cell])}, found {' '.join(names)}")
    return pins


def inverted(switch):
    """The net of a transmission gate's pfet gate, which its own driver makes from the switch's phase."""
    return f"{switch}_b"


# design from the graph

def _sample_groups(graph):
    """The capacitors sampled onto each bottom-plate net, in the order sampled, with their wire."""
    groups = {}
    for operation in graph.operations:
        if isinstance(operation, Sample):
            wire, capacitors = groups.setdefault(operation.bottom, (operation.wire, []))
            capacitors.append(operation.capacitor)
    return groups


def array_units(graph):
    """One unit MiM for every unit of every operand capacitor, on the bottom-plate net it is sampled onto."""
    bottoms = {}
    for bottom, (_, capacitors) in _sample_groups(graph).items():
        for capacitor in capacitors:
            bottoms[capacitor] = bottom
    units = []
    for name, capacitor in graph.capacitors.items():
        if name not in bottoms:
            raise SchematicError(f"capacitor {name} is never sampled, and the capacitor array holds sampled "
                                 "operands only")
        count = round(capacitor.size)
        if count < 1 or abs(capacitor.size - count) > 1e-9:
            raise SchematicError(f"capacitor {name} is {capacitor.size:g} units, and the capacitor array draws "
                                 "whole units")
        units += [Unit(f"C{len(units) + number + 1}", name, bottoms[name]) for number in range(count)]
    return units


def array_dummies(graph):
    """Names of the dummy MiMs, one for every site of the ring around the placed core."""
    try:
        sites = placement.dummies(placement.place(graph))
    except placement.PlacementError as error:
        raise SchematicError(f"the capacitor array has no placement, so its dummies are unknown: {error}") from None
    return tuple(f"CD{number}" for number in range(1, len(sites) + 1))


def array_ports(units):
    """The array's ports: its operand nets, then its bottom-plate nets, each in the order first drawn, then vss."""
    operands = list(dict.fromkeys(unit.operand for unit in units))
    bottoms = list(dict.fromkeys(unit.bottom for unit in units))
    return tuple(operands + bottoms + [GROUND])


def _switches_by_net(graph):
    found = {}
    for switch in graph.switches():
        if switch.kind == "sampling":
            found.setdefault(switch.nets[0], switch)
    return found


def instance_sizes(sizing):
    """The parameters of every cell of dft4, as its symbol names them, from the sizing."""
    sampling, bottom = sizing.switches["sampling"], sizing.switches["bottom"]
    processing, driver = sizing.switches["processing"], sizing.switches["driver"]
    return {"swgroup": {"wsn": sampling["wn"], "wsp": sampling["wp"], "ls": sampling["l"], "wb": bottom["w"],
                        "lb": bottom["l"]},
            "tgate": {"wn": processing["wn"], "wp": processing["wp"], "l": processing["l"]},
            "driver": {"wn": driver["wn"], "wp": driver["wp"], "l": driver["l"]},
            ARRAY: {"cw": sizing.unit_width, "cl": sizing.unit_length}}


def switch_instances(graph, sizing):
    """One switch group for every bottom-plate net, one tgate for every processing switch, a driver for each gate."""
    sizes = instance_sizes(sizing)
    group_sizes, driver_sizes, tgate_sizes = sizes["swgroup"], sizes["driver"], sizes["tgate"]
    sampled = _switches_by_net(graph)

    def driven(switch):
        return Instance(f"xd_{switch.name}", "driver",
                        {"in": switch.phase, "out": inverted(switch.name), "vdd": "vdd", "vss": GROUND},
                        dict(driver_sizes))

    groups, tgates, drivers = [], [], []
    for net, (wire, capacitors) in _sample_groups(graph).items():
        name = f"xs{wire.sample}_{wire.part}{wire.sign}"
        if len(capacitors) != COPIES:
            raise SchematicError(f"switch group {name}: bottom net {net} holds {len(capacitors)} capacitors "
                                 f"({', '.join(capacitors)}), and a switch group takes exactly {COPIES} copies")
        ports = {"in": wire.pin, "smp": f"smp{wire.sample}", "bot": f"bot{wire.sample}", "bottom": net,
                 "vdd": "vdd", "vss": GROUND}
        for capacitor, (copy, gate) in zip(capacitors, COPY_PORTS):
            switch = sampled[capacitor]
            ports[copy], ports[gate] = capacitor, inverted(switch.name)
            drivers.append(driven(switch))
        groups.append(Instance(name, "swgroup", {port: ports[port] for port in CELL_PORTS["swgroup"]},
                               dict(group_sizes)))
    names = [instance.name for instance in groups]
    if len(set(names)) != len(names):
        raise SchematicError("two bottom-plate nets serve one input wire of one bank, and a bank has one "
                             "switch group for each wire")

    operands = set(graph.capacitors)
    for switch in graph.switches():
        if switch.kind != "processing":
            continue
        for net in switch.nets:
            if net not in operands:
                raise SchematicError(f"switch {switch.name}: net {net} is no operand capacitor of the array, "
                                     "and a tgate is drawn only between operand capacitors")
        ports = {"a": switch.nets[0], "b": switch.nets[1], "phi": switch.phase, "phib": inverted(switch.name),
                 "vdd": "vdd", "vss": GROUND}
        tgates.append(Instance(f"x{switch.name}", "tgate", ports, dict(tgate_sizes)))
        drivers.append(driven(switch))
    return groups, tgates, drivers


def _carries(instance, switch):
    ports = instance.ports
    if instance.cell == "swgroup" and switch.kind == "sampling":
        capacitor, pin = switch.nets
        return (ports["smp"] == switch.phase and ports["in"] == pin
                and any(ports[copy] == capacitor and ports[gate] == inverted(switch.name)
                        for copy, gate in COPY_PORTS))
    if instance.cell == "swgroup" and switch.kind == "bottom":
        return ports["bottom"] == switch.nets[0] and switch.nets[1] == GROUND and ports["bot"] == switch.phase
    if instance.cell == "tgate" and switch.kind == "processing":
        return (ports["a"], ports["b"], ports["phi"], ports["phib"]) == (*switch.nets, switch.phase,
                                                                         inverted(switch.name))
    return False


def place_switches(graph, instances):
    """The instance that carries each switch of the graph, by switch name.

    Every switch must land on exactly one instance, every switch group must
    carry its two sampling switches and its bottom-plate switch, and the
    inverted phase of every transmission gate must come from exactly one driver
    of its own phase.
    """
    placed = {}
    drivers = [instance for instance in instances if instance.cell == "driver"]
    for switch in graph.switches():
        if switch.kind not in KINDS:
            raise SchematicError(f"switch {switch.name}: kind {switch.kind} has no cell in the dft4 schematic, "
                                 f"which draws {', '.join(KINDS)} switches")
        carriers = [instance.name for instance in instances if _carries(instance, switch)]
        if len(carriers) != 1:
            raise SchematicError(f"switch {switch.name} ({switch.kind}, {' to '.join(switch.nets)}, "
                                 f"{switch.phase}) lands on {len(carriers)} instances"
                                 + (f" ({', '.join(carriers)})" if carriers else "") + ", expected exactly one")
        placed[switch.name] = carriers[0]
        if switch.kind != "bottom":
            sources = [one for one in drivers if one.ports["out"] == inverted(switch.name)]
            if len(sources) != 1 or sources[0].ports["in"] != switch.phase:
                raise SchematicError(f"switch {switch.name}: its inverted phase {inverted(switch.name)} comes from "
                                     f"{len(sources)} drivers, expected exactly one driven by {switch.phase}")
    for instance in instances:
        if instance.cell not in ("swgroup", "tgate"):
            continue
        carried = sorted(name for name, carrier in placed.items() if carrier == instance.name)
        wanted = COPIES + 1 if instance.cell == "swgroup" else 1
        if len(carried) != wanted:
            raise SchematicError(f"instance {instance.name}: carries {len(carried)} switches of the graph "
                                 f"({', '.join(carried) or 'none'}), expected {wanted}")
    return placed


def pin_list(graph):
    """Inputs, sampling and bottom-plate phases, processing phases, operand nodes and supplies, in order."""
    phases = {kind: [] for kind in KINDS}
    for switch in graph.switches():
        if switch.kind in phases and switch.phase not in phases[switch.kind]:
            phases[switch.kind].append(switch.phase)
    names = list(PINS) + phases["sampling"] + phases["bottom"] + phases["processing"]
    pins = [Pin(name, "in") for name in names]
    pins += [Pin(name, "out") for name in graph.capacitors]
    pins += [Pin(name, "inout") for name in SUPPLIES]
    return pins


def schematic_design(graph, sizing, name="dft4"):
    """Pins, instances and array units of the block, each switch of the graph placed on exactly one instance."""
    units = array_units(graph)
    groups, tgates, drivers = switch_instances(graph, sizing)
    ports = array_ports(units)
    array = Instance(f"x{ARRAY}", ARRAY, {port: port for port in ports}, instance_sizes(sizing)[ARRAY])
    instances = groups + tgates + drivers + [array]
    placed = place_switches(graph, instances)
    return Design(name, pin_list(graph), instances, units, placed, array_dummies(graph))


# xschem text

def _number(value):
    return f"{value:g}"


def _header(what):
    return [f"v {{xschem version=3.4.5 file_version=1.2 * {what} generated by {COMMAND}, do not edit by hand",
            "}", "G {}"]


def _stub(pin, x, y):
    """A short wire from a pin outward and the end where its label goes, with the label's rotation.

    Pins on a side of the symbol get a horizontal stub, supply pins on its top
    and bottom a vertical one.
    """
    if pin.x:
        step = STUB if pin.x > 0 else -STUB
        return (x + pin.x, y + pin.y, x + pin.x + step, y + pin.y), 2 if pin.x > 0 else 0
    step = STUB if pin.y > 0 else -STUB
    return (x + pin.x, y + pin.y, x + pin.x, y + pin.y + step), 0


def _placed(lines, instance, x, y, pins, counter):
    sizes = " ".join(f"{key}={_number(instance.parameters[key])}" for key in CELL_PARAMETERS[instance.cell])
    lines.append(f"C {{{instance.cell}.sym}} {x} {y} 0 0 {{name={instance.name} {sizes}}}")
    for pin in pins:
        (x1, y1, x2, y2), rotation = _stub(pin, x, y)
        net = instance.ports[pin.name]
        counter.append(net)
        lines.append(f"N {x1:g} {y1:g} {x2:g} {y2:g} {{lab={net}}}")
        lines.append(f"C {{devices/lab_pin.sym}} {x2:g} {y2:g} {rotation} 0 {{name=l{len(counter)} lab={net}}}")


def _pin_lines(pins, column=PIN_COLUMN):
    kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
    return [f"C {{devices/{kinds[pin.direction]}.sym}} {column} {(number - 1) * PIN_PITCH} 0 0 "
            f"{{name=p{number} lab={pin.name}}}" for number, pin in enumerate(pins, 1)]


def schematic_text(design, folder=XSCHEM):
    symbols = {cell: cell_pins(cell, folder) for cell in CELL_PORTS}
    symbols[ARRAY] = array_symbol_pins(design.units)
    lines = _header("schematic") + ["K {}", "V {}", "S {}", "E {}",
             f"T {{generated by {COMMAND}, do not edit by hand}} {PIN_COLUMN} -200 0 0 0.4 0.4 {{}}"]
    lines += _pin_lines(design.pins)

    # switch groups by bank and wire, each with the drivers of its two gates
    counter = []
    cells = {}
    for instance in design.instances:
        cells.setdefault(instance.cell, []).append(instance)
    drivers = {instance.ports["out"]: instance for instance in cells.get("driver", [])}
    groups = cells.get("swgroup", [])
    rows = sorted({group.ports["in"] for group in groups}, key=PINS.index)
    columns = sorted({group.ports["smp"] for group in groups})
    for group in groups:
        x = GROUP_ORIGIN[0] + GROUP_PITCH[0] * columns.index(group.ports["smp"])
        y = GROUP_ORIGIN[1] + GROUP_PITCH[1] * rows.index(group.ports["in"])
        _placed(lines, group, x, y, symbols["swgroup"], counter)
        for offset, (_, gate) in zip((-100, 100), COPY_PORTS):
            _placed(lines, drivers[group.ports[gate]], x + DRIVER_OFFSET, y + offset, symbols["driver"], counter)

    # processing gates, each with its driver
    for number, tgate in enumerate(cells.get("tgate", [])):
        row, column = divmod(number, TGATE_COLUMNS)
        x, y = TGATE_ORIGIN[0] + TGATE_PITCH[0] * column, TGATE_ORIGIN[1] + TGATE_PITCH[1] * row
        _placed(lines, tgate, x, y, symbols["tgate"], counter)
        _placed(lines, drivers[tgate.ports["phib"]], x + DRIVER_OFFSET, y, symbols["driver"], counter)

    for array in cells.get(ARRAY, []):
        _placed(lines, array, *ARRAY_ORIGIN, symbols[ARRAY], counter)
    return "\n".join(lines) + "\n"


def array_symbol_pins(units):
    """Operand pins on the left, bottom-plate pins on the right and vss below the array's symbol."""
    operands = list(dict.fromkeys(unit.operand for unit in units))
    bottoms = list(dict.fromkeys(unit.bottom for unit in units))
    height = 20 * max(len(operands), len(bottoms)) + 40
    top, bottom = -height // 2, height // 2
    pins = [Pin(name, "inout", -120, top + 30 + 20 * number) for number, name in enumerate(operands)]
    pins += [Pin(name, "inout", 120, top + 30 + 20 * number) for number, name in enumerate(bottoms)]
    pins.append(Pin(GROUND, "inout", 0, bottom + 20))
    return pins


def _array_template(design):
    array = next(instance for instance in design.instances if instance.cell == ARRAY)
    sizes = " ".join(f"{key}={_number(array.parameters[key])}" for key in CELL_PARAMETERS[ARRAY])
    return f'template="name=x1 {sizes}"'


def _mim_lines(name, x, y, top, bottom, labels):
    lines = [f"C {{{MIM_SYMBOL}}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W=\"'cw'\" L=\"'cl'\" MF=1 "
             "spiceprefix=X}"]
    for net, (y1, y2) in ((top, (y - 30, y - 50)), (bottom, (y + 30, y + 50))):
        labels.append(net)
        lines.append(f"N {x} {y1} {x} {y2} {{lab={net}}}")
        lines.append(f"C {{devices/lab_pin.sym}} {x} {y2} 0 0 {{name=l{len(labels)} lab={net}}}")
    return lines


def array_schematic_text(design):
    """The capacitor array: a grid of unit MiMs, top plate on the operand and bottom plate on its bottom net,
    and below it the dummies of the ring with both plates on vss."""
    lines = _header("schematic") + ["K {type=subcircuit", 'format="@name @pinlist @symname cw=@cw cl=@cl"',
                                    _array_template(design), "}",
                                    "V {}", "S {}", "E {}",
                                    f"T {{generated by {COMMAND}, do not edit by hand}} {PIN_COLUMN} -200 0 0 0.4 0.4 {{}}"]
    lines += _pin_lines([Pin(port, "inout") for port in design.array_ports()])
    labels = []
    for number, unit in enumerate(design.units):
        row, column = divmod(number, MIM_COLUMNS)
        lines += _mim_lines(unit.name, MIM_PITCH[0] * column, MIM_PITCH[1] * row, unit.operand, unit.bottom, labels)

    # dummies of the ring
    first = (len(design.units) + MIM_COLUMNS - 1) // MIM_COLUMNS + DUMMY_GAP
    if design.dummies:
        lines.append(f"T {{dummies of the ring, both plates on {GROUND}}} 0 {MIM_PITCH[1] * first - 110} 0 0 "
                     "0.3 0.3 {}")
    for number, name in enumerate(design.dummies):
        row, column = divmod(number, MIM_COLUMNS)
        lines += _mim_lines(name, MIM_PITCH[0] * column, MIM_PITCH[1] * (first + row), GROUND, GROUND, labels)
    return "\n".join(lines) + "\n"


def array_symbol_text(design):
    pins = array_symbol_pins(design.units)
    rows = max(sum(pin.x < 0 for pin in pins), sum(pin.x > 0 for pin in pins))
    top, bottom = -(20 * rows + 40) // 2, (20 * rows + 40) // 2
    lines = _header("symbol") + ["K {type=subcircuit", 'format="@name @pinlist @symname cw=@cw cl=@cl"',
                                 _array_template(design), "}", "V {}", "S {}", "E {}",
                                 f"L 4 -100 {top} 100 {top} {{}}", f"L 4 100 {top} 100 {bottom} {{}}",
                                 f"L 4 100 {bottom} -100 {bottom} {{}}", f"L 4 -100 {bottom} -100 {top} {{}}"]
    boxes, texts = [], []
    for pin in pins:
        boxes.append(f"B 5 {pin.x - 2.5:g} {pin.y - 2.5:g} {pin.x + 2.5:g} {pin.y + 2.5:g} "
                     f"{{name={pin.name} dir={pin.direction}}}")
        if not pin.x:
            lines.append(f"L 4 0 {pin.y:g} 0 {bottom} {{}}")
            texts.append(f"T {{{pin.name}}} 4 {bottom + 2} 0 0 0.2 0.2 {{}}")
            continue
        inner = -100 if pin.x < 0 else 100
        lines.append(f"L 4 {pin.x:g} {pin.y:g} {inner} {pin.y:g} {{}}")
        texts.append(f"T {{{pin.name}}} {inner + 5 if pin.x < 0 else inner - 5} {pin.y - 7:g} 0 "
                     f"{0 if pin.x < 0 else 1} 0.2 0.2 {{}}")
    texts += [f"T {{@name}} -100 {top - 16} 0 0 0.2 0.2 {{}}", f"T {{@symname}} -100 {bottom + 4} 0 0 0.2 0.2 {{}}",
              f"T {{generated by {COMMAND}, do not edit by hand}} -100 {bottom + 40} 0 0 0.15 0.15 {{hide=instance}}"]
    return "\n".join(lines + boxes + texts) + "\n"


def symbol_text(design):
    inputs = [pin for pin in design.pins if pin.direction == "in"]
    outputs = [pin for pin in design.pins if pin.direction == "out"]
    supplies = [pin for pin in design.pins if pin.direction == "inout"]
    if [pin.name for pin in supplies] != list(SUPPLIES):
        raise SchematicError(f"the symbol takes the supplies {' and '.join(SUPPLIES)} only")
    height = 20 * max(len(outputs), 2 * len(inputs)) + 40
    top, bottom = -height // 2, height // 2
    lines = _header("symbol") + ["K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"',
                                 "}", "V {}", "S {}", "E {}",
                                 f"L 4 -100 {top} 100 {top} {{}}", f"L 4 100 {top} 100 {bottom} {{}}",
                                 f"L 4 100 {bottom} -100 {bottom} {{}}", f"L 4 -100 {bottom} -100 {top} {{}}"]
    boxes, texts = [], []
    position = {}
    for number, pin in enumerate(inputs):
        position[pin.name] = (-120, top + 40 + 40 * number)
    for number, pin in enumerate(outputs):
        position[pin.name] = (120, top + 30 + 20 * number)
    position["vdd"], position["vss"] = (0, top - 20), (0, bottom + 20)
    for pin in design.pins:
        x, y = position[pin.name]
        if pin.name in SUPPLIES:
            inner = top if y < 0 else bottom
            lines.append(f"L 4 0 {y} 0 {inner} {{}}")
            texts.append(f"T {{{pin.name}}} 4 {y + 4 if y < 0 else inner + 2} 0 0 0.2 0.2 {{}}")
        else:
            inner = -100 if x < 0 else 100
            lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
            texts.append(f"T {{{pin.name}}} {inner + 5 if x < 0 else inner - 5} {y - 7} 0 {0 if x < 0 else 1} "
                         "0.2 0.2 {}")
        boxes.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={pin.name} dir={pin.direction}}}")
    texts += [f"T {{@name}} -100 {top - 16} 0 0 0.2 0.2 {{}}", f"T {{@symname}} -100 {bottom + 4} 0 0 0.2 0.2 {{}}",
              f"T {{generated by {COMMAND}, do not edit by hand}} -100 {bottom + 40} 0 0 0.15 0.15 {{hide=instance}}"]
    return "\n".join(lines + boxes + texts) + "\n"


def write_views(folder, graph, sizing, name="dft4", cells=XSCHEM):
    """Write NAME.sch, NAME.sym and the array's schematic and symbol into folder, with the cells' symbols read from cells."""
    drawn = schematic_design(graph, sizing, name)
    folder = Path(folder)
    texts = {folder / f"{name}.sch": schematic_text(drawn, cells), folder / f"{name}.sym": symbol_text(drawn),
             folder / f"{ARRAY}.sch": array_schematic_text(drawn), folder / f"{ARRAY}.sym": array_symbol_text(drawn)}
    for path, text in texts.items():
        path.write_text(text)
    return tuple(texts)


SAMPLER_DECKS = ("sampler", "tracking", "sampler_energy", "release_noise", "sampler_trnoise")
BENCHES = XSCHEM.parent / "benches"


def deck_defaults(sizing, benches=BENCHES):
    """Set the .param defaults of the sampler cell's decks to the sizing; returns the decks written."""
    values = sizing.sampler_parameters()
    written = []
    for deck in SAMPLER_DECKS:
        path = Path(benches) / f"{deck}.spice"
        lines = path.read_text().splitlines()
        found = set()
        for number, line in enumerate(lines):
            words = line.split()
            if len(words) == 4 and words[0] == ".param" and words[2] == "=" and words[1] in values:
                lines[number] = f".param {words[1]} = {_number(values[words[1]])}"
                found.add(words[1])
        if found != set(values):
            raise SchematicError(f"{path}: no .param line for {', '.join(sorted(set(values) - found))}")
        path.write_text("\n".join(lines) + "\n")
        written.append(path)
    return tuple(written)


# The drawn cells are drawn at the sizing, and LVS compares each with its own
# netlist, whose sizes are its symbol's defaults, so those follow the sizing.
def cell_defaults(sizing, cells=XSCHEM):
    """Set the template defaults of the cells' symbols to the sizing; returns the symbols written."""
    sizes = instance_sizes(sizing)
    sizes["sampler"] = sizing.sampler_instance()
    written = []
    for cell, values in sizes.items():
        if cell == ARRAY:
            continue
        path = Path(cells) / f"{cell}.sym"
        text = path.read_text()
        lines = text.splitlines()
        found = [number for number, line in enumerate(lines) if line.startswith('template="name=x1')]
        if len(found) != 1:
            raise SchematicError(f"{path}: no one template line to set the sizing's defaults in")
        old = dict(word.split("=", 1) for word in lines[found[0]][len('template="'):-1].split()[1:])
        if set(old) != set(values):
            raise SchematicError(f"{path}: the template names {', '.join(sorted(old))}, the sizing gives "
                                 f"{', '.join(sorted(values))}")
        lines[found[0]] = 'template="name=x1 ' + " ".join(f"{key}={_number(values[key])}" for key in old) + '"'
        new = "\n".join(lines) + ("\n" if text.endswith("\n") else "")
        if new != text:
            path.write_text(new)
        written.append(path)
    return tuple(written)


# netlist check

@dataclass(frozen=True)
class Call:
    """A subcircuit instance of a netlist."""

    name: str
    nets: tuple
    cell: str
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    calls: list = field(default_factory=list)
    others: list = field(default_factory=list)


# a quoted or braced expression is one word, spaces and all
_TOKEN = re.compile(r"(?:'[^']*'|\{[^}]*\}|[^\s'{]+)+")


def read_subcircuits(path):
    """Every .subckt of a netlist, by name, with its ports and its subcircuit calls."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such netlist; run make netlists")
    lines = joined_lines(path.read_text(errors="replace").splitlines())

    found, current = {}, None
    for number, line in lines:
        words = _TOKEN.findall(line)
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise SchematicError(f"{path}:{number}: a .subckt line inside another or without a name")
            current = Subcircuit(words[1], tuple(word for word in words[2:] if "=" not in word))
        elif head == ".ends":
            if current is None:
                raise SchematicError(f"{path}:{number}: .ends without a .subckt")
            if current.name in found:
                raise SchematicError(f"{path}:{number}: .subckt {current.name} is defined twice")
            found[current.name] = current
            current = None
        elif current is not None and head.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
            if len(nets) < 2 or words[1:len(nets) + 1] != nets:
                raise SchematicError(f"{path}:{number}: {words[0]} is not a call of nets, a cell and its sizes")
            current.calls.append(Call(words[0].lower(), tuple(nets[:-1]), nets[-1],
                                      {key.lower(): value for key, value in pairs}))
        elif current is not None and not head.startswith("."):
            current.others.append(words[0])
    if current is not None:
        raise SchematicError(f"{path}: .subckt {current.name} has no .ends")
    return found


def _number_or_none(word):
    try:
        return float(word)
    except ValueError:
        return None


def _array_findings(array, sizing, units, dummies):
    """Where the array's subcircuit departs from one MiM a unit on its operand and bottom-plate ports, and
    one MiM with both plates on vss for each of its dummies."""
    findings = []
    if array.ports != array_ports(units):
        findings.append(f".subckt {ARRAY} has the ports {' '.join(array.ports)}, expected "
                        f"{' '.join(array_ports(units))}")
        return findings
    for other in array.others:
        findings.append(f"{other} is a device of its own in {ARRAY}, which holds unit MiMs only")
    wanted = {}
    for unit in units:
        wanted[(unit.operand, unit.bottom)] = wanted.get((unit.operand, unit.bottom), 0) + 1
    ring = (GROUND, GROUND)
    wanted[ring] = len(dummies)
    found = {}
    sizes = {"w": "cw", "l": "cl"}
    values = instance_sizes(sizing)[ARRAY]
    for call in array.calls:
        if call.cell != MIM_MODEL or len(call.nets) != 2:
            findings.append(f"{call.name} in {ARRAY} is a {call.cell} on {len(call.nets)} nets, expected a "
                            f"{MIM_MODEL} on two")
            continue
        found[call.nets] = found.get(call.nets, 0) + 1
        for key, parameter in sizes.items():
            word = call.parameters.get(key, "")
            drawn = values[parameter] if word.strip("'{}") == parameter else _number_or_none(word)
            if drawn is None or abs(drawn - values[parameter]) > 1e-9 * max(1.0, values[parameter]):
                findings.append(f"{call.name} in {ARRAY} has {key.upper()}={word or 'nothing'}, the sizing gives "
                                f"{values[parameter]:g}")
    for nets in sorted(set(wanted) | set(found)):
        if wanted.get(nets, 0) == found.get(nets, 0):
            continue
        if nets == ring:
            findings.append(f"{ARRAY} has {found.get(nets, 0)} dummy MiMs with both plates on {GROUND}, the ring "
                            f"of the placement needs {wanted.get(nets, 0)}")
        else:
            findings.append(f"{ARRAY} has {found.get(nets, 0)} MiMs from {nets[0]} to {nets[1]}, the graph needs "
                            f"{wanted.get(nets, 0)}")
    return findings


def netlist_findings(path, graph, sizing, name="dft4", symbol=None):
    """Where the netlist of the block departs from the graph's switch list, the sizing and the symbol.

    An empty list means that every switch of the graph is one instance between
    its own nets with its own phase, that every gate's inverted phase comes
    from one driver of that phase, that the array holds one MiM for every unit
    of every operand on its bottom-plate net and one dummy MiM on vss for every
    site of the placement's ring, that every instance carries the sizing's
    sizes, and that the ports are the symbol's pins in its order.
    """
    subcircuits = read_subcircuits(path)
    missing = [cell for cell in (name, *CELL_PORTS, ARRAY) if cell not in subcircuits]
    if missing:
        return [f"{path}: no .subckt {cell}" for cell in missing]
    top = subcircuits[name]
    units = array_units(graph)
    dummies = array_dummies(graph)
    cell_ports = dict(CELL_PORTS)
    cell_ports[ARRAY] = array_ports(units)
    findings = []

    # ports
    for cell, ports in CELL_PORTS.items():
        if subcircuits[cell].ports != ports:
            findings.append(f".subckt {cell} has ports {' '.join(subcircuits[cell].ports)}, "
                            f"expected {' '.join(ports)}")
    findings += _array_findings(subcircuits[ARRAY], sizing, units, dummies)
    expected = [pin.name for pin in pin_list(graph)]
    if symbol is not None:
        drawn = [pin.name for pin in read_symbol_pins(symbol)]
        if drawn != expected:
            findings.append(f"{symbol} has the pins {' '.join(drawn)}, expected {' '.join(expected)}")
    if list(top.ports) != expected:
        findings.append(f".subckt {name} has the ports {' '.join(top.ports)}, expected {' '.join(expected)}")

    # calls by cell
    for other in top.others:
        findings.append(f"{other} is a device of its own in {name}, which holds cell instances only")
    calls = {cell: [] for cell in cell_ports}
    for call in top.calls:
        if call.cell not in calls:
            findings.append(f"{call.name} is a {call.cell}, which dft4 does not use")
            continue
        if len(call.nets) != len(cell_ports[call.cell]):
            findings.append(f"{call.name} has {len(call.nets)} nets, and a {call.cell} has "
                            f"{len(cell_ports[call.cell])} ports")
            continue
        calls[call.cell].append(call)
    ports = {call.name: dict(zip(cell_ports[call.cell], call.nets)) for cell in calls for call in calls[cell]}

    # the nets that the array puts each operand and bottom-plate net on
    if len(calls[ARRAY]) != 1:
        findings.append(f"{len(calls[ARRAY])} {ARRAY} instances, and dft4 has one")
    array = ports[calls[ARRAY][0].name] if calls[ARRAY] else {}

    def inverse_from(gate, phase):
        sources = [call.name for call in calls["driver"] if ports[call.name]["out"] == gate]
        return len(sources) == 1 and ports[sources[0]]["in"] == phase

    # switches
    switches = graph.switches()
    for switch in switches:
        if switch.kind == "processing":
            carriers = [call.name for call in calls["tgate"]
                        if (ports[call.name]["a"], ports[call.name]["b"], ports[call.name]["phi"])
                        == (*switch.nets, switch.phase) and inverse_from(ports[call.name]["phib"], switch.phase)]
        elif switch.kind == "sampling":
            capacitor, pin = switch.nets
            carriers = [call.name for call in calls["swgroup"]
                        if ports[call.name]["in"] == pin and ports[call.name]["smp"] == switch.phase
                        and any(ports[call.name][copy] == capacitor
                                and inverse_from(ports[call.name][gate], switch.phase) for copy, gate in COPY_PORTS)]
        elif switch.kind == "bottom":
            carriers = [call.name for call in calls["swgroup"]
                        if ports[call.name]["bot"] == switch.phase and array.get(switch.nets[0]) is not None
                        and ports[call.name]["bottom"] == array[switch.nets[0]]]
        else:
            carriers = []
        if len(carriers) != 1:
            findings.append(f"switch {switch.name} ({switch.kind}, {' to '.join(switch.nets)}, {switch.phase}) "
                            f"is carried by {len(carriers)} instances, expected one")
    for capacitor in graph.capacitors:
        if capacitor in array and array[capacitor] != capacitor:
            findings.append(f"{calls[ARRAY][0].name} puts operand {capacitor} on net {array[capacitor]}")
    if array and array[GROUND] != GROUND:
        findings.append(f"{calls[ARRAY][0].name} puts its {GROUND} port on net {array[GROUND]}")
    gates = sum(switch.kind in ("processing", "sampling") for switch in switches)
    counts = {"tgate": sum(switch.kind == "processing" for switch in switches),
              "swgroup": len(_sample_groups(graph)), "driver": gates}
    for cell, count in counts.items():
        if len(calls[cell]) != count:
            findings.append(f"{len(calls[cell])} {cell} instances, and the graph needs {count}")
    for call in top.calls:
        if call.name in ports and call.cell != ARRAY and any(ports[call.name][supply] != supply
                                                             for supply in SUPPLIES):
            findings.append(f"{call.name} takes its supplies from "
                            f"{' and '.join(ports[call.name][supply] for supply in SUPPLIES)}")

    # sizes
    sizes = instance_sizes(sizing)
    for cell in calls:
        for call in calls[cell]:
            if set(call.parameters) != set(sizes[cell]):
                findings.append(f"{call.name} has the parameters {' '.join(sorted(call.parameters))}, expected "
                                f"{' '.join(sorted(sizes[cell]))}")
                continue
            for key, value in sizes[cell].items():
                drawn = _number_or_none(call.parameters[key])
                if drawn is None or abs(drawn - value) > 1e-9 * max(1.0, abs(value)):
                    findings.append(f"{call.name} has {key}={call.parameters[key]}, the sizing gives {value:g}")
    return findings


def main(argv=None):
    import argparse

    from diasc.block import DescriptionError, load_block
    from diasc.sizing import load_sizing

    parser = argparse.ArgumentParser(prog="python3 -m diasc.schematic",
                                     description="write the schematic and symbol of a block from its flow graph "
                                                 "and its sizing file")
    parser.add_argument("description", help="the block description, blocks/NAME/NAME.yaml")
    parser.add_argument("--out", help="the folder for NAME.sch and NAME.sym, by default the cells' own")
    args = parser.parse_args(argv)
    try:
        block = load_block(args.description)
        sizing = load_sizing(block.sizing_path, block.name)
        paths = write_views(args.out or XSCHEM, block.flow_graph(), sizing, block.name)
        paths += cell_defaults(sizing, args.out or XSCHEM)
        if not args.out:
            paths += deck_defaults(sizing)
    except (DescriptionError, SchematicError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

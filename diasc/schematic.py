"""The dft4 schematic and symbol, written from the flow graph and the sizing file, and their netlist check.

`make dft4-schematic` (python3 -m diasc.schematic blocks/dft4/dft4.yaml) writes
blocks/dft4/xschem/dft4.sch and dft4.sym. The operand capacitors with their
sampling and bottom-plate switches are drawn inside sampler cells, one for
every input wire of every bank, and every processing switch is a tgate cell.
"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from diasc.flowgraph import GROUND, PINS, Sample

XSCHEM = Path(__file__).resolve().parents[1] / "blocks" / "dft4" / "xschem"
COMMAND = "make dft4-schematic (python3 -m diasc.schematic blocks/dft4/dft4.yaml)"
SUPPLIES = ("vdd", "vss")
CELL_PORTS = {"sampler": ("in", "smp", "bot", "a", "b", "vdd", "vss"), "tgate": ("a", "b", "phi", "vdd", "vss")}
CELL_PARAMETERS = {"sampler": ("cw", "cla", "clb", "wsn", "wsp", "ls", "wdn", "wdp", "ld", "wb", "lb"),
                   "tgate": ("wn", "wp", "l", "wdn", "wdp", "ld")}
# the sampler cell draws two unit capacitors on each of its two copies
UNITS_PER_COPY = 2
COPIES = 2
KINDS = ("sampling", "bottom", "processing")

# drawing grid
PIN_COLUMN = -800
PIN_PITCH = 40
SAMPLER_ORIGIN = (0, 0)
SAMPLER_PITCH = (400, 300)
TGATE_ORIGIN = (0, 1400)
TGATE_PITCH = (300, 200)
TGATE_COLUMNS = 8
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
    bottom: str = None


@dataclass
class Design:
    name: str
    pins: list
    instances: list
    placed: dict = field(default_factory=dict)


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


# design from the graph

def _sample_groups(graph):
    """The capacitors sampled onto each bottom-plate net, in the order sampled, with their wire."""
    groups = {}
    for operation in graph.operations:
        if isinstance(operation, Sample):
            wire, capacitors = groups.setdefault(operation.bottom, (operation.wire, []))
            capacitors.append(operation.capacitor)
    return groups


def sampler_instances(graph, sizing):
    """One sampler cell for every bottom-plate net, holding the two copies sampled onto it."""
    parameters = sizing.sampler_instance()
    found = []
    held = set()
    for bottom, (wire, capacitors) in _sample_groups(graph).items():
        name = f"xs{wire.sample}_{wire.part}{wire.sign}"
        if len(capacitors) != COPIES:
            raise SchematicError(f"sampler {name}: bottom net {bottom} holds {len(capacitors)} capacitors "
                                 f"({', '.join(capacitors)}), and the sampler cell takes exactly {COPIES} copies")
        for capacitor in capacitors:
            size = graph.capacitors[capacitor].size
            if size != UNITS_PER_COPY:
                raise SchematicError(f"sampler {name}: capacitor {capacitor} is {size:g} units, and the sampler "
                                     f"cell draws {UNITS_PER_COPY} units a copy")
        held.update(capacitors)
        ports = {"in": wire.pin, "smp": f"smp{wire.sample}", "bot": f"bot{wire.sample}",
                 "a": capacitors[0], "b": capacitors[1], "vdd": "vdd", "vss": GROUND}
        found.append(Instance(name, "sampler", ports, dict(parameters), bottom))
    unsampled = [name for name in graph.capacitors if name not in held]
    if unsampled:
        raise SchematicError(f"capacitor {unsampled[0]} is never sampled, and the dft4 schematic draws "
                             "capacitors only inside sampler cells")
    names = [instance.name for instance in found]
    if len(set(names)) != len(names):
        raise SchematicError("two bottom-plate nets serve one input wire of one bank, and a bank has one "
                             "sampler cell for each wire")
    return found


def tgate_instances(graph, sizing, operands):
    """One tgate cell for every processing switch, between its two operand nets."""
    processing, driver = sizing.switches["processing"], sizing.switches["driver"]
    parameters = {"wn": processing["wn"], "wp": processing["wp"], "l": processing["l"],
                  "wdn": driver["wn"], "wdp": driver["wp"], "ld": driver["l"]}
    found = []
    for switch in graph.switches():
        if switch.kind != "processing":
            continue
        for net in switch.nets:
            if net not in operands:
                raise SchematicError(f"switch {switch.name}: net {net} is no operand capacitor of a sampler "
                                     "cell, and a tgate is drawn only between operand capacitors")
        ports = {"a": switch.nets[0], "b": switch.nets[1], "phi": switch.phase, "vdd": "vdd", "vss": GROUND}
        found.append(Instance(f"x{switch.name}", "tgate", ports, dict(parameters)))
    return found


def _carries(instance, switch):
    ports = instance.ports
    if instance.cell == "sampler" and switch.kind == "sampling":
        capacitor, pin = switch.nets
        return ports["smp"] == switch.phase and ports["in"] == pin and capacitor in (ports["a"], ports["b"])
    if instance.cell == "sampler" and switch.kind == "bottom":
        return instance.bottom == switch.nets[0] and switch.nets[1] == GROUND and ports["bot"] == switch.phase
    if instance.cell == "tgate" and switch.kind == "processing":
        return (ports["a"], ports["b"], ports["phi"]) == (*switch.nets, switch.phase)
    return False


def place_switches(graph, instances):
    """The instance that carries each switch of the graph, by switch name.

    Every switch must land on exactly one instance, and every sampler cell must
    carry its two sampling switches and its bottom-plate switch.
    """
    placed = {}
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
    for instance in instances:
        carried = sorted(name for name, carrier in placed.items() if carrier == instance.name)
        wanted = COPIES + 1 if instance.cell == "sampler" else 1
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
    """Pins and instances of the block, each switch of the graph placed on exactly one instance."""
    samplers = sampler_instances(graph, sizing)
    operands = {instance.ports[port] for instance in samplers for port in ("a", "b")}
    instances = samplers + tgate_instances(graph, sizing, operands)
    placed = place_switches(graph, instances)
    return Design(name, pin_list(graph), instances, placed)


# xschem text

def _number(value):
    return f"{value:g}"


def _header(what):
    return [f"v {{xschem version=3.4.5 file_version=1.2 * {what} generated by {COMMAND}, do not edit by hand",
            "}", "G {}"]


def _stub(pin, x, y):
    """A short wire from a pin outward and the end where its label goes, with the label's rotation."""
    if abs(pin.x) >= abs(pin.y):
        step = STUB if pin.x > 0 else -STUB
        return (x + pin.x, y + pin.y, x + pin.x + step, y + pin.y), 2 if pin.x > 0 else 0
    step = STUB if pin.y > 0 else -STUB
    return (x + pin.x, y + pin.y, x + pin.x, y + pin.y + step), 0


def schematic_text(design, folder=XSCHEM):
    symbols = {cell: cell_pins(cell, folder) for cell in CELL_PARAMETERS}
    lines = _header("schematic") + ["K {}", "V {}", "S {}", "E {}",
             f"T {{generated by {COMMAND}, do not edit by hand}} {PIN_COLUMN} -200 0 0 0.4 0.4 {{}}"]

    # pins
    kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
    for number, pin in enumerate(design.pins, 1):
        lines.append(f"C {{devices/{kinds[pin.direction]}.sym}} {PIN_COLUMN} {(number - 1) * PIN_PITCH} 0 0 "
                     f"{{name=p{number} lab={pin.name}}}")

    # cells
    labels = 0
    samplers = [instance for instance in design.instances if instance.cell == "sampler"]
    tgates = [instance for instance in design.instances if instance.cell == "tgate"]
    rows = sorted({instance.ports["in"] for instance in samplers}, key=PINS.index)
    columns = sorted({instance.ports["smp"] for instance in samplers})
    positions = {}
    for instance in samplers:
        positions[instance.name] = (SAMPLER_ORIGIN[0] + SAMPLER_PITCH[0] * columns.index(instance.ports["smp"]),
                                    SAMPLER_ORIGIN[1] + SAMPLER_PITCH[1] * rows.index(instance.ports["in"]))
    for number, instance in enumerate(tgates):
        row, column = divmod(number, TGATE_COLUMNS)
        positions[instance.name] = (TGATE_ORIGIN[0] + TGATE_PITCH[0] * column,
                                    TGATE_ORIGIN[1] + TGATE_PITCH[1] * row)
    for instance in samplers + tgates:
        x, y = positions[instance.name]
        sizes = " ".join(f"{key}={_number(instance.parameters[key])}" for key in CELL_PARAMETERS[instance.cell])
        lines.append(f"C {{{instance.cell}.sym}} {x} {y} 0 0 {{name={instance.name} {sizes}}}")
        for pin in symbols[instance.cell]:
            (x1, y1, x2, y2), rotation = _stub(pin, x, y)
            net = instance.ports[pin.name]
            labels += 1
            lines.append(f"N {x1:g} {y1:g} {x2:g} {y2:g} {{lab={net}}}")
            lines.append(f"C {{devices/lab_pin.sym}} {x2:g} {y2:g} {rotation} 0 {{name=l{labels} lab={net}}}")
    return "\n".join(lines) + "\n"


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
    """Write NAME.sch and NAME.sym into folder, with the cells' symbols read from cells."""
    drawn = schematic_design(graph, sizing, name)
    folder = Path(folder)
    schematic, symbol = schematic_text(drawn, cells), symbol_text(drawn)
    paths = (folder / f"{name}.sch", folder / f"{name}.sym")
    paths[0].write_text(schematic)
    paths[1].write_text(symbol)
    return paths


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
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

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


def netlist_findings(path, graph, sizing, name="dft4", symbol=None):
    """Where the netlist of the block departs from the graph's switch list, the sizing and the symbol.

    An empty list means that every switch of the graph is one instance between
    its own nets with its own phase, that every instance carries the sizing's
    sizes, and that the ports are the symbol's pins in its order.
    """
    subcircuits = read_subcircuits(path)
    missing = [cell for cell in (name, *CELL_PORTS) if cell not in subcircuits]
    if missing:
        return [f"{path}: no .subckt {cell}" for cell in missing]
    top = subcircuits[name]
    findings = []

    # ports
    for cell, ports in CELL_PORTS.items():
        if subcircuits[cell].ports != ports:
            findings.append(f".subckt {cell} has ports {' '.join(subcircuits[cell].ports)}, "
                            f"expected {' '.join(ports)}")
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
    calls = {cell: [] for cell in CELL_PORTS}
    for call in top.calls:
        if call.cell not in calls:
            findings.append(f"{call.name} is a {call.cell}, which dft4 does not use")
            continue
        if len(call.nets) != len(CELL_PORTS[call.cell]):
            findings.append(f"{call.name} has {len(call.nets)} nets, and a {call.cell} has "
                            f"{len(CELL_PORTS[call.cell])} ports")
            continue
        calls[call.cell].append(call)
    ports = {call.name: dict(zip(CELL_PORTS[call.cell], call.nets)) for cell in calls for call in calls[cell]}

    # switches
    groups = _sample_groups(graph)
    switches = graph.switches()
    for switch in switches:
        if switch.kind == "processing":
            carriers = [call.name for call in calls["tgate"]
                        if (ports[call.name]["a"], ports[call.name]["b"], ports[call.name]["phi"])
                        == (*switch.nets, switch.phase)]
        elif switch.kind == "sampling":
            capacitor, pin = switch.nets
            carriers = [call.name for call in calls["sampler"]
                        if ports[call.name]["in"] == pin and ports[call.name]["smp"] == switch.phase
                        and capacitor in (ports[call.name]["a"], ports[call.name]["b"])]
        elif switch.kind == "bottom":
            copies = sorted(groups.get(switch.nets[0], (None, []))[1])
            carriers = [call.name for call in calls["sampler"]
                        if ports[call.name]["bot"] == switch.phase
                        and sorted((ports[call.name]["a"], ports[call.name]["b"])) == copies]
        else:
            carriers = []
        if len(carriers) != 1:
            findings.append(f"switch {switch.name} ({switch.kind}, {' to '.join(switch.nets)}, {switch.phase}) "
                            f"is carried by {len(carriers)} instances, expected one")
    counts = {"tgate": sum(switch.kind == "processing" for switch in switches), "sampler": len(groups)}
    for cell, count in counts.items():
        if len(calls[cell]) != count:
            findings.append(f"{len(calls[cell])} {cell} instances, and the graph needs {count}")
    for call in top.calls:
        if call.name in ports and any(ports[call.name][supply] != supply for supply in SUPPLIES):
            findings.append(f"{call.name} takes its supplies from "
                            f"{' and '.join(ports[call.name][supply] for supply in SUPPLIES)}")

    # sizes
    processing, driver = sizing.switches["processing"], sizing.switches["driver"]
    sizes = {"sampler": sizing.sampler_instance(),
             "tgate": {"wn": processing["wn"], "wp": processing["wp"], "l": processing["l"],
                       "wdn": driver["wn"], "wdp": driver["wp"], "ld": driver["l"]}}
    for cell in calls:
        for call in calls[cell]:
            if set(call.parameters) != set(sizes[cell]):
                findings.append(f"{call.name} has the parameters {' '.join(sorted(call.parameters))}, expected "
                                f"{' '.join(sorted(sizes[cell]))}")
                continue
            for key, value in sizes[cell].items():
                try:
                    drawn = float(call.parameters[key])
                except ValueError:
                    drawn = None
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
    except (DescriptionError, SchematicError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

"""Sizes of a cell read from the SPICE netlist that xschem writes, so that a prediction is for what ngspice runs."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from diasc.kit import mim_capacitance

MIM = "sky130_fd_pr__cap_mim_m3_1"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
LENGTH = 0.15


class NetlistError(Exception):
    """A cell netlist that is missing or that this reader can't take."""


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    width: float
    length: float
    count: int


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float
    count: int


@dataclass(frozen=True)
class Switch:
    """A transmission gate: an nfet and a pfet across the same two nets."""
    nets: tuple
    wn: float
    wp: float
    gates: tuple


@dataclass
class Cell:
    name: str
    ports: list
    path: Path
    parameters: dict = field(default_factory=dict)
    capacitors: list = field(default_factory=list)
    transistors: list = field(default_factory=list)
    wiring: list = field(default_factory=list)

    def capacitance(self, net, passives="nom"):
        """MiM capacitance in F from net to the cell's ground, vss."""
        found = [one for one in self.capacitors if net in (one.top, one.bottom)]
        if not found:
            raise NetlistError(f"{self.path}: cell {self.name} has no capacitor on net {net!r}")
        for one in found:
            if {one.top, one.bottom} != {net, "vss"}:
                raise NetlistError(f"{self.path}: {one.name} lies between {one.top} and {one.bottom}, "
                                   f"not between {net} and vss")
        return sum(one.count * mim_capacitance(one.width, one.length, passives) for one in found)

    def switch(self, first, second):
        """The transmission gate between two nets."""
        nets = {first, second}
        devices = [one for one in self.transistors
                   if {one.drain, one.source} == nets and one.gate not in nets]
        kinds = sorted(one.model for one in devices)
        if kinds != [NFET, PFET]:
            raise NetlistError(f"{self.path}: cell {self.name} has no transmission gate of one nfet and one "
                               f"pfet between {first} and {second} (found {len(devices)} devices)")
        for one in devices:
            if abs(one.length - LENGTH) > 1e-9:
                raise NetlistError(f"{self.path}: {one.name} has L = {one.length:g} um, and the switch "
                                   f"tables hold L = {LENGTH:g} um only")
        nfet = next(one for one in devices if one.model == NFET)
        pfet = next(one for one in devices if one.model == PFET)
        return Switch((first, second), nfet.width * nfet.count, pfet.width * pfet.count,
                      (nfet.gate, pfet.gate))


_SIZE = re.compile(r"^([A-Za-z]+)=(\S+)$")


@dataclass
class _Definition:
    name: str
    ports: list
    defaults: dict
    number: int
    lines: list = field(default_factory=list)


def read_cell(path, name=None, parameters=None):
    """Read the one subcircuit of an xschem netlist, or the one called name, with its subcells flattened.

    A size given as a parameter of the subcircuit takes its default from the
    .subckt line, or its value from parameters where that names it. A call of
    another subcircuit of the same file is replaced by that subcircuit's
    devices, named under the call (x1.xm1), with its ports on the caller's
    nets, its inner nets named under the call (x1.n) and its parameters from
    the call's values.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist; run make netlists")
    lines = joined_lines(path.read_text(errors="replace").splitlines())

    definitions, current = [], None
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{path}:{number}: a .subckt line inside another or without a name")
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            if words[2 + len(ports):] != [word for word in words[2:] if "=" in word]:
                raise NetlistError(f"{path}:{number}: .subckt {words[1]} has a port after its parameters")
            current = _Definition(words[1], ports, {key.lower(): value for key, value in defaults.items()}, number)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without a .subckt")
            definitions.append(current)
            current = None
        elif current is not None and (head.startswith("x") or head.startswith("c")):
            current.lines.append((number, words))
        elif current is not None and not head.startswith("."):
            raise NetlistError(f"{path}:{number}: device {words[0]!r} is not a subcircuit call, "
                               "which this reader does not take")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")

    chosen = [one for one in definitions if name is None or one.name == name]
    if name is None and len(definitions) > 1:
        chosen = []
    if len(chosen) != 1:
        what = f"a subcircuit {name}" if name else "exactly one subcircuit"
        raise NetlistError(f"{path}: expected {what}, found {', '.join(one.name for one in definitions) or 'none'}")
    top = chosen[0]
    unknown = sorted(set(key.lower() for key in parameters or {}) - set(top.defaults))
    if unknown:
        raise NetlistError(f"{path}:{top.number}: .subckt {top.name} has no parameter {', '.join(unknown)}")
    values = dict(top.defaults)
    values.update({key.lower(): str(value) for key, value in (parameters or {}).items()})
    cell = Cell(top.name, list(top.ports), path, values)
    _expand(cell, top, {one.name: one for one in definitions}, {port: port for port in top.ports}, "", values,
            (top.name,))
    return cell


def _expand(cell, definition, definitions, nets, prefix, values, seen):
    path = cell.path
    for number, words in definition.lines:
        if words[0].lower().startswith("c"):
            cell.wiring.append(_wire(path, number, words, nets, prefix))
            continue
        model = _model(path, number, words)
        if model not in definitions:
            mapped = [words[0] if not prefix else f"{prefix}{words[0].lower()}"]
            mapped += [nets.get(word, f"{prefix}{word}") if "=" not in word and word != model else word
                       for word in words[1:]]
            _device(cell, path, number, mapped, values)
            continue
        inner = definitions[model]
        if inner.name in seen:
            raise NetlistError(f"{path}:{number}: .subckt {inner.name} calls itself")
        connected = [word for word in words[1:] if "=" not in word][:-1]
        if len(connected) != len(inner.ports):
            raise NetlistError(f"{path}:{number}: {words[0]} gives {len(connected)} nets to {inner.name}, "
                               f"which has {len(inner.ports)} ports")
        given = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        child = dict(inner.defaults)
        for key, word in given.items():
            key = key.lower()
            if key not in inner.defaults:
                raise NetlistError(f"{path}:{number}: {words[0]} sets {key}, which {inner.name} does not take")
            child[key] = _value(path, number, words[0], key, word, values)
        call = f"{prefix}{words[0].lower()}."
        mapping = {port: nets.get(net, f"{prefix}{net}") for port, net in zip(inner.ports, connected)}
        _expand(cell, inner, definitions, mapping, call, child, seen + (inner.name,))


@dataclass(frozen=True)
class Wire:
    """A plain capacitor of an extracted netlist, in F."""
    name: str
    first: str
    second: str
    value: float


def _wire(path, number, words, nets, prefix):
    try:
        value = float(words[3]) if len(words) == 4 else None
    except ValueError:
        value = None
    if value is None:
        raise NetlistError(f"{path}:{number}: {words[0]} is not a capacitor of two nets and a value in F")
    first, second = (nets.get(net, f"{prefix}{net}") for net in words[1:3])
    return Wire(f"{prefix}{words[0].lower()}" if prefix else words[0], first, second, value)


def _model(path, number, words):
    nets = []
    for word in words[1:]:
        if _SIZE.match(word):
            break
        nets.append(word)
    if not nets:
        raise NetlistError(f"{path}:{number}: {words[0]} has no model")
    return nets[-1]


def _value(path, number, name, key, word, values):
    """A call's parameter as a number, where it is a number or names one parameter of the caller."""
    match = re.fullmatch(r"'([A-Za-z_][A-Za-z0-9_]*)'|\{([A-Za-z_][A-Za-z0-9_]*)\}|([A-Za-z_][A-Za-z0-9_]*)", word)
    if match:
        parameter = next(group for group in match.groups() if group).lower()
        if parameter not in values:
            raise NetlistError(f"{path}:{number}: {name} {key}={word} names no parameter of its caller")
        return values[parameter]
    try:
        float(word)
    except ValueError:
        raise NetlistError(f"{path}:{number}: {name} {key}={word!r} is neither a number nor a parameter") from None
    return word


def joined_lines(lines):
    """(line number, text) of each line, with SPICE continuation lines (+) joined to the line before."""
    joined = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def _device(cell, path, number, words, values):
    sizes = {}
    nets = []
    for word in words[1:]:
        match = _SIZE.match(word)
        if match:
            sizes[match.group(1).lower()] = match.group(2)
        elif not sizes:
            nets.append(word)
    if not nets:
        raise NetlistError(f"{path}:{number}: {words[0]} has no model")
    model, nets = nets[-1], nets[:-1]

    def number_of(key, default=None):
        if key not in sizes:
            if default is None:
                raise NetlistError(f"{path}:{number}: {words[0]} has no {key.upper()}=")
            return default
        word = sizes[key]
        if re.fullmatch(r"'[A-Za-z_][A-Za-z0-9_]*'|\{[A-Za-z_][A-Za-z0-9_]*\}", word):
            parameter = word[1:-1].lower()
            if parameter not in values:
                raise NetlistError(f"{path}:{number}: {words[0]} {key.upper()}={word} names no parameter "
                                   f"of {cell.name}")
            word = values[parameter]
        try:
            return float(word)
        except ValueError:
            raise NetlistError(f"{path}:{number}: {words[0]} {key.upper()}={sizes[key]!r} is not a number") from None

    count = number_of("m", 1.0) * number_of("mf", 1.0) * number_of("mult", 1.0)
    if count != int(count) or count < 1:
        raise NetlistError(f"{path}:{number}: {words[0]} has a multiplier of {count:g}")
    if model == MIM:
        if len(nets) != 2:
            raise NetlistError(f"{path}:{number}: {words[0]} needs two nets, found {len(nets)}")
        cell.capacitors.append(Capacitor(words[0], nets[0], nets[1], number_of("w"), number_of("l"), int(count)))
    elif model in (NFET, PFET):
        if len(nets) != 4:
            raise NetlistError(f"{path}:{number}: {words[0]} needs four nets, found {len(nets)}")
        if number_of("nf", 1.0) != 1:
            raise NetlistError(f"{path}:{number}: {words[0]} has more than one finger")
        cell.transistors.append(Transistor(words[0], *nets, model, number_of("w"), number_of("l"), int(count)))
    else:
        raise NetlistError(f"{path}:{number}: {words[0]} is a {model}, which this reader does not take")

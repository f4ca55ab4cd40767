"""Conductance and gate charge of the T-gate switch devices, read from the kit tables.

The tables are written by kit/switch_tables.py. Each corner file holds, for the
sky130 nfet_01v8 and pfet_01v8 at L = 0.15 um and the corner's own gate supply
V_G, the conductance between the two terminals on a 50 mV grid of V_S and V_D
from 0 to V_G, and the charge drawn from V_G as the gate rises from 0 to V_G over
a channel at V_ch, with the charge that source and drain take in the same edge.

Conductance is linear in W and bilinear in (V_S, V_D) on its logarithm, because
a device near threshold changes exponentially over one step. Against a 10 mV
ngspice grid, a T-gate with W_n = W_p of 0.42, 1 or 5 um is then within 1.6 %,
while bilinear interpolation of the conductance itself is off by up to 18 %.
A request at another supply, width or voltage than the table holds is refused:
nothing is extrapolated.
"""

import math
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"
DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTH = 0.15

# slack on range checks, far below the 50 mV grid
_SLACK = 1e-9


class SwitchTableError(Exception):
    """A switch table that is missing or garbled, or a request outside it."""


def load_switch_table(corner, path=None):
    """Read the switch table of one corner, by default diasc/tables/switch_{corner}.txt."""
    path = Path(path) if path is not None else TABLES / f"switch_{corner}.txt"
    if not path.is_file():
        known = sorted(one.stem.removeprefix("switch_") for one in TABLES.glob("switch_*.txt"))
        raise SwitchTableError(f"{path}: no switch table for corner {corner!r} "
                               f"(tables exist for {', '.join(known) or 'no corner'})")
    table = _Reader(path).read()
    if table.corner != corner:
        raise SwitchTableError(f"{path}: the table is for corner {table.corner!r}, not {corner!r}")
    return table


def _range(values):
    return f"{values[0]:g} to {values[-1]:g}"


def _bracket(grid, value):
    """Indices and weight of the two grid points around value, which lies inside the grid."""
    upper = int(np.searchsorted(grid, value, side="left"))
    if upper < len(grid) and abs(grid[upper] - value) <= _SLACK:
        return upper, upper, 0.0
    lower = upper - 1
    return lower, upper, (value - grid[lower]) / (grid[upper] - grid[lower])


def _linear(grid, values, x):
    """Piecewise-linear values(x) along the last axis of values, x an array inside the grid."""
    upper = np.clip(np.searchsorted(grid, x, side="right"), 1, len(grid) - 1)
    lower = upper - 1
    weight = (x - grid[lower]) / (grid[upper] - grid[lower])
    return values[..., lower] * (1 - weight) + values[..., upper] * weight


class SwitchTable:
    """The tables of one corner. Widths are in um, voltages in V."""

    def __init__(self, path, corner, header, conductance, charge, terminal):
        self.path = path
        self.corner = corner
        self.header = header
        self.widths = np.array(header["widths"])
        self.supply = header["supplies"][0]
        self.step = header["step"]
        # bilinear in the logarithm, because a device near threshold changes
        # exponentially over one 50 mV step
        self._conductance = {key: np.log(matrix) for key, matrix in conductance.items()}
        self._charge = charge
        self._terminal = terminal

    def conductance(self, device, width, vg, vs, vd, length=LENGTH):
        """Conductance in S between the terminals of one device, vectorised over vs and vd."""
        self._check_device(device, length)
        vs, vd = np.broadcast_arrays(np.asarray(vs, dtype=float), np.asarray(vd, dtype=float))
        scalar = vs.ndim == 0
        self._check_supply(vg)
        for name, value in (("V_S", vs), ("V_D", vd)):
            self._check_voltage(device, vg, name, value)

        result = 0.0
        for index, weight in self._width_weights(device, width):
            matrix = self._conductance[device, index, self.supply]
            result = result + weight * np.exp(self._bilinear(matrix, vs, vd))
        result = result * 1e-6
        return float(result) if scalar else result

    def tgate_resistance(self, wn, wp, vg, va, vb, length=LENGTH):
        """Resistance in ohm of a T-gate that is on, vectorised over va and vb."""
        conductance = (self.conductance("nfet_01v8", wn, vg, va, vb, length)
                       + self.conductance("pfet_01v8", wp, vg, va, vb, length))
        return 1.0 / conductance

    def gate_charge(self, device, width, vg, vch, length=LENGTH):
        """Charge in C drawn from V_G as the gate of one device rises from 0 to V_G."""
        return self._edge(self._charge, device, width, vg, vch, length)

    def terminal_charge(self, device, width, vg, vch, length=LENGTH):
        """Charge in C that source and drain take together as the gate rises from 0 to V_G.

        It is negative: the channel and overlap charge that a rising gate
        draws in comes from the terminals as electrons for an nfet, and a
        pfet that turns off hands its holes back to them. A falling gate takes
        the opposite charge.
        """
        return self._edge(self._terminal, device, width, vg, vch, length)

    def _edge(self, blocks, device, width, vg, vch, length):
        self._check_device(device, length)
        vch = np.asarray(vch, dtype=float)
        scalar = vch.ndim == 0
        self._check_supply(vg)
        self._check_voltage(device, vg, "V_ch", vch)

        channels, charges = blocks[device, self.supply]
        result = 0.0
        for index, weight in self._width_weights(device, width):
            result = result + weight * _linear(channels, charges[index], vch)
        result = result * 1e-15
        return float(result) if scalar else result

    # checks

    def _check_device(self, device, length):
        if device not in DEVICES:
            raise SwitchTableError(f"device {device!r} is not in the table, which holds {', '.join(DEVICES)}")
        if not math.isclose(float(length), LENGTH, abs_tol=1e-9):
            raise SwitchTableError(f"{device} L = {length:g} um: the table holds L = {LENGTH:g} um only")

    def _check_width(self, device, width):
        width = float(width)
        if not self.widths[0] - _SLACK <= width <= self.widths[-1] + _SLACK:
            raise SwitchTableError(f"{device} W = {width:g} um is outside the table, "
                                   f"{_range(self.widths)} um")
        return min(max(width, self.widths[0]), self.widths[-1])

    def _check_supply(self, vg):
        if not abs(float(vg) - self.supply) <= _SLACK:
            raise SwitchTableError(f"V_G = {float(vg):g} V: the {self.corner} table holds its own supply, "
                                   f"{self.supply:g} V, only")

    def _check_voltage(self, device, vg, name, value):
        if value.size == 0:
            return
        if not np.all(np.isfinite(value)):
            raise SwitchTableError(f"{device} at V_G = {vg:g} V: {name} is not finite")
        low, high = 0.0, self.supply
        least, most = float(value.min()), float(value.max())
        if least < low - _SLACK or most > high + _SLACK:
            asked = least if least < low - _SLACK else most
            raise SwitchTableError(f"{device} at V_G = {vg:g} V: {name} = {asked:g} V is outside "
                                   f"the table, {low:g} to {high:g} V")

    # interpolation

    def _width_weights(self, device, width):
        lower, upper, weight = _bracket(self.widths, self._check_width(device, width))
        return [(lower, 1 - weight), (upper, weight)] if upper != lower else [(lower, 1.0)]

    def _bilinear(self, matrix, vs, vd):
        last = len(matrix) - 1
        x = np.clip(vs / self.step, 0, last)
        y = np.clip(vd / self.step, 0, last)
        i = np.minimum(np.floor(x).astype(int), last - 1)
        j = np.minimum(np.floor(y).astype(int), last - 1)
        tx, ty = x - i, y - j
        return ((1 - tx) * (1 - ty) * matrix[i, j] + tx * (1 - ty) * matrix[i + 1, j]
                + (1 - tx) * ty * matrix[i, j + 1] + tx * ty * matrix[i + 1, j + 1])


class _Reader:
    """Parser of one table file. Every complaint names the file and line."""

    KEYS = ("corner", "length", "devices", "widths", "supplies", "step", "storage")

    def __init__(self, path):
        self.path = path
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise SwitchTableError(f"{path}: can't be read: {error}") from None
        self.lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
                      if line.strip() and not line.lstrip().startswith("#")]
        self.position = 0

    def fail(self, number, message):
        raise SwitchTableError(f"{self.path}:{number}: {message}")

    def next(self, what):
        if self.position >= len(self.lines):
            last = self.lines[-1][0] if self.lines else 0
            self.fail(last, f"the file ends where {what} was expected")
        self.position += 1
        return self.lines[self.position - 1]

    def numbers(self, number, words, what):
        try:
            values = [float(word) for word in words]
        except ValueError:
            bad = next(word for word in words if not _is_number(word))
            self.fail(number, f"{what}: {bad!r} is not a number")
        if not all(math.isfinite(value) for value in values):
            self.fail(number, f"{what}: a value is not finite")
        return values

    def read(self):
        header = self.read_header()
        conductance, edges = {}, {"charge": {}, "terminal": {}}
        while self.position < len(self.lines):
            number, words = self.next("a block")
            if words[0] == "conductance":
                key, matrix = self.read_conductance(number, words, header)
                if key in conductance:
                    self.fail(number, f"conductance block {self.describe(key)} appears twice")
                conductance[key] = matrix
            elif words[0] in edges:
                key, block = self.read_charge(number, words, header)
                if key in edges[words[0]]:
                    self.fail(number, f"{words[0]} block {key[0]} vg={key[1]:g} appears twice")
                edges[words[0]][key] = block
            else:
                self.fail(number, f"expected a conductance, charge or terminal block, found {words[0]!r}")

        end = self.lines[-1][0]
        for device in header["devices"]:
            for supply in header["supplies"]:
                for kind, blocks in edges.items():
                    if (device, supply) not in blocks:
                        self.fail(end, f"{kind} block {device} vg={supply:g} is missing")
                for index in range(len(header["widths"])):
                    if (device, index, supply) not in conductance:
                        self.fail(end, f"conductance block {self.describe((device, index, supply), header)} is missing")
        return SwitchTable(self.path, header["corner"], header, conductance, edges["charge"], edges["terminal"])

    def describe(self, key, header=None):
        header = header or self.header
        device, index, supply = key
        return f"{device} w={header['widths'][index]:g} vg={supply:g}"

    def read_header(self):
        header, where = {}, {}
        for key in self.KEYS:
            where[key], words = self.next(f"the {key} line")
            if words[0] != key or len(words) < 2:
                self.fail(where[key], f"expected the {key} line, found {' '.join(words)!r}")
            header[key] = words[1:]

        for key in ("corner", "length", "step", "storage"):
            if len(header[key]) != 1:
                self.fail(where[key], f"{key} takes one value")
        if header["storage"][0] not in ("upper", "full"):
            self.fail(where["storage"], "storage must be upper or full")
        if tuple(header["devices"]) != DEVICES:
            self.fail(where["devices"], f"devices must be {' '.join(DEVICES)}")
        header["corner"], header["storage"] = header["corner"][0], header["storage"][0]
        for key in ("length", "widths", "supplies", "step"):
            header[key] = self.numbers(where[key], header[key], key)
        header["length"], header["step"] = header["length"][0], header["step"][0]
        if len(header["supplies"]) != 1:
            self.fail(where["supplies"], "a table holds one supply, its corner's own")
        if not math.isclose(header["length"], LENGTH):
            self.fail(where["length"], f"length {header['length']:g} is not {LENGTH:g}")
        if header["step"] <= 0:
            self.fail(where["step"], "step must be positive")
        for key in ("widths", "supplies"):
            if any(b <= a for a, b in zip(header[key], header[key][1:])):
                self.fail(where[key], f"{key} must rise")
        self.header = header
        return header

    def read_conductance(self, number, words, header):
        fields = _fields(words[2:], ("w", "vg")) if len(words) > 2 else None
        if fields is None or words[1] not in DEVICES:
            self.fail(number, f"expected 'conductance DEVICE w=W vg=VG', found {' '.join(words)!r}")
        device, (width, supply) = words[1], self.numbers(number, [fields["w"], fields["vg"]], "block")
        index = _find(header["widths"], width)
        if index is None or _find(header["supplies"], supply) is None:
            self.fail(number, f"w={width:g} or vg={supply:g} is not on the table's grid")
        supply = header["supplies"][_find(header["supplies"], supply)]

        count = round(supply / header["step"]) + 1
        grid_number, grid_words = self.next("the v line")
        if grid_words[0] != "v":
            self.fail(grid_number, f"expected the v line, found {grid_words[0]!r}")
        grid = self.numbers(grid_number, grid_words[1:], "v")
        expected = np.arange(count) * header["step"]
        if len(grid) != count or not np.allclose(grid, expected, atol=1e-9):
            self.fail(grid_number, f"v must run from 0 to {supply:g} in steps of {header['step']:g}")

        matrix = np.zeros((count, count))
        upper = header["storage"] == "upper"
        for row in range(count):
            row_number, row_words = self.next(f"row {row + 1} of the conductance block")
            wanted = count - row if upper else count
            values = self.numbers(row_number, row_words, "conductance")
            if len(values) != wanted:
                self.fail(row_number, f"row {row + 1} holds {len(values)} values, not {wanted}")
            if min(values) <= 0:
                self.fail(row_number, "a conductance is not positive")
            if upper:
                matrix[row, row:] = values
                matrix[row:, row] = values
            else:
                matrix[row] = values
        return (device, index, supply), matrix

    def read_charge(self, number, words, header):
        kind = words[0]
        fields = _fields(words[2:], ("vg",)) if len(words) > 2 else None
        if fields is None or len(words) < 2 or words[1] not in DEVICES:
            self.fail(number, f"expected '{kind} DEVICE vg=VG', found {' '.join(words)!r}")
        device, (supply,) = words[1], self.numbers(number, [fields["vg"]], "block")
        if _find(header["supplies"], supply) is None:
            self.fail(number, f"vg={supply:g} is not on the table's grid")
        supply = header["supplies"][_find(header["supplies"], supply)]

        grid_number, grid_words = self.next("the vch line")
        if grid_words[0] != "vch":
            self.fail(grid_number, f"expected the vch line, found {grid_words[0]!r}")
        channels = np.array(self.numbers(grid_number, grid_words[1:], "vch"))
        if (len(channels) < 2 or abs(channels[0]) > 1e-9 or abs(channels[-1] - supply) > 1e-9
                or np.any(np.diff(channels) <= 0)):
            self.fail(grid_number, f"vch must rise from 0 to {supply:g}")

        charges = np.zeros((len(header["widths"]), len(channels)))
        sign, what = (1, "gate charge") if kind == "charge" else (-1, "terminal charge")
        for index, width in enumerate(header["widths"]):
            row_number, row_words = self.next(f"the {kind} row of w={width:g}")
            values = self.numbers(row_number, row_words, kind)
            if len(values) != len(channels) + 1:
                self.fail(row_number, f"the row holds {len(values) - 1} charges, not {len(channels)}")
            if not math.isclose(values[0], width, rel_tol=1e-9):
                self.fail(row_number, f"the row is for w={values[0]:g}, expected w={width:g}")
            if min(sign * value for value in values[1:]) <= 0:
                self.fail(row_number, f"a {what} is not {'positive' if sign > 0 else 'negative'}")
            charges[index] = values[1:]
        return (device, supply), (channels, charges)


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _fields(words, keys):
    """The key=value words of a block line, or None unless they are exactly keys."""
    fields = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or key in fields:
            return None
        fields[key] = value
    return fields if sorted(fields) == sorted(keys) else None


def _find(grid, value):
    for index, point in enumerate(grid):
        if math.isclose(point, value, rel_tol=0, abs_tol=1e-9):
            return index
    return None

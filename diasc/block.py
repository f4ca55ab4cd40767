"""Block descriptions (blocks/NAME/NAME.yaml) and the limits they point at."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import yaml

from diasc import flowgraph

GRAPHS = {"dft4": flowgraph.dft4}
KEYS = ("block", "graph", "sample_rate", "frame_periods", "supply", "limits", "operand_units",
        "steal_capacitor", "sizing")


class DescriptionError(Exception):
    """A block description, sizing or limits file that can't be read. The message names file and key."""


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    low: float
    high: float
    unit: str
    corners: tuple
    stretch: bool
    samples: int

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    kelvin: float
    passives: str


@dataclass(frozen=True)
class Block:
    name: str
    path: Path
    graph: str
    sample_rate: float
    frame_periods: int
    supply: float
    limits_path: Path
    operand_units: int
    steal_capacitor: None
    sizing_path: Path
    corners: tuple
    limits: tuple

    def flow_graph(self):
        return GRAPHS[self.graph]()

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        known = ", ".join(corner.name for corner in self.corners)
        raise DescriptionError(f"{self.limits_path}: no corner {name!r}, expected one of {known}")

    def limit(self, name):
        for limit in self.limits:
            if limit.name == name:
                return limit
        raise DescriptionError(f"{self.limits_path}: no [[spec]] row named {name!r}")


def fail(path, key, expected, found):
    raise DescriptionError(f"{path}: {key}: expected {expected}, found {found!r}")


def check_keys(path, data, keys):
    """Every key present and no other."""
    missing = [key for key in keys if key not in data]
    if missing:
        fail(path, missing[0], "a value", None)
    unknown = sorted(set(data) - set(keys))
    if unknown:
        fail(path, unknown[0], f"one of the keys {', '.join(keys)}", unknown[0])


def _number(path, key, value, positive=True):
    if isinstance(value, str):
        try:
            value = float(value)
        except ValueError:
            pass
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or (positive and value <= 0):
        fail(path, key, "a positive number" if positive else "a number", value)
    return float(value)


def read_yaml(path, what):
    path = Path(path)
    if not path.is_file():
        raise DescriptionError(f"{path}: no such {what}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DescriptionError(f"{path}: the {what} is not YAML: {str(error).splitlines()[0]}") from None
    if not isinstance(data, dict):
        raise DescriptionError(f"{path}: the {what} must be a mapping of keys, found {type(data).__name__}")
    return data


def load_block(path, root=None):
    """Read a block description; paths in it are relative to root (the project's root)."""
    path = Path(path)
    root = Path(root) if root is not None else Path(".")
    data = read_yaml(path, "block description")
    check_keys(path, data, KEYS)

    name = data["block"]
    if not isinstance(name, str) or not name:
        fail(path, "block", "a block name", name)
    if data["graph"] not in GRAPHS:
        fail(path, "graph", f"one of {', '.join(GRAPHS)}", data["graph"])
    frames = data["frame_periods"]
    if isinstance(frames, bool) or not isinstance(frames, int) or frames < 1:
        fail(path, "frame_periods", "a whole number of sample periods", frames)
    units = data["operand_units"]
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        fail(path, "operand_units", "a whole number of unit capacitors", units)
    if data["steal_capacitor"] != "none":
        fail(path, "steal_capacitor", "none (dft4 has no stealing capacitor)", data["steal_capacitor"])
    for key in ("limits", "sizing"):
        if not isinstance(data[key], str) or not data[key]:
            fail(path, key, "a path from the project's root", data[key])

    limits_path = root / data["limits"]
    corners, limits = read_limits(limits_path)
    return Block(name, path, data["graph"], _number(path, "sample_rate", data["sample_rate"]), frames,
                 _number(path, "supply", data["supply"]), limits_path, units, None, root / data["sizing"],
                 corners, limits)


def read_limits(path):
    """Corners and [[spec]] rows of a locked limits file, as the sign-off command reads them."""
    path = Path(path)
    if not path.is_file():
        raise DescriptionError(f"{path}: no such limits file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{path}: the limits are not TOML: {error}") from None

    corners = []
    for number, entry in enumerate(data.get("corner", [])):
        key = f"corner[{number}]"
        try:
            corners.append(Corner(entry["name"], _number(path, f"{key}.vdd", entry["vdd"]),
                                  _number(path, f"{key}.temp", entry["temp"], positive=False) + 273.15,
                                  entry.get("cap", "nom")))
        except KeyError as error:
            fail(path, f"{key}.{error.args[0]}", "a value", None)
    if not corners:
        fail(path, "corner", "at least one [[corner]]", None)

    names = tuple(corner.name for corner in corners)
    limits = []
    for number, entry in enumerate(data.get("spec", [])):
        key = f"spec[{number}]"
        for needed in ("name", "figure"):
            if needed not in entry:
                fail(path, f"{key}.{needed}", "a value", None)
        if "min" not in entry and "max" not in entry:
            fail(path, f"{key}.min", "a min or a max", None)
        low = _number(path, f"{key}.min", entry["min"], positive=False) if "min" in entry else -math.inf
        high = _number(path, f"{key}.max", entry["max"], positive=False) if "max" in entry else math.inf
        row_corners = tuple(entry.get("corners", names))
        unknown = [corner for corner in row_corners if corner not in names]
        if unknown:
            fail(path, f"{key}.corners", f"corners among {', '.join(names)}", unknown[0])
        limits.append(Limit(entry["name"], entry["figure"], low, high, entry.get("unit", ""), row_corners,
                            bool(entry.get("stretch", False)), int(entry.get("samples", 0))))
    if not limits:
        fail(path, "spec", "at least one [[spec]] row", None)
    return tuple(corners), tuple(limits)

"""The sizing file of a block: what the schematic, the benches and explain read."""

import math
from dataclasses import dataclass
from pathlib import Path

from diasc.block import check_keys, fail, read_yaml
from diasc.kit import mim_capacitance

SWITCH_CLASSES = ("sampling", "bottom", "processing", "driver")
TIMING = ("track", "release", "ground", "gap", "phi1", "phi2", "readout", "edge")
# widths of the switch classes: transmission gates have wn and wp, the bottom switch is one nfet
SWITCH_KEYS = {"sampling": ("wn", "wp", "l"), "bottom": ("w", "l"), "processing": ("wn", "wp", "l"),
               "driver": ("wn", "wp", "l")}
KEYS = ("block", "unit_capacitor", "steal_capacitor", "vcm", "vfs", "switches", "timing_ns")
# drawing limits of the kit's devices at L = 0.15 um
LEAST_WIDTH = 0.42
LEAST_LENGTH = 0.15


@dataclass(frozen=True)
class Sizing:
    path: Path
    block: str
    unit_width: float
    unit_length: float
    vcm: float
    vfs: float
    switches: dict
    timing: dict

    def unit_capacitance(self, passives="nom"):
        return mim_capacitance(self.unit_width, self.unit_length, passives)

    def sampler_parameters(self):
        """Sizes of the sampler as its benches and its table name them, one unit length for both copies."""
        sampling, bottom, driver = (self.switches[name] for name in ("sampling", "bottom", "driver"))
        return {"cw": self.unit_width, "cl": self.unit_length, "wsn": sampling["wn"], "wsp": sampling["wp"],
                "ls": sampling["l"], "wdn": driver["wn"], "wdp": driver["wp"], "ld": driver["l"],
                "wb": bottom["w"], "lb": bottom["l"]}

    def sampler_instance(self):
        """Parameters of a sampler instance, as its symbol names them."""
        return copy_lengths(self.sampler_parameters())

    def phases(self, periods, sample_period, banks=4):
        """Rising and falling edge times in s of every phase pin over one frame, edge middles.

        Every bank tracks from the end of read-out to its own sampling instant
        n T_s; bot n falls there, smp n follows after the release time and bot
        n rises again the grounding time later. phi1 and phi2 follow bank
        banks - 1 with a gap on each side.
        """
        nanosecond = 1e-9
        timing = {key: value * nanosecond for key, value in self.timing.items()}
        frame = periods * sample_period
        last = (banks - 1) * sample_period + timing["release"] + timing["ground"]
        phi1 = (last + timing["gap"], last + timing["gap"] + timing["phi1"])
        phi2 = (phi1[1] + timing["gap"], phi1[1] + timing["gap"] + timing["phi2"])
        edges = {"phi1": phi1, "phi2": phi2}
        for bank in range(banks):
            instant = bank * sample_period
            edges[f"smp{bank}"] = (frame - timing["track"], instant + timing["release"])
            edges[f"bot{bank}"] = (instant + timing["release"] + timing["ground"], instant)
        return edges, frame


def _positive(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        fail(path, key, "a positive number", value)
    return float(value)


def load_sizing(path, block=None):
    """Read and check a sizing file; block, when given, must be the one it sizes."""
    data = read_yaml(path, "sizing file")
    path = Path(path)
    check_keys(path, data, KEYS)
    if block is not None and data["block"] != block:
        fail(path, "block", f"a sizing of {block}", data["block"])
    if data["steal_capacitor"] != "none":
        fail(path, "steal_capacitor", "none", data["steal_capacitor"])

    unit = data["unit_capacitor"]
    if not isinstance(unit, dict) or set(unit) != {"w", "l"}:
        fail(path, "unit_capacitor", "a mapping with w and l in um", unit)
    width = _positive(path, "unit_capacitor.w", unit["w"])
    length = _positive(path, "unit_capacitor.l", unit["l"])

    vcm = _positive(path, "vcm", data["vcm"])
    vfs = _positive(path, "vfs", data["vfs"])

    switches = data["switches"]
    if not isinstance(switches, dict) or set(switches) != set(SWITCH_CLASSES):
        fail(path, "switches", f"a mapping of {', '.join(SWITCH_CLASSES)}", switches)
    checked = {}
    for name in SWITCH_CLASSES:
        entry = switches[name]
        if not isinstance(entry, dict) or set(entry) != set(SWITCH_KEYS[name]):
            fail(path, f"switches.{name}", f"a mapping of {', '.join(SWITCH_KEYS[name])} in um", entry)
        values = {key: _positive(path, f"switches.{name}.{key}", entry[key]) for key in SWITCH_KEYS[name]}
        for key, value in values.items():
            least = LEAST_LENGTH if key == "l" else LEAST_WIDTH
            if value < least - 1e-9:
                fail(path, f"switches.{name}.{key}", f"at least {least} um, the kit's least", value)
        checked[name] = values

    timing = data["timing_ns"]
    if not isinstance(timing, dict) or set(timing) != set(TIMING):
        fail(path, "timing_ns", f"a mapping of {', '.join(TIMING)} in ns", timing)
    times = {key: _positive(path, f"timing_ns.{key}", timing[key]) for key in TIMING}
    return Sizing(path, data["block"], width, length, vcm, vfs, checked, times)


def copy_lengths(sizes):
    """Bench sizes of the sampler with the unit length cl given to each copy (cla, clb), as the cell takes them."""
    found = {key: value for key, value in sizes.items() if key != "cl"}
    if "cl" in sizes:
        found["cla"] = found["clb"] = sizes["cl"]
    return found


def frame_fits(sizing, periods, sample_period, banks=4):
    """The phases of one frame fit in it: read-out and tracking come after phi2."""
    timing = sizing.timing
    last = (banks - 1) * sample_period * 1e9 + timing["release"] + timing["ground"]
    used = last + 3 * timing["gap"] + timing["phi1"] + timing["phi2"] + timing["readout"] + timing["track"]
    return used <= periods * sample_period * 1e9 + 1e-9, used


def write_sizing(path, block, header, unit, vcm, vfs, switches, timing):
    """Write a sizing file with its generated-file header."""
    lines = [f"# {line}" for line in header] + [
        f"block: {block}",
        f"unit_capacitor: {{w: {unit[0]:g}, l: {unit[1]:g}}}",
        "steal_capacitor: none",
        f"vcm: {vcm:g}",
        f"vfs: {vfs:g}",
        "switches:",
    ]
    for name in SWITCH_CLASSES:
        values = ", ".join(f"{key}: {switches[name][key]:g}" for key in SWITCH_KEYS[name])
        lines.append(f"  {name}: {{{values}}}")
    lines.append("timing_ns:")
    lines += [f"  {key}: {timing[key]:g}" for key in TIMING]
    # through a temporary file, so that an interrupted write leaves the old sizing
    path = Path(path)
    temporary = path.with_name(f".{path.name}.new")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)

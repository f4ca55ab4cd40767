"""The bounding-box area of dft4, from floorplan skeletons drawn over the search's range."""

import argparse
import functools
import json
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "blocks" / "dft4" / "layout" / "floorplan.py"
SIZING = ROOT / "blocks" / "dft4" / "sizing.yaml"
DESCRIPTION = ROOT / "blocks" / "dft4" / "dft4.yaml"
TABLE = Path(__file__).resolve().parent / "tables" / "area.txt"
WORK = Path("build/area")
TOP = "dft4_floorplan"
COMMAND = "python3 -m diasc.area fit"

# the top of the unit range, and the search's switch widths in um
UNIT_TOP = 8.0
SAMPLING = (1.0, 4.0)
PROCESSING = (0.42, 1.0)
BOTTOM = (2.0, 8.0)
UNIT_GRID = 0.01

# coefficients of the table and how many numbers each holds
FIELDS = {"array_width": 2, "array_height": 2, "tgate_strip": 2, "swgroup_strip": 3,
          "width_fixed": 1, "width_ring": 1, "height_fixed": 1}
RANGES = ("unit", "sampling_wn", "processing_wn", "bottom_w")
# The fixed parts of the width and height must agree between the drawn points
# within this, or a channel changed its track count inside the range.
FIXED_SPREAD = 0.05
LINEAR_RESIDUAL = 0.2


class AreaError(Exception):
    """A floorplan that can't be drawn, or an area table that can't be read or used."""


@dataclass(frozen=True)
class Point:
    unit_w: float
    unit_l: float
    sampling_wn: float
    processing_wn: float
    bottom_w: float

    def __str__(self):
        return (f"unit {self.unit_w:g} x {self.unit_l:g} um, sampling {self.sampling_wn:g} um, "
                f"processing {self.processing_wn:g} um, bottom {self.bottom_w:g} um")


@dataclass(frozen=True)
class AreaModel:
    path: Path
    ranges: dict
    array_width: tuple
    array_height: tuple
    tgate_strip: tuple
    swgroup_strip: tuple
    width_fixed: float
    width_ring: float
    height_fixed: float

    def check(self, point):
        values = {"unit": (point.unit_w, point.unit_l), "sampling_wn": (point.sampling_wn,),
                  "processing_wn": (point.processing_wn,), "bottom_w": (point.bottom_w,)}
        for name, found in values.items():
            low, high = self.ranges[name]
            for value in found:
                if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) \
                        or value < low - 1e-9 or value > high + 1e-9:
                    raise AreaError(f"{name} {value!r} um is outside {low:g} to {high:g} um, the range "
                                    f"that {self.path} was drawn over")

    def size(self, point):
        """(width, height) in um of the bounding box at point."""
        self.check(point)
        core = (self.array_width[0] + self.array_width[1] * point.unit_w
                + 2 * (self.tgate_strip[0] + self.tgate_strip[1] * point.processing_wn) + self.width_fixed)
        band = (self.swgroup_strip[0] + self.swgroup_strip[1] * point.sampling_wn
                + self.swgroup_strip[2] * point.bottom_w + self.width_ring)
        height = self.array_height[0] + self.array_height[1] * point.unit_l + self.height_fixed
        return max(core, band), height

    def area_um2(self, point):
        width, height = self.size(point)
        return width * height


def _number(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise AreaError(f"{path}:{number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise AreaError(f"{path}:{number}: {text!r} is not a finite number")
    return value


def read_model(path=TABLE):
    """The area model of an area table; a missing, garbled or incomplete table is an AreaError."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AreaError(f"{path}: {error.strerror}, make it with `{COMMAND}`") from None
    values, ranges = {}, {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key, numbers = words[0], words[1:]
        if key == "range":
            if len(numbers) != 3 or numbers[0] not in RANGES:
                raise AreaError(f"{path}:{number}: a range line is 'range NAME LOW HIGH' with NAME one of "
                                f"{', '.join(RANGES)}")
            name = numbers[0]
            if name in ranges:
                raise AreaError(f"{path}:{number}: range {name} is given twice")
            low, high = (_number(path, number, text) for text in numbers[1:])
            if not 0 < low < high:
                raise AreaError(f"{path}:{number}: range {name} runs from {low:g} to {high:g}")
            ranges[name] = (low, high)
        elif key in FIELDS:
            if key in values:
                raise AreaError(f"{path}:{number}: {key} is given twice")
            if len(numbers) != FIELDS[key]:
                raise AreaError(f"{path}:{number}: {key} holds {FIELDS[key]} numbers, found {len(numbers)}")
            values[key] = tuple(_number(path, number, text) for text in numbers)
        else:
            raise AreaError(f"{path}:{number}: unknown line {key!r}")
    missing = [key for key in FIELDS if key not in values] + [f"range {name}" for name in RANGES
                                                              if name not in ranges]
    if missing:
        raise AreaError(f"{path}: no {', '.join(missing)}")
    single = {key: value[0] for key, value in values.items() if FIELDS[key] == 1}
    return AreaModel(path, ranges, values["array_width"], values["array_height"], values["tgate_strip"],
                     values["swgroup_strip"], **single)


@functools.lru_cache(maxsize=4)
def _cached_model(path, stamp):
    return read_model(path)


def load_model(path=TABLE):
    path = Path(path)
    try:
        status = path.stat()
    except OSError:
        return read_model(path)
    return _cached_model(str(path), (status.st_mtime_ns, status.st_size))


def area_um2(unit_w, unit_l, sampling_wn, processing_wn, bottom_w, table=TABLE):
    """Bounding-box area of dft4 in um2; a point outside the drawn range is an AreaError."""
    return load_model(table).area_um2(Point(unit_w, unit_l, sampling_wn, processing_wn, bottom_w))


# drawing

def draw(point, work, sizing=SIZING):
    """Draws the floorplan at point and returns its summary, with the bounding box read back from the GDS."""
    import klayout.db as db

    work = Path(work)
    out = work / f"{TOP}.gds"
    out.unlink(missing_ok=True)
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    command = [sys.executable, str(SCRIPT), "--sizing", str(sizing), "--w", str(point.unit_w),
               "--l", str(point.unit_l), "--sampling-wn", str(point.sampling_wn),
               "--processing-wn", str(point.processing_wn), "--bottom-w", str(point.bottom_w),
               "--work", str(work), "--out", str(out)]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    if result.returncode:
        lines = (result.stderr.strip() or result.stdout.strip() or "no output").splitlines()
        raise AreaError(f"floorplan at {point}: {lines[-1]}")
    try:
        summary = json.loads(out.with_suffix(".json").read_text())
        layout = db.Layout()
        layout.read(str(out))
    except (OSError, ValueError, RuntimeError) as error:
        raise AreaError(f"floorplan at {point}: {str(error).splitlines()[0]}") from None
    if not layout.has_cell(TOP):
        raise AreaError(f"{out}: no cell {TOP}")
    frame = layout.cell(TOP).dbbox()
    if abs(frame.width() - summary["width"]) > 1e-6 or abs(frame.height() - summary["height"]) > 1e-6:
        raise AreaError(f"{out}: the summary gives {summary['width']:.3f} x {summary['height']:.3f} um and the "
                        f"GDS {frame.width():.3f} x {frame.height():.3f} um")
    summary["drawn"] = (frame.width(), frame.height())
    return summary


def content_width(summary):
    left = min(box[0] for name, box in summary["regions"].items() if name != "ring")
    right = max(box[2] for name, box in summary["regions"].items() if name != "ring")
    return right - left


def core_width(summary):
    regions = summary["regions"]
    return regions["lines right"][2] - regions["lines left"][0]


# fit

def smallest_unit(block, corner_name="ss"):
    """(side, noise in uV rms) of the least square unit on UNIT_GRID that holds the noise row at a corner."""
    from diasc.budget import bin_noise

    corner = block.corner(corner_name)
    limit = block.limit("noise").high

    def noise(steps):
        side = round(steps * UNIT_GRID, 6)
        return math.sqrt(bin_noise(block, side, side, corner)[1]) * 1e6

    low, high = 1, round(20.0 / UNIT_GRID)
    if noise(high) > limit:
        raise AreaError(f"no unit up to {high * UNIT_GRID:g} um holds the noise row at {corner_name}")
    while high - low > 1:
        middle = (low + high) // 2
        if noise(middle) <= limit:
            high = middle
        else:
            low = middle
    return round(high * UNIT_GRID, 6), noise(high)


def fit_points(low_unit):
    """Three points that span the range.

    The first is the corner where the swgroup band is widest against the
    core, so that both branches of the width are drawn. The third tells the
    sampling width from the bottom width.
    """
    middle = round((low_unit + UNIT_TOP) / 2, 1)
    return (Point(low_unit, low_unit, SAMPLING[1], PROCESSING[0], BOTTOM[1]),
            Point(UNIT_TOP, UNIT_TOP, SAMPLING[0], PROCESSING[1], BOTTOM[0]),
            Point(middle, middle, SAMPLING[1], round(sum(PROCESSING) / 2, 2), BOTTOM[0]))


def _linear(xs, ys, what):
    basis = numpy.column_stack([numpy.ones(len(ys))] + [numpy.asarray(column, float) for column in xs])
    if numpy.linalg.matrix_rank(basis) < basis.shape[1]:
        raise AreaError(f"the drawn points can't separate the terms of {what}")
    coefficients, *_ = numpy.linalg.lstsq(basis, numpy.asarray(ys, float), rcond=None)
    residual = float(numpy.max(numpy.abs(basis @ coefficients - ys)))
    if residual > LINEAR_RESIDUAL:
        raise AreaError(f"{what} is not linear over the drawn points (off by {residual:.3f} um)")
    return tuple(float(value) for value in coefficients), residual


def _fixed(values, what):
    spread = max(values) - min(values)
    if spread > FIXED_SPREAD + 1e-9:
        raise AreaError(f"{what} differs by {spread:.3f} um between the drawn points "
                        f"({', '.join(f'{value:.3f}' for value in values)}); a channel's track count "
                        "changed inside the range")
    return sum(values) / len(values)


def fit(points, work, sizing=SIZING):
    """Draws points and returns (table text, model, summaries)."""
    summaries = [draw(point, Path(work) / f"point{index}", sizing) for index, point in enumerate(points, 1)]
    on_core = [content_width(summary) - core_width(summary) < 1e-6 for summary in summaries]
    if not any(on_core):
        raise AreaError("the swgroup band sets the width at every drawn point, and the core's share can't be fitted")

    array_width, width_residual = _linear([[point.unit_w for point in points]],
                                          [summary["array"][0] for summary in summaries], "the array width")
    array_height, height_residual = _linear([[point.unit_l for point in points]],
                                            [summary["array"][1] for summary in summaries], "the array height")
    tgate_strip, _ = _linear([[point.processing_wn for point in points]],
                             [summary["tgate_strip"] for summary in summaries], "the T-gate strip")
    swgroup_strip, _ = _linear([[point.sampling_wn for point in points], [point.bottom_w for point in points]],
                               [summary["swgroup_strip"] for summary in summaries], "the swgroup strip")
    width_fixed = _fixed([summary["drawn"][0] - summary["array"][0] - 2 * summary["tgate_strip"]
                          for summary, core in zip(summaries, on_core) if core],
                         "the width beside the array and the T-gate strips")
    width_ring = _fixed([summary["drawn"][0] - content_width(summary) for summary in summaries],
                        "the ring's share of the width")
    height_fixed = _fixed([summary["drawn"][1] - summary["array"][1] for summary in summaries],
                          "the height beside the array")
    ranges = {"unit": (min(min(p.unit_w, p.unit_l) for p in points), max(max(p.unit_w, p.unit_l) for p in points)),
              "sampling_wn": (min(p.sampling_wn for p in points), max(p.sampling_wn for p in points)),
              "processing_wn": (min(p.processing_wn for p in points), max(p.processing_wn for p in points)),
              "bottom_w": (min(p.bottom_w for p in points), max(p.bottom_w for p in points))}
    model = AreaModel(TABLE, ranges, array_width, array_height, tgate_strip, swgroup_strip, width_fixed, width_ring,
                      height_fixed)

    for point, summary in zip(points, summaries):
        width, height = model.size(point)
        if abs(width - summary["drawn"][0]) > FIXED_SPREAD or abs(height - summary["drawn"][1]) > FIXED_SPREAD:
            raise AreaError(f"the model gives {width:.3f} x {height:.3f} um at {point}, drawn "
                            f"{summary['drawn'][0]:.3f} x {summary['drawn'][1]:.3f} um")

    tracks = summaries[0]["tracks"]
    for point, summary in zip(points, summaries):
        if summary["tracks"] != tracks:
            raise AreaError(f"the channels hold {summary['tracks']} tracks at {point} and {tracks} at {points[0]}")
    driver = summaries[0]["point"]["driver_wn"]
    lines = [f"# generated by `{COMMAND}`, do not edit by hand",
             "# bounding box of the dft4 floorplan skeleton (blocks/dft4/layout/floorplan.py):",
             "#   width = max(array_width + 2 tgate_strip + width_fixed, swgroup_strip + width_ring)",
             "#   height = array_height + height_fixed",
             "# array_width is A + B unit_w and array_height A + B unit_l, tgate_strip (a driver and a tgate)",
             "# is A + B processing_wn, swgroup_strip (four swgroups with two drivers each) is",
             "# A + B sampling_wn + C bottom_w, all in um",
             f"# channel tracks at {summaries[0]['pitch']:g} um pitch: left {tracks['left']}, right {tracks['right']}, "
             f"bottom {tracks['bottom']}",
             f"# drivers of {driver:g} um from {Path(sizing).name}, sampling and processing pfets twice their nfet",
             f"# the array fits are off by {width_residual:.3f} um in width and {height_residual:.3f} um in height",
             "# the first point is on the swgroup band's branch of the width, the others on the core's"]
    for point, summary in zip(points, summaries):
        width, height = summary["drawn"]
        lines.append(f"# drawn at {point}: {width:.2f} x {height:.2f} um = {width * height:.0f} um2, "
                     f"model {model.area_um2(point):.0f} um2")
    for name in RANGES:
        lines.append(f"range {name} {ranges[name][0]:g} {ranges[name][1]:g}")
    for name in FIELDS:
        value = getattr(model, name)
        numbers = value if isinstance(value, tuple) else (value,)
        lines.append(f"{name} " + " ".join(f"{number:.6g}" for number in numbers))
    return "\n".join(lines) + "\n", model, summaries


# command

def _print_parts(summary):
    total = summary["drawn"][0] * summary["drawn"][1]
    for name, value in sorted(summary["parts"].items(), key=lambda item: -item[1]):
        print(f"    {name:<22} {value:8.0f} um2  {100 * value / total:5.1f} %")


def fit_command(work):
    from diasc.block import load_block

    block = load_block(DESCRIPTION, ROOT)
    low, noise = smallest_unit(block)
    print(f"least unit at ss: {low:g} um ({noise:.1f} uV rms against {block.limit('noise').high:g})")
    text, _, _ = fit(fit_points(low), work)
    TABLE.write_text(text)
    for line in text.splitlines():
        print(line)
    print(f"wrote {TABLE}")


def report_command(work):
    from diasc.block import load_block
    from diasc.kit import mim_capacitance
    from diasc.sizing import load_sizing

    block = load_block(DESCRIPTION, ROOT)
    sizing = load_sizing(SIZING, block.name)
    model = load_model()
    switches = sizing.switches
    today = Point(sizing.unit_width, sizing.unit_length, switches["sampling"]["wn"], switches["processing"]["wn"],
                  switches["bottom"]["w"])
    area_row, stretch_row = block.limit("area"), block.limit("area_stretch")

    drawn = draw(today, Path(work) / "sizing")
    width, height = drawn["drawn"]
    print(f"today's sizing, {today}")
    verdict = "met" if width * height <= area_row.high else "not met"
    print(f"  drawn {width:.2f} x {height:.2f} um = {width * height:.0f} um2, model {model.area_um2(today):.0f} um2, "
          f"row {area_row.name} {area_row.high:g} um2: {verdict}")
    _print_parts(drawn)
    if width * height > area_row.high:
        part, value = max(drawn["parts"].items(), key=lambda item: item[1])
        print(f"  the largest part, the {part}, takes {value:.0f} um2 alone, {100 * value / area_row.high:.0f} % "
              "of the row")

    side, noise = smallest_unit(block)
    corner = block.corner("ss")
    operand = block.operand_units * mim_capacitance(side, side, corner.passives) * 1e15
    nominal = block.operand_units * mim_capacitance(side, side) * 1e15
    least = Point(side, side, today.sampling_wn, today.processing_wn, today.bottom_w)
    print(f"least unit for the noise row at ss: {side:g} um, {noise:.1f} uV rms, operand {operand:.1f} fF at ss "
          f"({nominal:.1f} fF nominal)")
    modelled = model.area_um2(least)
    drawn = draw(least, Path(work) / "least")
    width, height = drawn["drawn"]
    verdict = "met" if width * height <= stretch_row.high else "not met"
    print(f"  model {modelled:.0f} um2, drawn {width:.2f} x {height:.2f} um = {width * height:.0f} um2, "
          f"row {stretch_row.name} {stretch_row.high:g} um2: {verdict}")
    _print_parts(drawn)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m diasc.area",
                                     description="the area model of dft4 from drawn floorplan skeletons")
    parser.add_argument("command", choices=("fit", "report"),
                        help="fit: draw the range's points and write the table; report: the area rows")
    parser.add_argument("--work", default=str(WORK), help="folder for the drawings")
    args = parser.parse_args(argv)
    from diasc.block import DescriptionError
    try:
        if args.command == "fit":
            fit_command(args.work)
        else:
            report_command(args.work)
    except (AreaError, DescriptionError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

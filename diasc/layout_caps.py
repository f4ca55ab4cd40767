"""Capacitance from the drawn layout: the array's wiring on every operand net, and the floorplan's phase lines."""

import argparse
import functools
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

import numpy

from diasc import area
from diasc.area import AreaError, Point

ROOT = Path(__file__).resolve().parents[1]
ARRAY_SCRIPT = ROOT / "blocks" / "dft4" / "layout" / "caparray.py"
SCHEMATIC = Path("build/netlist/caparray.spice")
TABLE = Path(__file__).resolve().parent / "tables" / "layout_caps.txt"
WORK = Path("build/layout_caps")
COMMAND = "python3 -m diasc.layout_caps fit"
CELL = "caparray"
FEMTO = 1e-15

PHASE_LINES = ("phi1", "phi2", "smp0", "smp1", "smp2", "smp3", "bot0", "bot1", "bot2", "bot3")
VARIABLES = ("unit_w", "unit_l", "sampling_wn", "processing_wn", "bottom_w")
RANGES = ("unit", "sampling_wn", "processing_wn", "bottom_w")
WIRING = ("least", "mean", "largest")

# ext2spice marks a capacitor of a net that reaches no device
FLOATING = "**FLOATING"
# metals 1 to 4, their cuts and their labels
WIRING_LAYERS = ((68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (68, 5), (69, 5), (70, 5),
                 (71, 5))
# Same-named nodes are merged by ext2spice, so the pieces of a line in both bands come out as one net.
EXTRACT_SCRIPT = """gds read {gds}
load {top}
extract style ngspice
extract do local
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {netlist}
quit -noprompt
"""

# A fit that misses a drawn point by more than these is not linear in its variable. The array's
# wiring bends by about 0.13 fF over the range. The supply ring stands farther from phi1 and phi2
# where the swgroup band sets the width, which takes about 0.7 fF off their coupling to it.
WIRING_RESIDUAL = 0.3 * FEMTO
LINE_RESIDUAL = 0.3 * FEMTO


class LayoutCapsError(Exception):
    """A layout that can't be drawn, extracted or measured, or a table that can't be read or used."""


# table

@dataclass(frozen=True)
class LayoutCaps:
    """Wiring per operand, A + B unit side, and each phase line, linear in the point's variables, all in F."""
    path: Path
    ranges: dict
    wiring: dict
    lines: dict

    def check(self, name, value):
        low, high = self.ranges[name]
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) \
                or value < low - 1e-9 or value > high + 1e-9:
            raise LayoutCapsError(f"{name} {value!r} um is outside {low:g} to {high:g} um, the range that "
                                  f"{self.path} was drawn over")

    def operand_wiring(self, unit_side):
        self.check("unit", unit_side)
        return tuple(self.wiring[kind][0] + self.wiring[kind][1] * unit_side for kind in WIRING)

    def phase_lines(self, unit_w, unit_l, sampling_wn, processing_wn, bottom_w):
        values = (unit_w, unit_l, sampling_wn, processing_wn, bottom_w)
        for name, value in zip(("unit", "unit", "sampling_wn", "processing_wn", "bottom_w"), values):
            self.check(name, value)
        return {line: coefficients[0] + sum(slope * value for slope, value in zip(coefficients[1:], values))
                for line, coefficients in self.lines.items()}


def _number(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise LayoutCapsError(f"{path}:{number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LayoutCapsError(f"{path}:{number}: {text!r} is not a finite number")
    return value


def read_table(path=TABLE):
    """The model of a layout_caps table; a missing, garbled or incomplete table is a LayoutCapsError."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LayoutCapsError(f"{path}: {error.strerror}, make it with `{COMMAND}`") from None
    ranges, wiring, phase = {}, {}, {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key, rest = words[0], words[1:]
        if key == "range":
            if len(rest) != 3 or rest[0] not in RANGES:
                raise LayoutCapsError(f"{path}:{number}: a range line is 'range NAME LOW HIGH' with NAME one of "
                                      f"{', '.join(RANGES)}")
            if rest[0] in ranges:
                raise LayoutCapsError(f"{path}:{number}: range {rest[0]} is given twice")
            low, high = (_number(path, number, text) for text in rest[1:])
            if not 0 < low < high:
                raise LayoutCapsError(f"{path}:{number}: range {rest[0]} runs from {low:g} to {high:g}")
            ranges[rest[0]] = (low, high)
        elif key == "wiring":
            if len(rest) != 3 or rest[0] not in WIRING:
                raise LayoutCapsError(f"{path}:{number}: a wiring line is 'wiring KIND A B' with KIND one of "
                                      f"{', '.join(WIRING)}")
            if rest[0] in wiring:
                raise LayoutCapsError(f"{path}:{number}: wiring {rest[0]} is given twice")
            wiring[rest[0]] = tuple(_number(path, number, text) * FEMTO for text in rest[1:])
        elif key == "line":
            if len(rest) != 2 + len(VARIABLES) or rest[0] not in PHASE_LINES:
                raise LayoutCapsError(f"{path}:{number}: a line is 'line NAME C0 {' '.join(VARIABLES)}' with NAME "
                                      f"one of {', '.join(PHASE_LINES)}")
            if rest[0] in phase:
                raise LayoutCapsError(f"{path}:{number}: line {rest[0]} is given twice")
            phase[rest[0]] = tuple(_number(path, number, text) * FEMTO for text in rest[1:])
        else:
            raise LayoutCapsError(f"{path}:{number}: unknown line {key!r}")
    missing = ([f"range {name}" for name in RANGES if name not in ranges]
               + [f"wiring {kind}" for kind in WIRING if kind not in wiring]
               + [f"line {name}" for name in PHASE_LINES if name not in phase])
    if missing:
        raise LayoutCapsError(f"{path}: no {', '.join(missing)}")
    return LayoutCaps(path, ranges, wiring, {name: phase[name] for name in PHASE_LINES})


@functools.lru_cache(maxsize=4)
def _cached(path, stamp):
    return read_table(path)


def load_table(path=TABLE):
    path = Path(path)
    try:
        status = path.stat()
    except OSError:
        return read_table(path)
    return _cached(str(path), (status.st_mtime_ns, status.st_size))


def operand_wiring(unit_side, table=TABLE):
    """(least, mean, largest) capacitance in F that the drawn array adds to an operand net, square unit side in um."""
    return load_table(table).operand_wiring(unit_side)


def phase_line_capacitance(unit_w, unit_l, sampling_wn, processing_wn, bottom_w, table=TABLE):
    """{phase line: capacitance in F} of the drawn floorplan, stubs to the driver inputs included.

    Each figure is the line's whole capacitance, to the substrate and to every
    other net, so that C V^2 is the energy to charge it once.
    """
    return load_table(table).phase_lines(unit_w, unit_l, sampling_wn, processing_wn, bottom_w)


# array wiring

def _run(command, what):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    result = subprocess.run([str(item) for item in command], env=environment, capture_output=True, text=True)
    if result.returncode:
        lines = (result.stderr.strip() or result.stdout.strip() or "no output").splitlines()
        raise LayoutCapsError(f"{what}: {lines[-1]}")
    return result.stdout


def draw_array(side, folder):
    """Draws the array at a square unit side into folder/caparray.gds and returns its path."""
    folder = Path(folder).resolve()
    out = folder / f"{CELL}.gds"
    out.unlink(missing_ok=True)
    _run([sys.executable, ARRAY_SCRIPT, "--w", side, "--l", side, "--work", folder / "devices", "--out", out],
         f"caparray at {side:g} um")
    return out


def unit_schematic(side, source, out):
    """Writes the array's schematic with its unit parameters cw and cl set to side, so that LVS matches the drawing."""
    source, out = Path(source), Path(out)
    try:
        text = source.read_text()
    except OSError as error:
        raise LayoutCapsError(f"{source}: {error.strerror}, run `make {SCHEMATIC}`") from None
    header = re.search(rf"^\.subckt {CELL} .*$", text, re.MULTILINE | re.IGNORECASE)
    if not header:
        raise LayoutCapsError(f"{source}: no .subckt {CELL} line")
    line = header.group(0)
    for name in ("cw", "cl"):
        line, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={side:g}", line)
        if count != 1:
            raise LayoutCapsError(f"{source}: the .subckt {CELL} line sets {name} {count} times, expected once")
    out.write_text(text[:header.start()] + line + text[header.end():])
    return out


def extract_array(side, folder, root=ROOT):
    """Draws and extracts the array at a square unit side in folder and returns the extracted netlist's path.

    signoff takes its own configuration here, whose layout and schematic are
    this folder's, so the array at the sizing in build/gds stays as it is.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gds = draw_array(side, folder)
    schematic = unit_schematic(side, Path(root) / SCHEMATIC, folder / f"{CELL}.spice")
    config = folder / "extract.toml"
    config.write_text('include = "signoff/dft4.limits.toml"\n'
                      'name = "layout_caps"\n\n'
                      "[library]\n"
                      f'cells = ["{CELL}"]\n'
                      f'layout = "{gds}"\n'
                      f'schematic = "{schematic}"\n')
    extracted = folder / "extracted"
    (extracted / f"{CELL}.spice").unlink(missing_ok=True)
    try:
        result = subprocess.run(["signoff", "extract", str(config), CELL, "--to", str(extracted),
                                 "--out", str(folder / "signoff")], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise LayoutCapsError("signoff is not on PATH") from None
    netlist = extracted / f"{CELL}.spice"
    if result.returncode or not netlist.is_file():
        lines = (result.stdout.strip() or result.stderr.strip() or "no output").splitlines()
        raise LayoutCapsError(f"signoff extract of the array at {side:g} um: {lines[-1]}")
    return netlist


def wiring_of(netlist):
    """(least, mean, largest) in F over the operands of an extracted array, each its total less its MiMs (nominal)."""
    from diasc.arraycheck import ArrayError, read_extraction

    try:
        array = read_extraction(netlist).matrix("nom")
    except ArrayError as error:
        raise LayoutCapsError(str(error)) from None
    wiring = [array.total(net) - array.mim[net] for net in sorted(array.mim)]
    return min(wiring), sum(wiring) / len(wiring), max(wiring)


def measure_array(side, folder, root=ROOT):
    return wiring_of(extract_array(side, folder, root))


# phase lines

def wiring_gds(gds, out, top=area.TOP):
    """Writes the metal, cuts and labels that the floorplan's top cell draws itself, without its subcells, to out.

    A line then ends at the ports of the cells it drives, and the extraction
    holds nothing but wires.
    """
    import klayout.db as db

    from diasc.drawing import DrawingError, read_layout

    try:
        layout = read_layout(gds, top)
    except DrawingError as error:
        raise LayoutCapsError(str(error)) from None
    wiring = db.Layout()
    wiring.dbu = layout.dbu
    cell = wiring.create_cell(top)
    for layer in WIRING_LAYERS:
        index = layout.find_layer(*layer)
        if index is not None:
            cell.shapes(wiring.layer(*layer)).insert(layout.cell(top).shapes(index))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    wiring.write(str(out))
    return Path(out)


def extract_wiring(gds, folder, top=area.TOP):
    """Extracts a wiring GDS with Magic's sky130A ngspice style and returns the netlist's path."""
    from diasc.drawing import MAGIC_TIMEOUT, DrawingError, magicrc

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}.spice"
    netlist.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(EXTRACT_SCRIPT.format(gds=Path(gds).resolve(), top=top, netlist=netlist))
    log = folder / "extract.log"
    try:
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
        with open(log, "w") as output:
            subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
                           timeout=MAGIC_TIMEOUT)
    except DrawingError as error:
        raise LayoutCapsError(str(error)) from None
    except FileNotFoundError:
        raise LayoutCapsError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LayoutCapsError(f"{gds}: magic ran over {MAGIC_TIMEOUT} s (log {log})") from None

    # Magic exits 0 even when its script fails, so only a fresh netlist counts.
    if not netlist.is_file():
        raise LayoutCapsError(f"{gds}: magic wrote no netlist (log {log})")
    return netlist


def read_wiring(path, top=area.TOP):
    """{net: capacitance in F to every other net and the substrate} of an extracted wiring netlist.

    The netlist must hold one complete .subckt of top with capacitors and
    nothing else.
    """
    from diasc.arraycheck import SCALES

    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise LayoutCapsError(f"{path}: {error.strerror}") from None
    totals = {}
    state = "before"
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        where = f"{path}:{number}"
        if state == "before" and head == ".subckt" and words[1:2] == [top]:
            state = "inside"
        elif state == "inside" and head == ".ends":
            state = "after"
        elif state == "after" and head == ".end":
            continue
        elif state == "inside" and head.startswith("c") and (len(words) == 4 or words[4:] == [FLOATING]):
            match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", words[3].lower())
            value = float(match.group(1)) * SCALES[match.group(2)] if match else math.nan
            if not (math.isfinite(value) and value >= 0):
                raise LayoutCapsError(f"{where}: {words[3]!r} is not a value in F")
            if words[1] == words[2]:
                raise LayoutCapsError(f"{where}: {words[0]} joins {words[1]} to itself")
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + value
        else:
            raise LayoutCapsError(f"{where}: {line.strip()!r} is not a wiring capacitor of .subckt {top}")
    if state != "after":
        raise LayoutCapsError(f"{path}: no complete .subckt {top}")
    return totals


def read_lines(netlist, top=area.TOP):
    """{phase line: F} of an extracted wiring netlist, every phase line present."""
    totals = read_wiring(netlist, top)
    missing = [line for line in PHASE_LINES if line not in totals]
    if missing:
        raise LayoutCapsError(f"{netlist}: no {', '.join(missing)}, so a phase line is missing or joined to another")
    return {line: totals[line] for line in PHASE_LINES}


def measure_lines(gds, folder, top=area.TOP):
    """{phase line: F} of a drawn floorplan, each line's total over every piece that carries its label."""
    wiring = wiring_gds(gds, Path(folder) / "wiring.gds", top)
    return read_lines(extract_wiring(wiring, folder, top), top)


def measure_floorplan(point, folder):
    """({phase line: F}, the floorplan's summary) of the floorplan drawn at point in folder."""
    try:
        summary = area.draw(point, folder)
    except AreaError as error:
        raise LayoutCapsError(str(error)) from None
    return measure_lines(Path(folder) / f"{area.TOP}.gds", Path(folder) / "lines"), summary


# fit

def _linear(columns, values, limit, what):
    basis = numpy.column_stack([numpy.ones(len(values))] + [numpy.asarray(column, float) for column in columns])
    if numpy.linalg.matrix_rank(basis) < basis.shape[1]:
        raise LayoutCapsError(f"the drawn points can't separate the terms of {what}")
    values = numpy.asarray(values, float)
    coefficients, *_ = numpy.linalg.lstsq(basis, values, rcond=None)
    residual = float(numpy.max(numpy.abs(basis @ coefficients - values)))
    if residual > limit:
        raise LayoutCapsError(f"{what} is not linear over the drawn points (off by {residual / FEMTO:.3f} fF)")
    return tuple(float(value) for value in coefficients), residual


def array_sides(low, high):
    return (low, round((low + high) / 2, 1), high)


def fit_wiring(sides, measured):
    """{kind: (A, B)} of A + B side over the arrays measured at sides, and the largest residual."""
    wiring, worst = {}, 0.0
    for number, kind in enumerate(WIRING):
        wiring[kind], residual = _linear([sides], [values[number] for values in measured], WIRING_RESIDUAL,
                                         f"the {kind} wiring per operand")
        worst = max(worst, residual)
    return wiring, worst


def fit_lines(points, measured, summaries):
    """{line: (C0, one slope for each of VARIABLES)} and the largest residual.

    phi1 and phi2 run down the side strips, so they follow the array's
    height and the unit length. smp and bot run along the swgroup band,
    whose width is linear in the sampling and bottom-plate widths, so they
    are fitted to the band's width and carried over to those widths.
    """
    band = [summary["swgroup_strip"] for summary in summaries]
    band_fit, _ = _linear([[point.sampling_wn for point in points], [point.bottom_w for point in points]], band,
                          1e-6, "the swgroup band's width")
    lines, worst = {}, 0.0
    for line in PHASE_LINES:
        values = [found[line] for found in measured]
        slopes = dict.fromkeys(VARIABLES, 0.0)
        if line.startswith("phi"):
            (constant, slopes["unit_l"]), residual = _linear([[point.unit_l for point in points]], values,
                                                             LINE_RESIDUAL, line)
        else:
            (constant, per_um), residual = _linear([band], values, LINE_RESIDUAL, line)
            constant += per_um * band_fit[0]
            slopes["sampling_wn"], slopes["bottom_w"] = per_um * band_fit[1], per_um * band_fit[2]
        lines[line] = (constant, *(slopes[name] for name in VARIABLES))
        worst = max(worst, residual)
    return lines, worst


def drawn_ranges(sides, points):
    """{range name: (low, high)} over the drawn arrays and floorplans."""
    units = [*sides, *(point.unit_w for point in points), *(point.unit_l for point in points)]
    ranges = {"unit": (min(units), max(units))}
    for name in RANGES[1:]:
        values = [getattr(point, name) for point in points]
        ranges[name] = (min(values), max(values))
    return ranges


def fit(work, root=ROOT):
    """Draws and measures the range's arrays and floorplans; returns (table text, model)."""
    work = Path(work).resolve()
    low, high = area.read_model().ranges["unit"]
    sides = array_sides(low, high)
    measured = []
    for side in sides:
        measured.append(measure_array(side, work / f"array_{side:g}", root))
        print(f"array at {side:g} um: wiring per operand " + ", ".join(
            f"{kind} {value / FEMTO:.3f}" for kind, value in zip(WIRING, measured[-1])) + " fF", flush=True)
    wiring, wiring_residual = fit_wiring(sides, measured)

    points = area.fit_points(low)
    lines_measured, summaries = [], []
    for number, point in enumerate(points, 1):
        found, summary = measure_floorplan(point, work / f"floorplan{number}")
        lines_measured.append(found)
        summaries.append(summary)
        print(f"floorplan at {point}: " + ", ".join(f"{name} {value / FEMTO:.2f}" for name, value in found.items())
              + " fF", flush=True)
    lines, line_residual = fit_lines(points, lines_measured, summaries)
    drawn = drawn_ranges(sides, points)
    model = LayoutCaps(TABLE, drawn, wiring, lines)

    text = [f"# generated by `{COMMAND}`, do not edit by hand",
            "# wiring KIND A B: least, mean and largest over the operands of the capacitance that the drawn",
            "#   capacitor array (blocks/dft4/layout/caparray.py) adds to an operand net, A + B unit side in fF;",
            "#   extracted by Magic through signoff, the net's total less its MiMs at nominal passives",
            "# line NAME C0 S1 S2 S3 S4 S5: total capacitance of a phase line of the floorplan skeleton",
            "#   (blocks/dft4/layout/floorplan.py) with its stubs, to the substrate and to every other net,",
            "#   C0 + S1 unit_w + S2 unit_l + S3 sampling_wn + S4 processing_wn + S5 bottom_w in fF;",
            "#   extracted by Magic (sky130A, ngspice style) from the skeleton's own wiring without its cells",
            f"# the wiring fit misses a drawn array by {wiring_residual / FEMTO:.3f} fF at most, the line fit a "
            f"drawn floorplan by {line_residual / FEMTO:.3f} fF"]
    for side, values in zip(sides, measured):
        text.append(f"# array drawn at {side:g} um: " + ", ".join(
            f"{kind} {value / FEMTO:.3f}" for kind, value in zip(WIRING, values)) + " fF")
    for point, found in zip(points, lines_measured):
        text.append(f"# floorplan drawn at {point}:")
        text.append("#   " + " ".join(f"{name} {value / FEMTO:.2f}" for name, value in found.items()) + " fF")
    for name in RANGES:
        text.append(f"range {name} {drawn[name][0]:g} {drawn[name][1]:g}")
    for kind in WIRING:
        text.append(f"wiring {kind} " + " ".join(f"{value / FEMTO:.6g}" for value in wiring[kind]))
    for line in PHASE_LINES:
        text.append(f"line {line} " + " ".join(f"{value / FEMTO:.6g}" for value in lines[line]))
    return "\n".join(text) + "\n", model


# command

def report(table=TABLE):
    """Lines of the wiring at the ends of the range and at the sizing's unit, and of the phase lines at the sizing."""
    from diasc.block import load_block
    from diasc.sizing import load_sizing

    block = load_block(area.DESCRIPTION, ROOT)
    sizing = load_sizing(area.SIZING, block.name)
    model = load_table(table)
    low, high = model.ranges["unit"]
    lines = [f"from {model.path}", "wiring per operand (fF):",
             f"  {'unit (um)':<10} {'least':>8} {'mean':>8} {'largest':>8}"]
    for side in sorted({low, sizing.unit_width, high}):
        values = model.operand_wiring(side)
        lines.append(f"  {side:<10g} " + " ".join(f"{value / FEMTO:8.2f}" for value in values))

    switches = sizing.switches
    point = Point(sizing.unit_width, sizing.unit_length, switches["sampling"]["wn"], switches["processing"]["wn"],
                  switches["bottom"]["w"])
    found = model.phase_lines(point.unit_w, point.unit_l, point.sampling_wn, point.processing_wn, point.bottom_w)
    corner = block.corner("ff")
    vdd = corner.vdd
    lines += ["", f"phase lines at the sizing, {point}; C V^2 once a frame at {corner.name} ({vdd:g} V):",
              f"  {'line':<6} {'C (fF)':>8} {'E (fJ)':>8}"]
    for name, value in found.items():
        lines.append(f"  {name:<6} {value / FEMTO:8.2f} {value * vdd * vdd / FEMTO:8.2f}")
    total = sum(found.values())
    lines.append(f"  {'total':<6} {total / FEMTO:8.2f} {total * vdd * vdd / FEMTO:8.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m diasc.layout_caps",
                                     description="array wiring and phase-line capacitance from the drawn layout")
    parser.add_argument("command", choices=("fit", "report"),
                        help="fit: draw and extract over the range and write the table; report: the figures")
    parser.add_argument("--work", default=str(WORK), help="folder for the drawings and extractions")
    args = parser.parse_args(argv)
    from diasc.block import DescriptionError
    try:
        if args.command == "fit":
            text, _ = fit(args.work)
            TABLE.write_text(text)
            print(text, end="")
            print(f"wrote {TABLE}")
        else:
            print("\n".join(report()))
    except (LayoutCapsError, AreaError, DescriptionError) as error:
        print(f"layout_caps: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

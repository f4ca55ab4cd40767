import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import yaml

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size and pad size on the metal below and above
VIAS = {
    1: ("via1", 0.15, 0.32, 0.40),
    2: ("via2", 0.20, 0.40, 0.50),
    3: ("via3", 0.20, 0.50, 0.50),
}

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Transistor turns every device a quarter, so a side named here is the
# generator's side after that turn.
GATE_SIDES = {"left": {"topc": 1, "botc": 0}, "right": {"topc": 0, "botc": 1}}
RING_SIDES = {"bottom": "viagl", "top": "viagr", "left": "viagt", "right": "viagb"}

# device pairs
PAIR_GAP = 0.1
BAR_WIDTH = 0.23
BAR_SPACE = 0.15
IMPLANT_OVERLAP = 0.1
# half the 0.27 um tap spacing, kept round every ring so that abutted cells pass
TAP_MARGIN = 0.135

DEVICE_SCRIPT = Path(__file__).resolve().parent.parent / "blocks" / "dft4" / "mag" / "devices.tcl"
MAGIC_TIMEOUT = 300


class DrawingError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def box_size(center_x, center_y, width, height):
    return db.DBox(center_x - width / 2, center_y - height / 2,
                   center_x + width / 2, center_y + height / 2)


def cell_boxes(layout, cell, name, trans=db.DCplxTrans()):
    layer = layout.layer(*LAYERS[name])
    return [trans * shape.dbox for shape in cell.shapes(layer).each()]


def merged(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def shapes(self, name):
        return self.cell.shapes(self.layout.layer(*LAYERS[name]))

    def box(self, name, left, bottom, right, top):
        self.shapes(name).insert(db.DBox(snap(min(left, right)), snap(min(bottom, top)),
                                         snap(max(left, right)), snap(max(bottom, top))))

    def rect(self, name, rect):
        self.box(name, rect.left, rect.bottom, rect.right, rect.top)

    def stack(self, x, y, lower, upper):
        for level in range(lower, upper):
            cut, size, below, above = VIAS[level]
            self.rect(f"met{level}", box_size(x, y, below, below))
            self.rect(cut, box_size(x, y, size, size))
            self.rect(f"met{level + 1}", box_size(x, y, above, above))

    def label(self, name, text, x, y):
        layer = self.layout.layer(*LABELS[name])
        self.cell.shapes(layer).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def label_box(self, name, text, box):
        self.label(name, text, box.center().x, box.center().y)

    def line(self, name, x1, y1, x2, y2, width):
        self.box(name, min(x1, x2) - width / 2, min(y1, y2) - width / 2,
                 max(x1, x2) + width / 2, max(y1, y2) + width / 2)

    def route(self, name, points, width):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.line(name, x1, y1, x2, y2, width)

    def place(self, device):
        self.cell.insert(db.DCellInstArray(device.cell.cell_index(), device.trans))
        return device

    # a supply rail across the cell, from a ring's metal out to the cell's edge
    def rail(self, name, left, right, ring, edge, width=0.0):
        if edge < ring.center().y:
            inner = ring.top
            outer = min(edge, inner - width)
        else:
            inner = ring.bottom
            outer = max(edge, inner + width)
        box = db.DBox(left, min(inner, outer), right, max(inner, outer))
        self.rect(name, box)
        return box


def check_size(cell, key, drawn, wanted):
    if abs(drawn - wanted) > GRID / 2:
        raise DrawingError(f"{cell} is drawn with {key} {drawn:.3f} um, the sizing asks for {wanted}")


# sizing files

def read_sizes(path):
    try:
        with open(path) as handle:
            sizes = yaml.safe_load(handle)
    except OSError as error:
        raise DrawingError(f"{path}: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise DrawingError(f"{path}: not YAML ({str(error).splitlines()[0]})") from None
    if not isinstance(sizes, dict):
        raise DrawingError(f"{path}: holds no mapping of sizes")
    return sizes


def size(sizes, path, key):
    value = sizes
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise DrawingError(f"{path}: no key {key}")
        value = value[part]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise DrawingError(f"{path}: {key} is {value!r}, not a size in um")
    return float(value)


def switch_sizes(path, group):
    sizes = read_sizes(path)
    return {key: size(sizes, path, f"switches.{group}.{key}") for key in ("wn", "wp", "l")}


# device cells from Magic's generators

class Device:
    def __init__(self, name, generator, parameters):
        self.name = name
        self.generator = generator
        self.parameters = parameters

    def line(self):
        values = " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}"
                          for key, value in self.parameters.items())
        return f"{self.name} {self.generator} {values}"


def mosfet(name, kind, w, l, gate="left", ring="bottom"):
    generator = {"n": NFET, "p": PFET}[kind]
    parameters = {"w": float(w), "l": float(l), **GATE_SIDES[gate], RING_SIDES[ring]: 100}
    return Device(name, generator, parameters)


def mim(name, w, l):
    return Device(name, MIM, {"w": float(w), "l": float(l)})


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrawingError("PDK_ROOT is not set, so Magic's sky130A setup can't be found")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise DrawingError(f"{path}: no such file")
    return path


def generate(devices, gds, top="devices"):
    """Draws the devices with Magic into gds and returns the layout read from it."""
    gds = Path(gds)
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise DrawingError(f"{gds}: a device name is given twice in {names}")
    gds.parent.mkdir(parents=True, exist_ok=True)
    listing = gds.with_suffix(".txt")
    log = gds.with_suffix(".log")
    listing.write_text("".join(device.line() + "\n" for device in devices))
    gds.unlink(missing_ok=True)

    environment = dict(os.environ, DEVICE_LIST=str(listing.resolve()),
                       DEVICE_GDS=str(gds.resolve()), DEVICE_TOP=top)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(DEVICE_SCRIPT)]
    # magic runs in the GDS's folder, so that whatever it leaves behind stays under build/
    try:
        with open(log, "w") as output:
            subprocess.run(command, cwd=gds.parent, env=environment, stdin=subprocess.DEVNULL,
                           stdout=output, stderr=subprocess.STDOUT, timeout=MAGIC_TIMEOUT)
    except FileNotFoundError:
        raise DrawingError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DrawingError(f"{gds}: magic ran over {MAGIC_TIMEOUT} s on {listing} (log {log})") from None

    # Magic exits 0 even when its script fails, so only a fresh file counts.
    if not gds.is_file() or gds.stat().st_size == 0:
        raise DrawingError(f"{gds}: magic wrote no GDS from {listing} (log {log})")
    layout = db.Layout()
    layout.read(str(gds))
    for name in names:
        if not layout.has_cell(name):
            raise DrawingError(f"{gds}: magic drew no cell {name} (log {log})")
    return layout


def measure_mosfets(layout, cell):
    """Kind, width and length of every gate in a cell, measured on the flattened layers."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    wells = region("nwell")
    gates = (region("poly") & region("diff")).merged()
    devices = []
    for polygon in gates.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        kind = "p" if wells.interacting(db.Region(polygon)).count() else "n"
        devices.append({"kind": kind, "w": round(max(box.width(), box.height()), 3),
                        "l": round(min(box.width(), box.height()), 3)})
    return sorted(devices, key=lambda device: (device["kind"], device["w"]))


def finish(layout, top, out, container="devices"):
    """Drops the generators' container and boundaries, draws one boundary and writes top."""
    if layout.has_cell(container):
        layout.delete_cell(layout.cell(container).cell_index())
    boundary = layout.layer(*LAYERS["boundary"])
    for cell in layout.each_cell():
        cell.shapes(boundary).clear()
    frame = top.dbbox()
    top.shapes(boundary).insert(frame)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    top.write(str(out))
    return frame


# placed devices

class Capacitor:
    def __init__(self, layout, cell):
        self.cell = cell
        self.plate = cell_boxes(layout, cell, "met3")[0]
        self.capm = cell_boxes(layout, cell, "capm")[0]
        metal = cell_boxes(layout, cell, "met4")
        self.top = next(m for m in metal if m.overlaps(self.capm))
        self.strip = next(m for m in metal if not m.overlaps(self.capm))
        self.metal = self.top + self.strip


# a generated mosfet turned by 90 degrees, gate along x
class Transistor:
    def __init__(self, layout, cell, left, center_y, edge="frame"):
        turn = db.DCplxTrans(1, 90, False, 0, 0)
        frame = turn * cell.dbbox()
        diff = cell_boxes(layout, cell, "diff", turn)[0]
        reference = {"frame": frame.left, "diff": diff.left}[edge]
        self.trans = db.DCplxTrans(1, 90, False, snap(left - reference),
                                   snap(center_y - diff.center().y))
        self.cell = cell
        self.frame = self.trans * cell.dbbox()
        self.diff = cell_boxes(layout, cell, "diff", self.trans)[0]
        poly = cell_boxes(layout, cell, "poly", self.trans)
        self.width = self.diff.width()
        self.length = next(p for p in poly if p.overlaps(self.diff)).height()
        metal = cell_boxes(layout, cell, "met1", self.trans)
        strips = sorted((m for m in metal if m.overlaps(self.diff)), key=lambda m: m.center().y)
        self.bottom_strip, self.top_strip = strips
        self.gate = next(m for m in metal if m not in strips
                         and any(m.overlaps(p) for p in poly))
        self.ring = next(m for m in metal if m not in strips and m != self.gate)
        self.tap = merged(cell_boxes(layout, cell, "tap", self.trans))
        self.nwell = merged(cell_boxes(layout, cell, "nwell", self.trans))
        self.nsdm = merged(cell_boxes(layout, cell, "nsdm", self.trans))
        self.psdm = merged(cell_boxes(layout, cell, "psdm", self.trans))
        self.outline = self.frame + self.tap.enlarged(TAP_MARGIN, TAP_MARGIN)

    def gate_via(self):
        half = VIAS[1][2] / 2
        if self.gate.center().x > self.diff.center().x:
            return self.gate.left + half, self.gate.center().y
        return self.gate.right - half, self.gate.center().y


# An nfet under a pfet, diffusions flush on the left. The devices should be
# drawn with mosfet(..., gate="left") and the ring metal facing away from the
# other device (nfet "bottom", pfet "top").
class Pair:
    def __init__(self, draw, nfet, pfet, left, bottom, gap=PAIR_GAP):
        layout = draw.layout
        probes = [Transistor(layout, cell, 0, 0, edge="diff") for cell in (nfet, pfet)]
        diff_left = left - min(probe.outline.left for probe in probes)
        nfet_y = bottom - probes[0].outline.bottom
        pfet_y = nfet_y + probes[0].outline.top + gap - probes[1].outline.bottom
        self.draw = draw
        self.nfet = draw.place(Transistor(layout, nfet, diff_left, nfet_y, edge="diff"))
        self.pfet = draw.place(Transistor(layout, pfet, diff_left, pfet_y, edge="diff"))
        self.frame = self.nfet.outline + self.pfet.outline
        self.middle_y = snap((self.nfet.outline.top + self.pfet.outline.bottom) / 2)
        self.vss = self.nfet.ring
        self.vdd = self.pfet.ring

    def strip_bar(self, left, lower, upper):
        box = db.DBox(left, lower.bottom, left + BAR_WIDTH, upper.top)
        self.draw.rect("met1", box)
        return box

    def stub(self, strip, ring):
        x = strip.center().x
        self.draw.box("met1", x - BAR_WIDTH / 2, strip.center().y, x + BAR_WIDTH / 2, ring.center().y)

    # a bar joining the pfet's well over the whole width given
    def well(self, left, right):
        well = self.pfet.nwell
        self.draw.box("nwell", left, well.bottom, right, well.top)

    # Carry the well and the ring implants out to the cell's sides and rail
    # edges. Neighbours in a row, or in a row mirrored onto this one, then merge
    # them instead of breaking the 0.38 um spacing between ring implants.
    def fill_edges(self, left, right):
        self.well(left, right)
        nsdm = self.pfet.nsdm
        psdm = self.nfet.psdm
        for name, ring, lower, upper in (("nsdm", nsdm, nsdm.bottom, self.frame.top),
                                         ("psdm", psdm, self.frame.bottom, psdm.top)):
            self.draw.box(name, left, lower, ring.left + IMPLANT_OVERLAP, upper)
            self.draw.box(name, ring.right - IMPLANT_OVERLAP, lower, right, upper)
        self.draw.box("nsdm", left, nsdm.top - IMPLANT_OVERLAP, right, self.frame.top)
        self.draw.box("psdm", left, self.frame.bottom, right, psdm.bottom + IMPLANT_OVERLAP)


# CMOS transmission gate: a joins the facing strips on the left, b the outer
# strips through a bar right of both diffusions, phi and phib are the gate pads.
class TransmissionGate(Pair):
    def __init__(self, draw, nfet, pfet, left, bottom, gap=PAIR_GAP):
        super().__init__(draw, nfet, pfet, left, bottom, gap)
        nfet, pfet = self.nfet, self.pfet
        self.a = self.strip_bar(max(nfet.diff.left, pfet.diff.left), nfet.top_strip, pfet.bottom_strip)

        bar_left = max(nfet.diff.right, pfet.diff.right) + BAR_SPACE
        for strip in (nfet.bottom_strip, pfet.top_strip):
            draw.box("met1", strip.right, strip.bottom, bar_left, strip.top)
        self.b = self.strip_bar(bar_left, nfet.bottom_strip, pfet.top_strip)
        self.phi = nfet.gate
        self.phib = pfet.gate


# CMOS inverter: the gate pads are joined on the left and the facing strips on
# the right, the outer strips go to the rings.
class Inverter(Pair):
    def __init__(self, draw, nfet, pfet, left, bottom, gap=PAIR_GAP):
        super().__init__(draw, nfet, pfet, left, bottom, gap)
        nfet, pfet = self.nfet, self.pfet
        gates = nfet.gate + pfet.gate
        self.input = db.DBox(gates.left, nfet.gate.center().y, gates.right, pfet.gate.center().y)
        draw.rect("met1", self.input)
        right = min(nfet.diff.right, pfet.diff.right)
        self.output = self.strip_bar(right - BAR_WIDTH, nfet.top_strip, pfet.bottom_strip)
        self.stub(nfet.bottom_strip, nfet.ring)
        self.stub(pfet.top_strip, pfet.ring)


# A lone nfet in the nfet row of a strip, its outline's lower-left at (left,
# bottom) as Pair places its nfet, so that its ring lines up with the pairs'
# vss rings. The pfet row above it stays free for wiring.
class LoneNfet:
    def __init__(self, draw, nfet, left, bottom):
        probe = Transistor(draw.layout, nfet, 0, 0, edge="diff")
        self.draw = draw
        self.nfet = draw.place(Transistor(draw.layout, nfet, left - probe.outline.left,
                                          bottom - probe.outline.bottom, edge="diff"))
        self.frame = self.nfet.outline
        self.vss = self.nfet.ring

    # the source strip tied to the ring over its whole width
    def tie_source(self):
        strip = self.nfet.bottom_strip
        self.draw.box("met1", strip.left, strip.top, strip.right, self.vss.center().y)

    # Carry a neighbouring pair's well and pfet ring implant over the free row
    # and the ring implant out to the sides, as Pair.fill_edges does.
    def fill_edges(self, pair, left, right):
        draw = self.draw
        well = pair.pfet.nwell
        draw.box("nwell", left, well.bottom, right, well.top)
        draw.box("nsdm", left, pair.pfet.nsdm.bottom, right, pair.frame.top)
        psdm = self.nfet.psdm
        draw.box("psdm", left, self.frame.bottom, psdm.left + IMPLANT_OVERLAP, psdm.top)
        draw.box("psdm", psdm.right - IMPLANT_OVERLAP, self.frame.bottom, right, psdm.top)
        draw.box("psdm", left, self.frame.bottom, right, psdm.bottom + IMPLANT_OVERLAP)


# the labels of a cell, as [(text, metal, x, y)]
def cell_labels(layout, cell):
    found = []
    for name, layer in LABELS.items():
        for shape in cell.shapes(layout.layer(*layer)).each(db.Shapes.STexts):
            text = shape.dtext
            found.append((text.string, name, text.x, text.y))
    return found


def read_layout(path, name):
    """The layout of a GDS that holds a cell called name."""
    source = db.Layout()
    try:
        source.read(str(path))
    except RuntimeError as error:
        raise DrawingError(f"{path}: {str(error).splitlines()[0]}") from None
    if not source.has_cell(name):
        raise DrawingError(f"{path}: no cell {name}")
    return source


# a finished cell from another GDS, copied with its subcells into layout
def read_cell(layout, path, name):
    source = read_layout(path, name)
    if layout.has_cell(name):
        raise DrawingError(f"{path}: the layout already holds a cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


# strip cells

# Signals stop half a metal 1 space short of the sides, so that abutted cells
# join their rails and nothing else.
EDGE_INSET = 0.07
LINE_WIDTH = BAR_WIDTH


def strip_pair(cell, kind, sizes, work):
    """A strip cell's nfet under its pfet, drawn at sizes and placed as kind (Inverter or TransmissionGate).

    Returns (layout, top cell, Drawing, pair), the pair's sizes held to sizes
    and its wells and implants carried to the cell's edges.
    """
    devices = [mosfet(f"{cell}_nfet", "n", sizes["wn"], sizes["l"], gate="left", ring="bottom"),
               mosfet(f"{cell}_pfet", "p", sizes["wp"], sizes["l"], gate="left", ring="top")]
    layout = generate(devices, work / "devices.gds")
    top = layout.create_cell(cell)
    draw = Drawing(layout, top)
    pair = kind(draw, layout.cell(f"{cell}_nfet"), layout.cell(f"{cell}_pfet"), 0, 0)
    for device, key in ((pair.nfet, "wn"), (pair.pfet, "wp")):
        check_size(device.cell.name, "w", device.width, sizes[key])
        check_size(device.cell.name, "l", device.length, sizes["l"])
    pair.fill_edges(pair.frame.left, pair.frame.right)
    return layout, top, draw, pair


def strip_sides(frame):
    """The x of a signal line's end on the left and the right side of a strip cell."""
    return frame.left + EDGE_INSET + LINE_WIDTH / 2, frame.right - EDGE_INSET - LINE_WIDTH / 2


def strip_rails(draw, frame, vss_ring, vdd_ring):
    """vss along the bottom edge and vdd along the top edge, metal 1 across the cell; returns (vss, vdd)."""
    return (draw.rail("met1", frame.left, frame.right, vss_ring, frame.bottom),
            draw.rail("met1", frame.left, frame.right, vdd_ring, frame.top))


# switch cell scripts

def switch_arguments(cell, group):
    return switch_options(switch_parser(cell, group).parse_args(), cell, group)


# the options of switch_arguments, for a script that adds its own before parsing
def switch_parser(cell, group):
    parser = argparse.ArgumentParser(description=f"draws the {cell} cell")
    parser.add_argument("--sizing", help=f"sizing file, whose switches.{group} gives the widths")
    parser.add_argument("--wn", type=float, help="nfet width in um, over the sizing's")
    parser.add_argument("--wp", type=float, help="pfet width in um, over the sizing's")
    parser.add_argument("--l", type=float, help="length in um, over the sizing's")
    parser.add_argument("--out", required=True, help="GDS to write")
    parser.add_argument("--work", help=f"folder for the device cells (default build/{cell})")
    return parser


def switch_options(args, cell, group):
    sizes = switch_sizes(args.sizing, group) if args.sizing else {}
    for key in ("wn", "wp", "l"):
        if getattr(args, key) is not None:
            sizes[key] = getattr(args, key)
        elif key not in sizes:
            raise DrawingError(f"{cell}: no {key}, give --sizing or --{key}")
    args.sizes = sizes
    args.work = Path(args.work or Path("build") / cell)
    return args


def run(main):
    try:
        main()
    except DrawingError as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        raise SystemExit(1)

#!/usr/bin/env python3
import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from diasc.drawing import (GRID, LINE_WIDTH, VIAS, Drawing, DrawingError, LAYERS, cell_labels, finish, read_cell,
                           read_sizes, run, size, snap, switch_sizes)
from diasc.flowgraph import dft4
from diasc.placement import bottom_nets, share_groups

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]

# Every channel track is a 0.3 um metal 3 or metal 4 run with 0.6 um to the
# next, which keeps unshielded operand runs apart. Phase and input lines use
# the same pitch.
TRACK_WIDTH = 0.3
TRACK_SPACE = 0.6
PITCH = TRACK_WIDTH + TRACK_SPACE
# capm.11 keeps unrelated metal 3 1.34 um from a MiM
CAP_TO_METAL3 = 1.34
SLACK = 0.05
RING_WIDTH = 1.2
RING_SPACE = 0.6
RING_CLEARANCE = 1.0
RESERVED = (236, 0)
PFET_RATIO = 2.0

WIRES = ("ip", "in", "qp", "qn")
SAMPLES = 4
ROWS_PER_CLUSTER = 4
# the swgroups of these samples take their operands from the array's left edge
LEFT_SAMPLES = (0, 1)
# A via on a driver's input sits flush with the end of its line, so that its
# pad keeps the metal 1 space to the neighbouring cell.
FLUSH = VIAS[1][2] / 2 - LINE_WIDTH / 2
STUB_WIDTH = LINE_WIDTH


def arguments():
    parser = argparse.ArgumentParser(description="draws the dft4 floorplan skeleton")
    parser.add_argument("--sizing", required=True, help="sizing file, whose unit and switches give the sizes")
    parser.add_argument("--w", type=float, help="unit width in um, over the sizing's")
    parser.add_argument("--l", type=float, help="unit length in um, over the sizing's")
    parser.add_argument("--sampling-wn", type=float, help="sampling nfet width in um, pfet twice as wide")
    parser.add_argument("--processing-wn", type=float, help="processing nfet width in um, pfet twice as wide")
    parser.add_argument("--bottom-w", type=float, help="bottom-plate nfet width in um")
    parser.add_argument("--work", default="build/floorplan", help="folder for the drawn cells")
    parser.add_argument("--out", required=True, help="GDS to write, with a summary beside it as .json")
    args = parser.parse_args()
    for option in ("w", "l", "sampling_wn", "processing_wn", "bottom_w"):
        value = getattr(args, option)
        if value is not None and not value > 0:
            raise DrawingError(f"--{option.replace('_', '-')} is {value}, not a size in um")
    args.work = Path(args.work).resolve()
    args.out = Path(args.out)
    return args


def point_sizes(args):
    sizes = read_sizes(args.sizing)
    unit = {key: size(sizes, args.sizing, f"unit_capacitor.{key}") for key in ("w", "l")}
    bottom = {key: size(sizes, args.sizing, f"switches.bottom.{key}") for key in ("w", "l")}
    switches = {group: switch_sizes(args.sizing, group) for group in ("sampling", "processing", "driver")}
    for key in ("w", "l"):
        if getattr(args, key) is not None:
            unit[key] = getattr(args, key)
    for group in ("sampling", "processing"):
        width = getattr(args, f"{group}_wn")
        if width is not None:
            switches[group].update(wn=width, wp=PFET_RATIO * width)
    if args.bottom_w is not None:
        bottom["w"] = args.bottom_w
    return unit, switches, bottom


def draw_cell(script, options, work):
    out = work / f"{script}.gds"
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    command = [sys.executable, str(HERE / f"{script}.py"), *[str(item) for item in options],
               "--work", str(work / script), "--out", str(out)]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    if result.returncode:
        lines = (result.stderr.strip() or result.stdout.strip() or "no output").splitlines()
        raise DrawingError(f"{script}.py failed: {lines[-1]}")
    return out


def switch_options(sizes):
    return ["--wn", sizes["wn"], "--wp", sizes["wp"], "--l", sizes["l"]]


# a placed cell: its frame after the turn, lower-left at (x, y)
def orient(cell, x, y, flip_x=False, flip_y=False):
    turn = {(False, False): db.DCplxTrans(), (False, True): db.DCplxTrans(1, 0, True, 0, 0),
            (True, False): db.DCplxTrans(1, 180, True, 0, 0), (True, True): db.DCplxTrans(1, 180, False, 0, 0)}
    trans = turn[(flip_x, flip_y)]
    frame = trans * cell.dbbox()
    return db.DCplxTrans(snap(x - frame.left), snap(y - frame.bottom)) * trans


def ports(layout, cell):
    found = {}
    for text, metal, x, y in cell_labels(layout, cell):
        found[text] = (metal, db.DPoint(x, y))
    return found


def density(spans):
    """The most spans that cover one point, spans as (low, high); touching spans count as overlapping."""
    events = sorted([(low, 0) for low, _ in spans] + [(high, 1) for _, high in spans])
    most = count = 0
    for _, kind in events:
        count += 1 if kind == 0 else -1
        most = max(most, count)
    return most


def merged_spans(ends):
    """{net: (low, high)} from {net: [coordinate, ...]}."""
    return {net: (min(values), max(values)) for net, values in ends.items()}


def channel_width(tracks):
    return snap(tracks * PITCH + TRACK_SPACE)


def band_height(lines):
    return snap(lines * PITCH + TRACK_SPACE)


def line_offset(index):
    return TRACK_SPACE + TRACK_WIDTH / 2 + index * PITCH


def keepout(margin):
    """Room between the array's edge and a channel's metal 3, from the MiMs' margin to that edge."""
    return max(0.0, math.ceil((CAP_TO_METAL3 + SLACK - margin) / GRID - 1e-6) * GRID)


def area(box):
    return box.width() * box.height()


def main():
    args = arguments()
    unit, switches, bottom = point_sizes(args)
    args.work.mkdir(parents=True, exist_ok=True)

    # the array and the switch cells at the point's sizes
    gds = {
        "caparray": draw_cell("caparray", ["--w", unit["w"], "--l", unit["l"]], args.work),
        "driver": draw_cell("driver", switch_options(switches["driver"]), args.work),
        "tgate": draw_cell("tgate", switch_options(switches["processing"]), args.work),
        "swgroup": draw_cell("swgroup", switch_options(switches["sampling"])
                             + ["--wb", bottom["w"], "--lb", bottom["l"]], args.work),
    }
    layout = db.Layout()
    cells = {name: read_cell(layout, path, name) for name, path in gds.items()}
    top = layout.create_cell("dft4_floorplan")
    draw = Drawing(layout, top)
    reserved = layout.layer(*RESERVED)
    frames = {name: cell.dbbox() for name, cell in cells.items()}
    heights = {round(frames[name].height(), 3) for name in ("driver", "tgate", "swgroup")}
    if len(heights) != 1:
        raise DrawingError(f"the switch cells differ in height ({sorted(heights)} um) and can't share rows")
    row_height = heights.pop()
    cell_ports = {name: ports(layout, cells[name]) for name in ("driver", "tgate", "swgroup")}

    # the array at the origin, its nets read from its labels
    top.insert(db.DCellInstArray(cells["caparray"].cell_index(), db.DCplxTrans()))
    array = frames["caparray"]
    capm = db.Region(cells["caparray"].begin_shapes_rec(layout.layer(*LAYERS["capm"]))).bbox()
    capm = capm.to_dtype(layout.dbu)
    keep = {"left": keepout(capm.left - array.left), "right": keepout(array.right - capm.right),
            "bottom": keepout(capm.bottom - array.bottom)}
    trunks = {"left": {}, "right": {}}
    exits = {}
    for text, metal, x, y in cell_labels(layout, cells["caparray"]):
        if metal == "met4":
            trunks["left" if x < array.center().x else "right"][text] = y
        elif metal == "met1" and y < array.bottom + 1.0:
            exits[text] = x

    graph = dft4()
    groups = share_groups(graph)
    bottoms = bottom_nets(graph)
    operands = sorted(bottoms)
    for side in ("left", "right"):
        missing = [net for net in operands if net not in trunks[side]]
        if missing:
            raise DrawingError(f"{gds['caparray']}: no trunk of {', '.join(missing)} at the {side} edge")
    missing = sorted(set(bottoms.values()) - set(exits))
    if missing:
        raise DrawingError(f"{gds['caparray']}: no bottom-plate net {', '.join(missing)} at the bottom edge")

    # processing T-gates: phi1 on the left, phi2 on the right, four rows level with each cluster
    cluster_of = {net: number for number, members in enumerate(groups) for net in members}
    gates = {"left": {}, "right": {}}
    for switch in graph.switches():
        if switch.kind == "processing":
            side = {"phi1": "left", "phi2": "right"}[switch.phase]
            gates[side].setdefault(cluster_of[switch.nets[0]], []).append(switch)
    for side, by_cluster in gates.items():
        for cluster, switches_here in by_cluster.items():
            if len(switches_here) != ROWS_PER_CLUSTER:
                raise DrawingError(f"cluster {cluster} has {len(switches_here)} T-gates on the {side}, "
                                   f"and {ROWS_PER_CLUSTER} rows are drawn")

    rows = {"left": [], "right": []}
    for side in ("left", "right"):
        for cluster, members in enumerate(groups):
            center = sum(trunks[side][net] for net in members) / len(members)
            for index, switch in enumerate(gates[side][cluster]):
                bottom_y = snap(center - ROWS_PER_CLUSTER / 2 * row_height + index * row_height)
                rows[side].append({"switch": switch, "y": bottom_y, "flip_y": index % 2 == 1})

    def port_y(name, port, row):
        trans = orient(cells[name], 0, row["y"], flip_y=row["flip_y"])
        return (trans * cell_ports[name][port][1]).y

    # side channels: the operands of the swgroups on that side run down to the
    # bottom channel, and every T-gate net jogs from its trunk to its row
    channel_floor = snap(array.bottom - keep["bottom"])
    swgroups = []
    for sample in range(SAMPLES):
        for wire in WIRES:
            net = f"bot{sample}_{wire}"
            pair = sorted(operand for operand, bottom_net in bottoms.items() if bottom_net == net)
            swgroups.append({"bottom": net, "operands": pair, "wire": wire, "sample": sample,
                             "left": sample in LEFT_SAMPLES})
    widths = {}
    for side in ("left", "right"):
        ends = {}
        for group in swgroups:
            if group["left"] == (side == "left"):
                for net in group["operands"]:
                    ends.setdefault(net, []).extend([trunks[side][net], channel_floor])
        for row in rows[side]:
            for net, port in zip(row["switch"].nets, ("a", "b")):
                ends.setdefault(net, []).extend([trunks[side][net], port_y("tgate", port, row)])
        widths[side] = density(merged_spans(ends).values())

    # the side bands, from the array outwards: keepout, channel, T-gate, driver, phase line
    driver_width = frames["driver"].width()
    tgate_width = frames["tgate"].width()
    strip_width = driver_width + tgate_width
    side_band = band_height(1)
    column = {}
    for side, sign in (("left", -1), ("right", 1)):
        edge = array.left if side == "left" else array.right
        channel_inner = edge + sign * keep[side]
        channel_outer = snap(channel_inner + sign * channel_width(widths[side]))
        strip_outer = snap(channel_outer + sign * strip_width)
        line_outer = snap(strip_outer + sign * side_band)
        column[side] = {"edge": edge, "channel": channel_outer, "strip": strip_outer, "line": line_outer}
    core = db.DBox(column["left"]["line"], array.bottom, column["right"]["line"], array.top)
    for side in ("left", "right"):
        for row in rows[side]:
            core += db.DBox(core.left, row["y"], core.right, row["y"] + row_height)

    # Swgroup band: a row per wire and a column per sample, centered under the
    # core. Every column is turned so that the swgroup's array ports face the
    # left, which keeps the bottom channel to 20 tracks over the whole range.
    swgroup_width = frames["swgroup"].width()
    group_pitch = 2 * driver_width + swgroup_width
    band_width = SAMPLES * group_pitch
    band_left = snap(core.center().x - band_width / 2)

    def group_cells(group, y=0.0, flip_y=False):
        """{cell: transformation} of a column's swgroup and its two drivers."""
        x = band_left + group["sample"] * group_pitch
        return {"swgroup": orient(cells["swgroup"], x, y, True, flip_y),
                "driver b": orient(cells["driver"], x + swgroup_width, y, True, flip_y),
                "driver a": orient(cells["driver"], x + swgroup_width + driver_width, y, True, flip_y)}

    # bottom channel: the side channels' operands turn in along it, and every
    # bottom-plate net runs from its exit to its swgroup
    floor_left = column["left"]["channel"]
    floor_right = column["right"]["channel"]
    ends = {}
    for group in swgroups:
        trans = group_cells(group)["swgroup"]
        for net, port in zip(group["operands"], ("a", "b")):
            x = (trans * cell_ports["swgroup"][port][1]).x
            ends.setdefault(net, []).extend([floor_left if group["left"] else floor_right, x])
        x = (trans * cell_ports["swgroup"]["bottom"][1]).x
        ends.setdefault(group["bottom"], []).extend([exits[group["bottom"]], x])
    widths["bottom"] = density(merged_spans(ends).values())
    floor_bottom = snap(channel_floor - channel_width(widths["bottom"]))

    # The rows of ip and in face each other across a band of lines, and so do
    # those of qp and qn. Each band carries every smp and bot line and the
    # inputs of its two rows.
    line_band = band_height(2 * SAMPLES + 2)
    band_rows = {}
    line_bands = []
    y = floor_bottom
    for upper, lower in (WIRES[:2], WIRES[2:]):
        y = snap(y - row_height)
        band_rows[upper] = {"y": y, "flip_y": False}
        y = snap(y - line_band)
        line_bands.append({"wires": (upper, lower), "box": db.DBox(band_left, y, band_left + band_width,
                                                                   y + line_band)})
        y = snap(y - row_height)
        band_rows[lower] = {"y": y, "flip_y": True}

    # place the cells
    def place(name, trans):
        top.insert(db.DCellInstArray(cells[name].cell_index(), trans))
        return trans

    for side in ("left", "right"):
        flip_x = side == "right"
        for row in rows[side]:
            inner = column[side]["channel"]
            if side == "left":
                tgate_x, driver_x = inner - tgate_width, inner - strip_width
            else:
                tgate_x, driver_x = inner, inner + tgate_width
            place("tgate", orient(cells["tgate"], tgate_x, row["y"], flip_x, row["flip_y"]))
            trans = place("driver", orient(cells["driver"], driver_x, row["y"], flip_x, row["flip_y"]))
            row["driver_in"] = trans * cell_ports["driver"]["in"][1]
    for group in swgroups:
        row = band_rows[group["wire"]]
        placed = group_cells(group, row["y"], row["flip_y"])
        for name, trans in placed.items():
            place(name.split()[0], trans)
        group["driver_in"] = [placed[name] * cell_ports["driver"]["in"][1] for name in ("driver a", "driver b")]
        group["bot"] = placed["swgroup"] * cell_ports["swgroup"]["bot"][1]

    # phi1 and phi2 down the outer side of each strip, a metal 1 stub to every driver input
    for side, phase in (("left", "phi1"), ("right", "phi2")):
        outer = column[side]["line"]
        x = snap(outer + line_offset(0)) if side == "left" else snap(outer - line_offset(0))
        stub_ys = [row["driver_in"].y for row in rows[side]]
        for row in rows[side]:
            port = row["driver_in"]
            draw.line("met1", x, port.y, port.x, port.y, LINE_WIDTH)
            draw.stack(x, port.y, 1, 3)
        low = min(array.bottom, min(stub_ys))
        draw.line("met3", x, low, x, max(stub_ys), TRACK_WIDTH)
        draw.label("met3", phase, x, low + TRACK_WIDTH / 2)

    # Lines along each band, smp to every driver input and bot to every
    # swgroup. Both rows of a band reach a line from the same x, so each stub
    # is one metal 2 line across the band with its via on its own line.
    for band in line_bands:
        box = band["box"]
        names = [f"smp{sample}" for sample in range(SAMPLES)] + [f"in_{wire}" for wire in band["wires"]]
        names += [f"bot{sample}" for sample in range(SAMPLES)]
        line_y = {}
        for index, name in enumerate(names):
            y = snap(box.top - line_offset(index))
            line_y[name] = y
            left = box.left + TRACK_SPACE
            draw.line("met3", left, y, box.right - TRACK_SPACE, y, TRACK_WIDTH)
            draw.label("met3", name, left + TRACK_WIDTH / 2, y)
        by_column = {}
        for group in swgroups:
            if group["wire"] in band["wires"]:
                by_column.setdefault(group["sample"], []).append(group)
        for sample, pair in by_column.items():
            for index in range(2):
                ports_here = [group["driver_in"][index] for group in pair]
                x = snap(ports_here[0].x - FLUSH)
                for port in ports_here:
                    draw.stack(x, port.y, 1, 2)
                draw.line("met2", x, min(port.y for port in ports_here), x, max(port.y for port in ports_here),
                          STUB_WIDTH)
                draw.stack(x, line_y[f"smp{sample}"], 2, 3)
            ports_here = [group["bot"] for group in pair]
            x = ports_here[0].x
            draw.line("met2", x, min(port.y for port in ports_here), x, max(port.y for port in ports_here),
                      STUB_WIDTH)
            draw.stack(x, line_y[f"bot{sample}"], 2, 3)

    # reserved routing channels
    regions = {}
    for side in ("left", "right"):
        edge, channel = column[side]["edge"], column[side]["channel"]
        regions[f"channel {side}"] = db.DBox(min(edge, channel), array.bottom, max(edge, channel), array.top)
    regions["channel bottom"] = db.DBox(floor_left, floor_bottom, floor_right, array.bottom)
    for name, box in regions.items():
        top.shapes(reserved).insert(box)
        top.shapes(reserved).insert(db.DText(name.replace(" ", "_"), db.DTrans(box.center())))

    regions["array"] = array
    for side in ("left", "right"):
        spans = [row["y"] for row in rows[side]]
        low, high = min(min(spans), array.bottom), max(max(spans) + row_height, array.top)
        for name, inner, outer in (("strip", column[side]["channel"], column[side]["strip"]),
                                   ("lines", column[side]["strip"], column[side]["line"])):
            regions[f"{name} {side}"] = db.DBox(min(inner, outer), low, max(inner, outer), high)
    for wire, row in band_rows.items():
        regions[f"strip {wire}"] = db.DBox(band_left, row["y"], band_left + band_width, row["y"] + row_height)
    for band in line_bands:
        regions[f"lines {' '.join(band['wires'])}"] = band["box"]

    # vdd inside vss, both on metal 4
    content = db.DBox()
    for box in regions.values():
        content += box
    rings = {}
    inner = content.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    for net in ("vdd", "vss"):
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        for box in (db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
                    db.DBox(outer.left, inner.top, outer.right, outer.top),
                    db.DBox(outer.left, outer.bottom, inner.left, outer.top),
                    db.DBox(inner.right, outer.bottom, outer.right, outer.top)):
            draw.rect("met4", box)
        draw.label("met4", net, outer.center().x, outer.bottom + RING_WIDTH / 2)
        rings[net] = outer
        inner = outer.enlarged(RING_SPACE, RING_SPACE)
    bounding = rings["vss"]
    regions["ring"] = bounding

    # lower-left corner at the origin
    shift = db.DTrans(-bounding.left, -bounding.bottom)
    top.transform(shift)
    regions = {name: shift * box for name, box in regions.items()}
    args.out.parent.mkdir(parents=True, exist_ok=True)
    frame = finish(layout, top, args.out)

    parts = {
        "array": area(regions["array"]),
        "strips": sum(area(box) for name, box in regions.items() if name.startswith("strip")),
        "channels": sum(area(box) for name, box in regions.items() if name.startswith("channel")),
        "phase and input lines": sum(area(box) for name, box in regions.items() if name.startswith("lines")),
        "ring": area(regions["ring"]) - area(content.enlarged(*(2 * [RING_CLEARANCE]))),
    }
    parts["unused"] = area(frame) - sum(parts.values())
    summary = {
        "point": {"unit_w": unit["w"], "unit_l": unit["l"], "sampling_wn": switches["sampling"]["wn"],
                  "processing_wn": switches["processing"]["wn"], "bottom_w": bottom["w"],
                  "driver_wn": switches["driver"]["wn"]},
        "width": frame.width(), "height": frame.height(), "area_um2": area(frame),
        "array": [array.width(), array.height()],
        "tgate_strip": strip_width, "swgroup_strip": band_width, "row_height": row_height,
        "tracks": widths, "pitch": PITCH,
        "parts": parts,
        "regions": {name: [box.left, box.bottom, box.right, box.top] for name, box in regions.items()},
    }
    args.out.with_suffix(".json").write_text(json.dumps(summary, indent=1) + "\n")

    print(f"dft4_floorplan: unit {unit['w']:g} x {unit['l']:g} um, sampling {switches['sampling']['wn']:g} um, "
          f"processing {switches['processing']['wn']:g} um, bottom {bottom['w']:g} um")
    print(f"  bounding box {frame.width():.2f} x {frame.height():.2f} um = {area(frame):.0f} um2")
    print(f"  channel tracks at {PITCH:g} um pitch: left {widths['left']}, right {widths['right']}, "
          f"bottom {widths['bottom']}")
    for name, value in parts.items():
        print(f"  {name:<22} {value:8.0f} um2  {100 * value / area(frame):5.1f} %")


if __name__ == "__main__":
    run(main)

#!/usr/bin/env python3
import argparse
import math
from pathlib import Path

import klayout.db as db

from diasc.drawing import (VIAS, Capacitor, box_size, Drawing, DrawingError, check_size, finish, generate, mim, read_sizes,
                           run, size, snap)
from diasc.flowgraph import dft4
from diasc.placement import COLUMNS, ROWS_PER_GROUP, bottom_nets, core_size, dummies, place

# capm.11 keeps unrelated metal 3 1.34 um from a MiM
CAP_TO_METAL3 = 1.34
SLACK = 0.05
METAL4_SPACE = 0.3
METAL3_WIDTH = 0.3
METAL2_WIDTH = 0.3
METAL1_WIDTH = 0.3
METAL1_PITCH = 0.7
TRUNK_WIDTH = VIAS[3][3]
# wide enough to hold a via3 where it drops to vss
SHIELD_WIDTH = 0.4
STUB_WIDTH = VIAS[3][3]
# capm.8 keeps via2 0.1 um from a MiM
VIA2_TO_CAP = 0.1
# the two branches of a column stand this far in from the MiM's sides
BRANCH_INSET = 1.0


def arguments():
    parser = argparse.ArgumentParser(description="draws the dft4 capacitor array")
    parser.add_argument("--sizing", help="sizing file, whose unit_capacitor gives the unit")
    parser.add_argument("--w", type=float, help="unit width in um, over the sizing's")
    parser.add_argument("--l", type=float, help="unit length in um, over the sizing's")
    parser.add_argument("--out", required=True, help="GDS to write")
    parser.add_argument("--work", default="build/caparray", help="folder for the device cell")
    args = parser.parse_args()
    unit = {}
    if args.sizing:
        sizes = read_sizes(args.sizing)
        unit = {key: size(sizes, args.sizing, f"unit_capacitor.{key}") for key in ("w", "l")}
    for key in ("w", "l"):
        if getattr(args, key) is not None:
            if not getattr(args, key) > 0:
                raise DrawingError(f"--{key} is {getattr(args, key)}, not a size in um")
            unit[key] = getattr(args, key)
        elif key not in unit:
            raise DrawingError(f"caparray: no unit {key}, give --sizing or --{key}")
    args.unit = unit
    args.work = Path(args.work)
    return args


def up(value):
    return math.ceil(value / 0.01 - 1e-6) * 0.01


class Grid:
    """Positions of the MiM sites: x of each column's capm and y of each row's capm, lower-left corners."""

    def __init__(self, capacitor, rows, channel):
        capm, plate = capacitor.capm, capacitor.plate
        self.capm = capm
        self.pitch_x = up(plate.right - capm.left + CAP_TO_METAL3 + SLACK)
        self.gap_y = up(plate.top - capm.top + CAP_TO_METAL3 + SLACK)
        self.channel = channel
        self.rows = rows
        # rows run from the top: the dummy row is -1, then the core rows, then the lower dummy row
        self.bottoms = {}
        y = 0.0
        for row in range(rows, -2, -1):
            self.bottoms[row] = y
            channel_above = 0 <= row < rows and row % ROWS_PER_GROUP == 1
            y += capm.height() + (channel if channel_above else self.gap_y)

    def x(self, column):
        return (column + 1) * self.pitch_x

    def trans(self, column, row):
        return db.DCplxTrans(1, 0, False, snap(self.x(column) - self.capm.left),
                             snap(self.bottoms[row] - self.capm.bottom))

    def box(self, column, row):
        return self.trans(column, row) * self.capm


def draw_array(unit, units, bottoms, work, out):
    """Draws the array of units (a placement of diasc.placement) into out and returns its frame."""
    columns, rows = core_size(units)
    layout = generate([mim("caparray_mim", unit["w"], unit["l"])], Path(work) / "devices.gds")
    capacitor = Capacitor(layout, layout.cell("caparray_mim"))
    check_size("caparray_mim", "w", capacitor.capm.width(), unit["w"])
    check_size("caparray_mim", "l", capacitor.capm.height(), unit["l"])
    top = layout.create_cell("caparray")
    draw = Drawing(layout, top)

    # channel: stub vias 1.34 um from both rows, then the shielded trunks
    pad = VIAS[3][3]
    margin = up(CAP_TO_METAL3 + SLACK + pad / 2)
    trunk_pitch = TRUNK_WIDTH + SHIELD_WIDTH + 2 * METAL4_SPACE
    stack = COLUMNS * trunk_pitch + SHIELD_WIDTH
    channel = up(2 * (margin + pad / 2 + METAL4_SPACE) + stack)
    grid = Grid(capacitor, rows, channel)

    def placed(column, row):
        trans = grid.trans(column, row)
        top.insert(db.DCellInstArray(capacitor.cell.cell_index(), trans))
        return {name: trans * getattr(capacitor, name) for name in ("plate", "capm", "top", "strip")}

    sites = {(one.column, one.row): (one.operand, placed(one.column, one.row)) for one in units}
    ring = {site: placed(*site) for site in dummies(units)}
    frame = db.DBox()
    for _, shapes in sites.values():
        frame += shapes["plate"]
    for shapes in ring.values():
        frame += shapes["plate"]
    left, right = frame.left, frame.right

    # channels, one for each cluster between its two rows; an operand's trunk is the column of its upper unit
    nets_by_slot = {}
    slot_of = {}
    for one in units:
        if one.row % ROWS_PER_GROUP == 0:
            nets_by_slot[(one.row // ROWS_PER_GROUP, one.column)] = one.operand
            slot_of[one.operand] = one.column
    channels = []
    for group in range(rows // ROWS_PER_GROUP):
        upper = grid.box(0, group * ROWS_PER_GROUP).bottom
        lower = grid.box(0, group * ROWS_PER_GROUP + 1).top
        via_upper = snap(upper - margin)
        via_lower = snap(lower + margin)
        shield_top = via_upper - pad / 2 - METAL4_SPACE
        shields = [snap(shield_top - SHIELD_WIDTH / 2 - index * trunk_pitch) for index in range(COLUMNS + 1)]
        trunks = [snap(y - SHIELD_WIDTH / 2 - METAL4_SPACE - TRUNK_WIDTH / 2) for y in shields[:-1]]
        if shields[-1] - SHIELD_WIDTH / 2 < via_lower + pad / 2 + METAL4_SPACE - 1e-6:
            raise DrawingError("the trunks don't fit their channel")
        channels.append({"upper": upper, "lower": lower, "via_upper": via_upper, "via_lower": via_lower,
                         "shields": shields, "trunks": trunks})

        for y in shields:
            draw.line("met4", left, y, right, y, SHIELD_WIDTH)
        for slot, y in enumerate(trunks):
            net = nets_by_slot[(group, slot)]
            draw.line("met4", left, y, right, y, TRUNK_WIDTH)
            draw.label("met4", net, left + TRUNK_WIDTH / 2, y)
            draw.label("met4", net, right - TRUNK_WIDTH / 2, y)

    # branches: the upper unit's on the left of its column, the lower unit's on the right
    for (column, row), (net, shapes) in sites.items():
        group = row // ROWS_PER_GROUP
        lane = channels[group]
        if net not in slot_of or nets_by_slot.get((group, slot_of[net])) != net:
            raise DrawingError(f"{net} has no unit in the upper row of its cluster")
        trunk = lane["trunks"][slot_of[net]]
        plate = shapes["top"]
        if row % ROWS_PER_GROUP == 0:
            x = snap(shapes["capm"].left + BRANCH_INSET)
            via = lane["via_upper"]
            draw.line("met4", x, plate.bottom + STUB_WIDTH / 2, x, via, STUB_WIDTH)
        else:
            x = snap(shapes["capm"].right - BRANCH_INSET)
            via = lane["via_lower"]
            draw.line("met4", x, plate.top - STUB_WIDTH / 2, x, via, STUB_WIDTH)
        draw.stack(x, via, 3, 4)
        draw.line("met3", x, via, x, trunk, METAL3_WIDTH)
        draw.stack(x, trunk, 3, 4)

    # dummies: top plate to the bottom-plate strip, rows tied along met4
    for (column, row), shapes in ring.items():
        plate, strip = shapes["top"], shapes["strip"]
        y = plate.center().y
        draw.line("met4", plate.right - STUB_WIDTH / 2, y, strip.left + STUB_WIDTH / 2, y, STUB_WIDTH)
        if (column + 1, row) in ring:
            following = ring[(column + 1, row)]["top"]
            draw.line("met4", strip.right - STUB_WIDTH / 2, y, following.left + STUB_WIDTH / 2, y, STUB_WIDTH)

    # vss on metal 2 down each dummy column, to the dummies' plates and the shields
    bottom_edge = frame.bottom
    via2_x = snap(grid.capm.right - grid.capm.left + VIA2_TO_CAP + VIAS[2][1] / 2 + SLACK)
    vss_lines = []
    for column in (-1, columns):
        x = snap(grid.x(column) + via2_x)
        vss_lines.append(x)
        draw.line("met2", x, bottom_edge, x, ring[(column, -1)]["capm"].center().y, METAL2_WIDTH)
        for row in range(-1, rows + 1):
            draw.stack(x, ring[(column, row)]["capm"].center().y, 2, 3)
        for lane in channels:
            for y in lane["shields"]:
                draw.stack(x, y, 2, 3)
                draw.rect("via3", box_size(x, y, VIAS[3][1], VIAS[3][1]))
        draw.label("met2", "vss", x, bottom_edge + METAL2_WIDTH / 2)

    # bottom-plate nets: metal 1 lines under each column, a metal 2 jog from the plate's via
    lines = {}
    for column in range(columns):
        nets = sorted({bottoms[sites[(column, row)][0]] for row in range(rows)})
        for index, net in enumerate(nets):
            lines[(column, net)] = snap(grid.x(column) + 0.5 + index * METAL1_PITCH)
    spans = {}
    for (column, row), (net, shapes) in sites.items():
        bottom = bottoms[net]
        x_line = lines[(column, bottom)]
        y = snap(shapes["capm"].center().y)
        x_via = snap(shapes["capm"].left + via2_x)
        draw.stack(x_via, y, 2, 3)
        draw.line("met2", x_line, y, x_via, y, METAL2_WIDTH)
        draw.stack(x_line, y, 1, 2)
        spans.setdefault((column, bottom), []).append(y)

    # the columns of each net joined under a channel, its first column carried to the bottom edge
    columns_of = {}
    for column, bottom in sorted(lines):
        columns_of.setdefault(bottom, []).append(column)
    taken = {}
    for bottom, found in sorted(columns_of.items(), key=lambda item: (item[1][0], item[0])):
        lane = channels[found[0] % len(channels)]
        index = taken.get(id(lane), 0)
        taken[id(lane)] = index + 1
        y = snap(lane["via_lower"] + 0.6 + index * METAL1_PITCH)
        if y > lane["via_upper"] - 0.6:
            raise DrawingError(f"no room left under a channel to join {bottom}")
        if len(found) > 1:
            xs = [lines[(column, bottom)] for column in found]
            for x in xs:
                draw.stack(x, y, 1, 2)
            draw.line("met2", min(xs), y, max(xs), y, METAL2_WIDTH)
            for column in found:
                spans[(column, bottom)].append(y)
        x = lines[(found[0], bottom)]
        spans[(found[0], bottom)].append(bottom_edge + METAL1_WIDTH / 2)
        draw.label("met1", bottom, x, bottom_edge + METAL1_WIDTH / 2)
    for (column, bottom), ys in spans.items():
        x = lines[(column, bottom)]
        draw.line("met1", x, min(ys), x, max(ys), METAL1_WIDTH)

    frame = finish(layout, top, out)
    print(f"caparray: {columns} x {rows} units of {unit['w']:g} x {unit['l']:g} um in a ring of "
          f"{len(ring)} dummies, pitch {grid.pitch_x:.2f} x {grid.capm.height() + grid.gap_y:.2f} um, "
          f"channel {channel:.2f} um, {frame.width():.2f} x {frame.height():.2f} um = "
          f"{frame.width() * frame.height():.0f} um2")
    return frame


def main():
    args = arguments()
    graph = dft4()
    draw_array(args.unit, place(graph), bottom_nets(graph), args.work, args.out)


if __name__ == "__main__":
    run(main)

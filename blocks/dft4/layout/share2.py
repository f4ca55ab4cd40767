#!/usr/bin/env python3
import argparse
from pathlib import Path

import klayout.db as db

from diasc.drawing import (VIAS, Capacitor, Drawing, Transistor, check_size, finish, generate,
                           mim, mosfet, read_sizes, run, size, snap)

# capacitor array
COLUMNS = 6
ROWS = 3
ACTIVE_ROW = 1
OPERAND_COLUMNS = {"a": (1, 4), "b": (2, 3)}
BUS_WIDTH = 0.3
BUS_SPACE = 0.4
CAPM_SPACE = 1.34
TAP_WIDTH = 0.5
TIE_HEIGHT = 2.0

# transistor column, left to right
DEVICE_MARGIN = 1.0
SWITCH_GAP = 0.3
DRIVER_GAP = 0.5
LINE_OFFSET = 1.05
LINE_WIDTH = 0.34
PHIB_ROUTE_OFFSET = 2.0
PHI_ROUTE_OFFSET = 2.5
ROUTE_WIDTH = 0.2
ARM_WIDTH = 0.6
DROP_WIDTH = 0.3


def main():
    parser = argparse.ArgumentParser(description="draws the share2 cell")
    parser.add_argument("--sizes", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default="build/share2", help="folder for the device cells")
    args = parser.parse_args()

    sizes = read_sizes(args.sizes)

    def sized(key):
        return size(sizes, args.sizes, key)

    # Gate contacts and ring metal sit on opposite ends, so the layout can
    # reach the gate from one side and the body from the other.
    devices = [
        mim("share2_cap", sized("unit_cap.w"), sized("unit_cap.l")),
        mosfet("share2_switch_n", "n", sized("switch.wn"), sized("switch.l"), gate="right", ring="left"),
        mosfet("share2_switch_p", "p", sized("switch.wp"), sized("switch.l"), gate="left", ring="right"),
        mosfet("share2_driver_p", "p", sized("driver.wp"), sized("driver.l"), gate="right", ring="left"),
        mosfet("share2_driver_n", "n", sized("driver.wn"), sized("driver.l"), gate="left", ring="right"),
    ]
    layout = generate(devices, Path(args.work) / "devices.gds", top="share2_devices")
    top = layout.create_cell("share2")
    draw = Drawing(layout, top)

    unit = Capacitor(layout, layout.cell("share2_cap"))
    check_size("share2_cap", "w", unit.capm.width(), sized("unit_cap.w"))
    check_size("share2_cap", "l", unit.capm.height(), sized("unit_cap.l"))

    # capacitor array
    pitch_x = unit.plate.width()
    pitch_y = snap(max(unit.metal.height() + 2 * BUS_SPACE + BUS_WIDTH,
                       unit.plate.top - unit.capm.bottom + CAPM_SPACE))
    for column in range(COLUMNS):
        for row in range(ROWS):
            top.insert(db.DCellInstArray(unit.cell.cell_index(),
                                         db.DTrans(column * pitch_x, row * pitch_y)))

    sheet = db.DBox(unit.plate.left, unit.plate.bottom,
                    unit.plate.right + (COLUMNS - 1) * pitch_x,
                    unit.plate.top + (ROWS - 1) * pitch_y)
    for row in range(ROWS):
        draw.box("met3", sheet.left, unit.plate.bottom + row * pitch_y,
                 sheet.right, unit.plate.top + row * pitch_y)
    draw.box("met3", sheet.left, sheet.bottom, unit.plate.right, sheet.top)

    # dummies tie their top plate to their own bottom plate contact
    active = {(column, ACTIVE_ROW) for columns in OPERAND_COLUMNS.values() for column in columns}
    for column in range(COLUMNS):
        for row in range(ROWS):
            if (column, row) in active:
                continue
            center_y = unit.top.center().y + row * pitch_y
            draw.box("met4", unit.top.right + column * pitch_x, center_y - TIE_HEIGHT / 2,
                     unit.strip.left + column * pitch_x, center_y + TIE_HEIGHT / 2)

    center_y = ACTIVE_ROW * pitch_y + unit.capm.center().y
    bus_y = {
        "a": ACTIVE_ROW * pitch_y + (unit.metal.top + pitch_y + unit.metal.bottom) / 2,
        "b": ACTIVE_ROW * pitch_y + (unit.metal.bottom - pitch_y + unit.metal.top) / 2,
    }

    # transistor column
    left = sheet.right + DEVICE_MARGIN
    placed = {}
    for name, group, width, gap in (("switch_n", "switch", "wn", SWITCH_GAP),
                                    ("switch_p", "switch", "wp", 0.0),
                                    ("driver_p", "driver", "wp", DRIVER_GAP),
                                    ("driver_n", "driver", "wn", 0.0)):
        cell = f"share2_{name}"
        device = Transistor(layout, layout.cell(cell), left, center_y)
        check_size(cell, "w", device.width, sized(f"{group}.{width}"))
        check_size(cell, "l", device.length, sized(f"{group}.l"))
        placed[name] = draw.place(device)
        left = device.frame.right + gap
    switch_n = placed["switch_n"]
    switch_p = placed["switch_p"]
    driver_p = placed["driver_p"]
    driver_n = placed["driver_n"]

    # close the n+ tap implant gap in the shared pfet well
    draw.box("nsdm", switch_p.nsdm.right, max(switch_p.nsdm.bottom, driver_p.nsdm.bottom),
             driver_p.nsdm.left, min(switch_p.nsdm.top, driver_p.nsdm.top))

    def stub(strip, line_y):
        width = strip.height()
        draw.box("met1", strip.center().x - width / 2, strip.center().y,
                 strip.center().x + width / 2, line_y)

    def line(first, last, line_y):
        draw.box("met1", min(first, last) - LINE_WIDTH / 2, line_y - LINE_WIDTH / 2,
                 max(first, last) + LINE_WIDTH / 2, line_y + LINE_WIDTH / 2)

    # operands, mirrored about the switch
    drop_x = switch_n.diff.center().x
    bus_left = min(column * pitch_x + unit.top.left
                   for columns in OPERAND_COLUMNS.values() for column in columns)
    for net, sign in (("a", 1), ("b", -1)):
        line_y = center_y + sign * LINE_OFFSET
        strips = [device.top_strip if sign > 0 else device.bottom_strip
                  for device in (switch_n, switch_p)]
        for strip in strips:
            stub(strip, line_y)
        line(strips[0].center().x, strips[1].center().x, line_y)
        draw.stack(drop_x, line_y, 1, 4)
        draw.box("met4", drop_x - DROP_WIDTH / 2, line_y, drop_x + DROP_WIDTH / 2, bus_y[net])
        draw.box("met4", bus_left, bus_y[net] - BUS_WIDTH / 2,
                 drop_x + DROP_WIDTH / 2, bus_y[net] + BUS_WIDTH / 2)
        plate_edge = unit.top.top if sign > 0 else unit.top.bottom
        for column in OPERAND_COLUMNS[net]:
            tap_x = column * pitch_x + unit.top.center().x
            draw.box("met4", tap_x - TAP_WIDTH / 2, ACTIVE_ROW * pitch_y + plate_edge,
                     tap_x + TAP_WIDTH / 2, bus_y[net])
        draw.label("met4", net, bus_left + BUS_WIDTH, bus_y[net])

    # gate routes
    # Both routes cross the a line once. The opposite swings of phi and phib
    # then cancel on a and leave no differential step when the switch opens.
    phi_x, phi_y = switch_n.gate_via()
    phib_x, phib_y = switch_p.gate_via()
    driver_x = (driver_p.gate.right + driver_n.gate.left) / 2
    drain_y = center_y + LINE_OFFSET
    drain_x = driver_p.top_strip.center().x
    for device in (driver_p, driver_n):
        stub(device.top_strip, drain_y)
    line(drain_x, driver_n.top_strip.center().x, drain_y)
    draw.box("met1", driver_p.gate.left, center_y - VIAS[1][2] / 2,
             driver_n.gate.right, center_y + VIAS[1][2] / 2)
    for x, y in ((phi_x, phi_y), (phib_x, phib_y), (driver_x, center_y), (drain_x, drain_y)):
        draw.stack(x, y, 1, 2)

    phi_route_y = center_y + PHI_ROUTE_OFFSET
    phib_route_y = center_y + PHIB_ROUTE_OFFSET
    draw.route("met2", [(phi_x, phi_y), (phi_x, phi_route_y),
                        (driver_x, phi_route_y), (driver_x, center_y)], ROUTE_WIDTH)
    draw.route("met2", [(phib_x, phib_y), (phib_x, phib_route_y),
                        (drain_x, phib_route_y), (drain_x, drain_y)], ROUTE_WIDTH)
    draw.label("met2", "phi", (phi_x + driver_x) / 2, phi_route_y)

    # vdd spine between the pfet rings, with the driver pfet source
    source_y = center_y - LINE_OFFSET
    spine = db.DBox(switch_p.ring.left, source_y - LINE_WIDTH / 2,
                    driver_p.ring.right, max(switch_p.ring.top, driver_p.ring.top))
    draw.rect("met1", spine)
    stub(driver_p.bottom_strip, source_y)
    line(spine.center().x, driver_p.bottom_strip.center().x, source_y)
    draw.label("met1", "vdd", spine.center().x, center_y)

    # vss arm from the bottom plates to both nfet rings
    ring = driver_n.ring
    draw.box("met1", ring.left, source_y - LINE_WIDTH / 2, ring.right, ring.top)
    stub(driver_n.bottom_strip, source_y)
    line(driver_n.bottom_strip.center().x, ring.center().x, source_y)
    arm_right = ring.center().x + VIAS[2][3] / 2
    draw.box("met3", sheet.right - ARM_WIDTH, center_y - ARM_WIDTH / 2,
             arm_right, center_y + ARM_WIDTH / 2)
    for device in (switch_n, driver_n):
        draw.stack(device.ring.center().x, center_y, 1, 3)
    draw.label("met3", "vss", (sheet.right + switch_n.frame.left) / 2, center_y)

    finish(layout, top, args.out, container="share2_devices")


if __name__ == "__main__":
    run(main)

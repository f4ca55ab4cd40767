#!/usr/bin/env python3
import argparse
from pathlib import Path

import klayout.db as db

from diasc.drawing import (EDGE_INSET, LINE_WIDTH, VIAS, Capacitor, Drawing, DrawingError, cell_labels,
                           check_size, finish, generate, merged, mim, read_cell, read_sizes, run, size,
                           snap, switch_sizes)
from swgroup import devices, draw_swgroup

METAL3_WIDTH = 0.3
METAL4_WIDTH = 0.5
METAL4_SPACE = 0.3
# capm.2a asks for 0.84 um between MiMs
CAP_SPACE = 1.0
# capm.11 keeps unrelated metal 3 1.34 um from a MiM
CAP_TO_METAL3 = 1.34
# kept over a spacing rule where the distance is snapped
SLACK = 0.05
# A via on a port line sits flush with the line's end, except at the driver
# outputs, where it stands back to keep its metal 2 pad clear of the next input's.
FLUSH = VIAS[1][2] / 2 - LINE_WIDTH / 2
SETBACK = 0.2


def arguments():
    parser = argparse.ArgumentParser(description="draws the sampler test cell")
    parser.add_argument("--sizing", required=True,
                        help="sizing file, whose switches and unit_capacitor give the sizes")
    parser.add_argument("--driver", default="build/gds/driver.gds", help="the drawn driver cell")
    parser.add_argument("--out", required=True, help="GDS to write")
    parser.add_argument("--work", default="build/sampler", help="folder for the device cells")
    args = parser.parse_args()
    sizes = read_sizes(args.sizing)
    args.sampling = switch_sizes(args.sizing, "sampling")
    args.bottom = {key: size(sizes, args.sizing, f"switches.bottom.{key}") for key in ("w", "l")}
    args.unit = {key: size(sizes, args.sizing, f"unit_capacitor.{key}") for key in ("w", "l")}
    args.work = Path(args.work)
    return args


def place(cell, child, x, y=0.0, angle=0):
    trans = db.DCplxTrans(1, angle, False, x, y)
    cell.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def main():
    args = arguments()
    unit = args.unit
    layout = generate(devices(args.sampling, args.bottom) + [mim("sampler_mim", unit["w"], unit["l"])],
                      args.work / "devices.gds")
    group = layout.create_cell("swgroup")
    group_ports = draw_swgroup(layout, group, args.sampling, args.bottom)
    driver = read_cell(layout, args.driver, "driver")
    driver_ports = {text: (metal, x, y) for text, metal, x, y in cell_labels(layout, driver)}
    for name in ("in", "out"):
        if name not in driver_ports:
            raise DrawingError(f"{args.driver}: the driver has no label {name}")
    top = layout.create_cell("sampler")
    draw = Drawing(layout, top)

    # driver of smpb1, driver of smpb2 and the switch group abutted in one strip
    driver_width = driver.dbbox().width()
    group_left = 2 * driver_width
    group_right = group_left + group.dbbox().width()
    place(top, driver, 0)
    place(top, driver, driver_width)
    place(top, group, group_left)

    def at(ports, name, x_offset=0.0):
        _, x, y = ports[name]
        return x + x_offset, y

    inputs = [at(driver_ports, "in", offset) for offset in (0, driver_width)]
    outputs = [at(driver_ports, "out", offset) for offset in (0, driver_width)]
    inputs = [(x + FLUSH, y) for x, y in inputs]
    outputs = [(x - SETBACK, y) for x, y in outputs]

    # smp to both driver inputs and the group's nfet gates on metal 2
    smp_y = group_ports["smp"][2]
    for x, y in inputs:
        draw.stack(x, y, 1, 2)
        draw.line("met2", x, y, x, smp_y, LINE_WIDTH)
    draw.line("met2", inputs[0][0], smp_y, group_left + group_ports["smp"][1], smp_y, LINE_WIDTH)

    # smpb1 over the second driver on metal 3
    x, y = outputs[0]
    target = (group_left + group_ports["smpb1"][1] + FLUSH, group_ports["smpb1"][2])
    draw.stack(x, y, 1, 3)
    draw.stack(*target, 1, 3)
    draw.route("met3", [(x, y), (x, target[1]), target], METAL3_WIDTH)

    # smpb2 up to the group's metal 2 track over the vdd rail
    x, y = outputs[1]
    track = group_ports["smpb2"]
    draw.stack(x, y, 1, 2)
    draw.route("met2", [(x, y), (x, track[2]), (group_left + track[1], track[2])], LINE_WIDTH)

    # bot on the group's metal 2 track over the vss rail, out to the left side
    track = group_ports["bot"]
    left = EDGE_INSET + LINE_WIDTH / 2
    draw.line("met2", left, track[2], group_left + track[1], track[2], LINE_WIDTH)

    # a, b and bottom up to metal 4 beside the group
    pad = VIAS[3][2]
    b_x = snap(group_right + pad)
    a_x = snap(b_x + pad + METAL4_SPACE + SLACK)
    stacks = {"b": b_x, "a": a_x, "bottom": a_x}
    for name, x in stacks.items():
        _, port_x, y = group_ports[name]
        draw.line("met1", group_left + port_x, y, x, y, LINE_WIDTH)
        draw.stack(x, y, 1, 4)

    # the four units on one bottom plate, a's two in the lower row with their
    # contact strips below and b's two in the upper row with theirs above
    capacitor = Capacitor(layout, layout.cell("sampler_mim"))
    check_size("sampler_mim", "w", capacitor.capm.width(), unit["w"])
    check_size("sampler_mim", "l", capacitor.capm.height(), unit["l"])
    cap_left = snap(a_x + pad / 2 + CAP_TO_METAL3 + SLACK)
    units = {}
    for row, (angle, net) in enumerate(((270, "a"), (90, "b"))):
        for column in range(2):
            turn = db.DCplxTrans(1, angle, False, 0, 0)
            capm = turn * capacitor.capm
            plate = turn * capacitor.plate
            x = cap_left + column * (capm.width() + CAP_SPACE) - capm.left
            if row == 0:
                y = -plate.bottom
            else:
                y = units[("a", 0)]["capm"].top + CAP_SPACE - capm.bottom
            trans = place(top, capacitor.cell, x, y, angle)
            units[(net, column)] = {name: trans * getattr(capacitor, name)
                                    for name in ("plate", "capm", "top", "strip")}
    draw.rect("met3", merged([placed["plate"] for placed in units.values()]))

    # top plates joined along each row, then out to the stacks
    for net in ("a", "b"):
        first, second = units[(net, 0)]["top"], units[(net, 1)]["top"]
        draw.box("met4", first.right, first.bottom, second.left, first.top)
    plate = units[("a", 0)]["top"]
    draw.line("met4", a_x, group_ports["a"][2], plate.left, group_ports["a"][2], METAL4_WIDTH)
    plate = units[("b", 0)]["top"]
    y = snap(plate.center().y)
    draw.route("met4", [(b_x, group_ports["b"][2]), (b_x, y), (plate.left, y)], METAL4_WIDTH)
    strip = units[("a", 0)]["strip"]
    y = strip.center().y
    draw.route("met4", [(a_x, group_ports["bottom"][2]), (a_x, y), (strip.left + METAL4_WIDTH, y)],
               METAL4_WIDTH)

    # labels, on the top cell's own metal or over the placed cells'
    labels = {
        "in": ("met1", group_left + group_ports["in"][1], group_ports["in"][2]),
        "smp": ("met1", *at(driver_ports, "in")),
        "smpb1": ("met1", *outputs[0]),
        "smpb2": ("met1", *outputs[1]),
        "bot": ("met2", left, group_ports["bot"][2]),
        "a": ("met1", a_x, group_ports["a"][2]),
        "b": ("met1", b_x, group_ports["b"][2]),
        "bottom": ("met1", a_x, group_ports["bottom"][2]),
        "vss": ("met1", *at(group_ports, "vss", group_left)),
        "vdd": ("met1", *at(group_ports, "vdd", group_left)),
    }
    for name, (metal, x, y) in labels.items():
        draw.label(metal, name, x, y)

    finish(layout, top, args.out)


if __name__ == "__main__":
    run(main)

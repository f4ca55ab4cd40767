#!/usr/bin/env python3
from diasc.drawing import (Drawing, Inverter, check_size, finish, generate, mosfet, run,
                           switch_arguments)

LINE_WIDTH = 0.23
# Signals stop half a metal 1 space short of the sides, so that abutted cells
# join their rails and nothing else.
EDGE_INSET = 0.07


def main():
    args = switch_arguments("driver", "driver")
    sizes = args.sizes
    devices = [mosfet("driver_nfet", "n", sizes["wn"], sizes["l"], gate="left", ring="bottom"),
               mosfet("driver_pfet", "p", sizes["wp"], sizes["l"], gate="left", ring="top")]
    layout = generate(devices, args.work / "devices.gds")
    top = layout.create_cell("driver")
    draw = Drawing(layout, top)

    inverter = Inverter(draw, layout.cell("driver_nfet"), layout.cell("driver_pfet"), 0, 0)
    for device, key in ((inverter.nfet, "wn"), (inverter.pfet, "wp")):
        check_size(device.cell.name, "w", device.width, sizes[key])
        check_size(device.cell.name, "l", device.length, sizes["l"])
    frame = inverter.frame
    inverter.fill_edges(frame.left, frame.right)

    # in on the left side, out on the right
    middle_y = inverter.middle_y
    left = frame.left + EDGE_INSET + LINE_WIDTH / 2
    right = frame.right - EDGE_INSET - LINE_WIDTH / 2
    draw.line("met1", left, middle_y, inverter.input.center().x, middle_y, LINE_WIDTH)
    draw.label("met1", "in", left, middle_y)
    draw.line("met1", inverter.output.center().x, middle_y, right, middle_y, LINE_WIDTH)
    draw.label("met1", "out", right, middle_y)

    # rails
    vss = draw.rail("met1", frame.left, frame.right, inverter.vss, frame.bottom)
    vdd = draw.rail("met1", frame.left, frame.right, inverter.vdd, frame.top)
    draw.label_box("met1", "vss", vss)
    draw.label_box("met1", "vdd", vdd)

    finish(layout, top, args.out)


if __name__ == "__main__":
    run(main)

#!/usr/bin/env python3
from diasc.drawing import (Drawing, TransmissionGate, check_size, finish, generate, mosfet, run,
                           switch_arguments)

LINE_WIDTH = 0.23
# Signals stop half a metal 1 space short of the sides, so that abutted cells
# join their rails and nothing else.
EDGE_INSET = 0.07


def main():
    args = switch_arguments("tgate", "processing")
    sizes = args.sizes
    devices = [mosfet("tgate_nfet", "n", sizes["wn"], sizes["l"], gate="left", ring="bottom"),
               mosfet("tgate_pfet", "p", sizes["wp"], sizes["l"], gate="left", ring="top")]
    layout = generate(devices, args.work / "devices.gds")
    top = layout.create_cell("tgate")
    draw = Drawing(layout, top)

    gate = TransmissionGate(draw, layout.cell("tgate_nfet"), layout.cell("tgate_pfet"), 0, 0)
    for device, key in ((gate.nfet, "wn"), (gate.pfet, "wp")):
        check_size(device.cell.name, "w", device.width, sizes[key])
        check_size(device.cell.name, "l", device.length, sizes["l"])
    frame = gate.frame
    gate.fill_edges(frame.left, frame.right)

    # phi, a and phib on the left side, b on the right
    left = frame.left + EDGE_INSET + LINE_WIDTH / 2
    right = frame.right - EDGE_INSET - LINE_WIDTH / 2
    for net, x, y in (("phi", gate.phi.center().x, gate.phi.center().y),
                      ("phib", gate.phib.center().x, gate.phib.center().y),
                      ("a", gate.a.center().x, gate.middle_y)):
        draw.line("met1", left, y, x, y, LINE_WIDTH)
        draw.label("met1", net, left, y)
    draw.line("met1", gate.b.center().x, gate.middle_y, right, gate.middle_y, LINE_WIDTH)
    draw.label("met1", "b", right, gate.middle_y)

    # rails
    vss = draw.rail("met1", frame.left, frame.right, gate.vss, frame.bottom)
    vdd = draw.rail("met1", frame.left, frame.right, gate.vdd, frame.top)
    draw.label_box("met1", "vss", vss)
    draw.label_box("met1", "vdd", vdd)

    finish(layout, top, args.out)


if __name__ == "__main__":
    run(main)

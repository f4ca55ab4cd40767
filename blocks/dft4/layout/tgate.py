#!/usr/bin/env python3
from diasc.drawing import (LINE_WIDTH, TransmissionGate, finish, run, strip_pair, strip_rails, strip_sides,
                           switch_arguments)


def main():
    args = switch_arguments("tgate", "processing")
    layout, top, draw, gate = strip_pair("tgate", TransmissionGate, args.sizes, args.work)
    frame = gate.frame
    left, right = strip_sides(frame)

    # phi, a and phib on the left side, b on the right
    for net, x, y in (("phi", gate.phi.center().x, gate.phi.center().y),
                      ("phib", gate.phib.center().x, gate.phib.center().y),
                      ("a", gate.a.center().x, gate.middle_y)):
        draw.line("met1", left, y, x, y, LINE_WIDTH)
        draw.label("met1", net, left, y)
    draw.line("met1", gate.b.center().x, gate.middle_y, right, gate.middle_y, LINE_WIDTH)
    draw.label("met1", "b", right, gate.middle_y)

    for name, rail in zip(("vss", "vdd"), strip_rails(draw, frame, gate.vss, gate.vdd)):
        draw.label_box("met1", name, rail)
    finish(layout, top, args.out)


if __name__ == "__main__":
    run(main)

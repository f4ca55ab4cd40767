#!/usr/bin/env python3
from diasc.drawing import LINE_WIDTH, Inverter, finish, run, strip_pair, strip_rails, strip_sides, switch_arguments


def main():
    args = switch_arguments("driver", "driver")
    layout, top, draw, inverter = strip_pair("driver", Inverter, args.sizes, args.work)
    frame = inverter.frame
    left, right = strip_sides(frame)

    # in on the left side, out on the right
    middle_y = inverter.middle_y
    draw.line("met1", left, middle_y, inverter.input.center().x, middle_y, LINE_WIDTH)
    draw.label("met1", "in", left, middle_y)
    draw.line("met1", inverter.output.center().x, middle_y, right, middle_y, LINE_WIDTH)
    draw.label("met1", "out", right, middle_y)

    for name, rail in zip(("vss", "vdd"), strip_rails(draw, frame, inverter.vss, inverter.vdd)):
        draw.label_box("met1", name, rail)
    finish(layout, top, args.out)


if __name__ == "__main__":
    run(main)

#!/usr/bin/env python3
from diasc.drawing import (LINE_WIDTH, VIAS, DrawingError, Drawing, LoneNfet, TransmissionGate, check_size,
                           finish, generate, mosfet, read_sizes, run, size, snap, strip_rails, strip_sides,
                           switch_options, switch_parser)

METAL_SPACE = 0.14


def devices(sampling, bottom):
    return [mosfet("swgroup_nfet", "n", sampling["wn"], sampling["l"], gate="left", ring="bottom"),
            mosfet("swgroup_pfet", "p", sampling["wp"], sampling["l"], gate="left", ring="top"),
            mosfet("swgroup_bottom", "n", bottom["w"], bottom["l"], gate="left", ring="bottom")]


def draw_swgroup(layout, cell, sampling, bottom):
    """Draws the switch group from the cells of devices() and returns {port: (metal, x, y)}."""
    draw = Drawing(layout, cell)
    nfet, pfet, switch = (layout.cell(f"swgroup_{name}") for name in ("nfet", "pfet", "bottom"))
    first = TransmissionGate(draw, nfet, pfet, 0, 0)
    second = TransmissionGate(draw, nfet, pfet, first.frame.right, 0)
    lone = LoneNfet(draw, switch, second.frame.right, 0)
    for device, key in ((first.nfet, "wn"), (first.pfet, "wp")):
        check_size(device.cell.name, "w", device.width, sampling[key])
        check_size(device.cell.name, "l", device.length, sampling["l"])
    check_size(switch.name, "w", lone.nfet.width, bottom["w"])
    check_size(switch.name, "l", lone.nfet.length, bottom["l"])

    frame = first.frame + second.frame + lone.frame
    first.fill_edges(first.frame.left, first.frame.right)
    second.fill_edges(second.frame.left, second.frame.right)
    lone.fill_edges(second, lone.frame.left, frame.right)
    lone.tie_source()

    left, right = strip_sides(frame)
    middle_y = first.middle_y
    gate_y = first.nfet.gate_via()[1]
    ports = {}

    # metal 2 tracks over the rails and between the in and smpb2 via pads
    pad = VIAS[1][3] / 2
    over_vss = snap(first.vss.center().y)
    over_vdd = snap(first.vdd.center().y)
    between = snap((middle_y + second.pfet.gate_via()[1]) / 2)

    # smp on both nfet gates
    draw.line("met1", left, gate_y, first.phi.center().x, gate_y, LINE_WIDTH)
    for device in (first.nfet, second.nfet):
        draw.stack(*device.gate_via(), 1, 2)
    draw.line("met2", left, gate_y, second.nfet.gate_via()[0], gate_y, LINE_WIDTH)
    ports["smp"] = ("met1", left, gate_y)

    # smpb1 on the first pfet gate, smpb2 over the vdd rail to the second
    y = first.pfet.gate_via()[1]
    draw.line("met1", left, y, first.phib.center().x, y, LINE_WIDTH)
    ports["smpb1"] = ("met1", left, y)
    x, y = second.pfet.gate_via()
    draw.stack(x, y, 1, 2)
    draw.route("met2", [(left, over_vdd), (x, over_vdd), (x, y)], LINE_WIDTH)
    ports["smpb2"] = ("met2", left, over_vdd)

    # in on both input bars
    draw.line("met1", left, middle_y, first.a.center().x, middle_y, LINE_WIDTH)
    for gate in (first, second):
        draw.stack(gate.a.center().x, middle_y, 1, 2)
    draw.line("met2", first.a.center().x, middle_y, second.a.center().x, middle_y, LINE_WIDTH)
    ports["in"] = ("met1", left, middle_y)

    # bot over the vss rail to the bottom plate switch
    x, y = lone.nfet.gate_via()
    draw.stack(x, y, 1, 2)
    draw.route("met2", [(left, over_vss), (x, over_vss), (x, y)], LINE_WIDTH)
    ports["bot"] = ("met2", left, over_vss)

    # a from the first gate's outer bar, down to metal 1 over the lone nfet. The via
    # sits a little right of the bar, so that its pad keeps the metal 1 space to
    # the corner of the pfet's inner strip.
    x = max(first.b.center().x, first.pfet.diff.right + METAL_SPACE + VIAS[1][2] / 2)
    drop = lone.nfet.diff.left + pad
    draw.stack(x, between, 1, 2)
    draw.line("met2", x, between, drop, between, LINE_WIDTH)
    draw.stack(drop, between, 1, 2)
    draw.line("met1", drop, between, right, between, LINE_WIDTH)
    ports["a"] = ("met1", right, between)

    # b from the second gate's outer bar, bottom from the lone nfet's drain
    draw.line("met1", second.b.center().x, middle_y, right, middle_y, LINE_WIDTH)
    ports["b"] = ("met1", right, middle_y)
    strip = lone.nfet.top_strip
    draw.line("met1", strip.right, strip.center().y, right, strip.center().y, LINE_WIDTH)
    ports["bottom"] = ("met1", right, strip.center().y)

    # rails
    vss, vdd = strip_rails(draw, frame, first.vss, first.vdd)
    ports["vss"] = ("met1", vss.center().x, vss.center().y)
    ports["vdd"] = ("met1", vdd.center().x, vdd.center().y)
    return ports


def bottom_sizes(args):
    sizes = {}
    if args.sizing:
        file = read_sizes(args.sizing)
        sizes = {key: size(file, args.sizing, f"switches.bottom.{key}") for key in ("w", "l")}
    for key, option in (("w", "wb"), ("l", "lb")):
        if getattr(args, option) is not None:
            sizes[key] = getattr(args, option)
        elif key not in sizes:
            raise DrawingError(f"swgroup: no bottom switch {key}, give --sizing or --{option}")
    return sizes


def main():
    parser = switch_parser("swgroup", "sampling")
    parser.add_argument("--wb", type=float, help="bottom plate nfet width in um, over the sizing's")
    parser.add_argument("--lb", type=float, help="bottom plate nfet length in um, over the sizing's")
    args = switch_options(parser.parse_args(), "swgroup", "sampling")
    bottom = bottom_sizes(args)

    layout = generate(devices(args.sizes, bottom), args.work / "devices.gds")
    top = layout.create_cell("swgroup")
    ports = draw_swgroup(layout, top, args.sizes, bottom)
    draw = Drawing(layout, top)
    for name, (layer, x, y) in ports.items():
        draw.label(layer, name, x, y)
    finish(layout, top, args.out)


if __name__ == "__main__":
    run(main)

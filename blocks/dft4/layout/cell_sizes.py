#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from diasc.drawing import DrawingError, measure_mosfets, read_sizes, run, size, switch_sizes

ROOT = Path(__file__).resolve().parents[3]
SIZING = "blocks/dft4/sizing.yaml"
WORK = Path("build/cell_sizes")
DOC = Path("doc/switch_cells.rst")

# cell: sizing group and the study's nfet widths, with wp (and swgroup's wb) twice wn
CELLS = {
    "driver": ("driver", (0.42, 1.0, 2.0)),
    "tgate": ("processing", (0.42, 1.0, 2.0)),
    "swgroup": ("sampling", (1.0, 2.0, 4.0)),
}
STUDY_LENGTH = 0.15

# netlist parameter of each cell: key of the drawn sizes
PARAMETERS = {
    "driver": {"wn": "wn", "wp": "wp", "l": "l"},
    "tgate": {"wn": "wn", "wp": "wp", "l": "l"},
    "swgroup": {"wsn": "wn", "wsp": "wp", "ls": "l", "wb": "wb", "lb": "lb"},
}
# drawn sizes: device cell of the script and the dimension measured on it
DEVICES = {"wn": ("nfet", "w"), "wp": ("pfet", "w"), "l": ("nfet", "l"), "wb": ("bottom", "w")}

CONFIG = """\
include = "signoff/dft4.limits.toml"
name = "{name}"

[library]
cells = {cells}
layout = "{folder}/{{cell}}.gds"
schematic = "{folder}/{{cell}}.spice"
"""

HEAD = """\
.. written by `make cell-sizes` (python3 blocks/dft4/layout/cell_sizes.py), do not edit by hand

Switch cells
============

The driver, tgate and swgroup cells of dft4 are drawn by ``blocks/dft4/layout/driver.py``,
``tgate.py`` and ``swgroup.py`` from the devices of Magic's sky130 generators, placed and wired
with ``diasc/drawing.py``. Each transistor sits in its own guard ring and is turned so that its
width runs along x. The driver and the tgate hold one nfet under one pfet. The swgroup holds two
such pairs, wired as the transmission gates from in to a and from in to b, and to their right a
lone nfet that grounds the bottom plates, with the pfet row above it left free for wiring.

The nfet rings carry the vss rail on the cell's bottom edge and the pfet rings the vdd rail on
the top edge, both in metal 1 across the whole cell. The well and the ring implants reach the
sides and the rail edges, every tap keeps half the 0.27 um tap spacing to the boundary, and
signal lines stop 0.07 um short of the sides. Cells abutted in a row, or rows mirrored about a
rail, are meant to join their rails, wells and implants and nothing else. A row of driver,
tgate and swgroup cells with mirrored rows above and below was drawn once and was clean in
signoff drc. That abutment is not part of CI. The height of a cell does not change with the
device widths, and its width follows the wider device of each column.

The driver and tgate scripts read their widths from ``switches.driver`` and
``switches.processing`` of ``{sizing}``, and take ``--wn``, ``--wp`` and ``--l``
over them. The swgroup script reads its transmission gates from ``switches.sampling`` and its
bottom plate nfet from ``switches.bottom``. It takes the same three options for the gates, and
``--wb`` and ``--lb`` for the bottom plate nfet.

Ports
-----

Every port is labelled in the top cell, on metal 1 unless the table gives metal 2. The swgroup's
inputs are on its left side and its array nets on the right.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Place
   * - driver
     - in
     - left side, between the devices, joined to both gates
   * - driver
     - out
     - right side, between the devices
   * - tgate
     - phi
     - left side, level with the nfet gate
   * - tgate
     - phib
     - left side, level with the pfet gate
   * - tgate
     - a
     - left side, between the devices
   * - tgate
     - b
     - right side, between the devices
   * - swgroup
     - in
     - left side, between the devices
   * - swgroup
     - smp
     - left side, level with the nfet gates, on metal 1 and metal 2
   * - swgroup
     - smpb1
     - left side, level with the pfet gates
   * - swgroup
     - smpb2
     - left side, metal 2 over the vdd rail
   * - swgroup
     - bot
     - left side, metal 2 over the vss rail
   * - swgroup
     - a
     - right side, above the lone nfet
   * - swgroup
     - b
     - right side, between the devices
   * - swgroup
     - bottom
     - right side, level with the lone nfet's drain
   * - all
     - vdd, vss
     - top and bottom rails

Sampler test cell
-----------------

``blocks/dft4/layout/sampler.py`` draws the ``sampler`` cell that signoff extracts for the
sampler benches. It abuts the drawn driver twice and a swgroup in one strip, the drivers making
smpb1 and smpb2 from smp, and places four unit MiMs of ``unit_capacitor`` on one metal 3 bottom
plate at the swgroup's array side. The two units of a form the lower row and the two of b the
upper row, each with its bottom plate contact strip on the outer edge. The top plates are joined
along each row in metal 4 and brought to the swgroup through via stacks that keep 1.34 um from
every MiM (capm.11). The inner nets bottom, smpb1 and smpb2 are labelled in the top cell beside
the ports, so that benches can probe them.

Drawn sizes
-----------

The table gives each cell at the sizing and at three study widths, with wp = 2 wn, the
swgroup's wb = 2 wn and L = {length} um. Device sizes are measured on the drawn gates, and the
cell size is its boundary. Each drawing was run through ``signoff run --only drc,lvs`` with a
temporary configuration that pairs it with its schematic netlist at the same widths, and the
last column gives that run's verdict.

"""


TABLE_HEAD = ["Cell", "Drawing", "wn (um)", "wp (um)", "wb (um)", "L (um)", "Width (um)",
              "Height (um)", "Area (um2)", "drc, lvs"]


def format_row(values, widths):
    return "  ".join(value.ljust(width) for value, width in zip(values, widths)).rstrip()


def sizing_sizes(cell):
    group, _ = CELLS[cell]
    sizes = switch_sizes(SIZING, group)
    if cell == "swgroup":
        file = read_sizes(SIZING)
        sizes["wb"] = size(file, SIZING, "switches.bottom.w")
        sizes["lb"] = size(file, SIZING, "switches.bottom.l")
    return sizes


def study_sizes(cell, width):
    sizes = {"wn": width, "wp": 2 * width, "l": STUDY_LENGTH}
    if cell == "swgroup":
        sizes.update(wb=2 * width, lb=STUDY_LENGTH)
    return sizes


def draw(cell, sizes, folder):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    options = [item for key, value in sizes.items() for item in (f"--{key}", str(value))]
    command = [sys.executable, str(ROOT / "blocks/dft4/layout" / f"{cell}.py"), *options,
               "--work", str(folder / cell), "--out", str(folder / f"{cell}.gds")]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    if result.returncode:
        raise DrawingError(f"{cell} at {sizes}: {result.stderr.strip()}")

    layout = db.Layout()
    layout.read(str(folder / f"{cell}.gds"))
    frame = layout.cell(cell).dbbox()
    drawn = {"width": frame.width(), "height": frame.height()}
    for key, (device, dimension) in DEVICES.items():
        name = f"{cell}_{device}"
        if layout.has_cell(name):
            drawn[key] = measure_mosfets(layout, layout.cell(name))[0][dimension]
    return drawn


# the schematic netlist with its default widths set to the drawing's
def schematic(cell, sizes, folder):
    source = Path("build/netlist") / f"{cell}.spice"
    if not source.is_file():
        raise DrawingError(f"{source}: no such netlist, make it first")

    def widths(match):
        line = match.group(0)
        for parameter, key in PARAMETERS[cell].items():
            line, count = re.subn(rf"\b{parameter}=\S+", f"{parameter}={sizes[key]:g}", line)
            if count != 1:
                raise DrawingError(f"{source}: the .subckt line of {cell} has no {parameter}")
        return line

    text, count = re.subn(rf"^\.subckt {cell} .*$", widths, source.read_text(), flags=re.M)
    if count != 1:
        raise DrawingError(f"{source}: no .subckt line of {cell}")
    (folder / f"{cell}.spice").write_text(text)


def check(name, folder, cells):
    with tempfile.TemporaryDirectory() as temporary:
        config = Path(temporary) / f"{name}.toml"
        config.write_text(CONFIG.format(name=name, cells=json.dumps(cells), folder=folder))
        try:
            result = subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs"],
                                    capture_output=True, text=True)
        except FileNotFoundError:
            raise DrawingError("signoff is not on PATH") from None
    report = Path("build/signoff") / name / "report.json"
    if not report.is_file():
        last = (result.stdout.strip().splitlines() or ["no output"])[-1]
        raise DrawingError(f"signoff wrote no {report} ({last})")
    checks = json.loads(report.read_text())["checks"]
    verdicts = {}
    for cell in cells:
        states = {}
        for group in ("drc", "lvs"):
            items = [item for item in checks.get(group, {}).get("items", []) if item["name"] == cell]
            states[group] = items[0]["status"] if items else "not run"
        if set(states.values()) == {"pass"}:
            verdicts[cell] = "clean"
        else:
            verdicts[cell] = ", ".join(f"{group} {state}" for group, state in states.items())
    return verdicts


def main():
    os.chdir(ROOT)
    drawings = {"sizing": {cell: sizing_sizes(cell) for cell in CELLS}}
    for cell, (_, widths) in CELLS.items():
        for width in widths:
            drawings.setdefault(f"w{width:g}", {})[cell] = study_sizes(cell, width)

    rows = []
    failed = False
    for label, sizes in drawings.items():
        folder = WORK / label
        folder.mkdir(parents=True, exist_ok=True)
        drawn = {}
        for cell in sizes:
            drawn[cell] = draw(cell, sizes[cell], folder)
            schematic(cell, sizes[cell], folder)
        verdicts = check("cell_sizes_" + label.replace(".", ""), folder, list(sizes))
        for cell in sizes:
            rows.append((cell, label, drawn[cell], verdicts[cell]))
            failed |= verdicts[cell] != "clean"

    order = list(CELLS)
    rows.sort(key=lambda row: (order.index(row[0]), row[1] != "sizing", row[2]["wn"]))
    table = [TABLE_HEAD]
    for cell, label, drawn, verdict in rows:
        values = [cell, "sizing" if label == "sizing" else "study"]
        values += [f"{drawn[key]:g}" if key in drawn else "" for key in ("wn", "wp", "wb", "l")]
        values += [f"{drawn['width']:.3f}", f"{drawn['height']:.3f}",
                   f"{drawn['width'] * drawn['height']:.2f}", verdict]
        table.append(values)
    widths = [max(len(row[column]) for row in table) for column in range(len(TABLE_HEAD))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, format_row(table[0], widths), rule]
    lines += [format_row(row, widths) for row in table[1:]]
    lines.append(rule)
    print("\n".join(lines))
    DOC.write_text(HEAD.format(sizing=SIZING, length=STUDY_LENGTH) + "\n".join(lines) + "\n")
    print(f"wrote {DOC}")
    if failed:
        raise DrawingError("a drawing is not clean in drc and lvs, see the table")


if __name__ == "__main__":
    run(main)

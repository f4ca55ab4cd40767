import os
import re
import subprocess
import sys

import klayout.db as db
import pytest
import yaml

from conftest import ROOT
from diasc.drawing import (LABELS, LAYERS, Device, Drawing, DrawingError, cell_labels, generate,
                           measure_mosfets, snap)

SIZING = ROOT / "blocks" / "dft4" / "sizing.yaml"
LAYOUT = ROOT / "blocks" / "dft4" / "layout"
GROUPS = {"driver": "driver", "tgate": "processing"}
STUDY = {"driver": (0.42, 1.0, 2.0), "tgate": (0.42, 1.0, 2.0), "swgroup": (1.0, 2.0, 4.0)}
SWGROUP_PORTS = {"in", "smp", "smpb1", "smpb2", "bot", "bottom", "a", "b", "vdd", "vss"}
SAMPLER_LABELS = {"in", "smp", "bot", "a", "b", "vdd", "vss", "bottom", "smpb1", "smpb2"}



def draw_cell(cell, folder, *options):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    out = folder / f"{cell}.gds"
    result = subprocess.run([sys.executable, str(LAYOUT / f"{cell}.py"), *options,
                             "--work", str(folder / cell), "--out", str(out)],
                            env=environment, capture_output=True, text=True, cwd=ROOT)
    return result, out


def read(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(cell)


def test_snap():
    assert snap(0.0124) == pytest.approx(0.01)
    assert snap(1.0026) == pytest.approx(1.005)
    assert snap(-0.2376) == pytest.approx(-0.24)


def test_via_stack_layers():
    layout = db.Layout()
    draw = Drawing(layout, layout.create_cell("stack"))
    draw.stack(1.0, 2.0, 1, 3)
    drawn = {name for name in LAYERS if not draw.shapes(name).is_empty()}
    assert drawn == {"met1", "via1", "met2", "via2", "met3"}
    cut = next(draw.shapes("via1").each()).dbox
    assert (cut.width(), cut.height()) == pytest.approx((0.15, 0.15))
    assert cut.center().x == pytest.approx(1.0) and cut.center().y == pytest.approx(2.0)


def test_label_on_metal():
    layout = db.Layout()
    draw = Drawing(layout, layout.create_cell("label"))
    draw.label_box("met2", "phi", db.DBox(0, 0, 1, 0.4))
    texts = list(layout.top_cell().shapes(layout.layer(*LABELS["met2"])).each())
    assert [shape.text.string for shape in texts] == ["phi"]
    assert texts[0].text.x * layout.dbu == pytest.approx(0.5)


@pytest.mark.parametrize("cell", ["driver", "tgate"])
def test_drawn_widths_are_the_sizing(cell, tmp_path, magic):
    result, out = draw_cell(cell, tmp_path, "--sizing", str(SIZING))
    assert result.returncode == 0, result.stderr
    layout, top = read(out, cell)
    sizes = yaml.safe_load(SIZING.read_text())["switches"][GROUPS[cell]]
    drawn = {device["kind"]: device for device in measure_mosfets(layout, top)}
    assert drawn["n"]["w"] == pytest.approx(sizes["wn"])
    assert drawn["p"]["w"] == pytest.approx(sizes["wp"])
    assert drawn["n"]["l"] == drawn["p"]["l"] == pytest.approx(sizes["l"])


def test_share2_drawn_widths_are_its_sizes(tmp_path, magic):
    sizes_file = ROOT / "blocks" / "dft4" / "share2.yaml"
    result, out = draw_cell("share2", tmp_path, "--sizes", str(sizes_file))
    assert result.returncode == 0, result.stderr
    layout, top = read(out, "share2")
    sizes = yaml.safe_load(sizes_file.read_text())
    drawn = measure_mosfets(layout, top)
    wanted = sorted([("n", sizes[group]["wn"]) for group in ("switch", "driver")]
                    + [("p", sizes[group]["wp"]) for group in ("switch", "driver")])
    assert [(device["kind"], device["w"]) for device in drawn] == wanted
    assert {device["l"] for device in drawn} == {sizes["switch"]["l"]}


@pytest.mark.parametrize("value, message", [
    (None, "no key switches.processing.wn"),
    ("wide", "switches.processing.wn is 'wide', not a size in um"),
])
def test_bad_sizing_key(value, message, tmp_path):
    sizes = yaml.safe_load(SIZING.read_text())
    if value is None:
        del sizes["switches"]["processing"]["wn"]
    else:
        sizes["switches"]["processing"]["wn"] = value
    sizing = tmp_path / "sizing.yaml"
    sizing.write_text(yaml.safe_dump(sizes))
    result, out = draw_cell("tgate", tmp_path, "--sizing", str(sizing))
    assert result.returncode == 1
    assert result.stderr == f"tgate: {sizing}: {message}\n"
    assert not out.exists()


def test_magic_without_gds_fails(tmp_path, magic):
    gds = tmp_path / "devices.gds"
    with pytest.raises(DrawingError, match=re.escape(f"{gds}: magic wrote no GDS")):
        generate([Device("broken", "sky130_fd_pr__no_such_device", {"w": 1.0})], gds)


@pytest.mark.parametrize("cell", list(STUDY))
def test_cells_grow_with_width(cell, tmp_path, magic):
    areas = []
    for width in STUDY[cell]:
        options = ["--wn", str(width), "--wp", str(2 * width), "--l", "0.15"]
        if cell == "swgroup":
            options += ["--wb", str(2 * width), "--lb", "0.15"]
        result, out = draw_cell(cell, tmp_path / f"{width:g}", *options)
        assert result.returncode == 0, result.stderr
        layout, top = read(out, cell)
        frame = top.dbbox()
        areas.append(frame.width() * frame.height())
    assert areas == sorted(areas) and len(set(areas)) == 3, (cell, areas)


# the labels of the top cell that sit on a shape of their own metal
def labels_on_metal(layout, top):
    found = set()
    for text, metal, x, y in cell_labels(layout, top):
        metal_region = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal])))
        spot = db.Region(db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(layout.dbu))
        if not (metal_region & spot).is_empty():
            found.add(text)
    return found


def test_swgroup_is_the_sizing(tmp_path, magic):
    result, out = draw_cell("swgroup", tmp_path, "--sizing", str(SIZING))
    assert result.returncode == 0, result.stderr
    layout, top = read(out, "swgroup")
    switches = yaml.safe_load(SIZING.read_text())["switches"]
    sampling, bottom = switches["sampling"], switches["bottom"]
    wanted = sorted([("n", sampling["wn"], sampling["l"])] * 2 + [("n", bottom["w"], bottom["l"])]
                    + [("p", sampling["wp"], sampling["l"])] * 2)
    assert sorted((device["kind"], device["w"], device["l"])
                  for device in measure_mosfets(layout, top)) == wanted
    assert labels_on_metal(layout, top) >= SWGROUP_PORTS


def test_sampler_is_the_sizing(tmp_path, magic):
    result, driver = draw_cell("driver", tmp_path, "--sizing", str(SIZING))
    assert result.returncode == 0, result.stderr
    result, out = draw_cell("sampler", tmp_path, "--sizing", str(SIZING), "--driver", str(driver))
    assert result.returncode == 0, result.stderr
    layout, top = read(out, "sampler")
    sizes = yaml.safe_load(SIZING.read_text())
    switches = sizes["switches"]
    sampling, bottom, drivers = switches["sampling"], switches["bottom"], switches["driver"]
    wanted = sorted([("n", sampling["wn"])] * 2 + [("n", bottom["w"])] + [("p", sampling["wp"])] * 2
                    + [("n", drivers["wn"]), ("p", drivers["wp"])] * 2)
    assert sorted((device["kind"], device["w"]) for device in measure_mosfets(layout, top)) == wanted

    capm = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["capm"]))).merged()
    units = sorted(sorted((box.width(), box.height()))
                   for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in capm.each()))
    unit = sorted((sizes["unit_capacitor"]["w"], sizes["unit_capacitor"]["l"]))
    assert units == [pytest.approx(unit)] * 4
    assert labels_on_metal(layout, top) >= SAMPLER_LABELS

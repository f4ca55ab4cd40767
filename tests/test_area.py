import dataclasses
import re
import time

import pytest

from conftest import ROOT, load_script
from diasc import area
from diasc.area import AreaError, Point, area_um2, read_model
from diasc.block import load_block

CASES = ROOT / "tests" / "cases" / "area"
FLOORPLAN = ROOT / "blocks" / "dft4" / "layout" / "floorplan.py"
# inside the drawn range and none of the fit's points, with a unit that is not square
CHECK_POINT = Point(6.4, 7.3, 2.5, 0.6, 5.0)



def floorplan_script():
    return load_script(FLOORPLAN, "floorplan_script")


def test_model_holds_to_a_drawn_floorplan(tmp_path, magic):
    model = read_model()
    assert CHECK_POINT not in area.fit_points(model.ranges["unit"][0])
    start = time.monotonic()
    summary = area.draw(CHECK_POINT, tmp_path)
    seconds = time.monotonic() - start
    width, height = summary["drawn"]
    drawn = width * height
    modelled = model.area_um2(CHECK_POINT)
    assert abs(modelled - drawn) <= 0.02 * drawn, (
        f"model {modelled:.0f} um2, drawn {drawn:.0f} um2 at {CHECK_POINT} ({seconds:.1f} s to draw); "
        f"the drawing has changed since {model.path} was made, run `{area.COMMAND}`")


@pytest.mark.parametrize("field, step", [
    ("unit_w", -0.01), ("unit_w", 0.01), ("unit_l", -0.01), ("unit_l", 0.01),
    ("sampling_wn", -0.01), ("sampling_wn", 0.01), ("processing_wn", -0.01), ("processing_wn", 0.01),
    ("bottom_w", -0.01), ("bottom_w", 0.01),
])
def test_point_just_outside_the_range_is_refused(field, step):
    model = read_model()
    name = "unit" if field.startswith("unit") else field
    low, high = model.ranges[name]
    edge = low if step < 0 else high
    values = dataclasses.asdict(CHECK_POINT)
    values[field] = edge
    assert area_um2(**values) > 0
    values[field] = edge + step
    with pytest.raises(AreaError, match=re.escape(f"{name} {edge + step!r} um is outside")):
        area_um2(**values)


def test_width_is_the_wider_of_core_and_band():
    model = read_model(CASES / "model.txt")
    # the swgroup band is the wider: 43 + 16 * 4 + 4 * 8 + 8 against 30 + 59 + 2 * 5.34 + 45
    assert model.size(Point(5.9, 5.9, 4, 0.42, 8)) == pytest.approx((147.0, 198.0))
    # the core is the wider: 30 + 80 + 2 * 6.5 + 45 against 43 + 16 + 8 + 8
    assert model.size(Point(8, 8, 1, 1, 2)) == pytest.approx((168.0, 219.0))
    assert area_um2(8, 8, 1, 1, 2, table=CASES / "model.txt") == pytest.approx(168.0 * 219.0)


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "No such file"),
    ("garbled_number.txt", "'6a4' is not a number"),
    ("not_finite.txt", "'nan' is not a finite number"),
    ("missing_field.txt", "no height_fixed"),
    ("missing_range.txt", "no range unit"),
    ("twice.txt", "width_ring is given twice"),
    ("short_line.txt", "swgroup_strip holds 3 numbers, found 2"),
    ("reversed_range.txt", "range bottom_w runs from 8 to 2"),
    ("unknown_line.txt", "unknown line 'area'"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(AreaError, match=message):
        area_um2(6.9, 6.9, 2, 0.42, 4, table=CASES / case)


def test_fixed_part_must_agree_between_points():
    assert area._fixed([10.0, 10.05], "width") == pytest.approx(10.025)
    with pytest.raises(AreaError, match="differs by 0.060 um"):
        area._fixed([10.06, 10.0], "width")


def test_linear_fit_refuses_a_bend():
    coefficients, residual = area._linear([[1.0, 2.0, 4.0]], [3.0, 5.0, 9.0], "strip")
    assert coefficients == pytest.approx((1.0, 2.0)) and residual < 1e-9
    with pytest.raises(AreaError, match="strip is not linear"):
        area._linear([[1.0, 2.0, 4.0]], [3.0, 5.0, 10.0], "strip")


def test_least_unit_holds_the_noise_row_and_one_step_less_does_not():
    block = load_block(ROOT / "blocks" / "dft4" / "dft4.yaml", ROOT)
    side, noise = area.smallest_unit(block)
    limit = block.limit("noise").high
    assert noise <= limit
    smaller = round(side - area.UNIT_GRID, 6)
    from diasc.budget import bin_noise
    assert bin_noise(block, smaller, smaller, block.corner("ss"))[1] ** 0.5 * 1e6 > limit


def test_channel_density_is_the_most_overlapping_spans():
    density = floorplan_script().density
    assert density([(0, 1), (2, 3)]) == 1
    assert density([(0, 2), (1, 3), (5, 6)]) == 2
    assert density([(5, 6), (1, 3), (0, 2)]) == 2
    # touching spans share their end, so they take two tracks
    assert density([(1, 2), (0, 1)]) == 2

import re
import shutil

import klayout.db as db
import pytest

from conftest import ROOT
from diasc import area, layout_caps
from diasc.layout_caps import (PHASE_LINES, LayoutCapsError, operand_wiring, phase_line_capacitance, read_lines,
                               read_table, read_wiring)
from test_arraycheck import OPERAND_WIRING, extracted

CASES = ROOT / "tests" / "cases" / "layout_caps"
FEMTO = 1e-15
ATTO = 1e-18
SIZING = (6.9, 6.9, 2.0, 0.42, 4.0)
# inside the drawn range and none of the fit's sides
CHECK_SIDE = 6.4

# Magic's sky130A.tech, nominal extract variant: area cap in aF/um2 and perimeter cap in aF/um to the substrate,
# and the sidewall cap between parallel metal 3 edges, 74 aF/um over (separation + 0.4 um)
MET1 = (25.78, 40.57)
MET2 = (17.5, 37.76)
MET3 = (12.37, 40.99)
MET3_SIDEWALL = (74.0, 0.4)


def plate(width, length, caps):
    """Capacitance in aF of a drawn rectangle to the substrate, area and perimeter."""
    return width * length * caps[0] + 2 * (width + length) * caps[1]


# the array's wiring

def test_wiring_model_holds_to_a_drawn_array(tmp_path, magic):
    assert shutil.which("signoff"), "signoff is not on PATH"
    model = read_table()
    assert CHECK_SIDE not in layout_caps.array_sides(*model.ranges["unit"])
    drawn = layout_caps.measure_array(CHECK_SIDE, tmp_path)
    modelled = operand_wiring(CHECK_SIDE)
    for kind, found, expected in zip(layout_caps.WIRING, drawn, modelled):
        assert found == pytest.approx(expected, rel=0.01), (
            f"{kind} wiring at {CHECK_SIDE} um: drawn {found / FEMTO:.3f} fF, model {expected / FEMTO:.3f} fF; "
            f"the drawing has changed since {model.path} was made, run `{layout_caps.COMMAND}`")


@pytest.mark.parametrize("low, high", [("s0_ip1", "s3_qn2"), ("s3_qn2", "s0_ip1")])
def test_wiring_least_mean_and_largest_in_both_orders(tmp_path, low, high):
    netlist = extracted(tmp_path, wiring=[(low, "vss", 0.2e-15), (high, "s1_qp1", 0.9e-15)])
    least, mean, largest = layout_caps.wiring_of(netlist)
    assert least == pytest.approx(OPERAND_WIRING, rel=1e-6)
    assert largest == pytest.approx(OPERAND_WIRING + 0.9e-15, rel=1e-6)
    assert mean == pytest.approx(OPERAND_WIRING + (0.2e-15 + 2 * 0.9e-15) / 32, rel=1e-6)


def test_wiring_of_a_missing_array_fails(tmp_path):
    with pytest.raises(LayoutCapsError, match="no such netlist"):
        layout_caps.wiring_of(tmp_path / "caparray.spice")


def test_schematic_takes_the_drawn_unit(tmp_path):
    source = tmp_path / "source.spice"
    source.write_text("** sch_path: caparray.sch\n.subckt caparray s0_ip1 bot0_ip vss cw=6.9 cl=6.9\n"
                      "XC1 s0_ip1 bot0_ip sky130_fd_pr__cap_mim_m3_1 W='cw' L='cl' MF=1 m=1\n.ends\n")
    text = layout_caps.unit_schematic(6.4, source, tmp_path / "out.spice").read_text()
    assert ".subckt caparray s0_ip1 bot0_ip vss cw=6.4 cl=6.4\n" in text
    assert "W='cw' L='cl'" in text


def test_schematic_without_the_unit_fails(tmp_path):
    source = tmp_path / "source.spice"
    source.write_text(".subckt caparray s0_ip1 bot0_ip vss cw=6.9\n.ends\n")
    with pytest.raises(LayoutCapsError, match="sets cl 0 times"):
        layout_caps.unit_schematic(6.4, source, tmp_path / "out.spice")
    with pytest.raises(LayoutCapsError, match="No such file"):
        layout_caps.unit_schematic(6.4, tmp_path / "none.spice", tmp_path / "out.spice")


def bump_for(xs, bend, limit):
    """A bump at the last of xs that leaves the straight line's largest residual at bend times limit."""
    _, residual = layout_caps._linear([xs], [0.0] * (len(xs) - 1) + [1.0], 2.0, "probe")
    return bend * limit / residual


@pytest.mark.parametrize("bend, fails", [(0.99, False), (1.01, True)])
def test_wiring_fit_refuses_a_bend_past_its_limit(bend, fails):
    sides = (5.9, 7.0, 8.0)
    bump = bump_for(sides, bend, layout_caps.WIRING_RESIDUAL)
    measured = [tuple(30e-15 + 5e-15 * (side - 5.9) + (bump if side == 8.0 else 0.0) for _ in range(3))
                for side in sides]
    if fails:
        with pytest.raises(LayoutCapsError, match="least wiring per operand is not linear"):
            layout_caps.fit_wiring(sides, measured)
    else:
        _, residual = layout_caps.fit_wiring(sides, measured)
        assert residual == pytest.approx(bend * layout_caps.WIRING_RESIDUAL)


# phase lines

def test_phi1_at_the_sizing_against_its_drawn_geometry():
    # phi1 as drawn at the sizing: a 0.3 by 127.33 um metal 3 line with 16 via stacks, each a 0.5 um metal 3
    # pad (0.2 um past the line), a 0.4 um metal 2 pad and a 0.23 by 1.165 um metal 1 stub to a driver input
    line = plate(0.3, 127.33, MET3) + 16 * (0.5 * 0.2 * MET3[0] + 2 * 0.2 * MET3[1])
    stubs = 16 * (plate(0.4, 0.4, MET2) + plate(0.23, 1.165, MET1))
    hand = (line + stubs) * ATTO
    assert phase_line_capacitance(*SIZING)["phi1"] == pytest.approx(hand, rel=0.05)


def test_bot1_at_the_sizing_against_its_drawn_geometry():
    # bot1 as drawn at the sizing: a 0.3 um metal 3 line across each of the two 90.96 um swgroup bands,
    # 0.6 um short of either end, between bot0 and bot2 at 0.6 um, and a 0.23 by 10.2 um metal 2 stub in
    # each band. The neighbours shield most of the line's fringe, which the hand figure leaves out, so the
    # extraction lies about 10 % above it.
    length = 90.96 - 2 * 0.6 + 0.3
    coupling = 2 * length * MET3_SIDEWALL[0] / (0.6 + MET3_SIDEWALL[1])
    hand = 2 * (length * 0.3 * MET3[0] + coupling + plate(0.23, 10.2, MET2)) * ATTO
    assert phase_line_capacitance(*SIZING)["bot1"] == pytest.approx(hand, rel=0.15)


def wiring_layout(path, pieces, covered=None):
    """A floorplan top cell of isolated metal 3 lines, 0.3 by 20 um, 30 um apart, each piece with its label.

    covered puts a subcell's metal 3 plate over that line.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(area.TOP)
    metal, label = layout.layer(70, 20), layout.layer(70, 5)
    for number, name in enumerate(pieces):
        x = 30.0 * number
        top.shapes(metal).insert(db.DBox(x, 0, x + 0.3, 20))
        top.shapes(label).insert(db.DText(name, db.DTrans(x + 0.15, 10)))
        if name == covered:
            cell = layout.create_cell("covering")
            cell.shapes(layout.layer(70, 20)).insert(db.DBox(x - 2, -2, x + 2, 22))
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


def test_extraction_adds_up_pieces_and_leaves_out_the_cells(tmp_path, magic):
    gds = wiring_layout(tmp_path / "lines.gds", [*PHASE_LINES, "phi1"], covered="bot0")
    found = layout_caps.measure_lines(gds, tmp_path / "lines")
    single = plate(0.3, 20, MET3) * ATTO
    assert found["phi2"] == pytest.approx(single, rel=0.05)
    assert found["phi1"] == pytest.approx(2 * found["phi2"], rel=0.02)
    assert found["bot0"] == pytest.approx(found["bot1"], rel=0.02)


def test_extraction_without_a_line_fails(tmp_path, magic):
    gds = wiring_layout(tmp_path / "lines.gds", [line for line in PHASE_LINES if line != "smp2"])
    with pytest.raises(LayoutCapsError, match="no smp2"):
        layout_caps.measure_lines(gds, tmp_path / "lines")


def test_wiring_netlist_totals_every_capacitor_on_a_net():
    totals = read_wiring(CASES / "wiring.spice")
    assert totals["phi1"] == pytest.approx(1.25e-15)
    assert totals["smp1"] == pytest.approx(6.5e-15)
    assert totals["smp2"] == pytest.approx(7.5e-15)
    assert totals["bot0"] == pytest.approx(7.5e-15)
    assert totals["VSUBS"] == pytest.approx(55e-15)
    assert list(read_lines(CASES / "wiring.spice")) == list(PHASE_LINES)


@pytest.mark.parametrize("case, message", [
    ("none.spice", "No such file"),
    ("wiring_cut_short.spice", "no complete .subckt dft4_floorplan"),
    ("wiring_resistor.spice", "'R0 phi1 phi2 10' is not a wiring capacitor"),
    ("wiring_garbled.spice", "'2.5x' is not a value in F"),
    ("wiring_no_phi2.spice", "no phi2"),
])
def test_bad_wiring_netlist_fails(case, message):
    with pytest.raises(LayoutCapsError, match=re.escape(message)):
        read_lines(CASES / case)


@pytest.mark.parametrize("bend, fails", [(0.99, False), (1.01, True)])
def test_line_fit_refuses_a_bend_past_its_limit(bend, fails):
    points = area.fit_points(5.9)
    summaries = [{"swgroup_strip": 43 + 16 * point.sampling_wn + 4 * point.bottom_w} for point in points]
    measured = [{line: 10e-15 + (1e-15 * point.unit_l if line.startswith("phi") else 0.3e-15 * summary["swgroup_strip"])
                 for line in PHASE_LINES} for point, summary in zip(points, summaries)]
    measured[-1]["phi2"] += bump_for([point.unit_l for point in points], bend, layout_caps.LINE_RESIDUAL)
    if fails:
        with pytest.raises(LayoutCapsError, match="phi2 is not linear"):
            layout_caps.fit_lines(points, measured, summaries)
        return
    lines, _ = layout_caps.fit_lines(points, measured, summaries)
    for point, found in zip(points, measured):
        values = (point.unit_w, point.unit_l, point.sampling_wn, point.processing_wn, point.bottom_w)
        for line in ("phi1", "smp0", "bot3"):
            constant, *slopes = lines[line]
            assert constant + sum(slope * value for slope, value in zip(slopes, values)) == pytest.approx(
                found[line], rel=1e-9)


# table

def test_model_evaluates_the_table():
    assert operand_wiring(6, table=CASES / "model.txt") == pytest.approx((32e-15, 32.2e-15, 33e-15))
    found = phase_line_capacitance(6, 7, 2, 0.5, 4, table=CASES / "model.txt")
    assert list(found) == list(PHASE_LINES)
    assert found["phi1"] == pytest.approx(14e-15)
    assert found["smp1"] == pytest.approx(35e-15)
    assert found["bot3"] == pytest.approx(26e-15)


@pytest.mark.parametrize("step", [-0.01, 0.01])
def test_unit_side_just_outside_the_range_is_refused(step):
    low, high = read_table().ranges["unit"]
    edge = low if step < 0 else high
    assert all(value > 0 for value in operand_wiring(edge))
    with pytest.raises(LayoutCapsError, match=re.escape(f"unit {edge + step!r} um is outside")):
        operand_wiring(edge + step)


@pytest.mark.parametrize("field, step", [
    ("unit_w", -0.01), ("unit_w", 0.01), ("unit_l", -0.01), ("unit_l", 0.01),
    ("sampling_wn", -0.01), ("sampling_wn", 0.01), ("processing_wn", -0.01), ("processing_wn", 0.01),
    ("bottom_w", -0.01), ("bottom_w", 0.01),
])
def test_point_just_outside_the_range_is_refused(field, step):
    model = read_table()
    name = "unit" if field.startswith("unit") else field
    low, high = model.ranges[name]
    edge = low if step < 0 else high
    values = dict(zip(layout_caps.VARIABLES, SIZING))
    values[field] = edge
    assert all(value > 0 for value in phase_line_capacitance(**values).values())
    values[field] = edge + step
    with pytest.raises(LayoutCapsError, match=re.escape(f"{name} {edge + step!r} um is outside")):
        phase_line_capacitance(**values)


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "No such file"),
    ("garbled_number.txt", "'5a' is not a number"),
    ("not_finite.txt", "'nan' is not a finite number"),
    ("missing_line.txt", "no line bot3"),
    ("missing_wiring.txt", "no wiring largest"),
    ("missing_range.txt", "no range unit"),
    ("twice.txt", "line phi2 is given twice"),
    ("short_line.txt", "a line is 'line NAME C0"),
    ("reversed_range.txt", "range bottom_w runs from 8 to 2"),
    ("unknown_line.txt", "unknown line 'area'"),
    ("unknown_kind.txt", "a wiring line is 'wiring KIND A B'"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(LayoutCapsError, match=re.escape(message)):
        operand_wiring(6.9, table=CASES / case)


def test_committed_table_says_what_wrote_it():
    first = layout_caps.TABLE.read_text().splitlines()[0]
    assert first == f"# generated by `{layout_caps.COMMAND}`, do not edit by hand"


def test_report_at_the_sizing():
    from diasc.sizing import load_sizing

    lines = layout_caps.report()
    unit = load_sizing(ROOT / "blocks" / "dft4" / "sizing.yaml").unit_width
    assert any(line.split()[:1] == [f"{unit:g}"] for line in lines)
    for name in PHASE_LINES:
        assert any(line.split()[:1] == [name] for line in lines)
    assert any("ff (1.95 V)" in line for line in lines)

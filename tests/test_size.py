import math

import pytest

from conftest import ROOT
from diasc import budget, size
from diasc.block import load_block
from diasc.cli import main
from diasc.sampler import load_sampler_table
from diasc.sizing import load_sizing

SIZING = ROOT / "blocks" / "dft4" / "sizing.yaml"
# the reduced problem: unit and processing width free, the rest at the sizing's values
FIXED = ("sampling", "bottom", "vcm", "vfs", "track")
UNITS = (5.9, 6.6)
PROCESSING = (0.42, 0.62)


@pytest.fixture(scope="module")
def block():
    return load_block(ROOT / "blocks" / "dft4" / "dft4.yaml", ROOT)


@pytest.fixture(scope="module")
def sampler():
    return load_sampler_table()


def committed_point():
    sizing = load_sizing(SIZING, "dft4")
    return {"unit": sizing.unit_width, "sampling": sizing.switches["sampling"]["wn"],
            "processing": sizing.switches["processing"]["wn"], "bottom": sizing.switches["bottom"]["w"],
            "vcm": sizing.vcm, "vfs": sizing.vfs, "track": sizing.timing["track"]}


def test_committed_sizing_is_the_point_it_names(block, sampler):
    sizing = load_sizing(SIZING, "dft4")
    again = size.sizing_at(block, sampler, committed_point())
    assert again.switches == sizing.switches
    assert again.timing == pytest.approx(sizing.timing)


def test_no_neighbour_meets_every_row_with_less_area(block, sampler):
    # the point is held to the table strictly, its neighbours read the table as the search did
    point = committed_point()
    assert size.Problem(block, sampler, "area", strict=True).feasible(point)
    problem = size.Problem(block, sampler, "area")
    neighbours = problem.neighbours(point)
    assert neighbours
    cheaper = [one for one in neighbours if problem.feasible(one) and problem.cost(one) < problem.cost(point) - 1e-9]
    assert cheaper == []


def reduced(block, sampler):
    fixed = {name: committed_point()[name] for name in FIXED}
    problem = size.Problem(block, sampler, "area", fixed=fixed)
    for one in problem.variables:
        if one.name == "unit":
            problem.variables[problem.variables.index(one)] = size.Variable(
                one.name, one.about, *UNITS, one.grid, one.unit)
        if one.name == "processing":
            problem.variables[problem.variables.index(one)] = size.Variable(
                one.name, one.about, *PROCESSING, one.grid, one.unit)
    problem.free = [one for one in problem.variables if one.name not in fixed]
    return problem


def test_search_finds_the_plain_grid_optimum(block, sampler):
    search = reduced(block, sampler)
    found = search.search(generations=15, population=8)
    grid = reduced(block, sampler)
    best = None
    unit = UNITS[0]
    while unit <= UNITS[1] + 1e-9:
        processing = PROCESSING[0]
        while processing <= PROCESSING[1] + 1e-9:
            point = {**grid.fixed, "unit": round(unit, 2), "processing": round(processing, 2)}
            if grid.feasible(point) and (best is None or grid.cost(point) < grid.cost(best)):
                best = point
            processing += 0.02
        unit += 0.01
    assert best is not None and search.feasible(found)
    step = grid.cost({**best, "unit": round(best["unit"] + 0.01, 2)}) - grid.cost(best)
    assert abs(search.cost(found) - grid.cost(best)) <= step
    assert found["unit"] == pytest.approx(best["unit"], abs=0.011)


def test_energy_objective_names_the_area_row(block, sampler):
    with pytest.raises(size.Unmet, match="area"):
        size.size(block, sampler, "energy", generations=2, population=3)


def test_margins_either_side_of_each_room(block, sampler):
    rows = budget.evaluate(block, load_sizing(SIZING, "dft4"), sampler)
    for row, margin in size.margins(rows, "area"):
        assert math.isfinite(margin)
    noise = next(row for row in rows if row.name == "noise")
    for value, sign in ((noise.limit * size.NOISE_ROOM * 0.999, 1), (noise.limit * size.NOISE_ROOM * 1.001, -1)):
        moved = budget.Row(noise.name, noise.corner, value, noise.unit, noise.limit, noise.sense, [])
        (_, margin), = size.margins([moved], "area")
        assert margin * sign > 0
    sndr = next(row for row in rows if row.name == "sndr")
    for value, sign in ((sndr.limit + size.SNDR_ROOM_DB + 0.01, 1), (sndr.limit + size.SNDR_ROOM_DB - 0.01, -1)):
        moved = budget.Row(sndr.name, sndr.corner, value, sndr.unit, sndr.limit, sndr.sense, [])
        (_, margin), = size.margins([moved], "area")
        assert margin * sign > 0


def test_unknown_row_has_no_room():
    with pytest.raises(size.SizeError, match="gain"):
        size.margins([budget.Row("gain", "tt", 1.0, "dB", 0.0, "min", [])], "area")


@pytest.mark.parametrize("arguments, message", [
    (["--fs", "50e6", "--vdd", "1.8"], "--fs"),
    (["--fs", "100e6", "--vdd", "1.5"], "--vdd"),
    (["--fs", "100e6", "--vdd", "1.8", "--objective", "speed"], "--objective"),
])
def test_bad_requests_exit_2_and_keep_the_sizing(arguments, message, capsys, tmp_path):
    out = tmp_path / "sizing.yaml"
    out.write_text("kept\n")
    assert main(["size", "dft4", "--root", str(ROOT), "--out", str(out), *arguments]) == 2
    assert message in capsys.readouterr().err
    assert out.read_text() == "kept\n"


def test_garbled_description_exits_2(capsys, tmp_path):
    description = tmp_path / "broken.yaml"
    description.write_text("block: [dft4\n")
    assert main(["size", str(description), "--fs", "100e6", "--vdd", "1.8", "--root", str(ROOT)]) == 2
    assert "broken.yaml" in capsys.readouterr().err


def test_phase_time_fills_the_frame(block):
    # 80 ns less 30.5 ns of sampling, three 0.5 ns gaps, 10 ns of read-out and 5 ns of tracking
    assert size.phase_time(block, 5.0) == pytest.approx(16.5)
    assert size.phase_time(block, 7.0) == pytest.approx(15.5)
    with pytest.raises(size.SizeError, match="no time"):
        size.phase_time(block, 60.0)


@pytest.mark.parametrize("name, value, limit, inside", [
    ("sndr", 43.01, 40, True), ("sndr", 42.99, 40, False),
    ("spur", -39.01, -36, True), ("spur", -38.99, -36, False),
    ("settling", 0.1599, 0.2, True), ("settling", 0.1601, 0.2, False),
    ("energy", 3.99, 8, True), ("energy", 4.01, 8, False),
    ("area", 14999, 15000, True), ("area", 15001, 15000, False),
])
def test_room_just_inside_and_just_past(name, value, limit, inside):
    sense = "min" if name == "sndr" else "max"
    row = budget.Row(name, "ss", value, "", limit, sense, [])
    (_, margin), = size.margins([row], "energy" if name != "energy" else "area")
    assert (margin >= 0) is inside


def test_objective_and_stretch_rows_are_not_held():
    stretch = budget.Row("area_stretch", "tt", 9000, "um2", 8000, "max", [])
    area = budget.Row("area", "tt", 30000, "um2", 15000, "max", [])
    missed = budget.Row("noise", "tt", 351, "uV rms", 350, "max", [])
    assert size.margins([stretch, area], "area") == []
    assert [row.name for row, _ in size.margins([stretch, missed, area], "area")] == ["noise"]
    assert [row.name for row, _ in size.margins([area, missed, stretch], "energy")] == ["area", "noise"]

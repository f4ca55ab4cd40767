import dataclasses

import pytest
import yaml

from conftest import ROOT, load_script
from diasc.flowgraph import dft4
from diasc.placement import (COLUMNS, PlacementError, bottom_nets, centroid_findings, core_size, dummies, place,
                             read_units, share_groups)

SIZING = ROOT / "blocks" / "dft4" / "sizing.yaml"
SCRIPT = ROOT / "blocks" / "dft4" / "layout" / "caparray.py"



def array_script():
    return load_script(SCRIPT, "caparray_script")


def unit():
    return yaml.safe_load(SIZING.read_text())["unit_capacitor"]


def draw(units, folder):
    graph = dft4()
    out = folder / "caparray.gds"
    array_script().draw_array(unit(), units, bottom_nets(graph), folder / "work", out)
    return out


def test_groups_are_the_shares():
    graph = dft4()
    groups = share_groups(graph)
    assert [len(members) for members in groups] == [COLUMNS] * 4
    joined = {frozenset(pair) for _, pairs in graph.operand_pairs() for pair in pairs}
    for pair in joined:
        assert any(pair <= set(members) for members in groups)


def test_placement_has_every_share_on_one_centroid():
    graph = dft4()
    units = place(graph)
    assert core_size(units) == (COLUMNS, 8)
    positions = {}
    for one in units:
        positions.setdefault(one.operand, []).append((float(one.column), float(one.row)))
    assert all(len(points) == 2 for points in positions.values())
    assert centroid_findings(graph, positions, 1e-9) == []
    assert len(dummies(units)) == 36


def test_bottom_net_keeps_to_two_columns():
    graph = dft4()
    bottoms = bottom_nets(graph)
    columns = {}
    for one in place(graph):
        columns.setdefault(bottoms[one.operand], set()).add(one.column)
    assert all(len(found) == 2 and sum(found) == COLUMNS - 1 for found in columns.values())


def shifted(positions, operand, dx):
    moved = dict(positions)
    (x, y), second = moved[operand]
    moved[operand] = [(x + dx, y), second]
    return moved


def test_centroid_tolerance_either_side():
    graph = dft4()
    positions = {}
    for one in place(graph):
        positions.setdefault(one.operand, []).append((one.column * 10.0, one.row * 8.0))
    # one unit moved by 2 d moves its operand's centroid by d
    assert centroid_findings(graph, shifted(positions, "s0_ip1", 0.0198), 0.01) == []
    findings = centroid_findings(graph, shifted(positions, "s0_ip1", 0.0202), 0.01)
    assert len(findings) == 2 and all("s0_ip1" in line for line in findings)
    # and the same for the partner of the other stage, moved the other way
    findings = centroid_findings(graph, shifted(positions, "s1_ip1", -0.0202), 0.01)
    assert len(findings) == 2 and all("s1_ip1" in line for line in findings)


def test_operand_without_units_is_a_finding():
    graph = dft4()
    positions = {}
    for one in place(graph):
        positions.setdefault(one.operand, []).append((float(one.column), float(one.row)))
    del positions["s2_qn2"]
    assert centroid_findings(graph, positions, 0.01) == ["s2_qn2: no unit found"]


def test_drawn_array_read_back(tmp_path, magic):
    graph = dft4()
    found = read_units(draw(place(graph), tmp_path), "caparray")
    operands = {name for name, capacitor in graph.capacitors.items() if capacitor.kind == "operand"}
    assert set(found) == operands | {"vss"}
    assert all(len(found[name]) == 2 for name in operands)
    assert len(found["vss"]) == 36
    assert centroid_findings(graph, found, 0.005) == []


def test_broken_placement_fails(tmp_path, magic):
    # the lower units of two operands of one cluster swapped: both still drawn and wired, off centre
    graph = dft4()
    units = place(graph)
    lower = {one.operand: one for one in units if one.row == 1}
    first, second = lower["s0_in1"], lower["s1_in1"]
    units = [dataclasses.replace(one, column=second.column) if one == first else
             dataclasses.replace(one, column=first.column) if one == second else one for one in units]
    found = read_units(draw(units, tmp_path), "caparray")
    assert all(len(found[name]) == 2 for name in ("s0_in1", "s1_in1"))
    findings = centroid_findings(graph, found, 0.005)
    assert findings and all("s0_in1" in line or "s1_in1" in line for line in findings)


def test_read_units_refuses_bad_files(tmp_path):
    with pytest.raises(PlacementError, match="no such|can't|not|Unable|open"):
        read_units(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds stream")
    with pytest.raises(PlacementError):
        read_units(garbled)

import importlib.util
import re
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from diasc.sim import run_bench
from diasc.switch_tables import SwitchTableError, load_switch_table

CORNERS = ("tt", "ss", "ff")
DEVICES = ("nfet_01v8", "pfet_01v8")
CHECK_DECK = ROOT / "kit" / "switch_check.spice"
CHECK_TOLERANCE = 0.02

# well past the loader's slack and well inside one grid step
PAST = 1e-6


@pytest.fixture(scope="module")
def tables():
    return {corner: load_switch_table(corner) for corner in CORNERS}


@pytest.fixture(scope="module")
def ss_text():
    return (ROOT / "diasc" / "tables" / "switch_ss.txt").read_text()


def corner_supply(name):
    limits = tomllib.loads((ROOT / "signoff" / "dft4.limits.toml").read_text())
    found = [entry for entry in limits["corner"] if entry["name"] == name]
    assert len(found) == 1, f"corner {name} not in the limits"
    return found[0]["vdd"]


def refused(call, *words):
    with pytest.raises(SwitchTableError) as caught:
        call()
    for word in words:
        assert word in str(caught.value), f"{word!r} not in: {caught.value}"
    return str(caught.value)


# committed tables

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_table_loads(tables, corner):
    table = tables[corner]
    assert table.corner == corner
    assert table.widths[0] == 0.42 and table.widths[-1] >= 30
    assert table.supply == corner_supply(corner)
    assert table.step == 0.05


def test_tables_open_at_low_voltage_and_close_at_the_rail(tables):
    # the nfet conducts near 0 and is off at V_G, the pfet the other way round
    for table in tables.values():
        for vg in (table.supply,):
            nfet = table.conductance("nfet_01v8", 1.0, vg, [0.0, vg], [0.05, vg - 0.05])
            pfet = table.conductance("pfet_01v8", 1.0, vg, [0.0, vg], [0.05, vg - 0.05])
            assert nfet[0] > 1e3 * nfet[1]
            assert pfet[1] > 1e3 * pfet[0]


def test_grid_point_returns_the_stored_value(tables, ss_text):
    block = re.search(r"(?m)^conductance pfet_01v8 w=1.3 vg=1.6\nv (.*)\n((?:.*\n){33})", ss_text)
    assert block, "block pfet_01v8 w=1.3 vg=1.6 not found in switch_ss.txt"
    grid = [float(word) for word in block[1].split()]
    rows = [[float(word) for word in line.split()] for line in block[2].splitlines()]
    upper = re.search(r"(?m)^storage (\w+)$", ss_text)[1] == "upper"
    for row, column in [(0, 0), (4, 17), (20, 20), (9, 32), (30, 31)]:
        stored = rows[row][column - row] if upper else rows[row][column]
        got = tables["ss"].conductance("pfet_01v8", 1.3, 1.6, grid[row], grid[column])
        assert got * 1e6 == pytest.approx(stored, rel=1e-12)


def test_charge_grid_point_returns_the_stored_value(tables, ss_text):
    block = re.search(r"(?m)^charge nfet_01v8 vg=1.6\nvch (.*)\n((?:.*\n){3})", ss_text)
    assert block, "charge block nfet_01v8 vg=1.6 not found in switch_ss.txt"
    channels = [float(word) for word in block[1].split()]
    width, *stored = [float(word) for word in block[2].splitlines()[2].split()]
    for index in (0, 7, len(channels) - 1):
        got = tables["ss"].gate_charge("nfet_01v8", width, 1.6, channels[index])
        assert got * 1e15 == pytest.approx(stored[index], rel=1e-12)


def test_terminal_grid_point_returns_the_stored_value(tables, ss_text):
    block = re.search(r"(?m)^terminal pfet_01v8 vg=1.6\nvch (.*)\n((?:.*\n){3})", ss_text)
    assert block, "terminal block pfet_01v8 vg=1.6 not found in switch_ss.txt"
    channels = [float(word) for word in block.group(1).split()]
    for row in block.group(2).splitlines():
        width, *charges = (float(word) for word in row.split())
        for index in (0, 7, len(channels) - 1):
            got = tables["ss"].terminal_charge("pfet_01v8", width, 1.6, channels[index])
            assert got == pytest.approx(charges[index] * 1e-15, rel=1e-12)


def test_terminal_charge_by_hand(tables):
    # an nfet that never turns on (V_ch = V_G) takes only its two overlaps,
    # 2 C_ov V_G, and below threshold adds its channel, about Cox W L V_ov;
    # factors of 2 either way fall outside these bounds
    table = tables["tt"]
    overlap = -table.terminal_charge("nfet_01v8", 1.0, 1.8, 1.8) / (2 * 1.8)
    assert 0.15e-15 < overlap < 0.35e-15
    channel = table.terminal_charge("nfet_01v8", 1.0, 1.8, 1.8) - table.terminal_charge("nfet_01v8", 1.0, 1.8, 0.0)
    assert 0.8e-15 < channel < 1.8e-15
    # twice the width takes twice the charge, within the width interpolation
    assert table.terminal_charge("pfet_01v8", 2.0, 1.8, 0.9) == pytest.approx(
        2 * table.terminal_charge("pfet_01v8", 1.0, 1.8, 0.9), rel=0.1)


def test_vectorised_shape(tables):
    table = tables["tt"]
    va = np.linspace(0.1, 1.7, 12).reshape(3, 4)
    resistance = table.tgate_resistance(1.0, 2.0, 1.8, va, 0.9)
    assert resistance.shape == (3, 4)
    single = table.tgate_resistance(1.0, 2.0, 1.8, va[1, 2], 0.9)
    assert isinstance(single, float) and resistance[1, 2] == pytest.approx(single, rel=1e-12)
    assert table.gate_charge("pfet_01v8", 3.3, 1.8, np.array([0.1, 0.55, 1.8])).shape == (3,)


@pytest.mark.parametrize("corner", CORNERS)
def test_tgate_resistance_symmetric_in_its_terminals(tables, corner):
    table = tables[corner]
    vg = table.supply
    va, vb = np.meshgrid(np.linspace(0, vg, 23), np.linspace(0, vg, 19))
    for wn, wp in [(0.42, 0.42), (2.3, 4.6), (1.0, 2.0), (7.5, 15.0)]:
        forward = table.tgate_resistance(wn, wp, vg, va, vb)
        backward = table.tgate_resistance(wn, wp, vg, vb, va)
        assert np.allclose(forward, backward, rtol=2e-3, atol=0)


# the edges of every axis

def test_width_edges(tables):
    table = tables["ss"]
    for device in DEVICES:
        table.conductance(device, 0.42, 1.6, 0.3, 0.4)
        table.conductance(device, table.widths[-1], 1.6, 0.3, 0.4)
        refused(lambda: table.conductance(device, 0.42 - PAST, 1.6, 0.3, 0.4), "W = 0.419999", "0.42 to 30")
        refused(lambda: table.conductance(device, table.widths[-1] + 1e-4, 1.6, 0.3, 0.4), "W = 30.0001")
        refused(lambda: table.gate_charge(device, 0.42 - PAST, 1.6, 0.3), "outside the table")


@pytest.mark.parametrize("corner", CORNERS)
def test_supply_edges(tables, corner):
    table = tables[corner]
    vg = corner_supply(corner)
    for device in DEVICES:
        table.conductance(device, 1.0, vg, 0.5, 0.6)
        table.gate_charge(device, 1.0, vg, 0.5)
        for asked in (vg - PAST, vg + PAST):
            refused(lambda: table.conductance(device, 1.0, asked, 0.5, 0.6), f"V_G = {asked:g}",
                    f"own supply, {vg:g} V")
            refused(lambda: table.gate_charge(device, 1.0, asked, 0.5), f"own supply, {vg:g} V")


@pytest.mark.parametrize("corner", CORNERS)
def test_voltage_edges(tables, corner):
    table = tables[corner]
    vg = corner_supply(corner)
    for device in DEVICES:
        table.conductance(device, 1.0, vg, [0.0, vg], [vg, 0.0])
        table.gate_charge(device, 1.0, vg, [0.0, vg])
        refused(lambda: table.conductance(device, 1.0, vg, -PAST, 0.5), "V_S = -1e-06", f"0 to {vg:g} V")
        refused(lambda: table.conductance(device, 1.0, vg, 0.5, vg + PAST), "V_D", f"0 to {vg:g} V")
        refused(lambda: table.gate_charge(device, 1.0, vg, [0.2, vg + PAST]), "V_ch", f"0 to {vg:g} V")
        refused(lambda: table.gate_charge(device, 1.0, vg, -PAST), "V_ch")


def test_unknown_device_and_length(tables):
    table = tables["tt"]
    refused(lambda: table.conductance("nfet_g5v0d10v5", 1.0, 1.8, 0.3, 0.4), "nfet_g5v0d10v5", "nfet_01v8")
    refused(lambda: table.gate_charge("pfet", 1.0, 1.8, 0.3), "'pfet'")
    table.conductance("nfet_01v8", 1.0, 1.8, 0.3, 0.4, length=0.15)
    refused(lambda: table.conductance("nfet_01v8", 1.0, 1.8, 0.3, 0.4, length=0.18), "L = 0.18", "L = 0.15")


# missing and garbled files

def test_unknown_corner_names_the_file():
    message = refused(lambda: load_switch_table("nokit"), "switch_nokit.txt")
    assert "tt" in message and "ss" in message


def test_missing_file_names_it(tmp_path):
    path = tmp_path / "switch_ss.txt"
    refused(lambda: load_switch_table("ss", path), str(path))


def test_file_of_another_corner_refused(tmp_path, ss_text):
    path = tmp_path / "switch_tt.txt"
    path.write_text(ss_text)
    refused(lambda: load_switch_table("tt", path), "for corner 'ss'")


def garbled(tmp_path, text, change):
    lines = text.splitlines()
    change(lines)
    path = tmp_path / "switch_ss.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def block_start(lines, header):
    return lines.index(header)


def bad_number(words):
    words[3] = "1.2x3"


def nan_first(words):
    words[0] = "nan"


def drop_last(words):
    words.pop()


@pytest.mark.parametrize("block, offset, edit, message", [
    ("conductance nfet_01v8 w=3.25 vg=1.6", 5, bad_number, "'1.2x3' is not a number"),
    ("conductance pfet_01v8 w=0.42 vg=1.6", 3, nan_first, "not finite"),
    ("conductance pfet_01v8 w=5 vg=1.6", 2, drop_last, "holds 32 values, not 33"),
    ("charge pfet_01v8 vg=1.6", 4, drop_last, "not 17"),
    ("terminal nfet_01v8 vg=1.6", 3, lambda words: words.__setitem__(2, "0.5"), "terminal charge is not negative"),
    ("terminal pfet_01v8 vg=1.6", 5, bad_number, "'1.2x3' is not a number"),
])
def test_garbled_row(tmp_path, ss_text, block, offset, edit, message):
    def change(lines):
        row = block_start(lines, block) + offset
        words = lines[row].split()
        edit(words)
        lines[row] = " ".join(words)
        change.line = row + 1

    path = garbled(tmp_path, ss_text, change)
    refused(lambda: load_switch_table("ss", path), f"{path}:{change.line}:", message)


@pytest.mark.parametrize("block, message", [
    ("conductance nfet_01v8 w=1.7 vg=1.6", "conductance block nfet_01v8 w=1.7 vg=1.6 is missing"),
    ("charge nfet_01v8 vg=1.6", "charge block nfet_01v8 vg=1.6 is missing"),
    ("terminal pfet_01v8 vg=1.6", "terminal block pfet_01v8 vg=1.6 is missing"),
])
def test_missing_block(tmp_path, ss_text, block, message):
    def change(lines):
        start = block_start(lines, block)
        end = lines.index("", start) if "" in lines[start:] else len(lines)
        del lines[start:end + 1]

    path = garbled(tmp_path, ss_text, change)
    refused(lambda: load_switch_table("ss", path), str(path), message)


def test_duplicated_block(tmp_path, ss_text):
    def change(lines):
        start = block_start(lines, "conductance pfet_01v8 w=0.8 vg=1.6")
        end = lines.index("", start)
        lines[end + 1:end + 1] = lines[start:end + 1]
        change.line = end + 2

    path = garbled(tmp_path, ss_text, change)
    refused(lambda: load_switch_table("ss", path), f"{path}:{change.line}:", "appears twice")


def test_second_supply_refused(tmp_path, ss_text):
    def change(lines):
        row = lines.index("supplies 1.6")
        lines[row] = "supplies 1.6 1.8"
        change.line = row + 1

    path = garbled(tmp_path, ss_text, change)
    refused(lambda: load_switch_table("ss", path), f"{path}:{change.line}:", "one supply")


def test_truncated_file(tmp_path, ss_text):
    path = garbled(tmp_path, ss_text, lambda lines: lines.__delitem__(slice(len(lines) - 30, None)))
    refused(lambda: load_switch_table("ss", path), str(path), "the file ends")


def test_full_storage_reads_the_same(tmp_path, tables, ss_text):
    # the generator writes a full matrix when the devices are not symmetric
    table = tables["ss"]
    lines = ss_text.splitlines()
    out, index = [], 0
    while index < len(lines):
        line = lines[index]
        if line == "storage upper":
            out.append("storage full")
        elif line.startswith("conductance "):
            grid = [float(word) for word in lines[index + 1].split()[1:]]
            rows = [lines[index + 2 + row].split() for row in range(len(grid))]
            matrix = [[None] * len(grid) for _ in grid]
            for row, words in enumerate(rows):
                for offset, word in enumerate(words):
                    matrix[row][row + offset] = matrix[row + offset][row] = word
            out += [line, lines[index + 1]] + [" ".join(row) for row in matrix]
            index += 2 + len(grid)
            continue
        else:
            out.append(line)
        index += 1
    path = tmp_path / "switch_ss.txt"
    path.write_text("\n".join(out) + "\n")
    full = load_switch_table("ss", path)
    va, vb = np.meshgrid(np.linspace(0, 1.6, 17), np.linspace(0, 1.6, 13))
    assert np.array_equal(full.tgate_resistance(2.3, 4.6, 1.6, va, vb), table.tgate_resistance(2.3, 4.6, 1.6, va, vb))


# a second simulation, off the grid in width and voltage

def check_points():
    deck = CHECK_DECK.read_text()
    gates = {name: (float(wn), float(wp)) for name, wn, wp in
             re.findall(r"(?m)^x([a-z]+)1 a1 b1 g chord_tgate wn=(\S+) wp=(\S+)$", deck)}
    pairs = {int(index): float(volts) for index, volts in re.findall(r"(?m)^va(\d+) a\d+ 0 (\S+)$", deck)}
    others = {int(index): float(volts) for index, volts in re.findall(r"(?m)^vb(\d+) b\d+ 0 (\S+)$", deck)}
    assert gates and pairs and pairs.keys() == others.keys(), f"{CHECK_DECK}: gates or terminal pairs not found"
    return [(f"r_{gate}_{index}", widths, pairs[index], others[index])
            for gate, widths in gates.items() for index in sorted(pairs)]


@pytest.fixture(scope="module")
def check_run():
    points = check_points()
    figures = run_bench(ROOT, "signoff/dft4.toml", "switch_check", "ss", [name for name, *_ in points])
    return points, figures


def test_check_points_lie_off_the_grid(tables):
    table = tables["ss"]
    for _, (wn, wp), va, vb in check_points():
        for volts in (va, vb):
            assert abs(volts / table.step - round(volts / table.step)) > 0.1
    widths = {width for _, pair, _, _ in check_points() for width in pair}
    assert 0.42 in widths
    assert any(not np.isclose(table.widths, width).any() for width in widths)


def test_table_matches_a_direct_simulation(tables, check_run):
    points, figures = check_run
    table, vg = tables["ss"], corner_supply("ss")
    worst = 0.0
    for name, (wn, wp), va, vb in points:
        predicted = table.tgate_resistance(wn, wp, vg, va, vb)
        error = predicted / figures[name] - 1
        print(f"{name}: W_n {wn:g} W_p {wp:g} um, {va:g} to {vb:g} V: ngspice {figures[name]:.1f} ohm, "
              f"table {predicted:.1f} ohm, {100 * error:+.2f} %")
        worst = max(worst, abs(error))
        assert abs(error) <= CHECK_TOLERANCE, f"{name}: table {predicted:.1f} ohm, ngspice {figures[name]:.1f} ohm"
    print(f"worst {100 * worst:.2f} %")


# the generator's checks on what the bench wrote

@pytest.fixture(scope="module")
def generator():
    spec = importlib.util.spec_from_file_location("switch_tables_generator", ROOT / "kit" / "switch_tables.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


INSTANCES = [("n01", "nfet_01v8", 0.42), ("p01", "pfet_01v8", 0.42)]
SPACING = 0.5e-3


def bench_output(folder, supply, conductance=1e-4, step=0.05, change=None):
    """A conductance file as the bench writes it, for devices of constant conductance."""
    count = round(supply / 0.05) + 1
    names = ["v-sweep", "v(s)"] + [f"v.x{name}.{source}#branch" for name, _, _ in INSTANCES
                                   for source in ("vd", "vs", "vsp", "vsm")]
    rows = []
    for source in np.arange(count) * step:
        for drain in np.arange(count) * step:
            through = conductance * (drain - source)
            small = conductance * SPACING
            rows.append([drain, source] + [through, -through, small, -small] * len(INSTANCES))
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    if change:
        change(lines)
    path = folder / "conductance.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_generator_reads_a_clean_run(tmp_path, generator):
    bench_output(tmp_path, 1.6)
    tables = generator.conductances(tmp_path, 1.6, INSTANCES, SPACING)
    for table in tables.values():
        assert table.shape == (33, 33)
        assert np.allclose(table, 1e-4, rtol=1e-9)


def test_generator_stops_on_a_missing_file(tmp_path, generator):
    with pytest.raises(generator.TableBuildError, match="wrote no such file"):
        generator.conductances(tmp_path, 1.8, INSTANCES, SPACING)


def test_generator_stops_on_a_garbled_value(tmp_path, generator):
    def change(lines):
        lines[40] = lines[40].replace("e", "x", 1)

    path = bench_output(tmp_path, 1.6, change=change)
    with pytest.raises(generator.TableBuildError, match=re.escape(f"{path}:41: a value is not a number")):
        generator.conductances(tmp_path, 1.6, INSTANCES, SPACING)


def test_generator_stops_on_nan(tmp_path, generator):
    def change(lines):
        words = lines[7].split()
        words[5] = "nan"
        lines[7] = " ".join(words)

    path = bench_output(tmp_path, 1.6, change=change)
    with pytest.raises(generator.TableBuildError, match=re.escape(f"{path}:8: a value is NaN")):
        generator.conductances(tmp_path, 1.6, INSTANCES, SPACING)


def test_generator_stops_on_a_short_file(tmp_path, generator):
    path = bench_output(tmp_path, 1.6, change=lambda lines: lines.pop())
    with pytest.raises(generator.TableBuildError, match=re.escape(f"{path}: 1088 rows, not the 33 x 33")):
        generator.conductances(tmp_path, 1.6, INSTANCES, SPACING)


def test_generator_stops_on_negative_conductance(tmp_path, generator):
    bench_output(tmp_path, 1.6, conductance=-1e-12)
    with pytest.raises(generator.TableBuildError, match="xn01 gives -1e-12 S"):
        generator.conductances(tmp_path, 1.6, INSTANCES, SPACING)


def test_generator_stops_on_another_grid(tmp_path, generator):
    # the right number of points, on a grid that stops short of the supply
    bench_output(tmp_path, 1.6, step=0.048)
    with pytest.raises(generator.TableBuildError, match="the sweep is not V_D inside V_S"):
        generator.conductances(tmp_path, 1.6, INSTANCES, SPACING)


def test_generator_stops_on_missing_charge_rows(tmp_path, generator):
    rows = ["supply channel n01 p01"]
    channels = [round(0.1 * step, 9) for step in range(16)] + [1.6]
    rows += [f"1.6 {channel:g} 1.0E-15 2.0E-15" for channel in channels]
    (tmp_path / "charge.txt").write_text("\n".join(rows) + "\n")
    generator.charges(tmp_path, INSTANCES, 1.6)
    del rows[5]
    (tmp_path / "charge.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(generator.TableBuildError, match="channel voltages at 1.6 V"):
        generator.charges(tmp_path, INSTANCES, 1.6)


def test_generator_stops_on_a_positive_terminal_charge(tmp_path, generator):
    rows = ["supply channel n01 p01"]
    channels = [round(0.1 * step, 9) for step in range(16)] + [1.6]
    rows += [f"1.6 {channel:g} -1.0E-15 -2.0E-15" for channel in channels]
    (tmp_path / "terminal.txt").write_text("\n".join(rows) + "\n")
    generator.charges(tmp_path, INSTANCES, 1.6, "terminal.txt", sign=-1)
    rows[3] = rows[3].replace("-2.0E-15", "2.0E-15")
    (tmp_path / "terminal.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(generator.TableBuildError, match="terminal charge at 1.6 V is not negative"):
        generator.charges(tmp_path, INSTANCES, 1.6, "terminal.txt", sign=-1)


def test_generator_exits_non_zero(generator, monkeypatch, capsys):
    before = {corner: (ROOT / "diasc" / "tables" / f"switch_{corner}.txt").stat().st_mtime_ns for corner in CORNERS}

    def refuse(corner, instances, spacing, supply):
        raise generator.TableBuildError(f"conductance.txt at {corner}: a value is NaN")

    class Made:
        returncode, stdout, stderr = 0, "", ""

    monkeypatch.setattr(generator, "run_corner", refuse)
    monkeypatch.setattr(generator.subprocess, "run", lambda *args, **kwargs: Made())
    assert generator.main() == 1
    assert "switch_tables: conductance.txt at tt: a value is NaN" in capsys.readouterr().err
    after = {corner: (ROOT / "diasc" / "tables" / f"switch_{corner}.txt").stat().st_mtime_ns for corner in CORNERS}
    assert after == before


def test_committed_tables_hold_the_deck_widths(tables, generator):
    # a deck changed without running the generator leaves stale tables
    instances, _ = generator.read_deck()
    widths = [width for _, device, width in instances if device == DEVICES[0]]
    for table in tables.values():
        assert list(table.widths) == widths

#!/usr/bin/env python3
"""Write diasc/tables/switch_{tt,ss,ff}.txt from the bench kit/switch_tables.spice.

The bench runs at each corner through `signoff sim`, so that models, temperature
and corner are sign-off's. Every corner is tabulated at its own supply, which
drives the switch gates at that corner; holding the other two supplies as well
would triple the files for requests that no bench makes.

The kit's models step at the bin edges W = 0.55, 1, 3, 5 and 7 um (by up to 37 %
at ff) and bend sharply inside the 3 to 7 um bins, so the width grid of the deck
is dense there and holds each edge twice, on it and 2 nm above it. Against
direct ngspice runs at 1/4, 1/2 and 3/4 of every width interval, at all corners
and at 1.6, 1.8 and 1.95 V, linear interpolation in W is within 0.91 % for each
device wherever it carries at least 1 % of its peak conductance, and within 0.86 % of the
conductance of a T-gate with W_n = W_p. A width inside one of the 2 nm windows
can be off by the whole step. A grid of 0.42, 1, 3, 10 and 30 um alone would be
off by up to 41 % at the same points.
"""

import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from diasc.figures import FigureError
from diasc.sim import run_bench
from diasc.switch_tables import DEVICES, LENGTH, SwitchTableError, load_switch_table

CONFIG = "signoff/dft4.toml"
BENCH = "switch_tables"
DECK = ROOT / "kit" / "switch_tables.spice"
LIMITS = ROOT / "signoff" / "dft4.limits.toml"
TABLES = ROOT / "diasc" / "tables"
RUNS = ROOT / "build" / "signoff" / f"dft4.sim.{BENCH}" / "spec" / BENCH

CORNERS = ("tt", "ss", "ff")
STEP = 0.05
CHANNEL_STEP = 0.1

# symmetry is judged to 0.1 %, and absolutely below 10 fS, where an off
# device reads ngspice's gmin plus rounding in the currents
SYMMETRY = 1e-3
SYMMETRY_FLOOR = 1e-14

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class TableBuildError(Exception):
    """A bench result that can't be turned into a table."""


def spice_number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", word.lower())
    if not match:
        raise TableBuildError(f"{DECK}: {word!r} is not a number")
    return float(match[1]) * SUFFIXES[match[2]]


def read_deck():
    """Instances in the deck's order as (name, device, width), and the small-signal spacing."""
    text = DECK.read_text()
    instances = []
    for name, kind, cell, width in re.findall(
            r"(?m)^x(([np])\d+) d s sp sm g gq c ([np])switch w=(\S+)$", text):
        if kind != cell:
            raise TableBuildError(f"{DECK}: instance x{name} is not a {kind}switch")
        instances.append((name, f"{kind}fet_01v8", float(width)))
    if not instances:
        raise TableBuildError(f"{DECK}: no switch instances found")

    widths = {device: [width for _, kind, width in instances if kind == device] for device in DEVICES}
    if widths[DEVICES[0]] != widths[DEVICES[1]]:
        raise TableBuildError(f"{DECK}: the nfet and pfet instances differ in width")
    if any(b <= a for a, b in zip(widths[DEVICES[0]], widths[DEVICES[0]][1:])):
        raise TableBuildError(f"{DECK}: the widths must rise in the order of the instances")

    listed = re.search(r"(?ms)^set instances = \((.*?)\)", text)
    if not listed or listed[1].replace("\n+", " ").split() != [name for name, _, _ in instances]:
        raise TableBuildError(f"{DECK}: 'set instances' does not list the switch instances in order")

    above = re.search(r"(?m)^bsp sp 0 v = v\(s\) \+ (\S+)$", text)
    below = re.search(r"(?m)^bsm sm 0 v = v\(s\) - (\S+)$", text)
    if not above or not below or above[1] != below[1]:
        raise TableBuildError(f"{DECK}: bsp and bsm must sit the same distance above and below v(s)")

    if not re.search(r"(?m)^let gate_supply = v\(g\)$", text) or not re.search(r"(?m)^vgate g 0 \{vdd\}$", text):
        raise TableBuildError(f"{DECK}: the gates must run from vgate at the corner's vdd")
    if f"dc vd 0 $supply {STEP:g} vs 0 $supply {STEP:g}" not in text:
        raise TableBuildError(f"{DECK}: the dc sweep is not 0 to the supply in {STEP:g} V steps")
    return instances, 2 * spice_number(above[1])


def corner_settings():
    limits = tomllib.loads(LIMITS.read_text())
    found = {entry["name"]: entry for entry in limits.get("corner", [])}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise TableBuildError(f"{LIMITS}: no corner {', '.join(missing)}")
    return found


def read_rows(path, names):
    """The numeric rows of a wrdata file whose header must be names."""
    if not path.is_file():
        raise TableBuildError(f"{path}: the bench wrote no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != names:
        raise TableBuildError(f"{path}:1: the columns are not the expected {len(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise TableBuildError(f"{path}:{number}: {len(words)} columns, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TableBuildError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise TableBuildError(f"{path}:{number}: a value is NaN or infinite")
        rows.append(values)
    return np.array(rows)


def conductances(folder, supply, instances, spacing):
    """{(device, width): G} in S, G[i, j] at V_S = i * STEP and V_D = j * STEP."""
    path = folder / "conductance.txt"
    names = ["v-sweep", "v(s)"] + [f"v.x{name}.{source}#branch" for name, _, _ in instances
                                   for source in ("vd", "vs", "vsp", "vsm")]
    data = read_rows(path, names)

    count = round(supply / STEP) + 1
    if len(data) != count * count:
        raise TableBuildError(f"{path}: {len(data)} rows, not the {count} x {count} of the grid")
    grid = np.arange(count) * STEP
    drain = data[:, 0].reshape(count, count)
    source = data[:, 1].reshape(count, count)
    if not (np.allclose(drain, grid[None, :], atol=1e-9) and np.allclose(source, grid[:, None], atol=1e-9)):
        raise TableBuildError(f"{path}: the sweep is not V_D inside V_S, 0 to {supply:g} V in {STEP:g} V steps")

    # the through current is the mean of the drain current and the negated
    # source current: the junction and gmin currents to the body cancel, which
    # would otherwise drive an off device's chord negative
    tables = {}
    offset = source - drain
    with np.errstate(divide="ignore", invalid="ignore"):
        for index, (name, device, width) in enumerate(instances):
            currents = data[:, 2 + 4 * index: 6 + 4 * index].reshape(count, count, 4)
            chord = (currents[..., 0] - currents[..., 1]) / 2 / (drain - source)
            small = (currents[..., 2] - currents[..., 3]) / 2 / spacing
            table = np.where(np.abs(offset) > STEP / 2, chord, np.diagonal(small)[:, None])
            if not np.all(np.isfinite(table)):
                raise TableBuildError(f"{path}: x{name} gives a conductance that is not finite")
            if table.min() <= 0:
                row, column = np.unravel_index(np.argmin(table), table.shape)
                raise TableBuildError(f"{path}: x{name} gives {table[row, column]:.3g} S at "
                                      f"V_S = {grid[row]:g} V, V_D = {grid[column]:g} V")
            tables[device, width] = table
    return tables


def charges(folder, instances, supply, name="charge.txt", sign=1):
    """{(device, supply): (channels, {width: charges in C})}.

    charge.txt holds the charge drawn from the gate supply, which is positive;
    terminal.txt the charge taken by source and drain, which is negative
    (sign -1), because a rising gate drives positive charge out to them.
    """
    path = folder / name
    data = read_rows(path, ["supply", "channel"] + [name for name, _, _ in instances])
    what = "gate charge" if sign > 0 else "terminal charge"
    found = {}
    for supply in (supply,):
        rows = data[np.isclose(data[:, 0], supply)]
        steps = int(math.floor((supply - 1e-3) / CHANNEL_STEP)) + 1
        expected = np.append(np.arange(steps) * CHANNEL_STEP, supply)
        if len(rows) != len(expected) or not np.allclose(rows[:, 1], expected, atol=1e-9):
            raise TableBuildError(f"{path}: the channel voltages at {supply:g} V are not "
                                  f"0 to {supply:g} V in {CHANNEL_STEP:g} V steps")
        if (sign * rows[:, 2:]).min() <= 0:
            raise TableBuildError(f"{path}: a {what} at {supply:g} V is not "
                                  f"{'positive' if sign > 0 else 'negative'}")
        for device in DEVICES:
            found[device, supply] = (expected, {width: rows[:, 2 + index]
                                                for index, (_, kind, width) in enumerate(instances)
                                                if kind == device})
    if len(data) != sum(len(channels) for (device, _), (channels, _) in found.items() if device == DEVICES[0]):
        raise TableBuildError(f"{path}: rows at a supply other than {supply:g} V")
    return found


def symmetric(tables):
    return all(np.all(np.abs(table - table.T) <= SYMMETRY * np.maximum(table, table.T) + SYMMETRY_FLOOR)
               for table in tables.values())


def figure(value):
    """Four significant digits, with a short exponent."""
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return text


def run_corner(corner, instances, spacing, supply):
    start = time.monotonic()
    try:
        figures = run_bench(ROOT, CONFIG, BENCH, corner, ["grid_points"])
    except FigureError as error:
        raise TableBuildError(f"{BENCH} at {corner}: {error}") from None
    largest = round(supply / STEP) + 1
    if figures["grid_points"] != largest * largest:
        raise TableBuildError(f"{BENCH} at {corner}: grid_points = {figures['grid_points']:g}, "
                              f"not {largest * largest}")

    # each run of the bench empties its folder, so this corner is read before the next runs
    folder = RUNS / corner
    conductance = {supply: conductances(folder, supply, instances, spacing)}
    charge = charges(folder, instances, supply)
    terminal = charges(folder, instances, supply, "terminal.txt", sign=-1)
    print(f"{corner}: simulated and read in {time.monotonic() - start:.0f} s", flush=True)
    return conductance, charge, terminal


def write_table(path, corner, settings, widths, conductance, charge, terminal):
    upper = all(symmetric(tables) for tables in conductance.values())
    passives = ", ".join(f"{key} {settings[key]}" for key in ("res", "cap") if key in settings)
    lines = [
        "# generated by kit/switch_tables.py from kit/switch_tables.spice, do not edit by hand",
        f"# corner {corner}: process {settings['process']}, {settings['temp']:g} C, "
        f"supply {settings['vdd']:g} V" + (f", {passives}" if passives else ""),
        f"# sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at L = {LENGTH:g} um, one finger, "
        "with the geometry that xschem gives",
        "# nfet gate at V_G and body at 0, pfet gate at 0 and body at V_G",
        "# conductance in uS, with V_S down the rows and V_D across, both on the v line",
        "# the chord I / (V_D - V_S) off the diagonal and the small-signal conductance on it,",
        "# where I is the mean of the drain current and the negated source current",
        "# storage upper holds V_D >= V_S only, as the devices are symmetric to 0.1 %" if upper else
        "# storage full holds every V_D, as the devices are not symmetric to 0.1 %",
        "# charge in fC drawn from V_G as the gate rises from 0 to V_G over a channel at vch,",
        "# and terminal, the charge in fC that source and drain take together in the same edge,",
        "# one row for each width, led by the width",
        f"corner {corner}",
        f"length {LENGTH:g}",
        "devices " + " ".join(DEVICES),
        "widths " + " ".join(f"{width:g}" for width in widths),
        "supplies " + " ".join(f"{supply:g}" for supply in conductance),
        f"step {STEP:g}",
        "storage " + ("upper" if upper else "full"),
    ]
    for device in DEVICES:
        for width in widths:
            for supply in conductance:
                table = conductance[supply][device, width] * 1e6
                lines += ["", f"conductance {device} w={width:g} vg={supply:g}",
                          "v " + " ".join(f"{value:g}" for value in np.arange(len(table)) * STEP)]
                lines += [" ".join(figure(value) for value in (row[index:] if upper else row))
                          for index, row in enumerate(table)]
    for kind, blocks in (("charge", charge), ("terminal", terminal)):
        for device in DEVICES:
            for supply in conductance:
                channels, rows = blocks[device, supply]
                lines += ["", f"{kind} {device} vg={supply:g}", "vch " + " ".join(f"{value:g}" for value in channels)]
                lines += [f"{width:g} " + " ".join(figure(value * 1e15) for value in rows[width]) for width in widths]
    path.write_text("\n".join(lines) + "\n")


def check_written(path, corner, widths, conductance, charge, terminal):
    """Read the new file back through the loader and hold it to the simulated figures."""
    try:
        table = load_switch_table(corner, path)
    except SwitchTableError as error:
        raise TableBuildError(f"the loader refuses the new table: {error}") from None
    for device in DEVICES:
        for width in widths:
            for supply in conductance:
                want = conductance[supply][device, width]
                grid = np.arange(len(want)) * STEP
                got = table.conductance(device, width, supply, grid[:, None], grid[None, :])
                if np.any(np.abs(got - want) > (6e-4 + SYMMETRY) * want + SYMMETRY_FLOOR):
                    raise TableBuildError(f"{path}: {device} w={width:g} vg={supply:g} reads back wrong")
                channels, rows = charge[device, supply]
                if not np.allclose(table.gate_charge(device, width, supply, channels), rows[width], rtol=6e-4):
                    raise TableBuildError(f"{path}: the charge of {device} w={width:g} vg={supply:g} reads back wrong")
                channels, rows = terminal[device, supply]
                if not np.allclose(table.terminal_charge(device, width, supply, channels), rows[width], rtol=6e-4):
                    raise TableBuildError(f"{path}: the terminal charge of {device} w={width:g} vg={supply:g} "
                                          "reads back wrong")


def main():
    try:
        instances, spacing = read_deck()
        settings = corner_settings()
        widths = [width for _, device, width in instances if device == DEVICES[0]]

        # the deck holds an idle share2, whose netlist --schematic needs
        made = subprocess.run(["make", "--no-print-directory", "netlists"], cwd=ROOT, capture_output=True, text=True)
        if made.returncode != 0:
            raise TableBuildError(f"make netlists failed: {(made.stdout + made.stderr).strip()}")

        results = {corner: run_corner(corner, instances, spacing, settings[corner]["vdd"]) for corner in CORNERS}

        TABLES.mkdir(parents=True, exist_ok=True)
        for corner, (conductance, charge, terminal) in results.items():
            fresh = TABLES / f"switch_{corner}.txt.new"
            try:
                write_table(fresh, corner, settings[corner], widths, conductance, charge, terminal)
                check_written(fresh, corner, widths, conductance, charge, terminal)
            except BaseException:
                fresh.unlink(missing_ok=True)
                raise
        for corner in CORNERS:
            os.replace(TABLES / f"switch_{corner}.txt.new", TABLES / f"switch_{corner}.txt")
    except (TableBuildError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"switch_tables: {error}", file=sys.stderr)
        return 1

    total = sum((TABLES / f"switch_{corner}.txt").stat().st_size for corner in CORNERS)
    print(f"wrote {', '.join(f'switch_{corner}.txt' for corner in CORNERS)} in {TABLES.relative_to(ROOT)}, "
          f"{total / 1e3:.0f} kB together")
    return 0


if __name__ == "__main__":
    sys.exit(main())

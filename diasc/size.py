"""diasc size: the least-area, or least-energy, sizing of a block under every row of its specification."""

import math
import sys
from dataclasses import dataclass

import numpy
from scipy.optimize import NonlinearConstraint, differential_evolution

from diasc import budget
from diasc.sizing import Sizing

OBJECTIVES = ("area", "energy")
TIMING_FIXED = {"release": 0.2, "ground": 0.3, "gap": 0.5, "readout": 10.0, "edge": 0.1}
PHASE_GRID = 0.1
PFET_RATIO = 2.0
LENGTH = 0.15
TRACK_NS = (2.0, 8.0)
# The sampler table is made again where the search lands, so the variables
# it is made at move on coarse grids, on which successive rounds can agree.
BOTTOM_GRID = 0.25
TRACK_GRID = 0.5

# room kept under each limit
# noise: diasc check holds the flow graph to the event-by-event figure within 10 %
NOISE_ROOM = 0.90
# sndr and spur: the sampler table is read between its widths and, while the
# search runs, at its own unit, bottom-plate switch and tracking time
SNDR_ROOM_DB = 3.0
SPUR_ROOM_DB = 3.0
# settling: diasc check allows the settle bench 25 % of the error off the model
SETTLING_ROOM = 0.8
# energy: the drawn sampler read 72 % more than the model at ss, from the
# wiring of its phase nets (design review P5)
ENERGY_ROOM = 0.5

# search
SEED = 7
POPULATION = 12
GENERATIONS = 40
DESCENT_STEPS = 200
ROUNDS = 3


class SizeError(Exception):
    """A request the search can't serve: a bad option, a model it can't read, or a point outside a table."""


class Unmet(Exception):
    """No sizing meets every row; carries the rows of the best point."""

    def __init__(self, message, rows):
        super().__init__(message)
        self.rows = rows


@dataclass(frozen=True)
class Variable:
    name: str
    about: str
    low: float
    high: float
    grid: float
    unit: str

    def snap(self, value):
        steps = round((value - self.low) / self.grid)
        return min(max(self.low + steps * self.grid, self.low), self.high)


def variables(sampler):
    """The search's variables, bounded by what the area model, the array model and the tables cover."""
    from diasc.area import load_model
    from diasc.layout_caps import load_table

    area = load_model().ranges
    units = load_table().ranges["unit"]
    unit = (max(area["unit"][0], units[0]), min(area["unit"][1], units[1]))
    sampling = (max(area["sampling_wn"][0], float(sampler.widths[0])),
                min(area["sampling_wn"][1], float(sampler.widths[-1])))
    found = [Variable("unit", "unit MiM side", *unit, 0.01, "um"),
             Variable("sampling", "sampling nfet width", *sampling, 0.05, "um"),
             Variable("processing", "processing nfet width", *area["processing_wn"], 0.01, "um"),
             Variable("bottom", "bottom-plate nfet width", *area["bottom_w"], BOTTOM_GRID, "um"),
             Variable("vcm", "common-mode voltage V_CM", float(sampler.vcm[0]), float(sampler.vcm[-1]), 0.05, "V"),
             Variable("vfs", "full scale V_FS", float(sampler.vfs[0]), float(sampler.vfs[-1]), 0.01, "V"),
             Variable("track", "tracking time", *TRACK_NS, TRACK_GRID, "ns")]
    for one in found:
        if not one.low < one.high:
            raise SizeError(f"the models leave no range for the {one.about}: {one.low:g} to {one.high:g} {one.unit}")
    return found


def phase_time(block, track):
    """Length in ns of each processing phase once sampling, gaps, read-out and tracking are placed."""
    period = 1e9 / block.sample_rate
    last = 3 * period + TIMING_FIXED["release"] + TIMING_FIXED["ground"]
    free = block.frame_periods * period - last - 3 * TIMING_FIXED["gap"] - TIMING_FIXED["readout"] - track
    if free <= 0:
        raise SizeError(f"no time is left for phi1 and phi2 in a frame of {block.frame_periods} periods")
    return math.floor(free / 2 / PHASE_GRID + 1e-9) * PHASE_GRID


def sizing_at(block, sampler, point):
    """The Sizing of a point {variable: value}; the drivers are the sampler table's."""
    fixed = sampler.sizes
    phase = phase_time(block, point["track"])
    switches = {"sampling": {"wn": point["sampling"], "wp": PFET_RATIO * point["sampling"], "l": LENGTH},
                "bottom": {"w": point["bottom"], "l": LENGTH},
                "processing": {"wn": point["processing"], "wp": PFET_RATIO * point["processing"], "l": LENGTH},
                "driver": {"wn": fixed["wdn"], "wp": fixed["wdp"], "l": fixed["ld"]}}
    timing = dict(TIMING_FIXED, track=point["track"], phi1=phase, phi2=phase)
    return Sizing(None, block.name, point["unit"], point["unit"], point["vcm"], point["vfs"], switches, timing)


def margins(rows, objective):
    """[(row, margin)] of every binding row, each margin 0 at its limit with room and positive inside."""
    found = []
    for row in rows:
        if "stretch" in row.name or row.name == objective:
            continue
        if row.name == "noise":
            margin = (row.limit * NOISE_ROOM - row.value) / row.limit
        elif row.name == "sndr":
            margin = (row.value - row.limit - SNDR_ROOM_DB) / 10
        elif row.name in ("spur", "spur_mc"):
            margin = (row.limit - SPUR_ROOM_DB - row.value) / 10
        elif row.name == "settling":
            margin = (row.limit * SETTLING_ROOM - row.value) / row.limit
        elif row.name == "energy":
            margin = (row.limit * ENERGY_ROOM - row.value) / row.limit
        elif row.name == "area":
            margin = (row.limit - row.value) / row.limit
        else:
            raise SizeError(f"the search knows no room for the row {row.name}")
        found.append((row, margin))
    return found


# Least area leaves the widths, voltages and times that the area does not
# depend on free. Ties go to the least energy, at 1 um2 a pJ, then to the
# largest settling margin, at 0.01 um2 for the whole room, both far under
# what a grid step of the unit moves the area. The margin decides only what
# the energy leaves open, such as the tracking time, so that the rounds of
# the sampler table come to rest.
TIE_WEIGHT = 1.0
MARGIN_WEIGHT = 0.01


def objective_value(rows, objective):
    value = max(row.value for row in rows if row.name == objective)
    if objective == "area":
        value += TIE_WEIGHT * max(row.value for row in rows if row.name == "energy")
    settling = [margin for row, margin in margins(rows, objective) if row.name == "settling"]
    if settling:
        value -= MARGIN_WEIGHT * min(settling) / (1 - SETTLING_ROOM)
    return value


class Problem:
    """The model of a block at points of the search, with each point's rows kept."""

    def __init__(self, block, sampler, objective, strict=False, fixed=None, progress=None):
        if objective not in OBJECTIVES:
            raise SizeError(f"--objective {objective!r}: expected one of {', '.join(OBJECTIVES)}")
        self.block, self.sampler, self.objective, self.strict = block, sampler, objective, strict
        self.variables = variables(sampler)
        self.fixed = dict(fixed or {})
        for name in self.fixed:
            if name not in self.names:
                raise SizeError(f"no variable {name!r}; the variables are {', '.join(self.names)}")
        self.free = [one for one in self.variables if one.name not in self.fixed]
        self.progress = progress
        self.evaluations = 0
        self._rows = {}

    @property
    def names(self):
        return [one.name for one in self.variables]

    def point(self, vector):
        point = dict(self.fixed)
        point.update({one.name: float(value) for one, value in zip(self.free, vector)})
        return point

    def snapped(self, point):
        return {one.name: round(one.snap(point[one.name]), 6) for one in self.variables}

    def rows(self, point):
        key = tuple(sorted(point.items()))
        if key not in self._rows:
            self.evaluations += 1
            sizing = sizing_at(self.block, self.sampler, point)
            self._rows[key] = budget.evaluate(self.block, sizing, self.sampler, strict=self.strict)
        return self._rows[key]

    def cost(self, point):
        return objective_value(self.rows(point), self.objective)

    def worst_margin(self, point):
        return min(margin for _, margin in margins(self.rows(point), self.objective))

    def feasible(self, point):
        return self.worst_margin(point) >= 0

    # the search on the continuous variables, then the grid

    def search(self, seed=SEED, generations=GENERATIONS, population=POPULATION):
        bounds = [(one.low, one.high) for one in self.free]

        def cost(vector):
            return self.cost(self.point(vector))

        def constraint(vector):
            return [margin for _, margin in margins(self.rows(self.point(vector)), self.objective)]

        def report(vector, convergence):
            if self.progress:
                point = self.point(vector)
                self.progress(f"generation: {self.objective} {self.cost(point):.4g}, worst margin "
                              f"{self.worst_margin(point):+.3f}, {self.evaluations} points")

        result = differential_evolution(cost, bounds, constraints=NonlinearConstraint(constraint, 0, numpy.inf),
                                        seed=seed, maxiter=generations, popsize=population, polish=False,
                                        init="latinhypercube", callback=report, updating="immediate")
        return self.land(self.point(result.x))

    def land(self, point):
        """The point on the grid, made feasible by single steps where rounding broke a row, then descended."""
        point = self.snapped(point)
        for _ in range(DESCENT_STEPS):
            if self.feasible(point):
                break
            better = max(self.neighbours(point), key=lambda one: (self.worst_margin(one), -self.cost(one)))
            if self.worst_margin(better) <= self.worst_margin(point):
                break
            point = better
        if not self.feasible(point):
            return point
        for _ in range(DESCENT_STEPS):
            cheaper = [one for one in self.neighbours(point) if self.feasible(one)
                       and self.cost(one) < self.cost(point) - 1e-9]
            if not cheaper:
                break
            point = min(cheaper, key=self.cost)
        return point

    def neighbours(self, point):
        """Every point one grid step away in one free variable, inside the bounds."""
        found = []
        for one in self.free:
            for step in (-one.grid, one.grid):
                value = round(point[one.name] + step, 6)
                if one.low - 1e-9 <= value <= one.high + 1e-9:
                    found.append({**point, one.name: value})
        return found


def size(block, sampler, objective, seed=SEED, generations=GENERATIONS, population=POPULATION, progress=None,
         strict=False):
    """The search's point and its rows; Unmet when the best point leaves a row unmet."""
    problem = Problem(block, sampler, objective, strict=strict, progress=progress)
    point = problem.search(seed, generations, population)
    rows = problem.rows(point)
    if not problem.feasible(point):
        row, margin = min(margins(rows, objective), key=lambda item: item[1])
        raise Unmet(f"no sizing meets every row: the best point leaves {row.name} at {row.corner} at "
                    f"{row.value:.4g} {row.unit} against {row.limit:g} with its room", rows)
    return point, rows, problem


def table_point(sampler):
    """(unit, bottom width, tracking time in ns) that the sampler table was made at."""
    sizes = sampler.sizes
    if not math.isclose(sizes["cw"], sizes["cl"]):
        raise SizeError(f"{sampler.path}: the table's unit is not square")
    return sizes["cw"], sizes["wb"], sampler.track * 1e9


def landed(point):
    return point["unit"], point["bottom"], point["track"]


# the report

def report(block, point, rows, problem, sizing, evaluations):
    lines = [f"{block.name}: least {problem.objective} under every row at every corner, "
             f"{evaluations} points of the model"]
    lines.append("")
    lines.append("variable                     value      range")
    for one in problem.variables:
        lines.append(f"{one.about:<28} {point[one.name]:<10g} {one.low:g} to {one.high:g} {one.unit}, "
                     f"grid {one.grid:g}")
    lines.append(f"{'processing phases':<28} {sizing.timing['phi1']:<10g} ns each, from the frame")
    lines.append(f"{'drivers':<28} {sizing.switches['driver']['wn']:g}/{sizing.switches['driver']['wp']:g} um, "
                 "the sampler table's")
    lines.append("steal capacitor              none, dft4 multiplies by 1 and -j only, which are wiring")

    lines.append("")
    lines.append("row           corner  predicted        limit        room kept  margin")
    found = dict((id(row), margin) for row, margin in margins(rows, problem.objective))
    for row in rows:
        margin = found.get(id(row))
        kept = "objective" if row.name == problem.objective else ("stretch, not held" if "stretch" in row.name
                                                                   else f"{margin:+.3f}")
        sense = ">=" if row.sense == "min" else "<="
        lines.append(f"{row.name:<13} {row.corner:<7} {row.value:<10.4g} {row.unit:<6} {sense} {row.limit:<8g} "
                     f"{kept}")
    binding = sorted(margins(rows, problem.objective), key=lambda item: item[1])[:3]
    lines.append("binding rows: " + ", ".join(f"{row.name} at {row.corner} ({margin:+.3f})" for row, margin in binding))
    met = [row for row in rows if row.name == problem.objective]
    for row in met:
        if not row.met:
            lines.append(f"the {row.name} row is not met: {row.value:.4g} {row.unit} against {row.limit:g} at "
                         f"{row.corner}")
            break

    lines.append("")
    lines.append("switch        W/L (um)          settling margin at ss")
    settling_corner = block.limit("settling").corners
    table = budget.load_switch_table(settling_corner[0]) if settling_corner else None
    corner = block.corner(settling_corner[0]) if settling_corner else None
    wiring = budget.operand_wiring(sizing)
    limit = block.limit("settling").high
    for name in ("sampling", "bottom", "processing", "driver"):
        values = sizing.switches[name]
        widths = "/".join(f"{values[key]:g}" for key in ("wn", "wp") if key in values) or f"{values['w']:g}"
        if name == "processing" and table is not None:
            errors = [budget.processing_settling(sizing, corner, table, phase, wiring[2]) for phase in ("phi1", "phi2")]
            note = f"{limit * SETTLING_ROOM - max(errors):+.4f} % of V_FS (worse phase {max(errors):.4f} %)"
        elif name in ("sampling", "bottom") and table is not None:
            error = budget.tracking_error(sizing, corner, table, wiring[2])
            note = f"{limit * SETTLING_ROOM - error:+.4f} % of V_FS (tracking {error:.4f} %)"
        else:
            note = "drives a gate, no settling row"
        lines.append(f"{name:<13} {widths + '/' + format(values['l'], 'g'):<17} {note}")

    lines.append("")
    fast = next((one for one in block.corners if one.name == "ff"), block.corners[-1])
    lines.append(f"energy per transform at {fast.name}, by switch class")
    parts = budget.energy_parts(block, sizing, problem.sampler, fast, strict=problem.strict)
    for name, value in parts:
        lines.append(f"  {name:<50} {value:.4g} pJ")
    lines.append(f"  {'total':<50} {sum(value for _, value in parts):.4g} pJ")
    return "\n".join(lines)


# the command

COMMAND = "diasc size"


def _progress(message):
    print(f"diasc size: {message}", file=sys.stderr, flush=True)


def run(args):
    """diasc size: returns the exit status, 2 for a bad request and 1 when no sizing meets every row."""
    import shutil
    from pathlib import Path

    from diasc.block import DescriptionError, load_block
    from diasc.cli import _description as description_path
    from diasc.sampler import SamplerTableError, load_sampler_table
    from diasc.sampler_table import TableBuildError, make_table
    from diasc.sizing import write_sizing

    root = Path(args.root)
    try:
        path = description_path(root, args.block)
        block = load_block(path, root)
    except DescriptionError as error:
        print(f"diasc size: {error}", file=sys.stderr)
        return 2
    if args.objective not in OBJECTIVES:
        print(f"diasc size: --objective {args.objective!r}: expected one of {', '.join(OBJECTIVES)}", file=sys.stderr)
        return 2
    for option, value, wanted, key in (("--fs", args.fs, block.sample_rate, "sample_rate"),
                                       ("--vdd", args.vdd, block.supply, "supply")):
        if value is None or not math.isclose(value, wanted, rel_tol=1e-9):
            print(f"diasc size: {option} {value!r}: {path} gives {key} {wanted:g}, which the frame and the tables "
                  f"are made for", file=sys.stderr)
            return 2

    work = root / "build" / "size"
    table_path = None
    try:
        sampler = load_sampler_table()
        for number in range(1, args.rounds + 1):
            _progress(f"round {number}: the sampler table is at unit {table_point(sampler)[0]:g} um, bottom "
                      f"{table_point(sampler)[1]:g} um, tracking {table_point(sampler)[2]:g} ns")
            point, rows, problem = size(block, sampler, args.objective, seed=args.seed, progress=_progress)
            if all(math.isclose(a, b, abs_tol=1e-6) for a, b in zip(landed(point), table_point(sampler))):
                break
            if number == args.rounds:
                print(f"diasc size: the search still moves after {args.rounds} rounds (it lands at unit, bottom and "
                      f"tracking {landed(point)}, the table is at {table_point(sampler)}); give --rounds more",
                      file=sys.stderr)
                return 1
            table_path = work / f"round{number}" / "sampler.txt"
            _progress(f"the table is made again at unit {point['unit']:g} um, bottom {point['bottom']:g} um, "
                      f"tracking {point['track']:g} ns")
            make_table(point["unit"], point["bottom"], point["track"], table_path, jobs=args.jobs)
            sampler = load_sampler_table(table_path)

        # the landed point, held to the table strictly
        sizing = sizing_at(block, sampler, point)
        strict = Problem(block, sampler, args.objective, strict=True)
        rows = strict.rows(point)
        if not strict.feasible(point):
            row, margin = min(margins(rows, args.objective), key=lambda item: item[1])
            print(f"diasc size: the landed point leaves {row.name} at {row.corner} at {row.value:.4g} {row.unit} "
                  f"once the table is at its sizes", file=sys.stderr)
            return 1
        text = report(block, point, rows, strict, sizing, problem.evaluations)
    except Unmet as error:
        print(f"diasc size: {error}", file=sys.stderr)
        return 1
    except (SizeError, SamplerTableError, budget.BudgetError) as error:
        print(f"diasc size: {error}", file=sys.stderr)
        return 2
    except TableBuildError as error:
        print(f"diasc size: the sampler table could not be made again: {error}", file=sys.stderr)
        return 1

    out = Path(args.out) if args.out else block.sizing_path
    header = [f"generated by `{COMMAND} {args.block} --fs {args.fs:g} --vdd {args.vdd:g} --objective "
              f"{args.objective}`, do not edit by hand",
              f"the least {args.objective} of {block.name} under every row of its specification at every corner"]
    write_sizing(out, block.name, header, (sizing.unit_width, sizing.unit_length), sizing.vcm, sizing.vfs,
                 sizing.switches, sizing.timing)
    if table_path is not None:
        shutil.copyfile(table_path, root / "diasc" / "tables" / "sampler.txt")
    print(text)
    print(f"wrote {out}" + (" and diasc/tables/sampler.txt" if table_path is not None else ""))
    return 0

"""Write the sampler characterisation table from the sampler, tracking and sampler_energy benches (make sampler-table).

Every bench runs through `signoff sim` on the schematic of the sampler cell,
so that models, corners and seeds are sign-off's. The benches hold no random
source, so a run repeats exactly. Every size and the timing are passed to the
decks, and their own defaults play no part.
"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path


from diasc.figures import FigureError, read_figures
from diasc.netlist import NetlistError, read_cell
from diasc.sizing import LEAST_WIDTH, copy_lengths
from diasc.sampler import FIGURES, SIZES, TABLE, TRACKING_FIGURES, SamplerTableError, load_sampler_table
from diasc.sim import run_bench_runs

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/dft4.toml"
NETLIST = ROOT / "build" / "netlist" / "sampler.spice"
RUNS = ROOT / "build" / "sampler_table"
COMMAND = "make sampler-table (python3 -m diasc.sampler_table)"
MODULE = "python3 -m diasc.sampler_table"

JOBS = 4

CORNERS = ("tt", "ss", "ff")
VCM = (0.5, 0.7, 0.9)
VFS = (0.1, 0.2, 0.3)
WIDTHS = (1.0, 2.0, 4.0, 8.0)
PFET_RATIO = 2.0

TRACK = 5e-9
PERIOD = 10e-9
FIXED = {"cw": 6.9, "cl": 6.9, "ls": 0.15, "wdn": 0.42, "wdp": 0.84, "ld": 0.15, "wb": 4.0, "lb": 0.15}
SAMPLES = 100
CYCLES = 47

# the known load of the energy deck, which must read C V^2 to this fraction in every run
LOAD = 100e-15
LOAD_TOLERANCE = 0.01

# the least unit side (capm.1), and the grids of the sizes and the tracking time
LEAST_UNIT = 1.0
SIZE_GRID = 0.005
TRACK_GRID = 0.001

# The decks start smp and bot with 100 ps edges and ground the bottom plates
# again 0.6 ns after track. The sampler deck reads each copy in the middle of
# the hold that is left of the period, which must last at least LEAST_HOLD.
EDGE = 0.1e-9
GROUNDED = 0.6e-9
LEAST_HOLD = 1e-9


class TableBuildError(Exception):
    """A run or result that can't go into the table."""


def corner_supplies():
    path = ROOT / "signoff" / "dft4.limits.toml"
    try:
        return {entry["name"]: float(entry["vdd"]) for entry in tomllib.loads(path.read_text())["corner"]}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise TableBuildError(f"{path}: the corners can't be read: {error}") from None


def sizes(width, fixed=FIXED):
    return {**fixed, "wsn": width, "wsp": PFET_RATIO * width}


def fixed_sizes(unit, bottom):
    """FIXED with a square unit of unit um and a bottom-plate switch of bottom um."""
    return {**FIXED, "cw": unit, "cl": unit, "wb": bottom}


def check_point(unit, bottom, track):
    """(fixed sizes, track in s) of a unit and a bottom width in um and a tracking time in ns.

    Every complaint names the option of the value it refuses. A value within
    a millionth of a step of its grid is put on it.
    """
    checked = []
    for option, value, grid, name in (("--unit", unit, SIZE_GRID, "um"), ("--bottom", bottom, SIZE_GRID, "um"),
                                      ("--track", track, TRACK_GRID, "ns")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            shown = f"{value:g}" if isinstance(value, (int, float)) and not isinstance(value, bool) else repr(value)
            raise TableBuildError(f"{option} {shown}: expected a positive number")
        steps = value / grid
        if abs(steps - round(steps)) > 1e-6:
            raise TableBuildError(f"{option} {value:g}: not on the {grid:g} {name} grid")
        checked.append(round(round(steps) * grid, 6))
    unit, bottom, track = checked

    if unit < LEAST_UNIT:
        raise TableBuildError(f"--unit {unit:g}: the unit must be at least {LEAST_UNIT:g} um, "
                              "the least MiM width (capm.1)")
    if bottom < LEAST_WIDTH:
        raise TableBuildError(f"--bottom {bottom:g}: the bottom-plate switch must be at least {LEAST_WIDTH:g} um, "
                              "the kit's least width")
    longest = round((PERIOD - GROUNDED - LEAST_HOLD) * 1e9, 6)
    if not EDGE * 1e9 < track <= longest:
        raise TableBuildError(f"--track {track:g}: the tracking time must be longer than the {EDGE * 1e9:g} ns "
                              f"edge of smp and at most {longest:g} ns, to leave {LEAST_HOLD * 1e9:g} ns of hold "
                              f"in the {PERIOD * 1e9:g} ns period")
    return fixed_sizes(unit, bottom), track / 1e9


def point_name(fixed, track):
    return f"unit{fixed['cw']:g}_bottom{fixed['wb']:g}_track{track * 1e9:g}"


def plan(fixed=FIXED, track=TRACK):
    """[(bench, corner, point, parameters)], point being (vcm, vfs, width), vfs None for the energy bench."""
    runs = []
    for corner in CORNERS:
        for vcm in VCM:
            for width in WIDTHS:
                for vfs in VFS:
                    common = {**sizes(width, fixed), "vcm": vcm, "vfs": vfs, "track": track}
                    runs.append(("sampler", corner, (vcm, vfs, width),
                                 {**common, "period": PERIOD, "samples": SAMPLES, "cycles": CYCLES}))
                    runs.append(("tracking", corner, (vcm, vfs, width), common))
                runs.append(("sampler_energy", corner, (vcm, None, width),
                             {**sizes(width, fixed), "vcm": vcm, "track": track, "period": PERIOD, "cload": LOAD}))
    # the long sampler runs go first, so the short ones fill the end
    return sorted(runs, key=lambda run: run[0] != "sampler")


def plan_lines(planned):
    """One line for each run: bench, corner and the parameters as `signoff sim --at` passes them."""
    def text(value):
        return f"{value:.6g}" if isinstance(value, float) else str(value)

    return [f"{bench} {corner} " + " ".join(f"{key}={text(value)}" for key, value in at.items())
            for bench, corner, _, at in planned]


def folder(bench, corner, point, runs=None):
    vcm, vfs, width = point
    name = f"{corner}_vcm{vcm:g}" + (f"_vfs{vfs:g}" if vfs is not None else "") + f"_w{width:g}"
    return (runs or RUNS) / bench / name


def run(job, supplies, config=CONFIG, out=None):
    bench, corner, point, at = job
    out = out or folder(bench, corner, point)
    if out.exists():
        shutil.rmtree(out)
    names = {"sampler": ["samples"], "tracking": list(TRACKING_FIGURES),
             "sampler_energy": ["energy_vdd_fj", "energy_smp_fj", "energy_bot_fj", "energy_fj", "load_fj"]}[bench]
    try:
        (name, figures), = run_bench_runs(ROOT, config, bench, corner, names, out, at=at)
        post = out / "spec" / bench / name / "post.log"
        if bench == "sampler":
            figures.update(read_figures(post, ["sndr_db", "spur_dbc", "tone_cycles"]))
            if round(figures["samples"]) != SAMPLES or round(figures["tone_cycles"]) != CYCLES:
                raise TableBuildError(f"{post}: {figures['samples']:g} samples of {figures['tone_cycles']:g} "
                                      f"cycles, expected {SAMPLES} of {CYCLES}")
        elif bench == "tracking":
            figures.update(read_figures(post, ["track_error_pct"]))
            figures["direction"] = _direction(post)
        else:
            check_load(figures["load_fj"], supplies[corner], out)
    except FigureError as error:
        raise TableBuildError(f"{bench} at {corner}, {point}: {error}") from None
    return job, figures


def check_load(load_fj, vdd, where):
    """Hold the energy that the deck reads on its known load to C V^2."""
    expected = LOAD * vdd ** 2 * 1e15
    if not abs(load_fj - expected) <= LOAD_TOLERANCE * expected:
        raise TableBuildError(f"{where}: the load reads {load_fj:.4g} fJ, C V^2 is {expected:.4g} fJ")


def _direction(post):
    for line in post.read_text().splitlines():
        if line.startswith("worse direction: "):
            return line.split(": ", 1)[1].strip()
    raise TableBuildError(f"{post}: no line names the worse direction")


def collect(results):
    """{(corner, vcm, vfs, width): {figure: value}} from the run results."""
    rows = {}
    for (bench, corner, (vcm, vfs, width), _), figures in results:
        if bench == "sampler_energy":
            for each in VFS:
                rows.setdefault((corner, vcm, each, width), {})["energy_fj"] = figures["energy_fj"]
        elif bench == "sampler":
            row = rows.setdefault((corner, vcm, vfs, width), {})
            row["sndr_db"], row["spur_dbc"] = figures["sndr_db"], figures["spur_dbc"]
        else:
            row = rows.setdefault((corner, vcm, vfs, width), {})
            row["track_error_pct"], row["direction"] = figures["track_error_pct"], figures["direction"]
    return rows


def write_table(path, rows, runs, seconds, fixed=FIXED, track=TRACK, jobs=JOBS, command=COMMAND):
    recorded = " ".join(f"{key}={fixed[key]:g}" for key in SIZES)
    lines = [
        f"# generated by {command}, do not edit by hand",
        "# benches sampler, tracking and sampler_energy of signoff/dft4.toml through signoff sim on the",
        "# schematic of the sampler cell, with the corners of signoff/dft4.limits.toml",
        f"# sndr_db and spur_dbc: a pseudo-differential pair on a -1 dBFS tone of {CYCLES} cycles over "
        f"{SAMPLES} samples",
        f"# ({CYCLES / (SAMPLES * PERIOD) / 1e6:g} MHz), the worse of the two copies",
        "# sndr_db above about 80 dB is held down by the bench's tolerances, which limit it near 88 dB",
        "# track_error_pct: % of V_FS left after tracking from the opposite full scale, read as bot",
        "# starts to fall, the worse direction and copy; below about 1e-6 % it is the simulator's resolution",
        "# energy_fj: one cell for one sample at a DC input of V_CM, the same for every V_FS",
        "# width is the sampling nfet's in um, the pfet is pfet_ratio times wider",
        f"# {runs} runs, {jobs} at a time, took {seconds:.0f} s",
        f"track {track:g}",
        f"period {PERIOD:g}",
        f"sizes {recorded}",
        f"pfet_ratio {PFET_RATIO:g}",
        f"tone samples={SAMPLES} cycles={CYCLES}",
        "corners " + " ".join(CORNERS),
        "vcm " + " ".join(f"{value:g}" for value in VCM),
        "vfs " + " ".join(f"{value:g}" for value in VFS),
        "width " + " ".join(f"{value:g}" for value in WIDTHS),
        "columns corner vcm vfs width " + " ".join(FIGURES),
    ]
    for corner in CORNERS:
        for vcm in VCM:
            for vfs in VFS:
                for width in WIDTHS:
                    row = rows[corner, vcm, vfs, width]
                    lines.append(f"{corner} {vcm:g} {vfs:g} {width:g} {row['sndr_db']:.2f} {row['spur_dbc']:.2f} "
                                 f"{row['track_error_pct']:.4g} {row['energy_fj']:.4g}")
    path.write_text("\n".join(lines) + "\n")


def check_written(path, rows, fixed=FIXED, track=TRACK):
    """Read the new table back through the reader and hold every grid point to the runs."""
    try:
        table = load_sampler_table(path)
    except SamplerTableError as error:
        raise TableBuildError(f"the reader refuses the new table: {error}") from None
    for (corner, vcm, vfs, width), row in rows.items():
        try:
            found = table.figures(corner, vcm, vfs, width, track=track, sizes=sizes(width, fixed))
        except SamplerTableError as error:
            raise TableBuildError(f"the reader refuses a point of the new table: {error}") from None
        for figure in FIGURES:
            if not math.isclose(found[figure], row[figure], rel_tol=1e-3, abs_tol=0.006):
                raise TableBuildError(f"{path}: {figure} at {corner} {vcm:g} {vfs:g} {width:g} reads back "
                                      f"{found[figure]:.6g}, the run gave {row[figure]:.6g}")


# the extracted test cell beside the table

EXTRACTED = ROOT / "build" / "sampler_extracted"
SIZING = ROOT / "blocks" / "dft4" / "sizing.yaml"
RELEASES = ("bottom-plate release", "top-plate release")


def sized_point(sizing, fixed=None):
    """(vcm, vfs, width) of the sizing, which must be a point the table and the drawn cell share.

    fixed defaults to the committed table's own sizes, not FIXED.
    """
    if fixed is None:
        fixed = load_sampler_table().sizes
    sampling = sizing.switches["sampling"]
    drawn = {"cw": sizing.unit_width, "cl": sizing.unit_length, "ls": sampling["l"],
             "wdn": sizing.switches["driver"]["wn"], "wdp": sizing.switches["driver"]["wp"],
             "ld": sizing.switches["driver"]["l"], "wb": sizing.switches["bottom"]["w"],
             "lb": sizing.switches["bottom"]["l"]}
    if sampling["wp"] != PFET_RATIO * sampling["wn"]:
        raise TableBuildError(f"{sizing.path}: switches.sampling.wp is {sampling['wp']:g} um, and the table "
                              f"holds pfets {PFET_RATIO:g} times the nfet")
    for key, value in drawn.items():
        if abs(value - fixed[key]) > 1e-9:
            raise TableBuildError(f"{sizing.path}: the sampler's {key} is {value:g}, and the table holds "
                                  f"{fixed[key]:g} only")
    return sizing.vcm, sizing.vfs, sampling["wn"]


def drawn_sizes(cell):
    """The sizes of a flat sampler netlist as the table names them, each found on equal devices."""
    def widths(model, net):
        return [one.width * one.count for one in cell.transistors if one.model.endswith(model)
                and net in (one.drain, one.source)]

    units = {(one.width, one.length) for one in cell.capacitors}
    if len(cell.capacitors) != 4 or len(units) != 1:
        raise TableBuildError(f"{cell.path}: expected four equal unit MiMs, found "
                              f"{', '.join(f'{w:g} x {l:g}' for w, l in sorted(units)) or 'none'}")
    sizes = dict(zip(("cw", "cl"), units.pop()))
    for key, model, net, count in (("wsn", "nfet_01v8", "in", 2), ("wsp", "pfet_01v8", "in", 2),
                                   ("wb", "nfet_01v8", "bottom", 1)):
        found = widths(model, net)
        if len(found) != count or len(set(found)) != 1:
            raise TableBuildError(f"{cell.path}: {len(found)} devices of {key} with widths "
                                  f"{', '.join(f'{width:g}' for width in found) or 'none'}, expected {count} equal")
        sizes[key] = found[0]
    return sizes


# the layout grid is 5 nm, and a drawn size within a thousandth of it is the one asked for
DRAWN_TOLERANCE = 5e-6


def check_drawn(path, drawn, wanted):
    """Refuse a drawn cell whose sizes are not those of the point it is run for."""
    for key, value in drawn.items():
        if abs(value - wanted[key]) > DRAWN_TOLERANCE:
            raise TableBuildError(f"{path}: the drawn {key} is {value:g}, the sizing gives {wanted[key]:g}; "
                                  "run make layouts")


def drawn_config(extracted, schematic):
    """A netlist that takes the schematic's parameters around the extracted cell, and a configuration that uses it.

    The sampler benches pass their sizes as instance parameters, which the flat
    extracted subcircuit does not take. Its .subckt line gets the schematic's
    parameters with their defaults, which none of its devices read, so the
    same decks run on it through `signoff sim --schematic`.
    """
    header = next((line for line in schematic.read_text().splitlines() if line.startswith(".subckt sampler ")), None)
    if header is None:
        raise TableBuildError(f"{schematic}: no .subckt sampler")
    parameters = " ".join(word for word in header.split() if "=" in word)
    lines = extracted.read_text().splitlines()
    heads = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt sampler ")]
    if len(heads) != 1:
        raise TableBuildError(f"{extracted}: expected one .subckt sampler, found {len(heads)}")
    lines[heads[0]] += " " + parameters
    EXTRACTED.mkdir(parents=True, exist_ok=True)
    netlist = EXTRACTED / "sampler.spice"
    netlist.write_text("\n".join(lines) + "\n")
    config = (ROOT / CONFIG).read_text()
    entry = '[[cell]]\nname = "sampler"\n'
    if config.count(entry) != 1:
        raise TableBuildError(f"{CONFIG}: expected one [[cell]] entry of sampler")
    path = EXTRACTED / "drawn.toml"
    path.write_text(config.replace(entry, entry + f'schematic = "{netlist.relative_to(ROOT)}"\n'))
    return path.relative_to(ROOT), netlist


def extracted_figures(corner, point, supplies, config=CONFIG, netlist=None, fixed=FIXED, track=TRACK):
    """The table's figures and the two release events of the sampler at one point, through one configuration."""
    from diasc.cellcheck import CheckError, SamplerCell, corner_settings, sampler_events

    vcm, vfs, width = point
    view = Path(config).stem
    found = {}
    for job in plan(fixed, track):
        bench, where, (at_vcm, at_vfs, at_width), _ = job
        if where != corner or at_vcm != vcm or at_width != width or at_vfs not in (vfs, None):
            continue
        _, figures = run(job, supplies, config=config, out=EXTRACTED / view / f"{bench}_{corner}")
        for figure in FIGURES:
            if figure in figures:
                found[figure] = figures[figure]
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise TableBuildError(f"the table has no point at {corner}, V_CM {vcm:g} V, V_FS {vfs:g} V, width "
                              f"{width:g} um, so {missing[0]} was not run")
    try:
        settings = corner_settings(ROOT)[corner]
        cell = SamplerCell(ROOT, "sampler", corner, settings, level=vcm, config=str(config), netlist=netlist)
        for label, event in zip(RELEASES, sampler_events(cell)):
            found[label] = event.variance * 1e12
    except (CheckError, FigureError) as error:
        raise TableBuildError(f"release events through {config}: {error}") from None
    return found


def extract():
    """signoff extract of the sampler test cell, which must be drawn at the table's sizes."""
    result = subprocess.run(["signoff", "extract", CONFIG, "sampler"], cwd=ROOT, capture_output=True, text=True)
    path = ROOT / "build" / "extracted" / "sampler.spice"
    if result.returncode != 0 or not path.is_file():
        raise TableBuildError(f"signoff extract {CONFIG} sampler failed ({result.returncode}): "
                              f"{(result.stdout + result.stderr).strip()}")
    return path


def extracted_main(corner):
    from diasc.sizing import load_sizing

    try:
        supplies = corner_supplies()
        if corner not in supplies:
            raise TableBuildError(f"signoff/dft4.limits.toml: no corner {corner}")
        if shutil.which("signoff") is None:
            raise TableBuildError("the signoff command is not on PATH")
        table = load_sampler_table()
        fixed, track = table.sizes, table.track
        point = sized_point(load_sizing(SIZING, "dft4"), fixed)
        listed = table.figures(corner, *point, track=track, sizes=sizes(point[2], fixed))
        extracted = extract()
        check_drawn(extracted, drawn_sizes(read_cell(extracted, "sampler")), sizes(point[2], fixed))
        config, netlist = drawn_config(extracted, NETLIST)
        with ThreadPoolExecutor(max_workers=2) as pool:
            views = list(pool.map(lambda args: extracted_figures(corner, point, supplies, *args, fixed, track),
                                  ((CONFIG, None), (config, netlist))))
    except (TableBuildError, SamplerTableError, NetlistError, OSError) as error:
        print(f"sampler_table: {error}", file=sys.stderr)
        return 1
    schematic, extracted = views
    vcm, vfs, width = point
    print(f"sampler at {corner}, V_CM {vcm:g} V, V_FS {vfs:g} V, sampling nfet {width:g} um")
    print(f"{'figure':22s} {'unit':5s} {'table':>10s} {'schematic':>10s} {'extracted':>10s}")
    units = {"sndr_db": "dB", "spur_dbc": "dBc", "track_error_pct": "%", "energy_fj": "fJ"}
    for figure in FIGURES:
        print(f"{figure:22s} {units[figure]:5s} {listed[figure]:10.4g} {schematic[figure]:10.4g} "
              f"{extracted[figure]:10.4g}")
    for label in RELEASES:
        print(f"{label:22s} {'uV^2':5s} {'':>10s} {schematic[label]:10.4g} {extracted[label]:10.4g}")
    return 0


def command_line(fixed, track):
    """How a table names the command that made it; the committed point keeps the make target."""
    if fixed == FIXED and math.isclose(track, TRACK, rel_tol=1e-9):
        return COMMAND
    return f"{MODULE} --unit {fixed['cw']:g} --bottom {fixed['wb']:g} --track {track * 1e9:g}"


def check_jobs(jobs):
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise TableBuildError(f"--jobs {jobs!r}: expected a positive whole number")
    return jobs


def say(message):
    print(f"sampler_table: {message}", file=sys.stderr, flush=True)


def build(fixed, track, out, jobs):
    """Run every bench of the plan and write the table to out; returns (rows, seconds)."""
    start = time.monotonic()
    if not NETLIST.is_file():
        raise TableBuildError(f"{NETLIST}: no such netlist; run make netlists")
    read_cell(NETLIST, "sampler", parameters=copy_lengths(sizes(WIDTHS[0], fixed)))
    supplies = corner_supplies()
    missing = [corner for corner in CORNERS if corner not in supplies]
    if missing:
        raise TableBuildError(f"signoff/dft4.limits.toml: no corner {', '.join(missing)}")
    if shutil.which("signoff") is None:
        raise TableBuildError("the signoff command is not on PATH")

    planned = plan(fixed, track)
    where = RUNS / point_name(fixed, track)
    say(f"{len(planned)} runs at a unit of {fixed['cw']:g} um, a bottom switch of {fixed['wb']:g} um and "
        f"{track * 1e9:g} ns of tracking, {jobs} at a time, in {where}")
    results = []
    step = max(1, len(planned) // 10)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run, job, supplies, CONFIG, folder(*job[:3], where)) for job in planned]
        # the first failure stops the runs not yet started, and those under way finish
        try:
            for future in as_completed(futures):
                results.append(future.result())
                if len(results) % step == 0 or len(results) == len(futures):
                    say(f"{len(results)} of {len(futures)} runs, {time.monotonic() - start:.0f} s")
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    rows = collect(results)
    seconds = time.monotonic() - start
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fresh = out.with_name(out.name + ".new")
    try:
        write_table(fresh, rows, len(planned), seconds, fixed, track, jobs, command_line(fixed, track))
        check_written(fresh, rows, fixed, track)
        os.replace(fresh, out)
    finally:
        fresh.unlink(missing_ok=True)
    return rows, seconds


def make_table(unit, bottom, track, out, jobs=JOBS):
    """Make the table at a unit of unit x unit um, a bottom-plate switch of bottom um and track ns of tracking.

    The table goes to out through a temporary file, so that a failure leaves
    the old one, and its path is returned. Progress goes to stderr. A refused
    value or a failed run raises TableBuildError.
    """
    fixed, track = check_point(unit, bottom, track)
    check_jobs(jobs)
    try:
        build(fixed, track, out, jobs)
    except (SamplerTableError, NetlistError, OSError) as error:
        raise TableBuildError(str(error)) from None
    return Path(out)


USAGE = (f"{MODULE} [--unit W] [--bottom WB] [--track NS] [--out PATH] [--jobs N] [--plan]\n"
         f"       {MODULE} extracted [--corner CORNER]")


def number(word):
    try:
        return float(word)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{word!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE, usage=USAGE)
    parser.add_argument("--unit", type=number, default=FIXED["cw"], metavar="W",
                        help=f"side of the square unit MiM in um ({FIXED['cw']:g})")
    parser.add_argument("--bottom", type=number, default=FIXED["wb"], metavar="WB",
                        help=f"width of the bottom-plate nfet in um ({FIXED['wb']:g})")
    parser.add_argument("--track", type=number, default=round(TRACK * 1e9, 6), metavar="NS",
                        help=f"tracking time in ns ({TRACK * 1e9:g})")
    parser.add_argument("--out", type=Path, default=TABLE, metavar="PATH",
                        help="where the table goes (diasc/tables/sampler.txt)")
    parser.add_argument("--jobs", type=int, default=JOBS, metavar="N", help=f"runs at a time ({JOBS})")
    parser.add_argument("--plan", action="store_true", help="print every run with its parameters and run none")
    args = parser.parse_args(argv)
    try:
        fixed, track = check_point(args.unit, args.bottom, args.track)
        jobs = check_jobs(args.jobs)
    except TableBuildError as error:
        parser.error(str(error))

    if args.plan:
        print("\n".join(plan_lines(plan(fixed, track))))
        return 0
    try:
        rows, seconds = build(fixed, track, args.out, jobs)
    except (TableBuildError, SamplerTableError, NetlistError, OSError) as error:
        print(f"sampler_table: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"sampler_table: interrupted, {args.out} is unchanged", file=sys.stderr)
        return 130

    down = sum(1 for row in rows.values() if row["direction"] == "down")
    worst = min(rows.items(), key=lambda item: item[1]["sndr_db"])
    out = args.out.resolve()
    print(f"tracking: the down direction is the worse in {down} of {len(rows)} rows")
    print(f"least SNDR {worst[1]['sndr_db']:.2f} dB at {worst[0][0]}, V_CM {worst[0][1]:g} V, "
          f"V_FS {worst[0][2]:g} V, width {worst[0][3]:g} um")
    print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out} in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["extracted"]:
        if len(sys.argv) not in (2, 4) or (len(sys.argv) == 4 and sys.argv[2] != "--corner"):
            print(f"usage: {USAGE}", file=sys.stderr)
            sys.exit(2)
        sys.exit(extracted_main(sys.argv[3] if len(sys.argv) == 4 else "ss"))
    sys.exit(main())

"""Write diasc/tables/sampler.txt from the sampler, tracking and sampler_energy benches (make sampler-table).

Every bench runs through `signoff sim` on the schematic of the sampler cell,
so that models, corners and seeds are sign-off's, at most four at a time. The
benches hold no random source, so a run repeats exactly. Every size and the
timing are passed to the decks, and their own defaults play no part.
"""

import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


from diasc.figures import FigureError, read_figures
from diasc.netlist import NetlistError, read_cell
from diasc.sizing import copy_lengths
from diasc.sampler import FIGURES, SIZES, TABLE, TRACKING_FIGURES, SamplerTableError, load_sampler_table
from diasc.sim import run_bench_runs

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/dft4.toml"
NETLIST = ROOT / "build" / "netlist" / "sampler.spice"
RUNS = ROOT / "build" / "sampler_table"
COMMAND = "make sampler-table (python3 -m diasc.sampler_table)"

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


class TableBuildError(Exception):
    """A run or result that can't go into the table."""


def corner_supplies():
    path = ROOT / "signoff" / "dft4.limits.toml"
    try:
        return {entry["name"]: float(entry["vdd"]) for entry in tomllib.loads(path.read_text())["corner"]}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise TableBuildError(f"{path}: the corners can't be read: {error}") from None


def sizes(width):
    return {**FIXED, "wsn": width, "wsp": PFET_RATIO * width}


def plan():
    """[(bench, corner, point, parameters)], point being (vcm, vfs, width), vfs None for the energy bench."""
    runs = []
    for corner in CORNERS:
        for vcm in VCM:
            for width in WIDTHS:
                for vfs in VFS:
                    common = {**sizes(width), "vcm": vcm, "vfs": vfs, "track": TRACK}
                    runs.append(("sampler", corner, (vcm, vfs, width),
                                 {**common, "period": PERIOD, "samples": SAMPLES, "cycles": CYCLES}))
                    runs.append(("tracking", corner, (vcm, vfs, width), common))
                runs.append(("sampler_energy", corner, (vcm, None, width),
                             {**sizes(width), "vcm": vcm, "track": TRACK, "period": PERIOD, "cload": LOAD}))
    # the long sampler runs go first, so the short ones fill the end
    return sorted(runs, key=lambda run: run[0] != "sampler")


def folder(bench, corner, point):
    vcm, vfs, width = point
    name = f"{corner}_vcm{vcm:g}" + (f"_vfs{vfs:g}" if vfs is not None else "") + f"_w{width:g}"
    return RUNS / bench / name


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


def write_table(path, rows, runs, seconds):
    fixed = " ".join(f"{key}={FIXED[key]:g}" for key in SIZES)
    lines = [
        f"# generated by {COMMAND}, do not edit by hand",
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
        f"# {runs} runs, {JOBS} at a time, took {seconds:.0f} s",
        f"track {TRACK:g}",
        f"period {PERIOD:g}",
        f"sizes {fixed}",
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


def check_written(path, rows):
    """Read the new table back through the reader and hold every grid point to the runs."""
    try:
        table = load_sampler_table(path)
    except SamplerTableError as error:
        raise TableBuildError(f"the reader refuses the new table: {error}") from None
    for (corner, vcm, vfs, width), row in rows.items():
        try:
            found = table.figures(corner, vcm, vfs, width, track=TRACK, sizes=sizes(width))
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


def sized_point(sizing):
    """(vcm, vfs, width) of the sizing, which must be a point the table and the drawn cell share."""
    sampling = sizing.switches["sampling"]
    drawn = {"cw": sizing.unit_width, "cl": sizing.unit_length, "ls": sampling["l"],
             "wdn": sizing.switches["driver"]["wn"], "wdp": sizing.switches["driver"]["wp"],
             "ld": sizing.switches["driver"]["l"], "wb": sizing.switches["bottom"]["w"],
             "lb": sizing.switches["bottom"]["l"]}
    if sampling["wp"] != PFET_RATIO * sampling["wn"]:
        raise TableBuildError(f"{sizing.path}: switches.sampling.wp is {sampling['wp']:g} um, and the table "
                              f"holds pfets {PFET_RATIO:g} times the nfet")
    for key, value in drawn.items():
        if abs(value - FIXED[key]) > 1e-9:
            raise TableBuildError(f"{sizing.path}: the sampler's {key} is {value:g}, and the table holds "
                                  f"{FIXED[key]:g} only")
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


def extracted_figures(corner, point, supplies, config=CONFIG, netlist=None):
    """The table's figures and the two release events of the sampler at one point, through one configuration."""
    from diasc.cellcheck import CheckError, SamplerCell, corner_settings, sampler_events

    vcm, vfs, width = point
    view = Path(config).stem
    found = {}
    for job in plan():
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
        point = sized_point(load_sizing(SIZING, "dft4"))
        supplies = corner_supplies()
        if corner not in supplies:
            raise TableBuildError(f"signoff/dft4.limits.toml: no corner {corner}")
        if shutil.which("signoff") is None:
            raise TableBuildError("the signoff command is not on PATH")
        table = load_sampler_table()
        listed = table.figures(corner, *point, track=TRACK, sizes=sizes(point[2]))
        extracted = extract()
        check_drawn(extracted, drawn_sizes(read_cell(extracted, "sampler")), sizes(point[2]))
        config, netlist = drawn_config(extracted, NETLIST)
        with ThreadPoolExecutor(max_workers=2) as pool:
            views = list(pool.map(lambda args: extracted_figures(corner, point, supplies, *args),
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


def main():
    start = time.monotonic()
    try:
        if not NETLIST.is_file():
            raise TableBuildError(f"{NETLIST}: no such netlist; run make netlists")
        read_cell(NETLIST, "sampler", parameters=copy_lengths(sizes(WIDTHS[0])))
        supplies = corner_supplies()
        missing = [corner for corner in CORNERS if corner not in supplies]
        if missing:
            raise TableBuildError(f"signoff/dft4.limits.toml: no corner {', '.join(missing)}")

        jobs = plan()
        print(f"{len(jobs)} runs, {JOBS} at a time", flush=True)
        results, failures = [], []
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = [pool.submit(run, job, supplies) for job in jobs]
            for future in futures:
                try:
                    results.append(future.result())
                except TableBuildError as error:
                    failures.append(str(error))
        if failures:
            raise TableBuildError(f"{len(failures)} runs failed, the first: {failures[0]}")

        rows = collect(results)
        seconds = time.monotonic() - start
        fresh = TABLE.with_name(TABLE.name + ".new")
        try:
            write_table(fresh, rows, len(jobs), seconds)
            check_written(fresh, rows)
        except BaseException:
            fresh.unlink(missing_ok=True)
            raise
        os.replace(fresh, TABLE)
    except (TableBuildError, SamplerTableError, NetlistError, OSError) as error:
        print(f"sampler_table: {error}", file=sys.stderr)
        return 1

    down = sum(1 for row in rows.values() if row["direction"] == "down")
    worst = min(rows.items(), key=lambda item: item[1]["sndr_db"])
    print(f"tracking: the down direction is the worse in {down} of {len(rows)} rows")
    print(f"least SNDR {worst[1]['sndr_db']:.2f} dB at {worst[0][0]}, V_CM {worst[0][1]:g} V, "
          f"V_FS {worst[0][2]:g} V, width {worst[0][3]:g} um")
    print(f"wrote {TABLE.relative_to(ROOT)} in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["extracted"]:
        if len(sys.argv) not in (2, 4) or (len(sys.argv) == 4 and sys.argv[2] != "--corner"):
            print("usage: python3 -m diasc.sampler_table [extracted [--corner CORNER]]", file=sys.stderr)
            sys.exit(2)
        sys.exit(extracted_main(sys.argv[3] if len(sys.argv) == 4 else "ss"))
    if sys.argv[1:]:
        print("usage: python3 -m diasc.sampler_table [extracted [--corner CORNER]]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main())

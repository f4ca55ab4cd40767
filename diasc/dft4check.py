"""diasc check dft4: every figure of the dft4 benches beside the model's prediction for the same sizing.

The benches run through `signoff sim` on the dft4 schematic, each in a folder
of its own under build/check/dft4. The predictions come from the model
library for the committed sizing at the locked corners.
"""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from diasc import budget, check, dft4_noise, settle, settling, tone
from diasc.block import DescriptionError, load_block
from diasc.figures import FigureError, read_figures
from diasc.sampler import SamplerTableError, load_sampler_table, predicted_tracking
from diasc.sim import run_bench_runs
from diasc.sizing import load_sizing
from diasc.switch_tables import SwitchTableError, load_switch_table

CELL = "dft4"
CONFIG = "signoff/dft4.toml"
DESCRIPTION = "blocks/dft4/dft4.yaml"
TONE_FIGURES = tuple(f"noise_{index}_uv" for index in range(4)) + ("sndr_db", "spur_dbc", "energy_pj")
SETTLE_FIGURES = ("error_pct",)
MC_FIGURES = ("spur_dbc",)

# the model's spread of the Monte Carlo spur comes from this many draws of
# the capacitors, and the spread of a figure of N samples from this many
# groups of N drawn from them
MODEL_DRAWS = 2000
MODEL_GROUPS = 2000
MODEL_SEED = 11
# a 30-sample figure is held to the model within the middle 95 % of the same
# figure over the model's groups, and within MC_TOLERANCE_DB beyond that
INTERVAL = (2.5, 97.5)


class CheckError(Exception):
    """An input that the dft4 check can't take: a corner, the description, the sizing or a table."""


@dataclass
class Model:
    """The model's inputs for dft4 at one corner."""

    block: object
    sizing: object
    sampler: object
    corner: object
    table: object

    @property
    def cell(self):
        return SimpleNamespace(name=CELL, corner=self.corner.name)


def models(root, corners):
    """{corner: Model} for the committed sizing; unknown corners and unreadable inputs fail."""
    root = Path(root)
    try:
        block = load_block(root / DESCRIPTION, root)
        sizing = load_sizing(block.sizing_path, block.name)
        sampler = load_sampler_table()
        known = [corner.name for corner in block.corners]
        unknown = [name for name in corners if name not in known]
        if unknown or not corners:
            raise CheckError(f"corner {', '.join(unknown) or '(none)'} is not in {block.limits_path}, "
                             f"which holds {', '.join(known)}")
        return {name: Model(block, sizing, sampler, block.corner(name), load_switch_table(name))
                for name in corners}
    except (DescriptionError, SamplerTableError, SwitchTableError) as error:
        raise CheckError(str(error)) from None


# the tone bench: noise per bin, SNDR, spur and energy

def tone_rows(model, figures, run):
    block, sizing, corner = model.block, model.sizing, model.corner
    graph = block.flow_graph()
    capacitances = graph.nominal_capacitances(sizing.unit_capacitance(corner.passives))
    cell = model.cell
    rows = []
    variances = []
    for index in range(graph.samples):
        variance = graph.bin_noise(capacitances, corner.kelvin, index)
        variances.append(variance)
        rows.append(check.relative_row(cell, "tone", run, f"noise of bin {index}", "uV^2", variance * 1e12,
                                       figures[f"noise_{index}_uv"] ** 2, check.BIN_NOISE_TOLERANCE))

    # a run without mismatch holds no capacitor mismatch term
    ratios = [(name, ratio) for name, ratio in
              budget.sndr_ratios(block, sizing, model.sampler, corner, max(variances), model.table)
              if name != "capacitor mismatch"]
    predicted = -10 * math.log10(sum(ratio for _, ratio in ratios))
    rows.append(check.absolute_row(cell, "tone", run, "SNDR, worst bin", "dB", predicted, figures["sndr_db"],
                                   check.SNDR_TOLERANCE_DB, f"{check.SNDR_TOLERANCE_DB:g} dB"))
    rows.append(check.ceiling_row(cell, "tone", run, "spur, worst tone", "dBc", check.SPUR_CEILING_DBC,
                                  figures["spur_dbc"]))
    energy = sum(value for _, value in budget.energy_parts(block, sizing, model.sampler, corner, model.table,
                                                             layout=False))
    rows.append(check.relative_row(cell, "tone", run, "energy per transform", "pJ", energy, figures["energy_pj"],
                                   check.ENERGY_TOLERANCE))
    return rows


# the settle bench: tracking, and each processing stage at the limit's time and at its end

def _tracking_prediction(model, direction, span):
    sizing, corner = model.sizing, model.corner
    sampling, bottom = sizing.switches["sampling"], sizing.switches["bottom"]
    up, down = predicted_tracking(model.table, corner.vdd, sampling["wn"], sampling["wp"], bottom["w"],
                                  sizing.unit_capacitance(corner.passives) * 2, sizing.vcm, sizing.vfs, span)
    return up if direction == "up" else down


def share_error(model, start, span, steps=400):
    """The model's error in % of V_FS of a share from its start voltages after span."""
    capacitance = model.sizing.unit_capacitance(model.corner.passives) * 2
    resistance = budget.share_resistance(model.sizing, model.corner, model.table, min(start), max(start))
    v_a, v_b = settling.iterative_share(start[0], start[1], span, resistance, capacitance, steps)
    return 100 * settling.settling_error(v_a, v_b, model.sizing.vfs)


def limit_time(model, start, limit_pct, longest):
    """Time after the model's start at which it leaves limit_pct of V_FS, or None if it never does."""
    if share_error(model, start, longest, steps=100) > limit_pct:
        return None
    low, high = 1e-12, longest
    # the error falls with the span, so bisect on its logarithm; 30 halvings
    # place the time within a part in 1e6 of the phase
    for _ in range(30):
        middle = math.sqrt(low * high)
        if share_error(model, start, middle, steps=100) > limit_pct:
            low = middle
        else:
            high = middle
    return high


def settle_rows(model, waves, plan, run, graph=None):
    graph = graph or model.block.flow_graph()
    cell = model.cell
    limit = model.block.limit("settling").high
    found, findings = settle.readings(waves, plan, graph)
    if findings:
        raise CheckError(f"{run}: the bench does not hold its patterns: {findings[0]}")
    rows = []

    # tracking of bank 0, each direction at its worst reading
    for direction in ("up", "down"):
        chosen = [reading for reading in found if reading.operation == "track"
                  and (reading.start[1] > reading.start[0]) == (direction == "up")]
        reading = settle.worst(chosen)
        predicted = _tracking_prediction(model, direction, reading.span)
        rows.append(check.floored_row(cell, "settle", run, f"tracking {direction}, {reading.nets[0]} "
                                      f"frame {reading.frame}", "%", predicted, reading.error_pct,
                                      check.SETTLING_TOLERANCE, check.SETTLE_FLOOR_PCT))

    covered = settle.coverage(graph, [frame.samples for frame in plan.frames])
    for phase in ("phi1", "phi2"):
        # each covered share where the model crosses the settling row, the worst of them
        at_limit = []
        for reading in found:
            if reading.operation != phase or reading.frame not in covered[phase_switch(reading)]:
                continue
            frame = plan.frames[reading.frame]
            start_time = settle.read_times(plan, frame)[f"{phase}_start"]
            span = limit_time(model, reading.start, limit, reading.span)
            if span is None:
                raise CheckError(f"{run}: the model does not reach {limit:g} % within {phase} for "
                                 f"{reading}")
            simulated = 100 * settling.settling_error(waves.at(reading.nets[0], start_time + span),
                                                      waves.at(reading.nets[1], start_time + span), waves.vfs)
            at_limit.append(check.relative_row(cell, "settle", run, f"{phase} at the row, {reading.nets[0]} "
                                               f"frame {reading.frame}", "%", share_error(model, reading.start, span),
                                               simulated, check.SETTLING_TOLERANCE))
        rows.append(check.worst(at_limit))

        # the end of the phase, the row's own figure
        ends = [check.floored_row(cell, "settle", run, f"{phase} end, {reading.nets[0]} frame {reading.frame}",
                                  "%", share_error(model, reading.start, reading.span), reading.error_pct,
                                  check.SETTLING_TOLERANCE, check.SETTLE_FLOOR_PCT)
                for reading in found if reading.operation == phase]
        rows.append(check.worst(ends))
    return rows


def phase_switch(reading):
    return f"{reading.operation}_{reading.nets[0]}_{reading.nets[1]}"


# the Monte Carlo bench: the model's spread of the spur from capacitor mismatch beside the samples

_SPURS = {}


def model_spurs(model, draws=MODEL_DRAWS, seed=MODEL_SEED):
    """The worst spur in dBc over the tone bins and both copies at the Monte Carlo phase, one a draw of the
    capacitors, as the mc bench reads it."""
    block, sizing, corner = model.block, model.sizing, model.corner
    key = (corner.name, str(sizing.path), sizing.unit_width, sizing.unit_length, draws, seed)
    if key not in _SPURS:
        graph, drawn = budget.mismatch_draws(block, sizing.unit_width, sizing.unit_length, corner, draws, seed)
        phase = math.radians(tone.MC_PHASES_DEG[0])
        points = graph.samples
        tones = {index: np.exp(1j * (2 * math.pi * index * np.arange(points) / points + phase))
                 for index in tone.TONE_BINS}
        found = []
        for one in drawn:
            worst = -math.inf
            for copy in tone.COPIES:
                actual = graph.widely_linear(one, copy)
                for index, samples in tones.items():
                    worst = max(worst, tone.spur_dbc(actual.apply(samples), actual.indices.index(index)))
            found.append(worst)
        _SPURS[key] = np.array(found)
    return _SPURS[key]


def group_spread(spurs, size, statistic, groups=MODEL_GROUPS, seed=MODEL_SEED):
    """(middle, low, high) of a statistic of size draws, over groups drawn from the model's spurs."""
    generator = np.random.default_rng(seed)
    values = np.array([statistic(generator.choice(spurs, size, replace=False)) for _ in range(groups)])
    low, high = np.percentile(values, INTERVAL)
    return float(np.median(values)), float(low), float(high)


def mc_rows(model, spurs, run, samples, draws=MODEL_DRAWS):
    """The median and the worst of the samples' spurs, each against the model's spread for as many samples."""
    if len(spurs) != samples:
        raise CheckError(f"{run}: {len(spurs)} samples read, expected {samples}")
    drawn = model_spurs(model, draws)
    rows = []
    for label, statistic in (("median", np.median), ("worst", np.max)):
        middle, low, high = group_spread(drawn, samples, statistic)
        allowed = max(middle - low, high - middle) + check.MC_TOLERANCE_DB
        rows.append(check.absolute_row(model.cell, "mc", run, f"spur, {label} of {samples}", "dBc", middle,
                                       float(statistic(spurs)), allowed, f"{allowed:.2g} dB"))
    return rows


# running

def _post_figures(folder, names):
    return read_figures(Path(folder) / "post.log", names)


def _bench(root, bench, corner, out, names, samples=0, seed=None):
    """[(folder, figures)] of one bench at one corner, the figures read from its post script's log."""
    # a figure that misses its row is still the bench's figure, and the check
    # holds it to the model like any other
    runs = run_bench_runs(root, CONFIG, bench, corner, [], out, samples=samples, seed=seed, missed_rows=True)
    found = []
    for run, _ in runs:
        folder = Path(out) / "spec" / bench / run
        found.append((folder, _post_figures(folder, names)))
    return found


def execute(root, corners, samples=0, seed=None, jobs=2, events=True):
    """(rows, failures): every bench at every corner, failures being lines that say what could not be read."""
    root = Path(root)
    chosen = models(root, corners)
    base = root / "build" / "check" / CELL
    jobs_list = []
    for name in corners:
        jobs_list.append(("tone", name))
        jobs_list.append(("settle", name))
        if samples:
            jobs_list.append(("mc", name))

    def one(job):
        bench, name = job
        model = chosen[name]
        try:
            if bench == "tone":
                (folder, figures), = _bench(root, "tone", name, base / f"tone_{name}", list(TONE_FIGURES))
                return tone_rows(model, figures, f"tone/{folder.name}"), None
            if bench == "settle":
                (folder, _), = _bench(root, "settle", name, base / f"settle_{name}", list(SETTLE_FIGURES))
                plan = settle.settle_plan(model.sizing)
                waves = settle.read_waves(folder / settle.DATA_FILE, plan)
                return settle_rows(model, waves, plan, f"settle/{folder.name}"), None
            runs = _bench(root, "mc", name, base / f"mc_{name}", list(MC_FIGURES), samples, seed)
            spurs = np.array([figures["spur_dbc"] for _, figures in runs])
            label = f"mc/{name}, {samples} samples" + (f", seed {seed}" if seed is not None else "")
            return mc_rows(model, spurs, label, samples), None
        except (FigureError, CheckError, settle.SettleError, tone.ToneError, ValueError) as error:
            return [], f"{CELL} {bench} at {name}: {error}"

    rows, failures = [], []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for found, failure in pool.map(one, jobs_list):
            rows += found
            if failure:
                failures.append(failure)

    if events:
        for name in corners:
            try:
                found, more = dft4_noise.check_dft4_events(root, name, 1, None, jobs)
            except (dft4_noise.NoiseError, FigureError, ValueError) as error:
                found, more = [], [f"{CELL} dft4_noise at {name}: {error}"]
            rows += found
            failures += more
    return rows, failures

"""The error budget of a block, term by term, and the first sizing that the budgets give.

Each term is a prediction of the model library for one row of the
specification at one corner, with its share of that row's budget. The rows
and their limits are read from the locked limits file.
"""

import functools
import math
from dataclasses import dataclass, field

import numpy

from diasc import settling
from diasc.kit import MIM_AREA_CAP, MIM_DELTA_W, mim_capacitance
from diasc.switch_tables import load_switch_table

# a tone at -1 dBFS
TONE_DBFS = -1.0
TONE_BINS = (1, 2, 3)
START_PHASES_DEGREES = (22.5, 67.5)

# cap_mim_m3_1 mismatch, 0.47 % over the square root of the area in um2
MIM_MISMATCH = 0.0047
MISMATCH_SEED = 7
MISMATCH_DRAWS = 200
MONTE_CARLO_SAMPLES = 30

# layout estimate until the layout exists: a square array of operand units in
# one ring of dummies, at the unit's width plus the MiM spacing, and every
# switch with its driver over a strip of this height
MIM_PITCH_EXTRA = 2.0
SWITCH_STRIP_HEIGHT = 3.0
WIRING_FACTOR = 1.3

PERCENT = 100.0


@dataclass
class Term:
    row: str
    name: str
    value: float
    unit: str
    share: float
    parts: list = field(default_factory=list)


@dataclass
class Row:
    name: str
    corner: str
    value: float
    unit: str
    limit: float
    sense: str
    terms: list

    @property
    def met(self):
        return self.value >= self.limit if self.sense == "min" else self.value <= self.limit


class BudgetError(Exception):
    """A budget that can't be evaluated for this sizing."""


def tone_amplitude(vfs):
    return vfs * 10 ** (TONE_DBFS / 20)


def corner_capacitances(block, unit_width, unit_length, corner):
    graph = block.flow_graph()
    unit = mim_capacitance(unit_width, unit_length, corner.passives)
    return graph, graph.nominal_capacitances(unit)


@functools.lru_cache(maxsize=None)
def bin_noise(block, unit_width, unit_length, corner):
    """(worst bin, variance in V^2, events) of one output copy, Re and Im together."""
    graph, capacitances = corner_capacitances(block, unit_width, unit_length, corner)
    worst = None
    for index in range(graph.samples):
        variance = graph.bin_noise(capacitances, corner.kelvin, index)
        if worst is None or variance > worst[1]:
            worst = (index, variance)
    events = graph.bin_noise_by_event(capacitances, corner.kelvin, worst[0])
    return worst[0], worst[1], events


def _event_stage(operation):
    text = str(operation)
    return text.split()[0] if text else "?"


def mismatch_draws(block, unit_width, unit_length, corner, draws, seed=MISMATCH_SEED):
    """Capacitances of draws of the operand capacitors, each unit with its own mismatch."""
    graph, capacitances = corner_capacitances(block, unit_width, unit_length, corner)
    generator = numpy.random.default_rng(seed)
    sigma = MIM_MISMATCH / math.sqrt(unit_width * unit_length)
    unit = mim_capacitance(unit_width, unit_length, corner.passives)
    names = sorted(capacitances)
    samples = []
    for _ in range(draws):
        drawn = {}
        for name in names:
            units = max(1, round(capacitances[name] / unit))
            spread = generator.normal(0.0, sigma, units).mean()
            drawn[name] = capacitances[name] * (1 + spread)
        samples.append(drawn)
    return graph, samples


@functools.lru_cache(maxsize=None)
def mismatch_error_ratio(block, unit_width, unit_length, corner, draws=MISMATCH_DRAWS):
    """Error power over signal power of the worst tone bin as Eq. 6.22 takes it, one complex gain fitted per bin.

    Eq. 6.22 sets the signal summed over the bins against the error averaged
    over them, so the error of all N outputs counts once divided by N.
    """
    graph, samples = mismatch_draws(block, unit_width, unit_length, corner, draws)
    points = graph.samples
    worst = 0.0
    for index in TONE_BINS:
        total = 0.0
        for drawn in samples:
            actual = graph.widely_linear(drawn)
            outputs, ideals = [], []
            for degrees in START_PHASES_DEGREES:
                tone = numpy.exp(1j * (2 * math.pi * index * numpy.arange(points) / points
                                       + math.radians(degrees)))
                outputs.append(actual.apply(tone))
                ideal = numpy.zeros(len(actual.indices), dtype=complex)
                ideal[actual.indices.index(index)] = numpy.fft.fft(tone)[index] / points
                ideals.append(ideal)
            outputs, ideals = numpy.array(outputs), numpy.array(ideals)
            gain = numpy.vdot(ideals.ravel(), outputs.ravel()) / numpy.vdot(ideals.ravel(), ideals.ravel())
            error = outputs - gain * ideals
            total += float(numpy.sum(numpy.abs(error) ** 2) / points / numpy.sum(numpy.abs(gain * ideals) ** 2))
        worst = max(worst, total / len(samples))
    return worst


@functools.lru_cache(maxsize=None)
def mismatch_spurs(block, unit_width, unit_length, corner, samples=MONTE_CARLO_SAMPLES):
    """Worst spur in dBc over the tone bins at 22.5 degrees, one figure per Monte Carlo draw."""
    graph, drawn = mismatch_draws(block, unit_width, unit_length, corner, samples)
    phase = math.radians(START_PHASES_DEGREES[0])
    return tuple(max(graph.spur_dbc(one, index, phase) for index in TONE_BINS) for one in drawn)


def share_resistance(sizing, corner, table):
    """R(v_1, v_2) of the loop of a processing share, in ohm.

    The bottom plates stay grounded through phi1 and phi2, so the current of
    a share returns through the bottom-plate switches of both operands, and
    their resistance at 0 V adds to the transmission gate's. Left out, it
    read the settling of dft4's shares 29 to 62 % low at the time the model
    gave 0.2 % (settle bench, tt, ss and ff).
    """
    switch, bottom = sizing.switches["processing"], sizing.switches["bottom"]
    returning = 2 / float(table.conductance("nfet_01v8", bottom["w"], corner.vdd, 0.0, 0.0, bottom["l"]))

    def resistance(v_1, v_2):
        return float(table.tgate_resistance(switch["wn"], switch["wp"], corner.vdd, v_1, v_2)) + returning
    return resistance


def processing_settling(sizing, corner, table, phase):
    """Settling error in % of V_FS of a share of full-scale operands of opposite sign."""
    duration = (sizing.timing[phase] - sizing.timing["edge"]) * 1e-9
    capacitance = sizing.unit_capacitance(corner.passives) * 2
    high, low = sizing.vcm + sizing.vfs / 2, sizing.vcm - sizing.vfs / 2
    v_a, v_b = settling.iterative_share(high, low, duration, share_resistance(sizing, corner, table), capacitance)
    return settling.settling_error(v_a, v_b, sizing.vfs) * PERCENT


def processing_energy(sizing, corner, table, count):
    """Energy in J of count processing transmission gates switched once each, with their drivers."""
    switch, driver = sizing.switches["processing"], sizing.switches["driver"]
    vdd = corner.vdd
    charges = (table.gate_charge("nfet_01v8", switch["wn"], vdd, sizing.vcm)
               + table.gate_charge("pfet_01v8", switch["wp"], vdd, sizing.vcm)
               + table.gate_charge("nfet_01v8", driver["wn"], vdd, 0.0)
               + table.gate_charge("pfet_01v8", driver["wp"], vdd, vdd))
    return count * vdd * charges


def area_estimate(block, sizing):
    """Core area in um2 from the capacitor array and the switch strips, until a layout exists."""
    graph = block.flow_graph()
    units = sum(round(capacitor.size) for capacitor in graph.capacitors.values())
    side = math.ceil(math.sqrt(units)) + 2
    pitch = max(sizing.unit_width, sizing.unit_length) + MIM_PITCH_EXTRA
    array = (side * pitch) ** 2
    strips = 0.0
    counts = {}
    for switch in graph.switches():
        counts[switch.kind] = counts.get(switch.kind, 0) + 1
    classes = {"sampling": "sampling", "processing": "processing", "bottom": "bottom"}
    driver = sizing.switches["driver"]
    for kind, number in counts.items():
        values = sizing.switches[classes[kind]]
        width = sum(value for key, value in values.items() if key != "l")
        if kind != "bottom":
            width += driver["wn"] + driver["wp"]
        strips += number * width * SWITCH_STRIP_HEIGHT
    return array + strips * WIRING_FACTOR, array, strips * WIRING_FACTOR


def evaluate(block, sizing, sampler, corners=None):
    """Every row of the specification at every corner named, as Row with its terms."""
    rows = []
    names = corners or [corner.name for corner in block.corners]
    for name in names:
        corner = block.corner(name)
        rows += _corner_rows(block, sizing, sampler, corner)
    return rows


def _share(value, budget):
    return value / budget if budget else math.inf


def sampled_figure(sizing, sampler, corner, name):
    """One figure of the sampler table at the sizing's point and a corner."""
    return sampler.figure(name, corner.name, sizing.vcm, sizing.vfs, sizing.switches["sampling"]["wn"],
                          track=sizing.timing["track"] * 1e-9, sizes=sizing.sampler_parameters())


def sndr_ratios(block, sizing, sampler, corner, variance, table=None):
    """Each error of the on-bin SNDR as a power ratio to the tone, [(term, ratio)].

    variance is the noise of the worst bin in V^2.
    """
    table = table or load_switch_table(corner.name)
    amplitude = tone_amplitude(sizing.vfs)
    unit = (sizing.unit_width, sizing.unit_length)
    ratios = [("sampler distortion", 10 ** (-sampled_figure(sizing, sampler, corner, "sndr_db") / 10)),
              ("noise", variance / amplitude ** 2),
              ("capacitor mismatch", mismatch_error_ratio(block, *unit, corner))]
    phi_errors = [processing_settling(sizing, corner, table, phase) / PERCENT for phase in ("phi1", "phi2")]
    ratios.append(("processing settling", sum(error ** 2 for error in phi_errors)))
    return ratios


def energy_parts(block, sizing, sampler, corner, table=None):
    """Energy of one transform in pJ by switch class, [(term, value)]."""
    table = table or load_switch_table(corner.name)
    kinds = [switch.kind for switch in block.flow_graph().switches()]
    sampling = kinds.count("bottom") * sampled_figure(sizing, sampler, corner, "energy_fj") * 1e-3
    processing = processing_energy(sizing, corner, table, kinds.count("processing")) * 1e12
    return [("sampling and bottom-plate switches with drivers", sampling),
            ("processing switches with drivers", processing)]


def _corner_rows(block, sizing, sampler, corner):
    table = load_switch_table(corner.name)
    rows = []

    def sampled(name):
        return sampled_figure(sizing, sampler, corner, name)

    # noise
    unit = (sizing.unit_width, sizing.unit_length)
    index, variance, events = bin_noise(block, *unit, corner)
    noise_limit = block.limit("noise")
    budget = (noise_limit.high * 1e-6) ** 2
    stages = {}
    for operation, part in events:
        stages.setdefault(_event_stage(operation), []).append((str(operation), part))
    terms = [Term("noise", f"{stage} events", math.sqrt(sum(part for _, part in parts)) * 1e6, "uV rms",
                  _share(sum(part for _, part in parts), budget),
                  [(label, math.sqrt(part) * 1e6, _share(part, budget)) for label, part in parts])
             for stage, parts in stages.items()]
    noise_uv = math.sqrt(variance) * 1e6
    rows.append(Row("noise", corner.name, noise_uv, "uV rms", noise_limit.high, "max", terms))

    # sndr
    ratios = sndr_ratios(block, sizing, sampler, corner, variance, table)
    phi_errors = [processing_settling(sizing, corner, table, phase) / PERCENT for phase in ("phi1", "phi2")]
    total = sum(ratio for _, ratio in ratios)
    for name in ("sndr", "sndr_stretch"):
        limit = block.limit(name)
        allowed = 10 ** (-limit.low / 10)
        rows.append(Row(name, corner.name, -10 * math.log10(total), "dB", limit.low, "min",
                        [Term(name, term, -10 * math.log10(ratio) if ratio > 0 else math.inf, "dB",
                              _share(ratio, allowed)) for term, ratio in ratios]))

    # spur
    limit = block.limit("spur")
    allowed = 10 ** (limit.high / 10)
    sampler_spur = sampled("spur_dbc")
    spur_terms = [("sampler spur, off-bin tone", sampler_spur)]
    rows.append(Row("spur", corner.name, max(value for _, value in spur_terms), "dBc", limit.high, "max",
                    [Term("spur", term, value, "dBc", _share(10 ** (value / 10), allowed))
                     for term, value in spur_terms]))
    limit = block.limit("spur_mc")
    spurs = sorted(mismatch_spurs(block, *unit, corner, limit.samples or MONTE_CARLO_SAMPLES))
    worst_mc = spurs[-1]
    median = spurs[len(spurs) // 2]
    mc_terms = [Term("spur_mc", f"capacitor mismatch, worst of {len(spurs)} draws", worst_mc, "dBc",
                     _share(10 ** (worst_mc / 10), allowed)),
                Term("spur_mc", f"capacitor mismatch, median of {len(spurs)} draws", median, "dBc",
                     _share(10 ** (median / 10), allowed)),
                Term("spur_mc", "sampler spur, off-bin tone", sampler_spur, "dBc",
                     _share(10 ** (sampler_spur / 10), allowed))]
    rows.append(Row("spur_mc", corner.name, 10 * math.log10(10 ** (worst_mc / 10) + 10 ** (sampler_spur / 10)),
                    "dBc", limit.high, "max", mc_terms))

    # settling
    limit = block.limit("settling")
    if corner.name in limit.corners:
        tracking = sampled("track_error_pct")
        errors = [("tracking from the opposite full scale", tracking),
                  ("phi1 share", phi_errors[0] * PERCENT), ("phi2 share", phi_errors[1] * PERCENT)]
        rows.append(Row("settling", corner.name, max(value for _, value in errors), "%", limit.high, "max",
                        [Term("settling", term, value, "%", _share(value, limit.high)) for term, value in errors]))

    # energy
    limit = block.limit("energy")
    parts = energy_parts(block, sizing, sampler, corner, table)
    rows.append(Row("energy", corner.name, sum(value for _, value in parts), "pJ", limit.high, "max",
                    [Term("energy", term, value, "pJ", _share(value, limit.high)) for term, value in parts]))

    # area
    total, array, strips = area_estimate(block, sizing)
    for name in ("area", "area_stretch"):
        limit = block.limit(name)
        rows.append(Row(name, corner.name, total, "um2", limit.high, "max",
                        [Term(name, "capacitor array with dummy ring (estimate)", array, "um2",
                              _share(array, limit.high)),
                         Term(name, "switches and drivers (estimate)", strips, "um2", _share(strips, limit.high))]))
    return rows


# room that the first sizing leaves under each limit
NOISE_ROOM = 0.92
SNDR_ROOM_DB = 3.0
SPUR_ROOM_DB = 3.0
SETTLING_ROOM = 0.8
ENERGY_ROOM = 0.9
# the MiM is drawn on a 0.01 um grid here
UNIT_GRID = 0.01
PHASE_GRID = 0.1
PFET_RATIO = 2.0
TIMING_FIXED = {"release": 0.2, "ground": 0.3, "gap": 0.5, "readout": 10.0, "edge": 0.1}


def unit_for_noise(block, corner_names=None):
    """Least square MiM unit (w = l, um) whose operand nodes hold the noise row with NOISE_ROOM at every corner.

    The capacitance is taken at nominal passives, so the room does not rest
    on the high passives of the slow corner.
    """
    graph = block.flow_graph()
    limit = block.limit("noise").high * 1e-6 * NOISE_ROOM
    trial = 100e-15
    needed = 0.0
    for corner in block.corners:
        if corner_names and corner.name not in corner_names:
            continue
        capacitances = graph.nominal_capacitances(trial)
        worst = max(graph.bin_noise(capacitances, corner.kelvin, index) for index in range(graph.samples))
        needed = max(needed, trial * worst / limit ** 2)
    side = math.sqrt(needed / MIM_AREA_CAP["nom"]) - MIM_DELTA_W["nom"]
    return math.ceil(side / UNIT_GRID - 1e-9) * UNIT_GRID


def phase_time(block, track):
    """Length in ns of each processing phase once sampling, gaps, read-out and tracking are placed."""
    period = 1e9 / block.sample_rate
    last = 3 * period + TIMING_FIXED["release"] + TIMING_FIXED["ground"]
    free = block.frame_periods * period - last - 3 * TIMING_FIXED["gap"] - TIMING_FIXED["readout"] - track
    if free <= 0:
        raise BudgetError(f"no time is left for phi1 and phi2 in a frame of {block.frame_periods} periods")
    return math.floor(free / 2 / PHASE_GRID + 1e-9) * PHASE_GRID


def first_sizing(block, sampler, processing_widths):
    """The first sizing of a block from the budgets, with the reasons of each choice.

    sampler is the characterisation table of the sampler cell, whose fixed
    sizes and tracking time are taken as they are. Returns (values, notes),
    values as write_sizing takes them.
    """
    from diasc.sizing import Sizing

    notes = []
    unit = unit_for_noise(block)
    notes.append(f"unit capacitor {unit:g} x {unit:g} um: the noise row with {100 * (1 - NOISE_ROOM):.0f} % "
                 "of room in rms at every corner with nominal passives")

    fixed = sampler.sizes
    track = sampler.track * 1e9
    ratio = sampler.pfet_ratio
    phase = phase_time(block, track)
    timing = dict(TIMING_FIXED, track=track, phi1=phase, phi2=phase)
    notes.append(f"phi1 and phi2 of {phase:g} ns each, from the frame less sampling, gaps, "
                 f"{TIMING_FIXED['readout']:g} ns of read-out and {track:g} ns of tracking")

    def sized(vcm, vfs, width, processing):
        switches = {"sampling": {"wn": width, "wp": ratio * width, "l": fixed["ls"]},
                    "bottom": {"w": fixed["wb"], "l": fixed["lb"]},
                    "processing": {"wn": processing, "wp": PFET_RATIO * processing, "l": 0.15},
                    "driver": {"wn": fixed["wdn"], "wp": fixed["wdp"], "l": fixed["ld"]}}
        if not (math.isclose(fixed["cw"], unit) and math.isclose(fixed["cl"], unit)):
            raise BudgetError(f"{sampler.path}: the table is made with {fixed['cw']:g} x {fixed['cl']:g} um units, "
                              f"and the noise row needs {unit:g} x {unit:g} um; make sampler-table again")
        return Sizing(None, block.name, unit, unit, vcm, vfs, switches, timing)

    # processing switches: the narrowest that settles with room at the settling corners
    settling_limit = block.limit("settling")

    def narrowest_processing(vcm, vfs):
        for width in processing_widths:
            trial = sized(vcm, vfs, float(sampler.widths[0]), width)
            errors = [processing_settling(trial, block.corner(name), load_switch_table(name), phase_name)
                      for name in settling_limit.corners for phase_name in ("phi1", "phi2")]
            if max(errors) <= settling_limit.high * SETTLING_ROOM:
                return width
        return None

    # least area among the table points that meet every row with room, then the most SNDR
    candidates = []
    for vcm in map(float, sampler.vcm):
        for vfs in map(float, sampler.vfs):
            processing = narrowest_processing(vcm, vfs)
            if processing is None:
                continue
            for width in map(float, sampler.widths):
                trial = sized(vcm, vfs, width, processing)
                rows = evaluate(block, trial, sampler)
                if _meets_with_room(rows):
                    area = area_estimate(block, trial)[0]
                    sndr = min(row.value for row in rows if row.name == "sndr")
                    energy = max(row.value for row in rows if row.name == "energy")
                    candidates.append((area, -sndr, energy, trial))
    if not candidates:
        raise BudgetError("no point of the sampler table meets every row with room; the table's range "
                          "must grow before a first sizing exists")
    area, sndr, energy, chosen = min(candidates, key=lambda one: one[:3])
    sampling, processing = chosen.switches["sampling"], chosen.switches["processing"]
    notes.append(f"processing switches {processing['wn']:g}/{processing['wp']:g} um: the narrowest that leaves "
                 f"{100 * (1 - SETTLING_ROOM):.0f} % of the settling row free in phi1 and phi2")
    notes.append(f"sampling switches {sampling['wn']:g}/{sampling['wp']:g} um at V_CM = {chosen.vcm:g} V and "
                 f"V_FS = {chosen.vfs:g} V: the least area ({area:.0f} um2 estimated) of {len(candidates)} "
                 f"table points that meet every row with room ({SNDR_ROOM_DB:g} dB of SNDR and spur, "
                 f"{100 * (1 - SETTLING_ROOM):.0f} % of settling, {100 * (1 - ENERGY_ROOM):.0f} % of energy), "
                 f"then the most SNDR ({-sndr:.1f} dB at the worst corner, {energy:.3g} pJ)")
    return chosen, notes


def _meets_with_room(rows):
    for row in rows:
        if row.name in ("sndr_stretch", "area_stretch"):
            continue
        if row.name == "sndr" and row.value < row.limit + SNDR_ROOM_DB:
            return False
        if row.name in ("spur", "spur_mc") and row.value > row.limit - SPUR_ROOM_DB:
            return False
        if row.name == "settling" and row.value > row.limit * SETTLING_ROOM:
            return False
        if row.name == "energy" and row.value > row.limit * ENERGY_ROOM:
            return False
        if not row.met:
            return False
    return True


def main(argv=None):
    import argparse
    import sys

    from diasc.block import DescriptionError, load_block
    from diasc.sampler import SamplerTableError, load_sampler_table
    from diasc.sizing import write_sizing

    parser = argparse.ArgumentParser(prog="python3 -m diasc.budget",
                                     description="write the first sizing of a block from its budgets")
    parser.add_argument("description", help="the block description, blocks/NAME/NAME.yaml")
    parser.add_argument("--out", help="the sizing file, by default the one the description names")
    args = parser.parse_args(argv)
    try:
        block = load_block(args.description)
        sampler = load_sampler_table()
        table = load_switch_table("ss")
        widths = [width for width in table.widths
                  if width >= 0.42 and PFET_RATIO * width <= table.widths[-1] and width <= 3.5]
        chosen, notes = first_sizing(block, sampler, widths)
    except (DescriptionError, SamplerTableError, BudgetError) as error:
        print(f"first sizing: {error}", file=sys.stderr)
        return 2
    out = args.out or block.sizing_path
    header = [f"generated by `make sizing` (python3 -m diasc.budget {args.description}), do not edit by hand",
              f"the first sizing of {block.name} from the budgets of its limits at every corner:"]
    header += [f"  {note}" for note in notes]
    write_sizing(out, block.name, header, (chosen.unit_width, chosen.unit_length), chosen.vcm, chosen.vfs,
                 chosen.switches, chosen.timing)
    print(f"wrote {out}")
    for note in notes:
        print(f"  {note}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

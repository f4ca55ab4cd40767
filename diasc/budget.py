"""The error budget of a block, term by term, and the first sizing that the budgets give.

Each term is a prediction of the model library for one row of the
specification at one corner, with its share of that row's budget. The rows
and their limits are read from the locked limits file.
"""

import functools
import math
from dataclasses import dataclass, field, replace

import numpy

from diasc import settling
from diasc.kit import MIM_AREA_CAP, MIM_DELTA_W, mim_capacitance
from diasc.switch_tables import load_switch_table as read_switch_table

# a tone at -1 dBFS
TONE_DBFS = -1.0
TONE_BINS = (1, 2, 3)
START_PHASES_DEGREES = (22.5, 67.5)

# cap_mim_m3_1 mismatch, 0.47 % over the square root of the area in um2
MIM_MISMATCH = 0.0047
MISMATCH_SEED = 7
MISMATCH_DRAWS = 200
MONTE_CARLO_SAMPLES = 30

# Noise and mismatch are computed once at this operand capacitance and this
# relative sigma and scaled: noise with kT/C, because every operand node
# carries the same capacitance, and mismatch with sigma squared (its error)
# or sigma (its spurs), which holds while the deviations stay small.
REFERENCE_OPERAND = 200e-15
REFERENCE_SIGMA = 1e-3
# a switch's resistance is tabulated at this many voltages across a share or a tracking step
RESISTANCE_POINTS = 65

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


load_switch_table = functools.lru_cache(maxsize=None)(read_switch_table)


def operand_wiring(sizing):
    """(least, mean, largest) capacitance in F that the drawn array adds to an operand net."""
    from diasc.layout_caps import LayoutCapsError, operand_wiring as drawn

    if not math.isclose(sizing.unit_width, sizing.unit_length):
        raise BudgetError(f"the drawn array is modelled for square units, not {sizing.unit_width:g} x "
                          f"{sizing.unit_length:g} um")
    try:
        return drawn(sizing.unit_width)
    except LayoutCapsError as error:
        raise BudgetError(str(error)) from None


def operand_capacitance(sizing, passives, wiring=0.0):
    """An operand node in F: its two MiMs and the given wiring."""
    return 2 * mim_capacitance(sizing.unit_width, sizing.unit_length, passives) + wiring


def corner_capacitances(block, unit_width, unit_length, corner):
    graph = block.flow_graph()
    unit = mim_capacitance(unit_width, unit_length, corner.passives)
    return graph, graph.nominal_capacitances(unit)


@functools.lru_cache(maxsize=None)
def _reference_noise(block, corner):
    graph = block.flow_graph()
    capacitances = graph.nominal_capacitances(REFERENCE_OPERAND / 2)
    worst = None
    for index in range(graph.samples):
        variance = graph.bin_noise(capacitances, corner.kelvin, index)
        if worst is None or variance > worst[1]:
            worst = (index, variance)
    events = graph.bin_noise_by_event(capacitances, corner.kelvin, worst[0])
    return worst[0], worst[1], events


def bin_noise(block, unit_width, unit_length, corner, wiring=0.0):
    """(worst bin, variance in V^2, events) of one output copy, Re and Im together.

    Every operand node holds its two MiMs at the corner's passives and wiring
    in F, so every variance is the reference's scaled by kT/C.
    """
    operand = 2 * mim_capacitance(unit_width, unit_length, corner.passives) + wiring
    index, variance, events = _reference_noise(block, corner)
    scale = REFERENCE_OPERAND / operand
    return index, variance * scale, [(operation, part * scale) for operation, part in events]


def _event_stage(operation):
    text = str(operation)
    return text.split()[0] if text else "?"


def mismatch_draws(block, unit_width, unit_length, corner, draws, seed=MISMATCH_SEED, sigma=None):
    """Capacitances of draws of the operand capacitors, each unit with its own mismatch.

    sigma is the relative sigma of one unit, by default the kit's for the unit's area.
    """
    graph, capacitances = corner_capacitances(block, unit_width, unit_length, corner)
    generator = numpy.random.default_rng(seed)
    if sigma is None:
        sigma = unit_sigma(unit_width, unit_length)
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


def unit_sigma(unit_width, unit_length, operand=None, wiring=0.0):
    """Relative sigma of one unit MiM, diluted by matched wiring on an operand node of operand F."""
    sigma = MIM_MISMATCH / math.sqrt(unit_width * unit_length)
    if operand is not None:
        sigma *= (operand - wiring) / operand
    return sigma


@functools.lru_cache(maxsize=None)
def _reference_mismatch(block, corner, draws):
    """Error power ratio of the worst tone bin at REFERENCE_SIGMA, as Eq. 6.22 takes it, one complex gain per bin.

    Eq. 6.22 sets the signal summed over the bins against the error averaged
    over them, so the error of all N outputs counts once divided by N.
    """
    return error_ratio(*mismatch_draws(block, 1.0, 1.0, corner, draws, sigma=REFERENCE_SIGMA))


def error_ratio(graph, samples):
    """Mean error power over signal power of the worst tone bin over drawn capacitances."""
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


def mismatch_error_ratio(block, unit_width, unit_length, corner, draws=MISMATCH_DRAWS, wiring=0.0):
    """Error power over signal power of the worst tone bin from capacitor mismatch, scaled from the reference."""
    sigma = unit_sigma(unit_width, unit_length, 2 * mim_capacitance(unit_width, unit_length, corner.passives)
                       + wiring, wiring)
    return _reference_mismatch(block, corner, draws) * (sigma / REFERENCE_SIGMA) ** 2


@functools.lru_cache(maxsize=None)
def _reference_spurs(block, corner, samples):
    return drawn_spurs(*mismatch_draws(block, 1.0, 1.0, corner, samples, sigma=REFERENCE_SIGMA))


def drawn_spurs(graph, drawn):
    """Worst spur in dBc over the tone bins at 22.5 degrees of each draw."""
    phase = math.radians(START_PHASES_DEGREES[0])
    return tuple(max(graph.spur_dbc(one, index, phase) for index in TONE_BINS) for one in drawn)


def mismatch_spurs(block, unit_width, unit_length, corner, samples=MONTE_CARLO_SAMPLES, wiring=0.0):
    """Worst spur in dBc over the tone bins at 22.5 degrees, one figure per Monte Carlo draw."""
    sigma = unit_sigma(unit_width, unit_length, 2 * mim_capacitance(unit_width, unit_length, corner.passives)
                       + wiring, wiring)
    shift = 20 * math.log10(sigma / REFERENCE_SIGMA)
    return tuple(spur + shift for spur in _reference_spurs(block, corner, samples))


def share_resistance(sizing, corner, table, low, high):
    """R(v_1, v_2) of the loop of a processing share between operands that start at high and low, in ohm.

    The bottom plates stay grounded through phi1 and phi2, so the current of
    a share returns through the bottom-plate switches of both operands, and
    their resistance at 0 V adds to the transmission gate's. Left out, it
    read the settling of dft4's shares 29 to 62 % low at the time the model
    gave 0.2 % (settle bench, tt, ss and ff). A share keeps the sum of its
    two voltages, so the loop is tabulated once against the first of them.
    """
    switch, bottom = sizing.switches["processing"], sizing.switches["bottom"]
    returning = 2 / float(table.conductance("nfet_01v8", bottom["w"], corner.vdd, 0.0, 0.0, bottom["l"]))
    first = numpy.linspace(min(low, high), max(low, high), RESISTANCE_POINTS)
    loop = settling.uniform_interpolation(
        first[0], first[-1], table.tgate_resistance(switch["wn"], switch["wp"], corner.vdd, first, low + high - first)
        + returning)
    return lambda v_1, v_2: loop(v_1)


def processing_settling(sizing, corner, table, phase, wiring=0.0):
    """Settling error in % of V_FS of a share of full-scale operands of opposite sign, wiring in F on each."""
    duration = (sizing.timing[phase] - sizing.timing["edge"]) * 1e-9
    capacitance = operand_capacitance(sizing, corner.passives, wiring)
    high, low = sizing.vcm + sizing.vfs / 2, sizing.vcm - sizing.vfs / 2
    v_a, v_b = settling.iterative_share(high, low, duration, share_resistance(sizing, corner, table, low, high),
                                        capacitance)
    return settling.settling_error(v_a, v_b, sizing.vfs) * PERCENT


def tracking_error(sizing, corner, table, wiring=0.0):
    """Worse tracking error in % of V_FS of a copy tracking from the opposite full scale, wiring in F on it."""
    from diasc.sampler import predicted_tracking

    sampling, bottom = sizing.switches["sampling"], sizing.switches["bottom"]
    up, down = predicted_tracking(table, corner.vdd, sampling["wn"], sampling["wp"], bottom["w"],
                                  operand_capacitance(sizing, corner.passives, wiring), sizing.vcm, sizing.vfs,
                                  sizing.timing["track"] * 1e-9)
    return max(abs(up), abs(down))


def processing_energy(sizing, corner, table, count):
    """Energy in J of count processing transmission gates switched once each, with their drivers."""
    switch, driver = sizing.switches["processing"], sizing.switches["driver"]
    vdd = corner.vdd
    charges = (table.gate_charge("nfet_01v8", switch["wn"], vdd, sizing.vcm)
               + table.gate_charge("pfet_01v8", switch["wp"], vdd, sizing.vcm)
               + table.gate_charge("nfet_01v8", driver["wn"], vdd, 0.0)
               + table.gate_charge("pfet_01v8", driver["wp"], vdd, vdd))
    return count * vdd * charges


def sampler_gate_energy(sizing, corner, table):
    """Energy in J that the gates of one switch group and its drivers take in one cycle, from the switch tables."""
    from diasc.sampler import gate_charges

    sampling, bottom, driver = (sizing.switches[name] for name in ("sampling", "bottom", "driver"))
    charges = gate_charges(table, corner.vdd, sizing.vcm, sampling["wn"], sampling["wp"], bottom["w"],
                           driver["wn"], driver["wp"])
    return corner.vdd * sum(charges.values())


def drawn_point(sizing):
    """The sizing's point of the drawn floorplan: unit side and the nfet widths of the switch classes."""
    return (sizing.unit_width, sizing.unit_length, sizing.switches["sampling"]["wn"],
            sizing.switches["processing"]["wn"], sizing.switches["bottom"]["w"])


def drawn_area(sizing):
    """Bounding box of the drawn floorplan skeleton in um2, from the area model."""
    from diasc.area import AreaError, area_um2

    try:
        return area_um2(*drawn_point(sizing))
    except AreaError as error:
        raise BudgetError(str(error)) from None


def phase_line_energy(sizing, corner):
    """Energy in J to charge the phase lines of the drawn floorplan once a frame."""
    from diasc.layout_caps import LayoutCapsError, phase_line_capacitance

    try:
        lines = phase_line_capacitance(*drawn_point(sizing))
    except LayoutCapsError as error:
        raise BudgetError(str(error)) from None
    return sum(lines.values()) * corner.vdd ** 2


def evaluate(block, sizing, sampler, corners=None, layout=True, strict=True):
    """Every row of the specification at every corner named, as Row with its terms.

    With layout, the operand nodes carry the drawn array's wiring, the energy
    the drawn phase lines and the area is the drawn floorplan's; without it
    they carry nothing and the area rows are left out. strict holds the
    sampler table to the sizing's unit, bottom-plate switch, drivers and
    tracking time; the search relaxes it while the table is still at another
    point, and makes the table again where it lands.
    """
    rows = []
    names = corners or [corner.name for corner in block.corners]
    wiring = operand_wiring(sizing) if layout else (0.0, 0.0, 0.0)
    for name in names:
        corner = block.corner(name)
        rows += _corner_rows(block, sizing, sampler, corner, wiring, layout, strict)
    return rows


def _share(value, budget):
    return value / budget if budget else math.inf


def sampled_figure(sizing, sampler, corner, name, strict=True):
    """One figure of the sampler table at the sizing's point and a corner."""
    if not strict:
        return sampler.figure(name, corner.name, sizing.vcm, sizing.vfs, sizing.switches["sampling"]["wn"])
    return sampler.figure(name, corner.name, sizing.vcm, sizing.vfs, sizing.switches["sampling"]["wn"],
                          track=sizing.timing["track"] * 1e-9, sizes=sizing.sampler_parameters())


def sndr_ratios(block, sizing, sampler, corner, variance, table=None, wiring=(0.0, 0.0, 0.0), strict=True,
                phi_errors=None):
    """Each error of the on-bin SNDR as a power ratio to the tone, [(term, ratio)].

    variance is the noise of the worst bin in V^2, wiring the (least, mean,
    largest) wiring of an operand node in F, and phi_errors the settling
    errors of phi1 and phi2 as fractions of V_FS where they are known.
    """
    table = table or load_switch_table(corner.name)
    amplitude = tone_amplitude(sizing.vfs)
    unit = (sizing.unit_width, sizing.unit_length)
    ratios = [("sampler distortion", 10 ** (-sampled_figure(sizing, sampler, corner, "sndr_db", strict) / 10)),
              ("noise", variance / amplitude ** 2),
              ("capacitor mismatch", mismatch_error_ratio(block, *unit, corner, wiring=wiring[1]))]
    if phi_errors is None:
        phi_errors = [processing_settling(sizing, corner, table, phase, wiring[2]) / PERCENT
                      for phase in ("phi1", "phi2")]
    ratios.append(("processing settling", sum(error ** 2 for error in phi_errors)))
    return ratios


def energy_parts(block, sizing, sampler, corner, table=None, layout=True, strict=True):
    """Energy of one transform in pJ by switch class, [(term, value)]."""
    table = table or load_switch_table(corner.name)
    kinds = [switch.kind for switch in block.flow_graph().switches()]
    sample = sampled_figure(sizing, sampler, corner, "energy_fj", strict)
    if not strict:
        # the table's figure carried to the sizing's switches by their gate charge
        at_table = replace(sizing, switches={**sizing.switches, "bottom": {"w": sampler.sizes["wb"],
                                                                           "l": sampler.sizes["lb"]}})
        sample += (sampler_gate_energy(sizing, corner, table) - sampler_gate_energy(at_table, corner, table)) * 1e15
    sampling = kinds.count("bottom") * sample * 1e-3
    processing = processing_energy(sizing, corner, table, kinds.count("processing")) * 1e12
    parts = [("sampling and bottom-plate switches with drivers", sampling),
             ("processing switches with drivers", processing)]
    if layout:
        parts.append(("phase lines of the drawn floorplan", phase_line_energy(sizing, corner) * 1e12))
    return parts


def _corner_rows(block, sizing, sampler, corner, wiring, layout, strict):
    table = load_switch_table(corner.name)
    rows = []

    def sampled(name):
        return sampled_figure(sizing, sampler, corner, name, strict)

    # noise
    unit = (sizing.unit_width, sizing.unit_length)
    index, variance, events = bin_noise(block, *unit, corner, wiring[0])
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
    phi_errors = [processing_settling(sizing, corner, table, phase, wiring[2]) / PERCENT
                  for phase in ("phi1", "phi2")]
    ratios = sndr_ratios(block, sizing, sampler, corner, variance, table, wiring, strict, phi_errors)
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
    spurs = sorted(mismatch_spurs(block, *unit, corner, limit.samples or MONTE_CARLO_SAMPLES, wiring[1]))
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
        tracking = tracking_error(sizing, corner, table, wiring[2])
        # The table's tracking bench is the sampler cell itself, which the model
        # reads low for wide gates. Away from the table's own point its figure
        # is carried to the sizing by the model's ratio between the two.
        measured = sampled("track_error_pct")
        if not strict:
            at_table = replace(sizing, unit_width=sampler.sizes["cw"], unit_length=sampler.sizes["cl"],
                               switches={**sizing.switches, "bottom": {"w": sampler.sizes["wb"],
                                                                       "l": sampler.sizes["lb"]}},
                               timing={**sizing.timing, "track": sampler.track * 1e9})
            reference = tracking_error(at_table, corner, table, operand_wiring(at_table)[2] if layout else 0.0)
            measured *= tracking / reference if reference > 0 else 1.0
        errors = [("tracking from the opposite full scale, model", tracking),
                  ("tracking from the opposite full scale, sampler table", measured),
                  ("phi1 share", phi_errors[0] * PERCENT), ("phi2 share", phi_errors[1] * PERCENT)]
        rows.append(Row("settling", corner.name, max(value for _, value in errors), "%", limit.high, "max",
                        [Term("settling", term, value, "%", _share(value, limit.high)) for term, value in errors]))

    # energy
    limit = block.limit("energy")
    parts = energy_parts(block, sizing, sampler, corner, table, layout, strict)
    rows.append(Row("energy", corner.name, sum(value for _, value in parts), "pJ", limit.high, "max",
                    [Term("energy", term, value, "pJ", _share(value, limit.high)) for term, value in parts]))

    # area
    if layout:
        area = drawn_area(sizing)
        for name in ("area", "area_stretch"):
            limit = block.limit(name)
            rows.append(Row(name, corner.name, area, "um2", limit.high, "max",
                            [Term(name, "bounding box of the drawn floorplan skeleton (area model)", area, "um2",
                                  _share(area, limit.high))]))
    return rows

"""diasc check on the characterisation cells: each prediction of the model beside its ngspice figure.

Every bench runs through `signoff sim` on the cell's schematic, in a folder of
its own under build/check. A prediction takes its sizes from the same netlist
that the bench simulates and its corner from the locked limits.
"""

import math
import re
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from diasc import check, events, feedthrough, noise, settling
from diasc.figures import FigureError
from diasc.kit import mim_capacitance
from diasc.netlist import NFET, NetlistError, read_cell
from diasc.sizing import copy_lengths
from diasc.sim import run_bench_runs
from diasc.switch_tables import SwitchTableError, load_switch_table

CONFIG = "signoff/dft4.toml"
LIMITS = "signoff/dft4.limits.toml"
BENCHES = "blocks/dft4/benches"
NETLISTS = "build/netlist"

# the bench switch edges are 100 ps, over which a switch turns off in about
# 30 ps. A series source of fixed density 4kT R_on holds that density while R
# rises, so the transient reads low by about t_off / 3 tau (18 % at ff with
# tau = 74 ps). The trnoise level is therefore the lowest at which every noise
# time constant of the cell is at least ten turn-off times.
FASTEST_NOISE_TIME_CONSTANT = 300e-12
LEVEL_GRID = 0.05

# A switch that opens halfway through a held noise sample freezes about
# hold / 2 tau less than the variance of white noise of the same density, so
# the hold is at most a twentieth of the time constant. Each hold divides
# 100 ps, which keeps every edge off a sample boundary.
HOLDS = (100e-12, 50e-12, 25e-12, 20e-12, 10e-12, 5e-12)
HOLDS_PER_TIME_CONSTANT = 20.0

# three time constants leave e^-3 of the last operation's frozen difference
TIME_CONSTANTS_PER_PHASE = 3.0
OPERATIONS = 1200

# the settling phases end where the model leaves this much of full scale
SETTLING_TARGET = 0.002
# the model starts 200 ps after each 100 ps rising edge, and the phase is
# chosen over the span from the edge's middle
SETTLING_LEAD = 0.25e-9

CELLS = {
    "share2": ("share2_noise", "trnoise", "feedthrough", "settling"),
    "share2u": ("feedthrough",),
    "sharemul": ("sharemul_noise", "feedthrough", "settling"),
    "sampler": ("release_1", "release_2", "sampler_trnoise"),
}
# steps that run a bench of another name, and those that take no mismatch samples
STEP_BENCH = {"release_1": "release_noise", "release_2": "release_noise"}
NOMINAL_ONLY = {
    "release_1": "its weights come from the nominal capacitance matrix",
    "release_2": "its weights come from the nominal capacitance matrix",
}
# instance prefix of each cell in the feedthrough and settling decks
FEEDTHROUGH_PREFIX = {"share2": "eq", "share2u": "un", "sharemul": "sm"}
SETTLING_PREFIX = {"share2": "sh", "sharemul": "sm"}
FEEDTHROUGH_LEVELS = 3
SETTLING_LEVELS = 5


class CheckError(Exception):
    """An input that the check can't take: a cell, corner, netlist, table or deck."""


def corner_settings(root):
    """{name: (vdd, kelvin, passives)} of the locked corners."""
    path = Path(root) / LIMITS
    try:
        limits = tomllib.loads(path.read_text())
        found = {entry["name"]: (float(entry["vdd"]), float(entry["temp"]) + 273.15, entry.get("cap", "nom"))
                 for entry in limits["corner"]}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: the corners can't be read: {error}") from None
    return found


def deck_parameters(path):
    """Numeric .param lines of a bench deck, {name: value}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"{path}: can't be read: {error}") from None
    found = {}
    for name, word in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            found[name] = float(word)
        except ValueError:
            continue
    return found


class Cell:
    """A cell under check with its sizes at one corner."""

    def __init__(self, root, name, corner, settings, parameters=None, netlist=None):
        self.root = Path(root)
        self.name = name
        self.corner = corner
        self.vdd, self.kelvin, self.passives = settings
        try:
            self.netlist = read_cell(netlist or self.root / NETLISTS / f"{name}.spice", name, parameters)
            self.table = load_switch_table(corner)
        except (NetlistError, SwitchTableError) as error:
            raise CheckError(str(error)) from None

    def capacitance(self, net):
        try:
            return self.netlist.capacitance(net, self.passives)
        except NetlistError as error:
            raise CheckError(str(error)) from None

    def switch(self, first, second):
        try:
            return self.netlist.switch(first, second)
        except NetlistError as error:
            raise CheckError(str(error)) from None

    def resistance(self, switch):
        """R(v1, v2) of a switch at this corner's gate supply."""
        def value(v_1, v_2):
            return self.table.tgate_resistance(switch.wn, switch.wp, self.vdd, v_1, v_2)
        return value

    def overlap(self, switch, level):
        """Edge charge of a switch per terminal and per volt of gate swing, from the tables.

        A rising edge takes T_n on the nfet and the opposite of T_p on the
        pfet, whose gate falls, and puts the rest on the nets. The bench
        gates fast, so the channel charge leaves through both terminals
        alike, and Eq. 4.2 then holds with this as C_ov.
        """
        try:
            taken = (self.table.terminal_charge("nfet_01v8", switch.wn, self.vdd, level)
                     - self.table.terminal_charge("pfet_01v8", switch.wp, self.vdd, level))
        except SwitchTableError as error:
            raise CheckError(str(error)) from None
        return -taken / (2 * self.vdd)


# the benches: what each passes to its deck, and its rows from the figures

def share2_noise_setup(cell):
    return {}, ["diff_nyquist_uv"]


def share2_noise_rows(cell, figures, run):
    capacitance = cell.capacitance("a")
    variance, correlation = noise.share_processing_noise(capacitance, cell.kelvin)
    predicted = noise.copy_difference_variance(variance, correlation)
    return [check.relative_row(cell, "share2_noise", run, "copy difference, equilibrium", "uV^2",
                               predicted * 1e12, figures["diff_nyquist_uv"] ** 2, check.NOISE_TOLERANCE)]


def _noise_level(cell, fastest):
    """Lowest level on the grid whose fastest time constant reaches FASTEST_NOISE_TIME_CONSTANT."""
    for level in np.arange(0.3, cell.vdd - 0.3 + 1e-9, LEVEL_GRID):
        level = round(float(level), 3)
        if fastest(level) >= FASTEST_NOISE_TIME_CONSTANT:
            return level
    raise CheckError(f"{cell.name} at {cell.corner}: no level from 0.3 V to {cell.vdd - 0.3:g} V gives "
                     f"every noise time constant {FASTEST_NOISE_TIME_CONSTANT * 1e12:g} ps")


def _hold(fastest):
    for hold in HOLDS:
        if hold * HOLDS_PER_TIME_CONSTANT <= fastest:
            return hold
    raise CheckError(f"a noise time constant of {fastest * 1e12:.3g} ps is too short for a {HOLDS[-1] * 1e12:g} ps hold")


def _whole(duration, hold):
    return math.ceil(duration / hold - 1e-9) * hold


def _density(cell, switch, level):
    return 4 * noise.BOLTZMANN * cell.kelvin * cell.resistance(switch)(level, level)


def trnoise_setup(cell):
    switch = cell.switch("a", "b")
    capacitance = cell.capacitance("a")

    def tau(level):
        return settling.share_time_constant(cell.resistance(switch)(level, level), capacitance)

    level = _noise_level(cell, tau)
    hold = _hold(tau(level))
    on = _whole(TIME_CONSTANTS_PER_PHASE * tau(level), hold)
    period = _whole(on + 300e-12, hold)
    at = {"vcm": level, "density": _density(cell, switch, level), "hold": hold, "on": on, "period": period}
    return at, ["operations", "difference_uv"]


def trnoise_rows(cell, figures, run):
    _operations(figures, run)
    variance, correlation = noise.share_processing_noise(cell.capacitance("a"), cell.kelvin)
    predicted = noise.copy_difference_variance(variance, correlation)
    return [check.relative_row(cell, "trnoise", run, "copy difference, 1200 shares", "uV^2",
                               predicted * 1e12, figures["difference_uv"] ** 2, check.TRNOISE_TOLERANCE)]


def _operations(figures, run):
    if round(figures["operations"]) != OPERATIONS:
        raise FigureError(f"{run}: {figures['operations']:g} operations, not {OPERATIONS}")


def _steal(cell):
    capacitance, c_steal = cell.capacitance("a"), cell.capacitance("s")
    other = cell.capacitance("b")
    if not math.isclose(capacitance, other, rel_tol=1e-9):
        raise CheckError(f"{cell.name}: operands a and b differ, {capacitance:.4g} F and {other:.4g} F")
    return capacitance, c_steal, 2 * capacitance / (2 * capacitance + c_steal)


def sharemul_noise_setup(cell):
    return {}, ["reset_uv", "operand_uv", "copies_uv", "steal_uv"]


def sharemul_noise_rows(cell, figures, run):
    capacitance, c_steal, m = _steal(cell)
    operand, steal, copies, _ = noise.share_and_multiply_processing_noise(capacitance, m, cell.kelvin)
    predicted = {
        "reset_uv": ("reset release, steal, Eq. 5.1", noise.sampled_noise(c_steal, cell.kelvin)),
        "operand_uv": ("share release, operand, Eq. 5.19", operand),
        "copies_uv": ("share release, copy difference", noise.copy_difference_variance(operand, copies)),
        "steal_uv": ("share release, steal, Eq. 5.20", steal),
    }
    return [check.relative_row(cell, "sharemul_noise", run, label, "uV^2", value * 1e12, figures[name] ** 2,
                               check.NOISE_TOLERANCE)
            for name, (label, value) in predicted.items()]


def _nodes(cell):
    return ("a", "b", "s") if cell.name == "sharemul" else ("a", "b")


def feedthrough_setup(cell):
    prefix = FEEDTHROUGH_PREFIX[cell.name]
    names = [f"{kind}_{prefix}{index}{node}" for index in range(1, FEEDTHROUGH_LEVELS + 1)
             for node in _nodes(cell) for kind in ("before", "residual_mv")]
    return {}, names


def feedthrough_rows(cell, figures, run):
    prefix = FEEDTHROUGH_PREFIX[cell.name]
    rows = []
    for index in range(1, FEEDTHROUGH_LEVELS + 1):
        level = figures[f"before_{prefix}{index}a"]
        if cell.name == "sharemul":
            capacitance, c_steal, _ = _steal(cell)
            overlap = cell.overlap(cell.switch("a", "s"), level)
            other = cell.overlap(cell.switch("b", "s"), level)
            if not math.isclose(overlap, other, rel_tol=1e-9, abs_tol=1e-21):
                raise CheckError(f"{cell.name}: the two share switches differ, and Eq. 4.3 takes one overlap")
            predicted = feedthrough.share_and_multiply_feedthrough_residual(
                capacitance, capacitance, c_steal, overlap, cell.vdd)
        else:
            overlap = cell.overlap(cell.switch("a", "b"), level)
            predicted = feedthrough.share_feedthrough_residual(
                cell.capacitance("a"), cell.capacitance("b"), overlap, cell.vdd)
        for node, value in zip(_nodes(cell), predicted):
            simulated = figures[f"residual_mv_{prefix}{index}{node}"]
            rows.append(check.feedthrough_row(cell, "feedthrough", run, f"residual {node} at {level:.3g} V",
                                              value * 1e3, simulated))
    return rows


def _settling_model(cell, v_a, v_b, v_s, span, steps=400):
    prefix = SETTLING_PREFIX[cell.name]
    if prefix == "sh":
        resistance = cell.resistance(cell.switch("a", "b"))
        return settling.iterative_share(v_a, v_b, span, resistance, cell.capacitance("a"), steps)[:2]
    capacitance, c_steal, _ = _steal(cell)
    first, second = cell.switch("a", "s"), cell.switch("b", "s")
    if (first.wn, first.wp) != (second.wn, second.wp):
        raise CheckError(f"{cell.name}: the two share switches differ, and Eq. 4.31 takes one resistance")
    return settling.iterative_share_and_multiply(v_a, v_b, v_s, span, cell.resistance(first),
                                                 capacitance, c_steal, steps)[:2]


def settling_setup(cell):
    prefix = SETTLING_PREFIX[cell.name]
    parameters = deck_parameters(cell.root / BENCHES / "settling.spice")
    try:
        full_scale = parameters["fs"]
        levels = [parameters[f"level{index}"] for index in range(1, SETTLING_LEVELS + 1)]
    except KeyError as error:
        raise CheckError(f"{BENCHES}/settling.spice: no .param {error.args[0]}") from None

    at = {}
    for index, level in enumerate(levels, 1):
        def error_after(span):
            v_a, v_b = _settling_model(cell, level + full_scale / 2, level - full_scale / 2, level,
                                       span + SETTLING_LEAD, steps=100)
            return settling.settling_error(v_a, v_b, full_scale)

        # the error falls with the span, so bisect on its logarithm; 14 halvings
        # of a factor of 500 place the phase within 0.04 %, and the coarse
        # model steps only choose the phase, never the prediction
        low, high = 0.1e-9, 50e-9
        if error_after(high) > SETTLING_TARGET:
            raise CheckError(f"{cell.name} at {cell.corner}, level {level:g} V: the model does not reach "
                             f"{SETTLING_TARGET:.1%} within {high * 1e9:g} ns")
        if error_after(low) > SETTLING_TARGET:
            for _ in range(14):
                middle = math.sqrt(low * high)
                if error_after(middle) > SETTLING_TARGET:
                    low = middle
                else:
                    high = middle
        at[f"phase_{prefix}{index}"] = round((high + SETTLING_LEAD) * 1e9, 4)
    names = [f"{kind}_{prefix}{index}{node}" for index in range(1, SETTLING_LEVELS + 1)
             for node in _nodes(cell) for kind in ("start", "end")]
    names += [f"span_{prefix}{index}_ns" for index in range(1, SETTLING_LEVELS + 1)]
    return at, names


def settling_rows(cell, figures, run):
    prefix = SETTLING_PREFIX[cell.name]
    full_scale = deck_parameters(cell.root / BENCHES / "settling.spice")["fs"]
    rows = []
    for index in range(1, SETTLING_LEVELS + 1):
        start = [figures[f"start_{prefix}{index}{node}"] for node in _nodes(cell)]
        end = [figures[f"end_{prefix}{index}{node}"] for node in _nodes(cell)]
        span = figures[f"span_{prefix}{index}_ns"] * 1e-9
        level = (start[0] + start[1]) / 2
        v_s = start[2] if len(start) > 2 else level
        v_a, v_b = _settling_model(cell, start[0], start[1], v_s, span)
        predicted = settling.settling_error(v_a, v_b, full_scale)
        simulated = settling.settling_error(end[0], end[1], full_scale)
        rows.append(check.relative_row(cell, "settling", run, f"error at {level:.3g} V after {span * 1e9:.3g} ns",
                                       "%", predicted * 100, simulated * 100, check.SETTLING_TOLERANCE))
    return rows


# the sampler: its two release events, and the transient that holds them

SAMPLER_DECKS = ("release_noise.spice", "sampler_trnoise.spice")
SAMPLER_SIZES = ("cw", "cl", "wsn", "wsp", "ls", "wdn", "wdp", "ld", "wb", "lb")
# the plan's range of V_CM
SAMPLER_LEVELS = (0.5, 0.9)
# The sized sampler's gates (2/4 um) fall under 300 ps at ff at every level.
# At 150 ps the turn-off bias is about t_off / 3 tau = 7 %, and a run at the
# sized gates read 3 to 9 % under its events at tt, ss and ff, inside the 15 %
# of the comparison, so the sampler keeps its own floor.
SAMPLER_FASTEST_NOISE_TIME_CONSTANT = 150e-12
# the release deck holds one instance in each state of a cycle, and copy a is
# read in the hold
SAMPLER_STATES = ("track", "between", "open")
SAMPLER_HOLD = "hold"
SAMPLER_OUTPUT = "a"
# the nets that the release deck drives, and the ports that its sources hold
SAMPLER_NODES = ("a", "b", "bottom", "smpb1", "smpb2")
SAMPLER_HELD = ("in", "smp", "bot", "vdd", "vss")
MATRIX_TAGS = ("low", "high")
RELEASES = {1: "bottom-plate release", 2: "top-plate release"}
# bot rises 0.5 ns after it falls and its edge takes 0.1 ns; copy a is read
# 0.2 ns later, once the bottom plates sit on ground again
SAMPLER_AFTER_TRACK = 0.8e-9
# the --at values keep six digits, so a weight that the bench was given can be
# off by this much of the largest weight and still be the one diasc computed
WEIGHT_DIGITS = 1e-5


def sampler_parameters(root):
    """The sampler sizes that both sampler decks set, which must agree, and the release deck's matrix frequencies."""
    found = []
    for deck, extra in zip(SAMPLER_DECKS, (MATRIX_TAGS, ())):
        parameters = deck_parameters(Path(root) / BENCHES / deck)
        missing = [name for name in (*SAMPLER_SIZES, *extra) if name not in parameters]
        if missing:
            raise CheckError(f"{BENCHES}/{deck}: no .param {missing[0]}")
        found.append(parameters)
    for name in SAMPLER_SIZES:
        if found[0][name] != found[1][name]:
            raise CheckError(f"{BENCHES}/{SAMPLER_DECKS[1]}: .param {name} = {found[1][name]:g}, "
                             f"expected {found[0][name]:g} as in {SAMPLER_DECKS[0]}")
    return {name: found[0][name] for name in SAMPLER_SIZES}, {tag: found[0][tag] for tag in MATRIX_TAGS}


class SamplerCell(Cell):
    """The sampler at one corner with the sizes of its decks, its trnoise timing and its measured events."""

    def __init__(self, root, name, corner, settings, level=None, config=CONFIG, netlist=None):
        sizes, self.frequencies = sampler_parameters(root)
        super().__init__(root, name, corner, settings, copy_lengths(sizes), netlist)
        self.sizes = sizes
        self.lock = threading.Lock()
        self.events = None
        self.passed = {}
        self.timing = _sampler_timing(self)
        self.fixed_level = level
        self.config = config

    @property
    def level(self):
        return self.timing["vcm"] if self.fixed_level is None else self.fixed_level


def _mim(cell, net):
    found = [one for one in cell.netlist.capacitors if net in (one.top, one.bottom)]
    if not found:
        raise CheckError(f"{cell.netlist.path}: cell {cell.name} has no capacitor on net {net!r}")
    return sum(one.count * mim_capacitance(one.width, one.length, cell.passives) for one in found)


def _bottom_switch(cell):
    found = [one for one in cell.netlist.transistors if {one.drain, one.source} == {"bottom", "vss"}]
    if len(found) != 1 or found[0].model != NFET:
        raise CheckError(f"{cell.netlist.path}: cell {cell.name} has no single nfet from bottom to vss")
    return found[0]


def _sampler_noise(cell, level):
    """(fastest, slowest) noise time constants and the series densities (top, bottom) at one level.

    With both phases high, the copies' difference settles through the top-plate
    switch alone and the bottom plate through its own switch in series with the
    two top-plate switches and the two copies.
    """
    copy = max(_mim(cell, "a"), _mim(cell, "b"))
    try:
        top = max(cell.resistance(cell.switch("in", node))(level, level) for node in ("a", "b"))
        device = _bottom_switch(cell)
        bottom = 1 / cell.table.conductance("nfet_01v8", device.width * device.count, cell.vdd, 0.0, 0.0,
                                            device.length)
    except SwitchTableError as error:
        raise CheckError(str(error)) from None
    kt = noise.BOLTZMANN * cell.kelvin
    return top * copy, (bottom + top / 2) * 2 * copy, 4 * kt * top, 4 * kt * bottom


def _sampler_timing(cell):
    """The level of the plan's V_CM range that needs the fewest held noise samples, and its timing.

    Every level keeps its fastest noise time constant at SAMPLER_FASTEST_NOISE_TIME_CONSTANT
    or more and its hold at a twentieth of it, as on share2.
    """
    low, high = SAMPLER_LEVELS
    best = None
    for level in np.arange(low, high + 1e-9, LEVEL_GRID):
        level = round(float(level), 3)
        fastest, slowest, top, bottom = _sampler_noise(cell, level)
        if fastest < SAMPLER_FASTEST_NOISE_TIME_CONSTANT:
            continue
        hold = _hold(fastest)
        track = _whole(TIME_CONSTANTS_PER_PHASE * slowest, hold)
        period = _whole(track + SAMPLER_AFTER_TRACK, hold)
        timing = {"vcm": level, "tgate_density": top, "bottom_density": bottom, "hold": hold, "track": track,
                  "period": period}
        if best is None or period / hold < best["period"] / best["hold"] - 1e-6:
            best = timing
    if best is None:
        raise CheckError(f"{cell.name} at {cell.corner}: no level from {low:g} V to {high:g} V gives every noise "
                         f"time constant {SAMPLER_FASTEST_NOISE_TIME_CONSTANT * 1e12:g} ps")
    return best


def _matrix_names():
    return [f"z_{state}_{node}_{drive}_{tag}_{part}"
            for state in (*SAMPLER_STATES, SAMPLER_HOLD) for node in SAMPLER_NODES for drive in SAMPLER_NODES
            for tag in MATRIX_TAGS for part in ("re", "im")]


def _networks(cell, figures):
    """{state: Network} from the impedance matrices a release run printed, checked across its two frequencies."""
    nets = {net for one in cell.netlist.capacitors for net in (one.top, one.bottom)}
    nets |= {net for one in cell.netlist.transistors for net in (one.drain, one.gate, one.source, one.body)}
    nets |= {net for one in cell.netlist.wiring for net in (one.first, one.second)}
    undriven = sorted(nets - set(SAMPLER_HELD) - set(SAMPLER_NODES))
    if undriven:
        raise CheckError(f"{cell.netlist.path}: net {undriven[0]} of {cell.name} is neither driven by "
                         f"{SAMPLER_DECKS[0]} nor held by a source")
    found = {}
    try:
        for state in (*SAMPLER_STATES, SAMPLER_HOLD):
            measured = []
            for tag in MATRIX_TAGS:
                impedance = [[figures[f"z_{state}_{node}_{drive}_{tag}_re"]
                              + 1j * figures[f"z_{state}_{node}_{drive}_{tag}_im"]
                              for drive in SAMPLER_NODES] for node in SAMPLER_NODES]
                measured.append(events.network(state, SAMPLER_NODES, impedance, cell.frequencies[tag]))
            events.same_capacitance(*measured)
            found[state] = measured[0]
    except events.EventError as error:
        raise CheckError(str(error)) from None
    return found


def _release_events(cell, figures):
    networks = _networks(cell, figures)
    try:
        return events.release_events([networks[state] for state in SAMPLER_STATES], networks[SAMPLER_HOLD],
                                     SAMPLER_OUTPUT, cell.kelvin)
    except events.EventError as error:
        raise CheckError(f"{cell.name} at {cell.corner}: {error}") from None


def sampler_events(cell):
    """The release events of the sampler at its level, from one run of the release deck that drives no event."""
    with cell.lock:
        if cell.events is None:
            view = "" if cell.config == CONFIG else f"_{Path(cell.config).stem}"
            out = cell.root / "build" / "check" / cell.name / f"release_matrix_{cell.corner}{view}"
            runs = run_bench_runs(cell.root, cell.config, "release_noise", cell.corner, _matrix_names(), out,
                                  at={"vcm": cell.level, "event": 0})
            cell.events = _release_events(cell, runs[0][1])
        return cell.events


def _release_setup(number):
    def setup(cell):
        def at():
            event = sampler_events(cell)[number - 1]
            start, stop = event.band()
            found = {"vcm": cell.level, "event": number, "start": start, "stop": stop,
                     **{f"w_{node}": float(value) for node, value in event.weights.items()}}
            cell.passed[number] = found
            return found
        return at, ["event_uv", "noise_uv"] + _matrix_names()
    return setup


def _release_rows(number):
    def rows(cell, figures, run):
        event = _release_events(cell, figures)[number - 1]
        passed = cell.passed.get(number)
        if passed is None:
            raise CheckError(f"{run}: no weights were passed for event {number}")
        largest = max(abs(value) for value in event.weights.values())
        for node, value in event.weights.items():
            if abs(passed[f"w_{node}"] - value) > WEIGHT_DIGITS * largest:
                raise CheckError(f"{run}: the weight passed on {node}, {passed[f'w_{node}']:.6g}, is not "
                                 f"C_F^T g of the run's own matrices, {value:.6g}")
        if not figures["event_uv"] > 0:
            raise FigureError(f"{run}: event_uv is {figures['event_uv']:g}, and an event's integral is positive")
        label = RELEASES[number]
        ratio = (figures["noise_uv"] / figures["event_uv"]) ** 2
        return [check.relative_row(cell, "release_noise", run, f"{label}, integral", "uV^2",
                                   event.variance * 1e12, figures["event_uv"] ** 2, check.EVENT_TOLERANCE),
                check.bracket_row(cell, "release_noise", run, f"{label}, .noise ratio", ratio,
                                  check.NOISE_RATIO_BRACKET)]
    return rows


def sampler_trnoise_setup(cell):
    return dict(cell.timing), ["samples", "held_uv"]


def sampler_trnoise_rows(cell, figures, run):
    if round(figures["samples"]) != OPERATIONS:
        raise FigureError(f"{run}: {figures['samples']:g} samples, not {OPERATIONS}")
    predicted = sum(event.variance for event in sampler_events(cell))
    return [check.relative_row(cell, "sampler_trnoise", run, f"copy a, {OPERATIONS} samples", "uV^2",
                               predicted * 1e12, figures["held_uv"] ** 2, check.SAMPLER_TRNOISE_TOLERANCE)]


BENCH_STEPS = {
    "share2_noise": (share2_noise_setup, share2_noise_rows),
    "trnoise": (trnoise_setup, trnoise_rows),
    "sharemul_noise": (sharemul_noise_setup, sharemul_noise_rows),
    "feedthrough": (feedthrough_setup, feedthrough_rows),
    "settling": (settling_setup, settling_rows),
    "release_1": (_release_setup(1), _release_rows(1)),
    "release_2": (_release_setup(2), _release_rows(2)),
    "sampler_trnoise": (sampler_trnoise_setup, sampler_trnoise_rows),
}
CELL_KINDS = {"sampler": SamplerCell}


def plan(root, name, corners):
    """The runs of one cell: [(bench, corner, cell, parameters, figure names)]."""
    if name not in CELLS:
        raise CheckError(f"no checks for cell {name!r}; the block dft4 and the characterisation cells "
                         f"{', '.join(CELLS)} have them")
    settings = corner_settings(root)
    unknown = [corner for corner in corners if corner not in settings]
    if unknown or not corners:
        raise CheckError(f"corner {', '.join(unknown) or '(none)'} is not in {LIMITS}, "
                         f"which holds {', '.join(settings)}")
    runs = []
    for corner in corners:
        cell = CELL_KINDS.get(name, Cell)(root, name, corner, settings[corner])
        for bench in CELLS[name]:
            at, names = BENCH_STEPS[bench][0](cell)
            runs.append((bench, corner, cell, at, names))
    return runs


def execute(root, runs, samples=0, seed=None, jobs=2):
    """Run every planned bench and return (rows, failures), failures being lines that say what could not be read."""
    def one(job):
        bench, corner, cell, at, names = job
        out = Path(root) / "build" / "check" / cell.name / f"{bench}_{corner}{'_mc' if samples else ''}"
        if samples and bench in NOMINAL_ONLY:
            return [], f"{cell.name} {bench} at {corner}: takes no mismatch samples, because {NOMINAL_ONLY[bench]}"
        try:
            # a step whose parameters need a simulation of their own works them out here
            if callable(at):
                at = at()
            results = run_bench_runs(root, CONFIG, STEP_BENCH.get(bench, bench), corner, names, out, at=at,
                                     samples=samples, seed=seed)
            rows = []
            for run, figures in results:
                rows += BENCH_STEPS[bench][1](cell, figures, f"{bench}/{run}")
            return rows, None
        except (FigureError, CheckError, ValueError) as error:
            return [], f"{cell.name} {bench} at {corner}: {error}"

    rows, failures = [], []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for found, failure in pool.map(one, runs):
            rows += found
            if failure:
                failures.append(failure)
    return rows, failures

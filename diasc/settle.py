"""Settle bench of dft4: its full-scale patterns, its deck and the figures of a run.

`python3 -m diasc.settle deck` writes blocks/dft4/benches/settle.spice from the
sizing file and the dft4 symbol, and `python3 -m diasc.settle figures` is the
bench's post script. Voltages are in V, times in s.
"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from diasc import tone
from diasc.block import DescriptionError
from diasc.figures import read_columns
from diasc.flowgraph import WIRES, Sample, Share, dft4
from diasc.settling import settling_error
from diasc.sizing import frame_fits, load_sizing

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "blocks" / "dft4" / "benches" / "settle.spice"
COMMAND = "make settle-bench (python3 -m diasc.settle deck)"
DATA_FILE = "settle.txt"

# Static samples x_n in units of V_FS, every part at full scale. In each
# pattern the operands of some processing switches stand at opposite full
# scale, and over the set every one of the 32 switches does (design review
# DR8): x0 = x2 and x1 = x3 step the a1 and b1 shares of phi1 and the X0 or X2
# shares of phi2, x0 = -x2 and x1 = -x3 the a0 and b0 shares and two of the
# four X1 and X3 shares. Bank 0 tracks each of its wires up and down.
PATTERNS = (
    (1 + 1j, -1 - 1j, 1 + 1j, -1 - 1j),
    (-1 - 1j, -1 - 1j, -1 - 1j, -1 - 1j),
    (1 - 1j, 1 - 1j, -1 + 1j, -1 + 1j),
    (-1 + 1j, 1 - 1j, 1 - 1j, -1 + 1j),
)

# Every operand is preset to the opposite full scale of the level its bank
# samples, by an ideal switch of the bench that closes in the read-out of
# the frame before, and tracks from there for the planned time (design review
# SR2). The window ends this long before tracking begins, and the transient
# starts inside the first window.
PRESET_LENGTH = 3e-9
PRESET_END = 1e-9
LEAD = 2e-9
PRESET_RESISTANCE = 100.0

# The model starts this long after the end of each rising edge, from the
# voltages it finds there, and every operation is read this long before its
# falling edge starts, as the cell settling bench does.
START_AFTER_EDGE = 0.2e-9
READ_BEFORE_EDGE = 0.05e-9
# bank 0 and its reference bank are read together this long before phi1 starts to rise
HOLD_BEFORE_PHI1 = 0.3e-9

# Bank 0 is the bank that tracks from the opposite full scale for the planned
# time. Its operands are held against those of the reference bank that
# sampled the same level, since a bank's held value carries the injection of
# its own release as well. Bank 2's last input step comes 9 ns before it
# samples, 4 ns more than bank 0 has, which at ss leaves it about 0.3 % of
# bank 0's tracking error. Only top-level nets are read this way, where the
# charge itself sits behind the floating bottom plate.
TRACKING_BANK = 0
REFERENCE_BANK = 2

# The grid of the waveform file. Every read time of the plan lies on it.
STEP = 50e-12

# A switch whose pattern finds its operands less than this share of full
# scale apart, or a reference operand this far off its level, means that the
# bench does not hold the pattern, so no figure is printed.
STEP_BOUND = 0.9
LEVEL_BOUND = 0.05

SUPPORT = ("vcm_v", "vfs_v", "vdd")
INPUTS = tuple(f"in_{wire}" for wire in WIRES)
OPERATIONS = ("track", "phi1", "phi2")

# errors down to 1e-6 of full scale must be resolved, as in the tracking bench
OPTIONS = "reltol=1e-6 abstol=1e-13 vntol=1e-9"


class SettleError(Exception):
    """A settle bench result that is missing or can't be read, or a pattern set that can't be built."""


# patterns

def halves(samples):
    """The input halves (ip, in, qp, qn of each sample) of complex samples, in units of V_FS."""
    return np.ravel([[x.real / 2, -x.real / 2, x.imag / 2, -x.imag / 2] for x in samples])


def stage_starts(graph):
    """{phase: number of operations before the phase's first operation} for each processing stage."""
    starts, position = {}, 0
    for phase, operations in graph.stages:
        if any(isinstance(operation, Share) for operation in operations):
            starts[phase] = position
        position += len(operations)
    return starts


def processing_switches(graph):
    return [switch for switch in graph.switches() if switch.kind == "processing"]


def operand_levels(graph, samples, phase):
    """Each operand's deviation from V_CM in units of V_FS as the phase begins, {capacitor: level}."""
    position = stage_starts(graph)[phase]
    mapping = graph.input_map(position=position)
    values = mapping @ halves(samples)
    return {name: float(values[index]) for index, name in enumerate(graph.nodes) if name in graph.capacitors}


def opposite_full_scale(first, second):
    return abs(abs(first) - 0.5) < 1e-9 and abs(first + second) < 1e-9


def coverage(graph, patterns=PATTERNS):
    """{switch name: patterns whose operands stand at opposite full scale as its phase begins}."""
    switches = processing_switches(graph)
    found = {switch.name: [] for switch in switches}
    for number, samples in enumerate(patterns):
        _check_pattern(samples, number)
        levels = {}
        for switch in switches:
            if switch.phase not in levels:
                levels[switch.phase] = operand_levels(graph, samples, switch.phase)
            first, second = (levels[switch.phase][net] for net in switch.nets)
            if opposite_full_scale(first, second):
                found[switch.name].append(number)
    return found


def sampled_levels(graph, samples):
    """{capacitor: (bank, wire, level in units of V_FS)} of every operand as its bank samples it."""
    found = {}
    values = halves(samples)
    for operation in graph.operations:
        if isinstance(operation, Sample):
            wire = operation.wire
            column = 4 * wire.sample + WIRES.index(wire.part + wire.sign)
            found[operation.capacitor] = (wire.sample, wire.part + wire.sign, float(values[column]))
    return found


def tracking_directions(graph, patterns=PATTERNS, bank=TRACKING_BANK):
    """{capacitor of the bank: set of directions ("up", "down") it tracks over the patterns}."""
    found = {}
    for samples in patterns:
        for name, (sample, _, level) in sampled_levels(graph, samples).items():
            if sample == bank:
                found.setdefault(name, set()).add("up" if level > 0 else "down")
    return found


def tracking_pairs(graph, samples, bank=TRACKING_BANK, reference=REFERENCE_BANK):
    """[(operand of the bank, operand of the reference bank at the same level and copy, level)]."""
    levels = sampled_levels(graph, samples)
    pairs = []
    for name, (sample, wire, level) in levels.items():
        if sample != bank:
            continue
        copy = name[-1]
        matches = [other for other, (other_sample, other_wire, other_level) in levels.items()
                   if other_sample == reference and other[-1] == copy and other_wire[0] == wire[0]
                   and abs(other_level - level) < 1e-9]
        if len(matches) != 1:
            raise SettleError(f"bank {reference} holds no single operand at the level of {name} in pattern "
                              f"{samples}")
        pairs.append((name, matches[0], level))
    return pairs


def _check_pattern(samples, number):
    if len(samples) != 4 or any(abs(abs(complex(x).real) - 1) > 1e-12 or abs(abs(complex(x).imag) - 1) > 1e-12
                                for x in samples):
        raise SettleError(f"pattern {number}: expected four samples with every part at +1 or -1 of full scale, "
                          f"got {samples!r}")


# the plan

def settle_plan(sizing, patterns=PATTERNS):
    """The frames of the settle bench, one static frame a pattern, with the preset windows among the edges."""
    fits, used = frame_fits(sizing, tone.PERIODS, tone.SAMPLE_PERIOD)
    if not fits:
        raise SettleError(f"{sizing.path}: timing_ns: the phases take {used:g} ns, more than the frame of "
                          f"{tone.PERIODS * tone.SAMPLE_PERIOD * 1e9:g} ns")
    edges, frame = sizing.phases(tone.PERIODS, tone.SAMPLE_PERIOD)
    track = sizing.timing["track"] * 1e-9
    edge = sizing.timing["edge"] * 1e-9
    close = frame - track - PRESET_END
    edges = dict(edges, preset=(close - PRESET_LENGTH, close))
    if close - PRESET_LENGTH - edge <= edges["phi2"][1] + edge:
        raise SettleError(f"{sizing.path}: timing_ns: the read-out after phi2 leaves no room for the preset "
                          f"window of {PRESET_LENGTH * 1e9:g} ns")
    if not PRESET_END < LEAD < PRESET_END + PRESET_LENGTH:
        raise SettleError("the transient must start inside the first preset window")
    frames = []
    for number, samples in enumerate(patterns):
        _check_pattern(samples, number)
        frames.append(tone.Frame(number, LEAD + track + number * frame, "static", samples=tuple(samples)))
    return tone.Plan(tuple(frames), edges, frame, track, edge, edges["phi2"][1], lead=LEAD)


def read_times(plan, frame):
    """{name: time in s} of the reads of one frame."""
    half = plan.edge / 2
    phi1, phi2 = plan.edges["phi1"], plan.edges["phi2"]
    return {
        "hold": frame.origin + phi1[0] - half - HOLD_BEFORE_PHI1,
        "phi1_before": frame.origin + phi1[0] - half - READ_BEFORE_EDGE,
        "phi1_start": frame.origin + phi1[0] + half + START_AFTER_EDGE,
        "phi1_end": frame.origin + phi1[1] - half - READ_BEFORE_EDGE,
        "phi2_before": frame.origin + phi2[0] - half - READ_BEFORE_EDGE,
        "phi2_start": frame.origin + phi2[0] + half + START_AFTER_EDGE,
        "phi2_end": frame.origin + phi2[1] - half - READ_BEFORE_EDGE,
    }


def stop_time(plan):
    return read_times(plan, plan.frames[-1])["phi2_end"] + plan.edge


# the deck

def _number(value):
    return f"{value:.15g}"


def preset_levels(plan, bank, wire):
    """The preset of one input wire of one bank in each frame, in units of V_FS: the opposite of its level."""
    part = "real" if wire[0] == "i" else "imag"
    sign = 1.0 if wire[1] == "p" else -1.0
    return [-sign * getattr(complex(frame.samples[bank]), part) / 2 for frame in plan.frames]


def preset_expression(plan, bank, wire):
    """The preset of one input wire of one bank over the transient, in units of V_FS.

    Each frame's level takes over where the frame before was read for the last
    time, and holds until the frame's own window closes.
    """
    values = preset_levels(plan, bank, wire)
    expression = _number(values[-1])
    for frame, value in zip(reversed(plan.frames[1:]), reversed(values[:-1])):
        boundary = frame.origin - plan.frame + plan.edges["phi2"][1] + plan.edge
        expression = f"time < {tone._time(boundary)} ? {_number(value)} : ({expression})"
    return expression


def vectors(names):
    return " ".join(f"v({name})" for name in tuple(names) + INPUTS + SUPPORT)


def deck_text(plan, sizing, pins, graph=None):
    """The settle bench deck for a plan, driving dft4 from the pins of its symbol."""
    graph = graph or dft4()
    names = tone.operands(graph)
    tone.check_pins(pins, names)
    banks = sorted({sample for sample, _, _ in sampled_levels(graph, plan.frames[0].samples).values()})
    lines = [
        "dft4 settle bench, static full-scale patterns from the opposite full scale",
        f"* generated by {COMMAND} from {sizing.path.name} and dft4.sym, do not edit by hand",
        "",
        "* every operand is preset to the opposite full scale of what its bank samples, by",
        "* an ideal bench switch that closes in the read-out of the frame before. The",
        "* transient starts inside the first preset window.",
        f".param vcm = {_number(sizing.vcm)}",
        f".param vfs = {_number(sizing.vfs)}",
        "",
        "vdd vdd 0 {vdd}",
        "vvcm vcm_v 0 {vcm}",
        "vvfs vfs_v 0 {vfs}",
        "",
        "* input in units of V_FS, pseudo-differential around V_CM",
        f"bre re 0 v = {tone.input_expression(plan, 'real')}",
        f"bim im 0 v = {tone.input_expression(plan, 'imag')}",
        "bin_ip in_ip 0 v = {vcm} + {vfs} / 2 * v(re)",
        "bin_in in_in 0 v = {vcm} - {vfs} / 2 * v(re)",
        "bin_qp in_qp 0 v = {vcm} + {vfs} / 2 * v(im)",
        "bin_qn in_qn 0 v = {vcm} - {vfs} / 2 * v(im)",
        "",
        *tone.phase_lines(plan),
        "",
        "* presets in units of V_FS, one for each input wire of each bank",
    ]
    for bank in banks:
        for wire in WIRES:
            lines.append(f"bpre{bank}_{wire} pre{bank}_{wire} 0 v = {{vcm}} + {{vfs}} * "
                         f"({preset_expression(plan, bank, wire)})")
    lines += [
        f"vpreset preset 0 {tone._pulse(plan, 'preset')}",
        f".model preset_switch sw vt={{vdd / 2}} vh=0 ron={_number(PRESET_RESISTANCE)} roff=1e16",
    ]
    for name, (bank, wire, _) in sampled_levels(graph, plan.frames[0].samples).items():
        lines.append(f"spre_{name} {name} pre{bank}_{wire} preset 0 preset_switch")
    lines += [
        "",
        tone.instance_line(pins),
        "",
        f".option {OPTIONS}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {tone._time(STEP)} {tone._time(stop_time(plan))} 0 {tone._time(STEP)}",
        "",
        f"* every operand and input on a {STEP * 1e12:g} ps grid",
        f"linearize {vectors(names)}",
        f"wrdata {DATA_FILE} {vectors(names)}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def generated_deck(sizing_path=tone.SIZING, symbol=tone.SYMBOL):
    sizing = load_sizing(sizing_path, "dft4")
    return deck_text(settle_plan(sizing), sizing, tone.symbol_pins(symbol))


def write_deck(path=DECK, sizing_path=tone.SIZING, symbol=tone.SYMBOL):
    text = generated_deck(sizing_path, symbol)
    Path(path).write_text(text)
    return text


# reading a run

@dataclass(frozen=True)
class Waves:
    """Operand and input voltages on the bench's time grid, and the run's own V_CM, V_FS and supply."""

    path: Path
    times: np.ndarray
    voltages: dict
    vcm: float
    vfs: float
    vdd: float

    def at(self, name, time):
        if not self.times[0] - 1e-15 <= time <= self.times[-1] + 1e-15:
            raise SettleError(f"{self.path}: no value of {name} at {time:.6g} s, the run covers "
                              f"{self.times[0]:.6g} to {self.times[-1]:.6g} s")
        return float(np.interp(time, self.times, self.voltages[name]))


def read_waves(path, plan, names=None):
    """Read the waveform file that the deck writes and check that it spans the plan."""
    path = Path(path)
    names = tuple(names or tone.operands())
    wanted = names + INPUTS + SUPPORT
    columns = ("time",) + tuple(f"v({name})" for name in wanted)
    rows = read_columns(path, columns, SettleError, "settle")
    if len(rows) < 2:
        raise SettleError(f"{path}: {len(rows)} rows, expected a waveform")
    data = np.array(rows)
    times = data[:, 0]
    if np.any(np.diff(times) <= 0):
        row = int(np.argmin(np.diff(times)))
        raise SettleError(f"{path}:{row + 3}: time does not rise")
    if times[0] > 1e-15 or times[-1] < stop_time(plan) - STEP:
        raise SettleError(f"{path}: the run covers {times[0]:.6g} to {times[-1]:.6g} s, expected 0 to "
                          f"{stop_time(plan):.6g} s; the deck is not the plan's")
    voltages = {name: data[:, column] for column, name in enumerate(wanted, 1)}
    support = {name: data[:, 1 + len(names) + len(INPUTS) + column] for column, name in enumerate(SUPPORT)}
    # the grid's interpolation moves an ideal source by a few times vntol
    for name, values in support.items():
        if np.ptp(values) > 1e-6 * max(1.0, abs(values[0])):
            raise SettleError(f"{path}: v({name}) changes over the run")
    vcm, vfs, vdd = (float(support[name][0]) for name in SUPPORT)
    if not (vfs > 0 and vdd > 0):
        raise SettleError(f"{path}: V_FS = {vfs:g} V and vdd = {vdd:g} V must be positive")
    return Waves(path, times, voltages, vcm, vfs, vdd)


# figures

@dataclass(frozen=True)
class Reading:
    """One operation of one frame: the error in % of V_FS, with its nets and its start and end voltages."""

    operation: str
    frame: int
    nets: tuple
    error_pct: float
    start: tuple
    end: tuple
    span: float

    def __str__(self):
        if self.operation == "track":
            return (f"tracking of {self.nets[0]} in frame {self.frame}, held against {self.nets[1]}")
        return f"{self.operation} share of {self.nets[0]} with {self.nets[1]} in frame {self.frame}"


def readings(waves, plan, graph=None):
    """Every operation of every frame as a Reading, and the lines that say why the bench can't be judged."""
    graph = graph or dft4()
    switches = processing_switches(graph)
    covered = coverage(graph, [frame.samples for frame in plan.frames])
    found, findings = [], []
    for frame in plan.frames:
        times = read_times(plan, frame)
        origin = frame.origin

        # tracking: bank 0 against the reference bank, both held with their bottom plates grounded
        track_start = origin + plan.span(f"smp{TRACKING_BANK}")[0] - plan.edge / 2
        track_end = origin + plan.edges[f"bot{TRACKING_BANK}"][1] - plan.edge / 2
        for name, reference, level in tracking_pairs(graph, frame.samples):
            target, preset = waves.vcm + waves.vfs * level, waves.vcm - waves.vfs * level
            held = waves.at(reference, times["hold"])
            if abs(held - target) > LEVEL_BOUND * waves.vfs:
                findings.append(f"frame {frame.number}: the reference {reference} holds {held:.5f} V, not its "
                                f"level {target:.5f} V within {100 * LEVEL_BOUND:g} % of full scale")
            value = waves.at(name, times["hold"])
            direction = 1.0 if level > 0 else -1.0
            error = 100 * direction * (held - value) / waves.vfs
            found.append(Reading("track", frame.number, (name, reference), error, (preset, target), (value, held),
                                 track_end - track_start))

        # processing: half the inter-copy difference of the two nets of each switch
        for switch in switches:
            before, start, end = ([waves.at(net, times[f"{switch.phase}_{when}"]) for net in switch.nets]
                                  for when in ("before", "start", "end"))
            if frame.number in covered[switch.name] and abs(before[0] - before[1]) < STEP_BOUND * waves.vfs:
                findings.append(f"frame {frame.number}: {switch.name} finds its operands "
                                f"{abs(before[0] - before[1]) * 1e3:.2f} mV apart as its phase begins, not at "
                                f"opposite full scale ({waves.vfs * 1e3:g} mV) within {100 * (1 - STEP_BOUND):g} %")
            error = 100 * settling_error(end[0], end[1], waves.vfs)
            span = times[f"{switch.phase}_end"] - times[f"{switch.phase}_start"]
            found.append(Reading(switch.phase, frame.number, switch.nets, error, tuple(start), tuple(end), span))
    return found, findings


def worst(found, operation=None):
    """The reading of the largest error in magnitude, of one operation or of all; the first of equals."""
    chosen = [reading for reading in found if operation is None or reading.operation == operation]
    if not chosen:
        raise SettleError(f"no reading of {operation or 'any operation'}")
    best = chosen[0]
    for reading in chosen[1:]:
        if abs(reading.error_pct) > abs(best.error_pct):
            best = reading
    return best


def settle_figures(folder, plan, graph=None):
    """Figures of one run and the lines that say why none is printed."""
    waves = read_waves(Path(folder) / DATA_FILE, plan)
    found, findings = readings(waves, plan, graph)
    if findings:
        return {}, findings, None
    figures = {"frames": len(plan.frames)}
    for operation in OPERATIONS:
        figures[f"{operation}_error_pct"] = abs(worst(found, operation).error_pct)
    chosen = worst(found)
    figures["error_pct"] = abs(chosen.error_pct)
    return figures, [], chosen


# signoff's post script

def main(argv=None):
    """`deck [PATH]` writes the deck; `figures [FOLDER]` prints the figures of a run, by default $SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("deck", "figures") or len(argv) > 2:
        print("usage: python3 -m diasc.settle deck [PATH] | figures [FOLDER]", file=sys.stderr)
        return 2
    if argv[0] == "deck":
        try:
            write_deck(argv[1] if len(argv) > 1 else DECK)
        except (SettleError, tone.ToneError, DescriptionError, ValueError) as error:
            print(f"diasc.settle: {error}", file=sys.stderr)
            return 1
        return 0

    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("diasc.settle: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        sizing = load_sizing(tone.SIZING, "dft4")
        figures, findings, chosen = settle_figures(folder, settle_plan(sizing))
    except (SettleError, DescriptionError, ValueError) as error:
        print(f"diasc.settle: {error}")
        return 1
    # a pattern the circuit does not hold is the circuit's failure and not the run's,
    # so the script ends well and the row fails for want of its figure
    for finding in findings:
        print(f"diasc.settle: {finding}")
    if chosen is not None:
        print(f"diasc.settle: worst operation: {chosen}, {chosen.error_pct:+.4g} % of full scale")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Tone bench of dft4: its frame plan, its deck and the figures of a run.

`python3 -m diasc.tone deck` writes blocks/dft4/benches/tone.spice and
`python3 -m diasc.tone mc-deck` writes blocks/dft4/benches/mc.spice, both from
the sizing file and the dft4 symbol. `figures` and `mc` are the post scripts of
the two benches. Voltages are in V, times in s, charges in C.
"""

import cmath
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from diasc.block import DescriptionError
from diasc.figures import FigureError, read_columns, read_figures
from diasc.flowgraph import WIRES, dft4
from diasc.schematic import SchematicError, read_symbol_pins
from diasc.sizing import frame_fits, load_sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "blocks" / "dft4" / "sizing.yaml"
SYMBOL = ROOT / "blocks" / "dft4" / "xschem" / "dft4.sym"
DECK = ROOT / "blocks" / "dft4" / "benches" / "tone.spice"
MC_DECK = ROOT / "blocks" / "dft4" / "benches" / "mc.spice"
NETLIST = ROOT / "build" / "netlist" / "dft4.spice"
COMMAND = "make tone-bench (python3 -m diasc.tone deck)"
MC_COMMAND = "make tone-bench (python3 -m diasc.tone mc-deck)"

SAMPLE_PERIOD = 10e-9
PERIODS = 8
BANKS = 4
COPIES = (1, 2)
PHASE_PINS = tuple(f"smp{bank}" for bank in range(BANKS)) + tuple(f"bot{bank}" for bank in range(BANKS)) + (
    "phi1", "phi2")

# static frames, samples x_n in units of V_FS with unequal I and Q. Every
# output of each frame is at least 0.2 V_FS, and each lies more than 0.3 of
# its own magnitude away from every other output and from itself negated,
# conjugated or turned by 90 degrees
STATIC_SAMPLES = (
    (0.4 + 0.5j, 0.25 + 0.45j, -0.7 - 0.1j, 0.65 + 0.15j),
    (0.7 + 0.2j, 0.15 - 0.75j, -0.3 - 0.5j, 0.45 - 0.35j),
)

# tones on bins 1 to 3 at -1 dBFS, two start phases 45 degrees apart at the
# bank-0 instant, so that no sample is zero and the fitted gain can't take up
# a harmonic that folds onto the tone's own bin (design review DR4)
TONE_BINS = (1, 2, 3)
START_PHASES_DEG = (22.5, 67.5)
LEVEL_DBFS = -1.0

# the Monte Carlo deck runs one start phase a tone and nothing else, because
# each of its samples is a whole transient (design review DR5, LR5)
MC_PHASES_DEG = (22.5,)

# A static output must lie within this share of its own magnitude of the exact
# DFT, with no fitted gain. Parasitic attenuation and tracking error take a few
# per cent, while a negated output is off by 2, a conjugated one by more than
# 0.3 with these samples, and one turned by 90 degrees by 1.41.
STATIC_BOUND = 0.10

# the input steps this long after the bank it was held for releases its bottom
# plate, and this long before the next frame's tracking begins
STATIC_STEP = 1e-9
FRAME_LEAD = 0.5e-9

# the energy is priced on the first tone frame
ENERGY_FRAME = len(STATIC_SAMPLES)

# a known load driven like phi1 holds the energy method to C V^2 in every run
LOAD_CAPACITANCE = 100e-15
LOAD_RESISTANCE = 100.0
LOAD_TOLERANCE = 0.02

DATA_FILE = "tone.txt"
SUPPORT = ("vcm_v", "vfs_v", "vdd")
CHARGES = ("vdd",) + PHASE_PINS + ("load",)
SOURCES = {"vdd": "vdd", "load": "vload", **{pin: f"v{pin}" for pin in PHASE_PINS}}


class ToneError(Exception):
    """A tone bench result that is missing or can't be read, or a plan that can't be built."""


# the plan

@dataclass(frozen=True)
class Frame:
    """One frame of the transient: a static set of samples or an on-bin tone, both in units of V_FS."""

    number: int
    origin: float
    kind: str
    samples: tuple = ()
    index: int = 0
    amplitude: float = 0.0
    phase: float = 0.0

    def value(self, time):
        """The input at a time inside the frame, in units of V_FS."""
        if self.kind == "tone":
            return self.amplitude * cmath.exp(1j * (2 * math.pi * self.frequency * (time - self.origin) + self.phase))
        raise ToneError(f"frame {self.number} is static and has no waveform")

    @property
    def frequency(self):
        return self.index / (BANKS * SAMPLE_PERIOD)

    def __str__(self):
        if self.kind == "static":
            return f"frame {self.number} (static)"
        return f"frame {self.number} (bin {self.index} at {math.degrees(self.phase):g} degrees)"


@dataclass(frozen=True)
class Plan:
    """Frames back to back in one transient, with the phase edges of every frame.

    Frame f has its bank-0 instant at origin(f) = lead + track + f * frame, so
    that the transient starts lead before bank 0 of frame 0 begins to track.
    Edge times are middles, relative to the bank-0 instant of a frame.
    """

    frames: tuple
    edges: dict
    frame: float
    track: float
    edge: float
    read: float
    lead: float = 0.0

    def origin(self, number):
        return self.lead + self.track + number * self.frame

    def instants(self, frame):
        """Sampling instants of the four banks, the middles of the bot falling edges."""
        return np.array([frame.origin + self.edges[f"bot{bank}"][1] for bank in range(BANKS)])

    def read_time(self, frame):
        return frame.origin + self.read

    @property
    def stop(self):
        return self.read_time(self.frames[-1])

    def sampled(self, frame, vfs):
        """The complex input of a frame at the sampling instants, in V."""
        if frame.kind == "static":
            return vfs * np.array(frame.samples, dtype=complex)
        return vfs * np.array([frame.value(time) for time in self.instants(frame)])

    def exact(self, frame, vfs):
        """The exact DFT of the sampled input, X = fft(x) / 4."""
        return np.fft.fft(self.sampled(frame, vfs)) / BANKS

    def span(self, pin):
        """(rise, fall) middles of a phase pin in one frame, rise from -track on and fall after rise."""
        rise, fall = self.edges[pin]
        if rise >= self.frame - self.track:
            rise -= self.frame
        if fall <= rise:
            fall += self.frame
        return rise, fall

    def charge_windows(self, frame):
        """Where each source's charge is counted, {source: (start, stop)} (design review DR9).

        vdd is counted over one frame from the start of the tracking edge, and
        each phase source from the start of its rising edge to the start of
        its falling edge, because an ideal source with slow edges takes most
        of its gate charge back while it falls. The load is driven like phi1.
        """
        half = self.edge / 2
        start = frame.origin - self.track - half
        windows = {"vdd": (start, start + self.frame)}
        for pin in PHASE_PINS:
            rise, fall = self.span(pin)
            windows[pin] = (frame.origin + rise - half, frame.origin + fall - half)
        windows["load"] = windows["phi1"]
        return windows


def tone_plan(sizing, statics=STATIC_SAMPLES, phases=START_PHASES_DEG):
    """The frames of the tone bench: the static frames, then each tone bin at each start phase."""
    fits, used = frame_fits(sizing, PERIODS, SAMPLE_PERIOD)
    if not fits:
        raise ToneError(f"{sizing.path}: timing_ns: the phases take {used:g} ns, more than the frame of "
                        f"{PERIODS * SAMPLE_PERIOD * 1e9:g} ns")
    edges, frame = sizing.phases(PERIODS, SAMPLE_PERIOD)
    track = sizing.timing["track"] * 1e-9
    read = edges["phi2"][1] + sizing.timing["readout"] * 1e-9 / 2
    amplitude = 10 ** (LEVEL_DBFS / 20)

    frames = []
    for samples in statics:
        number = len(frames)
        frames.append(Frame(number, track + number * frame, "static", samples=tuple(samples)))
    for index in TONE_BINS:
        for degrees in phases:
            number = len(frames)
            frames.append(Frame(number, track + number * frame, "tone", index=index, amplitude=amplitude,
                                phase=math.radians(degrees)))
    return Plan(tuple(frames), edges, frame, track, sizing.timing["edge"] * 1e-9, read)


def mc_plan(sizing):
    """The frames of the Monte Carlo deck: each tone bin at its one start phase, no static frame."""
    return tone_plan(sizing, statics=(), phases=MC_PHASES_DEG)


# the deck

def _time(value):
    return f"{value * 1e9:.6g}n"


def _number(value):
    return f"{value:.15g}"


def _pulse(plan, pin, high="{vdd}"):
    """A pulse source for a phase pin, at its level of the moment the transient starts."""
    rise, fall = plan.span(pin)
    width = fall - rise
    start = -plan.track - plan.lead
    if (start - rise) % plan.frame < width:
        levels, first, hold = f"{high} 0", start + (fall - start) % plan.frame, plan.frame - width - plan.edge
    else:
        levels, first, hold = f"0 {high}", start + (rise - start) % plan.frame, width - plan.edge
    delay = plan.origin(0) + first - plan.edge / 2
    return (f"pulse({levels} {_time(delay)} {_time(plan.edge)} {_time(plan.edge)} {_time(hold)} "
            f"{_time(plan.frame)})")


def _static_expression(plan, frame, part):
    """One part of a static frame's input in units of V_FS: each sample held until its bank has released."""
    values = [getattr(complex(sample), part) for sample in frame.samples]
    terms = [_number(values[0])]
    instants = plan.instants(frame)
    for bank in range(1, BANKS):
        step = values[bank] - values[bank - 1]
        if step == 0:
            continue
        begin = instants[bank - 1] + STATIC_STEP
        terms.append(f"{_number(step)} * min(max((time - {_time(begin)}) / {_time(plan.edge)}, 0), 1)")
    return " + ".join(terms)


def _tone_expression(frame, part):
    function = "cos" if part == "real" else "sin"
    omega = 2 * math.pi * frame.frequency
    return (f"{_number(frame.amplitude)} * {function}({_number(omega)} * (time - {_time(frame.origin)}) + "
            f"{_number(frame.phase)})")


def input_expression(plan, part):
    """The real or imaginary part of the input over the whole transient, in units of V_FS.

    Each frame takes over shortly before its own tracking begins, while every
    sampling switch is open.
    """
    pieces = []
    for frame in plan.frames:
        if frame.kind == "static":
            pieces.append(_static_expression(plan, frame, part))
        else:
            pieces.append(_tone_expression(frame, part))
    expression = pieces[-1]
    for frame, piece in zip(reversed(plan.frames[1:]), reversed(pieces[:-1])):
        boundary = frame.origin - plan.track - FRAME_LEAD
        expression = f"time < {_time(boundary)} ? {piece} : ({expression})"
    return expression


def operands(graph=None):
    """The operand capacitors of dft4, named after their top-plate nets, in the graph's order."""
    graph = graph or dft4()
    return tuple(graph.capacitors)


def symbol_pins(path=SYMBOL):
    """The pin names of the dft4 symbol, in order."""
    try:
        return tuple(pin.name for pin in read_symbol_pins(path))
    except SchematicError as error:
        raise ToneError(str(error)) from None


def check_pins(pins, names):
    """The dft4 symbol's pins must be exactly those the benches drive and read."""
    wanted = set(names) | {f"in_{wire}" for wire in WIRES} | set(PHASE_PINS) | {"vdd", "vss"}
    if set(pins) != wanted or len(pins) != len(wanted):
        missing = sorted(wanted - set(pins))
        extra = sorted(set(pins) - wanted)
        raise ToneError(f"the dft4 symbol's pins differ from the tone bench's: missing {', '.join(missing) or 'none'}, "
                        f"unexpected {', '.join(extra) or 'none'}")


def phase_lines(plan):
    return ["* phase pins, 100 ps edges"] + [f"v{pin} {pin} 0 {_pulse(plan, pin)}" for pin in PHASE_PINS]


def instance_line(pins):
    return "xdut " + " ".join("0" if pin == "vss" else pin for pin in pins) + " dft4"


def start_lines(names):
    """.ic of every operand at V_CM, eight to a line."""
    return [".ic " + " ".join(f"v({name})={{vcm}}" for name in names[start:start + 8])
            for start in range(0, len(names), 8)]


def readout_lines(names):
    vectors = " ".join(f"v({name})" for name in names + SUPPORT)
    return [
        "* one point a frame, at each read time",
        f"linearize {vectors}",
        f"wrdata {DATA_FILE} {vectors}",
    ]


def _tran(plan, step):
    # linearize keeps (stop - start) / step + 1.5 points, so the stop lies a
    # little after the last read to keep exactly one point a frame
    first = plan.read_time(plan.frames[0])
    stop = plan.stop + 1e-9
    return f"tran {_time(plan.frame)} {_time(stop)} {_time(first)} {_time(step)}"


def control_lines(plan, options, step):
    """The options, and the control block up to the end of the transient."""
    return [f".option {options}", "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            _tran(plan, step), ""]


OPTIONS = "reltol=1e-5 abstol=1e-12 vntol=1e-8"
OPTION_NOTE = [
    "* at tt and ss these options held every SNDR within 0.1 dB and the energy",
    "* within 0.8 % of a run at reltol 1e-6 and 20 ps steps, and at ff they read",
    "* the 84 dB of the circuit as 80 dB. reltol 1e-4 read the worst SNDR at tt",
    "* 6 dB low and a spur of -63 dBc that is not in the circuit.",
]


def deck_text(plan, sizing, pins, options=OPTIONS, step=100e-12, noise=None):
    """The tone bench deck for a plan, driving dft4 from the pins of its symbol.

    noise is (elements, control lines) of the event matrices, which run after
    the transient with the tone stopped.
    """
    names = operands()
    check_pins(pins, names)
    energy = plan.frames[ENERGY_FRAME]
    windows = plan.charge_windows(energy)

    lines = [
        "dft4 tone bench, static frames and on-bin tones at -1 dBFS in one transient",
        f"* generated by {COMMAND} from {sizing.path.name} and dft4.sym, do not edit by hand",
        "",
        "* the transient starts where bank 0 of frame 0 begins to track. The operands",
        "* start at V_CM by .ic, as after a frame whose outputs were zero, so no warm-up",
        "* frame is run.",
        f".param vcm = {_number(sizing.vcm)}",
        f".param vfs = {_number(sizing.vfs)}",
        f".param cload = {_number(LOAD_CAPACITANCE)}",
        f".param rload = {_number(LOAD_RESISTANCE)}",
        "",
        "vdd vdd 0 {vdd}",
        "vvcm vcm_v 0 {vcm}",
        "vvfs vfs_v 0 {vfs}",
        "",
        "* input in units of V_FS, pseudo-differential around V_CM. vrun stops the",
        "* tone for the event matrices, which hold the inputs at V_CM, and the idle",
        "* sources take the input levels that the matrix control sets.",
        f"bre re 0 v = {input_expression(plan, 'real')}",
        f"bim im 0 v = {input_expression(plan, 'imag')}",
        "vrun run 0 dc 1",
        "bin_ip in_ip 0 v = {vcm} + {vfs} / 2 * v(re) * v(run)",
        "bin_in in_in 0 v = {vcm} - {vfs} / 2 * v(re) * v(run)",
        "bin_qp in_qp 0 v = {vcm} + {vfs} / 2 * v(im) * v(run)",
        "bin_qn in_qn 0 v = {vcm} - {vfs} / 2 * v(im) * v(run)",
        *[f"vidle_{wire} idle_{wire} 0 dc 0" for wire in WIRES],
        "",
        *phase_lines(plan),
        "",
        "* known load for the energy method, driven like phi1",
        f"vload load 0 {_pulse(plan, 'phi1')}",
        "rload load loaded {rload}",
        "cload loaded 0 {cload}",
        "",
        instance_line(pins),
        "",
        *start_lines(names),
    ]
    if noise is not None:
        lines += [""] + list(noise[0])
    lines += [
        "",
        *OPTION_NOTE,
        *control_lines(plan, options, step),
        f"* charge delivered by each source over {energy}, which ngspice counts as flowing into it",
    ]
    for source in CHARGES:
        start, end = windows[source]
        lines.append(f"meas tran drawn_{source} integ i({SOURCES[source]}) from={_time(start)} to={_time(end)}")
    for source in CHARGES:
        lines.append(f"let charge_{source} = -drawn_{source}")
    lines.append("print " + " ".join(f"charge_{source}" for source in CHARGES))
    lines += ["", *readout_lines(names)]
    if noise is not None:
        lines += ["unset wr_singlescale", "unset wr_vecnames", "", "alter vrun dc = 0"] + list(noise[1])
    lines += [
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def mc_deck_text(plan, sizing, pins, options=OPTIONS, step=100e-12):
    """The Monte Carlo deck: the tone frames of a plan with the tone bench's timing, sources and options."""
    names = operands()
    check_pins(pins, names)
    if any(frame.kind != "tone" for frame in plan.frames):
        raise ToneError("the Monte Carlo deck runs tone frames only")
    lines = [
        "dft4 Monte Carlo bench, on-bin tones at -1 dBFS in one transient",
        f"* generated by {MC_COMMAND} from {sizing.path.name} and dft4.sym, do not edit by hand",
        "",
        "* one frame for each tone bin at one start phase, with the tone bench's timing,",
        "* sources and options, and no static frame, energy or event matrix. The",
        "* operands start at V_CM by .ic, as in the tone bench.",
        f".param vcm = {_number(sizing.vcm)}",
        f".param vfs = {_number(sizing.vfs)}",
        "",
        "vdd vdd 0 {vdd}",
        "vvcm vcm_v 0 {vcm}",
        "vvfs vfs_v 0 {vfs}",
        "",
        "* input in units of V_FS, pseudo-differential around V_CM",
        f"bre re 0 v = {input_expression(plan, 'real')}",
        f"bim im 0 v = {input_expression(plan, 'imag')}",
        "bin_ip in_ip 0 v = {vcm} + {vfs} / 2 * v(re)",
        "bin_in in_in 0 v = {vcm} - {vfs} / 2 * v(re)",
        "bin_qp in_qp 0 v = {vcm} + {vfs} / 2 * v(im)",
        "bin_qn in_qn 0 v = {vcm} - {vfs} / 2 * v(im)",
        "",
        *phase_lines(plan),
        "",
        instance_line(pins),
        "",
        *start_lines(names),
        "",
        *control_lines(plan, options, step),
        *readout_lines(names),
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def generated_deck(sizing_path=SIZING, symbol=SYMBOL, netlist=NETLIST):
    """The deck text that make tone-bench writes: tones, energy and the event matrices of the netlist's nets."""
    from diasc import dft4_noise

    sizing = load_sizing(sizing_path, "dft4")
    idle = {f"in_{wire}": f"vidle_{wire}" for wire in WIRES}
    noise = dft4_noise.matrix_lines(ROOT, netlist, idle)
    return deck_text(tone_plan(sizing), sizing, symbol_pins(symbol), noise=noise)


def write_deck(path=DECK, sizing_path=SIZING, symbol=SYMBOL, netlist=NETLIST):
    text = generated_deck(sizing_path, symbol, netlist)
    Path(path).write_text(text)
    return text


def generated_mc_deck(sizing_path=SIZING, symbol=SYMBOL):
    sizing = load_sizing(sizing_path, "dft4")
    return mc_deck_text(mc_plan(sizing), sizing, symbol_pins(symbol))


def write_mc_deck(path=MC_DECK, sizing_path=SIZING, symbol=SYMBOL):
    text = generated_mc_deck(sizing_path, symbol)
    Path(path).write_text(text)
    return text


# reading a run

@dataclass(frozen=True)
class Record:
    """The operand voltages of every frame at its read time, and the run's own V_CM, V_FS and supply."""

    path: Path
    times: np.ndarray
    voltages: dict
    vcm: float
    vfs: float
    vdd: float


def read_record(path, plan, names=None, bench="tone"):
    """Read the operands that the deck writes, one row a frame, and check the rows against the plan."""
    path = Path(path)
    names = tuple(names or operands())
    columns = ("time",) + tuple(f"v({name})" for name in names + SUPPORT)
    rows = read_columns(path, columns, ToneError, bench)
    if len(rows) != len(plan.frames):
        raise ToneError(f"{path}: {len(rows)} rows, expected one for each of the {len(plan.frames)} frames")

    data = np.array(rows)
    expected = np.array([plan.read_time(frame) for frame in plan.frames])
    off = np.abs(data[:, 0] - expected)
    if np.any(off > 1e-12):
        row = int(np.argmax(off))
        raise ToneError(f"{path}:{row + 2}: read at {data[row, 0]:.6g} s, expected {expected[row]:.6g} s for "
                        f"{plan.frames[row]}; the deck is not the plan's")
    voltages = {name: data[:, column] for column, name in enumerate(names, 1)}
    support = data[:, len(names) + 1:]
    for column, name in enumerate(SUPPORT):
        if np.ptp(support[:, column]) > 1e-9 * max(1.0, abs(support[0, column])):
            raise ToneError(f"{path}: v({name}) changes from frame to frame")
    vcm, vfs, vdd = (float(value) for value in support[0])
    if not (vfs > 0 and vdd > 0):
        raise ToneError(f"{path}: V_FS = {vfs:g} V and vdd = {vdd:g} V must be positive")
    return Record(path, data[:, 0], voltages, vcm, vfs, vdd)


def outputs(record, graph=None):
    """{copy: complex array (frame, bin)}, X = (v(re p) - v(re n)) + j (v(im p) - v(im n))."""
    graph = graph or dft4()
    found = {}
    for copy in COPIES:
        columns = []
        for index in range(BANKS):
            holder = graph.outputs[(index, copy)].holder
            columns.append(record.voltages[holder.re_p] - record.voltages[holder.re_n]
                           + 1j * (record.voltages[holder.im_p] - record.voltages[holder.im_n]))
        found[copy] = np.column_stack(columns)
    return found


# figures

def static_findings(plan, measured, vfs, bound=STATIC_BOUND):
    """Each static output, with its sign and no fitted gain, against the exact DFT of its frame.

    measured is {copy: complex array (frame, bin)}. Returns one line for each
    output that lies more than bound times its own magnitude from the exact
    value, and the worst share found.
    """
    findings, worst = [], 0.0
    for frame in plan.frames:
        if frame.kind != "static":
            continue
        exact = plan.exact(frame, vfs)
        for copy in COPIES:
            for index in range(BANKS):
                found = measured[copy][frame.number, index]
                share = abs(found - exact[index]) / abs(exact[index])
                worst = max(worst, share)
                if share > bound:
                    findings.append(f"{frame} copy {copy} X{index}: measured {found.real:+.5f}{found.imag:+.5f}j V, "
                                    f"exact {exact[index].real:+.5f}{exact[index].imag:+.5f}j V, off by "
                                    f"{100 * share:.1f} % of |X| (bound {100 * bound:g} %)")
    return findings, worst


def fitted_gain(measured, exact):
    """The complex gain g that brings g exact nearest to measured, over every phase and output."""
    measured, exact = np.asarray(measured, dtype=complex), np.asarray(exact, dtype=complex)
    weight = float(np.sum(np.abs(exact) ** 2))
    if not weight > 0:
        raise ToneError("the ideal outputs are all zero, so no gain can be fitted")
    return complex(np.sum(np.conj(exact) * measured) / weight)


def sndr_db(measured, exact, noise=None):
    """SNDR of one bin over its start phases, reference thesis Eq. 6.22.

    measured and exact are (phase, output) arrays of one copy. The ideal is
    exact times one complex gain fitted over every phase, and noise, where
    given, is the variance in V^2 of each output, added to its error power.
    SNDR = sum |ideal|^2 / ((1/N) sum (|measured - ideal|^2 + noise)) over
    every phase and output.
    """
    measured, exact = np.asarray(measured, dtype=complex), np.asarray(exact, dtype=complex)
    if measured.shape != exact.shape or measured.ndim != 2:
        raise ToneError(f"measured and exact must be (phase, output) arrays of one shape, got "
                        f"{measured.shape} and {exact.shape}")
    count = measured.shape[1]
    ideal = fitted_gain(measured, exact) * exact
    error = np.sum(np.abs(measured - ideal) ** 2)
    if noise is not None:
        noise = np.asarray(noise, dtype=float)
        if noise.shape != (count,) or not np.all(np.isfinite(noise)) or np.any(noise < 0):
            raise ToneError(f"noise must hold one finite variance of at least 0 for each of the {count} outputs")
        error += measured.shape[0] * np.sum(noise)
    signal = np.sum(np.abs(ideal) ** 2)
    if error == 0:
        return math.inf
    return 10 * math.log10(signal / (error / count))


def spur_dbc(measured, index):
    """Largest off-bin output over the on-bin output of one tone, in dBc."""
    magnitudes = np.abs(np.asarray(measured, dtype=complex))
    carrier = magnitudes[index]
    if not carrier > 0:
        raise ToneError(f"the tone on bin {index} leaves nothing at its own output")
    spur = float(np.max(np.delete(magnitudes, index)))
    return 20 * math.log10(spur / carrier) if spur > 0 else -math.inf


def tone_figures(plan, measured, vfs, noise=None):
    """SNDR of each bin (noiseless and, with noise, with it), the worst over copies, and the worst spur."""
    figures = {}
    spurs = []
    worst = {"noiseless": [], "noisy": []}
    for index in TONE_BINS:
        frames = [frame for frame in plan.frames if frame.kind == "tone" and frame.index == index]
        exact = np.array([plan.exact(frame, vfs) for frame in frames])
        noiseless, noisy = [], []
        for copy in COPIES:
            found = measured[copy][[frame.number for frame in frames]]
            noiseless.append(sndr_db(found, exact))
            if noise is not None:
                noisy.append(sndr_db(found, exact, [noise[output] for output in range(BANKS)]))
            gain = fitted_gain(found, exact)
            figures[f"gain_{index}_{copy}"] = abs(gain)
            figures[f"gain_{index}_{copy}_deg"] = math.degrees(cmath.phase(gain))
            spurs += [spur_dbc(row, index) for row in found]
        figures[f"sndr_noiseless_{index}_db"] = min(noiseless)
        worst["noiseless"].append(min(noiseless))
        if noise is not None:
            figures[f"sndr_{index}_db"] = min(noisy)
            worst["noisy"].append(min(noisy))
    figures["sndr_noiseless_db"] = min(worst["noiseless"])
    if noise is not None:
        figures["sndr_db"] = min(worst["noisy"])
    figures["spur_dbc"] = max(spurs)
    return figures


def transform_energy(charges, vdd):
    """Energy of one transform in J: vdd times the charge from vdd and from each phase source."""
    missing = [source for source in ("vdd",) + PHASE_PINS if source not in charges]
    if missing:
        raise ToneError(f"no charge for {', '.join(missing)}")
    supply = vdd * charges["vdd"]
    phases = vdd * sum(charges[pin] for pin in PHASE_PINS)
    return supply + phases, supply, phases


def load_finding(charges, vdd, capacitance=LOAD_CAPACITANCE, tolerance=LOAD_TOLERANCE):
    """The known load priced like a phase source against C V^2, as (energy in J, finding or None)."""
    energy = vdd * charges["load"]
    expected = capacitance * vdd ** 2
    if abs(energy - expected) > tolerance * expected:
        return energy, (f"the known load of {capacitance * 1e15:g} fF reads {energy * 1e15:.4g} fJ, "
                        f"not C V^2 = {expected * 1e15:.4g} fJ within {100 * tolerance:g} %; "
                        "the energy method is broken")
    return energy, None


def noise_variances(folder, kelvin):
    """Variance in V^2 of each bin of one output copy, Re and Im together, from the run's event matrices.

    Returns (variances, None), or (None, the reason) when the matrices can't
    be read, so that the other figures are still printed.
    """
    from diasc import dft4_noise

    try:
        found = dft4_noise.dft4_bin_noise(folder, kelvin, root=".")
        values = [float(found[index]) for index in range(BANKS)]
    except (dft4_noise.NoiseError, KeyError, ValueError) as error:
        return None, f"the event noise of {folder} can't be read: {error}"
    if not all(math.isfinite(value) and value >= 0 for value in values):
        return None, f"the event noise of {folder} gave {values!r}, expected variances of at least 0"
    return values, None


def run_figures(folder, plan, kelvin=None):
    """Figures of one run, and the lines that say why some are missing.

    A static output off the exact DFT stops every figure, so that each row
    of the bench fails.
    """
    folder = Path(folder)
    record = read_record(folder / DATA_FILE, plan)
    measured = outputs(record)
    findings, worst = static_findings(plan, measured, record.vfs)
    if findings:
        return {}, findings

    notes = []
    try:
        charges = read_figures(folder / "run.log", [f"charge_{source}" for source in CHARGES])
    except FigureError as error:
        raise ToneError(str(error)) from None
    charges = {name[len("charge_"):]: value for name, value in charges.items()}

    noise, reason = ((None, "no temperature is given (SIGNOFF_TEMP)") if kelvin is None
                     else noise_variances(folder, kelvin))
    if reason:
        notes.append(f"{reason}, so neither sndr_db nor noise_uv is printed")

    figures = {"frames": len(plan.frames), "static_error_pct": 100 * worst}
    figures.update(tone_figures(plan, measured, record.vfs, noise))
    if noise is not None:
        for index, variance in enumerate(noise):
            figures[f"noise_{index}_uv"] = math.sqrt(variance) * 1e6
        figures["noise_uv"] = math.sqrt(max(noise)) * 1e6
    energy, supply, phases = transform_energy(charges, record.vdd)
    load, finding = load_finding(charges, record.vdd)
    figures["load_fj"] = load * 1e15
    figures["load_cv2_fj"] = LOAD_CAPACITANCE * record.vdd ** 2 * 1e15
    if finding:
        notes.append(finding)
    else:
        figures["energy_vdd_pj"] = supply * 1e12
        figures["energy_phases_pj"] = phases * 1e12
        figures["energy_pj"] = energy * 1e12
    return figures, notes


def mc_figures(folder, plan):
    """Spur of each tone bin, the worst over its frames and copies, and the worst over the bins."""
    record = read_record(Path(folder) / DATA_FILE, plan, bench="Monte Carlo")
    measured = outputs(record)
    if any(frame.kind != "tone" for frame in plan.frames):
        raise ToneError("the Monte Carlo figures take tone frames only")
    figures = {"frames": len(plan.frames)}
    for index in TONE_BINS:
        spurs = [spur_dbc(measured[copy][frame.number], index) for frame in plan.frames if frame.index == index
                 for copy in COPIES]
        if not spurs:
            raise ToneError(f"the plan holds no frame of bin {index}")
        figures[f"spur_{index}_dbc"] = max(spurs)
    figures["spur_dbc"] = max(figures[f"spur_{index}_dbc"] for index in TONE_BINS)
    return figures


# signoff's post scripts

def _write(writer, argv):
    from diasc.dft4_noise import NoiseError

    try:
        writer(*argv[1:])
    except (ToneError, DescriptionError, NoiseError, ValueError) as error:
        print(f"diasc.tone: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    """`deck [PATH]` and `mc-deck [PATH]` write the decks; `figures [FOLDER]` and `mc [FOLDER]` print the
    figures of a run of each, by default in $SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("deck", "mc-deck", "figures", "mc") or len(argv) > 2:
        print("usage: python3 -m diasc.tone deck [PATH] | mc-deck [PATH] | figures [FOLDER] | mc [FOLDER]",
              file=sys.stderr)
        return 2
    if argv[0] == "deck":
        return _write(write_deck, argv)
    if argv[0] == "mc-deck":
        return _write(write_mc_deck, argv)

    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("diasc.tone: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        sizing = load_sizing(SIZING, "dft4")
        if argv[0] == "mc":
            figures, notes = mc_figures(folder, mc_plan(sizing)), []
        else:
            temperature = os.environ.get("SIGNOFF_TEMP")
            kelvin = float(temperature) + 273.15 if temperature is not None else None
            figures, notes = run_figures(folder, tone_plan(sizing), kelvin)
    except (ToneError, DescriptionError, ValueError) as error:
        print(f"diasc.tone: {error}")
        return 1
    # a static output off the exact DFT is the circuit's failure and not the run's, so
    # the script still ends well and every row of the bench fails for want of its figure
    for note in notes:
        print(f"diasc.tone: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

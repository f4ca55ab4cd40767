"""Sampler cell figures and their characterisation table over V_CM, V_FS, width and corner.

`python3 -m diasc.sampler linearity` and `tracking` are the post scripts of the
sampler and tracking benches. Voltages are in V, times in s, charges in C.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from diasc import settling
from diasc.figures import FigureError, read_columns, read_figures
from diasc.kit import mim_capacitance

TABLE = Path(__file__).resolve().parent / "tables" / "sampler.txt"

SAMPLES_FILE = "sampler.txt"
SAMPLE_COLUMNS = ("time", "sampled", "ideal", "quadrature", "held_a", "held_b")
LEAST_SAMPLES = 64

# the ideal columns come from a sine of double precision, so a tone that is
# coherent over the record leaves no more than rounding outside its bin
COHERENCE = 1e-9

TRACKING_FIGURES = ("track_up_a_pct", "track_up_b_pct", "track_down_a_pct", "track_down_b_pct")
DIRECTIONS = ("up", "down")

FIGURES = ("sndr_db", "spur_dbc", "track_error_pct", "energy_fj")
SIZES = ("cw", "cl", "ls", "wdn", "wdp", "ld", "wb", "lb")

# the tracking model steps this often through the tracking time
TRACKING_STEPS = 2000
# voltages at which the tracking loop's resistance is tabulated
TRACKING_POINTS = 65


class SamplerError(Exception):
    """A sampler bench result that is missing or can't be read."""


class SamplerTableError(Exception):
    """A sampler table that is missing or garbled, or a request outside it."""


# linearity

@dataclass(frozen=True)
class Samples:
    path: Path
    sampled: np.ndarray
    ideal: np.ndarray
    quadrature: np.ndarray
    held_a: np.ndarray
    held_b: np.ndarray
    tone_bin: int


@dataclass(frozen=True)
class Linearity:
    sndr_db: float
    spur_dbc: float
    gain: float
    phase_deg: float


def read_samples(path):
    """Read the held samples that the sampler bench writes, and check that its tone is coherent."""
    path = Path(path)
    rows = read_columns(path, SAMPLE_COLUMNS, SamplerError, "sampler")
    if len(rows) < LEAST_SAMPLES:
        raise SamplerError(f"{path}: {len(rows)} samples, expected at least {LEAST_SAMPLES}")

    data = np.array(rows)
    sampled = data[:, 1]
    steps = np.diff(sampled)
    if not (np.all(steps > 0) and np.allclose(steps, steps[0], rtol=1e-6)):
        raise SamplerError(f"{path}: the sampling instants are not evenly spaced")
    return Samples(path, sampled, data[:, 2], data[:, 3], data[:, 4], data[:, 5],
                   tone_bin(data[:, 2], data[:, 3], path))


def tone_bin(ideal, quadrature, path="the samples"):
    """The bin of a tone that is coherent over the record, with an odd count of cycles coprime to the record."""
    count = len(ideal)
    # quadrature + j ideal is the phasor of the tone, which turns forward once for each cycle
    spectrum = np.abs(np.fft.fft(np.asarray(quadrature) + 1j * np.asarray(ideal))) ** 2
    cycles = int(np.argmax(spectrum))
    if spectrum.sum() - spectrum[cycles] > COHERENCE * spectrum.sum():
        raise SamplerError(f"{path}: the tone is not coherent over the record of {count} samples")
    if not 0 < cycles < count / 2:
        raise SamplerError(f"{path}: the tone runs {cycles} cycles over {count} samples, "
                           "which is not between DC and half the sample rate")
    if cycles % 2 == 0 or math.gcd(cycles, count) != 1:
        raise SamplerError(f"{path}: the tone runs {cycles} cycles over {count} samples, "
                           "expected an odd count coprime to the record")
    return cycles


def linearity(held, ideal, quadrature):
    """SNDR and largest spur of a held sequence against the input at its sampling instants.

    The ideal is the input times one fitted complex gain (a gain on the input
    and one on its quadrature) plus an offset, and everything else is error.
    The spur is the largest bin of the held sequence other than DC and the
    tone, over the tone.
    """
    held, ideal, quadrature = (np.asarray(one, dtype=float) for one in (held, ideal, quadrature))
    if not held.shape == ideal.shape == quadrature.shape or held.ndim != 1:
        raise SamplerError("held, ideal and quadrature must be sequences of one length")
    cycles = tone_bin(ideal, quadrature)

    basis = np.column_stack([ideal, quadrature, np.ones_like(ideal)])
    (in_phase, across, offset), *_ = np.linalg.lstsq(basis, held, rcond=None)
    signal = in_phase * ideal + across * quadrature
    error = held - signal - offset
    signal_power = float(np.sum(signal ** 2))
    error_power = float(np.sum(error ** 2))
    if not signal_power > 0:
        raise SamplerError("the held sequence holds none of the tone")
    sndr_db = math.inf if error_power == 0 else 10 * math.log10(signal_power / error_power)

    power = np.abs(np.fft.rfft(held - held.mean())) ** 2
    others = np.delete(power[1:], cycles - 1)
    spur_dbc = 10 * math.log10(max(float(others.max()), 1e-300) / power[cycles])
    return Linearity(sndr_db, spur_dbc, float(math.hypot(in_phase, across)),
                     math.degrees(math.atan2(across, in_phase)))


def worst_linearity(first, second):
    """The lower SNDR and the higher spur of two copies, (sndr_db, spur_dbc)."""
    return min(first.sndr_db, second.sndr_db), max(first.spur_dbc, second.spur_dbc)


def sampler_figures(folder):
    """Figures of one run of the sampler bench, from the samples it wrote in folder."""
    samples = read_samples(Path(folder) / SAMPLES_FILE)
    copies = {copy: linearity(held, samples.ideal, samples.quadrature)
              for copy, held in (("a", samples.held_a), ("b", samples.held_b))}
    sndr_db, spur_dbc = worst_linearity(copies["a"], copies["b"])
    figures = {"samples": len(samples.held_a), "tone_cycles": samples.tone_bin}
    for copy, found in copies.items():
        figures[f"sndr_{copy}_db"] = found.sndr_db
        figures[f"spur_{copy}_dbc"] = found.spur_dbc
        figures[f"gain_{copy}"] = found.gain
    figures["sndr_db"] = sndr_db
    figures["spur_dbc"] = spur_dbc
    return figures


# tracking

def worse_direction(up, down):
    """(direction, error) of the larger error in magnitude; up on a tie."""
    for name, value in (("up", up), ("down", down)):
        if not math.isfinite(value):
            raise SamplerError(f"the {name} tracking error is not finite: {value!r}")
    return ("down", down) if abs(down) > abs(up) else ("up", up)


def tracking_figures(log):
    """Figures of one run of the tracking bench, from the errors its run.log prints.

    Each direction takes the larger error of its two copies, in magnitude.
    A negative error is an overshoot.
    """
    try:
        found = read_figures(log, TRACKING_FIGURES)
    except FigureError as error:
        raise SamplerError(str(error)) from None
    figures = {}
    for direction in DIRECTIONS:
        first, second = found[f"track_{direction}_a_pct"], found[f"track_{direction}_b_pct"]
        figures[f"track_{direction}_pct"] = second if abs(second) > abs(first) else first
    direction, error = worse_direction(figures["track_up_pct"], figures["track_down_pct"])
    figures["track_error_pct"] = abs(error)
    return figures, direction


def copy_capacitance(cell, copy, passives="nom"):
    """MiM capacitance in F of one copy of the sampler cell, the capacitors whose top plate is on net copy."""
    found = [one for one in cell.capacitors if one.top == copy]
    if not found:
        raise SamplerError(f"{cell.path}: no capacitor has its top plate on net {copy!r}")
    return sum(one.count * mim_capacitance(one.width, one.length, passives) for one in found)


def predicted_tracking(table, vdd, wsn, wsp, wb, capacitance, vcm, vfs, duration, steps=TRACKING_STEPS):
    """Tracking errors (up, down) in % of V_FS after duration, from the switch tables.

    Each copy tracks its own T-gate in series with the bottom switch, which
    carries the current of both copies and so counts twice. The T-gate is
    read at the input and the copy's voltage, the bottom switch at 0 V.
    """
    bottom = 2 / table.conductance("nfet_01v8", wb, vdd, 0.0, 0.0)
    high, low = vcm + vfs / 2, vcm - vfs / 2

    # the input is fixed, so the loop is tabulated once against the copy's voltage
    def tabulated(v_in):
        voltages = np.linspace(low, high, TRACKING_POINTS)
        loop = settling.uniform_interpolation(
            low, high, table.tgate_resistance(wsn, wsp, vdd, np.full_like(voltages, v_in), voltages) + bottom)
        return lambda _, v: loop(v)

    up = settling.iterative_tracking(low, high, duration, tabulated(high), capacitance, steps)
    down = settling.iterative_tracking(high, low, duration, tabulated(low), capacitance, steps)
    return 100 * (high - up) / vfs, 100 * (down - low) / vfs


# energy

def gate_charges(table, vdd, vcm, wsn, wsp, wb, wdn, wdp):
    """Gate charge in C that each source moves in one cycle of one cell, from the switch tables.

    smp turns on the two nfets of the T-gates at a channel of V_CM and the
    inputs of the two drivers, vdd turns off the two pfets of the T-gates
    through the drivers, and bot turns on the bottom switch at 0 V. The
    drivers' own junction charge and crowbar current are not in the tables.
    """
    nfet = table.gate_charge("nfet_01v8", wsn, vdd, vcm)
    pfet = table.gate_charge("pfet_01v8", wsp, vdd, vcm)
    driver = table.gate_charge("nfet_01v8", wdn, vdd, 0.0) + table.gate_charge("pfet_01v8", wdp, vdd, vdd)
    return {"smp": 2 * nfet + 2 * driver, "vdd": 2 * pfet, "bot": table.gate_charge("nfet_01v8", wb, vdd, 0.0)}


# the characterisation table

@dataclass(frozen=True)
class SamplerTable:
    """The sampler characterisation table. Widths are the sampling nfet's, in um."""
    path: Path
    track: float
    period: float
    sizes: dict
    pfet_ratio: float
    corners: tuple
    vcm: np.ndarray
    vfs: np.ndarray
    widths: np.ndarray
    values: dict

    def figures(self, corner, vcm, vfs, width, track=None, sizes=None):
        """{figure: value} at one point inside the grid, multilinear in V_CM, V_FS and width.

        track and sizes, where given, must be the table's own, and sizes may
        name wsn, which must be the width, and wsp, pfet_ratio times the width. Nothing is
        extrapolated. Linear interpolation reads a tracking error, which falls
        about exponentially with the width, high between the grid points.
        """
        self._check_fixed(track, sizes, width)
        if corner not in self.corners:
            raise SamplerTableError(f"{self.path}: corner {corner!r} is not in the table, "
                                    f"which holds {', '.join(self.corners)}")
        weights = [_weights(self.path, key, grid, value, unit)
                   for key, grid, value, unit in (("vcm", self.vcm, vcm, "V"), ("vfs", self.vfs, vfs, "V"),
                                                  ("width", self.widths, width, "um"))]
        result = {}
        for figure in FIGURES:
            total = 0.0
            for i, w_i in weights[0]:
                for j, w_j in weights[1]:
                    for k, w_k in weights[2]:
                        total += w_i * w_j * w_k * self.values[corner][figure][i, j, k]
            result[figure] = total
        return result

    def figure(self, name, corner, vcm, vfs, width, track=None, sizes=None):
        if name not in FIGURES:
            raise SamplerTableError(f"{self.path}: no figure {name!r}; the table holds {', '.join(FIGURES)}")
        return self.figures(corner, vcm, vfs, width, track, sizes)[name]

    def _check_fixed(self, track, sizes, width):
        if track is not None and not math.isclose(track, self.track, rel_tol=1e-6):
            raise SamplerTableError(f"{self.path}: track = {track:g} s, but the table holds track = "
                                    f"{self.track:g} s only")
        for key, value in (sizes or {}).items():
            if key == "wsn":
                wanted = width
            elif key == "wsp":
                wanted = self.pfet_ratio * width
            elif key in self.sizes:
                wanted = self.sizes[key]
            else:
                raise SamplerTableError(f"{self.path}: size {key!r} is not fixed by the table, which fixes "
                                        f"{', '.join(self.sizes)} and wsp = {self.pfet_ratio:g} wsn")
            if not math.isclose(float(value), wanted, rel_tol=1e-6):
                raise SamplerTableError(f"{self.path}: {key} = {float(value):g}, but the table holds "
                                        f"{key} = {wanted:g} only")


def _weights(path, key, grid, value, unit):
    """[(index, weight)] of the grid points around value, or an error outside the grid."""
    value = float(value)
    slack = 1e-9 * max(1.0, abs(grid[-1]))
    if not (math.isfinite(value) and grid[0] - slack <= value <= grid[-1] + slack):
        raise SamplerTableError(f"{path}: {key} = {value:g} {unit} is outside the table, "
                                f"{grid[0]:g} to {grid[-1]:g} {unit}")
    value = min(max(value, grid[0]), grid[-1])
    upper = int(np.searchsorted(grid, value, side="left"))
    if abs(grid[upper] - value) <= slack:
        return [(upper, 1.0)]
    weight = (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
    return [(upper - 1, 1 - weight), (upper, weight)]


HEADER_KEYS = ("track", "period", "sizes", "pfet_ratio", "tone", "corners", "vcm", "vfs", "width", "columns")
COLUMNS = ("corner", "vcm", "vfs", "width") + FIGURES


def load_sampler_table(path=None):
    """Read the sampler table, by default diasc/tables/sampler.txt. Every complaint names the file and the key."""
    path = Path(path) if path is not None else TABLE
    if not path.is_file():
        raise SamplerTableError(f"{path}: no sampler table; make sampler-table writes it")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SamplerTableError(f"{path}: can't be read: {error}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]

    def fail(number, message):
        raise SamplerTableError(f"{path}:{number}: {message}")

    def numbers(number, key, words):
        try:
            values = [float(word) for word in words]
        except ValueError:
            fail(number, f"{key}: expected numbers, found {' '.join(words)!r}")
        if not values or not all(math.isfinite(value) for value in values):
            fail(number, f"{key}: expected finite numbers, found {' '.join(words)!r}")
        return values

    header, where = {}, {}
    for index, key in enumerate(HEADER_KEYS):
        if index >= len(lines):
            fail(lines[-1][0] if lines else 0, f"the file ends where the {key} line was expected")
        number, words = lines[index]
        if words[0] != key or len(words) < 2:
            fail(number, f"expected the {key} line, found {' '.join(words)!r}")
        header[key], where[key] = words[1:], number

    track = numbers(where["track"], "track", header["track"])
    period = numbers(where["period"], "period", header["period"])
    ratio = numbers(where["pfet_ratio"], "pfet_ratio", header["pfet_ratio"])
    for key, values in (("track", track), ("period", period), ("pfet_ratio", ratio)):
        if len(values) != 1 or values[0] <= 0:
            fail(where[key], f"{key} takes one positive value")
    sizes = {}
    for word in header["sizes"]:
        key, equals, value = word.partition("=")
        if not equals or key not in SIZES or key in sizes:
            fail(where["sizes"], f"sizes: expected one key=value for each of {', '.join(SIZES)}, found {word!r}")
        sizes[key] = numbers(where["sizes"], f"sizes {key}", [value])[0]
        if sizes[key] <= 0:
            fail(where["sizes"], f"sizes: {key} = {sizes[key]:g} is not positive")
    if sorted(sizes) != sorted(SIZES):
        fail(where["sizes"], f"sizes: expected {', '.join(SIZES)}")
    corners = tuple(header["corners"])
    if len(set(corners)) != len(corners):
        fail(where["corners"], "corners: a corner is named twice")
    axes = {}
    for key in ("vcm", "vfs", "width"):
        axes[key] = np.array(numbers(where[key], key, header[key]))
        if len(axes[key]) < 2 or np.any(np.diff(axes[key]) <= 0):
            fail(where[key], f"{key}: expected at least two rising values")
    if tuple(header["columns"]) != COLUMNS:
        fail(where["columns"], f"columns: expected {' '.join(COLUMNS)}")

    shape = tuple(len(axes[key]) for key in ("vcm", "vfs", "width"))
    values = {corner: {figure: np.full(shape, np.nan) for figure in FIGURES} for corner in corners}
    for number, words in lines[len(HEADER_KEYS):]:
        if len(words) != len(COLUMNS):
            fail(number, f"{len(words)} columns, expected {len(COLUMNS)}")
        corner = words[0]
        if corner not in values:
            fail(number, f"corner {corner!r} is not on the corners line")
        point = numbers(number, "row", words[1:])
        index = []
        for key, value in zip(("vcm", "vfs", "width"), point[:3]):
            found = np.flatnonzero(np.isclose(axes[key], value, rtol=0, atol=1e-9))
            if not len(found):
                fail(number, f"{key} = {value:g} is not on the {key} line")
            index.append(int(found[0]))
        index = tuple(index)
        if not np.isnan(values[corner][FIGURES[0]][index]):
            fail(number, f"the row {corner} {' '.join(words[1:4])} appears twice")
        for figure, value in zip(FIGURES, point[3:]):
            if figure in ("track_error_pct", "energy_fj") and value < 0:
                fail(number, f"{figure} = {value:g} is negative")
            values[corner][figure][index] = value

    end = lines[-1][0]
    for corner in corners:
        missing = np.argwhere(np.isnan(values[corner][FIGURES[0]]))
        if len(missing):
            i, j, k = missing[0]
            fail(end, f"the row {corner} {axes['vcm'][i]:g} {axes['vfs'][j]:g} {axes['width'][k]:g} is missing")
    return SamplerTable(path, track[0], period[0], sizes, ratio[0], corners, axes["vcm"], axes["vfs"],
                        axes["width"], values)


# signoff's post script

def main(argv=None):
    """Print the figures of one run as 'name = value' lines; the folder is $SIGNOFF_DIR unless given."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("linearity", "tracking") or len(argv) > 2:
        print("usage: python3 -m diasc.sampler linearity|tracking [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("diasc.sampler: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if argv[0] == "linearity":
            figures = sampler_figures(folder)
            direction = None
        else:
            figures, direction = tracking_figures(Path(folder) / "run.log")
    except SamplerError as error:
        print(f"diasc.sampler: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if direction:
        print(f"worse direction: {direction}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

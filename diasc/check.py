"""Model predictions held against simulated figures."""

import math
from dataclasses import dataclass

# the static share cell's copy difference against 2 kT/C_node, on variance:
# the bench's equilibrium integral lands within 1 % of the model, so 5 % leaves
# room for the switch's own capacitance and still fails a factor off by 2
NOISE_TOLERANCE = 0.05


# a trnoise transient of 1200 independent operations gives the variance with a
# standard error of sqrt(2/1200) = 4.1 %, and its held samples and
# fixed-density series source can read a few per cent low on top, so 15 % is
# about three standard errors and still fails a factor of 2
TRNOISE_TOLERANCE = 0.15

# an event's AC integral against kT g^T K g from the capacitance matrix that
# the same run measures: the sampler's six events at tt, ss and ff agreed
# within 0.35 %, while weighting only the frozen nodes reads a floating
# bottom plate many times high (design review CR1)
EVENT_TOLERANCE = 0.02

# the sampler's 1200 held samples give the sum of its two release events with
# a standard error of 4.1 %; at the sized gates they read 3 to 9 % low at tt,
# ss and ff, of which the held noise samples, the modes faster than a hold and
# the turn-off edge explain part, so 15 % is still past the bias and fails a
# factor of 2
SAMPLER_TRNOISE_TOLERANCE = 0.15

# .noise of an event over its integral: the kit's tnoiMod = 1 gives a closed
# switch at V_DS = 0 less drain noise than 4kT g_ds and never more, and read
# 0.80 on share2 and 0.80 to 0.85 on the sampler's events, while a weight or
# band off by a factor of 2 leaves the bracket
NOISE_RATIO_BRACKET = (0.7, 1.0)

# Eq. 4.2 and 4.3 with the tables' edge charge leave out the part of the
# channel charge that the still-conducting half of the gate moves before it
# opens; 0.1 mV is the floor under which the residual is too small to matter
FEEDTHROUGH_TOLERANCE = 0.20
FEEDTHROUGH_FLOOR_MV = 0.1

# an error of e^-n moves by 25 % when n is off by 0.22, a few per cent of the
# 5 to 8 time constants of a phase, which the tables' 1.6 % in R and the
# switches' own junction capacitance take up
SETTLING_TOLERANCE = 0.25

# dft4's settle bench reads bank 0 against a reference bank, and the two
# banks' held values differed by up to 3.4 uV (0.0017 % of full scale) at ff
# where the model leaves nothing, so an error under 0.005 % of full scale,
# a fortieth of the settling row, is not told apart from that offset
SETTLE_FLOOR_PCT = 0.005

# per-bin noise of the flow graph against the event figure of the tone bench,
# on variance: the graph holds the MiMs alone, while the switches add about
# 5 fF to each 200 fF node, and a factor of 2 in kT/C must still fail
BIN_NOISE_TOLERANCE = 0.10

# SNDR of a run without mismatch against the model's sampler, noise and
# settling terms. The sampler term is the off-bin table figure, which counts
# every harmonic, while on an on-bin tone of dft4 the odd harmonics fold onto
# the tone's own bin, where the gain fitted over two phases takes up part of
# them. 3 dB is a factor of 2 in error power.
SNDR_TOLERANCE_DB = 3.0

# energy of the tone bench against the gate charge of the switch tables,
# which leave out the drivers' junction charge and crossover current; the
# sampler's energy bench read 5.5 to 22 % over the same hand figure
ENERGY_TOLERANCE = 0.25

# With equal capacitors the flow graph puts nothing off the bin, and with four
# points every odd harmonic of a sampler that treats I and Q alike folds onto
# the tone's own bin, so the model predicts no spur. The tone bench resolves
# errors down to about -80 dB of the signal (its options held SNDR to 0.1 dB
# against a run at reltol 1e-6 and read 84 dB at ff as 80 dB), and a spur
# within 10 dB of that is not told apart from the bench.
SPUR_CEILING_DBC = -70.0

# the Monte Carlo spur of a set of samples against the same figure over the
# model's groups of as many draws: the kit's MiM mismatch enters the model as
# 0.47 % over the square root of the area, and 3 dB is a factor of 2 in spur
# power beyond the model's own spread
MC_TOLERANCE_DB = 3.0


@dataclass(frozen=True)
class Row:
    """One predicted figure beside its simulated one; allowed is the deviation that still passes."""
    cell: str
    corner: str
    bench: str
    run: str
    figure: str
    unit: str
    predicted: float
    simulated: float
    allowed: float
    rule: str

    @property
    def deviation(self):
        return abs(self.simulated - self.predicted)

    @property
    def passed(self):
        return self.deviation <= self.allowed

    @property
    def margin(self):
        """Deviation over the allowed deviation: above 1 fails."""
        return self.deviation / self.allowed

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{self.cell:<9} {self.corner:<3} {self.bench:<17} {self.figure:<36} {self.unit:<5} "
                f"{self.predicted:>11.4g} {self.simulated:>11.4g}  {self.rule:<14} {verdict}")


@dataclass(frozen=True)
class CeilingRow(Row):
    """A figure that must not exceed a ceiling in dB; its margin is its power over the ceiling's."""

    @property
    def deviation(self):
        return max(0.0, self.simulated - self.predicted)

    @property
    def passed(self):
        return self.simulated <= self.predicted

    @property
    def margin(self):
        return 10 ** ((self.simulated - self.predicted) / 10)


def ceiling_row(cell, bench, run, figure, unit, ceiling, simulated):
    """A figure in dB held at or under a ceiling."""
    _finite(figure, ceiling, simulated)
    return CeilingRow(cell.name, cell.corner, bench, run, figure, unit, ceiling, simulated, 0.0,
                      f"at most {ceiling:g}")


def absolute_row(cell, bench, run, figure, unit, predicted, simulated, allowed, rule):
    """A figure held within a stated distance of its prediction, such as dB."""
    _finite(figure, predicted, simulated)
    if not allowed > 0 or not math.isfinite(allowed):
        raise ValueError(f"{figure}: the allowed distance must be positive, got {allowed!r}")
    return Row(cell.name, cell.corner, bench, run, figure, unit, predicted, simulated, allowed, rule)


def floored_row(cell, bench, run, figure, unit, predicted, simulated, tolerance, floor):
    """A figure held within tolerance of its prediction or within a floor, whichever is wider."""
    _finite(figure, predicted, simulated)
    if not 0 < tolerance < 1 or not floor > 0:
        raise ValueError(f"{figure}: tolerance must lie between 0 and 1 and the floor be positive, "
                         f"got {tolerance!r} and {floor!r}")
    allowed = max(tolerance * abs(predicted), floor)
    return Row(cell.name, cell.corner, bench, run, figure, unit, predicted, simulated, allowed,
               f"{100 * tolerance:.0f} % or {floor:g}")


HEADER = (f"{'cell':<9} {'cnr':<3} {'bench':<17} {'figure':<36} {'unit':<5} "
          f"{'predicted':>11} {'simulated':>11}  {'tolerance':<14} verdict")


def _finite(figure, predicted, simulated):
    for name, value in (("prediction", predicted), ("simulated value", simulated)):
        if not math.isfinite(value):
            raise ValueError(f"{figure}: {name} is not finite, got {value!r}")


def relative_row(cell, bench, run, figure, unit, predicted, simulated, tolerance):
    """A figure held within tolerance of its prediction, relative to the prediction."""
    _finite(figure, predicted, simulated)
    if not predicted > 0:
        raise ValueError(f"{figure}: prediction must be positive, got {predicted!r}")
    if not 0 < tolerance < 1:
        raise ValueError(f"{figure}: tolerance must lie between 0 and 1, got {tolerance!r}")
    return Row(cell.name, cell.corner, bench, run, figure, unit, predicted, simulated,
               tolerance * predicted, f"{100 * tolerance:.0f} %")


def feedthrough_row(cell, bench, run, figure, predicted_mv, simulated_mv):
    """A residual held within 20 % of its prediction or 0.1 mV, whichever is wider."""
    _finite(figure, predicted_mv, simulated_mv)
    allowed = max(FEEDTHROUGH_TOLERANCE * abs(predicted_mv), FEEDTHROUGH_FLOOR_MV)
    return Row(cell.name, cell.corner, bench, run, figure, "mV", predicted_mv, simulated_mv, allowed,
               f"{100 * FEEDTHROUGH_TOLERANCE:.0f} % or {FEEDTHROUGH_FLOOR_MV:g} mV")


def bracket_row(cell, bench, run, figure, value, bracket):
    """A ratio held inside a closed bracket (low, high), printed against its middle."""
    low, high = bracket
    _finite(figure, (low + high) / 2, value)
    if not 0 <= low < high:
        raise ValueError(f"{figure}: bracket must rise from zero or more, got {bracket!r}")
    return Row(cell.name, cell.corner, bench, run, figure, "", (low + high) / 2, value, (high - low) / 2,
               f"{low:g} to {high:g}")


def worst(rows):
    """The row furthest outside its tolerance, or nearest to it; the first of equals."""
    if not rows:
        raise ValueError("worst of no rows")
    found = rows[0]
    for row in rows[1:]:
        if row.margin > found.margin:
            found = row
    return found

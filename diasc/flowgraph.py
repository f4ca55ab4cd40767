"""Flow graph of a charge-domain transform: operations on named capacitors, stage by stage.

Voltages are deviations from V_CM. A real differential value x is held as +x/2
on its p capacitor and -x/2 on its n capacitor, and a complex sample is
x_n = (v_ip - v_in) + j (v_qp - v_qn). A transform of another size or a
charge-sharing filter is another graph built from the same operations.
"""

import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy

from diasc.noise import sampled_noise, share_noise_covariance
from diasc.operations import charge_share
from diasc.validate import count, finite, positive

KINDS = ("operand", "steal")
PARTS = ("i", "q")
SIGNS = ("p", "n")
WIRES = ("ip", "in", "qp", "qn")
SLOTS = ("re_p", "re_n", "im_p", "im_n")
GROUND = "vss"
REFERENCE = "vcm"
PINS = tuple(f"in_{wire}" for wire in WIRES)


class GraphError(ValueError):
    """A garbled flow graph. The message begins with the operation that is wrong."""


@dataclass(frozen=True)
class Wire:
    """One real input half: sample n, part "i" or "q", sign "p" or "n"."""

    sample: int
    part: str
    sign: str

    @property
    def pin(self):
        return f"in_{self.part}{self.sign}"

    def __str__(self):
        return f"{self.pin}[{self.sample}]"


class Holder(NamedTuple):
    """The four capacitors (or averaged nodes) of one copy of a complex quantity."""

    re_p: str
    re_n: str
    im_p: str
    im_n: str


@dataclass(frozen=True)
class Capacitor:
    name: str
    size: float
    kind: str


@dataclass(frozen=True)
class Sample:
    capacitor: str
    wire: Wire
    bottom: str
    phase: str

    def __str__(self):
        return f"{self.phase} sample {self.capacitor} from {self.wire}"


@dataclass(frozen=True)
class Share:
    first: str
    second: str
    phase: str

    def __str__(self):
        return f"{self.phase} share {self.first} with {self.second}"


@dataclass(frozen=True)
class Reset:
    steal: str
    phase: str

    def __str__(self):
        return f"{self.phase} reset {self.steal}"


@dataclass(frozen=True)
class ShareAndMultiply:
    first: str
    second: str
    steal: str
    phase: str

    def __str__(self):
        return f"{self.phase} share_and_multiply {self.first} with {self.second} and {self.steal}"


@dataclass(frozen=True)
class Average:
    name: str
    first: str
    second: str

    phase = None

    def __str__(self):
        return f"average {self.name} of {self.first} and {self.second}"


@dataclass(frozen=True)
class Output:
    holder: Holder
    position: int


@dataclass(frozen=True)
class Switch:
    name: str
    kind: str
    nets: tuple
    phase: str


@dataclass(frozen=True)
class WidelyLinearMap:
    """X = direct x + conjugate conj(x), one row per output index, one column per sample."""

    indices: tuple
    direct: numpy.ndarray
    conjugate: numpy.ndarray

    def apply(self, samples):
        samples = numpy.asarray(samples, dtype=complex)
        return self.direct @ samples + self.conjugate @ numpy.conj(samples)


def _fail(operation, reason):
    raise GraphError(f"{operation}: {reason}")


def _checked(operation, check, **values):
    try:
        check(**values)
    except ValueError as error:
        _fail(operation, error)


class FlowGraph:
    """Named capacitors and the operations on them, in the order they happen."""

    def __init__(self):
        self.capacitors = {}
        self.operations = []
        self.outputs = {}
        self._averages = []
        self._state = {}
        self._spent_by = {}
        self._bottoms = {}
        self._phase = None
        self._busy = {}

    # building

    def capacitor(self, name, size, kind="operand"):
        """Add a capacitor named after its top-plate net, size in unit capacitors."""
        operation = f"capacitor {name}"
        self._new_name(operation, name)
        _checked(operation, positive, size=size)
        if kind not in KINDS:
            _fail(operation, f"kind must be one of {', '.join(KINDS)}, got {kind!r}")
        self.capacitors[name] = Capacitor(name, float(size), kind)
        self._state[name] = "empty"
        return name

    def sample(self, capacitor, wire, bottom, phase):
        """The capacitor tracks an input wire and is released with kT/C (Eq. 5.1).

        bottom is the bottom-plate net, shared only by the copies of one input
        wire of one bank.
        """
        operation = Sample(capacitor, wire, bottom, phase)
        self._check_phase(operation, phase)
        if not isinstance(wire, Wire):
            _fail(operation, f"wire must be a Wire, got {wire!r}")
        _checked(operation, lambda sample: count("sample", sample, 0), sample=wire.sample)
        if wire.part not in PARTS or wire.sign not in SIGNS:
            _fail(operation, f"wire part must be i or q and sign p or n, got {wire.part!r} and {wire.sign!r}")
        self._check_capacitor(operation, capacitor, "operand")
        if not isinstance(bottom, str) or not bottom:
            _fail(operation, f"bottom net must be a name, got {bottom!r}")
        if bottom in self._state or bottom in (GROUND, REFERENCE) + PINS:
            _fail(operation, f"bottom net {bottom} is already a net of the graph")
        if self._bottoms.get(bottom, wire) != wire:
            _fail(operation, f"bottom net {bottom} already serves {self._bottoms[bottom]}")
        self._check_stage(operation, (capacitor,))

        self._bottoms[bottom] = wire
        self._commit(operation, (capacitor,))
        self._state[capacitor] = "held"

    def share(self, first, second, phase):
        """Processing switch between two operand capacitors, Eq. 3.2 and Eq. 5.5."""
        operation = Share(first, second, phase)
        self._check_phase(operation, phase)
        self._check_distinct(operation, (first, second))
        for name in (first, second):
            self._check_capacitor(operation, name, "operand")
            self._check_held(operation, name)
        self._check_stage(operation, (first, second))
        self._commit(operation, (first, second))

    def reset(self, steal, phase):
        """Reset a stealing capacitor to the reference, leaving kT/C_s on it (Eq. 5.23)."""
        operation = Reset(steal, phase)
        self._check_phase(operation, phase)
        self._check_capacitor(operation, steal, "steal")
        self._check_stage(operation, (steal,))
        self._commit(operation, (steal,))
        self._state[steal] = "ready"

    def share_and_multiply(self, first, second, steal, phase):
        """Two operands shorted with a reset stealing capacitor, m = 2C/(2C + C_s).

        Reference thesis, section 3.4 (Eq. 3.5) and section 5.2.3. The stealing
        capacitor is spent by the operation and must be reset before it is used
        again.
        """
        operation = ShareAndMultiply(first, second, steal, phase)
        self._check_phase(operation, phase)
        self._check_distinct(operation, (first, second, steal))
        for name in (first, second):
            self._check_capacitor(operation, name, "operand")
            self._check_held(operation, name)
        self._check_capacitor(operation, steal, "steal")
        if self._state[steal] == "spent":
            _fail(operation, f"{steal} was spent by {self._spent_by[steal]} and not reset since")
        if self._state[steal] != "ready":
            _fail(operation, f"{steal} was never reset")
        self._check_stage(operation, (first, second, steal))

        self._commit(operation, (first, second, steal))
        self._state[steal] = "spent"
        self._spent_by[steal] = operation

    def average(self, name, first, second):
        """Read a new node as the mean of two nodes, copy averaging of Eq. 5.34 to 5.36.

        It is a read and switches nothing, so both nodes keep their values.
        """
        operation = Average(name, first, second)
        self._new_name(operation, name)
        self._check_distinct(operation, (first, second), "the two nodes must differ")
        for node in (first, second):
            if node not in self._state:
                _fail(operation, f"no node {node!r}")
            self._check_held(operation, node)
        self.operations.append(operation)
        self._averages.append(name)
        self._state[name] = "held"

    def output(self, index, copy, holder):
        """Read a complex output (a bin) from the four nodes of one copy, after the operations so far."""
        operation = f"output {index} copy {copy}"
        _checked(operation, lambda index: count("index", index, 0), index=index)
        if (index, copy) in self.outputs:
            _fail(operation, "is already read")
        try:
            holder = Holder(*holder)
        except TypeError:
            _fail(operation, f"needs four nodes (re p, re n, im p, im n), got {holder!r}")
        for node in holder:
            if node not in self._state:
                _fail(operation, f"no node {node!r}")
            self._check_held(operation, node)
        self.outputs[(index, copy)] = Output(holder, len(self.operations))

    def average_copies(self, index, name, copies=(1, 2), label="mean"):
        """Average two output copies of one index slot by slot and read the mean as copy label."""
        holders = []
        for copy in copies:
            if (index, copy) not in self.outputs:
                _fail(f"average of output {index}", f"no copy {copy!r}")
            holders.append(self.outputs[(index, copy)].holder)
        if len(holders) != 2:
            _fail(f"average of output {index}", f"needs two copies, got {len(holders)}")
        names = []
        for slot in SLOTS:
            self.average(f"{name}_{slot}", getattr(holders[0], slot), getattr(holders[1], slot))
            names.append(f"{name}_{slot}")
        self.output(index, label, names)
        return Holder(*names)

    def _new_name(self, operation, name):
        if not isinstance(name, str) or not name:
            _fail(operation, f"name must be a non-empty string, got {name!r}")
        if name in self._state or name in self._bottoms or name in (GROUND, REFERENCE) + PINS:
            _fail(operation, f"{name} is already a net of the graph")

    def _check_phase(self, operation, phase):
        if not isinstance(phase, str) or not phase:
            _fail(operation, f"phase must be a name, got {phase!r}")

    def _check_distinct(self, operation, names, reason="a capacitor cannot share with itself"):
        if len(set(names)) != len(names):
            _fail(operation, reason)

    def _check_capacitor(self, operation, name, kind):
        if name not in self.capacitors:
            _fail(operation, f"no capacitor {name!r}")
        if self.capacitors[name].kind != kind:
            _fail(operation, f"{name} is a {self.capacitors[name].kind} capacitor, not a {kind} capacitor")

    def _check_held(self, operation, name):
        if self._state[name] == "empty":
            _fail(operation, f"{name} holds no value yet")

    def _check_stage(self, operation, names):
        if operation.phase != self._phase:
            return
        for name in names:
            if name in self._busy:
                _fail(operation, f"{name} is already switched in {operation.phase} by {self._busy[name]}")

    def _commit(self, operation, names):
        if operation.phase != self._phase:
            self._phase, self._busy = operation.phase, {}
        for name in names:
            self._busy[name] = operation
        self.operations.append(operation)

    # structure

    @property
    def nodes(self):
        """Every capacitor, then every averaged node, in the row order of the maps."""
        return tuple(self.capacitors) + tuple(self._averages)

    @property
    def samples(self):
        indices = [operation.wire.sample for operation in self.operations if isinstance(operation, Sample)]
        return max(indices) + 1 if indices else 0

    @property
    def inputs(self):
        """The 4N input halves in column order: ip, in, qp, qn of sample 0, then of sample 1."""
        return tuple(Wire(sample, wire[0], wire[1]) for sample in range(self.samples) for wire in WIRES)

    @property
    def stages(self):
        """Runs of consecutive operations of one phase, as (phase, operations).

        A read (copy averaging) joins the run it falls in.
        """
        runs = []
        for operation in self.operations:
            if runs and (operation.phase is None or operation.phase == runs[-1][0]):
                runs[-1][1].append(operation)
            else:
                runs.append((operation.phase, [operation]))
        return [(phase, tuple(operations)) for phase, operations in runs]

    def nets(self):
        """Every net the switches and capacitors name."""
        found = set(self.capacitors) | set(self._bottoms) | {GROUND}
        found |= {wire.pin for wire in self._bottoms.values()}
        if any(isinstance(operation, Reset) for operation in self.operations):
            found.add(REFERENCE)
        return found

    def switches(self):
        """Every switch with its kind, its two nets and the phase that closes it.

        A sampling switch joins its capacitor to the input pin in phase smp n,
        and a bottom-plate switch joins the bottom net to ground in phase
        bot n, for the bank of sample n. A switch closed in more than one
        phase is listed once per phase.
        """
        found = {}
        for operation in self.operations:
            if isinstance(operation, Sample):
                bank = operation.wire.sample
                entries = [Switch(f"sample_{operation.capacitor}", "sampling",
                                  (operation.capacitor, operation.wire.pin), f"smp{bank}"),
                           Switch(f"bottom_{operation.bottom}", "bottom", (operation.bottom, GROUND), f"bot{bank}")]
            elif isinstance(operation, Share):
                entries = [Switch(f"{operation.phase}_{operation.first}_{operation.second}", "processing",
                                  (operation.first, operation.second), operation.phase)]
            elif isinstance(operation, Reset):
                entries = [Switch(f"{operation.phase}_reset_{operation.steal}", "reset",
                                  (operation.steal, REFERENCE), operation.phase)]
            elif isinstance(operation, ShareAndMultiply):
                entries = [Switch(f"{operation.phase}_{operand}_{operation.steal}", "processing",
                                  (operand, operation.steal), operation.phase)
                           for operand in (operation.first, operation.second)]
            else:
                entries = []
            for switch in entries:
                found.setdefault((switch.name, switch.phase), switch)
        return list(found.values())

    def operand_pairs(self):
        """The two operands of every share and share-and-multiply, by stage, for common-centroid placement."""
        pairs = []
        for phase, operations in self.stages:
            stage = tuple((operation.first, operation.second) for operation in operations
                          if isinstance(operation, (Share, ShareAndMultiply)))
            if stage:
                pairs.append((phase, stage))
        return pairs

    # linear maps

    def nominal_capacitances(self, unit):
        """Capacitance of every capacitor in F for a unit capacitor C_u in F."""
        positive(unit=unit)
        return {name: capacitor.size * unit for name, capacitor in self.capacitors.items()}

    def input_map(self, capacitances=None, position=None):
        """Real map from the input halves (inputs) to every node voltage (nodes).

        capacitances in F by capacitor name, or None for the nominal sizes.
        The map is read after position operations, after all of them unless told.
        """
        values = self._values(capacitances)
        position = self._position(position)
        for step, _, mapping, _ in self._run(values):
            if step == position:
                return mapping.copy()

    def stage_matrices(self, capacitances=None):
        """Each stage as (phase, S, U), the node voltages after it being S v + U u.

        v holds the node voltages before the stage and u the input halves. The
        product of the stages is the graph's map, and with actual capacitances
        each S is S_i + E_i of the reference thesis, Appendix B.1.
        """
        values = self._values(capacitances)
        nodes, inputs = len(self.nodes), len(self.inputs)
        index = {node: number for number, node in enumerate(self.nodes)}
        matrices = []
        for phase, operations in self.stages:
            combined = numpy.hstack([numpy.eye(nodes), numpy.zeros((nodes, inputs))])
            for operation in operations:
                rows, local, injections = self._local(operation, values, index)
                combined[rows, :] = local @ combined[rows, :]
                for row, column, gain in injections:
                    combined[rows[row], nodes + column] += gain
            matrices.append((phase, combined[:, :nodes], combined[:, nodes:]))
        return matrices

    def widely_linear(self, capacitances=None, copy=1):
        """The complex map of one output copy, X = A x + B conj(x), over the samples x_n.

        The inputs are held as +x/2 and -x/2 on the two halves. B is zero for
        a transform drawn with the right wire maps.
        """
        values = self._values(capacitances)
        keys = sorted(index for index, label in self.outputs if label == copy)
        if not keys:
            raise ValueError(f"the graph reads no outputs of copy {copy!r}")
        samples = self.samples
        if samples == 0:
            raise ValueError("the graph samples nothing")
        index = {node: number for number, node in enumerate(self.nodes)}

        # halves of a pure differential input
        projection = numpy.zeros((4 * samples, 2 * samples))
        for sample in range(samples):
            projection[4 * sample:4 * sample + 4, 2 * sample] += (0.5, -0.5, 0.0, 0.0)
            projection[4 * sample:4 * sample + 4, 2 * sample + 1] += (0.0, 0.0, 0.5, -0.5)

        wanted = {self.outputs[(key, copy)].position for key in keys}
        maps = {step: mapping.copy() for step, _, mapping, _ in self._run(values) if step in wanted}
        direct = numpy.zeros((len(keys), samples), dtype=complex)
        conjugate = numpy.zeros((len(keys), samples), dtype=complex)
        for row, key in enumerate(keys):
            output = self.outputs[(key, copy)]
            mapping = maps[output.position] @ projection
            holder = output.holder
            real = mapping[index[holder.re_p]] - mapping[index[holder.re_n]]
            imaginary = mapping[index[holder.im_p]] - mapping[index[holder.im_n]]
            a, b = real[0::2], real[1::2]
            c, d = imaginary[0::2], imaginary[1::2]
            direct[row] = 0.5 * ((a + d) + 1j * (c - b))
            conjugate[row] = 0.5 * ((a - d) + 1j * (c + b))
        return WidelyLinearMap(tuple(keys), direct, conjugate)

    def linear_error(self, capacitances, copy=1):
        """The actual map F' for given capacitances and its difference dF from the ideal F.

        Reference thesis, Appendix B.1: F' = F + dF. Both maps are the exact
        products of their stages, not a first-order expansion.
        """
        actual = self.widely_linear(capacitances, copy)
        ideal = self.widely_linear(None, copy)
        difference = WidelyLinearMap(actual.indices, actual.direct - ideal.direct,
                                     actual.conjugate - ideal.conjugate)
        return actual, difference

    def spur_dbc(self, capacitances, index, start_phase, copy=1):
        """Largest off-index output over the on-index output, in dBc, for an on-bin complex tone.

        The tone is x_n = exp(j (2 pi index n / N + start_phase)), start_phase in radians.
        """
        finite(start_phase=start_phase)
        return _tone_spur(self.widely_linear(capacitances, copy), index, start_phase, self.samples, copy)

    # capacitance matrix

    def matrix_maps(self, nets, matrix):
        """Real maps from the input halves to the voltage of every net over a capacitance matrix, by position.

        matrix is the Maxwell capacitance matrix in F over nets, which must be
        exactly the graph's capacitors and bottom-plate nets, with ground at
        0 V. A bank is sampled in four events: its operands are driven from
        the input pins with its bottom nets at 0, the bottom nets float, the
        operands float, and the bottom nets are grounded again. Meanwhile the
        operands of banks still to be sampled track the same pins, and every
        other bottom net stays grounded. A stage of shares joins the two
        operands of every share with every bottom net grounded, then opens.
        A net that no event drives keeps its charge, so a floating net follows
        a coupled net that is driven. The maps are read after the sampling and
        after every stage of shares, keyed by the number of operations done.
        """
        nets = tuple(nets)
        matrix = self._checked_matrix(nets, matrix)
        index = {net: number for number, net in enumerate(nets)}
        inputs = len(self.inputs)
        samples = [operation for operation in self.operations if isinstance(operation, Sample)]
        grounded = {index[bottom]: numpy.zeros(inputs) for bottom in self._bottoms}

        def pins(bank, banks):
            found = {}
            for operation in samples:
                if operation.wire.sample in banks:
                    column = 4 * bank + WIRES.index(operation.wire.part + operation.wire.sign)
                    found[index[operation.capacitor]] = numpy.eye(inputs)[column]
            return found

        # sampling, bank by bank
        voltages = numpy.zeros((len(nets), inputs))
        banks = sorted({operation.wire.sample for operation in samples})
        for bank in banks:
            later = [other for other in banks if other > bank]
            own = {index[operation.bottom] for operation in samples if operation.wire.sample == bank}
            released = {net: row for net, row in grounded.items() if net not in own}
            for driven in ({**pins(bank, [bank] + later), **grounded},
                           {**pins(bank, [bank] + later), **released},
                           {**pins(bank, later), **released},
                           {**pins(bank, later), **grounded}):
                voltages = settle_charge(matrix, voltages, driven, names=nets)
        position = len(samples)
        maps = {position: voltages.copy()}

        # shares, stage by stage
        for _, operations in self.stages:
            if not isinstance(operations[0], Share):
                continue
            joined = [(index[operation.first], index[operation.second]) for operation in operations]
            voltages = settle_charge(matrix, voltages, grounded, joined, nets)
            voltages = settle_charge(matrix, voltages, grounded, names=nets)
            position += len(operations)
            maps[position] = voltages.copy()
        return maps

    def matrix_widely_linear(self, nets, matrix, copy=1):
        """The complex map of one output copy over a capacitance matrix, as widely_linear gives it for sizes."""
        nets = tuple(nets)
        maps = self.matrix_maps(nets, matrix)
        keys = sorted(index for index, label in self.outputs if label == copy)
        if not keys:
            raise ValueError(f"the graph reads no outputs of copy {copy!r}")
        index = {net: number for number, net in enumerate(nets)}
        rows = []
        for key in keys:
            output = self.outputs[(key, copy)]
            if output.position not in maps:
                raise ValueError(f"output {key} copy {copy} is read after {output.position} operations, which is "
                                 "not the end of the sampling or of a stage of shares")
            mapping, holder = maps[output.position], output.holder
            rows.append((mapping[index[holder.re_p]] - mapping[index[holder.re_n]],
                         mapping[index[holder.im_p]] - mapping[index[holder.im_n]]))
        return _complex_map(tuple(keys), rows)

    def matrix_spur_dbc(self, nets, matrix, index, start_phase, copy=1):
        """spur_dbc over a capacitance matrix, coupling between the nets included."""
        finite(start_phase=start_phase)
        return _tone_spur(self.matrix_widely_linear(nets, matrix, copy), index, start_phase, self.samples, copy)

    def _checked_matrix(self, nets, matrix):
        for name, capacitor in self.capacitors.items():
            if capacitor.kind != "operand":
                raise ValueError(f"the matrix model takes operand capacitors only, and {name} is a {capacitor.kind} "
                                 "capacitor")
        sampled = set()
        shared = False
        for operation in self.operations:
            if isinstance(operation, Share):
                shared = True
            elif not isinstance(operation, Sample):
                raise ValueError(f"{operation}: the matrix model takes samples and shares only")
            elif shared:
                raise ValueError(f"{operation}: the matrix model takes every sample before the first share")
            elif operation.capacitor in sampled:
                raise ValueError(f"{operation}: the matrix model takes one sample of each capacitor")
            else:
                sampled.add(operation.capacitor)
        for phase, operations in self.stages:
            if len({type(operation) for operation in operations}) > 1:
                raise ValueError(f"phase {phase} holds both samples and shares, which the matrix model does not take")
        if self.samples == 0:
            raise ValueError("the graph samples nothing")

        if len(set(nets)) != len(nets):
            raise ValueError("the matrix names a net twice")
        wanted = set(self.capacitors) | set(self._bottoms)
        missing = [net for net in (*self.capacitors, *self._bottoms) if net not in nets]
        unknown = [str(net) for net in nets if net not in wanted]
        if missing:
            raise ValueError(f"the matrix lacks nets {', '.join(missing)}")
        if unknown:
            raise ValueError(f"the matrix names nets the graph does not have: {', '.join(unknown)}")
        try:
            matrix = numpy.array(matrix, dtype=float)
        except (TypeError, ValueError):
            raise ValueError("the capacitance matrix must be numbers in F") from None
        if matrix.shape != (len(nets), len(nets)):
            raise ValueError(f"the matrix must be {len(nets)} x {len(nets)} for its nets, got {matrix.shape}")
        if not numpy.all(numpy.isfinite(matrix)):
            raise ValueError("the capacitance matrix holds a value that is not finite")
        if not numpy.allclose(matrix, matrix.T, rtol=0, atol=1e-9 * numpy.max(numpy.abs(matrix))):
            raise ValueError("the capacitance matrix is not symmetric")
        return matrix

    # noise

    def covariances(self, capacitances, temperature):
        """Covariance of every node (nodes) after every operation, as (operation, matrix) in V^2.

        Each operation maps the covariance through its settled result T and
        adds the noise N it leaves, Cov' = T Cov T^T + N: kT/C for a sample or
        a reset and the equilibrium of the shorted capacitors for a share or
        share-and-multiply (reference thesis, Table 5.1). Correlation between
        copies is carried, so copy averaging needs no special case (section
        6.4.1).
        """
        values = self._values(capacitances)
        positive(temperature=temperature)
        return [(operation, covariance.copy())
                for _, operation, _, covariance in self._run(values, temperature) if operation is not None]

    def noise(self, capacitances, temperature, readouts, position=None):
        """Variance in V^2 of a read-out, summed over its rows.

        Each row of readouts is {node: weight}, so {"a": 1, "b": -1} reads
        v(a) - v(b). The nodes are read after position operations, after all
        of them unless told.
        """
        values = self._values(capacitances)
        positive(temperature=temperature)
        position = self._position(position)
        weights = self._weights(readouts)
        for step, _, _, covariance in self._run(values, temperature):
            if step == position:
                return float(numpy.einsum("ri,ij,rj->", weights, covariance, weights))

    def noise_by_event(self, capacitances, temperature, readouts, position=None):
        """Each operation's noise carried to a read-out, as (operation, variance in V^2).

        The noise that an operation leaves on its nodes reaches the read-out
        through the operations after it (reference thesis, Eq. B.2), so the
        parts add up to noise().
        """
        values = self._values(capacitances)
        positive(temperature=temperature)
        position = self._position(position)
        weights = self._weights(readouts)
        index = {node: number for number, node in enumerate(self.nodes)}
        parts = []
        for operation in reversed(self.operations[:position]):
            rows, local, _ = self._local(operation, values, index)
            injected = self._injected(operation, values, rows, temperature)
            carried = weights[:, rows]
            parts.append((operation, float(numpy.einsum("ri,ij,rj->", carried, injected, carried))))
            weights[:, rows] = carried @ local
        return parts[::-1]

    def bin_readouts(self, index, copy=1):
        """Re and Im read-outs of one output copy, Re = v(re p) - v(re n), and its position."""
        if (index, copy) not in self.outputs:
            raise ValueError(f"the graph reads no output {index!r} copy {copy!r}")
        output = self.outputs[(index, copy)]
        holder = output.holder
        return [{holder.re_p: 1.0, holder.re_n: -1.0}, {holder.im_p: 1.0, holder.im_n: -1.0}], output.position

    def bin_noise(self, capacitances, temperature, index, copy=1):
        """Variance in V^2 of one output copy, Re and Im together."""
        readouts, position = self.bin_readouts(index, copy)
        return self.noise(capacitances, temperature, readouts, position)

    def bin_noise_by_event(self, capacitances, temperature, index, copy=1):
        """Each operation's part of bin_noise, as (operation, variance in V^2)."""
        readouts, position = self.bin_readouts(index, copy)
        return self.noise_by_event(capacitances, temperature, readouts, position)

    # engine

    def _values(self, capacitances):
        if capacitances is None:
            sizes = [capacitor.size for capacitor in self.capacitors.values()]
        else:
            try:
                names = set(capacitances)
            except TypeError:
                raise ValueError(f"capacitances must map capacitor names to F, got {capacitances!r}") from None
            missing = [name for name in self.capacitors if name not in names]
            unknown = sorted(str(name) for name in names - set(self.capacitors))
            if missing:
                raise ValueError(f"capacitances lack {', '.join(missing)}")
            if unknown:
                raise ValueError(f"capacitances name no capacitor of the graph: {', '.join(unknown)}")
            for name in self.capacitors:
                positive(**{name: capacitances[name]})
            sizes = [float(capacitances[name]) for name in self.capacitors]
        return numpy.array(sizes + [math.nan] * len(self._averages))

    def _position(self, position):
        if position is None:
            return len(self.operations)
        count("position", position, 0)
        if position > len(self.operations):
            raise ValueError(f"position must be at most {len(self.operations)}, got {position}")
        return position

    def _weights(self, readouts):
        index = {node: number for number, node in enumerate(self.nodes)}
        weights = numpy.zeros((len(readouts), len(index)))
        for row, readout in enumerate(readouts):
            for node, weight in readout.items():
                if node not in index:
                    raise ValueError(f"read-out names no node of the graph: {node!r}")
                finite(**{f"weight of {node}": weight})
                weights[row, index[node]] += weight
        return weights

    def _local(self, operation, values, index):
        """Nodes an operation writes, its matrix on them and its input gains (row, column, gain)."""
        if isinstance(operation, Sample):
            column = 4 * operation.wire.sample + WIRES.index(operation.wire.part + operation.wire.sign)
            return [index[operation.capacitor]], numpy.zeros((1, 1)), [(0, column, 1.0)]
        if isinstance(operation, Reset):
            return [index[operation.steal]], numpy.zeros((1, 1)), []
        if isinstance(operation, Average):
            rows = [index[operation.name], index[operation.first], index[operation.second]]
            return rows, numpy.array([[0.0, 0.5, 0.5], [0.0, 1.0, 0.0], [0.0, 0.0, 1.0]]), []
        names = (operation.first, operation.second)
        if isinstance(operation, ShareAndMultiply):
            names += (operation.steal,)
        rows = [index[name] for name in names]
        capacitances = [float(values[row]) for row in rows]

        # the settled voltage of unit voltage on one capacitor gives its weight
        weights = [charge_share(capacitances, [1.0 if other == number else 0.0 for other in range(len(rows))])
                   for number in range(len(rows))]
        return rows, numpy.tile(weights, (len(rows), 1)), []

    def _injected(self, operation, values, rows, temperature):
        if isinstance(operation, (Sample, Reset)):
            return numpy.array([[sampled_noise(float(values[rows[0]]), temperature)]])
        if isinstance(operation, Average):
            return numpy.zeros((3, 3))
        return share_noise_covariance([float(values[row]) for row in rows], temperature)

    def _run(self, values, temperature=None):
        """The map and covariance after every operation, as (position, operation, map, covariance).

        The arrays are updated in place, so a caller copies what it keeps.
        """
        index = {node: number for number, node in enumerate(self.nodes)}
        mapping = numpy.zeros((len(index), len(self.inputs)))
        covariance = numpy.zeros((len(index), len(index))) if temperature is not None else None
        yield 0, None, mapping, covariance
        for position, operation in enumerate(self.operations, 1):
            rows, local, injections = self._local(operation, values, index)
            mapping[rows, :] = local @ mapping[rows, :]
            for row, column, gain in injections:
                mapping[rows[row], column] += gain
            if covariance is not None:
                covariance[rows, :] = local @ covariance[rows, :]
                covariance[:, rows] = covariance[:, rows] @ local.T
                covariance[numpy.ix_(rows, rows)] += self._injected(operation, values, rows, temperature)
            yield position, operation, mapping, covariance


def settle_charge(matrix, voltages, driven, joined=(), names=None):
    """Net voltages after a switching event, over the Maxwell capacitance matrix of the nets in F.

    voltages holds a row for every net before the event, in any number of
    columns (a map from the inputs, say). driven maps net numbers to their
    new rows, and joined lists groups of net numbers that closed switches tie
    together. Every other net floats with its charge, and every group keeps
    its total charge. Ground is at 0 V. names, when given, names the nets
    in a failure.
    """
    matrix = numpy.asarray(matrix, dtype=float)
    voltages = numpy.asarray(voltages, dtype=float)
    size = len(matrix)
    nodes, taken = [], set(driven)
    for group in joined:
        group = sorted(set(group))
        if taken & set(group):
            raise ValueError(f"nets {_named(group, names)} are joined while driven or joined already")
        taken |= set(group)
        nodes.append(group)
    nodes += [[net] for net in range(size) if net not in taken]

    fixed = numpy.zeros_like(voltages)
    for net, row in driven.items():
        fixed[net] = row
    if not nodes:
        return fixed
    incidence = numpy.zeros((size, len(nodes)))
    for column, group in enumerate(nodes):
        incidence[group, column] = 1.0
    system = incidence.T @ matrix @ incidence
    for column, group in enumerate(nodes):
        if not system[column, column] > 0:
            raise ValueError(f"floating nets {_named(group, names)} have no capacitance to the rest, so their "
                             "voltage is not defined")
    charges = incidence.T @ (matrix @ voltages - matrix @ fixed)
    try:
        solved = numpy.linalg.solve(system, charges)
    except numpy.linalg.LinAlgError:
        raise ValueError("the floating nets' capacitance matrix is singular") from None
    return fixed + incidence @ solved


def _named(numbers, names):
    return ", ".join(str(number) if names is None else names[number] for number in numbers)


def _complex_map(indices, rows):
    """A WidelyLinearMap from the real Re and Im rows of each output over the input halves."""
    samples = len(rows[0][0]) // 4
    direct = numpy.zeros((len(rows), samples), dtype=complex)
    conjugate = numpy.zeros((len(rows), samples), dtype=complex)
    for row, (real, imaginary) in enumerate(rows):
        # gains on Re x_n and Im x_n, which are held as +-1/2 on the halves
        a, b = 0.5 * (real[0::4] - real[1::4]), 0.5 * (real[2::4] - real[3::4])
        c, d = 0.5 * (imaginary[0::4] - imaginary[1::4]), 0.5 * (imaginary[2::4] - imaginary[3::4])
        direct[row] = 0.5 * ((a + d) + 1j * (c - b))
        conjugate[row] = 0.5 * ((a - d) + 1j * (c + b))
    return WidelyLinearMap(tuple(indices), direct, conjugate)


def _tone_spur(actual, index, start_phase, samples, copy):
    if index not in actual.indices:
        raise ValueError(f"copy {copy!r} has no output {index!r}")
    tone = numpy.exp(1j * (2 * math.pi * index * numpy.arange(samples) / samples + start_phase))
    magnitudes = numpy.abs(actual.apply(tone))
    row = actual.indices.index(index)
    carrier = magnitudes[row]
    spur = max(magnitude for number, magnitude in enumerate(magnitudes) if number != row)
    if carrier == 0 and spur == 0:
        raise ValueError(f"the tone leaves nothing at any output of copy {copy!r}")
    if carrier == 0:
        return math.inf
    return 20 * math.log10(spur / carrier) if spur > 0 else -math.inf


class WireMap:
    """A view of one copy: each new slot (re p, re n, im p, im n) taken from an old slot.

    Negation and multiplication by -j or +j are wiring (reference thesis,
    section 6.2, Fig. 6.6 rows 3 and 4).
    """

    def __init__(self, name, mapping):
        self.name = name
        self.mapping = dict(mapping)
        if set(self.mapping) != set(SLOTS) or sorted(self.mapping.values()) != sorted(SLOTS):
            raise GraphError(f"wire map {name}: needs each of {', '.join(SLOTS)} exactly once on both sides, "
                             f"got {mapping!r}")

    def __call__(self, holder):
        return Holder(*(getattr(holder, self.mapping[slot]) for slot in SLOTS))

    def then(self, other):
        """This map followed by other."""
        return WireMap(f"{self.name} then {other.name}",
                       {slot: self.mapping[other.mapping[slot]] for slot in SLOTS})

    def __str__(self):
        return self.name


IDENTITY = WireMap("identity", {slot: slot for slot in SLOTS})
NEGATE = WireMap("negate", {"re_p": "re_n", "re_n": "re_p", "im_p": "im_n", "im_n": "im_p"})
# -j(b_r + j b_i) = b_i - j b_r
MINUS_J = WireMap("minus_j", {"re_p": "im_p", "re_n": "im_n", "im_p": "re_n", "im_n": "re_p"})
PLUS_J = WireMap("plus_j", {"re_p": "im_n", "re_n": "im_p", "im_p": "re_p", "im_n": "re_n"})


class Quantity:
    """A complex pseudo-differential quantity held by copies of four capacitors each."""

    def __init__(self, name, copies):
        self.name = name
        self.copies = tuple(copies)
        self.destroyed = {}

    def copy(self, number, wire_map=IDENTITY):
        if number not in range(1, len(self.copies) + 1):
            raise GraphError(f"{self.name}: no copy {number!r}, it has {len(self.copies)}")
        return View(self, number, wire_map)


@dataclass(frozen=True)
class View:
    """One copy of a quantity seen through a wire map."""

    quantity: Quantity
    number: int
    wire_map: WireMap = IDENTITY

    def mapped(self, wire_map):
        combined = wire_map if self.wire_map is IDENTITY else self.wire_map.then(wire_map)
        return View(self.quantity, self.number, combined)

    @property
    def holder(self):
        return self.wire_map(self.quantity.copies[self.number - 1])

    def __str__(self):
        plain = f"{self.quantity.name} copy {self.number}"
        return plain if self.wire_map is IDENTITY else f"{self.wire_map} {plain}"


class ComplexBuilder:
    """Complex butterflies on a FlowGraph, each emitted as four physical operations.

    Every result takes the output-copy wire swap of the reference thesis
    (section 6.4.3, Eq. 6.13): copy 1 holds the p capacitors of the first
    operand's side and the n capacitors of the second's, copy 2 the opposite.
    An operation destroys the operand copies it uses.
    """

    def __init__(self, graph):
        self.graph = graph
        self.quantities = {}

    def sample(self, name, sample, capacitors, bottoms, size, phase="sample", copies=2):
        """Sample x_n on copies of four capacitors named {capacitors}_{wire}{copy}.

        The copies of each wire share the bottom net {bottoms}_{wire}.
        """
        operation = f"{phase} sample {name}"
        self._new_quantity(operation, name)
        _checked(operation, lambda copies: count("copies", copies, 1), copies=copies)
        for wire in WIRES:
            for copy in range(1, copies + 1):
                capacitor = self.graph.capacitor(f"{capacitors}_{wire}{copy}", size)
                self.graph.sample(capacitor, Wire(sample, wire[0], wire[1]), f"{bottoms}_{wire}", phase)
        holders = [Holder(*(f"{capacitors}_{wire}{copy}" for wire in WIRES)) for copy in range(1, copies + 1)]
        return self._add(name, holders)

    def share(self, name, first, second, phase):
        """Butterfly share (first + second) / 2 of two views, Eq. 3.1 on every slot."""
        operation = f"{phase} butterfly {name} from {first} with {second}"
        a, b = self._claim(operation, name, first, second)
        for slot in SLOTS:
            self.graph.share(getattr(a, slot), getattr(b, slot), phase)
        return self._result(operation, name, first, second, a, b)

    def reset(self, steals, phase):
        """Reset the four stealing capacitors of a holder."""
        for steal in Holder(*steals):
            self.graph.reset(steal, phase)

    def share_and_multiply(self, name, first, second, steals, phase):
        """Butterfly share-and-multiply m (first + second) / 2, Eq. 3.5 on every slot, with one stealing capacitor a slot."""
        operation = f"{phase} butterfly {name} from {first} with {second}"
        try:
            steals = Holder(*steals)
        except TypeError:
            _fail(operation, f"needs four stealing capacitors, got {steals!r}")
        a, b = self._claim(operation, name, first, second)
        for slot in SLOTS:
            self.graph.share_and_multiply(getattr(a, slot), getattr(b, slot), getattr(steals, slot), phase)
        return self._result(operation, name, first, second, a, b)

    def output(self, index, quantity):
        """Read every copy of a quantity as output index, copies numbered from 1."""
        for number in range(1, len(quantity.copies) + 1):
            if number in quantity.destroyed:
                _fail(f"output {index} copy {number}",
                      f"{quantity.name} copy {number} was destroyed by {quantity.destroyed[number]}")
            self.graph.output(index, number, quantity.copies[number - 1])

    def _new_quantity(self, operation, name):
        if not isinstance(name, str) or not name:
            _fail(operation, f"a quantity needs a name, got {name!r}")
        if name in self.quantities:
            _fail(operation, f"quantity {name} already exists")

    def _claim(self, operation, name, first, second):
        self._new_quantity(operation, name)
        for view in (first, second):
            if not isinstance(view, View):
                _fail(operation, f"operands must be views of quantity copies, got {view!r}")
            if view.number in view.quantity.destroyed:
                _fail(operation, f"{view.quantity.name} copy {view.number} was destroyed by "
                                 f"{view.quantity.destroyed[view.number]}")
        if first.quantity is second.quantity and first.number == second.number:
            _fail(operation, f"{first.quantity.name} copy {first.number} cannot share with itself")
        return first.holder, second.holder

    def _result(self, operation, name, first, second, a, b):
        for view in (first, second):
            view.quantity.destroyed[view.number] = operation
        copies = [Holder(a.re_p, b.re_n, a.im_p, b.im_n), Holder(b.re_p, a.re_n, b.im_p, a.im_n)]
        return self._add(name, copies)

    def _add(self, name, holders):
        quantity = Quantity(name, holders)
        self.quantities[name] = quantity
        return quantity


def dft4(size=2.0, minus_j=MINUS_J):
    """The dft4 graph: X_k = (1/4) sum x_n W^(kn) in two stages of two-point shares.

    Sample n is taken on bank n, capacitors s{n}_{wire}{copy} of size units
    each with bottom nets bot{n}_{wire}. Stage 1 (phi1) forms
    a0 = (x0 + x2)/2, a1 = (x0 - x2)/2, b0 = (x1 + x3)/2 and b1 = (x1 - x3)/2,
    stage 2 (phi2) forms X0 = (a0 + b0)/2, X2 = (a0 - b0)/2,
    X1 = (a1 - j b1)/2 and X3 = (a1 + j b1)/2. minus_j is the wire map drawn
    for -j. X3 is drawn as a1 - (-j b1), the -j wiring followed by negation,
    which is the +j crossing when minus_j is right.
    """
    graph = FlowGraph()
    builder = ComplexBuilder(graph)
    x = [builder.sample(f"x{n}", n, f"s{n}", f"bot{n}", size) for n in range(4)]

    # stage 1
    a0 = builder.share("a0", x[0].copy(1), x[2].copy(1), "phi1")
    a1 = builder.share("a1", x[0].copy(2), x[2].copy(2, NEGATE), "phi1")
    b0 = builder.share("b0", x[1].copy(1), x[3].copy(1), "phi1")
    b1 = builder.share("b1", x[1].copy(2), x[3].copy(2, NEGATE), "phi1")

    # stage 2
    bins = {0: builder.share("X0", a0.copy(1), b0.copy(1), "phi2"),
            2: builder.share("X2", a0.copy(2), b0.copy(2, NEGATE), "phi2"),
            1: builder.share("X1", a1.copy(1), b1.copy(1, minus_j), "phi2"),
            3: builder.share("X3", a1.copy(2), b1.copy(2, minus_j.then(NEGATE)), "phi2")}

    for index in sorted(bins):
        builder.output(index, bins[index])
    return graph


def dft_deviations(graph, copy=1, tolerance=1e-12):
    """Bins whose ideal map departs from the exact DFT divided by N, as {bin: finding}.

    Both the direct gains against exp(-j 2 pi k n / N) / N and the conjugate
    gains against zero are held to tolerance. An empty result means the graph
    is the exact transform.
    """
    positive(tolerance=tolerance)
    ideal = graph.widely_linear(None, copy)
    samples = graph.samples
    if ideal.indices != tuple(range(samples)):
        raise ValueError(f"a DFT of {samples} samples reads bins 0 to {samples - 1}, "
                         f"copy {copy!r} reads {list(ideal.indices)}")
    exact = numpy.fft.fft(numpy.eye(samples), axis=0) / samples
    findings = {}
    for row, index in enumerate(ideal.indices):
        direct = float(numpy.max(numpy.abs(ideal.direct[row] - exact[row])))
        conjugate = float(numpy.max(numpy.abs(ideal.conjugate[row])))
        if direct > tolerance or conjugate > tolerance:
            findings[index] = (f"bin {index}: direct gain off by up to {direct:.3g}, "
                               f"conjugate gain up to {conjugate:.3g}")
    return findings

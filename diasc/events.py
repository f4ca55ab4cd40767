"""Noise of the switch openings of a charge-domain cell, event by event.

An event is a switch opening that isolates groups of nodes from every source
and freezes their charge. The covariance of the charges it freezes, given the
charges frozen before it, is

    K = kT (S_F C S_F^T - S_F C S_A^T (S_A C S_A^T)^-1 S_A C S_F^T)

where C is the capacitance matrix of the network held as it is just before the
event, S_F the indicator rows of the groups the event freezes and S_A those of
the groups frozen earlier. With g the gains of the frozen charges to the
output, the event's share of the output variance is g^T K g. The same figure
is 4kT Re(w^T Z w) integrated over frequency, by the fluctuation-dissipation
theorem, when the network before the event is driven at every node by the
current w = C_F^T g, C_F = S_F C. A bench measures both: Z at one frequency,
from which C and the conductance matrix G follow, and the weighted integral.
"""

import math
from dataclasses import dataclass

import numpy

from diasc.noise import BOLTZMANN

# the integral starts this factor under the event's lowest pole, which leaves
# out about 2 / (pi 300) = 0.2 % of that pole's variance
BAND_FACTOR = 300.0

# The kit's transistor models hold part of their capacitance behind the drain
# and source diffusion resistance (nrd and nrs), so far over the network's
# poles the weighted impedance levels off at a resistance instead of falling
# as 1/f^2; with nrd = nrs = 0 and no body network it falls. A sweep to 300
# times the highest pole read the sampler's release events 4 to 6 % high at
# tt, all of it above 1 THz, and a sweep to ten times read them up to 1.2 %
# high at ff. The sweep therefore stops at three times the highest pole, and
# the bench adds the tail above it as psd(stop) stop, which leaves out 1.4 %
# of the highest pole's own variance.
TAIL_FACTOR = 3.0

# A network of many nets has poles that the event's weights hardly reach,
# such as the inverter outputs of dft4's processing switches near 70 GHz, and
# a sweep to three times those reads the diffusion resistances' flat
# impedance (1.6 % high on a dft4 top-plate release at tt). The weighted band
# therefore sets aside the highest modes whose shares of kT g^T K g add up to
# no more than this.
NEGLECTED_SHARE = 1e-3

# a bias path on a floating node passes about 2 f_bias / (pi f_start) of that
# node's free variance into the band, 0.06 % at three decades
BIAS_DECADES = 3.0

# a node group whose time constant to every source exceeds 100 sample periods
# of dft4 holds its charge through the transform and counts as floating
FLOATING_TIME_CONSTANT = 1e-6

# two matrix frequencies a decade apart must give the same capacitance; a
# difference means a pole near them that the driven nodes don't hold, such as
# a device's internal node
FREQUENCY_AGREEMENT = 1e-3


class EventError(Exception):
    """A network or event that the method can't take."""


@dataclass(frozen=True)
class Network:
    """The small-signal network of one switch state: C in F and G in S over the named nodes."""
    state: str
    nodes: tuple
    capacitance: numpy.ndarray
    conductance: numpy.ndarray

    def poles(self):
        """Pole frequencies in Hz, from the generalized eigenvalues of (G, C), lowest first."""
        rates = numpy.linalg.eigvals(_inverse(self.capacitance, f"state {self.state}: C") @ self.conductance)
        return numpy.sort(numpy.abs(rates.real)) / (2 * math.pi)

    def floating_groups(self):
        """Node groups joined to each other by conductance and to no source, in node order."""
        size = len(self.nodes)
        capacitance = numpy.abs(numpy.diag(self.capacitance))
        # a conductance counts as open where its time constant with the smaller
        # of the two node capacitances exceeds FLOATING_TIME_CONSTANT
        symmetric = (self.conductance + self.conductance.T) / 2
        joined = numpy.abs(symmetric) * FLOATING_TIME_CONSTANT > numpy.minimum.outer(capacitance, capacitance)
        to_source = numpy.abs(symmetric.sum(axis=1)) * FLOATING_TIME_CONSTANT > capacitance
        parent = list(range(size))

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for first, second in zip(*numpy.nonzero(numpy.triu(joined, 1))):
            parent[root(int(first))] = root(int(second))
        grounded = {root(node) for node in range(size) if to_source[node]}
        groups = {}
        for node in range(size):
            groups.setdefault(root(node), []).append(self.nodes[node])
        return [tuple(group) for key, group in groups.items() if key not in grounded]


def network(state, nodes, impedance, frequency):
    """The network of one state from its impedance matrix at one frequency.

    impedance[i][j] is the voltage at node i for a unit current into node j.
    Every node that is not held by a source must be among the nodes, because
    Y = Z^-1 of a partial node set folds the missing nodes into frequency-
    dependent entries.
    """
    nodes = tuple(nodes)
    impedance = numpy.asarray(impedance, dtype=complex)
    if impedance.shape != (len(nodes), len(nodes)):
        raise EventError(f"state {state}: impedance matrix of shape {impedance.shape} for {len(nodes)} nodes")
    if not numpy.all(numpy.isfinite(impedance)):
        raise EventError(f"state {state}: the impedance matrix holds a value that is not finite")
    if not frequency > 0:
        raise EventError(f"state {state}: matrix frequency must be positive, got {frequency!r}")
    admittance = _inverse(impedance, f"state {state}: the impedance matrix")
    capacitance = admittance.imag / (2 * math.pi * frequency)
    for index, node in enumerate(nodes):
        if not capacitance[index, index] > 0:
            raise EventError(f"state {state}: node {node} has no capacitance "
                             f"({capacitance[index, index]:.3g} F)")
    return Network(state, nodes, capacitance, admittance.real)


def same_capacitance(first, second, agreement=FREQUENCY_AGREEMENT):
    """Raise EventError unless two measurements of one state give the same C within agreement."""
    scale = numpy.max(numpy.abs(numpy.diag(first.capacitance)))
    worst = numpy.max(numpy.abs(first.capacitance - second.capacitance)) / scale
    if not worst <= agreement:
        raise EventError(f"state {first.state}: the capacitance matrix moves by {worst:.2%} of the largest "
                         f"node between the two matrix frequencies, more than {agreement:.2%}")


def indicator(nodes, groups):
    """Rows of ones that pick each group's nodes."""
    rows = numpy.zeros((len(groups), len(nodes)))
    for row, group in enumerate(groups):
        for node in group:
            if node not in nodes:
                raise EventError(f"group {'+'.join(group)}: node {node!r} is not among {', '.join(nodes)}")
            rows[row, nodes.index(node)] = 1.0
    return rows


def _inverse(matrix, what):
    try:
        return numpy.linalg.inv(matrix)
    except numpy.linalg.LinAlgError:
        raise EventError(f"{what} is singular") from None


def conditional_gain(capacitance, frozen, earlier):
    """d E[Q_F | Q_A] / d Q_A = S_F C S_A^T (S_A C S_A^T)^-1, zero columns where nothing was frozen."""
    if len(earlier) == 0:
        return numpy.zeros((len(frozen), 0))
    inverse = _inverse(earlier @ capacitance @ earlier.T, "the capacitance of the groups frozen earlier")
    return frozen @ capacitance @ earlier.T @ inverse


def conditional_covariance(capacitance, frozen, earlier, kelvin):
    """K of the charges in C^2: the covariance of S_F Q given S_A Q, in equilibrium at kelvin."""
    covariance = frozen @ capacitance @ frozen.T
    if len(earlier):
        covariance = covariance - conditional_gain(capacitance, frozen, earlier) @ earlier @ capacitance @ frozen.T
    return BOLTZMANN * kelvin * (covariance + covariance.T) / 2


def hold_gain(hold, output):
    """d out / d Q of each floating group of the hold state, charges conserved on those groups.

    The nodes that a source holds through a conductance stay at their
    operating point, so each floating group sits at u = (S C S^T)^-1 Q.
    """
    groups = hold.floating_groups()
    carrying = [group for group in groups if output in group]
    if not carrying:
        raise EventError(f"state {hold.state}: the output {output} does not float in the hold, so no frozen "
                         f"charge reaches it")
    rows = indicator(hold.nodes, groups)
    potentials = _inverse(rows @ hold.capacitance @ rows.T, f"the capacitance of the floating groups of {hold.state}")
    return groups, potentials[groups.index(carrying[0])]


@dataclass(frozen=True)
class Event:
    """One switch opening and its share of the output variance."""
    number: int
    before: Network
    frozen: list
    earlier: list
    gain: numpy.ndarray
    covariance: numpy.ndarray
    kelvin: float

    @property
    def rows(self):
        return indicator(self.before.nodes, self.frozen)

    @property
    def variance(self):
        """kT g^T K g in V^2."""
        return float(self.gain @ self.covariance @ self.gain)

    @property
    def weights(self):
        """w = C_F^T g over the nodes of the state before the event."""
        return dict(zip(self.before.nodes, (self.rows @ self.before.capacitance).T @ self.gain))

    def modes(self):
        """(pole in Hz, share of the variance in V^2) of every mode of the state before the event, lowest first.

        The modes are those of the symmetric parts of C and G, and the shares
        of all of them add up to kT w^T C^-1 w, the floating groups' included.
        """
        capacitance = (self.before.capacitance + self.before.capacitance.T) / 2
        conductance = (self.before.conductance + self.before.conductance.T) / 2
        try:
            lower = numpy.linalg.cholesky(capacitance)
        except numpy.linalg.LinAlgError:
            raise EventError(f"event {self.number}: the capacitance matrix of state {self.before.state} is not "
                             f"positive definite") from None
        inverse = numpy.linalg.inv(lower)
        rates, vectors = numpy.linalg.eigh(inverse @ conductance @ inverse.T)
        shapes = inverse.T @ vectors
        weights = numpy.array([self.weights[node] for node in self.before.nodes])
        shares = BOLTZMANN * self.kelvin * (shapes.T @ weights) ** 2
        order = numpy.argsort(numpy.abs(rates))
        return numpy.abs(rates[order]) / (2 * math.pi), shares[order]

    def band(self, weighted=False):
        """(start, stop) in Hz around the poles of the state before the event, floating groups left out.

        A floating group keeps one pole near zero, set by the bench's bias path
        and the leakage of the open switches, and that pole must lie
        BIAS_DECADES under the start. Weighted, the stop follows the highest
        mode left once the highest ones whose shares add up to NEGLECTED_SHARE
        of the variance are set aside.
        """
        poles = self.before.poles()
        floating = len(self.earlier)
        if len(poles) <= floating:
            raise EventError(f"event {self.number}: state {self.before.state} has no pole besides its "
                             f"floating groups")
        start = poles[floating] / BAND_FACTOR
        stop = poles[-1] * TAIL_FACTOR
        if weighted:
            frequencies, shares = self.modes()
            frequencies, shares = frequencies[floating:], shares[floating:]
            above = numpy.cumsum(shares[::-1])[::-1]
            kept = [index for index in range(len(shares)) if above[index] > NEGLECTED_SHARE * above[0]]
            if not kept:
                raise EventError(f"event {self.number}: its weights reach no mode of state {self.before.state} "
                                 f"besides the floating groups")
            stop = frequencies[kept[-1]] * TAIL_FACTOR
        if floating and poles[floating - 1] > start / 10 ** BIAS_DECADES:
            raise EventError(f"event {self.number}: the pole of a floating group, {poles[floating - 1]:.3g} Hz, "
                             f"lies less than {BIAS_DECADES:g} decades under the band's start at {start:.3g} Hz")
        return start, stop


def release_events(states, hold, output, kelvin):
    """The events between successive states and their gains to the output in the hold.

    states runs from the state before the first opening to the state after the
    last one. The groups an event freezes are those that float after it and not
    before it.
    """
    if len(states) < 2:
        raise EventError("events need at least the states before and after one opening")
    nodes = states[0].nodes
    for state in (*states, hold):
        if state.nodes != nodes:
            raise EventError(f"state {state.state} has nodes {', '.join(state.nodes)}, "
                             f"state {states[0].state} has {', '.join(nodes)}")
    if not kelvin > 0:
        raise EventError(f"temperature must be positive, got {kelvin!r} K")

    frozen_before = []
    openings = []
    for number, (before, after) in enumerate(zip(states, states[1:]), 1):
        floating_before = before.floating_groups()
        if set(floating_before) != set(frozen_before):
            stray = sorted(set(floating_before) - set(frozen_before))
            lost = sorted(set(frozen_before) - set(floating_before))
            what = (f"{'+'.join(stray[0])} floats before any opening freezes it" if stray
                    else f"{'+'.join(lost[0])}, frozen earlier, is joined to a source again")
            raise EventError(f"state {before.state}: {what}")
        frozen = [group for group in after.floating_groups() if group not in floating_before]
        if not frozen:
            raise EventError(f"event {number} ({before.state} to {after.state}) freezes no node group: "
                             f"the switch that opens does not conduct before it")
        for group in frozen:
            overlap = [earlier for earlier in frozen_before if set(earlier) & set(group)]
            if overlap:
                raise EventError(f"event {number}: group {'+'.join(group)} takes in {'+'.join(overlap[0])}, "
                                 f"frozen earlier")
        openings.append((number, before, frozen, list(frozen_before)))
        frozen_before = frozen_before + frozen

    hold_groups, hold_gains = hold_gain(hold, output)
    direct = {}
    for group in frozen_before:
        inside = [index for index, held in enumerate(hold_groups) if set(group) <= set(held)]
        direct[group] = hold_gains[inside[0]] if inside else 0.0
    for index, held in enumerate(hold_groups):
        covered = {node for group in frozen_before if set(group) <= set(held) for node in group}
        if covered != set(held):
            raise EventError(f"state {hold.state}: floating group {'+'.join(held)} is not made of frozen groups")

    # back-substitution from the last event: each earlier charge reaches the
    # output directly and through the mean it sets on every later one
    gains = {}
    for number, before, frozen, earlier in reversed(openings):
        gains[number] = numpy.array([direct[group] for group in frozen], dtype=float)
    for number, before, frozen, earlier in reversed(openings):
        if not earlier:
            continue
        rows = indicator(nodes, frozen)
        mean = conditional_gain(before.capacitance, rows, indicator(nodes, earlier))
        passed = gains[number] @ mean
        for earlier_number, _, earlier_frozen, _ in openings:
            if earlier_number >= number:
                continue
            for position, group in enumerate(earlier_frozen):
                gains[earlier_number][position] += passed[earlier.index(group)]

    events = []
    for number, before, frozen, earlier in openings:
        rows = indicator(nodes, frozen)
        covariance = conditional_covariance(before.capacitance, rows, indicator(nodes, earlier), kelvin)
        events.append(Event(number, before, frozen, earlier, gains[number], covariance, kelvin))
    return events


@dataclass(frozen=True)
class Opening:
    """One switch opening of a sequence: the network held as it is just before it and the groups it freezes.

    The frozen groups are those that float after the opening and not before.
    """
    name: str
    before: Network
    frozen: tuple


def readout_gain(hold, readout):
    """The floating groups of the hold and d out / d Q of each, for out = sum of weight v(node).

    readout maps nodes to weights, so {"p": 1, "n": -1} reads v(p) - v(n).
    """
    groups = hold.floating_groups()
    weights = numpy.zeros(len(groups))
    for node, weight in readout.items():
        carrying = [index for index, group in enumerate(groups) if node in group]
        if not carrying:
            raise EventError(f"state {hold.state}: the read-out node {node} does not float in the hold, so no "
                             f"frozen charge reaches it")
        weights[carrying[0]] += weight
    if not groups:
        return groups, weights
    rows = indicator(hold.nodes, groups)
    potentials = _inverse(rows @ hold.capacitance @ rows.T, f"the capacitance of the floating groups of {hold.state}")
    return groups, weights @ potentials


def _parts(state, group, held):
    """The held charges that make up a floating group, as (key, group) entries that cover it exactly."""
    parts = [entry for entry in held if set(entry[1]) <= set(group)]
    covered = {node for _, part in parts for node in part}
    if covered != set(group):
        raise EventError(f"state {state}: {'+'.join(group)} floats, and no opening froze "
                         f"{', '.join(sorted(set(group) - covered))} inside it")
    return parts


def sequence_events(openings, hold, readout, kelvin):
    """The events of a switching sequence and their gains to a read-out of the hold.

    Between two openings a group may be joined to a source again (its charge
    is then lost) or joined to other floating groups (their charges add), and
    an opening may split a floating group. Each event is conditioned on the
    charges of every group that floats just before it, and each frozen charge
    reaches the read-out directly and through the mean it sets on every later
    opening.
    """
    openings = list(openings)
    if not openings:
        raise EventError("a sequence needs at least one opening")
    nodes = openings[0].before.nodes
    for state in (*(opening.before for opening in openings), hold):
        if state.nodes != nodes:
            raise EventError(f"state {state.state} has nodes {', '.join(state.nodes)}, "
                             f"state {openings[0].before.state} has {', '.join(nodes)}")
    if not kelvin > 0:
        raise EventError(f"temperature must be positive, got {kelvin!r} K")

    # held charges as ((event, position), group), the latest frozen on each node
    held = []
    records = []
    for number, opening in enumerate(openings, 1):
        before = opening.before
        floating = before.floating_groups()
        parts = [_parts(before.state, group, held) for group in floating]
        held = [entry for found in parts for entry in found]
        frozen = [tuple(group) for group in opening.frozen]
        if not frozen:
            raise EventError(f"event {number} ({opening.name}) freezes no node group: the switch that opens "
                             f"does not conduct before it")
        for group in frozen:
            indicator(nodes, [group])
            if group in floating:
                raise EventError(f"event {number} ({opening.name}): group {'+'.join(group)} floats already "
                                 f"before it")
            inside = [earlier for earlier in floating if set(earlier) & set(group)]
            if inside and not set(group) <= set(inside[0]):
                raise EventError(f"event {number} ({opening.name}): group {'+'.join(group)} takes in part of "
                                 f"{'+'.join(inside[0])}, which floats before it")
        new = {node for group in frozen for node in group}
        split = [part for _, part in held if set(part) & new]
        for part in split:
            if not set(part) <= new:
                raise EventError(f"event {number} ({opening.name}): {'+'.join(part)} is split, and only "
                                 f"{'+'.join(sorted(set(part) & new))} of it is frozen again")
        records.append((number, opening, frozen, floating, parts))
        held = [entry for entry in held if not set(entry[1]) & new]
        held += [((number, position), group) for position, group in enumerate(frozen)]

    gains = {}
    hold_groups, hold_gains = readout_gain(hold, readout)
    for group, gain in zip(hold_groups, hold_gains):
        for key, _ in _parts(hold.state, group, held):
            gains[key] = gain

    # back-substitution from the last event
    found = {}
    for number, opening, frozen, floating, parts in reversed(records):
        gain = numpy.array([gains.get((number, position), 0.0) for position in range(len(frozen))])
        found[number] = gain
        if not floating:
            continue
        before = opening.before
        mean = conditional_gain(before.capacitance, indicator(nodes, frozen), indicator(nodes, floating))
        passed = gain @ mean
        for column, constituents in enumerate(parts):
            for key, _ in constituents:
                gains[key] = gains.get(key, 0.0) + passed[column]

    result = []
    for number, opening, frozen, floating, parts in records:
        before = opening.before
        covariance = conditional_covariance(before.capacitance, indicator(nodes, frozen),
                                            indicator(nodes, floating), kelvin)
        result.append(Event(number, before, frozen, floating, found[number], covariance, kelvin))
    return result

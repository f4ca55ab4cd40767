"""Incomplete settling of charge-domain operations, after the reference thesis, sections 4.5, 4.6 and 6.4.3.

Times are in s, resistances in ohm and voltages in V. The closed forms hold for
a fixed switch resistance. The iterative forms take the resistance as a
function of the two terminal voltages of a switch, resistance(v_1, v_2), such
as a transmission gate read from the switch tables, and step a fixed number of
times through the phase. The direct solutions integrate Eq. 3.2 and 3.6 with
SciPy and serve as the second computation for the iterative forms.
"""

import math

import numpy
from scipy.integrate import solve_ivp

from diasc.validate import count, finite, positive, within


def time_constants_needed(error):
    """Time constants n that leave a full-scale step with the error e^-n of full scale (section 4.5)."""
    within("error", error, 0.0, 1.0, closed=(False, False))
    return -math.log(error)


def settling_error(v_a, v_b, v_fs):
    """Error of a share as a fraction of V_FS: half the inter-copy difference of one half circuit.

    Read before the wire swap, this is the distance of each copy from the value
    that complete settling would give (Eq. 4.19).
    """
    finite(v_a=v_a, v_b=v_b)
    positive(v_fs=v_fs)
    return abs(v_a - v_b) / (2 * v_fs)


def share_time_constant(resistance, capacitance):
    """Difference time constant of a two-point share, tau_d = R C / 2 (section 4.5.1)."""
    positive(resistance=resistance, capacitance=capacitance)
    return resistance * capacitance / 2


def share_settling(v_a0, v_b0, t, tau):
    """Both operands of a two-point share at time t, Eq. 4.19."""
    finite(v_a0=v_a0, v_b0=v_b0)
    _time(t)
    positive(tau=tau)
    mean = 0.5 * (v_a0 + v_b0)
    error = 0.5 * (v_a0 - v_b0) * math.exp(-t / tau)
    return mean + error, mean - error


def weighted_share_settling(c_a, v_a0, c_b, v_b0, t, resistance):
    """Both operands of a share of unequal capacitors at time t, Eq. 4.20.

    The weight is w = C_a / (C_a + C_b) and the time constant R C_a C_b / (C_a + C_b).
    """
    positive(c_a=c_a, c_b=c_b, resistance=resistance)
    finite(v_a0=v_a0, v_b0=v_b0)
    _time(t)
    weight = c_a / (c_a + c_b)
    tau = resistance * c_a * c_b / (c_a + c_b)
    settled = weight * v_a0 + (1 - weight) * v_b0
    decay = (v_a0 - v_b0) * math.exp(-t / tau)
    return settled + (1 - weight) * decay, settled - weight * decay


def multiply_settling(v_a0, v_s0, t, m, tau):
    """Operand and stealing capacitor of a one-point multiply at time t, Eq. 4.21.

    tau is R C C_s / (C + C_s).
    """
    finite(v_a0=v_a0, v_s0=v_s0)
    _time(t)
    within("m", m, 0.0, 1.0, closed=(False, False))
    positive(tau=tau)
    decay = math.exp(-t / tau)
    v_a = v_a0 * m * (1 + (1 - m) / m * decay) + v_s0 * (1 - m) * (1 - decay)
    v_s = v_a0 * m * (1 - decay) + v_s0 * (1 - m) * (1 + m / (1 - m) * decay)
    return v_a, v_s


def share_and_multiply_time_constants(resistance, capacitance, m):
    """Sum and difference time constants of a two-switch share-and-multiply, Eq. 4.23.

    Returns tau_s = R C (1 - m) and tau_d = R C.
    """
    positive(resistance=resistance, capacitance=capacitance)
    within("m", m, 0.0, 1.0, closed=(False, False))
    return resistance * capacitance * (1 - m), resistance * capacitance


def share_and_multiply_settling(v_a0, v_b0, t, m, tau_sum, tau_difference):
    """Both operands of a two-point share-and-multiply at time t, Eq. 4.22.

    Voltages are taken against the value the stealing capacitor is reset to.
    """
    finite(v_a0=v_a0, v_b0=v_b0)
    _time(t)
    within("m", m, 0.0, 1.0, closed=(False, False))
    positive(tau_sum=tau_sum, tau_difference=tau_difference)
    scaled = 0.5 * (v_a0 + v_b0) * m * (1 + (1 - m) / m * math.exp(-t / tau_sum))
    error = 0.5 * (v_a0 - v_b0) * math.exp(-t / tau_difference)
    return scaled + error, scaled - error


def copy_error(v_a0, v_b0, t, tau_plus, tau_minus, swapped=False):
    """Inter-copy error of a pseudo-differential share, Eq. 6.11, or with the wire swap, Eq. 6.14.

    v_a0 and v_b0 are the + operands against V_CM, the - operands being their
    negatives. Without the swap the two halves' errors add (eps_d); the swap
    of Eq. 6.13 pairs a+ with b- and b+ with a-, so they subtract (eps_d,RCX).
    """
    finite(v_a0=v_a0, v_b0=v_b0)
    _time(t)
    positive(tau_plus=tau_plus, tau_minus=tau_minus)
    plus, minus = math.exp(-t / tau_plus), math.exp(-t / tau_minus)
    return 0.5 * (v_a0 - v_b0) * (plus - minus if swapped else plus + minus)


def swap_ratio(t, tau_plus, tau_minus):
    """eps_d,RCX / eps_d = tanh(t (tau+ - tau-) / (2 tau+ tau-)), Eq. 6.15; its magnitude is below 1."""
    _time(t)
    positive(tau_plus=tau_plus, tau_minus=tau_minus)
    return math.tanh(t * (tau_plus - tau_minus) / (2 * tau_plus * tau_minus))


def swapped_copies(v_a_plus, v_a_minus, v_b_plus, v_b_minus):
    """Differential copies after the output-copy wire swap, (a+ - b-, b+ - a-), Eq. 6.13."""
    finite(v_a_plus=v_a_plus, v_a_minus=v_a_minus, v_b_plus=v_b_plus, v_b_minus=v_b_minus)
    return v_a_plus - v_b_minus, v_b_plus - v_a_minus


def iterative_share(v_a0, v_b0, duration, resistance, capacitance, steps=400):
    """Two-point share with voltage-dependent switch resistance, Eq. 4.30.

    Each step applies Eq. 4.19 over duration/steps with tau_d = R(V_a, V_b) C/2
    held at the value of the step's start.
    """
    dt = _steps(duration, steps)
    positive(capacitance=capacitance)
    v_a, v_b = float(v_a0), float(v_b0)
    for _ in range(steps):
        tau = _resistance(resistance, v_a, v_b) * capacitance / 2
        mean = 0.5 * (v_a + v_b)
        half = 0.5 * (v_a - v_b) * math.exp(-dt / tau)
        v_a, v_b = mean + half, mean - half
    return v_a, v_b


def iterative_share_and_multiply(v_a0, v_b0, v_s0, duration, resistance, capacitance, c_steal, steps=400):
    """Two-switch share-and-multiply with voltage-dependent switch resistance, Eq. 4.31 and 4.32.

    Each step holds R_1 = R(V_a, V_s) and R_2 = R(V_b, V_s) and applies the
    exponential solution of the network they make, whose two time constants
    are tau_s and tau_d of Eq. 4.31 and reduce to Eq. 4.23 when R_1 = R_2.
    The step keeps the total charge, whereas Eq. 4.32 as printed scales the
    operands' mean by m on every step, which holds only for a stealing
    capacitor at zero and so only for the first step.
    """
    dt = _steps(duration, steps)
    positive(capacitance=capacitance, c_steal=c_steal)
    finite(v_s0=v_s0)
    state = numpy.array([v_a0, v_b0, v_s0], dtype=float)
    for _ in range(steps):
        g_1 = 1 / _resistance(resistance, state[0], state[2])
        g_2 = 1 / _resistance(resistance, state[1], state[2])
        state = _network_step(state, g_1, g_2, capacitance, c_steal, dt)
    return tuple(float(v) for v in state)


def iterative_tracking(v_0, v_in, duration, resistance, capacitance, steps=400):
    """A capacitor tracking a fixed input through a switch of resistance R(V_in, V), one RC step at a time.

    This is the tracking of a sampler from the opposite full scale, the
    single-capacitor case of Eq. 4.30.
    """
    dt = _steps(duration, steps)
    positive(capacitance=capacitance)
    finite(v_0=v_0, v_in=v_in)
    v = float(v_0)
    for _ in range(steps):
        tau = _resistance(resistance, v_in, v) * capacitance
        v = v_in + (v - v_in) * math.exp(-dt / tau)
    return v


def effective_time_constants(v_a0, v_b0, v_a, v_b, t, m=1.0):
    """Effective sum and difference time constants at time t, Eq. 4.34.

    Voltages are taken against the stealing capacitor's reset value. For a
    share (m = 1) the sum time constant does not exist and is returned as None.
    """
    finite(v_a0=v_a0, v_b0=v_b0, v_a=v_a, v_b=v_b)
    positive(t=t)
    within("m", m, 0.0, 1.0, closed=(False, True))
    difference = (v_a - v_b) / (v_a0 - v_b0) if v_a0 != v_b0 else float("nan")
    if not 0 < difference < 1:
        raise ValueError(f"the difference of the operands must decay without changing sign, ratio {difference!r}")
    tau_difference = -t / math.log(difference)
    if m == 1.0:
        return None, tau_difference
    total0 = v_a0 + v_b0
    ratio = ((v_a + v_b) - m * total0) / ((1 - m) * total0) if total0 else float("nan")
    if not 0 < ratio < 1:
        raise ValueError(f"the sum of the operands must decay towards m times its start, ratio {ratio!r}")
    return -t / math.log(ratio), tau_difference


def solve_share(v_a0, v_b0, duration, resistance, c_a, c_b):
    """Direct numerical solution of Eq. 3.2 with R(V_a, V_b), for checking the iterative forms."""
    positive(c_a=c_a, c_b=c_b)
    finite(v_a0=v_a0, v_b0=v_b0)
    _time(duration)

    def slope(_, state):
        current = (state[1] - state[0]) / _resistance(resistance, state[0], state[1])
        return [current / c_a, -current / c_b]

    return _solve(slope, [v_a0, v_b0], duration)


def solve_share_and_multiply(v_a0, v_b0, v_s0, duration, resistance, capacitance, c_steal):
    """Direct numerical solution of Eq. 3.6 with R_1 = R(V_a, V_s) and R_2 = R(V_b, V_s)."""
    positive(capacitance=capacitance, c_steal=c_steal)
    finite(v_a0=v_a0, v_b0=v_b0, v_s0=v_s0)
    _time(duration)

    def slope(_, state):
        v_a, v_b, v_s = state
        i_1 = (v_s - v_a) / _resistance(resistance, v_a, v_s)
        i_2 = (v_s - v_b) / _resistance(resistance, v_b, v_s)
        return [i_1 / capacitance, i_2 / capacitance, -(i_1 + i_2) / c_steal]

    return _solve(slope, [v_a0, v_b0, v_s0], duration)


def solve_tracking(v_0, v_in, duration, resistance, capacitance):
    """Direct numerical solution of a capacitor tracking a fixed input through R(V_in, V)."""
    positive(capacitance=capacitance)
    finite(v_0=v_0, v_in=v_in)
    _time(duration)

    def slope(_, state):
        return [(v_in - state[0]) / (_resistance(resistance, v_in, state[0]) * capacitance)]

    return _solve(slope, [v_0], duration)[0]


def _time(t):
    finite(t=t)
    if t < 0:
        raise ValueError(f"time must not be negative, got {t!r}")


def _steps(duration, steps):
    positive(duration=duration)
    count("steps", steps)
    return duration / steps


def _resistance(resistance, v_1, v_2):
    value = float(resistance(v_1, v_2))
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"switch resistance at {v_1:.4g} V and {v_2:.4g} V is {value!r}, not a positive number")
    return value


def _network_step(state, g_1, g_2, capacitance, c_steal, dt):
    """Exact step of Eq. 3.6 over dt with both conductances held."""
    matrix = numpy.array([
        [-g_1 / capacitance, 0.0, g_1 / capacitance],
        [0.0, -g_2 / capacitance, g_2 / capacitance],
        [g_1 / c_steal, g_2 / c_steal, -(g_1 + g_2) / c_steal],
    ])
    rates, vectors = numpy.linalg.eig(matrix)
    weights = numpy.linalg.solve(vectors, state)
    return numpy.real(vectors @ (weights * numpy.exp(rates * dt)))


def _solve(slope, start, duration):
    # a stiff-safe method with tight tolerances, so the check does not depend on the step
    result = solve_ivp(slope, (0.0, duration), start, method="LSODA", rtol=1e-10, atol=1e-12)
    if not result.success:
        raise RuntimeError(f"the settling equations could not be solved: {result.message}")
    return tuple(float(v) for v in result.y[:, -1])


def uniform_interpolation(low, high, values):
    """f(v), linear between values taken at evenly spaced voltages from low to high, held flat outside.

    Plain floats, because numpy's interp on one value at a time is what a
    step-by-step settling loop would spend its time in.
    """
    values = [float(value) for value in values]
    if len(values) < 2 or high < low:
        raise ValueError("an interpolation needs two values or more over a range that does not run backwards")
    if high == low:
        return lambda v: values[0]
    step = (high - low) / (len(values) - 1)
    last = len(values) - 2

    def interpolated(v):
        position = (v - low) / step
        index = min(max(int(position), 0), last)
        fraction = min(max(position - index, 0.0), 1.0)
        return values[index] + (values[index + 1] - values[index]) * fraction
    return interpolated

# =============================================================================
# loop.py: charge-pump loop model, continuous and sampled
# =============================================================================

import math
import numbers
from dataclasses import dataclass

import numpy as np


# -----------------------------------------------------------------------------
# Loop parameters
# -----------------------------------------------------------------------------

def _real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


@dataclass(frozen=True)
class Loop:
    """Loop values: kvco in Hz/V of differential tune, icp in A, one side's filter."""

    kvco: float
    n:    int
    icp:  float
    r:    float
    c1:   float
    c2:   float
    fref: float

    def __post_init__(self):
        for name in ("kvco", "icp", "r", "c1", "c2", "fref"):
            value = getattr(self, name)
            if not _real(value) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"loop parameter {name} must be a positive number, not {value!r}")
        if not isinstance(self.n, numbers.Integral) or isinstance(self.n, bool) or self.n < 1:
            raise ValueError(f"division ratio must be a positive integer, not {self.n!r}")

    @property
    def tref(self):
        return 1.0 / self.fref

    def scaled(self, res_scale=1.0, cap_scale=1.0, **values):
        """The same loop with the passives spread and any value replaced."""
        fields = dict(kvco=self.kvco, n=self.n, icp=self.icp, r=self.r * res_scale,
                      c1=self.c1 * cap_scale, c2=self.c2 * cap_scale, fref=self.fref)
        fields.update(values)
        return Loop(**fields)


FIRST_CUT = Loop(kvco=1.3e9, n=16, icp=44.8e-6, r=9e3, c1=8.5e-12, c2=0.35e-12, fref=250e6)


# -----------------------------------------------------------------------------
# Continuous loop gain
# -----------------------------------------------------------------------------

def filter_impedance(loop, s):
    """Z(s) = (R + 1/(s C1)) || 1/(s C2), one side of the filter."""
    series = loop.r + 1.0 / (s * loop.c1)
    return 1.0 / (s * loop.c2 + 1.0 / series)


def loop_gain(loop, frequency):
    """L(s) = 2 Icp Z(s) Kvco / (N s) exp(-s Tref/2) at frequency in Hz."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 2 * loop.icp * filter_impedance(loop, s) * loop.kvco / (loop.n * s) * np.exp(-s * loop.tref / 2)


def loop_phase_deg(loop, frequency):
    """Phase of L without wrapping: integrator, filter and sampling delay."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    filter_phase = np.angle(filter_impedance(loop, s))
    delay_phase = -np.imag(s) * loop.tref / 2
    return np.degrees(filter_phase + delay_phase) - 90.0


def _bisect(function, low, high, iterations=100):
    """Root of function between low and high, on a log frequency axis."""
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ValueError(f"no crossing between {low:g} and {high:g} Hz")
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if f_middle == 0:
            return middle
        if f_low * f_middle < 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return math.sqrt(low * high)


def crossover_hz(loop):
    """Unity-gain frequency of |L|, searched below half the reference."""
    grid = np.logspace(3, math.log10(loop.fref / 2), 400)
    above = np.abs(loop_gain(loop, grid)) >= 1.0
    if above.all() or not above[0]:
        raise ValueError("loop gain does not cross unity below half the reference")
    last = int(np.flatnonzero(above)[-1])
    return _bisect(lambda f: abs(loop_gain(loop, f)) - 1.0, grid[last], grid[last + 1])


def phase_margin_deg(loop):
    """180 degrees plus the phase of L at crossover, sampling delay included."""
    return 180.0 + float(loop_phase_deg(loop, crossover_hz(loop)))


def closed_loop_3db_hz(loop):
    """Highest frequency up to half the reference where |L/(1+L)| falls to -3 dB."""
    def closed(f):
        gain = loop_gain(loop, f)
        return abs(gain / (1 + gain))

    grid = np.logspace(math.log10(crossover_hz(loop)) - 1, math.log10(loop.fref / 2), 800)
    above = np.array([closed(f) for f in grid]) >= 1 / math.sqrt(2)
    if not above.any() or above[-1]:
        raise ValueError("closed-loop gain has no -3 dB point below half the reference")
    last = int(np.flatnonzero(above)[-1])
    return _bisect(lambda f: closed(f) - 1 / math.sqrt(2), grid[last], grid[last + 1])


# -----------------------------------------------------------------------------
# Sampled lock run
# -----------------------------------------------------------------------------
# State z = [v_c1, v_c2, d, x] holds the differential filter voltages, the
# divided clock's delay d behind the reference grid, so that the fb edge of
# cycle k falls where t - d(t) = k Tref, and a tune-equivalent drift x of the
# free-running ring that decays with its own time constant.  The pump drives
# both sides, so the differential filter sees 2 Icp through one side's
# impedance.

def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class SampledLoop:
    """Exact piecewise solution of the charge-pump loop between PFD events."""

    def __init__(self, loop, drift_tau=math.inf):
        self.loop = loop
        r, c1, c2 = loop.r, loop.c1, loop.c2
        gain = loop.kvco / (loop.n * loop.fref)
        self.a = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0, 0.0],
                           [1 / (r * c2), -1 / (r * c2), 0.0, 0.0],
                           [0.0, -gain, 0.0, -gain],
                           [0.0, 0.0, 0.0, -1 / drift_tau]])
        self.b = np.array([0.0, 2 * loop.icp / c2, 0.0, 0.0])

    def propagate(self, state, duration, pump):
        """State after duration seconds (negative runs back) with the pump at +1 (UP), -1 (DN) or 0."""
        if duration == 0:
            return state
        augmented = np.zeros((5, 5))
        augmented[:4, :4] = self.a
        augmented[:4, 4] = self.b * pump
        step = _expm(augmented * duration)
        return step[:4, :4] @ state + step[:4, 4]

    def edge_after(self, state, pump):
        """Time from a reference edge to the fb edge (where d equals it), and the state there."""
        width = state[2]
        for _ in range(60):
            later = self.propagate(state, width, pump)
            if abs(later[2] - width) < 1e-18:
                return width, later
            width = later[2]
        raise ArithmeticError("fb edge search did not converge")

    def edge_before(self, state):
        """Time back from a reference edge to an fb edge that came first, pump off."""
        lead = -state[2]
        for _ in range(60):
            earlier = self.propagate(state, -lead, 0)
            new_lead = -earlier[2]
            if abs(new_lead - lead) < 1e-18:
                return lead
            lead = new_lead
        raise ArithmeticError("fb edge search did not converge")


def phase_step(loop, initial_error, cycles, offset=0.0, tune_offset=0.0, c1_offset=None, drift=0.0,
               drift_tau=math.inf):
    """Phase error (fb edge minus reference edge, s) at each of cycles reference edges.

    initial_error is the first edge's error.  offset is the static error that the
    PFD and pump hold in lock, carried as a fixed pump charge of -2 Icp offset a
    cycle.  tune_offset is the differential voltage on C2 away from the lock
    point (V), and c1_offset the same on C1, equal to tune_offset if not given.
    drift is the free-running ring's remaining drift at the first edge, as a
    tune (V), which decays with drift_tau (s).
    """
    c1_offset = tune_offset if c1_offset is None else c1_offset
    for name, value in (("initial_error", initial_error), ("offset", offset), ("tune_offset", tune_offset),
                        ("c1_offset", c1_offset), ("drift", drift)):
        if not _real(value) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    if not isinstance(cycles, numbers.Integral) or isinstance(cycles, bool) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, not {cycles!r}")
    if max(abs(initial_error), abs(offset)) >= loop.tref / 2:
        raise ValueError("the step and the offset must lie within half a reference period")

    if not (_real(drift_tau) and drift_tau > 0):
        raise ValueError(f"drift_tau must be a positive time, not {drift_tau!r}")
    model = SampledLoop(loop, drift_tau)
    state = np.array([c1_offset, tune_offset, initial_error, drift])
    errors = []
    for _ in range(cycles):
        # late fb edge ends UP
        if state[2] >= 0:
            width, state = model.edge_after(state, +1)
            errors.append(width)
        else:
            # early fb edge opened DN, which this reference edge ends
            lead = model.edge_before(state)
            before = model.propagate(state, -lead, 0)
            state = model.propagate(before, lead, -1)
            errors.append(-lead)
            width = 0.0

        # static offset as a fixed charge after both edges
        if offset:
            state = model.propagate(state, abs(offset), -math.copysign(1.0, offset))
            width += abs(offset)

        # free run to the next reference edge
        state = model.propagate(state, loop.tref - width, 0)
    return np.array(errors)

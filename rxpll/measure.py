# =============================================================================
# measure.py: edge, phase, spur and power figures of a lock run
# =============================================================================

import math
import numbers

import numpy as np


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _samples(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1:
        raise ValueError(f"{name}: time and values must be one-dimensional")
    if len(time) != len(values):
        raise ValueError(f"{name}: {len(time)} time points but {len(values)} values")
    if len(time) < 2:
        raise ValueError(f"{name}: fewer than two samples")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise ValueError(f"{name}: samples hold NaN or infinity")
    if (np.diff(time) <= 0).any():
        raise ValueError(f"{name}: time does not increase")
    return time, values


def _edges(edges, name, minimum=1):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < minimum:
        raise ValueError(f"{name}: need at least {minimum} edge times")
    if not np.isfinite(edges).all():
        raise ValueError(f"{name}: edge times hold NaN or infinity")
    if (np.diff(edges) <= 0).any():
        raise ValueError(f"{name}: edge times do not increase")
    return edges


def signals(time, *values, error=ValueError):
    """time and each signal as float arrays, checked as one sampled record; raises error."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise error("time must be one-dimensional with at least two samples")
    if not np.isfinite(time).all() or (np.diff(time) <= 0).any():
        raise error("time must be finite and increasing")
    arrays = []
    for signal in values:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise error(f"a signal has {signal.size} samples against {time.size} time points")
        if not np.isfinite(signal).all():
            raise error("a signal holds NaN or infinity")
        arrays.append(signal)
    return time, arrays


def _errors(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0:
        raise ValueError("no phase errors given")
    if not np.isfinite(errors).all():
        raise ValueError("phase errors hold NaN or infinity")
    return errors


# -----------------------------------------------------------------------------
# Edges and phase error
# -----------------------------------------------------------------------------

def crossings(time, volts, level, edge="rise"):
    """Linearly interpolated times where volts crosses level on the given edge."""
    time, volts = _samples(time, volts, "crossings")
    if not math.isfinite(level):
        raise ValueError("crossing level must be finite")
    if edge == "rise":
        found = np.flatnonzero((volts[:-1] < level) & (volts[1:] >= level))
    elif edge == "fall":
        found = np.flatnonzero((volts[:-1] > level) & (volts[1:] <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - volts[found]) / (volts[found + 1] - volts[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def phase_errors(ref_edges, fb_edges):
    """fb edge minus reference edge (s), each reference edge with its nearest fb edge.

    Every reference edge needs an fb edge within half a reference period, and
    every fb edge in that span needs exactly one reference edge, so a missed
    or doubled divider pulse fails.
    """
    ref = _edges(ref_edges, "reference", minimum=2)
    fb = _edges(fb_edges, "fb")
    period = float(np.median(np.diff(ref)))

    after = np.searchsorted(fb, ref)
    before = np.clip(after - 1, 0, len(fb) - 1)
    after = np.clip(after, 0, len(fb) - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    errors = fb[nearest] - ref
    if (np.abs(errors) >= period / 2).any():
        missing = ref[np.abs(errors) >= period / 2][0]
        raise ValueError(f"reference edge at {missing:.6g} s has no fb edge within half a period")
    if len(np.unique(nearest)) != len(nearest):
        raise ValueError("one fb edge pairs with two reference edges")

    inside = (fb > ref[0] - period / 2) & (fb < ref[-1] + period / 2)
    if inside.sum() != len(ref):
        raise ValueError(f"{inside.sum()} fb edges for {len(ref)} reference edges")
    return errors


def wander_ps(errors):
    """Peak-to-peak phase error in ps."""
    errors = _errors(errors)
    return float(np.ptp(errors)) * 1e12


def static_phase_ps(errors):
    """Magnitude of the mean phase error in ps."""
    errors = _errors(errors)
    return abs(float(np.mean(errors))) * 1e12


# -----------------------------------------------------------------------------
# Reference spur
# -----------------------------------------------------------------------------

def spur_dbc(out_edges, fref, harmonics=3):
    """Largest reference spur in dBc, at fref up to harmonics times fref.

    Output rising edges must span a whole number of reference periods.  The
    edges' time deviation from a straight line is taken as phase
    (2 pi f_out x), and a phase tone of peak beta gives 20 log10(beta/2).
    """
    edges = _edges(out_edges, "output", minimum=8)
    if not (isinstance(fref, numbers.Real) and math.isfinite(fref) and fref > 0):
        raise ValueError(f"reference frequency must be positive, not {fref!r}")
    if not (isinstance(harmonics, numbers.Integral) and harmonics >= 1):
        raise ValueError(f"harmonics must be a positive integer, not {harmonics!r}")

    # A missing or doubled edge would only bend the fitted line and read as a
    # large spur, so the bench fails instead.
    intervals = np.diff(edges)
    typical = float(np.median(intervals))
    if (np.abs(intervals / typical - 1) > 0.3).any():
        raise ValueError("output edges hold a missing or doubled edge")

    count = len(edges)
    index = np.arange(count)
    period = (edges[-1] - edges[0]) / (count - 1)
    periods = count * period * fref
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 0.02:
        raise ValueError(f"edges span {periods:.3f} reference periods, not a whole number")
    if count < 4 * whole * harmonics:
        raise ValueError("too few output edges a reference period for the harmonics asked")

    # The line and the tones are fitted together, because over a few periods
    # a tone leaks into a line fitted on its own.
    columns = [np.ones(count), index]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * np.pi * harmonic * fref * edges
        columns += [np.cos(angle), np.sin(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), edges, rcond=None)
    f_out = 1.0 / solution[1]
    beta = max(2 * np.pi * f_out * math.hypot(solution[2 * k], solution[2 * k + 1])
               for k in range(1, harmonics + 1))
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def average_power_mw(time, current, vdd, start, stop):
    """vdd times the magnitude of the mean supply current over start to stop, in mW.

    The mean is taken before the magnitude, so that charge returned to the
    supply on some edges is not counted as drawn.
    """
    time, current = _samples(time, current, "power")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply must be positive, not {vdd!r}")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the run")

    inner = (time > start) & (time < stop)
    window = np.concatenate([[start], time[inner], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inner],
                             [np.interp(stop, time, current)]])
    return vdd * abs(float(np.trapezoid(values, window))) / (stop - start) * 1e3

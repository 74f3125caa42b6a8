# =============================================================================
# buffer.py: phase buffer bench and its figures
# =============================================================================

import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from rxpll import measure, spice

BENCH = spice.ROOT / "benches" / "phase_buffer.sp"
STOP = 12e-9
WINDOW_CYCLES = 8
SETTLE_TOLERANCE = 2e-3


class MeasurementError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _samples(time, *values):
    return measure.signals(time, *values, error=MeasurementError)


def _finite(value, name):
    if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise MeasurementError(f"{name} must be a finite number")
    return float(value)


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def crossings(time, volts, level, edge):
    """Interpolated times where volts crosses level, rising ('rise') or falling ('fall')."""
    time, (volts,) = _samples(time, volts)
    level = _finite(level, "level")
    if edge == "rise":
        found = np.flatnonzero((volts[:-1] < level) & (volts[1:] >= level))
    elif edge == "fall":
        found = np.flatnonzero((volts[:-1] > level) & (volts[1:] <= level))
    else:
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - volts[found]) / (volts[found + 1] - volts[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def _period(edges):
    if len(edges) < 2:
        raise MeasurementError("fewer than two edges, so no period")
    return float(np.median(np.diff(edges)))


def delays(time, reference, output, level):
    """Mean delay (s) of the output's rising and falling edges after the reference's.

    The reference is the differential input, read at its zero crossings. Each
    output edge is paired with the last reference edge of the same sense before
    it, which must lie within one period.
    """
    found = {}
    for edge in ("rise", "fall"):
        inputs = crossings(time, reference, 0.0, edge)
        outputs = crossings(time, output, level, edge)
        period = _period(inputs)
        outputs = outputs[outputs > inputs[0]]
        if len(outputs) == 0:
            raise MeasurementError(f"no output {edge} follows an input {edge}")
        before = inputs[np.searchsorted(inputs, outputs) - 1]
        delay = outputs - before
        if (delay > period).any():
            raise MeasurementError(f"an output {edge} has no input {edge} within a period")
        found[edge] = float(np.mean(delay))
    return found["rise"], found["fall"]


def duty(time, volts, level):
    """Mean share of each whole cycle, rising edge to rising edge, spent above level."""
    rises = crossings(time, volts, level, "rise")
    falls = crossings(time, volts, level, "fall")
    if len(rises) < 2:
        raise MeasurementError("fewer than two rising edges, so no whole cycle")
    shares = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling edges in one cycle")
        shares.append((inside[0] - start) / (end - start))
    return float(np.mean(shares))


def pair_skew(time, out_p, out_n, level):
    """Mean out_n edge minus out_p edge (s): out_p rising against out_n falling, then the reverse.

    Each out_p edge is paired with the nearest out_n edge of the opposite sense,
    which must lie within a quarter period.
    """
    found = []
    for edge_p, edge_n in (("rise", "fall"), ("fall", "rise")):
        edges_p = crossings(time, out_p, level, edge_p)
        edges_n = crossings(time, out_n, level, edge_n)
        if len(edges_p) == 0 or len(edges_n) == 0:
            raise MeasurementError(f"no out_p {edge_p} or no out_n {edge_n}")
        period = _period(edges_p) if len(edges_p) > 1 else _period(edges_n)
        nearest = np.abs(edges_n[None, :] - edges_p[:, None]).argmin(axis=1)
        skew = edges_n[nearest] - edges_p
        if (np.abs(skew) > period / 4).any():
            raise MeasurementError(f"an out_p {edge_p} has no out_n {edge_n} within a quarter period")
        found.append(float(np.mean(skew)))
    return tuple(found)


def edge_time(time, volts, low, high):
    """Worst of the mean 20-80% rise and fall times (s), for a swing from low to high."""
    low, high = _finite(low, "low"), _finite(high, "high")
    if high <= low:
        raise MeasurementError("high must lie above low")
    bottom, top = low + 0.2 * (high - low), low + 0.8 * (high - low)
    found = []
    for edge, start_level, end_level in (("rise", bottom, top), ("fall", top, bottom)):
        starts = crossings(time, volts, start_level, edge)
        ends = crossings(time, volts, end_level, edge)
        if len(starts) == 0 or len(ends) == 0:
            raise MeasurementError(f"no whole {edge} edge")
        later = np.searchsorted(ends, starts)
        keep = later < len(ends)
        found.append(float(np.mean(ends[later[keep]] - starts[keep])))
    return max(found)


def worst(values, target):
    """The value furthest from target, sign kept."""
    values = [_finite(value, "value") for value in values]
    if not values:
        raise MeasurementError("no values to pick from")
    return max(values, key=lambda value: abs(value - target))


def average(time, values):
    """Time average over the whole record, trapezoidal."""
    time, (values,) = _samples(time, values)
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def settle_time(time, volts, period, tolerance):
    """First time after which every one-period mean of volts stays within tolerance of the last one."""
    time, (volts,) = _samples(time, volts)
    period, tolerance = _finite(period, "period"), _finite(tolerance, "tolerance")
    if period <= 0 or tolerance <= 0:
        raise MeasurementError("period and tolerance must be positive")
    starts = np.arange(time[0], time[-1] - period * (1 - 1e-9), period)
    if len(starts) < 2:
        raise MeasurementError("the record holds fewer than two periods")
    grid = np.linspace(0.0, period, 65)
    means = np.array([np.trapezoid(np.interp(start + grid, time, volts), grid) / period for start in starts])
    outside = np.flatnonzero(np.abs(means - means[-1]) > tolerance)
    if len(outside) == 0:
        return float(starts[0])
    return float(starts[outside[-1] + 1] if outside[-1] + 1 < len(starts) else starts[-1])


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def figures(table, freq, vdd):
    """Every figure of one run, from the columns that the bench writes."""
    time, ring_p, ring_n, out_p, out_n, supply, bias = table
    period = 1.0 / freq
    window = time >= time[-1] - WINDOW_CYCLES * period
    if window.sum() < 2 * WINDOW_CYCLES:
        raise MeasurementError("too few samples in the measuring window")
    cut = lambda signal: signal[window]
    clock = cut(time)
    level = vdd / 2
    differential = cut(ring_p) - cut(ring_n)

    delay_rise, delay_fall = delays(clock, differential, cut(out_p), level)
    delay_rise_n, delay_fall_n = delays(clock, -differential, cut(out_n), level)
    duties = [100 * duty(clock, cut(out_p), level), 100 * duty(clock, cut(out_n), level)]
    skews = pair_skew(clock, cut(out_p), cut(out_n), level)
    swings = [np.ptp(cut(out_p)), np.ptp(cut(out_n))]
    edges = [edge_time(clock, cut(signal), 0.0, vdd) for signal in (out_p, out_n)]
    return {
        "delay_ps": 1e12 * float(np.mean([delay_rise, delay_fall, delay_rise_n, delay_fall_n])),
        "delay_spread_ps": 1e12 * float(np.ptp([delay_rise, delay_fall, delay_rise_n, delay_fall_n])),
        "duty_pct": worst(duties, 50.0),
        "pair_skew_ps": 1e12 * max(abs(skew) for skew in skews),
        "swing_v": float(min(swings)),
        "edge_ps": 1e12 * max(edges),
        "input_swing_v": float(np.ptp(differential)),
        "power_uw": 1e6 * vdd * average(clock, cut(supply)),
        "settle_ns": 1e9 * settle_time(time, bias, period, SETTLE_TOLERANCE),
    }


def bench(corner, folder, freq=4e9, swing=0.3, vcm_ring=0.4, edge=25e-12, skew_in=0.0):
    netlist = corner.netlist_text()
    for cell in ("phase_buffer", "lane_load", "div_load"):
        if f".subckt {cell} " not in netlist.lower():
            raise spice.SimulationError(f"the netlist has no subcircuit {cell}")
    params = dict(freq=freq, swing=swing, vcm_ring=vcm_ring, edge=edge, skew_in=skew_in)
    spice.run(corner, BENCH.read_text(), folder, params=params, stop=STOP)
    table = spice.read_table(Path(folder) / "waves.txt", 6)
    return figures(table, freq, corner.vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase buffer bench at one corner.")
    parser.add_argument("corner", nargs="?", help="tt, ss or ff (default: signoff's corner, else tt)")
    parser.add_argument("--freq", type=float, default=4.0, help="ring frequency in GHz")
    parser.add_argument("--swing", type=float, default=0.3, help="differential ring swing in V peak to peak")
    parser.add_argument("--vcm", type=float, default=0.4, help="ring common mode in V")
    parser.add_argument("--edge", type=float, default=25.0, help="ring edge time in ps")
    parser.add_argument("--skew", type=float, default=0.0, help="ring_n delay against ring_p in ps")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--folder", default=None, help="run folder (default: in $SIGNOFF_DIR, else a new one)")
    args = parser.parse_args(argv)

    try:
        corner = spice.corner(args.corner, wire_scale=args.wire_scale)
        folder = args.folder
        if folder is None and os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"]) / "phase_buffer"
        if folder is None:
            folder = tempfile.mkdtemp(prefix="phase_buffer_")
        found = bench(corner, folder, freq=args.freq * 1e9, swing=args.swing, vcm_ring=args.vcm,
                      edge=args.edge * 1e-12, skew_in=args.skew * 1e-12)
    except (spice.SimulationError, MeasurementError, OSError) as error:
        print(f"phase buffer bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name:<16} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

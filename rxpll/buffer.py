# =============================================================================
# buffer.py: phase buffer bench and its figures
# =============================================================================

import argparse
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from rxpll import measure, ring, spice

BENCH = spice.ROOT / "benches" / "phase_buffer.sp"
BUFFERS = 4
RING_STAGES = 4

# The self-bias takes up to 11 ns to settle at the ring's full swing, so the
# figures are read over the WINDOW_CYCLES periods after SETTLE_LIMIT, and a
# run whose self-bias still moves inside that window fails.
SETTLE_LIMIT = 11e-9
WINDOW_CYCLES = 8
SETTLE_TOLERANCE = 2e-3

# The ring's swing is steady 0.5 ns after its kick.
RING_START = 0.8e-9
RING_STOP = 2.2e-9
RING_NODES = re.compile(r"^wrdata\s+waves\.txt\s+v\(ph0\)\s+v\(ph4\)\s*$", re.M)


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

def stop_time(freq):
    return SETTLE_LIMIT + WINDOW_CYCLES / freq


def figures(table, freq, vdd):
    """Every figure of one run, from the columns that the bench writes."""
    time, ring_p, ring_n, out_p, out_n, supply, bias_p, bias_n = table
    period = 1.0 / freq
    start = time[-1] - WINDOW_CYCLES * period
    window = time >= start
    if window.sum() < 2 * WINDOW_CYCLES:
        raise MeasurementError("too few samples in the measuring window")
    settle = max(settle_time(time, bias, period, SETTLE_TOLERANCE) for bias in (bias_p, bias_n))
    if settle > start + 1e-15:
        raise MeasurementError(f"the self-bias moves until {1e9 * settle:.2f} ns, inside the window "
                               f"that starts at {1e9 * start:.2f} ns")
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
        "input_vcm_v": average(clock, (cut(ring_p) + cut(ring_n)) / 2),
        "input_edge_ps": 1e12 * max(edge_time(clock, cut(signal), cut(signal).min(), cut(signal).max())
                                    for signal in (ring_p, ring_n)),
        "power_uw": 1e6 * vdd * average(clock, cut(supply)),
        "power_four_mw": 1e3 * BUFFERS * vdd * average(clock, cut(supply)),
        "settle_ns": 1e9 * settle,
    }


def bench(corner, folder, freq, drive, skew_in=0.0):
    """Figures of one buffer driven at freq by drive (ring_swing_v, ring_vcm_v, ring_edge_ps, source_ohm)."""
    netlist = corner.netlist_text()
    for cell in ("phase_buffer", "lane_load", "div_load"):
        if f".subckt {cell} " not in netlist.lower():
            raise spice.SimulationError(f"the netlist has no subcircuit {cell}")
    for name in ("ring_swing_v", "ring_vcm_v", "ring_edge_ps", "source_ohm"):
        if _finite(drive.get(name), name) <= 0:
            raise MeasurementError(f"{name} must be positive")
    if drive["ring_edge_ps"] * 1e-12 >= 0.5 / freq:
        raise MeasurementError("the edge is longer than half a period")
    stop = stop_time(freq)
    params = dict(freq=freq, swing=drive["ring_swing_v"], vcm_ring=drive["ring_vcm_v"],
                  edge=drive["ring_edge_ps"] * 1e-12, rsource=drive["source_ohm"], skew_in=skew_in, tstop=stop)
    spice.run(corner, BENCH.read_text(), folder, params=params, stop=stop)
    table = spice.read_table(Path(folder) / "waves.txt", 7)
    return figures(table, freq, corner.vdd)


# -----------------------------------------------------------------------------
# Drive measured from the ring
# -----------------------------------------------------------------------------

def ring_figures(time, node_p, node_n, ring_ma, start=RING_START):
    """Frequency, swing, mean, edge and source resistance of a ring node pair after start.

    ring_edge_ps is the 0-100% ramp of a linear edge with the nodes' slower
    20-80% time.
    The source resistance is a node's swing over one stage's share of the
    ring current, which is the load that the tail current switches into.
    """
    time, (node_p, node_n) = _samples(time, node_p, node_n)
    ring_ma = _finite(ring_ma, "ring current")
    if ring_ma <= 0:
        raise MeasurementError("the ring draws no current")
    keep = time >= start
    if keep.sum() < 2:
        raise MeasurementError(f"no ring samples after {start:g} s")
    time, node_p, node_n = time[keep], node_p[keep], node_n[keep]
    try:
        hz = ring.frequency(time, node_p - node_n)
    except ring.MeasurementError as error:
        raise MeasurementError(f"ring: {error}") from error
    edges = [edge_time(time, node, node.min(), node.max()) for node in (node_p, node_n)]
    single = float(np.mean([np.ptp(node_p), np.ptp(node_n)]))
    return {
        "ring_ghz": float(hz) / 1e9,
        "ring_swing_v": float(np.ptp(node_p - node_n)),
        "ring_vcm_v": average(time, (node_p + node_n) / 2),
        "ring_edge_ps": 1e12 * max(edges) / 0.6,
        "source_ohm": single / (ring_ma / 1e3 / RING_STAGES),
    }


def ring_drive(corner, band, folder, tune=0.0):
    """ring_figures of the ring bench at one band, read at the ring nodes p0 and p4.

    The buffer delay inside the ring deck (ring_delay_ps, p0 - p4 to ph0) is
    added as a check on the bench.
    """
    body = ring.BENCH.read_text()
    if len(RING_NODES.findall(body)) != 1:
        raise spice.SimulationError("the ring bench does not write ph0 and ph4 on one wrdata line")
    body = RING_NODES.sub("wrdata waves.txt v(p0) v(p4) v(ph0) v(ph4)", body)

    # the operating point can fail under a kick, so retry with the next, as the ring bench does
    for kick in ring.KICKS:
        try:
            values = spice.run(corner, body, folder, stop=RING_STOP,
                               params=dict(band=band, tune=tune, cm=0.0, kick=kick, tstop=RING_STOP))
            break
        except spice.SimulationError as error:
            if "op failed" not in str(error) or kick == ring.KICKS[-1]:
                raise
    if "ring_ma" not in values:
        raise MeasurementError("the ring bench printed no ring_ma")
    time, node_p, node_n, out_p, _ = spice.read_table(Path(folder) / "waves.txt", 4)
    found = ring_figures(time, node_p, node_n, values["ring_ma"])
    keep = time >= RING_START
    rise, fall = delays(time[keep], (node_p - node_n)[keep], out_p[keep], corner.vdd / 2)
    found["ring_delay_ps"] = 1e12 * (rise + fall) / 2
    found["band"] = band
    return found


def nearest_band(fastest_hz, slowest_hz, target_hz, bands=ring.BANDS):
    """Band whose frequency is nearest target_hz, with the period linear in the band code."""
    fastest_hz, slowest_hz = _finite(fastest_hz, "fastest"), _finite(slowest_hz, "slowest")
    if not 0 < slowest_hz < fastest_hz:
        raise MeasurementError("band 0 must be faster than the last band")
    share = (1 / target_hz - 1 / fastest_hz) / (1 / slowest_hz - 1 / fastest_hz)
    return int(min(bands - 1, max(0, round(share * (bands - 1)))))


def ring_drives(corner, folder, freqs):
    """{freq: ring_drive} at the band nearest each frequency, from runs of the end bands."""
    folder = Path(folder)
    ends = {band: ring_drive(corner, band, folder / f"ring_band{band:02d}") for band in (0, ring.BANDS - 1)}
    found = {}
    for freq in freqs:
        band = nearest_band(ends[0]["ring_ghz"] * 1e9, ends[ring.BANDS - 1]["ring_ghz"] * 1e9, freq)
        if band not in ends:
            ends[band] = ring_drive(corner, band, folder / f"ring_band{band:02d}")
        found[freq] = ends[band]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase buffer bench at one corner, driven as the ring drives it.")
    parser.add_argument("corner", nargs="?", help="locked corner or crossing (default: signoff's corner, else tt)")
    parser.add_argument("--corner", dest="corner_option", metavar="CORNER", help="the same, as an option")
    parser.add_argument("--freq", type=float, nargs="+", default=[3.25, 4.75], help="frequencies in GHz")
    parser.add_argument("--swing", type=float, help="differential swing in V peak to peak (default: from the ring)")
    parser.add_argument("--vcm", type=float, help="ring common mode in V, with --swing")
    parser.add_argument("--edge", type=float, help="0-100%% edge in ps, with --swing")
    parser.add_argument("--source", type=float, help="source resistance in ohms, with --swing")
    parser.add_argument("--skew", type=float, default=0.0, help="ring_n delay against ring_p in ps")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--folder", default=None, help="run folder (default: in $SIGNOFF_DIR, else a new one)")
    args = parser.parse_args(argv)
    if args.corner and args.corner_option and args.corner != args.corner_option:
        parser.error(f"two corners given: {args.corner} and {args.corner_option}")
    args.corner = args.corner or args.corner_option
    given = [args.swing, args.vcm, args.edge, args.source]
    if any(value is not None for value in given) and None in given:
        parser.error("--swing, --vcm, --edge and --source go together")

    try:
        corner = spice.corner(args.corner, wire_scale=args.wire_scale)
        folder = args.folder
        if folder is None and os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"]) / "phase_buffer"
        if folder is None:
            folder = tempfile.mkdtemp(prefix="phase_buffer_")
        folder = Path(folder)
        freqs = [ghz * 1e9 for ghz in args.freq]
        if args.swing is None:
            drives = ring_drives(corner, folder, freqs)
        else:
            drive = dict(ring_swing_v=args.swing, ring_vcm_v=args.vcm, ring_edge_ps=args.edge, source_ohm=args.source)
            drives = {freq: drive for freq in freqs}
        found = {freq: bench(corner, folder / f"buffer_{freq / 1e6:.0f}mhz", freq, drives[freq],
                             skew_in=args.skew * 1e-12) for freq in freqs}
    except (spice.SimulationError, MeasurementError, OSError) as error:
        print(f"phase buffer bench failed: {error}", file=sys.stderr)
        return 1
    for freq in freqs:
        suffix = f"{freq / 1e6:.0f}mhz"
        for name, value in list(drives[freq].items()) + list(found[freq].items()):
            print(f"{name + '_' + suffix:<26} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# =============================================================================
# startup.py: ring bias settling from power-up to the first band count
# =============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from rxpll import spice
from rxpll.ring import MeasurementError, frequency, stop_time

RAMP_BENCH = spice.ROOT / "benches" / "startup.sp"
RING_BENCH = spice.ROOT / "benches" / "startup_ring.sp"

# Power-up sequence: the supply ramps in RAMP and reset is released at its
# end, bias_start falls STARTUP_CYCLES reference cycles later, and the first
# band count starts COUNT_DELAY_CYCLES after that.
REFERENCE_HZ       = 250e6
STARTUP_CYCLES     = 512
COUNT_DELAY_CYCLES = 256
RAMP               = 50e-9
RELEASE            = RAMP + STARTUP_CYCLES / REFERENCE_HZ
FIRST_COUNT        = RELEASE + COUNT_DELAY_CYCLES / REFERENCE_HZ

# The ramp runs at 20 ps steps, because the bias near 0.2 V of supply stops
# longer steps. From RAMP_END the run goes on from its state with long steps,
# since the ring rests at its balance point.
RAMP_END    = RAMP + 10e-9
RAMP_STEP   = 20e-12
SETTLE_STEP = 5e-9

# Ring runs
BANDS       = (0, 31)
RESET_BAND  = 16
KICK        = 0.1e-15
KICK_PERIOD = 2e-9

# Once the bias has settled, a 0.1 fC kick grows to a steady period within
# 1 ns at tt and 1.6 ns at ss (band 31), so the frequency is timed from 2 ns.
# The first-count and the settled runs share the window, and the drift of the
# buffers' self-bias cancels in their ratio.
WINDOW_START   = 2e-9
WINDOW_PERIODS = 3
SPREAD         = 0.03

# The time until the ring runs is bisected on the states of the start-up run
# at the band that reset leaves (16). A trial runs when ph0 swings over
# RUN_SWING of the supply in the last RUN_TAIL of a TRIAL_LENGTH run. A
# ring just above its run level grows slowly and reads as resting, so the
# time found is late by at most a few nanoseconds of bias.
TRIAL_LENGTH   = 3e-9
RUN_TAIL       = 1e-9
RUN_SWING      = 0.5
RUN_RESOLUTION = 20e-9

# Settling figures: the slew is read at half the settled bias, the shorted
# time constant over the last decade before 1%, and the filter's own over
# FILTER_SPAN with the resistors in place from FILTER_FROM.
SLEW_LEVEL    = 0.5
SHORTED_SHARE = (0.9, 0.99)
FILTER_FROM   = 0.2e-6
FILTER_SPAN   = 2e-6
SETTLED_SHARE = 0.995

# Carried nodes: the bias, the V-to-I and the ring's bias and filter nodes.
# The stages, buffers and loads start from the operating point that these
# hold, and the logic's nodes from the run's own sources.
CARRIED = re.compile(r"v\((xbias\.[^#]+|xtune\.[^#]+|xring\.(tail_gate|load_gate|bias_load)|ib_ring|ib_tune|ib_pump|"
                     r"vcm|vtap_hi|vtap_lo|ctrl_p|ctrl_n|itune_p|itune_n)\)")
FILTERS = ("v(xring.tail_gate)", "v(xring.load_gate)")
SOURCE_NODES = re.compile(r"v\((vdd|vdd_ring|vdd_lane|vdd_div|start_code|code|band\d)\)")
TRACES = ("tail_gate", "load_gate", "ib_ring", "bias_load", "vdd", "bias_start")


# -----------------------------------------------------------------------------
# States
# -----------------------------------------------------------------------------

def carried_lines(volts):
    """.ic lines for the carried nodes of a state {v(node): V}; both filter nodes must be there."""
    missing = [name for name in FILTERS if name not in volts]
    if missing:
        raise MeasurementError(f"the start-up state has no {', '.join(missing)}")
    lines = []
    for name, value in sorted(volts.items()):
        if not CARRIED.fullmatch(name):
            continue
        if not math.isfinite(value):
            raise MeasurementError(f"the start-up state holds {value} at {name}")
        lines.append(f".ic {name}={value:.9e}\n")
    return "".join(lines)


def every_node_lines(volts):
    """.ic lines for every node of a state but the model's internal ones and the sources' own."""
    lines = []
    for name, value in sorted(volts.items()):
        if "#" in name or SOURCE_NODES.fullmatch(name) or not name.startswith("v("):
            continue
        if not math.isfinite(value):
            raise MeasurementError(f"the ramp's state holds {value} at {name}")
        lines.append(f".ic {name}={value:.9e}\n")
    if not lines:
        raise MeasurementError("the ramp's state holds no node")
    return "".join(lines)


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasurementError("time and values must be one-dimensional and of equal length")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasurementError("the trace holds NaN or infinity")
    if (np.diff(time) < 0).any():
        raise MeasurementError("the trace's time runs back")
    return time, values


def runs(time, volts, supply, tail=RUN_TAIL, swing=RUN_SWING):
    """Whether a trace swings over swing x supply in its last tail seconds, with two rising mid-level crossings."""
    time, volts = _trace(time, volts)
    if not supply > 0:
        raise MeasurementError("the supply must be positive")
    if time[-1] - time[0] < tail:
        raise MeasurementError(f"the trace is shorter than {tail:g} s")
    late = volts[time >= time[-1] - tail]
    if late.max() - late.min() < swing * supply:
        return False
    level = (late.max() + late.min()) / 2
    rising = np.count_nonzero((late[:-1] < level) & (late[1:] >= level))
    return rising >= 2


def first_running(times, trial, resolution=RUN_RESOLUTION):
    """(earliest time whose state runs, latest that rests or None) of increasing times, by bisection.

    trial(time) says whether the ring runs from the state at that time. The
    ends are tried only when the bracket closes on them, and a last time
    that rests fails.
    """
    times = list(times)
    if len(times) < 2 or any(b <= a for a, b in zip(times, times[1:])):
        raise MeasurementError("the trial times must be two or more and increase")
    low, high = 0, len(times) - 1
    while high - low > 1 and times[high] - times[low] > resolution:
        middle = (low + high) // 2
        if trial(times[middle]):
            high = middle
        else:
            low = middle
    if high == len(times) - 1 and not trial(times[high]):
        raise MeasurementError(f"the ring does not run from the state at {times[high] * 1e9:.1f} ns")
    if low == 0 and trial(times[0]):
        return times[0], None
    return times[high], times[low]


def worst_error(first, settled):
    """(band, |first/settled - 1| in %) of the worst band; both map band to Hz."""
    if not first or set(first) != set(settled):
        raise MeasurementError("the first-count and settled runs cover different bands")
    errors = {}
    for band in sorted(first):
        for name, hz in (("first-count", first[band]), ("settled", settled[band])):
            if not (math.isfinite(hz) and hz > 0):
                raise MeasurementError(f"band {band} has no {name} frequency")
        errors[band] = abs(first[band] / settled[band] - 1) * 100
    band = max(errors, key=lambda key: (errors[key], -key))
    return band, errors[band]


def settling_time(time, values, final, tolerance):
    """First time after which a trace stays within tolerance of final."""
    time, values = _trace(time, values)
    if not (math.isfinite(final) and tolerance > 0):
        raise MeasurementError("the final value must be finite and the tolerance positive")
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if len(outside) == 0:
        return float(time[0])
    if outside[-1] == len(time) - 1:
        raise MeasurementError(f"the trace ends {abs(values[-1] - final):.3g} from its final value")
    return float(time[outside[-1] + 1])


def bias_share(tail_gate, load_gate, vdd, tail_settled, load_settled, supply):
    """Share of the settled bias, the lesser of the tail gate's (from 0 V) and the load gate's (from vdd).

    vdd is the supply's trace and supply its settled value.
    """
    tail_gate, load_gate, vdd = (np.asarray(values, dtype=float) for values in (tail_gate, load_gate, vdd))
    if not (tail_gate.shape == load_gate.shape == vdd.shape and tail_gate.ndim == 1 and len(tail_gate)):
        raise MeasurementError("the filter traces must be one-dimensional and of equal length")
    if not (np.isfinite(tail_gate).all() and np.isfinite(load_gate).all() and np.isfinite(vdd).all()):
        raise MeasurementError("the filter traces hold NaN or infinity")
    if not (tail_settled > 0 and supply - load_settled > 0):
        raise MeasurementError("the settled tail gate must lie above 0 V and the load gate below the supply")
    return np.minimum(tail_gate / tail_settled, (vdd - load_gate) / (supply - load_settled))


def crossing_time(time, share, level):
    """First time at which a rising share reaches level, interpolated."""
    time, share = _trace(time, share)
    above = np.flatnonzero(share >= level)
    if len(above) == 0:
        raise MeasurementError(f"the share never reaches {level:g}")
    index = above[0]
    if index == 0:
        raise MeasurementError(f"the share starts at or above {level:g}")
    before, after = share[index - 1], share[index]
    return float(time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1]))


def decay_time(time, share, low, high):
    """Time constant (s) of 1 - share between shares low and high, from a straight fit to its logarithm."""
    time, share = _trace(time, share)
    if not 0 <= low < high < 1:
        raise MeasurementError("the shares must satisfy 0 <= low < high < 1")
    inside = (share >= low) & (share <= high)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than 3 samples of the share lie between {low:g} and {high:g}")
    slope = np.polyfit(time[inside], np.log(1 - share[inside]), 1)[0]
    if not slope < 0:
        raise MeasurementError("the share does not settle towards 1")
    return float(-1 / slope)


def sensitivity(share, hz, settled_hz):
    """s in hz / settled_hz = 1 - s (1 - share)."""
    if not (math.isfinite(share) and 0 < share < 1):
        raise MeasurementError(f"a bias share of {share} gives no sensitivity")
    if not (math.isfinite(hz) and hz > 0 and math.isfinite(settled_hz) and settled_hz > 0):
        raise MeasurementError("both frequencies must be positive")
    value = (1 - hz / settled_hz) / (1 - share)
    if value < 0:
        raise MeasurementError(f"the ring runs {hz / settled_hz - 1:.2%} faster than settled at a bias share of "
                               f"{share:.3f}")
    return value


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def start_up(corner, folder, release=RELEASE, stop=FIRST_COUNT + 20e-9):
    """({name: trace} from power-up, raw file of the part after the ramp, its start in s).

    bias_start falls at release; the traces run to stop.
    """
    folder = Path(folder)
    ramp = folder / "ramp"
    ramp.mkdir(parents=True, exist_ok=True)
    (ramp / "state.inc").write_text("")
    spice.run(corner, RAMP_BENCH.read_text(), ramp,
              params=dict(ramp=RAMP, release=max(release, RAMP_END + 1e-9), offset=0, tstop=RAMP_END,
                          tmax=RAMP_STEP), stop=RAMP_END)
    at, volts = spice.read_point(ramp / "ramp.raw", RAMP_END)

    settle = folder / "settle"
    settle.mkdir(parents=True, exist_ok=True)
    (settle / "state.inc").write_text(every_node_lines(volts))
    length = stop - at
    spice.run(corner, RAMP_BENCH.read_text(), settle,
              params=dict(ramp=RAMP, release=release, offset=at, tstop=length, tmax=SETTLE_STEP), stop=length)

    parts = []
    for place, offset in ((ramp, 0.0), (settle, at)):
        time, *columns = spice.read_table(place / "filters.txt", len(TRACES))
        keep = time <= at if offset == 0 else time > 0
        parts.append([time[keep] + offset] + [column[keep] for column in columns])
    traces = {name: np.concatenate([part[index] for part in parts]) for index, name in enumerate(("time",) + TRACES)}
    return traces, settle / "ramp.raw", at


def ring_run(corner, folder, band, state, start, stop):
    """(time, ph0, printed values) of a ring run from carried .ic lines (empty for the operating point)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "state.inc").write_text(state)
    values = spice.run(corner, RING_BENCH.read_text(), folder,
                       params=dict(band=band, start=start, kick=KICK, kick_period=KICK_PERIOD, tstop=stop), stop=stop)
    time, ph0, _ = spice.read_table(folder / "waves.txt", 2)
    kept = spice.new_times(time)
    return time[kept], ph0[kept], values


def band_frequency(corner, folder, band, state, window=WINDOW_START, hz=None):
    """(Hz at ph0, printed values) of a kicked ring run with bias_start low, timed from window."""
    stop = stop_time(band, window, WINDOW_PERIODS + 1, hz)
    time, ph0, values = ring_run(corner, folder, band, state, 0, stop)
    hz = frequency(time, ph0, window, min_periods=WINDOW_PERIODS - 1, max_spread=SPREAD)
    return hz, values


def settled_filters(values):
    """(tail gate, load gate) in V at the start of a run from the settled operating point."""
    names = ("tail_gate_start", "load_gate_start")
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"the settled run printed no {', '.join(missing)}")
    return tuple(values[name] for name in names)


def run_time(corner, folder, raw, offset, bracket):
    """(earliest time whose state runs at the reset band, latest that rests or None), both from power-up."""
    start, end = bracket
    times = sorted({round(offset + spice.read_point(raw, time - offset)[0], 12)
                    for time in np.arange(start, end, RUN_RESOLUTION / 2)} | {end})

    def trial(time):
        _, state = spice.read_point(raw, time - offset)
        place = Path(folder) / f"trial_{time * 1e9:07.1f}ns"
        t, ph0, _ = ring_run(corner, place, RESET_BAND, carried_lines(state), int(time < RELEASE), TRIAL_LENGTH)
        return runs(t, ph0, corner.vdd)

    return first_running(times, trial)


# -----------------------------------------------------------------------------
# Settling figures
# -----------------------------------------------------------------------------

def settling(corner, folder):
    """The ring's bias settling at a corner, in the keys of the core model's bias_settling.

    Every figure comes from runs made here: the ramp with bias_start high to
    its release and the reset band's trials, the ramp with it low from the
    end of the supply ramp, and ring runs at the reset band from the settled
    operating point and from the state halfway from the run level to 1.
    """
    folder = Path(folder)
    settled_hz, values = band_frequency(corner, folder / "settled", RESET_BAND, "")
    tail_settled, load_settled = settled_filters(values)

    # shorted
    traces, raw, offset = start_up(corner, folder / "shorted")
    share = bias_share(traces["tail_gate"], traces["load_gate"], traces["vdd"], tail_settled, load_settled,
                       corner.vdd)
    shorted = traces["time"] <= RELEASE
    slew = SLEW_LEVEL / crossing_time(traces["time"][shorted], share[shorted], SLEW_LEVEL)
    shorted_tau = decay_time(traces["time"][shorted], share[shorted], *SHORTED_SHARE)
    running, _ = run_time(corner, folder / "shorted", raw, offset, (RAMP_END, FIRST_COUNT))
    run_level = float(np.interp(running, traces["time"], share))

    # Just above the run level the ring runs up to a few percent fast at a
    # reduced swing, so the sensitivity is read halfway from there to 1.
    middle = (1 + run_level) / 2
    later = shorted & (traces["time"] >= running)
    when = crossing_time(traces["time"][later], share[later], middle)
    at, state = spice.read_point(raw, when - offset)
    hz, _ = band_frequency(corner, folder / "sensitivity", RESET_BAND, carried_lines(state), TRIAL_LENGTH, settled_hz)
    middle = float(np.interp(at + offset, traces["time"], share))

    # filter
    release = RAMP_END + 10e-9
    filtered, _, _ = start_up(corner, folder / "filtered", release=release, stop=release + FILTER_FROM + FILTER_SPAN)
    window = filtered["time"] >= release + FILTER_FROM
    tail_share = filtered["tail_gate"][window] / tail_settled
    filter_tau = decay_time(filtered["time"][window], tail_share, 0.0, 0.999)

    return {"run_level": run_level, "shorted_tau_s": shorted_tau, "slew_per_s": slew, "filter_tau_s": filter_tau,
            "sensitivity": sensitivity(middle, hz, settled_hz)}


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="ring bias from power-up to the first band count at one corner")
    parser.add_argument("--corner", help="locked corner when signoff names none")
    parser.add_argument("--settling", action="store_true", help="print the core model's settling figures instead")
    args = parser.parse_args(argv)
    try:
        corner = spice.corner(args.corner)
        folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "startup")) / corner.name
        if args.settling:
            figures = settling(corner, folder / "settling")
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            print(f"cpu_minutes = {spice.children_cpu_seconds() / 60:.2f}")
            return 0

        traces, raw, offset = start_up(corner, folder)

        # first count against settled
        at, volts = spice.read_point(raw, FIRST_COUNT - offset)
        first_state = carried_lines(volts)
        first, settled = {}, {}
        for band in BANDS:
            first[band], _ = band_frequency(corner, folder / f"first_band{band:02d}", band, first_state)
            settled[band], values = band_frequency(corner, folder / f"settled_band{band:02d}", band, "")
        tail_settled, load_settled = settled_filters(values)
        _, worst = worst_error(first, settled)

        # bias share and the time until the ring runs
        share = bias_share(traces["tail_gate"], traces["load_gate"], traces["vdd"], tail_settled, load_settled,
                           corner.vdd)
        shorted = traces["time"] <= RELEASE
        settle_time = settling_time(traces["time"][shorted], share[shorted], 1.0, 1 - SETTLED_SHARE)
        running, resting = run_time(corner, folder, raw, offset, (RAMP_END, FIRST_COUNT))
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        return 1

    print(f"# corner {corner.name}: supply ramp {RAMP * 1e9:g} ns, bias_start falls at {RELEASE * 1e6:.3f} us, "
          f"first count at {FIRST_COUNT * 1e6:.3f} us (state at {(at + offset) * 1e6:.4f} us)")
    for band in BANDS:
        error = (first[band] / settled[band] - 1) * 100
        print(f"# band {band}: {first[band] / 1e9:.5f} GHz at the first count, {settled[band] / 1e9:.5f} GHz settled, "
              f"{error:+.4f}%")
        print(f"first_count_error_band{band:02d}_pct = {abs(error):.4f}")
    print(f"first_count_error_pct = {worst:.4f}")
    print(f"tail_gate_settled_v = {tail_settled:.6f}")
    print(f"tail_gate_first_count_v = {volts['v(xring.tail_gate)']:.6f}")
    print(f"load_gate_settled_v = {load_settled:.6f}")
    print(f"load_gate_first_count_v = {volts['v(xring.load_gate)']:.6f}")
    print(f"# both filter gates within {(1 - SETTLED_SHARE) * 100:g}% of their settled share from "
          f"{settle_time * 1e9:.0f} ns")
    print(f"bias_settle_ns = {settle_time * 1e9:.1f}")
    if resting is None:
        print("# the ring runs from the first state tried, at the end of the supply ramp")
    else:
        print(f"# band {RESET_BAND}: the ring rests from the state at {resting * 1e9:.1f} ns and runs from "
              f"{running * 1e9:.1f} ns")
    print(f"run_ns = {running * 1e9:.1f}")
    print(f"cpu_minutes = {spice.children_cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

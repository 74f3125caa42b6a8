# =============================================================================
# ring.py: ring oscillator tuning curves, range and lock point
# =============================================================================

import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from rxpll import spice

BENCH = spice.ROOT / "benches" / "ring.sp"
BANDS = 32
TUNES = (-0.2, 0.0, 0.2)
TUNE_SPAN = 0.2

# Run length: the first START seconds are dropped and PERIODS periods are
# timed after, at a period estimated from the end bands at mid-tune.
START = 0.6e-9
PERIODS = 3.2
SLOWEST_HZ = (4.0e9, 1.7e9)     # band 0 and band 31 at -0.2 V, below every corner
SLOW_END = 1.2                  # a period at -0.2 V over the mid-tune estimate, with margin

# Overlap is read on these bands only: the fast end, where a unit is the
# largest share of the load, both sides of the carries of bits 3 and 4, and
# the slow end. At tt the worst pair of all 32 bands is among them (bands 1
# and 2).
OVERLAP_BANDS = (0, 1, 2, 3, 4, 7, 8, 15, 16, 23, 24, 30, 31)
END_BANDS = (0, BANDS - 1)

# The lock point needs a later, longer window (settled to 0.1%), because 1 mV
# of tune is about 0.04% of frequency.
LOCK_START = 1.0e-9
LOCK_PERIODS = 8
TUNE_RESOLUTION = 1e-3

# The ring starts from a differential kick on stage 0 of about its own swing,
# because a small kick leaves the period drifting for 1 ns. The operating
# point under the kick fails to converge at a few settings; a run that fails
# there is repeated with the next kick.
KICKS = (0.15, 0.12, 0.18)

# The kick starts ph0's buffer 0.15 to 0.3 V off the ring's common mode, and
# its self-bias settles with a 0.8 ns time constant. Its delay drift reads as
# up to 2.2% of period spread at 125 C, where the mean is within 1% of the
# settled frequency, so points accept 3%.
POINT_SPREAD = 0.03

# When a point of the bench has not settled in its window, every point is run
# again and timed over a later, longer window, so that one table never mixes
# two windows. At ss with fast passives the fast bands drift by 3 to 5% within
# the first nanosecond after the kick, and the points that pass the spread
# there still read 1.6 to 3.6% above the later window, in which band 0 drifts
# by under 0.3%.
SETTLED_START = 2.5e-9
SETTLED_PERIODS = 8


class MeasurementError(ValueError):
    pass


class UnsettledError(MeasurementError):
    pass


def in_settled_window(measure, start=START, periods=PERIODS):
    """(measure(start, periods), start) in the short window, or in the later one if a run there has not settled."""
    try:
        return measure(start, periods), start
    except UnsettledError:
        return measure(SETTLED_START, SETTLED_PERIODS), SETTLED_START


# -----------------------------------------------------------------------------
# Frequency of a waveform
# -----------------------------------------------------------------------------

def frequency(time, volts, start=0.0, min_periods=2, max_spread=0.02):
    """Mean frequency (Hz) from rising mid-swing crossings after start.

    The level is the middle of the swing after start. Fewer than min_periods
    whole periods, a swing under 0.1 V, or periods that differ by more than
    max_spread of their mean raise MeasurementError.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or volts.ndim != 1 or time.shape != volts.shape:
        raise MeasurementError("time and volts must be one-dimensional and of equal length")
    if len(time) < 2 or not (np.isfinite(time).all() and np.isfinite(volts).all()):
        raise MeasurementError("the waveform is empty or holds NaN or infinity")
    if (np.diff(time) <= 0).any():
        raise MeasurementError("time does not increase")

    inside = time >= start
    t, v = time[inside], volts[inside]
    if len(t) < 2:
        raise MeasurementError(f"no samples after {start:g} s")
    swing = v.max() - v.min()
    if swing < 0.1:
        raise MeasurementError(f"swing of {swing:.3f} V: the ring does not oscillate")
    level = (v.max() + v.min()) / 2

    found = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    edges = t[found] + (level - v[found]) / (v[found + 1] - v[found]) * (t[found + 1] - t[found])
    if len(edges) < min_periods + 1:
        raise MeasurementError(f"{len(edges)} rising edges after {start:g} s, need {min_periods + 1}")
    periods = np.diff(edges)
    spread = np.ptp(periods) / periods.mean()
    if spread > max_spread:
        raise UnsettledError(f"periods differ by {spread:.1%}: the ring has not settled")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------

def stop_time(band, start=START, periods=PERIODS, hz=None):
    """Run length that holds the given periods, at hz if known, else at the band's slowest expected rate."""
    if hz is None:
        fast, slow = SLOWEST_HZ
        period = 1 / fast + (1 / slow - 1 / fast) * band / (BANDS - 1)
    else:
        period = 1.1 / hz
    return start + periods * period


def point(corner, band, tune, folder, start=START, periods=PERIODS, hz=None, cm=0.0):
    """Frequency (Hz) at ph0 for one band, tune and control common mode (cm from vdd/2), and the ring current (mA)."""
    tstop = stop_time(band, start, periods, hz)
    folder = Path(folder)
    for kick in KICKS:
        try:
            values = spice.run(corner, BENCH.read_text(), folder,
                               params=dict(band=band, tune=tune, cm=cm, kick=kick, tstop=tstop), stop=tstop)
            break
        except spice.SimulationError as error:
            if "op failed" not in str(error) or kick == KICKS[-1]:
                raise
    time, ph0, _ = spice.read_table(folder / "waves.txt", 2)
    hz = frequency(time, ph0, start, min_periods=max(2, int(periods) - 1), max_spread=POINT_SPREAD)
    return hz, values.get("ring_ma", math.nan)


def _point_job(args):
    corner, band, tune, folder, hz, start, periods = args
    return (band, tune), point(corner, band, tune, folder, start, periods, hz=hz)[0]


def expected_hz(mid_hz, band, tune):
    """Frequency (Hz) below which a run at band and tune is not expected, from the end bands at mid-tune.

    The period rises linearly with the band code, because each code adds one
    unit of load; tune -0.2 V is taken SLOW_END slower than mid-tune.
    """
    fast, slow = mid_hz[0], mid_hz[BANDS - 1]
    period = 1 / fast + (1 / slow - 1 / fast) * band / (BANDS - 1)
    return 1 / (period * (SLOW_END if tune < 0 else 1.0))


def curves(corner, folder, bands=range(BANDS), tunes=TUNES, workers=2, mid_hz=None, start=START,
           periods=PERIODS):
    """{(band, tune): Hz} over the given bands and tunes, each run in its own sub-folder.

    mid_hz ({0: Hz, 31: Hz} at mid-tune) sets each run's length; without it the
    length allows for the slowest corner.
    """
    folder = Path(folder)
    jobs = [(corner, band, tune, folder / f"band{band:02d}_tune{tune:+.3f}",
             None if mid_hz is None else expected_hz(mid_hz, band, tune), start, periods)
            for band in bands for tune in tunes]
    if workers <= 1:
        return dict(map(_point_job, jobs))
    with ProcessPoolExecutor(workers) as pool:
        return dict(pool.map(_point_job, jobs))


def bench_curves(corner, folder, bands, tunes, workers=2):
    """(curves of the end bands at mid-tune and of the given bands and tunes, window start in s).

    The end bands set the run lengths of the others. A point that has not
    settled sends every point to the later window.
    """
    def timed(start, periods):
        ends = curves(corner, folder, bands=END_BANDS, tunes=(0.0,), workers=workers, start=start, periods=periods)
        mid_hz = {band: ends[(band, 0.0)] for band in END_BANDS}
        table = curves(corner, folder, bands=bands, tunes=tunes, workers=workers, mid_hz=mid_hz, start=start,
                       periods=periods)
        table.update(ends)
        return table

    return in_settled_window(timed)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(curves):
    """Range, worst band overlap, end bands at mid-tune and Kvco per band from tuning curves.

    Overlap of bands b and b+1 is the part of the slower band's fine range
    (tune -0.2 to +0.2 V) that the faster band also reaches, in percent.
    step_share is the low-end step of the worst pair as a share of the slower
    band's fine range (1 - overlap). band0_mid_ghz and band31_mid_ghz are
    given when the curves hold those bands at tune 0.
    """
    if not curves:
        raise MeasurementError("no tuning curves")
    for (band, tune), value in curves.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"band {band} at tune {tune:+.1f} V has no frequency")
    bands = sorted({band for band, _ in curves})
    for band in bands:
        for tune in (-TUNE_SPAN, TUNE_SPAN):
            value = curves.get((band, tune))
            if value is None or not math.isfinite(value) or value <= 0:
                raise MeasurementError(f"band {band} at tune {tune:+.1f} V has no frequency")
    low = {band: curves[(band, -TUNE_SPAN)] for band in bands}
    high = {band: curves[(band, TUNE_SPAN)] for band in bands}

    result = {"fmin_ghz": min(low.values()) / 1e9, "fmax_ghz": max(high.values()) / 1e9}
    overlaps = []
    for faster, slower in zip(bands[:-1], bands[1:]):
        if slower != faster + 1:
            continue
        fine = high[slower] - low[slower]
        if fine <= 0:
            raise MeasurementError(f"band {slower} does not rise with tune")
        overlaps.append((high[slower] - low[faster]) / fine * 100)
    if overlaps:
        result["overlap_pct"] = min(overlaps)
    if overlaps:
        result["step_share"] = 1 - min(overlaps) / 100
    for band, name in ((0, "band0_mid_ghz"), (BANDS - 1, "band31_mid_ghz")):
        if (band, 0.0) in curves:
            result[name] = curves[(band, 0.0)] / 1e9
    for band in bands:
        result[f"kvco_band{band:02d}_ghz_per_v"] = (high[band] - low[band]) / (2 * TUNE_SPAN) / 1e9
    return result


# -----------------------------------------------------------------------------
# Lock point
# -----------------------------------------------------------------------------

def pick_band(mid_hz, target_hz):
    """The band whose mid-scale frequency is nearest the target; mid_hz maps band to Hz."""
    if not mid_hz:
        raise MeasurementError("no mid-scale frequencies")
    return min(sorted(mid_hz), key=lambda band: abs(mid_hz[band] - target_hz))


def search_band(measure, target_hz, bands=BANDS):
    """(band, {band: Hz}) that the calibration picks for target_hz.

    measure(band) gives the mid-scale frequency. The search is binary on the
    band code, and the neighbour on the other side of the target is counted,
    as the calibration logic does.
    """
    mid = {}

    def at_mid(band):
        if band not in mid:
            mid[band] = measure(band)
            if not math.isfinite(mid[band]) or mid[band] <= 0:
                raise MeasurementError(f"band {band} has no mid-scale frequency")
        return mid[band]

    low, high = 0, bands - 1
    while low < high:
        band = (low + high + 1) // 2
        if at_mid(band) >= target_hz:
            low = band
        else:
            high = band - 1
    candidates = [low] + ([low + 1] if low + 1 < bands else [])
    return pick_band({b: at_mid(b) for b in candidates}, target_hz), mid


def _lock_error(args):
    corner, band, tune, folder, target_hz = args
    path = Path(folder) / f"lock_band{band:02d}_tune{tune:+.5f}"
    return point(corner, band, tune, path, LOCK_START, LOCK_PERIODS, hz=target_hz)[0] - target_hz


def lock_point(corner, folder, target_hz=4e9, workers=2):
    """(band, tune in V, local Kvco in Hz/V) that gives target_hz.

    The band search is binary on the band code with the tune at mid-scale, and
    the neighbour on the other side of the target is counted too, as the
    calibration logic does, so the nearer of the two is kept. The tune is then
    narrowed inside a bracket by regula falsi (Illinois) on long runs until the
    bracket or the last step is under 1 mV.
    """
    folder = Path(folder)

    def short(band, tune):
        return point(corner, band, tune, folder / f"search_band{band:02d}_tune{tune:+.3f}")[0]

    band, _ = search_band(lambda band: short(band, 0.0), target_hz)

    tried = {}

    def long(tune):
        tried[tune] = _lock_error((corner, band, tune, folder, target_hz))
        return tried[tune]

    # bracket from the fine-range ends
    below, above = -TUNE_SPAN, TUNE_SPAN
    if workers > 1:
        with ProcessPoolExecutor(2) as pool:
            jobs = [(corner, band, tune, folder, target_hz) for tune in (below, above)]
            error_below, error_above = pool.map(_lock_error, jobs)
        tried.update({below: error_below, above: error_above})
    else:
        error_below, error_above = long(below), long(above)
    if not error_below <= 0 <= error_above:
        raise MeasurementError(f"band {band} does not reach {target_hz / 1e9:.4f} GHz within "
                               f"±{TUNE_SPAN} V of tune")

    side = 0
    tune = below
    while above - below > TUNE_RESOLUTION:
        step = below - error_below * (above - below) / (error_above - error_below)
        moved = abs(step - tune)
        tune = step
        error = long(tune)
        if error < 0:
            below, error_below = tune, error
            if side < 0:
                error_above /= 2
            side = -1
        else:
            above, error_above = tune, error
            if side > 0:
                error_below /= 2
            side = 1
        if moved < TUNE_RESOLUTION / 2 or error == 0:
            break
    # local slope from the two runs nearest the lock point
    nearest = sorted(tried, key=lambda point: abs(point - tune))[:2]
    kvco = (tried[nearest[0]] - tried[nearest[1]]) / (nearest[0] - nearest[1])
    return band, round(float(tune), 4), float(kvco)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="ring tuning curves at one corner")
    parser.add_argument("--mid", action="store_true", help="add mid-scale tune to the ends of the span")
    parser.add_argument("--all-bands", action="store_true", help="read the overlap on all 32 bands")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--corner", help="locked corner when signoff names none")
    args = parser.parse_args(argv)
    corner = spice.corner(args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "ring")) / corner.name
    tunes = TUNES if args.mid else (-TUNE_SPAN, TUNE_SPAN)
    bands = range(BANDS) if args.all_bands or args.mid else OVERLAP_BANDS
    try:
        table, start = bench_curves(corner, folder, bands, tunes, args.workers)
        result = figures(table)
    except (spice.SimulationError, MeasurementError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1
    with open(folder / "curves.csv", "w") as file:
        file.write("band,tune_v,frequency_hz\n")
        for (band, tune), hz in sorted(table.items()):
            file.write(f"{band},{tune:.3f},{hz:.6e}\n")
    if start != START:
        print(f"# every point timed from {start * 1e9:g} ns, because a point had not settled "
              f"from {START * 1e9:g} ns")
    for name in ("fmin_ghz", "fmax_ghz", "overlap_pct", "step_share", "band0_mid_ghz", "band31_mid_ghz"):
        print(f"{name} = {result[name]:.4f}")
    for name, value in result.items():
        if name.startswith("kvco"):
            print(f"{name} = {value:.4f}")
    print(f"cpu_minutes = {spice.children_cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

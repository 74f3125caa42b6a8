# =============================================================================
# ring_hold.py: held-band drift and tune preset range
# =============================================================================

import argparse
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from rxpll import ring, spice
from rxpll.ring import MeasurementError, search_band

PRESET_BENCH = spice.ROOT / "benches" / "ring_preset.sp"
TARGET_HZ = 4.0e9
HOLD_TEMPS = (-40.0, 125.0)
HOLD_SUPPLIES = (0.665, 0.735)
PRESET_LOW = 2                  # preset[1:0] = 10
PRESET_HIGH = 3                 # preset[1:0] = 11
SLOWEST_BAND = ring.BANDS - 1
FASTEST_BAND = 0

# Run lengths. The search's first point (band 16) runs near 2.7 GHz at the
# slowest corner; every later point and every held band lies near 4 GHz. A
# point below its floor has too few periods and fails rather than reading
# wrong.
SEARCH_FLOOR_HZ = 2.4e9
HOLD_FLOOR_HZ = 3.0e9

# The preset pair and the hold runs are each timed as the ring bench times
# its points. When one run has not settled, every run of its part is repeated
# over the ring bench's later window (at ss with fast passives band 0 at the
# high preset drifts by 3.9% in the short one).
WINDOWS = ((ring.START, ring.PERIODS), (ring.SETTLED_START, ring.SETTLED_PERIODS))


# -----------------------------------------------------------------------------
# Conditions
# -----------------------------------------------------------------------------

@dataclass
class Condition:
    """A corner at another temperature and supply; process and passive spread stay the corner's."""
    corner: spice.Corner
    temp: float
    vdd: float

    @property
    def name(self):
        return f"{self.corner.name}_{self.temp:+.0f}c_{self.vdd * 1000:.0f}mv"

    def header_text(self):
        # The last .temp and .param vdd win, so these follow the corner's own.
        return self.corner.header_text() + f".temp {self.temp:g}\n.param vdd={self.vdd:g}\n"

    def netlist_text(self):
        return self.corner.netlist_text()


def check_temperature(folder, temp):
    """Fail unless every analysis in the run's log was done at temp (°C)."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP\s*=\s*(\S+)", path.read_text())]
    if not found:
        raise spice.SimulationError(f"{path} names no analysis temperature")
    wrong = [value for value in found if abs(value - temp) > 1e-6]
    if wrong:
        raise spice.SimulationError(f"{path}: analysis at {wrong[0]:g} C, not {temp:g} C")


def held_point(condition, band, tune, folder, floor_hz=HOLD_FLOOR_HZ, window=WINDOWS[0]):
    """Frequency (Hz) of the ring bench at one band and tune under a condition, timed over window (start, periods)."""
    start, periods = window
    hz = ring.point(condition, band, tune, folder, start, periods, hz=floor_hz)[0]
    check_temperature(folder, condition.temp)
    return hz


# -----------------------------------------------------------------------------
# Box corners
# -----------------------------------------------------------------------------

def box_corners(temps=HOLD_TEMPS, supplies=HOLD_SUPPLIES):
    """(temp, vdd) at each corner of the temperature and supply box."""
    return [(temp, vdd) for temp in temps for vdd in supplies]


def opposite(temp, vdd, temps=HOLD_TEMPS, supplies=HOLD_SUPPLIES):
    """The box corner across the diagonal from (temp, vdd)."""
    if temp not in temps or vdd not in supplies:
        raise MeasurementError(f"{temp:g} C, {vdd:g} V is not a corner of the box")
    return (temps[1] if temp == temps[0] else temps[0], supplies[1] if vdd == supplies[0] else supplies[0])


def hold_margin(target_hz, lows, highs):
    """(margin in Hz, worst case) of target_hz inside held fine ranges.

    lows and highs map a case to the frequency at tune -0.2 V and +0.2 V. The
    margin is the least of target - low and high - target, so it is negative
    when the target falls outside a range.
    """
    if not lows or not highs:
        raise MeasurementError("no fine-range ends")
    for label, value in list(lows.items()) + list(highs.items()):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{label} has no frequency")
    for label in set(lows) & set(highs):
        if highs[label] <= lows[label]:
            raise MeasurementError(f"{label} does not rise with tune")
    distances = {("low", label): target_hz - value for label, value in lows.items()}
    distances.update({("high", label): value - target_hz for label, value in highs.items()})
    worst = min(sorted(distances, key=str), key=lambda key: distances[key])
    return distances[worst], worst


# -----------------------------------------------------------------------------
# Fixed-band drift
# -----------------------------------------------------------------------------

def _held_job(args):
    condition, band, tune, folder, window = args
    return held_point(condition, band, tune, folder, window=window)


def _search_job(args):
    condition, folder, target_hz, window = args

    measured = []

    def measure(band):
        floor_hz = HOLD_FLOOR_HZ if measured else SEARCH_FLOOR_HZ
        measured.append(band)
        return held_point(condition, band, 0.0, Path(folder) / f"band{band:02d}_tune+0.000", floor_hz, window)

    return search_band(measure, target_hz)


def hold(corner, folder, target_hz=TARGET_HZ, workers=2):
    """Band picked at each corner of the box and its fine range at the opposite corner.

    Process and passive spread stay the corner's own. The margin is the least
    over the four picks, so both diagonals are held in both directions.
    start_ns gives the window in which every run was timed.
    """
    return ring.in_settled_window(
        lambda start, periods: hold_in_window(corner, folder, target_hz, workers, (start, periods)))[0]


def hold_in_window(corner, folder, target_hz, workers, window):
    folder = Path(folder)
    picks = [Condition(corner, temp, vdd) for temp, vdd in box_corners()]
    searches = [(condition, folder / f"search_{condition.name}", target_hz, window) for condition in picks]
    with ProcessPoolExecutor(workers) as pool:
        found = list(pool.map(_search_job, searches))

    jobs, keys = [], []
    for pick, (band, _) in zip(picks, found):
        held = Condition(corner, *opposite(pick.temp, pick.vdd))
        for tune in (-ring.TUNE_SPAN, ring.TUNE_SPAN):
            keys.append((band, tune, pick.name, held.name))
            jobs.append((held, band, tune, folder / f"held_band{band:02d}_{held.name}_tune{tune:+.3f}", window))
    with ProcessPoolExecutor(workers) as pool:
        table = dict(zip(keys, pool.map(_held_job, jobs)))

    lows = {(band, pick, held): hz for (band, tune, pick, held), hz in table.items() if tune < 0}
    highs = {(band, pick, held): hz for (band, tune, pick, held), hz in table.items() if tune > 0}
    margin, worst = hold_margin(target_hz, lows, highs)
    result = {"hold_margin_mhz": margin / 1e6, "worst": worst, "picks": {}, "start_ns": window[0] * 1e9}
    for pick, (band, mid) in zip(picks, found):
        own_lows = {key: hz for key, hz in lows.items() if key[1] == pick.name}
        own_highs = {key: hz for key, hz in highs.items() if key[1] == pick.name}
        result["picks"][pick.name] = (band, mid[band], hold_margin(target_hz, own_lows, own_highs)[0])
    return result, table


# -----------------------------------------------------------------------------
# Preset range
# -----------------------------------------------------------------------------

def preset_point(corner, band, preset, folder, window=WINDOWS[0]):
    """(Hz at ph0, {printed values}) for one band at a tune preset, from the real taps, timed over window."""
    start, periods = window
    tstop = ring.stop_time(band, start, periods)
    folder = Path(folder)
    for kick in ring.KICKS:
        try:
            values = spice.run(corner, PRESET_BENCH.read_text(), folder,
                               params=dict(band=band, preset=preset, kick=kick, tstop=tstop), stop=tstop)
            break
        except spice.SimulationError as error:
            if "op failed" not in str(error) or kick == ring.KICKS[-1]:
                raise
    for name in ("tune_start_v", "tune_v"):
        if name not in values:
            raise MeasurementError(f"{folder}: {name} was not printed")
    time, ph0, _ = spice.read_table(folder / "waves.txt", 2)
    hz = ring.frequency(time, ph0, start, min_periods=max(2, int(periods) - 1), max_spread=ring.POINT_SPREAD)
    return hz, values


def _preset_job(args):
    return preset_point(*args)


def preset_range(corner, folder, workers=2):
    """Slowest band at the low preset and fastest band at the high preset, and the window start (preset_start_ns)."""
    return ring.in_settled_window(lambda start, periods: preset_in_window(corner, folder, workers, (start, periods)))[0]


def preset_in_window(corner, folder, workers, window):
    folder = Path(folder)
    jobs = [(corner, SLOWEST_BAND, PRESET_LOW, folder / f"preset_band{SLOWEST_BAND:02d}_low", window),
            (corner, FASTEST_BAND, PRESET_HIGH, folder / f"preset_band{FASTEST_BAND:02d}_high", window)]
    with ProcessPoolExecutor(workers) as pool:
        (low_hz, low), (high_hz, high) = pool.map(_preset_job, jobs)
    return {"preset_fmin_ghz": float(low_hz) / 1e9, "preset_fmax_ghz": float(high_hz) / 1e9,
            "preset_low_tune_v": low["tune_v"], "preset_high_tune_v": high["tune_v"],
            "preset_low_tune_start_v": low["tune_start_v"], "preset_high_tune_start_v": high["tune_start_v"],
            "preset_start_ns": window[0] * 1e9}


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="held-band drift and tune preset range at one corner")
    parser.add_argument("--corner", help="locked corner outside signoff (default tt)")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    corner = spice.corner(args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "ring_hold" / corner.name))
    try:
        presets = preset_range(corner, folder / "preset", workers=args.workers)
        drift, table = hold(corner, folder / "hold", workers=args.workers)
    except (spice.SimulationError, MeasurementError) as error:
        print(f"ring hold bench failed: {error}", file=sys.stderr)
        return 1

    with open(folder / "hold.csv", "w") as file:
        file.write("band,tune_v,picked_at,held_at,frequency_hz\n")
        for (band, tune, pick, held), hz in sorted(table.items()):
            file.write(f"{band},{tune:.3f},{pick},{held},{hz:.6e}\n")
    side, (band, pick, held) = drift["worst"]
    print(f"hold_margin_mhz = {drift['hold_margin_mhz']:.1f}")
    for index, (name, (own_band, mid_hz, margin)) in enumerate(drift["picks"].items()):
        print(f"hold_pick{index}_band = {own_band}")
        print(f"hold_pick{index}_mid_ghz = {mid_hz / 1e9:.4f}")
        print(f"hold_pick{index}_margin_mhz = {margin / 1e6:.1f}")
        print(f"hold pick {index}: {name}")
    print(f"hold worst: band {band} picked at {pick}, held at {held}, {side} end of the fine range")
    for name in ("preset_fmin_ghz", "preset_fmax_ghz"):
        print(f"{name} = {presets[name]:.4f}")
    for name in ("preset_low_tune_v", "preset_high_tune_v", "preset_low_tune_start_v", "preset_high_tune_start_v"):
        print(f"{name} = {presets[name]:.4f}")
    for part, start_ns in (("hold", drift["start_ns"]), ("preset", presets["preset_start_ns"])):
        if start_ns != WINDOWS[0][0] * 1e9:
            print(f"# every {part} run timed from {start_ns:g} ns, because a run had not settled "
                  f"from {WINDOWS[0][0] * 1e9:g} ns")
    print(f"cpu_minutes = {spice.children_cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

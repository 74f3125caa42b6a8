# =============================================================================
# blocks.py: trimmed loop bandwidth, held bandwidth and divider counts
# =============================================================================

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rxpll import calibration, divider, fit, noise, plant, spice
from rxpll.ring import MeasurementError
from rxpll.ring_hold import Condition

CLAMP = (0, 31)
COLD, HOT = -40.0, 125.0
WORKERS = 2
NOISE_WORKERS = 3
DIVIDER_WORKERS = 2
KICKED_TUNE_TOLERANCE = 0.1e-3


def held_temperatures(temp):
    """The other end of the temperature range, or both ends from a temperature between them."""
    if temp <= COLD + 1:
        return (HOT,)
    if temp >= HOT - 1:
        return (COLD,)
    return (COLD, HOT)


# -----------------------------------------------------------------------------
# Held curve
# -----------------------------------------------------------------------------

def quadratic_curve(points):
    """Curve through three or more (tune, Hz) points, as a least-squares parabola."""
    tunes, hz = zip(*sorted(points))
    if len(tunes) < 3 or not all(math.isfinite(value) and value > 0 for value in hz):
        raise MeasurementError("a held curve needs three finite frequencies")
    fit_coefficients = np.polyfit(tunes, hz, 2)
    return lambda tune: float(np.polyval(fit_coefficients, tune))


# -----------------------------------------------------------------------------
# Worst figures
# -----------------------------------------------------------------------------

def summary(rows):
    """Worst bandwidth, phase margin and trim margin over the rows of each N.

    A row is {"bandwidth_hz", "phase_margin_deg", "trim", "failed"}. A failed
    row counts as zero bandwidth and phase margin and a trim margin of -1, so
    that it fails the rows rather than dropping out of them.
    """
    if not rows:
        raise MeasurementError("no N was calibrated")
    lows, highs, margins, trims = [], [], [], []
    for n, row in rows.items():
        if row["failed"]:
            lows.append(0.0)
            margins.append(0.0)
            trims.append(-1)
            continue
        for name in ("bandwidth_hz", "phase_margin_deg"):
            if not math.isfinite(row[name]):
                raise MeasurementError(f"N = {n}: {name} is not a number")
        lows.append(row["bandwidth_hz"])
        highs.append(row["bandwidth_hz"])
        margins.append(row["phase_margin_deg"])
        trims.append(min(row["trim"] - CLAMP[0], CLAMP[1] - row["trim"]))
    return {"bandwidth_min_mhz": min(lows) / 1e6, "bandwidth_max_mhz": max(highs, default=0.0) / 1e6,
            "phase_margin_deg": min(margins), "trim_margin_codes": min(trims)}


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def record_hz(record, band):
    """Mid-scale Hz of a band in a plant record."""
    return plant.Plant(record).curve(band)(0.0)


def held_rows(corner, record, rows, temps, folder, pool):
    """Loop figures with each N's band and trim frozen, at each other temperature; {(temp, N): row}."""
    bands = sorted({row["band"] for row in rows.values() if not row["failed"]})
    runs = {}
    for temp in temps:
        condition = Condition(corner, temp, corner.vdd)
        place = Path(folder) / f"held{temp:+.0f}"
        runs[temp] = (pool.submit(fit.pump_dc, condition, place / "dc"),
                      [pool.submit(fit.sweep, condition, band, fit.HELD_TUNES, place / f"band{band:02d}",
                                   record_hz(record, band)) for band in bands])
    held = {}
    for temp, (dc, sweeps) in runs.items():
        curves = {band: quadratic_curve(job.result().items()) for band, job in zip(bands, sweeps)}
        icp, _ = dc.result()
        for n, row in rows.items():
            if row["failed"]:
                held[temp, n] = dict(row)
                continue
            band = row["band"]
            entry = {"band": band, "trim": row["trim"], "failed": False}
            try:
                tune = calibration.lock_tune(curves[band], n * fit.FREF_HZ)
            except MeasurementError:
                entry.update(failed=True, bandwidth_hz=math.nan, phase_margin_deg=math.nan)
                held[temp, n] = entry
                continue
            entry["tune_v"] = tune
            entry["kvco_hz_per_v"] = calibration.local_slope(curves[band], tune)
            entry["bandwidth_hz"], entry["phase_margin_deg"], _ = calibration.loop_figures(
                entry["kvco_hz_per_v"], n, icp[row["trim"]], record["filter"])
            held[temp, n] = entry
    return held


def divider_part(corner, band, tune, drive, folder):
    """(band, tune, drive, miscounts, judged pairs, step cap) of the divider through a phase buffer at one ring setting."""
    found, judged, step = divider.buffer_counts(corner, Path(folder) / f"band{band:02d}_tune{tune:+.1f}", drive)
    return band, tune, drive, found, judged, step


def divider_counts(parts):
    """Wrong counts over the slowest and fastest ring settings, from finished runs."""
    wrong = 0
    for band, tune, drive, found, judged, step in parts:
        print(f"# divider on band {band} at {tune:+.1f} V ({drive['ring_ghz']:.3f} GHz, "
              f"{drive['ring_swing_v']:.3f} V at {drive['ring_vcm_v']:.3f} V, edge {drive['ring_edge_ps']:.0f} ps, "
              f"{drive['source_ohm']:.0f} Ohm, {step * 1e12:g} ps step): "
              + " ".join(f"{count}/{code}" for count, code in judged))
        wrong += found
    return wrong


# -----------------------------------------------------------------------------
# Noise budget
# -----------------------------------------------------------------------------
# The jitter rows stand at tt alone, so the noise part runs there only. Its
# kicked ring run is the bench's longest single run, so it starts as soon as
# a round of the fit has measured the band that N = 16 is expected to keep,
# at the lock tune on that band's curve. The rest of the budget follows the
# calibration, and the kicked run is made again if the logic kept another
# band or the tune moved.

def noise_runs(corner, args):
    return corner.name == "tt" and not args.no_noise


class EarlyKicks:
    """The kicked ring run at N = 16's expected lock point, started from the fit's rounds."""

    def __init__(self, corner, folder, pool, n=noise.N_LOCK):
        self.corner, self.folder, self.pool, self.n = corner, Path(folder), pool, n
        self.band = self.tune = self.future = None

    def measured(self, settled, curves):
        band = settled.get(self.n)
        if self.future is not None or band is None or len(curves.get(band, ())) < 5:
            return
        curve = plant.Curve([list(point) for point in curves[band]], f"band {band}")
        self.band, self.tune = band, calibration.lock_tune(curve, self.n * fit.FREF_HZ)
        self.future = self.pool.submit(noise.ring_run, self.corner, band, self.tune, self.n * fit.FREF_HZ,
                                       self.folder / "isf")

    def result_at(self, band, tune):
        """The early run if it was made at this band and tune, else None."""
        if self.future is None:
            return None
        found = self.future.result()
        if band != self.band or abs(tune - self.tune) > KICKED_TUNE_TOLERANCE:
            print(f"# the kicked ring run on band {self.band} at {self.tune:+.4f} V is made again on band {band} "
                  f"at {tune:+.4f} V")
            return None
        return found


def noise_part(corner, rows, record, folder, pool, early=None):
    """A future of the noise budget at the N = 16 lock point."""
    row = rows.get(noise.N_LOCK)
    if row is None or row["failed"]:
        raise MeasurementError(f"N = {noise.N_LOCK} did not calibrate, so the noise budget has no lock point")

    def budget():
        kicked = early.result_at(row["band"], row["tune_v"]) if early else None
        place = folder / "noise"
        return noise.jitter_budget(corner, row["band"], row["tune_v"], row["kvco_hz_per_v"], row["trim"],
                                   record["icp_per_code_a"][row["trim"]], record["filter"], place,
                                   kicked=kicked)
    return pool.submit(budget)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trimmed loop bandwidth and divider counts at one corner")
    parser.add_argument("--corner", help="locked corner when signoff names none")
    parser.add_argument("--no-divider", action="store_true", help="leave out the divider counts")
    parser.add_argument("--no-noise", action="store_true", help="leave out the noise budget at tt")
    parser.add_argument("--workers", type=int, help="one pool of this many runs for every job, divider included")
    args = parser.parse_args(argv)
    from rxpll import logic

    start = spice.cpu_seconds()
    try:
        corner = spice.corner(args.corner)
        folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "blocks")) / corner.name
        # The static offset moves no bandwidth figure, and its PFD run costs
        # more than the rest of the fit's DC work, so zero stands in here.
        # The divider counts start as soon as the probes give the ring's
        # drive at the slowest and fastest setting, and the fit goes on
        # beside them.
        # At tt the noise runs take a third worker, because a planted
        # fault on the jitter row reruns this bench there alone. The
        # divider counts have workers of their own, so that their two long
        # runs do not hold up the fit's rounds.
        if args.workers is not None and args.workers < 1:
            raise ValueError(f"--workers must be 1 or more, not {args.workers}")
        with ThreadPoolExecutor(args.workers or (NOISE_WORKERS if noise_runs(corner, args) else WORKERS)) as pool, \
                ThreadPoolExecutor(DIVIDER_WORKERS) as divider_pool:
            # No job waits on one submitted after it, so a shared pool cannot stall.
            if args.workers:
                divider_pool = pool
            jobs = []
            early = EarlyKicks(corner, folder / "noise", pool) if noise_runs(corner, args) else None

            def probed(probes):
                if not args.no_divider:
                    jobs.extend(divider_pool.submit(divider_part, corner, band, tune, probes[band].drive(tune),
                                                    folder / "divider")
                                for band, tune in divider.SETTINGS)

            record = fit.plant_record(corner, folder / "fit", pool, offset=False, probed=probed,
                                      measured=early.measured if early else None)
            record["source"] = "python3 -m rxpll.blocks " + " ".join(argv if argv is not None else sys.argv[1:])
            results = calibration.calibrate_measured(corner, record, folder, logic.calibrate)
            rows = calibration.calibrated_rows(record, results)
            figures = summary(rows)
            budget = noise_part(corner, rows, record, folder, pool, early) if noise_runs(corner, args) else None
            held = held_rows(corner, record, rows, held_temperatures(corner.temp), folder, pool)
            held_figures = summary(held)
            settings = [job.result() for job in jobs]
            noise_error = None
            if budget is not None:
                try:
                    budget = budget.result()
                except (spice.SimulationError, MeasurementError, ValueError) as error:
                    noise_error, budget = error, None
        wrong = None if args.no_divider else divider_counts(settings)
    except (spice.SimulationError, MeasurementError, plant.PlantError, ValueError, logic.BenchError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        return 1

    print(f"# corner {corner.name}, held at {', '.join(f'{t:+.0f} C' for t in held_temperatures(corner.temp))}")
    for n, row in rows.items():
        text = "calibration failed" if row["failed"] else (
            f"tune {row['tune_v']:+.4f} V  kvco {row['kvco_hz_per_v'] / 1e9:.3f} GHz/V  "
            f"bandwidth {row['bandwidth_hz'] / 1e6:.2f} MHz  pm {row['phase_margin_deg']:.1f}  "
            f"-3 dB {row['bandwidth_3db_hz'] / 1e6:.2f} MHz")
        print(f"# N = {n}: band {row['band']} trim {row['trim']}  {text}")
        print(f"trim_code_n{n} = {row['trim']}")
        print(f"trim_clamp_distance_n{n} = {min(row['trim'] - CLAMP[0], CLAMP[1] - row['trim'])}")
    for (temp, n), row in held.items():
        text = "lost" if row["failed"] else (f"tune {row['tune_v']:+.4f} V  bandwidth {row['bandwidth_hz'] / 1e6:.2f} MHz  "
                                             f"pm {row['phase_margin_deg']:.1f}")
        print(f"# held at {temp:+.0f} C, N = {n}: {text}")
    for name in ("bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"trim_margin_codes = {figures['trim_margin_codes']}")
    good = [row["bandwidth_3db_hz"] for row in rows.values() if not row["failed"]]
    print(f"bandwidth_3db_min_mhz = {min(good, default=0.0) / 1e6:.3f}")
    print(f"bandwidth_3db_max_mhz = {max(good, default=0.0) / 1e6:.3f}")
    print(f"held_bandwidth_min_mhz = {held_figures['bandwidth_min_mhz']:.3f}")
    print(f"held_bandwidth_max_mhz = {held_figures['bandwidth_max_mhz']:.3f}")
    print(f"held_phase_margin_deg = {held_figures['phase_margin_deg']:.3f}")
    if wrong is not None:
        print(f"divider_miscounts = {wrong}")
    if budget is not None:
        noise.report(budget, noise.N_LOCK * fit.FREF_HZ)
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")
    if noise_error is not None:
        print(f"blocks bench failed: noise budget: {noise_error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

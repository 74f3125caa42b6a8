# =============================================================================
# calibration.py: each N's band, tune, Kvco and trim after calibration
# =============================================================================

import math
from pathlib import Path

from rxpll import fit, loop, plant
from rxpll.ring import MeasurementError

N_VALUES = fit.N_VALUES


# -----------------------------------------------------------------------------
# Loop at a lock point
# -----------------------------------------------------------------------------

def lock_tune(curve, target_hz, span=0.2):
    """Tune (V) within ±span at which the curve gives target_hz, by bisection."""
    low, high = -span, span
    if not curve(low) <= target_hz <= curve(high):
        raise MeasurementError(f"{target_hz / 1e9:.4f} GHz lies outside the band's ±{span} V of tune")
    for _ in range(60):
        middle = (low + high) / 2
        if curve(middle) < target_hz:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def local_slope(curve, tune):
    """Slope (Hz/V) of a curve at tune, from a central difference of 1 mV."""
    slope = (curve(tune + 0.5e-3) - curve(tune - 0.5e-3)) / 1e-3
    if not math.isfinite(slope) or slope <= 0:
        raise MeasurementError(f"the tuning curve does not rise at {tune:+.4f} V")
    return slope


def loop_figures(kvco, n, icp, passives, fref=fit.FREF_HZ):
    """Crossover (Hz), phase margin (degrees) and closed-loop -3 dB bandwidth (Hz)."""
    model = loop.Loop(kvco=kvco, n=n, icp=icp, r=passives["r_ohm"], c1=passives["c1_f"], c2=passives["c2_f"],
                      fref=fref)
    return loop.crossover_hz(model), loop.phase_margin_deg(model), loop.closed_loop_3db_hz(model)


# -----------------------------------------------------------------------------
# Rows from the logic's results
# -----------------------------------------------------------------------------

def calibrated_rows(record, results):
    """Loop figures at each N from the band and trim code that the logic left."""
    model = plant.Plant(record)
    rows = {}
    for n in N_VALUES:
        result = results[n]
        row = {"band": result["band"], "trim": result["trim"], "failed": bool(result["cal_fail"]) or not result["locked"],
               "bandwidth_hz": math.nan, "phase_margin_deg": math.nan, "bandwidth_3db_hz": math.nan}
        if not row["failed"]:
            curve = model.curve(result["band"])
            tune = lock_tune(curve, n * fit.FREF_HZ)
            row["tune_v"] = tune
            row["kvco_hz_per_v"] = local_slope(curve, tune)
            row["bandwidth_hz"], row["phase_margin_deg"], row["bandwidth_3db_hz"] = loop_figures(
                row["kvco_hz_per_v"], n, record["icp_per_code_a"][result["trim"]], record["filter"])
        rows[n] = row
    return rows


def calibrate_measured(corner, record, folder, calibrate, attempts=2):
    """The logic's results, once every band it settles on has a measured curve.

    A band that the logic keeps against the fit's expectation (a count that
    falls the other way within one count of the target) is measured and the
    calibration is run again.
    """
    for attempt in range(attempts):
        results = calibrate(record, N_VALUES, Path(folder) / f"logic{attempt}")
        measured = {int(band) for band, points in record["bands"].items()
                    if int(band) in record["measured_bands"] and len(points) >= 5}
        chosen = {results[n]["band"] for n in N_VALUES if not results[n]["cal_fail"]}
        if chosen <= measured:
            return results
        for band in sorted(chosen - measured):
            print(f"# the logic kept band {band}, which is measured now")
            points = fit.sweep(corner, band, fit.CURVE_TUNES,
                               Path(folder) / "fit" / f"band{band:02d}", plant.Plant(record).curve(band)(0.0))
            record["bands"][str(band)] = [[float(t), float(hz)] for t, hz in sorted(points.items())]
            record["measured_bands"] = sorted(set(record["measured_bands"]) | {band})
    raise MeasurementError(f"the logic settled on bands {sorted(chosen - measured)}, which the fit did not measure")

# =============================================================================
# lock.py: transistor lock run at N = 16 and its figures
# =============================================================================

import os
import resource
import sys
from pathlib import Path

import numpy as np

from rxpll import measure, ring, spice

BENCH = spice.ROOT / "benches" / "lock.sp"
N = 16
FREF = 250e6
TREF = 1 / FREF
CYCLES = 40
WINDOW = 16
STEP = 20e-12
PRE_RUN = 14e-9
RELEASE_AHEAD = 1e-9


def run_folder(name):
    base = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "lock"))
    return base / name


def waveforms(path):
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 5 or data.shape[0] < 100:
        raise spice.SimulationError(f"{path} does not hold time, ref, fb, ph0 and supply current")
    return {"time": data[:, 0], "ref": data[:, 1], "fb": data[:, 2], "ph0": data[:, 3], "supply": data[:, 4]}


# -----------------------------------------------------------------------------
# Release point
# -----------------------------------------------------------------------------
# The loop is held open while the ring and divider settle.  A first run finds
# the divider's edges; the second releases the PFD a little before one of them
# and places the reference edge 20 ps ahead of it.

def release_point(corner, band, tune, vdd):
    folder = run_folder("settle")
    params = dict(band=band, tune=tune, ref_delay=0, release=1, cycles=0, tstop=PRE_RUN)
    body = BENCH.read_text().replace(".param tstop={release+cycles*tref}", f".param tstop={PRE_RUN}")
    spice.run(corner, body, folder, params, stop=PRE_RUN)
    wave = waveforms(folder / "lock.dat")
    edges = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    settled = edges[edges > PRE_RUN - 3.5 * TREF]
    if len(settled) < 2:
        raise spice.SimulationError("the divider gave fewer than two edges in the settling run")
    period = np.diff(edges[edges > PRE_RUN / 2]).mean()
    if abs(period - TREF) > 0.02 * TREF:
        raise spice.SimulationError(f"the divider period is {period * 1e9:.3f} ns, not 4 ns: wrong band or tune")
    target = settled[0]
    release = target - RELEASE_AHEAD
    ref_delay = (target - STEP) % TREF
    return release, ref_delay, target


# -----------------------------------------------------------------------------
# Lock run
# -----------------------------------------------------------------------------

def lock_run(corner, band, tune, vdd):
    release, ref_delay, _ = release_point(corner, band, tune, vdd)
    stop = release + CYCLES * TREF
    folder = run_folder("lock")
    params = dict(band=band, tune=tune, ref_delay=ref_delay, release=release, cycles=CYCLES)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(corner, BENCH.read_text(), folder, params, stop=stop, timeout=3 * 3600)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    return waveforms(folder / "lock.dat"), release, cpu


def figures(wave, release, vdd):
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    ref = ref[(ref > release) & (ref < release + CYCLES * TREF)]
    errors = measure.phase_errors(ref, fb)
    if len(errors) < WINDOW + 1:
        raise spice.SimulationError(f"only {len(errors)} reference cycles were paired")
    last = errors[-WINDOW:]
    start, stop = ref[-WINDOW], ref[-WINDOW] + WINDOW * TREF
    out = measure.crossings(wave["time"], wave["ph0"], vdd / 2, "rise")
    out = out[(out >= start) & (out < stop)]
    return {
        "wander_ps": measure.wander_ps(last),
        "static_phase_ps": measure.static_phase_ps(last),
        "spur_dbc": measure.spur_dbc(out, FREF),
        "power_mw": measure.average_power_mw(wave["time"], wave["supply"], vdd, start, stop),
        "first_error_ps": errors[0] * 1e12,
    }, errors


def main():
    corner = spice.corner()
    vdd = corner.vdd
    try:
        band, tune = ring.lock_point(corner, run_folder("ring"), N * FREF)
        wave, release, cpu = lock_run(corner, band, tune, vdd)
        values, errors = figures(wave, release, vdd)
    except (spice.SimulationError, ValueError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        return 1
    print(f"band = {band}")
    print(f"tune_v = {tune:.4f}")
    print(f"lock_cpu_s = {cpu:.0f}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    np.savetxt(run_folder("lock") / "errors.txt", errors)
    return 0


if __name__ == "__main__":
    sys.exit(main())

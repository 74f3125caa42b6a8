# =============================================================================
# lock.py: transistor lock run at N = 16 and its figures
# =============================================================================

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from concurrent.futures import ProcessPoolExecutor

from rxpll import loop, measure, pump, ring, spice

BENCH = spice.ROOT / "benches" / "lock.sp"
N = 16
FREF = 250e6
TREF = 1 / FREF
CYCLES = 40
WINDOW = 16
STEP = 20e-12
PRE_RUN = 22e-9
RELEASE_AHEAD = 1e-9
FREE_RUN_WINDOW = 4e-9
TUNE_TOLERANCE = 1e-3
CORRECTIONS = 3
STEP_CAP = 2e-12


def run_folder(name):
    base = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "lock"))
    return base / name


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def waveforms(path):
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 5 or data.shape[0] < 100:
        raise spice.SimulationError(f"{path} does not hold time, ref, fb, ph0 and supply current")
    return {"time": data[:, 0], "ref": data[:, 1], "fb": data[:, 2], "ph0": data[:, 3], "supply": data[:, 4]}


# -----------------------------------------------------------------------------
# Free run and release point
# -----------------------------------------------------------------------------
# The loop is held open while the ring, buffers and divider settle.  The
# buffers' self-bias moves the ring's load for about 20 ns, so the ring
# bench's lock point is checked on the whole deck and corrected by the local
# Kvco.  The last free run gives the divider's edges; the lock run repeats it
# exactly up to the release, which comes a little before one of those edges,
# with the reference edge 20 ps ahead of it.

def free_run(corner, band, tune, vdd, name, cap=STEP_CAP):
    folder = run_folder(name)
    params = dict(band=band, tune=tune, ref_delay=0, release=1, cycles=0, tmax=cap)
    body = BENCH.read_text().replace(".param tstop={release+cycles*tref}", f".param tstop={PRE_RUN}")
    spice.run(corner, body, folder, params, stop=PRE_RUN)
    return waveforms(folder / "lock.dat")


def settled_frequency(wave, vdd):
    edges = measure.crossings(wave["time"], wave["ph0"], vdd / 2, "rise")
    edges = edges[edges > wave["time"][-1] - FREE_RUN_WINDOW]
    if len(edges) < 8:
        raise spice.SimulationError("ph0 gave too few edges at the end of the free run")
    return 1.0 / np.polyfit(np.arange(len(edges)), edges, 1)[0]


def release_point(wave, vdd):
    edges = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    late = edges[edges > PRE_RUN / 2]
    if len(late) < 2:
        raise spice.SimulationError("the divider gave fewer than two edges in the free run")
    period = np.diff(late).mean()
    if abs(period - TREF) > 0.002 * TREF:
        raise spice.SimulationError(f"the divider period is {period * 1e9:.4f} ns, not 4 ns")
    target = edges[edges > PRE_RUN - 1.5 * TREF][0]

    # The free run's reference source starts its edges at whole periods, so
    # the reference driver's delay is where ref_in crosses after them.
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    ref = ref[ref > TREF / 2]
    if len(ref) < 2:
        raise spice.SimulationError("the reference gave fewer than two edges in the free run")
    delay = float(np.median(ref - np.round(ref / TREF) * TREF))
    return target - RELEASE_AHEAD, (target - STEP - delay) % TREF


def settle_tune(corner, band, tune, kvco, vdd, cap=STEP_CAP):
    for attempt in range(CORRECTIONS):
        wave = free_run(corner, band, tune, vdd, f"free{attempt}", cap)
        error = settled_frequency(wave, vdd) - N * FREF
        if abs(error / kvco) < TUNE_TOLERANCE:
            return tune, error, wave
        tune -= error / kvco
    raise spice.SimulationError(f"the free-running ring is still {error / 1e6:.2f} MHz off after "
                                f"{CORRECTIONS} tune corrections")


# -----------------------------------------------------------------------------
# Lock run
# -----------------------------------------------------------------------------

def lock_run(corner, band, tune, wave, vdd, cap=STEP_CAP):
    release, ref_delay = release_point(wave, vdd)
    stop = release + CYCLES * TREF
    folder = run_folder("lock")
    params = dict(band=band, tune=tune, ref_delay=ref_delay, release=release, cycles=CYCLES, tmax=cap)
    spice.run(corner, BENCH.read_text(), folder, params, stop=stop, timeout=3 * 3600)
    return waveforms(folder / "lock.dat"), release


def figures(wave, release, vdd):
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    ref = ref[(ref > release) & (ref < release + CYCLES * TREF)]
    errors = measure.phase_errors(ref, fb)
    if len(errors) < WINDOW + 1:
        raise spice.SimulationError(f"only {len(errors)} reference cycles were paired")
    last = errors[-WINDOW:]
    start, stop = ref[-WINDOW - 1], ref[-1]
    out = measure.crossings(wave["time"], wave["ph0"], vdd / 2, "rise")
    out = out[(out >= start) & (out < stop)]
    return {
        "wander_ps": measure.wander_ps(last),
        "static_phase_ps": measure.static_phase_ps(last),
        "spur_dbc": measure.spur_dbc(out, FREF),
        "power_mw": measure.average_power_mw(wave["time"], wave["supply"], vdd, start, stop),
        "first_error_ps": errors[0] * 1e12,
    }, errors


# -----------------------------------------------------------------------------
# Model on the same run
# -----------------------------------------------------------------------------
# The model takes the local Kvco of the lock point, the pump's charge gain and
# its static offset from the PFD bench at this corner and tune, and the free
# run's residual frequency error as a tune offset.

def pump_at_lock(corner, tune):
    offsets, rows, supply = pump.pfd_cycles(corner, run_folder("pfd"), tune)
    return pump.pfd_figures(offsets, rows, supply, corner.vdd)


def model_errors(corner, kvco, pump_figures, free_error, errors):
    params = corner.params
    fitted = loop.FIRST_CUT.scaled(params.get("res_scale", 1.0), params.get("cap_scale", 1.0),
                                   kvco=kvco, icp=pump_figures["charge_gain_ua"] * 1e-6)
    return loop.phase_step(fitted, float(errors[0]), len(errors), offset=pump_figures["static_offset_ps"] * 1e-12,
                           tune_offset=free_error / kvco)


def model_error_pct(model, errors):
    model, errors = np.asarray(model, dtype=float), np.asarray(errors, dtype=float)
    if model.shape != errors.shape or len(errors) == 0:
        raise ValueError("the model and the transistor run cover different cycles")
    return float(np.max(np.abs(model - errors))) / STEP * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lock run at one corner")
    parser.add_argument("--corner", help="locked corner when signoff names none")
    parser.add_argument("--step", type=float, default=STEP_CAP * 1e12, help="transient step cap in ps")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    corner = spice.corner(args.corner)
    vdd = corner.vdd
    cap = args.step * 1e-12
    cpu = {}
    try:
        started = children_cpu()
        band, bench_tune, kvco = ring.lock_point(corner, run_folder("ring"), N * FREF, workers=args.workers)
        cpu["ring"], started = children_cpu() - started, children_cpu()
        tune, free_error, wave = settle_tune(corner, band, bench_tune, kvco, vdd, cap)
        cpu["free"], started = children_cpu() - started, children_cpu()
        if args.workers > 1:
            with ProcessPoolExecutor(1) as pool:
                fitted = pool.submit(pump_at_lock, corner, tune)
                wave, release = lock_run(corner, band, tune, wave, vdd, cap)
                pump_figures = fitted.result()
            cpu["lock_pfd"] = children_cpu() - started
        else:
            wave, release = lock_run(corner, band, tune, wave, vdd, cap)
            cpu["lock"], started = children_cpu() - started, children_cpu()
            pump_figures = pump_at_lock(corner, tune)
            cpu["pfd"] = children_cpu() - started
        values, errors = figures(wave, release, vdd)
        np.savetxt(run_folder("lock") / "errors.txt", errors)
        if abs(errors[0] - STEP) > 0.1 * STEP:
            raise spice.SimulationError(f"the lock run started {errors[0] * 1e12:.2f} ps off lock, not 20 ps")
        model = model_errors(corner, kvco, pump_figures, free_error, errors)
        np.savetxt(run_folder("lock") / "model_errors.txt", model)
        values["model_error_pct"] = model_error_pct(model, errors)
    except (spice.SimulationError, ValueError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        return 1
    print(f"band = {band}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"ring_bench_tune_v = {bench_tune:.4f}")
    print(f"tune_v = {tune:.5f}")
    print(f"free_run_error_ppm = {free_error / (N * FREF) * 1e6:.1f}")
    print(f"step_cap_ps = {cap * 1e12:g}")
    for part, seconds in cpu.items():
        print(f"{part}_cpu_s = {seconds:.0f}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print(f"pump_static_offset_ps = {pump_figures['static_offset_ps']:.3f}")
    print(f"pump_charge_gain_ua = {pump_figures['charge_gain_ua']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

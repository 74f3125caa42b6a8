# =============================================================================
# lock.py: transistor lock run at N = 16 and its figures
# =============================================================================

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from concurrent.futures import Future, ProcessPoolExecutor, ThreadPoolExecutor

from rxpll import loop, measure, mismatch, pump, ring, spice

BENCH = spice.ROOT / "benches" / "lock.sp"
SETTLE_BENCH = spice.ROOT / "benches" / "lock_settle.sp"
FILTER = spice.ROOT / "circuits" / "filter.sp"
CM_BENCH = spice.ROOT / "benches" / "lock_cm.sp"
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
SLOPE_STEP = 0.05
CM_DRIFT_LIMIT = 0.25e-3
CM_PROBE = 10e-3
CM_CYCLES = 3
SETTLE_CAP = 2e-12
SETTLE_FIRST = 1.5e-9
SHORT_CYCLES = 10
SHORT_FREE_RUN = 34e-9
SHORT_TAIL = 0.5e-9
SHORT_CAP = 2e-12
SHORT_STEP = 20e-12
AIM_TOLERANCE = 0.5e-12
RESTART_SETTLE = 0.3e-9
DRIFT_START = 12e-9
# At ss and -40 C the core ran 8 MHz (3.4 mV of tune) off the ring bench's
# settled lock point.  A Kvco 3% off leaves 0.15 mV of a 5 mV correction.
CORRECTION_LIMIT = 5e-3
POWER_CYCLES = 4
SIGN_THRESHOLD = 2e-12
SIGN_LEAST = 4
DIRECTIONS = {"late": 1, "early": -1}

# Ring bench window of the lock point
SETTLED_START = 8e-9
SETTLED_PERIODS = 16

# End bands at mid-tune as the ring was sized (band 0 at 4.75 GHz, band 31 at
# 3.25 GHz).  They only place the band search's first run and its first step.
NOMINAL_FAST = 4.75e9
NOMINAL_SLOW = 3.25e9

# The PFD bench stops before its last cycle (+100 ps), which feeds neither the
# static offset nor the charge gain.  At the transistor runs' cap these moved
# by 0.001 ps and 0.14% from the bench's own 1 ps step at tt.
PFD_CYCLES = 9


def run_folder(name):
    base = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "lock"))
    return base / name


def samples(path, columns, what):
    """Rows of a wrdata file, each time point once."""
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != columns or data.shape[0] < 100:
        raise spice.SimulationError(f"{path} does not hold {what}")
    return data[spice.new_times(data[:, 0])]


def waveforms(path):
    data = samples(path, 5, "time, ref, fb, ph0 and supply current")
    return {"time": data[:, 0], "ref": data[:, 1], "fb": data[:, 2], "ph0": data[:, 3], "supply": data[:, 4]}


# -----------------------------------------------------------------------------
# Lock point from the ring bench
# -----------------------------------------------------------------------------
# The band comes from the ring bench's binary search on its short runs.  The
# tune and the local Kvco come from two or three runs read from 8 ns on,
# because the ring's frequency falls by about 1% over its first 4 ns while
# the phase buffers' self-bias settles (band 11 at tt: 3.974 GHz over the
# ring bench's lock window, 3.941 GHz from 12 ns on).  The core's own free
# run then takes out what is left.

def _ring_error(args):
    corner, band, tune, folder = args
    path = Path(folder) / f"lock_band{band:02d}_tune{tune:+.5f}"
    return ring.point(corner, band, tune, path, SETTLED_START, SETTLED_PERIODS, hz=N * FREF)[0] - N * FREF


def secant(tried):
    """Tune where the line through the two tried tunes nearest the last one crosses zero, and its slope."""
    last = list(tried)[-1]
    near = sorted(tried, key=lambda tune: abs(tune - last))[:2]
    slope = (tried[near[0]] - tried[near[1]]) / (near[0] - near[1])
    if not slope > 0:
        raise spice.SimulationError(f"the ring's Kvco near {last:+.3f} V is {slope / 1e9:.3f} GHz/V")
    return near[0] - tried[near[0]] / slope, slope


def near_band(measure, target_hz, bands=ring.BANDS):
    """(band, {band: Hz}) that the calibration's binary search picks, from runs placed near the answer.

    The period rises almost linearly with the band code, so each run goes to
    the untried band nearest where the line through the two runs nearest the
    target (the nominal slope after the first run) reaches it.  The search
    ends when the slowest band that is fast enough and its slower neighbour
    have both run, and the nearer of the two is kept, as the calibration does.
    """
    mid = {}
    goal = 1 / target_hz
    span = 1 / NOMINAL_SLOW - 1 / NOMINAL_FAST
    crossing = (goal - 1 / NOMINAL_FAST) / span * (bands - 1)
    for _ in range(bands):
        untried = [band for band in range(bands) if band not in mid]
        here = min(untried, key=lambda band: abs(band - crossing))
        mid[here] = measure(here)
        if not np.isfinite(mid[here]) or mid[here] <= 0:
            raise ring.MeasurementError(f"band {here} has no mid-scale frequency")

        # the binary search's low band: the slowest that is still fast enough
        low = max((band for band in mid if mid[band] >= target_hz), default=0)
        pair = [low] + ([low + 1] if low + 1 < bands else [])
        if all(band in mid for band in pair):
            return ring.pick_band({band: mid[band] for band in pair}, target_hz), mid

        nearest = sorted(mid, key=lambda band: abs(1 / mid[band] - goal))[:2]
        step = span / (bands - 1)
        if len(nearest) == 2:
            step = (1 / mid[nearest[0]] - 1 / mid[nearest[1]]) / (nearest[0] - nearest[1])
            step = step if step > 0 else span / (bands - 1)
        crossing = nearest[0] + (goal - 1 / mid[nearest[0]]) / step
    raise ring.MeasurementError(f"no pair of bands brackets {target_hz / 1e9:.3f} GHz")


def lock_point(corner, folder, workers=2):
    """(band, tune in V, local Kvco in Hz/V) near N fref on the ring bench."""
    folder = Path(folder)

    def short(band):
        return ring.point(corner, band, 0.0, folder / f"search_band{band:02d}")[0]

    band, mid = near_band(short, N * FREF)
    tunes = (0.0, SLOPE_STEP if mid[band] < N * FREF else -SLOPE_STEP)
    jobs = [(corner, band, tune, folder) for tune in tunes]
    if workers > 1:
        with ProcessPoolExecutor(2) as pool:
            tried = dict(zip(tunes, pool.map(_ring_error, jobs)))
    else:
        tried = dict(zip(tunes, map(_ring_error, jobs)))
    tune, kvco = secant(tried)
    if not min(tunes) <= tune <= max(tunes):
        if abs(tune) > ring.TUNE_SPAN:
            raise spice.SimulationError(f"band {band} needs {tune:+.3f} V of tune, past the fine range")
        tried[tune] = _ring_error((corner, band, tune, folder))
        tune, kvco = secant(tried)
    return band, round(float(tune), 4), float(kvco)


# -----------------------------------------------------------------------------
# Control common mode in lock
# -----------------------------------------------------------------------------
# The pump's CMFB acts only while the loop is closed, and it is slow (about
# 1 us on the whole filter), so a filter started at vdd/2 drifts by about a
# millivolt over the lock run.  The pump and filter run in lock from two
# starting levels, and the common-mode current into the filter, which is
# linear in the level, gives the level where it stops.

def _cm_current(args):
    corner, tune, start, cap, folder = args
    params = dict(tune=tune, ctrl_cm=start, cycles=CM_CYCLES, tmax=cap)
    spice.run(corner, CM_BENCH.read_text(), folder, params, stop=1.5e-9 + CM_CYCLES * TREF)
    nodes = filter_nodes(Path(folder) / "filter.dat")
    _, c1, c2 = filter_values()
    c1, c2 = (value * corner.params.get("cap_scale", 1.0) for value in (c1, c2))
    level = cycle_means(nodes, common_mode(nodes), 1.5e-9, 1.5e-9 + CM_CYCLES * TREF)
    zero = cycle_means(nodes, (nodes["zero_p"] + nodes["zero_n"]) / 2, 1.5e-9, 1.5e-9 + CM_CYCLES * TREF)
    charge = c1 * zero + c2 * level
    # The charge on C1 and C2 together does not depend on how R splits it, so
    # only the first cycle, where the PFD leaves reset, is dropped.
    settled = slice(1, None)
    current = np.polyfit(np.arange(len(charge))[settled] * TREF, charge[settled], 1)[0]
    return float(level[settled].mean()), float(current)


def settled_common_mode(corner, tune, cap, workers=2):
    """Control common mode (V) at which the CMFB draws no net current in lock."""
    vdd = corner.vdd
    jobs = [(corner, tune, start, cap, run_folder(f"cm{index}"))
            for index, start in enumerate((vdd / 2, vdd / 2 - CM_PROBE))]
    if workers > 1:
        with ProcessPoolExecutor(2) as pool:
            (level_a, current_a), (level_b, current_b) = pool.map(_cm_current, jobs)
    else:
        (level_a, current_a), (level_b, current_b) = map(_cm_current, jobs)
    gain = (current_a - current_b) / (level_a - level_b)
    if not gain < 0:
        raise spice.SimulationError(f"the CMFB does not restore the common mode ({gain * 1e6:.2f} nA/mV)")
    return level_a - current_a / gain


# -----------------------------------------------------------------------------
# Free run and release point
# -----------------------------------------------------------------------------
# The loop is held open while the ring, buffers and divider settle.  The
# buffers' self-bias moves the ring's load for about 20 ns, so the ring
# bench's lock point is checked on the whole deck and corrected by the local
# Kvco.  The lock run repeats the free run at the corrected tune up to the
# release, which comes a little before one of the divider's edges, with the
# reference edge 20 ps ahead of it.  That edge is taken from the free run,
# stretched by the frequency step of the correction, so one free run serves.

def free_run(corner, band, tune, cm, vdd, cap=STEP_CAP, name="free"):
    folder = run_folder(name)
    params = dict(band=band, tune=tune, ctrl_cm=cm, ref_delay=0, release=1, cycles=0, tmax=cap)
    body = BENCH.read_text().replace(".param tstop={release+cycles*tref}", f".param tstop={PRE_RUN}")
    spice.run(corner, body, folder, params, stop=PRE_RUN)
    return waveforms(folder / "lock.dat"), filter_nodes(folder / "filter.dat")


def filter_nodes(path):
    data = samples(path, 5, "time, ctrl and the C1 nodes of both sides")
    names = ("time", "ctrl_p", "ctrl_n", "zero_p", "zero_n")
    return dict(zip(names, data.T))


def cycle_means(nodes, signal, start, stop):
    """signal averaged over each reference period from start to stop, so the pump ripple drops out."""
    bounds = np.arange(start, stop - TREF / 2, TREF)
    if len(bounds) < 2:
        raise spice.SimulationError("the window holds fewer than two reference periods")
    time = nodes["time"]
    means = []
    for left in bounds:
        right = min(left + TREF, time[-1])
        inside = (time >= left) & (time <= right)
        if inside.sum() < 10:
            raise spice.SimulationError("too few samples in a reference period")
        means.append(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.array(means)


def common_mode(nodes):
    return (nodes["ctrl_p"] + nodes["ctrl_n"]) / 2


def settled_frequency(wave, vdd):
    edges = measure.crossings(wave["time"], wave["ph0"], vdd / 2, "rise")
    edges = edges[edges > wave["time"][-1] - FREE_RUN_WINDOW]
    if len(edges) < 8:
        raise spice.SimulationError("ph0 gave too few edges at the end of the free run")
    return 1.0 / np.polyfit(np.arange(len(edges)), edges, 1)[0]


def release_point(wave, vdd, stretch=1.0):
    edges = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise") * stretch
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


def ring_drift(wave, vdd, start=PRE_RUN / 4):
    """(f_end, amplitude, tau) of f_end + amplitude exp(-t / tau) fitted to ph0's periods after start.

    The buffers' self-bias still slows the ring when the loop is released, so
    the model carries what is left of this drift.
    """
    edges = measure.crossings(wave["time"], wave["ph0"], vdd / 2, "rise")
    middle, hz = (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)
    late = middle > start
    if late.sum() < 20:
        raise spice.SimulationError("ph0 gave too few edges to fit the free run's drift")
    return exponential_fit(middle[late], hz[late], 200)


def exponential_fit(time, hz, steps):
    """(f_end, amplitude, tau) of f_end + amplitude exp(-t / tau), tau searched from 1 ns to 316 ns in steps."""
    best = None
    for tau in np.logspace(-9, -6.5, steps):
        basis = np.column_stack([np.ones_like(time), np.exp(-time / tau)])
        solution, *_ = np.linalg.lstsq(basis, hz, rcond=None)
        residue = float(np.sum((basis @ solution - hz) ** 2))
        if best is None or residue < best[0]:
            best = (residue, solution, tau)
    _, (f_end, amplitude), tau = best
    return float(f_end), float(amplitude), float(tau)


def corrected_tune(wave, tune, kvco, vdd):
    """Tune that brings the free-running ring to N fref, its error, and the stretch of its edge times."""
    error = settled_frequency(wave, vdd) - N * FREF
    if abs(error / kvco) > TUNE_TOLERANCE:
        raise spice.SimulationError(f"the free-running ring is {error / 1e6:.2f} MHz off, too far for a stretched "
                                    f"release")
    return tune - error / kvco, error, (N * FREF + error) / (N * FREF)


def settle_tune(corner, band, tune, kvco, cm, vdd, cap=STEP_CAP):
    """(tune, Kvco, free run) with the free run within TUNE_TOLERANCE of N fref.

    A second free run also gives the whole deck's own Kvco at this cap, which
    replaces the ring bench's.
    """
    tried = {}
    for attempt in range(CORRECTIONS):
        wave, nodes = free_run(corner, band, tune, cm, vdd, cap, f"free{attempt}")
        tried[tune] = error = settled_frequency(wave, vdd) - N * FREF
        if len(tried) > 1:
            _, kvco = secant(tried)
        if abs(error / kvco) < TUNE_TOLERANCE:
            return tune, kvco, wave, nodes
        tune -= error / kvco
    raise spice.SimulationError(f"the free-running ring is still {error / 1e6:.2f} MHz off after "
                                f"{CORRECTIONS} free runs")


# -----------------------------------------------------------------------------
# Lock run
# -----------------------------------------------------------------------------

def lock_run(corner, band, tune, cm, release, ref_delay, cap=STEP_CAP):
    stop = release + CYCLES * TREF
    folder = run_folder("lock")
    params = dict(band=band, tune=tune, ctrl_cm=cm, ref_delay=ref_delay, release=release, cycles=CYCLES, tmax=cap)
    spice.run(corner, BENCH.read_text(), folder, params, stop=stop, timeout=3 * 3600)
    return waveforms(folder / "lock.dat"), filter_nodes(folder / "filter.dat")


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
# The model takes the filter from its netlist, the local Kvco of the lock
# point, and the pump's charge gain and static offset from the PFD bench at
# this corner and tune.  It starts where the transistor run is at release:
# the same first error, and C1 and C2 at their differential voltages there,
# taken from the corrected tune, which is where the ring runs at N fref.

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def filter_values(path=FILTER):
    """(R, C1, C2) of one side from the filter netlist, before res_scale and cap_scale."""
    found = {}
    for name in ("Rzero_p", "Cint_p", "Cshunt_p"):
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{?([0-9.]+)(meg|[fpnumk]?)\b", path.read_text())
        if not match:
            raise spice.SimulationError(f"{path.name} has no value for {name}")
        found[name] = float(match.group(1)) * SI[match.group(2).lower()]
    return found["Rzero_p"], found["Cint_p"], found["Cshunt_p"]


def pump_at_lock(corner, tune):
    offsets, rows, supply = pump.pfd_cycles(corner, run_folder("pfd"), tune, PFD_CYCLES, STEP_CAP)
    return pump.pfd_figures(offsets, rows, supply, corner.vdd)


def release_state(nodes, release, tune):
    """Differential voltages of C1 and C2 at release, from the lock point."""
    time = nodes["time"]
    c1 = np.interp(release, time, nodes["zero_p"] - nodes["zero_n"]) - tune
    c2 = np.interp(release, time, nodes["ctrl_p"] - nodes["ctrl_n"]) - tune
    return float(c1), float(c2)


def model_start(state, drift, release, kvco):
    """C1 and C2 offsets and the decaying drift (V) at release, for the model.

    The tune correction brings the ring to N fref over the free run's last
    window, so the drift still to come after it is a lasting tune offset, and
    the part that decays after release is carried as the model's drift.
    """
    f_end, amplitude, tau = drift
    window = PRE_RUN - FREE_RUN_WINDOW / 2
    lasting = -amplitude * np.exp(-window / tau) / kvco
    return state[0] + lasting, state[1] + lasting, amplitude * np.exp(-release / tau) / kvco, tau


def model_errors(corner, kvco, pump_figures, start, errors):
    params = corner.params
    r, c1, c2 = filter_values()
    fitted = loop.Loop(kvco=kvco, n=N, icp=pump_figures["charge_gain_ua"] * 1e-6, fref=FREF,
                       r=r * params.get("res_scale", 1.0), c1=c1 * params.get("cap_scale", 1.0),
                       c2=c2 * params.get("cap_scale", 1.0))
    c1, c2, drift, tau = start
    return loop.phase_step(fitted, float(errors[0]), len(errors), offset=pump_figures["static_offset_ps"] * 1e-12,
                           tune_offset=c2, c1_offset=c1, drift=drift, drift_tau=tau)


def model_error_pct(model, errors):
    model, errors = np.asarray(model, dtype=float), np.asarray(errors, dtype=float)
    if model.shape != errors.shape or len(errors) == 0:
        raise ValueError("the model and the transistor run cover different cycles")
    return float(np.max(np.abs(model - errors))) / STEP * 100


def report(lines, pump_figures, cpu, path, first_line):
    """Print the figures with the pump's and the CPU by part, and keep them in path."""
    lines = lines + [f"pump_static_offset_ps = {pump_figures['static_offset_ps']:.3f}",
                     f"pump_charge_gain_ua = {pump_figures['charge_gain_ua']:.3f}"]
    lines += [f"{part}_cpu_s = {seconds:.0f}" for part, seconds in cpu.items()]
    lines.append(f"bench_cpu_s = {sum(cpu.values()):.0f}")
    print("\n".join(lines))
    path.write_text(first_line + "\n" + "\n".join(lines) + "\n")


def whole_main(args):
    corner = spice.corner(args.corner)
    vdd = corner.vdd
    cap = args.step * 1e-12
    cpu = {}
    values = {}
    try:
        # lock point
        started = spice.children_cpu_seconds()
        band, bench_tune, ring_kvco = lock_point(corner, run_folder("ring"), args.workers)
        cpu["ring"], started = spice.children_cpu_seconds() - started, spice.children_cpu_seconds()

        # common mode in lock
        cm = settled_common_mode(corner, bench_tune, cap, args.workers)
        cpu["cm"], started = spice.children_cpu_seconds() - started, spice.children_cpu_seconds()

        # free run and release
        free_tune, kvco, wave, nodes = settle_tune(corner, band, bench_tune, ring_kvco, cm, vdd, cap)
        tune, free_error, stretch = corrected_tune(wave, free_tune, kvco, vdd)
        drift = ring_drift(wave, vdd)
        release, ref_delay = release_point(wave, vdd, stretch)
        cpu["free"], started = spice.children_cpu_seconds() - started, spice.children_cpu_seconds()

        # lock run, with the PFD bench beside it
        if args.workers > 1:
            with ProcessPoolExecutor(1) as pool:
                fitted = pool.submit(pump_at_lock, corner, tune)
                wave, nodes = lock_run(corner, band, tune, cm, release, ref_delay, cap)
                pump_figures = fitted.result()
            cpu["lock_and_pfd"] = spice.children_cpu_seconds() - started
        else:
            wave, nodes = lock_run(corner, band, tune, cm, release, ref_delay, cap)
            cpu["lock"], started = spice.children_cpu_seconds() - started, spice.children_cpu_seconds()
            pump_figures = pump_at_lock(corner, tune)
            cpu["pfd"] = spice.children_cpu_seconds() - started

        # figures
        figures_found, errors = figures(wave, release, vdd)
        values.update(figures_found)
        np.savetxt(run_folder("lock") / "errors.txt", errors)
        levels = cycle_means(nodes, common_mode(nodes), release, release + CYCLES * TREF)
        values["cm_drift_mv"] = float(np.ptp(levels)) * 1e3
        state = release_state(nodes, release, tune)
        start = model_start(state, drift, release, kvco)
        model = model_errors(corner, kvco, pump_figures, start, errors)
        np.savetxt(run_folder("lock") / "model_errors.txt", model)
        values["model_error_pct"] = model_error_pct(model, errors)
        if abs(errors[0] - STEP) > 0.1 * STEP:
            raise spice.SimulationError(f"the lock run started {errors[0] * 1e12:.2f} ps off lock, not 20 ps")
        if values["cm_drift_mv"] > CM_DRIFT_LIMIT * 1e3:
            raise spice.SimulationError(f"the control common mode moved {values['cm_drift_mv']:.3f} mV over the "
                                        f"run, over {CM_DRIFT_LIMIT * 1e3:g} mV")
    except (spice.SimulationError, ValueError, ring.MeasurementError) as error:
        print("\n".join(f"{name} = {value:.4g}" for name, value in values.items()))
        print(f"lock bench failed: {error}", file=sys.stderr)
        return 1

    lines = [f"step_cap_ps = {cap * 1e12:g}", f"band = {band}",
             f"ring_kvco_ghz_per_v = {ring_kvco / 1e9:.4f}", f"kvco_ghz_per_v = {kvco / 1e9:.4f}",
             f"ring_bench_tune_v = {bench_tune:.5f}", f"free_run_tune_v = {free_tune:.5f}", f"tune_v = {tune:.5f}",
             f"free_run_error_ppm = {free_error / (N * FREF) * 1e6:.1f}", f"ctrl_cm_v = {cm:.5f}",
             f"release_ns = {release * 1e9:.4f}", f"release_c1_mv = {state[0] * 1e3:.4f}",
             f"release_c2_mv = {state[1] * 1e3:.4f}", f"drift_tau_ns = {drift[2] * 1e9:.2f}",
             f"lasting_drift_mv = {(start[1] - state[1]) * 1e3:.4f}", f"release_drift_mv = {start[2] * 1e3:.4f}"]
    lines += [f"{name} = {value:.4g}" for name, value in values.items()]
    report(lines, pump_figures, cpu, run_folder("lock") / "figures.txt", f"corner = {corner.name}")
    return 0


# -----------------------------------------------------------------------------
# Split runs
# -----------------------------------------------------------------------------
# The whole transistor run takes over 30 CPU-minutes a corner, so split
# runs stand in for it.  The settling run keeps bias, PFD, pump and filter on
# transistors and puts a phase integrator, fitted to the ring bench, in place
# of the ring and divider.  The two ten-cycle runs are the whole deck,
# started in lock: a free run of the core at the ring bench's lock tune
# corrects the tune, and each ten-cycle run starts from the free run's own
# state a little before one of its divider edges, at the corrected tune, and
# is released with the reference edge SHORT_STEP from that divider edge.
#
# The ten-cycle run and its free run take the same cap, because a frequency
# found at one cap is 177 to 530 ppm off at another.  It is the transistor
# runs' 2 ps.  At 3 ps the whole deck at tt stopped with a time step too
# small in three of nine runs of 26 to 73 ns, and at ff at once.  Where a
# larger cap is asked and ngspice stops, every run goes back to 2 ps.
# The settling run stays at 2 ps, because at 3 ps its wander fell by 0.28 ps,
# and it stops at 5 ps as noted in its deck.

FIGURE_RUNS = {"wander_ps": "settling", "static_phase_ps": "settling", "spur_dbc": "settling",
               "model_error_pct": "settling", "cm_drift_mv": "settling", "ctrl_cm_end_v": "settling",
               "count_errors": "ten_cycle", "sign_errors": "ten_cycle", "sign_cycles": "ten_cycle",
               "power_mw": "ten_cycle", "ten_cycle_wander_ps": "ten_cycle",
               "static_mismatch_failed_seeds": "PFD mismatch", "static_mismatch_shift_ps": "PFD mismatch",
               "static_mismatch_seed": "PFD mismatch", "static_mismatch_sigma_ps": "PFD mismatch",
               "static_phase_mismatch_ps": "settling and PFD mismatch"}


def _timed(function, *args):
    started = spice.children_cpu_seconds()
    result = function(*args)
    return result, spice.children_cpu_seconds() - started


def zero_current_level(probe_a, probe_b):
    """Common-mode level (V) where the CMFB current, linear in the level, is zero."""
    (level_a, current_a), (level_b, current_b) = probe_a, probe_b
    gain = (current_a - current_b) / (level_a - level_b)
    if not gain < 0:
        raise spice.SimulationError(f"the CMFB does not restore the common mode ({gain * 1e6:.2f} nA/mV)")
    return level_a - current_a / gain


# settling run

def settle_run(corner, tune, kvco, cm, cap, name="settle"):
    folder = run_folder(name)
    stop = SETTLE_FIRST + (CYCLES + 0.25) * TREF
    params = dict(tune=tune, kvco=kvco, ctrl_cm=cm, step_ps=STEP * 1e12, ndiv=N, fref=FREF, cycles=CYCLES,
                  tmax=cap, first=SETTLE_FIRST)
    spice.run(corner, SETTLE_BENCH.read_text(), folder, params, stop=stop)
    data = samples(folder / "settle.dat", 4, "time, ref, fb and the oscillator delay")
    wave = dict(zip(("time", "ref", "fb", "delay"), data.T))
    return wave, filter_nodes(folder / "filter.dat")


def oscillator_edges(time, delay_ps, start, stop, first=SETTLE_FIRST):
    """Rising edges of the behavioural oscillator from its delay node (ps), start to stop."""
    phase = time - first - np.asarray(delay_ps) * 1e-12
    if not (np.diff(phase) > 0).all():
        raise ValueError("the oscillator's phase does not advance")
    counts = np.arange(np.ceil(phase[0] * N * FREF), np.floor(phase[-1] * N * FREF) + 1)
    edges = np.interp(counts / (N * FREF), phase, time)
    return edges[(edges >= start) & (edges < stop)]


def settle_figures(wave, nodes, vdd, tune):
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    ref = ref[ref > SETTLE_FIRST - TREF / 2]
    if len(ref) < CYCLES:
        raise spice.SimulationError(f"the settling run holds {len(ref)} reference edges, not {CYCLES}")
    ref = ref[:CYCLES]
    errors = measure.phase_errors(ref, fb)
    last = errors[-WINDOW:]
    start, stop = ref[-WINDOW - 1], ref[-1]
    out = oscillator_edges(wave["time"], wave["delay"], start, stop)
    levels = cycle_means(nodes, common_mode(nodes), ref[0], ref[0] + CYCLES * TREF)
    state = release_state(nodes, ref[0] - TREF / 4, tune)
    return {
        "wander_ps": measure.wander_ps(last),
        "static_phase_ps": measure.static_phase_ps(last),
        "spur_dbc": measure.spur_dbc(out, FREF),
        "cm_drift_mv": float(np.ptp(levels)) * 1e3,
        "ctrl_cm_end_v": float(levels[-1]),
    }, errors, state


# ten-cycle run
# The core kept slowing long after the buffers' self-bias had settled, with
# a time constant of 12 ns at tt and a slower tail at ss, while the ring's
# tail bias (then 2 pF on the diode, now 10 pF behind 800 kOhm) followed the
# oscillation.  After a 23 ns free run the core still had 460 ppm to fall at
# tt.  The tune is therefore set for the mean frequency over the ten cycles,
# from the free run's last 4 ns and the drift fitted from 12 ns on.
#
# The ten-cycle run starts from the free run's own state, taken half a
# reference period plus RESTART_SETTLE before the divider edge that it is
# released on, so it repeats none of the free run's settling.  The half
# period is the filter record that control_changes reads before the first
# reference edge.  Every node of the core and the lane loads starts at its
# voltage there, by .ic without uic, so BSIM-CMG's internal nodes come from
# the operating point.  The PFD, held in reset, and the reference and enable
# drivers start from the operating point too, because the reference source
# runs on its own phase.  The control pair and C1 move by the tune
# correction, and the sources' time base starts at the state's time.
# Restarted at tt without a correction, the core's ph0 edges stayed within
# 0.09 ps of the free run's over the next 4 ns.  With the correction, the
# release edge came -0.05 to 0.13 ps from the free run's edge stretched from
# the restart at ss, tt and ff (692 to 1489 ppm), and 0.26 ps late at ss,
# 0.665 V and -40 C with slow passives (1712 ppm), which is 7% of the
# stretch.  The correction takes the ring bench's Kvco, so this error grows
# with the correction, to about 0.5 ps at CORRECTION_LIMIT.
#
# In lock the pump's own offset holds the divider edge late (about 1 ps at
# tt and 2 ps at ss), so a run released on the edge never reached the 2 ps
# that a sign needs to be judged (tt: 1.55 ps at most), and at ss a run
# released 3 ps ahead of the edge settled beside the offset, where a cycle at
# 2.11 ps met a correction of about zero (-0.12 uV) and counted as a wrong
# sign.  A correction must oppose the error's distance from the offset at
# which the PFD and pump give no net charge, so the sign is judged on that
# distance, with the offset from the PFD bench at the lock tune, and the
# reference edge comes SHORT_STEP plus that offset ahead of the divider edge.
#
# Two runs start from the same free run's state, one with the divider edge
# SHORT_STEP later than that offset and one SHORT_STEP earlier, so that
# corrections of both signs are judged.  A single step of 2.5 ps left one or
# two cycles past the 2 ps threshold, all of one sign.  At 10 ps the late run
# at tt judged three, because the lock bench's loop there follows the model
# at a crossover of about 14 MHz, and its fourth error lay 2.0 ps from the
# offset.  At 20 ps the loop's response stays 2 ps or more from the offset
# for SIGN_LEAST cycles or more on the model, with the crossover up to
# 18 MHz and the ten cycles settling up to 1 ps from the PFD bench's offset
# (as at ff, 125 C and 0.665 V).  Each run's first error must land within
# AIM_TOLERANCE of its aim, so a misplaced reference edge fails the bench.
#
# A single run's peak-to-peak error is then mostly the step, so the wander
# is read on the mean of the two error trains.  The loop's linear responses
# to the two opposite steps cancel in it, and the drift, the ripple and any
# difference between the pump's up and down responses remain.  Each run's
# own peak-to-peak error is printed beside it.

STOP_LINE = ".param tstop={release+cycles*tref}\n"
RUN_LINE = "\nrun\n"
TRAN_LINE = "\n.tran {tmax} {tstop} 0 {tmax}\n"
START_CARDS = re.compile(r"(?m)^\.(?:ic|nodeset)\b.*\n(?:\+.*\n)*")
STATE_FILE = "state.raw"

# The control pair and C1 of each side move by half the tune step
CONTROL_NODES = {"v(xcore.ctrl_p)": 0.5, "v(xcore.ctrl_n)": -0.5,
                 "v(xcore.xfilter.zero_p)": 0.5, "v(xcore.xfilter.zero_n)": -0.5}


def free_run_text():
    """The lock deck as the core's free run, which keeps every node's record in STATE_FILE."""
    text = BENCH.read_text()
    for line in (STOP_LINE, RUN_LINE):
        if text.count(line) != 1:
            raise spice.SimulationError(f"the lock deck no longer holds: {line.strip()}")
    text = text.replace(STOP_LINE, f".param tstop={SHORT_FREE_RUN}\n")
    return text.replace(RUN_LINE, f"\nsave all\nrun\nwrite {STATE_FILE}\n")


def core_free_run(corner, band, tune, cm, cap, name="core_free"):
    folder = run_folder(name)
    params = dict(band=band, tune=tune, ctrl_cm=cm, ref_delay=0, release=1, cycles=0, tmax=cap)
    spice.run(corner, free_run_text(), folder, params, stop=SHORT_FREE_RUN)
    return waveforms(folder / "lock.dat")


def carried(name):
    """Whether a node's voltage in the free run's state starts the ten-cycle run.

    The PFD, held in reset, and the reference and enable drivers start from
    the operating point with the ten-cycle run's own sources, and so do the
    sources' own nodes and BSIM-CMG's internal nodes.
    """
    match = re.fullmatch(r"v\((.+)\)", name)
    if not match or "#" in name:
        return False
    node = match.group(1)
    if node.startswith("xcore.xpfd."):
        return False
    return node.startswith(("xcore.", "xlane")) or re.fullmatch(r"ph[0-7]|div_out", node) is not None


def restart_lines(volts, step):
    """.ic lines that start a run at the free run's node voltages, with the tune moved by step (V)."""
    needed = [*CONTROL_NODES, "v(xcore.p0)", "v(ph0)", "v(div_out)"]
    missing = [name for name in needed if name not in volts]
    if missing:
        raise spice.SimulationError(f"the free run's state has no {', '.join(missing)}")
    if not np.isfinite(step):
        raise spice.SimulationError("the tune step is not a number")
    lines = []
    for name, value in sorted(volts.items()):
        if not carried(name):
            continue
        if not np.isfinite(value):
            raise spice.SimulationError(f"the free run's state holds {value} at {name}")
        lines.append(f".ic {name}={value + CONTROL_NODES.get(name, 0.0) * step:.9e}")
    return lines


def restart_text(volts, step):
    """The lock deck started from the free run's state in place of its lock-point start."""
    text = BENCH.read_text()
    if text.count(TRAN_LINE) != 1:
        raise spice.SimulationError(f"the lock deck no longer holds: {TRAN_LINE.strip()}")
    text, count = START_CARDS.subn("", text)
    if count == 0:
        raise spice.SimulationError("the lock deck no longer sets its start with .ic or .nodeset")
    return text.replace(TRAN_LINE, "\n" + "\n".join(restart_lines(volts, step)) + TRAN_LINE)


def restart_sources(ref_delay, release, at):
    """(reference delay, release) in the time of a run that starts at the free run's time at (s)."""
    if not (np.isfinite(at) and at >= 0):
        raise spice.SimulationError(f"the restart time {at!r} is not a time of the free run")
    if not release - at >= RESTART_SETTLE:
        raise spice.SimulationError(f"the release at {release * 1e9:.4f} ns comes less than "
                                    f"{RESTART_SETTLE * 1e9:g} ns after the restart at {at * 1e9:.4f} ns")
    return (ref_delay - at) % TREF, release - at


def restart_goal(release):
    """Free run time (s) to restart at, so the filter record covers half a period before the first reference edge."""
    return release + RELEASE_AHEAD - TREF / 2 - RESTART_SETTLE


def place_release(wave, vdd, stretch=1.0, origin=0.0):
    """(release, reference delay) that put a reference edge SHORT_STEP ahead of the free run's last divider edge.

    The divider's edge times after origin are stretched by the frequency
    ratio of a tune correction made at origin, as the run at the corrected
    tune will have them.
    """
    fb = origin + (measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise") - origin) * stretch
    fb = fb[(fb > RELEASE_AHEAD + 0.2e-9) & (fb < wave["time"][-1] - 0.2e-9)]
    if len(fb) < 1:
        raise spice.SimulationError("the divider gave no edge to release on in the free run")
    target = fb[-1]

    # the reference source's edges start at whole periods
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    ref = ref[ref > TREF / 2]
    if len(ref) < 1:
        raise spice.SimulationError("the reference gave no edge in the free run")
    delay = float(np.median(ref - np.round(ref / TREF) * TREF))
    return target - RELEASE_AHEAD, (target - SHORT_STEP - delay) % TREF


def divider_drift(wave, vdd, start):
    """(amplitude in Hz, tau) of amplitude exp(-t / tau) fitted to ph0's frequency over every N periods after start.

    The divider loads ph0 differently in each of its N states, so single
    periods carry a pattern that throws the fit's time constant between 10
    and 17 ns at tt.  Spans of N periods take it out.
    """
    edges = measure.crossings(wave["time"], wave["ph0"], vdd / 2, "rise")
    middle, hz = (edges[N:] + edges[:-N]) / 2, N / (edges[N:] - edges[:-N])
    late = edges[:-N] > start
    if late.sum() < 2 * N:
        raise spice.SimulationError("ph0 gave too few edges to fit the free run's drift")
    _, amplitude, tau = exponential_fit(middle[late], hz[late], 400)
    return amplitude, tau


def window_error(wave, vdd, release, cycles=SHORT_CYCLES):
    """(error in Hz, drift left at release in Hz, drift tau) of ph0 over cycles reference periods after release.

    The error is the frequency over the free run's last FREE_RUN_WINDOW, moved
    by the fitted drift from the middle of that window to the mean over the
    cycles.
    """
    measured = settled_frequency(wave, vdd)
    amplitude, tau = divider_drift(wave, vdd, DRIFT_START)
    middle = wave["time"][-1] - FREE_RUN_WINDOW / 2
    span = cycles * TREF
    ahead = amplitude * tau / span * (np.exp(-release / tau) - np.exp(-(release + span) / tau))
    error = measured - amplitude * np.exp(-middle / tau) + ahead - N * FREF
    return float(error), float(amplitude * np.exp(-release / tau)), float(tau)


def ten_cycle_start(corner, band, ring_tune, kvco, cm, cap):
    """Free run of the core and what it gives the ten-cycle run.

    The result holds the corrected tune, the error that it takes out, the
    drift left at release, the release and reference delay, the cap, and the
    free run's time, node voltages and later ph0 edges (stretched) where the
    ten-cycle run starts.
    """
    raw = run_folder("core_free") / STATE_FILE
    try:
        wave = core_free_run(corner, band, ring_tune, cm, cap, "core_free")
        release, _ = place_release(wave, corner.vdd)
        error, drift, tau = window_error(wave, corner.vdd, release)
        if abs(error / kvco) > CORRECTION_LIMIT:
            raise spice.SimulationError(f"the free-running core is {error / 1e6:.2f} MHz off at the ring bench's "
                                        f"tune, too far for one correction")
        at, state = spice.read_point(raw, restart_goal(release))
    finally:
        raw.unlink(missing_ok=True)

    # edges from the restart on, as the corrected tune will have them
    stretch = 1 + error / (N * FREF)
    release, ref_delay = place_release(wave, corner.vdd, stretch, at)
    ph0 = measure.crossings(wave["time"], wave["ph0"], corner.vdd / 2, "rise")
    ph0 = at + (ph0[ph0 > at + TREF / N / 4] - at) * stretch
    tune = ring_tune - error / kvco
    return dict(tune=tune, error=error, drift=drift, tau=tau, release=release, ref_delay=ref_delay, cap=cap,
                at=at, state=state, step=tune - ring_tune, ph0=ph0)


def step_stop(error, cap):
    return "Timestep too small" in str(error) and cap > STEP_CAP


def ten_cycle_free(corner, band, ring_tune, kvco, cm, cap):
    """ten_cycle_start at cap, or at the transistor cap if ngspice stops at cap.

    The whole deck at 3 ps stops with a time step too small at ff (on the band
    code's input, 0.4 ns into the free run), so both runs go back to 2 ps there.
    """
    try:
        return ten_cycle_start(corner, band, ring_tune, kvco, cm, cap)
    except spice.SimulationError as error:
        if not step_stop(error, cap):
            raise
    return ten_cycle_start(corner, band, ring_tune, kvco, cm, STEP_CAP)


def transistor_cycles(corner, band, cm, start, name="ten_cycle"):
    """Waves and filter nodes of the ten-cycle run from its free run's state, in the free run's time."""
    folder = run_folder(name)
    at = start["at"]
    ref_delay, release = restart_sources(start["ref_delay"], start["release"], at)

    # The run ends a little after the divider edge that closes the tenth
    # period, which lags the reference by up to 150 ps at ss.
    cycles = SHORT_CYCLES + (RELEASE_AHEAD + SHORT_TAIL) / TREF
    params = dict(band=band, tune=start["tune"], ctrl_cm=cm, ref_delay=ref_delay, release=release,
                  cycles=cycles, tmax=start["cap"])
    spice.run(corner, restart_text(start["state"], start["step"]), folder, params, stop=release + cycles * TREF,
              timeout=3 * 3600)
    wave, nodes = waveforms(folder / "lock.dat"), filter_nodes(folder / "filter.dat")
    wave["time"] = wave["time"] + at
    nodes["time"] = nodes["time"] + at
    return wave, nodes


def restart_errors(wave, start, vdd):
    """(largest ph0 edge error, divider edge error) in s of the ten-cycle run up to its release edge.

    Each is the run's edge less the free run's, stretched from the restart
    by the tune correction.  The ph0 edges are taken up to the release.
    """
    ph0 = measure.crossings(wave["time"], wave["ph0"], vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    predicted = np.asarray(start["ph0"], dtype=float)
    predicted = predicted[predicted < start["release"]]
    if len(predicted) < 2 or len(ph0) < 2 or len(fb) < 1:
        raise spice.SimulationError("the ten-cycle run or its free run gave no edges before the release")
    nearest = ph0[np.abs(ph0[:, None] - predicted[None, :]).argmin(axis=0)]
    target = start["release"] + RELEASE_AHEAD
    edge = fb[np.abs(fb - target).argmin()]
    if abs(edge - target) > TREF / 4 or np.max(np.abs(nearest - predicted)) > TREF / N / 4:
        raise spice.SimulationError("the ten-cycle run's edges do not follow its free run")
    return float(np.max(np.abs(nearest - predicted))), float(edge - target)


def aimed(start, offset, sign=1):
    """start with the reference edge moved so that the first divider edge comes SHORT_STEP late (sign +1) or early
    (sign -1) of the static offset, which is the run's aim."""
    if sign not in (1, -1):
        raise ValueError(f"a ten-cycle run is released late (+1) or early (-1), not {sign!r}")
    shift = offset + (sign - 1) * SHORT_STEP
    return dict(start, ref_delay=(start["ref_delay"] - shift) % TREF, offset=offset, aim=offset + sign * SHORT_STEP)


def ten_cycle_run(corner, band, cm, start, offset, sign, name):
    """(waves, filter nodes, start) of one ten-cycle run, released late (sign +1) or early (sign -1)."""
    start = aimed(start, offset, sign)
    return (*transistor_cycles(corner, band, cm, start, name), start)


def ten_cycle_pair(submit, result, corner, band, ring_tune, kvco, cm, start, offset):
    """{direction: (waves, filter nodes, start)} of both ten-cycle runs from one free run.

    Where ngspice stops either run at a cap above the transistor cap, the free
    run is repeated at the transistor cap and both runs again from it, so the
    pair always starts from one state.  submit and result hand out the jobs.
    """
    while True:
        shorts = {direction: submit(f"ten_cycle_{direction}", ten_cycle_run, corner, band, cm, start, offset, sign,
                                    f"ten_cycle_{direction}") for direction, sign in DIRECTIONS.items()}
        runs, stopped = {}, False
        for direction, short in shorts.items():
            try:
                runs[direction] = result(short)
            except spice.SimulationError as error:
                if not step_stop(error, start["cap"]):
                    raise
                stopped = True
        if not stopped:
            return runs
        start = result(submit("free_again", ten_cycle_start, corner, band, ring_tune, kvco, cm, STEP_CAP))


def peak_to_peak_ps(errors, cycles=SHORT_CYCLES):
    """Peak-to-peak (ps) of exactly cycles phase errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (cycles,):
        raise ValueError(f"{errors.size} phase errors given, not {cycles}")
    return measure.wander_ps(errors)


def count_errors(ph0_edges, fb_edges, first, cycles, n=N, period=TREF):
    """Divider periods starting within cycles reference periods from first that do not hold n ph0 edges.

    A period missing from the window counts as one error, as does each period
    with too many or too few ph0 edges.
    """
    ph0, fb = (np.sort(np.asarray(edges, dtype=float)) for edges in (ph0_edges, fb_edges))
    if ph0.ndim != 1 or fb.ndim != 1 or len(ph0) == 0 or len(fb) == 0:
        raise ValueError("no ph0 or divider edges given")
    if not (np.isfinite(ph0).all() and np.isfinite(fb).all()):
        raise ValueError("edges hold NaN or infinity")
    starts = np.flatnonzero((fb >= first - period / 2) & (fb < first + (cycles - 0.5) * period))
    if len(starts) and starts[-1] + 1 >= len(fb):
        raise ValueError("the run ends inside the last divider period")
    counts = [np.count_nonzero((ph0 >= fb[index]) & (ph0 < fb[index + 1])) for index in starts]
    return int(np.count_nonzero(np.array(counts) != n)) + abs(len(starts) - cycles)


def sign_errors(errors, changes, offset=0.0, threshold=SIGN_THRESHOLD):
    """(wrong, judged): cycles whose control change opposes the phase error's distance from offset.

    offset is the error at which the PFD and pump give no net charge.  A
    divider edge later than that (positive distance) must raise the
    differential control, which speeds the ring up, and an earlier one must
    lower it.  Only distances of threshold or more are judged.
    """
    errors, changes = np.asarray(errors, dtype=float), np.asarray(changes, dtype=float)
    if errors.ndim != 1 or errors.shape != changes.shape or len(errors) == 0:
        raise ValueError("phase errors and control changes must be equal, non-empty lists")
    if not (np.isfinite(errors).all() and np.isfinite(changes).all()):
        raise ValueError("phase errors or control changes hold NaN or infinity")
    if not np.isfinite(offset):
        raise ValueError("the static offset is not a number")
    distance = errors - offset
    judged = np.abs(distance) >= threshold
    if not judged.any():
        raise ValueError(f"no cycle lies {threshold * 1e12:g} ps or more from the static offset to judge")
    wrong = judged & (np.sign(changes) != np.sign(distance))
    return int(wrong.sum()), int(judged.sum())


def first_miss(errors, aim, tolerance=AIM_TOLERANCE):
    """First phase error less its aim (s), which must lie within tolerance."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0:
        raise ValueError("no phase error given")
    if not (np.isfinite(errors[0]) and np.isfinite(aim)):
        raise ValueError("the first phase error or its aim is not a number")
    miss = float(errors[0] - aim)
    if abs(miss) > tolerance:
        raise ValueError(f"the first error is {errors[0] * 1e12:+.3f} ps, {miss * 1e12:+.3f} ps from its aim of "
                         f"{aim * 1e12:+.3f} ps, over {tolerance * 1e12:g} ps")
    return miss


def paired_figures(late, early):
    """Figures of the runs released late and early of the static offset, each given as (figures, errors).

    The count and wrong signs add up, the power is the higher, and
    sign_cycles is the fewer cycles judged in one run.  The wander is taken
    on the mean of the two error trains, in which the loop's responses to
    the two opposite steps cancel.
    """
    (late_values, late_errors), (early_values, early_errors) = late, early
    late_errors, early_errors = (np.asarray(errors, dtype=float) for errors in (late_errors, early_errors))
    if late_errors.shape != early_errors.shape or not (np.isfinite(late_errors).all() and
                                                        np.isfinite(early_errors).all()):
        raise ValueError("the late and early runs' phase errors differ in length or are not numbers")
    mean = (late_errors + early_errors) / 2
    return {
        "count_errors": late_values["count_errors"] + early_values["count_errors"],
        "sign_errors": late_values["sign_errors"] + early_values["sign_errors"],
        "sign_cycles": min(late_values["sign_cycles"], early_values["sign_cycles"]),
        "power_mw": max(late_values["power_mw"], early_values["power_mw"]),
        "ten_cycle_wander_ps": peak_to_peak_ps(mean),
    }


def control_changes(nodes, ref, corner):
    """Change of the differential control over each reference edge, from the charge on C1 and C2."""
    _, c1, c2 = filter_values()
    c1, c2 = (value * corner.params.get("cap_scale", 1.0) for value in (c1, c2))
    time = nodes["time"]
    before, after = ref - TREF / 2, ref + TREF / 2
    if before[0] < time[0] or after[-1] > time[-1]:
        raise spice.SimulationError("the filter nodes do not cover half a period either side of every edge")
    charge = c1 * (nodes["zero_p"] - nodes["zero_n"]) + c2 * (nodes["ctrl_p"] - nodes["ctrl_n"])
    return (np.interp(after, time, charge) - np.interp(before, time, charge)) / (c1 + c2)


def ten_cycle_figures(wave, nodes, release, corner, offset=0.0):
    vdd = corner.vdd
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    ph0 = measure.crossings(wave["time"], wave["ph0"], vdd / 2, "rise")
    ref = ref[ref > release]
    if len(ref) < SHORT_CYCLES:
        raise spice.SimulationError(f"the ten-cycle run holds {len(ref)} reference edges after release")
    ref = ref[:SHORT_CYCLES]
    errors = measure.phase_errors(ref, fb)
    wrong, judged = sign_errors(errors, control_changes(nodes, ref, corner), offset)
    stop = ref[0] + SHORT_CYCLES * TREF
    return {
        "count_errors": count_errors(ph0, fb, ref[0], SHORT_CYCLES),
        "sign_errors": wrong,
        "sign_cycles": judged,
        "power_mw": measure.average_power_mw(wave["time"], wave["supply"], vdd, stop - POWER_CYCLES * TREF, stop),
        "ten_cycle_wander_ps": peak_to_peak_ps(errors),
    }, errors


class InTurn:
    """An executor that runs each job as it is submitted."""

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def shutdown(self, wait=True, cancel_futures=False):
        pass

    def submit(self, function, *args):
        future = Future()
        try:
            future.set_result(function(*args))
        except Exception as error:
            future.set_exception(error)
        return future


# -----------------------------------------------------------------------------
# Static phase with PFD and pump mismatch
# -----------------------------------------------------------------------------
# The PFD bench runs at the lock tune once without draws and once for each
# seed, with a threshold draw on every transistor of the input buffers, PFD,
# pump, CMFB, bias and filter.  The seeds' worst shift of the static offset
# from the nominal one adds to the settling run's static phase.
#
# The seeds run beside the lock chain in their own pool at a lower priority,
# so that the chain keeps its cores.  The charge's slope changes by about a
# tenth near zero offset, so a straight line over a wide schedule misses a
# seed's shift by up to 1 ps.  The seeds therefore run in two stages: a coarse
# schedule at MISMATCH_SPAN either side of the nominal offset screens the
# seeds, and a fine one at MISMATCH_FINE either side of its coarse zero
# measures the nominal and every seed whose coarse shift comes within
# MISMATCH_MARGIN of the largest.  Should a fine run move a shift by more than
# half the margin, the screen is not trusted and every seed runs fine.
#
# The pump's charge settles within 0.2 ns of the reference edge, so the
# cycles run MISMATCH_PERIOD apart from MISMATCH_FIRST, with no reset cycle,
# at MISMATCH_CAP.  The nominal runs on the same schedules, so that their own
# error drops out of the shift.

MISMATCH_SEEDS = tuple(range(1, mismatch.SEEDS + 1))
MISMATCH_SPAN = 20e-12
MISMATCH_FINE = 3e-12
MISMATCH_MARGIN = 3e-12
MISMATCH_PERIOD = 0.75e-9
MISMATCH_FIRST = 0.5e-9
MISMATCH_CAP = 2e-12
MISMATCH_TRIES = 3
MISMATCH_REACH = 50e-12
MISMATCH_WORKERS = 2
# The seeds run at the other benches' priority, below the chain, because
# with the ten-cycle run restarted they end after the chain.
MISMATCH_NICE = 5


def mismatch_schedule(centre, span=MISMATCH_SPAN):
    """Offsets (s) of a short schedule: span either side of centre."""
    return (centre - span, centre + span)


def next_centre(offsets, charges):
    """Offset (s, to 0.1 ps) where the line through the two end points nearest the zero charge crosses it.

    Used when the charge has one sign over the whole schedule.
    """
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or offsets.shape != charges.shape:
        raise pump.MeasurementError("the next centre needs two or more offsets, each with one charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise pump.MeasurementError("the next centre got a non-finite value")
    if not (np.all(charges > 0) or np.all(charges < 0)):
        raise pump.MeasurementError("the charge changes sign over the schedule")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    ends = slice(None, 2) if charges[0] > 0 else slice(-2, None)
    (low, high), (low_charge, high_charge) = offsets[ends], charges[ends]
    gain = (high_charge - low_charge) / (high - low)
    if not gain > 0:
        raise pump.MeasurementError("the net charge does not rise with the offset")
    return round((low - low_charge / gain) * 1e13) / 1e13


def seed_offset(corner, tune, seed, folder, centre=0.0, span=MISMATCH_SPAN):
    """Static offset (s) of the PFD bench on a short schedule, with the seed's draws (none for seed None).

    Where the charge keeps one sign over the schedule, it is run again around
    the offset that its end points point to.
    """
    transform = None if seed is None else (lambda text: mismatch.drawn(text, seed)[0])
    for attempt in range(MISMATCH_TRIES):
        offsets, rows, _ = pump.pfd_cycles(corner, Path(folder) / f"try{attempt}", tune, step=MISMATCH_CAP,
                                           offsets=mismatch_schedule(centre, span), transform=transform,
                                           period=MISMATCH_PERIOD, reset=False, first=MISMATCH_FIRST)
        charges = rows[:, 2]
        if np.any(charges > 0) and np.any(charges < 0) or np.any(charges == 0):
            return pump.zero_crossing(offsets, charges)
        centre = next_centre(offsets, charges)
        if abs(centre) > MISMATCH_REACH:
            break
    raise pump.MeasurementError(f"no zero charge found within {attempt + 1} schedules, the last aimed at "
                                f"{centre * 1e12:+.1f} ps")


def _seed_job(corner, tune, seed, folder, centre, span=MISMATCH_SPAN):
    """(offset or None, error or None, CPU seconds, end time) of one seed's run."""
    started = spice.children_cpu_seconds()
    try:
        offset, error = seed_offset(corner, tune, seed, folder, centre, span), None
    except (spice.SimulationError, pump.MeasurementError, mismatch.NetlistError, ValueError, OSError) as failure:
        offset, error = None, str(failure)
    return offset, error, spice.children_cpu_seconds() - started, time.monotonic()


def mismatch_pools(workers):
    """(pool of the seeds' runs, one thread that hands them out)."""
    if workers > 1:
        return (ProcessPoolExecutor(MISMATCH_WORKERS, initializer=os.nice, initargs=(MISMATCH_NICE,)),
                ThreadPoolExecutor(1))
    return InTurn(), InTurn()


def to_refine(nominal, coarse, margin=MISMATCH_MARGIN):
    """Seeds whose coarse |offset - nominal| (s) comes within margin of the largest, largest first."""
    if nominal is None or not np.isfinite(nominal):
        return []
    shifts = {seed: abs(offset - nominal) for seed, offset in coarse.items()
              if offset is not None and np.isfinite(offset)}
    if not shifts:
        return []
    worst = max(shifts.values())
    return sorted((seed for seed, shift in shifts.items() if shift >= worst - margin), key=lambda seed: -shifts[seed])


def screen_error(nominal, coarse, fine):
    """Largest change (s) of a seed's shift from its coarse run to its fine one, over the seeds run fine.

    nominal, coarse and fine hold (coarse, fine) of the nominal, and the
    offsets by seed of each schedule.
    """
    moved = [abs((fine[seed] - nominal[1]) - (coarse[seed] - nominal[0])) for seed in fine
             if fine[seed] is not None and coarse.get(seed) is not None]
    return max(moved, default=0.0)


def _centre(offset):
    return round(offset * 1e13) / 1e13


def _merged(first, second):
    """A seed's coarse and fine runs as one: the fine result, with the CPU of both."""
    return second[0], second[1], first[2] + second[2], second[3]


def run_seeds(pool, corner, tune, seeds=MISMATCH_SEEDS):
    """Runs of the nominal (key None) and of each seed, as _seed_job gives them, fine where run fine."""
    folder = run_folder("pfd_mismatch")
    nominal = pool.submit(_seed_job, corner, tune, None, folder / "nominal", 0.0).result()
    if nominal[0] is None:
        futures = {seed: pool.submit(_seed_job, corner, tune, seed, folder / f"seed{seed:02d}", 0.0)
                   for seed in seeds}
        return {None: nominal, **{seed: future.result() for seed, future in futures.items()}}

    # coarse screen, with the nominal's fine run beside it
    nominal_fine = pool.submit(_seed_job, corner, tune, None, folder / "nominal_fine", _centre(nominal[0]),
                               MISMATCH_FINE)
    futures = {seed: pool.submit(_seed_job, corner, tune, seed, folder / f"seed{seed:02d}", _centre(nominal[0]))
               for seed in seeds}
    runs = {seed: future.result() for seed, future in futures.items()}
    coarse = {seed: run[0] for seed, run in runs.items()}
    runs[None] = _merged(nominal, nominal_fine.result())
    if runs[None][0] is None:
        return runs

    # fine runs of the seeds near the worst, then of every seed if the screen moved
    fine = {}
    pending = to_refine(nominal[0], coarse)
    while pending:
        futures = {seed: pool.submit(_seed_job, corner, tune, seed, folder / f"seed{seed:02d}_fine",
                                     _centre(coarse[seed]), MISMATCH_FINE) for seed in pending}
        for seed, future in futures.items():
            runs[seed] = _merged(runs[seed], future.result())
            fine[seed] = runs[seed][0]
        pending = []
        if screen_error((nominal[0], runs[None][0]), coarse, fine) > MISMATCH_MARGIN / 2:
            pending = [seed for seed in seeds if seed not in fine and coarse[seed] is not None]
    return runs


def failed_seeds(offsets, seeds=MISMATCH_SEEDS):
    """Seeds whose offset is missing or not a number."""
    return [seed for seed in seeds if offsets.get(seed) is None or not np.isfinite(offsets[seed])]


def worst_shift(nominal, offsets):
    """(largest |offset - nominal| in s, its seed) over the seeds' offsets (s)."""
    if nominal is None or not np.isfinite(nominal):
        raise ValueError("the nominal PFD run gave no static offset")
    if not offsets:
        raise ValueError("no seed's static offset was given")
    bad = failed_seeds(offsets, list(offsets))
    if bad:
        raise ValueError(f"seeds {bad} gave no static offset")
    seed = max(offsets, key=lambda key: abs(offsets[key] - nominal))
    return abs(float(offsets[seed]) - nominal), seed


def static_mismatch(static_phase_ps, nominal, offsets, seeds=MISMATCH_SEEDS):
    """Mismatch figures: the worst shift, its seed, the seeds' spread and the static phase with the shift."""
    bad = failed_seeds(offsets, seeds)
    if bad:
        raise ValueError(f"{len(bad)} of {len(seeds)} PFD mismatch seeds gave no static offset: {bad}")
    if not np.isfinite(static_phase_ps):
        raise ValueError("the static phase is not a number")
    shift, seed = worst_shift(nominal, {seed: offsets[seed] for seed in seeds})
    spread = np.std([offsets[seed] for seed in seeds], ddof=1) if len(seeds) > 1 else 0.0
    return {
        "static_mismatch_shift_ps": shift * 1e12,
        "static_mismatch_seed": seed,
        "static_mismatch_sigma_ps": float(spread) * 1e12,
        "static_mismatch_failed_seeds": 0,
        "static_phase_mismatch_ps": abs(static_phase_ps) + shift * 1e12,
    }


def split_main(args):
    corner = spice.corner(args.corner)
    vdd = corner.vdd
    cap, settle_cap, short_cap = args.step * 1e-12, args.settle_step * 1e-12, args.ten_cycle_step * 1e-12
    cpu = {}
    values = {}
    try:
        # lock point and local Kvco
        started = spice.children_cpu_seconds()
        band, ring_tune, kvco = lock_point(corner, run_folder("ring"), args.workers)
        cpu["ring"] = spice.children_cpu_seconds() - started

        # Each job starts as soon as the runs that it needs are done.  The PFD
        # bench runs at the corrected tune, which the model takes, because at
        # ff its deck's operating point failed at the ring bench's tune
        # (+8.7 mV) and converged at the corrected one (+7.7 mV).
        with ProcessPoolExecutor(3) if args.workers > 1 else InTurn() as pool:
            def submit(name, function, *job):
                return name, pool.submit(_timed, function, *job)

            def result(named):
                name, future = named
                found, cpu[name] = future.result()
                return found

            # common mode in lock
            probes = [submit(f"cm{index}", _cm_current, (corner, ring_tune, level, cap, run_folder(f"cm{index}")))
                      for index, level in enumerate((vdd / 2, vdd / 2 - CM_PROBE))]
            cm = zero_current_level(*map(result, probes))
            cpu["cm"] = cpu.pop("cm0") + cpu.pop("cm1")

            # core free run, then the PFD bench and the settling run, then
            # the two ten-cycle runs, which start from the PFD's static offset
            start = result(submit("free", ten_cycle_free, corner, band, ring_tune, kvco, cm, short_cap))
            tune = start["tune"]

            # mismatch seeds beside the chain, in their own pool
            seed_pool, seed_thread = mismatch_pools(args.workers)
            try:
                seeds = seed_thread.submit(run_seeds, seed_pool, corner, tune)
                pfd = submit("pfd", pump_at_lock, corner, tune)
                settle = submit("settle", settle_run, corner, tune, kvco, cm, settle_cap)
                pump_figures = result(pfd)
                offset = pump_figures["static_offset_ps"] * 1e-12
                runs = ten_cycle_pair(submit, result, corner, band, ring_tune, kvco, cm, start, offset)
                settle_wave, settle_nodes = result(settle)
                chain_end = time.monotonic()
                seed_runs = seeds.result()
            finally:
                seed_pool.shutdown(wait=True, cancel_futures=True)
                seed_thread.shutdown(wait=True)

        # settling figures and the model on the same start
        settle_values, errors, state = settle_figures(settle_wave, settle_nodes, vdd, tune)
        values.update(settle_values)
        model = model_errors(corner, kvco, pump_figures, (state[0], state[1], 0.0, np.inf), errors)
        np.savetxt(run_folder("settle") / "errors.txt", np.column_stack([errors, model]))
        values["model_error_pct"] = model_error_pct(model, errors)
        if abs(errors[0] - STEP) > 0.1 * STEP:
            raise spice.SimulationError(f"the settling run started {errors[0] * 1e12:.2f} ps off lock, not 20 ps")

        # ten-cycle figures of both runs
        short_figures, short_lines = {}, []
        for direction, (wave, nodes, begun) in runs.items():
            short_figures[direction] = ten_cycle_figures(wave, nodes, begun["release"], corner, begun["offset"])
            figures_found, short_errors = short_figures[direction]
            ph0_error, edge_error = restart_errors(wave, begun, vdd)
            run_folder(f"ten_cycle_{direction}").mkdir(parents=True, exist_ok=True)
            np.savetxt(run_folder(f"ten_cycle_{direction}") / "errors.txt", short_errors)
            short_lines += [f"ten_cycle_{direction}_restart_ph0_error_ps = {ph0_error * 1e12:.3f}",
                            f"ten_cycle_{direction}_restart_edge_error_ps = {edge_error * 1e12:.3f}",
                            f"ten_cycle_{direction}_aim_ps = {begun['aim'] * 1e12:.3f}",
                            f"ten_cycle_{direction}_first_error_ps = {short_errors[0] * 1e12:.3f}",
                            f"ten_cycle_{direction}_last_error_ps = {short_errors[-1] * 1e12:.3f}",
                            f"ten_cycle_{direction}_sign_cycles = {figures_found['sign_cycles']}",
                            f"ten_cycle_{direction}_sign_errors = {figures_found['sign_errors']}",
                            f"ten_cycle_{direction}_count_errors = {figures_found['count_errors']}",
                            f"ten_cycle_{direction}_peak_to_peak_ps = {figures_found['ten_cycle_wander_ps']:.3f}"]
        values.update(paired_figures(short_figures["late"], short_figures["early"]))
        for direction, (_, _, begun) in runs.items():
            try:
                first_miss(short_figures[direction][1], begun["aim"])
            except ValueError as error:
                raise spice.SimulationError(f"the {direction} ten-cycle run missed its start: {error}") from None
        if values["sign_cycles"] < SIGN_LEAST:
            raise spice.SimulationError(f"a ten-cycle run judged {values['sign_cycles']} cycles for sign, fewer "
                                        f"than {SIGN_LEAST}")
        start = runs["late"][2]

        # static phase with the mismatch seeds
        cpu["pfd_mismatch"] = sum(run[2] for run in seed_runs.values())
        offsets = {seed: run[0] for seed, run in seed_runs.items()}
        failed = failed_seeds(offsets)
        values["static_mismatch_failed_seeds"] = len(failed)
        for seed in failed:
            print(f"# PFD mismatch seed {seed} failed: {seed_runs[seed][1]}", file=sys.stderr)
        if offsets[None] is None:
            raise spice.SimulationError(f"the nominal PFD run on the short schedule failed: {seed_runs[None][1]}")
        if failed:
            raise spice.SimulationError(f"{len(failed)} of {len(MISMATCH_SEEDS)} PFD mismatch seeds failed")
        values.update(static_mismatch(values["static_phase_ps"], offsets[None], offsets))
        mismatch_lines = [f"mismatch_nominal_offset_ps = {offsets[None] * 1e12:.3f}",
                          f"mismatch_lead_s = {chain_end - max(run[3] for run in seed_runs.values()):.0f}"]
        mismatch_lines += [f"# seed {seed:2d} offset {offsets[seed] * 1e12:8.3f} ps" for seed in MISMATCH_SEEDS]
    except (spice.SimulationError, ValueError, ring.MeasurementError, pump.MeasurementError) as error:
        print("\n".join([*(f"{name} = {value:.4g}" for name, value in values.items()),
                         *(f"{part}_cpu_s = {seconds:.0f}" for part, seconds in cpu.items())]))
        print(f"lock bench failed: {error}", file=sys.stderr)
        return 1

    lines = [f"step_cap_ps = {cap * 1e12:g}", f"settle_step_cap_ps = {settle_cap * 1e12:g}",
             f"ten_cycle_step_cap_ps = {start['cap'] * 1e12:g}", f"band = {band}",
             f"kvco_ghz_per_v = {kvco / 1e9:.4f}", f"ring_bench_tune_v = {ring_tune:.5f}",
             f"tune_v = {tune:.5f}", f"ten_cycle_tune_v = {start['tune']:.5f}",
             f"free_run_error_ppm = {start['error'] / (N * FREF) * 1e6:.1f}",
             f"release_drift_ppm = {start['drift'] / (N * FREF) * 1e6:.1f}",
             f"drift_tau_ns = {start['tau'] * 1e9:.2f}", f"ctrl_cm_v = {cm:.5f}",
             f"release_ns = {start['release'] * 1e9:.4f}", f"ref_delay_ns = {start['ref_delay'] * 1e9:.4f}",
             f"restart_ns = {start['at'] * 1e9:.4f}", f"first_error_ps = {errors[0] * 1e12:.3f}",
             f"ten_cycle_offset_ps = {start['offset'] * 1e12:.3f}", *short_lines, *mismatch_lines]
    for name, value in values.items():
        lines += [f"# {name} from the {FIGURE_RUNS[name].replace('_', '-')} run", f"{name} = {value:.4g}"]
    report(lines, pump_figures, cpu, run_folder("settle") / "figures.txt", f"# corner {corner.name}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="lock runs at one corner")
    parser.add_argument("--corner", help="locked corner when signoff names none")
    parser.add_argument("--whole", action="store_true", help="the whole 40-cycle transistor run instead")
    parser.add_argument("--step", type=float, default=STEP_CAP * 1e12, help="transistor step cap in ps")
    parser.add_argument("--settle-step", type=float, default=SETTLE_CAP * 1e12, help="settling run step cap in ps")
    parser.add_argument("--ten-cycle-step", type=float, default=SHORT_CAP * 1e12, help="ten-cycle run step cap in ps")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    return whole_main(args) if args.whole else split_main(args)


if __name__ == "__main__":
    sys.exit(main())

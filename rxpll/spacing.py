# =============================================================================
# spacing.py: phase spacing of the loaded ring over mismatch seeds
# =============================================================================

import argparse
import math
import os
import re
import statistics
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rxpll import mismatch, spice

BENCH = spice.ROOT / "benches" / "spacing.sp"
PHASES = 8
BANDS = 32
TARGETS = ((3.25e9, 13), (4.75e9, 19))
SEEDS = tuple(range(1, mismatch.SEEDS + 1))

# Step caps
# The tuning runs need frequency alone. At a 2 ps cap the interval errors of
# a 2 ns seed run differ by up to 0.18 ps from those at 1 ps (ff, seed 12,
# 3.25 GHz), because the error of the integration varies with the phase of
# the time grid against each edge; at 1.5 ps they agree within 0.03 ps.
STEP = 2e-12
FINE_STEP = 1.5e-12

# Run lengths
# The kicked run starts from the operating point and settles the phase
# buffers' self-bias, whose slowest mode decays with a time constant of about
# 1.25 ns. Every later run starts from the settled state of an earlier one
# and is read after the ring's own transient has died out.
KICK = 0.15
KICKED_RUN = 6e-9
TAU_FROM = 3e-9
RESTORED_SKIP = 0.3e-9
TUNE_PERIODS = 4.5
END_RUN = 3.5e-9
NOMINAL_RUN = 2.2e-9
SEED_RUN = 2.0e-9
MIN_CYCLES = 4

# A seed starts from the nominal state, so its own self-bias is still moving
# through the read window. Each interval is fitted as its settled error plus
# one exponential of the time constant measured on the kicked run. A 2 ns run
# read so lies within 0.04 ps of a 3.5 ns run at 1 ps (tt seed 5 and ff seed
# 12 at 3.25 GHz); at 4.75 GHz a 1.5 ns run read 0.1 ps off.
TAU_RANGE = (0.4e-9, 4e-9)
FIT_RESIDUAL = 0.1e-12

# Tuning
FREQUENCY_TOLERANCE = 0.005
TUNE_SPAN = 0.2
KVCO_SHARE = 0.5            # Kvco as a share of frequency per volt, a first guess
TUNE_STEPS = 5

# The shared bias, the tune V-to-I and the ring's own replica and tune
# diodes feed all four stages alike. Their offsets move the frequency (seed 1
# by 29% at band 6 and tt), which the calibration takes out by band and tune,
# and not the spacing, so they draw nothing here.
SHARED = ("xbias.", "xtune.")

# Groups whose draws a diagnostic run sets to zero
GROUPS = {
    "tail":    lambda path: path.startswith("xring.") and path.rsplit(".", 1)[-1] == "ntail",
    "pair":    lambda path: path.startswith("xring.") and path.rsplit(".", 1)[-1].startswith("npair"),
    "load":    lambda path: path.startswith("xring.") and path.rsplit(".", 1)[-1].startswith(("nload", "ndiode")),
    "tune":    lambda path: path.startswith("xring.") and path.rsplit(".", 1)[-1].startswith(("nfast", "nslow")),
    "switch":  lambda path: path.startswith("xring.") and path.rsplit(".", 1)[-1].startswith("nswitch"),
    "buffer":  lambda path: path.startswith("xbuf"),
    "load_ph": lambda path: path.startswith(("xlane", "xdummy", "xdiv")),
}

# The seeds run with a div_load on ph0 in place of the real divider, which
# raises a run's CPU by about 60% (tt, 5 ns from the kick: 30 s against 19 s).
# div_load copies the divider's clock input stage and the gate area behind it,
# and the nominal runs at each setting give both, so the difference is printed.
KICK_LINE = ".ic v(p0)={vdd/2+kick} v(p4)={vdd/2-kick}"
WRITE_LINE = "wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)"
DIVIDER_LINES = (
    "xdiv     vdd_div   0  ph0  mod0  mod1  mod2  mod3  mod4  div_out  divider",
    "Npl      fb_in  div_out  vdd_div  vdd_div  pmos_lvt  nfin=2  l=20n   $ the PFD's fb input inverter",
    "Nnl      fb_in  div_out  0        0        nmos_lvt  nfin=2  l=20n   $ the PFD's fb input inverter",
    "cfb      fb_in  0  {0.15f*wire_scale}",
)
DUMMY_LINE = "xdummy0  vdd_div   0  ph0  div_load"


class SpacingError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Phase crossings
# -----------------------------------------------------------------------------

def rising_edges(time, volts, level):
    """Linearly interpolated times where volts rises through level."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or volts.shape != time.shape or len(time) < 2:
        raise SpacingError("a phase record is not one sampled waveform")
    if not (np.isfinite(time).all() and np.isfinite(volts).all()):
        raise SpacingError("a phase record holds NaN or infinity")
    if (np.diff(time) <= 0).any():
        raise SpacingError("time does not increase")
    found = np.flatnonzero((volts[:-1] < level) & (volts[1:] >= level))
    fraction = (level - volts[found]) / (volts[found + 1] - volts[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def cycle_errors(trains, start, min_cycles=MIN_CYCLES):
    """(start time of each ph0 cycle, its eight interval errors against T/8), both in s.

    trains holds the rising edge times of ph0 to ph7. Every ph0 period after
    start is one cycle, and it must hold exactly one edge of every other
    phase, in order, or the record is refused. Interval k runs from ph_k to
    ph_k+1, and interval 7 from ph7 to the next ph0. T is each cycle's own
    ph0 period, so the eight errors of a cycle sum to zero.
    """
    if len(trains) != PHASES:
        raise SpacingError(f"{len(trains)} phase records, not {PHASES}")
    trains = [np.asarray(train, dtype=float) for train in trains]
    for index, train in enumerate(trains):
        if train.ndim != 1 or not np.isfinite(train).all() or (np.diff(train) <= 0).any():
            raise SpacingError(f"ph{index} edges are not increasing times")
    first = trains[0][trains[0] >= start]
    if len(first) < min_cycles + 1:
        raise SpacingError(f"{max(len(first) - 1, 0)} ph0 cycles after {start:g} s, need {min_cycles}")

    errors = []
    for begin, end in zip(first[:-1], first[1:]):
        edges = [begin]
        for index, train in enumerate(trains[1:], start=1):
            inside = train[(train > begin) & (train < end)]
            if len(inside) != 1:
                raise SpacingError(f"ph{index} has {len(inside)} edges in the ph0 cycle from {begin:.6g} s")
            edges.append(inside[0])
        edges.append(end)
        steps = np.diff(edges)
        if (steps <= 0).any():
            raise SpacingError(f"phases out of order in the ph0 cycle from {begin:.6g} s")
        errors.append(steps - (end - begin) / PHASES)
    return first[:-1], np.array(errors)


def interval_errors(trains, start, min_cycles=MIN_CYCLES):
    """Mean of each interval's error (s) over the ph0 cycles after start, and the cycles used."""
    _, errors = cycle_errors(trains, start, min_cycles)
    return errors.mean(axis=0), len(errors)


def worst_interval(errors):
    """(index, error) of the interval whose error is largest in magnitude."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (PHASES,) or not np.isfinite(errors).all():
        raise SpacingError("eight finite interval errors are needed")
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])


# -----------------------------------------------------------------------------
# Self-bias settling
# -----------------------------------------------------------------------------

def _exponential_fit(times, errors, tau):
    basis = np.column_stack([np.ones_like(times), np.exp(-(times - times[0]) / tau)])
    solution, *_ = np.linalg.lstsq(basis, errors, rcond=None)
    residual = errors - basis @ solution
    return solution[0], residual


def settled_errors(times, errors, tau):
    """(settled error of each interval, rms fit residual), both in s.

    Each interval's cycle errors are fitted as a settled value plus one
    exponential of time constant tau.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != PHASES or len(times) != len(errors):
        raise SpacingError("cycle errors must be one row of eight for each cycle time")
    if len(times) < 3:
        raise SpacingError(f"{len(times)} cycles cannot be fitted, need 3")
    if not (math.isfinite(tau) and tau > 0):
        raise SpacingError(f"time constant {tau!r} is not positive")
    settled, residual = _exponential_fit(times, errors, tau)
    return settled, float(np.sqrt(np.mean(residual ** 2)))


def time_constant(times, errors, low=TAU_RANGE[0], high=TAU_RANGE[1]):
    """Time constant (s) of one exponential shared by the eight intervals, least squares over a grid."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(times) < 4:
        raise SpacingError(f"{len(times)} cycles cannot give a time constant, need 4")
    grid = np.geomspace(low, high, 400)
    cost = [np.sum(_exponential_fit(times, errors, tau)[1] ** 2) for tau in grid]
    best = int(np.argmin(cost))
    if best in (0, len(grid) - 1):
        raise SpacingError(f"the settling time constant lies outside {low:g} to {high:g} s")
    return float(grid[best])


# -----------------------------------------------------------------------------
# Seeds
# -----------------------------------------------------------------------------

def summary(results, seeds, targets):
    """Figures over every seed and target from {(target, seed): record}.

    A record is a dict with errors (eight, s) and hz, or an error string for a
    run that failed. A seed that failed or is missing at any target is listed
    in failed; worst and median come from the rest.
    """
    failed = sorted({seed for target in targets for seed in seeds
                     if not isinstance(results.get((target, seed)), dict)})
    figures = {"failed_seeds": failed, "targets": {}, "worst": None}
    for target in targets:
        rows = [(seed, results[(target, seed)]) for seed in seeds
                if isinstance(results.get((target, seed)), dict)]
        if not rows:
            continue
        picks = [(seed, *worst_interval(record["errors"])) for seed, record in rows]
        seed, index, error = max(picks, key=lambda pick: abs(pick[2]))
        hz = [record["hz"] for _, record in rows]
        every = np.array([record["errors"] for _, record in rows])
        figures["targets"][target] = {
            "worst": abs(error), "seed": seed, "interval": index,
            "median": statistics.median(abs(pick[2]) for pick in picks),
            "sigma": float(np.std(every, ddof=1)) if len(rows) > 1 else math.nan,
            "hz_low": min(hz), "hz_high": max(hz),
        }
        if figures["worst"] is None or abs(error) > figures["worst"][0]:
            figures["worst"] = (abs(error), target, seed, index)
    return figures


# -----------------------------------------------------------------------------
# Decks and states
# -----------------------------------------------------------------------------

@dataclass
class State:
    """Node voltages at the end of a run, by node name, with the band of that run."""
    band: int
    volts: dict = field(default_factory=dict)


def restorable(name, same_band):
    """Whether a node's end voltage is carried into a later run.

    The tune path follows the later run's own tune, the band nodes its band,
    and the divider starts from its own power-up state. BSIM-CMG's internal
    nodes are left to the operating point.
    """
    match = re.fullmatch(r"v\((.+)\)", name)
    if not match or "#" in name:
        return False
    node = match.group(1)
    if re.fullmatch(r"p[0-7]|ph[0-7]|ib_ring|ib_tune|ib_pump|vcm|vtap_hi|vtap_lo", node):
        return True
    if node.startswith(("xbuf", "xlane", "xdummy", "xbias.")):
        return True
    if node.startswith("xring."):
        return same_band or "band" not in node
    return False


def bench_text(load="dummy", state=None, band=None, keep_state=False):
    """The bench deck with its ph0 load, its start and its records.

    load is "divider" (the real divider, as in the core) or "dummy" (a
    div_load as on ph1 to ph7). Without a state the ring starts from the kick;
    with one, every restorable node starts at its end voltage.
    """
    text = BENCH.read_text()
    for line in (KICK_LINE, WRITE_LINE, *DIVIDER_LINES):
        if text.count(line) != 1:
            raise spice.SimulationError(f"the bench deck no longer holds: {line}")
    if load == "dummy":
        text = text.replace(DIVIDER_LINES[0], DUMMY_LINE)
        for line in DIVIDER_LINES[1:]:
            text = text.replace(line, "")
    elif load != "divider":
        raise ValueError(f"unknown ph0 load {load!r}")
    if state is not None:
        lines = [f".ic {name}={value:.9e}" for name, value in sorted(state.volts.items())
                 if restorable(name, state.band == band)]
        if load == "divider":
            lines = [line for line in lines if not line.startswith(".ic v(xdummy0.")]
        text = text.replace(KICK_LINE, "\n".join(lines))
    if keep_state:
        text = text.replace(WRITE_LINE, WRITE_LINE + "\nwrite state.raw")
    return text


def shared(path):
    return path.startswith(SHARED) or (path.startswith("xring.") and path.count(".") == 1)


def draws(seed, zeroed=()):
    """The deck transform for one seed, with the shared bias and any zeroed groups at zero."""
    tests = [shared] + [GROUPS[name] for name in zeroed]

    def zero(path):
        return any(test(path) for test in tests)

    return lambda text: mismatch.drawn(text, seed, zero=zero)[0]


@dataclass
class Run:
    trains: list
    hz: float
    state: State | None = None


def run(corner, folder, band, tune, n, stop, load="dummy", state=None, seed=None, zeroed=(),
        keep_state=False, step=STEP):
    """One transient of the bench: rising edges of ph0 to ph7, ph0 frequency and end state.

    The frequency is read over the last half of a run from the kick, and
    after the ring's own transient in a run from a state.
    """
    text = bench_text(load, state, band, keep_state)
    transform = None if seed is None else draws(seed, zeroed)
    spice.run(corner, text, folder, params=dict(band=band, tune=tune, n=n, kick=KICK, tstop=stop, step=step),
              stop=stop, transform=transform)
    columns = spice.read_table(Path(folder) / "phases.txt", PHASES)
    fresh = spice.new_times(columns[0])
    time = columns[0][fresh]
    trains = [rising_edges(time, volts[fresh], corner.vdd / 2) for volts in columns[1:]]
    late = trains[0][trains[0] >= (stop / 2 if state is None else RESTORED_SKIP)]
    if len(late) < 3:
        raise SpacingError(f"{folder}: ph0 has {len(late)} edges in its timing window")
    hz = (len(late) - 1) / (late[-1] - late[0])
    end = State(band, spice.read_state(Path(folder) / "state.raw")) if keep_state else None
    return Run(trains, hz, end)


# -----------------------------------------------------------------------------
# Band and tune
# -----------------------------------------------------------------------------

@dataclass
class Setting:
    target: float
    n: int
    band: int
    tune: float
    hz: float
    tau: float
    state: State


def tune_run(target):
    """Length (s) of a restored tuning run: the ring's own transient, then the periods timed."""
    return RESTORED_SKIP + TUNE_PERIODS / target


def end_band(args):
    """Frequency (Hz) of one band at mid-tune, from a short kicked run."""
    corner, folder, band = args
    return run(corner, Path(folder) / f"end_band{band:02d}", band, 0.0, 16, END_RUN).hz


def band_step(ends):
    """Period added by one band code (s); each code adds one unit of load."""
    return (1 / ends[BANDS - 1] - 1 / ends[0]) / (BANDS - 1)


def nearest_band(ends, target):
    return min(BANDS - 1, max(0, round((1 / target - 1 / ends[0]) / band_step(ends))))


def tune_setting(corner, folder, ends, target, n, log=print):
    """Band whose mid-tune frequency is nearest the target, and the tune that reaches it.

    A kicked run at the estimated band settles the buffers' self-bias and
    gives the settling time constant. Later runs start from the last state.
    """
    folder = Path(folder)
    band = nearest_band(ends, target)
    kicked = run(corner, folder / f"kicked_band{band:02d}", band, 0.0, n, KICKED_RUN, keep_state=True)
    times, errors = cycle_errors(kicked.trains, TAU_FROM)
    tau = time_constant(times, errors)
    state, hz = kicked.state, kicked.hz
    log(f"# {target / 1e9:.2f} GHz: band {band} at mid-tune {hz / 1e9:.4f} GHz, settling {tau * 1e9:.2f} ns")

    for _ in range(2):
        move = round((1 / target - 1 / hz) / band_step(ends))
        if move == 0 or not 0 <= band + move < BANDS:
            break
        band += move
        result = run(corner, folder / f"mid_band{band:02d}", band, 0.0, n, tune_run(target), state=state,
                     keep_state=True)
        state, hz = result.state, result.hz
        log(f"# {target / 1e9:.2f} GHz: band {band} at mid-tune {hz / 1e9:.4f} GHz")

    tried = [(0.0, hz)]
    tune = 0.0
    for step in range(TUNE_STEPS):
        if abs(hz / target - 1) <= FREQUENCY_TOLERANCE:
            return Setting(target, n, band, tune, hz, tau, state)
        if len(tried) < 2:
            tune = tune + (target - hz) / (KVCO_SHARE * hz)
        else:
            (tune_a, hz_a), (tune_b, hz_b) = tried[-2:]
            tune = tune_b + (target - hz_b) * (tune_b - tune_a) / (hz_b - hz_a)
        tune = round(min(TUNE_SPAN, max(-TUNE_SPAN, tune)), 4)
        result = run(corner, folder / f"tune{step}_band{band:02d}", band, tune, n, tune_run(target), state=state,
                     keep_state=True)
        state, hz = result.state, result.hz
        tried.append((tune, hz))
        log(f"# {target / 1e9:.2f} GHz: band {band} tune {tune:+.4f} V {hz / 1e9:.4f} GHz")
    if abs(hz / target - 1) > FREQUENCY_TOLERANCE:
        raise SpacingError(f"band {band} does not reach {target / 1e9:.2f} GHz within "
                           f"{FREQUENCY_TOLERANCE:.1%} after {TUNE_STEPS} tune steps")
    return Setting(target, n, band, tune, hz, tau, state)


# -----------------------------------------------------------------------------
# Runs at one setting
# -----------------------------------------------------------------------------

def settled(result, tau):
    """Settled errors (s) of a restored run and the fit's rms residual (s)."""
    times, errors = cycle_errors(result.trains, RESTORED_SKIP)
    return settled_errors(times, errors, tau)


def nominal(corner, folder, setting, load):
    """(settled errors, residual, end state) of the seed-free deck at a setting."""
    result = run(corner, Path(folder) / f"nominal_{load}", setting.band, setting.tune, setting.n, NOMINAL_RUN,
                 load=load, state=setting.state, keep_state=True, step=FINE_STEP)
    errors, residual = settled(result, setting.tau)
    return errors, residual, result


def seed_job(args):
    """One seed at one setting: a record dict, or the error text of a run that failed."""
    corner, folder, setting, seed, zeroed, step = args
    try:
        result = run(corner, folder, setting.band, setting.tune, setting.n, SEED_RUN, state=setting.state,
                     seed=seed, zeroed=zeroed, step=step)
        errors, residual = settled(result, setting.tau)
        if residual > FIT_RESIDUAL:
            raise SpacingError(f"{folder}: interval errors do not settle as one exponential "
                               f"(rms residual {residual * 1e12:.3f} ps)")
        return {"errors": errors, "hz": result.hz, "residual": residual}
    except (spice.SimulationError, SpacingError, mismatch.NetlistError) as error:
        return f"{type(error).__name__}: {error}"


def tag(target):
    return f"{target / 1e9:.2f}".replace(".", "g")


def prepare(args):
    """Setting, nominal errors with the dummy and with the real divider on ph0, and the log of one target."""
    corner, folder, ends, target, n = args
    lines = []
    setting = tune_setting(corner, folder, ends, target, n, log=lines.append)
    dummy, dummy_residual, dummy_run = nominal(corner, folder, setting, "dummy")
    divider, divider_residual, _ = nominal(corner, folder, setting, "divider")
    setting.state, setting.hz = dummy_run.state, dummy_run.hz
    return setting, {"dummy": dummy, "divider": divider,
                     "residual": max(dummy_residual, divider_residual)}, lines


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def seed_list(text):
    seeds = []
    for part in text.split(","):
        low, _, high = part.partition("-")
        seeds += range(int(low), int(high or low) + 1)
    if not seeds or min(seeds) < 0 or len(set(seeds)) != len(seeds):
        raise argparse.ArgumentTypeError(f"bad seed list {text!r}")
    return tuple(seeds)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase spacing over mismatch seeds at one corner")
    parser.add_argument("--corner", help="locked corner when signoff names none")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--seeds", type=seed_list, default=SEEDS, help="for example 1-30 or 4,17")
    parser.add_argument("--target", type=float, action="append", help="GHz, 3.25 or 4.75 (default both)")
    parser.add_argument("--zero", action="append", default=[], choices=sorted(GROUPS),
                        help="a device group whose draws are set to zero")
    parser.add_argument("--step", type=float, default=FINE_STEP, help="step cap of the seed runs (s)")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    started = clock.time()
    corner = spice.corner(args.corner)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "spacing")) / corner.name
    targets = TARGETS
    if args.target:
        targets = tuple(pair for pair in TARGETS if round(pair[0] / 1e9, 2) in args.target)
        if len(targets) != len(args.target):
            parser.error(f"targets are {', '.join(f'{t / 1e9:.2f}' for t, _ in TARGETS)} GHz")

    results = {}
    pool = ProcessPoolExecutor(args.workers) if args.workers > 1 else None
    each = pool.map if pool else map
    try:
        ends = dict(zip((0, BANDS - 1), each(end_band, [(corner, folder, band) for band in (0, BANDS - 1)])))
        prepared = list(each(prepare, [(corner, folder / tag(target), ends, target, n) for target, n in targets]))
        settings = {setting.target: setting for setting, _, _ in prepared}
        nominals = {setting.target: values for setting, values, _ in prepared}
        for _, _, lines in prepared:
            print("\n".join(lines))
        jobs = [(corner, folder / tag(target) / f"seed{seed:02d}", settings[target], seed, tuple(args.zero),
                 args.step) for target, _ in targets for seed in args.seeds]
        for job, record in zip(jobs, each(seed_job, jobs)):
            results[(job[2].target, job[3])] = record
    except (spice.SimulationError, SpacingError, mismatch.NetlistError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        if pool:
            pool.shutdown()
    folder.mkdir(parents=True, exist_ok=True)

    with open(folder / "seeds.csv", "w") as file:
        file.write("target_hz,seed,hz," + ",".join(f"error{k}_ps" for k in range(PHASES)) + ",residual_ps,failure\n")
        for (target, seed), record in sorted(results.items()):
            if isinstance(record, dict):
                file.write(f"{target:.4e},{seed},{record['hz']:.6e},"
                           + ",".join(f"{value * 1e12:.4f}" for value in record["errors"])
                           + f",{record['residual'] * 1e12:.4f},\n")
            else:
                file.write(f"{target:.4e},{seed},," + "," * PHASES + "," + record.replace(",", ";") + "\n")

    figures = summary(results, args.seeds, [target for target, _ in targets])
    for (target, seed), record in sorted(results.items()):
        if not isinstance(record, dict):
            print(f"# seed {seed} at {target / 1e9:.2f} GHz failed: {record}")
    for target, _ in targets:
        setting, values = settings[target], nominals[target]
        name = tag(target)
        print(f"# {target / 1e9:.2f} GHz: band {setting.band}, tune {setting.tune:+.4f} V, nominal "
              f"{setting.hz / 1e9:.4f} GHz, settling {setting.tau * 1e9:.2f} ns")
        print(f"# {target / 1e9:.2f} GHz nominal errors (ps), divider on ph0: "
              + " ".join(f"{value * 1e12:+.3f}" for value in values["divider"]))
        print(f"# {target / 1e9:.2f} GHz nominal errors (ps), dummy on ph0:   "
              + " ".join(f"{value * 1e12:+.3f}" for value in values["dummy"]))
        print(f"band_{name} = {setting.band}")
        print(f"tune_{name}_v = {setting.tune:.4f}")
        print(f"nominal_{name}_ps = {abs(worst_interval(values['divider'])[1]) * 1e12:.3f}")
        print(f"nominal_dummy_{name}_ps = {abs(worst_interval(values['dummy'])[1]) * 1e12:.3f}")
        print(f"divider_load_{name}_ps = {np.max(np.abs(values['divider'] - values['dummy'])) * 1e12:.3f}")
        row = figures["targets"].get(target)
        if row is None:
            continue
        print(f"worst_{name}_ps = {row['worst'] * 1e12:.3f}")
        print(f"worst_seed_{name} = {row['seed']}")
        print(f"worst_interval_{name} = {row['interval']}")
        print(f"median_{name}_ps = {row['median'] * 1e12:.3f}")
        print(f"sigma_{name}_ps = {row['sigma'] * 1e12:.3f}")
        print(f"fmin_{name}_ghz = {row['hz_low'] / 1e9:.4f}")
        print(f"fmax_{name}_ghz = {row['hz_high'] / 1e9:.4f}")
        print(f"spread_{name}_pct = {(row['hz_high'] - row['hz_low']) / setting.hz * 100:.2f}")
    print(f"seeds = {len(args.seeds)}")
    print(f"failed_seeds = {len(figures['failed_seeds'])}")
    if figures["worst"] is not None:
        worst, target, seed, index = figures["worst"]
        print(f"# worst: seed {seed} at {target / 1e9:.2f} GHz, interval ph{index} to ph{(index + 1) % PHASES}")
        print(f"nominal_error_ps = {max(abs(worst_interval(values['divider'])[1]) for values in nominals.values()) * 1e12:.3f}")
        if not figures["failed_seeds"]:
            print(f"spacing_error_ps = {worst * 1e12:.3f}")
    print(f"cpu_minutes = {spice.cpu_seconds() / 60:.2f}")
    print(f"wall_minutes = {(clock.time() - started) / 60:.2f}")
    if figures["failed_seeds"]:
        print(f"mismatch bench failed: seeds {', '.join(map(str, figures['failed_seeds']))} have no figure",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

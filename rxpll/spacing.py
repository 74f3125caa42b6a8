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
SEEDS = tuple(range(1, mismatch.SEEDS + 1))


@dataclass(frozen=True)
class Point:
    name: str
    target: float
    n: int
    extreme: bool = False


# Points: both ends of the range at mid-tune, and the low end at the tune extreme
POINTS = (
    Point("3g25",         3.25e9, 13),
    Point("4g75",         4.75e9, 19),
    Point("3g25_extreme", 3.25e9, 13, extreme=True),
)

# Step caps
# The tuning runs need frequency alone. At a 2 ps cap the interval errors of
# a 2 ns seed run differ by up to 0.18 ps from those at 1 ps (ff, seed 12,
# 3.25 GHz), because the error of the integration varies with the phase of
# the time grid against each edge; at 1.5 ps they agree within 0.03 ps.
STEP = 2e-12
FINE_STEP = 1.5e-12

# Run lengths
# The kicked run starts from the operating point and settles the phase
# buffers' self-bias. Every later run starts from the settled state of an
# earlier one and is read after the ring's own transient has died out.
KICK = 0.15
KICKED_RUN = 6e-9
RESTORED_SKIP = 0.3e-9
TUNE_PERIODS = 4.5
END_RUN = 3.5e-9
NOMINAL_RUN = 6e-9
MIN_CYCLES = 4

# Settled read
# A seed starts from the nominal state, and its own offsets then move the
# buffers' self-bias. Each interval is the mean of its errors over the last
# READ_CYCLES ph0 cycles of the run, and a seed fails when the least-squares
# line through any interval's errors in those cycles changes by more than
# DRIFT_LIMIT from the first cycle to the last. The settling comes before that
# window. Much of the drift left is a ripple of up to 0.04 ps from the 1.5 ps
# step grid beating with the period, so the window holds four cycles; with
# three, one seed at tt read 0.107 ps. Over seeds 1 to 30 at tt and 3.25 GHz
# one seed still drifted after 3.5 ns and none after 5 ns, so each seed is
# read first after FIRST_SETTLE and, if it drifts, run again for SEED_SETTLE.
# The self-bias RC follows res_scale times cap_scale, so the settling is
# stretched by that product where it exceeds 1.
READ_CYCLES = 4
DRIFT_LIMIT = 0.1e-12
FIRST_SETTLE = 3.5e-9
SEED_SETTLE = 5e-9

# Tuning
FREQUENCY_TOLERANCE = 0.005
TUNE_SPAN = 0.2
KVCO_SHARE = 0.5            # Kvco as a share of frequency per volt, a first guess
TUNE_STEPS = 5

# Tune extreme
# A band held over temperature reaches this tune, where one set of tune
# tails carries about 1.5 times its mid-tune current and three times the
# other set's. The tune is held exactly there and the band nearest the target
# is taken, so the point can sit up to half a band step off. Near 3.25 GHz a
# band step is 2 to 3% of frequency, and the interval errors scale about with
# the period, so 2% off moves a 2.5 ps error by about 0.05 ps.
TUNE_EXTREME = 0.15
EXTREME_TOLERANCE = 0.02
EXTREME_MOVES = 3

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
SAVE_LINE = ".save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)"
DIVIDER_LINES = (
    "xdiv     vdd_div   0  ph0  mod0  mod1  mod2  mod3  mod4  div_out  divider",
    "Npl      fb_in  div_out  vdd_div  vdd_div  pmos_lvt  nfin=2  l=20n   $ the PFD's fb input inverter",
    "Nnl      fb_in  div_out  0        0        nmos_lvt  nfin=2  l=20n   $ the PFD's fb input inverter",
    "cfb      fb_in  0  {0.15f*wire_scale}",
)
DUMMY_LINE = "xdummy0  vdd_div   0  ph0  div_load"


class SpacingError(ValueError):
    pass


class Unsettled(SpacingError):
    """An interval still drifts over the last cycles of a run."""


class OutOfReach(SpacingError):
    """No band reaches the target at the tune held, because the end band is still too fast or too slow."""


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
# Settled read
# -----------------------------------------------------------------------------

def last_cycles(trains, count=READ_CYCLES):
    """(start time of each, interval errors) of the last count whole ph0 cycles, both in s."""
    if len(trains) != PHASES:
        raise SpacingError(f"{len(trains)} phase records, not {PHASES}")
    first = np.asarray(trains[0], dtype=float)
    if first.ndim != 1 or len(first) < count + 1:
        raise SpacingError(f"ph0 has {len(first)} edges, {count + 1} are needed for {count} cycles")
    return cycle_errors(trains, first[-count - 1], count)


def settled_intervals(times, errors):
    """(mean error of each interval, change of its straight-line fit from first cycle to last), both in s."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != PHASES or times.shape != (len(errors),):
        raise SpacingError("cycle errors must be one row of eight for each cycle time")
    if len(times) < 3:
        raise SpacingError(f"{len(times)} cycles cannot show a drift, need 3")
    if not (np.isfinite(times).all() and np.isfinite(errors).all()) or (np.diff(times) <= 0).any():
        raise SpacingError("cycle times or errors are not finite and increasing")
    centred = times - times.mean()
    slope = centred @ (errors - errors.mean(axis=0)) / (centred @ centred)
    return errors.mean(axis=0), slope * (times[-1] - times[0])


def settled(trains, count=READ_CYCLES, limit=DRIFT_LIMIT):
    """(interval errors, drift of each), both in s, from the last cycles of a run that has settled."""
    errors, drift = settled_intervals(*last_cycles(trains, count))
    index = int(np.argmax(np.abs(drift)))
    if abs(drift[index]) > limit:
        raise Unsettled(f"interval ph{index} to ph{(index + 1) % PHASES} moves by "
                           f"{drift[index] * 1e12:+.3f} ps over the last {count} cycles, "
                           f"more than {limit * 1e12:g} ps")
    return errors, drift


# -----------------------------------------------------------------------------
# Tune extreme
# -----------------------------------------------------------------------------

EXTREME_BENCH = """spacing_extreme: tune V-to-I into the ring's tune diodes at both tune extremes
vdd      vdd      0  {vdd}
vctrl_p  ctrl_p   0  {vdd/2}
vctrl_n  ctrl_n   0  {vdd/2}
xbias    vdd  0  vcm  vtap_hi  vtap_lo  ib_pump  ib_tune  ib_ring  bias
npump    ib_pump  ib_pump  0  0  nmos_lvt  nfin=4  l=40n
xtune    vdd  0  ctrl_p  ctrl_n  ib_tune  itune_p  itune_n  tune_vi
xring    vdd  0  itune_p  itune_n  ib_ring  0  0  0  0  0  p0  p1  p2  p3  p4  p5  p6  p7  0  ring
.nodeset v(p0)={vdd/2} v(p1)={vdd/2} v(p2)={vdd/2} v(p3)={vdd/2}
+        v(p4)={vdd/2} v(p5)={vdd/2} v(p6)={vdd/2} v(p7)={vdd/2}
.options rshunt=1e10
.control
save all @n.xring.nbias_fast[ids] @n.xring.nbias_slow[ids]
POINTS
.endc
"""


def extreme_deck(vdd, extreme=TUNE_EXTREME):
    points = []
    for tune in (extreme, -extreme):
        points += [f"alter vctrl_p = {vdd / 2 + tune / 2:.6f}",
                   f"alter vctrl_n = {vdd / 2 - tune / 2:.6f}",
                   "op",
                   f"echo extreme {tune:+.4f} $&@n.xring.nbias_fast[ids] $&@n.xring.nbias_slow[ids]"]
    return EXTREME_BENCH.replace("POINTS", "\n".join(points))


def parse_extremes(log, extreme=TUNE_EXTREME):
    """{tune: (itune_p, itune_n)} in V and A from the echo lines, at +extreme and -extreme."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("extreme "):
            continue
        words = line.split()[1:]
        try:
            tune, *currents = (float(word) for word in words)
        except ValueError as error:
            raise SpacingError(f"unparsed operating point: {line.strip()}") from error
        if len(currents) != 2 or not all(math.isfinite(value) for value in currents):
            raise SpacingError(f"unparsed operating point: {line.strip()}")
        found[round(tune, 4)] = tuple(abs(value) for value in currents)
    missing = [tune for tune in (extreme, -extreme) if round(tune, 4) not in found]
    if missing:
        raise SpacingError(f"no operating point at tune {missing[0]:+.3f} V")
    return {tune: found[round(tune, 4)] for tune in (extreme, -extreme)}


def larger_tail(currents, extreme=TUNE_EXTREME):
    """(tune, itune_p at +extreme, itune_n at -extreme): the extreme where one tune current is the larger.

    At +extreme itune_p feeds the fast tails, and at -extreme itune_n the slow
    ones; a V-to-I that steers the wrong way at either extreme is refused.
    """
    fast_p, fast_n = currents[extreme]
    slow_p, slow_n = currents[-extreme]
    if not fast_p > fast_n:
        raise SpacingError(f"itune_p is not the larger current at {extreme:+.3f} V of tune")
    if not slow_n > slow_p:
        raise SpacingError(f"itune_n is not the larger current at {-extreme:+.3f} V of tune")
    return (extreme if fast_p >= slow_n else -extreme), fast_p, slow_n


def diode_units(netlist):
    """Units m of the ring's two tune diodes, which must be equal.

    BSIM-CMG gives ids for one unit of an instance with m, so the diode
    currents are scaled by m.
    """
    found = {}
    for line in mismatch.statements(netlist):
        words = line.split()
        if words and words[0].lower() in ("nbias_fast", "nbias_slow"):
            if words[0].lower() in found:
                raise SpacingError(f"{words[0]} is defined twice")
            found[words[0].lower()] = mismatch.units(line)
    if len(found) != 2:
        raise SpacingError("the ring's tune diodes Nbias_fast and Nbias_slow are not both in the netlist")
    if found["nbias_fast"] != found["nbias_slow"]:
        raise SpacingError(f"the tune diodes have {found['nbias_fast']} and {found['nbias_slow']} units")
    return found["nbias_fast"]


def tune_extreme(corner, folder):
    """(tune, itune_p at +extreme, itune_n at -extreme) from operating points of the V-to-I on its ring."""
    folder = Path(folder)
    spice.run(corner, extreme_deck(corner.vdd), folder)
    count = diode_units(corner.netlist_text())
    currents = parse_extremes((folder / "run.log").read_text())
    return larger_tail({tune: (fast * count, slow * count) for tune, (fast, slow) in currents.items()})


# -----------------------------------------------------------------------------
# Seeds
# -----------------------------------------------------------------------------

def summary(results, seeds, points):
    """Figures over every seed and point from {(point name, seed): record}.

    A record is a dict with errors (eight, s), drift (eight, s), hz and settle (s), or an
    error string for a run that failed. A seed that failed or is missing at
    any point is listed in failed; worst, median and sigma come from the rest.
    """
    failed = sorted({seed for point in points for seed in seeds
                     if not isinstance(results.get((point, seed)), dict)})
    figures = {"failed_seeds": failed, "points": {}, "worst": None}
    for point in points:
        rows = [(seed, results[(point, seed)]) for seed in seeds
                if isinstance(results.get((point, seed)), dict)]
        if not rows:
            continue
        picks = [(seed, *worst_interval(record["errors"])) for seed, record in rows]
        seed, index, error = max(picks, key=lambda pick: abs(pick[2]))
        hz = [record["hz"] for _, record in rows]
        every = np.array([record["errors"] for _, record in rows])
        figures["points"][point] = {
            "worst": abs(error), "seed": seed, "interval": index,
            "median": statistics.median(abs(pick[2]) for pick in picks),
            "sigma": float(np.std(every, ddof=1)) if len(rows) > 1 else math.nan,
            "drift": max(float(np.max(np.abs(record["drift"]))) for _, record in rows),
            "hz_low": min(hz), "hz_high": max(hz),
            "rerun": sum(record["settle"] > FIRST_SETTLE for _, record in rows),
        }
        if figures["worst"] is None or abs(error) > figures["worst"][0]:
            figures["worst"] = (abs(error), point, seed, index)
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
    # A run whose end state is not kept stores the phases alone, which saves
    # about 8% of its CPU and leaves the waveform unchanged.
    if keep_state:
        text = text.replace(WRITE_LINE, WRITE_LINE + "\nwrite state.raw")
    else:
        text += "\n" + SAVE_LINE + "\n"
    return text


def shared(path):
    return path.startswith(SHARED) or (path.startswith("xring.") and path.count(".") == 1)


def draws(seed, zeroed=(), area=None):
    """The deck transform for one seed, with the shared bias and any zeroed groups at zero.

    area, if given, is a reference device's fins times length (m), against
    which every instance draws by area scaling in place of 12 mV/sqrt(m).
    """
    tests = [shared] + [GROUPS[name] for name in zeroed]

    def zero(path):
        return any(test(path) for test in tests)

    return lambda text: mismatch.drawn(text, seed, zero=zero, area=area)[0]


@dataclass
class Run:
    trains: list
    hz: float
    state: State | None = None


def run(corner, folder, band, tune, n, stop, load="dummy", state=None, seed=None, zeroed=(),
        keep_state=False, step=STEP, area=None):
    """One transient of the bench: rising edges of ph0 to ph7, ph0 frequency and end state.

    The frequency is read over the last half of a run from the kick, and
    after the ring's own transient in a run from a state.
    """
    text = bench_text(load, state, band, keep_state)
    transform = None if seed is None else draws(seed, zeroed, area)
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
    state: State


def tune_run(target):
    """Length (s) of a restored tuning run: the ring's own transient, then the periods timed."""
    return RESTORED_SKIP + TUNE_PERIODS / target


def seed_run(target, corner, settle=SEED_SETTLE):
    """Length (s) of a seed run: the self-bias settling, then the cycles read and one spare."""
    scale = corner.params.get("res_scale", 1.0) * corner.params.get("cap_scale", 1.0)
    return settle * max(1.0, scale) + (READ_CYCLES + 1) / target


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

    A kicked run at the estimated band settles the buffers' self-bias. Later
    runs start from the last state.
    """
    folder = Path(folder)
    band = nearest_band(ends, target)
    kicked = run(corner, folder / f"kicked_band{band:02d}", band, 0.0, n, KICKED_RUN, keep_state=True)
    state, hz = kicked.state, kicked.hz
    log(f"# {target / 1e9:.2f} GHz: band {band} at mid-tune {hz / 1e9:.4f} GHz")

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
            return Setting(target, n, band, tune, hz, state)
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
    return Setting(target, n, band, tune, hz, state)


def nearest_of(tried, target):
    """The band of {band: frequency} whose frequency is nearest the target, lower band on a tie."""
    if not tried:
        raise SpacingError("no band was run")
    for band, hz in tried.items():
        if not (math.isfinite(hz) and hz > 0):
            raise SpacingError(f"band {band} has no frequency")
    return min(sorted(tried), key=lambda band: abs(tried[band] / target - 1))


def extreme_setting(corner, folder, ends, start, tune, log=print):
    """Band whose frequency at the tune extreme is nearest the target, with the tune held there.

    The walk starts from the mid-tune setting and its state, and the band on
    the other side of the target is run as well, so that the nearest is known.
    """
    folder = Path(folder)
    target = start.target
    runs = {}

    def measure(band, state):
        result = run(corner, folder / f"extreme_band{band:02d}", band, tune, start.n, tune_run(target),
                     state=state, keep_state=True)
        runs[band] = result
        log(f"# {target / 1e9:.2f} GHz: band {band} at tune {tune:+.3f} V {result.hz / 1e9:.4f} GHz")
        return result

    band = start.band
    result = measure(band, start.state)
    for _ in range(EXTREME_MOVES):
        move = round((1 / target - 1 / result.hz) / band_step(ends))
        moved = min(BANDS - 1, max(0, band + move))
        if moved == band:
            break
        band = moved
        result = measure(band, result.state)
    other = band + (1 if result.hz > target else -1)
    if 0 <= other < BANDS and other not in runs:
        measure(other, result.state)

    band = nearest_of({key: value.hz for key, value in runs.items()}, target)
    best = runs[band]
    if abs(best.hz / target - 1) > EXTREME_TOLERANCE:
        end = (band == BANDS - 1 and best.hz > target) or (band == 0 and best.hz < target)
        raise (OutOfReach if end else SpacingError)(f"no band runs within {EXTREME_TOLERANCE:.0%} of {target / 1e9:.2f} GHz at "
                           f"{tune:+.3f} V of tune (band {band}, {best.hz / 1e9:.4f} GHz)")
    return Setting(target, start.n, band, tune, best.hz, best.state)


# -----------------------------------------------------------------------------
# Runs at one setting
# -----------------------------------------------------------------------------

def nominal(corner, folder, setting, load):
    """(settled errors, drift, run) of the seed-free deck at a setting; an unsettled run fails."""
    result = run(corner, Path(folder) / f"nominal_{load}", setting.band, setting.tune, setting.n, NOMINAL_RUN,
                 load=load, state=setting.state, keep_state=True, step=FINE_STEP)
    errors, drift = settled(result.trains)
    return errors, drift, result


def seed_job(args):
    """One seed at one setting: a record dict, or the error text of a run that failed.

    A seed that still drifts after FIRST_SETTLE runs again from the same
    start for SEED_SETTLE, and fails if it drifts then too.
    """
    corner, folder, setting, seed, zeroed, step, area = args
    try:
        for settle in (FIRST_SETTLE, SEED_SETTLE):
            result = run(corner, folder, setting.band, setting.tune, setting.n,
                         seed_run(setting.target, corner, settle),
                         state=setting.state, seed=seed, zeroed=zeroed, step=step, area=area)
            try:
                errors, drift = settled(result.trains)
            except Unsettled:
                if settle == SEED_SETTLE:
                    raise
                continue
            return {"errors": errors, "drift": drift, "hz": result.hz, "settle": settle}
    except (spice.SimulationError, SpacingError, mismatch.NetlistError) as error:
        return f"{type(error).__name__}: {error}"


def tag(target):
    return f"{target / 1e9:.2f}".replace(".", "g")


def nominals(corner, folder, setting):
    """Nominal errors with the dummy and with the real divider on ph0; the setting moves to the dummy run's end."""
    dummy, dummy_drift, dummy_run = nominal(corner, folder, setting, "dummy")
    divider, divider_drift, _ = nominal(corner, folder, setting, "divider")
    setting.state, setting.hz = dummy_run.state, dummy_run.hz
    drift = max(np.max(np.abs(dummy_drift)), np.max(np.abs(divider_drift)))
    return {"dummy": dummy, "divider": divider, "drift": float(drift)}


def prepare(args):
    """(point, setting, nominal errors) of every point at one target, and the log.

    The mid-tune setting is found first, because the tune extreme's band walk
    starts from it.
    """
    corner, folder, ends, points = args
    folder = Path(folder)
    target, n = points[0].target, points[0].n
    lines = []
    mid = tune_setting(corner, folder / tag(target), ends, target, n, log=lines.append)
    prepared = []
    for point in points:
        if point.extreme:
            tune, fast, slow = tune_extreme(corner, folder / point.name / "extreme_op")
            lines.append(f"# {point.name}: tune {tune:+.3f} V taken, itune_p {fast * 1e6:.3f} uA at "
                         f"{TUNE_EXTREME:+.3f} V against itune_n {slow * 1e6:.3f} uA at {-TUNE_EXTREME:+.3f} V")
            # At ff the slowest band at +0.15 V still runs above 3.25 GHz, so a
            # band held there sits at the other extreme, where the other set
            # of tune tails carries the larger current.
            try:
                setting = extreme_setting(corner, folder / point.name, ends, mid, tune, log=lines.append)
            except OutOfReach as error:
                lines.append(f"# {point.name}: {error}; the other extreme is taken")
                tune = -tune
                setting = extreme_setting(corner, folder / point.name / "other", ends, mid, tune,
                                          log=lines.append)
            values = nominals(corner, folder / point.name, setting)
            values.update(itune_p=fast, itune_n=slow)
        else:
            setting = Setting(mid.target, mid.n, mid.band, mid.tune, mid.hz, mid.state)
            values = nominals(corner, folder / point.name, setting)
        prepared.append((point, setting, values))
    return prepared, lines


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def reference_area(text):
    """Fins times length (m) of a reference device written as FINSxLENGTH, for example 4x20n."""
    fins, _, length = text.partition("x")
    try:
        return mismatch.gate_area(f"N1 a b c d nmos_lvt nfin={fins} l={length}")
    except mismatch.NetlistError as error:
        raise argparse.ArgumentTypeError(f"bad reference device {text!r}: {error}") from error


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
    parser.add_argument("--point", action="append", choices=[point.name for point in POINTS],
                        help="default every point")
    parser.add_argument("--zero", action="append", default=[], choices=sorted(GROUPS),
                        help="a device group whose draws are set to zero")
    parser.add_argument("--step", type=float, default=FINE_STEP, help="step cap of the seed runs (s)")
    parser.add_argument("--area", type=reference_area,
                        help="draw by area scaling against a reference device, for example 4x20n (fins x length)")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    started = clock.time()
    corner = spice.corner(args.corner)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "spacing")) / corner.name
    points = tuple(point for point in POINTS if not args.point or point.name in args.point)
    groups = {}
    for point in points:
        groups.setdefault((point.target, point.n), []).append(point)

    results = {}
    pool = ProcessPoolExecutor(args.workers) if args.workers > 1 else None
    each = pool.map if pool else map
    try:
        ends = dict(zip((0, BANDS - 1), each(end_band, [(corner, folder, band) for band in (0, BANDS - 1)])))
        prepared = list(each(prepare, [(corner, folder, ends, tuple(group)) for group in groups.values()]))
        settings, nominal_values = {}, {}
        for rows, lines in prepared:
            print("\n".join(lines))
            for point, setting, values in rows:
                settings[point.name], nominal_values[point.name] = setting, values
        jobs = [(corner, folder / point.name / f"seed{seed:02d}", settings[point.name], seed, tuple(args.zero),
                 args.step, args.area) for point in points for seed in args.seeds]
        for point, job, record in zip([point for point in points for _ in args.seeds], jobs, each(seed_job, jobs)):
            results[(point.name, job[3])] = record
    except (spice.SimulationError, SpacingError, mismatch.NetlistError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        if pool:
            pool.shutdown()
    folder.mkdir(parents=True, exist_ok=True)

    order = {point.name: index for index, point in enumerate(points)}
    with open(folder / "seeds.csv", "w") as file:
        file.write("point,target_hz,seed,hz," + ",".join(f"error{k}_ps" for k in range(PHASES))
                   + ",drift_ps,settle_ns,failure\n")
        for (name, seed), record in sorted(results.items(), key=lambda item: (order[item[0][0]], item[0][1])):
            head = f"{name},{settings[name].target:.4e},{seed},"
            if isinstance(record, dict):
                file.write(head + f"{record['hz']:.6e},"
                           + ",".join(f"{value * 1e12:.4f}" for value in record["errors"])
                           + f",{np.max(np.abs(record['drift'])) * 1e12:.4f},{record['settle'] * 1e9:g},\n")
            else:
                file.write(head + "," + "," * PHASES + ",," + record.replace(",", ";") + "\n")

    figures = summary(results, args.seeds, [point.name for point in points])
    for (name, seed), record in sorted(results.items(), key=lambda item: (order[item[0][0]], item[0][1])):
        if not isinstance(record, dict):
            print(f"# seed {seed} at {name} failed: {record}")
    for point in points:
        setting, values, name = settings[point.name], nominal_values[point.name], point.name
        print(f"# {name}: {point.target / 1e9:.2f} GHz, band {setting.band}, tune {setting.tune:+.4f} V, "
              f"nominal {setting.hz / 1e9:.4f} GHz")
        print(f"# {name} nominal errors (ps), divider on ph0: "
              + " ".join(f"{value * 1e12:+.3f}" for value in values["divider"]))
        print(f"# {name} nominal errors (ps), dummy on ph0:   "
              + " ".join(f"{value * 1e12:+.3f}" for value in values["dummy"]))
        print(f"band_{name} = {setting.band}")
        print(f"tune_{name}_v = {setting.tune:.4f}")
        print(f"fnominal_{name}_ghz = {setting.hz / 1e9:.4f}")
        if point.extreme:
            print(f"itune_p_{name}_ua = {values['itune_p'] * 1e6:.3f}")
            print(f"itune_n_{name}_ua = {values['itune_n'] * 1e6:.3f}")
        print(f"nominal_{name}_ps = {abs(worst_interval(values['divider'])[1]) * 1e12:.3f}")
        print(f"nominal_dummy_{name}_ps = {abs(worst_interval(values['dummy'])[1]) * 1e12:.3f}")
        print(f"divider_load_{name}_ps = {np.max(np.abs(values['divider'] - values['dummy'])) * 1e12:.3f}")
        print(f"nominal_drift_{name}_ps = {values['drift'] * 1e12:.3f}")
        row = figures["points"].get(name)
        if row is None:
            continue
        print(f"worst_{name}_ps = {row['worst'] * 1e12:.3f}")
        print(f"worst_seed_{name} = {row['seed']}")
        print(f"worst_interval_{name} = {row['interval']}")
        print(f"median_{name}_ps = {row['median'] * 1e12:.3f}")
        print(f"sigma_{name}_ps = {row['sigma'] * 1e12:.3f}")
        print(f"drift_{name}_ps = {row['drift'] * 1e12:.3f}")
        print(f"rerun_{name} = {row['rerun']}")
        print(f"fmin_{name}_ghz = {row['hz_low'] / 1e9:.4f}")
        print(f"fmax_{name}_ghz = {row['hz_high'] / 1e9:.4f}")
        print(f"spread_{name}_pct = {(row['hz_high'] - row['hz_low']) / setting.hz * 100:.2f}")
    print(f"seeds = {len(args.seeds)}")
    print(f"failed_seeds = {len(figures['failed_seeds'])}")
    if figures["worst"] is not None:
        worst, name, seed, index = figures["worst"]
        print(f"# worst: seed {seed} at {name}, interval ph{index} to ph{(index + 1) % PHASES}")
        print(f"nominal_error_ps = "
              f"{max(abs(worst_interval(values['divider'])[1]) for values in nominal_values.values()) * 1e12:.3f}")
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

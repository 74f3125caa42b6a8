# =============================================================================
# noise.py: ring impulse sensitivity, device noise and jitter budget
# =============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rxpll import loop, spice
from rxpll.measure import signals
from rxpll.ring import MeasurementError

ISF_BENCH = spice.ROOT / "benches" / "noise_isf.sp"
STAGE_BENCH = spice.ROOT / "benches" / "noise_stage.sp"
VCO_BENCH = spice.ROOT / "benches" / "noise_vco.sp"
PUMP_BENCH = spice.ROOT / "benches" / "noise_pump.sp"
EDGE_BENCH = spice.ROOT / "benches" / "noise_edges.sp"

BOLTZMANN = 1.380649e-23
BAND = (100e3, 100e6)
N_LOCK = 16
STAGES = 4

# BSIM-CMG 107 defaults: the ASAP7 cards set no noise parameter.
MODEL_NOISE = "BSIM-CMG defaults NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7, EF 1, EM 4.1e7, TNOIMOD 0, NTNOI 1"
CAVEAT = "estimate from simulated sensitivities and BSIM-CMG default noise parameters (schematic + model)"

# -----------------------------------------------------------------------------
# Kick train
# -----------------------------------------------------------------------------
# 16 kicks step through the cycle about 3 periods apart, and 4 kicks of
# twice the charge check linearity. The ring's swing recovers 1.5 periods
# after a kick, so 3 periods leave settled edges between any two kicks. This
# is the longest transient of the noise budget, which is why the train is
# short.
# The train starts at 10 ns, because the rise-fall asymmetry of each pair
# settles from the ring's start with the buffers' self-bias (time constant
# about 1.2 ns at tt), and the edge model has no term for it. At 4 ns it was
# still 0.5 ps, and the edges scattered 82 fs about the model, against 3 fs
# from 10 ns. A scatter over RESIDUAL of the largest single-kick shift fails
# the run.
# The phases are taken from both ends of the cycle in turn (0, 1/16, 15/16,
# 2/16 and so on), so that neighbouring phases are at most three kicks apart
# and a ring 0.3% off its expected period leaves no gap wider than COVERAGE.
# Each doubled kick follows the single kick of its phase, because the ISF
# read between kicks 1/16 apart is too coarse on its steep flanks to judge
# linearity. The doubled phases end each quarter of the cycle (3/16, 7/16
# and so on), so that no two of them come between the same pair of
# neighbouring phases. Each kick's phase is read from the edges, not from
# the schedule.

KICKS = 16
DOUBLES = 4
SPACING = 3
KICK_START = 10.0e-9
FIRST_WINDOW = 1.0e-9
SETTLE_PERIODS = 1.5
KICK_CURRENT = 200e-6
KICK_RAMP = 1e-12
KICK_FLAT = 1e-12
LINEARITY = 0.1
COVERAGE = 0.1
KICK_LEAD = KICK_RAMP + KICK_FLAT / 2
RESIDUAL = 0.02


def kick_charge(current=KICK_CURRENT):
    """Charge (C) of one trapezoid kick."""
    return current * (KICK_FLAT + KICK_RAMP)


def folded(count):
    """0..count-1 taken from both ends in turn: 0, 1, count-1, 2, count-2 and so on."""
    if count < 1:
        raise MeasurementError(f"the kick train needs at least one kick, not {count}")
    return [0] + [(index + 1) // 2 if index % 2 else count - index // 2 for index in range(1, count)]


def kick_times(period, count=KICKS, doubles=DOUBLES, start=KICK_START, spacing=SPACING):
    """Centre times of the single kicks, one at each 1/count of a period, and of the doubled ones."""
    if not (period > 0 and math.isfinite(period)):
        raise MeasurementError(f"the kick train needs a positive period, not {period!r}")
    if not 0 <= doubles <= count:
        raise MeasurementError(f"{doubles} doubled kicks need as many single kicks, not {count}")
    twins = {count * (index + 1) // doubles - 1 for index in range(doubles)}
    train = [(slot, scale) for slot in folded(count) for scale in ((1, 2) if slot in twins else (1,))]
    times = [(start + (place * spacing + slot / count) * period, scale) for place, (slot, scale) in enumerate(train)]
    return [time for time, scale in times if scale == 1], [time for time, scale in times if scale == 2]


def largest_gap(phases):
    """Widest circular gap (cycles) between phases."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if phases.size == 0:
        raise MeasurementError("no phases")
    return float(np.max(np.diff(np.concatenate((phases, [phases[0] + 1.0])))))


def kick_source(singles, doubles, current=KICK_CURRENT, name="ikick", plus="p4", minus="p0"):
    """A current PWL from plus to minus with a trapezoid at each kick (charge into minus)."""
    points = [(0.0, 0.0)]
    for time, scale in sorted([(t, 1.0) for t in singles] + [(t, 2.0) for t in doubles]):
        half = KICK_FLAT / 2
        points += [(time - half - KICK_RAMP, 0.0), (time - half, scale * current),
                   (time + half, scale * current), (time + half + KICK_RAMP, 0.0)]
    body = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
    return f"{name} {plus} {minus} pwl({body})\n"


# -----------------------------------------------------------------------------
# Edge times
# -----------------------------------------------------------------------------

def zero_crossings(time, signal):
    """(rising, falling) times where signal crosses zero, linearly interpolated."""
    time, (signal,) = signals(time, signal, error=MeasurementError)
    times = []
    for rising in (True, False):
        if rising:
            found = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
        else:
            found = np.flatnonzero((signal[:-1] > 0) & (signal[1:] <= 0))
        fraction = -signal[found] / (signal[found + 1] - signal[found])
        times.append(time[found] + fraction * (time[found + 1] - time[found]))
    return times[0], times[1]


# -----------------------------------------------------------------------------
# Impulse sensitivity from the kicked edges
# -----------------------------------------------------------------------------

@dataclass
class Sensitivity:
    """Timing shift per coulomb (s/C) against the phase of the cycle (0 to 1, from the p0-p4 rise)."""
    phase: np.ndarray
    s_per_c: np.ndarray
    period: float
    charge: float
    linearity: float
    scatter: float = math.nan

    def at(self, phase):
        """Periodic linear interpolation at phase (cycles)."""
        order = np.argsort(self.phase)
        x, y = self.phase[order], self.s_per_c[order]
        x = np.concatenate((x - 1, x, x + 1))
        y = np.concatenate((y, y, y))
        return np.interp(np.mod(phase, 1.0), x, y)

    def rms(self):
        return float(np.sqrt(np.mean(self.at(np.arange(256) / 256) ** 2)))

    def mean(self):
        return float(np.mean(self.at(np.arange(256) / 256)))


def kicked_shifts(series, kicks, period, **options):
    """Timing step (s, later positive) of the edges at each kick."""
    return edge_fit(series, kicks, period, **options)[0]


def edge_fit(series, kicks, period, settle=SETTLE_PERIODS, first=FIRST_WINDOW, guard=5e-12, degree=3):
    """(timing step in s of the edges at each kick, rms scatter in s of the edges about the model).

    series are edge-time arrays of equal period (each edge of each phase), and
    kicks the kick centre times in order. Every edge is modelled as its series'
    offset plus a polynomial drift in time plus the sum of the steps of the
    kicks before it. Edges within settle periods after a kick, or guard before
    the next, are left out.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or len(kicks) < 2 or (np.diff(kicks) <= 0).any():
        raise MeasurementError("the kicks must be two or more increasing times")
    if not (period > 0 and math.isfinite(period)):
        raise MeasurementError("the period must be positive")
    rows, times, columns = [], [], len(series) + degree + len(kicks)
    stop = kicks[-1] + (kicks[-1] - kicks[-2])
    centre, span = (kicks[0] + stop) / 2, (stop - kicks[0]) / 2
    for index, edges in enumerate(series):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or not np.isfinite(edges).all():
            raise MeasurementError("edge times must be finite")
        edges = edges[(edges > kicks[0] - first) & (edges < stop)]

        # A kick that lands just after a falling edge of the kicked pair can
        # drive the pair back across zero and out again, three real crossings
        # in a few picoseconds.  The edges near each kick are therefore left
        # out before the periods are counted, not after.
        preceding = np.searchsorted(kicks, edges)
        settling = (preceding > 0) & (edges < kicks[np.maximum(preceding - 1, 0)] + settle * period)
        guarded = (preceding < len(kicks)) & (edges > kicks[np.minimum(preceding, len(kicks) - 1)] - guard)
        edges, preceding = edges[~settling & ~guarded], preceding[~settling & ~guarded]
        if len(edges) < 2:
            raise MeasurementError(f"edge series {index} has too few edges in the kick train")
        steps = np.round(np.diff(edges) / period)
        if (steps < 1).any():
            raise MeasurementError(f"edge series {index} holds more than one edge a period between the kicks")
        count = np.concatenate(([0.0], np.cumsum(steps)))
        for number, edge, before in zip(count, edges, preceding):
            row = np.zeros(columns)
            row[index] = 1.0
            scaled = (edge - centre) / span
            row[len(series):len(series) + degree] = [scaled ** power for power in range(1, degree + 1)]
            row[len(series) + degree:len(series) + degree + before] = 1.0
            rows.append(row)
            times.append(edge - number * period)
    rows, times = np.array(rows), np.array(times)
    if len(rows) < 2 * columns:
        raise MeasurementError(f"{len(rows)} edges between the kicks, too few for {columns} unknowns")
    solution, _, rank, _ = np.linalg.lstsq(rows, times, rcond=None)
    if rank < columns:
        raise MeasurementError("the kicks leave a window without edges")
    scatter = math.sqrt(float(np.sum((times - rows @ solution) ** 2)) / (len(rows) - columns))
    return solution[len(series) + degree:], scatter


def kick_phases(rising, kicks, period, lead=KICK_LEAD):
    """Phase (cycles) of each kick after the last p0-p4 rising edge before the kick's current starts.

    A rise within lead of the kick's centre is the kick's own doing, either an
    edge that it hastened or a re-crossing of a falling edge that it reversed.
    """
    rising = np.asarray(rising, dtype=float)
    phases = []
    for kick in kicks:
        before = rising[rising < kick - lead]
        if len(before) == 0:
            raise MeasurementError(f"no p0-p4 rising edge before the kick at {kick * 1e9:.3f} ns")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


def sensitivity(series, rising, singles, doubles, period, charge):
    """Sensitivity from the edge series of a kicked run; doubles check linearity."""
    kicks = np.concatenate((singles, doubles))
    order = np.argsort(kicks)
    shifts = np.empty(len(kicks))
    shifts[order], scatter = edge_fit(series, kicks[order], period)
    first = kicks[order[0]]
    quiet = rising[(rising > first - FIRST_WINDOW) & (rising < first - KICK_LEAD)]
    if len(quiet) < 3:
        raise MeasurementError("too few edges before the first kick to time the period")
    measured = float(np.mean(np.diff(quiet)))
    phases = kick_phases(rising, kicks, measured)
    count = len(singles)
    gap = largest_gap(phases[:count])
    if gap > COVERAGE:
        raise MeasurementError(f"the kicks leave {gap:.2f} of the cycle without a kick; "
                               f"the ring runs at {1 / measured / 1e9:.4f} GHz, not at {1 / period / 1e9:.4f}")
    single = Sensitivity(phases[:count], shifts[:count] / charge, measured, charge, math.nan, scatter)
    doubled = shifts[count:] / (2 * charge)
    peak = float(np.max(np.abs(single.s_per_c)))
    if not peak > 0:
        raise MeasurementError("the kicks moved no edge")
    if not scatter <= RESIDUAL * peak * charge:
        raise MeasurementError(f"the edges scatter {scatter * 1e15:.0f} fs about the kick model, over "
                               f"{RESIDUAL:.0%} of the largest single-kick shift ({peak * charge * 1e12:.2f} ps); "
                               f"the ring may not have settled before the first kick")
    error = np.max(np.abs(doubled - single.at(phases[count:]))) / peak if len(doubled) else math.nan
    single.linearity = float(error)
    return single


# -----------------------------------------------------------------------------
# Kicked ring run
# -----------------------------------------------------------------------------

STAGE_NODES = ("in_p", "in_n", "ff_p", "ff_n", "out_p", "out_n", "bias_main", "bias_load", "bias_fast", "bias_slow")
# wrdata columns of noise_isf.sp feeding stage 0 (p7, p3, p6, p2 in; p0, p4 out)
STAGE_COLUMNS = (7, 3, 6, 2, 0, 4, 8, 9, 10, 11)
POINTS = 16


@dataclass
class RingRun:
    sensitivity: Sensitivity
    points: list            # [{node: V}] at phases k/POINTS
    ph0_slew: float         # V/s at the ph0 mid-swing rise
    cpu_s: float


def cycle_points(time, columns, rising, before, count=POINTS):
    """Node voltages of stage 0 at count phases of the last whole cycle before time 'before'."""
    edges = rising[rising < before]
    if len(edges) < 2:
        raise MeasurementError("no whole cycle before the kicks")
    start, stop = edges[-2], edges[-1]
    points = []
    for index in range(count):
        at = start + (stop - start) * index / count
        points.append({node: float(np.interp(at, time, columns[column]))
                       for node, column in zip(STAGE_NODES, STAGE_COLUMNS)})
    return points


def mid_slew(time, volts, after):
    """Mean slope (V/s) of the rising mid-swing crossings after a time."""
    time, (volts,) = signals(time, volts, error=MeasurementError)
    inside = time > after
    t, v = time[inside], volts[inside]
    level = (v.max() + v.min()) / 2
    found = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    if len(found) == 0:
        raise MeasurementError("ph0 does not switch")
    return float(np.mean((v[found + 1] - v[found]) / (t[found + 1] - t[found])))


def ring_run(condition, band, tune, hz, folder, step="2p"):
    """Kicked transient of the ring at one band and tune, expected frequency hz."""
    from rxpll import ring
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / hz
    singles, doubles = kick_times(period)
    stop = max(singles + doubles) + SPACING * period
    (folder / "kicks.inc").write_text(kick_source(singles, doubles))
    start = spice.children_cpu_seconds()
    for kick in ring.KICKS:
        try:
            spice.run(condition, ISF_BENCH.read_text(), folder,
                      params=dict(band=band, tune=tune, kick=kick, tstop=stop, step=step), stop=stop)
            break
        except spice.SimulationError as error:
            if "op failed" not in str(error) or kick == ring.KICKS[-1]:
                raise
    time, *columns = spice.read_table(folder / "waves.txt", 13)
    kept = spice.new_times(time)
    time, columns = time[kept], [column[kept] for column in columns]
    series = []
    for k in range(4):
        series.extend(zero_crossings(time, columns[k] - columns[k + 4]))
    rising = series[0]
    found = sensitivity(series, rising, np.array(singles), np.array(doubles), period, kick_charge())
    points = cycle_points(time, columns, rising, singles[0] - 5e-12)
    slew = mid_slew(time, columns[12], singles[0] - FIRST_WINDOW)
    return RingRun(found, points, slew, spice.children_cpu_seconds() - start)


# -----------------------------------------------------------------------------
# Noise spectra
# -----------------------------------------------------------------------------

@dataclass
class Spectrum:
    """Output noise PSD (unit²/Hz) of a .noise run, in total and by device, each with its flicker part."""
    frequency: np.ndarray
    total: np.ndarray
    devices: dict           # name: (total PSD, flicker PSD)

    def white(self):
        """Total PSD less every device's flicker part."""
        return self.total - sum((flicker for _, flicker in self.devices.values()), np.zeros_like(self.total))

    def flicker(self):
        return self.total - self.white()

    def group(self, pattern):
        """PSD of the devices whose names match a regular expression."""
        chosen = [psd for name, (psd, _) in self.devices.items() if re.search(pattern, name)]
        return sum(chosen, np.zeros_like(self.total))

    def at(self, frequency, psd=None):
        """PSD interpolated on log axes at the given frequencies."""
        psd = self.total if psd is None else psd
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(np.maximum(psd, 1e-300))))


def read_raw(path):
    """{name: array} of an ASCII rawfile; a repeated name keeps its first column."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path} is not an ASCII rawfile") from error
    names = [lines[names_at + index].split()[1] for index in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise spice.SimulationError(f"{path} holds {len(numbers)} numbers, not {points * (count + 1)}")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), table[:, index])
    return columns


def spectrum(path):
    """Spectrum of a .noise rawfile written with each device's own part."""
    columns = read_raw(path)
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise spice.SimulationError(f"{path} holds no output noise spectrum")
    devices = {}
    for name, values in columns.items():
        found = re.fullmatch(r"onoise_(.+)", name)
        if not found or name == "onoise_spectrum" or re.search(r"_(1overf|corl|id|ig\w*|r[dgs]|thermal)$", name):
            continue
        device = found.group(1)
        flicker = columns.get(f"onoise_{device}_1overf", np.zeros_like(values))
        devices[device] = (values ** 2, flicker ** 2)
    if not devices:
        raise spice.SimulationError(f"{path} holds no device noise; run noise with a summary count")
    total = columns["onoise_spectrum"] ** 2
    parts = sum(psd for psd, _ in devices.values())
    if np.max(np.abs(parts / total - 1)) > 0.01:
        raise spice.SimulationError(f"{path}: the device parts do not add up to the total")
    return Spectrum(columns["frequency"], total, devices)


# -----------------------------------------------------------------------------
# Block noise runs
# -----------------------------------------------------------------------------

def stage_noise(condition, band, points, folder):
    """[(Spectrum of the stage's differential output current, {bias node: A/V})] at each cycle point."""
    found = []
    for index, point in enumerate(points):
        place = Path(folder) / f"point{index:02d}"
        params = {f"v{node}": value for node, value in point.items()}
        values = spice.run(condition, STAGE_BENCH.read_text(), place, params=dict(params, band=band))
        transfers = {}
        for node in ("main", "load", "fast", "slow"):
            if f"t_{node}" not in values:
                raise spice.SimulationError(f"{place}: no transfer from bias_{node}")
            transfers[node] = values[f"t_{node}"]
        found.append((spectrum(place / "stage_noise.raw"), transfers))
    return found


def vco_noise(condition, band, tune, coefficients, folder):
    """(Spectrum of the frequency deviation, Hz²/Hz, and the tune slope through the same nodes, Hz/V)."""
    params = dict(band=band, tune=tune, **{f"c_{node}": value for node, value in coefficients.items()})
    values = spice.run(condition, VCO_BENCH.read_text(), Path(folder), params=params)
    if "kvco_nodes" not in values:
        raise spice.SimulationError(f"{folder}: no tune transfer")
    return spectrum(Path(folder) / "vco_noise.raw"), values["kvco_nodes"]


def pump_noise(condition, trim, tune, folder):
    """Spectra of the pump's differential output current (A²/Hz) with UP and DN on, and off."""
    found = []
    for pulse in (1, 0):
        place = Path(folder) / ("on" if pulse else "off")
        spice.run(condition, PUMP_BENCH.read_text(), place, params=dict(trim=trim, tune=tune, pulse=pulse))
        found.append(spectrum(place / "pump_noise.raw"))
    return tuple(found)


def edge_noise(condition, folder):
    """({path: (Spectrum of the node voltage at its switching point, slew in V/s)}, reset pulse in s)."""
    values = spice.run(condition, EDGE_BENCH.read_text(), Path(folder))
    reset = [values.get(name, math.nan) for name in ("reset_up", "reset_dn")]
    if not all(math.isfinite(width) and 0 < width < 1e-9 for width in reset):
        raise spice.SimulationError(f"{folder}: no reset pulse on UP and DN")
    found = {}
    for path in ("ref", "fb", "clk"):
        slew = abs(values.get(f"slew_{path}", math.nan))
        if not (math.isfinite(slew) and slew > 0):
            raise spice.SimulationError(f"{folder}: no slew at the {path} gate")
        found[path] = (spectrum(Path(folder) / f"edge_{path}.raw"), slew)
    return found, float(np.mean(reset))


# -----------------------------------------------------------------------------
# Budget
# -----------------------------------------------------------------------------
# Every source is a one-sided PSD of timing (s²/Hz), free-running or
# reference-referred, and reaches the output through its own transfer.

FREQUENCIES = np.logspace(5, 8, 301)
OFFSETS = {"100k": 100e3, "1m": 1e6, "10m": 10e6, "100m": 100e6}
WHITE_AT = 1e9


def integrated(frequency, psd, band=BAND):
    """rms (sqrt of the integral of psd over band), trapezoids on a log grid."""
    frequency, (psd,) = signals(frequency, psd, error=MeasurementError)
    if (psd < 0).any():
        raise MeasurementError("a PSD cannot be negative")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise MeasurementError("the PSD does not cover the band")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    f, p = frequency[inside], psd[inside]
    return math.sqrt(float(np.sum((p[1:] + p[:-1]) / 2 * np.diff(f))))


def cyclostationary_rate(isf, white, flicker):
    """(white, flicker) PSD of d(timing)/dt from one stage's noise current at each cycle point.

    isf (s/C), white (A²/Hz) and flicker (A²/Hz, points x frequencies) are
    sampled at the same evenly spaced phases. The white part goes through
    the mean of isf² times the white level, the flicker part through the
    square of the cycle mean of isf times the flicker amplitude.
    """
    isf = np.asarray(isf, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if isf.ndim != 1 or white.shape != isf.shape or flicker.ndim != 2 or flicker.shape[0] != isf.size:
        raise MeasurementError("the ISF, white and flicker samples must cover the same cycle points")
    if not (np.isfinite(isf).all() and np.isfinite(white).all() and np.isfinite(flicker).all()):
        raise MeasurementError("noise samples hold NaN or infinity")
    if (white < 0).any() or (flicker < 0).any():
        raise MeasurementError("a noise PSD cannot be negative")
    return float(np.mean(isf ** 2 * white)), np.mean(isf[:, None] * np.sqrt(flicker), axis=0) ** 2


def rate_to_timing(rate, frequency):
    """Timing PSD (s²/Hz) of a process whose derivative has the given PSD."""
    return np.asarray(rate) / (2 * np.pi * np.asarray(frequency)) ** 2


def bias_coefficients(isf, transfers, f0, stages=STAGES):
    """Frequency slope (Hz/V) of each bias node: -f0 x stages x cycle mean of isf x transfer."""
    isf = np.asarray(isf, dtype=float)
    found = {}
    for node in transfers[0]:
        values = np.array([point[node] for point in transfers])
        if values.shape != isf.shape or not np.isfinite(values).all():
            raise MeasurementError(f"the transfer from bias_{node} does not cover the cycle")
        found[node] = -f0 * stages * float(np.mean(isf * values))
    return found


def edge_timing(spectrum_v, slew, rate, frequency, top=1e12):
    """(rms of one edge, timing PSD in s²/Hz at frequency) of a node's voltage noise over its slew.

    The white part over the whole band is a fresh timing error at each edge,
    sampled at rate; the flicker part is slow and carries through unchanged.
    """
    if not (slew > 0 and rate > 0):
        raise MeasurementError("slew and edge rate must be positive")
    white = spectrum_v.white()
    inside = spectrum_v.frequency <= top
    sigma = integrated(spectrum_v.frequency[inside], np.maximum(white[inside], 0),
                       (spectrum_v.frequency[0], spectrum_v.frequency[inside][-1])) / slew
    flicker = spectrum_v.at(frequency, spectrum_v.flicker()) / slew ** 2
    return sigma, 2 * sigma ** 2 / rate + flicker


def filter_timing(model, temperature_c, f0, frequency):
    """Free-running timing PSD from the thermal noise of both filter resistors."""
    s = 2j * np.pi * np.asarray(frequency)
    series = model.r + 1 / (s * model.c1) + 1 / (s * model.c2)
    divider = (1 / (s * model.c2)) / series
    volts = 2 * 4 * BOLTZMANN * (temperature_c + 273.15) * model.r * np.abs(divider) ** 2
    return rate_to_timing(volts * (model.kvco / f0) ** 2, frequency)


def pump_timing(on, off, duty, model, frequency):
    """Reference-referred timing PSD of the pump: white on for the duty, flicker by duty², off the rest."""
    if not 0 < duty < 1:
        raise MeasurementError(f"the pump duty must lie between 0 and 1, not {duty!r}")
    current = (duty * on.at(frequency, on.white()) + duty ** 2 * on.at(frequency, on.flicker())
               + (1 - duty) * off.at(frequency))
    return current * (model.tref / (2 * model.icp)) ** 2


def transfers(model, frequency):
    """(|1/(1+G)|², |G/(1+G)|²) of the loop gain in timing."""
    gain = loop.loop_gain(model, frequency)
    return np.abs(1 / (1 + gain)) ** 2, np.abs(gain / (1 + gain)) ** 2


def phase_noise_dbc(psd, f0):
    """L(f) in dBc/Hz of a one-sided timing PSD at carrier f0 (-300 for a silent source)."""
    power = (2 * np.pi * f0) ** 2 * np.asarray(psd, dtype=float) / 2
    return 10 * np.log10(np.maximum(power, 1e-30))


def largest(jitters):
    """Name of the largest contributor of {name: rms}."""
    if not jitters:
        raise MeasurementError("no noise source")
    for name, value in jitters.items():
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"source {name} has no jitter figure")
    return max(jitters, key=lambda name: (jitters[name], name))


# -----------------------------------------------------------------------------
# Budget at the lock point
# -----------------------------------------------------------------------------

SOURCES = ("ring", "tune", "bias", "pump", "filter", "pfd_ref", "pfd_fb", "divider", "reference")
VCO_SOURCES = ("ring", "tune", "bias")
TUNE_DEVICES = r"^[nr]\.xtune\.|^n\.xring\.nbias_(fast|slow)$"
BIAS_DEVICES = r"^[nr]\.xbias\.|^npump$|^[nr]\.xring\.(?!xstage|nbias_fast$|nbias_slow$)"
STAGE_DEVICES = r"^n\.xring\.xstage"


@dataclass
class Budget:
    frequency: np.ndarray
    psd: dict               # source: output timing PSD (s²/Hz)
    jitter: dict            # source: rms (s) over BAND
    total: float
    figures: dict           # further figures for the report


def jitter_budget(condition, band, tune, kvco, trim, icp, passives, folder, n=N_LOCK, fref=250e6, kicked=None):
    """Noise budget at one lock point: the ring, its bias and tune, the pump, filter and edge paths.

    kicked, if given, is the ring_run of this band and tune, made beforehand.
    """
    folder = Path(folder)
    start = spice.children_cpu_seconds()
    f0 = n * fref
    model = loop.Loop(kvco=kvco, n=n, icp=icp, r=passives["r_ohm"], c1=passives["c1_f"], c2=passives["c2_f"],
                      fref=fref)
    frequency = FREQUENCIES
    suppressed, tracked = transfers(model, frequency)
    free = {}

    # ring stages through the ISF
    ring = kicked or ring_run(condition, band, tune, f0, folder / "isf")
    isf = ring.sensitivity
    if not isf.linearity <= LINEARITY:
        raise MeasurementError(f"kicks of {isf.charge * 1e15:.2f} fC are not linear "
                               f"({isf.linearity:.1%} of the peak between single and double kicks)")
    phases = np.arange(POINTS) / POINTS
    stage = stage_noise(condition, band, ring.points, folder / "stage")
    h = isf.at(phases)
    white = np.array([found.at(WHITE_AT, found.white()) for found, _ in stage])
    flicker = np.array([found.at(frequency, found.flicker()) for found, _ in stage])
    white_rate, flicker_rate = cyclostationary_rate(h, white, flicker)
    free["ring"] = STAGES * rate_to_timing(white_rate + flicker_rate, frequency)

    # bias and tune nodes through the cycle mean
    coefficients = bias_coefficients(h, [found for _, found in stage], f0)
    vco, kvco_nodes = vco_noise(condition, band, tune, coefficients, folder / "vco")
    for name, pattern in (("tune", TUNE_DEVICES), ("bias", BIAS_DEVICES)):
        free[name] = rate_to_timing(vco.at(frequency, vco.group(pattern)) / f0 ** 2, frequency)
    left = [name for name in vco.devices
            if not any(re.search(pattern, name) for pattern in (TUNE_DEVICES, BIAS_DEVICES, STAGE_DEVICES))]
    if left:
        raise MeasurementError(f"devices of no noise source: {', '.join(sorted(left))}")

    free["filter"] = filter_timing(model, condition.temp, f0, frequency)

    # reference-referred sources
    edges, reset = edge_noise(condition, folder / "edges")
    on, off = pump_noise(condition, trim, tune, folder / "pump")
    referred = {"pump": pump_timing(on, off, reset / model.tref, model, frequency)}
    sigma = {}
    for name, path, pattern in (("pfd_ref", "ref", r"^n\.xpfd\."), ("reference", "ref", r"^rref$"),
                                ("pfd_fb", "fb", r"^n\.xpfd\.|^rfb$"), ("divider", "clk", r"^n\.xclock\.|^rclk$")):
        found, slew = edges[path]
        part = Spectrum(found.frequency, found.group(pattern),
                        {name: found.devices[name] for name in found.devices if re.search(pattern, name)})
        sigma[name], referred[name] = edge_timing(part, slew, fref, frequency)

    psd = {name: value * suppressed for name, value in free.items()}
    psd.update({name: value * tracked for name, value in referred.items()})
    jitter = {name: integrated(frequency, psd[name]) for name in SOURCES}
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    figures = {"isf_rms_ps_per_fc": isf.rms() * 1e-3, "isf_mean_ps_per_fc": isf.mean() * 1e-3,
               "isf_kick_fc": isf.charge * 1e15, "isf_linearity_pct": isf.linearity * 100,
               "isf_scatter_fs": isf.scatter * 1e15,
               "isf_peak_shift_ps": float(np.max(np.abs(isf.s_per_c))) * isf.charge * 1e12,
               "isf_period_ps": isf.period * 1e12, "ring_white_a2_per_hz": float(np.mean(white)),
               "kvco_nodes_ghz_per_v": kvco_nodes / 1e9, "kvco_fit_ghz_per_v": kvco / 1e9,
               "reset_pulse_ps": reset * 1e12, "pump_duty_pct": reset / model.tref * 100,
               "ph0_slew_v_per_ps": ring.ph0_slew * 1e-12,
               **{f"edge_{name}_fs": value * 1e15 for name, value in sigma.items()},
               "isf_cpu_s": ring.cpu_s,
               "noise_cpu_s": spice.children_cpu_seconds() - start + (ring.cpu_s if kicked else 0.0)}
    budget = Budget(frequency, psd, jitter, total, figures)
    write_table(budget, folder / "budget.csv", f0, condition.name)
    return budget


def commit():
    """Short hash of the checked-out commit, with a mark if the tree differs from it."""
    import subprocess
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+changes" if dirty else "")


# read when the module loads, so that a tree edited during a run does not
# rename the code that ran
RUN_COMMIT = commit()


def write_table(budget, path, f0, corner):
    """Output phase noise (dBc/Hz) of every source and the total against offset, as CSV."""
    total = sum(budget.psd.values())
    with open(path, "w") as file:
        file.write(f"# commit {RUN_COMMIT}, corner {corner}, N = {N_LOCK}, jitter {budget.total * 1e12:.3f} ps; "
                   f"{CAVEAT}; {MODEL_NOISE}\n")
        file.write("offset_hz," + ",".join(SOURCES) + ",total\n")
        for index, offset in enumerate(budget.frequency):
            values = [phase_noise_dbc(budget.psd[name][index], f0) for name in SOURCES]
            values.append(phase_noise_dbc(total[index], f0))
            file.write(f"{offset:.6e}," + ",".join(f"{value:.3f}" for value in values) + "\n")


def report(budget, f0, print=print):
    """The budget's printed figures."""
    print(f"# jitter: {CAVEAT}")
    print(f"# noise parameters: {MODEL_NOISE}")
    print(f"# kicks of {budget.figures['isf_kick_fc']:.2f} fC (peak shift {budget.figures['isf_peak_shift_ps']:.2f} ps "
          f"of {budget.figures['isf_period_ps']:.1f} ps); doubled kicks agree within "
          f"{budget.figures['isf_linearity_pct']:.1f}% of the peak ISF")
    print(f"# tune slope through the ISF and the bias nodes {budget.figures['kvco_nodes_ghz_per_v']:.3f} GHz/V "
          f"against the fitted {budget.figures['kvco_fit_ghz_per_v']:.3f} GHz/V")
    print(f"# largest source: {largest(budget.jitter)}")
    print(f"jitter_ps = {budget.total * 1e12:.4f}")
    for name in SOURCES:
        print(f"jitter_{name}_ps = {budget.jitter[name] * 1e12:.4f}")
    total = sum(budget.psd.values())
    for name, offset in OFFSETS.items():
        value = np.exp(np.interp(np.log(offset), np.log(budget.frequency), np.log(total)))
        print(f"phase_noise_{name}_dbc_hz = {phase_noise_dbc(value, f0):.2f}")
    for name, value in budget.figures.items():
        print(f"{name} = {value:.4g}")


# -----------------------------------------------------------------------------
# Cross-check with seeded noise
# -----------------------------------------------------------------------------
# ngspice devices are silent in a transient, so white current noise of a
# known PSD is put across each stage's output pair as a seeded PWL, scaled
# up from the stages' .noise level until its jitter stands well clear of the
# integration's own. Its phase diffusion is compared with the ISF's.

NOISE_STEP = 5e-12
CHECK_SETTLE = 4e-9
CHECK_LENGTH = 60e-9
CHECK_LAGS = 8
CHECK_TARGET = 150e-15


def noise_stimulus(psd, stop, seed, step=NOISE_STEP, stages=STAGES):
    """Seeded white current PWL sources (one-sided psd in A²/Hz) across each stage's output pair."""
    if not (psd >= 0 and math.isfinite(psd)):
        raise MeasurementError("the injected PSD must be a finite, non-negative number")
    generator = np.random.default_rng(seed)
    times = np.arange(0.0, stop + step, step)
    sigma = math.sqrt(psd / (2 * step))
    lines = []
    for stage in range(stages):
        values = generator.normal(0.0, sigma, len(times)) if psd > 0 else np.zeros(len(times))
        body = " ".join(f"{t:.6e} {i:.6e}" for t, i in zip(times, values))
        lines.append(f"inoise{stage} p{stage + stages} p{stage} pwl({body})\n")
    return "".join(lines)


def diffusion(edges, period, lags=CHECK_LAGS):
    """Phase diffusion D (s²/s) from the growth of the variance of k-period spans with k, and the variances.

    A quadratic in the edge count is taken out first, because the buffers'
    self-bias still drifts the frequency slowly. The variance of the spans is
    then fitted as a + D k T over k = 1..lags, so that a fixed per-edge error
    (the node noise at the crossing itself) drops out with a.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 4 * lags or not np.isfinite(edges).all() or (np.diff(edges) <= 0).any():
        raise MeasurementError(f"need at least {4 * lags} increasing edge times")
    if (np.abs(np.diff(edges) / period - 1) > 0.2).any():
        raise MeasurementError("the edges are not one a period")
    count = np.arange(len(edges), dtype=float)
    residual = edges - np.polyval(np.polyfit(count, edges, 2), count)
    variances = np.array([np.var(residual[k:] - residual[:-k]) for k in range(1, lags + 1)])
    spans = np.arange(1, lags + 1) * period
    slope, _ = np.polyfit(spans, variances, 1)
    return float(slope), variances


def cross_check(condition, band, tune, hz, folder, seed=1, workers=2):
    """Figures of the seeded-noise run against the ISF estimate at one band and tune."""
    from concurrent.futures import ThreadPoolExecutor
    folder = Path(folder)
    start = spice.cpu_seconds()
    ring = ring_run(condition, band, tune, hz, folder / "isf")
    isf = ring.sensitivity
    stage = stage_noise(condition, band, ring.points, folder / "stage")
    level = float(np.mean([found.at(WHITE_AT, found.white()) for found, _ in stage]))
    rms = isf.rms()
    unit = STAGES * rms ** 2 * level / 2
    scale = 10 ** math.ceil(math.log10(CHECK_TARGET ** 2 / (unit * isf.period)))
    predicted = unit * scale
    stop = CHECK_SETTLE + CHECK_LENGTH

    def run(name, psd):
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "kicks.inc").write_text(noise_stimulus(psd, stop, seed))
        spice.run(condition, ISF_BENCH.read_text(), place,
                  params=dict(band=band, tune=tune, kick=0.15, tstop=stop, step="2p"), stop=stop)
        time, *columns = spice.read_table(place / "waves.txt", 13)
        kept = spice.new_times(time)
        rising, _ = zero_crossings(time[kept], columns[0][kept] - columns[4][kept])
        return rising[rising > CHECK_SETTLE]

    with ThreadPoolExecutor(workers) as pool:
        noisy, clean = pool.map(lambda job: run(*job), [("seeded", level * scale), ("clean", 0.0)])
    measured, variances = diffusion(noisy, isf.period)
    floor, floor_variances = diffusion(clean, isf.period)
    return {"band": band, "tune_v": tune, "seed": seed, "isf_rms_ps_per_fc": rms * 1e-3,
            "stage_white_a2_per_hz": level, "injected_scale": scale,
            "injected_a2_per_hz": level * scale, "diffusion_isf_s": predicted,
            "diffusion_measured_s": measured - floor, "diffusion_clean_s": floor,
            "ratio": (measured - floor) / predicted,
            "period_jitter_isf_fs": math.sqrt(predicted * isf.period) * 1e15,
            "period_jitter_measured_fs": math.sqrt(max(variances[0] - floor_variances[0], 0.0)) * 1e15,
            "periods": len(noisy) - 1, "cpu_s": spice.cpu_seconds() - start}


CHECK_AGREEMENT = 0.3


def main(argv=None):
    import argparse
    import os
    import sys
    parser = argparse.ArgumentParser(description="ring with seeded noise against the ISF estimate")
    parser.add_argument("--corner", help="locked corner when signoff names none")
    parser.add_argument("--band", type=int, default=10)
    parser.add_argument("--tune", type=float, default=-0.05)
    parser.add_argument("--hz", type=float, default=3.95e9, help="expected frequency at band and tune")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        corner = spice.corner(args.corner)
        folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "noise-check")) / corner.name
        found = cross_check(corner, args.band, args.tune, args.hz, folder, args.seed)
    except (spice.SimulationError, MeasurementError) as error:
        print(f"noise cross-check failed: {error}", file=sys.stderr)
        return 1
    print(f"# corner {corner.name}, commit {RUN_COMMIT}, ring with its buffers and loads (schematic)")
    print(f"# seeded white current across every stage's output pair, {found['injected_scale']:g} times the "
          f"stages' mean white .noise level, against the ISF's phase diffusion")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    agrees = abs(found["ratio"] - 1) <= CHECK_AGREEMENT
    print(f"# {'agrees' if agrees else 'DISAGREES'}: measured over ISF diffusion {found['ratio']:.3f} "
          f"(accepted within ±{CHECK_AGREEMENT:.0%})")
    return 0 if agrees else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())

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
# Stage device probes
# -----------------------------------------------------------------------------
# .noise gives each device's part without its sign. A zero current source
# from drain to source of every stage device gives the sign of its transfer
# to the stage's output current, which the flicker sum needs.

STAGE_CELL = "ring_stage"
STAGE_INSTANCE = "xstage"


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for line in text.split("\n"):
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def stage_probes(deck_text, cell=STAGE_CELL, instance=STAGE_INSTANCE):
    """{device: (drain, source)} of every MOSFET of the cell, as nodes of the deck's instance of it."""
    lines = logical_lines(deck_text)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif inside and words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("n") and len(words) >= 5:
            devices.append((words[0], words[1], words[3]))
    if ports is None or not devices:
        raise MeasurementError(f"the deck holds no {cell} with devices")
    nets = [line.lower().split() for line in lines if line.lower().split()[0] == instance]
    if len(nets) != 1 or nets[0][-1] != cell or len(nets[0]) != len(ports) + 2:
        raise MeasurementError(f"the deck holds no single {instance} of {cell} with {len(ports)} nodes")
    mapping = dict(zip(ports, nets[0][1:-1]))

    def node(name):
        return mapping.get(name, f"{instance}.{name}")
    return {device: (node(drain), node(source)) for device, drain, source in devices}


def probed_stage(deck_text):
    """The stage deck with a probe across every stage device and its transfer printed after the others."""
    probes = stage_probes(deck_text)
    sources = "".join(f"iprobe_{device} {drain} {source} dc 0\n" for device, (drain, source) in probes.items())
    commands = "".join(f"tf v(diff) iprobe_{device}\nlet s_{device} = transfer_function\nprint s_{device}\n"
                       for device in probes)
    head, control, tail = deck_text.partition("\n.control\n")
    body, quit, end = tail.rpartition("\nquit\n")
    if not control or not quit:
        raise MeasurementError("the stage deck has no control block ending in quit")
    return head + "\n" + sources + control + body + "\n" + commands + quit + end


# -----------------------------------------------------------------------------
# Block noise runs
# -----------------------------------------------------------------------------

@dataclass
class StagePoint:
    spectrum: Spectrum      # the stage's differential output current (A²/Hz)
    bias: dict              # bias node: A/V
    devices: dict           # stage device as in the spectrum: A/A from drain to source


def stage_noise(condition, band, points, folder):
    """StagePoint of the held stage at each cycle point."""
    found = []
    for index, point in enumerate(points):
        place = Path(folder) / f"point{index:02d}"
        params = {f"v{node}": value for node, value in point.items()}
        values = spice.run(condition, STAGE_BENCH.read_text(), place, params=dict(params, band=band),
                           transform=probed_stage)
        transfers = {}
        for node in ("main", "load", "fast", "slow"):
            if f"t_{node}" not in values:
                raise spice.SimulationError(f"{place}: no transfer from bias_{node}")
            transfers[node] = values[f"t_{node}"]
        devices = {f"n.{STAGE_INSTANCE}.{name[2:]}": value for name, value in values.items() if name.startswith("s_n")}
        found.append(StagePoint(spectrum(place / "stage_noise.raw"), transfers, devices))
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


def cyclostationary_rate(isf, white):
    """PSD of d(timing)/dt from one stage's white noise current, the mean of isf² times its level at each cycle point.

    isf (s/C) and white (A²/Hz) are sampled at the same evenly spaced phases.
    """
    isf = np.asarray(isf, dtype=float)
    white = np.asarray(white, dtype=float)
    if isf.ndim != 1 or white.shape != isf.shape:
        raise MeasurementError("the ISF and white samples must cover the same cycle points")
    if not (np.isfinite(isf).all() and np.isfinite(white).all()):
        raise MeasurementError("noise samples hold NaN or infinity")
    if (white < 0).any():
        raise MeasurementError("a noise PSD cannot be negative")
    return float(np.mean(isf ** 2 * white))


def flicker_rate(isf, amplitudes):
    """PSD of d(timing)/dt from the flicker of one stage's devices.

    amplitudes holds, for each device, its flicker current at the stage's
    output (A/√Hz, points x frequencies) with the sign of its transfer. A
    device's flicker is one slow process through the whole cycle, so its
    signed amplitude is averaged with the ISF before it is squared, and the
    devices add in power.
    """
    isf = np.asarray(isf, dtype=float)
    if isf.ndim != 1 or not np.isfinite(isf).all():
        raise MeasurementError("the ISF must be finite samples over the cycle")
    if not amplitudes:
        raise MeasurementError("no flicker source")
    total = 0.0
    for name, amplitude in amplitudes.items():
        amplitude = np.asarray(amplitude, dtype=float)
        if amplitude.ndim != 2 or amplitude.shape[0] != isf.size or not np.isfinite(amplitude).all():
            raise MeasurementError(f"the flicker of {name} does not cover the cycle points")
        total = total + np.mean(isf[:, None] * amplitude, axis=0) ** 2
    return total


SIGN_FLOOR = 1e-6
ZERO_SHARE = 1e-6


def signed_flicker(points, frequency):
    """{device: points x frequencies} flicker amplitude (A/√Hz) of each stage device, signed by its transfer.

    A device without a transfer or a noise part at some point fails the run,
    and so does one whose flicker reaches the output through a transfer that
    reads zero.
    """
    names = sorted({name for point in points for name, (_, flicker) in point.spectrum.devices.items()
                    if np.max(flicker) > 0})
    if not names:
        raise MeasurementError("the stage shows no flicker")
    loudest = max(float(np.max(point.spectrum.flicker())) for point in points)
    found = {}
    for name in names:
        rows = []
        for index, point in enumerate(points):
            transfer = point.devices.get(name, math.nan)
            if not math.isfinite(transfer) or name not in point.spectrum.devices:
                raise MeasurementError(f"no transfer or noise part of {name} at cycle point {index}")
            part = point.spectrum.devices[name][1]
            if abs(transfer) < SIGN_FLOOR:
                if np.max(part) > ZERO_SHARE * loudest:
                    raise MeasurementError(f"{name} adds flicker at cycle point {index} through a zero transfer")
                rows.append(np.zeros(len(frequency)))
            else:
                rows.append(math.copysign(1.0, transfer) * np.sqrt(point.spectrum.at(frequency, part)))
        found[name] = np.array(rows)
    return found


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
BIAS_DEVICES = r"^[nr]\.xbias\.|^npump$|^rstart$|^[nr]\.xring\.(?!xstage|nbias_fast$|nbias_slow$)"
STAGE_DEVICES = r"^n\.xring\.xstage"


def unassigned(names):
    """Devices of a VCO noise run that belong to no noise source, sorted."""
    return sorted(name for name in names
                  if not any(re.search(pattern, name) for pattern in (TUNE_DEVICES, BIAS_DEVICES, STAGE_DEVICES)))


@dataclass
class Budget:
    frequency: np.ndarray
    psd: dict               # source: output timing PSD (s²/Hz)
    jitter: dict            # source: rms (s) over BAND
    total: float
    figures: dict           # further figures for the report


GAIN_AGREEMENT = 0.02


def one_gain(rebuilt, fitted, tolerance=GAIN_AGREEMENT):
    """Factor (fitted over rebuilt) that puts the bias and tune coefficients on the fitted Kvco.

    Both gains are Hz/V. A gap over tolerance between the gain rebuilt from
    the ISF and the bias nodes and the fitted one stops the budget, because
    one of the two is then wrong and the budget would mix them.
    """
    for name, value in (("rebuilt", rebuilt), ("fitted", fitted)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"the {name} oscillator gain must be a positive number, not {value!r}")
    ratio = rebuilt / fitted
    if abs(ratio - 1) > tolerance:
        raise MeasurementError(f"the oscillator gain rebuilt from the ISF and the bias nodes is {rebuilt / 1e9:.4f} "
                               f"GHz/V against the fitted {fitted / 1e9:.4f} GHz/V, a ratio of {ratio:.4f}, "
                               f"more than {tolerance:.0%} apart")
    return fitted / rebuilt


@dataclass
class VcoPart:
    ring: RingRun
    stage: list             # StagePoint at each cycle point
    isf: np.ndarray         # s/C at the cycle points
    coefficients: dict      # bias node: Hz/V on the fitted Kvco
    scale: float            # fitted over rebuilt gain
    kvco_nodes: float       # Hz/V rebuilt from the ISF and the bias nodes
    free: dict              # ring, tune, bias: free-running timing PSD (s²/Hz)
    ring_flicker: np.ndarray


def vco_part(condition, band, tune, kvco, f0, folder, frequency=None, kicked=None):
    """Free-running timing PSD of the ring stages, their bias and the tune path on one oscillator gain."""
    folder = Path(folder)
    frequency = FREQUENCIES if frequency is None else frequency

    # ring stages through the ISF
    ring = kicked or ring_run(condition, band, tune, f0, folder / "isf")
    isf = ring.sensitivity
    if not isf.linearity <= LINEARITY:
        raise MeasurementError(f"kicks of {isf.charge * 1e15:.2f} fC are not linear "
                               f"({isf.linearity:.1%} of the peak between single and double kicks)")
    stage = stage_noise(condition, band, ring.points, folder / "stage")
    h = isf.at(np.arange(POINTS) / POINTS)
    white = np.array([point.spectrum.at(WHITE_AT, point.spectrum.white()) for point in stage])
    flicker = STAGES * rate_to_timing(flicker_rate(h, signed_flicker(stage, frequency)), frequency)
    free = {"ring": STAGES * rate_to_timing(cyclostationary_rate(h, white), frequency) + flicker}

    # bias and tune nodes through the cycle mean, on the fitted gain
    rebuilt = bias_coefficients(h, [point.bias for point in stage], f0)
    vco, kvco_nodes = vco_noise(condition, band, tune, rebuilt, folder / "vco")
    scale = one_gain(kvco_nodes, kvco)
    for name, pattern in (("tune", TUNE_DEVICES), ("bias", BIAS_DEVICES)):
        free[name] = scale ** 2 * rate_to_timing(vco.at(frequency, vco.group(pattern)) / f0 ** 2, frequency)
    left = unassigned(vco.devices)
    if left:
        raise MeasurementError(f"devices of no noise source: {', '.join(sorted(left))}")
    coefficients = {node: scale * value for node, value in rebuilt.items()}
    return VcoPart(ring, stage, h, coefficients, scale, kvco_nodes, free, flicker)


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
    vco = vco_part(condition, band, tune, kvco, f0, folder, frequency, kicked)
    ring, isf, free = vco.ring, vco.ring.sensitivity, dict(vco.free)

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
               "isf_period_ps": isf.period * 1e12,
               "ring_white_a2_per_hz": float(np.mean([point.spectrum.at(WHITE_AT, point.spectrum.white())
                                                      for point in vco.stage])),
               "jitter_ring_flicker_ps": integrated(frequency, vco.ring_flicker * suppressed) * 1e12,
               "kvco_nodes_ghz_per_v": vco.kvco_nodes / 1e9, "kvco_fit_ghz_per_v": kvco / 1e9,
               "kvco_ratio": vco.kvco_nodes / kvco,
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
    print(f"# oscillator gain rebuilt from the ISF and the bias nodes {budget.figures['kvco_nodes_ghz_per_v']:.4f} GHz/V, "
          f"fitted {budget.figures['kvco_fit_ghz_per_v']:.4f} GHz/V, ratio {budget.figures['kvco_ratio']:.4f} "
          f"(stops beyond {GAIN_AGREEMENT:.0%}); the tune, bias and filter parts use the fitted gain")
    print("# ring flicker: each stage device's flicker with the sign of its transfer, averaged with the ISF "
          "over the cycle before squaring")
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
# ngspice devices are silent in a transient, so seeded currents of a known
# PSD are injected at the budget's lock point and the timing that they add
# is compared with the budget's own formulas. Across each stage's output
# pair goes a white current whose level follows that stage's differential
# output, which tests the point weighting and its phase against the ISF.
# Into each V-to-I output goes a low-passed white current, which reaches the
# ring through the bias node coefficients on the fitted Kvco. Every seeded
# run is compared edge by edge with the same deck and its sources at zero,
# so that the ring's own drift and settling cancel.

NOISE_STEP = 2e-12
TUNE_STEP = 20e-12
TUNE_CORNER = 400e6
CHECK_SETTLE = 3e-9
CHECK_LENGTH = 22e-9
CHECK_LAGS = 8
CHECK_TARGET = 150e-15
CHECK_SEEDS = tuple(range(1, 9))
CHECK_AGREEMENT = 0.3
CHECK_SPREAD = 0.1
TUNE_NODES = ("itune_p", "itune_n")


def seeded_samples(generator, count, pole=0.0):
    """count unit-variance Gaussian samples, low-passed by a one-pole recursion of coefficient pole (0 is white)."""
    if not 0 <= pole < 1:
        raise MeasurementError(f"the noise pole must lie in [0, 1), not {pole!r}")
    white = generator.normal(0.0, 1.0, count)
    if pole == 0:
        return white
    samples = np.empty(count)
    samples[0] = white[0]
    gain = math.sqrt(1 - pole ** 2)
    for index in range(1, count):
        samples[index] = pole * samples[index - 1] + gain * white[index]
    return samples


def stimulus_psd(frequency, sigma, step, pole=0.0):
    """One-sided PSD (unit²/Hz) of a PWL through samples of rms sigma every step, low-passed as seeded_samples."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float) * step
    shape = (1 - pole ** 2) / np.abs(1 - pole * np.exp(-1j * omega)) ** 2
    return 2 * sigma ** 2 * step * shape * np.sinc(np.asarray(frequency) * step) ** 4


def pwl(times, values):
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, values))


def check_stimulus(stage_psd, width, tune_psd, stop, seed, stages=STAGES):
    """Seeded sources of the cross-check: (kicks.inc text, the same with every source at zero).

    stage_psd (A²/Hz) is the white level across each stage's output pair at
    its crossing, falling as 1/(1 + (v/width)²) with its differential output
    v; tune_psd (A²/Hz) is the low-frequency level of the current into each
    V-to-I output, with a pole at TUNE_CORNER.
    """
    for name, value in (("stage", stage_psd), ("tune", tune_psd)):
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"the {name} PSD must be a finite, non-negative number")
    if not (math.isfinite(width) and width > 0):
        raise MeasurementError("the level's width must be a positive voltage")
    generator = np.random.default_rng(seed)
    fine = np.arange(0.0, stop + NOISE_STEP, NOISE_STEP)
    coarse = np.arange(0.0, stop + TUNE_STEP, TUNE_STEP)
    pole = math.exp(-2 * math.pi * TUNE_CORNER * TUNE_STEP)
    tune_sigma = math.sqrt(tune_psd * (1 - pole) / (2 * TUNE_STEP * (1 + pole)))
    noisy, quiet = [], []
    for stage in range(stages):
        values = math.sqrt(stage_psd / (2 * NOISE_STEP)) * seeded_samples(generator, len(fine))
        for lines, level in ((noisy, values), (quiet, 0 * values)):
            lines.append(f"vseed{stage} seed{stage} 0 pwl({pwl(fine, level)})\n"
                         f"binject{stage} p{stage + stages} p{stage} "
                         f"i=v(seed{stage})/(1+((v(p{stage})-v(p{stage + stages}))/{width:.6e})^2)\n")
    for node in TUNE_NODES:
        values = tune_sigma * seeded_samples(generator, len(coarse), pole)
        for lines, level in ((noisy, values), (quiet, 0 * values)):
            lines.append(f"iseed_{node} {node} 0 pwl({pwl(coarse, level)})\n")
    return "".join(noisy), "".join(quiet)


def injected_levels(points, width):
    """Relative white level across stage 0 at each cycle point, as check_stimulus shapes it."""
    volts = np.array([point["out_p"] - point["out_n"] for point in points])
    return 1 / (1 + (volts / width) ** 2) ** 2


def span_variance(frequency, rate, lags, period):
    """Variance (s²) of the timing change over each number of periods, from a PSD of d(timing)/dt (1/Hz)."""
    frequency, (rate,) = signals(frequency, rate, error=MeasurementError)
    lags = np.asarray(lags, dtype=float)
    spans = 4 * np.sin(np.pi * frequency[None, :] * lags[:, None] * period) ** 2
    integrand = rate[None, :] / (2 * np.pi * frequency[None, :]) ** 2 * spans
    return np.sum((integrand[:, 1:] + integrand[:, :-1]) / 2 * np.diff(frequency), axis=1)


def edge_residuals(noisy, clean, period, start, stop):
    """Timing (s) of each noisy edge between start and stop less the clean run's matching edge."""
    noisy, clean = np.asarray(noisy, dtype=float), np.asarray(clean, dtype=float)
    for name, edges in (("seeded", noisy), ("clean", clean)):
        if edges.ndim != 1 or not np.isfinite(edges).all() or (np.diff(edges) <= 0).any():
            raise MeasurementError(f"the {name} edges must be increasing finite times")
    kept = noisy[(noisy >= start) & (noisy <= stop)]
    if len(kept) < 2 * CHECK_LAGS or len(clean) == 0:
        raise MeasurementError(f"{len(kept)} seeded edges between {start:g} and {stop:g} s, too few")
    match = np.clip(np.searchsorted(clean, kept), 1, len(clean) - 1)
    nearer = np.where(np.abs(clean[match - 1] - kept) < np.abs(clean[match] - kept), match - 1, match)
    residual = kept - clean[nearer]
    if (np.abs(residual) > period / 4).any() or len(np.unique(nearer)) != len(nearer) or (np.diff(nearer) != 1).any():
        raise MeasurementError("the seeded edges do not pair one to one with the clean run's")
    return residual


def structure(residual, lags=CHECK_LAGS):
    """Mean square change of the residual timing over 1..lags edges (s²)."""
    residual = np.asarray(residual, dtype=float)
    if residual.ndim != 1 or len(residual) < 2 * lags or not np.isfinite(residual).all():
        raise MeasurementError(f"need at least {2 * lags} finite residuals")
    return np.array([np.mean((residual[k:] - residual[:-k]) ** 2) for k in range(1, lags + 1)])


def fitted_ratio(measured, predicted):
    """Scale r of measured = a + r predicted over the lags, a taking the per-edge error."""
    measured, predicted = np.asarray(measured, dtype=float), np.asarray(predicted, dtype=float)
    if measured.shape != predicted.shape or measured.size < 3 or not np.isfinite(measured).all():
        raise MeasurementError("the measured and predicted variances must be finite and of one length")
    if not (np.ptp(predicted) > 0):
        raise MeasurementError("the predicted variance does not grow with the span")
    unit = float(np.max(np.abs(predicted)))
    rows = np.column_stack((np.ones_like(predicted), predicted / unit))
    (_, ratio), *_ = np.linalg.lstsq(rows, measured / unit, rcond=None)
    return float(ratio)


def probed_vco(text, frequency=(1e5, 10 ** 10.5)):
    """The VCO deck with a probe current into each V-to-I output and AC runs from tune and from each probe."""
    nodes = "".join(f"iprobe_{node} {node} 0 dc 0 ac 0\n" for node in TUNE_NODES)
    lines = [".control", "op", "ac lin 1 1e3 1e3", "let kvco_nodes = real(v(fn))", "print kvco_nodes",
             "alter vtune acmag = 0"]
    for index, node in enumerate(TUNE_NODES):
        if index:
            lines.append(f"alter iprobe_{TUNE_NODES[index - 1]} acmag = 0")
        lines += [f"alter iprobe_{node} acmag = 1", f"ac dec 40 {frequency[0]:g} {frequency[-1]:g}",
                  f"let h_{node} = mag(v(fn))", f"wrdata probe_{node}.txt h_{node}"]
    control = "\n".join(lines + ["quit", ".endc"]) + "\n"
    head, mark, rest = text.partition("\n.control\n")
    _, end, tail = rest.partition("\n.endc\n")
    if not mark or not end:
        raise MeasurementError("the VCO deck has no control block")
    return head + "\n" + nodes + control + tail


def tune_transfers(condition, band, tune, coefficients, folder, frequency):
    """({V-to-I output: |Hz/A| of the ring's frequency at frequency}, Hz/V of tune) through the coefficients."""
    params = dict(band=band, tune=tune, **{f"c_{node}": value for node, value in coefficients.items()})
    values = spice.run(condition, VCO_BENCH.read_text(), Path(folder), params=params,
                       transform=lambda text: probed_vco(text, (frequency[0], frequency[-1])))
    if "kvco_nodes" not in values:
        raise spice.SimulationError(f"{folder}: no tune transfer")
    found = {}
    for node in TUNE_NODES:
        hz, magnitude = spice.read_table(Path(folder) / f"probe_{node}.txt", 1)
        if not (np.isfinite(magnitude).all() and (np.diff(hz) > 0).all()):
            raise spice.SimulationError(f"{folder}: the transfer from {node} is garbled")
        found[node] = np.exp(np.interp(np.log(frequency), np.log(hz), np.log(np.maximum(magnitude, 1e-300))))
    return found, values["kvco_nodes"]


CHECK_FREQUENCIES = np.logspace(5, 10.5, 441)


def check_prediction(isf, points, transfers, f0, width, period, lags=CHECK_LAGS, frequency=CHECK_FREQUENCIES):
    """Span variances (s²) over 1..lags periods per A²/Hz: (stage sources, tune sources) by the budget's formulas.

    isf (s/C) is sampled at the cycle points, and transfers holds |Hz/A| of
    each V-to-I output at frequency.
    """
    numbers = np.arange(1, lags + 1)
    ring_rate = STAGES * cyclostationary_rate(isf, injected_levels(points, width))
    pole = math.exp(-2 * math.pi * TUNE_CORNER * TUNE_STEP)
    shape = stimulus_psd(frequency, 1.0, TUNE_STEP, pole) / stimulus_psd(0.0, 1.0, TUNE_STEP, pole)
    tune_rate = shape * sum(np.asarray(h, dtype=float) ** 2 for h in transfers.values()) / f0 ** 2
    return ring_rate * numbers * period / 2, span_variance(frequency, tune_rate, numbers, period)


def seeded_edges(condition, band, tune, text, stop, folder):
    """Rising p0-p4 crossings (s) of the kicked ring deck with the given sources."""
    from rxpll import ring
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kicks.inc").write_text(text)
    spice.run(condition, ISF_BENCH.read_text(), folder,
              params=dict(band=band, tune=tune, kick=ring.KICKS[0], tstop=stop, step="2p"), stop=stop)
    time, *columns = spice.read_table(folder / "waves.txt", 13)
    kept = spice.new_times(time)
    return zero_crossings(time[kept], columns[0][kept] - columns[4][kept])[0]


def cross_check(condition, band, tune, kvco, folder, seeds=CHECK_SEEDS, workers=2, n=N_LOCK, fref=250e6):
    """Figures of the seeded runs at one lock point against the budget's prediction."""
    from concurrent.futures import ThreadPoolExecutor
    folder = Path(folder)
    f0 = n * fref
    vco = vco_part(condition, band, tune, kvco, f0, folder)
    period = vco.ring.sensitivity.period
    width = max(abs(point["out_p"] - point["out_n"]) for point in vco.ring.points) / 2
    transfers, kvco_check = tune_transfers(condition, band, tune, vco.coefficients, folder / "tune", CHECK_FREQUENCIES)
    ring_unit, tune_unit = check_prediction(vco.isf, vco.ring.points, transfers, f0, width, period)

    # stage level for the target period jitter, tune level to match it over the longest span
    stage_psd = CHECK_TARGET ** 2 / ring_unit[0]
    tune_psd = stage_psd * ring_unit[-1] / tune_unit[-1]
    predicted = stage_psd * ring_unit + tune_psd * tune_unit
    stop = CHECK_SETTLE + CHECK_LENGTH
    stimuli = {seed: check_stimulus(stage_psd, width, tune_psd, stop, seed) for seed in seeds}
    jobs = [("clean", stimuli[seeds[0]][1])] + [(f"seed{seed}", stimuli[seed][0]) for seed in seeds]
    with ThreadPoolExecutor(workers) as pool:
        edges = dict(zip([name for name, _ in jobs],
                         pool.map(lambda job: seeded_edges(condition, band, tune, job[1], stop, folder / job[0]),
                                  jobs)))
    measured = {seed: structure(edge_residuals(edges[f"seed{seed}"], edges["clean"], period, CHECK_SETTLE,
                                               stop - period)) for seed in seeds}
    ratios = {seed: fitted_ratio(values, predicted) for seed, values in measured.items()}
    values = np.array(list(ratios.values()))
    stage_level = float(np.mean([point.spectrum.at(WHITE_AT, point.spectrum.white()) for point in vco.stage]))
    return {"band": band, "tune_v": tune, "kvco_fit_ghz_per_v": kvco / 1e9,
            "kvco_nodes_ghz_per_v": vco.kvco_nodes / 1e9, "kvco_ratio": vco.kvco_nodes / kvco,
            "kvco_check_ghz_per_v": kvco_check / 1e9, "period_ps": period * 1e12,
            "isf_rms_ps_per_fc": vco.ring.sensitivity.rms() * 1e-3, "level_width_v": width,
            "stage_a2_per_hz": stage_psd, "stage_over_own_white": stage_psd / stage_level,
            "tune_a2_per_hz": tune_psd, "tune_corner_hz": TUNE_CORNER,
            "predicted_period_jitter_fs": math.sqrt(predicted[0]) * 1e15,
            "predicted_span_jitter_fs": math.sqrt(predicted[-1]) * 1e15,
            "tune_share_of_span": tune_psd * tune_unit[-1] / predicted[-1],
            "edges": min(len(edge_residuals(edges[f"seed{seed}"], edges["clean"], period, CHECK_SETTLE, stop - period))
                         for seed in seeds),
            "ratios": ratios, "ratio_mean": float(np.mean(values)), "ratio_std": float(np.std(values, ddof=1)),
            "ratio_sem": float(np.std(values, ddof=1) / math.sqrt(len(values))),
            "ratio_pooled": fitted_ratio(np.mean(list(measured.values()), axis=0), predicted)}


def lock_point(condition, folder, pool, n=N_LOCK):
    """(band, tune, fitted Kvco) of the N = 16 lock point as the blocks bench finds it."""
    from rxpll import calibration, fit, logic
    record = fit.plant_record(condition, Path(folder) / "fit", pool, offset=False)
    results = calibration.calibrate_measured(condition, record, folder, logic.calibrate)
    row = calibration.calibrated_rows(record, results).get(n)
    if row is None or row["failed"]:
        raise MeasurementError(f"N = {n} did not calibrate, so there is no lock point")
    return row["band"], row["tune_v"], row["kvco_hz_per_v"]


def check_report(found, given, print=print):
    """The cross-check's record."""
    print(f"# jitter figures: {CAVEAT}")
    where = "given on the command line" if given else "from the blocks bench's fit and the logic's calibration"
    print(f"# lock point of the noise budget, N = {N_LOCK}: band {found['band']}, tune {found['tune_v']:+.4f} V, "
          f"fitted Kvco {found['kvco_fit_ghz_per_v']:.4f} GHz/V ({where})")
    print(f"# oscillator gain rebuilt from the ISF and the bias nodes {found['kvco_nodes_ghz_per_v']:.4f} GHz/V, "
          f"ratio {found['kvco_ratio']:.4f} to the fitted one")
    print(f"# seeded white current across every stage's output pair, level falling as 1/(1 + (v/"
          f"{found['level_width_v'] * 1e3:.0f} mV)^2) with the pair's differential output, and a white current "
          f"with a {TUNE_CORNER / 1e6:.0f} MHz pole into each V-to-I output")
    print(f"# {len(found['ratios'])} seeds, each against the same deck with its sources at zero, edge by edge over "
          f"{CHECK_LENGTH * 1e9:.0f} ns from {CHECK_SETTLE * 1e9:.0f} ns; span variances over 1 to {CHECK_LAGS} "
          f"periods against the budget's point-weighted stage formula and its tune path on the fitted Kvco")
    for name, value in found.items():
        if name != "ratios":
            print(f"{name} = {value:.6g}")
    for seed, ratio in found["ratios"].items():
        print(f"ratio_seed{seed} = {ratio:.4f}")
    agrees = abs(found["ratio_mean"] - 1) <= CHECK_AGREEMENT and found["ratio_sem"] <= CHECK_SPREAD
    print(f"# {'agrees' if agrees else 'DISAGREES'}: measured over predicted {found['ratio_mean']:.3f} "
          f"± {found['ratio_sem']:.3f} (mean of {len(found['ratios'])} seeds and its standard error, spread "
          f"{found['ratio_std']:.3f} a seed; accepted within ±{CHECK_AGREEMENT:.0%} with a standard error "
          f"under {CHECK_SPREAD})")
    return agrees


def main(argv=None):
    import argparse
    import os
    import sys
    from concurrent.futures import ThreadPoolExecutor
    from rxpll import logic, plant
    parser = argparse.ArgumentParser(description="seeded noise at the budget's lock point against the budget")
    parser.add_argument("--corner", help="locked corner when signoff names none")
    parser.add_argument("--lock", nargs=3, type=float, metavar=("BAND", "TUNE", "KVCO"),
                        help="lock point in place of the fit and calibration")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    start = spice.cpu_seconds()
    try:
        corner = spice.corner(args.corner)
        print(f"# noise cross-check at {corner.name}, commit {RUN_COMMIT}, ring with its buffers, loads, bias and "
              f"V-to-I (schematic)", flush=True)
        folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "noise-check")) / corner.name
        if args.lock:
            band, tune, kvco = int(args.lock[0]), args.lock[1], args.lock[2]
        else:
            with ThreadPoolExecutor(args.workers) as pool:
                band, tune, kvco = lock_point(corner, folder, pool)
        found = cross_check(corner, band, tune, kvco, folder, workers=args.workers)
    except (spice.SimulationError, MeasurementError, ValueError, plant.PlantError, logic.BenchError) as error:
        print(f"noise cross-check failed: {error}", file=sys.stderr)
        return 1
    agrees = check_report(found, bool(args.lock))
    print(f"cpu_s = {spice.cpu_seconds() - start:.1f}")
    return 0 if agrees else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())

# =============================================================================
# fit.py: loop plant measured on transistors at one corner
# =============================================================================

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rxpll import buffer, plant, pump, ring, spice
from rxpll.ring import MeasurementError
from rxpll.ring_hold import check_temperature

RING_BENCH = spice.ROOT / "benches" / "ring_steps.sp"
DC_BENCH = spice.ROOT / "benches" / "pump_dc.sp"
FILTER = spice.CIRCUITS / "filter.sp"

N_VALUES = tuple(range(13, 20))
FREF_HZ = 250e6
CODES = 32
STEP = "2p"

# -----------------------------------------------------------------------------
# Tune steps
# -----------------------------------------------------------------------------
# One run holds up to six tune levels. The first is timed from one period
# after the ring bench's later start (2.5 ns), and each later one after the
# tune step has settled; a step of 0.1 V settles to 0.1% within 0.25 ns
# behind the filter resistor and the V-to-I input. From the ring's kick ph0
# drifts for a few nanoseconds while the phase buffer's self-bias settles,
# and more at 125 C. Timed from 0.6 ns, within the spread gate, the first
# two levels of band 1 at ss read 0.74% and 1.06% fast, which put its Kvco
# near -0.04 V 13% low, and band 19 at ff and 125 C read 1.8% fast. From
# 2.5 ns the first level reads within 0.07% of a settled run.

START = ring.SETTLED_START
SETTLE = 0.25e-9
PERIODS = 3
SLOTS = 6
PROBE_BANDS = (0, 15, 31)
SLOW_MARGIN = 1.3
EDGE_TUNES = (-0.2, 0.0, 0.2)
HELD_TUNES = (-0.1, 0.0, 0.1)

# A band that a search keeps is measured at fixed tunes, not at the presets,
# so that its runs need not wait for the pump's DC run. The presets (about
# ±0.09 V) are read off the curve within 10 mV of a measured point.
CURVE_TUNES = (-0.2, -0.1, 0.0, 0.1, 0.2)

# The band map between measured bands is trusted to this share of the
# frequency; a search step nearer its target than that is measured.
MAP_TOLERANCE = 0.012
ROUNDS = 4

# One count in 1024 is 0.1%, so a count this near the target may fall on
# either side of it.
COUNT_TIE = 0.0015


def sweep_schedule(band, tunes, hz=None, start=START, periods=PERIODS):
    """Start time of each tune level, the run's end, and each level's timing window.

    The windows are long enough for the slowest level at 1.3 times the
    period at hz, the band's expected mid-scale frequency, else at the ring
    bench's estimate for the band. The first opens one period after start,
    and each holds periods of the slowest level.
    """
    if not 1 <= len(tunes) <= SLOTS:
        raise MeasurementError(f"a run holds 1 to {SLOTS} tune levels, not {len(tunes)}")
    period = SLOW_MARGIN * (1 / hz if hz else ring.stop_time(band, 0.0, 1.0))
    opening = start + period
    first = opening + periods * period
    dwell = SETTLE + periods * period
    starts = [0.0] + [first + index * dwell for index in range(len(tunes) - 1)]
    stop = starts[-1] + (first if len(tunes) == 1 else dwell)
    windows = [(opening if index == 0 else begin + SETTLE, end)
               for index, (begin, end) in enumerate(zip(starts, starts[1:] + [stop]))]
    return starts, stop, windows


@dataclass
class Steps:
    """One run of tune levels: each level's window and the columns time, ph0, p0, p4 and ring current."""
    tunes: list
    windows: list
    table: list

    def hz(self):
        """{tune: Hz} at ph0, each level timed over its own window."""
        time, ph0 = self.table[0], self.table[1]
        found = {}
        for tune, (begin, end) in zip(self.tunes, self.windows):
            inside = (time >= begin) & (time <= end)
            found[tune] = ring.frequency(time[inside], ph0[inside], min_periods=PERIODS - 1)
        return found

    def drive(self, tune):
        """The ring's drive of a phase buffer at one level (rxpll.buffer.ring_figures of p0 and p4)."""
        if tune not in self.tunes:
            raise MeasurementError(f"the run holds no tune level of {tune:+.3f} V")
        begin, end = self.windows[self.tunes.index(tune)]
        time, _, node_p, node_n, current = self.table
        inside = (time >= begin) & (time <= end)
        ring_ma = 1e3 * buffer.average(time[inside], current[inside])
        return buffer.ring_figures(time[inside], node_p[inside], node_n[inside], ring_ma, start=begin)


def steps(condition, band, tunes, folder, hz=None, start=START, periods=PERIODS):
    """Steps of one band, all tune levels in one run; hz is the expected mid-scale."""
    tunes = list(tunes)
    starts, stop, windows = sweep_schedule(band, tunes, hz, start, periods)
    params = dict(band=band, tstop=stop, step=STEP)
    for index in range(SLOTS):
        params[f"tune{index}"] = tunes[min(index, len(tunes) - 1)]
        if index:
            params[f"at{index}"] = starts[index] if index < len(tunes) else stop + index * 1e-9

    folder = Path(folder)
    for kick in ring.KICKS:
        try:
            spice.run(condition, RING_BENCH.read_text(), folder, params=dict(params, kick=kick), stop=stop)
            break
        except spice.SimulationError as error:
            if "op failed" not in str(error) or kick == ring.KICKS[-1]:
                raise
    if hasattr(condition, "temp"):
        check_temperature(folder, condition.temp)
    time, *columns = spice.read_table(folder / "waves.txt", 4)
    kept = spice.new_times(time)
    return Steps(tunes, windows, [time[kept]] + [column[kept] for column in columns])


def settled_steps(condition, band, tunes, folder, hz=None, start=START):
    """Steps of one band, run again over the ring bench's later, longer windows if a level has not settled.

    At ff with doubled wire loads a probe's first level still drifted by
    2.3% of period in its short window.
    """
    def measure(begin, periods):
        run = steps(condition, band, tunes, folder, hz, begin, periods)
        run.hz()
        return run

    return ring.in_settled_window(measure, start, PERIODS)[0]


def sweep(condition, band, tunes, folder, hz=None, start=START):
    """{tune: Hz} at ph0 for one band, all tune levels in one run; hz is the expected mid-scale."""
    return settled_steps(condition, band, tunes, folder, hz, start).hz()


# -----------------------------------------------------------------------------
# Pump and presets at DC
# -----------------------------------------------------------------------------

def open_circuit(sweep_v, current):
    """Differential voltage at which the preset drives no current, interpolated."""
    try:
        return pump.zero_crossing(np.asarray(sweep_v, dtype=float), np.asarray(current, dtype=float))
    except pump.MeasurementError as error:
        raise MeasurementError(f"preset: {error}") from error


MEASURED_CODES = (0, 1, 2, 4, 8, 16, 15, 31)
SUM_TOLERANCE = 0.01


def code_currents(measured):
    """Pump current of every code from code 0 and each bit alone, checked at 15 and 31."""
    for code in MEASURED_CODES:
        value = measured.get(code)
        if value is None or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"trim code {code} gives no pump current")
    steps = [measured[1 << bit] - measured[0] for bit in range(5)]
    currents = [measured[0] + sum(step for bit, step in enumerate(steps) if code >> bit & 1)
                for code in range(CODES)]
    for code in (15, 31):
        error = abs(currents[code] / measured[code] - 1)
        if error > SUM_TOLERANCE:
            raise MeasurementError(f"the trim bits do not add at code {code} ({error:.1%} off)")
        currents[code] = measured[code]
    return currents


def pump_dc(condition, folder):
    """Pump current of every trim code (A) and the differential tune of each preset (V)."""
    folder = Path(folder)
    body = DC_BENCH.read_text()
    try:
        spice.run(condition, body, folder)
    except spice.SimulationError as error:
        # At ss and -40 C one code's operating point can fail at the bias
        # gate, and which one follows the analyses before it.  The deck is
        # run again with every node guessed at the state that a supply ramp
        # settles to.
        if not pump.OPERATING_POINT.search(str(error)):
            raise
        levels = pump.settled_levels(condition, body, folder / "start")
        spice.run(condition, pump.held_at(body, levels, ".nodeset"), folder)
    if hasattr(condition, "temp"):
        check_temperature(folder, condition.temp)
    measured = {}
    for code in MEASURED_CODES:
        _, up = spice.read_table(folder / f"icp_{code}.txt", 1)
        measured[code] = float(up[0])
    icp = code_currents(measured)
    presets = {}
    for mode, name in plant.PRESETS.items():
        sweep_v, current = spice.read_table(folder / f"preset_{mode}.txt", 1)
        presets[name] = open_circuit(sweep_v, current)
    return icp, presets


# -----------------------------------------------------------------------------
# Filter from the netlist
# -----------------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?![\w(])", re.I)


def header_parameter(text, name, default=1.0):
    """Last value that a header's .param lines give to name."""
    found = re.findall(rf"(?im)^\s*\.param\b.*?\b{name}\s*=\s*([-+0-9.eE]+)", text)
    return float(found[-1]) if found else default


def evaluate(expression, values):
    """A SPICE value or {expression} of numbers with suffixes and the given names."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    text = NUMBER.sub(lambda m: repr(float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)), text)
    if not re.fullmatch(r"[\w.+\-*/() ]+", text):
        raise MeasurementError(f"cannot read the value {expression!r}")
    try:
        value = eval(text, {"__builtins__": {}}, dict(values))
    except (NameError, SyntaxError, ZeroDivisionError) as error:
        raise MeasurementError(f"cannot read the value {expression!r}: {error}") from error
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"the value {expression!r} is not a positive number")
    return float(value)


def filter_values(netlist, header):
    """One side's R, C1 and C2 of the filter subcircuit, spread as the corner's header sets it."""
    found = re.search(r"(?ims)^\s*\.subckt\s+filter\b(.*?)^\s*\.ends", netlist)
    if not found:
        raise MeasurementError("the netlist holds no filter subcircuit")
    values = {name: header_parameter(header, name) for name in ("res_scale", "cap_scale", "wire_scale")}
    parts = {}
    for line in found.group(1).split("\n"):
        line = line.split("$")[0].strip()
        fields = line.split()
        if len(fields) < 4 or line.startswith("*"):
            continue
        if fields[0].lower().startswith("cwire"):
            continue
        parts[fields[0].lower()] = (fields[1].lower(), fields[2].lower(), evaluate(" ".join(fields[3:]), values))

    # series R and C1 from ctrl_p through one node, C2 from ctrl_p to ground
    resistor = [p for name, p in parts.items() if name.startswith("r") and "ctrl_p" in p[:2]]
    if len(resistor) != 1:
        raise MeasurementError("the filter has no single resistor on ctrl_p")
    a, b, r = resistor[0]
    middle = b if a == "ctrl_p" else a
    c1 = [p[2] for name, p in parts.items() if name.startswith("c") and middle in p[:2] and "vss" in p[:2]]
    c2 = [p[2] for name, p in parts.items() if name.startswith("c") and "ctrl_p" in p[:2] and "vss" in p[:2]]
    if len(c1) != 1 or len(c2) != 1:
        raise MeasurementError("the filter has no single C1 and C2 on the positive side")
    return {"r_ohm": r, "c1_f": c1[0], "c2_f": c2[0]}


# -----------------------------------------------------------------------------
# Bias settling from the start-up bench
# -----------------------------------------------------------------------------
# rxpll.startup is imported only here, so that the per-corner fit of the
# blocks bench does not need it.

def startup_settling(corner, folder):
    """The start-up bench's settling figures, in the keys of the record's bias_settling."""
    try:
        from rxpll import startup
    except ImportError as error:
        raise MeasurementError(f"the start-up bench is not in the tree: {error}") from error
    return startup.settling(corner, folder)


def bias_settling(corner, folder):
    """The record's bias_settling at this corner, checked against the model."""
    figures = startup_settling(corner, folder)
    try:
        plant.BiasSettling(figures)
    except plant.PlantError as error:
        raise MeasurementError(f"start-up bench: {error}") from error
    return {key: float(figures[key]) for key in plant.BiasSettling.KEYS}


# -----------------------------------------------------------------------------
# Band map and search
# -----------------------------------------------------------------------------

def band_map(mids):
    """Mid-scale Hz of every band from the measured ones, 1/f smooth in the band code."""
    if len(mids) < 2:
        raise MeasurementError("the band map needs two measured bands")
    for band, hz in mids.items():
        if not math.isfinite(hz) or hz <= 0:
            raise MeasurementError(f"band {band} has no mid-scale frequency")
    bands = np.array(sorted(mids), dtype=float)
    periods = np.array([1 / mids[int(band)] for band in bands])
    fit = np.polyfit(bands, periods, min(2, len(bands) - 1))
    return {band: float(mids[band]) if band in mids else float(1 / np.polyval(fit, band))
            for band in range(ring.BANDS)}


def search_paths(mid_hz, target_hz, tie=COUNT_TIE):
    """[(band kept, bands counted)] of the logic's band search, every branch of a near tie.

    The search sets the band code one bit at a time from the top, keeping a
    bit while the count is at or above target; the band just slower than the
    last fast one is then counted too, and the nearer of the two is kept.  A
    count within tie of the target can fall either way, so both are followed.
    """
    def outcomes(hz):
        ratio = hz / target_hz - 1
        return (True, False) if abs(ratio) < tie else (ratio >= 0,)

    def nearer(a, b):
        da, db = abs(mid_hz[a] - target_hz), abs(mid_hz[b] - target_hz)
        if abs(da - db) < tie * target_hz:
            return (a, b)
        return (a,) if da <= db else (b,)

    found = []

    def step(band, result, mask, fast_found, visited):
        visited = visited + [band]
        for fast in outcomes(mid_hz[band]):
            kept = band if fast else result
            if mask != 1:
                step(kept | (mask >> 1), kept, mask >> 1, fast_found or fast, visited)
            elif not fast and not fast_found:
                found.extend((final, visited + [0]) for final in nearer(0, 1) if final in (0, 1))
            elif fast and band == ring.BANDS - 1:
                found.append((band, visited))
            elif not fast:
                found.extend((final, visited) for final in nearer(result, band))
            else:
                found.extend((final, visited + [band + 1]) for final in nearer(band, band + 1))

    step(ring.BANDS // 2, 0, ring.BANDS // 2, False, [])
    return found


def search_path(mid_hz, target_hz):
    """(band kept, bands counted on every branch, candidate pair) of the band search at one target."""
    paths = search_paths(mid_hz, target_hz, tie=0.0)
    band, visited = paths[0]
    slower = max((b for b in visited if mid_hz[b] >= target_hz), default=0)
    pair = tuple(b for b in (slower, slower + 1) if b < ring.BANDS)
    return band, sorted(set(visited)), pair


def uncertain_bands(mid_hz, exact, n_values, tolerance=MAP_TOLERANCE):
    """Bands that the searches count, are not measured, and lie in a final pair or near a decision."""
    wanted = set()
    for n in n_values:
        target = n * FREF_HZ
        band, visited, pair = search_path(mid_hz, target)
        for b in visited:
            if b not in exact and (b in pair or abs(mid_hz[b] - target) < tolerance * target):
                wanted.add(b)
    return sorted(wanted)


def shaped_curve(mid_hz, shape):
    """A curve of a fitted band: the shape of a measured band scaled to its mid-scale."""
    centre = dict(shape)[0.0]
    return [[tune, mid_hz * hz / centre] for tune, hz in shape]


# -----------------------------------------------------------------------------
# Plant at one corner
# -----------------------------------------------------------------------------

def run_all(pool, jobs):
    """Results of (function, args) jobs, run side by side in pool."""
    futures = [pool.submit(function, *args) for function, args in jobs]
    return [future.result() for future in futures]


def record_of(corner, bands, presets, icp, passives, static, **extra):
    """A plant record of rxpll.plant from its measured parts."""
    return {"corner": corner.name, "fref_hz": FREF_HZ, "bands": bands, "preset_tune_v": presets,
            "icp_per_code_a": icp, "filter": passives, "static_offset_s": float(static), "source": "", **extra}


def plant_record(corner, folder, pool, n_values=N_VALUES, offset=True, log=print, probed=None, measured=None):
    """The plant record of rxpll.plant for this corner, measured in folder.

    Independent runs go side by side in pool (an executor). probed, if given,
    is called with the probe runs ({band: Steps}) as soon as they end, and
    measured with the expected band of each N ({N: band}) and the curves
    measured so far ({band: [(tune, Hz)]}) after each round of measurement.
    """
    folder = Path(folder)
    dc = pool.submit(pump_dc, corner, folder / "dc")
    static = pool.submit(pump.static_offset, corner, folder / "pfd") if offset else None
    passives = filter_values(corner.netlist_text(), corner.header_text())

    curves, mids = {}, {}
    probes = dict(zip(PROBE_BANDS, run_all(pool, [(settled_steps, (corner, band, EDGE_TUNES, folder / f"probe{band:02d}"))
                                                  for band in PROBE_BANDS])))
    for band, run in probes.items():
        curves[band] = sorted(run.hz().items())
        mids[band] = dict(curves[band])[0.0]
    if probed:
        probed(probes)

    def full(bands):
        mapped = band_map(mids)
        found = run_all(pool, [(sweep, (corner, band, CURVE_TUNES, folder / f"band{band:02d}", mapped[band]))
                               for band in bands])
        for band, points in zip(bands, found):
            curves[band] = sorted(points.items())
            mids[band] = dict(curves[band])[0.0]

    def mid_scale(bands):
        mapped = band_map(mids)
        found = run_all(pool, [(sweep, (corner, band, [0.0], folder / f"mid{band:02d}", mapped[band]))
                               for band in bands])
        for band, points in zip(bands, found):
            mids[band] = points[0.0]

    # The band that each search is expected to keep gets its whole curve at
    # once, and every other band near a decision only its mid-scale.
    settled = {}
    for round_index in range(ROUNDS):
        mapped = band_map(mids)
        settled = {n: search_path(mapped, n * FREF_HZ)[0] for n in n_values}
        finals = {band for n in n_values for band, _ in search_paths(mapped, n * FREF_HZ)}
        missing = sorted({band for band in finals if len(curves.get(band, ())) < 5})
        full(missing)
        if measured:
            measured(settled, dict(curves))
        wanted = uncertain_bands(band_map(mids), mids, n_values)
        mid_scale(wanted)
        mapped = band_map(mids)
        again = {n: search_path(mapped, n * FREF_HZ)[0] for n in n_values}
        if not wanted and not missing and again == settled:
            break
        log(f"# fit round {round_index + 1}: whole curves of bands {missing}, mid-scale of bands {wanted}")
    else:
        raise MeasurementError(f"the band search did not settle within {ROUNDS} rounds of measurement")
    icp, presets = dc.result()
    static = static.result() if static else 0.0

    visited = {b for n in n_values for _, path in search_paths(mapped, n * FREF_HZ) for b in path}
    visited |= set(settled.values())
    shapes = {band: curve for band, curve in curves.items() if len(curve) >= 5} or curves
    bands = {}
    for band in sorted(set(visited) | set(curves)):
        if band in curves:
            bands[str(band)] = [[float(t), float(hz)] for t, hz in curves[band]]
        else:
            nearest = min(shapes, key=lambda b: abs(b - band))
            bands[str(band)] = shaped_curve(mapped[band], shapes[nearest])
    return record_of(corner, bands, presets, icp, passives, static, measured_bands=sorted(curves),
                     settled_bands={str(n): band for n, band in settled.items()})


def every_band_record(corner, folder, pool):
    """A plant record with the whole curve of every band and the bias settling, for the logic bench."""
    folder = Path(folder)
    dc = pool.submit(pump_dc, corner, folder / "dc")
    static = pool.submit(pump.static_offset, corner, folder / "pfd")
    settling = pool.submit(bias_settling, corner, folder / "startup")
    passives = filter_values(corner.netlist_text(), corner.header_text())
    found = run_all(pool, [(sweep, (corner, band, CURVE_TUNES, folder / f"band{band:02d}"))
                           for band in range(ring.BANDS)])
    icp, presets = dc.result()
    bands = {str(band): [[float(t), float(hz)] for t, hz in sorted(points.items())]
             for band, points in enumerate(found)}
    return record_of(corner, bands, presets, icp, passives, static.result(),
                     measured_bands=list(range(ring.BANDS)), bias_settling=settling.result())


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="loop plant from transistor benches at one corner")
    parser.add_argument("--corner", help="locked corner when signoff names none")
    parser.add_argument("--out", required=True, help="plant record to write (JSON)")
    parser.add_argument("--all-bands", action="store_true", help="the whole curve of every band")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        corner = spice.corner(args.corner)
        folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "fit")) / corner.name
        with ThreadPoolExecutor(args.workers) as pool:
            record = (every_band_record(corner, folder, pool) if args.all_bands
                      else plant_record(corner, folder, pool))
        record["source"] = "python3 -m rxpll.fit " + " ".join(argv if argv is not None else sys.argv[1:])
        plant.Plant(record)
    except (spice.SimulationError, MeasurementError, plant.PlantError, ValueError) as error:
        print(f"fit failed: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    print(f"plant of {corner.name}: bands {sorted(map(int, record['bands']))}, measured {record['measured_bands']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

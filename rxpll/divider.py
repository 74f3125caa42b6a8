# =============================================================================
# divider.py: divider counting bench, N = 13 to 19
# =============================================================================

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rxpll import buffer, spice

BENCH = spice.ROOT / "benches" / "divider.sp"

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------
# The first output period after the clock starts is not counted, because the
# chain starts from its power-up state.  From some states a 2/3 chain needs up
# to three output periods to fall into its cycle, and a start that slow would
# show here as wrong counts, never hide one.

CODES         = tuple(range(13, 20))
FREQUENCIES   = (2.3e9, 6.7e9)
START         = 1e-9
SETTLE        = 1
INTERVALS     = 2
POWER_CLOCK   = 4e9
POWER_CODE    = 16
SEARCH_CODE   = 19
SEARCH_FACTOR = 1.5
SEARCH_LIMIT  = 20e9
SEARCH_STEPS  = 2


# -----------------------------------------------------------------------------
# Edge counting
# -----------------------------------------------------------------------------

def _trace(time, signal, name):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise ValueError(f"{name}: time and signal must be 1-D and of equal length")
    if time.size < 2:
        raise ValueError(f"{name}: fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError(f"{name}: samples that are not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{name}: time does not increase")
    return time, signal


def rising_edges(time, signal, level, name="signal"):
    """Times at which signal rises through level, linearly interpolated."""
    time, signal = _trace(time, signal, name)
    index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_counts(time, clock, output, level, after=0.0):
    """Clock rising edges between consecutive output rising edges later than after."""
    clock_edges = rising_edges(time, clock, level, "clock")
    if clock_edges.size == 0:
        raise ValueError("clock: no rising edge")
    output_edges = rising_edges(time, output, level, "output")
    output_edges = output_edges[output_edges > after]
    return [int(np.count_nonzero((clock_edges >= start) & (clock_edges < stop)))
            for start, stop in zip(output_edges[:-1], output_edges[1:])]


def wrong_counts(counts, n, intervals):
    """Counts other than n, plus every expected interval that never came."""
    return sum(1 for count in counts if count != n) + max(0, intervals - len(counts))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def bench(frequency, code, stop):
    text = BENCH.read_text()
    line = f".param fclk={frequency:.6g} code={code} tstop={stop:.6g}"
    text, found = re.subn(r"(?m)^\.param fclk=.*$", line, text)
    if found != 1:
        raise spice.SimulationError(f"{BENCH} has no single '.param fclk=' line")
    return text


def count_run(corner, folder, frequency, code, intervals=INTERVALS):
    """The cycle counts of one run, the number of them that are wrong, and the divider power."""
    period = code / frequency
    after = START + SETTLE * period
    stop = after + (intervals + 1) * period + 0.5e-9
    folder = Path(folder)
    values = spice.run(corner, bench(frequency, code, stop), folder, stop=stop)
    if "divider_current" not in values:
        raise spice.SimulationError(f"{folder}: divider_current was not measured")
    time, clock, output = spice.read_table(folder / "divider.dat", 2)
    counts = cycle_counts(time, clock, output, corner.vdd / 2, after)
    return counts, wrong_counts(counts, code, intervals), -values["divider_current"] * corner.vdd


def miscounts(corner, folder, frequencies=FREQUENCIES, workers=2):
    """Wrong counts over N = 13 to 19 at each frequency."""
    folder = Path(folder)
    cases = [(frequency, code) for frequency in frequencies for code in CODES]

    def one(case):
        frequency, code = case
        return count_run(corner, folder / f"f{frequency / 1e9:g}_n{code}", frequency, code)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, cases))
    for (frequency, code), (counts, wrong, _) in zip(cases, results):
        if wrong:
            print(f"# {frequency / 1e9:g} GHz, N = {code}: counts {counts}")
    return sum(wrong for _, wrong, _ in results)


def max_frequency(corner, folder, start, code=SEARCH_CODE):
    """Highest clock that counts right at one code, and whether a miscount bounded it.

    The clock rises by SEARCH_FACTOR until a run miscounts or SEARCH_LIMIT is
    passed, then the last interval is halved SEARCH_STEPS times.
    """
    folder = Path(folder)

    def counts_right(frequency):
        return count_run(corner, folder / f"search_{frequency / 1e9:.4g}", frequency, code)[1] == 0

    good, bad = None, None
    frequency = start
    while frequency <= SEARCH_LIMIT:
        if not counts_right(frequency):
            bad = frequency
            break
        good = frequency
        frequency *= SEARCH_FACTOR
    if good is None or bad is None:
        return good, bad is not None
    for _ in range(SEARCH_STEPS):
        middle = (good + bad) / 2
        if counts_right(middle):
            good = middle
        else:
            bad = middle
    return good, True


# -----------------------------------------------------------------------------
# Counts through a phase buffer
# -----------------------------------------------------------------------------
# The divider runs on ph0 of one phase buffer with the core's loads, driven
# through the ring stage's output resistance by a source with the ring's
# frequency, swing, mean and edge at the slowest or fastest setting. The
# modulus register holds N = 13 until HOLD and then steps through N = 14 to
# 19 and back to 13 on every second rising edge of div_out. The period in
# which a code arrives mixes old and new bits (bit 4 acts at once, bits 0 and
# 1 a period later), so each code is judged on its second period, the first
# whose code is the same as the period before. Only periods that start after
# HOLD are judged, and a run whose buffer self-bias still moves at HOLD fails.
# The runs take a 3 ps step cap. Against 2 ps it judged the same pairs at
# every corner and setting, moved div_out by 1.1 ps at most and took 26% to
# 32% of the time points off. A run that stops with a time step too small
# goes again at 2 ps; before the deck's xtrtol went to 1 that happened 0.4 ns
# into ff's slowest setting. A 4 ps cap stopped at three of the six settings
# and failed the self-bias check at tt's fastest.

BUFFER_BENCH     = spice.ROOT / "benches" / "divider_buffer.sp"
HOLD             = buffer.SETTLE_LIMIT
BUFFER_STEP      = 3e-12
FALLBACK_STEP    = 2e-12
LEVEL_BITS       = 5
PERIODS_PER_CODE = 2
SETTINGS = (
    # band  tune
    (31,    -0.2),      # slowest
    (0,     +0.2),      # fastest
)


def held_code_miscounts(clock_edges, output_edges, codes, expected=CODES):
    """Wrong counts of clock periods per divider period, and each expected code never judged.

    codes holds the modulus read in the middle of each divider period; a
    period is judged when its code is the same as the period before's.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if output_edges.ndim != 1 or len(codes) != max(0, len(output_edges) - 1):
        raise ValueError("one code is needed for each divider period")
    if np.any(np.diff(clock_edges) <= 0) or np.any(np.diff(output_edges) <= 0):
        raise ValueError("edge times do not increase")
    counts = [int(np.count_nonzero((clock_edges >= start) & (clock_edges < stop)))
              for start, stop in zip(output_edges[:-1], output_edges[1:])]
    judged = [(count, code) for count, code, before in zip(counts[1:], codes[1:], codes[:-1]) if code == before]
    wrong = sum(1 for count, code in judged if count != code)
    missing = sum(1 for code in expected if code not in {code for _, code in judged})
    return wrong + missing, judged


def buffer_run_length(hz, hold=HOLD):
    """End of a run at hz that holds the register's first step after hold and two periods of each code.

    The first step comes up to two periods of N = 13 after hold. A period in
    which bit 4 changes counts up to seven clock periods more than its code
    (15 to 16 counts 23 where bits 2 to 4 act at once and bits 0 and 1 a
    period later), so one code's length is added, and 2% to spare.
    """
    return hold + 1.02 * (PERIODS_PER_CODE * (CODES[0] + sum(CODES)) + max(CODES)) / hz


def buffer_judgement(table, level, hz, hold=HOLD):
    """(miscounts, judged (count, code) pairs) from the columns that the bench writes.

    The columns are time, ph0, div_out, mod0 to mod4 and the buffer's two
    self-bias nodes.
    """
    time, ph0, div_out, *rest = table
    bits, bias = rest[:LEVEL_BITS], rest[LEVEL_BITS:]
    if len(bits) != LEVEL_BITS or len(bias) != 2:
        raise ValueError(f"the table needs {3 + LEVEL_BITS + 2} columns")
    settle = max(buffer.settle_time(time, node, 1 / hz, buffer.SETTLE_TOLERANCE) for node in bias)
    if settle > hold:
        raise ValueError(f"the buffer's self-bias moves until {settle * 1e9:.2f} ns, after the hold of "
                         f"{hold * 1e9:.2f} ns")
    clock_edges = rising_edges(time, ph0, level, "ph0")
    output_edges = rising_edges(time, div_out, level, "div_out")
    output_edges = output_edges[output_edges > hold]
    middles = (output_edges[:-1] + output_edges[1:]) / 2
    codes = [sum(int(np.interp(middle, time, bit) > level) << index for index, bit in enumerate(bits))
             for middle in middles]
    return held_code_miscounts(clock_edges, output_edges, codes)


def step_stop(error, step):
    """Whether a run at step ended on ngspice's time step floor and can go again at FALLBACK_STEP."""
    return "Timestep too small" in str(error) and step > FALLBACK_STEP


def buffer_run(corner, folder, params, hz, hold):
    """buffer_judgement of one run of the bench with params.

    The bench stops itself once the judged period of N = 13 has closed, so a
    run may end before tstop only with the register's finish flag set.
    """
    stop = params["tstop"]
    values = spice.run(corner, BUFFER_BENCH.read_text(), folder, params=params)
    if "last_time" not in values or "finished" not in values:
        raise spice.SimulationError(f"{folder}: the bench printed no last_time or finished")
    if values["last_time"] < stop * 0.999 and values["finished"] != 1:
        raise spice.SimulationError(f"{folder}: the transient stopped before {stop:g} s")
    time, *columns = spice.read_table(folder / "waves.txt", 2 + LEVEL_BITS + 2)
    kept = spice.new_times(time)
    return buffer_judgement([time[kept]] + [column[kept] for column in columns], corner.vdd / 2, hz, hold)


def buffer_counts(corner, folder, drive, hold=HOLD, step=BUFFER_STEP):
    """(miscounts, judged (count, code) pairs, step cap) of the divider behind one phase buffer.

    drive is the ring's drive at one setting, as rxpll.buffer.ring_figures
    gives it. A run that stops on the time step floor goes again at
    FALLBACK_STEP, and the cap returned is the one of the run judged.
    """
    for name in ("ring_ghz", "ring_swing_v", "ring_vcm_v", "ring_edge_ps", "source_ohm"):
        value = drive.get(name)
        if not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
            raise ValueError(f"the drive's {name} is not a positive number")
    hz = drive["ring_ghz"] * 1e9
    if drive["ring_edge_ps"] * 1e-12 >= 0.5 / hz:
        raise ValueError("the drive's edge is longer than half a period")
    params = dict(freq=hz, swing=drive["ring_swing_v"], vcm_ring=drive["ring_vcm_v"],
                  edge=drive["ring_edge_ps"] * 1e-12, rsource=drive["source_ohm"], hold=hold,
                  tstop=buffer_run_length(hz, hold))
    folder = Path(folder)
    try:
        return (*buffer_run(corner, folder, dict(params, step=step), hz, hold), step)
    except spice.SimulationError as error:
        if not step_stop(error, step):
            raise
    return (*buffer_run(corner, folder, dict(params, step=FALLBACK_STEP), hz, hold), FALLBACK_STEP)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Divider counts at the slowest and fastest clock")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--folder", default="/tmp/rxpll_divider")
    parser.add_argument("--frequencies", type=float, nargs=2, default=FREQUENCIES)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--no-search", action="store_true")
    args = parser.parse_args(argv)
    try:
        corner = spice.corner(args.corner, args.wire_scale)
        folder = Path(args.folder) / corner.name
        wrong = miscounts(corner, folder, tuple(args.frequencies), args.workers)
        print(f"divider_miscounts = {wrong}")
        _, _, power = count_run(corner, folder / "power", POWER_CLOCK, POWER_CODE)
        print(f"divider_power_uw = {power * 1e6:.1f}")
        if not args.no_search:
            fastest, bounded = max_frequency(corner, folder, max(args.frequencies))
            if fastest is None:
                print(f"# miscounts already at {max(args.frequencies) / 1e9:g} GHz, N = {SEARCH_CODE}")
            else:
                if not bounded:
                    print(f"# no miscount up to the search limit of {SEARCH_LIMIT / 1e9:g} GHz")
                print(f"divider_max_ghz = {fastest / 1e9:.2f}")
    except (spice.SimulationError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

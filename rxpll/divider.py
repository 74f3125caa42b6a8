# =============================================================================
# divider.py: divider counting bench, N = 13 to 19
# =============================================================================

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rxpll import spice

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
# Counts on the ring
# -----------------------------------------------------------------------------
# The divider runs on ph0 of the ring with the core's loads, and the
# modulus register steps through N = 13 to 19 on every second rising edge of
# div_out. The period in which a code arrives mixes old and new bits (bit 4
# acts at once, bits 0 and 1 a period later), so each code is judged on its
# second period, the first whose code is the same as the period before.
# At the slowest setting, the longest run of the blocks bench, the codes
# are counted in two runs side by side, from the register's state 0 (N = 13)
# and state 4 (N = 17), each judging the codes that follow its start.

RING_BENCH = spice.ROOT / "benches" / "divider_ring.sp"
RING_RUNS = (
    # band  tune  first  codes judged
    (31,    -0.2, 0,     (14, 15, 16, 17)),
    (31,    -0.2, 4,     (18, 19, 13)),
    (0,     +0.2, 0,     CODES),
)
RING_START = 3.5e-9
RING_STEP = "2p"
LEVEL_BITS = 5
PERIODS_PER_CODE = 2


def held_code_miscounts(clock_edges, output_edges, codes, expected=CODES):
    """Wrong counts of ring periods per divider period, and each expected code never judged.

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


def ring_run_length(hz, codes=CODES):
    """End of a run that holds the start and two periods of each of codes at hz.

    A period in which bit 4 changes counts up to seven ring periods more
    than its code (15 to 16 counts 23 where bits 2 to 4 act at once and bits
    0 and 1 a period later), so one code's length is added, and 2% for the
    ring's start and a fit that runs fast.
    """
    return RING_START + 1.02 * (PERIODS_PER_CODE * sum(codes) + max(CODES)) / hz


def ring_counts(corner, folder, band, tune, hz, first=0, codes=CODES, step=RING_STEP):
    """(miscounts, judged (count, code) pairs) of the divider on the ring at one setting.

    The register starts in state first (N = 13 + first), and codes are the
    ones that the run must judge.
    """
    stop = ring_run_length(hz, codes)
    params = dict(band=band, tune0=tune, tstop=stop, step=step, counting=1, first=first)

    def read(folder):
        time, ph0, div_out, *bits = spice.read_table(folder / "waves.txt", 2 + LEVEL_BITS)
        level = corner.vdd / 2
        clock_edges = rising_edges(time, ph0, level, "ph0")
        output_edges = rising_edges(time, div_out, level, "div_out")
        middles = (output_edges[:-1] + output_edges[1:]) / 2
        reads = [sum(int(np.interp(middle, time, bit) > level) << index for index, bit in enumerate(bits))
                 for middle in middles]
        return [clock_edges.tolist(), output_edges.tolist(), reads]

    for kick in (0.05, 0.02, 0.08):
        try:
            clock_edges, output_edges, reads = spice.run_kept(
                "divider.ring_counts", corner, RING_BENCH.read_text(), Path(folder), read,
                params=dict(params, kick=kick), stop=stop)
            break
        except spice.SimulationError as error:
            if "op failed" not in str(error) or kick == 0.08:
                raise
    return held_code_miscounts(clock_edges, output_edges, reads, codes)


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

# =============================================================================
# test_spacing.py: phase spacing measurements on known edge trains
# =============================================================================

import argparse
import math
import re

import numpy as np
import pytest

from rxpll import spacing, spice

PERIOD = 250e-12
PS = 1e-12


# -----------------------------------------------------------------------------
# Signals
# -----------------------------------------------------------------------------

def trains(offsets, cycles=6, period=PERIOD, start=0.0):
    """Rising edges of ph0 to ph7, phase k at k T/8 plus its own offset (s)."""
    return [start + np.arange(cycles) * period + k * period / 8 + offsets[k] for k in range(8)]


def expected(offsets):
    """Interval errors that offsets give: ph_k+1 offset less ph_k offset."""
    return np.array([offsets[(k + 1) % 8] - offsets[k] for k in range(8)])


OFFSETS = np.array([0.0, 1.0, -0.5, 0.0, 2.0, 0.0, -1.5, 0.25]) * PS


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def test_rising_edges_of_a_ramp_train():
    time = np.arange(0, 1e-9, 1e-12)
    volts = 0.7 * np.mod(time / PERIOD + 0.1, 1.0)
    edges = spacing.rising_edges(time, volts, 0.35)
    assert edges == pytest.approx(np.arange(4) * PERIOD + 0.4 * PERIOD, abs=1e-15)


@pytest.mark.parametrize("time, volts", [
    (np.arange(5.0), np.array([0, 1, np.nan, 1, 0])),
    (np.array([0, 1, 1, 2, 3.0]), np.zeros(5)),
    (np.arange(5.0), np.zeros(4)),
])
def test_rising_edges_refuse_garbled_records(time, volts):
    with pytest.raises(spacing.SpacingError):
        spacing.rising_edges(time, volts, 0.35)


# -----------------------------------------------------------------------------
# Interval errors
# -----------------------------------------------------------------------------

def test_known_spacing_errors():
    errors, cycles = spacing.interval_errors(trains(OFFSETS), 0.0)
    assert cycles == 5
    assert errors == pytest.approx(expected(OFFSETS), abs=1e-18)
    # ph1 late by 1 ps: its interval from ph0 is long and the next is short
    assert errors[0] == pytest.approx(1 * PS, abs=1e-18)
    assert errors[1] == pytest.approx(-1.5 * PS, abs=1e-18)


def test_errors_sum_to_zero_and_follow_the_period():
    slow = trains(OFFSETS, period=2 * PERIOD)
    errors, _ = spacing.interval_errors(slow, 0.0)
    assert errors.sum() == pytest.approx(0.0, abs=1e-18)
    assert errors == pytest.approx(expected(OFFSETS), abs=1e-18)


def test_even_spacing_reads_zero():
    errors, _ = spacing.interval_errors(trains(np.zeros(8)), 0.0)
    assert np.abs(errors).max() < 1e-18


def test_start_drops_early_cycles():
    drift = trains(OFFSETS, cycles=10)
    drift[3][:4] += 20 * PS
    errors, cycles = spacing.interval_errors(drift, 4 * PERIOD - 1e-15)
    assert cycles == 5
    assert errors == pytest.approx(expected(OFFSETS), abs=1e-18)


def test_swapped_pair_fails():
    swapped = trains(OFFSETS)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(spacing.SpacingError, match="out of order"):
        spacing.interval_errors(swapped, 0.0)


def test_missing_phase_fails():
    with pytest.raises(spacing.SpacingError, match="7 phase records"):
        spacing.interval_errors(trains(OFFSETS)[:7], 0.0)


def test_missing_edge_fails():
    gap = trains(OFFSETS)
    gap[5] = np.delete(gap[5], 2)
    with pytest.raises(spacing.SpacingError, match="ph5 has 0 edges"):
        spacing.interval_errors(gap, 0.0)


def test_doubled_edge_fails():
    double = trains(OFFSETS)
    double[6] = np.sort(np.append(double[6], double[6][1] + 10 * PS))
    with pytest.raises(spacing.SpacingError, match="ph6 has 2 edges"):
        spacing.interval_errors(double, 0.0)


@pytest.mark.parametrize("change", ["nan", "backwards"])
def test_garbled_train_fails(change):
    bad = trains(OFFSETS)
    if change == "nan":
        bad[4][1] = math.nan
    else:
        bad[4] = bad[4][::-1]
    with pytest.raises(spacing.SpacingError, match="ph4"):
        spacing.interval_errors(bad, 0.0)


def test_too_few_cycles_fail():
    with pytest.raises(spacing.SpacingError, match="cycles"):
        spacing.interval_errors(trains(OFFSETS, cycles=3), 0.0)


# -----------------------------------------------------------------------------
# Worst interval
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values, index", [
    ([0.1, -0.3, 0.2, 0, 0, 0, 0, 0], 1),
    ([0, 0, 0, 0, 0, 0.2, -0.3, 0.1], 6),
    ([0.3, 0, 0, 0, 0, 0, 0, -0.1], 0),
    ([-0.1, 0, 0, 0, 0, 0, 0, 0.3], 7),
])
def test_worst_interval_in_both_orders(values, index):
    found, error = spacing.worst_interval(np.array(values) * PS)
    assert found == index
    assert error == pytest.approx(values[index] * PS)


def test_worst_interval_needs_eight():
    with pytest.raises(spacing.SpacingError):
        spacing.worst_interval(np.zeros(7))
    with pytest.raises(spacing.SpacingError):
        spacing.worst_interval(np.array([0, 0, 0, math.nan, 0, 0, 0, 0]))


# -----------------------------------------------------------------------------
# Settled read
# -----------------------------------------------------------------------------
# The rule: each interval is the mean of its errors over the last four ph0
# cycles, and a seed fails when the least-squares line through any interval's
# errors over those cycles changes by more than 0.1 ps from the first to the
# last.

def ramp_trains(offsets, moves, cycles=10, period=PERIOD):
    """Edge trains whose phase k offset grows linearly by moves[k] (s) over every cycle after the first."""
    ramp = np.arange(cycles) / (cycles - 1)
    return [np.arange(cycles) * period + k * period / 8 + offsets[k] + moves[k] * ramp for k in range(8)]


def test_rule_constants():
    assert spacing.READ_CYCLES == 4
    assert spacing.DRIFT_LIMIT == pytest.approx(0.1 * PS)


def test_last_cycles_skip_an_unsettled_start():
    drift = trains(OFFSETS, cycles=10)
    drift[3][:5] += 20 * PS
    times, errors = spacing.last_cycles(drift, 4)
    assert len(errors) == 4
    assert times == pytest.approx(np.arange(5, 9) * PERIOD, abs=1e-18)
    assert errors == pytest.approx(np.tile(expected(OFFSETS), (4, 1)), abs=1e-18)


def test_last_cycles_need_enough_edges():
    with pytest.raises(spacing.SpacingError, match="ph0 has 4 edges"):
        spacing.last_cycles(trains(OFFSETS, cycles=4), 4)
    with pytest.raises(spacing.SpacingError, match="7 phase records"):
        spacing.last_cycles(trains(OFFSETS)[:7], 4)
    gap = trains(OFFSETS, cycles=8)
    gap[2] = np.delete(gap[2], 6)
    with pytest.raises(spacing.SpacingError, match="ph2 has 0 edges"):
        spacing.last_cycles(gap, 4)


def line(settled, moves, cycles=4, period=300e-12):
    """Cycle times and errors that move linearly by moves (s) from the first cycle to the last."""
    times = 1.5e-9 + np.arange(cycles) * period
    return times, settled + np.outer(np.arange(cycles) / (cycles - 1), moves)


MOVES = PS * np.array([0.04, -0.06, 0.0, 0.2, 0.0, -0.2, 0.01, 0.01])


def test_settled_intervals_known_mean_and_drift():
    times, errors = line(expected(OFFSETS), MOVES)
    mean, drift = spacing.settled_intervals(times, errors)
    assert mean == pytest.approx(expected(OFFSETS) + MOVES / 2, abs=1e-18)
    assert drift == pytest.approx(MOVES, abs=1e-18)


def test_settled_intervals_ignore_a_constant_and_see_a_bend():
    times, errors = line(expected(OFFSETS), np.zeros(8), cycles=5)
    _, drift = spacing.settled_intervals(times, errors)
    assert np.abs(drift).max() < 1e-20
    # a settling tail of 0.4, 0.2, 0.1, 0.05 and 0.025 ps on interval 2
    errors[:, 2] += 0.4 * PS * 0.5 ** np.arange(5)
    _, drift = spacing.settled_intervals(times, errors)
    assert drift[2] == pytest.approx(-0.36 * PS, rel=1e-9)
    assert np.abs(np.delete(drift, 2)).max() < 1e-20


@pytest.mark.parametrize("change", ["short", "columns", "nan", "backwards", "times"])
def test_settled_intervals_refuse_bad_input(change):
    times, errors = line(expected(OFFSETS), MOVES)
    if change == "short":
        times, errors = times[:2], errors[:2]
    elif change == "columns":
        errors = errors[:, :7]
    elif change == "nan":
        errors[1, 3] = math.nan
    elif change == "backwards":
        times = times[::-1]
    else:
        times = times[:3]
    with pytest.raises(spacing.SpacingError):
        spacing.settled_intervals(times, errors)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_read_passes_a_small_drift(sign):
    moves = np.zeros(8)
    moves[5] = sign * 0.27 * PS     # 0.09 ps over the last four cycles, which span three of the nine
    errors, drift = spacing.settled(ramp_trains(OFFSETS, moves), 4)
    assert drift[4] == pytest.approx(sign * 0.09 * PS, rel=1e-6)
    assert drift[5] == pytest.approx(-sign * 0.09 * PS, rel=1e-6)
    # the last four cycles hold ph5 at 5/9 to 8/9 of its ramp
    assert errors[4] == pytest.approx(expected(OFFSETS)[4] + sign * 0.27 * PS * 6.5 / 9, rel=1e-6)
    assert errors[0] == pytest.approx(expected(OFFSETS)[0], abs=1e-18)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_read_fails_a_drift_over_the_limit(sign):
    moves = np.zeros(8)
    moves[2], moves[3] = sign * 0.33 * PS, sign * 0.165 * PS     # ph1 to ph2 moves 0.11 ps, the others 0.055
    with pytest.raises(spacing.SpacingError, match=re.escape(f"ph1 to ph2 moves by {sign * 0.11:+.3f} ps")):
        spacing.settled(ramp_trains(OFFSETS, moves), 4)


@pytest.mark.parametrize("first, second, named", [
    (0.36, 0.45, "ph5 to ph6 moves by -0.150"),
    (0.45, 0.36, "ph1 to ph2 moves by +0.150"),
])
def test_settled_read_names_the_larger_drift_in_both_orders(first, second, named):
    moves = np.zeros(8)
    moves[2], moves[3] = first * PS, first * PS / 2
    moves[6], moves[7] = -second * PS, -second * PS / 2
    with pytest.raises(spacing.SpacingError, match=re.escape(named)):
        spacing.settled(ramp_trains(OFFSETS, moves), 4)


def test_settled_read_fails_a_garbled_run():
    bad = ramp_trains(OFFSETS, np.zeros(8))
    bad[6][-2] = math.nan
    with pytest.raises(spacing.SpacingError, match="ph6"):
        spacing.settled(bad, 4)


class FakeRun:
    def __init__(self, trains, hz=4e9):
        self.trains, self.hz = trains, hz


DRIFTING = np.array([0, 0, 0, 0.6 * PS, 0, 0, 0, 0])
SETTING = spacing.Setting(4.75e9, 19, 5, 0.0, 4.75e9, spacing.State(5))


def seed_job_runs(monkeypatch, tmp_path, train_for_call):
    """(record, stop times) of one seed job whose n-th run gives train_for_call(n)."""
    lengths = []

    def fake_run(corner, folder, band, tune, n, stop, **kwargs):
        lengths.append(stop)
        return FakeRun(train_for_call(len(lengths)))

    monkeypatch.setattr(spacing, "run", fake_run)
    record = spacing.seed_job((spice.corner("tt"), tmp_path, SETTING, 3, (), 1.5e-12, None))
    return record, lengths


def test_seed_job_keeps_a_drifting_seed_as_failed(monkeypatch, tmp_path):
    record, lengths = seed_job_runs(monkeypatch, tmp_path, lambda call: ramp_trains(OFFSETS, DRIFTING))
    assert isinstance(record, str) and record.startswith("Unsettled") and "moves by" in record
    assert lengths == [pytest.approx(3.5e-9 + 5 / 4.75e9), pytest.approx(5e-9 + 5 / 4.75e9)]


def test_seed_job_runs_a_drifting_seed_again_for_longer(monkeypatch, tmp_path):
    record, lengths = seed_job_runs(monkeypatch, tmp_path, lambda call: (
        ramp_trains(OFFSETS, DRIFTING) if call == 1 else trains(OFFSETS, cycles=10)))
    assert record["errors"] == pytest.approx(expected(OFFSETS), abs=1e-18)
    assert record["settle"] == spacing.SEED_SETTLE
    assert len(lengths) == 2 and lengths[1] > lengths[0]


def test_seed_job_does_not_rerun_a_failed_simulation(monkeypatch, tmp_path):
    calls = []

    def fake_run(*args, **kwargs):
        calls.append(args)
        raise spice.SimulationError("timestep too small")

    monkeypatch.setattr(spacing, "run", fake_run)
    record = spacing.seed_job((spice.corner("tt"), tmp_path, SETTING, 3, (), 1.5e-12, None))
    assert record == "SimulationError: timestep too small"
    assert len(calls) == 1


@pytest.mark.parametrize("scales, settle", [
    ({"res_scale": 1.0, "cap_scale": 1.0}, 3.5e-9),
    ({"res_scale": 1.15, "cap_scale": 1.15}, 3.5e-9 * 1.3225),
    ({"res_scale": 0.85, "cap_scale": 0.85}, 3.5e-9),
    ({}, 3.5e-9),
])
def test_seed_job_reads_a_settled_seed(monkeypatch, tmp_path, scales, settle):
    lengths = []

    def fake_run(corner, folder, band, tune, n, stop, **kwargs):
        lengths.append(stop)
        return FakeRun(trains(OFFSETS, cycles=10))

    monkeypatch.setattr(spacing, "run", fake_run)
    corner = spice.Corner("x", "tt", 0.7, 25, dict(scales))
    setting = spacing.Setting(3.25e9, 13, 5, 0.15, 3.25e9, spacing.State(5))
    record = spacing.seed_job((corner, tmp_path, setting, 3, (), 1.5e-12, None))
    assert record["errors"] == pytest.approx(expected(OFFSETS), abs=1e-18)
    assert np.abs(record["drift"]).max() < 1e-20
    assert (spacing.FIRST_SETTLE, spacing.SEED_SETTLE) == (pytest.approx(3.5e-9), pytest.approx(5e-9))
    assert lengths == [pytest.approx(settle + 5 / 3.25e9)]
    assert record["settle"] == spacing.FIRST_SETTLE


# -----------------------------------------------------------------------------
# Tune extreme
# -----------------------------------------------------------------------------

def extreme_log(fast_p, fast_n, slow_p, slow_n):
    return (f"Circuit: spacing_extreme\nextreme +0.1500 {fast_p:.6e} {fast_n:.6e}\n"
            f"some other line\nextreme -0.1500 {slow_p:.6e} {slow_n:.6e}\n")


def test_parse_extremes():
    currents = spacing.parse_extremes(extreme_log(61e-6, 9e-6, 10e-6, 60e-6))
    assert currents[0.15] == pytest.approx((61e-6, 9e-6))
    assert currents[-0.15] == pytest.approx((10e-6, 60e-6))


@pytest.mark.parametrize("log", [
    "extreme +0.1500 6.1e-05 9e-06\n",
    "extreme +0.1500 6.1e-05 9e-06\nextreme -0.1500 1e-05 nan\n",
    "extreme +0.1500 6.1e-05 9e-06\nextreme -0.1500 1e-05\n",
    "extreme +0.1500 6.1e-05 9e-06\nextreme -0.1500 1e-05 six\n",
    "",
])
def test_parse_extremes_refuse_garbled_logs(log):
    with pytest.raises(spacing.SpacingError):
        spacing.parse_extremes(log)


@pytest.mark.parametrize("fast_p, slow_n, tune", [
    (61e-6, 60e-6, 0.15),
    (60e-6, 61e-6, -0.15),
])
def test_larger_tail_in_both_orders(fast_p, slow_n, tune):
    currents = spacing.parse_extremes(extreme_log(fast_p, 9e-6, 10e-6, slow_n))
    assert spacing.larger_tail(currents) == (tune, pytest.approx(fast_p), pytest.approx(slow_n))


def test_larger_tail_refuses_a_wrong_sign():
    with pytest.raises(spacing.SpacingError, match="itune_p"):
        spacing.larger_tail({0.15: (9e-6, 61e-6), -0.15: (10e-6, 60e-6)})
    with pytest.raises(spacing.SpacingError, match="itune_n"):
        spacing.larger_tail({0.15: (61e-6, 9e-6), -0.15: (60e-6, 10e-6)})


def test_extreme_deck_sets_both_extremes():
    deck = spacing.extreme_deck(0.7)
    assert "alter vctrl_p = 0.425000" in deck and "alter vctrl_n = 0.275000" in deck
    assert "alter vctrl_p = 0.275000" in deck and "alter vctrl_n = 0.425000" in deck
    assert deck.count("\nop\n") == 2


@pytest.mark.parametrize("tried, band", [
    ({10: 3.20e9, 11: 3.27e9}, 11),
    ({11: 3.27e9, 10: 3.20e9}, 11),
    ({10: 3.30e9, 11: 3.22e9}, 11),
    ({10: 3.28e9, 11: 3.17e9}, 10),
])
def test_nearest_of_in_both_orders(tried, band):
    assert spacing.nearest_of(tried, 3.25e9) == band


def test_nearest_of_refuses_bad_input():
    with pytest.raises(spacing.SpacingError):
        spacing.nearest_of({}, 3.25e9)
    with pytest.raises(spacing.SpacingError, match="band 4"):
        spacing.nearest_of({3: 3.2e9, 4: math.nan}, 3.25e9)


def walk(monkeypatch, base, step):
    """Fake tuning runs whose period is base + band x step (s); returns the bands run."""
    bands = []

    def fake_run(corner, folder, band, tune, n, stop, **kwargs):
        bands.append(band)
        result = FakeRun([], 1 / (base + band * step))
        result.state = spacing.State(band)
        return result

    monkeypatch.setattr(spacing, "run", fake_run)
    return bands


def test_extreme_walk_finds_the_nearest_band(monkeypatch, tmp_path):
    # 7.7 ps a band; band 12 runs at 3.2637 GHz and band 13 at 3.1837 GHz
    ends = {0: 1 / 215e-12, 31: 1 / (215e-12 + 31 * 7.7e-12)}
    bands = walk(monkeypatch, 214e-12, 7.7e-12)
    start = spacing.Setting(3.25e9, 13, 16, 0.0, 3.25e9, spacing.State(16))
    setting = spacing.extreme_setting(None, tmp_path, ends, start, 0.15, log=lambda line: None)
    assert setting.band == 12 and setting.tune == 0.15
    assert setting.hz == pytest.approx(1 / (214e-12 + 12 * 7.7e-12))
    assert bands[0] == 16 and 13 in bands and 12 in bands


def test_extreme_walk_fails_far_from_the_target(monkeypatch, tmp_path):
    # 20 ps a band, 3.25 GHz halfway between bands 12 and 13, each over 3% off
    ends = {0: 1 / 60e-12, 31: 1 / (60e-12 + 31 * 20e-12)}
    walk(monkeypatch, 1 / 3.25e9 - 12.5 * 20e-12, 20e-12)
    start = spacing.Setting(3.25e9, 13, 12, 0.0, 3.25e9, spacing.State(12))
    with pytest.raises(spacing.SpacingError, match="within 2%"):
        spacing.extreme_setting(None, tmp_path, ends, start, -0.15, log=lambda line: None)


# -----------------------------------------------------------------------------
# Seeds
# -----------------------------------------------------------------------------

def record(worst, hz=4.75e9, index=3, drift=0.0, settle=spacing.FIRST_SETTLE):
    errors = np.zeros(8)
    errors[index] = worst * PS
    errors[(index + 1) % 8] = -worst * PS / 2
    return {"errors": errors, "drift": np.full(8, drift * PS), "hz": hz, "settle": settle}


def test_summary_picks_worst_seed_and_point():
    results = {("3g25", 1): record(1.0), ("3g25", 2): record(-2.0, index=6), ("3g25", 3): record(0.5),
               ("4g75", 1): record(1.5), ("4g75", 2): record(0.2), ("4g75", 3): record(-1.2)}
    figures = spacing.summary(results, (1, 2, 3), ("3g25", "4g75"))
    assert figures["failed_seeds"] == []
    assert figures["worst"] == (pytest.approx(2.0 * PS), "3g25", 2, 6)
    assert figures["points"]["3g25"]["median"] == pytest.approx(1.0 * PS)
    assert figures["points"]["4g75"]["seed"] == 1


@pytest.mark.parametrize("extreme, worst", [(2.5, "3g25_extreme"), (1.5, "3g25")])
def test_summary_covers_the_extreme_point_in_both_orders(extreme, worst):
    results = {("3g25", 1): record(-2.0, index=6), ("3g25", 2): record(1.0), ("4g75", 1): record(0.3),
               ("4g75", 2): record(0.1), ("3g25_extreme", 1): record(0.2), ("3g25_extreme", 2): record(extreme)}
    figures = spacing.summary(results, (1, 2), ("3g25", "4g75", "3g25_extreme"))
    assert figures["worst"][:2] == (pytest.approx(max(extreme, 2.0) * PS), worst)


def test_summary_sigma_and_drift():
    pattern = np.array([1, -1, 1, -1, 1, -1, 1, -1]) * 0.6 * PS
    first, full = spacing.FIRST_SETTLE, spacing.SEED_SETTLE
    results = {("3g25", 1): {"errors": pattern, "drift": np.full(8, 0.02 * PS), "hz": 3.25e9, "settle": first},
               ("3g25", 2): {"errors": -pattern, "drift": np.full(8, -0.07 * PS), "hz": 3.26e9, "settle": full},
               ("3g25", 3): {"errors": pattern, "drift": np.full(8, 0.05 * PS), "hz": 3.24e9, "settle": first}}
    row = spacing.summary(results, (1, 2, 3), ("3g25",))["points"]["3g25"]
    assert row["sigma"] == pytest.approx(0.6 * PS * math.sqrt(24 / 23))
    assert row["drift"] == pytest.approx(0.07 * PS)
    assert (row["hz_low"], row["hz_high"]) == (3.24e9, 3.26e9)
    assert row["rerun"] == 1


def test_failed_seed_stays_in():
    results = {("3g25", 1): record(0.5), ("3g25", 2): "SimulationError: timestep too small",
               ("4g75", 1): record(0.4)}
    figures = spacing.summary(results, (1, 2), ("3g25", "4g75"))
    assert figures["failed_seeds"] == [2]
    assert figures["worst"][2] == 1


SCALES = {"3g25": 1.0, "4g75": 0.8, "3g25_extreme": 1.2}


def fake_bench(monkeypatch, failing):
    def prepare(args):
        rows = []
        for point in args[3]:
            setting = spacing.Setting(point.target, point.n, 5, 0.15 if point.extreme else 0.0, point.target,
                                      spacing.State(5))
            values = {"dummy": np.zeros(8), "divider": np.zeros(8), "drift": 0.0}
            if point.extreme:
                values.update(itune_p=61e-6, itune_n=60e-6)
            rows.append((point, setting, values))
        return rows, []

    monkeypatch.setattr(spacing, "end_band", lambda args: 5e9)
    monkeypatch.setattr(spacing, "prepare", prepare)

    def seed_job(args):
        point, seed = args[1].parent.name, args[3]
        if (point, seed) in failing:
            return "SimulationError: no convergence"
        return record(0.5 * seed * SCALES[point], hz=args[2].target)

    monkeypatch.setattr(spacing, "seed_job", seed_job)


def test_bench_fails_on_a_failed_seed(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, failing={("3g25_extreme", 2)})
    code = spacing.main(["--corner", "tt", "--workers", "1", "--seeds", "1-3", "--folder", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 1
    assert "failed_seeds = 1" in out
    assert "spacing_error_ps" not in out
    assert "seed 2 at 3g25_extreme failed" in out
    table = (tmp_path / "tt" / "seeds.csv").read_text()
    assert "3g25_extreme,3.2500e+09,2,,,,,,,,,,,,SimulationError: no convergence" in table
    assert table.splitlines()[0].endswith(",drift_ps,settle_ns,failure")
    assert ",3.5,\n" in table


def test_bench_passes_every_seed_over_three_points(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, failing=set())
    code = spacing.main(["--corner", "tt", "--workers", "1", "--seeds", "1-3", "--folder", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 0
    assert "failed_seeds = 0" in out
    assert "worst_3g25_ps = 1.500" in out
    assert "worst_4g75_ps = 1.200" in out
    assert "worst_3g25_extreme_ps = 1.800" in out
    assert "spacing_error_ps = 1.800" in out
    for name in ("3g25", "4g75", "3g25_extreme"):
        assert f"sigma_{name}_ps = " in out
        assert f"rerun_{name} = 0" in out
    assert "tune_3g25_extreme_v = 0.1500" in out
    assert "itune_p_3g25_extreme_ua = 61.000" in out and "itune_n_3g25_extreme_ua = 60.000" in out


def test_bench_runs_one_point(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, failing=set())
    code = spacing.main(["--corner", "tt", "--workers", "1", "--seeds", "1-3", "--point", "4g75",
                         "--folder", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 0
    assert "spacing_error_ps = 1.200" in out
    assert "3g25" not in out


def test_seed_list():
    assert spacing.seed_list("1-3,7") == (1, 2, 3, 7)
    with pytest.raises(Exception):
        spacing.seed_list("3,3")


# -----------------------------------------------------------------------------
# Deck and state
# -----------------------------------------------------------------------------

def test_restorable_nodes():
    assert spacing.restorable("v(xbuf2.a_p)", True)
    assert spacing.restorable("v(p5)", False)
    assert spacing.restorable("v(xring.xstage0.tail)", False)
    assert spacing.restorable("v(xring.xstage0.band3_p)", True)
    assert not spacing.restorable("v(xring.xstage0.band3_p)", False)
    assert not spacing.restorable("v(itune_p)", True)
    assert not spacing.restorable("v(xtune.x1)", True)
    assert not spacing.restorable("v(xdiv.f0)", True)
    assert not spacing.restorable("v(n.xbias.nc_follow#t)", True)
    assert not spacing.restorable("i(vdd)", True)


def test_bench_text_loads_and_start():
    dummy = spacing.bench_text("dummy")
    assert spacing.DUMMY_LINE in dummy and " divider\n" not in dummy
    state = spacing.State(5, {"v(p0)": 0.5, "v(xdummy0.ck)": 0.1, "v(itune_p)": 0.3})
    divider = spacing.bench_text("divider", state, 5, keep_state=True)
    assert spacing.KICK_LINE not in divider
    assert ".ic v(p0)=5.000000000e-01" in divider
    assert "xdummy0" not in divider and "itune_p)=" not in divider
    assert "write state.raw" in divider and spacing.SAVE_LINE not in divider
    assert spacing.SAVE_LINE in dummy and "write state.raw" not in dummy
    with pytest.raises(ValueError):
        spacing.bench_text("none")


def test_reference_area_option():
    assert spacing.reference_area("4x20n") == pytest.approx(80e-9)
    assert spacing.reference_area("4x40n") == pytest.approx(160e-9)
    for text in ("4", "x20n", "4x20q", "fourx20n"):
        with pytest.raises(argparse.ArgumentTypeError):
            spacing.reference_area(text)


def test_diode_units_scale_the_per_unit_current():
    netlist = ("Nbias_fast  itune_p  itune_p  vss  vss  nmos_lvt  nfin=4  l=160n  m=16  $ diode\n"
               "Nbias_slow  itune_n  itune_n  vss  vss  nmos_lvt  nfin=4\n+ l=160n  m=16\n")
    assert spacing.diode_units(netlist) == 16
    for bad in (netlist.replace("m=16  $", "m=8  $"), netlist.split("\n")[0], netlist + netlist):
        with pytest.raises(spacing.SpacingError):
            spacing.diode_units(bad)


def test_diode_units_of_the_ring():
    assert spacing.diode_units(spacing.spice.CIRCUITS.joinpath("ring.sp").read_text()) >= 1


def test_extreme_walk_out_of_reach_at_the_slow_end(monkeypatch, tmp_path):
    # every band runs above 3.25 GHz: band 31 at 3.45 GHz
    ends = {0: 1 / 150e-12, 31: 1 / (150e-12 + 31 * 4.5e-12)}
    walk(monkeypatch, 150e-12, 4.5e-12)
    start = spacing.Setting(3.25e9, 13, 30, 0.0, 3.3e9, spacing.State(30))
    with pytest.raises(spacing.OutOfReach, match="band 31"):
        spacing.extreme_setting(None, tmp_path, ends, start, 0.15, log=lambda line: None)


def test_extreme_walk_between_bands_is_not_out_of_reach(monkeypatch, tmp_path):
    ends = {0: 1 / 60e-12, 31: 1 / (60e-12 + 31 * 20e-12)}
    walk(monkeypatch, 1 / 3.25e9 - 12.5 * 20e-12, 20e-12)
    start = spacing.Setting(3.25e9, 13, 12, 0.0, 3.25e9, spacing.State(12))
    with pytest.raises(spacing.SpacingError) as caught:
        spacing.extreme_setting(None, tmp_path, ends, start, 0.15, log=lambda line: None)
    assert not isinstance(caught.value, spacing.OutOfReach)


@pytest.mark.parametrize("preferred", [0.15, -0.15])
def test_prepare_takes_the_other_extreme_when_out_of_reach(monkeypatch, tmp_path, preferred):
    # The preferred extreme leaves every band above 3.25 GHz (+0.15 V) or below it
    # (-0.15 V); the other extreme reaches band 20 within 1%.
    def fake_run(corner, folder, band, tune, n, stop, **kwargs):
        step = 4.5e-12
        base = 1 / 3.25e9 - 20 * step
        shift = 0.0 if tune != preferred else (-80e-12 if preferred > 0 else 200e-12)
        result = FakeRun([], 1 / (base + shift + band * step))
        result.state = spacing.State(band)
        return result

    mid = spacing.Setting(3.25e9, 13, 20, 0.0, 3.25e9, spacing.State(20))
    monkeypatch.setattr(spacing, "run", fake_run)
    monkeypatch.setattr(spacing, "tune_setting", lambda *args, **kwargs: mid)
    monkeypatch.setattr(spacing, "tune_extreme", lambda corner, folder: (preferred, 61e-6, 60e-6))
    monkeypatch.setattr(spacing, "nominals", lambda corner, folder, setting: {"drift": 0.0})
    ends = {0: 1 / (1 / 3.25e9 - 20 * 4.5e-12), 31: 1 / (1 / 3.25e9 + 11 * 4.5e-12)}
    points = [point for point in spacing.POINTS if point.target == 3.25e9]
    prepared, lines = spacing.prepare((None, tmp_path, ends, points))
    extreme = [setting for point, setting, _ in prepared if point.extreme][0]
    assert extreme.tune == -preferred and extreme.band == 20
    assert any("the other extreme is taken" in line for line in lines)

# =============================================================================
# test_spacing.py: phase spacing measurements on known edge trains
# =============================================================================

import math

import numpy as np
import pytest

from rxpll import spacing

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
# Settling fit
# -----------------------------------------------------------------------------

def settling(settled, start, tau, cycles=8, period=300e-12):
    times = 0.3e-9 + np.arange(cycles) * period
    return times, settled + np.outer(np.exp(-times / tau), start)


def test_settled_errors_extrapolate_one_exponential():
    times, errors = settling(expected(OFFSETS), 0.4 * PS * np.array([1, -1, 0, 2, 0, -2, 1, -1]), 1.25e-9)
    settled, residual = spacing.settled_errors(times, errors, 1.25e-9)
    assert settled == pytest.approx(expected(OFFSETS), abs=1e-17)
    assert residual < 1e-18
    # a plain mean would read the settling as error
    assert np.abs(errors.mean(axis=0) - expected(OFFSETS)).max() > 0.1 * PS


def test_wrong_time_constant_leaves_a_residual():
    times, errors = settling(expected(OFFSETS), 2 * PS * np.ones(8), 1.25e-9)
    _, residual = spacing.settled_errors(times, errors, 4e-9)
    assert residual > 1e-15


@pytest.mark.parametrize("tau", [0.8e-9, 1.25e-9, 2.0e-9])
def test_time_constant_found(tau):
    times, errors = settling(expected(OFFSETS), PS * np.array([1, -1, 0, 2, 0, -2, 1, -1]), tau, cycles=20)
    assert spacing.time_constant(times, errors) == pytest.approx(tau, rel=0.01)


def test_settled_errors_refuse_bad_input():
    times, errors = settling(expected(OFFSETS), np.zeros(8), 1e-9)
    with pytest.raises(spacing.SpacingError):
        spacing.settled_errors(times[:2], errors[:2], 1e-9)
    with pytest.raises(spacing.SpacingError):
        spacing.settled_errors(times, errors[:, :7], 1e-9)
    with pytest.raises(spacing.SpacingError):
        spacing.settled_errors(times, errors, 0.0)


# -----------------------------------------------------------------------------
# Seeds
# -----------------------------------------------------------------------------

def record(worst, hz=4.75e9, index=3):
    errors = np.zeros(8)
    errors[index] = worst * PS
    errors[(index + 1) % 8] = -worst * PS / 2
    return {"errors": errors, "hz": hz, "residual": 0.0}


def test_summary_picks_worst_seed_and_target():
    results = {(3.25e9, 1): record(1.0), (3.25e9, 2): record(-2.0, index=6), (3.25e9, 3): record(0.5),
               (4.75e9, 1): record(1.5), (4.75e9, 2): record(0.2), (4.75e9, 3): record(-1.2)}
    figures = spacing.summary(results, (1, 2, 3), (3.25e9, 4.75e9))
    assert figures["failed_seeds"] == []
    assert figures["worst"] == (pytest.approx(2.0 * PS), 3.25e9, 2, 6)
    assert figures["targets"][3.25e9]["median"] == pytest.approx(1.0 * PS)
    assert figures["targets"][4.75e9]["seed"] == 1


def test_summary_in_the_other_order():
    results = {(3.25e9, 1): record(-2.0, index=6), (3.25e9, 2): record(1.0), (4.75e9, 1): record(2.5),
               (4.75e9, 2): record(0.1)}
    figures = spacing.summary(results, (1, 2), (3.25e9, 4.75e9))
    assert figures["worst"] == (pytest.approx(2.5 * PS), 4.75e9, 1, 3)


def test_failed_seed_stays_in():
    results = {(3.25e9, 1): record(0.5), (3.25e9, 2): "SimulationError: timestep too small",
               (4.75e9, 1): record(0.4)}
    figures = spacing.summary(results, (1, 2), (3.25e9, 4.75e9))
    assert figures["failed_seeds"] == [2]
    assert figures["worst"][2] == 1


def fake_bench(monkeypatch, failing):
    setting = spacing.Setting(4.75e9, 19, 5, 0.0, 4.75e9, 1.25e-9, spacing.State(5))
    nominal = {"dummy": np.zeros(8), "divider": np.zeros(8), "residual": 0.0}
    monkeypatch.setattr(spacing, "end_band", lambda args: 5e9)
    monkeypatch.setattr(spacing, "prepare", lambda args: (setting, nominal, []))

    def seed_job(args):
        seed = args[3]
        return "SimulationError: no convergence" if seed in failing else record(0.5 * seed)

    monkeypatch.setattr(spacing, "seed_job", seed_job)


def test_bench_fails_on_a_failed_seed(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, failing={2})
    code = spacing.main(["--corner", "tt", "--workers", "1", "--seeds", "1-3", "--target", "4.75",
                         "--folder", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 1
    assert "failed_seeds = 1" in out
    assert "spacing_error_ps" not in out
    assert "seed 2 at 4.75 GHz failed" in out


def test_bench_passes_every_seed(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, failing=set())
    code = spacing.main(["--corner", "tt", "--workers", "1", "--seeds", "1-3", "--target", "4.75",
                         "--folder", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 0
    assert "failed_seeds = 0" in out
    assert "spacing_error_ps = 1.500" in out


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
    assert "write state.raw" in divider
    with pytest.raises(ValueError):
        spacing.bench_text("none")

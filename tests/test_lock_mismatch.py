# =============================================================================
# test_lock_mismatch.py: static phase with PFD and pump mismatch seeds
# =============================================================================

import argparse

import numpy as np
import pytest

from rxpll import lock, pump, spice

PS = 1e-12


# -----------------------------------------------------------------------------
# Worst shift and the own figure
# -----------------------------------------------------------------------------

def test_worst_shift_picks_the_largest_of_unequal_shifts_either_order():
    assert lock.worst_shift(1 * PS, {1: 3 * PS, 2: -6 * PS, 3: 2 * PS}) == (pytest.approx(7 * PS), 2)
    assert lock.worst_shift(1 * PS, {1: -6 * PS, 2: 3 * PS, 3: 2 * PS}) == (pytest.approx(7 * PS), 1)


def test_worst_shift_takes_a_shift_below_the_nominal_by_its_magnitude():
    # a signed maximum would pick seed 2 (+4 ps)
    assert lock.worst_shift(2 * PS, {1: -3 * PS, 2: 6 * PS}) == (pytest.approx(5 * PS), 1)
    assert lock.worst_shift(2 * PS, {1: -1 * PS, 2: 0.5 * PS}) == (pytest.approx(3 * PS), 1)


def test_worst_shift_fails_without_offsets_or_nominal():
    with pytest.raises(ValueError):
        lock.worst_shift(1 * PS, {})
    with pytest.raises(ValueError):
        lock.worst_shift(None, {1: 2 * PS})
    with pytest.raises(ValueError):
        lock.worst_shift(float("nan"), {1: 2 * PS})


def test_static_mismatch_adds_the_worst_shift_to_the_static_phase():
    offsets = {1: 4 * PS, 2: -1 * PS, 3: 2 * PS}
    values = lock.static_mismatch(1.5, 2 * PS, offsets, seeds=(1, 2, 3))
    assert values["static_mismatch_shift_ps"] == pytest.approx(3.0)
    assert values["static_mismatch_seed"] == 2
    assert values["static_mismatch_sigma_ps"] == pytest.approx(2.5166, rel=1e-4)
    assert values["static_mismatch_failed_seeds"] == 0
    assert values["static_phase_mismatch_ps"] == pytest.approx(4.5)


def test_static_mismatch_counts_a_negative_static_phase_by_its_magnitude():
    values = lock.static_mismatch(-1.5, 2 * PS, {1: 4 * PS, 2: 1 * PS}, seeds=(1, 2))
    assert values["static_phase_mismatch_ps"] == pytest.approx(3.5)


@pytest.mark.parametrize("failed", [None, float("nan")])
def test_a_failed_seed_fails_the_figure(failed):
    offsets = {1: 4 * PS, 2: failed, 3: 2 * PS}
    assert lock.failed_seeds(offsets, (1, 2, 3)) == [2]
    with pytest.raises(ValueError):
        lock.static_mismatch(1.0, 2 * PS, offsets, seeds=(1, 2, 3))


def test_a_missing_seed_fails_the_figure():
    offsets = {1: 4 * PS, 3: 2 * PS}
    assert lock.failed_seeds(offsets, (1, 2, 3)) == [2]
    with pytest.raises(ValueError):
        lock.static_mismatch(1.0, 2 * PS, offsets, seeds=(1, 2, 3))


def test_a_static_phase_that_is_not_a_number_fails():
    with pytest.raises(ValueError):
        lock.static_mismatch(float("nan"), 2 * PS, {1: 4 * PS}, seeds=(1,))


# -----------------------------------------------------------------------------
# Short schedule
# -----------------------------------------------------------------------------

def test_short_schedules_straddle_the_centre():
    assert lock.mismatch_schedule(3 * PS) == pytest.approx((-17 * PS, 23 * PS))
    assert lock.mismatch_schedule(-3 * PS, lock.MISMATCH_FINE) == pytest.approx((-6 * PS, 0.0))


def linear(offsets, root, gain=30e-6):
    return gain * (np.asarray(offsets) - root)


@pytest.mark.parametrize("root", [9 * PS, -8.3 * PS, 41 * PS])
def test_next_centre_finds_a_root_outside_the_schedule(root):
    offsets = [-5 * PS, 0.0, 5 * PS]
    assert lock.next_centre(offsets, linear(offsets, root)) == pytest.approx(root, abs=0.05 * PS)
    assert lock.next_centre(offsets[::-1], linear(offsets[::-1], root)) == pytest.approx(root, abs=0.05 * PS)


def test_next_centre_uses_the_end_nearest_the_root():
    offsets = [-5 * PS, 0.0, 5 * PS]
    charges = np.array([-4e-16, -2e-16, -1e-16])
    # through (0, -2e-16) and (5 ps, -1e-16)
    assert lock.next_centre(offsets, charges) == pytest.approx(10 * PS)


@pytest.mark.parametrize("charges", [[-1e-16, 1e-16, 2e-16], [3e-16, 2e-16, 1e-16], [1e-16, float("nan"), 2e-16],
                                     [1e-16, 2e-16]])
def test_next_centre_garbled_fails(charges):
    with pytest.raises(pump.MeasurementError):
        lock.next_centre([-5 * PS, 0.0, 5 * PS], charges)


def fake_cycles(roots):
    """A pfd_cycles stand-in whose charge is linear in the offset with a root for each call in turn."""
    calls = []

    def cycles(corner, folder, tune, step=None, offsets=None, transform=None, period=None, reset=True, first=None):
        calls.append((offsets, transform, (period, reset, first)))
        root = roots[min(len(calls), len(roots)) - 1]
        measured = np.array(offsets[1:] if reset else offsets)
        rows = np.column_stack([np.zeros_like(measured), np.zeros_like(measured), linear(measured, root)])
        return measured, rows, 1e-4

    return calls, cycles


def test_seed_offset_runs_the_short_paced_schedule(monkeypatch, tmp_path):
    calls, cycles = fake_cycles([9.3 * PS])
    monkeypatch.setattr(lock.pump, "pfd_cycles", cycles)
    assert lock.seed_offset(None, 0.01, 3, tmp_path, 8 * PS, lock.MISMATCH_FINE) == pytest.approx(9.3 * PS)
    assert len(calls) == 1 and calls[0][0] == pytest.approx((5 * PS, 11 * PS))
    assert calls[0][2] == (lock.MISMATCH_PERIOD, False, lock.MISMATCH_FIRST)
    assert lock.MISMATCH_PERIOD < lock.pump.PERIOD


def test_seed_offset_runs_again_around_a_root_outside_the_schedule(monkeypatch, tmp_path):
    calls, cycles = fake_cycles([27.2 * PS])
    monkeypatch.setattr(lock.pump, "pfd_cycles", cycles)
    assert lock.seed_offset(None, 0.01, 4, tmp_path) == pytest.approx(27.2 * PS)
    assert len(calls) == 2 and calls[1][0] == pytest.approx(lock.mismatch_schedule(27.2 * PS))
    assert all(transform is not None for _, transform, _ in calls)


def test_seed_offset_nominal_has_no_draws(monkeypatch, tmp_path):
    calls, cycles = fake_cycles([1.8 * PS])
    monkeypatch.setattr(lock.pump, "pfd_cycles", cycles)
    assert lock.seed_offset(None, 0.01, None, tmp_path) == pytest.approx(1.8 * PS)
    assert len(calls) == 1 and calls[0][1] is None


def test_seed_offset_fails_when_no_schedule_brackets_the_root(monkeypatch, tmp_path):
    # a charge that keeps its sign wherever the schedule goes
    def cycles(corner, folder, tune, step=None, offsets=None, transform=None, period=None, reset=True, first=None):
        measured = np.array(offsets)
        rows = np.column_stack([np.zeros_like(measured), np.zeros_like(measured), 1e-16 + 1e-6 * measured ** 2])
        return measured, rows, 1e-4

    monkeypatch.setattr(lock.pump, "pfd_cycles", cycles)
    with pytest.raises(pump.MeasurementError):
        lock.seed_offset(None, 0.01, 4, tmp_path)


def test_draws_reach_the_deck(tmp_path, monkeypatch):
    seen = []

    def run(corner, body, folder, stop=None, transform=None):
        seen.append(transform("title\n.subckt cell a b\nNn1 a b 0 0 nmos_lvt nfin=2 l=20n\n.ends\nx1 a b cell\n"))
        raise spice.SimulationError("stop here")

    monkeypatch.setattr(lock.pump.spice, "run", run)
    with pytest.raises(spice.SimulationError):
        lock.seed_offset(None, 0.01, 3, tmp_path)
    assert "delvtrand=" in seen[0]


def staged_offsets(coarse, fine, calls):
    """A seed_offset stand-in: coarse offsets on the wide schedule, fine ones on the narrow one (key None: nominal)."""
    def offset(corner, tune, seed, folder, centre, span=lock.MISMATCH_SPAN):
        calls.append((seed, centre, span))
        return (fine if span == lock.MISMATCH_FINE else coarse)[seed]

    return offset


COARSE = {None: 2.345 * PS, 1: 3 * PS, 2: 9 * PS, 3: -5 * PS, 4: 2.5 * PS}


def test_seeds_near_the_worst_run_fine(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []
    fine = {None: 2.4 * PS, 2: 9.2 * PS, 3: -5.1 * PS}
    monkeypatch.setattr(lock, "seed_offset", staged_offsets(COARSE, fine, calls))
    runs = lock.run_seeds(lock.InTurn(), None, 0.01, seeds=(1, 2, 3, 4))
    assert [runs[seed][0] for seed in (None, 1, 2, 3, 4)] == pytest.approx([2.4 * PS, 3 * PS, 9.2 * PS, -5.1 * PS,
                                                                             2.5 * PS])
    coarse_centres = {seed: centre for seed, centre, span in calls if span == lock.MISMATCH_SPAN}
    fine_centres = {seed: centre for seed, centre, span in calls if span == lock.MISMATCH_FINE}
    assert coarse_centres == {None: 0.0, **{seed: pytest.approx(2.3 * PS) for seed in (1, 2, 3, 4)}}
    assert fine_centres == {None: pytest.approx(2.3 * PS), 2: pytest.approx(9 * PS), 3: pytest.approx(-5 * PS)}
    assert all(runs[seed][1] is None for seed in runs)


def test_every_seed_runs_fine_when_the_screen_moves(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []
    # seed 3's shift falls from 7.3 to 5.4 ps, more than half the margin
    fine = {None: 2.4 * PS, 1: 3.1 * PS, 2: 9.2 * PS, 3: -3.0 * PS, 4: 2.4 * PS}
    monkeypatch.setattr(lock, "seed_offset", staged_offsets(COARSE, fine, calls))
    runs = lock.run_seeds(lock.InTurn(), None, 0.01, seeds=(1, 2, 3, 4))
    assert {seed for seed, _, span in calls if span == lock.MISMATCH_FINE} == {None, 1, 2, 3, 4}
    assert [runs[seed][0] for seed in (1, 2, 3, 4)] == pytest.approx([3.1 * PS, 9.2 * PS, -3.0 * PS, 2.4 * PS])


def test_a_failed_nominal_leaves_the_seeds_coarse(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []

    def offset(corner, tune, seed, folder, centre, span=lock.MISMATCH_SPAN):
        calls.append((seed, centre, span))
        if seed is None:
            raise pump.MeasurementError("no zero charge")
        return COARSE[seed]

    monkeypatch.setattr(lock, "seed_offset", offset)
    runs = lock.run_seeds(lock.InTurn(), None, 0.01, seeds=(1, 2))
    assert runs[None][0] is None and "no zero charge" in runs[None][1]
    assert [span for _, _, span in calls] == [lock.MISMATCH_SPAN] * 3


def test_to_refine_takes_the_seeds_within_the_margin_either_order():
    coarse = {1: 3 * PS, 2: 9 * PS, 3: -5 * PS, 4: 2.5 * PS}
    assert lock.to_refine(2.345 * PS, coarse) == [3, 2]
    assert lock.to_refine(2.345 * PS, dict(reversed(list(coarse.items())))) == [3, 2]
    # a shift below the nominal counts by its magnitude
    assert lock.to_refine(2 * PS, {1: -9 * PS, 2: 9 * PS}) == [1]
    assert lock.to_refine(2.345 * PS, coarse, margin=10 * PS) == [3, 2, 1, 4]


def test_to_refine_skips_failed_seeds_and_a_failed_nominal():
    assert lock.to_refine(2 * PS, {1: None, 2: float("nan"), 3: 4 * PS}) == [3]
    assert lock.to_refine(None, {1: 3 * PS}) == []
    assert lock.to_refine(float("nan"), {1: 3 * PS}) == []
    assert lock.to_refine(2 * PS, {1: None}) == []


def test_screen_error_is_the_largest_change_of_a_shift():
    coarse = {1: 5 * PS, 2: -3 * PS, 3: 1 * PS}
    # shifts 3 and -5 ps coarse, 3.5 and -4.2 ps fine
    fine = {1: 5.6 * PS, 2: -4.1 * PS}
    assert lock.screen_error((2 * PS, 2.1 * PS), coarse, fine) == pytest.approx(1.1 * PS)
    assert lock.screen_error((2 * PS, 2.1 * PS), coarse, {2: -4.1 * PS, 1: 5.6 * PS}) == pytest.approx(1.1 * PS)
    assert lock.screen_error((2 * PS, 2.1 * PS), coarse, {1: None}) == 0.0


def test_scheduled_replaces_the_first_cycles_and_keeps_the_rest():
    body = ".param tune=0\n.param offset0=0p offset1=-100p offset2=-30p offset3=-10p offset4=3p\n"
    changed = pump.scheduled(body, [0.0, -5 * PS, 2.5 * PS])
    assert pump.pfd_schedule(changed) == pytest.approx([0.0, -5 * PS, 2.5 * PS, -10 * PS, 3 * PS])
    with pytest.raises(pump.MeasurementError):
        pump.scheduled(body, [0.0] * 6)


# -----------------------------------------------------------------------------
# Lock bench with the seeds
# -----------------------------------------------------------------------------
# Every run of the split bench is replaced by a stand-in, so that only the
# handling of the seeds' results is under test.

def split_bench(monkeypatch, tmp_path, seed_result):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ("settle", "ten_cycle_late", "ten_cycle_early"):
        (tmp_path / name).mkdir()
    corner = spice.Corner("tt", "tt", 0.7, 25, {"res_scale": 1.0, "cap_scale": 1.0})
    start = dict(tune=0.02, error=1e5, drift=1e4, tau=12e-9, release=31e-9, ref_delay=0.12e-9, cap=2e-12,
                 offset=1.8 * PS, at=29.7e-9)
    errors = np.full(lock.CYCLES, 0.2 * PS)
    errors[0] = lock.STEP
    stand_ins = {
        "corner": lambda name: corner,
        "lock_point": lambda *args: (11, 0.028, 2.1e9),
        "_cm_current": lambda job: (job[2], -1e-9 * (job[2] - 0.35)),
        "ten_cycle_free": lambda *args: dict(start),
        "pump_at_lock": lambda *args: {"static_offset_ps": 1.8, "charge_gain_ua": 29.0},
        "settle_run": lambda *args: ({}, {}),
        "ten_cycle_run": lambda *args: ({"sign": args[5]}, {}, dict(start, aim=1.8 * PS + args[5] * lock.SHORT_STEP)),
        "settle_figures": lambda *args: ({"static_phase_ps": -1.2, "wander_ps": 0.8}, errors, (0.0, 0.0)),
        "model_errors": lambda *args: errors,
        "ten_cycle_figures": lambda wave, *args: (
            {"count_errors": 0, "sign_errors": 0, "sign_cycles": 5, "power_mw": 3.6, "ten_cycle_wander_ps": 10.0},
            1.8 * PS + wave["sign"] * lock.SHORT_STEP * np.exp(-np.arange(lock.SHORT_CYCLES) / 3)),
        "restart_errors": lambda *args: (0.05 * PS, 0.01 * PS),
        "seed_offset": seed_result,
    }
    for name, function in stand_ins.items():
        monkeypatch.setattr(lock.spice if name == "corner" else lock, name, function)
    args = argparse.Namespace(corner="tt", step=2, settle_step=2, ten_cycle_step=2, workers=1)
    return lock.split_main(args)


def seed_offsets(corner, tune, seed, folder, centre=0.0, span=lock.MISMATCH_SPAN):
    return 1.8 * PS if seed is None else 1.8 * PS + (seed - 10) * 0.25 * PS


def test_split_bench_prints_the_own_figure(monkeypatch, tmp_path, capsys):
    assert split_bench(monkeypatch, tmp_path, seed_offsets) == 0
    out = capsys.readouterr().out
    # seed 30 lies 5 ps from the nominal, seed 1 2.25 ps
    assert "static_mismatch_shift_ps = 5\n" in out
    assert "static_mismatch_seed = 30\n" in out
    assert "static_mismatch_failed_seeds = 0\n" in out
    assert "static_phase_mismatch_ps = 6.2\n" in out


def test_split_bench_fails_on_a_failed_seed(monkeypatch, tmp_path, capsys):
    def one_fails(corner, tune, seed, folder, centre, span=lock.MISMATCH_SPAN):
        if seed == 7:
            raise spice.SimulationError("seed 7: Transient op failed")
        return seed_offsets(corner, tune, seed, folder)

    assert split_bench(monkeypatch, tmp_path, one_fails) == 1
    captured = capsys.readouterr()
    assert "static_mismatch_failed_seeds = 1\n" in captured.out
    assert "static_phase_mismatch_ps" not in captured.out
    assert "seed 7 failed" in captured.err


def test_split_bench_fails_when_the_nominal_fails(monkeypatch, tmp_path, capsys):
    def nominal_fails(corner, tune, seed, folder, centre, span=lock.MISMATCH_SPAN):
        if seed is None:
            raise pump.MeasurementError("the net charge does not change sign over the offsets")
        return seed_offsets(corner, tune, seed, folder)

    assert split_bench(monkeypatch, tmp_path, nominal_fails) == 1
    assert "static_phase_mismatch_ps" not in capsys.readouterr().out

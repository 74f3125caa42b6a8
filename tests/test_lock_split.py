# =============================================================================
# test_lock_split.py: split-run figures on edge trains with known answers
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from rxpll import lock
from tests.test_spice import raw_file

TREF = lock.TREF
N = lock.N


def edge_train(cycles=10, first=2e-9, lag=30e-12):
    """Divider edges every reference period and N ph0 edges in each, ph0 leading by lag."""
    fb = first + TREF * np.arange(cycles + 2)
    ph0 = first - lag + TREF / N * np.arange((cycles + 2) * N)
    return ph0, fb


# -----------------------------------------------------------------------------
# Count
# -----------------------------------------------------------------------------

def test_count_errors_is_zero_on_a_clean_train():
    ph0, fb = edge_train()
    assert lock.count_errors(ph0, fb, fb[0], 10) == 0


def test_count_errors_counts_an_extra_edge_once():
    ph0, fb = edge_train()
    extra = np.sort(np.append(ph0, fb[3] + TREF / N / 2))
    assert lock.count_errors(extra, fb, fb[0], 10) == 1


def test_count_errors_counts_a_missing_edge_once():
    ph0, fb = edge_train()
    missing = np.delete(ph0, 5 * N + 7)
    assert lock.count_errors(missing, fb, fb[0], 10) == 1


def test_count_errors_counts_a_divide_by_seventeen():
    fb = 2e-9 + 17 / 16 * TREF * np.arange(12)
    ph0 = 2e-9 - 30e-12 + TREF / N * np.arange(12 * 17)
    assert lock.count_errors(ph0, fb, fb[0], 10) >= 9


def test_count_errors_counts_a_missing_divider_period():
    ph0, fb = edge_train()
    assert lock.count_errors(ph0, np.delete(fb, 4), fb[0], 10) == 2


def test_count_errors_fails_without_ph0_edges():
    _, fb = edge_train()
    with pytest.raises(ValueError):
        lock.count_errors([], fb, fb[0], 10)


def test_count_errors_fails_when_the_run_ends_in_a_period():
    ph0, fb = edge_train()
    with pytest.raises(ValueError):
        lock.count_errors(ph0, fb[:10], fb[0], 10)


# -----------------------------------------------------------------------------
# Sign
# -----------------------------------------------------------------------------

ERRORS = np.array([12e-12, 8e-12, 3e-12, 1e-12, -4e-12, -6e-12])


def test_sign_errors_accepts_corrections_of_both_signs():
    changes = 0.2 * ERRORS / 1e-12 * 1e-3
    assert lock.sign_errors(ERRORS, changes) == (0, 5)


def test_sign_errors_counts_each_swapped_cycle():
    changes = 0.2 * ERRORS / 1e-12 * 1e-3
    changes[[0, 5]] *= -1
    assert lock.sign_errors(ERRORS, changes) == (2, 5)


def test_sign_errors_counts_a_swapped_loop_in_every_judged_cycle():
    changes = -0.2 * ERRORS / 1e-12 * 1e-3
    assert lock.sign_errors(ERRORS, changes) == (5, 5)


def test_sign_errors_ignores_cycles_under_the_threshold():
    changes = 0.2 * ERRORS / 1e-12 * 1e-3
    changes[3] *= -1
    assert lock.sign_errors(ERRORS, changes) == (0, 5)


def test_sign_errors_fails_with_nothing_to_judge():
    with pytest.raises(ValueError):
        lock.sign_errors([1e-12, -0.5e-12], [1e-3, -1e-3])


@pytest.mark.parametrize("offset", [3e-12, -3e-12])
def test_sign_errors_judge_the_distance_from_the_static_offset(offset):
    changes = 0.2 * ERRORS / 1e-12 * 1e-3
    assert lock.sign_errors(ERRORS + offset, changes, offset) == (0, 5)
    assert lock.sign_errors(ERRORS + offset, -changes, offset) == (5, 5)


def test_sign_errors_leave_a_cycle_at_the_offset_unjudged():
    errors = np.array([5.1e-12, 2.11e-12, 2.3e-12])
    changes = np.array([16e-6, -0.12e-6, 1e-6])
    assert lock.sign_errors(errors, changes, 2.1e-12) == (0, 1)
    assert lock.sign_errors(errors, changes, 0.0) == (1, 3)


def test_sign_errors_judge_a_late_and_an_early_release_alike():
    response = 10e-12 * np.exp(-np.arange(10) / 4)
    offset = 1.5e-12
    for sign in (1, -1):
        errors = offset + sign * response
        changes = 0.2e-3 * (errors - offset) / 1e-12
        judged = int(np.count_nonzero(response >= lock.SIGN_THRESHOLD))
        assert lock.sign_errors(errors, changes, offset) == (0, judged)
        assert lock.sign_errors(errors, -changes, offset) == (judged, judged)
        # judged on the distance from the offset, never on the error itself
        assert lock.sign_errors(errors, changes, offset)[1] != lock.sign_errors(errors, changes, -offset)[1]


def test_sign_errors_fail_on_a_garbled_offset():
    with pytest.raises(ValueError):
        lock.sign_errors(ERRORS, 0.2 * ERRORS / 1e-12 * 1e-3, np.nan)


@pytest.mark.parametrize("changes", [[], [1e-3], [np.nan] * 6])
def test_sign_errors_fails_on_a_missing_or_garbled_change(changes):
    with pytest.raises(ValueError):
        lock.sign_errors(ERRORS, changes)


# -----------------------------------------------------------------------------
# First error and the two ten-cycle runs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("aim", [10e-12, -10e-12, 11.8e-12])
def test_first_miss_is_the_first_error_less_its_aim(aim):
    errors = np.array([aim + 0.3e-12, 6e-12, 3e-12])
    assert lock.first_miss(errors, aim) == pytest.approx(0.3e-12, abs=1e-18)
    assert lock.first_miss([aim - 0.49e-12], aim) == pytest.approx(-0.49e-12, abs=1e-18)


@pytest.mark.parametrize("first", [20e-12, -10e-12, 10.6e-12, 9.4e-12])
def test_first_miss_refuses_a_doubled_swapped_or_displaced_start(first):
    with pytest.raises(ValueError, match="from its aim"):
        lock.first_miss([first, 5e-12], 10e-12)


@pytest.mark.parametrize("errors, aim", [([], 10e-12), ([np.nan, 1e-12], 10e-12), ([10e-12], np.nan),
                                         ([[10e-12, 1e-12]], 10e-12)])
def test_first_miss_fails_on_a_missing_or_garbled_input(errors, aim):
    with pytest.raises(ValueError):
        lock.first_miss(errors, aim)


def test_aimed_places_the_step_late_or_early_of_the_offset():
    start = {"ref_delay": 1.0e-9}
    late, early = lock.aimed(start, 1.5e-12, 1), lock.aimed(start, 1.5e-12, -1)
    assert late["aim"] == pytest.approx(1.5e-12 + lock.SHORT_STEP, abs=1e-18)
    assert early["aim"] == pytest.approx(1.5e-12 - lock.SHORT_STEP, abs=1e-18)
    # a later reference edge is a smaller error
    assert early["ref_delay"] - late["ref_delay"] == pytest.approx(2 * lock.SHORT_STEP, abs=1e-18)
    assert late["ref_delay"] == pytest.approx(1.0e-9 - 1.5e-12, abs=1e-18)
    with pytest.raises(ValueError):
        lock.aimed(start, 0.0, 0)


def run_figures(count=0, wrong=0, judged=5, power=3.5):
    return {"count_errors": count, "sign_errors": wrong, "sign_cycles": judged, "power_mw": power,
            "ten_cycle_wander_ps": 0.0}


def test_paired_figures_add_the_counts_and_signs_and_keep_the_fewer_judged_either_order():
    response = 10e-12 * np.exp(-np.arange(10) / 3)
    late = (run_figures(count=1, wrong=0, judged=6, power=3.61), 1e-12 + response)
    early = (run_figures(count=0, wrong=2, judged=4, power=3.58), 1e-12 - response)
    for first, second in ((late, early), (early, late)):
        values = lock.paired_figures(first, second)
        assert values["count_errors"] == 1
        assert values["sign_errors"] == 2
        assert values["sign_cycles"] == 4
        assert values["power_mw"] == pytest.approx(3.61)


def test_paired_wander_cancels_the_two_steps_and_keeps_a_drift():
    response = 10e-12 * np.exp(-np.arange(10) / 3) * np.cos(np.arange(10) / 4)
    drift = 0.4e-12 * np.arange(10)
    values = lock.paired_figures((run_figures(), 1e-12 + drift + response),
                                 (run_figures(), 1e-12 + drift - response))
    assert values["ten_cycle_wander_ps"] == pytest.approx(3.6, abs=1e-6)


@pytest.mark.parametrize("early", [np.zeros(9), np.full(10, np.nan)])
def test_paired_figures_fail_on_unequal_or_garbled_runs(early):
    with pytest.raises(ValueError):
        lock.paired_figures((run_figures(), np.zeros(10)), (run_figures(), early))


@pytest.mark.parametrize("crossover_mhz", [8.0, 14.0, 18.0])
@pytest.mark.parametrize("settled_ps", [1.0, -1.0])
@pytest.mark.parametrize("sign", [1, -1])
def test_the_step_leaves_four_cycles_beyond_the_sign_threshold_on_the_model(crossover_mhz, settled_ps, sign):
    # The loop may settle up to 1 ps either side of the PFD bench's offset, so
    # the model's step starts from there and the distance is read from the
    # offset.  At tt the ten-cycle runs follow the model at about 14 MHz.
    from rxpll import loop

    nominal = loop.FIRST_CUT
    model = nominal.scaled(kvco=nominal.kvco * crossover_mhz / (loop.crossover_hz(nominal) / 1e6))
    settled = settled_ps * 1e-12
    distance = settled + loop.phase_step(model, sign * lock.SHORT_STEP - settled, lock.SHORT_CYCLES)
    assert np.count_nonzero(np.abs(distance) >= lock.SIGN_THRESHOLD) >= lock.SIGN_LEAST


# -----------------------------------------------------------------------------
# Control change and oscillator edges
# -----------------------------------------------------------------------------

def test_control_changes_reads_the_charge_across_each_edge():
    class Corner:
        params = {}

    ref = 2e-9 + TREF * np.arange(3)
    time = np.linspace(0, 14e-9, 14001)
    step = np.where(time > ref[1], 1e-3, 0.0)
    nodes = {"time": time, "ctrl_p": step, "ctrl_n": -step, "zero_p": step, "zero_n": -step}
    changes = lock.control_changes(nodes, ref, Corner())
    assert changes == pytest.approx([0.0, 2e-3, 0.0], abs=1e-9)


def test_oscillator_edges_follow_the_delay_node():
    time = np.linspace(0, 10e-9, 100001)
    late = np.full_like(time, 5.0)
    edges = lock.oscillator_edges(time, late, 2e-9, 6e-9, first=1e-9)
    assert len(edges) == N
    assert edges[0] == pytest.approx(1e-9 + 4 * TREF / N + 5e-12, abs=1e-15)
    assert np.diff(edges) == pytest.approx(np.full(N - 1, TREF / N), abs=1e-15)


def test_oscillator_edges_fail_when_the_phase_runs_back():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        lock.oscillator_edges(time, time * 2e12, 0, 10e-9)


# -----------------------------------------------------------------------------
# Run files and run lengths
# -----------------------------------------------------------------------------

def test_samples_drop_a_repeated_time_point(tmp_path):
    time = np.linspace(0, 1e-9, 200)
    rows = np.column_stack([time, time * 2, time * 3, time * 4])
    rows = np.insert(rows, 50, rows[50], axis=0)
    np.savetxt(tmp_path / "run.dat", rows)
    data = lock.samples(tmp_path / "run.dat", 4, "four columns")
    assert len(data) == 200
    assert (np.diff(data[:, 0]) > 0).all()


def test_samples_fail_on_a_garbled_file(tmp_path):
    np.savetxt(tmp_path / "run.dat", np.zeros((200, 3)))
    with pytest.raises(Exception, match="four columns"):
        lock.samples(tmp_path / "run.dat", 4, "four columns")


class Corner:
    name = "tt"
    vdd = 0.7
    params = {}


def test_cm_current_is_the_charge_rate_after_the_first_cycle(monkeypatch, tmp_path):
    _, c1, c2 = lock.filter_values()
    start, rate = 0.35, 2e-6 / (c1 + c2)

    def run(corner, body, folder, params=None, stop=None, timeout=3600):
        time = np.arange(0, stop, 1e-12)
        level = start + rate * (time - 1.5e-9) + 3e-3 * np.sin(2 * np.pi * time / TREF)
        # the first cycle holds a step that the fit must not see
        level[time < 1.5e-9 + TREF] += 1e-3
        np.savetxt(Path(folder) / "filter.dat", np.column_stack([time, level, level, level, level]))
        return {}

    monkeypatch.setattr(lock.spice, "run", run)
    level, current = lock._cm_current((Corner(), 0.0, start, 2e-12, tmp_path))
    assert current == pytest.approx(2e-6, rel=1e-3)
    assert level == pytest.approx(start + rate * 2 * TREF, abs=1e-5)


def square_edges(edges, stop, step=1e-12, width=40e-12):
    time = np.arange(0, stop, step)
    volts = np.zeros_like(time)
    for edge in edges:
        volts += 0.7 * (np.clip((time - edge) / 2e-12 + 0.5, 0, 1) - np.clip((time - edge - width) / 2e-12 + 0.5, 0, 1))
    return time, volts


STATE_NODES = ["v(xcore.ctrl_p)", "v(xcore.ctrl_n)", "v(xcore.xfilter.zero_p)", "v(xcore.xfilter.zero_n)",
               "v(xcore.p0)", "v(ph0)", "v(div_out)", "v(xcore.xpfd.clk_r)", "v(ref_in)"]


def state_rows(stop, step=10e-12):
    """Time points of a free run's state record, each node at a level that moves with time."""
    time = np.arange(0, stop + step / 2, step)
    return [[moment] + [0.3 + index * 0.01 + moment * 1e6 for index in range(len(STATE_NODES))] for moment in time]


def fake_lock_runs(lag, stops, first_fb=4.2e-9, driver=30e-12, free_hz=N / TREF):
    """A stand-in for ngspice that writes the free run and the ten-cycle run.

    The free run's ph0 runs at free_hz and it keeps its state record, and in
    the ten-cycle run fb lags the reference by up to lag.
    """

    def run(corner, body, folder, params=None, stop=None, timeout=3600):
        stops.append(stop)
        Path(folder).mkdir(parents=True, exist_ok=True)
        if f"write {lock.STATE_FILE}" in body:
            raw_file(Path(folder) / lock.STATE_FILE, ["time"] + STATE_NODES, state_rows(stop))
        ref = np.arange(params["ref_delay"], stop, TREF) + driver
        if params["release"] < stop:
            period = TREF * (1 + lag / (10 * TREF))
            fb = params["release"] + lock.RELEASE_AHEAD + period * np.arange(-5, 12)
        else:
            period = N / free_hz
            fb = first_fb + period * np.arange(stop // period + 1)
        ph0 = fb[0] - 30e-12 + period / N * np.arange(len(fb) * N)
        time, ref_volts = square_edges(ref, stop, width=TREF / 2)
        _, fb_volts = square_edges(fb[(fb > 0) & (fb < stop - 50e-12)], stop, width=TREF / 2)
        _, ph0_volts = square_edges(ph0[(ph0 > 0) & (ph0 < stop - 50e-12)], stop, width=TREF / N / 2)
        Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(folder) / "lock.dat", np.column_stack([time, ref_volts, fb_volts, ph0_volts, -5e-3 + 0 * time]))
        np.savetxt(Path(folder) / "filter.dat", np.column_stack([time] + [0.35 + 0 * time] * 4))
        return {}

    return run


LAST_FB = 4.2e-9 + TREF * np.floor((lock.SHORT_FREE_RUN - 0.2e-9 - 4.2e-9) / TREF)


def test_free_run_places_the_release_on_its_last_divider_edge(monkeypatch, tmp_path):
    first_fb, stops = 4.2e-9, []
    monkeypatch.setattr(lock.spice, "run", fake_lock_runs(0.0, stops, first_fb, free_hz=N / TREF))
    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    start = lock.ten_cycle_start(Corner(), 10, 0.01, 2e9, 0.35, 3e-12)
    assert stops == [lock.SHORT_FREE_RUN]
    assert start["release"] == pytest.approx(LAST_FB - lock.RELEASE_AHEAD, abs=0.1e-12)
    assert (start["release"] + lock.RELEASE_AHEAD - start["ref_delay"]) % TREF == pytest.approx(lock.SHORT_STEP + 30e-12, abs=0.1e-12)
    assert start["tune"] == pytest.approx(0.01, abs=2e-6)
    assert start["step"] == pytest.approx(0.0, abs=2e-6)
    assert start["cap"] == 3e-12


def test_free_run_keeps_its_state_half_a_period_before_the_release_edge(monkeypatch, tmp_path):
    monkeypatch.setattr(lock.spice, "run", fake_lock_runs(0.0, [], free_hz=N / TREF))
    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    start = lock.ten_cycle_start(Corner(), 10, 0.01, 2e9, 0.35, 2e-12)
    goal = LAST_FB - TREF / 2 - lock.RESTART_SETTLE
    assert goal - 10e-12 < start["at"] <= goal + 1e-18
    assert start["state"]["v(xcore.ctrl_p)"] == pytest.approx(0.3 + start["at"] * 1e6, abs=1e-12)
    assert start["state"]["v(div_out)"] == pytest.approx(0.36 + start["at"] * 1e6, abs=1e-12)
    first = 4.2e-9 - 30e-12 + TREF / N * np.ceil((start["at"] + TREF / N / 4 - 4.2e-9 + 30e-12) / (TREF / N))
    assert start["ph0"][0] == pytest.approx(first, abs=0.1e-12)
    assert not (tmp_path / "core_free" / lock.STATE_FILE).exists()


@pytest.mark.parametrize("offset_ppm", [400, -400, 1500, -1500])
def test_one_free_run_moves_the_tune_against_the_error_and_stretches_from_the_restart(monkeypatch, tmp_path,
                                                                                      offset_ppm):
    hz, stops, tunes = N / TREF * (1 + offset_ppm * 1e-6), [], []
    fake = fake_lock_runs(0.0, stops, free_hz=hz)

    def run(corner, body, folder, params=None, stop=None, timeout=3600):
        tunes.append(params["tune"])
        return fake(corner, body, folder, params, stop, timeout)

    monkeypatch.setattr(lock.spice, "run", run)
    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    start = lock.ten_cycle_start(Corner(), 10, 0.01, 2e9, 0.35, 2e-12)
    assert stops == [lock.SHORT_FREE_RUN]
    assert tunes == [0.01]
    assert start["error"] == pytest.approx(offset_ppm * 1e-6 * N / TREF, rel=0.02)
    assert start["tune"] == pytest.approx(0.01 - offset_ppm * 1e-6 * N / TREF / 2e9, abs=2e-5)
    assert start["step"] == pytest.approx(start["tune"] - 0.01, abs=1e-12)
    edge = 4.2e-9 + N / hz * np.floor((lock.SHORT_FREE_RUN - 0.2e-9 - 4.2e-9) * hz / N)
    at = start["at"]
    assert edge - at == pytest.approx(TREF / 2 + lock.RESTART_SETTLE, abs=20e-12)
    assert start["release"] + lock.RELEASE_AHEAD - edge == pytest.approx((edge - at) * offset_ppm * 1e-6, abs=0.2e-12)


def test_free_run_refuses_a_core_too_far_for_one_correction(monkeypatch, tmp_path):
    monkeypatch.setattr(lock.spice, "run", fake_lock_runs(0.0, [], free_hz=N / TREF * 1.01))
    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    with pytest.raises(lock.spice.SimulationError, match="too far"):
        lock.ten_cycle_start(Corner(), 10, 0.01, 2e9, 0.35, 3e-12)
    assert not (tmp_path / "core_free" / lock.STATE_FILE).exists()


def test_free_run_fails_without_its_state_record(monkeypatch, tmp_path):
    fake = fake_lock_runs(0.0, [])

    def run(corner, body, folder, params=None, stop=None, timeout=3600):
        return fake(corner, body.replace(f"write {lock.STATE_FILE}", ""), folder, params, stop, timeout)

    monkeypatch.setattr(lock.spice, "run", run)
    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    with pytest.raises(lock.spice.SimulationError, match="not written"):
        lock.ten_cycle_start(Corner(), 10, 0.01, 2e9, 0.35, 2e-12)


def test_free_run_fails_without_a_divider_edge_to_release_on(monkeypatch, tmp_path):
    monkeypatch.setattr(lock.spice, "run", fake_lock_runs(0.0, [], first_fb=lock.SHORT_FREE_RUN - 0.1e-9))
    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    with pytest.raises(lock.spice.SimulationError, match="no edge to release on"):
        lock.ten_cycle_start(Corner(), 10, 0.01, 2e9, 0.35, 2e-12)
    assert not (tmp_path / "core_free" / lock.STATE_FILE).exists()


def free_start(tmp_path, monkeypatch, lag, stops):
    monkeypatch.setattr(lock.spice, "run", fake_lock_runs(lag, stops))
    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    return lock.ten_cycle_start(Corner(), 10, 0.0, 2e9, 0.35, 2e-12)


@pytest.mark.parametrize("lag", [60e-12, 150e-12])
def test_ten_cycle_run_holds_the_tenth_period(monkeypatch, tmp_path, lag):
    stops = []
    start = free_start(tmp_path, monkeypatch, lag, stops)
    wave, nodes = lock.transistor_cycles(Corner(), 10, 0.35, start)
    release = start["release"]
    assert stops[1] == pytest.approx(release - start["at"] + lock.RELEASE_AHEAD + 10 * TREF + lock.SHORT_TAIL,
                                     abs=0.1e-12)
    assert wave["time"][0] == nodes["time"][0] == start["at"]
    values, errors = lock.ten_cycle_figures(wave, nodes, release, Corner())
    assert values["count_errors"] == 0
    assert errors[0] == pytest.approx(lock.SHORT_STEP, abs=0.1e-12)
    assert errors[-1] == pytest.approx(lock.SHORT_STEP + 0.9 * lag, abs=0.1e-12)
    assert values["ten_cycle_wander_ps"] == pytest.approx(0.9 * lag * 1e12, abs=0.1)
    assert values["power_mw"] == pytest.approx(3.5, rel=1e-3)


@pytest.mark.parametrize("offset", [2e-12, -1e-12])
@pytest.mark.parametrize("sign", [1, -1])
def test_ten_cycle_run_starts_its_step_from_the_static_offset(monkeypatch, tmp_path, offset, sign):
    start = lock.aimed(free_start(tmp_path, monkeypatch, 60e-12, []), offset, sign)
    wave, nodes = lock.transistor_cycles(Corner(), 10, 0.35, start)
    _, errors = lock.ten_cycle_figures(wave, nodes, start["release"], Corner(), offset)
    assert errors[0] == pytest.approx(sign * lock.SHORT_STEP + offset, abs=0.1e-12)
    assert lock.first_miss(errors, start["aim"]) == pytest.approx(0.0, abs=0.1e-12)


def test_ten_cycle_run_fails_on_a_state_without_the_control_pair(monkeypatch, tmp_path):
    start = free_start(tmp_path, monkeypatch, 60e-12, [])
    start["state"] = {name: value for name, value in start["state"].items() if "ctrl" not in name}
    with pytest.raises(lock.spice.SimulationError, match="ctrl_p"):
        lock.transistor_cycles(Corner(), 10, 0.35, start)


def test_ten_cycle_run_fails_when_the_tenth_period_outlasts_it(monkeypatch, tmp_path):
    start = free_start(tmp_path, monkeypatch, 800e-12, [])
    wave, nodes = lock.transistor_cycles(Corner(), 10, 0.35, start)
    with pytest.raises(ValueError, match="ends inside"):
        lock.ten_cycle_figures(wave, nodes, start["release"], Corner())


def core_pins_on_sources(text):
    """Pins of the core instance in a lock deck that sit on a bench source's own node."""
    lines = text.replace("\n+", " ").splitlines()
    sources = {line.split()[1] for line in lines if line[:1].lower() == "v"} - {"vdd", "vdd_lane", "0"}
    core = next(line.split() for line in lines if line.lower().startswith("xcore "))
    return sorted(set(core[1:-1]) & sources)


def test_lock_deck_drives_no_core_pin_from_a_source_of_its_own():
    assert core_pins_on_sources(lock.BENCH.read_text()) == []
    tied = ("vlow low 0 0\nxcore vdd 0 ref_in ph0 b0 low\n+ low pfd_en pll_core\n")
    assert core_pins_on_sources(tied) == ["low"]


# -----------------------------------------------------------------------------
# Restart from the free run's state
# -----------------------------------------------------------------------------

STATE = {"v(xcore.ctrl_p)": 0.361, "v(xcore.ctrl_n)": 0.331, "v(xcore.xfilter.zero_p)": 0.362,
         "v(xcore.xfilter.zero_n)": 0.332, "v(xcore.p0)": 0.512, "v(ph0)": 0.113, "v(div_out)": 0.7,
         "v(xcore.xdiv.xc0.n1)": 0.25, "v(xlane3.rx)": 0.4, "v(xcore.xpfd.clk_r)": 0.7, "v(xcore.xpfd.rstb)": 0.0,
         "v(ref_in)": 0.0, "v(xref.mid)": 0.7, "v(pfd_en)": 0.0, "v(vdd)": 0.7, "v(band3)": 0.7,
         "v(xcore.xring.xstage0.npair_p#dprime)": 0.3, "i(vdd)": -5e-3}


def ic_values(lines):
    return {line.split()[1].split("=")[0]: float(line.split("=")[-1]) for line in lines}


@pytest.mark.parametrize("step", [3e-3, -3e-3])
def test_restart_moves_the_control_pair_and_c1_by_half_the_tune_step_each(step):
    values = ic_values(lock.restart_lines(STATE, step))
    assert values["v(xcore.ctrl_p)"] - values["v(xcore.ctrl_n)"] == pytest.approx(0.030 + step, abs=1e-9)
    assert values["v(xcore.ctrl_p)"] == pytest.approx(0.361 + step / 2, abs=1e-9)
    assert values["v(xcore.ctrl_n)"] == pytest.approx(0.331 - step / 2, abs=1e-9)
    assert values["v(xcore.xfilter.zero_p)"] == pytest.approx(0.362 + step / 2, abs=1e-9)
    assert values["v(xcore.xfilter.zero_n)"] == pytest.approx(0.332 - step / 2, abs=1e-9)
    assert values["v(xcore.p0)"] == 0.512 and values["v(div_out)"] == 0.7


def test_restart_carries_the_core_and_lane_loads_but_not_the_pfd_drivers_sources_or_internal_nodes():
    values = ic_values(lock.restart_lines(STATE, 0.0))
    assert {"v(xcore.xdiv.xc0.n1)", "v(xlane3.rx)", "v(ph0)", "v(div_out)", "v(xcore.p0)"} <= set(values)
    for name in ("v(xcore.xpfd.clk_r)", "v(xcore.xpfd.rstb)", "v(ref_in)", "v(xref.mid)", "v(pfd_en)", "v(vdd)",
                 "v(band3)", "v(xcore.xring.xstage0.npair_p#dprime)", "i(vdd)"):
        assert name not in values
    assert len(values) == 9


@pytest.mark.parametrize("name", ["v(xcore.ctrl_n)", "v(xcore.xfilter.zero_p)", "v(div_out)", "v(ph0)"])
def test_restart_fails_on_a_state_without_a_node_it_needs(name):
    with pytest.raises(lock.spice.SimulationError, match="has no"):
        lock.restart_lines({key: value for key, value in STATE.items() if key != name}, 0.0)


def test_restart_fails_on_a_garbled_state_or_step():
    with pytest.raises(lock.spice.SimulationError):
        lock.restart_lines(dict(STATE, **{"v(xcore.p0)": np.nan}), 0.0)
    with pytest.raises(lock.spice.SimulationError):
        lock.restart_lines(STATE, np.nan)


def test_restart_deck_replaces_the_lock_point_start_with_the_state():
    text = lock.restart_text(STATE, 2e-3)
    assert ".nodeset" not in text and "{ctrl_p0}" not in text and "{vdd/2+0.05}" not in text
    assert "\n+        v(xcore.p4)" not in text
    assert ".ic v(xcore.ctrl_p)=3.620000000e-01\n" in text
    assert text.index(".ic v(xcore.ctrl_p)") < text.index(".tran {tmax} {tstop} 0 {tmax}")
    assert ".options rshunt=1e10" in text and "save all" not in text


def test_free_run_deck_keeps_every_node_and_stops_at_its_length():
    text = lock.free_run_text()
    assert f".param tstop={lock.SHORT_FREE_RUN}\n" in text
    assert "\nsave all\nrun\nwrite state.raw\n" in text
    assert ".ic v(xcore.ctrl_p)={ctrl_p0}" in text


def test_restart_sources_keep_the_reference_edges_and_move_the_release():
    ref_delay, release = lock.restart_sources(0.15e-9, 31.2e-9, 29.9e-9)
    assert ref_delay == pytest.approx(2.25e-9, abs=1e-18)
    assert release == pytest.approx(1.3e-9, abs=1e-18)
    assert (29.9e-9 + ref_delay - 0.15e-9) / TREF == pytest.approx(8.0, abs=1e-9)
    ref_delay, _ = lock.restart_sources(3.9e-9, 31.2e-9, 29.9e-9)
    assert ref_delay == pytest.approx(2.0e-9, abs=1e-18)


@pytest.mark.parametrize("at", [31.0e-9, 32e-9, -1e-9, np.nan])
def test_restart_sources_refuse_a_restart_too_near_or_past_the_release(at):
    with pytest.raises(lock.spice.SimulationError):
        lock.restart_sources(0.15e-9, 31.2e-9, at)


def test_restart_comes_half_a_period_and_the_settling_before_the_release_edge():
    assert lock.restart_goal(31.2e-9) == pytest.approx(32.2e-9 - 2e-9 - lock.RESTART_SETTLE, abs=1e-18)


@pytest.mark.parametrize("stretch", [1.0015, 0.9985])
def test_release_is_stretched_from_the_restart(stretch):
    edges = 4.2e-9 + TREF * np.arange(8)
    time, fb = square_edges(edges, lock.SHORT_FREE_RUN, width=TREF / 2)
    _, ref = square_edges(np.arange(0, lock.SHORT_FREE_RUN, TREF) + 30e-12, lock.SHORT_FREE_RUN, width=TREF / 2)
    wave = {"time": time, "fb": fb, "ref": ref}
    release, ref_delay = lock.place_release(wave, 0.7, stretch, 29.9e-9)
    assert release + lock.RELEASE_AHEAD == pytest.approx(32.2e-9 + 2.3e-9 * (stretch - 1), abs=0.05e-12)
    assert (release + lock.RELEASE_AHEAD - ref_delay) % TREF == pytest.approx(lock.SHORT_STEP + 30e-12, abs=0.1e-12)


def restarted_wave(start, ph0_shift, fb_shift):
    """The ten-cycle run's ph0 and fb from the restart on, each edge moved from the stretched free run's."""
    ph0 = np.asarray(start["ph0"]) + ph0_shift
    fb = start["release"] + lock.RELEASE_AHEAD + fb_shift + TREF * np.arange(3)
    stop = fb[-1] + 1e-9
    time, ph0_volts = square_edges(ph0[ph0 < stop - 0.1e-9], stop, step=0.5e-12, width=TREF / N / 2)
    _, fb_volts = square_edges(fb, stop, step=0.5e-12, width=TREF / 2)
    inside = time >= start["at"]
    return {"time": time[inside], "ph0": ph0_volts[inside], "fb": fb_volts[inside]}


RESTART = {"at": 29.9e-9, "release": 31.2e-9, "ph0": 29.98e-9 + TREF / N * np.arange(60)}


@pytest.mark.parametrize("ph0_shift, fb_shift", [(0.4e-12, 0.7e-12), (-0.4e-12, -0.7e-12), (0.2e-12, 1.4e-12)])
def test_restart_errors_read_the_edges_against_the_stretched_free_run(ph0_shift, fb_shift):
    ph0_error, fb_error = lock.restart_errors(restarted_wave(RESTART, ph0_shift, fb_shift), RESTART, 0.7)
    assert ph0_error == pytest.approx(abs(ph0_shift), abs=0.02e-12)
    assert fb_error == pytest.approx(fb_shift, abs=0.02e-12)


def test_restart_errors_fail_on_a_run_that_lost_its_phase_or_its_edges():
    with pytest.raises(lock.spice.SimulationError, match="do not follow"):
        lock.restart_errors(restarted_wave(RESTART, TREF / N / 2, 0.0), RESTART, 0.7)
    with pytest.raises(lock.spice.SimulationError, match="no edges"):
        lock.restart_errors(restarted_wave(RESTART, 0.0, 0.0), dict(RESTART, ph0=RESTART["ph0"][:1]), 0.7)


# -----------------------------------------------------------------------------
# Drift over the ten cycles and their phase excursion
# -----------------------------------------------------------------------------

def drifting_wave(f_end, amplitude, tau, stop=lock.SHORT_FREE_RUN):
    """ph0 of a ring at f_end + amplitude exp(-t / tau)."""
    time = np.arange(0, stop, 0.5e-12)
    phase = f_end * time + amplitude * tau * (1 - np.exp(-time / tau))
    edges = np.interp(np.arange(1, np.floor(phase[-1])), phase, time)
    _, volts = square_edges(edges, stop, step=0.5e-12, width=50e-12)
    return {"time": time, "ph0": volts}


@pytest.mark.parametrize("amplitude", [12e6, -12e6])
def test_window_error_is_the_mean_over_the_ten_cycles(amplitude):
    f_end, tau, release = 3.999e9, 12e-9, 24e-9
    wave = drifting_wave(f_end, amplitude, tau)
    error, drift, fitted_tau = lock.window_error(wave, 0.7, release)
    span = 10 * TREF
    mean = f_end + amplitude * tau / span * (np.exp(-release / tau) - np.exp(-(release + span) / tau))
    assert error == pytest.approx(mean - N / TREF, abs=30e3)
    assert drift == pytest.approx(amplitude * np.exp(-release / tau), rel=0.1)
    assert fitted_tau == pytest.approx(tau, rel=0.1)


def test_drift_fit_ignores_the_divider_pattern_on_single_periods():
    f_end, amplitude, tau = 4.0e9, 12e6, 12e-9
    stop = lock.SHORT_FREE_RUN
    count = np.arange(1, int(stop * (f_end + amplitude)))
    time = np.linspace(0, stop, 400001)
    phase = f_end * time + amplitude * tau * (1 - np.exp(-time / tau))
    edges = np.interp(count, phase, time)
    # each of the divider's states stretches its period by up to 1%
    edges = edges + 2.5e-12 * np.sin(2 * np.pi * count / N)
    edges = edges[edges < stop - 0.1e-9]
    wave_time, volts = square_edges(edges, stop, step=0.5e-12, width=50e-12)
    fitted_amplitude, fitted_tau = lock.divider_drift({"time": wave_time, "ph0": volts}, 0.7, lock.DRIFT_START)
    assert fitted_tau == pytest.approx(tau, rel=0.05)
    assert fitted_amplitude == pytest.approx(amplitude, rel=0.1)


def test_drift_fit_needs_edges_after_its_start():
    wave = drifting_wave(4.0e9, 0.0, 12e-9, stop=14e-9)
    with pytest.raises(lock.spice.SimulationError, match="too few edges"):
        lock.divider_drift(wave, 0.7, 13e-9)


def test_window_error_without_drift_is_the_last_frequency():
    wave = drifting_wave(4.0012e9, 0.0, 12e-9)
    error, drift, _ = lock.window_error(wave, 0.7, 24e-9)
    assert error == pytest.approx(1.2e6, abs=30e3)
    assert abs(drift) < 30e3


def test_peak_to_peak_of_a_known_error_train():
    errors = np.array([0.1, 1.5, 2.4, 2.9, 3.0, 2.6, 1.9, 1.1, 0.2, -0.7]) * 1e-12
    assert lock.peak_to_peak_ps(errors) == pytest.approx(3.7, abs=1e-9)
    assert lock.peak_to_peak_ps(-errors[::-1]) == pytest.approx(3.7, abs=1e-9)
    assert lock.peak_to_peak_ps(errors * 2) == pytest.approx(7.4, abs=1e-9)


@pytest.mark.parametrize("errors", [[1e-12] * 9, [], [1e-12] * 9 + [np.nan], [[1e-12] * 10]])
def test_peak_to_peak_fails_on_a_short_or_garbled_train(errors):
    with pytest.raises(ValueError):
        lock.peak_to_peak_ps(errors)


def test_pfd_bench_stops_after_the_cycles_the_model_takes(monkeypatch, tmp_path):
    seen = {}

    def run(corner, body, folder, params=None, stop=None, timeout=3600):
        seen.update(body=body, stop=stop)
        raise lock.spice.SimulationError("stopped")

    monkeypatch.setattr(lock.spice, "run", run)
    with pytest.raises(lock.spice.SimulationError):
        lock.pump.pfd_cycles(Corner(), tmp_path, 0.0, lock.PFD_CYCLES, lock.STEP_CAP)
    assert seen["stop"] == pytest.approx(1.5e-9 + lock.PFD_CYCLES * TREF)
    assert "\ntran 1p 3.75e-08 0 2e-12\n" in seen["body"]
    offsets = lock.pump.pfd_schedule(seen["body"])[1:lock.PFD_CYCLES]
    assert max(offsets) == pytest.approx(30e-12) and 0.0 in offsets

    with pytest.raises(lock.spice.SimulationError):
        lock.pump.pfd_cycles(Corner(), tmp_path, 0.0)
    assert "\ntran 1p 41.5n\n" in seen["body"]


def test_pfd_bench_reads_a_record_that_ends_at_its_printed_stop(monkeypatch, tmp_path):
    from tests.test_pump import synthetic_cycles, write_table

    def run(corner, body, folder, params=None, stop=None, timeout=3600):
        offsets = lock.pump.pfd_schedule(body)[:lock.PFD_CYCLES]
        time, up, dn, current_p, current_n, _ = synthetic_cycles(offsets)
        # ngspice prints the last time point to ten digits
        time[-1] = float(f"{time[-1]:.10e}")
        level = np.full_like(time, 0.35)
        write_table(Path(folder) / "pfd.txt", time,
                    [up, dn, current_p, current_n, np.full_like(time, -100e-6), level, level, level])
        return {}

    monkeypatch.setattr(lock.spice, "run", run)
    offsets, rows, supply = lock.pump.pfd_cycles(Corner(), tmp_path, 0.0, lock.PFD_CYCLES, lock.STEP_CAP)
    assert len(offsets) == len(rows) == lock.PFD_CYCLES - 1
    assert supply == pytest.approx(100e-6, rel=1e-3)


# -----------------------------------------------------------------------------
# Whole split bench on stand-in runs
# -----------------------------------------------------------------------------

def settle_wave(errors, first=lock.SETTLE_FIRST):
    ref = first + TREF * np.arange(len(errors) + 1)
    fb = ref[:-1] + errors
    stop = first + (len(errors) + 0.25) * TREF
    time, ref_volts = square_edges(ref, stop, width=TREF / 2)
    _, fb_volts = square_edges(fb, stop, width=TREF / 2)
    delay = 1e12 * np.interp(time, fb, errors) + 0.01 * np.sin(2 * np.pi * time / TREF)
    level = 0.343 + 0 * time
    nodes = {"time": time, "ctrl_p": level, "ctrl_n": level, "zero_p": level, "zero_n": level}
    return {"time": time, "ref": ref_volts, "fb": fb_volts, "delay": delay}, nodes


def stand_in_bench(monkeypatch, tmp_path, caps):
    """The split bench on stand-in runs, with the caps of its ten-cycle runs kept in caps."""
    errors = 20e-12 * np.exp(-np.arange(lock.CYCLES) / 4.0)
    real_cycles = lock.transistor_cycles

    def cycles(corner, band, cm, start, name):
        caps.append(start["cap"])
        return real_cycles(corner, band, cm, start, name)

    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    monkeypatch.setattr(lock.spice, "run", fake_lock_runs(150e-12, []))
    monkeypatch.setattr(lock, "lock_point", lambda corner, folder, workers: (10, 0.005, 2.2e9))
    monkeypatch.setattr(lock, "_cm_current", lambda args: (args[2], -9.6e-6 * (args[2] - 0.343)))
    monkeypatch.setattr(lock, "pump_at_lock", lambda corner, tune: {"static_offset_ps": 0.0, "charge_gain_ua": 40.0})
    monkeypatch.setattr(lock, "seed_offset", lambda corner, tune, seed, folder, centre, span=None: 0.0 if seed is None else 1e-12)

    def settle(*args):
        (tmp_path / "settle").mkdir(exist_ok=True)
        return settle_wave(errors)

    monkeypatch.setattr(lock, "settle_run", settle)
    monkeypatch.setattr(lock, "transistor_cycles", cycles)


def test_split_bench_prints_every_figure_with_its_run(monkeypatch, tmp_path, capsys):
    caps = []
    stand_in_bench(monkeypatch, tmp_path, caps)
    assert lock.main(["--corner", "tt", "--workers", "1"]) == 0
    printed = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in printed if " = " in line and not line.startswith("#"))
    assert caps == [lock.SHORT_CAP, lock.SHORT_CAP]
    assert float(values["ten_cycle_step_cap_ps"]) == lock.SHORT_CAP * 1e12
    assert float(values["ctrl_cm_v"]) == pytest.approx(0.343, abs=1e-5)
    assert float(values["first_error_ps"]) == pytest.approx(20.0, abs=0.1)
    for name, run in lock.FIGURE_RUNS.items():
        assert f"# {name} from the {run.replace('_', '-')} run" in printed
        assert name in values
    assert values["count_errors"] == "0"
    assert float(values["ten_cycle_wander_ps"]) == pytest.approx(135.0, abs=0.1)
    assert float(values["ten_cycle_tune_v"]) == pytest.approx(0.005, abs=1e-5)
    assert float(values["restart_ns"]) == pytest.approx(float(values["release_ns"]) + 1 - 2.3, abs=0.011)
    for direction, sign in lock.DIRECTIONS.items():
        assert abs(float(values[f"ten_cycle_{direction}_restart_edge_error_ps"])) < 0.1
        assert float(values[f"ten_cycle_{direction}_aim_ps"]) == pytest.approx(sign * lock.SHORT_STEP * 1e12)
        assert float(values[f"ten_cycle_{direction}_first_error_ps"]) == pytest.approx(sign * lock.SHORT_STEP * 1e12,
                                                                                       abs=0.1)
    assert values["sign_cycles"] == "10"
    assert [name for name in values if name.endswith("_cpu_s")] == [
        "ring_cpu_s", "cm_cpu_s", "free_cpu_s", "pfd_cpu_s", "ten_cycle_late_cpu_s", "ten_cycle_early_cpu_s",
        "settle_cpu_s", "pfd_mismatch_cpu_s", "bench_cpu_s"]


@pytest.mark.parametrize("direction", ["late", "early"])
def test_split_bench_fails_when_a_run_judges_fewer_than_four_cycles(monkeypatch, tmp_path, capsys, direction):
    stand_in_bench(monkeypatch, tmp_path, [])
    real_figures = lock.ten_cycle_figures

    def figures(wave, nodes, release, corner, offset):
        values, errors = real_figures(wave, nodes, release, corner, offset)
        if (errors[0] > offset) == (direction == "late"):
            values["sign_cycles"] = lock.SIGN_LEAST - 1
        return values, errors

    monkeypatch.setattr(lock, "ten_cycle_figures", figures)
    assert lock.main(["--corner", "tt", "--workers", "1"]) == 1
    captured = capsys.readouterr()
    assert f"sign_cycles = {lock.SIGN_LEAST - 1}\n" in captured.out
    assert f"judged {lock.SIGN_LEAST - 1} cycles for sign, fewer than {lock.SIGN_LEAST}" in captured.err


@pytest.mark.parametrize("direction, miss", [("late", 0.6e-12), ("early", -0.6e-12)])
def test_split_bench_fails_when_a_run_starts_off_its_aim(monkeypatch, tmp_path, capsys, direction, miss):
    stand_in_bench(monkeypatch, tmp_path, [])
    real_aimed = lock.aimed

    def aimed(start, offset, sign=1):
        start = real_aimed(start, offset, sign)
        return dict(start, aim=start["aim"] + miss) if lock.DIRECTIONS[direction] == sign else start

    monkeypatch.setattr(lock, "aimed", aimed)
    assert lock.main(["--corner", "tt", "--workers", "1"]) == 1
    assert f"the {direction} ten-cycle run missed its start" in capsys.readouterr().err


@pytest.mark.parametrize("message, repeated", [("Timestep too small; time = 3.99e-10", True),
                                               ("the transient stopped before 2.6e-08 s", False)])
def test_ten_cycle_runs_go_back_to_the_transistor_cap_only_on_a_step_stop(monkeypatch, tmp_path, message,
                                                                          repeated):
    fake, caps = fake_lock_runs(60e-12, []), []

    def run(corner, body, folder, params=None, stop=None, timeout=3600):
        caps.append(params["tmax"])
        if params["tmax"] > lock.STEP_CAP:
            raise lock.spice.SimulationError(f"{folder}: ngspice failed: doAnalyses: TRAN:  {message}")
        return fake(corner, body, folder, params, stop, timeout)

    monkeypatch.setattr(lock.spice, "run", run)
    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    if repeated:
        start = lock.ten_cycle_free(Corner(), 10, 0.0, 2e9, 0.35, 3e-12)
        assert start["cap"] == lock.STEP_CAP
        assert caps == [3e-12, lock.STEP_CAP]
    else:
        with pytest.raises(lock.spice.SimulationError, match="stopped before"):
            lock.ten_cycle_free(Corner(), 10, 0.0, 2e9, 0.35, 3e-12)


def in_turn():
    """submit and result of the split bench, run in turn, with the names of the jobs kept."""
    names = []

    def submit(name, function, *job):
        names.append(name)
        return lock.InTurn().submit(function, *job)

    return submit, lambda future: future.result(), names


def pair_with_runs(monkeypatch, tmp_path, run):
    """(a call of the ten-cycle pair from a free run at a 3 ps cap, the job names) with spice.run replaced by run."""
    monkeypatch.setattr(lock.spice, "run", run)
    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    start = lock.ten_cycle_free(Corner(), 10, 0.0, 2e9, 0.35, 3e-12)
    submit, result, names = in_turn()
    return lambda: lock.ten_cycle_pair(submit, result, Corner(), 10, 0.0, 2e9, 0.35, start, 1e-12), names


def test_ten_cycle_pair_stopped_at_its_cap_repeats_the_free_run_and_both_runs(monkeypatch, tmp_path):
    fake, caps = fake_lock_runs(60e-12, []), []

    def run(corner, body, folder, params=None, stop=None, timeout=3600):
        caps.append((params["tmax"], params["release"] < stop, Path(folder).name))
        if params["tmax"] > lock.STEP_CAP and params["release"] < stop and Path(folder).name == "ten_cycle_early":
            raise lock.spice.SimulationError(f"{folder}: ngspice failed: Timestep too small; time = 3.6e-08")
        return fake(corner, body, folder, params, stop, timeout)

    pair, names = pair_with_runs(monkeypatch, tmp_path, run)
    runs = pair()
    assert [begun["cap"] for _, _, begun in runs.values()] == [lock.STEP_CAP, lock.STEP_CAP]
    assert caps == [(3e-12, False, "core_free"), (3e-12, True, "ten_cycle_late"), (3e-12, True, "ten_cycle_early"),
                    (lock.STEP_CAP, False, "core_free"), (lock.STEP_CAP, True, "ten_cycle_late"),
                    (lock.STEP_CAP, True, "ten_cycle_early")]
    assert names == ["ten_cycle_late", "ten_cycle_early", "free_again", "ten_cycle_late", "ten_cycle_early"]


def test_ten_cycle_pair_raises_any_other_failure(monkeypatch, tmp_path):
    fake = fake_lock_runs(60e-12, [])

    def run(corner, body, folder, params=None, stop=None, timeout=3600):
        if params["release"] < stop and Path(folder).name == "ten_cycle_late":
            raise lock.spice.SimulationError(f"{folder}: the transient stopped before 4.1e-08 s")
        return fake(corner, body, folder, params, stop, timeout)

    pair, _ = pair_with_runs(monkeypatch, tmp_path, run)
    with pytest.raises(lock.spice.SimulationError, match="stopped before"):
        pair()

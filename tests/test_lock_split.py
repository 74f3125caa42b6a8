# =============================================================================
# test_lock_split.py: split-run figures on edge trains with known answers
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from rxpll import lock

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


def test_sign_errors_fail_on_a_garbled_offset():
    with pytest.raises(ValueError):
        lock.sign_errors(ERRORS, 0.2 * ERRORS / 1e-12 * 1e-3, np.nan)


@pytest.mark.parametrize("changes", [[], [1e-3], [np.nan] * 6])
def test_sign_errors_fails_on_a_missing_or_garbled_change(changes):
    with pytest.raises(ValueError):
        lock.sign_errors(ERRORS, changes)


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


def fake_lock_runs(lag, stops, first_fb=4.2e-9, driver=30e-12, free_hz=N / TREF):
    """A stand-in for ngspice that writes the free run and the ten-cycle run.

    The free run's ph0 runs at free_hz, and in the ten-cycle run fb lags the
    reference by up to lag.
    """

    def run(corner, body, folder, params=None, stop=None, timeout=3600):
        stops.append(stop)
        ref = np.arange(params["ref_delay"], stop, TREF) + driver
        if params["release"] < stop:
            period = TREF * (1 + lag / (10 * TREF))
            fb = params["release"] + lock.RELEASE_AHEAD + period * np.arange(-5, 12)
        else:
            period = N / free_hz
            fb = first_fb + period * np.arange(stop // period + 1)
        ph0 = fb[0] + period / N * np.arange(len(fb) * N)
        time, ref_volts = square_edges(ref, stop, width=TREF / 2)
        _, fb_volts = square_edges(fb[(fb > 0) & (fb < stop - 50e-12)], stop, width=TREF / 2)
        _, ph0_volts = square_edges(ph0[(ph0 > 0) & (ph0 < stop - 50e-12)], stop, width=TREF / N / 2)
        Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(folder) / "lock.dat", np.column_stack([time, ref_volts, fb_volts, ph0_volts, -5e-3 + 0 * time]))
        np.savetxt(Path(folder) / "filter.dat", np.column_stack([time] + [0.35 + 0 * time] * 4))
        return {}

    return run


def test_free_run_places_the_release_on_its_last_divider_edge(monkeypatch, tmp_path):
    first_fb, stops = 4.2e-9, []
    monkeypatch.setattr(lock.spice, "run", fake_lock_runs(0.0, stops, first_fb, free_hz=N / TREF))
    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    start = lock.ten_cycle_start(Corner(), 10, 0.01, 2e9, 0.35, 3e-12)
    assert stops == [lock.SHORT_FREE_RUN]
    last = first_fb + TREF * np.floor((lock.SHORT_FREE_RUN - 0.2e-9 - first_fb) / TREF)
    assert start["release"] == pytest.approx(last - lock.RELEASE_AHEAD, abs=0.1e-12)
    assert (start["release"] + lock.RELEASE_AHEAD - start["ref_delay"]) % TREF == pytest.approx(lock.SHORT_STEP + 30e-12, abs=0.1e-12)
    assert start["tune"] == pytest.approx(0.01, abs=2e-6)
    assert start["cap"] == 3e-12


@pytest.mark.parametrize("offset_ppm", [400, -400])
def test_free_run_moves_the_tune_against_the_error_and_stretches_the_release(monkeypatch, tmp_path, offset_ppm):
    hz = N / TREF * (1 + offset_ppm * 1e-6)
    monkeypatch.setattr(lock.spice, "run", fake_lock_runs(0.0, [], free_hz=hz))
    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    start = lock.ten_cycle_start(Corner(), 10, 0.01, 2e9, 0.35, 3e-12)
    assert start["error"] == pytest.approx(offset_ppm * 1e-6 * N / TREF, rel=0.02)
    assert start["tune"] == pytest.approx(0.01 - offset_ppm * 1e-6 * N / TREF / 2e9, abs=2e-5)
    edge = 4.2e-9 + N / hz * np.floor((lock.SHORT_FREE_RUN - 0.2e-9 - 4.2e-9) * hz / N)
    assert start["release"] + lock.RELEASE_AHEAD == pytest.approx(edge * (1 + offset_ppm * 1e-6), abs=0.2e-12)


@pytest.mark.parametrize("offset_ppm", [1500, -1500])
def test_free_run_runs_again_after_a_large_correction(monkeypatch, tmp_path, offset_ppm):
    hz, stops, tunes = N / TREF * (1 + offset_ppm * 1e-6), [], []
    fake = fake_lock_runs(0.0, stops, free_hz=hz)

    def run(corner, body, folder, params=None, stop=None, timeout=3600):
        tunes.append(params["tune"])
        return fake(corner, body, folder, params, stop, timeout)

    monkeypatch.setattr(lock.spice, "run", run)
    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    start = lock.ten_cycle_start(Corner(), 10, 0.01, 2e9, 0.35, 2e-12)
    assert stops == [lock.SHORT_FREE_RUN] * 2
    assert tunes == [0.01, pytest.approx(start["tune"])]
    assert start["tune"] == pytest.approx(0.01 - offset_ppm * 1e-6 * N / TREF / 2e9, abs=2e-5)
    edge = 4.2e-9 + N / hz * np.floor((lock.SHORT_FREE_RUN - 0.2e-9 - 4.2e-9) * hz / N)
    assert start["release"] + lock.RELEASE_AHEAD == pytest.approx(edge, abs=0.2e-12)


def test_free_run_refuses_a_core_too_far_for_one_correction(monkeypatch, tmp_path):
    monkeypatch.setattr(lock.spice, "run", fake_lock_runs(0.0, [], free_hz=N / TREF * 1.01))
    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    with pytest.raises(lock.spice.SimulationError, match="too far"):
        lock.ten_cycle_start(Corner(), 10, 0.01, 2e9, 0.35, 3e-12)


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
    assert stops[1] == pytest.approx(release + lock.RELEASE_AHEAD + 10 * TREF + lock.SHORT_TAIL, abs=0.1e-12)
    values, errors = lock.ten_cycle_figures(wave, nodes, release, Corner())
    assert values["count_errors"] == 0
    assert errors[0] == pytest.approx(lock.SHORT_STEP, abs=0.1e-12)
    assert errors[-1] == pytest.approx(lock.SHORT_STEP + 0.9 * lag, abs=0.1e-12)
    assert values["ten_cycle_wander_ps"] == pytest.approx(0.9 * lag * 1e12, abs=0.1)
    assert values["power_mw"] == pytest.approx(3.5, rel=1e-3)


@pytest.mark.parametrize("offset", [2e-12, -1e-12])
def test_ten_cycle_run_starts_its_step_from_the_static_offset(monkeypatch, tmp_path, offset):
    start = lock.aimed(free_start(tmp_path, monkeypatch, 60e-12, []), offset)
    wave, nodes = lock.transistor_cycles(Corner(), 10, 0.35, start)
    _, errors = lock.ten_cycle_figures(wave, nodes, start["release"], Corner(), offset)
    assert errors[0] == pytest.approx(lock.SHORT_STEP + offset, abs=0.1e-12)


def test_ten_cycle_run_fails_when_the_tenth_period_outlasts_it(monkeypatch, tmp_path):
    start = free_start(tmp_path, monkeypatch, 800e-12, [])
    wave, nodes = lock.transistor_cycles(Corner(), 10, 0.35, start)
    with pytest.raises(ValueError, match="ends inside"):
        lock.ten_cycle_figures(wave, nodes, start["release"], Corner())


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


def test_split_bench_prints_every_figure_with_its_run(monkeypatch, tmp_path, capsys):
    errors = 20e-12 * np.exp(-np.arange(lock.CYCLES) / 4.0)
    caps, real_cycles = [], lock.transistor_cycles

    def cycles(corner, band, cm, start):
        caps.append(start["cap"])
        return real_cycles(corner, band, cm, start)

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
    assert lock.main(["--corner", "tt", "--workers", "1"]) == 0
    printed = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in printed if " = " in line and not line.startswith("#"))
    assert caps == [lock.SHORT_CAP]
    assert float(values["ten_cycle_step_cap_ps"]) == lock.SHORT_CAP * 1e12
    assert float(values["ctrl_cm_v"]) == pytest.approx(0.343, abs=1e-5)
    assert float(values["first_error_ps"]) == pytest.approx(20.0, abs=0.1)
    for name, run in lock.FIGURE_RUNS.items():
        assert f"# {name} from the {run.replace('_', '-')} run" in printed
        assert name in values
    assert values["count_errors"] == "0"
    assert float(values["ten_cycle_wander_ps"]) == pytest.approx(135.0, abs=0.1)
    assert float(values["ten_cycle_tune_v"]) == pytest.approx(0.005, abs=1e-5)
    assert [name for name in values if name.endswith("_cpu_s")] == [
        "ring_cpu_s", "cm_cpu_s", "free_cpu_s", "pfd_cpu_s", "settle_cpu_s", "ten_cycle_cpu_s", "pfd_mismatch_cpu_s",
        "bench_cpu_s"]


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


def test_ten_cycle_run_stopped_at_its_cap_repeats_its_free_run_at_the_transistor_cap(monkeypatch, tmp_path):
    fake, caps = fake_lock_runs(60e-12, []), []

    def run(corner, body, folder, params=None, stop=None, timeout=3600):
        caps.append((params["tmax"], params["release"] < stop))
        if params["tmax"] > lock.STEP_CAP and params["release"] < stop:
            raise lock.spice.SimulationError(f"{folder}: ngspice failed: Timestep too small; time = 3.6e-08")
        return fake(corner, body, folder, params, stop, timeout)

    monkeypatch.setattr(lock.spice, "run", run)
    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    start = lock.ten_cycle_free(Corner(), 10, 0.0, 2e9, 0.35, 3e-12)
    *_, start = lock.ten_cycle_runs(Corner(), 10, 0.0, 2e9, 0.35, start)
    assert start["cap"] == lock.STEP_CAP
    assert caps == [(3e-12, False), (3e-12, True), (lock.STEP_CAP, False), (lock.STEP_CAP, True)]

# =============================================================================
# test_lock.py: lock-run figures on signals with known answers
# =============================================================================

import numpy as np
import pytest

from rxpll import lock, ring

VDD = 0.7


def square(edges, stop, step=1e-12, width=None):
    """A 0-to-vdd square wave with 2 ps ramps rising at each edge."""
    time = np.arange(0.0, stop, step)
    volts = np.zeros_like(time)
    width = width if width is not None else np.min(np.diff(edges)) / 2
    for edge in edges:
        rise = np.clip((time - edge) / 2e-12 + 0.5, 0, 1)
        fall = np.clip((time - edge - width) / 2e-12 + 0.5, 0, 1)
        volts += VDD * (rise - fall)
    return time, volts


# -----------------------------------------------------------------------------
# Free run
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("hz", [4.0e9, 4.004e9, 3.996e9])
def test_settled_frequency_reads_the_last_edges(hz):
    stop = 22e-9
    edges = np.arange(0.3e-9, stop - 0.2e-9, 1 / hz)
    time, volts = square(edges, stop, step=0.5e-12)
    wave = {"time": time, "ph0": volts}
    assert lock.settled_frequency(wave, VDD) == pytest.approx(hz, rel=2e-5)


def test_settled_frequency_ignores_an_early_drift():
    stop = 22e-9
    early = np.arange(0.3e-9, 15e-9, 1 / 3.9e9)
    late = np.arange(early[-1] + 1 / 4e9, stop - 0.2e-9, 1 / 4e9)
    time, volts = square(np.concatenate([early, late]), stop, step=0.5e-12, width=100e-12)
    assert lock.settled_frequency({"time": time, "ph0": volts}, VDD) == pytest.approx(4e9, rel=2e-5)


def test_settled_frequency_needs_edges():
    time = np.linspace(0, 22e-9, 1000)
    with pytest.raises(Exception):
        lock.settled_frequency({"time": time, "ph0": np.zeros_like(time)}, VDD)


# -----------------------------------------------------------------------------
# Release point
# -----------------------------------------------------------------------------

def free_wave(fb_edges, driver_delay):
    time, fb = square(fb_edges, lock.PRE_RUN, step=1e-12, width=250e-12)
    _, ref = square(np.arange(0.0, lock.PRE_RUN, lock.TREF) + driver_delay, lock.PRE_RUN, step=1e-12,
                    width=lock.TREF / 2)
    return {"time": time, "fb": fb, "ref": ref}


@pytest.mark.parametrize("driver_delay", [25e-12, 60e-12])
def test_release_point_places_the_reference_20_ps_ahead(driver_delay):
    edges = np.arange(1.3e-9, lock.PRE_RUN, lock.TREF)
    release, ref_delay = lock.release_point(free_wave(edges, driver_delay), VDD)
    target = edges[edges > lock.PRE_RUN - 1.5 * lock.TREF][0]
    assert release == pytest.approx(target - lock.RELEASE_AHEAD, abs=1e-13)
    # the first reference edge at ref_in after release leads that fb edge by 20 ps
    first = ref_delay + driver_delay + np.ceil((release - ref_delay - driver_delay) / lock.TREF) * lock.TREF
    assert target - first == pytest.approx(20e-12, abs=0.2e-12)


def test_release_point_refuses_a_wrong_divider_period():
    edges = np.arange(1.3e-9, lock.PRE_RUN, 1.01 * lock.TREF)
    with pytest.raises(Exception, match="period"):
        lock.release_point(free_wave(edges, 25e-12), VDD)


# -----------------------------------------------------------------------------
# Lock figures
# -----------------------------------------------------------------------------

def lock_wave(errors, release=2e-9, hz=4e9, supply=-5e-3):
    ref = release + 0.5e-9 + np.arange(len(errors)) * lock.TREF
    fb = ref + errors
    stop = ref[-1] + lock.TREF
    time, ref_volts = square(ref, stop, width=2e-9)
    _, fb_volts = square(fb, stop, width=2e-9)
    _, out = square(np.arange(0.1e-9, stop - 0.2e-9, 1 / hz), stop, width=100e-12)
    return {"time": time, "ref": ref_volts, "fb": fb_volts, "ph0": out, "supply": np.full_like(time, supply)}


def test_figures_of_a_known_error_sequence():
    errors = np.concatenate([np.linspace(20e-12, 1e-12, 24), 3e-12 + 1e-12 * (np.arange(16) % 2)])
    values, measured = lock.figures(lock_wave(errors), 2e-9, VDD)
    assert measured == pytest.approx(errors, abs=0.05e-12)
    assert values["wander_ps"] == pytest.approx(1.0, abs=0.05)
    assert values["static_phase_ps"] == pytest.approx(3.5, abs=0.05)
    assert values["power_mw"] == pytest.approx(3.5, rel=1e-3)
    assert values["first_error_ps"] == pytest.approx(20.0, abs=0.05)
    assert values["spur_dbc"] < -60


def test_figures_keep_the_sign_of_an_early_fb():
    errors = np.full(40, -6e-12)
    values, measured = lock.figures(lock_wave(errors), 2e-9, VDD)
    assert measured[-1] == pytest.approx(-6e-12, abs=0.05e-12)
    assert values["static_phase_ps"] == pytest.approx(6.0, abs=0.05)


def test_figures_fail_on_a_missing_fb_edge():
    wave = lock_wave(np.full(40, 2e-12))
    wave["fb"][(wave["time"] > 101e-9) & (wave["time"] < 105.5e-9)] = 0.0
    with pytest.raises(ValueError):
        lock.figures(wave, 2e-9, VDD)


# -----------------------------------------------------------------------------
# Model agreement
# -----------------------------------------------------------------------------

def test_model_error_is_the_largest_difference_over_the_step():
    errors = np.array([20e-12, 10e-12, 5e-12, 2e-12])
    assert lock.model_error_pct(errors + np.array([0, 2e-12, -4e-12, 1e-12]), errors) == pytest.approx(20.0)
    assert lock.model_error_pct(errors - np.array([0, 2e-12, -4e-12, 1e-12]), errors) == pytest.approx(20.0)
    assert lock.model_error_pct(errors, errors + np.array([0, 0, 0, 8e-12])) == pytest.approx(40.0)


def test_model_error_refuses_unequal_runs():
    with pytest.raises(ValueError):
        lock.model_error_pct(np.zeros(39), np.zeros(40))
    with pytest.raises(ValueError):
        lock.model_error_pct(np.zeros(0), np.zeros(0))


# -----------------------------------------------------------------------------
# Tune correction and common mode
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("error_hz", [0.8e6, -0.8e6])
def test_corrected_tune_moves_against_the_error(error_hz):
    stop = lock.PRE_RUN
    edges = np.arange(0.3e-9, stop - 0.2e-9, 1 / (lock.N * lock.FREF + error_hz))
    time, volts = square(edges, stop, step=0.5e-12)
    tune, error, stretch = lock.corrected_tune({"time": time, "ph0": volts}, 0.01, 1.3e9, VDD)
    assert error == pytest.approx(error_hz, rel=0.01)
    assert tune == pytest.approx(0.01 - error_hz / 1.3e9, abs=2e-6)
    assert stretch == pytest.approx(1 + error_hz / 4e9, abs=1e-7)


def test_corrected_tune_refuses_a_far_ring():
    stop = lock.PRE_RUN
    edges = np.arange(0.3e-9, stop - 0.2e-9, 1 / 4.002e9)
    time, volts = square(edges, stop, step=0.5e-12)
    with pytest.raises(Exception, match="too far"):
        lock.corrected_tune({"time": time, "ph0": volts}, 0.0, 1.3e9, VDD)


def test_release_point_follows_the_stretch():
    edges = np.arange(1.3e-9, lock.PRE_RUN, lock.TREF)
    wave = free_wave(edges, 25e-12)
    plain, _ = lock.release_point(wave, VDD)
    stretched, _ = lock.release_point(wave, VDD, stretch=1 - 500e-6)
    target = edges[edges > lock.PRE_RUN - 1.5 * lock.TREF][0]
    assert plain - stretched == pytest.approx(target * 500e-6, abs=0.2e-12)


@pytest.mark.parametrize("tried, tune, slope", [
    ({0.0: -13e6, 0.05: 52e6}, 0.01, 1.3e9),
    ({0.0: 13e6, -0.05: -52e6}, -0.01, 1.3e9),
])
def test_secant_finds_the_zero_and_the_slope(tried, tune, slope):
    found, kvco = lock.secant(tried)
    assert found == pytest.approx(tune, abs=1e-9)
    assert kvco == pytest.approx(slope)


def band_curve(fast_hz, slow_hz, bend=0.0):
    """Mid-scale frequency of each band, its period rising from band 0 to 31 with a little bow."""
    def hz(band):
        x = band / 31
        return 1 / (1 / fast_hz + (1 / slow_hz - 1 / fast_hz) * (x + bend * x * (1 - x)))
    return hz


@pytest.mark.parametrize("fast_hz, slow_hz, bend", [
    (5.2e9, 3.4e9, 0.0), (4.4e9, 2.9e9, 0.1), (6.0e9, 3.9e9, -0.2), (5.0e9, 4.1e9, 0.0), (3.9e9, 2.5e9, 0.0)])
def test_near_band_picks_the_calibration_band_in_fewer_runs(fast_hz, slow_hz, bend):
    hz = band_curve(fast_hz, slow_hz, bend)
    runs = []
    expected, binary = ring.search_band(hz, 4e9)
    found, mid = lock.near_band(lambda band: runs.append(band) or hz(band), 4e9)
    assert found == expected
    assert len(runs) == len(set(runs)) <= len(binary)
    assert mid == {band: hz(band) for band in runs}


def test_near_band_needs_three_runs_near_the_nominal_curve():
    runs = []
    lock.near_band(lambda band: runs.append(band) or band_curve(5.0e9, 3.3e9)(band), 4e9)
    assert len(runs) <= 3


def test_near_band_keeps_the_nearer_of_the_bracketing_pair():
    # band 11 is 1 MHz fast of 4 GHz and band 12 3 MHz slow, then the other way round
    for low, high, expected in ((4.001e9, 3.997e9, 11), (4.003e9, 3.999e9, 12)):
        table = {band: 4.8e9 - 0.07e9 * band for band in range(32)}
        table[11], table[12] = low, high
        assert lock.near_band(table.__getitem__, 4e9)[0] == expected


def test_near_band_fails_on_a_band_without_frequency():
    with pytest.raises(ring.MeasurementError):
        lock.near_band(lambda band: float("nan"), 4e9)


def test_secant_refuses_a_falling_curve():
    with pytest.raises(Exception, match="Kvco"):
        lock.secant({0.0: 13e6, 0.05: -52e6})


def test_cycle_means_remove_the_pump_ripple_and_keep_a_drift():
    time = np.arange(0, 40e-9, 1e-12)
    ramp = 1e-3 * time / 40e-9
    signal = 0.35 + ramp + 5e-3 * np.sin(2 * np.pi * time / lock.TREF)
    means = lock.cycle_means({"time": time}, signal, 0.0, 40e-9)
    assert len(means) == 10
    assert np.ptp(means) == pytest.approx(0.9e-3, rel=0.02)


def test_release_state_is_taken_from_the_lock_point():
    time = np.linspace(0, 20e-9, 2001)
    nodes = {"time": time, "ctrl_p": 0.36 + 0 * time, "ctrl_n": 0.34 - 1e-4 + 0 * time,
             "zero_p": 0.36 + 0 * time, "zero_n": 0.34 + 2e-4 + 0 * time}
    c1, c2 = lock.release_state(nodes, 15e-9, 0.02)
    assert c1 == pytest.approx(-2e-4, abs=1e-9)
    assert c2 == pytest.approx(1e-4, abs=1e-9)


def test_filter_values_from_the_netlist(tmp_path):
    netlist = tmp_path / "filter.sp"
    netlist.write_text("Rzero_p   ctrl_p zero_p  {12k*res_scale}  $ zero\n"
                       "Cint_p    zero_p vss     {6.5p*cap_scale}  $ c1\n"
                       "Cshunt_p  ctrl_p vss     {250f*cap_scale}  $ c2\n")
    assert lock.filter_values(netlist) == pytest.approx((12e3, 6.5e-12, 0.25e-12))
    netlist.write_text("Rzero_p ctrl_p zero_p {12k*res_scale}\n")
    with pytest.raises(Exception):
        lock.filter_values(netlist)


# -----------------------------------------------------------------------------
# Free-run drift for the model
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [12e6, -12e6])
def test_ring_drift_fits_a_known_settling(amplitude):
    tau, f_end = 6e-9, 3.987e9
    edges = [0.3e-9]
    while edges[-1] < lock.PRE_RUN - 0.3e-9:
        edges.append(edges[-1] + 1 / (f_end + amplitude * np.exp(-edges[-1] / tau)))
    time, volts = square(np.array(edges), lock.PRE_RUN, step=0.25e-12, width=100e-12)
    found = lock.ring_drift({"time": time, "ph0": volts}, VDD)
    assert found[0] == pytest.approx(f_end, abs=0.1e6)
    assert found[1] == pytest.approx(amplitude, rel=0.1)
    assert found[2] == pytest.approx(tau, rel=0.1)


def test_model_start_splits_the_drift_at_the_correction_window():
    tau, amplitude, kvco = 6e-9, 12e6, 1.2e9
    c1, c2, drift, found_tau = lock.model_start((1e-4, 2e-4), (3.987e9, amplitude, tau), 16e-9, kvco)
    lasting = -amplitude * np.exp(-(lock.PRE_RUN - lock.FREE_RUN_WINDOW / 2) / tau) / kvco
    assert lasting < 0
    assert c1 == pytest.approx(1e-4 + lasting)
    assert c2 == pytest.approx(2e-4 + lasting)
    assert drift == pytest.approx(amplitude * np.exp(-16e-9 / tau) / kvco)
    assert found_tau == tau


# -----------------------------------------------------------------------------
# Common mode in lock
# -----------------------------------------------------------------------------

class Corner:
    vdd = VDD
    params = {}


@pytest.mark.parametrize("target", [0.343, 0.352])
def test_settled_common_mode_is_where_the_current_stops(monkeypatch, target):
    def current(args):
        _, _, start, _, _ = args
        level = start - 0.2e-3
        return level, -9.6e-6 * (level - target)

    monkeypatch.setattr(lock, "_cm_current", current)
    assert lock.settled_common_mode(Corner(), 0.0, 2e-12, workers=1) == pytest.approx(target, abs=1e-7)


def test_settled_common_mode_refuses_a_cmfb_that_pushes_away(monkeypatch):
    monkeypatch.setattr(lock, "_cm_current", lambda args: (args[2], 9.6e-6 * (args[2] - 0.343)))
    with pytest.raises(Exception, match="CMFB"):
        lock.settled_common_mode(Corner(), 0.0, 2e-12, workers=1)


# -----------------------------------------------------------------------------
# Whole bench on stored waves
# -----------------------------------------------------------------------------

def test_main_runs_from_lock_point_to_model(monkeypatch, tmp_path, capsys):
    errors = 20e-12 * np.exp(-np.arange(40) / 4.0)
    release = 2e-9
    wave = lock_wave(errors, release=release)
    time = wave["time"]
    nodes = {"time": time, "ctrl_p": 0.343 + 0.0025 + 0 * time, "ctrl_n": 0.343 - 0.0025 + 0 * time,
             "zero_p": 0.343 + 0.0025 + 0 * time, "zero_n": 0.343 - 0.0025 + 0 * time}
    free_edges = np.arange(0.3e-9, lock.PRE_RUN - 0.2e-9, 1 / 4e9)
    free_time, free_ph0 = square(free_edges, lock.PRE_RUN, step=0.5e-12)

    monkeypatch.setattr(lock, "run_folder", lambda name: tmp_path / name)
    monkeypatch.setattr(lock, "lock_point", lambda corner, folder, workers: (10, 0.005, 2.2e9))
    monkeypatch.setattr(lock, "settled_common_mode", lambda corner, tune, cap, workers: 0.343)
    monkeypatch.setattr(lock, "settle_tune", lambda *args: (0.005, 2.2e9, {"time": free_time, "ph0": free_ph0}, nodes))
    monkeypatch.setattr(lock, "release_point", lambda free, vdd, stretch: (release, 0.0))
    monkeypatch.setattr(lock, "pump_at_lock", lambda corner, tune: {"static_offset_ps": 0.0, "charge_gain_ua": 40.0})

    def lock_run(*args):
        (tmp_path / "lock").mkdir(exist_ok=True)
        return wave, nodes

    monkeypatch.setattr(lock, "lock_run", lock_run)
    assert lock.main(["--whole", "--corner", "tt", "--workers", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["first_error_ps"]) == pytest.approx(20.0, abs=0.05)
    assert float(printed["cm_drift_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert 0 <= float(printed["model_error_pct"]) < 100
    assert (tmp_path / "lock" / "model_errors.txt").is_file()

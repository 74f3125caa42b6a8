# =============================================================================
# test_bias.py: bias start-up figures on signals with known answers
# =============================================================================

import math

import numpy as np
import pytest

from rxpll import bias

STEP = 0.1e-9
STOP = 200e-9
VDD = 0.7


# -----------------------------------------------------------------------------
# Signals
# -----------------------------------------------------------------------------

def supply_ramp(time, ramp=1e-9):
    return VDD * np.clip(time / ramp, 0.0, 1.0)


def settling_current(time, delay, tau, final=10e-6):
    """Zero until delay, then an exponential rise to final with time constant tau."""
    return np.where(time < delay, 0.0, final * (1 - np.exp(-(time - delay) / tau)))


def printed(**changes):
    values = dict(ib_pump_ua=10.0, ib_tune_ua=10.2, ib_ring_ua=9.8, vload_lo_v=0.26, vload_hi_v=0.39,
                  vcm_v=0.349, tap_hi_mv=48.0, tap_lo_mv=52.0, supply_ua=150.0, supply_v=0.7,
                  startup_leg_na=0.1, sat_core_mv=330.0, sat_wide_mv=300.0, sat_pump_mv=270.0,
                  sat_tune_mv=330.0, sat_ring_mv=200.0, sat_push_mv=210.0, sat_pull_mv=205.0,
                  sat_feed_mv=180.0, sat_follow_mv=160.0, sweep_cold_c=-40.0, sweep_hot_c=125.0,
                  ring_mix_cold_ua=11.0, ring_mix_room_ua=10.0, ring_mix_hot_ua=8.0,
                  tune_mix_cold_ua=11.1, tune_mix_hot_ua=7.9,
                  flat_mix_cold_ua=9.5, flat_mix_room_ua=10.0, flat_mix_hot_ua=10.5)
    values.update(changes)
    return values


# -----------------------------------------------------------------------------
# Start-up time
# -----------------------------------------------------------------------------

def test_startup_time_of_an_exponential_rise():
    time = np.arange(0, STOP, STEP)
    current = settling_current(time, delay=2e-9, tau=5e-9)
    expected = 2e-9 + 5e-9 * math.log(1 / bias.SETTLE_TOLERANCE) - 0.99e-9
    found = bias.startup_time(time, supply_ramp(time), current)
    assert found == pytest.approx(expected, abs=STEP)


def test_startup_time_doubles_with_the_time_constant():
    time = np.arange(0, STOP, STEP)
    short = bias.startup_time(time, supply_ramp(time), settling_current(time, 0.99e-9, 5e-9))
    long = bias.startup_time(time, supply_ramp(time), settling_current(time, 0.99e-9, 10e-9))
    assert long / short == pytest.approx(2.0, rel=0.02)


def test_startup_time_counts_an_overshoot():
    time = np.arange(0, STOP, STEP)
    current = np.where(time < 30e-9, 15e-6, 10e-6)
    found = bias.startup_time(time, supply_ramp(time), current)
    assert found == pytest.approx(30e-9 - 0.99e-9, abs=STEP)


def test_startup_time_is_zero_when_settled_before_the_supply():
    time = np.arange(0, 1.5e-6, 1e-9)
    current = settling_current(time, delay=0.2e-6, tau=0.05e-6)
    assert bias.startup_time(time, supply_ramp(time, ramp=1e-6), current) == 0.0


def test_startup_time_measures_from_the_supply_end_value():
    time = np.arange(0, STOP, STEP)
    current = settling_current(time, delay=2e-9, tau=5e-9)
    sagging = 0.95 * supply_ramp(time)
    assert bias.startup_time(time, sagging, current) == pytest.approx(
        bias.startup_time(time, supply_ramp(time), current), abs=STEP)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "flat_time"])
def test_startup_time_refuses_garbled_samples(garble):
    time = np.arange(0, STOP, STEP)
    supply = supply_ramp(time)
    current = settling_current(time, 2e-9, 5e-9)
    if garble == "nan":
        current[100] = np.nan
    elif garble == "short":
        current = current[:-1]
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "flat_time":
        time = np.zeros_like(time)
    with pytest.raises(bias.MeasurementError):
        bias.startup_time(time, supply, current)


def test_startup_time_refuses_a_current_still_moving():
    time = np.arange(0, STOP, STEP)
    current = 10e-6 * time / STOP
    with pytest.raises(bias.MeasurementError, match="not settled"):
        bias.startup_time(time, supply_ramp(time), current)


def test_startup_time_refuses_a_dead_supply_or_current():
    time = np.arange(0, STOP, STEP)
    with pytest.raises(bias.MeasurementError, match="supply"):
        bias.startup_time(time, np.zeros_like(time), settling_current(time, 2e-9, 5e-9))
    with pytest.raises(bias.MeasurementError, match="current"):
        bias.startup_time(time, supply_ramp(time), np.zeros_like(time))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_figures_known_answer():
    found = bias.figures(printed(), printed(sat_ring_mv=150.0), 0.0, 30e-9)
    assert found["ib_ua"] == pytest.approx(10.0)
    assert found["tap_mv"] == pytest.approx(50.0)
    assert found["vcm_error_mv"] == pytest.approx(-1.0)
    assert found["power_uw"] == pytest.approx(105.0)
    assert found["saturation_mv"] == pytest.approx(150.0)
    assert found["startup_ns"] == pytest.approx(30.0)
    assert found["startup_slow_ns"] == 0.0


def test_figures_refuse_a_bias_that_did_not_start():
    dead = printed(ib_pump_ua=0.002, ib_tune_ua=0.002, ib_ring_ua=0.002)
    with pytest.raises(bias.MeasurementError, match="did not start on the fast ramp"):
        bias.figures(printed(), dead, 0.0, 30e-9)


def test_figures_refuse_ramps_that_disagree():
    with pytest.raises(bias.MeasurementError, match="different points"):
        bias.figures(printed(), printed(ib_ring_ua=19.6), 0.0, 30e-9)


def test_figures_refuse_missing_or_garbled_values():
    values = printed()
    del values["tap_lo_mv"]
    with pytest.raises(bias.MeasurementError, match="tap_lo_mv"):
        bias.figures(values, printed(), 0.0, 30e-9)
    with pytest.raises(bias.MeasurementError, match="not finite"):
        bias.figures(printed(vcm_v=math.nan), printed(), 0.0, 30e-9)


# -----------------------------------------------------------------------------
# Mixes over temperature
# -----------------------------------------------------------------------------

def test_mix_drift_known_answer():
    found = bias.figures(printed(), printed(), 0.0, 30e-9)
    assert found["ring_mix_drift_pct"] == pytest.approx(-30.0)
    assert found["flat_mix_drift_pct"] == pytest.approx(10.0)
    assert found["ring_mix_cold_ua"] == 11.0
    assert found["flat_mix_hot_ua"] == 10.5


def test_mix_drift_sign_follows_the_ends():
    rising = printed(ring_mix_cold_ua=8.0, ring_mix_hot_ua=11.0, tune_mix_cold_ua=8.0, tune_mix_hot_ua=11.0)
    assert bias.figures(rising, rising, 0.0, 30e-9)["ring_mix_drift_pct"] == pytest.approx(30.0)


def test_tune_current_off_the_ring_mix_fails():
    for changes in (dict(tune_mix_cold_ua=22.0), dict(tune_mix_hot_ua=4.0)):
        with pytest.raises(bias.MeasurementError, match="does not follow the ring mix"):
            bias.figures(printed(**changes), printed(), 0.0, 30e-9)


def test_sweep_over_the_wrong_range_fails():
    with pytest.raises(bias.MeasurementError, match="sweep ran"):
        bias.figures(printed(sweep_hot_c=25.0), printed(), 0.0, 30e-9)


def test_dead_mix_fails():
    with pytest.raises(bias.MeasurementError, match="did not start"):
        bias.figures(printed(flat_mix_hot_ua=0.0), printed(), 0.0, 30e-9)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def corner_of_run(monkeypatch, tmp_path, argv):
    """The corner that main hands to the bench, with the bench replaced by a stand-in."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    seen = []

    def stand_in(corner, folder):
        seen.append(corner)
        return {"ib_ua": 10.0}
    monkeypatch.setattr(bias, "bench", stand_in)
    assert bias.main(argv + ["--folder", str(tmp_path / "run")]) == 0
    return seen[0]


@pytest.mark.parametrize("argv", [["--corner", "slow_fast_passives"], ["slow_fast_passives"]])
def test_main_takes_a_crossing(monkeypatch, tmp_path, argv):
    corner = corner_of_run(monkeypatch, tmp_path, argv)
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("slow_fast_passives", "ss", 0.665, 125)
    assert corner.params["res_scale"] == 0.85


def test_main_refuses_two_corners(monkeypatch, tmp_path):
    with pytest.raises(SystemExit):
        corner_of_run(monkeypatch, tmp_path, ["slow_cold", "--corner", "fast_hot_low"])


def test_main_fails_loudly_on_an_unknown_corner(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bias.main(["--corner", "xx", "--folder", str(tmp_path)]) == 1
    assert "bias bench failed" in capsys.readouterr().err

# =============================================================================
# test_calibration.py: lock points and loop figures from the logic's codes
# =============================================================================

import math

import pytest

from rxpll import blocks, calibration, loop, plant
from rxpll.ring import MeasurementError

FILTER = {"r_ohm": 9e3, "c1_f": 8.5e-12, "c2_f": 0.35e-12}


def tanh_curve(centre=4e9, reach=0.3e9, width=0.15):
    return lambda tune: centre + reach * math.tanh(tune / width)


# -----------------------------------------------------------------------------
# Lock point and local slope
# -----------------------------------------------------------------------------

def test_local_slope_of_a_known_curve():
    curve = tanh_curve()
    tune = calibration.lock_tune(curve, 4.1e9)
    assert curve(tune) == pytest.approx(4.1e9, rel=1e-9)
    expected = 0.3e9 / 0.15 / math.cosh(tune / 0.15) ** 2
    assert calibration.local_slope(curve, tune) == pytest.approx(expected, rel=1e-4)


def test_local_slope_is_not_the_secant():
    curve = tanh_curve()
    secant = (curve(0.1) - curve(-0.1)) / 0.2
    assert calibration.local_slope(curve, 0.0) > 1.05 * secant


def test_local_slope_through_the_plant_curve():
    tanh = tanh_curve()
    points = [[tune, tanh(tune)] for tune in (-0.2, -0.1, 0.0, 0.1, 0.2)]
    curve = plant.Curve(points, "test")
    assert calibration.local_slope(curve, 0.02) == pytest.approx(0.3e9 / 0.15 / math.cosh(0.02 / 0.15) ** 2, rel=0.05)


def test_lock_outside_the_fine_range_fails():
    with pytest.raises(MeasurementError):
        calibration.lock_tune(tanh_curve(), 4.5e9)


def test_falling_curve_fails():
    with pytest.raises(MeasurementError):
        calibration.local_slope(lambda tune: 4e9 - 1e9 * tune, 0.0)


def test_loop_figures_match_the_loop_model():
    bandwidth, margin, closed = calibration.loop_figures(1.6e9, 16, 44.8e-6, FILTER)
    model = loop.Loop(kvco=1.6e9, n=16, icp=44.8e-6, r=9e3, c1=8.5e-12, c2=0.35e-12, fref=250e6)
    assert bandwidth == pytest.approx(loop.crossover_hz(model))
    assert margin == pytest.approx(loop.phase_margin_deg(model))
    assert closed > bandwidth
    doubled, _, _ = calibration.loop_figures(1.6e9, 16, 2 * 44.8e-6, FILTER)
    assert doubled > 1.6 * bandwidth


# -----------------------------------------------------------------------------
# Rows from the logic's results
# -----------------------------------------------------------------------------

def record(bands=(10, 11)):
    curve = tanh_curve(centre=4.0e9)
    return {"corner": "tt", "fref_hz": 250e6,
            "bands": {str(band): [[tune, curve(tune) * (1 - 0.02 * (band - 10))] for tune in (-0.2, -0.1, 0, 0.1, 0.2)]
                      for band in bands},
            "preset_tune_v": {"mid": 0.0, "low": -0.1, "high": 0.1},
            "icp_per_code_a": [(16 + code) * 1.4e-6 for code in range(32)],
            "filter": FILTER, "static_offset_s": 0.0, "source": "test"}


def result(band, trim, cal_fail=False):
    return {"band": band, "trim": trim, "kvco_count": 100, "cal_fail": cal_fail, "trim_limit": False,
            "band_out_of_range": False, "locked": not cal_fail}


def test_calibrated_rows_use_the_code_the_logic_left(monkeypatch):
    monkeypatch.setattr(calibration, "N_VALUES", (16,))
    low = calibration.calibrated_rows(record(), {16: result(10, 4)})[16]
    high = calibration.calibrated_rows(record(), {16: result(10, 28)})[16]
    assert high["bandwidth_hz"] / low["bandwidth_hz"] == pytest.approx(44 / 20, rel=0.15)
    assert low["tune_v"] == pytest.approx(0.0, abs=1e-6)


def test_calibrated_rows_missing_band_fails(monkeypatch):
    monkeypatch.setattr(calibration, "N_VALUES", (16,))
    with pytest.raises(plant.PlantError):
        calibration.calibrated_rows(record(), {16: result(12, 10)})


def test_calibrated_rows_keep_a_failed_calibration(monkeypatch):
    monkeypatch.setattr(calibration, "N_VALUES", (16,))
    rows = calibration.calibrated_rows(record(), {16: result(10, 31, cal_fail=True)})
    assert rows[16]["failed"]
    assert blocks.summary(rows)["bandwidth_min_mhz"] == 0.0


def test_calibrate_measured_measures_a_band_the_logic_keeps(monkeypatch, tmp_path):
    monkeypatch.setattr(calibration, "N_VALUES", (16,))
    data = record(bands=(10, 11))
    data["bands"]["11"] = data["bands"]["11"][::2]
    data["measured_bands"] = [10]
    swept = []

    def sweep(condition, band, tunes, folder, hz=None):
        swept.append(band)
        return {tune: 3.9e9 + 1e9 * tune for tune in tunes}

    calls = []

    def calibrate(plant_dict, n_values, folder):
        calls.append(folder)
        return {16: result(11, 12)}

    monkeypatch.setattr(calibration.fit, "sweep", sweep)
    results = calibration.calibrate_measured(None, data, tmp_path, calibrate)
    assert swept == [11] and len(calls) == 2
    assert results[16]["band"] == 11
    assert len(data["bands"]["11"]) == 5


def test_calibrate_measured_gives_up_after_its_attempts(monkeypatch, tmp_path):
    monkeypatch.setattr(calibration, "N_VALUES", (16,))
    data = record(bands=(10,))
    data["measured_bands"] = [10]
    monkeypatch.setattr(calibration.fit, "sweep", lambda *args, **kwargs: {-0.2: math.nan})
    with pytest.raises((MeasurementError, plant.PlantError)):
        calibration.calibrate_measured(None, data, tmp_path, lambda *args: {16: result(12, 12)}, attempts=1)

# =============================================================================
# test_tune.py: common-mode rejection arithmetic and operating-point parsing
# =============================================================================

import math

import pytest

from rxpll import tune
from rxpll.ring import MeasurementError

F0 = 4.0e9


def frequencies(kdiff, kcm_low, kcm_high):
    return {
        (-tune.DELTA, 0.0): F0 - kdiff * tune.DELTA,
        (tune.DELTA, 0.0): F0 + kdiff * tune.DELTA,
        (0.0, -tune.CM_STEP): F0 - kcm_low * tune.CM_STEP,
        (0.0, 0.0): F0,
        (0.0, tune.CM_STEP): F0 + kcm_high * tune.CM_STEP,
    }


# -----------------------------------------------------------------------------
# Slopes and rejection
# -----------------------------------------------------------------------------

def test_known_slopes():
    kdiff, low, high = tune.slopes(frequencies(1.6e9, -0.05e9, 0.08e9))
    assert kdiff == pytest.approx(1.6e9, rel=1e-9)
    assert low == pytest.approx(-0.05e9, rel=1e-6)
    assert high == pytest.approx(0.08e9, rel=1e-6)


def test_slope_signs_follow_the_frequencies():
    kdiff, low, high = tune.slopes(frequencies(-1.6e9, 0.05e9, -0.08e9))
    assert kdiff < 0 and low > 0 and high < 0


@pytest.mark.parametrize("low, high", [(-0.04e9, 0.16e9), (0.16e9, -0.04e9), (-0.16e9, 0.04e9)])
def test_larger_common_mode_slope_decides(low, high):
    assert tune.rejection(1.6e9, low, high) == pytest.approx(10.0)


def test_negative_differential_slope_gives_positive_rejection():
    assert tune.rejection(-1.6e9, 0.02e9, 0.01e9) == pytest.approx(80.0)


def test_rejection_from_frequencies():
    kdiff, low, high = tune.slopes(frequencies(1.58e9, -0.43e9, -1.29e9))
    assert tune.rejection(kdiff, low, high) == pytest.approx(1.58 / 1.29, rel=1e-6)


def test_flat_common_mode_is_infinite():
    assert tune.rejection(1.6e9, 0.0, 0.0) == math.inf


@pytest.mark.parametrize("key", [(-tune.DELTA, 0.0), (0.0, tune.CM_STEP), (0.0, 0.0)])
@pytest.mark.parametrize("value", [None, math.nan, math.inf, 0.0, -4e9])
def test_missing_or_bad_frequency_fails(key, value):
    hz = frequencies(1.6e9, 0.01e9, 0.02e9)
    if value is None:
        del hz[key]
    else:
        hz[key] = value
    with pytest.raises(MeasurementError):
        tune.slopes(hz)


@pytest.mark.parametrize("slopes", [(math.nan, 0.0, 0.0), (1.6e9, math.inf, 0.0), (1.6e9, 0.0, None),
                                    (0.0, 0.01e9, 0.01e9)])
def test_bad_slope_fails(slopes):
    with pytest.raises(MeasurementError):
        tune.rejection(*slopes)


# -----------------------------------------------------------------------------
# Operating points
# -----------------------------------------------------------------------------

DEVICES = [name for name, _, _ in tune.OUTPUT_DEVICES + tune.PAIR_DEVICES]


def point_line(cm, tune_v, margin=0.1, pair_margin=0.05, ids=None):
    ids = dict(dict(nout_p=20e-6 + 50e-6 * tune_v, nsubtract_p=20e-6 + 50e-6 * tune_v,
                    nout_n=20e-6 - 50e-6 * tune_v, nsubtract_n=20e-6 - 50e-6 * tune_v), **(ids or {}))
    fields = []
    for name in DEVICES:
        vdssat = 0.1
        head = pair_margin if name.startswith("nsink") else margin
        fields += [f"{head + vdssat:.6f}", "0", f"{vdssat:.6f}", f"{ids.get(name, 20e-6):.6e}"]
    return f"point {cm:+.3f} {tune_v:+.3f} " + " ".join(fields)


def whole_log(overrides=None):
    overrides = overrides or {}
    return "\n".join(point_line(cm, tune_v, **overrides.get((cm, tune_v), {}))
                     for cm in tune.DC_CM for tune_v in tune.DC_TUNE)


def test_margins_and_currents():
    table = tune.parse_dc(whole_log({(0.1, -0.2): dict(margin=-0.03), (-0.1, 0.2): dict(pair_margin=-0.08)}))
    figures = tune.dc_figures(table)
    assert figures["sink_margin_mv"] == pytest.approx(-30.0)
    assert figures["pair_sink_margin_mv"] == pytest.approx(-80.0)
    # I0 of 20 uA a side and 100 uA/V of split a side
    assert figures["sum_ua"] == pytest.approx(40.0)
    assert figures["sum_spread_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["steer_pct"] == pytest.approx(100.0)
    assert figures["split_low_pct"] == pytest.approx(0.0, abs=1e-9)


def test_split_that_moves_with_common_mode():
    table = tune.parse_dc(whole_log({(-0.1, 0.1): dict(ids=dict(nout_p=30e-6)),
                                     (0.1, 0.1): dict(ids=dict(nout_n=20e-6))}))
    figures = tune.dc_figures(table)
    assert figures["split_low_pct"] == pytest.approx(25.0)
    assert figures["split_high_pct"] == pytest.approx(-25.0)


def test_pair_that_does_not_steer_fails():
    flat = {(cm, tune_v): dict(ids=dict(nout_p=20e-6, nout_n=20e-6, nsubtract_p=20e-6, nsubtract_n=20e-6))
            for cm in tune.DC_CM for tune_v in tune.DC_TUNE}
    with pytest.raises(MeasurementError, match="does not steer"):
        tune.dc_figures(tune.parse_dc(whole_log(flat)))


def test_tune_currents_take_the_right_signs():
    row = {name: (0.1, 0.0) for name in DEVICES}
    row.update(nsource_p=(0.1, 35e-6), nsource_n=(0.1, 35e-6), nout_p=(0.1, 30e-6), nout_n=(0.1, 10e-6),
               nsubtract_p=(0.1, 30e-6), nsubtract_n=(0.1, 10e-6))
    itune_p, itune_n = tune.tune_currents(row)
    assert itune_p == pytest.approx(55e-6)
    assert itune_n == pytest.approx(15e-6)


def test_missing_point_fails():
    lines = whole_log().split("\n")
    with pytest.raises(MeasurementError, match="missing"):
        tune.parse_dc("\n".join(lines[:-1]))


@pytest.mark.parametrize("garble", ["short", "word"])
def test_garbled_point_fails(garble):
    lines = whole_log().split("\n")
    lines[3] = lines[3].rsplit(" ", 1)[0] if garble == "short" else lines[3].replace("0.1", "x", 1)
    with pytest.raises(MeasurementError, match="unparsed"):
        tune.parse_dc("\n".join(lines))


# -----------------------------------------------------------------------------
# Later window for an unsettled run
# -----------------------------------------------------------------------------

def band_frequency(band):
    return 6e9 / (1 + 0.03 * band)


def scripted_timed(monkeypatch, unsettled):
    """timed replaced by a ring whose runs at (band, tune, cm) in unsettled fail before ring.SETTLED_START."""
    calls = []

    def stand_in(corner, band, run_tune, cm, folder, start=tune.START, periods=tune.PERIODS):
        calls.append((band, run_tune, cm, start, periods))
        if (band, run_tune, cm) in unsettled and start < tune.ring.SETTLED_START:
            raise tune.ring.UnsettledError(f"band {band} drifts")
        early = 1.01 if start < tune.ring.SETTLED_START else 1.0
        hz = band_frequency(band) * (1 + 0.4 * run_tune + 0.01 * cm) * early
        return hz, hz / early
    monkeypatch.setattr(tune, "timed", stand_in)
    return calls


def test_settled_runs_keep_the_short_window(monkeypatch, tmp_path):
    calls = scripted_timed(monkeypatch, set())
    found = tune.ring_figures(None, tmp_path)
    assert found["start_ns"] == pytest.approx(tune.START * 1e9)
    assert {call[3] for call in calls} == {tune.START}
    assert found["kdiff_ghz_per_v"] == pytest.approx(0.4 * band_frequency(found["band"]) * 1.01 / 1e9)


def test_one_unsettled_run_repeats_every_run_later(monkeypatch, tmp_path):
    calls = scripted_timed(monkeypatch, set())
    band = tune.ring_figures(None, tmp_path)["band"]
    calls = scripted_timed(monkeypatch, {(band, 0.0, tune.CM_STEP)})
    found = tune.ring_figures(None, tmp_path)
    assert found["start_ns"] == pytest.approx(tune.ring.SETTLED_START * 1e9)
    late = [call for call in calls if call[3] == tune.ring.SETTLED_START]
    assert {call[:3] for call in late} == {call[:3] for call in calls}
    assert all(call[4] == tune.ring.SETTLED_PERIODS for call in late)
    # slopes from the later window alone
    assert found["kdiff_ghz_per_v"] == pytest.approx(0.4 * band_frequency(band) / 1e9)
    assert found["settle_ppm"] == pytest.approx(0.0, abs=1e-6)


def test_unsettled_in_the_later_window_fails(monkeypatch, tmp_path):
    def never(corner, band, run_tune, cm, folder, start=tune.START, periods=tune.PERIODS):
        raise tune.ring.UnsettledError(f"band {band} drifts from {start:g} s")
    monkeypatch.setattr(tune, "timed", never)
    with pytest.raises(tune.ring.UnsettledError, match="2.5e-09"):
        tune.ring_figures(None, tmp_path)

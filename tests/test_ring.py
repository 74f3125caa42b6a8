# =============================================================================
# test_ring.py: ring frequency and band figures on known signals
# =============================================================================

import math
import signal

import numpy as np
import pytest

from rxpll import ring

VDD = 0.7
STEP = 1e-12


# -----------------------------------------------------------------------------
# Signals
# -----------------------------------------------------------------------------

def sine(hz, length=3e-9, phase=0.3, offset=0.35, amplitude=0.3):
    time = np.arange(0.0, length, STEP)
    return time, offset + amplitude * np.sin(2 * math.pi * hz * time + phase)


def square(hz, length=3e-9, duty=0.3):
    time = np.arange(0.0, length, STEP)
    return time, np.where(np.mod(time * hz, 1.0) < duty, VDD, 0.0)


# -----------------------------------------------------------------------------
# Frequency
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("hz", [2.3e9, 4.0e9, 6.6e9])
def test_sine_frequency(hz):
    time, volts = sine(hz)
    assert ring.frequency(time, volts, start=0.4e-9) == pytest.approx(hz, rel=1e-4)


def test_square_with_uneven_duty():
    time, volts = square(3.25e9)
    assert ring.frequency(time, volts, start=0.4e-9) == pytest.approx(3.25e9, rel=2e-3)


def test_level_follows_the_swing():
    time, volts = sine(4e9, offset=0.5, amplitude=0.15)
    assert ring.frequency(time, volts) == pytest.approx(4e9, rel=1e-4)


def test_start_drops_the_start_up():
    time, volts = sine(4e9)
    early = time < 1e-9
    volts[early] = 0.35 + 0.3 * np.sin(2 * math.pi * 2e9 * time[early])
    assert ring.frequency(time, volts, start=1.2e-9) == pytest.approx(4e9, rel=1e-4)


def test_unsettled_periods_fail():
    time = np.arange(0.0, 3e-9, STEP)
    chirp = 0.35 + 0.3 * np.sin(2 * math.pi * (3e9 * time + 0.5 * 4e17 * time ** 2))
    with pytest.raises(ring.UnsettledError, match="not settled"):
        ring.frequency(time, chirp)


def test_flat_line_fails():
    time = np.arange(0.0, 3e-9, STEP)
    with pytest.raises(ring.MeasurementError, match="does not oscillate"):
        ring.frequency(time, np.full_like(time, 0.35))


def test_too_few_periods_fail():
    time, volts = sine(1e9, length=1.5e-9)
    with pytest.raises(ring.MeasurementError, match="rising edges"):
        ring.frequency(time, volts)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "empty", "two_d"])
def test_garbled_input_fails(garble):
    time, volts = sine(4e9)
    if garble == "nan":
        volts[100] = np.nan
    elif garble == "short":
        volts = volts[:-1]
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "empty":
        time, volts = time[:0], volts[:0]
    else:
        volts = np.vstack([volts, volts])
    with pytest.raises(ring.MeasurementError):
        ring.frequency(time, volts)


# -----------------------------------------------------------------------------
# Later window for an unsettled bench
# -----------------------------------------------------------------------------

def scripted_points(monkeypatch, unsettled):
    """point replaced by a stand-in that fails to settle at the (band, tune) in unsettled from START; the calls are returned."""
    calls = []

    def stand_in(corner, band, tune, folder, start=ring.START, periods=ring.PERIODS, hz=None, cm=0.0):
        calls.append(dict(band=band, tune=tune, start=start, periods=periods, hz=hz))
        if (band, tune) in unsettled and start < ring.SETTLED_START:
            raise ring.UnsettledError(f"band {band} drifts")
        if (band, tune) in unsettled.get("always", ()):
            raise ring.UnsettledError(f"band {band} drifts late")
        return 6e9 / (1 + 0.03 * band) * (1 + 0.4 * tune) * (1.02 if start < ring.SETTLED_START else 1.0), 1.0
    monkeypatch.setattr(ring, "point", stand_in)
    return calls


def test_settled_bench_keeps_the_short_window(monkeypatch, tmp_path):
    calls = scripted_points(monkeypatch, {})
    table, start = ring.bench_curves(None, tmp_path, (0, 1), (-0.2, 0.2), workers=1)
    assert start == ring.START
    assert {call["start"] for call in calls} == {ring.START}
    assert table[(0, 0.2)] == pytest.approx(6e9 * 1.08 * 1.02)
    assert set(table) == {(0, -0.2), (0, 0.2), (1, -0.2), (1, 0.2), (0, 0.0), (31, 0.0)}


@pytest.mark.parametrize("unsettled", [(0, 0.0), (1, 0.2)])
def test_unsettled_point_sends_every_point_to_the_later_window(monkeypatch, tmp_path, unsettled):
    calls = scripted_points(monkeypatch, {unsettled: True})
    table, start = ring.bench_curves(None, tmp_path, (0, 1), (-0.2, 0.2), workers=1)
    assert start == ring.SETTLED_START
    late = [call for call in calls if call["start"] == ring.SETTLED_START]
    assert {(call["band"], call["tune"]) for call in late} == set(table)
    assert all(call["periods"] == ring.SETTLED_PERIODS for call in late)
    # every figure from the later window, none from the short one
    assert table[(1, -0.2)] == pytest.approx(6e9 / 1.03 * 0.92)
    assert table[(0, 0.2)] == pytest.approx(6e9 * 1.08)


def test_run_lengths_follow_the_end_bands_of_the_same_window(monkeypatch, tmp_path):
    calls = scripted_points(monkeypatch, {(1, -0.2): True})
    ring.bench_curves(None, tmp_path, (0, 1), (-0.2, 0.2), workers=1)
    late = [call for call in calls if call["start"] == ring.SETTLED_START and call["hz"] is not None]
    mid_hz = {0: 6e9, 31: 6e9 / (1 + 0.03 * 31)}
    assert late and all(call["hz"] == pytest.approx(ring.expected_hz(mid_hz, call["band"], call["tune"]))
                        for call in late)


def test_bench_unsettled_in_the_later_window_fails(monkeypatch, tmp_path):
    scripted_points(monkeypatch, {(0, 0.2): True, "always": [(0, 0.2)]})
    with pytest.raises(ring.UnsettledError, match="late"):
        ring.bench_curves(None, tmp_path, (0, 1), (-0.2, 0.2), workers=1)


def test_other_failure_is_not_run_again(monkeypatch, tmp_path):
    calls = []

    def dead(corner, band, tune, folder, start=ring.START, periods=ring.PERIODS, hz=None, cm=0.0):
        calls.append(start)
        raise ring.MeasurementError("swing of 0.020 V: the ring does not oscillate")
    monkeypatch.setattr(ring, "point", dead)
    with pytest.raises(ring.MeasurementError, match="does not oscillate"):
        ring.bench_curves(None, tmp_path, (0, 1), (-0.2, 0.2), workers=1)
    assert calls == [ring.START]


# -----------------------------------------------------------------------------
# Band figures
# -----------------------------------------------------------------------------

def linear_curves(centres, fine=0.16):
    """Curves of bands with the given mid-scale frequencies and a fine range of fine x centre."""
    curves = {}
    for band, centre in enumerate(centres):
        for tune in ring.TUNES:
            curves[(band, tune)] = centre * (1 + fine * tune / 0.4)
    return curves


def test_range_and_kvco():
    figures = ring.figures(linear_curves([6e9, 5e9, 4e9]))
    assert figures["fmax_ghz"] == pytest.approx(6.48)
    assert figures["fmin_ghz"] == pytest.approx(3.68)
    assert figures["kvco_band01_ghz_per_v"] == pytest.approx(2.0)


def test_overlap_share_of_the_slower_band():
    # band 1 spans 4.6 to 5.4 GHz, band 0 reaches down to 5.0 GHz: half of band 1
    curves = {(0, -0.2): 5.0e9, (0, 0.0): 5.5e9, (0, 0.2): 6.0e9,
              (1, -0.2): 4.6e9, (1, 0.0): 5.0e9, (1, 0.2): 5.4e9}
    assert ring.figures(curves)["overlap_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_overlap_takes_the_worst_pair(order):
    centres = [6.0e9, 5.8e9, 5.2e9] if order == "worst_last" else [6.0e9, 5.4e9, 5.2e9]
    curves = linear_curves(centres)
    worst = min((c2 * 1.08 - c1 * 0.92) / (c2 * 0.16) * 100 for c1, c2 in zip(centres, centres[1:]))
    assert ring.figures(curves)["overlap_pct"] == pytest.approx(worst)
    assert worst < 50


def test_gap_between_bands_is_negative_overlap():
    curves = linear_curves([6.0e9, 4.0e9])
    assert ring.figures(curves)["overlap_pct"] < 0


def test_missing_point_fails():
    curves = linear_curves([6e9, 5e9])
    del curves[(1, 0.2)]
    with pytest.raises(ring.MeasurementError, match="band 1"):
        ring.figures(curves)


def test_failed_point_fails():
    curves = linear_curves([6e9, 5e9])
    curves[(0, 0.0)] = math.nan
    with pytest.raises(ring.MeasurementError):
        ring.figures(curves)


def test_no_curves_fail():
    with pytest.raises(ring.MeasurementError):
        ring.figures({})


# -----------------------------------------------------------------------------
# Band pick
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("mid", [{9: 4.10e9, 10: 3.95e9}, {10: 3.95e9, 9: 4.10e9}])
def test_pick_band_nearest_in_both_orders(mid):
    assert ring.pick_band(mid, 4e9) == 10


def test_pick_band_other_side():
    assert ring.pick_band({9: 4.04e9, 10: 3.90e9}, 4e9) == 9


# -----------------------------------------------------------------------------
# Range over every band
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("centres, slowest, fastest", [
    ([4.0e9, 5.0e9, 4.5e9], 0, 1),
    ([5.0e9, 4.0e9, 4.5e9], 1, 0),
    ([4.5e9, 5.0e9, 4.0e9], 2, 1),
    ([4.5e9, 4.0e9, 5.0e9], 1, 2),
])
def test_range_ends_come_from_any_band(centres, slowest, fastest):
    figures = ring.figures(linear_curves(centres))
    assert figures["fmin_ghz"] == pytest.approx(0.92 * centres[slowest] / 1e9)
    assert figures["fmax_ghz"] == pytest.approx(1.08 * centres[fastest] / 1e9)


# -----------------------------------------------------------------------------
# Overlap of a known set of bands
# -----------------------------------------------------------------------------

def capacitor_bands(fastest=5.0e9, step=0.02, bands=32):
    """Mid-scale frequencies of bands whose period grows by step of band 0's for every code."""
    return [fastest / (1 + step * band) for band in range(bands)]


def test_overlap_of_thirty_two_bands():
    # Each band spans 0.92 to 1.08 of its centre. Band b+1 is slower by
    # 1 / (1 + 0.02 / (1 + 0.02 b)), least at band 0, so the worst pair is
    # (0, 1): (1.08 - 0.92 x 1.02) / 0.16 = 88.5%.
    figures = ring.figures(linear_curves(capacitor_bands()))
    assert figures["overlap_pct"] == pytest.approx((1.08 - 0.92 * 1.02) / 0.16 * 100, rel=1e-9)
    assert figures["overlap_pct"] == pytest.approx(88.5, abs=0.01)


def test_overlap_is_not_symmetric_in_the_pair():
    # band 1 spans 4.0 to 4.4 GHz and band 0 reaches down to 4.3 GHz, a
    # quarter of band 1's fine range; band 0's own range is 4.3 to 5.3 GHz
    curves = {(0, -0.2): 4.3e9, (0, 0.0): 4.8e9, (0, 0.2): 5.3e9,
              (1, -0.2): 4.0e9, (1, 0.0): 4.2e9, (1, 0.2): 4.4e9}
    assert ring.figures(curves)["overlap_pct"] == pytest.approx(25.0)


# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------

def counted(mid, limit=64):
    """measure() over mid-scale frequencies that fails after limit calls, so a search that loops ends."""
    calls = []

    def measure(band):
        calls.append(band)
        if len(calls) > limit:
            raise RuntimeError("the band search does not end")
        return mid[band]
    return measure


@pytest.fixture
def deadline():
    """Fails a band search that loops without measuring, which no call count can catch."""
    def expire(signum, frame):
        raise RuntimeError("the band search does not end")
    previous = signal.signal(signal.SIGALRM, expire)
    signal.alarm(2)
    try:
        yield
    finally:
        signal.alarm(0)
        signal.signal(signal.SIGALRM, previous)


MID = capacitor_bands(fastest=5.0e9, step=0.025)


@pytest.mark.usefixtures("deadline")
@pytest.mark.parametrize("band", range(ring.BANDS))
@pytest.mark.parametrize("side", [1.002, 0.998])
def test_search_picks_the_band_beside_the_target(band, side):
    target = MID[band] * side
    picked, _ = ring.search_band(counted(MID), target)
    assert picked == band


@pytest.mark.usefixtures("deadline")
@pytest.mark.parametrize("band", range(ring.BANDS - 1))
@pytest.mark.parametrize("share, expected", [(0.4, 0), (0.6, 1)])
def test_search_picks_the_nearer_of_two_bands(band, share, expected):
    # share of the way from this band's mid-scale frequency down to the next band's
    target = MID[band] + share * (MID[band + 1] - MID[band])
    picked, _ = ring.search_band(counted(MID), target)
    assert picked == band + expected


@pytest.mark.usefixtures("deadline")
@pytest.mark.parametrize("target, expected", [(6.0e9, 0), (1.0e9, ring.BANDS - 1)])
def test_search_reaches_the_end_bands(target, expected):
    picked, _ = ring.search_band(counted(MID), target)
    assert picked == expected


@pytest.mark.usefixtures("deadline")
def test_search_measures_what_it_returns():
    picked, mid = ring.search_band(counted(MID), 4.0e9)
    assert picked in mid
    assert all(mid[band] == MID[band] for band in mid)


@pytest.mark.usefixtures("deadline")
def test_search_fails_on_a_band_without_frequency():
    broken = list(MID)
    broken[16] = math.nan
    with pytest.raises(ring.MeasurementError, match="band 16"):
        ring.search_band(counted(broken), MID[16])

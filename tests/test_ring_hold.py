# =============================================================================
# test_ring_hold.py: held-band margin, band search and run checks
# =============================================================================

import math

import pytest

from rxpll import ring_hold, spice
from rxpll.ring import MeasurementError

GHZ = 1e9


# -----------------------------------------------------------------------------
# Hold margin
# -----------------------------------------------------------------------------

def test_margin_inside_the_range():
    margin, worst = ring_hold.hold_margin(4 * GHZ, {"a": 3.7 * GHZ}, {"a": 4.2 * GHZ})
    assert margin == pytest.approx(0.2 * GHZ)
    assert worst == ("high", "a")


def test_margin_is_negative_outside_the_range():
    margin, worst = ring_hold.hold_margin(4 * GHZ, {"warm": 4.3 * GHZ}, {"warm": 4.9 * GHZ})
    assert margin == pytest.approx(-0.3 * GHZ)
    assert worst == ("low", "warm")


def test_margin_below_the_range_is_negative_at_the_high_end():
    margin, worst = ring_hold.hold_margin(4 * GHZ, {"cold": 3.1 * GHZ}, {"cold": 3.6 * GHZ})
    assert margin == pytest.approx(-0.4 * GHZ)
    assert worst == ("high", "cold")


@pytest.mark.parametrize("order", [1, -1])
def test_margin_takes_the_worst_case_in_either_order(order):
    lows = dict(list({"hot": 3.9 * GHZ, "cold": 3.5 * GHZ}.items())[::order])
    highs = dict(list({"hot": 4.6 * GHZ, "cold": 4.05 * GHZ}.items())[::order])
    margin, worst = ring_hold.hold_margin(4 * GHZ, lows, highs)
    assert margin == pytest.approx(0.05 * GHZ)
    assert worst == ("high", "cold")


@pytest.mark.parametrize("order", [1, -1])
def test_margin_takes_the_worst_low_end_in_either_order(order):
    lows = dict(list({"fast": 3.98 * GHZ, "slow": 3.6 * GHZ}.items())[::order])
    highs = dict(list({"fast": 4.7 * GHZ, "slow": 4.3 * GHZ}.items())[::order])
    margin, worst = ring_hold.hold_margin(4 * GHZ, lows, highs)
    assert margin == pytest.approx(0.02 * GHZ)
    assert worst == ("low", "fast")


def test_margin_over_separate_runs_of_each_end():
    lows = {(0, "hot"): 3.8 * GHZ}
    highs = {(0, "cold"): 4.1 * GHZ, (5, "cold"): 4.15 * GHZ}
    margin, worst = ring_hold.hold_margin(4 * GHZ, lows, highs)
    assert margin == pytest.approx(0.1 * GHZ)
    assert worst == ("high", (0, "cold"))


@pytest.mark.parametrize("lows, highs", [
    ({}, {"a": 4.2 * GHZ}),
    ({"a": 3.8 * GHZ}, {}),
    ({"a": math.nan}, {"a": 4.2 * GHZ}),
    ({"a": 3.8 * GHZ}, {"a": -4.2 * GHZ}),
    ({"a": "3.8e9"}, {"a": 4.2 * GHZ}),
    ({"a": 4.2 * GHZ}, {"a": 3.8 * GHZ}),
])
def test_garbled_ranges_fail(lows, highs):
    with pytest.raises(MeasurementError):
        ring_hold.hold_margin(4 * GHZ, lows, highs)


# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------

def falling_bands(top_hz, step):
    """Mid-scale frequency that falls by step a band, and a log of the bands measured."""
    measured = []

    def measure(band):
        measured.append(band)
        return top_hz * (1 - step * band)

    return measure, measured


def test_search_picks_the_nearer_of_the_two_bands():
    # band 10 at 4.05 GHz, band 11 at 3.98 GHz
    measure, _ = falling_bands(4.05 * GHZ / (1 - 0.15), 0.015)
    band, mid = ring_hold.search_band(measure, 4 * GHZ)
    assert band == 11
    assert set(mid) >= {10, 11}


def test_search_keeps_the_upper_band_when_it_is_nearer():
    # band 10 at 4.01 GHz, band 11 at 3.94 GHz
    measure, _ = falling_bands(4.01 * GHZ / (1 - 0.15), 0.015)
    band, _ = ring_hold.search_band(measure, 4 * GHZ)
    assert band == 10


def test_search_stops_at_the_ends():
    measure, _ = falling_bands(3.5 * GHZ, 0.01)
    assert ring_hold.search_band(measure, 4 * GHZ)[0] == 0
    measure, _ = falling_bands(9.0 * GHZ, 0.01)
    assert ring_hold.search_band(measure, 4 * GHZ)[0] == 31


def test_search_measures_each_band_once():
    measure, measured = falling_bands(5 * GHZ, 0.01)
    ring_hold.search_band(measure, 4 * GHZ)
    assert len(measured) == len(set(measured)) <= 6
    assert measured[0] == 16


def test_search_fails_on_a_dead_band():
    with pytest.raises(MeasurementError):
        ring_hold.search_band(lambda band: math.nan, 4 * GHZ)


# -----------------------------------------------------------------------------
# Box corners
# -----------------------------------------------------------------------------

def test_box_has_four_corners():
    assert sorted(ring_hold.box_corners()) == [(-40.0, 0.665), (-40.0, 0.735), (125.0, 0.665), (125.0, 0.735)]


@pytest.mark.parametrize("corner, across", [
    ((-40.0, 0.665), (125.0, 0.735)),
    ((125.0, 0.735), (-40.0, 0.665)),
    ((-40.0, 0.735), (125.0, 0.665)),
    ((125.0, 0.665), (-40.0, 0.735)),
])
def test_opposite_corner_swaps_both(corner, across):
    assert ring_hold.opposite(*corner) == across


def test_opposite_covers_both_diagonals_both_ways():
    pairs = {(corner, ring_hold.opposite(*corner)) for corner in ring_hold.box_corners()}
    assert len(pairs) == 4
    assert all((across, corner) in pairs for corner, across in pairs)


def test_opposite_refuses_a_point_inside_the_box():
    with pytest.raises(MeasurementError):
        ring_hold.opposite(25.0, 0.7)


# -----------------------------------------------------------------------------
# Conditions and logs
# -----------------------------------------------------------------------------

def test_condition_appends_temperature_and_supply(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".temp 25\n.param vdd=0.7\n")
    corner = spice.Corner("tt", "tt", 0.7, 25, {}, header=header)
    condition = ring_hold.Condition(corner, -40.0, 0.735)
    lines = condition.header_text().strip().split("\n")
    assert lines[-2:] == [".temp -40", ".param vdd=0.735"]
    assert condition.name == "tt_-40c_735mv"


def test_temperature_read_from_the_log(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n" * 2)
    ring_hold.check_temperature(tmp_path, 125.0)
    with pytest.raises(spice.SimulationError, match="not -40"):
        ring_hold.check_temperature(tmp_path, -40.0)


def test_log_without_a_temperature_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: ring\n")
    with pytest.raises(spice.SimulationError):
        ring_hold.check_temperature(tmp_path, 25.0)
    with pytest.raises(spice.SimulationError):
        ring_hold.check_temperature(tmp_path / "missing", 25.0)


# -----------------------------------------------------------------------------
# Later window for an unsettled run
# -----------------------------------------------------------------------------

class Serial:
    """Stands in for the process pool, so that stand-ins patched into the module are called."""

    def __init__(self, workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *args):
        return False

    def map(self, function, jobs):
        return [function(job) for job in jobs]


SHORT, LATER = ring_hold.WINDOWS


def ring_at(band, tune, early):
    """A ring of 32 bands near 4 GHz at mid-band, 2% fast in the short window."""
    return 6 * GHZ / (1 + 0.03 * band) * (1 + 0.4 * tune) * (1.02 if early else 1.0)


def scripted_presets(monkeypatch, unsettled_band):
    calls = []

    def stand_in(corner, band, preset, folder, window=SHORT):
        calls.append((band, window))
        if band == unsettled_band and window == SHORT:
            raise ring_hold.ring.UnsettledError(f"band {band} drifts")
        hz = ring_at(band, 0.2 if preset == ring_hold.PRESET_HIGH else -0.2, window == SHORT)
        return hz, {"tune_v": 0.09, "tune_start_v": 0.09}
    monkeypatch.setattr(ring_hold, "ProcessPoolExecutor", Serial)
    monkeypatch.setattr(ring_hold, "preset_point", stand_in)
    return calls


def test_settled_presets_keep_the_short_window(monkeypatch, tmp_path):
    calls = scripted_presets(monkeypatch, None)
    found = ring_hold.preset_range(None, tmp_path)
    assert [window for _, window in calls] == [SHORT, SHORT]
    assert found["preset_start_ns"] == pytest.approx(SHORT[0] * 1e9)
    assert found["preset_fmax_ghz"] == pytest.approx(ring_at(0, 0.2, True) / GHZ)


@pytest.mark.parametrize("unsettled", [ring_hold.FASTEST_BAND, ring_hold.SLOWEST_BAND])
def test_one_unsettled_preset_repeats_both_later(monkeypatch, tmp_path, unsettled):
    calls = scripted_presets(monkeypatch, unsettled)
    found = ring_hold.preset_range(None, tmp_path)
    assert sorted(band for band, window in calls if window == LATER) == [0, 31]
    assert found["preset_start_ns"] == pytest.approx(LATER[0] * 1e9)
    assert found["preset_fmin_ghz"] == pytest.approx(ring_at(31, -0.2, False) / GHZ)
    assert found["preset_fmax_ghz"] == pytest.approx(ring_at(0, 0.2, False) / GHZ)


def scripted_holds(monkeypatch, unsettled):
    """held_point replaced by ring_at, failing to settle in the short window where unsettled(condition, band, tune)."""
    calls = []

    def stand_in(condition, band, tune, folder, floor_hz=ring_hold.HOLD_FLOOR_HZ, window=SHORT):
        calls.append((condition.name, band, tune, window))
        if window == SHORT and unsettled(condition, band, tune):
            raise ring_hold.ring.UnsettledError(f"band {band} drifts")
        return ring_at(band, tune, window == SHORT)
    monkeypatch.setattr(ring_hold, "ProcessPoolExecutor", Serial)
    monkeypatch.setattr(ring_hold, "held_point", stand_in)
    return calls


def test_settled_hold_keeps_the_short_window(monkeypatch, tmp_path):
    corner = spice.Corner("tt", "tt", 0.7, 25)
    calls = scripted_holds(monkeypatch, lambda condition, band, tune: False)
    result, _ = ring_hold.hold(corner, tmp_path)
    assert {window for *_, window in calls} == {SHORT}
    assert result["start_ns"] == pytest.approx(SHORT[0] * 1e9)


def test_one_unsettled_held_run_repeats_the_hold_later(monkeypatch, tmp_path):
    corner = spice.Corner("tt", "tt", 0.7, 25)
    calls = scripted_holds(monkeypatch, lambda condition, band, tune: condition.temp > 0 and tune > 0)
    result, table = ring_hold.hold(corner, tmp_path)
    assert result["start_ns"] == pytest.approx(LATER[0] * 1e9)
    first = next(index for index, call in enumerate(calls) if call[3] == LATER)
    assert all(call[3] == LATER for call in calls[first:])
    assert len(calls[first:]) >= len(table) + 4
    # every held end from the later window
    for (band, tune, _, _), hz in table.items():
        assert hz == pytest.approx(ring_at(band, tune, False))


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_failed_run_exits_non_zero(monkeypatch, tmp_path, capsys):
    def fail(*args, **kwargs):
        raise spice.SimulationError("ngspice failed: op failed")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(ring_hold, "preset_range", fail)
    assert ring_hold.main([]) == 1
    assert "op failed" in capsys.readouterr().err

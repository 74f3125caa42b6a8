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

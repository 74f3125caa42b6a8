# =============================================================================
# test_blocks.py: loop figures and worst picks of the blocks bench
# =============================================================================

import math

import pytest

from rxpll import blocks, calibration, ring
from rxpll.ring import MeasurementError


# -----------------------------------------------------------------------------
# Held curve
# -----------------------------------------------------------------------------

def test_quadratic_curve_slope():
    curve = blocks.quadratic_curve([(-0.1, 3.8e9), (0.0, 4.0e9), (0.1, 4.1e9)])
    assert calibration.local_slope(curve, 0.0) == pytest.approx(1.5e9, rel=1e-6)
    with pytest.raises(MeasurementError):
        blocks.quadratic_curve([(-0.1, 3.8e9), (0.0, math.nan), (0.1, 4.1e9)])


# -----------------------------------------------------------------------------
# Worst figures
# -----------------------------------------------------------------------------

def row(bandwidth, margin, trim, failed=False):
    return {"bandwidth_hz": bandwidth, "phase_margin_deg": margin, "trim": trim, "failed": failed}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    rows = [row(9.1e6, 61.0, 12), row(11.4e6, 57.5, 27), row(8.6e6, 62.0, 5)]
    figures = blocks.summary(dict(enumerate(rows[::order])))
    assert figures["bandwidth_min_mhz"] == pytest.approx(8.6)
    assert figures["bandwidth_max_mhz"] == pytest.approx(11.4)
    assert figures["phase_margin_deg"] == pytest.approx(57.5)
    assert figures["trim_margin_codes"] == 4


def test_summary_fails_a_failed_calibration():
    figures = blocks.summary({13: row(10e6, 60.0, 14), 14: row(math.nan, math.nan, 31, failed=True)})
    assert figures["bandwidth_min_mhz"] == 0.0
    assert figures["phase_margin_deg"] == 0.0
    assert figures["trim_margin_codes"] == -1
    assert figures["bandwidth_max_mhz"] == pytest.approx(10.0)


def test_summary_non_finite_or_empty_fails():
    with pytest.raises(MeasurementError):
        blocks.summary({13: row(math.nan, 60.0, 14)})
    with pytest.raises(MeasurementError):
        blocks.summary({})


def test_held_temperatures_are_the_other_end():
    assert blocks.held_temperatures(25) == (-40.0, 125.0)
    assert blocks.held_temperatures(125) == (-40.0,)
    assert blocks.held_temperatures(-40) == (125.0,)


# -----------------------------------------------------------------------------
# Held rows on stand-in runs
# -----------------------------------------------------------------------------

class StandInCorner:
    name = "test"
    vdd = 0.7


def test_held_rows_at_both_ends_with_a_failed_calibration_kept(monkeypatch, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    from rxpll import fit

    # hot runs 2% slow, cold 2% fast; 2 GHz/V about each band's mid-scale
    def sweep(condition, band, tunes, folder, hz=None):
        scale = 0.98 if condition.temp > 0 else 1.02
        return {tune: scale * (3.25e9 + 0.25e9 * band) * (1 + 0.5 * tune) for tune in tunes}

    monkeypatch.setattr(fit, "sweep", sweep)
    monkeypatch.setattr(fit, "pump_dc", lambda condition, folder: ([(16 + code) * 1e-6 for code in range(32)], {}))
    monkeypatch.setattr(blocks, "record_hz", lambda record, band: 4e9)
    record = {"filter": {"r_ohm": 7650.0, "c1_f": 7.225e-12, "c2_f": 0.2975e-12}}
    rows = {13: {"band": 0, "trim": 12, "failed": False},
            14: {"band": 1, "trim": 31, "failed": True, "bandwidth_hz": math.nan, "phase_margin_deg": math.nan},
            16: {"band": 3, "trim": 12, "failed": False}}
    with ThreadPoolExecutor(4) as pool:
        held = blocks.held_rows(StandInCorner(), record, rows, (-40.0, 125.0), tmp_path, pool)
    assert set(held) == {(temp, n) for temp in (-40.0, 125.0) for n in rows}
    assert held[-40.0, 14]["failed"] and held[125.0, 14]["failed"]
    # a slow ring needs more tune to reach N times fref
    assert held[125.0, 16]["tune_v"] > 0 > held[-40.0, 16]["tune_v"]
    assert held[125.0, 16]["kvco_hz_per_v"] == pytest.approx(0.98 * 4e9 * 0.5, rel=1e-6)
    assert 1e6 < held[-40.0, 13]["bandwidth_hz"] < 50e6


HELD_RECORD = {"filter": {"r_ohm": 7650.0, "c1_f": 7.225e-12, "c2_f": 0.2975e-12}}


def parabola(tune):
    """Near band 16 at ff and 125 C (2.63 GHz/V at 0 V), bent by 1 GHz/V per 0.1 V to test the slope off centre."""
    return 4.237e9 + 2.63e9 * tune - 5e9 * tune ** 2


def kick_sweep(offset=0.0, drift=0.018):
    """Held sweeps of band 16 from a parabola, the first level reading fast if it is timed before the ring bench's later start."""
    def sweep(condition, band, tunes, folder, hz=None, start=blocks.fit.START):
        found = {tune: parabola(tune) + offset for tune in tunes}
        if start < ring.SETTLED_START:
            found[tunes[0]] *= 1 + drift
        return found
    return sweep


def held_of(monkeypatch, tmp_path, sweep, n=17):
    from concurrent.futures import ThreadPoolExecutor
    from rxpll import fit

    monkeypatch.setattr(fit, "sweep", sweep)
    monkeypatch.setattr(fit, "pump_dc", lambda condition, folder: ([(16 + code) * 1e-6 for code in range(32)], {}))
    monkeypatch.setattr(blocks, "record_hz", lambda record, band: 4.2e9)
    rows = {n: {"band": 16, "trim": 14, "failed": False}}
    with ThreadPoolExecutor(2) as pool:
        return blocks.held_rows(StandInCorner(), HELD_RECORD, rows, (125.0,), tmp_path, pool)[125.0, n]


# A first level read 1.8% fast would put Kvco 13% low at 0 V.
@pytest.mark.parametrize("target_tune", [0.004, 0.04, -0.06])
def test_held_kvco_is_the_curve_slope_at_the_held_lock_tune(monkeypatch, tmp_path, target_tune):
    entry = held_of(monkeypatch, tmp_path, kick_sweep(offset=17 * 250e6 - parabola(target_tune)))
    assert entry["tune_v"] == pytest.approx(target_tune, abs=1e-6)
    assert entry["kvco_hz_per_v"] == pytest.approx(2.63e9 - 1e10 * target_tune, rel=1e-4)
    assert 5e6 < entry["bandwidth_hz"] < 20e6


@pytest.mark.parametrize("found", [{-0.1: 3.97e9, 0.1: 4.50e9}, {-0.1: 3.97e9, 0.0: math.nan, 0.1: 4.50e9},
                                   {-0.1: 3.97e9, 0.0: -4.24e9, 0.1: 4.50e9}])
def test_held_band_with_a_missing_or_garbled_level_fails(monkeypatch, tmp_path, found):
    with pytest.raises(MeasurementError):
        held_of(monkeypatch, tmp_path, lambda *args, **kwargs: dict(found))


# -----------------------------------------------------------------------------
# Divider counts
# -----------------------------------------------------------------------------

DRIVE = {"ring_ghz": 2.18, "ring_swing_v": 0.578, "ring_vcm_v": 0.527, "ring_edge_ps": 169.0, "source_ohm": 415.0}


@pytest.mark.parametrize("order", [1, -1])
def test_divider_counts_add_both_settings_in_either_order(order, capsys):
    parts = [(31, -0.2, DRIVE, 0, [(14, 14), (13, 13)], 2e-12), (0, 0.2, DRIVE, 2, [(15, 14), (12, 13)], 3e-12)]
    assert blocks.divider_counts(parts[::order]) == 2
    printed = capsys.readouterr().out
    assert "band 31 at -0.2 V (2.180 GHz" in printed and "15/14 12/13" in printed
    assert "415 Ohm, 2 ps step): 14/14" in printed and "415 Ohm, 3 ps step): 15/14" in printed


def test_divider_part_passes_the_drive_of_its_setting(monkeypatch, tmp_path):
    calls = []

    def buffer_counts(corner, folder, drive):
        calls.append((folder, drive))
        return 1, [(15, 14)], 2e-12

    monkeypatch.setattr(blocks.divider, "buffer_counts", buffer_counts)
    assert blocks.divider_part(None, 31, -0.2, DRIVE, tmp_path) == (31, -0.2, DRIVE, 1, [(15, 14)], 2e-12)
    assert calls == [(tmp_path / "band31_tune-0.2", DRIVE)]


# -----------------------------------------------------------------------------
# Early kicked run
# -----------------------------------------------------------------------------

class DonePool:
    """An executor stand-in that runs each job at once."""

    def __init__(self):
        self.calls = []

    def submit(self, function, *args):
        from concurrent.futures import Future
        self.calls.append(args)
        future = Future()
        future.set_result(("kicked", args[1], args[2]))
        return future


def band_points(centre, slope=2e9):
    return [(tune, centre + slope * tune) for tune in (-0.2, -0.1, 0.0, 0.1, 0.2)]


def test_early_kicks_start_once_the_band_has_its_curve(tmp_path):
    pool = DonePool()
    early = blocks.EarlyKicks("tt", tmp_path, pool)
    early.measured({16: 11}, {11: band_points(3.9e9)[:3]})
    assert pool.calls == []
    early.measured({16: 11}, {11: band_points(3.9e9)})
    early.measured({16: 11}, {11: band_points(3.9e9)})
    assert len(pool.calls) == 1
    _, band, tune, hz, _ = pool.calls[0]
    assert (band, hz) == (11, 4e9)
    assert tune == pytest.approx(0.05, abs=1e-6)


def test_early_kicks_kept_only_at_the_same_band_and_tune(tmp_path, capsys):
    early = blocks.EarlyKicks("tt", tmp_path, DonePool())
    early.measured({16: 11}, {11: band_points(3.9e9)})
    assert early.result_at(11, early.tune) == ("kicked", 11, early.tune)
    assert early.result_at(11, early.tune + 1e-3) is None
    assert early.result_at(12, early.tune) is None
    assert "made again" in capsys.readouterr().out


def test_early_kicks_never_started_give_none(tmp_path):
    early = blocks.EarlyKicks("tt", tmp_path, DonePool())
    early.measured({16: 11}, {})
    assert early.result_at(11, 0.0) is None

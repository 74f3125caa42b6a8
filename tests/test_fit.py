# =============================================================================
# test_fit.py: plant fit arithmetic on known inputs
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from rxpll import fit, ring
from rxpll.ring import MeasurementError

FILTER = """
.subckt filter vss ctrl_p ctrl_n
Rzero_p   ctrl_p zero_p  {9k*res_scale}      $ zero
Cint_p    zero_p vss     {8.5p*cap_scale}    $ integrating
Cshunt_p  ctrl_p vss     {0.35p*cap_scale}   $ ripple
Rzero_n   ctrl_n zero_n  {9k*res_scale}
Cint_n    zero_n vss     {8.5p*cap_scale}
Cshunt_n  ctrl_n vss     {0.35p*cap_scale}
Cwire_zero_p zero_p vss {0.15f*wire_scale}
.ends filter
"""


# -----------------------------------------------------------------------------
# Filter from the netlist
# -----------------------------------------------------------------------------

def test_filter_values_follow_the_header_spread():
    header = ".param vdd=0.665\n.param res_scale=1.00 cap_scale=1.00\n.param res_scale=1.15 cap_scale=0.85\n"
    values = fit.filter_values(FILTER, header)
    assert values["r_ohm"] == pytest.approx(9e3 * 1.15)
    assert values["c1_f"] == pytest.approx(8.5e-12 * 0.85)
    assert values["c2_f"] == pytest.approx(0.35e-12 * 0.85)


def test_filter_values_without_spread_in_the_header_take_the_deck_default():
    values = fit.filter_values(FILTER, ".temp 25\n")
    assert values == pytest.approx({"r_ohm": 9e3, "c1_f": 8.5e-12, "c2_f": 0.35e-12})


@pytest.mark.parametrize("netlist", [
    "",
    FILTER.replace("{8.5p*cap_scale}", "{8.5p*cap_scale+}"),
    FILTER.replace("Cshunt_p  ctrl_p vss", "Cshunt_p  ctrl_p ctrl_n"),
    FILTER.replace("{9k*res_scale}      $ zero", "{9k*no_such_scale}"),
])
def test_filter_values_garbled_fail(netlist):
    with pytest.raises(MeasurementError):
        fit.filter_values(netlist, "")


def test_evaluate_suffixes():
    assert fit.evaluate("{2.2meg*res_scale}", {"res_scale": 0.5}) == pytest.approx(1.1e6)
    assert fit.evaluate("100f", {}) == pytest.approx(1e-13)
    with pytest.raises(MeasurementError):
        fit.evaluate("{__import__('os')}", {})


# -----------------------------------------------------------------------------
# Pump currents and presets
# -----------------------------------------------------------------------------

def measured_codes(unit=1.4e-6, error=0.0):
    return {code: (16 + code) * unit * (1 + (error if code == 31 else 0.0)) for code in fit.MEASURED_CODES}


def test_code_currents_add_the_bits():
    currents = fit.code_currents(measured_codes())
    assert len(currents) == 32
    assert currents[0] == pytest.approx(16 * 1.4e-6)
    assert currents[21] == pytest.approx(37 * 1.4e-6)
    assert currents[31] == pytest.approx(47 * 1.4e-6)


def test_code_currents_fail_when_bits_do_not_add():
    with pytest.raises(MeasurementError):
        fit.code_currents(measured_codes(error=0.05))


@pytest.mark.parametrize("code, value", [(4, None), (8, -1e-6), (16, math.nan)])
def test_code_currents_missing_or_bad_fail(code, value):
    measured = measured_codes()
    if value is None:
        del measured[code]
    else:
        measured[code] = value
    with pytest.raises(MeasurementError):
        fit.code_currents(measured)


def test_open_circuit_tune():
    sweep = np.linspace(-0.3, 0.3, 31)
    assert fit.open_circuit(sweep, (0.1 - sweep) / 8e3) == pytest.approx(0.1, abs=1e-9)
    with pytest.raises(MeasurementError):
        fit.open_circuit(sweep, np.full_like(sweep, 1e-6))


# -----------------------------------------------------------------------------
# Tune steps
# -----------------------------------------------------------------------------

def test_sweep_windows_follow_each_level():
    starts, stop, windows = fit.sweep_schedule(10, [-0.2, 0.0, 0.2])
    assert len(windows) == 3 and stop == windows[-1][1]
    for index, (begin, end) in enumerate(windows):
        assert begin < end
        if index:
            assert begin == pytest.approx(starts[index] + fit.SETTLE)
            assert windows[index - 1][1] == pytest.approx(starts[index])
    with pytest.raises(MeasurementError):
        fit.sweep_schedule(10, [0.0] * 7)


def test_later_windows_are_longer_and_later():
    _, short_stop, short = fit.sweep_schedule(10, [0.0, 0.1], hz=4e9)
    _, long_stop, later = fit.sweep_schedule(10, [0.0, 0.1], hz=4e9, start=ring.SETTLED_START,
                                             periods=ring.SETTLED_PERIODS)
    period = fit.SLOW_MARGIN / 4e9
    assert short[0][0] == pytest.approx(fit.START + period)
    assert later[0][0] == pytest.approx(ring.SETTLED_START + period)
    assert later[1][1] - later[1][0] == pytest.approx(ring.SETTLED_PERIODS * period)
    assert long_stop > short_stop


def test_unsettled_steps_run_again_in_the_later_windows(monkeypatch):
    calls = []

    class Run:
        def __init__(self, periods):
            self.periods = periods

        def hz(self):
            if self.periods == fit.PERIODS:
                raise ring.UnsettledError("periods differ by 2.3%")
            return {0.0: 4e9}

    def stand_in(condition, band, tunes, folder, hz=None, start=fit.START, periods=fit.PERIODS):
        calls.append((start, periods))
        return Run(periods)

    monkeypatch.setattr(fit, "steps", stand_in)
    assert fit.sweep(None, 10, [0.0], None) == {0.0: 4e9}
    assert calls == [(fit.START, fit.PERIODS), (ring.SETTLED_START, ring.SETTLED_PERIODS)]


@pytest.mark.parametrize("settled", [True, False])
def test_sweep_starts_late_and_falls_back_to_the_long_windows(monkeypatch, settled):
    calls = []

    class Run:
        def __init__(self, periods):
            self.periods = periods

        def hz(self):
            if not settled and self.periods == fit.PERIODS:
                raise ring.UnsettledError("periods differ by 2.1%")
            return {0.0: 4e9}

    def stand_in(condition, band, tunes, folder, hz=None, start=None, periods=fit.PERIODS):
        calls.append((start, periods))
        return Run(periods)

    monkeypatch.setattr(fit, "steps", stand_in)
    assert fit.sweep(None, 10, [0.0], None) == {0.0: 4e9}
    expected = [(fit.START, fit.PERIODS)] + ([] if settled else [(ring.SETTLED_START, ring.SETTLED_PERIODS)])
    assert calls == expected
    assert fit.START >= ring.SETTLED_START


def test_late_start_delays_only_the_first_window():
    early_start = 0.6e-9
    _, early_stop, early = fit.sweep_schedule(16, fit.HELD_TUNES, hz=4.2e9, start=early_start)
    _, late_stop, late = fit.sweep_schedule(16, fit.HELD_TUNES, hz=4.2e9)
    period = fit.SLOW_MARGIN / 4.2e9
    assert fit.START > early_start + 3 * period
    assert late[0][0] == pytest.approx(fit.START + period)
    assert late_stop - early_stop == pytest.approx(fit.START - early_start)
    for (begin, end), (late_begin, late_end) in zip(early, late):
        assert late_end - late_begin == pytest.approx(end - begin)


def test_steps_that_never_settle_fail(monkeypatch):
    class Run:
        def hz(self):
            raise ring.UnsettledError("periods differ by 5%")

    monkeypatch.setattr(fit, "steps", lambda *args, **kwargs: Run())
    with pytest.raises(ring.UnsettledError):
        fit.sweep(None, 10, [0.0], None)


# -----------------------------------------------------------------------------
# Frequency and drive of each tune level
# -----------------------------------------------------------------------------

LEVELS = (
    # tune  Hz      node amplitude (V)
    (-0.2,  2.0e9,  0.12),
    (0.2,   5.0e9,  0.16),
)
VCM = 0.52
RING_A = 0.4e-3


def level_run():
    """A run of two levels, each a sine pair about VCM, and ph0 a sine at the level's frequency."""
    windows = [(0.0, 4e-9), (4e-9, 8e-9)]
    time = np.arange(0.0, 8e-9, 0.5e-12)
    phase = np.zeros_like(time)
    amplitude = np.zeros_like(time)
    for (_, hz, swing), (begin, end) in zip(LEVELS, windows):
        inside = (time >= begin) & (time < end)
        phase[inside] = 2 * np.pi * hz * (time[inside] - begin)
        amplitude[inside] = swing
    node_p = VCM + amplitude * np.sin(phase)
    node_n = VCM - amplitude * np.sin(phase)
    ph0 = 0.35 + 0.35 * np.sin(phase)
    current = np.full_like(time, RING_A)
    return fit.Steps([tune for tune, _, _ in LEVELS], windows, [time, ph0, node_p, node_n, current])


def test_steps_give_each_level_its_own_frequency():
    found = level_run().hz()
    for tune, hz, _ in LEVELS:
        assert found[tune] == pytest.approx(hz, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_steps_drive_reads_each_level_in_its_own_window(order):
    run = level_run()
    for tune, hz, swing in LEVELS[::order]:
        drive = run.drive(tune)
        assert drive["ring_ghz"] == pytest.approx(hz / 1e9, rel=1e-3)
        assert drive["ring_swing_v"] == pytest.approx(4 * swing, rel=1e-3)
        assert drive["ring_vcm_v"] == pytest.approx(VCM, abs=2e-3)
        # a sine's 20-80% time over 0.6, as a linear edge from 0 to 100%
        expected = 2 * math.asin(0.6) / (2 * math.pi * hz) / 0.6
        assert drive["ring_edge_ps"] == pytest.approx(expected * 1e12, rel=0.02)
        assert drive["source_ohm"] == pytest.approx(2 * swing / (RING_A / 4), rel=1e-3)


def test_steps_drive_of_a_missing_level_or_garbled_run_fails():
    run = level_run()
    with pytest.raises(MeasurementError):
        run.drive(0.0)
    run.table[2][3000] = math.nan
    with pytest.raises(ValueError):
        run.drive(-0.2)


# -----------------------------------------------------------------------------
# Band map and search
# -----------------------------------------------------------------------------

def true_band(band):
    return 1 / (1 / 5.2e9 + band * 4.55e-12)


def test_band_map_keeps_measured_bands_and_fills_between():
    mids = {band: true_band(band) for band in (0, 15, 31)}
    mapped = fit.band_map(mids)
    assert mapped[15] == mids[15]
    assert mapped[7] == pytest.approx(true_band(7), rel=1e-6)
    assert mapped[0] > mapped[31]


@pytest.mark.parametrize("mids", [{3: 4e9}, {0: 5e9, 31: math.nan}, {0: 5e9, 31: -3e9}])
def test_band_map_bad_input_fails(mids):
    with pytest.raises(MeasurementError):
        fit.band_map(mids)


def test_search_path_keeps_the_nearer_neighbour():
    mids = {band: true_band(band) for band in range(32)}
    target = 4.0e9
    band, visited, pair = fit.search_path(mids, target)
    assert pair[0] + 1 == pair[1]
    assert mids[pair[0]] >= target > mids[pair[1]]
    assert band == min(pair, key=lambda b: abs(mids[b] - target))
    assert set(pair) <= set(visited)


def test_uncertain_bands_are_the_unmeasured_pairs():
    mids = {band: true_band(band) for band in range(32)}
    wanted = fit.uncertain_bands(mids, exact={}, n_values=[16])
    _, _, pair = fit.search_path(mids, 16 * fit.FREF_HZ)
    assert set(pair) <= set(wanted)
    assert fit.uncertain_bands(mids, exact=mids, n_values=[16]) == []


def test_shaped_curve_scales_to_the_mid_scale():
    shape = [(-0.2, 3.6e9), (0.0, 4.0e9), (0.2, 4.4e9)]
    assert np.array(fit.shaped_curve(2.0e9, shape)) == pytest.approx(np.array([[-0.2, 1.8e9], [0.0, 2.0e9], [0.2, 2.2e9]]))


def test_search_paths_follow_both_sides_of_a_near_tie():
    mids = {band: true_band(band) for band in range(32)}
    target = mids[5] * 1.0005
    paths = fit.search_paths(mids, target)
    assert len(paths) >= 2
    visited = {band for _, path in paths for band in path}
    assert 5 in visited and 6 in visited
    clear = fit.search_paths(mids, mids[5] * 0.995)
    assert [band for band, _ in clear] == [5]
    halfway = fit.search_paths(mids, (mids[5] + mids[6]) / 2)
    assert sorted(band for band, _ in halfway) == [5, 6]


def test_search_path_matches_the_logic_without_ties():
    mids = {band: true_band(band) for band in range(32)}
    for target in (3.3e9, 3.9e9, 4.6e9):
        band, visited, pair = fit.search_path(mids, target)
        assert visited[0] != 0 or band in (0, 1)
        assert 16 in visited
        assert mids[pair[0]] >= target > mids[pair[1]]


# -----------------------------------------------------------------------------
# Whole record on stand-in runs
# -----------------------------------------------------------------------------

class StandInCorner:
    name = "test"

    def netlist_text(self):
        return FILTER

    def header_text(self):
        return ".param res_scale=1 cap_scale=1\n"


def stand_in_sweep(condition, band, tunes, folder, hz=None):
    """A ring whose mid-scale period grows with band, 10% a 0.1 V of tune."""
    mid = 1 / (1 / 6.6e9 + band * (1 / 2.4e9 - 1 / 6.6e9) / 31)
    return {tune: mid * (1 + tune) for tune in tunes}


class StandInSteps:
    def __init__(self, condition, band, tunes, folder, hz=None, start=fit.START, periods=fit.PERIODS):
        self.band, self.points = band, stand_in_sweep(condition, band, tunes, folder, hz)

    def hz(self):
        return dict(self.points)

    def drive(self, tune):
        return {"ring_ghz": self.points[tune] / 1e9}


def test_plant_record_from_stand_in_runs(monkeypatch, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    from rxpll import plant

    swept = []
    monkeypatch.setattr(fit, "steps", lambda *args: swept.append(args[1]) or StandInSteps(*args))
    monkeypatch.setattr(fit, "pump_dc", lambda corner, folder: ([(16 + code) * 1e-6 for code in range(32)],
                                                                {"low": -0.09, "mid": 0.0, "high": 0.09}))
    probed = []
    with ThreadPoolExecutor(4) as pool:
        record = fit.plant_record(StandInCorner(), tmp_path, pool, offset=False, log=lambda text: None,
                                  probed=probed.append)
    model = plant.Plant(record)
    assert probed and set(probed[0]) == set(fit.PROBE_BANDS)
    slowest = stand_in_sweep(None, 31, [-0.2], None)[-0.2]
    assert probed[0][31].drive(-0.2)["ring_ghz"] == pytest.approx(slowest / 1e9)
    assert record["static_offset_s"] == 0.0
    assert record["filter"] == {"r_ohm": 9e3, "c1_f": pytest.approx(8.5e-12), "c2_f": pytest.approx(0.35e-12)}
    for n in fit.N_VALUES:
        band = record["settled_bands"][str(n)]
        assert band in record["measured_bands"]
        assert model.curve(band)(-0.2) <= n * fit.FREF_HZ <= model.curve(band)(0.2)
    assert set(fit.PROBE_BANDS) <= set(swept)


STAND_IN_SETTLING = {"run_level": 0.3, "shorted_tau_s": 50e-9, "slew_per_s": 1.2e6, "filter_tau_s": 8e-6,
                     "sensitivity": 0.6}


def test_every_band_record_from_stand_in_runs(monkeypatch, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    from rxpll import plant, pump

    monkeypatch.setattr(fit, "startup_settling", lambda corner, folder: dict(STAND_IN_SETTLING))
    monkeypatch.setattr(fit, "sweep", stand_in_sweep)
    monkeypatch.setattr(fit, "pump_dc", lambda corner, folder: ([(16 + code) * 1e-6 for code in range(32)],
                                                                {"low": -0.09, "mid": 0.0, "high": 0.09}))
    monkeypatch.setattr(pump, "static_offset", lambda corner, folder: -0.3e-12)
    with ThreadPoolExecutor(2) as pool:
        record = fit.every_band_record(StandInCorner(), tmp_path, pool)
    plant.Plant(record)
    assert record["measured_bands"] == list(range(32))
    assert record["static_offset_s"] == -0.3e-12
    # fixed tunes, whatever the presets
    assert [tune for tune, _ in record["bands"]["5"]] == [-0.2, -0.1, 0.0, 0.1, 0.2]
    assert record["preset_tune_v"] == {"low": -0.09, "mid": 0.0, "high": 0.09}
    assert record["bias_settling"] == STAND_IN_SETTLING


@pytest.mark.parametrize("figures", [
    {key: value for key, value in STAND_IN_SETTLING.items() if key != "sensitivity"},
    dict(STAND_IN_SETTLING, run_level=float("nan")),
    dict(STAND_IN_SETTLING, shorted_tau_s=-50e-9),
    None,
])
def test_garbled_start_up_figures_fail(monkeypatch, tmp_path, figures):
    monkeypatch.setattr(fit, "startup_settling", lambda corner, folder: figures)
    with pytest.raises(MeasurementError, match="start-up bench"):
        fit.bias_settling(StandInCorner(), tmp_path)


def test_fit_without_the_start_up_bench_fails(monkeypatch, tmp_path):
    import sys

    import rxpll

    # the package keeps the module as an attribute once any test has imported it
    monkeypatch.setitem(sys.modules, "rxpll.startup", None)
    monkeypatch.delattr(rxpll, "startup", raising=False)
    with pytest.raises(MeasurementError, match="start-up bench"):
        fit.bias_settling(StandInCorner(), tmp_path)


# -----------------------------------------------------------------------------
# Pump DC bench whose operating point fails
# -----------------------------------------------------------------------------

def dc_files(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for code in fit.MEASURED_CODES:
        np.savetxt(folder / f"icp_{code}.txt", [[0.0, (16 + code) * 1e-6], [0.001, (16 + code) * 1e-6]])
    for mode in (1, 2, 3):
        sweep = np.linspace(-0.2, 0.2, 21)
        np.savetxt(folder / f"preset_{mode}.txt", np.column_stack([sweep, (sweep - 0.05 * (mode - 1)) * 1e-4]))


@pytest.mark.parametrize("message, retried", [("Error: Transient op failed, timestep too small", True),
                                               ("Error: no such vector i(vdiff)", False)])
def test_pump_dc_runs_again_from_a_settled_guess_only_when_the_operating_point_fails(monkeypatch, tmp_path, message,
                                                                                    retried):
    bodies = []

    def run(corner, body, folder, params=None, stop=None, timeout=3600):
        bodies.append(body)
        if len(bodies) == 1:
            raise fit.spice.SimulationError(f"{folder}: ngspice failed: {message}")
        dc_files(Path(folder))
        return {}

    monkeypatch.setattr(fit.spice, "run", run)
    monkeypatch.setattr(fit.pump, "settled_levels", lambda corner, body, folder: {"xbias.pgate": 0.38, "ctrl_p": 0.35})
    if not retried:
        with pytest.raises(fit.spice.SimulationError, match="no such vector"):
            fit.pump_dc(object(), tmp_path)
        assert len(bodies) == 1
        return
    icp, _ = fit.pump_dc(object(), tmp_path)
    assert len(bodies) == 2 and ".nodeset v(xbias.pgate)=0.38" in bodies[1] and ".nodeset" not in bodies[0]
    assert icp[16] == pytest.approx(32e-6, rel=1e-6)

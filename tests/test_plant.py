# =============================================================================
# test_plant.py: core model for the logic against known answers
# =============================================================================

import json
import math
import re

import pytest

from rxpll import plant

FREF = 250e6
PERIOD = 1 / FREF


def record(**changes):
    """A straight tuning curve of 2 GHz/V through 4 GHz at mid-scale, in every band."""
    data = {
        "corner": "test",
        "source": "straight test curve",
        "fref_hz": FREF,
        "bands": {str(band): [[-0.2, 3.6e9 - 0.1e9 * band], [0.0, 4.0e9 - 0.1e9 * band],
                              [0.2, 4.4e9 - 0.1e9 * band]] for band in range(4)},
        "preset_tune_v": {"mid": 0.0, "low": -0.1, "high": 0.1},
        "icp_per_code_a": [(16 + code) * 1.4e-6 for code in range(32)],
        "filter": {"r_ohm": 9e3, "c1_f": 8.5e-12, "c2_f": 0.35e-12},
        "static_offset_s": 0.0,
    }
    data.update(changes)
    return data


def rising_edges(core, cycles, band=0, trim=8, n=16, pfd_en=1, preset=0):
    """Time of each rising div_out edge after its reference edge (s), one list a period."""
    return [[time for time, level in core.step(band, trim, n, pfd_en, preset) if level == 1]
            for _ in range(cycles)]


# -----------------------------------------------------------------------------
# Tuning curve
# -----------------------------------------------------------------------------

def test_straight_curve_gives_frequency_and_slope():
    model = plant.Plant(record())
    assert model.frequency(0, 0.1) == pytest.approx(4.2e9, rel=1e-9)
    assert model.frequency(1, -0.05) == pytest.approx(3.8e9, rel=1e-9)
    assert model.slope(0, 0.05) == pytest.approx(2e9, rel=1e-9)


def test_curve_is_flat_beyond_its_ends():
    model = plant.Plant(record())
    assert model.frequency(0, 0.4) == pytest.approx(4.4e9)
    assert model.slope(0, -0.4) == 0.0


def test_kvco_scale_and_dead_tune_act_about_mid_scale():
    tripled = plant.Plant(record(kvco_scale=3.0))
    assert tripled.frequency(0, 0.1) == pytest.approx(4.6e9, rel=1e-9)
    assert tripled.slope(0, 0.0) == pytest.approx(6e9, rel=1e-9)
    dead = plant.Plant(record(dead_tune=True))
    assert dead.frequency(2, 0.2) == pytest.approx(3.8e9)
    assert dead.slope(2, 0.1) == 0.0


# -----------------------------------------------------------------------------
# Bad records
# -----------------------------------------------------------------------------

def test_missing_band_fails():
    core = plant.Core(plant.Plant(record()))
    with pytest.raises(plant.PlantError, match="band 5"):
        core.step(5, 8, 16, 0, 1)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text('{"corner": "tt", "bands": {')
    with pytest.raises(plant.PlantError):
        plant.load(path)
    with pytest.raises(plant.PlantError):
        plant.load(tmp_path / "absent.json")


@pytest.mark.parametrize("changes", [
    {"filter": {"r_ohm": 9e3, "c1_f": 8.5e-12}},
    {"icp_per_code_a": [1e-6] * 31},
    {"bands": {"0": [[-0.2, 4.4e9], [0.0, 4.0e9], [0.2, 3.6e9]]}},
    {"bands": {"0": [[-0.1, 3.8e9], [0.0, 4.0e9], [0.2, 4.4e9]]}},
    {"bands": {"32": [[-0.2, 3.6e9], [0.0, 4.0e9], [0.2, 4.4e9]]}},
    {"preset_tune_v": {"mid": 0.0, "low": 0.1, "high": -0.1}},
    {"static_offset_s": "0.3p"},
])
def test_garbled_record_fails(changes):
    with pytest.raises(plant.PlantError):
        plant.Plant(record(**changes))


def test_missing_key_fails():
    data = record()
    del data["static_offset_s"]
    with pytest.raises(plant.PlantError, match="static_offset_s"):
        plant.Plant(data)


def test_committed_tt_record_is_the_fit_of_every_band():
    data = json.loads(open("tests/cases/plant_tt.json").read())
    model = plant.Plant(data)
    assert model.corner == "tt"
    # made by make record, or the same command with another worker count, which changes no figure
    assert re.fullmatch(r"python3 -m rxpll\.fit --corner tt --all-bands --workers [1-9] --out tests/cases/plant_tt\.json",
                        data["source"])
    assert sorted(model.curves) == data["measured_bands"] == list(range(32))

    # band 0 fastest, and the ends reach N = 19 and 13
    mids = [model.frequency(band, model.presets["mid"]) for band in range(32)]
    assert all(faster > slower for faster, slower in zip(mids, mids[1:]))
    assert model.frequency(0, 0.2) > 19 * FREF
    assert model.frequency(31, -0.2) < 13 * FREF


# -----------------------------------------------------------------------------
# Divided clock and presets
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("n", [13, 16, 19])
def test_divided_clock_counts_its_frequency(n):
    core = plant.Core(plant.Plant(record()))
    edges = rising_edges(core, 1024, n=n, pfd_en=0, preset=1)
    assert sum(len(period) for period in edges) == pytest.approx(4e9 / n * 1024 * PERIOD, abs=1)


def test_preset_pulls_the_tune_with_the_filter_time_constant():
    core = plant.Core(plant.Plant(record()))
    rising_edges(core, 10, pfd_en=0, preset=3)
    # c2 takes the resistive divide at once, then C1 charges through both resistors
    tau = (10e3 + 9e3) * 8.5e-12
    share = 10e3 / (10e3 + 9e3)
    assert core.tune / 0.1 == pytest.approx(1 - share * math.exp(-10 * PERIOD / tau), abs=0.02)
    rising_edges(core, 246, pfd_en=0, preset=3)
    assert core.tune == pytest.approx(0.1, abs=1e-3)
    rising_edges(core, 256, pfd_en=0, preset=2)
    assert core.tune == pytest.approx(-0.1, abs=1e-3)


def test_hold_keeps_the_tune():
    core = plant.Core(plant.Plant(record()), tune=0.05)
    rising_edges(core, 256, pfd_en=0, preset=0)
    assert core.tune == pytest.approx(0.05, abs=1e-9)


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------
# A divided phase of 0.95 cycles at a reference edge puts the fb edge 0.2 ns
# late, and 0.05 cycles puts it 0.2 ns early.

@pytest.mark.parametrize("phase, sign", [(0.95, +1), (0.05, -1)])
def test_closed_loop_pulls_the_phase_error_to_zero(phase, sign):
    core = plant.Core(plant.Plant(record()))
    core.phase = phase
    # an early fb edge has already opened DN
    core.pfd = min(sign, 0)
    first = rising_edges(core, 1)
    assert sign * core.tune > 0.0
    late = first[0][0] if sign > 0 else first[0][0] - PERIOD
    assert late == pytest.approx(sign * 0.2e-9, rel=0.05)

    edges = rising_edges(core, 400)
    error = min(abs(edges[-1][0]), abs(edges[-1][0] - PERIOD))
    assert error < 1e-12
    assert abs(core.tune) < 1e-4


def test_static_offset_sets_the_locked_error():
    core = plant.Core(plant.Plant(record(static_offset_s=-0.3e-12)))
    edges = rising_edges(core, 2000)
    assert edges[-1][0] - PERIOD == pytest.approx(-0.3e-12, abs=0.02e-12)


def test_one_pump_pulse_leaves_twice_icp_times_its_width():
    core = plant.Core(plant.Plant(record()))
    core.phase = 0.95
    rising_edges(core, 1)
    rising_edges(core, 200, pfd_en=0)
    charge = 2 * (16 + 8) * 1.4e-6 * 0.2e-9
    assert core.tune == pytest.approx(charge / (8.5e-12 + 0.35e-12), rel=0.02)



# Bands 29 and 25 as the fit gave them at ff (typed to four or five figures),
# with the ff filter: with no offset the model once lost the fb edge that
# rounding put on a period's end, and the loop jumped out of lock at cycle 370.
FF_BANDS = {"29": [[-0.2, 2.9358e9], [-0.091, 3.0921e9], [0.0, 3.2387e9], [0.091, 3.3896e9], [0.2, 3.579e9]],
            "25": [[-0.2, 3.1722e9], [-0.091, 3.34e9], [0.0, 3.4968e9], [0.091, 3.6609e9], [0.2, 3.8652e9]]}
FF_FILTER = {"r_ohm": 7650.0, "c1_f": 7.225e-12, "c2_f": 0.2975e-12}


@pytest.mark.parametrize("n, band", [(13, 29), (14, 25)])
def test_locked_loop_without_offset_keeps_every_edge(n, band):
    icp = [(20 + code) * 1e-6 for code in range(32)]
    core = plant.Core(plant.Plant(record(bands=FF_BANDS, filter=FF_FILTER, icp_per_code_a=icp)))
    core.phase = 0.95
    rising_edges(core, 300, band=band, trim=13, n=n)
    settled = core.tune
    edges, drift = 0, 0.0
    for _ in range(3000):
        edges += len(rising_edges(core, 1, band=band, trim=13, n=n)[0])
        drift = max(drift, abs(core.tune - settled))
    # an edge on a period's end is given in the period before: one either way
    assert abs(edges - 3000) <= 1
    assert drift < 1e-5


@pytest.mark.parametrize("n", [13, 16, 19])
def test_held_loop_gives_every_edge_at_a_whole_ratio(n):
    """With the loop open and the ring at exactly N times the reference, each
    period's edges land on its ends: none may be lost or doubled."""
    data = record()
    data["bands"]["0"] = [[-0.2, n * FREF * 0.9], [0.0, n * FREF], [0.2, n * FREF * 1.1]]
    core = plant.Core(plant.Plant(data))
    periods = [core.step(0, 8, n, 0, 0) for _ in range(2000)]
    for level in (0, 1):
        assert abs(sum(edge == level for period in periods for _, edge in period) - 2000) <= 1


# -----------------------------------------------------------------------------
# Bias settling from power-up
# -----------------------------------------------------------------------------
# With a slew of 4 per us and 50 ns shorted, the slew ends at g = 0.8 after
# 200 ns, and 0.5% is reached 50 ns * ln(40) later.  The filter alone takes
# 8 us * ln(200) to the same error.

SETTLING = {"run_level": 0.3, "shorted_tau_s": 50e-9, "slew_per_s": 4e6, "filter_tau_s": 8e-6, "sensitivity": 0.6}


def settling_core(**changes):
    return plant.Core(plant.Plant(record(bias_settling=dict(SETTLING, **changes))))


def steps(core, cycles, bias_start, n=16):
    return [core.step(0, 8, n, 0, 1, bias_start) for _ in range(cycles)]


def test_time_to_error_with_each_time_constant():
    settling = plant.Plant(record(bias_settling=SETTLING)).bias_settling
    assert settling.time_to(0.005, shorted=True) == pytest.approx(200e-9 + 50e-9 * math.log(40), rel=1e-9)
    assert settling.time_to(0.5, shorted=True) == pytest.approx(125e-9, rel=1e-9)
    assert settling.time_to(0.005, shorted=False) == pytest.approx(8e-6 * math.log(200), rel=1e-9)


def test_shorted_bias_slews_then_settles():
    core = settling_core()
    steps(core, 25, 1)
    assert core.bias_state == pytest.approx(0.4, rel=1e-9)
    steps(core, 25, 1)
    assert core.bias_state == pytest.approx(0.8, rel=1e-9)
    steps(core, 50, 1)
    assert core.bias_state == pytest.approx(1 - 0.2 * math.exp(-4), rel=1e-9)


def test_filter_settles_with_its_own_time_constant():
    core = settling_core()
    steps(core, 2000, 0)
    assert core.bias_state == pytest.approx(1 - math.exp(-1), rel=1e-9)

    # shorted for 100 ns, then the filter takes over from g = 0.4
    core = settling_core()
    steps(core, 25, 1)
    steps(core, 500, 0)
    assert 1 - core.bias_state == pytest.approx(0.6 * math.exp(-2e-6 / 8e-6), rel=1e-9)


def test_ring_is_at_rest_below_the_run_level():
    core = settling_core()
    periods = steps(core, 40, 1)
    # g = 0.3 at 75 ns, so the period from 76 ns is the first to run
    assert all(not edges for edges in periods[:19])
    assert all(edges for edges in periods[19:])
    assert core.ring_history[19] == 0.0


def test_frequency_follows_the_bias_state():
    core = settling_core()
    steps(core, 2010, 0)
    # at 8 us the filter leaves g = 1 - 1/e, and the ring 0.6 (1 - g) slow
    ring_hz, _ = core.mean_hz(1990, 2010)
    assert ring_hz == pytest.approx(4e9 * (1 - 0.6 * math.exp(-1)), rel=2e-3)

    core = settling_core()
    steps(core, 500, 1)
    ring_hz, divided_hz = core.mean_hz(480, 500)
    assert ring_hz == pytest.approx(4e9, rel=1e-6)
    assert divided_hz == pytest.approx(4e9 / 16, rel=1e-6)


def test_record_without_settling_is_settled_from_power_up():
    core = plant.Core(plant.Plant(record()))
    periods = steps(core, 20, 1)
    assert core.bias_state == 1.0
    assert all(edges for edges in periods)
    ring_hz, _ = core.mean_hz(0, 20)
    assert ring_hz == pytest.approx(4e9, rel=1e-6)


def test_closed_loop_at_rest_pumps_up():
    core = settling_core()
    before = core.tune
    for _ in range(4):
        assert core.step(0, 8, 16, 1, 0, 1) == []
    assert core.tune > before


@pytest.mark.parametrize("settling", [
    {key: value for key, value in SETTLING.items() if key != "filter_tau_s"},
    dict(SETTLING, source="hand"),
    dict(SETTLING, shorted_tau_s="50n"),
    dict(SETTLING, slew_per_s=-4e6),
    dict(SETTLING, filter_tau_s=0.0),
    dict(SETTLING, run_level=1.5),
    dict(SETTLING, sensitivity=-0.6),
    dict(SETTLING, sensitivity=2.0),
    dict(SETTLING, run_level=True),
    [0.3, 50e-9, 4e6, 8e-6, 0.6],
])
def test_garbled_bias_settling_fails(settling):
    with pytest.raises(plant.PlantError, match="bias_settling"):
        plant.Plant(record(bias_settling=settling))

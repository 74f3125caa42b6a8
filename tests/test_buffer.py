# =============================================================================
# test_buffer.py: phase buffer figures on signals with known answers
# =============================================================================

import numpy as np
import pytest

from rxpll import buffer, spice

VDD = 0.7
FREQ = 4e9
PERIOD = 1 / FREQ
STEP = 0.1e-12
DRIVE = dict(ring_swing_v=1.18, ring_vcm_v=0.4, ring_edge_ps=67.0, source_ohm=550.0)


# -----------------------------------------------------------------------------
# Signals
# -----------------------------------------------------------------------------

def clock(time, rise_at, high_share, edge=10e-12, low=0.0, high=VDD, period=PERIOD):
    """Trapezoid clock: rises (edge long) at rise_at plus whole periods, high for high_share of a period."""
    phase = np.mod(time - rise_at, period)
    up = np.clip(phase / edge, 0.0, 1.0)
    down = np.clip((phase - high_share * period) / edge, 0.0, 1.0)
    return low + (high - low) * (up - down)


def record(cycles=10):
    return np.arange(0.0, cycles * PERIOD, STEP)


def crossing_of(rise_at, edge=10e-12, share=0.5):
    """Time at which clock() passes half way on its rise."""
    return rise_at + share * edge


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def test_crossings_rise_and_fall_of_a_sine():
    time = np.linspace(0.0, 1.9e-9, 19001)
    wave = np.sin(2 * np.pi * 1e9 * time)
    rises = buffer.crossings(time, wave, 0.0, "rise")
    falls = buffer.crossings(time, wave, 0.0, "fall")
    assert np.allclose(rises, [1e-9], atol=1e-15)
    assert np.allclose(falls, [0.5e-9, 1.5e-9], atol=1e-15)


def test_crossings_at_a_level_off_centre():
    time = np.linspace(0.0, 1e-9, 1001)
    ramp = time / 1e-9
    assert np.allclose(buffer.crossings(time, ramp, 0.25, "rise"), [0.25e-9])
    assert len(buffer.crossings(time, ramp, 0.25, "fall")) == 0


def test_crossings_refuse_a_bad_edge_name():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(buffer.MeasurementError):
        buffer.crossings(time, time, 0.5, "up")


# -----------------------------------------------------------------------------
# Delay
# -----------------------------------------------------------------------------

def test_delay_rise_and_fall_kept_apart():
    time = record()
    reference = clock(time, 20e-12, 0.5, low=-0.15, high=0.15)
    rise_delay, fall_delay = 30e-12, 45e-12
    # output rises rise_delay after the reference rise and falls fall_delay after its fall
    output = clock(time, 20e-12 + rise_delay, 0.5 + (fall_delay - rise_delay) / PERIOD)
    rise, fall = buffer.delays(time, reference, output, VDD / 2)
    assert rise == pytest.approx(rise_delay, abs=0.05e-12)
    assert fall == pytest.approx(fall_delay, abs=0.05e-12)


def test_delay_of_an_inverted_output_reads_half_a_period_more():
    time = record()
    reference = clock(time, 20e-12, 0.5, low=-0.15, high=0.15)
    inverted = VDD - clock(time, 50e-12, 0.5)
    rise, fall = buffer.delays(time, reference, inverted, VDD / 2)
    assert rise == pytest.approx(30e-12 + PERIOD / 2, abs=0.05e-12)
    assert fall == pytest.approx(30e-12 + PERIOD / 2, abs=0.05e-12)


def test_delay_needs_an_output_edge():
    time = record()
    reference = clock(time, 20e-12, 0.5, low=-0.15, high=0.15)
    with pytest.raises(buffer.MeasurementError):
        buffer.delays(time, reference, np.full_like(time, VDD), VDD / 2)


# -----------------------------------------------------------------------------
# Duty cycle
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("share", [0.3, 0.5, 0.62])
def test_duty_reads_the_high_share(share):
    time = record()
    assert buffer.duty(time, clock(time, 20e-12, share), VDD / 2) == pytest.approx(share, abs=1e-4)


def test_duty_of_the_inverse_is_the_complement():
    time = record()
    assert buffer.duty(time, VDD - clock(time, 20e-12, 0.3), VDD / 2) == pytest.approx(0.7, abs=1e-4)


def test_duty_needs_two_rising_edges():
    time = np.arange(0.0, 0.8 * PERIOD, STEP)
    with pytest.raises(buffer.MeasurementError):
        buffer.duty(time, clock(time, 20e-12, 0.5), VDD / 2)


# -----------------------------------------------------------------------------
# Pair skew
# -----------------------------------------------------------------------------

def test_pair_skew_sign_and_order():
    time = record()
    out_p = clock(time, 20e-12, 0.5)
    # out_n falls 3 ps after out_p rises and rises 1 ps before out_p falls
    late, early = 3e-12, -1e-12
    out_n = VDD - clock(time, 20e-12 + late, 0.5 + (early - late) / PERIOD)
    rise_skew, fall_skew = buffer.pair_skew(time, out_p, out_n, VDD / 2)
    assert rise_skew == pytest.approx(late, abs=0.05e-12)
    assert fall_skew == pytest.approx(early, abs=0.05e-12)


def test_pair_skew_of_a_complementary_pair_is_zero():
    time = record()
    out_p = clock(time, 20e-12, 0.5)
    rise_skew, fall_skew = buffer.pair_skew(time, out_p, VDD - out_p, VDD / 2)
    assert abs(rise_skew) < 1e-15 and abs(fall_skew) < 1e-15


def test_pair_skew_refuses_a_pair_in_phase():
    time = record()
    out_p = clock(time, 20e-12, 0.5)
    with pytest.raises(buffer.MeasurementError):
        buffer.pair_skew(time, out_p, out_p, VDD / 2)


# -----------------------------------------------------------------------------
# Edge time, worst pick, average and settling
# -----------------------------------------------------------------------------

def test_edge_time_is_the_slower_edge():
    time = record()
    fast = clock(time, 20e-12, 0.5, edge=20e-12)
    slow = clock(time, 20e-12, 0.5, edge=40e-12)
    # a linear edge spends 60% of its length between 20% and 80%
    assert buffer.edge_time(time, fast, 0.0, VDD) == pytest.approx(0.6 * 20e-12, abs=0.05e-12)
    slow_rise = np.minimum(fast, slow)
    slow_fall = np.maximum(fast, slow)
    assert buffer.edge_time(time, slow_rise, 0.0, VDD) == pytest.approx(0.6 * 40e-12, abs=0.1e-12)
    assert buffer.edge_time(time, slow_fall, 0.0, VDD) == pytest.approx(0.6 * 40e-12, abs=0.1e-12)


def test_edge_time_refuses_an_empty_swing():
    time = record()
    with pytest.raises(buffer.MeasurementError):
        buffer.edge_time(time, clock(time, 20e-12, 0.5), VDD, 0.0)


@pytest.mark.parametrize("values, target, expected", [
    ([49.0, 52.0], 50.0, 52.0),
    ([52.0, 49.0], 50.0, 52.0),
    ([51.0, 47.5], 50.0, 47.5),
    ([47.5, 51.0], 50.0, 47.5),
    ([-2e-12, 1e-12], 0.0, -2e-12),
    ([1e-12, -2e-12], 0.0, -2e-12),
])
def test_worst_is_furthest_from_target_in_either_order(values, target, expected):
    assert buffer.worst(values, target) == expected


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(buffer.MeasurementError):
        buffer.worst([], 0.0)
    with pytest.raises(buffer.MeasurementError):
        buffer.worst([1.0, float("nan")], 0.0)


def test_average_of_a_ramp():
    time = np.linspace(0.0, 1e-9, 1001)
    assert buffer.average(time, 2e-4 * time / 1e-9) == pytest.approx(1e-4)


def test_settle_time_of_a_decaying_offset():
    time = np.arange(0.0, 20e-9, 1e-12)
    tau = 1e-9
    # a ripple that averages out over a period, on an offset of 50 mV decaying to 0.35 V
    volts = 0.35 + 0.05 * np.exp(-time / tau) + 0.1 * np.sin(2 * np.pi * FREQ * time)
    found = buffer.settle_time(time, volts, PERIOD, 2e-3)
    # the one-period mean falls within 2 mV once 50 mV * exp(-t / tau) < 2 mV, at 3.22 ns
    assert found == pytest.approx(tau * np.log(50 / 2), abs=PERIOD)


def test_settle_time_refuses_a_short_record():
    time = np.linspace(0.0, PERIOD, 100)
    with pytest.raises(buffer.MeasurementError):
        buffer.settle_time(time, np.zeros_like(time), PERIOD, 2e-3)


# -----------------------------------------------------------------------------
# Drive from the ring
# -----------------------------------------------------------------------------

def ring_pair(low=0.09, high=0.68, edge=60e-12, hz=4.5e9, length=3e-9):
    time = np.arange(0.0, length, 0.2e-12)
    node_p = clock(time, 30e-12, 0.5, edge=edge, low=low, high=high, period=1 / hz)
    node_n = clock(time, 30e-12 + 0.5 / hz, 0.5, edge=edge, low=low, high=high, period=1 / hz)
    return time, node_p, node_n


def test_ring_figures_of_a_known_pair():
    time, node_p, node_n = ring_pair()
    found = buffer.ring_figures(time, node_p, node_n, ring_ma=4.0)
    assert found["ring_ghz"] == pytest.approx(4.5, rel=1e-3)
    assert found["ring_swing_v"] == pytest.approx(2 * 0.59, abs=1e-3)
    assert found["ring_vcm_v"] == pytest.approx((0.09 + 0.68) / 2, abs=1e-3)
    # the 20-80% time of a linear edge gives its whole length back
    assert found["ring_edge_ps"] == pytest.approx(60.0, abs=0.5)
    # 0.59 V over a quarter of 4 mA
    assert found["source_ohm"] == pytest.approx(590.0, rel=1e-3)


@pytest.mark.parametrize("slow", ["p", "n"])
def test_ring_edge_is_the_slower_node_in_either_order(slow):
    time, node_p, node_n = ring_pair()
    _, slow_p, slow_n = ring_pair(edge=90e-12)
    if slow == "p":
        node_p = slow_p
    else:
        node_n = slow_n
    assert buffer.ring_figures(time, node_p, node_n, ring_ma=4.0)["ring_edge_ps"] == pytest.approx(90.0, abs=0.5)


def test_ring_figures_refuse_a_dead_ring_and_no_current():
    time, node_p, node_n = ring_pair()
    with pytest.raises(buffer.MeasurementError):
        buffer.ring_figures(time, np.full_like(time, 0.4), np.full_like(time, 0.4), ring_ma=4.0)
    with pytest.raises(buffer.MeasurementError):
        buffer.ring_figures(time, node_p, node_n, ring_ma=0.0)
    with pytest.raises(buffer.MeasurementError):
        buffer.ring_figures(time, node_p, node_n[:-1], ring_ma=4.0)


@pytest.mark.parametrize("target, expected", [(5.0e9, 0), (3.0e9, 31), (6.0e9, 0), (2.0e9, 31), (4.0e9, 16)])
def test_nearest_band_from_the_end_bands(target, expected):
    # periods 200 ps and 333 ps; 4 GHz is 250 ps, 37.6% of the way, band 11.65 of 31
    expected = 12 if target == 4.0e9 else expected
    assert buffer.nearest_band(5.0e9, 3.0e9, target) == expected


def test_nearest_band_refuses_swapped_ends():
    with pytest.raises(buffer.MeasurementError):
        buffer.nearest_band(3.0e9, 5.0e9, 4.0e9)


# -----------------------------------------------------------------------------
# Garbled input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("time, volts", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_garbled_samples_fail(time, volts):
    with pytest.raises(buffer.MeasurementError):
        buffer.crossings(time, volts, 0.5, "rise")


# -----------------------------------------------------------------------------
# Whole figure set
# -----------------------------------------------------------------------------

def table(rise_delay=30e-12, fall_delay=34e-12, skew=2e-12, current=300e-6, n_share=None, tau=1e-9):
    time = np.arange(0.0, 12e-9, 0.5e-12)
    ring_p = clock(time, 20e-12, 0.5, low=0.325, high=0.475)
    ring_n = 0.8 - ring_p
    share = 0.5 + (fall_delay - rise_delay) / PERIOD
    out_p = clock(time, 20e-12 + rise_delay, share)
    # out_n is low for n_share of a period, so its own duty is 1 - n_share
    out_n = VDD - clock(time, 20e-12 + rise_delay + skew, share if n_share is None else n_share)
    supply = np.full_like(time, current)
    bias_p = 0.34 + 0.04 * np.exp(-time / tau)
    bias_n = 0.34 - 0.02 * np.exp(-time / tau)
    return [time, ring_p, ring_n, out_p, out_n, supply, bias_p, bias_n]


def test_figures_from_a_known_record():
    found = buffer.figures(table(), FREQ, VDD)
    # ring_p crosses ring_n half way up its 10 ps edge, the outputs half way up theirs
    assert found["delay_ps"] == pytest.approx(32.0 + 1.0, abs=0.05)
    assert found["delay_spread_ps"] == pytest.approx(4.0 + 2.0, abs=0.05)
    # out_p is high 4 ps longer than half, out_n as much shorter
    assert abs(found["duty_pct"] - 50) == pytest.approx(100 * 4e-12 / PERIOD, abs=0.01)
    assert found["pair_skew_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["swing_v"] == pytest.approx(VDD)
    assert found["input_swing_v"] == pytest.approx(0.3)
    assert found["input_vcm_v"] == pytest.approx(0.4)
    # a 10 ps linear edge spends 6 ps between 20% and 80%
    assert found["input_edge_ps"] == pytest.approx(6.0, abs=0.1)
    assert found["power_uw"] == pytest.approx(VDD * 300.0)
    assert found["power_four_mw"] == pytest.approx(4 * VDD * 0.3)
    # bias_p's 40 mV is within 2 mV after ln(20) tau, later than bias_n's 20 mV
    assert found["settle_ns"] == pytest.approx(np.log(40 / 2), abs=0.25)


@pytest.mark.parametrize("column", [6, 7])
def test_figures_refuse_a_self_bias_still_moving_in_the_window(column):
    columns = table()
    # 100 mV decaying with 5 ns still moves 4.4 mV over the last 8 periods
    columns[column] = 0.34 + 0.1 * np.exp(-columns[0] / 5e-9)
    with pytest.raises(buffer.MeasurementError, match="self-bias"):
        buffer.figures(columns, FREQ, VDD)


def test_stop_leaves_the_window_after_the_settling_limit():
    assert buffer.stop_time(3.25e9) - 8 / 3.25e9 == pytest.approx(11e-9)


def test_figures_pick_the_larger_skew_in_both_orders():
    early = buffer.figures(table(skew=-3e-12), FREQ, VDD)
    late = buffer.figures(table(skew=3e-12), FREQ, VDD)
    assert early["pair_skew_ps"] == pytest.approx(3.0, abs=0.05)
    assert late["pair_skew_ps"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("p_share, n_share, expected", [
    (0.52, 0.49, 52.0),
    (0.49, 0.52, 48.0),
])
def test_figures_pick_the_worse_duty_in_both_orders(p_share, n_share, expected):
    found = buffer.figures(table(fall_delay=30e-12 + (p_share - 0.5) * PERIOD, n_share=n_share), FREQ, VDD)
    assert found["duty_pct"] == pytest.approx(expected, abs=0.01)


def test_figures_refuse_a_stuck_output():
    columns = table()
    columns[3] = np.zeros_like(columns[0])
    with pytest.raises(buffer.MeasurementError):
        buffer.figures(columns, FREQ, VDD)


def test_bench_refuses_a_netlist_without_its_loads(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt phase_buffer vdd vss in_p in_n out_p out_n\n.ends\n")
    corner = spice.Corner("tt", "tt", VDD, 25, netlist=netlist)
    with pytest.raises(spice.SimulationError, match="lane_load"):
        buffer.bench(corner, tmp_path / "run", FREQ, DRIVE)


@pytest.mark.parametrize("name, value", [("ring_swing_v", 0.0), ("source_ohm", -500.0), ("ring_edge_ps", None),
                                         ("ring_edge_ps", 130.0), ("ring_vcm_v", float("nan"))])
def test_bench_refuses_a_bad_drive(tmp_path, name, value):
    netlist = tmp_path / "cells.sp"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in ("phase_buffer", "lane_load", "div_load")))
    corner = spice.Corner("tt", "tt", VDD, 25, netlist=netlist)
    with pytest.raises(buffer.MeasurementError):
        buffer.bench(corner, tmp_path / "run", FREQ, dict(DRIVE, **{name: value}))


def test_main_fails_loudly_on_an_unknown_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert buffer.main(["xx", "--folder", "/nonexistent/run"]) == 1
    assert "phase buffer bench failed" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["--corner", "fast_slow_passives"], ["fast_slow_passives"]])
def test_main_takes_a_crossing(monkeypatch, tmp_path, argv, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    seen = []

    def drives(corner, folder, freqs):
        seen.append(corner)
        return {freq: DRIVE for freq in freqs}
    monkeypatch.setattr(buffer, "ring_drives", drives)
    monkeypatch.setattr(buffer, "bench", lambda corner, folder, freq, drive, skew_in: {"duty_pct": 50.0})
    assert buffer.main(argv + ["--folder", str(tmp_path)]) == 0
    corner = seen[0]
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("fast_slow_passives", "ff", 0.735, -40)
    assert corner.params["cap_scale"] == 1.15
    assert "duty_pct_3250mhz" in capsys.readouterr().out


def test_main_refuses_two_corners(tmp_path):
    with pytest.raises(SystemExit):
        buffer.main(["slow_cold", "--corner", "fast_hot_low", "--folder", str(tmp_path)])

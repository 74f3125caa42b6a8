# =============================================================================
# test_startup.py: start-up bench measurements on known signals
# =============================================================================

import math

import numpy as np
import pytest

from rxpll import startup
from rxpll.ring import MeasurementError

VDD = 0.7
STEP = 1e-12


# -----------------------------------------------------------------------------
# Signals
# -----------------------------------------------------------------------------

def sine(amplitude, length=3e-9, hz=4e9):
    time = np.arange(0.0, length, STEP)
    return time, VDD / 2 + amplitude * np.sin(2 * math.pi * hz * time)


def settling_share(tau, length=1e-6, step=1e-9):
    time = np.arange(0.0, length, step)
    return time, 1 - np.exp(-time / tau)


def garbles(time, values):
    nan = values.copy()
    nan[len(nan) // 2] = math.nan
    backwards = time.copy()
    backwards[[3, 4]] = backwards[[4, 3]]
    return [(time, nan), (backwards, values), (time[:-1], values), (time[:1], values[:1]),
            (np.vstack([time, time]), np.vstack([values, values]))]


# -----------------------------------------------------------------------------
# Running ring
# -----------------------------------------------------------------------------

def test_full_swing_runs():
    assert startup.runs(*sine(0.3), VDD)


def test_small_swing_rests():
    assert not startup.runs(*sine(0.15), VDD)


def test_swing_must_last_to_the_end():
    time, volts = sine(0.3)
    volts[time > 1.5e-9] = VDD / 2
    assert not startup.runs(time, volts, VDD)


def test_growing_ring_runs_from_its_last_nanosecond():
    time, volts = sine(0.3)
    volts = VDD / 2 + (volts - VDD / 2) * np.minimum(time / 2e-9, 1)
    assert startup.runs(time, volts, VDD)


def test_single_step_is_not_a_ring():
    time = np.arange(0.0, 3e-9, STEP)
    assert not startup.runs(time, np.where(time > 2.5e-9, VDD, 0.0), VDD)


def test_supply_scales_the_swing():
    assert not startup.runs(*sine(0.3), 2 * VDD)


@pytest.mark.parametrize("case", range(5))
def test_garbled_trace_fails_to_run(case):
    time, volts = garbles(*sine(0.3))[case]
    with pytest.raises(MeasurementError):
        startup.runs(time, volts, VDD)


def test_short_trace_or_no_supply_fails():
    with pytest.raises(MeasurementError):
        startup.runs(*sine(0.3, length=0.5e-9), VDD)
    with pytest.raises(MeasurementError):
        startup.runs(*sine(0.3), 0.0)


# -----------------------------------------------------------------------------
# Time until the ring runs
# -----------------------------------------------------------------------------

def bisect(threshold, times):
    tried = []

    def trial(time):
        tried.append(time)
        return time >= threshold

    return startup.first_running(times, trial, resolution=1.0), tried


@pytest.mark.parametrize("threshold", [3, 17, 44, 98])
def test_bisection_brackets_the_start(threshold):
    (running, resting), tried = bisect(threshold, list(range(1, 100)))
    assert (running, resting) == (threshold, threshold - 1)
    assert len(tried) <= 8


def test_first_state_that_runs_has_no_resting_time():
    (running, resting), tried = bisect(0, list(range(1, 100)))
    assert (running, resting) == (1, None)
    assert 1 in tried


def test_last_state_that_rests_fails():
    with pytest.raises(MeasurementError):
        bisect(200, list(range(1, 100)))


def test_resolution_stops_the_bisection():
    running, resting = startup.first_running([0.1 * index for index in range(1000)], lambda time: time >= 50,
                                             resolution=5.0)
    assert resting < 50 <= running and running - resting <= 5.0


@pytest.mark.parametrize("times", [[], [1.0], [1.0, 3.0, 2.0], [1.0, 1.0, 2.0]])
def test_bad_trial_times_fail(times):
    with pytest.raises(MeasurementError):
        startup.first_running(times, lambda time: True)


# -----------------------------------------------------------------------------
# First count against settled
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_worst_error_in_both_orders(order):
    first = {0: 4.02e9, 31: 2.97e9}
    settled = {0: 4.0e9, 31: 3.0e9}
    if order:
        first, settled = {31: first[31], 0: first[0]}, {31: settled[31], 0: settled[0]}
    assert startup.worst_error(first, settled) == (31, pytest.approx(1.0))


def test_worst_error_takes_the_other_band_when_it_is_worse():
    band, error = startup.worst_error({0: 4.08e9, 31: 2.97e9}, {0: 4.0e9, 31: 3.0e9})
    assert (band, error) == (0, pytest.approx(2.0))


def test_error_is_of_the_settled_frequency():
    assert startup.worst_error({0: 2.0e9}, {0: 1.0e9})[1] == pytest.approx(100.0)
    assert startup.worst_error({0: 1.0e9}, {0: 2.0e9})[1] == pytest.approx(50.0)


@pytest.mark.parametrize("first, settled", [({}, {}), ({0: 4e9}, {31: 4e9}), ({0: 4e9, 31: 3e9}, {0: 4e9}),
                                            ({0: math.nan}, {0: 4e9}), ({0: 4e9}, {0: 0.0}), ({0: -4e9}, {0: 4e9})])
def test_missing_or_bad_frequency_fails(first, settled):
    with pytest.raises(MeasurementError):
        startup.worst_error(first, settled)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def test_settling_time_of_an_exponential():
    time, share = settling_share(100e-9)
    assert startup.settling_time(time, share, 1.0, 0.01) == pytest.approx(100e-9 * math.log(100), abs=1.5e-9)


def test_settling_time_from_above():
    time, share = settling_share(100e-9)
    assert startup.settling_time(time, 2 - share, 1.0, 0.01) == pytest.approx(460.5e-9, abs=1.5e-9)


def test_settling_time_keeps_the_last_excursion():
    time, share = settling_share(100e-9)
    share[(time > 700e-9) & (time < 710e-9)] = 0.5
    assert startup.settling_time(time, share, 1.0, 0.01) == pytest.approx(710e-9, abs=1.5e-9)


def test_trace_already_settled_settles_at_its_start():
    time = np.arange(0.0, 1e-6, 1e-9)
    assert startup.settling_time(time, np.ones_like(time), 1.0, 0.01) == 0.0


def test_unsettled_trace_fails():
    time, share = settling_share(1e-6)
    with pytest.raises(MeasurementError):
        startup.settling_time(time, share, 1.0, 0.01)


@pytest.mark.parametrize("case", range(5))
def test_garbled_trace_fails_to_settle(case):
    time, share = garbles(*settling_share(100e-9))[case]
    with pytest.raises(MeasurementError):
        startup.settling_time(time, share, 1.0, 0.01)


def test_bias_share_is_the_lesser_of_the_two_gates():
    tail = np.array([0.0, 0.14, 0.28, 0.28])
    load = np.array([0.7, 0.7, 0.55, 0.4])
    vdd = np.full(4, 0.7)
    share = startup.bias_share(tail, load, vdd, 0.28, 0.4, 0.7)
    assert share == pytest.approx([0.0, 0.0, 0.5, 1.0])


def test_bias_share_of_the_tail_when_it_lags():
    share = startup.bias_share([0.07], [0.4], [0.7], 0.28, 0.4, 0.7)
    assert share == pytest.approx([0.25])


def test_load_share_follows_the_supply_ramp():
    share = startup.bias_share([0.28], [0.35], [0.35], 0.28, 0.4, 0.7)
    assert share == pytest.approx([0.0])


@pytest.mark.parametrize("args", [([0.1], [0.4], [0.7], 0.0, 0.4, 0.7), ([0.1], [0.4], [0.7], 0.28, 0.7, 0.7),
                                  ([math.nan], [0.4], [0.7], 0.28, 0.4, 0.7), ([0.1, 0.2], [0.4], [0.7], 0.28, 0.4, 0.7),
                                  ([], [], [], 0.28, 0.4, 0.7)])
def test_bad_bias_share_fails(args):
    with pytest.raises(MeasurementError):
        startup.bias_share(*args)


def test_crossing_time_interpolates():
    time = np.array([0.0, 100e-9, 200e-9, 300e-9])
    share = np.array([0.0, 0.2, 0.6, 0.9])
    assert startup.crossing_time(time, share, 0.5) == pytest.approx(175e-9)


def test_crossing_time_takes_the_first_crossing():
    time = np.arange(5) * 1e-9
    assert startup.crossing_time(time, np.array([0.0, 0.6, 0.2, 0.7, 0.9]), 0.5) == pytest.approx(0.5 / 0.6 * 1e-9)


@pytest.mark.parametrize("share", [[0.0, 0.1, 0.2, 0.3], [0.6, 0.7, 0.8, 0.9]])
def test_share_that_does_not_cross_fails(share):
    with pytest.raises(MeasurementError):
        startup.crossing_time(np.arange(4) * 1e-9, np.array(share), 0.5)


@pytest.mark.parametrize("tau", [50e-9, 100e-9, 200e-9])
def test_decay_time_of_an_exponential(tau):
    time, share = settling_share(tau, length=20 * tau, step=tau / 100)
    assert startup.decay_time(time, share, 0.9, 0.99) == pytest.approx(tau, rel=1e-6)


def test_decay_time_after_a_slew():
    time = np.arange(0.0, 2e-6, 1e-9)
    share = np.where(time < 300e-9, time / 300e-9 * 0.6, 1 - 0.4 * np.exp(-(time - 300e-9) / 80e-9))
    assert startup.decay_time(time, share, 0.9, 0.99) == pytest.approx(80e-9, rel=1e-6)


def test_decay_time_of_a_falling_share_fails():
    time, share = settling_share(100e-9)
    with pytest.raises(MeasurementError):
        startup.decay_time(time, 0.99 - 0.09 * share, 0.9, 0.99)


@pytest.mark.parametrize("low, high", [(0.99, 0.9), (0.9, 1.0), (-0.1, 0.5)])
def test_decay_time_needs_ordered_shares(low, high):
    with pytest.raises(MeasurementError):
        startup.decay_time(*settling_share(100e-9), low, high)


def test_decay_time_needs_samples_in_the_span():
    with pytest.raises(MeasurementError):
        startup.decay_time(*settling_share(100e-9, length=100e-9), 0.9, 0.99)


@pytest.mark.parametrize("case", range(5))
def test_garbled_trace_has_no_decay_time(case):
    time, share = garbles(*settling_share(100e-9))[case]
    with pytest.raises(MeasurementError):
        startup.decay_time(time, share, 0.5, 0.99)


def test_sensitivity_known_answer():
    assert startup.sensitivity(0.8, 0.9e9, 1.0e9) == pytest.approx(0.5)
    assert startup.sensitivity(0.6, 0.9e9, 1.0e9) == pytest.approx(0.25)


def test_sensitivity_of_a_ring_running_fast_fails():
    with pytest.raises(MeasurementError):
        startup.sensitivity(0.8, 1.0e9, 0.9e9)


@pytest.mark.parametrize("args", [(1.0, 0.9e9, 1e9), (0.0, 0.9e9, 1e9), (math.nan, 0.9e9, 1e9), (0.8, 0.0, 1e9),
                                  (0.8, 0.9e9, math.nan), (0.8, 0.9e9, -1e9)])
def test_bad_sensitivity_input_fails(args):
    with pytest.raises(MeasurementError):
        startup.sensitivity(*args)


# -----------------------------------------------------------------------------
# Carried state
# -----------------------------------------------------------------------------

STATE = {"v(xring.tail_gate)": 0.2827, "v(xring.load_gate)": 0.3936, "v(xbias.pgate)": 0.41, "v(ib_ring)": 0.2826,
         "v(p0)": 0.35, "v(xring.xstage0.tail)": 0.05, "v(xbias.n1#dnode)": 0.2, "v(vdd)": 0.7}


def test_carried_lines_hold_the_bias_and_filters():
    lines = startup.carried_lines(STATE).splitlines()
    assert lines == [".ic v(ib_ring)=2.826000000e-01", ".ic v(xbias.pgate)=4.100000000e-01",
                     ".ic v(xring.load_gate)=3.936000000e-01", ".ic v(xring.tail_gate)=2.827000000e-01"]


@pytest.mark.parametrize("name", ["v(xring.tail_gate)", "v(xring.load_gate)"])
def test_carried_lines_without_a_filter_fail(name):
    state = dict(STATE)
    del state[name]
    with pytest.raises(MeasurementError):
        startup.carried_lines(state)


def test_carried_lines_with_nan_fail():
    with pytest.raises(MeasurementError):
        startup.carried_lines(dict(STATE, **{"v(ib_ring)": math.nan}))


def test_every_node_but_the_sources_and_internal_ones():
    lines = startup.every_node_lines(STATE)
    assert "v(p0)" in lines and "v(xring.xstage0.tail)" in lines
    assert "v(vdd)" not in lines and "#" not in lines


def test_empty_ramp_state_fails():
    with pytest.raises(MeasurementError):
        startup.every_node_lines({"v(vdd)": 0.7})

# =============================================================================
# test_measure.py: lock-run measurements on signals with known answers
# =============================================================================

import math

import numpy as np
import pytest

from rxpll import measure

TREF = 4e-9
FREF = 250e6


# -----------------------------------------------------------------------------
# Signals
# -----------------------------------------------------------------------------

def clock(rise_at, fall_at, edge=20e-12, stop=10e-9, vdd=0.7):
    """Piecewise-linear clock with 0-to-vdd edges of the given length."""
    time = [0.0]
    volts = [0.0]
    for start, low, high in sorted([(t, 0.0, vdd) for t in rise_at] + [(t, vdd, 0.0) for t in fall_at]):
        time += [start, start + edge]
        volts += [low, high]
    time.append(stop)
    volts.append(volts[-1])
    return np.array(time), np.array(volts)


def phase_modulated_edges(f_out, fref, beta, periods, phase=0.3, tones=None):
    """Rising edges of 2 pi f_out t + beta sin(2 pi fref t + phase) = 2 pi k.

    tones, if given, replaces the single tone by (frequency, beta, phase) rows.
    """
    tones = tones or [(fref, beta, phase)]
    count = int(round(periods * f_out / fref))
    index = np.arange(count)
    edges = index / f_out
    for _ in range(50):
        swing = sum(b * np.sin(2 * np.pi * f * edges + p) for f, b, p in tones)
        edges = (index - swing / (2 * np.pi)) / f_out
    return edges


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def test_rising_and_falling_crossings_at_half_level():
    time, volts = clock([1e-9, 5e-9], [3e-9])
    assert measure.crossings(time, volts, 0.35) == pytest.approx([1.01e-9, 5.01e-9], abs=1e-16)
    assert measure.crossings(time, volts, 0.35, edge="fall") == pytest.approx([3.01e-9], abs=1e-16)


def test_crossing_moves_with_level():
    time, volts = clock([1e-9], [3e-9])
    assert measure.crossings(time, volts, 0.07)[0] == pytest.approx(1.002e-9, abs=1e-16)
    assert measure.crossings(time, volts, 0.63)[0] == pytest.approx(1.018e-9, abs=1e-16)
    assert measure.crossings(time, volts, 0.63, edge="fall")[0] == pytest.approx(3.002e-9, abs=1e-16)


def test_no_crossing_gives_no_edges():
    time = np.linspace(0, 1e-9, 11)
    assert len(measure.crossings(time, np.zeros(11), 0.35)) == 0


@pytest.mark.parametrize("time, volts", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([0.0, float("nan"), 2.0], [0.0, 1.0, 0.0]),
])
def test_crossings_refuse_bad_samples(time, volts):
    with pytest.raises(ValueError):
        measure.crossings(time, volts, 0.5)


def test_crossings_refuse_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge="both")


# -----------------------------------------------------------------------------
# Phase error
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("offsets", [[30e-12, -25e-12, 5e-12, -1e-12],
                                     [-25e-12, 30e-12, -1e-12, 5e-12]])
def test_phase_errors_late_and_early(offsets):
    ref = TREF * np.arange(4) + 1e-9
    fb = ref + np.array(offsets)
    assert measure.phase_errors(ref, fb) == pytest.approx(offsets, abs=1e-18)


def test_phase_errors_keep_the_sign_of_fb_minus_ref():
    ref = TREF * np.arange(3)
    late = measure.phase_errors(ref, ref + 10e-12)
    early = measure.phase_errors(ref + 10e-12, ref)
    assert (late > 0).all() and (early < 0).all()


def test_phase_errors_ignore_fb_edges_outside_the_window():
    ref = TREF * np.arange(10, 14)
    fb = TREF * np.arange(0, 20) + 3e-12
    assert measure.phase_errors(ref, fb) == pytest.approx([3e-12] * 4, abs=1e-18)


def test_phase_errors_near_half_a_period():
    ref = TREF * np.arange(4)
    fb = ref + 1.9e-9
    assert measure.phase_errors(ref, fb) == pytest.approx([1.9e-9] * 4, abs=1e-18)


def test_missing_fb_edge_fails():
    ref = TREF * np.arange(4)
    fb = np.delete(ref + 5e-12, 2)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


def test_doubled_fb_edge_fails():
    ref = TREF * np.arange(4)
    fb = np.sort(np.append(ref + 5e-12, ref[1] + 2.5e-9))
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


@pytest.mark.parametrize("ref, fb", [
    ([], [0.0]),
    ([0.0], [0.0]),
    ([0.0, 4e-9], []),
    ([0.0, 4e-9, 2e-9], [0.0, 4e-9, 8e-9]),
    ([0.0, 4e-9], [float("nan"), 4e-9]),
])
def test_phase_errors_refuse_bad_edges(ref, fb):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


# -----------------------------------------------------------------------------
# Wander and static phase
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("errors", [[1e-12, -3e-12, -4e-12], [-4e-12, -3e-12, 1e-12]])
def test_wander_and_static_phase(errors):
    assert measure.wander_ps(errors) == pytest.approx(5.0)
    assert measure.static_phase_ps(errors) == pytest.approx(2.0)


def test_wander_and_static_phase_of_a_steady_error():
    errors = np.full(16, 2e-12)
    assert measure.wander_ps(errors) == pytest.approx(0.0, abs=1e-9)
    assert measure.static_phase_ps(errors) == pytest.approx(2.0)


@pytest.mark.parametrize("errors", [[0.0, 2e-12, 1e-12], [2e-12, 0.0, 1e-12]])
def test_wander_is_peak_to_peak_not_amplitude(errors):
    assert measure.wander_ps(errors) == pytest.approx(2.0)
    assert measure.static_phase_ps(errors) == pytest.approx(1.0)


def test_static_phase_is_a_magnitude():
    assert measure.static_phase_ps([3e-12, 5e-12]) == pytest.approx(4.0)
    assert measure.static_phase_ps([-3e-12, -5e-12]) == pytest.approx(4.0)


@pytest.mark.parametrize("errors", [[], [1e-12, float("nan")], [[1e-12, 2e-12]]])
def test_wander_and_static_phase_refuse_bad_errors(errors):
    with pytest.raises(ValueError):
        measure.wander_ps(errors)
    with pytest.raises(ValueError):
        measure.static_phase_ps(errors)


# -----------------------------------------------------------------------------
# Reference spur
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("beta, dbc", [(0.02, -40.0), (0.04, -33.979), (2e-3, -60.0)])
def test_spur_of_a_known_phase_tone(beta, dbc):
    edges = phase_modulated_edges(4e9, FREF, beta, 16)
    assert measure.spur_dbc(edges, FREF) == pytest.approx(dbc, abs=0.01)


def test_spur_ignores_a_frequency_offset_and_a_late_start():
    edges = phase_modulated_edges(4.0004e9, FREF, 0.02, 16) + 96.123e-9
    assert measure.spur_dbc(edges, FREF) == pytest.approx(-40.0, abs=0.01)


def test_spur_of_a_clean_clock_is_low():
    assert measure.spur_dbc(np.arange(256) / 4e9, FREF) < -150


def test_spur_of_a_tone_off_the_reference_harmonics_is_low():
    edges = phase_modulated_edges(4e9, FREF, 0.02, 16, tones=[(1.5 * FREF, 0.02, 0.3)])
    assert measure.spur_dbc(edges, FREF) < -80


def test_spur_of_a_lock_run_tone_within_half_a_db():
    edges = phase_modulated_edges(4.0007e9, FREF, 0.0126, 16, phase=1.1) + 151.3e-9
    assert measure.spur_dbc(edges, FREF) == pytest.approx(20 * math.log10(0.0126 / 2), abs=0.5)


@pytest.mark.parametrize("first, second", [(0.02, 0.005), (0.005, 0.02)])
def test_spur_takes_the_larger_of_unequal_harmonics(first, second):
    tones = [(FREF, first, 0.3), (2 * FREF, second, 1.2)]
    edges = phase_modulated_edges(4e9, FREF, 0.0, 16, tones=tones)
    assert measure.spur_dbc(edges, FREF) == pytest.approx(20 * math.log10(0.01), abs=0.01)


def test_spur_fails_on_a_missing_edge():
    edges = np.delete(phase_modulated_edges(4e9, FREF, 0.002, 16), 100)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, FREF)


def test_spur_fails_on_a_doubled_edge():
    edges = phase_modulated_edges(4e9, FREF, 0.002, 16)
    edges = np.insert(edges, 101, (edges[100] + edges[101]) / 2)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, FREF)


@pytest.mark.parametrize("edges, fref", [
    (np.arange(5) / 4e9, FREF),
    (np.arange(250) / 4e9, FREF),
    (np.arange(257) / 4e9, FREF),
    (np.arange(256) / 4e9, 0.0),
    (np.arange(256) / 4e9, float("nan")),
    (np.arange(256)[::-1] / 4e9, FREF),
    (np.append(np.arange(255), np.nan) / 4e9, FREF),
])
def test_spur_refuses_bad_edges(edges, fref):
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, fref)


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def test_power_of_a_steady_supply_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(101, -2e-3)
    assert measure.average_power_mw(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(1.4)


def test_power_follows_the_window():
    time = np.array([0.0, 5e-9, 5e-9 + 1e-15, 10e-9])
    current = np.array([-4e-3, -4e-3, 0.0, 0.0])
    assert measure.average_power_mw(time, current, 0.7, 0.0, 5e-9) == pytest.approx(2.8)
    assert measure.average_power_mw(time, current, 0.7, 5e-9 + 1e-15, 10e-9) == pytest.approx(0.0)
    assert measure.average_power_mw(time, current, 0.7, 2.5e-9, 7.5e-9) == pytest.approx(1.4, rel=1e-5)


def test_power_nets_returned_charge():
    time = np.linspace(0.0, 4e-9, 4001)
    current = np.where(time < 1e-9, 1e-3, -2e-3)
    # mean current is -1.25 mA; a mean of magnitudes would give 1.75 mA
    assert measure.average_power_mw(time, current, 1.0, 0.0, 4e-9) == pytest.approx(1.25, rel=1e-3)
    assert measure.average_power_mw(time, -current, 1.0, 0.0, 4e-9) == pytest.approx(1.25, rel=1e-3)


def test_power_is_trapezoidal():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, -2e-3, 0.0])
    assert measure.average_power_mw(time, current, 1.0, 0.0, 2e-9) == pytest.approx(1.0)


@pytest.mark.parametrize("start, stop, vdd", [(5e-9, 1e-9, 0.7), (-1e-9, 5e-9, 0.7), (1e-9, 11e-9, 0.7),
                                              (1e-9, 5e-9, 0.0), (1e-9, 5e-9, float("nan"))])
def test_power_refuses_bad_window_or_supply(start, stop, vdd):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.average_power_mw(time, np.full(11, 1e-3), vdd, start, stop)


def test_power_refuses_bad_samples():
    with pytest.raises(ValueError):
        measure.average_power_mw([0.0, 1e-9], [1e-3], 0.7, 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.average_power_mw([0.0, 1e-9], [1e-3, math.nan], 0.7, 0.0, 1e-9)


class OwnError(ValueError):
    pass


def test_signals_checks_a_record_with_the_callers_error():
    time, (first, second) = measure.signals([0.0, 1.0, 2.0], [1, 2, 3], [4, 5, 6], error=OwnError)
    assert first.tolist() == [1.0, 2.0, 3.0] and second.tolist() == [4.0, 5.0, 6.0]
    with pytest.raises(OwnError):
        measure.signals([0.0, 2.0, 1.0], [1, 2, 3], error=OwnError)
    with pytest.raises(OwnError):
        measure.signals([0.0, 1.0, 2.0], [1, 2], error=OwnError)
    with pytest.raises(OwnError):
        measure.signals([0.0, 1.0, 2.0], [1, math.nan, 3], error=OwnError)

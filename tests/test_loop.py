# =============================================================================
# test_loop.py: loop model against known answers
# =============================================================================

import math

import numpy as np
import pytest

from rxpll import loop
from rxpll.loop import FIRST_CUT, Loop

# Huge C1 and tiny C2 leave Z = R, so L = 2 Icp R Kvco / (N s) exp(-s Tref/2).
INTEGRATOR = Loop(kvco=1e9, n=10, icp=10e-6, r=10e3, c1=1e-3, c2=1e-18, fref=250e6)
INTEGRATOR_CROSSOVER = 2 * 10e-6 * 10e3 * 1e9 / (2 * math.pi * 10)


# -----------------------------------------------------------------------------
# Continuous loop gain
# -----------------------------------------------------------------------------

def test_crossover_of_an_integrator():
    assert loop.crossover_hz(INTEGRATOR) == pytest.approx(INTEGRATOR_CROSSOVER, rel=1e-6)


def test_phase_margin_of_an_integrator_carries_the_delay():
    delay_deg = 180 * INTEGRATOR_CROSSOVER / INTEGRATOR.fref
    assert loop.phase_margin_deg(INTEGRATOR) == pytest.approx(90 - delay_deg, abs=1e-3)


def test_closed_loop_of_an_integrator_is_one_pole():
    fast = INTEGRATOR.scaled(fref=1e15)
    assert loop.closed_loop_3db_hz(fast) == pytest.approx(INTEGRATOR_CROSSOVER, rel=1e-4)


def test_crossover_scales_with_gain():
    doubled = INTEGRATOR.scaled(icp=2 * INTEGRATOR.icp)
    assert loop.crossover_hz(doubled) == pytest.approx(2 * INTEGRATOR_CROSSOVER, rel=1e-6)


def test_first_cut_values():
    assert loop.crossover_hz(FIRST_CUT) / 1e6 == pytest.approx(10.0, abs=0.1)
    assert loop.phase_margin_deg(FIRST_CUT) == pytest.approx(60.3, abs=0.1)
    assert loop.closed_loop_3db_hz(FIRST_CUT) / 1e6 == pytest.approx(17.0, abs=0.3)


def test_filter_impedance_limits():
    low = loop.filter_impedance(FIRST_CUT, 2j * math.pi * 1.0)
    assert abs(low) == pytest.approx(1 / (2 * math.pi * (FIRST_CUT.c1 + FIRST_CUT.c2)), rel=1e-3)
    middle = loop.filter_impedance(FIRST_CUT, 2j * math.pi * 30e6)
    assert abs(middle) == pytest.approx(FIRST_CUT.r, rel=0.3)


def test_too_little_gain_has_no_crossover():
    with pytest.raises(ValueError):
        loop.crossover_hz(FIRST_CUT.scaled(kvco=1.0))


# -----------------------------------------------------------------------------
# Sampled lock run
# -----------------------------------------------------------------------------

def test_sampled_integrator_decays_geometrically():
    # Each UP pulse speeds the oscillator by g = 2 Icp R Kvco / (N fref) for
    # as long as it lasts, and the fb edge that ends it moves up by the same share.
    g = 2 * INTEGRATOR.icp * INTEGRATOR.r * INTEGRATOR.kvco / (INTEGRATOR.n * INTEGRATOR.fref)
    errors = loop.phase_step(INTEGRATOR, 20e-12, 8)
    expected = 20e-12 / (1 + g) ** np.arange(1, 9)
    assert errors == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_correction_opposes_the_error(step):
    errors = loop.phase_step(FIRST_CUT, step, 6)
    assert abs(errors[1]) < abs(errors[0]) and np.sign(errors[1]) == np.sign(step)
    assert (np.abs(np.diff(errors[:5])) > 1e-12).all()


def test_early_and_late_steps_mirror():
    late = loop.phase_step(FIRST_CUT, 20e-12, 40)
    early = loop.phase_step(FIRST_CUT, -20e-12, 40)
    assert early == pytest.approx(-late, abs=0.05e-12)


def test_first_cut_settles_inside_the_lock_window():
    errors = loop.phase_step(FIRST_CUT, 20e-12, 40)[-16:]
    assert np.ptp(errors) < 2e-12
    assert abs(errors.mean()) < 2.5e-12


def test_lock_point_with_offset_is_held():
    errors = loop.phase_step(FIRST_CUT, 5e-12, 40, offset=5e-12)
    assert errors == pytest.approx(np.full(40, 5e-12), abs=0.01e-12)


@pytest.mark.parametrize("offset", [6e-12, -6e-12])
def test_offset_is_where_the_loop_settles(offset):
    errors = loop.phase_step(FIRST_CUT, 0.0, 600, offset=offset)
    assert errors[-1] == pytest.approx(offset, abs=0.05e-12)


def test_tune_offset_drifts_the_right_way():
    errors = loop.phase_step(FIRST_CUT, 0.0, 3, tune_offset=1e-3)
    assert errors[1] < 0


def test_sampled_and_continuous_agree_on_the_step():
    # A small step in a loop well below the reference rate follows the
    # continuous loop, so fewer cycles to the first zero crossing means more bandwidth.
    slow = loop.phase_step(FIRST_CUT.scaled(kvco=0.64 * FIRST_CUT.kvco), 20e-12, 40)
    fast = loop.phase_step(FIRST_CUT, 20e-12, 40)
    assert np.argmax(fast < 0) < np.argmax(slow < 0)


# -----------------------------------------------------------------------------
# Garbled parameters
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [("kvco", -1.3e9), ("icp", 0.0), ("r", float("nan")),
                                          ("c1", float("inf")), ("c2", "0.35p"), ("fref", None),
                                          ("n", 0), ("n", 16.5), ("n", True)])
def test_garbled_loop_fails(field, value):
    values = dict(kvco=1.3e9, n=16, icp=44.8e-6, r=9e3, c1=8.5e-12, c2=0.35e-12, fref=250e6)
    values[field] = value
    with pytest.raises(ValueError):
        Loop(**values)


@pytest.mark.parametrize("arguments", [dict(initial_error=2.1e-9, cycles=40),
                                       dict(initial_error=float("nan"), cycles=40),
                                       dict(initial_error=20e-12, cycles=0),
                                       dict(initial_error=20e-12, cycles=4.0),
                                       dict(initial_error=20e-12, cycles=40, offset=3e-9),
                                       dict(initial_error=20e-12, cycles=40, tune_offset=float("inf"))])
def test_garbled_step_fails(arguments):
    with pytest.raises(ValueError):
        loop.phase_step(FIRST_CUT, **arguments)


def test_a_lasting_drift_acts_as_a_tune_offset():
    drift = loop.phase_step(FIRST_CUT, 20e-12, 40, drift=0.4e-3)
    offset = loop.phase_step(FIRST_CUT, 20e-12, 40, tune_offset=0.4e-3)
    assert drift == pytest.approx(offset, abs=1e-16)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_slowing_ring_leaves_a_tail_of_its_sign(sign):
    plain = loop.phase_step(FIRST_CUT, 20e-12, 40)
    drifting = loop.phase_step(FIRST_CUT, 20e-12, 40, drift=sign * 0.4e-3, drift_tau=60e-9)
    assert sign * (drifting - plain)[1:10].mean() < 0
    assert abs((drifting - plain)[-1]) < abs((drifting - plain)[1:10]).max()


def test_a_quick_drift_leaves_no_trace():
    plain = loop.phase_step(FIRST_CUT, 20e-12, 40)
    quick = loop.phase_step(FIRST_CUT, 20e-12, 40, drift=0.4e-3, drift_tau=1e-12)
    assert quick == pytest.approx(plain, abs=0.01e-12)


@pytest.mark.parametrize("tau", [0.0, -1e-9, float("nan")])
def test_drift_time_must_be_positive(tau):
    with pytest.raises(ValueError):
        loop.phase_step(FIRST_CUT, 20e-12, 4, drift=1e-4, drift_tau=tau)

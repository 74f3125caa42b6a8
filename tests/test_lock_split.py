# =============================================================================
# test_lock_split.py: split-run figures on edge trains with known answers
# =============================================================================

import numpy as np
import pytest

from rxpll import lock

TREF = lock.TREF
N = lock.N


def edge_train(cycles=10, first=2e-9, lag=30e-12):
    """Divider edges every reference period and N ph0 edges in each, ph0 leading by lag."""
    fb = first + TREF * np.arange(cycles + 2)
    ph0 = first - lag + TREF / N * np.arange((cycles + 2) * N)
    return ph0, fb


# -----------------------------------------------------------------------------
# Count
# -----------------------------------------------------------------------------

def test_count_errors_is_zero_on_a_clean_train():
    ph0, fb = edge_train()
    assert lock.count_errors(ph0, fb, fb[0], 10) == 0


def test_count_errors_counts_an_extra_edge_once():
    ph0, fb = edge_train()
    extra = np.sort(np.append(ph0, fb[3] + TREF / N / 2))
    assert lock.count_errors(extra, fb, fb[0], 10) == 1


def test_count_errors_counts_a_missing_edge_once():
    ph0, fb = edge_train()
    missing = np.delete(ph0, 5 * N + 7)
    assert lock.count_errors(missing, fb, fb[0], 10) == 1


def test_count_errors_counts_a_divide_by_seventeen():
    fb = 2e-9 + 17 / 16 * TREF * np.arange(12)
    ph0 = 2e-9 - 30e-12 + TREF / N * np.arange(12 * 17)
    assert lock.count_errors(ph0, fb, fb[0], 10) >= 9


def test_count_errors_counts_a_missing_divider_period():
    ph0, fb = edge_train()
    assert lock.count_errors(ph0, np.delete(fb, 4), fb[0], 10) == 2


def test_count_errors_fails_without_ph0_edges():
    _, fb = edge_train()
    with pytest.raises(ValueError):
        lock.count_errors([], fb, fb[0], 10)


def test_count_errors_fails_when_the_run_ends_in_a_period():
    ph0, fb = edge_train()
    with pytest.raises(ValueError):
        lock.count_errors(ph0, fb[:10], fb[0], 10)


# -----------------------------------------------------------------------------
# Sign
# -----------------------------------------------------------------------------

ERRORS = np.array([12e-12, 8e-12, 3e-12, 1e-12, -4e-12, -6e-12])


def test_sign_errors_accepts_corrections_of_both_signs():
    changes = 0.2 * ERRORS / 1e-12 * 1e-3
    assert lock.sign_errors(ERRORS, changes) == (0, 5)


def test_sign_errors_counts_each_swapped_cycle():
    changes = 0.2 * ERRORS / 1e-12 * 1e-3
    changes[[0, 5]] *= -1
    assert lock.sign_errors(ERRORS, changes) == (2, 5)


def test_sign_errors_counts_a_swapped_loop_in_every_judged_cycle():
    changes = -0.2 * ERRORS / 1e-12 * 1e-3
    assert lock.sign_errors(ERRORS, changes) == (5, 5)


def test_sign_errors_ignores_cycles_under_the_threshold():
    changes = 0.2 * ERRORS / 1e-12 * 1e-3
    changes[3] *= -1
    assert lock.sign_errors(ERRORS, changes) == (0, 5)


def test_sign_errors_fails_with_nothing_to_judge():
    with pytest.raises(ValueError):
        lock.sign_errors([1e-12, -0.5e-12], [1e-3, -1e-3])


@pytest.mark.parametrize("changes", [[], [1e-3], [np.nan] * 6])
def test_sign_errors_fails_on_a_missing_or_garbled_change(changes):
    with pytest.raises(ValueError):
        lock.sign_errors(ERRORS, changes)


# -----------------------------------------------------------------------------
# Control change and oscillator edges
# -----------------------------------------------------------------------------

def test_control_changes_reads_the_charge_across_each_edge():
    class Corner:
        params = {}

    ref = 2e-9 + TREF * np.arange(3)
    time = np.linspace(0, 14e-9, 14001)
    step = np.where(time > ref[1], 1e-3, 0.0)
    nodes = {"time": time, "ctrl_p": step, "ctrl_n": -step, "zero_p": step, "zero_n": -step}
    changes = lock.control_changes(nodes, ref, Corner())
    assert changes == pytest.approx([0.0, 2e-3, 0.0], abs=1e-9)


def test_oscillator_edges_follow_the_delay_node():
    time = np.linspace(0, 10e-9, 100001)
    late = np.full_like(time, 5.0)
    edges = lock.oscillator_edges(time, late, 2e-9, 6e-9, first=1e-9)
    assert len(edges) == N
    assert edges[0] == pytest.approx(1e-9 + 4 * TREF / N + 5e-12, abs=1e-15)
    assert np.diff(edges) == pytest.approx(np.full(N - 1, TREF / N), abs=1e-15)


def test_oscillator_edges_fail_when_the_phase_runs_back():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        lock.oscillator_edges(time, time * 2e12, 0, 10e-9)

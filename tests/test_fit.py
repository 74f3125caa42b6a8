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

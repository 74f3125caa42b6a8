# =============================================================================
# test_noise.py: impulse sensitivity, noise spectra and jitter budget
# =============================================================================

import math
import re

import numpy as np
import pytest

from rxpll import loop, noise
from rxpll.ring import MeasurementError

PERIOD = 250e-12
CHARGE = 0.4e-15


def isf_shape(phase):
    return 3e3 * np.sin(2 * np.pi * phase) + 0.5e3


def kicked_series(kicks, steps, period=PERIOD, start=0.0, stop=None, drift=0.0, series=8):
    """Edge series of a ring whose edges move by steps[k] after kicks[k]."""
    stop = stop or kicks[-1] + 4 * period
    edges = []
    for index in range(series):
        times = start + index * period / series + np.arange(0, int((stop - start) / period)) * period
        times = times + drift * (times - start) ** 2
        shift = np.array([sum(step for kick, step in zip(kicks, steps) if kick < time) for time in times])
        edges.append(times + shift)
    return edges


# -----------------------------------------------------------------------------
# Kicks and edges
# -----------------------------------------------------------------------------

def test_kick_source_carries_the_kick_charge():
    singles, doubles = noise.kick_times(PERIOD, count=4, doubles=2)
    text = noise.kick_source(singles, doubles, current=100e-6)
    values = [float(value) for value in text[text.index("(") + 1:text.index(")")].split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    charges = []
    for kick in singles + doubles:
        near = np.abs(time - kick) < 5e-12
        t, i = time[near], current[near]
        charges.append(float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t))))
    assert charges[:4] == pytest.approx([noise.kick_charge(100e-6)] * 4, rel=1e-6)
    assert charges[4:] == pytest.approx([2 * noise.kick_charge(100e-6)] * 2, rel=1e-6)
    assert (np.diff(time) >= 0).all()
    assert text.split()[1:3] == ["p4", "p0"]


def test_kick_times_step_through_the_cycle():
    singles, doubles = noise.kick_times(PERIOD, count=8, doubles=2, start=1e-9, spacing=4)
    phases = ((np.array(singles) - 1e-9) / PERIOD) % 1
    assert phases == pytest.approx([0, 1 / 8, 7 / 8, 2 / 8, 6 / 8, 3 / 8, 5 / 8, 4 / 8], abs=1e-9)
    assert (np.diff(singles) > 3 * PERIOD).all()
    assert ((np.array(doubles) - 1e-9) / PERIOD) % 1 == pytest.approx([7 / 8, 3 / 8], abs=1e-9)
    twins = [max(t for t in singles if t < double) for double in doubles]
    assert np.array(doubles) - twins == pytest.approx([4 * PERIOD] * 2, rel=1e-9)
    assert noise.folded(5) == [0, 1, 4, 2, 3]
    with pytest.raises(MeasurementError):
        noise.kick_times(0.0)
    with pytest.raises(MeasurementError):
        noise.kick_times(PERIOD, count=0)
    with pytest.raises(MeasurementError):
        noise.kick_times(PERIOD, count=2, doubles=3)


def test_kick_train_leaves_settled_edges_between_kicks():
    singles, doubles = noise.kick_times(PERIOD)
    kicks = np.sort(np.concatenate((singles, doubles)))
    assert 20 <= len(kicks) <= 50
    assert (np.diff(kicks) > (noise.SETTLE_PERIODS + 0.5) * PERIOD).all()


@pytest.mark.parametrize("error", [1.003, 0.997])
def test_kicks_cover_the_cycle_off_period(error):
    singles, _ = noise.kick_times(PERIOD, start=1e-9)
    phases = ((np.array(singles) - 1e-9) / (PERIOD * error)) % 1
    assert noise.largest_gap(phases) < noise.COVERAGE
    assert noise.largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert noise.largest_gap([0.9, 0.1, 0.2]) == pytest.approx(0.7)


def test_zero_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 20001)
    rising, falling = noise.zero_crossings(time, np.sin(2 * np.pi * 4e9 * time - 0.3))
    assert rising[0] == pytest.approx(0.3 / (2 * np.pi * 4e9), abs=1e-15)
    assert falling[0] == pytest.approx((0.3 + np.pi) / (2 * np.pi * 4e9), abs=1e-15)
    with pytest.raises(MeasurementError):
        noise.zero_crossings(time, np.full_like(time, np.nan))


# -----------------------------------------------------------------------------
# Steps from edge times
# -----------------------------------------------------------------------------

def test_steps_read_from_edges_with_drift():
    kicks = 2e-9 + np.arange(6) * 4.1 * PERIOD
    steps = np.array([0.8e-12, -1.5e-12, 0.1e-12, 2.0e-12, -0.3e-12, 0.6e-12])
    series = kicked_series(kicks, steps, start=0.5e-9, drift=2e-4 / 1e-9)
    found = noise.kicked_shifts(series, kicks, PERIOD * 1.002)
    assert found == pytest.approx(steps, abs=2e-15)


def test_steps_keep_their_sign():
    kicks = 2e-9 + np.arange(3) * 4.1 * PERIOD
    steps = np.array([1e-12, -1e-12, 1e-12])
    found = noise.kicked_shifts(kicked_series(kicks, steps, start=0.5e-9), kicks, PERIOD)
    assert np.sign(found).tolist() == [1, -1, 1]


def test_steps_from_garbled_edges_fail():
    kicks = 2e-9 + np.arange(3) * 4.1 * PERIOD
    series = kicked_series(kicks, [1e-12] * 3, start=0.5e-9)
    series[2] = series[2].copy()
    series[2][5] = np.nan
    with pytest.raises(MeasurementError):
        noise.kicked_shifts(series, kicks, PERIOD)
    with pytest.raises(MeasurementError):
        noise.kicked_shifts([np.array([1e-9])] * 8, kicks, PERIOD)
    with pytest.raises(MeasurementError):
        noise.kicked_shifts(kicked_series(kicks, [1e-12] * 3, start=0.5e-9), kicks[::-1], PERIOD)


def steps_of(kicks, scales):
    """Steps of an ISF read at each kick's phase within the cycle that the earlier steps have moved."""
    order = np.argsort(kicks)
    steps = np.zeros(len(kicks))
    for index in order:
        phase = ((kicks[index] - 2e-9 - steps.sum()) / PERIOD) % 1
        steps[index] = float(isf_shape(phase)) * CHARGE * scales[index]
    return steps


def test_sensitivity_of_a_known_isf():
    singles, doubles = noise.kick_times(PERIOD, count=16, doubles=4, start=2e-9)
    singles, doubles = np.array(singles), np.array(doubles)
    kicks = np.concatenate((singles, doubles))
    steps = steps_of(kicks, [1] * 16 + [2] * 4)
    series = kicked_series(kicks, steps, start=0.5e-9, stop=kicks.max() + 4 * PERIOD)
    found = noise.sensitivity(series, series[0], singles, doubles, PERIOD, CHARGE)
    assert found.period == pytest.approx(PERIOD, rel=1e-9)
    assert found.s_per_c == pytest.approx(isf_shape(found.phase), abs=5.0)
    assert found.rms() == pytest.approx(math.sqrt(3e3 ** 2 / 2 + 0.5e3 ** 2), rel=0.02)
    assert found.mean() == pytest.approx(0.5e3, abs=20.0)
    assert found.linearity < 0.03


def test_sensitivity_flags_a_nonlinear_doubled_kick():
    singles, doubles = noise.kick_times(PERIOD, count=16, doubles=4, start=2e-9)
    singles, doubles = np.array(singles), np.array(doubles)
    kicks = np.concatenate((singles, doubles))
    steps = steps_of(kicks, [1] * 16 + [1.5] * 4)
    series = kicked_series(kicks, steps, start=0.5e-9, stop=kicks.max() + 4 * PERIOD)
    found = noise.sensitivity(series, series[0], singles, doubles, PERIOD, CHARGE)
    assert found.linearity > noise.LINEARITY


def test_edge_fit_scatter_of_a_known_jitter():
    kicks = 2e-9 + np.arange(6) * 4.1 * PERIOD
    steps = np.array([0.8e-12, -1.5e-12, 0.1e-12, 2.0e-12, -0.3e-12, 0.6e-12])
    generator = np.random.default_rng(7)
    series = [edges + generator.normal(0.0, 10e-15, len(edges))
              for edges in kicked_series(kicks, steps, start=0.5e-9, stop=kicks[-1] + 12 * PERIOD)]
    found, scatter = noise.edge_fit(series, kicks, PERIOD)
    assert scatter == pytest.approx(10e-15, rel=0.2)
    assert found == pytest.approx(steps, abs=15e-15)


def settling_series(kicks, steps, size, tau=1.5e-9):
    """Edge series whose rise-fall asymmetry decays from the ring's start, size (s) at the first kick."""
    series = kicked_series(kicks, steps, start=0.5e-9, stop=kicks.max() + 4 * PERIOD)
    for index in range(1, len(series), 2):
        sign = 1 if index % 4 == 1 else -1
        series[index] = series[index] + sign * size * np.exp(-(series[index] - kicks.min()) / tau)
    return series


@pytest.mark.parametrize("size, settled", [(1.3e-12, False), (0.5e-15, True)])
def test_sensitivity_refuses_a_ring_still_settling(size, settled):
    singles, doubles = noise.kick_times(PERIOD, count=16, doubles=4, start=2e-9)
    singles, doubles = np.array(singles), np.array(doubles)
    kicks = np.concatenate((singles, doubles))
    series = settling_series(kicks, steps_of(kicks, [1] * 16 + [2] * 4), size)
    if settled:
        found = noise.sensitivity(series, series[0], singles, doubles, PERIOD, CHARGE)
        assert found.scatter < 0.1 * noise.RESIDUAL * 3.5e3 * CHARGE
    else:
        with pytest.raises(MeasurementError, match="not have settled"):
            noise.sensitivity(series, series[0], singles, doubles, PERIOD, CHARGE)


# kicked ring with one doubled kick just after a falling edge of the kicked pair
SWING = 0.28
KICK_RATE = 6e9
SETTLE_TIME = 100e-12
RECROSS_AFTER = 2e-12


def kick_bump(time, kick, scale):
    """Differential step of the kicked pair (V) from one trapezoid kick, decaying after it."""
    ramp, flat = noise.KICK_RAMP, noise.KICK_FLAT
    begin = kick - flat / 2 - ramp
    charge = np.interp(time - begin, [0, ramp, ramp + flat, 2 * ramp + flat], [0, ramp / 2, ramp / 2 + flat, ramp + flat])
    after = np.clip(time - begin - 2 * ramp - flat, 0, None)
    return scale * KICK_RATE * charge * np.exp(-after / 60e-12)


def recrossing_ring(singles, doubles, target):
    """(time, four differential pairs, steps) of a ring whose pair 0 re-crosses zero at the target kick."""
    kicks = np.concatenate((singles, doubles))
    scales = np.array([1.0] * len(singles) + [2.0] * len(doubles))
    order = np.argsort(kicks)
    start = 0.0
    for _ in range(20):
        steps = np.zeros(len(kicks))
        for index in order:
            phase = ((kicks[index] - start - steps.sum()) / PERIOD) % 1
            steps[index] = float(isf_shape(phase)) * CHARGE * scales[index]
        earlier = steps[kicks < target].sum()
        start = (target - RECROSS_AFTER - PERIOD / 2 - earlier) % PERIOD
    time = np.arange(0.5e-9, kicks.max() + 4 * PERIOD, 0.1e-12)
    shift = sum(step * np.clip((time - kick) / SETTLE_TIME, 0, 1) for kick, step in zip(kicks, steps))
    angle = 2 * np.pi * (time - start - shift) / PERIOD
    pairs = [SWING * np.sin(angle - k * np.pi / 4) for k in range(4)]
    pairs[0] = pairs[0] + sum(kick_bump(time, kick, scale) for kick, scale in zip(kicks, scales))
    return time, pairs, steps


def test_sensitivity_through_a_kick_that_recrosses_its_edge():
    singles, doubles = noise.kick_times(PERIOD, count=16, doubles=4, start=2e-9)
    singles, doubles = np.array(singles), np.array(doubles)
    target = doubles[1]
    time, pairs, steps = recrossing_ring(singles, doubles, target)
    series = [edges for pair in pairs for edges in noise.zero_crossings(time, pair)]

    # the kicked pair falls, rises and falls again within the kick
    falling = series[1]
    near = falling[np.abs(falling - target) < 10e-12]
    assert len(near) == 2
    rising = series[0]
    assert len(rising[np.abs(rising - target) < 10e-12]) == 1

    found = noise.sensitivity(series, series[0], singles, doubles, PERIOD, CHARGE)
    assert found.period == pytest.approx(PERIOD, rel=1e-6)
    assert found.s_per_c == pytest.approx(steps[:16] / CHARGE, abs=20.0)
    assert found.s_per_c == pytest.approx(isf_shape(found.phase), abs=40.0)
    assert found.linearity < 0.03
    kicks = np.concatenate((singles, doubles))
    phases = noise.kick_phases(series[0], kicks, PERIOD)
    assert phases[16 + 1] == pytest.approx(0.5 + RECROSS_AFTER / PERIOD, abs=2e-3)


def test_kicked_shifts_still_refuse_a_double_edge_between_kicks():
    kicks = 2e-9 + np.arange(3) * 4.1 * PERIOD
    series = kicked_series(kicks, [1e-12] * 3, start=0.5e-9)
    quiet = kicks[1] - 1.5 * PERIOD
    series[3] = np.sort(np.append(series[3], series[3][np.argmin(np.abs(series[3] - quiet))] + 3e-12))
    with pytest.raises(MeasurementError, match="more than one edge a period"):
        noise.kicked_shifts(series, kicks, PERIOD)


# -----------------------------------------------------------------------------
# Budget arithmetic
# -----------------------------------------------------------------------------

def test_integral_of_known_spectra():
    frequency = np.logspace(4, 9, 5001)
    assert noise.integrated(frequency, np.full_like(frequency, 4e-30)) == pytest.approx(
        math.sqrt(4e-30 * (100e6 - 100e3)), rel=1e-6)
    assert noise.integrated(frequency, 1e-20 / frequency ** 2) == pytest.approx(
        math.sqrt(1e-20 * (1 / 100e3 - 1 / 100e6)), rel=1e-3)


def test_integral_fails_on_bad_spectra():
    frequency = np.logspace(4, 9, 51)
    with pytest.raises(MeasurementError):
        noise.integrated(frequency, -np.ones_like(frequency))
    with pytest.raises(MeasurementError):
        noise.integrated(np.logspace(6, 9, 51), np.ones(51))
    with pytest.raises(MeasurementError):
        noise.integrated(frequency, np.ones(50))


def test_white_noise_goes_through_the_mean_square():
    isf = np.array([1.0, -1.0, 1.0, -1.0])
    assert noise.cyclostationary_rate(isf, [4.0, 0.0, 4.0, 0.0]) == pytest.approx(2.0)
    assert noise.cyclostationary_rate([2.0, 2.0], [1.0, 3.0]) == pytest.approx(8.0)
    with pytest.raises(MeasurementError):
        noise.cyclostationary_rate([1.0, 2.0], [1.0])
    with pytest.raises(MeasurementError):
        noise.cyclostationary_rate([1.0], [-1.0])
    with pytest.raises(MeasurementError):
        noise.cyclostationary_rate([1.0, math.nan], [1.0, 1.0])


def test_flicker_is_averaged_with_its_sign_before_squaring():
    # a transfer that changes sign over the cycle against an ISF that does too adds up
    isf = np.array([1.0, -1.0])
    assert noise.flicker_rate(isf, {"a": [[3.0], [-3.0]]}) == pytest.approx([9.0])
    # the same device against an even ISF cancels, and a swapped sign is caught
    assert noise.flicker_rate([1.0, 1.0], {"a": [[3.0], [-3.0]]}) == pytest.approx([0.0])
    assert noise.flicker_rate(isf, {"a": [[3.0], [3.0]]}) == pytest.approx([0.0])
    # devices add in power, not in amplitude
    assert noise.flicker_rate([1.0, 1.0], {"a": [[2.0], [2.0]], "b": [[1.0], [1.0]]}) == pytest.approx([5.0])
    assert noise.flicker_rate([2.0, 2.0], {"a": [[1.0, 2.0], [3.0, 2.0]]}) == pytest.approx([16.0, 16.0])
    with pytest.raises(MeasurementError):
        noise.flicker_rate(isf, {})
    with pytest.raises(MeasurementError):
        noise.flicker_rate(isf, {"a": [[1.0]]})
    with pytest.raises(MeasurementError):
        noise.flicker_rate(isf, {"a": [[1.0], [math.nan]]})


def stage_point(flicker, transfer, name="n.xstage.npair_p1", white=1e-22):
    frequency = np.logspace(3, 10, 8)
    part = np.full_like(frequency, flicker)
    spectrum = noise.Spectrum(frequency, part + white, {name: (part + white, part)})
    return noise.StagePoint(spectrum, {}, {name: transfer} if transfer is not None else {})


def test_signed_flicker_follows_the_transfer():
    frequency = np.array([1e5, 1e6])
    points = [stage_point(4e-24, 0.5), stage_point(9e-24, -0.25)]
    found = noise.signed_flicker(points, frequency)["n.xstage.npair_p1"]
    assert found[:, 0] == pytest.approx([2e-12, -3e-12])
    # opposite signs of one device cancel through an even ISF
    even = [stage_point(4e-24, 0.5), stage_point(4e-24, -0.5)]
    rate = noise.flicker_rate([1.0, 1.0], noise.signed_flicker(even, frequency))
    assert rate == pytest.approx([0.0, 0.0], abs=1e-40)
    same = [stage_point(4e-24, 0.5), stage_point(4e-24, 0.5)]
    assert noise.flicker_rate([1.0, 1.0], noise.signed_flicker(same, frequency)) == pytest.approx([4e-24, 4e-24])


def test_signed_flicker_refuses_a_missing_or_zero_transfer():
    frequency = np.array([1e5, 1e6])
    with pytest.raises(MeasurementError, match="no transfer"):
        noise.signed_flicker([stage_point(4e-24, 0.5), stage_point(4e-24, None)], frequency)
    with pytest.raises(MeasurementError, match="no transfer"):
        noise.signed_flicker([stage_point(4e-24, 0.5), stage_point(4e-24, math.nan)], frequency)
    with pytest.raises(MeasurementError, match="zero transfer"):
        noise.signed_flicker([stage_point(4e-24, 0.5), stage_point(4e-24, 0.0)], frequency)
    with pytest.raises(MeasurementError, match="no flicker"):
        noise.signed_flicker([stage_point(0.0, 0.5)], frequency)
    silent = noise.signed_flicker([stage_point(4e-24, 0.5), stage_point(1e-40, 0.0)], frequency)
    assert silent["n.xstage.npair_p1"][1] == pytest.approx([0.0, 0.0])


def test_one_gain_scales_to_the_fitted_kvco():
    assert noise.one_gain(2.72e9, 2.70e9) == pytest.approx(2.70 / 2.72)
    assert noise.one_gain(2.70e9, 2.72e9) == pytest.approx(2.72 / 2.70)
    with pytest.raises(MeasurementError, match="2.7730 GHz/V against the fitted 2.7000"):
        noise.one_gain(2.773e9, 2.70e9)
    with pytest.raises(MeasurementError, match="ratio of 0.9669"):
        noise.one_gain(2.63e9, 2.72e9)
    assert noise.one_gain(2.71e9, 2.66e9) == pytest.approx(2.66 / 2.71)
    with pytest.raises(MeasurementError):
        noise.one_gain(2.66e9 * 1.021, 2.66e9)
    # a swapped sign of the coefficients gives a negative rebuilt gain
    with pytest.raises(MeasurementError):
        noise.one_gain(-2.72e9, 2.72e9)
    with pytest.raises(MeasurementError):
        noise.one_gain(2.72e9, math.nan)


def test_rate_to_timing():
    assert noise.rate_to_timing(4 * np.pi ** 2, 1.0) == pytest.approx(1.0)
    assert noise.rate_to_timing(1.0, 2e6) == pytest.approx(1 / (4 * np.pi ** 2 * 4e12))


def test_bias_coefficients_sign_and_size():
    found = noise.bias_coefficients([1.0, 2.0], [{"main": 3.0}, {"main": -1.0}], 4e9)
    assert found["main"] == pytest.approx(-4e9 * 4 * 0.5)
    with pytest.raises(MeasurementError):
        noise.bias_coefficients([1.0, 2.0], [{"main": 3.0}, {"main": math.nan}], 4e9)


def spectrum_of(frequency, white, flicker_at_1hz=0.0):
    flicker = flicker_at_1hz / frequency
    return noise.Spectrum(frequency, white + flicker, {"n.a": (np.full_like(frequency, white) + flicker, flicker)})


def test_edge_timing_of_a_white_node():
    frequency = np.logspace(3, 12, 901)
    found = spectrum_of(frequency, 1e-14)
    sigma, psd = noise.edge_timing(found, 1e11, 250e6, np.array([1e6]))
    assert sigma == pytest.approx(math.sqrt(1e-14 * (1e12 - 1e3)) / 1e11, rel=1e-6)
    assert psd[0] == pytest.approx(2 * sigma ** 2 / 250e6, rel=1e-6)
    sigma_fast, _ = noise.edge_timing(found, 2e11, 250e6, np.array([1e6]))
    assert sigma_fast == pytest.approx(sigma / 2)
    with pytest.raises(MeasurementError):
        noise.edge_timing(found, 0.0, 250e6, np.array([1e6]))


def test_edge_timing_keeps_flicker_apart():
    frequency = np.logspace(3, 12, 901)
    found = spectrum_of(frequency, 1e-14, flicker_at_1hz=1e-9)
    assert found.white() == pytest.approx(np.full_like(frequency, 1e-14))
    _, psd = noise.edge_timing(found, 1e11, 250e6, np.array([1e4]))
    sigma, _ = noise.edge_timing(spectrum_of(frequency, 1e-14), 1e11, 250e6, np.array([1e4]))
    assert psd[0] == pytest.approx(2 * sigma ** 2 / 250e6 + 1e-13 / 1e22, rel=1e-3)


MODEL = loop.Loop(kvco=1.6e9, n=16, icp=30e-6, r=9e3, c1=8.5e-12, c2=0.35e-12, fref=250e6)


def test_transfers_at_the_ends_of_the_band():
    suppressed, tracked = noise.transfers(MODEL, np.array([1e3, 1e9]))
    assert suppressed[0] < 1e-4 and tracked[0] == pytest.approx(1.0, rel=1e-3)
    assert suppressed[1] == pytest.approx(1.0, rel=0.05) and tracked[1] < 1e-2


def test_filter_timing_of_one_resistor_pair():
    frequency = np.array([1e9])
    # far above the zero and the ripple pole the divider is C1 C2 / ... ~ 1/(s R C2)
    expected = (2 * 4 * noise.BOLTZMANN * 300 * 9e3 / (2 * np.pi * 1e9 * 9e3 * 0.35e-12) ** 2
                * (1.6e9 / 4e9) ** 2 / (2 * np.pi * 1e9) ** 2)
    assert noise.filter_timing(MODEL, 300 - 273.15, 4e9, frequency)[0] == pytest.approx(expected, rel=0.01)


def test_pump_timing_weights_on_and_off():
    frequency = np.logspace(3, 10, 71)
    on = spectrum_of(frequency, 4e-23)
    off = spectrum_of(frequency, 1e-30)
    found = noise.pump_timing(on, off, 0.02, MODEL, np.array([1e6]))
    expected = (0.02 * 4e-23 + 0.98 * 1e-30) * (4e-9 / (2 * 30e-6)) ** 2
    assert found[0] == pytest.approx(expected, rel=1e-6)
    with pytest.raises(MeasurementError):
        noise.pump_timing(on, off, 1.5, MODEL, np.array([1e6]))


def test_phase_noise_in_dbc():
    psd = 2 * 1e-10 / (2 * np.pi * 4e9) ** 2
    assert noise.phase_noise_dbc(psd, 4e9) == pytest.approx(-100.0)


def test_largest_source_in_both_orders():
    assert noise.largest({"ring": 2e-12, "pump": 1e-12}) == "ring"
    assert noise.largest({"pump": 1e-12, "ring": 2e-12}) == "ring"
    with pytest.raises(MeasurementError):
        noise.largest({"ring": math.nan, "pump": 1e-12})
    with pytest.raises(MeasurementError):
        noise.largest({})


# -----------------------------------------------------------------------------
# Spectra from ngspice
# -----------------------------------------------------------------------------

RAW = """Title: test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	onoise_n.a	voltage-density
	2	onoise_n.a_1overf	voltage-density
	3	onoise_r.b	voltage-density
	4	onoise_spectrum	voltage-density
Values:
 0	1.0e3
	3.0e-9
	2.0e-9
	4.0e-9
	5.0e-9
 1	1.0e6
	1.0e-9
	0.0
	0.0
	1.0e-9
"""


def test_spectrum_splits_flicker_and_groups_devices(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    found = noise.spectrum(path)
    assert found.total == pytest.approx([25e-18, 1e-18])
    assert found.flicker() == pytest.approx([4e-18, 0.0])
    assert found.white() == pytest.approx([21e-18, 1e-18])
    assert found.group(r"^r\.") == pytest.approx([16e-18, 0.0])


def test_spectrum_from_garbled_files_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t5.0e-9\n", "\t7.0e-9\n"))
    with pytest.raises(Exception, match="add up"):
        noise.spectrum(path)
    path.write_text(RAW.split("Values:")[0])
    with pytest.raises(Exception):
        noise.spectrum(path)
    with pytest.raises(Exception):
        noise.spectrum(tmp_path / "missing.raw")


def test_vco_devices_fall_in_one_source_each():
    names = ["n.xring.xstage0.nload_p", "n.xtune.npair_p", "n.xring.nbias_fast", "r.xring.rfilter_main",
             "n.xring.nstart_main", "npump", "rstart", "r.xbias.rtap"]
    groups = {name: [source for source, pattern in (("tune", noise.TUNE_DEVICES), ("bias", noise.BIAS_DEVICES),
                                                     ("ring", noise.STAGE_DEVICES)) if re.search(pattern, name)]
              for name in names}
    assert groups == {"n.xring.xstage0.nload_p": ["ring"], "n.xtune.npair_p": ["tune"],
                      "n.xring.nbias_fast": ["tune"], "r.xring.rfilter_main": ["bias"],
                      "n.xring.nstart_main": ["bias"], "npump": ["bias"], "rstart": ["bias"],
                      "r.xbias.rtap": ["bias"]}
    assert noise.unassigned(names) == []
    assert noise.unassigned(names + ["rband0", "n.xbuf0.ninv"]) == ["n.xbuf0.ninv", "rband0"]


# -----------------------------------------------------------------------------
# Cross-check
# -----------------------------------------------------------------------------

def pwl_values(line):
    numbers = np.array(line[line.index("pwl(") + 4:line.rindex(")")].split(), dtype=float)
    return numbers[0::2], numbers[1::2]


def test_check_stimulus_levels_seed_and_quiet_twin():
    noisy, quiet = noise.check_stimulus(2e-18, 0.1, 3e-20, 200e-9, seed=5)
    assert noisy == noise.check_stimulus(2e-18, 0.1, 3e-20, 200e-9, seed=5)[0]
    assert noisy != noise.check_stimulus(2e-18, 0.1, 3e-20, 200e-9, seed=6)[0]
    lines, silent = noisy.strip().split("\n"), quiet.strip().split("\n")
    assert len(lines) == len(silent) == 2 * noise.STAGES + len(noise.TUNE_NODES)
    stage_times, stage = pwl_values(lines[0])
    assert np.std(stage) == pytest.approx(math.sqrt(2e-18 / (2 * noise.NOISE_STEP)), rel=0.02)
    assert lines[1].startswith("binject0 p4 p0 ") and "/1.000000e-01)^2" in lines[1]
    tune_times, tune = pwl_values(lines[-1])
    assert lines[-1].startswith("iseed_itune_n itune_n 0 ")
    pole = math.exp(-2 * math.pi * noise.TUNE_CORNER * noise.TUNE_STEP)
    sigma = math.sqrt(3e-20 * (1 - pole) / (2 * noise.TUNE_STEP * (1 + pole)))
    assert np.std(tune) == pytest.approx(sigma, rel=0.1)
    # the quiet twin has the same breakpoints and no current
    for loud, still in zip(lines, silent):
        if "pwl(" in loud:
            assert pwl_values(still)[0] == pytest.approx(pwl_values(loud)[0])
            assert not pwl_values(still)[1].any()
    for bad in (dict(stage_psd=math.nan), dict(tune_psd=-1.0), dict(width=0.0)):
        values = {**dict(stage_psd=1e-18, width=0.1, tune_psd=1e-20), **bad}
        with pytest.raises(MeasurementError):
            noise.check_stimulus(values["stage_psd"], values["width"], values["tune_psd"], 1e-9, seed=1)


def test_stimulus_psd_of_white_and_low_passed_samples():
    step = 20e-12
    assert noise.stimulus_psd(0.0, 2.0, step) == pytest.approx(2 * 4.0 * step)
    pole = 0.9
    assert noise.stimulus_psd(0.0, 1.0, step, pole) == pytest.approx(2 * step * (1 + pole) / (1 - pole))
    # the samples' variance is the PSD's integral up to half the sample rate, less the PWL's own shape
    frequency = np.linspace(0, 0.5 / step, 200001)
    shape = noise.stimulus_psd(frequency, 1.0, step, pole) / np.sinc(frequency * step) ** 4
    assert np.trapezoid(shape, frequency) == pytest.approx(1.0, rel=1e-3)
    # and a periodogram of seeded samples agrees at low frequency
    samples = noise.seeded_samples(np.random.default_rng(2), 2 ** 18, pole)
    spectrum = np.abs(np.fft.rfft(samples)) ** 2 * 2 * step / len(samples)
    low = np.mean(spectrum[1:200])
    assert low == pytest.approx(noise.stimulus_psd(0.0, 1.0, step, pole), rel=0.2)
    with pytest.raises(MeasurementError):
        noise.seeded_samples(np.random.default_rng(1), 10, 1.0)


def test_span_variance_of_white_rate():
    frequency = np.logspace(3, 13, 4001)
    found = noise.span_variance(frequency, np.full_like(frequency, 4e-24), [1, 4], PERIOD)
    assert found == pytest.approx([4e-24 * PERIOD / 2, 4e-24 * 4 * PERIOD / 2], rel=0.01)
    with pytest.raises(MeasurementError):
        noise.span_variance(frequency, np.full(10, 1.0), [1], PERIOD)


def test_injected_levels_at_the_crossing_and_the_width():
    points = [{"out_p": 0.4, "out_n": 0.4}, {"out_p": 0.5, "out_n": 0.3}, {"out_p": 0.3, "out_n": 0.5}]
    assert noise.injected_levels(points, 0.2) == pytest.approx([1.0, 0.25, 0.25])


def walk_edges(count, diffusion, jitter, seed, drift=0.0):
    generator = np.random.default_rng(seed)
    clean = np.arange(count) * PERIOD + drift * (np.arange(count) * PERIOD) ** 2 + 1e-9
    walk = np.cumsum(generator.normal(0, math.sqrt(diffusion * PERIOD), count))
    return clean, clean + walk + generator.normal(0, jitter, count), walk


def test_residuals_and_ratio_of_a_random_walk():
    diffusion = 1e-16
    clean, noisy, walk = walk_edges(6000, diffusion, 20e-15, seed=4, drift=2e6)
    residual = noise.edge_residuals(noisy, clean, PERIOD, 0.0, 1.0)
    assert len(residual) == 6000
    assert np.std(residual - walk) == pytest.approx(20e-15, rel=0.1)
    measured = noise.structure(residual)
    predicted = diffusion * np.arange(1, noise.CHECK_LAGS + 1) * PERIOD
    assert noise.fitted_ratio(measured, predicted) == pytest.approx(1.0, abs=0.1)
    assert noise.fitted_ratio(measured, 2 * predicted) == pytest.approx(0.5, abs=0.05)
    assert noise.fitted_ratio(2 * measured, predicted) == pytest.approx(2.0, abs=0.2)
    with pytest.raises(MeasurementError):
        noise.fitted_ratio(measured[:-1], predicted)
    with pytest.raises(MeasurementError):
        noise.fitted_ratio(measured, np.ones_like(predicted))


def test_residuals_refuse_unpaired_edges():
    clean, noisy, _ = walk_edges(200, 1e-16, 0.0, seed=1)
    with pytest.raises(MeasurementError, match="pair"):
        noise.edge_residuals(np.delete(noisy, 50), clean, PERIOD, 0.0, 1.0)
    with pytest.raises(MeasurementError, match="pair"):
        noise.edge_residuals(noisy + PERIOD / 2, clean, PERIOD, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        noise.edge_residuals(noisy[::-1], clean, PERIOD, 0.0, 1.0)
    with pytest.raises(MeasurementError, match="too few"):
        noise.edge_residuals(noisy, clean, PERIOD, 0.0, 3e-9)
    with pytest.raises(MeasurementError):
        noise.structure(np.ones(5))


def test_check_prediction_of_a_flat_isf_and_tune_path():
    points = [{"out_p": 0.35, "out_n": 0.35}] * 4
    frequency = noise.CHECK_FREQUENCIES
    ring, tune = noise.check_prediction(np.full(4, 2e3), points, {"itune_p": np.zeros_like(frequency)}, 4e9,
                                        0.1, PERIOD)
    numbers = np.arange(1, noise.CHECK_LAGS + 1)
    assert ring == pytest.approx(noise.STAGES * 4e6 * numbers * PERIOD / 2)
    assert tune == pytest.approx(np.zeros(noise.CHECK_LAGS), abs=1e-60)
    # a flat 1e14 Hz/A on both outputs, over spans long against the pole
    flat = np.full_like(frequency, 1e14)
    _, tune = noise.check_prediction(np.full(4, 2e3), points, {"itune_p": flat, "itune_n": flat}, 4e9, 0.1,
                                     PERIOD, lags=64)
    slope = 2 * 1e28 / 16e18 * PERIOD / 2
    assert np.diff(tune[-8:]) == pytest.approx(np.full(7, slope), rel=0.03)


def test_check_report_judges_mean_and_spread():
    found = {"band": 11, "tune_v": 0.01, "kvco_fit_ghz_per_v": 2.73, "kvco_nodes_ghz_per_v": 2.71,
             "kvco_ratio": 0.993, "level_width_v": 0.15, "ratios": {1: 1.1, 2: 0.9},
             "ratio_mean": 1.0, "ratio_std": 0.1, "ratio_sem": 0.07}
    lines = []
    assert noise.check_report(found, False, print=lines.append)
    assert "ratio_seed2 = 0.9000" in lines and any("agrees" in line for line in lines)
    assert not noise.check_report(dict(found, ratio_mean=1.31), False, print=lines.append)
    assert not noise.check_report(dict(found, ratio_mean=0.69), False, print=lines.append)
    assert not noise.check_report(dict(found, ratio_sem=0.11), False, print=lines.append)


STAGE_DECK = """title
.subckt ring_stage vdd vss in_p in_n out_p out_n bias
Npair_p  out_n  in_p  tail  vss  nmos_lvt  nfin=4  l=40n m=32   $ a pair
Ntail    tail   bias
+        vss    vss   nmos_lvt  nfin=4  l=80n
Cfixed   out_p  vss  13f
.ends ring_stage
xstage  vdd  0  in_p  in_n  out_p
+       out_n  bias  ring_stage
.control
op
print x
quit
.endc
.end
"""


def test_stage_probes_follow_ports_and_inner_nodes():
    assert noise.stage_probes(STAGE_DECK) == {"npair_p": ("out_n", "xstage.tail"), "ntail": ("xstage.tail", "0")}
    text = noise.probed_stage(STAGE_DECK)
    assert "iprobe_npair_p out_n xstage.tail dc 0\n" in text
    assert text.index("iprobe_ntail") < text.index(".control")
    assert text.index("tf v(diff) iprobe_ntail") < text.index("quit")
    assert "print s_npair_p" in text
    with pytest.raises(MeasurementError):
        noise.stage_probes(STAGE_DECK.replace("+       out_n  bias  ring_stage", "+       bias  ring_stage"))
    with pytest.raises(MeasurementError):
        noise.stage_probes(STAGE_DECK.replace(".subckt ring_stage", ".subckt other"))
    with pytest.raises(MeasurementError):
        noise.probed_stage(STAGE_DECK.replace("quit\n", ""))


def test_vco_probes_replace_the_control_block():
    deck = "title\nvtune a b 0 ac 1\n.control\nnoise v(fn) vtune dec 8 1e3 1e10 1\nquit\n.endc\n.end\n"
    text = noise.probed_vco(deck)
    assert "noise v(fn)" not in text and "iprobe_itune_p itune_p 0 dc 0 ac 0" in text
    assert text.index("alter vtune acmag = 0") < text.index("alter iprobe_itune_p acmag = 1")
    assert text.index("alter iprobe_itune_p acmag = 0") < text.index("alter iprobe_itune_n acmag = 1")
    with pytest.raises(MeasurementError):
        noise.probed_vco(deck.replace(".endc\n", ""))


# -----------------------------------------------------------------------------
# Blocks bench hook
# -----------------------------------------------------------------------------

def test_noise_part_runs_at_tt_alone():
    from types import SimpleNamespace
    from rxpll import blocks, spice
    args = SimpleNamespace(no_noise=False)
    assert blocks.noise_runs(spice.corner("tt"), args)
    assert not blocks.noise_runs(spice.corner("ss"), args)
    assert not blocks.noise_runs(spice.corner("ff"), args)
    assert not blocks.noise_runs(spice.corner("tt"), SimpleNamespace(no_noise=True))


def test_noise_part_needs_the_lock_point():
    from rxpll import blocks, spice
    rows = {16: {"failed": True}}
    with pytest.raises(MeasurementError):
        blocks.noise_part(spice.corner("tt"), rows, {}, None, None)
    with pytest.raises(MeasurementError):
        blocks.noise_part(spice.corner("tt"), {}, {}, None, None)


# -----------------------------------------------------------------------------
# Ring run readings
# -----------------------------------------------------------------------------

def test_slew_of_a_sine():
    time = np.linspace(0, 2e-9, 200001)
    slope = noise.mid_slew(time, 0.35 + 0.3 * np.sin(2 * np.pi * 4e9 * time), 0.1e-9)
    assert slope == pytest.approx(2 * np.pi * 4e9 * 0.3, rel=1e-4)
    with pytest.raises(MeasurementError):
        noise.mid_slew(time, np.full_like(time, 0.35), 0.1e-9)


def test_kick_phases_after_the_last_rise():
    rising = np.arange(10) * PERIOD
    phases = noise.kick_phases(rising, [2.25 * PERIOD, 5.9 * PERIOD], PERIOD)
    assert phases == pytest.approx([0.25, 0.9])
    recrossed = np.sort(np.append(rising, 5.9 * PERIOD - 0.5e-12))
    phases = noise.kick_phases(recrossed, [2.25 * PERIOD, 5.9 * PERIOD], PERIOD)
    assert phases == pytest.approx([0.25, 0.9])
    with pytest.raises(MeasurementError):
        noise.kick_phases(rising + 1e-9, [0.5e-9], PERIOD)


def test_cycle_points_follow_the_phase():
    time = np.linspace(0, 2e-9, 2001)
    columns = [np.full_like(time, float(index)) for index in range(13)]
    columns[0] = np.sin(2 * np.pi * time / PERIOD)
    rising = np.arange(9) * PERIOD
    points = noise.cycle_points(time, columns, rising, 1.9e-9, count=4)
    assert [point["out_p"] for point in points] == pytest.approx([0, 1, 0, -1], abs=1e-3)
    assert points[0]["in_p"] == 7.0 and points[0]["bias_slow"] == 11.0
    with pytest.raises(MeasurementError):
        noise.cycle_points(time, columns, rising, 0.1e-9)

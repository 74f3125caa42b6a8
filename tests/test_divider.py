# =============================================================================
# test_divider.py: edge counting of the divider bench
# =============================================================================

import numpy as np
import pytest

from rxpll import divider

VDD = 0.7
LEVEL = VDD / 2


def square(time, period, high, delay=0.0):
    """A square wave of the given period and high time, with 5 ps edges."""
    phase = np.mod(time - delay, period)
    edge = 5e-12
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rise - fall) * (time >= delay)


def divided(time, clock_period, n, delay, width_cycles=1):
    return square(time, n * clock_period, width_cycles * clock_period, delay)


@pytest.fixture
def time():
    return np.arange(0, 60e-9, 1e-12)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_rising_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.2, 0.6, 0.7, 0.0])
    edges = divider.rising_edges(time, signal, 0.35)
    assert edges == pytest.approx([1.375])


def test_falling_edges_are_not_counted():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.7, 0.0, 0.0, 0.0])
    assert divider.rising_edges(time, signal, 0.35).size == 0


@pytest.mark.parametrize("n", [13, 16, 19])
def test_counts_equal_the_modulus(time, n):
    clock_period = 250e-12
    clock = square(time, clock_period, clock_period / 2, 10e-12)
    output = divided(time, clock_period, n, 80e-12)
    counts = divider.cycle_counts(time, clock, output, LEVEL)
    assert len(counts) >= 10
    assert counts == [n] * len(counts)


def test_half_rate_clock_is_caught(time):
    # a clock at half the rate gives half the count
    clock_period = 250e-12
    clock = square(time, 2 * clock_period, clock_period, 10e-12)
    output = divided(time, clock_period, 16, 80e-12)
    counts = divider.cycle_counts(time, clock, output, LEVEL)
    assert set(counts) == {8}
    assert divider.wrong_counts(counts, 16, 2) == len(counts)


def test_intervals_run_between_rising_output_edges(time):
    # pulses of one and three cycles in turn: their falling edges are 14 and
    # 18 cycles apart, so counting from a falling edge would fail
    clock_period = 250e-12
    clock = square(time, clock_period, clock_period / 2, 10e-12)
    narrow = divided(time, clock_period, 32, 80e-12, width_cycles=1)
    wide = divided(time, clock_period, 32, 80e-12 + 16 * clock_period, width_cycles=3)
    output = np.maximum(narrow, wide)
    counts = divider.cycle_counts(time, clock, output, LEVEL)
    assert len(counts) >= 6
    assert counts == [16] * len(counts)
    falling = divider.cycle_counts(time, clock, VDD - output, LEVEL)
    assert set(falling) == {14, 18}


def test_one_swallowed_cycle_is_one_wrong_count(time):
    clock_period = 250e-12
    clock = square(time, clock_period, clock_period / 2, 10e-12)
    output = divided(time, clock_period, 16, 80e-12)
    # move the third output pulse one cycle later
    edges = divider.rising_edges(time, output, LEVEL)
    shifted = output.copy()
    third = (time >= edges[2] - 3e-12) & (time < edges[3] - 3e-12)
    shifted[third] = np.interp(time[third] - clock_period, time, output)
    counts = divider.cycle_counts(time, clock, shifted, LEVEL)
    assert counts[:4] == [16, 17, 15, 16]
    assert divider.wrong_counts(counts, 16, len(counts)) == 2


def test_settling_edges_are_skipped(time):
    clock_period = 250e-12
    clock = square(time, clock_period, clock_period / 2, 10e-12)
    output = divided(time, clock_period, 16, 80e-12)
    output[time < 2e-9] = np.where(np.mod(time[time < 2e-9], 0.5e-9) < 0.25e-9, VDD, 0)
    counts_all = divider.cycle_counts(time, clock, output, LEVEL)
    counts_after = divider.cycle_counts(time, clock, output, LEVEL, after=2e-9)
    assert counts_all[0] != 16
    assert counts_after == [16] * len(counts_after)


def test_missing_intervals_count_as_wrong():
    assert divider.wrong_counts([16, 16], 16, 2) == 0
    assert divider.wrong_counts([16], 16, 2) == 1
    assert divider.wrong_counts([], 16, 3) == 3
    assert divider.wrong_counts([16, 15, 17], 16, 2) == 2


def test_stuck_output_gives_all_intervals_wrong(time):
    clock_period = 250e-12
    clock = square(time, clock_period, clock_period / 2, 10e-12)
    output = np.zeros_like(time)
    counts = divider.cycle_counts(time, clock, output, LEVEL)
    assert counts == []
    assert divider.wrong_counts(counts, 16, 2) == 2


# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------

def test_dead_clock_fails(time):
    output = divided(time, 250e-12, 16, 80e-12)
    with pytest.raises(ValueError, match="clock"):
        divider.cycle_counts(time, np.zeros_like(time), output, LEVEL)


def test_empty_trace_fails():
    with pytest.raises(ValueError):
        divider.cycle_counts(np.array([]), np.array([]), np.array([]), LEVEL)


def test_unequal_lengths_fail(time):
    clock = square(time, 250e-12, 125e-12)
    with pytest.raises(ValueError, match="equal length"):
        divider.cycle_counts(time, clock, clock[:-5], LEVEL)


def test_time_going_backwards_fails(time):
    clock = square(time, 250e-12, 125e-12)
    garbled = time.copy()
    garbled[100], garbled[101] = garbled[101], garbled[100]
    with pytest.raises(ValueError, match="does not increase"):
        divider.cycle_counts(garbled, clock, clock, LEVEL)


def test_not_a_number_fails(time):
    clock = square(time, 250e-12, 125e-12)
    output = clock.copy()
    output[500] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        divider.cycle_counts(time, clock, output, LEVEL)


def test_missing_waveform_file_fails(tmp_path):
    from rxpll import spice
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "divider.dat", 2)


def test_bench_without_parameter_line_fails(tmp_path, monkeypatch):
    from rxpll import spice
    bad = tmp_path / "divider.sp"
    bad.write_text("divider bench\n.param code=16\n")
    monkeypatch.setattr(divider, "BENCH", bad)
    with pytest.raises(spice.SimulationError):
        divider.bench(4e9, 16, 10e-9)


def test_bench_gets_the_frequency_and_code():
    text = divider.bench(6.7e9, 13, 12.5e-9)
    assert ".param fclk=6.7e+09 code=13 tstop=1.25e-08" in text


# -----------------------------------------------------------------------------
# Run bookkeeping, with the simulation replaced
# -----------------------------------------------------------------------------

def fake_runs(monkeypatch, wrong_above):
    tried = []

    def count_run(corner, folder, frequency, code, intervals=divider.INTERVALS):
        tried.append((frequency, code))
        wrong = 1 if frequency > wrong_above.get(code, wrong_above["all"]) else 0
        return [code + wrong] * intervals, wrong * intervals, 10e-6

    monkeypatch.setattr(divider, "count_run", count_run)
    return tried


def test_miscounts_sum_over_codes_and_frequencies(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, {"all": 5e9, 17: 1e9})
    wrong = divider.miscounts(None, tmp_path, frequencies=(2.3e9, 6.7e9), workers=2)
    assert len(tried) == 14
    assert {code for _, code in tried} == set(range(13, 20))
    # every code fails at 6.7 GHz, and N = 17 at 2.3 GHz too
    assert wrong == 8 * divider.INTERVALS


@pytest.mark.parametrize("frequencies", [(2.3e9, 6.7e9), (6.7e9, 2.3e9)])
def test_miscounts_do_not_depend_on_frequency_order(monkeypatch, tmp_path, frequencies):
    fake_runs(monkeypatch, {"all": 5e9})
    assert divider.miscounts(None, tmp_path, frequencies=frequencies) == 7 * divider.INTERVALS


def test_max_frequency_brackets_the_failure(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"all": 11e9})
    fastest, bounded = divider.max_frequency(None, tmp_path, 6.7e9)
    assert bounded
    assert 6.7e9 * 1.5 <= fastest <= 11e9
    assert 11e9 - fastest <= 6.7e9 * 1.5 * 0.5 / 2 ** divider.SEARCH_STEPS


def test_max_frequency_when_the_start_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"all": 5e9})
    assert divider.max_frequency(None, tmp_path, 6.7e9) == (None, True)


def test_max_frequency_without_a_failure(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"all": 1e12})
    fastest, bounded = divider.max_frequency(None, tmp_path, 6.7e9)
    assert not bounded
    assert fastest == pytest.approx(6.7e9 * 1.5 ** 2)


# -----------------------------------------------------------------------------
# Counts with each code held for two periods
# -----------------------------------------------------------------------------

def edge_train(counts, period=0.25e-9, start=1e-9):
    """Ring edges and divider edges for the given ring periods per divider period."""
    total = sum(counts)
    clock = start + period * np.arange(total + 1)
    output = clock[np.concatenate(([0], np.cumsum(counts)))]
    return clock, output


def held_case():
    codes = [code for code in (14, 15, 16, 17, 18, 19, 13) for _ in range(2)]
    # the first period of each code mixes bits of the old and new code
    counts = [count if index % 2 else 21 for index, count in enumerate(codes)]
    clock, output = edge_train(counts)
    return clock, output, codes


def test_held_counts_known_train():
    clock, output, codes = held_case()
    wrong, judged = divider.held_code_miscounts(clock, output, codes)
    assert wrong == 0
    assert judged == [(code, code) for code in (14, 15, 16, 17, 18, 19, 13)]


def test_held_missing_clock_edge_is_a_miscount():
    clock, output, codes = held_case()
    second = int(np.searchsorted(clock, output[4])) - 5
    assert divider.held_code_miscounts(np.delete(clock, second), output, codes)[0] == 1


def test_held_extra_output_edge_is_a_miscount():
    clock, output, codes = held_case()
    split = (output[3] + output[4]) / 2
    output = np.sort(np.append(output, split))
    codes = codes[:3] + [codes[3]] + codes[3:]
    assert divider.held_code_miscounts(clock, output, codes)[0] >= 1


def test_held_wrong_count_is_found():
    clock, output, codes = held_case()
    counts = list(np.diff(np.searchsorted(clock, output)))
    counts[5] += 1
    clock, output = edge_train(counts)
    assert divider.held_code_miscounts(clock, output, codes)[0] == 1


def test_held_code_never_reached_is_a_miscount():
    clock, output, codes = held_case()
    wrong, _ = divider.held_code_miscounts(clock, output[:-4], codes[:-4])
    assert wrong == 2


def test_held_garbled_input_fails():
    clock, output, codes = held_case()
    with pytest.raises(ValueError):
        divider.held_code_miscounts(clock, output, codes[:-1])
    with pytest.raises(ValueError):
        divider.held_code_miscounts(clock[::-1], output, codes)


def test_held_counts_from_a_later_start_known_train():
    codes = [17] + [code for code in (18, 19, 13) for _ in range(2)]
    counts = [17] + [count if index % 2 else 21 for index, count in enumerate(codes[1:])]
    clock, output = edge_train(counts)
    wrong, judged = divider.held_code_miscounts(clock, output, codes, (18, 19, 13))
    assert wrong == 0
    assert judged == [(18, 18), (19, 19), (13, 13)]
    assert divider.held_code_miscounts(clock, output[:-2], codes[:-2], (18, 19, 13))[0] == 1


# -----------------------------------------------------------------------------
# Counts through a phase buffer
# -----------------------------------------------------------------------------

HOLD = 3e-9
CLOCK_PERIOD = 0.25e-9
STEP = 2e-12


def register_table(before=13, swallow=None, bias_tau=(0.2e-9, 0.2e-9), stuck=None):
    """Columns of the divider bench: N = 13 until HOLD, then 14 to 19 and 13, each code for two periods.

    before is the count of the periods that start before HOLD, swallow the
    index of a period that loses one clock edge, bias_tau the time constant
    of each self-bias node, and stuck a code that the register never leaves.
    """
    periods = []
    start = 0.0
    while start <= HOLD:
        periods.append([before, 13])
        start += before * CLOCK_PERIOD
    periods.append([13, 13])
    for code in (14, 15, 16, 17, 18, 19, 13):
        periods += [[21, code], [code, code]]
    if stuck is not None:
        periods = [[count, stuck] if index >= len(periods) - 14 else [count, code]
                   for index, (count, code) in enumerate(periods)]
    counts = [count for count, _ in periods]
    total = sum(counts) + 2
    time = np.arange(0.0, total * CLOCK_PERIOD + 0.5e-9, STEP)
    clock = square(time, CLOCK_PERIOD, CLOCK_PERIOD / 2, 10e-12)
    if swallow is not None:
        # hold one clock pulse of that period low
        edges = np.concatenate(([0], np.cumsum(counts)))
        first = 10e-12 + (edges[swallow] + 3) * CLOCK_PERIOD
        clock[(time >= first - 5e-12) & (time < first + CLOCK_PERIOD / 2 + 5e-12)] = 0.0
    output_edges = 80e-12 + CLOCK_PERIOD * np.concatenate(([0], np.cumsum(counts)))
    div_out = np.zeros_like(time)
    for edge in output_edges:
        div_out = np.maximum(div_out, square(time, 1.0, CLOCK_PERIOD, edge) * (time < edge + CLOCK_PERIOD + 10e-12))
    bits = [np.zeros_like(time) for _ in range(divider.LEVEL_BITS)]
    for index, (_, code) in enumerate(periods):
        inside = time >= output_edges[index] + 30e-12
        for bit in range(divider.LEVEL_BITS):
            bits[bit][inside] = VDD * (code >> bit & 1)
    bias = [LEVEL + 0.05 * np.exp(-time / tau) for tau in bias_tau]
    return [time, clock, div_out, *bits, *bias]


def test_buffer_judgement_known_register():
    wrong, judged = divider.buffer_judgement(register_table(), LEVEL, 1 / CLOCK_PERIOD, HOLD)
    assert wrong == 0
    assert judged == [(code, code) for code in (14, 15, 16, 17, 18, 19, 13)]


def test_buffer_judgement_skips_periods_before_the_hold():
    wrong, judged = divider.buffer_judgement(register_table(before=11), LEVEL, 1 / CLOCK_PERIOD, HOLD)
    assert wrong == 0 and len(judged) == 7


def test_buffer_judgement_finds_a_swallowed_clock_edge():
    table = register_table()
    last = len(divider.rising_edges(table[0], table[2], LEVEL)) - 2
    wrong, judged = divider.buffer_judgement(register_table(swallow=last), LEVEL, 1 / CLOCK_PERIOD, HOLD)
    assert wrong == 1
    assert judged[-1] == (12, 13)


def test_buffer_judgement_counts_a_stuck_register_as_missing_codes():
    wrong, judged = divider.buffer_judgement(register_table(stuck=16), LEVEL, 1 / CLOCK_PERIOD, HOLD)
    assert {code for _, code in judged} == {16}
    assert wrong >= 6


@pytest.mark.parametrize("bias_tau", [(2e-9, 0.2e-9), (0.2e-9, 2e-9)])
def test_buffer_judgement_fails_when_either_self_bias_moves_after_the_hold(bias_tau):
    with pytest.raises(ValueError, match="self-bias"):
        divider.buffer_judgement(register_table(bias_tau=bias_tau), LEVEL, 1 / CLOCK_PERIOD, HOLD)


def test_buffer_judgement_garbled_table_fails():
    table = register_table()
    with pytest.raises(ValueError, match="columns"):
        divider.buffer_judgement(table[:-1], LEVEL, 1 / CLOCK_PERIOD, HOLD)
    table[2][1000] = np.nan
    with pytest.raises(ValueError):
        divider.buffer_judgement(table, LEVEL, 1 / CLOCK_PERIOD, HOLD)


def test_buffer_run_holds_the_first_step_and_two_periods_of_every_code():
    hz = 3e9
    periods = (divider.buffer_run_length(hz, HOLD) - HOLD) * hz
    assert 2 * 13 + 2 * sum(divider.CODES) + 7 < periods < 2.3 * (13 + sum(divider.CODES))


def test_settings_are_the_ring_extremes_that_the_probes_run():
    from rxpll import fit, ring
    assert set(divider.SETTINGS) == {(ring.BANDS - 1, -ring.TUNE_SPAN), (0, ring.TUNE_SPAN)}
    for band, tune in divider.SETTINGS:
        assert band in fit.PROBE_BANDS and tune in fit.EDGE_TUNES


DRIVE = {"ring_ghz": 4.0, "ring_swing_v": 0.57, "ring_vcm_v": 0.53, "ring_edge_ps": 60.0, "source_ohm": 410.0}


class Corner:
    vdd = VDD


def bench_runs(monkeypatch, outcome):
    """spice.run replaced by outcome(params), which raises or returns the printed values; the params of each run."""
    from rxpll import spice

    table = register_table()
    runs = []

    def run(corner, body, folder, params=None):
        runs.append(params)
        values = outcome(params)
        # wrdata writes a time column before each vector
        columns = [column for signal in table[1:] for column in (table[0], signal)]
        np.savetxt(folder / "waves.txt", np.column_stack(columns))
        return values

    monkeypatch.setattr(spice, "run", run)
    return runs


def full_run(params):
    return {"last_time": params["tstop"], "finished": 0.0}


def stops_at(step, message):
    def outcome(params):
        from rxpll import spice
        if params["step"] == step:
            raise spice.SimulationError(f"run: ngspice failed: {message}")
        return full_run(params)
    return outcome


def test_buffer_counts_pass_the_drive_and_read_the_bench(monkeypatch, tmp_path):
    runs = bench_runs(monkeypatch, full_run)
    wrong, judged, step = divider.buffer_counts(Corner(), tmp_path, DRIVE, hold=HOLD)
    assert wrong == 0 and len(judged) == 7
    assert step == divider.BUFFER_STEP == 3e-12
    params = runs[0]
    assert params["freq"] == pytest.approx(4e9)
    assert params["edge"] == pytest.approx(60e-12)
    assert (params["swing"], params["vcm_ring"], params["rsource"], params["hold"]) == (0.57, 0.53, 410.0, HOLD)
    assert params["tstop"] == pytest.approx(divider.buffer_run_length(4e9, HOLD))
    assert params["step"] == 3e-12


def test_buffer_counts_go_again_at_2_ps_when_the_time_step_gets_too_small(monkeypatch, tmp_path):
    message = "doAnalyses: TRAN:  Timestep too small; time = 3.84999e-10, timestep = 3.75e-24: cause unrecorded."
    runs = bench_runs(monkeypatch, stops_at(3e-12, message))
    wrong, judged, step = divider.buffer_counts(Corner(), tmp_path, DRIVE, hold=HOLD)
    assert [params["step"] for params in runs] == [3e-12, 2e-12]
    assert step == divider.FALLBACK_STEP == 2e-12
    assert wrong == 0 and len(judged) == 7


def test_buffer_counts_other_errors_are_not_retried(monkeypatch, tmp_path):
    from rxpll import spice
    runs = bench_runs(monkeypatch, stops_at(3e-12, "Error: singular matrix"))
    with pytest.raises(spice.SimulationError, match="singular"):
        divider.buffer_counts(Corner(), tmp_path, DRIVE, hold=HOLD)
    assert len(runs) == 1


def test_buffer_counts_a_moving_self_bias_is_not_retried(monkeypatch, tmp_path):
    runs = bench_runs(monkeypatch, full_run)
    with pytest.raises(ValueError, match="self-bias"):
        divider.buffer_counts(Corner(), tmp_path, DRIVE, hold=0.1e-9)
    assert len(runs) == 1


def test_buffer_counts_a_stop_at_2_ps_is_not_retried(monkeypatch, tmp_path):
    from rxpll import spice
    runs = bench_runs(monkeypatch, stops_at(2e-12, "Timestep too small"))
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        divider.buffer_counts(Corner(), tmp_path, DRIVE, hold=HOLD, step=2e-12)
    assert len(runs) == 1


@pytest.mark.parametrize("step, retried", [(3e-12, True), (4e-12, True), (2e-12, False), (1e-12, False)])
def test_step_stop_only_above_the_fallback_cap(step, retried):
    from rxpll import spice
    error = spice.SimulationError("run: ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 5e-10")
    assert divider.step_stop(error, step) is retried
    assert divider.step_stop(spice.SimulationError("run: ngspice failed: exit 1"), step) is False


def test_buffer_counts_a_run_that_ends_early_must_have_finished(monkeypatch, tmp_path):
    from rxpll import spice
    bench_runs(monkeypatch, lambda params: {"last_time": params["tstop"] / 2, "finished": 1.0})
    wrong, judged, _ = divider.buffer_counts(Corner(), tmp_path, DRIVE, hold=HOLD)
    assert wrong == 0 and len(judged) == 7
    bench_runs(monkeypatch, lambda params: {"last_time": params["tstop"] / 2, "finished": 0.0})
    with pytest.raises(spice.SimulationError, match="stopped before"):
        divider.buffer_counts(Corner(), tmp_path, DRIVE, hold=HOLD)
    bench_runs(monkeypatch, lambda params: {"last_time": params["tstop"]})
    with pytest.raises(spice.SimulationError, match="finished"):
        divider.buffer_counts(Corner(), tmp_path, DRIVE, hold=HOLD)


@pytest.mark.parametrize("name, value", [("ring_ghz", None), ("ring_swing_v", -0.5), ("source_ohm", np.nan),
                                         ("ring_edge_ps", 200.0)])
def test_buffer_counts_bad_drive_fails_before_a_run(monkeypatch, tmp_path, name, value):
    from rxpll import spice
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("a run was started"))
    drive = dict(DRIVE)
    if value is None:
        del drive[name]
    else:
        drive[name] = value
    with pytest.raises(ValueError):
        divider.buffer_counts(None, tmp_path, drive)

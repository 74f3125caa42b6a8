# =============================================================================
# test_logic.py: self-checking cases of the logic around the model
# =============================================================================

import cocotb

import bench
from bench import model
from bench import (BAD_N, BIAS_START, CAL_DONE, CAL_FAIL, CTRL, DIVIDE, ENABLE, LOCKED, LOST_LOCK, OUT_OF_RANGE,
                   PERIOD_PS, START, STATUS, TRIM_LIMIT, Harness)

N_VALUES = range(13, 20)
NEAR_N = 16
NEAR_MID = 0.004
RANGE_MARGIN = 0.08
STEP_MARGIN = 0.03
IDLE_STATE = 0
CLOSE_STATE = 9


def flags(status):
    names = ((LOCKED, "locked"), (LOST_LOCK, "lost_lock"), (CAL_DONE, "cal_done"), (CAL_FAIL, "cal_fail"),
             (OUT_OF_RANGE, "band_out_of_range"), (TRIM_LIMIT, "trim_limit"), (BAD_N, "bad_n"))
    return ",".join(name for bit, name in names if status & bit) or "none"


def finish(name, harness, problems, detail, **figures):
    problems = problems + harness.faults
    bench.record_case(name, not problems, "; ".join(problems) if problems else detail, **figures)
    assert not problems, "; ".join(problems)


async def locked_case(dut, name, record, n, expect_band=None, tune=0.0, search_windows=None):
    """Calibration to lock at N, band and trim against the model, then the monitor."""
    harness = Harness(dut, record, tune)
    await harness.start()
    status = await harness.calibrate(n)
    values = await harness.registers()
    plant = harness.plant
    problems = []

    bands = [expect_band] if expect_band is not None else bench.expected_bands(plant, n)
    if values["band"] not in bands:
        problems.append(f"band {values['band']}, expected {bands}")
    if search_windows is not None:
        path, _ = bench.search_path(plant, n)
        counted = harness.search_windows()
        if len(path) != search_windows:
            problems.append(f"the record gives a search of {len(path)} windows ({path}), not {search_windows}")
        if counted != path:
            problems.append(f"bands counted {counted}, search on the model {path}")
    delta = bench.expected_delta(plant, values["band"], n)
    if abs(values["kvco"] - delta) > 0.02 * delta + 4:
        problems.append(f"KVCO {values['kvco']}, model {delta:.0f}")
    code, _ = bench.expected_trim(values["kvco"])
    if values["trim"] != code:
        problems.append(f"trim {values['trim']}, arithmetic gives {code}")
    wanted = LOCKED | CAL_DONE
    if status & ~(LOCKED | CAL_DONE | 0xF00) or (status & wanted) != wanted:
        problems.append(f"status {flags(status)}")

    error_pct, monitor, ring_hz = await harness.monitor_error_pct()
    if error_pct > 0.2:
        problems.append(f"monitor {monitor['freq']} MHz, count {monitor['count']}, model {ring_hz / 1e6:.2f} MHz")
    flag_miss = int(bool(status & OUT_OF_RANGE))
    detail = (f"band {values['band']} trim {values['trim']} kvco {values['kvco']} count {monitor['count']} "
              f"freq {monitor['freq']} MHz, {flags(status)}")
    if search_windows is not None:
        detail = f"{len(harness.search_windows())} search windows, " + detail
    finish(name, harness, problems, detail, monitor_error_pct=error_pct, range_flag_miss=flag_miss)
    return harness


# -----------------------------------------------------------------------------
# Calibration and lock, N = 13 to 19
# -----------------------------------------------------------------------------

def _lock_at(n):
    async def case(dut):
        await locked_case(dut, f"lock_n{n}", bench.plant_record(), n)
    case.__name__ = f"lock_n{n}"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


for _n in N_VALUES:
    globals()[f"lock_n{_n}"] = _lock_at(_n)


# -----------------------------------------------------------------------------
# Targets next to a band's mid-scale
# -----------------------------------------------------------------------------
# The ring is scaled so that the target at N = 16 falls 0.4% above or below
# the mid-scale of band 11 or band 12.  Just above band 11 the binary search
# ends on band 10 and the fifth window has already counted band 11.  Just
# above band 12 it ends on band 11, and only the sixth window, on band 12,
# brings it back.  Below each band the two paths swap.  Each case checks the
# bands counted against the same search run on the model's counts.

SEARCH_WINDOWS = {(11, "above"): 5, (11, "below"): 6, (12, "above"): 6, (12, "below"): 5}


def _near_mid(band, side):
    name = f"just_{side}_mid_band{band}"

    async def case(dut):
        record = bench.plant_record()
        plant = model.Plant(record)
        mid = plant.frequency(band, plant.presets["mid"])
        offset = NEAR_MID if side == "above" else -NEAR_MID
        factor = NEAR_N * plant.fref / (mid * (1 + offset))
        await locked_case(dut, name, bench.scaled(record, factor), NEAR_N, band,
                          search_windows=SEARCH_WINDOWS[band, side])
    case.__name__ = name
    case.__qualname__ = name
    return cocotb.test()(case)


for _band, _side in SEARCH_WINDOWS:
    globals()[f"just_{_side}_mid_band{_band}"] = _near_mid(_band, _side)


# -----------------------------------------------------------------------------
# Range ends
# -----------------------------------------------------------------------------
# The end of the range is band 0 at +0.2 V for N = 19 and band 31 at -0.2 V
# for N = 13.  The ring is scaled so that this end misses the target by
# RANGE_MARGIN, or passes it by RANGE_MARGIN.  The margin is set so that the
# inside target lies between the end band's mid-scale and its preset on that
# side, where the band is kept and no flag is expected.

FAST_END = (0, 19, model.CURVE_SPAN_V)
SLOW_END = (31, 13, -model.CURVE_SPAN_V)


async def range_case(dut, name, end, beyond):
    end_band, n, tune = end
    record = bench.plant_record()
    # the end runs faster than the target inside the fast end and beyond the slow end
    faster = beyond != (tune > 0)
    factor = bench.end_factor(model.Plant(record), end_band, n, tune, RANGE_MARGIN if faster else -RANGE_MARGIN)
    record = bench.scaled(record, factor)
    if not beyond:
        if not bench.in_range(model.Plant(record), end_band, n):
            finish(name, Harness(dut, record), [f"factor {factor:.4f} leaves the target outside the presets"], "")
        await locked_case(dut, name, record, n, end_band)
        return

    harness = Harness(dut, record)
    await harness.start()
    status = await harness.calibrate(n)
    values = await harness.registers()
    problems = []
    if values["band"] != end_band:
        problems.append(f"band {values['band']}, expected {end_band}")
    wanted = CAL_DONE | CAL_FAIL | OUT_OF_RANGE
    if (status & wanted) != wanted or status & LOCKED:
        problems.append(f"status {flags(status)}")
    if bench.in_range(harness.plant, end_band, n):
        problems.append("the model reaches the target at the presets")

    # parked at mid-scale in the end band, so the monitor reads it there
    error_pct, monitor, ring_hz = await harness.monitor_error_pct()
    if error_pct > 0.2:
        problems.append(f"monitor {monitor['freq']} MHz, count {monitor['count']}, model {ring_hz / 1e6:.2f} MHz")
    flag_miss = int(not status & OUT_OF_RANGE)
    detail = (f"factor {factor:.4f}, band {values['band']} count {monitor['count']} freq {monitor['freq']} MHz, "
              f"{flags(status)}")
    finish(name, harness, problems, detail, monitor_error_pct=error_pct, range_flag_miss=flag_miss)


@cocotb.test()
async def beyond_fast_end(dut):
    await range_case(dut, "beyond_fast_end", FAST_END, True)


@cocotb.test()
async def beyond_slow_end(dut):
    await range_case(dut, "beyond_slow_end", SLOW_END, True)


@cocotb.test()
async def inside_fast_end(dut):
    await range_case(dut, "inside_fast_end", FAST_END, False)


@cocotb.test()
async def inside_slow_end(dut):
    await range_case(dut, "inside_slow_end", SLOW_END, False)


# -----------------------------------------------------------------------------
# Tuning gain the trim cannot serve
# -----------------------------------------------------------------------------

async def trim_case(dut, name, record):
    harness = Harness(dut, record)
    await harness.start()
    status = await harness.calibrate(16)
    values = await harness.registers()
    problems = []
    delta = bench.expected_delta(harness.plant, values["band"], 16)
    if abs(values["kvco"] - delta) > 0.02 * abs(delta) + 4:
        problems.append(f"KVCO {values['kvco']}, model {delta:.0f}")
    code, clamped = bench.expected_trim(values["kvco"])
    if values["trim"] != code:
        problems.append(f"trim {values['trim']}, arithmetic gives {code}")
    if bool(status & TRIM_LIMIT) != clamped or bool(status & CAL_FAIL) != clamped:
        problems.append(f"status {flags(status)} with the code {'clamped' if clamped else 'in range'}")
    if not status & CAL_DONE:
        problems.append("no cal_done")
    if status & OUT_OF_RANGE:
        problems.append("band_out_of_range inside the range")
    detail = f"band {values['band']} kvco {values['kvco']} trim {values['trim']}, {flags(status)}"
    finish(name, harness, problems, detail, range_flag_miss=int(bool(status & OUT_OF_RANGE)))


@cocotb.test()
async def dead_tune(dut):
    await trim_case(dut, "dead_tune", dict(bench.plant_record(), dead_tune=True))


@cocotb.test()
async def kvco_three_times_high(dut):
    await trim_case(dut, "kvco_three_times_high", dict(bench.plant_record(), kvco_scale=3.0))


@cocotb.test()
async def kvco_three_times_low(dut):
    await trim_case(dut, "kvco_three_times_low", dict(bench.plant_record(), kvco_scale=1 / 3))


# -----------------------------------------------------------------------------
# Register port
# -----------------------------------------------------------------------------

@cocotb.test()
async def refused_n(dut):
    harness = Harness(dut, bench.plant_record())
    await harness.start()
    problems = []
    await harness.write(DIVIDE, 17)
    for value in (20, 12, 0, 0x0110, 0xFFFF):
        await harness.write(DIVIDE, value)
        divide = await harness.read(DIVIDE)
        status = await harness.read(STATUS)
        div_mod = int(dut.div_mod.value)
        if divide != 17 or div_mod != 17 or not status & BAD_N:
            problems.append(f"write {value:#06x}: DIVIDE {divide}, div_mod {div_mod}, {flags(status)}")
    await harness.write(DIVIDE, 19)
    divide = await harness.read(DIVIDE)
    status = await harness.read(STATUS)
    if divide != 19 or int(dut.div_mod.value) != 19 or status & BAD_N:
        problems.append(f"write 19: DIVIDE {divide}, {flags(status)}")
    finish("refused_n", harness, problems, "20, 12, 0, 0x0110 and 0xffff refused with 17 kept, then 19 taken")


@cocotb.test()
async def frequency_step(dut):
    harness = Harness(dut, bench.plant_record())
    await harness.start()
    problems = []
    status = await harness.calibrate(16)
    if not status & LOCKED:
        problems.append(f"no lock before the step: {flags(status)}")

    # ring slowed until +0.2 V falls STEP_MARGIN short of the target, then back
    band = int(dut.band.value)
    factor = bench.end_factor(harness.plant, band, 16, model.CURVE_SPAN_V, -STEP_MARGIN)
    harness.core.frequency_factor = factor
    await harness.cycles(4 * bench.WINDOW)
    stepped = await harness.read(STATUS)
    harness.core.frequency_factor = 1.0
    await harness.cycles(8 * bench.WINDOW)
    relocked = await harness.read(STATUS)
    await harness.write(STATUS, LOST_LOCK)
    cleared = await harness.read(STATUS)

    if stepped & LOCKED or not stepped & LOST_LOCK:
        problems.append(f"after the step: {flags(stepped)}")
    if not relocked & LOCKED or not relocked & LOST_LOCK:
        problems.append(f"after the return: {flags(relocked)}")
    if cleared & LOST_LOCK or not cleared & LOCKED:
        problems.append(f"after writing 1: {flags(cleared)}")
    detail = (f"band {band} factor {factor:.4f}, step {flags(stepped)}; return {flags(relocked)}; "
              f"cleared {flags(cleared)}")
    finish("frequency_step", harness, problems, detail)


@cocotb.test()
async def cold_start(dut):
    # filter left at -0.3 V, pulled to mid-scale by the preset before start
    harness = Harness(dut, bench.plant_record(), tune=-0.3)
    await harness.start()
    problems = []
    if int(dut.preset.value) != 1 or int(dut.pfd_en.value) != 0:
        problems.append(f"reset codes preset {dut.preset.value}, pfd_en {dut.pfd_en.value}")
    await harness.cycles(2 * bench.SETTLE)
    if abs(harness.core.tune - harness.plant.presets["mid"]) > 0.01:
        problems.append(f"tune {harness.core.tune:.3f} V before start")
    await harness.write(CTRL, ENABLE | START)
    status = 0
    for _ in range(400):
        await harness.cycles(bench.SETTLE)
        status = await harness.read(STATUS)
        if status & CAL_DONE:
            break
    if (status & (LOCKED | CAL_DONE)) != (LOCKED | CAL_DONE) or status & (CAL_FAIL | OUT_OF_RANGE | TRIM_LIMIT):
        problems.append(f"status {flags(status)}")
    finish("cold_start", harness, problems, f"from -0.3 V through mid-scale: {flags(status)}",
           range_flag_miss=int(bool(status & OUT_OF_RANGE)))


# -----------------------------------------------------------------------------
# Calibration at power-up
# -----------------------------------------------------------------------------
# The core starts with its bias at power-up, and enable and start are written
# in the first cycles after reset.  The logic must hold the start until
# bias_start falls, so that the first count opens on a ring within 0.5% of its
# settled frequency.  The same case with the filter settling alone, as if
# bias_start shorted nothing, must see the ring far off at that count, which
# shows that the case catches an unsettled bias.
#
# Until the record carries the start-up bench's figures, this bench assumes
# its own bias settling: 8 us for the 800 kOhm and 10 pF tail filter, and with
# the resistors shorted a slew and then 50 ns (C/gm), the slew set so that the
# bias is within 0.5% at 0.9 us.  The ring is taken to run from 0.3 of the
# settled bias, and its frequency to fall 0.6 times the bias short of settled.

ASSUMED_SETTLING = {"run_level": 0.3, "shorted_tau_s": 50e-9, "slew_per_s": 1.2e6, "filter_tau_s": 8e-6,
                    "sensitivity": 0.6}
POWER_UP_N = 16
SETTLED_ERROR = 0.005
COUNT_STEP = 4


async def power_up_case(dut, name, shorted):
    record = bench.plant_record()
    origin = "record" if "bias_settling" in record else "bench assumption"
    settling = dict(record.get("bias_settling", ASSUMED_SETTLING))
    if not shorted:
        settling["shorted_tau_s"] = settling["filter_tau_s"]
    harness = Harness(dut, dict(record, bias_settling=settling))
    plant = harness.plant
    problems = []
    await harness.start()
    await harness.write(DIVIDE, POWER_UP_N)
    await harness.write(CTRL, ENABLE | START)
    harness.started = harness.cycle
    early = await harness.read(STATUS)
    if not early & BIAS_START or (early >> 8) & 0xF != IDLE_STATE:
        problems.append(f"STATUS {early:#06x} after the start, bias_start and idle expected")

    if shorted:
        status = await harness.wait_done()
    else:
        status = 0
        for _ in range(16):
            await harness.cycles(bench.SETTLE)
            if harness.first_count:
                break

    if harness.bias_fall_ps is None:
        problems.append("bias_start never fell")
        finish(name, harness, problems, "")
        return

    # rst_n rises half a cycle before an edge, and the reference domain leaves reset one edge later
    fall = harness.bias_fall_ps - harness.release_ps
    if fall != (bench.STARTUP_CYCLES + 2) * PERIOD_PS - PERIOD_PS // 2:
        problems.append(f"bias_start fell {fall / PERIOD_PS:.1f} cycles after rst_n rose")
    if harness.left_idle_ps is None or harness.left_idle_ps <= harness.bias_fall_ps:
        problems.append("the sequence left idle before bias_start fell")
    if harness.first_count is None:
        problems.append("no calibration count")
        finish(name, harness, problems, "")
        return
    opened, band, count = harness.first_count
    fell = harness._period(harness.bias_fall_ps)
    if opened < fell + bench.SETTLE:
        problems.append(f"first count opened {opened - fell} cycles after bias_start fell")

    level = harness.core.level_history[opened]
    at_fall = harness.core.level_history[fell]
    settled_count = bench.window_count(plant, band, plant.presets["mid"], POWER_UP_N)
    error = 1 - level
    detail = (f"settling from the {origin}{'' if shorted else ', filter alone'}: ring "
              f"{'at rest' if at_fall == 0 else f'{100 * (1 - at_fall):.3f}% below settled'} as bias_start fell "
              f"at {fell * PERIOD_PS * 1e-6:.3f} us, first count {opened - fell} cycles later with the ring "
              f"{100 * error:.3f}% below settled, count {count} of {settled_count:.0f} settled (model)")

    if not shorted:
        if error <= SETTLED_ERROR:
            problems.append(f"the ring within {100 * SETTLED_ERROR}% of settled at the first count without the short")
        finish(name, harness, problems, detail)
        return

    if error > SETTLED_ERROR:
        problems.append(f"ring {100 * error:.3f}% below settled at the first count")
    values = await harness.registers()
    bands = bench.expected_bands(plant, POWER_UP_N)
    if values["band"] not in bands:
        problems.append(f"band {values['band']}, the settled model gives {bands}")
    delta = bench.expected_delta(plant, values["band"], POWER_UP_N)
    if abs(values["kvco"] - delta) > 0.02 * delta + COUNT_STEP:
        problems.append(f"KVCO {values['kvco']}, model {delta:.0f}")

    # a code that the model's step reaches within the counts' resolution
    codes = {bench.expected_trim(step)[0] for step in range(round(delta) - COUNT_STEP, round(delta) + COUNT_STEP + 1)}
    if values["trim"] not in codes:
        problems.append(f"trim {values['trim']}, the settled model gives {sorted(codes)}")
    wanted = LOCKED | CAL_DONE
    if status & ~(wanted | 0xF00) or (status & wanted) != wanted:
        problems.append(f"status {flags(status)}")
    detail += f"; band {values['band']} trim {values['trim']} kvco {values['kvco']}, {flags(status)}"
    finish(name, harness, problems, detail)


@cocotb.test()
async def power_up_calibration(dut):
    await power_up_case(dut, "power_up_calibration", True)


@cocotb.test()
async def power_up_without_short(dut):
    await power_up_case(dut, "power_up_without_short", False)


# -----------------------------------------------------------------------------
# Lock timeout
# -----------------------------------------------------------------------------
# As soon as the loop closes, the ring is slowed until +0.2 V falls
# STEP_MARGIN short of the target, so lock never comes and cal_fail must
# follow 64 windows after closure.

@cocotb.test()
async def lock_timeout(dut):
    harness = Harness(dut, bench.plant_record())
    await harness.start()
    await harness.write(DIVIDE, 16)
    await harness.write(CTRL, ENABLE | START)
    problems = []
    closed = None
    status = 0
    for _ in range(400):
        await harness.cycles(bench.SETTLE)
        status = await harness.read(STATUS)
        if closed is None and (status >> 8) & 0xF == CLOSE_STATE:
            factor = bench.end_factor(harness.plant, int(dut.band.value), 16, model.CURVE_SPAN_V, -STEP_MARGIN)
            harness.core.frequency_factor = factor
            closed = harness.cycle
        if status & CAL_DONE:
            break
    windows = (harness.cycle - closed) / bench.WINDOW if closed is not None else 0
    if closed is None:
        problems.append("the loop never closed")
    elif not 64 <= windows <= 66:
        problems.append(f"cal_done {windows:.1f} windows after closure")
    if (status & (CAL_DONE | CAL_FAIL)) != (CAL_DONE | CAL_FAIL) or status & (LOCKED | TRIM_LIMIT | OUT_OF_RANGE):
        problems.append(f"status {flags(status)}")
    if int(dut.pfd_en.value) != 0 or int(dut.preset.value) != 1:
        problems.append(f"pfd_en {dut.pfd_en.value}, preset {dut.preset.value} after the failure")
    finish("lock_timeout", harness, problems, f"cal_fail {windows:.1f} windows after closure, {flags(status)}",
           range_flag_miss=int(bool(status & OUT_OF_RANGE)))


# -----------------------------------------------------------------------------
# Overrides and open loop
# -----------------------------------------------------------------------------
# The band written is the second nearest to the target at N = 16, so the
# override is seen, and it must still reach the target inside its fine range.

OVERRIDE_TRIM = 5


@cocotb.test()
async def overrides(dut):
    record = bench.plant_record()
    plant = model.Plant(record)
    searched = bench.expected_bands(plant, 16)
    tunes = {band: bench.tune_for(plant, band, 16 * plant.fref) for band in plant.curves if band not in searched}
    band = min((b for b in tunes if tunes[b] is not None), key=lambda b: abs(tunes[b]), default=None)
    if band is None:
        finish("overrides", Harness(dut, record), ["no other band reaches the target at N = 16"], "")
        return

    harness = Harness(dut, record)
    await harness.start()
    await harness.write(bench.BAND, band)
    await harness.write(bench.TRIM, OVERRIDE_TRIM)
    status = await harness.calibrate(16, ENABLE | START | bench.BAND_OVERRIDE | bench.TRIM_OVERRIDE)
    values = await harness.registers()
    problems = []
    if values["band"] != band or values["trim"] != OVERRIDE_TRIM or int(dut.band.value) != band \
            or int(dut.trim.value) != OVERRIDE_TRIM:
        problems.append(f"band {values['band']} trim {values['trim']} in use, {band} and {OVERRIDE_TRIM} written")
    if (status & (LOCKED | CAL_DONE)) != (LOCKED | CAL_DONE) or status & (CAL_FAIL | TRIM_LIMIT | OUT_OF_RANGE):
        problems.append(f"status {flags(status)}")
    detail = (f"band {band} (target at {tunes[band]:+.3f} V, search keeps {searched}) and trim {OVERRIDE_TRIM} "
              f"kept, kvco {values['kvco']}, {flags(status)}")
    finish("overrides", harness, problems, detail, range_flag_miss=int(bool(status & OUT_OF_RANGE)))


@cocotb.test()
async def open_loop(dut):
    harness = Harness(dut, bench.plant_record())
    await harness.start()
    status = await harness.calibrate(16, ENABLE | START | bench.OPEN_LOOP)
    await harness.cycles(2 * bench.WINDOW)
    later = await harness.read(STATUS)
    values = await harness.registers()
    problems = []
    if not status & CAL_DONE or status & (CAL_FAIL | LOCKED) or later & LOCKED:
        problems.append(f"status {flags(status)}, then {flags(later)}")
    if int(dut.pfd_en.value) != 0 or int(dut.preset.value) != 1:
        problems.append(f"pfd_en {dut.pfd_en.value}, preset {dut.preset.value} with the loop open")
    if values["band"] not in bench.expected_bands(harness.plant, 16):
        problems.append(f"band {values['band']}")
    finish("open_loop", harness, problems, f"band {values['band']} trim {values['trim']} held at mid-scale, "
           f"{flags(later)}")

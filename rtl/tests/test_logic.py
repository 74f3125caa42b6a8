# =============================================================================
# test_logic.py: self-checking cases of the logic around the model
# =============================================================================

import cocotb

import bench
from bench import (BAD_N, CAL_DONE, CAL_FAIL, CTRL, DIVIDE, ENABLE, LOCKED, LOST_LOCK, OUT_OF_RANGE, START,
                   STATUS, TRIM_LIMIT, Harness)

N_VALUES = range(13, 20)
NEAR_MID = 0.004
CLOSE_STATE = 9


def flags(status):
    names = ((LOCKED, "locked"), (LOST_LOCK, "lost_lock"), (CAL_DONE, "cal_done"), (CAL_FAIL, "cal_fail"),
             (OUT_OF_RANGE, "band_out_of_range"), (TRIM_LIMIT, "trim_limit"), (BAD_N, "bad_n"))
    return ",".join(name for bit, name in names if status & bit) or "none"


def finish(name, harness, problems, detail, **figures):
    problems = problems + harness.faults
    bench.record_case(name, not problems, "; ".join(problems) if problems else detail, **figures)
    assert not problems, "; ".join(problems)


async def locked_case(dut, name, record, n, expect_band=None, tune=0.0):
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
# The ring is scaled so that 4 GHz falls just above or just below the
# mid-scale of band 11 or band 12.  Just above band 11 the binary search ends
# on band 10 and the fifth window has already counted band 11.  Just above
# band 12 it ends on band 11, and only the sixth window, on band 12, brings
# it back.

def _near_mid(band, side):
    name = f"just_{side}_mid_band{band}"

    async def case(dut):
        record = bench.plant_record()
        mid = bench.model.Plant(record).frequency(band, 0.0)
        offset = NEAR_MID if side == "above" else -NEAR_MID
        await locked_case(dut, name, bench.scaled(record, 4e9 / (mid * (1 + offset))), 16, band)
    case.__name__ = name
    case.__qualname__ = name
    return cocotb.test()(case)


for _band in (11, 12):
    for _side in ("above", "below"):
        globals()[f"just_{_side}_mid_band{_band}"] = _near_mid(_band, _side)


# -----------------------------------------------------------------------------
# Range ends
# -----------------------------------------------------------------------------

async def range_case(dut, name, factor, n, end_band, beyond):
    record = bench.scaled(bench.plant_record(), factor)
    if not beyond:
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
    detail = f"band {values['band']} count {monitor['count']} freq {monitor['freq']} MHz, {flags(status)}"
    finish(name, harness, problems, detail, monitor_error_pct=error_pct, range_flag_miss=flag_miss)


@cocotb.test()
async def beyond_fast_end(dut):
    await range_case(dut, "beyond_fast_end", 0.90, 19, 0, True)


@cocotb.test()
async def beyond_slow_end(dut):
    await range_case(dut, "beyond_slow_end", 1.20, 13, 31, True)


@cocotb.test()
async def inside_fast_end(dut):
    await range_case(dut, "inside_fast_end", 0.95, 19, 0, False)


@cocotb.test()
async def inside_slow_end(dut):
    await range_case(dut, "inside_slow_end", 1.113, 13, 31, False)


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

    # ring 12% slow, past the fine range, then back
    harness.core.frequency_factor = 0.88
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
    detail = f"step {flags(stepped)}; return {flags(relocked)}; cleared {flags(cleared)}"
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
# Lock timeout
# -----------------------------------------------------------------------------
# The ring is made 15% slow as soon as the loop closes, past the fine range,
# so lock never comes and cal_fail must follow 64 windows after closure.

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
            harness.core.frequency_factor = 0.85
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

@cocotb.test()
async def overrides(dut):
    harness = Harness(dut, bench.plant_record())
    await harness.start()
    await harness.write(bench.BAND, 12)
    await harness.write(bench.TRIM, 5)
    status = await harness.calibrate(16, ENABLE | START | bench.BAND_OVERRIDE | bench.TRIM_OVERRIDE)
    values = await harness.registers()
    problems = []
    if values["band"] != 12 or values["trim"] != 5 or int(dut.band.value) != 12 or int(dut.trim.value) != 5:
        problems.append(f"band {values['band']} trim {values['trim']} in use, 12 and 5 written")
    if (status & (LOCKED | CAL_DONE)) != (LOCKED | CAL_DONE) or status & (CAL_FAIL | TRIM_LIMIT | OUT_OF_RANGE):
        problems.append(f"status {flags(status)}")
    finish("overrides", harness, problems, f"band 12 and trim 5 kept, kvco {values['kvco']}, {flags(status)}",
           range_flag_miss=int(bool(status & OUT_OF_RANGE)))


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

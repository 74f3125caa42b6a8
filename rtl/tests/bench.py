# =============================================================================
# bench.py: plant driver and register access for the logic testbenches
# =============================================================================

import json
import os
from collections import deque

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from cocotb.handle import Immediate
from cocotb.utils import get_sim_time

from rxpll import plant as model
from rxpll.calibration import lock_tune
from rxpll.ring import MeasurementError

PERIOD_PS = 4000
WINDOW = 1024
SETTLE = 256
TRIM_K = 11000
STARTUP_CYCLES = 512

CTRL, DIVIDE, BAND, TRIM, STATUS, COUNT, FREQ, KVCO = range(8)
ENABLE, START, BAND_OVERRIDE, TRIM_OVERRIDE, OPEN_LOOP = 1, 2, 4, 8, 16
LOCKED, LOST_LOCK, CAL_DONE, CAL_FAIL, OUT_OF_RANGE, TRIM_LIMIT, BAD_N, BIAS_START = (1 << bit for bit in range(8))

MID_PRESET = 1

# codes that the core holds while the logic is in reset
IDLE_CODES = {"band": 16, "trim": 16, "div_mod": 16, "pfd_en": 0, "preset": 1, "bias_start": 1}
OUTPUTS = ("band", "trim", "div_mod", "pfd_en", "preset", "bias_start", "reg_rdata")


# -----------------------------------------------------------------------------
# Plant records
# -----------------------------------------------------------------------------

def plant_record():
    path = os.environ.get("LOGIC_PLANT")
    if not path:
        raise RuntimeError("LOGIC_PLANT does not name a plant record")
    return model.load(path).data


def scaled(record, factor=1.0, **changes):
    """The same record with every band's frequency scaled and keys replaced."""
    copy = json.loads(json.dumps(record))
    copy["bands"] = {band: [[tune, hz * factor] for tune, hz in points] for band, points in copy["bands"].items()}
    copy.update(changes)
    return copy


def now_ps():
    return round(get_sim_time("ps"))


def unknown_bits(handle):
    return sum(1 for bit in str(handle.value) if bit not in "01")


# -----------------------------------------------------------------------------
# Harness
# -----------------------------------------------------------------------------

class Harness:
    """The logic with the core model on div_out, from reset on."""

    def __init__(self, dut, record, tune=0.0):
        self.dut = dut
        self.plant = model.Plant(record)
        self.core = model.Core(self.plant, tune)
        self.cycle = 0
        self.released = False
        self.broken = False
        self.faults = []
        self.windows = []
        self.counted = []
        self.started = None
        self.origin_ps = 0
        self.release_ps = None
        self.bias_fall_ps = None
        self.first_count = None
        self.left_idle_ps = None

    async def start(self, reset_cycles=8):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.div_out.value = 0
        await RisingEdge(dut.ref_clk)
        self.origin_ps = now_ps()
        self.codes = dict(IDLE_CODES)
        self.tasks = [cocotb.start_soon(self._drive()), cocotb.start_soon(self._watch_windows()),
                      cocotb.start_soon(self._watch_bias_start()), cocotb.start_soon(self._watch_first_count()),
                      cocotb.start_soon(self._watch_sequence())]
        self.tasks += [cocotb.start_soon(self._follow(name)) for name in IDLE_CODES]
        await Timer(reset_cycles * PERIOD_PS + PERIOD_PS // 2, "ps")
        dut.rst_n.value = 1
        self.release_ps = now_ps()
        self.released = True
        for name in IDLE_CODES:
            self._code(name)

        # the reference domain leaves reset two edges after rst_n
        await Timer(4 * PERIOD_PS, "ps")

    def stop(self):
        for task in self.tasks:
            task.cancel()

    # -------------------------------------------------------------------------
    # Core model on div_out
    # -------------------------------------------------------------------------
    # The codes are followed on their changes, and each reference period is
    # stepped as soon as the previous one has no div_out edge left to drive,
    # with the codes as they stand then.  A period without an edge gets a
    # wake-up at its end instead.

    def _code(self, name):
        value = getattr(self.dut, name).value
        if value.is_resolvable:
            self.codes[name] = int(value)
        else:
            if self.released:
                self.faults.append(f"cycle {self.cycle}: {name} unknown")
            self.codes[name] = IDLE_CODES[name]

    async def _follow(self, name):
        handle = getattr(self.dut, name)
        while True:
            await handle.value_change
            self._code(name)

    def _plan(self, queue):
        codes = self.codes
        edges = []
        if not self.broken:
            try:
                edges = self.core.step(codes["band"], codes["trim"], codes["div_mod"], codes["pfd_en"],
                                       codes["preset"], codes["bias_start"])
            except model.PlantError as error:
                # div_out stops at the first error, which fails the case
                self.faults.append(f"cycle {self.cycle}: {error}")
                self.broken = True
        start = self.cycle * PERIOD_PS
        for seconds, level in edges:
            time = start + round(seconds * 1e12)
            if queue and time <= queue[-1][0]:
                time = queue[-1][0] + 1
            queue.append((time, level))
        if not edges:
            queue.append((start + PERIOD_PS - 1, None))
        self.cycle += 1

    async def _drive(self):
        div_out = self.dut.div_out
        now = 0
        queue = deque()
        while True:
            if not queue:
                self._plan(queue)
            time, level = queue.popleft()
            if time > now:
                await Timer(time - now, "ps")
                now = time
            if level is not None:
                div_out.value = Immediate(level)

    async def _watch_windows(self):
        done = self.dut.top.counter.done
        while True:
            await RisingEdge(done)
            await ReadOnly()
            self.windows.append((self.cycle, int(self.dut.top.counter.count.value)))
            self.counted.append((self.cycle, int(self.dut.band.value), int(self.dut.preset.value)))

    def _period(self, time_ps):
        """The core's reference period that holds a simulation time."""
        return (time_ps - self.origin_ps) // PERIOD_PS

    async def _watch_bias_start(self):
        await FallingEdge(self.dut.bias_start)
        self.bias_fall_ps = now_ps()

    async def _watch_sequence(self):
        state = self.dut.top.sequencer.state
        while not state.value.is_resolvable or int(state.value) == 0:
            await state.value_change
        self.left_idle_ps = now_ps()

    async def _watch_first_count(self):
        """Period in which the first calibration count opens, its band and its count."""
        pending = self.dut.top.sequencer.pending
        await RisingEdge(pending)
        opened = self._period(now_ps())
        band = int(self.dut.band.value)
        await FallingEdge(pending)
        await ReadOnly()
        self.first_count = (opened, band, int(self.dut.top.counter.count.value))

    def sequence_start(self):
        """Period of the last start, or of the end of the bias start-up that held it."""
        if self.bias_fall_ps is None:
            return self.started
        return max(self.started, self._period(self.bias_fall_ps) + 1)

    def search_windows(self):
        """Bands counted at mid-scale from the last start to the trim's first window."""
        bands = []
        first_end = self.sequence_start() + SETTLE + WINDOW
        for cycle, band, preset in self.counted:
            if cycle < first_end:
                continue
            if preset != MID_PRESET:
                break
            bands.append(band)
        return bands

    def truth(self, end_cycle):
        """Ring and divided frequency over the window that ended at end_cycle."""
        last = max(end_cycle - 3, WINDOW)
        return self.core.mean_hz(last - WINDOW, last)

    # -------------------------------------------------------------------------
    # Register port
    # -------------------------------------------------------------------------

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await FallingEdge(dut.ref_clk)
        value = dut.reg_rdata.value
        if not value.is_resolvable:
            self.faults.append(f"cycle {self.cycle}: register {address} reads {value}")
            return 0
        return int(value)

    async def cycles(self, count):
        await Timer(count * PERIOD_PS, "ps")

    async def calibrate(self, n, control=ENABLE | START, polls=400):
        """Start a calibration at N and wait for cal_done; the STATUS read at the end."""
        await self.write(DIVIDE, n)
        await self.write(CTRL, control)
        self.started = self.cycle
        return await self.wait_done(polls)

    async def wait_done(self, polls=400):
        """STATUS once cal_done is set, read every SETTLE cycles."""
        status = 0
        for _ in range(polls):
            await self.cycles(SETTLE)
            status = await self.read(STATUS)
            if status & CAL_DONE:
                break
        return status

    async def registers(self):
        names = ("ctrl", "divide", "band", "trim", "status", "count", "freq", "kvco")
        values = {}
        for address, name in enumerate(names):
            values[name] = await self.read(address)
        if values["kvco"] >= 0x8000:
            values["kvco"] -= 0x10000
        return values

    async def monitor_error_pct(self, windows=2):
        """Largest error of COUNT and FREQ against the model over the last window."""
        seen = len(self.windows)
        for _ in range(windows * 8):
            await self.cycles(SETTLE)
            if len(self.windows) >= seen + windows:
                break
        end, _ = self.windows[-1]
        values = await self.registers()
        ring_hz, divided_hz = self.truth(end)
        true_count = divided_hz * WINDOW * PERIOD_PS * 1e-12
        count_error = abs(values["count"] - true_count) / true_count
        freq_error = abs(values["freq"] - ring_hz / 1e6) / (ring_hz / 1e6)
        return 100 * max(count_error, freq_error), values, ring_hz


# -----------------------------------------------------------------------------
# Expected codes from the model
# -----------------------------------------------------------------------------

def window_count(plant, band, tune, n):
    return plant.frequency(band, tune) / n * WINDOW * PERIOD_PS * 1e-12


def expected_bands(plant, n):
    """Bands whose mid-scale count is nearest 1024, within one count of the best."""
    distance = {band: abs(window_count(plant, band, plant.presets["mid"], n) - WINDOW) for band in plant.curves}
    best = min(distance.values())
    return sorted(band for band, value in distance.items() if value <= best + 1)


def expected_trim(delta):
    """Pump code and clamp flag for a measured count step, as the logic computes them."""
    if delta <= 0:
        return 31, True
    quotient = (2 * TRIM_K + delta) // (2 * delta)
    if quotient < 16:
        return 0, True
    if quotient > 47:
        return 31, True
    return quotient - 16, False


def expected_delta(plant, band, n):
    return 4 * (window_count(plant, band, plant.presets["high"], n) - window_count(plant, band, plant.presets["low"], n))


def search_path(plant, n):
    """Bands that the band search counts and the band it keeps, on model counts at mid-scale."""
    def count(band):
        return round(window_count(plant, band, plant.presets["mid"], n))

    band, mask = 16, 16
    result, fast_found, fast_count, slow_count = 0, False, 0, 0
    counted = []
    while True:
        value = count(band)
        counted.append(band)
        fast = value >= WINDOW
        distance = abs(value - WINDOW)
        kept_distance = fast_count - WINDOW if fast_found else WINDOW - slow_count
        if mask != 1:
            if fast:
                result, fast_found, fast_count = band, True, value
            else:
                slow_count = value
            mask >>= 1
            band = (band if fast else result) | mask
        elif not fast and not fast_found:
            # band 0 itself takes the sixth window, against band 1
            counted.append(0)
            fast_zero = count(0) >= WINDOW
            keep = 1 if fast_zero and abs(count(0) - WINDOW) > WINDOW - value else 0
            return counted, keep
        elif fast and band == 31:
            return counted, band
        elif not fast:
            return counted, result if kept_distance <= distance else band
        else:
            neighbour = count(band + 1)
            counted.append(band + 1)
            return counted, band if distance <= abs(neighbour - WINDOW) else band + 1


def end_factor(plant, band, n, tune, offset):
    """Factor on the ring that puts a band at tune onto the target at N times (1 + offset)."""
    return n * plant.fref * (1 + offset) / plant.frequency(band, tune)


def tune_for(plant, band, hz):
    """Differential tune at which a band runs at hz, None outside its fine range."""
    try:
        return lock_tune(lambda tune: plant.frequency(band, tune), hz, model.CURVE_SPAN_V)
    except MeasurementError:
        return None


def in_range(plant, band, n):
    low = window_count(plant, band, plant.presets["low"], n)
    high = window_count(plant, band, plant.presets["high"], n)
    return low <= WINDOW <= high


# -----------------------------------------------------------------------------
# Case record
# -----------------------------------------------------------------------------

def record_case(name, passed, detail, **figures):
    path = os.environ.get("LOGIC_RESULTS")
    print(f"case {name:<22} {'pass' if passed else 'FAIL'}  {detail}")
    if not path:
        return
    cases = json.loads(open(path).read()) if os.path.exists(path) else {}
    cases[name] = dict(passed=bool(passed), detail=detail, **figures)
    with open(path, "w") as file:
        json.dump(cases, file, indent=1)

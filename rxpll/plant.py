# =============================================================================
# plant.py: analog core model that the logic closes around
# =============================================================================
"""Model of pll_core as the logic sees it, built from one JSON record.

The record is written by hand or by the fit to the block benches at one
corner, and holds these keys:

    corner            corner name (str)
    fref_hz           reference frequency
    bands             {"band": [[tune_v, hz], ...]}, ring output frequency
                      against differential tune, rising with tune, with points
                      at -0.2, 0 and +0.2 V at least
    preset_tune_v     {"mid", "low", "high"}, differential tune at each preset
    icp_per_code_a    32 pump currents, one per trim code
    filter            {"r_ohm", "c1_f", "c2_f"}, one side of the filter
    static_offset_s   PFD and pump offset held in lock (fb edge late is positive)
    source            how the record was made (str)

and these optional keys:

    kvco_scale        factor on the tuning slope about mid-scale (default 1)
    dead_tune         true when the frequency does not follow the tune
    preset_r_ohm      preset tap and switch resistance (default 10 kOhm)
    bias_settling     {"run_level", "shorted_tau_s", "slew_per_s",
                      "filter_tau_s", "sensitivity"}, the ring's bias from
                      power-up (below); without it the bias is settled from
                      the start

A band that the logic asks for and the record lacks is an error.  Between
points the curve is a monotone cubic, and beyond the end points it is flat.

The bias state g is the share of the settled bias on the ring's filtered
gates, 0 at power-up.  While bias_start shorts the filter resistors it rises
at slew_per_s until the rate (1 - g) / shorted_tau_s is the smaller, then
settles with shorted_tau_s.  Once bias_start is low it settles with
filter_tau_s.  The ring is at rest while g is below run_level, and from there
runs at f(band, tune) * (1 - sensitivity * (1 - g)).
"""

import bisect
import json
import math
import numbers
from pathlib import Path

import numpy as np

from rxpll.loop import Loop, SampledLoop

BANDS = 32
CODES = 32
CURVE_SPAN_V = 0.2
TUNE_LIMIT_V = 0.5
PRESET_R_OHM = 10e3
PRESETS = {1: "mid", 2: "low", 3: "high"}
N_RANGE = range(8, 32)


class PlantError(ValueError):
    pass


def _number(value, name, positive=False):
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
        raise PlantError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise PlantError(f"{name} must be positive, not {value!r}")
    return float(value)


# -----------------------------------------------------------------------------
# Tuning curve
# -----------------------------------------------------------------------------

class Curve:
    """Monotone cubic through (tune, hz) points, flat beyond the ends."""

    def __init__(self, points, name):
        if not isinstance(points, list) or len(points) < 3:
            raise PlantError(f"{name} needs at least three [tune_v, hz] points")
        pairs = []
        for point in points:
            if not isinstance(point, (list, tuple)) or len(point) != 2:
                raise PlantError(f"{name} holds a point that is not [tune_v, hz]: {point!r}")
            pairs.append((_number(point[0], f"{name} tune"), _number(point[1], f"{name} hz", positive=True)))
        pairs.sort()
        self.v = [p[0] for p in pairs]
        self.f = [p[1] for p in pairs]
        if self.v[0] > -CURVE_SPAN_V + 1e-9 or self.v[-1] < CURVE_SPAN_V - 1e-9 or \
                not any(abs(v) < 1e-9 for v in self.v):
            raise PlantError(f"{name} must have points at -0.2, 0 and +0.2 V")
        steps = [(self.f[i + 1] - self.f[i]) / (self.v[i + 1] - self.v[i]) if self.v[i + 1] > self.v[i] else -1
                 for i in range(len(self.v) - 1)]
        if min(steps) <= 0:
            raise PlantError(f"{name} must rise with tune at distinct points")

        # Fritsch-Carlson end slopes and limiter
        slopes = [steps[0]] + [0.5 * (steps[i - 1] + steps[i]) for i in range(1, len(steps))] + [steps[-1]]
        for i, step in enumerate(steps):
            a, b = slopes[i] / step, slopes[i + 1] / step
            if a * a + b * b > 9:
                scale = 3 / math.hypot(a, b)
                slopes[i], slopes[i + 1] = scale * a * step, scale * b * step
        self.slopes = slopes
        self.mid = self(0.0)

    def _locate(self, v):
        i = min(max(bisect.bisect_right(self.v, v) - 1, 0), len(self.v) - 2)
        h = self.v[i + 1] - self.v[i]
        return i, h, (v - self.v[i]) / h

    def __call__(self, v):
        if v <= self.v[0]:
            return self.f[0]
        if v >= self.v[-1]:
            return self.f[-1]
        i, h, t = self._locate(v)
        t2, t3 = t * t, t * t * t
        return ((2 * t3 - 3 * t2 + 1) * self.f[i] + (t3 - 2 * t2 + t) * h * self.slopes[i]
                + (-2 * t3 + 3 * t2) * self.f[i + 1] + (t3 - t2) * h * self.slopes[i + 1])

    def slope(self, v):
        if v <= self.v[0] or v >= self.v[-1]:
            return 0.0
        i, h, t = self._locate(v)
        t2 = t * t
        return ((6 * t2 - 6 * t) * self.f[i] / h + (3 * t2 - 4 * t + 1) * self.slopes[i]
                + (-6 * t2 + 6 * t) * self.f[i + 1] / h + (3 * t2 - 2 * t) * self.slopes[i + 1])


# -----------------------------------------------------------------------------
# Bias settling
# -----------------------------------------------------------------------------

class BiasSettling:
    """Share g of the settled bias from power-up, slew-limited while shorted."""

    KEYS = ("run_level", "shorted_tau_s", "slew_per_s", "filter_tau_s", "sensitivity")

    def __init__(self, data):
        if not isinstance(data, dict) or set(data) != set(self.KEYS):
            raise PlantError(f"bias_settling must give exactly {', '.join(self.KEYS)}")
        self.run_level = _number(data["run_level"], "bias_settling run_level")
        self.shorted_tau = _number(data["shorted_tau_s"], "bias_settling shorted_tau_s", positive=True)
        self.slew = _number(data["slew_per_s"], "bias_settling slew_per_s", positive=True)
        self.filter_tau = _number(data["filter_tau_s"], "bias_settling filter_tau_s", positive=True)
        self.sensitivity = _number(data["sensitivity"], "bias_settling sensitivity")
        if not 0 < self.run_level < 1:
            raise PlantError(f"bias_settling run_level must lie between 0 and 1, not {self.run_level}")
        if not 0 <= self.sensitivity * (1 - self.run_level) < 1:
            raise PlantError(f"bias_settling sensitivity {self.sensitivity} stops the running ring or is negative")

        # below the knee the slew is the slower of the two
        self.knee = 1 - self.slew * self.shorted_tau

    def after(self, g, time, shorted):
        """g after time (s) from g, with the filter resistors shorted or not."""
        if not shorted:
            return 1 - (1 - g) * math.exp(-time / self.filter_tau)
        if g < self.knee:
            ramp = (self.knee - g) / self.slew
            if time <= ramp:
                return g + self.slew * time
            g, time = self.knee, time - ramp
        return 1 - (1 - g) * math.exp(-time / self.shorted_tau)

    def time_to(self, error, shorted):
        """Time (s) from power-up until 1 - g falls to error."""
        if not shorted:
            return self.filter_tau * math.log(1 / error)
        knee = max(self.knee, 0.0)
        if 1 - error <= knee:
            return (1 - error) / self.slew
        return knee / self.slew + self.shorted_tau * math.log((1 - knee) / error)

    def level(self, g):
        """The ring's frequency as a share of settled at g, 0 at rest."""
        return 0.0 if g < self.run_level else 1 - self.sensitivity * (1 - g)


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

class Plant:
    """Checked record of the analog core at one corner."""

    REQUIRED = ("corner", "fref_hz", "bands", "preset_tune_v", "icp_per_code_a", "filter", "static_offset_s")

    def __init__(self, data):
        if not isinstance(data, dict):
            raise PlantError("the plant record must be a JSON object")
        missing = [key for key in self.REQUIRED if key not in data]
        if missing:
            raise PlantError(f"the plant record lacks {', '.join(missing)}")
        if not isinstance(data["corner"], str):
            raise PlantError("corner must be a name")
        self.data = data
        self.corner = data["corner"]
        self.fref = _number(data["fref_hz"], "fref_hz", positive=True)

        bands = data["bands"]
        if not isinstance(bands, dict) or not bands:
            raise PlantError("bands must map band numbers to tuning curves")
        self.curves = {}
        for key, points in bands.items():
            if not str(key).isdigit() or not 0 <= int(key) < BANDS:
                raise PlantError(f"band {key!r} is not 0 to {BANDS - 1}")
            self.curves[int(key)] = Curve(points, f"band {key}")

        presets = data["preset_tune_v"]
        if not isinstance(presets, dict) or set(presets) != {"mid", "low", "high"}:
            raise PlantError("preset_tune_v must give mid, low and high")
        self.presets = {name: _number(value, f"preset {name}") for name, value in presets.items()}
        if not self.presets["low"] < self.presets["mid"] < self.presets["high"]:
            raise PlantError("presets must rise from low through mid to high")

        icp = data["icp_per_code_a"]
        if not isinstance(icp, list) or len(icp) != CODES:
            raise PlantError(f"icp_per_code_a must hold {CODES} currents")
        self.icp = [_number(value, f"icp of code {code}", positive=True) for code, value in enumerate(icp)]

        passives = data["filter"]
        if not isinstance(passives, dict):
            raise PlantError("filter must give r_ohm, c1_f and c2_f")
        try:
            self.loop = Loop(kvco=1.0, n=1, icp=1.0, r=passives["r_ohm"], c1=passives["c1_f"],
                             c2=passives["c2_f"], fref=self.fref)
        except (KeyError, ValueError) as error:
            raise PlantError(f"filter: {error}") from error
        self.offset = _number(data["static_offset_s"], "static_offset_s")
        if abs(self.offset) >= 0.5 / self.fref:
            raise PlantError("static_offset_s must lie within half a reference period")

        self.kvco_scale = _number(data.get("kvco_scale", 1.0), "kvco_scale", positive=True)
        self.dead_tune = data.get("dead_tune", False)
        if not isinstance(self.dead_tune, bool):
            raise PlantError("dead_tune must be true or false")
        self.preset_r = _number(data.get("preset_r_ohm", PRESET_R_OHM), "preset_r_ohm", positive=True)
        self.bias_settling = BiasSettling(data["bias_settling"]) if "bias_settling" in data else None

    def curve(self, band):
        if band not in self.curves:
            raise PlantError(f"band {band} is not in the plant record of {self.corner}")
        return self.curves[band]

    def frequency(self, band, tune):
        """Ring output frequency (Hz) at a differential tune (V)."""
        curve = self.curve(band)
        if self.dead_tune:
            return curve.mid
        return curve.mid + self.kvco_scale * (curve(tune) - curve.mid)

    def slope(self, band, tune):
        """Local Kvco (Hz/V) at a differential tune (V)."""
        curve = self.curve(band)
        return 0.0 if self.dead_tune else self.kvco_scale * curve.slope(tune)


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PlantError(f"{path}: {error}") from error
    return Plant(data)


# -----------------------------------------------------------------------------
# Filter in modal form
# -----------------------------------------------------------------------------
# The filter block of the sampled loop, x = [v_c1, v_c2] differential, is
# diagonalised once.  With the pump at a constant current each mode has a
# closed form and a closed-form integral, so a segment between PFD events
# costs a few exponentials.

class _Modes:
    def __init__(self, a, b):
        values, vectors = np.linalg.eig(a)
        inverse = np.linalg.inv(vectors)
        scale = float(np.max(np.abs(values)))
        self.rates = [0.0 if abs(value) < 1e-9 * scale else float(np.real(value)) for value in values]
        self.vectors = [[float(np.real(value)) for value in row] for row in vectors]
        self.inverse = [[float(np.real(value)) for value in row] for row in inverse]
        self.drive = [float(np.real(value)) for value in inverse @ b]

    def to_modes(self, x):
        (a, b), (c, d) = self.inverse
        return [a * x[0] + b * x[1], c * x[0] + d * x[1]]

    def to_nodes(self, z):
        (a, b), (c, d) = self.vectors
        return [a * z[0] + b * z[1], c * z[0] + d * z[1]]

    def after(self, z, current, time):
        result = []
        for mode, rate, drive in zip(z, self.rates, self.drive):
            if rate == 0.0:
                result.append(mode + drive * current * time)
            else:
                grow = math.expm1(rate * time) / rate
                result.append(mode * (1 + rate * grow) + drive * current * grow)
        return result

    def tune_after(self, z, current, time):
        """v_c2 alone, the node that sets the ring."""
        total = 0.0
        for weight, mode, rate, drive in zip(self.vectors[1], z, self.rates, self.drive):
            if rate == 0.0:
                total += weight * (mode + drive * current * time)
            else:
                grow = math.expm1(rate * time) / rate
                total += weight * (mode * (1 + rate * grow) + drive * current * grow)
        return total


class _PresetStep:
    """One reference period with the tune pulled to a preset through a resistor."""

    def __init__(self, a, pull, period):
        values, vectors = np.linalg.eig(a - np.diag([0.0, pull]))
        step = np.real(vectors @ np.diag(np.exp(values * period)) @ np.linalg.inv(vectors))
        self.step = [[float(value) for value in row] for row in step]

    def after(self, x, target):
        d0, d1 = x[0] - target, x[1] - target
        return [target + self.step[0][0] * d0 + self.step[0][1] * d1,
                target + self.step[1][0] * d0 + self.step[1][1] * d1]


# -----------------------------------------------------------------------------
# Core in time
# -----------------------------------------------------------------------------

class Core:
    """The analog core stepped one reference period at a time.

    step() takes the logic's codes and bias_start as they stand at a
    reference edge and returns the div_out edges of the period that
    follows, as (seconds after the edge, level).  frequency_factor scales
    every band (a step of the ring's frequency as a supply or temperature
    change would give).  The bias starts from power-up when the record gives
    its settling, else settled, and level_history holds the ring's share of
    its settled frequency in each period.
    """

    def __init__(self, plant, tune=0.0):
        self.plant = plant
        self.period = 1.0 / plant.fref
        sampled = SampledLoop(plant.loop)
        a = sampled.a[:2, :2]
        self.modes = _Modes(a, sampled.b[:2])
        self.preset_step = _PresetStep(a, 1.0 / (plant.preset_r * plant.loop.c2), self.period)
        self.x = [tune, tune]
        self.phase = 0.0
        self.pfd = 0
        self.frequency_factor = 1.0
        self.ring_cycles = 0.0
        self.divided_cycles = 0.0
        self.ring_history = [0.0]
        self.divided_history = [0.0]
        self.bias_state = 0.0 if plant.bias_settling else 1.0
        self.level = 1.0
        self.level_history = []

    @property
    def tune(self):
        return self.x[1]

    def _hz(self, curve, v):
        plant = self.plant
        scale = self.frequency_factor * self.level
        if plant.dead_tune:
            return scale * curve.mid
        return scale * (curve.mid + plant.kvco_scale * (curve(v) - curve.mid))

    def _cycles(self, curve, z, current, time):
        """Ring cycles over time with the pump at current (Simpson)."""
        middle = self.modes.tune_after(z, current, 0.5 * time)
        end = self.modes.tune_after(z, current, time)
        return time / 6 * (self._hz(curve, self.x[1]) + 4 * self._hz(curve, middle) + self._hz(curve, end))

    def _segment(self, curve, n, current, remaining):
        """Run until the next div_out edge or the period's end; time taken and whether an edge came."""
        z = self.modes.to_modes(self.x)
        boundary = (math.floor(2 * self.phase) + 1) / 2
        wanted = (boundary - self.phase) * n
        time = wanted / self._hz(curve, self.x[1])

        # The curve spans at most a few tens of percent, so an edge estimated
        # at twice the time left is not in this period.
        edge = time < 2 * remaining
        if edge and time > 0.5 * remaining:
            edge = self._cycles(curve, z, current, remaining) >= wanted
        if edge:
            for _ in range(8):
                cycles = self._cycles(curve, z, current, time)
                error = cycles - wanted
                if abs(error) < 1e-9:
                    break
                time -= error / self._hz(curve, self.modes.tune_after(z, current, time))
            time = min(max(time, 0.0), remaining)
        else:
            time = remaining

        cycles = self._cycles(curve, z, current, time)
        self.x = self.modes.to_nodes(self.modes.after(z, current, time))
        self.x = [min(max(v, -TUNE_LIMIT_V), TUNE_LIMIT_V) for v in self.x]
        self.ring_cycles += cycles
        self.divided_cycles += cycles / n
        # In lock with no offset the edge falls on the period's end, where
        # rounding can carry the phase onto the boundary without an edge
        # found; that edge is given at the end, else it would be lost.
        if not edge and self.phase + cycles / n >= boundary:
            edge = True
        self.phase = boundary if edge else self.phase + cycles / n
        if self.phase >= 1.0:
            self.phase -= 1.0
        return time, edge

    def _settle_bias(self, shorted):
        """g over the period, and the ring's share of settled frequency at its middle.

        The share is held over each period at its value mid-period, and the
        ring starts in the first period that begins at or above the run
        level, so its start is placed to within one reference period.
        """
        settling = self.plant.bias_settling
        if settling is None:
            self.level = 1.0
        else:
            start = self.bias_state
            middle = settling.after(start, 0.5 * self.period, shorted)
            self.bias_state = settling.after(start, self.period, shorted)
            self.level = settling.level(middle) if start >= settling.run_level else 0.0
        self.level_history.append(self.level)

    def step(self, band, trim, n, pfd_en, preset, bias_start=0):
        if n not in N_RANGE:
            raise PlantError(f"div_mod {n} is not a divide of the divider")
        if not 0 <= trim < CODES:
            raise PlantError(f"trim {trim} is not a pump code")
        curve = self.plant.curve(band)
        edges = []
        self._settle_bias(bool(bias_start))

        if self.level == 0.0:
            # ring at rest: no fb edge ends the UP that each reference edge starts
            if preset:
                self.pfd = 0
                self.x = self.preset_step.after(self.x, self.plant.presets[PRESETS[preset]])
            else:
                self.pfd = 1 if pfd_en else 0
                current = self.pfd * self.plant.icp[trim]
                self.x = self.modes.to_nodes(self.modes.after(self.modes.to_modes(self.x), current, self.period))
                self.x = [min(max(v, -TUNE_LIMIT_V), TUNE_LIMIT_V) for v in self.x]
        elif preset or not pfd_en:
            self.pfd = 0
            start = self.x[1]
            if preset:
                self.x = self.preset_step.after(self.x, self.plant.presets[PRESETS[preset]])
            else:
                self.x = self.modes.to_nodes(self.modes.after(self.modes.to_modes(self.x), 0.0, self.period))
            rate = 0.5 * (self._hz(curve, start) + self._hz(curve, self.x[1])) / n
            elapsed = 0.0
            while True:
                boundary = (math.floor(2 * self.phase) + 1) / 2
                time = (boundary - self.phase) / rate
                if elapsed + time > self.period:
                    # an edge that rounding puts just past the end is given at the end
                    if self.phase + (self.period - elapsed) * rate < boundary:
                        self.phase += (self.period - elapsed) * rate
                        break
                    time = self.period - elapsed
                elapsed += time
                self.phase = boundary - 1.0 if boundary >= 1.0 else boundary
                edges.append((elapsed, 1 if self.phase == 0.0 else 0))
            self.ring_cycles += rate * n * self.period
            self.divided_cycles += rate * self.period
        else:
            # reference edge ends DN or starts UP, then the offset charge
            self.pfd = 0 if self.pfd < 0 else 1
            icp = self.plant.icp[trim]
            self._kick(-icp * self.plant.offset)

            elapsed = 0.0
            while elapsed < self.period:
                time, edge = self._segment(curve, n, self.pfd * icp, self.period - elapsed)
                elapsed += time
                if edge:
                    rising = self.phase == 0.0 or self.phase == 1.0
                    if rising:
                        self.phase = 0.0
                        self.pfd = 0 if self.pfd > 0 else -1
                    edges.append((elapsed, 1 if rising else 0))

        self.ring_history.append(self.ring_cycles)
        self.divided_history.append(self.divided_cycles)
        return edges

    def _kick(self, charge):
        """Charge (C) delivered at once through the pump's drive."""
        z = self.modes.to_modes(self.x)
        z = [mode + drive * charge for mode, drive in zip(z, self.modes.drive)]
        self.x = self.modes.to_nodes(z)

    def mean_hz(self, first, last):
        """Ring and divided frequency over reference periods first to last."""
        time = (last - first) * self.period
        return ((self.ring_history[last] - self.ring_history[first]) / time,
                (self.divided_history[last] - self.divided_history[first]) / time)

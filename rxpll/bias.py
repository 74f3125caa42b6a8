# =============================================================================
# bias.py: bias start-up bench and its figures
# =============================================================================

import argparse
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

from rxpll import measure, spice

BENCH = spice.ROOT / "benches" / "bias.sp"

# Ramp, stop and max step (s) of each run.  The fast ramp runs at 20 ps
# because with 1 ns steps ngspice stops near 0.2 V of supply with a timestep
# too small.
RAMPS = {
    "slow": (1e-6,  1.5e-6, 1e-9),
    "fast": (1e-9,  200e-9, 20e-12),
}

SUPPLY_FRACTION  = 0.99
SETTLE_TOLERANCE = 0.02
STARTED_UA       = 3.0
AGREEMENT        = 0.01

OUTPUTS    = ("ib_pump_ua", "ib_tune_ua", "ib_ring_ua")
SATURATION = ("sat_core_mv", "sat_wide_mv", "sat_pump_mv", "sat_tune_mv", "sat_ring_mv", "sat_push_mv",
              "sat_pull_mv", "sat_feed_mv", "sat_follow_mv")
MIXES      = ("ring_mix_cold_ua", "ring_mix_room_ua", "ring_mix_hot_ua", "tune_mix_cold_ua", "tune_mix_hot_ua",
              "flat_mix_cold_ua", "flat_mix_room_ua", "flat_mix_hot_ua")
PRINTED    = OUTPUTS + ("vload_lo_v", "vload_hi_v", "vcm_v", "tap_hi_mv", "tap_lo_mv", "supply_ua", "supply_v",
                        "startup_leg_na", "sweep_cold_c", "sweep_hot_c") + SATURATION + MIXES

# The temperature sweep must run from -40 to 125 C. The tune current must
# follow the ring mix, else the fine range drifts.
SWEEP_C        = (-40.0, 125.0)
MIX_AGREEMENT  = 0.05


class MeasurementError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Start-up time
# -----------------------------------------------------------------------------

def _samples(time, *values):
    return measure.signals(time, *values, error=MeasurementError)


def startup_time(time, supply, current, tolerance=SETTLE_TOLERANCE):
    """Seconds from the supply coming within 1% of its end value until the current stays within tolerance of its own.

    A current that has settled before the supply is up gives zero. The last
    tenth of the record must be settled, else the bias is still moving.
    """
    time, (supply, current) = _samples(time, supply, current)
    if not 0 < tolerance < 1:
        raise MeasurementError("tolerance must lie between 0 and 1")

    if supply[-1] <= 0:
        raise MeasurementError("the supply ends at zero or below")
    supply_up = time[np.flatnonzero(supply >= SUPPLY_FRACTION * supply[-1])[0]]

    final = current[-1]
    if final <= 0:
        raise MeasurementError("the current ends at zero or below")
    outside = np.flatnonzero(np.abs(current - final) > tolerance * final)
    settled = time[0] if len(outside) == 0 else time[outside[-1] + 1]
    if settled > time[0] + 0.9 * (time[-1] - time[0]):
        raise MeasurementError("the current had not settled by the last tenth of the run")
    return max(settled - supply_up, 0.0)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def check_run(values, name):
    """Raise unless a run printed every figure and its outputs carry current."""
    missing = [key for key in PRINTED if key not in values]
    if missing:
        raise MeasurementError(f"{name} ramp printed no {', '.join(missing)}")
    for key in PRINTED:
        if not math.isfinite(values[key]):
            raise MeasurementError(f"{name} ramp: {key} is not finite")
    if (values["sweep_cold_c"], values["sweep_hot_c"]) != SWEEP_C:
        raise MeasurementError(f"{name} ramp: the sweep ran from {values['sweep_cold_c']:g} to "
                               f"{values['sweep_hot_c']:g} C, not {SWEEP_C[0]:g} to {SWEEP_C[1]:g} C")
    dead = [key for key in OUTPUTS + MIXES if values[key] < STARTED_UA]
    if dead:
        raise MeasurementError(f"the bias did not start on the {name} ramp "
                               f"({', '.join(f'{key} = {values[key]:.3g}' for key in dead)})")


def mix_figures(values):
    """Ring-mix and flat-mix currents (uA) at -40, 25 and 125 C and their change over the range (%)."""
    for side in ("cold", "hot"):
        ring, tune = values[f"ring_mix_{side}_ua"], values[f"tune_mix_{side}_ua"]
        if abs(tune - ring) > MIX_AGREEMENT * ring:
            raise MeasurementError(f"the tune current ({tune:.4g} uA) does not follow the ring mix "
                                   f"({ring:.4g} uA) at the {side} end")
    found = {key: values[key] for key in MIXES if not key.startswith("tune")}
    for mix in ("ring", "flat"):
        cold, room, hot = (values[f"{mix}_mix_{side}_ua"] for side in ("cold", "room", "hot"))
        found[f"{mix}_mix_drift_pct"] = (hot - cold) / room * 100
    return found


def figures(slow, fast, startup_slow, startup_fast):
    """Bench figures from the two runs' printed values and start-up times (s)."""
    check_run(slow, "slow")
    check_run(fast, "fast")
    for key in OUTPUTS:
        if abs(fast[key] - slow[key]) > AGREEMENT * slow[key]:
            raise MeasurementError(f"the ramps settled to different points ({key} {slow[key]:.4g} slow, "
                                   f"{fast[key]:.4g} fast)")

    found = {key: slow[key] for key in OUTPUTS}
    found["ib_ua"] = sum(slow[key] for key in OUTPUTS) / len(OUTPUTS)
    found["vcm_v"] = slow["vcm_v"]
    found["vcm_error_mv"] = (slow["vcm_v"] - slow["supply_v"] / 2) * 1e3
    found["tap_hi_mv"] = slow["tap_hi_mv"]
    found["tap_lo_mv"] = slow["tap_lo_mv"]
    found["tap_mv"] = (slow["tap_hi_mv"] + slow["tap_lo_mv"]) / 2
    found["vload_lo_v"] = slow["vload_lo_v"]
    found["vload_hi_v"] = slow["vload_hi_v"]
    found["saturation_mv"] = min(min(slow[key], fast[key]) for key in SATURATION)
    found["supply_ua"] = slow["supply_ua"]
    found["power_uw"] = slow["supply_ua"] * slow["supply_v"]
    found["startup_leg_na"] = slow["startup_leg_na"]
    found.update(mix_figures(slow))
    found["startup_slow_ns"] = startup_slow * 1e9
    found["startup_fast_ns"] = startup_fast * 1e9
    found["startup_ns"] = max(startup_slow, startup_fast) * 1e9
    return found


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_ramp(corner, folder, name):
    """One ramp: the printed values and the start-up time of the slowest output."""
    ramp, stop, max_step = RAMPS[name]
    folder = Path(folder) / name
    values = spice.run(corner, BENCH.read_text(), folder, params=dict(ramp=ramp, stop=stop, max_step=max_step),
                       stop=stop)
    time, supply, *currents = spice.read_table(folder / "bias_startup.txt", 4)
    check_run(values, name)
    startup = max(startup_time(time, supply, current) for current in currents)
    return values, startup


def bench(corner, folder):
    slow, startup_slow = run_ramp(corner, folder, "slow")
    fast, startup_fast = run_ramp(corner, folder, "fast")
    return figures(slow, fast, startup_slow, startup_fast)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bias start-up bench at one corner.")
    parser.add_argument("corner", nargs="?", help="locked corner or crossing (default: signoff's corner, else tt)")
    parser.add_argument("--corner", dest="corner_option", metavar="CORNER", help="the same, as an option")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--folder", default=None, help="run folder (default: a new temporary one)")
    args = parser.parse_args(argv)
    if args.corner and args.corner_option and args.corner != args.corner_option:
        parser.error(f"two corners given: {args.corner} and {args.corner_option}")
    args.corner = args.corner or args.corner_option

    try:
        corner = spice.corner(args.corner, wire_scale=args.wire_scale)
        folder = args.folder or tempfile.mkdtemp(prefix="bias_")
        found = bench(corner, folder)
    except (spice.SimulationError, MeasurementError, OSError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name:<16} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

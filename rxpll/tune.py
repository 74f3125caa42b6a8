# =============================================================================
# tune.py: control common-mode rejection of the tuned ring
# =============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

from rxpll import ring, spice
from rxpll.ring import MeasurementError

TARGET_HZ = 4.0e9

DELTA = 0.1                     # differential tune step each side of mid-scale
CM_STEP = 0.1                   # common-mode offset each side of vdd/2
TUNE_SPAN = 0.2

# Every ring run has the same length, so the settling left after START is
# nearly the same in each and drops out of the slopes. The late half of each
# window is timed too, to show what is left. When a run has not settled in
# its window, every run is repeated over the ring bench's later window, so
# that the slopes still come from runs of one length.
START = 0.6e-9
PERIODS = 4

DC_CM = (-0.1, -0.05, 0.0, 0.05, 0.1)
DC_TUNE = (-0.2, -0.1, 0.0, 0.1, 0.2)

# Devices of the V-to-I as (name, high node, low node). The output group sets
# itune_p and itune_n, the pair group only the pair's own currents.
OUTPUT_DEVICES = (
    ("ncopy", "xtune.reference", "0"),
    ("nsource_p", "vdd", "itune_p"),
    ("nsource_n", "vdd", "itune_n"),
    ("nout_p", "vdd", "itune_p"),
    ("nout_n", "vdd", "itune_n"),
    ("nsplit_p", "vdd", "xtune.cross_p"),
    ("nsplit_n", "vdd", "xtune.cross_n"),
    ("nsubtract_p", "itune_n", "0"),
    ("nsubtract_n", "itune_p", "0"),
)
PAIR_DEVICES = (
    ("nsink_p", "xtune.source_p", "0"),
    ("nsink_n", "xtune.source_n", "0"),
)


# -----------------------------------------------------------------------------
# Rejection
# -----------------------------------------------------------------------------

def slopes(hz):
    """Secant slopes (Hz/V) from ring frequencies keyed by (tune, cm).

    Needs (-DELTA, 0), (+DELTA, 0), (0, -CM_STEP), (0, 0) and (0, +CM_STEP).
    """
    needed = ((-DELTA, 0.0), (DELTA, 0.0), (0.0, -CM_STEP), (0.0, 0.0), (0.0, CM_STEP))
    for key in needed:
        value = hz.get(key)
        if value is None or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"no frequency at tune {key[0]:+.2f} V, cm {key[1]:+.2f} V")
    kdiff = (hz[(DELTA, 0.0)] - hz[(-DELTA, 0.0)]) / (2 * DELTA)
    kcm_low = (hz[(0.0, 0.0)] - hz[(0.0, -CM_STEP)]) / CM_STEP
    kcm_high = (hz[(0.0, CM_STEP)] - hz[(0.0, 0.0)]) / CM_STEP
    return kdiff, kcm_low, kcm_high


def rejection(kdiff, kcm_low, kcm_high):
    """Differential over the larger common-mode slope magnitude."""
    values = (kdiff, kcm_low, kcm_high)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasurementError("a slope is missing or not finite")
    if kdiff == 0:
        raise MeasurementError("the ring does not tune")
    worst = max(abs(kcm_low), abs(kcm_high))
    if worst == 0:
        return math.inf
    return abs(kdiff) / worst


# -----------------------------------------------------------------------------
# V-to-I operating points
# -----------------------------------------------------------------------------

DC_BENCH = """tune_dc: tune V-to-I from the bias into the ring's tune diodes
vdd      vdd      0  {vdd}
vctrl_p  ctrl_p   0  {vdd/2}
vctrl_n  ctrl_n   0  {vdd/2}
xbias    vdd  0  vcm  vtap_hi  vtap_lo  ib_pump  ib_tune  ib_ring  bias
npump    ib_pump  ib_pump  0  0  nmos_lvt  nfin=4  l=40n
xtune    vdd  0  ctrl_p  ctrl_n  ib_tune  itune_p  itune_n  tune_vi
xring    vdd  0  itune_p  itune_n  ib_ring  0  0  0  0  0  p0  p1  p2  p3  p4  p5  p6  p7  0  ring
.nodeset v(p0)={vdd/2} v(p1)={vdd/2} v(p2)={vdd/2} v(p3)={vdd/2}
+        v(p4)={vdd/2} v(p5)={vdd/2} v(p6)={vdd/2} v(p7)={vdd/2}
.options rshunt=1e10
.control
save all SAVES
POINTS
.endc
"""


def dc_deck(vdd):
    devices = OUTPUT_DEVICES + PAIR_DEVICES
    saves = " ".join(f"@n.xtune.{name}[{item}]" for name, _, _ in devices for item in ("ids", "vdssat"))

    def volts(node):
        return "0" if node == "0" else f"$&v({node})"

    fields = " ".join(f"{volts(high)} {volts(low)} $&@n.xtune.{name}[vdssat] $&@n.xtune.{name}[ids]"
                      for name, high, low in devices)
    points = []
    for cm in DC_CM:
        for tune in DC_TUNE:
            points += [f"alter vctrl_p = {vdd / 2 + cm + tune / 2:.6f}",
                       f"alter vctrl_n = {vdd / 2 + cm - tune / 2:.6f}",
                       "op",
                       f"echo point {cm:+.3f} {tune:+.3f} {fields}"]
    return DC_BENCH.replace("SAVES", saves).replace("POINTS", "\n".join(points))


def parse_dc(log):
    """{(cm, tune): {device: (vds - vdssat in V, |ids| in A)}} from the echo lines."""
    devices = [name for name, _, _ in OUTPUT_DEVICES + PAIR_DEVICES]
    table = {}
    for line in log.splitlines():
        if not line.startswith("point "):
            continue
        words = line.split()[1:]
        if len(words) != 2 + 4 * len(devices):
            raise MeasurementError(f"unparsed operating point: {line.strip()}")
        try:
            numbers = [float(word) for word in words]
        except ValueError as error:
            raise MeasurementError(f"unparsed operating point: {line.strip()}") from error
        cm, tune = numbers[:2]
        row = {}
        for index, name in enumerate(devices):
            high, low, vdssat, ids = numbers[2 + 4 * index: 6 + 4 * index]
            row[name] = (high - low - vdssat, abs(ids))
        table[(round(cm, 3), round(tune, 3))] = row
    expected = {(round(cm, 3), round(tune, 3)) for cm in DC_CM for tune in DC_TUNE}
    if set(table) != expected:
        raise MeasurementError(f"{len(expected - set(table))} operating points missing")
    return table


def tune_currents(row):
    """(itune_p, itune_n) in A: I0 plus the own side's pair current less the other's."""
    itune_p = row["nsource_p"][1] + row["nout_p"][1] - row["nsubtract_n"][1]
    itune_n = row["nsource_n"][1] + row["nout_n"][1] - row["nsubtract_p"][1]
    return itune_p, itune_n


def dc_figures(table):
    output = [name for name, _, _ in OUTPUT_DEVICES]
    pair = [name for name, _, _ in PAIR_DEVICES]
    sums = {key: sum(tune_currents(row)) for key, row in table.items()}
    middle = sums[(0.0, 0.0)]
    if not middle > 0:
        raise MeasurementError("no tune current at mid-scale")
    split = {key: tune_currents(row)[0] - tune_currents(row)[1] for key, row in table.items()}
    if not split[(0.0, 0.1)] > 0:
        raise MeasurementError("the V-to-I does not steer at +0.1 V of tune")
    return {
        "sink_margin_mv": 1e3 * min(row[name][0] for row in table.values() for name in output),
        "pair_sink_margin_mv": 1e3 * min(row[name][0] for row in table.values() for name in pair),
        "sum_ua": middle * 1e6,
        "sum_spread_pct": 100 * (max(sums.values()) - min(sums.values())) / middle,
        "steer_pct": 100 * max(abs(split[(0.0, tune)]) for tune in (-TUNE_SPAN, TUNE_SPAN)) / middle,
        "split_low_pct": 100 * (split[(-0.1, 0.1)] / split[(0.0, 0.1)] - 1),
        "split_high_pct": 100 * (split[(0.1, 0.1)] / split[(0.0, 0.1)] - 1),
    }


def operating_points(corner, folder):
    folder = Path(folder)
    spice.run(corner, dc_deck(corner.vdd), folder)
    return dc_figures(parse_dc((folder / "run.log").read_text()))


# -----------------------------------------------------------------------------
# Ring runs
# -----------------------------------------------------------------------------

def timed(corner, band, tune, cm, folder, start=START, periods=PERIODS):
    """(frequency over the whole window, over its late half) in Hz."""
    # Runs are sized for two thirds of the target, because the walk to the
    # nearest band starts far from it (ss gave three edges at 4 GHz sizing).
    hz, _ = ring.point(corner, band, tune, folder, start, periods, hz=TARGET_HZ / 1.5, cm=cm)
    time, ph0, _ = spice.read_table(Path(folder) / "waves.txt", 2)
    stop = time[-1]
    late = ring.frequency(time, ph0, stop - (stop - start) / 2, min_periods=1)
    return hz, late


def ring_figures(corner, folder):
    """Slopes, rejection and settling at the band nearest the target, and the window start (start_ns)."""
    found, start = ring.in_settled_window(lambda start, periods: window_figures(corner, folder, start, periods),
                                          START, PERIODS)
    found["start_ns"] = start * 1e9
    return found


def window_figures(corner, folder, start, periods):
    folder = Path(folder)
    runs = {}

    def run(band, tune, cm):
        key = (band, tune, cm)
        if key not in runs:
            runs[key] = timed(corner, band, tune, cm, folder / f"band{band:02d}_tune{tune:+.2f}_cm{cm:+.2f}",
                              start, periods)
        return runs[key][0]

    band, _ = ring.search_band(lambda band: run(band, 0.0, 0.0), TARGET_HZ)
    whole = {(tune, cm): run(band, tune, cm) for tune, cm in
             ((-DELTA, 0.0), (DELTA, 0.0), (0.0, -CM_STEP), (0.0, 0.0), (0.0, CM_STEP))}
    late = {(tune, cm): runs[(band, tune, cm)][1] for tune, cm in whole}
    kdiff, kcm_low, kcm_high = slopes(whole)
    settle = max(abs(late[key] / whole[key] - 1) for key in whole)
    return {
        "band": band,
        "mid_ghz": whole[(0.0, 0.0)] / 1e9,
        "cm_rejection": rejection(kdiff, kcm_low, kcm_high),
        "cm_rejection_late": rejection(*slopes(late)),
        "kdiff_ghz_per_v": kdiff / 1e9,
        "kcm_low_ghz_per_v": kcm_low / 1e9,
        "kcm_high_ghz_per_v": kcm_high / 1e9,
        "settle_ppm": settle * 1e6,
    }


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="control common-mode rejection at one corner")
    parser.add_argument("--corner", help="locked corner when signoff names none")
    args = parser.parse_args(argv)
    try:
        corner = spice.corner(args.corner)
        folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "tune")) / corner.name
        result = operating_points(corner, folder / "dc")
        result.update(ring_figures(corner, folder))
    except (spice.SimulationError, MeasurementError, OSError) as error:
        print(f"tune bench failed: {error}", file=sys.stderr)
        return 1
    for name in ("cm_rejection", "kdiff_ghz_per_v", "kcm_low_ghz_per_v", "kcm_high_ghz_per_v",
                 "sink_margin_mv", "pair_sink_margin_mv", "sum_ua", "sum_spread_pct", "steer_pct",
                 "split_low_pct", "split_high_pct", "cm_rejection_late", "settle_ppm", "mid_ghz"):
        print(f"{name} = {result[name]:.4f}")
    print(f"band = {result['band']}")
    if result["start_ns"] != START * 1e9:
        print(f"# every run timed from {result['start_ns']:g} ns, because a run had not settled "
              f"from {START * 1e9:g} ns")
    print(f"cpu_minutes = {spice.children_cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

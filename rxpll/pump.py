# =============================================================================
# pump.py: PFD, charge pump and loop filter figures
# =============================================================================

import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from rxpll import measure, mismatch, spice

BENCHES = spice.ROOT / "benches"
TRIM_CODES = (0, 16, 31)
MID_CODE = 16
PERIOD = 4e-9
FIRST_EDGE = 1.5e-9
EDGE = 30e-12
ENABLE_LEAD = 0.3e-9


class MeasurementError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def _series(time, *signals):
    return measure.signals(time, *signals, error=MeasurementError)


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses level in one direction, interpolated."""
    time, (signal,) = _series(time, signal)
    above = signal > level
    index = np.where(~above[:-1] & above[1:])[0] if rising else np.where(above[:-1] & ~above[1:])[0]
    step = signal[index + 1] - signal[index]
    return time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / step


def pulses(time, signal, level):
    """Start and width of every high pulse that begins and ends in the record."""
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    found = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            found.append((float(start), float(later[0] - start)))
    return found


def window_charge(time, current, start, stop):
    """Integral of the current from start to stop (trapezoidal, ends interpolated)."""
    time, (current,) = _series(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def cycle_table(time, up, dn, current_p, current_n, edges, level, period=PERIOD):
    """UP width, DN width and net differential charge for each reference edge.

    Each cycle runs from a quarter period before its edge to three quarters
    after it. The charge is the mean of the charge into ctrl_p and out of ctrl_n.
    """
    if not period > 0:
        raise MeasurementError(f"the cycle period {period!r} is not positive")
    time, (up, dn, current_p, current_n) = _series(time, up, dn, current_p, current_n)
    difference = (current_p - current_n) / 2
    up_pulses, dn_pulses = pulses(time, up, level), pulses(time, dn, level)
    rows = []
    for edge in edges:
        start, stop = edge - period / 4, edge + 3 * period / 4
        widths = []
        for found in (up_pulses, dn_pulses):
            inside = [width for begin, width in found if start <= begin < stop]
            if len(inside) != 1:
                raise MeasurementError(f"{len(inside)} pulses in the cycle at {edge:g} s, not one")
            widths.append(inside[0])
        rows.append((widths[0], widths[1], window_charge(time, difference, start, stop)))
    return rows


def zero_crossing(offsets, values):
    """Offset at which the values change sign, interpolated; the one nearest zero offset."""
    offsets, values = np.asarray(offsets, dtype=float), np.asarray(values, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or offsets.shape != values.shape:
        raise MeasurementError("zero crossing needs two or more offsets, each with one value")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(values))):
        raise MeasurementError("zero crossing got a non-finite value")
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("offsets must be strictly increasing")
    roots = [float(offset) for offset, value in zip(offsets, values) if value == 0]
    for index in range(offsets.size - 1):
        low, high = values[index], values[index + 1]
        if low * high < 0:
            roots.append(float(offsets[index] - low * (offsets[index + 1] - offsets[index]) / (high - low)))
    if not roots:
        raise MeasurementError("the net charge does not change sign over the offsets")
    return min(roots, key=abs)


def dead_zone(offsets, charges, static):
    """Largest distance from the static offset at which the charge is under half its gain.

    The gain is the secant between the outermost offsets. Zero means that every
    tested offset drew at least half the linear charge.
    """
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    if offsets.size < 3 or offsets.shape != charges.shape:
        raise MeasurementError("dead zone needs three or more offsets, each with one charge")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    gain = (charges[-1] - charges[0]) / (offsets[-1] - offsets[0])
    if not gain > 0:
        raise MeasurementError("the net charge does not rise with the offset")
    distance = offsets - static
    weak = np.abs(charges) < 0.5 * gain * np.abs(distance)
    wrong = charges * distance < 0
    dead = np.abs(distance)[weak | wrong]
    return float(dead.max()) if dead.size else 0.0


def mismatch_pct(current_up, current_dn):
    """Worst UP/DN difference as a percentage of their mean, point by point."""
    current_up, current_dn = np.asarray(current_up, dtype=float), np.asarray(current_dn, dtype=float)
    if current_up.size == 0 or current_up.shape != current_dn.shape:
        raise MeasurementError("UP and DN currents must have the same points")
    mean = (current_up + current_dn) / 2
    if not np.all(np.isfinite(mean)) or np.any(mean <= 0):
        raise MeasurementError("UP and DN currents must be positive")
    return float(np.max(np.abs(current_up - current_dn) / mean) * 100)


def switch_resistance(across, current, least_current=1e-6):
    """Largest voltage-over-current ratio where the current is large enough to judge."""
    across, current = np.asarray(across, dtype=float), np.asarray(current, dtype=float)
    if across.size == 0 or across.shape != current.shape:
        raise MeasurementError("switch voltages and currents must have the same points")
    used = np.abs(current) >= least_current
    if not np.any(used):
        raise MeasurementError("no point carries enough current to measure a switch")
    ratio = across[used] / current[used]
    if np.any(ratio <= 0):
        raise MeasurementError("a switch carries current against its voltage")
    return float(ratio.max())


# -----------------------------------------------------------------------------
# Pump bench
# -----------------------------------------------------------------------------
# Columns of pump_STATE_CODE.txt, after the sweep of the differential voltage.

PUMP_COLUMNS = ("ctrl_p", "ctrl_n", "vcm", "current", "ib_pump", "source_up", "sink_up", "source_dn", "sink_dn",
                "dummy")
PRESET_COLUMNS = ("ctrl_p", "ctrl_n", "vcm", "vtap_hi", "vtap_lo", "current")


def _table(path, names):
    columns = spice.read_table(path, len(names))
    return {"sweep": columns[0], **dict(zip(names, columns[1:]))}


def pump_figures(folder):
    """Figures of a finished pump bench, read from its folder."""
    folder = Path(folder)
    figures = {}
    least_source, cm_error, mismatch, residual, tracking = [], [], [], [], []
    for code in TRIM_CODES:
        up = _table(folder / f"pump_1_{code}.txt", PUMP_COLUMNS)
        dn = _table(folder / f"pump_2_{code}.txt", PUMP_COLUMNS)
        both = _table(folder / f"pump_3_{code}.txt", PUMP_COLUMNS)
        centre = int(np.argmin(np.abs(up["sweep"])))
        if abs(up["sweep"][centre]) > 1e-6:
            raise MeasurementError("the pump sweep does not pass through zero differential")
        current_up, current_dn = up["current"], -dn["current"]
        icp = (current_up[centre] + current_dn[centre]) / 2
        figures[f"icp_{code}_ua"] = icp * 1e6
        mismatch.append(mismatch_pct(current_up, current_dn))
        residual.append(float(np.max(np.abs(both["current"])) / icp * 100))
        for table in (up, dn, both):
            least_source.append(min(table[name].min() for name in ("source_up", "sink_up", "source_dn", "sink_dn")))
            cm_error.append(float(np.max(np.abs((table["ctrl_p"] + table["ctrl_n"]) / 2 - table["vcm"]))))
            tracking.append(float(np.abs(table["dummy"]).max()))
        if code == MID_CODE:
            figures["ib_pump_ua"] = up["ib_pump"][centre] * 1e6
            figures["up_dn_mismatch_pct"] = mismatch[-1]
            figures["up_dn_mismatch_zero_pct"] = abs(current_up[centre] - current_dn[centre]) / icp * 100
    figures["icp_mid_ua"] = figures[f"icp_{MID_CODE}_ua"]
    figures["icp_ratio"] = figures["icp_mid_ua"] / figures["ib_pump_ua"]
    figures["icp_low_rel"] = figures["icp_0_ua"] / figures["icp_mid_ua"]
    figures["icp_high_rel"] = figures["icp_31_ua"] / figures["icp_mid_ua"]
    figures["up_dn_mismatch_worst_pct"] = max(mismatch)
    figures["both_on_residual_pct"] = max(residual)
    figures["compliance_min_v"] = float(min(least_source))
    figures["cmfb_error_mv"] = max(cm_error) * 1e3
    figures["dummy_error_mv"] = max(tracking) * 1e3

    taps = {1: ("vcm", "vcm"), 2: ("vtap_lo", "vtap_hi"), 3: ("vtap_hi", "vtap_lo")}
    worst = 0.0
    for mode, (tap_p, tap_n) in taps.items():
        table = _table(folder / f"preset_{mode}.txt", PRESET_COLUMNS)
        worst = max(worst, switch_resistance(table[tap_p] - table["ctrl_p"], table["current"]),
                    switch_resistance(table["ctrl_n"] - table[tap_n], table["current"]))
    figures["preset_switch_kohm"] = worst / 1e3
    _, held = spice.read_table(folder / "preset_pump.txt", 1)
    figures["preset_pump_ua"] = float(np.abs(held).max()) * 1e6
    return figures


def run_pump(corner, folder):
    folder = Path(folder)
    spice.run(corner, (BENCHES / "pump.sp").read_text(), folder)
    return pump_figures(folder)


# -----------------------------------------------------------------------------
# PFD bench
# -----------------------------------------------------------------------------

PFD_COLUMNS = ("up", "dn", "current_p", "current_n", "supply", "ctrl_p", "ctrl_n", "vcm")


def pfd_schedule(body):
    """Offsets of the bench's cycles, in seconds, from its .param line."""
    found = dict(re.findall(r"\boffset(\d+)=(-?[0-9.]+)p\b", body))
    if not found:
        raise MeasurementError("the PFD bench names no offsets")
    return [float(found[str(index)]) * 1e-12 for index in range(len(found))]


def scheduled(body, offsets):
    """The bench with its first cycles at offsets (s); the cycles after them keep the bench's own."""
    own = pfd_schedule(body)
    if not 2 <= len(offsets) <= len(own):
        raise MeasurementError(f"{len(offsets)} offsets given for a bench of {len(own)} cycles")
    values = [float(value) for value in offsets] + own[len(offsets):]
    line = ".param " + " ".join(f"offset{index}={value * 1e12:g}p" for index, value in enumerate(values))
    body, count = re.subn(r"(?m)^\.param offset0=.*$", line, body)
    if count != 1:
        raise MeasurementError("the PFD bench has no line of offsets")
    return body


def paced(body, period, count, first=FIRST_EDGE):
    """The bench with count reference and feedback cycles period (s) apart from first (s), each source low
    for half a period, and the PFD enabled ENABLE_LEAD before the first edge."""
    if not 2 * EDGE < period <= PERIOD:
        raise MeasurementError(f"a cycle period of {period:g} s does not fit the bench's edges")
    if not ENABLE_LEAD < first <= FIRST_EDGE:
        raise MeasurementError(f"a first edge at {first:g} s leaves no time to enable the PFD")
    half = period / 2
    points = " ".join(f"{{{start:.6g}+offset{index}}} {{vdd}} {{{start:.6g}+offset{index}+{EDGE:.6g}}} 0 "
                      f"{{{start:.6g}+offset{index}+{half:.6g}}} 0 "
                      f"{{{start:.6g}+offset{index}+{half + EDGE:.6g}}} {{vdd}}"
                      for index, start in enumerate(first + index * period for index in range(count)))
    lines, found = [], set()
    for line in mismatch.statements(body):
        name = line.split(None, 1)[0].lower() if line.strip() else ""
        if name == "vref_src":
            line = f"vref_src ref_src 0 pulse({{vdd}} 0 {first:.6g} {EDGE:g} {EDGE:g} {half - EDGE:.6g} {period:.6g})"
        elif name == "vfb_src":
            line = f"vfb_src fb_src 0 pwl(0 {{vdd}} {points})"
        elif name == "ven_src":
            line, changed = re.subn(r"pulse\(\s*\{vdd\}\s+0\s+\S+", f"pulse({{vdd}} 0 {first - ENABLE_LEAD:.6g}", line)
            if changed != 1:
                raise MeasurementError("the PFD bench's enable is not a pulse from vdd")
        if name in ("vref_src", "vfb_src", "ven_src"):
            found.add(name)
        lines.append(line)
    if found != {"vref_src", "vfb_src", "ven_src"}:
        raise MeasurementError("the PFD bench lacks a reference, feedback or enable source to pace")
    return "\n".join(lines)


def pfd_cycles(corner, folder, tune=0.0, cycles=None, step=None, offsets=None, transform=None, period=PERIOD,
               reset=True, first=FIRST_EDGE):
    """Offsets, UP widths, DN widths, charges and supply current of a PFD bench run.

    cycles stops the run after that many of the schedule's cycles, and step
    sets the transient's step cap in seconds; by default the whole schedule
    runs at the bench's own step.  offsets, if given, replace the schedule's
    first cycles, and the run stops after them.  The first cycle brings the
    PFD out of reset and is left out of the figures unless reset is False.
    period, if shorter than the bench's, brings the cycles closer together,
    and first moves the first edge earlier.
    transform rewrites each deck (the mismatch draws).
    """
    body = (BENCHES / "pfd.sp").read_text()
    body, count = re.subn(r"(?m)^\.param tune=\S+", f".param tune={tune:g}", body)
    if count != 1:
        raise MeasurementError("the PFD bench has no tune parameter")
    if offsets is not None:
        body = scheduled(body, offsets)
        cycles = len(offsets)
    offsets = pfd_schedule(body)[:cycles]
    if period != PERIOD or first != FIRST_EDGE:
        body = paced(body, period, len(pfd_schedule(body)), first)
    # in whole femtoseconds, as the record's last time point reads back
    stop = round(first + len(offsets) * period, 15)
    if cycles is not None or step is not None:
        cap = "" if step is None else f" 0 {step:g}"
        body, count = re.subn(r"(?m)^tran\s+(\S+)\s+\S+\s*$", rf"tran \g<1> {stop:g}{cap}", body)
        if count != 1:
            raise MeasurementError("the PFD bench has no tran line")
    folder = Path(folder)
    drawn = {} if transform is None else {"transform": transform}
    try:
        spice.run(corner, body, folder, stop=stop, **drawn)
    except spice.SimulationError as error:
        # At ss and -40 C the operating point can end in NaN for some filter
        # starts, whatever the guess: nodesets from a settled run failed too.
        # Hold every node at the state a supply ramp settles to, and run again.
        if not OPERATING_POINT.search(str(error)):
            raise
        levels = settled_levels(corner, body, folder / "start", **drawn)
        spice.run(corner, held_at(body, levels), folder, stop=stop, **drawn)
    time, *columns = spice.read_table(folder / "pfd.txt", len(PFD_COLUMNS))

    kept = spice.new_times(time)
    time, columns = time[kept], [column[kept] for column in columns]
    wave = dict(zip(PFD_COLUMNS, columns))
    edges = [first + index * period for index in range(len(offsets))]
    rows = cycle_table(time, wave["up"], wave["dn"], wave["current_p"], wave["current_n"], edges, corner.vdd / 2,
                       period)
    measured = slice(1 if reset else 0, None)
    begin = edges[measured][0] - period / 4
    supply = -window_charge(time, wave["supply"], begin, stop) / (stop - begin)
    return np.array(offsets[measured]), np.array(rows[measured]), supply


# -----------------------------------------------------------------------------
# Settled start
# -----------------------------------------------------------------------------
# The start deck is the PFD bench with every source ramped from zero to its
# level at time zero, so the PFD stays in reset while the bias starts up.

OPERATING_POINT = re.compile(r"Transient op failed|operating point could not")
START_RAMP = "10n"
START_CONTROL = """.control
tran 10p 100n 99n 10p uic
set filetype=ascii
write start.raw
.endc"""


def _sources(body):
    """Name, nodes and waveform of every independent voltage source."""
    found = []
    for line in mismatch.statements(body):
        words = line.split(None, 3)
        if line[:1] in "vV" and len(words) == 4:
            found.append((words[0], words[1:3], words[3].strip()))
    return found


def start_level(waveform):
    """A source's level at time zero, from a DC value, a pulse or a PWL that starts at zero time."""
    match = (re.fullmatch(r"(\{[^}]*\}|[-+0-9.e]+)", waveform)
             or re.match(r"pulse\(\s*(\{[^}]*\}|[-+0-9.e]+)\s", waveform, re.I)
             or re.match(r"pwl\(\s*0\s+(\{[^}]*\}|[-+0-9.e]+)\s", waveform, re.I))
    if not match:
        raise MeasurementError(f"the start cannot hold the source {waveform[:40]}")
    return match.group(1)


def start_body(body):
    """The bench with its sources ramped to their time-zero levels and a settling run in place of its own."""
    if body.count(".control") != 1:
        raise MeasurementError("the PFD bench needs one control block")
    lines = []
    for line in mismatch.statements(body):
        words = line.split(None, 3)
        if line[:1] in "vV" and len(words) == 4 and start_level(words[3].strip()) != "0":
            line = f"{words[0]} {words[1]} {words[2]} pwl(0 0 {START_RAMP} {start_level(words[3].strip())})"
        lines.append(line)
    return re.sub(r"(?s)\.control.*?\.endc", START_CONTROL, "\n".join(lines))


def final_levels(path):
    """Node voltages at the last point of an ASCII raw file, by node name."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    head, _, values = path.read_text().partition("Values:")
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", head)
    count = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not (names and count and points and int(count.group(1)) == len(names)):
        raise MeasurementError(f"{path.name} has no readable variable list")
    numbers = values.split()
    if len(numbers) != int(points.group(1)) * (len(names) + 1):
        raise MeasurementError(f"{path.name} holds {len(numbers)} values, not {int(points.group(1))} points")
    try:
        last = [float(value) for value in numbers[-len(names):]]
    except ValueError as error:
        raise MeasurementError(f"{path.name} holds a value that is not a number") from error
    return {name[2:-1]: value for name, value in zip(names, last)
            if name.startswith("v(") and "#" not in name and np.isfinite(value)}


def settled_levels(corner, body, folder, transform=None):
    """Node voltages of the bench settled from a supply ramp."""
    drawn = {} if transform is None else {"transform": transform}
    spice.run(corner, start_body(body), folder, **drawn)
    return final_levels(Path(folder) / "start.raw")


def held_at(body, levels, card=".ic"):
    """The bench with card (.ic, or .nodeset for a DC bench) on every node that neither a source nor its own card sets."""
    own = set(re.findall(r"v\(([^)]+)\)", " ".join(line for line in mismatch.statements(body) if line.startswith(card))))
    driven = {node for _, nodes, _ in _sources(body) for node in nodes}
    held = [f"{card} v({node})={value:.9g}" for node, value in sorted(levels.items())
            if node not in own | driven | {"0"}]
    if not held:
        raise MeasurementError("the settled start holds no node")
    return body.replace(".control", "\n".join(held) + "\n\n.control", 1)


def static_offset(corner, folder, tune=0.0):
    """Static phase offset of PFD and pump in seconds, positive when fb must lag ref.

    It is the ref-to-fb offset at which the net charge into the differential
    filter over one reference cycle is zero, with the filter at tune volts.
    """
    offsets, rows, _ = pfd_cycles(corner, folder, tune)
    return zero_crossing(offsets, rows[:, 2])


def pfd_figures(offsets, rows, supply, vdd):
    up, dn, charge = rows[:, 0], rows[:, 1], rows[:, 2]
    zero = np.where(offsets == 0)[0]
    if zero.size != 1:
        raise MeasurementError("the PFD bench needs exactly one cycle at zero offset")
    static = zero_crossing(offsets, charge)
    near = np.abs(offsets) <= 30e-12
    width_gain = np.polyfit(offsets[near], (up - dn)[near], 1)[0]
    charge_gain = np.polyfit(offsets[near], charge[near], 1)[0]
    return {
        "reset_pulse_ps": (up[zero[0]] + dn[zero[0]]) / 2 * 1e12,
        "static_offset_ps": static * 1e12,
        "dead_zone_ps": dead_zone(offsets, charge, static) * 1e12,
        "width_gain": width_gain,
        "charge_gain_ua": charge_gain * 1e6,
        "pfd_pump_power_uw": supply * vdd * 1e6,
    }


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="PFD, pump and filter benches at one corner")
    parser.add_argument("--corner", help="locked corner when signoff names none")
    parser.add_argument("--folder", help="run folder (a new temporary one by default)")
    parser.add_argument("--tune", type=float, default=0.0, help="differential control voltage of the PFD bench")
    args = parser.parse_args(argv)
    folder = Path(args.folder or tempfile.mkdtemp(prefix="rxpll_pump_"))
    try:
        corner = spice.corner(args.corner)
        figures = run_pump(corner, folder / "pump")
        offsets, rows, supply = pfd_cycles(corner, folder / "pfd", args.tune)
        figures.update(pfd_figures(offsets, rows, supply, corner.vdd))
    except (spice.SimulationError, MeasurementError) as error:
        print(f"pump benches failed: {error}", file=sys.stderr)
        return 1
    print(f"# corner {corner.name}")
    for offset, (up, dn, charge) in zip(offsets, rows):
        print(f"# offset {offset * 1e12:7.1f} ps   up {up * 1e12:7.2f} ps   dn {dn * 1e12:7.2f} ps   "
              f"charge {charge * 1e15:8.4f} fC")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {spice.children_cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# =============================================================================
# test_pump.py: PFD and pump measurements on known signals
# =============================================================================

import re

import numpy as np
import pytest

from rxpll import pump, spice
from rxpll.pump import MeasurementError

PS = 1e-12
FC = 1e-15


def square(time, starts, widths, high=0.7, edge=10 * PS):
    """Trapezoidal pulses whose crossings at high/2 are exactly at start and start + width."""
    signal = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((time - start - width) / edge + 0.5, 0, 1)
        signal += high * (rise - fall)
    return signal


# -----------------------------------------------------------------------------
# Edges, pulses and charge
# -----------------------------------------------------------------------------

def test_crossings_rising_and_falling_are_told_apart():
    time = np.linspace(0, 4e-9, 4001)
    signal = square(time, [1e-9], [0.5e-9])
    assert pump.crossings(time, signal, 0.35, rising=True) == pytest.approx([1e-9], abs=0.01 * PS)
    assert pump.crossings(time, signal, 0.35, rising=False) == pytest.approx([1.5e-9], abs=0.01 * PS)


def test_pulse_widths_known():
    time = np.linspace(0, 10e-9, 20001)
    signal = square(time, [1e-9, 5e-9], [60 * PS, 125 * PS])
    found = pump.pulses(time, signal, 0.35)
    assert [start for start, _ in found] == pytest.approx([1e-9, 5e-9], abs=0.01 * PS)
    assert [width for _, width in found] == pytest.approx([60 * PS, 125 * PS], abs=0.01 * PS)


def test_pulse_cut_by_the_record_is_dropped():
    time = np.linspace(0, 2e-9, 2001)
    signal = square(time, [1.9e-9], [0.5e-9])
    assert pump.pulses(time, signal, 0.35) == []


def test_window_charge_known():
    time = np.linspace(0, 4e-9, 401)
    current = np.full_like(time, 10e-6)
    assert pump.window_charge(time, current, 1e-9, 3e-9) == pytest.approx(20 * FC, rel=1e-9)
    ramp = 1e-6 * time / 1e-9
    assert pump.window_charge(time, ramp, 0.0, 2e-9) == pytest.approx(2 * FC, rel=1e-9)


def test_window_outside_record_fails():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(MeasurementError):
        pump.window_charge(time, np.zeros_like(time), 3e-9, 5e-9)


@pytest.mark.parametrize("time, signal", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_garbled_waveform_fails(time, signal):
    with pytest.raises(MeasurementError):
        pump.crossings(time, signal, 0.5)


# -----------------------------------------------------------------------------
# Cycles
# -----------------------------------------------------------------------------

def synthetic_cycles(offsets, reset=60 * PS, current=40e-6, period=pump.PERIOD, first=pump.FIRST_EDGE):
    """UP and DN pulses and pump currents of an ideal tri-state PFD and pump."""
    time = np.linspace(0, first + len(offsets) * period, 400001)
    edges = [first + index * period for index in range(len(offsets))]
    up_starts, up_widths, dn_starts, dn_widths = [], [], [], []
    for edge, offset in zip(edges, offsets):
        fb = edge + offset
        stop = max(edge, fb) + reset
        up_starts.append(edge)
        up_widths.append(stop - edge)
        dn_starts.append(fb)
        dn_widths.append(stop - fb)
    up = square(time, up_starts, up_widths, edge=1 * PS)
    dn = square(time, dn_starts, dn_widths, edge=1 * PS)
    current_p = current * (up - dn) / 0.7
    current_n = -current_p
    return time, up, dn, current_p, current_n, edges


def test_cycle_table_widths_and_charge():
    offsets = [0.0, -30 * PS, 20 * PS]
    time, up, dn, current_p, current_n, edges = synthetic_cycles(offsets)
    rows = pump.cycle_table(time, up, dn, current_p, current_n, edges, 0.35)
    assert [row[0] for row in rows] == pytest.approx([60 * PS, 60 * PS, 80 * PS], abs=0.05 * PS)
    assert [row[1] for row in rows] == pytest.approx([60 * PS, 90 * PS, 60 * PS], abs=0.05 * PS)
    # fb late gives positive charge, 40 uA x offset
    assert [row[2] for row in rows] == pytest.approx([0.0, -1.2 * FC, 0.8 * FC], abs=0.005 * FC)


def test_cycle_table_at_a_short_period():
    offsets = [0.0, -12 * PS, 25 * PS]
    time, up, dn, current_p, current_n, edges = synthetic_cycles(offsets, period=0.75e-9, first=0.5e-9)
    rows = pump.cycle_table(time, up, dn, current_p, current_n, edges, 0.35, period=0.75e-9)
    assert [row[2] for row in rows] == pytest.approx([0.0, -0.48 * FC, 1.0 * FC], abs=0.005 * FC)
    # at the bench's own period the windows take in the next cycle's pulses
    with pytest.raises(MeasurementError):
        pump.cycle_table(time, up, dn, current_p, current_n, edges, 0.35)
    with pytest.raises(MeasurementError):
        pump.cycle_table(time, up, dn, current_p, current_n, edges, 0.35, period=0.0)


def test_cycle_without_a_pulse_fails():
    time, up, dn, current_p, current_n, edges = synthetic_cycles([0.0, 10 * PS])
    up[time > edges[1] - pump.PERIOD / 4] = 0.0
    with pytest.raises(MeasurementError):
        pump.cycle_table(time, up, dn, current_p, current_n, edges, 0.35)


# -----------------------------------------------------------------------------
# Static offset and dead zone
# -----------------------------------------------------------------------------

def test_zero_crossing_sign_fb_must_lag():
    offsets = np.array([-30, -10, -3, 0, 3, 10, 30]) * PS
    charges = 40e-6 * (offsets - 4 * PS)
    assert pump.zero_crossing(offsets, charges) == pytest.approx(4 * PS, abs=1e-3 * PS)


def test_zero_crossing_sign_fb_must_lead():
    offsets = np.array([-30, -10, -3, 0, 3, 10, 30]) * PS
    charges = 40e-6 * (offsets + 2.5 * PS)
    assert pump.zero_crossing(offsets, charges) == pytest.approx(-2.5 * PS, abs=1e-3 * PS)


def test_zero_crossing_takes_root_nearest_zero():
    offsets = np.array([-30, -10, 0, 10, 30]) * PS
    charges = np.array([1.0, -1.0, -1.0, 1.0, 2.0]) * FC
    assert pump.zero_crossing(offsets, charges) == pytest.approx(5 * PS)
    assert pump.zero_crossing(offsets, -charges) == pytest.approx(5 * PS)


@pytest.mark.parametrize("offsets, charges", [
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]),
    ([0.0, 1.0], [1.0]),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [-1.0, np.nan, 1.0]),
    ([], []),
])
def test_zero_crossing_garbled_fails(offsets, charges):
    with pytest.raises(MeasurementError):
        pump.zero_crossing(offsets, charges)


def test_dead_zone_none_for_linear_charge():
    offsets = np.array([-100, -30, -10, -3, 0, 3, 10, 30, 100]) * PS
    charges = 40e-6 * offsets
    assert pump.dead_zone(offsets, charges, 0.0) == 0.0


def test_dead_zone_found():
    offsets = np.array([-100, -30, -10, -3, 0, 3, 10, 30, 100]) * PS
    charges = 40e-6 * np.sign(offsets) * np.clip(np.abs(offsets) - 8 * PS, 0, None)
    assert pump.dead_zone(offsets, charges, 0.0) == pytest.approx(10 * PS)
    shuffled = np.array([4, 0, 8, 2, 6, 1, 3, 7, 5])
    assert pump.dead_zone(offsets[shuffled], charges[shuffled], 0.0) == pytest.approx(10 * PS)


def test_dead_zone_falling_charge_fails():
    offsets = np.array([-10, 0, 10]) * PS
    with pytest.raises(MeasurementError):
        pump.dead_zone(offsets, -40e-6 * offsets, 0.0)


# -----------------------------------------------------------------------------
# Currents and switches
# -----------------------------------------------------------------------------

def test_mismatch_worst_point_either_order():
    up = np.array([50e-6, 50e-6, 50e-6])
    dn = np.array([50e-6, 45e-6, 52e-6])
    assert pump.mismatch_pct(up, dn) == pytest.approx(5 / 47.5 * 100)
    assert pump.mismatch_pct(dn, up) == pytest.approx(5 / 47.5 * 100)


@pytest.mark.parametrize("up, dn", [([50e-6], [-50e-6]), ([50e-6, 1e-6], [50e-6]), ([], [])])
def test_mismatch_garbled_fails(up, dn):
    with pytest.raises(MeasurementError):
        pump.mismatch_pct(up, dn)


def test_switch_resistance_worst_either_order():
    current = np.array([10e-6, 20e-6, 0.1e-6, -10e-6])
    across = current * np.array([4e3, 6e3, 1e6, 3e3])
    assert pump.switch_resistance(across, current) == pytest.approx(6e3)
    assert pump.switch_resistance(across[::-1], current[::-1]) == pytest.approx(6e3)


def test_switch_resistance_garbled_fails():
    with pytest.raises(MeasurementError):
        pump.switch_resistance([1e-3, 2e-3], [1e-9, 2e-9])
    with pytest.raises(MeasurementError):
        pump.switch_resistance([-0.05], [10e-6])


# -----------------------------------------------------------------------------
# Bench files
# -----------------------------------------------------------------------------

def write_table(path, sweep, columns):
    data = np.column_stack([value for column in columns for value in (sweep, column)])
    np.savetxt(path, data)


def pump_folder(folder, least=(0.2, 0.2), common=None):
    sweep = np.linspace(-0.2, 0.2, 21)
    vcm = np.full_like(sweep, 0.35)
    for code in pump.TRIM_CODES:
        icp = (16 + code) * 1.4e-6 * 1.1
        for state, sign in ((1, 1.0), (2, -1.0), (3, 0.0)):
            current = np.full_like(sweep, sign * icp) if state != 3 else np.full_like(sweep, 0.01 * icp)
            if state == 2:
                current = current * (1 + 0.1 * sweep)
            shift = (common or {}).get((state, code), -0.002)
            ctrl_p, ctrl_n = 0.35 + sweep / 2 + shift, 0.35 - sweep / 2 + shift
            sources = [np.full_like(sweep, 0.3) for _ in range(4)]
            if code == 31 and state == 1:
                sources[1] = np.full_like(sweep, least[0])
            if code == 0 and state == 2:
                sources[2] = np.full_like(sweep, least[1])
            dummy = np.full_like(sweep, {(16, 1): 0.004, (0, 2): -0.006}.get((code, state), 0.001))
            columns = [ctrl_p, ctrl_n, vcm, current, np.full_like(sweep, 10e-6), *sources, dummy]
            write_table(folder / f"pump_{state}_{code}.txt", sweep, columns)
    taps = {1: (0.35, 0.35), 2: (0.30, 0.40), 3: (0.40, 0.30)}
    for mode, (tap_p, tap_n) in taps.items():
        current = (tap_p - tap_n - sweep) / 8e3
        resistance = 3e3 if mode != 3 else 5e3
        ctrl_p = tap_p - current * resistance
        ctrl_n = tap_n + current * (8e3 - resistance)
        columns = [ctrl_p, ctrl_n, vcm, np.full_like(sweep, 0.4), np.full_like(sweep, 0.3), current]
        write_table(folder / f"preset_{mode}.txt", sweep, columns)
    write_table(folder / "preset_pump.txt", np.array([0.0, 0.001]), [np.array([2e-9, -3e-9])])


def test_pump_figures_known(tmp_path):
    pump_folder(tmp_path, least=(0.12, 0.15))
    figures = pump.pump_figures(tmp_path)
    assert figures["icp_mid_ua"] == pytest.approx(32 * 1.4 * 1.1, rel=1e-6)
    assert figures["icp_ratio"] == pytest.approx(32 * 1.4 * 1.1 / 10, rel=1e-6)
    assert figures["icp_low_rel"] == pytest.approx(16 / 32, rel=1e-6)
    assert figures["icp_high_rel"] == pytest.approx(47 / 32, rel=1e-6)
    assert figures["up_dn_mismatch_pct"] == pytest.approx(0.02 / 0.99 * 100, rel=1e-6)
    assert figures["both_on_residual_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["compliance_min_v"] == pytest.approx(0.12)
    assert figures["cmfb_error_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["preset_switch_kohm"] == pytest.approx(5.0, rel=1e-6)
    assert figures["dummy_error_mv"] == pytest.approx(6.0, rel=1e-6)
    assert figures["preset_pump_ua"] == pytest.approx(0.003, rel=1e-6)


def test_pump_figures_least_source_either_order(tmp_path):
    pump_folder(tmp_path, least=(0.15, 0.12))
    assert pump.pump_figures(tmp_path)["compliance_min_v"] == pytest.approx(0.12)


def test_cmfb_error_worst_of_either_sign_and_order(tmp_path):
    for first, second in ((-0.03, 0.02), (0.02, -0.03)):
        pump_folder(tmp_path, common={(1, 0): first, (3, 31): second})
        assert pump.pump_figures(tmp_path)["cmfb_error_mv"] == pytest.approx(30.0, rel=1e-6)


def test_pump_figures_missing_file_fails(tmp_path):
    pump_folder(tmp_path)
    (tmp_path / "pump_2_16.txt").unlink()
    with pytest.raises(spice.SimulationError):
        pump.pump_figures(tmp_path)


def test_pump_figures_garbled_file_fails(tmp_path):
    pump_folder(tmp_path)
    (tmp_path / "preset_2.txt").write_text("0.1 0.2 0.3\n0.2 0.3 0.4\n")
    with pytest.raises(spice.SimulationError):
        pump.pump_figures(tmp_path)


def test_pfd_schedule_read_and_missing():
    body = ".param tune=0\n.param offset0=0p offset1=-100p offset2=3p\n"
    assert pump.pfd_schedule(body) == pytest.approx([0.0, -100 * PS, 3 * PS])
    with pytest.raises(MeasurementError):
        pump.pfd_schedule(".param tune=0\n")


def test_pfd_figures_known():
    offsets = np.array([-100, -30, -10, -3, 0, 3, 10, 30, 100]) * PS
    reset = 60 * PS
    up = reset + np.clip(offsets, 0, None)
    dn = reset + np.clip(-offsets, 0, None)
    charge = 40e-6 * (offsets + 2 * PS)
    figures = pump.pfd_figures(offsets, np.column_stack([up, dn, charge]), 100e-6, 0.7)
    assert figures["reset_pulse_ps"] == pytest.approx(60)
    assert figures["static_offset_ps"] == pytest.approx(-2)
    assert figures["width_gain"] == pytest.approx(1)
    assert figures["charge_gain_ua"] == pytest.approx(40)
    assert figures["pfd_pump_power_uw"] == pytest.approx(70)
    assert figures["dead_zone_ps"] == 0.0


def test_pfd_power_is_positive_for_current_drawn_from_the_supply(monkeypatch, tmp_path):
    body = (pump.BENCHES / "pfd.sp").read_text()
    offsets = pump.pfd_schedule(body)
    time, up, dn, current_p, current_n, _ = synthetic_cycles(offsets)
    # ngspice gives a source that delivers current a negative branch current
    supply = np.full_like(time, -100e-6)
    columns = [up, dn, current_p, current_n, supply, np.full_like(time, 0.35), np.full_like(time, 0.35),
               np.full_like(time, 0.35)]

    def run(corner, text, folder, params=None, stop=None, timeout=3600):
        write_table(folder / "pfd.txt", time, columns)
        return {}

    monkeypatch.setattr(spice, "run", run)
    corner = type("Corner", (), {"vdd": 0.7})()
    measured, rows, drawn = pump.pfd_cycles(corner, tmp_path)
    figures = pump.pfd_figures(measured, rows, drawn, corner.vdd)
    assert figures["pfd_pump_power_uw"] == pytest.approx(70.0, rel=1e-3)


def test_paced_bench_moves_every_edge():
    body = pump.scheduled((pump.BENCHES / "pfd.sp").read_text(), [0.0, -20 * PS, 2 * PS])
    paced = pump.paced(body, 0.75e-9, 3, first=0.5e-9)
    sources = {line.split()[0]: line for line in paced.split("\n") if line[:1] == "v"}
    assert re.search(r"pulse\(\{vdd\} 0 5e-10 3e-11 3e-11 3.45e-10 7.5e-10\)", sources["vref_src"])
    assert "pulse({vdd} 0 2e-10 30p" in sources["ven_src"]
    starts = [float(value) for value in re.findall(r"\{([0-9.e+-]+)\+offset\d\}", sources["vfb_src"])]
    assert starts == pytest.approx([0.5e-9, 1.25e-9, 2.0e-9])
    assert re.findall(r"\{[0-9.e+-]+\+offset(\d)\+3.75e-10\} 0", sources["vfb_src"]) == ["0", "1", "2"]
    assert pump.pfd_schedule(paced) == pump.pfd_schedule(body)


@pytest.mark.parametrize("period, first", [(50 * PS, 1.5e-9), (5e-9, 1.5e-9), (1e-9, 0.2e-9), (1e-9, 2e-9)])
def test_paced_bench_out_of_range_fails(period, first):
    with pytest.raises(MeasurementError):
        pump.paced((pump.BENCHES / "pfd.sp").read_text(), period, 3, first)


def test_paced_bench_without_its_sources_fails():
    body = "\n".join(line for line in (pump.BENCHES / "pfd.sp").read_text().split("\n")
                     if not line.startswith("ven_src"))
    with pytest.raises(MeasurementError):
        pump.paced(body, 1e-9, 3)


@pytest.mark.parametrize("reset", [True, False])
def test_pfd_cycles_at_a_short_period(monkeypatch, tmp_path, reset):
    bodies = []

    def run(corner, text, folder, params=None, stop=None, timeout=3600):
        bodies.append(text)
        offsets = pump.pfd_schedule(text)[:3]
        time, up, dn, current_p, current_n, _ = synthetic_cycles(offsets, period=0.75e-9, first=0.5e-9)
        level = np.full_like(time, 0.35)
        write_table(folder / "pfd.txt", time, [up, dn, current_p, current_n, np.full_like(time, -1e-4), level,
                                               level, level])
        return {}

    monkeypatch.setattr(spice, "run", run)
    corner = type("Corner", (), {"vdd": 0.7})()
    offsets, rows, _ = pump.pfd_cycles(corner, tmp_path, offsets=[-5 * PS, 10 * PS, 30 * PS], step=2 * PS,
                                       period=0.75e-9, reset=reset, first=0.5e-9)
    kept = [10 * PS, 30 * PS] if reset else [-5 * PS, 10 * PS, 30 * PS]
    assert offsets == pytest.approx(kept)
    assert rows[:, 2] == pytest.approx(40e-6 * np.array(kept), abs=0.005 * FC)
    assert re.search(r"(?m)^tran 1p 2.75e-09 0 2e-12$", bodies[0])


# -----------------------------------------------------------------------------
# Settled start
# -----------------------------------------------------------------------------

def write_raw(path, names, points):
    lines = ["Title: start", "Plotname: Transient Analysis", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("waveform, level", [
    ("{vdd}", "{vdd}"),
    ("0", "0"),
    ("pulse({vdd} 0 1.5n 30p 30p 1.97n 4n)", "{vdd}"),
    ("pulse(0.2 0.7 1n 30p 30p 1n 2n)", "0.2"),
    ("pwl( 0 {vdd} {1.5e-9+offset0} {vdd} {1.53e-9+offset0} 0)", "{vdd}"),
])
def test_start_level_known(waveform, level):
    assert pump.start_level(waveform) == level


@pytest.mark.parametrize("waveform", ["sin(0.35 0.1 1g)", "pwl(1n 0.7 2n 0)", "pulse(", ""])
def test_start_level_unknown_fails(waveform):
    with pytest.raises(MeasurementError):
        pump.start_level(waveform)


def test_start_body_ramps_every_source_but_the_meters():
    body = (pump.BENCHES / "pfd.sp").read_text()
    start = pump.start_body(body)
    sources = {name: waveform for name, _, waveform in pump._sources(start)}
    for name in ("vdd", "vdd_core", "vref_src", "vfb_src", "ven_src"):
        assert sources[name] == "pwl(0 0 10n {vdd})"
    assert sources["vmeter_p"] == sources["vmeter_n"] == "0"
    assert "tran 10p 100n 99n 10p uic" in start
    assert "\ntran 1p" not in start
    assert ".ic v(ctrl_p)={vdd/2+tune/2}" in start


def test_final_levels_last_point_by_node(tmp_path):
    names = ["time", "v(ctrl_p)", "v(xbias.pgate)", "i(vdd)", "v(n.xbias.nn_wide#di)"]
    write_raw(tmp_path / "start.raw", names, [[0.0, 0.1, 0.2, -1e-6, 0.0], [1e-9, 0.35, 0.38, -2e-6, 0.1]])
    assert pump.final_levels(tmp_path / "start.raw") == {"ctrl_p": 0.35, "xbias.pgate": 0.38}


def test_final_levels_missing_or_garbled_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        pump.final_levels(tmp_path / "start.raw")
    write_raw(tmp_path / "start.raw", ["time", "v(a)"], [[0.0, 0.1], [1e-9, 0.2]])
    (tmp_path / "start.raw").write_text((tmp_path / "start.raw").read_text().rsplit("\n", 2)[0] + "\n")
    with pytest.raises(MeasurementError):
        pump.final_levels(tmp_path / "start.raw")


def test_held_at_skips_driven_and_own_nodes():
    body = "deck\nvdd vdd 0 {vdd}\nvmeter pump_p ctrl_p 0\n.ic v(ctrl_p)=0.35\n+ v(zero_p)=0.35\n.control\ntran 1p 1n\n.endc\n"
    levels = {"vdd": 0.7, "pump_p": 0.35, "ctrl_p": 0.36, "zero_p": 0.36, "xbias.pgate": 0.382, "ref": 0.0}
    held = pump.held_at(body, levels)
    added = held.replace(body.split(".control")[0], "").split(".control")[0]
    assert re.findall(r"(?m)^\.ic v\((\S+)\)=(\S+)$", added) == [("ref", "0"), ("xbias.pgate", "0.382")]
    with pytest.raises(MeasurementError):
        pump.held_at(body, {"vdd": 0.7})


def test_held_at_gives_nodesets_for_a_dc_bench():
    body = "deck\nvdd vdd 0 {vdd}\n.nodeset v(ctrl_p)=0.35\n.control\ndc vdiff 0 0.001 0.001\n.endc\n"
    held = pump.held_at(body, {"vdd": 0.7, "ctrl_p": 0.36, "xbias.pgate": 0.382}, ".nodeset")
    added = held.replace(body.split(".control")[0], "").split(".control")[0]
    assert re.findall(r"(?m)^\.nodeset v\((\S+)\)=(\S+)$", added) == [("xbias.pgate", "0.382")]
    assert ".ic" not in held


def fake_pfd_runs(monkeypatch, first_error):
    bodies = []

    def run(corner, body, folder, params=None, stop=None, timeout=3600):
        bodies.append(body)
        folder.mkdir(parents=True, exist_ok=True)
        if len(bodies) == 1:
            raise spice.SimulationError(f"{folder}: ngspice failed: {first_error}")
        if "write start.raw" in body:
            write_raw(folder / "start.raw", ["time", "v(xbias.pgate)"], [[0.0, 0.0], [1e-7, 0.38]])
            return {}
        offsets = pump.pfd_schedule(body)
        time, up, dn, current_p, current_n, _ = synthetic_cycles(offsets)
        level = np.full_like(time, 0.35)
        write_table(folder / "pfd.txt", time, [up, dn, current_p, current_n, np.full_like(time, -1e-4), level,
                                               level, level])
        return {}

    monkeypatch.setattr(spice, "run", run)
    return bodies


def test_pfd_bench_starts_settled_after_an_operating_point_failure(monkeypatch, tmp_path):
    bodies = fake_pfd_runs(monkeypatch, "Error: Transient op failed, timestep too small")
    corner = type("Corner", (), {"vdd": 0.7})()
    offsets, rows, _ = pump.pfd_cycles(corner, tmp_path)
    assert len(bodies) == 3 and "uic" in bodies[1]
    assert ".ic v(xbias.pgate)=0.38" in bodies[2] and ".ic v(xbias.pgate)" not in bodies[0]
    assert len(rows) == len(offsets) == 9


def test_pfd_bench_other_failure_is_not_retried(monkeypatch, tmp_path):
    bodies = fake_pfd_runs(monkeypatch, "Error: no such vector v(up)")
    corner = type("Corner", (), {"vdd": 0.7})()
    with pytest.raises(spice.SimulationError):
        pump.pfd_cycles(corner, tmp_path)
    assert len(bodies) == 1

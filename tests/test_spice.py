# =============================================================================
# test_spice.py: corners and crossings outside signoff
# =============================================================================

import pytest

from rxpll import spice


@pytest.fixture(autouse=True)
def outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("PDK_ROOT", "/pdk")


def test_crossing_takes_its_own_process_supply_and_passives():
    corner = spice.corner("fast_slow_passives")
    assert (corner.process, corner.vdd, corner.temp) == ("ff", 0.735, -40)
    assert corner.params == {"res_scale": 1.15, "cap_scale": 1.15}
    header = corner.header_text()
    assert "7nm_FF.pm" in header and ".temp -40" in header and ".param res_scale=1.15" in header


def test_slow_crossings_differ_in_passives_only():
    cold, passives = spice.corner("slow_cold"), spice.corner("slow_fast_passives")
    assert cold.process == passives.process == "ss"
    assert (cold.temp, cold.params["cap_scale"]) == (-40, 1.15)
    assert (passives.temp, passives.params["cap_scale"]) == (125, 0.85)


def test_locked_corner_is_unchanged():
    corner = spice.corner("ss")
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 0.665, 125)
    assert corner.params == {"res_scale": 1.15, "cap_scale": 1.15}


def test_no_name_is_typical():
    assert spice.corner().name == "tt"


@pytest.mark.parametrize("name", ["nokit", "slow", "SS"])
def test_unknown_name_fails(name):
    with pytest.raises(spice.SimulationError):
        spice.corner(name)


# -----------------------------------------------------------------------------
# Time points and CPU time
# -----------------------------------------------------------------------------

def test_new_times_drop_a_repeated_point_only():
    import numpy as np
    mask = spice.new_times(np.array([0.0, 1e-12, 1e-12, 2e-12, 3e-12, 3e-12]))
    assert mask.tolist() == [True, True, False, True, True, False]


def test_cpu_seconds_count_finished_children():
    import subprocess
    import sys
    before_children, before_all = spice.children_cpu_seconds(), spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    spent = spice.children_cpu_seconds() - before_children
    assert spent > 0.05
    assert spice.cpu_seconds() - before_all >= spent


# -----------------------------------------------------------------------------
# Binary raw files
# -----------------------------------------------------------------------------

def raw_file(path, names, rows):
    """An ngspice binary raw file of a transient with one row of values a time point."""
    import numpy as np
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype=np.float64).tobytes())


def test_read_state_takes_the_last_point(tmp_path):
    raw_file(tmp_path / "state.raw", ["time", "v(p0)", "v(p4)"], [[0, 0.1, 0.2], [1e-12, 0.3, 0.4]])
    assert spice.read_state(tmp_path / "state.raw") == {"v(p0)": 0.3, "v(p4)": 0.4}


def test_read_state_refuses_a_short_file(tmp_path):
    raw_file(tmp_path / "state.raw", ["time", "v(p0)", "v(p4)"], [[0, 0.1, 0.2], [1e-12, 0.3, 0.4]])
    data = (tmp_path / "state.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    with pytest.raises(spice.SimulationError, match="values"):
        spice.read_state(tmp_path / "short.raw")
    (tmp_path / "ragged.raw").write_bytes(data[:-3])
    with pytest.raises(spice.SimulationError, match="values"):
        spice.read_state(tmp_path / "ragged.raw")
    with pytest.raises(spice.SimulationError, match="not written"):
        spice.read_state(tmp_path / "missing.raw")


ROWS = [[0.0, 0.10, 0.7], [1e-12, 0.20, 0.6], [3e-12, 0.40, 0.4], [4e-12, 0.50, 0.3]]


@pytest.mark.parametrize("before, time, volts", [(3e-12, 3e-12, 0.40), (3.9e-12, 3e-12, 0.40), (2.9e-12, 1e-12, 0.20),
                                                 (9e-12, 4e-12, 0.50), (0.0, 0.0, 0.10)])
def test_read_point_takes_the_last_point_not_after_its_time(tmp_path, before, time, volts):
    raw_file(tmp_path / "free.raw", ["time", "v(p0)", "v(p4)"], ROWS)
    found, state = spice.read_point(tmp_path / "free.raw", before)
    assert found == time
    assert state == {"v(p0)": volts, "v(p4)": pytest.approx(0.8 - volts)}


def test_read_point_refuses_a_time_before_the_record_or_a_garbled_file(tmp_path):
    raw_file(tmp_path / "free.raw", ["time", "v(p0)", "v(p4)"], ROWS)
    with pytest.raises(spice.SimulationError, match="no time point"):
        spice.read_point(tmp_path / "free.raw", -1e-12)
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n 0 0.0\n")
    with pytest.raises(spice.SimulationError, match="not a binary"):
        spice.read_point(tmp_path / "text.raw", 1e-12)
    with pytest.raises(spice.SimulationError, match="not written"):
        spice.read_point(tmp_path / "missing.raw", 1e-12)

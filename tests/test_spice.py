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

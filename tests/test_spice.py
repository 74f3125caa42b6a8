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
# Results kept by deck
# -----------------------------------------------------------------------------

NETLIST = """.subckt leaf a b
r1 a b 1k
.ends leaf
.subckt middle a b
xl a b leaf
.ends middle
.subckt spare a b
r1 a b 2k
.ends spare
"""

DECK = """test deck
x1 n1 0
+ middle
v1 n1 0 1
.end
"""


class FakeCorner:
    def __init__(self, netlist=NETLIST):
        self.netlist = netlist

    def header_text(self):
        return ".param vdd=0.7\n"

    def netlist_text(self):
        return self.netlist


def key_of(corner, tag="test", body=DECK, params=None):
    return spice.deck_key(tag, spice.deck(corner, body, params), "")


def test_cells_in_use_follow_instances_through_levels():
    text = spice.cells_in_use(spice.deck(FakeCorner(), DECK))
    assert ".subckt middle" in text and ".subckt leaf" in text
    assert ".subckt spare" not in text


def test_key_follows_used_cells_and_parameters_only():
    base = key_of(FakeCorner())
    assert key_of(FakeCorner(NETLIST.replace("2k", "3k"))) == base
    assert key_of(FakeCorner(NETLIST.replace("1k", "3k"))) != base
    assert key_of(FakeCorner(), params={"band": 3}) != base
    assert key_of(FakeCorner(), tag="other") != base


def test_missing_include_fails():
    with pytest.raises(spice.SimulationError):
        spice.deck_key("test", ".include /nonexistent/nokit.pm\n" + DECK, "")


def test_kept_result_is_read_back_and_a_garbled_one_is_run_again(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CACHE", tmp_path / "cache")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(spice, "SPICEINIT", "set num_threads=1\n")
    runs = []
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: runs.append(args))

    def read(folder):
        return [len(runs), 2.5]

    first = spice.run_kept("test", FakeCorner(), DECK, tmp_path / "a", read)
    again = spice.run_kept("test", FakeCorner(), DECK, tmp_path / "b", read)
    assert first == again == [1, 2.5]
    assert len(runs) == 1

    kept = next((tmp_path / "cache").glob("*.json"))
    kept.write_text("{not json")
    assert spice.run_kept("test", FakeCorner(), DECK, tmp_path / "c", read) == [2, 2.5]
    assert len(runs) == 2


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

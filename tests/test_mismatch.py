# =============================================================================
# test_mismatch.py: fixed-seed threshold draws
# =============================================================================

import math
import re

import numpy as np
import pytest

from rxpll import mismatch

DECK = """title line
.subckt cell a b vdd vss
Nn1 b a vss vss nmos_lvt nfin=4 l=20n m=16  $ sixteen units
Np1 b a vdd vdd pmos_lvt nfin=4
+ l=20n
.ends cell
.subckt pair a b c vdd vss
xone a b vdd vss cell
xtwo b c vdd vss cell
.ends pair
Ndrive a in 0 0 nmos_lvt nfin=2 l=20n
xtop a b c vdd 0 pair
.end
"""


def delvt(text, name):
    found = re.findall(rf"(?im)^{name}\b.*delvtrand=(\S+)", text)
    return [float(value) for value in found]


def test_each_instance_draws_its_own():
    text, draws = mismatch.drawn(DECK, 3)
    assert sorted(draws) == ["xtop.xone.nn1", "xtop.xone.np1", "xtop.xtwo.nn1", "xtop.xtwo.np1"]
    assert len(set(draws.values())) == 4
    assert len(delvt(text, "Nn1")) == 2
    assert delvt(text, "Ndrive") == []
    assert "xtop a b c vdd 0 pair__xtop" in text
    assert re.search(r"(?m)^xone a b vdd vss cell__xtop_xone$", text)


def test_comment_and_continuation_kept():
    text, _ = mismatch.drawn(DECK, 3)
    line = next(line for line in text.split("\n") if line.startswith("Nn1") and "delvtrand" in line)
    assert re.search(r"m=16 delvtrand=\S+ \$ sixteen units$", line)
    assert any(line.startswith("Np1") and "l=20n" in line and "delvtrand" in line for line in text.split("\n"))


def test_same_seed_same_draws_and_other_seed_differs():
    _, first = mismatch.drawn(DECK, 7)
    _, again = mismatch.drawn(DECK, 7)
    _, other = mismatch.drawn(DECK, 8)
    assert first == again
    assert first != other


def test_sigma_scales_with_units():
    # sixteen units draw a quarter of the single device's sigma
    single, multiple = [], []
    for seed in range(400):
        _, draws = mismatch.drawn(DECK, seed)
        single += [draws["xtop.xone.np1"], draws["xtop.xtwo.np1"]]
        multiple += [draws["xtop.xone.nn1"], draws["xtop.xtwo.nn1"]]
    assert np.std(single) == pytest.approx(12e-3, rel=0.1)
    assert np.std(multiple) == pytest.approx(3e-3, rel=0.1)


def test_top_devices_draw_when_asked():
    _, draws = mismatch.drawn(DECK, 1, top=True)
    assert "ndrive" in draws


def test_units():
    assert mismatch.units("N1 a b c d nmos_lvt nfin=4 m=8") == 8
    assert mismatch.units("N1 a b c d nmos_lvt nfin=4 $ m=8 in a comment") == 1
    with pytest.raises(mismatch.NetlistError):
        mismatch.units("N1 a b c d nmos_lvt nfin=4 m=2.5")


@pytest.mark.parametrize("text", [
    "t\n.subckt a x\nN1 x x 0 0 nmos_lvt\n",                  # no .ends
    "t\n.ends\n",                                               # .ends alone
    "t\nR1 a 0 1k\n.end\n",                                     # nothing to draw
    "t\n.subckt a x\nN1 x x 0 0 nmos_lvt delvtrand=1m\n.ends\nx1 y a\n",   # drawn twice
])
def test_garbled_decks_fail(text):
    with pytest.raises(mismatch.NetlistError):
        mismatch.drawn(text, 1)


def test_bad_seed_fails():
    with pytest.raises(mismatch.NetlistError):
        mismatch.drawn(DECK, -1)
    with pytest.raises(mismatch.NetlistError):
        mismatch.drawn(DECK, 1.5)


def test_zeroed_draws_keep_the_others():
    _, every = mismatch.drawn(DECK, 5)
    text, some = mismatch.drawn(DECK, 5, zero=lambda path: path.endswith("np1"))
    assert some["xtop.xone.np1"] == 0.0 and some["xtop.xtwo.np1"] == 0.0
    assert some["xtop.xone.nn1"] == every["xtop.xone.nn1"]
    assert some["xtop.xtwo.nn1"] == every["xtop.xtwo.nn1"]
    assert every["xtop.xone.np1"] != 0.0
    assert len(delvt(text, "Np1")) == 2 and set(delvt(text, "Np1")) == {0.0}


# -----------------------------------------------------------------------------
# Draws keyed by instance
# -----------------------------------------------------------------------------

def test_draw_is_the_instance_stream():
    _, draws = mismatch.drawn(DECK, 11)
    assert draws["xtop.xone.nn1"] == mismatch.offset(11, "xtop.xone.nn1", count=16)
    assert draws["xtop.xtwo.np1"] == mismatch.offset(11, "xtop.xtwo.np1")
    assert draws["xtop.xone.nn1"] != mismatch.offset(12, "xtop.xone.nn1", count=16)


def test_deck_order_moves_no_draw():
    swapped = DECK.replace("xone a b vdd vss cell\nxtwo b c vdd vss cell",
                           "xtwo b c vdd vss cell\nxone a b vdd vss cell")
    assert swapped != DECK
    assert mismatch.drawn(swapped, 4)[1] == mismatch.drawn(DECK, 4)[1]


def test_bad_instance_path_fails():
    for path in ("", "Xring.ntail", "xring.n tail"):
        with pytest.raises(mismatch.NetlistError):
            mismatch.offset(1, path)


def test_device_added_to_tune_vi_moves_no_ring_or_buffer_draw():
    from rxpll import spacing, spice

    netlist = "".join(path.read_text() + "\n" for path in sorted(spice.CIRCUITS.glob("*.sp")))
    deck = spacing.bench_text(load="divider")
    header = ".subckt tune_vi "
    assert netlist.count(header) == 1
    start = netlist.index(header)
    end = netlist.index("\n", netlist.index("\n", start) + 1)
    while netlist[end + 1] == "+":
        end = netlist.index("\n", end + 1)
    added = netlist[:end] + "\nNextra  vss  vss  vss  vss  nmos_lvt  nfin=2  l=20n" + netlist[end:]

    for seed in (1, 23):
        _, before = mismatch.drawn(netlist + deck, seed)
        _, after = mismatch.drawn(added + deck, seed)
        assert set(after) - set(before) == {"xtune.nextra"}
        kept = [path for path in before if path.startswith(("xring.", "xbuf"))]
        assert len(kept) > 100
        assert all(after[path] == before[path] for path in before)


def test_area_scaling_against_a_reference_device():
    # Nn1 holds 16 units of 4 fins at 20 nm, Np1 one unit: against a 4-fin,
    # 40 nm reference Nn1 draws sigma * sqrt(160 / 1280) and Np1 sqrt(2) times sigma
    _, units = mismatch.drawn(DECK, 9)
    _, area = mismatch.drawn(DECK, 9, area=4 * 40e-9)
    assert area["xtop.xone.nn1"] == pytest.approx(units["xtop.xone.nn1"] * 4 / math.sqrt(8))
    assert area["xtop.xone.np1"] == pytest.approx(units["xtop.xone.np1"] * math.sqrt(2))
    assert mismatch.gate_area("N1 a b c d nmos_lvt nfin=4 l=0.16u m=3") == pytest.approx(12 * 160e-9)
    for line in ("N1 a b c d nmos_lvt l=20n", "N1 a b c d nmos_lvt nfin=4", "N1 a b c d nmos_lvt nfin=4 l=20q"):
        with pytest.raises(mismatch.NetlistError):
            mismatch.gate_area(line)

import pytest

from hubiq import deck, loop_bench

SCHEMATIC = """.subckt hubiq_cdba vdd vss vcm ib p n z w
XM11 sp xp vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
XM12 mp xp vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
XM16 sn xn vss vss sg13_lv_nmos w=10u l=1.5u ng=2 m=1
XM25 w g vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1
.ends
.subckt hubiq_bias vdd vss ib1 ib2 ib3
XM1 sp xp vss vss sg13_lv_nmos w=1u l=1u
.ends
"""

EXTRACTED = """.subckt hubiq_cdba vdd vss vcm ib p n z w
X22 sn xn vss vss sg13_lv_nmos ad=1.7p w=5u l=1.5u
X36 vss xp sp vss sg13_lv_nmos ad=1.7p w=5u l=1u
X37 vss xn sn vss sg13_lv_nmos ad=1.7p w=5u l=1.5u
X80 sp xp vss vss sg13_lv_nmos ad=1.7p w=5u l=1u
X81 mp xp vss vss sg13_lv_nmos ad=1.7p w=5u l=1u
X137 w g vss vss sg13_lv_nmos ad=0.51p w=1.5u l=0.5u
C5 xp vss 1.2f
.ends
"""


def gates(text, cell="hubiq_cdba"):
    inside, out = False, {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            inside = words[1] == cell
        elif inside and words and words[0].startswith("X"):
            out[words[0]] = words[2]
    return out


def test_schematic_breaks():
    g = gates(loop_bench.probed(SCHEMATIC))
    assert g == {"XM11": "xp_brk", "XM12": "xp", "XM16": "xn_brk", "XM25": "g_brk"}
    assert gates(loop_bench.probed(SCHEMATIC), "hubiq_bias") == {"XM1": "xp"}


def test_extracted_fingers_in_either_order():
    text = loop_bench.probed(EXTRACTED)
    g = gates(text)
    assert g["X36"] == g["X80"] == "xp_brk" and g["X81"] == "xp"
    assert g["X22"] == g["X37"] == "xn_brk" and g["X137"] == "g_brk"
    assert "vbrk_p xp_brk xp 0" in text and "ibrk_w vss g 0" in text
    assert "C5 xp vss 1.2f" in text


def test_missing_break_fails():
    with pytest.raises(deck.SimError, match="loop w"):
        loop_bench.probed(EXTRACTED.replace("X137 w g vss", "X137 w g2 vss"))
    with pytest.raises(deck.SimError):
        loop_bench.probed("")

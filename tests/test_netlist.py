from pathlib import Path

import pytest

from hubiq import deck, netlist

CASE = Path(__file__).parent / "cases" / "dtmos_netlist.spice"


def test_dtmos_found_with_nets():
    found = netlist.dtmos_devices(CASE.read_text(), "top")
    assert [f[0] for f in found] == ["x1.xm1", "x1.xm4", "x2.xm1", "x2.xm4"]
    # source and gate nets mapped through the ports
    assert found[0][1:] == ("vdd", "in")
    assert found[1][1:] == ("mid", "x1.g2")
    assert found[2][1:] == ("vdd", "mid")


def test_probe_name():
    assert netlist.probe("xdut.xcdba1.xm1") == "@n.xdut.xcdba1.xm1.nsg13_lv_pmos"


def test_missing_top_and_bad_pins():
    with pytest.raises(ValueError):
        netlist.dtmos_devices(CASE.read_text(), "nokit_top")
    bad = CASE.read_text().replace("x2 vdd vss mid out leaf", "x2 vdd vss mid leaf")
    with pytest.raises(ValueError):
        netlist.dtmos_devices(bad, "top")


def test_values(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("noise\nhubiq_value ib0 1.5e-09\nhubiq_value vs0 0.7\n")
    assert deck.values(log, ["ib0", "vs0"]) == {"ib0": 1.5e-9, "vs0": 0.7}
    with pytest.raises(deck.SimError):
        deck.values(log, ["ib0", "ib1"])
    log.write_text("hubiq_value ib0 nan-ish\n")
    with pytest.raises(deck.SimError):
        deck.values(log, ["ib0"])
    log.write_text("hubiq_value ib0 nan\n")
    with pytest.raises(deck.SimError):
        deck.values(log, ["ib0"])
    log.write_text("hubiq_value ib0 1\nhubiq_value ib0 2\n")
    with pytest.raises(deck.SimError):
        deck.values(log, ["ib0"])

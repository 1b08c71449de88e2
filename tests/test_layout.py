import json
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "hubiq_cdba.py")
XSCHEMRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spice")
    os.makedirs(os.path.join(os.path.expanduser("~"), ".xschem"), exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC,
                    "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", str(folder),
                    os.path.join(ROOT, "cells", "hubiq_cdba.sch")], check=True, capture_output=True)
    path = folder / "hubiq_cdba.spice"
    assert path.stat().st_size > 0
    return path.read_text()


def draw(tmp_path, text):
    source = tmp_path / "cdba.spice"
    source.write_text(text)
    gds = tmp_path / "cdba.gds"
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(gds)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    return result, gds


def test_schematic_draws_with_matched_groups(tmp_path, netlist):
    result, gds = draw(tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    groups = json.load(open(tmp_path / "cdba.groups.json"))
    assert groups["cell"] == "hubiq_cdba"
    members = {name: set(group["devices"]) for group in groups["groups"] for name in group["devices"]}
    assert members["XM18"] == {"XM18", "XM19"}
    assert "XM34" not in members
    assert {"XM11", "XM12"} <= members["XM11"]


def test_odd_matched_pair_stops(tmp_path, netlist):
    odd = re.sub(r"^(XM1[89] .* w=25u l=1u) ng=\d+", r"\1 ng=5", netlist, flags=re.MULTILINE)
    assert odd != netlist
    result, gds = draw(tmp_path, odd)
    assert result.returncode != 0 and "centroids" in result.stderr
    assert not gds.exists()


def test_unplaced_device_stops(tmp_path, netlist):
    extra = netlist.replace(".ends", "XM99 vcp vcp vdd vcp sg13_lv_pmos w=4u l=1u ng=1 m=1\n.ends")
    result, gds = draw(tmp_path, extra)
    assert result.returncode != 0 and "XM99" in result.stderr

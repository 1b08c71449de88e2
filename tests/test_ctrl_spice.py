import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PORTS = ["vdd", "vss", "clk", "rst_n", "d1", "d0", "q"]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ctrl_spice = load("ctrl_spice")
gate_check = load("ctrl_gate_check")


@pytest.fixture(scope="module")
def cells():
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / ctrl_spice.KIT_CELLS
    return ctrl_spice.read_cells(library.read_text())


def small():
    return (CASES / "ctrl_spice_small.v").read_text()


def test_known_answer(cells):
    text = ctrl_spice.convert(small(), cells, PORTS, "ctrl_spice_small.v")
    assert text == (CASES / "ctrl_spice_small.spice").read_text()


def test_kit_port_order(cells):
    assert cells["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_nand2b_1"] == ["Y", "A_N", "B", "VDD", "VSS"]


@pytest.mark.parametrize("old,new", [
    ("sg13g2_nand2b_1 _1_", "sg13g2_nand9_1 _1_"),
    (".B(d[0]),\n", ""),
    (".Q_N(),", ".Q_N(), .SET_B(rst_n),"),
    (".D(z)", ".D(1'b0)"),
    ("    q,\n", "    q,\n    p,\n"),
])
def test_bad_netlist_fails(cells, old, new):
    assert old in small()
    with pytest.raises(ctrl_spice.NetlistError):
        ctrl_spice.convert(small().replace(old, new), cells, PORTS)


def test_ports_must_match(cells):
    with pytest.raises(ctrl_spice.NetlistError):
        ctrl_spice.convert(small(), cells, PORTS[:-1])
    extra = small().replace("    q,\n", "    q,\n    p,\n").replace("output q;", "output q;\n output p;")
    with pytest.raises(ctrl_spice.NetlistError):
        ctrl_spice.convert(extra, cells, PORTS)


def gate_values(**changes):
    values = {}
    for probe, (_, bits) in gate_check.PROBES.items():
        for name, bit in zip(gate_check.OUTPUTS, bits):
            values[f"{probe}_{name}"] = 1.19 if bit == "1" else 0.01
    values.update(t_s3_close_release=331e-9, t_s3_open=671e-9, t_s4_close=751e-9, t_s4_open_reset=906e-9,
                  t_s4_open=1371e-9, t_s3_close=1451e-9, overlap_v=1e-4)
    values.update(changes)
    return values


def test_gate_check_passes_a_clean_run():
    assert gate_check.judge(gate_values()) == []


@pytest.mark.parametrize("changes", [
    {"t_s4_close": 671e-9},
    {"t_s3_close": 1451e-9 + 80e-9},
    {"t_s4_close": 671e-9 - 80e-9},
    {"t_s4_close": 671e-9 + 40e-9},
    {"t_s3_close_release": 215e-9 + 60e-9},
    {"t_s4_open_reset": 931e-9},
    {"overlap_v": 0.6},
    {"reset_s3": 1.19},
    {"reset_in_test_s4": 1.19},
    {"release_gap_s1": 1.19},
    {"code_trim4": 0.6},
])
def test_gate_check_fails(changes):
    assert gate_check.judge(gate_values(**changes))

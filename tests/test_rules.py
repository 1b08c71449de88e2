import glob
import os

import pytest

from hubiq import rules
from hubiq.rules import RuleError

CASES = os.path.join(os.path.dirname(__file__), "cases")
MEASURED = sorted(p for p in glob.glob(os.path.join(CASES, "rules_*.txt")) if "garbled" not in p)


def run(capsys, *argv):
    status = rules.main(list(argv))
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures


def case_gds(tmp_path, name):
    gds = str(tmp_path / f"{name}.gds")
    cell = rules.write_case(os.path.join(CASES, f"{name}.txt"), gds, rules.default_layer_table())
    return gds, cell


@pytest.mark.parametrize("path", MEASURED, ids=os.path.basename)
def test_case_figures(tmp_path, capsys, path):
    name = os.path.basename(path)[:-4]
    gds, cell = case_gds(tmp_path, name)
    status, figures = run(capsys, gds, "--cell", cell)
    assert status == 0
    expected = rules.expectations(path)
    assert expected
    for figure, value in expected.items():
        assert figures[figure] == pytest.approx(value, abs=1e-3), figure


def test_violations_are_counted_once_per_pair(tmp_path, capsys):
    for name in ("rules_m1_fail", "rules_m2_fail", "rules_wide10_fail", "rules_tm2_fail"):
        gds, cell = case_gds(tmp_path, name)
        _, figures = run(capsys, gds, "--cell", cell)
        assert figures["spacing_violations"] == 1, name


def test_worst_does_not_depend_on_order(tmp_path, capsys):
    results = []
    for name in ("rules_order_a", "rules_order_b"):
        gds, cell = case_gds(tmp_path, name)
        results.append(run(capsys, gds, "--cell", cell)[1])
    assert results[0]["lub_worst_um"] == results[1]["lub_worst_um"] == pytest.approx(18.0, abs=1e-3)
    assert results[0]["metal2_wide_space_um"] == results[1]["metal2_wide_space_um"] == pytest.approx(0.25)


def test_garbled_case_fails():
    with pytest.raises(RuleError):
        rules.read_case(os.path.join(CASES, "rules_garbled.txt"))


def test_missing_gds_fails(tmp_path, capsys):
    status, figures = run(capsys, str(tmp_path / "none.gds"))
    assert status != 0 and not figures


def test_unreadable_gds_fails(tmp_path, capsys):
    gds = tmp_path / "broken.gds"
    gds.write_bytes(b"\x00\x06\x00\x02not a stream file" * 8)
    status, figures = run(capsys, str(gds))
    assert status != 0 and not figures


def test_missing_cell_fails(tmp_path, capsys):
    gds, _ = case_gds(tmp_path, "rules_clean")
    status, figures = run(capsys, gds, "--cell", "hubiq_cdba")
    assert status != 0 and not figures


def test_missing_layer_map_fails(tmp_path, capsys):
    gds, cell = case_gds(tmp_path, "rules_clean")
    status, figures = run(capsys, gds, "--cell", cell, "--layers", str(tmp_path / "none.lyp"))
    assert status != 0 and not figures


def test_no_substrate_tie_fails(tmp_path, capsys):
    case = tmp_path / "rules_untied.txt"
    case.write_text("cell untied\nrect Activ 0 0 5 1\n")
    gds = str(tmp_path / "untied.gds")
    rules.write_case(str(case), gds, rules.default_layer_table())
    status, figures = run(capsys, gds, "--cell", "untied")
    assert status != 0 and not figures


def test_netlist_with_the_cell_passes(tmp_path, capsys):
    gds, cell = case_gds(tmp_path, "rules_clean")
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(f"* extracted\n.subckt {cell} a b\nR1 a b 1k\n.ends\n")
    status, figures = run(capsys, gds, "--cell", cell, "--netlist", str(netlist))
    assert status == 0 and figures["spacing_violations"] == 0


def test_netlist_without_the_cell_fails(tmp_path, capsys):
    gds, cell = case_gds(tmp_path, "rules_clean")
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(f"* extracted\n.subckt {cell}_other a b\nR1 a b 1k\n.ends\n")
    status, figures = run(capsys, gds, "--cell", cell, "--netlist", str(netlist))
    assert status != 0 and not figures

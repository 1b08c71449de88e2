import importlib.util
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("crossings", os.path.join(ROOT, "tools", "crossings.py"))
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def runs_folder(tmp_path, logs, stamp="crossings_run.txt"):
    folder = tmp_path / "runs"
    for (corner, bench), name in logs.items():
        (folder / corner).mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(CASES, name), folder / corner / f"{bench}.log")
    if stamp:
        shutil.copy(os.path.join(CASES, stamp), folder / "run.txt")
    return folder


def report(tmp_path, folder):
    output = tmp_path / "crossings.md"
    status = crossings.main([str(folder), str(output), "--benches", "router osc",
                             "--corners", os.path.join(CASES, "crossings_corners.toml"),
                             "--config", "tests/cases/crossings_rows.toml", "--root", ROOT])
    return status, output


ALL_LOGS = {
    ("ss_cold_typ", "router"): "crossings_router_met.log",
    ("ss_cold_typ", "osc"): "crossings_osc_missed.log",
    ("ff_hot_wcs", "router"): "crossings_router_error.log",
    ("ff_hot_wcs", "osc"): "crossings_osc_fault.log",
}


# known answers
def test_router_figures_and_row():
    run = crossings.parse_log(case("crossings_router_met.log"), "router", "ss_cold_typ")
    assert run.fault == ""
    assert run.figures["ron_s1_ohm"] == "185.46"
    assert run.figures["ron_pct"] == "0.89154"
    assert len(run.figures) == 8
    [row] = run.rows
    assert (row.name, row.status, row.value, row.unit, row.limit) == (
        "router_ron", "met on the schematic", "0.891538", "%", "at most 1")


def test_missed_row_is_kept():
    run = crossings.parse_log(case("crossings_osc_missed.log"), "osc", "ss_cold_typ")
    statuses = {row.name: row.status for row in run.rows}
    assert statuses == {"osc_start": "met on the schematic", "k_spread": "missed on the schematic",
                        "osc_amplitude_low": "met on the schematic", "osc_amplitude_high": "met on the schematic"}
    assert [(found.bench, row.name) for found, row in crossings.failures([run])] == [("osc", "k_spread")]


def test_range_of_values():
    figures, unprinted = crossings.parse_figures("t95=1.0662e-06..9.5108e-05, settle_us=1.4951 and 3 more")
    assert figures == {"t95": "1.0662e-06 to 9.5108e-05", "settle_us": "1.4951"}
    assert unprinted == 3


@pytest.fixture
def document(tmp_path):
    status, output = report(tmp_path, runs_folder(tmp_path, ALL_LOGS))
    assert status == 0
    return output.read_text()


def test_document(document):
    text = document
    assert "runs of 2026-01-02 at commit 1a2b3c4" in text
    assert "| ss_cold_typ | osc | k_spread | 8.32074 % | at most 1 | missed on the schematic |" in text
    assert "| osc | k_err_pct | 8.3207 % | k_spread | at most 1 | missed on the schematic |" in text
    assert "| ff_hot_wcs | ff | 1.32 V | 105 C | worst case (high) |" in text

    # a row that sign-off holds at another corner is still judged, and says so
    assert ("| router | ron_pct | 0.89154 % | router_ron | at most 1 | "
            "met on the schematic (sign-off holds it at ss_cold only) |") in text

    # a figure held to two rows appears under each
    assert text.count("| osc | vpp_osc_v | 0.22836 V |") == 2


def test_runs_without_value_are_listed(document):
    text = document
    assert "| ff_hot_wcs | router | | no value | | run failed: another run is using" in text
    assert "| osc | t_osc_us | none | osc_start | at most 40 | not measured: 1 of 1 runs gave no value" in text
    assert "| ff_hot_wcs | osc | osc_amplitude_low | 0.012 V | at least 0.2 | missed on the schematic |" in text
    assert "| ff_hot_wcs | osc | k_spread | none | at most 1 | not measured:" in text
    assert "Every row was met" not in text


# broken inputs
@pytest.mark.parametrize("name", ["crossings_garbled.log", "crossings_garbled_row.log"])
def test_garbled_log_fails(name):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(case(name), "router", "ss_cold_typ")


def test_log_of_another_corner_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(case("crossings_router_met.log"), "router", "ff_hot_wcs")


def test_garbled_run_fails_the_report(tmp_path):
    logs = ALL_LOGS | {("ss_cold_typ", "router"): "crossings_garbled.log"}
    status, output = report(tmp_path, runs_folder(tmp_path, logs))
    assert status == 2
    assert not output.exists()


def test_missing_log_fails(tmp_path):
    logs = {key: name for key, name in ALL_LOGS.items() if key != ("ff_hot_wcs", "osc")}
    status, output = report(tmp_path, runs_folder(tmp_path, logs))
    assert status == 2
    assert not output.exists()


def test_missing_stamp_fails(tmp_path):
    status, output = report(tmp_path, runs_folder(tmp_path, ALL_LOGS, stamp=None))
    assert status == 2
    assert not output.exists()


def test_row_of_another_corner_fails():
    text = case("crossings_router_met.log").replace("at ss_cold_typ", "at ss_cold")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(text, "router", "ss_cold_typ")


def test_cell_gives_project_paths_from_the_root():
    text = f"see {crossings.ROOT}/build/crossings/tt/mode.log | {crossings.ROOT}/doc/x.md"
    assert crossings.cell(text) == r"see build/crossings/tt/mode.log \| doc/x.md"
    assert crossings.cell("/elsewhere/build/a.log") == "/elsewhere/build/a.log"

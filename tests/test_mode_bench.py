import pytest

from hubiq import deck, mode_bench


def test_collapse_time_is_read_from_the_log():
    log = ("doAnalyses: TRAN:  Timestep too small; time = 4.31755e-05, timestep = 1.25e-20: "
           "trouble with node \"vdd\"\ntran simulation(s) aborted\n")
    assert mode_bench.collapse_time(log) == pytest.approx(43.1755e-6)


def test_a_collapse_at_the_first_time_point_reads_zero():
    log = 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "vdd"\n'
    assert mode_bench.collapse_time(log) == 0.0


def test_a_run_that_ends_normally_has_no_collapse():
    assert mode_bench.collapse_time("No. of Data Rows : 9120\nngspice-45 done\n") is None


def test_a_garbled_collapse_time_fails():
    with pytest.raises(deck.SimError):
        mode_bench.collapse_time("Timestep too small; time = 4.3.1e-05, timestep = 1e-20")


def test_each_setting_reaches_the_deck():
    for options, max_step in mode_bench.SOLVER:
        body = mode_bench.BODY.format(solver=options, stop=mode_bench.T_STOP, max_step=f"{max_step:.3g}")
        assert f".option {options}\n" in body
        assert f" 0 {max_step:.3g}\n" in body


def failing_runs(tmp_path, monkeypatch, log_text):
    """Make every deck fail with this log; the list of runs tried."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(mode_bench, "build", lambda solver=None: "deck")
    tries = []

    def fail(name, text, outputs):
        tries.append(name)
        (tmp_path / "mode").mkdir(exist_ok=True)
        (tmp_path / "mode" / "mode.log").write_text(log_text)
        raise deck.SimError("ngspice failed")

    monkeypatch.setattr(deck, "run", fail)
    return tries


def test_every_setting_collapsing_fails(tmp_path, monkeypatch):
    tries = failing_runs(tmp_path, monkeypatch, "Timestep too small; time = 1.2e-06, timestep = 1e-20\n")
    with pytest.raises(deck.SimError, match="every solver setting"):
        mode_bench.run_mode()
    assert len(tries) == len(mode_bench.SOLVER)


def test_a_failure_other_than_a_collapse_is_not_retried(tmp_path, monkeypatch):
    tries = failing_runs(tmp_path, monkeypatch, "Error: unknown subckt\n")
    with pytest.raises(deck.SimError, match="ngspice failed"):
        mode_bench.run_mode()
    assert len(tries) == 1

import math

import numpy as np
import pytest

from hubiq import mode_bench
from hubiq.measure import MeasureError
from hubiq.mode_bench import Figures, Pass

VDD = 1.2
F_OSC = 0.95e6
F0 = 1.0e6
Q = 0.75
RUN = Pass("lp", 0, 0.315e-6, 1.015e-6, 43.015e-6, 45.2e-6,
           ((0.0, 1.42e-6, 20e-9), (16.6e-6, 42.9e-6, 100e-9), (42.96e-6, 43.22e-6, 20e-9)), f_osc_from=17.1e-6)


def logic(time, edges):
    """A logic level from (time, level) edges with 1 ns ramps."""
    t, v = [time[0]], [edges[0][1] * VDD]
    for at, level in edges[1:]:
        t += [at, at + 1e-9]
        v += [v[-1], level * VDD]
    t.append(time[-1])
    v.append(v[-1])
    return np.interp(time, t, v)


def record(path, entry_gap=80e-9, exit_gap=80e-9, start=2.0e-6):
    """A test-mode record with known figures: the gaps, a swing of 0.25 Vpp from `start` after
    entry at F_OSC, and a decay at F0 and Q after S3 closes."""
    time = np.arange(0, RUN.t_stop, 2e-9)
    s3_open = RUN.t_enter + 60e-9
    s4_open = RUN.t_leave + 60e-9
    s3_close = s4_open + exit_gap
    s3 = logic(time, [(0, 1), (s3_open, 0), (s3_close, 1)])
    s4 = logic(time, [(0, 0), (s3_open + entry_gap, 1), (s4_open, 0)])
    vout = np.full(time.size, 0.7)
    on = (time >= RUN.t_enter + start) & (time < s3_close)
    vout[on] = 0.7 - 0.125 * np.cos(2 * math.pi * F_OSC * (time[on] - RUN.t_enter - start))
    after = time >= s3_close
    w0 = 2 * math.pi * F0
    wd = w0 * math.sqrt(1 - 1 / (4 * Q * Q))
    tau = time[after] - s3_close
    vout[after] = 0.7 + 0.1 * np.exp(-w0 / (2 * Q) * tau) * np.cos(wd * tau)
    columns = np.column_stack([time, vout, time, s3, time, s4])
    np.savetxt(path / "mode_lp.txt", columns, fmt="%.9e")


def test_pass_known_answer(tmp_path):
    record(tmp_path)
    figures, f_osc = mode_bench.measure_pass(RUN, tmp_path, VDD)
    assert figures.gap_ns == pytest.approx(80, abs=0.1)
    assert figures.t_osc_us == pytest.approx(2.0, abs=0.005)
    assert f_osc == pytest.approx(F_OSC, rel=1e-5)
    assert figures.decay_q_err_pct == pytest.approx(100 * (Q * math.sqrt(2) - 1), rel=1e-3)


def test_clocked_pass_known_answer(tmp_path):
    record(tmp_path)
    (tmp_path / "mode_lp.txt").rename(tmp_path / "mode_clocked.txt")
    run = RUN._replace(name="clocked", t_leave=1.0, t_stop=42.95e-6)
    assert mode_bench.measure_clocked(run, tmp_path) == pytest.approx(F_OSC, rel=1e-5)
    with pytest.raises(MeasureError):
        mode_bench.measure_clocked(run._replace(t_stop=30e-6), tmp_path)


@pytest.mark.parametrize("entry,leave", [(80e-9, 30e-9), (30e-9, 80e-9)])
def test_pass_takes_the_shorter_gap(tmp_path, entry, leave):
    record(tmp_path, entry_gap=entry, exit_gap=leave)
    figures, _ = mode_bench.measure_pass(RUN, tmp_path, VDD)
    assert figures.gap_ns == pytest.approx(30, abs=0.1)


def test_overlap_reads_negative(tmp_path):
    record(tmp_path, entry_gap=-40e-9)
    figures, _ = mode_bench.measure_pass(RUN, tmp_path, VDD)
    assert figures.gap_ns == pytest.approx(-40, abs=0.1)


def test_f_osc_must_lie_in_the_clocked_stretch(tmp_path):
    record(tmp_path)
    late = RUN._replace(windows=((0.0, 1.42e-6, 20e-9), (30.0e-6, 42.9e-6, 100e-9)))
    with pytest.raises(MeasureError, match="clocked stretch"):
        mode_bench.measure_pass(late, tmp_path, VDD)


def test_garbled_or_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        mode_bench.measure_pass(RUN, tmp_path, VDD)
    record(tmp_path)
    lines = (tmp_path / "mode_lp.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "mode_lp.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        mode_bench.measure_pass(RUN, tmp_path, VDD)


def test_no_oscillation_fails(tmp_path):
    record(tmp_path, start=50e-6)
    with pytest.raises(MeasureError):
        mode_bench.measure_pass(RUN, tmp_path, VDD)


@pytest.mark.parametrize("order", [("lp", "bp"), ("bp", "lp")])
def test_combine_takes_the_worst_in_both_orders(order):
    figures = {"lp": Figures(80.0, 2.0, 3.0), "bp": Figures(60.0, 3.5, 1.0)}
    worst = mode_bench.combine({name: figures[name] for name in order})
    assert worst == Figures(60.0, 3.5, 3.0)


def test_combine_refuses_nan_and_nothing():
    with pytest.raises(MeasureError):
        mode_bench.combine({"lp": Figures(80.0, float("nan"), 3.0)})
    with pytest.raises(MeasureError):
        mode_bench.combine({})


def test_clock_edges_known():
    rises = mode_bench.clock_edges(((0.0, 1.42e-6, 20e-9), (16.6e-6, 17.0e-6, 100e-9)))
    assert len(rises) == 70 + 3
    assert rises[0] == pytest.approx((10e-9, 20e-9))
    assert rises[69][0] == pytest.approx(1.39e-6)
    assert rises[70] == pytest.approx((16.65e-6, 100e-9))
    assert rises[72][0] == pytest.approx(16.85e-6)
    assert np.diff([r for r, _ in rises[:70]]) == pytest.approx(np.full(69, 20e-9))


@pytest.mark.parametrize("windows", [((5e-9, 1e-6, 20e-9),), ((0.0, 1e-6, 20e-9), (0.5e-6, 2e-6, 20e-9)),
                                     ((1e-6, 1e-6, 20e-9),), ((0.0, 1e-6, 0.0),)])
def test_bad_clock_windows_fail(windows):
    with pytest.raises(ValueError):
        mode_bench.clock_edges(windows)


def test_pins_on_a_clock_edge_fail():
    rises = mode_bench.clock_edges(((0.0, 1.42e-6, 20e-9), (2.0e-6, 3.0e-6, 100e-9)))
    mode_bench.check_pins(rises, (0.315e-6, 1.015e-6, 2.015e-6))
    for pin in (0.310e-6, 0.3105e-6, 0.320e-6, 1.029e-6, 2.05e-6, 2.1e-6):
        with pytest.raises(ValueError):
            mode_bench.check_pins(rises, (pin,))


def test_every_pass_keeps_its_pins_off_the_clock():
    for run in (mode_bench.LOWPASS, mode_bench.CLOCKED, mode_bench.BANDPASS, mode_bench.FULL):
        mode_bench.check_pins(mode_bench.clock_edges(run.windows), (run.t_reset, run.t_enter, run.t_leave))


def test_collapse_time_known():
    log = ("Reference value :  4.30400e-05\ndoAnalyses: TRAN:  Timestep too small; time = 4.30403e-05, "
           "timestep = 1.25e-20: trouble with node \"vdd\"\n")
    assert mode_bench.collapse_time(log) == pytest.approx(43.0403e-6)
    assert mode_bench.collapse_time("No. of Data Rows : 900\n") is None
    op = "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"vdd\"\n"
    assert mode_bench.collapse_time(op) == 0.0


def test_collapse_time_garbled_fails():
    with pytest.raises(mode_bench.deck.SimError):
        mode_bench.collapse_time("Timestep too small; time = 4.3.0e-05, timestep = 1e-20\n")


def test_each_setting_reaches_the_deck():
    for options, max_step in mode_bench.SOLVER:
        body = mode_bench.BODY.format(solver=options, stop=45.2e-6, name="lp", max_step=f"{max_step:.3g}")
        assert f".option {options}\n" in body
        assert f" 0 {max_step:.3g}\n" in body


def failing_runs(tmp_path, monkeypatch, log_text):
    """Make every deck fail with this log; the list of solver settings tried."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tried = []

    def fail(name, text, outputs, minutes):
        tried.append(text)
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        (folder / f"{name}.log").write_text(log_text)
        raise mode_bench.deck.SimError("ngspice failed")

    monkeypatch.setattr(mode_bench.deck, "run", fail)
    monkeypatch.setattr(mode_bench, "build", lambda run, solver: solver)
    return tried


def test_pass_tries_each_setting_then_fails(tmp_path, monkeypatch):
    tried = failing_runs(tmp_path, monkeypatch, "Timestep too small; time = 1.0153e-06, timestep = 1.25e-20\n")
    with pytest.raises(mode_bench.deck.SimError, match="every solver setting"):
        mode_bench.run_pass(mode_bench.BANDPASS)
    assert tried == list(mode_bench.SOLVER)


def test_pass_other_failure_is_not_retried(tmp_path, monkeypatch):
    tried = failing_runs(tmp_path, monkeypatch, "Error: unknown subckt\n")
    with pytest.raises(mode_bench.deck.SimError, match="ngspice failed"):
        mode_bench.run_pass(mode_bench.BANDPASS)
    assert len(tried) == 1


def test_edge_corners_known():
    assert mode_bench.edge_points(10e-9, 1.0, 0.0, corners=False) == [(10e-9, 1.0), (pytest.approx(11e-9), 0.0)]
    rise = mode_bench.edge_points(10e-9, 0.0, 1.0)
    assert len(rise) == 17
    assert rise[0] == (pytest.approx(10e-9), 0.0)
    assert rise[3] == (pytest.approx(10.3e-9), pytest.approx(0.3))
    assert rise[10] == (pytest.approx(11e-9), pytest.approx(1.0))
    assert rise[-1] == (pytest.approx(11.6e-9), pytest.approx(1.0))
    fall = mode_bench.edge_points(20e-9, 1.0, 0.0)
    assert fall[2][1] == pytest.approx(0.8)
    assert fall[-1][1] == 0.0


def test_pwl_source_known():
    text = mode_bench.pwl_source("vx", "x_src", [(0.0, 0.0), (1e-9, 0.25), (2e-9, 1.0)])
    assert text == "vx x_src 0 pwl(0.0000000e+00 0 1.0000000e-09 {0.25*vdd} 2.0000000e-09 {vdd})"


@pytest.mark.parametrize("times", [(0.0, 2e-9, 1e-9), (0.0, 1e-9, 1e-9)])
def test_pwl_source_refuses_corners_out_of_order(times):
    with pytest.raises(ValueError):
        mode_bench.pwl_source("vx", "x_src", [(t, 0.0) for t in times])


def test_tester_sources_follow_the_pass():
    run = mode_bench.LOWPASS
    text = mode_bench.tester_sources(run)
    for line in ("rclk clk_src clk 1k", "rrst rst_src rst_n 1k", "rten ten_src test_en_in 1k"):
        assert line in text
    ten = text[text.index("vten"):]
    assert f"{run.t_enter:.7e} 0 " in ten
    assert f"{run.t_enter + 1e-9:.7e} {{vdd}}" in ten
    assert f"{run.t_leave:.7e} {{vdd}}" in ten
    assert f"{run.t_leave + 1e-9:.7e} 0" in ten
    ramps, edges = clock_corners(run)
    assert ramps == edges


def clock_corners(run):
    """The clock source's corner count and its rising and falling edge count."""
    text = mode_bench.tester_sources(run)
    clock = text[:text.index("rclk")]
    return clock.count("{0.5*vdd}"), 2 * len(mode_bench.clock_edges(run.windows))


def test_corners_only_in_the_pin_windows():
    ramps, edges = clock_corners(mode_bench.CLOCKED)
    stretch = mode_bench.clock_edges((mode_bench.STRETCH,))
    assert ramps == edges - 2 * len(stretch)
    ramps, edges = clock_corners(mode_bench.FULL)
    assert ramps == 2 * 3 * 13
    assert edges == 2 * 2259


@pytest.mark.parametrize("t,inside", [(0.2395e-6, False), (0.24e-6, True), (0.4999e-6, True), (0.50e-6, False),
                                      (20e-6, False), (42.97e-6, True)])
def test_with_corners_at_the_window_ends(t, inside):
    assert mode_bench.with_corners(mode_bench.FULL, t) is inside
    assert mode_bench.with_corners(mode_bench.LOWPASS, t)

"""Mode bench: hubiq_ctrl's gate-level netlist clocks the filter into test mode and out again."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

from hubiq import deck, design, measure, trim_bench, wrdata

CTRL = deck.ROOT / "build" / "ctrl" / "hubiq_ctrl.spice"
CODE = 11
Q_TARGET = 1 / math.sqrt(2)

# 50 MHz, the highest clock that the datasheet allows, over reset, entry and exit
CLK_PERIOD = 20e-9
# the tester's edges, the clock's and the pins', are 1 ns ramps
EDGE = 1e-9
# PWL corners every 0.1 ns over each edge and 0.6 ns after it, where the cells switch; 0.2 ns apart
# also ran at tt, and a largest step of 1 ns did not (doc/failures.md)
EDGE_STEP = 0.1e-9
EDGE_SPAN = 1.6e-9
# Each window starts on this grid and its clock rises half a period in, so every tester edge at
# 15 ns past a grid point falls 5 ns after a rising edge at 50 MHz.
GRID = 20e-9
PIN_CLEARANCE = 3e-9

# the decay is fitted from 100 ns after S3 closes, over about one and a half periods at 1 MHz
FIT_DELAY = 0.1e-6
FIT_SPAN = 1.5e-6
FIT_STEP = 5e-9

# f_osc is taken over GATE_CROSSINGS periods, from half a microsecond into the clocked stretch
F_OSC_DELAY = 0.5e-6


class Pass(NamedTuple):
    """One run of the bench: the tester's times, the mode pin, the stretches (start, stop, period)
    in which the clock runs, and the stretches (start, stop) whose clock edges carry the PWL
    corners (None: every edge)."""
    name: str
    mode: int
    t_reset: float
    t_enter: float
    t_leave: float
    t_stop: float
    windows: tuple
    f_osc_from: float = None
    corner_spans: tuple = None


T_RESET = 0.315e-6
T_ENTER = 1.015e-6
T_LEAVE = 43.015e-6
T_STOP = 45.2e-6
RESET_WINDOW = (0.24e-6, 0.50e-6, CLK_PERIOD)
ENTRY_WINDOW = (0.96e-6, 1.22e-6, CLK_PERIOD)
EXIT_WINDOW = (42.96e-6, 43.22e-6, CLK_PERIOD)

# A clock edge costs the transistor-level cells about 2.6 s of simulation with its PWL corners
# (about 1.6 s without), so the clock is held low between the windows, as a tester may hold it.
LOWPASS = Pass("lp", 0, T_RESET, T_ENTER, T_LEAVE, T_STOP, (RESET_WINDOW, ENTRY_WINDOW, EXIT_WINDOW))

# Flops take new data only in the clocks after a pin's edge: the synchronisers, the gap counter and
# the routing settle within ten clocks. Passes whose clock runs outside the windows around reset
# release, entry and exit give corners only to the edges inside them.
PIN_WINDOWS = tuple(w[:2] for w in (RESET_WINDOW, ENTRY_WINDOW, EXIT_WINDOW))

# At tt a third pass runs the clock at 2 MHz through 23 us of settled oscillation, twenty periods
# for f_osc down to 0.92 MHz, and stops there. At 5 MHz with corners on every edge it took 14
# minutes, and at 50 MHz it would take hours (make mode_full). The gaps come from the other passes.
STRETCH = (16.9e-6, 40.1e-6, 500e-9)
CLOCKED = Pass("clocked", 0, T_RESET, T_ENTER, 1.0, 40.15e-6, (RESET_WINDOW, ENTRY_WINDOW, STRETCH),
               f_osc_from=STRETCH[0] + F_OSC_DELAY, corner_spans=PIN_WINDOWS)

# band-pass entry and exit at tt
BANDPASS = Pass("bp", 1, T_RESET, T_ENTER, 13.015e-6, 15.2e-6,
                (RESET_WINDOW, ENTRY_WINDOW, (12.96e-6, 13.22e-6, CLK_PERIOD)))

# the clock running at 50 MHz all through (make mode_full, outside CI), which may run for hours
FULL_MINUTES = 230
FULL = Pass("full", 0, T_RESET, T_ENTER, T_LEAVE, T_STOP, ((0.0, T_STOP, CLK_PERIOD),),
            f_osc_from=STRETCH[0] + F_OSC_DELAY, corner_spans=PIN_WINDOWS)

# The kit's PSP103 limits no terminal voltage, so a Newton iterate on a clock edge can run away
# to NaN when a step is long against the cells' switching (doc/failures.md). The edges of the
# tester's pins, and the clock's where flops take new data, therefore carry PWL corners every
# EDGE_STEP for EDGE_SPAN, at which ngspice places time points. A pass whose step still collapses
# runs again with the next of these settings (options, largest step). vntol is 10 uV in place of
# 1 uV in each.
SOLVER = (
    ("vntol=1e-5", 10e-9),
    ("vntol=1e-5", 5e-9),
    ("vntol=1e-5 trtol=3", 10e-9),
)

BODY = """vin vin_src 0 dc 0.70
.option {solver}
.control
set num_threads=1
tran 5n {stop} 0 {max_step}
wrdata mode_{name}.txt v(vout) v(s3) v(s4)
.endc"""


def clock_edges(windows):
    """Rising edges of the clock as (time, period): from half a period into each window, whole
    periods that end inside it. Windows must start on the grid, in order and apart."""
    rises = []
    last_stop = -math.inf
    for start, stop, period in windows:
        if not stop > start or not period > 0 or start < last_stop:
            raise ValueError(f"clock window {start} to {stop} s is empty or overlaps the one before")
        if abs(start / GRID - round(start / GRID)) > 1e-6:
            raise ValueError(f"clock window at {start} s does not start on the {GRID * 1e9:.0f} ns grid")
        rise = start + period / 2
        while rise + period / 2 + EDGE <= stop * (1 + 1e-12):
            rises.append((rise, period))
            rise += period
        last_stop = stop
    return rises


def check_pins(rises, pins):
    """Every tester edge must keep clear of both clock edges, or the logic may take it either side."""
    for pin in pins:
        for rise, period in rises:
            for edge in (rise, rise + period / 2):
                if -PIN_CLEARANCE < pin - edge < EDGE + PIN_CLEARANCE:
                    raise ValueError(f"tester edge at {pin * 1e9:.1f} ns lies on the clock edge at {edge * 1e9:.1f} ns")


def edge_points(start, low, high, corners=True):
    """One edge as PWL corners (time, level as a fraction of vdd): the straight ramp from low to
    high over EDGE, then the level held, with a corner every EDGE_STEP up to EDGE_SPAN after the
    edge starts. The corners do not change the wave; each is a breakpoint at which ngspice places
    a time point. Without corners, the ramp's two ends alone."""
    if not corners:
        return [(start, low), (start + EDGE, high)]
    count = int(round(EDGE_SPAN / EDGE_STEP))
    return [(start + k * EDGE_STEP, low + (high - low) * min(k * EDGE_STEP / EDGE, 1.0)) for k in range(count + 1)]


def pwl_source(name, node, points):
    """A PWL source from (time, level as a fraction of vdd) corners, whose times must rise."""
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError(f"{name}: PWL corners out of order")

    def level(v):
        if v == 0:
            return "0"
        return "{vdd}" if v == 1 else f"{{{v:.4g}*vdd}}"

    pairs = [f"{t:.7e} {level(v)}" for t, v in points]
    lines = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return f"{name} {node} 0 pwl(" + "\n+ ".join(lines) + ")"


def with_corners(run, t):
    """Whether the clock edge that starts at t carries the PWL corners."""
    return run.corner_spans is None or any(a <= t < b for a, b in run.corner_spans)


def tester_sources(run):
    """The clock, rst_n and test_en_in as the tester drives them: PWL sources through 1 kOhm."""
    rises = clock_edges(run.windows)
    check_pins(rises, (run.t_reset, run.t_enter, run.t_leave))
    clock = [(0.0, 0.0)]
    for rise, period in rises:
        for start, low, high in ((rise, 0.0, 1.0), (rise + period / 2, 1.0, 0.0)):
            clock += edge_points(start, low, high, with_corners(run, start))
    reset = [(0.0, 0.0)] + edge_points(run.t_reset, 0.0, 1.0)
    test_en = [(0.0, 0.0)] + edge_points(run.t_enter, 0.0, 1.0) + edge_points(run.t_leave, 1.0, 0.0)
    return "\n".join([pwl_source("vclk", "clk_src", clock), "rclk clk_src clk 1k",
                      pwl_source("vrst", "rst_src", reset), "rrst rst_src rst_n 1k",
                      pwl_source("vten", "ten_src", test_en), "rten ten_src test_en_in 1k"])


def ctrl_netlist():
    if not CTRL.is_file():
        raise deck.SimError(f"no gate-level netlist at {CTRL}: run make ctrl")
    cells = Path(deck.env("PDK_ROOT")) / deck.STDCELLS
    if not cells.is_file():
        raise deck.SimError(f"no standard-cell netlist at {cells}")
    return f".include {cells}\n{CTRL.read_text()}"


def build(run, solver=SOLVER[0]):
    options, max_step = solver
    body = tester_sources(run) + "\n" + BODY.format(solver=options, stop=run.t_stop, name=run.name,
                                                    max_step=f"{max_step:.3g}")
    return deck.build(f"Hubiq test-mode entry and exit under hubiq_ctrl ({run.name})", body, CODE,
                      fixture_name="mode_fixture.spice", extra=ctrl_netlist(),
                      params=f"mode={run.mode}")


def collapse_time(log_text):
    """Time (s) at which ngspice's step collapsed, from its log (0 for the operating point), or None
    for a run that did not."""
    if re.search(r"Timestep too small; initial timepoint", log_text):
        return 0.0
    found = re.findall(r"Timestep too small; time = ([-+0-9.eE]+)", log_text)
    if not found:
        return None
    try:
        return float(found[0])
    except ValueError as e:
        raise deck.SimError(f"unreadable collapse time {found[0]}") from e


def run_pass(run):
    """Run a pass with each solver setting in turn until one gets through; the folder that it wrote."""
    for number, solver in enumerate(SOLVER, 1):
        try:
            return deck.run(f"mode_{run.name}", build(run, solver), [f"mode_{run.name}.txt"],
                            minutes=FULL_MINUTES if run is FULL else 30)
        except deck.SimError:
            log = Path(deck.env("SIGNOFF_DIR")) / f"mode_{run.name}" / f"mode_{run.name}.log"
            at = collapse_time(log.read_text(errors="replace")) if log.is_file() else None
            if at is None:
                raise
            print(f"# {run.name}: the step collapsed at {1e6 * at:.4f} us with solver setting {number} "
                  f"({solver[0]}, largest step {1e9 * solver[1]:g} ns)")
    raise deck.SimError(f"{run.name}: the step collapsed with every solver setting")


def show(name, value):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


class Figures(NamedTuple):
    gap_ns: float
    t_osc_us: float
    decay_q_err_pct: float


def measure_pass(run, folder, vdd):
    """A pass's figures, each printed with the pass's name in front."""
    t, (vout, s3, s4) = wrdata.read(folder / f"mode_{run.name}.txt", 3)
    entry, leave = measure.break_before_make(t, s3, s4, vdd / 2, run.t_enter, run.t_leave)
    show(f"{run.name}_entry_gap_ns", 1e9 * entry)
    show(f"{run.name}_exit_gap_ns", 1e9 * leave)
    t_osc = 1e6 * measure.start_time(t, vout, run.t_enter, 0.1, 1.5e-6)
    show(f"{run.name}_t_osc_us", t_osc)
    settled = (t >= run.t_leave - 5e-6) & (t < run.t_leave)
    show(f"{run.name}_vpp_test_v", float(vout[settled].max() - vout[settled].min()))

    f_osc = None
    if run.f_osc_from is not None:
        f_osc = clocked_f_osc(run, t, vout)

    closed = measure.edge_time(t, s3, vdd / 2, run.t_leave, rising=True)
    decay = measure.decay_pole_pair(t, vout, closed + FIT_DELAY, closed + FIT_DELAY + FIT_SPAN, FIT_STEP)
    show(f"{run.name}_decay_f0_hz", decay.f0)
    show(f"{run.name}_decay_q", decay.q)
    q_err = 100 * abs(decay.q / Q_TARGET - 1)
    show(f"{run.name}_decay_q_err_pct", q_err)
    return Figures(1e9 * min(entry, leave), t_osc, q_err), f_osc


def measure_clocked(run, folder):
    """f_osc over GATE_CROSSINGS periods with the clock running, from a pass that stops before exit."""
    t, (vout, _, _) = wrdata.read(folder / f"mode_{run.name}.txt", 3)
    show(f"{run.name}_t_osc_us", 1e6 * measure.start_time(t, vout, run.t_enter, 0.1, 1.5e-6))
    return clocked_f_osc(run, t, vout)


def clocked_f_osc(run, t, vout):
    crossings, _ = measure.mean_crossings(t, vout, run.f_osc_from, design.GATE_CROSSINGS)
    if not clocked(run.windows, crossings[0], crossings[-1]) or crossings[-1] >= min(run.t_leave, run.t_stop):
        raise measure.MeasureError(f"{run.name}: the f_osc crossings leave the clocked stretch")
    f_osc = design.GATE_CROSSINGS / float(crossings[-1] - crossings[0])
    show(f"{run.name}_f_osc_hz", f_osc)
    return f_osc


def clocked(windows, start, stop):
    """Whether one clock window covers start to stop."""
    return any(a <= start and stop <= b for a, b, _ in windows)


def combine(figures):
    """The worst of the passes' figures, given as {pass: Figures}: the shortest gap, the slowest
    start and the largest Q error."""
    if not figures:
        raise measure.MeasureError("combine: no passes")
    gap = {name: -f.gap_ns for name, f in figures.items()}
    start = {name: f.t_osc_us for name, f in figures.items()}
    q_err = {name: f.decay_q_err_pct for name, f in figures.items()}
    return Figures(-measure.worst(gap)[1], measure.worst(start)[1], measure.worst(q_err)[1])


def pole_pair_f0():
    """Low-pass f0 from the AC response of the same part under the standard fixture."""
    text = deck.build("Hubiq low-pass AC for the mode bench's K", trim_bench.AC_BODY, CODE)
    folder = deck.run("mode_ac", text, ["ac.txt"])
    f, (h,) = wrdata.read(folder / "ac.txt", 1, is_complex=True)
    return measure.lowpass_pole_pair(f, h).f0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true", help="one low-pass pass with the clock running all through")
    args = parser.parse_args(argv)
    vdd = float(deck.env("SIGNOFF_VDD"))
    if args.full:
        runs = [FULL]
    elif deck.env("SIGNOFF_CORNER") == "tt":
        runs = [LOWPASS, BANDPASS, CLOCKED]
    else:
        runs = [LOWPASS]

    # the passes run side by side, one ngspice thread each
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        folders = list(pool.map(run_pass, runs))

    figures = {}
    f_osc = None
    for run, folder in zip(runs, folders):
        if run is CLOCKED:
            f_osc = measure_clocked(run, folder)
            continue
        figures[run.name], found = measure_pass(run, folder, vdd)
        f_osc = found if found is not None else f_osc

    # K with the clock running, against the pole pair of the same part
    if f_osc is not None:
        f0 = pole_pair_f0()
        k, k_err = measure.k_error_pct(f_osc, f0, design.K_DESIGN)
        show("f0_hz", f0)
        show("f_osc_hz", f_osc)
        show("k", k)
        show("k_err_pct", abs(k_err))

    worst = combine(figures)
    show("gap_ns", worst.gap_ns)
    show("t_osc_us", worst.t_osc_us)
    show("decay_q_err_pct", worst.decay_q_err_pct)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, deck.SimError, ValueError) as e:
        sys.exit(f"mode: {e}")

"""Mode bench: hubiq_ctrl's gate-level netlist clocks the filter into test mode and out again."""

import math
import re
from pathlib import Path

from hubiq import deck, measure, wrdata

CTRL = deck.ROOT / "build" / "ctrl" / "hubiq_ctrl.spice"
CODE = 11
Q_TARGET = 1 / math.sqrt(2)

# reset, then the tester raises test_en_in, and drops it after the 40 us that a start may take;
# its edges fall between clock edges
T_RESET = 0.325e-6
T_ENTER = 1.025e-6
T_LEAVE = 43.025e-6
T_STOP = 45.25e-6

# The 10 MHz clock runs through reset and entry, and from just before exit until 1 us after it. It
# is held low while the part oscillates and while it settles, as a tester may hold it, because each
# clock edge costs the transistor-level cells about half a second of simulation. The oscillation
# itself, and its count, are the osc and trim benches'.
CLK_PERIOD = 100e-9
CLK_EDGE = 1e-9
CLK_WINDOWS = [(0.0, T_ENTER + 0.8e-6), (T_LEAVE - 0.2e-6, T_LEAVE + 1.0e-6)]

# the decay is fitted from 100 ns after S3 closes, over about one and a half periods at 1 MHz
FIT_DELAY = 0.1e-6
FIT_SPAN = 1.5e-6
FIT_STEP = 5e-9

# The whole filter with the gate-level logic now and then stops with 'timestep too small' at vdd,
# about 0.3 ns into an edge of the clock or a tester pin: the Newton iterate runs away, since the
# kit's PSP103 limits no terminal voltage, and which edge it hits moves with every solver setting
# and every circuit change (doc/failures.md). A run whose step collapses runs again with the next
# of these settings (options, largest step). vntol is 10 uV in place of 1 uV in each.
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
wrdata mode.txt v(vout) v(s3) v(s4)
.endc"""


def clock_source():
    """The clock as a PWL source, rising at half a period into each window."""
    points = [(0.0, 0.0)]
    for start, stop in CLK_WINDOWS:
        rise = start + CLK_PERIOD / 2
        while rise + CLK_PERIOD / 2 + CLK_EDGE <= stop:
            fall = rise + CLK_PERIOD / 2
            points += [(rise, 0.0), (rise + CLK_EDGE, 1.0), (fall, 1.0), (fall + CLK_EDGE, 0.0)]
            rise += CLK_PERIOD
    pairs = [f"{t:.7e} {'{vdd}' if level else '0'}" for t, level in points]
    lines = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "vclk clk_src 0 pwl(" + "\n+ ".join(lines) + ")\nrclk clk_src clk 1k"


def ctrl_netlist():
    if not CTRL.is_file():
        raise deck.SimError(f"no gate-level netlist at {CTRL}: run make ctrl")
    cells = Path(deck.env("PDK_ROOT")) / deck.STDCELLS
    if not cells.is_file():
        raise deck.SimError(f"no standard-cell netlist at {cells}")
    return f".include {cells}\n{CTRL.read_text()}"


def build(solver=SOLVER[0]):
    options, max_step = solver
    body = clock_source() + "\n" + BODY.format(solver=options, stop=T_STOP, max_step=f"{max_step:.3g}")
    return deck.build("Hubiq test-mode entry and exit under hubiq_ctrl", body, CODE,
                      fixture_name="mode_fixture.spice", extra=ctrl_netlist(),
                      params=f"t_reset={T_RESET} t_enter={T_ENTER} t_leave={T_LEAVE}")


def collapse_time(log_text):
    """Time (s) at which ngspice's step collapsed, from its log, or None for a run that did not."""
    if re.search(r"Timestep too small; initial timepoint", log_text):
        return 0.0
    found = re.findall(r"Timestep too small; time = ([-+0-9.eE]+)", log_text)
    if not found:
        return None
    try:
        return float(found[0])
    except ValueError as e:
        raise deck.SimError(f"unreadable collapse time {found[0]}") from e


def run_mode():
    """Run the deck with each solver setting in turn until one gets through; the folder it wrote."""
    for number, solver in enumerate(SOLVER, 1):
        try:
            return deck.run("mode", build(solver), ["mode.txt"])
        except deck.SimError:
            log = Path(deck.env("SIGNOFF_DIR")) / "mode" / "mode.log"
            at = collapse_time(log.read_text(errors="replace")) if log.is_file() else None
            if at is None:
                raise
            print(f"# the step collapsed at {1e6 * at:.4f} us with solver setting {number} ({solver[0]}, "
                  f"largest step {1e9 * solver[1]:g} ns)")
    raise deck.SimError("the step collapsed with every solver setting")


def show(name, value):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def main():
    vdd = float(deck.env("SIGNOFF_VDD"))
    folder = run_mode()
    t, (vout, s3, s4) = wrdata.read(folder / "mode.txt", 3)

    entry, leave = measure.break_before_make(t, s3, s4, vdd / 2, T_ENTER, T_LEAVE)
    show("entry_gap_ns", 1e9 * entry)
    show("exit_gap_ns", 1e9 * leave)
    show("gap_ns", 1e9 * min(entry, leave))

    show("t_osc_us", 1e6 * measure.start_time(t, vout, T_ENTER, 0.1, 1.5e-6))
    settled = (t >= T_LEAVE - 5e-6) & (t < T_LEAVE)
    show("vpp_test_v", float(vout[settled].max() - vout[settled].min()))

    closed = measure.edge_time(t, s3, vdd / 2, T_LEAVE, rising=True)
    decay = measure.decay_pole_pair(t, vout, closed + FIT_DELAY, closed + FIT_DELAY + FIT_SPAN, FIT_STEP)
    show("decay_f0_hz", decay.f0)
    show("decay_q", decay.q)
    show("decay_q_err_pct", 100 * abs(decay.q / Q_TARGET - 1))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, deck.SimError) as e:
        raise SystemExit(f"mode: {e}")

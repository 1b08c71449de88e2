# Control logic (hubiq_ctrl)

hubiq_ctrl is the filter's digital front. It registers the code and mode pins on the chip clock,
passes the test enable through a two-flop synchroniser, and drives the router switches and both
trim banks from its own flops. The analog top takes s1 to s4 and trim[4:0] as ports, so every
switch edge the filter sees comes from one flop.

## Clock and reset

clk is the host chip's clock, taken from its clock tree. hubiq_ctrl has no oscillator of its own.
Any frequency up to 50 MHz may be used, and the flow's SDC (flow/constraint.sdc) times exactly
that: a 20 ns period with 0.2 ns of uncertainty and a 5% derate. A slower clock lengthens the gap
and the latencies below in proportion. The clock may be stopped and restarted at any time.

rst_n is asserted asynchronously and released synchronously. It clears a two-flop reset
synchroniser at once, and the synchroniser's output clears every other flop at once. After rst_n
rises, that output follows on the second clock edge, so the rest of the logic always leaves reset
on a clock edge. The flow times recovery and removal from the synchroniser to every cleared flop.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | host chip's clock, 50 MHz at most |
| rst_n | in | reset, active low, asserted asynchronously and released through a synchroniser |
| trim_in[4:0] | in | trim code, synchronous to clk |
| mode_in | in | 0 low-pass, 1 band-pass, synchronous to clk |
| test_en_in | in | test mode enable from the tester, asynchronous; tie or pull low when unused |
| s1 to s4 | out | router switch enables, 1 closes the switch |
| trim[4:0] | out | code to both trim banks |

We declare trim_in and mode_in synchronous to clk, since the host writes them from registers on
the same clock and the tester reaches them through those registers. The SDC gives them 20% of the
period as input delay. Taking them only on two agreeing samples would protect a host that drives
them from another clock, but it doubles the flops (28 against 16 after the flow's hold buffers
are counted as well) and so the simulation time of every transistor-level bench that runs the
logic. A host that drives them asynchronously must synchronise them itself.

## Registers

| register | reset | note |
|---|---|---|
| reset_sync[1:0] | 0 | reset synchroniser, cleared by rst_n alone |
| trim | 11 | takes trim_in on every edge, all five bits together |
| mode | 0 | takes mode_in |
| test_sync[1:0] | 0 | synchroniser for test_en_in |
| s1, s2, s3, s4 | 0, 0, 0, 0 | every switch open; s3 and s4 also hold the routing state |
| gap_left[1:0] | 3 | clocks left in the gap |

## Switch routing

| routing | s1 | s2 | s3 | s4 |
|---|---|---|---|---|
| normal, low-pass | 1 | 0 | 1 | 0 |
| normal, band-pass | 0 | 1 | 1 | 0 |
| gap (and reset) | 0 | 0 | 0 | 0 |
| test | 0 | 0 | 0 | 1 |

We keep the routing state in s3 and s4 themselves. Whenever the synchronised enable differs from
the current routing, the next edge opens every switch and loads the gap counter, and four clocks
later the logic closes whatever the enable then asks for. So S3 and S4 are both open for exactly
four clocks on entry and on exit, and S1 or S2 only ever close together with S3. On entry S1 or
S2 opens on the same edge as S3.

The gap must last at least 50 ns at the fastest clock. At 50 MHz that is 2.5 clocks, and we round
up and add one clock (GAP_CLOCKS = 4, 80 ns at 50 MHz), which leaves room for the switches' own
turn-off and a clock that runs slightly fast.

Reset opens every switch at once, from any routing, and releases into a whole gap. For example, a
reset in test routing opens S4 as rst_n falls, and S3 closes no earlier than six clocks after
rst_n rises (two for the reset synchroniser, four for the gap). If test_en_in is still high then,
the gap ends in test routing instead.

With the enable rising between two edges, s1 to s3 fall on the third edge (two synchroniser
stages, then the routing flop) and s4 rises four edges later. An enable pulse that is gone by the
end of the gap just opens S3 for one gap, and S4 never closes. A mode change during test mode is
taken when normal routing returns.

Every input must be driven. An unknown trim bit reaches its own trim output and an unknown mode
reaches s1 and s2 in normal routing. A floating test_en_in can be taken as high and start the
oscillation, so the datasheet asks for it to be tied or pulled low when it is not used.

## Verification

`python3 -m hubiq.ctrl_tb` compiles the RTL with its testbench (rtl/hubiq_ctrl_tb.sv) in Icarus
at 50 MHz and prints `failures = N`. The testbench compares every output on every clock with a
cycle model of its own (reset synchroniser, synchroniser, gap counter and routing), and fails on
any unknown output, also with all inputs unknown during reset. A monitor on the outputs alone
wakes on every change of s3 and s4 and fails when one closes while the other is not open, or less
than the gap after the other opened. It keeps its history across reset, so a reset that closed S3
as S4 opened would be caught.

The directed cases are reset with every input unknown and the gap after release, a reset in
mid-cycle, all codes, both modes, entry and exit in both modes, a reset in test routing with the
enable dropped and with it held, mode and code changes in test mode, enable pulses and drops of
one to seven clocks, and a phase with unknown inputs. That phase drives X and then Z on each input
in turn (each trim bit, mode_in, test_en_in and rst_n), in normal and in test routing. An unknown
trim bit may reach only its own trim output, an unknown mode only s1 and s2, and an unknown enable
or reset nothing at all; every output must be known two clocks after the pin is driven again.
Then come 20000 random cycles from a fixed seed with rare asynchronous resets. Because Icarus
takes an unknown condition as false, an unknown enable holds the routing in the RTL, while a real
floating pin can be read either way. Either way the routing passes through the gap.

`python3 -m hubiq.ctrl_flow` takes the RTL through the kit's OpenROAD flow (flow/config.mk,
flow/constraint.sdc) with the slow and fast Liberty of the kit's standard cells and a 5% derate.
It then times 6_final.odb with its SPEF at one corner at a time and prints the worst setup and hold
slack, and the sum of detailed-routing violations, antenna violations and errors of the platform's
KLayout deck. The deck's global density rules are left out, because they judge a whole chip after
its fill. Run alone, the deck finds 13 density errors on the block.

`make ctrl` runs the flow into build/flow and writes the gate-level netlist as kit standard
cells to build/ctrl/hubiq_ctrl.spice (tools/ctrl_spice.py). `make ctrl_check` clocks that netlist
alone in ngspice at tt and 50 MHz, through 1 kOhm with 1 ns edges, and checks the reset values, the
gap after release, a code change, entry, a reset in test routing with the enable held, and exit.

## Mode bench

The mode bench (hubiq/mode_bench.py) runs the filter with this netlist as its front, through the
tester's pins with 1 kOhm and 1 ns edges, with the 100 pF of decoupling that the datasheet asks
for beside the logic. Its passes run side by side, one ngspice thread each:

| pass | corners | clock | figures |
|---|---|---|---|
| lp | tt, ss_cold, ff_hot | 50 MHz around reset release, entry and exit, held low in between | gaps, start, settled swing, decay f0 and Q |
| bp | tt | the same, with mode_in = 1 | the same |
| clocked | tt | 50 MHz around reset release and entry, then 2 MHz through 23 us of settled oscillation, where the pass stops | f_osc over twenty settled periods, and K against the low-pass pole pair of the same part |

The rows take the shortest gap, the slowest start and the largest decay Q error over the lp and bp
passes. K's pole pair comes from an AC run of the same part under the standard fixture.

The clock is held between the windows because every clock edge costs the transistor-level cells
about 1.6 s of simulation, and 2.6 s with the PWL corners below. For the same reason the clocked
stretch runs at 2 MHz: at 5 MHz, with corners on every edge, the clocked pass took 14 minutes at
tt, and twenty settled periods at 50 MHz would take over an hour.

The edges of rst_n and test_en_in, and the clock's edges in the windows around reset release,
entry and exit, are written as PWLs with a corner each 0.1 ns over the 1 ns ramp and 0.6 ns after
it. The corners do not change the wave. ngspice places a time point at each, so it steps through
the flops' switching in short steps. Without them, the Newton iteration ran away to NaN on a clock
edge (the kit's PSP103 limits no terminal voltage) and the bench stopped at every corner
(doc/failures.md). Flops take new data only in the clocks after a pin's edge, so the clocked
stretch and the middle of `make mode_full` go without corners; at 2.5 MHz this gave the same K to
0.002%. A pass whose step still collapses runs again with a 5 ns largest step, then with trtol 3,
and prints the collapse.

The largest step is 10 ns. With 20 ns, f_osc in the clocked pass read 0.26% lower and the decay
Q at ss_cold 0.7% higher, so the figures carry an error of that order from the time step.

`make mode_full` runs the low-pass pass at tt with the clock at 50 MHz all through (2259 clock
periods, signoff/mode_full.toml), outside CI. Its clock edges carry the PWL corners only in the
windows around reset release, entry and exit, as in the clocked pass.

## Results

From `signoff sim signoff/hubiq.toml ctrl_tb --corner tt` and `ctrl_flow --corner tt` on this
RTL, and `make ctrl_check`:

| figure | value |
|---|---|
| testbench failures | 0 |
| testbench failures with the planted overlap (tests/cases/fault_logic_s3_s4_overlap.patch) | 2842 |
| worst setup slack (slow, fast) | 14.74 ns, 15.32 ns |
| worst hold slack (slow, fast) | 0.587 ns, 0.110 ns |
| routing, antenna and DRC violations | 0 |
| cells after the flow | 16 flops, 18 hold buffers, 85 cells in all |
| flow wall time, one core | about 1 minute |
| gate-level gap on entry and exit at 50 MHz, tt | 80.1 ns, 80.0 ns |
| gate-level S3 close after reset release, tt | 116.1 ns |

From `signoff sim signoff/hubiq.toml mode --corner C`, the three corners side by side with up to
six ngspice runs on the 8 cores, on the filter with its drawn core extracted and the other cells
as schematics:

| pass, corner | entry gap | exit gap | start from test_en_in | settled swing | decay Q error | wall time |
|---|---|---|---|---|---|---|
| lp, tt | 80.06 ns | 79.97 ns | 1.471 us | 0.267 Vpp | 2.14% | 341 s |
| bp, tt | 80.06 ns | 79.97 ns | 1.361 us | 0.267 Vpp | 1.29% | 235 s |
| lp, ss_cold | 80.10 ns | 79.95 ns | 2.285 us | 0.233 Vpp | 1.30% | 342 s |
| lp, ff_hot | 80.05 ns | 79.97 ns | 1.722 us | 0.233 Vpp | 1.08% | 325 s |

Each pass ran with the first solver setting, with corners on every clock edge. With corners only
in the windows and the clocked stretch at 2 MHz (this release), the clocked pass at tt (395 s)
gives f_osc 951.70 kHz against the pole pair's 1.0078 MHz, K 0.94430, 0.053% from K_DESIGN
(0.9438), where the osc bench, with the clock stopped, gives 0.042% (k_spread at tt in the
sign-off run at c7775fd). Earlier clocked passes gave K 0.94434 at 5 MHz and 0.94432 at 2.5 MHz.

`make mode_full` ran once, at commit 14ea1c2, at the lowest priority beside other runs: 136 minutes
wall time (118 minutes of CPU), with the first solver setting. With the clock at 50 MHz from 0 to
45.2 us it gives entry and exit gaps of 80.06 and 79.97 ns, a start 1.466 us after test_en_in,
a settled swing of 0.267 Vpp, and a decay Q error of 2.13%. f_osc over twenty periods from
17.4 us is 952.63 kHz, so K is 0.94523, 0.15% from K_DESIGN, against 0.053% with the clock at
2 MHz in the clocked pass and 0.042% with the clock stopped.

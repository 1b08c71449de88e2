# Control logic (hubiq_ctrl)

hubiq_ctrl is the filter's digital front. It registers the code and mode pins on the chip clock,
passes the test enable through a two-flop synchroniser, and drives the router switches and both
trim banks from its own flops. The analog top takes s1 to s4 and trim[4:0] as ports, so every
switch edge the filter sees comes from one flop.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | chip clock (10 MHz in the analog benches, timed at 50 MHz) |
| rst_n | in | asynchronous reset, active low |
| trim_in[4:0] | in | trim code, synchronous to clk |
| mode_in | in | 0 low-pass, 1 band-pass, synchronous to clk |
| test_en_in | in | test mode enable from the tester, asynchronous |
| s1 to s4 | out | router switch enables, 1 closes the switch |
| trim[4:0] | out | code to both trim banks |

## Registers

| register | reset | note |
|---|---|---|
| trim | 11 | takes trim_in on every edge, all five bits together |
| mode | 0 | takes mode_in |
| test_sync[1:0] | 0 | synchroniser for test_en_in |
| s1, s2, s3, s4 | 1, 0, 1, 0 | low-pass routing; s3 and s4 also hold the routing state |

## Switch routing

| routing | s1 | s2 | s3 | s4 |
|---|---|---|---|---|
| normal, low-pass | 1 | 0 | 1 | 0 |
| normal, band-pass | 0 | 1 | 1 | 0 |
| gap | 0 | 0 | 0 | 0 |
| test | 0 | 0 | 0 | 1 |

We keep the state in s3 and s4 themselves. Whenever the synchronised enable differs from the
current routing, the next edge opens every switch, and the edge after that closes whatever the
enable then asks for. So S3 and S4 are both open for exactly one clock on entry and on exit, and
S1 or S2 only ever close together with S3. On entry S1 or S2 opens on the same edge as S3.

With the enable rising between two edges, s1 to s3 fall on the third edge (two synchroniser
stages, then the routing flop) and s4 rises on the fourth. At 10 MHz that is a 100 ns gap. An
enable pulse that is gone by the end of the gap just opens S3 for one clock, and S4 never closes.
A mode change during test mode is taken when normal routing returns.

## Verification

`python3 -m hubiq.ctrl_tb` compiles the RTL with its testbench (rtl/hubiq_ctrl_tb.sv) in Icarus
and prints `failures = N`. The testbench compares every output on every clock with a cycle model
of its own, fails on any unknown output (also with all inputs unknown during reset), and watches
the outputs alone for S3 and S4 closed together, a missing gap and a gap longer than one clock.
It runs directed sequences (reset, all codes, entry and exit in both modes, mode and code changes
in test mode, short enable pulses and drops) and 20000 random cycles from a fixed seed with rare
asynchronous resets.

`python3 -m hubiq.ctrl_flow` takes the RTL through the kit's OpenROAD flow (flow/config.mk,
flow/constraint.sdc) with the slow and fast Liberty of the kit's standard cells and a 5% derate.
It then times 6_final.odb with its SPEF at one corner at a time and prints the worst setup and hold
slack, and the sum of detailed-routing violations, antenna violations and errors of the platform's
KLayout deck. The deck's global density rules are left out, because they judge a whole chip after
its fill. Run alone, the deck finds 13 density errors on the block.

`make ctrl` runs the flow into build/flow and writes the gate-level netlist as kit standard
cells to build/ctrl/hubiq_ctrl.spice (tools/ctrl_spice.py). `make ctrl_check` clocks that netlist
alone in ngspice at tt, through 1 kOhm with 1 ns edges at 10 MHz, and checks the reset values, a
code change and the gap on entry and exit.

## Results

From `signoff sim signoff/hubiq.toml ctrl_tb` and `ctrl_flow` on this RTL, and `make ctrl_check`:

| figure | value |
|---|---|
| testbench failures | 0 |
| worst setup slack (slow, fast) | 14.81 ns, 15.35 ns |
| worst hold slack (slow, fast) | 0.636 ns, 0.149 ns |
| routing, antenna and DRC violations | 0 |
| flow wall time, one core | about 1 minute |
| gate-level gap on entry and exit, tt | 100.0 ns, 100.0 ns |

# Hubiq

Hubiq is a trimmed 1.00 MHz continuous-time biquad for IHP SG13G2. It low-passes the
inductor-current sense signal of a power-management chip ahead of its telemetry ADC, and it
holds its corner to 5% after a production trim. The filter is built from two current
differencing buffered amplifiers (CDBAs) whose PMOS devices are all dynamic-threshold (bulk on
gate), six rppd resistors and two trimmed cap_cmim banks. A constant-gm bias feeds both CDBAs.
In test mode a router makes the filter oscillate near f0, so a tester trims it by counting a
frequency and writes one 5-bit code to both banks.

```
 vin --R1--[S1]-> P1  .--------.  W1 --R2----------> P2  .--------.  W2 = vout --> ADC (2 pF)
                      | CDBA1  |                          | CDBA2  |
 vout ---R3-----> N1  |        |  vin --R2b--[S2]--> P2   |        |
                      '---Z1---'  vout --R4a---------> N2 '---Z2---'
                          |       vout --R4b--[S3 to N2 | S4 to P2]     |
                    C1 bank (trim)   transconductor: vout less its mean -> P2, N2 (test only)
                                                                    C2 bank (trim)
 hubiq_bias (constant-gm beta multiplier) -> ib1, ib2 (CDBAs), ib3 (router reference)
```

The low-pass response is w0 = 1/(C sqrt(R_A R_B)) and Q = sqrt(R_B/R_A), with R_A = R1 = R3 and
R_B = R2 = R2b = R4a || R4b. The switch enables s1 to s4 select low-pass (s1, s3) or band-pass
(s2, s3), and test mode (s4 alone) moves R4b from N2 to P2 and enables a transconductor from vout into CDBA2's inputs, so
the loop oscillates and settles at 0.2 to 0.3 Vpp. The transconductor sees vout through a 6 pF
capacitor and a 2 MOhm resistor, so an output offset of tens of millivolts does not reach it. Its
currents are copies of VCM across an rppd resistor, so its gain follows the filter's resistors,
and a two-sided current clip sets the amplitude. The tester counts the oscillation, which runs at
K = 0.951 times the low-pass f0, and writes the code (see hubiq/tester.py).

CDBA2's N transfer and W buffer sit inside the damping loop, where their lag would move Q and f0.
Small phase-advance capacitors across R4a and R4b (in hubiq_rnet) cancel it.

## Results

The tables below are written by `make datasheet` (tools/datasheet_table.py) from the last full
sign-off runs, `signoff run signoff/hubiq.toml` and `signoff run signoff/hubiq_core.toml`, whose
commit, verdicts and wall time are given here:

<!-- run -->

The corners are tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_hot (ff,
1.32 V, 105 C, fast passives), with ten fixed-seed mismatch samples where a row asks for them.
Every whole-filter figure comes from the extracted layout of hubiq_cdba (Magic, wire capacitance)
with the bias, banks, resistors, router and hubiq_ctrl's cells as schematics; signoff labels such
a run "schematic" because not every cell is drawn. Model figures come from hubiq/model.py with its
parameters from block benches run by the model bench at the same corner (doc/model.md). Each
worst figure is over the corners, points and samples that its row runs. The datasheet
(doc/datasheet.md) holds the same tables.

<!-- table hubiq -->
<!-- end table -->

The drawn core, with zero DRC errors in the kit's deck and an LVS match, and these rows on the
extracted hubiq_cdba alone:

<!-- table hubiq_core -->
<!-- end table -->

The cdba bench prints the rest of the core's terminal figures in the same run. At tt (`signoff
sim signoff/hubiq.toml cdba --corner tt`): beta_P 0.994, beta_N 0.984, alpha 0.996, Rz 1.45 MOhm,
Cz 0.27 pF, Zw 70 Ohm, Zin 103 Ohm at P and 172 Ohm at N at 1 MHz. At ss_cold Zw is 111 Ohm and
Zin at N 218 Ohm, above the 100 and 150 Ohm that the plan budgets; the resistors R3 and R4 were
set with them, and the fitted Q holds.

The planted faults, each a patch in tests/cases that signoff applies to a copy:

| fault | slip | caught by |
|---|---|---|
| fault_circuit | trim bits 3 and 4 crossed into the C1 bank | trim_step on the codes bench |
| fault_circuit_model | the N copy's Z cascode (M31) with its gate on vdd, so Rz falls from 1.45 MOhm to about 70 kOhm and the test mode stops oscillating | not counted: k_spread has no value at any corner rather than a missed one, so it stands in signoff/pending (doc/attempts/fault_circuit_model.md) |
| fault_layout | the input followers' n-well merged with the W follower's | LVS |
| fault_logic | S4 closing while S3 is still closed on test-mode entry | ctrl_bench (Icarus) |

`signoff/pending` gives the reason for every open row. The crossing runs (`make crossings`,
outside CI) are kept in `doc/crossings.md`, with every result.

![Low-pass response at tt](doc/plots/lp_tt.png)

The plot is written by `make lp` (tools/plot_lp.py) from the low-pass bench at tt. The
datasheet's curves are written by `make datasheet` from the sign-off run.

![Layout of hubiq_cdba](doc/plots/hubiq_cdba_layout.png)

## Use

`signoff` (the project's sign-off command, on PATH) is required, with ngspice 45, xschem,
KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, and the IHP
SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN
means every failing item is listed in `signoff/pending`.

```
make lp      # set up, then run the low-pass bench at typical and plot it to doc/plots/lp_tt.png
make test    # unit tests, then the whole sign-off run, printing signoff/pending
```

`make datasheet` writes the datasheet's and this page's tables and the datasheet's plots from the
runs that `make test` left in build/signoff. `make ctrl` takes hubiq_ctrl through the flow into
build/flow and writes its gate-level netlist in kit cells. `make crossings` runs each block's
shortest bench at the crossing corners and writes `doc/crossings.md`. None of these is part of CI
beyond what `make test` needs.

## Ports

The IP is two cells. hubiq is the analog filter, and hubiq_ctrl (rtl/hubiq_ctrl.sv, doc/ctrl.md)
registers the pins on the chip clock and drives the filter's switches and code from its flops.

| pin | cell | direction | function |
|---|---|---|---|
| vdd, vss | both | supply | 1.08 to 1.32 V |
| vcm | hubiq | input | 0.70 V reference; it supplies the replica followers' current (see below) |
| vin | hubiq | input | signal, 0.70 V common mode; the input resistors assume a 1 kOhm source |
| vout | hubiq | output | W2, drives the ADC's 2 pF and the feedback resistors |
| clk, rst_n | hubiq_ctrl | input | chip clock; asynchronous reset to low-pass with code 11 |
| trim_in[4:0], mode_in | hubiq_ctrl | input | trim code; 0 low-pass, 1 band-pass |
| test_en_in | hubiq_ctrl | input | oscillation test mode, asynchronous, through a two-flop synchroniser |
| s1, s2, s3, s4 | hubiq_ctrl to hubiq | logic | R1 to P1, R2b to P2, R4b to N2, R4b to P2 with the transconductor on |
| trim[4:0] | hubiq_ctrl to hubiq | logic | code for both banks |

S3 and S4 are never on together. On test-mode entry hubiq_ctrl opens S1 to S3 one clock before
S4 closes, and exit runs the same way in reverse. The filter's benches drive s1 to s4 and the code
as flops would, through 1 kOhm with 1 ns edges, and the mode bench drives them from hubiq_ctrl's
gate-level netlist.

VCM supplies the replica followers of both CDBAs, so it must source current: 5.6 uA at tt and
up to 9.5 uA at ff_hot (the row vcm_current holds it to 10 uA). Drive it from a reference with at
most 1 kOhm of output resistance; the benches use 0.70 V through 1 kOhm with 10 pF, which costs
under 10 mV. A 50 kOhm divider is not enough: in a trial run at tt VCM fell to 0.46 V and f0 to
0.65 MHz.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | xschem leaf schematics; hubiq_rnet and hubiq_trimbank are typed out by tools/gen_rnet.py and tools/gen_trimbank.py |
| spice/hubiq.spice | hand-written top level; its switch enables and code come from flops |
| layout/hubiq_cdba.py | KLayout script that draws hubiq_cdba from its schematic netlist with the kit's PCells |
| benches/ | ngspice decks and the common fixtures (pins through 1 kOhm, VCM network, ADC load, the filter, and hubiq_ctrl for the mode bench) |
| hubiq/ | measurements, the tester procedure, the model of errors and noise, the command benches (trim, bulk, loop, model, mode, ctrl_tb, ctrl_flow) and the layout rule script |
| rtl/ | hubiq_ctrl and its self-checking Icarus testbench |
| flow/ | OpenROAD-flow-scripts configuration and constraints for hubiq_ctrl |
| tools/ | generators of the rnet, the trim bank and hubiq_ctrl's SPICE netlist, and the plot and table writers |
| signoff/ | sign-off configurations (the filter, and the drawn core), the locked limits copy, and the pending list |
| crossings/ | corners of the crossing runs, outside sign-off |
| tests/ | pytest for every measurement, the tester procedure and the rule script; inputs and fault patches in tests/cases |
| doc/ | datasheet, design review table, design values, design failures, the model, the control logic, crossing runs, plots |

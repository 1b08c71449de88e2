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
and a two-sided current clip sets the amplitude. Most of the clip current is V/R too, and a fifth
of it comes from the bias block's constant-gm current, which makes up the swing that the clip
loses when hot. The tester counts the oscillation at code 11, where it runs at K = 0.944 times
the low-pass f0, and writes the code (see hubiq/tester.py).

CDBA2's N transfer and W buffer sit inside the damping loop, where their lag would move Q and f0.
Small phase-advance capacitors across R4a and R4b (in hubiq_rnet) cancel it.

Below f0 the loop turns any current that the supply drives into CDBA1's Z node into vout through
R3. The P copy's PMOS mirror has its input on a node that follows vdd, so two NMOS cascodes stand
under it, and the PMOS gate biases are decoupled to vdd. At the three sign-off corners the filter
rejects supply ripple by 45.3 dB or more up to 100 kHz, but only by about 31 dB near f0
(doc/attempts/psrr.md). At 1.08 V and 105 C it rejects less than 40 dB below 100 kHz.

## Results

The tables below are written by `make datasheet` (tools/datasheet_table.py) from the last full
sign-off runs, `signoff run signoff/hubiq.toml` and `signoff run signoff/hubiq_core.toml`, whose
commit, verdicts and wall time are given here:

commit 40aa93c, run by `.ci/run` in a fresh clone with an empty HOME on 8 cores. The core's
configuration ended SIGNOFF PASS. The filter's ended SIGNOFF OPEN, with every row met at every
corner and sample but psrr, the supply rejection near f0, which is on the pending list, and all
five planted faults of the filter and the core's layout fault caught. The whole CI job took 26.4
minutes (the filter's spec check 22.0 minutes, its faults 2.6 minutes); see "CI time" below.

The corners are tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_hot (ff,
1.32 V, 105 C, fast passives), with ten fixed-seed mismatch samples where a row asks for them.
Every whole-filter figure comes from the extracted layout of hubiq_cdba (Magic, wire capacitance)
with the bias, banks, resistors, router and hubiq_ctrl's cells as schematics; signoff labels such
a run "schematic" because not every cell is drawn. Model figures come from hubiq/model.py with its
parameters from block benches run by the model bench at the same corner (doc/model.md). Each
worst figure is over the corners, points and samples that its row runs. The datasheet
(doc/datasheet.md) holds the same tables.

<!-- table hubiq -->
| row | about | limit | typical (tt) | worst | where | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| main_tt | Low-pass f0 at the nominal trim code, typical corner (design centre) | at least 950000, at most 1050000 | 1.008e+06 | 1.008e+06 | tt | Hz | transistors, extracted core | met on the schematic |
| main_corners | Low-pass attenuation at 10 MHz against 10 kHz, nominal code | at least 30 | 40.1 | 36.54 | ff_hot | dB | transistors, extracted core | met on the schematic |
| trimmed_f0 | Low-pass f0 error with the code that the tester procedure picks at 27 C, at each supply and temperature | at most 5 | - | 1.722 | ss_cold temp=105 vdd=1.08 | % | transistors, extracted core | met on the schematic |
| trimmed_f0_mc | Trimmed low-pass f0 error over mismatch | at most 5 | - | 1.099 | tt sample 1 | % | transistors, extracted core | met on the schematic |
| lp_q | Worst low-pass Q error against 0.707 over all 32 trim codes | at most 15 | 3.373 | 3.808 | ss_cold | % | transistors, extracted core | met on the schematic |
| lp_q_mc | Worst low-pass Q error over all trim codes, over mismatch | at most 15 | - | 5.498 | tt sample 2 | % | transistors, extracted core | met on the schematic |
| trim_span_fast | f0 at trim code 0 (least C): covers RC 30% above nominal | at least 1300000 | 1.367e+06 | 1.367e+06 | tt | Hz | transistors, extracted core | met on the schematic |
| trim_span_slow | f0 at trim code 31 (most C): covers RC 30% below nominal | at most 700000 | 6.814e+05 | 6.814e+05 | tt | Hz | transistors, extracted core | met on the schematic |
| thd | THD at 100 kHz for a 200 mVpp low-pass output | at most -40 | -57.15 | -47.6 | ss_cold | dBc | transistors, extracted core | met on the schematic |
| osc_start | Test mode: time from enable until the oscillation reaches 100 mVpp | at most 40 | 1.47 | 2.276 | ss_cold | us | transistors, extracted core | met on the schematic |
| osc_start_mc | Test-mode start-up time over mismatch, at every corner | at most 40 | - | 2.935 | ss_cold sample 9 | us | transistors, extracted core | met on the schematic |
| bulk_current | Total DTMOS bulk current at 105 C as a share of supply current | at most 2 | - | 0.1648 | ss_cold temp=105 | % | transistors, extracted core | met on the schematic |
| supply_current | Supply current at typical | at most 500 | 398.3 | 398.3 | tt | uA | transistors, extracted core | met on the schematic |
| router_ron | Largest router switch resistance as a share of the resistor that it carries, slow and cold | at most 1 | - | 0.8103 | ss_cold | % | transistors, extracted core | met on the schematic |
| stability | Low-pass step response overshoot (the biquad loop is stable and damped) | at most 10 | 4.633 | 4.633 | tt | % | transistors, extracted core | met on the schematic |
| cdba_loop | Phase margin of the worst local feedback loop inside a CDBA (input cells and buffer) | at least 45 | 60.19 | 58.64 | ff_hot | deg | transistors, extracted core | met on the schematic |
| bias_startup | Beta-multiplier start-up: supply settled to bias current within 5% of final | at most 20 | 0.0419 | 1.488 | ss_cold | us | transistors, extracted core | met on the schematic |
| model_yield | Model: share of 200 samples within 3% of 1.00 MHz at 27 C after one trim pass | at least 99 | 100 | 100 | tt | % | model | met on the schematic |
| model_match | Model against transistors: trimmed low-pass f0 difference | at most 2 | 0.2085 | 0.4236 | ss_cold | % | model | met on the schematic |
| ctrl_bench | Control logic: failures of its self-checking bench and reset test (Icarus) | at most 0 | 0 | 0 | tt |  | RTL (Icarus) | met |
| ctrl_setup | Control logic: worst setup slack at the flow's slow and fast corners, 5% derate | at least 0 | 14.74 | 14.74 | tt | ns | routed logic (OpenROAD) | met |
| ctrl_hold | Control logic: worst hold slack at the flow's slow and fast corners, 5% derate | at least 0 | 0.1097 | 0.1097 | tt | ns | routed logic (OpenROAD) | met |
| ctrl_route | Control logic: routing and DRC violations after the flow | at most 0 | 0 | 0 | tt |  | routed logic (OpenROAD) | met |
| noise | Output noise 10 kHz to 1 MHz (.noise estimate on transistors) | at most 300 | 234.3 | 275.2 | ff_hot | uV | transistors, extracted core | met on the schematic (stretch) |
| dc_gain | Untrimmed low-pass DC gain error from 0 dB | at most 0.5 | 0.01523 | 0.07724 | ff_hot | dB | transistors, extracted core | met on the schematic (stretch) |
| code_agree | Model against transistors: difference of the trim codes that the tester procedure picks at 27 C | at most 1 | 0 | 0 | tt |  | model | met on the schematic |
| model_k | Model: f_osc/f0 at code 11, 27 C and 1.20 V against the design K | at most 1 | 0.1358 | 0.2057 | ss_cold | % | model | met on the schematic |
| model_count | Model against transistors: the tester's count at code 11 at 27 C | at most 1 | 0.3155 | 0.4281 | ff_hot | % | model | met on the schematic |
| model_noise | Model against transistors: output noise 10 kHz to 1 MHz at code 11 | at most 20 | 1.68 | 2.046 | ss_cold | % | model | met on the schematic |
| k_spread | Test mode: measured f_osc/f0 against the design K | at most 1 | 0.04232 | 0.1728 | ss_cold | % | transistors, extracted core | met on the schematic |
| osc_amplitude_low | Test mode: settled oscillation at the output, at least 0.20 Vpp | at least 0.2 | - | 0.217 | ss_cold sample 7 | V | transistors, extracted core | met on the schematic |
| osc_amplitude_high | Test mode: settled oscillation at the output, at most 0.30 Vpp | at most 0.3 | - | 0.2837 | tt sample 2 | V | transistors, extracted core | met on the schematic |
| mode_gap | Test-mode entry and exit under hubiq_ctrl's gate-level netlist: shorter time with S3 and S4 both open | at least 50 | 79.97 | 79.95 | ss_cold | ns | transistors, extracted core | met on the schematic |
| mode_start | Test-mode entry under hubiq_ctrl: time from test_en_in at the pin until the oscillation reaches 100 mVpp | at most 40 | 1.471 | 2.285 | ss_cold | us | transistors, extracted core | met on the schematic |
| mode_exit_q | Test-mode exit under hubiq_ctrl: Q of the decay against 0.707 | at most 15 | 2.143 | 2.143 | tt | % | transistors, extracted core | met on the schematic |
| osc_offset_start | Test mode with the output held 60 mV above and below VCM: longest time from enable until the oscillation reaches 100 mVpp | at most 40 | 1.692 | 2.147 | ss_cold | us | transistors, extracted core | met on the schematic |
| osc_offset_amplitude | Test mode with the output held 60 mV above and below VCM: settled oscillation, at least 0.20 Vpp | at least 0.2 | 0.269 | 0.2274 | ff_hot | V | transistors, extracted core | met on the schematic |
| osc_offset_amplitude_high | Test mode with the output held 60 mV above and below VCM: settled oscillation, at most 0.30 Vpp | at most 0.3 | 0.2711 | 0.2711 | tt | V | transistors, extracted core | met on the schematic |
| vcm_current | Current drawn from the VCM pin, which a 1 kOhm reference must supply | at most 10 | 5.551 | 9.489 | ff_hot | uA | transistors, extracted core | met on the schematic |
| bp_centre | Band-pass centre frequency at the nominal code | at least 900000, at most 1100000 | 1.004e+06 | 1.004e+06 | tt | Hz | transistors, extracted core | met on the schematic |
| bp_peak | Band-pass gain at its centre, 0 dB by design | at least -1, at most 1 | 0.4734 | 0.545 | ss_cold | dB | transistors, extracted core | met on the schematic |
| thd_sink_headroom | Least Z-node sink V_DS during the THD tone | at least 0.15 | 0.2979 | 0.24 | ss_cold | V | transistors, extracted core | met on the schematic |
| trim_step | Largest f0 step between adjacent trim codes | at most 4 | 3.239 | 3.239 | tt | % | transistors, extracted core | met on the schematic |
| vout_offset | Output DC offset (vout minus vin) at the nominal code | at least -20, at most 20 | - | 16.04 | tt sample 8 | mV | transistors, extracted core | met on the schematic (stretch) |
| psrr | Supply rejection: largest gain from vdd to vout from 10 kHz to 1 MHz, nominal code | at most -40 | -30.85 | -30.85 | tt | dB | transistors, extracted core | missed on the schematic |
| psrr_lf | Supply rejection below f0: largest gain from vdd to vout from 10 kHz to 100 kHz, nominal code | at most -40 | -48.33 | -45.33 | ff_hot | dB | transistors, extracted core | met on the schematic |
<!-- end table -->

The drawn core (150.7 um by 172.8 um, its MIM capacitors in two bands above the device rows), with
zero DRC errors in the kit's deck and an LVS match, and these rows on the extracted hubiq_cdba
alone. The kit's deck builds its nets through the active under each gate, so it sees every DTMOS
well as one net; our rule script (hubiq/rules.py) cuts the nets at the channels and checks NW.b1,
NBL.c and NBL.d there, with the DTMOS tie distance and the MIM cover of matched groups:

<!-- table hubiq_core -->
| row | about | limit | typical (tt) | worst | where | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| cdba_supply | CDBA supply current | at most 170 | 169.2 | 169.2 | tt | uA | extracted core | met |
| cdba_lag | Largest phase lag at 1 MHz of the P and N current transfers and the W buffer | at most 2 | 1.334 | 1.458 | ss_cold | deg | extracted core | met |
| cdba_rz | Z-node resistance at 10 kHz | at least 1 | 1.46 | 1.094 | ff_hot | MOhm | extracted core | met |
| lub_worst | Largest distance from any N+ area outside an n-well to a substrate tie (LU.b) | at most 20 | 5.8 | 5.8 | tt | um | drawn layout | met |
| nw_b1 | n-wells of different nets closer than 1.80 um (NW.b1), with nets cut at the channels | at most 0 | 0 | 0 | tt | count | drawn layout | met |
| nbl_c | Buried layers of different nets closer than 3.20 um (NBL.c), with nets cut at the channels | at most 0 | 0 | 0 | tt | count | drawn layout | met |
| nbl_d | Buried layer closer than 2.20 um to an n-well of another net (NBL.d), with nets cut at the channels | at most 0 | 0 | 0 | tt | count | drawn layout | met |
| dtmos_tie | Largest distance from P+ inside a DTMOS well to a substrate tie | at most 10 | 5.5 | 5.5 | tt | um | drawn layout | met |
| mim_cover_diff | Largest difference in the share of gate area under MIM between the devices of one matched group | at most 2 | 0 | 0 | tt | % | drawn layout | met |
| wide_metal_spacing | Spaces beside wide Metal1 to Metal5 and TopMetal2 lines under their wide-line rules | at most 0 | 0 | 0 | tt | count | drawn layout | met |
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
| fault_circuit_model | the phase-advance caps C4a and C4b left out of hubiq_rnet, so the pole-pair f0 rises about 2% and K falls 1.7 to 2.0% | k_spread on the osc bench, at tt, ss_cold and ff_hot |
| fault_circuit_cascode | the N copy's Z cascode (M31) with its gate on vdd, so Rz falls from 1.45 MOhm to about 70 kOhm and the test mode stops oscillating | osc_start on the osc bench, which reports a swing that never reaches 100 mVpp as a start of at least the record's 85 us; k_spread has no value under it (doc/attempts/fault_circuit_model.md) |
| fault_circuit_model_k | the same patch, as the model sees it | model_k on the model bench, at tt, ss_cold and ff_hot |
| fault_layout | the input followers' n-well merged with the W follower's | LVS |
| fault_logic | S4 closing while S3 is still closed on test-mode entry | ctrl_bench (Icarus) |

`signoff/pending` gives the reason for every open row: today psrr, the supply rejection near f0.

### CI time

The CI job at 5693078 (`.ci/run` in a fresh clone, empty HOME, 8 cores, nothing else running)
took 29.4 minutes, with the same rows, figures and verdicts as at 40aa93c; its filter's spec check
took 24.3 minutes and its mode bench at tt 632 s, so the margin to the 30 minutes that CI allows
is small. The job at 40aa93c took 26.4 minutes, with `make mode_full` running beside it at the
lowest priority: about 1 minute of setup, netlists,
layout and the control flow, 22.0 minutes of the filter's rows, 2.6 minutes of planted faults and
about 1 minute for the core. The filter's run uses four jobs a core, since the trim points of one
corner wait, idle, on the two counts that they share. The mode bench ends last: at tt its three
passes run side by side and took 523 s, the clocked pass the longest. The whole-filter runs skip gmin stepping, which failed before
source stepping at almost every operating point, and the test-mode transients use the
trapezoidal rule at a 20 ns step (doc/failures.md, sign-off run time). The crossing runs (`make
crossings`, outside CI) are kept in `doc/crossings.md`, with every result.

![Low-pass response at tt](doc/plots/lp_tt.png)

The plot is written by `make datasheet` (tools/plot_lp.py) from the low-pass bench at tt of the
sign-off run; `make lp` draws the same plot into build/plots/ from its own run. The datasheet's
curves are written by `make datasheet` from the sign-off run.

![Layout of hubiq_cdba](doc/plots/hubiq_cdba_layout.png)

## Use

`signoff` (the project's sign-off command, on PATH) is required, with ngspice 45, xschem,
KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, and the IHP
SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN
means every failing item is listed in `signoff/pending`.

```
make lp      # set up, build the netlists and the drawn core, run the low-pass bench at typical, plot it to build/plots/lp_tt.png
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
| clk, rst_n | hubiq_ctrl | input | host chip's clock, 50 MHz at most; reset, asserted asynchronously, released through a two-flop synchroniser, opens every switch and sets code 11 |
| trim_in[4:0], mode_in | hubiq_ctrl | input | trim code; 0 low-pass, 1 band-pass; synchronous to clk |
| test_en_in | hubiq_ctrl | input | oscillation test mode, asynchronous, through a two-flop synchroniser; tie or pull it low when unused |
| s1, s2, s3, s4 | hubiq_ctrl to hubiq | logic | R1 to P1, R2b to P2, R4b to N2, R4b to P2 with the transconductor on |
| trim[4:0] | hubiq_ctrl to hubiq | logic | code for both banks |

S3 and S4 are never on together. On test-mode entry hubiq_ctrl opens S1 to S3 four clocks (80 ns at
50 MHz) before S4 closes, and exit runs the same way in reverse. Reset opens every switch at once,
and the normal routing closes a whole gap after its release. The filter's benches drive s1 to s4 and the code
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

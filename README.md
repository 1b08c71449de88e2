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

Figures from the last full sign-off runs, `signoff run signoff/hubiq.toml` (verdict SIGNOFF OPEN)
and `signoff run signoff/hubiq_core.toml` (SIGNOFF PASS), at commit 8605469 (a fresh clone run by .ci/run, 26.7 minutes on 8 cores). The corners are tt
(1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C, slow passives) and ff_hot (ff, 1.32 V, 105 C, fast
passives), with ten fixed-seed mismatch samples where a row asks for them. Every whole-filter
figure comes from the extracted layout of hubiq_cdba (Magic, wire capacitance) with the bias,
banks, resistors and router as schematics; signoff labels such a run "schematic" because not
every cell is drawn. The core's own rows come from the extracted hubiq_cdba alone. No figure
comes from the model yet. Each figure is the worst over the corners, points and samples that its
row runs.

| row | worst figure (where) | limit | status |
|---|---|---|---|
| main_tt | 1.0147 MHz (tt) | 0.95 to 1.05 MHz | met |
| main_corners | 36.5 dB (ff_hot) | at least 30 dB | met |
| trimmed_f0 | 3.07% (tt, 105 C, 1.08 V) | at most 5% | met |
| trimmed_f0_mc | 1.40% (tt, sample 5) | at most 5% | met |
| lp_q | 4.44% (ss_cold) | at most 15% | met |
| lp_q_mc | 5.25% (tt, sample 3) | at most 15% | met |
| trim_span_fast | 1.3777 MHz at code 0 (tt) | at least 1.30 MHz | met |
| trim_span_slow | 0.6855 MHz at code 31 (tt) | at most 0.70 MHz | met |
| thd | -52.1 dBc (ss_cold) | at most -40 dBc | met |
| osc_start | 5.5 us (ff_hot) | at most 40 us | met |
| osc_start_mc | 9.4 us (ff_hot, sample 5) | at most 40 us | met |
| bulk_current | 0.164% (ss_cold at 105 C) | at most 2% | met |
| supply_current | 398 uA, VCM current included (tt) | at most 500 uA | met |
| router_ron | 0.81% (ss_cold) | at most 1% | met |
| stability | 4.83% overshoot (ss_cold) | at most 10% | met |
| cdba_loop | 60.45 deg (ff_hot) | at least 45 deg | met |
| bias_startup | 1.49 us (ss_cold) | at most 20 us | met |
| model_yield, model_match | no model yet | | pending |
| ctrl_bench, ctrl_setup, ctrl_hold, ctrl_route | no control logic yet | | pending |
| noise (stretch) | 276 uV (ff_hot) | at most 300 uV | met, gates nothing |
| dc_gain (stretch) | 0.057 dB (ss_cold) | at most 0.5 dB | met, gates nothing |

Rows of the project's own:

| row | worst figure (where) | limit | status |
|---|---|---|---|
| k_spread | 0.31% (ss_cold) | at most 1% | met |
| osc_amplitude_low | 0.197 Vpp (ff_hot, sample 4; 1 of 30 runs below) | at least 0.20 Vpp | pending, three attempts in doc/attempts/osc_amplitude.md |
| osc_amplitude_high | 0.297 Vpp (tt, sample 8) | at most 0.30 Vpp | met |
| osc_offset_start | 0.74 us (ss_cold) | at most 40 us | met |
| osc_offset_amplitude | 0.225 Vpp (ff_hot, output 60 mV below VCM) | at least 0.20 Vpp | met |
| osc_offset_amplitude_high | 0.284 Vpp (tt) | at most 0.30 Vpp | met |
| vcm_current | 9.49 uA (ff_hot) | at most 10 uA | met |
| bp_centre | 1.011 MHz (tt) | 0.90 to 1.10 MHz | met |
| bp_peak | +0.65 dB (ss_cold) | -1 to +1 dB | met |
| thd_sink_headroom | 0.241 V (ss_cold) | at least 0.15 V | met |
| trim_step | 3.27% (ss_cold) | at most 4% | met |
| vout_offset (stretch) | +21.0 mV (tt, sample 6) | -20 to +20 mV | missed, gates nothing |

The drawn core, `signoff run signoff/hubiq_core.toml`: zero DRC errors in the kit's deck, an LVS
match, and these rows on the extracted hubiq_cdba alone.

| row | worst figure (where) | limit | status |
|---|---|---|---|
| cdba_supply | 168.5 uA (tt) | at most 170 uA | met |
| cdba_lag | 1.35 deg, P transfer (ss_cold) | at most 2 deg | met |
| cdba_rz | 1.09 MOhm (ff_hot) | at least 1 MOhm | met |
| lub_worst | 5.8 um | at most 20 um | met |
| wide_metal_spacing | 0 violations | 0 | met |

The cdba bench prints the rest of the core's terminal figures in the same run. At tt: beta_P
0.994, beta_N 0.984, alpha 0.996, Rz 1.45 MOhm, Cz 0.27 pF, Zw 70 Ohm, Zin 103 Ohm at P and
172 Ohm at N at 1 MHz. At ss_cold Zw is 111 Ohm and Zin at N 218 Ohm, above the 100 and 150 Ohm
that the plan budgets; the resistors R3 and R4 were set with them, and the fitted Q holds.

Both planted faults are caught: fault_circuit (trim bits 3 and 4 crossed into the C1 bank) by
trim_step on the codes bench, and fault_layout (the input followers' n-well merged with the W
follower's) by LVS. `signoff/pending` gives the reason for every open row and lists the parts
not built yet: the model, the control logic, their two faults and the datasheet.

The crossing runs (`make crossings`, outside CI) are kept in `doc/crossings.md`, with every result.

![Low-pass response at tt](doc/plots/lp_tt.png)

The plot is written by `make lp` (tools/plot_lp.py) from the low-pass bench at tt.

![Layout of hubiq_cdba](doc/plots/hubiq_cdba_layout.png)

The layout plot is written by `make layout_plot` (tools/plot_layout.py) from the GDS that
`layout/hubiq_cdba.py` draws.

## Use

`signoff` (the project's sign-off command, on PATH) is required, with ngspice 45, xschem and the
IHP SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN
means every failing item is listed in `signoff/pending`.

```
make lp      # set up, then run the low-pass bench at typical and plot it to doc/plots/lp_tt.png
make test    # unit tests, then the whole sign-off run, printing signoff/pending
```

`make crossings` runs each block's shortest bench at the crossing corners and writes
`doc/crossings.md`; it is not part of CI.

## Ports

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vcm | input | 0.70 V reference; it supplies the replica followers' current (see below) |
| vin | input | signal, 0.70 V common mode; the input resistors assume a 1 kOhm source |
| vout | output | W2, drives the ADC's 2 pF and the feedback resistors |
| s1 | logic in | R1 to P1 (low-pass input) |
| s2 | logic in | R2b to P2 (band-pass input) |
| s3 | logic in | R4b to N2 (normal damping) |
| s4 | logic in | R4b to P2 and the transconductor on (test mode) |
| trim4..trim0 | logic in | trim code, both banks |

The analog top expects these from flops on the chip clock. S3 and S4 must never be on together;
the benches drive them as flops would, through 1 kOhm with 1 ns edges, and open S1 to S3 one
clock (100 ns) before S4 closes on test-mode entry.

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
| benches/ | ngspice decks and the common fixtures (sources through 1 kOhm, VCM network, ADC load) |
| hubiq/ | measurements, the tester procedure, the command benches (trim, bulk, loop) and the layout rule script |
| signoff/ | sign-off configurations (the filter, and the drawn core), the locked limits copy, and the pending list |
| crossings/ | corners of the crossing runs, outside sign-off |
| tests/ | pytest for every measurement, the tester procedure and the rule script; inputs and fault patches in tests/cases |
| doc/ | design review table, design values, design failures, crossing runs, plots |

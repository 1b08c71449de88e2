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
                    C1 bank (trim)                 limiter: vout -> P2 (test only)
                                                                    C2 bank (trim)
 hubiq_bias (constant-gm beta multiplier) -> ib1, ib2 (CDBAs), ib3 (limiter)
```

The low-pass response is w0 = 1/(C sqrt(R_A R_B)) and Q = sqrt(R_B/R_A), with R_A = R1 = R3 and
R_B = R2 = R2b = R4a || R4b. The mode pins select low-pass (mode 0) or band-pass (mode 1), and
test_en moves R4b from N2 to P2 and enables a soft-limited transconductor, so the loop oscillates
with a Q near -8 and settles at 0.2 to 0.3 Vpp.

## Results

Figures from the last full sign-off run, `signoff run signoff/hubiq.toml` (verdict SIGNOFF OPEN),
on schematic leaf cells at the corners tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C) and
ff_hot (ff, 1.32 V, 105 C), with ten fixed-seed mismatch samples at tt where a row asks for them.
No figure yet comes from an extracted layout or from the model. Each figure is the worst over the
corners and points that its row runs.

| row | worst figure (where) | limit | status |
|---|---|---|---|
| main_tt | 1.0033 MHz (tt) | 0.95 to 1.05 MHz | met |
| main_corners | 35.3 dB (ff_hot) | at least 30 dB | met |
| trimmed_f0 | 2.38% (ff_hot, 105 C, 1.08 V) | at most 5% | met |
| trimmed_f0_mc | 1.10% in 9 samples; sample 2 does not oscillate | at most 5% | pending |
| lp_q | 8.08% (ff_hot) | at most 15% | met |
| lp_q_mc | 9.57% (tt, sample 10) | at most 15% | met |
| trim_span_fast | 1.3595 MHz at code 0 (tt) | at least 1.30 MHz | met |
| trim_span_slow | 0.6795 MHz at code 31 (tt) | at most 0.70 MHz | met |
| thd | -51.0 dBc (ss_cold) | at most -40 dBc | met |
| osc_start | 10.6 us (ss_cold) | at most 40 us | met |
| osc_start_mc | 4.5 us in 9 samples; sample 2 does not oscillate | at most 40 us | pending |
| bulk_current | 0.193% (ss_cold at 105 C) | at most 2% | met |
| supply_current | 362 uA, VCM current included (tt) | at most 500 uA | met |
| router_ron | 0.858% (ss_cold) | at most 1% | met |
| stability | 1.20% overshoot (ss_cold) | at most 10% | met |
| cdba_loop | 49.8 deg (ff_hot) | at least 45 deg | met |
| bias_startup | 1.49 us (ss_cold) | at most 20 us | met |
| model_yield, model_match | no model yet | | pending |
| ctrl_bench, ctrl_setup, ctrl_hold, ctrl_route | no control logic yet | | pending |
| noise (stretch) | 249 uV (ff_hot) | at most 300 uV | met, gates nothing |
| dc_gain (stretch) | 0.068 dB (ff_hot) | at most 0.5 dB | met, gates nothing |

Rows of the project's own:

| row | worst figure (where) | limit | status |
|---|---|---|---|
| k_spread | 0.67% (ff_hot) | at most 1% | met |
| osc_amplitude_low | 0.128 Vpp (ss_cold) | at least 0.20 Vpp | pending |
| osc_amplitude_high | 0.323 Vpp (ff_hot) | at most 0.30 Vpp | pending |
| vcm_current | 9.49 uA (ff_hot) | at most 10 uA | met |
| bp_centre | 1.039 MHz (tt) | 0.90 to 1.10 MHz | met |
| bp_peak | +0.69 dB (ss_cold) | -1 to +1 dB | met |
| thd_sink_headroom | 0.229 V (ss_cold) | at least 0.15 V | met |

The block benches cdba, bank and limiter print their figures in the same run and gate nothing.
Not run yet: the crossing runs (slow and cold, fast and hot at 1.08 V, passives against
transistors), mismatch at the corners other than tt, and any extracted netlist.

`signoff/pending` gives the reason for every pending row, and lists the parts not built yet: the
drawn core and its extracted runs, the model, the control logic, the planted faults and the
datasheet.

![Low-pass response at tt](doc/plots/lp_tt.png)

The plot is written by `make lp` (tools/plot_lp.py) from the low-pass bench at tt.

## Use

`signoff` (the project's sign-off command, on PATH) is required, with ngspice 45, xschem and the
IHP SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN
means every failing item is listed in `signoff/pending`.

```
make lp      # set up, then run the low-pass bench at typical and plot it to doc/plots/lp_tt.png
make test    # unit tests, then the whole sign-off run, printing signoff/pending
```

## Ports

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vcm | input | 0.70 V reference; it supplies the replica followers' current (see below) |
| vin | input | signal, 0.70 V common mode; the input resistors assume a 1 kOhm source |
| vout | output | W2, drives the ADC's 2 pF and the feedback resistors |
| trim4..trim0 | logic in | trim code, both banks |
| mode | logic in | 0 low-pass, 1 band-pass |
| test_en | logic in | 1 oscillation test mode |

VCM supplies the replica followers of both CDBAs, so it must source current: 5.6 uA at tt and
up to 9.5 uA at ff_hot (the row vcm_current holds it to 10 uA). Drive it from a reference with at
most 1 kOhm of output resistance; the benches use 0.70 V through 1 kOhm with 10 pF, which costs
under 10 mV. A 50 kOhm divider is not enough: in a trial run at tt VCM fell to 0.46 V and f0 to
0.65 MHz.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | xschem leaf schematics; hubiq_rnet and hubiq_trimbank are typed out by tools/gen_rnet.py and tools/gen_trimbank.py |
| spice/hubiq.spice | hand-written top level with the mode decode in kit standard cells |
| benches/ | ngspice decks and the common fixture (sources through 1 kOhm, VCM network, ADC load) |
| hubiq/ | measurements, the tester procedure and the command benches (trim, bulk, loop) |
| signoff/ | sign-off configuration, the locked limits copy, and the pending list |
| tests/ | pytest for every measurement and the tester procedure; inputs in tests/cases |
| doc/ | design review table, design values, design failures, plots |

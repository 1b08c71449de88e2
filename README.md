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

VCM must supply about 6 uA (typical corner) into the chip. The benches drive it from 0.70 V
through 1 kOhm with 10 pF, which costs about 6 mV.

## Results

RESULTS_TABLE

## Use

`signoff` (the project's sign-off command, on PATH) is required, with ngspice 45, xschem and the
IHP SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN
means every failing item is listed in `signoff/pending`.

```
make lp      # set up, then run the low-pass bench at typical and plot it to doc/plots/lp_tt.png
make test    # unit tests, then the whole sign-off run, printing signoff/pending
```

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

# Design values

The values below were set from schematic runs at the typical corner (tt, 1.20 V, 27 C) with
`signoff sim signoff/hubiq.toml BENCH --corner tt`. They are typed into the schematics'
generators and into `hubiq/design.py`, which the tester procedure reads.

| value | set to | run that set it | what the run showed |
|---|---|---|---|
| R4a, R4b | 11 and 17 units of 1.399 kOhm (15.39 and 23.78 kOhm) | lp and osc at tt | Q = 0.683 at code 11, test-mode swing 0.208 Vpp |
| fixed bank capacitance | four cap_cmim of 32.7 um x 32.7 um | lp at tt | f0 = 1.003 MHz at code 11 |
| C_u | one cap_cmim of 12.5 um x 12.5 um, 0.2352 pF | bank bench at tt | |
| C_f (tester) | 7.27 pF | codes at tt | f0 = 1.3615, 1.0042 and 0.6799 MHz at codes 0, 11 and 31 give C_f/C_u = 30.9 |
| K (tester) | 1.039 | osc at tt, no mismatch | f_osc = 1.0419 MHz against a low-pass f0 of 1.0028 MHz at code 11 |

The first cut of R4a and R4b (14 and 19 units) gave Q = 0.875 at tt, because the P path of each
CDBA runs through two mirrors and lags about 5 degrees at 1 MHz. Lowering R4 to 12 and 16 units
brought Q to 0.70, but the same phase lag then left too little positive damping in test mode and
the oscillation grew to 0.48 Vpp. R4a and R4b were then spread to 11 and 17 units, which keeps R4
and Q close and raises g_a - g_b for the test mode.

K comes out above 1 because f0 is read where the low-pass phase crosses -90 degrees, which the
same excess phase moves below the pole frequency. The design K will come from the model once it
exists.

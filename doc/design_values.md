# Design values

The values below were set from runs at the typical corner (tt, 1.20 V, 27 C) of the whole filter
with the extracted hubiq_cdba, made with `signoff sim signoff/hubiq.toml BENCH --corner tt
--samples 0`. They are typed into the schematics' generators and into `hubiq/design.py`, which the
tester procedure reads.

| value | set to | run that set it | what the run showed |
|---|---|---|---|
| R4a, R4b | 13 and 19 units of 1.399 kOhm (18.19 and 26.58 kOhm) | lp at tt | Q = 0.718 at code 11 (pole pair) |
| phase-advance caps C4a, C4b | cap_cmim of 11.9 um and 9.8 um across R4a and R4b | cdba and lp at tt | cancel about 3.8 ns of CDBA2's N and W lag |
| R2b | 7 units (9.79 kOhm) | bp at tt | band-pass peak +0.51 dB, centre 1.009 MHz |
| fixed bank capacitance | four cap_cmim of 34.2 um x 34.2 um | codes at tt | f0 = 1.0122 and 0.9886 MHz at codes 11 and 12 |
| C_u | one cap_cmim of 12.5 um x 12.5 um, 0.2352 pF | bank bench at tt | |
| C_f (tester) | 7.237 pF | codes at tt | 1/f0 is linear in the code within 0.04%, with C_f/C_u = 30.77; f0 = 1.373 and 0.684 MHz at codes 0 and 31 |
| test-mode clip | I_c = 2.715 uA (MCI 5.43 um), clip output 1.41 times nc (MOC 4.22 um) | osc at tt, ss_cold and ff_hot with ten samples each | settled swing 0.203 to 0.295 Vpp over the 30 runs (0.279, 0.261 and 0.231 Vpp without mismatch) |
| K (tester) | 0.9499 | osc at tt, no mismatch, extracted core, with that clip | f_osc = 0.9638 MHz against a pole-pair f0 of 1.0147 MHz at code 11; 0.9467 at ss_cold and 0.9496 at ff_hot |

Only the ratio C_f/C_u enters the tester's mapping, so C_f is 30.77 times the drawn C_u. f0 at a
code follows 1/(C_f + code C_u) because both banks move together.

The CDBA's excess phase no longer biases these figures: f0 and Q are those of the fitted pole
pair (lp, codes and osc benches). The phase-advance caps across R4a and R4b carry the N and W lag of CDBA2,
which sits inside the damping loop, so Q and the pole-pair f0 no longer move with it. On the
schematic core the same R4a and R4b gave f0 = 1.090 MHz and Q = 0.717; the extracted core's wire
capacitance at Z lowered f0 to 1.078 MHz before the fixed caps were set.

The tester's pass window (TESTER_BAND_PCT, 2%) was set from no run. It is what the trimmed-f0
budget leaves once its drift terms are taken from the 5% row, as doc/datasheet.md explains.

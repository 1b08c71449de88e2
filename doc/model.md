# Model of errors and noise

The model (`hubiq/model.py`) is a small-signal nodal analysis of the whole filter. Each CDBA is a
terminal model, each resistor a uniform RC line, each bank an admittance against the code, and the
router its switch resistances and the test-mode transconductor. Every part's values come from block
benches that the model bench (`python3 -m hubiq.model_bench`, bench `model`) runs at the corner it
is judged at, so no figure of the model is typed in from an earlier run. The same pole-pair fit as
the transistor benches (`hubiq.measure.lowpass_pole_pair`) reads f0 and Q from the model's
low-pass response, and the tester procedure (`hubiq.tester.trim`) is the one that the trim bench
runs. The bench runs its decks (block benches, the transistors' counts and AC run, and both noise
runs) at most three at a time, each ngspice on one thread, and works on the model while they run.

## Parts

| part | model | block bench |
|---|---|---|
| CDBA | I_Z = beta_P I_P - beta_N I_N - Y_Z V_Z and V_W = alpha V_Z - Z_W I_W. Each gain is its value at 10 kHz times a delay that gives its phase at 1 MHz. Z_P, Z_N and Z_W are a resistance and an inductance read at 1 MHz, and Y_Z is 1/Rz (10 kHz) plus Cz (1 MHz). | the cdba bench's fixture and three stimuli, solved by `hubiq.cdba_post` |
| resistors R1 to R4b | R from the through admittance at 10 kHz, the line's capacitance to substrate and a capacitor across it (C4a, C4b) from the self and through admittances at 1 MHz | `benches/model_rnet.sp`, hubiq_rnet with every pin held at VCM |
| trim banks | C(0), and each bit's added capacitance in series with its switch (Ron C per bit) | the bank bench |
| router | S1, S3 and S4 as resistors; the transconductor as its admittances into P2 and N2 and its load on vout against frequency | `benches/model_router.sp` |
| transconductor limit | its gains into P2 and N2 and their 2nd and 3rd harmonics against the amplitude of a 1 MHz tone | `benches/model_limiter.sp` |
| wiring and load | the top level's wire capacitors, the bench fixture's 1 kOhm source and 2 pF ADC load | read from `spice/hubiq.spice` and `benches/fixture.spice` |

Nodes are vin, r1s, p1, n1, z1, w1, p2, n2, r2bs, r4bs, z2 and vout. Both CDBAs take the same
measured values, and the samples draw them apart.

## Test mode

In test mode R4b moves to P2 through S4 and the transconductor drives P2 and N2 from vout. The
model finds the amplitude at vout where the loop gain through the transconductor falls to one,
and the frequency where the loop's phase closes at that amplitude. The transconductor's gain at
an amplitude is its small-signal admittance against frequency times its describing function, for
P2 and N2 apart. Note that the P2 side clips while the N2 side stays linear, so the net gain
loses its in-phase part faster than its lag (at tt its phase goes from -1.1 to -2.7 degrees
at the settled swing). The harmonics of its current leave 3rd harmonic at vout about 30 dB below
the fundamental, and the reactive power they hold pulls f_osc down by half the sum of
(n^2 - 1) (V_n/V_1)^2 (Groszkowski), 0.46% at tt.

K is f_osc over the pole-pair f0, both at code 11 at 27 C and 1.20 V.

## Noise

Each CDBA has noise currents at P, N and Z and a noise voltage at W. They come from `.noise` runs
of `benches/model_noise.sp` at all eight terminals (P, N, Z and W of both CDBAs), with each
device's density. That fixture is the filter in low-pass mode at code 11 (both CDBAs, both banks
and hubiq_rnet, with S1 and S3 closed), so each CDBA sees its own terminations: P1 the 1 kOhm
source and R1, N1 R3, P2 R2 from W1, N2 R4a and R4b side by side, and vout its ADC and its
resistors. The resistors that vout drives return to a node that follows vout through 1 kH at DC
and is held by 1 F above that. From 10 kHz up the loops from vout back to N1 and N2 are then
open, while the operating point stays the filter's own. Each CDBA sits on its own hubiq_bias there,
so the noise of one bias reaches one CDBA only.

For every device of a CDBA and its bias, the voltage that it makes at P or N drives a current
through that terminal's termination, which the model places at the terminal. What it leaves at Z
beyond the conveyed P and N currents is the Z current (bank and Y_Z on Z), and what W holds beyond
alpha times Z is the W voltage. Resistors and switches add 4kT/R. The output noise is integrated
from 10 kHz to 1 MHz at code 11, as the noise bench does on transistors. The model sums the two
biases' noise as if they were independent, while the filter has one bias for both CDBAs.

At tt (commit ab7e3ba) most of the output noise came from CDBA1 (226 uV of 240), CDBA2 gave 76 uV
and the resistors 29 uV. P2 and N2 carry about twice the noise current of P1 and N1, because their
terminations are about half as large.

## Samples

The yield draws 200 parts with `numpy.random.default_rng(1)` about the corner's own process and
passives and runs the tester procedure on each at 27 C and 1.20 V. A part lands when the tester
passes it (its recount within the 2% guard band) and its trimmed pole-pair f0 lies within 3% of
1.00 MHz. A part that the tester refuses, or that does not oscillate, is lost, whatever its f0.

The draws about a corner never reach the ends of the bank (codes 6 to 18 at tt), so a stress set
of 31 parts is trimmed too. Its parts have RC products spread evenly from 0.70 to 1.30 times the
typical one (`numpy.random.default_rng(2)` for their local draws), which takes the codes from 2 to
29 at tt. Its yield is printed as stress_yield_pct and judged by no row.

| spread | one sigma | source |
|---|---|---|
| rppd sheet resistance, all resistors together | 3.3% | the kit's statistical models (a third of the min-max span) |
| MIM capacitance per area, all capacitors together | 3.3% | the kit's statistical models |
| rppd matching, per 5 um x 26.7 um unit | 0.11% | 40 seeded draws of the kit's resistor mismatch models |
| MIM matching | 1% / sqrt(area in um^2) | the kit's capacitor mismatch models (cap_cmim) |
| beta_P, beta_N, alpha | 1.7%, 1.15%, 0.011% | the cdba bench over ten sign-off mismatch samples at tt |
| Rz, Cz | 2.7%, 0.4% | the same samples |
| Z_P, Z_N, Z_W (resistance) | 2.3%, 2.0%, 5.2% | the same samples |
| delays of the P, N and W transfers | 2.4%, 1.4%, 1.6% | the same samples |

The slow and fast corners already sit at the ends of the kit's sheet span (wcs and bcs are
plus and minus three sigma), so a draw beyond that span is folded back inside it.

## Rows

| row | figure | limit |
|---|---|---|
| model_yield | yield_pct, share of the 200 parts that land | at least 99% |
| model_match | match_pct, model f0 against the transistors' at the transistors' code | at most 2% |
| code_agree | code_diff, the codes that the procedure picks on model and transistors | at most 1 |
| model_k | k_err_pct, the model's f_osc/f0 at code 11, 27 C and 1.20 V against K_DESIGN | at most 1% |
| model_count | count_err_pct, the count at code 11 at 27 C, model against transistors | at most 1% |
| model_noise | noise_err_pct, output noise at the corner, model against the transistors' .noise | at most 20% |

model_k and model_count hold the model's test mode to the transistors'. model_match alone could
not: it compares f0 at the code that the transistors picked, so both sides move together when K
is off. The planted fault fault_circuit_model_k (the phase-advance caps left out) runs the model
bench at every corner and must miss model_k.

## Figures

From `signoff sim signoff/hubiq.toml model --corner CORNER -j 1` at commit c774c2d, on the
extracted hubiq_cdba:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| yield_pct, stress_yield_pct | 100, 100 | 100, 96.8 | 100, 100 |
| match_pct | 0.211 | 0.402 | 0.193 |
| code_tr, code_model | 11, 11 | 4, 4 | 21, 21 |
| f0_tr_hz, f0_model_hz | 1001.8 k, 1003.9 k | 1000.1 k, 1004.1 k | 980.4 k, 982.3 k |
| k_model (K_DESIGN 0.9499), k_err_pct | 0.9511, 0.128 | 0.9522, 0.237 | 0.9495, 0.039 |
| count_tr, count_model, count_err_pct | 950, 954, 0.421 | 788, 791, 0.381 | 1168, 1174, 0.514 |
| noise_model_uv, noise_tr_uv, noise_err_pct | 236.3, 232.3, 1.71 | 202.1, 198.1, 2.06 | 277.4, 273.3, 1.49 |

At ss_cold the tester refused one stress part of 31. At an RC of 1.28 times typical it took code 2
and its recount read 2.09% low, so its pole-pair f0 (1.59% low) would have counted as landed. At
the low codes the model's bank and Z node at ss_cold depart from C_f + code C_u enough that an
unclamped part can land beyond half a step. The 200 samples, which need codes 6 to 18 at tt, never
reach that end.

The same bench on a copy with tests/cases/fault_circuit_model_no_phase_advance.patch applied read
k_model = 0.9355 at tt (k_err_pct 1.52) and 0.9365 at ss_cold (1.41), so model_k missed at both,
while match_pct (0.23 and 0.43), code_diff (0) and model_count stayed met. ff_hot was not run
under the patch. At ss_cold the fault also took yield_pct to 76.5.

The model's f_osc at code 11 is 0.34% above the transistors' at tt (967.1 kHz against
963.8 kHz in the osc bench), and its f0 at code 11 0.19% (1.0166 against 1.0147 MHz).

The paragraph below was measured before the test-mode clip was changed (I_c from 2.95 to 2.715 uA,
doc/attempts/osc_amplitude.md), when K_DESIGN was 0.9510 and the model's K at tt 0.9524.

Modelled without the describing function, with the small-signal transconductor scaled as a whole
until the loop balanced, K came out at 0.9595 at tt. With the describing function and no
harmonics it was 0.9568, and the harmonics bring it to 0.9524.

## Run time

The bench took 51 s at tt, 97 s at ss_cold and 93 s at ff_hot (the runs above, at most three
ngspice runs at a time). The transistors' counts and their AC run are the longest chain: at tt
both procedures picked code 11, so one count served, while at commit ab7e3ba, where they picked
code 12, the two counts took 44 and 49 s and the bench 97 s. The block benches and both noise
runs finish about 22 s into that chain, and the 200 samples and the stress set take about 8 s of
Python beside it. At ss_cold and ff_hot the block benches also run at the corner's own point.

Run one deck after another, before the three-at-a-time runs and the trapezoidal counts, the bench
took 5.5 to 7 minutes at one corner on one core.

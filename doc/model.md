# Model of errors and noise

The model (`hubiq/model.py`) is a small-signal nodal analysis of the whole filter. Each CDBA is a
terminal model, each resistor a uniform RC line, each bank an admittance against the code, and the
router its switch resistances and the test-mode transconductor. Every part's values come from block
benches that the model bench (`python3 -m hubiq.model_bench`, bench `model`) runs at the corner it
is judged at, so no figure of the model is typed in from an earlier run. The same pole-pair fit as
the transistor benches (`hubiq.measure.lowpass_pole_pair`) reads f0 and Q from the model's
low-pass response, and the tester procedure (`hubiq.tester.trim`) is the one that the trim bench
runs.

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

Each CDBA has noise currents at P, N and Z and a noise voltage at W, taken from four `.noise`
runs of the cdba fixture (outputs P, N, Z and W) with each device's density. For every device of
the cell and its bias, the voltage that it makes at P or N drives a current through that
terminal's resistor, which the model places at the terminal, what it leaves at Z is the Z current
(the Z node's admittance in the fixture includes the loop through W, R3 and N), and what W holds
beyond alpha times Z is the W voltage. Resistors and switches add 4kT/R. The output noise is
integrated from 10 kHz to 1 MHz at code 11, as the noise bench does on transistors. The bias
noise is counted with each CDBA as if the two were independent.

## Samples

The yield draws 200 parts with `numpy.random.default_rng(1)` about the corner's own process and
passives, trims each at 27 C and 1.20 V, and counts those whose trimmed pole-pair f0 lies within
3% of 1.00 MHz. A part that needs a code outside 0 to 31, or that does not oscillate, fails.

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

## Figures

From the model bench in the sign-off run at commit 73a0d5d (`.ci/run`), on the extracted
hubiq_cdba:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| yield_pct | 100 | 100 | 100 |
| match_pct | 0.17 | 0.42 | 0.18 |
| code_tr, code_model | 12, 12 | 4, 4 | 21, 21 |
| f0_tr_hz, f0_model_hz | 990.9 k, 992.6 k | 1018.2 k, 1022.5 k | 989.9 k, 991.6 k |
| k_model (K_DESIGN 0.9499) | 0.9513 | 0.9521 | 0.9498 |
| noise_model_uv, noise_tr_uv | 238.5, 235.8 | 205.4, 202.5 | 278.3, 276.2 |

The osc bench on transistors in the same run gives K = 0.9499 at tt, 0.9467 at ss_cold and 0.9496
at ff_hot. The model's f_osc at code 11 is 0.34% above the transistors' at tt (967.1 kHz against
963.8 kHz), and its f0 at code 11 0.19% (1.0166 against 1.0147 MHz).

The paragraph below was measured before the test-mode clip was changed (I_c from 2.95 to 2.715 uA,
doc/attempts/osc_amplitude.md), when K_DESIGN was 0.9510 and the model's K at tt 0.9524.

Modelled without the describing function, with the small-signal transconductor scaled as a whole
until the loop balanced, K came out at 0.9595 at tt. With the describing function and no
harmonics it was 0.9568, and the harmonics bring it to 0.9524.

## Run time

Before the filter's configuration skipped gmin stepping and the counts moved to the trapezoidal
rule at a 20 ns step, the bench took 5.5 to 7 minutes at one corner on one core: the transistors'
two counts and their AC run 4 to 5 of them, the block benches about 1 minute at tt and 1.5 at the
other corners (where they run at 27 C and 1.20 V and again at the corner's own point), the noise
runs 1 minute, and the 200 samples about 15 seconds. Without gmin stepping but with gear counts it took 5.3 minutes at
ff_hot on one core beside three other runs (`signoff sim ... model --corner ff_hot --samples 0`), and 5.6 to 6.0
minutes a corner in the CI run at e245cac, where it shared the cores with the rest of the run; it
was not timed alone with the trapezoidal counts.

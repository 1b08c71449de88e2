# The planted fault that moves a figure of the model (fault_circuit_model), and the cascode slip

The fault must be a slip that a designer could make, move a figure of the model, and turn a row
from met to missed at every corner. Its row is k_spread on the osc bench (K = f_osc over the
pole-pair f0 within 1% of K_DESIGN), because the model's K and Rz are the figures that the slip
moves. signoff counts a fault as caught only where the row goes from met to missed; a row with no
value (a run that errors) does not count.

Each attempt below changes hubiq_cdba's schematic, so both CDBAs and the drawn core take it (the
layout script draws from the schematic netlist). The runs are `signoff sim signoff/hubiq.toml osc
--corner CORNER --samples 0` and `signoff sim signoff/hubiq.toml cdba --corner tt --samples 0` on
a patched copy of the project. Without a fault, Rz is 1.45 MOhm and beta_N 0.984 at tt, and
k_err_pct is 0.005, 0.31 and about 0.06% at tt, ss_cold and ff_hot.

| slip in M31, the N copy's Z cascode | Rz at tt | beta_N at tt | k_err_pct tt, ss_cold, ff_hot |
|---|---|---|---|
| gate on vbn (0.27 V) | filter fails | | no low-pass response, no oscillation |
| gate on vdd | 0.067 MOhm | 1.132 | no oscillation at any corner |
| gate on vcm (0.70 V) | 0.082 MOhm | 1.116 | not run (as for vdd) |
| gate on vcp (0.53 V) | 1.26 MOhm | 1.050 | no oscillation at ff_hot; operating point fails at ss_cold |
| gate on vcg (0.45 V) | 1.55 MOhm | 1.009 | 0.012, 0.19, 0.51 (not caught) |
| gate on vg (0.38 V) | 0.96 MOhm | 0.925 | 0.31, operating point fails, 0.17 |
| length 0.5 um | 1.05 MOhm | 0.990 | 0.22, 0.97, 0.32 (not caught) |
| length 0.25 um | 0.58 MOhm | 0.945 | 1.41, operating point fails, 0.75 |
| length 0.13 um | 0.12 MOhm | 0.526 | not run |

K moves by about 1.1% for each 1/MOhm of Z-node conductance, so a catch at every corner needs Rz
under about 0.5 MOhm. Every slip at M31 that takes Rz that low also moves beta_N by 4% or more,
because the same change moves M17's drain, and a beta_N error of that size stops the test-mode
oscillation at one corner or more. The test mode is built with a small net damping (about +0.1
without the transconductor, Q near -8 with it), so a slip that lowers Rz far enough to move K
also removes the oscillation that K is read from.

The gate on vdd, the slip that the plan names, stays planted, as fault_circuit_cascode
(`tests/cases/fault_circuit_cascode_on_vdd.patch`), and is run in every sign-off run. At every
corner it stops the test-mode oscillation, so k_spread has no value rather than a missed value, and
as a model fault it is not caught. The osc bench used to stop there with an error. It now reports a
swing that never reaches 100 mVpp as a missed start: t_osc_us is the record's 85 us after enable,
a lower bound beyond the 40 us of osc_start, and the bench prints no f_osc or K
(`start_time_or_bound` in hubiq/measure.py, tests/test_post.py). The fault is therefore expected on
osc_start, which the dead test mode misses at every corner (85 us against 40 at tt in
`signoff sim signoff/hubiq.toml osc --corner tt --samples 0` on a patched copy); k_spread still has
no value under it.

## The slip that is caught: the phase-advance caps left out

fault_circuit_model is now a slip in hubiq_rnet: the phase-advance caps C4a and C4b, across R4a
and R4b, are left out (`tests/cases/fault_circuit_model_no_phase_advance.patch`). They cancel about
3.8 ns of CDBA2's N and W lag in the damping loop (doc/design_values.md). Without them that lag
raises the low-pass pole-pair f0, while the test-mode f_osc, whose damping nets to zero, hardly
moves, so K falls. The model takes C4a and C4b from its resistor bench (doc/model.md), so its K
moves with the slip.

Runs on a patched copy of the project: `signoff sim signoff/hubiq.toml osc --corner CORNER
--samples 0` at each corner, and `signoff sim signoff/hubiq.toml model --corner tt --samples 0`.

| corner | f0 | f_osc | K | k_err_pct (limit 1) | settled swing |
|---|---|---|---|---|---|
| tt | 1.035 MHz (1.0147 without the slip) | 967.96 kHz (964.90) | 0.9353 | 1.66 | 0.280 Vpp |
| ss_cold | 0.8638 MHz | 805.34 kHz | 0.9324 | 1.96 | 0.260 Vpp |
| ff_hot | 1.2512 MHz | 1169.7 kHz | 0.9349 | 1.70 | 0.229 Vpp |

The oscillation starts (2.0 to 3.7 us) and settles as without the slip, and k_spread goes from met
to missed at all three corners. At tt the model's K moves from 0.9524 to 0.9366 under the slip,
against 0.9353 on transistors, and model and transistors still agree on the trim (model_match
0.20%, code_agree 0, trimmed f0 1.0102 MHz on transistors).

These runs were made before the test-mode clip was changed (doc/attempts/osc_amplitude.md, attempt
4). In the sign-off run at commit 73a0d5d, with the new clip and K_DESIGN 0.9499, the faults check
finds k_err_pct of 1.65, 1.98 and 1.66% at tt, ss_cold and ff_hot under fault_circuit_model, and a
start of at least 85 us at every corner under fault_circuit_cascode: both caught.

# Supply rejection (our rows psrr and psrr_lf)

The rows hold the gain from vdd to vout at the nominal code, low-pass, at tt, ss_cold and ff_hot:
psrr takes the worst from 10 kHz to 1 MHz, and psrr_lf the worst from 10 kHz to 100 kHz. Both
limits are -40 dB. The psrr bench drives the ripple at the supply source, ahead of the 1 Ohm
package resistance, with the input held at VCM through its 1 kOhm source. Every figure below is
from `signoff sim signoff/hubiq.toml psrr --corner X` on the whole filter with the extracted
hubiq_cdba unless it says schematic.

Below f0 the loop turns any current that vdd drives into Z1 into vout through R3, so the floor is
R3 times the vdd-to-Z1 transconductance. Near f0 every error inside the loop reaches vout with a
gain of about Q or more, so the figure at 1 MHz collects many small terms.

## Attempt 1: PMOS bias decaps returned to vdd

XC7 (ib) and XC5 (vcp) held the gates of the PMOS sources and cascodes against vss, so supply
ripple landed on their V_SG. Both now return to vdd. Run at tt on the extracted core of the
signed-off filter: 1 MHz from -26.0 to -31.1 dB. The floor below f0 stayed at -35.9 dB at 10 kHz,
so the decaps do not move it.

## Attempt 2: a second cascode under the P copy's PMOS mirror

A diagnostic deck held Z at AC ground through 1 uF and measured the current that 1 V of ripple
drives into it: 0.56 uA/V at tt, which is 1.8 MOhm. The P copy carried 3.83 uA/V and the N copy
3.26 uA/V. Most of that is the input-cell sources' ripple, common to P and N, which cancels in
I_P - I_N. The difference came from the copy cascode M29, whose drain sits on the mirror input pm.
pm follows vdd by design, and M29's short channel let about 2.6% of it reach M12's drain, where
M12 sits near the edge of saturation. A second NMOS cascode (M37, 40 um / 0.5 um, gate on a new
bias vcs of two stacked diodes at 1 uA) now takes pm's swing.
The transconductance fell to 0.053 uA/V at tt (schematic), and the cdba bench on the extracted
core gives a vdd-to-Z path of 11.3, 13.5 and 6.8 MOhm at tt, ss_cold and ff_hot against the 4.5
MOhm that -40 dB needs. Whole filter, extracted core:

| corner | 10 kHz | 100 kHz | 1 MHz | 3 MHz | worst 10 kHz to 100 kHz | worst 10 kHz to 1 MHz |
|---|---|---|---|---|---|---|
| tt | -53.7 | -49.7 | -30.6 | -27.8 | -49.7 | -30.6 |
| ss_cold | -54.5 | -49.4 | -31.3 | -28.3 | -49.4 | -31.3 |
| ff_hot | -49.3 | -47.5 | -30.7 | -27.0 | -47.5 | -30.7 |

psrr_lf is met. psrr misses at 1 MHz by about 9 dB.

Tried in the whole filter on the schematic core at tt, without effect at 1 MHz (within 0.3 dB):
XC7 at 40 um, a decap on vbn, decaps on the bias block's ng, vcn and pg and on the router's ib,
and a faster P mirror (M18 and M19 at half W and half L). In the diagnostic deck, PMOS cascodes
under the input-cell sources M8 and M13 lowered the common ripple by half but the difference
only from 0.39 to 0.35 uA/V, and a larger XC7 raised the 1 MHz current (0.20 to 0.28 uA/V at
80 um), since the common ripple's residue partly cancels another term there. Quieting the supply of one block at a time showed CDBA1, CDBA2, the bias block and the router
each worth -40 to -50 dB at 1 MHz, nearly in phase, so no single term dominates. On the extracted
core, removing every wiring capacitance from vdd gained 0.5 dB, and removing the wiring
capacitance of pm gained 1.8 dB: the current that charges pm's capacitance to ground passes
through M18 and is copied into Z.

The redrawn core (wells spaced, tie rings, capacitors in bands above the rows, ports on the edge)
moved the figures by under 0.5 dB: -53.8, -50.2 and -31.1 dB at 10 kHz, 100 kHz and 1 MHz at tt,
-54.6, -49.9 and -31.6 dB at ss_cold, and -49.3, -47.8 and -31.1 dB at ff_hot.

## Attempt 3: a feed-forward capacitor from vdd into N

The current that charges pm's capacitance to ground passes through M18 and is copied into Z, in
phase with the supply's slope. The same current injected into the N input, which sits at a
virtual ground, is subtracted at Z. A cap_cmim from vdd to n in hubiq_cdba was swept on the
extracted netlist of the redrawn core at each corner (gain at 100 kHz, 500 kHz and 1 MHz, dB):

| cap_cmim side | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | -50.2, -37.3, -31.1 | -49.9, -36.6, -31.6 | -47.8, -37.9, -31.1 |
| 9 um | -53.9, -45.7, -36.0 | -55.0, -45.8, -36.5 | -49.2, -45.2, -36.2 |
| 11 um | -54.6, -52.5, -38.3 | -55.5, -49.1, -37.8 | -49.5, -54.1, -39.6 |
| 13 um | -53.3, -45.3, -37.9 | -52.9, -41.8, -36.2 | -49.4, -52.8, -41.5 |
| 15 um | -50.6, -39.0, -34.3 | -49.4, -36.5, -32.8 | -48.7, -42.8, -37.4 |

The best size leaves 1 MHz at -38 dB at tt and ss_cold, and the null is sharp: 20% more or less
capacitance gives back 3 to 4 dB. The cancellation pairs a MIM with junction and wiring
capacitance, which spread differently over process, so it was not adopted.

## Where it stands

With attempt 2, psrr_lf held with 7.8 dB of margin at the worst corner and psrr missed by 8.9 dB
at 1 MHz (-31.1 dB at tt and ff_hot). Attempts 1 and 2 went with the redrawn core, which moved the
test-mode swing out of osc_amplitude_low, so neither is in this release (doc/failures.md). With
the signed-off core the bench gives -35.9, -35.0 and -34.2 dB below 100 kHz and -26.0, -24.9 and
-28.1 dB at 1 MHz at tt, ss_cold and ff_hot, and both rows stay on the pending list. Meeting it needs the CDBA's
rejection of common-mode ripple in the P and N cells, and of the bias nodes' ripple, to improve
together by about 10 dB near f0. That is a change of the cells' topology (supply-independent
input-cell sources, for example), not of a device size.

# Design failures

Each entry is a failure seen while designing, its cause, and the fix. Figures come from
schematic runs in ngspice with the kit's models.

## hubiq_bias

- **Operating point in the zero-current state.** A start-up held only by a capacitor lets the DC
  operating point settle with no current in the core. Fixed with a weak NMOS pull-down on the
  start-up node, gated by the PMOS mirror gate.
- **Start-up pull-down drew 250 to 400 nA while running.** Its source sat on vss. Moved its source
  to the NMOS gate node, so it stays in subthreshold (a few nA).
- **Sink current moved 9% from 0.35 to 0.75 V at the pin, and about 50%/V with supply, even at
  L = 16 um.** Plain mirrors have too little output resistance here. Every branch and output now
  has a low-voltage cascode.
- **Rs stepped as if current went as 1/R^2 missed its target.** The core runs in moderate
  inversion, where current goes as about R^-1.5. Rs was retuned from the measured exponent.
- **A `.param` named `ln`** clashed with ngspice's ln() function, and every device failed to
  evaluate. Renamed.

## hubiq_trimbank

- **A floating bottom plate sat at only 0.22 V with a 0.13 um keeper**, too close to forward bias at
  the bottom of the Z swing. A keeper of L = 1 um holds it at 0.61 to 0.66 V at every corner.
- **Ron*C from the admittance difference went negative at ff_hot**, because the leakage of the off
  plates dominates the real part there. The bank bench now takes Ron*C from the plate voltage of the
  bit that is on.

## hubiq_rnet

- **rppd bodies floated.** The block had no vss pin, so every resistor body became a local node.
  vss was added as the last port.
- **Doubled instance names (`XXR1_0`)** came from `spiceprefix=X` on names that already began with X.
  The generator writes names without the X.

## hubiq_router

- **Limiter offset of 170 nA (7 mV at the input).** In the plain OTA the pair's drains sat 0.14 V
  apart, and a weak-inversion NMOS has a gds near Id per volt. Both pair drains now sit on PMOS
  diodes and the NMOS output mirror is cascoded, which leaves 34 nA or less.
- **Limiter leaked 8 to 26 nA into p2 at ff_hot with s4 low**, through the floating tail and the
  pulled-up mirror node. A PMOS output switch with its well on vcm now cuts it to 0.4 nA.
- **Limiter phase lag of 16 degrees at 1 MHz at ss_cold** with 32u/2u mirrors moved f_osc 3.6%
  below the linear K. Mirrors shrunk to 8u/0.5u PMOS and 1u/1u cascoded NMOS bring the lag under
  2 degrees and the K shift to -0.4%.
- **Tail mirror ratio off by 10 to 16%** from NMOS gds below 2 uA with L = 2 to 4 um. A 1u/8u NMOS
  in strong inversion holds it within 2.5%.
- **Gm does not track the rppd resistors by current density.** The bias reference runs at a gm/Id
  of 5 to 10 /V, while the limiter pair needs about 27 /V for a 75 mV linear range. Not fixed yet:
  the estimated test-mode Q runs from -11.2 (ss_cold) to -4.3 (ff_hot), and the test amplitude in
  an ideal-CDBA loop from 0.125 to 0.389 Vpp. An ib3 whose product with R rises about as T^0.4
  would hold both; that change belongs to hubiq_bias.

## Whole filter

- **Q was 0.875 at tt with R4a = 14 and R4b = 19 units.** The P path of each CDBA runs through two
  mirrors and lags about 5 degrees at 1 MHz, and that excess phase takes damping out of the loop.
  R4a and R4b were lowered to 11 and 17 units (Q = 0.683 at code 11).
- **f0 was 0.957 MHz at code 11** with four fixed caps of 33.9 um, because the CDBA and router add
  more capacitance at Z than the first estimate. The fixed caps were cut to 32.7 um (f0 = 1.003 MHz).
- **The test-mode oscillation grew to 0.48 Vpp** after R4 was lowered as a whole, because the excess
  phase left too little positive damping for the limiter to balance at a small amplitude. Spreading
  R4a and R4b apart (11 and 17 units) raised g_a - g_b and brought the swing to 0.21 Vpp at tt.
- **DC gain 0.49 dB low and band-pass peak 1.7 dB low.** The 1 kOhm source adds to R1 and R2b, and
  the band-pass gain follows R4/R2b, which the Q fix had moved. R1 is now 15 units (0.04 dB at tt)
  and R2b 6 units (band-pass peak +0.55 dB at tt). S2 was widened to 126 um to keep 1% of the
  smaller R2b at ss_cold.
- **The DC operating point failed gmin and source stepping on most runs** and fell back on ngspice's
  transient start, which failed outright at ss_cold in the codes sweep and in 4 of 10 mismatch
  samples. The off bits' bottom plates are held only by keeper leakage, 8 fA at ss_cold, so their
  nodes are nearly floating. Every run now has a 1 TOhm shunt from each node to ground (rshunt),
  which draws 0.6 pA at a plate. That outweighs the keeper at ss_cold and holds an off plate near
  0 V there, the level it keeps in silicon for minutes after the bit turns off; at tt and above the
  keeper still sets the plate.
- **reltol = 1e-4 makes the operating point fail** at ss_cold even with the shunt (seen on the thd
  bench). The runs use ngspice's default reltol with method=gear; the THD bench's 10 ns step keeps
  its numerical floor well below the -51 dBc it reads.
- **Router switch resistance from operating points** failed in band-pass mode at ss_cold for the
  same reason. Each mode now settles in a short transient, and the switch's gds and ids are read
  at its last point.
- **Loop probes in the product cell.** The first CDBA carried 0 V and 0 A sources at its three loop
  breaks, which LVS and extraction would see. They are gone; the loop bench inserts them into a copy
  of the netlist.
- **The band-pass centre taken at the gain peak read 1.12 MHz** for a centre near 1.04 MHz, because
  a band-pass of Q 0.7 has a flat top that a slight tilt moves. The centre is now where the phase
  crosses zero.
- **One mismatch sample of ten does not oscillate in test mode (tt, sample 2).** Its output sits
  50 mV below VCM, from the CDBA's offset current times R3, which saturates the limiter's pair
  (V_lin 69 mV) and takes away its gain. Open: the CDBA's standing currents must match better, or
  the limiter must take its reference from the output's own DC level.

## Open

- The kit's gauss-based resistor mismatch gave identical draws in a standalone loop, so the rnet's
  ratio matching was estimated from one-sigma shifts of one unit in a scratch copy of the rppd
  subcircuit (0.135% per unit, 3-sigma ratio errors 0.125 to 0.175%), not from a Monte Carlo run.

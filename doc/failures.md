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

## Open

- The kit's gauss-based resistor mismatch gave identical draws in a standalone loop, so the rnet's
  ratio matching was estimated from one-sigma shifts of one unit in a scratch copy of the rppd
  subcircuit (0.135% per unit, 3-sigma ratio errors 0.125 to 0.175%), not from a Monte Carlo run.

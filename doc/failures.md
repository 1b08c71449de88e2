# Design failures

Each entry is a failure seen while designing, its cause, and the fix. Figures come from
schematic runs in ngspice with the kit's models.

## hubiq_cdba

- **The P transfer lagged 2.3 degrees at 1 MHz** through its PMOS mirror of 2 um devices, whose gate
  capacitance and 1/gm set a pole near 25 MHz. The mirror is now 25 um by 1 um in five fingers
  (1.0 degree at ss_cold).
- **The W1 buffer's local loop had 49.8 degrees of margin at ff_hot.** Its load was light and the
  nulling zero of the compensation sat too high. The follower now runs at 16 uA with a 20 um by
  20 um Miller cap and a 36 um rppd in series (62 degrees on the schematic at every corner).
- **The fold's sink and the W shunt's cascode went into triode at the corner extremes** (M23 at
  ff_hot, the fold node at ss_cold). The shunt gate bias was raised by a narrower M25 and the fold
  sink was lengthened to 4.5 um.
- **CDBA2's N and W lag moved the pole-pair Q and f0 in the damping loop** (about 3.8 ns at tt).
  Rather than push both under 0.5 degree, small phase-advance caps across R4a and R4b cancel it (see
  hubiq_rnet).
- **The N loop of CDBA2 kept 53.5 degrees at ff_hot on the extracted core**, against 59 to 67 for
  the other five loops. The phase-advance caps add about 0.35 pF at N2, where the input cell's loop closes.
  The Miller caps went from 12, 14 and 20 um to 13, 18 and 21 um on the P, N and W loops, which
  gives at least 60.5 degrees everywhere. The price is a higher input impedance at N (218 Ohm at
  1 MHz at ss_cold) and Zw of 111 Ohm at ss_cold.

## Layout

- **pSD.b between fingers.** PMOS fingers drawn apart left a slit in pSD. The finger gap is now
  0.3 um, so the implants of neighbouring fingers merge.
- **A [[cell]] with layout = "" leaves every row on that cell unmeasured.** The core configuration
  takes hubiq_bias and hubiq_trimbank in as schematic includes instead.
- **The rules bench was voided** because its command did not read $SIGNOFF_NETLIST. It now takes
  the netlist as an argument beside the GDS, and says why no corner bears on it.
- **Device probes in the cdba bench failed after extraction**, which renames devices. The bench
  now reads terminal currents from 0 V sources in series with the cell's ports.
- **The loop bench found no break device on the extracted core**, for the same reason, and because
  extraction splits each device into its fingers. It now finds every finger of a shunt device by
  its gate and channel nets.

## Measurements

- **Pole-pair fit of the band-pass read 2% high in f0 and 6% low in Q.** The finite Z-node
  resistance adds a low-pass share of about R_A/Rz to the band-pass output. The fit now has a
  leak term.
- **The fit band fell outside the sweep** at code 31 when the sweeps started at 100 kHz. Every sweep
  now starts at or below 30 kHz.
- **The fit band did not settle at code 7 on the codes bench.** With 20 points a decade, the band
  edge sat on a sweep point and two bands handed f0 back and forth. A band that comes back is now
  merged with the one it alternates with, and the fit is made once over both.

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
  the bottom of the Z swing. A keeper of L = 1 um holds it at 0.61 to 0.66 V at tt and ff_hot. At
  ss_cold the keeper leaks only femtoamperes and the simulator's 1 TOhm node shunts hold an off plate
  near 0.07 V (see the operating-point note under Whole filter). The crossing runs read the same
  0.07 V, and the THD row, whose tone moves Z most, is met at ss_cold.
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
- **Gm did not track the rppd resistors by current density.** The bias reference runs at a gm/Id
  of 5 to 10 /V, while the first limiter's pair needed about 27 /V for a 75 mV linear range, so its
  estimated test-mode Q ran from -11.2 (ss_cold) to -4.3 (ff_hot). The limiter was replaced by a
  transconductor whose currents are copies of VCM across an rppd and whose pair is degenerated by
  an rppd (below).
- **A single degenerated pair cannot set the limit.** The limit must sit near 60 to 90 mV, below the
  pair's own 2 n U_T, so the degeneration never dominates. The pair now stays linear and a current
  clip after it sets the limit.
- **A clip alone lets the swing follow the damping.** The swing went as I_c over the test-mode
  damping, which spreads 0.14 to 0.21 of w0 C. A linear fold-back of opposite sign now steepens the
  fall of the negative conductance past the knee.
- **Internal nets named s1, g1 and n2 collided with the router's ports.** They were renamed.
- **The output mirrors left 0.5 to 2.4 uA standing in p2**, because an lv NMOS in weak inversion
  moves 20 to 23% for 0.4 V of V_DS even at L = 2 um. The outputs now go to p2 and n2 through
  cascoded NMOS sinks biased from a two-diode stack.
- **A clip made as the difference of two paths** left a small net from large cancelling terms,
  about seven times as sensitive to mismatch. A two-stage clip replaced it.
- **A fixed current subtracted at the clip node** made the clip level a difference of two mirrors.
  Each side now subtracts the other side's copy, so the clip level is V/R alone.
- **The swing was 26% lower at ff_hot than at tt.** The clip mirror's drain sat on the swinging
  clip node and lost 26% of its signal to its output conductance at tt and 32% at ff_hot. It is
  cascoded now, with a matching cascode on its diode so both see the same V_DS (cascoding only
  the mirror moved the clip levels and clipped ss_cold near 20 mV).
- **The cascode alone did not help at ff_hot**, where the pair's sources fell to 0.53 V with its
  gates at a fixed 0.20 V and one side left saturation. The gate bias now comes from an NMOS
  follower off the V/R reference, which rises at ff_hot.
- **Longer clip diodes (2 um)** added 2 to 3 degrees of lag at 1 MHz and lowered the ff_hot swing.
  Not kept.
- **Open: the clip still softens at ff_hot.** The describing function at 125 mV is 0.79 of its tt
  value at ff_hot, and one ff_hot sample of ten settles at 0.197 Vpp (row osc_amplitude_low,
  doc/attempts/osc_amplitude.md).

- **One test-mode run of 30 settled at 0.197 Vpp (ff_hot sample 4), under the 0.20 Vpp row**,
  with three recorded attempts (doc/attempts/osc_amplitude.md). The spread needed a swing at ff_hot
  of at least 0.822 of tt's with tt under 0.282 Vpp; the clip at I_c = 2.95 uA with a 4/3 output
  copy gave 0.817. I_c 8% lower (2.715 uA) with a 1.41 output copy (MOC 4.22 um) gives 0.829 and
  puts the 30 runs at 0.203 to 0.295 Vpp (attempt 4). K moved to 0.9499, now K_DESIGN.
- **With that clip, the held-high operating point of osc_offset failed at ss_cold**: source
  stepping failed, and so did ngspice's fallback, a transient operating point at 100 ns steps over
  10 us. The deck now asks for that fallback at 10 ns steps over up to 50 us (`optran`), which
  reaches the same point as before (offset 61.8 mV).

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
- **One mismatch sample of ten did not oscillate in test mode (tt, sample 2).** Its output sat
  50 mV below VCM, from the CDBA's offset current times R3, which saturated the limiter's pair
  (V_lin 69 mV). The transconductor now sees vout through a 6 pF cap and a 2 MOhm rppd, so only
  the swing about the output's own mean reaches it; the osc_offset bench holds the output 60 mV
  above and below VCM and the swing stays within 0.20 to 0.30 Vpp at every corner.
- **The first osc_offset bench moved f0 by 4%.** It pushed its current into Z1 through a 300 kOhm
  rppd, which loads the first integrator like a Z-node resistance 5 times lower than Rz. The bench
  now draws its current from N1, a virtual ground, through a replica of R3.
- **The osc_offset operating point failed at ss_cold** with the output held high (gmin and source
  stepping both failed). A .nodeset at the held levels starts it there.

- **Q rose to 0.72 and f0 to 1.078 MHz once the filter ran on the extracted core.** R4a and R4b
  went to 13 and 19 units with phase-advance caps, and the fixed bank caps to 34.2 um (f0 = 1.012 MHz and
  Q = 0.718 at code 11, tt).
- **The band-pass peak rose to +1.7 dB** when R4 grew with the Q fix, since the peak follows
  R4/R2b. R2b went from 6 to 7 units (+0.51 dB at tt).

## hubiq_rnet mismatch

- **An earlier note here said the kit's resistor mismatch gave identical draws.** That was wrong: with
  the kit's mismatch section, four rppd units read 1398.3, 1399.5, 1400.3 and 1400.4 Ohm with seed 1,
  and other values with seed 2. The estimate built on that note is gone, and the rnet's ratio
  matching is judged by the sign-off mismatch samples (lp_q_mc and the codes bench over samples).

## hubiq_ctrl

- **The testbench's `$isunknown` returned 1 for a concatenation of known outputs** in Icarus. The
  bench tests `(^{...}) === 1'bx` instead.
- **Outputs stayed unknown through reset** because the bench started rst_n at 0, so no falling edge
  reached the asynchronous reset. The bench starts rst_n unknown and drives it to 0.
- **The directed entry and exit checks were one clock early.** The routing flop follows the two
  synchroniser stages, so three unchanged clocks come before the gap.
- **Yosys builds the reset-to-1 flops (s1, s3 and trim bits 0, 1 and 3) as reset-to-0 flops with
  inverters,** so those outputs reach their pins through an inverter and a buffer. Both are
  single-input cells and cannot glitch, so nothing was changed.
- **The flow placed a hold buffer between the two synchroniser flops.** It costs about 0.2 ns of
  settling time, which does not matter at the chip clock.
- **The platform's KLayout deck finds 13 density errors on the block alone** (Activ, GatPoly and
  Metal1 to Metal5 density, and the fill rules), with or without USE_FILL. They judge a whole chip
  after its fill, so route_violations counts the deck without its density rules, and says so.

## Mode bench

- **The first mode bench ran 10 MHz clock edges for 35 us and took over 20 minutes** at tt. Each
  clock edge costs the transistor-level cells about half a second. The clock now runs through reset
  and entry and around exit, and is held low while the part oscillates (3.5 minutes).
- **ngspice stopped with 'timestep too small' at ss_cold on a clock edge**, with trouble at vdd.
  The logic's supply current steps met only the 1 Ohm package resistance. The mode fixture adds
  100 pF of decoupling at vdd, as a chip places beside its logic. A tighter reltol instead made the
  operating point fail.
- **The test_en_in edge fell on a clock edge and the run stopped at entry.** The tester's edges now
  fall 25 ns after a clock edge.
- **The decay after exit read 1.13 MHz with a second-order fit**, against the low-pass pole pair of
  1.015 MHz, and moved with the window. The switch transient and a slow tail pulled the pair. The
  fit is now fourth order and keeps the slowest complex pair (1.02 MHz and Q 0.714 at tt).

- **The mode bench stopped with 'timestep too small' at vdd at three of the four crossing corners**
  (ss_cold_typ, ss_cold_bcs, ff_hot_wcs; `make crossings`), half a nanosecond into the test_en_in
  edge or a clock edge, with or without gmin stepping; the sign-off corners ran. Tried on the
  failing decks: the trapezoidal rule (the crossings ran, but at ff_hot the logic never left test
  mode, so it was dropped), 0.01 fF from every node to ground (cshunt: the crossings ran but
  sign-off ss_cold stopped), itl4=100, a 1 Ohm series resistance in the 100 pF decoupling, 10 pF
  of decoupling, and the logic on a supply of its own (all still stopped), and reltol=1e-4 (the
  first time point failed). vntol of 10 uV in place of 1 uV, kept, runs the three sign-off corners
  with the same figures (decay Q within 0.03%) and ss_cold_typ and ff_hot_1v08; ss_cold_bcs and
  ff_hot_wcs still stopped. After the test-mode clip changed (hubiq_router above), the crossing runs
  at d0636d1 stop at ss_cold_typ and ss_cold_bcs instead (on a clock edge at entry or at exit) and
  run at ff_hot_wcs, which shows how
  little decides it; doc/crossings.md records it, and the sign-off corners run.

## Model

- **The model's K read 0.9% high.** The transconductor was scaled as one real gain, but its P2 side
  clips while N2 stays linear, and its 3rd harmonic (-31 dBc) pulls f_osc down. Each side now has
  its own describing function from a level-stepped tone, and the harmonics' pull (Groszkowski) is
  added.
- **The model's noise read half the transistors' figure (123 against 236 uV).** The Z noise current
  was taken with the bank as Z's only admittance, but the cdba fixture's Z node also carries the loop
  through W, R3 and N. That loop is now included.
- **Per-device noise totals from the PSP and r3_cmc models do not add up** to the total, while the
  per-device spectra do. The model integrates the spectra.
- **The cdba fixture's operating point took about 7 s per analysis,** because gmin stepping fails
  before source stepping converges, and every AC or .noise run repeated it. The model bench drops
  its separate op.

## Planted model fault

- **The model fault was never counted as caught.** The slip that the plan names (the N copy's Z
  cascode on vdd) stops the test-mode oscillation, so K, read from the oscillation, has no value,
  and the osc bench stopped with an error, which signoff does not count as a catch; nine milder
  slips at that cascode either stopped the oscillation too or moved K by under 1% at some corner
  (doc/attempts/fault_circuit_model.md). fault_circuit_model is now the phase-advance caps left out
  of hubiq_rnet, which moves K by 1.7 to 2.0% at every corner while the part still oscillates. The
  osc bench now reports a part that never reaches 100 mVpp as a missed start (the record's length
  as a lower bound, with no K), so the cascode slip stays planted as fault_circuit_cascode and is
  caught by osc_start.

## Sign-off run time

- **A CI run took 42 minutes.** Every trim point of a corner waits, idle, on the one count deck
  that its corner shares, and with 8 jobs all 8 were often trim points of one corner, so one core
  worked for the first 18 minutes. The filter's configuration now runs with four jobs a core and a
  patience of 3, so the three corners' counts and the samples' counts run side by side and the
  other benches fill the cores.
- **The flow inside ctrl_flow failed under the run** ('no rule to make target
  2_1_floorplan.sdc') when the Makefile ran both configurations with `make -j 2`: the outer make's
  MAKEFLAGS reached the flow's make and ran its stages in parallel. ctrl_flow now clears MAKEFLAGS
  for the flow, and the two configurations run one after the other again.
- **The osc_offset operating point failed at ss_cold with the output held high** after the switch
  enables became ports. Its .nodeset, which had been needed before, now stopped gmin and source
  stepping; without it both held operating points converge in under 30 s.
- **CI still took 33 to 36 minutes with four jobs a core**, since the cores were busy all the
  way: the work itself was too large. Two causes, both in the solver and neither in the circuit:
  at almost every operating point of the whole filter, gmin stepping failed before source stepping
  converged, which cost about 15 s an analysis (two a run on the osc deck: 35 s of op and AC against
  5.6 s without gmin stepping); and the test-mode transients (osc, osc_offset, the trim and model
  counts) ran gear at a 10 ns step. The filter's configuration now sets gminsteps=0, as the codes
  deck already did (node voltages within 0.2 uV and the low-pass response within 4 ppm of the old
  operating point at tt), and those transients run the trapezoidal rule at a 20 ns step, which
  gives the same f_osc as gear at 10 ns to 0.001% (gear's frequency error at 10 ns and the
  trapezoidal rule's at 20 ns are both about 0.13% at 1 MHz) and the same swing to 0.05%, at half
  the steps. Start times moved by under 1% on most runs, but by up to 12% on two tt samples (3.80
  against 3.38 us), as the start grows from a small kick; all stay under 6 us against 40. Every
  trim point kept its code and counts, and the model bench its figures. The osc bench at tt alone
  went from 179 s to 68 s, and the CI job from 35.6 to 20.6 minutes (`.ci/run` in a fresh clone at
  e245cac, 8 cores).

## Supply rejection

- **The filter passed supply ripple at -36 dB below f0 and -26 dB at 1 MHz** (the first psrr run,
  tt, extracted core). Below f0 the loop turns any current that vdd drives into Z1 into vout
  through R3. The P copy's cascode M29 had its drain on pm, the PMOS mirror's input, which follows
  vdd by design; its short channel passed 2.6% of that swing to M12's drain, and M12 sits close to
  the edge of saturation, so the P copy carried 0.5 uA/V more ripple than the N copy. A second
  cascode (M37 on the new bias vcs) now takes pm's swing: the vdd-to-Z path rose from 1.8 MOhm to
  6.8 MOhm or more, and the figure below 100 kHz from -36 to -47.5 dB or better at every corner.
- **The PMOS bias decaps returned to vss** (XC7 on ib, XC5 on vcp), so ripple at high frequency
  landed on the V_SG of every PMOS source and cascode. They now return to vdd, which took the
  1 MHz figure from -26 to -31 dB at tt.
- **Near f0 the figure stays near -31 dB.** Each block adds a term of -40 to -50 dB at 1 MHz,
  nearly in phase, and bias decaps, a faster P mirror and cascoded input-cell sources each moved
  it by under 0.5 dB. The row psrr stays open; doc/attempts/psrr.md has the runs.

- **The second cascode cost the low-pass path 10 dB of THD when slow and cold**: -42.6 dBc at
  ss_cold against -52.2 before (thd bench, schematic and extracted alike). Its gate bias vcs sat
  at 0.81 V at ss_cold, which held M29's drain (M37's source) at 0.41 V. Sweeping vcs showed THD
  improving as vcs rose, so the P copy's cascode stack is short of room at the peaks of a
  200 mVpp output when slow and cold, and
  psrr_lf falling once M37 leaves saturation (-36 dB with vcs about 0.95 V). The vcs diodes M39
  and M40 went from 1 um by 2 um to 0.5 um by 4 um, which gives -47.6 dBc at ss_cold and keeps
  psrr_lf at -45.3 dB or better. Four times the vcs current (M38 at 8 um) did as well but took
  the core's supply to 172 uA, over cdba_supply's 170 uA.

## Drawn core: wells, ties, capacitors and ports

- **Three pairs of DTMOS wells sat 1.30 um apart** (pm and vcp, vg and z, z and va) against NW.b1's
  1.80 um, with the ntap buried layers 1.72 um apart (NBL.c, 3.2 um) and 1.36 um from the next well
  (NBL.d, 2.2 um), and the kit's DRC deck passed them. The deck builds its nets through the active
  under each gate, so source and drain are one net and every DTMOS well, whose bulk is its gate
  net, ends up on one net with its neighbours. PMOS groups are now 3.0 um apart (the rule script
  reads 3.0, 3.42 and 3.06 um), and hubiq/rules.py checks the three rules itself with the
  channels cut.
- **No substrate tie lay near the DTMOS emitters.** Every DTMOS source is forward-biased into its
  well, and the farthest P+ in a DTMOS well was 39.1 um from a vss tie. Every PMOS row now sits in a
  ring of ptap1 strips (below, above and between the wells, bridged on Metal1 and strapped to vss),
  and the farthest P+ is 5.5 um from a tie.
- **M1.a at the right end of each PMOS tap** when the ntap was cut back to the last finger: the
  ntap1 Metal1 stops short of its active end, and the dummy's Metal1 to the tap left a 0.05 um
  step. The tap runs 0.3 um past the fingers again, and the well gap grew from 2.8 to 3.0 um to keep
  NBL.c.
- **The MIM decaps covered matched mirrors unevenly** (M11/M12 83% against 72%). The capacitors
  now sit in two bands above the rows and cover no device, at a price in area: with M37 to M40
  and C9 in, the cell is 150.7 x 172.8 um, where the old floorplan gave 137.3 x 85.1 um.
- **M18/M19 had five fingers each**, so their odd fingers sat side by side at the centre and the
  centroids differed by 0.40 um. They now have four fingers of 6.25 um, and the layout script stops
  when the centroids of a matched pair differ by more than 1 nm.
- **The vss shields add capacitance to z.** In the extracted core at tt, z couples 63 fF to vss
  and none to n (12.3 fF before) or xn (7.8 fF), while 10.6 fF to the N-copy source sn and 12.5 fF
  to qp stay, where the drain straps of M31 and M33 cross those tracks. cz went from 0.274 to
  0.289 pF, and the low-pass f0 at tt from 1.0039 to 1.0018 MHz (q 0.7118 to 0.7113), well inside
  one trim step.

## Tester and model rows

- **The tester rejected parts that an end code trims.** It judged the needed code, not the part: a
  part that needed code -0.55 was rejected though code 0 lands it 1.8% low, and one that needed
  31.8 though code 31 lands it 1.3% high. Python's round also sent 11.5 and 12.5 both to 12. The
  procedure now rounds half up, clamps to 0 to 31, counts again and judges that count.
- **A clamped part could pass at 27 C and still break the 5% row.** A part that needs code -0.9
  lands 2.9% low at code 0, inside the old 3% window, and reaches about 5.9% at 105 C and 1.08 V.
  The tester's window is now the 2% guard band that the drift terms of the trimmed-f0 budget leave.
- **The model's yield counted parts that the tester had refused,** because a part landed on its f0
  alone. A part now lands only when the tester passes it and its f0 is within 3%.
- **The model took CDBA2's noise from CDBA1's fixture.** CDBA2's P and N see R2 and R4a with R4b,
  about half of R1 and R3, so its input noise currents read about half. The noise now comes from a
  fixture of the whole low-pass filter in which each CDBA has its own terminations and the loops
  from vout to N1 and N2 are opened above 1 Hz. At tt CDBA2's P and N currents came out at 3.6 and
  3.7 pA/sqrt(Hz) against CDBA1's 1.8, and the model's total read 1.7% above the transistors'.
- **The trim bench read counts that another run had made.** It kept each count in build/trim_counts
  under the deck's text, so every trim point of a corner read the one count of the first, and a
  later run in the same tree read the counts of an earlier one. Each trim now counts for itself.

## The redrawn core and the second cascode, withdrawn and brought back

- **osc_amplitude_low missed with the redrawn core and the second P-copy cascode**: 0.187 Vpp at
  ff_hot sample 1 against 0.20 (`.ci/run` in a fresh clone at 92f7fca; the other 29 runs 0.201 to
  0.300 Vpp). The swings without mismatch fell about 5% (0.264, 0.242 and 0.220 Vpp at tt, ss_cold
  and ff_hot against 0.279, 0.261 and 0.231), and the samples spread wider: from 0.187 to 0.300 Vpp,
  a ratio of 1.60 against the row's 1.5. No clip level fits both ends, as in the attempts of
  doc/attempts/osc_amplitude.md. The core's devices and their extracted order are new, so the
  fixed-seed mismatch draws are new too, and the row had kept only 1.6% of margin at each end.
  The drawn core, the rule script's new checks and the circuit changes for supply rejection were
  therefore taken back to the signed-off core; they stay in the history (commits 33fed61,
  0ec9753, faeaa76, 73b38eb, a41def1 and dafa9ed) until the test-mode swing is made to hold with
  more margin.
- **The spread came from the router's small clip mirrors and from CDBA2's current gains.** With
  mismatch left out of one group at a time, the router's clip and output mirrors alone gave a
  sigma of 8.6 and 10.6 mV over the ten tt samples, the rest of the router under 2 mV, and the
  CDBAs about as much as the router. The mirrors (1.5 um by 1 um at the smallest) now have four
  times the area, and 22% of I_c comes from the bias block's constant-gm current, which makes up
  the swing lost when hot. The thirty runs now give 0.2171 to 0.2837 Vpp on the redrawn core, and
  the redrawn core and the second cascode are back (doc/attempts/osc_amplitude.md, attempt 5).

## Layout build

- **Two planted faults failed to build in one sign-off run** (`.ci/run` at 967dd01): their copies
  rebuilt the GDS at the same moment, and the kit's PCell library, which writes its preprocessed
  modules to the temporary folder under fixed names (via_stack_code_pre.py) and deletes them
  after loading, found its file already removed by the other build. A failed build is no catch,
  so the faults check failed. The layout target now gives each build its own temporary folder
  under build/tmp.

## Control logic at 50 MHz

- **A reset in test routing closed S3 as S4 opened.** rst_n set s1 to s4 straight to 1010 from any
  state, and the bench missed it because its break-before-make history was cleared on reset and
  it expected 1010 in reset. Reset now opens every switch, releases through a synchroniser into a
  whole gap, and the bench's monitor wakes on every change of s3 and s4 and keeps its history
  across reset.
- **The gap was one clock, 20 ns at the datasheet's 50 MHz,** and mode_gap met 50 ns only because
  the mode bench clocked at 10 MHz. The gap is now a counter of four clocks (80 ns at 50 MHz), and
  the bench clocks at 50 MHz around reset, entry and exit.
- **Taking trim_in and mode_in on two agreeing samples doubled the logic.** The flow built it from
  28 flops and 33 hold buffers (1526 transistors against about 800), and a clock edge in the mode
  bench cost 2.3 s against 1.6 s. The pins are declared synchronous to clk instead (doc/ctrl.md).
- **A clock edge costs the mode bench about 1.6 s.** Each edge takes about 28 time points at 5.5
  iterations, set by the logic alone (the same counts without the filter), and the filter adds
  about half of each iteration's cost. KLU (the operating point fails), newtrunc, maxord 1,
  abstol 1e-10, vntol 1e-4, a sine clock (35% fewer iterations) and a looser reltol did not give
  enough, and the trapezoidal rule had been dropped before. So twenty settled periods at 50 MHz
  (about 2100 edges) would take about an hour a run, and the clocked stretch runs at 5 MHz at tt.
- **The mode bench stops with 'timestep too small' at vdd** at tt, about 0.3 ns into a 1 ns edge
  of the clock or a tester pin. Before main's hubiq_cdba change was merged, reltol 5e-4 with a
  10 GOhm shunt on every node ran the low-pass pass through; alone, each stopped at reset release
  or at exit. After the merge that pass stops at 43.04 us with those settings, with reltol 2.5e-4,
  with the exit window moved by one clock, and with a 2 ns maximum step (43.02 us); the
  trapezoidal rule stops at 0.41 us. The bench now runs a pass again with each of four solver
  settings in turn, and at tt all four stop (at 43.04, 0.35, 0.38 and 0.35 us). The band-pass pass
  stops on the test_en_in edge at entry (1.015 us), and a 10 MHz exit window on the test_en_in edge
  at exit. The cause is the new logic netlist, not the 50 MHz windows: the bench as it stood
  before this change, at 10 MHz, runs through at tt on the merged filter with the old netlist
  (gap 99.99 ns, start 1.573 us, decay Q error 1.44%), and stops at 1.20 us with the new one. Left
  out in turn, the hold buffers (stops at 0.65 us), the tie cell of the reset synchroniser
  (0.85 us) and the reset synchroniser itself (0.35 us) are not the cause; pivrel 1e-2 or pivtol
  1e-10 carried the old bench past 1.20 us but stopped it at 43.23 us. The logic alone, with the
  filter taken out of the deck, stops too (1.55 us), and runs through its first 1.6 us with a
  1 mOhm supply in place of the package's 1 Ohm, with 1 nF of decoupling in place of 100 pF, or
  with 0.2 Ohm in series with the 100 pF. On the whole filter the 0.2 Ohm did not hold: the
  low-pass pass stopped at 0.35 us at tt and at 43.02 us at ss_cold. At ss_cold the first setting
  (reltol 5e-4) also fails the operating point. This is open: the mode rows (mode_gap,
  mode_start, mode_exit_q) have no value with this logic until it is found. The supply node that
  the logic shares with the filter through 1 Ohm and 100 pF is where to look next.
- **The step collapse is a NaN, not a step size.** The logic alone on the fixture's supply (1 Ohm
  and 100 pF, tester pins through 1 kOhm with 1 ns edges, the clock at 50 MHz around reset and
  entry, tt) stops at 0.3503 us, the third time point after the rising clock edge on which
  reset_sync_1 takes its 1. With ngspice's debug output on, every retry of that step starts from
  a solution whose nodes are all NaN, so cutting the step to 1.25e-20 s cannot help, and vdd is
  named only because it is the first node checked. One Newton iterate turns to NaN, most likely
  by an overflow, since the kit's PSP103 model (OSDI) has no $limit and ngspice therefore limits
  no junction or gate voltage of the MOS devices. The flops are what set it off: with the 16 flops on an ideal 1.2 V source and the
  other cells on the 1 Ohm and 100 pF, the logic runs through its first 2 us; with the flops on a
  1 Ohm and 100 pF of their own it stops at 0.3503 us, and with reset_sync_1 alone moved to the
  ideal source it runs to 0.45 us (moving only its wells or only its sources does not). The old
  netlist runs through with 2 ns edges, 0.1 Ohm, 10 Ohm and 1 nF. The new one stops with each of
  these, with 0.2 Ohm in series with the 100 pF, with 1 nF (the earlier run with 1 nF held a
  different clock), with KLU, pivrel 1e-2, gmin 1e-10, reltol 1e-4, itl4 100, cshunt 1e-16 or
  1e-15, rshunt 1e9, with the routed wire capacitance of 6_final.spef on every net (at 0.3205 us,
  earlier), without the tie cell and without the reset synchroniser (at 1.1003 us). It runs
  through with a 1 mOhm supply, the trapezoidal rule, maxord 1 (100 s against 28 s), a 0.1 ns
  maximum step (230 s), trtol 1, and without the deck's 1 TOhm shunt, but trtol 1 and the
  unshunted deck then stop with 2 ns edges or 10 Ohm, so those passes are chance. In the new
  netlist the inner nodes of the flops, hold buffers and complex gates swing up to 0.3 V past the
  rails (x_46_ to 1.505 V, reset_sync_1's net7 held at 1.336 V when the step collapses), and in
  the old one no node passes them by more than 0.055 V. Which device's iterate turns to NaN is
  still open: a floating-point trap set during the run hung ngspice before it reported.
- **No single device goes to NaN; the whole Newton iteration runs away.** The netlist is right:
  tools/ctrl_spice.py writes every one of the 19 cell types in the kit's .subckt pin order, the
  netlist written again from 6_final.v is the same file, every net has exactly one driver and at
  least one load, the tie cell drives only reset_sync_0's D, and only VDD and VSS pins reach the
  supplies. The nodes past the rails are series nodes between two transistors that are both off
  (net7 between P5 and P6 of a flop, net12 between N11 and N10, the stack node of an o21ai), which
  the rising gate of the outer transistor lifts through its overlap capacitance. Reset_sync_1's
  net7 rises to 1.37 V as its master takes the 1 at the falling edge at 340.8 ns and leaks back to
  1.336 V by 350 ns. That is expected of a netlist without wire capacitance, and no current flows
  there. We built the kit's PSP103 source (libs.tech/verilog-a) with openvaf, once as it is and
  once with a print of every device's terminal voltages when one leaves -0.25 V to 1.45 V, and
  loaded it in place of the kit's psp103.osdi in the logic-alone deck. Both stop at 0.3503 us as
  the kit's build does. In the first step into the rising clock edge (0.4 ns, to 0.3507 us), the
  first iterate puts the clock root's output at 2.2 V and the inner node of the four leaf buffers
  at -3.1 V. The following iterates reach hundreds to thousands of volts in every flop, until a
  junction current overflows. The model limits no voltage, and ngspice's OSDI load evaluates every
  retry at the last iterate, where its built-in models start from the predicted state, so each
  smaller step starts from NaN. The clock tree alone on an ideal 1.2 V source still stops at
  0.3503 us, and everything but the clock tree on that source runs through 2 us (112 s). So the
  iterate runs away only where the flops and gates share the 1 Ohm supply node. 300 sg13g2_decap_8
  cells beside the flops, added to the 100 pF, stop at 0.3503 us, and so does a buffer ahead of the
  clock root. The flow places no decap cells because they are not clean after routing
  (flow/config.mk), and the area that the fill cells take would hold about 620 decap_8 cells,
  some 20 pF, so decoupling inside the block cannot take the place of the fixture's 100 pF either.
  No fix has been found in the netlist, the flow or the block's decoupling. The two causes left
  are outside the project's files: voltage limiting in the model, or a retry that starts from the
  last accepted solution in the simulator. The mode rows still have no value.
- **The mode bench stopped at ss_cold with the earlier logic** once vcs was raised: 'timestep
  too small' at vdd at 43.18 us, on a clock edge of the exit window (`.ci/run` in a fresh clone
  at d4e8309), the runaway above on the old netlist. The same deck ran through with a largest
  step of 5 ns in place of 10 ns, with trtol 1 or 3, and gave the same figures (gap 99.98 ns,
  start 2.49 us, decay Q error 1.32% to 1.42%), while a 10 GOhm shunt or reltol 5e-4 failed its
  operating point. A run whose step collapses now runs again with a 5 ns step, then with trtol 3,
  and the bench prints each collapse.
- **The fix: a time point at least every 0.1 ns through each edge.** A largest step of 0.1 ns ran
  the logic alone through 2 us but would take hours over a 45 us pass, and one of 1 ns stopped at
  0.3503 us as before. ngspice places a time point at every corner of a PWL source, so the mode
  bench now writes the tester's clock, rst_n and test_en_in with a corner every 0.1 ns over each
  1 ns edge and 0.6 ns after it, which leaves the waves as they were. The logic alone then runs
  through 2 us with corners 0.1 ns or 0.2 ns apart, and the whole filter's passes run at tt,
  ss_cold and ff_hot (gap 80.0 ns at 50 MHz at each). The solver fallback stays behind it.
- **The clocked pass made the CI job too long.** With corners on every edge and its clock at
  2.5 MHz it took 730 s in `.ci/run` at cc894d6 and ended the filter's spec check at 1532 s, and
  the job took 30.8 minutes (with `make mode_full` running beside it). Flops take new data only in
  the clocks after a pin's edge, so the corners now sit only in the windows around reset release,
  entry and exit, and the clocked stretch runs at 2 MHz: 395 s at tt alone against 495 s, with
  K 0.94430 against 0.94432.
- **K leaves its 1% at two crossings (open).** `make crossings` at 4a2799b ran the mode bench at
  all four crossings (gap 79.9 to 80.1 ns; two of them had stopped ngspice before), but the osc
  bench gave K 0.93434 at ss_cold_bcs and 0.95355 at ff_hot_wcs, 1.002% and 1.033% from
  K_DESIGN, against 0.958% and 0.767% with the core before it was redrawn (d0636d1). The sign-off
  corners move the devices and the passives together, and k_spread there is at most 0.17%; the
  crossings move them apart. The direction of the shift fits the CDBAs' delay as a share of the
  filter's period, which slow devices with low passives lengthen and fast devices with high
  passives shorten; no run has separated that delay yet. K_DESIGN already sits at the middle of
  the two (0.94395), so re-centring it cannot help, and a CDBA with less delay at f0 would. No fix yet; k_spread is held at the sign-off corners, and the crossings
  are outside CI.

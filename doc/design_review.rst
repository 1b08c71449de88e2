Design review
=============

The plan was reviewed against the specification before design work, and reviewed again
later by reading the plan alone. Each failing case below is covered by a bench, a row or a
test in this repository. Rows marked pending in ``signoff/pending`` still run and print their
figure in every sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Z-node sink out of headroom when cold: with VCM at 0.60 V the Z nodes reach 0.05 V at
       the swing bottom at ss_cold, and the Z1 sink error reaches vout through R3 (THD near -20 dBc).
     - high
     - VCM is 0.70 V, so Z rests near 0.30 V; the sink keeps at least 0.15 V of V_DS at the
       negative peak.
     - row ``thd`` at every corner; the thd bench prints ``z_sink_vds_min_v``, held by our row
       ``thd_sink_headroom``
   * - 2
     - W buffer cannot swing below VCM when cold: a flipped follower's drain sits at the shunt's
       V_GS, so W2 at 0.50 V clips.
     - high
     - The W buffer is folded: its follower drains into a low node and a separate branch drives
       the shunt gate.
     - row ``thd`` at ss_cold, whose 200 mVpp tone takes W2 from 0.60 to 0.80 V; the W buffer
       at 0.60 V is not yet measured on its own bench
   * - 3
     - Test amplitude limited by hard clipping moves K by up to 8% with Q_test.
     - high
     - The amplitude is limited only in the test branch, softly and symmetrically, by the
       router's transconductor, and the loop stays linear.
     - rows ``trimmed_f0``, ``trimmed_f0_mc``; osc bench ``k_err_pct`` (our row ``k_spread``)
       and ``vpp_osc_v`` (our rows ``osc_amplitude_low`` and ``osc_amplitude_high``)
   * - 4
     - The tester's K ignores the Z1 cross term, so parts trim 1.1% high.
     - medium
     - The design K is measured on the tt osc bench and typed into ``hubiq/design.py``. The model
       computes its own K from the measured Rz and the transconductor's describing function, and
       prints it beside K_DESIGN.
     - our row ``k_spread``; row ``model_match`` and the model bench's ``k_model``
   * - 5
     - Trim span has no room for the CDBA w0 factor: 701 kHz at code 31, 1.297 MHz at code 0.
     - high
     - The bank ratio C(31)/C(0) is 2.0, and C_f and C_u are set from the tt codes run.
     - rows ``trim_span_fast``, ``trim_span_slow``
   * - 6
     - DTMOS bulk budget wrong in size and corner: 2% is reached at 0.46 V, and ss at 105 C has the
       largest V_SG.
     - high
     - Every DTMOS V_SG at most 0.42 V at 105 C at every process corner, and at most 600 um of
       DTMOS width per CDBA.
     - row ``bulk_current`` (105 C at all three corners); the bulk bench prints ``vsg_max_v``
   * - 7
     - model_match fails on a code flip between model and transistors.
     - high
     - match_pct compares model and transistors at the code the transistor procedure picked;
       code agreement becomes its own figure.
     - row ``model_match`` and our row ``code_agree`` (model bench at every corner)
   * - 8
     - Temperature term of the trimmed f0 budget undercounted (rppd tc2).
     - medium
     - Budget recounted with tc2; K spread cut to 0.5% by finding 3.
     - row ``trimmed_f0`` at -40 and 105 C
   * - 9
     - Start-up time at ss_cold near the limit with Q_test of -15.
     - medium
     - Q_test is set between -5 and -12 by the limiter's transconductance, and the start comes
       from the enable edge.
     - rows ``osc_start``, ``osc_start_mc``
   * - 10
     - VCM was described as a gate-only pin, but the replica followers draw their current from it.
       A 50 kOhm reference would collapse VCM.
     - high
     - VCM is a pin that supplies current. Every bench drives it through 1 kOhm with 10 pF, the
       idle bench adds its current to the supply current, and the README states the largest
       VCM current (10 uA) and source resistance (1 kOhm). A trial run at tt with a 50 kOhm source
       showed the failure: VCM at 0.46 V and f0 at 0.65 MHz.
     - row ``supply_current`` (``idd_ua`` includes the VCM current); our row ``vcm_current``
   * - 11
     - A current limiter in series with R4b adds kOhms at small signal, which makes the test-mode
       damping positive and temperature dependent.
     - high
     - R4b is switched plainly (its conductance below R4a's), and the negative damping comes from a
       separate transconductor from vout into P2, biased by its own constant-gm output of
       hubiq_bias, so its gm tracks the rppd resistors.
     - ``benches/limiter.sp``; rows ``osc_start``, our ``k_spread`` and amplitude rows
   * - 12
     - No filter bench runs with the extracted core, so C_f and C_u set on schematics can leave the
       trim span short after extraction.
     - high
     - ``signoff/hubiq.toml`` gives hubiq_cdba its layout with C extraction, so every whole-filter
       bench runs on the extracted core. R4a, R4b, the fixed bank caps, C_f and K_DESIGN were set
       again from extracted tt runs (``doc/design_values.md``).
     - every row of ``signoff/hubiq.toml``; rows ``trim_span_fast`` and ``trim_span_slow``

Review of the first filter
--------------------------

The first filter, on schematic leaf cells, was reviewed by reading every netlist, bench, script
and the sign-off configuration, by running CI in a fresh clone, and by fitting a pole pair to each
AC record of that run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - f0 and Q read at the -90 degree point are biased by the CDBAs' excess phase: at tt, code 11
       the pole pair sat at 1.127 MHz with Q 0.614 while the -90 degree reading gave 1.003 MHz and
       0.683, and lp_q_mc missed in five of ten samples by the pole pair.
     - high
     - f0 and Q are those of a least-squares fit of H0 exp(-s tau)/(1 + s/(w0 Q) + s^2/w0^2) from
       f0/10 to 2 f0 (``hubiq/measure.py``). The lp, codes, trim, osc and bp benches use it, and lp
       also prints f3db_hz, f90_hz and the step bench's overshoot agrees with the fitted Q.
     - ``tests/test_measure.py`` (20 ns of delay, gain 0.95, exact second order, garbled input,
       a band that flips across a sweep point); rows ``main_tt``, ``lp_q``, ``lp_q_mc``,
       ``stability``
   * - R2
     - The CDBAs lagged about 8 degrees at 1 MHz between them, and the W1 loop had 49.8 degrees of
       margin at ff_hot.
     - medium
     - Faster P mirror (25 um by 1 um), W buffer at 16 uA with a Miller cap and nulling rppd, and
       larger Miller caps on the P and N input cells. Each transfer now lags at most 1.35 degrees
       at every corner on the extracted core, and CDBA2's N and W lag in the damping loop is
       cancelled by phase-advance caps across R4a and R4b. Every local loop keeps at least 60.5 degrees at
       every corner on the extracted core (the least is CDBA2's N loop at ff_hot, which the phase-advance
       caps load).
     - the cdba bench and our row ``cdba_lag`` in ``signoff/hubiq_core.toml``; row ``cdba_loop``
   * - R3
     - The test-mode limiter compared vout with VCM, so an output offset stopped the oscillation
       (tt sample 2), and its swing moved from 0.128 Vpp (ss_cold) to 0.323 Vpp (ff_hot).
     - high
     - The test-mode transconductor compares vout with its own mean (6 pF cap_cmim and 2 MOhm
       rppd, about 13 kHz), takes every current from VCM across a 70 kOhm rppd, degenerates its
       pair with an rppd, and limits with a cascoded two-sided current clip and a fold-back. With
       the output held 60 mV above or below VCM it still settles within 0.20 to 0.30 Vpp at every
       corner. With the clip at I_c = 2.715 uA and a 1.41 output copy, the 30 mismatch runs
       settle at 0.203 to 0.295 Vpp; the clip at 2.95 uA left one run (ff_hot, sample 4) at 0.197
       Vpp (``doc/attempts/osc_amplitude.md``, attempts 1 to 4).
     - rows ``osc_start``, ``osc_start_mc`` (ten samples at three corners), our rows
       ``osc_amplitude_low`` and ``osc_amplitude_high`` (ten samples at three corners) and
       ``osc_offset_start`` and ``osc_offset_amplitude`` (the osc_offset bench)
   * - R4
     - No figure showed the output DC offset, which spreads about 15 mV rms over the samples.
     - medium
     - The lp bench prints vout_offset_mv from the operating point.
     - our stretch row ``vout_offset`` over the samples
   * - R5
     - The failures log said the kit's resistor mismatch gives identical draws, which is wrong.
     - low
     - The note is corrected in ``doc/failures.md`` and the estimate built on it is gone; the
       rnet's ratio matching is judged by the sign-off mismatch samples.
     - rows ``lp_q_mc`` and ``trimmed_f0_mc``
   * - R6
     - The tester count was a real number.
     - low
     - The count is the whole number of rising crossings through the signal's own mean in the
       gate (``measure.gate_count``); the transistor benches scale a period to a whole count.
     - ``tests/test_tester.py`` and ``tests/test_measure.py``
   * - R7
     - The README said that the cdba, bank and limiter benches print figures in every sign-off
       run, but signoff runs only the benches that a row reads.
     - low
     - The cdba bench is read by the core's rows in ``signoff/hubiq_core.toml`` (supply, lag and
       Rz). The README names the run behind each figure and says how the block figures are made.
     - rows ``cdba_supply``, ``cdba_lag`` and ``cdba_rz``

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - A soft limit on the current that R4b feeds into P2 is centred on VCM, so 40 mV of output
       offset takes Q_test to -16 and 60 mV stops the oscillation.
     - high
     - R4b stays a plain resistor, and a separate transconductor compares vout with its own
       low-passed mean, with its limit from V/R on an rppd.
     - the osc_offset bench with the output held 60 mV off VCM, at three corners
   * - P2
     - Lag inside the damping loop moves the pole-pair f0 but not f_osc, so K spreads with the
       corner.
     - high
     - Phase-advance caps across R4a and R4b cancel CDBA2's N and W lag; K_DESIGN is f_osc over the
       pole-pair f0 on the extracted tt osc bench.
     - our row ``k_spread`` at three corners; ``cdba_lag``; the planted fault
       ``fault_circuit_model`` (the caps left out), which k_spread catches at all three corners
   * - P3
     - The pole-pair fit had no gain term, so a gain of 0.95 read as a Q error of 5.4%.
     - medium
     - The fit has its own gain H0.
     - ``tests/test_measure.py`` (gain 0.95)
   * - P4
     - hubiq_ctrl's break-before-make could not reach S3 and S4, and the mode bench ran at tt only.
     - medium
     - hubiq_ctrl decodes s1 to s4 from its own flops, and the analog top takes them as ports.
       The mode bench clocks the flow's gate-level netlist, in kit standard cells, into the filter
       at all three corners.
     - the mode bench's rows ``mode_gap``, ``mode_start`` and ``mode_exit_q`` at every corner;
       row ``ctrl_bench`` with the planted fault ``fault_logic``
   * - P5
     - CI time was undercounted.
     - medium
     - The crossed-trim-bit fault is caught on the codes bench (trim_step), never on the trim bench,
       and the trim bench runs each identical count deck once per run. The codes bench skips gmin
       stepping, which always failed before source stepping converged. One extracted run of
       each kind was timed before the mismatch set was settled (lp 23 s, osc 90 s, a trim point
       3.5 minutes). The model bench, the mode bench and the model fault added about 35 CPU
       minutes. The filter's run now uses four jobs a core, so that trim points waiting on their
       corner's shared count leave no core idle, and the mode bench holds its clock low while the
       part oscillates. The whole-filter runs skip gmin stepping, and the test-mode transients run
       the trapezoidal rule at 20 ns (same f_osc as gear at 10 ns to 0.001%). The last .ci/run in
       a fresh clone (commit e245cac) took 20.6 minutes on 8 cores.
     - the CI wall time in the last run's log

Review of the signed-off filter
-------------------------------

The signed-off filter was read again for what the sign-off cannot see: the drawn core against
the kit's rules that its DRC deck cannot fire on DTMOS wells, latch-up, the control logic's reset
and gap, the model's own test-mode figures, and the tester at the ends of the trim range.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - DTMOS wells of different gate nets sat 1.30 um apart against NW.b1's 1.80 um, and their
       taps' buried layer 1.72 um apart (NBL.c 3.2 um) and 1.36 um from the next well (NBL.d
       2.2 um). The kit's deck builds its nets through the active under each gate, so every DTMOS
       well reads as one net and its different-net rules never fire.
     - high
     - PMOS groups are 3.0 um apart (3.0, 3.42 and 3.06 um measured). hubiq/rules.py cuts the
       nets at the channels and checks NW.b1, NBL.c and NBL.d, standing in for the deck there; the
       blind spot is written beside that check.
     - our rows ``nw_b1``, ``nbl_c`` and ``nbl_d`` in ``signoff/hubiq_core.toml``;
       ``tests/test_rules.py`` with ``rules_wells_fail`` (1.3 um gap joined through a channel,
       one violation), ``rules_wells_inside`` and ``rules_nbl_fail``
   * - S2
     - No substrate tie near the forward-biased DTMOS sources: the farthest P+ in a DTMOS well
       lay 39.1 um from a vss tie.
     - high
     - A vss ptap ring around every PMOS row, below, above, between and beside the wells. The
       largest distance is now 5.5 um.
     - our row ``dtmos_tie`` (at most 10 um); ``rules_dtmos_order_a`` and ``_b``
   * - S3
     - The MIM decaps covered matched mirrors unevenly (M11/M12 83% against 72%).
     - medium
     - The capacitors sit in two bands above the device rows, over no device. The cell grew to
       150.7 um by 172.8 um.
     - our row ``mim_cover_diff`` (at most 2 points), read from the matched groups that the
       layout script writes beside the GDS; a missing groups file fails
   * - S4
     - The ports were buried and Z reached them over 120 um of Metal3, coupled to n, xn and w.
     - medium
     - Ports on the cell's edge. p, n, w and z leave through a Metal4 lane on the right edge, z on
       its own track and spine between vss shields. Z no longer couples to n or xn; 10.6 fF to sn
       and 12.5 fF to qp remain where the drain straps cross.
     - ``cdba_lag`` and ``cdba_rz`` on the extracted core; every whole-filter row
   * - S5
     - The wide-metal row cannot fail on this cell.
     - low
     - Kept for the wide supply lines of the blocks still to be drawn, with the S1 to S3 checks
       beside it.
     - the S1 to S3 rows
   * - S6
     - M18/M19 had five fingers each, with centroids 0.40 um apart, and M34 sat inside the M32/M33
       array.
     - low
     - M18/M19 have four fingers; M34 has its own group; every matched pair uses one finger
       width, and the layout script stops when a matched pair's centroids differ by more than
       1 nm. The ib and vbn mirrors keep mixed finger widths, and M8/M13 (nine fingers each) are
       not common-centroid; they are left out of the checked pairs.
     - ``tests/test_layout.py`` (an odd matched pair stops the script)
   * - S7
     - The PMOS bias decaps XC7 (ib) and XC5 (vcp) returned to vss, so supply ripple landed on the
       V_SG of the sources and cascodes.
     - low
     - Both return to vdd. The 1 MHz supply rejection went from -26 to -31 dB.
     - the psrr bench (doc/attempts/psrr.md)
   * - M2
     - Moving the decaps does not lift the supply-rejection floor below f0, which is R3 times
       Z1's conductance to vdd (-36 dB).
     - high
     - The P copy's cascode had its drain on pm, which follows vdd, so the copy carried the
       ripple. A second cascode (M37 on bias vcs) takes pm's swing. The vdd-to-Z path is 6.8 MOhm
       or more, and below 100 kHz the rejection is -45.3 dB or better. At 1 MHz it is -30.8 dB,
       and the row stays open after three attempts.
     - our rows ``psrr_lf`` (met) and ``psrr`` (pending); the cdba bench prints ``vdd_rz_mohm``
   * - S8
     - rst_n sets s1 to s4 straight to 1010 from any state, so a reset in test routing closes S3
       as S4 opens; the control bench clears its break-before-make history on reset and expects
       1010 in reset.
     - high
     - Reset opens every switch (0000) at once and releases through a two-flop synchroniser into
       a whole gap before the normal routing closes. The bench's monitor wakes on every change of
       s3 and s4, keeps its history across reset, expects 0000 in reset, and has directed cases
       of a reset in test routing with the enable held and released. The mode bench runs this
       netlist at tt, ss_cold and ff_hot: ngspice's Newton iteration ran away on clock edges
       until every edge of the tester's waves carried a PWL corner each 0.1 ns
       (doc/failures.md).
     - row ``ctrl_bench`` (the planted overlap gives 2842 failures); rows ``mode_gap``,
       ``mode_start``, ``mode_exit_q``
   * - S9
     - The gap is one clock, 20 ns at the 50 MHz that the SDC times; mode_gap is met only
       because the mode bench clocks at 10 MHz.
     - high
     - The gap is a counter of four clocks, 80 ns at 50 MHz. doc/ctrl.md and the datasheet give
       the clock's source (the host's clock tree) and its highest frequency, 50 MHz, which the
       SDC times. The mode bench clocks at 50 MHz over reset, entry and exit, and mode_gap reads
       80.0 ns at each corner.
     - row ``mode_gap`` at 50 MHz; rows ``ctrl_setup``, ``ctrl_hold``
   * - S10
     - Unknown inputs after reset were never tried, a floating test_en_in would start the
       oscillation, trim_in and mode_in are sampled every edge, and rst_n's release is not
       synchronised.
     - medium
     - rst_n is released through two flops. The datasheet declares trim_in and mode_in
       synchronous to clk (taking each on two agreeing samples doubled the logic,
       doc/failures.md), and says that test_en_in must be tied or pulled low when unused. The
       Icarus bench drives X and then Z on each input in turn after reset.
     - row ``ctrl_bench``; the datasheet's pin table
   * - S11
     - The mode bench holds 100 pF on the logic's supply that no cell holds, stops the clock
       through the oscillation, and never runs band-pass entry and exit.
     - medium
     - The datasheet states the 100 pF beside hubiq_ctrl as the user's part. At tt the mode bench
       runs a band-pass pass and a clocked pass, whose clock runs at 2 MHz through twenty
       settled periods and gives K with the clock running. ``make mode_full`` runs the clock at
       50 MHz all through, outside CI: K 0.15% from K_DESIGN, gap 79.97 ns (doc/ctrl.md).
     - rows ``mode_gap``, ``mode_start``, ``mode_exit_q`` (lp and bp passes); the clocked pass's
       ``k_err_pct`` in doc/ctrl.md
   * - S12
     - The model fault was caught by a transistor row only: under fault_circuit_model,
       model_match and code_agree stay met because both sides move, and no row held the model's
       K.
     - high
     - Our row ``model_k`` holds the model's f_osc/f0 at code 11 within 1% of K_DESIGN, and
       ``fault_circuit_model_k`` applies the same patch to it. Under the patch the model reads K
       1.52% low at tt and 1.41% at ss_cold.
     - row ``model_k``; fault ``fault_circuit_model_k``
   * - S13
     - No row compared the model's test mode with the transistors': a model K 3.5% off would pass
       every model row while its own trim landed 2.4% off.
     - high
     - Our row ``model_count`` holds the count at code 11 and 27 C, model against transistors,
       within 1% (0.42, 0.38 and 0.51% at tt, ss_cold and ff_hot).
     - row ``model_count``
   * - S14
     - The tester rejected parts that an end code trims (needed -0.55 and 31.8), and Python's
       round sent 11.5 and 12.5 both to 12.
     - medium
     - The code is floor(x + 1/2), clamped to 0 to 31; the tester counts again at that code and
       judges the recount within the guard band of M5. A zero count fails.
     - ``tests/test_tester.py``: both ends, ties, zero counts, recounts just inside and outside
       the band
   * - S15
     - The model bench's data path had no tests, its yield counted refused parts as landed, its
       samples never needed the bank's ends, and CDBA2's noise came from CDBA1's fixture.
     - medium
     - Known-answer tests of the rnet, router, yield, match and noise paths. A part lands only
       when the tester passes it and its f0 is within 3%. A stress set of 31 parts from RC 0.70 to
       1.30 prints ``stress_yield_pct``. The noise fixture (benches/model_noise.sp) gives each CDBA
       its own terminations and opens the loops from vout to N1 and N2 above 10 kHz, with a 1 kH
       and 1 F loop-breaker that only the small-signal run sees.
     - ``tests/test_model_bench.py``; rows ``model_yield`` and ``model_noise``
   * - S16
     - The trim bench kept its counts in build/trim_counts across runs.
     - medium
     - Each trim counts for itself, with no store (the trim bench at tt went from 431 to 767 s).
     - ``tests/test_trim_bench.py``; the CI wall time
   * - M3
     - A mode bench clocked at 50 MHz through the whole oscillation cannot fit in CI.
     - medium
     - The gap is measured at 50 MHz over the reset, entry and exit windows with the clock held
       low between them, and one clocked pass at 2 MHz gives f_osc over twenty settled
       periods. The passes run side by side. The pass at 50 MHz all through is ``make
       mode_full``.
     - rows ``mode_gap``, ``mode_start``, ``mode_exit_q``; ``make mode_full``
   * - M5
     - A clamped part that passes 3% can break the 5% row (needed -0.9: -2.9% at 27 C, about
       -5.9% at 105 C and 1.08 V).
     - low
     - The tester's pass band is 2%, what the trimmed-f0 budget's drift terms leave of 5%.
     - ``tests/test_tester.py``; row ``trimmed_f0``; ``stress_yield_pct``
   * - D1
     - psrr_lf misses 40 dB at 1.08 V, 105 C; K rises with the code, so recounts misread end
       codes.
     - low
     - Stated in README, datasheet and pending.
     - no CI run at 1.08 V, 105 C or K off code 11

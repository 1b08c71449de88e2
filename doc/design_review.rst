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
     - The design K is measured on the tt osc bench and typed into ``hubiq/design.py``; the
       model will compute it from the measured Rz once it exists.
     - our row ``k_spread``; row ``model_match`` (pending until the model exists)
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
     - row ``model_match`` and our row ``code_agree``, both pending until the model exists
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
     - Not built yet: once the core is drawn every whole-filter bench takes its extracted netlist,
       and C_f and C_u are set again from those runs.
     - pending as ``core_extracted``

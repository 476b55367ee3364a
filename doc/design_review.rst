==========================
Pudspin design review table
==========================

The architecture was reviewed before design by reviewers who had no part in it and
worked concrete cases through it. A second reading of the architecture and the
specification added the cases R2-1 and R2-2, a review of the first
circuit added R3-1 to R3-9, and a review of the drawn channel added R4-1 to
R4-3. That last review read the changes made since R3 (the bridge across
Cf and its vcm phase, tgate_chop, the 65th Ci unit, the two-phase drive and
the reset synchroniser), found no fault in them that it could show, and did
not read the OTA internals, the layout or the benches. A review of the
plate-current loop's plan and of the cost of a run added R5-2 to R5-7 (R5-1
and R5-8, on the drawn averager's offset and linearity, are open). The table lists each fault, its
severity, the fix taken into the design, and the bench figure that now shows
it. Figures named here are printed by the benches of signoff/pudspin.toml.

.. list-table::
   :header-rows: 1
   :widths: 8 40 10 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A new bias pair closed while the old sense roles were still on, so the
       sense contacts split by 0.2 V for 1 us at every state change and the
       core clipped. The error has one sign in all states.
     - Blocking
     - Every sense role opens at t = 1 with s1. The new bias pair makes at
       t = 1, the old one breaks at t = 2, and the new sense roles close at
       t = 2 after the drivers' break-before-make.
     - chain: core_peak_diff_v, the largest differential core output over
       both cycles. sequencer: every role's break-before-make and the sense
       roles open while two bias pairs are on.
   * - DR-2
     - The averager offset stood between the virtual grounds in the output
       window and reached the output almost whole.
     - Major
     - The dump stores the offset on Ci with the OTA in unity feedback, and
       achop toggles at t = 4 of each state's first half-period, so the
       window and the dump share one chopper state.
     - offset: offset_abs_mt over 16 mismatch samples, the averager OTA
       included.
   * - DR-3
     - In reset the core sat in unity feedback, where its margin was 19
       degrees or less.
     - Major
     - No differential loop is closed in reset: the virtual grounds sit on
       vcm_gain and the two core outputs are shorted to each other, so the
       CMFB keeps control. A nulling resistor sits in series with each
       Miller capacitor.
     - chain: core_release_v, the differential core output 2 us after
       release. stability_gain: pm_dm_deg at every corner.
   * - DR-4
     - A plain bias-in switch at the 0.85 V contact dropped about 0.3 V at
       the slow, cold corner and pushed the plate source out of saturation.
       The averager switches at VDD/2 had the same dead zone.
     - Major
     - The bias-in role and the averager switches use low-threshold devices.
     - spin_static (make spin-static): drop_in_mv at ss, 1.62 V, -40 C.
   * - DR-5
     - A PMOS averager pair cannot work at a VDD/2 input, and a standard NMOS
       pair leaves 0.1 V on its tail.
     - Major
     - The averager OTA has a low-threshold NMOS pair.
     - stability_avg: tail_v at every corner.
   * - DR-6
     - Reset was released with the state-0 Hall voltage on the input, which
       doubled the core swing for milliseconds.
     - Minor
     - Both sense lines sit on contact c2 while rst_n is low.
     - chain: core_swing_side_v, the largest swing of one core output in the
       first cycle.
   * - DR-7
     - valid rose 3 us after reset with nothing integrated.
     - Minor
     - valid rises only for a cycle that started after release.
     - chain: the first valid window is the one read as vout_pos_v, after a
       whole cycle. sequencer: valid only after a whole cycle that started
       after release; reset_test: releases at six clock phases.
   * - DR-8
     - The finite-gain budget assumed 90 dB at every corner, but the gain
       rises by about 8 dB cold.
     - Minor
     - A0 is measured at every corner. Cin stays at 200 units, because the
       chain's sensitivity already lies between -1.4 % and +1.6 % of
       11.2 V/T at the corners run, with no correction needed.
     - stability_gain: a0_db at every corner; chain: sensitivity_v_per_t.
   * - DR-9
     - The CPU time of the chain was unproven.
     - Major
     - The chain is a ramp, a reset and two cycles.
     - The CPU time of one chain run is measured and kept in the README, section 5.
   * - R2-1
     - Reset does not store the core OTA offset. After release the OTA needs
       its offset between its inputs, which moves the output by 231 times
       that offset (0.69 V for 3 mV) until the pseudo-resistors return it,
       which takes far longer than a run. The offset bench has no field and
       the chain bench no mismatch, so no row sees the clipping.
     - Major
     - Four half-periods of settling follow reset. In each, a bridge
       capacitor of one unit (equal to Cf) lies across Cf from t = 4 and
       has both plates on vcm at t = 2, a switched-capacitor resistor of
       about 300 MOhm across Cf that halves the output's error every
       half-period. Its top plate meets only the virtual ground and vcm.
       The first bridge dumped a unit charged from the output into the
       virtual ground, and the wiring of the drawn unit made that loop
       diverge (Pudspin design errors, entry 17). The sense roles stay on
       c2, so the core starts the first cycle at zero input.
     - offset: core_release_v (2 us after release, before settling) and
       core_late_v (in the output window). Before the fix the mismatch run
       read core_late_v up to -1.0 V and an offset of 0.56 mT; after it,
       at most 24 mV. No sample at +-40 mT with a large offset is run yet.
   * - R2-2
     - The sensitivity row is held on the schematic core, while the
       specification holds it with the extracted core. Array wiring of 3 fF
       across Cf would cost 5.7 %.
     - Major
     - The core is drawn (layout/ccia.tcl) and signoff/pudspin.toml lists
       it with its layout, so every channel bench simulates its Magic
       extraction (capacitance only) at every corner, and fails when the
       layout is missing. The schematic lost its estimated wire loads,
       because LVS refuses ideal elements; the extraction carries the real
       ones.
     - make pex-chain; signoff/ccia.toml: drc, lvs, pex and core_settling
       at every corner.
   * - R3-1
     - Sensitivity spread 2.9 % sigma over 16 mismatch samples, because the
       bottom PMOS of plate_source and its reference sat in triode at a
       gm/I near 20 /V.
     - Major
     - The plate mirror is made of standard-threshold PMOS 6 um long at a
       gm/I near 9 /V, a resistor sets 0.4 V of drain headroom under the
       low-threshold cascodes, and the NMOS reference mirrors grew to
       32 um by 16 um. The plate current spreads by 0.38 % sigma at tt
       (2.23 % before).
     - plate_current_spread (own row, 16 samples at tt); make mismatch
       records the whole-chain spread at tt and fast_hot.
   * - R3-2
     - At fs, 1.62 V, 105 C the core's input pair had 0.13 V of V_SD and
       A0 fell to 74.7 dB, and the chain read 9.39 V/T.
     - Blocking
     - The input pair's bulk is on vdd, which raises V_SG by about 0.15 V,
       and the fold node is set a Vdsat above the sinks by a replica of the
       sink source voltage. A0 is 94.5 dB at fs_hot and 92.3 dB at ff with
       high resistance and capacitance, hot, at 1.62 V.
     - signoff/crossings.toml: core_a0_fast_pmos_hot, core_fc and the
       stability rows at ten crossings (doc/crossings.rst).
   * - R3-3
     - BSIM4 bypass broke charge conservation on the core's virtual
       grounds, so the baseline drifted and the chain read -0.10 mT of
       offset at tt and -0.25 mT at fast_hot with nominal devices.
     - Major
     - No bench sets bypass. The chain prints offset_mt and
       core_baseline_drift_mv, and make numerics repeats it at
       reltol=1e-4.
     - chain_offset (own row, every corner); make numerics at tt on the
       extracted core: 0.0089 % and 0.0001 mT apart (Pudspin design attempts and runs, section 6).
   * - R3-4
     - The offset reached 0.191 mT over 16 samples, and 5 of 16 missed the
       0.1 mT stretch row.
     - Major
     - An offset budget by contributor (Pudspin design attempts and runs, section 2): the core's
       share is under 0.001 mT, so the averager holds nearly all of it.
       The two top-plate switches of Cs to vcm now open while a third
       switch still joins the plates, so their charge lands as common mode.
       The worst of 16 samples is 0.150 mT (0.159 mT before the change),
       with 1 sample over 0.1 mT, so the stretch row is still missed.
     - offset: offset_abs_mt and core_offset_mt over 16 samples at tt.
   * - R3-5
     - The noise estimate dropped the plate's white noise below
       15.625 kHz and referred the noise by the gain at 31.25 kHz; the two
       errors nearly cancelled.
     - Major
     - The estimate takes the white noise of every contributor from 10 Hz
       and the flicker noise from 15.625 kHz, refers both by the settled
       gain at 2 kHz, and prints a table of contributors. The sense
       switches were doubled (tgate_sense).
     - noise at slow_hot; tests/noise_estimate.test catches either error.
   * - R3-6
     - With mismatch the core output common mode sat up to 0.12 V from
       vcm_gain, and at ff, 1.62 V, 105 C a second DC state was seen.
     - Minor
     - The CMFB drives the PMOS loads and a third of the tail, and its
       devices grew. The common-mode error over 16 samples at tt fell from
       35.6 mV to 8.7 mV sigma in the block bench. The second DC state did
       not appear again, from a supply ramp or in the chain.
     - crossings: core_startup at fast_hot_low; chain: core_cm_error_mv
       and core_swing_side_v over 16 samples (make mismatch).
   * - R3-7
     - core_swing_side_v started at reset release and read the settle
       phase, which clips on purpose.
     - Minor
     - The swing is read over the two operating cycles only. It read
       138 mV at tt and 215 mV at fast_hot on the extracted core, because
       the offset-storing bridge diverged there and left the core about
       0.1 V off centre. With the bridge across Cf it reads 85 mV at tt and
       111 mV at fast_hot with nominal devices, and over 16 mismatch
       samples up to 125 mV at tt and slow_hot and 147 mV at fast_hot,
       above the 70 mV estimate. The estimate kept the core OTA's gain
       within 10 % over the swing. At the largest peak (0.212 V, slow_hot)
       it falls 11.9 %, which moves the closed-loop gain by 0.013 %, a
       quarter of the INL row, and every sample meets the sensitivity and
       offset rows.
     - chain: core_swing_side_v and core_peak_diff_v; make mismatch at tt,
       fast_hot and slow_hot (Pudspin design attempts and runs, section 6).
   * - R3-8
     - rst_n had no synchroniser, so a release on a rising edge could skip
       the settle phase.
     - Major
     - rst_n is asserted at once and released through two flops.
     - reset_test (Icarus): rst_n asserted at six points of a cycle and
       released at six clock phases, one exactly on a rising edge, each
       followed by the whole settle phase and first cycle. make
       sequencer-log prints the phase log of two releases.
   * - R3-9
     - One driver fed both phases of each chopper and of the dump, and its
       two outputs overlapped by about 0.2 ns.
     - Minor
     - Each phase has its own driver, the second behind an inverter, so one
       phase turns off at once while the other turns on 10 ns later. The
       output step at an averager chopper toggle fell only from 0.38 mV to
       0.31 mV at -40 mT (chain, tt). It grew with the output and came
       from the channel charge of the chopper's input switches, which are
       now a balanced gate with a quarter of that charge (Pudspin design
       errors, entry 20). With nominal devices it now reads 0.080 mV at
       tt, 0.060 mV at slow_cold, 0.016 mV at slow_hot and 0.079 mV at
       fast_hot. With mismatch the averager OTA's offset steps the output
       at each toggle, and the dump and the output window share one
       chopper state, which cancels it.
     - chain: achop_step_mv, also over 16 mismatch samples at tt,
       fast_hot and slow_hot (make mismatch).
   * - R4-1
     - signoff/ccia.toml ended SIGNOFF OPEN, because its deck drove the core
       through bias_gen, plate_source, the drivers and the plate and sampling
       switches, which have no layout, so signoff held core_settling on the
       schematic.
     - Major
     - The core bench instantiates ccia alone. The plate model, bench sources
       with the output impedance of the plate source, the bias generator and
       the drivers, and kit devices of the switch cells' sizes stand around
       it.
     - core_settling on the extracted core at every corner, signoff run
       signoff/ccia.toml (SIGNOFF PASS in the clean-clone run of commit
       5f779ce).
   * - R4-2
     - A clean-clone CI of commit ce811f4 took 13,334 CPU-s and 43.8 min on 8
       cores, which would exceed the 120 minutes of CI on a 2-core machine.
       XSPICE devices had set trtol to 1, and the extracted core carried every
       finger as a device (348 transistors against 55).
     - Major
     - Every channel bench simulates the core's extraction with parallel
       fingers merged (67 transistors), and every run but the offset bench
       takes xtrtol=5. The offset bench keeps trtol 1, because its mismatch
       samples moved by up to 0.07 mT at xtrtol=5.
     - make numerics at tt and slow_hot; the offset samples against a tight
       run (Pudspin design attempts and runs, section 6.1); the cost of the
       clean-clone run of commit 5f779ce (README, section 5).
   * - R4-3
     - No release run had been made.
     - Minor
     - signoff run --release on every configuration.
     - The release runs of commit 5f779ce, recorded in the README, section 1.
   * - R5-2
     - One commit's CI took 7,099 CPU-s on one machine and 11,919 CPU-s on
       another, and 64.8 min on 2 cores, near the 120 min of CI on a slow
       2-core machine, before the loop's benches were added. The model
       fault reran the model's one-cycle chain at every corner to move the
       INL, which its block runs and sweep decide alone.
     - Major
     - The model fault is aimed at inl_blocks, a row on the bench
       model_inl, which runs the block runs and the sweep without the chain.
       The loop's main device and cascode are single multi-finger devices
       and its code bits are driven by inverters (Pudspin design errors,
       entry 27), and the real-plate chain runs one cycle.
     - The CPU time of the clean-clone runs of commits 07b14ad and
       9318462 on one machine, and the split of the latter by bench
       (README, section 5). Not met: 16,032 CPU-s against 9,821 CPU-s,
       because every channel run with the loop costs 40 % to 65 % more.
   * - R5-3
     - A charge-balance integrator pumped at 250 kHz ripples by 29 % of the
       PTAT part at the settling that the first cycle needs, 7.9 % of the
       plate current at code 7.
     - Blocking
     - The integrator is pumped once a half-period and its output is sampled
       from t = 0 to 1 us onto a held gate, which carries I_u, and preset to
       its 27 C value while the sequencer is in reset.
     - plate_ripple (code 7, every corner) and plate_loop_settle_ramp from
       the supply ramp, every corner.
   * - R5-4
     - A diode-connected reference device leaves the plate too little
       headroom, and a reference at small V_SD puts the compared drains
       outside a PMOS-input OTA's range.
     - Blocking
     - The reference device sits at the main device's small V_SD through
       its own cascode, and an NMOS-input folded-cascode OTA holds the two
       drains equal and starts from VDD.
     - plate_loop_settle_ramp; plate_loop_headroom at slow_hot and the
       crossings at 1.62 V and 105 C, which stand out of reach with the
       kit's n-well corner (best 38.9 mV against 50 mV, Pudspin design
       attempts and runs, section 10.2).
   * - R5-5
     - The drift budget had no margin with the small PNP and the kit's
       MIM corner.
     - Major
     - The large PNP (W3p40L3p40), the kit's kappa in the budget, the row at
       ±0.6 %.
     - plate_drift at every corner, and at tt at -40 C and 105 C.
   * - R5-6
     - The bench's 10 Mohm in parallel with the reference moves the pin
       current by 1.1 %, so an absolute ±0.3 % cannot hold.
     - Major
     - The plate current is judged against ten times the current into the
       iref pin.
     - plate_current_corner and plate_drift, both normalised by the pin
       current.
   * - R5-7
     - A pump at every clock edge adds five event times to every
       half-period of every channel bench.
     - Major
     - The pump runs from t = 2 to 3 us and the sample from t = 0 to 1 us,
       edges that every half-period already has.
     - The sequencer bench (pump and sample timing, and their overlap) and
       the cost of the clean-clone run.
   * - R5-9
     - Opened in the channel, the averager's differential loop had 40.5° at
       slow_cold.
     - Major
     - OTA branches at a quarter of the reference.
     - stability_avg, extracted, four switch states, 2 pF and 1.5 pF a side.

==========================
Pudspin design review table
==========================

The architecture was reviewed before design by reviewers who had no part in it and
worked concrete cases through it. A second reading of the architecture and the
specification added the cases R2-1 and R2-2, and a review of the first
circuit added R3-1 to R3-9. The table lists each fault, its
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
       both cycles. The sequencer bench check of the roles is not built yet.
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
       whole cycle. The sequencer bench and the reset test are not built yet.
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
     - The CPU time of one chain run is measured and kept in the README.
   * - R2-1
     - Reset does not store the core OTA offset. After release the OTA needs
       its offset between its inputs, which moves the output by 231 times
       that offset (0.69 V for 3 mV) until the pseudo-resistors return it,
       which takes far longer than a run. The offset bench has no field and
       the chain bench no mismatch, so no row sees the clipping.
     - Major
     - Four half-periods of settling follow reset. In each, a bridge
       capacitor of one unit (equal to Cf) takes the output of its side
       during s1 and is dumped into the virtual ground during s2, a
       switched-capacitor resistor of about 300 MOhm across Cf that takes
       the output to its offset-only value in one transfer. The sense roles
       stay on c2, so the core starts the first cycle at zero input.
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

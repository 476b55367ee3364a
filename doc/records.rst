================================
Pudspin design attempts and runs
================================

The results of the Pudspin channel come from its sign-off runs, but
several of its figures rest on runs that the sign-off configurations do not
repeat. This document holds those runs with the figures they printed: the
budgets that split a figure into its contributors, the figures of the
real-number model and of the sequencer's logic, the chain over mismatch and
at a tight tolerance, the measured cost of each run, and the attempts made
where a figure fell short of its aim. Every run is named with the commit of
the design it ran on where that is known. Attempts that were run on copies
outside the project say so, and those copies were not kept.

1 Core swing and the averager chopper step
==========================================

1.1 Core swing
--------------

The chain prints the figures of the Pudspin design review table beside its
rows. The following table gives them for nominal devices in the two
operating cycles, as printed by the clean-clone run of commit 0b30462
(``bash .ci/run``, empty HOME).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Core swing a side from vcm_gain (core_swing_side_v)
     - 85 mV
     - 89 mV
     - 84 mV
     - 111 mV
   * - Peak differential core output (core_peak_diff_v)
     - 0.147 V
     - 0.140 V
     - 0.140 V
     - 0.150 V
   * - Core output common mode against vcm_gain (core_cm_error_mv)
     - -7.6 mV
     - +18.6 mV
     - -9.7 mV
     - -29.4 mV
   * - Core baseline drift over the second cycle (core_baseline_drift_mv)
     - 0.3 mV
     - 2.9 mV
     - 8.1 mV
     - 13.6 mV
   * - Output step at an averager chopper toggle, -40 mT (achop_step_mv)
     - 0.080 mV
     - 0.060 mV
     - 0.016 mV
     - 0.079 mV

The swing a side stays above the ±70 mV of the headroom estimate. It read
138 mV at tt and 215 mV at fast_hot before the offset-storing bridge was
mended (Pudspin design errors, entry 17). Its budget is half the peak
differential plus the output common-mode error. At 40 mT the plate gives
0.56 mV, which is 114 mV differential after a gain of 202.5 (57 mV a side).
The plate's raw offset adds about 7 mV a side in the worst state, and the
settling after each chop edge about 9 mV. With the common-mode error this
gives 81 mV at tt, 89 mV at slow_cold, 80 mV at slow_hot and 104 mV at
fast_hot, against 85, 89, 84 and 111 mV read. The headroom estimate left
out the common-mode error and the edge.

What the estimate guarded is the core's open-loop gain over the swing,
which must stay within 10 % of its centre for the INL budget. The ota_gain
curves of the model bench in the clean-clone run of commit 80bbe1a give a
fall of 2.3 %, 0.8 %, 5.3 % and 3.1 % at ±0.15 V differential (tt,
slow_cold, slow_hot, fast_hot). With nominal devices the swing is therefore
inside that budget at every corner, and the model's INL, which uses these
curves, is at most 0.0023 % FS. Section 6 gives the swing with mismatch. A
baseline drift of 13.6 mV is 0.04 mT of offset at most, because it moves
the two chop phases alike.

1.2 Averager chopper step
-------------------------

The output used to step at each averager chopper toggle, in the sign of the
output and by 0.6 to 1.0 thousandths of it at tt, and the output did not
move over the other half-periods of a state. The steps added about 0.34 %
of gain, which the chain held and the model lacked, so the model's
agreement was 0.37 % at tt and 0.36 % at fast_hot against 0.01 % at the
slow corners. The first three attempts in the following table refuted
three suspects, and the fourth found the cause in the chopper's input
switches (Pudspin design errors, entry 20). Attempts 2 to 4 were runs on
copies, not kept in the project. Attempts 2 and 3 ran the chain deck at tt
up to the first cycle with extra probes, and attempt 4 ran the channel with
the core replaced by a fixed 0.2 V output, over five states at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Suspect
     - Test
     - Outcome
   * - 1
     - The averager OTA's gain differs between its two output polarities
     - Servo curves of the model bench, clean-clone run of commit 80bbe1a
     - Odd within 1 µV at ±0.45 V at every corner, 75 dB to 80.5 dB, so under
       0.05 mV of step. Refuted
   * - 2
     - Gate-drain charge of the averager OTA's input pair, moved by its fold
       nodes at each toggle
     - Fold nodes probed, then 10 fF added from each fold node to the opposite
       input, which cancels that charge
     - The fold nodes move 1.4 mV a toggle (14 aC), and the step at 0.40 V of
       output is 0.307 mV with the capacitors against 0.307 mV without. Refuted
   * - 3
     - Charge error of the trapezoidal rule on the floating virtual grounds
     - Same run with Gear integration, and the current of every branch of a
       virtual ground integrated over the toggle
     - Steps of 0.049, 0.091 and 0.169 mV against 0.049, 0.090 and 0.171 mV.
       Refuted. The charge enters through the OTA's input chopper, 0.08 fC to
       0.46 fC a toggle at 0.05 V to 0.11 V of output, and not through Cs, the
       dump switch or the wiring (read on a netlist whose core had wider
       fingers, with the same averager)
   * - 4
     - Channel charge of the chopper's input switches (mid-rail gates)
     - Averager run with a fixed core output at tt, slow_cold and fast_hot, its
       steps read at 0.01 V to 0.49 V of output. The input switches were also
       opened 2 ns and 30 ns before the output switches, and then made of the
       smallest gate and of a gate with the mid-rail NMOS and a quarter of its
       PMOS
     - Steps of 0.21 mV at 0.39 V of output, with the floating OTA gates 1.8 mV
       apart between break and make. The timing changed the steps by under
       10 %. The smallest gate brought them to 0.017 mV at tt but rang at
       slow_cold (up to 0.46 mV), and the balanced gate to 0.07 mV, 0.07 mV and
       0.10 mV at most. Cause found, and the balanced gate taken

With the balanced switch in place (tgate_chop) the step reads 0.080 mV at
most (tt), a quarter of its former size, and the model agrees with the
chain within 0.125 % at every corner. Against the clean-clone run of
commit 8306f53, whose averager chopper had mid-rail input switches, the
clean-clone run of commit 0b30462 reads the sensitivity 0.25 % lower at tt
and fast_hot, and the model's agreement with the chain is 0.125 % in place
of 0.37 %.

2 Offset budget and attempts
============================

The residual offset was split into its contributors, each from a run. The
following table gives the worst and the spread over the 16 samples of the
offset bench at tt where the run has samples.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Run
     - Worst
     - Sigma
   * - Spinning residual of the plate model
     - ``make plate`` (ideal bias)
     - 2e-13 mT
     -
   * - Core (chopper, settling after reset, charge at the chop edges)
     - offset: core_offset_mt, the demodulated core output at the 64 sampling
       instants
     - 0.0009 mT
     - 0.0004 mT
   * - Core baseline drift
     - chain: core_baseline_drift_mv over the second cycle, times T/2
     - 0.001 mT (tt), 0.039 mT (fast_hot)
     -
   * - Averager (top-plate switches, OTA chopper, dump)
     - offset: offset_mt less core_offset_mt
     - 0.120 mT
     - 0.060 mT
   * - Whole channel
     - offset: offset_mt
     - 0.119 mT
     - 0.060 mT

The averager holds nearly all of the offset, so it is the lever. Its
contributors are the charge of the switches on the top plates of Cs (s1e to
vcm_avg when sampling, s2 to the virtual grounds at each transfer), the
charge of the OTA chopper at each toggle, and the charge of the dump
switches. Their split is not measured yet. The attempts toward the 0.1 mT
stretch row are given in the following table.

.. list-table::
   :header-rows: 1

   * - Step
     - Change
     - Worst of 16
     - Sigma
     - Over 0.1 mT
     - Netlist
   * - First circuit, no bypass
     - (figure of the design review)
     - 0.191 mT
     - 0.099 mT
     - 5
     - schematic
   * - Before attempt 1
     - review fixes R3-1, R3-2, R3-6, R3-8, R3-9
     - 0.159 mT
     - 0.077 mT
     - 4
     - schematic
   * - Attempt 1
     - the two top-plate switches of Cs to vcm_avg open 10 ns before a third
       switch that joins the two plates, so their charge lands as common mode
     - 0.150 mT
     - 0.059 mT
     - 1
     - extracted core
   * - Attempt 2
     - the offset-storing bridge lies across Cf, so the core no longer runs
       0.1 V off centre, and Ci has 65 units
     - 0.130 mT
     - 0.069 mT
     - 2
     - extracted core
   * - Attempt 3
     - the averager chopper's input switches carry a quarter of their former
       charge (tgate_chop)
     - 0.119 mT
     - 0.060 mT
     - 2
     - extracted core

The core's share rose from under 0.001 mT on the schematic core to
0.023 mT on the extracted one, and fell back to 0.0011 mT once the bridge
no longer left the core off centre. Attempt 2 lowered the worst sample but
not the spread, so the averager alone sets the offset, and attempt 3
lowered both by about a tenth. The next lever is the charge of the two
transfer switches (s2) on the top plates, which reaches Ci at every
transfer and which no chopper reverses. The stretch row stays missed after
three attempts, at 0.119 mT.

3 Noise estimate and dynamic-range attempts
===========================================

ngspice has no periodic noise analysis, so the dynamic range is an
estimate. The noise bench runs ``.noise`` of plate, spin matrix and core in
one static phase. Each sample takes the white noise of every contributor
from 10 Hz upward and the flicker noise above half the chop frequency
(chopping cancels it below), referred to the field by the settled gain at
2 kHz. The kT/C of Cs from both phases is added, and 64 samples are
averaged. The noise bench prints a table of contributors, whose blocks are
given in the following table (slow_hot, extracted core).

.. list-table::
   :header-rows: 1

   * - Block
     - Share of a sample's variance
     - White, a sample
     - Flicker above 15.6 kHz, a sample
   * - Plate (eight 4 kOhm resistors)
     - 52.4 %
     - 349 µT
     -
   * - Core (the OTA, Cin and switches)
     - 40.1 %
     - 210 µT
     - 221 µT
   * - Spin matrix (two sense switches)
     - 7.0 %
     - 127 µT
     -
   * - Averager, bias, plate source, drivers
     - 0.1 %
     - 15 µT
     - 2 µT
   * - All, a sample
     - 100 %
     - 428 µT
     - 221 µT

With the kT/C of Cs (110 µT a sample) one averaged output has 61.8 µT rms,
which gives 53.2 dB. The settled gain is 2.838 V/T and f_c is 91.4 kHz.

The plate alone with the kT/C of Cs sets a ceiling near 55.7 dB. The
attempts toward 55 dB are given in the following table.

.. list-table::
   :header-rows: 1

   * - Step
     - Change
     - Dynamic range
     - Netlist
   * - First circuit
     - old estimate (from 15.625 kHz, gain at 31.25 kHz)
     - 52.4 dB
     - schematic
   * - Corrected estimate
     - white from 10 Hz, flicker from 15.625 kHz, settled gain
     - 52.5 dB
     - schematic
   * - Review fixes
     - new OTA bias and CMFB, core extracted
     - 52.9 dB
     - extracted core
   * - Attempt 1
     - sense switches twice as wide (tgate_sense, 150 Ohm)
     - 53.2 dB
     - extracted core

The core's flicker noise above half the chop frequency (221 µT a sample)
is the largest term that the design can still move. The OTA's input pair
and its NMOS sinks would need more gate area to lower it. Power is 0.89 mW
of the 2.0 mW row.

4 Model figures and the model fault
===================================

The real-number model (model/pudspin_model.sv) runs in Verilator and has
one module a block. The plate gives S·I·B. The core solves the charge
balance at its virtual grounds through the open-loop curve of ota_gain and
settles with one pole at its f_c for the 14 µs after each chop edge. The
averager makes 64 transfers of Cs into Ci through the open-loop curve of
ota_avg, mirrors that curve at each chopper state and is dumped into unity
feedback.

The model bench (tools/model_bench.tcl) runs its blocks at the corner on
the extracted core and the leaf schematics. It reads the plate in state 0,
the core's gain, Cin:Cf and f_c from an AC run, and the two OTA curves from
a servo that holds each output and reads the input it needs. It then runs
the channel for one cycle at +40 mT on transistors, builds the model,
sweeps it over 41 field points and compares its sensitivity with the
transistors'. The model carries no residual offset, because the INL and the
sensitivity of its sweep cancel it. The following table gives the figures
of the clean-clone run of commit 0b30462.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Plate sensitivity in state 0
     - 14.093 mV/T
     - 13.882 mV/T
     - 14.050 mV/T
     - 14.231 mV/T
   * - Plate current
     - 100.67 µA
     - 99.16 µA
     - 100.35 µA
     - 101.65 µA
   * - Core gain at 1 kHz
     - 202.55
     - 202.24
     - 202.30
     - 203.03
   * - Core Cin:Cf
     - 202.88
     - 202.50
     - 202.49
     - 203.33
   * - Core f_c
     - 125.5 kHz
     - 121.6 kHz
     - 94.9 kHz
     - 124.7 kHz
   * - Transistor sensitivity, one cycle at +40 mT
     - 11.252 V/T
     - 11.054 V/T
     - 11.152 V/T
     - 11.362 V/T
   * - Model sensitivity
     - 11.238 V/T
     - 11.054 V/T
     - 11.161 V/T
     - 11.358 V/T
   * - INL (inl_pct_fs)
     - 0.00054 %
     - 0.00039 %
     - 0.0023 %
     - 0.00090 %
   * - Agreement (sensitivity_error_pct)
     - 0.125 %
     - 0.0011 %
     - 0.079 %
     - 0.038 %

An earlier clean-clone run (commit 557f729) read an INL of 10 % at
slow_hot, because the servo of the averager OTA's curve fell into a state
with the OTA off at 25 of its 62 points (Pudspin design errors, entry 18).
Its stand-in for the switched-capacitor CMFB is now limited to 0.1 V from
its bias, and a curve that does not rise fails the bench.

The model fault (tests/faults/averager_narrow_sink.patch) draws the
averager OTA's output sinks as one finger of 1 µm in place of two of 2 µm.
Every sign-off run plants it and reruns the model bench at all four
corners. Its first form, at minimum width, left no readable curve of that
OTA at slow_cold, where the servo input stayed at about 50 mV over the
whole sweep. The bench therefore failed there with no value, and the
clean-clone run of commit 2211229 counted the fault as not caught. In the
clean-clone run of commit 0b30462 the present form read the figures of the
following table, the gain taken from the two points of its OTA curve around
zero output.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - OTA curve gain near zero output, against 81.0 dB without the fault at tt
     - 10.4 dB
     - 10.2 dB
     - 9.0 dB
     - 10.6 dB
   * - INL (inl_pct_fs)
     - 9.41 %
     - 9.64 %
     - 10.34 %
     - 9.18 %
   * - Agreement (sensitivity_error_pct)
     - 27.0 %
     - 25.8 %
     - 34.3 %
     - 28.2 %

The transistor chain hardly moves under this fault (11.050 V/T against
11.054 V/T at slow_cold). The fault is caught through the model's reading
of the OTA's DC curve, whose common-mode stand-in is held within 0.1 V of
its bias, and not through the channel.

5 Sequencer logic figures
=========================

The sequencer has three checks of its own. The self-checking bench
(bench/sequencer_bench.sv, Verilator) follows it through reset, the settle
phase and three whole cycles and compares every output at every clock edge
with the timing table. It also checks the break-before-make of every role,
the sense roles against two bias pairs, the order of s1e, s1 and s2, achop,
the dump and valid windows and the settle phase's bridge pattern. The reset
test (bench/reset_test.sv, Icarus) asserts rst_n at six points of a cycle
and releases it at six clock phases, one exactly on a rising edge, and
counts every unknown output and every settle phase that does not run in
full. The flow script (flow/flow.tcl) takes the RTL through the stock
sky130hd flow to detailed route and times it at the slow (ss, -40 °C,
1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty corners, one at a time, with
a 5 % derate and the flow's own parasitics. The cold views are the slowest
and the fastest for this design. The figures of the three checks are given
in the following table.

.. list-table::
   :header-rows: 1

   * - Check
     - Figure
     - Limit
   * - Sequencer bench, failed checks
     - 0 of 104,402
     - 0
   * - Reset test, unknown outputs
     - 0
     - 0
   * - Flow, setup slack (worst of slow and fast)
     - 2.196 ns
     - at least 0
   * - Flow, hold slack (worst of slow and fast)
     - 0.112 ns
     - at least 0
   * - Flow, routing violations
     - 0
     - 0

The planted logic fault (the new sense roles closing at t = 1) fails 1,130
checks of the sequencer bench. The slacks moved by up to 25 ps between runs
of the flow on this machine, because synthesis did not give the same
netlist every time.

6 Mismatch and numerics
=======================

``make mismatch`` runs the chain over 16 fixed-seed mismatch samples at tt,
fast_hot and slow_hot (``signoff sim signoff/pudspin.toml chain --corner CORNER --samples 16``,
extracted core with every other block as a schematic). The runs at tt and
slow_hot were made on the present design (commit 0b30462), and the run at
fast_hot on the design of commit 8306f53, whose averager chopper had
mid-rail input switches, each beside other runs at a lower priority. The
core figures do not depend on those switches. On the earlier design,
11 samples at slow_hot and 16 at tt were also run, and their core peaks
agree within 0.2 mV at slow_hot and 1.3 mV at tt. The following table gives the
chain's figures over the 16 samples of each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (0b30462)
     - fast_hot (8306f53)
     - slow_hot (0b30462)
   * - Sensitivity (sensitivity_v_per_t)
     - 11.182 V/T to 11.336 V/T, sigma 0.46 %
     - 11.341 V/T to 11.483 V/T, sigma 0.42 %
     - 11.101 V/T to 11.241 V/T, sigma 0.41 %
   * - Offset of the ±40 mT chain (offset_mt)
     - -0.083 mT to +0.117 mT, sigma 0.056 mT
     - -0.132 mT to +0.088 mT, sigma 0.066 mT
     - -0.103 mT to +0.071 mT, sigma 0.052 mT
   * - Core swing a side in the operating cycles (core_swing_side_v)
     - 80 mV to 125 mV
     - 105 mV to 147 mV
     - 80 mV to 125 mV
   * - Peak differential core output (core_peak_diff_v)
     - 0.133 V to 0.208 V
     - 0.149 V to 0.206 V
     - 0.136 V to 0.212 V
   * - Core output common mode against vcm_gain (core_cm_error_mv)
     - -23.6 mV to +1.2 mV
     - -44.2 mV to -21.0 mV
     - -25.7 mV to -0.4 mV
   * - Output step at an averager chopper toggle (achop_step_mv)
     - 0.17 mV to 11.0 mV
     - 0.31 mV to 11.1 mV
     - 0.09 mV to 11.0 mV

Every sample meets the sensitivity row (10.64 V/T to 11.76 V/T) and the
chain offset row (±0.3 mT). The sensitivity spreads by 0.41 % to 0.46 %,
inside the 1 % aimed at, so the centred corners keep their room. The plate
current, the main part of that spread, is also held by its own row in every
run. With mismatch the averager OTA's own offset changes sign at each
chopper toggle, which gives the larger steps, and the dump and the output
window share one chopper state, which cancels them.

The core's open-loop gain falls over the swing (ota_gain curves of the
model bench, clean-clone run of commit 0b30462). It falls by 5.0 % at the
0.208 V peak at tt, 6.4 % at the 0.206 V peak at fast_hot and 11.9 % at the
0.212 V peak at slow_hot, beyond the 10 % that the headroom estimate allowed
for the INL budget. At slow_hot the core's loop gain leaves a gain error of
0.094 % (core gain at 1 kHz of 202.30 against a Cin:Cf of 202.49), so a
fall of 11.9 % at the peak adds 0.013 % to it. Most of the extra swing with
mismatch is offset, which the output chopper and the averager cancel.
Through the curve it changes the gain, which the chain's sensitivity in
those samples includes, more than the linearity in the field. Even taken
whole as curvature, 0.013 % is a quarter of the INL row and under its
0.02 % stretch row.

``make numerics`` repeats the chain at tt with reltol=1e-4 and compares it
with the default run within 0.1 % on sensitivity and 0.02 mT on offset. On
the design of commit 8306f53, whose averager chopper had mid-rail input
switches (extracted core), the default run read 11.2797 V/T and
-0.00024 mT and the tight run 11.2806 V/T and -0.00033 mT. They differ by
0.0089 % and 0.0001 mT, and agree. The two runs took 1 h 24 min wall
together, 7,649 CPU-s, beside other runs. The comparison tool is tested
(tests/numerics.test).

6.1 Simulator settings of the sign-off runs
-------------------------------------------

XSPICE devices make ngspice lower trtol from 7 to 1, which doubles the time
points of a clocked run. The chain was run at tt and slow_hot on the
design of commit ce811f4 with each setting of the following table, the
first row with Magic's netlist of the core and the others with its
parallel fingers merged (tools/merge_parallel.tcl). Two chains ran at once
beside up to eight other runs on the AMD machine, so the CPU times compare
within a few percent only. The merge leaves the figures as they were, and
xtrtol=5 moves them by under 0.03 % and 0.003 mT.

.. list-table::
   :header-rows: 1

   * - Core netlist and setting
     - Sensitivity, tt
     - Offset, tt
     - Sensitivity, slow_hot
     - Offset, slow_hot
     - CPU a chain
   * - Magic's netlist, trtol 1
     - 11.252 V/T
     - +0.0001 mT
     - 11.161 V/T
     - -0.0300 mT
     - 736 s
   * - merged, trtol 1
     - 11.252 V/T
     - +0.0009 mT
     - 11.161 V/T
     - -0.0291 mT
     - 457 s
   * - merged, xtrtol=3
     - 11.254 V/T
     - -0.0010 mT
     - 11.162 V/T
     - -0.0259 mT
     - 339 s
   * - merged, xtrtol=5
     - 11.251 V/T
     - -0.0005 mT
     - 11.164 V/T
     - -0.0300 mT
     - 280 s
   * - merged, xtrtol=7
     - 11.241 V/T
     - -0.0003 mT
     - 11.163 V/T
     - -0.0276 mT
     - 269 s
   * - merged, trtol 1 and reltol=1e-4 (make numerics)
     - 11.252 V/T
     - -0.0001 mT
     - 11.163 V/T
     - -0.0297 mT
     -

``make numerics`` on commit 5f779ce compares the sign-off setting
(xtrtol=5) with trtol 1 at reltol=1e-4. It read 0.0089 % and 0.0004 mT
apart at tt and 0.0090 % and 0.0003 mT at slow_hot, and both agree.
xtrtol=7 was not taken, because its sensitivity at tt lies 0.098 % from
the tight run, at the edge of the 0.1 % bound.

Two small figures of the chain that no row holds do move with the setting.
The output step at an averager chopper toggle (achop_step_mv) read
0.0825 mV at tt and 0.026 mV at slow_hot in the tight runs, 0.077 mV and
0.016 mV at trtol 1, and 0.144 mV and 0.052 mV at xtrtol=5, so the sign-off
runs print it about 0.06 mV high. The core's baseline drift over the second
cycle (core_baseline_drift_mv) read between -2.2 mV and +3.5 mV at tt over
the settings of the table, against 0.63 mV in the tight run. Both are
quoted from a tight run where a figure is needed.

The offset bench behaves otherwise. Its mismatch samples read the
averager's switch charge, which the step control at the switching edges
sets. The first two samples of the offset bench at tt were run with the
merged netlist at each setting of the following table.

.. list-table::
   :header-rows: 1

   * - Setting
     - Sample 1
     - Sample 2
     - Largest difference from the tight run
     - CPU a sample
   * - trtol 1, reltol=1e-4 (tight)
     - 0.1020 mT
     - 0.0887 mT
     -
     - 490 s
   * - trtol 1
     - 0.1033 mT
     - 0.0836 mT
     - 0.0051 mT
     - 250 s
   * - xtrtol=3
     - 0.1395 mT
     - 0.1300 mT
     - 0.0413 mT
     - 197 s
   * - xtrtol=5
     - 0.0355 mT
     - 0.0363 mT
     - 0.0665 mT
     - 168 s
   * - xtrtol=3, reltol=3e-4
     - 0.1054 mT
     - 0.0715 mT
     - 0.0172 mT
     - 327 s
   * - xtrtol=5, reltol=1e-4
     - 0.0891 mT
     - 0.0829 mT
     - 0.0129 mT
     - 320 s
   * - xtrtol=7, reltol=1e-4
     - 0.1014 mT
     - 0.0913 mT
     - 0.0026 mT
     - 352 s
   * - xtrtol=10, reltol=1e-4
     - 0.1023 mT
     - 0.0837 mT
     - 0.0050 mT
     - 320 s

At the default reltol only trtol 1 keeps the samples within the 0.02 mT of
make numerics, and it is also the cheapest setting that does. The offset
deck therefore sets xtrtol=1 itself, and every other run takes xtrtol=5.
The offset figures recorded before commit 5f779ce were read at trtol 1,
which XSPICE set, so they keep their meaning.

With the averager drawn and its transfer switches NMOS alone (section 9),
the first four samples were run again at tt on the layout of commit
2cf7fef, at trtol 1, at xtrtol=5 and in a tight run, four samples of each
at once beside other runs. The following table gives them.

.. list-table::
   :header-rows: 1

   * - Setting
     - Samples 1 to 4
     - Largest difference from the tight run
     - Wall time a sample, twelve runs at once
   * - trtol 1, reltol=1e-4 (tight)
     - -0.1182, -0.0305, +0.0435, -0.0216 mT
     -
     -
   * - trtol 1
     - -0.1206, -0.0298, +0.0445, -0.0205 mT
     - 0.0024 mT
     - 616 s to 668 s
   * - xtrtol=5
     - -0.1157, -0.0279, +0.0549, -0.0201 mT
     - 0.0114 mT
     - 449 s to 482 s

The samples at xtrtol=5 now stay within the 0.02 mT of make numerics, so
the offset deck takes the xtrtol=5 of every other run from commit 89eea50.
The PMOS halves of the former transfer switches had carried the charge that
the step control resolved differently (design errors, entry 22).

7 Core layout and the coupling attempts
=======================================

The core is drawn by one Magic Tcl script (``make core-layout``). Cin, Cf and
the two bridge capacitors are one MIM array of 20 by 21 equal units with a
dummy ring, the two sides of Cin in rows whose offsets from the centre row
have equal sums, and the two Cf units side by side in the centre row. The
input pair is a cross-quad of two halves a device with a dummy at each end
of both rows. Each bridge unit has four switches, two a plate, and its two
plates leave the array on their own tracks. DRC (KLayout's deck and Magic's
full rules) and LVS (Netgen) are clean, the area is 88,549 µm² (214 µm by
413 µm), and Magic extracts it in 8 s. The core's AC run of the model bench
reads Cin:Cf at 202.9 on the extraction at tt.

.. image:: ccia_layout.png
   :width: 260px

The coupling from each output to its own virtual ground adds to Cf, and the
gain budget allows 0.5 fF of it. The extraction gives 2.38 fF. Of this,
0.11 fF is wiring and 2.27 fF is a term between the two plates that Magic's
rules for the kit give every MIM unit, Cin units included (2.68 fF a unit),
so the gain moves by about +0.55 %, which the chain's sensitivity includes.
The term is metal4 over metal3 at 84.03 aF/µm². The kit's rules order the
MIM plane after every metal plane, so the top plate, which lies between the
two metals and is tied to metal4, does not shield them. The kit's device
model already holds the unit's area and a perimeter term of 0.03 fF/µm.

The three attempts in the following table were Magic runs on one unit of
the kit's MIM generator (5 µm by 5 µm) with the Magic settings of signoff,
made outside the project and not kept. They show that no drawing of that
unit brings the coupling under 0.5 fF with the kit's rules, so the
core-coupling item stays open as out of reach, with 2.38 fF as its figure.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Question
     - Run
     - Outcome
   * - 1
     - Does the term come from the array's wiring?
     - One unit extracted alone
     - 2.61 fF between its plates beside the device, so the term belongs to the
       unit
   * - 2
     - Does less metal4 over the top plate remove it?
     - The generator's contact coverage at 100 %, 40 % and 20 %
     - 2.61, 1.48 and 1.08 fF, which extrapolates to 0.73 fF with no metal4, so
       over 0.5 fF at any coverage
   * - 3
     - Is the term the missing shield of the top plate?
     - The same unit with a copy of the kit's rules in which the MIM plane lies
       between metal3 and metal4
     - 0.57 fF at 100 % coverage and 0.16 fF at 20 %. The term is that missing
       shield, and what remains is near the model's own perimeter term (0.6 fF
       a unit)

8 Cost records
==============

One ngspice run has one thread. The figures below were measured with
/usr/bin/time, or read from the runs' own logs, on two machines of 8 cores
(nproc), an Intel Xeon at 2.00 GHz and an AMD EPYC. The following table
gives every measured run, each with its budget where one was set and the
machine it ran on.

.. list-table::
   :header-rows: 1

   * - Run
     - Budget
     - Measured
   * - chain at tt, ramp, reset, settling and two cycles (2.2 ms), schematic
       core, alone (Intel)
     - 4 CPU-min
     - 13.6 CPU-min (818.6 s user)
   * - chain segment of 250 µs at tt, one run beside a full CI (Intel)
     -
     - 268.6 s on the extracted core, 136.3 s on the schematic core, with the
       same 5,300 time points
   * - chain at tt on the extracted core, nearly alone (AMD)
     -
     - 782 s user, 13.0 min wall
   * - the same chain, two at once, the drawn core against the redraw with
       180 transistors (AMD)
     -
     - 799 s against 667 s
   * - offset sample (reset and one cycle), two at once (AMD)
     - 2.5 CPU-min
     - 378 s user each
   * - model bench at slow_hot, block runs and one-cycle chain (AMD)
     - 6 CPU-min
     - 375 s user
   * - chain on the extracted core, eight runs at once, clean-clone CI (Intel)
     -
     - about 40 minutes wall each
   * - offset sample, eight runs at once (Intel)
     - 2.5 CPU-min
     - about 22 minutes wall each
   * - extraction of the core (``signoff extract signoff/ccia.toml ccia``,
       Intel)
     -
     - 8.0 s user, 8.2 s wall
   * - whole ``bash .ci/run`` on a clean clone, empty HOME, commit 557f729
       (Intel)
     - about 130 CPU-min
     - 602 CPU-min (36,139 s user), 86.6 min wall
   * - the same, commit 3593501, beside a one-corner model fault run (Intel)
     - about 130 CPU-min
     - 102 min wall
   * - the same, commit 2211229, with the model fault at four corners, beside
       runs at the lowest priority (AMD)
     - about 130 CPU-min
     - 277 CPU-min (16,628 s user), 53.8 min wall
   * - the same, commit 8306f53, the same way (AMD)
     - about 130 CPU-min
     - 288 CPU-min (17,285 s user), 55.8 min wall
   * - the same, commit 0b30462, beside a slow_hot mismatch chain run at nice
       10 (AMD)
     - about 130 CPU-min
     - 292 CPU-min (17,518 s user), 61.5 min wall
   * - make numerics at tt, default and reltol=1e-4 chains, beside other runs
       (Intel)
     -
     - 7,649 CPU-s, 1 h 24 min wall
   * - sequencer through the stock flow, two cores
     - 5 CPU-min for the three logic benches
     - 4 to 5 minutes wall

A whole run with the model fault at four corners did not finish within two
hours on the Intel machine, and on a 2-core machine of either kind it would
take about four times as long as on 8 cores. The offset bench (16 samples),
the chain at four corners and the model's chain at four corners are most of
it. The extracted core costs about 1.8 times the schematic one at the same
time points, because Magic extracts every finger of a transistor as a
device of its own (348 transistors against 55 in the schematic). A redraw
with fewer and wider fingers (180 transistors) made a chain 16.5 % faster,
but it made the core 11 % larger and was not kept (Pudspin design errors,
entry 19). The time step is set by the logic. Each edge of the sequencer's
outputs starts a burst of short steps, and the drivers' 2 ns input edges
and 10 ns turn-on delay add points at every switching event. The crossings
run beside the channel's sign-off.

9 Averager layout and the offset on the drawn averager
=======================================================

The averager is drawn by layout/averager.tcl. Cs and Ci of both sides are
one array of 13 by 11 units with a dummy ring: five full rows of Ci a side,
whose row numbers above and below the centre row have equal sums, so each
side's Ci has its centroid on the centre row and the middle column, and a
centre row with two pairs of Cs units a side placed symmetrically about
the middle column. The two sides' Ci share one centroid, and each side's
Cs shares it too. The input pair is a cross-quad with dummies. The runs
below were made on the averager's own benches (bench/averager_gain.spice
and bench/averager_offset.spice, the averager alone with bench sources) and
on the channel's offset deck, at tt, on the extraction with merged fingers
that the channel benches simulate.

9.1 Layout attempts
-------------------

The following table gives the figures of the layout as each of its faults
was found and mended. Design errors 23 to 26 give the causes.

.. list-table::
   :header-rows: 1

   * - Layout
     - Gain error against 64·Cs/Ci
     - Nominal offset, averager alone
     - Nominal offset, channel
   * - First drawn (commit 4344f6d)
     - +2.95 % (+2.55 % to +3.41 % over the corners)
     - 0.855 mT
     - samples 1 to 8 of 16 at 0.26 mT to 0.44 mT, chain 11.618 V/T
   * - Cs plates kept apart on the outer risers
     - +0.03 %
     - 0.437 mT
     -
   * - OTA inputs shielded, tracks ordered (commit 8f3bac6)
     - -0.001 %
     - 0.009 mT
     - 0.195 mT, chain at fast_hot 0.301 mT
   * - Outputs and OTA outputs shielded (commit 2cf7fef)
     - +0.05 % at most over the corners
     - 0.009 mT
     - 0.009 mT, chain at fast_hot 0.034 mT

9.2 Split of the averager's offset
----------------------------------

``make offset-split`` runs the averager's offset bench over its 16 samples
at tt with mismatch on one group of drawn devices at a time: every other
device is given mult=1e12, which the kit's models divide their mismatch
by and which changes nothing else (tools/mismatch_only.tcl). Every device
still draws, so each sample keeps its draws from group to group. The
following table gives the split on the layout of commit 8f3bac6, before
the attempts of section 9.3. The OTA's share was split further by hand
with the same tool.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sigma
     - Worst of 16
   * - All
     - every device
     - 0.072 mT
     - 0.133 mT
   * - Top-plate switches
     - s1e, s1ed and the transfer switches s2
     - 0.033 mT
     - 0.068 mT
   * - Transfer switches alone
     - s2 to the virtual grounds
     - 0.033 mT
     - 0.069 mT
   * - Bottom-plate switches
     - s1 and the s2 switch across the bottom plates
     - 0.0003 mT
     - 0.009 mT
   * - OTA chopper
     - input and output choppers
     - 0.009 mT
     - 0.022 mT
   * - Dump
     - dump and hold switches
     - 0.002 mT
     - 0.011 mT
   * - Capacitors
     - Cs and Ci units
     - 0.0004 mT
     - 0.009 mT
   * - OTA
     - every other device
     - 0.060 mT
     - 0.104 mT
   * - OTA bias devices
     - MB1 to MB7 and the tail M0
     - 0.061 mT
     - 0.127 mT
   * - vbn reference, MB2 and MB3
     - each alone
     - 0.034 mT and 0.032 mT
     - 0.064 mT and 0.087 mT
   * - OTA loads, pair and CMFB
     - M3 to M10; M1 and M2; the CMFB switches and capacitors
     - 0.014 mT, 0.0007 mT, 0.0004 mT
     -

The OTA's bias, not its switches, held the largest share, through vbn,
which is also the reference of the switched-capacitor CMFB. In the 16
samples with MB3 alone mismatched, the offset followed the output common
mode at about -5.8 mT per volt, while the schematic read no offset for a
25 mV shift of it, so the layout's small asymmetries turn the common mode
into offset (design errors, entry 25). The transfer switches came second,
and in them the PMOS half of each tgate carried most of the charge
mismatch.

9.3 Attempts on the offset rows
-------------------------------

The following table gives the attempts toward the averager's stretch row
(0.107 mT, the averager alone) and the channel's stretch row (0.1 mT, worst
of 16 at tt). Each line is one change, kept for the lines below it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Averager alone, worst of 16 (sigma)
     - Channel, worst of 16 (sigma)
   * - Before
     - layout of commit 8f3bac6
     - 0.133 mT (0.072 mT)
     -
   * - 1
     - vbn mirror of ota_avg four times larger (MB2 32/1, MB3 8/1, 20 µA)
     - 0.108 mT (0.053 mT)
     -
   * - 2
     - transfer switches s2 to the virtual grounds NMOS alone
     - 0.052 mT (0.025 mT)
     -
   * - With the output shields of section 9.1
     - (commit 2cf7fef; offset deck at xtrtol=5 from commit 89eea50)
     - 0.068 mT (0.028 mT); 0.085 mT (0.026 mT) on Magic's netlist in the
       clean-clone run of commit 89eea50
     - 0.144 mT (0.058 mT), 2 of 16 over 0.1 mT, clean-clone run of commit
       89eea50

Attempt 2 cut the transfer switches' share to the NMOS alone, whose gate
sees 0.81 V of drive at slow_cold. The gain row holds at every corner
(+0.027 % to +0.061 %), and the sensitivity, dynamic range and phase
margins of the channel were rerun after both changes (section 9.4).

``make offset-split`` was run again on the layout of commit 2cf7fef, after
both attempts. The following table gives the split. The OTA holds most of
what is left, and the transfer switches a sixth of their former share. The
signed offsets centre on +0.02 mT, the averager's offset with nominal
devices on this bench.

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma
     - Range of the signed offset
   * - All
     - 0.028 mT
     - -0.016 mT to +0.068 mT
   * - Top-plate switches
     - 0.0046 mT
     - +0.016 mT to +0.031 mT
   * - Transfer switches alone
     - 0.0047 mT
     - +0.016 mT to +0.031 mT
   * - Bottom-plate switches
     - 0.0003 mT
     - +0.020 mT to +0.021 mT
   * - OTA chopper
     - 0.0087 mT
     - +0.012 mT to +0.038 mT
   * - Dump
     - 0.0022 mT
     - +0.018 mT to +0.025 mT
   * - Capacitors
     - 0.0004 mT
     - +0.020 mT to +0.022 mT
   * - OTA
     - 0.027 mT
     - -0.027 mT to +0.054 mT

9.4 The channel on the drawn averager
-------------------------------------

The clean-clone run of commit 89eea50 (README, section 1) gives the
channel on both drawn blocks: 11.089 V/T to 11.401 V/T over the corners
(11.282 V/T at tt, 0.3 % above the run of commit 5f779ce on the schematic
averager at every corner), 0.919 mW at tt (the larger vbn mirror adds
15 µA), 53.2 dB of dynamic range at slow_hot (the noise bench holds no
averager), phase margins of 71.5 degrees and more in the averager's loops
(stability_avg, with the new vbn mirror) and the chain's offset with
nominal devices within -0.002 mT and +0.034 mT.

The channel's offset stretch row stays missed at 0.144 mT. The 16 samples
(signed, mT) were -0.116, -0.028, +0.055, -0.020, -0.027, +0.036, -0.019,
+0.026, -0.046, +0.021, -0.083, +0.007, -0.038, +0.005, +0.029 and +0.144.
The core's share (core_offset_mt) was 0.0018 mT at most. A run of the same
16 samples with the averager free of mismatch (every device of its
extraction at mult=1e12) read 0.016 mT at worst and 0.0035 mT sigma, so the
spread is the averager's own. In the channel it is 0.058 mT sigma, twice
the 0.026 mT of the averager's bench. On that bench, with nominal devices,
the offset did not move for a 0.1 V shift of the input common mode, a
10 mV square wave at the input in step with the chop, a 5 % change of the
bias current or a 20 mV shift of vcm_avg, so none of these is the
difference. Its cause was not found, and no third attempt was made. The
next lever on the averager's own bench is the OTA again (sigma 0.027 mT of
0.028 mT).

10 Plate-current loop
=====================

10.1 Block runs
---------------

The PTAT reference and the plate source were first designed on their own
benches at the four corners (bench/ptat_ref.spice, bench/stability_ptat.spice,
bench/plate_loop.spice with a bench source for I_u, bench/stability_loop.spice),
with the sample of the integrator from t = 4 us to 5 us. The figures of the
design as kept, with the sample from t = 0 to 1 us, were printed by the
clean-clone runs of commits af2d83d and 9318462 (the same circuits) and are
given in the following table (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - I_u at the corner (ptat_ref)
     - 0.301 µA
     - 0.263 µA
     - 0.425 µA
     - 0.334 µA
   * - I_u at 27 C, same process (ptat_ref)
     - 0.301 µA
     - 0.338 µA
     - 0.338 µA
     - 0.265 µA
   * - PTAT law, I_u over its 27 C value against T/300.15 K (ptat_ref)
     - +0.07 % at -40 C, -0.16 % at 105 C
     - +0.19 %
     - -0.17 %
     - +0.09 %
   * - Phase margin, dVBE amplifier (stability_ptat)
     - 75.8°
     - 76.4°
     - 75.8°
     - 76.3°
   * - Phase margin, integrator, least of fill, hold, pump and preset
       (stability_ptat)
     - 66.8°
     - 75.8°
     - 74.5°
     - 63.2°
   * - Phase margin, regulated cascode (stability_loop)
     - 85.3°
     - 86.0°
     - 85.9°
     - 85.0°
   * - Plate current over 10 I_pin, code 0 (plate_loop)
     - -0.049 %
     - -0.191 %
     - -0.057 %
     - +0.023 %
   * - First cycle against its final value, code 7 from the ramp (plate_loop)
     - 0.0003 %
     - 0.0089 %
     - 0.0083 %
     - 0.0033 %
   * - One cycle after a step from code 0 to 7 (plate_loop)
     - 0.0000 %
     - 0.0000 %
     - 0.0001 %
     - 0.0002 %

The integrator's margin is the least of four switch states, each printed
as its own figure by the bench.

10.2 Headroom attempts
----------------------

With the real plate at code 7, the plate's top contact sits at 1.41 V at
slow_hot (ss, 1.62 V, 105 C, res high), because the kit's n-well resistor
reads 2,160 ohm/sq at res high where the plan counted 2,022 ohm/sq. That
leaves 0.21 V for the main device and its cascode. Each needs a Vdsat near
60 mV at 105 C and 50 mV above it, 0.22 V in all, so no sizing meets all
three plate_loop_headroom rows. The attempts were run with plate_drift at
slow_hot and code 7 on copies of the cells outside the project, and are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Design
     - Main device
     - Cascode
     - Reference device
   * - First build: MR 300 µm, MM 3000 µm, MC 1000 µm, MLS 9 µm
     - 58.8 mV
     - 1.2 mV
     - 58.9 mV
   * - Attempt 1: MC 2000 µm
     - 58.9 mV
     - 10.4 mV
     - 58.9 mV
   * - Attempt 2: MR 600 µm, MM 6000 µm, MLS 18 µm
     - 30.9 mV
     - 58.8 mV
     - 31.1 mV
   * - Attempt 3, kept: MLS 13 µm
     - 51.2 mV
     - 38.9 mV
     - 51.3 mV

The crossings at 1.62 V and 105 C with res high read the kept design at
28.6 mV, 42.5 mV and 28.7 mV at fs_hot, where the slow PMOS raises Vdsat.

10.3 Cost of the loop in the channel
------------------------------------

A 300 us segment of the chain at tt (ramp, reset, settle phase and the
start of the first cycle) was run alone on the AMD machine with each
version of the channel in the following table, the CPU time by
/usr/bin/time. The timings vary by a few seconds with the load of the
machine.

.. list-table::
   :header-rows: 1

   * - Channel
     - CPU time
   * - commit 07b14ad, plate_source
     - 65.1 s
   * - plate_loop with ten main and ten cascode instances, ptat_ref
     - 129.1 s
   * - the same, ptat_ref replaced by a current source
     - 113.1 s
   * - single main and cascode devices, code bits through inverters, current
       source for ptat_ref
     - 59.2 s
   * - the same with ptat_ref
     - 76.5 s

ptat_ref adds 17 s of the segment's 76 s. Its transient iterations and time
points grew by 3 % and 1 %, and the time spent loading the matrix by 24 %,
so the cost is the evaluation of its 70 MOSFETs and nine bipolars at every
iteration, not its switching. Holding it in preset for the whole segment
did not make the segment faster.

10.4 Chain drift with the real plate
------------------------------------

``make drift`` ran the one-cycle chain with the real plate at code 4
(bench/chain_real.spice, extracted core and averager) at the end of each
temperature range and at 27 C, at the same process and supply, on the
design of commit 260c201 (the circuits of commit af2d83d). Its table is
given below. The channel's own gain drift is part of each figure.

.. list-table::
   :header-rows: 1

   * - Process and supply
     - Temperature
     - Sensitivity
     - At 27 C
     - Drift
   * - ss, 1.62 V
     - -40 C
     - 11.408 V/T
     - 11.436 V/T
     - -0.245 %
   * - ss, 1.62 V
     - 105 C
     - 11.420 V/T
     - 11.436 V/T
     - -0.140 %
   * - ff, 1.98 V
     - 105 C
     - 11.152 V/T
     - 11.205 V/T
     - -0.473 %
   * - tt, 1.8 V
     - -40 C
     - 11.306 V/T
     - 11.321 V/T
     - -0.132 %
   * - tt, 1.8 V
     - 105 C
     - 11.285 V/T
     - 11.321 V/T
     - -0.318 %

10.5 Plate current by code
--------------------------

``make loop-curves`` ran plate_drift at tt for every code at -40 C and
105 C, and for codes 0 and 4 at -40, -20, 0, 50, 80 and 105 C, on the same
design (schematic). The plate current over half a period at each
temperature, and its slope between the two ends over its value at 27 C,
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Code
     - -40 C
     - 27 C
     - 105 C
     - Slope
   * - 0
     - 100.99 µA
     - 101.02 µA
     - 101.06 µA
     - 4.8 ppm/K
   * - 1
     - 100.30 µA
     - 101.00 µA
     - 101.83 µA
     - 104.5 ppm/K
   * - 2
     - 99.62 µA
     - 100.98 µA
     - 102.59 µA
     - 203.0 ppm/K
   * - 3
     - 98.93 µA
     - 100.96 µA
     - 103.35 µA
     - 301.7 ppm/K
   * - 4
     - 98.25 µA
     - 100.94 µA
     - 104.11 µA
     - 400.4 ppm/K
   * - 5
     - 97.57 µA
     - 100.92 µA
     - 104.87 µA
     - 499.2 ppm/K
   * - 6
     - 96.88 µA
     - 100.90 µA
     - 105.63 µA
     - 598.0 ppm/K
   * - 7
     - 96.20 µA
     - 100.88 µA
     - 106.39 µA
     - 696.8 ppm/K

S_I·I_plate/I_pin of the real plate against 27 C read -0.037 % at -40 C and
-0.103 % at 105 C at code 4, against +2.66 % and -3.10 % at code 0.

The whole-run cost did not follow these segments. In the clean-clone run
of commit 9318462 an offset sample took 475 s and a chain 810 s, against
about 337 s and 495 s in that of commit 07b14ad (README, section 5). A
whole chain at tt with ptat_ref replaced by a current source then took
997 s (176,706 iterations, 35,240 time points), and the same chain with
ptat_ref had used 1,100 s when it was stopped before its end, both beside
the release run and each other, so the machine's load sets these times as
much as the circuit does. The cause of the extra cost of a whole channel
run was not found, and no run was made alone on a quiet machine.

# Pudspin

Pudspin is a spinning-current Hall channel for a power-management chip, in
SKY130 at 1.8 V. It senses the field of the package conductor that carries a
buck regulator's input current, and its specification asks for 11.2 V/T
differential over ±40 mT with a residual offset under 0.3 mT and no trim. An
eight-contact Hall plate is biased with 100 µA and spun through eight states
by 32 transmission gates. A capacitively coupled chopper amplifier (the
core, gain 200) amplifies the chopped Hall voltage, and a switched-capacitor
averager integrates the 64 samples of one spinning cycle with a gain of 4
and dumps at 976.6 Hz. A bias generator and a SystemVerilog sequencer
complete the channel. The architecture is that of Bakker and Huijsing, "A
CMOS Spinning-Current Hall Effect Sensor with Integrated Submicrovolt Offset
Instrumentation Amplifier" (1999), carried from 5 V to 1.8 V.

```
clk 500 kHz ──► sequencer (SV) ──► drivers ─────┬──────────────┬────────────────────┐
                                                │ en[31:0]     │ chop reset bridge  │ s1e s1 s2 achop dump
iref 10 µA ──► bias_gen ──► plate_source ──► spin_matrix ──► ccia (core) ──────► averager ──► outp, outn
                                   100 µA        │ c0..c7      Cin:Cf 200:1        Cs:Ci 1:16    valid
                                           hall_plate (bench model)
```

The core ccia is drawn (layout/ccia.tcl) and every channel bench simulates
its Magic extraction, capacitance only. The other analog blocks are
transistor schematics, and the sequencer runs as its RTL in ngspice's
d_cosim.

## 1 Results

The figures below were printed by `bash .ci/run` on a clean clone of this
design with an empty HOME (commit 0b30462, which has the circuits, benches
and models of this design), which runs `signoff run` on
signoff/pudspin.toml, signoff/crossings.toml and signoff/ccia.toml. That run
ended SIGNOFF PASS for pudspin and crossings and SIGNOFF OPEN for ccia (the
core_settling row, held open as written below), and every planted fault of
an ordinary run was caught: the feedback fault (miller_double), the logic
fault (sense_early), the model fault (averager_narrow_sink, whose model
bench ran at all four corners) and the layout fault of the core. It took
61.5 minutes on 8 cores, beside a mismatch run of the chain at a lower
priority. Against the clean-clone run of commit 8306f53, whose averager
chopper had mid-rail input switches, the sensitivity is 0.25 % lower at tt
and fast_hot and the model agrees with the chain within 0.125 % in place of
0.37 % (see the chopper step below). The averager fault on the whole chain
(averager_half_ci) runs only in a release run, which was not run.

The table gives each row with its limit, its figure, the corner and the
bench. The chain, offset, noise and model figures come from the extracted
core with every other block as a schematic (signoff's own table calls these
rows schematic, because most blocks are). The stability, plate-current and
crossing figures come from block benches on schematics, and the settling
figure from the extracted core with schematic bias, drivers and switches
around it. The INL and agreement rows come from the real-number model.

| Row | Limit | Figure | Corner | Bench | Netlist |
|---|---|---|---|---|---|
| Differential output at +40 mT (function_typical) | 0.4256 V to 0.4704 V | 0.4501 V | tt | chain | extracted core |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.252 V/T | tt | chain | extracted core |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.056 V/T | slow_cold | chain | extracted core |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.161 V/T | slow_hot | chain | extracted core |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.375 V/T | fast_hot | chain | extracted core |
| Power | at most 2.0 mW | 0.892 mW | tt | chain | extracted core |
| Residual offset, worst of 16 mismatch samples | at most 0.3 mT | 0.119 mT | tt | offset | extracted core |
| Residual offset, stretch | at most 0.1 mT | 0.119 mT, missed (2 samples of 16 over) | tt | offset | extracted core |
| Dynamic range of one averaged output (estimate) | at least 52 dB | 53.2 dB | slow_hot | noise | extracted core |
| Phase margin, core, differential loop | at least 55° | 92.0° to 93.0° | all four | stability_gain | schematic |
| Phase margin, core, common-mode loop | at least 55° | 72.7° to 99.3° | all four | stability_gain | schematic |
| Phase margin, averager, differential loop (hold and dump) | at least 55° | 71.2° to 81.8° | all four | stability_avg | schematic |
| Phase margin, averager, common-mode loop, CMFB in hold | at least 55° | 86.5° to 87.6° | all four | stability_avg | schematic |
| INL over ±40 mT | at most 0.05 % FS | 0.0023 % FS at most (slow_hot); 0.0004 % to 0.0009 % at the other corners | all four | model | model, extracted core |
| INL, stretch | at most 0.02 % FS | 0.0023 % FS at most, met | all four | model | model, extracted core |
| Model against transistors, sensitivity | at most 2 % | 0.0011 % to 0.125 % | all four | model | model, extracted core |
| Sequencer bench, failed checks | 0 | 0 of 104,402 checks | | sequencer | RTL |
| Reset test, unknown outputs | 0 | 0 | | reset_test | RTL |
| Setup slack, slow and fast, 5 % derate | at least 0 | 2.196 ns | | flow | routed |
| Hold slack, slow and fast, 5 % derate | at least 0 | 0.112 ns | | flow | routed |
| Routing violations | 0 | 0 | | flow | routed |
| Core settling error at the end of a half-period (core_settling) | at most 0.1 % | 0.0039 % to 0.060 % (worst at slow_hot); held open, see below | all four | core (signoff/ccia.toml) | extracted core |

signoff holds core_settling on the schematic, because its deck drives the
core through blocks that have no layout, so that row stands in
signoff/pending although every corner meets it. The project's own rows
follow. The crossing rows are those of signoff/crossings.toml, whose
figures at every crossing are in doc/crossings.rst.

| Own row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| Offset of the ±40 mT chain, nominal devices (chain_offset) | within ±0.3 mT | -0.044 mT to +0.0001 mT | all four | chain, extracted core |
| Plate current over 16 mismatch samples, sigma over mean | at most 0.8 % | 0.37 % | tt | plate_current, schematic |
| Core closed-loop bandwidth (core_fc) | at least 87 kHz | 99.8 kHz and 130.4 kHz | slow_hot, slow_cold | stability_gain, schematic |
| Core closed-loop bandwidth, noise window (core_fc_noise) | at most 110 kHz | 99.8 kHz | slow_hot | stability_gain, schematic |
| Crossing rows (stability at ten crossings, core A0 and f_c, start-up, plate headroom, bias-in drop) | as in signoff/crossings.toml | all 11 met | ten crossings | block benches, schematic |

The chain also prints the figures of the design review, given in the
following table for nominal devices in the two operating cycles.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Core swing a side from vcm_gain (core_swing_side_v) | 85 mV | 89 mV | 84 mV | 111 mV |
| Peak differential core output (core_peak_diff_v) | 0.147 V | 0.140 V | 0.140 V | 0.150 V |
| Core output common mode against vcm_gain (core_cm_error_mv) | -7.6 mV | +18.6 mV | -9.7 mV | -29.4 mV |
| Core baseline drift over the second cycle (core_baseline_drift_mv) | 0.3 mV | 2.9 mV | 8.1 mV | 13.6 mV |
| Output step at an averager chopper toggle, -40 mT (achop_step_mv) | 0.080 mV | 0.060 mV | 0.016 mV | 0.079 mV |

The swing a side stays above the ±70 mV of the headroom estimate. It read 138 mV at tt and 215 mV at fast_hot before the
offset-storing bridge was mended (Pudspin design errors, entry 17). Its
budget is half the peak differential plus the output common-mode error:
at 40 mT the plate gives 0.56 mV, 114 mV differential after a gain of 202.5
(57 mV a side), the plate's raw offset adds about 7 mV a side in the worst
state, and the settling after each chop edge about 9 mV. With the common
mode error this gives 81 mV at tt, 89 mV at slow_cold, 80 mV at slow_hot
and 104 mV at fast_hot, against 85, 89, 84 and 111 mV read; the estimate
left out the common-mode error and the edge. What the estimate guarded is
the core's open-loop gain over the swing, which must stay within 10 % of
its centre for the INL budget. The ota_gain curves of the model bench in
the clean-clone run of commit 80bbe1a give a fall of 2.3 %, 0.8 %, 5.3 % and
3.1 % at ±0.15 V differential (tt, slow_cold, slow_hot, fast_hot), so with
nominal devices the swing is inside that budget at every corner, and the
model's INL, which uses these curves, is at most 0.0023 % FS. Section 6
gives the swing with mismatch. A baseline drift of 13.6 mV is 0.04 mT of
offset at most, because it moves the two chop phases alike.

The output used to step at each averager chopper toggle, in the sign of
the output and by 0.6 to 1.0 thousandths of it at tt, and the output did
not move over the other half-periods of a state. The steps added about
0.34 % of gain, which the chain held and the model lacked, so the model's
agreement was 0.37 % at tt and 0.36 % at fast_hot against 0.01 % at the
slow corners. The first three attempts below refuted three suspects, and
the fourth found the cause in the chopper's input switches (Pudspin design
errors, entry 20). With the balanced switch there (tgate_chop) the step
reads 0.080 mV at most (tt), a quarter of its former size, and the model
agrees with the chain within 0.125 % at every corner. Attempts 2 to 4 were
runs on copies, not kept in the project: attempts 2 and 3 of the chain deck
at tt up to the first cycle with extra probes, attempt 4 of the channel
with the core replaced by a fixed 0.2 V output, over five states at tt.

| Attempt | Suspect | Test | Outcome |
|---|---|---|---|
| 1 | The averager OTA's gain differs between its two output polarities | Servo curves of the model bench, clean-clone run of commit 80bbe1a | Odd within 1 µV at ±0.45 V at every corner, 75 dB to 80.5 dB, so under 0.05 mV of step: refuted |
| 2 | Gate-drain charge of the averager OTA's input pair, moved by its fold nodes at each toggle | Fold nodes probed; 10 fF from each fold node to the opposite input, which cancels that charge | The fold nodes move 1.4 mV a toggle (14 aC), and the step at 0.40 V of output is 0.307 mV with the capacitors against 0.307 mV without: refuted |
| 3 | Charge error of the trapezoidal rule on the floating virtual grounds | Same run with Gear integration, and the current of every branch of a virtual ground integrated over the toggle | Steps of 0.049, 0.091 and 0.169 mV against 0.049, 0.090 and 0.171 mV: refuted. The charge enters through the OTA's input chopper, 0.08 fC to 0.46 fC a toggle at 0.05 V to 0.11 V of output, and not through Cs, the dump switch or the wiring (read on a netlist whose core had wider fingers, with the same averager) |
| 4 | Channel charge of the chopper's input switches (mid-rail gates) | Averager run with a fixed core output, its steps read at 0.01 V to 0.49 V of output; the input switches opened 2 ns and 30 ns before the output switches; the input switches made the smallest gate, and a gate with the mid-rail NMOS and a quarter of its PMOS; tt, slow_cold and fast_hot | Steps of 0.21 mV at 0.39 V of output, with the floating OTA gates 1.8 mV apart between break and make; the timing changed the steps by under 10 %. The smallest gate brought them to 0.017 mV at tt but rang at slow_cold (up to 0.46 mV), and the balanced gate to 0.07 mV, 0.07 mV and 0.10 mV at most: cause found, and the balanced gate taken |

The sensitivity over the four corners lies between -1.3 % and +1.6 % of
11.2 V/T, after the averager's 65th Ci unit centred it.

## 2 Offset budget

The residual offset was split into its contributors, each from a run. The
table gives the worst and the spread over the 16 samples of the offset bench
at tt where the run has samples.

| Contributor | Run | Worst | Sigma |
|---|---|---|---|
| Spinning residual of the plate model | `make plate` (ideal bias) | 2e-13 mT | |
| Core: chopper, settling after reset, charge at the chop edges | offset: core_offset_mt, the demodulated core output at the 64 sampling instants | 0.0009 mT | 0.0004 mT |
| Core baseline drift | chain: core_baseline_drift_mv over the second cycle, times T/2 | 0.001 mT (tt), 0.039 mT (fast_hot) | |
| Averager: top-plate switches, OTA chopper, dump | offset: offset_mt less core_offset_mt | 0.120 mT | 0.060 mT |
| Whole channel | offset: offset_mt | 0.119 mT | 0.060 mT |

The averager holds nearly all of the offset, so it is the lever. Its
contributors are the charge of the switches on the top plates of Cs (s1e to
vcm_avg when sampling, s2 to the virtual grounds at each transfer), the
charge of the OTA chopper at each toggle, and the charge of the dump
switches. Their split is not measured yet. The attempts toward the 0.1 mT
stretch row are listed below.

| Step | Change | Worst of 16 | Sigma | Over 0.1 mT | Netlist |
|---|---|---|---|---|---|
| First circuit, no bypass | (figure of the design review) | 0.191 mT | 0.099 mT | 5 | schematic |
| Before attempt 1 | review fixes R3-1, R3-2, R3-6, R3-8, R3-9 | 0.159 mT | 0.077 mT | 4 | schematic |
| Attempt 1 | the two top-plate switches of Cs to vcm_avg open 10 ns before a third switch that joins the two plates, so their charge lands as common mode | 0.150 mT | 0.059 mT | 1 | extracted core |
| Attempt 2 | the offset-storing bridge lies across Cf, so the core no longer runs 0.1 V off centre, and Ci has 65 units | 0.130 mT | 0.069 mT | 2 | extracted core |
| Attempt 3 | the averager chopper's input switches carry a quarter of their former charge (tgate_chop) | 0.119 mT | 0.060 mT | 2 | extracted core |

The core's share rose from under 0.001 mT on the schematic core to
0.023 mT on the extracted one, and fell back to 0.0011 mT once the bridge
no longer left the core off centre. Attempt 2 lowered the worst sample but
not the spread, so the averager alone sets the offset, and attempt 3
lowered both by about a tenth. The next lever is the charge of the two
transfer switches (s2) on the top plates, which reaches Ci at every
transfer and which no chopper reverses. The stretch row stays missed after
three attempts.

## 3 Noise

ngspice has no periodic noise analysis, so the dynamic range is an
estimate. The noise bench runs `.noise` of plate, spin matrix and core in
one static phase. Each sample takes the white noise of every contributor
from 10 Hz upward and the flicker noise above half the chop frequency
(chopping cancels it below), referred to the field by the settled gain at
2 kHz. The kT/C of Cs from both phases is added, and 64 samples are
averaged. The noise bench prints a table of contributors, of which the
blocks are given here (slow_hot, extracted core).

| Block | Share of a sample's variance | White, a sample | Flicker above 15.6 kHz, a sample |
|---|---|---|---|
| Plate (eight 4 kOhm resistors) | 52.4 % | 349 µT | |
| Core (the OTA, Cin and switches) | 40.1 % | 210 µT | 221 µT |
| Spin matrix (two sense switches) | 7.0 % | 127 µT | |
| Averager, bias, plate source, drivers | 0.1 % | 15 µT | 2 µT |
| All, a sample | 100 % | 428 µT | 221 µT |

With the kT/C of Cs (110 µT a sample) one averaged output has 61.8 µT rms,
which gives 53.2 dB. The settled gain is 2.838 V/T and f_c is 91.4 kHz.

The plate alone with the kT/C of Cs sets a ceiling near 55.7 dB. The
attempts toward 55 dB are listed below.

| Step | Change | Dynamic range | Netlist |
|---|---|---|---|
| First circuit | old estimate (from 15.625 kHz, gain at 31.25 kHz) | 52.4 dB | schematic |
| Corrected estimate | white from 10 Hz, flicker from 15.625 kHz, settled gain | 52.5 dB | schematic |
| Review fixes | new OTA bias and CMFB, core extracted | 52.9 dB | extracted core |
| Attempt 1 | sense switches twice as wide (tgate_sense, 150 Ohm) | 53.2 dB | extracted core |

The core's flicker noise above half the chop frequency (221 µT a sample)
is the largest term that the design can still move: the OTA's input pair
and its NMOS sinks would need more gate area. Power is 0.89 mW of the
2.0 mW row.

## 4 Model

The real-number model (model/pudspin_model.sv) runs in Verilator and has one
module a block. The plate gives S·I·B. The core solves the charge balance
at its virtual grounds through the open-loop curve of ota_gain and settles
with one pole at its f_c for the 14 µs after each chop edge. The averager
makes 64 transfers of Cs into Ci through the open-loop curve of ota_avg,
mirrors that curve at each chopper state and is dumped into unity feedback.
The model bench (tools/model_bench.tcl) runs its blocks at the corner on the
extracted core and the leaf schematics: the plate in state 0, the core's
gain, Cin:Cf and f_c from an AC run, and the two OTA curves from a servo
that holds each output and reads the input it needs. It then runs the
channel for one cycle at +40 mT on transistors, builds the model, sweeps it
over 41 field points and compares its sensitivity with the transistors'.
The model carries no residual offset, because the INL and the sensitivity
of its sweep cancel it. The table gives the figures of the clean-clone run.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Plate sensitivity in state 0 | 14.093 mV/T | 13.882 mV/T | 14.050 mV/T | 14.231 mV/T |
| Plate current | 100.67 µA | 99.16 µA | 100.35 µA | 101.65 µA |
| Core gain at 1 kHz | 202.55 | 202.24 | 202.30 | 203.03 |
| Core Cin:Cf | 202.88 | 202.50 | 202.49 | 203.33 |
| Core f_c | 125.5 kHz | 121.6 kHz | 94.9 kHz | 124.7 kHz |
| Transistor sensitivity, one cycle at +40 mT | 11.252 V/T | 11.054 V/T | 11.152 V/T | 11.362 V/T |
| Model sensitivity | 11.238 V/T | 11.054 V/T | 11.161 V/T | 11.358 V/T |
| INL (inl_pct_fs) | 0.00054 % | 0.00039 % | 0.0023 % | 0.00090 % |
| Agreement (sensitivity_error_pct) | 0.125 % | 0.0011 % | 0.079 % | 0.038 % |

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
whole sweep, so the bench failed there with no value and the clean-clone
run of commit 2211229 counted the fault as not caught. In the clean-clone
run of commit 0b30462 the present form read the figures below, the gain
from the two points of its OTA curve around zero output.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| OTA curve gain near zero output, against 81.0 dB without the fault at tt | 10.4 dB | 10.2 dB | 9.0 dB | 10.6 dB |
| INL (inl_pct_fs) | 9.41 % | 9.64 % | 10.34 % | 9.18 % |
| Agreement (sensitivity_error_pct) | 27.0 % | 25.8 % | 34.3 % | 28.2 % |

The transistor chain hardly moves under this fault (11.050 V/T against
11.054 V/T at slow_cold), so it is caught through the model's reading of
the OTA's DC curve, whose common-mode stand-in is held within 0.1 V of its
bias, and not through the channel.

## 5 Sequencer logic

The sequencer has three checks of its own. The self-checking bench
(bench/sequencer_bench.sv, Verilator) follows it through reset, the settle
phase and three whole cycles and compares every output at every clock edge
with the timing table, besides the break-before-make of every role, the
sense roles against two bias pairs, the order of s1e, s1 and s2, achop, the
dump and valid windows and the settle phase's bridge pattern. The reset test
(bench/reset_test.sv, Icarus) asserts rst_n at six points of a cycle and
releases it at six clock phases, one exactly on a rising edge, and counts
every unknown output and every settle phase that does not run in full. The
flow script (flow/flow.tcl) takes the RTL through the stock sky130hd flow to
detailed route and times it at the slow (ss, -40 °C, 1.60 V) and fast (ff,
-40 °C, 1.95 V) Liberty corners, one at a time, with a 5 % derate and the
flow's own parasitics. The cold views are the slowest and the fastest for
this design.

| Check | Figure | Limit |
|---|---|---|
| Sequencer bench, failed checks | 0 of 104,402 | 0 |
| Reset test, unknown outputs | 0 | 0 |
| Flow, setup slack (worst of slow and fast) | 2.196 ns | at least 0 |
| Flow, hold slack (worst of slow and fast) | 0.112 ns | at least 0 |
| Flow, routing violations | 0 | 0 |

The planted logic fault (the new sense roles closing at t = 1) fails 1,130
checks of the sequencer bench. The slacks moved by up to 25 ps between
runs of the flow on this machine, because synthesis did not give the same
netlist every time.

## 6 Mismatch and numerics

`make mismatch` runs the chain over 16 fixed-seed mismatch samples at tt,
fast_hot and slow_hot (`signoff sim signoff/pudspin.toml chain --corner
CORNER --samples 16`, extracted core with every other block as a
schematic). The runs at tt and slow_hot were made on the present design
(commit 0b30462), and the run at fast_hot on the design of commit 8306f53,
whose averager chopper had mid-rail input switches, each beside other runs
at a lower priority. The core figures do not depend on those switches:
11 samples at slow_hot and 16 at tt were also run on the earlier design,
and their core peaks agree within 0.2 mV at slow_hot and 1.3 mV at tt. The
table gives the chain's figures over the 16 samples of each corner.

| Figure | tt (0b30462) | fast_hot (8306f53) | slow_hot (0b30462) |
|---|---|---|---|
| Sensitivity (sensitivity_v_per_t) | 11.182 V/T to 11.336 V/T, sigma 0.46 % | 11.341 V/T to 11.483 V/T, sigma 0.42 % | 11.101 V/T to 11.241 V/T, sigma 0.41 % |
| Offset of the ±40 mT chain (offset_mt) | -0.083 mT to +0.117 mT, sigma 0.056 mT | -0.132 mT to +0.088 mT, sigma 0.066 mT | -0.103 mT to +0.071 mT, sigma 0.052 mT |
| Core swing a side in the operating cycles (core_swing_side_v) | 80 mV to 125 mV | 105 mV to 147 mV | 80 mV to 125 mV |
| Peak differential core output (core_peak_diff_v) | 0.133 V to 0.208 V | 0.149 V to 0.206 V | 0.136 V to 0.212 V |
| Core output common mode against vcm_gain (core_cm_error_mv) | -23.6 mV to +1.2 mV | -44.2 mV to -21.0 mV | -25.7 mV to -0.4 mV |
| Output step at an averager chopper toggle (achop_step_mv) | 0.17 mV to 11.0 mV | 0.31 mV to 11.1 mV | 0.09 mV to 11.0 mV |

Every sample meets the sensitivity row (10.64 V/T to 11.76 V/T) and the
chain offset row (±0.3 mT). The sensitivity spreads by 0.41 % to 0.46 %,
inside the 1 % aimed at, so the centred corners keep their room. The plate
current, the main part of that spread, is also held by its own row in every
run. With mismatch the averager OTA's own offset changes sign at each
chopper toggle, which gives the larger steps, and the dump and the output
window share one chopper state, which cancels them.

The core's open-loop gain falls over the swing (ota_gain curves of the
model bench, clean-clone run of commit 0b30462): by 5.0 % at the 0.208 V
peak at tt, 6.4 % at the 0.206 V peak at fast_hot and 11.9 % at the
0.212 V peak at slow_hot, beyond the 10 % that the headroom estimate
allowed for the INL budget. At slow_hot the core's loop gain leaves a gain
error of 0.094 % (core gain at 1 kHz of 202.30 against a Cin:Cf of
202.49), so a fall of 11.9 % at the peak adds 0.013 % to it. Most of the
extra swing with mismatch is offset, which the output chopper and the
averager cancel. Through the curve it changes the gain, which the chain's
sensitivity in those samples includes, more than the linearity in the
field. Even taken whole as curvature, 0.013 % is a quarter of the INL row
and under its 0.02 % stretch row.

`make numerics` repeats the chain at tt with reltol=1e-4 and compares it
with the default run within 0.1 % on sensitivity and 0.02 mT on offset.
On the design of commit 8306f53, whose averager chopper had mid-rail input
switches (extracted core), the default run read 11.2797 V/T and
-0.00024 mT, the tight run 11.2806 V/T and -0.00033 mT: they differ by
0.0089 % and 0.0001 mT, and agree. The two runs took 1 h 24 min wall
together, 7,649 CPU-s, beside other runs. The comparison tool is tested
(tests/numerics.test).

## 7 Layout

The core is drawn by one Magic Tcl script (`make core-layout`). Cin, Cf and
the two bridge capacitors are one MIM array of 20 by 21 equal units with a
dummy ring, the two sides of Cin in rows whose offsets from the centre row
have equal sums, and the two Cf units side by side in the centre row. The
input pair is a cross-quad of two halves a device with a dummy at each end
of both rows. Each bridge unit has four switches, two a plate, and its two
plates leave the array on their own tracks. DRC (KLayout's deck and Magic's
full rules) and LVS (Netgen) are clean, the area is 88,549 µm² (214 µm by
413 µm), and Magic extracts it in 8 s. The core's AC run of the model bench
reads Cin:Cf at 202.9 on the extraction at tt.

The coupling from each output to its own virtual ground adds to Cf, and the
gain budget allows 0.5 fF of it. The extraction gives 2.38 fF. Of this,
0.11 fF is wiring and 2.27 fF is a term between the two plates that Magic's
rules for the kit give every MIM unit, Cin units included (2.68 fF a unit),
so the gain moves by about +0.55 %, which the chain's sensitivity includes.
The term is metal4 over metal3 at 84.03 aF/µm². The kit's rules order the
MIM plane after every metal plane, so the top plate, which lies between the
two metals and is tied to metal4, does not shield them, while the kit's
device model already holds the unit's area and a perimeter term of
0.03 fF/µm. The three attempts below were Magic runs on one unit of the
kit's MIM generator (5 µm by 5 µm) with the Magic settings of signoff,
made outside the project and not kept. They show that no drawing of that
unit brings the coupling under 0.5 fF with the kit's rules, so the item
stays open as out of reach, with 2.38 fF as its figure.

| Attempt | Question | Run | Outcome |
|---|---|---|---|
| 1 | Does the term come from the array's wiring? | One unit extracted alone | 2.61 fF between its plates beside the device: the term belongs to the unit |
| 2 | Does less metal4 over the top plate remove it? | The generator's contact coverage at 100 %, 40 % and 20 % | 2.61, 1.48 and 1.08 fF, which extrapolates to 0.73 fF with no metal4: over 0.5 fF at any coverage |
| 3 | Is the term the missing shield of the top plate? | The same unit with a copy of the kit's rules in which the MIM plane lies between metal3 and metal4 | 0.57 fF at 100 % coverage and 0.16 fF at 20 %: the term is that missing shield, and what remains is near the model's own perimeter term (0.6 fF a unit) |

![Core layout](doc/ccia_layout.png)

## 8 Set-up

Two commands set up and check the project on a fresh machine:

```
make chain      # the whole channel on transistors at tt, 1.8 V, 27 °C, +40 mT
make test       # Tcl unit tests, then the whole sign-off run
```

The project needs the tools of this machine: ngspice 45 with XSPICE and its
vlnggen script, Verilator, Icarus Verilog, xschem, Magic, Netgen, KLayout,
Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`,
tclsh with tcllib, and the sky130A kit under `$PDK_ROOT`. It also needs
`signoff`, the sign-off command of the machine. `make test` runs
`signoff run` on each configuration under signoff/, and the last line of
each is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every item that failed stands in signoff/pending, which `make test`
prints.

## 9 Commands

The Makefile carries these commands.

| Command | What it does |
|---|---|
| `make chain CORNER=ss VDD=1.62 TEMP=-40 BFIELD=0.04` | whole channel from a supply ramp, one cycle at +BFIELD and one at −BFIELD; CORNER is tt, ss or ff |
| `make noise CORNER=tt TEMP=105` | `.noise` of plate, spin matrix and core in one static phase, and the estimated noise of one averaged output |
| `make offset` | the fixed-seed mismatch bench, 16 samples at tt |
| `make core-layout` | the core drawn by Magic into build/layout/ccia.gds |
| `make lvs` | DRC and LVS of the core through signoff |
| `make pex-chain` | the chain at tt on the freshly extracted core; fails without it |
| `make numerics` | the chain at tt again at reltol=1e-4, compared within 0.1 % and 0.02 mT |
| `make mismatch` | the chain over 16 mismatch samples at tt, fast_hot and slow_hot |
| `make spin-static` | bias-in switch drop and plate current at ss, 1.62 V, −40 °C |
| `make plate` | the plate model spun through eight states with ideal bias |
| `make sequencer` | the sequencer's self-checking Verilator bench, its Icarus reset test and the stock OpenROAD flow |
| `make sequencer-bench` | the self-checking Verilator bench of the sequencer against the timing table |
| `make reset-test` | the Icarus reset test: rst_n asserted at six points of a cycle and released at six clock phases |
| `make flow` | the sequencer through the stock sky130hd flow to detailed route, timed at the slow and fast Liberty corners with a 5 % derate |
| `make sequencer-log` | Icarus runs of the sequencer, rst_n released half a clock from an edge and on a rising edge |
| `make plots` | the datasheet plots from the last sign-off run; PLOT_CORNER names the model's corner |
| `make model-inl CORNER=slow_hot` | the model bench at one sign-off corner, with its 41 points |
| `make core-picture` | doc/ccia_layout.png from the GDS, through KLayout |
| `make netlists` | xschem netlists of the leaf cells into build/xschem |
| `make cosim` | the Verilator model of the sequencer for ngspice's d_cosim |
| `make unit` | the Tcl unit tests |
| `make signoff` | `signoff run` on each configuration |
| `make test` | netlists, co-simulation model, layout, unit tests and sign-off, as CI runs them |

A wrong corner name or a field that is no number stops `make chain` with a
message before anything is simulated.

## 10 Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bias_gen, plate_source, tgate, tgate_bias, tgate_mid, tgate_small, tgate_sample, tgate_chop, tgate_sense, driver, inverter, ota_gain, ota_avg |
| spice/ | upper levels: spin_matrix, ccia, averager, pudspin |
| layout/ | the Magic script of the core |
| rtl/ | sequencer and its co-simulation wrapper |
| flow/ | the OpenROAD flow script of the sequencer, its settings, constraints and report readers |
| model/ | the real-number model, its block-run decks and its one-cycle chain |
| bench/ | the Hall plate model, the ngspice benches, and the sequencer bench and reset test |
| tools/ | Tcl scripts (bench launcher, figure reader, noise estimate, numerics comparison, model bench and its figure and INL procedures) |
| tests/ | tcltest units, their cases, the sequencer phase log bench, planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review table, design errors, crossings, layout picture |

## 11 Measured cost

One ngspice run has one thread. The figures below were measured with
/usr/bin/time, or read from the runs' own logs, on two machines of 8 cores
(nproc): an Intel Xeon at 2.00 GHz and an AMD EPYC. The machine is named in
each row.

| Run | Budget | Measured |
|---|---|---|
| chain at tt, ramp, reset, settling and two cycles (2.2 ms), schematic core, alone (Intel) | 4 CPU-min | 13.6 CPU-min (818.6 s user) |
| chain segment of 250 µs at tt, one run beside a full CI (Intel) | | 268.6 s on the extracted core, 136.3 s on the schematic core, with the same 5,300 time points |
| chain at tt on the extracted core, nearly alone (AMD) | | 782 s user, 13.0 min wall |
| the same chain, two at once: drawn core against the redraw with 180 transistors (AMD) | | 799 s against 667 s |
| offset sample (reset and one cycle), two at once (AMD) | 2.5 CPU-min | 378 s user each |
| model bench at slow_hot, block runs and one-cycle chain (AMD) | 6 CPU-min | 375 s user |
| chain on the extracted core, eight runs at once, clean-clone CI (Intel) | | about 40 minutes wall each |
| offset sample, eight runs at once (Intel) | 2.5 CPU-min | about 22 minutes wall each |
| extraction of the core (`signoff extract signoff/ccia.toml ccia`, Intel) | | 8.0 s user, 8.2 s wall |
| whole `bash .ci/run` on a clean clone, empty HOME, commit 557f729 (Intel) | about 130 CPU-min | 602 CPU-min (36,139 s user), 86.6 min wall |
| the same, commit 3593501, beside a one-corner model fault run (Intel) | about 130 CPU-min | 102 min wall |
| the same, commit 2211229, with the model fault at four corners, beside runs at the lowest priority (AMD) | about 130 CPU-min | 277 CPU-min (16,628 s user), 53.8 min wall |
| the same, commit 8306f53, the same way (AMD) | about 130 CPU-min | 288 CPU-min (17,285 s user), 55.8 min wall |
| the same, commit 0b30462, beside a slow_hot mismatch chain run at nice 10 (AMD) | about 130 CPU-min | 292 CPU-min (17,518 s user), 61.5 min wall |
| make numerics at tt, default and reltol=1e-4 chains, beside other runs (Intel) | | 7,649 CPU-s, 1 h 24 min wall |
| sequencer through the stock flow, two cores | 5 CPU-min for the three logic benches | 4 to 5 minutes wall |

A whole run with the model fault at four corners did not finish within two
hours on the Intel machine, and on a 2-core machine of either kind it would
take about four times as long as on 8 cores. The offset bench (16 samples),
the chain at four corners and the model's chain at four corners are most of
it. The extracted core costs about 1.8 times the schematic one at the same
time points, because Magic extracts every finger of a transistor as a
device of its own (348 transistors against 55 in the schematic). A redraw
with fewer and wider fingers (180 transistors) made a chain 16.5 % faster,
but it made the core 11 % larger and was not kept (Pudspin design errors,
entry 19). The time step is set by the logic: each edge of the sequencer's
outputs starts a burst of short steps, and the drivers' 2 ns input edges
and 10 ns turn-on delay add points at every switching event. The crossings
run beside the channel's sign-off.

## 12 Deviations from the architecture

- The 500 kHz clock is a digital source with 2 ns edges, not an analog one
  through 1 kOhm: it reaches only the sequencer's logic model, where an
  analog edge added a breakpoint at every edge and nothing else.
- The sequencer runs in d_cosim as a Verilator model built by ngspice's
  vlnggen script. The Icarus shim stopped with a time reversal whenever
  ngspice rejected a time step. Icarus still runs the phase log.
- The co-simulated wrapper has one input vector and two output vectors,
  because the shims carry at most 32 bits a port.
- Core reset shorts the two core outputs to each other instead of tying them
  to vcm_gain, and four half-periods of settling follow it (doc/failures.rst).
- The layout picture is written by a KLayout Python script, because KLayout
  has no Tcl interface, and the datasheet plots by a Tcl script that draws
  through ImageMagick, because no plotting package is installed.
- The averager's Ci is 65 units, not 64. With 64 the chain read 2.3 % above
  11.2 V/T on the extracted core: the model's block runs at tt read the
  plate at 14.09 mV/T (+0.7 %) and the core's Cin:Cf at 202.9 (+1.4 %), and
  the rest lies in the averager's transfers. The 65th unit centres the
  corners.
- The bridge capacitor that stores the core offset lies across Cf and
  empties onto vcm, and bridge2 holds its plates on vcm outside the settle
  phase (Pudspin design errors, entry 17).

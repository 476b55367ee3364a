# Pudspin

Pudspin is a spinning-current Hall channel for a power-management chip, in
SKY130 at 1.8 V. It senses the field of the package conductor that carries
a buck regulator's input current, and its specification asks for 11.2 V/T
differential over ±40 mT with a residual offset under 0.3 mT and no trim.
An eight-contact Hall plate is biased with 100 µA and spun through eight
states by 32 transmission gates. A capacitively coupled chopper amplifier
(the core, gain 200) amplifies the chopped Hall voltage, and a
switched-capacitor averager integrates the 64 samples of one spinning cycle
with a gain of 4 and dumps at 976.6 Hz. A bias generator and a
SystemVerilog sequencer complete the channel. The architecture is that of
Bakker and Huijsing, "A CMOS Spinning-Current Hall Effect Sensor with
Integrated Submicrovolt Offset Instrumentation Amplifier" (1999), carried
from 5 V to 1.8 V.

The block diagram shows the signal path and the control lines.

```
clk 500 kHz ──► sequencer (SV) ──► drivers ─────┬──────────────┬────────────────────┐
                                                │ en[31:0]     │ chop reset bridge  │ s1e s1 s2 achop dump
iref 10 µA ──► bias_gen ──► plate_source ──► spin_matrix ──► ccia (core) ──────► averager ──► outp, outn
                                   100 µA        │ c0..c7      Cin:Cf 200:1        Cs:Ci 1:16    valid
                                           hall_plate (bench model)
```

Two blocks are drawn: the core ccia (layout/ccia.tcl) and the averager
(layout/averager.tcl), whose scripts share their drawing procedures
(layout/draw.tcl). Every channel bench simulates the Magic extractions of
both, capacitance only, with the parallel fingers of each device merged
into one instance (`make extractions`). Each drawn block also has its own
configuration (signoff/ccia.toml, signoff/averager.toml) whose benches hold
that block alone and simulate Magic's extraction as it is. The bias
generator, plate source, spin matrix and drivers are transistor schematics,
and the sequencer runs as its RTL in ngspice's d_cosim.

## 1 Results

The figures of this section were printed by `bash .ci/run` on a clean clone
of commit 5f779ce with an empty HOME, on the AMD machine of section 5. The
script runs `signoff run` on signoff/pudspin.toml, signoff/crossings.toml
and signoff/ccia.toml, and each ended SIGNOFF PASS. Every planted fault of
an ordinary run was caught: the feedback fault (miller_double), the logic
fault (sense_early), the model fault (averager_narrow_sink, whose model
bench ran at all four corners) and the layout fault of the core
(layout_feedback_link, caught by LVS). The run took 29.0 minutes on
8 cores. A release run (`signoff run --release`) of each configuration on
the same clone also ended SIGNOFF PASS for all three, and it caught the
averager fault on the whole chain (averager_half_ci), which runs only in a
release run, besides the four faults above.

The following table gives each sign-off row with its limit, its figure, the
corner, the bench and the netlist that the figure was read on. The chain,
offset, noise and model figures come from the extracted core with every
other block as a schematic (signoff's own table calls these rows schematic,
because most blocks are). The stability, plate-current and crossing figures
come from block benches on schematics, and the settling figure from the
extracted core alone, with bench sources and kit devices around it. The
INL and agreement rows come from the real-number model.

| Row | Limit | Figure | Corner | Bench | Netlist |
|---|---|---|---|---|---|
| Differential output at +40 mT (function_typical) | 0.4256 V to 0.4704 V | 0.4500 V | tt | chain | extracted core |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.251 V/T | tt | chain | extracted core |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.055 V/T | slow_cold | chain | extracted core |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.164 V/T | slow_hot | chain | extracted core |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.363 V/T | fast_hot | chain | extracted core |
| Power | at most 2.0 mW | 0.892 mW | tt | chain | extracted core |
| Residual offset, worst of 16 mismatch samples | at most 0.3 mT | 0.133 mT (sigma 0.066 mT) | tt | offset | extracted core |
| Residual offset, stretch | at most 0.1 mT | 0.133 mT, missed (3 samples of 16 over) | tt | offset | extracted core |
| Dynamic range of one averaged output (estimate) | at least 52 dB | 53.2 dB | slow_hot | noise | extracted core |
| Phase margin, core, differential loop | at least 55° | 92.0° to 93.0° | all four | stability_gain | schematic |
| Phase margin, core, common-mode loop | at least 55° | 72.7° to 99.3° | all four | stability_gain | schematic |
| Phase margin, averager, differential loop (hold and dump) | at least 55° | 71.2° to 81.8° | all four | stability_avg | schematic |
| Phase margin, averager, common-mode loop, CMFB in hold | at least 55° | 86.5° to 87.6° | all four | stability_avg | schematic |
| INL over ±40 mT | at most 0.05 % FS | 0.0023 % FS at most (slow_hot), 0.0004 % to 0.0009 % at the other corners | all four | model | model, extracted core |
| INL, stretch | at most 0.02 % FS | 0.0023 % FS at most, met | all four | model | model, extracted core |
| Model against transistors, sensitivity | at most 2 % | 0.0078 % to 0.116 % | all four | model | model, extracted core |
| Sequencer bench, failed checks | 0 | 0 of 104,402 checks | | sequencer | RTL |
| Reset test, unknown outputs | 0 | 0 | | reset_test | RTL |
| Setup slack, slow and fast, 5 % derate | at least 0 | 2.196 ns | | flow | routed |
| Hold slack, slow and fast, 5 % derate | at least 0 | 0.112 ns | | flow | routed |
| Routing violations | 0 | 0 | | flow | routed |
| Core settling error at the end of a half-period (core_settling) | at most 0.1 % | 0.0012 % to 0.073 % (worst at slow_hot) | all four | core (signoff/ccia.toml) | extracted core alone |

The offset samples differ from those of earlier runs, because a merged
device draws one mismatch value for all its fingers where Magic's netlist
drew one a finger. The spread is the same (sigma 0.066 mT against
0.060 mT), and the averager holds all but 0.0013 mT of the worst sample.

The sensitivity over the four corners lies between -1.3 % and +1.5 % of
11.2 V/T, after the averager's 65th Ci unit centred it. The averager
chopper's input switches were balanced after the clean-clone run of commit
8306f53, and the output step that they caused, with its effect on the
sensitivity and on the model's agreement, is recorded in Pudspin design
attempts and runs, section 1.2. The offset stretch row was missed after
three attempts, which are recorded with the offset budget in section 2 of
that document. The dynamic range is an estimate, and the estimate and its
attempts toward 55 dB are recorded in section 3. The model's figures at
each corner and the history of the model fault are in section 4, the
sequencer's checks in section 5, and the chain over mismatch and at a tight
tolerance in section 6.

The project's own rows, printed by the same run, are given in the following
table. The crossing rows are those of signoff/crossings.toml, and their
figures at every crossing are given in Pudspin block crossings, section 3.

| Own row | Limit | Figure | Corner | Bench | Netlist |
|---|---|---|---|---|---|
| Offset of the ±40 mT chain, nominal devices (chain_offset) | within ±0.3 mT | -0.038 mT to +0.0004 mT | all four | chain | extracted core |
| Plate current over 16 mismatch samples, sigma over mean | at most 0.8 % | 0.37 % | tt | plate_current | schematic |
| Core closed-loop bandwidth (core_fc) | at least 87 kHz | 99.8 kHz and 130.4 kHz | slow_hot, slow_cold | stability_gain | schematic |
| Core closed-loop bandwidth, noise window (core_fc_noise) | at most 110 kHz | 99.8 kHz | slow_hot | stability_gain | schematic |
| Crossing rows (stability at ten crossings, core A0 and f_c, start-up, plate headroom, bias-in drop) | as in signoff/crossings.toml | all 11 met | ten crossings | block benches | schematic |

One item stands in signoff/pending, the project's own core-coupling: the
coupling from each core output to its own virtual ground, which the
extraction gives as 2.38 fF against the 0.5 fF of the gain budget and which
is out of reach with the kit's extraction rules. The three attempts on one
MIM unit that show this are recorded in Pudspin design attempts and runs,
section 7.

## 2 Set-up

Two commands set up and check the project on a fresh machine.

```
make chain      # the whole channel on transistors at tt, 1.8 V, 27 °C, +40 mT
make test       # Tcl unit tests, then the whole sign-off run
```

The project needs the tools of this machine: ngspice 45 with XSPICE and its
vlnggen script, Verilator, Icarus Verilog, xschem, Magic, Netgen, KLayout,
Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, tclsh
with tcllib, and the sky130A kit under `$PDK_ROOT`. It also needs
`signoff`, the sign-off tool of the machine. `make test` runs `signoff run`
on each configuration under signoff/, and the last line of each run is its
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed stands in signoff/pending, which `make test` prints.

## 3 Commands

The Makefile carries the commands in the following table.

| Command | What it does |
|---|---|
| `make chain CORNER=ss VDD=1.62 TEMP=-40 BFIELD=0.04` | whole channel from a supply ramp, one cycle at +BFIELD and one at −BFIELD; CORNER is tt, ss or ff |
| `make noise CORNER=tt TEMP=105` | `.noise` of plate, spin matrix and core in one static phase, and the estimated noise of one averaged output |
| `make offset` | the fixed-seed mismatch bench, 16 samples at tt |
| `make core-layout` | the core drawn by Magic into build/layout/ccia.gds |
| `make averager-layout` | the averager drawn by Magic into build/layout/averager.gds |
| `make extractions` | Magic's extractions of the core and the averager with parallel fingers merged, the netlists of the channel benches (also `make core-extraction`, `make averager-extraction`) |
| `make lvs` | DRC and LVS of both drawn blocks through signoff |
| `make pex-chain` | the chain at tt on the freshly extracted blocks; fails without them |
| `make offset-split` | the averager's offset over 16 samples at tt with mismatch on one group of its drawn devices at a time |
| `make numerics CORNER_NAME=tt` | the chain at a sign-off corner again at reltol=1e-4 and trtol 1, compared within 0.1 % and 0.02 mT |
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
| `make core-picture`, `make averager-picture` | doc/ccia_layout.png and doc/averager_layout.png from the GDS, through KLayout |
| `make netlists` | xschem netlists of the leaf cells into build/xschem |
| `make cosim` | the Verilator model of the sequencer for ngspice's d_cosim |
| `make unit` | the Tcl unit tests |
| `make signoff` | `signoff run` on each configuration |
| `make test` | netlists, co-simulation model, layout, unit tests and sign-off, as CI runs them |

A wrong corner name or a field that is no number stops `make chain` with a
message before anything is simulated.

## 4 Files

The folders of the project hold the files in the following table.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bias_gen, plate_source, tgate, tgate_bias, tgate_mid, tgate_small, tgate_sample, tgate_chop, tgate_sense, driver, inverter, ota_gain, ota_avg |
| spice/ | upper levels: spin_matrix, ccia, averager, pudspin |
| layout/ | the Magic scripts of the core and the averager, and their shared drawing procedures |
| rtl/ | sequencer and its co-simulation wrapper |
| flow/ | the OpenROAD flow script of the sequencer, its settings, constraints and report readers |
| model/ | the real-number model, its block-run decks and its one-cycle chain |
| bench/ | the Hall plate model, the ngspice benches, and the sequencer bench and reset test |
| tools/ | Tcl scripts (bench launcher, figure reader, noise estimate, numerics comparison, finger merge of the extraction, mismatch selection for the offset split, model bench and its figure and INL procedures) |
| tests/ | tcltest units, their cases, the sequencer phase log bench, planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review table, design errors, crossings, record of design attempts and runs, layout picture |

## 5 Measured cost

One ngspice run has one thread. The figures of this section were measured
on an AMD EPYC with 8 cores (nproc 8, one thread a core), with
/usr/bin/time around the whole run and, for each process, a sampler that
read its CPU time from /proc once a second (processes that ended within a
second are missed). The following table gives the CPU time of each bench
and fault in the clean-clone run of commit 5f779ce of section 1.

| Bench or fault | Runs | CPU time | Share |
|---|---|---|---|
| offset, 16 mismatch samples at tt | 16 | 6,046 s | 60 % |
| chain, four corners | 4 | 1,653 s | 16 % |
| model, block runs and one-cycle chain at four corners | 4 | 1,036 s | 10 % |
| fault averager_narrow_sink, the model bench at four corners | 4 | 866 s | 9 % |
| flow, the sequencer through the stock flow | 1 | 199 s | 2 % |
| signoff/ccia.toml: DRC, LVS, core bench at four corners, layout fault | | 73 s | 0.7 % |
| noise, stability, plate current, sequencer, reset test, faults miller_double and sense_early | | 44 s | 0.4 % |
| signoff/crossings.toml, four block benches at ten crossings | | 12 s | 0.1 % |
| netlists, co-simulation model, layout, extraction, unit tests, signoff itself | | about 100 s | 1 % |
| whole `bash .ci/run` (/usr/bin/time) | | 10,106 s (10,044 s user, 62 s system), 29.0 min wall | |

The whole runs measured on this machine are given in the following table.
A run with every core busy costs more CPU time than the same runs made two
at a time: an offset sample took 378 s in the clean-clone run on 8 cores
and 220 s to 260 s in the run pinned to 2 cores, which ended SIGNOFF PASS
for all three configurations with the same figures. A machine with 2 cores
is therefore expected to need about an hour, within the 7,200 CPU-s aimed
at, while on 8 cores the run takes 29 minutes at 10,106 CPU-s.

| Run | CPU time | Wall |
|---|---|---|
| `bash .ci/run`, clean clone of commit ce811f4, empty HOME, 8 cores, before the levers below | 13,334 s | 43.8 min |
| `bash .ci/run`, clean clone of commit 5f779ce, empty HOME, 8 cores | 10,106 s | 29.0 min |
| `bash .ci/run`, the same, pinned to 2 cores (`taskset -c 0,1`, nproc 2) | 6,459 s | 60.5 min |
| `signoff run --release signoff/pudspin.toml` on the same clone, 8 cores | 7,862 s | 21.1 min |
| `signoff run --release` of signoff/ccia.toml and signoff/crossings.toml | 73 s and 34 s | 22 s and 6 s |

Two levers gave the cut from commit ce811f4. Every channel bench simulates
the core's extraction with parallel fingers merged (67 transistors against
Magic's 348), which took a chain at tt from 736 s to 457 s with the same
figures, and every run but the offset bench takes xtrtol=5 in place of the
trtol of 1 that XSPICE devices force, which took it to 280 s. The offset
bench keeps trtol 1, because its mismatch samples moved by up to 0.07 mT at
xtrtol=5. The runs behind both choices are recorded in Pudspin design
attempts and runs, section 6.1, and the earlier cost records in section 8.
The offset bench holds 60 % of a whole run, and its 16 samples of reset and
one cycle are what the offset row asks for.

## 6 Deviations from the architecture

The channel departs from the architecture in the following points.

- The 500 kHz clock is a digital source with 2 ns edges, not an analog one
  through 1 kOhm. It reaches only the sequencer's logic model, where an
  analog edge added a breakpoint at every edge and nothing else.
- The sequencer runs in d_cosim as a Verilator model built by ngspice's
  vlnggen script, because the Icarus shim stopped with a time reversal
  whenever ngspice rejected a time step. Icarus still runs the phase log.
- The co-simulated wrapper has one input vector and two output vectors,
  because the shims carry at most 32 bits a port.
- Core reset shorts the two core outputs to each other instead of tying them
  to vcm_gain, and four half-periods of settling follow it (Pudspin design
  errors, entries 4 and 9).
- The layout picture is written by a KLayout Python script, because KLayout
  has no Tcl interface, and the datasheet plots by a Tcl script that draws
  through ImageMagick, because no plotting package is installed.
- The averager's Ci is 65 units, not 64. With 64 the chain read 2.3 % above
  11.2 V/T on the extracted core. The model's block runs at tt read the
  plate at 14.09 mV/T (+0.7 %) and the core's Cin:Cf at 202.9 (+1.4 %), and
  the rest lies in the averager's transfers. The 65th unit centres the
  corners.
- The bridge capacitor that stores the core offset lies across Cf and
  empties onto vcm, and bridge2 holds its plates on vcm outside the settle
  phase (Pudspin design errors, entry 17).

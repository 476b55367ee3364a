# Pudspin

Pudspin is a spinning-current Hall channel for a power-management chip, in
SKY130 at 1.8 V. It senses the field of the package conductor that carries
a buck regulator's input current, and its specification asks for 11.2 V/T
differential over ±40 mT with a residual offset under 0.3 mT and no trim.
An eight-contact Hall plate is biased with 100 µA and spun through eight
states by 32 transmission gates. A capacitively coupled chopper amplifier
(the core, gain 200) amplifies the chopped Hall voltage, and a
switched-capacitor averager integrates the 64 samples of one spinning cycle
with a gain of 4 and dumps at 976.6 Hz. A plate-current loop copies the
10 µA reference ten times into the plate and can add a programmable PTAT
part (code tc[2:0], 100 ppm/K a step) that cancels a real plate's
sensitivity drift. A bias generator and a SystemVerilog sequencer complete
the channel. The architecture is that of
Bakker and Huijsing, "A CMOS Spinning-Current Hall Effect Sensor with
Integrated Submicrovolt Offset Instrumentation Amplifier" (1999), carried
from 5 V to 1.8 V.

The block diagram shows the signal path and the control lines.

```
clk 500 kHz ──► sequencer (SV) ──► drivers ─────┬──────────────┬────────────────────┐
tc[2:0] ──────────► │ tc_q, pump, fill, hold,   │ en[31:0]     │ chop reset bridge  │ s1e s1 s2 achop dump
                    ▼ preset                     ▼              ▼                    ▼
iref 10 µA ──► bias_gen ──► plate_loop ──► spin_matrix ──► ccia (core) ──────► averager ──► outp, outn
                 ptat_ref ──► │ I_u  100 µA    │ c0..c7      Cin:Cf 200:1        Cs:Ci 4:65    valid
                                           hall_plate (bench model)
```

Two blocks are drawn: the core ccia (layout/ccia.tcl) and the averager
(layout/averager.tcl), whose scripts share their drawing procedures
(layout/draw.tcl). Every channel bench simulates the Magic extractions of
both, capacitance only, with the parallel fingers of each device merged
into one instance (`make extractions`). Each drawn block also has its own
configuration (signoff/ccia.toml, signoff/averager.toml) whose benches hold
that block alone and simulate Magic's extraction as it is. The bias
generator, plate-current loop, spin matrix and drivers are transistor schematics,
and the sequencer runs as its RTL in ngspice's d_cosim.

## 1 Results

The figures of this section were printed by `bash .ci/run` on a clean clone
of commit 7d4ef93 with an empty HOME, on the AMD machine of section 5. A
clean clone of commit a414cb6, run under `env -i` with an empty HOME,
printed the same figures. The
script runs `signoff run` on signoff/pudspin.toml, signoff/crossings.toml,
signoff/ccia.toml and signoff/averager.toml. signoff/ccia.toml and
signoff/averager.toml ended SIGNOFF PASS. signoff/pudspin.toml and
signoff/crossings.toml ended SIGNOFF OPEN, because the plate source's
headroom rows with the real plate at code 7 are missed and stand in
signoff/pending as out of reach, with their three attempts (below). Every
other row passed. Every planted fault of an ordinary run was caught: the
feedback fault (miller_double), the logic fault (sense_early), the model
fault (averager_narrow_sink, on the INL of the model's block runs at all
four corners), the loop fault (ptat_pair_four, the PNP pair drawn 1:4 in
place of 1:8, caught by plate_drift), and the layout faults of the core
(layout_feedback_link) and of the averager (averager_cs_side), both caught
by LVS. No release run (`signoff run --release`) was made of commit
7d4ef93. The last one, of commit 9318462, before the averager OTA's
branches were cut to a quarter of the reference, ended the same way:
SIGNOFF OPEN for signoff/pudspin.toml and signoff/crossings.toml on the
same headroom rows, SIGNOFF PASS for the other two, and the averager fault
on the whole chain (averager_half_ci), which runs only at a release, was
caught with the other four (5 of 5).

The following table gives each locked row with its limit, its figure, the
corner, the bench and the netlist that the figure was read on. The chain,
offset, noise and model figures come from the extracted core and the
extracted averager, with the bias generator, the plate-current loop, the
spin matrix and the drivers as schematics (signoff's own table calls these
rows schematic, because those blocks are). The averager's stability
figures come from its extraction opened at the OTA outputs, with the bias
generator, its drivers and the output load as in the channel. The other
stability, plate-current and crossing figures come from block benches on
schematics. The settling
figure comes from the extracted core alone and the averager's gain and
offset from the extracted averager alone, each with bench sources and kit
devices around it. The INL and agreement rows come from the real-number
model. Every row of the channel is held with the specification's plate at
loop code 0.

| Row | Limit | Figure | Corner | Bench | Netlist |
|---|---|---|---|---|---|
| Differential output at +40 mT (function_typical) | 0.4256 V to 0.4704 V | 0.4534 V | tt | chain | extracted core and averager |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.327 V/T | tt | chain | extracted core and averager |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.255 V/T | slow_cold | chain | extracted core and averager |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.245 V/T | slow_hot | chain | extracted core and averager |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.364 V/T | fast_hot | chain | extracted core and averager |
| Power | at most 2.0 mW | 0.854 mW | tt | chain | extracted core and averager |
| Residual offset, worst of 16 mismatch samples | at most 0.3 mT | 0.119 mT | tt | offset | extracted core and averager |
| Residual offset, stretch | at most 0.1 mT | 0.119 mT, missed (2 samples of 16 over) | tt | offset | extracted core and averager |
| Dynamic range of one averaged output (estimate) | at least 52 dB | 53.25 dB | slow_hot | noise | extracted core |
| Phase margin, core, differential loop | at least 55° | 92.0° to 93.0° | all four | stability_gain | schematic |
| Phase margin, core, common-mode loop | at least 55° | 72.7° to 99.3° | all four | stability_gain | schematic |
| Phase margin, averager, differential loop (hold, sample, transfer and dump, 2 pF a side) | at least 55° | 66.3° to 76.4° (hold) | all four | stability_avg | extracted averager, schematic bias generator and drivers |
| Phase margin, averager, common-mode loop (CMFB capacitors open and across the sensing capacitors) | at least 55° | 88.4° to 101.5° | all four | stability_avg | extracted averager, schematic bias generator and drivers |
| INL over ±40 mT | at most 0.05 % FS | 0.0015 % FS at most (slow_hot) | all four | model | model, extracted core and averager |
| INL, stretch | at most 0.02 % FS | 0.0015 % FS at most, met | all four | model | model, extracted core and averager |
| Model against transistors, sensitivity | at most 2 % | 0.27 % to 0.52 % | all four | model | model, extracted core and averager |
| Sequencer bench, failed checks | 0 | 0 | | sequencer | RTL |
| Reset test, unknown outputs | 0 | 0 | | reset_test | RTL |
| Setup slack, slow and fast, 5 % derate | at least 0 | 2.056 ns | | flow | routed |
| Hold slack, slow and fast, 5 % derate | at least 0 | 0.059 ns | | flow | routed |
| Routing violations | 0 | 0 | | flow | routed |
| Core settling error at the end of a half-period (core_settling) | at most 0.1 % | 0.0012 % to 0.073 % (worst at slow_hot) | all four | core (signoff/ccia.toml) | extracted core alone |
| Averager gain against 64·Cs/Ci, ±112 mV input (averager_gain) | within ±1.0 % | +0.053 % to +0.085 % | all four | averager_gain (signoff/averager.toml) | extracted averager alone |
| Averager offset, stretch (averager_offset) | at most 0.107 mT | 0.097 mT (sample sigma 0.036 mT), met | tt | averager_offset (signoff/averager.toml) | extracted averager alone |

The plate-current loop sets the plate current at code 0 to ten times the
current into the iref pin within -0.19 % to +0.07 % over the corners
(100.66 µA at slow_cold to 101.31 µA at fast_hot), so the sensitivity
spreads by +0.4 % to +1.5 % of 11.2 V/T over the corners. The averager
draws 29 µA to 30 µA (stability_avg), its OTA's branches at a quarter of
the reference, which sets the crossover of its differential loop at
3.7 MHz to 5.1 MHz, below the poles that its switches form at mid-rail.
Its loops keep 61.7° and 87.8° at least with 1.5 pF a side
(pm_avg_dm_light_load and pm_avg_cm_light_load, below).

The loop's own rows, printed by the same run, are given in the following
table. None of them is locked. The real plate is the kit's n-well
resistor with a sensitivity that falls by 400 ppm/K.

| Loop row | Limit | Figure | Corner | Bench | Netlist |
|---|---|---|---|---|---|
| Plate current over ten times the iref pin current, code 0 (plate_current_corner) | within ±0.3 % | -0.191 % to +0.023 % | all four | plate_loop | schematic |
| S_I·I_plate/I_pin, real plate, code 4, against 27 °C (plate_drift) | within ±0.6 % | -0.366 % to +0.182 % | slow_cold, slow_hot, fast_hot, and tt at -40 °C and 105 °C | plate_drift | schematic |
| Plate current peak to peak over a half-period, real plate, code 7 (plate_ripple) | at most 0.1 % | 0.019 % at most | all four | plate_drift | schematic |
| Plate current at the first cycle from the supply ramp, code 7 (plate_loop_settle_ramp) | within 0.05 % | 0.009 % at most | all four | plate_loop | schematic |
| Plate current one cycle after a step from code 0 to 7 (plate_loop_settle_step) | within 0.05 % | 0.0002 % at most | all four | plate_loop | schematic |
| Phase margin, regulated cascode (pm_plate_loop) | at least 55° | 85.0° to 86.0° | all four | stability_loop | schematic |
| Phase margin, PTAT reference, dVBE amplifier and integrator in four switch states (pm_ptat_*) | at least 55° | 63.2° at least (pump phase, fast_hot) | all four | stability_ptat | schematic |
| I_u against T/300.15 K (ptat_law) | within ±0.3 % | -0.167 % to +0.195 % | all four, tt at -40 °C and 105 °C | ptat_ref | schematic |
| Chain with the real plate at code 4 (function_real_plate) | 10.64 V/T to 11.76 V/T | 11.325 V/T | tt | chain_real | extracted core and averager |
| Source main device, V_DS less Vdsat, real plate, code 7 | at least 50 mV | 51.2 mV | slow_hot | plate_drift | schematic |
| Source cascode, V_DS less Vdsat, real plate, code 7 | at least 50 mV | 38.9 mV, missed, out of reach | slow_hot | plate_drift | schematic |
| Source reference device, V_DS less Vdsat, real plate, code 7 | at least 50 mV | 51.3 mV | slow_hot | plate_drift | schematic |
| The three source margins at the crossings at 1.62 V and 105 °C | at least 50 mV | 28.6 mV, 42.5 mV and 28.7 mV at fs_hot, missed, out of reach | five crossings | plate_drift (signoff/crossings.toml) | schematic |

The headroom rows cannot be met with this plate and supply. With the real
plate at code 7 at slow_hot the plate's top contact sits at 1.41 V, which
leaves 0.21 V for the main device and its cascode, and each needs a Vdsat
near 60 mV at 105 °C and 50 mV above it. The plan counted 1.30 V at that
contact from 2,022 Ω/□ at res high, and the kit's models give 2,160 Ω/□.
Three attempts balanced the two devices (Pudspin design attempts and runs,
section 10.2, and the records under doc/attempts/), and the kept sizes give
51.2 mV, 38.9 mV and 51.3 mV. At code 0 and with the specification's plate
the source has its margin at every corner.

`make drift` ran the whole channel with the real plate at code 4 at the
ends of the temperature range and at 27 °C (extracted core and averager,
the circuits of commit 7d4ef93): its sensitivity drifts by -0.07 % to
-0.45 %, with the channel's own gain drift included. `make loop-curves` gives the plate current of every code
and the drift plot of the datasheet.

The other project rows, printed by the same run, are given in the
following table. The crossing rows are those of signoff/crossings.toml,
and their figures at every crossing are given in Pudspin block crossings,
section 3.

| Own row | Limit | Figure | Corner | Bench | Netlist |
|---|---|---|---|---|---|
| Offset of the ±40 mT chain, nominal devices (chain_offset) | within ±0.3 mT | -0.017 mT to +0.049 mT | all four | chain | extracted core and averager |
| Plate current over 16 mismatch samples, sigma over mean, code 0 | at most 0.8 % | 0.54 % | tt | plate_current | schematic |
| Core closed-loop bandwidth (core_fc) | at least 87 kHz | 99.8 kHz and 130.4 kHz | slow_hot, slow_cold | stability_gain | schematic |
| Core closed-loop bandwidth, noise window (core_fc_noise) | at most 110 kHz | 99.8 kHz | slow_hot | stability_gain | schematic |
| INL from the model's block runs alone (inl_blocks) | at most 0.05 % FS | 0.0015 % FS at most | all four | model_inl | model |
| Phase margin, averager, differential loop, 1.5 pF a side (pm_avg_dm_light_load) | at least 55° | 61.7° to 73.5° | all four | stability_avg | extracted averager, schematic bias generator and drivers |
| Phase margin, averager, common-mode loop, 1.5 pF a side (pm_avg_cm_light_load) | at least 55° | 87.8° to 100.1° | all four | stability_avg | extracted averager, schematic bias generator and drivers |
| Crossing rows (stability, core A0 and f_c, start-up, plate headroom at code 0, bias-in drop, loop margin) | as in signoff/crossings.toml | all 12 met | ten crossings | block benches | schematic, the averager's stability on its extraction |

signoff/pending also holds the project's own core-coupling, the coupling
from each core output to its own virtual ground, which the extraction gives
as 2.38 fF against the 0.5 fF of the gain budget and which is out of reach
with the kit's extraction rules (Pudspin design attempts and runs, section
7). The offset stretch row, which gates nothing, stays missed, and its
third attempt was not made here.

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
| `make drift` | the chain with the real plate at code 4 at ss 1.62 V and ff 1.98 V at their corner's temperature and at 27 °C, and at tt at −40, 27 and 105 °C, with the drift of each against 27 °C |
| `make loop-curves` | the loop's plate current at every code at tt at −40, 27 and 105 °C, and doc/loop_drift.png, the drift of codes 0 and 4 with the real plate |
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
| xschem/ | leaf cells: bias_gen, ptat_ref, loop_bias, loop_source, loop_unit, loop_ota, tgate, tgate_bias, tgate_mid, tgate_small, tgate_sample, tgate_chop, tgate_sense, driver, inverter, ota_gain, ota_avg |
| spice/ | upper levels: spin_matrix, ccia, averager, plate_loop, loop_drive, pudspin |
| layout/ | the Magic scripts of the core and the averager, and their shared drawing procedures |
| rtl/ | sequencer and its co-simulation wrapper |
| flow/ | the OpenROAD flow script of the sequencer, its settings, constraints and report readers |
| model/ | the real-number model, its block-run decks and its one-cycle chain |
| bench/ | the Hall plate model, the ngspice benches, and the sequencer bench and reset test |
| tools/ | Tcl scripts (bench launcher, figure reader, noise estimate, numerics comparison, finger merge of the extraction, mismatch selection for the offset split, model bench and its figure and INL procedures, loop cuts of ptat_ref and of the extracted averager for their stability benches, loop margins from a double injection, drift and loop-curve tables, CPU split of a run) and tools/timed/ngspice, which logs each run's CPU time |
| tests/ | tcltest units, their cases, the sequencer phase log bench, planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review table, design errors, crossings, record of design attempts and runs, layout picture |

## 5 Measured cost

One ngspice run has one thread. The figures of this section were measured
on an AMD EPYC with 8 cores (nproc 8, one thread a core), with
/usr/bin/time around the whole run, and the split by bench with
tools/timed/ngspice first on PATH, which logs the CPU time of every ngspice
run (`tclsh tools/cpu_split.tcl LOG`). The first three runs of the
following table ran on one machine within three hours, each with other
simulations on one to three cores beside it for part of the run. The last
four ran on another machine of the same kind in two pairs, the runs of a
pair started 25 and 14 minutes apart and ran beside each other for most of
their time.

| Run | CPU time | Wall |
|---|---|---|
| `bash .ci/run`, clean clone of commit 07b14ad (plate_source), empty HOME | 9,821 s (9,751 s user, 70 s system) | 31.3 min |
| `bash .ci/run`, clean clone of commit 9318462 (plate-current loop), empty HOME | 16,032 s (15,940 s user, 92 s system) | 45.1 min |
| `signoff run --release` on the four configurations, the same clone | 20,548 s (20,445 s user, 103 s system) | 68.9 min |
| `bash .ci/run`, clean clone of commit 14993fd (the circuits of 9318462), empty HOME | 17,598 s (17,492 s user, 106 s system) | 62.5 min |
| `bash .ci/run`, clean clone of commit 7d4ef93 (averager OTA at a quarter of the reference, its stability on the extraction), empty HOME | 17,611 s (17,503 s user, 109 s system) | 60.3 min |
| `bash .ci/run` under `env -i`, clean clone of commit 14993fd, empty HOME | 18,465 s (18,361 s user, 104 s system) | 70.5 min |
| `bash .ci/run` under `env -i`, clean clone of commit a414cb6 (the circuits of 7d4ef93), empty HOME | 17,565 s (17,460 s user, 105 s system) | 67.6 min |

The averager's stability bench on its extraction costs about 3.1 s a run
against 1.6 s for the bench on the OTA alone, and it now also runs at
1.5 pF a side at the four corners, about 40 s more in all. The first pair
differs by +13 s (0.07 %) and the second by -900 s (4.9 %), so the change
is within what the machine's load moves a run.

The channel with the plate-current loop cost 63 % more CPU time than the
commit before it, against the aim that a change raise no run's cost, and
on a 2-core machine the run would come near or past CI's 120 minutes. This
is not met. The split of the ngspice runs of commit 9318462 by bench is
given in the following table (15,371 s of the 16,032 s; the rest is
Verilator, the flow, xschem and Magic).

| Bench | CPU time | Runs | Share |
|---|---|---|---|
| offset (16 mismatch samples) | 7,603 s | 16 | 49.5 % |
| chain (four corners) | 3,242 s | 4 | 21.1 % |
| model (block runs and one-cycle chain, four corners) | 2,223 s | 20 | 14.5 % |
| plate_loop | 506 s | 4 | 3.3 % |
| chain_real | 486 s | 1 | 3.2 % |
| averager_offset | 354 s | 16 | 2.3 % |
| plate_drift | 278 s | 14 | 1.8 % |
| averager_gain | 175 s | 4 | 1.1 % |
| every other bench and the four faults | 505 s | 134 | 3.3 % |

The model fault now reruns only the model's block runs and sweep (50 s in
all, where it reran a one-cycle chain at every corner before, some
1,500 s), and the loop fault costs 53 s. The channel runs themselves
became 40 % to 65 % dearer a run (an offset sample 475 s against about
337 s, a chain 810 s against about 495 s, by the run folders' times of
commit 07b14ad, which had no per-run log), while their time points grew by
1 % to 13 %. ptat_ref's 70 MOSFETs and nine bipolars are evaluated at
every iteration; Pudspin design attempts and runs, section 10.3, gives the
runs that split this cost.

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
- The averager's two top-plate transfer switches are LVT NMOS alone, not
  tgates, because the PMOS half carried most of the mismatch of the charge
  that reaches Ci at every transfer (Pudspin design attempts and runs,
  section 9.3). The virtual grounds at VDD/2 leave them 0.81 V of gate
  drive at slow_cold.
- The bridge capacitor that stores the core offset lies across Cf and
  empties onto vcm, and bridge2 holds its plates on vcm outside the settle
  phase (Pudspin design errors, entry 17).
- The PTAT integrator is sampled from t = 0 to 1 µs, not at t = 4 µs, 13 µs
  after its pump and on edges that every half-period already has (Pudspin
  design errors, entry 30). The flying capacitor's refill (fill) is a
  sequencer output of its own, the complement of pump, so that both have a
  driver and break before make.
- The loop's code bits reach plate_loop through two inverters each, not
  drivers: they change only at a cycle start and steer currents that flow
  at every code.
- Each code unit steers both of its currents, a copy of I_u and a 0.3 µA
  copy of the reference, into the reference branch or to a dump node, and
  the branch's base is one copy of the reference diode, so code 0 holds no
  unit current.
- The source's main device and cascode are single devices of 300 and 100
  fingers of the reference device's finger, not repeated instances (Pudspin
  design errors, entry 27).
- The stability bench of ptat_ref opens its two amplifier loops on a copy
  of the cell's netlist that `make netlists` writes (tools/open_loop.tcl),
  because the loops lie inside one flat leaf cell. The bench checks the
  copy's operating point against an instance of the cell.
- The combined models of the kit call the n-well resistor rnwell, and its
  sizes are given in microns, as the models' scale=1u needs (Pudspin design
  errors, entry 28).
- The source headroom rows with the real plate at code 7 are out of reach
  (section 1).
- The averager's stability bench opens the drawn averager's extraction at
  its OTA outputs (a copy made by `make averager-extraction` with
  tools/open_loop.tcl) and combines a voltage and a current injection
  there, in hold, sample, transfer and dump, with the bias generator, the
  drivers and the output load around it. The plan measured the OTA alone
  in hold and dump, which read the margin about 30° high at slow_cold (Pudspin
  design errors, entry 33).

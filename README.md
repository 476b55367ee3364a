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

## 1 Results

Every figure below comes from the schematic: every analog block as
transistors with estimated wire loads, the sequencer as its RTL. The core is
not drawn yet, so no figure comes from an extracted layout, and the model
rows have no model yet. Each figure names the bench that made it, run
by `make test` (the whole sign-off run, `signoff run signoff/pudspin.toml`)
on this design.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| Differential output at +40 mT (function_typical) | 0.4256 V to 0.4704 V | 0.4526 V | tt | chain |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.34 V/T | tt | chain |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.04 V/T | slow_cold | chain |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.18 V/T | slow_hot | chain |
| Sensitivity | 10.64 V/T to 11.76 V/T | 11.36 V/T | fast_hot | chain |
| Power | at most 2.0 mW | 0.871 mW | tt | chain |
| Residual offset, worst of 16 mismatch samples | at most 0.3 mT | 0.298 mT | tt | offset |
| Residual offset, stretch | at most 0.1 mT | 0.298 mT, missed (4 samples over) | tt | offset |
| Dynamic range of one averaged output (estimate) | at least 52 dB | 52.4 dB | slow_hot | noise |
| Phase margin, core, differential loop | at least 55° | 91.9° to 93.0° | all four | stability_gain |
| Phase margin, core, common-mode loop | at least 55° | 88.3° to 92.9° | all four | stability_gain |
| Phase margin, averager, differential loop (hold and dump) | at least 55° | 72.0° to 81.9° | all four | stability_avg |
| Phase margin, averager, common-mode loop, CMFB in hold | at least 55° | 86.5° to 87.6° | all four | stability_avg |
| INL over ±40 mT | at most 0.05 % FS | not built | | model |
| Model against transistors, sensitivity | at most 2 % | not built | | model |
| Sequencer bench, reset test, flow slack and routing | 0 failures, 0 unknowns, no negative slack, 0 violations | not built | | sequencer, reset_test, flow |

The chain also prints the figures of the design review. The largest
differential core output over both cycles (core_peak_diff_v) is 0.215 V at
tt and 0.338 V at fast_hot. The largest swing of one core output from
vcm_gain in the first cycle (core_swing_side_v) is 102 mV at tt and 180 mV
at fast_hot, above the ±70 mV of the architecture's headroom estimate. The
core output 2 µs after reset release (core_release_v) is under 0.2 mV at
every corner. The core DC gain a0_db is 91.2 dB at slow_hot, 91.6 dB at
fast_hot, 98.0 dB at tt and 101.9 dB at slow_cold. The noise estimate adds
the core output noise above half the chop frequency, aliased into each of 64
samples, and the kT/C of Cs from both phases. ngspice has no periodic noise
analysis, so this figure is an estimate.

## 2 Set-up

Two commands set up and check the project on a fresh machine:

```
make chain      # the whole channel on transistors at tt, 1.8 V, 27 °C, +40 mT
make test       # Tcl unit tests, then the whole sign-off run
```

The project needs the tools of this machine: ngspice 45 with XSPICE and its
vlnggen script, Verilator, Icarus Verilog, xschem, tclsh with tcllib, and the
sky130A kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command
of the machine. `make test` runs `signoff run signoff/pudspin.toml`, whose
last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every item that failed stands in signoff/pending, which `make test`
prints.

## 3 Commands

The Makefile carries these commands.

| Command | What it does |
|---|---|
| `make chain CORNER=ss VDD=1.62 TEMP=-40 BFIELD=0.04` | whole channel from a supply ramp, one cycle at +BFIELD and one at −BFIELD; CORNER is tt, ss or ff |
| `make noise CORNER=tt TEMP=105` | `.noise` of plate, spin matrix and core in one static phase, and the estimated noise of one averaged output |
| `make offset` | the fixed-seed mismatch bench, 16 samples at tt |
| `make spin-static` | bias-in switch drop and plate current at ss, 1.62 V, −40 °C |
| `make plate` | the plate model spun through eight states with ideal bias |
| `make sequencer-log` | Icarus run of the sequencer with a line for each phase event |
| `make netlists` | xschem netlists of the leaf cells into build/xschem |
| `make cosim` | the Verilator model of the sequencer for ngspice's d_cosim |
| `make unit` | the Tcl unit tests |
| `make signoff` | `signoff run signoff/pudspin.toml` |
| `make test` | netlists, co-simulation model, unit tests and sign-off, as CI runs them |

A wrong corner name or a field that is no number stops `make chain` with a
message before anything is simulated.

## 4 Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bias_gen, plate_source, tgate, tgate_bias, tgate_mid, tgate_small, driver, ota_gain, ota_avg |
| spice/ | upper levels: spin_matrix, ccia, averager, pudspin |
| rtl/ | sequencer and its co-simulation wrapper |
| bench/ | the Hall plate model and the ngspice benches |
| tools/ | Tcl scripts (bench launcher, figure reader, noise estimate) |
| tests/ | tcltest units, the sequencer phase log bench, planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design errors |

## 5 Measured cost

One ngspice run has one thread. The table compares the measured CPU time
with the budget of the architecture (section 4.8, CPU time).

| Run | Budget | Measured |
|---|---|---|
| chain, ramp, reset, settling and two cycles (2.2 ms), tt | 4 CPU-min | 16.3 CPU-min |
| chain, slow_cold | 4 CPU-min | 18.7 CPU-min |
| offset, one mismatch sample (1.2 ms) | 2.5 CPU-min | 9.0 CPU-min (143 for 16) |

A chain run takes about four times its budget, and an offset sample about
3.6 times its own. The whole `make test` took 40 minutes on 8 cores (220
CPU-minutes), of which 12 were the planted fault's chain run after the
benches; the specification aims at 30. The time step is set by the
logic: the sequencer's clock posts an event at every edge, two a
microsecond, and each event is a time point of the analog solution after
which ngspice grows its step again from a small value. The drivers' 2 ns
input edges and 10 ns turn-on delay add points at every switching event. The
digital clock, the ten-transistor driver, BSIM4 bypass and the Verilator
model brought the run from about 38 to about 16 CPU-minutes.

## 6 Deviations from the architecture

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


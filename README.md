# Pudspin

Pudspin is a spinning-current Hall channel for a power-management chip, in
SKY130 at 1.8 V. It senses the field of the lead-frame conductor that carries
a buck regulator's input current and delivers 11.2 V/T differential over
±40 mT, with a residual offset under 0.3 mT and no trim. An eight-contact Hall
plate is biased with 100 µA and spun through eight states by 32 transmission
gates. A capacitively coupled chopper amplifier (the core, gain 200)
amplifies the chopped Hall voltage, and a switched-capacitor averager
integrates the 64 samples of one spinning cycle with a gain of 4 and dumps at
976.6 Hz. A bias generator and a SystemVerilog sequencer complete the channel.
The architecture is that of Bakker and Huijsing, "A CMOS Spinning-Current Hall
Effect Sensor with Integrated Submicrovolt Offset Instrumentation Amplifier"
(1999), carried from 5 V to 1.8 V.

```
clk 500 kHz ──► sequencer (SV) ──► drivers ─────┬──────────────┬────────────────────┐
                                                │ en[31:0]     │ chop, reset        │ s1e s1 s2 achop dump
iref 10 µA ──► bias_gen ──► plate_source ──► spin_matrix ──► ccia (core) ──────► averager ──► outp, outn
                                   100 µA        │ c0..c7      Cin:Cf 200:1        Cs:Ci 1:16    valid
                                           hall_plate (bench model)
```

## 1 Results

RESULTS_TABLE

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

COST_SECTION

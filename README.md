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

The figures below were printed by one run of `bash .ci/run` on a clean
clone of this design, which runs `signoff run` on signoff/pudspin.toml,
signoff/ccia.toml and signoff/crossings.toml. "Extracted" means the chain,
offset or noise bench with the extracted core and every other block as a
schematic. The model rows have no model yet.

@@RESULTS@@

The chain also prints the figures of the design review. @@CHAINEXTRA@@

## 2 Offset budget

The residual offset was split into its contributors, each from a run. The
table gives the worst and the spread over the 16 samples of the offset bench
at tt where the run has samples.

@@OFFSET@@

The averager holds nearly all of the offset, so it is the lever. Its
contributors are the charge of the switches on the top plates of Cs (s1e to
vcm_avg when sampling, s2 to the virtual grounds at each transfer), the
charge of the OTA chopper at each toggle, and the charge of the dump
switches. Their split is not measured yet. The attempts toward the 0.1 mT
stretch row are listed below.

@@OFFSETATTEMPTS@@

## 3 Noise

ngspice has no periodic noise analysis, so the dynamic range is an
estimate. The noise bench runs `.noise` of plate, spin matrix and core in
one static phase. Each sample takes the white noise of every contributor
from 10 Hz upward and the flicker noise above half the chop frequency
(chopping cancels it below), referred to the field by the settled gain at
2 kHz. The kT/C of Cs from both phases is added, and 64 samples are
averaged. The noise bench prints a table of contributors, of which the
blocks are given here (slow_hot, extracted core).

@@NOISE@@

The plate alone with the kT/C of Cs sets a ceiling near 55.7 dB. The
attempts toward 55 dB are listed below.

@@NOISEATTEMPTS@@

## 4 Mismatch and numerics

@@MISMATCH@@

## 5 Layout

The core is drawn by one Magic Tcl script (`make core-layout`). Cin, Cf and
the two bridge capacitors are one MIM array of 20 by 21 equal units with a
dummy ring, the two sides of Cin in rows whose offsets from the centre row
have equal sums, and the two Cf units side by side in the centre row. The
input pair is a cross-quad of two halves a device with a dummy at each end
of both rows. DRC (KLayout's deck and Magic's full rules) and LVS (Netgen)
are clean, the area is 83,418 µm² (204 µm by 408 µm), and Magic extracts
it in 8 s. The extracted coupling from each output to its own virtual ground
is 2.38 fF, against 0.5 fF: 0.11 fF is wiring, and 2.27 fF is the plate term
that Magic's extraction gives every MIM unit, Cin units included (2.68 fF a
unit), so the gain moves by about +0.55 %. This item stays open.

![Core layout](doc/ccia_layout.png)

## 6 Set-up

Two commands set up and check the project on a fresh machine:

```
make chain      # the whole channel on transistors at tt, 1.8 V, 27 °C, +40 mT
make test       # Tcl unit tests, then the whole sign-off run
```

The project needs the tools of this machine: ngspice 45 with XSPICE and its
vlnggen script, Verilator, Icarus Verilog, xschem, Magic, Netgen, KLayout,
tclsh with tcllib, and the sky130A kit under `$PDK_ROOT`. It also needs
`signoff`, the sign-off command of the machine. `make test` runs
`signoff run` on each configuration under signoff/, and the last line of
each is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every item that failed stands in signoff/pending, which `make test`
prints.

## 7 Commands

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
| `make mismatch` | the chain over 16 mismatch samples at tt and at fast_hot |
| `make spin-static` | bias-in switch drop and plate current at ss, 1.62 V, −40 °C |
| `make plate` | the plate model spun through eight states with ideal bias |
| `make sequencer-log` | Icarus runs of the sequencer, rst_n released half a clock from an edge and on a rising edge |
| `make core-picture` | doc/ccia_layout.png from the GDS, through KLayout |
| `make netlists` | xschem netlists of the leaf cells into build/xschem |
| `make cosim` | the Verilator model of the sequencer for ngspice's d_cosim |
| `make unit` | the Tcl unit tests |
| `make signoff` | `signoff run` on each configuration |
| `make test` | netlists, co-simulation model, layout, unit tests and sign-off, as CI runs them |

A wrong corner name or a field that is no number stops `make chain` with a
message before anything is simulated.

## 8 Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bias_gen, plate_source, tgate, tgate_bias, tgate_mid, tgate_small, tgate_sample, tgate_sense, driver, inverter, ota_gain, ota_avg |
| spice/ | upper levels: spin_matrix, ccia, averager, pudspin |
| layout/ | the Magic script of the core |
| rtl/ | sequencer and its co-simulation wrapper |
| bench/ | the Hall plate model and the ngspice benches |
| tools/ | Tcl scripts (bench launcher, figure reader, noise estimate, numerics comparison) |
| tests/ | tcltest units, their cases, the sequencer phase log bench, planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, design errors, crossings, layout picture |

## 9 Measured cost

One ngspice run has one thread. @@COST@@

## 10 Deviations from the architecture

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
  has no Tcl interface.

=====================================
Pudspin spinning-current Hall channel
=====================================

1 Description
=============

Pudspin senses the field of a lead-frame conductor with an eight-contact
Hall plate and delivers 11.2 V/T differential over ±40 mT, with a residual
offset under 0.3 mT and no trim, in SKY130 at 1.8 V. The plate is biased
with 100 µA from a plate-current loop, a regulated cascoded PMOS source
that copies the reference ten times and can add a programmable PTAT part
to cancel a real plate's sensitivity drift. The plate is spun through eight states of
four 31.25 kHz chop periods by 32 transmission gates. A capacitively
coupled chopper amplifier (the core, gain 200) amplifies the chopped Hall
voltage and demodulates it at its output. A switched-capacitor averager
samples the settled core output at the end of every 16 µs half-period,
integrates the 64 samples of one spinning cycle with a gain of 4, holds the
result while valid is high and is then dumped, at 976.6 Hz. A bias
generator works from a 10 µA reference, and a SystemVerilog sequencer makes
every phase from a 500 kHz clock.

The block diagram shows the signal path and the control lines.

.. code-block:: text

   clk 500 kHz ──► sequencer (SV) ──► drivers ─────┬──────────────┬────────────────────┐
   tc[2:0] ──────────► │ tc_q, pump, fill, hold,   │ en[31:0]     │ chop reset bridge  │ s1e s1 s2 achop dump
                       ▼ preset                     ▼              ▼                    ▼
   iref 10 µA ──► bias_gen ──► plate_loop ──► spin_matrix ──► ccia (core) ──────► averager ──► outp, outn
                    ptat_ref ──► │ I_u  100 µA    │ c0..c7      Cin:Cf 200:1        Cs:Ci 4:65    valid
                                              Hall plate (bench model)


2 Pins
======

The channel is the analog top level with its sequencer. The pins are listed
in the following table.

==============  =========  ===================================================
Pin             Direction  Description
==============  =========  ===================================================
vdd, vss        supply     1.62 V to 1.98 V
iref            input      10 µA reference current into the bias generator
clk             input      500 kHz clock of the sequencer
rst_n           input      asynchronous reset, active low, released through
                           two flops
tc0 to tc2      input      code of the plate-current loop's PTAT part,
                           static, latched at the start of a cycle
c0 to c7        analog     the eight contacts of the Hall plate
outp, outn      output     differential output, 11.2 V/T, valid while valid
                           is high
valid           output     high while the output holds the last cycle's
                           average
==============  =========  ===================================================

3 Operating conditions
======================

Every figure of this datasheet was taken within the conditions of the
following table.

=========================  ===================================================
Condition                  Value
=========================  ===================================================
Supply                     1.62 V to 1.98 V
Temperature                -40 °C to 105 °C
Clock                      500 kHz, 5 ns edges
Reference                  10 µA with 10 MΩ in parallel
Hall plate                 8 kΩ between opposite contacts, 140 V/(A·T),
                           5 mT raw offset, 0.2 pF a contact, code 0
Real plate (section 5)     n-well ring of 4 kΩ a side at typical,
                           140 V/(A·T) · (1 − 400 ppm/K · (T − 27 °C))
Output load                2 pF a side (the averager's loops keep their
                           margin from 1.5 pF to 20 pF a side)
=========================  ===================================================

The process corners are those of the sign-off configuration.

===========  =======  ======  ===========  ==================
Corner       Process  Supply  Temperature  Resistors, MIM
===========  =======  ======  ===========  ==================
tt           tt       1.80 V  27 °C        typical
slow_cold    ss       1.62 V  -40 °C       high
slow_hot     ss       1.62 V  105 °C       high
fast_hot     ff       1.98 V  105 °C       low
===========  =======  ======  ===========  ==================

4 Electrical characteristics
============================

The following table gives the channel's characteristics over the four
corners of section 3, with the specification's plate at loop code 0. Every
figure was printed by one run of the project's continuous integration on a
clean clone of commit 7d4ef93, which runs the sign-off of every
configuration and has the circuits of this design. The
source column says whether a figure comes from the real-number model, from
the schematics, or from the extracted core and averager (with their
parallel fingers merged) with every other block as a schematic. The core
settling figure comes from the extracted core alone and the averager's
figures from the extracted averager alone.

.. list-table::
   :header-rows: 1
   :widths: 34 18 20 14 14

   * - Parameter
     - Conditions
     - Figure
     - Limit
     - Source (bench)
   * - Sensitivity
     - all four corners
     - 11.245 V/T to 11.364 V/T (11.327 V/T at tt)
     - 10.64 V/T to 11.76 V/T
     - extracted (chain)
   * - Differential output at +40 mT
     - tt
     - 0.4534 V
     - 0.4256 V to 0.4704 V
     - extracted (chain)
   * - Residual offset, untrimmed
     - tt, worst of 16 mismatch samples
     - 0.119 mT (sample sigma 0.058 mT)
     - at most 0.3 mT
     - extracted (offset)
   * - Offset with nominal devices
     - all four corners, ±40 mT
     - -0.017 mT to +0.049 mT
     -
     - extracted (chain)
   * - Dynamic range of one averaged output (estimate)
     - slow_hot
     - 53.25 dB
     - at least 52 dB
     - extracted (noise)
   * - Supply power
     - tt
     - 0.854 mW
     - at most 2.0 mW
     - extracted (chain)
   * - INL over ±40 mT, in % of the 40 mT output
     - all four corners
     - 0.0015 % at most (slow_hot)
     - at most 0.05 %
     - model (model)
   * - Model against transistors, sensitivity
     - all four corners
     - 0.52 % at most
     - at most 2 %
     - model and extracted (model)
   * - Phase margin, core, differential and common-mode loops
     - all four corners
     - 92.0° and 72.7° at least
     - at least 55°
     - schematic (stability_gain)
   * - Phase margin, averager, differential and common-mode loops
     - all four corners, hold, sample, transfer and dump, 2 pF a side
     - 66.3° and 88.4° at least
     - at least 55°
     - extracted (stability_avg)
   * - Phase margin, averager, differential and common-mode loops
     - as above, 1.5 pF a side
     - 61.7° and 87.8° at least
     - at least 55°
     - extracted (stability_avg)
   * - Core settling error at the end of a half-period
     - all four corners, 40 mT
     - 0.073 % at most (slow_hot)
     - at most 0.1 %
     - extracted (core)
   * - Core closed-loop bandwidth
     - slow_hot, slow_cold
     - 99.8 kHz, 130.4 kHz
     - 87 kHz to 110 kHz at slow_hot
     - schematic (stability_gain)
   * - Plate current spread over 16 mismatch samples
     - tt, code 0
     - 0.54 % sigma
     - at most 0.8 %
     - schematic (plate_current)
   * - Plate current over ten times the iref pin current
     - all four corners, code 0
     - -0.19 % to +0.02 %
     - within ±0.3 %
     - schematic (plate_loop)
   * - Drift of S_I·I_plate/I_pin, real plate, code 4
     - all corners against 27 °C, tt at -40 °C and 105 °C
     - -0.37 % to +0.18 %
     - within ±0.6 %
     - schematic (plate_drift)
   * - Plate current ripple over a half-period, real plate, code 7
     - all four corners
     - 0.019 % at most
     - at most 0.1 %
     - schematic (plate_drift)
   * - Plate current settling, code 7 from the ramp and after a step from
       code 0
     - all four corners
     - 0.009 % and 0.0002 % at most
     - within 0.05 %
     - schematic (plate_loop)
   * - Phase margin, plate-current loop (regulated cascode, PTAT reference)
     - all four corners
     - 85.0° and 63.2° at least
     - at least 55°
     - schematic (stability_loop, stability_ptat)
   * - Source headroom, real plate, code 7, main, cascode and reference
       device
     - slow_hot
     - 51.2 mV, 38.9 mV, 51.3 mV
     - at least 50 mV (missed, out of reach)
     - schematic (plate_drift)
   * - Sensitivity with the real plate at code 4
     - tt
     - 11.325 V/T
     - 10.64 V/T to 11.76 V/T
     - extracted (chain_real)
   * - Averager gain against 64·Cs/Ci, ±112 mV input
     - all four corners
     - +0.053 % to +0.085 %
     - within ±1.0 %
     - extracted (averager_gain)
   * - Averager offset, referred to the field
     - tt, worst of 16 mismatch samples
     - 0.097 mT (sample sigma 0.036 mT)
     - at most 0.107 mT (stretch)
     - extracted (averager_offset)

The averager's loops are measured on its extraction as they run in the
channel, with bias_gen, the drivers and the output load around it, opened
at the OTA outputs by a voltage and a current injection, in each of the
four switch states. The differential loop is weakest in hold, where Ci lies
in feedback through the hold switches, and its crossover is 3.7 MHz to
5.1 MHz. The output load sets part of its compensation. One run of the
bench at each of the four corners (``signoff sim`` with cload at 1 pF,
1.5 pF, 10 pF and 20 pF, commit 7d4ef93's circuits) read 55.2° at 1 pF
and 82.8° at 20 pF a side at slow_cold, the worst corner. The averager's
gain and settling are characterised at 2 pF a side only.

The sequencer's checks are given in the following table.

=========================================  ===============  ===========  ===============
Check                                      Figure           Limit        Source
=========================================  ===============  ===========  ===============
Failed checks of the timing table          0 of 314,782     0            RTL, Verilator
Unknown outputs after reset                0                0            RTL, Icarus
Setup slack, slow and fast, 5 % derate     2.056 ns         at least 0   routed, OpenSTA
Hold slack, slow and fast, 5 % derate      0.059 ns         at least 0   routed, OpenSTA
Routing violations                         0                0            routed
=========================================  ===============  ===========  ===============

The plots of this section were drawn by doc/plots.tcl (`make plots
PLOT_CORNER=tt`) from the clean-clone run of commit 7d4ef93. The model's
transfer curve at tt and its deviation from the line through the end
points are shown below.

.. image:: transfer.png
   :width: 420px

.. image:: inl.png
   :width: 420px

The input-referred noise density of one static phase at slow_hot, from
.noise of plate, spin matrix and core, is shown below. The flicker noise
below half the chop frequency is removed by chopping, and the estimate
integrates the rest over the core's bandwidth.

.. image:: noise.png
   :width: 420px

The core output over a change of spin state (state 2 to 3, +40 mT, tt) is
shown below. It alternates with the input chop around a small offset and
settles within each half-period.

.. image:: state_change.png
   :width: 420px

5 Plate-current loop
====================

The plate current is ten copies of the current into the iref pin, made by
a regulated cascoded PMOS source. Its reference device sits at the main
device's small drain-source voltage through its own cascode, and an
NMOS-input OTA holds the main device's drain on the reference device's
drain. The reference branch carries the bias generator's copy of the
reference and, for each of the c units of the code tc[2:0], gains a copy
of the PTAT current I_u and loses a 0.3 µA copy of the reference:

   I_plate = 10 · I_pin · (1 + 0.03 · c · (κ · T / 300.15 K − 1))

where κ is the MIM corner (0.883 at cap low, 1.121 at cap high). Every unit
steers its two currents either into the branch or to a dump node, so no
bias point moves with the code. Code 0 is the specification's channel, and
every row of section 4 is held at code 0. A code step of one unit adds
100 ppm/K to the plate current, so code 4 cancels a plate whose
current-related sensitivity falls by 400 ppm/K.

I_u comes from ptat_ref. A PNP pair of 1:8 emitter area (nine units of
sky130_fd_pr__pnp_05v5_W3p40L3p40 in common centroid) gives ΔV_BE, which a
ratio of like resistors scales to V_PTAT = 7 · ΔV_BE (0.38 V at 27 °C). A
2.1 pF MIM capacitor moves C_fly · V_PTAT into a charge-balance integrator
once a half-period (pump, t = 2 µs to 3 µs), and the integrator's output is
sampled from t = 0 to 1 µs onto a held gate, which carries I_u. While the
sequencer is in reset the integrator and the held gate are preset to their
27 °C value. The loop's edges are edges that every half-period already
has.

The loop's control lines are given in the following table. Each comes from
the sequencer through its own driver.

===========  ==========================================================
Line         Function
===========  ==========================================================
tc_q[2:0]    code, latched from tc at the first clock of a cycle and
             following tc in reset; valid stays low for the window after
             a cycle that started with a new code
pump, fill   transfer (t = 2 µs to 3 µs) and refill of the flying
             capacitor, complementary with break before make
hold         sample of the integrator, t = 0 to 1 µs
preset       integrator and held gate at their 27 °C value, in reset
===========  ==========================================================

The plate current at every code with the real plate at tt is given in the
following table (schematic, ``make loop-curves`` on commit 260c201). The
slope is the change between -40 °C and 105 °C over the value at 27 °C.

====  ==========  ==========  ==========  ===========
Code  -40 °C      27 °C       105 °C      Slope
====  ==========  ==========  ==========  ===========
0     100.99 µA   101.02 µA   101.06 µA   4.8 ppm/K
1     100.30 µA   101.00 µA   101.83 µA   104.5 ppm/K
2     99.62 µA    100.98 µA   102.59 µA   203.0 ppm/K
3     98.93 µA    100.96 µA   103.35 µA   301.7 ppm/K
4     98.25 µA    100.94 µA   104.11 µA   400.4 ppm/K
5     97.57 µA    100.92 µA   104.87 µA   499.2 ppm/K
6     96.88 µA    100.90 µA   105.63 µA   598.0 ppm/K
7     96.20 µA    100.88 µA   106.39 µA   696.8 ppm/K
====  ==========  ==========  ==========  ===========

The drift of S_I·I_plate/I_pin of the real plate against 27 °C at tt is
shown below for code 0 and code 4, from the plate_drift bench (schematic,
the same run). Code 4 holds it within 0.11 % from -40 °C to 105 °C, where
code 0 leaves the plate's own -3.1 % to +2.7 %.

.. image:: loop_drift.png
   :width: 420px

The whole channel with the real plate at code 4 was run at the ends of the
temperature range and at 27 °C at the same process and supply (``make
drift``, one cycle at +40 mT, extracted core and averager, the circuits
of commit 7d4ef93). Its sensitivity drift is given in the following table, and the
channel's own gain drift is part of it.

=================  ===========  ===========  =============  ========
Process, supply    Temperature  Sensitivity  At 27 °C       Drift
=================  ===========  ===========  =============  ========
ss, 1.62 V         -40 °C       11.405 V/T   11.445 V/T     -0.35 %
ss, 1.62 V         105 °C       11.437 V/T   11.445 V/T     -0.07 %
ff, 1.98 V         105 °C       11.158 V/T   11.208 V/T     -0.45 %
tt, 1.8 V          -40 °C       11.303 V/T   11.325 V/T     -0.19 %
tt, 1.8 V          105 °C       11.293 V/T   11.325 V/T     -0.28 %
=================  ===========  ===========  =============  ========

The loop is not drawn. Its largest devices are the source's main device
(6000 µm by 4 µm), its reference device (600 µm by 4 µm) and cascode
(2000 µm by 0.5 µm), and the integrator's MIM capacitors (C_fly 2.1 pF,
C_int 3.6 pF), about 34,000 µm² of gate and MIM area in all from the
schematic's sizes. ptat_ref draws 19.7 µA at -40 °C and 23.2 µA at 105 °C at tt (ptat_ref bench), and the channel's power at tt rose by 0.040 mW with the loop.

6 Output timing
===============

The output is read once a spinning cycle. The following table gives the
timing, with t counted from the sampling edge that starts a cycle's first
half-period.

==================================  =========================================
Event                               Time
==================================  =========================================
Output rate                         976.6 Hz (one cycle of 1.024 ms)
valid rises                         t = 5 µs
valid falls, dump closes            t = 14 µs
dump opens                          t = 16 µs
First valid after rst_n rises       two clock edges of synchronisation, four
                                    half-periods of settling (64 µs), one
                                    whole cycle, then t = 5 µs
==================================  =========================================

valid rises only after a whole cycle that started after rst_n was
released, so the first output is never a partial sum.

7 Layout
========

The core (ccia) and the averager are drawn, each by one Magic Tcl script,
and DRC (KLayout's deck and Magic's full rules) and LVS (Netgen) are clean
for both. Every channel figure of section 4 comes from their extractions.

In the core, Cin, Cf and the two bridge capacitors are one common-centroid
MIM array of 20 by 21 equal units with a dummy ring, and the input pair is
a cross-quad with dummies.

In the averager, Cs and Ci of both sides are one MIM array of 13 by 11
equal units with a dummy ring. Each side's 65 Ci units fill five rows whose
distances above and below the centre row have equal sums, and each side's
four Cs units are two pairs in the centre row placed symmetrically about
the middle column, so Cs and Ci of a side share one centroid. The OTA's
input pair is a cross-quad with dummies. The OTA's two cascode bias resistors are
each four 50 µm strips in series, in a row of their own. The risers of the OTA inputs, the
OTA outputs and the channel outputs run between grounded shields, and no
control line couples more than 0.23 fF to a virtual ground, an OTA input,
a Cs plate or an output.

The following table gives the size of each drawn block.

=================  ================================  ==========================================================
Item               Core (ccia)                       Averager
=================  ================================  ==========================================================
Area               88,549 µm² (214 µm by 413 µm)     48,455 µm² (138 µm by 350 µm)
MIM units          506, of which 102 are dummies     203 in the array, 57 of them dummies, and 8 for the CMFB
Transistors        348 fingers, 67 merged            146 fingers, 73 merged
Extraction         Magic, capacitance only, 8 s      Magic, capacitance only, 2 s
=================  ================================  ==========================================================

.. image:: ccia_layout.png
   :width: 260px

.. image:: averager_layout.png
   :width: 200px

8 Not verified
==============

The following items were not run in full, not met, or rest on an estimate.
The coupling of the core's MIM array also stands in the project's list of
open items.

- The noise figure is an estimate. ngspice has no periodic noise analysis
  and its devices are silent in a transient run, so the noise of one
  averaged output is built from a .noise run in one static phase.
- The core and the averager are drawn. The bias generator, plate source,
  spin matrix and drivers are simulated as schematics with the junction
  areas of the kit's symbols, and the wiring between the blocks is an
  estimate.
- The whole channel over mismatch (chain, extracted core, `make
  mismatch`, 16 samples a corner) was run at tt (11.182 V/T to 11.336 V/T,
  sigma 0.46 %) and slow_hot (11.101 V/T to 11.241 V/T, sigma 0.41 %)
  before the averager OTA's branches were cut to a quarter of the
  reference, and at fast_hot (11.341 V/T to 11.483 V/T) on a design before
  the averager chopper's input switches were balanced, whose sensitivity
  read 0.25 % higher there. It was not repeated with the present
  averager, which moved the sensitivity at the four corners by less than
  0.1 %. The residual offset over 16
  samples, the locked row, is from the offset bench of this design.
- The offset stretch row (0.1 mT) is missed, at 0.119 mT. Runs with the
  averager's earlier bias found its spread to be mostly the averager's own
  mismatch, twice as wide in the channel as on the averager's own bench,
  and the cause of that difference was not found. Those runs were not
  repeated with the present bias.
- The extracted coupling from each core output to its own virtual ground is
  2.38 fF against the 0.5 fF of the gain budget, and stays open as out of
  reach with the kit's extraction rules. Most of it is a term between the
  plates that those rules give every MIM unit, because they order the MIM
  plane after the metals, so the top plate does not shield metal4 from
  metal3. With the plane ordered between the metals one unit carries
  0.57 fF in place of 2.61 fF.
- The core settling row is judged on the extracted core alone. The plate
  source, the bias generator and the drivers around it are bench sources
  with their output impedance, and the spin matrix is reduced to the
  switches of state 0.
- The output steps by up to 0.080 mV at each averager chopper toggle with
  nominal devices (tight runs, Pudspin design attempts and runs, section
  6.1). The steps come from the channel charge of the chopper's
  input switches, whose balanced size cut them to a quarter. They follow
  the output and add a little gain, which the sensitivity figures include
  and the model lacks. With mismatch the averager OTA's offset also steps
  the output at each toggle, and these steps cancel, because the dump and
  the output window share one chopper state.
- The model carries no residual offset, and its transistor comparison is
  one cycle at +40 mT.
- The sequencer is checked as RTL. Its routed netlist was timed but not
  simulated, and the flow's parasitics come from one nominal extraction
  rule for both Liberty corners.
- The specification's plate is a bench model with no temperature drift of
  its sensitivity. The real plate of section 5 takes the kit's n-well
  resistor for its ring and a sensitivity drift of -400 ppm/K, and its
  process spread of sensitivity (about ±19 % with the n-well sheet
  resistance) is a gain trim at test that is not modelled.
- The plate-current loop is not drawn. Its headroom rows, V_DS less Vdsat
  of the source's main device, cascode and reference device with the real
  plate at code 7, stay open as out of reach at slow_hot and at the
  crossings at 1.62 V, 105 °C and res high (section 5).
- The loop's mismatch is run at code 0 only (the plate current spread over
  16 samples). The PTAT part's own spread over mismatch at other codes was
  not run.

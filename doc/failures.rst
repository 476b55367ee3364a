=====================
Pudspin design errors
=====================

Each entry gives a design error found in simulation, its cause and its fix.

1. Bias-in switch drop at the slow, cold corner
===============================================

The first bias-in switch (low-threshold PMOS of 32 um by 0.35 um) dropped
109 mV at 100 uA with its contact at 0.85 V (ss, 1.62 V, -40 C), against the
50 mV that leaves the plate source its headroom. The gate overdrive there is
only about 0.3 V. The PMOS was doubled to 64 um, which gives 51 mV at
slow_cold and 15 mV at fast_hot (spin_static bench).

2. Plate source cascode out of saturation
=========================================

With a PMOS unit of W/L = 10 the cascode gate of the plate source sat at
0.19 V at slow_cold, because the one-fifth diode that makes it needed 1.4 V
of gate drive. The cascode then had only 40 mV of margin at the 0.90 V plate
top. The unit was made W/L = 40 (20 um by 0.5 um), which brings the cascode
gate to 0.36 V at slow_cold and the margin to about 0.2 V.

3. Plate current ratio set by finger width
==========================================

The plate source first had fingers half as wide as its reference unit, which
made the 1:10 mirror read 102.6 uA at typical. It now uses ten fingers of the
unit's own 20 um width. The NMOS mirrors of the reference were lengthened to
8 um, because their different drain voltages had added 1 % to 4 %. The plate
current now lies between 97.5 uA and 99.9 uA over the four corners.

4. Core reset pulled vcm_gain to the rail
=========================================

The first reset tied both virtual grounds and both core outputs to vcm_gain.
The continuous-time CMFB of ota_gain then compared its outputs with its own
reference and had no error to act on, so the output stage, the stronger
source, pulled vcm_gain from 0.5 V to 1.6 V and the OTA stayed there after
release. Reset now ties the virtual grounds to vcm_gain and shorts the two
outputs to each other. The CMFB sees the real output common mode, and no
differential loop is closed.

5. Unity feedback latches ota_gain high
=======================================

A reset that only shorted each Cf (unity feedback, to store the OTA offset)
brought the inputs and outputs to VDD during the supply ramp. With its inputs
high the PMOS pair is off, the folding sinks need 70 uA that the CMFB-driven
loads cannot give, and the outputs stay high. The virtual grounds are
therefore held at vcm_gain throughout reset, which keeps the pair on.

6. Channel output of the wrong sign
===================================

The averager first sampled inp on the capacitor of its n side, on the
reasoning that the integrator inverts. The OTA chopper already maps each
virtual ground to the output that falls when it rises, so the integrator as
wired does not invert the differential input, and the chain read −0.456 V at
+40 mT. Each input is now sampled on the capacitor of its own side.

7. Averager transfer switch closed in the noise bench
=====================================================

The static phase of the first noise bench had s2 closed together with s1.
The two sampling switches and the transfer switch then shorted the core
outputs through about 1.7 kOhm, the core gain fell to 77 and the estimate
read 10 dB too low. The static phase is now s1 and s1e closed, s2 open.

8. CPU time of the chain
========================

The first chain took 3.6 CPU-minutes for its first 200 us. Three causes were
found: every edge of the analog 500 kHz clock was a breakpoint that reset
the time step, the drivers had 18 transistors each, and the Icarus shim of
d_cosim stops with a time reversal when ngspice rejects a step. The clock is
now a digital source (it reaches only the sequencer's logic model), the
driver has 10 transistors, and the sequencer runs as a Verilator model,
which has no time of its own. BSIM4 bypass was also turned on at first and
credited with part of the saving. It saved no CPU time that a later run
could show and broke the chain's figures (entry 11), so it is off.

9. Core output after reset at 231 times the OTA offset
======================================================

Reset holds the virtual grounds at vcm_gain, so after release the core OTA
must put its own offset between its inputs through Cf, which moves its
output by 1/beta = 231 times that offset. Only the pseudo-resistors return
it, far more slowly than a cycle. In the first mismatch run the core output
in the output window reached -1.0 V and the residual offset 0.56 mT. Four
half-periods of settling now follow reset, in which a bridge capacitor equal
to Cf carries each core output back to its own virtual ground once a
half-period. The same samples then read at most 24 mV at the core output.

10. Residual offset from the averager's top-plate switches
==========================================================

With the settling in place the first six mismatch samples still read up to
0.41 mT. The switches on the top plates of Cs (s1e to vcm_avg and s2 to the
virtual grounds) were low-threshold gates of 2 um and 4 um. The mismatch of
the charge they inject reaches Ci at every transfer, 64 times a cycle, and
neither chopper reverses it. They are now the smallest low-threshold devices
(tgate_sample), which is ample for 212 fF in 1 us. The 16 samples then read
at most 0.298 mT against the 0.3 mT of the specification, so the margin is
small. The stretch figure of 0.1 mT is missed by 4 of the 16 samples.

11. BSIM4 bypass moved every transient figure
=============================================

The channel rig set ``.option bypass=1``. BSIM4 bypass skips the evaluation
of a device whose terminal voltages barely moved, which breaks charge
conservation on nodes with no DC path, such as the virtual grounds of the
core, held only by the pseudo-resistors. With it the core's baseline climbed
by 0.08 V over the chain at tt and 0.20 V at fast_hot, and the +-40 mT chain
read -0.10 mT and -0.25 mT of offset with nominal devices and 11.343 V/T at
tt. Bypass is now off in every bench. Without it the same chain at tt reads
11.226 V/T and 0.005 mT (13.6 CPU-minutes). The chain now prints its own
offset (offset_mt) and the drift of the core baseline over the second cycle
(core_baseline_drift_mv), and ``make numerics`` repeats the chain at
reltol=1e-4 to show that the tolerances do not set the figures.

12. Noise estimate dropped the plate noise below 15.6 kHz
=========================================================

The first dynamic-range estimate integrated the core output noise from
15.625 kHz upward, on the reasoning that chopping removes what lies below.
That holds for the flicker noise of the core, but the white noise of the
plate and the switches is sampled from DC upward, and 0.5 dB of it was
dropped. The same estimate referred the noise to the field by the gain at
31.25 kHz (2.64 V/T at slow_hot), where the core has not settled, instead
of the settled gain (2.79 V/T), which made it 0.5 dB high. The two errors
nearly cancelled at the bandwidth of the time. The estimate now takes the
white part of every contributor from 10 Hz and the flicker part from
15.625 kHz, and refers both by the flat-band gain. It reads 52.5 dB at
slow_hot, with 40 % of the sample variance from ota_gain, half of that
flicker noise above 15.6 kHz.

13. Plate current set by threshold mismatch
===========================================

Over 16 mismatch samples the sensitivity spread by 2.9 % sigma, and 2 of 16
fell outside the +-5 % row at tt. The bottom PMOS of plate_source and its
reference in bias_gen ran in weak inversion at a gm/I near 20 /V, and their
drain voltage came from a density ratio that left them in triode (-12 mV
of margin at tt, -14 mV at slow_cold), so threshold mismatch set the plate
current. The mirror is now made of standard-threshold PMOS 6 um long at a
gm/I near 9 /V, a resistor in the cascode bias sets 0.4 V of drain headroom,
and the NMOS reference mirrors are 32 um by 16 um. The plate current spreads
by 0.38 % sigma at tt and 0.33 % at fast_hot (plate_current, 16 samples).

14. Core input pair out of saturation at fs, hot, low supply
============================================================

At fs, 1.62 V, 105 C the core's A0 fell to 74.7 dB and its crossover to
30.7 kHz, and the chain read 9.39 V/T. The input pair had a V_SG of 0.10 V
and a V_SD of 0.13 V against a Vdsat of 0.10 V, because the tail sat low
(low-threshold PMOS, hot) while the fold node sat high (a cascode bias
referred to a resistor that is high at this corner). At ff with high
resistance and capacitance the NMOS cascodes had the same trouble. The pair's
bulk is now on vdd, which raises V_SG by about 0.15 V, and the fold node is
set a Vdsat above the sinks by a replica of the sink source voltage. A0 is
94.5 dB at fs_hot and 92.3 dB at ff_rc_high_hot (signoff/crossings.toml).

15. Core output common mode under mismatch
==========================================

The continuous-time CMFB steered only the PMOS loads, and a single-unit
bias device set the balance between the sinks and the pair, so the output
common mode spread by 35.6 mV sigma over 16 samples (up to 68 mV from
vcm_gain). The CMFB now drives a third of the tail as well, its devices
grew, and the bias devices were doubled. The spread is 8.7 mV sigma.

16. Bias-in switch at sf and cold
=================================

The crossings run found the bias-in switch dropping 53.6 mV at sf, 1.62 V,
-40 C, over the 50 mV that the plate source's headroom budget allows. Its
PMOS was widened from 64 um to 72 um, which gives 48.6 mV there.

17. Offset-storing bridge diverged on the drawn core
====================================================

The bridge that stores the core offset after reset took one Cf-sized unit
from the output of its side and dumped it into the virtual ground, which
nulls the output in one transfer only while the unit's node carries nothing
else. On the drawn core that node also had about 100 fF of wiring to vss,
vcm, vdd and the output, so each transfer took out 2.4 times the error and
the settle phase diverged (2 mV, -40 mV, +55 mV, -77 mV, +108 mV at tt).
The core then ran its operating cycles about 108 mV off centre, which
showed as a 138 mV swing a side at tt and 215 mV at fast_hot. The unit now
lies across Cf during bridge1 and has both plates on vcm during bridge2
and outside the settle phase. Its top plate meets only the virtual ground
and vcm, so its wiring moves no charge into the loop, and each transfer
halves the error.

18. Averager OTA curve fell into a state with the OTA off
=========================================================

The model bench reads the averager OTA's open-loop curve with a servo that
holds each output point and reads the input it needs, and an ideal CMFB
stand-in that sets the output common mode. At slow_hot the stand-in drove
the OTA's common-mode control far from its bias at 25 of the 62 points,
where the OTA turned off; the curve lost its shape and the model read an INL
of 10 % FS (clean-clone run of commit 557f729). The stand-in is now limited
to 0.1 V from that bias (model/ota_avg.spice), which gives a clean curve at
all four corners, and the bench fails a curve whose input does not rise
with the output, instead of fitting it.

19. Wider fingers broke the core OTA's mirror units
===================================================

Magic extracts every finger of the drawn core as a transistor of its own
(348 of them), which makes each chain on the extracted core slower than on
the schematic. A redraw gave the input pair 24 fingers of 20 um in place of
96 of 5 um, and the tail, its common-mode share, the sinks and the
common-mode sense pairs fewer and wider fingers too. The output common mode
of ota_gain then moved from -6.6 mV to +23.9 mV against vcm_gain
(stability_gain, tt), because the tail and sink mirrors no longer had the
finger width of their reference units, whose thresholds and edge effects
they then no longer shared. With those mirrors back on their unit fingers the error
was -7.7 mV. That redraw (180 transistors) made a chain at tt 16.5 % faster
but the core 11 % larger, so it was not kept, and the drawn core keeps its
fingers.

20. Averager output step at each chopper toggle
===============================================

The channel output stepped at every toggle of the averager's chopper, in
the sign of the output and by 0.6 to 1.0 thousandths of it (0.30 mV at
-40 mT, chain, tt), which added about 0.34 % of gain that the model did not
have. The chopper's input switches were mid-rail gates (NMOS 2 um, PMOS
4 um by 0.35 um). When they open, the two floating OTA gates keep shares of
their channel charge that differ with the output (the gates moved 1.8 mV
apart at 0.39 V of output), and at the next make each gate joins the other
virtual ground with that charge. An averager run with a fixed core output
of 0.2 V read steps of 0.21 mV at 0.39 V of output. Opening the input
switches 2 ns or 30 ns before the output switches changed them by less
than 10 %, and the smallest gate (tgate_sample) brought them to 0.017 mV at
most at tt. That gate is too weak at mid-rail at slow_cold, where the
averager loop rang at each toggle and left steps of up to 0.46 mV of either
sign. The input switches are now a cell of their own (tgate_chop), with the
NMOS of the mid-rail gate and a quarter of its PMOS, whose channel charges
about cancel at VDD/2. The same runs then read steps of at most 0.07 mV at
tt and slow_cold and 0.10 mV at fast_hot, and the averager loop, with the
switch now in its stability bench, keeps 71.2 degrees of phase margin at
slow_cold.

21. Core bench held on the schematic
====================================

The core's own configuration ended SIGNOFF OPEN, because its settling deck
drove the core through the plate source, the bias generator, the drivers
and the spin-matrix and sampling switches, and signoff judges a row of a
drawn block on its extraction only when every listed cell of the deck is
drawn. The row had been kept open as a fault of signoff. The deck now holds
the core alone, with the plate model, bench sources that have the output
impedance of the blocks they replace, and kit devices of the switch cells'
sizes, and the row is met on the extraction at every corner (0.073 % at
most, slow_hot).

22. Offset samples set by the step control
==========================================

With xtrtol=5, which halves the time points of a chain and leaves its
sensitivity within 0.03 %, the first two offset samples read 0.036 mT
against 0.102 mT and 0.089 mT in a run at reltol=1e-4 and trtol 1. The
samples read the charge that the averager's switches leave on its top
plates, which depends on how finely the step control follows each switching
edge. At xtrtol=3 they read 0.140 mT and 0.130 mT, and at trtol 1 within
0.005 mT of the tight run. The offset deck kept trtol 1 (set xtrtol=1),
and every other run took xtrtol=5. Once the transfer switches were NMOS
alone, xtrtol=5 agreed within 0.011 mT, and the offset deck takes it too
(Pudspin design attempts and runs, section 6.1).

23. Cs coupling of the drawn averager
=====================================

The first drawn averager read +2.95 % of gain against 64·Cs/Ci on its
extraction (+2.55 % to +3.41 % over the corners) and lifted the chain to
11.62 V/T at tt. Each Cs unit carried 4.6 fF to 5.3 fF between its plates
against 2.84 fF on each Ci unit, because the riser of each Cs bottom plate
ran 1.2 µm beside the riser of its top plate for about 70 µm, and thick
metal4 couples strongly side by side. The outer risers are now ordered
virtual ground, top plate, Ci output plate, bottom plate, so no Cs plate
runs beside its twin, and vcm parts the two plates in the channels. The
error fell to +0.03 % at tt.

24. Clock lines beside the averager OTA inputs
==============================================

The same layout read 0.855 mT of offset with nominal devices. The riser of
achop_x_b ran beside that of ia_n, and the riser of dump_b beside that of
ia_p, with about 1.1 fF to 2.1 fF each, and neither edge is matched on the
other input. The input risers now rise on the side of the input pair
between grounded metal4 shields, the outputs are kept one empty track away
from the inputs, and the inputs lie between the supply tracks of each
channel. The nominal offset fell to 0.009 mT.

25. Output common mode turned into offset by the layout
=======================================================

With the couplings of entry 24 mended, the drawn averager still spread
0.072 mT sigma over 16 samples, against 0.052 mT on its schematic. The
split by device group (make offset-split) put 0.061 mT in the mismatch of
the OTA's bias devices, almost all of it in the vbn reference (MB2 and
MB3), which is also the reference of the switched-capacitor CMFB. A vbn
error moves the output common mode by some 10 mV, and the offset followed
it at about 5.8 mT per volt on the extraction while the schematic read none
for a 25 mV shift, so the remaining small asymmetries of the layout convert
the common mode. The vbn mirror was made four times larger, which halves
its mismatch (Pudspin design attempts and runs, section 9).

26. Chopper clock beside the channel output
===========================================

With the averager bench clean, the channel still read 0.195 mT of offset
with nominal devices at tt and 0.301 mT in the ±40 mT chain at fast_hot,
over the 0.3 mT of the chain_offset row. The riser of achop_x_b ran beside
the riser of outp for most of the averager's height, 15.4 fF against
0.21 fF on outn. Each toggle put 28 fC on one output, which reaches Ci
through the hold switch. The bench of the averager alone had missed it,
because its sources drive the chopper phases with ideal timing and the
channel's drivers do not turn the two phases of a pair at the same
instant. The outputs and the OTA outputs now rise between grounded shields
like the inputs, every control line couples at most 0.23 fF to any
sensitive net of the averager, and the channel reads 0.009 mT at tt and
0.034 mT at fast_hot.

27. Ten separate main devices in the plate source
=================================================

The first plate_loop repeated its main device and its cascode as ten
instances each of the 300 um reference device, so that the x10 ratio was
exact. A 300 us segment of the chain at tt then took 113 s of CPU time
with the PTAT reference replaced by a current source, against 65 s for the
channel with the old plate source. The main device and the cascode are now
one device each, with 150 and 50 fingers of the reference's 20 um finger,
which keeps the ratio exact in the model and gives the same mismatch, and
the same segment takes 72 s.

28. n-well plate sizes in metres
================================

The real plate's ring resistors (the kit's n-well resistor) were first
given as w=10u and l=23.5294u. The kit's models set scale=1u, and the
width correction of the n-well model is given in microns, so at the ss
corners, where the correction is not zero, each ring resistor read 2.6 ohm
and the plate carried its current at 0.1 V. The sizes are now written in
microns without a suffix (10 and 23.5294), which gives 4.0 kohm at tt and
5.9 kohm at slow_hot.

29. Port order of the co-simulated sequencer
============================================

With the loop's fill line the sequencer's control word grew from 16 to 17
bits. Verilator lists ports of one word size in the order of their
declaration and smaller words first, so vlnggen put en[31:0] ahead of the
control word, and the d_cosim instance, written for the old order, drove
the loop's code bits from the reset and clock-edge lines: the plate_loop
bench read its code change at 526 us in place of 1,149 us and a plate
current 2.5 % low. The instance now lists en first, and bench/sequencer_ctl.spice
says why.

30. Loop sample taken while the integrator settled
==================================================

The sequencer first sampled the PTAT integrator from t = 3 us to 4 us,
right after the pump, to add no edge to a half-period. The refill of the
flying capacitor at t = 3 us kicks the integrator's reference while the
sample tracks, and at fast_hot the plate current of the first cycle read
0.128 % from its final value, against the 0.05 % of plate_loop_settle,
after an overshoot of 20 % in the settle phase (those runs had the merged
units of entry 31). The sample now tracks from t = 0 to 1 us, 13 us after
the pump and on edges that already exist, and the first cycle reads
within 0.0033 % at fast_hot.

31. Merged output units of the PTAT reference
=============================================

To save simulation time, the six output units, the four diode units and
the reference replicas of ptat_ref were merged into single devices with
that many fingers of 0.42 um. The PTAT law then moved by up to 2.5 % at
the slow and fast corners, since a multi-finger device of minimum finger
width is not modelled as that many unit devices. The units are separate
instances again.

32. Plate source headroom with the kit's n-well corner
======================================================

With the real plate at code 7 at slow_hot, the cascode of the plate
source had 1.2 mV of drain-source voltage above Vdsat, against the 50 mV
of the plate_loop_headroom rows. The plan counted 1.30 V at the plate's top
contact from 2,022 ohm/sq at res high, while the kit's models give
2,160 ohm/sq, so the contact sits at 1.41 V and leaves 0.21 V for two
devices that each need a Vdsat near 60 mV at 105 C plus 50 mV. Three
attempts balanced the two devices (Pudspin design attempts and runs,
section 10), and the kept sizes give 51.2 mV to the main device, 38.9 mV to
the cascode and 51.3 mV to the reference device. The rows stay open as
out of reach.

33. Averager loop margin read at the wrong node
===============================================

The averager's stability bench injected a voltage at the gates of its OTA
alone, where the impedance behind the input chopper is not small near the
14 MHz crossover, and read 71.5 degrees at slow_cold. Opened at the OTA
outputs of the extraction, in the channel's bias, drivers and 2 pF load,
the differential loop read 40.5 degrees in hold. The on-resistance of the
output chopper, hold and input chopper switches at mid-rail and -40 C puts
a pole near the crossover at each node that they drive. The OTA's branches
now run at a quarter of the reference (eight diode units in place of two,
four bias resistors in series), which moves the crossover to 4.9 MHz and
gives 66.3 degrees. Trials on edited copies of the extraction at
slow_cold: 2 pF on the OTA outputs 41.5 degrees, one switch doubled 45.4
to 47.1 degrees, half and a third of the current 55.8 and 62.6 degrees.
The bench now measures the extraction in this way in four switch states.

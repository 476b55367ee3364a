=======================
Pudspin block crossings
=======================

1 Scope
=======

The four corners of signoff/pudspin.toml pair slow transistors with high
resistance and capacitance and fast ones with low. The ranges of the
specification (1.62 V to 1.98 V, -40 °C to 105 °C) also allow corners that
cross these pairings, and every analog block must work there too. The
configuration signoff/crossings.toml holds ten such crossings and runs the
shortest bench of each block at every one of them. The averager figures
come from its extraction, and all others are schematic figures, with
junction areas from the kit's symbols and the estimated wire loads of the
benches.

2 Crossings
===========

The crossings are defined in the following table. The skewed processes use
the kit's naming, in which fs has fast low-threshold PMOS and slow NMOS.

===============  =======  ======  ===========  =========
Crossing         Process  Supply  Temperature  Res, cap
===============  =======  ======  ===========  =========
slow_cold        ss       1.62 V  -40 °C       high
fast_hot_low     ff       1.62 V  105 °C       low
ss_rc_low_cold   ss       1.62 V  -40 °C       low
ss_rc_low_hot    ss       1.62 V  105 °C       low
ff_rc_high_cold  ff       1.62 V  -40 °C       high
ff_rc_high_hot   ff       1.62 V  105 °C       high
fs_cold          fs       1.62 V  -40 °C       high
fs_hot           fs       1.62 V  105 °C       high
sf_cold          sf       1.62 V  -40 °C       high
sf_hot           sf       1.62 V  105 °C       high
===============  =======  ======  ===========  =========

3 Results
=========

Each figure below was printed by one run of
``signoff sim signoff/crossings.toml BENCH --corner CROSSING``, and
``signoff run signoff/crossings.toml`` judges the rows of section 4 on the
same runs.

3.1 Core OTA
------------

The core figures come from bench/stability_gain.spice. The phase margins
are read from the loop gain in the core feedback network, f_c is the
crossover of the differential loop (β = 1/231), cm_error_mv is the output
common mode less vcm_gain, and startup_ocm_error_mv is the same error at
the end of reset after a 20 us supply ramp.

===============  =========  =========  =====  ======  ===========  ====================  ======
Crossing         pm_dm_deg  pm_cm_deg  a0_db  fc_khz  cm_error_mv  startup_ocm_error_mv  idd_ua
===============  =========  =========  =====  ======  ===========  ====================  ======
slow_cold             93.0       99.3  104.7   130.4         16.2                  16.3     266
fast_hot_low          91.9       73.1   96.1   120.5        -21.1                  21.1     283
ss_rc_low_cold        92.4       80.0  104.3   163.6         20.3                  20.3     267
ss_rc_low_hot         91.8       70.3   98.8   125.5         -4.2                   4.2     276
ff_rc_high_cold       93.1      101.8  103.4   129.0         -2.9                   2.5     270
ff_rc_high_hot        92.4       91.8   92.3    93.8        -25.9                  25.9     281
fs_cold               93.0       99.3  104.2   128.7         -6.7                   6.4     271
fs_hot                92.2       92.4   94.5    91.3        -27.2                  27.2     284
sf_cold               93.1      101.5  103.9   130.5         22.2                  22.2     265
sf_hot                92.4       90.4   94.6   100.4         -5.8                   5.8     274
===============  =========  =========  =====  ======  ===========  ====================  ======

3.2 Averager OTA
----------------

The averager figures come from bench/stability_avg.spice. It opens the
extracted averager at its OTA outputs and drives it from bias_gen and the
channel's drivers, with 2 pF a side on the outputs. pm_dm_deg is the
smallest margin of the differential loop over hold, sample, transfer and
dump, which is the hold margin at every crossing, and pm_cm_deg that of the
common-mode loop in hold and sample. ugf_mhz and gm_db are the crossover
and gain margin of the differential loop in hold, tail_v is the voltage
across the input pair's tail and idd_ua the averager's supply current.
These figures were printed by the crossings run of the continuous
integration on a clean clone of commit 7d4ef93.

===============  =========  =========  =======  =====  ======  ======
Crossing         pm_dm_deg  pm_cm_deg  ugf_mhz  gm_db  tail_v  idd_ua
===============  =========  =========  =======  =====  ======  ======
slow_cold             66.3      101.5     4.95   14.1   0.273    29.2
fast_hot_low          76.5       89.2     3.83   20.2   0.399    29.9
ss_rc_low_cold        66.9      100.2     4.88   14.4   0.274    29.1
ss_rc_low_hot         74.8       91.2     3.74   18.6   0.362    29.8
ff_rc_high_cold       75.5       90.4     5.07   18.9   0.309    29.3
ff_rc_high_hot        76.4       89.3     3.89   20.1   0.398    29.9
fs_cold               71.7       93.3     4.96   16.4   0.266    29.3
fs_hot                75.5       90.5     3.81   19.0   0.355    29.9
sf_cold               74.5       91.4     5.10   18.2   0.317    29.2
sf_hot                75.9       89.8     3.89   19.6   0.405    29.9
===============  =========  =========  =======  =====  ======  ======

3.3 Plate bias path
-------------------

The bias path figures come from bench/spin_static.spice, which holds the
spin matrix in state 0. The drops are those of the bias-in and bias-out
switches at the plate current, and a margin is the drain-source voltage of
a plate_source device less its Vdsat.

===============  ==========  ==========  ===========  =======  ================  =================
Crossing         i_plate_ua  drop_in_mv  drop_out_mv  v_sense  margin_source_mv  margin_cascode_mv
===============  ==========  ==========  ===========  =======  ================  =================
slow_cold             99.16        48.1         47.4    0.444               254                210
fast_hot_low         100.44        18.0         57.2    0.459               164                197
ss_rc_low_cold        99.14        48.1         47.4    0.444               155                310
ss_rc_low_hot        100.34        27.2         71.5    0.473               135                214
ff_rc_high_cold       99.32        20.0         39.2    0.436               289                200
ff_rc_high_hot       100.45        18.0         57.2    0.459               279                 80
fs_cold               99.17        20.3         45.2    0.442               275                201
fs_hot               100.30        19.1         67.4    0.469               264                 77
sf_cold               99.25        52.3         41.3    0.438               266                204
sf_hot               100.49        26.6         60.9    0.463               257                107
===============  ==========  ==========  ===========  =======  ================  =================

3.4 Plate current
-----------------

The plate current figures come from bench/plate_current.spice, the
reference, bias_gen and plate_source driving the plate model through one
bias-in and one bias-out switch.

===============  ================  ================  =================
Crossing         plate_current_ua  margin_source_mv  margin_cascode_mv
===============  ================  ================  =================
slow_cold                   99.16               254                210
fast_hot_low               100.44               164                197
ss_rc_low_cold              99.14               155                310
ss_rc_low_hot              100.34               136                214
ff_rc_high_cold             99.32               289                200
ff_rc_high_hot             100.45               279                 80
fs_cold                     99.17               275                201
fs_hot                     100.30               264                 77
sf_cold                     99.25               266                204
sf_hot                     100.49               257                107
===============  ================  ================  =================

4 Rows
======

signoff/crossings.toml holds the stability rows of the specification at
every crossing, the core's f_c of at least 87 kHz (settling to 0.1 % in
14 us), and the cases below, which failed at these crossings before the
blocks were changed. The earlier figures were taken with the same commands
on the circuit of the first release.

======================  ==============  =================================  =======  =======
Row                     Crossings       Earlier failure                    Limit    Now
======================  ==============  =================================  =======  =======
core_a0_fast_pmos_hot   fs_hot          A0 74.7 dB, f_c 30.7 kHz           ≥ 90 dB  94.5 dB
core_a0_fast_pmos_hot   ff_rc_high_hot  A0 73.1 dB, f_c 48.2 kHz           ≥ 90 dB  92.3 dB
core_startup            fast_hot_low    second DC state seen in the chain  ≤ 50 mV  21.1 mV
plate_source_headroom   all             triode, -14 mV at slow_cold        ≥ 0 mV   135 mV
plate_cascode_headroom  all             none                               ≥ 0 mV   77 mV
spin_source_headroom    all             triode, -14 mV at slow_cold        ≥ 0 mV   135 mV
======================  ==============  =================================  =======  =======

In the core, the input pair had V_SD of 0.10 V against a Vdsat of 0.10 V at
fs_hot, and the NMOS cascodes had 0.2 V against 0.16 V at ff_rc_high_hot.
The pair's bulk now sits on vdd, which raises V_SG by about 0.15 V, and the
fold node is set a Vdsat above the sinks by a replica of the sink source
voltage and a cascode bias device of one eighth of the cascode density.
The CMFB drives the PMOS loads and a third of the tail, so the output
common mode stays within 28 mV of vcm_gain at every crossing.
The plate source and its reference in bias_gen were weak-inversion devices
whose drain voltage was set by a density ratio. They are now long devices
with a gm/I near 9 /V, and a resistor in the cascode bias sets 0.4 V of
drain headroom.

The second DC state of the core, with both outputs at the rail, was seen
in a chain run at fast_hot_low. It did not appear again: from a supply ramp
with the core network in reset, the block bench settles the earlier core
34 mV below vcm_gain and the present one 21 mV below, and the chain bench
with the schematic core reads 11.134 V/T at fast_hot_low with the earlier
blocks and 11.206 V/T with the present ones. The row keeps the case.

5 Bias-in switch
================

The bias-in switch (tgate_bias) first dropped more than the 50 mV that the
headroom budget of the architecture gives it: 51.2 mV at slow_cold,
51.3 mV at ss_rc_low_cold and 53.6 mV at sf_cold, while the plate source
kept at least 151 mV of margin. Its PMOS was widened from 64 um to 72 um.
``signoff sim signoff/crossings.toml spin_static`` then reads 43.8 mV at
slow_cold and ss_rc_low_cold and 48.6 mV at sf_cold, and the row
bias_in_drop holds 50 mV at the four cold crossings. The bias path tables
of section 3 were taken before this change.

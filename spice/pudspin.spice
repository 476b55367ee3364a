* pudspin.spice
*******************************************************************************
* pudspin.spice    Top level of the Pudspin analog channel
*******************************************************************************
* Control inputs are logic levels from the sequencer; each one has its own
* driver, which makes the complementary gate drive with break-before-make.

.subckt pudspin vdd vss iref c0 c1 c2 c3 c4 c5 c6 c7 outp outn
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ chop reset s1e s1 s2 achop dump bridge1 bridge2 tc_q0 tc_q1 tc_q2 pump hold preset fill

* bias and plate current
xbias iref ib_gain ib_avg vcm_gain vcm_avg vdd vss vbn_ref ib_ptat
+ bias_gen
xptat ib_ptat gpump gpump_b gfill gfill_b gsample gsample_b gpreset gpreset_b iu vdd vss
+ ptat_ref
xloop vbn_ref iu gtc0 gtc0_b gtc1 gtc1_b gtc2 gtc2_b bias vdd vss plate_loop

* spinning
xspin c0 c1 c2 c3 c4 c5 c6 c7 bias sense_p sense_n
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15
+ g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31
+ g_b0 g_b1 g_b2 g_b3 g_b4 g_b5 g_b6 g_b7 g_b8 g_b9 g_b10 g_b11 g_b12 g_b13 g_b14 g_b15
+ g_b16 g_b17 g_b18 g_b19 g_b20 g_b21 g_b22 g_b23 g_b24 g_b25 g_b26 g_b27 g_b28 g_b29 g_b30 g_b31
+ vdd vss spin_matrix

* core
xccia sense_p sense_n core_p core_n gchop_s gchop_s_b gchop_x gchop_x_b greset greset_b
+ gbridge1 gbridge1_b gbridge2 gbridge2_b ib_gain vcm_gain vdd vss ccia

* averager
xavg core_p core_n outp outn gs1e gs1e_b gs1ed gs1ed_b gs1 gs1_b gs2 gs2_b gachop_s
+ gachop_s_b gachop_x gachop_x_b gdump gdump_b ghold ghold_b ib_avg vcm_avg vdd vss
+ averager

* drivers
xd0 en0 g0 g_b0 vdd vss driver
xd1 en1 g1 g_b1 vdd vss driver
xd2 en2 g2 g_b2 vdd vss driver
xd3 en3 g3 g_b3 vdd vss driver
xd4 en4 g4 g_b4 vdd vss driver
xd5 en5 g5 g_b5 vdd vss driver
xd6 en6 g6 g_b6 vdd vss driver
xd7 en7 g7 g_b7 vdd vss driver
xd8 en8 g8 g_b8 vdd vss driver
xd9 en9 g9 g_b9 vdd vss driver
xd10 en10 g10 g_b10 vdd vss driver
xd11 en11 g11 g_b11 vdd vss driver
xd12 en12 g12 g_b12 vdd vss driver
xd13 en13 g13 g_b13 vdd vss driver
xd14 en14 g14 g_b14 vdd vss driver
xd15 en15 g15 g_b15 vdd vss driver
xd16 en16 g16 g_b16 vdd vss driver
xd17 en17 g17 g_b17 vdd vss driver
xd18 en18 g18 g_b18 vdd vss driver
xd19 en19 g19 g_b19 vdd vss driver
xd20 en20 g20 g_b20 vdd vss driver
xd21 en21 g21 g_b21 vdd vss driver
xd22 en22 g22 g_b22 vdd vss driver
xd23 en23 g23 g_b23 vdd vss driver
xd24 en24 g24 g_b24 vdd vss driver
xd25 en25 g25 g_b25 vdd vss driver
xd26 en26 g26 g_b26 vdd vss driver
xd27 en27 g27 g_b27 vdd vss driver
xd28 en28 g28 g_b28 vdd vss driver
xd29 en29 g29 g_b29 vdd vss driver
xd30 en30 g30 g_b30 vdd vss driver
xd31 en31 g31 g_b31 vdd vss driver
xd_reset reset greset greset_b vdd vss driver
xd_s1e s1e gs1e gs1e_b vdd vss driver

* The switch across the Cs top plates opens 10 ns after the two to vcm: its
* driver sees s1e inverted, and its outputs are taken the other way round,
* so its delayed edge is the turn-off.
xi_s1e s1e s1e_n vdd vss inverter
xd_s1ed s1e_n gs1ed_b gs1ed vdd vss driver
xd_s1 s1 gs1 gs1_b vdd vss driver
xd_s2 s2 gs2 gs2_b vdd vss driver
xd_bridge1 bridge1 gbridge1 gbridge1_b vdd vss driver
xd_bridge2 bridge2 gbridge2 gbridge2_b vdd vss driver

* two-phase pairs: each phase has its own driver, and the inverted phase
* turns off at once while the other turns on 10 ns late, so the pair never
* shorts the nodes it swaps
xi_chop chop chop_n vdd vss inverter
xd_chop_x chop gchop_x gchop_x_b vdd vss driver
xd_chop_s chop_n gchop_s gchop_s_b vdd vss driver
xi_achop achop achop_n vdd vss inverter
xd_achop_x achop gachop_x gachop_x_b vdd vss driver
xd_achop_s achop_n gachop_s gachop_s_b vdd vss driver
xi_dump dump dump_n vdd vss inverter
xd_dump dump gdump gdump_b vdd vss driver
xd_hold dump_n ghold ghold_b vdd vss driver

* plate-current loop
xdrive pump fill hold preset tc_q0 tc_q1 tc_q2 gpump gpump_b gfill gfill_b gsample gsample_b
+ gpreset gpreset_b gtc0 gtc0_b gtc1 gtc1_b gtc2 gtc2_b vdd vss loop_drive

* estimated wire loads, core to averager
cw_corep core_p vss 80f
cw_coren core_n vss 80f
.ends pudspin

model_plate: plate sensitivity and current in state 0
*******************************************************************************
* plate.spice    Plate Hall voltage and bias current, state 0
*******************************************************************************

.include ROOT/bench/hall_plate.spice
.include ROOT/spice/plate_loop.spice
.include ROOT/spice/loop_drive.spice

vdd   vdd    0 {vdd}
iref  vdd    iref 10u
rref  vdd    iref 10meg
vbf   bfield 0 0

xbias iref ib_gain ib_avg vcm_gain vcm_avg vdd 0 vbn_ref ib_ptat bias_gen
vlg   ib_gain vdd 0
vla   ib_avg  vdd 0


* loop at code 0 with its integrator preset, as in reset
von       on  0 {vdd}
voff      off 0 0
xdrive    off on off on off off off gpump gpump_b gfill gfill_b gsample gsample_b
+         gpreset gpreset_b gtc0 gtc0_b gtc1 gtc1_b gtc2 gtc2_b vdd 0 loop_drive
xptat     ib_ptat gpump gpump_b gfill gfill_b gsample gsample_b gpreset gpreset_b iu vdd 0
+         ptat_ref
xloop     vbn_ref iu gtc0 gtc0_b gtc1 gtc1_b gtc2 gtc2_b bias vdd 0 plate_loop
xbias_in  bias c0 vdd 0 vdd 0 tgate_bias
xbias_out c4 0 vdd 0 vdd 0 tgate
xplate    c0 c1 c2 c3 c4 c5 c6 c7 bfield 0 hall_plate

* sense_p on c2 and sense_n on c6 at -40 mT and +40 mT
.control
set noaskquit
option num_threads=1
dc vbf -0.04 0.04 0.08
let hall = v(c2) - v(c6)
let plate_sens_v_per_t = (hall[1] - hall[0]) / 0.08
let plate_current_ua = 1e6 * i(v.xplate.vi0)[1]
print plate_sens_v_per_t plate_current_ua
.endc

.end

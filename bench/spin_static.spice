* spin_static.spice
*******************************************************************************
* spin_static.spice    Plate bias path in state 0, switch drop and margin
*******************************************************************************
.include $ROOT/bench/hall_plate.spice
.include $ROOT/spice/spin_matrix.spice
.include $ROOT/spice/plate_loop.spice
.include $ROOT/spice/loop_drive.spice
.param vcm_scale=1

vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg
vbf bfield 0 0

xbias iref ib_gain ib_avg vcm_gain vcm_avg vdd 0 vbn_ref ib_ptat bias_gen
vlg ib_gain vdd 0
vla ib_avg vdd 0

* loop at code 0 with its integrator preset, as in reset
xdrive off on off on off off off gpump gpump_b gfill gfill_b gsample gsample_b
+ gpreset gpreset_b gtc0 gtc0_b gtc1 gtc1_b gtc2 gtc2_b vdd 0 loop_drive
xptat ib_ptat gpump gpump_b gfill gfill_b gsample gsample_b gpreset gpreset_b iu vdd 0
+ ptat_ref
xloop vbn_ref iu gtc0 gtc0_b gtc1 gtc1_b gtc2 gtc2_b bias vdd 0 plate_loop
xplate c0 c1 c2 c3 c4 c5 c6 c7 bfield 0 hall_plate
xspin c0 c1 c2 c3 c4 c5 c6 c7 bias sense_p sense_n
+ on off off off off off off off  off off off off on off off off
+ off off on off off off off off  off off off off off off on off
+ off on on on on on on on  on on on on off on on on
+ on on off on on on on on  on on on on on on off on
+ vdd 0 spin_matrix
von on 0 {vdd}
voff off 0 0
csp sense_p 0 10p
csn sense_n 0 10p

.control
op
let i_plate_ua = 1e6 * i(v.xplate.vi0)
let drop_in_mv = 1000 * (v(bias) - v(c0))
let drop_out_mv = 1000 * v(c4)
let v_bias = v(bias)
let v_cascode_gate = v(xloop.vc)
let v_sense = v(sense_p)
let v_cm_gain = v(vcm_gain)
let v_cm_avg = v(vcm_avg)
let i_ref_branch_ua = -1e6 * i(vlg)
let margin_source_mv = 1000 * (v(vdd) - v(xloop.x) - abs(@m.xloop.xsrc.xmm.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_cascode_mv = 1000 * (v(xloop.x) - v(bias) - abs(@m.xloop.xsrc.xmc.msky130_fd_pr__pfet_01v8[vdsat]))
print i_plate_ua drop_in_mv drop_out_mv v_bias v_cascode_gate v_sense v_cm_gain v_cm_avg i_ref_branch_ua
print margin_source_mv margin_cascode_mv
.endc
.end

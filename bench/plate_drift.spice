plate_drift: loop drift against the real plate, and held ripple
*******************************************************************************
* plate_drift.spice    S_I times I_plate over I_pin, hot or cold against 27 C
*******************************************************************************
* The Hall voltage is read at +B over one half-period and at -B over the
* next, so the plate's own offset drops out. Its ratio to the current into
* the iref pin is compared between the corner's temperature and 27 C at the
* same process and supply. The ripple is the plate current's peak-to-peak
* over the half-period before the field flips.

.include $ROOT/bench/loop_rig.spice
.param tflip=320u
.param tstop=336u

.save i(v.xplate.vi0) v(c2) v(c6) v(vdd) v(iref) v(xloop.x) v(xloop.xr) v(bias)
+ @m.xloop.xsrc.xmm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xloop.xsrc.xmc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xloop.xsrc.xmr.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.tran 0.1u {tstop} 0 1u

.control
set noaskquit
option num_threads=1

* corner temperature first, then 27 C
run
let hall = v(c2) - v(c6)
let plate = i(v.xplate.vi0)
let pin = 10u + (v(vdd) - v(iref)) / 10meg
meas tran hall_pos avg hall from=304u to=320u
meas tran hall_neg avg hall from=320u to=336u
meas tran pin_hot avg pin from=304u to=336u
meas tran plate_avg avg plate from=304u to=320u
meas tran plate_max max plate from=304u to=320u
meas tran plate_min min plate from=304u to=320u
let response = (hall_pos - hall_neg) / pin_hot
let plate_current_ua = 1e6 * plate_avg
let plate_ripple_pct = 100 * (plate_max - plate_min) / plate_avg
print plate_current_ua plate_ripple_pct

* source headroom at the corner, drain-source voltage less Vdsat
let main = v(vdd) - v(xloop.x) - abs(@m.xloop.xsrc.xmm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cascode = v(xloop.x) - v(bias) - abs(@m.xloop.xsrc.xmc.msky130_fd_pr__pfet_01v8[vdsat])
let reference = v(vdd) - v(xloop.xr) - abs(@m.xloop.xsrc.xmr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran main_low min main from=304u to=320u
meas tran cascode_low min cascode from=304u to=320u
meas tran reference_low min reference from=304u to=320u
let margin_main_mv = 1000 * main_low
let margin_cascode_mv = 1000 * cascode_low
let margin_reference_mv = 1000 * reference_low
print margin_main_mv margin_cascode_mv margin_reference_mv

option temp=27
run
let hall = v(c2) - v(c6)
let pin = 10u + (v(vdd) - v(iref)) / 10meg
meas tran hall_pos_27 avg hall from=304u to=320u
meas tran hall_neg_27 avg hall from=320u to=336u
meas tran pin_27 avg pin from=304u to=336u
meas tran plate_avg_27 avg i(v.xplate.vi0) from=304u to=320u
let plate_current_27_ua = 1e6 * plate_avg_27
let response_27 = (hall_pos_27 - hall_neg_27) / pin_27
let drift_pct = 100 * (tran1.response / response_27 - 1)
print drift_pct plate_current_27_ua
.endc
.end

plate_current: plate current from the reference through the loop, code 0
*******************************************************************************
* plate_current.spice    Plate current and source headroom, state 0
*******************************************************************************
* The specification's plate at code 0, so the current is ten copies of the
* reference alone. A margin is the drain-source voltage less Vdsat, so a
* negative one is triode.

.include $ROOT/bench/loop_rig.spice
.param real=0 code=0
.param tstop=96u

.save i(v.xplate.vi0) v(vdd) v(xloop.x) v(xloop.xr) v(bias)
+ @m.xloop.xsrc.xmm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xloop.xsrc.xmc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xloop.xsrc.xmr.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.tran 0.1u {tstop} 0 1u

.control
set noaskquit
run
let plate = i(v.xplate.vi0)
meas tran plate_avg avg plate from=80u to=96u
let plate_current_ua = 1e6 * plate_avg
let main = v(vdd) - v(xloop.x) - abs(@m.xloop.xsrc.xmm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cascode = v(xloop.x) - v(bias) - abs(@m.xloop.xsrc.xmc.msky130_fd_pr__pfet_01v8[vdsat])
let reference = v(vdd) - v(xloop.xr) - abs(@m.xloop.xsrc.xmr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran main_end find main at=95u
meas tran cascode_end find cascode at=95u
meas tran reference_end find reference at=95u
let margin_source_mv = 1000 * main_end
let margin_cascode_mv = 1000 * cascode_end
let margin_reference_mv = 1000 * reference_end
print plate_current_ua margin_source_mv margin_cascode_mv margin_reference_mv
.endc
.end

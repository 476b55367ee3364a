* chain.spice
*******************************************************************************
* chain.spice    Whole channel from supply ramp, +B then -B cycle
*******************************************************************************
.include $ROOT/bench/channel_rig.spice

.param bfield=0.04
.param trelease=60.5u
.param tflip=1086.5u
.param tstop=2130u

* field, +B for the first cycle, -B for the second
vbf bfield 0 pwl(0 {bfield} {tflip} {bfield} {tflip + 0.5u} {-bfield})

.save v(outp) v(outn) v(valid) v(reset) v(bfield) i(vdd)
+ v(xdut.xccia.core_p) v(xdut.xccia.core_n)

.tran 20n {tstop}

.control
run
* output windows from the valid line
meas tran tv1 when v(valid)=0.9 rise=1
meas tran tv1e when v(valid)=0.9 fall=1
meas tran tv2 when v(valid)=0.9 rise=2
meas tran tv2e when v(valid)=0.9 fall=2
let a1 = tv1 + 1u
let b1 = tv1e - 1u
let a2 = tv2 + 1u
let b2 = tv2e - 1u
meas tran vout_pos_v avg v(outp,outn) from=$&a1 to=$&b1
meas tran vout_neg_v avg v(outp,outn) from=$&a2 to=$&b2
meas tran field_pos find v(bfield) at=$&a1
meas tran field_neg find v(bfield) at=$&a2
let sensitivity_v_per_t = (vout_pos_v - vout_neg_v) / (field_pos - field_neg)
print sensitivity_v_per_t

* power over the second cycle, supply settled
let p1 = tv1
let p2 = tv2
meas tran idd_avg avg i(vdd) from=$&p1 to=$&p2
let power_mw = -1000 * idd_avg * v(vdd)[length(v(vdd)) - 1]
print power_mw

* core output: reset release, first-cycle swing, state changes
meas tran trel when v(reset)=0.9 fall=1
let r1 = trel + 2u
meas tran core_release_v find v(xdut.xccia.core_p,xdut.xccia.core_n) at=$&r1
let c1 = trel
let c2 = tv1
meas tran core_p_max max v(xdut.xccia.core_p) from=$&c1 to=$&c2
meas tran core_p_min min v(xdut.xccia.core_p) from=$&c1 to=$&c2
meas tran core_n_max max v(xdut.xccia.core_n) from=$&c1 to=$&c2
meas tran core_n_min min v(xdut.xccia.core_n) from=$&c1 to=$&c2
let core_swing_side_v = max(core_p_max - core_p_min, core_n_max - core_n_min)
print core_swing_side_v
meas tran core_diff_max max v(xdut.xccia.core_p,xdut.xccia.core_n) from=$&c1 to=$&p2
meas tran core_diff_min min v(xdut.xccia.core_p,xdut.xccia.core_n) from=$&c1 to=$&p2
let core_peak_diff_v = max(abs(core_diff_max), abs(core_diff_min))
print core_peak_diff_v
.endc
.end

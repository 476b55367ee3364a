* chain.spice
*******************************************************************************
* chain.spice    Whole channel from supply ramp, +B then -B cycle
*******************************************************************************
.include $ROOT/bench/channel_rig.spice

.param bfield=0.04

* Clock edges rise at odd microseconds, so release at 60.5 us starts the
* settling at 61 us and the first cycle at 125 us. The field flips 1.5 us
* into the second cycle, while every sense role is open.
.param trelease=60.5u
.param tflip=1150.5u
.param tstop=2195u

* field, +B for the first cycle, -B for the second
vbf bfield 0 pwl(0 {bfield} {tflip} {bfield} {tflip + 0.5u} {-bfield})

.save v(outp) v(outn) v(valid) v(reset) v(bfield) v(vdd) i(vdd)
+ v(xdut.xccia.core_p) v(xdut.xccia.core_n) v(xdut.vcm_gain)

.tran 0.1u {tstop} 0 1u

.control
run
let vout = v(outp) - v(outn)
let core = v(xdut.xccia.core_p) - v(xdut.xccia.core_n)
let valid_level = v(valid)
let field = v(bfield)
let supply = i(vdd)

* output windows from the valid line
meas tran tv1 when valid_level=0.9 rise=1
meas tran tv1e when valid_level=0.9 fall=1
meas tran tv2 when valid_level=0.9 rise=2
meas tran tv2e when valid_level=0.9 fall=2
let a1 = tv1 + 1u
let b1 = tv1e - 1u
let a2 = tv2 + 1u
let b2 = tv2e - 1u
meas tran vout_pos_v avg vout from=$&a1 to=$&b1
meas tran vout_neg_v avg vout from=$&a2 to=$&b2
* field in the middle of the cycle that each window reads
let m1 = tv1 - 512u
let m2 = tv2 - 512u
meas tran field_pos find field at=$&m1
meas tran field_neg find field at=$&m2
let sensitivity_v_per_t = (vout_pos_v - vout_neg_v) / (field_pos - field_neg)
print sensitivity_v_per_t

* power over the first cycle after the first output window
meas tran idd_avg avg supply from=$&a1 to=$&a2
meas tran vdd_level find v(vdd) at=$&a1
let power_mw = -1000 * idd_avg * vdd_level
print power_mw

* core output: reset release, first-cycle swing, state changes
meas tran trel when v(reset)=0.9 fall=1
let r1 = trel + 2u
meas tran core_release_v find core at=$&r1
meas tran core_p_max max v(xdut.xccia.core_p) from=$&trel to=$&tv1
meas tran core_p_min min v(xdut.xccia.core_p) from=$&trel to=$&tv1
meas tran core_n_max max v(xdut.xccia.core_n) from=$&trel to=$&tv1
meas tran core_n_min min v(xdut.xccia.core_n) from=$&trel to=$&tv1
meas tran core_cm find v(xdut.vcm_gain) at=$&trel
let core_swing_side_v = max(max(core_p_max - core_cm, core_cm - core_p_min), max(core_n_max - core_cm, core_cm - core_n_min))
print core_swing_side_v
meas tran core_diff_max max core from=$&trel to=$&tv2
meas tran core_diff_min min core from=$&trel to=$&tv2
let core_peak_diff_v = max(abs(core_diff_max), abs(core_diff_min))
print core_peak_diff_v
write chain.raw vout core valid_level field supply v(vdd) v(reset) v(xdut.xccia.core_p) v(xdut.xccia.core_n) v(xdut.vcm_gain)
.endc
.end

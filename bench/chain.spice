* chain.spice
*******************************************************************************
* chain.spice    Whole channel from supply ramp, +B then -B cycle
*******************************************************************************
.include $ROOT/bench/channel_rig.spice

.param bfield=0.04

* Clock edges rise at odd microseconds. The release at 56.5 us passes the
* two synchroniser flops at 57 us and 59 us, so the settling starts at 61 us
* and the first cycle at 125 us. The field flips 1.5 us into the second
* cycle, while every sense role is open.
.param trelease=56.5u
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

* offset of the two windows, referred by the chain's own sensitivity
let offset_mt = 1000 * (vout_pos_v + vout_neg_v) / 2 / sensitivity_v_per_t
print offset_mt

* power over the first cycle after the first output window
meas tran idd_avg avg supply from=$&a1 to=$&a2
meas tran vdd_level find v(vdd) at=$&a1
let power_mw = -1000 * idd_avg * vdd_level
print power_mw

* core output at reset release
meas tran trel when v(reset)=0.9 fall=1
let r1 = trel + 2u
meas tran core_release_v find core at=$&r1

* swing a side in the two operating cycles, after the settle phase, which
* clips on purpose
let c1 = tv1 - 1029u
let c2 = tv1 - 5u
let c3 = tv2 - 5u
meas tran core_p_max max v(xdut.xccia.core_p) from=$&c1 to=$&c3
meas tran core_p_min min v(xdut.xccia.core_p) from=$&c1 to=$&c3
meas tran core_n_max max v(xdut.xccia.core_n) from=$&c1 to=$&c3
meas tran core_n_min min v(xdut.xccia.core_n) from=$&c1 to=$&c3
meas tran core_cm find v(xdut.vcm_gain) at=$&c1
let core_swing_side_v = max(max(core_p_max - core_cm, core_cm - core_p_min), max(core_n_max - core_cm, core_cm - core_n_min))
print core_swing_side_v
meas tran core_diff_max max core from=$&c1 to=$&c3
meas tran core_diff_min min core from=$&c1 to=$&c3
let core_peak_diff_v = max(abs(core_diff_max), abs(core_diff_min))
print core_peak_diff_v

* common mode of the core outputs against vcm_gain over the operating cycles
let core_sum = v(xdut.xccia.core_p) + v(xdut.xccia.core_n)
meas tran core_sum_avg avg core_sum from=$&c1 to=$&c3
let core_cm_error_mv = 1000 * (core_sum_avg / 2 - core_cm)
print core_cm_error_mv

* core baseline, the mean of one chop period before the output chopper, at
* the start and at the end of the second cycle
let d1 = c2 + 32u
let d2 = c2 + 64u
let d3 = c3 - 32u
meas tran baseline_start avg core from=$&d1 to=$&d2
meas tran baseline_end avg core from=$&d3 to=$&c3
let core_baseline_drift_mv = 1000 * (baseline_end - baseline_start)
print core_baseline_drift_mv

* output step at each averager chopper toggle of the second cycle, t = 4 of
* a state's first half-period, read 10 us later, before the next transfer
let achop_step_mv = 0
let state = 1
while state < 8
  let ta = c2 + state * 128u + 4u - 0.1u
  let tb = ta + 10u
  meas tran va find vout at=$&ta
  meas tran vb find vout at=$&tb
  let achop_step_mv = max(achop_step_mv, 1000 * abs(vb - va))
  let state = state + 1
end
print achop_step_mv
write chain.raw vout core valid_level field supply v(vdd) v(reset) v(xdut.xccia.core_p) v(xdut.xccia.core_n) v(xdut.vcm_gain)
.endc
.end

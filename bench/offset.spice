* offset.spice
*******************************************************************************
* offset.spice    Residual offset, one cycle at zero field, mismatch
*******************************************************************************
.include $ROOT/bench/channel_rig.spice

.param trelease=60.5u
.param tstop=1100u
vbf bfield 0 0

.save v(outp) v(outn) v(valid)
.tran 0.1u {tstop} 0 1u

.control
run
meas tran tv1 when v(valid)=0.9 rise=1
meas tran tv1e when v(valid)=0.9 fall=1
let a1 = tv1 + 1u
let b1 = tv1e - 1u
meas tran vout_zero_v avg v(outp,outn) from=$&a1 to=$&b1
* referred to the field by the nominal 11.2 V/T
let offset_mt = 1000 * vout_zero_v / 11.2
let offset_abs_mt = abs(offset_mt)
print offset_mt offset_abs_mt
.endc
.end

chain_real: the channel with the real plate at loop code 4, one cycle at +B
*******************************************************************************
* chain_real.spice    Whole channel with the real plate, one cycle
*******************************************************************************
* The rig of the chain bench with the n-well plate and code 4, stopped after
* the first output window. The sensitivity is that window over the field,
* so it carries the residual offset, about 0.01 % of 40 mT.

.include $ROOT/bench/channel_rig.spice

.param real=1 code=4
.param bfield=0.04
.param trelease=56.5u
.param tstop=1170u
.csparam bfield={bfield}

vbf bfield 0 {bfield}

.save v(outp) v(outn) v(valid) i(v.xplate.vi0)
.tran 0.1u {tstop} 0 1u

.control
run
let vout = v(outp) - v(outn)
let valid_level = v(valid)
let plate = i(v.xplate.vi0)
meas tran tv1 when valid_level=0.9 rise=1
meas tran tv1e when valid_level=0.9 fall=1
let a1 = tv1 + 1u
let b1 = tv1e - 1u
meas tran vout_pos_v avg vout from=$&a1 to=$&b1
let sensitivity_v_per_t = vout_pos_v / bfield
print sensitivity_v_per_t

* plate current over the last half-period of the cycle, state 7
let c1 = tv1 - 21u
let c2 = tv1 - 5u
meas tran plate_avg avg plate from=$&c1 to=$&c2
let plate_current_ua = 1e6 * plate_avg
print plate_current_ua
.endc
.end

model_chain: the channel over one cycle at +B, for the model's comparison
*******************************************************************************
* chain.spice    Whole channel, one cycle at +B after reset
*******************************************************************************
* The same rig as the chain bench, stopped after the first output window,
* which halves the run. The sensitivity is that window over the field, so it
* carries the residual offset (0.004 mT at tt, 0.01 % of 40 mT).

.include $ROOT/bench/channel_rig.spice

.param bfield=0.04
.param trelease=56.5u
.param tstop=1170u
.csparam bfield={bfield}

vbf bfield 0 {bfield}

.save v(outp) v(outn) v(valid)
.tran 0.1u {tstop} 0 1u

.control
run
let vout = v(outp) - v(outn)
let valid_level = v(valid)
meas tran tv1 when valid_level=0.9 rise=1
meas tran tv1e when valid_level=0.9 fall=1
let a1 = tv1 + 1u
let b1 = tv1e - 1u
meas tran vout_pos_v avg vout from=$&a1 to=$&b1
let sensitivity_v_per_t = vout_pos_v / bfield
print sensitivity_v_per_t
.endc
.end

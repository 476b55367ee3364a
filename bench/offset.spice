* offset.spice
*******************************************************************************
* offset.spice    Residual offset, one cycle at zero field, mismatch
*******************************************************************************
.include $ROOT/bench/channel_rig.spice

.param trelease=56.5u
.param tstop=1170u
vbf bfield 0 0

.save v(outp) v(outn) v(valid) v(reset) v(xdut.xccia.core_p) v(xdut.xccia.core_n)
+ v(xdut.core_p) v(xdut.core_n)
.tran 0.1u {tstop} 0 1u

.control
run
let vout = v(outp) - v(outn)
let core = v(xdut.xccia.core_p) - v(xdut.xccia.core_n)
let valid_level = v(valid)
meas tran tv1 when valid_level=0.9 rise=1
meas tran tv1e when valid_level=0.9 fall=1
let a1 = tv1 + 1u
let b1 = tv1e - 1u
meas tran vout_zero_v avg vout from=$&a1 to=$&b1

* referred to the field by the nominal 11.2 V/T
let offset_mt = 1000 * vout_zero_v / 11.2
let offset_abs_mt = abs(offset_mt)
print offset_mt offset_abs_mt

* the core's share: its demodulated output sampled where the averager
* samples it, at the end of each of the 64 half-periods, referred by the
* nominal 2.8 V/T of plate and core
let demod = v(xdut.core_p) - v(xdut.core_n)
let start = tv1 - 5u - 1024u
let total = 0
let half = 1
while half <= 64
  let at = start + half * 16u - 0.05u
  meas tran sample find demod at=$&at
  let total = total + sample
  let half = half + 1
end
let core_offset_mt = 1000 * total / 64 / 2.8
print core_offset_mt

* core output after release, where the OTA offset appears times 1/beta
meas tran trel when v(reset)=0.9 fall=1
let r1 = trel + 2u
meas tran core_release_v find core at=$&r1
meas tran core_late_v avg core from=$&a1 to=$&b1
.endc
.end

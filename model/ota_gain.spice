model_ota_gain: DC transfer curve of the core OTA
*******************************************************************************
* ota_gain.spice    Core OTA input against output, servo sweep
*******************************************************************************

.option reltol=1e-5 vntol=1e-9

vdd   vdd  0 {vdd}
iref  vdd  iref 10u
rref  vdd  iref 10meg

xbias iref ib_gain ib_avg vcm_gain vcm_avg vdd 0 vbn_ref ib_ptat bias_gen
vla   ib_avg vdd 0

* An open-loop sweep would need sub-microvolt steps around an offset that
* moves with the corner. A servo instead finds the differential input that
* holds each output, so the sweep runs over the output swing. The servo
* node is in microvolts so that vntol resolves the input.
vtarget target 0 0
bservo  vid 0 v = 1e7 * (v(target) - v(outp, outn))
einp    inp vcm_gain vid 0 0.5e-6
einn    inn vcm_gain vid 0 -0.5e-6

xota inp inn outp outn vcm_gain ib_gain vdd 0 ota_gain

* output and input in microvolts, one line a point
.control
set noaskquit
option num_threads=1
* The sweep steps over zero, where the servo loses the operating point.
dc vtarget -0.305 0.305 0.01
let curve_out = v(outp, outn)
let curve_in = v(vid)
wrdata curve.txt curve_out curve_in
.endc

.end

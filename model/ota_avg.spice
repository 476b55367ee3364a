model_ota_avg: DC transfer curve of the averager OTA
*******************************************************************************
* ota_avg.spice    Averager OTA input against output, servo sweep
*******************************************************************************

.option reltol=1e-5 vntol=1e-9

vdd   vdd  0 {vdd}
iref  vdd  iref 10u
rref  vdd  iref 10meg

xbias iref ib_gain ib_avg vcm_gain vcm_avg vdd 0 vbn_ref ib_ptat bias_gen
vlg   ib_gain vdd 0

* servo as for ota_gain, output over the averager swing
vtarget target 0 0
bservo  vid 0 v = 1e7 * (v(target) - v(outp, outn))
einp    inp vcm_avg vid 0 0.5e-6
einn    inn vcm_avg vid 0 -0.5e-6

* s1 closed and s2 open, as in the integration phase
xota inp inn outp outn vcm_avg ib_avg vdd 0 0 vdd vdd 0 ota_avg

* The switched-capacitor CMFB has no DC path. Its steady state puts vctrl
* at vbn plus the output common mode less vcm, so a source holds that,
* limited to 0.1 V from vbn. Unlimited, it let the sweep fall into a state
* with the OTA off and both outputs low (slow_hot).
bcmfb xota.vctrl 0 v = v(xota.vbn) + 0.1 * tanh(((v(outp) + v(outn))/2 - v(vcm_avg)) / 0.1)

.control
set noaskquit
option num_threads=1
* The sweep steps over zero, where the servo loses the operating point.
dc vtarget -0.61 0.61 0.02
let curve_out = v(outp, outn)
let curve_in = v(vid)
wrdata curve.txt curve_out curve_in
.endc

.end

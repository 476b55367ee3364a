model_core: closed-loop gain, capacitor ratios and f_c of the core
*******************************************************************************
* core.spice    Core network out of reset, AC from the sense lines
*******************************************************************************

vdd   vdd  0 {vdd}
iref  vdd  iref 10u
rref  vdd  iref 10meg

xbias iref ib_gain ib_avg vcm_gain vcm_avg vdd 0 vbn_ref ib_ptat bias_gen
vla   ib_avg vdd 0

* sense switch and half of the plate on each side, contact capacitance
vsense sense_dc 0 0.4
vsig_p sig_p sense_dc dc 0 ac 0.5
vsig_n sig_n sense_dc dc 0 ac 0.5 180
rsrc_p sig_p sense_p 4.3k
rsrc_n sig_n sense_n 4.3k
ccon_p sense_p 0 0.2p
ccon_n sense_n 0 0.2p

* straight output chopper, reset open, bridge plates on vcm
xcore sense_p sense_n outp outn vdd 0 0 vdd 0 vdd 0 vdd vdd 0
+ ib_gain vcm_gain vdd 0 ccia

* averager sampling capacitors and wiring
xcs_p cs_p outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4
xcs_n cs_n outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4
vcs_p cs_p vcm_avg 0
vcs_n cs_n vcm_avg 0
cw_p  outp 0 80f
cw_n  outn 0 80f

* Reset leaves both virtual grounds and both outputs near vcm_gain.
.nodeset v(xcore.vga)=0.5 v(xcore.vgb)=0.5 v(outp)=0.5 v(outn)=0.5

* Gain at 1 kHz, where the pseudo-resistors are open, and the -3 dB point.
* At 30 kHz the virtual grounds carry a clear share of the signal, and the
* charge balance vin = vo/a + (b/a) vd, with a = Cin/Cf and
* b = (Cin + Cf + Cp)/Cf, gives a and b from its real and imaginary parts.
.control
set noaskquit
option num_threads=1
ac lin 1 1k 1k
let core_gain_1k = real((v(outp) - v(outn)) / (v(sense_p) - v(sense_n)))
let corner_db = db(core_gain_1k) - 3.0103
set corner_db = "$&corner_db"
print core_gain_1k
ac lin 1 30k 30k
let vin = v(sense_p) - v(sense_n)
let vo = v(outp) - v(outn)
let vd = v(xcore.vga) - v(xcore.vgb)
let det = real(vo) * imag(vd) - imag(vo) * real(vd)
let inv_a = (real(vin) * imag(vd) - imag(vin) * real(vd)) / det
let b_over_a = (real(vo) * imag(vin) - imag(vo) * real(vin)) / det
let core_cin_cf = 1 / inv_a
let core_ct_cf = b_over_a / inv_a
print core_cin_cf core_ct_cf
ac dec 50 1k 10meg
let core_db = db((v(outp) - v(outn)) / (v(sense_p) - v(sense_n)))
meas ac core_fc_hz when core_db=$corner_db fall=1
.endc

.end

stability_loop: loop gain of the regulated cascode of plate_loop
*******************************************************************************
* stability_loop.spice    Phase margin of the OTA around the main cascode
*******************************************************************************

.include $ROOT/bench/hall_plate.spice

*------------------------------------------------------------------------------
* Supply, reference and I_u
*------------------------------------------------------------------------------

vdd   vdd    0    {vdd}
iref  vdd    iref 10u
rref  vdd    iref 10meg
vbf   bfield 0    0
iiu   vdd    iu   0.3u
riu   vdd    iu   1g

xbias iref ib_gain ib_avg vcm_gain vcm_avg vdd 0 vbn_ref ib_ptat
+ bias_gen
vlg   ib_gain vdd 0
vla   ib_avg  vdd 0
vlp   ib_ptat vdd 0

*------------------------------------------------------------------------------
* plate_loop at code 0, opened at the OTA output
*------------------------------------------------------------------------------

* The cells are placed as in spice/plate_loop.spice, so that the break can
* sit between the OTA output and the cascode gates.
xlbias vbn_ref iu vcr vbp_u vbn_c vcf dump vdd 0 loop_bias
xsrc   vbn_ref vbn_c vcr vc ref x xr bias vdd 0 loop_source
xota   xr x amp vbn_ref vbp_u vcf vdd 0 loop_ota

vcode  code 0 0
xd0    code tc0 tc0_b vdd 0 driver
xu0    iu vbn_c vbp_u vcr tc0 tc0_b ref dump vdd 0 loop_unit
xu1    iu vbn_c vbp_u vcr tc0 tc0_b ref dump vdd 0 loop_unit
xu2    iu vbn_c vbp_u vcr tc0 tc0_b ref dump vdd 0 loop_unit
xu3    iu vbn_c vbp_u vcr tc0 tc0_b ref dump vdd 0 loop_unit
xu4    iu vbn_c vbp_u vcr tc0 tc0_b ref dump vdd 0 loop_unit
xu5    iu vbn_c vbp_u vcr tc0 tc0_b ref dump vdd 0 loop_unit
xu6    iu vbn_c vbp_u vcr tc0 tc0_b ref dump vdd 0 loop_unit

* Series voltage and shunt current injection (Middlebrook).
vbreak vc amp dc 0 ac 0
iinj   0  vc dc 0 ac 0

*------------------------------------------------------------------------------
* State-0 switches and plate
*------------------------------------------------------------------------------

xin    bias c0 vdd 0 vdd 0 tgate_bias
xout   c4   0  vdd 0 vdd 0 tgate
xplate c0 c1 c2 c3 c4 c5 c6 c7 bfield 0 hall_plate

*------------------------------------------------------------------------------
* Analyses
*------------------------------------------------------------------------------

.control
set noaskquit

op
let offset = 1000*(v(x) - v(xr))

* voltage injection
alter vbreak acmag = 1
ac dec 40 1 1g
let tv = -v(amp)/v(vc)

* current injection
alter vbreak acmag = 0
alter iinj acmag = 1
ac dec 40 1 1g
let iret = -i(vbreak)
let ti = -iret/(iret + 1)
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tloop_db = db(tloop)
let tloop_deg = ph(tloop)*180/pi
meas ac fc_loop when tloop_db=0 fall=1
meas ac phase_loop find tloop_deg when tloop_db=0 fall=1
meas ac a0_loop find tloop_db at=1

let pm_source_deg = (phase_loop le 0)*(180 + phase_loop) + (phase_loop gt 0)*(phase_loop - 180)
let fc_source_khz = fc_loop/1e3
let a0_source_db  = a0_loop
let ota_offset_mv = op1.offset
print pm_source_deg
print fc_source_khz
print a0_source_db
print ota_offset_mv
.endc

.end

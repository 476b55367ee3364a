plate_current: plate current from the reference through the bias path
*******************************************************************************
* plate_current.spice    Plate current and plate-source headroom, state 0
*******************************************************************************

.include $ROOT/bench/hall_plate.spice

*------------------------------------------------------------------------------
* Supply, reference and bias
*------------------------------------------------------------------------------

vdd   vdd     0 {vdd}
iref  vdd     iref 10u
rref  vdd     iref 10meg
vbf   bfield  0 0

xbias iref vbp_plate vbpc_plate ib_gain ib_avg vcm_gain vcm_avg vdd 0 bias_gen
vlg   ib_gain vdd 0
vla   ib_avg  vdd 0

*------------------------------------------------------------------------------
* Plate source, bias switches and plate
*------------------------------------------------------------------------------

xsrc   vbp_plate vbpc_plate bias vdd plate_source
xin    bias c0 vdd 0 vdd 0 tgate_bias
xout   c4   0  vdd 0 vdd 0 tgate
xplate c0 c1 c2 c3 c4 c5 c6 c7 bfield 0 hall_plate

*------------------------------------------------------------------------------
* Operating point
*------------------------------------------------------------------------------

* A margin is the drain-source voltage less Vdsat, so a negative one is triode.
.control
op
let plate_current_ua  = 1e6*i(v.xplate.vi0)
let margin_source_mv  = 1000*(v(vdd) - v(xsrc.x)
+                       - abs(@m.xsrc.xmp1.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_cascode_mv = 1000*(v(xsrc.x) - v(bias)
+                       - abs(@m.xsrc.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print plate_current_ua margin_source_mv margin_cascode_mv
.endc

.end

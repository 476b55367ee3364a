* plate_loop.spice
*******************************************************************************
* plate_loop.spice    Regulated plate-current source with code units
*******************************************************************************
* Code unit k adds its copy of I_u to the reference branch and takes 0.3 uA
* out of it when its bit is high, and sends both to the rails otherwise, so
* every unit current flows at every code. Code 0 leaves the branch on the
* one copy of the reference diode.

.subckt plate_loop vbn_ref iu tc0 tc0_b tc1 tc1_b tc2 tc2_b bias vdd vss

* biases
xbias vbn_ref iu vcr vbp_u vbn_c vcf dump vdd vss loop_bias

* source and regulation
xsrc vbn_ref vbn_c vcr vc ref x xr bias vdd vss loop_source
xota xr x vc vbn_ref vbp_u vcf vdd vss loop_ota

* code units, one for tc0, two for tc1, four for tc2
xu0 iu vbn_c vbp_u vcr tc0 tc0_b ref dump vdd vss loop_unit
xu1 iu vbn_c vbp_u vcr tc1 tc1_b ref dump vdd vss loop_unit
xu2 iu vbn_c vbp_u vcr tc1 tc1_b ref dump vdd vss loop_unit
xu3 iu vbn_c vbp_u vcr tc2 tc2_b ref dump vdd vss loop_unit
xu4 iu vbn_c vbp_u vcr tc2 tc2_b ref dump vdd vss loop_unit
xu5 iu vbn_c vbp_u vcr tc2 tc2_b ref dump vdd vss loop_unit
xu6 iu vbn_c vbp_u vcr tc2 tc2_b ref dump vdd vss loop_unit
.ends plate_loop

* channel_rig.spice
*******************************************************************************
* channel_rig.spice    Supply ramp, clock, reset, sequencer, plate and load
*******************************************************************************
* The deck that includes this sets trelease and the field source vbf. The
* specification's plate at loop code 0 is the default; a row can ask for the
* real plate and another code.
.param real=0 code=0

.include $ROOT/bench/hall_plate.spice
.include $ROOT/bench/sequencer_ctl.spice
.include $ROOT/spice/spin_matrix.spice
.include $ROOT/spice/ccia.spice
.include $ROOT/spice/averager.spice
.include $ROOT/spice/plate_loop.spice
.include $ROOT/spice/loop_drive.spice
.include $ROOT/spice/pudspin.spice

* BSIM4 bypass skips devices whose voltages barely moved, which breaks
* charge conservation on the virtual grounds of the core: keep it off
.option bypass=0

* supply ramp, reference, clock and reset
vdd vdd 0 pwl(0 0 20u {vdd})
iref vdd iref pwl(0 0 20u 10u)
rref vdd iref 10meg
vosc osc 0 1
aclk osc clk clock_500k
.model clock_500k d_osc(cntl_array=[0 1] freq_array=[500k 500k] duty_cycle=0.5
+ init_phase=0 rise_delay=2n fall_delay=2n)
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 5n} {vdd})
vtc0 tc0 0 {vdd * floor(code - 2 * floor(code / 2))}
vtc1 tc1 0 {vdd * floor(code / 2 - 2 * floor(code / 4))}
vtc2 tc2 0 {vdd * floor(code / 4)}

xseq clk rst_n tc0 tc1 tc2 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ chop reset s1e s1 s2 achop dump bridge1 bridge2 valid tc_q0 tc_q1 tc_q2 pump hold preset
+ fill vdd 0 sequencer_ctl
xplate c0 c1 c2 c3 c4 c5 c6 c7 bfield 0 hall_plate real={real}
xdut vdd 0 iref c0 c1 c2 c3 c4 c5 c6 c7 outp outn
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ chop reset s1e s1 s2 achop dump bridge1 bridge2 tc_q0 tc_q1 tc_q2 pump hold preset
+ fill pudspin

* channel load
cloadp outp 0 2p
cloadn outn 0 2p

plate_loop: plate current of the loop at code 0, settling from the ramp and after a code step
*******************************************************************************
* plate_loop.spice    Plate current from the ramp and across a code step
*******************************************************************************
* The sequencer runs the loop as in the channel: preset in reset, pump and
* sample from the settle phase on, tc latched at the first clock of a cycle.
* Clock edges rise at odd microseconds, so with the release at 56.5 us the
* cycles start at 125 us + n 1.024 ms. tc falls to 0 in the first cycle,
* which cycle 1 latches, and rises to 7 in cycle 1, which cycle 2 latches.
* The specification's plate sits in state 0.

.include $ROOT/bench/hall_plate.spice
.include $ROOT/bench/sequencer_ctl.spice
.include $ROOT/spice/plate_loop.spice
.include $ROOT/spice/loop_drive.spice
.option bypass=0

.param trelease=56.5u
.param tcycle=1024u
.param tfirst=125u
.param tstop={tfirst + 3 * tcycle + 16u}

*------------------------------------------------------------------------------
* Supply, reference, clock, reset and code
*------------------------------------------------------------------------------

vdd  vdd    0    pwl(0 0 20u {vdd})
iref vdd    iref pwl(0 0 20u 10u)
rref vdd    iref 10meg
vbf  bfield 0    0

vosc osc 0 1
aclk osc clk clock_500k
.model clock_500k d_osc(cntl_array=[0 1] freq_array=[500k 500k] duty_cycle=0.5
+ init_phase=0 rise_delay=2n fall_delay=2n)
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 5n} {vdd})
vcode code 0 pwl(0 0 20u {vdd} 300u {vdd} {300u + 5n} 0 1400u 0 {1400u + 5n} {vdd})

xseq clk rst_n code code code en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12
+ en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29
+ en30 en31 chop reset s1e s1 s2 achop dump bridge1 bridge2 valid tc_q0 tc_q1 tc_q2 pump
+ hold preset fill vdd 0 sequencer_ctl

*------------------------------------------------------------------------------
* Loop, state-0 switches and plate
*------------------------------------------------------------------------------

xdrive pump fill hold preset tc_q0 tc_q1 tc_q2 gpump gpump_b gfill gfill_b gsample gsample_b
+ gpreset gpreset_b gtc0 gtc0_b gtc1 gtc1_b gtc2 gtc2_b vdd 0 loop_drive
xbias iref ib_gain ib_avg vcm_gain vcm_avg vdd 0 vbn_ref ib_ptat
+ bias_gen
vlg ib_gain vdd 0
vla ib_avg  vdd 0
xptat  ib_ptat gpump gpump_b gfill gfill_b gsample gsample_b gpreset gpreset_b iu vdd 0
+ ptat_ref
xloop  vbn_ref iu gtc0 gtc0_b gtc1 gtc1_b gtc2 gtc2_b bias vdd 0 plate_loop
xin    bias c0 vdd 0 vdd 0 tgate_bias
xout   c4   0  vdd 0 vdd 0 tgate
xplate c0 c1 c2 c3 c4 c5 c6 c7 bfield 0 hall_plate

.save i(v.xplate.vi0) v(vdd) v(iref) v(tc_q0)

.tran 0.1u {tstop} 0 1u

.control
set noaskquit
run
let plate = i(v.xplate.vi0)
let pin = 10u + (v(vdd) - v(iref)) / 10meg

* the code as latched, to show each step where it is expected
meas tran code_low when v(tc_q0)=0.9 fall=1
meas tran code_high when v(tc_q0)=0.9 rise=2
let code_low_us = 1e6 * code_low
let code_high_us = 1e6 * code_high
print code_low_us code_high_us

* half-period averages: the first cycle, the end of cycle 0 (code 7),
* code 0 in cycle 1, one cycle after the step and the end of the run
let t_ramp = 125u
let t_ramp_final = 125u + 1024u - 16u
let t_zero = 125u + 2 * 1024u - 16u
let t_step = 125u + 3 * 1024u - 16u
let t_step_final = 125u + 3 * 1024u
let t_ramp_end = t_ramp + 16u
let t_ramp_final_end = t_ramp_final + 16u
let t_zero_end = t_zero + 16u
let t_step_end = t_step + 16u
let t_step_final_end = t_step_final + 16u
meas tran plate_ramp avg plate from=$&t_ramp to=$&t_ramp_end
meas tran plate_ramp_final avg plate from=$&t_ramp_final to=$&t_ramp_final_end
meas tran plate_zero avg plate from=$&t_zero to=$&t_zero_end
meas tran pin_zero avg pin from=$&t_zero to=$&t_zero_end
meas tran plate_step avg plate from=$&t_step to=$&t_step_end
meas tran plate_step_final avg plate from=$&t_step_final to=$&t_step_final_end

let plate_current_ua = 1e6 * plate_zero
let pin_current_ua = 1e6 * pin_zero
let plate_current_error_pct = 100 * (plate_zero / (10 * pin_zero) - 1)
let settle_ramp_error_pct = 100 * abs(plate_ramp / plate_ramp_final - 1)
let settle_step_error_pct = 100 * abs(plate_step / plate_step_final - 1)
let code_step_ua = 1e6 * (plate_step_final - plate_zero)
print plate_current_ua pin_current_ua plate_current_error_pct
print settle_ramp_error_pct settle_step_error_pct code_step_ua
.endc
.end

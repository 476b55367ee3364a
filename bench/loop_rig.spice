* loop_rig.spice
*******************************************************************************
* loop_rig.spice    Plate-current loop in state 0 with a static code
*******************************************************************************
* The including deck sets code, real, tstop and the time tflip at which the
* field flips. The loop's gates come from
* the channel's own drivers, on the sequencer's timing: preset until 48 us,
* then the sample from t = 0 to 1 us and the pump from t = 2 to 3 us of
* every 16 us half-period, with the flying capacitor's refill outside the
* pump.

.include $ROOT/bench/hall_plate.spice
.include $ROOT/spice/plate_loop.spice
.include $ROOT/spice/loop_drive.spice
.param real=1 code=4 bfield=0.04
.param tpreset=48u
.param tflip=1

*------------------------------------------------------------------------------
* Supply, reference and field
*------------------------------------------------------------------------------

vdd  vdd    0    pwl(0 0 20u {vdd})
iref vdd    iref pwl(0 0 20u 10u)
rref vdd    iref 10meg
vbf  bfield 0    pwl(0 {bfield} {tflip} {bfield} {tflip + 0.5u} {-bfield})

*------------------------------------------------------------------------------
* Loop controls
*------------------------------------------------------------------------------

vpump   pump   0 pulse(0 {vdd} {tpreset + 2u} 2n 2n {1u - 2n} 16u)
vfill   fill   0 pulse({vdd} 0 {tpreset + 2u} 2n 2n {1u - 2n} 16u)
vsample sample 0 pulse(0 {vdd} {tpreset} 2n 2n {1u - 2n} 16u)
vpreset preset 0 pwl(0 0 20u {vdd} {tpreset} {vdd} {tpreset + 2n} 0)
vtc0    tc0    0 {vdd * floor(code - 2 * floor(code / 2))}
vtc1    tc1    0 {vdd * floor(code / 2 - 2 * floor(code / 4))}
vtc2    tc2    0 {vdd * floor(code / 4)}

xdrive pump fill sample preset tc0 tc1 tc2 gpump gpump_b gfill gfill_b gsample gsample_b
+ gpreset gpreset_b gtc0 gtc0_b gtc1 gtc1_b gtc2 gtc2_b vdd 0 loop_drive

*------------------------------------------------------------------------------
* Bias, loop, state-0 switches and plate
*------------------------------------------------------------------------------

xbias iref ib_gain ib_avg vcm_gain vcm_avg vdd 0 vbn_ref ib_ptat
+ bias_gen
vlg ib_gain vdd 0
vla ib_avg  vdd 0

xptat  ib_ptat gpump gpump_b gfill gfill_b gsample gsample_b gpreset gpreset_b iu vdd 0
+ ptat_ref
xloop  vbn_ref iu gtc0 gtc0_b gtc1 gtc1_b gtc2 gtc2_b bias vdd 0 plate_loop
xin    bias c0 vdd 0 vdd 0 tgate_bias
xout   c4   0  vdd 0 vdd 0 tgate
xplate c0 c1 c2 c3 c4 c5 c6 c7 bfield 0 hall_plate real={real}

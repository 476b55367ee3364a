Sequencer co-simulation driving break-before-make gate drivers
*==============================================================================
* sequencer_demo.spice    Sequencer RTL through drivers, first cycle
*==============================================================================

.option num_threads=1
.include $ROOT/bench/sequencer_ctl.spice
.include $ROOT/build/xschem/driver.spice
.include $ROOT/build/xschem/tgate.spice

*------------------------------------------------------------------------------
* Supply, clock and reset
*------------------------------------------------------------------------------

vdd     vdd       0  {vdd}
vosc    osc       0  1
aclock  osc       clk  clock_500k
.model clock_500k d_osc(cntl_array=[0 1] freq_array=[500k 500k] duty_cycle=0.5
+ init_phase=0 rise_delay=2n fall_delay=2n)
vreset  rst_n     0  pwl(0 0 10.3u 0 10.305u {vdd})

*------------------------------------------------------------------------------
* Sequencer
*------------------------------------------------------------------------------

* loop code 0, the channel's default
vcode   code      0  0

xctl clk rst_n code code code
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30
+ en31 chop reset s1e s1 s2 achop dump bridge1 bridge2 valid tc_q0 tc_q1 tc_q2 pump hold
+ preset fill vdd 0 sequencer_ctl

*------------------------------------------------------------------------------
* Drivers and loads
*------------------------------------------------------------------------------

* Bias-in c0 and c1: the gate load of the low-threshold switch as capacitors
xdrive_en0  en0  en0_gate  en0_gate_b  vdd 0 driver
cen0        en0_gate   0 30f
cen0_b      en0_gate_b 0 150f
xdrive_en1  en1  en1_gate  en1_gate_b  vdd 0 driver
cen1        en1_gate   0 30f
cen1_b      en1_gate_b 0 150f

* Sense switches: sense_p c2, c3 and c6, sense_n c2
vsense      sense_src 0 0.4
rsense_p    sense_p   0 100k
rsense_n    sense_n   0 100k
xdrive_en18 en18 en18_gate en18_gate_b vdd 0 driver
xswitch_en18 sense_src sense_p en18_gate en18_gate_b vdd 0 tgate
xdrive_en19 en19 en19_gate en19_gate_b vdd 0 driver
xswitch_en19 sense_src sense_p en19_gate en19_gate_b vdd 0 tgate
xdrive_en22 en22 en22_gate en22_gate_b vdd 0 driver
xswitch_en22 sense_src sense_p en22_gate en22_gate_b vdd 0 tgate
xdrive_en26 en26 en26_gate en26_gate_b vdd 0 driver
xswitch_en26 sense_src sense_n en26_gate en26_gate_b vdd 0 tgate

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

* Release at 10.3 us, so settling starts at the clock edge at 11 us and
* t = 0 of the first cycle is 64 us later, at 75 us. The first state change
* opens sense_p c6 and closes bias-in c1 at 204 us, then opens bias-in c0
* and closes sense_p c3 at 205 us. The first output window is 1104 us to
* 1113 us.
.save v(vdd) v(reset) v(valid) i(vdd) v(en0_gate) v(en1_gate) v(en18_gate)
+ v(en19_gate) v(en22_gate) v(en26_gate)
.tran 1n 1.2m 0 0.2u

.control
run
let level = vecmax(v(vdd))
let half  = level / 2

meas tran reset_fall     when v(reset)=half fall=1
meas tran valid_rise     when v(valid)=half rise=1
meas tran valid_fall     when v(valid)=half fall=1
meas tran valid_area     integ v(valid) from=0 to=1.2m
meas tran sense_p_c2     find v(en18_gate) at=5u
meas tran sense_n_c2     find v(en26_gate) at=5u
meas tran sense_open     when v(en22_gate)=half fall=1 td=203.5u
meas tran bias_make      when v(en1_gate)=half rise=1 td=203.5u
meas tran bias_break     when v(en0_gate)=half fall=1 td=204.5u
meas tran sense_make     when v(en19_gate)=half rise=1 td=204.5u
meas tran supply         avg i(vdd) from=75u to=1099u

let reset_fall_us    = reset_fall * 1e6
let valid_rise_us    = valid_rise * 1e6
let valid_width_us   = (valid_fall - valid_rise) * 1e6
let valid_pulses     = valid_area / (level * 9e-6)
let reset_sense_p_v  = sense_p_c2
let reset_sense_n_v  = sense_n_c2
let bbm_make_ns      = (bias_make - sense_open) * 1e9
let bbm_break_ns     = (sense_make - bias_break) * 1e9
let drivers_ua       = -supply * 1e6
print reset_fall_us valid_rise_us valid_width_us valid_pulses
print reset_sense_p_v reset_sense_n_v
print bbm_make_ns bbm_break_ns drivers_ua
.endc

.end

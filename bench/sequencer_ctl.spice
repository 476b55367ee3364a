*==============================================================================
* sequencer_ctl.spice    Sequencer RTL in d_cosim with logic bridges
*==============================================================================

.subckt sequencer_ctl clk rst_n tc0 tc1 tc2 en0 en1 en2 en3 en4 en5 en6 en7 en8
+ en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23
+ en24 en25 en26 en27 en28 en29 en30 en31 chop reset s1e s1 s2 achop dump
+ bridge1 bridge2 valid tc_q0 tc_q1 tc_q2 pump hold preset fill vdd vss

*------------------------------------------------------------------------------
* Inputs
*------------------------------------------------------------------------------

* clk is a digital node: the 500 kHz clock reaches nothing but this logic,
* and an analog clock would only add breakpoints. One threshold at
* mid-supply for rst_n and tc: a band of unknown would turn an edge into
* 0-x-1.
ainputs [rst_n tc0 tc1 tc2] [rst_n_d tc0_d tc1_d tc2_d] input_bridge
.model input_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1n fall_delay=1n)

*------------------------------------------------------------------------------
* Sequencer
*------------------------------------------------------------------------------

* The Verilator model takes its ports in the order of vlnggen's headers,
* most significant bit first: in = {tc[2:0], rst_n, clk}, then en[31:0]
* ahead of control = {fill ... chop}. Verilator lists ports of one word
* size in the order of their declaration and smaller words first, so this
* order must follow any change of width.
asequencer [tc2_d tc1_d tc0_d rst_n_d clk] [en31_d en30_d en29_d en28_d en27_d en26_d
+ en25_d en24_d en23_d en22_d en21_d en20_d en19_d en18_d en17_d en16_d en15_d en14_d
+ en13_d en12_d en11_d en10_d en9_d en8_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d
+ fill_d preset_d hold_d pump_d tc_q2_d tc_q1_d tc_q0_d bridge2_d bridge1_d valid_d dump_d
+ achop_d s2_d s1_d s1e_d reset_d chop_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so"

*------------------------------------------------------------------------------
* Outputs
*------------------------------------------------------------------------------

aoutputs [en0_d en1_d en2_d en3_d en4_d en5_d en6_d en7_d en8_d en9_d en10_d
+ en11_d en12_d en13_d en14_d en15_d en16_d en17_d en18_d en19_d en20_d en21_d
+ en22_d en23_d en24_d en25_d en26_d en27_d en28_d en29_d en30_d en31_d chop_d
+ reset_d s1e_d s1_d s2_d achop_d dump_d bridge1_d bridge2_d valid_d tc_q0_d
+ tc_q1_d tc_q2_d pump_d hold_d preset_d fill_d] [en0 en1 en2 en3 en4 en5 en6 en7 en8
+ en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23
+ en24 en25 en26 en27 en28 en29 en30 en31 chop reset s1e s1 s2 achop dump
+ bridge1 bridge2 valid tc_q0 tc_q1 tc_q2 pump hold preset fill] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=2n t_fall=2n)

.ends sequencer_ctl

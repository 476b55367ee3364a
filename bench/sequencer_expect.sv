//==============================================================================
// sequencer_expect.sv    Sequencer outputs expected from the timing table
//==============================================================================

`timescale 1ns / 1ps

package sequencer_expect;

  // Output lines, in the order of the phase log's vector
  typedef struct packed {
    logic       fill;
    logic       preset;
    logic       hold;
    logic       pump;
    logic       bridge2;
    logic       bridge1;
    logic       valid;
    logic       dump;
    logic       achop;
    logic       s2;
    logic       s1;
    logic       s1e;
    logic       reset;
    logic       chop;
    logic [7:0] sense_n;
    logic [7:0] sense_p;
    logic [7:0] bias_out;
    logic [7:0] bias_in;
  } lines_t;

  localparam int STEPS         = 16;   // clock edges in a half-period
  localparam int HALVES        = 64;   // half-periods in a cycle
  localparam int SETTLE_HALVES = 4;

  function automatic logic [7:0] contact(input int index);
    return 8'b1 << (index & 7);
  endfunction

  // Roles of state s with chop h
  function automatic lines_t roles(input int state, input int chop);
    lines_t result;
    result          = '0;
    result.bias_in  = contact(state);
    result.bias_out = contact(state + 4);
    result.sense_p  = contact(state + 2 + 4 * chop);
    result.sense_n  = contact(state + 6 + 4 * chop);
    result.chop     = chop[0];
    return result;
  endfunction

  // While rst_n is low and through the synchroniser
  function automatic lines_t in_reset();
    lines_t result;
    result         = roles(0, 0);
    result.sense_p = contact(2);
    result.sense_n = contact(2);
    result.reset   = 1'b1;
    result.s1e     = 1'b1;
    result.s1      = 1'b1;
    result.dump    = 1'b1;
    result.bridge2 = 1'b1;
    result.preset  = 1'b1;
    result.fill    = 1'b1;
    return result;
  endfunction

  // Settle phase, with bridge2 closed at t = 2 and bridge1 from t = 4
  function automatic lines_t in_settle(input int t);
    lines_t result;
    result         = in_reset();
    result.reset   = 1'b0;
    result.preset  = 1'b0;
    result.pump    = t == 2;
    result.fill    = t != 2;
    result.hold    = t == 0;
    result.s1e     = t >= 4;
    result.s1      = t < 1 || t >= 4;
    result.s2      = t == 2;
    result.bridge1 = t >= 4;
    result.bridge2 = t == 2;
    return result;
  endfunction

  // Time t (edges from the sampling edge) of half-period `half` of a cycle,
  // cycle 0 being the first after the settle phase
  function automatic lines_t in_cycle(input int cycle, input int half, input int t);
    lines_t now, previous, result;
    int     state;

    state = half / 8;
    now   = roles(state, half % 2);
    if (cycle == 0 && half == 0) previous = in_reset();
    else                         previous = roles(((half + HALVES - 1) % HALVES) / 8, (half + 1) % 2);

    result          = '0;
    result.bias_in  = (t >= 1 ? now.bias_in  : 8'd0) | (t < 2 ? previous.bias_in  : 8'd0);
    result.bias_out = (t >= 1 ? now.bias_out : 8'd0) | (t < 2 ? previous.bias_out : 8'd0);
    result.sense_p  = t < 1 ? previous.sense_p : t < 2 ? 8'd0 : now.sense_p;
    result.sense_n  = t < 1 ? previous.sense_n : t < 2 ? 8'd0 : now.sense_n;
    result.chop     = t < 2 ? previous.chop : now.chop;
    result.s1e      = t >= 4;
    result.s1       = t < 1 || t >= 4;
    result.s2       = t == 2;

    // achop leaves the settle phase low and toggles once a state
    result.achop    = (state % 2 == 0) ^ (half % 8 == 0 && t < 4);

    result.dump     = half == 0 && t >= 14;
    result.valid    = cycle >= 1 && half == 0 && t >= 5 && t < 14;
    result.pump     = t == 2;
    result.fill     = t != 2;
    result.hold     = t == 0;

    // bridge plates held on vcm
    result.bridge2  = 1'b1;
    return result;
  endfunction

  // Lines that differ, as "name seen/expected" pairs
  function automatic string differences(input lines_t seen, input lines_t expected);
    string result;
    result = "";
    if (seen.bias_in  !== expected.bias_in)  result = {result, $sformatf(" bias_in %b/%b",  seen.bias_in,  expected.bias_in)};
    if (seen.bias_out !== expected.bias_out) result = {result, $sformatf(" bias_out %b/%b", seen.bias_out, expected.bias_out)};
    if (seen.sense_p  !== expected.sense_p)  result = {result, $sformatf(" sense_p %b/%b",  seen.sense_p,  expected.sense_p)};
    if (seen.sense_n  !== expected.sense_n)  result = {result, $sformatf(" sense_n %b/%b",  seen.sense_n,  expected.sense_n)};
    if (seen.chop     !== expected.chop)     result = {result, $sformatf(" chop %b/%b",     seen.chop,     expected.chop)};
    if (seen.reset    !== expected.reset)    result = {result, $sformatf(" reset %b/%b",    seen.reset,    expected.reset)};
    if (seen.s1e      !== expected.s1e)      result = {result, $sformatf(" s1e %b/%b",      seen.s1e,      expected.s1e)};
    if (seen.s1       !== expected.s1)       result = {result, $sformatf(" s1 %b/%b",       seen.s1,       expected.s1)};
    if (seen.s2       !== expected.s2)       result = {result, $sformatf(" s2 %b/%b",       seen.s2,       expected.s2)};
    if (seen.achop    !== expected.achop)    result = {result, $sformatf(" achop %b/%b",    seen.achop,    expected.achop)};
    if (seen.dump     !== expected.dump)     result = {result, $sformatf(" dump %b/%b",     seen.dump,     expected.dump)};
    if (seen.valid    !== expected.valid)    result = {result, $sformatf(" valid %b/%b",    seen.valid,    expected.valid)};
    if (seen.bridge1  !== expected.bridge1)  result = {result, $sformatf(" bridge1 %b/%b",  seen.bridge1,  expected.bridge1)};
    if (seen.bridge2  !== expected.bridge2)  result = {result, $sformatf(" bridge2 %b/%b",  seen.bridge2,  expected.bridge2)};
    if (seen.pump     !== expected.pump)     result = {result, $sformatf(" pump %b/%b",     seen.pump,     expected.pump)};
    if (seen.hold     !== expected.hold)     result = {result, $sformatf(" hold %b/%b",     seen.hold,     expected.hold)};
    if (seen.preset   !== expected.preset)   result = {result, $sformatf(" preset %b/%b",   seen.preset,   expected.preset)};
    if (seen.fill     !== expected.fill)     result = {result, $sformatf(" fill %b/%b",     seen.fill,     expected.fill)};
    return result;
  endfunction

endpackage

//==============================================================================
// sequencer.sv    Spin, chop, sample and dump phase generator
//==============================================================================

module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  tc,
  output logic [31:0] en,
  output logic        chop,
  output logic        reset,
  output logic        s1e,
  output logic        s1,
  output logic        s2,
  output logic        achop,
  output logic        dump,
  output logic        bridge1,
  output logic        bridge2,
  output logic        valid,
  output logic [2:0]  tc_q,
  output logic        pump,
  output logic        fill,
  output logic        hold,
  output logic        preset
);

  //----------------------------------------------------------------------------
  // Switch pattern
  //----------------------------------------------------------------------------

  // en holds four roles of eight contacts: en[8*role + contact]
  typedef struct packed {
    logic       pump;
    logic       fill;
    logic       hold;
    logic [7:0] sense_n;
    logic [7:0] sense_p;
    logic [7:0] bias_out;
    logic [7:0] bias_in;
    logic       chop;
    logic       s1e;
    logic       s1;
    logic       s2;
    logic       achop;
    logic       dump;
    logic       bridge1;
    logic       bridge2;
    logic       valid;
  } phases_t;

  // State 0 bias, both sense roles on c2, Cs tracking, Ci dumped
  localparam logic [2:0] RESET_SENSE = 3'd2;
  localparam phases_t RESET_PHASES = {
    1'b0,          // pump
    1'b1,          // fill
    1'b0,          // hold
    8'b0000_0100,  // sense_n c2
    8'b0000_0100,  // sense_p c2
    8'b0001_0000,  // bias_out c4
    8'b0000_0001,  // bias_in c0
    1'b0,          // chop
    1'b1,          // s1e
    1'b1,          // s1
    1'b0,          // s2
    1'b0,          // achop
    1'b1,          // dump
    1'b0,          // bridge1
    1'b1,          // bridge2
    1'b0           // valid
  };

  // Settling after reset: four half-periods in the reset pattern, while the
  // bridge capacitors lie across Cf from t = 4 and are emptied onto vcm at
  // t = 2, which stores the core offset on Cin. Outside the settling bridge2
  // holds both plates on vcm, so they never float beside a virtual ground.
  localparam logic [8:0] SETTLE_END = 9'd31;

  function automatic phases_t settle_pattern(input logic [3:0] t);
    phases_t result;
    result         = RESET_PHASES;
    result.s1e     = t >= 4'd4;
    result.s1      = t == 4'd0 || t >= 4'd4;
    result.s2      = t == 4'd2;
    result.bridge1 = t >= 4'd4;
    result.bridge2 = t == 4'd2;
    result.pump    = t == 4'd2;
    result.fill    = t != 4'd2;
    result.hold    = t == 4'd0;
    settle_pattern = result;
  endfunction

  function automatic logic [7:0] contact(input logic [2:0] index);
    contact = 8'b1 << index;
  endfunction

  // Pattern at time t (us, 0 to 15) of half-period `half` of the cycle. Until
  // a whole cycle has been integrated, the half-period before the first one
  // is the reset pattern.
  function automatic phases_t pattern(input logic [5:0] half, input logic [3:0] t,
                                      input logic integrated, input logic withheld);
    phases_t    result;
    logic [2:0] state, previous_state;
    logic       from_reset, state_start;

    state          = half[5:3];
    state_start    = half[2:0] == 3'd0;
    from_reset     = !integrated && half == 6'd0;
    previous_state = state_start && !from_reset ? state - 3'd1 : state;

    // New bias makes at t = 1, old bias breaks at t = 2
    result.bias_in  = (t >= 4'd1 ? contact(state) : 8'd0)
                    | (t <  4'd2 ? contact(previous_state) : 8'd0);
    result.bias_out = (t >= 4'd1 ? contact(state + 3'd4) : 8'd0)
                    | (t <  4'd2 ? contact(previous_state + 3'd4) : 8'd0);

    // Sense roles float from t = 1 to t = 2
    if (t >= 4'd2) begin
      result.sense_p = contact(state + 3'd2 + {half[0], 2'b00});
      result.sense_n = contact(state + 3'd6 + {half[0], 2'b00});
      result.chop    = half[0];
    end else if (from_reset) begin
      result.sense_p = t == 4'd0 ? contact(RESET_SENSE) : 8'd0;
      result.sense_n = t == 4'd0 ? contact(RESET_SENSE) : 8'd0;
      result.chop    = 1'b0;
    end else begin
      result.sense_p = t == 4'd0 ? contact(previous_state + 3'd2 + {~half[0], 2'b00}) : 8'd0;
      result.sense_n = t == 4'd0 ? contact(previous_state + 3'd6 + {~half[0], 2'b00}) : 8'd0;
      result.chop    = ~half[0];
    end

    // Sample, transfer and track
    result.s1e = t >= 4'd4;
    result.s1  = t == 4'd0 || t >= 4'd4;
    result.s2  = t == 4'd2;

    // achop toggles once a state, at t = 4 of its first half-period
    result.achop = ~state[0] ^ (state_start && t < 4'd4);

    // Output window and dump in the first half-period of a cycle
    result.dump  = half == 6'd0 && t >= 4'd14;
    result.valid = half == 6'd0 && integrated && !withheld && t >= 4'd5 && t < 4'd14;

    // Loop pump with the transfer. Its sample tracks from t = 0 to t = 1, 13 us
    // after the pump, when the integrator has settled, and on edges that
    // already exist.
    result.pump = t == 4'd2;
    result.fill = t != 4'd2;
    result.hold = t == 4'd0;

    result.bridge1 = 1'b0;
    result.bridge2 = 1'b1;

    pattern = result;
  endfunction

  //----------------------------------------------------------------------------
  // Cycle counter
  //----------------------------------------------------------------------------

  // count[2:0] clock in the half-period, [3] chop, [5:4] chop period, [8:6] state
  logic [8:0] count, next_count;
  logic       integrated, next_integrated;
  logic       settling, next_settling;

  // rst_n comes from power-on logic with no known phase to the clock. It is
  // asserted at once and released through two flops, so a release inside a
  // flop's recovery window costs at most one clock and never the settling.
  logic release_meta, rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, release_meta} <= 2'b00;
    else        {rst_sync_n, release_meta} <= {release_meta, 1'b1};

  // The first rising edge after rst_sync_n rises starts the settling; the
  // first rising edge after it is t = 0 of the first cycle.
  assign next_settling   = reset || (settling && count != SETTLE_END);
  assign next_count      = reset || (settling && count == SETTLE_END) ? 9'd0 : count + 9'd1;
  assign next_integrated = integrated || (!reset && !settling && next_count == 9'd0);

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      reset      <= 1'b1;
      settling   <= 1'b0;
      count      <= 9'd0;
      integrated <= 1'b0;
    end else begin
      reset      <= 1'b0;
      settling   <= next_settling;
      count      <= next_count;
      integrated <= next_integrated;
    end

  //----------------------------------------------------------------------------
  // Plate-current loop code
  //----------------------------------------------------------------------------

  // tc is a static pin with no phase to the clock, so it passes two flops
  // before it is latched. In reset tc_q shows tc itself, so that the loop's
  // code is known from power-up on.
  logic [2:0] tc_meta, tc_sync, tc_latched;
  logic       cycle_start, code_changed, withheld;

  assign cycle_start = !reset && !next_settling && next_count == 9'd0;

  always_ff @(posedge clk) {tc_sync, tc_meta} <= {tc_meta, tc};

  always_ff @(posedge clk)
    if (reset || cycle_start) tc_latched <= tc_sync;

  // The cycle that starts with a new code integrates while the loop settles,
  // so the window that presents it has valid low.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      code_changed <= 1'b0;
      withheld     <= 1'b0;
    end else if (cycle_start) begin
      code_changed <= tc_sync != tc_latched;
      withheld     <= code_changed;
    end

  assign tc_q = reset ? tc : tc_latched;

  //----------------------------------------------------------------------------
  // Dual-edge outputs
  //----------------------------------------------------------------------------

  // Each output is rising ^ falling, so even-t events come from the rising
  // edge and odd-t events from the falling edge, and only one register of a
  // pair changes at an edge, which keeps the XOR free of glitches.
  phases_t rising, falling, phases;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) rising <= RESET_PHASES;
    else if (next_settling)
                rising <= settle_pattern({next_count[2:0], 1'b0}) ^ falling;
    else        rising <= pattern(next_count[8:3], {next_count[2:0], 1'b0},
                                  next_integrated, cycle_start ? code_changed : withheld)
                                  ^ falling;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) falling <= '0;
    else if (settling) falling <= settle_pattern({count[2:0], 1'b1}) ^ rising;
    else if (!reset) falling <= pattern(count[8:3], {count[2:0], 1'b1},
                                        integrated, withheld) ^ rising;

  assign phases = rising ^ falling;

  assign en    = {phases.sense_n, phases.sense_p, phases.bias_out, phases.bias_in};
  assign chop  = phases.chop;
  assign s1e   = phases.s1e;
  assign s1    = phases.s1;
  assign s2    = phases.s2;
  assign achop = phases.achop;
  assign dump  = phases.dump;
  assign bridge1 = phases.bridge1;
  assign bridge2 = phases.bridge2;
  assign valid = phases.valid;
  assign pump  = phases.pump;
  assign fill  = phases.fill;
  assign hold  = phases.hold;
  assign preset = reset;

endmodule

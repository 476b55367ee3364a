//==============================================================================
// sequencer_tb.sv    Phase log and invariant checks of the sequencer
//==============================================================================

`timescale 1ns / 1ps

module sequencer_tb #(parameter time RELEASE = 10300);

  localparam time PERIOD   = 2000;     // 500 kHz
  localparam time HALF     = 16000;
  localparam time CYCLE    = 64 * HALF;
  localparam int  CYCLES   = 2;
  localparam time SETTLE   = 4 * HALF;

  // Rising edges are at PERIOD/2 + k PERIOD. A release on an edge may be
  // taken by that edge or by the next one.
  localparam time FIRST_EDGE = ((RELEASE - PERIOD / 2) / PERIOD + 1) * PERIOD + PERIOD / 2;
  localparam bit  ON_EDGE    = (RELEASE - PERIOD / 2) % PERIOD == 0;
  localparam time EARLIEST   = (ON_EDGE ? FIRST_EDGE - PERIOD : FIRST_EDGE) + 2 * PERIOD + SETTLE;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [31:0] en;
  logic        chop, reset, s1e, s1, s2, achop, dump, bridge1, bridge2, valid;
  logic [2:0]  tc = 3'd0;
  logic [2:0]  tc_q;
  logic        pump, fill, hold, preset;

  sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // rst_n starts unknown, so that its fall is an edge for every register
  initial begin
    #10 rst_n = 1'b0;
    #(RELEASE - 10) rst_n = 1'b1;
  end

  // Icarus mishandles $isunknown on a concatenation, so the lines are one vector
  wire [41:0] lines = {bridge2, bridge1, valid, dump, achop, s2, s1, s1e, reset, chop, en};

  //----------------------------------------------------------------------------
  // Event log
  //----------------------------------------------------------------------------

  time cycle_start = 0;
  // The first cycle starts after four half-periods of settling
  always @(negedge reset) if (rst_n) cycle_start = $time + SETTLE;

  function automatic string line_name(input int index);
    case (index)
      32:      return "chop";
      33:      return "reset";
      34:      return "s1e";
      35:      return "s1";
      36:      return "s2";
      37:      return "achop";
      38:      return "dump";
      39:      return "valid";
      40:      return "bridge1";
      41:      return "bridge2";
      default: case (index / 8)
                 0:       return $sformatf("bias_in c%0d", index % 8);
                 1:       return $sformatf("bias_out c%0d", index % 8);
                 2:       return $sformatf("sense_p c%0d", index % 8);
                 default: return $sformatf("sense_n c%0d", index % 8);
               endcase
    endcase
  endfunction

  // chop, reset, achop and valid are levels, the rest are switches
  function automatic string event_name(input int index, input bit value);
    if (index == 32 || index == 33 || index == 37 || index == 39) return value ? "rises" : "falls";
    return value ? "closes" : "opens";
  endfunction

  // Only the release, the first state change and the first cycle boundary
  function automatic bit logged(input time now);
    time since = now - cycle_start;
    if (cycle_start == 0) return now >= RELEASE;
    return since < 6000
        || (since >= 8 * HALF - 1000 && since < 8 * HALF + 6000)
        || (since >= CYCLE - 1000 && since < CYCLE + HALF + 1000);
  endfunction

  initial begin
    logic [41:0] last;
    string       closed;

    #(RELEASE - 1);
    closed = "";
    for (int index = 0; index < 42; index++)
      if (lines[index] && index != 33) closed = {closed, closed == "" ? "" : ", ", line_name(index)};
    $display("In reset: reset high, closed: %s", closed);
    $display("   time us  cycle  half    t  line         event");

    last = lines;
    forever begin
      @(lines);
      #0;
      if (logged($time))
        for (int index = 0; index < 42; index++)
          if (lines[index] !== last[index])
            $display("%10.3f  %5d %5d %4d  %-12s %s", $time / 1000.0,
                     ($time - cycle_start) / CYCLE, (($time - cycle_start) % CYCLE) / HALF,
                     (($time - cycle_start) % HALF) / 1000, line_name(index),
                     event_name(index, lines[index]));
      last = lines;
    end
  end

  //----------------------------------------------------------------------------
  // Invariants, sampled between edges
  //----------------------------------------------------------------------------

  int checks = 0, failures = 0, valid_pulses = 0;
  time first_valid = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 10) $display("FAIL at %0.3f us: %s", $time / 1000.0, message);
    end
  endtask

  always @(posedge valid) begin
    valid_pulses++;
    if (first_valid == 0) first_valid = $time;
  end

  // Transfers of the settle phase, from the fall of reset to the first cycle
  int settle_transfers = 0;
  always @(posedge bridge2) if (cycle_start != 0 && $time < cycle_start) settle_transfers++;

  initial begin
    #(PERIOD / 4);
    forever begin
      logic [7:0] bias_in, bias_out, sense_p, sense_n;
      {sense_n, sense_p, bias_out, bias_in} = en;

      check(!$isunknown(lines), "unknown output");
      check($countones(bias_in) >= 1 && $countones(bias_in) <= 2
            && $countones(bias_out) == $countones(bias_in),
            "bias pair open, or bias roles not in pairs");
      check($countones(bias_in) == 1 || (sense_p == 0 && sense_n == 0),
            "sense role on while two bias pairs are on");
      check($countones(sense_p) <= 1 && $countones(sense_n) <= 1, "two contacts on one sense role");
      if (!rst_n)
        check(en == 32'h0404_1001 && reset && dump && !valid && !chop,
              "reset pattern: state 0 bias, both sense roles on c2, dump closed");
      #(PERIOD / 2);
    end
  end

  //----------------------------------------------------------------------------
  // End of run
  //----------------------------------------------------------------------------

  initial begin
    #(RELEASE + SETTLE + CYCLES * CYCLE + HALF);
    // two synchroniser flops, then the settling
    check(cycle_start == EARLIEST || (ON_EDGE && cycle_start == EARLIEST + PERIOD),
          "cycle does not start four half-periods after the synchronised release");
    check(settle_transfers == 4, $sformatf("%0d bridge transfers in the settle phase, 4 expected",
                                           settle_transfers));
    check(valid_pulses == CYCLES, $sformatf("%0d valid pulses, %0d expected", valid_pulses, CYCLES));
    check(first_valid == cycle_start + CYCLE + 5000, "first valid window not at t = 5 of the second cycle");
    $display("release %0.3f us, cycle start %0.3f us, settle transfers %0d, first valid %0.3f us, valid pulses %0d",
             RELEASE / 1000.0, cycle_start / 1000.0, settle_transfers, first_valid / 1000.0,
             valid_pulses);
    $display("%0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "sequencer_tb failed");
    $finish;
  end

endmodule

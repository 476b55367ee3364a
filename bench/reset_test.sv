//==============================================================================
// reset_test.sv    Sequencer reset at any point and release phase
//==============================================================================

`timescale 1ns / 1ps

module reset_test;

  import sequencer_expect::*;

  localparam time PERIOD       = 2000;     // 500 kHz
  localparam time STEP         = PERIOD / 2;
  localparam time OFFSET       = 250;      // samples follow each edge by this
  localparam time HOLD         = 7000;     // least time with rst_n low
  localparam int  SETTLE_STEPS = SETTLE_HALVES * STEPS;
  localparam int  CYCLE_STEPS  = HALVES * STEPS;
  localparam int  RUNS         = 6;
  localparam int  LISTED       = 200;      // failures printed in full

  // Run 0 starts from power-on. Each later run asserts rst_n in the second
  // cycle of the run before it, at a time counted from that run's first
  // cycle, and releases it at a phase counted from a rising edge.
  function automatic time assertion(input int index);
    case (index)
      1:       return (CYCLE_STEPS + 14) * STEP + 500;             // dump closed
      2:       return (CYCLE_STEPS + 5 * STEPS + 7) * STEP + 500;  // mid-half-period
      3:       return (CYCLE_STEPS + 8 * STEPS + 1) * STEP;        // fall closing a new bias pair
      4:       return (CYCLE_STEPS + 5) * STEP + 200;              // valid high
      default: return (CYCLE_STEPS + 16 * STEPS + 2) * STEP;       // rise closing the sense roles
    endcase
  endfunction

  function automatic time release_time(input int index, input time rise);
    case (index)
      1:       return rise;                // on the rising edge
      2:       return rise + 500;          // clock high
      3:       return rise + STEP;         // on the falling edge
      4:       return rise - 1;            // just before the rising edge
      default: return rise + 1;            // just after the rising edge
    endcase
  endfunction

  logic        clk = 1'b0;
  logic        rst_n;
  logic [2:0]  tc = 3'd5;
  logic [31:0] en;
  logic        chop, reset, s1e, s1, s2, achop, dump, bridge1, bridge2, valid;
  logic [2:0]  tc_q;
  logic        pump, fill, hold, preset;

  sequencer dut (.*);

  // Icarus mishandles $isunknown on a concatenation, so the lines are one
  // vector. tc_q joins the unknown check only.
  wire [45:0] lines = {fill, preset, hold, pump, bridge2, bridge1, valid, dump, achop, s2, s1, s1e,
                       reset, chop, en};
  wire [48:0] known = {tc_q, lines};

  always #(STEP) clk = ~clk;

  //----------------------------------------------------------------------------
  // Checks
  //----------------------------------------------------------------------------

  int    checks          = 0;
  int    unknown_outputs = 0;
  int    settle_failures = 0;
  int    listed          = 0;
  int    run             = 0;
  bit    armed           = 1'b0;

  task automatic report(input string message);
    listed++;
    if (listed <= LISTED) $display("FAIL %9.3f us  run %0d  %s", $time / 1000.0, run, message);
    if (listed == LISTED) $display("further failures are counted but not listed");
  endtask

  task automatic check_known(input string where);
    int unknown;
    checks++;
    unknown = 0;
    if ($isunknown(known))
      for (int index = 0; index < $bits(known); index++)
        if ($isunknown(known[index])) unknown++;
    if (unknown != 0) begin
      unknown_outputs += unknown;
      report($sformatf("%s: %0d unknown outputs, %b", where, unknown, known));
    end
  endtask

  task automatic check_lines(input lines_t expected, input string where);
    checks++;
    if (lines !== expected) begin
      settle_failures++;
      report({where, ":", differences(lines, expected)});
    end
  endtask

  task automatic check(input bit pass, input string message);
    checks++;
    if (!pass) begin
      settle_failures++;
      report(message);
    end
  endtask

  // Every output, between edges, from the first assertion on
  initial begin
    #(OFFSET);
    forever begin
      if (armed) check_known("between edges");
      #(STEP);
    end
  end

  //----------------------------------------------------------------------------
  // Runs
  //----------------------------------------------------------------------------

  // First rising edge at or after a time
  function automatic time rise_from(input time from);
    return (from + PERIOD - 1 - STEP) / PERIOD * PERIOD + STEP;
  endfunction

  // First sample after a time
  function automatic time sample_after(input time from);
    return (from - OFFSET) / STEP * STEP + STEP + OFFSET;
  endfunction

  // Reset pattern until the release
  task automatic hold_reset(input time released);
    time sample;
    for (sample = sample_after($time); sample < released; sample += STEP) begin
      #(sample - $time);
      check_lines(in_reset(), "reset pattern with rst_n low");
    end
  endtask

  // The synchroniser, then the four settle half-periods and the first cycle
  task automatic follow(input time released, output time cycle_start);
    time first_rise, settle_start, sample;
    bit  on_edge;

    first_rise   = rise_from(released);
    on_edge      = first_rise == released;
    settle_start = 0;
    sample       = sample_after($time);
    for (int waited = 0; waited < 12 && settle_start == 0; waited++) begin
      #(sample - $time);
      if (reset === 1'b0) settle_start = sample - OFFSET;
      else                check_lines(in_reset(), "reset pattern in the synchroniser");
      sample += STEP;
    end

    // A release on a rising edge may be taken by that edge or the next one
    check(settle_start == first_rise + 2 * PERIOD
          || (on_edge && settle_start == first_rise + 3 * PERIOD),
          $sformatf("settle phase starts at %0.3f us, not two clocks after the rise at %0.3f us",
                    settle_start / 1000.0, first_rise / 1000.0));
    if (settle_start == 0) begin
      cycle_start = $time;
      return;
    end

    for (int step = 0; step < SETTLE_STEPS + CYCLE_STEPS; step++) begin
      #(settle_start + step * STEP + OFFSET - $time);
      if (step < SETTLE_STEPS)
        check_lines(in_settle(step % STEPS),
                    $sformatf("settle half %0d t %0d", step / STEPS, step % STEPS));
      else
        check_lines(in_cycle(0, (step - SETTLE_STEPS) / STEPS, step % STEPS),
                    $sformatf("first cycle half %0d t %0d", (step - SETTLE_STEPS) / STEPS,
                              step % STEPS));
    end
    cycle_start = settle_start + SETTLE_STEPS * STEP;
    $display("run %0d: released %9.3f us, settle phase from %9.3f us, first cycle from %9.3f us",
             run, released / 1000.0, settle_start / 1000.0, cycle_start / 1000.0);
  endtask

  initial begin
    time asserted, released, cycle_start;

    for (run = 0; run < RUNS; run++) begin
      // rst_n starts unknown, so that its fall is an edge for every register
      if (run == 0) begin
        asserted = 10;
        released = 10300;
      end else begin
        asserted = cycle_start + assertion(run);
        released = release_time(run, rise_from(asserted + HOLD));
      end

      #(asserted - $time) rst_n = 1'b0;
      armed = 1'b1;
      #1;
      check_known("1 ns after the assertion");
      check_lines(in_reset(), "reset pattern 1 ns after the assertion");
      hold_reset(released);

      #(released - $time) rst_n = 1'b1;
      follow(released, cycle_start);
    end

    if (checks == 0) $fatal(1, "no check was made");
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("settle_failures = %0d", settle_failures);
    $finish(0);
  end

endmodule

//==============================================================================
// sequencer_bench.sv    Self-checking bench of the sequencer timing table
//==============================================================================

`timescale 1ns / 1ps

module sequencer_bench;

  import sequencer_expect::*;

  localparam time PERIOD  = 2000;     // 500 kHz
  localparam time STEP    = PERIOD / 2;
  localparam time OFFSET  = 250;      // samples follow each edge by this
  localparam time ASSERT  = 4100;
  localparam time RELEASE = 10300;
  localparam int  CYCLES  = 8;
  localparam int  LISTED  = 1000;     // failures printed in full

  // Rising edges are at STEP + k PERIOD. A release between edges reaches
  // reset through two flops, and the third rising edge starts the settle phase.
  localparam time FIRST_RISE   = ((RELEASE - STEP) / PERIOD + 1) * PERIOD + STEP;
  localparam time SETTLE_START = FIRST_RISE + 2 * PERIOD;
  localparam int  FIRST_STEP   = int'((ASSERT - OFFSET) / STEP + 1);
  localparam int  RESET_STEPS  = int'(SETTLE_START / STEP);
  localparam int  SETTLE_STEPS = SETTLE_HALVES * STEPS;
  localparam int  CYCLE_STEPS  = HALVES * STEPS;
  localparam int  LAST_STEP    = RESET_STEPS + SETTLE_STEPS + CYCLES * CYCLE_STEPS + STEPS;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic [2:0]  tc    = 3'd2;
  logic [31:0] en;
  logic        chop, reset, s1e, s1, s2, achop, dump, bridge1, bridge2, valid;
  logic [2:0]  tc_q;
  logic        pump, fill, hold, preset;

  sequencer dut (.*);

  lines_t seen;
  assign seen = {fill, preset, hold, pump, bridge2, bridge1, valid, dump, achop, s2, s1, s1e, reset,
                 chop, en};

  // The clock stops after the figures, and the run ends with no event left,
  // because $finish would print a line of its own after them.
  bit running = 1'b1;
  initial while (running) #(STEP) clk = ~clk;

  // Flops start at zero in a two-state simulator, so rst_n is asserted only
  // once the synchroniser has risen, to make the assertion an edge for every
  // register. The outputs before the assertion are not checked.
  initial begin
    #(ASSERT) rst_n = 1'b0;
    #(RELEASE - ASSERT) rst_n = 1'b1;
  end

  //----------------------------------------------------------------------------
  // Loop code
  //----------------------------------------------------------------------------

  // tc passes two flops, so the code of cycle c is tc at the rising edge two
  // clocks before its first edge. Changes fall in reset, mid-cycle, 100 ns
  // either side of that sampling edge, and just after a cycle's first edge.
  function automatic time cycle_edge(input int cycle);
    return (time'(RESET_STEPS) + time'(SETTLE_STEPS) + time'(cycle) * time'(CYCLE_STEPS)) * STEP;
  endfunction

  localparam int CHANGES = 6;

  function automatic time change_at(input int index);
    case (index)
      0:       return ASSERT + 1000;
      1:       return RELEASE - 3000;
      2:       return cycle_edge(1) + 100000;
      3:       return cycle_edge(3) - 2 * PERIOD - 100;
      4:       return cycle_edge(4) - 2 * PERIOD + 100;
      default: return cycle_edge(5) + 100;
    endcase
  endfunction

  function automatic logic [2:0] change_code(input int index);
    case (index)
      0:       return 3'd6;
      1:       return 3'd5;
      2:       return 3'd3;
      3:       return 3'd7;
      4:       return 3'd0;
      default: return 3'd6;
    endcase
  endfunction

  initial begin
    time moment;
    for (int index = 0; index < CHANGES; index++) begin
      moment = change_at(index);
      /* verilator lint_off ZERODLY */
      #(moment - $time);
      /* verilator lint_on ZERODLY */
      tc = change_code(index);
    end
  end

  function automatic logic [2:0] code_at(input time moment);
    int changes;
    changes = 0;
    while (changes < CHANGES && change_at(changes) <= moment) changes++;
    return changes == 0 ? 3'd2 : change_code(changes - 1);
  endfunction

  // Code latched at the start of each cycle, with the end of reset first,
  // and the windows that follow a cycle which started with a new code
  logic [2:0] latched         [CYCLES + 2];
  bit         code_window_low [CYCLES + 1];

  //----------------------------------------------------------------------------
  // Checks
  //----------------------------------------------------------------------------

  int    checks   = 0;
  int    failures = 0;
  string where    = "";

  task automatic check(input bit pass, input string rule);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= LISTED)
        $display("FAIL %9.3f us  %-38s %s", $time / 1000.0, where, rule);
      if (failures == LISTED)
        $display("further failures are counted but not listed");
    end
  endtask

  // One group of lines against the table
  task automatic compare(input lines_t expected, input lines_t mask, input string rule);
    check((seen & mask) === (expected & mask),
          {rule, ",", differences(seen & mask, expected & mask)});
  endtask

  function automatic lines_t group(input string name);
    lines_t mask;
    mask = '0;
    case (name)
      "roles":   {mask.sense_n, mask.sense_p, mask.bias_out, mask.bias_in} = '1;
      "sample":  {mask.s1e, mask.s1, mask.s2} = '1;
      "bridges": {mask.bridge1, mask.bridge2} = '1;
      "chop":    mask.chop  = 1'b1;
      "achop":   mask.achop = 1'b1;
      "dump":    mask.dump  = 1'b1;
      "valid":   mask.valid = 1'b1;
      "reset":   mask.reset = 1'b1;
      "loop":    {mask.pump, mask.fill, mask.hold, mask.preset} = '1;
      default:   $fatal(1, "no line group %s", name);
    endcase
    return mask;
  endfunction

  function automatic logic [3:0] roles_at(input lines_t lines, input int index);
    return {lines.sense_n[index], lines.sense_p[index], lines.bias_out[index], lines.bias_in[index]};
  endfunction

  //----------------------------------------------------------------------------
  // Walk through reset, settle phase and cycles
  //----------------------------------------------------------------------------

  initial begin
    lines_t     last, expected;
    string      phase;
    int         since, cycle, half, t;
    int         valid_pulses, achop_toggles, cycle_halves, windows;
    logic [3:0] was, now;
    logic [2:0] last_code;
    bit         opened, closed, shared_c2, due;

    valid_pulses  = 0;
    achop_toggles = 0;
    cycle_halves  = 0;
    windows       = 0;
    latched[0]    = code_at(SETTLE_START - 2 * PERIOD);
    for (int cycle = 0; cycle <= CYCLES; cycle++)
      latched[cycle + 1] = code_at(cycle_edge(cycle) - 2 * PERIOD);
    for (int cycle = 0; cycle <= CYCLES; cycle++)
      code_window_low[cycle] = cycle >= 1 && latched[cycle] != latched[cycle - 1];
    for (int cycle = 1; cycle <= CYCLES; cycle++) if (!code_window_low[cycle]) windows++;

    #(OFFSET + FIRST_STEP * STEP);
    for (int step = FIRST_STEP; step <= LAST_STEP; step++) begin
      if (step > FIRST_STEP) #(STEP);

      // Position in the table
      cycle = 0;
      half  = 0;
      t     = 0;
      if (step < RESET_STEPS) begin
        phase    = "reset";
        where    = "reset";
        expected = in_reset();
      end else if (step < RESET_STEPS + SETTLE_STEPS) begin
        since    = step - RESET_STEPS;
        half     = since / STEPS;
        t        = since % STEPS;
        phase    = "settle";
        where    = $sformatf("settle half %0d t %0d", half, t);
        expected = in_settle(t);
      end else begin
        since    = step - RESET_STEPS - SETTLE_STEPS;
        cycle    = since / CYCLE_STEPS;
        half     = since / STEPS % HALVES;
        t        = since % STEPS;
        phase    = "cycle";
        where    = $sformatf("cycle %0d half %0d state %0d chop %0d t %0d",
                             cycle, half, half / 8, half % 2, t);
        expected = in_cycle(cycle, half, t);
        // a window after a cycle that started with a new loop code
        if (code_window_low[cycle]) expected.valid = 1'b0;
        if (t == 0) cycle_halves++;
      end

      // Role pattern and control lines against the table
      compare(expected, group("roles"),   "role pattern");
      compare(expected, group("chop"),    "input chop");
      compare(expected, group("sample"),  "sample and transfer switches");
      compare(expected, group("achop"),   "averager chop");
      compare(expected, group("dump"),    "dump window");
      compare(expected, group("valid"),   "valid window");
      compare(expected, group("reset"),   "core reset");
      compare(expected, group("bridges"), "settle bridges");
      compare(expected, group("loop"),    "loop pump, hold and preset");

      // Loop code
      if (phase == "reset")
        check(tc_q === tc, $sformatf("tc_q %0d does not follow tc %0d in reset", tc_q, tc));
      else
        check(tc_q === latched[phase == "settle" ? 0 : cycle + 1],
              $sformatf("tc_q %0d, latched code %0d", tc_q,
                        latched[phase == "settle" ? 0 : cycle + 1]));
      check(!(seen.pump && seen.hold), "pump and hold high together");
      check(seen.fill != seen.pump, "fill and pump not complementary");

      // Levels
      for (int index = 0; index < 8; index++) begin
        now = roles_at(seen, index);
        // Both sense roles share c2 from reset up to t = 1 of the first cycle
        shared_c2 = index == 2 && now == 4'b1100
                 && (phase != "cycle" || (cycle == 0 && half == 0 && t < 1));
        check($countones(now) <= 1 || shared_c2, $sformatf("c%0d holds roles %b", index, now));
      end
      check($countones(seen.bias_in) inside {1, 2}
            && seen.bias_out == {seen.bias_in[3:0], seen.bias_in[7:4]},
            $sformatf("bias roles not in opposite pairs, in %b out %b", seen.bias_in, seen.bias_out));
      check(($countones(seen.bias_in) < 2 && $countones(seen.bias_out) < 2)
            || (seen.sense_p == 8'd0 && seen.sense_n == 8'd0),
            "sense role closed while two bias pairs are on");
      check(!seen.s1e || seen.s1, "s1e closed while s1 is open");
      check(!(seen.s1 && seen.s2), "s1 and s2 closed together");

      // Edges, from the previous sample to this one
      if (step > FIRST_STEP) begin
        for (int index = 0; index < 8; index++) begin
          was = roles_at(last, index);
          now = roles_at(seen, index);
          check(!(|(was & ~now) && |(now & ~was)),
                $sformatf("c%0d switches roles %b to %b at one edge", index, was, now));
        end
        opened = |(last.sense_p & ~seen.sense_p);
        closed = |(seen.sense_p & ~last.sense_p);
        check(!(opened && closed), "sense_p moves contact at one edge");
        opened = |(last.sense_n & ~seen.sense_n);
        closed = |(seen.sense_n & ~last.sense_n);
        check(!(opened && closed), "sense_n moves contact at one edge");

        check(!(last.s1 && !seen.s1) || !last.s1e, "s1 opens before s1e has opened");
        check(!(!last.s2 && seen.s2) || !last.s1, "s2 closes before s1 has opened");

        due = phase == "cycle" && half % 8 == 0 && t == 4;
        check((last.achop != seen.achop) == due,
              due ? "achop does not toggle at t = 4 of a state's first half-period"
                  : "achop toggles away from t = 4 of a state's first half-period");
        if (last.achop != seen.achop) achop_toggles++;
        if (!last.valid && seen.valid) valid_pulses++;
        check(tc_q === last_code || phase == "reset"
              || (phase == "cycle" && half == 0 && t == 0),
              "tc_q changes away from the first clock of a cycle");
      end

      last      = seen;
      last_code = tc_q;
    end

    // Whole run
    where = "end of run";
    check(cycle_halves >= 2 * HALVES, $sformatf("%0d half-periods of cycles seen", cycle_halves));
    check(valid_pulses == windows, $sformatf("%0d valid pulses, %0d expected", valid_pulses, windows));
    check(windows == 4, $sformatf("%0d windows valid, the code schedule gives 4", windows));
    check(achop_toggles == 8 * CYCLES + 1,
          $sformatf("%0d achop toggles, %0d expected", achop_toggles, 8 * CYCLES + 1));

    if (checks == 0) $fatal(1, "no check was made");
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    running = 1'b0;
  end

endmodule

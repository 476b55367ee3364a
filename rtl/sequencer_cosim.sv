//==============================================================================
// sequencer_cosim.sv    Sequencer with vector ports for d_cosim
//==============================================================================

// ivlng advances in units of the time unit, so it must be set here.
`timescale 1ns / 1ns

module sequencer_cosim (
  input  logic [1:0]  in,
  output logic [39:0] out
);

  sequencer dut (
    .clk   (in[0]),
    .rst_n (in[1]),
    .en    (out[31:0]),
    .chop  (out[32]),
    .reset (out[33]),
    .s1e   (out[34]),
    .s1    (out[35]),
    .s2    (out[36]),
    .achop (out[37]),
    .dump  (out[38]),
    .valid (out[39])
  );

endmodule

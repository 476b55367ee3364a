//==============================================================================
// sequencer_cosim.sv    Sequencer with vector ports for d_cosim
//==============================================================================

`timescale 1ns / 1ns

// The d_cosim shims carry each port in one 32-bit word and hang on a wider
// port, so the 49 outputs are split in two vectors.
module sequencer_cosim (
  input  logic [4:0]  in,        // {tc[2:0], rst_n, clk}
  output logic [31:0] en,
  output logic [16:0] control    // {fill, preset, hold, pump, tc_q[2:0], bridge2, bridge1,
                                 //  valid, dump, achop, s2, s1, s1e, reset, chop}
);

  sequencer dut (
    .clk     (in[0]),
    .rst_n   (in[1]),
    .tc      (in[4:2]),
    .en      (en),
    .chop    (control[0]),
    .reset   (control[1]),
    .s1e     (control[2]),
    .s1      (control[3]),
    .s2      (control[4]),
    .achop   (control[5]),
    .dump    (control[6]),
    .valid   (control[7]),
    .bridge1 (control[8]),
    .bridge2 (control[9]),
    .tc_q    (control[12:10]),
    .pump    (control[13]),
    .hold    (control[14]),
    .preset  (control[15]),
    .fill    (control[16])
  );

endmodule

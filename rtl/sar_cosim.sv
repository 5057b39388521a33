// sar_cosim: d_cosim wrapper of sar_sequencer for ngspice (built by `ngspice vlnggen` into
// build/rtl/sar_cosim.so; instanced by rtl/sar_seq.sp).
//
// vlnggen reorders ports (by C type, then declaration order), so the wrapper has one input
// vector and output vectors of one type only. The outputs are split into five 31-bit vectors
// because the d_cosim shim of this ngspice handles a port as one machine word (`1 << bit`): a
// single 154-bit output does not build (a port wider than 64 bits is a word array), and a port
// wider than 31 bits would shift past an int. The d_cosim instance's node lists follow:
//   inputs  din[6:0]  = {clk_s, clk_b, rst_n, sel, qa, qm, qb}        (node list order: din[6] first)
//   outputs dout0[30:0], dout1, ..., dout4: the 155-bit word
//           {track_en, conv_en, valid, code[6:0], cand[143:0], 1'b0}   (node list order: MSB first)
// Timing: none here (no delays; the bridges in rtl/sar_seq.sp carry the cells' delays).
`timescale 1ps/1ps
module sar_cosim (
  input  logic [6:0]  din,
  output logic [30:0] dout0,
  output logic [30:0] dout1,
  output logic [30:0] dout2,
  output logic [30:0] dout3,
  output logic [30:0] dout4
);
  logic         track_en, conv_en, valid;
  logic [143:0] cand;
  logic [6:0]   code;

  sar_sequencer u_seq (
    .clk_s   (din[6]),
    .clk_b   (din[5]),
    .rst_n   (din[4]),
    .sel     (din[3]),
    .qa      (din[2]),
    .qm      (din[1]),
    .qb      (din[0]),
    .track_en(track_en),
    .conv_en (conv_en),
    .cand    (cand),
    .code    (code),
    .valid   (valid)
  );

  assign {dout0, dout1, dout2, dout3, dout4} = {track_en, conv_en, valid, code, cand, 1'b0};
endmodule

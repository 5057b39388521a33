// sar_cosim: sar_sequencer as ngspice's d_cosim sees it
// vlnggen reorders ports by C type, and this ngspice's shim handles a port as one machine word,
// so the wrapper has one 6-bit input, five 31-bit outputs and one 1-bit output. The node lists in
// rtl/sar_seq.sp take din[5] first, rdy, and the 155-bit word {track_en, conv_en, msb, valid,
// code, cand} MSB first.
`timescale 1ps/1ps
module sar_cosim (
  input  logic [5:0]  din,
  output logic [30:0] dout0,
  output logic [30:0] dout1,
  output logic [30:0] dout2,
  output logic [30:0] dout3,
  output logic [30:0] dout4,
  output logic        dout5
);
  logic         track_en, conv_en, msb, valid, rdy;
  logic [143:0] cand;
  logic [6:0]   code;

  sar_sequencer u_seq (
    .clk_s   (din[5]),
    .clk_b   (din[4]),
    .rst_n   (din[3]),
    .dec     (din[2]),
    .k1      (din[1]),
    .k0      (din[0]),
    .track_en(track_en),
    .conv_en (conv_en),
    .msb     (msb),
    .cand    (cand),
    .rdy     (rdy),
    .code    (code),
    .valid   (valid)
  );

  assign {dout0, dout1, dout2, dout3, dout4} = {track_en, conv_en, msb, valid, code, cand};
  assign dout5 = rdy;
endmodule

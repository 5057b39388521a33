// sar_cosim: sar_sequencer as ngspice's d_cosim sees it
// Two copies of the sequencer run on the same pins with different delays (rtl/sar_seq.sp): the
// frame copy gives track_en, conv_en, msb, valid and code, and the candidate copy, whose clocks
// arrive as late as the routed candidate latch's enable and whose dec, k1 and k0 arrive as late as
// the latest latch input, gives the candidates. One instance holds both, because two d_cosim
// instances of one build share its state and crash ngspice.
// vlnggen reorders ports by C type, and this ngspice's shim handles a port as one machine word,
// so the wrapper has one 12-bit input and five 31-bit outputs. The node lists in rtl/sar_seq.sp
// take din[11] first and the 155-bit word {track_en, conv_en, msb, valid, code, cand} MSB first.
`timescale 1ps/1ps
module sar_cosim (
  input  logic [11:0] din,
  output logic [30:0] dout0,
  output logic [30:0] dout1,
  output logic [30:0] dout2,
  output logic [30:0] dout3,
  output logic [30:0] dout4
);
  logic         track_en, conv_en, msb, valid;
  logic [143:0] cand;
  logic [6:0]   code;

  // candidate copy: din[11:6] = {clk_s, clk_b, rst_n, dec, k1, k0} at the candidate latch; its
  // frame outputs and the frame copy's candidates are not used
  /* verilator lint_off UNUSEDSIGNAL */
  logic         c_track_en, c_conv_en, c_msb, c_valid;
  logic [6:0]   c_code;
  logic [143:0] f_cand;
  /* verilator lint_on UNUSEDSIGNAL */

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
    .cand    (f_cand),
    .code    (code),
    .valid   (valid)
  );

  sar_sequencer u_cand (
    .clk_s   (din[11]),
    .clk_b   (din[10]),
    .rst_n   (din[9]),
    .dec     (din[8]),
    .k1      (din[7]),
    .k0      (din[6]),
    .track_en(c_track_en),
    .conv_en (c_conv_en),
    .msb     (c_msb),
    .cand    (cand),
    .code    (c_code),
    .valid   (c_valid)
  );

  assign {dout0, dout1, dout2, dout3, dout4} = {track_en, conv_en, msb, valid, code, cand};
endmodule

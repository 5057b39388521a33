// Reset test of the routed sequencer's gate-level netlist in Icarus.
`timescale 1ps/1ps
module tb_reset;

  localparam int HALF = 1042;             // half clk_b period (ps)
  localparam int SETTLED = 12500;         // one clk_s period after the release
  localparam int CONVERSIONS = 8;         // run on after the check, for the activity record

  logic clk_b = 1'b0, clk_s = 1'b0, rst_n = 1'b0, dec = 1'b0, k1 = 1'b0, k0 = 1'b0;
  wire  track_en, conv_en, msb, valid;
  wire  [143:0] cand;
  wire  [6:0] code;

  sar_sequencer dut (.clk_b(clk_b), .clk_s(clk_s), .rst_n(rst_n), .dec(dec), .k1(k1), .k0(k0),
                     .track_en(track_en), .conv_en(conv_en), .msb(msb), .cand(cand),
                     .code(code), .valid(valid));

  wire [154:0] outputs = {track_en, conv_en, msb, valid, code, cand};

  // clocks, rising edges aligned
  int phase = 0;
  always #HALF clk_b = ~clk_b;
  always @(posedge clk_b) begin
    phase <= (phase == 5) ? 0 : phase + 1;
    clk_s <= (phase == 5) || (phase < 2);
  end

  // phase_gen's outcome
  // k1 and k0 settle 0.4 ns after clk_b falls and dec rises 0.2 ns later. dec falls 0.3 ns after
  // clk_b rises and k1 and k0 0.1 ns after it. The outcomes follow a fixed seed.
  integer seed = 7;
  always @(negedge clk_b) if (conv_en === 1'b1) begin
    logic [1:0] k;
    k = $random(seed);
    if (msb === 1'b1) k = k[1] ? 2'd3 : 2'd0;
    #400 {k1, k0} = k;
    #200 dec = 1'b1;
  end
  always @(posedge clk_b) if (dec) begin
    #300 dec = 1'b0;
    #100 {k1, k0} = 2'b00;
  end

  // unknown output bits once the reset has had its time, and at every later clk_b fall
  logic [154:0] unknown = '0;
  logic         checking = 1'b0;
  always @(negedge clk_b) if (checking)
    for (int i = 0; i < 155; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;

  int strobes = 0;
  always @(posedge valid) if (checking) strobes++;

  string vcd = "";
  initial begin
    int count;
    // release 2.5 bit periods off the clk_s phase
    #(7 * HALF + HALF / 2);
    rst_n = 1'b1;
    #(SETTLED);
    checking = 1'b1;
    for (int i = 0; i < 155; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;

    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
    end
    repeat (CONVERSIONS * 6) @(posedge clk_b);
    #(HALF);
    if (vcd != "") $dumpflush;

    count = 0;
    for (int i = 0; i < 155; i++) count += unknown[i];
    if (count != 0)
      for (int i = 0; i < 155; i++)
        if (unknown[i]) $display("unknown output bit %0d of {track_en, conv_en, msb, valid, code, cand}", i);
    $display("tb_reset: %0d valid strobes in %0d conversions after the check", strobes, CONVERSIONS);
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule

// Self-checking test of rtl/sar_sequencer.sv in Icarus; an X on an output fails.
// The comparators are ideal, from the top-plate charge equation with Cp = 0, and phase_gen's
// decode is emulated: cmpA and cmpB are not fired while msb is high, and cmpM alone then gives
// outcome 3 or 0. Expected codes come from the input level by arithmetic, never from the table.
`timescale 1ps/1ps
module tb_sequencer;
  import sar_table::*;

  localparam real VREF = 1.0, VCM = 0.5, VICM = 0.6;
  localparam int  TB2 = 1042;           // half clk_b period (ps); 6 periods = 12.504 ns

  logic clk_b = 1'b0, clk_s = 1'b0, rst_n = 1'b0, dec = 1'b0;
  logic qa = 1'b0, qm = 1'b0, qb = 1'b0;
  logic [1:0] k = 2'd0;
  logic track_en, conv_en, msb, valid;
  logic [NCAND-1:0] cand;
  logic [6:0] code;

  sar_sequencer dut (.clk_b(clk_b), .clk_s(clk_s), .rst_n(rst_n), .dec(dec), .k1(k[1]),
                     .k0(k[0]), .track_en(track_en), .conv_en(conv_en), .msb(msb), .cand(cand),
                     .code(code), .valid(valid));

  int errors = 0;
  task automatic fail(input string msg);
    errors++;
    if (errors <= 30) $display("FAIL t=%0t: %s", $time, msg);
  endtask

  // clocks
  int phase = 0;                       // clk_b rising edges since the last clk_s rise (0..5)
  int tb_slot = 0;                     // the slot the bench expects (clk_s rise = slot 0)
  always #TB2 clk_b = ~clk_b;
  always @(posedge clk_b) begin
    phase   <= (phase == 5) ? 0 : phase + 1;
    clk_s   <= (phase == 5) || (phase < 2);
    tb_slot <= (phase == 5) ? 0 : phase + 1;
  end

  // sampled input, element states, comparators
  real        x_now = 0.0;             // input level, LSB (vin_d = x / 64 V)
  real        x_held;                  // sampled at clk_s's rise
  logic [35:0] dac = '0;               // element states, A = [17:0], B = [35:18]
  int         t_dec = 300;             // decision time after firing (ps)
  int         skip_slot = -1;          // slot whose comparators never decide
  logic       skip_armed = 1'b0;
  logic       skipped_frame = 1'b0;    // the current conversion missed a decision

  function automatic real vbot(input logic [1:0] st, input bit nside);
    if (st == ST_UP)   return nside ? 0.0 : VREF;
    if (st == ST_DOWN) return nside ? VREF : 0.0;
    return VCM;
  endfunction
  function automatic real vtop(input real vin, input logic [17:0] d, input bit nside);
    real acc;
    acc = 0.0;
    for (int i = 0; i < 9; i++)
      acc += ((i < 3) ? 16 : (i < 6) ? 4 : 1) * (vbot(d[2*i +: 2], nside) - VCM);
    return vin + acc / 64.0;
  endfunction

  always @(posedge clk_s) begin
    x_held = x_now;
    if (dac != '0) begin
      if (skipped_frame) dac = '0;     // the drivers' trk returns them (no decision 4 fired)
      else fail("elements not all MID at the sampling edge");
    end
    skipped_frame = 1'b0;
  end

  always @(negedge clk_b) begin : fire
    int s;
    s = tb_slot;
    if (conv_en) begin
      if (skip_armed && s == skip_slot) begin
        skip_armed    = 1'b0;
        skipped_frame = 1'b1;          // no decision, no outcome line this slot
      end else begin
        fork begin
          real vip, vin, tap, tan_, tbp, tbn;
          logic fired_ab;
          fired_ab = !msb;
          #(t_dec);
          vip  = VICM + x_held / 128.0;
          vin  = VICM - x_held / 128.0;
          tap  = vtop(vip, dac[17:0], 1'b0);
          tan_ = vtop(vin, dac[17:0], 1'b1);
          tbp  = vtop(vip, dac[35:18], 1'b0);
          tbn  = vtop(vin, dac[35:18], 1'b1);
          qm   = ((tap + tbp) > (tan_ + tbn));
          if (fired_ab) begin
            qa = (tap > tan_);
            qb = (tbp > tbn);
            k  = outcome(qa, qm, qb);
          end else begin
            qa = ~qa;                  // stale latches must not matter
            qb = ~qb;
            k  = qm ? 2'd3 : 2'd0;
          end
          #20 dec = 1'b1;
        end join_none
      end
    end
  end
  always @(posedge clk_b) if (dec) #80 dec = 1'b0;     // comparators reset

  // ideal drivers: at the outcome line's rise each element takes its candidate
  always @(posedge dec) begin : drive
    for (int e = 0; e < NELEM; e++) begin
      if (cand[8*e + 2*k +: 2] == 2'b11) fail("u = d = 1 on a candidate");
      dac[2*e +: 2] = cand[8*e + 2*k +: 2];
    end
  end

  // monitors
  // The candidates change only with a capture (dec's rise) or a frame's clear (clk_b's rise).
  time t_b_rise = -1, t_dec_rise = -1;
  always @(posedge clk_b) t_b_rise = $time;
  always @(posedge dec) t_dec_rise = $time;

  always @(cand) if ($time > 0 && rst_n && $time != t_dec_rise && $time != t_b_rise)
    fail("cand changed away from a capture and a clear");
  always @(track_en or conv_en or msb) if ($time > 0 && rst_n && $time != t_b_rise)
    fail("track_en, conv_en or msb changed off a clk_b rising edge");

  // frame checks once the sequencer runs (checked half a slot after each rising edge)
  logic running = 1'b0;                // a conversion has started since reset
  always @(negedge clk_b) if (rst_n) begin
    if (conv_en && tb_slot == 0) running = 1'b1;
    if (running) begin
      if (conv_en !== (tb_slot <= 3)) fail($sformatf("conv_en = %b in slot %0d", conv_en, tb_slot));
      if (track_en !== (tb_slot >= 4 || tb_slot == 0))
        fail($sformatf("track_en = %b in slot %0d", track_en, tb_slot));
      if (valid !== (tb_slot == 5)) fail($sformatf("valid = %b in slot %0d", valid, tb_slot));
    end else begin
      if (valid !== 1'b0) fail("valid before the first conversion ran");
      if (track_en !== 1'b1) fail("track_en low while the frame is not found");
      if (conv_en !== 1'b0) fail("conv_en high while the frame is not found");
    end
    if (running && conv_en && msb !== (tb_slot == 0) && !skipped_frame)
      fail($sformatf("msb = %b in slot %0d", msb, tb_slot));
    if ((^{track_en, conv_en, msb, valid, code, cand}) === 1'bx) fail("X on an output");
  end

  // code checks at each valid strobe: the conversion sampled 12.5 ns ago
  int   strobes = 0;
  always @(posedge valid) strobes++;
  always @(code) if ($time > 0 && rst_n && !(valid === 1'b1 || $time == t_b_rise && tb_slot == 5))
    fail("code changed outside a strobe");

  function automatic int expect_code(input real x);
    int c;
    c = $rtoi($floor(x)) + 64;
    if (c < 0) c = 0;
    if (c > 127) c = 127;
    return c;
  endfunction

  // one conversion at level x, checked at its strobe; skip = slot with a missing decision, or -1
  task automatic convert_check(input real x, input int skip);
    int   exp_c;
    do @(posedge clk_b); while (phase != 4);   // set the level a slot before a sampling edge
    x_now = x;
    if (skip >= 0) begin
      skip_slot  = skip;
      skip_armed = 1'b1;
    end
    @(posedge clk_s);                  // this conversion's sampling edge
    @(posedge valid);                  // and its strobe
    #1;
    exp_c = expect_code(x);
    if (skip >= 0) exp_c = (exp_c & ~3) | 2;      // the last decision is the one missing
    if (int'(code) != exp_c)
      fail($sformatf("x = %0.7f (t_dec %0d, skip %0d): code %0d, expected %0d", x, t_dec, skip,
                     code, exp_c));
  endtask

  // stimulus
  initial begin
    int n_conv, first, t0;
    // reset released at each of the six phases
    for (int ph = 0; ph < 6; ph++) begin
      rst_n   = 1'b0;
      running = 1'b0;
      #(3 * TB2);
      if ((^{track_en, conv_en, msb, valid, code, cand}) === 1'bx) fail("X on an output in reset");
      if (track_en !== 1'b1 || conv_en !== 1'b0 || valid !== 1'b0) fail("outputs in reset");
      if (cand !== cand_vec(1, 1'b0, 2'd0, TABLE_LEAST)) fail("cand in reset is not decision 1's");
      do @(posedge clk_b); while (phase != ph);
      #(TB2 / 2);
      rst_n = 1'b1;
      x_now = 17.5;                    // code 81
      t0 = strobes;
      first = -1;
      for (n_conv = 1; n_conv <= 4; n_conv++) begin
        @(posedge clk_s);
        if (first < 0 && strobes > t0) first = n_conv - 1;
      end
      if (first < 0) fail($sformatf("reset at phase %0d: no strobe in 4 sampling periods", ph));
      else if (first > 2)
        fail($sformatf("reset at phase %0d: first strobe after %0d sampling periods", ph, first));
      else $display("reset released at clk_b phase %0d: first valid strobe within %0d clk_s periods",
                    ph, first);
      if (code !== 7'd81) fail($sformatf("reset phase %0d: code %0d, expected 81", ph, code));
    end
    // every code, centre and both edges
    t_dec = 300;
    for (int c = 0; c < 128; c++) begin
      convert_check(c - 64 + 0.5, -1);
      convert_check(c - 64 + 1e-6, -1);
      convert_check(c - 64 + 1.0 - 1e-6, -1);
    end
    convert_check(-80.0, -1);
    convert_check(80.0, -1);
    $display("codes: %0d strobes so far", strobes);
    // late decisions, an input 1 mV from a threshold at ss_cold
    t_dec = 950;
    for (int c = 0; c < 128; c++) convert_check(c - 64 + 0.5, -1);
    convert_check(31 - 64 + 0.5 - 0.0625, -1);   // 1 mV below the 32-code threshold
    t_dec = 300;
    // a missing outcome line in each slot, then a clean conversion
    for (int s = 0; s < 4; s++) begin
      convert_check(-12.5, s);         // code 51: k3 = 3
      convert_check(-12.5, -1);
      convert_check(40.7, s);          // code 104: k3 = 0
      convert_check(40.7, -1);
    end
    // reset in the middle of a conversion: outputs return to their reset values at once
    do @(posedge clk_b); while (phase != 2);
    #300 rst_n = 1'b0;
    #1;
    if (track_en !== 1'b1 || conv_en !== 1'b0 || valid !== 1'b0 ||
        cand !== cand_vec(1, 1'b0, 2'd0, TABLE_LEAST)) fail("asynchronous reset assert");
    $display("tb_sequencer: %0d strobes", strobes);
    if (errors != 0) $fatal(1, "tb_sequencer: %0d failures", errors);
    $display("tb_sequencer: PASS");
    $finish;
  end

  initial begin
    #50_000_000;
    $fatal(1, "tb_sequencer: timeout");
  end
endmodule

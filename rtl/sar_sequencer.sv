// sar_sequencer: frame, decision capture, candidate states and code of the rovlane-sar slice
`timescale 1ps/1ps
module sar_sequencer
  import sar_table::*;
(
  input  logic              clk_b,
  input  logic              clk_s,
  input  logic              rst_n,
  input  logic              dec,
  input  logic              k1,
  input  logic              k0,
  output logic              track_en,
  output logic              conv_en,
  output logic              msb,
  output logic [NCAND-1:0]  cand,
  output logic              rdy,
  output logic [6:0]        code,
  output logic              valid
);

  localparam logic [NCAND-1:0] CAND_MSB = cand_vec(1, 1'b0, 2'd0, TABLE_LEAST);

  // reset: asynchronous assert, synchronous release
  logic [1:0] rst_sync;
  logic       rst_i_n;
  always_ff @(posedge clk_b or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  assign rst_i_n = rst_sync[1];

  // frame: clk_s sampled on clk_b's falling edges
  // These flops take rst_n directly, not the synchronised reset, so that a release in slot 4 or
  // 5 still sees the next clk_s rise. cs_f resets high, so only a real low-then-high pair of
  // samples counts as a rise.
  logic       cs_f;
  logic [2:0] nslot;
  logic       nlock;
  logic       nmis;
  logic       nfour;           // the next slot is 4
  logic       nlast;           // the next slot is 5
  logic       nload;           // and a conversion ran: load the code
  logic       ran;
  logic       rise_now;
  assign rise_now = clk_s & ~cs_f;
  always_ff @(negedge clk_b or negedge rst_n)
    if (!rst_n) begin
      cs_f  <= 1'b1;
      nslot <= 3'd0;
      nlock <= 1'b0;
      nmis  <= 1'b0;
      nfour <= 1'b0;
      nlast <= 1'b0;
      nload <= 1'b0;
    end else begin
      cs_f  <= clk_s;
      nslot <= (rise_now || nslot >= 3'd5) ? 3'd0 : nslot + 3'd1;
      nlock <= nlock | rise_now;
      nmis  <= rise_now & nlock & (nslot != 3'd5);
      // flip-flops of their own, so that the code's load enable and ran's have no decode in
      // the half period from clk_b's fall to its rise
      nfour <= !rise_now && nslot == 3'd2;
      nlast <= !rise_now && nslot == 3'd3;
      nload <= !rise_now && nslot == 3'd3 && ran;
    end

  // next slot and whether a conversion runs in it
  logic [2:0] slot_nx;
  logic       frame_clr, run_nx;
  always_comb begin
    slot_nx = (nslot >= 3'd5) ? 3'd0 : nslot + 3'd1;
    if (!nlock) run_nx = 1'b0;
    else case (slot_nx)
      3'd0:                run_nx = 1'b1;
      3'd1, 3'd2, 3'd3:    run_nx = conv_en && !nmis;
      default:             run_nx = 1'b0;
    endcase
  end

  // capture on the outcome line's rise
  // dec rises when the comparators that the outcome needs have decided, the drivers' own
  // condition, and phase_gen delays it past k1 and k0. The slot counts captures, so a firing
  // with no decision is repeated in the next slot against the same thresholds.
  logic       cap_clr_n;
  logic [1:0] k_c;
  logic [2:0] latest;
  logic [1:0] hk1, hk2, hk3;
  logic       sgn_h;
  logic [4:0] stage;         // one-hot: stage[n] while latest == n (4 stays)
  assign cap_clr_n = rst_i_n & ~frame_clr;

  always_ff @(posedge dec or negedge cap_clr_n)
    if (!cap_clr_n) begin
      k_c    <= 2'd0;
      latest <= 3'd0;
      hk1    <= 2'd0;
      hk2    <= 2'd0;
      hk3    <= 2'd0;
      sgn_h  <= 1'b0;
      stage  <= 5'b00001;
    end else begin
      k_c    <= {k1, k0};
      latest <= (latest == 3'd4) ? 3'd4 : latest + 3'd1;
      stage  <= {stage[4] | stage[3], stage[2:0], 1'b0};
      if (stage[0]) sgn_h <= k1;
      if (stage[1]) hk1 <= k_c;
      if (stage[2]) hk2 <= k_c;
      if (stage[3]) hk3 <= k_c;
    end

  // candidates registered at the capture
  // Each candidate is a flip-flop on dec, loaded with the next decision's state for the outcome
  // that dec captures: k1 and k0 pass a 4:1 choice among values that the stage and the held sign
  // settled one capture earlier, ahead of dec's tree, and only CLK to Q and the port buffer
  // follow dec. The stages: decision 2's states for each outcome of decision 1 (the sign is k1
  // itself), decision 3's under the held sign, decision 4's (all MID), then the MSB state again.
  // No latch holds the candidates: phase_gen closes each outcome line's write window a few gates
  // after dec rises, before a new candidate can reach a driver, and raises dec only once the
  // previous capture's candidates are out (rdy below), so a driver whose window opened before
  // its candidates arrived still takes them.
  logic [NCAND-1:0] next_k [4];
  always_comb
    for (int kk = 0; kk < 4; kk++)
      if (stage[0])      next_k[kk] = cand_vec(2, kk[1], 2'd0, TABLE_LEAST);
      else if (stage[1]) next_k[kk] = cand_vec(3, sgn_h, quarter(sgn_h, 2'(kk)), TABLE_LEAST);
      else if (stage[2]) next_k[kk] = '0;
      else               next_k[kk] = CAND_MSB;

  always_ff @(posedge dec or negedge cap_clr_n)
    if (!cap_clr_n) cand <= CAND_MSB;
    else            cand <= next_k[{k1, k0}];

  // candidates ready: rdy toggles at every capture. phase_gen toggles its own copy on dec and
  // takes the next capture only once the two agree, then keeps that decision's write window open
  // long enough after rdy for a driver to follow the latest candidate (flow/bridge_delays.py
  // checks that relation from the routed timing). Both are clear at the start of a conversion.
  always_ff @(posedge dec or negedge cap_clr_n)
    if (!cap_clr_n) rdy <= 1'b0;
    else            rdy <= ~rdy;

  // code; a decision not captured in this conversion reads as k = 2
  function automatic logic [1:0] k_of(input logic [2:0] n, input logic [2:0] last,
                                      input logic [1:0] hk, input logic [1:0] kc);
    if (n < last)  return hk;
    if (n == last) return kc;
    return 2'd2;
  endfunction

  logic [1:0] k2nd, k3rd, k4th;
  logic       sgn;
  assign sgn  = k_of(3'd1, latest, hk1, k_c) >= 2'd2;
  assign k2nd = k_of(3'd2, latest, hk2, k_c);
  assign k3rd = k_of(3'd3, latest, hk3, k_c);
  assign k4th = k_of(3'd4, latest, 2'd0, k_c);

  // frame outputs, on clk_b's rising edges
  // msb is high in slot 0 only and changes only while clk_b is high. It must not wait for the
  // capture of decision 1: at the slow corners dec rises after clk_b does. A first firing that
  // is repeated in slot 1 still gives the sign, because all three comparators then see the
  // unmoved DACs and agree.
  always_ff @(posedge clk_b or negedge rst_i_n)
    if (!rst_i_n) begin
      conv_en   <= 1'b0;
      track_en  <= 1'b1;
      msb       <= 1'b1;
      ran       <= 1'b0;
      frame_clr <= 1'b1;
      code      <= 7'd0;
      valid     <= 1'b0;
    end else begin
      conv_en   <= run_nx;
      track_en  <= !(run_nx && slot_nx != 3'd0);
      msb       <= (slot_nx == 3'd0);
      frame_clr <= nlast;
      if (nfour) ran <= conv_en;
      valid     <= nload;
      if (nload) code <= {sgn, k2nd, k3rd, k4th};
    end

endmodule

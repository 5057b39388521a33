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
  output logic [6:0]        code,
  output logic              valid
);

  localparam int NSEL = NCAND / 4;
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
  logic       rise_now;
  assign rise_now = clk_s & ~cs_f;
  always_ff @(negedge clk_b or negedge rst_n)
    if (!rst_n) begin
      cs_f  <= 1'b1;
      nslot <= 3'd0;
      nlock <= 1'b0;
      nmis  <= 1'b0;
    end else begin
      cs_f  <= clk_s;
      nslot <= (rise_now || nslot >= 3'd5) ? 3'd0 : nslot + 3'd1;
      nlock <= nlock | rise_now;
      nmis  <= rise_now & nlock & (nslot != 3'd5);
    end

  // next slot and whether a conversion runs in it
  logic [2:0] slot_nx;
  logic       ran, frame_clr, run_nx;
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
  logic             cap_clr_n;
  logic [1:0]       k_c;
  logic [1:0]       k_sel [NSEL];
  logic [2:0]       latest;
  logic [1:0]       hk1, hk2, hk3;
  logic [NCAND-1:0] pre0, pre1, pre2, pre3;
  logic [NCAND-1:0] pre_d [4];
  logic [2:0]       n_cap;
  logic             sgn_c;
  assign cap_clr_n = rst_i_n & ~frame_clr;
  assign n_cap     = (latest == 3'd4) ? 3'd4 : latest + 3'd1;
  assign sgn_c     = k_c[1];

  // candidates of decision n_cap+1 for each outcome of decision n_cap
  always_comb begin
    for (int kk = 0; kk < 4; kk++) begin
      case (n_cap)
        3'd1:    pre_d[kk] = cand_vec(2, kk[1], 2'd0, TABLE_LEAST);
        3'd2:    pre_d[kk] = cand_vec(3, sgn_c, quarter(sgn_c, 2'(kk)), TABLE_LEAST);
        3'd3:    pre_d[kk] = '0;
        default: pre_d[kk] = CAND_MSB;
      endcase
    end
  end

  always_ff @(posedge dec or negedge cap_clr_n)
    if (!cap_clr_n) begin
      k_c    <= 2'd0;
      latest <= 3'd0;
      hk1    <= 2'd0;
      hk2    <= 2'd0;
      hk3    <= 2'd0;
      pre0   <= CAND_MSB;
      pre1   <= CAND_MSB;
      pre2   <= CAND_MSB;
      pre3   <= CAND_MSB;
    end else begin
      k_c    <= {k1, k0};
      latest <= n_cap;
      if (latest == 3'd1) hk1 <= k_c;
      if (latest == 3'd2) hk2 <= k_c;
      if (latest == 3'd3) hk3 <= k_c;
      pre0   <= pre_d[0];
      pre1   <= pre_d[1];
      pre2   <= pre_d[2];
      pre3   <= pre_d[3];
    end

  // one 4:1 mux, then the candidate latch
  // Each select copy drives four mux4 cells, so that no buffer tree sits between the capture and
  // the mux: at the slow corner a 1 mV decision left no time for a buf_16 fan-out to 144 selects.
  // The copies must not be merged. The keep sits on the process, because yosys merges equal
  // flip-flops and a keep on the signal only saves the wire.
  (* keep *)
  always_ff @(posedge dec or negedge cap_clr_n)
    if (!cap_clr_n)
      for (int i = 0; i < NSEL; i++) k_sel[i] <= 2'd0;
    else
      for (int i = 0; i < NSEL; i++) k_sel[i] <= {k1, k0};

  logic [NCAND-1:0] cand_d;
  always_comb
    for (int i = 0; i < NCAND; i++)
      case (k_sel[i / 4])
        2'd0:    cand_d[i] = pre0[i];
        2'd1:    cand_d[i] = pre1[i];
        2'd2:    cand_d[i] = pre2[i];
        default: cand_d[i] = pre3[i];
      endcase

  always_latch
    if (!rst_i_n)   cand = CAND_MSB;
    else if (clk_b) cand = cand_d;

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
      frame_clr <= (slot_nx == 3'd5);
      if (slot_nx == 3'd4) ran <= conv_en;
      valid     <= (slot_nx == 3'd5) && ran;
      if (slot_nx == 3'd5 && ran) code <= {sgn, k2nd, k3rd, k4th};
    end

endmodule

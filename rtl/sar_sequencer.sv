// sar_sequencer: frame, decision capture, candidate states and code of rovlane-sar.
// Synthesisable for sg13g2_stdcell; runs at clk_b = 480 MHz. Names and timing: doc/design.md.
//
// Ports
//   clk_b     in   480 MHz bit clock; rising edges aligned with clk_s's
//   clk_s     in   80 MHz sample clock; its rising edge is the sampling instant (slot 0 start)
//   rst_n     in   active low; asserts asynchronously, released synchronously on clk_b (2 flops)
//   sel       in   all three comparators decided; falls when they reset just after clk_b rises
//   qa qm qb  in   the comparators' SR-latch decisions (1 = v(inp) > v(inn)), stable from sel's
//                  rise through the next decision
//   track_en  out  high in slots 4, 5, 0; falls at the start of slot 1; high in reset and while
//                  the frame is not found (changes on clk_b rising edges only)
//   conv_en   out  high in slots 0-3 of a running conversion (clk_b rising edges only)
//   cand      out  [8e+2k] = UP, [8e+2k+1] = DOWN of element e (a10 .. a32 b10 .. b32) for
//                  outcome k of the next decision; changes only after a capture (sel falling)
//                  or, at most once a conversion, at the start of slot 5 (frame clear)
//   code      out  {sign, k1, k2, k3}, offset binary; updated at the start of slot 5
//   valid     out  high for slot 5 only, after a whole aligned conversion has run
//
// Timing of one conversion (12.5 ns = 6 slots of 2.083 ns; Architecture §3, design review R3)
//   Frame: clk_s is registered on clk_b's falling edges (1.04 ns clear of both clk_s edges); a
//   rise seen at the falling edge in slot 0 realigns the mod-6 slot counter, every conversion.
//   A conversion starts (conv_en) only at a slot 0 predicted by a counter that was aligned at
//   the previous clk_s rise; a realignment that moves the counter ends the running conversion
//   without a valid strobe. So the first valid strobe comes after one whole aligned conversion:
//   in the second sampling period that starts after reset release.
//   Decisions fire on clk_b falling edges in slots 0-3; the decision fired in slot s is captured
//   on sel's falling edge just after slot s+1 starts, so it is decision n = s+1.
//
// "No clock edge captures a decision in time to prepare the next cycle" (a review case: at
// ss_cold an input 1 mV from a threshold makes the comparators decide about 0.9 ns after firing;
// a flip-flop capturing on clk_b's rising edge could take a comparator's old value while the DAC
// follows the new one, and the code comes out far off, 44 instead of 31). Here each decision is
// stored once, in the comparator's SR latch, which both the drivers (through their strobes) and
// the sequencer read. The sequencer captures qa, qm, qb straight into flip-flops on sel's FALLING
// edge, which cannot come before all three comparators have decided (sel = all decided), and
// with no logic between the latch outputs and those flip-flops. The candidate states for all
// four outcomes of the captured decision are precomputed one slot earlier and registered at
// that same edge (pre0..pre3, from decisions captured before), so after the capture only a
// multiplexer follows: cand = qm_c ? (qa_c ? pre3 : pre2) : (qb_c ? pre1 : pre0), the same
// tree as the drivers' decode (sar_table::outcome). The history and the code read flip-flops
// only, never the comparators directly.
//
// A decision with no sel pulse (a comparator still undecided when clk_b rises): nothing is
// captured, and the drivers did not move either (they move only at sel), so the candidates of
// that decision keep standing and the comparators, fired again in the next slot, repeat the
// same decision against the same thresholds; the sequencer counts captures, not slots, so that
// repeat is taken as the missing decision and the conversion slips by one slot. A decision that
// has not been captured when the conversion ends (start of slot 5) reads as outcome k = 2
// (binary 10), so the code is right in its captured decisions and off by at most 2 LSB per
// missing 2-bit cycle at the end. The frame clear at slot 5 then sets the candidates back to
// decision 1's, so the next conversion starts clean. In normal operation (a sel pulse in every
// slot 0-3) the count of captures equals s+1.

`timescale 1ps/1ps
module sar_sequencer
  import sar_table::*;
(
  input  logic              clk_b,
  input  logic              clk_s,
  input  logic              rst_n,
  input  logic              sel,
  input  logic              qa,
  input  logic              qm,
  input  logic              qb,
  output logic              track_en,
  output logic              conv_en,
  output logic [NCAND-1:0]  cand,
  output logic [6:0]        code,
  output logic              valid
);

  localparam logic [NCAND-1:0] CAND_MSB = cand_vec(1, 1'b0, 2'd0, TABLE_LEAST);  // decision 1

  // ---- reset: asynchronous assert, synchronous release on clk_b ----------------------------
  logic [1:0] rst_sync;
  logic       rst_i_n;
  always_ff @(posedge clk_b or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  assign rst_i_n = rst_sync[1];

  // ---- frame: clk_s registered on clk_b's falling edges ------------------------------------
  // A slot counter in this domain follows clk_s: a falling edge that sees clk_s high after a
  // low sample lies in slot 0. These flip-flops are released straight by rst_n (not through the
  // synchroniser) so that a release in slot 4 or 5 still sees the next clk_s rise and the first
  // conversion starts one frame later (start-up within two sampling periods). That release is
  // safe at any instant: cs_f resets high, so a rise needs a genuine low-then-high pair of
  // samples, and nlock (reset low, D = 0 until such a rise) cannot rise on a half-released state;
  // a counter value left odd by the release (6, 7 or wrong) is replaced at that rise.
  logic       cs_f;       // clk_s at the previous falling edge
  logic [2:0] nslot;      // the slot this falling edge lies in
  logic       nlock;      // a clk_s rise has been seen since reset
  logic       nmis;       // the last rise found the counter off (a running conversion ends)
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

  // ---- frame outputs (clk_b rising edges): the slot starting now follows nslot -------------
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

  // ---- capture domain: sel's falling edge; cleared at reset and in slot 5 -------------------
  logic             cap_clr_n;
  logic             qa_c, qm_c, qb_c;          // the decision captured last
  logic [2:0]       latest;                    // its number in this conversion (0 = none yet)
  logic [2:0]       hq1, hq2, hq3;             // earlier decisions, raw {qa, qm, qb}
  logic [NCAND-1:0] pre0, pre1, pre2, pre3;    // candidates next, for each outcome of the last
  logic [NCAND-1:0] pre_d [4];
  logic [2:0]       n_cap;
  assign cap_clr_n = rst_i_n & ~frame_clr;
  assign n_cap     = (latest == 3'd4) ? 3'd4 : latest + 3'd1;

  // Candidates for decision n_cap+1, one set for each outcome kk of decision n_cap (being
  // captured now). Inputs are flip-flops that were stable for a slot: latest and the decision
  // captured before (qm_c of decision 1 is the sign).
  always_comb begin
    for (int kk = 0; kk < 4; kk++) begin
      case (n_cap)
        3'd1:    pre_d[kk] = cand_vec(2, kk[1], 2'd0, TABLE_LEAST);
        3'd2:    pre_d[kk] = cand_vec(3, outcome(qa_c, qm_c, qb_c) >= 2'd2,
                                      quarter(outcome(qa_c, qm_c, qb_c) >= 2'd2, 2'(kk)),
                                      TABLE_LEAST);
        3'd3:    pre_d[kk] = '0;                                   // decision 4: all MID
        default: pre_d[kk] = CAND_MSB;                             // next conversion
      endcase
    end
  end

  always_ff @(negedge sel or negedge cap_clr_n)
    if (!cap_clr_n) begin
      qa_c   <= 1'b0;
      qm_c   <= 1'b0;
      qb_c   <= 1'b0;
      latest <= 3'd0;
      hq1    <= 3'b000;
      hq2    <= 3'b000;
      hq3    <= 3'b000;
      pre0   <= CAND_MSB;
      pre1   <= CAND_MSB;
      pre2   <= CAND_MSB;
      pre3   <= CAND_MSB;
    end else begin
      qa_c   <= qa;                            // straight from the SR latches: no logic
      qm_c   <= qm;
      qb_c   <= qb;
      latest <= n_cap;
      if (latest == 3'd1) hq1 <= {qa_c, qm_c, qb_c};
      if (latest == 3'd2) hq2 <= {qa_c, qm_c, qb_c};
      if (latest == 3'd3) hq3 <= {qa_c, qm_c, qb_c};
      pre0   <= pre_d[0];
      pre1   <= pre_d[1];
      pre2   <= pre_d[2];
      pre3   <= pre_d[3];
    end

  // only a multiplexer follows the capture: the outcome tree of doc/design.md
  assign cand = qm_c ? (qa_c ? pre3 : pre2) : (qb_c ? pre1 : pre0);

  // ---- code: decision n's outcome; not captured in this conversion -> k = 2 -----------------
  function automatic logic [1:0] k_of(input logic [2:0] n, input logic [2:0] last,
                                      input logic [2:0] hq, input logic [2:0] qc);
    if (n < last)  return outcome(hq[2], hq[1], hq[0]);
    if (n == last) return outcome(qc[2], qc[1], qc[0]);
    return 2'd2;
  endfunction

  logic [2:0] q_last;
  logic [1:0] k2nd, k3rd, k4th;
  logic       sgn;                             // decision 1: k >= 2
  assign q_last = {qa_c, qm_c, qb_c};
  assign sgn    = k_of(3'd1, latest, hq1, q_last) >= 2'd2;
  assign k2nd   = k_of(3'd2, latest, hq2, q_last);
  assign k3rd   = k_of(3'd3, latest, hq3, q_last);
  assign k4th   = k_of(3'd4, latest, 3'b000, q_last);

  always_ff @(posedge clk_b or negedge rst_i_n)
    if (!rst_i_n) begin
      conv_en   <= 1'b0;
      track_en  <= 1'b1;
      ran       <= 1'b0;
      frame_clr <= 1'b1;
      code      <= 7'd0;
      valid     <= 1'b0;
    end else begin
      conv_en   <= run_nx;
      track_en  <= !(run_nx && slot_nx != 3'd0);
      frame_clr <= (slot_nx == 3'd5);
      if (slot_nx == 3'd4) ran <= conv_en;     // conv_en held through slot 3: a whole run
      valid     <= (slot_nx == 3'd5) && ran;
      if (slot_nx == 3'd5 && ran) code <= {sgn, k2nd, k3rd, k4th};
    end

endmodule

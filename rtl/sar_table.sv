// sar_table: the element table of rovlane-sar's pre-charge-free switching (Architecture §4).
//
// One package that the sequencer (rtl/sar_sequencer.sv), the tests (tests/rtl/) and the
// real-number model read. It holds the outcome decode shared with the drivers (doc/design.md,
// "Outcome decode") and the candidate states of all 18 elements for each decision and outcome.
//
// Array (per DAC A, B and per side p, n): S1 = elements 10 11 12 of 16 units, S2 = 20 21 22 of
// 4 units, S3 = 30 31 32 of 1 unit, plus one termination unit that stays at vcm: 64 units.
// Element index e = 0..17 in the order a10 a11 a12 a20 a21 a22 a30 a31 a32 b10 ... b32.
// With top-plate sampling a comparator on DAC X sees
//     vin_d + (sum over X's elements of w_e * s_e) / 64 * vref      (s_e = +1 UP, -1 DOWN, 0 MID)
// so a threshold T (in units, magnitude after the sign) is set by moving elements AGAINST the
// sign (positive input: DOWN; negative: UP), design review finding R1.
//
// Sequence (magnitude range [L, L+R), upper threshold L + 3R/4, lower L + R/4; cmpM at L + R/2):
//   decision 1 (sign)  -> merged MSB transition: upper DAC 48 (three S1), lower DAC 16 (one S1)
//   decision 2 (k1)    -> R = 16: upper 16*q1 + 12, lower 16*q1 + 4
//   decision 3 (k2)    -> R = 4:  upper L + 3,      lower L + 1      (L = 16*q1 + 4*q2)
//   decision 4 (k3)    -> every element MID
// Roles: positive input, A = upper and B = lower; negative input, A = lower and B = upper.
// No pre-charge step exists; a move back toward zero returns elements to vcm (MID), never to the
// opposite reference. The upper threshold may instead be split: one element of the next segment
// switched WITH the sign ("split", upper = 16*(q1+1) - 4, or L + 4 - 1, or 16*(q1+1) - 1), at
// most one such element per DAC. Elements against the sign fill a segment from its first element
// (10, 20, 30 upward); an element with the sign is the segment's last one (12, 22, 32).
//
// Table choice (model/charge_count.py counts the vref charge of each table over all 128 codes
// on ideal capacitors): TABLE_LEAST splits the upper threshold only where it keeps more of the
// upper DAC's elements in place:
//   after decision 2: split (q1+1 S1 against, S2 element 22 with the sign) if q1 <= 2, else plain
//   after decision 3: if q1 <= 2: split (q1+1 S1, S3 element 32 with the sign) if q2 == 3, else plain
//                     if q1 == 3: split (three S1, q2+1 S2, 32 with the sign) if q2 <= 2, else plain
// TABLE_PLAIN is the base-4 table (no split), TABLE_SPLIT splits wherever it can; both are kept
// only for the charge comparison. The lower threshold is always plain.
//
// Candidate vector (doc/design.md): cand[8*e + 2*k] = u (UP), cand[8*e + 2*k + 1] = d (DOWN)
// of element e for outcome k; u = d = 1 never occurs. An element state here is {d, u}.
//
// Decode (doc/design.md): k = M ? (A ? 3 : 2) : (B ? 1 : 0); sign = (k of decision 1 >= 2);
// quarter q = sign ? k : 3 - k; code[6:0] = {sign, k1, k2, k3}.

`timescale 1ps/1ps
package sar_table;

  localparam int NELEM = 18;      // elements, A then B
  localparam int NCAND = 144;     // 18 elements x 4 outcomes x {u, d}

  localparam logic [1:0] ST_MID  = 2'b00;  // {d, u}: both bottoms at vcm
  localparam logic [1:0] ST_UP   = 2'b01;  // p bottom at vref, n bottom at vss
  localparam logic [1:0] ST_DOWN = 2'b10;  // p bottom at vss, n bottom at vref

  localparam int TABLE_LEAST = 0;  // the table the sequencer uses
  localparam int TABLE_PLAIN = 1;  // base-4, never split (charge comparison only)
  localparam int TABLE_SPLIT = 2;  // split wherever possible (charge comparison only)

  // Outcome of one decision from the three comparators (1 = v(inp) > v(inn)).
  // Every one of the eight patterns has a defined outcome (a bubble resolves by cmpM first).
  function automatic logic [1:0] outcome(input logic qa, input logic qm, input logic qb);
    return qm ? (qa ? 2'd3 : 2'd2) : (qb ? 2'd1 : 2'd0);
  endfunction

  // Quarter of the magnitude range chosen by outcome k, given the sign.
  function automatic logic [1:0] quarter(input logic sgn, input logic [1:0] k);
    return sgn ? k : 2'd3 - k;
  endfunction

  // One DAC's nine element states (element i at [2i+1:2i], i = 0..8 for 10..32) from the number
  // of elements against the sign in S1, S2, S3 and the element with the sign (wseg = 0 none,
  // 2 = element 22, 3 = element 32).
  function automatic logic [17:0] dac_state(input int n1, input int n2, input int n3,
                                            input int wseg, input logic sgn);
    logic [17:0] s;
    logic [1:0]  against, with_sign;
    int          cnt;
    against   = sgn ? ST_DOWN : ST_UP;
    with_sign = sgn ? ST_UP : ST_DOWN;
    s = {9{ST_MID}};
    for (int i = 0; i < 9; i++) begin
      cnt = (i < 3) ? n1 : (i < 6) ? n2 : n3;
      if ((i % 3) < cnt) s[2*i +: 2] = against;
      else if ((i % 3) == 2 && wseg == (i / 3) + 1) s[2*i +: 2] = with_sign;
    end
    return s;
  endfunction

  // The upper-threshold DAC after decision n (1..4), given the quarters decided so far.
  function automatic logic [17:0] upper_dac(input int n, input logic [1:0] q1, input logic [1:0] q2,
                                            input logic sgn, input int mode);
    logic split;
    case (n)
      1: return dac_state(3, 0, 0, 0, sgn);                          // 48
      2: begin                                                         // 16 q1 + 12
        split = (mode != TABLE_PLAIN) && (q1 <= 2'd2);
        if (split) return dac_state(int'(q1) + 1, 0, 0, 2, sgn);     // 16 (q1+1) - 4
        return dac_state(int'(q1), 3, 0, 0, sgn);
      end
      3: begin                                                         // 16 q1 + 4 q2 + 3
        if (mode == TABLE_PLAIN) split = 1'b0;
        else if (mode == TABLE_SPLIT) split = !(q1 == 2'd3 && q2 == 2'd3);
        else split = (q1 == 2'd3) ? (q2 <= 2'd2) : (q2 == 2'd3);
        if (!split) return dac_state(int'(q1), int'(q2), 3, 0, sgn);
        if (q2 == 2'd3) return dac_state(int'(q1) + 1, 0, 0, 3, sgn);  // 16 (q1+1) - 1
        return dac_state(int'(q1), int'(q2) + 1, 0, 3, sgn);           // 16 q1 + 4 (q2+1) - 1
      end
      default: return '0;                                              // decision 4: MID
    endcase
  endfunction

  // The lower-threshold DAC after decision n (always plain).
  function automatic logic [17:0] lower_dac(input int n, input logic [1:0] q1, input logic [1:0] q2,
                                            input logic sgn);
    case (n)
      1: return dac_state(1, 0, 0, 0, sgn);                            // 16
      2: return dac_state(int'(q1), 1, 0, 0, sgn);                     // 16 q1 + 4
      3: return dac_state(int'(q1), int'(q2), 1, 0, sgn);              // 16 q1 + 4 q2 + 1
      default: return '0;
    endcase
  endfunction

  // States of all 18 elements (element e at [2e+1:2e], A = e 0..8, B = e 9..17) after decision n
  // (1..4) with outcome k, given the sign (from decision 1; ignored for n = 1, where k sets it)
  // and the quarters decided before (q1 used for n = 3).
  function automatic logic [35:0] states(input int n, input logic sgn_in, input logic [1:0] q1_in,
                                         input logic [1:0] k, input int mode);
    logic       sgn;
    logic [1:0] q1, q2;
    logic [17:0] up, lo;
    sgn = (n == 1) ? k[1] : sgn_in;
    q1  = (n == 2) ? quarter(sgn, k) : q1_in;
    q2  = (n == 3) ? quarter(sgn, k) : 2'd0;
    up  = upper_dac(n, q1, q2, sgn, mode);
    lo  = lower_dac(n, q1, q2, sgn);
    return sgn ? {lo, up} : {up, lo};   // positive: A upper, B lower; negative: swapped
  endfunction

  // Candidate vector for decision n (1..4): for each outcome k the state the elements take.
  function automatic logic [NCAND-1:0] cand_vec(input int n, input logic sgn, input logic [1:0] q1,
                                                input int mode);
    logic [NCAND-1:0] c;
    logic [35:0]      s [4];
    s[0] = states(n, sgn, q1, 2'd0, mode);
    s[1] = states(n, sgn, q1, 2'd1, mode);
    s[2] = states(n, sgn, q1, 2'd2, mode);
    s[3] = states(n, sgn, q1, 2'd3, mode);
    c = '0;
    for (int k = 0; k < 4; k++)
      for (int e = 0; e < NELEM; e++) c[8*e + 2*k +: 2] = s[k][2*e +: 2];
    return c;
  endfunction

endpackage

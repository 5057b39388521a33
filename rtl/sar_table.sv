// element table and outcome decode, shared by the sequencer, its tests and the model
`timescale 1ps/1ps
package sar_table;

  localparam int NELEM = 18;      // a10 a11 a12 a20 .. a32, then b10 .. b32
  localparam int NCAND = 144;     // element e, outcome k: u at 8e + 2k, d at 8e + 2k + 1

  // element states {d, u}
  localparam logic [1:0] ST_MID  = 2'b00;  // both bottoms at vcm
  localparam logic [1:0] ST_UP   = 2'b01;  // p bottom at vref, n bottom at vss
  localparam logic [1:0] ST_DOWN = 2'b10;  // p bottom at vss, n bottom at vref

  // tables
  // Only TABLE_LEAST drives the DACs. The other two are kept for the vref charge comparison of
  // model/charge_count.py.
  localparam int TABLE_LEAST = 0;  // split only where it keeps elements in place
  localparam int TABLE_PLAIN = 1;  // base-4, never split
  localparam int TABLE_SPLIT = 2;  // split wherever possible

  // outcome of one decision (1 = v(inp) > v(inn))
  // Every one of the eight patterns has an outcome, so a bubble resolves by cmpM first. phase_gen
  // decodes the same tree onto the outcome lines.
  function automatic logic [1:0] outcome(input logic qa, input logic qm, input logic qb);
    return qm ? (qa ? 2'd3 : 2'd2) : (qb ? 2'd1 : 2'd0);
  endfunction

  // quarter of the magnitude range
  function automatic logic [1:0] quarter(input logic sgn, input logic [1:0] k);
    return sgn ? k : 2'd3 - k;
  endfunction

  // one DAC's nine element states, element i (10 .. 32) at [2i+1:2i]
  // n1, n2 and n3 elements against the sign fill S1, S2 and S3 from their first element. wseg
  // puts the one element with the sign on the last one, 22 (2) or 32 (3), where the elements
  // against the sign never reach it.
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

  // upper-threshold DAC after decision n
  // q1 and q2 are the quarters of decisions 2 and 3. Moving against the sign subtracts the
  // threshold from the sampled input: DOWN for a positive input, UP for a negative one.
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

  // lower-threshold DAC after decision n, always plain
  function automatic logic [17:0] lower_dac(input int n, input logic [1:0] q1, input logic [1:0] q2,
                                            input logic sgn);
    case (n)
      1: return dac_state(1, 0, 0, 0, sgn);                            // 16
      2: return dac_state(int'(q1), 1, 0, 0, sgn);                     // 16 q1 + 4
      3: return dac_state(int'(q1), int'(q2), 1, 0, sgn);              // 16 q1 + 4 q2 + 1
      default: return '0;
    endcase
  endfunction

  // all 18 element states after decision n with outcome k
  // For n = 1 the sign comes from k itself, and sgn_in is ignored.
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
    return sgn ? {lo, up} : {up, lo};   // A is the upper DAC for a positive input
  endfunction

  // candidate vector of decision n
  // The four states() calls take literal outcomes, because Verilator 5.046 stops with an
  // internal fault on a call inside a loop over k.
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

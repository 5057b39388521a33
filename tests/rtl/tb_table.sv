// exhaustive test of the element table through the top-plate charge equation
`timescale 1ns/1ps
module tb_table;
  import sar_table::*;

  localparam real VREF = 1.0, VCM = 0.5, VICM = 0.6;
  int errors = 0;

  // bottom-plate voltage of element state st on side p (n = 0) or n (n = 1)
  function automatic real vbot(input logic [1:0] st, input bit nside);
    if (st == ST_UP)   return nside ? 0.0 : VREF;
    if (st == ST_DOWN) return nside ? VREF : 0.0;
    return VCM;
  endfunction

  // top plate of one DAC side, Cu = 1
  // The input is sampled on 64 + cp with every bottom at vcm, so after the moves
  // Vt = vin + sum(w_i (Vb_i - vcm)) / (64 + cp).
  function automatic real vtop(input real vin, input logic [17:0] dac, input bit nside, input real cp);
    real acc;
    int  w;
    acc = 0.0;
    for (int i = 0; i < 9; i++) begin
      w = (i < 3) ? 16 : (i < 6) ? 4 : 1;
      acc += w * (vbot(dac[2*i +: 2], nside) - VCM);
    end
    return vin + acc / (64.0 + cp);
  endfunction

  // one conversion of x LSB (vin_d = x / 64 V) through ideal comparators
  // The states come from cand_vec, the vector the sequencer outputs.
  function automatic logic [6:0] convert(input real x, input real cp, input int mode);
    logic [35:0]  st;
    logic [143:0] c;
    logic         sgn, a, m, b;
    logic [1:0]   k, q1;
    logic [1:0]   ks [1:4];
    real vip, vin, tap, tan_, tbp, tbn;
    vip = VICM + x / 128.0;
    vin = VICM - x / 128.0;
    st  = '0;                                   // sampled: every bottom at vcm
    sgn = 1'b0;
    q1  = 2'd0;
    for (int n = 1; n <= 4; n++) begin
      tap  = vtop(vip, st[17:0],  1'b0, cp);
      tan_ = vtop(vin, st[17:0],  1'b1, cp);
      tbp  = vtop(vip, st[35:18], 1'b0, cp);
      tbn  = vtop(vin, st[35:18], 1'b1, cp);
      a = (tap > tan_);
      b = (tbp > tbn);
      m = ((tap + tbp) > (tan_ + tbn));         // cmpM: half on A, half on B
      k = outcome(a, m, b);
      ks[n] = k;
      c = cand_vec(n, sgn, q1, mode);
      for (int e = 0; e < NELEM; e++) begin
        st[2*e +: 2] = c[8*e + 2*k +: 2];
        if (st[2*e +: 2] == 2'b11) begin
          $display("FAIL u = d = 1: mode %0d decision %0d element %0d", mode, n, e);
          errors++;
        end
      end
      if (n == 1) sgn = k[1];
      if (n == 2) q1 = quarter(sgn, k);
    end
    if (st != '0) begin
      $display("FAIL elements not all MID after decision 4 (mode %0d, x %f)", mode, x);
      errors++;
    end
    return {sgn, ks[2], ks[3], ks[4]};
  endfunction

  // expected code, from the input level alone and never from the table
  function automatic int expected(input real x, input real cp);
    real y;
    int  c;
    y = x * (64.0 + cp) / 64.0;
    c = $rtoi($floor(y)) + 64;
    if (c < 0) c = 0;
    if (c > 127) c = 127;
    return c;
  endfunction

  task automatic check(input real x, input real cp, input int mode, inout int n);
    logic [6:0] got;
    int         exp_c;
    got   = convert(x, cp, mode);
    exp_c = expected(x, cp);
    n++;
    if (int'(got) != exp_c) begin
      errors++;
      if (errors < 20)
        $display("FAIL mode %0d cp %0.2f x %0.7f: code %0d, expected %0d", mode, cp, x, got, exp_c);
    end
  endtask

  localparam real EPS = 1e-6;
  initial begin
    string dump;
    int    fd, n, off, worst, worst_code;
    real   cp, g, x;
    // decode identity: code = {sign, k2, k3, k4}
    for (int c = 0; c < 128; c++) begin
      logic sgn;
      int   mag;
      sgn = c[6];
      mag = 16 * quarter(sgn, 2'(c >> 4)) + 4 * quarter(sgn, 2'(c >> 2)) + quarter(sgn, 2'(c));
      if ((sgn ? 64 + mag : 63 - mag) != c) begin
        errors++;
        $display("FAIL decode identity at code %0d", c);
      end
    end

    // every code at its centre and both edges, no parasitic, all three tables
    for (int mode = 0; mode < 3; mode++) begin
      n = 0;
      for (int c = 0; c < 128; c++) begin
        check(c - 64 + 0.5,       0.0, mode, n);
        check(c - 64 + EPS,       0.0, mode, n);
        check(c - 64 + 1.0 - EPS, 0.0, mode, n);
      end
      check(-70.0, 0.0, mode, n);   // beyond full scale: clamps
      check( 70.0, 0.0, mode, n);
      $display("table mode %0d, Cp = 0: %0d inputs checked", mode, n);
    end

    // top-plate parasitic of 8% of 64 Cu
    // The conversion must follow the scaled arithmetic floor(x (64 + cp) / 64) exactly, and the
    // code-centre errors must equal the gain error that arithmetic alone predicts.
    cp = 5.12;
    g  = 64.0 / (64.0 + cp);
    n  = 0;
    for (int c = 0; c < 128; c++) begin
      check((c - 64 + 0.5) * g,       cp, TABLE_LEAST, n);
      check((c - 64 + EPS) * g,       cp, TABLE_LEAST, n);
      check((c - 64 + 1.0 - EPS) * g, cp, TABLE_LEAST, n);
    end
    off = 0; worst = 0; worst_code = 0;
    for (int c = 0; c < 128; c++) begin
      int d;
      x = c - 64 + 0.5;
      d = int'(convert(x, cp, TABLE_LEAST)) - c;
      if (d != 0) off++;
      if (d > worst || -d > worst) begin worst = (d < 0) ? -d : d; worst_code = c; end
    end
    $display("cp_units = %0.2f", cp);
    $display("cp_centre_codes_off = %0d", off);
    $display("cp_worst_code_error = %0d (at code %0d)", worst, worst_code);
    begin
      int pw, d;
      pw = 0;
      for (int c = 0; c < 128; c++) begin
        d = expected(c - 64 + 0.5, cp) - c;
        if (d > pw || -d > pw) pw = (d < 0) ? -d : d;
      end
      if (worst != pw || worst < 4) begin
        errors++;
        $display("FAIL Cp gain error %0d codes, arithmetic predicts %0d", worst, pw);
      end
    end

    // table dump for model/charge_count.py
    if ($value$plusargs("dump=%s", dump)) begin
      fd = $fopen(dump, "w");
      if (fd == 0) $fatal(1, "cannot write %s", dump);
      $fdisplay(fd, "# sar_table dump: mode n sign q1 k state[35:0] (element e at [2e+1:2e] = {d,u})");
      for (int mode = 0; mode < 3; mode++)
        for (int nn = 1; nn <= 4; nn++)
          for (int s = 0; s < 2; s++)
            for (int q = 0; q < 4; q++)
              for (int k = 0; k < 4; k++)
                $fdisplay(fd, "%0d %0d %0d %0d %0d %b", mode, nn, s, q, k,
                          states(nn, s[0], 2'(q), 2'(k), mode));
      $fclose(fd);
    end
    if (errors != 0) $fatal(1, "tb_table: %0d failures", errors);
    $display("tb_table: PASS");
    $finish;
  end
endmodule

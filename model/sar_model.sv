// rovlane-sar slice model: real-number analog slice, the RTL sequencer around it, and the
// conventional pre-charge reference on the same array
`timescale 1ps/1ps

// conventional reference sequence
// Per DAC, the elements act as one binary array of 32 (10, 11), 16 (12), 8 (20, 21), 4 (22),
// 2 (30, 31) and 1 (32) units. Each decision moves both DACs to the middle of the new range, and a
// pre-charge step then adds the next quarter-range group to the upper DAC and subtracts it from
// the lower one. A group that must move back flips to the opposite reference, so no element
// returns to vcm before the next sample.
package sar_conventional;
  import sar_table::*;

  // one DAC's magnitude weights, element i at [2i+1:2i]: 01 against the sign, 10 with it
  localparam logic [1:0] AGAINST = 2'b01, WITH = 2'b10;

  function automatic logic [17:0] to_states(input logic [17:0] t, input logic sgn);
    logic [17:0] s;
    s = '0;
    for (int i = 0; i < 9; i++)
      if (t[2*i +: 2] == AGAINST)   s[2*i +: 2] = sgn ? ST_DOWN : ST_UP;
      else if (t[2*i +: 2] == WITH) s[2*i +: 2] = sgn ? ST_UP : ST_DOWN;
    return s;
  endfunction

  function automatic logic [17:0] set_group(input logic [17:0] t, input int units,
                                            input logic [1:0] value);
    logic [17:0] r;
    r = t;
    case (units)
      32: begin r[1:0] = value; r[3:2] = value; end
      16: r[5:4] = value;
      8:  begin r[7:6] = value; r[9:8] = value; end
      4:  r[11:10] = value;
      2:  begin r[13:12] = value; r[15:14] = value; end
      default: r[17:16] = value;
    endcase
    return r;
  endfunction

  // middle of the range after decision n (1 .. 3); q1, q2 are the quarters of decisions 2 and 3
  function automatic logic [17:0] middle(input int n, input logic [1:0] q1, input logic [1:0] q2);
    logic [17:0] t;
    t = set_group('0, 32, AGAINST);
    if (n >= 2) begin
      t = set_group(t, 16, q1[1] ? AGAINST : WITH);
      t = set_group(t, 8, q1[0] ? AGAINST : WITH);
    end
    if (n >= 3) begin
      t = set_group(t, 4, q2[1] ? AGAINST : WITH);
      t = set_group(t, 2, q2[0] ? AGAINST : WITH);
    end
    return t;
  endfunction

  // both DACs at the middle after decision n, A in [17:0]
  function automatic logic [35:0] middle_states(input int n, input logic sgn, input logic [1:0] q1,
                                                input logic [1:0] q2);
    logic [17:0] one;
    one = to_states(middle(n, q1, q2), sgn);
    return {one, one};
  endfunction

  // after the pre-charge step of decision n: the upper DAC a quarter range beyond the middle
  function automatic logic [35:0] precharged_states(input int n, input logic sgn,
                                                    input logic [1:0] q1, input logic [1:0] q2);
    int units;
    logic [17:0] upper, lower;
    units = (n == 1) ? 16 : (n == 2) ? 4 : 1;
    upper = to_states(set_group(middle(n, q1, q2), units, AGAINST), sgn);
    lower = to_states(set_group(middle(n, q1, q2), units, WITH), sgn);
    return sgn ? {lower, upper} : {upper, lower};   // A is the upper DAC for a positive input
  endfunction

  // candidate vector from the states of each outcome
  function automatic logic [NCAND-1:0] pack(input logic [35:0] s0, input logic [35:0] s1,
                                            input logic [35:0] s2, input logic [35:0] s3);
    logic [NCAND-1:0] c;
    for (int e = 0; e < NELEM; e++) begin
      c[8*e +: 2]     = s0[2*e +: 2];
      c[8*e + 2 +: 2] = s1[2*e +: 2];
      c[8*e + 4 +: 2] = s2[2*e +: 2];
      c[8*e + 6 +: 2] = s3[2*e +: 2];
    end
    return c;
  endfunction

  // candidates of decision n + 1 once decision n is known (n = 0 before the MSB decision)
  function automatic logic [NCAND-1:0] candidates(input int n, input logic sgn,
                                                  input logic [1:0] q1, input logic [1:0] q2);
    case (n)
      0: return pack(middle_states(1, 1'b0, 2'd0, 2'd0), middle_states(1, 1'b0, 2'd0, 2'd0),
                     middle_states(1, 1'b1, 2'd0, 2'd0), middle_states(1, 1'b1, 2'd0, 2'd0));
      1: return pack(middle_states(2, sgn, quarter(sgn, 2'd0), 2'd0),
                     middle_states(2, sgn, quarter(sgn, 2'd1), 2'd0),
                     middle_states(2, sgn, quarter(sgn, 2'd2), 2'd0),
                     middle_states(2, sgn, quarter(sgn, 2'd3), 2'd0));
      2: return pack(middle_states(3, sgn, q1, quarter(sgn, 2'd0)),
                     middle_states(3, sgn, q1, quarter(sgn, 2'd1)),
                     middle_states(3, sgn, q1, quarter(sgn, 2'd2)),
                     middle_states(3, sgn, q1, quarter(sgn, 2'd3)));
      default: return pack(precharged_states(3, sgn, q1, q2), precharged_states(3, sgn, q1, q2),
                           precharged_states(3, sgn, q1, q2), precharged_states(3, sgn, q1, q2));
    endcase
  endfunction
endpackage


// analog slice: sampling, two DACs a side, three comparators, outcome decode and drivers
// Sides are numbered a p, a n, b p, b n; elements 10 .. 32 of a side are 0 .. 8, and array
// index 9 s + i holds element i of side s. The hot paths are written out rather than looped,
// because Icarus runs straight-line code several times faster than loops.
module sar_analog_model
  import sar_table::*;
(
  input  real              vinp,
  input  real              vinn,
  input  logic             clk_s,
  input  logic             clk_b,
  input  logic             track_en,
  input  logic             conv_en,
  input  logic             msb,
  input  logic [NCAND-1:0] cand,
  input  logic             precharge,         // conventional reference only
  input  logic [35:0]      precharge_state,
  input  logic             rdy,               // toggles once the sequencer's candidates are out
  output logic             dec,
  output logic             k1,
  output logic             k0,
  output real              vref_charge        // drawn from vref since the last sampling edge
);

  // phase_gen's outcome timing (ps, typical)
  // The outcome line (the drivers' write window) rises with the decision, and a driver follows its
  // candidates while it is high. The capture (dec) comes DEC_DELAY after the decision, or
  // CAPTURE_DELAY after the sequencer's rdy has followed the previous capture if that is later,
  // and the window closes WINDOW after dec. The comparators hold the outcome (k1, k0) until they
  // reset, RESET_DELAY after clk_b's rise or after the capture if that comes later; dec falls
  // DEC_FALL after them.
  localparam real DEC_DELAY     = 330.0;   // k1 and k0 lead dec by 0.30 ns at tt (capture bench's deck)
  localparam real CAPTURE_DELAY = 290.0;   // rdy to dec when the capture waits, at tt
  localparam real WINDOW        = 270.0;   // the window's end after dec, at tt
  localparam real RESET_DELAY   = 350.0;
  localparam real DEC_FALL      = 150.0;

  localparam int  MID = 0, UP = 1, DOWN = 2;
  localparam logic [35:0] EVEN = 36'h555555555;

  // parameter file
  localparam int NKEYS = 144;
  string key_name [NKEYS];
  real   key_value [NKEYS];
  bit    key_seen [NKEYS];

  function automatic string element_name(input int i);
    return $sformatf("%0d%0d", i / 3 + 1, i % 3);
  endfunction

  function automatic string state_name(input int st);
    if (st == UP) return "up";
    if (st == DOWN) return "down";
    return "mid";
  endfunction

  function automatic string side_letter(input int side);
    if (side == 0) return "p";
    return "n";
  endfunction

  function automatic string side_name(input int s);
    if (s / 2 == 0) return {"a", side_letter(s % 2)};
    return {"b", side_letter(s % 2)};
  endfunction

  task automatic list_keys();
    int n;
    string bench [7];
    string vos_m [7];
    bench = '{"vdd", "vref", "vcm", "rref", "rcm", "rsrc", "vin_cm"};
    vos_m = '{"vos_m_m32", "vos_m_m8", "vos_m_m2", "vos_m_0", "vos_m_p2", "vos_m_p8", "vos_m_p32"};
    n = 0;
    for (int j = 0; j < 7; j++) begin key_name[n] = bench[j]; n++; end
    for (int s = 0; s < 4; s++) begin
      for (int i = 0; i < 9; i++) begin
        key_name[n] = {"c_", side_name(s), "_", element_name(i)}; n++;
        key_name[n] = {"cb_", side_name(s), "_", element_name(i)}; n++;
      end
      key_name[n] = {"c_", side_name(s), "_t"}; n++;
      key_name[n] = {"ctop_", side_name(s)}; n++;
    end
    key_name[n] = "vos_a"; n++;
    key_name[n] = "vos_b"; n++;
    for (int j = 0; j < 7; j++) begin key_name[n] = vos_m[j]; n++; end
    key_name[n] = "cmp_t1mv"; n++;
    key_name[n] = "cmp_tau"; n++;
    key_name[n] = "kick_up"; n++;
    key_name[n] = "kick_down"; n++;
    for (int c = 0; c < 3; c++) begin
      for (int st = 0; st < 3; st++)
        for (int side = 0; side < 2; side++) begin
          key_name[n] = $sformatf("lvl_s%0d_%s_%s", c + 1, state_name(st), side_letter(side)); n++;
        end
      for (int from = 0; from < 3; from++)
        for (int to = 0; to < 3; to++)
          if (from != to) begin
            key_name[n] = $sformatf("qref_s%0d_%s_%s", c + 1, state_name(from), state_name(to));
            n++;
          end
      key_name[n] = $sformatf("tdel_s%0d", c + 1); n++;
      key_name[n] = $sformatf("tau_s%0d", c + 1); n++;
    end
    key_name[n] = "ron_trk"; n++;
    key_name[n] = "t_trk"; n++;
    if (n != NKEYS) $fatal(1, "sar_analog_model: %0d parameter names listed, %0d expected", n, NKEYS);
  endtask

  // names are looked up from the last one found, since files and the loader mostly keep the
  // list's order
  int key_hint = 0;
  function automatic int key_index(input string name);
    int j;
    for (int n = 0; n < NKEYS; n++) begin
      j = key_hint + n;
      if (j >= NKEYS) j -= NKEYS;
      if (key_name[j] == name) begin
        key_hint = j + 1;
        return j;
      end
    end
    return -1;
  endfunction

  // A line is `name value` with an optional # comment. Anything else, an unknown or repeated
  // name, or a missing name stops the run.
  task automatic read_params(input string path);
    int    fd, n, j, cut, line_no;
    string line, name, rest;
    real   value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "sar_analog_model: cannot read %s", path);
    line_no = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) <= 0) break;
      line_no++;
      cut = line.len();
      for (int c = 0; c < line.len(); c++)
        if (line[c] == 8'd35 || line[c] == 8'd10 || line[c] == 8'd13) begin   // #, end of line
          cut = c;
          break;
        end
      if (cut == 0) line = "";
      else line = line.substr(0, cut - 1);
      n = $sscanf(line, "%s %f %s", name, value, rest);
      if (n <= 0) continue;
      if (n != 2) $fatal(1, "sar_analog_model: %s line %0d is not `name value`: %s", path, line_no, line);
      if (value != value) $fatal(1, "sar_analog_model: %s line %0d: value is not a number", path, line_no);
      j = key_index(name);
      if (j < 0) $fatal(1, "sar_analog_model: %s line %0d: unknown parameter %s", path, line_no, name);
      if (key_seen[j]) $fatal(1, "sar_analog_model: %s line %0d: %s given twice", path, line_no, name);
      key_seen[j]  = 1'b1;
      key_value[j] = value;
    end
    $fclose(fd);
    for (int k = 0; k < NKEYS; k++)
      if (!key_seen[k]) $fatal(1, "sar_analog_model: %s lacks parameter %s", path, key_name[k]);
  endtask

  function automatic real get(input string name, input real low, input real high);
    int j;
    j = key_index(name);
    if (j < 0) $fatal(1, "sar_analog_model: no parameter %s", name);
    if (!(key_value[j] >= low && key_value[j] <= high))
      $fatal(1, "sar_analog_model: %s = %g lies outside %g .. %g", name, key_value[j], low, high);
    return key_value[j];
  endfunction

  // parameters in use (times in ps)
  // vdd and rcm are checked but enter no equation (rcm: see the drivers).
  real vdd, vref, vcm, rref, rcm, rsrc, vin_cm;
  real c_el [36], cb_el [36], ratio [36];
  real c_total [4];
  real vos_a, vos_b;
  real vos_m [7];
  real spacing_lsb [7];
  real cmp_t1mv, cmp_tau, cmp_fastest, cmp_slowest, kick_up, kick_down;
  real level [18];               // (3 class + state) 2 + side
  bit  at_vref [18];
  real qref [27];                // 9 class + 3 from + to
  real delay [3], tau [3];       // bottom plate's exponential start after the outcome, its tau
  real ron_trk, t_trk;
  real tau_trk [4];
  real lsb_gate;
  real ratio_comp2 [4], ratio_comp3 [4], cvref_mid [4];

  task automatic load(input string path);
    real unit, cap_limit;
    list_keys();
    read_params(path);
    cap_limit = 1e-10;
    vdd    = get("vdd", 0.5, 2.0);
    vref   = get("vref", 0.1, vdd);
    vcm    = get("vcm", 0.0, vref);
    rref   = get("rref", 0.0, 1e4);
    rcm    = get("rcm", 0.0, 1e4);
    rsrc   = get("rsrc", 0.0, 1e4);
    vin_cm = get("vin_cm", 0.0, vdd);
    for (int c = 0; c < 3; c++) begin
      for (int st = 0; st < 3; st++)
        for (int side = 0; side < 2; side++) begin
          int x;
          x = (3 * c + st) * 2 + side;
          level[x] = get($sformatf("lvl_s%0d_%s_%s", c + 1, state_name(st), side_letter(side)),
                         -0.2, vdd + 0.2);
          // a side is at vref when its level lies nearer vref than vcm or ground
          at_vref[x] = ($abs(level[x] - vref) < $abs(level[x] - vcm)) &&
                       ($abs(level[x] - vref) < $abs(level[x]));
        end
      for (int from = 0; from < 3; from++)
        for (int to = 0; to < 3; to++)
          qref[9 * c + 3 * from + to] = (from == to) ? 0.0 :
              get($sformatf("qref_s%0d_%s_%s", c + 1, state_name(from), state_name(to)), -1e-10, 1e-10);
      tau[c]   = 1e12 * get($sformatf("tau_s%0d", c + 1), 1e-15, 2e-9);
      delay[c] = 1e12 * get($sformatf("tdel_s%0d", c + 1), 0.0, 2e-9) - tau[c] * $ln(2.0);
      if (delay[c] < 0.0) delay[c] = 0.0;
    end
    for (int s = 0; s < 4; s++) begin
      c_total[s] = get({"c_", side_name(s), "_t"}, 0.0, cap_limit) +
                   get({"ctop_", side_name(s)}, 0.0, cap_limit);
      for (int i = 0; i < 9; i++) begin
        c_el[9 * s + i]  = get({"c_", side_name(s), "_", element_name(i)}, 1e-16, cap_limit);
        cb_el[9 * s + i] = get({"cb_", side_name(s), "_", element_name(i)}, 0.0, cap_limit);
        c_total[s] += c_el[9 * s + i];
      end
      cvref_mid[s] = 0.0;
      for (int i = 0; i < 9; i++) begin
        ratio[9 * s + i] = c_el[9 * s + i] / c_total[s];
        if (at_vref[(3 * (i / 3) + MID) * 2 + s % 2]) cvref_mid[s] += c_el[9 * s + i];
      end
      ratio_comp2[s] = ratio[9 * s + 3];
      ratio_comp3[s] = ratio[9 * s + 6] + ratio[9 * s + 7] + ratio[9 * s + 8];
    end
    vos_a = get("vos_a", -0.1, 0.1);
    vos_b = get("vos_b", -0.1, 0.1);
    vos_m = '{get("vos_m_m32", -0.1, 0.1), get("vos_m_m8", -0.1, 0.1), get("vos_m_m2", -0.1, 0.1),
              get("vos_m_0", -0.1, 0.1), get("vos_m_p2", -0.1, 0.1), get("vos_m_p8", -0.1, 0.1),
              get("vos_m_p32", -0.1, 0.1)};
    spacing_lsb = '{-32.0, -8.0, -2.0, 0.0, 2.0, 8.0, 32.0};
    cmp_t1mv  = 1e12 * get("cmp_t1mv", 1e-15, 2e-9);
    cmp_tau   = 1e12 * get("cmp_tau", 1e-15, 2e-9);
    cmp_fastest = cmp_t1mv - cmp_tau * $ln(100.0);
    cmp_slowest = cmp_t1mv + cmp_tau * $ln(1e6);
    kick_up   = get("kick_up", -0.1, 0.1);
    kick_down = get("kick_down", -0.1, 0.1);
    ron_trk = get("ron_trk", 0.0, 1e5);
    t_trk   = 1e12 * get("t_trk", 1e-12, 12.5e-9);

    // tracking: each top plate through its pass device, both plates of a side through rsrc
    // The compensation elements sit between the plate and its input, so they carry no
    // tracking current.
    for (int s = 0; s < 4; s++) begin
      real load, side_load;
      load = c_total[s];
      side_load = c_total[s % 2] + c_total[s % 2 + 2];
      for (int i = 0; i < 9; i++) if (i == 3 || i >= 6) begin
        load -= c_el[9 * s + i];
        side_load -= c_el[9 * (s % 2) + i] + c_el[9 * (s % 2 + 2) + i];
      end
      tau_trk[s] = 1e12 * (ron_trk * load + rsrc * side_load);
    end

    // one unit's differential step at the gates, to place cmpM's spacing
    unit = 0.0;
    for (int s = 0; s < 4; s++)
      for (int i = 0; i < 9; i++) unit += 0.25 * ratio[9 * s + i] / 63.0;
    lsb_gate = (level[(3 * 2 + UP) * 2] - level[(3 * 2 + UP) * 2 + 1]) * unit;
  endtask

  // top plates
  // A top plate is its settled value plus one decaying transient for each class of element,
  // since one outcome moves every element of a class at once with the same delay and tau. The
  // comparators see only each DAC's differential, so the transients are kept for that. Icarus
  // spends microseconds on a function call or a variable access, so the few expressions
  // evaluated many times a conversion are macros.
  logic [35:0] state = '0;           // {d, u} of each element, as the sequencer sends them
  real settled [4];
  real transient [6], transient_start [6], transient_tau [6];   // 3 DAC + class, p less n
  real cvref [4];                    // element capacitance at vref, each side
  real track_v [4];
  bit  tracking = 1'b0;
  int  illegal_candidates = 0;
  int  hazards = 0;                  // candidate changes under a raised outcome line

`define MODEL_REMAINING(g, t) \
  (transient[g] == 0.0 ? 0.0 : (t) <= transient_start[g] ? transient[g] : \
   transient[g] * $exp((transient_start[g] - (t)) / transient_tau[g]))
`define MODEL_DIFFERENTIAL(d, t) \
  (settled[2 * (d)] - settled[2 * (d) + 1] + `MODEL_REMAINING(3 * (d), t) + \
   `MODEL_REMAINING(3 * (d) + 1, t) + `MODEL_REMAINING(3 * (d) + 2, t))

  // each outcome's candidate states, element e at [2e+1:2e]
  logic [35:0] choice0, choice1, choice2, choice3;
  for (genvar e = 0; e < NELEM; e++) begin : pick
    assign choice0[2*e +: 2] = cand[8*e +: 2];
    assign choice1[2*e +: 2] = cand[8*e + 2 +: 2];
    assign choice2[2*e +: 2] = cand[8*e + 4 +: 2];
    assign choice3[2*e +: 2] = cand[8*e + 6 +: 2];
  end

  // drivers: one outcome's moves
  // The vref charge of a move is the driver's own charge into its element with the top held
  // (its run drives the element on the array, bottom-plate parasitic included), plus the charge
  // that the top plates' motion draws through every element that sits at vref once the move is
  // done. The three elements of a class on one DAC move together, so their top-plate share and
  // their capacitance at vref are tabled by the class's six state bits.
  // Each driver's delay and tau come from a run with its own rref and rcm. Elements that move to
  // vref at once share rref, so a class's tau grows by rref times the capacitance of the other
  // plates moving to vref. rcm adds nothing: an element returning to vcm moves its two plates in
  // opposite directions, so their currents cancel in rcm, and a droop of vcm is common to both
  // sides of the DAC.
  real share [768];                  // 64 (3 s + class) + state bits
  real at_vref_cap [768];
  real to_vref_cap [324];            // 27 (3 s + class) + 9 element of class + move
  real element_cap [6];              // one plate's capacitance, 3 DAC + class
  real settled_before [4];
  real move_q, event_vref;
  real group_vref [6];
  logic [5:0] moved;

  task automatic table_moves();
    for (int s = 0; s < 4; s++)
      for (int c = 0; c < 3; c++)
        for (int bits = 0; bits < 64; bits++) begin
          int x;
          x = 64 * (3 * s + c) + bits;
          share[x] = 0.0;
          at_vref_cap[x] = 0.0;
          for (int k = 0; k < 3; k++) begin
            int st, j;
            st = (bits >> (2 * k)) & 3;
            j  = 9 * s + 3 * c + k;
            if (st == 3) st = MID;
            share[x] += ratio[j] * level[(3 * c + st) * 2 + s % 2];
            if (at_vref[(3 * c + st) * 2 + s % 2]) at_vref_cap[x] += c_el[j];
          end
        end
    for (int s = 0; s < 4; s++)
      for (int i = 0; i < 9; i++)
        for (int from = 0; from < 3; from++)
          for (int to = 0; to < 3; to++) begin
            int x, lv;
            x  = 27 * (3 * s + i / 3) + 9 * (i % 3) + 3 * from + to;
            lv = (3 * (i / 3) + to) * 2 + s % 2;
            to_vref_cap[x] = (from != to && at_vref[lv]) ? c_el[9 * s + i] + cb_el[9 * s + i] : 0.0;
          end
    for (int g = 0; g < 6; g++) begin
      element_cap[g] = 0.0;
      for (int k = 0; k < 3; k++)
        for (int side = 0; side < 2; side++)
          element_cap[g] += (c_el[9 * (2 * (g / 3) + side) + 3 * (g % 3) + k] +
                             cb_el[9 * (2 * (g / 3) + side) + 3 * (g % 3) + k]) / 6.0;
    end
  endtask

`define MODEL_GROUP(d, c) \
  if (target[18 * (d) + 6 * (c) +: 6] != state[18 * (d) + 6 * (c) +: 6]) begin \
    was = state[18 * (d) + 6 * (c) +: 6]; \
    now = target[18 * (d) + 6 * (c) +: 6]; \
    x0 = 3 * was[1:0] + now[1:0]; \
    x1 = 9 + 3 * was[3:2] + now[3:2]; \
    x2 = 18 + 3 * was[5:4] + now[5:4]; \
    dp = share[64 * (6 * (d) + (c)) + now] - share[64 * (6 * (d) + (c)) + was]; \
    dn = share[64 * (6 * (d) + 3 + (c)) + now] - share[64 * (6 * (d) + 3 + (c)) + was]; \
    transient[3 * (d) + (c)] = `MODEL_REMAINING(3 * (d) + (c), t) - dp + dn; \
    transient_start[3 * (d) + (c)] = t + delay[c]; \
    settled[2 * (d)] += dp; \
    settled[2 * (d) + 1] += dn; \
    cvref[2 * (d)] += at_vref_cap[64 * (6 * (d) + (c)) + now] - \
                      at_vref_cap[64 * (6 * (d) + (c)) + was]; \
    cvref[2 * (d) + 1] += at_vref_cap[64 * (6 * (d) + 3 + (c)) + now] - \
                          at_vref_cap[64 * (6 * (d) + 3 + (c)) + was]; \
    move_q += qref[9 * (c) + x0] + qref[9 * (c) + x1 - 9] + qref[9 * (c) + x2 - 18]; \
    group_vref[3 * (d) + (c)] = \
        to_vref_cap[27 * (6 * (d) + (c)) + x0] + to_vref_cap[27 * (6 * (d) + (c)) + x1] + \
        to_vref_cap[27 * (6 * (d) + (c)) + x2] + to_vref_cap[27 * (6 * (d) + 3 + (c)) + x0] + \
        to_vref_cap[27 * (6 * (d) + 3 + (c)) + x1] + to_vref_cap[27 * (6 * (d) + 3 + (c)) + x2]; \
    event_vref += group_vref[3 * (d) + (c)]; \
    moved[3 * (d) + (c)] = 1'b1; \
  end

`define MODEL_GROUP_TAU(g, c) \
  if (moved[g]) \
    transient_tau[g] = tau[c] + ((group_vref[g] > 0.0 && event_vref > element_cap[g]) ? \
                                 1e12 * rref * (event_vref - element_cap[g]) : 0.0);

  task automatic apply_states(input logic [35:0] next, input real t);
    logic [35:0] target, flags;
    logic [5:0]  was, now;
    int          x0, x1, x2;
    real         dp, dn;
    target = next;
    flags = target & (target >> 1) & EVEN;
    if (flags != 0) begin
      for (int k = 0; k < NELEM; k++)
        if (flags[2*k]) begin
          illegal_candidates++;
          target[2*k +: 2] = state[2*k +: 2];
        end
    end
    if (target == state) return;
    settled_before = '{settled[0], settled[1], settled[2], settled[3]};
    move_q = 0.0;
    event_vref = 0.0;
    moved = '0;
    `MODEL_GROUP(0, 0)
    `MODEL_GROUP(0, 1)
    `MODEL_GROUP(0, 2)
    `MODEL_GROUP(1, 0)
    `MODEL_GROUP(1, 1)
    `MODEL_GROUP(1, 2)
    `MODEL_GROUP_TAU(0, 0)
    `MODEL_GROUP_TAU(1, 1)
    `MODEL_GROUP_TAU(2, 2)
    `MODEL_GROUP_TAU(3, 0)
    `MODEL_GROUP_TAU(4, 1)
    `MODEL_GROUP_TAU(5, 2)
    vref_charge += move_q - cvref[0] * (settled[0] - settled_before[0]) -
                   cvref[1] * (settled[1] - settled_before[1]) -
                   cvref[2] * (settled[2] - settled_before[2]) -
                   cvref[3] * (settled[3] - settled_before[3]);
    state = target;
  endtask

  // sampling
  // trk is phase_gen's track AND NOT clk_s. The model's window from trk's rise to the sampling
  // edge is longer than the slice's by its gate and bridge delays, so tracking starts late by
  // the difference from t_trk, measured on the previous conversion. Between its updates the
  // input is taken as linear.
  logic trk;
  assign trk = track_en & ~clk_s;
  real t_track_rise = 0.0, t_track_from = 0.0, window_last = 0.0;
  real held_p, held_n;

`define MODEL_FOLLOW(v, u0, u1, h, tau_s) \
  ((u1) - ((u1) - (u0)) / (h) * (tau_s) + \
   ((v) - (u0) + ((u1) - (u0)) / (h) * (tau_s)) * $exp(-(h) / (tau_s)))

  task automatic integrate(input real t);
    real h;
    if (t > t_track_from) begin
      h = t - t_track_from;
      track_v[0] = `MODEL_FOLLOW(track_v[0], held_p, vinp, h, tau_trk[0]);
      track_v[1] = `MODEL_FOLLOW(track_v[1], held_n, vinn, h, tau_trk[1]);
      track_v[2] = `MODEL_FOLLOW(track_v[2], held_p, vinp, h, tau_trk[2]);
      track_v[3] = `MODEL_FOLLOW(track_v[3], held_n, vinn, h, tau_trk[3]);
      t_track_from = t;
    end
    held_p = vinp;
    held_n = vinn;
  endtask

  always @(vinp or vinn) if (tracking) integrate($realtime);

  always @(posedge trk) begin
    real t;
    t = $realtime;
    // trk returns every driver to MID; the last moves have settled for a bit period by now
    apply_states('0, t);
    track_v = '{settled[0], settled[1], settled[2], settled[3]};
    tracking = 1'b1;
    t_track_rise = t;
    t_track_from = t + ((window_last > t_trk) ? window_last - t_trk : 0.0);
    held_p = vinp;
    held_n = vinn;
  end

  // Elements 20, 30, 31 and 32 sampled on the input and move to vcm from the sampling edge.
`define MODEL_SAMPLE_DAC(d, t) \
  begin \
    d2p = level[6 * 1 + 2 * MID] - track_v[2 * (d)]; \
    d3p = level[6 * 2 + 2 * MID] - track_v[2 * (d)]; \
    d2n = level[6 * 1 + 2 * MID + 1] - track_v[2 * (d) + 1]; \
    d3n = level[6 * 2 + 2 * MID + 1] - track_v[2 * (d) + 1]; \
    settled[2 * (d)] = track_v[2 * (d)] + ratio_comp2[2 * (d)] * d2p + ratio_comp3[2 * (d)] * d3p; \
    settled[2 * (d) + 1] = track_v[2 * (d) + 1] + ratio_comp2[2 * (d) + 1] * d2n + \
                           ratio_comp3[2 * (d) + 1] * d3n; \
    transient[3 * (d)] = 0.0; \
    transient[3 * (d) + 1] = ratio_comp2[2 * (d) + 1] * d2n - ratio_comp2[2 * (d)] * d2p; \
    transient[3 * (d) + 2] = ratio_comp3[2 * (d) + 1] * d3n - ratio_comp3[2 * (d)] * d3p; \
    transient_start[3 * (d) + 1] = (t) + delay[1]; \
    transient_start[3 * (d) + 2] = (t) + delay[2]; \
    transient_tau[3 * (d) + 1] = tau[1]; \
    transient_tau[3 * (d) + 2] = tau[2]; \
    cvref[2 * (d)] = cvref_mid[2 * (d)]; \
    cvref[2 * (d) + 1] = cvref_mid[2 * (d) + 1]; \
    vref_charge -= cvref_mid[2 * (d)] * (ratio_comp2[2 * (d)] * d2p + ratio_comp3[2 * (d)] * d3p) + \
                   cvref_mid[2 * (d) + 1] * (ratio_comp2[2 * (d) + 1] * d2n + \
                                             ratio_comp3[2 * (d) + 1] * d3n); \
  end

  always @(negedge trk) if (tracking) begin
    real t, d2p, d3p, d2n, d3n;
    t = $realtime;
    integrate(t);
    tracking = 1'b0;
    window_last = t - t_track_rise;
    vref_charge = 0.0;
    `MODEL_SAMPLE_DAC(0, t)
    `MODEL_SAMPLE_DAC(1, t)
  end

  // comparators
  // Each decides the sign of its gate differential less its offset, after a regeneration time
  // that grows with the log of the input. cmpM's offset depends on the A-B spacing at firing.
  // Below 1 nV, far under any noise, a comparator is taken to regenerate from 1 nV, and an input
  // of exactly zero decides low.
`define MODEL_DECISION_TIME(v) \
  (((v) >= 0.1 || (v) <= -0.1) ? cmp_fastest : ((v) < 1e-9 && (v) > -1e-9) ? cmp_slowest : \
   cmp_t1mv - cmp_tau * $ln(((v) < 0.0 ? -(v) : (v)) * 1e3))

  function automatic real offset_m(input real spacing);
    int j;
    if (spacing <= spacing_lsb[0]) return vos_m[0];
    if (spacing >= spacing_lsb[6]) return vos_m[6];
    j = (spacing <= -8.0) ? 1 : (spacing <= -2.0) ? 2 : (spacing <= 0.0) ? 3 :
        (spacing <= 2.0) ? 4 : (spacing <= 8.0) ? 5 : 6;
    return vos_m[j - 1] + (vos_m[j] - vos_m[j - 1]) * (spacing - spacing_lsb[j - 1]) /
           (spacing_lsb[j] - spacing_lsb[j - 1]);
  endfunction

  // latch outputs q of the three comparators, held across reset; the decode reads strobes only
  logic [2:0] latch = 3'b000;        // {a, m, b}
  int   firing = 0;                  // counts firings; a pending outcome of an older one is void
  bit   outcome_high = 1'b0;         // the drivers' write window is open
  bit   decided_high = 1'b0;         // the comparators hold an outcome
  logic [1:0] outcome_k = 2'd0;

  // the pending outcome of the latest firing; a firing whose outcome cannot come before the
  // next one raises none
  event       decided;
  logic [1:0] pending_k;
  real        pending_wait;
  real        t_fire_last = -1e9, period_b = 2083.0;   // bit-clock period, from successive firings

  // candidates ready: phase_gen's toggle follows dec, the sequencer's rdy follows its candidates
  bit tog = 1'b0;
  always @(posedge dec) tog = ~tog;
  always @(posedge clk_s or negedge conv_en) if (conv_en !== 1'b1 && clk_s === 1'b1) tog = 1'b0;

  bit captured = 1'b0;               // the decision has been taken (phase_gen's capb low)

  always @(decided) begin : outcome_line
    int id;
    real t_dec;
    id = firing;
    #(pending_wait);
    if (id == firing) begin
      outcome_high = 1'b1;
      decided_high = 1'b1;
      outcome_k = pending_k;
      if (!tracking)
        case (pending_k)
          2'd0: apply_states(choice0, $realtime);
          2'd1: apply_states(choice1, $realtime);
          2'd2: apply_states(choice2, $realtime);
          default: apply_states(choice3, $realtime);
        endcase
      k1 = pending_k[1];
      k0 = pending_k[0];
      // the capture waits for the previous capture's candidates
      t_dec = $realtime + DEC_DELAY;
      wait (tog == rdy);
      if (id == firing || decided_high) begin
        captured = 1'b1;
        if (clk_b === 1'b1) reset_outcome(RESET_DELAY);
        if ($realtime + CAPTURE_DELAY > t_dec) t_dec = $realtime + CAPTURE_DELAY;
        #(t_dec - $realtime);
        dec = 1'b1;
        outcome_high <= #(WINDOW) 1'b0;
      end
    end
  end

  task automatic reset_outcome(input real wait_ps);
    outcome_high <= #(wait_ps) 1'b0;
    decided_high <= #(wait_ps) 1'b0;
    captured <= #(wait_ps) 1'b0;
    k1  <= #(wait_ps) 1'b0;
    k0  <= #(wait_ps) 1'b0;
    dec <= #(wait_ps + DEC_FALL) 1'b0;
  endtask

  task automatic raise_outcome(input logic [1:0] k, input real wait_ps);
    if (wait_ps >= period_b) return;
    pending_k = k;
    pending_wait = wait_ps;
    -> decided;
  endtask

  // a driver's storage follows its candidate while the write window is open, and stays at MID
  // while trk is high
  always @(cand) if (outcome_high && !tracking) begin
    hazards++;
    case (outcome_k)
      2'd0: apply_states(choice0, $realtime);
      2'd1: apply_states(choice1, $realtime);
      2'd2: apply_states(choice2, $realtime);
      default: apply_states(choice3, $realtime);
    endcase
  end

  always @(posedge precharge) apply_states(precharge_state, $realtime);

  // comparators reset on clk_b's rise once the decision has been taken
  always @(posedge clk_b) if (captured) reset_outcome(RESET_DELAY);

  // kick: each neighbour that decides first shifts a comparator's trip point, cmpM's by half
  // the kick from each of its two neighbours
  task automatic fire(input logic msb_now);
    real t, va, vb, in_a, in_m, in_b, t_a, t_m, t_b, t_out, kick;
    bit  high_a, high_m, high_b;
    logic [1:0] k;
    t  = $realtime;
    if (t - t_fire_last < 2.0 * period_b) period_b = t - t_fire_last;
    t_fire_last = t;
    va = `MODEL_DIFFERENTIAL(0, t);
    vb = `MODEL_DIFFERENTIAL(1, t);
    in_m = 0.5 * (va + vb) - offset_m((va - vb) / lsb_gate);
    t_m = t + `MODEL_DECISION_TIME(in_m);
    if (msb_now) begin
      high_m = in_m > 0.0;
      latch[1] = high_m;
      raise_outcome(high_m ? 2'd3 : 2'd0, t_m - t);
      return;
    end
    in_a = va - vos_a;
    in_b = vb - vos_b;
    t_a = t + `MODEL_DECISION_TIME(in_a);
    t_b = t + `MODEL_DECISION_TIME(in_b);

    // cmpM first: both neighbours see its kick
    if (t_m <= t_a && t_m <= t_b) begin
      high_m = in_m > 0.0;
      kick = high_m ? kick_up : kick_down;
      if (kick != 0.0) begin
        in_a -= kick;
        in_b -= kick;
        t_a = t + `MODEL_DECISION_TIME(in_a);
        t_b = t + `MODEL_DECISION_TIME(in_b);
        if (t_a < t_m) t_a = t_m;
        if (t_b < t_m) t_b = t_m;
      end
    end else begin
      // cmpA or cmpB first, then cmpM with half a kick from each neighbour before it
      kick = 0.0;
      if (t_a < t_m) kick += 0.5 * (in_a > 0.0 ? kick_up : kick_down);
      if (t_b < t_m) kick += 0.5 * (in_b > 0.0 ? kick_up : kick_down);
      if (kick != 0.0) begin
        in_m -= kick;
        t_m = t + `MODEL_DECISION_TIME(in_m);
        if (t_m < t_a && t_m < t_b) t_m = (t_a < t_b) ? t_a : t_b;
      end
      high_m = in_m > 0.0;
      kick = high_m ? kick_up : kick_down;
      if (kick != 0.0 && t_a > t_m) begin
        in_a -= kick;
        t_a = t + `MODEL_DECISION_TIME(in_a);
        if (t_a < t_m) t_a = t_m;
      end
      if (kick != 0.0 && t_b > t_m) begin
        in_b -= kick;
        t_b = t + `MODEL_DECISION_TIME(in_b);
        if (t_b < t_m) t_b = t_m;
      end
    end
    high_a = in_a > 0.0;
    high_b = in_b > 0.0;
    latch = {high_a, high_m, high_b};

    // phase_gen's decode: k = M ? (A ? 3 : 2) : (B ? 1 : 0)
    if (high_m) begin
      k = high_a ? 2'd3 : 2'd2;
      t_out = (t_a > t_m) ? t_a : t_m;
    end else begin
      k = high_b ? 2'd1 : 2'd0;
      t_out = (t_b > t_m) ? t_b : t_m;
    end
    raise_outcome(k, t_out - t);
  endtask

  // The comparators fire on clk_b's fall while conv_en is high. An outcome that has not come by
  // the next fall is void, and that firing repeats the decision.
  always @(negedge clk_b) begin
    firing++;
    if (conv_en === 1'b1 && !tracking) fire(msb === 1'b1);
  end

  // bench hook: the comparators' held latch outputs before a conversion
  task automatic preset_latches(input logic [2:0] value);
    latch = value;
  endtask

  initial begin
    string path;
    dec = 1'b0;
    k1  = 1'b0;
    k0  = 1'b0;
    vref_charge = 0.0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "sar_analog_model: no +params=FILE");
    load(path);
    table_moves();
    settled = '{vin_cm, vin_cm, vin_cm, vin_cm};
    track_v = '{vin_cm, vin_cm, vin_cm, vin_cm};
    cvref   = '{cvref_mid[0], cvref_mid[1], cvref_mid[2], cvref_mid[3]};
    for (int g = 0; g < 6; g++) begin
      transient[g] = 0.0;
      transient_start[g] = 0.0;
      transient_tau[g] = tau[g % 3];
    end
  end

`undef MODEL_REMAINING
`undef MODEL_DIFFERENTIAL
`undef MODEL_GROUP
`undef MODEL_GROUP_TAU
`undef MODEL_FOLLOW
`undef MODEL_SAMPLE_DAC
`undef MODEL_DECISION_TIME

endmodule


// the slice: RTL sequencer and analog model
// The sequencer's outputs reach the analog part after typical standard-cell delays, as the
// d_cosim bridges give them in the transistor benches.
module sar_slice_model
  import sar_table::*;
(
  input  real        vinp,
  input  real        vinn,
  input  logic       clk_s,
  input  logic       clk_b,
  input  logic       rst_n,
  output logic [6:0] code,
  output logic       valid,
  output real        vref_charge
);
  localparam int FRAME_DELAY = 200;
  localparam int CAND_DELAY  = 350;
  localparam int RDY_DELAY   = 400;    // after the latest candidate

  logic             dec, k1, k0, rdy;
  logic             track_en, conv_en, msb;
  logic [NCAND-1:0] cand;
  logic             track_en_d, conv_en_d, msb_d, rdy_d;
  logic [NCAND-1:0] cand_d;

  sar_sequencer sequencer (.clk_b(clk_b), .clk_s(clk_s), .rst_n(rst_n), .dec(dec), .k1(k1),
                           .k0(k0), .track_en(track_en), .conv_en(conv_en), .msb(msb),
                           .cand(cand), .rdy(rdy), .code(code), .valid(valid));

  assign #(FRAME_DELAY) track_en_d = track_en;
  assign #(FRAME_DELAY) conv_en_d  = conv_en;
  assign #(FRAME_DELAY) msb_d      = msb;
  assign #(CAND_DELAY)  cand_d     = cand;
  assign #(RDY_DELAY)   rdy_d      = rdy;

  sar_analog_model analog (.vinp(vinp), .vinn(vinn), .clk_s(clk_s), .clk_b(clk_b),
                           .track_en(track_en_d), .conv_en(conv_en_d), .msb(msb_d), .cand(cand_d),
                           .precharge(1'b0), .precharge_state(36'd0), .rdy(rdy_d), .dec(dec),
                           .k1(k1), .k0(k0), .vref_charge(vref_charge));
endmodule


// behavioural sequencer for the model's long records
// The frame follows clk_s directly, and the candidates are those of the package functions that
// the RTL uses (or of the conventional sequence), tabled once at the start, so that a long
// record does not pay for the RTL's detail in the simulator. A decision not captured reads as
// k = 2, as in the RTL.
module sar_model_sequencer
  import sar_table::*;
  import sar_conventional::*;
#(
  parameter bit CONVENTIONAL = 1'b0
) (
  input  logic             clk_b,
  input  logic             clk_s,
  input  logic             rst_n,
  input  logic             dec,
  input  logic             k1,
  input  logic             k0,
  output logic             track_en,
  output logic             conv_en,
  output logic             msb,
  output logic [NCAND-1:0] cand,
  output logic             rdy,
  output logic             precharge,
  output logic [35:0]      precharge_state,
  output logic [6:0]       code,
  output logic             valid
);
  localparam int CAND_DELAY = 350;
  localparam int RDY_DELAY  = 400;      // rdy follows the latest candidate, as the RTL's port does
  localparam int PRE_WIDTH  = 100;
  logic rdy_q = 1'b0;
  initial rdy = 1'b0;

  // candidates of the decision after n (0 .. 3), by sign and quarters: 32 n + 16 sgn + 4 q1 + q2
  // Decision n's entries depend on the first n decisions only, so the rest are copies.
  logic [NCAND-1:0] next_candidates [128];
  logic [35:0]      precharged [128];
  initial
    for (int n = 0; n < 4; n++)
      for (int x = 0; x < 32; x++) begin
        int used;
        used = (n == 0) ? 0 : (n == 1) ? (x & 16) : (n == 2) ? (x & 28) : x;
        if (used != x) begin
          next_candidates[32 * n + x] = next_candidates[32 * n + used];
          precharged[32 * n + x] = precharged[32 * n + used];
        end else if (CONVENTIONAL) begin
          next_candidates[32 * n + x] = candidates(n, x[4], x[3:2], x[1:0]);
          precharged[32 * n + x] = (n == 0) ? '0 : precharged_states(n, x[4], x[3:2], x[1:0]);
        end else begin
          next_candidates[32 * n + x] = (n == 3) ? '0 : cand_vec(n + 1, x[4], x[3:2], TABLE_LEAST);
          precharged[32 * n + x] = '0;
        end
      end

  // frame: clk_s sampled on clk_b's falls, outputs on its rises
  logic clk_s_seen = 1'b1, locked = 1'b0, running = 1'b0;
  int   slot = 0;
  always @(negedge clk_b or negedge rst_n)
    if (!rst_n) begin
      clk_s_seen = 1'b1;
      locked     = 1'b0;
      slot       = 0;
    end else begin
      if (clk_s && !clk_s_seen) begin
        slot   = 0;
        locked = 1'b1;
      end else slot = (slot == 5) ? 0 : slot + 1;
      clk_s_seen = clk_s;
    end

  // decisions of this conversion
  int         n_dec = 0;
  logic [1:0] k_dec1, k_dec2, k_dec3, k_dec4;
  logic       sgn = 1'b0;
  logic [1:0] q1 = 2'd0, q2 = 2'd0;

  always @(posedge clk_b or negedge rst_n)
    if (!rst_n) begin
      track_en  = 1'b1;
      conv_en   = 1'b0;
      msb       = 1'b1;
      valid     = 1'b0;
      code      = 7'd0;
      running   = 1'b0;
      cand      = next_candidates[0];
      rdy_q     = 1'b0;
      rdy       = 1'b0;
      precharge = 1'b0;
      precharge_state = '0;
    end else if (locked) begin
      case (slot)
        5: begin
          running  = 1'b1;
          n_dec    = 0;
          {k_dec1, k_dec2, k_dec3, k_dec4} = {4{2'd2}};
          conv_en  = 1'b1;
          msb      = 1'b1;
          valid    = 1'b0;
        end
        0: begin
          conv_en  = running;
          track_en = !running;
          msb      = 1'b0;
        end
        3: begin
          conv_en  = 1'b0;
          track_en = 1'b1;
        end
        4: begin
          valid    = running;
          if (running) code = {k_dec1[1], k_dec2, k_dec3, k_dec4};
          running  = 1'b0;
          cand     = next_candidates[0];
          rdy_q    = 1'b0;
          rdy      = 1'b0;
        end
        default: ;
      endcase
    end

  // rdy toggles at every capture, after the capture's candidates
  always @(posedge dec) begin
    rdy_q = ~rdy_q;
    rdy <= #(RDY_DELAY) rdy_q;
  end

  always @(posedge dec) if (n_dec < 4) begin
    n_dec++;
    case (n_dec)
      1: begin k_dec1 = {k1, k0}; sgn = k1; end
      2: begin k_dec2 = {k1, k0}; q1 = quarter(sgn, {k1, k0}); end
      3: begin k_dec3 = {k1, k0}; q2 = quarter(sgn, {k1, k0}); end
      default: k_dec4 = {k1, k0};
    endcase
    next_step();
  end

  // next candidates, and the conventional pre-charge step, after the capture
  task automatic next_step();
    int x;
    if (n_dec > 3) return;
    x = 32 * n_dec + 16 * sgn + 4 * q1 + q2;
    cand <= #(CAND_DELAY) next_candidates[x];
    if (CONVENTIONAL) begin
      precharge_state <= #(CAND_DELAY) precharged[x];
      precharge <= #(CAND_DELAY) 1'b1;
      precharge <= #(CAND_DELAY + PRE_WIDTH) 1'b0;
    end
  endtask
endmodule


// the slice as the model bench runs it, with either sequence
module sar_behavioural_slice_model
  import sar_table::*;
#(
  parameter bit CONVENTIONAL = 1'b0
) (
  input  real        vinp,
  input  real        vinn,
  input  logic       clk_s,
  input  logic       clk_b,
  input  logic       rst_n,
  output logic [6:0] code,
  output logic       valid,
  output real        vref_charge
);
  localparam int FRAME_DELAY = 200;

  logic             dec, k1, k0, rdy;
  logic             track_en, conv_en, msb, precharge;
  logic             track_en_d, conv_en_d, msb_d;
  logic [NCAND-1:0] cand;
  logic [35:0]      precharge_state;

  sar_model_sequencer #(.CONVENTIONAL(CONVENTIONAL)) sequencer (
    .clk_b(clk_b), .clk_s(clk_s), .rst_n(rst_n), .dec(dec), .k1(k1), .k0(k0),
    .track_en(track_en), .conv_en(conv_en), .msb(msb), .cand(cand), .rdy(rdy),
    .precharge(precharge), .precharge_state(precharge_state), .code(code), .valid(valid));

  assign #(FRAME_DELAY) track_en_d = track_en;
  assign #(FRAME_DELAY) conv_en_d  = conv_en;
  assign #(FRAME_DELAY) msb_d      = msb;

  sar_analog_model analog (.vinp(vinp), .vinn(vinn), .clk_s(clk_s), .clk_b(clk_b),
                           .track_en(track_en_d), .conv_en(conv_en_d), .msb(msb_d), .cand(cand),
                           .precharge(precharge), .precharge_state(precharge_state), .rdy(rdy),
                           .dec(dec), .k1(k1), .k0(k0), .vref_charge(vref_charge));
endmodule

// bench clocks: clk_b's edges at round(n x 12500 / 12) ps from START, clk_s rising with every
// sixth rise
module sar_model_clocks #(
  parameter int START = 12500
) (
  output logic clk_s,
  output logic clk_b
);
  initial begin
    clk_s = 1'b0;
    clk_b = 1'b0;
    #(START);
    forever begin
      clk_s = 1'b1;
      clk_b = 1'b1;
      #1042 clk_b = 1'b0;
      #1041 clk_b = 1'b1;
      #1042 clk_b = 1'b0;
      #1042 clk_b = 1'b1;
      #1041 clk_b = 1'b0;
      #1042 clk_b = 1'b1;
      clk_s = 1'b0;
      #1042 clk_b = 1'b0;
      #1041 clk_b = 1'b1;
      #1042 clk_b = 1'b0;
      #1042 clk_b = 1'b1;
      #1041 clk_b = 1'b0;
      #1042;
    end
  end
endmodule

// the RTL sequencer around the slice model with ideal parameters, self-checking
`timescale 1ps/1ps
module tb_logic;

  localparam int  PERIOD = 12500;            // clk_s (ps)
  localparam int  T0 = 12500;                // first clk_s rise
  localparam int  SLOT = 2083;
  localparam real LSB = 2.0 / 128.0;         // V, differential
  localparam real INSIDE = 0.02;             // LSB inside a code edge
  localparam int  RANDOM_INPUTS = 300;

  logic clk_s, clk_b;
  logic rst_n = 1'b0;
  sar_model_clocks #(.START(T0)) clocks (.clk_s, .clk_b);

  real        vinp = 0.6 + 0.25 / 64.0, vinn = 0.6 - 0.25 / 64.0;
  logic [6:0] code;
  logic       valid;
  real        q;

  sar_slice_model dut (.vinp(vinp), .vinn(vinn), .clk_s(clk_s), .clk_b(clk_b), .rst_n(rst_n),
                       .code(code), .valid(valid), .vref_charge(q));

  int failures = 0;
  task automatic fail(input string message);
    failures++;
    if (failures <= 30) $display("tb_logic: FAIL at %0t ps: %s", $time, message);
  endtask

  // expected code from the input level alone, offset binary on 2 Vppd
  function automatic int expected_code(input real vd);
    int c;
    c = $rtoi($floor((vd + 1.0) / LSB));
    if (c < 0) c = 0;
    if (c > 127) c = 127;
    return c;
  endfunction

  // each strobe checks the conversion sampled at the last clk_s rise
  real  level = 0.5 * LSB, sampled_level = 0.5 * LSB;
  time  t_release = 0, t_sampled = 0;
  bit   checking = 1'b0;
  int   strobes = 0, checked = 0;
  int   strobes_in_period = 0;
  bit   locked = 1'b0;
  time  t_valid_rise = 0;

  always @(posedge clk_s) begin
    if (rst_n && locked && strobes_in_period != 1)
      fail($sformatf("%0d valid strobes in one sampling period", strobes_in_period));
    strobes_in_period = 0;
    sampled_level = level;
    t_sampled = $time;
  end

  always @(posedge valid) begin
    t_valid_rise = $time;
    strobes++;
    strobes_in_period++;
    if (!rst_n) fail("valid during reset");
    else if (t_sampled <= t_release)
      fail("valid before a whole conversion after reset");
    else begin
      locked = 1'b1;
      #1;
      if (checking) begin
        checked++;
        if ((^code) === 1'bx) fail("code unknown at a strobe");
        else if (int'(code) != expected_code(sampled_level))
          fail($sformatf("input %+.6f V: code %0d, expected %0d", sampled_level, code,
                         expected_code(sampled_level)));
      end
    end
  end

  always @(negedge valid) if (rst_n && $time - t_valid_rise != SLOT && $time - t_valid_rise != SLOT + 1)
    fail($sformatf("valid lasted %0d ps, one bit period expected", $time - t_valid_rise));

  function automatic int next_edge();
    return T0 + (($time - T0) / PERIOD + 1) * PERIOD;
  endfunction

  // one conversion: the level is set while the previous conversion holds, and the comparators'
  // latches are preset, if asked, once the previous conversion has decided
  task automatic convert(input real vd, input int latches = -1);
    int edge_t;
    edge_t = next_edge();
    if (edge_t - $time < 6000) edge_t += PERIOD;
    #(edge_t - 6000 - $time);
    level = vd;
    vinp = 0.6 + 0.5 * vd;
    vinn = 0.6 - 0.5 * vd;
    if (latches >= 0) begin
      #3000;
      dut.analog.preset_latches(latches[2:0]);
      #3100;
    end else #(6000 + 100);
  endtask

  // reset released in bit-clock slot `phase` of a sampling period
  // It is asserted while the slice tracks: asserted mid-conversion it would move the candidates
  // under a raised outcome line, which the hazard count would report.
  task automatic reset_at(input int phase);
    int edge_t;
    int first;
    #(next_edge() + 8700 - $time);
    rst_n = 1'b0;
    locked = 1'b0;
    #(3 * SLOT);
    if (valid !== 1'b0) fail("valid not low in reset");
    edge_t = next_edge();
    #(edge_t + phase * SLOT + 500 - $time);
    rst_n = 1'b1;
    t_release = $time;
    first = strobes;
    for (int n = 0; n < 3; n++) begin
      convert(-30.5 * LSB);
      if (strobes == first && n == 2) fail($sformatf("no strobe within two sampling periods of a release in slot %0d", phase));
    end
  endtask

  initial begin
    int  seed, pattern;
    real x;
    if (!$value$plusargs("seed=%d", seed)) seed = 7;
    #(T0 + PERIOD + 700);
    rst_n = 1'b1;
    t_release = $time;
    checking = 1'b1;
    for (int n = 0; n < 3; n++) convert(0.5 * LSB);

    // every code centre and both its edges, and both ends beyond full scale
    for (int c = 0; c < 128; c++) begin
      convert((c - 64 + 0.5) * LSB);
      convert((c - 64 + INSIDE) * LSB);
      convert((c - 64 + 1.0 - INSIDE) * LSB);
    end
    convert(-1.05);
    convert(1.05);

    // seeded random levels over slightly more than full scale, none within 0.001 LSB of an edge
    for (int n = 0; n < RANDOM_INPUTS; n++) begin
      x = -66.0 + 132.0 * ($unsigned($random(seed)) % 1000000) / 1000000.0;
      if (x - $floor(x) < 0.001 || x - $floor(x) > 0.999) x += 0.5;
      convert(x * LSB);
    end

    // MSB cycle: cmpA's and cmpB's latches hold stale decisions while cmpM alone decides; every
    // pattern of the three, with cmpM's own latch set against its coming decision
    for (pattern = 0; pattern < 8; pattern++)
      convert((pattern[1] ? 21.5 : -21.5) * LSB, {pattern[2], !pattern[1], pattern[0]});

    // reset released at each of the six bit-clock phases
    for (int phase = 0; phase < 6; phase++) reset_at(phase);

    convert(0.5 * LSB);
    convert(0.5 * LSB);
    if (dut.analog.illegal_candidates != 0)
      fail($sformatf("%0d candidates with u and d both set", dut.analog.illegal_candidates));
    if (dut.analog.hazards != 0)
      fail($sformatf("%0d candidate changes under a raised outcome line", dut.analog.hazards));
    if (checked < 128 * 3 + 2 + RANDOM_INPUTS + 8 + 6 * 2)
      fail($sformatf("only %0d conversions checked", checked));
    $display("tb_logic: %0d strobes, %0d codes checked", strobes, checked);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(2 * 1000 * PERIOD);
    $display("tb_logic: FAIL timeout");
    $fatal(1, "tb_logic: timeout");
  end

endmodule

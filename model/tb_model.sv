// model bench: code density ramp, the transistor sine's record, a long coherent sine, and vref
// charge per code for both sequences
`timescale 1ps/1ps
module tb_model;

  localparam int    PERIOD = 12500;               // clk_s (ps); six clk_b periods
  localparam int    T0 = 12500;                   // first clk_s rise
  localparam real   FULL_SCALE = 2.0;             // Vppd
  localparam real   LSB = FULL_SCALE / 128.0;
  localparam real   PI = 3.14159265358979;
  localparam real   FS = 80.0e6;
  localparam int    RAMP_CONVERSIONS = 128 * 80;
  localparam real   RAMP_REACH = 1.0;             // LSB beyond each end of full scale
  localparam int    WARM_UP = 4;
  localparam int    SINE_SHORT = 64, SINE_SHORT_BIN = 31;
  localparam int    SINE_LONG = 4096, SINE_LONG_BIN = 1985;
  localparam real   SINE_PHASE = 0.3;             // rad at the first sampling edge, as the sine bench
  localparam real   AMPLITUDE = 0.5 * 0.891250938; // -1 dBFS, each side
  localparam int    GRID = 250;                    // input updates while tracking (ps)
  localparam int    GRID_SPAN = 4500;

  logic clk_s, clk_b;
  logic rst_n = 1'b0;
  sar_model_clocks #(.START(T0)) clocks (.clk_s, .clk_b);

  // the conventional slice is clocked only for its own record
  logic conv_on = 1'b0, conv_rst_n = 1'b0;
  logic conv_clk_s, conv_clk_b;
  assign conv_clk_s = clk_s & conv_on;
  assign conv_clk_b = clk_b & conv_on;

  // input, differential about vin_cm
  // The conventional slice sees the input only while it is clocked, so that it does not follow
  // the long records.
  real vinp, vinn, vin_cm;
  real conv_vinp, conv_vinn;
  task automatic set_input(input real vd);
    vinp = vin_cm + 0.5 * vd;
    vinn = vin_cm - 0.5 * vd;
    if (conv_on) begin
      conv_vinp = vinp;
      conv_vinn = vinn;
    end
  endtask

  logic [6:0] code, conv_code;
  logic       valid, conv_valid;
  real        q_pcf, q_conv;

  sar_behavioural_slice_model slice (.vinp(vinp), .vinn(vinn), .clk_s(clk_s), .clk_b(clk_b),
                                     .rst_n(rst_n), .code(code), .valid(valid), .vref_charge(q_pcf));
  sar_behavioural_slice_model #(.CONVENTIONAL(1'b1)) conventional (
    .vinp(conv_vinp), .vinn(conv_vinn), .clk_s(conv_clk_s), .clk_b(conv_clk_b), .rst_n(conv_rst_n),
    .code(conv_code), .valid(conv_valid), .vref_charge(q_conv));

  // records
  localparam int NONE = 0, RAMP = 1, SHORT = 2, LONG = 3, CHARGE = 4;
  int    fd [5];
  int    codes_fd;
  int    written [5];
  int    tag = NONE, sampled_tag = NONE;
  real   level = 0.0, sampled_level = 0.0;
  int    index = 0, sampled_index = 0;
  int    strobes = 0;

  always @(posedge clk_s) begin
    sampled_tag   = tag;
    sampled_level = level;
    sampled_index = index;
  end

  always @(posedge valid) begin
    #1;
    strobes++;
    case (sampled_tag)
      RAMP:  $fdisplay(fd[RAMP], "%.9f %0d", sampled_level, code);
      SHORT: $fdisplay(fd[SHORT], "%0d", code);
      LONG:  $fdisplay(fd[LONG], "%0d", code);
      CHARGE: begin
        if (conv_valid !== 1'b1) $fatal(1, "tb_model: the conventional slice gave no strobe with code %0d", sampled_index);
        $fdisplay(fd[CHARGE], "%0d %.9e %.9e", sampled_index, q_pcf, q_conv);
        $fdisplay(codes_fd, "%0d %0d %0d", sampled_index, code, conv_code);
      end
      default: ;
    endcase
    written[sampled_tag]++;
  end

  function automatic int next_edge();
    longint t;
    t = $time;
    return T0 + ((t - T0) / PERIOD + 1) * PERIOD;
  endfunction

  // one conversion at a DC level, set while the previous one holds
  task automatic convert_level(input int record, input real vd, input int at);
    int edge_t;
    edge_t = next_edge();
    if (edge_t - $time < 6000) edge_t += PERIOD;
    #(edge_t - 6000 - $time);
    tag   = record;
    level = vd;
    index = at;
    set_input(vd);
    #(6000 + 100);
    tag = NONE;
  endtask

  // one conversion of a sine, on a grid through the tracking window
  // The model takes the input as linear between updates; the last one comes 1 ps before the
  // sampling edge, so that it never races the edge.
  function automatic real sine_at(input real fin, input real t);
    return 2.0 * AMPLITUDE * $sin(2.0 * PI * fin * 1e-12 * (t - T0) + SINE_PHASE);
  endfunction

  task automatic convert_sine(input int record, input real fin, input int at);
    int edge_t;
    edge_t = next_edge();
    if (edge_t - $time < GRID_SPAN + 100) edge_t += PERIOD;
    #(edge_t - GRID_SPAN - $time);
    tag   = record;
    index = at;
    for (int j = 0; j < GRID_SPAN / GRID; j++) begin
      set_input(sine_at(fin, $realtime));
      #(GRID - (j == GRID_SPAN / GRID - 1));
    end
    set_input(sine_at(fin, $realtime));
    #(101);
    tag = NONE;
  endtask

  task automatic open_record(input string folder, input int record, input string name);
    fd[record] = $fopen({folder, "/", name}, "w");
    if (fd[record] == 0) $fatal(1, "tb_model: cannot write %s/%s", folder, name);
  endtask

  task automatic expect_written(input int record, input int count, input string name);
    if (written[record] != count)
      $fatal(1, "tb_model: %s holds %0d conversions, %0d expected", name, written[record], count);
  endtask

  initial begin
    string folder;
    real   fin;
    if (!$value$plusargs("out=%s", folder)) $fatal(1, "tb_model: no +out=FOLDER");
    open_record(folder, RAMP, "ramp.txt");
    open_record(folder, SHORT, "sine64.txt");
    open_record(folder, LONG, "sine4096.txt");
    open_record(folder, CHARGE, "charge.txt");
    codes_fd = $fopen({folder, "/charge_codes.txt"}, "w");
    if (codes_fd == 0) $fatal(1, "tb_model: cannot write %s/charge_codes.txt", folder);
    for (int r = 0; r < 5; r++) written[r] = 0;
    #1;
    vin_cm = slice.analog.vin_cm;
    conv_vinp = vin_cm;
    conv_vinn = vin_cm;
    set_input(0.5 * LSB);

    // reset released off the frame, then the frame is found
    #(T0 + 2 * PERIOD + 3100 - $time);
    rst_n = 1'b1;
    for (int j = 0; j < WARM_UP; j++) convert_level(NONE, 0.5 * LSB, 0);

    // code density
    for (int j = 0; j < RAMP_CONVERSIONS; j++)
      convert_level(RAMP, -FULL_SCALE / 2 - RAMP_REACH * LSB +
                          (FULL_SCALE + 2 * RAMP_REACH * LSB) * (j + 0.5) / RAMP_CONVERSIONS, j);

    // the transistor sine bench's conditions, then a long record
    fin = FS * SINE_SHORT_BIN / SINE_SHORT;
    for (int j = 0; j < WARM_UP; j++) convert_sine(NONE, fin, 0);
    for (int j = 0; j < SINE_SHORT; j++) convert_sine(SHORT, fin, j);
    fin = FS * SINE_LONG_BIN / SINE_LONG;
    for (int j = 0; j < WARM_UP; j++) convert_sine(NONE, fin, 0);
    for (int j = 0; j < SINE_LONG; j++) convert_sine(LONG, fin, j);

    // charge per code: both slices convert every code centre from the same sampled state
    #(next_edge() + 7500 - $time);
    conv_on = 1'b1;
    #(PERIOD + 3100);
    conv_rst_n = 1'b1;
    for (int j = 0; j < WARM_UP; j++) convert_level(NONE, 0.5 * LSB, 0);
    for (int c = 0; c < 128; c++) convert_level(CHARGE, (c - 64 + 0.5) * LSB, c);
    for (int j = 0; j < 2; j++) convert_level(NONE, 0.5 * LSB, 0);

    expect_written(RAMP, RAMP_CONVERSIONS, "ramp.txt");
    expect_written(SHORT, SINE_SHORT, "sine64.txt");
    expect_written(LONG, SINE_LONG, "sine4096.txt");
    expect_written(CHARGE, 128, "charge.txt");
    if (slice.analog.illegal_candidates != 0 || conventional.analog.illegal_candidates != 0)
      $fatal(1, "tb_model: candidates with u and d both set");
    for (int r = 1; r < 5; r++) $fclose(fd[r]);
    $fclose(codes_fd);
    $display("tb_model: %0d strobes; ramp of %0d, sines of %0d and %0d (bin %0d), charge of 128 codes in %s",
             strobes, RAMP_CONVERSIONS, SINE_SHORT, SINE_LONG, SINE_LONG_BIN, folder);
    $finish;
  end

endmodule

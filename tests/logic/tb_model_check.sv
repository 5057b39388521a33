// both sequences of the slice model at every code centre and both edges of every code
`timescale 1ps/1ps
module tb_model_check;

  localparam int  PERIOD = 12500;
  localparam int  T0 = 12500;
  localparam real LSB = 2.0 / 128.0;
  localparam real INSIDE = 0.02;             // LSB inside a code edge

  logic clk_s, clk_b;
  logic rst_n = 1'b0;
  sar_model_clocks #(.START(T0)) clocks (.clk_s, .clk_b);

  real        vinp, vinn, vin_cm;
  logic [6:0] code, conv_code;
  logic       valid, conv_valid;
  real        q_pcf, q_conv;

  sar_behavioural_slice_model slice (.vinp(vinp), .vinn(vinn), .clk_s(clk_s), .clk_b(clk_b),
                                     .rst_n(rst_n), .code(code), .valid(valid), .vref_charge(q_pcf));
  sar_behavioural_slice_model #(.CONVENTIONAL(1'b1)) conventional (
    .vinp(vinp), .vinn(vinn), .clk_s(clk_s), .clk_b(clk_b), .rst_n(rst_n), .code(conv_code),
    .valid(conv_valid), .vref_charge(q_conv));

  // each strobe reports the conversion sampled at the last clk_s rise
  int  fd;
  bit  recording = 1'b0, sampled_recording = 1'b0;
  real level = 0.5, sampled_level = 0.5;   // LSB
  int  records = 0;

  always @(posedge clk_s) begin
    sampled_level = level;
    sampled_recording = recording;
  end

  always @(posedge valid) begin
    #1;
    if (sampled_recording) begin
      if (conv_valid !== 1'b1) $fatal(1, "tb_model_check: no strobe from the conventional slice");
      $fdisplay(fd, "%.6f %0d %0d %.9e %.9e", sampled_level, code, conv_code, q_pcf, q_conv);
      records++;
    end
  end

  function automatic int next_edge();
    return T0 + (($time - T0) / PERIOD + 1) * PERIOD;
  endfunction

  task automatic convert(input real x, input bit record);
    int edge_t;
    edge_t = next_edge();
    if (edge_t - $time < 6000) edge_t += PERIOD;
    #(edge_t - 6000 - $time);
    level = x;
    recording = record;
    vinp = vin_cm + 0.5 * x * LSB;
    vinn = vin_cm - 0.5 * x * LSB;
    #(6000 + 100);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("out=%s", path)) $fatal(1, "tb_model_check: no +out=FILE");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "tb_model_check: cannot write %s", path);
    #1;
    vin_cm = slice.analog.vin_cm;
    vinp = vin_cm + 0.25 * LSB;
    vinn = vin_cm - 0.25 * LSB;
    #(T0 + PERIOD + 700 - $time);
    rst_n = 1'b1;
    for (int n = 0; n < 3; n++) convert(0.5, 1'b0);
    for (int c = 0; c < 128; c++) begin
      convert(c - 64 + 0.5, 1'b1);
      convert(c - 64 + INSIDE, 1'b1);
      convert(c - 64 + 1.0 - INSIDE, 1'b1);
    end
    convert(-70.0, 1'b1);
    convert(70.0, 1'b1);
    convert(0.5, 1'b0);
    convert(0.5, 1'b0);
    $fclose(fd);
    if (records != 128 * 3 + 2) $fatal(1, "tb_model_check: %0d records", records);
    $finish;
  end

endmodule

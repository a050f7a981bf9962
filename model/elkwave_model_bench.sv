// Drives the loop model with a coherent tone or a DC level from reset and writes its bitstream.
`timescale 1ns / 1ps

module elkwave_model_bench #(
  parameter real vref = 0.5,
  parameter real int1_gain = 1.0,
  parameter real int1_dac_gain = 1.0,
  parameter real int1_ratio = 1.0 / 3.0,
  parameter real int1_vg1 = 0.0,
  parameter real int1_vg3 = 0.0,
  parameter real int1_swing = 1.0e3,
  parameter real int1_tau = 0.0,
  parameter real int1_slew = 0.0,
  parameter real int1_window = 13.4e-9,
  parameter real int1_offset = 0.0,
  parameter real int1_input_d2 = 0.0,
  parameter real int1_input_d3 = 0.0,
  parameter real int1_noise = 0.0,
  parameter real int2_gain = 1.0,
  parameter real int2_dac_gain = 1.0,
  parameter real int2_ratio = 1.0,
  parameter real int2_vg1 = 0.0,
  parameter real int2_vg3 = 0.0,
  parameter real int2_swing = 1.0e3,
  parameter real int2_tau = 0.0,
  parameter real int2_slew = 0.0,
  parameter real int2_window = 13.4e-9,
  parameter real int2_offset = 0.0,
  parameter real int2_noise = 0.0,
  parameter real comparator_offset = 0.0,
  parameter real comparator_hysteresis = 0.0,
  parameter integer seed = 1
);

  localparam real period = 31.25;  // ns
  localparam real pi = 3.14159265358979323846;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic dout;
  real vin = 0.0;

  real dc, amplitude;
  integer points, bin, n, file, states;
  string path, states_path;

  elkwave_model #(
    .vref(vref),
    .int1_gain(int1_gain), .int1_dac_gain(int1_dac_gain), .int1_ratio(int1_ratio), .int1_vg1(int1_vg1), .int1_vg3(int1_vg3), .int1_swing(int1_swing),
    .int1_tau(int1_tau), .int1_slew(int1_slew), .int1_window(int1_window),
    .int1_offset(int1_offset), .int1_input_d2(int1_input_d2), .int1_input_d3(int1_input_d3),
    .int1_noise(int1_noise),
    .int2_gain(int2_gain), .int2_dac_gain(int2_dac_gain), .int2_ratio(int2_ratio), .int2_vg1(int2_vg1), .int2_vg3(int2_vg3), .int2_swing(int2_swing),
    .int2_tau(int2_tau), .int2_slew(int2_slew), .int2_window(int2_window),
    .int2_offset(int2_offset), .int2_noise(int2_noise),
    .comparator_offset(comparator_offset), .comparator_hysteresis(comparator_hysteresis),
    .seed(seed)
  ) dut (.clk(clk), .rst(rst), .vin(vin), .dout(dout));

  always #(period / 2.0) clk = ~clk;

  initial begin
    // SETTINGS
    if (!$value$plusargs("out=%s", path)) begin
      $display("error: no +out=FILE given");
      $fatal(1);
    end
    if (!$value$plusargs("points=%d", points))
      points = 262144;
    if (!$value$plusargs("dc=%f", dc))
      dc = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude))
      amplitude = 0.0;
    if (!$value$plusargs("bin=%d", bin))
      bin = 0;

    file = $fopen(path, "w");
    if (file == 0) begin
      $display("error: can't write %s", path);
      $fatal(1);
    end

    // The held x1 and x2 after each update, one line a bit, when +states=FILE is given.
    states = 0;
    if ($value$plusargs("states=%s", states_path)) begin
      states = $fopen(states_path, "w");
      if (states == 0) begin
        $display("error: can't write %s", states_path);
        $fatal(1);
      end
    end

    // RESET
    // Released between edges, so the first rising edge after release takes the first decision.
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst = 1'b0;

    // RECORD
    // The input for decision n is set half a cycle before its edge and sampled there.
    for (n = 0; n < points; n = n + 1) begin
      vin = dc + amplitude * $sin(2.0 * pi * bin * n / points);
      @(posedge clk);
      @(negedge clk);
      $fdisplay(file, "%0d", dout);
      if (states != 0)
        $fdisplay(states, "%.9f %.9f", dut.x1, dut.x2);
    end

    $fclose(file);
    if (states != 0)
      $fclose(states);
    $finish;
  end

endmodule

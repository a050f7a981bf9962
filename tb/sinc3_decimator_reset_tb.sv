// Reset test of the sinc3 decimator: counts unknown output bits after reset is asserted.
`timescale 1ns / 1ps

module sinc3_decimator_reset_tb;

  localparam real Period = 31.25;  // ns, 32 MHz

  logic        clk = 1'b0;
  logic        rst_n;              // starts unknown, so its first 0 is a falling edge
  logic        din = 1'b0;
  logic [15:0] word;
  logic        valid;
  int unsigned seed = 32'd7;

  always #(Period / 2.0) clk = ~clk;

  always @(negedge clk)
    din <= 1'($urandom(seed));

  sinc3_decimator dut (.clk(clk), .rst_n(rst_n), .din(din), .word(word), .valid(valid));

  // SAMPLING
  // Outputs are read at both clock edges once reset has been asserted, through reset, its
  // release and a second reset that lands mid-cycle.
  int unknown_outputs = 0;
  int samples = 0;
  logic armed = 1'b0;

  always @(clk)
    if (armed) begin
      #1;
      unknown_outputs += $countbits(word, 1'bx, 1'bz) + $countbits(valid, 1'bx, 1'bz);
      samples++;
    end

  initial begin
    #1 rst_n = 1'b0;
    #1 armed = 1'b1;
    repeat (4) @(posedge clk);

    #7 rst_n = 1'b1;
    repeat (32 * 40) @(posedge clk);

    #11 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #5 rst_n = 1'b1;
    repeat (32 * 40) @(posedge clk);

    armed = 1'b0;
    if (samples == 0)
      $fatal(1, "no output was sampled");
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

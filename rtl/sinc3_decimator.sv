// Sinc3 decimate-by-32 filter that turns the modulator bitstream into 16-bit words at 1 MS/s.
`timescale 1ns / 1ps

module sinc3_decimator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        din,
  output logic [15:0] word,
  output logic        valid
);

  // The 94-tap kernel sums to 32^3 = 32768, so the sum of din needs 16 bits unsigned. Every
  // stage wraps modulo 2^16 and the final comb still gives that sum exactly (Hogenauer).
  localparam int Width = 16;
  localparam logic [Width-1:0] Midscale = Width'(16384);

  // RESET SYNCHRONISER
  // rst_n clears every register at once, but the filter leaves reset two edges after rst_n
  // rises, so only this pair sees the asynchronous release.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // INPUT AND INTEGRATORS AT 32 MHz
  logic             din_q;
  logic [Width-1:0] integ1, integ2, integ3;  // wrap modulo 2^Width by design
  logic [4:0]       phase;                   // the 32 inputs of a word

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      din_q  <= 1'b0;
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      phase  <= '0;
    end else begin
      din_q  <= din;
      integ1 <= integ1 + Width'(din_q);
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
      phase  <= phase + 5'd1;
    end

  // COMBS AT 1 MHz
  logic             decimate;
  logic [Width-1:0] comb1_delay, comb2_delay, comb3_delay;  // Width, as the integrators they difference
  logic [Width-1:0] comb1, comb2, comb3;

  assign decimate = (phase == 5'd31);
  assign comb1    = integ3 - comb1_delay;
  assign comb2    = comb1 - comb2_delay;
  assign comb3    = comb2 - comb3_delay;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      comb1_delay <= '0;
      comb2_delay <= '0;
      comb3_delay <= '0;
      word        <= '0;
      valid       <= 1'b0;
    end else begin
      valid <= decimate;
      if (decimate) begin
        comb1_delay <= integ3;
        comb2_delay <= comb1;
        comb3_delay <= comb2;
        word        <= comb3 - Midscale;  // the sum from 0 to 32768 becomes -16384 to +16384
      end
    end

endmodule

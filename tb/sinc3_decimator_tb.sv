// Self-checking testbench of the sinc3 decimator around the loop model.
`timescale 1ns / 1ps

module sinc3_decimator_tb;

  localparam real Period = 31.25;     // ns, 32 MHz
  localparam real Pi = 3.14159265358979323846;
  localparam int Taps = 94;
  localparam int Latency = 4;         // edges from the newest tap's sample to the edge that raises valid
  localparam int Records = 65536;     // input samples kept

  // CLOCK AND RESETS
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic model_rst = 1'b1;

  always #(Period / 2.0) clk = ~clk;

  // SOURCES
  typedef enum {Zeros, Pattern, Model, Random} source_e;

  source_e source = Zeros;
  logic    pattern_bit = 1'b0;
  real     vin = 0.0;
  logic    model_dout;
  logic    din = 1'b0;
  int unsigned seed = 32'd20261222;

  elkwave_model model (.clk(clk), .rst(model_rst), .vin(vin), .dout(model_dout));

  // din moves at the falling edge, half a cycle from the edge that samples it.
  always @(negedge clk)
    case (source)
      Zeros:   din <= 1'b0;
      Pattern: din <= pattern_bit;
      Model:   din <= model_dout;
      Random:  din <= 1'($urandom(seed));
    endcase

  // DEVICE UNDER TEST
  logic [15:0] word;
  logic        valid;

  sinc3_decimator dut (.clk(clk), .rst_n(rst_n), .din(din), .word(word), .valid(valid));

  // REFERENCE
  // Three 32-sample boxcars convolved give the 94 weights, which sum to 32768.
  int weights [Taps];
  logic history [Records];
  int edges = 0;

  initial begin
    int triangle [63];
    int total = 0;
    foreach (triangle[i]) triangle[i] = 0;
    foreach (weights[i]) weights[i] = 0;
    for (int i = 0; i < 32; i++)
      for (int j = 0; j < 32; j++)
        triangle[i + j] += 1;
    for (int i = 0; i < 63; i++)
      for (int j = 0; j < 32; j++)
        weights[i + j] += triangle[i];
    foreach (weights[i]) total += weights[i];
    if (total != 32768)
      $fatal(1, "the weights sum to %0d", total);
  end

  // The decimator leaves reset two edges after the first edge that sees rst_n high, so samples
  // before that count as zero, as its cleared integrators do.
  localparam int ReleaseEdges = 2;
  localparam int FirstWordEdges = 33;  // from the first edge with rst_n high to the first valid

  int first_live = 0;
  int release_edge = -1;
  logic in_reset = 1'b1;
  int releases = 0;

  always @(posedge clk) begin
    if (edges >= Records)
      $fatal(1, "the record holds only %0d samples", Records);
    history[edges] = din;
    if (!rst_n)
      in_reset = 1'b1;
    else if (in_reset) begin
      in_reset = 1'b0;
      release_edge = edges;
      first_live = edges + ReleaseEdges;
      releases++;
    end
    edges = edges + 1;
  end

  function automatic int expected_word(input int edge_index);
    int sum = 0;
    for (int k = 0; k < Taps; k++)
      if (edge_index - Latency - k >= first_live)
        sum += weights[k] * int'(history[edge_index - Latency - k]);
    return sum - 16384;
  endfunction

  // CHECK
  // Samples before the first edge count as zero, as the decimator's cleared integrators do.
  int words_checked = 0;
  int failures = 0;
  int high_words = 0;                 // expected +16384
  int low_words = 0;                  // expected -16384
  int last_valid_edge = -1;
  int unknown_outputs = 0;
  int words_since_release = 0;
  int fewest_words = Records;         // fewest words checked between a release and the next reset

  always @(negedge clk) begin
    if ($isunknown(word) || $isunknown(valid)) begin
      unknown_outputs++;
      failures++;
      if (unknown_outputs <= 10)
        $display("unknown output at edge %0d: word %b, valid %b", edges - 1, word, valid);
    end

    if (!rst_n && (valid !== 1'b0 || word !== '0)) begin
      failures++;
      $display("output not cleared in reset at edge %0d: word %0d, valid %b", edges - 1, word, valid);
    end

    if (rst_n && valid && words_since_release == 0 && edges - 1 - release_edge != FirstWordEdges) begin
      failures++;
      $display("first word at edge %0d, %0d edges after the release", edges - 1, edges - 1 - release_edge);
    end
  end

  always @(negedge rst_n) begin
    if (releases > 0 && words_since_release < fewest_words)
      fewest_words = words_since_release;
    words_since_release = 0;
    last_valid_edge = -1;
  end

  always @(negedge clk)
    if (rst_n && valid) begin
      int edge_index, expected;
      edge_index = edges - 1;
      expected = expected_word(edge_index);
      if (int'($signed(word)) !== expected) begin
        failures++;
        if (failures <= 10)
          $display("mismatch at edge %0d: word %0d, expected %0d", edge_index, $signed(word), expected);
      end
      if (expected == 16384)
        high_words++;
      if (expected == -16384)
        low_words++;
      if (last_valid_edge >= 0 && edge_index - last_valid_edge != 32) begin
        failures++;
        $display("valid at edge %0d, %0d edges after the last", edge_index, edge_index - last_valid_edge);
      end
      last_valid_edge = edge_index;
      words_checked++;
      words_since_release++;
    end

  // SEQUENCE
  task automatic run_pattern(input logic level, input int cycles);
    pattern_bit = level;
    repeat (cycles) @(posedge clk);
  endtask

  task automatic run_sine(input real amplitude, input real frequency, input int cycles);
    source = Model;
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      vin = amplitude * $sin(2.0 * Pi * frequency * n * Period * 1.0e-9);
    end
    vin = 0.0;
  endtask

  int offsets [3] = '{0, 11, 23};
  int reset_phases [3] = '{5, 50, 93};     // edges from the last release or reset, so the words differ in phase
  real reset_delays [3] = '{7.0, 19.0, 3.0};  // ns after the edge
  int reset_lengths [3] = '{1, 3, 6};

  initial begin
    repeat (8) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    model_rst = 1'b0;
    repeat (160) @(posedge clk);

    // Full-scale runs of ones and zeros at three phases against the decimation
    source = Pattern;
    foreach (offsets[i]) begin
      run_pattern(1'b0, offsets[i]);
      run_pattern(1'b1, 128);
      run_pattern(1'b0, 128);
      run_pattern(1'b1, 128);
      run_pattern(1'b0, 128);
    end
    run_pattern(1'b1, 1024);
    run_pattern(1'b0, 1024);

    // Tones from the model at -6 dBFS and -2 dBFS, then a DC level
    run_sine(0.25, 31.0e3, 8192);
    run_sine(0.397, 100.0e3, 4096);
    source = Model;
    vin = 0.25;
    repeat (2048) @(posedge clk);
    vin = 0.0;

    // Random bits with a fixed seed
    source = Random;
    repeat (16384) @(posedge clk);

    // Resets in mid-stream with live din, asserted between edges at three phases of the word
    foreach (reset_phases[i]) begin
      if (i % 2 == 0) source = Random;
      else            source = Model;
      vin = 0.3;
      repeat (reset_phases[i]) @(posedge clk);
      #(reset_delays[i]) rst_n = 1'b0;
      repeat (reset_lengths[i]) @(posedge clk);
      @(negedge clk);
      rst_n = 1'b1;
      repeat (1024) @(posedge clk);
    end
    vin = 0.0;

    source = Zeros;
    repeat (256) @(posedge clk);
    @(negedge clk);
    if (edges - 1 - last_valid_edge > 32) begin
      failures++;
      $display("no valid in the last %0d edges", edges - 1 - last_valid_edge);
    end

    if (words_since_release < fewest_words)
      fewest_words = words_since_release;
    if (releases != 1 + $size(reset_phases))
      $fatal(1, "%0d releases of reset seen", releases);
    if (fewest_words < 30)
      $fatal(1, "only %0d words checked after one of the releases", fewest_words);
    if (high_words == 0 || low_words == 0)
      $fatal(1, "%0d words checked, but %0d at +16384 and %0d at -16384", words_checked, high_words, low_words);
    $display("words_checked = %0d", words_checked);
    $display("high_words = %0d", high_words);
    $display("low_words = %0d", low_words);
    $display("releases = %0d", releases);
    $display("fewest_words_after_release = %0d", fewest_words);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// ============================================================================
// logic_tb.sv  cdc_logic testbench with timing records
// ============================================================================

`timescale 1ns / 1ps

module logic_tb;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam real TICK_NS    = 250.0;
  localparam real B_DELAY_NS = 100.0;
  localparam int  MAX_BITS   = 4096;

  int   samples;
  int   pattern_bits;
  int   trim_sample;
  logic [4:0] trim_value;
  logic pattern [MAX_BITS];
  string pattern_file;

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------

  logic b = 1'b0;

  `include "cdc_logic_pins.svh"

  wire [25:0] outputs = {ph1, ph2, ph1d, ph2d, isl, lclk, rst, xa, xb, e1u_n, e1d, e2u_n, e2d,
                         pa, pb, fa, fb, th, bs, frame, trim, ready};

  function automatic int unknown_count(logic [25:0] value);
    unknown_count = 0;
    for (int i = 0; i < 26; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) unknown_count++;
  endfunction

  // --------------------------------------------------------------------------
  // Clock and latch output
  // --------------------------------------------------------------------------

  always #(TICK_NS / 2) clk = ~clk;

  // b follows the pattern 100 ns after each latch clock edge, as the SR latch does
  int bit_index = 0;

  always @(posedge lclk) begin
    #(B_DELAY_NS);
    b = (bit_index < MAX_BITS) ? pattern[bit_index] : 1'b0;
    bit_index++;
  end

  // --------------------------------------------------------------------------
  // Records
  // --------------------------------------------------------------------------

  bit recording = 1'b0;

  // tester view: values as they stand at each rising edge
  always @(posedge clk)
    if (recording) $display("R %b %b", frame, bs);

  // block view: settled values at five eighths of each tick, after the
  // phases that start half a tick in
  always @(negedge clk) begin
    #(TICK_NS / 8);
    if (recording)
      $display("T %b%b%b%b %b %b %b %b%b %b%b%b%b %b %b %b %b %b %b %b %b %b",
               ph1, ph2, ph1d, ph2d, isl, lclk, rst, xa, xb, e1u_n, e1d, e2u_n, e2d,
               b, bs, pa, pb, fa, fb, th, trim, ready);
  end

  // every phase, island, reset and exchange edge, with its time
  always @(ph1 or ph2 or ph1d or ph2d or isl or rst)
    if (recording) $display("P %0.3f %b%b%b%b %b %b", $realtime, ph1, ph2, ph1d, ph2d, isl, rst);

  always @(xa or xb)
    if (recording) $display("X %0.3f %b%b", $realtime, xa, xb);

  always @(pa or fa or e1u_n or e1d or e2u_n or e2d)
    if (recording) $display("L %0.3f %b%b %b%b%b%b", $realtime, pa, fa, e1u_n, e1d, e2u_n, e2d);

  // --------------------------------------------------------------------------
  // Asynchronous reset in mid-run
  // --------------------------------------------------------------------------

  real reset_at_ns;
  real reset_ns;

  initial
    if ($value$plusargs("reset_at=%f", reset_at_ns)) begin
      if (!$value$plusargs("reset_ns=%f", reset_ns)) reset_ns = 600.0;
      wait (recording);
      #(reset_at_ns);
      rst_n = 1'b0;
      #(reset_ns);
      rst_n = 1'b1;
    end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("samples=%d", samples)) samples = 2050;
    if (!$value$plusargs("trim_sample=%d", trim_sample)) trim_sample = -1;
    if (!$value$plusargs("trim_value=%b", trim_value)) trim_value = 5'd0;
    if (!$value$plusargs("pattern=%s", pattern_file) ||
        !$value$plusargs("bits=%d", pattern_bits) ||
        pattern_bits < 1 || pattern_bits > MAX_BITS) begin
      $display("E pattern file and bit count needed");
      $finish;
    end
    foreach (pattern[i]) pattern[i] = 1'b0;
    $readmemb(pattern_file, pattern, 0, pattern_bits - 1);

    // reset test: every output known while RST_N is low
    #(3.3 * TICK_NS);
    $display("U %0d", unknown_count(outputs));

    // release between clock edges, then record from the next rising edge
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1 recording = 1'b1;
    $display("P %0.3f %b%b%b%b %b %b", $realtime, ph1, ph2, ph1d, ph2d, isl, rst);
    $display("X %0.3f %b%b", $realtime, xa, xb);
    $display("L %0.3f %b%b %b%b%b%b", $realtime, pa, fa, e1u_n, e1d, e2u_n, e2d);

    if (trim_sample >= 0) begin
      repeat (4 * trim_sample) @(posedge clk);
      #1 trim_in = trim_value;
      trim_ld = 1'b1;
      repeat (4) @(posedge clk);
      #1 trim_ld = 1'b0;
      repeat (4 * (samples - trim_sample - 1)) @(posedge clk);
    end else begin
      repeat (4 * samples) @(posedge clk);
    end

    #1 recording = 1'b0;
    $display("D");
    $finish;
  end

endmodule

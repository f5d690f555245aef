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

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal = 1'b0;
  logic trim_ld = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic b = 1'b0;

  wire ph1, ph2, ph1d, ph2d, lclk, rst, xa, xb;
  wire e1u_n, e1d, e2u_n, e2d;
  wire tca, ta0, ta1, ta2, ta3, ta4, tha, tcb, tb0, tb1, tb2, tb3, tb4, thb, fa, fb;
  wire bs, frame, trim0, trim1, trim2, trim3, trim4, ready;

  cdc_logic dut (
      .clk(clk), .rst_n(rst_n), .cal(cal), .trim_ld(trim_ld),
      .trim_in0(trim_in[0]), .trim_in1(trim_in[1]), .trim_in2(trim_in[2]),
      .trim_in3(trim_in[3]), .trim_in4(trim_in[4]), .b(b),
      .ph1(ph1), .ph2(ph2), .ph1d(ph1d), .ph2d(ph2d), .lclk(lclk), .rst(rst),
      .xa(xa), .xb(xb), .e1u_n(e1u_n), .e1d(e1d), .e2u_n(e2u_n), .e2d(e2d),
      .tca(tca), .ta0(ta0), .ta1(ta1), .ta2(ta2), .ta3(ta3), .ta4(ta4), .tha(tha),
      .tcb(tcb), .tb0(tb0), .tb1(tb1), .tb2(tb2), .tb3(tb3), .tb4(tb4), .thb(thb),
      .fa(fa), .fb(fb), .bs(bs), .frame(frame),
      .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3), .trim4(trim4),
      .ready(ready));

  wire [4:0] trim = {trim4, trim3, trim2, trim1, trim0};
  wire [4:0] ta   = {ta4, ta3, ta2, ta1, ta0};
  wire [4:0] tb   = {tb4, tb3, tb2, tb1, tb0};

  wire [35:0] outputs = {ph1, ph2, ph1d, ph2d, lclk, rst, xa, xb, e1u_n, e1d, e2u_n, e2d,
                         tca, ta, tha, tcb, tb, thb, fa, fb, bs, frame, trim, ready};

  function automatic int unknown_count(logic [35:0] value);
    unknown_count = 0;
    for (int i = 0; i < 36; i++)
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
      $display("T %b%b%b%b %b %b %b%b %b%b%b%b %b %b %b %b %b %b %b %b %b %b %b",
               ph1, ph2, ph1d, ph2d, lclk, rst, xa, xb, e1u_n, e1d, e2u_n, e2d,
               b, tca, tcb, tha, thb, ta, tb, fa, fb, trim, ready);
  end

  // every phase, reset and exchange edge, with its time
  always @(ph1 or ph2 or ph1d or ph2d or rst)
    if (recording) $display("P %0.3f %b%b%b%b %b", $realtime, ph1, ph2, ph1d, ph2d, rst);

  always @(xa or xb)
    if (recording) $display("X %0.3f %b%b", $realtime, xa, xb);

  always @(tca or e1u_n or e1d or e2u_n or e2d)
    if (recording) $display("L %0.3f %b %b%b%b%b", $realtime, tca, e1u_n, e1d, e2u_n, e2d);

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
    $display("P %0.3f %b%b%b%b %b", $realtime, ph1, ph2, ph1d, ph2d, rst);
    $display("X %0.3f %b%b", $realtime, xa, xb);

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

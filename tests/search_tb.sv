// ============================================================================
// search_tb.sv  cdc_logic trim search against a stub decision source
// ============================================================================

`timescale 1ns / 1ps

module search_tb;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam real TICK_NS    = 250.0;
  localparam real B_DELAY_NS = 100.0;
  localparam int  CODES      = 32;
  localparam int  COUNTED    = 63;    // stub samples after the reset sample of a trial

  int   edges;
  int   cal_at;
  int   cal_edges;
  int   second_cal_at;
  int   load_at;
  int   reset_at;
  int   cal_high;
  logic [4:0] load_value;
  int   ones_table [CODES];
  string table_file;

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------

  logic b = 1'b0;

  `include "cdc_logic_pins.svh"

  // --------------------------------------------------------------------------
  // Clock and stub decision source
  // --------------------------------------------------------------------------

  always #(TICK_NS / 2) clk = ~clk;

  // With the search cell out, the stub spreads exactly ones_table[code] ones
  // over the 63 samples after each integrator reset, so the count of a trial
  // is known. With the cell in it alternates.
  int since_reset = 0;

  always @(posedge lclk) begin
    #(B_DELAY_NS);
    since_reset = rst ? 0 : since_reset + 1;
    if (th === 1'b0 && since_reset >= 1 && since_reset <= COUNTED)
      b = (since_reset * ones_table[trim]) / COUNTED != ((since_reset - 1) * ones_table[trim]) / COUNTED;
    else
      b = since_reset % 2;
  end

  // --------------------------------------------------------------------------
  // Record
  // --------------------------------------------------------------------------

  bit recording = 1'b0;

  // times are counts of rising CLK edges after the release of RST_N
  int edge_count = 0;

  always @(posedge clk)
    if (recording) edge_count++;

  always @(negedge clk) begin
    #(TICK_NS / 8);
    if (recording)
      $display("T %0d %b %b %b %b %b %b %b %b %b %b %b", edge_count, lclk, rst, th, ready, frame,
               bs, b, xb, cal, trim_ld, trim);
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  task automatic pulse_cal(input int at);
    wait (edge_count == at);
    #1 cal = 1'b1;
    wait (edge_count == at + cal_edges);
    #1 cal = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("edges=%d", edges)) edges = 4000;
    if (!$value$plusargs("cal_at=%d", cal_at)) cal_at = -1;
    if (!$value$plusargs("cal_edges=%d", cal_edges)) cal_edges = 8;
    if (!$value$plusargs("second_cal_at=%d", second_cal_at)) second_cal_at = -1;
    if (!$value$plusargs("load_at=%d", load_at)) load_at = -1;
    if (!$value$plusargs("load_value=%b", load_value)) load_value = 5'd0;
    if (!$value$plusargs("reset_at=%d", reset_at)) reset_at = -1;
    if (!$value$plusargs("cal_high=%d", cal_high)) cal_high = 0;
    if (!$value$plusargs("table=%s", table_file)) begin
      $display("E table file needed");
      $finish;
    end
    foreach (ones_table[i]) ones_table[i] = -1;
    $readmemh(table_file, ones_table);
    foreach (ones_table[i])
      if (ones_table[i] < 0 || ones_table[i] > COUNTED) begin
        $display("E table entry %0d out of range", i);
        $finish;
      end

    cal = (cal_high != 0);
    #(3.3 * TICK_NS);
    @(negedge clk);
    rst_n = 1'b1;
    recording = 1'b1;

    fork
      if (cal_at >= 0) pulse_cal(cal_at);
      if (second_cal_at >= 0) pulse_cal(second_cal_at);
      if (load_at >= 0) begin
        wait (edge_count == load_at);
        #1 trim_in = load_value;
        trim_ld = 1'b1;
        wait (edge_count == load_at + 4);
        #1 trim_ld = 1'b0;
      end
      if (reset_at >= 0) begin
        wait (edge_count == reset_at);
        #60 rst_n = 1'b0;
        #600 rst_n = 1'b1;
      end
    join_none

    wait (edge_count == edges);
    #1 recording = 1'b0;
    $display("D");
    $finish;
  end

endmodule

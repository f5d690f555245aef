// ============================================================================
// model_tb.sv  cdc_logic with the real-number model in Icarus
// ============================================================================

`timescale 1ns / 1ps

module model_tb;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam real TICK_NS        = 125.0;   // half a CLK period, 4 MHz
  localparam int  SAMPLE_TICKS   = 4;
  localparam int  CAL_START_LIMIT = 16;     // samples for READY to fall after CAL
  localparam int  CAL_LIMIT      = 2000;    // samples for the search to finish

  int    samples;
  int    trim_code;
  bit    calibrate;
  bit    states;
  string record_file;
  int    record;

  // --------------------------------------------------------------------------
  // Logic and model
  // --------------------------------------------------------------------------

  wire b;
  `include "cdc_logic_pins.svh"

  cdc_model model (
      .ph1(ph1), .ph2(ph2), .rst(rst), .lclk(lclk), .xa(xa), .bs(bs), .th(th),
      .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3), .trim4(trim4),
      .b(b));

  always #(TICK_NS) clk = ~clk;

  // --------------------------------------------------------------------------
  // Record
  // --------------------------------------------------------------------------

  // One line a sample, 1 ns after phase 2 ends, when BS and FRAME hold this
  // sample's decision and the integrators this sample's charge.
  bit armed = 1'b0;
  bit recording = 1'b0;
  int recorded = 0;

  always @(negedge ph2) begin
    #1;
    if (armed && !recording && frame === 1'b1 && samples > 0) recording = 1'b1;
    if (recording) begin
      if (states)
        $fdisplay(record, "s %b %b %.6e %.6e %.6e %.6e", bs, frame, model.y1a, model.y1b, model.y2a, model.y2b);
      else
        $fdisplay(record, "s %b %b", bs, frame);
      recorded++;
      if (recorded == samples) begin
        $fdisplay(record, "e %0d", recorded);
        $fclose(record);
        $finish;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  task automatic wait_samples(input int count);
    repeat (SAMPLE_TICKS * count) @(posedge clk);
  endtask

  initial begin
    if (!$value$plusargs("out=%s", record_file)) $fatal(1, "model_tb: +out= is missing");
    if (!$value$plusargs("samples=%d", samples) || samples < 0)
      $fatal(1, "model_tb: +samples= is missing");
    calibrate = $test$plusargs("cal");
    states    = $test$plusargs("states");
    if (!calibrate && (!$value$plusargs("trim=%d", trim_code) || trim_code < 0 || trim_code > 31))
      $fatal(1, "model_tb: +trim= (0 to 31) is missing and no +cal");

    record = $fopen(record_file, "w");
    if (record == 0) $fatal(1, "model_tb: cannot write %s", record_file);

    // release between clock edges
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    if (!calibrate) begin
      // loaded inside the warm-up, before sample 0
      @(posedge clk);
      #1 trim_in = 5'(trim_code);
      trim_ld = 1'b1;
      wait_samples(1);
      #1 trim_ld = 1'b0;
      armed = 1'b1;
    end else begin
      // CAL for one sample once the sequencer runs; READY falls while the
      // search runs and rises with the code in TRIM
      wait (ready === 1'b1);
      wait_samples(2);
      #1 cal = 1'b1;
      fork : started
        begin wait (ready === 1'b0); disable started; end
        begin
          wait_samples(CAL_START_LIMIT);
          $fatal(1, "model_tb: READY did not fall within %0d samples of CAL, so the logic has no trim search",
                 CAL_START_LIMIT);
        end
      join
      wait_samples(1);
      #1 cal = 1'b0;
      fork : finished
        begin wait (ready === 1'b1); disable finished; end
        begin
          wait_samples(CAL_LIMIT);
          $fatal(1, "model_tb: the trim search did not finish within %0d samples", CAL_LIMIT);
        end
      join
      // READY and the final code come from the same clock edge, so TRIM is
      // read half a cycle later.
      @(negedge clk);
      if ($isunknown(trim)) $fatal(1, "model_tb: TRIM is unknown after the search");
      $fdisplay(record, "t %0d", trim);
      armed = 1'b1;
      if (samples == 0) begin
        $fdisplay(record, "e 0");
        $fclose(record);
        $finish;
      end
    end
  end

endmodule

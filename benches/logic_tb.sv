// ============================================================================
// logic_tb.sv  self-checking cdc_logic testbench around the model
// ============================================================================

`timescale 1ns / 1ps

module logic_tb;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam real HALF_NS         = 125.0;   // 4 MHz CLK
  localparam int  SAMPLES         = 1000;
  localparam int  WARMUP          = 16;
  localparam int  CHOP_POSITION   = 25;
  localparam int  CHOP_PERIOD     = 50;
  localparam int  SEARCH_SAMPLES  = 64;
  localparam int  BITS            = 5;
  localparam int  MID_SCALE       = 32;
  localparam int  TRIM_RESET      = 16;
  localparam bit  FIRST_BIT       = 1'b0;
  localparam int  READY_EDGES     = 3;       // CAL rise to READY low
  localparam int  SEARCH_LIMIT    = WARMUP + BITS * SEARCH_SAMPLES + 4;
  localparam real MIN_STEP_NS     = 2.0;
  localparam real MAX_SEQUENCE_NS = 60.0;
  localparam real MEAN_TOLERANCE  = 0.003;
  localparam real MISMATCH        = 1.01;    // E2 = 1.01 E1
  localparam int  REPORT_LIMIT    = 30;

  // model's capacitor network in units, as in the front end

  int failures = 0;
  int unknown_outputs = 0;
  int reported = 0;

  task automatic fail(input string message);
    failures++;
    if (reported < REPORT_LIMIT) $display("FAIL %0.3f ns: %s", $realtime, message);
    reported++;
  endtask

  // --------------------------------------------------------------------------
  // Logic and model
  // --------------------------------------------------------------------------

  wire model_b;
  wire b;
  `include "cdc_logic_pins.svh"

  cdc_model model (
      .ph1(ph1), .ph2(ph2), .rst(rst), .lclk(lclk), .xa(xa), .bs(bs), .th(th),
      .trim0(trim0), .trim1(trim1), .trim2(trim2), .trim3(trim3), .trim4(trim4),
      .b(model_b));

  wire [25:0] outputs = {ph1, ph2, ph1d, ph2d, isl, lclk, rst, xa, xb, e1u_n, e1d, e2u_n, e2d,
                         pa, pb, fa, fb, th, bs, frame, trim, ready};

  always #(HALF_NS) clk = ~clk;

  // The latch is told 1 in every sample whose phase 1 resets the
  // integrators, from the reset until phase 2, so BS must show that the
  // logic replaced it with FIRST_BIT.
  bit probe = 1'b0;

  always @(posedge rst) probe = 1'b1;
  always @(posedge ph2) probe = 1'b0;

  assign b = probe ? 1'b1 : model_b;

  // --------------------------------------------------------------------------
  // Capacitances
  // --------------------------------------------------------------------------

  // Ct after a search or a load, with the Cu/2 cell in
  function automatic real ct(input int code);
    ct = model.c0_high + model.cfb + (code[0] ? model.cbit0 : 0.0) + (code[1] ? model.cbit1 : 0.0) +
         (code[2] ? model.cbit2 : 0.0) + (code[3] ? model.cbit3 : 0.0) + (code[4] ? model.cbit4 : 0.0);
  endfunction

  function automatic real cfb();
    cfb = model.cfb;
  endfunction

  function automatic real unit();
    unit = model.cbit0;
  endfunction

  function automatic real ideal_mean(input real cx_input, input int code);
    ideal_mean = 0.5 + (cx_input - ct(code)) / (2.0 * cfb());
  endfunction

  // electrode pair with E2 = 1.01 E1 and Cx' = cx_input
  real cx_now = 0.0;

  task automatic set_input(input real cx_input);
    real cx;
    cx = cx_input - model.cp / 2.0;
    model.cs1 = cx * (1.0 + MISMATCH) / MISMATCH;
    model.cs2 = MISMATCH * model.cs1;
    cx_now = cx_input;
  endtask

  // --------------------------------------------------------------------------
  // Unknown outputs
  // --------------------------------------------------------------------------

  bit watching = 1'b0;

  always @(posedge clk or negedge clk)
    if (watching)
      for (int i = 0; i < 26; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
          unknown_outputs++;
          if (unknown_outputs <= REPORT_LIMIT)
            $display("UNKNOWN %0.3f ns: output bit %0d is %b", $realtime, 25 - i, outputs[i]);
        end

  // --------------------------------------------------------------------------
  // Phases
  // --------------------------------------------------------------------------

  always @(ph1 or ph2 or ph1d or ph2d) begin
    #0.001;
    if ((ph1 | ph1d) & (ph2 | ph2d)) fail($sformatf("phases overlap: %b%b%b%b", ph1, ph2, ph1d, ph2d));
  end

  always @(negedge ph1) begin
    #0.001;
    if (rst) fail("rst high after phase 1 ended");
  end

  // Edge times of each gap. A reset drops the phases out of order, so the
  // gaps are judged again only after a whole phase 1.
  real ph1_fall, ph1d_fall, isl_rise, plate_move, ph2_fall, ph2d_fall, isl_fall, ph1_rise, ph1d_rise;
  bit  gaps_valid = 1'b0;
  int  gaps_judged = 0;

  always @(negedge rst_n) gaps_valid = 1'b0;

  always @(negedge ph1) begin
    ph1_fall = $realtime;
    if (rst_n) gaps_valid = 1'b1;
  end

  always @(negedge ph1d) ph1d_fall  = $realtime;
  always @(posedge isl)  isl_rise   = $realtime;
  always @(pa)           plate_move = $realtime;
  always @(negedge ph2)  ph2_fall   = $realtime;
  always @(negedge ph2d) ph2d_fall  = $realtime;
  always @(negedge isl)  isl_fall   = $realtime;
  always @(posedge ph1)  ph1_rise   = $realtime;

  task automatic check_step(input string name, input int step, input real earlier, input real later);
    if (later - earlier < MIN_STEP_NS)
      fail($sformatf("%s, step %0d follows by %0.3f ns", name, step, later - earlier));
  endtask

  always @(posedge ph2)
    if (gaps_valid) begin
      check_step("phase 1 to phase 2", 1, ph1_fall, ph1d_fall);
      check_step("phase 1 to phase 2", 2, ph1d_fall, isl_rise);
      check_step("phase 1 to phase 2", 3, isl_rise, plate_move);
      check_step("phase 1 to phase 2", 4, plate_move, $realtime);
      if (plate_move - ph1_fall > MAX_SEQUENCE_NS)
        fail($sformatf("plates moved %0.3f ns after phase 1", plate_move - ph1_fall));
      gaps_judged++;
    end

  always @(posedge ph1d) begin
    ph1d_rise = $realtime;
    if (gaps_valid && ph2_fall > ph1_fall) begin
      check_step("phase 2 to phase 1", 1, ph2_fall, ph2d_fall);
      check_step("phase 2 to phase 1", 2, ph2d_fall, isl_fall);
      check_step("phase 2 to phase 1", 3, isl_fall, ph1_rise);
      check_step("phase 2 to phase 1", 4, ph1_rise, ph1d_rise);
      gaps_judged++;
    end
  end

  // The plates move in the gap once the island has closed, or back in
  // phase 1 once ph1d has put the top plates on the tap.
  always @(pa)
    if (gaps_valid) begin
      if (!ph1 && !ph2 && !ph1d && isl) begin
        if ($realtime - isl_rise < MIN_STEP_NS) fail("plates moved with the island");
      end else if (ph1 && ph1d && !isl) begin
        if ($realtime - ph1d_rise < MIN_STEP_NS) fail("plates returned with ph1d");
      end else begin
        fail($sformatf("plates moved outside their steps: %b%b%b%b %b", ph1, ph2, ph1d, ph2d, isl));
      end
    end

  // --------------------------------------------------------------------------
  // Samples
  // --------------------------------------------------------------------------

  // One event a sample, as phase 2 starts: BS and FRAME hold this sample's
  // decision and xa its chopper state.
  bit   reset_sample = 1'b0;
  bit   in_conversion = 1'b0;
  bit   conversion_clean = 1'b0;
  int   index = 0;
  int   ones = 0;
  int   chop_sign [SAMPLES];
  real  expected_mean = -1.0;     // below zero when a conversion's mean is not judged
  real  mean_now = -1.0;
  int   conversions_judged = 0;
  int   means_judged = 0;
  int   frames = 0;
  int   sample_count = 0;

  always @(posedge rst) reset_sample = 1'b1;

  always @(negedge rst_n) in_conversion = 1'b0;

  task automatic close_conversion();
    int  weighted;
    real mean;
    weighted = 0;
    for (int k = 0; k < SAMPLES; k++) begin
      weighted += (SAMPLES - k) * chop_sign[k];
      if (k > 0 && (chop_sign[k] != chop_sign[k-1]) != ((k - CHOP_POSITION) % CHOP_PERIOD == 0))
        fail($sformatf("chopper at conversion sample %0d", k));
    end
    if (chop_sign[0] != 1) fail("chopper not low in sample 0");
    if (weighted != 0) fail($sformatf("CoI2-weighted chopper sum %0d", weighted));
    conversions_judged++;
    mean = real'(ones) / SAMPLES;
    if (mean_now >= 0.0) begin
      if (mean - mean_now > MEAN_TOLERANCE || mean_now - mean > MEAN_TOLERANCE)
        fail($sformatf("mean %0.4f, ideal %0.4f", mean, mean_now));
      $display("MEAN %0.4f ideal %0.4f", mean, mean_now);
      means_judged++;
    end
  endtask

  always @(posedge ph2) begin
    sample_count++;

    if (reset_sample && bs !== FIRST_BIT) fail("BS of a reset sample is not the fixed first bit");
    if (frame && !reset_sample) fail("FRAME in a sample without integrator reset");

    if (frame) begin
      frames++;
      if (in_conversion && conversion_clean && index != SAMPLES)
        fail($sformatf("FRAME after %0d samples", index));
      if (in_conversion && conversion_clean && index == SAMPLES) close_conversion();
      in_conversion    = 1'b1;
      conversion_clean = ready === 1'b1;
      index            = 0;
      ones             = 0;
      mean_now         = expected_mean;
      if (th !== 1'b1) fail("FRAME with the search cell out");
    end else if (in_conversion && index == SAMPLES) begin
      fail("no FRAME after 1000 samples");
      in_conversion = 1'b0;
    end

    if (in_conversion) begin
      if (index > 0 && reset_sample) fail($sformatf("integrator reset in conversion sample %0d", index));
      if (ready !== 1'b1 || th !== 1'b1) conversion_clean = 1'b0;
      if (!conversion_clean) in_conversion = 1'b0;
      else begin
        chop_sign[index] = xa ? 1 : -1;
        ones += bs;
        index++;
      end
    end

    reset_sample = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Search scoreboard
  // --------------------------------------------------------------------------

  // Each trial of the search is checked against the code that the bits
  // counted in the trial before call for, MSB first and kept above 32.
  int   trial = -1;             // trial under way, -1 outside a search
  int   trial_index = 0;
  int   trial_ones = 0;
  int   trial_chop = 0;
  logic [4:0] trial_code;
  logic [4:0] expected_code;
  int   searches = 0;
  int   trials_judged = 0;
  bit   search_reset = 1'b0;

  always @(posedge rst) search_reset = 1'b1;

  always @(negedge rst_n) trial = -1;

  function automatic logic [4:0] next_code(input logic [4:0] code, input int number, input int count);
    logic [4:0] bit_mask;
    bit_mask  = 5'b10000 >> number;
    next_code = (count > MID_SCALE) ? code : code & ~bit_mask;
    if (number < BITS - 1) next_code = next_code | (bit_mask >> 1);
  endfunction

  task automatic close_trial();
    if (trial_index != SEARCH_SAMPLES)
      fail($sformatf("trial %0d ran %0d samples", trial, trial_index));
    if (trial_chop != 0) fail($sformatf("trial %0d chopper sum %0d", trial, trial_chop));
    trials_judged++;
  endtask

  always @(posedge ph2) begin
    if (th === 1'b0) begin
      if (search_reset) begin
        if (trial >= 0) close_trial();
        if (trial < 0) begin
          trial = 0;
          expected_code = 5'b10000;
          searches++;
        end else begin
          expected_code = next_code(trial_code, trial, trial_ones);
          trial++;
        end
        if (trial >= BITS) fail("search runs more than five trials");
        trial_code  = trim;
        trial_index = 0;
        trial_ones  = 0;
        trial_chop  = 0;
        if (trim !== expected_code)
          fail($sformatf("trial %0d code %b, expected %b", trial, trim, expected_code));
      end else if (trial < 0) begin
        fail("search cell out without a trial reset");
      end
      trial_index++;
      trial_ones += bs;
      trial_chop += xa ? 1 : -1;
    end else if (trial >= 0) begin
      close_trial();
      if (trial != BITS - 1) fail($sformatf("search ended after %0d trials", trial + 1));
      expected_code = next_code(trial_code, trial, trial_ones);
      if (trim !== expected_code) fail($sformatf("search result %b, expected %b", trim, expected_code));
      if (!frame) fail("no FRAME in the first sample after the search");
      trial = -1;
    end
    search_reset = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Sequence steps
  // --------------------------------------------------------------------------

  task automatic wait_samples(input int count);
    repeat (4 * count) @(posedge clk);
  endtask

  task wait_frame();
    fork : waiting
      @(posedge frame) disable waiting;
      begin
        wait_samples(SAMPLES + SEARCH_LIMIT);
        fail("no FRAME within a conversion and a search");
        disable waiting;
      end
    join
  endtask

  // loads a code in tick 0 with TRIM_LD held for one sample
  task automatic load_code(input logic [4:0] code);
    @(posedge clk);
    #1 trim_in = code;
    trim_ld = 1'b1;
    wait_samples(1);
    #1 trim_ld = 1'b0;
  endtask

  // CAL for eight edges; READY must fall on the third
  task automatic pulse_cal();
    @(posedge clk);
    #1 cal = 1'b1;
    repeat (READY_EDGES - 1) @(posedge clk);
    #1 if (ready !== 1'b1) fail("READY fell before the third edge after CAL");
    @(posedge clk);
    #1 if (ready !== 1'b0) fail("READY high on the third edge after CAL");
    repeat (8 - READY_EDGES) @(posedge clk);
    #1 cal = 1'b0;
  endtask

  task wait_ready();
    fork : waiting
      wait (ready === 1'b1) disable waiting;
      begin
        wait_samples(SEARCH_LIMIT);
        fail("READY did not return after the search");
        disable waiting;
      end
    join
  endtask

  // search from mid-conversion for Cx' = Ct(code) + fraction Cu
  task directed_search(input int code, input real fraction, input int expected,
                       input bit judge_mean, input bit load_inside);
    wait_samples(100);
    set_input(ct(code) + fraction * unit());
    expected_mean = -1.0;
    pulse_cal();
    if (load_inside) begin
      wait_samples(2 * SEARCH_SAMPLES);
      load_code(5'b00000);
    end
    wait_ready();
    if (trim !== 5'(expected))
      fail($sformatf("search for Ct(%0d) + %0.1f Cu ended on %0d, expected %0d", code, fraction, trim,
                     expected));
    if (th !== 1'b1) fail("search cell out after the search");
    $display("SEARCH Ct(%0d) + %0.1f Cu: code %0d, expected %0d", code, fraction, trim, expected);
    if (judge_mean) expected_mean = ideal_mean(cx_now, trim);
    wait_samples(1);
    expected_mean = -1.0;
    if (judge_mean) wait_frame();
  endtask

  // RST_N low for 600 ns from 60 ns into the given tick of a running sample
  task reset_in_tick(input int tick);
    wait_samples(10);
    @(posedge ph1);
    repeat (tick == 0 ? 4 : tick) @(posedge clk);
    #60 rst_n = 1'b0;
    #1 if (ph1 || ph2 || rst) fail($sformatf("phases or rst high in reset from tick %0d", tick));
    #599 if (trim !== 5'(TRIM_RESET) || th !== 1'b1 || ready !== 1'b0)
      fail($sformatf("reset from tick %0d: TRIM %b, th %b, READY %b", tick, trim, th, ready));
    rst_n = 1'b1;
    fork : restart
      @(posedge frame) disable restart;
      begin
        wait_samples(WARMUP + 3);
        fail($sformatf("no FRAME within the warm-up after a reset in tick %0d", tick));
        disable restart;
      end
    join
    if (ready !== 1'b1) fail("READY low at the first FRAME after a reset");
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  real residual = 0.9e-12;

  initial begin
    // reset test: every output known, and the phases, rst and READY low
    repeat (2) @(posedge clk);
    #1 watching = 1'b1;
    if ($isunknown(outputs)) fail("unknown output in reset");
    if (ph1 !== 1'b0 || ph2 !== 1'b0 || ph1d !== 1'b0 || ph2d !== 1'b0 || rst !== 1'b0)
      fail("phases or rst high in reset");
    if (ready !== 1'b0 || frame !== 1'b0 || bs !== FIRST_BIT || th !== 1'b1 || trim !== 5'(TRIM_RESET))
      fail($sformatf("reset levels: READY %b FRAME %b BS %b th %b TRIM %b", ready, frame, bs, th, trim));

    // release between edges, load code 12 inside the warm-up
    set_input(ct(12) + residual);
    @(negedge clk);
    rst_n = 1'b1;
    wait_samples(2);
    if (ready !== 1'b1) fail("READY low after the release");
    load_code(5'd12);
    if (trim !== 5'd12) fail($sformatf("TRIM %b after loading 12", trim));
    if (ready !== 1'b0) fail("READY high after a load that changed the code");

    // two conversions at Cr = +0.9 pF and -0.9 pF on code 12, the input
    // changed before phase 2 of sample 0
    expected_mean = ideal_mean(cx_now, 12);
    wait_frame();
    wait_samples(1);
    expected_mean = -1.0;
    wait_frame();
    set_input(ct(12) - residual);
    expected_mean = ideal_mean(cx_now, 12);
    wait_samples(1);
    expected_mean = -1.0;
    wait_frame();

    // a load of the same code keeps READY, a new code drops it to the next FRAME
    wait_samples(100);
    load_code(5'd12);
    if (ready !== 1'b1) fail("READY fell on a load of the code in use");
    load_code(5'd20);
    if (trim !== 5'd20) fail($sformatf("TRIM %b after loading 20", trim));
    if (ready !== 1'b0) fail("READY high after a load inside a conversion");
    wait_frame();
    if (ready !== 1'b1) fail("READY low at the FRAME after a load");

    // directed searches, noise off; TRIM_LD is ignored inside one of them
    directed_search(4,  0.3, 4,  1'b0, 1'b0);
    directed_search(4,  0.5, 4,  1'b0, 1'b0);
    directed_search(4,  0.7, 5,  1'b0, 1'b0);
    directed_search(15, 0.3, 15, 1'b1, 1'b0);
    directed_search(15, 0.5, 15, 1'b0, 1'b1);
    directed_search(15, 0.7, 16, 1'b1, 1'b0);
    directed_search(27, 0.3, 27, 1'b0, 1'b0);
    directed_search(27, 0.5, 27, 1'b0, 1'b0);
    directed_search(27, 0.7, 28, 1'b0, 1'b0);

    // asynchronous reset in each tick
    for (int tick = 0; tick < 4; tick++) reset_in_tick(tick);
    wait_samples(4);

    // every part of the bench must have run
    if (conversions_judged < 4) fail($sformatf("%0d conversions judged", conversions_judged));
    if (means_judged != 4) fail($sformatf("%0d means judged", means_judged));
    if (searches != 9 || trials_judged != 9 * BITS)
      fail($sformatf("%0d searches and %0d trials judged", searches, trials_judged));
    if (gaps_judged < 1000) fail($sformatf("%0d gaps judged", gaps_judged));

    $display("samples = %0d", sample_count);
    $display("conversions = %0d", conversions_judged);
    $display("searches = %0d", searches);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic_tb end");
    $finish;
  end

endmodule
